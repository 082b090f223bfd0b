import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import tail_probe  # noqa: E402
import measure  # noqa: E402

WINDOW = """.subckt window VPK VREF CLK PD UP DOWN VDDA VCCD VSS
XX1 run stop tn tail_upper tail_lower bias_good vdda_ok wake_rn VDDA VSS bias
XX3 VPK VREF q_upper qb_upper q_lower qb_lower set_upper reset_upper set_lower reset_lower tail_upper tail_lower VDDA VSS comparator_pair
.ends window
"""


def test_ammeters_sit_between_the_bias_cell_and_the_pair():
    text = tail_probe.with_ammeters(WINDOW)
    assert "Vprobe_tail_upper tail_upper_probe tail_upper 0" in text
    assert "Vprobe_tail_lower tail_lower_probe tail_lower 0" in text
    pair = next(line for line in text.splitlines() if line.endswith("comparator_pair"))
    assert " tail_upper_probe tail_lower_probe " in pair
    bias = next(line for line in text.splitlines() if line.endswith(" bias"))
    assert " tail_upper tail_lower " in bias


def test_a_window_without_its_pair_is_refused():
    with pytest.raises(ValueError, match="0 comparator pairs"):
        tail_probe.with_ammeters(WINDOW.replace(" comparator_pair\n", " other\n"))


def waves(strobe_tail, fall_tail, other=None, step=1e-9):
    """Two periods at 1 MHz: CLK rises at 0.5 and 1.5 us, SAZ falls at 1.0 and 2.0 us; the upper tail carries
    strobe_tail over the 20 ns before 1.5 us and fall_tail over the 20 ns before 2.0 us, 3 uA elsewhere."""
    time = [index * step for index in range(int(2.2e-6 / step) + 1)]

    def tail(moment, at_strobe, at_fall):
        if 1.48e-6 <= moment < 1.5e-6:
            return at_strobe
        if 1.98e-6 <= moment < 2.0e-6:
            return at_fall
        return 3e-6

    other = other or (strobe_tail, fall_tail)
    return time, {
        "clock": [1.8 if (moment % 1e-6) >= 0.5e-6 else 0.0 for moment in time],
        "autozero": [3.3 if 0.6e-6 <= (moment % 1e-6) or (moment % 1e-6) < 1e-12 else 0.0 for moment in time],
        "analog_rail": [3.3] * len(time),
        "tail_upper": [tail(moment, strobe_tail, fall_tail) for moment in time],
        "tail_lower": [tail(moment, *other) for moment in time],
    }


@pytest.mark.parametrize("at_strobe, at_fall", [(2.0e-6, 2.4e-6), (2.4e-6, 2.0e-6)])
def test_means_are_taken_before_the_last_strobe_and_the_fall_after_it(at_strobe, at_fall):
    time, vectors = waves(at_strobe, at_fall)
    strobe, fall, found = tail_probe.tails(time, vectors)
    assert strobe == pytest.approx(1.5e-6, abs=2e-9)
    assert fall == pytest.approx(2.0e-6, abs=2e-9)
    measured_strobe, measured_fall = found["upper"]
    assert measured_strobe == pytest.approx(at_strobe, rel=0.06)
    assert measured_fall == pytest.approx(at_fall, rel=0.06)
    assert (measured_fall > measured_strobe) == (at_fall > at_strobe)


def test_a_difference_of_two_percent_is_told_apart():
    time, vectors = waves(2.0e-6, 2.0e-6 * 1.021)
    _, _, found = tail_probe.tails(time, vectors)
    at_strobe, at_fall = found["upper"]
    assert at_fall / at_strobe - 1 > 0.02


def test_a_run_without_a_fall_of_saz_is_refused():
    time, vectors = waves(2e-6, 2e-6)
    vectors["autozero"] = [0.0] * len(time)
    with pytest.raises(measure.BadInput, match="no strobe"):
        tail_probe.tails(time, vectors)


def test_a_dead_tail_is_refused():
    time, vectors = waves(2e-6, 2e-6)
    vectors["tail_upper"] = [0.0] * len(time)
    with pytest.raises(measure.BadInput, match="upper tail"):
        tail_probe.tails(time, vectors)


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "tail.raw").write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n")
    with pytest.raises(measure.BadInput):
        tail_probe.main(["measure", str(tmp_path)])
    with pytest.raises(measure.BadInput):
        tail_probe.main(["measure", str(tmp_path / "nowhere")])
