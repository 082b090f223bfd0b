"""Trip points of the window comparators from the capacitors on their summing nodes, by charge balance over one
auto-zero and compare cycle."""

import argparse
import collections
import pathlib
import re
import sys

import numpy

from .sizing import devices, window
from .sizing.window import VDDA, VREF

VPK = "VPK"
HELD = (None, None)

# level of every net at the instant SAZ falls and through the compare phase before the strobe; HELD nets belong to
# the preamplifier and the latch and stand at their auto-zero level whenever the comparator is at its trip point.
# SAZ and SAZB swing rail to rail here although the switches open partway through their edges, so their two shares,
# which nearly cancel, are bounds rather than estimates.
LEVELS = {
    "VSS": (0.0, 0.0), "0": (0.0, 0.0), "VDDA": (VDDA, VDDA), "VREF": (VREF, VREF), "VPK": (VPK, VPK),
    "BIN": (VPK, VREF), "BTH": (0.0, VREF),
    "SAZ": (VDDA, 0.0), "SAZB": (0.0, VDDA), "BAZ": (VDDA, 0.0), "BAZB": (0.0, VDDA),
    "BCM": (0.0, VDDA), "BCMB": (VDDA, 0.0),
    "LATCH": (0.0, 0.0), "LATCHB": (VDDA, VDDA), "ISOLATE": (0.0, 0.0), "PHASE": (0.0, 0.0),
    "PRST": (0.0, 0.0), "PRSTB": (VDDA, VDDA),
    "ZP": (VDDA, VDDA), "ZN": (VDDA, VDDA), "XP": (VDDA, VDDA), "XN": (VDDA, VDDA),
    "SET": (0.0, 0.0), "RESET": (0.0, 0.0),
    "ON": HELD, "OP": HELD, "TAIL": HELD, "LP": HELD, "LN": HELD, "GP": HELD, "GN": HELD, "XT": HELD,
    "Q": HELD, "QB": HELD, "SET_M": HELD, "RESET_M": HELD,
}
SUMMING = ("SUMP", "SUMN")
BOTTOMS = ("BIN", "BTH")
SIDES = ("_UPPER", "_LOWER")

NOT_MODELLED = ("not modelled: charge injection and overlap capacitance of the switches, and the preamplifier's"
                " residual offset after auto-zero; the offset bench holds them")

Capacitor = collections.namedtuple("Capacitor", "name first second value units")
Trip = collections.namedtuple("Trip", "name prefix units_in units_th c_in c_th c_sump c_sumn k_drawn expected trip"
                                      " drawn parasitic coupling")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a value")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def lines_of(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def parse(text):
    """Subcircuits by name as (ports, lines), and the lines outside any subcircuit."""
    cells, top, current = {}, [], None
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"cannot read '{line}'")
            current = words[1].lower()
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"'{line}' closes no subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells, top


def instance_cell(words):
    """Model or subcircuit of an X line, and its parameters."""
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise ValueError(f"cannot read the instance '{' '.join(words)}'")
    return plain[-1], plain[1:-1], parameters


def flatten(cells, lines, prefix="", nets=None, path=(), owners=None):
    """Capacitors of these lines with their nets renamed as the extraction does (xx1/sump becomes xx1_sump)."""
    nets = nets or {}
    owners = {} if owners is None else owners

    def rename(net):
        return nets.get(net, prefix + net)

    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise ValueError(f"the capacitor '{line}' has no value")
            try:
                farads = value(words[3])
            except ValueError:
                raise ValueError(f"the capacitor '{line}' has no value") from None
            found.append(Capacitor(prefix + words[0], rename(words[1]), rename(words[2]), farads, 0))
        elif kind == "X":
            cell, terminals, parameters = instance_cell(words)
            if cell.lower() == devices.MIM:
                if len(terminals) != 2 or "w" not in parameters or "l" not in parameters:
                    raise ValueError(f"the MIM capacitor '{line}' needs two terminals, w and l")
                units = round(value(parameters.get("m", "1")))
                farads = devices.mim_capacitance(value(parameters["w"]), value(parameters["l"])) * units
                found.append(Capacitor(prefix + words[0], rename(terminals[0]), rename(terminals[1]), farads, units))
            elif cell.lower() in cells:
                if cell.lower() in path:
                    raise ValueError(f"subcircuit {cell} instantiates itself")
                ports, body = cells[cell.lower()]
                if len(ports) != len(terminals):
                    raise ValueError(f"'{line}' gives {len(terminals)} nets to the {len(ports)} ports of {cell}")
                inner = prefix + words[0].lower() + "_"
                owners[inner] = cell.lower()
                found += flatten(cells, body, inner, dict(zip(ports, map(rename, terminals))), path + (cell.lower(),),
                                 owners)
    return found


def read(path):
    """Every capacitor of a netlist, flattened from its top subcircuit, and the subcircuit of each instance."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    cells, lines = parse(path.read_text())
    used = {instance_cell(line.split())[0].lower() for _, body in cells.values() for line in body
            if line[0] in "Xx"}
    tops = [name for name in cells if name not in used]
    owners = {}
    if lines and any(line[0] in "CcXx" for line in lines):
        return flatten(cells, lines, owners=owners), owners
    if len(tops) != 1:
        raise ValueError(f"{path} has no single top subcircuit: {', '.join(tops) or 'none'}")
    capacitors = flatten(cells, cells[tops[0]][1], owners=owners)
    if not owners:
        # an extracted netlist is flat, so its instances are those of the sizing script's cell of the same name
        owners.update(instances(tops[0]))
    owners[""] = tops[0]
    return capacitors, owners


def instances(name):
    """Instance prefixes of the sizing script's subcircuit name, down through every level, with their cells."""
    library = {cell.name.lower(): cell for cell in window.netlists(window.SIZES)[0]}
    found = {}

    def walk(cell, prefix):
        for line in cell.lines:
            words = line.split()
            inner = words[-1].lower()
            if words[0][0] in "Xx" and inner in library:
                found[prefix + words[0].lower() + "_"] = inner
                walk(library[inner], prefix + words[0].lower() + "_")

    if name in library:
        walk(library[name], "")
    return found


def split(net):
    """Instance prefix and base name of a flat net (xx1_sump gives xx1_ and SUMP)."""
    match = re.match(r"^((?:x[^_]*_)*)(.*)$", net, re.I)
    return match.group(1).lower(), match.group(2).upper()


def level(net, phase, vpk):
    _, name = split(net)
    if name not in LEVELS:
        for side in SIDES:
            if name.endswith(side) and name[:-len(side)] in LEVELS:
                name = name[:-len(side)]
                break
        else:
            raise KeyError(net)
    setting = LEVELS[name][phase]
    return vpk if setting == VPK else setting


def change(net, vpk):
    """Step of a fixed net from auto-zero to compare, or 0 for a held net."""
    start, end = level(net, 0, vpk), level(net, 1, vpk)
    return 0.0 if start is None else end - start


def solve(capacitors):
    """Trip point, its expected value and the split of its offset for each comparator."""
    floating = sorted({net for capacitor in capacitors for net in (capacitor.first, capacitor.second)
                       if split(net)[1] in SUMMING})
    index = {net: number for number, net in enumerate(floating)}
    prefixes = sorted({split(net)[0] for net in floating})
    for prefix in prefixes:
        for node in SUMMING:
            if not any(split(net) == (prefix, node) for net in floating):
                raise ValueError(f"comparator {prefix or 'at the top'} has no capacitor on {node}")

    matrix = numpy.zeros((len(floating), len(floating)))
    steps = collections.defaultdict(lambda: numpy.zeros((len(floating), 2)))
    on_node = [capacitor for capacitor in capacitors
               if capacitor.first != capacitor.second and (capacitor.first in index or capacitor.second in index)]
    for capacitor in on_node:
        ends = [capacitor.first, capacitor.second]
        for node, other in (ends, ends[::-1]):
            if node not in index:
                continue
            matrix[index[node], index[node]] += capacitor.value
            if other in index:
                matrix[index[node], index[other]] -= capacitor.value
                continue
            try:
                constant, slope = change(other, 0.0), change(other, 1.0) - change(other, 0.0)
            except KeyError:
                raise ValueError(f"net {other} on {node} has no level in either phase") from None
            steps[other][index[node]] += capacitor.value * numpy.array([constant, slope])
    inverse = numpy.linalg.inv(matrix)

    trips = []
    for prefix in prefixes:
        positive = next(index[net] for net in floating if split(net) == (prefix, "SUMP"))
        negative = next(index[net] for net in floating if split(net) == (prefix, "SUMN"))
        moves = {net: (inverse @ step)[positive] - (inverse @ step)[negative] for net, step in steps.items()}
        own = {net for net in moves if split(net) in ((prefix, bottom) for bottom in BOTTOMS)}
        ratio = sum((moves[net] for net in own), numpy.zeros(2))
        total = sum(moves.values(), numpy.zeros(2))
        if ratio[1] == 0.0:
            raise ValueError(f"comparator {prefix or 'at the top'} has no C_in between SUMP and BIN")
        trip = -total[0] / total[1]
        ratio_trip = -ratio[0] / ratio[1]
        coupling = {net: -(move[0] + move[1] * trip) / ratio[1] for net, move in moves.items() if net not in own}

        def plates(bottom):
            chosen = [capacitor for capacitor in on_node if capacitor.units
                      and {split(capacitor.first), split(capacitor.second)} == {(prefix, "SUMP"), (prefix, bottom)}]
            return sum(capacitor.units for capacitor in chosen), sum(capacitor.value for capacitor in chosen)

        units_in, c_in = plates("BIN")
        units_th, c_th = plates("BTH")
        if not units_in:
            raise ValueError(f"comparator {prefix or 'at the top'} has no drawn C_in unit")
        k_drawn = units_th / units_in
        expected = VREF * (1 + k_drawn)
        drawn = VREF * (1 + c_th / c_in)
        trips.append(Trip(prefix, prefix, units_in, units_th, c_in, c_th, matrix[positive, positive],
                          matrix[negative, negative], k_drawn, expected, trip, drawn - expected, ratio_trip - drawn,
                          coupling))
    return trips


def model(path):
    capacitors, owners = read(path)
    trips = solve(capacitors)
    named = []
    for trip in trips:
        name = owners.get(trip.prefix, trip.prefix.rstrip("_") or "netlist").removeprefix("comparator_")
        named.append(trip._replace(name=name))
    return named


def millivolts(volts):
    return f"{round(volts * 1e3, 3) + 0.0:.3f}"


def table(trips):
    rows = [("comparator", "C_in fF", "C_th fF", "SUMP fF", "SUMN fF", "k drawn", "VREF(1+k) V", "trip V",
             "offset mV", "drawn mV", "parasitic mV", "coupling mV")]
    for trip in trips:
        offset = trip.trip - trip.expected
        rows.append((trip.name, f"{trip.c_in * 1e15:.1f}", f"{trip.c_th * 1e15:.1f}", f"{trip.c_sump * 1e15:.1f}",
                     f"{trip.c_sumn * 1e15:.1f}", f"{trip.units_th}/{trip.units_in}", f"{trip.expected:.5f}",
                     f"{trip.trip:.5f}", millivolts(offset), millivolts(trip.drawn),
                     millivolts(trip.parasitic), millivolts(sum(trip.coupling.values()))))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    for trip in trips:
        shares = sorted(trip.coupling.items(), key=lambda item: -abs(item[1]))
        shares = [f"{net} {share * 1e3:+.3f}" for net, share in shares if abs(share) >= 0.5e-6]
        lines.append(f"coupling of {trip.name} (mV): {', '.join(shares) or 'none'}")
    lines.append(NOT_MODELLED)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.azmodel")
    parser.add_argument("netlist", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        trips = model(args.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"azmodel: {error}")
    print(table(trips))


if __name__ == "__main__":
    main()
