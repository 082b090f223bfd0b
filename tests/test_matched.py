import collections

import gdstk
import klayout.db as db
import pytest

from abelock.layout import rules
from abelock.layout.cells import TEST_CELLS
from abelock.layout.matched import (Device, cascoded_mirror, common_centroid_pair, drain_balance, islands,
                                    mirror_pattern, pair_pattern)

PAIR = {"A": Device("DA", "GA", "S"), "B": Device("DB", "GB", "S", "bottom")}
WIRING = {"poly": rules.POLY, "licon": rules.LICON, "li": rules.LI, "mcon": rules.MCON, "met1": rules.MET1,
          "via1": rules.VIA1, "met2": rules.MET2, "via2": rules.VIA2, "met3": rules.MET3}


def centroid(rows, label):
    spots = [(x, y) for y, pattern in enumerate(rows) for x, name in enumerate(pattern) if name == label]
    return sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)


def test_neighbours_share_a_source_and_break_where_nets_differ():
    assert islands(["A", "B"], PAIR) == [(["A", "B"], ["DA", "S", "DB"])]
    assert islands(pair_pattern(4, "ABBA")[0], PAIR) == [(list("AABBBBAA"), ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"])]
    cascodes = {"R": Device("IN", "VC", "MR"), "O": Device("OUT", "VC", "MO")}
    parts = islands(list("OORROO"), cascodes)
    assert [nets for _, nets in parts] == [["MO", "OUT", "MO"], ["MR", "IN", "MR"], ["MO", "OUT", "MO"]]


@pytest.mark.parametrize("fingers, style, rows", [
    (1, "ABBA", ["AB"]), (4, "ABBA", ["AABBBBAA"]), (8, "ABBA", ["AAAABBBBBBBBAAAA"]),
    (2, "ABAB", ["AB", "BA"]), (4, "ABAB", ["AABB", "BBAA"]), (8, "ABAB", ["AABBAABB", "BBAABBAA"]),
])
def test_pair_patterns(fingers, style, rows):
    assert ["".join(pattern) for pattern in pair_pattern(fingers, style)] == rows
    if fingers > 1:
        assert centroid(rows, "A") == centroid(rows, "B")


@pytest.mark.parametrize("fingers, style", [(2, "ABBA"), (3, "ABBA"), (6, "ABBA"), (1, "ABAB"), (6, "ABAB"), (4, "ABCD")])
def test_pair_refuses_patterns_without_a_common_centroid_or_equal_drains(fingers, style):
    with pytest.raises(ValueError):
        common_centroid_pair("n", 1.0, 0.5, fingers, style)


def test_drains_of_an_abba_of_single_fingers_differ():
    assert drain_balance(list("ABBA"), PAIR, ("A", "B")) == {"A": [1, 1], "B": [2]}


def test_pair_needs_a_dummy_at_each_end():
    with pytest.raises(ValueError):
        common_centroid_pair("n", 1.0, 0.5, 4, "ABBA", dummies=0)


@pytest.mark.parametrize("units, order", [
    ({"R": 1, "O1": 4}, "O1 O1 O1 O1 R R O1 O1 O1 O1"),
    ({"R": 2, "O1": 2}, "R R O1 O1 O1 O1 R R"),
    ({"R": 2, "O1": 2, "O2": 4}, "R R O1 O1 O2 O2 O2 O2 O2 O2 O2 O2 O1 O1 R R"),
])
def test_mirror_units_share_a_centroid(units, order):
    pattern = mirror_pattern(units)
    assert " ".join(pattern) == order
    centres = {label: centroid([pattern], label) for label in units}
    assert len(set(centres.values())) == 1


def test_mirror_refuses_two_odd_branches():
    with pytest.raises(ValueError):
        mirror_pattern({"R": 1, "O1": 1})


def test_mirror_netlist_has_the_ratio_and_the_cascodes():
    mirror = cascoded_mirror("n", 1.0, 2.0, 1.0, (4,), 1)
    terminals = collections.Counter(tuple(line.split()[1:5]) for line in mirror.netlist)
    assert terminals[("MIDR", "IN", "B", "B")] == 2
    assert terminals[("MIDO1", "IN", "B", "B")] == 8
    assert terminals[("IN", "VC", "MIDR", "B")] == 2
    assert terminals[("OUT1", "VC", "MIDO1", "B")] == 8
    dummies = [line for line in mirror.netlist if line.split()[2:4] == ["B", "B"]]
    assert len(dummies) == 4
    lengths = {(line.split()[1], line.split()[-1]) for line in mirror.netlist if "DUM" not in line.split()[0]}
    assert ("MIDO1", "L=2") in lengths and ("OUT1", "L=1") in lengths


def test_pair_netlist_counts_fingers_and_dummies():
    pair = common_centroid_pair("p", 2.0, 1.0, 4, "ABAB", dummies=2)
    terminals = collections.Counter(tuple(line.split()[1:5]) for line in pair.netlist)
    assert terminals[("DA", "GA", "S", "B")] == 4
    assert terminals[("DB", "GB", "S", "B")] == 4
    assert sum(count for key, count in terminals.items() if key[1:3] == ("B", "B")) == 8
    assert all("pfet_g5v0d10v5 W=2 L=1" in line for line in pair.netlist)


def net_wiring(name, tmp_path):
    """Area of every wiring layer, in dbu squared, for each labelled net of a test cell."""
    top, _ = TEST_CELLS[name](name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {key: l2n.make_layer(layout.layer(*layer), key) for key, layer in WIRING.items()}
    labels = l2n.make_text_layer(layout.layer(*rules.MET2_LABEL), "met2_label")
    for key in layers:
        l2n.connect(layers[key])
    for lower, cut, upper in (("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"),
                              ("met2", "via2", "met3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["met2"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(layout.top_cell().name)
    result = {}
    for net in ("DA", "DB", "GA", "GB"):
        found = circuit.net_by_name(net)
        assert found is not None, f"no net {net} in {name}"
        result[net] = {key: l2n.shapes_of_net(found, layer, True).area() for key, layer in layers.items()}
    return result


@pytest.mark.parametrize("name", ["pair_n1", "pair_n4", "pair_p4"])
def test_both_devices_of_a_pair_carry_the_same_wiring(name, tmp_path):
    wiring = net_wiring(name, tmp_path)
    assert wiring["DA"]["met1"] > 0 and wiring["GA"]["poly"] > 0
    assert wiring["DA"] == wiring["DB"]
    assert wiring["GA"] == wiring["GB"]
