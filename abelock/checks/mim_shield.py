"""Check that the metal-5 shield over every unit MIM array is one piece with no opening over a unit."""

import argparse
import pathlib
import sys

import klayout.db as db

from abelock.layout import rules
from abelock.layout.mim import MIM_PREFIX


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def check_array(layout, cell):
    """Reasons the array's shield fails, empty when it passes."""
    units = region(layout, cell, rules.CAPM)
    shield = region(layout, cell, rules.MET5)
    if units.is_empty():
        return ["array holds no unit (no capm)"]
    if shield.is_empty():
        return ["no metal-5 shield"]

    reasons = []
    if shield.count() > 1:
        reasons.append(f"shield is in {shield.count()} pieces")
    bare = units - shield
    if not bare.is_empty():
        exposed = units.interacting(bare)
        corner = bare.bbox()
        noun = "unit" if exposed.count() == 1 else "units"
        reasons.append(f"opening over {exposed.count()} {noun}, first at ({corner.left * layout.dbu:.3f},"
                       f" {corner.bottom * layout.dbu:.3f}) um")
    return reasons


def check_file(path):
    """(array cell, reasons) for every array in the file; an array cell of None marks a file-level failure."""
    path = pathlib.Path(path)
    if not path.is_file():
        return [(None, ["file not found"])]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return [(None, [f"cannot read the layout: {error}"])]
    arrays = sorted((cell for cell in layout.each_cell() if cell.name.startswith(MIM_PREFIX)), key=lambda c: c.name)
    if not arrays:
        return [(None, [f"no unit array (no cell named {MIM_PREFIX}*)"])]
    results = []
    for cell in arrays:
        try:
            results.append((cell.name, check_array(layout, cell)))
        except Exception as error:
            results.append((cell.name, [f"check failed: {type(error).__name__}: {error}"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.checks.mim_shield")
    parser.add_argument("files", nargs="+", help="GDS files that hold unit MIM arrays")
    args = parser.parse_args(argv)

    passed = failed = 0
    for path in args.files:
        for array, reasons in check_file(path):
            where = f"{path}: {array}" if array else f"{path}"
            if reasons:
                failed += 1
                print(f"FAIL {where}: {'; '.join(reasons)}")
            else:
                passed += 1
                print(f"PASS {where}")

    print(f"mim shields: {passed} passed, {failed} failed")
    return 0 if passed and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
