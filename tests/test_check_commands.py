import pytest

from porvane.checks.__main__ import main
from cap_layouts import cells_file as cap_cells_file
import parameter_sets

# Each command with the generator and parameters of a cell it checks and the generators it names; OTHER gives each a
# command that checks no cell of that generator
COMMANDS = {
    "rings": ("guard_ring", 'kind = "ptap"\nwidth = 0.5\ninner = [0.0, 0.0, 4.0, 4.0]\n', "guard_ring"),
    "dummies": ("pair", 'device = "sg13_lv_nmos"\nw = 2.0\nl = 0.4\nfingers = 4\n', "pair or mirror or resistor_array or cap_array"),
    "centroids": ("pair", 'device = "sg13_lv_nmos"\nw = 2.0\nl = 0.4\nfingers = 4\n', "pair or mirror or cap_array"),
    "orientation": ("resistor_array", "w = 0.5\nl = 1.0\nfirst = 2\n", "resistor_array"),
    "shields": ("diff_route", "path = [[0, 0], [20, 0]]\n", "diff_route"),
}
OTHER = {"rings": "centroids", "dummies": "rings", "centroids": "orientation", "orientation": "centroids", "shields": "rings"}


def cells_file(tmp_path, command, names):
    generator, body, _ = COMMANDS[command]
    return parameter_sets.cells_file(tmp_path, generator, names, body)


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_cell_not_built_fails(tmp_path, capsys, command):
    assert main([command, str(tmp_path), "--cells", cells_file(tmp_path, command, ["cell_c"])]) == 1
    out = capsys.readouterr().out
    assert f"{command}: cell_c: cannot check: no layout file" in out
    assert f"{command}: 0 of 1 " in out


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_no_cell_to_check_fails(tmp_path, capsys, command):
    assert main([command, str(tmp_path), "--cells", cells_file(tmp_path, OTHER[command], ["cell_o"])]) == 1
    assert f"{command}: no {COMMANDS[command][2]} in" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["dummies", "centroids"])
def test_cap_array_not_built_fails(tmp_path, capsys, command):
    assert main([command, str(tmp_path), "--cells", cap_cells_file(tmp_path, ["caps_c"])]) == 1
    out = capsys.readouterr().out
    assert f"{command}: caps_c: cannot check: no layout file" in out
    assert f"{command}: 0 of 1 " in out
