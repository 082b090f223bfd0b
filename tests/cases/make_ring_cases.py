"""Write guard-ring test cases, good and faulty, as GDS files into a folder (default tests/cases/rings)."""

import pathlib

import gdstk

from abelock.layout import rules
from abelock.layout.draw import rect
from abelock.layout.rings import guard_ring

import writing

WIDTH, HEIGHT = 3.0, 2.0
JUST_OVER = rules.snap(rules.RING_CONTACT_GAP + rules.GRID)
JUST_UNDER = rules.snap(rules.RING_CONTACT_GAP - rules.GRID)


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def on_side(polygon, side):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    return {"bottom": y < 0, "top": y > HEIGHT, "left": x < 0, "right": x > WIDTH}[side]


def remove_contacts(cell, layer, side):
    """Take away the contacts of one side; return their centres across the side."""
    removed = [polygon for polygon in on_layer(cell, layer) if on_side(polygon, side)]
    cell.remove(*removed)
    axis = 1 if side in ("bottom", "top") else 0
    return sorted({rules.snap(sum(polygon.bounding_box()[n][axis] for n in (0, 1)) / 2) for polygon in removed})


def replace_contacts(cell, layer, side, gap):
    """Put the contacts of one side back so that the longest stretch without one is gap."""
    size = rules.LICON_SIZE if layer == rules.LICON else rules.MCON_SIZE
    across = remove_contacts(cell, layer, side)
    end = WIDTH if side in ("bottom", "top") else HEIGHT
    starts = []
    low = gap
    while low + size <= end + 1e-9:
        starts.append(low)
        low = rules.snap(low + size + gap)
    if end - (starts[-1] + size) > gap:
        starts.append(rules.snap(end - size))
    for low in starts:
        for centre in across:
            if side in ("bottom", "top"):
                rect(cell, layer, low, centre - size / 2, low + size, centre + size / 2)
            else:
                rect(cell, layer, centre - size / 2, low, centre + size / 2, low + size)


def cut(cell, layer, x0, y0, x1, y1):
    """Cut a window out of a layer of the cell."""
    shapes = on_layer(cell, layer)
    cell.remove(*shapes)
    cell.add(*gdstk.boolean(shapes, gdstk.rectangle((x0, y0), (x1, y1)), "not", layer=layer[0], datatype=layer[1]))


def ring():
    return guard_ring("p", WIDTH, HEIGHT).cell


def worse_on(bad, good):
    cell = ring()
    replace_contacts(cell, rules.LICON, bad, JUST_OVER)
    replace_contacts(cell, rules.LICON, good, JUST_UNDER)
    return cell


def gapped(side, gap):
    cell = ring()
    replace_contacts(cell, rules.LICON, side, gap)
    return cell


def stripped(layer, side):
    cell = ring()
    remove_contacts(cell, layer, side)
    return cell


def opened(layer, x0, y0, x1, y1, kind="p"):
    cell = guard_ring(kind, WIDTH, HEIGHT).cell
    cut(cell, layer, x0, y0, x1, y1)
    return cell


# windows that take a layer away along the whole of one side of the ring
FAR = 5.0
SIDE_WINDOWS = {"bottom": (-FAR, -FAR, WIDTH + FAR, 0), "top": (-FAR, HEIGHT, WIDTH + FAR, HEIGHT + FAR),
                "left": (-FAR, -FAR, 0, HEIGHT + FAR), "right": (WIDTH, -FAR, WIDTH + FAR, HEIGHT + FAR)}


def no_ring():
    cell = gdstk.Cell("tapbar_only")
    rect(cell, rules.TAP, 0, 0, WIDTH, 0.29)
    return cell


CASES = {
    "ring_ok": ring,
    "no_licon_top": lambda: stripped(rules.LICON, "top"),
    "no_mcon_left": lambda: stripped(rules.MCON, "left"),
    "tap_open": lambda: opened(rules.TAP, WIDTH - 0.05, HEIGHT / 2 - 0.1, WIDTH + 0.5, HEIGHT / 2 + 0.1),
    "li_open": lambda: opened(rules.LI, -0.5, HEIGHT / 2 - 0.1, 0.05, HEIGHT / 2 + 0.1),
    "gap_over": lambda: gapped("left", JUST_OVER),
    "gap_under": lambda: gapped("left", JUST_UNDER),
    "worse_left": lambda: worse_on("left", "right"),
    "worse_right": lambda: worse_on("right", "left"),
    "no_ring": no_ring,
    "n_ring_ok": lambda: guard_ring("n", WIDTH, HEIGHT).cell,
    "psdm_off_left": lambda: opened(rules.PSDM, *SIDE_WINDOWS["left"]),
    "nsdm_off_top": lambda: opened(rules.NSDM, *SIDE_WINDOWS["top"], kind="n"),
    "nwell_off_right": lambda: opened(rules.NWELL, *SIDE_WINDOWS["right"], kind="n"),
    "psdm_off_corner": lambda: opened(rules.PSDM, -FAR, -FAR, 0, 0),
    "psdm_none": lambda: opened(rules.PSDM, -FAR, -FAR, WIDTH + FAR, HEIGHT + FAR),
    "kind_unnamed": lambda: guard_ring("p", WIDTH, HEIGHT, name="guardring_unnamed").cell,
}


def write_cases(folder):
    return writing.write_cases(CASES, folder, "ring_ok", 130)


def main(argv=None):
    writing.main(argv, "write guard-ring test cases", pathlib.Path(__file__).parent / "rings", write_cases)


if __name__ == "__main__":
    main()
