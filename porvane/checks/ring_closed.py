import klayout.db as kdb

from porvane.checks import CheckError, read_cell, region

RING_LAYERS = ("Activ", "Metal1")


def guarded_box(layout, cell, guarded):
    """The guarded box in database units: a box in um, or the extent of the one instance of a named cell."""
    if isinstance(guarded, str):
        instances = [inst for inst in cell.each_inst() if inst.cell.name == guarded]
        if len(instances) != 1:
            raise CheckError(f"{cell.name} holds {len(instances)} instances of {guarded}, not one")
        return instances[0].bbox()
    x0, y0, x1, y1 = guarded
    return kdb.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def ring_closed(path, cell_name, guarded, kit, layers=RING_LAYERS):
    """Findings on the ring of a cell: on each layer, what lies outside the guarded box is one polygon with one hole around it."""
    layout, cell = read_cell(path, cell_name)
    box = guarded_box(layout, cell, guarded)
    inside = kdb.Region(box)
    findings = []
    for name in layers:
        shapes = region(layout, cell, kit, name)
        ring = [polygon for polygon in shapes.each() if not (kdb.Region(polygon) - inside).is_empty()]
        where = f"{cell_name}: {name}"
        if len(ring) != 1:
            findings.append(f"{where}: {len(ring)} pieces outside the guarded box, not one ring")
            continue
        polygon = ring[0]
        if polygon.holes() == 0:
            findings.append(f"{where}: ring is not closed")
            continue
        if polygon.holes() > 1:
            findings.append(f"{where}: ring has {polygon.holes()} holes, not one")
            continue
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
        if not (inside - hole).is_empty():
            findings.append(f"{where}: the ring's hole does not contain the guarded box {box}")
    return findings
