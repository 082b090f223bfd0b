import gdstk
import pytest

from abelock.layout import build, rules
from abelock.layout.resistor import bias_length, xhigh_resistor
from abelock.sizing.devices import RES, Netlist


def test_netlist_line_is_the_schematic_line():
    length = bias_length()
    assert 30 < length < 40
    schematic = Netlist("bias", "br VSS")
    schematic.resistor("br", "VSS", length)
    assert xhigh_resistor(length, {"A": "br", "B": "VSS", "BODY": "VSS"}).netlist == schematic.lines
    assert xhigh_resistor(length).netlist == [f"XR1 A B BODY {RES} L={length:g}"]


def test_drawn_body_length_is_the_netlist_length(tmp_path):
    build.write("res_xhigh", tmp_path)
    library = gdstk.read_gds(tmp_path / "gds" / "res_xhigh.gds")
    top = next(cell for cell in library.top_level() if cell.name == "res_xhigh")
    marked = top.get_polygons(layer=rules.POLY_RES[0], datatype=rules.POLY_RES[1])
    assert len(marked) == 1
    (x0, y0), (x1, y1) = marked[0].bounding_box()
    assert x1 - x0 == pytest.approx(rules.XHIGH_WIDTH)

    # the body runs between the inner edges of the two head contacts
    boxes = [polygon.bounding_box() for polygon in top.get_polygons(layer=rules.LICON[0], datatype=rules.LICON[1])]
    heads = [box for box in boxes if box[1][1] - box[0][1] == pytest.approx(rules.XHIGH_LICON_LENGTH)]
    assert len(heads) == 2
    heads.sort(key=lambda box: box[0][1])
    assert heads[0][1][1] == pytest.approx(y0) and heads[1][0][1] == pytest.approx(y1)
    length = float((tmp_path / "netlist" / "res_xhigh.spice").read_text().split("L=")[1].split()[0])
    assert y1 - y0 == pytest.approx(length, abs=1e-6)
    assert length == bias_length()


@pytest.mark.parametrize("length, nets", [
    (0.45, None),
    (34.281, None),
    ("34.28", None),
    (float("nan"), None),
    (True, None),
    (34.28, {"C": "x"}),
    (34.28, {"A": "two words"}),
    (34.28, ["A", "B", "BODY"]),
])
def test_bad_arguments_are_refused(length, nets):
    with pytest.raises(ValueError):
        xhigh_resistor(length, nets)
