"""Straight sky130_fd_pr__res_xhigh_po_0p35 resistors, each in its own p+ guard ring."""

import math
import numbers

import gdstk

from . import rules as r
from ..sizing import window
from ..sizing.devices import RES
from .draw import Port, Primitive, label, place, rect, row, square
from .rings import RING_PREFIX, guard_ring

# poly beyond each end of the resistive body: the head contact and its enclosure
HEAD = r.XHIGH_LICON_LENGTH + r.XHIGH_LICON_ENCLOSURE
NETS = ("A", "B", "BODY")


def xhigh_resistor(length, nets=None, name=None, prefix="R"):
    """One vertical resistor of body length `length` um between head contacts, A at the bottom and B at the top.

    The body runs from one head contact to the other and is marked with poly.res, whose length Magic extracts as L.
    A and B are metal-2 pads over the heads, and the ring is the body terminal.
    """
    if isinstance(length, bool) or not isinstance(length, numbers.Real) or not math.isfinite(length):
        raise ValueError(f"length is a number of um, not {length!r}")
    if length < r.XHIGH_LENGTH_MIN - 1e-9:
        raise ValueError(f"the kit draws no {RES} shorter than {r.XHIGH_LENGTH_MIN:g} um, not {length:g} um")
    if abs(length / r.GRID - round(length / r.GRID)) > 1e-6:
        raise ValueError(f"a body of {length} um is off the {r.GRID:g} um grid and cannot be drawn exactly")
    if nets is not None and (not isinstance(nets, dict) or set(nets) - set(NETS)
                             or not all(isinstance(net, str) and net.split() == [net] for net in nets.values())):
        raise ValueError(f"nets maps some of {', '.join(NETS)} to net names, not {nets!r}")
    length = r.snap(length)
    nets = {net: net for net in NETS} | (nets or {})
    cell = gdstk.Cell(name or f"xhigh_l{length:g}".replace(".", "p"))

    # body and heads, clear of the ring's tap by poly.9
    margin = r.XHIGH_TAP_SPACE
    x0, x1 = margin, margin + r.XHIGH_WIDTH
    y0, y1 = margin, margin + length + 2 * HEAD
    rect(cell, r.POLY, x0, y0, x1, y1)
    rect(cell, r.POLY_RES, x0, y0 + HEAD, x1, y1 - HEAD)
    ports = {"A": _head(cell, x0, y0, nets["A"]), "B": _head(cell, x0, y1 - HEAD - r.XHIGH_LICON_ENCLOSURE, nets["B"])}

    # implants: urpm grown to its least width, npc, and p+ over the whole hole
    grow = r.URPM_ENCLOSURE
    centre = (x0 + x1) / 2
    half = max(r.XHIGH_WIDTH / 2 + grow, r.URPM_WIDTH / 2)
    rect(cell, r.URPM, centre - half, y0 - grow, centre + half, y1 + grow)
    grow = r.XHIGH_NPC_ENCLOSURE
    rect(cell, r.NPC, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    inner_width, inner_height = x1 + margin, y1 + margin
    rect(cell, r.PSDM, 0, 0, inner_width, inner_height)

    ring = guard_ring("p", inner_width, inner_height, net=nets["BODY"], name=f"{RING_PREFIX}p_{cell.name}")
    ports["BODY"] = place(cell, ring, 0, 0)[nets["BODY"]]
    netlist = [f"X{prefix}1 {nets['A']} {nets['B']} {nets['BODY']} {RES} L={length:g}"]
    return Primitive(cell, ports, netlist)


def _head(cell, x0, low, net):
    """Slot contact, li, mcon row, metal 1, via1 row and a metal-2 pad over the head whose poly starts at low."""
    width = r.XHIGH_WIDTH
    enclosure = r.XHIGH_LICON_ENCLOSURE
    rect(cell, r.LICON, x0 + enclosure, low + enclosure, x0 + width - enclosure, low + enclosure + r.XHIGH_LICON_LENGTH)
    top = low + 2 * enclosure + r.XHIGH_LICON_LENGTH
    rect(cell, r.LI, x0, low, x0 + width, top)

    x = x0 + width / 2
    cuts = row(low, top, r.MCON_SIZE, r.MCON_SPACE)
    for y in cuts:
        square(cell, r.MCON, x, y, r.MCON_SIZE)
    half = r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE_ONE
    met1 = (cuts[0] - half, cuts[-1] + half)
    rect(cell, r.MET1, x - half, met1[0], x + half, met1[1])

    vias = row(met1[0] + r.MET1_VIA1_ENCLOSURE_ONE, met1[1] - r.MET1_VIA1_ENCLOSURE_ONE, r.VIA1_SIZE, r.VIA1_SPACE)
    for y in vias:
        square(cell, r.VIA1, x, y, r.VIA1_SIZE)
    half = r.VIA1_SIZE / 2 + r.MET2_VIA1_ENCLOSURE_ONE
    rect(cell, r.MET2, x - half, vias[0] - half, x + half, vias[-1] + half)
    return Port(net, r.MET2, x, (low + top) / 2)


def bias_length():
    """Body length of the beta multiplier's resistor, rounded as the bias netlist writes it."""
    _, resistance, _ = window.record(window.SIZES)
    return window.resistor_length(resistance)


def resistor_cell(name, primitive):
    """A test cell holding one resistor with every port labelled on its metal, and its schematic.

    The ring's own thick-oxide marker covers ring and hole, and neither Magic nor the kit's deck asks for one over
    the resistor, so none is added here.
    """
    top = gdstk.Cell(name)
    ports = place(top, primitive, 0, 0)
    labels = {r.MET1: r.MET1_LABEL, r.MET2: r.MET2_LABEL}
    for port in ports.values():
        label(top, port.name, labels[port.layer], port.x, port.y)
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    lines = [f"* {name}: test cell of the abelock primitives, written by abelock.layout.resistor",
             f".subckt {name} {' '.join(port.name for port in ports.values())}", *primitive.netlist,
             f".ends {name}", ""]
    return top, "\n".join(lines)


TEST_CELLS = {
    "res_xhigh": lambda name: resistor_cell(name, xhigh_resistor(bias_length(), name=f"{name}_device")),
}
