"""Shapes on the grid, contact rows and the record that every primitive returns."""

import dataclasses
import math

import gdstk

from . import rules


@dataclasses.dataclass
class Port:
    name: str
    layer: tuple
    x: float
    y: float


@dataclasses.dataclass
class Primitive:
    cell: gdstk.Cell
    ports: dict
    netlist: list

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((rules.snap(x0), rules.snap(x1)))
    y0, y1 = sorted((rules.snap(y0), rules.snap(y1)))
    if x1 - x0 < rules.GRID / 2 or y1 - y0 < rules.GRID / 2:
        raise ValueError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def square(cell, layer, x, y, size):
    """A cut of the given size centred on (x, y)."""
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row(start, end, size, space):
    """Centres of cuts spread evenly between start and end, none closer than space. Empty where none fits."""
    span = rules.snap(end - start)
    count = int(math.floor((span + space + 1e-9) / (size + space)))
    if count < 1:
        return []
    if count == 1:
        return [rules.snap((start + end) / 2)]
    pitch = (span - size) / (count - 1)
    pitch = math.floor(pitch / rules.GRID + 1e-6) * rules.GRID
    first = rules.snap(start + size / 2 + (span - size - pitch * (count - 1)) / 2)
    return [rules.snap(first + n * pitch) for n in range(count)]


def label(cell, name, layer, x, y):
    cell.add(gdstk.Label(name, (rules.snap(x), rules.snap(y)), layer=layer[0], texttype=layer[1]))


def bounds(cell, layers):
    """Bounding box of the shapes on the given layers, or None."""
    boxes = [shape.bounding_box() for shape in cell.get_polygons(include_paths=True)
             if (shape.layer, shape.datatype) in layers]
    if not boxes:
        return None
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def place(parent, child, x, y):
    parent.add(gdstk.Reference(child.cell, (rules.snap(x), rules.snap(y))))
    return {name: Port(port.name, port.layer, rules.snap(port.x + x), rules.snap(port.y + y))
            for name, port in child.ports.items()}
