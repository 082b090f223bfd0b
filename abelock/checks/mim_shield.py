"""Check that the metal-5 shield over every unit MIM array is one piece, tied by via4 to the metal-4 ring around the
units, with no opening over a unit."""

import sys

import klayout.db as db

from abelock.checks import files
from abelock.layout import rules
from abelock.layout.mim import MIM_PREFIX


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def side_ring(metal4, units):
    """The metal-4 loop whose opening holds every unit, or an empty region."""
    for polygon in metal4.each():
        hole = db.Region(polygon).holes()
        if not hole.is_empty() and units.inside(hole).count() == units.count():
            return db.Region(polygon)
    return db.Region()


def check_array(layout, cell):
    """Reasons the array's shield fails, empty when it passes."""
    units = region(layout, cell, rules.CAPM)
    # the shield is the metal 5 over the units; a piece that covers no unit is another net's or a stray shape, and
    # a shield cut off from the piece that holds the ring's via4 fails the via4 test below
    shield = region(layout, cell, rules.MET5).interacting(units)
    if units.is_empty():
        return ["array holds no unit (no capm)"]
    if shield.is_empty():
        return ["no metal-5 shield"]

    reasons = []
    if shield.count() > 1:
        reasons.append(f"shield is in {shield.count()} pieces")
    # the dummy pads' via4 also reach the shield, but only the ring's tie it to the ring
    ring = side_ring(region(layout, cell, rules.MET4), units)
    if ring.is_empty():
        reasons.append("no metal-4 ring around the units")
    elif (region(layout, cell, rules.VIA4) & shield & ring).is_empty():
        reasons.append("shield has no via4 down to the metal-4 ring")
    bare = units - shield
    if not bare.is_empty():
        exposed = units.interacting(bare)
        corner = bare.bbox()
        noun = "unit" if exposed.count() == 1 else "units"
        reasons.append(f"opening over {exposed.count()} {noun}, first at ({corner.left * layout.dbu:.3f},"
                       f" {corner.bottom * layout.dbu:.3f}) um")
    return reasons


def main(argv=None):
    return files.main(argv, "abelock.checks.mim_shield", "GDS files that hold unit MIM arrays", MIM_PREFIX,
                      "unit array", lambda layout, cell: (check_array(layout, cell), None), "mim shields")


if __name__ == "__main__":
    sys.exit(main())
