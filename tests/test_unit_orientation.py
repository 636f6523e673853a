import gdstk
import pytest

from porvane.checks.__main__ import main
from porvane.checks.unit_orientation import unit_orientation
from bar_layouts import PITCH, WIDTH, array_ends, cells_file, place, write_bars


def check(tmp_path, kit, ends, **options):
    return unit_orientation(write_bars(tmp_path, kit, ends, **options), "bars_t", kit)


# ALIGNED AND TURNED UNITS

def test_units_in_one_direction_pass(tmp_path, kit):
    assert check(tmp_path, kit, array_ends(((4,),))) == []


def test_units_all_turned_pass(tmp_path, kit):
    ends = array_ends(((2,),))
    assert check(tmp_path, kit, ends, turned=set(range(len(ends)))) == []


@pytest.mark.parametrize("index", [0, 2, 5])
def test_one_turned_unit_fails(tmp_path, kit, index):
    # first, middle and last of six: the turned one is named wherever it stands
    assert check(tmp_path, kit, array_ends(((4,),)), turned={index}) == [
        f"bars_t: bar at {place(index)} runs horizontal, one of 1 of 6 bars"]


def test_one_upright_unit_among_turned_ones_fails(tmp_path, kit):
    assert check(tmp_path, kit, array_ends(((3,),)), turned={0, 1, 2, 4}) == [
        f"bars_t: bar at {place(3)} runs vertical, one of 1 of 5 bars"]


def test_even_split_names_every_unit(tmp_path, kit):
    findings = check(tmp_path, kit, array_ends(((2,),)), turned={1, 2})
    assert len(findings) == 4
    assert all("one of 2 of 4 bars" in finding for finding in findings)


def test_body_with_heads_on_two_sides_has_no_direction(tmp_path, kit):
    path = write_bars(tmp_path, kit, array_ends(((1,),)))
    library = gdstk.read_gds(str(path))
    number, datatype = kit.layer("GatPoly")
    # a third head on the right side of the middle bar's body
    x = PITCH + WIDTH
    library["bars_t_core"].add(gdstk.rectangle((x / 1000, 0.2), ((x + 300) / 1000, 0.6), layer=number, datatype=datatype))
    library.write_gds(str(path))
    assert unit_orientation(path, "bars_t", kit) == [f"bars_t: bar at {place(1)}: its 3 heads give it no one direction"]


# BUILT ARRAYS

def test_built_arrays_run_in_one_direction(array_cells, kit):
    gds, cells = array_cells
    assert len(cells) == 3
    for params in cells:
        assert unit_orientation(gds / f"{params.name}.gds", params.name, kit) == []


def test_built_array_with_one_unit_turned_fails(array_cells, kit, tmp_path):
    # The R3 set's bars are wider than long, so a turned one stays clear of its neighbours
    gds, _ = array_cells
    name = "res_r3_8leg"
    library = gdstk.read_gds(str(gds / f"{name}.gds"))
    top = next(cell for cell in library.top_level() if cell.name == name)
    bars = [reference for reference in top.references if reference.cell.name.startswith("core_rppd")]
    (x0, y0), (x1, y1) = bars[2].cell.bounding_box()
    # a quarter turn about the unit's own centre, which stays where it was
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    ox, oy = bars[2].origin
    bars[2].rotation = 1.5707963267948966
    bars[2].origin = (ox + centre[0] + centre[1], oy + centre[1] - centre[0])
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    findings = unit_orientation(path, name, kit)
    assert len(findings) == 1
    assert "runs horizontal, one of 1 of" in findings[0]


# COMMAND LINE

def test_command_reports_each_array(tmp_path, kit, capsys):
    for name, turned in (("res_a", set()), ("res_b", {1})):
        write_bars(tmp_path, kit, array_ends(((2,),)), turned=turned, name=name)
    assert main(["orientation", str(tmp_path), "--cells", cells_file(tmp_path, ["res_a", "res_b"])]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"orientation: res_b: bar at {place(1)} runs horizontal, one of 1 of 4 bars",
        "orientation: 1 of 2 arrays in one direction"]
