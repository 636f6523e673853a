import math
from dataclasses import dataclass
from types import SimpleNamespace

from porvane import cores
from porvane.draw import Drawing, grow, implant_margin
from porvane.primitives import MAX_SIDE, ParameterError, check_side, on_grid, rows, whole
from porvane.spice import Subckt, value

SWITCH = "sg13_lv_nmos"
BAR_SPACE = 400  # nm between bodies of neighbouring bars
CLEARANCE = 600  # nm from the bars' extent to the ring
TAP_WIDTH = rows.TAP_WIDTH
LINE_WIDTH = rows.LINE_WIDTH
LINE_PITCH = rows.LINE_PITCH
STRAP_ROOM = 600  # nm of Metal2 beyond a bus, for its pin
STRAP_WIDTH = 700  # nm, wide enough for two cuts of Via2 at each end
STRAP_PITCH = 1000
CORE_SIDE = 200  # nm of the kit's rppd core past its body on each side
CORE_HEAD = 610  # nm of the kit's rppd core past its body at each head

# Bars of one array, dummies included. The filter's tuned arrays are 8 legs of about 20 to 100 units, so at most
# 8 x 102 = 816 bars, and res_r3_8leg holds 432. An array of 2000 bars (8 legs of 200 to 248 units of 2 um by 0.5 um)
# made a GDS of 0.56 MB.
MAX_BARS = 2000


@dataclass(frozen=True)
class ResistorArrayParams:
    name: str
    w: float  # um, unit bar width
    l: float  # um, unit bar length
    first: int  # units in series in the first leg
    legs: int = 1
    step: float = 1.0  # design ratio of each leg's resistance to the one before
    switch_w: float = 0.0  # um per finger; 0 leaves the legs without switches (a fixed resistor)
    switch_l: float = 0.13  # um
    switch_fingers: int = 0  # fingers of the first leg's switch; later legs scale down with their conductance
    dummies: int = 1  # dummy bars at each end of every row


@dataclass(frozen=True)
class Sizes:
    w: int
    l: int
    units: tuple  # units in series in each leg
    switch_w: int
    switch_l: int
    switch_fingers: tuple  # fingers of each leg's switch, empty without switches
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing

    @property
    def switched(self):
        return bool(self.switch_fingers)

    @property
    def row_bars(self):
        """Bar positions in every row: the longest leg, unit dummies padding the others."""
        return max(self.units)


def leg_units(params):
    """Units in series in each leg: the first leg's count times the step to the power of the leg's index, rounded."""
    return tuple(round(params.first * params.step ** index) for index in range(params.legs))


def longest_leg(params):
    """Units of the last leg, the longest, without counting out the others; None when the count overflows."""
    try:
        return round(params.first * params.step ** (params.legs - 1))
    except OverflowError:
        return None


def leg_ratios(params):
    units = leg_units(params)
    return tuple(count / units[0] for count in units)


def switch_fingers(params, units):
    """Even finger counts that keep each switch's on-resistance the same share of its leg's resistance."""
    return tuple(max(2, 2 * round(params.switch_fingers * units[0] / count / 2)) for count in units)


def validate(params, kit, known=None):
    name = params.name
    grid = kit.grid_nm
    w = on_grid(name, "w", params.w, grid)
    l = on_grid(name, "l", params.l, grid)
    for parameter, size in (("w", w), ("l", l)):
        least = kit.rule_nm(f"rppd_min{parameter.upper()}")
        most = kit.rule_nm(f"rppd_max{parameter.upper()}")
        if size < least:
            raise ParameterError(name, parameter, f"{size / 1000} um is under the kit's rppd minimum of {least / 1000} um")
        if size > most:
            raise ParameterError(name, parameter, f"{size / 1000} um is over the kit's rppd maximum of {most / 1000} um")
    whole(name, "first", params.first, 1)
    whole(name, "legs", params.legs, 1)
    whole(name, "dummies", params.dummies, 1)
    if not isinstance(params.step, (int, float)) or isinstance(params.step, bool) or not math.isfinite(params.step) or params.step < 1:
        raise ParameterError(name, "step", f"{params.step!r} is not a ratio of at least 1")
    check_bars(params)
    units = leg_units(params)
    for index in range(1, len(units)):
        if units[index] == units[index - 1]:
            raise ParameterError(name, "step", f"legs {index - 1} and {index} both round to {units[index]} units (raise first or step)")

    # SWITCHES
    if not params.switch_w:
        if params.legs > 1:
            raise ParameterError(name, "switch_w", "parallel legs need a switch each (give switch_w, switch_l and switch_fingers)")
        if params.switch_fingers:
            raise ParameterError(name, "switch_fingers", "switch fingers are given without switch_w")
        return Sizes(w, l, units, 0, 0, (), check_extent(params, kit, w, l, units, ()))
    whole(name, "switch_fingers", params.switch_fingers, 2)
    if params.switch_fingers % 2:
        raise ParameterError(name, "switch_fingers", f"{params.switch_fingers} is odd; each switch's fingers start and end on its output")
    switch = SimpleNamespace(name=name, device=SWITCH, w=params.switch_w, l=params.switch_l)
    try:
        switch_w, switch_l = rows.finger_size(switch, kit)
    except ParameterError as error:
        raise ParameterError(name, f"switch_{error.parameter}", error.message) from None
    fingers = switch_fingers(params, units)
    try:
        rows.check_row_length(switch, sum(fingers) + 2, kit)
    except ParameterError as error:
        raise ParameterError(name, "switch_fingers", error.message) from None
    return Sizes(w, l, units, switch_w, switch_l, fingers, check_extent(params, kit, w, l, units, fingers, switch_w, switch_l))


# BOUNDS, FROM THE PARAMETERS BEFORE ANY LIST IS BUILT

def positions_cause(params, fits, longest=None):
    """The parameter behind a row's positions, the first whose least value, keeping every leg longer than the one
    before, brings them within fits: the step (legs one unit apart from first), the dummies (one at each end of the
    longest leg), first (legs of 1 to legs units), else the number of legs."""
    legs, dummies = params.legs, params.dummies
    if fits(params.first + legs - 1 + 2 * dummies):
        return "step"
    if longest is not None and fits(longest + 2):
        return "dummies"
    if fits(legs + 2 * dummies):
        return "first"
    return "dummies" if fits(legs + 2) else "legs"


def check_bars(params):
    """Refuse an array of more than MAX_BARS bars, naming the parameter that drives the count."""
    legs, dummies = params.legs, params.dummies

    def fits(positions):
        return legs * positions <= MAX_BARS

    # The least legs that differ are 1 to legs units, so a count past the bound there needs no power of the step
    if not fits(legs + 2 * dummies):
        raise ParameterError(params.name, positions_cause(params, fits), f"{legs} legs of different lengths need at least {legs * (legs + 2 * dummies)} "
                                                                         f"bars with the dummies, over the {MAX_BARS} that an array may hold")
    longest = longest_leg(params)
    if longest is None or not fits(longest + 2 * dummies):
        leg = "too many units to count" if longest is None else f"{longest} units"
        bars = "" if longest is None else f", so {legs} rows of {longest + 2 * dummies} positions hold {legs * (longest + 2 * dummies)} bars"
        raise ParameterError(params.name, positions_cause(params, fits, longest), f"first {params.first} at step {params.step:g} over {legs} legs makes "
                                                                         f"the longest leg {leg}{bars}, over the {MAX_BARS} that an array may hold")


def array_extent(params, kit, w, l, units, fingers, switch_w=0, switch_l=0):
    """Width and height in nm of the drawn array, from the parameters: the bars' ring with the bus A right of it, and a
    tuned array's switch row below, the straps to it left of the bars."""
    legs = len(units)
    positions = max(units) + 2 * params.dummies
    ring = 2 * (CLEARANCE + TAP_WIDTH + implant_margin(kit))
    bars_width = (positions - 1) * (w + BAR_SPACE) + w + 2 * CORE_SIDE + ring + LINE_PITCH + LINE_WIDTH
    bars_height = legs * (l + 2 * CORE_HEAD) + ring
    if not fingers:
        return bars_width + LINE_PITCH + STRAP_ROOM, bars_height
    switch_width, switch_height = switch_extent(kit, legs, fingers, switch_w, switch_l)
    straps = rows.TAP_CLEARANCE + TAP_WIDTH + legs * STRAP_PITCH + STRAP_ROOM - STRAP_PITCH + STRAP_WIDTH + LINE_PITCH
    return max(switch_width, straps + bars_width), switch_height + LINE_PITCH + bars_height


def switch_extent(kit, legs, fingers, switch_w, switch_l):
    """Width and height in nm of the switch row with the room for the straps left of it."""
    return rows.extent(kit, SWITCH, [[sum(fingers) + 2]], switch_w, switch_l, gates=legs, sources=1, drains=legs,
                       left_room=legs * STRAP_PITCH + STRAP_ROOM)


def check_extent(params, kit, w, l, units, fingers, switch_w=0, switch_l=0):
    """The drawn extent, refused past MAX_SIDE naming the parameter that a least value would bring within it."""
    width, height = array_extent(params, kit, w, l, units, fingers, switch_w, switch_l)
    least_w = kit.rule_nm("rppd_minW")
    least_l = kit.rule_nm("rppd_minL")
    if width > MAX_SIDE:
        # The kit's finger limit keeps the switch row short unless its fingers are long
        if fingers and switch_extent(kit, len(units), fingers, switch_w, switch_l)[0] > MAX_SIDE:
            parameter = "switch_l"
        elif array_extent(params, kit, least_w, l, units, fingers, switch_w, switch_l)[0] <= MAX_SIDE:
            parameter = "w"
        else:
            def fits(positions):
                short = (positions - 2 * params.dummies,) * len(units)
                return array_extent(params, kit, least_w, l, short, fingers, switch_w, switch_l)[0] <= MAX_SIDE
            parameter = positions_cause(params, fits, max(units))
        check_side(params.name, parameter, width, "the array")
    if height > MAX_SIDE:
        check_side(params.name, "l" if array_extent(params, kit, w, least_l, units, fingers, switch_w, switch_l)[1] <= MAX_SIDE else "legs",
                   height, "the array")
    return width, height


def ports(params, sizes):
    legs = range(len(sizes.units))
    if not sizes.switched:
        return ("A", "B", "VSS")
    return ("A", "B", *(f"T{leg}" for leg in legs), *(f"G{leg}" for leg in legs), "VSS")


def core_spec(params, sizes):
    bar = cores.rppd(sizes.w, sizes.l)
    if not sizes.switched:
        return (bar,)
    fingers = sum(sizes.switch_fingers) + 2
    return (bar, cores.mos(SWITCH, sizes.switch_w * fingers, sizes.switch_l, fingers))


def netlist(params, sizes):
    subckt = Subckt(params.name, ports(params, sizes))
    bar = {"w": value(sizes.w / 1000), "l": value(sizes.l / 1000)}
    for leg, count in enumerate(sizes.units):
        end = f"T{leg}" if sizes.switched else "B"
        nodes = ["A", *(f"L{leg}_{index}" for index in range(1, count)), end]
        for index in range(count):
            subckt.device(f"R{leg}_{index}", (nodes[index], nodes[index + 1], "VSS"), "rppd", **bar)
    for index in range(2 * params.dummies * len(sizes.units) + sum(sizes.row_bars - count for count in sizes.units)):
        subckt.device(f"RDUMMY{index}", ("VSS", "VSS", "VSS"), "rppd", **bar)
    for leg, fingers in enumerate(sizes.switch_fingers):
        subckt.device(f"S{leg}", (f"T{leg}", f"G{leg}", "B", "VSS"), SWITCH,
                      w=value(sizes.switch_w * fingers / 1000), l=value(sizes.switch_l / 1000), ng=fingers)
    if sizes.switched:
        subckt.device("SDUMMY", ("B", "B", "B", "VSS"), SWITCH,
                      w=value(sizes.switch_w * 2 / 1000), l=value(sizes.switch_l / 1000), ng=2)
    return subckt


def bar_geometry(core, kit):
    """The body box and the bottom and top head boxes of Metal1, read from the core."""
    def boxes(layer):
        number, datatype = kit.layer(layer)
        return sorted({tuple(int(round(v * 1000)) for point in polygon.bounding_box() for v in point)
                       for polygon in core.polygons if polygon.layer == number and polygon.datatype == datatype},
                      key=lambda box: box[1])

    body = boxes("PolyRes")
    heads = boxes("Metal1")
    if len(body) != 1 or len(heads) != 2:
        raise cores.CoreError(f"rppd core has {len(body)} bodies and {len(heads)} heads of Metal1")
    (x0, y0), (x1, y1) = core.bounding_box()
    extent = tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1))
    return body[0], heads[0], heads[1], extent


def switch_layout(sizes):
    """The switch row's fingers (leg index or dummy) and the net of each diffusion column: one island, in the body."""
    fingers = [rows.DUMMY]
    columns = ["B", "B"]
    for leg, count in enumerate(sizes.switch_fingers):
        for index in range(count):
            fingers.append(str(leg))
            columns.append(f"T{leg}" if index % 2 == 0 else "B")
    fingers.append(rows.DUMMY)
    columns.append("B")
    return fingers, columns


def draw(params, sizes, kit, core, drawn=None):
    drawing = Drawing(kit, params.name)
    bar_core = core[0]
    body, bottom_head, top_head, extent = bar_geometry(bar_core, kit)
    legs = len(sizes.units)
    pitch = body[2] - body[0] + BAR_SPACE
    row_height = extent[3] - extent[1]  # rows abut at their cores' extents
    bars = sizes.row_bars + 2 * params.dummies

    # SWITCH ROW BELOW THE BARS, ITS LINES REACHING LEFT UNDER THE STRAPS FROM EACH LEG
    if sizes.switched:
        switch_room = legs * STRAP_PITCH + STRAP_ROOM
        gate_of = {str(leg): f"G{leg}" for leg in range(legs)}
        drains = tuple(f"T{leg}" for leg in range(legs))
        placed = rows.draw_rows(drawing, params.name, SWITCH, [[rows.Island(core[1], *switch_layout(sizes))]],
                                gate_of, drains, 1, left_room=switch_room, sources=("B",))
        strap_x = [placed.line_left + STRAP_ROOM + leg * STRAP_PITCH for leg in range(legs)]
        field_left = strap_x[-1] + STRAP_WIDTH + LINE_PITCH + TAP_WIDTH + CLEARANCE - extent[0]
        field_bottom = placed.sides[1][3] + LINE_PITCH + TAP_WIDTH + CLEARANCE - extent[1]
    else:
        strap_x = []
        field_left = 0
        field_bottom = 0

    # BARS: ROW r HOLDS LEG r AT ITS RIGHT END, DUMMIES FILLING THE REST
    heads = {}
    for row in range(legs):
        y = field_bottom + (legs - 1 - row) * row_height
        for position in range(bars):
            x = field_left + position * pitch
            drawing.place(bar_core, x, y)
            heads[row, position] = ((x + bottom_head[0], y + bottom_head[1], x + bottom_head[2], y + bottom_head[3]),
                                    (x + top_head[0], y + top_head[1], x + top_head[2], y + top_head[3]))
    field = (field_left + extent[0], field_bottom + extent[1],
             field_left + (bars - 1) * pitch + extent[2], field_bottom + (legs - 1) * row_height + extent[3])
    # The cores' implant and block layers stop short of their neighbours, which leaves notches
    for layer in ("pSD", "EXTBlock"):
        drawing.rect(layer, field)
    inner = grow(field, CLEARANCE)
    outer = grow(inner, TAP_WIDTH)
    sides = drawing.tap_ring(outer, TAP_WIDTH, "ptap")
    a_bus = outer[2] + LINE_PITCH

    # SERIES JOINS, THE LEG'S ENDS, AND DUMMY HEADS TIED TO THE RING
    ends = {}
    last = bars - params.dummies - 1  # each leg's bar nearest A
    for row, count in enumerate(sizes.units):
        leg_bars = [last - index for index in range(count)]
        for index in range(count - 1):
            side = 0 if index % 2 == 0 else 1
            right = heads[row, leg_bars[index]][side]
            left = heads[row, leg_bars[index + 1]][side]
            drawing.rect("Metal1", (left[0], left[1], right[2], right[3]))
        entry = heads[row, last][1]
        exit_side = 0 if count % 2 else 1
        ends[row] = (entry, heads[row, leg_bars[-1]][exit_side])
        for side in (0, 1):
            left_dummy = heads[row, leg_bars[-1] - 1][side]
            right_dummy = heads[row, last + 1][side]
            drawing.rect("Metal1", (sides[2][2] - 5, left_dummy[1], left_dummy[2], left_dummy[3]))
            drawing.rect("Metal1", (right_dummy[0], right_dummy[1], sides[3][0] + 5, right_dummy[3]))

    # A: EVERY LEG'S ENTRY TO ONE BUS RIGHT OF THE RING
    rows_y = []
    for row in range(legs):
        entry = ends[row][0]
        drawing.vias(1, entry)
        drawing.rect("Metal2", (entry[0], entry[1], a_bus + LINE_WIDTH, entry[3]))
        rows_y.append((entry[1], entry[3]))
    a_top = max(top for _, top in rows_y)
    a_bottom = min(bottom for bottom, _ in rows_y)
    drawing.rect("Metal2", (a_bus, a_bottom, a_bus + LINE_WIDTH, a_top + STRAP_ROOM))
    drawing.pin("Metal2", (a_bus, a_top, a_bus + LINE_WIDTH, a_top + STRAP_ROOM), "A")

    # LEG EXITS: B OF A FIXED RESISTOR, OR A STRAP DOWN TO THE LEG'S SWITCH
    # A leg's own port sits on its last head, so the bench reads the leg without the route to its switch.
    for row in range(legs):
        exit_head = ends[row][1]
        drawing.vias(1, exit_head)
        if not sizes.switched:
            left_end = outer[0] - LINE_PITCH - STRAP_ROOM
            drawing.rect("Metal2", (left_end, exit_head[1], exit_head[2], exit_head[3]))
            drawing.pin("Metal2", (left_end, exit_head[1], left_end + STRAP_ROOM, exit_head[3]), "B")
            continue
        x = strap_x[row]
        drawing.rect("Metal2", (x, exit_head[1], exit_head[2], exit_head[3]))
        line = placed.lines[f"T{row}"][0]
        drawing.rect("Metal3", (x, line[1], x + STRAP_WIDTH, exit_head[3]))
        drawing.vias(2, (x, exit_head[1], x + STRAP_WIDTH, exit_head[3]))
        drawing.vias(2, (x, line[1], x + STRAP_WIDTH, line[3]))
        drawing.pin("Metal2", exit_head, f"T{row}")

    # PORTS: A TUNED ARRAY'S ON ITS SWITCH ROW, WHOSE RING JOINS THE BARS' RING
    if not sizes.switched:
        bottom_side = sides[0]
        drawing.pin("Metal1", (bottom_side[0] + 1000, bottom_side[1], bottom_side[0] + 1600, bottom_side[3]), "VSS")
        return drawing.cell
    rows.draw_ports(drawing, placed, tuple(gate_of.values()), body="VSS")
    top_side = placed.sides[1]
    bridge_right = min(top_side[2], sides[0][2]) - TAP_WIDTH
    drawing.rect("Metal1", (bridge_right - 2 * TAP_WIDTH, top_side[1], bridge_right, sides[0][3]))
    return drawing.cell
