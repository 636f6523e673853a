from dataclasses import dataclass, replace
from itertools import groupby

from porvane import cores
from porvane.draw import Drawing
from porvane.primitives import MAX_SIDE, ParameterError, check_side, rows
from porvane.spice import Subckt, value

SOURCES = ("common", "split")
WELLS = ("shared", "split")

# Fingers of one pair, dummies included: ten full rows of the kit's 100 fingers, or 490 fingers for each device, which
# no pair of the filter's op-amp comes near. Every finger adds our own gate head, stubs and cuts to the GDS. Ten rows
# of 100 fingers made 0.77 MB, and 166 rows of six fingers 1.2 MB.
MAX_FINGERS = 1000


@dataclass(frozen=True)
class PairParams:
    name: str
    device: str
    w: float  # um per finger
    l: float  # um
    fingers: int  # per device
    pattern: str = "ABBA"  # rows separated by "/"
    dummies: int = 1  # dummy fingers at each end of a diffusion island
    sources: str = "common"  # or split: SA and SB, each run of one letter on its own diffusion island
    wells: str = "shared"  # or split (PMOS, split sources): A and B in NWells of their own, BA and BB

    @property
    def rows(self):
        return self.pattern.split("/")


@dataclass(frozen=True)
class Sizes:
    w: int
    l: int
    per_occurrence: int
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing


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
    centres = pattern_centroids(params)
    (ax, ay, a_breaks), (bx, by, b_breaks) = centres["A"], centres["B"]
    if (ax, ay) != (bx, by):
        raise ParameterError(name, "pattern", f"{params.pattern!r} has no common centroid: A's centroid lies at letter {ax:g} of row {ay:g} "
                                              f"(counted from 0), B's at letter {bx:g} of row {by:g}")
    if params.sources == "split" and a_breaks != b_breaks:
        raise ParameterError(name, "pattern", f"{params.pattern!r} has no common centroid with split sources: the diffusion breaks between "
                                              f"runs lie {a_breaks:g} before A's letters on average and {b_breaks:g} before B's")
    occurrences = text.count("A")
    step = 2 * occurrences
    if params.fingers % step:
        raise ParameterError(name, "fingers", f"{params.fingers} does not split into {occurrences} groups of an even number of fingers (use a multiple of {step})")
    if params.sources not in SOURCES:
        raise ParameterError(name, "sources", f"unknown value {params.sources!r} (known: {', '.join(SOURCES)})")
    if params.wells not in WELLS:
        raise ParameterError(name, "wells", f"unknown value {params.wells!r} (known: {', '.join(WELLS)})")
    if params.wells == "split" and params.device != "sg13_lv_pmos":
        raise ParameterError(name, "wells", f"split wells are drawn for sg13_lv_pmos only, because {params.device} would need isolated p-wells, which no primitive draws yet")
    if params.wells == "split" and params.sources != "split":
        raise ParameterError(name, "wells", "split wells need sources = \"split\", because a common source joins A and B in one diffusion")
    per_occurrence = params.fingers // occurrences
    rows.check_row_length(params, max(max(row) for row in island_rows(params, per_occurrence)), kit)

    # BOUNDS, FROM THE FINGER COUNTS BEFORE ANY LIST IS BUILT
    # A bound names the first parameter whose least value would bring the set within it, else the pattern.
    count = fingers_in(params, per_occurrence)
    if count > MAX_FINGERS:
        parameter = ("fingers" if fingers_in(params, 2) <= MAX_FINGERS
                     else "dummies" if fingers_in(replace(params, dummies=1), 2) <= MAX_FINGERS else "pattern")
        raise ParameterError(name, parameter, f"{params.fingers} fingers for each device in {len(texts)} rows of {len(texts[0])} letters make "
                                              f"{count} fingers with the dummies, over the {MAX_FINGERS} that a pair may have")
    # Within MAX_FINGERS the rows stay under 900 um high at the least w, and only many islands of split sources or a
    # long l make them over 1 mm wide
    width, height = extent(params, kit, w, l, per_occurrence)
    least_l = rows.least_finger(params.device, kit)[1]
    if width > MAX_SIDE:
        check_side(name, "l" if extent(params, kit, w, least_l, per_occurrence)[0] <= MAX_SIDE else "pattern", width, "the pair")
    check_side(name, "w", height, "the pair")
    return Sizes(w=w, l=l, per_occurrence=per_occurrence, extent=(width, height))


def pattern_centroids(params):
    """The centroid of each letter's places in the pattern, as its mean letter along the rows, its mean row, and the
    mean number of diffusion breaks before it that split sources would put between runs. A letter is a group of equal
    fingers, so its place stands for theirs. Every break adds the same length to a row, and a row with fewer breaks is
    centred on the widest, half its missing breaks before it."""
    texts = params.rows
    counts = [len(runs(row)) - 1 for row in texts]
    widest = max(counts)
    places = {"A": [], "B": []}
    for r, row in enumerate(texts):
        before = (widest - counts[r]) / 2
        for i, letter in enumerate(row):
            if i and letter != row[i - 1]:
                before += 1
            places[letter].append((i, r, before))
    return {letter: tuple(sum(axis) / len(found) for axis in zip(*found)) for letter, found in places.items()}


def island_rows(params, per_occurrence):
    """Fingers of each diffusion island in each row, dummies included."""
    return [[len(text) * per_occurrence + 2 * params.dummies for text in ([row] if params.sources == "common" else runs(row))]
            for row in params.rows]


def fingers_in(params, per_occurrence):
    return sum(map(sum, island_rows(params, per_occurrence)))


def extent(params, kit, w, l, per_occurrence):
    """Width and height in nm of the drawn pair, from the parameters."""
    wells = len(body_nets(params)) if params.wells == "split" else 0
    return rows.extent(kit, params.device, island_rows(params, per_occurrence), w, l,
                       gates=2, sources=len(source_nets(params)), drains=2, wells=wells)


# NETS

def source(params, letter):
    return "S" if params.sources == "common" else "S" + letter


def body(params, letter):
    return "B" if params.wells == "shared" else "B" + letter


def source_nets(params):
    return tuple(dict.fromkeys(source(params, letter) for letter in "AB"))


def body_nets(params):
    return tuple(dict.fromkeys(body(params, letter) for letter in "AB"))


def ports(params):
    return ("DA", "DB", "GA", "GB", *source_nets(params), *body_nets(params))


def rails(params):
    """The source and body nets, on which every terminal of a dummy lies."""
    return (*source_nets(params), *body_nets(params))


# FINGER PLAN

def runs(row):
    """The row's runs of one letter, left to right."""
    return ["".join(run) for _, run in groupby(row)]


def finger_rows(params, sizes):
    """Each row's diffusion islands left to right, each as its finger owners ('A', 'B' or 'dummy') and the net on each column.

    A common source shares one island along the row. Split sources give each run of one letter its own island."""
    return [[island(params, sizes, text) for text in ([row] if params.sources == "common" else runs(row))]
            for row in params.rows]


def island(params, sizes, text):
    rail = source(params, text[0])
    fingers = [rows.DUMMY] * params.dummies
    columns = [rail] * (params.dummies + 1)
    for letter in text:
        for index in range(sizes.per_occurrence):
            fingers.append(letter)
            columns.append("D" + letter if index % 2 == 0 else source(params, letter))
    fingers += [rows.DUMMY] * params.dummies
    columns += [rail] * params.dummies
    return fingers, columns


def island_lengths(params, sizes):
    """Fingers of each distinct island, dummies included, shortest first: one core each."""
    return sorted({count for row in island_rows(params, sizes.per_occurrence) for count in row})


def core_spec(params, sizes):
    return tuple(cores.mos(params.device, sizes.w * fingers, sizes.l, fingers) for fingers in island_lengths(params, sizes))


# NETLIST, FROM THE PARAMETERS ALONE

def netlist(params, sizes):
    subckt = Subckt(params.name, ports(params))
    length = value(sizes.l / 1000)
    total = params.fingers
    for letter in "AB":
        subckt.device("M" + letter, ("D" + letter, "G" + letter, source(params, letter), body(params, letter)), params.device,
                      w=value(sizes.w * total / 1000), l=length, ng=total)
    if params.sources == "common":
        dummies = 2 * params.dummies * len(params.rows)
        subckt.device("MDUMMY", ("S", "S", "S", "B"), params.device,
                      w=value(sizes.w * dummies / 1000), l=length, ng=dummies)
        return subckt
    for letter in "AB":
        islands = sum(text[0] == letter for row in params.rows for text in runs(row))
        dummies = 2 * params.dummies * islands
        rail = source(params, letter)
        subckt.device("MDUMMY" + letter, (rail, rail, rail, body(params, letter)), params.device,
                      w=value(sizes.w * dummies / 1000), l=length, ng=dummies)
    return subckt


def draw(params, sizes, kit, core, drawn=None):
    drawing = Drawing(kit, params.name)
    by_length = dict(zip(island_lengths(params, sizes), core))
    split_wells = params.wells == "split"
    layout_rows = [[rows.Island(by_length[len(fingers)], fingers, columns,
                                body(params, fingers[params.dummies]) if split_wells else "")
                    for fingers, columns in row]
                   for row in finger_rows(params, sizes)]
    wells = body_nets(params) if split_wells else ()
    placed = rows.draw_rows(drawing, params.name, params.device, layout_rows, {"A": "GA", "B": "GB"}, ("DA", "DB"),
                            params.dummies, sources=source_nets(params), wells=wells)
    rows.draw_ports(drawing, placed, ("GA", "GB", "DA", "DB", *wells))
    return drawing.cell
