import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import support_figures  # noqa: E402

OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
timeout             =  1.986333e-07 targ=  1.703579e-06 trig=  1.504946e-06
reset               =  1.017879e-07 targ=  1.808721e-06 trig=  1.706933e-06
"""


def test_measures_are_read():
    values = support_figures.parse(OUTPUT, {"timeout", "reset"})
    assert values == {"timeout": pytest.approx(1.986333e-07), "reset": pytest.approx(1.017879e-07)}


def test_missing_measure_fails():
    failed = OUTPUT.replace("reset               =  1.017879e-07 targ=  1.808721e-06 trig=  1.706933e-06",
                            " meas tran reset trig v(prst) val=1.65 rise=1 targ v(prst) val=1.65 fall=1 failed!")
    with pytest.raises(ValueError, match="missing measure: reset"):
        support_figures.parse(failed, {"timeout", "reset"})


@pytest.mark.parametrize("line", ["reset = 1.01787x-07", "reset =", "reset = nan", "reset = failed"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError, match="unparsed"):
        support_figures.parse(OUTPUT.replace(OUTPUT.splitlines()[2], line), {"timeout", "reset"})


def test_repeated_measure_fails():
    with pytest.raises(ValueError, match="twice"):
        support_figures.parse(OUTPUT + OUTPUT.splitlines()[1], {"timeout", "reset"})


def test_difference_is_extracted_over_schematic():
    assert support_figures.difference(100.0, 125.0) == pytest.approx(25.0)
    assert support_figures.difference(125.0, 100.0) == pytest.approx(-20.0)


def test_table_signs_each_order():
    longer, shorter = support_figures.table([("a", "ns", None, 40e-9, 50e-9), ("b", "ns", 94e-9, 50e-9, 40e-9)])[1:]
    assert longer.split()[5] == "+25.00" and "beyond 5 %" in longer
    assert shorter.split()[5] == "-20.00" and shorter.split()[2] == "94.0"


def test_small_difference_is_not_marked():
    row = support_figures.table([("a", "ns", None, 100e-9, 104e-9)])[1]
    assert row.split()[5] == "+4.00" and "beyond" not in row


def test_table_scales_each_unit():
    current, level = support_figures.table([("i", "uA", 3.6e-6, 2.9635e-6, 2.9636e-6),
                                            ("v", "V", 3.049, 2.5685, 2.5819)])[1:]
    assert current.split()[1:5] == ["uA", "3.600", "2.9635", "2.9636"]
    assert level.split()[1:5] == ["V", "3.049", "2.5685", "2.5819"]


BIAS_OUTPUT = """tail_upper                                   1
tail_upper          =  2.963517e-06
tail_lower          =  2.963514e-06
upper_before        =  2.963517e-06
lower_before        =  2.963514e-06
ok_top              =  3.300000e+00
ok_rise             =  2.568459e+00
ok_fall             =  2.478750e+00
"""


def bias_values(**changes):
    values = support_figures.parse(BIAS_OUTPUT, support_figures.BENCHES["bias"].measures())
    values.update(changes)
    return values


def test_bias_measures_are_read_and_pass():
    values = bias_values()
    assert values["tail_upper"] == pytest.approx(2.963517e-06) and values["ok_fall"] == pytest.approx(2.47875)
    support_figures.bias_check(values)


def test_missing_threshold_fails():
    failed = BIAS_OUTPUT.replace("ok_rise             =  2.568459e+00",
                                 " meas tran ok_rise find v(vdda) when v(vdda_ok)=v(half) rise=last failed!")
    with pytest.raises(ValueError, match="missing measure: ok_rise"):
        support_figures.parse(failed, support_figures.BENCHES["bias"].measures())


@pytest.mark.parametrize("line", ["ok_fall = 2.47875o+00", "ok_fall = inf", "ok_fall = "])
def test_garbled_threshold_fails(line):
    with pytest.raises(ValueError, match="unparsed"):
        support_figures.parse(BIAS_OUTPUT.replace("ok_fall             =  2.478750e+00", line),
                              support_figures.BENCHES["bias"].measures())


@pytest.mark.parametrize("changes, message", [
    ({"upper_before": 2.9e-6}, "TAIL_UPPER still moves"),
    ({"lower_before": 3.0e-6}, "TAIL_LOWER still moves"),
    ({"ok_top": 0.01}, "low"),
    ({"ok_fall": 2.6}, "not below its rise"),
])
def test_bias_check_refuses(changes, message):
    with pytest.raises(ValueError, match=message):
        support_figures.bias_check(bias_values(**changes))


@pytest.mark.parametrize("cell", list(support_figures.BENCHES))
def test_every_measure_is_in_its_deck(cell):
    bench = support_figures.BENCHES[cell]
    deck = bench.deck(".param vdd=3.3", "cell.spice")
    assert {line.split()[2] for line in deck.splitlines() if line.startswith("meas tran")} == bench.measures()


def test_header_of_another_corner_is_refused():
    header = ".include /pdk/corners/ss.spice\n.temp 27\n.param vdd=3.3\n.param vccd=1.8"
    with pytest.raises(ValueError):
        support_figures.corner(header)
    support_figures.corner(header.replace("ss.spice", "tt.spice"))
