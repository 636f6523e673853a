import gdstk

from bar_layouts import cut
from porvane.checks.__main__ import CAP_ARRAYS
from row_layouts import label, rect
import parameter_sets

# Unit geometry in nm
SIDE = 2000  # MIM side
ENCLOSURE = 600  # Metal5 bottom plate beyond the MIM
INSET = 300  # TopMetal1 top plate inside the MIM
VMIM = 420
STUB = 400
PAD = 500
PITCH = 4000  # unit to unit along a row
LINE = 400
LINE_PITCH = 700


def pattern_units(pattern):
    """Plate nets of an array drawn as rows of letters, the top row first: D is a dummy on VSS, and a letter X a unit of TX and BX."""
    return [[("VSS", "VSS") if letter == "D" else (f"T{letter}", f"B{letter}") for letter in row] for row in pattern.split("/")]


def unit_cell(kit, name, width, labels):
    """One MIM unit as the kit's cmim core draws it, with its own PLUS and MINUS labels, and any further labels (text, plate)."""
    unit = gdstk.Cell(name)
    rect(unit, kit, "MIM", (0, 0, width, SIDE))
    rect(unit, kit, "Metal5", (-ENCLOSURE, -ENCLOSURE, width + ENCLOSURE, SIDE + ENCLOSURE))
    rect(unit, kit, "TopMetal1", (INSET, INSET, width - INSET, SIDE - INSET))
    for x in (700, width - 700):
        for y in (700, SIDE - 700):
            cut(unit, kit, "Vmim", x, y, VMIM)
    for text, plate in (("PLUS", 0), ("MINUS", 1), *labels):
        label(unit, kit, text, plate_point(width, plate), "pin", ("TopMetal1", "Metal5")[plate])
    return unit


def plate_point(width, plate):
    """A point on the top plate (0) or on the bottom plate beside the MIM (1), from the unit's origin."""
    return (width // 2, SIDE // 2) if plate == 0 else (-ENCLOSURE // 2, SIDE // 2)


def row_pitch(units):
    """Rows stand apart by a unit's Metal5 and the tracks of the row with the most nets."""
    tracks = max(len({net for pair in row for net in pair if net is not None}) for row in units)
    return SIDE + 2 * ENCLOSURE + 1600 + tracks * LINE_PITCH


def write_caps(tmp_path, kit, units, name="caps_t", loose=(), inside=False, shift=None, wider=None):
    """A GDS of MIM units in a grid: each unit a subcell placed in a top cell that joins and labels its plates.

    units holds the nets of each unit's top and bottom plate, row by row, the top row first. A plate of None has no
    metal beyond its own, and a net whose name starts with an underscore is joined but carries no label. The plates of
    a row rise on stubs (TopMetal1 for the top plate, Metal5 for the bottom) to Metal3 tracks above the row, one for
    each net; the tracks of a net meet on a Metal2 trunk at the left, which carries its one label. A (row, column,
    plate) in loose, plate 0 for the top and 1 for the bottom, has no stub and its net's label on the plate itself, in
    the top cell or, with inside, in the unit's own subcell. shift moves a unit by (dx, dy) and wider widens its MIM,
    both in nm, by (row, column)."""
    shift = shift or {}
    wider = wider or {}
    top = gdstk.Cell(name)
    cells = {}
    nets = list(dict.fromkeys(net for row in units for pair in row for net in pair if net is not None))
    track_y = {}
    loose_labels = []

    # UNITS AND THEIR STUBS
    for r, row in enumerate(units):
        base = (len(units) - 1 - r) * row_pitch(units)
        row_nets = list(dict.fromkeys(net for pair in row for net in pair if net is not None))
        for k, net in enumerate(row_nets):
            track_y[(r, net)] = base + SIDE + ENCLOSURE + 800 + k * LINE_PITCH
        for c, pair in enumerate(row):
            width = SIDE + wider.get((r, c), 0)
            dx, dy = shift.get((r, c), (0, 0))
            x, y = c * PITCH + dx, base + dy
            own = tuple((net, plate) for plate, net in enumerate(pair) if (r, c, plate) in loose and inside)
            key = (width, own)
            if key not in cells:
                cells[key] = unit_cell(kit, f"{name}_unit{len(cells)}", width, own)
            top.add(gdstk.Reference(cells[key], (x / 1000, y / 1000)))
            for plate, net in enumerate(pair):
                if (r, c, plate) in loose:
                    if not inside:
                        px, py = plate_point(width, plate)
                        loose_labels.append((net, (x + px, y + py), ("TopMetal1", "Metal5")[plate]))
                    continue
                if net is None:
                    continue
                ty = track_y[(r, net)]
                sx = x + (700 if plate == 0 else width - 700)
                if plate == 0:
                    rect(top, kit, "TopMetal1", (sx - STUB // 2, y + SIDE // 2, sx + STUB // 2, ty + PAD // 2))
                    cut(top, kit, "TopVia1", sx, ty)
                    rect(top, kit, "Metal5", (sx - PAD // 2, ty - PAD // 2, sx + PAD // 2, ty + PAD // 2))
                else:
                    rect(top, kit, "Metal5", (sx - STUB // 2, y + SIDE, sx + STUB // 2, ty + PAD // 2))
                cut(top, kit, "Via4", sx, ty)
                rect(top, kit, "Metal4", (sx - PAD // 2, ty - PAD // 2, sx + PAD // 2, ty + PAD // 2))
                cut(top, kit, "Via3", sx, ty)

    # TRACKS, AND A TRUNK AND LABEL FOR EACH NET
    trunk_x = {net: -2000 - k * LINE_PITCH for k, net in enumerate(nets)}
    left, right = -2000 - len(nets) * LINE_PITCH, max(len(row) for row in units) * PITCH + 1000
    for (_, net), y in track_y.items():
        rect(top, kit, "Metal3", (left, y - LINE // 2, right, y + LINE // 2))
        cut(top, kit, "Via2", trunk_x[net], y)
    for net, x in trunk_x.items():
        ys = [y for (_, each), y in track_y.items() if each == net]
        rect(top, kit, "Metal2", (x - LINE // 2, min(ys) - LINE // 2, x + LINE // 2, max(ys) + LINE // 2))
        if not net.startswith("_"):
            label(top, kit, net, (x, min(ys)), "pin", "Metal2")
    for net, point, metal in loose_labels:
        label(top, kit, net, point, "pin", metal)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *cells.values())
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def place(units, row, column, width=SIDE):
    """How a check names the unit at that row (the top row first) and column, as write_caps draws it."""
    y = (len(units) - 1 - row) * row_pitch(units) + SIDE // 2
    return f"({(column * PITCH + width / 2) / 1000:.3f}, {y / 1000:.3f}) um"


def cells_file(tmp_path, names):
    """A parameter file of capacitor arrays of those names, for the check commands, which read no other parameter."""
    return parameter_sets.cells_file(tmp_path, CAP_ARRAYS[0], names, "w = 5.0\nl = 5.0\ngroups = [2, 2]\ncolumns = 2\n")
