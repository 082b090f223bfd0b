"""Layout of the window's support cells, drawn from the sizing record that writes their schematics."""

import argparse
import collections
import math
import pathlib

import gdstk

from ..sizing import devices as d
from ..sizing import window as sizing
from . import rules as r
from .comparator import (CHANNEL_MARGIN, COLUMN, LANE, LANE_END, LANE_PITCH, LEAD_PITCH, PAD_ACROSS,
                         PAD_ALONG, STUB, Channel, Row, Stub, ring_ties, via3, write)
from .draw import Port, Primitive, bounds, label, rect, square
from .resistor import xhigh_resistor

Device = collections.namedtuple("Device", "name kind drain gate source w l fingers body group")

MODELS = {d.NFET: "n", d.PFET: "p"}
WIDEST_FINGER = 2.0
ROW_GAP = 0.6
TIER_GAP = 1.0
# n-wells on different supplies
WELL_GAP = 3.0
FOOT = 1.0
STRIP = 0.6
# metal-3 pads of at least m3.6's area whatever grid their centre falls on
M3_PAD = 0.66
RING_BAR = r.snap(2 * r.LICON_DIFF_ENCLOSURE_ONE + r.LICON_SIZE)
TRACK = 0.32
ORIGIN = 2.0


def fingers_of(w):
    """Fingers no wider than WIDEST_FINGER whose width falls on the grid."""
    count = max(1, math.ceil(w / WIDEST_FINGER - 1e-9))
    while abs(r.snap(w / count) - w / count) > 1e-9:
        count += 1
    return count, r.snap(w / count)


def flatten(netlist, library, exclude=(), prefix="", nets=None, group=None):
    """The transistors of a subcircuit, through every instance of the library's gates, with nets of the top level."""
    nets = nets or {}
    devices = []

    def net(name):
        return nets.get(name, f"{prefix}{name}" if prefix else name)

    for index, line in enumerate(netlist.lines):
        if line.startswith("*") or line in exclude:
            continue
        words = line.split()
        here = index if group is None else group
        if len(words) >= 6 and words[5] in MODELS:
            values = dict(word.split("=") for word in words[6:])
            w, l = float(values["W"]), float(values["L"])
            count, width = fingers_of(w)
            devices.append(Device(f"{prefix}{words[0]}".lower(), MODELS[words[5]], net(words[1]), net(words[2]),
                                  net(words[3]), width, l, count, net(words[4]), here))
        elif words[-1] in library:
            inner = library[words[-1]]
            if len(words) - 2 != len(inner.ports):
                raise ValueError(f"{netlist.name}: {words[0]} gives {len(words) - 2} nets to {inner.name}")
            mapping = {port: net(outer) for port, outer in zip(inner.ports, words[1:-1])}
            devices += flatten(inner, library, (), f"{prefix}{words[0]}_".lower(), mapping, here)
        else:
            raise ValueError(f"{netlist.name}: no transistor and no gate of the library in {line!r}")
    return devices


def length(device):
    """Rough length of a device along its row, in um."""
    return device.fingers * (device.l + 0.7) + 1.0


def tiers(devices, count, first=()):
    """The devices cut into count runs of whole top-level instances, of nearly equal length; the groups in first
    open the last run, next to the blocks above it."""
    members = collections.defaultdict(list)
    for device in devices:
        members[device.group].append(device)
    groups = [group for group in members if group not in first]
    size = {group: sum(length(device) for device in members[group]) for group in members}
    total = sum(size.values())
    runs, current, done = [], [], 0
    for group in groups:
        target = total * (len(runs) + 1) / count
        if current and len(runs) < count - 1 and abs(done + size[group] - target) > abs(done - target):
            runs.append(current)
            current = []
        current.append(group)
        done += size[group]
    runs.append(current)
    runs[-1] = [group for group in members if group in first] + runs[-1]
    return [[device for group in run for device in members[group]] for run in runs if run]


CLEARANCE = r.snap(STUB + r.MET2_SPACE + 0.03)


def reaches(graph, start, goal):
    seen, stack = set(), [start]
    while stack:
        net = stack.pop()
        if net == goal:
            return True
        if net not in seen:
            seen.add(net)
            stack += graph.get(net, ())
    return False


def refuse(graph, below, spots):
    """True where the stubs at spots would need a loop of lanes; otherwise their order joins the graph."""
    new = {(lower, upper) for x, upper in spots for other, lower in below
           if abs(x - other) < CLEARANCE and lower != upper}
    trial = collections.defaultdict(set, {net: set(after) for net, after in graph.items()})
    for lower, upper in new:
        trial[lower].add(upper)
    if any(reaches(trial, upper, lower) for lower, upper in new):
        return True
    for lower, upper in new:
        graph[lower].add(upper)
    return False


class Lanes(Channel):
    """A channel reached by stubs up from the row below it and down from the mirrored row above it."""

    def __init__(self, graph):
        super().__init__(0)
        self.graph = graph

    def assign(self):
        spans = self.extents()

        # left edge first, each net above every net whose stub it passes
        before = collections.defaultdict(set)
        for lower, uppers in self.graph.items():
            for upper in uppers:
                before[upper].add(lower)
        lanes = []
        self.lane = {}
        clear = 2 * LANE_END + r.MET3_SPACE
        waiting = sorted(spans, key=lambda net: (spans[net][0], net))
        while waiting:
            net = next((net for net in waiting if all(other in self.lane or other not in spans
                                                      for other in before[net])), None)
            if net is None:
                raise ValueError(f"the lanes of {sorted(waiting)} wait on each other")
            waiting.remove(net)
            low, high = spans[net]
            lane = 1 + max([self.lane[other] for other in before[net] if other in self.lane], default=-1)
            while lane < len(lanes) and any(not (high + clear <= start or end + clear <= low)
                                            for start, end in lanes[lane]):
                lane += 1
            if lane == len(lanes):
                lanes.append([])
            lanes[lane].append((low, high))
            self.lane[net] = lane
        self.spans = spans
        self.count = len(lanes)
        self.height = r.snap(2 * CHANNEL_MARGIN + self.count * LANE_PITCH)

    def draw(self, cell):
        for net, (low, high) in self.spans.items():
            y = self.y(net)
            rect(cell, r.MET3, low - LANE_END, y - LANE / 2, high + LANE_END, y + LANE / 2)
        landed = []
        for stub in self.stubs:
            y = self.y(stub.net)
            if stub.y < y:
                rect(cell, r.MET2, stub.x - STUB / 2, stub.y - 0.16, stub.x + STUB / 2, y + LANE / 2 + 0.02)
            else:
                rect(cell, r.MET2, stub.x - STUB / 2, y - LANE / 2 - 0.02, stub.x + STUB / 2, stub.y + 0.16)
            # a stub of the same net from the other side close by shares the first one's via
            twin = next((other for other in landed if other.net == stub.net and abs(other.x - stub.x) < CLEARANCE),
                        None)
            if twin:
                rect(cell, r.MET2, min(twin.x, stub.x) - STUB / 2, y - LANE / 2 - 0.02, max(twin.x, stub.x) + STUB / 2,
                     y + LANE / 2 + 0.02)
            else:
                square(cell, r.VIA2, stub.x, y, r.VIA2_SIZE)
                landed.append(stub)


def up_to_metal4(cell, x, y):
    square(cell, r.VIA2, x, y, r.VIA2_SIZE)
    rect(cell, r.MET3, x - 0.19, y - M3_PAD / 2, x + 0.19, y + M3_PAD / 2)
    via3(cell, x, y)


def lead(cell, x_port, y, x):
    """A metal-2 lead from a block's pin at x_port to a via stack up to metal 4 at x."""
    if x < x_port:
        rect(cell, r.MET2, x - 0.185, y - TRACK / 2, x_port + 0.1, y + TRACK / 2)
    else:
        rect(cell, r.MET2, x_port - 0.1, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    up_to_metal4(cell, x, y)


def stack(cell, x, y):
    """Vias from a ring tie's metal 1 up to metal 4."""
    rect(cell, r.MET1, x - PAD_ALONG / 2, y - PAD_ACROSS / 2, x + PAD_ALONG / 2, y + PAD_ACROSS / 2)
    square(cell, r.VIA1, x, y, r.VIA1_SIZE)
    rect(cell, r.MET2, x - PAD_ALONG / 2, y - 0.185, x + PAD_ALONG / 2, y + 0.185)
    up_to_metal4(cell, x, y)


def layer_of(primitive, net):
    return next(port.layer for port in primitive.ports.values() if port.name == net)


def turned(primitive, name):
    """A primitive turned a quarter counter-clockwise, with its ports."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(primitive.cell, (0, 0), rotation=math.pi / 2))
    ports = {key: Port(port.name, port.layer, r.snap(-port.y), r.snap(port.x)) for key, port in primitive.ports.items()}
    return Primitive(cell, ports, primitive.netlist)


class Support:
    """Tiers of an nmos row, a channel and a mirrored pmos row, with blocks below the first tier or above the last."""

    def __init__(self, name, ports, devices, tier_count, first=()):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.ports = list(ports)
        self.used = []
        self.blocks = []
        self.tiers = []
        self.graphs = []
        for index, members in enumerate(tiers(devices, tier_count, first)):
            n = [device for device in members if device.kind == "n"]
            p = [device for device in members if device.kind == "p" and device.body == "VDDA"]
            q = [device for device in members if device.kind == "p" and device.body != "VDDA"]
            if {device.body for device in n} - {"VSS"} or len({device.body for device in q}) > 1:
                raise ValueError(f"{name}: nmos bodies must be VSS and the other pmos share one supply")
            lower = [Row(f"{name}_n{index}", "n", n, "VSS")] if n else []
            for row in lower:
                row.x, row.mirrored = ORIGIN, False
            # the pmos rows' stubs come down into the channel past the nmos stubs coming up, so where two of them
            # meet the nmos net must take the lower lane; a device is moved on where that would close a loop
            below = [(stub.x + row.x, stub.net) for row in lower for stub in row.stubs]
            graph = collections.defaultdict(set)
            upper = []
            x = ORIGIN
            for chosen, body in ((p, "VDDA"), (q, q[0].body if q else None)):
                if not chosen:
                    continue
                row = Row(f"{name}_{'p' if body == 'VDDA' else 'q'}{index}", "p", chosen, body,
                          lambda spots, x=x: refuse(graph, below, [(spot + x, net) for spot, net in spots]))
                row.x, row.mirrored = x, True
                upper.append(row)
                (_, _), (x1, _) = row.cell.bounding_box()
                x = r.snap(x + x1 + WELL_GAP + 2.0)
            self.graphs.append(graph)
            self.tiers.append((lower, upper))
        self.channels = [Lanes(graph) for graph in self.graphs]

    def free(self, x):
        x = r.snap(x)
        while any(abs(x - other) < LEAD_PITCH - 1e-6 for other in self.used):
            x = r.snap(x + LEAD_PITCH)
        self.used.append(x)
        return x

    def block(self, primitive, where, x):
        """A block right of x, below the first tier or above the last. Its metal-2 pins are led out sideways, each to
        the nearer side, onto columns in strips that the block keeps free; a ring is tied at its upper right corner.
        Returns the right edge of the block and its strips."""
        (bx0, by0), (bx1, by1) = primitive.cell.bounding_box()
        middle = (bx0 + bx1) / 2
        pins = [port for port in primitive.ports.values() if port.layer == r.MET2]
        left = sorted((port for port in pins if port.x < middle), key=lambda port: -port.y)
        right = sorted((port for port in pins if port.x >= middle), key=lambda port: -port.y)
        start = r.snap(x + STRIP + LEAD_PITCH * len(left)) if left else r.snap(x)
        end = r.snap(start + bx1 - bx0)
        leads = {}
        for index, port in enumerate(left):
            leads[port.name] = r.snap(x + 0.3 + LEAD_PITCH * index)
        for index, port in enumerate(right):
            leads[port.name] = r.snap(end + 0.3 + LEAD_PITCH * index + LEAD_PITCH)
        self.used += list(leads.values())
        self.blocks.append({"primitive": primitive, "where": where, "x": r.snap(start - bx0),
                            "box": (bx0, by0, bx1, by1), "leads": leads})
        return r.snap(end + STRIP + LEAD_PITCH * len(right)) if right else end

    def draw(self):
        cell = self.cell

        # stubs keep their row and their y in it until the rows are placed
        self.stubs = []
        for index, (lower, upper) in enumerate(self.tiers):
            for row in lower + upper:
                for stub in row.stubs:
                    placed = Stub(stub.net, r.snap(stub.x + row.x), stub.y)
                    self.stubs.append((index, row, stub.y, placed))
                    self.channels[index].stubs.append(placed)

        # block pins: metal 3 and 4 drop straight to the channel, metal 2 is led aside to a column, a ring is tied
        self.drops = []
        for entry in self.blocks:
            channel = 0 if entry["where"] == "below" else len(self.tiers) - 1
            entry["channel"] = channel
            for port in entry["primitive"].ports.values():
                net = port.name
                x = r.snap(port.x + entry["x"])
                if port.layer == r.MET2:
                    self.drops.append(["lead", net, entry["leads"][net], port.y, entry, x])
                elif port.layer in (r.MET3, r.MET4):
                    self.used.append(x)
                    self.drops.append(["drop", net, x, port.y, entry, x])
                else:
                    # a ring's port: a tie on the ring's upper right corner
                    ring = bounds(entry["primitive"].cell, {r.TAP})
                    if ring is None:
                        raise ValueError(f"{self.name}: {net} is on metal 1 but the block has no ring")
                    probe = gdstk.Cell("probe")
                    tie = ring_ties(probe, net, ring[0] + RING_BAR, ring[3] - RING_BAR, ring[2] - RING_BAR,
                                    corners=(False, True), out=0.35)[0]
                    tie_x = r.snap(entry["x"] + tie.x)
                    self.used.append(tie_x)
                    self.drops.append(["stack", net, tie_x, tie.y, entry, tie_x])

        # a net that meets in more than one channel, or leaves the cell, gets a column
        where = collections.defaultdict(set)
        spots = collections.defaultdict(list)
        for index, _, _, stub in self.stubs:
            where[stub.net].add(index)
            spots[stub.net].append(stub.x)
        for _, net, x, _, entry, _ in self.drops:
            where[net].add(entry["channel"])
            spots[net].append(x)
        missing = [port for port in self.ports if port not in where]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} reach no device")
        self.columns = {}
        for net in sorted(where):
            if len(where[net]) > 1 or net in self.ports:
                xs = sorted(spots[net])
                self.columns[net] = self.free(xs[len(xs) // 2])
                for index in where[net]:
                    self.channels[index].reach.setdefault(net, []).append(self.columns[net])
        for _, net, x, _, entry, _ in self.drops:
            self.channels[entry["channel"]].reach.setdefault(net, []).append(x)
        for channel in self.channels:
            channel.assign()

        # bottom to top: blocks below, then each tier's nmos rows, channel and mirrored pmos rows, then blocks above
        y = 0.0
        below = [entry for entry in self.blocks if entry["where"] == "below"]
        for entry in below:
            entry["y"] = r.snap(-entry["box"][1])
            y = max(y, r.snap(entry["y"] + entry["box"][3] + TIER_GAP))
        for index, (lower, upper) in enumerate(self.tiers):
            channel = self.channels[index]
            top = y
            for row in lower:
                (_, y0), (_, y1) = row.cell.bounding_box()
                row.y = r.snap(y - y0)
                cell.add(gdstk.Reference(row.cell, (row.x, row.y)))
                top = max(top, row.y + y1)
            channel.y0 = r.snap(top + ROW_GAP)
            top = bottom = r.snap(channel.y0 + channel.height + ROW_GAP)
            for row in upper:
                (_, y0), (_, y1) = row.cell.bounding_box()
                row.y = r.snap(bottom + y1)
                cell.add(gdstk.Reference(row.cell, (row.x, row.y), x_reflection=True))
                top = max(top, row.y - y0)
            y = r.snap(top + TIER_GAP)
        self.rows_top = y - TIER_GAP
        for entry in self.blocks:
            if entry["where"] == "above":
                entry["y"] = r.snap(y - entry["box"][1])
        for _, row, height, stub in self.stubs:
            stub.y = r.snap(row.y - height if row.mirrored else row.y + height)
        for entry in self.blocks:
            cell.add(gdstk.Reference(entry["primitive"].cell, (entry["x"], entry["y"])))
        for channel in self.channels:
            channel.draw(cell)

        # block pins down or up to their channel
        self.foot = r.snap(min([0.0] + [entry["y"] + entry["box"][1] for entry in below]) - FOOT)
        for kind, net, x, y_port, entry, x_port in self.drops:
            y_port = r.snap(y_port + entry["y"])
            lane = self.channels[entry["channel"]].y(net)
            if kind == "lead":
                lead(cell, x_port, y_port, x)
            elif kind == "stack":
                stack(cell, x, y_port)
            elif layer_of(entry["primitive"], net) == r.MET3:
                via3(cell, x, y_port)
            via3(cell, x, lane)
            rect(cell, r.MET4, x - COLUMN / 2, min(y_port, lane) - COLUMN / 2 - 0.1, x + COLUMN / 2,
                 max(y_port, lane) + COLUMN / 2 + 0.1)

        # columns joining a net's channels, and ports down to the foot of the cell
        for net, x in self.columns.items():
            ys = [self.channels[index].y(net) for index, channel in enumerate(self.channels)
                  if x in channel.reach.get(net, [])]
            for y_lane in ys:
                via3(cell, x, y_lane)
            if net in self.ports:
                ys.append(self.foot)
                label(cell, net, r.MET4_LABEL, x, self.foot)
            rect(cell, r.MET4, x - COLUMN / 2, min(ys) - COLUMN / 2 - 0.1, x + COLUMN / 2,
                 max(ys) + COLUMN / 2 + 0.1)

        (x0, y0), (x1, y1) = cell.bounding_box()
        rect(cell, r.HVI, x0, y0, x1, self.rows_top)
        rect(cell, r.BOUNDARY, x0, y0, x1, y1)
        return Primitive(cell, {net: Port(net, r.MET4, self.columns[net], self.foot) for net in self.ports}, [])


LIBRARY = {cell.name: cell for cell in d.gates()}


def flags(sizes=None):
    s = dict(sizes or sizing.SIZES)
    netlist = sizing.flags(s)
    return Support("flags", netlist.ports, flatten(netlist, LIBRARY), 2).draw()


def bias(sizes=None):
    s = dict(sizes or sizing.SIZES)
    _, resistance, _ = sizing.record(s)
    netlist = sizing.bias(s, resistance)
    pair = sizing.multiplier_pair(s)
    mirror = sizing.tail_mirror(s)
    resistor = turned(xhigh_resistor(sizing.resistor_length(resistance), {"A": "br", "B": "VSS", "BODY": "VSS"}, name="xhigh_bias"),
                      "xhigh_bias_turned")
    exclude = set(pair.netlist) | set(mirror.netlist) | {line for line in netlist.lines if d.RES in line}
    layout = Support("bias", netlist.ports, flatten(netlist, LIBRARY, exclude), 3)
    layout.block(mirror, "below", ORIGIN)
    x = ORIGIN
    for block in (pair, resistor):
        x = layout.block(block, "above", x) + 1.0
    return layout.draw()


def clock(sizes=None):
    s = dict(sizes or sizing.SIZES)
    netlist = sizing.clock(s)
    array = sizing.timer_array(s)
    devices = flatten(netlist, LIBRARY, set(array.netlist))
    # the timers sit under their capacitors, because wiring on a timer node adds to its few femtofarads
    timing = {"tmo", "prs", "tmo_src", "prs_src", "tmo_b", "prs_b"}
    first = {device.group for device in devices if timing & {device.drain, device.gate, device.source}}
    layout = Support("clock", netlist.ports, devices, 3, first)
    layout.block(array, "above", ORIGIN)
    return layout.draw()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.support")
    parser.add_argument("--out", default="build/gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    for build in (bias, clock, flags):
        drawn = build()
        write(drawn.cell, args.out)
        (x0, y0), (x1, y1) = drawn.cell.bounding_box()
        print(f"wrote {args.out}/{drawn.cell.name}.gds, {x1 - x0:.1f} by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
