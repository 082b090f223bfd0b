"""Size of the comparator's unit array for the capacitor counts of the sizing record."""

import argparse
import math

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.floorplan")
    parser.add_argument("--columns", type=int, default=9)
    args = parser.parse_args(argv)
    print("\n".join(study(columns=args.columns)))


if __name__ == "__main__":
    main()
