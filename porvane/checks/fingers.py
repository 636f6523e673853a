from dataclasses import dataclass

import klayout.db as kdb

from porvane.checks import CheckError, read_cell, region
from porvane.checks.nets import Placed, Reading, area_centre, probe, trace

SLIVER = 10  # database units of diffusion probed beside each finger


@dataclass(frozen=True)
class FingerReading(Reading):
    fingers: list


@dataclass(frozen=True)
class Finger(Placed):
    """One transistor finger: its nets (None where unnamed), centre in nm and gate area in nm2."""
    gate: str | None
    sides: tuple
    centre: tuple
    area: float


def read_fingers(path, cell_name, kit):
    """Every finger (GatPoly over Activ) of a cell, flattened, with its gate and diffusion nets named by top-cell labels."""
    layout, cell = read_cell(path, cell_name)
    activ = region(layout, cell, kit, "Activ")
    poly = region(layout, cell, kit, "GatPoly")
    diffusion = activ - poly
    channels = activ & poly
    if channels.is_empty():
        raise CheckError(f"{cell_name} has no transistor finger (no GatPoly over Activ)")
    extractor, labels = trace(layout, cell, kit, cell_name, {"diffusion": diffusion, "GatPoly": poly}, ("Cont", "Metal1"))

    # FINGERS AND THE DIFFUSION BESIDE THEM
    scale = layout.dbu * 1000
    found = []
    for channel in channels.each():
        own = kdb.Region(channel)
        beside = (own.sized(SLIVER) - own) & diffusion
        sides = tuple(probe(extractor, diffusion, piece)[0] for piece in beside.each())
        sides += (None,) * (2 - len(sides))  # no diffusion on a side reads as unconnected
        x, y = area_centre(channel)
        found.append(Finger(probe(extractor, poly, channel)[0], sides, (x * scale, y * scale), channel.area() * scale * scale))
    return FingerReading(labels, found)
