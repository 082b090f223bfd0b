"""The figure each support cell of the window sets, at tt, on its schematic and on its extracted netlist.

    PYTHONPATH=. .venv/bin/python tests/cases/support_figures.py RUN SPICEINIT [--out build/support_figures]

RUN is a tt run folder that signoff sim wrote (its run.sp gives the models, corner and options), SPICEINIT the
.spiceinit beside it. Each cell runs alone with ngspice in its own folder under --out, and the table compares the
two netlists. A cell is added as an entry of BENCHES with its deck, figures and checks.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import bias_probe  # noqa: E402
from abelock.sizing import window  # noqa: E402

VDDA = 3.3
VCCD = 1.8
TEMPERATURE = 27
PERIOD = 1e-6
VIEWS = {"schematic": "build/netlist/{cell}.spice", "extracted": "build/extracted/{cell}.spice"}
LIMIT = 5.0

CLOCK = """* clock cell alone: latch-phase time-out, preamplifier reset and auto-zero
{header}
.include "{netlist}"
Vvdda vdda 0 {vdda}
Vvccd vccd 0 {vccd}
Vclk clk 0 PULSE(0 {vccd} {half} 1n 1n {high} {period})
Vpd pd 0 0
Iref vdda tn {reference}
Xref tn tn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={reference_w} L={reference_l}
Xdut clk pd run stop ck tn 0 0 0 0 latch latchb phase saz sazb baz bazb bcm bcmb prst prstb vdda vccd 0 clock
.tran 0.1n {stop} 0 1n
.control
set num_threads=1
run
meas tran timeout trig v(ck) val={mid} td={start} rise=1 targ v(latchb) val={mid} td={start} rise=1
meas tran reset trig v(prst) val={mid} td={start} rise=1 targ v(prst) val={mid} td={start} fall=1
meas tran autozero trig v(saz) val={mid} td={start} rise=1 targ v(saz) val={mid} td={start} fall=1
meas tran latch_end when v(latchb)={mid} td={start} rise=1
meas tran reset_end when v(prst)={mid} td={start} fall=1
meas tran ck_fall when v(ck)={mid} td={start} fall=1
.endc
.end
"""

FLAGS = """* flags cell alone: down-shifter delay of UP
{header}
.include "{netlist}"
Vvdda vdda 0 {vdda}
Vvccd vccd 0 {vccd}
Vwake wake_rn 0 PWL(0 0 {half} 0 {wake} {vdda})
Vck ck 0 PULSE(0 {vdda} {period} 1n 1n {high} {period} {pulses})
Vqu q_upper 0 PWL(0 0 {rise} 0 {risen} {vdda})
Vqbu qb_upper 0 0
Vql q_lower 0 {vdda}
Vqbl qb_lower 0 0
Xdut ck wake_rn q_upper qb_upper q_lower qb_lower up down vdda vccd 0 flags
Cup up 0 10f
Cdown down 0 10f
.tran 0.1n {stop} 0 1n
.control
set num_threads=1
run
meas tran idle find v(up) at={before}
meas tran delay trig v(q_upper) val={mid} rise=1 targ v(up) val={vccd_mid} td={before} rise=1
.endc
.end
"""

BIAS = """* bias cell alone: tail currents after a VDDA ramp, and the VDDA_OK thresholds up and down
{header}
.include "{netlist}"
Vvdda vdda 0 PWL(0 0 {ramp} {vdda} {top_end} {vdda} {stop} {vdda_floor})
Vrun run 0 PWL(0 0 {ramp} {vdda} {top_end} {vdda} {stop} {vdda_floor})
Vstop stop 0 0
Vtail tail 0 1.0
Vupper tail tail_upper 0
Vlower tail tail_lower 0
Bhalf half 0 V=v(vdda)/2
Xdut run stop tn tail_upper tail_lower bias_good vdda_ok wake_rn vdda 0 bias
.tran 10n {stop} 0 {step}
.control
set num_threads=1
run
meas tran tail_upper find i(Vupper) at={top_end}
meas tran tail_lower find i(Vlower) at={top_end}
meas tran upper_before find i(Vupper) at={top_mid}
meas tran lower_before find i(Vlower) at={top_mid}
meas tran ok_top find v(vdda_ok) at={top_end}
meas tran ok_rise find v(vdda) when v(vdda_ok)=v(half) rise=last
meas tran ok_fall find v(vdda) when v(vdda_ok)=v(half) td={top_end} fall=1
.endc
.end
"""

UNITS = {"ns": (1e9, 1), "uA": (1e6, 3), "V": (1.0, 3)}


@dataclasses.dataclass
class Figure:
    name: str
    measure: str
    hand: float | None = None
    unit: str = "ns"


def timer(side):
    """The record's time of one timer, with the simulated reference."""
    return window.timer_time(side, window.SIMULATED_REFERENCE)


def level(read_units):
    """The record's VDDA level with this many read devices in parallel."""
    return sum(window.level_parts(window.SIZES, read_units))


def numbers(**values):
    return {name: f"{value:.6g}" for name, value in values.items()}


def clock_deck(header, netlist):
    s = window.SIZES
    return CLOCK.format(header=header, netlist=netlist, **numbers(
        vdda=VDDA, vccd=VCCD, mid=VDDA / 2, period=PERIOD, half=PERIOD / 2, high=PERIOD / 2 - 1e-9,
        start=1.25 * PERIOD, stop=2.5 * PERIOD, reference=window.SIMULATED_REFERENCE, reference_w=s["bias_n_w"],
        reference_l=s["bias_n_l"]))


def flags_deck(header, netlist):
    # the count opens the flags on its fourth falling CK edge, so the fifth pulse leaves one period of margin
    pulses = window.SIZES["wake_count"] + 1
    rise = (pulses + 1.2) * PERIOD
    return FLAGS.format(header=header, netlist=netlist, **numbers(
        vdda=VDDA, vccd=VCCD, mid=VDDA / 2, vccd_mid=VCCD / 2, period=PERIOD, half=PERIOD / 2, wake=PERIOD / 2 + 1e-9,
        high=PERIOD / 2 - 1e-9, pulses=pulses, rise=rise, risen=rise + 1e-9, before=rise - 0.1 * PERIOD,
        stop=rise + 0.5 * PERIOD))


def bias_deck(header, netlist):
    # VDDA_OK can pulse while the beta multiplier starts, near 1.1 V, so the ramp down ends at half of VDDA and the
    # rise taken is the last one
    ramp = 200e-6
    hold = 20e-6
    return BIAS.format(header=header, netlist=netlist, **numbers(
        vdda=VDDA, vdda_floor=VDDA / 2, ramp=ramp, top_mid=ramp + hold / 2, top_end=ramp + hold,
        stop=ramp + hold + ramp / 2, step=ramp / 1000))


def bias_check(values):
    for tail in ("upper", "lower"):
        late, early = values[f"tail_{tail}"], values[f"{tail}_before"]
        if abs(late - early) > 1e-3 * abs(late):
            raise ValueError(f"TAIL_{tail.upper()} still moves at the top of the ramp ({early:.4g} A, then"
                             f" {late:.4g} A)")
    if values["ok_top"] < VDDA / 2:
        raise ValueError(f"VDDA_OK is low ({values['ok_top']:.3f} V) at the top of the ramp")
    if values["ok_fall"] >= values["ok_rise"]:
        raise ValueError(f"VDDA_OK falls at {values['ok_fall']:.3f} V, not below its rise at"
                         f" {values['ok_rise']:.3f} V")


def clock_check(values):
    for end in ("latch_end", "reset_end"):
        if values[end] >= values["ck_fall"]:
            raise ValueError(f"{end} came with the fall of CK, not from its timer")


def flags_check(values):
    if values["idle"] > VCCD / 2:
        raise ValueError(f"UP is already high ({values['idle']:.3f} V) before Q_UPPER rises")


@dataclasses.dataclass
class Bench:
    deck: object
    figures: list
    extra: tuple = ()
    check: object = None

    def measures(self):
        return {figure.measure for figure in self.figures} | set(self.extra)


BENCHES = {
    "bias": Bench(bias_deck, [
        Figure("bias.tail_upper_ua", "tail_upper", window.SIZES["tail_ratio"] * window.SIZES["bias_current"], "uA"),
        Figure("bias.tail_lower_ua", "tail_lower", window.SIZES["tail_ratio"] * window.SIZES["bias_current"], "uA"),
        Figure("bias.ok_rise_v", "ok_rise", level(1), "V"),
        Figure("bias.ok_fall_v", "ok_fall", level(2), "V")],
        ("upper_before", "lower_before", "ok_top"), bias_check),
    # the hand auto-zero leaves out the gates between the time-out and SAZ, about 1 ns
    "clock": Bench(clock_deck, [
        Figure("clock.timeout_ns", "timeout", timer(window.SIZES["timeout_cap"])),
        Figure("clock.reset_ns", "reset", timer(window.SIZES["reset_cap"])),
        Figure("clock.autozero_ns", "autozero", PERIOD / 2 - timer(window.SIZES["timeout_cap"]))],
        ("latch_end", "reset_end", "ck_fall"), clock_check),
    "flags": Bench(flags_deck, [Figure("flags.up_delay_ns", "delay")], ("idle",), flags_check),
}

MEASURE = re.compile(r"^(\w+)\s*=\s*(.*)$")


def parse(text, names):
    """The measures named, from ngspice's output; any missing, repeated or unreadable one is an error."""
    values = {}
    for line in text.splitlines():
        found = MEASURE.match(line.strip())
        if not found or found.group(1).lower() not in names:
            continue
        name = found.group(1).lower()
        fields = found.group(2).split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise ValueError(f"unparsed measure line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"unparsed measure line: {line.strip()!r}")
        if name in values:
            raise ValueError(f"measure {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing measure: {', '.join(missing)}")
    return values


def difference(schematic, extracted):
    """(extracted - schematic) / schematic in %."""
    return (extracted - schematic) / schematic * 100


def corner(header):
    """Refuse a header that is not tt at the supplies and temperature of this table."""
    lines = set(header.splitlines())
    wanted = [f".temp {TEMPERATURE}", f".param vdd={VDDA:g}", f".param vccd={VCCD:g}"]
    if not any(line.endswith("/corners/tt.spice") for line in lines) or any(line not in lines for line in wanted):
        raise ValueError("the run deck is not tt at 27 C, VDDA 3.3 V and VCCD 1.8 V")


def run(folder):
    """ngspice in the folder, one thread; its output and CPU seconds."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / "run.log").read_text(), usage.ru_utime + usage.ru_stime


def table(rows):
    """Lines of the comparison; rows are (figure, unit, hand, schematic, extracted) in SI units."""
    lines = [f"{'figure':20} {'unit':>4} {'hand':>8} {'schematic':>10} {'extracted':>10} {'difference %':>13}"]
    for name, unit, hand, schematic, extracted in rows:
        scale, digits = UNITS[unit]
        change = difference(schematic, extracted)
        estimate = f"{hand * scale:8.{digits}f}" if hand is not None else f"{'none':>8}"
        mark = f"  beyond {LIMIT:g} %" if abs(change) > LIMIT else ""
        lines.append(f"{name:20} {unit:>4} {estimate} {schematic * scale:10.{digits + 1}f}"
                     f" {extracted * scale:10.{digits + 1}f} {change:+13.2f}{mark}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/support_figures.py")
    parser.add_argument("run", type=pathlib.Path, help="a tt run folder written by signoff sim (run.sp)")
    parser.add_argument("spiceinit", type=pathlib.Path, help="the .spiceinit that signoff wrote for the run")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "support_figures")
    parser.add_argument("--cells", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    args = parser.parse_args(argv)

    header = bias_probe.header((args.run / "run.sp").read_text())
    corner(header)

    jobs = {}
    for cell in args.cells:
        for view, pattern in VIEWS.items():
            netlist = ROOT / pattern.format(cell=cell)
            if not netlist.exists():
                raise SystemExit(f"no {view} netlist of {cell}: {netlist}")
            folder = args.out / f"{cell}_{view}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(args.spiceinit, folder / ".spiceinit")
            (folder / "run.sp").write_text(BENCHES[cell].deck(header, netlist))
            jobs[cell, view] = folder

    # three runs at a time, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(zip(jobs, pool.map(run, jobs.values())))

    failures = []
    values = {}
    for (cell, view), (status, output, seconds) in results.items():
        print(f"{cell} {view}: {seconds:.2f} s CPU, {jobs[cell, view] / 'run.log'}")
        bench = BENCHES[cell]
        try:
            if status != 0:
                raise ValueError(f"ngspice exit status {status}")
            values[cell, view] = parse(output, bench.measures())
            bench.check(values[cell, view])
        except ValueError as error:
            failures.append(f"{cell} {view}: {error}")
    if failures:
        raise SystemExit("\n".join(failures))

    rows = [(figure.name, figure.unit, figure.hand, values[cell, "schematic"][figure.measure],
             values[cell, "extracted"][figure.measure]) for cell in args.cells for figure in BENCHES[cell].figures]
    print("\n".join(table(rows)))


if __name__ == "__main__":
    main()
