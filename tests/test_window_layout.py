import collections

import pytest

from abelock.layout import comparator, rules, window
from abelock.layout.comparator import COLUMN, EXIT_PITCH, EXITS, LANE
from abelock.sizing import window as sizing


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(depth=0)
            if (polygon.layer, polygon.datatype) == layer]


@pytest.fixture(scope="module")
def pair():
    return comparator.comparator_pair()


@pytest.fixture(scope="module")
def drawn():
    return window.window()


def test_pair_ports_leave_on_the_left_edge_in_the_order_of_the_exit_table(pair):
    (x0, _), _ = pair.cell.bounding_box()
    lanes = {net: port for net, port in pair.ports.items() if port.layer == rules.MET3}
    assert {round(port.y / EXIT_PITCH): net for net, port in lanes.items()} == EXITS
    assert all(port.x == pytest.approx(x0) for port in pair.ports.values())
    assert pair.ports["VSS"].layer == rules.MET1


def test_pair_exits_keep_the_area_and_their_own_side_of_the_gap(pair):
    (x0, y0), (x1, y1) = pair.cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) == pytest.approx(19721, abs=1)
    for net, port in pair.ports.items():
        if net.endswith("_UPPER"):
            assert port.y > 0
        if net.endswith("_LOWER"):
            assert port.y < 0


def test_exit_lanes_keep_metal3_spacing(pair):
    lanes = sorted(port.y for port in pair.ports.values() if port.layer == rules.MET3)
    gaps = [high - low - LANE for low, high in zip(lanes, lanes[1:])]
    assert min(gaps) >= rules.MET3_SPACE - 1e-9


def test_an_exit_table_missing_a_port_is_refused(monkeypatch):
    table = dict(EXITS)
    table.pop(min(table))
    monkeypatch.setattr(comparator, "EXITS", table)
    with pytest.raises(ValueError):
        comparator.comparator_pair()


def test_an_own_port_on_the_wrong_side_is_refused(monkeypatch):
    table = {index: net for index, net in EXITS.items()}
    upper = next(index for index, net in table.items() if net == "Q_UPPER")
    lower = next(index for index, net in table.items() if net == "Q_LOWER")
    table[upper], table[lower] = "Q_LOWER", "Q_UPPER"
    monkeypatch.setattr(comparator, "EXITS", table)
    with pytest.raises(ValueError):
        comparator.comparator_pair()


def test_window_places_the_pair_and_the_support_cells_once(drawn):
    placed = collections.Counter(reference.cell.name for reference in drawn.cell.references)
    assert placed == {"comparator_pair": 1, "bias": 1, "clock": 1, "flags": 1, "guardring_p_window_support": 1}


def test_every_window_port_is_labelled_at_the_block_edge(drawn):
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    labels = {label.text: label.origin for label in drawn.cell.labels}
    ports = sizing.window(sizing.SIZES).ports
    assert set(labels) == set(ports)
    for net, (x, y) in labels.items():
        assert min(x - x0, x1 - x, y - y0, y1 - y) <= 0.2, net


def test_spine_and_ring_lie_between_the_support_cells_and_the_pair(drawn):
    boxes = {reference.cell.name: reference.bounding_box() for reference in drawn.cell.references}
    ring = boxes["guardring_p_window_support"]
    pair = boxes["comparator_pair"]
    for name in ("bias", "clock", "flags"):
        (left, bottom), (right, top) = boxes[name]
        assert ring[0][0] < left and right < ring[1][0] and ring[0][1] < bottom and top < ring[1][1]
    assert ring[1][0] < pair[0][0]


def test_the_flags_cell_is_turned_over_so_that_its_ports_face_the_clock(drawn):
    turned = {reference.cell.name: reference.x_reflection for reference in drawn.cell.references}
    assert turned["flags"] and turned["bias"] and not turned["clock"]
    boxes = {reference.cell.name: reference.bounding_box() for reference in drawn.cell.references}
    assert boxes["flags"][1][1] < 0 < boxes["clock"][0][1]


def test_columns_from_above_and_below_meet_only_with_two_lanes_between():
    lanes = {"A": 5, "B": 4, "C": 2}
    upper = [("A", 10.0, 20.0)]
    assert window.clashes(upper, [("B", 10.2, -20.0)], lanes) == [("A", "B")]
    assert window.clashes(upper, [("C", 10.2, -20.0)], lanes) == []
    assert window.clashes(upper, [("B", 10.0 + COLUMN + rules.MET4_SPACE, -20.0)], lanes) == []
    assert window.clashes(upper, [("A", 10.0, -20.0)], lanes) == []


def test_metal4_columns_of_the_window_keep_their_spacing(drawn):
    columns = sorted(shapes(drawn.cell, rules.MET4), key=lambda box: box[0][0])
    for index, ((ax0, ay0), (ax1, ay1)) in enumerate(columns):
        for (bx0, by0), (bx1, by1) in columns[index + 1:]:
            if bx0 > ax1 + rules.MET4_SPACE:
                break
            overlap_y = min(ay1, by1) - max(ay0, by0)
            gap_x = bx0 - ax1
            assert not (overlap_y > 0 and 0 < gap_x < rules.MET4_SPACE - 1e-9)
