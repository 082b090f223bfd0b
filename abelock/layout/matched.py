"""Matched thick-oxide devices: the common-centroid pair, the ratioed pair and the cascoded current mirror."""

import dataclasses

import gdstk

from . import rules as r
from .draw import Port, Primitive, bounds, rect, row, square
from .fet import CONTACT_GATE, MODELS
from .rings import RING_PREFIX, guard_ring, reach

PAIR_PREFIX = "ccpair_"
MIRROR_PREFIX = "cmirror_"
DUMMY = "dummy"

REGION = CONTACT_GATE + r.LICON_SIZE + CONTACT_GATE
STRAP = r.MCON_SIZE + 2 * r.MET1_MCON_ENCLOSURE
PAD_WIDTH = r.VIA1_SIZE + 2 * r.MET1_VIA1_ENCLOSURE
PAD_HEIGHT = 0.32
HEAD_LI = r.LICON_SIZE + 2 * r.LI_LICON_ENCLOSURE_ONE
HEAD_LI_HEIGHT = 0.23
TRACK = 0.32
TRACK_PITCH = TRACK + r.MET2_SPACE
COLUMN = r.VIA2_SIZE + 2 * r.MET3_VIA2_ENCLOSURE
COLUMN_PITCH = r.snap_up(COLUMN + r.MET3_SPACE)
COLUMN_MARGIN = 0.30


@dataclasses.dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    side: str = "top"


@dataclasses.dataclass
class Row:
    """One row of fingers; top and bottom list the nets of the metal-2 tracks outward from the diffusion.

    room is the least number of track pitches between this row's bottom gate head and the top one of the row below.
    """
    w: float
    l: float
    pattern: list
    devices: dict
    top: list
    bottom: list
    dummies: int = 1
    room: int = 0


def islands(pattern, devices):
    """Split a pattern of fingers into diffusion islands, each with the nets of its regions from the left.

    Neighbouring fingers share a region where their nets allow it, and the diffusion is broken where they do not.
    An island starts with a source where a drain would reach no further.
    """
    result = []
    start = 0
    while start < len(pattern):
        device = devices[pattern[start]]
        runs = [_run(pattern, devices, start, first) for first in (device.source, device.drain)]
        nets = max(runs, key=len)
        result.append((list(pattern[start:start + len(nets) - 1]), nets))
        start += len(nets) - 1
    return result


def _run(pattern, devices, start, first):
    nets = [first]
    for label in pattern[start:]:
        device = devices[label]
        if nets[-1] == device.source:
            nets.append(device.drain)
        elif nets[-1] == device.drain:
            nets.append(device.source)
        else:
            break
    return nets


def drain_balance(pattern, devices, names):
    """For each named device, the sorted finger counts of its drain regions."""
    counts = {name: [] for name in names}
    for fingers, nets in islands(pattern, devices):
        for index, net in enumerate(nets):
            touching = [label for label in fingers[max(index - 1, 0):index + 1] if devices[label].drain == net]
            for name in names:
                if devices[name].drain == net and touching:
                    counts[name].append(len(touching))
    return {name: sorted(value) for name, value in counts.items()}


class Builder:
    """Draws rows of fingers with their tracks, joins the tracks of each net, and closes a guard ring around them."""

    def __init__(self, cell, kind, rail, prefix):
        """Sources of dummies, dummy gates and the body of every finger are on the rail, which is the ring's net."""
        if kind not in MODELS:
            raise ValueError(f"kind is 'n' or 'p', not {kind!r}")
        self.cell = cell
        self.kind = kind
        self.rail = rail
        self.prefix = prefix
        self.poly_contact = r.POLY_LICON_DIFF_SPACE if kind == "n" else r.POLY_LICON_PDIFF_SPACE
        self.tracks = []        # (net, y)
        self.vias = []          # (net, x, y) of via1 onto a track
        self.rail_straps = []   # (x, y0, y1) of straps on the rail, for the ring bridges
        self.rail_buses = []    # (y, x0, x1) of metal-1 rail buses
        self.lines = []
        self.counts = {}
        self.region_x = []

    def head(self, w, side):
        """y of the gate-contact row, which is also the gate track, on one side of a diffusion of width w."""
        offset = self.poly_contact + HEAD_LI_HEIGHT / 2
        return w + offset if side == "top" else -offset

    def stack(self, rows):
        """Place rows bottom to top, each with its own tracks, one track pitch apart."""
        placed = []
        y = 0.0
        for index, spec in enumerate(rows):
            if index:
                below, below_y = placed[-1]
                count = max(len(below.top) + len(spec.bottom), spec.room)
                top_head = below_y + self.head(below.w, "top")
                y = r.snap(top_head + TRACK_PITCH * (count + 1) - self.head(spec.w, "bottom"))
            placed.append((spec, y))
        return placed

    def draw(self, rows):
        for spec, y in self.stack(rows):
            self.row(spec, y)
        self.join()

    def row(self, spec, y0):
        w, l = r.snap(spec.w), r.snap(spec.l)
        if w < r.GATE_WIDTH_HV - 1e-9 or l < r.GATE_LENGTH_HV - 1e-9:
            raise ValueError(f"the kit models no {MODELS[self.kind]} of w {w} um and l {l} um")
        devices = dict(spec.devices)
        devices[DUMMY] = Device(self.rail, self.rail, self.rail, "both")
        parts = self.bridged(spec.pattern, spec.devices)
        if spec.dummies < 1:
            raise ValueError("a matched row has at least one dummy finger at each end")
        first, last = parts[0], parts[-1]
        first_nets = [self.rail] * spec.dummies + first[1]
        first_fingers = [DUMMY] * spec.dummies + first[0]
        parts[0] = (first_fingers, first_nets)
        if len(parts) == 1:
            last = parts[0]
        parts[-1] = (last[0] + [DUMMY] * spec.dummies, last[1] + [self.rail] * spec.dummies)

        pitch = l + REGION
        lengths = [len(fingers) * pitch + REGION for fingers, _ in parts]
        total = sum(lengths) + r.DIFF_SPACE_HV * (len(parts) - 1)
        x = r.snap(-total / 2)
        sides = {"top": spec.top, "bottom": spec.bottom}
        heads = {side: y0 + self.head(w, side) for side in sides}
        track_y = {side: {net: heads[side] + (1 if side == "top" else -1) * TRACK_PITCH * (n + 1)
                          for n, net in enumerate(nets)} for side, nets in sides.items()}
        for side, nets in sides.items():
            if self.rail in nets and nets[-1] != self.rail:
                raise ValueError("the rail bus must be the outermost track of its side")
        gate_track = {}
        for label, device in spec.devices.items():
            if device.side not in ("top", "bottom"):
                raise ValueError(f"device {label} has its gate contacts at the top or the bottom, not {device.side!r}")
            if gate_track.setdefault(device.side, device.gate) != device.gate:
                raise ValueError(f"two gate nets contacted along the {device.side} of one row")
        for side, net in gate_track.items():
            self.tracks.append((net, heads[side]))
        for side, nets in sides.items():
            for net in nets:
                if net == self.rail:
                    self.rail_buses.append((track_y[side][net], None, None))
                else:
                    self.tracks.append((net, track_y[side][net]))

        cuts = row(r.LICON_DIFF_ENCLOSURE_ONE, w - r.LICON_DIFF_ENCLOSURE_ONE, r.LICON_SIZE, r.LICON_SPACE)
        lowest = -r.LI_LICON_ENCLOSURE_ONE + r.LICON_DIFF_ENCLOSURE_ONE
        highest = w + r.LI_LICON_ENCLOSURE_ONE - r.LICON_DIFF_ENCLOSURE_ONE
        mcons = row(lowest, highest, r.MCON_SIZE, r.MCON_SPACE)
        if not cuts or not mcons:
            raise ValueError(f"w {w} um leaves no room for a diffusion contact")
        pad_low = heads["bottom"] - PAD_HEIGHT / 2
        pad_high = heads["top"] + PAD_HEIGHT / 2
        half = STRAP / 2
        row_x0 = x
        for fingers, nets in parts:
            length = len(fingers) * pitch + REGION
            rect(self.cell, r.DIFF, x, y0, x + length, y0 + w)
            centres = [x + n * pitch + REGION / 2 for n in range(len(nets))]
            for centre, net in zip(centres, nets):
                for cy in cuts:
                    square(self.cell, r.LICON, centre, y0 + cy, r.LICON_SIZE)
                rect(self.cell, r.LI, centre - r.LI_WIDTH / 2, y0 + lowest, centre + r.LI_WIDTH / 2, y0 + highest)
                for cy in mcons:
                    square(self.cell, r.MCON, centre, y0 + cy, r.MCON_SIZE)
                base = (y0 + mcons[0] - r.MCON_SIZE / 2 - r.MET1_MCON_ENCLOSURE_ONE,
                        y0 + mcons[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE_ONE)
                self.region_x.append(centre)
                if net == self.rail:
                    low, high = pad_low, pad_high
                    for side, nets_on_side in sides.items():
                        if self.rail in nets_on_side:
                            bus = track_y[side][self.rail]
                            low, high = min(low, bus - PAD_HEIGHT / 2), max(high, bus + PAD_HEIGHT / 2)
                    rect(self.cell, r.MET1, centre - half, low, centre + half, high)
                    self.rail_straps.append((centre, low, high))
                    continue
                reached = [side for side in sides if net in sides[side]]
                if not reached:
                    raise ValueError(f"net {net} has no track along the row")
                low = min([base[0]] + [track_y[side][net] - PAD_HEIGHT / 2 for side in reached])
                high = max([base[1]] + [track_y[side][net] + PAD_HEIGHT / 2 for side in reached])
                rect(self.cell, r.MET1, centre - half, low, centre + half, high)
                for side in reached:
                    self.via1(net, centre, track_y[side][net])

            for n, label in enumerate(fingers):
                device = devices[label]
                gate_x = x + REGION + n * pitch
                centre = gate_x + l / 2
                top = device.side in ("top", "both")
                bottom = device.side in ("bottom", "both")
                reach_top = self.poly_contact + r.LICON_SIZE + r.LICON_POLY_ENCLOSURE if top else r.POLY_GATE_EXTENSION
                reach_bottom = self.poly_contact + r.LICON_SIZE + r.LICON_POLY_ENCLOSURE if bottom else r.POLY_GATE_EXTENSION
                rect(self.cell, r.POLY, gate_x, y0 - reach_bottom, gate_x + l, y0 + w + reach_top)
                for side in ("top", "bottom"):
                    if side == "top" and not top or side == "bottom" and not bottom:
                        continue
                    self.gate_head(centre, y0, w, side, heads[side])
                    if label == DUMMY:
                        for neighbour, net in ((centres[n], nets[n]), (centres[n + 1], nets[n + 1])):
                            if net == self.rail:
                                rect(self.cell, r.MET1, min(neighbour, centre), heads[side] - PAD_HEIGHT / 2,
                                     max(neighbour, centre), heads[side] + PAD_HEIGHT / 2)
                    else:
                        self.via1(device.gate, centre, heads[side])
                self.netlist_line(label, device, nets[n], nets[n + 1], w, l)
            x = x + length + r.DIFF_SPACE_HV
        row_x1 = x - r.DIFF_SPACE_HV

        # contact implant on the gate heads, one strip a side
        for side in ("top", "bottom"):
            low = y0 + w + self.poly_contact if side == "top" else y0 - self.poly_contact - r.LICON_SIZE
            rect(self.cell, r.NPC, row_x0 + REGION - r.NPC_LICON_ENCLOSURE, low - r.NPC_LICON_ENCLOSURE,
                 row_x1 - REGION + r.NPC_LICON_ENCLOSURE, low + r.LICON_SIZE + r.NPC_LICON_ENCLOSURE)

        # implant, thick-oxide marks and well over the whole row
        implant = r.NSDM if self.kind == "n" else r.PSDM
        rect(self.cell, implant, row_x0 - r.IMPLANT_ENCLOSURE, y0 - r.IMPLANT_ENCLOSURE,
             row_x1 + r.IMPLANT_ENCLOSURE, y0 + w + r.IMPLANT_ENCLOSURE)
        if self.kind == "n":
            rect(self.cell, r.HVNTM, row_x0 - r.HVNTM_ENCLOSURE, y0 - r.HVNTM_ENCLOSURE,
                 row_x1 + r.HVNTM_ENCLOSURE, y0 + w + r.HVNTM_ENCLOSURE)
        else:
            well = r.NWELL_DIFF_ENCLOSURE_HV
            rect(self.cell, r.NWELL, row_x0 - well, y0 - well, row_x1 + well, y0 + w + well)

    def bridged(self, pattern, devices):
        """Islands of a pattern in which each run of dummy labels joins the islands on either side into one diffusion.

        The regions between the dummies of a run are on the rail. A lone dummy needs the rail on one of its sides,
        because its netlist line runs from the other side to the rail.
        """
        segments, gaps = [[]], []
        for label in pattern:
            if label != DUMMY:
                segments[-1].append(label)
            elif segments[-1]:
                segments.append([])
                gaps.append(1)
            elif gaps:
                gaps[-1] += 1
            else:
                raise ValueError("the row adds the dummies at its ends; a pattern holds only those between devices")
        if gaps and not segments[-1]:
            raise ValueError("the row adds the dummies at its ends; a pattern holds only those between devices")

        parts = islands(segments[0], devices)
        for gap, segment in zip(gaps, segments[1:]):
            found = islands(segment, devices)
            fingers, nets = parts.pop()
            next_fingers, next_nets = found[0]
            if gap == 1 and self.rail not in (nets[-1], next_nets[0]):
                raise ValueError(f"one dummy cannot part {nets[-1]} from {next_nets[0]}; it takes two")
            parts.append((fingers + [DUMMY] * gap + next_fingers, nets + [self.rail] * (gap - 1) + next_nets))
            parts.extend(found[1:])
        return parts

    def gate_head(self, centre, y0, w, side, head):
        """Poly contact, li, mcon and a metal-1 pad at the end of one finger."""
        if side == "top":
            low = y0 + w + self.poly_contact
        else:
            low = y0 - self.poly_contact - r.LICON_SIZE
        square(self.cell, r.LICON, centre, low + r.LICON_SIZE / 2, r.LICON_SIZE)
        li_low = low if side == "top" else low + r.LICON_SIZE - HEAD_LI_HEIGHT
        rect(self.cell, r.LI, centre - HEAD_LI / 2, li_low, centre + HEAD_LI / 2, li_low + HEAD_LI_HEIGHT)
        square(self.cell, r.MCON, centre, head, r.MCON_SIZE)
        rect(self.cell, r.MET1, centre - PAD_WIDTH / 2, head - PAD_HEIGHT / 2, centre + PAD_WIDTH / 2, head + PAD_HEIGHT / 2)

    def via1(self, net, x, y):
        rect(self.cell, r.MET1, x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
        square(self.cell, r.VIA1, x, y, r.VIA1_SIZE)
        self.vias.append((net, x, y))

    def netlist_line(self, label, device, left, right, w, l):
        if label == DUMMY:
            inner = left if left != self.rail else right
            drain, gate, source = inner, self.rail, self.rail
        else:
            drain, gate, source = device.drain, device.gate, device.source
            if {left, right} != {drain, source}:
                raise AssertionError(f"finger {label} sits between {left} and {right}")
        self.counts[label] = self.counts.get(label, 0) + 1
        name = "DUM" if label == DUMMY else label
        self.lines.append(f"X{self.prefix}{name}{self.counts[label]} {drain} {gate} {source} {self.rail} "
                          f"{MODELS[self.kind]} W={w:g} L={l:g}")

    def join(self):
        """Metal-2 tracks over one common span, and metal-3 columns joining the tracks of a net at both ends."""
        nets = []
        for net, _ in self.tracks:
            if net not in nets:
                nets.append(net)
        joined = [net for net in nets if len({y for n, y in self.tracks if n == net}) > 1]
        inner_left = min(self.region_x) - PAD_WIDTH / 2
        inner_right = max(self.region_x) + PAD_WIDTH / 2
        columns = {}
        for n, net in enumerate(joined):
            offset = COLUMN_MARGIN + COLUMN / 2 + n * COLUMN_PITCH
            columns[net] = (r.snap(inner_left - offset), r.snap(inner_right + offset))
        reach = COLUMN_MARGIN + len(joined) * COLUMN_PITCH if joined else 0
        self.span = (r.snap(inner_left - reach), r.snap(inner_right + reach))
        for net, y in sorted(set(self.tracks), key=lambda track: track[1]):
            rect(self.cell, r.MET2, self.span[0], y - TRACK / 2, self.span[1], y + TRACK / 2)
        for net, (left, right) in columns.items():
            ys = sorted({y for n, y in self.tracks if n == net})
            for x in (left, right):
                rect(self.cell, r.MET3, x - COLUMN / 2, ys[0] - COLUMN / 2, x + COLUMN / 2, ys[-1] + COLUMN / 2)
                for y in ys:
                    square(self.cell, r.VIA2, x, y, r.VIA2_SIZE)
        self.track_of = {}
        for net, y in self.tracks:
            self.track_of.setdefault(net, y)

    def ring(self, net):
        """Close a guard ring around everything drawn, tie the rail straps and buses to it, and mark thick oxide."""
        left, bottom, right, top = reach(self.cell, self.kind)
        routed = bounds(self.cell, {r.MET2, r.MET3})
        if routed:
            left, bottom = min(left, routed[0]), min(bottom, routed[1])
            right, top = max(right, routed[2]), max(top, routed[3])
        ring_kind = "p" if self.kind == "n" else "n"
        ring = guard_ring(ring_kind, right - left, top - bottom, net=net,
                          name=f"{RING_PREFIX}{ring_kind}_{self.cell.name}")
        self.cell.add(gdstk.Reference(ring.cell, (r.snap(left), r.snap(bottom))))
        inside = r.MET1_MCON_ENCLOSURE + r.MCON_SIZE
        ring_left, ring_right = r.snap(left - inside), r.snap(right + inside)

        # rail straps at the row ends and rail buses reach the ring's metal 1
        for y, _, _ in self.rail_buses:
            rect(self.cell, r.MET1, ring_left, y - PAD_HEIGHT / 2, ring_right, y + PAD_HEIGHT / 2)
        outer = {}
        for x, low, high in self.rail_straps:
            key = (low, high)
            outer.setdefault(key, [x, x])
            outer[key] = [min(outer[key][0], x), max(outer[key][1], x)]
        for (low, high), (first, last) in outer.items():
            middle = (low + high) / 2
            rect(self.cell, r.MET1, ring_left, middle - PAD_HEIGHT / 2, first, middle + PAD_HEIGHT / 2)
            rect(self.cell, r.MET1, last, middle - PAD_HEIGHT / 2, ring_right, middle + PAD_HEIGHT / 2)

        (x0, y0), (x1, y1) = self.cell.bounding_box()
        rect(self.cell, r.HVI, x0, y0, x1, y1)
        ports = {net: Port(net, r.MET2, self.span[0] + TRACK, y) for net, y in self.track_of.items()}
        ports[net] = Port(net, r.MET1, ring.ports[net].x + left, ring.ports[net].y + bottom)
        return ports


def pair_pattern(fingers, style):
    """Rows of device labels: ABBA in one row, or ABAB over BABA in two, with fingers per device."""
    if style == "ABBA":
        if fingers == 1:
            return [["A", "B"]]
        if fingers % 4:
            raise ValueError("an ABBA pair has 1 finger or a multiple of 4 per device, so that both drains match")
        half = fingers // 2
        return [["A"] * half + ["B"] * fingers + ["A"] * half]
    if style == "ABAB":
        if fingers == 2:
            return [["A", "B"], ["B", "A"]]
        if fingers % 4:
            raise ValueError("an ABAB pair has 2 fingers or a multiple of 4 per device")
        unit = ["A", "A", "B", "B"]
        return [unit * (fingers // 4), ["B", "B", "A", "A"] * (fingers // 4)]
    raise ValueError(f"style is 'ABBA' or 'ABAB', not {style!r}")


def common_centroid_pair(kind, w, l, fingers, style="ABBA", dummies=1, nets=None, name=None, prefix="M"):
    """Two equal devices A and B with a common source, interleaved about one centre, with dummies, in a guard ring.

    Gates of A are contacted above each row and gates of B below it, and each drain has its track on the side of its
    gate. Mirrored top to bottom with A and B exchanged, the wiring maps onto itself, so neither device carries more
    of it. Dummy gates and their outer regions are tied to the ring.
    """
    nets = {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "S", "B": "B"} | (nets or {})
    name = name or f"{PAIR_PREFIX}{kind}_w{w:g}_l{l:g}_f{fingers}_{style}_{dummies}".replace(".", "p")
    if not name.startswith(PAIR_PREFIX):
        raise ValueError(f"a pair's cell name starts with {PAIR_PREFIX}")
    cell = gdstk.Cell(name)
    rows = []
    devices = {"A": Device(nets["DA"], nets["GA"], nets["S"], "top"),
               "B": Device(nets["DB"], nets["GB"], nets["S"], "bottom")}
    for pattern in pair_pattern(fingers, style):
        balance = drain_balance(pattern, devices, ("A", "B"))
        if balance["A"] != balance["B"]:
            raise ValueError(f"pattern {''.join(pattern)} gives the drains unequal regions: {balance}")
        rows.append(Row(w, l, pattern, devices, [nets["S"], nets["DA"]], [nets["S"], nets["DB"]], dummies))
    builder = Builder(cell, kind, nets["B"], prefix)
    builder.body = nets["B"]
    builder.draw(rows)
    ports = builder.ring(nets["B"])
    return Primitive(cell, ports, builder.lines)


def ratio_pattern(counts):
    """A and B labels of one row, mirrored about its centre so that both devices have their centroid there.

    Each half takes up to two fingers of each device in turn from the end inward, the larger device first, so that
    neighbouring fingers of one device can share a drain. The device with an odd count has one finger in the middle.
    """
    if len(counts) != 2 or any(int(count) != count or count < 1 for count in counts):
        raise ValueError(f"counts are two whole numbers of fingers of at least one, not {counts}")
    a, b = (int(count) for count in counts)
    if a % 2 and b % 2:
        raise ValueError(f"{a} and {b} fingers are both odd, so no order of them is symmetric")
    remaining = {"A": a // 2, "B": b // 2}
    order = ["B", "A"] if b > a else ["A", "B"]
    half = []
    while any(remaining.values()):
        for label in order:
            taken = min(2, remaining[label])
            half += [label] * taken
            remaining[label] -= taken
    middle = ["A"] if a % 2 else ["B"] if b % 2 else []
    return half + middle + half[::-1]


def ratioed_pair(kind, w, l, counts, nets=None, dummies=1, name=None, prefix="M"):
    """Devices A and B of counts fingers, each with nets of its own, in one symmetric row with dummies, in a guard ring.

    Where the diffusion would break between two devices, dummy fingers keep it whole: one where a side is on the
    rail, else two with a rail region between them, the same number at both mirrored places. Gates of A are
    contacted above the row and gates of B below it. Above run the tracks of A's source and drain, below those of B's,
    and a rail bus is the outermost track on the side of each device with a terminal on the rail.
    """
    keys = ("DA", "GA", "SA", "DB", "GB", "SB", "B")
    nets = {key: key for key in keys} | (nets or {})
    a, b = counts
    name = name or f"{PAIR_PREFIX}{kind}_w{w:g}_l{l:g}_{a}to{b}_{dummies}".replace(".", "p")
    if not name.startswith(PAIR_PREFIX):
        raise ValueError(f"a pair's cell name starts with {PAIR_PREFIX}")
    rail = nets["B"]
    devices = {"A": Device(nets["DA"], nets["GA"], nets["SA"], "top"),
               "B": Device(nets["DB"], nets["GB"], nets["SB"], "bottom")}
    pattern = ratio_pattern(counts)

    # dummies where the diffusion breaks
    parts = islands(pattern, devices)
    gaps = [1 if rail in (left[1][-1], right[1][0]) else 2 for left, right in zip(parts, parts[1:])]
    gaps = [max(gap, mirrored) for gap, mirrored in zip(gaps, reversed(gaps))]
    joined = list(parts[0][0])
    for gap, (fingers, _) in zip(gaps, parts[1:]):
        joined += [DUMMY] * gap + fingers

    # tracks, with the rail bus outermost
    sides = {}
    for side, label in (("top", "A"), ("bottom", "B")):
        device = devices[label]
        sides[side] = [net for net in dict.fromkeys((device.source, device.drain)) if net != rail]
        if rail in (device.source, device.drain):
            sides[side].append(rail)
    if max(gaps, default=0) > 1 and not any(rail in nets_on_side for nets_on_side in sides.values()):
        sides["top"].append(rail)

    cell = gdstk.Cell(name)
    builder = Builder(cell, kind, rail, prefix)
    builder.body = rail
    builder.draw([Row(w, l, joined, devices, sides["top"], sides["bottom"], dummies)])
    ports = builder.ring(rail)
    return Primitive(cell, ports, builder.lines)


def mirror_pattern(units):
    """Branch labels in one row, each unit twice, mirrored about the centre; odd counts meet in the middle."""
    left, middle = [], []
    remaining = {label: count for label, count in units.items()}
    while any(count >= 2 for count in remaining.values()):
        for label in units:
            if remaining[label] >= 2:
                left.append(label)
                remaining[label] -= 2
    middle = [label for label in units if remaining[label]]
    if len(middle) > 1:
        raise ValueError(f"only one branch may have an odd unit count, not {', '.join(middle)}")
    order = left + middle + list(reversed(left))
    return [label for label in order for _ in range(2)]


def mirror_rows(units, rows=1):
    """Units of each branch in each of rows pairs of rows, bottom first.

    Every branch gets its share in every pair. What is left over goes one each to the pairs nearest the middle,
    above and below alike, and an odd unit to the middle pair, so that the branches keep one centroid in y.
    """
    if int(rows) != rows or rows < 1 or rows % 2 == 0:
        raise ValueError(f"rows is an odd number of pairs of rows, so that one pair is the middle, not {rows}")
    rows = int(rows)
    middle = rows // 2
    shared = [{} for _ in range(rows)]
    for label, count in units.items():
        base, rest = divmod(count, rows)
        counts = [base] * rows
        if rest % 2:
            counts[middle] += 1
        for distance in range(1, rest // 2 + 1):
            counts[middle - distance] += 1
            counts[middle + distance] += 1
        for row_units, share in zip(shared, counts):
            if share:
                row_units[label] = share
    if not all(shared):
        raise ValueError(f"{sum(units.values())} units leave a pair of rows empty out of {rows}")
    return shared


def cascoded_mirror(kind, w, l, lc, outputs=(1,), reference=1, wc=None, dummies=1, nets=None, name=None, prefix="M",
                    rows=1):
    """A reference and outputs of whole units, interleaved, under cascodes of their own length, in a guard ring.

    Each unit is two fingers with a shared drain. The reference's cascode drain is the input and drives the mirror
    gates, and the cascode gates take a bias of their own (VC). Sources and the ring share one rail.
    """
    if any(int(ratio) != ratio or ratio < 1 for ratio in outputs) or reference < 1:
        raise ValueError("ratios and the reference's unit count are whole numbers of at least one")
    outputs = tuple(int(ratio) for ratio in outputs)
    labels = ["R"] + [f"O{n + 1}" for n in range(len(outputs))]
    units = {"R": reference} | {f"O{n + 1}": reference * ratio for n, ratio in enumerate(outputs)}
    outs = {f"OUT{n + 1}": f"OUT{n + 1}" for n in range(len(outputs))}
    nets = {"IN": "IN", "VC": "VC", "B": "B"} | outs | (nets or {})
    shared = mirror_rows(units, rows)
    name = name or (f"{MIRROR_PREFIX}{kind}_w{w:g}_l{l:g}_lc{lc:g}_{reference}to"
                    + "_".join(str(ratio * reference) for ratio in outputs)
                    + (f"_rows{rows}" if rows > 1 else "")).replace(".", "p")
    cell = gdstk.Cell(name)
    rail = nets["B"]
    drains = {"R": nets["IN"]} | {label: nets[f"OUT{label[1:]}"] for label in labels[1:]}
    middles = {label: f"MID{label}" for label in labels}
    drawn = []
    for row_units in shared:
        present = [label for label in labels if label in row_units]
        pattern = mirror_pattern(row_units)
        mirror_devices = {label: Device(middles[label], nets["IN"], rail, "bottom") for label in present}
        cascode_devices = {label: Device(drains[label], nets["VC"], middles[label], "top") for label in present}
        middle = [middles[label] for label in present]
        drawn += [Row(w, l, pattern, mirror_devices, middle, [rail], dummies),
                  Row(wc or w, lc, pattern, cascode_devices, [drains[label] for label in present], middle, dummies)]

    # every pair at the pitch of the tallest
    inner = max(len(mirror.top) + len(cascode.bottom) for mirror, cascode in zip(drawn[::2], drawn[1::2]))
    outer = max((len(cascode.top) + len(mirror.bottom) for cascode, mirror in zip(drawn[1::2], drawn[2::2])),
                default=0)
    for index, spec in enumerate(drawn):
        spec.room = inner if index % 2 else outer

    builder = Builder(cell, kind, rail, prefix)
    builder.body = rail
    builder.draw(drawn)
    ports = builder.ring(rail)
    ports = {net: port for net, port in ports.items() if not net.startswith("MID")}
    return Primitive(cell, ports, builder.lines)
