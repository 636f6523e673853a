from dataclasses import dataclass

import klayout.db as kdb

from porvane.checks import CheckError, read_cell, region

# Conductors from contact to top metal, each joined to the next
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
REQUIRED = ("Cont", "Metal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LABEL_PURPOSES = ("pin", "text")
SLIVER = 10  # database units of diffusion probed beside each finger


@dataclass(frozen=True)
class Reading:
    """The fingers of a cell, each label that names more than one unconnected net (with its count of nets), and the names of nets with more than one label."""
    fingers: list
    split: dict
    shorted: list

    def label_findings(self, cell_name):
        findings = [f"{cell_name}: label {name} names {count} unconnected nets" for name, count in sorted(self.split.items())]
        return findings + [f"{cell_name}: labels {name.replace(',', ', ')} are on one net" for name in self.shorted]


@dataclass(frozen=True)
class Finger:
    """One transistor finger: its nets (None where unnamed), centre in nm and gate area in nm2."""
    gate: str | None
    sides: tuple
    centre: tuple
    area: float

    @property
    def place(self):
        x, y = self.centre
        return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def optional(layout, cell, kit, name):
    """Every shape of the cell and its subcells on a kit layer, merged; a layer the file lacks is empty."""
    index = layout.find_layer(*kit.layer(name))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def top_labels(layout, cell, kit, metal):
    """Pin and text labels of a metal in the top cell alone.

    A subcell's own label is left out because it would name a net the top cell never connects."""
    texts = kdb.Texts()
    for purpose in LABEL_PURPOSES:
        index = layout.find_layer(*kit.layer(metal, purpose))
        if index is not None:
            texts += kdb.Texts(cell.shapes(index))
    return texts


def inside(polygon):
    """A point inside a polygon: the vertex mean of its largest convex piece."""
    piece = max(polygon.decompose_convex(), key=lambda convex: convex.area())
    points = list(piece.each_point())
    return kdb.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def area_centre(polygon):
    """Area centroid of a polygon in database units; hull and holes run opposite ways, so their moments subtract."""
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(i)) for i in range(polygon.holes())]
    area = moment_x = moment_y = 0
    for points in contours:
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
    return moment_x / (3 * area), moment_y / (3 * area)


def read_fingers(path, cell_name, kit):
    """Every finger (GatPoly over Activ) of a cell, flattened, with its gate and diffusion nets.

    Nets are named by top-cell labels on a metal's pin or text purpose; a net with two names reads as both, comma-joined.
    Two pieces that carry the same label stay two nets, so a piece tied only by its label is reported."""
    layout, cell = read_cell(path, cell_name)
    activ = region(layout, cell, kit, "Activ")
    poly = region(layout, cell, kit, "GatPoly")
    conductors = {name: region(layout, cell, kit, name) if name in REQUIRED else optional(layout, cell, kit, name)
                  for name in STACK}
    diffusion = activ - poly
    channels = activ & poly
    if channels.is_empty():
        raise CheckError(f"{cell_name} has no transistor finger (no GatPoly over Activ)")

    # CONNECTIVITY
    extractor = kdb.LayoutToNetlist(cell_name, layout.dbu)
    extractor.register(diffusion, "diffusion")
    extractor.register(poly, "GatPoly")
    for name, shapes in conductors.items():
        extractor.register(shapes, name)
    for shapes in (diffusion, poly, *conductors.values()):
        extractor.connect(shapes)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.connect(diffusion, conductors["Cont"])
    extractor.connect(poly, conductors["Cont"])
    for metal in METALS:
        labels = top_labels(layout, cell, kit, metal)
        extractor.register(labels, f"{metal}.labels")
        extractor.connect(conductors[metal], labels)
    extractor.extract_netlist()

    def net(shapes, polygon):
        probed = extractor.probe_net(shapes, inside(polygon))
        return (probed.name or None) if probed is not None else None

    # FINGERS AND THE DIFFUSION BESIDE THEM
    scale = layout.dbu * 1000
    found = []
    for channel in channels.each():
        own = kdb.Region(channel)
        beside = (own.sized(SLIVER) - own) & diffusion
        sides = tuple(net(diffusion, piece) for piece in beside.each())
        sides += (None,) * (2 - len(sides))  # no diffusion on a side reads as unconnected
        x, y = area_centre(channel)
        found.append(Finger(net(poly, channel), sides, (x * scale, y * scale), channel.area() * scale * scale))

    # LABELS ON MORE THAN ONE NET, NETS WITH MORE THAN ONE LABEL
    nets_named = {}
    shorted = []
    for circuit in extractor.netlist().each_circuit():
        for each in circuit.each_net():
            names = [name for name in (each.name or "").split(",") if name]
            for name in names:
                nets_named[name] = nets_named.get(name, 0) + 1
            if len(names) > 1:
                shorted.append(",".join(sorted(names)))
    return Reading(found, {name: count for name, count in nets_named.items() if count > 1}, sorted(shorted))
