"""Layout of the window block: comparator_pair and the support cells, their wiring, guard ring and ports."""

import argparse
import pathlib

import gdstk

from ..sizing import window as sizing
from . import rules as r
from . import support
from .comparator import COLUMN, EXIT_PITCH, GROUND_BAR, LANE, LANE_END, comparator_pair, via1, via3, write
from .draw import Port, Primitive, label, rect, square
from .rings import RING_PREFIX, guard_ring, tap_width

PITCH = EXIT_PITCH
# central channel, in lane indices above and below the pair's exit lanes: clock-only nets on top, the rest below
TOP_LANES = ("VSS", "tn", "run", "stop", "VCCD", "PD", "CLK")
BOTTOM_LANES = ("ck", "wake_rn", "UP", "DOWN")
# bias channel, from the flags cell down to the bias cell; the mirror gate runs between ground and supply
BIAS_LANES = ("VSS", "tn", "VDDA", "run", "stop", "wake_rn", "tail_lower", "tail_upper")
# spine tracks from the ring to the pair; the mirror gate lies between a ground and a supply track
SPINE = ("VSS", "tn", "VDDA", "run", "stop", "wake_rn", "tail_lower", "tail_upper", "VREF", "VPK")
WIDE = {"VDDA": 1.5}
LEFT_PINS = ("CLK", "PD", "UP", "DOWN", "VCCD", "VSS")
TOP_PINS = ("VPK", "VREF", "VDDA")
CELL_GAP = 0.5
RING_GAP = 2.0
SPINE_GAP = 0.6
SHIFT_STEP = 0.05


def nets_of():
    """For each cell of the window schematic, its ports mapped to the window's nets."""
    library = {cell.name: cell for cell in sizing.netlists(sizing.SIZES)[0]}
    window = library["window"]
    maps = {}
    for line in window.lines:
        words = line.split()
        cell = library[words[-1]]
        maps[cell.name] = dict(zip(cell.ports, words[1:-1]))
    return window.ports, maps


def lane_y(index):
    return r.snap(index * PITCH)


def feet(primitive, mapping, dx, dy, flipped):
    """(net, x, y) of each port foot of a placed support cell, in window nets."""
    found = []
    for name, port in primitive.ports.items():
        y = -port.y if flipped else port.y
        found.append((mapping[name], r.snap(port.x + dx), r.snap(y + dy)))
    return found


def clashes(upper, lower, lanes):
    """Pairs of columns of different nets, one from above and one from below, that would touch."""
    found = []
    for net_a, x_a, _ in upper:
        for net_b, x_b, _ in lower:
            if net_a == net_b or net_a not in lanes or net_b not in lanes:
                continue
            if abs(x_a - x_b) < COLUMN + r.MET4_SPACE and lanes[net_a] - lanes[net_b] < 2:
                found.append((net_a, net_b))
    return found


def drop(cell, x, y_from, y_to):
    """A metal-4 column from a port foot to a lane, with its via3."""
    low, high = sorted((y_from, y_to))
    rect(cell, r.MET4, x - COLUMN / 2, low - COLUMN / 2 - 0.1, x + COLUMN / 2, high + COLUMN / 2 + 0.1)
    via3(cell, x, y_to)


def down_to_metal1(cell, x, y):
    """A metal-3 lane taken down to metal 1 through via2 and via1."""
    square(cell, r.VIA2, x, y, r.VIA2_SIZE)
    rect(cell, r.MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    via1(cell, x, y, upright=True)


def window(sizes=None):
    ports, maps = nets_of()
    top = gdstk.Cell("window")
    pair = comparator_pair(sizes)
    bias, clock, flags = support.bias(sizes), support.clock(sizes), support.flags(sizes)
    (px0, py0), (px1, py1) = pair.cell.bounding_box()

    # central channel: the pair's exit lanes in the middle, then the clock's and the flags' own nets
    lanes = {}
    for name, port in pair.ports.items():
        if port.layer == r.MET3:
            lanes[maps["comparator_pair"][name]] = round(port.y / PITCH)
    high, low = max(lanes.values()), min(lanes.values())
    for offset, net in enumerate(TOP_LANES, 1):
        lanes[net] = high + offset
    for offset, net in enumerate(BOTTOM_LANES, 1):
        lanes[net] = low - offset
    channel_top = lane_y(max(lanes.values())) + LANE / 2 + CELL_GAP
    channel_bottom = lane_y(min(lanes.values())) - LANE / 2 - CELL_GAP

    # clock above with its feet down, flags below turned over with its feet up, shifted until no two columns meet
    (cx0, cy0), (cx1, cy1) = clock.cell.bounding_box()
    (fx0, fy0), (fx1, fy1) = flags.cell.bounding_box()
    right = 0.0
    clock_at = (r.snap(right - cx1), r.snap(channel_top - cy0))
    clock_feet = feet(clock, maps["clock"], *clock_at, False)
    shift = 0.0
    while True:
        flags_at = (r.snap(right - fx1 - shift), r.snap(channel_bottom + fy0))
        flags_feet = feet(flags, maps["flags"], *flags_at, True)
        if not clashes(clock_feet, flags_feet, lanes):
            break
        shift = r.snap(shift + SHIFT_STEP)
        if shift > cx1 - cx0:
            raise ValueError("no shift of the flags cell keeps its columns off the clock's")
    top.add(gdstk.Reference(clock.cell, clock_at))
    top.add(gdstk.Reference(flags.cell, flags_at, x_reflection=True))

    # bias below flags, turned over, with its own channel between them
    (bx0, by0), (bx1, by1) = bias.cell.bounding_box()
    flags_bottom = r.snap(flags_at[1] - fy1)
    bias_lanes = {net: index for index, net in enumerate(BIAS_LANES)}
    first_bias_lane = r.snap(flags_bottom - CELL_GAP - LANE / 2)
    bias_y = {net: r.snap(first_bias_lane - index * PITCH) for net, index in bias_lanes.items()}
    bias_at = (r.snap(right - bx1), r.snap(min(bias_y.values()) - LANE / 2 - CELL_GAP + by0))
    bias_feet = feet(bias, maps["bias"], *bias_at, True)
    top.add(gdstk.Reference(bias.cell, bias_at, x_reflection=True))

    # p+ ring round the support cells, between their digital swings and the pair
    boxes = [(clock_at[0] + cx0, clock_at[1] + cy0, clock_at[0] + cx1, clock_at[1] + cy1),
             (flags_at[0] + fx0, flags_at[1] - fy1, flags_at[0] + fx1, flags_at[1] - fy0),
             (bias_at[0] + bx0, bias_at[1] - by1, bias_at[0] + bx1, bias_at[1] - by0)]
    hole = [r.snap(min(box[0] for box in boxes) - RING_GAP), r.snap(min(box[1] for box in boxes) - RING_GAP),
            r.snap(max(box[2] for box in boxes) + RING_GAP), r.snap(max(box[3] for box in boxes) + RING_GAP)]
    width = tap_width(1)
    ring = guard_ring("p", hole[2] - hole[0], hole[3] - hole[1], net="VSS", name=f"{RING_PREFIX}p_window_support")
    top.add(gdstk.Reference(ring.cell, (hole[0], hole[1])))
    ring_left, ring_right = r.snap(hole[0] - width / 2), r.snap(hole[2] + width / 2)
    left_edge = r.snap(hole[0] - width - r.IMPLANT_ENCLOSURE)

    # spine tracks between the ring and the pair
    x = r.snap(hole[2] + width + SPINE_GAP)
    track = {}
    for net in SPINE:
        wide = WIDE.get(net, COLUMN)
        track[net] = r.snap(x + wide / 2)
        x = r.snap(x + wide + r.MET4_SPACE)
    # the pair right of the spine, its exit lanes level with the central channel
    pair_x = r.snap(x + SPINE_GAP - px0)
    top.add(gdstk.Reference(pair.cell, (pair_x, 0)))
    px0 = r.snap(px0 + pair_x)
    top_edge = r.snap(max(py1, top.bounding_box()[1][1]))

    # lanes: from the leftmost column or the left edge to the rightmost column, track, ring or the pair
    def lay(net, y, columns, pair_end, ground):
        xs = [x for _, x, _ in columns]
        if net in track:
            xs.append(track[net])
        if pair_end:
            xs.append(px0 + LANE_END)
        if ground:
            xs += [ring_left, ring_right]
            down_to_metal1(top, ring_left, y)
            down_to_metal1(top, ring_right, y)
        if not xs:
            raise ValueError(f"{net} has a lane and nothing on it")
        low = left_edge if net in LEFT_PINS else min(xs) - LANE_END
        rect(top, r.MET3, low, y - LANE / 2, max(xs) + LANE_END, y + LANE / 2)
        for _, x_column, y_foot in columns:
            drop(top, x_column, y_foot, y)
        if net in track:
            via3(top, track[net], y)
        if net in LEFT_PINS:
            label(top, net, r.MET3_LABEL, left_edge + 0.1, y)

    central = [foot for foot in clock_feet + flags_feet if foot[0] in lanes]
    pair_nets = {maps["comparator_pair"][name] for name, port in pair.ports.items() if port.layer == r.MET3}
    unplaced = {foot[0] for foot in clock_feet + flags_feet} - set(lanes)
    if unplaced:
        raise ValueError(f"clock or flags ports {sorted(unplaced)} have no lane")
    for net, index in lanes.items():
        lay(net, lane_y(index), [foot for foot in central if foot[0] == net], net in pair_nets, net == "VSS")
    open_bias = {foot[0] for foot in bias_feet} - set(bias_lanes) - {"bias_good", "vdda_ok"}
    if open_bias:
        raise ValueError(f"bias ports {sorted(open_bias)} have no lane")
    for net, y in bias_y.items():
        lay(net, y, [foot for foot in bias_feet if foot[0] == net], False, net == "VSS")

    # spine tracks span their lanes; the supply and the inputs go on to the top edge
    for net, x in track.items():
        ys = [bias_y[net]] if net in bias_y else []
        if net in lanes:
            ys.append(lane_y(lanes[net]))
        if net in TOP_PINS:
            ys.append(top_edge - COLUMN / 2 - 0.1)
        half = WIDE.get(net, COLUMN) / 2
        rect(top, r.MET4, x - half, min(ys) - COLUMN / 2 - 0.1, x + half, max(ys) + COLUMN / 2 + 0.1)
        if net in TOP_PINS:
            label(top, net, r.MET4_LABEL, x, top_edge - 0.1)

    # the pair's ground bar carried on metal 1 to the ring
    rect(top, r.MET1, ring_right - 0.1, -GROUND_BAR, px0 + 0.5, GROUND_BAR)

    missing = set(ports) - set(LEFT_PINS) - set(TOP_PINS)
    if missing:
        raise ValueError(f"ports {sorted(missing)} reach no edge")
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    pins = {net: Port(net, r.MET3, left_edge, lane_y(lanes[net])) for net in LEFT_PINS}
    pins.update({net: Port(net, r.MET4, track[net], top_edge) for net in TOP_PINS})
    return Primitive(top, pins, sizing.window(sizing.SIZES).lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelock.layout.window")
    parser.add_argument("--out", default="build/gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    drawn = window()
    write(drawn.cell, args.out)
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    print(f"wrote {args.out}/window.gds, {x1 - x0:.1f} by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):,.0f} um2")


if __name__ == "__main__":
    main()
