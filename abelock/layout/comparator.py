"""Layout of the comparator and the comparator pair, drawn from the sizing record that writes their schematics."""

import argparse
import collections
import dataclasses
import pathlib

import gdstk

from ..sizing import window as sizing
from . import rules as r
from .draw import Port, Primitive, bounds, label, rect, square
from .fet import fet
from .matched import TRACK, common_centroid_pair
from .mim import MIM_PREFIX, mim_array
from .rings import RING_PREFIX, across, guard_ring, reach

# wires: metal-2 stubs up from the devices, metal-3 tracks along the channels, metal-4 columns across them
STUB = r.snap(r.VIA2_SIZE + 2 * 0.04)
PAD_ALONG = r.snap(r.VIA1_SIZE + 2 * r.MET1_VIA1_ENCLOSURE_ONE)
PAD_ACROSS = r.snap(r.VIA1_SIZE + 2 * r.MET1_VIA1_ENCLOSURE)
LANE = r.snap(r.VIA2_SIZE + 2 * r.MET3_VIA2_ENCLOSURE)
LANE_PITCH = r.snap(LANE + r.MET3_SPACE)
COLUMN = r.snap(r.VIA3_SIZE + 2 * r.MET4_VIA3_ENCLOSURE)
LANE_LEAST = 0.8
PAIRED = [("ON", "OP"), ("LP", "LN"), ("GP", "GN"), ("XP", "XN"), ("ZP", "ZN"), ("SET", "RESET"), ("set_m", "reset_m"),
          ("Q", "QB")]
LEAD_PITCH = 0.7
M3_PAD = r.snap_up(r.MET3_AREA / 0.38)
LANE_END = 0.2
STUB_PITCH = 0.5
CHANNEL_MARGIN = 0.4

SPACES = {r.DIFF: r.DIFF_SPACE_HV, r.POLY: r.POLY_SPACE, r.LICON: r.LICON_SPACE, r.LI: r.LI_SPACE,
          r.MCON: r.MCON_SPACE, r.MET1: r.MET1_SPACE, r.NPC: r.NPC_WIDTH, r.MET2: r.MET2_SPACE}


@dataclasses.dataclass
class Stub:
    net: str
    x: float
    y: float


def via1(cell, x, y, upright=False):
    along, across_ = (PAD_ACROSS, PAD_ALONG) if upright else (PAD_ALONG, PAD_ACROSS)
    rect(cell, r.MET1, x - along / 2, y - across_ / 2, x + along / 2, y + across_ / 2)
    square(cell, r.VIA1, x, y, r.VIA1_SIZE)


def via3(cell, x, y):
    square(cell, r.VIA3, x, y, r.VIA3_SIZE)


def device(cell, record, x0, y0):
    """One record drawn by the fet primitive at (x0, y0), with via1 pads on its gate, drain and source."""
    prefix = f"M{record.name.upper()}_"
    drawn = fet(record.kind, record.w, record.l, record.fingers, "top", name=f"{cell.name}_{record.name}",
                nets={"D": record.drain, "G": record.gate, "S": record.source,
                      "B": getattr(record, "body", None) or ("VSS" if record.kind == "n" else "VDDA")},
                prefix=prefix)
    cell.add(gdstk.Reference(drawn.cell, (r.snap(x0), r.snap(y0))))
    pitch = r.snap(record.l + r.LICON_SIZE + 2 * 0.06)
    first = 0.06 + r.LICON_SIZE / 2
    last_drain = (record.fingers if record.fingers % 2 else record.fingers - 1) * pitch + first
    source_x = record.fingers * pitch + first if record.fingers % 2 == 0 else last_drain + STUB_PITCH
    ports = drawn.ports
    drain_y, source_y = ports["D"].y, ports["S"].y
    strap = r.MCON_SIZE / 2 + r.MET1_MCON_ENCLOSURE
    if record.fingers % 2:
        rect(cell, r.MET1, x0 + ports["S"].x, y0 + source_y - 0.145, x0 + source_x + PAD_ALONG / 2,
             y0 + source_y + 0.145)
    rect(cell, r.MET1, x0 + last_drain - strap, y0 + drain_y - 0.145, x0 + last_drain + PAD_ALONG / 2,
         y0 + drain_y + 0.145)
    pins = {"G": (ports["G"].x, ports["G"].y), "D": (last_drain, drain_y), "S": (source_x, source_y)}
    stubs = []
    for terminal, (x, y) in pins.items():
        via1(cell, x0 + x, y0 + y, upright=terminal == "G")
        stubs.append(Stub({"G": record.gate, "D": record.drain, "S": record.source}[terminal], r.snap(x0 + x),
                          r.snap(y0 + y)))
    return drawn, stubs


def extents(cell):
    """Per layer, the x extent of a cell's shapes."""
    spans = {}
    for polygon in cell.get_polygons():
        layer = (polygon.layer, polygon.datatype)
        if layer in SPACES:
            (x0, _), (x1, _) = polygon.bounding_box()
            low, high = spans.get(layer, (x0, x1))
            spans[layer] = (min(low, x0), max(high, x1))
    return spans


class Row:
    """Devices of one kind side by side in a guard ring, each with its stubs."""

    def __init__(self, name, kind, records, ring_net, blocked=None):
        """blocked, given (x, net) of a device's stubs, refuses a place by returning True or else takes it."""
        self.cell = gdstk.Cell(name)
        self.kind = kind
        self.stubs = []
        self.netlist = []
        x = 0.0
        previous = None
        for record in records:
            if record.kind != kind:
                raise ValueError(f"{record.name} is a {record.kind}fet in a row of {kind}fets")
            probe = gdstk.Cell("probe")
            drawn, stubs = device(probe, record, 0, 0)
            for stub in stubs:
                rect(probe, r.MET2, stub.x - STUB / 2, stub.y - 0.2, stub.x + STUB / 2, stub.y + 0.2)
            spans = extents(probe)
            if previous is not None:
                x = max(previous[layer][1] + SPACES[layer] - spans[layer][0]
                        for layer in spans if layer in previous)
                x = r.snap_up(x)
            while blocked and blocked([(x + stub.x, stub.net) for stub in stubs]):
                x = r.snap(x + r.GRID * 10)
            drawn, stubs = device(self.cell, record, x, 0)
            self.stubs += stubs
            self.netlist += drawn.netlist
            previous = {layer: (low + x, high + x) for layer, (low, high) in spans.items()}

        # one implant, thick-oxide implant and well over the whole row, so that no gap is left between devices
        for layer in ((r.NSDM, r.HVNTM) if kind == "n" else (r.PSDM, r.NWELL)):
            box = bounds(self.cell, {layer})
            rect(self.cell, layer, *box)
        left, bottom, right, top = reach(self.cell, kind)
        ring_kind = "p" if kind == "n" else "n"
        ring = guard_ring(ring_kind, right - left, top - bottom, net=ring_net,
                          name=f"{RING_PREFIX}{ring_kind}_{name}")
        self.cell.add(gdstk.Reference(ring.cell, (left, bottom)))
        corners = tuple(not (blocked and blocked([(x, ring_net)])) for x in (left - 0.2, right + 0.2))
        if not any(corners):
            raise ValueError(f"{name}: both ring ties meet a stub from the other side")
        self.stubs += ring_ties(self.cell, ring_net, left, top, right, corners)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        rect(self.cell, r.HVI, x0, y0, x1, y1)


def ring_ties(cell, net, left, top, right, corners=(True, True), out=0.2):
    """Via1 pads at the top corners of a one-row guard ring whose hole spans left to right below top."""
    width = r.snap(2 * r.LICON_DIFF_ENCLOSURE_ONE + r.LICON_SIZE)
    outer = top + width - across(width)[3][0]
    y = r.snap(outer - PAD_ACROSS / 2 + 0.03)
    stubs = []
    for x, wanted in zip((left - out, right + out), corners):
        if not wanted:
            continue
        rect(cell, r.MET1, x - PAD_ALONG / 2, y - PAD_ACROSS / 2, x + PAD_ALONG / 2, y + PAD_ACROSS / 2)
        square(cell, r.VIA1, x, y, r.VIA1_SIZE)
        stubs.append(Stub(net, r.snap(x), y))
    return stubs


class Channel:
    """Metal-3 tracks between two rows, each reached by the stubs that rise into it."""

    def __init__(self, y0):
        self.y0 = y0
        self.stubs = []
        self.reach = {}     # net: extra x the track must cover, for columns

    def add(self, stubs):
        self.stubs += stubs

    def nets(self):
        return sorted({stub.net for stub in self.stubs} | set(self.reach))

    def extents(self):
        """Per net, the x span its track must cover: its stubs and its columns, at least LANE_LEAST long."""
        spans = {}
        for stub in self.stubs:
            low, high = spans.get(stub.net, (stub.x, stub.x))
            spans[stub.net] = (min(low, stub.x), max(high, stub.x))
        for net, xs in self.reach.items():
            for x in xs:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if high - low < LANE_LEAST:
                spans[net] = (low, low + LANE_LEAST)
        return spans

    def assign(self):
        spans = self.extents()

        # the two nets of each differential pair take one span on neighbouring lanes, so their tracks match
        groups = []
        for first, second in PAIRED:
            if first in spans and second in spans:
                low = min(spans[first][0], spans[second][0])
                high = max(spans[first][1], spans[second][1])
                spans[first] = spans[second] = (low, high)
                groups.append((first, second))
        paired = {net for group in groups for net in group}
        groups += [(net,) for net in spans if net not in paired]

        lanes = []
        self.lane = {}
        clear = 2 * LANE_END + r.MET3_SPACE
        for group in sorted(groups, key=lambda nets: (spans[nets[0]][0], nets)):
            low, high = spans[group[0]]
            for index in range(len(lanes) + 1):
                wanted = range(index, index + len(group))
                if all(lane >= len(lanes) or lanes[lane] + clear <= low for lane in wanted):
                    break
            for offset, net in enumerate(group):
                lane = index + offset
                if lane == len(lanes):
                    lanes.append(high)
                else:
                    lanes[lane] = high
                self.lane[net] = lane
        self.spans = spans
        self.count = len(lanes)
        self.height = r.snap(2 * CHANNEL_MARGIN + self.count * LANE_PITCH)

    def y(self, net):
        return r.snap(self.y0 + CHANNEL_MARGIN + LANE_PITCH * self.lane[net] + LANE / 2)

    def draw(self, cell):
        for net, (low, high) in self.spans.items():
            y = self.y(net)
            rect(cell, r.MET3, low - LANE_END, y - LANE / 2, high + LANE_END, y + LANE / 2)
        for stub in self.stubs:
            y = self.y(stub.net)
            rect(cell, r.MET2, stub.x - STUB / 2, stub.y - 0.16, stub.x + STUB / 2, y + LANE / 2 + 0.02)
            square(cell, r.VIA2, stub.x, y, r.VIA2_SIZE)


def pair_block(cell, pair, x0, y0):
    """A matched pair with its lower left corner at (x0, y0), and the pins where its tracks and ring are led out."""
    drawn = common_centroid_pair(pair.kind, pair.w, pair.l, pair.fingers, pair.style, nets=pair.nets,
                                 name=f"ccpair_{cell.name}_{pair.name}", prefix=f"M{pair.name.upper()}_")
    (bx0, by0), (bx1, by1) = drawn.cell.bounding_box()
    dx, dy = r.snap(x0 - bx0), r.snap(y0 - by0)
    cell.add(gdstk.Reference(drawn.cell, (dx, dy)))
    body = pair.nets["B"]
    pins = [(net, r.snap(dx + port.x - TRACK), r.snap(dy + port.y))
            for net, port in drawn.ports.items() if net != body]
    ring = bounds(drawn.cell, {r.TAP})
    width = r.snap(2 * r.LICON_DIFF_ENCLOSURE_ONE + r.LICON_SIZE)
    ties = [(body, stub.x, stub.y)
            for stub in ring_ties(cell, body, dx + ring[0] + width, dy + ring[3] - width, dx + ring[2] - width,
                                  corners=(False, True), out=0.35)]
    return drawn, pins, ties, (x0, y0, x0 + bx1 - bx0, y0 + by1 - by0)


def lead_out(cell, net, x_end, y, x):
    """A pair's metal-2 track carried left from its end at x_end to a via stack up to metal 4 at x."""
    rect(cell, r.MET2, x - 0.185, y - TRACK / 2, x_end + 0.1, y + TRACK / 2)
    square(cell, r.VIA2, x, y, r.VIA2_SIZE)
    rect(cell, r.MET3, x - 0.19, y - M3_PAD / 2, x + 0.19, y + M3_PAD / 2)
    via3(cell, x, y)


def tie_up(cell, x, y):
    """Metal 2 and metal 3 pads and their vias over a ring tie's via1, up to metal 4."""
    rect(cell, r.MET2, x - PAD_ALONG / 2, y - 0.185, x + PAD_ALONG / 2, y + 0.185)
    square(cell, r.VIA2, x, y, r.VIA2_SIZE)
    rect(cell, r.MET3, x - 0.19, y - M3_PAD / 2, x + 0.19, y + M3_PAD / 2)
    via3(cell, x, y)


@dataclasses.dataclass
class Column:
    net: str
    x: float
    port: float = None
    reaches: set = None
    source: str = None
    low: float = None
    high: float = None


# order of the devices in each row, from the left
N_ORDER = ["bth_vss_n", "bth_ref_n", "bin_vpk_n", "bin_ref_n", "set_na", "set_nb", "reset_na", "reset_nb", "q_na",
           "q_nb", "qb_na", "qb_nb", "tail", "regen_np", "regen_nn", "lp_n", "prst_n", "ln_n", "sumn_n", "sump_n"]
P_ORDER = ["bth_ref_p", "bin_vpk_p", "bin_ref_p", "set_hold", "set_pa", "set_pb", "reset_hold", "reset_pa",
           "reset_pb", "q_pa", "q_pb", "qb_pa", "qb_pb", "reset_xp", "reset_zp", "regen_pp", "regen_pn", "reset_zn",
           "reset_xn", "gate_cap_p", "isolate_p", "lp_p", "prst_p", "ln_p", "isolate_n", "gate_cap_n", "load_n",
           "cross_n", "cross_p", "load_p", "sumn_p", "sump_p"]
PORTS = sizing.COMPARATOR_PORTS.split()
GAP = 1.0


def comparator(side, sizes=None):
    """One comparator: its summing-node array above two channelled rows of devices, the pairs and the offset array."""
    s = dict(sizes or sizing.SIZES)
    s["c_th"] = s[f"c_th_{side}"]
    name = f"comparator_{side}"
    top = gdstk.Cell(name)
    fets, pairs = sizing.comparator_parts(s)
    by_name = {record.name: record for record in fets}
    if sorted(N_ORDER + P_ORDER) != sorted(by_name):
        raise ValueError(f"the rows hold {sorted(N_ORDER + P_ORDER)}, the record {sorted(by_name)}")

    # rows of single devices on the left, nmos below pmos with a channel above each
    n_row = Row(f"{name}_nrow", "n", [by_name[n] for n in N_ORDER], "VSS")
    p_row = Row(f"{name}_prow", "p", [by_name[n] for n in P_ORDER], "VDDA")
    (nx0, ny0), (nx1, ny1) = n_row.cell.bounding_box()
    (px0, py0), (px1, py1) = p_row.cell.bounding_box()
    top.add(gdstk.Reference(n_row.cell, (0, 0)))
    one = Channel(r.snap(ny1 + 0.6))
    one.add(n_row.stubs)
    two = Channel(0)

    # on the right the offset capacitors, and the two pairs stacked, all led up on metal 4 to channel 2
    offset = mim_array(s["offset_cap"], s["offset_cap"], ["PN"], sizing.OFFSET_CAPACITORS, shield="VSS",
                       edge=sizing.EDGE, name=f"{MIM_PREFIX}{name}_offset")
    array = mim_array(s["unit"], s["unit"], sizing.capacitor_map(s), sizing.CAPACITORS, shield="VSS",
                      edge=sizing.EDGE, name=f"{MIM_PREFIX}{name}_sum")
    (ox0, oy0), (ox1, oy1) = offset.cell.bounding_box()
    (ax0, ay0), (ax1, ay1) = array.cell.bounding_box()
    array_x = r.snap(-ax0)
    used = []

    def free(x):
        x = r.snap(x)
        while any(abs(x - other) < LEAD_PITCH - 1e-6 for other in used):
            x = r.snap(x + LEAD_PITCH)
        used.append(x)
        return x

    # the summing array's ports on metal 3 come down on metal 4 to both channels
    columns = []
    shields = []
    for net, port in array.ports.items():
        x = r.snap(array_x + port.x)
        used.append(x)
        if port.layer == r.MET4:
            shields.append(("array", x))
        else:
            # the top nets leave on the right above the offset capacitors, so they stop at channel 2
            reaches = {"two"} if port.x > ax1 - 10.0 else {"one", "two"}
            columns.append(Column(net, x, port=port.y, reaches=reaches, source="array"))

    # the pairs right of the nmos row, their tracks led left onto columns through both channels
    x = r.snap(nx1 + GAP)
    pair_right = x
    pair_top = ny1
    netlist = []
    for pair in pairs[::-1]:
        probe = gdstk.Cell("probe")
        _, pins, _, box = pair_block(probe, pair, 0, 0)
        leads = len(pins) + 1
        x_pair = r.snap(x + 0.6 + leads * LEAD_PITCH - (min(pin[1] for pin in pins) - box[0]))
        drawn, pins, ties, box = pair_block(top, pair, x_pair, ny0)
        netlist += drawn.netlist
        for net, x_end, y_pin in sorted(pins, key=lambda pin: -pin[2]):
            column_x = free(x + 0.3)
            lead_out(top, net, x_end, y_pin, column_x)
            columns.append(Column(net, column_x, port=y_pin, reaches={"one", "two"}))
        for net, x_tie, y_tie in ties:
            tie_up(top, x_tie, y_tie)
            used.append(x_tie)
            columns.append(Column(net, x_tie, port=y_tie, reaches={"one", "two"}))
        x = r.snap(box[2] + GAP)
        pair_right = max(pair_right, box[2])
        pair_top = max(pair_top, box[3])

    # the offset capacitors right of both, reaching channel 2 only, which lies above them
    right = r.snap(max(pair_right, px1) + GAP)
    offset_x = r.snap(right - ox0 + 1.0)
    while any(abs(offset_x + port.x - other) < LEAD_PITCH - 1e-6 for port in offset.ports.values() for other in used):
        offset_x = r.snap(offset_x + 0.05)
    offset_y = r.snap(ny0 - oy0)
    top.add(gdstk.Reference(offset.cell, (offset_x, offset_y)))
    for net, port in offset.ports.items():
        x = r.snap(offset_x + port.x)
        used.append(x)
        if port.layer == r.MET4:
            shields.append(("offset", x))
        else:
            columns.append(Column(net, x, port=r.snap(offset_y + port.y), reaches={"two"}))

    # a column of its own for every other net of both channels and for every port without one
    nets_one = set(one.nets())
    nets_two = {stub.net for stub in p_row.stubs} | {column.net for column in columns if "two" in column.reaches}
    for net in sorted((nets_one & nets_two) | set(PORTS)):
        joined = any(column.net == net and column.reaches == {"one", "two"} for column in columns)
        if joined or (net not in (nets_one & nets_two) and any(column.net == net for column in columns)):
            continue
        xs = sorted(stub.x for stub in one.stubs + p_row.stubs if stub.net == net)
        if not xs:
            raise ValueError(f"port {net} reaches no device")
        columns.append(Column(net, free(min(xs[len(xs) // 2], max(nx1, px1) - 1.0)), reaches={"one", "two"}))
    for _, x_shield in shields:
        two.reach.setdefault("VSS", []).append(x_shield)
    two.add(p_row.stubs)
    # a channel carries a net where a stub of it rises or where two of its columns meet
    for key, channel, stubs in (("one", one, n_row.stubs), ("two", two, p_row.stubs)):
        landing = collections.Counter(column.net for column in columns if key in column.reaches)
        rising = {stub.net for stub in stubs} | ({"VSS"} if key == "two" and shields else set())
        for column in columns:
            if key in column.reaches and (column.net in rising or landing[column.net] > 1):
                channel.reach.setdefault(column.net, []).append(column.x)

    # row p above channel 1, channel 2 above everything, the summing array on top
    one.y0 = r.snap(max(ny1, pair_top) + 0.6)
    one.assign()
    row_p_y = r.snap(one.y0 + one.height + 0.6 - py0)
    top.add(gdstk.Reference(p_row.cell, (0, row_p_y)))
    for stub in two.stubs:
        stub.y = r.snap(stub.y + row_p_y)
    two.assign()
    two.y0 = r.snap(max(row_p_y + py1, offset_y + oy1) + 0.6)
    array_y = r.snap(two.y0 + two.height + 0.6 - ay0)
    top.add(gdstk.Reference(array.cell, (array_x, array_y)))
    for column in columns:
        if column.source == "array":
            column.port = r.snap(array_y + column.port)
    one.draw(top)
    two.draw(top)

    # columns from their pin or highest track down to their lowest track, ports on to the foot of the cell
    bottom = r.snap(ny0 - 1.0)
    footed = set()
    for column in columns:
        ys = []
        for key, channel in (("one", one), ("two", two)):
            if key in column.reaches and column.x in channel.reach.get(column.net, []):
                ys.append(channel.y(column.net))
                via3(top, column.x, ys[-1])
        if column.port is not None:
            ys.append(column.port)
            if column.source == "array" or column.reaches == {"two"}:
                via3(top, column.x, column.port)
        if column.net in PORTS and column.net not in footed and "one" in column.reaches:
            ys.append(bottom)
            footed.add(column.net)
        column.low, column.high = min(ys), max(ys)
        rect(top, r.MET4, column.x - COLUMN / 2, column.low - COLUMN / 2 - 0.1, column.x + COLUMN / 2,
             column.high + COLUMN / 2 + 0.1)

    # the shields' side rings reach the ground track of channel 2 on metal 4
    ground = two.y("VSS")
    for where, x_shield in shields:
        via3(top, x_shield, ground)
        if where == "array":
            rect(top, r.MET4, x_shield - COLUMN / 2, ground - COLUMN / 2 - 0.1, x_shield + COLUMN / 2,
                 array_y + ay0 + 1.0)
        else:
            rect(top, r.MET4, x_shield - COLUMN / 2, offset_y + oy1 - 1.0, x_shield + COLUMN / 2,
                 ground + COLUMN / 2 + 0.1)


    # labels at the foot of the port columns, thick oxide over the devices
    for column in columns:
        if column.net in PORTS and column.low == bottom:
            label(top, column.net, r.MET4_LABEL, column.x, bottom)
    if footed != set(PORTS):
        raise ValueError(f"ports without a column: {sorted(set(PORTS) - footed)}")
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, r.HVI, x0, y0, x1, two.y0)
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    feet = {column.net: Port(column.net, r.MET4, column.x, bottom) for column in columns
            if column.net in PORTS and column.low == bottom}
    netlist += n_row.netlist + p_row.netlist + array.netlist + [f"XOFFSET_{line[1:]}" for line in offset.netlist]
    return Primitive(top, feet, netlist)


OWN = sizing.OWN
FEET_GAP = 0.4
RING_MARGIN = 0.6

# the ports leave on metal-3 lanes to the pair's left edge, one lane each, at EXIT_PITCH times the index below;
# the gap between the comparators takes the five nets whose columns lie right of the nrows, where the pairs' leads
# fill metal 3 above and below it, and the tails take the outer two, clear of the ground column's pad
EXITS = {12: "VPK", 11: "VREF", 10: "VDDA", 9: "BAZ", 8: "BAZB", 7: "BCM", 6: "SET_UPPER", 5: "RESET_UPPER",
         4: "QB_UPPER", 3: "Q_UPPER", 2: "TAIL_UPPER", 1: "ISOLATE", 0: "SAZB", -1: "PRSTB", -2: "TAIL_LOWER",
         -3: "Q_LOWER", -4: "QB_LOWER", -5: "RESET_LOWER", -6: "SET_LOWER", -7: "BCMB", -8: "LATCHB", -9: "LATCH",
         -10: "PRST", -11: "SAZ"}
EXIT_PITCH = LANE_PITCH
GROUND_BAR = 1.0


def comparator_pair(sizes=None):
    """The upper comparator above the lower one, which is mirrored so that their port columns meet, in a p+ ring."""
    top = gdstk.Cell("comparator_pair")
    upper, lower = comparator("upper", sizes), comparator("lower", sizes)
    if {net: port.x for net, port in upper.ports.items()} != {net: port.x for net, port in lower.ports.items()}:
        raise ValueError("the two comparators' port columns do not line up")
    end = r.snap(upper.ports["VSS"].y - COLUMN / 2 - 0.1)
    top.add(gdstk.Reference(upper.cell, (0, r.snap(FEET_GAP / 2 - end))))
    top.add(gdstk.Reference(lower.cell, (0, r.snap(end - FEET_GAP / 2)), x_reflection=True))

    # shared ports bridge the gap, each comparator's own ports end on either side of it
    half = FEET_GAP / 2
    for net, port in upper.ports.items():
        if net in OWN:
            rect(top, r.MET4, port.x - COLUMN / 2, half, port.x + COLUMN / 2, half + 0.5)
            label(top, f"{net}_UPPER", r.MET4_LABEL, port.x, half + 0.25)
            rect(top, r.MET4, port.x - COLUMN / 2, -half - 0.5, port.x + COLUMN / 2, -half)
            label(top, f"{net}_LOWER", r.MET4_LABEL, port.x, -half - 0.25)
        else:
            rect(top, r.MET4, port.x - COLUMN / 2, -half - 0.3, port.x + COLUMN / 2, half + 0.3)
            label(top, net, r.MET4_LABEL, port.x, 0)

    # outer ring, tied to the ground bridge by a wide metal-1 bar along the gap, which leaves at the left edge
    (x0, y0), (x1, y1) = top.bounding_box()
    left, bottom = r.snap(x0 - RING_MARGIN), r.snap(y0 - RING_MARGIN)
    ring = guard_ring("p", r.snap(x1 + RING_MARGIN - left), r.snap(y1 + RING_MARGIN - bottom), net="VSS",
                      name=f"{RING_PREFIX}p_comparator_pair")
    top.add(gdstk.Reference(ring.cell, (left, bottom)))
    (x0, y0), (x1, y1) = top.bounding_box()
    ground = upper.ports["VSS"].x
    rect(top, r.MET1, x0, -GROUND_BAR, ground + PAD_ALONG / 2, GROUND_BAR)
    via1(top, ground, 0)
    tie_up(top, ground, 0)
    ports = {"VSS": Port("VSS", r.MET1, x0, 0.0)}

    # every other port on its own lane to the left edge, joined to its column by a via3
    columns = {net: port.x for net, port in upper.ports.items()}
    columns.update({f"{net}_{side}": columns[net] for net in OWN for side in ("UPPER", "LOWER")})
    if sorted(EXITS.values()) != sorted(set(columns) - {"VSS"} - set(OWN)):
        raise ValueError("the exit lanes and the pair's ports differ")
    for index, net in EXITS.items():
        y = r.snap(index * EXIT_PITCH)
        if (net.endswith("_UPPER") and y < half + 0.2) or (net.endswith("_LOWER") and y > -half - 0.2):
            raise ValueError(f"{net} leaves on the wrong side of the gap")
        x = columns[net]
        rect(top, r.MET3, x0, y - LANE / 2, x + LANE_END, y + LANE / 2)
        via3(top, x, y)
        ports[net] = Port(net, r.MET3, x0, y)
    rect(top, r.HVI, x0, y0, x1, y1)
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    return Primitive(top, ports, sizing.comparator_pair().lines)


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(folder / f"{cell.name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.comparator")
    parser.add_argument("--out", default="build/gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    for drawn in (comparator("upper"), comparator("lower"), comparator_pair()):
        write(drawn.cell, args.out)
        (x0, y0), (x1, y1) = drawn.cell.bounding_box()
        print(f"wrote {args.out}/{drawn.cell.name}.gds, {x1 - x0:.1f} by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
