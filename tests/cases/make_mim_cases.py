"""Write MIM-shield test cases, good and faulty, as GDS files into a folder (default tests/cases/mim)."""

import pathlib

import gdstk

from abelock.layout import rules
from abelock.layout.draw import rect
from abelock.layout.mim import RING, mim_array

import writing

HOLE = 0.5


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def cut(cell, x0, y0, x1, y1):
    """Cut a window out of the metal-5 shield."""
    shapes = on_layer(cell, rules.MET5)
    cell.remove(*shapes)
    cell.add(*gdstk.boolean(shapes, gdstk.rectangle((x0, y0), (x1, y1)), "not",
                            layer=rules.MET5[0], datatype=rules.MET5[1]))


def array():
    return mim_array(3.0, 3.0, ["AB", "BA"], {"A": ("CA", "TOPA", "BOTA"), "B": ("CB", "TOPB", "BOTB")}).cell


def units(cell):
    """capm boxes of the array, lowest row first."""
    return sorted((polygon.bounding_box() for polygon in on_layer(cell, rules.CAPM)),
                  key=lambda box: (box[0][1], box[0][0]))


def middle_unit(cell):
    """An active unit: the second unit of the second row."""
    boxes = units(cell)
    row = sorted({box[0][1] for box in boxes})[1]
    return [box for box in boxes if box[0][1] == row][1]


def holed(overlap):
    """A hole left of an active unit, reaching overlap um over its capm."""
    cell = array()
    (x0, y0), (x1, y1) = middle_unit(cell)
    middle = (y0 + y1) / 2
    cut(cell, x0 - HOLE + overlap, middle - HOLE, x0 + overlap, middle + HOLE)
    return cell


def over_unit():
    cell = array()
    (x0, y0), (x1, y1) = middle_unit(cell)
    cut(cell, (x0 + x1) / 2 - HOLE / 2, (y0 + y1) / 2 - HOLE / 2, (x0 + x1) / 2 + HOLE / 2, (y0 + y1) / 2 + HOLE / 2)
    return cell


def in_two():
    """A slot across the whole shield, in the gap between the first two rows of units."""
    cell = array()
    boxes = units(cell)
    rows = sorted({box[0][1] for box in boxes})
    top_of_first = max(box[1][1] for box in boxes if box[0][1] == rows[0])
    middle = (top_of_first + rows[1]) / 2
    (left, _), (right, _) = cell.bounding_box()
    cut(cell, left - 1, middle - HOLE / 2, right + 1, middle + HOLE / 2)
    return cell


def no_via4():
    """The shield left without the via4 that ties it to the side ring."""
    cell = array()
    cell.remove(*on_layer(cell, rules.VIA4))
    return cell


def ring_band(cell):
    """Test for a point on the side ring: within the ring's width of the metal-4 outline."""
    boxes = [polygon.bounding_box() for polygon in on_layer(cell, rules.MET4)]
    left, bottom = min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)
    right, top = max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)
    return lambda x, y: min(x - left, right - x, y - bottom, top - y) < RING


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def ring_via4_off():
    """The ring's via4 removed and the dummy pads' kept, so the shield reaches metal 4 only on the pads."""
    cell = array()
    on_ring = ring_band(cell)
    cell.remove(*[via for via in on_layer(cell, rules.VIA4) if on_ring(*centre(via))])
    return cell


def left_via4_off():
    """The via4 of the ring's left side removed, those of the other three sides kept."""
    cell = array()
    boxes = [polygon.bounding_box() for polygon in on_layer(cell, rules.MET4)]
    left = min(box[0][0] for box in boxes)
    cell.remove(*[via for via in on_layer(cell, rules.VIA4) if centre(via)[0] - left < RING])
    return cell


def no_ring():
    """The metal-4 side ring removed, every via4 kept."""
    cell = array()
    on_ring = ring_band(cell)
    cell.remove(*[strip for strip in on_layer(cell, rules.MET4)
                  if on_ring(*strip.bounding_box()[0]) and on_ring(*strip.bounding_box()[1])])
    return cell


def stray_box():
    """A metal-5 box 5 um above the shield, outside the array and touching nothing, as a random mutation of the built
    comparator_upper once placed one beyond its summing array."""
    cell = array()
    (left, _), (_, top) = cell.bounding_box()
    rect(cell, rules.MET5, left, top + 5.0, left + 5.0, top + 6.6)
    return cell


def cut_from_ring():
    """A slot all round the units, between them and the metal-4 ring, so the shield over the units keeps no via4 to
    the ring while the frame outside the slot keeps them all."""
    cell = array()
    boxes = units(cell)
    left, bottom = min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)
    right, top = max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)
    ring = [polygon.bounding_box() for polygon in on_layer(cell, rules.MET4)]
    inner_left = min(box[0][0] for box in ring) + RING
    inner_bottom = min(box[0][1] for box in ring) + RING
    inner_right = max(box[1][0] for box in ring) - RING
    inner_top = max(box[1][1] for box in ring) - RING
    x0, y0 = (left + inner_left) / 2, (bottom + inner_bottom) / 2
    x1, y1 = (right + inner_right) / 2, (top + inner_top) / 2
    slot = HOLE / 2
    cut(cell, x0 - slot, y0 - slot, x1 + slot, y0 + slot)
    cut(cell, x0 - slot, y1 - slot, x1 + slot, y1 + slot)
    cut(cell, x0 - slot, y0 - slot, x0 + slot, y1 + slot)
    cut(cell, x1 - slot, y0 - slot, x1 + slot, y1 + slot)
    return cell


def no_array():
    cell = gdstk.Cell("shield_only")
    rect(cell, rules.MET5, 0, 0, 10, 10)
    return cell


CASES = {
    "shield_ok": array,
    "hole_over_unit": over_unit,
    "cut_in_two": in_two,
    "hole_outside": lambda: holed(0),
    "hole_overlap": lambda: holed(rules.GRID),
    "no_via4": no_via4,
    "ring_via4_off": ring_via4_off,
    "left_via4_off": left_via4_off,
    "no_ring": no_ring,
    "stray_box": stray_box,
    "cut_from_ring": cut_from_ring,
    "no_array": no_array,
}


def write_cases(folder):
    return writing.write_cases(CASES, folder, "shield_ok", 89)


def main(argv=None):
    writing.main(argv, "write MIM-shield test cases", pathlib.Path(__file__).parent / "mim", write_cases)


if __name__ == "__main__":
    main()
