import klayout.db as db
import pytest
from shapes import region

from abelock.layout import rules
from abelock.layout.mim import EIGHT, centroid, common_centroid, mim_array, pitch

PAIR = {"A": ("CA", "TOPA", "BOTA"), "B": ("CB", "TOPB", "BOTB")}


def test_netlist_has_one_line_per_unit_with_the_top_plate_first():
    array = mim_array(3, 2.5, ["AB"], PAIR, dummies=0)
    assert array.netlist == ["XCA_1 TOPA BOTA sky130_fd_pr__cap_mim_m3_1 W=3 L=2.5",
                             "XCB_1 TOPB BOTB sky130_fd_pr__cap_mim_m3_1 W=3 L=2.5"]
    assert list(array.ports) == ["TOPA", "TOPB", "BOTA", "BOTB", "SHIELD"]


def test_dummy_ring_ties_both_plates_to_the_shield():
    array = mim_array(3, 3, ["A.", "AA"], PAIR, dummies=2, shield="VSS")
    dummies = [line for line in array.netlist if line.startswith("XDUMMY_")]
    assert len(array.netlist) == 36 and len(dummies) == 33
    assert all(line.split()[1:3] == ["VSS", "VSS"] for line in dummies)


@pytest.mark.parametrize("rows, columns, ratio", [(2, 2, (1, 1)), (8, 8, (1, 3)), (8, 8, (3, 1)), (7, 8, (1, 3)),
                                                  (6, 6, (1, 2)), (5, 5, (2, 3)), (3, 5, (1, 4))])
def test_common_centroid_map(rows, columns, ratio):
    assignment = common_centroid(rows, columns, ratio)
    assert len(assignment) == rows and {len(line) for line in assignment} == {columns}
    counts = [sum(line.count(symbol) for line in assignment) for symbol in "AB"]
    assert counts[0] * ratio[1] == counts[1] * ratio[0]
    assert centroid(assignment, "A") == pytest.approx(centroid(assignment, "B"))
    assert centroid(assignment, "A") == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


def test_eight_by_eight_spreads_the_small_capacitor():
    assert common_centroid(2, 2, (1, 1)) == ["AB", "BA"]
    for line in EIGHT:
        assert line.count("T") == 2
    for column in zip(*EIGHT):
        assert column.count("T") == 2


@pytest.mark.parametrize("rows, columns, ratio", [(3, 3, (1, 1)), (2, 3, (1, 5)), (4, 4, (3, 13)), (3, 3, (0, 1))])
def test_common_centroid_refuses_what_cannot_be_mirrored(rows, columns, ratio):
    with pytest.raises(ValueError):
        common_centroid(rows, columns, ratio)


@pytest.mark.parametrize("w, l, assignment, capacitors", [
    (1.47, 3, ["A"], PAIR),
    (3, 1.175, ["A"], PAIR),
    (3, 3, ["AB", "A"], PAIR),
    (3, 3, ["AC"], PAIR),
    (3, 3, [".."], PAIR),
    (3, 3, ["A", "B", "A"], PAIR),
    (3, 3, ["A"], {"A": ("CA", "X", "X")}),
    (3, 3, ["ABCDEFG"], {symbol: (f"C{symbol}", "T", f"B{symbol}") for symbol in "ABCDEFG"}),
])
def test_array_refuses_a_bad_map(w, l, assignment, capacitors):
    with pytest.raises(ValueError):
        mim_array(w, l, assignment, capacitors)


def test_smallest_unit_is_drawn():
    mim_array(1.48, 1.18, ["A"], PAIR)


def test_foreign_metal3_keeps_clear_of_every_capm():
    cell = mim_array(3, 3, ["AB", "BA"], PAIR).cell
    capm, metal3 = region(cell, rules.CAPM), region(cell, rules.MET3).merged()
    clear = round(rules.CAPM_MET3_SPACE * 1000)
    for polygon in capm.each():
        unit = db.Region(polygon)
        own = metal3.interacting(unit)
        assert own.count() == 1
        assert (metal3 - own).interacting(unit.sized(clear - 1)).is_empty()
    assert pitch(3, 3) == (4.745, 4.48)


def test_shield_covers_every_capm_and_via2_keeps_off_it():
    cell = mim_array(3, 3, ["AB", "BA"], PAIR).cell
    capm = region(cell, rules.CAPM)
    assert (capm - region(cell, rules.MET5)).is_empty()
    assert region(cell, rules.VIA2).interacting(capm.sized(round(rules.CAPM_VIA2_SPACE * 1000) - 1)).is_empty()
