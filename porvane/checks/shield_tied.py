import klayout.db as kdb

from porvane.checks import CheckError, read_cell
from porvane.checks.nets import METALS, inside, location, probe, trace

SHIELD = "VSS"
SIGNALS = ("P", "N")


def placements(layout, cell, route):
    """Transformations from the cell to every instance of the route cell in it, at any depth; the cell itself is one."""
    if cell.cell_index() == route.cell_index():
        return [kdb.ICplxTrans()]
    found = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for member in instance.cell_inst.each_cplx_trans():
            found += [member * inner for inner in placements(layout, child, route)]
    return found


def names(net):
    """The names of a net as the trace gives it, where one net with two labels reads as both, comma-joined."""
    return set((net or "").split(",")) - {""}


def shields(layout, route, kit, metals):
    """Each shield shape of the route cell, as (metal, polygon): every piece of its metals that is on neither P nor N.

    The route cell's own P and N labels tell its lines from its shields; nothing here reads whether a shield is tied."""
    extractor, _ = trace(layout, route, kit, route.name, {}, metals)
    labelled = set().union(*(names(net.name) for circuit in extractor.netlist().each_circuit() for net in circuit.each_net()))
    for signal in SIGNALS:
        if signal not in labelled:
            raise CheckError(f"{route.name} has no {signal} label on its metal, so its lines cannot be told from its shields")
    found = []
    for metal in METALS:
        shapes = extractor.layer_by_name(metal)
        for polygon in shapes.merged().each():
            net, _ = probe(extractor, shapes, polygon)
            if not names(net) & set(SIGNALS):
                found.append((metal, polygon))
    return found


def shield_tied(path, cell_name, kit, route_name, metals):
    """Findings on the shields of every instance of the route cell in a cell: each shield shape is on the net of the
    cell's own VSS pin, and every label of the cell names one net, and no two labels share one.

    The nets are traced from the labels of the cell under check alone. A subcell's own label is left out, because a
    route's shield label would otherwise name a shield whose strap to VSS is cut. metals are the layers that must hold
    shapes: the route's metal and its shield plane's."""
    layout, cell = read_cell(path, cell_name)
    route = layout.cell(route_name)
    if route is None:
        raise CheckError(f"{path} has no route cell {route_name}")
    where = placements(layout, cell, route)
    if not where:
        raise CheckError(f"{cell_name} places no {route_name}")
    found = shields(layout, route, kit, metals)
    extractor, labels = trace(layout, cell, kit, cell_name, {}, metals)
    findings = labels.findings(cell_name)
    scale = layout.dbu * 1000
    for trans in where:
        for metal, polygon in found:
            placed = polygon.transformed(trans)
            net, _ = probe(extractor, extractor.layer_by_name(metal), placed)
            if SHIELD not in names(net):
                point = inside(placed)
                findings.append(f"{cell_name}: {metal} shield of {route_name} at {location((point.x * scale, point.y * scale))} is not tied to {SHIELD}: it is on {net or 'no labelled net'}")
    return findings
