import xml.etree.ElementTree as ElementTree

import gdstk
import pytest
from shapes import region

from abelock.checks import kit_deck
from abelock.layout import rules
from abelock.layout.draw import place
from abelock.layout.rings import deep_nwell_ring, tap_bar


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return kit_deck.runnable_deck(tmp_path_factory.mktemp("deck"))


def tap_inside_deep_nwell(path, gap):
    """A p+ tap bar in the isolated p-well, gap um from the n-well ring's inner edge."""
    top = gdstk.Cell("tap_in_dnw")
    ring = deep_nwell_ring(6.0, 5.0)
    place(top, ring, 0, 0)
    inner = region(ring.cell, rules.NWELL).merged().holes().bbox()
    place(top, tap_bar("p", 2.0), inner.left / 1000 + gap, 2.4)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    return path


@pytest.mark.parametrize("gap, passes", [(rules.NWELL_PTAP_SPACE_HV - rules.GRID, False), (rules.NWELL_PTAP_SPACE_HV, True)])
def test_tap_to_thick_oxide_nwell(tmp_path, deck, gap, passes):
    passed, text = kit_deck.check(tap_inside_deep_nwell(tmp_path / "case.gds", gap), deck, tmp_path)
    assert passed is passes, text
    assert passes or "hvdifftap.20" in text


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
