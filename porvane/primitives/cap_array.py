from dataclasses import dataclass

from porvane import cores
from porvane.draw import Drawing, grow
from porvane.primitives import MAX_SIDE, ParameterError, check_side, on_grid, whole
from porvane.spice import Subckt, value

RAIL = "VSS"
LINE_WIDTH = 400  # nm, Metal3 channel lines and Metal2 trunks
LINE_PITCH = 1000  # nm, wide enough to keep neighbouring lines' coupling under a femtofarad over an array
FIRST_LINE = 1000  # nm from a plate's Metal5 edge to its channel's first line
TAB = 620  # nm, Metal5 tab and pad, enough for a TopVia1 with its Metal5 enclosure
STACK_PAD = 400  # nm, Metal4 pad between Via4 and Via3
ROW_GAP = 800  # nm between the Metal5 plates of two rows
TRUNK_GAP = 1000  # nm from the array's lowest Metal5 to the first trunk
PIN_ROOM = 600  # nm of trunk beyond the array, for its pin

MAX_UNITS = 1024  # units of one array, dummies included
TOP_PLATE_OVERHANG = 60  # nm, the most that the core's TopMetal1 plate reaches past its MIM

# The kit's cmim core puts one TopVia1 in a side under 2.4 um, and its TopMetal1 plate is then 1.26 um wide,
# under the 1.64 um that TopMetal1 needs. Two cuts take 2 x 0.36 + 2 x 0.42 + 0.84 um.
UNIT_LEAST = 2400


@dataclass(frozen=True)
class CapArrayParams:
    name: str
    w: float  # um, unit MIM width
    l: float  # um, unit MIM length
    groups: tuple[int, ...]  # units of each group, placed in common centroid
    columns: int  # columns of the matched grid; its rows are the units over the columns
    dummies: int = 1  # rings of dummy units around the grid


@dataclass(frozen=True)
class Sizes:
    w: int
    l: int
    columns: int
    rows: int
    placement: tuple  # group of each grid place, row by row from the bottom
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing


def group_name(group):
    """Letters of a group as a spreadsheet names its columns: A to Z, then AA, AB and on, so that every port stays a
    plain name, distinct from the others when case does not count."""
    name = ""
    number = group + 1
    while number:
        number, letter = divmod(number - 1, 26)
        name = chr(ord("A") + letter) + name
    return name


def top(group):
    return f"T{group_name(group)}"


def bottom(group):
    return f"B{group_name(group)}"


def placement(groups, columns, rows):
    """Group of every place of the grid, row by row from the bottom, in common centroid.

    Each place of the lower half, taken in a snake so that neighbours follow each other, has a partner mirrored through
    the grid's centre, and both go to one group. Groups take turns by their share of the pairs, so every group spreads
    over the whole grid. A group of odd count owns the centre."""
    count = columns * rows
    half = []
    for row in range(rows):
        order = range(columns) if row % 2 == 0 else reversed(range(columns))
        half += [row * columns + column for column in order if row * columns + column < count // 2]
    pairs = [units // 2 for units in groups]
    taken = [0] * len(groups)
    places = [None] * count
    for turn, place in enumerate(half):
        group = max(range(len(groups)), key=lambda g: (pairs[g] * (turn + 1) / len(half) - taken[g], -g))
        taken[group] += 1
        places[place] = places[count - 1 - place] = group
    if count % 2:
        places[count // 2] = next(group for group, units in enumerate(groups) if units % 2)
    return tuple(places)


def validate(params, kit, known=None):
    name = params.name
    grid = kit.grid_nm
    w = on_grid(name, "w", params.w, grid)
    l = on_grid(name, "l", params.l, grid)
    least = kit.rule_nm("cmim_minLW")
    most = kit.rule_nm("cmim_maxLW")
    for parameter, size in (("w", w), ("l", l)):
        if size < least:
            raise ParameterError(name, parameter, f"{size / 1000} um is under the kit's cmim minimum of {least / 1000} um")
        if size < UNIT_LEAST:
            raise ParameterError(name, parameter, f"{size / 1000} um is under {UNIT_LEAST / 1000} um, where the core's TopMetal1 plate is narrower than TopMetal1's minimum width")
        if size > most:
            raise ParameterError(name, parameter, f"{size / 1000} um is over the kit's cmim maximum of {most / 1000} um")
    largest_area = kit.rule("Mim_g")
    if w * l / 1e6 > largest_area:
        raise ParameterError(name, "l", f"a unit of {w * l / 1e6:g} um2 is over the kit's largest MIM area of {largest_area:g} um2")

    groups = params.groups
    if (not isinstance(groups, (list, tuple)) or len(groups) < 2
            or any(not isinstance(units, int) or isinstance(units, bool) or units < 1 for units in groups)):
        raise ParameterError(name, "groups", f"{groups!r} must list the whole units of at least two groups")
    odd = [group_name(group) for group, units in enumerate(groups) if units % 2]
    if len(odd) > 1:
        raise ParameterError(name, "groups", f"groups {', '.join(odd)} have odd unit counts; only one group can own the grid's centre")
    whole(name, "columns", params.columns, 1)
    whole(name, "dummies", params.dummies, 1)
    total = sum(groups)
    if total % params.columns:
        raise ParameterError(name, "columns", f"{total} units do not fill whole rows of {params.columns}")
    rows = total // params.columns
    check_units(params, rows)
    extent = check_extent(params, kit, w, l, rows)
    check_mim(params, kit, w, l, rows)
    return Sizes(w, l, params.columns, rows, placement(tuple(groups), params.columns, rows), extent)


def check_units(params, rows):
    """Refuse an array of more units than signoff's extraction can take in a run, dummies included."""
    rings = 2 * params.dummies
    units = (params.columns + rings) * (rows + rings)
    if units > MAX_UNITS:
        parameter = "dummies" if (params.columns + 2) * (rows + 2) <= MAX_UNITS else "groups"
        raise ParameterError(params.name, parameter, f"{params.columns} x {rows} units in {params.dummies} rings of dummies make {units} units, over the {MAX_UNITS} that an array may hold")


def check_mim(params, kit, w, l, rows):
    """Refuse an array whose units, dummies included, hold more MIM than the kit allows in all (Mim_gR of its DRC deck),
    naming the first of the dummies, l and w whose least value would bring the array within it, else the groups."""
    most = kit.drc_rule("Mim_gR")
    least = max(kit.rule_nm("cmim_minLW"), UNIT_LEAST)

    def area(dummies, w, l):
        return (params.columns + 2 * dummies) * (rows + 2 * dummies) * w * l / 1e6

    found = area(params.dummies, w, l)
    if found > most:
        trials = (("dummies", area(1, w, l)), ("l", area(params.dummies, w, least)), ("w", area(params.dummies, least, l)))
        parameter = next((parameter for parameter, trial in trials if trial <= most), "groups")
        units = (params.columns + 2 * params.dummies) * (rows + 2 * params.dummies)
        raise ParameterError(params.name, parameter, f"{units} units of {w * l / 1e6:.9g} um2, dummies included, hold {found:.9g} um2 of MIM, "
                                                     f"over the {most:g} um2 that the kit allows in all")


def channel_lines(groups):
    return 2 * groups + 1


def pitches(kit, w, l, groups):
    """Column and row pitch in nm. The last top tab keeps TopMetal1's space from the next column's top plate, taken at
    the most that a core's top plate reaches past its MIM, so the pitch follows from the parameters alone."""
    plate = kit.rule_nm("Mim_c")
    tab_end = w + plate + FIRST_LINE + (channel_lines(groups) - 1) * LINE_PITCH + kit.rule_nm("TM1_a") // 2
    pitch_x = tab_end + kit.rule_nm("TM1_b") + TOP_PLATE_OVERHANG
    return -(-pitch_x // kit.grid_nm) * kit.grid_nm, l + 2 * plate + ROW_GAP


def array_extent(params, kit, w, l, columns, rows):
    """Width and height in nm of the drawn array of that matched grid: the grid with its dummies and channels, the
    trunks below it and their pins left of it."""
    plate = kit.rule_nm("Mim_c")
    pitch_x, pitch_y = pitches(kit, w, l, len(params.groups))
    columns += 2 * params.dummies
    grid_rows = rows + 2 * params.dummies
    width = PIN_ROOM + (columns - 1) * pitch_x + w + 2 * plate
    height = (grid_rows - 1) * pitch_y + l + 2 * plate + TRUNK_GAP + LINE_WIDTH + (channel_lines(len(params.groups)) - 1) * LINE_PITCH
    return width, height


def check_extent(params, kit, w, l, rows):
    """The drawn extent, refused past MAX_SIDE naming w or l where one column or one row is already too long, and columns
    otherwise, which trades the grid's width against its height."""
    width, height = array_extent(params, kit, w, l, params.columns, rows)
    if width > MAX_SIDE:
        one_column = array_extent(params, kit, w, l, 1, rows)[0]
        check_side(params.name, "w" if one_column > MAX_SIDE else "columns", width)
    if height > MAX_SIDE:
        check_side(params.name, "l" if rows == 1 else "columns", height)
    return width, height


def ports(params):
    nets = []
    for group in range(len(params.groups)):
        nets += [top(group), bottom(group)]
    return (*nets, RAIL)


def core_spec(params, sizes):
    return cores.cmim(sizes.w, sizes.l)


def netlist(params, sizes):
    subckt = Subckt(params.name, ports(params))
    size = {"w": value(sizes.w / 1000), "l": value(sizes.l / 1000)}
    for group, units in enumerate(params.groups):
        for index in range(units):
            subckt.device(f"C{group_name(group)}{index}", (top(group), bottom(group)), "cap_cmim", **size)
    grid = (sizes.columns + 2 * params.dummies) * (sizes.rows + 2 * params.dummies)
    for index in range(grid - sizes.columns * sizes.rows):
        subckt.device(f"CDUMMY{index}", (RAIL, RAIL), "cap_cmim", **size)
    return subckt


def core_geometry(core, kit):
    """The MIM, the Metal5 bottom plate and the TopMetal1 top plate of a core, each as one box in nm."""
    def box(layer):
        number, datatype = kit.layer(layer)
        found = [polygon.bounding_box() for polygon in core.polygons if polygon.layer == number and polygon.datatype == datatype]
        if len(found) != 1:
            raise cores.CoreError(f"cmim core has {len(found)} shapes of {layer}, not one")
        (x0, y0), (x1, y1) = found[0]
        return tuple(int(round(v * 1000)) for v in (x0, y0, x1, y1))

    mim, plate, top_plate = box("MIM"), box("Metal5"), box("TopMetal1")
    margin = kit.rule_nm("Mim_c")
    if plate != (mim[0] - margin, mim[1] - margin, mim[2] + margin, mim[3] + margin) or mim[:2] != (0, 0):
        raise cores.CoreError(f"cmim core's MIM {mim} and Metal5 {plate} are not as the array's pitch assumes")
    if top_plate[0] < -TOP_PLATE_OVERHANG or top_plate[2] > mim[2] + TOP_PLATE_OVERHANG:
        raise cores.CoreError(f"cmim core's TopMetal1 {top_plate} reaches more than {TOP_PLATE_OVERHANG} nm past its MIM {mim}")
    return mim, plate, top_plate


class Frame:
    """Where everything of the array lies, from the core's plates and the number of groups."""

    def __init__(self, kit, params, sizes, core):
        self.kit = kit
        self.mim, self.plate, self.top_plate = core_geometry(core, kit)
        self.groups = len(params.groups)
        # Channel lines left to right: every bottom plate, a shield, every top plate
        self.lines = (*(bottom(g) for g in range(self.groups)), RAIL, *(top(g) for g in range(self.groups)))
        # Trunks from the array down: every top plate, the shield, every bottom plate
        self.trunks = (*(top(g) for g in range(self.groups)), RAIL, *(bottom(g) for g in range(self.groups)))
        self.dummies = params.dummies
        self.columns = sizes.columns + 2 * params.dummies
        self.rows = sizes.rows + 2 * params.dummies
        self.pitch_x, self.pitch_y = pitches(kit, sizes.w, sizes.l, self.groups)

    def origin(self, column, row):
        return column * self.pitch_x, row * self.pitch_y

    def line_offset(self, index):
        """Centre of a channel line from its column's origin."""
        return self.plate[2] + FIRST_LINE + index * LINE_PITCH

    def line_x(self, column, net):
        return column * self.pitch_x + self.line_offset(self.lines.index(net))

    def active(self, column, row):
        inner = range(self.dummies, self.columns - self.dummies), range(self.dummies, self.rows - self.dummies)
        return column in inner[0] and row in inner[1]


def square(x, y, side):
    return (x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def draw(params, sizes, kit, core, drawn=None):
    drawing = Drawing(kit, params.name)
    frame = Frame(kit, params, sizes, core)
    tm1_width = kit.rule_nm("TM1_a")
    plate_top = frame.top_plate

    # UNITS
    for column in range(frame.columns):
        for row in range(frame.rows):
            drawing.place(core, *frame.origin(column, row))

    # EACH MATCHED UNIT TO ITS GROUP'S TWO LINES IN THE CHANNEL ON ITS RIGHT
    for row in range(sizes.rows):
        for column in range(sizes.columns):
            group = sizes.placement[row * sizes.columns + column]
            grid_column, grid_row = column + params.dummies, row + params.dummies
            x, y = frame.origin(grid_column, grid_row)

            # Bottom plate: a Metal5 tab along the plate's lower edge, down to its line
            line = frame.line_x(grid_column, bottom(group))
            tab_y = y + frame.plate[1] + TAB // 2
            drawing.rect("Metal5", (x + frame.plate[2] - kit.grid_nm, y + frame.plate[1], line + TAB // 2, y + frame.plate[1] + TAB))
            stack_down(drawing, line, tab_y)

            # Top plate: a TopMetal1 tab along the plate's upper edge, through TopVia1 down to its line
            line = frame.line_x(grid_column, top(group))
            tab = (x + plate_top[2] - kit.grid_nm, y + plate_top[3] - tm1_width, line + tm1_width // 2, y + plate_top[3])
            drawing.rect("TopMetal1", tab)
            via_y = (tab[1] + tab[3]) // 2
            drawing.rect("TopVia1", square(line, via_y, kit.rule_nm("TV1_a")))
            drawing.rect("Metal5", square(line, via_y, TAB))
            stack_down(drawing, line, via_y)

    # CHANNEL LINES DOWN TO ONE TRUNK A NET
    # The shield between the bottom and top lines, and between their trunks, takes the coupling that would otherwise
    # join one group's top plate to another group's bottom plate, against the sense of the capacitors.
    array_bottom = frame.plate[1]
    array_top = (frame.rows - 1) * frame.pitch_y + frame.plate[3]
    first_column, last_column = params.dummies, params.dummies + sizes.columns - 1
    pin_left = frame.plate[0] - PIN_ROOM
    for index, net in enumerate(frame.trunks):
        y = array_bottom - TRUNK_GAP - LINE_WIDTH // 2 - index * LINE_PITCH
        for column in range(first_column, last_column + 1):
            x = frame.line_x(column, net)
            drawing.rect("Metal3", (x - LINE_WIDTH // 2, y - LINE_WIDTH // 2, x + LINE_WIDTH // 2, array_top))
            drawing.vias(2, square(x, y, LINE_WIDTH))
        right = frame.line_x(last_column, net) + LINE_WIDTH // 2
        drawing.rect("Metal2", (pin_left, y - LINE_WIDTH // 2, right, y + LINE_WIDTH // 2))
        drawing.pin("Metal2", (pin_left, y - LINE_WIDTH // 2, pin_left + PIN_ROOM, y + LINE_WIDTH // 2), net)

    # Each shield line meets the dummy rows' Metal5 above and below the matched grid
    for column in range(first_column, last_column + 1):
        x = frame.line_x(column, RAIL)
        for row in (0, frame.rows - 1):
            stack_down(drawing, x, row * frame.pitch_y + drawing.snap((frame.mim[1] + frame.mim[3]) // 2))

    draw_dummy_ring(drawing, frame)
    return drawing.cell


def stack_down(drawing, x, y):
    """Via4, a Metal4 pad and Via3 centred on a point, from Metal5 down to a Metal3 line."""
    rule = drawing.kit.rule_nm
    drawing.rect("Via4", square(x, y, rule("Vn_a")))
    drawing.rect("Metal4", square(x, y, STACK_PAD))
    drawing.rect("Via3", square(x, y, rule("Vn_a")))


def draw_dummy_ring(drawing, frame):
    """Every dummy's plates joined to its dummy neighbours on Metal5 and TopMetal1, the two tied by TopVia1, and the VSS pin."""
    kit = frame.kit
    plate, plate_top, mim = frame.plate, frame.top_plate, frame.mim
    keep_clear = kit.rule_nm("Mim_b")

    def dummy(column, row):
        return 0 <= column < frame.columns and 0 <= row < frame.rows and not frame.active(column, row)

    # A bridge between two columns is as tall as the plates it joins, but no taller than metal may be without slits,
    # because the channel under it can be wider than that too
    centre = drawing.snap((mim[1] + mim[3]) // 2)
    low, high = band(drawing, plate[1], plate[3], centre)
    top_low, top_high = band(drawing, plate_top[1], plate_top[3], centre)

    for column in range(frame.columns):
        for row in range(frame.rows):
            if not dummy(column, row):
                continue
            x, y = frame.origin(column, row)
            if dummy(column + 1, row):
                right_x = x + frame.pitch_x
                drawing.rect("Metal5", (x + plate[2] - kit.grid_nm, y + low, right_x + plate[0] + kit.grid_nm, y + high))
                bridge = (x + plate_top[2] - kit.grid_nm, y + top_low, right_x + plate_top[0] + kit.grid_nm, y + top_high)
                drawing.rect("TopMetal1", bridge)
                top_vias(drawing, bridge, (x + mim[2] + keep_clear, y + mim[1], right_x + mim[0] - keep_clear, y + mim[3]))
            if dummy(column, row + 1):
                above_y = y + frame.pitch_y
                drawing.rect("Metal5", (x + plate[0], y + plate[3] - kit.grid_nm, x + plate[2], above_y + plate[1] + kit.grid_nm))
                bridge = (x + plate_top[0], y + plate_top[3] - kit.grid_nm, x + plate_top[2], above_y + plate_top[1] + kit.grid_nm)
                drawing.rect("TopMetal1", bridge)
                top_vias(drawing, bridge, (x + mim[0], y + mim[3] + keep_clear, x + mim[2], above_y + mim[1] - keep_clear))


def band(drawing, low, high, centre):
    """The span from low to high, cut down about centre to the most that metal may be wide without slits."""
    most = drawing.snap(drawing.kit.drc_rule_nm("Slt_c"))
    if high - low <= most:
        return low, high
    start = max(low, min(centre - drawing.snap(most // 2), high - most))
    return start, start + most


def top_vias(drawing, bridge, gap):
    """TopVia1 cuts in the part of a TopMetal1 bridge that encloses them and keeps clear of the MIMs on either side."""
    rule = drawing.kit.rule_nm
    inset = grow(bridge, -rule("TV1_d"))
    box = (max(inset[0], gap[0]), max(inset[1], gap[1]), min(inset[2], gap[2]), min(inset[3], gap[3]))
    drawing.cut_array("TopVia1", box, rule("TV1_a"), rule("TV1_b"), 0, 0)
