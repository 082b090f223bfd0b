"""Run the front-end rules of the kit's KLayout deck (sky130A.lydrc) over built GDS files."""

import argparse
import collections
import html
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

TIMEOUT = 600

# sky130A.lydrc checks these capm rules against metal 2, via2 and via, but the MIM's bottom plate is metal 3 and its
# contacts are via3. They are left out here because the sign-off's deck (sky130A_mr.drc) and Magic check them on the
# right layers, and each one left out is still printed.
WRONG_LAYER = {"capm.2b", "capm.3", "capm.4", "capm.5", "capm.8", "capm.11"}

EDITS = (
    ("FEOL    = false", "FEOL    = true"),
    ("BEOL    = true", "BEOL    = false"),
    ("OFFGRID = true", "OFFGRID = false"),
    ("threads(4)", "threads(1)"),
    # the deck misses urpm (xhigh_po) resistor heads and applies licon.7 to licons outside any tap
    ("poly.interacting(poly_rs).and(rpm)", "poly.interacting(poly_rs).and(rpm.or(urpm))"),
    ('licon.not_interacting(opposite1).output("licon.7"',
     'licon.interacting(tap).not_interacting(opposite1).output("licon.7"'),
)


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/drc/sky130A.lydrc"
    if not path.is_file():
        raise RuntimeError(f"the kit's deck {path} is missing")
    return path


def runnable_deck(folder):
    """The deck's script with its front-end rules alone and one thread.

    The kit ships it with FEOL = false, which leaves out the thick-oxide rules (hvdifftap.*) that the sign-off's deck
    lacks. Its back-end and off-grid groups are switched off, because the sign-off's drc judges those. A copy is
    written outside the project because the kit is read-only.
    """
    text = deck_path().read_text()
    script = re.search(r"<text>(.*)</text>", text, re.S)
    if not script:
        raise RuntimeError("the kit's deck has no <text> section")
    body = html.unescape(script.group(1))
    for old, new in EDITS:
        if old not in body:
            raise RuntimeError(f"the kit's deck no longer holds '{old}'")
        body = body.replace(old, new)
    path = pathlib.Path(folder) / "sky130A_feol.drc"
    path.write_text(body)
    return path


def violations(report):
    """{rule: count} from a KLayout report database."""
    root = ElementTree.parse(report).getroot()
    if root.tag != "report-database":
        raise RuntimeError(f"{report} is not a report database")
    found = collections.Counter()
    for item in root.iter("item"):
        category = item.findtext("category")
        if category is None:
            raise RuntimeError(f"{report} has an item without a category")
        found[category.strip("'")] += 1
    return found


def check(path, deck, folder):
    """(passed, text) for one GDS file."""
    path = pathlib.Path(path)
    if not path.is_file():
        return False, "file not found"
    report = pathlib.Path(folder) / f"{path.stem}.lyrdb"
    report.unlink(missing_ok=True)
    try:
        done = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}"],
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        return False, "klayout is not on PATH"
    except subprocess.TimeoutExpired:
        return False, f"the deck did not finish in {TIMEOUT} s"
    if done.returncode or not report.is_file():
        last = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        return False, f"the deck failed (exit {done.returncode}): {last[0][:200]}"
    try:
        found = violations(report)
    except (ElementTree.ParseError, RuntimeError) as error:
        return False, f"cannot read the report: {error}"
    return judge(found)


def judge(found):
    """(passed, text) from {rule: count}, leaving out the rules that the deck checks on the wrong layers."""
    broken = {rule: count for rule, count in found.items() if rule not in WRONG_LAYER}
    left_out = {rule: count for rule, count in found.items() if rule in WRONG_LAYER}
    text = ", ".join(f"{rule} x{count}" for rule, count in sorted(broken.items())) or "no violation"
    if left_out:
        text += "; left out, checked on the wrong layers: " + ", ".join(f"{rule} x{count}" for rule, count in sorted(left_out.items()))
    return not broken, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.checks.kit_deck")
    parser.add_argument("files", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)
    failed = 0
    with tempfile.TemporaryDirectory(prefix="abelock-deck-") as folder:
        try:
            deck = runnable_deck(folder)
        except RuntimeError as error:
            print(f"FAIL kit deck: {error}")
            return 1
        for path in args.files:
            passed, text = check(path, deck, folder)
            failed += not passed
            print(f"{'PASS' if passed else 'FAIL'} {path}: {text}")
    print(f"kit deck: {len(args.files) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
