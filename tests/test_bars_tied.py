import pytest

from porvane.checks.__main__ import BAR_RAILS, finger_rails, main
from porvane.checks.dummies_tied import bars_tied, dummies_tied
from bar_layouts import array_ends, cells_file, place, write_bars


def check(tmp_path, kit, ends, **options):
    return bars_tied(write_bars(tmp_path, kit, ends, **options), "bars_t", kit, BAR_RAILS)


# TIED AND UNTIED DUMMY BARS

def test_chain_between_tied_dummies_passes(tmp_path, kit):
    assert check(tmp_path, kit, array_ends(((3,), (2,)))) == []


@pytest.mark.parametrize("end, side", [(0, 0), (0, 1), (-1, 0), (-1, 1)])
def test_dummy_with_a_floating_head_fails(tmp_path, kit, end, side):
    ends = array_ends(((3,),))
    nets = list(ends[end])
    nets[side] = None
    ends[end] = tuple(nets)
    index = end % len(ends)
    assert check(tmp_path, kit, ends) == [f"bars_t: bar at {place(index)}: dummy head unconnected"]


def test_dummy_head_on_a_signal_fails(tmp_path, kit):
    ends = array_ends(((3,),))
    ends[-1] = ("VSS", "A")
    assert check(tmp_path, kit, ends) == [f"bars_t: bar at {place(4)}: dummy head on A, not a rail"]


def test_dummies_joined_to_each_other_alone_float(tmp_path, kit):
    ends = [("_x", "_y"), ("_x", "_y")] + array_ends(((2,),))
    assert check(tmp_path, kit, ends) == [f"bars_t: bar at {place(0)}: floating, its chain reaches no labelled net",
                                          f"bars_t: bar at {place(1)}: floating, its chain reaches no labelled net"]


def test_bar_with_bare_heads_floats(tmp_path, kit):
    ends = array_ends(((2,),)) + [(None, None)]
    assert check(tmp_path, kit, ends) == [f"bars_t: bar at {place(4)}: floating, its chain reaches no labelled net"]


def test_dummy_tied_only_by_its_own_label_fails(tmp_path, kit):
    assert check(tmp_path, kit, array_ends(((2,),)), loose={(0, 1)}) == ["bars_t: label VSS names 2 unconnected nets"]


def test_rail_labelled_only_inside_the_subcell_leaves_the_dummies_floating(tmp_path, kit):
    assert check(tmp_path, kit, array_ends(((2,),)), inside=("VSS",)) == [
        f"bars_t: bar at {place(0)}: floating, its chain reaches no labelled net",
        f"bars_t: bar at {place(3)}: floating, its chain reaches no labelled net"]


# BUILT ARRAYS

def test_built_arrays_are_tied(array_cells, kit):
    gds, cells = array_cells
    for params in cells:
        path = gds / f"{params.name}.gds"
        assert bars_tied(path, params.name, kit, BAR_RAILS) == []
        rails = finger_rails("resistor_array", params)
        assert (rails is None) == (not params.switch_w)
        if rails is not None:
            assert dummies_tied(path, params.name, kit, rails) == []


# COMMAND LINE

def test_command_checks_bars_of_every_array(tmp_path, kit, capsys):
    ends = array_ends(((2,),))
    write_bars(tmp_path, kit, ends, name="res_a")
    ends[0] = ("VSS", None)
    write_bars(tmp_path, kit, ends, name="res_b")
    assert main(["dummies", str(tmp_path), "--cells", cells_file(tmp_path, ["res_a", "res_b"])]) == 1
    assert capsys.readouterr().out.splitlines() == [f"dummies: res_b: bar at {place(0)}: dummy head unconnected",
                                                    "dummies: 1 of 2 cells tied"]
