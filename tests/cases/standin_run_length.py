"""Periods and CPU of one bench on the stand-in: the run with both trip points at the far end of their ramps, and
the median of 20 runs with offsets drawn uniformly within 3 mV (seed 20240611).

    .venv/bin/python tests/cases/standin_run_length.py overdrive
"""

import pathlib
import random
import resource
import statistics
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import test_benches  # noqa: E402


def run(bench, upper, lower):
    """Periods to the end of the run and the CPU seconds of ngspice and the post script."""
    folder = pathlib.Path(tempfile.mkdtemp())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, status, messages = test_benches.run_bench(folder, bench, offset_upper=upper, offset_lower=lower)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise SystemExit(f"{bench} at {upper * 1e3:.3f} and {lower * 1e3:.3f} mV failed: {messages}")
    time, _ = test_benches.measure.read_raw(folder / f"{bench}.raw")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time[-1] * 1e6, seconds


def main(argv):
    bench = argv[0]
    draw = random.Random(20240611)
    cases = [(draw.uniform(-3e-3, 3e-3), draw.uniform(-3e-3, 3e-3)) for _ in range(20)]
    runs = [run(bench, upper, lower) for upper, lower in cases]
    far, far_cpu = run(bench, 0.999e-3, -0.999e-3)
    print(f"{bench}: typical {statistics.median(p for p, _ in runs):.1f} periods,"
          f" {statistics.median(c for _, c in runs):.2f} s; longest {far:.1f} periods, {far_cpu:.2f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
