from dataclasses import dataclass

from porvane import cores
from porvane.draw import Drawing, grow
from porvane.primitives import ParameterError, on_grid
from porvane.spice import Subckt, value

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = ("DA", "DB", "GA", "GB", "S", "B")

# Track pitches of our own routing, in nm
LINE_WIDTH = 300
LINE_PITCH = 600
LINE_SPACE = LINE_PITCH - LINE_WIDTH
SOURCE_WIDTH = 900
STUB_WIDTH = 210
TAP_WIDTH = 360
TAP_CLEARANCE = 600


@dataclass(frozen=True)
class PairParams:
    name: str
    device: str
    w: float  # um per finger
    l: float  # um
    fingers: int  # per device
    pattern: str = "ABBA"  # rows separated by "/"
    dummies: int = 1  # dummy fingers at each end of a row

    @property
    def rows(self):
        return self.pattern.split("/")


@dataclass(frozen=True)
class Sizes:
    w: int
    l: int
    per_occurrence: int


def validate(params, kit, known=None):
    name = params.name
    if params.device not in DEVICES:
        raise ParameterError(name, "device", f"unknown device {params.device!r} (known: {', '.join(DEVICES)})")
    grid = kit.grid_nm
    w = on_grid(name, "w", params.w, grid)
    l = on_grid(name, "l", params.l, grid)
    prefix = "nmos" if params.device == "sg13_lv_nmos" else "pmos"
    w_min = max(kit.rule_nm(f"{prefix}_minW"), 2 * kit.rule_nm("Cnt_c") + kit.rule_nm("Cnt_a"))
    if w < w_min:
        raise ParameterError(name, "w", f"{params.w} um is under the {w_min / 1000} um minimum of a contacted finger")
    w_max = kit.rule_nm(f"{prefix}_maxW")
    if w > w_max:
        raise ParameterError(name, "w", f"{params.w} um is over the kit maximum of {w_max / 1000} um")
    l_min = kit.rule_nm(f"{prefix}_minL")
    if l < l_min:
        raise ParameterError(name, "l", f"{params.l} um is under the kit minimum of {l_min / 1000} um")
    if not isinstance(params.fingers, int) or params.fingers < 1:
        raise ParameterError(name, "fingers", f"{params.fingers} is not a positive number of fingers")
    if not isinstance(params.dummies, int) or params.dummies < 1:
        raise ParameterError(name, "dummies", f"{params.dummies}: at least one dummy finger is needed at each end")
    rows = params.rows
    if any(not row or set(row) - {"A", "B"} for row in rows) or len({len(row) for row in rows}) != 1:
        raise ParameterError(name, "pattern", f"{params.pattern!r} must be rows of A and B of equal length, split by /")
    text = "".join(rows)
    if text.count("A") != text.count("B"):
        raise ParameterError(name, "pattern", f"{params.pattern!r} has unequal counts of A and B")
    occurrences = text.count("A")
    step = 2 * occurrences
    if params.fingers % step:
        raise ParameterError(name, "fingers", f"{params.fingers} does not split into {occurrences} groups of an even number of fingers (use a multiple of {step})")
    in_row = row_length(params)
    most = int(kit.rule(f"{prefix}_maxNG"))
    if in_row > most:
        raise ParameterError(name, "fingers", f"{in_row} fingers in a row (dummies included) is over the kit maximum of {most}")
    return Sizes(w=w, l=l, per_occurrence=params.fingers // occurrences)


def row_length(params):
    """Fingers in one row, dummies included."""
    return 2 * params.fingers // len(params.rows) + 2 * params.dummies


def finger_rows(params, sizes):
    """Each row's fingers left to right ('A', 'B' or 'dummy') and the net on each diffusion column."""
    result = []
    for row in params.rows:
        fingers = ["dummy"] * params.dummies
        columns = ["S"] * (params.dummies + 1)
        for letter in row:
            for index in range(sizes.per_occurrence):
                fingers.append(letter)
                columns.append("D" + letter if index % 2 == 0 else "S")
        fingers += ["dummy"] * params.dummies
        columns += ["S"] * params.dummies
        result.append((fingers, columns))
    return result


def core_spec(params, sizes):
    fingers = row_length(params)
    return cores.mos(params.device, sizes.w * fingers, sizes.l, fingers)


def _core_geometry(core, kit):
    """Finger and contact-column x spans and the active box, read from the core."""
    def boxes(layer):
        number, datatype = kit.layer(layer)
        found = set()
        for polygon in core.polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add(tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1)))
        return sorted(found)

    active = max(boxes("Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    fingers = sorted({(b[0], b[2]) for b in boxes("GatPoly")})
    poly_top = max(b[3] for b in boxes("GatPoly"))
    columns = sorted({(b[0], b[2]) for b in boxes("Metal1")})
    return active, fingers, columns, poly_top


def netlist(params, sizes):
    subckt = Subckt(params.name, PORTS)
    total = params.fingers
    for letter in "AB":
        subckt.device("M" + letter, ("D" + letter, "G" + letter, "S", "B"), params.device,
                      w=value(sizes.w * total / 1000), l=value(sizes.l / 1000), ng=total)
    dummies = 2 * params.dummies * len(params.rows)
    subckt.device("MDUMMY", ("S", "S", "S", "B"), params.device,
                  w=value(sizes.w * dummies / 1000), l=value(sizes.l / 1000), ng=dummies)
    return subckt


def draw(params, sizes, kit, core, drawn=None):
    rule = kit.rule_nm
    drawing = Drawing(kit, params.name)
    active, fingers, columns, poly_top = _core_geometry(core, kit)
    layout_rows = finger_rows(params, sizes)
    if len(fingers) != len(layout_rows[0][0]) or len(columns) != len(fingers) + 1:
        raise cores.CoreError(f"{params.name}: core has {len(fingers)} fingers and {len(columns)} columns")
    height = active[3] - active[1]
    stub = STUB_WIDTH // 2

    # VERTICAL PLAN OF ONE ROW, FROM THE ACTIVE'S BOTTOM EDGE
    head_bottom = height + 200
    head_top = head_bottom + 300
    lines = {}
    for i, net in enumerate(("GA", "GB")):
        bottom = height + 700 + i * LINE_PITCH
        lines[net] = (bottom, bottom + LINE_WIDTH)
    lines["S"] = (-400 - SOURCE_WIDTH, -400)
    for i, net in enumerate(("DA", "DB")):
        top = lines["S"][0] - LINE_SPACE - i * LINE_PITCH
        lines[net] = (top - LINE_WIDTH, top)
    row_top = lines["GB"][1]
    row_bottom = lines["DB"][0]
    row_pitch = row_top - row_bottom + LINE_SPACE

    # HORIZONTAL PLAN: THE CORE, THEN END STRAPS OF A MULTI-ROW PAIR
    left = columns[0][0]
    right = columns[-1][1]
    centre_x = drawing.snap((left + right) // 2)
    multi_row = len(layout_rows) > 1
    end_nets = ("GA", "GB", "DA", "DB")
    strap_x = {}
    if multi_row:
        for i, net in enumerate(end_nets):
            offset = 700 + i * LINE_PITCH
            strap_x[net] = (left - offset - LINE_WIDTH, right + offset)
        line_left = strap_x[end_nets[-1]][0] - 200
        line_right = strap_x[end_nets[-1]][1] + LINE_WIDTH + 200
    else:
        line_left, line_right = left - 200, right + 200

    placed = {net: [] for net in lines}
    for r, (row_fingers, row_columns) in enumerate(layout_rows):
        y = -r * row_pitch
        drawing.place(core, 0, y)

        # GATE HEADS AND STUBS
        for (fx0, fx1), owner in zip(fingers, row_fingers):
            centre = drawing.snap((fx0 + fx1) // 2)
            half = max(150, drawing.snap((fx1 - fx0) // 2 + 20))
            drawing.rect("GatPoly", (fx0, y + poly_top - 20, fx1, y + head_bottom))
            drawing.rect("GatPoly", (centre - half, y + head_bottom, centre + half, y + head_top))
            contact = rule("Cnt_a") // 2
            drawing.rect("Cont", (centre - contact, y + head_bottom + 70, centre + contact, y + head_top - 70))
            pad_bottom = y + head_bottom + 20
            if owner == "dummy":
                drawing.rect("Metal1", (centre - 80, pad_bottom, centre + 80, y + head_top - 20))
                continue
            bottom, top = lines["G" + owner]
            drawing.rect("Metal1", (centre - stub, pad_bottom, centre + stub, y + top - 5))
            drawing.vias(1, (centre - stub, y + bottom, centre + stub, y + top - 5))

        # DUMMY GATES TO THE OUTER SOURCE COLUMNS
        d = params.dummies
        for (cx0, cx1), heads in ((columns[0], fingers[:d]), (columns[-1], fingers[-d:])):
            centres = [drawing.snap((fx0 + fx1) // 2) for fx0, fx1 in heads]
            x0 = min(cx0, min(centres) - 80)
            x1 = max(cx1, max(centres) + 80)
            drawing.rect("Metal1", (x0, y + head_bottom + 20, x1, y + head_top - 20))
            drawing.rect("Metal1", (cx0, y + active[3] - 100, cx1, y + head_top - 20))

        # DIFFUSION DROPS TO THEIR LINES
        for (cx0, cx1), net in zip(columns, row_columns):
            centre = drawing.snap((cx0 + cx1) // 2)
            bottom, top = lines[net]
            drawing.rect("Metal1", (centre - stub, y + bottom + 5, centre + stub, y + active[1] + 100))
            drawing.vias(1, (centre - stub, y + bottom + 5, centre + stub, y + top - 5))

        # LINES, THE SOURCE DOUBLED ON METAL3 OVER THE CORE
        for net, (bottom, top) in lines.items():
            box = (line_left, y + bottom, line_right, y + top)
            drawing.rect("Metal2", box)
            placed[net].append(box)
        bottom, top = lines["S"]
        overlay = (left - 200, y + bottom, right + 200, y + top)
        drawing.rect("Metal3", overlay)
        drawing.vias(2, overlay)

    # STRAPS BETWEEN ROWS: SOURCE AT THE CENTRE, THE REST AT BOTH ENDS
    if multi_row:
        top = placed["S"][0][3]
        bottom = placed["S"][-1][1]
        drawing.rect("Metal3", (centre_x - SOURCE_WIDTH // 2, bottom, centre_x + SOURCE_WIDTH // 2, top))
        for net, (xl, xr) in strap_x.items():
            top = placed[net][0][3]
            bottom = placed[net][-1][1]
            for x in (xl, xr):
                drawing.rect("Metal3", (x, bottom, x + LINE_WIDTH, top))
                for box in placed[net]:
                    drawing.vias(2, (x, box[1], x + LINE_WIDTH, box[3]))

    # BODY TIE RING
    inner = grow((line_left, placed["DB"][-1][1], line_right, placed["GB"][0][3]), TAP_CLEARANCE)
    outer = grow(inner, TAP_WIDTH)
    kind = "ptap" if params.device == "sg13_lv_nmos" else "ntap"
    sides = drawing.tap_ring(outer, TAP_WIDTH, kind)
    if kind == "ntap":
        drawing.rect("NWell", grow(outer, rule("NW_e") + 60))

    # PORTS: SOURCE AT THE CENTRE OF ITS LINE, THE REST AT THE LEFT END
    for net in end_nets:
        x0, y0, x1, y1 = placed[net][0]
        drawing.pin("Metal2", (x0, y0, x0 + 600, y1), net)
    x0, y0, x1, y1 = placed["S"][0]
    drawing.pin("Metal3", (centre_x - 300, y0, centre_x + 300, y1), "S")
    bottom_side = sides[0]
    drawing.pin("Metal1", (bottom_side[0] + 1000, bottom_side[1], bottom_side[0] + 1600, bottom_side[3]), "B")
    return drawing.cell
