import collections
import pathlib
import shutil
import subprocess
import sys

import pytest

from abelock.layout import comparator, mim
from abelock.layout.mim import DUMMY
from abelock.sizing import window

ROOT = pathlib.Path(__file__).parent.parent


def devices(lines):
    """Device lines without their instance names, counted."""
    return collections.Counter(" ".join(line.split()[1:]) for line in lines if line.startswith("X"))


@pytest.fixture(scope="module")
def drawn():
    return {side: comparator.comparator(side) for side in ("upper", "lower")}


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_layout_draws_the_devices_of_the_sizing_netlist(drawn, side):
    cells, _ = window.netlists(window.SIZES)
    schematic = next(cell for cell in cells if cell.name == f"comparator_{side}")
    assert devices(drawn[side].netlist) == devices(schematic.lines)
    assert sum(devices(schematic.lines).values()) == 189


def test_both_comparators_put_their_ports_in_the_same_columns(drawn):
    assert set(drawn["upper"].ports) == set(comparator.PORTS)
    assert {net: port.x for net, port in drawn["upper"].ports.items()} == \
        {net: port.x for net, port in drawn["lower"].ports.items()}


def test_every_record_device_has_a_place_in_a_row():
    fets, _ = window.comparator_parts(dict(window.SIZES, c_th=window.SIZES["c_th_upper"]))
    assert sorted(comparator.N_ORDER + comparator.P_ORDER) == sorted(fet.name for fet in fets)
    for name in comparator.N_ORDER:
        assert next(fet for fet in fets if fet.name == name).kind == "n"
    for name in comparator.P_ORDER:
        assert next(fet for fet in fets if fet.name == name).kind == "p"


def test_a_size_patch_changes_schematic_and_layout(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "abelock", copy / "abelock", ignore=shutil.ignore_patterns("__pycache__"))
    patch = (ROOT / "tests" / "faults" / "latch_tail.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    script = ("from abelock.layout import comparator\n"
              "from abelock.sizing import window\n"
              "cell = comparator.comparator('upper')\n"
              "cells, _ = window.netlists(window.SIZES)\n"
              "schematic = next(c for c in cells if c.name == 'comparator_upper')\n"
              "print(sorted({l.split()[-1] for l in cell.netlist if l.startswith('XMTAIL')}))\n"
              "print(sorted({l.split()[-1] for l in schematic.lines if l.startswith('XMTAIL')}))\n"
              "tail = next(c for c in cell.cell.dependencies(True) if c.name.endswith('_tail'))\n"
              "print(sorted({round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3) for p in tail.polygons"
              " if (p.layer, p.datatype) == (66, 20)}))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True,
                            env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    layout, schematic, poly = result.stdout.split("\n")[:3]
    assert layout == schematic == "['L=5']"
    # the two gate fingers and the bar that joins them over the contacts
    assert poly == "[5.0, 10.29]"


@pytest.mark.parametrize("counts, lonely", [({"T": 6, "I": 21}, 0), ({"T": 5, "I": 21}, 2), ({"T": 21, "I": 6}, 0),
                                            ({"A": 13, "B": 14}, 0), ({"A": 3, "B": 23}, 2)])
def test_symmetric_map_mirrors_each_capacitor_through_the_centre(counts, lonely):
    rows, columns = 3, 9
    assignment = mim.symmetric_map(rows, columns, counts)
    text = "".join(assignment)
    for symbol, count in counts.items():
        assert text.count(symbol) == count
    assert text.count(DUMMY) == rows * columns - sum(counts.values())
    # an odd unit that misses the centre sits opposite a dummy
    opposite = [(i, j) for i, line in enumerate(assignment) for j, symbol in enumerate(line)
                if assignment[rows - 1 - i][columns - 1 - j] != symbol]
    assert len(opposite) == lonely


def test_lower_comparator_keeps_one_dummy_opposite_its_odd_unit():
    assignment = mim.symmetric_map(3, 9, {"T": 5, "I": 21})
    assert assignment[1][4] == "T"
    spare = [(i, j) for i, line in enumerate(assignment) for j, symbol in enumerate(line) if symbol == DUMMY]
    assert len(spare) == 1
    i, j = spare[0]
    assert assignment[2 - i][8 - j] == "I" and abs(i - 1) + abs(j - 4) == 1


@pytest.mark.parametrize("rows, columns, counts", [(3, 9, {"T": 7, "I": 21}), (2, 2, {"A": 1, "B": 3}),
                                                   (3, 3, {"A": 0, "B": 9}), (3, 9, {"A": 4, "B": 4})])
def test_symmetric_map_refuses_what_does_not_fit(rows, columns, counts):
    with pytest.raises(ValueError):
        mim.symmetric_map(rows, columns, counts)


def channel(*stubs):
    lanes = comparator.Channel(0.0)
    lanes.add([comparator.Stub(net, x, -1.0) for net, x in stubs])
    lanes.assign()
    return lanes


@pytest.mark.parametrize("gap, shared", [(0.7, True), (0.695, False)])
def test_tracks_share_a_lane_only_with_metal3_spacing_between_their_ends(gap, shared):
    lanes = channel(("A", 0.0), ("A", 5.0), ("B", 5.0 + gap), ("B", 9.0))
    assert (lanes.lane["A"] == lanes.lane["B"]) is shared


def test_a_differential_pair_takes_neighbouring_lanes_over_one_span():
    lanes = channel(("ON", 0.0), ("ON", 2.0), ("OP", 5.0), ("OP", 9.0), ("VSS", 1.0), ("VSS", 8.0))
    assert abs(lanes.lane["ON"] - lanes.lane["OP"]) == 1
    assert lanes.spans["ON"] == lanes.spans["OP"] == (0.0, 9.0)
    assert lanes.spans["VSS"] == (1.0, 8.0)

