import re
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest
from shapes import region

from abelock.checks import kit_deck
from abelock.layout import build, rules
from abelock.layout.draw import place, rect, square
from abelock.layout.resistor import bias_length, resistor_cell, xhigh_resistor
from abelock.layout.rings import deep_nwell_ring, loop, tap_bar


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return kit_deck.runnable_deck(tmp_path_factory.mktemp("deck"))


def write(top, path):
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    return path


def tap_inside_deep_nwell(path, gap):
    """A p+ tap bar in the isolated p-well, gap um from the n-well ring's inner edge."""
    top = gdstk.Cell("tap_in_dnw")
    ring = deep_nwell_ring(6.0, 5.0)
    place(top, ring, 0, 0)
    inner = region(ring.cell, rules.NWELL).merged().holes().bbox()
    place(top, tap_bar("p", 2.0), inner.left / 1000 + gap, 2.4)
    return write(top, path)


@pytest.mark.parametrize("gap, passes", [(rules.NWELL_PTAP_SPACE_HV - rules.GRID, False), (rules.NWELL_PTAP_SPACE_HV, True)])
def test_tap_to_thick_oxide_nwell(tmp_path, deck, gap, passes):
    passed, text = kit_deck.check(tap_inside_deep_nwell(tmp_path / "case.gds", gap), deck, tmp_path)
    assert passed is passes, text
    assert passes or "hvdifftap.20" in text


def xhigh_with_square_heads(path):
    """The res_xhigh cell with a licon.1 square in place of each head's slot."""
    device = xhigh_resistor(bias_length(), name="res_square_device")
    slots = [polygon for polygon in device.cell.polygons if (polygon.layer, polygon.datatype) == rules.LICON]
    assert len(slots) == 2
    device.cell.remove(*slots)
    for slot in slots:
        (x0, y0), (x1, y1) = slot.bounding_box()
        square(device.cell, rules.LICON, (x0 + x1) / 2, (y0 + y1) / 2, rules.LICON_SIZE)
    top, _ = resistor_cell("res_square", device)
    return write(top, path)


def tap_ring_with_corner_licon(path, enclosure):
    """A p+ tap ring whose band is a licon wide plus enclosure on each side, with one licon in its lower left corner.

    The licon lies enclosure um from both outer edges, and the tap runs on past its other two edges, so each pair of
    opposite edges has one edge at that enclosure.
    """
    top = gdstk.Cell("tap_ring_licon")
    band = rules.snap(rules.LICON_SIZE + 2 * enclosure)
    size = 1.0 + 2 * band
    loop(top, rules.TAP, 0, 0, size, size, band)
    low, high = enclosure, enclosure + rules.LICON_SIZE
    rect(top, rules.LICON, low, low, high, high)
    grow = rules.LI_LICON_ENCLOSURE_ONE
    rect(top, rules.LI, low - grow, low - grow, high + grow, high + grow)
    grow = rules.IMPLANT_ENCLOSURE
    rect(top, rules.PSDM, -grow, -grow, size + grow, size + grow)
    grow = rules.HVI_ENCLOSURE
    rect(top, rules.HVI, -grow, -grow, size + grow, size + grow)
    return write(top, path)


def test_xhigh_resistor_as_drawn_passes(tmp_path, deck):
    build.write("res_xhigh", tmp_path)
    assert kit_deck.check(tmp_path / "gds" / "res_xhigh.gds", deck, tmp_path) == (True, "no violation")


def test_square_contact_in_xhigh_head_fails(tmp_path, deck):
    passed, text = kit_deck.check(xhigh_with_square_heads(tmp_path / "case.gds"), deck, tmp_path)
    assert not passed and "licon.1b/c" in text, text
    assert "licon.1 " not in text and "licon.7" not in text, text


@pytest.mark.parametrize("enclosure, passes", [(rules.LICON_TAP_ENCLOSURE_ONE - rules.GRID, False),
                                               (rules.LICON_TAP_ENCLOSURE_ONE, True)])
def test_tap_licon_enclosure(tmp_path, deck, enclosure, passes):
    passed, text = kit_deck.check(tap_ring_with_corner_licon(tmp_path / "case.gds", enclosure), deck, tmp_path)
    assert passed is passes, text
    assert passes or text == "licon.7 x1"


def test_every_resistor_head_selection_takes_urpm(deck):
    text = deck.read_text()
    assert "poly.interacting(poly_rs).and(rpm)" not in text
    assert "poly.interacting(poly_rs).and(rpm.or(urpm))" in text


@pytest.mark.parametrize("old", [old for old, _ in kit_deck.EDITS])
def test_edit_without_its_text_fails(tmp_path, monkeypatch, old):
    text = kit_deck.deck_path().read_text()
    assert old in text
    copy = tmp_path / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    copy.parent.mkdir(parents=True)
    copy.write_text(text.replace(old, ""))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(RuntimeError, match=re.escape(old)):
        kit_deck.runnable_deck(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path, deck):
    assert kit_deck.check(tmp_path / "missing.gds", deck, tmp_path) == (False, "file not found")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    passed, text = kit_deck.check(garbled, deck, tmp_path)
    assert not passed and "deck failed" in text


def test_report_items_are_counted(tmp_path):
    report = tmp_path / "report.lyrdb"
    item = "<item><category>'{}'</category></item>"
    report.write_text(f"<report-database><items>{item.format('b.1')}{item.format('a.2')}{item.format('b.1')}</items></report-database>")
    assert kit_deck.violations(report) == {"b.1": 2, "a.2": 1}
    report.write_text("<report-database><items><item></item></items></report-database>")
    with pytest.raises(RuntimeError):
        kit_deck.violations(report)
    report.write_text("<report-database><items>")
    with pytest.raises(ElementTree.ParseError):
        kit_deck.violations(report)


def test_capm_rules_on_the_wrong_layers_are_left_out_and_named():
    assert kit_deck.judge({}) == (True, "no violation")
    passed, text = kit_deck.judge({"capm.2b": 8})
    assert passed and text == "no violation; left out, checked on the wrong layers: capm.2b x8"
    passed, text = kit_deck.judge({"capm.2b": 2, "capm.1": 1, "m3.2": 3})
    assert not passed and text.startswith("capm.1 x1, m3.2 x3;") and "capm.2b x2" in text
