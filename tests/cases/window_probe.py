"""Decks of the window with chosen cells extracted, to find where the extracted block's offset and delay come from.

The deck keeps the header of an offset or overdrive run folder that signoff wrote (models, corner, options). VPK
steps between VREF (1 + k) of the upper comparator plus and minus a given offset on alternate periods at 1 MHz. The
window is the schematic with the named cells replaced by their extracted netlists from build/extracted (signoff
extract), or the whole extracted window of the run folder. The measurement prints, for the last strobe, the edges
of the auto-zero and bottom-plate phases after the falling CLK edge before it, the strobe's path to the flags, the
differences that each comparator holds just before it, and the last two decisions:

    python tests/cases/window_probe.py deck RUN OUT --extracted comparator_pair clock --above 2
    python tests/cases/window_probe.py deck RUN OUT --whole --above 2
    (cd OUT && ngspice -b run.sp)
    python tests/cases/window_probe.py measure OUT
    python tests/cases/window_probe.py netlist CELLS.spice --extracted bias clock
"""

import argparse
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))

import fixed_vpk_probe  # noqa: E402

PERIODS = 12
INNER = ("sump", "sumn", "op", "on", "lp", "ln", "gp", "gn")
# the strobe's path from the block's clock to the flags, by window nets
CHAIN = ("ck", "latchb", "latch", "set_upper", "reset_upper", "q_upper", "qb_upper", "q_lower", "qb_lower")
PHASES = ("saz", "sazb", "baz", "bazb", "bcm", "bcmb", "prst")
SUMS = {side: f"xdut.xx3.xx{index}" for index, side in ((1, "upper"), (2, "lower"))}

# the fixed-VPK probe's deck, with VPK stepping across the upper trip point on alternate periods
FIXED = "Vpk vpk vss {{1.65*(1 + k_upper) + {above}m}}"
STEPPING = ("Vpk vpk vss PULSE({{1.65*(1 + k_upper) + {above}m}} {{1.65*(1 + k_upper) - {above}m}} {{0.6/fclk}}"
            " 1n 1n {{1/fclk - 1n}} {{2/fclk}})")
if FIXED not in fixed_vpk_probe.SOURCES:
    raise ImportError("the fixed-VPK probe's deck no longer holds its VPK source")
SOURCES = fixed_vpk_probe.SOURCES.replace(FIXED, STEPPING)


def subcircuits(text):
    """Subcircuit texts by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def netlist(extracted):
    """The window schematic with the named cells taken from build/extracted."""
    text = (ROOT / "build/netlist/window.spice").read_text()
    for name in extracted:
        path = ROOT / "build/extracted" / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not extracted (signoff extract signoff/window.toml {name})")
        drawn = subcircuits(path.read_text())
        if name not in drawn:
            raise ValueError(f"{path} holds no subcircuit {name}")
        schematic = subcircuits(text)
        text = text.replace(schematic[name], drawn[name] + "\n")
    return text


def deck(run, out, extracted=(), whole=False, above=0.0, periods=PERIODS):
    run, out = pathlib.Path(run), pathlib.Path(out)
    lines = (run / "run.sp").read_text().splitlines()
    header = []
    for line in lines:
        if line.startswith(".param overdrive") or line.startswith(".param wake"):
            break
        if line.startswith(".include cells.spice"):
            continue
        header.append(line)
    out.mkdir(parents=True, exist_ok=True)
    if whole or "window" in extracted:
        if whole:
            shutil.copy(run / "cells.spice", out / "cells.spice")
        else:
            (out / "cells.spice").write_text(netlist(extracted))
        prefixes = {side: f"xdut.xx3_xx{index}_" for index, side in ((1, "upper"), (2, "lower"))}
    else:
        (out / "cells.spice").write_text(netlist(extracted))
        # an extracted pair is flat inside its instance
        joint = "_" if "comparator_pair" in extracted else "."
        prefixes = {side: f"{prefix}{joint}" for side, prefix in SUMS.items()}
    sums = {f"{node}_{side}": f"{prefix}{node}" for side, prefix in prefixes.items() for node in INNER}
    nodes = {"clock": "clk", "up_flag": "up", "down_flag": "down"} | {net: f"xdut.{net}" for net in CHAIN} | {phase: f"xdut.{phase}" for phase in PHASES} | sums
    header.append(".include cells.spice")
    body = SOURCES.format(above=above, periods=periods,
                          saved=" ".join(f"v({net})" for net in nodes.values()) + " v(vss)",
                          lets="\n".join(f"let {name} = v({net}) - v(vss)" for name, net in nodes.items()),
                          names=" ".join(nodes))
    (out / "run.sp").write_text("\n".join(header + [body]))
    (out / "nets.txt").write_text("\n".join(nodes) + "\n")


def crossing(times, values, level, start, falling):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            span = values[index] - values[index - 1]
            return times[index - 1] + (level - values[index - 1]) * (times[index] - times[index - 1]) / span
    return None


def measure_run(out):
    out = pathlib.Path(out)
    names = tuple((out / "nets.txt").read_text().split())
    times, waves = measure.read_raw(out / "fixed.raw", names)
    period = 1e-6
    fall = round((times[-1] - period) / period) * period
    strobe = fall + 0.5 * period
    lines = [f"falling CLK edge at {fall * 1e6:.3f} us, strobe at {strobe * 1e6:.3f} us"]
    for phase in PHASES:
        values = waves[phase]
        half = max(values) / 2
        edges = [moment for moment in (crossing(times, values, half, fall - 5e-9, True),
                                       crossing(times, values, half, fall - 5e-9, False)) if moment is not None]
        first = min(edges) if edges else float("nan")
        lines.append(f"{phase}: first half-swing crossing {(first - fall) * 1e9:.3f} ns after the falling edge")
    for net in ("clock",) + CHAIN + ("up_flag", "down_flag"):
        values = waves[net]
        half = (max(values) + min(values)) / 2
        edges = [moment for moment in (crossing(times, values, half, strobe - 5e-9, True),
                                       crossing(times, values, half, strobe - 5e-9, False)) if moment is not None]
        first = min(edges) if edges else float("nan")
        lines.append(f"{net}: first crossing of mid-swing {(first - strobe) * 1e9:.3f} ns after the strobe")
    index = max(i for i, moment in enumerate(times) if moment <= strobe - 2e-9)
    for side in ("upper", "lower"):
        positive, negative = waves[f"sump_{side}"][index], waves[f"sumn_{side}"][index]
        lines.append(f"{side}: SUMP - SUMN before the strobe {(positive - negative) * 1e3:+.3f} mV"
                     f" (SUMP {positive:.4f} V, SUMN {negative:.4f} V)")
        for first, second in (("op", "on"), ("lp", "ln"), ("gp", "gn")):
            difference = waves[f"{first}_{side}"][index] - waves[f"{second}_{side}"][index]
            lines.append(f"{side}: {first.upper()} - {second.upper()} before the strobe {difference * 1e3:+.3f} mV")
        reads = []
        for moment in (strobe - period, strobe):
            after = max(i for i, time in enumerate(times) if time <= moment + 100e-9)
            reads.append(f"{waves[f'q_{side}'][after]:.2f} V")
        lines.append(f"{side}: Q after the last two strobes (VPK above, then below the trip point) {', '.join(reads)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/window_probe.py")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("deck")
    make.add_argument("run", type=pathlib.Path)
    make.add_argument("out", type=pathlib.Path)
    make.add_argument("--extracted", nargs="*", default=[])
    make.add_argument("--whole", action="store_true")
    make.add_argument("--above", type=float, default=0.0, help="mV above the upper trip point")
    read = commands.add_parser("measure")
    read.add_argument("out", type=pathlib.Path)
    cells = commands.add_parser("netlist", help="write the window schematic with the named cells extracted")
    cells.add_argument("out", type=pathlib.Path)
    cells.add_argument("--extracted", nargs="*", default=[])
    args = parser.parse_args(argv)
    if args.command == "deck":
        deck(args.run, args.out, args.extracted, args.whole, args.above)
    elif args.command == "netlist":
        args.out.write_text(netlist(args.extracted))
    else:
        print(measure_run(args.out))


if __name__ == "__main__":
    main()
