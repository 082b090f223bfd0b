"""Thick-oxide nfet_g5v0d10v5 and pfet_g5v0d10v5 fingers with shared source and drain."""

import gdstk

from . import rules as r
from .draw import Port, Primitive, rect, row

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
CONTACT_GATE = 0.06
BUS = 0.29


def fet(kind, w, l, fingers=1, gate="top", name=None, nets=None, prefix="M"):
    """Fingers side by side on one diffusion, gates joined by poly bars with contacts at the top, bottom or both.

    Source and drain regions alternate from the left, source first. Metal-1 straps join the sources in a bus below the
    diffusion and the drains in a bus above it. Ports D, G and S are on metal 1.
    """
    if kind not in MODELS:
        raise ValueError(f"kind is 'n' or 'p', not {kind!r}")
    if gate not in ("top", "bottom", "both"):
        raise ValueError(f"gate is 'top', 'bottom' or 'both', not {gate!r}")
    if w < r.GATE_WIDTH_HV - 1e-9 or l < r.GATE_LENGTH_HV - 1e-9:
        raise ValueError(f"the kit models no {MODELS[kind]} of w {w} um and l {l} um")
    if fingers < 1:
        raise ValueError("a device has at least one finger")
    w, l = r.snap(w), r.snap(l)
    nets = {"D": "D", "G": "G", "S": "S", "B": "B"} | (nets or {})
    name = name or f"{kind}fet_w{w:g}_l{l:g}_f{fingers}_{gate}".replace(".", "p")
    cell = gdstk.Cell(name)

    # diffusion and gates
    region = CONTACT_GATE + r.LICON_SIZE + CONTACT_GATE
    pitch = l + region
    length = fingers * pitch + region
    rect(cell, r.DIFF, 0, 0, length, w)
    gates = [region + n * pitch for n in range(fingers)]
    poly_contact = r.POLY_LICON_DIFF_SPACE if kind == "n" else r.POLY_LICON_PDIFF_SPACE
    top, bottom = gate in ("top", "both"), gate in ("bottom", "both")
    poly_top = w + poly_contact + r.LICON_SIZE + r.LICON_POLY_ENCLOSURE if top else w + r.POLY_GATE_EXTENSION
    poly_bottom = -(poly_contact + r.LICON_SIZE + r.LICON_POLY_ENCLOSURE) if bottom else -r.POLY_GATE_EXTENSION
    for x in gates:
        rect(cell, r.POLY, x, poly_bottom, x + l, poly_top)

    # source and drain contacts
    straps = {}
    lowest, highest = -r.LI_LICON_ENCLOSURE_ONE + r.LICON_DIFF_ENCLOSURE_ONE, w + r.LI_LICON_ENCLOSURE_ONE - r.LICON_DIFF_ENCLOSURE_ONE
    cuts = row(r.LICON_DIFF_ENCLOSURE_ONE, w - r.LICON_DIFF_ENCLOSURE_ONE, r.LICON_SIZE, r.LICON_SPACE)
    vias = row(lowest, highest, r.MCON_SIZE, r.MCON_SPACE)
    if not cuts or not vias:
        raise ValueError(f"w {w} um leaves no room for a diffusion contact")
    for n in range(fingers + 1):
        x = n * pitch + CONTACT_GATE + r.LICON_SIZE / 2
        for y in cuts:
            rect(cell, r.LICON, x - r.LICON_SIZE / 2, y - r.LICON_SIZE / 2, x + r.LICON_SIZE / 2, y + r.LICON_SIZE / 2)
        rect(cell, r.LI, x - r.LI_WIDTH / 2, lowest, x + r.LI_WIDTH / 2, highest)
        for y in vias:
            rect(cell, r.MCON, x - r.MCON_SIZE / 2, y - r.MCON_SIZE / 2, x + r.MCON_SIZE / 2, y + r.MCON_SIZE / 2)
        straps[n] = (x, vias[0] - r.MCON_SIZE / 2 - r.MET1_MCON_ENCLOSURE_ONE, vias[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE_ONE)

    # gate contacts, with a metal-1 pad left of the diffusion
    half = r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE_ONE
    pad_x = straps[0][0] - r.MCON_SIZE / 2 - r.MET1_MCON_ENCLOSURE - r.MET1_SPACE - half
    pads = []
    for side in ("top", "bottom"):
        if side == "top" and not top or side == "bottom" and not bottom:
            continue
        low = w + poly_contact if side == "top" else -poly_contact - r.LICON_SIZE
        high = low + r.LICON_SIZE
        rect(cell, r.POLY, gates[0], low - r.LICON_POLY_ENCLOSURE, gates[-1] + l, high + r.LICON_POLY_ENCLOSURE)
        centres = [x for gate_x in gates
                   for x in row(gate_x + r.LICON_POLY_ENCLOSURE_ONE, gate_x + l - r.LICON_POLY_ENCLOSURE_ONE, r.LICON_SIZE, r.LICON_SPACE)]
        for x in centres:
            rect(cell, r.LICON, x - r.LICON_SIZE / 2, low, x + r.LICON_SIZE / 2, high)
        rect(cell, r.NPC, centres[0] - r.LICON_SIZE / 2 - r.NPC_LICON_ENCLOSURE, low - r.NPC_LICON_ENCLOSURE,
             centres[-1] + r.LICON_SIZE / 2 + r.NPC_LICON_ENCLOSURE, high + r.NPC_LICON_ENCLOSURE)
        rect(cell, r.LI, pad_x - r.MCON_SIZE / 2, low, centres[-1] + r.LICON_SIZE / 2 + r.LI_LICON_ENCLOSURE_ONE, high)
        rect(cell, r.MCON, pad_x - r.MCON_SIZE / 2, low, pad_x + r.MCON_SIZE / 2, high)
        pad_low, pad_high = (low + high) / 2 - 0.175, (low + high) / 2 + 0.175
        rect(cell, r.MET1, pad_x - half, pad_low, pad_x + half, pad_high)
        pads.append((pad_low, pad_high))
    if len(pads) == 2:
        rect(cell, r.MET1, pad_x - half, pads[1][0], pad_x + half, pads[0][1])

    # source bus below, drain bus above
    sources = [n for n in straps if n % 2 == 0]
    drains = [n for n in straps if n % 2 == 1]
    drain_low = max(straps[n][2] for n in sources) + r.MET1_SPACE
    source_high = min(straps[n][1] for n in drains) - r.MET1_SPACE
    half_strap = r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE
    for n in sources:
        x, low, high = straps[n]
        rect(cell, r.MET1, x - half_strap, source_high - BUS, x + half_strap, high)
    for n in drains:
        x, low, high = straps[n]
        rect(cell, r.MET1, x - half_strap, low, x + half_strap, drain_low + BUS)
    rect(cell, r.MET1, straps[sources[0]][0] - half_strap, source_high - BUS, straps[sources[-1]][0] + half_strap, source_high)
    rect(cell, r.MET1, straps[drains[0]][0] - half_strap, drain_low, straps[drains[-1]][0] + half_strap, drain_low + BUS)

    # implants and wells
    implant = r.NSDM if kind == "n" else r.PSDM
    rect(cell, implant, -r.IMPLANT_ENCLOSURE, -r.IMPLANT_ENCLOSURE, length + r.IMPLANT_ENCLOSURE, w + r.IMPLANT_ENCLOSURE)
    if kind == "n":
        rect(cell, r.HVNTM, -r.HVNTM_ENCLOSURE, -r.HVNTM_ENCLOSURE, length + r.HVNTM_ENCLOSURE, w + r.HVNTM_ENCLOSURE)
        rect(cell, r.HVI, -r.HVI_ENCLOSURE, -r.HVI_ENCLOSURE, length + r.HVI_ENCLOSURE, w + r.HVI_ENCLOSURE)
    else:
        well = r.NWELL_DIFF_ENCLOSURE_HV
        rect(cell, r.NWELL, -well, -well, length + well, w + well)
        rect(cell, r.HVI, -well, -well, length + well, w + well)

    ports = {
        "D": Port("D", r.MET1, (straps[drains[0]][0] + straps[drains[-1]][0]) / 2, drain_low + BUS / 2),
        "G": Port("G", r.MET1, pad_x, (pads[0][0] + pads[0][1]) / 2),
        "S": Port("S", r.MET1, (straps[sources[0]][0] + straps[sources[-1]][0]) / 2, source_high - BUS / 2),
    }
    netlist = []
    for n in range(fingers):
        netlist.append(f"X{prefix}{n + 1} {nets['D']} {nets['G']} {nets['S']} {nets['B']} {MODELS[kind]} W={w:g} L={l:g}")
    return Primitive(cell, ports, netlist)
