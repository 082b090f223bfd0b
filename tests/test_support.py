import collections

import pytest

from abelock.layout import rules, support
from abelock.layout.comparator import Stub
from abelock.sizing import devices, window
from abelock.sizing.devices import Netlist


def library():
    return {cell.name: cell for cell in devices.gates()}


def test_flatten_gives_every_transistor_with_inner_nets_named_by_instance():
    top = Netlist("top", "A Y VDDA VSS")
    top.instance("hv_nand2", "A", "A", "Y", "VDDA", "VSS")
    top.nfet("Y", "A", "VSS", 8.0, 4.0)
    found = support.flatten(top, library())
    assert [(d.kind, d.drain, d.gate, d.source, d.body) for d in found] == [
        ("p", "Y", "A", "VDDA", "VDDA"), ("p", "Y", "A", "VDDA", "VDDA"),
        ("n", "Y", "A", "xx1_m", "VSS"), ("n", "xx1_m", "A", "VSS", "VSS"), ("n", "Y", "A", "VSS", "VSS")]
    assert (found[-1].w, found[-1].fingers) == (2.0, 4)
    assert {d.group for d in found} == {0, 1}


def test_flatten_maps_a_gate_supply_to_the_net_it_is_given():
    top = Netlist("top", "A Y VCCD VSS")
    top.instance("hv_inv", "A", "Y", "VCCD", "VSS")
    assert {d.body for d in support.flatten(top, library()) if d.kind == "p"} == {"VCCD"}


@pytest.mark.parametrize("line", ["XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=3", "XX1 a b nogate",
                                  "XX1 a hv_inv"])
def test_flatten_refuses_what_it_cannot_draw(line):
    top = Netlist("top", "a b")
    top.lines.append(line)
    with pytest.raises(ValueError):
        support.flatten(top, library())


def test_flatten_leaves_out_the_lines_of_blocks():
    top = Netlist("top", "a b")
    top.lines.append("XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=3")
    assert support.flatten(top, library(), {top.lines[0]}) == []


@pytest.mark.parametrize("w, fingers, width", [(0.42, 1, 0.42), (2.0, 1, 2.0), (2.05, 2, 1.025), (8.0, 4, 2.0),
                                               (4.01, 3, 1.4)])
def test_fingers_stay_on_the_grid(w, fingers, width):
    count, finger = support.fingers_of(w)
    assert count >= fingers and finger * count == pytest.approx(w, abs=rules.GRID * count)
    assert finger <= support.WIDEST_FINGER
    assert abs(round(finger / rules.GRID) * rules.GRID - finger) < 1e-9


def test_tiers_keep_instances_whole_and_share_the_devices():
    found = support.flatten(window.flags(window.SIZES), library())
    parts = support.tiers(found, 3)
    assert sum(len(part) for part in parts) == len(found)
    groups = [{d.group for d in part} for part in parts]
    assert all(not (one & other) for index, one in enumerate(groups) for other in groups[index + 1:])
    sizes = [len(part) for part in parts]
    assert max(sizes) - min(sizes) < max(collections.Counter(d.group for d in found).values()) + 1


def test_a_crossing_puts_the_lower_net_first_and_a_loop_is_refused():
    graph = collections.defaultdict(set)
    below = [(0.0, "a"), (5.0, "b")]
    assert not support.refuse(graph, below, [(0.2, "b")])
    assert graph == {"a": {"b"}}
    assert support.refuse(graph, below, [(5.1, "a")])
    assert graph == {"a": {"b"}}
    assert not support.refuse(graph, below, [(0.1, "a"), (5.0 + support.CLEARANCE, "a")])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lanes_put_a_net_above_the_nets_whose_stubs_it_passes(order):
    graph = {order[0]: {order[1]}}
    lanes = support.Lanes(graph)
    lanes.add([Stub("a", 0.0, 0.0), Stub("a", 10.0, 0.0), Stub("b", 5.0, 0.0), Stub("b", 20.0, 0.0)])
    lanes.assign()
    assert lanes.lane[order[0]] < lanes.lane[order[1]]


def test_lanes_refuse_a_loop():
    lanes = support.Lanes({"a": {"b"}, "b": {"a"}})
    lanes.add([Stub("a", 0.0, 0.0), Stub("b", 5.0, 0.0)])
    with pytest.raises(ValueError, match="wait on each other"):
        lanes.assign()


def test_lanes_share_a_lane_where_spans_are_apart():
    lanes = support.Lanes({})
    lanes.add([Stub("a", 0.0, 0.0), Stub("a", 2.0, 0.0), Stub("b", 10.0, 0.0), Stub("b", 12.0, 0.0)])
    lanes.assign()
    assert lanes.count == 1


@pytest.mark.parametrize("build, name", [(support.flags, "flags"), (support.clock, "clock")])
def test_every_port_is_labelled_once_at_the_foot(build, name):
    drawn = build()
    labels = collections.Counter(label.text for label in drawn.cell.labels)
    ports = getattr(window, f"{name.upper()}_PORTS").split()
    assert set(labels) == set(ports) and set(labels.values()) == {1}
    assert {round(label.origin[1], 3) for label in drawn.cell.labels} == {round(drawn.ports[ports[0]].y, 3)}
    (_, y0), _ = drawn.cell.bounding_box()
    assert drawn.ports[ports[0]].y == pytest.approx(y0, abs=0.5)


def test_a_port_that_reaches_no_device_is_refused():
    netlist = window.flags(window.SIZES)
    with pytest.raises(ValueError, match="reach no device"):
        support.Support("flags", netlist.ports + ["SPARE"], support.flatten(netlist, library()), 2).draw()
