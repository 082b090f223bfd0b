import itertools

import klayout.db as db
import pytest
from shapes import region

from abelock.layout import rules
from abelock.layout.cells import TEST_CELLS
from abelock.layout.draw import row
from abelock.layout.fet import fet
from abelock.layout.rings import deep_nwell_ring, guard_ring


def on_grid(cell):
    step = round(rules.GRID * 1000)
    return all(round(x * 1000) % step == 0 and round(y * 1000) % step == 0
               for polygon in cell.get_polygons() for x, y in polygon.points)


LABEL_METAL = {rules.MET1_LABEL: rules.MET1, rules.MET2_LABEL: rules.MET2, rules.MET3_LABEL: rules.MET3,
               rules.MET4_LABEL: rules.MET4, rules.MET5_LABEL: rules.MET5}


@pytest.mark.parametrize("name", TEST_CELLS)
def test_cell_is_on_grid_and_labelled(name):
    top, netlist = TEST_CELLS[name](name)
    assert on_grid(top)
    labels = [label for label in top.labels if (label.layer, label.texttype) in LABEL_METAL]
    ports = netlist.split(".subckt ")[1].split("\n")[0].split()[1:]
    assert sorted(label.text for label in labels) == sorted(ports)
    for label in labels:
        metal = region(top, LABEL_METAL[(label.layer, label.texttype)])
        assert metal.interacting(db.Region(db.Box(round(label.origin[0] * 1000), round(label.origin[1] * 1000),
                                                  round(label.origin[0] * 1000) + 1, round(label.origin[1] * 1000) + 1))).count()


@pytest.mark.parametrize("width, height, rows", list(itertools.product([0.6, 1.235, 2.0, 3.47], [0.6, 0.955, 4.0], [1, 2])))
def test_ring_corners_keep_contact_spacing(width, height, rows):
    ring = guard_ring("p", width, height, rows).cell
    for layer, space in ((rules.LICON, rules.LICON_SPACE), (rules.MCON, rules.MCON_SPACE)):
        cuts = region(ring, layer)
        assert cuts.count() >= 4
        assert cuts.space_check(round(space * 1000)).is_empty(), f"{layer} closer than {space} um"
        assert (cuts - region(ring, rules.LI)).is_empty()
    for layer in (rules.TAP, rules.LI, rules.MET1):
        merged = region(ring, layer).merged()
        assert merged.count() == 1 and next(merged.each()).holes() == 1
    assert on_grid(ring)


def test_deep_nwell_ring_wells():
    ring = deep_nwell_ring(6.0, 5.0).cell
    nwell, deep = region(ring, rules.NWELL).merged(), region(ring, rules.DNWELL)
    outside = round(rules.NWELL_DNWELL_OUTSIDE * 1000)
    inside = round(rules.NWELL_DNWELL_INSIDE * 1000)
    assert (deep.sized(outside) - nwell - deep.sized(-inside)).is_empty()
    assert (deep.sized(-inside - 5) & nwell).is_empty()


def test_fet_netlist_has_one_line_per_finger():
    device = fet("p", 1.5, 0.8, 3, "both", nets={"D": "out", "G": "in", "S": "vdd", "B": "vdd"})
    assert device.netlist == [f"XM{n} out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.8" for n in (1, 2, 3)]
    gates = region(device.cell, rules.POLY) & region(device.cell, rules.DIFF)
    assert gates.count() == 3
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())} == {(800, 1500)}


@pytest.mark.parametrize("kind, w, l, fingers, gate", [("n", 0.41, 0.5, 1, "top"), ("n", 0.42, 0.495, 1, "top"),
                                                      ("x", 1, 1, 1, "top"), ("p", 1, 1, 0, "top"), ("p", 1, 1, 1, "left")])
def test_fet_refuses_what_the_kit_does_not_model(kind, w, l, fingers, gate):
    with pytest.raises(ValueError):
        fet(kind, w, l, fingers, gate)


def test_row_spreads_cuts_evenly():
    assert row(0, 0.16, 0.17, 0.17) == []
    assert row(0, 0.17, 0.17, 0.17) == [0.085]
    centres = row(0, 1.2, 0.17, 0.17)
    assert len(centres) == 4
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    assert min(gaps) > 0.34 - 1e-9 and max(gaps) - min(gaps) < 0.006
