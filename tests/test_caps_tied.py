import gdstk
import pytest

from porvane.checks.__main__ import CAP_RAILS, main
from porvane.checks.caps import read_caps
from porvane.checks.dummies_tied import caps_tied
from cap_layouts import SIDE, cells_file, pattern_units, place, write_caps
from row_layouts import rect

RING = "DDDDDD/DABBAD/DBAABD/DDDDDD"


def check(tmp_path, kit, units, **options):
    return caps_tied(write_caps(tmp_path, kit, units, **options), "caps_t", kit, CAP_RAILS)


def unit(units, row, column):
    return f"caps_t: unit at {place(units, row, column)}"


# THE UNIT READER

def test_units_read_plate_nets_centres_and_areas(tmp_path, kit):
    units = pattern_units("AB")
    found = sorted(read_caps(write_caps(tmp_path, kit, units, wider={(0, 1): 400}), "caps_t", kit).caps, key=lambda cap: cap.centre)
    assert [(cap.top[0], cap.bottom[0]) for cap in found] == [("TA", "BA"), ("TB", "BB")]
    assert [cap.place for cap in found] == [place(units, 0, 0), place(units, 0, 1, width=SIDE + 400)]
    assert [cap.area for cap in found] == [SIDE * SIDE, (SIDE + 400) * SIDE]


def test_vmim_joins_the_top_plate_and_never_the_bottom(tmp_path, kit):
    # Each plate of the one unit is on an unlabelled net of its own
    found = read_caps(write_caps(tmp_path, kit, [[("_top", "_bottom")]]), "caps_t", kit).caps
    assert len(found) == 1
    assert found[0].top[0] is None and found[0].bottom[0] is None
    assert found[0].top[1] != found[0].bottom[1]


# TIED AND UNTIED UNITS

def test_tied_common_centroid_array_passes(tmp_path, kit):
    assert check(tmp_path, kit, pattern_units(RING)) == []


@pytest.mark.parametrize("plate, side", [(0, "top"), (1, "bottom")])
def test_dummy_with_one_plate_on_a_group_net_fails(tmp_path, kit, plate, side):
    units = pattern_units(RING)
    nets = ["VSS", "VSS"]
    nets[plate] = ("TA", "BA")[plate]
    units[0][2] = tuple(nets)
    assert check(tmp_path, kit, units) == [f"{unit(units, 0, 2)}: dummy {side} plate on {nets[plate]}, not a rail"]


@pytest.mark.parametrize("plate, side", [(0, "top"), (1, "bottom")])
def test_floating_plate_fails(tmp_path, kit, plate, side):
    units = pattern_units(RING)
    nets = list(units[1][1])
    nets[plate] = None
    units[1][1] = tuple(nets)
    assert check(tmp_path, kit, units) == [f"{unit(units, 1, 1)}: floating {side} plate"]


def test_dummy_with_a_floating_plate_fails(tmp_path, kit):
    units = pattern_units(RING)
    units[3][5] = ("VSS", None)
    assert check(tmp_path, kit, units) == [f"{unit(units, 3, 5)}: floating bottom plate"]


def test_unit_with_both_plates_on_one_group_net_fails(tmp_path, kit):
    units = pattern_units(RING)
    units[2][3] = ("TA", "TA")
    assert check(tmp_path, kit, units) == [f"{unit(units, 2, 3)}: plates shorted on TA"]


def test_unit_with_both_plates_on_one_unlabelled_net_fails(tmp_path, kit):
    units = pattern_units(RING)
    units[2][3] = ("_x", "_x")
    assert check(tmp_path, kit, units) == [f"{unit(units, 2, 3)}: floating top plate",
                                           f"{unit(units, 2, 3)}: floating bottom plate",
                                           f"{unit(units, 2, 3)}: plates shorted on one unnamed net"]


def test_group_nets_shorted_together_fail(tmp_path, kit):
    # The TA track of AB lies at 3.4 um and the BA track at 4.1 um; a Metal3 bar left of the units joins them
    units = pattern_units("AB")
    path = write_caps(tmp_path, kit, units)
    library = gdstk.read_gds(str(path))
    rect(library["caps_t"], kit, "Metal3", (-1700, 3400, -1300, 4100))
    library.write_gds(str(path))
    assert caps_tied(path, "caps_t", kit, CAP_RAILS) == ["caps_t: labels BA, TA are on one net",
                                                         f"{unit(units, 0, 0)}: plates shorted on BA,TA"]


def test_plate_labelled_only_inside_its_subcell_floats(tmp_path, kit):
    units = pattern_units(RING)
    assert check(tmp_path, kit, units, loose={(1, 1, 0)}, inside=True) == [f"{unit(units, 1, 1)}: floating top plate"]


def test_plate_tied_only_by_its_own_label_fails(tmp_path, kit):
    assert check(tmp_path, kit, pattern_units(RING), loose={(1, 1, 0)}) == ["caps_t: label TA names 2 unconnected nets"]


def test_dummy_tied_only_by_its_own_label_fails(tmp_path, kit):
    assert check(tmp_path, kit, pattern_units(RING), loose={(0, 0, 1)}) == ["caps_t: label VSS names 2 unconnected nets"]


# COMMAND LINE

@pytest.mark.parametrize("order", [("caps_a", "caps_b"), ("caps_b", "caps_a")])
def test_command_fails_on_one_untied_array_in_either_place(tmp_path, kit, capsys, order):
    units = pattern_units(RING)
    write_caps(tmp_path, kit, units, name="caps_a")
    units[1][1] = (None, "BA")
    write_caps(tmp_path, kit, units, name="caps_b")
    assert main(["dummies", str(tmp_path), "--cells", cells_file(tmp_path, order)]) == 1
    assert capsys.readouterr().out.splitlines() == [f"dummies: caps_b: unit at {place(units, 1, 1)}: floating top plate",
                                                    "dummies: 1 of 2 cells tied"]


def test_command_passes_tied_arrays(tmp_path, kit, capsys):
    write_caps(tmp_path, kit, pattern_units(RING), name="caps_a")
    assert main(["dummies", str(tmp_path), "--cells", cells_file(tmp_path, ["caps_a"])]) == 0
    assert capsys.readouterr().out.splitlines() == ["dummies: 1 of 1 cells tied"]
