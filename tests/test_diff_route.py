import gdstk
import pytest

from parameter_sets import parameter_sets
from pin_labels import labels_on_pins
from porvane import build
from porvane.primitives import MAX_SIDE, ParameterError, diff_route

Route = diff_route.DiffRouteParams

GOOD = dict(name="route_t", path=[[0.0, 0.0], [20.0, 0.0]])
BENT = [[0.0, 0.0], [10.0, 0.0], [10.0, 8.0]]  # every run past the 1 um parallel run of Mn_e


def params(**changes):
    return Route(**{**GOOD, **changes})


def refused(out, kit, p):
    """The refusal of a build, which leaves the output folder empty: no GDS, no SPICE and no core."""
    out.mkdir(exist_ok=True)
    with pytest.raises(ParameterError) as caught:
        build.build([("diff_route", p)], out, kit)
    assert list(out.iterdir()) == []
    return caught.value


def built(out, kit, p):
    (gds, spice), = build.build([("diff_route", p)], out, kit)
    return gds.is_file() and spice.is_file()


def staircase(count):
    """count points stepping 5 um east and 5 um north in turn."""
    return [[5.0 * ((index + 1) // 2), 5.0 * (index // 2)] for index in range(count)]


# PARAMETER VALIDATION

# With 0.4 um lines and spacing, Metal3 over Metal2: a shield line's centre lies 1.2 um from the path, its outer edge
# 1.4 um (the half bundle), and a tie is 0.29 um long (a 0.19 um cut and two 0.05 um endcaps) and keeps the width and
# a cut's space (0.62 um) from a corner point. A run needs a tie's length, and at each corner the innermost line's
# offset and that clearance more: 0.29 um alone, 2.11 um at the path's ends and 3.93 um between two corners.
@pytest.mark.parametrize("changes, parameter, words", [
    (dict(path=BENT, spacing=0.23), "spacing", "under the 0.24 um that Metal3 needs"),   # Mn_e, lines over Mn_e_w
    (dict(path=BENT, width=0.39, spacing=0.2), "spacing", "under the 0.21 um"),         # Mn_b, lines at Mn_e_w
    (dict(path=[[0, 0], [1.005, 0]], spacing=0.21), "spacing", "under the 0.24 um"),    # one step past Mn_e_cr
    (dict(spacing=0.405), "spacing", "grid"),
    (dict(spacing=float("nan")), "spacing", "not a length"),
    (dict(width=0.19, spacing=0.21), "width", "under 0.2 um"),                          # Mn_a, and Via2 enclosed
    (dict(width=0.2, spacing=0.21, shield_metal="Metal1"), "width", "under 0.21 um"),   # Via1 enclosed by Metal1
    (dict(width=0.405), "width", "grid"),
    (dict(width=float("inf")), "width", "not a length"),
    (dict(metal="Metal6"), "metal", "none of"),
    (dict(metal="TopMetal1"), "metal", "none of"),
    (dict(metal="Metal1", shield_metal="Metal1"), "metal", "no metal below"),
    (dict(shield_metal="GatPoly"), "shield_metal", "none of"),
    (dict(shield_metal="Metal3"), "shield_metal", "not below Metal3"),
    (dict(shield_metal="Metal4"), "shield_metal", "not below Metal3"),
    (dict(path=[[0, 0]]), "path", "2 to 32 points"),
    (dict(path=[]), "path", "2 to 32 points"),
    (dict(path=[[0, 0], [10, 0, 0]]), "path", "each an x and a y"),
    (dict(path=staircase(33)), "path", "2 to 32 points"),
    (dict(path=[[0, 0], [10.0002, 0]]), "path", "grid"),
    (dict(path=[[0, 0], [10, float("nan")]]), "path", "not a length"),
    (dict(path=[[0, 0], [10, 10]]), "path", "point 0 to point 1 is not along x or along y"),
    (dict(path=[[0, 0], [10, 0], [10, 0], [10, 10]]), "path", "point 1 to point 2 is not along x or along y, or has no length"),
    (dict(path=[[0, 0], [10, 0], [20, 0]]), "path", "point 1 is no right-angle corner"),
    (dict(path=[[0, 0], [10, 0], [5, 0]]), "path", "point 1 is no right-angle corner"),
    (dict(path=[[0, 0], [0.285, 0]]), "path", "0.285 um, under the 0.29 um that a tie"),
    (dict(path=[[0, 0], [2.105, 0], [2.105, 10]]), "path", "point 0 to point 1 is 2.105 um, under the 2.11 um"),
    (dict(path=[[0, 0], [10, 0], [10, -3.925], [0, -3.925]]), "path", "point 1 to point 2 is 3.925 um, under the 3.93 um"),
    # Metal3's least area of 0.144 um2 over lines 0.2 um wide, and the square end pins of lines 0.4 um wide
    (dict(path=[[0, 0], [0.715, 0]], width=0.2, spacing=0.21), "path", "under the 0.72 um at which lines 0.2 um wide hold the least Metal3 area"),
    (dict(path=[[0, 0], [0, 0.395]]), "path", "under the 0.4 um"),
    (dict(path=[[0, 0], [0.365, 0]], width=0.38, spacing=0.21), "path", "under the 0.38 um"),  # the area needs 0.38 um too
    (dict(path=[[0, 0], [0.375, 0]], width=0.37, spacing=0.21), "path", "under the 0.39 um"),  # the area needs more
    # 0.39 um of 0.21 um lines, drawn before the least area was checked, failed M2.d and M3.d
    (dict(path=[[0, 0], [0.39, 0]], shield_metal="Metal1", width=0.21, spacing=0.5, tie_pitch=2.5), "path", "under the 0.69 um"),
    # A U-turn whose middle run holds its ties (6.33 um) but brings the bundles of the outer runs 5 nm under the 1.2 um
    # spacing
    (dict(path=[[0, 0], [10, 0], [10, 6.395], [0, 6.395]], spacing=1.2), "path", "runs from point 0 and from point 2 come within 1.195 um"),
    # An inward spiral whose fourth run ends 5 nm short of the spacing from the first
    (dict(path=[[0, 0], [10, 0], [10, 8], [3, 8], [3, 3.195]]), "path", "runs from point 0 and from point 3 come within 0.395 um"),
    (dict(tie_pitch=0.995), "tie_pitch", "outside 1 to 10 um"),
    (dict(tie_pitch=10.005), "tie_pitch", "outside 1 to 10 um"),
    (dict(tie_pitch=5.0025), "tie_pitch", "grid"),
    # Across a corner, two ties of 0.4 um lines stand 2 x 0.62 um of clearance and a tie of 0.29 um apart, and up to
    # 1 um more where both runs hold one centred tie
    (dict(path=BENT, tie_pitch=2.53), "tie_pitch", "under the 2.535 um that ties of lines 0.4 um wide can keep along the line across a corner"),
    (dict(path=BENT, width=2.0, spacing=0.5), "tie_pitch", "5 um is under the 5.735 um"),
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter, words):
    error = refused(tmp_path, kit, params(**changes))
    assert error.parameter == parameter
    assert f"parameter {parameter}:" in str(error)
    assert words in error.message


@pytest.mark.parametrize("changes", [
    dict(path=BENT, spacing=0.24),
    dict(path=BENT, width=0.39, spacing=0.21),
    dict(path=[[0, 0], [1, 0]], spacing=0.21),                         # a run of exactly Mn_e_cr takes Mn_b
    dict(width=0.2, spacing=0.21),
    dict(width=0.21, spacing=0.21, shield_metal="Metal1"),
    dict(path=staircase(32)),
    dict(path=[[0, 0], [0.72, 0]], width=0.2, spacing=0.21),
    dict(path=[[0, 0], [0, 0.4]]),
    dict(path=[[0, 0], [0.39, 0]], width=0.37, spacing=0.21),
    dict(path=[[0, 0], [2.11, 0], [2.11, 10]]),
    dict(path=[[0, 0], [10, 0], [10, -3.93], [0, -3.93]]),
    dict(path=[[0, 0], [10, 0], [10, 6.4], [0, 6.4]], spacing=1.2),
    dict(path=[[0, 0], [10, 0], [10, 8], [3, 8], [3, 3.2]]),
    dict(tie_pitch=1.0),
    dict(tie_pitch=10.0),
    dict(path=BENT, tie_pitch=2.535),
    dict(path=BENT, width=2.0, spacing=0.5, tie_pitch=5.735),
])
def test_just_inside_each_limit_is_built(tmp_path, kit, changes):
    assert built(tmp_path, kit, params(**changes))


def test_half_bundle_tie_length_and_corner_clearance_are_those_the_limits_above_take(kit):
    sizes = diff_route.validate(params(), kit)
    assert (sizes.half_bundle, diff_route.tie_length(kit, sizes.metals), diff_route.corner_clearance(kit, 400)) == (1400, 290, 620)


# The cell ends flush with the path's ends and reaches the half bundle of 1.4 um past a corner
@pytest.mark.parametrize("path, extent", [
    ([[0, 0], [1000, 0]], (MAX_SIDE, 2800)),
    ([[0, 0], [10, 0], [10, -998.6]], (11400, MAX_SIDE)),
])
def test_path_just_inside_the_side_is_built(tmp_path, kit, path, extent):
    p = params(path=path)
    assert diff_route.validate(p, kit).extent == extent
    assert built(tmp_path, kit, p)


@pytest.mark.parametrize("path", [[[0, 0], [1000.005, 0]], [[0, 0], [10, 0], [10, -998.605]]])
def test_path_past_the_side_is_refused(tmp_path, kit, path):
    error = refused(tmp_path, kit, params(path=path))
    assert error.parameter == "path"
    assert "1000.005 um on a side, over the 1000 um" in error.message


# DRAWING

# Left and right turns over a plane two metals down, lines of 1 um from Metal5 to Metal2, an inward spiral of four
# turns, ties at their least pitch, and U-turns whose middle run leaves the inner shield line room for one tie only
# (0.99 um over a tie), with 0.4 um and with 2 um lines, each at the least tie pitch of its lines
OWN = [
    Route("route_turns", [[0, 0], [10, 0], [10, 10], [20, 10], [20, -5], [5, -5], [5, -15]], "Metal4", "Metal2", tie_pitch=2.535),
    Route("route_m5_m2", [[0, 0], [30, 0], [30, -25], [60, -25]], "Metal5", "Metal2", width=1.0, spacing=0.5, tie_pitch=3.735),
    Route("route_spiral", [[0, 0], [40, 0], [40, 30], [8, 30], [8, 10], [28, 10]]),
    Route("route_tight_ties", [[0, 0], [12, 0], [12, 6], [4, 6]], tie_pitch=2.535),
    Route("route_one_tie_run", [[0, 0], [10, 0], [10, 4.92], [0, 4.92]], tie_pitch=2.535),
    Route("route_wide_one_tie_run", [[0, 0], [20, 0], [20, 13.22], [0, 13.22]], width=2.0, spacing=0.5, tie_pitch=5.735),
]
ROUTES = {**parameter_sets("diff_route"), **{p.name: p for p in OWN}}
NAMES = sorted(ROUTES)


@pytest.fixture(scope="module")
def routes(tmp_path_factory, kit):
    """The folder of every route built once."""
    out = tmp_path_factory.mktemp("routes")
    build.build([("diff_route", p) for p in ROUTES.values()], out, kit)
    return out


def top_cell(routes, name):
    return next(cell for cell in gdstk.read_gds(str(routes / "gds" / f"{name}.gds")).cells if cell.name == name)


def on_layer(cell, kit, layer, purpose="drawing"):
    number, datatype = kit.layer(layer, purpose)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def centre_nm(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round((x0 + x1) * 500), round((y0 + y1) * 500)


def shield_lines(p, kit):
    """Corners of both shield lines' centres in nm: the path's ends moved three half pitches along the run's left normal
    (and right), its corners along both runs' normals."""
    sizes = diff_route.validate(p, kit)
    points = sizes.points
    runs = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = abs(x1 - x0) + abs(y1 - y0)
        runs.append(((x1 - x0) // length, (y1 - y0) // length))
    lines = []
    for offset in (3 * sizes.pitch // 2, -3 * sizes.pitch // 2):
        corners = []
        for index, (x, y) in enumerate(points):
            normals = [(-dy, dx) for dx, dy in runs[max(index - 1, 0):index + 1]]
            corners.append((x + offset * sum(n[0] for n in normals), y + offset * sum(n[1] for n in normals)))
        lines.append(corners)
    return lines, sizes


def ties_along(line, width, centres):
    """Each cut centre that lies on line as (run, distance along the line), and the cuts on no run of it."""
    placed, elsewhere = [], []
    for cx, cy in centres:
        travelled = 0
        for run, ((x0, y0), (x1, y1)) in enumerate(zip(line, line[1:])):
            across, along, start, end = (cy - y0, cx, x0, x1) if y0 == y1 else (cx - x0, cy, y0, y1)
            if abs(across) <= width // 2 and min(start, end) <= along <= max(start, end):
                placed.append((run, travelled + abs(along - start)))
                break
            travelled += abs(end - start)
        else:
            elsewhere.append((cx, cy))
    return placed, elsewhere


def test_sets_are_a_straight_route_one_with_bends_a_long_one_and_a_narrow_one():
    assert sorted(parameter_sets("diff_route")) == ["route_bends", "route_long", "route_narrow", "route_straight"]


def test_own_turning_route_turns_left_and_right_over_a_plane_two_metals_down():
    turns = OWN[0]
    runs = diff_route.directions([tuple(point) for point in turns.path])
    crossings = {before[0] * after[1] - before[1] * after[0] for before, after in zip(runs, runs[1:])}
    assert crossings == {1, -1}
    assert diff_route.METALS.index(turns.metal) - diff_route.METALS.index(turns.shield_metal) == 2


@pytest.mark.parametrize("name", NAMES)
def test_every_port_is_labelled_on_a_pin_of_the_route_metal(routes, kit, name):
    found = labels_on_pins(routes / "gds" / f"{name}.gds", name, kit, (ROUTES[name].metal,))
    assert sorted(found) == sorted(diff_route.ports(ROUTES[name]))
    assert all(found.values())


@pytest.mark.parametrize("name", NAMES)
def test_p_and_n_are_labelled_at_both_ends_and_the_shield_once(routes, kit, name):
    p = ROUTES[name]
    sizes = diff_route.validate(p, kit)
    cell = top_cell(routes, name)
    number, datatype = kit.layer(p.metal, "pin")
    pins = on_layer(cell, kit, p.metal, "pin")
    labels = [text for text in cell.labels if (text.layer, text.texttype) == (number, datatype)]
    assert sorted(text.text for text in labels) == ["N", "N", "P", "P", "VSS"]
    assert all(any(gdstk.inside([text.origin], pin)[0] for pin in pins) for text in labels)

    # within the half bundle of the path's start and of its end
    ends = [sizes.points[0], sizes.points[-1]]
    for net in ("P", "N"):
        near = sorted(index for text in labels if text.text == net for index, (x, y) in enumerate(ends)
                      if max(abs(text.origin[0] * 1000 - x), abs(text.origin[1] * 1000 - y)) <= sizes.half_bundle)
        assert near == [0, 1], net


@pytest.mark.parametrize("name", NAMES)
def test_netlist_is_the_three_ports_and_no_device(routes, name):
    assert (routes / "spice" / f"{name}.spice").read_text() == f".subckt {name} P N VSS\n.ends {name}\n"


def ties_of(routes, kit, name):
    """The sizes, and for each shield line the run and the distance along the line of every cut of the top via level,
    measured along the line's centre: across a corner, the sum of both legs."""
    p = ROUTES[name]
    lines, sizes = shield_lines(p, kit)
    top_via = f"Via{diff_route.METALS.index(p.metal)}"
    centres = [centre_nm(cut) for cut in on_layer(top_cell(routes, name), kit, top_via)]
    assert centres
    placed = []
    for line in lines:
        ties, centres = ties_along(line, sizes.width, centres)
        assert {run for run, _ in ties} == set(range(len(line) - 1)), "a run with no tie"
        placed.append(ties)
    assert centres == [], "cuts on neither shield line"
    return sizes, placed


def gaps(ties):
    """Distances between neighbouring ties; the cuts of one tie share their place along the line."""
    places = sorted({distance for _, distance in ties})
    return [after - before for before, after in zip(places, places[1:])]


@pytest.mark.parametrize("name", NAMES)
def test_ties_on_every_run_of_every_shield_line_are_at_most_the_tie_pitch_apart(routes, kit, name):
    sizes, placed = ties_of(routes, kit, name)
    for ties in placed:
        for run in {run for run, _ in ties}:
            assert all(gap <= sizes.tie_pitch for gap in gaps([tie for tie in ties if tie[0] == run]))


# The last tie of a run and the first of the next keep the width and a cut's space from the corner on either side, two
# of those clearances and a tie apart along the line; a run with room for one tie centres it, up to 0.5 um further out
@pytest.mark.parametrize("name", NAMES)
def test_ties_along_every_shield_line_are_at_most_the_tie_pitch_apart_across_its_corners(routes, kit, name):
    sizes, placed = ties_of(routes, kit, name)
    assert all(gap <= sizes.tie_pitch for ties in placed for gap in gaps(ties))


@pytest.mark.parametrize("name", NAMES)
def test_no_cut_lies_under_a_p_or_n_line(routes, kit, name):
    p = ROUTES[name]
    cell = top_cell(routes, name)
    lines = gdstk.boolean(on_layer(cell, kit, p.metal), [], "or")
    number, datatype = kit.layer(p.metal, "pin")
    signals = [line for line in lines if any(gdstk.inside([text.origin], line)[0] for text in cell.labels
                                             if (text.layer, text.texttype) == (number, datatype) and text.text in ("P", "N"))]
    assert len(signals) == 2
    levels = range(diff_route.METALS.index(p.shield_metal) + 1, diff_route.METALS.index(p.metal) + 1)
    cuts = [cut for level in levels for cut in on_layer(cell, kit, f"Via{level}")]
    assert cuts
    assert gdstk.boolean(cuts, signals, "and") == []
