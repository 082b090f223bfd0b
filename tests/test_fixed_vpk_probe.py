import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
module_spec = importlib.util.spec_from_file_location("fixed_vpk_probe", ROOT / "tests" / "cases" / "fixed_vpk_probe.py")
probe = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(probe)

RUN = """* run at tt
.include models.spice
.param fclk=1000000.0
.include cells.spice
.param overdrive = 1
Vclock clock 0 PULSE(0 1 0 1n 1n 1u 2u)
"""


def test_deck_keeps_the_header_and_holds_vpk():
    text = probe.deck(RUN, 0.3)
    assert text.startswith("* run at tt\n.include models.spice\n.param fclk=1000000.0\n.include cells.spice\n")
    assert "overdrive" not in text and "Vclock" not in text
    assert "Vpk vpk vss {1.65*(1 + k_upper) + 0.3m}" in text
    assert ".tran 1n {6/fclk} 0 20n" in text
    assert "let gp = v(xdut.xx3.xx1.gp) - v(vss)" in text


def test_deck_without_the_cells_fails():
    with pytest.raises(ValueError, match="cells.spice"):
        probe.deck(RUN.replace(".include cells.spice\n", ""), 0.3)


def waves(periods=4, resolve_ns=3.0, q_high=True, saz_end=True):
    """Made-up vectors at 1 ns: CLK rising at each half period, ZP and ZN splitting resolve_ns after it."""
    time = [index * 1e-9 for index in range(periods * 1000)]
    vectors = {name: [] for name in probe.NODES}
    for moment in time:
        phase = (moment * 1e6) % 1.0
        since = (phase - 0.5) * 1e3
        vectors["clock"].append(1.8 if phase >= 0.5 else 0.0)
        vectors["rail"].append(3.3)
        vectors["saz"].append(3.3 if saz_end and 0.51 <= phase < 0.99 else 0.0)
        vectors["q"].append(3.3 if q_high else 0.0)
        # OP - ON settles towards 5 mV with a time constant of 50 ns from the start of auto-zero at 0.51 us
        since_az = max(phase - 0.51, 0.0) * 1e-6
        vectors["op"].append(2.0 + 0.005 * (1 - 0.5 * math.exp(-since_az / 50e-9)) if since_az else 2.005)
        vectors["on"].append(2.0)
        vectors["lp"].append(1.65 + 0.002)
        vectors["ln"].append(1.65)
        vectors["gp"].append(1.65 + 0.001)
        vectors["sump"].append(1.65 + 0.0003)
        vectors["sumn"].append(1.65)
        vectors["gn"].append(1.65)
        split = 0 <= since and since >= resolve_ns
        vectors["zp"].append(3.3)
        vectors["zn"].append(0.0 if split else 3.3)
    return time, vectors


def test_strobes_give_the_held_nodes_and_the_decision():
    rows = probe.strobes(*waves())
    assert [round(row["strobe"] * 1e6, 3) for row in rows] == [2.5]
    row = rows[0]
    assert row["high"] and row["lp_ln_mv"] == pytest.approx(2) and row["gp_gn_mv"] == pytest.approx(1)
    assert row["sum_mv"] == pytest.approx(0.3)
    assert row["op_on_mv"] == pytest.approx(5) and row["stored_mv"] == pytest.approx(5, abs=0.01)
    assert 3.0 <= row["decision_ns"] <= 4.0
    # the three samples of OP - ON lie on a 1 ns grid of the made-up waveform, which bounds the error
    assert row["tau_ns"] == pytest.approx(50, rel=0.05)


def test_settling_that_is_not_exponential_gives_no_time_constant():
    time, vectors = waves()
    vectors["op"] = [2.005] * len(time)
    assert all(row["tau_ns"] is None for row in probe.strobes(time, vectors))


def test_a_latch_that_does_not_resolve_fails():
    with pytest.raises(probe.measure.BadInput, match="did not resolve"):
        probe.strobes(*waves(resolve_ns=460))


def test_no_end_of_auto_zero_fails():
    with pytest.raises(probe.measure.BadInput, match="no end of auto-zero"):
        probe.strobes(*waves(saz_end=False))


def test_missing_and_garbled_raw_files_fail(tmp_path, capsys):
    assert probe.main(["measure", str(tmp_path)]) == 2
    (tmp_path / "fixed.raw").write_bytes(b"Title: nothing\nBinary:\n\x00\x01")
    assert probe.main(["measure", str(tmp_path)]) == 2
    assert "fixed_vpk_probe:" in capsys.readouterr().err
