import klayout.db as db


def region(cell, layer):
    """The shapes of a gdstk cell on one layer, in nm, as a KLayout region."""
    found = db.Region()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        found.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return found
