"""Run a layout check over the cells of GDS files and report one line for each cell."""

import argparse
import pathlib

import klayout.db as db


def judge_file(path, prefix, what, judge):
    """(cell name, reasons, summary) for every cell named prefix* in the file; a name of None marks the file itself."""
    path = pathlib.Path(path)
    if not path.is_file():
        return [(None, ["file not found"], None)]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return [(None, [f"cannot read the layout: {error}"], None)]
    cells = sorted((cell for cell in layout.each_cell() if cell.name.startswith(prefix)), key=lambda cell: cell.name)
    if not cells:
        return [(None, [f"no {what} (no cell named {prefix}*)"], None)]
    results = []
    for cell in cells:
        try:
            results.append((cell.name, *judge(layout, cell)))
        except Exception as error:
            results.append((cell.name, [f"check failed: {type(error).__name__}: {error}"], None))
    return results


def main(argv, program, help_text, prefix, what, judge, title):
    """Print PASS or FAIL for every cell and a count; the status is 0 only when something passed and nothing failed.

    judge(layout, cell) returns the reasons the cell fails, empty when it passes, and an optional summary.
    """
    parser = argparse.ArgumentParser(prog=f"python -m {program}")
    parser.add_argument("files", nargs="+", help=help_text)
    args = parser.parse_args(argv)

    passed = failed = 0
    for path in args.files:
        for name, reasons, summary in judge_file(path, prefix, what, judge):
            where = f"{path}: {name}" if name else f"{path}"
            if reasons:
                failed += 1
                print(f"FAIL {where}: {'; '.join(reasons)}")
            else:
                passed += 1
                print(f"PASS {where}: {summary}" if summary else f"PASS {where}")

    print(f"{title}: {passed} passed, {failed} failed")
    return 0 if passed and not failed else 1
