"""Unit MIM capacitor arrays (sky130_fd_pr__cap_mim_m3_1) with dummy units, a metal-5 shield and a metal-4 side ring."""

import gdstk

from . import rules as r
from .draw import Port, Primitive, label, place, rect, square

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_PREFIX = "mimarray_"
DUMMY = "."

# bottom plate: metal 3 under the capm, with a tab on its right side for the via2
TAB = r.snap(r.CAPM_VIA2_SPACE + r.VIA2_SIZE + r.MET3_VIA2_ENCLOSURE)
CONTACT = r.snap(r.CAPM_VIA3_ENCLOSURE + r.VIA3_SIZE / 2)

# wires
STRAP = r.snap(r.VIA3_SIZE + 2 * r.MET4_VIA3_ENCLOSURE)
LINE = r.snap(r.VIA2_SIZE + 2 * r.MET2_VIA2_ENCLOSURE_ONE)
BUS = r.snap(r.VIA3_SIZE + 2 * r.MET3_VIA3_ENCLOSURE_ONE)
TRUNK = 0.40
LINE_STEP = 1.0

# shield
PAD = r.snap(r.VIA4_SIZE + 2 * r.MET4_VIA4_ENCLOSURE)
RING = r.snap(r.VIA4_SIZE + r.MET4_VIA4_ENCLOSURE + r.MET5_VIA4_ENCLOSURE)
# Magic joins via4 cuts that lie via4.2 apart into one contact, which is then no longer a rectangle where the cuts
# are out of line, so via4 cuts out of line are kept this much further apart
APART = 0.1
CLEAR = r.snap(max(r.MET4_SPACE_WIDE, r.VIA4_SPACE + APART - 2 * r.MET4_VIA4_ENCLOSURE))
OUTSIDE = 0.5

# wires of two different top nets (summing nodes) run this far apart, well above m2.2 and m3.2, to keep their coupling low
TOP_SPACE = 1.0

# a dummy's pad must keep metal-4 spacing from the top strap that passes over it
LEAST_W = r.snap(PAD - TAB + r.CAPM_VIA3_ENCLOSURE - r.MET4_VIA3_ENCLOSURE + STRAP + r.MET4_SPACE)
LEAST_L = PAD


def pitch(w, l):
    """Distance between neighbouring units along x and y, set by Magic's 1.34 um from capm to another plate."""
    return (r.snap(w + TAB + r.CAPM_MET3_SPACE),
            r.snap(l + r.MET3_CAPM_ENCLOSURE + r.CAPM_MET3_SPACE))


def line_offsets(l, count):
    """Heights above a unit's capm of the metal-2 lines of count bottom nets, all within reach of the tab."""
    if count == 1:
        return [r.snap(l / 2)]
    reach = l - 2 * (r.VIA2_SIZE / 2 + r.MET3_VIA2_ENCLOSURE - r.MET3_CAPM_ENCLOSURE)
    step = min(LINE_STEP, int(reach / (count - 1) / r.GRID + 1e-6) * r.GRID)
    if step < LINE + r.MET2_SPACE - 1e-9:
        raise ValueError(f"a unit of l {l} um holds no more than {int(reach / (LINE + r.MET2_SPACE)) + 1} bottom-plate lines, "
                         f"not {count}")
    return [r.snap(l / 2 + (n - (count - 1) / 2) * step) for n in range(count)]


def _unit(cell, x, y, w, l, dummy):
    """One capm with its bottom plate; an active unit gets its top contacts, a dummy its pad to the shield."""
    rect(cell, r.CAPM, x, y, x + w, y + l)
    enclosure = r.MET3_CAPM_ENCLOSURE
    rect(cell, r.MET3, x - enclosure, y - enclosure, x + w + TAB, y + l + enclosure)
    inside = _cuts(y + r.CAPM_VIA3_ENCLOSURE, y + l - r.CAPM_VIA3_ENCLOSURE, r.VIA3_SIZE, r.VIA3_SPACE)
    if not dummy:
        for centre in inside:
            square(cell, r.VIA3, x + CONTACT, centre, r.VIA3_SIZE)
        return

    # both plates of a dummy go up to its own pad and through via4 to the shield
    pad_left = x + w + TAB - PAD
    rect(cell, r.MET4, pad_left, y, x + w + TAB, y + l)
    for centre in inside:
        square(cell, r.VIA3, x + w - CONTACT, centre, r.VIA3_SIZE)
    for centre in _cuts(y + r.MET4_VIA3_ENCLOSURE, y + l - r.MET4_VIA3_ENCLOSURE, r.VIA3_SIZE, r.VIA3_SPACE):
        square(cell, r.VIA3, x + w + CONTACT, centre, r.VIA3_SIZE)
    for centre in _cuts(y + r.MET4_VIA4_ENCLOSURE, y + l - r.MET4_VIA4_ENCLOSURE, r.VIA4_SIZE, r.VIA4_SPACE):
        square(cell, r.VIA4, pad_left + PAD / 2, centre, r.VIA4_SIZE)


def _cuts(start, end, size, space):
    """Centres of cuts at the least pitch, centred between start and end."""
    count = int((end - start + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError(f"no cut of {size} um fits between {start:g} and {end:g}")
    # snap the first centre alone, because a centre halfway between grid points rounds either way from cut to cut
    first = r.snap((start + end) / 2 - (count - 1) * (size + space) / 2)
    return [r.snap(first + n * (size + space)) for n in range(count)]


def _top_contact(l):
    """Lengths of the pieces of a dummy's top contact that Magic keeps, from the bottom up.

    Magic cannot stack via4 on a MIM cap contact and reads the via4, grown to the pad, in its place, so only the
    parts of the contact column between the pad's via4 cuts are left. Magic grows the via3 cuts by via3.4.
    """
    grown = r.VIA3_SIZE / 2 + r.MET3_VIA3_ENCLOSURE
    cuts = _cuts(r.CAPM_VIA3_ENCLOSURE, l - r.CAPM_VIA3_ENCLOSURE, r.VIA3_SIZE, r.VIA3_SPACE)
    start, end = cuts[0] - grown, cuts[-1] + grown
    pieces = []
    for centre in _cuts(r.MET4_VIA4_ENCLOSURE, l - r.MET4_VIA4_ENCLOSURE, r.VIA4_SIZE, r.VIA4_SPACE):
        if centre - PAD / 2 > start:
            pieces.append(min(centre - PAD / 2, end) - start)
        start = max(start, centre + PAD / 2)
    if end > start:
        pieces.append(end - start)
    return [r.snap(piece) for piece in pieces if piece > 1e-9]


def _runs(column):
    """Top nets of a column's units from top to bottom, with repeats merged."""
    runs = []
    for net in column:
        if net is not None and (not runs or runs[-1] != net):
            runs.append(net)
    return runs


def mim_array(w, l, assignment, capacitors, dummies=1, shield="SHIELD", name=None, edge=None):
    """A grid of w by l cap_mim_m3_1 units inside a ring of dummies, dummies units wide, under a metal-5 shield.

    assignment holds the rows of the map, top row first, one character per unit, where "." is a dummy. capacitors
    gives each other character as (capacitor name, top net, bottom net). Every dummy has both plates on the shield.
    Bottom plates reach metal-2 lines under their row, which leave to the left under the side ring onto metal-3
    trunks. Top plates reach a metal-4 strap over their column. A column holds at most two runs of top nets: the
    upper run leaves upward and the lower run downward, each onto a metal-3 bus that leaves to the right under the
    side ring. Ports are the top and bottom nets on metal 3 and the shield on metal 4.

    edge, when given, narrows the dummies of the ring to edge um across it: edge by l in the side columns, w by edge
    in the top and bottom rows and edge by edge in the corners. Dummies inside the map stay w by l.
    """
    w, l = r.snap(w), r.snap(l)
    if w < LEAST_W - 1e-9 or l < LEAST_L - 1e-9:
        raise ValueError(f"a unit must be at least {LEAST_W:g} um wide and {LEAST_L:g} um long, not {w:g} by {l:g}")
    if edge is not None:
        edge = r.snap(edge)
        if edge < LEAST_W - 1e-9 or edge < LEAST_L - 1e-9:
            raise ValueError(f"a dummy of the ring must be at least {max(LEAST_W, LEAST_L):g} um across, not {edge:g}")
    # every length of dummy drawn must leave Magic a whole top contact
    lengths = set()
    if dummies:
        lengths |= {l, l if edge is None else edge}
    if any(DUMMY in line for line in assignment):
        lengths.add(l)
    for length in sorted(lengths):
        pieces = _top_contact(length)
        if not pieces or min(pieces) < r.VIA3_SIZE + 2 * r.MET3_VIA3_ENCLOSURE - 1e-9:
            raise ValueError(f"dummies {length:g} um long leave Magic no whole top contact beside their via4")
    if not assignment or not assignment[0] or len({len(line) for line in assignment}) != 1:
        raise ValueError("the map must hold rows of equal, non-zero length")
    if dummies < 0 or int(dummies) != dummies:
        raise ValueError(f"the dummy ring is a whole number of units wide, not {dummies}")
    unknown = {symbol for line in assignment for symbol in line if symbol != DUMMY and symbol not in capacitors}
    if unknown:
        raise ValueError(f"the map uses {', '.join(sorted(unknown))}, which name no capacitor")
    if DUMMY in capacitors:
        raise ValueError(f"'{DUMMY}' marks a dummy unit and cannot name a capacitor")
    used = {symbol for line in assignment for symbol in line if symbol != DUMMY}
    if not used:
        raise ValueError("the map holds no capacitor unit")
    tops = list(dict.fromkeys(capacitors[s][1] for line in assignment for s in line if s != DUMMY))
    bottoms = list(dict.fromkeys(capacitors[s][2] for line in assignment for s in line if s != DUMMY))
    if set(tops) & set(bottoms) or shield in tops:
        raise ValueError("top nets, bottom nets and the shield net must all differ, but the shield may be a bottom net")
    offsets = dict(zip(bottoms, line_offsets(l, len(bottoms))))

    # the grid with its dummy ring; row 0 is the top
    rows, columns = len(assignment) + 2 * dummies, len(assignment[0]) + 2 * dummies
    grid = [[None] * columns for _ in range(rows)]
    for row_index, line in enumerate(assignment):
        for column_index, symbol in enumerate(line):
            if symbol != DUMMY:
                grid[row_index + dummies][column_index + dummies] = symbol

    # unit sizes and origins, the bottom row at y = 0
    def size(index, count, inner):
        return inner if edge is None or dummies <= index < count - dummies else edge

    widths = [size(column_index, columns, w) for column_index in range(columns)]
    heights = [size(row_index, rows, l) for row_index in range(rows)]
    column_x = [0.0]
    for width in widths[:-1]:
        column_x.append(r.snap(column_x[-1] + pitch(width, l)[0]))
    row_y = [0.0]
    for height in reversed(heights[1:]):
        row_y.insert(0, r.snap(row_y[0] + pitch(w, height)[1]))

    def origin(row_index, column_index):
        return column_x[column_index], row_y[row_index]

    if not name:
        name = f"{MIM_PREFIX}{w:g}x{l:g}_{len(assignment)}x{len(assignment[0])}"
        name = (name if edge is None else f"{name}_edge{edge:g}").replace(".", "p")
    cell = gdstk.Cell(name)

    # units, and the netlist in reading order
    netlist = []
    counts = {}
    for row_index in range(rows):
        for column_index in range(columns):
            symbol = grid[row_index][column_index]
            x, y = origin(row_index, column_index)
            width, height = widths[column_index], heights[row_index]
            _unit(cell, x, y, width, height, symbol is None)
            capacitor, top, bottom = ("DUMMY", shield, shield) if symbol is None else capacitors[symbol]
            counts[capacitor] = counts.get(capacitor, 0) + 1
            netlist.append(f"X{capacitor}_{counts[capacitor]} {top} {bottom} {MODEL} W={width:g} L={height:g}")

    # top nets: runs per column, buses above and below
    upper, lower = {}, {}
    for column_index in range(columns):
        column = [None if grid[row][column_index] is None else capacitors[grid[row][column_index]][1] for row in range(rows)]
        runs = _runs(column)
        if len(runs) > 2:
            raise ValueError(f"column {column_index - dummies} of the map holds {len(runs)} runs of top nets; at most two can leave it")
        for direction, net in zip((upper, lower), runs):
            direction.setdefault(net, []).append(column_index)
    capm_top = origin(0, 0)[1] + heights[0]
    bus_pitch = BUS + TOP_SPACE
    upper_y = {net: r.snap(capm_top + r.CAPM_MET3_SPACE + BUS / 2 + n * bus_pitch) for n, net in enumerate(upper)}
    lower_y = {net: r.snap(-r.CAPM_MET3_SPACE - BUS / 2 - n * bus_pitch) for n, net in enumerate(lower)}

    # straps over each column, from its farthest unit to the bus of its run
    strap_left = r.CAPM_VIA3_ENCLOSURE - r.MET4_VIA3_ENCLOSURE
    for buses, runs_of, upward in ((upper_y, upper, True), (lower_y, lower, False)):
        for net, used_columns in runs_of.items():
            for column_index in used_columns:
                members = [row for row in range(rows) if grid[row][column_index] is not None
                           and capacitors[grid[row][column_index]][1] == net]
                x = origin(0, column_index)[0]
                if upward:
                    start = origin(max(members), column_index)[1]
                    end = buses[net] + r.VIA3_SIZE / 2 + r.MET4_VIA3_ENCLOSURE
                else:
                    start = origin(min(members), column_index)[1] + l
                    end = buses[net] - r.VIA3_SIZE / 2 - r.MET4_VIA3_ENCLOSURE
                rect(cell, r.MET4, x + strap_left, start, x + strap_left + STRAP, end)
                square(cell, r.VIA3, x + CONTACT, buses[net], r.VIA3_SIZE)

    # extent of the plates and buses, and the side ring around them
    core_left = -r.MET3_CAPM_ENCLOSURE
    core_right = origin(0, columns - 1)[0] + widths[-1] + TAB
    core_bottom = -r.MET3_CAPM_ENCLOSURE
    core_top = capm_top + r.MET3_CAPM_ENCLOSURE
    inner_top = max([core_top] + [y + BUS / 2 for y in upper_y.values()]) + CLEAR
    inner_bottom = min([core_bottom] + [y - BUS / 2 for y in lower_y.values()]) - CLEAR
    inner_left, inner_right = core_left - CLEAR, core_right + CLEAR
    left, bottom_edge, right, top_edge = inner_left - RING, inner_bottom - RING, inner_right + RING, inner_top + RING
    rect(cell, r.MET4, left, bottom_edge, right, inner_bottom)
    rect(cell, r.MET4, left, inner_top, right, top_edge)
    rect(cell, r.MET4, left, inner_bottom, inner_left, inner_top)
    rect(cell, r.MET4, inner_right, inner_bottom, right, inner_top)
    rect(cell, r.MET5, left, bottom_edge, right, top_edge)

    # via4 along the ring, kept clear of the plate's outer edge by m5.3
    outer = r.MET5_VIA4_ENCLOSURE + r.VIA4_SIZE / 2
    for x in _cuts(left + r.MET5_VIA4_ENCLOSURE, right - r.MET5_VIA4_ENCLOSURE, r.VIA4_SIZE, r.VIA4_SPACE):
        for y in (bottom_edge + outer, top_edge - outer):
            square(cell, r.VIA4, x, y, r.VIA4_SIZE)
    corner = r.MET5_VIA4_ENCLOSURE + r.VIA4_SIZE + r.VIA4_SPACE + APART
    for y in _cuts(bottom_edge + corner, top_edge - corner, r.VIA4_SIZE, r.VIA4_SPACE):
        for x in (left + outer, right - outer):
            square(cell, r.VIA4, x, y, r.VIA4_SIZE)

    # bottom plates: a metal-2 line per net and row, out to the left onto a metal-3 trunk
    ports = {}
    via2_x = w + r.CAPM_VIA2_SPACE + r.VIA2_SIZE / 2
    trunk_x = {net: r.snap(left - OUTSIDE - TRUNK / 2 - n * (TRUNK + r.MET3_SPACE)) for n, net in enumerate(bottoms)}
    reached = {net: [] for net in bottoms}
    for row_index in range(rows):
        for net in bottoms:
            members = [column for column in range(columns) if grid[row_index][column] is not None
                       and capacitors[grid[row_index][column]][2] == net]
            if not members:
                continue
            y = origin(row_index, 0)[1] + offsets[net]
            far = origin(row_index, max(members))[0] + via2_x
            rect(cell, r.MET2, trunk_x[net] - LINE / 2, y - LINE / 2, far + LINE / 2, y + LINE / 2)
            for column in members:
                square(cell, r.VIA2, origin(row_index, column)[0] + via2_x, y, r.VIA2_SIZE)
            square(cell, r.VIA2, trunk_x[net], y, r.VIA2_SIZE)
            reached[net].append(y)
    for net, heights in reached.items():
        reach = r.VIA2_SIZE / 2 + r.MET3_SPACE
        rect(cell, r.MET3, trunk_x[net] - TRUNK / 2, min(heights) - reach, trunk_x[net] + TRUNK / 2, max(heights) + reach)
        ports[net] = Port(net, r.MET3, trunk_x[net], r.snap((min(heights) + max(heights)) / 2))

    # top nets: buses out to the right, a metal-2 jumper where a net has a bus on both sides
    column_pitch = LINE + TOP_SPACE
    end_reach = r.VIA2_SIZE / 2 + r.MET3_VIA2_ENCLOSURE
    for n, net in enumerate(tops):
        x = r.snap(right + OUTSIDE + LINE / 2 + n * column_pitch)
        for buses, runs_of in ((upper_y, upper), (lower_y, lower)):
            if net in buses:
                start = origin(0, min(runs_of[net]))[0] + strap_left
                rect(cell, r.MET3, start, buses[net] - BUS / 2, x + end_reach, buses[net] + BUS / 2)
        if net in upper_y and net in lower_y:
            for y in (upper_y[net], lower_y[net]):
                square(cell, r.VIA2, x, y, r.VIA2_SIZE)
            rect(cell, r.MET2, x - LINE / 2, lower_y[net] - LINE / 2, x + LINE / 2, upper_y[net] + LINE / 2)
        ports[net] = Port(net, r.MET3, x, upper_y.get(net, lower_y.get(net)))

    # a bottom net that is also the shield joins the side ring from its trunk
    if shield in bottoms:
        trunk = ports[shield]
        rect(cell, r.MET4, trunk.x - STRAP / 2, trunk.y - STRAP / 2, left + RING, trunk.y + STRAP / 2)
        square(cell, r.VIA3, trunk.x, trunk.y, r.VIA3_SIZE)

    ports = {net: ports[net] for net in tops + bottoms}
    ports[shield] = Port(shield, r.MET4, left + RING / 2, r.snap((inner_bottom + inner_top) / 2))
    return Primitive(cell, ports, netlist)


def common_centroid(rows, columns, ratio, symbols="AB"):
    """A map of two capacitors in the ratio (a, b) whose units are placed in pairs mirrored through the centre.

    Each capacitor's units are point-symmetric about the centre of the map, so both centroids lie there. The pairs of
    the smaller capacitor are chosen one at a time, each as far as possible from those already placed, and among equal
    choices the one that loads its rows and columns least.
    """
    total = rows * columns
    a, b = ratio
    if rows < 1 or columns < 1 or a < 1 or b < 1 or total * a % (a + b):
        raise ValueError(f"{rows} x {columns} units cannot be split in the ratio {a}:{b}")
    count = total * min(a, b) // (a + b)
    few, many = symbols if a <= b else symbols[::-1]
    if total % 2 == 0 and count % 2:
        raise ValueError(f"{count} units of {few} cannot be placed in mirrored pairs")

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def distance(one, other):
        return (one[0] - other[0]) ** 2 + (one[1] - other[1]) ** 2

    chosen = []
    row_load, column_load = [0] * rows, [0] * columns
    half = [(p // columns, p % columns) for p in range(total // 2)]
    for _ in range(count // 2):
        def score(place):
            twin = mirror(place)
            nearest = min([distance(place, other) for other in chosen] + [distance(place, twin)])
            load = row_load[place[0]] + row_load[twin[0]] + column_load[place[1]] + column_load[twin[1]]
            return -nearest, load, place
        best = min((place for place in half if place not in chosen), key=score)
        for place in (best, mirror(best)):
            chosen.append(place)
            row_load[place[0]] += 1
            column_load[place[1]] += 1
    if total % 2 and count % 2:
        chosen.append((rows // 2, columns // 2))

    grid = [[many] * columns for _ in range(rows)]
    for i, j in chosen:
        grid[i][j] = few
    return ["".join(line) for line in grid]


def symmetric_map(rows, columns, counts):
    """Rows of a map holding two capacitors whose units lie in pairs mirrored through the centre.

    A capacitor with an odd count takes the centre place where the map has one. Where it has none, or where both
    counts are odd, the odd unit sits next to the centre and its mirror place holds a dummy, which moves that
    capacitor's centroid by a fraction of a pitch over its unit count. The smaller capacitor's pairs are spread as in
    common_centroid, and the larger one takes every other place.
    """
    (few, few_count), (many, many_count) = sorted(counts.items(), key=lambda item: (item[1], item[0]))
    total = rows * columns
    if rows < 1 or columns < 1 or few_count < 1 or few_count + many_count > total:
        raise ValueError(f"{rows} x {columns} places cannot hold {few_count} and {many_count} units")

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def distance(one, other):
        return (one[0] - other[0]) ** 2 + (one[1] - other[1]) ** 2

    middle = ((rows - 1) / 2, (columns - 1) / 2)
    places = [(i, j) for i in range(rows) for j in range(columns)]
    grid = {}
    left = {few: few_count, many: many_count}
    if total % 2:
        centre = (rows // 2, columns // 2)
        odd = [symbol for symbol in (few, many) if left[symbol] % 2]
        grid[centre] = odd[0] if odd else DUMMY
        if odd:
            left[odd[0]] -= 1
    for symbol in (few, many):
        if left[symbol] % 2:
            near = min((place for place in places if place not in grid and mirror(place) not in grid),
                       key=lambda place: (distance(place, middle), place))
            grid[near], grid[mirror(near)] = symbol, DUMMY
            left[symbol] -= 1

    chosen = [place for place, symbol in grid.items() if symbol == few]
    row_load, column_load = [0] * rows, [0] * columns
    for _ in range(left[few] // 2):
        def score(place):
            twin = mirror(place)
            nearest = min([distance(place, other) for other in chosen] + [distance(place, twin)])
            load = row_load[place[0]] + row_load[twin[0]] + column_load[place[1]] + column_load[twin[1]]
            return -nearest, load, place
        free = [place for place in places if place not in grid and place <= mirror(place)]
        if not free:
            raise ValueError(f"no mirrored pair of places is left for {few}")
        best = min(free, key=score)
        for place in (best, mirror(best)):
            grid[place] = few
            chosen.append(place)
            row_load[place[0]] += 1
            column_load[place[1]] += 1
    rest = [place for place in places if place not in grid]
    if len(rest) != left[many]:
        raise ValueError(f"{len(rest)} places are left for {left[many]} units of {many}")
    for place in rest:
        grid[place] = many
    return ["".join(grid[(i, j)] for j in range(columns)) for i in range(rows)]


def centroid(assignment, symbol):
    """Mean (row, column) of a symbol's units."""
    places = [(i, j) for i, line in enumerate(assignment) for j, s in enumerate(line) if s == symbol]
    return sum(i for i, _ in places) / len(places), sum(j for _, j in places) / len(places)


LABELS = {r.MET2: r.MET2_LABEL, r.MET3: r.MET3_LABEL, r.MET4: r.MET4_LABEL, r.MET5: r.MET5_LABEL}


def array_cell(name, assignment, capacitors, w=3.0, l=3.0, edge=None):
    """A test cell holding one array with every port labelled on its metal, and its schematic."""
    top = gdstk.Cell(name)
    array = mim_array(w, l, assignment, capacitors, name=f"{MIM_PREFIX}{name}", edge=edge)
    ports = place(top, array, 0, 0)
    for net, port in ports.items():
        label(top, net, LABELS[port.layer], port.x, port.y)
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, r.BOUNDARY, x0, y0, x1, y1)
    lines = [f"* {name}: test cell of the abelock primitives, written by abelock.layout.mim",
             f".subckt {name} {' '.join(ports)}", *array.netlist, f".ends {name}", ""]
    return top, "\n".join(lines)


# C_th and C_in share the summing node as top plate, in the ratio 1:3
EIGHT = common_centroid(8, 8, (1, 3), "TI")

TEST_CELLS = {
    "mim_2x2": lambda name: array_cell(name, common_centroid(2, 2, (1, 1), "AB"),
                                       {"A": ("CA", "TOPA", "BOTA"), "B": ("CB", "TOPB", "BOTB")}),
    "mim_8x8": lambda name: array_cell(name, EIGHT, {"T": ("CTH", "SUM", "TH"), "I": ("CIN", "SUM", "IN")}),
    "mim_edge": lambda name: array_cell(name, common_centroid(2, 3, (1, 2), "TI"),
                                        {"T": ("CTH", "SUM", "TH"), "I": ("CIN", "SUM", "IN")}, 9.0, 9.0, 3.0),
}
