"""Figures of the startup, supply and powerdown benches from $SIGNOFF_DIR/BENCH.raw.

Usage: python3 benches/supplies.py startup|supply|powerdown|pdhold
"""

import math
import os
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BadInput, Undecided, crossings, read_raw  # noqa: E402

BENCHES = {
    "startup": ("clock", "up_flag", "down_flag", "logic_rail", "analog_rail", "analog_supply", "logic_supply",
                "powerdown", "count_reset", "count_edges"),
    "supply": ("clock", "logic_rail", "analog_current", "logic_current", "window_start"),
    "powerdown": ("clock", "logic_rail", "powerdown", "down_flag", "analog_current", "logic_current", "window_start"),
    "pdhold": ("clock", "analog_rail", "logic_rail", "logic_supply", "powerdown", "running", "inner_clock"),
}

# the share of its final level that VDDA must hold through the PD-hold run, and VCCD must reach by its end
RAIL_HELD = 0.9

# the supplies below which no flag may be high, with a microvolt for the rounding of the sources' plateaus
ANALOG_LEAST = 3.0
LOGIC_LEAST = 1.6
ROUNDING = 1e-6

# a flag counts as high above half of VCCD on the die, and never below 0.1 V, under any logic threshold
FLAG_FLOOR = 0.1


def where(time, margins):
    """Intervals of time where margins is positive, with linear interpolation at each change of sign."""
    found, start = [], time[0] if margins[0] > 0 else None
    for index in range(1, len(time)):
        before, after = margins[index - 1], margins[index]
        if (before > 0) != (after > 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if after > 0:
                start = moment
            else:
                found.append((start, moment))
                start = None
    if start is not None:
        found.append((start, time[-1]))
    return [(low, high) for low, high in found if high > low]


def union(*sets):
    """The union of interval lists, as sorted disjoint intervals."""
    merged = []
    for low, high in sorted(interval for intervals in sets for interval in intervals):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def intersect(first, second):
    """The intersection of two interval lists."""
    found = []
    for low, high in union(first):
        for other_low, other_high in union(second):
            start, end = max(low, other_low), min(high, other_high)
            if end > start:
                found.append((start, end))
    return union(found)


def complement(intervals, start, end):
    """The parts of start to end that sorted disjoint intervals leave out."""
    edges = [start] + [bound for interval in intervals for bound in interval] + [end]
    return [(low, high) for low, high in zip(edges[::2], edges[1::2]) if high > low]


def length(intervals):
    return sum(high - low for low, high in union(intervals))


def flag_high(time, flag, rail):
    return where(time, [value - max(0.5 * supply, FLAG_FLOOR) for value, supply in zip(flag, rail)])


def count_done(time, vectors, edges):
    """Intervals after the edges-th falling CLK edge since the wake-up count's reset was last released."""
    released = where(time, [value - 0.5 * rail for value, rail in zip(vectors["count_reset"], vectors["analog_rail"])])
    falling = [moment for moment, direction in crossings(time, vectors["clock"], vectors["logic_rail"]) if direction < 0]
    done = []
    for low, high in released:
        counted = [moment for moment in falling if low < moment < high]
        if len(counted) >= edges:
            done.append((counted[edges - 1], high))
    return done


def startup(time, vectors):
    """bad_flag_ns: time with both flags high, or either high while a supply is low or before the count has ended."""
    edges = vectors["count_edges"][0]
    if any(value != edges for value in vectors["count_edges"]) or edges != round(edges) or edges < 1:
        raise BadInput(f"count_edges is {edges:.6g}, not one whole number of edges")
    edges = round(edges)
    up = flag_high(time, vectors["up_flag"], vectors["logic_rail"])
    down = flag_high(time, vectors["down_flag"], vectors["logic_rail"])
    either = union(up, down)
    low = union(where(time, [ANALOG_LEAST - ROUNDING - value for value in vectors["analog_supply"]]),
                where(time, [LOGIC_LEAST - ROUNDING - value for value in vectors["logic_supply"]]))
    done = count_done(time, vectors, edges)
    waiting = complement(done, time[0], time[-1])
    bad = union(intersect(up, down), intersect(either, low), intersect(either, waiting))

    # a block whose flags never rise passes the row trivially, so each stretch with the supplies up and PD low that
    # outlasts the count by four periods must see both flags rise after the count
    rising = [moment for moment, direction in crossings(time, vectors["clock"], vectors["logic_rail"]) if direction > 0]
    if len(rising) < 2:
        raise BadInput("fewer than two rising CLK edges")
    period = statistics.median(later - earlier for earlier, later in zip(rising, rising[1:]))
    stopped = union(low, where(time, [value - 0.5 * rail for value, rail in
                                      zip(vectors["powerdown"], vectors["logic_rail"])]))
    running = [(start, end) for start, end in complement(stopped, time[0], time[-1])
               if end - start > (edges + 4) * period]
    if not running:
        raise Undecided("no stretch with the supplies up and PD low outlasts the wake-up count")
    for start, end in running:
        for name, flag in (("UP", up), ("DOWN", down)):
            if not intersect(intersect(flag, [(start, end)]), done):
                raise Undecided(f"{name} never rose after the wake-up count between {start * 1e6:.4g} us and"
                                f" {end * 1e6:.4g} us")
    return {"bad_flag_ns": length(bad) * 1e9 + 0.0}


def mean_current(time, vectors):
    """Mean of the VDDA and VCCD currents from the window's start to the end of the run, by the trapezoid rule."""
    start = vectors["window_start"][0]
    if not time[0] <= start < time[-1] or time[-1] - start < 1e-9:
        raise BadInput(f"the averaging window starting at {start:.6g} s lies outside the run")
    total = [a + b for a, b in zip(vectors["analog_current"], vectors["logic_current"])]
    points = [(moment, value) for moment, value in zip(time, total) if moment >= start]
    first = next(index for index, moment in enumerate(time) if moment >= start)
    if first > 0 and time[first] > start:
        share = (start - time[first - 1]) / (time[first] - time[first - 1])
        points.insert(0, (start, total[first - 1] + share * (total[first] - total[first - 1])))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def supply(time, vectors):
    return {"mean_ua": mean_current(time, vectors) * 1e6}


def powerdown(time, vectors):
    start = vectors["window_start"][0]
    window = [(start, time[-1])]
    pd_low = where(time, [0.5 * rail - value for value, rail in zip(vectors["powerdown"], vectors["logic_rail"])])
    if intersect(pd_low, window):
        raise Undecided("PD is not high through the averaging window")
    if intersect(flag_high(time, vectors["down_flag"], vectors["logic_rail"]), window):
        raise Undecided("DOWN is high with PD high")
    return {"current_na": mean_current(time, vectors) * 1e9}


def pdhold(time, vectors):
    """run_ns: time with RUN or the block's inner clock CK above half of VDDA, while PD is tied to a rising VCCD."""
    analog = vectors["analog_rail"]
    logic = vectors["logic_supply"]
    ramp = [moment for moment, value in zip(time, logic) if value > 1e-3]
    if not ramp:
        raise BadInput("VCCD never rises")
    ramp_start = ramp[0]
    final = max(analog)
    if min(value for moment, value in zip(time, analog) if moment >= ramp_start) < RAIL_HELD * final:
        raise BadInput("VDDA is not up while VCCD rises")
    if logic[-1] < RAIL_HELD * max(logic):
        raise BadInput("VCCD does not reach its level by the end of the run")
    released = where(time, [0.5 * supply - value for value, supply in zip(vectors["powerdown"], logic)])
    if released:
        raise BadInput(f"PD is below half of VCCD from {released[0][0] * 1e6:.4g} us")
    # judged from the moment VDDA is up, because below that half of VDDA is no logic level
    up = next(moment for moment, value in zip(time, analog) if value >= RAIL_HELD * final)
    judged = [(up, time[-1])]
    running = where(time, [value - 0.5 * rail for value, rail in zip(vectors["running"], analog)])
    ticking = where(time, [value - 0.5 * rail for value, rail in zip(vectors["inner_clock"], analog)])
    edges = [moment for moment, direction in crossings(time, vectors["inner_clock"], analog)
             if direction > 0 and moment >= up]
    return {"run_ns": length(intersect(union(running, ticking), judged)) * 1e9 + 0.0, "ck_edges": float(len(edges))}


def measure(bench, folder):
    time, vectors = read_raw(pathlib.Path(folder) / f"{bench}.raw", BENCHES[bench])
    return {"startup": startup, "supply": supply, "powerdown": powerdown, "pdhold": pdhold}[bench](time, vectors)


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures = measure(bench, os.environ.get("SIGNOFF_DIR", "."))
    except BadInput as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    except Undecided as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
