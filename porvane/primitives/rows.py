import math
from dataclasses import dataclass

from porvane import cores
from porvane.draw import grow, implant_margin
from porvane.primitives import ParameterError, on_grid

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# Track pitches of our own routing, in nm
LINE_WIDTH = 300
LINE_PITCH = 600
LINE_SPACE = LINE_PITCH - LINE_WIDTH
SOURCE_WIDTH = 900
STUB_WIDTH = 210
TAP_WIDTH = 360
TAP_CLEARANCE = 600
GATE_LINE_GAP = 700  # from the active's top edge to the first gate line
SOURCE_LINE_TOP = -400  # top of the first source line, from the active's bottom edge
STRAP_GAP = 700  # from the outermost island to the first end strap of a multi-row layout
LINE_OVERHANG = 200  # lines past the outermost island or end strap
RING_WELL_MARGIN = 60  # NWell past an ntap body ring, beyond NW.e
DUMMY = "dummy"


@dataclass(frozen=True)
class Island:
    """One diffusion island of a row: its core, each finger's owner (DUMMY or a key of gate_of), each column's net,
    and the net of its own NWell ("" when it shares the row's body)."""
    core: object
    fingers: list
    columns: list
    well: str = ""


@dataclass(frozen=True)
class Rows:
    """What the row drawer leaves for the generator's ports: each line's box in every row, the source nets, the ring's sides (none without a ring)."""
    lines: dict  # net -> [box of each row]
    centre_x: int
    line_left: int
    sides: list
    sources: tuple


def finger_size(params, kit):
    """The finger width and length in nm of params.device, params.w and params.l, within the kit's limits."""
    name = params.name
    if params.device not in DEVICES:
        raise ParameterError(name, "device", f"unknown device {params.device!r} (known: {', '.join(DEVICES)})")
    grid = kit.grid_nm
    w = on_grid(name, "w", params.w, grid)
    l = on_grid(name, "l", params.l, grid)
    w_min, l_min = least_finger(params.device, kit)
    if w < w_min:
        raise ParameterError(name, "w", f"{params.w} um is under the {w_min / 1000} um minimum of a contacted finger")
    w_max = kit.rule_nm(f"{_prefix(params.device)}_maxW")
    if w > w_max:
        raise ParameterError(name, "w", f"{params.w} um is over the kit maximum of {w_max / 1000} um")
    if l < l_min:
        raise ParameterError(name, "l", f"{params.l} um is under the kit minimum of {l_min / 1000} um")
    l_max = kit.rule_nm(f"{_prefix(params.device)}_maxL")
    if l > l_max:
        raise ParameterError(name, "l", f"{params.l} um is over the kit maximum of {l_max / 1000} um")
    return w, l


def least_finger(device, kit):
    """The least finger width and length in nm of device: the kit's, and a contact with its Activ enclosure across."""
    prefix = _prefix(device)
    return (max(kit.rule_nm(f"{prefix}_minW"), 2 * kit.rule_nm("Cnt_c") + kit.rule_nm("Cnt_a")),
            kit.rule_nm(f"{prefix}_minL"))


def check_row_length(params, fingers, kit):
    most = int(kit.rule(f"{_prefix(params.device)}_maxNG"))
    if fingers > most:
        raise ParameterError(params.name, "fingers", f"{fingers} fingers in a row (dummies included) is over the kit maximum of {most}")


def active_length(kit, fingers, l):
    """Length in nm of a MOS core's active: each finger takes l between two contact spaces, and each column a contact."""
    rule = kit.rule_nm
    return fingers * (l + rule("Cnt_a") + 2 * rule("Cnt_f")) + rule("Cnt_a") + 2 * rule("Cnt_c")


def extent(kit, device, islands, w, l, gates, sources, drains, wells=0, left_room=0):
    """Width and height in nm that draw_rows takes, from the finger count of each island in each row and the number of
    each kind of line, before any core is made.

    wells counts the well lines of islands in NWells of their own (none for a shared body). The offsets are those of
    draw_rows."""
    rule = kit.rule_nm

    # ROWS SIDE BY SIDE, EACH ISLAND WITH ITS TAPS AND WELL WHEN IT HAS ITS OWN
    if wells:
        gap = rule("NW_b1")
        reach = max(rule("Act_b"), rule("pSD_c") + rule("pSD_d1")) + TAP_WIDTH
        keep = reach + rule("NW_e")
        spans = [sum(active_length(kit, count, l) + 2 * keep for count in row) + (len(row) - 1) * gap - 2 * rule("NW_e")
                 for row in islands]
    else:
        gap = rule("Act_b")
        spans = [sum(active_length(kit, count, l) for count in row) + (len(row) - 1) * gap - 2 * rule("Cnt_c") for row in islands]

    # LINES PAST THE ISLANDS, END STRAPS OF SEVERAL ROWS, THE RING
    if len(islands) > 1:
        end_nets = gates + drains + (sources if sources > 1 else 0) + wells
        overhang = STRAP_GAP + (end_nets - 1) * LINE_PITCH + LINE_WIDTH + LINE_OVERHANG
    else:
        overhang = LINE_OVERHANG
    width = max(spans) + 2 * overhang + left_room
    row_top = w + GATE_LINE_GAP + (gates - 1) * LINE_PITCH + LINE_WIDTH
    row_bottom = SOURCE_LINE_TOP - sources * (SOURCE_WIDTH + LINE_SPACE) - (drains + wells - 1) * LINE_PITCH - LINE_WIDTH
    height = len(islands) * (row_top - row_bottom + LINE_SPACE) - LINE_SPACE
    # Without a ring, the end wells reach past the lines
    if wells:
        return width + 2 * max(0, rule("NW_e") - LINE_OVERHANG), height
    ring = 2 * (TAP_CLEARANCE + TAP_WIDTH)
    if device == "sg13_lv_nmos":
        ring += 2 * implant_margin(kit)
    else:
        ring += 2 * (rule("NW_e") + RING_WELL_MARGIN)
    return width + ring, height + ring


def _prefix(device):
    return "nmos" if device == "sg13_lv_nmos" else "pmos"


def core_geometry(core, kit):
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


def draw_rows(drawing, name, device, layout_rows, gate_of, drains, dummies, left_room=0, sources=("S",), wells=()):
    """Place the islands of each row side by side and wire them to Metal2 lines, with the body tied by a ring around all
    or, for islands with a well of their own, by ntap straps at both ends of each island.

    layout_rows holds each row's islands left to right. Gate lines run above a row, the source, drain and well lines
    below it. left_room widens the lines' left ends for the generator's own straps."""
    rule = drawing.kit.rule_nm
    geometry = {}
    for row in layout_rows:
        for island in row:
            if island.core.name not in geometry:
                geometry[island.core.name] = core_geometry(island.core, drawing.kit)
            _, fingers, columns, _ = geometry[island.core.name]
            if len(fingers) != len(island.fingers) or len(columns) != len(fingers) + 1:
                raise cores.CoreError(f"{name}: core has {len(fingers)} fingers and {len(columns)} columns")
    active, _, _, poly_top = geometry[layout_rows[0][0].core.name]
    height = active[3] - active[1]
    stub = STUB_WIDTH // 2
    gates = list(dict.fromkeys(gate_of.values()))

    # VERTICAL PLAN OF ONE ROW, FROM THE ACTIVE'S BOTTOM EDGE
    head_bottom = height + 200
    head_top = head_bottom + 300
    lines = {}
    for i, net in enumerate(gates):
        bottom = height + GATE_LINE_GAP + i * LINE_PITCH
        lines[net] = (bottom, bottom + LINE_WIDTH)
    top = SOURCE_LINE_TOP
    for net in sources:
        lines[net] = (top - SOURCE_WIDTH, top)
        top -= SOURCE_WIDTH + LINE_SPACE
    for net in (*drains, *wells):
        lines[net] = (top - LINE_WIDTH, top)
        top -= LINE_PITCH
    lowest = (*drains, *wells)[-1]
    row_top = lines[gates[-1]][1]
    row_bottom = lines[lowest][0]
    row_pitch = row_top - row_bottom + LINE_SPACE

    # WELL TAPS: AN NTAP STRAP AT EACH END OF AN ISLAND, CLEAR OF ITS ACTIVE AND ITS PSD
    tap_space = max(rule("Act_b"), rule("pSD_c") + rule("pSD_d1"))
    least_height = math.ceil(drawing.kit.rule("Act_d") * 1e6 / TAP_WIDTH)  # nm, for the kit's least Activ area
    tap_pad = max(0, math.ceil((least_height - height) / 2 / drawing.grid) * drawing.grid)

    def reach(island):
        """The island's span that its lines must cover, from its core's origin."""
        island_active, _, columns, _ = geometry[island.core.name]
        if island.well:
            return island_active[0] - tap_space - TAP_WIDTH, island_active[2] + tap_space + TAP_WIDTH
        return columns[0][0], columns[-1][1]

    def extent(island):
        """The island's span that keeps the spacing to its neighbour: its NWell, or its active."""
        if island.well:
            x0, x1 = reach(island)
            return x0 - rule("NW_e"), x1 + rule("NW_e")
        island_active = geometry[island.core.name][0]
        return island_active[0], island_active[2]

    # HORIZONTAL PLAN: THE ISLANDS OF EACH ROW, CENTRED ON THE WIDEST ROW
    # Neighbouring wells are always spaced as wells of different nets
    gap = rule("NW_b1") if any(island.well for row in layout_rows for island in row) else rule("Act_b")
    placements = []
    for row in layout_rows:
        x = 0
        row_places = []
        for island in row:
            if row_places:
                previous, previous_x = row_places[-1]
                x = previous_x + extent(previous)[1] + gap - extent(island)[0]
            row_places.append((island, x))
        placements.append(row_places)
    spans = [(places[0][1] + reach(places[0][0])[0], places[-1][1] + reach(places[-1][0])[1]) for places in placements]
    widest = max(x1 - x0 for x0, x1 in spans)
    shifts = [drawing.snap((widest - (x1 - x0)) // 2) for x0, x1 in spans]
    placements = [[(island, x + shift) for island, x in places] for places, shift in zip(placements, shifts)]
    left = min(x0 + shift for (x0, _), shift in zip(spans, shifts))
    right = max(x1 + shift for (_, x1), shift in zip(spans, shifts))
    centre_x = drawing.snap((left + right) // 2)

    # END STRAPS OF A MULTI-ROW LAYOUT
    multi_row = len(layout_rows) > 1
    end_nets = (*gates, *drains, *(sources if len(sources) > 1 else ()), *wells)
    strap_x = {}
    if multi_row:
        for i, net in enumerate(end_nets):
            offset = STRAP_GAP + i * LINE_PITCH
            strap_x[net] = (left - offset - LINE_WIDTH, right + offset)
        line_left = strap_x[end_nets[-1]][0] - LINE_OVERHANG
        line_right = strap_x[end_nets[-1]][1] + LINE_WIDTH + LINE_OVERHANG
    else:
        line_left, line_right = left - LINE_OVERHANG, right + LINE_OVERHANG
    line_left -= left_room

    placed = {net: [] for net in lines}
    for r, row_places in enumerate(placements):
        y = -r * row_pitch
        for island, x in row_places:
            island_active, core_fingers, core_columns, _ = geometry[island.core.name]
            fingers = [(fx0 + x, fx1 + x) for fx0, fx1 in core_fingers]
            columns = [(cx0 + x, cx1 + x) for cx0, cx1 in core_columns]
            drawing.place(island.core, x, y)

            # GATE HEADS AND STUBS
            for (fx0, fx1), owner in zip(fingers, island.fingers):
                centre = drawing.snap((fx0 + fx1) // 2)
                half = max(150, drawing.snap((fx1 - fx0) // 2 + 20))
                drawing.rect("GatPoly", (fx0, y + poly_top - 20, fx1, y + head_bottom))
                drawing.rect("GatPoly", (centre - half, y + head_bottom, centre + half, y + head_top))
                contact = rule("Cnt_a") // 2
                drawing.rect("Cont", (centre - contact, y + head_bottom + 70, centre + contact, y + head_top - 70))
                pad_bottom = y + head_bottom + 20
                if owner == DUMMY:
                    drawing.rect("Metal1", (centre - 80, pad_bottom, centre + 80, y + head_top - 20))
                    continue
                bottom, top = lines[gate_of[owner]]
                drawing.rect("Metal1", (centre - stub, pad_bottom, centre + stub, y + top - 5))
                drawing.vias(1, (centre - stub, y + bottom, centre + stub, y + top - 5))

            # DUMMY GATES TO THE OUTER SOURCE COLUMNS
            for (cx0, cx1), heads in ((columns[0], fingers[:dummies]), (columns[-1], fingers[-dummies:])):
                centres = [drawing.snap((fx0 + fx1) // 2) for fx0, fx1 in heads]
                x0 = min(cx0, min(centres) - 80)
                x1 = max(cx1, max(centres) + 80)
                drawing.rect("Metal1", (x0, y + head_bottom + 20, x1, y + head_top - 20))
                drawing.rect("Metal1", (cx0, y + active[3] - 100, cx1, y + head_top - 20))

            # DIFFUSION DROPS TO THEIR LINES
            for (cx0, cx1), net in zip(columns, island.columns):
                centre = drawing.snap((cx0 + cx1) // 2)
                bottom, top = lines[net]
                drawing.rect("Metal1", (centre - stub, y + bottom + 5, centre + stub, y + active[1] + 100))
                drawing.vias(1, (centre - stub, y + bottom + 5, centre + stub, y + top - 5))

            # OWN WELL, WITH A TAP STRAP AT EACH END DROPPED TO THE WELL'S LINE
            if island.well:
                x0, x1 = reach(island)
                bottom, top = lines[island.well]
                for tap_left in (x + x0, x + x1 - TAP_WIDTH):
                    drawing.tap((tap_left, y + active[1] - tap_pad, tap_left + TAP_WIDTH, y + active[3] + tap_pad), "ntap")
                    centre = drawing.snap(tap_left + TAP_WIDTH // 2)
                    drawing.rect("Metal1", (centre - stub, y + bottom + 5, centre + stub, y + active[1] + 100))
                    drawing.vias(1, (centre - stub, y + bottom + 5, centre + stub, y + top - 5))
                x0, x1 = extent(island)
                drawing.rect("NWell", (x + x0, y + island_active[1] - rule("NW_c"), x + x1, y + island_active[3] + rule("NW_c")))

        # LINES, EACH SOURCE DOUBLED ON METAL3 OVER THE CORES
        for net, (bottom, top) in lines.items():
            box = (line_left, y + bottom, line_right, y + top)
            drawing.rect("Metal2", box)
            placed[net].append(box)
        for net in sources:
            bottom, top = lines[net]
            overlay = (left - LINE_OVERHANG, y + bottom, right + LINE_OVERHANG, y + top)
            drawing.rect("Metal3", overlay)
            drawing.vias(2, overlay)

    # STRAPS BETWEEN ROWS: ONE SOURCE AT THE CENTRE, THE REST AT BOTH ENDS
    if multi_row:
        if len(sources) == 1:
            top = placed[sources[0]][0][3]
            bottom = placed[sources[0]][-1][1]
            drawing.rect("Metal3", (centre_x - SOURCE_WIDTH // 2, bottom, centre_x + SOURCE_WIDTH // 2, top))
        for net, (xl, xr) in strap_x.items():
            top = placed[net][0][3]
            bottom = placed[net][-1][1]
            for x in (xl, xr):
                drawing.rect("Metal3", (x, bottom, x + LINE_WIDTH, top))
                for box in placed[net]:
                    drawing.vias(2, (x, box[1], x + LINE_WIDTH, box[3]))

    # BODY TIE RING, UNLESS EVERY ISLAND HAS ITS OWN WELL
    if wells:
        return Rows(placed, centre_x, line_left, [], tuple(sources))
    inner = grow((line_left, placed[lowest][-1][1], line_right, placed[gates[-1]][0][3]), TAP_CLEARANCE)
    outer = grow(inner, TAP_WIDTH)
    kind = "ptap" if device == "sg13_lv_nmos" else "ntap"
    sides = drawing.tap_ring(outer, TAP_WIDTH, kind)
    if kind == "ntap":
        drawing.rect("NWell", grow(outer, rule("NW_e") + RING_WELL_MARGIN))
    return Rows(placed, centre_x, line_left, sides, tuple(sources))


def draw_ports(drawing, rows, nets, body="B"):
    """Pins of nets at the left end of their lines, each source at its line's centre on Metal3, the body on the ring if there is one."""
    for net in nets:
        x0, y0, x1, y1 = rows.lines[net][0]
        drawing.pin("Metal2", (x0, y0, x0 + 600, y1), net)
    for net in rows.sources:
        x0, y0, x1, y1 = rows.lines[net][0]
        drawing.pin("Metal3", (rows.centre_x - 300, y0, rows.centre_x + 300, y1), net)
    if rows.sides:
        bottom_side = rows.sides[0]
        drawing.pin("Metal1", (bottom_side[0] + 1000, bottom_side[1], bottom_side[0] + 1600, bottom_side[3]), body)
