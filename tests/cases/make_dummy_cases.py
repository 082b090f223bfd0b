"""Write dummy-finger test cases, good and faulty, as GDS files into a folder (default tests/cases/dummies)."""

import pathlib

import gdstk

from abelock.layout import rules
from abelock.layout.draw import square
from abelock.layout.fet import fet
from abelock.layout.matched import common_centroid_pair
from abelock.layout.rings import RING_PREFIX, guard_ring

import writing

# margin around a row's poly that takes in the gate heads and their pads
BAND = 0.2
DEVICE_LAYERS = (rules.POLY, rules.LICON, rules.LI, rules.MCON, rules.MET1)


def one_row():
    return common_centroid_pair("n", 2.0, 1.0, 4, "ABBA").cell


def two_rows():
    return common_centroid_pair("p", 2.0, 1.0, 4, "ABAB", dummies=2).cell


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def rows(cell):
    """(diffusion box, finger boxes from the left) for each row, from the bottom."""
    found = []
    for diffusion in sorted((box(p) for p in on_layer(cell, rules.DIFF)), key=lambda b: b[1]):
        fingers = [box(p) for p in on_layer(cell, rules.POLY)
                   if box(p)[0] >= diffusion[0] and box(p)[2] <= diffusion[2]
                   and box(p)[1] < diffusion[1] and box(p)[3] > diffusion[3]]
        found.append((diffusion, sorted(fingers)))
    return found


def finger(cell, row, end, index):
    """The finger box index places from one end of a row, and the row's band of heights."""
    diffusion, fingers = rows(cell)[row]
    chosen = fingers[index] if end == "left" else fingers[-1 - index]
    band = (min(f[1] for f in fingers) - BAND, max(f[3] for f in fingers) + BAND)
    return chosen, band, diffusion


def cut(cell, layer, x0, y0, x1, y1):
    """Cut a window out of a layer of the cell."""
    shapes = on_layer(cell, layer)
    cell.remove(*shapes)
    cell.add(*gdstk.boolean(shapes, gdstk.rectangle((x0, y0), (x1, y1)), "not", layer=layer[0], datatype=layer[1]))


def remove_end(cell, row, end, count):
    """Take away the outer count fingers of a row end with their regions, contacts, ties and ring bridge.

    The diffusion is cut back to the inner edge of the last finger removed, which leaves the usual 0.29 um of
    diffusion past the gate that is now outermost.
    """
    inner, (low, high), _ = finger(cell, row, end, count - 1)
    edge = inner[2] if end == "left" else inner[0]
    outside = (lambda b: b[2] <= edge + 1e-6) if end == "left" else (lambda b: b[0] >= edge - 1e-6)
    for layer in DEVICE_LAYERS:
        cell.remove(*[p for p in on_layer(cell, layer) if outside(box(p)) and box(p)[1] >= low and box(p)[3] <= high])
    far = -1e3 if end == "left" else 1e3
    cut(cell, rules.DIFF, min(far, edge), low, max(far, edge), high)
    return cell


def cut_tie(cell, row, end, index):
    """Take away the metal-1 bars from a dummy's gate pads to the rail strap on its outer side, at both heads."""
    gate, (low, high), _ = finger(cell, row, end, index)
    edge = gate[0] if end == "left" else gate[2]
    cell.remove(*[p for p in on_layer(cell, rules.MET1)
                  if box(p)[0] < edge < box(p)[2] and box(p)[1] >= low and box(p)[3] <= high])
    return cell


def remove_poly_contacts(cell, row, end):
    """Take away the poly contacts at both heads of the end finger."""
    gate, _, diffusion = finger(cell, row, end, 0)
    cell.remove(*[p for p in on_layer(cell, rules.LICON)
                  if box(p)[0] >= gate[0] and box(p)[2] <= gate[2] and (box(p)[1] > diffusion[3] or box(p)[3] < diffusion[1])])
    return cell


def tie_to_gate_track(cell, row, end):
    """Cut the end dummy's rail ties and drop a via1 from its top pad onto the gate track that runs over it."""
    cut_tie(cell, row, end, 0)
    gate, _, diffusion = finger(cell, row, end, 0)
    heads = [box(p) for p in on_layer(cell, rules.MCON) if box(p)[0] >= gate[0] and box(p)[2] <= gate[2]
             and box(p)[1] > diffusion[3]]
    x0, y0, x1, y1 = heads[0]
    square(cell, rules.VIA1, (x0 + x1) / 2, (y0 + y1) / 2, rules.VIA1_SIZE)
    return cell


def without_ring(cell):
    cell.remove(*[ref for ref in cell.references if ref.cell.name.startswith(RING_PREFIX)])
    return cell


def ring_without_tap(cell):
    for ref in cell.references:
        if ref.cell.name.startswith(RING_PREFIX):
            ref.cell.remove(*on_layer(ref.cell, rules.TAP))
    return cell


def ring_split(cell):
    """Cut the ring's tap, li1 and metal 1 across its top and bottom sides, which leaves two halves on two nets."""
    for ref in cell.references:
        if ref.cell.name.startswith(RING_PREFIX):
            (x0, y0), (x1, y1) = ref.cell.bounding_box()
            middle = (x0 + x1) / 2
            for layer in (rules.TAP, rules.LICON, rules.LI, rules.MCON, rules.MET1):
                cut(ref.cell, layer, middle - 0.5, y0 - 1, middle + 0.5, y1 + 1)
    return cell


def no_pair():
    top = gdstk.Cell("fet_in_ring")
    top.add(gdstk.Reference(fet("n", 1.0, 0.5, 2, "top").cell, (0.5, 0.5)))
    top.add(gdstk.Reference(guard_ring("p", 4.0, 2.5).cell))
    return top


def both_ends_removed():
    return remove_end(remove_end(one_row(), 0, "left", 1), 0, "right", 1)


def rail_strap_loose():
    """Remove the ring bridge of the left rail strap, so that the dummy gate reaches only that strap's diffusion."""
    cell = one_row()
    gate, (low, high), _ = finger(cell, 0, "left", 0)
    bridges = [p for p in on_layer(cell, rules.MET1) if box(p)[2] < gate[0] - 0.1 and box(p)[1] >= low
               and box(p)[3] <= high and box(p)[2] - box(p)[0] > box(p)[3] - box(p)[1]]
    cell.remove(*bridges)
    return cell


CASES = {
    "one_row_ok": one_row,
    "two_rows_ok": two_rows,
    "no_dummy_left": lambda: remove_end(one_row(), 0, "left", 1),
    "no_dummy_right": lambda: remove_end(one_row(), 0, "right", 1),
    "no_dummy_row2": lambda: remove_end(two_rows(), 1, "left", 2),
    "no_dummy_both": both_ends_removed,
    "tie_cut": lambda: cut_tie(one_row(), 0, "right", 0),
    "no_poly_contact": lambda: remove_poly_contacts(one_row(), 0, "left"),
    "tied_to_signal": lambda: tie_to_gate_track(one_row(), 0, "left"),
    "rail_strap_loose": rail_strap_loose,
    "fewer_left": lambda: cut_tie(two_rows(), 0, "left", 1),
    "fewer_right": lambda: cut_tie(two_rows(), 0, "right", 1),
    "no_ring": lambda: without_ring(one_row()),
    "ring_without_tap": lambda: ring_without_tap(one_row()),
    "ring_split": lambda: ring_split(one_row()),
    "no_pair": no_pair,
}


def write_cases(folder):
    return writing.write_cases(CASES, folder, "one_row_ok", 130)


def main(argv=None):
    writing.main(argv, "write dummy-finger test cases", pathlib.Path(__file__).parent / "dummies", write_cases)


if __name__ == "__main__":
    main()
