"""Figures of the window benches from the waveforms that each deck writes to $SIGNOFF_DIR/BENCH.raw.

Usage: python3 benches/measure.py thresholds|offset|overdrive
"""

import array
import bisect
import math
import os
import pathlib
import sys

VECTORS = ("clock", "peak", "up_flag", "down_flag", "logic_rail", "reference", "upper_nominal", "lower_nominal",
           "marker")

# SAZ and its rail, written by every deck and read for the overdrive bench
AUTOZERO_VECTORS = ("autozero", "analog_rail")

# marker codes of the search
ROLES = {1: ("upper", "bisection"), 2: ("upper", "ramp"), 3: ("upper", "overdrive"), 7: ("upper", "return"),
         9: ("upper", "away"),
         4: ("lower", "bisection"), 5: ("lower", "ramp"), 6: ("lower", "overdrive"), 8: ("lower", "return"),
         10: ("lower", "away")}

# outward direction and flag of each comparator
COMPARATORS = {"upper": (1, "down"), "lower": (-1, "up")}

LEVELS_MV = (1, 2, 5, 10, 50)

# widest pair of ramp samples that may enclose a trip point
BRACKET_V = 0.1e-3

# how far an applied overdrive may lie from its level
LEVEL_TOLERANCE_V = 0.01e-3

BENCHES = ("thresholds", "offset", "overdrive")


class BadInput(Exception):
    """The waveforms are missing, garbled or not those of the bench."""


class Undecided(Exception):
    """The search did not settle a figure."""


def read_raw(path, names=VECTORS):
    """Return the time scale and the named vectors of an ngspice binary raw file."""
    path = pathlib.Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from error

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise BadInput(f"{path}: no binary section")
    fields = {}
    variables = []
    listing = False
    for line in content[:marker].decode("ascii", errors="replace").splitlines():
        parts = line.split()
        if listing and len(parts) >= 2 and parts[0].isdigit():
            variables.append(parts[1])
            continue
        listing = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise BadInput(f"{path}: header lacks the variable or point count") from error
    if fields.get("Flags") != "real":
        raise BadInput(f"{path}: not a real-valued plot")
    if count != len(variables) or count < 2 or points < 2 or variables[0] != "time":
        raise BadInput(f"{path}: header lists {len(variables)} of {count} variables")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BadInput(f"{path}: {len(body)} bytes of data where {8 * count * points} were expected")
    data = array.array("d")
    data.frombytes(body)
    if sys.byteorder != "little":
        data.byteswap()
    if not all(math.isfinite(value) for value in data):
        raise BadInput(f"{path}: data holds nan or inf")

    columns = {name: data[index::count] for index, name in enumerate(variables)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise BadInput(f"{path}: no vector {', '.join(missing)}")
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BadInput(f"{path}: time does not increase")
    return time, {name: columns[name] for name in names}


def index_before(time, moment):
    """Index of the last sample at or before moment."""
    if not time[0] <= moment <= time[-1]:
        raise BadInput(f"{moment:.6g} s is outside the simulated time")
    return min(bisect.bisect_right(time, moment) - 1, len(time) - 2)


def interpolate(time, values, moment):
    """Linear interpolation of values at one moment inside the time scale."""
    low = index_before(time, moment)
    share = (moment - time[low]) / (time[low + 1] - time[low])
    return values[low] + share * (values[low + 1] - values[low])


def crossings(time, values, rail, first=0, last=None):
    """Moments where values cross half of rail between two sample indices, each with +1 rising or -1 falling."""
    last = len(time) - 1 if last is None else last
    found = []
    previous = values[first] - 0.5 * rail[first]
    for index in range(first + 1, last + 1):
        present = values[index] - 0.5 * rail[index]
        if (previous < 0) != (present < 0):
            share = previous / (previous - present)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((moment, 1 if present >= 0 else -1))
        previous = present
    return found


def reads(time, vectors):
    """Every read of the search: its comparator and phase, the strobe and sampling instants, VPK and both flags."""
    marker = vectors["marker"]
    rail = vectors["logic_rail"]
    edges = crossings(time, vectors["clock"], rail)
    rising = [moment for moment, direction in edges if direction > 0]
    falling = [moment for moment, direction in edges if direction < 0]

    found = []
    index = 0
    while index < len(time):
        if marker[index] <= 1e-6:
            index += 1
            continue
        start = index
        while index < len(time) and marker[index] > 1e-6:
            index += 1
        peak = max(marker[start:index])
        code = round(peak)
        if code not in ROLES or abs(peak - code) > 1e-3:
            raise BadInput(f"marker {peak:.6g} at {time[start]:.6g} s is no read of the search")

        moment = time[start]
        strobe = rising[bisect.bisect_left(rising, moment) - 1] if rising and rising[0] < moment else None
        if strobe is None:
            raise BadInput(f"no rising CLK edge before the read at {moment:.6g} s")
        sample = falling[bisect.bisect_left(falling, strobe) - 1] if falling and falling[0] < strobe else None
        if sample is None:
            raise BadInput(f"no falling CLK edge before the strobe at {strobe:.6g} s")

        half = 0.5 * interpolate(time, rail, moment)
        comparator, phase = ROLES[code]
        found.append({
            "comparator": comparator,
            "phase": phase,
            "time": moment,
            "strobe": strobe,
            "vpk": interpolate(time, vectors["peak"], sample),
            "up": interpolate(time, vectors["up_flag"], moment) > half,
            "down": interpolate(time, vectors["down_flag"], moment) > half,
        })
    return found


def trip_point(ramp, comparator):
    """Middle of the two ramp samples where the comparator's flag first rises."""
    direction, flag = COMPARATORS[comparator]
    if not ramp:
        raise Undecided(f"{comparator}: no ramp")
    if ramp[0][flag]:
        raise Undecided(f"{comparator}: flag already high at the start of the ramp")
    for before, after in zip(ramp, ramp[1:]):
        if after[flag]:
            width = direction * (after["vpk"] - before["vpk"])
            if not 0 < width <= BRACKET_V:
                raise Undecided(f"{comparator}: the flag rose across {width * 1e3:.4g} mV")
            return 0.5 * (before["vpk"] + after["vpk"])
    raise Undecided(f"{comparator}: flag never rose during the ramp")


def return_point(ramp, back, comparator):
    """Middle of the last high and the first low sample of the return ramp, which starts at the ramp's first high."""
    direction, flag = COMPARATORS[comparator]
    high = next((read for read in ramp if read[flag]), None)
    if high is None or not back:
        raise Undecided(f"{comparator}: no return ramp")
    for read in back:
        if not read[flag]:
            width = direction * (high["vpk"] - read["vpk"])
            if not 0 < width <= BRACKET_V:
                raise Undecided(f"{comparator}: the flag fell across {width * 1e3:.4g} mV")
            return 0.5 * (high["vpk"] + read["vpk"])
        high = read
    raise Undecided(f"{comparator}: flag never fell during the return ramp")


def trip_points(found):
    """Trip point of each comparator that settled, and the reasons for those that did not."""
    trips, problems = {}, []
    for comparator in COMPARATORS:
        ramp = [read for read in found if read["comparator"] == comparator and read["phase"] == "ramp"]
        try:
            trips[comparator] = trip_point(ramp, comparator)
        except Undecided as reason:
            problems.append(str(reason))
    return trips, problems


def threshold_figures(trips, nominal, reference):
    """upper_mv and lower_mv against VREF (1 + k), and ratio_db of the amplitudes above VREF."""
    figures = {}
    for comparator in COMPARATORS:
        if comparator in trips:
            figures[f"{comparator}_mv"] = (trips[comparator] - nominal[comparator]) * 1e3
    if set(trips) == set(COMPARATORS):
        upper = trips["upper"] - reference
        lower = trips["lower"] - reference
        if upper > 0 and lower > 0:
            figures["ratio_db"] = 20 * math.log10(upper / lower)
    return figures


def away_problems(found):
    """Each read 20 mV beyond a trip point must hold the flag on its side: low before the ramp, high after it."""
    problems = []
    for comparator, (_, flag) in COMPARATORS.items():
        mine = [read for read in found if read["comparator"] == comparator]
        ramp = [number for number, read in enumerate(mine) if read["phase"] == "ramp"]
        for number, read in enumerate(mine):
            if read["phase"] != "away":
                continue
            side = "before" if not ramp or number < ramp[0] else "after"
            if read[flag] != (side == "after"):
                state = "high" if read[flag] else "low"
                problems.append(f"{comparator}: flag {state} on a read 20 mV beyond the trip point {side} the ramp")
                break
    return problems


def centres(found, trips):
    """Centre of the outward and return trip points of each comparator, and its hysteresis in mV.

    The hysteresis is the outward minus the return trip point, positive in the comparator's outward direction.
    """
    middle, values, problems = {}, {}, []
    for comparator, trip in trips.items():
        direction, _ = COMPARATORS[comparator]
        ramp = [read for read in found if read["comparator"] == comparator and read["phase"] == "ramp"]
        back = [read for read in found if read["comparator"] == comparator and read["phase"] == "return"]
        try:
            returned = return_point(ramp, back, comparator)
        except Undecided as reason:
            problems.append(str(reason))
            continue
        middle[comparator] = 0.5 * (trip + returned)
        # both trip points lie on one 0.05 mV grid to far below a microvolt, so the figure is rounded to 1 uV and
        # no hysteresis prints as 0 (adding 0 turns -0 into 0)
        values[comparator] = round(direction * (trip - returned) * 1e3, 3) + 0.0
    return middle, values, problems


def widest(values):
    """hysteresis_mv, the comparator's value of the larger magnitude with its sign, once both are known."""
    if set(values) != set(COMPARATORS):
        return {}
    return {"hysteresis_mv": max(values.values(), key=abs)}


def autozero_time(time, autozero, rail, start):
    """Shortest SAZ high time over the complete pulses that rise after start."""
    edges = crossings(time, autozero, rail, index_before(time, start))
    widths = [fall - rise for (rise, up), (fall, _) in zip(edges, edges[1:]) if up > 0 and rise > start]
    if not widths:
        raise BadInput(f"no complete auto-zero phase after {start:.6g} s")
    return min(widths)


def level_of(overdrive):
    """The level in mV that an applied overdrive in V stands for."""
    for level in LEVELS_MV:
        if abs(abs(overdrive) - level * 1e-3) <= LEVEL_TOLERANCE_V:
            return level
    raise BadInput(f"overdrive {overdrive * 1e3:.6g} mV is none of the levels")


def decision_time(time, flag, rail, read):
    """Strobe to the flag's last crossing of half VCCD before the read, with the crossing's direction."""
    first = index_before(time, read["strobe"])
    last = index_before(time, read["time"])
    found = [(moment, direction) for moment, direction in crossings(time, flag, rail, first, last + 1)
             if read["strobe"] <= moment <= read["time"]]
    if not found:
        return None
    moment, direction = found[-1]
    return moment - read["strobe"], direction


def decision_times(time, vectors, found, trips):
    """Decision time of each comparator, level and direction where the flag changed, and the reasons for the rest."""
    times, problems = {}, []
    for comparator, trip in trips.items():
        direction, flag = COMPARATORS[comparator]
        steps = [read for read in found if read["comparator"] == comparator and read["phase"] == "overdrive"]
        for before, read in zip(steps, steps[1:]):
            beyond = direction * (read["vpk"] - trip)
            previous = direction * (before["vpk"] - trip)
            level = level_of(beyond)
            if level_of(previous) != level or (beyond > 0) == (previous > 0):
                continue
            sense = "rising" if beyond > 0 else "falling"
            measured = decision_time(time, vectors[f"{flag}_flag"], vectors["logic_rail"], read)
            if read[flag] != (beyond > 0) or before[flag] == read[flag] or measured is None:
                problems.append(f"{comparator}: no {sense} flag at {level} mV")
            elif measured[1] != (1 if beyond > 0 else -1):
                problems.append(f"{comparator}: flag crossed against its final state at {level} mV")
            else:
                times[(comparator, level, sense)] = measured[0]
    return times, problems


def slowest(times):
    """decision_<level>mv_ns, the slowest of both comparators and both directions, where all four were measured."""
    figures, problems = {}, []
    for level in LEVELS_MV:
        wanted = [(comparator, level, sense) for comparator in COMPARATORS for sense in ("rising", "falling")]
        absent = [f"{comparator} {sense}" for comparator, _, sense in wanted if (comparator, level, sense) not in times]
        if absent:
            problems.append(f"{level} mV: no decision for " + ", ".join(absent))
        else:
            figures[f"decision_{level}mv_ns"] = max(times[key] for key in wanted) * 1e9
    return figures, problems


def counter_problems(time, code, found):
    """The counter must alternate between codes 31 and 32 from one read to the next."""
    previous = None
    for read in found:
        value = interpolate(time, code, read["time"])
        if abs(value - round(value)) > 0.25 or round(value) not in (31, 32):
            return [f"counter code {value:.3g} at {read['time']:.6g} s"]
        if previous == round(value):
            return [f"counter held code {previous} at {read['time']:.6g} s"]
        previous = round(value)
    return []


def measure(bench, folder):
    """Figures of one bench and the reasons for any that are missing."""
    names = VECTORS + {"thresholds": ("counter_code",), "overdrive": AUTOZERO_VECTORS}.get(bench, ())
    time, vectors = read_raw(pathlib.Path(folder) / f"{bench}.raw", names)
    found = reads(time, vectors)
    if not found:
        raise BadInput("the search made no reads")
    if bench == "thresholds":
        problems = counter_problems(time, vectors["counter_code"], found)
        if problems:
            raise BadInput(problems[0])

    trips, problems = trip_points(found)
    nominal = {"upper": vectors["upper_nominal"][0], "lower": vectors["lower_nominal"][0]}
    figures = threshold_figures(trips, nominal, vectors["reference"][0])
    if bench == "overdrive":
        # the trip point is the centre of the outward and return ones, and the overdrive levels lie beyond it
        trips, values, undecided = centres(found, trips)
        figures = threshold_figures(trips, nominal, vectors["reference"][0])
        shortest = autozero_time(time, vectors["autozero"], vectors["analog_rail"], found[0]["strobe"])
        times, more = decision_times(time, vectors, found, trips)
        decisions, absent = slowest(times)
        figures |= decisions | widest(values) | {"autozero_ns": shortest * 1e9}
        problems += away_problems(found) + undecided + more + absent
    if set(trips) == set(COMPARATORS) and "ratio_db" not in figures:
        problems.append("a trip point lies at or below VREF")
    return figures, problems


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures, problems = measure(bench, os.environ.get("SIGNOFF_DIR", "."))
    except BadInput as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2

    # an undecided figure fails the run, so that signoff reports the reason with the row
    for problem in problems:
        print(f"{bench}: {problem}", file=sys.stderr)
    if problems:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
