"""Copy a signoff run folder of the window with a voltage source in series with each preamplifier's positive input.

The copy is a probe of how much of a preamplifier offset auto-zero leaves at VPK: run ngspice on it, measure it
with benches/measure.py and compare the trip points with those of the unchanged run.
"""

import argparse
import pathlib
import re
import shutil

GATE = re.compile(r"^(XMPREAMP_A\d+ \S+) SUMP ")


def probed(cells, offset):
    """cells.spice with SUMP_PROBE on the positive input devices and a source from it to SUMP in each comparator."""
    lines, inside, moved = [], None, 0
    for line in cells.splitlines():
        if line.startswith(".subckt comparator_upper ") or line.startswith(".subckt comparator_lower "):
            inside = line.split()[1]
            lines.append(line)
            lines.append(f"VPROBE SUMP_PROBE SUMP {offset}")
            continue
        if line.startswith(".ends"):
            inside = None
        if inside:
            line, count = GATE.subn(r"\1 SUMP_PROBE ", line)
            moved += count
        lines.append(line)
    if moved == 0:
        raise ValueError("no preamplifier input device was found in a comparator")
    return "\n".join(lines) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/preamp_offset_probe.py")
    parser.add_argument("run", type=pathlib.Path, help="a run folder written by signoff sim (run.sp, cells.spice)")
    parser.add_argument("spiceinit", type=pathlib.Path, help="the .spiceinit that signoff wrote for the run")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--offset", default="10m")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "run.sp", args.out / "run.sp")
    shutil.copy(args.spiceinit, args.out / ".spiceinit")
    text, moved = probed((args.run / "cells.spice").read_text(), args.offset)
    (args.out / "cells.spice").write_text(text)
    print(f"{args.out}: {args.offset} V in series with {moved} preamplifier input devices")


if __name__ == "__main__":
    main()
