from dataclasses import dataclass

import klayout.db as kdb

from porvane.checks import region

# Conductors from contact to top metal, each joined to the next
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LABEL_PURPOSES = ("pin", "text")

# Vmim joins the MIM to TopMetal1 alone. It sits over the Metal5 bottom plate, and a join there would short the capacitor.
VMIM = ("Vmim", "TopMetal1")


@dataclass(frozen=True)
class Labels:
    """Each label that names more than one unconnected net (with its count of nets), and the names of nets with more than one label."""
    split: dict
    shorted: list

    def findings(self, cell_name):
        findings = [f"{cell_name}: label {name} names {count} unconnected nets" for name, count in sorted(self.split.items())]
        return findings + [f"{cell_name}: labels {name.replace(',', ', ')} are on one net" for name in self.shorted]


@dataclass(frozen=True)
class Reading:
    """What a reader found in a cell: its labels' reading, to which each reader adds its devices."""
    labels: Labels

    def label_findings(self, cell_name):
        return self.labels.findings(cell_name)


def location(centre):
    """A centre in nm as a finding names it."""
    x, y = centre
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


class Placed:
    """A device a finding names by its centre in nm, which each reader's record holds."""

    @property
    def place(self):
        return location(self.centre)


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


def trace(layout, cell, kit, cell_name, below, required, cut="Cont"):
    """Nets of a flattened cell: the regions of below, each joined to the cut (Cont or Vmim), then the metal stack.

    A layer named in required that has no shape fails; any other conductor may be absent.
    Nets are named by top-cell labels on a metal's pin or text purpose; a net with two names reads as both, comma-joined.
    Two pieces that carry the same label stay two nets, so a piece tied only by its label is reported."""
    conductors = {name: region(layout, cell, kit, name) if name in required else optional(layout, cell, kit, name)
                  for name in (*STACK, VMIM[0])}
    extractor = kdb.LayoutToNetlist(cell_name, layout.dbu)
    for name, shapes in below.items():
        extractor.register(shapes, name)
    for name, shapes in conductors.items():
        extractor.register(shapes, name)
    for shapes in (*below.values(), *conductors.values()):
        extractor.connect(shapes)
    for lower, upper in (*zip(STACK, STACK[1:]), VMIM):
        extractor.connect(conductors[lower], conductors[upper])
    for shapes in below.values():
        extractor.connect(shapes, conductors[cut])
    for metal in METALS:
        labels = top_labels(layout, cell, kit, metal)
        extractor.register(labels, f"{metal}.labels")
        extractor.connect(conductors[metal], labels)
    extractor.extract_netlist()

    nets_named = {}
    shorted = []
    for circuit in extractor.netlist().each_circuit():
        for each in circuit.each_net():
            names = [name for name in (each.name or "").split(",") if name]
            for name in names:
                nets_named[name] = nets_named.get(name, 0) + 1
            if len(names) > 1:
                shorted.append(",".join(sorted(names)))
    return extractor, Labels({name: count for name, count in nets_named.items() if count > 1}, sorted(shorted))


def probe(extractor, shapes, polygon):
    """The net under a polygon of shapes: its name (None where unnamed) and its cluster, which tells unnamed nets apart."""
    net = extractor.probe_net(shapes, inside(polygon))
    if net is None:
        return None, None
    return net.name or None, net.cluster_id
