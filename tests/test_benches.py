import array
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure.py"

module_spec = importlib.util.spec_from_file_location("measure", MEASURE)
measure = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(measure)

# the settings that signoff gives ngspice
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

K_UPPER = 6 / 21
K_LOWER = 5 / 21
VREF = 1.65

HELD_COUNTER = """* counter stuck at code 32
.subckt counter CLK RESET_N STEP UP DOWN Q0 Q1 Q2 Q3 Q4 Q5 VCCD VSS
R0 Q0 VSS 1k
R1 Q1 VSS 1k
R2 Q2 VSS 1k
R3 Q3 VSS 1k
R4 Q4 VSS 1k
R5 Q5 VCCD 1
.ends counter
"""


def run_bench(folder, bench, fclk=1e6, vdd=3.3, vccd=1.8, counter=CASES / "counter_ideal.spice", post=MEASURE,
              **standin):
    """Run a bench on the stand-in as signoff does, then its post; return the figures, exit status and messages."""
    text = (CASES / "window_ideal.spice").read_text()
    for name, value in standin.items():
        text, found = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert found == 1, name
    (folder / "window.spice").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    deck = (ROOT / "benches" / f"{bench}.spice").read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    header = [f"* {bench} on the stand-in", f".param vdd={vdd}", f".param vccd={vccd}", f".param fclk={fclk}",
              f'.include "{CASES / "window_thresholds.spice"}"', f'.include "{counter}"',
              f'.include "{folder / "window.spice"}"']
    (folder / "run.sp").write_text("\n".join(header + deck) + "\n")

    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder)}
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0 and (folder / f"{bench}.raw").exists(), run.stdout[-2000:] + run.stderr
    post = subprocess.run([sys.executable, str(post), bench], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M)}
    return figures, post.returncode, post.stderr


def hand_ratio(offset_upper, offset_lower):
    return 20 * math.log10((K_UPPER * VREF + offset_upper) / (K_LOWER * VREF + offset_lower))


# trip points

@pytest.mark.parametrize("bench, fclk, offset_upper, offset_lower", [
    ("thresholds", 1e6, 1.30e-3, -0.70e-3),
    ("thresholds", 1e5, -0.70e-3, 1.30e-3),
    ("offset", 1e6, -0.70e-3, 1.30e-3),
    ("offset", 1e5, 1.30e-3, -0.70e-3),
])
def test_search_finds_known_offsets(tmp_path, bench, fclk, offset_upper, offset_lower):
    figures, status, messages = run_bench(tmp_path, bench, fclk, offset_upper=offset_upper, offset_lower=offset_lower)
    assert status == 0, messages
    assert set(figures) == {"upper_mv", "lower_mv", "ratio_db"}, figures
    assert abs(figures["upper_mv"] - offset_upper * 1e3) <= 0.05, figures
    assert abs(figures["lower_mv"] - offset_lower * 1e3) <= 0.05, figures

    # 0.05 mV on either trip point, in the worse sense, bounds the ratio
    slack = abs(hand_ratio(offset_upper + 5e-5, offset_lower - 5e-5) - hand_ratio(offset_upper, offset_lower))
    assert abs(figures["ratio_db"] - hand_ratio(offset_upper, offset_lower)) <= slack, figures


def test_search_at_low_supplies(tmp_path):
    figures, status, messages = run_bench(tmp_path, "offset", vdd=3.0, vccd=1.6, offset_upper=2.9e-3,
                                          offset_lower=-2.9e-3)
    assert status == 0, messages
    assert abs(figures["upper_mv"] - 2.9) <= 0.05 and abs(figures["lower_mv"] + 2.9) <= 0.05, figures


def test_nominal_ratio_matches_the_drawn_counts(tmp_path):
    figures, status, messages = run_bench(tmp_path, "offset")
    assert status == 0, messages
    assert abs(figures["ratio_db"] - 20 * math.log10(6 / 5)) <= 0.0025, figures


# the bisection brackets +-8 mV and the ramp reaches 0.25 mV further
@pytest.mark.parametrize("comparator, offset, found", [
    ("upper", 8.22e-3, True),
    ("upper", 8.28e-3, False),
    ("lower", -12e-3, False),
])
def test_offset_outside_the_bisection_is_not_reported(tmp_path, comparator, offset, found):
    figures, status, messages = run_bench(tmp_path, "offset", **{f"offset_{comparator}": offset})
    if found:
        assert status == 0 and abs(figures[f"{comparator}_mv"] - offset * 1e3) <= 0.05, (figures, messages)
    else:
        assert status != 0 and f"{comparator}_mv" not in figures and f"{comparator}: flag" in messages


@pytest.mark.parametrize("bench", ["thresholds", "offset", "overdrive"])
def test_frozen_flags_leave_every_figure_unprinted(tmp_path, bench):
    figures, status, messages = run_bench(tmp_path, bench, frozen=1)
    assert status != 0 and figures == {}, (figures, messages)
    assert "never rose" in messages


def test_held_counter_fails_the_thresholds_run(tmp_path):
    counter = tmp_path / "held_counter.spice"
    counter.write_text(HELD_COUNTER)
    figures, status, messages = run_bench(tmp_path, "thresholds", counter=counter)
    assert status == 2 and figures == {}, (figures, messages)
    assert "counter held code 32" in messages


def test_one_read_a_period_and_the_run_stops_after_the_last(tmp_path):
    figures, status, messages = run_bench(tmp_path, "overdrive", offset_upper=0.33e-3, offset_lower=-0.52e-3)
    assert status == 0, messages
    time, vectors = measure.read_raw(tmp_path / "overdrive.raw")
    found = measure.reads(time, vectors)
    assert {round((after["time"] - before["time"]) * 1e6, 9) for before, after in zip(found, found[1:])} == {1.0}
    assert found[0]["strobe"] == pytest.approx(8.5e-6, abs=1e-12)
    assert time[-1] - found[-1]["time"] < 0.1e-6

    order = ("bisection", "away", "ramp", "away", "return", "overdrive")
    for comparator in ("upper", "lower"):
        mine = [read for read in found if read["comparator"] == comparator]
        phases = [read["phase"] for read in mine]
        # the phases in their order, each once
        assert [phase for number, phase in enumerate(phases) if number == 0 or phases[number - 1] != phase] == list(order)
        assert phases.count("bisection") == 4 and phases.count("away") == 4 and phases.count("overdrive") == 15
        assert 2 <= phases.count("ramp") <= 31

        # two reads 20 mV short of the ramp's start and two 20 mV past its first high sample; without memory the
        # return ramp ends on its first read, a step inside that sample
        direction, _ = measure.COMPARATORS[comparator]
        ramp = [read for read in mine if read["phase"] == "ramp"]
        away = [read for read in mine if read["phase"] == "away"]
        back = [read for read in mine if read["phase"] == "return"]
        for read in away[:2]:
            assert read["vpk"] == pytest.approx(ramp[0]["vpk"] - direction * 20e-3, abs=1e-9)
        for read in away[2:]:
            assert read["vpk"] == pytest.approx(ramp[-1]["vpk"] + direction * 20e-3, abs=1e-9)
        assert len(back) == 1
        assert back[0]["vpk"] == pytest.approx(ramp[-1]["vpk"] - direction * 50e-6, abs=1e-9)
    assert [read["comparator"] for read in found] == sorted(read["comparator"] for read in found)[::-1]
    assert figures["hysteresis_mv"] == 0, figures


def test_benches_hold_no_xspice_device():
    for deck in ("search", "thresholds", "offset", "overdrive"):
        lines = (ROOT / "benches" / f"{deck}.spice").read_text().splitlines()[1:]
        assert not [line for line in lines if line.lower().startswith("a")], deck


# decision time

@pytest.mark.parametrize("delays, slowest", [
    ({"delay_upper_rise": "40n", "delay_upper_fall": "60n", "delay_lower_rise": "90n", "delay_lower_fall": "120n"},
     120),
    ({"delay_upper_rise": "140n", "delay_upper_fall": "60n", "delay_lower_rise": "90n", "delay_lower_fall": "20n"},
     140),
    ({"delay_upper_rise": "30n", "delay_upper_fall": "75n", "delay_lower_rise": "30n", "delay_lower_fall": "30n"},
     75),
])
def test_overdrive_reports_the_slowest_decision(tmp_path, delays, slowest):
    # offsets between samples of the ramp: the stand-in's thresholds are exact, and an offset on a sample leaves the
    # decision there to rounding, which can differ between the outward and the return ramp by one step
    figures, status, messages = run_bench(tmp_path, "overdrive", offset_upper=1.31e-3, offset_lower=-0.71e-3,
                                          **delays)
    assert status == 0, messages
    decisions = {f"decision_{level}mv_ns" for level in (1, 2, 5, 10, 50)}
    others = {"upper_mv", "lower_mv", "ratio_db", "hysteresis_mv", "autozero_ns"}
    assert set(figures) == decisions | others, figures
    for name in decisions:
        assert abs(figures[name] - slowest) <= 2, figures
    assert abs(figures["upper_mv"] - 1.31) <= 0.025 and abs(figures["lower_mv"] + 0.71) <= 0.025, figures
    assert figures["hysteresis_mv"] == 0 and abs(figures["autozero_ns"] - 480) <= 2, figures


# hysteresis and auto-zero

# offsets of +-1.82 mV keep the hysteresis out of the bisection, whose last read is then low. A larger memory than the
# ramp's reach of 0.25 mV can turn that read and leave the trip point outside the ramp. The stand-in's threshold moves
# inward by the hysteresis while its last decision is high, so the centre lies half of it inward of the offset.
@pytest.mark.parametrize("upper, lower", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_overdrive_reports_the_wider_hysteresis_and_the_centre(tmp_path, upper, lower):
    figures, status, messages = run_bench(tmp_path, "overdrive", offset_upper=1.82e-3, offset_lower=-1.82e-3,
                                          hysteresis_upper=upper, hysteresis_lower=lower)
    assert status == 0, messages
    assert abs(figures["hysteresis_mv"] - 0.3) <= 0.05, figures
    assert abs(figures["upper_mv"] - (1.82 - upper * 1e3 / 2)) <= 0.025, figures
    assert abs(figures["lower_mv"] - (-1.82 + lower * 1e3 / 2)) <= 0.025, figures


# the tenth return read lies 0.475 mV inside each trip point
@pytest.mark.parametrize("comparator", ["upper", "lower"])
@pytest.mark.parametrize("width, decided", [(0.46e-3, True), (0.48e-3, False)])
def test_return_ramp_limit(tmp_path, comparator, width, decided):
    figures, status, messages = run_bench(tmp_path, "overdrive", offset_upper=1.82e-3, offset_lower=-1.82e-3,
                                          **{f"hysteresis_{comparator}": width})
    if decided:
        assert status == 0 and abs(figures["hysteresis_mv"] - 0.45) <= 1e-6, (figures, messages)
    else:
        assert status == 1 and figures == {}, figures
        assert f"{comparator}: flag never fell during the return ramp" in messages


@pytest.mark.parametrize("latch_phase", [150e-9, 320e-9])
def test_overdrive_reports_the_auto_zero_phase(tmp_path, latch_phase):
    figures, status, messages = run_bench(tmp_path, "overdrive", offset_upper=1.31e-3, offset_lower=-0.71e-3,
                                          latch_phase=latch_phase)
    assert status == 0, messages
    assert abs(figures["autozero_ns"] - (500 - latch_phase * 1e9)) <= 2, figures


# the measurement on made-up reads

def ramp(comparator, samples, tripped_from):
    direction, flag = measure.COMPARATORS[comparator]
    other = "up" if flag == "down" else "down"
    return [{"comparator": comparator, "phase": "ramp", "vpk": value, flag: index >= tripped_from, other: False}
            for index, value in enumerate(samples)]


def upward(start, count, step=50e-6):
    return [start + index * step for index in range(count)]


def test_trip_at_the_last_ramp_sample_is_decided():
    samples = upward(2.1, 23)
    assert measure.trip_point(ramp("upper", samples, 22), "upper") == pytest.approx(2.1 + 21.5 * 50e-6, abs=1e-12)


def test_trip_at_the_first_ramp_sample_is_undecided():
    with pytest.raises(measure.Undecided, match="already high"):
        measure.trip_point(ramp("upper", upward(2.1, 23), 0), "upper")


def test_trip_at_the_second_ramp_sample_is_decided():
    assert measure.trip_point(ramp("upper", upward(2.1, 23), 1), "upper") == pytest.approx(2.1 + 25e-6, abs=1e-12)


def test_ramp_without_a_rising_flag_is_undecided():
    with pytest.raises(measure.Undecided, match="never rose"):
        measure.trip_point(ramp("upper", upward(2.1, 23), 23), "upper")


def test_lower_ramp_runs_downward():
    samples = upward(2.05, 23, -50e-6)
    assert measure.trip_point(ramp("lower", samples, 5), "lower") == pytest.approx(2.05 - 4.5 * 50e-6, abs=1e-12)
    with pytest.raises(measure.Undecided, match="rose across"):
        measure.trip_point(ramp("lower", list(reversed(samples)), 5), "lower")


@pytest.mark.parametrize("width, decided", [(0.0999e-3, True), (0.1001e-3, False)])
def test_bracket_limit(width, decided):
    reads = ramp("upper", [2.1, 2.1 + width], 1)
    if decided:
        assert measure.trip_point(reads, "upper") == pytest.approx(2.1 + width / 2, abs=1e-12)
    else:
        with pytest.raises(measure.Undecided):
            measure.trip_point(reads, "upper")


def returning(comparator, first_high, samples, falls_from):
    direction, flag = measure.COMPARATORS[comparator]
    reads = ramp(comparator, [first_high - direction * 50e-6, first_high], 1)
    back = [{"comparator": comparator, "phase": "return", "vpk": value, flag: index < falls_from}
            for index, value in enumerate(samples)]
    return reads, back


@pytest.mark.parametrize("comparator", ["upper", "lower"])
@pytest.mark.parametrize("falls_from, width", [(0, 0), (1, 0.05e-3), (9, 0.45e-3)])
def test_return_trip_point(comparator, falls_from, width):
    direction, _ = measure.COMPARATORS[comparator]
    samples = [2.1 - direction * index * 50e-6 for index in range(1, 11)]
    reads, back = returning(comparator, 2.1, samples, falls_from)
    outward = measure.trip_point(reads, comparator)
    returned = measure.return_point(reads, back, comparator)
    assert direction * (outward - returned) == pytest.approx(width, abs=1e-12)


def test_return_ramp_without_a_falling_flag_is_undecided():
    samples = [2.1 - index * 50e-6 for index in range(1, 11)]
    with pytest.raises(measure.Undecided, match="never fell"):
        measure.return_point(*returning("upper", 2.1, samples, 10), "upper")
    with pytest.raises(measure.Undecided, match="no return ramp"):
        measure.return_point(returning("upper", 2.1, samples, 0)[0], [], "upper")


@pytest.mark.parametrize("step, decided", [(0.0999e-3, True), (0.1001e-3, False), (-0.05e-3, False)])
def test_return_bracket_limit(step, decided):
    reads, back = returning("upper", 2.1, [2.1 - step], 0)
    if decided:
        assert measure.return_point(reads, back, "upper") == pytest.approx(2.1 - step / 2, abs=1e-12)
    else:
        with pytest.raises(measure.Undecided, match="fell across"):
            measure.return_point(reads, back, "upper")


@pytest.mark.parametrize("upper, lower, widest", [
    (0.3, 0.1, 0.3),
    (0.1, 0.3, 0.3),
    (-0.2, 0.15, -0.2),
    (0.15, -0.2, -0.2),
    (0.0, 0.0, 0.0),
])
def test_widest_hysteresis_in_either_order(upper, lower, widest):
    assert measure.widest({"upper": upper, "lower": lower}) == {"hysteresis_mv": widest}


def test_hysteresis_needs_both_comparators():
    assert measure.widest({"upper": 0.3}) == {}
    samples = [2.1 - index * 50e-6 for index in range(1, 11)]
    reads, back = returning("upper", 2.1, samples, 10)
    middle, values, problems = measure.centres(reads + back, {"upper": measure.trip_point(reads, "upper")})
    assert middle == {} and values == {} and problems == ["upper: flag never fell during the return ramp"]


@pytest.mark.parametrize("comparator", ["upper", "lower"])
@pytest.mark.parametrize("falls_from, width", [(0, 0), (3, 0.15e-3)])
def test_centre_lies_between_the_outward_and_return_trip_points(comparator, falls_from, width):
    direction, _ = measure.COMPARATORS[comparator]
    samples = [2.1 - direction * index * 50e-6 for index in range(1, 11)]
    reads, back = returning(comparator, 2.1, samples, falls_from)
    outward = measure.trip_point(reads, comparator)
    middle, values, problems = measure.centres(reads + back, {comparator: outward})
    assert problems == [] and values[comparator] == pytest.approx(width * 1e3, abs=1e-9)
    assert middle[comparator] == pytest.approx(outward - direction * width / 2, abs=1e-12)


def bracketed(comparator, before, after):
    """Reads of one comparator: two away reads, a ramp that trips on its second sample, two more away reads."""
    _, flag = measure.COMPARATORS[comparator]
    away = [{"comparator": comparator, "phase": "away", "vpk": 0.0, flag: state} for state in before]
    past = [{"comparator": comparator, "phase": "away", "vpk": 0.0, flag: state} for state in after]
    return away + ramp(comparator, [2.1, 2.10005], 1) + past


@pytest.mark.parametrize("comparator", ["upper", "lower"])
@pytest.mark.parametrize("before, after, message", [
    ((False, False), (True, True), None),
    ((False, True), (True, True), "flag high on a read 20 mV beyond the trip point before the ramp"),
    ((True, False), (True, True), "flag high on a read 20 mV beyond the trip point before the ramp"),
    ((False, False), (True, False), "flag low on a read 20 mV beyond the trip point after the ramp"),
    ((False, False), (False, True), "flag low on a read 20 mV beyond the trip point after the ramp"),
])
def test_away_reads_must_hold_their_side(comparator, before, after, message):
    other = "lower" if comparator == "upper" else "upper"
    problems = measure.away_problems(bracketed(comparator, before, after) + bracketed(other, (False,) * 2, (True,) * 2))
    assert problems == ([] if message is None else [f"{comparator}: {message}"])


def pulses(highs, start=0.5e-6, period=1e-6):
    """SAZ with one pulse a period, each ending half a period after start and high for its own time."""
    time, level = [0.0], [0.0]
    for number, high in enumerate(highs):
        fall = start + (number + 0.5) * period
        time += [fall - high, fall - high + 0.1e-9, fall, fall + 0.1e-9]
        level += [0.0, 3.3, 3.3, 0.0]
    time.append(time[-1] + period)
    level.append(0.0)
    return time, level, [3.3] * len(time)


@pytest.mark.parametrize("highs, shortest", [
    ((480e-9, 430e-9, 480e-9), 430e-9),
    ((430e-9, 480e-9, 480e-9), 430e-9),
    ((480e-9, 480e-9, 430e-9), 430e-9),
    ((480e-9, 479e-9), 479e-9),
    ((479e-9, 480e-9), 479e-9),
])
def test_shortest_auto_zero_in_any_period(highs, shortest):
    time, level, rail = pulses(highs)
    assert measure.autozero_time(time, level, rail, 0.5e-6) == pytest.approx(shortest, abs=1e-12)


def test_auto_zero_after_the_first_read_only():
    # the short pulse rises at 0.2 us
    time, level, rail = pulses((300e-9, 480e-9, 470e-9), start=0)
    assert measure.autozero_time(time, level, rail, 0.199e-6) == pytest.approx(300e-9, abs=1e-12)
    assert measure.autozero_time(time, level, rail, 0.201e-6) == pytest.approx(470e-9, abs=1e-12)


def test_auto_zero_needs_a_complete_pulse():
    # a whole pulse before the first read and one still high at the end of the run
    time = [0.0, 0.52e-6, 0.5201e-6, 1.0e-6, 1.0001e-6, 1.52e-6, 1.5201e-6, 1.8e-6]
    level = [0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 3.3, 3.3]
    with pytest.raises(measure.BadInput, match="no complete auto-zero"):
        measure.autozero_time(time, level, [3.3] * len(time), 1.5e-6)
    assert measure.autozero_time(time, level, [3.3] * len(time), 0.5e-6) == pytest.approx(480e-9, abs=1e-12)
    with pytest.raises(measure.BadInput, match="no complete auto-zero"):
        measure.autozero_time(time, [0.0] * len(time), [3.3] * len(time), 0.5e-6)


def test_ratio_needs_both_amplitudes_above_vref():
    nominal = {"upper": 2.1214, "lower": 2.0429}
    both = measure.threshold_figures({"upper": 2.1227, "lower": 2.0422}, nominal, VREF)
    assert both["ratio_db"] == pytest.approx(20 * math.log10(0.4727 / 0.3922), abs=1e-9)
    assert both["upper_mv"] == pytest.approx(1.3, abs=1e-9) and both["lower_mv"] == pytest.approx(-0.7, abs=1e-9)
    assert "ratio_db" not in measure.threshold_figures({"upper": 2.1227, "lower": VREF}, nominal, VREF)
    assert set(measure.threshold_figures({"upper": 2.1227}, nominal, VREF)) == {"upper_mv"}


@pytest.mark.parametrize("overdrive, level", [(1.0099e-3, 1), (-4.9901e-3, 5), (1.0101e-3, None), (-4.9899e-3, None), (3e-3, None)])
def test_overdrive_levels(overdrive, level):
    if level is None:
        with pytest.raises(measure.BadInput):
            measure.level_of(overdrive)
    else:
        assert measure.level_of(overdrive) == level


def decisions(upper, lower):
    times = {}
    for level in measure.LEVELS_MV:
        for comparator, (rising, falling) in (("upper", upper), ("lower", lower)):
            times[(comparator, level, "rising")] = rising
            times[(comparator, level, "falling")] = falling
    return times


@pytest.mark.parametrize("upper, lower, worst", [
    ((40e-9, 60e-9), (90e-9, 120e-9), 120),
    ((120e-9, 90e-9), (60e-9, 40e-9), 120),
    ((40e-9, 130e-9), (90e-9, 20e-9), 130),
])
def test_slowest_decision_in_either_order(upper, lower, worst):
    figures, problems = measure.slowest(decisions(upper, lower))
    assert problems == [] and figures["decision_5mv_ns"] == pytest.approx(worst)


def test_missing_direction_leaves_its_level_unprinted():
    times = decisions((40e-9, 60e-9), (90e-9, 120e-9))
    del times[("lower", 5, "falling")]
    figures, problems = measure.slowest(times)
    assert "decision_5mv_ns" not in figures and "decision_2mv_ns" in figures
    assert problems == ["5 mV: no decision for lower falling"]


def test_counter_must_alternate():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    reads = [{"time": moment} for moment in (0.5, 2.5, 4.5, 6.5)]

    def held(*codes):
        return [code for code in codes for _ in range(2)]

    assert measure.counter_problems(time, held(31, 32, 31, 32), reads) == []
    assert "held code 32" in measure.counter_problems(time, held(31, 32, 32, 31), reads)[0]
    assert "code 33" in measure.counter_problems(time, held(32, 31, 33, 32), reads)[0]
    assert "code 31.5" in measure.counter_problems(time, held(31.5, 31.5, 31.5, 31.5), reads)[0]


# missing and garbled waveforms

def write_raw(path, vectors, points=4, declared=None):
    names = ["time", *vectors]
    lines = ["Title: made up", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {declared or points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [float(point if column == 0 else 0.0) for point in range(points) for column in range(len(names))]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + array.array("d", values).tobytes())


def post(folder, bench="offset"):
    return subprocess.run([sys.executable, str(MEASURE), bench], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_missing_raw_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode == 2 and run.stdout == "" and "offset.raw" in run.stderr


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "offset.raw").write_bytes(bytes(range(256)) * 8)
    run = post(tmp_path)
    assert run.returncode == 2 and run.stdout == ""


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "offset.raw", measure.VECTORS, points=4, declared=8)
    run = post(tmp_path)
    assert run.returncode == 2 and run.stdout == "" and "bytes of data" in run.stderr


def test_raw_without_the_marker_fails(tmp_path):
    write_raw(tmp_path / "offset.raw", [name for name in measure.VECTORS if name != "marker"])
    run = post(tmp_path)
    assert run.returncode == 2 and run.stdout == "" and "no vector marker" in run.stderr


def test_overdrive_raw_without_auto_zero_fails(tmp_path):
    write_raw(tmp_path / "overdrive.raw", measure.VECTORS + ("analog_rail",))
    run = post(tmp_path, "overdrive")
    assert run.returncode == 2 and run.stdout == "" and "no vector autozero" in run.stderr


def test_raw_with_no_reads_fails(tmp_path):
    write_raw(tmp_path / "offset.raw", measure.VECTORS)
    run = post(tmp_path)
    assert run.returncode == 2 and run.stdout == "" and "no reads" in run.stderr


def test_unknown_bench_is_refused(tmp_path):
    run = post(tmp_path, "ripple")
    assert run.returncode == 2 and run.stdout == ""
