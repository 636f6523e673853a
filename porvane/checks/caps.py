from dataclasses import dataclass

import klayout.db as kdb

from porvane.checks import CheckError, read_cell, region
from porvane.checks.nets import Placed, Reading, area_centre, location, probe, trace


@dataclass(frozen=True)
class Cap(Placed):
    """One MIM unit: the net of its top and its bottom plate (name, or None where unnamed, and its cluster), centre in nm and MIM area in nm2."""
    top: tuple
    bottom: tuple
    centre: tuple
    area: float


@dataclass(frozen=True)
class CapReading(Reading):
    caps: list


def read_caps(path, cell_name, kit):
    """Every MIM unit of a cell, flattened: its top plate is the TopMetal1 that Vmim joins to the MIM, its bottom plate the Metal5 under it."""
    layout, cell = read_cell(path, cell_name)
    mim = region(layout, cell, kit, "MIM")
    extractor, labels = trace(layout, cell, kit, cell_name, {"MIM": mim}, ("Vmim", "Metal5", "TopMetal1"), cut="Vmim")
    metal5 = extractor.layer_by_name("Metal5")

    scale = layout.dbu * 1000
    found = []
    for polygon in mim.each():
        x, y = area_centre(polygon)
        centre = (x * scale, y * scale)
        if not (kdb.Region(polygon) - metal5).is_empty():
            raise CheckError(f"{cell_name}: MIM at {location(centre)} is not wholly over Metal5, so it has no one bottom plate")
        found.append(Cap(probe(extractor, mim, polygon), probe(extractor, metal5, polygon), centre, polygon.area() * scale * scale))
    return CapReading(labels, found)
