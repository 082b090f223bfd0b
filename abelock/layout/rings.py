"""Tap bars, p+ and n+ guard rings, and the deep n-well ring."""

import gdstk

from . import rules as r
from .draw import Port, Primitive, bounds, rect, row

RING_PREFIX = "guardring_"
CORNER_LICON = 0.12
CORNER_MCON = 0.13


def loop(cell, layer, x0, y0, x1, y1, width):
    """A rectangular loop of the given width whose outer edge is (x0, y0) to (x1, y1)."""
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0 + width, x0 + width, y1 - width)
    rect(cell, layer, x1 - width, y0 + width, x1, y1 - width)


def tap_width(rows):
    return r.snap(2 * r.LICON_DIFF_ENCLOSURE_ONE + rows * r.LICON_SIZE + (rows - 1) * r.LICON_SPACE)


def across(width):
    """Offsets of licon and mcon centres, and the li and metal-1 edges, across a tap band of this width."""
    licons = row(r.LICON_DIFF_ENCLOSURE_ONE, width - r.LICON_DIFF_ENCLOSURE_ONE, r.LICON_SIZE, r.LICON_SPACE)
    li = (licons[0] - r.LICON_SIZE / 2, licons[-1] + r.LICON_SIZE / 2)
    mcons = row(li[0], li[1], r.MCON_SIZE, r.MCON_SPACE)
    met1 = (mcons[0] - r.MCON_SIZE / 2 - r.MET1_MCON_ENCLOSURE, mcons[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE)
    return licons, li, mcons, met1


def tap_bar(kind, length, rows=1, name=None, net="B"):
    """A horizontal tap with its contacts, li and metal 1, from (0, 0). n+ bars stand in their own n-well."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind is 'p' or 'n', not {kind!r}")
    width = tap_width(rows)
    length = r.snap(length)
    if length < 2 * r.LICON_TAP_ENCLOSURE_ONE + r.LICON_SIZE:
        raise ValueError(f"a tap bar of {length} um holds no contact")
    cell = gdstk.Cell(name or f"tapbar_{kind}_{length:g}_{rows}".replace(".", "p"))
    rect(cell, r.TAP, 0, 0, length, width)
    licons, li, mcons, met1 = across(width)
    along = row(r.LICON_TAP_ENCLOSURE_ONE, length - r.LICON_TAP_ENCLOSURE_ONE, r.LICON_SIZE, r.LICON_SPACE)
    for x in along:
        for y in licons:
            rect(cell, r.LICON, x - r.LICON_SIZE / 2, y - r.LICON_SIZE / 2, x + r.LICON_SIZE / 2, y + r.LICON_SIZE / 2)
    li_x = (along[0] - r.LICON_SIZE / 2 - r.LI_LICON_ENCLOSURE_ONE, along[-1] + r.LICON_SIZE / 2 + r.LI_LICON_ENCLOSURE_ONE)
    rect(cell, r.LI, li_x[0], li[0], li_x[1], li[1])
    vias = row(li_x[0], li_x[1], r.MCON_SIZE, r.MCON_SPACE)
    for x in vias:
        for y in mcons:
            rect(cell, r.MCON, x - r.MCON_SIZE / 2, y - r.MCON_SIZE / 2, x + r.MCON_SIZE / 2, y + r.MCON_SIZE / 2)
    rect(cell, r.MET1, vias[0] - r.MCON_SIZE / 2 - r.MET1_MCON_ENCLOSURE_ONE, met1[0],
         vias[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE_ONE, met1[1])
    _implant_and_wells(cell, kind, 0, 0, length, width, "filled")
    return Primitive(cell, {net: Port(net, r.MET1, length / 2, (met1[0] + met1[1]) / 2)}, [])


def guard_ring(kind, inner_width, inner_height, rows=1, well="filled", name=None, net="B"):
    """A closed tap ring around a hole of inner_width by inner_height whose lower left corner is (0, 0).

    The tap, its li and its metal 1 are each one closed loop, with a contact row along every side. The rows stop short
    of the corners so that licon and mcon keep their spacing there. An n+ ring lies in an n-well that fills the hole
    (well = "filled", for PMOS) or follows the ring only (well = "ring").
    """
    if kind not in ("p", "n"):
        raise ValueError(f"kind is 'p' or 'n', not {kind!r}")
    if well not in ("filled", "ring"):
        raise ValueError(f"well is 'filled' or 'ring', not {well!r}")
    inner_width, inner_height = r.snap(inner_width), r.snap(inner_height)
    if min(inner_width, inner_height) < r.LICON_SIZE + 2 * CORNER_MCON:
        raise ValueError(f"a hole of {inner_width} by {inner_height} um is too small for a ring")
    width = tap_width(rows)
    cell = gdstk.Cell(name or f"{RING_PREFIX}{kind}_{inner_width:g}x{inner_height:g}_{rows}".replace(".", "p"))
    x0, y0, x1, y1 = -width, -width, inner_width + width, inner_height + width
    loop(cell, r.TAP, x0, y0, x1, y1, width)

    licons, li, mcons, met1 = across(width)
    loop(cell, r.LI, x0 + li[0], y0 + li[0], x1 - li[0], y1 - li[0], li[1] - li[0])
    loop(cell, r.MET1, x0 + met1[0], y0 + met1[0], x1 - met1[0], y1 - met1[0], met1[1] - met1[0])

    # rows along the bottom and top run corner to corner of the hole; columns keep clear of them
    def cuts(layer, size, space, offsets, corner):
        for x in row(0, inner_width, size, space):
            for offset in offsets:
                for y in (y0 + offset, y1 - offset):
                    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for y in row(corner, inner_height - corner, size, space):
            for offset in offsets:
                for x in (x0 + offset, x1 - offset):
                    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    cuts(r.LICON, r.LICON_SIZE, r.LICON_SPACE, licons, CORNER_LICON)
    cuts(r.MCON, r.MCON_SIZE, r.MCON_SPACE, mcons, CORNER_MCON)

    _implant_and_wells(cell, kind, x0, y0, x1, y1, well, width)
    return Primitive(cell, {net: Port(net, r.MET1, inner_width / 2, y0 + (met1[0] + met1[1]) / 2)}, [])


def deep_nwell_ring(inner_width, inner_height, rows=1, name=None, net="W"):
    """An n+ ring in an n-well ring over the edge of a deep n-well, which isolates the p-well inside the hole.

    The n-well ring reaches past the deep n-well's edge by nwell.5a and inside it by nwell.7. Its inner edge lies
    further from the tap than the ring's own enclosure, so that the isolated p-well can be tapped close by.
    """
    width = tap_width(rows)
    inner_width, inner_height = r.snap(inner_width), r.snap(inner_height)
    ring = guard_ring("n", inner_width, inner_height, rows, "ring",
                      name or f"{RING_PREFIX}dnw_{inner_width:g}x{inner_height:g}_{rows}".replace(".", "p"), net)
    well_width = r.NWELL_DNWELL_OUTSIDE + r.NWELL_DNWELL_INSIDE
    outer = width + r.NWELL_DIFF_ENCLOSURE_HV
    loop(ring.cell, r.NWELL, -outer, -outer, inner_width + outer, inner_height + outer, well_width)
    deep = outer - r.NWELL_DNWELL_OUTSIDE
    rect(ring.cell, r.DNWELL, -deep, -deep, inner_width + deep, inner_height + deep)
    return ring


def deep_nwell_clearance(rows=1):
    """The least distance from the hole's edge of a deep n-well ring to a p+ tap inside it."""
    well_width = r.NWELL_DNWELL_OUTSIDE + r.NWELL_DNWELL_INSIDE
    inner_edge = well_width - tap_width(rows) - r.NWELL_DIFF_ENCLOSURE_HV
    return r.snap_up(max(r.NTAP_PTAP_SPACE_HV, inner_edge + r.NWELL_PTAP_SPACE_HV))


def _implant_and_wells(cell, kind, x0, y0, x1, y1, well, width=None):
    """Implant over the tap; for n+, the n-well; thick-oxide marker over all."""
    grow = r.IMPLANT_ENCLOSURE
    implant = r.PSDM if kind == "p" else r.NSDM
    band = width + 2 * grow if width else None
    if band and band < (x1 - x0) / 2 and band < (y1 - y0) / 2:
        loop(cell, implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow, band)
    else:
        rect(cell, implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    margin = r.HVI_ENCLOSURE
    if kind == "n":
        enclosure = r.NWELL_DIFF_ENCLOSURE_HV
        margin = enclosure
        if well == "filled":
            rect(cell, r.NWELL, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
        else:
            loop(cell, r.NWELL, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure, width + 2 * enclosure)
    rect(cell, r.HVI, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# least distance from a device's shapes to the edge of a tap that faces it
CLEARANCE = {
    r.DIFF: r.DIFF_TAP_SPACE_HV,
    r.POLY: r.POLY_DIFF_SPACE,
    r.LI: r.LI_SPACE - r.LICON_DIFF_ENCLOSURE_ONE,
    r.MET1: r.MET1_SPACE - r.MET1_MCON_ENCLOSURE,
    r.HVNTM: r.HVNTM_ENCLOSURE,
}
OPPOSITE_IMPLANT = {"n": r.PSDM, "p": r.NSDM}


def reach(cell, kind):
    """(left, bottom, right, top): how far a tap for a device of this kind must keep from the cell's origin."""
    layers = dict(CLEARANCE)
    layers[OPPOSITE_IMPLANT[kind]] = r.IMPLANT_ENCLOSURE
    edges = []
    for layer, space in layers.items():
        box = bounds(cell, {layer})
        if box:
            edges.append((box[0] - space, box[1] - space, box[2] + space, box[3] + space))
    return (-r.snap_up(-min(e[0] for e in edges)), -r.snap_up(-min(e[1] for e in edges)),
            r.snap_up(max(e[2] for e in edges)), r.snap_up(max(e[3] for e in edges)))
