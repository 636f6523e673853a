from dataclasses import dataclass

from porvane import cores
from porvane.draw import Drawing
from porvane.primitives import ParameterError, check_side, rows
from porvane.spice import Subckt, value

DIODE_ROOM = 1400  # nm the lines reach further left, for the diode strap


@dataclass(frozen=True)
class MirrorParams:
    name: str
    device: str
    w: float  # um per finger
    l: float  # um
    fingers: int  # per unit
    ratio: tuple[int, ...]  # units of the reference, then of each output
    dummies: int = 1  # dummy units at each end of the row
    diode: bool = True  # reference drain tied to the gates in the cell


@dataclass(frozen=True)
class Sizes:
    w: int
    l: int
    per_occurrence: int  # fingers
    order: tuple  # group of each occurrence, left to right
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing


def validate(params, kit, known=None):
    name = params.name
    w, l = rows.finger_size(params, kit)
    ratio = params.ratio
    if (not isinstance(ratio, (list, tuple)) or len(ratio) < 2
            or any(not isinstance(units, int) or isinstance(units, bool) or units < 1 for units in ratio)):
        raise ParameterError(name, "ratio", f"{ratio!r} must list the whole units of the reference and of at least one output")
    if not isinstance(params.fingers, int) or params.fingers < 2 or params.fingers % 2:
        raise ParameterError(name, "fingers", f"{params.fingers} is not an even number of fingers for each unit")
    if not isinstance(params.dummies, int) or params.dummies < 1:
        raise ParameterError(name, "dummies", f"{params.dummies}: at least one dummy unit is needed at each end")
    if not isinstance(params.diode, bool):
        raise ParameterError(name, "diode", f"{params.diode!r} is not true or false")

    # A row mirrors about its centre, which one group of odd count can own. With more, units are halved.
    counts = list(ratio)
    per_occurrence = params.fingers
    if sum(count % 2 for count in counts) > 1:
        if params.fingers % 4:
            odd = ", ".join(str(group) for group, count in enumerate(counts) if count % 2)
            raise ParameterError(name, "fingers", f"groups {odd} have odd unit counts, so each unit is split in two halves of an even number of fingers (use a multiple of 4)")
        counts = [2 * count for count in counts]
        per_occurrence //= 2
    rows.check_row_length(params, row_length(params), kit)

    # The kit's finger limit holds the row to 100 fingers and at most 49 drain lines below it, so only a long l can
    # take the cell past its bound
    width, height = extent(params, kit, w, l)
    check_side(name, "l", width, "the mirror")
    return Sizes(w=w, l=l, per_occurrence=per_occurrence, order=tuple(symmetric_order(counts)), extent=(width, height))


def symmetric_order(counts):
    """Occurrences of each group spread evenly over the left half, mirrored into the right, an odd one at the centre."""
    spread = []
    for group, count in enumerate(counts):
        half = count // 2
        spread += [((k + 0.5) / half, group) for k in range(half)]
    left = [group for _, group in sorted(spread)]
    centre = [group for group, count in enumerate(counts) if count % 2]
    return left + centre + left[::-1]


def row_length(params):
    """Fingers in the row, dummies included."""
    return (sum(params.ratio) + 2 * params.dummies) * params.fingers


def extent(params, kit, w, l):
    """Width and height in nm of the drawn mirror, from the parameters."""
    return rows.extent(kit, params.device, [[row_length(params)]], w, l, gates=1, sources=1, drains=len(params.ratio),
                       left_room=DIODE_ROOM if params.diode else 0)


def drain(params, group):
    return "G" if params.diode and group == 0 else f"D{group}"


def ports(params):
    drains = [drain(params, group) for group in range(len(params.ratio))]
    return (*[net for net in drains if net != "G"], "G", "S", "B")


def rails(params):
    """The source and body nets, on which every terminal of a dummy lies."""
    return ("S", "B")


def finger_row(params, sizes):
    """The row's finger owners left to right (a group number or dummy) and the net on each diffusion column."""
    ends = params.dummies * params.fingers
    fingers = [rows.DUMMY] * ends
    columns = ["S"] * (ends + 1)
    for group in sizes.order:
        for index in range(sizes.per_occurrence):
            fingers.append(group)
            columns.append(f"D{group}" if index % 2 == 0 else "S")
    fingers += [rows.DUMMY] * ends
    columns += ["S"] * ends
    return fingers, columns


def core_spec(params, sizes):
    fingers = row_length(params)
    return cores.mos(params.device, sizes.w * fingers, sizes.l, fingers)


def netlist(params, sizes):
    subckt = Subckt(params.name, ports(params))
    length = value(sizes.l / 1000)
    for group, units in enumerate(params.ratio):
        fingers = units * params.fingers
        subckt.device(f"M{group}", (drain(params, group), "G", "S", "B"), params.device,
                      w=value(sizes.w * fingers / 1000), l=length, ng=fingers)
    dummies = 2 * params.dummies * params.fingers
    subckt.device("MDUMMY", ("S", "S", "S", "B"), params.device,
                  w=value(sizes.w * dummies / 1000), l=length, ng=dummies)
    return subckt


def draw(params, sizes, kit, core, drawn=None):
    drawing = Drawing(kit, params.name)
    groups = range(len(params.ratio))
    line_drains = tuple(f"D{group}" for group in groups)
    placed = rows.draw_rows(drawing, params.name, params.device, [[rows.Island(core, *finger_row(params, sizes))]],
                            {group: "G" for group in groups}, line_drains, params.dummies * params.fingers,
                            DIODE_ROOM if params.diode else 0)

    # DIODE STRAP FROM THE REFERENCE'S DRAIN LINE UP TO THE GATE LINE
    if params.diode:
        gate = placed.lines["G"][0]
        reference = placed.lines["D0"][0]
        x0 = placed.line_left + 800
        strap = (x0, reference[1], x0 + rows.LINE_WIDTH, gate[3])
        drawing.rect("Metal3", strap)
        for line in (gate, reference):
            drawing.vias(2, (x0, line[1], x0 + rows.LINE_WIDTH, line[3]))

    rows.draw_ports(drawing, placed, [net for net in ports(params) if net not in ("S", "B")])
    return drawing.cell
