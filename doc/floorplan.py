"""Draw the floorplan of a cell of the window as an SVG of its placed blocks, read from the built GDS."""

import argparse
import pathlib
import re

import gdstk

# fill of each kind of block, by the start of its cell name
KINDS = [
    ("mimarray_", "#c8d8f0", "capacitor array"),
    ("ccpair_", "#f4c9a8", "matched pair"),
    ("cmirror_", "#e8c8e8", "tail mirror"),
    ("xhigh_", "#d0d0d0", "resistor"),
    ("guardring_", None, "guard ring"),
    ("comparator_", None, None),
]
ROWS = {"_nrow": ("#d8ecc8", "nfet row"), "_prow": ("#f0e0a0", "pfet row")}
SUPPORT_ROWS = {"n": ("#d8ecc8", "nfet row"), "p": ("#f0e0a0", "pfet row"), "q": ("#f0d0a0", "pfet row on VCCD")}
CONTAINERS = ("comparator_pair", "comparator_upper", "comparator_lower", "bias", "clock", "flags")
SCALE = 4.0


def blocks(cell, transform=(0.0, 0.0, False), depth=0):
    """(name, x0, y0, x1, y1, depth) of every placed child, down through the window's own cells."""
    ox, oy, flipped = transform
    found = []
    for reference in cell.references:
        child = reference.cell
        (cx0, cy0), (cx1, cy1) = child.bounding_box()
        rx, ry = reference.origin
        if reference.x_reflection:
            cy0, cy1 = -cy1, -cy0
        x0, x1 = ox + rx + cx0, ox + rx + cx1
        y0, y1 = ry + cy0, ry + cy1
        y0, y1 = (oy - y1, oy - y0) if flipped else (oy + y0, oy + y1)
        found.append((child.name, x0, y0, x1, y1, depth))
        if child.name in CONTAINERS:
            inner = (ox + rx, oy - ry if flipped else oy + ry, flipped != reference.x_reflection)
            found += blocks(child, inner, depth + 1)
    return found


def style(name):
    for suffix, (fill, text) in ROWS.items():
        if name.endswith(suffix):
            return fill, text
    row = re.fullmatch(r"(bias|clock|flags)_([npq])\d+", name)
    if row:
        return SUPPORT_ROWS[row.group(2)]
    for prefix, fill, text in KINDS:
        if name.startswith(prefix):
            if prefix == "mimarray_":
                text = {"timers": "timer capacitors"}.get(name[len(prefix):], text)
                text = "offset capacitors" if "_offset" in name else text
                text = "summing-node array" if name.endswith("_sum") else text
            if prefix == "ccpair_":
                text = {"_preamp": "preamplifier pair", "_latch": "latch pair",
                        "_multiplier": "multiplier pair"}.get(name[name.rfind("_"):], text)
            return fill, text
    return None, None


def svg(gds, cell_name, generator):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.cells if c.name == cell_name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = (x1 - x0) * SCALE, (y1 - y0) * SCALE

    def box(a, b, c, d):
        return (a - x0) * SCALE, (y1 - d) * SCALE, (c - a) * SCALE, (d - b) * SCALE

    lines = [f"<!-- written by {generator} from {gds}; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width:.0f}" height="{height + 40:.0f}"'
             f' viewBox="0 0 {width:.0f} {height + 40:.0f}" font-family="sans-serif" font-size="11">',
             f'<rect x="0" y="0" width="{width:.1f}" height="{height:.1f}" fill="white" stroke="black"/>']
    for name, a, b, c, d, depth in sorted(blocks(cell), key=lambda item: item[5]):
        fill, text = style(name)
        if name in CONTAINERS:
            x, y, w, h = box(a, b, c, d)
            lines.append(f'<rect x="{x:.1f}" y="{y:.1f}" width="{w:.1f}" height="{h:.1f}" fill="none"'
                         f' stroke="black" stroke-dasharray="6,3"/>')
            lines.append(f'<text x="{x + 4:.1f}" y="{y + 13:.1f}">{name}</text>')
            continue
        if fill is None:
            continue
        x, y, w, h = box(a, b, c, d)
        lines.append(f'<rect x="{x:.1f}" y="{y:.1f}" width="{w:.1f}" height="{h:.1f}" fill="{fill}" stroke="#555"/>')
        if text and w > 40:
            lines.append(f'<text x="{x + w / 2:.1f}" y="{y + h / 2 + 4:.1f}" text-anchor="middle">{text}</text>')
    lines.append(f'<text x="4" y="{height + 16:.0f}">{cell_name}: {x1 - x0:.1f} um by {y1 - y0:.1f} um,'
                 f' {(x1 - x0) * (y1 - y0):,.0f} um2 of bounding box; channels of metal-3 tracks lie between'
                 f' the rows</text>')
    lines.append(f'<line x1="4" y1="{height + 30:.0f}" x2="{4 + 10 * SCALE:.0f}" y2="{height + 30:.0f}"'
                 f' stroke="black" stroke-width="2"/><text x="{8 + 10 * SCALE:.0f}" y="{height + 34:.0f}">10 um</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/floorplan.py")
    parser.add_argument("--gds", default="build/gds/comparator_pair.gds")
    parser.add_argument("--cell", default="comparator_pair")
    parser.add_argument("--out", default="doc/comparator_pair.svg", type=pathlib.Path)
    args = parser.parse_args(argv)
    args.out.write_text(svg(args.gds, args.cell, "doc/floorplan.py"))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
