from dataclasses import dataclass

import klayout.db as kdb

from porvane.checks import CheckError, read_cell, region
from porvane.checks.nets import Placed, Reading, area_centre, probe, trace

SLIVER = 10  # database units of head probed beyond each end of a body


@dataclass(frozen=True)
class Bar(Placed):
    """One resistor body: the net of each head (name, or None where unnamed, and its cluster), its direction, centre in nm and area in nm2."""
    ends: tuple
    direction: str | None
    centre: tuple
    area: float


@dataclass(frozen=True)
class BarReading(Reading):
    bars: list


def direction(touching):
    """The way current runs through a body, from the edges where its heads touch it: across horizontal edges it runs vertical."""
    kinds = {"vertical" if edge.dy() == 0 else "horizontal" if edge.dx() == 0 else "oblique" for edge in touching.each()}
    return kinds.pop() if len(kinds) == 1 and "oblique" not in kinds else None


def read_bars(path, cell_name, kit):
    """Every poly resistor body (PolyRes) of a cell, flattened, with the nets of the poly heads that touch it."""
    layout, cell = read_cell(path, cell_name)
    bodies = region(layout, cell, kit, "PolyRes")
    poly = region(layout, cell, kit, "GatPoly")
    heads = poly - bodies
    extractor, labels = trace(layout, cell, kit, cell_name, {"GatPoly": heads}, ("Cont", "Metal1"))

    scale = layout.dbu * 1000
    found = []
    for body in bodies.each():
        own = kdb.Region(body)
        touching = own.edges() & heads.edges()
        ends = tuple(probe(extractor, heads, piece) for piece in ((own.sized(SLIVER) - own) & heads).each())
        x, y = area_centre(body)
        found.append(Bar(ends, direction(touching), (x * scale, y * scale), body.area() * scale * scale))
    if not found:
        raise CheckError(f"{cell_name} has no resistor body")
    return BarReading(labels, found)
