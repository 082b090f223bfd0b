"""Size of the comparator's unit array for the capacitor counts of the sizing record, drawn by the MIM primitive."""

import argparse
import math

from .mim import DUMMY, common_centroid, mim_array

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


def symmetric_map(rows, columns, counts):
    """Rows of a map holding two capacitors whose units lie in pairs mirrored through the centre.

    A capacitor with an odd count takes the centre place where the map has one. Where it has none, or where both
    counts are odd, the odd unit sits next to the centre and its mirror place holds a dummy, which moves that
    capacitor's centroid by a fraction of a pitch over its unit count. The smaller capacitor's pairs are spread as in
    common_centroid, and the larger one takes every other place.
    """
    (few, few_count), (many, many_count) = sorted(counts.items(), key=lambda item: (item[1], item[0]))
    total = rows * columns
    if rows < 1 or columns < 1 or few_count < 1 or few_count + many_count > total:
        raise ValueError(f"{rows} x {columns} places cannot hold {few_count} and {many_count} units")

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def distance(one, other):
        return (one[0] - other[0]) ** 2 + (one[1] - other[1]) ** 2

    middle = ((rows - 1) / 2, (columns - 1) / 2)
    places = [(i, j) for i in range(rows) for j in range(columns)]
    grid = {}
    left = {few: few_count, many: many_count}
    if total % 2:
        centre = (rows // 2, columns // 2)
        odd = [symbol for symbol in (few, many) if left[symbol] % 2]
        grid[centre] = odd[0] if odd else DUMMY
        if odd:
            left[odd[0]] -= 1
    for symbol in (few, many):
        if left[symbol] % 2:
            near = min((place for place in places if place not in grid and mirror(place) not in grid),
                       key=lambda place: (distance(place, middle), place))
            grid[near], grid[mirror(near)] = symbol, DUMMY
            left[symbol] -= 1

    chosen = [place for place, symbol in grid.items() if symbol == few]
    row_load, column_load = [0] * rows, [0] * columns
    for _ in range(left[few] // 2):
        def score(place):
            twin = mirror(place)
            nearest = min([distance(place, other) for other in chosen] + [distance(place, twin)])
            load = row_load[place[0]] + row_load[twin[0]] + column_load[place[1]] + column_load[twin[1]]
            return -nearest, load, place
        free = [place for place in places if place not in grid and place <= mirror(place)]
        if not free:
            raise ValueError(f"no mirrored pair of places is left for {few}")
        best = min(free, key=score)
        for place in (best, mirror(best)):
            grid[place] = few
            chosen.append(place)
            row_load[place[0]] += 1
            column_load[place[1]] += 1
    rest = [place for place in places if place not in grid]
    if len(rest) != left[many]:
        raise ValueError(f"{len(rest)} places are left for {left[many]} units of {many}")
    for place in rest:
        grid[place] = many
    return ["".join(grid[(i, j)] for j in range(columns)) for i in range(rows)]


def array_size(unit, assignment):
    """(width, height) in um of the array with its dummy ring, shield and side ring."""
    capacitors = {"T": ("CTH", "SUMP", "BTH"), "I": ("CIN", "SUMP", "BIN"), "D": ("CDUMMY", "SUMN", "VREF")}
    used = {symbol for line in assignment for symbol in line}
    array = mim_array(unit, unit, assignment, {s: c for s, c in capacitors.items() if s in used}, name="floorplan")
    (x0, y0), (x1, y1) = array.cell.bounding_box()
    return x1 - x0, y1 - y0


def study(sizes=None, columns=9):
    """One line for each dummy share: its units, the map's rows and the array's size and area."""
    from ..sizing.window import SIZES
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
