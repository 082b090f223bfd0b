import collections
import hashlib

import klayout.db as db
import pytest
from shapes import region

from abelock.checks import mim_shield
from abelock.layout import build, rules
from abelock.layout.mim import EIGHT, LEAST_W, MIM_PREFIX, TEST_CELLS, centroid, common_centroid, mim_array, pitch

PAIR = {"A": ("CA", "TOPA", "BOTA"), "B": ("CB", "TOPB", "BOTB")}
SUM = {"T": ("CTH", "SUM", "TH"), "I": ("CIN", "SUM", "IN")}

# shapes, labels and netlists of the test cells with a ring of whole units, as digests
DRAWN = {"mim_2x2": "8e2bba37ef72a4be", "mim_8x8": "7d8970ee0acfb873"}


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


def test_smallest_unit_is_drawn_without_dummies():
    mim_array(1.48, 1.18, ["A"], PAIR, dummies=0)


@pytest.mark.parametrize("l, assignment, dummies", [(1.18, ["A"], 1), (2.0, ["A"], 1), (3.5, ["A."], 0),
                                                    (5.0, ["A"], 1)])
def test_dummy_that_leaves_magic_no_top_contact_is_refused(l, assignment, dummies):
    with pytest.raises(ValueError, match="top contact"):
        mim_array(3, l, assignment, PAIR, dummies=dummies)


@pytest.mark.parametrize("l", [2.08, 3.0, 5.3, 9.0])
def test_dummy_lengths_that_keep_a_top_contact_are_drawn(l):
    mim_array(3, l, ["A."], PAIR)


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


def sizes(netlist, capacitor):
    """Units of one capacitor by (W, L) in um."""
    found = collections.Counter()
    for line in netlist:
        if line.startswith(f"X{capacitor}_"):
            values = dict(word.split("=") for word in line.split()[4:])
            found[float(values["W"]), float(values["L"])] += 1
    return found


def digest(top, netlist):
    """Hash of a cell's shapes and labels, flattened and in nm, and of its netlist."""
    def nm(point):
        return round(point[0] * 1000), round(point[1] * 1000)

    shapes = sorted((shape.layer, shape.datatype, tuple(sorted(map(nm, shape.points)))) for shape in top.get_polygons())
    labels = sorted((text.text, text.layer, text.texttype, nm(text.origin)) for text in top.labels)
    return hashlib.sha256(repr((shapes, labels, netlist)).encode()).hexdigest()[:16]


def test_edge_ring_units_have_their_own_size():
    array = mim_array(3, 3, ["A.", "AA"], PAIR, edge=2.5)
    assert len(array.netlist) == 16
    assert sizes(array.netlist, "CA") == {(3, 3): 3}
    assert sizes(array.netlist, "DUMMY") == {(2.5, 2.5): 4, (3, 2.5): 4, (2.5, 3): 4, (3, 3): 1}


def test_edge_ring_two_units_wide():
    array = mim_array(9, 9, common_centroid(2, 3, (1, 2), "TI"), SUM, dummies=2, edge=2.5)
    assert sizes(array.netlist, "CTH") == {(9, 9): 2} and sizes(array.netlist, "CIN") == {(9, 9): 4}
    assert sizes(array.netlist, "DUMMY") == {(2.5, 2.5): 16, (9, 2.5): 12, (2.5, 9): 8}


def test_edge_ring_shrinks_the_array():
    full = mim_array(9, 9, common_centroid(2, 3, (1, 2), "TI"), SUM).cell.bounding_box()
    narrow = mim_array(9, 9, common_centroid(2, 3, (1, 2), "TI"), SUM, edge=3).cell.bounding_box()
    for box, width, height in ((full, 58.615, 45.94), (narrow, 46.615, 33.94)):
        assert (box[1][0] - box[0][0], box[1][1] - box[0][1]) == pytest.approx((width, height))


@pytest.mark.parametrize("edge", [1.0, LEAST_W - rules.GRID])
def test_edge_under_the_least_dummy_is_refused(edge):
    with pytest.raises(ValueError, match="at least"):
        mim_array(9, 9, ["A"], PAIR, edge=edge)


@pytest.mark.parametrize("edge", [LEAST_W, 2.0, 2.075, 3.3, 5.0])
def test_edge_that_leaves_magic_no_top_contact_is_refused(edge):
    with pytest.raises(ValueError, match="top contact"):
        mim_array(9, 9, ["A"], PAIR, edge=edge)


@pytest.mark.parametrize("name", DRAWN)
def test_cells_without_an_edge_are_drawn_as_before(name):
    assert digest(*TEST_CELLS[name](name)) == DRAWN[name]


def test_edge_as_wide_as_the_unit_changes_nothing():
    plain = mim_array(3, 3, EIGHT, SUM, name="array")
    edged = mim_array(3, 3, EIGHT, SUM, name="array", edge=3)
    assert digest(edged.cell, edged.netlist) == digest(plain.cell, plain.netlist)


@pytest.mark.parametrize("edge", [2.08, 3.0])
def test_edge_ring_keeps_metal_spacing(edge):
    cell = mim_array(9, 9, ["TI", "IT"], {"T": ("CT", "TOPT", "BT"), "I": ("CI", "TOPI", "BI")}, edge=edge).cell
    capm, metal3 = region(cell, rules.CAPM), region(cell, rules.MET3).merged()
    clear = round(rules.CAPM_MET3_SPACE * 1000)
    for polygon in capm.each():
        unit = db.Region(polygon)
        assert (metal3 - metal3.interacting(unit)).interacting(unit.sized(clear - 1)).is_empty()
    assert region(cell, rules.MET4).merged().space_check(round(rules.MET4_SPACE * 1000)).is_empty()
    assert region(cell, rules.VIA4).space_check(round(rules.VIA4_SPACE * 1000)).is_empty()


def test_shield_check_passes_an_edge_ring(tmp_path):
    build.write("mim_edge", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "mim_edge.gds"))
    assert mim_shield.check_array(layout, layout.cell(f"{MIM_PREFIX}mim_edge")) == []


def test_shield_may_be_a_bottom_net_and_joins_its_trunk():
    array = mim_array(2, 2, ["TP"], {"T": ("CT", "TOPT", "VSS"), "P": ("CP", "TOPP", "VSS")}, dummies=0, shield="VSS")
    assert list(array.ports) == ["TOPT", "TOPP", "VSS"]
    assert array.ports["VSS"].layer == rules.MET4
    vias = [polygon for polygon in array.cell.polygons if (polygon.layer, polygon.datatype) == rules.VIA3]
    trunk_x = min(polygon.bounding_box()[0][0] for polygon in vias)
    assert trunk_x < array.ports["VSS"].x


def test_shield_may_not_be_a_top_net():
    with pytest.raises(ValueError, match="must all differ"):
        mim_array(2, 2, ["T"], {"T": ("CT", "VSS", "BOT")}, dummies=0, shield="VSS")
