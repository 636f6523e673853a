from pathlib import Path

import klayout.db as kdb


class CheckError(Exception):
    """A check that cannot run: a missing or unreadable file, cell or layer."""


def read_cell(path, cell_name):
    """The layout of a GDS file and its cell of that name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, kit, name, purpose="drawing"):
    """Every shape of the cell and its subcells on a kit layer, merged; a layer with no shape fails."""
    number, datatype = kit.layer(name, purpose)
    index = layout.find_layer(number, datatype)
    shapes = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        raise CheckError(f"{cell.name} has no {name} ({number}/{datatype})")
    return shapes.merged()
