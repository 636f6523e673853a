import gdstk
import pytest

from porvane import build
from porvane.checks.ring_closed import ring_closed
from porvane.draw import DrawError, Drawing
from porvane.primitives import ParameterError, guard_ring, pair
from porvane.spice import Subckt

BOX = dict(name="ring_t", kind="ptap", width=0.5, inner=(0.0, 0.0, 8.0, 5.0))
PAIR = pair.PairParams("pair_t", "sg13_lv_nmos", 0.5, 0.13, 4, "ABBA")


def ring(**changes):
    return guard_ring.GuardRingParams(**{**BOX, **changes})


def around(**changes):
    return ring(**{"inner": (), "around": "pair_t", **changes})


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    """A pair in a substrate ring, the pair in an NWell ring, and a ring tied to the pair's body."""
    out = tmp_path_factory.mktemp("rings")
    cells = [("pair", PAIR),
             ("guard_ring", around(name="ring_sub")),
             ("guard_ring", around(name="ring_well", kind="ntap", width=0.36)),
             ("guard_ring", around(name="ring_body", width=2.0, clearance=0.5, net="B"))]
    build.build(cells, out, kit)
    return out


def top(path):
    library = gdstk.read_gds(str(path))
    cell, = library.top_level()
    return cell


# PARAMETER VALIDATION

@pytest.mark.parametrize("changes, parameter", [
    (dict(width=0.295), "width"),                  # one grid step under one contacted tap
    (dict(width=0.502), "width"),                  # off the grid
    (dict(kind="nring"), "kind"),
    (dict(clearance=0.235), "clearance"),          # one grid step under NW.f for a substrate ring
    (dict(kind="ntap", clearance=0.855), "clearance"),  # one step under NW.e plus NW.b for an NWell ring
    (dict(width=10.005, clearance=0.595), "clearance"),  # Metal1 wider than 10 um needs M1.f
    (dict(inner=(0.0, 0.0, 8.0)), "inner"),
    (dict(inner=(0.0, 0.0, 0.0, 5.0)), "inner"),   # empty box
    (dict(inner=(0.0, 0.0, 8.001, 5.0)), "inner"),  # off the grid
    (dict(around="pair_t"), "inner"),              # both a box and a cell
    (dict(inner=()), "inner"),                     # neither
    (dict(inner=(), around="pair_later"), "around"),  # not built before the ring
    (dict(net="V SS"), "net"),
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter):
    with pytest.raises(ParameterError) as caught:
        build.build([("pair", PAIR), ("guard_ring", ring(**changes)),
                     ("pair", pair.PairParams("pair_later", "sg13_lv_nmos", 0.5, 0.13, 4))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert f"parameter {parameter}:" in str(caught.value)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "spice").exists()


@pytest.mark.parametrize("changes", [dict(width=0.30, clearance=0.24), dict(kind="ntap", width=0.30, clearance=0.86)])
def test_values_at_the_limits_build_a_closed_ring(tmp_path, kit, changes):
    (gds, spice), = build.build([("guard_ring", ring(**changes))], tmp_path, kit)
    assert ring_closed(gds, "ring_t", BOX["inner"], kit) == []
    assert spice.read_text().splitlines() == [f".subckt ring_t {'VSS' if changes.get('kind') != 'ntap' else 'VDD'}", ".ends ring_t"]


def test_draw_failure_leaves_no_file(tmp_path, kit, monkeypatch):
    def refuse(*args):
        raise DrawError("refused")
    monkeypatch.setattr(guard_ring, "draw", refuse)
    with pytest.raises(DrawError):
        build.build([("pair", PAIR), ("guard_ring", around())], tmp_path, kit)
    assert not (tmp_path / "gds").exists()


# RINGS AROUND A CELL

@pytest.mark.parametrize("name", ["ring_sub", "ring_well", "ring_body"])
def test_ring_around_a_cell_is_closed(built, kit, name):
    assert ring_closed(built / "gds" / f"{name}.gds", name, "pair_t", kit) == []


def test_netlist_places_the_cell_and_adds_the_ring_net(built):
    assert (built / "spice" / "ring_sub.spice").read_text().splitlines() == [
        ".subckt ring_sub DA DB GA GB S B VSS",
        "XGUARDED DA DB GA GB S B pair_t",
        ".ends ring_sub",
    ]
    assert (built / "spice" / "ring_well.spice").read_text().splitlines()[0] == ".subckt ring_well DA DB GA GB S B VDD"


def test_ring_on_a_port_of_the_cell_adds_no_port(built):
    assert (built / "spice" / "ring_body.spice").read_text().splitlines()[0] == ".subckt ring_body DA DB GA GB S B"


@pytest.mark.parametrize("name, ports", [("ring_sub", set(pair.ports(PAIR)) | {"VSS"}), ("ring_body", set(pair.ports(PAIR)))])
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, kit, name, ports):
    cell = top(built / "gds" / f"{name}.gds")
    metals = {kit.layer(metal, "pin") for metal in guard_ring.METALS}
    assert {label.text for label in cell.labels if (label.layer, label.texttype) in metals} == ports


def test_ports_of_the_cell_leave_the_ring_above_Metal1(built, kit):
    cell = top(built / "gds" / "ring_well.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    well = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == kit.layer("NWell")]
    (wx0, wy0), (wx1, wy1) = gdstk.Polygon([point for box in well for point in box]).bounding_box()
    outside = 0
    for label in cell.labels:
        if label.text in pair.ports(PAIR):
            lx, ly = label.origin
            assert label.layer != kit.layer("Metal1", "pin")[0]
            assert not (wx0 <= lx <= wx1 and wy0 <= ly <= wy1)
            outside += 1
    assert outside == 2 * len(pair.ports(PAIR))  # pin and text labels


def test_wide_ring_spaces_its_contact_array(built, kit):
    """A 2 um ring holds more than four contact rows, so its contacts keep Cnt.b1."""
    cell = top(built / "gds" / "ring_body.gds")
    layer = kit.layer("Cont")
    lows = sorted({round(p.bounding_box()[0][1] * 1000) for p in cell.polygons if (p.layer, p.datatype) == layer})
    rows = [y for y in lows if y < lows[0] + 2000]
    assert len(rows) > kit.rule("Cnt_b1_nr")
    assert min(b - a for a, b in zip(rows, rows[1:])) >= kit.rule_nm("Cnt_a") + kit.rule_nm("Cnt_b1")


# PORT ROUTES

def guarded_cell(kit, walls, covers=()):
    """A cell with one pin X on Metal2, walled in on some metals and covered on others."""
    drawing = Drawing(kit, "boxed_t")
    drawing.rect("Metal2", (0, 0, 600, 300))
    drawing.pin("Metal2", (0, 0, 600, 300), "X")
    for metal in walls:
        for box in ((-1000, -1000, 1600, -700), (-1000, 1000, 1600, 1300), (-1000, -700, -700, 1000), (1300, -700, 1600, 1000)):
            drawing.rect(metal, box)
    for metal in covers:
        drawing.rect(metal, (0, 0, 600, 300))
    return drawing.cell


def draw_around(kit, cell):
    subckt = Subckt("boxed_t", ("X",), extent=(2600, 2300))
    params = around(around="boxed_t")
    sizes = guard_ring.validate(params, kit, {"boxed_t": subckt})
    return guard_ring.draw(params, sizes, kit, None, {"boxed_t": cell})


def test_walled_pin_climbs_to_the_first_free_metal(kit):
    cell = draw_around(kit, guarded_cell(kit, ["Metal2", "Metal3"]))
    layer = kit.layer("Metal4", "pin")
    assert [label.text for label in cell.labels if (label.layer, label.texttype) == layer] == ["X"]
    assert any((p.layer, p.datatype) == kit.layer("Via3") for p in cell.polygons)


def test_pin_walled_on_every_metal_is_refused(kit):
    with pytest.raises(DrawError, match="no straight route on Metal2 to Metal5 takes X out of boxed_t"):
        draw_around(kit, guarded_cell(kit, guard_ring.METALS[1:]))


def test_pin_covered_on_the_metal_above_is_refused(kit):
    """A via stack cannot pass another wire over the pin."""
    with pytest.raises(DrawError, match="no straight route"):
        draw_around(kit, guarded_cell(kit, ["Metal2"], covers=["Metal3"]))


def test_cell_without_the_pin_is_refused(kit):
    cell = gdstk.Cell("boxed_t")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=kit.layer("Metal2")[0]))
    with pytest.raises(DrawError, match="has no pin X on metal"):
        draw_around(kit, cell)
