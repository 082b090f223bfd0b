"""Test cells of the primitives: each one a signoff cell with its own taps and every port labelled on metal 1."""

import gdstk

from . import rules as r
from .draw import bounds, label, place, rect
from .fet import fet
from .matched import cascoded_mirror, common_centroid_pair, ratioed_pair
from .rings import deep_nwell_clearance, deep_nwell_ring, guard_ring, reach, tap_bar
from .mim import TEST_CELLS as MIM_TEST_CELLS
from .resistor import TEST_CELLS as RESISTOR_TEST_CELLS

LABELS = {r.MET1: r.MET1_LABEL, r.MET2: r.MET2_LABEL}


def finish(top, ports, nets, netlist, name):
    """Labels, one thick-oxide marker and a boundary over the whole cell, and the schematic."""
    for port, net in nets.items():
        label(top, net, LABELS[ports[port].layer], ports[port].x, ports[port].y)
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, r.HVI, x0, y0, x1, y1)
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    lines = [f"* {name}: test cell of the abelock primitives, written by abelock.layout.cells",
             f".subckt {name} {' '.join(nets.values())}", *netlist, f".ends {name}", ""]
    return top, "\n".join(lines)


def device_with_bar(name, kind, w, l, fingers, gate):
    """One device with a tap bar for its body under the source bus."""
    top = gdstk.Cell(name)
    device = fet(kind, w, l, fingers, gate, name=f"{name}_device")
    ports = place(top, device, 0, 0)
    left, bottom, right, _ = reach(device.cell, kind)
    bar = tap_bar("p" if kind == "n" else "n", right - left, name=f"{name}_tap")
    bar_height = bounds(bar.cell, {r.TAP})[3]
    ports |= place(top, bar, left, bottom - bar_height)
    if kind == "p":
        wells = [bounds(child.cell, {r.NWELL}) for child in (device, bar)]
        offsets = [(0, 0), (left, bottom - bar_height)]
        boxes = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b, (dx, dy) in zip(wells, offsets)]
        rect(top, r.NWELL, min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return finish(top, ports, {"D": "D", "G": "G", "S": "S", "B": "B"}, device.netlist, name)


def device_in_ring(name, kind, w, l, fingers, gate, rows=1):
    """One device inside a p+ ring (NFET) or an n+ ring in n-well (PFET), which is its body."""
    top = gdstk.Cell(name)
    device = fet(kind, w, l, fingers, gate, name=f"{name}_device")
    left, bottom, right, top_edge = reach(device.cell, kind)
    ring = guard_ring("p" if kind == "n" else "n", right - left, top_edge - bottom, rows)
    ports = place(top, device, -left, -bottom)
    ports |= place(top, ring, 0, 0)
    return finish(top, ports, {"D": "D", "G": "G", "S": "S", "B": "B"}, device.netlist, name)


def device_in_deep_nwell(name, w, l, fingers, gate):
    """An NFET in its p+ ring, inside the isolated p-well of a deep n-well ring."""
    top = gdstk.Cell(name)
    device = fet("n", w, l, fingers, gate, name=f"{name}_device")
    left, bottom, right, top_edge = reach(device.cell, "n")
    body = guard_ring("p", right - left, top_edge - bottom)
    width = bounds(body.cell, {r.TAP})
    gap = deep_nwell_clearance()
    outer = deep_nwell_ring(width[2] - width[0] + 2 * gap, width[3] - width[1] + 2 * gap)
    ports = place(top, outer, 0, 0)
    ports |= place(top, body, gap - width[0], gap - width[1])
    ports |= place(top, device, gap - width[0] - left, gap - width[1] - bottom)
    return finish(top, ports, {"D": "D", "G": "G", "S": "S", "B": "B", "W": "W"}, device.netlist, name)


def matched_cell(name, primitive):
    """A pair or mirror alone; its guard ring is its own tap."""
    top = gdstk.Cell(name)
    ports = place(top, primitive, 0, 0)
    return finish(top, ports, {port: port for port in ports}, primitive.netlist, name)


TEST_CELLS = {
    "nfet_min": lambda name: device_with_bar(name, "n", 0.42, 0.5, 1, "top"),
    "nfet_fingers": lambda name: device_with_bar(name, "n", 1.0, 0.5, 4, "both"),
    "nfet_long": lambda name: device_with_bar(name, "n", 1.0, 4.0, 1, "bottom"),
    "pfet_min": lambda name: device_with_bar(name, "p", 0.42, 0.5, 1, "top"),
    "pfet_fingers": lambda name: device_with_bar(name, "p", 1.0, 0.5, 4, "both"),
    "pfet_long": lambda name: device_with_bar(name, "p", 1.0, 4.0, 1, "bottom"),
    "nfet_pring": lambda name: device_in_ring(name, "n", 1.0, 0.5, 2, "top"),
    "pfet_nring": lambda name: device_in_ring(name, "p", 1.0, 0.5, 2, "top", rows=2),
    "nfet_dnwring": lambda name: device_in_deep_nwell(name, 1.0, 0.5, 2, "top"),
    "pair_n1": lambda name: matched_cell(name, common_centroid_pair("n", 1.0, 0.5, 1, "ABBA")),
    "pair_n4": lambda name: matched_cell(name, common_centroid_pair("n", 2.0, 1.0, 4, "ABBA")),
    "pair_p4": lambda name: matched_cell(name, common_centroid_pair("p", 2.0, 1.0, 4, "ABAB", 2)),
    "mirror_n1to1": lambda name: matched_cell(name, cascoded_mirror("n", 1.0, 2.0, 1.0, (1,), 2)),
    "mirror_n1to4": lambda name: matched_cell(name, cascoded_mirror("n", 1.0, 2.0, 1.0, (4,), 1)),
    "mirror_p1to4": lambda name: matched_cell(name, cascoded_mirror("p", 2.0, 2.0, 1.0, (4,), 1)),
    "pair_n1to4": lambda name: matched_cell(name, ratioed_pair(
        "n", 2.0, 4.0, (1, 4), {"DA": "bn", "GA": "bn", "SA": "VSS", "DB": "BP", "GB": "bn", "SB": "br", "B": "VSS"})),
    "mirror_n1to12x2": lambda name: matched_cell(name, cascoded_mirror(
        "n", 1.0, 4.0, 1.0, (12, 12), 1, rows=3,
        nets={"IN": "tail_in", "VC": "vc", "OUT1": "TAIL_UPPER", "OUT2": "TAIL_LOWER", "B": "VSS"})),
}
TEST_CELLS |= MIM_TEST_CELLS
TEST_CELLS |= RESISTOR_TEST_CELLS
