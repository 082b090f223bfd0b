"""A deck of the window with VPK held at a fixed level near the upper trip point, and its measurement.

The deck keeps the header of an overdrive run folder that signoff wrote (models, corner, options and includes), holds
VPK at VREF (1 + k_upper) plus a given offset and runs a few periods at 1 MHz. With --offset the preamplifiers get a
source in series with their positive input, as in preamp_offset_probe.py. The measurement prints, for each strobe
after the wake-up, the upper comparator's decision and the nodes that the preamplifier and the latch hold:

    python tests/cases/fixed_vpk_probe.py deck RUN SPICEINIT OUT --above 0.3 [--offset 10m]
    (cd OUT && ngspice -b run.sp)
    python tests/cases/fixed_vpk_probe.py measure OUT
"""

import argparse
import math
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import measure  # noqa: E402
import preamp_offset_probe  # noqa: E402

COMPARATOR = "xdut.xx3.xx1"
NODES = {"q": "xdut.q_upper", "saz": "xdut.saz", "clock": "clk", "rail": "vdda"}
NODES |= {name: f"{COMPARATOR}.{name}" for name in ("op", "on", "lp", "ln", "gp", "gn", "zp", "zn", "sump", "sumn")}
PERIODS = 6
# how long after a strobe the latch may take to resolve: less than the rest of CLK high at 1 MHz
RESOLVE = 450e-9

SOURCES = """.param tedge = 1n
Vvdda vdda_board 0 PWL(0 0 1u {{vdd}})
Vvccd vccd_board 0 PWL(0 0 1u {{vccd}})
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5
Vclk clk_drive vss PULSE(0 {{vccd}} {{0.5/fclk - tedge/2}} {{tedge}} {{tedge}} {{0.5/fclk - tedge}} {{1/fclk}})
Rclk clk_drive clk 100
Vpd pd vss 0
Vref vref vss 1.65
Vpk vpk vss {{1.65*(1 + k_upper) + {above}m}}
Xdut vpk vref clk pd up down vdda vccd vss window
Cup up vss 5f
Cdown down vss 5f
.tran 1n {{{periods}/fclk}} 0 20n
.control
set num_threads=1
save {saved}
run
set filetype=binary
{lets}
write fixed.raw {names}
.endc
.end
"""


def deck(run, above, periods=PERIODS):
    """run.sp of the fixed-VPK deck from the run.sp of an overdrive run folder."""
    lines = run.splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise ValueError("the run deck does not include cells.spice") from None
    saved = " ".join(f"v({node})" for node in NODES.values()) + " v(vss)"
    lets = "\n".join(f"let {name} = v({node}) - v(vss)" for name, node in NODES.items())
    return "\n".join(lines[:end + 1]) + "\n" + SOURCES.format(above=above, periods=periods, saved=saved, lets=lets,
                                                                names=" ".join(NODES))


def strobes(time, vectors):
    """For each strobe after the first two periods: the decision, the held nodes and the decision time."""
    rail = vectors["rail"]
    clock_rail = [max(vectors["clock"])] * len(time)
    rising = [moment for moment, direction in measure.crossings(time, vectors["clock"], clock_rail) if direction > 0]
    rows = []
    for strobe in rising:
        if strobe < 2e-6 or strobe + 0.52e-6 > time[-1]:
            continue
        before = strobe - 2e-9

        def at(name, moment):
            return measure.interpolate(time, vectors[name], moment)

        first = measure.index_before(time, strobe)
        last = measure.index_before(time, strobe + RESOLVE)
        split = [time[index] for index in range(first, last + 1)
                 if abs(vectors["zp"][index] - vectors["zn"][index]) > 0.5 * rail[index]]
        if not split:
            raise measure.BadInput(f"the latch did not resolve within {RESOLVE * 1e9:.0f} ns of the strobe at"
                                   f" {strobe:.6g} s")
        ends = [moment for moment, direction in measure.crossings(time, vectors["saz"], rail, last) if direction < 0]
        if not ends:
            raise measure.BadInput(f"no end of auto-zero after the strobe at {strobe:.6g} s")
        # OP - ON 202, 102 and 2 ns before auto-zero ends: equal spacing gives the settling time constant
        a, b, c = ((at("op", ends[0] - back) - at("on", ends[0] - back)) for back in (202e-9, 102e-9, 2e-9))
        ratio = (c - b) / (b - a) if b != a else 0.0
        rows.append({
            "tau_ns": -100 / math.log(ratio) if 0 < ratio < 1 else None,
            "strobe": strobe,
            "high": at("q", strobe + 0.3e-6) > 0.5 * at("rail", strobe + 0.3e-6),
            "lp_ln_mv": (at("lp", before) - at("ln", before)) * 1e3,
            "gp_gn_mv": (at("gp", before) - at("gn", before)) * 1e3,
            "sum_mv": (at("sump", before) - at("sumn", before)) * 1e3,
            "op_on_mv": (at("op", before) - at("on", before)) * 1e3,
            "stored_mv": (at("op", ends[0] - 2e-9) - at("on", ends[0] - 2e-9)) * 1e3,
            "decision_ns": (split[0] - strobe) * 1e9,
        })
    if not rows:
        raise measure.BadInput("no strobe after the wake-up")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/fixed_vpk_probe.py")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck")
    write.add_argument("run", type=pathlib.Path, help="an overdrive run folder written by signoff sim")
    write.add_argument("spiceinit", type=pathlib.Path)
    write.add_argument("out", type=pathlib.Path)
    write.add_argument("--above", type=float, required=True, help="VPK above VREF (1 + k_upper), in mV")
    write.add_argument("--offset", help="a source in series with each preamplifier's positive input, e.g. 10m")
    write.add_argument("--periods", type=int, default=PERIODS)
    read = commands.add_parser("measure")
    read.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)

    if args.command == "deck":
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "run.sp").write_text(deck((args.run / "run.sp").read_text(), args.above, args.periods))
        shutil.copy(args.spiceinit, args.out / ".spiceinit")
        cells = (args.run / "cells.spice").read_text()
        if args.offset:
            cells, _ = preamp_offset_probe.probed(cells, args.offset)
        (args.out / "cells.spice").write_text(cells)
        return 0
    try:
        time, vectors = measure.read_raw(args.folder / "fixed.raw", tuple(NODES))
        rows = strobes(time, vectors)
    except measure.BadInput as error:
        print(f"fixed_vpk_probe: {error}", file=sys.stderr)
        return 2
    for row in rows:
        settling = "not exponential" if row["tau_ns"] is None else f"tau {row['tau_ns']:.1f} ns"
        print(f"strobe {row['strobe'] * 1e6:.3f} us: {'high' if row['high'] else 'low'},"
              f" SUMP-SUMN {row['sum_mv']:.3f} mV, LP-LN {row['lp_ln_mv']:.3f} mV, GP-GN {row['gp_gn_mv']:.3f} mV, OP-ON {row['op_on_mv']:.3f} mV,"
              f" stored OP-ON {row['stored_mv']:.3f} mV, latch resolved in {row['decision_ns']:.2f} ns,"
              f" auto-zero settling {settling}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
