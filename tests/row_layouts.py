import math

import gdstk

RAILS = ("S", "B")

# Row geometry in nm
COLUMN = 600  # diffusion column between fingers
LENGTH = 400  # gate length
WIDTH = 2000  # finger width, the height of the Activ
CUT = 160
VIA = 190
LINE = 400  # Metal2 line width
LINE_PITCH = 700


def rect(cell, kit, layer, box):
    number, datatype = kit.layer(layer)
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def label(cell, kit, net, point, purpose, metal="Metal1"):
    number, datatype = kit.layer(metal, purpose)
    cell.add(gdstk.Label(net, (point[0] / 1000, point[1] / 1000), layer=number, texttype=datatype))


def cut(cell, kit, layer, x, y):
    rect(cell, kit, layer, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def write_row(tmp_path, kit, gates, columns, name="row_t", stretch=None, lengths=None, inside=(), rotation=0, loose=()):
    """A GDS of one transistor row: a core subcell of fingers, contacts and metal, placed in a top cell that labels it.

    gates name each finger's gate and columns each diffusion column, left to right. A gate of None has an
    unconnected head pad, and a column of None has no contact. The shapes of one net are joined on Metal2 lines
    (below the row for columns, above it for gates, with a Metal3 strap at the left for a net on both), and each net
    carries one label at the left end of its line. stretch widens columns and lengths sets gate lengths, by index
    (nm); inside lists the nets labelled in the core instead of the top cell, and rotation turns the core (degrees).
    A column index in loose has its contact and its own label in the top cell, and no metal to its net's line."""
    assert len(columns) == len(gates) + 1
    stretch = stretch or {}
    lengths = lengths or {}
    core = gdstk.Cell(f"{name}_core")
    top = gdstk.Cell(name)
    loose_labels = []
    below = list(dict.fromkeys(net for index, net in enumerate(columns) if net is not None and index not in loose))
    above = list(dict.fromkeys(net for net in gates if net is not None))
    line_y = {("below", net): -600 - k * LINE_PITCH for k, net in enumerate(below)}
    line_y.update({("above", net): WIDTH + 1300 + k * LINE_PITCH for k, net in enumerate(above)})

    # COLUMNS AND FINGERS
    x = 0
    for index, net in enumerate(columns):
        x0, x = x, x + COLUMN + stretch.get(index, 0)
        centre = (x0 + x) // 2
        rect(core, kit, "Metal1", (x0 + 100, 200, x - 100, WIDTH - 200))
        if net is not None:
            rect(core, kit, "Cont", (centre - CUT // 2, WIDTH // 2 - CUT // 2, centre + CUT // 2, WIDTH // 2 + CUT // 2))
        if index in loose:
            loose_labels.append((net, (centre, WIDTH // 2)))
        elif net is not None:
            y = line_y[("below", net)]
            rect(core, kit, "Metal1", (centre - 100, y - 100, centre + 100, 300))
            cut(core, kit, "Via1", centre, y)
        if index == len(gates):
            break
        gate_left, x = x, x + lengths.get(index, LENGTH)
        centre = (gate_left + x) // 2
        rect(core, kit, "GatPoly", (gate_left, -200, x, WIDTH + 200))
        rect(core, kit, "GatPoly", (gate_left - 100, WIDTH + 200, x + 100, WIDTH + 700))
        rect(core, kit, "Cont", (centre - CUT // 2, WIDTH + 370, centre + CUT // 2, WIDTH + 530))
        rect(core, kit, "Metal1", (gate_left - 50, WIDTH + 300, x + 50, WIDTH + 600))
        if gates[index] is not None:
            y = line_y[("above", gates[index])]
            rect(core, kit, "Metal1", (centre - 100, WIDTH + 500, centre + 100, y + 100))
            cut(core, kit, "Via1", centre, y)
    rect(core, kit, "Activ", (0, 0, x, WIDTH))

    # LINES, AND A STRAP FOR A NET ON BOTH SIDES
    left, right = -2000, x + 500
    for (side, net), y in line_y.items():
        rect(core, kit, "Metal2", (left, y - LINE // 2, right, y + LINE // 2))
    for net in set(below) & set(above):
        bottom, top_y = line_y[("below", net)], line_y[("above", net)]
        rect(core, kit, "Metal3", (-1200, bottom - LINE // 2, -800, top_y + LINE // 2))
        cut(core, kit, "Via2", -1000, bottom)
        cut(core, kit, "Via2", -1000, top_y)

    # ONE LABEL FOR EACH NET
    turn = math.radians(rotation)
    for net in dict.fromkeys(below + above):
        y = line_y.get(("below", net), line_y.get(("above", net)))
        px, py = left + 300, y
        if net in inside:
            label(core, kit, net, (px, py), "pin", "Metal2")
        else:
            point = (round(px * math.cos(turn) - py * math.sin(turn)), round(px * math.sin(turn) + py * math.cos(turn)))
            label(top, kit, net, point, "pin", "Metal2")
    for net, point in loose_labels:
        label(top, kit, net, point, "pin")
    top.add(gdstk.Reference(core, rotation=turn))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, core)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def matched_row(pattern, dummies=1):
    """Gate and column nets of a pair-style row: two fingers for each letter, sharing its drain, and rail dummies at both ends."""
    gates = ["S"] * dummies
    columns = ["S"] * (dummies + 1)
    for letter in pattern:
        gates += ["G" + letter] * 2
        columns += ["D" + letter, "S"]
    return gates + ["S"] * dummies, columns + ["S"] * dummies


def drop_layer(path, kit, layer):
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        cell.filter([kit.layer(layer)])
    library.write_gds(str(path))
