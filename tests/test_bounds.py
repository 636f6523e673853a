import gdstk
import pytest

from porvane import build
from porvane.draw import Drawing
from porvane.primitives import MAX_SIDE, ParameterError, cap_array, check_side, diff_route, guard_ring, mirror, pair, resistor_array
from porvane.spice import Subckt

Array = resistor_array.ResistorArrayParams
Caps = cap_array.CapArrayParams
Pair = pair.PairParams
Ring = guard_ring.GuardRingParams
Route = diff_route.DiffRouteParams

# The set of the third review: 16 legs at a step of 1.7, the longest 80148 units
MILLIONS = Array("res_t", 3.21, 0.515, 28, legs=16, step=1.7, switch_w=1.825, switch_l=0.145, switch_fingers=8)
TUNED = dict(switch_w=2.0, switch_l=0.13, switch_fingers=8)


def refused(out, kit, *cells):
    """The refusal of a build, which leaves the output folder empty: no GDS, no SPICE and no core."""
    out.mkdir(exist_ok=True)
    with pytest.raises(ParameterError) as caught:
        build.build(list(cells), out, kit)
    assert list(out.iterdir()) == []
    return caught.value


def drawn_size(gds):
    top, = gdstk.read_gds(str(gds)).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    return round((x1 - x0) * 1000), round((y1 - y0) * 1000)


def rows(*texts, times=1):
    return "/".join(list(texts) * times)


# THE SHARED BOUND

def test_side_at_the_bound_passes_and_one_nm_past_is_refused():
    assert check_side("cell_t", "w", MAX_SIDE) == MAX_SIDE
    with pytest.raises(ParameterError) as caught:
        check_side("cell_t", "w", MAX_SIDE + 1)
    assert caught.value.parameter == "w"
    assert "1000.001 um on a side, over the 1000 um" in caught.value.message


# Rows of unequal width with the widest first and last, a switch row wider than its bars and bars wider than their
# switch row, rings around boxes and cells, and routes that run west and south or spiral inward
ESTIMATED = [
    ("pair", Pair("pair_wide_first", "sg13_lv_nmos", 1.0, 0.5, 12, "ABBA/AABB/BBAA", sources="split")),
    ("pair", Pair("pair_wide_last", "sg13_lv_nmos", 1.0, 0.5, 12, "AABB/BBAA/ABBA", sources="split")),
    ("pair", Pair("pair_wells_split", "sg13_lv_pmos", 1.0, 0.5, 8, "ABBA/BAAB", sources="split", wells="split")),
    ("pair", Pair("pair_long", "sg13_lv_pmos", 10.0, 2.0, 8, "ABBA/BAAB", dummies=3)),
    ("mirror", mirror.MirrorParams("mirror_long", "sg13_lv_pmos", 5.0, 3.0, 4, (1, 3))),
    ("mirror", mirror.MirrorParams("mirror_many", "sg13_lv_nmos", 0.5, 0.13, 4, (1, 1, 1, 2, 3, 4, 5), diode=False)),
    ("resistor_array", Array("res_wide", 10.0, 0.5, 3)),
    ("resistor_array", Array("res_tall", 0.5, 20.0, 4, dummies=2)),
    ("resistor_array", Array("res_long_switch", 1.0, 1.0, 4, legs=3, step=1.5, switch_w=1.0, switch_l=2.0, switch_fingers=4)),
    ("guard_ring", Ring("ring_wide", "ptap", 0.5, inner=(0.0, 0.0, 30.0, 7.0))),
    ("guard_ring", Ring("ring_tall", "ntap", 3.0, inner=(0.0, -5.0, 7.0, 30.0), clearance=2.0)),
    ("guard_ring", Ring("ring_res", "ptap", 1.0, around="res_r3_8leg")),
    ("guard_ring", Ring("ring_ring", "ptap", 0.5, around="ring_ntap_pair_n4")),
    ("diff_route", Route("route_west_south", [[0, 0], [-30, 0], [-30, -12], [-50, -12]], "Metal5", "Metal2", width=1.0, spacing=0.5)),
    ("diff_route", Route("route_spiral_in", [[0, 0], [40, 0], [40, 30], [8, 30], [8, 10], [28, 10]])),
]


def test_every_built_cell_lies_within_its_estimate(tmp_path, kit):
    cells = build.read_cells("cells/primitives.toml") + ESTIMATED
    build.build(cells, tmp_path, kit)
    known = {}
    for generator, params in cells:
        module = build.GENERATORS[generator]
        sizes = module.validate(params, kit, known)
        known[params.name] = module.netlist(params, sizes)
        known[params.name].extent = sizes.extent
        drawn = drawn_size(tmp_path / "gds" / f"{params.name}.gds")
        # an upper estimate, and a close one
        assert all(0 <= estimate - size <= 1100 for estimate, size in zip(sizes.extent, drawn)), (params.name, sizes.extent, drawn)


# RESISTOR ARRAY

def test_array_of_millions_of_bars_is_refused_naming_the_step(tmp_path, kit):
    error = refused(tmp_path, kit, ("resistor_array", MILLIONS))
    assert error.parameter == "step"
    assert "longest leg 80148 units" in error.message
    assert "16 rows of 80150 positions hold 1282400 bars, over the 2000" in error.message


def test_array_of_as_many_bars_as_the_bound_is_built(tmp_path, kit):
    p = Array("res_t", 2.0, 0.5, 200, legs=8, step=1.0315, **TUNED)
    assert resistor_array.leg_units(p)[-1] == 248 and 8 * (248 + 2) == resistor_array.MAX_BARS
    (gds, spice), = build.build([("resistor_array", p)], tmp_path, kit)
    assert gds.is_file() and spice.read_text().count(" rppd ") == resistor_array.MAX_BARS


@pytest.mark.parametrize("changes, parameter, bars", [
    (dict(first=201, legs=8, step=1.0315), "step", "2016 bars"),      # one step past the bound
    (dict(first=998, legs=2, step=1.001), "first", "2002 bars"),      # a short step, legs a unit apart
    (dict(first=20, legs=8, step=1.1455, dummies=120), "dummies", "2336 bars"),
    (dict(first=1, legs=45, step=1.5), "legs", "2115 bars"),          # 45 legs of 1 to 45 units are already too many
    (dict(first=1, legs=40, step=1e300), "step", "too many units to count"),
])
def test_array_past_the_bars_bound_names_what_drives_the_count(tmp_path, kit, changes, parameter, bars):
    error = refused(tmp_path, kit, ("resistor_array", Array("res_t", 2.0, 0.5, **changes, **TUNED)))
    assert error.parameter == parameter
    assert bars in error.message


def test_arrays_just_inside_the_side_are_built(tmp_path, kit):
    wide = Array("res_wide", 331.565, 0.5, 1)
    tall = Array("res_tall", 0.5, 996.78, 1)
    build.build([("resistor_array", wide), ("resistor_array", tall)], tmp_path, kit)
    assert resistor_array.validate(wide, kit).extent[0] == MAX_SIDE - 5
    assert resistor_array.validate(tall, kit).extent[1] == MAX_SIDE
    assert drawn_size(tmp_path / "gds" / "res_wide.gds")[0] <= MAX_SIDE
    assert drawn_size(tmp_path / "gds" / "res_tall.gds")[1] <= MAX_SIDE


@pytest.mark.parametrize("p, parameter", [
    (Array("res_t", 331.57, 0.5, 1), "w"),                  # one grid step past the side
    (Array("res_t", 0.5, 996.785, 1), "l"),
    (Array("res_t", 0.5, 0.5, 1500), "first"),              # 1502 bars in one row, too long at the least w
    (Array("res_t", 0.5, 1.0, 4, legs=3, step=1.5, switch_w=1.0, switch_l=10.0, switch_fingers=46), "switch_l"),  # 98 fingers of 10 um
])
def test_array_past_the_side_is_refused(tmp_path, kit, p, parameter):
    error = refused(tmp_path, kit, ("resistor_array", p))
    assert error.parameter == parameter
    assert "over the 1000 um that a primitive may have" in error.message


@pytest.mark.parametrize("step", [float("nan"), float("inf")])
def test_step_that_is_no_number_is_refused(tmp_path, kit, step):
    assert refused(tmp_path, kit, ("resistor_array", Array("res_t", 2.0, 0.5, 20, legs=8, step=step, **TUNED))).parameter == "step"


def test_bar_width_that_is_no_length_is_refused(tmp_path, kit):
    assert refused(tmp_path, kit, ("resistor_array", Array("res_t", float("inf"), 0.5, 5))).parameter == "w"


# PAIR

def test_pair_of_as_many_fingers_as_the_bound_is_built(tmp_path, kit):
    full_rows = Pair("pair_rows", "sg13_lv_nmos", 2.0, 0.13, 480, rows("ABBA", "BAAB", times=5), dummies=2)  # 10 rows of 100
    short_rows = Pair("pair_short", "sg13_lv_pmos", 0.3, 0.13, 332, rows("AB", "BA", times=83))   # 166 rows of 6
    written = build.build([("pair", full_rows), ("pair", short_rows)], tmp_path, kit)
    assert len(written) == 2
    assert pair.fingers_in(full_rows, 24) == pair.MAX_FINGERS
    assert pair.fingers_in(short_rows, 2) == 996


@pytest.mark.parametrize("p, parameter, count", [
    (Pair("pair_t", "sg13_lv_nmos", 2.0, 0.13, 528, rows("ABBA", times=11)), "fingers", "1078 fingers"),
    (Pair("pair_t", "sg13_lv_nmos", 2.0, 0.13, 336, rows("AB", "BA", times=84)), "pattern", "1008 fingers"),
    (Pair("pair_t", "sg13_lv_nmos", 2.0, 0.13, 48, rows("ABBA", times=12), dummies=40), "dummies", "1056 fingers"),
])
def test_pair_past_the_finger_bound_names_what_drives_the_count(tmp_path, kit, p, parameter, count):
    error = refused(tmp_path, kit, ("pair", p))
    assert error.parameter == parameter
    assert count in error.message and "over the 1000" in error.message


def test_huge_finger_count_is_refused_without_counting_out_the_fingers(tmp_path, kit):
    assert refused(tmp_path, kit, ("pair", Pair("pair_t", "sg13_lv_nmos", 2.0, 0.13, 4 * 10 ** 12))).parameter == "fingers"


def test_pairs_just_inside_the_side_are_built(tmp_path, kit):
    long_fingers = Pair("pair_long", "sg13_lv_nmos", 0.5, 9.59, 48, dummies=2)             # one row of 100
    wide_rows = Pair("pair_wide", "sg13_lv_nmos", 10.0, 0.13, 276, rows("ABBA", times=69))  # 69 rows
    build.build([("pair", long_fingers), ("pair", wide_rows)], tmp_path, kit)
    assert MAX_SIDE - 500 < pair.validate(long_fingers, kit).extent[0] <= MAX_SIDE
    assert MAX_SIDE - 14400 < pair.validate(wide_rows, kit).extent[1] <= MAX_SIDE
    assert drawn_size(tmp_path / "gds" / "pair_long.gds")[0] <= MAX_SIDE
    assert drawn_size(tmp_path / "gds" / "pair_wide.gds")[1] <= MAX_SIDE


@pytest.mark.parametrize("p, parameter", [
    (Pair("pair_t", "sg13_lv_nmos", 0.5, 9.595, 48, dummies=2), "l"),                  # one grid step past
    (Pair("pair_t", "sg13_lv_nmos", 10.0, 0.13, 280, rows("ABBA", times=70)), "w"),    # one row past
    # 210 islands of split wells, 980 fingers
    (Pair("pair_t", "sg13_lv_pmos", 0.3, 0.13, 280, "ABBABAAB" * 35, sources="split", wells="split"), "pattern"),
])
def test_pair_past_the_side_is_refused(tmp_path, kit, p, parameter):
    error = refused(tmp_path, kit, ("pair", p))
    assert error.parameter == parameter
    assert "over the 1000 um that a primitive may have" in error.message


# MIRROR

def test_mirror_just_inside_the_side_is_built_and_one_step_past_is_refused(tmp_path, kit):
    inside = mirror.MirrorParams("mirror_t", "sg13_lv_nmos", 0.5, 9.58, 2, (2, 46))
    assert MAX_SIDE - 500 < mirror.validate(inside, kit).extent[0] <= MAX_SIDE
    build.build([("mirror", inside)], tmp_path / "inside", kit)
    error = refused(tmp_path / "past", kit, ("mirror", mirror.MirrorParams("mirror_t", "sg13_lv_nmos", 0.5, 9.585, 2, (2, 46))))
    assert error.parameter == "l"


@pytest.mark.parametrize("ratio", [(1, 10 ** 15), (1,) * 100_000])
def test_mirror_of_too_many_units_is_refused_by_the_row_length(tmp_path, kit, ratio):
    assert refused(tmp_path, kit, ("mirror", mirror.MirrorParams("mirror_t", "sg13_lv_nmos", 0.5, 0.13, 2, ratio))).parameter == "fingers"


# GUARD RING

@pytest.mark.parametrize("inner", [(0.0, 0.0, 998.845, 1.0), (0.0, 0.0, 1.0, 998.845)])
def test_ring_past_the_side_is_refused_wide_or_tall(tmp_path, kit, inner):
    error = refused(tmp_path, kit, ("guard_ring", Ring("ring_t", "ptap", 0.3, inner=inner, clearance=0.24)))
    assert error.parameter == "inner"
    assert "1000.005 um on a side" in error.message


def test_ring_just_inside_the_side_is_built(tmp_path, kit):
    p = Ring("ring_t", "ptap", 0.3, inner=(0.0, 0.0, 998.84, 1.0), clearance=0.24)
    assert guard_ring.validate(p, kit).extent[0] == MAX_SIDE
    (gds, _), = build.build([("guard_ring", p)], tmp_path, kit)
    assert drawn_size(gds)[0] <= MAX_SIDE


def test_ring_at_the_tap_area_bound_is_built_and_one_step_past_is_refused(tmp_path, kit):
    inside = Ring("ring_t", "ptap", 2.0, inner=(0.0, 0.0, 621.0, 621.0))
    assert guard_ring.tap_area((621_000, 621_000), 2000, 1000) == guard_ring.MAX_TAP_AREA
    build.build([("guard_ring", inside)], tmp_path / "inside", kit)
    error = refused(tmp_path / "past", kit, ("guard_ring", Ring("ring_t", "ptap", 2.0, inner=(0.0, 0.0, 621.005, 621.0))))
    assert error.parameter == "width"
    assert "over the 5000 um2" in error.message


def test_ring_around_a_cell_at_the_side_is_refused_naming_the_cell(tmp_path, kit):
    wide = Array("res_wide", 331.565, 0.5, 1)
    error = refused(tmp_path, kit, ("resistor_array", wide), ("guard_ring", Ring("ring_t", "ptap", 0.3, around="res_wide", clearance=0.24)))
    assert error.parameter == "around"


def test_ring_around_a_cell_without_an_estimate_is_refused(kit):
    with pytest.raises(ParameterError) as caught:
        guard_ring.validate(Ring("ring_t", "ptap", 0.5, around="cell_t"), kit, {"cell_t": Subckt("cell_t", ("X",))})
    assert caught.value.parameter == "around"


# METAL WITHOUT SLITS

# 4 x 0.42 + 3 x 9.44 um is exactly the 30 um of the kit's Slt_c; the width and spacing step by 10 nm, so the plane by 30
@pytest.mark.parametrize("changes", [
    dict(),
    dict(path=[[0, 0], [60, 0], [60, 60]]),
    dict(metal="Metal3", shield_metal="Metal1"),
    dict(metal="Metal5", shield_metal="Metal4"),
])
def test_route_with_a_plane_as_wide_as_metal_without_slits_is_built(tmp_path, kit, changes):
    p = Route(**{"name": "route_t", "path": [[0, 0], [40, 0]], "width": 0.42, "spacing": 9.44, **changes})
    assert 4 * 420 + 3 * 9440 == kit.drc_rule_nm("Slt_c")
    (gds, spice), = build.build([("diff_route", p)], tmp_path, kit)
    assert gds.is_file() and spice.is_file()


@pytest.mark.parametrize("p, parameter, wide", [
    (Route("route_t", [[0, 0], [30.01, 0]], width=0.4, spacing=9.47), "spacing", "30.01 um wide"),
    (Route("route_t", [[0, 0], [40, 0]], width=0.42, spacing=9.45), "spacing", "30.03 um wide"),
    (Route("route_t", [[0, 0], [60, 0], [60, 60]], width=0.42, spacing=9.45), "spacing", "30.03 um wide"),
    (Route("route_t", [[0, 0], [40, 0]], "Metal3", "Metal1", width=0.42, spacing=9.45), "spacing", "Metal1 shield plane"),
    (Route("route_t", [[0, 0], [40, 0]], "Metal5", "Metal4", width=0.42, spacing=9.45), "spacing", "Metal4 shield plane"),
    # at the least spacing of 0.24 um beside wide lines, 7.4 um lines alone make the plane 30.32 um
    (Route("route_t", [[0, 0], [40, 0]], width=7.4, spacing=0.24), "width", "30.32 um wide"),
])
def test_route_with_a_plane_wider_than_metal_without_slits_is_refused(tmp_path, kit, p, parameter, wide):
    error = refused(tmp_path, kit, ("diff_route", p))
    assert str(error).startswith(f"diff_route route_t: parameter {parameter}: ")
    assert wide in error.message and "over the 30 um that metal may be without slits" in error.message


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_as_wide_as_metal_without_slits_is_built(tmp_path, kit, kind):
    (gds, _), = build.build([("guard_ring", Ring("ring_t", kind, 30.0, inner=(0.0, 0.0, 1.0, 1.0)))], tmp_path, kit)
    assert gds.is_file()


@pytest.mark.parametrize("kind, width", [("ptap", 30.01), ("ptap", 30.005), ("ntap", 30.005)])
def test_ring_wider_than_metal_without_slits_is_refused(tmp_path, kit, kind, width):
    error = refused(tmp_path, kit, ("guard_ring", Ring("ring_t", kind, width, inner=(0.0, 0.0, 1.0, 1.0))))
    assert error.parameter == "width"
    assert "over the 30 um that metal may be without slits" in error.message


def test_ring_around_a_cell_wider_than_metal_without_slits_is_refused(tmp_path, kit):
    small = Pair("pair_t", "sg13_lv_nmos", 0.5, 0.13, 4)
    error = refused(tmp_path, kit, ("pair", small), ("guard_ring", Ring("ring_t", "ptap", 30.005, around="pair_t")))
    assert error.parameter == "width"


# A tuned array's leg ports sit on heads as wide as its bars, 31 um here, and the ring's clearance makes their routes
# out longer than 30 um
WIDE_BARS = Array("res_t", 31.0, 0.5, 2, legs=2, step=2.0, switch_w=2.0, switch_l=0.13, switch_fingers=4)


def test_ring_around_bars_wider_than_metal_without_slits_is_built(tmp_path, kit):
    written = build.build([("resistor_array", WIDE_BARS), ("guard_ring", Ring("ring_t", "ptap", 1.0, around="res_t", clearance=30.0))],
                          tmp_path, kit)
    assert all(gds.is_file() for gds, _ in written)


@pytest.mark.parametrize("pin, landing", [
    ((0, 0, 31_000, 300), (500, 0, 30_500, 300)),          # cut down about its centre
    ((0, 0, 30_000, 300), (0, 0, 30_000, 300)),            # as wide as the bound, kept
    ((0, 0, 300, 30_005), (0, 0, 300, 30_000)),            # one step over, kept on the grid
])
def test_route_out_of_a_ring_starts_no_wider_than_metal_without_slits(kit, pin, landing):
    assert guard_ring._landing(Drawing(kit, "ring_t"), pin) == landing


# MIM IN ALL

# 5 x 8 places of 60.8 um by 71.875 um hold exactly the kit's 174800 um2
MIM_BOUND = dict(w=60.8, l=71.875, groups=[8, 10], columns=3)


def test_array_with_as_much_mim_as_the_kit_allows_is_built(tmp_path, kit):
    p = Caps("cap_t", **MIM_BOUND)
    assert 40 * 60.8 * 71.875 == kit.drc_rule("Mim_gR")
    (gds, spice), = build.build([("cap_array", p)], tmp_path, kit)
    assert spice.read_text().count(" cap_cmim ") == 40


@pytest.mark.parametrize("p, parameter, words", [
    (Caps("cap_t", 75.0, 75.0, [1, 2], 1, dummies=2), "dummies", "35 units of 5625 um2, dummies included, hold 196875 um2"),
    (Caps("cap_t", **{**MIM_BOUND, "l": 71.88}), "l", "40 units of 4370.304 um2, dummies included, hold 174812.16 um2 of MIM, over the 174800 um2"),
    (Caps("cap_t", 75.0, 2.4, [394, 396], 10), "w", "972 units of 180 um2, dummies included, hold 174960 um2"),  # l at its least
])
def test_array_with_more_mim_than_the_kit_allows_is_refused(tmp_path, kit, p, parameter, words):
    error = refused(tmp_path, kit, ("cap_array", p))
    assert error.parameter == parameter
    assert words in error.message
