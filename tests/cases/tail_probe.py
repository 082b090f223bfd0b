"""The preamplifier tails at the strobe and just before SAZ falls, with chosen support cells extracted (W8).

The deck keeps the header of an overdrive run folder that signoff wrote (models, corner, options), and runs the window
schematic with the named cells taken from build/extracted (as tests/cases/window_probe.py does) at 1 MHz, VPK 20 mV
above the upper trip point. A 0 V source sits in each tail net between the bias cell and the comparator pair. The
measurement gives, for the last whole period, each tail's mean over the 20 ns before the strobe and over the 20 ns
before SAZ falls, and their difference relative to the strobe's:

    python tests/cases/tail_probe.py deck RUN OUT --extracted bias clock
    (cd OUT && ngspice -b run.sp)
    python tests/cases/tail_probe.py measure OUT
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import fixed_vpk_probe  # noqa: E402
import measure  # noqa: E402
import window_probe  # noqa: E402

PERIODS = 8
SPAN = 20e-9
SIDES = ("upper", "lower")
NODES = {"clock": "v(clk) - v(vss)", "autozero": "v(xdut.saz) - v(vss)", "analog_rail": "v(vdda) - v(vss)",
         "tail_upper": "i(v.xdut.vprobe_tail_upper)", "tail_lower": "i(v.xdut.vprobe_tail_lower)"}


def with_ammeters(text):
    """The window subcircuit with a 0 V source in each tail net, the comparator pair on the source's positive side,
    so that each source's current is the tail that the pair draws."""
    lines, inside, moved = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt window "):
            inside = True
            lines.append(line)
            lines += [f"Vprobe_tail_{side} tail_{side}_probe tail_{side} 0" for side in SIDES]
            continue
        if inside and line.lower().startswith(".ends"):
            inside = False
        if inside and words and words[0].upper().startswith("X") and words[-1] == "comparator_pair":
            words = [f"{word}_probe" if word in ("tail_upper", "tail_lower") else word for word in words]
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if moved != 1:
        raise ValueError(f"found {moved} comparator pairs in the window subcircuit, not one")
    return "\n".join(lines) + "\n"


def deck(run, out, extracted=(), periods=PERIODS):
    run, out = pathlib.Path(run), pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(with_ammeters(window_probe.netlist(extracted)))
    saved = "v(clk) v(vss) v(xdut.saz) v(vdda) i(v.xdut.vprobe_tail_upper) i(v.xdut.vprobe_tail_lower)"
    lets = "\n".join(f"let {name} = {value}" for name, value in NODES.items())
    text = fixed_vpk_probe.deck((run / "run.sp").read_text(), 20, periods)
    start = text.index("save ")
    end = text.index("write fixed.raw")
    text = text[:start] + f"save {saved}\nrun\nset filetype=binary\n{lets}\nsettype notype tail_upper tail_lower\n" \
        + text[end:].replace(text[end:].splitlines()[0], f"write tail.raw {' '.join(NODES)}")
    # the means span 20 ns, so the step is held to 2 ns where the fixed-VPK deck allows 20 ns
    tran = next(line for line in text.splitlines() if line.startswith(".tran "))
    if not tran.endswith(" 20n"):
        raise ValueError(f"the fixed-VPK deck's {tran!r} no longer ends in a 20 ns step")
    text = text.replace(tran, tran[:-len("20n")] + "2n")
    (out / "run.sp").write_text(text)


def mean(time, values, start, end):
    """Mean of a piecewise-linear waveform over start to end, by the trapezoid rule."""
    points = [(start, measure.interpolate(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, measure.interpolate(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def tails(time, vectors):
    """Each tail's mean before the last whole period's strobe and before SAZ falls after it, in A."""
    rail = [max(vectors["clock"])] * len(time)
    rising = [moment for moment, direction in measure.crossings(time, vectors["clock"], rail) if direction > 0]
    saz_falls = [moment for moment, direction in measure.crossings(time, vectors["autozero"], vectors["analog_rail"])
                 if direction < 0]
    pairs = [(strobe, min(fall for fall in saz_falls if fall > strobe)) for strobe in rising
             if any(fall > strobe for fall in saz_falls)]
    if not pairs:
        raise measure.BadInput("no strobe is followed by a fall of SAZ")
    strobe, fall = pairs[-1]
    if strobe < 2 * SPAN or fall - strobe < 2 * SPAN:
        raise measure.BadInput("the strobe and the fall of SAZ lie too close together")
    found = {}
    for side in SIDES:
        at_strobe = mean(time, vectors[f"tail_{side}"], strobe - SPAN, strobe)
        at_fall = mean(time, vectors[f"tail_{side}"], fall - SPAN, fall)
        if at_strobe <= 0:
            raise measure.BadInput(f"the {side} tail carries {at_strobe:.3g} A at the strobe")
        found[side] = (at_strobe, at_fall)
    return strobe, fall, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/tail_probe.py")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("deck")
    make.add_argument("run", type=pathlib.Path)
    make.add_argument("out", type=pathlib.Path)
    make.add_argument("--extracted", nargs="*", default=[])
    read = commands.add_parser("measure")
    read.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    if args.command == "deck":
        deck(args.run, args.out, args.extracted)
        return 0
    time, vectors = measure.read_raw(args.out / "tail.raw", tuple(NODES))
    strobe, fall, found = tails(time, vectors)
    print(f"strobe at {strobe * 1e6:.4f} us, SAZ falls at {fall * 1e6:.4f} us")
    for side, (at_strobe, at_fall) in found.items():
        print(f"{side}: {at_strobe * 1e6:.4f} uA at the strobe, {at_fall * 1e6:.4f} uA before SAZ falls,"
              f" {(at_fall / at_strobe - 1) * 100:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
