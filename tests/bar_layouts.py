import gdstk

from row_layouts import label, rect
import parameter_sets

BAR_RAILS = ("VSS",)

# Bar geometry in nm
PITCH = 2000
WIDTH = 500  # body width
LENGTH = 1000  # body length, along the current
HEAD = 400
CUT = 160
VIA = 190
LINE = 400
LINE_PITCH = 700


def cut(cell, kit, layer, x, y, size=VIA):
    rect(cell, kit, layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def write_bars(tmp_path, kit, ends, turned=(), name="bars_t", inside=(), loose=()):
    """A GDS of unit poly resistors in a row: a core subcell of bodies, heads and metal, placed in a top cell that labels it.

    ends names the nets of each bar's top and bottom head, left to right; a head of None has no metal beyond its own
    pad. A net whose name starts with an underscore is joined on its line but carries no label. The heads of one net
    are joined on Metal2 lines (above the row for top heads, below it for bottom heads, with a Metal3 strap at the left
    for each net on both), and each labelled net carries one label at the left end of its line. A bar index in turned is
    drawn turned by 90 degrees about its centre, its right head standing for the top one. inside lists the nets
    labelled in the core instead of the top cell. A (bar index, 0 for top or 1 for bottom) in loose has no metal to its
    net's line and its own label on its head in the top cell."""
    core = gdstk.Cell(f"{name}_core")
    top = gdstk.Cell(name)
    above = list(dict.fromkeys(net for index, (net, _) in enumerate(ends) if net is not None and (index, 0) not in loose))
    below = list(dict.fromkeys(net for index, (_, net) in enumerate(ends) if net is not None and (index, 1) not in loose))
    line_y = {("above", net): LENGTH + HEAD + 800 + k * LINE_PITCH for k, net in enumerate(above)}
    line_y.update({("below", net): -HEAD - 800 - k * LINE_PITCH for k, net in enumerate(below)})
    loose_labels = []

    # BODIES AND HEADS
    for index, nets in enumerate(ends):
        x = index * PITCH
        cx, cy = x + WIDTH // 2, LENGTH // 2
        if index in turned:
            body = (cx - LENGTH // 2, cy - WIDTH // 2, cx + LENGTH // 2, cy + WIDTH // 2)
            heads = [(body[2], body[1], body[2] + HEAD, body[3]), (body[0] - HEAD, body[1], body[0], body[3])]
        else:
            body = (x, 0, x + WIDTH, LENGTH)
            heads = [(x, LENGTH, x + WIDTH, LENGTH + HEAD), (x, -HEAD, x + WIDTH, 0)]
        rect(core, kit, "PolyRes", body)
        for side, (head, net) in enumerate(zip(heads, nets)):
            hx, hy = (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
            rect(core, kit, "GatPoly", head)
            cut(core, kit, "Cont", hx, hy, CUT)
            rect(core, kit, "Metal1", (hx - 150, hy - 150, hx + 150, hy + 150))
            if (index, side) in loose:
                loose_labels.append((net, (hx, hy)))
            elif net is not None:
                y = line_y[("above" if side == 0 else "below", net)]
                rect(core, kit, "Metal1", (hx - 100, min(hy, y) - 100, hx + 100, max(hy, y) + 100))
                cut(core, kit, "Via1", hx, y)

    # LINES, AND A STRAP OF ITS OWN FOR EACH NET ON BOTH SIDES
    both = [net for net in above if net in below]
    left, right = -2000 - LINE_PITCH * len(both), len(ends) * PITCH + 500
    for y in line_y.values():
        rect(core, kit, "Metal2", (left, y - LINE // 2, right, y + LINE // 2))
    for k, net in enumerate(both):
        x = -1000 - k * LINE_PITCH
        bottom, top_y = line_y[("below", net)], line_y[("above", net)]
        rect(core, kit, "Metal3", (x - 200, bottom - LINE // 2, x + 200, top_y + LINE // 2))
        cut(core, kit, "Via2", x, bottom)
        cut(core, kit, "Via2", x, top_y)

    # ONE LABEL FOR EACH LABELLED NET
    for (side, net), y in line_y.items():
        if net.startswith("_") or (side == "below" and ("above", net) in line_y):
            continue
        label(core if net in inside else top, kit, net, (left + 300, y), "pin", "Metal2")
    for net, point in loose_labels:
        label(top, kit, net, point, "pin")
    top.add(gdstk.Reference(core))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, core)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def array_ends(legs=((3,),), dummies=1):
    """Head nets of a row of bars: rail dummies at both ends, and each leg a chain from A to its own end T<k>."""
    ends = [("VSS", "VSS")] * dummies
    for leg, (count,) in enumerate(legs):
        nodes = ["A", *(f"_{leg}_{index}" for index in range(1, count)), f"T{leg}"]
        for index in range(count):
            ends.append((nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index]))
    return ends + [("VSS", "VSS")] * dummies


def place(index, y=LENGTH // 2):
    """How a check names the bar at that index."""
    return f"({(index * PITCH + WIDTH // 2) / 1000:.3f}, {y / 1000:.3f}) um"


def cells_file(tmp_path, names):
    """A parameter file of resistor arrays of those names, for the check commands."""
    return parameter_sets.cells_file(tmp_path, "resistor_array", names, "w = 0.5\nl = 1.0\nfirst = 2\n")
