import gdstk
import pytest

from parameter_sets import parameter_sets
from pin_labels import labels_on_pins
from porvane import build
from porvane.draw import Drawing
from porvane.primitives import ParameterError, cap_array

GOOD = dict(name="cap_t", w=5.0, l=5.0, groups=[4, 4], columns=4)


def params(**changes):
    return cap_array.CapArrayParams(**{**GOOD, **changes})


@pytest.fixture(scope="module")
def sets():
    return parameter_sets("cap_array")


# PARAMETER VALIDATION

@pytest.mark.parametrize("changes, parameter, words", [
    (dict(w=1.135), "w", "kit's cmim minimum"),      # one grid step under the kit's 1.14 um
    (dict(l=1.135), "l", "kit's cmim minimum"),
    (dict(w=2.395), "w", "TopMetal1"),                # one grid step under the one-cut top plate
    (dict(l=2.395), "l", "TopMetal1"),
    (dict(w=5.002), "w", "grid"),
    (dict(w=80.0, l=70.4), "l", "largest MIM area"),  # 5632 um2, over the kit's 5625
    (dict(groups=[8]), "groups", "at least two"),
    (dict(groups=[4, 0]), "groups", "at least two"),
    (dict(groups=[4, 2.5]), "groups", "whole"),
    (dict(groups="8:8"), "groups", "whole"),
    (dict(groups=[1, 3, 4], columns=4), "groups", "odd"),  # two groups would need the one centre
    (dict(groups=[4, 4], columns=3), "columns", "whole rows"),
    (dict(columns=0), "columns", "at least 1"),
    (dict(dummies=0), "dummies", "must be a whole number of at least 1, not 0"),
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter, words):
    with pytest.raises(ParameterError) as caught:
        build.build([("cap_array", params(**changes))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert f"parameter {parameter}:" in str(caught.value)
    assert words in caught.value.message
    assert not (tmp_path / "gds").exists()


def test_least_unit_and_largest_area_are_accepted(kit):
    assert cap_array.validate(params(w=2.4, l=2.4), kit).w == 2400
    assert cap_array.validate(params(w=75.0, l=75.0), kit).l == 75000


# COMMON-CENTROID PLACEMENT

def centre_of(places, columns, group):
    found = [(index % columns, index // columns) for index, owner in enumerate(places) if owner == group]
    return sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found)


@pytest.mark.parametrize("groups, columns", [
    ((8, 8), 4), ((2, 3, 4), 3), ((4, 3, 2), 3), ((4, 4, 8), 8), ((8, 4, 4), 8), ((1, 2, 6), 3),
    ((2, 2, 2, 10), 4), ((6, 6), 3), ((6, 6), 12), ((2, 2), 1), ((3, 6), 9),
])
def test_groups_share_the_grid_centre_and_hold_their_counts(groups, columns):
    rows = sum(groups) // columns
    places = cap_array.placement(groups, columns, rows)
    assert len(places) == columns * rows
    for group, units in enumerate(groups):
        assert places.count(group) == units
        assert centre_of(places, columns, group) == pytest.approx(((columns - 1) / 2, (rows - 1) / 2), abs=1e-12)


def test_odd_group_owns_the_centre():
    places = cap_array.placement((2, 3, 4), 3, 3)
    assert places[4] == 1


def test_two_equal_groups_make_a_checkerboard():
    places = cap_array.placement((8, 8), 4, 4)
    assert all(places[row * 4 + column] == (row + column) % 2 for row in range(4) for column in range(4))


def test_sets_are_in_common_centroid(kit, sets):
    assert sorted(sets) == ["cap_2x3x4", "cap_4x4x8", "cap_pn_8"]
    for p in sets.values():
        sizes = cap_array.validate(p, kit)
        for group in range(len(p.groups)):
            assert centre_of(sizes.placement, sizes.columns, group) == pytest.approx(((sizes.columns - 1) / 2, (sizes.rows - 1) / 2))


def test_sets_include_a_one_to_one_pair_and_three_unequal_groups(sets):
    assert sets["cap_pn_8"].groups == [8, 8]
    assert len(set(sets["cap_2x3x4"].groups)) == 3


# NETLIST

def test_netlist_has_every_unit_and_every_dummy(kit):
    p = params(groups=[2, 3, 4], columns=3, w=4.0, l=4.0)
    sizes = cap_array.validate(p, kit)
    text = cap_array.netlist(p, sizes).text()
    lines = text.splitlines()
    assert lines[0] == ".subckt cap_t TA BA TB BB TC BC VSS"
    units = [line for line in lines if line.endswith("cap_cmim w=4u l=4u")]
    # a 3 x 3 grid in one ring of dummies is 25 places
    assert len(units) == 25
    assert sum(" TA BA " in line for line in units) == 2
    assert sum(" TB BB " in line for line in units) == 3
    assert sum(" TC BC " in line for line in units) == 4
    assert sum(" VSS VSS " in line for line in units) == 16
    assert " m=" not in text


# 32 groups of two units and one of one: groups 27 to 32 once took the letters after Z ([ to `), and group 33 took a,
# so its ports Ta and Ba clashed with TA and BA when case does not count
MANY_GROUPS = dict(w=2.4, l=2.4, groups=[2] * 32 + [1], columns=1)


def test_group_names_run_on_as_spreadsheet_columns():
    assert [cap_array.group_name(group) for group in (0, 1, 25, 26, 27, 51, 52, 701, 702)] == \
        ["A", "B", "Z", "AA", "AB", "AZ", "BA", "ZZ", "AAA"]


def test_ports_of_many_groups_are_names_distinct_when_case_does_not_count(tmp_path, kit):
    p = params(**MANY_GROUPS)
    ports = cap_array.ports(p)
    assert len(ports) == 2 * 33 + 1
    assert all(port.isidentifier() and port.isalnum() for port in ports)
    assert len({port.casefold() for port in ports}) == len(ports)
    assert ports[-3:] == ("TAG", "BAG", "VSS")
    (_, spice), = build.build([("cap_array", p)], tmp_path, kit)
    assert spice.read_text().splitlines()[0] == f".subckt cap_t {' '.join(ports)}"


def test_ports_of_the_built_sets_keep_their_names(kit, sets):
    assert cap_array.ports(sets["cap_pn_8"]) == ("TA", "BA", "TB", "BB", "VSS")
    assert cap_array.ports(sets["cap_4x4x8"]) == ("TA", "BA", "TB", "BB", "TC", "BC", "VSS")


def test_odd_groups_are_named_by_their_letters(kit):
    with pytest.raises(ParameterError, match="groups AA, AB have odd unit counts"):
        cap_array.validate(params(groups=[2] * 26 + [1, 1], columns=1), kit)


# LAYOUT

def test_every_port_is_labelled_on_a_pin(tmp_path, kit):
    p = params(groups=[2, 3, 4], columns=3)
    build.build([("cap_array", p)], tmp_path, kit)
    found = labels_on_pins(tmp_path / "gds" / "cap_t.gds", "cap_t", kit, ("Metal2", "Metal5", "TopMetal1"))
    assert sorted(found) == sorted(cap_array.ports(p))
    assert all(found.values())


def test_units_are_placed_cores_on_one_pitch(tmp_path, kit):
    p = params()
    build.build([("cap_array", p)], tmp_path, kit)
    library = gdstk.read_gds(str(tmp_path / "gds" / "cap_t.gds"))
    top = next(cell for cell in library.cells if cell.name == "cap_t")
    origins = sorted({tuple(round(v, 3) for v in reference.origin) for reference in top.references})
    # four columns and two rows of units in one ring of dummies
    assert len(origins) == 6 * 4
    assert len({x for x, _ in origins}) == 6 and len({y for _, y in origins}) == 4


def test_odd_nanometre_unit_length_builds(tmp_path, kit):
    # A unit length of an odd number of grid steps once put the shield's stack half a step off the grid
    build.build([("cap_array", params(w=5.345, l=12.135, groups=[2, 2], columns=1))], tmp_path, kit)
    assert (tmp_path / "gds" / "cap_t.gds").is_file()


# BOUNDS

@pytest.mark.parametrize("changes, parameter", [
    (dict(groups=[512, 512], columns=32), "groups"),              # 34 x 34 places with the dummies
    (dict(groups=[420, 420], columns=30, dummies=2), "dummies"),  # 34 x 32 with two rings, 32 x 30 with one
    (dict(groups=[480, 480], columns=30, dummies=2), "groups"),   # 32 x 34 even with one ring
    (dict(groups=[32, 32], columns=64, w=10.0), "columns"),       # one row, 66 columns of 20.5 um
    (dict(groups=[2, 2], columns=4, w=75.0, l=75.0, dummies=6), "w"),  # one column in six rings is 1.09 mm wide
    (dict(groups=[8, 8], columns=1, w=10.0, l=75.0), "columns"),  # 18 rows of 77 um
])
def test_past_a_bound_is_refused_with_nothing_built(tmp_path, kit, changes, parameter):
    with pytest.raises(ParameterError) as caught:
        build.build([("cap_array", params(**changes))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert not (tmp_path / "gds").exists() and not (tmp_path / "cores").exists()


def test_array_at_the_unit_bound_is_built(tmp_path, kit):
    p = params(groups=[450, 450], columns=30, w=2.4, l=2.4)
    sizes = cap_array.validate(p, kit)
    assert (sizes.columns + 2) * (sizes.rows + 2) == 1024
    build.build([("cap_array", p)], tmp_path, kit)
    assert (tmp_path / "gds" / "cap_t.gds").is_file()


@pytest.mark.parametrize("changes", [
    dict(), dict(groups=[2, 3, 4], columns=3, w=4.0, l=4.0), dict(groups=[4, 4, 8], columns=8, w=6.0, l=3.0, dummies=2),
    dict(w=5.345, l=12.135, groups=[2, 2], columns=1), dict(w=2.4, l=2.4, groups=[1, 2, 2, 2, 2], columns=3),
])
def test_estimated_extent_holds_the_drawn_cell(tmp_path, kit, changes):
    p = params(**changes)
    width, height = cap_array.validate(p, kit).extent
    build.build([("cap_array", p)], tmp_path, kit)
    library = gdstk.read_gds(str(tmp_path / "gds" / "cap_t.gds"))
    (x0, y0), (x1, y1) = next(cell for cell in library.cells if cell.name == "cap_t").bounding_box()
    assert (width, height) == (round((x1 - x0) * 1000), round((y1 - y0) * 1000))


# BRIDGES BETWEEN DUMMIES

@pytest.mark.parametrize("low, high, band", [
    (-600, 29_400, (-600, 29_400)),       # a plate as tall as metal may be without slits is bridged whole
    (-600, 29_405, (-600, 29_400)),       # one grid step taller, and the bridge stops 5 nm short of its top
    (-600, 75_600, (22_500, 52_500)),     # the largest plate, bridged 30 um about its MIM's centre
])
def test_bridge_is_no_taller_than_metal_without_slits(kit, low, high, band):
    assert cap_array.band(Drawing(kit, "cap_t"), low, high, (low + high) // 2 // 5 * 5) == band


# 13 groups make channels 30.12 um wide between the columns, so the bridges of dummies 30.005 um tall needed slits
@pytest.mark.parametrize("l", [28.8, 28.805, 75.0])
def test_dummies_with_wide_channels_and_tall_plates_are_bridged(tmp_path, kit, l):
    p = params(w=2.4, l=l, groups=[2] * 12 + [1], columns=5)
    (gds, spice), = build.build([("cap_array", p)], tmp_path, kit)
    assert gds.is_file() and spice.read_text().count(" VSS VSS cap_cmim ") == 7 * 7 - 25
