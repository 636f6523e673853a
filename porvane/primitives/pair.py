from dataclasses import dataclass

from porvane import cores
from porvane.draw import Drawing
from porvane.primitives import ParameterError, rows
from porvane.spice import Subckt, value

PORTS = ("DA", "DB", "GA", "GB", "S", "B")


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
    w, l = rows.finger_size(params, kit)
    if not isinstance(params.fingers, int) or params.fingers < 1:
        raise ParameterError(name, "fingers", f"{params.fingers} is not a positive number of fingers")
    if not isinstance(params.dummies, int) or params.dummies < 1:
        raise ParameterError(name, "dummies", f"{params.dummies}: at least one dummy finger is needed at each end")
    texts = params.rows
    if any(not row or set(row) - {"A", "B"} for row in texts) or len({len(row) for row in texts}) != 1:
        raise ParameterError(name, "pattern", f"{params.pattern!r} must be rows of A and B of equal length, split by /")
    text = "".join(texts)
    if text.count("A") != text.count("B"):
        raise ParameterError(name, "pattern", f"{params.pattern!r} has unequal counts of A and B")
    occurrences = text.count("A")
    step = 2 * occurrences
    if params.fingers % step:
        raise ParameterError(name, "fingers", f"{params.fingers} does not split into {occurrences} groups of an even number of fingers (use a multiple of {step})")
    rows.check_row_length(params, row_length(params), kit)
    return Sizes(w=w, l=l, per_occurrence=params.fingers // occurrences)


def row_length(params):
    """Fingers in one row, dummies included."""
    return 2 * params.fingers // len(params.rows) + 2 * params.dummies


def finger_rows(params, sizes):
    """Each row's fingers left to right ('A', 'B' or 'dummy') and the net on each diffusion column."""
    result = []
    for row in params.rows:
        fingers = [rows.DUMMY] * params.dummies
        columns = ["S"] * (params.dummies + 1)
        for letter in row:
            for index in range(sizes.per_occurrence):
                fingers.append(letter)
                columns.append("D" + letter if index % 2 == 0 else "S")
        fingers += [rows.DUMMY] * params.dummies
        columns += ["S"] * params.dummies
        result.append((fingers, columns))
    return result


def core_spec(params, sizes):
    fingers = row_length(params)
    return cores.mos(params.device, sizes.w * fingers, sizes.l, fingers)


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
    drawing = Drawing(kit, params.name)
    layout_rows = [[rows.Island(core, fingers, columns)] for fingers, columns in finger_rows(params, sizes)]
    placed = rows.draw_rows(drawing, params.name, params.device, layout_rows, {"A": "GA", "B": "GB"}, ("DA", "DB"),
                            params.dummies)
    rows.draw_ports(drawing, placed, ("GA", "GB", "DA", "DB"))
    return drawing.cell
