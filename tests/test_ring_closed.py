import gdstk
import pytest

from porvane.checks import CheckError
from porvane.checks.__main__ import main
from porvane.checks.ring_closed import ring_closed
from porvane.draw import ring
import parameter_sets

GUARDED = (0.0, 0.0, 10.0, 6.0)
OUTER = (-1500, -1500, 11500, 7500)  # nm, a ring 0.5 um wide at 1 um from the guarded box
WIDTH = 500
GRID = 5


def write(tmp_path, kit, layers, name="ring_t", extra=()):
    """A GDS of one cell with boxes in nm on named kit layers."""
    cell = gdstk.Cell(name)
    for layer, boxes in layers.items():
        number, datatype = kit.layer(layer)
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *extra)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def closed():
    return ring(OUTER, WIDTH)


def cut_side():
    """The bottom side split by one grid step at its middle."""
    bottom, *rest = ring(OUTER, WIDTH)
    x0, y0, x1, y1 = bottom
    return [(x0, y0, 5000, y1), (5000 + GRID, y0, x1, y1), *rest]


def cut_corner():
    """The left side one grid step short of the bottom side."""
    bottom, top, left, right = ring(OUTER, WIDTH)
    return [bottom, top, (left[0], left[1] + GRID, left[2], left[3]), right]


def check(tmp_path, kit, activ, metal1, guarded=GUARDED):
    return ring_closed(write(tmp_path, kit, {"Activ": activ, "Metal1": metal1}), "ring_t", guarded, kit)


# CLOSED AND CUT RINGS

def test_closed_ring_passes(tmp_path, kit):
    assert check(tmp_path, kit, closed(), closed()) == []


@pytest.mark.parametrize("cut", [cut_side, cut_corner])
def test_ring_cut_by_one_grid_step_fails(tmp_path, kit, cut):
    findings = check(tmp_path, kit, cut(), cut())
    assert findings == ["ring_t: Activ: ring is not closed", "ring_t: Metal1: ring is not closed"]


def test_diffusion_cut_under_closed_metal_fails(tmp_path, kit):
    assert check(tmp_path, kit, cut_side(), closed()) == ["ring_t: Activ: ring is not closed"]


def test_metal_cut_over_closed_diffusion_fails(tmp_path, kit):
    assert check(tmp_path, kit, closed(), cut_corner()) == ["ring_t: Metal1: ring is not closed"]


def test_bridge_across_the_hole_fails(tmp_path, kit):
    bridge = (-1000, 3000, 11000, 3500)
    findings = check(tmp_path, kit, closed() + [bridge], closed())
    assert findings == ["ring_t: Activ: ring has 2 holes, not one"]


def test_second_piece_outside_the_box_fails(tmp_path, kit):
    stray = (20000, 0, 21000, 1000)
    findings = check(tmp_path, kit, closed(), closed() + [stray])
    assert findings == ["ring_t: Metal1: 2 pieces outside the guarded box, not one ring"]


def test_shapes_inside_the_guarded_box_are_not_the_ring(tmp_path, kit):
    device = (1000, 1000, 3000, 2000)
    assert check(tmp_path, kit, closed() + [device], closed() + [device]) == []


# THE HOLE AND THE GUARDED BOX

def test_guarded_box_reaching_into_the_ring_fails(tmp_path, kit):
    findings = check(tmp_path, kit, closed(), closed(), guarded=(0.0, 0.0, 10.0, 7.2))
    assert all("does not contain the guarded box" in finding for finding in findings) and len(findings) == 2


def test_ring_beside_the_guarded_box_fails(tmp_path, kit):
    findings = check(tmp_path, kit, closed(), closed(), guarded=(30.0, 0.0, 40.0, 6.0))
    assert all("does not contain the guarded box" in finding for finding in findings) and len(findings) == 2


def test_ring_inside_the_guarded_box_is_no_ring(tmp_path, kit):
    findings = check(tmp_path, kit, closed(), closed(), guarded=(-2.0, -2.0, 12.0, 8.0))
    assert findings == ["ring_t: Activ: 0 pieces outside the guarded box, not one ring",
                        "ring_t: Metal1: 0 pieces outside the guarded box, not one ring"]


def test_guarded_cell_sets_the_box(tmp_path, kit):
    inner = gdstk.Cell("inner_t")
    inner.add(gdstk.rectangle((0, 0), (10, 6), layer=kit.layer("Activ")[0]))
    path = write(tmp_path, kit, {"Activ": closed(), "Metal1": closed()}, extra=[inner])
    library = gdstk.read_gds(str(path))
    top = library["ring_t"]
    top.add(gdstk.Reference(library["inner_t"]))
    library.write_gds(str(path))
    assert ring_closed(path, "ring_t", "inner_t", kit) == []

    top.add(gdstk.Reference(library["inner_t"], (0, 1.2)))
    library.write_gds(str(path))
    with pytest.raises(CheckError, match="2 instances of inner_t, not one"):
        ring_closed(path, "ring_t", "inner_t", kit)


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file_fails(tmp_path, kit):
    with pytest.raises(CheckError, match="no layout file"):
        ring_closed(tmp_path / "ring_t.gds", "ring_t", GUARDED, kit)


def test_garbled_file_fails(tmp_path, kit):
    path = tmp_path / "ring_t.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        ring_closed(path, "ring_t", GUARDED, kit)


def test_wrong_cell_name_fails(tmp_path, kit):
    path = write(tmp_path, kit, {"Activ": closed(), "Metal1": closed()})
    with pytest.raises(CheckError, match="has no cell ring_other"):
        ring_closed(path, "ring_other", GUARDED, kit)


def test_missing_diffusion_layer_fails(tmp_path, kit):
    path = write(tmp_path, kit, {"Metal1": closed()})
    with pytest.raises(CheckError, match=r"has no Activ \(1/0\)"):
        ring_closed(path, "ring_t", GUARDED, kit)


def test_missing_guarded_cell_fails(tmp_path, kit):
    path = write(tmp_path, kit, {"Activ": closed(), "Metal1": closed()})
    with pytest.raises(CheckError, match="0 instances of pair_t"):
        ring_closed(path, "ring_t", "pair_t", kit)


# COMMAND LINE

def cells_file(tmp_path, names):
    return parameter_sets.cells_file(tmp_path, "guard_ring", names, f'kind = "ptap"\nwidth = 0.5\ninner = {list(GUARDED)}\n')


@pytest.mark.parametrize("order", [("ring_a", "ring_b"), ("ring_b", "ring_a")])
def test_command_fails_on_one_cut_ring_in_either_place(tmp_path, kit, capsys, order):
    write(tmp_path, kit, {"Activ": closed(), "Metal1": closed()}, name="ring_a")
    write(tmp_path, kit, {"Activ": cut_side(), "Metal1": closed()}, name="ring_b")
    assert main(["rings", str(tmp_path), "--cells", cells_file(tmp_path, order)]) == 1
    out = capsys.readouterr().out
    assert "rings: ring_b: Activ: ring is not closed" in out
    assert "rings: 1 of 2 rings closed" in out


def test_command_passes_closed_rings(tmp_path, kit, capsys):
    write(tmp_path, kit, {"Activ": closed(), "Metal1": closed()}, name="ring_a")
    assert main(["rings", str(tmp_path), "--cells", cells_file(tmp_path, ["ring_a"])]) == 0
    assert "rings: 1 of 1 rings closed" in capsys.readouterr().out
