from dataclasses import dataclass, replace

from porvane.draw import Drawing, via_rules
from porvane.primitives import ParameterError, check_side, check_slit, microns, on_grid
from porvane.spice import Subckt

SHIELD = "VSS"
PORTS = ("P", "N", SHIELD)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SIGNAL_METALS = METALS[1:]

# Lines across the bundle, left to right as the path runs: shield, P, N, shield, each at its offset in line pitches
LINES = ((SHIELD, 3), ("P", 1), ("N", -1), (SHIELD, -3))  # offsets in half pitches from the centreline

MAX_POINTS = 32  # corners and ends of one path
TIE_PITCH_LEAST = 1000  # nm; closer ties than this crowd the vias of neighbouring ties
TIE_PITCH_MOST = 10000  # nm; "every few micrometres": the shield line between two ties stays short against the plane


@dataclass(frozen=True)
class DiffRouteParams:
    name: str
    path: list[list[float]]  # um, the centreline's ends and corners in order, each run along x or y
    metal: str = "Metal3"  # of the P and N lines and the shield lines beside them
    shield_metal: str = "Metal2"  # of the shield plane under the bundle, any metal below metal
    width: float = 0.4  # um, of every line
    spacing: float = 0.4  # um, between neighbouring lines
    tie_pitch: float = 5.0  # um, the most between two neighbouring ties along a shield line, across its corners too


@dataclass(frozen=True)
class Sizes:
    points: tuple  # nm, the centreline's ends and corners
    width: int
    spacing: int
    tie_pitch: int
    metals: tuple  # from the plane's metal up to the lines' metal
    extent: tuple  # nm, width and height of the drawn cell as estimated before drawing

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def half_bundle(self):
        """From the centreline to a shield line's outer edge."""
        return 3 * self.pitch // 2 + self.width // 2


def metal_space(kit, metal, width, run):
    """Least space in nm beside a line of that width on metal, over a parallel run of run nm."""
    rule = kit.rule_nm
    prefix = "M1" if metal == "Metal1" else "Mn"
    space = rule(f"{prefix}_b")
    for wide in ("e", "f"):
        if width > rule(f"{prefix}_{wide}_w") and run > rule(f"{prefix}_{wide}_cr"):
            space = rule(f"{prefix}_{wide}")
    return space


def cut_levels(metals):
    """The via levels from the lowest of metals to the highest."""
    return range(METALS.index(metals[0]) + 1, METALS.index(metals[-1]) + 1)


def tie_length(kit, metals):
    """Length along a shield line of one tie, enough for a cut with its endcaps on every level."""
    longest = max(side + 2 * endcap for side, _, endcap in (via_rules(kit, level) for level in cut_levels(metals)))
    step = 2 * kit.grid_nm
    return -(-longest // step) * step


def least_width(kit, metals):
    """Least line width: each metal's own, and a cut with its enclosure across the line on every level."""
    rule = kit.rule_nm
    widths = [rule("M1_a") if metal == "Metal1" else rule("Mn_a") for metal in metals]
    widths += [side + 2 * enclosure for side, enclosure, _ in (via_rules(kit, level) for level in cut_levels(metals))]
    return max(widths)


def direction(start, end):
    """Unit direction (dx, dy) from one point to another along x or y."""
    (x0, y0), (x1, y1) = start, end
    return (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)


def directions(points):
    """Unit direction of each run between two points."""
    return [direction(start, end) for start, end in zip(points, points[1:])]


def read_path(params, kit):
    name = params.name
    path = params.path
    if not 2 <= len(path) <= MAX_POINTS or any(len(point) != 2 for point in path):
        raise ParameterError(name, "path", f"must list 2 to {MAX_POINTS} points, each an x and a y in um")
    points = tuple(tuple(on_grid(name, "path", value, kit.grid_nm) for value in point) for point in path)
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        if (x0 == x1) == (y0 == y1):
            raise ParameterError(name, "path", f"the run from point {index} to point {index + 1} is not along x or along y, or has no length")
    runs = directions(points)
    for index, (before, after) in enumerate(zip(runs, runs[1:]), 1):
        if before[0] * after[0] + before[1] * after[1] != 0:
            raise ParameterError(name, "path", f"point {index} is no right-angle corner: the path runs straight on or turns back there")
    return points


def validate(params, kit, known=None):
    name = params.name
    grid = kit.grid_nm
    for parameter in ("metal", "shield_metal"):
        if getattr(params, parameter) not in METALS:
            raise ParameterError(name, parameter, f"{getattr(params, parameter)!r} is none of {', '.join(METALS)}")
    if params.metal not in SIGNAL_METALS:
        raise ParameterError(name, "metal", f"{params.metal} has no metal below it for the shield plane")
    if METALS.index(params.shield_metal) >= METALS.index(params.metal):
        raise ParameterError(name, "shield_metal", f"{params.shield_metal} is not below {params.metal}")
    metals = METALS[METALS.index(params.shield_metal):METALS.index(params.metal) + 1]

    # Halves of the width and of the pitch fall on lines' edges and centres, so both stay on the grid
    width = on_grid(name, "width", params.width, 2 * grid)
    spacing = on_grid(name, "spacing", params.spacing, 2 * grid)
    least = least_width(kit, metals)
    if width < least:
        raise ParameterError(name, "width", f"{microns(width)} um is under {microns(least)} um, the least that every metal from {metals[0]} to {metals[-1]} and a tie's cuts take")
    points = read_path(params, kit)
    runs = [abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:])]
    space = metal_space(kit, params.metal, width, max(runs))
    if spacing < space:
        raise ParameterError(name, "spacing", f"{microns(spacing)} um is under the {microns(space)} um that {params.metal} needs beside lines {microns(width)} um wide")

    # The shield plane spans the whole bundle, four lines and three spaces, and the lines and walls are narrower
    plane = 4 * width + 3 * spacing
    check_slit(name, "spacing" if 4 * width + 3 * space <= kit.drc_rule_nm("Slt_c") else "width", kit, plane,
               f"the {params.shield_metal} shield plane under lines {microns(width)} um wide and {microns(spacing)} um apart")
    tie_pitch = on_grid(name, "tie_pitch", params.tie_pitch, grid)
    if not TIE_PITCH_LEAST <= tie_pitch <= TIE_PITCH_MOST:
        raise ParameterError(name, "tie_pitch", f"{microns(tie_pitch)} um is outside {microns(TIE_PITCH_LEAST)} to {microns(TIE_PITCH_MOST)} um")

    sizes = Sizes(points, width, spacing, tie_pitch, metals, ())
    check_runs(params, kit, sizes, runs)
    check_clear(params, kit, sizes, runs)
    # The plane under the whole bundle is the cell's outline: flush at the path's ends, half the bundle past its sides
    boxes = run_boxes(offset_line(points, 0), 2 * sizes.half_bundle)
    extent = tuple(check_side(name, "path", max(box[2 + axis] for box in boxes) - min(box[axis] for box in boxes)) for axis in (0, 1))
    return replace(sizes, extent=extent)


def check_runs(params, kit, sizes, runs):
    """Every run long enough that its innermost shield line, shortened at both corners, still holds a tie clear of them,
    and the tie pitch one that the ties can keep across the corners."""
    tie = tie_length(kit, sizes.metals)
    for index, run in enumerate(runs):
        corners = (index > 0) + (index < len(runs) - 1)
        # At a corner the innermost line is shorter than the centreline by its offset, and its tie keeps clear of the corner
        least = corners * (sizes.half_bundle - sizes.width // 2 + corner_clearance(kit, sizes.width)) + tie
        if run < least:
            raise ParameterError(params.name, "path", f"the run from point {index} to point {index + 1} is {microns(run)} um, under the {microns(least)} um that a tie on every shield line needs")

    # Across a corner two neighbouring ties stand a corner's clearance either side of it, and where both runs hold one
    # centred tie, up to the least tie pitch further; the ties of a bent path keep the pitch along the line only above that
    if len(runs) > 1:
        least = 2 * corner_clearance(kit, sizes.width) + tie + TIE_PITCH_LEAST + kit.grid_nm
        if sizes.tie_pitch < least:
            raise ParameterError(params.name, "tie_pitch", f"{microns(sizes.tie_pitch)} um is under the {microns(least)} um that ties of lines {microns(sizes.width)} um wide can keep along the line across a corner")

    # Lines of a path of one run are no longer than the run, so it alone must give each line the metal's least area
    # and hold the square pin at each end
    area = round(kit.rule("Mn_d") * 1_000_000)
    step = kit.grid_nm
    least = max(-(-area // (sizes.width * step)) * step, sizes.width)
    if len(runs) == 1 and runs[0] < least:
        raise ParameterError(params.name, "path", f"the run is {microns(runs[0])} um, under the {microns(least)} um at which lines {microns(sizes.width)} um wide hold the least {params.metal} area of {kit.rule('Mn_d')} um2 and a square pin")


def check_clear(params, kit, sizes, runs):
    """Runs that do not meet at a corner keep their bundles and planes apart by the spacing that the wider plane needs."""
    points = sizes.points
    bundle = 2 * sizes.half_bundle
    longest = max(runs) + bundle
    apart = max(sizes.spacing, *(metal_space(kit, metal, bundle, longest) for metal in sizes.metals))
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        boxes.append((min(x0, x1) - sizes.half_bundle, min(y0, y1) - sizes.half_bundle,
                      max(x0, x1) + sizes.half_bundle, max(y0, y1) + sizes.half_bundle))
    for first in range(len(boxes)):
        for second in range(first + 2, len(boxes)):
            a, b = boxes[first], boxes[second]
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            if gap < apart:
                raise ParameterError(params.name, "path", f"the runs from point {first} and from point {second} come within {microns(max(gap, 0))} um of each other, under the {microns(apart)} um between two bundles")


def ports(params):
    return PORTS


def core_spec(params, sizes):
    return None


def netlist(params, sizes):
    """The route holds no device: its ports are its three nets."""
    return Subckt(params.name, PORTS)


# GEOMETRY

def normal(run):
    """Left normal of a run's direction."""
    dx, dy = run
    return -dy, dx


def offset_line(points, offset):
    """The corners of the line at offset nm left of the centreline: each corner moves along both runs' normals."""
    runs = directions(points)
    line = []
    for index, (x, y) in enumerate(points):
        shift = [normal(runs[index - 1])] if index > 0 else []
        shift += [normal(runs[index])] if index < len(runs) else []
        if len(shift) == 1:
            shift.append((0, 0))
        line.append((x + offset * (shift[0][0] + shift[1][0]), y + offset * (shift[0][1] + shift[1][1])))
    return line


def run_boxes(line, width):
    """One box a run of a line, reaching half the width past each corner so that the runs overlap there, flush at the
    path's ends."""
    boxes = []
    last = len(line) - 2
    half = width // 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(line, line[1:])):
        dx, dy = direction((x0, y0), (x1, y1))
        start = half if index > 0 else 0
        end = half if index < last else 0
        xs = (x0 - dx * start, x1 + dx * end)
        ys = (y0 - dy * start, y1 + dy * end)
        boxes.append((min(xs) - half * abs(dy), min(ys) - half * abs(dx), max(xs) + half * abs(dy), max(ys) + half * abs(dx)))
    return boxes


def corner_clearance(kit, width):
    """How far a tie keeps from a line's corner point: past the corner's square, by a cut's space and half the width,
    so the cuts of the two runs' ties keep their space across the corner."""
    return width + max(kit.rule_nm("V1_b"), kit.rule_nm("Vn_b"))


def tie_boxes(line, width, tie, pitch, grid, clearance):
    """Boxes of the ties along each run of a line, each with whether its run is along x: evenly spread, at most pitch
    apart, clearance from the corners."""
    ties = []
    last = len(line) - 2
    half = width // 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(line, line[1:])):
        dx, dy = direction((x0, y0), (x1, y1))
        length = abs(x1 - x0) + abs(y1 - y0)
        start = clearance if index > 0 else 0
        spare = length - (clearance if index < last else 0) - start - tie
        if spare < TIE_PITCH_LEAST:
            # Room for one tie only: two would crowd each other's cuts
            places = [start + spare // 2]
        else:
            # First tie flush with the clear part's start, the last flush with its end, the rest evenly between, so
            # two neighbours are at least half the pitch apart
            count = -(-spare // pitch) + 1
            places = [start + spare * number // (count - 1) for number in range(count)]
        for along in places:
            a, b = along - along % grid, along - along % grid + tie
            if dx:
                xa, xb = x0 + dx * a, x0 + dx * b
                ties.append(((min(xa, xb), y0 - half, max(xa, xb), y0 + half), True))
            else:
                ya, yb = y0 + dy * a, y0 + dy * b
                ties.append(((x0 - half, min(ya, yb), x0 + half, max(ya, yb)), False))
    return ties


def end_box(line, width, at_start):
    """A square of the line at the path's start or end."""
    (x0, y0), (x1, y1) = (line[0], line[1]) if at_start else (line[-1], line[-2])
    dx, dy = direction((x0, y0), (x1, y1))
    half = width // 2
    xs, ys = (x0, x0 + dx * width), (y0, y0 + dy * width)
    return (min(xs) - half * abs(dy), min(ys) - half * abs(dx), max(xs) + half * abs(dy), max(ys) + half * abs(dx))


def draw(params, sizes, kit, core=None, drawn=None):
    drawing = Drawing(kit, params.name)
    width = sizes.width
    half_pitch = sizes.pitch // 2
    tie = tie_length(kit, sizes.metals)
    plane, *walls = sizes.metals[:-1]
    levels = cut_levels(sizes.metals)

    # THE SHIELD PLANE UNDER THE WHOLE BUNDLE
    for box in run_boxes(offset_line(sizes.points, 0), 2 * sizes.half_bundle):
        drawing.rect(plane, box)

    # THE LINES, AND UNDER EACH SHIELD LINE A WALL ON EVERY METAL BETWEEN IT AND THE PLANE
    for net, offset in LINES:
        line = offset_line(sizes.points, offset * half_pitch)
        for box in run_boxes(line, width):
            drawing.rect(params.metal, box)
            if net == SHIELD:
                for metal in walls:
                    drawing.rect(metal, box)
        if net == SHIELD:
            for box, along_x in tie_boxes(line, width, tie, sizes.tie_pitch, kit.grid_nm, corner_clearance(kit, width)):
                for level in levels:
                    drawing.vias(level, box, along_x)
        else:
            drawing.pin(params.metal, end_box(line, width, True), net)
            drawing.pin(params.metal, end_box(line, width, False), net)

    # ONE SHIELD PIN, AT THE START OF THE LEFT SHIELD LINE
    drawing.pin(params.metal, end_box(offset_line(sizes.points, LINES[0][1] * half_pitch), width, True), SHIELD)
    return drawing.cell
