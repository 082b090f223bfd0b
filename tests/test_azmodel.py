import pathlib
import subprocess

import pytest

from abelock import azmodel
from abelock.sizing import window

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build/netlist/comparator_pair.spice"

VREF = 1.65
VDDA = 3.3
UNIT = 2.0e-15 * 8.95 ** 2 + 0.19e-15 * 4 * 8.95

# overdrive bench at tt, CI run of commit f55d7f2, trip point minus VREF (1 + k) in V
BENCH = {"upper": 0.425e-3, "lower": 0.475e-3}

# The bench's offsets also hold the switches' charge injection and the preamplifier's residual, which the model
# leaves out and which stay well under 1 mV at tt. 2 mV still fails the nearest wrong answer, upper and lower
# exchanged, whose trip points lie VREF / 21 = 79 mV apart.
BENCH_TOLERANCE = 2e-3


def netlist(tmp_path, *lines, ports="SUMP SUMN BIN BTH VREF VSS SAZ"):
    path = tmp_path / "toy.spice"
    path.write_text("\n".join(["* toy comparator", f".subckt toy {ports}", *lines, ".ends toy", ""]))
    return path


def mim(name, top, bottom, units):
    return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W=9 L=9 m={units}"


def only(path):
    trips = azmodel.model(path)
    assert len(trips) == 1
    return trips[0]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        azmodel.model(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, words", [
    ("CW1 SUMP SAZ", "no value"),
    ("CW1 SUMP SAZ many", "no value"),
    ("CW1 SUMP CLOCK_X 1f", "CLOCK_X"),
    ("X9 SUMN VREF sky130_fd_pr__cap_mim_m3_1 W=9", "w and l"),
])
def test_a_garbled_line_fails(tmp_path, line, words):
    path = netlist(tmp_path, mim("IN", "SUMP", "BIN", 4), mim("TH", "SUMP", "BTH", 1),
                   mim("DUMMY", "SUMN", "VREF", 1), line, ports="SUMP SUMN BIN BTH VREF VSS SAZ CLOCK_X")
    with pytest.raises(ValueError, match=words):
        azmodel.model(path)


def test_a_toy_comparator_trips_where_the_hand_says(tmp_path):
    path = netlist(tmp_path, mim("IN", "SUMP", "BIN", 4), mim("TH", "SUMP", "BTH", 1),
                   mim("DUMMY", "SUMN", "VREF", 1), "CW1 SUMP BIN 10f", "CW2 SUMP VSS 50f", "CW3 SUMN SAZ 2f")
    trip = only(path)

    # summing node moves: SUMP by (C_in (VREF - VPK) + C_th VREF) / C_p, SUMN by -C_sz VDDA / C_n
    c_in, c_th, c_sz = 4 * UNIT + 10e-15, UNIT, 2e-15
    c_p, c_n = 5 * UNIT + 60e-15, UNIT + c_sz
    hand = VREF * (1 + c_th / c_in) + c_sz * VDDA / c_n * c_p / c_in
    ratio = VREF * (1 + c_th / c_in)

    assert trip.units_in == 4 and trip.units_th == 1
    assert trip.expected == pytest.approx(VREF * 1.25)
    assert trip.trip == pytest.approx(hand, rel=1e-9)
    assert trip.drawn == pytest.approx(0, abs=1e-12)
    assert trip.parasitic == pytest.approx(ratio - VREF * 1.25, rel=1e-9)
    assert trip.coupling["SAZ"] == pytest.approx(hand - ratio, rel=1e-9)


def test_exchanged_bottom_plates_move_the_trip_point_as_the_hand_says(tmp_path):
    straight = only(netlist(tmp_path, mim("IN", "SUMP", "BIN", 4), mim("TH", "SUMP", "BTH", 1),
                            mim("DUMMY", "SUMN", "VREF", 1)))
    exchanged = only(netlist(tmp_path, mim("IN", "SUMP", "BTH", 4), mim("TH", "SUMP", "BIN", 1),
                             mim("DUMMY", "SUMN", "VREF", 1)))
    assert straight.trip == pytest.approx(VREF * (1 + 1 / 4), rel=1e-9)
    assert exchanged.trip == pytest.approx(VREF * (1 + 4 / 1), rel=1e-9)


@pytest.mark.parametrize("sump, sumn", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_unequal_clock_coupling_gives_offsets_of_opposite_sign(tmp_path, sump, sumn):
    # equal node capacitances, so that equal coupling would cancel
    def offset(positive, negative):
        path = netlist(tmp_path, mim("IN", "SUMP", "BIN", 4), mim("TH", "SUMP", "BTH", 1),
                       mim("DUMMY", "SUMN", "VREF", 5), f"CW1 SUMP SAZ {positive}", f"CW2 SUMN SAZ {negative}")
        trip = only(path)
        return trip.trip - trip.expected

    assert offset(1e-15, 1e-15) == pytest.approx(0, abs=1e-12)
    forward, backward = offset(sump, sumn), offset(sumn, sump)
    assert abs(forward) > 1e-4 and abs(backward) > 1e-4
    assert forward * backward < 0


def test_the_table_names_what_the_model_leaves_out(tmp_path, capsys):
    azmodel.main([str(netlist(tmp_path, mim("IN", "SUMP", "BIN", 21), mim("TH", "SUMP", "BTH", 6),
                              mim("DUMMY", "SUMN", "VREF", 3)))])
    out = capsys.readouterr().out
    assert "2.12143" in out
    assert "charge injection" in out and "residual" in out


def test_the_schematic_pair_trips_where_the_overdrive_bench_does():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make netlists")
    k = dict(zip(("upper", "lower"), window.thresholds(window.SIZES)))
    trips = {trip.name: trip for trip in azmodel.model(SCHEMATIC)}
    assert sorted(trips) == ["lower", "upper"]
    for side, trip in trips.items():
        offset = trip.trip - VREF * (1 + k[side])
        assert offset == pytest.approx(BENCH[side], abs=BENCH_TOLERANCE), side


# offset bench at tt without mismatch on the extracted window, trip point minus VREF (1 + k) in V:
# signoff sim signoff/design.toml offset --corner tt --samples 0 on the tree of commit e15aa6e
WINDOW_BENCH = {"upper": 3.975e-3, "lower": 4.125e-3}

# The extracted StrongARM holds an offset of its own from the unequal wiring of its halves, which reaches VPK
# divided by the preamplifier's gain and which the model leaves out; it is about 4 mV at tt (doc/window.rst). 5 mV
# still fails the nearest wrong answer, upper and lower exchanged, 79 mV away.
WINDOW_TOLERANCE = 5e-3


def test_the_extracted_window_trips_where_the_offset_bench_does():
    extracted = ROOT / "build/extracted/window.spice"
    done = subprocess.run(["signoff", "extract", "signoff/window.toml", "window"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode or not extracted.is_file():
        pytest.fail(f"signoff extract gave no window netlist: {done.stdout[-300:]} {done.stderr[-300:]}")
    k = dict(zip(("upper", "lower"), window.thresholds(window.SIZES)))
    trips = {trip.name: trip for trip in azmodel.model(extracted)}
    assert sorted(trips) == ["lower", "upper"]
    for side, trip in trips.items():
        assert trip.units_in == 21 and trip.units_th == {"upper": 6, "lower": 5}[side]
        offset = trip.trip - VREF * (1 + k[side])
        assert offset == pytest.approx(WINDOW_BENCH[side], abs=WINDOW_TOLERANCE), side
