import gdstk
import pytest

from porvane.checks.__main__ import main
from porvane.checks.dummies_tied import dummies_tied
from porvane.checks.fingers import read_fingers
from row_layouts import LENGTH, RAILS, WIDTH, label, matched_row, rect, write_row
import parameter_sets


def fingers(path, cell_name, kit):
    return read_fingers(path, cell_name, kit).fingers


def check(tmp_path, kit, gates, columns, **options):
    return dummies_tied(write_row(tmp_path, kit, gates, columns, **options), "row_t", kit, RAILS)


# THE FINGER READER

def test_fingers_read_nets_centres_and_areas(tmp_path, kit):
    path = write_row(tmp_path, kit, ["S", "GA", None], ["S", "S", "DA", None])
    found = sorted(fingers(path, "row_t", kit), key=lambda finger: finger.centre)
    assert [finger.gate for finger in found] == ["S", "GA", None]
    assert [sorted(finger.sides, key=str) for finger in found] == [["S", "S"], ["DA", "S"], ["DA", None]]
    assert [finger.centre for finger in found] == [(800.0, 1000.0), (1800.0, 1000.0), (2800.0, 1000.0)]
    assert all(finger.area == LENGTH * WIDTH for finger in found)


def test_fingers_across_the_row(tmp_path, kit):
    path = write_row(tmp_path, kit, ["S", "GA"], ["S", "S", "DA"], rotation=90)
    found = sorted(fingers(path, "row_t", kit), key=lambda finger: finger.centre[1])
    assert [finger.centre for finger in found] == [(-1000.0, 800.0), (-1000.0, 1800.0)]
    assert [sorted(finger.sides) for finger in found] == [["S", "S"], ["DA", "S"]]


def test_label_inside_the_subcell_names_no_net(tmp_path, kit):
    path = write_row(tmp_path, kit, ["S", "GA"], ["B", "S", "DA"], inside=("S",))
    found = sorted(fingers(path, "row_t", kit), key=lambda finger: finger.centre)
    assert [(finger.gate, sorted(finger.sides, key=str)) for finger in found] == [(None, ["B", None]), ("GA", ["DA", None])]
    assert dummies_tied(path, "row_t", kit, RAILS) == ["row_t: finger at (0.800, 1.000) um: floating gate"]


# TIED AND UNTIED DUMMIES

@pytest.mark.parametrize("rotation", [0, 90])
def test_tied_dummies_pass(tmp_path, kit, rotation):
    assert check(tmp_path, kit, *matched_row("ABBA"), rotation=rotation) == []


def test_two_tied_dummies_at_each_end_pass(tmp_path, kit):
    assert check(tmp_path, kit, *matched_row("AB", dummies=2)) == []


@pytest.mark.parametrize("end", [0, -1])
def test_dummy_with_floating_gate_fails(tmp_path, kit, end):
    gates, columns = matched_row("AB")
    gates[end] = None
    where = "(0.800, 1.000)" if end == 0 else "(5.800, 1.000)"
    assert check(tmp_path, kit, gates, columns) == [f"row_t: finger at {where} um: floating gate"]


def test_device_with_floating_gate_fails(tmp_path, kit):
    gates, columns = matched_row("AB")
    gates[1] = None
    assert check(tmp_path, kit, gates, columns) == ["row_t: finger at (1.800, 1.000) um: floating gate"]


@pytest.mark.parametrize("rotation", [0, 90])
def test_dummy_with_floating_diffusion_fails(tmp_path, kit, rotation):
    gates, columns = matched_row("AB")
    columns[0] = None
    where = "(0.800, 1.000)" if rotation == 0 else "(-1.000, 0.800)"
    assert check(tmp_path, kit, gates, columns, rotation=rotation) == [f"row_t: finger at {where} um: dummy diffusion unconnected"]


@pytest.mark.parametrize("end", [0, -1])
def test_dummy_on_a_signal_net_fails(tmp_path, kit, end):
    gates, columns = matched_row("AB")
    columns[end] = "DA"
    where = "(0.800, 1.000)" if end == 0 else "(5.800, 1.000)"
    assert check(tmp_path, kit, gates, columns) == [f"row_t: finger at {where} um: dummy diffusion on DA, not a rail"]


def test_dummy_between_two_untied_sides_fails_twice(tmp_path, kit):
    gates, columns = matched_row("AB")
    columns[0] = None
    columns[1] = "DB"
    findings = check(tmp_path, kit, gates, columns)
    assert sorted(findings) == ["row_t: finger at (0.800, 1.000) um: dummy diffusion on DB, not a rail",
                                "row_t: finger at (0.800, 1.000) um: dummy diffusion unconnected"]


def test_dummy_diffusion_shorted_to_a_signal_fails(tmp_path, kit):
    path = write_row(tmp_path, kit, *matched_row("AB"))
    library = gdstk.read_gds(str(path))
    label(library["row_t"], kit, "DA", (300, 500), "text")
    library.write_gds(str(path))
    assert dummies_tied(path, "row_t", kit, RAILS) == ["row_t: label DA names 2 unconnected nets", "row_t: labels DA, S are on one net"]


def test_drain_shorted_to_the_rail_fails(tmp_path, kit):
    # A Metal1 bridge from the S column at 1.1 um to the DA column at 2.1 um makes one net of both
    path = write_row(tmp_path, kit, *matched_row("AB"))
    library = gdstk.read_gds(str(path))
    rect(library["row_t"], kit, "Metal1", (1400, 900, 2200, 1100))
    library.write_gds(str(path))
    assert dummies_tied(path, "row_t", kit, RAILS) == ["row_t: labels DA, S are on one net"]


@pytest.mark.parametrize("end", [0, -1])
def test_dummy_tied_only_by_its_own_label_fails(tmp_path, kit, end):
    gates, columns = matched_row("AB")
    loose = {end % len(columns)}
    assert check(tmp_path, kit, gates, columns, loose=loose) == ["row_t: label S names 2 unconnected nets"]


def test_finger_with_rail_diffusion_but_signal_gate_is_no_dummy(tmp_path, kit):
    assert check(tmp_path, kit, ["S", "GA", "S"], ["S", "S", "S", "S"]) == []


# BUILT PAIRS AND MIRRORS

def test_built_pairs_and_mirrors_are_tied(matched_cells, kit):
    gds, cells = matched_cells
    assert {name.split("_")[0] for name, _ in cells} == {"pair", "mirror"}
    for name, rails in cells:
        assert dummies_tied(gds / f"{name}.gds", name, kit, rails) == []


# COMMAND LINE

def cells_file(tmp_path, names):
    return parameter_sets.cells_file(tmp_path, "pair", names, 'device = "sg13_lv_nmos"\nw = 2.0\nl = 0.4\nfingers = 4\n')


@pytest.mark.parametrize("order", [("row_a", "row_b"), ("row_b", "row_a")])
def test_command_fails_on_one_untied_cell_in_either_place(tmp_path, kit, capsys, order):
    write_row(tmp_path, kit, *matched_row("ABBA"), name="row_a")
    gates, columns = matched_row("ABBA")
    columns[0] = None
    write_row(tmp_path, kit, gates, columns, name="row_b")
    assert main(["dummies", str(tmp_path), "--cells", cells_file(tmp_path, order)]) == 1
    assert capsys.readouterr().out.splitlines() == ["dummies: row_b: finger at (0.800, 1.000) um: dummy diffusion unconnected",
                                                    "dummies: 1 of 2 cells tied"]


def test_command_passes_tied_cells(tmp_path, kit, capsys):
    write_row(tmp_path, kit, *matched_row("ABBA"), name="row_a")
    assert main(["dummies", str(tmp_path), "--cells", cells_file(tmp_path, ["row_a"])]) == 0
    assert "dummies: 1 of 1 cells tied" in capsys.readouterr().out
