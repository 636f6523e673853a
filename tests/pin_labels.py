import gdstk


def labels_on_pins(path, name, kit, metals):
    """Each top-cell label on a metal's pin purpose, and whether a pin shape of that metal lies under it."""
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == name)
    found = {}
    for metal in metals:
        number, datatype = kit.layer(metal, "pin")
        shapes = [polygon for polygon in top.polygons if polygon.layer == number and polygon.datatype == datatype]
        for text in top.labels:
            if (text.layer, text.texttype) == (number, datatype):
                found[text.text] = any(gdstk.inside([text.origin], shape)[0] for shape in shapes)
    return found
