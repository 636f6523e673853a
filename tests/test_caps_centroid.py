import pytest

from porvane.checks.__main__ import CAP_RAILS, main
from porvane.checks.centroid import caps_centroid
from cap_layouts import cells_file, pattern_units, write_caps

RING = "DDDDDD/DABBAD/DBAABD/DDDDDD"
UNEQUAL = "DDDDDD/DCABCD/DBCCAD/DACCBD/DCBACD/DDDDDD"  # 4 A, 4 B and 8 C units


def check(tmp_path, kit, pattern, tolerance_nm=None, **options):
    path = write_caps(tmp_path, kit, pattern_units(pattern), **options)
    return caps_centroid(path, "caps_t", kit, CAP_RAILS, tolerance_nm)


def apart(first, second, distance, tolerance=5):
    return f"caps_t: centroids of T{first}/B{first} and T{second}/B{second} are {distance} nm apart, over {tolerance} nm"


# CENTRED AND OFF-CENTRE GROUPS

@pytest.mark.parametrize("pattern", [RING, "ABBA/BAAB", UNEQUAL])
def test_common_centroid_array_passes(tmp_path, kit, pattern):
    assert check(tmp_path, kit, pattern) == []


@pytest.mark.parametrize("swapped", ["DDDDDD/DBABAD/DBAABD/DDDDDD", "DDDDDD/DABBAD/DABABD/DDDDDD"])
def test_swapped_unit_fails(tmp_path, kit, swapped):
    assert check(tmp_path, kit, swapped) == [apart("A", "B", 2000)]


@pytest.mark.parametrize("shift", [(20, 0), (0, 20), (-20, 0)])
def test_centroids_one_grid_step_apart_pass(tmp_path, kit, shift):
    # One of four A units moved by 20 nm moves the A centroid by 5 nm
    assert check(tmp_path, kit, RING, shift={(1, 1): shift}) == []


@pytest.mark.parametrize("shift", [(21, 0), (0, 21), (0, -21)])
def test_centroids_just_past_one_grid_step_fail(tmp_path, kit, shift):
    assert check(tmp_path, kit, RING, shift={(1, 1): shift}) == [apart("A", "B", 5.25)]


@pytest.mark.parametrize("a, b, distances", [(40, -80, (30, 10, 20)), (-80, 40, (30, 20, 10))])
def test_unequal_offsets_are_each_reported(tmp_path, kit, a, b, distances):
    # One of four A units and one of four B units moved by a and b nm; C stays centred
    findings = check(tmp_path, kit, UNEQUAL, shift={(1, 2): (a, 0), (1, 3): (b, 0)})
    assert findings == [apart("A", "B", distances[0]), apart("A", "C", distances[1]), apart("B", "C", distances[2])]


def test_centroids_are_weighted_by_mim_area(tmp_path, kit):
    # The first A unit 400 nm wider moves the A centroid 50 nm unweighted and 302 nm weighted by MIM area
    assert check(tmp_path, kit, RING, tolerance_nm=100, wider={(1, 1): 400}) == [apart("A", "B", 302.156, 100)]
    assert check(tmp_path, kit, RING, tolerance_nm=310, wider={(1, 1): 400}) == []


def test_dummies_join_no_group(tmp_path, kit):
    # An extra dummy column at the left puts the dummies' own centroid 2.8 um left of the groups'
    assert check(tmp_path, kit, "DDDDDDD/DDABBAD/DDBAABD/DDDDDDD") == []


@pytest.mark.parametrize("pattern, names", [("DDDD/DAAD/DAAD/DDDD", "TA/BA"), ("DD/DD", "none")])
def test_fewer_than_two_groups_fails(tmp_path, kit, pattern, names):
    assert check(tmp_path, kit, pattern) == [f"caps_t: fewer than two matched groups ({names})"]


def test_plate_labelled_only_inside_its_subcell_leaves_its_unit_out_of_the_group(tmp_path, kit):
    # The A unit at (5.0, 17.6) um reads as a group of its own, and the three left in TA/BA centre on (13.0, 12.067) um
    findings = check(tmp_path, kit, RING, loose={(1, 1, 0)}, inside=True)
    assert findings == ["caps_t: centroids of TA/BA and TB/BB are 2431.79 nm apart, over 5 nm",
                        "caps_t: centroids of TA/BA and unconnected/BA are 9727.17 nm apart, over 5 nm",
                        "caps_t: centroids of TB/BB and unconnected/BA are 7295.38 nm apart, over 5 nm"]


# COMMAND LINE

@pytest.mark.parametrize("order", [("caps_a", "caps_b"), ("caps_b", "caps_a")])
def test_command_fails_on_one_off_centre_array_in_either_place(tmp_path, kit, capsys, order):
    write_caps(tmp_path, kit, pattern_units(RING), name="caps_a")
    write_caps(tmp_path, kit, pattern_units("DDDDDD/DBABAD/DBAABD/DDDDDD"), name="caps_b")
    assert main(["centroids", str(tmp_path), "--cells", cells_file(tmp_path, order)]) == 1
    assert capsys.readouterr().out.splitlines() == ["centroids: caps_b: centroids of TA/BA and TB/BB are 2000 nm apart, over 5 nm",
                                                    "centroids: 1 of 2 cells centred"]


def test_command_passes_centred_arrays(tmp_path, kit, capsys):
    write_caps(tmp_path, kit, pattern_units(RING), name="caps_a")
    write_caps(tmp_path, kit, pattern_units(UNEQUAL), name="caps_b")
    assert main(["centroids", str(tmp_path), "--cells", cells_file(tmp_path, ["caps_a", "caps_b"])]) == 0
    assert capsys.readouterr().out.splitlines() == ["centroids: 2 of 2 cells centred"]
