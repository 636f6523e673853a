import gdstk
import pytest

from porvane.checks.__main__ import main
from porvane.checks.centroid import centroid
from row_layouts import RAILS, matched_row, rect, write_row
from test_dummies_tied import cells_file


def check(tmp_path, kit, pattern, tolerance_nm=None, **options):
    path = write_row(tmp_path, kit, *matched_row(pattern), **options)
    return centroid(path, "row_t", kit, RAILS, tolerance_nm)


def apart(first, second, distance, tolerance=5):
    return f"row_t: centroids of {first} and {second} are {distance} nm apart, over {tolerance} nm"


# CENTRED AND OFF-CENTRE GROUPS

@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBABAAB"])
def test_common_centroid_row_passes(tmp_path, kit, pattern):
    assert check(tmp_path, kit, pattern) == []


def test_centroids_one_grid_step_apart_pass(tmp_path, kit):
    assert check(tmp_path, kit, "ABBA", stretch={7: 10}) == []


def test_centroids_two_grid_steps_apart_fail(tmp_path, kit):
    assert check(tmp_path, kit, "ABBA", stretch={7: 20}) == [apart("DA", "DB", 10)]


def test_centroids_off_across_the_row_fail(tmp_path, kit):
    assert check(tmp_path, kit, "ABBA", stretch={7: 20}, rotation=90) == [apart("DA", "DB", 10)]


@pytest.mark.parametrize("pattern", ["ABAB", "BABA"])
def test_swapped_unit_fails(tmp_path, kit, pattern):
    assert check(tmp_path, kit, pattern) == [apart("DA", "DB", 2000)]


@pytest.mark.parametrize("pattern", ["CABBA", "ABBAC"])
def test_off_centre_group_first_or_last_fails_against_each_other_group(tmp_path, kit, pattern):
    assert check(tmp_path, kit, pattern) == [apart("DA", "DC", 5000), apart("DB", "DC", 5000)]


def test_centroids_are_weighted_by_gate_area(tmp_path, kit):
    # The last A finger is half as long again, which moves the A centroid 25 nm unweighted and 422 nm weighted
    assert check(tmp_path, kit, "ABBA", lengths={8: 600}) == [apart("DA", "DB", 422.222)]
    assert check(tmp_path, kit, "ABBA", tolerance_nm=500, lengths={8: 600}) == []


def test_dummies_and_rail_only_fingers_join_no_group(tmp_path, kit):
    gates, columns = matched_row("ABBA")
    path = write_row(tmp_path, kit, gates + ["GA"], columns + ["S"])
    assert centroid(path, "row_t", kit, RAILS) == []


@pytest.mark.parametrize("pattern", ["AA", ""])
def test_fewer_than_two_groups_fails(tmp_path, kit, pattern):
    names = "DA" if pattern else "none"
    assert check(tmp_path, kit, pattern) == [f"row_t: fewer than two matched groups ({names})"]


def test_label_inside_the_subcell_names_no_net(tmp_path, kit):
    assert check(tmp_path, kit, "ABAB", inside=("DB",)) == [apart("DA", "unconnected", 2000)]


def test_drains_shorted_together_fail(tmp_path, kit):
    # ABBA puts a DA column at 2.1 um and a DB column at 4.1 um; a Metal2 bridge over the S column between joins them
    path = write_row(tmp_path, kit, *matched_row("ABBA"))
    library = gdstk.read_gds(str(path))
    rect(library["row_t"], kit, "Metal2", (2200, 850, 4400, 1150))
    for x in (2300, 4300):
        rect(library["row_t"], kit, "Via1", (x - 95, 905, x + 95, 1095))
    library.write_gds(str(path))
    assert centroid(path, "row_t", kit, RAILS) == ["row_t: labels DA, DB are on one net",
                                                   "row_t: fewer than two matched groups (DA,DB)"]


def test_drain_joined_only_by_its_label_fails(tmp_path, kit):
    # Column 2 is the first DA drain of ABBA; it carries its own DA label and no metal to the DA line
    assert check(tmp_path, kit, "ABBA", loose={2}) == ["row_t: label DA names 2 unconnected nets"]


# BUILT PAIRS AND MIRRORS

def test_built_pairs_and_mirrors_are_centred(matched_cells, kit):
    gds, cells = matched_cells
    assert {name.split("_")[0] for name, _ in cells} == {"pair", "mirror"}
    for name, rails in cells:
        assert centroid(gds / f"{name}.gds", name, kit, rails) == []


# COMMAND LINE

@pytest.mark.parametrize("order", [("row_a", "row_b"), ("row_b", "row_a")])
def test_command_fails_on_one_off_centre_cell_in_either_place(tmp_path, kit, capsys, order):
    write_row(tmp_path, kit, *matched_row("ABBA"), name="row_a")
    write_row(tmp_path, kit, *matched_row("ABAB"), name="row_b")
    assert main(["centroids", str(tmp_path), "--cells", cells_file(tmp_path, order)]) == 1
    assert capsys.readouterr().out.splitlines() == ["centroids: row_b: centroids of DA and DB are 2000 nm apart, over 5 nm",
                                                    "centroids: 1 of 2 cells centred"]


def test_command_passes_centred_cells(tmp_path, kit, capsys):
    write_row(tmp_path, kit, *matched_row("ABBA"), name="row_a")
    write_row(tmp_path, kit, *matched_row("ABBABAAB"), name="row_b")
    assert main(["centroids", str(tmp_path), "--cells", cells_file(tmp_path, ["row_a", "row_b"])]) == 0
    assert capsys.readouterr().out.splitlines() == ["centroids: 2 of 2 cells centred"]
