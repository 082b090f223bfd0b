import collections

import gdstk
import klayout.db as db
import pytest

from abelock.layout import rules
from abelock.layout.cells import TEST_CELLS
from abelock.layout.matched import (DUMMY, Builder, Device, cascoded_mirror, common_centroid_pair, drain_balance,
                                    islands, mirror_pattern, mirror_rows, pair_pattern, ratio_pattern, ratioed_pair)

PAIR = {"A": Device("DA", "GA", "S"), "B": Device("DB", "GB", "S", "bottom")}
BETA_PAIR = {"DA": "bn", "GA": "bn", "SA": "VSS", "DB": "BP", "GB": "bn", "SB": "br", "B": "VSS"}
TAIL_MIRROR = {"IN": "tail_in", "VC": "vc", "OUT1": "TAIL_UPPER", "OUT2": "TAIL_LOWER", "B": "VSS"}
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


def gate_centres(primitive):
    """Each netlist line with the centre of its finger's gate; both run bottom row first, left to right."""
    def boxes(layer):
        return [polygon.bounding_box() for polygon in primitive.cell.polygons
                if (polygon.layer, polygon.datatype) == layer]

    gates = []
    for (x0, y0), (x1, y1) in boxes(rules.POLY):
        (_, low), (_, high) = next(box for box in boxes(rules.DIFF)
                                   if box[0][0] < x0 and box[1][0] > x1 and box[0][1] > y0 and box[1][1] < y1)
        gates.append(((low + high) / 2, (x0 + x1) / 2))
    gates.sort()
    assert len(gates) == len(primitive.netlist)
    return [(line.split(), x, y) for line, (y, x) in zip(primitive.netlist, gates)]


def mean(values):
    values = list(values)
    return sum(values) / len(values)


@pytest.mark.parametrize("counts, order", [
    ((1, 4), "BBABB"), ((4, 4), "AABBBBAA"), ((2, 8), "BBABBBBABB"), ((3, 2), "ABABA"), ((6, 1), "AAABAAA"),
])
def test_ratioed_pattern_is_symmetric_about_a_common_centroid(counts, order):
    pattern = ratio_pattern(counts)
    assert "".join(pattern) == order
    assert pattern == pattern[::-1]
    assert [pattern.count("A"), pattern.count("B")] == list(counts)
    assert centroid([pattern], "A") == centroid([pattern], "B")


@pytest.mark.parametrize("counts", [(1, 3), (3, 5), (1, 1), (0, 4), (2.5, 4)])
def test_ratioed_pair_refuses_counts_without_a_symmetric_row(counts):
    with pytest.raises(ValueError):
        ratioed_pair("n", 2.0, 4.0, counts, BETA_PAIR)


def test_beta_pair_keeps_its_diffusion_whole_with_dummies_on_the_rail():
    pair = ratioed_pair("n", 2.0, 4.0, (1, 4), BETA_PAIR)
    terminals = collections.Counter(tuple(line.split()[1:5]) for line in pair.netlist)
    assert terminals[("bn", "bn", "VSS", "VSS")] == 1
    assert terminals[("BP", "bn", "br", "VSS")] == 4
    assert [line.split()[0][:5] for line in pair.netlist] == ["XMDUM", "XMB1", "XMB2", "XMDUM", "XMDUM", "XMA1", "XMDUM",
                                                             "XMDUM", "XMB3", "XMB4", "XMDUM"]
    dummies = [line.split()[1:5] for line in pair.netlist if line.startswith("XMDUM")]
    assert all(gate == source == body == "VSS" for _, gate, source, body in dummies)
    assert len([box for box in pair.cell.polygons if (box.layer, box.datatype) == rules.DIFF]) == 1
    assert set(pair.ports) == {"bn", "BP", "br", "VSS"}


def test_beta_pair_devices_share_a_centroid_as_drawn():
    fingers = [(terminals, x, y) for terminals, x, y in gate_centres(ratioed_pair("n", 2.0, 4.0, (1, 4), BETA_PAIR))
               if terminals[2] == "bn"]
    centres = {drain: (mean(x for terminals, x, _ in fingers if terminals[1] == drain),
                       mean(y for terminals, _, y in fingers if terminals[1] == drain)) for drain in ("bn", "BP")}
    assert centres["bn"] == pytest.approx(centres["BP"], abs=1e-6)


def test_one_dummy_cannot_part_two_signal_nets():
    builder = Builder(gdstk.Cell("parted"), "n", "VSS", "M")
    devices = {"A": Device("DA", "G", "SA"), "B": Device("DB", "G", "SB")}
    with pytest.raises(ValueError):
        builder.bridged(["A", DUMMY, "B"], devices)
    assert builder.bridged(["A", DUMMY, DUMMY, "B"], devices) == [(["A", DUMMY, DUMMY, "B"], ["SA", "DA", "VSS", "SB", "DB"])]
    with pytest.raises(ValueError):
        builder.bridged([DUMMY, "A"], devices)


def test_tail_mirror_shares_its_units_over_three_pairs_of_rows():
    assert mirror_rows({"R": 1, "O1": 12, "O2": 12}, 3) == [{"O1": 4, "O2": 4}, {"R": 1, "O1": 4, "O2": 4},
                                                           {"O1": 4, "O2": 4}]
    assert mirror_rows({"R": 1, "O1": 5}, 3) == [{"O1": 2}, {"R": 1, "O1": 1}, {"O1": 2}]
    assert mirror_rows({"R": 2, "O1": 4}) == [{"R": 2, "O1": 4}]


@pytest.mark.parametrize("rows", [2, 4, 0])
def test_mirror_refuses_an_even_number_of_pairs_of_rows(rows):
    with pytest.raises(ValueError):
        cascoded_mirror("n", 1.0, 4.0, 1.0, (12, 12), 1, rows=rows)


def test_mirror_refuses_a_pair_of_rows_left_empty():
    with pytest.raises(ValueError):
        mirror_rows({"R": 1, "O1": 1}, 5)


def test_tail_mirror_branches_share_a_centroid_in_x_and_y():
    mirror = cascoded_mirror("n", 1.0, 4.0, 1.0, (12, 12), 1, rows=3, nets=TAIL_MIRROR)
    fingers = gate_centres(mirror)
    for gate, node in (("tail_in", 1), ("vc", 3)):
        branches = {}
        for terminals, x, y in fingers:
            if terminals[2] == gate:
                branches.setdefault(terminals[node], []).append((x, y))
        assert {branch: len(spots) for branch, spots in branches.items()} == {"MIDR": 2, "MIDO1": 24, "MIDO2": 24}
        centres = {branch: (mean(x for x, _ in spots), mean(y for _, y in spots)) for branch, spots in branches.items()}
        assert centres["MIDO1"] == pytest.approx(centres["MIDR"], abs=1e-6), gate
        assert centres["MIDO2"] == pytest.approx(centres["MIDR"], abs=1e-6), gate


def test_tail_mirror_rows_carry_tracks_of_their_own_branches_only():
    mirror = cascoded_mirror("n", 1.0, 4.0, 1.0, (12, 12), 1, rows=3, nets=TAIL_MIRROR)
    tracks = [polygon for polygon in mirror.cell.polygons if (polygon.layer, polygon.datatype) == rules.MET2]
    # per outer pair: IN and VC gates, two middles under and over, two outputs; the middle pair adds R's three
    assert len(tracks) == 2 * 8 + 11
    assert set(mirror.ports) == {"tail_in", "vc", "TAIL_UPPER", "TAIL_LOWER", "VSS"}


def test_one_pair_of_rows_is_the_mirror_as_before():
    assert cascoded_mirror("n", 1.0, 2.0, 1.0, (4,), 1, rows=1).netlist == cascoded_mirror("n", 1.0, 2.0, 1.0, (4,), 1).netlist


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
