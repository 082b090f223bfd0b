"""Check that every guard-ring cell is a closed tap, li1 and metal-1 loop with contact rows along its four sides, and
that its implant, and for an n+ ring its n-well, covers the whole tap loop."""

import sys

import klayout.db as db

from abelock.checks import files
from abelock.layout import rules
from abelock.layout.rings import RING_PREFIX

LOOPS = {"tap": rules.TAP, "li1": rules.LI, "met1": rules.MET1}
CONTACTS = {"licon": (rules.LICON, "tap", "li1"), "mcon": (rules.MCON, "li1", "met1")}
SIDES = ("bottom", "top", "left", "right")

# implant of each kind of ring, by the generator's cell names
KINDS = {"p_": "p", "n_": "n", "dnw_": "n"}
IMPLANTS = {"p": ("psdm", rules.PSDM), "n": ("nsdm", rules.NSDM)}


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def hole_of(polygon):
    return db.Polygon(list(polygon.each_point_hole(0)))


def check_loop(name, shapes):
    """The single polygon of a closed loop, or the reason it is not one."""
    if shapes.is_empty():
        return None, f"{name} layer is empty"
    polygons = list(shapes.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None, f"{name} is not one closed loop"
    return polygons[0], None


def side_spans(hole, contacts):
    """Per side, the span between the hole's corners and the contact extents along it."""
    spans = {
        "bottom": ((hole.left, hole.right), []),
        "top": ((hole.left, hole.right), []),
        "left": ((hole.bottom, hole.top), []),
        "right": ((hole.bottom, hole.top), []),
    }
    for contact in contacts.each():
        box = contact.bbox()
        centre = box.center()
        if centre.y < hole.bottom:
            spans["bottom"][1].append((box.left, box.right))
        elif centre.y > hole.top:
            spans["top"][1].append((box.left, box.right))
        if centre.x < hole.left:
            spans["left"][1].append((box.bottom, box.top))
        elif centre.x > hole.right:
            spans["right"][1].append((box.bottom, box.top))
    return spans


def longest_gap(span, extents):
    """The longest stretch of the span without a contact, or None when no contact lies on it."""
    start, end = span
    clipped = sorted((max(low, start), min(high, end)) for low, high in extents if min(high, end) > max(low, start))
    if not clipped:
        return None
    longest = 0
    reach = start
    for low, high in clipped:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, end - reach)


def check_contacts(name, contacts, hole, limit, dbu):
    if contacts.is_empty():
        return f"{name}: no contact row along any side"
    gaps = {side: longest_gap(span, extents) for side, (span, extents) in side_spans(hole, contacts).items()}
    missing = [side for side in SIDES if gaps[side] is None]
    if missing:
        noun = "side" if len(missing) == 1 else "sides"
        return f"{name}: no contact row along the {' and '.join(missing)} {noun}"
    worst = max(SIDES, key=lambda side: gaps[side])
    if gaps[worst] > limit:
        return (f"{name}: {gaps[worst] * dbu:.3f} um without a contact along the {worst} side"
                f" (limit {rules.RING_CONTACT_GAP:g} um)")
    return None


def ring_kind(name):
    rest = name[len(RING_PREFIX):]
    return next((kind for start, kind in KINDS.items() if rest.startswith(start)), None)


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def check_cover(name, cover, tap, hole):
    """The reason a layer leaves part of the tap loop bare, naming the sides, or None."""
    bare = db.Region(tap) - cover
    if bare.is_empty():
        return None
    outer = tap.bbox()
    bands = {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    sides = [side for side in SIDES if not (bare & db.Region(bands[side])).is_empty()]
    if not sides:
        return f"{name} does not cover the tap at a corner"
    return f"{name} does not cover the tap along the {join(sides)} side{'s' if len(sides) > 1 else ''}"


def check_ring(layout, cell):
    """Reasons the ring fails, empty when it passes."""
    shapes = {name: region(layout, cell, layer) for name, layer in LOOPS.items()}

    # closed loops
    reasons = []
    loops = {}
    for name, merged in shapes.items():
        loops[name], reason = check_loop(name, merged)
        if reason:
            reasons.append(reason)
    if loops["tap"] is None:
        return reasons + ["ring sides cannot be found without a closed tap loop"]

    # the tap's hole is the ring's hole
    tap_hole = hole_of(loops["tap"])
    if not (tap_hole.is_box() and db.Polygon(list(loops["tap"].each_point_hull())).is_box()):
        return reasons + ["ring is not rectangular"]
    hole = tap_hole.bbox()
    for name in ("li1", "met1"):
        if loops[name] is not None and not (db.Region(hole) - db.Region(hole_of(loops[name]))).is_empty():
            reasons.append(f"{name} loop does not enclose the ring's hole")

    # implant, and the n-well of an n+ ring, over the whole tap loop
    kind = ring_kind(cell.name)
    if kind is None:
        reasons.append(f"cell name does not say whether the ring is p+ or n+ ({RING_PREFIX}p_, n_ or dnw_)")
    else:
        covers = [IMPLANTS[kind]] + ([("nwell", rules.NWELL)] if kind == "n" else [])
        for name, layer in covers:
            reason = check_cover(name, region(layout, cell, layer), loops["tap"], hole)
            if reason:
                reasons.append(reason)

    # contact rows
    limit = round(rules.RING_CONTACT_GAP / layout.dbu)
    for name, (layer, lower, upper) in CONTACTS.items():
        contacts = region(layout, cell, layer).inside(shapes[lower] & shapes[upper])
        reason = check_contacts(name, contacts, hole, limit, layout.dbu)
        if reason:
            reasons.append(reason)
    return reasons


def main(argv=None):
    return files.main(argv, "abelock.checks.guard_ring", "GDS files that hold guard-ring cells", RING_PREFIX,
                      "ring cell", lambda layout, cell: (check_ring(layout, cell), None), "guard rings")


if __name__ == "__main__":
    sys.exit(main())
