import importlib.util
import pathlib

import pytest

from test_benches import ROOT, run_bench

POST = ROOT / "benches" / "supplies.py"
module_spec = importlib.util.spec_from_file_location("supplies", POST)
supplies = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(supplies)


def startup(tmp_path, fclk=1e6, **standin):
    return run_bench(tmp_path, "startup", fclk, post=POST, **standin)


# the stand-in's flags: DOWN falls 40 ns and UP rises 60 ns after a strobe, and the reverse, so they never overlap

APART = {"delay_upper_fall": "40n", "delay_lower_rise": "60n", "delay_lower_fall": "40n", "delay_upper_rise": "60n"}


@pytest.mark.parametrize("fclk", [1e6, 1e5])
def test_a_clean_block_has_no_bad_flag_time(tmp_path, fclk):
    figures, status, messages = startup(tmp_path, fclk, **APART)
    assert status == 0 and figures == {"bad_flag_ns": 0}, (figures, messages)


# VPK steps above to below once in every four periods, and below to above once, so each overlap adds up once a turn
@pytest.mark.parametrize("late", [
    {"delay_upper_fall": "60.01n"},
    {"delay_lower_fall": "60.01n"},
])
def test_overlapping_flags_in_either_order_are_bad(tmp_path, late):
    figures, status, messages = startup(tmp_path, **(APART | late))
    assert status == 0 and figures["bad_flag_ns"] > 0, (figures, messages)
    # 0.01 ns a swap, at most one swap of that order every four periods of a run of about 100
    assert figures["bad_flag_ns"] <= 0.01 * 30, figures


def test_flags_before_the_count_ends_are_bad(tmp_path):
    figures, status, messages = startup(tmp_path, ungated=1, **APART)
    assert status == 0 and figures["bad_flag_ns"] > 100, (figures, messages)


def test_flags_at_a_low_supply_are_bad(tmp_path):
    # the stand-in's count then runs from 1.0 V, so the flags rise on the slow ramp and stay up through the dip
    figures, status, messages = startup(tmp_path, reset_below=1.0, **APART)
    assert status == 0 and figures["bad_flag_ns"] > 1000, (figures, messages)


def test_a_block_whose_flags_never_rise_gives_no_figure(tmp_path):
    figures, status, messages = startup(tmp_path, frozen=1, **APART)
    assert status == 1 and figures == {}, (figures, messages)
    assert "never rose after the wake-up count" in messages


def test_supply_current_is_the_mean_of_both_rails(tmp_path):
    figures, status, messages = run_bench(tmp_path, "supply", 1e5, post=POST, run_current=10e-6, **APART)
    assert status == 0 and figures["mean_ua"] == pytest.approx(10.0, abs=0.01), (figures, messages)


def test_powerdown_current_is_taken_with_pd_high(tmp_path):
    figures, status, messages = run_bench(tmp_path, "powerdown", 1e6, post=POST, run_current=10e-6,
                                          stop_current=200e-9, **APART)
    assert status == 0 and figures["current_na"] == pytest.approx(200, abs=0.5), (figures, messages)


def test_pd_obeyed_as_vccd_rises_gives_no_run_time(tmp_path):
    figures, status, messages = run_bench(tmp_path, "pdhold", 1e6, post=POST, **APART)
    assert status == 0 and figures == {"run_ns": 0, "ck_edges": 0}, (figures, messages)


def test_pd_read_late_as_vccd_rises_gives_the_blind_time(tmp_path):
    # VCCD ramps to 1.8 V in 100 us, so the 0.846 V to 0.903 V of W9 last 3.17 us, with three CK edges in it
    figures, status, messages = run_bench(tmp_path, "pdhold", 1e6, post=POST, blind_low=0.846, blind_high=0.903,
                                          **APART)
    assert status == 0, messages
    assert figures["run_ns"] == pytest.approx(3166.7, abs=25), figures
    assert figures["ck_edges"] in (3, 4), figures


# the measurement on made-up waveforms

def grid(periods=20, step=10e-9, period=1e-6):
    return [index * step for index in range(int(periods * period / step) + 1)]


def made_up(time, up=(), down=(), released=(0.5e-6, 100.0), edges=4, period=1e-6, dip=None, pd=()):
    """Vectors of the startup bench: flags high over the given intervals, a count reset released over one."""
    def inside(moment, intervals):
        return any(low <= moment < high for low, high in intervals)
    vectors = {
        "clock": [1.8 if (moment / period) % 1 >= 0.5 else 0.0 for moment in time],
        "up_flag": [1.8 if inside(moment, up) else 0.0 for moment in time],
        "down_flag": [1.8 if inside(moment, down) else 0.0 for moment in time],
        "logic_rail": [1.8] * len(time),
        "analog_rail": [3.3] * len(time),
        "analog_supply": [2.9 if dip and dip[0] <= moment < dip[1] else 3.3 for moment in time],
        "logic_supply": [1.8] * len(time),
        "powerdown": [1.8 if inside(moment, pd) else 0.0 for moment in time],
        "count_reset": [3.3 if released[0] <= moment < released[1] else 0.0 for moment in time],
        "count_edges": [float(edges)] * len(time),
    }
    return vectors


def test_count_ends_on_its_fourth_falling_edge():
    time = grid()
    # released at 0.5 us: falling edges at 1, 2, 3 and 4 us, so UP from 3.5 us is early by 0.5 us
    figures = supplies.startup(time, made_up(time, up=[(3.5e-6, 12e-6)], down=[(13e-6, 18e-6)]))
    assert figures["bad_flag_ns"] == pytest.approx(500, abs=15)
    figures = supplies.startup(time, made_up(time, up=[(4.0e-6 + 20e-9, 12e-6)], down=[(13e-6, 18e-6)]))
    assert figures["bad_flag_ns"] == 0


@pytest.mark.parametrize("up, down", [([(5e-6, 12e-6)], [(11e-6, 18e-6)]), ([(11e-6, 18e-6)], [(5e-6, 12e-6)])])
def test_both_high_counts_in_either_order(up, down):
    time = grid()
    assert supplies.startup(time, made_up(time, up=up, down=down))["bad_flag_ns"] == pytest.approx(1000, abs=15)


def test_a_flag_during_a_low_supply_counts_once():
    time = grid()
    # VDDA at 2.9 V from 6 to 7 us while UP is high, and UP overlapping DOWN over 6.5 to 7.5 us: 1.5 us in all
    vectors = made_up(time, up=[(5e-6, 12e-6)], down=[(6.5e-6, 7.5e-6), (13e-6, 18e-6)], dip=(6e-6, 7e-6))
    assert supplies.startup(time, vectors)["bad_flag_ns"] == pytest.approx(1500, abs=30)


def test_a_flag_that_never_rises_is_undecided():
    time = grid()
    with pytest.raises(supplies.Undecided, match="DOWN never rose"):
        supplies.startup(time, made_up(time, up=[(5e-6, 12e-6)]))


@pytest.mark.parametrize("edges", [0, 2.5])
def test_a_garbled_count_is_refused(edges):
    time = grid()
    with pytest.raises(supplies.BadInput, match="count_edges"):
        supplies.startup(time, made_up(time, up=[(5e-6, 12e-6)], down=[(13e-6, 18e-6)], edges=edges))


def test_powerdown_needs_pd_high_through_the_window():
    time = grid(periods=4)
    vectors = {"clock": [0.0] * len(time), "logic_rail": [1.8] * len(time), "down_flag": [0.0] * len(time),
               "powerdown": [1.8 if moment < 3.5e-6 else 0.0 for moment in time],
               "analog_current": [1e-7] * len(time), "logic_current": [0.0] * len(time),
               "window_start": [3e-6] * len(time)}
    with pytest.raises(supplies.Undecided, match="PD is not high"):
        supplies.powerdown(time, vectors)
    vectors["powerdown"] = [1.8] * len(time)
    assert supplies.powerdown(time, vectors)["current_na"] == pytest.approx(100)


def test_averaging_window_outside_the_run_is_refused():
    time = grid(periods=4)
    vectors = {"analog_current": [1e-6] * len(time), "logic_current": [0.0] * len(time),
               "window_start": [5e-6] * len(time)}
    with pytest.raises(supplies.BadInput, match="outside the run"):
        supplies.mean_current(time, vectors)


def held(time, running=(), ticking=(), vccd_end=1.8, pd_from=0.0, vdda_from=0.0):
    """Vectors of the PD-hold bench: VDDA up from vdda_from, VCCD rising to vccd_end, RUN and CK high over the given
    intervals, PD tied to VCCD from pd_from."""
    def inside(moment, intervals):
        return any(low <= moment < high for low, high in intervals)
    logic = [vccd_end * min(1.0, max(0.0, (moment - 1e-6) / 10e-6)) for moment in time]
    analog = [3.3 if moment >= vdda_from else 0.0 for moment in time]
    return {
        "clock": [0.0] * len(time),
        "analog_rail": analog,
        "logic_rail": logic,
        "logic_supply": logic,
        "powerdown": [value if moment >= pd_from else 0.0 for moment, value in zip(time, logic)],
        "running": [3.3 if inside(moment, running) else 0.0 for moment in time],
        "inner_clock": [3.3 if inside(moment, ticking) else 0.0 for moment in time],
    }


def test_run_for_one_nanosecond_is_counted():
    time = [index * 0.1e-9 for index in range(200001)]
    figures = supplies.pdhold(time, held(time, running=[(5e-6, 5e-6 + 1e-9)]))
    assert figures["run_ns"] == pytest.approx(1.0, abs=0.15) and figures["run_ns"] > 0


@pytest.mark.parametrize("running, ticking", [([(4e-6, 6e-6)], [(5e-6, 8e-6)]), ([(5e-6, 8e-6)], [(4e-6, 6e-6)])])
def test_run_and_inner_clock_add_up_once_in_either_order(running, ticking):
    time = grid(periods=20)
    figures = supplies.pdhold(time, held(time, running=running, ticking=ticking))
    assert figures["run_ns"] == pytest.approx(4000, abs=25)
    assert figures["ck_edges"] == 1


@pytest.mark.parametrize("change, words", [
    ({"vccd_end": 0.0}, "VCCD never rises"),
    ({"vdda_from": 5e-6}, "VDDA is not up"),
    ({"pd_from": 8e-6}, "PD is below half of VCCD"),
])
def test_a_pd_hold_run_that_does_not_hold_its_conditions_is_refused(change, words):
    time = grid(periods=20)
    with pytest.raises(supplies.BadInput, match=words):
        supplies.pdhold(time, held(time, **change))


@pytest.mark.parametrize("bench", ["startup", "supply", "powerdown", "pdhold"])
def test_missing_and_garbled_raw_files_fail(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supplies.main([bench]) == 2
    (tmp_path / f"{bench}.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 2\nBinary:\n\x00")
    assert supplies.main([bench]) == 2
    assert f"{bench}:" in capsys.readouterr().err
    assert supplies.main(["nokit"]) == 2
