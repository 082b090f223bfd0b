"""Size of the comparator's unit array for the capacitor counts of the sizing record, and the window's floorplan."""

import argparse
import math
import pathlib

import gdstk

from ..sizing.window import SIZES
from .mim import common_centroid, mim_array

# the negative summing node's dummy as rows of whole units below the ratioed pair, for each share of C_in + C_th
DUMMY_SHARES = (0, 1 / 3, 1)


def array_map(c_in, c_th, columns, dummy_units=0):
    """C_th (T) and C_in (I) common-centroid in rows of columns units, and the dummy (D) in whole rows below."""
    ratioed = c_in + c_th
    if ratioed % columns:
        raise ValueError(f"{ratioed} units do not fill rows of {columns}")
    divisor = math.gcd(c_th, c_in)
    rows = common_centroid(ratioed // columns, columns, (c_th // divisor, c_in // divisor), "TI")
    if dummy_units % columns:
        raise ValueError(f"a dummy of {dummy_units} units does not fill rows of {columns}")
    return rows + ["D" * columns] * (dummy_units // columns)


def array_size(unit, assignment):
    """(width, height) in um of the array with its dummy ring, shield and side ring."""
    capacitors = {"T": ("CTH", "SUMP", "BTH"), "I": ("CIN", "SUMP", "BIN"), "D": ("CDUMMY", "SUMN", "VREF")}
    used = {symbol for line in assignment for symbol in line}
    array = mim_array(unit, unit, assignment, {s: c for s, c in capacitors.items() if s in used}, name="floorplan")
    (x0, y0), (x1, y1) = array.cell.bounding_box()
    return x1 - x0, y1 - y0


def study(sizes=None, columns=9):
    """One line for each dummy share: its units, the map's rows and the array's size and area."""
    sizes = sizes or SIZES
    c_in, c_th = sizes["c_in"], sizes["c_th_upper"]
    lines = []
    for share in DUMMY_SHARES:
        dummy = round((c_in + c_th) * share)
        assignment = array_map(c_in, c_th, columns, dummy)
        width, height = array_size(sizes["unit"], assignment)
        lines.append(f"dummy {dummy:2d} units: {len(assignment)} x {columns} units of {sizes['unit']:g} um,"
                     f" {width:.1f} x {height:.1f} um, {width * height:,.0f} um2")
    return lines


# the support cells stand in one column left of the comparator pair, the clock generator level with the pair's port
# line, with a routing channel between the column and the pair
COLUMN = ("bias", "clock", "flags")
ROUTING = 12.0
STACK_GAP = 4.0


def window_plan(folder):
    """The placed cells of the window without their wiring, read from the built GDS files in folder."""
    cells = {}
    for name in ("comparator_pair",) + COLUMN:
        path = pathlib.Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built")
        library = gdstk.read_gds(path)
        tops = library.top_level()
        if len(tops) != 1 or tops[0].name != name:
            raise ValueError(f"{path} holds {[cell.name for cell in tops]}, not {name} alone")
        cells[name] = tops[0]
    plan = gdstk.Cell("window_plan")
    plan.add(gdstk.Reference(cells["comparator_pair"], (0, 0)))
    (pair_x0, _), _ = cells["comparator_pair"].bounding_box()
    boxes = {name: cells[name].bounding_box() for name in COLUMN}
    heights = {name: box[1][1] - box[0][1] for name, box in boxes.items()}
    right = pair_x0 - ROUTING
    top = heights["clock"] / 2 + STACK_GAP + heights["bias"]
    for name in COLUMN:
        (x0, y0), (x1, y1) = boxes[name]
        plan.add(gdstk.Reference(cells[name], (round(right - x1, 3), round(top - y1, 3))))
        top -= heights[name] + STACK_GAP
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(plan, *plan.dependencies(True))
    return plan, library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.floorplan")
    parser.add_argument("--columns", type=int, default=9)
    parser.add_argument("--plan", type=pathlib.Path, help="place the cells built in this folder")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/window_plan.gds"))
    args = parser.parse_args(argv)
    if args.plan:
        plan, library = window_plan(args.plan)
        library.write_gds(args.out)
        (x0, y0), (x1, y1) = plan.bounding_box()
        print(f"wrote {args.out}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
        return
    print("\n".join(study(columns=args.columns)))


if __name__ == "__main__":
    main()
