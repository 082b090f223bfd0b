"""Check that every row of a common-centroid pair ends in dummy fingers whose gates are tied to the guard ring's net."""

import sys

import klayout.db as db

from abelock.checks import files
from abelock.layout import rules
from abelock.layout.matched import PAIR_PREFIX
from abelock.layout.rings import RING_PREFIX

CONDUCTORS = {
    "poly": rules.POLY, "licon": rules.LICON, "li1": rules.LI, "mcon": rules.MCON, "met1": rules.MET1,
    "via1": rules.VIA1, "met2": rules.MET2, "via2": rules.VIA2, "met3": rules.MET3, "tap": rules.TAP,
}
CONNECTIONS = [
    ("poly", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
    ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
]


def flat_region(layout, cell, layer):
    return db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*layer))).merged()


def ring_tap(layout, cell):
    """The names of the guard-ring cells below the pair, and their merged tap in the pair's coordinates."""
    names = sorted(layout.cell(index).name for index in cell.called_cells()
                   if layout.cell(index).name.startswith(RING_PREFIX))
    tap = db.Region()
    shapes = db.RecursiveShapeIterator(layout, cell, layout.layer(*rules.TAP))
    while not shapes.at_end():
        path = [layout.cell(element.inst().cell_index).name for element in shapes.path()]
        polygon = shapes.shape().polygon
        if polygon is not None and any(name.startswith(RING_PREFIX) for name in path):
            tap.insert(polygon.transformed(shapes.trans()))
        shapes.next()
    return names, tap.merged()


def inside_point(polygon):
    """A point inside the polygon: the centre of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    return max(pieces, key=lambda piece: piece.area()).bbox().center()


class Nets:
    """Flat connectivity of one pair cell through poly, the contacts, li1, the metals and the tap."""

    def __init__(self, layout, cell):
        self.regions = {name: flat_region(layout, cell, layer) for name, layer in CONDUCTORS.items()}
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, region in self.regions.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in CONNECTIONS:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def probe(self, layer, polygon):
        point = inside_point(polygon)
        net = self.l2n.probe_net(self.regions[layer], point)
        if net is None:
            raise RuntimeError(f"no {layer} net at ({point.x}, {point.y}) dbu")
        return net.cluster_id

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(self.l2n.netlist().top_circuit().net_by_cluster_id(net),
                                      self.regions[layer], True)


class Row:
    """The gates on one diffusion, ordered along it, with the names of its two ends."""

    def __init__(self, diffusion, gates):
        self.box = diffusion.bbox()
        centres = [gate.bbox().center() for gate in gates]
        spread_x = max(c.x for c in centres) - min(c.x for c in centres)
        spread_y = max(c.y for c in centres) - min(c.y for c in centres)
        along_x = spread_x >= spread_y if len(gates) > 1 else self.box.width() >= self.box.height()
        axis = (lambda gate: gate.bbox().center().x) if along_x else (lambda gate: gate.bbox().center().y)
        self.gates = sorted(gates, key=axis)
        self.ends = ("left", "right") if along_x else ("bottom", "top")


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def describe(nets, net, other_gates, regions):
    """Why an end gate that is not on the rail fails: it floats, or it is on another net of the pair."""
    reached = []
    if other_gates:
        reached.append(plural(other_gates, "other gate"))
    if regions:
        reached.append(plural(regions, "source or drain region"))
    if not nets.shapes(net, "tap").is_empty():
        reached.append("a tap")
    if not nets.shapes(net, "met2").is_empty():
        reached.append("metal 2")
    if not reached:
        if nets.shapes(net, "licon").is_empty():
            return "gate floats (no poly contact)"
        return "gate floats (its contacts reach no tap, source or drain region, other gate or metal 2)"
    reason = f"gate on another net than the rail (it reaches {', '.join(reached)})"
    if other_gates:
        reason += ", so the end finger is an active device and the dummy is missing"
    return reason


def check_pair(layout, cell):
    """(reasons, summary) for one pair cell; it passes when reasons is empty."""
    rings, tap = ring_tap(layout, cell)
    if not rings:
        return [f"no guard ring (no cell named {RING_PREFIX}* inside the pair)"], None
    if tap.is_empty():
        return [f"guard ring {', '.join(rings)} holds no tap, so the rail is unknown"], None

    # the rail is the net of the ring's tap
    nets = Nets(layout, cell)
    rails = {nets.probe("tap", polygon) for polygon in tap.each()}
    if len(rails) != 1:
        return [f"the guard ring's tap is on {len(rails)} nets, so the rail is unknown"], None
    rail = rails.pop()

    # rows of gates, one a diffusion polygon
    diffusion = flat_region(layout, cell, rules.DIFF)
    gates = (nets.regions["poly"] & diffusion).merged()
    rows = []
    for polygon in diffusion.each():
        inside = list(gates.interacting(db.Region(polygon)).each())
        if inside:
            rows.append(Row(polygon, inside))
    if not rows:
        return ["no gate over diffusion"], None
    rows.sort(key=lambda row: (row.box.bottom, row.box.left))
    gate_net = {}
    for row in rows:
        for gate in row.gates:
            gate_net[gate] = nets.probe("poly", gate)
    sharing = {}
    for net in gate_net.values():
        sharing[net] = sharing.get(net, 0) + 1
    source_drain = diffusion - nets.regions["poly"]

    # fingers tied to the rail, counted inward from each end
    reasons = []
    dummies = {}
    for number, row in enumerate(rows, 1):
        where = f"row {number} of {len(rows)}"
        for end, order in zip(row.ends, (row.gates, row.gates[::-1])):
            tied = 0
            while tied < len(order) and gate_net[order[tied]] == rail:
                tied += 1
            dummies[f"{where}, {end} end"] = tied
            if not tied:
                net = gate_net[order[0]]
                regions = source_drain.interacting(nets.shapes(net, "licon")).count()
                reasons.append(f"{where}, {end} end: {describe(nets, net, sharing[net] - 1, regions)}")
    if reasons:
        return reasons, None

    # every end must hold as many dummies as the others, so that a lost inner dummy shows
    fewest = min(dummies, key=dummies.get)
    most = max(dummies, key=dummies.get)
    if dummies[fewest] != dummies[most]:
        return [f"{fewest} has {plural(dummies[fewest], 'dummy finger')} where {most} has {dummies[most]}"], None
    return [], f"{plural(len(rows), 'row')}, {plural(dummies[fewest], 'dummy finger')} at every end"


def main(argv=None):
    return files.main(argv, "abelock.checks.dummy_fingers", "GDS files that hold common-centroid pair cells",
                      PAIR_PREFIX, "pair cell", check_pair, "dummy fingers")


if __name__ == "__main__":
    sys.exit(main())
