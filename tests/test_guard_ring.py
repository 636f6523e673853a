import gdstk
import pytest

from porvane import build
from porvane.checks.ring_closed import ring_closed
from porvane.draw import DrawError, Drawing
from porvane.primitives import ParameterError, guard_ring, mirror, pair, resistor_array
from porvane.spice import Instance, Subckt

BOX = dict(name="ring_t", kind="ptap", width=0.5, inner=(0.0, 0.0, 8.0, 5.0))
PAIR = pair.PairParams("pair_t", "sg13_lv_nmos", 0.5, 0.13, 4, "ABBA")
PMOS_PAIR = pair.PairParams("pair_tp", "sg13_lv_pmos", 0.5, 0.13, 4, "ABBA")


def ring(**changes):
    return guard_ring.GuardRingParams(**{**BOX, **changes})


def around(**changes):
    return ring(**{"inner": (), "around": "pair_t", **changes})


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    """A PMOS pair in a substrate ring, an NMOS pair in an NWell ring, and two substrate rings on the NMOS pair's body,
    the second at the least clearance of its pSD and on its net by default."""
    out = tmp_path_factory.mktemp("rings")
    cells = [("pair", PAIR),
             ("pair", PMOS_PAIR),
             ("guard_ring", around(name="ring_sub", around="pair_tp")),
             ("guard_ring", around(name="ring_well", kind="ntap", width=0.36)),
             ("guard_ring", around(name="ring_body", width=2.0, clearance=0.5, net="B")),
             ("guard_ring", around(name="ring_tied", width=0.36, clearance=0.35))]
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
    (dict(inner=(), around="pair_t", net="VSS"), "net"),  # the substrate joins it to the NMOS body B
    (dict(inner=(), around="pair_t", net="B", clearance=0.345), "clearance"),  # one step under the pSD space plus margin
    (dict(inner=(), around="pair_t", net="B", width=3.66, clearance=0.345), "clearance"),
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
    with pytest.raises(DrawError, match="^guard_ring refused$"):
        build.build([("pair", PAIR), ("guard_ring", around())], tmp_path, kit)
    assert not (tmp_path / "gds").exists()


# RINGS AROUND A CELL

@pytest.mark.parametrize("name, guarded", [("ring_sub", "pair_tp"), ("ring_well", "pair_t"), ("ring_body", "pair_t"),
                                           ("ring_tied", "pair_t")])
def test_ring_around_a_cell_is_closed(built, kit, name, guarded):
    assert ring_closed(built / "gds" / f"{name}.gds", name, guarded, kit) == []


def test_netlist_places_the_cell_and_adds_the_ring_net(built):
    assert (built / "spice" / "ring_sub.spice").read_text().splitlines() == [
        ".subckt ring_sub DA DB GA GB S B VSS",
        "XGUARDED DA DB GA GB S B pair_tp",
        ".ends ring_sub",
    ]
    assert (built / "spice" / "ring_well.spice").read_text().splitlines()[0] == ".subckt ring_well DA DB GA GB S B VDD"


@pytest.mark.parametrize("name", ["ring_body", "ring_tied"])
def test_ring_on_a_port_of_the_cell_adds_no_port(built, name):
    assert (built / "spice" / f"{name}.spice").read_text().splitlines()[0] == f".subckt {name} DA DB GA GB S B"


# SUBSTRATE NET OF THE GUARDED CELL

def netlist_of(module, params, kit, known=None):
    """The netlist that the build keeps for a cell, with the extent that a ring around it is bounded by."""
    sizes = module.validate(params, kit, known)
    subckt = module.netlist(params, sizes)
    subckt.extent = sizes.extent
    return subckt


@pytest.mark.parametrize("module, params, nets", [
    (pair, PAIR, {"B"}),
    (pair, PMOS_PAIR, set()),
    (pair, pair.PairParams("pair_tw", "sg13_lv_pmos", 0.5, 0.13, 4, "ABBA", sources="split", wells="split"), set()),
    (mirror, mirror.MirrorParams("mirror_t", "sg13_lv_nmos", 1.0, 0.5, 2, (1, 2)), {"B"}),
    (mirror, mirror.MirrorParams("mirror_tp", "sg13_lv_pmos", 1.0, 0.5, 2, (1, 2)), set()),
    (resistor_array, resistor_array.ResistorArrayParams("res_t", 1.0, 1.0, 3), {"VSS"}),
])
def test_substrate_net_is_read_from_the_netlist(kit, module, params, nets):
    assert guard_ring.substrate_nets("ring_t", netlist_of(module, params, kit), {}) == nets


def test_substrate_net_is_read_through_a_placed_cell(kit):
    body = netlist_of(pair, PAIR, kit)
    outer = Subckt("outer_t", ("X", "Y"))
    outer.child("INNER", ("X", "X", "X", "X", "X", "Y"), body)
    assert guard_ring.substrate_nets("ring_t", outer, {"pair_t": body}) == {"Y"}


def test_internal_substrate_net_refuses_every_ring_net(kit):
    body = netlist_of(pair, PAIR, kit)
    outer = Subckt("outer_t", ("DA", "DB", "GA", "GB", "S"))
    outer.child("INNER", ("DA", "DB", "GA", "GB", "S", "INSIDE"), body)
    known = {"pair_t": body, "outer_t": outer}
    for net in ("", "VSS", "S", "INSIDE"):
        with pytest.raises(ParameterError) as caught:
            guard_ring.validate(around(around="outer_t", net=net), kit, known)
        assert caught.value.parameter == "net"


def test_cell_placing_an_unknown_master_is_refused(kit):
    outer = Subckt("outer_t", ("X",))
    outer.instances.append(Instance("XU", ("X",), "nowhere_t"))
    with pytest.raises(ParameterError) as caught:
        guard_ring.validate(around(around="outer_t"), kit, {"outer_t": outer})
    assert caught.value.parameter == "around"


def test_second_ptap_ring_takes_the_first_ring_s_net(tmp_path, kit):
    # The first ring's ptap sits in the substrate, so a second ptap ring around it is on the same net
    first = around(name="ring_a", around="pair_tp", net="VSS")
    with pytest.raises(ParameterError) as caught:
        build.build([("pair", PMOS_PAIR), ("guard_ring", first), ("guard_ring", around(name="ring_b", around="ring_a", net="VDD", clearance=0.5))], tmp_path, kit)
    assert caught.value.parameter == "net"
    assert not (tmp_path / "gds").exists()
    known = {}
    for module, params in ((pair, PMOS_PAIR), (guard_ring, first)):
        known[params.name] = netlist_of(module, params, kit, known)
    assert guard_ring.validate(around(name="ring_b", around="ring_a", clearance=0.5), kit, known).net == "VSS"
    assert guard_ring.validate(around(name="ring_b", around="ring_a", kind="ntap", clearance=1.0), kit, known).net == "VDD"


def test_ntap_ring_keeps_its_own_net_around_an_nmos_pair(kit):
    sizes = guard_ring.validate(around(kind="ntap"), kit, {"pair_t": netlist_of(pair, PAIR, kit)})
    assert sizes.net == "VDD"


# LEAST CLEARANCE FROM THE GUARDED CELL'S PSD

def implanted_cell(kit, implant, inside=False):
    """A cell spanning (0, 0) to (4000, 3000) nm on Metal1 with one pSD box, drawn in a placed child if inside."""
    drawing = Drawing(kit, "implanted_t")
    drawing.rect("Metal1", (0, 0, 4000, 3000))
    if inside:
        child = Drawing(kit, "implant_t")
        child.rect("pSD", implant)
        drawing.place(child.cell, 0, 0)
    else:
        drawing.rect("pSD", implant)
    return drawing.cell


@pytest.mark.parametrize("implant, least", [
    ((0, 0, 4000, 3000), 350),       # pSD to the cell's edge: pSD.b plus the ring's pSD margin
    ((100, 300, 3700, 2700), 250),   # nearest on the left
    ((300, 300, 3900, 2700), 250),   # nearest on the right
    ((300, 200, 3700, 2600), 150),   # nearest at the bottom
    ((300, 400, 3700, 2800), 150),   # nearest at the top
    ((500, 500, 3500, 2500), 0),     # set back past the need
])
def test_least_clearance_follows_the_nearest_pSD(kit, implant, least):
    drawing = Drawing(kit, "ring_t")
    assert guard_ring.implant_clearance(drawing, implanted_cell(kit, implant), (0, 0, 4000, 3000)) == least


def test_least_clearance_reads_pSD_in_placed_cells(kit):
    drawing = Drawing(kit, "ring_t")
    assert guard_ring.implant_clearance(drawing, implanted_cell(kit, (100, 300, 3700, 2700), inside=True), (0, 0, 4000, 3000)) == 250


def test_cell_without_pSD_sets_no_least_clearance(kit):
    drawing = Drawing(kit, "ring_t")
    cell = gdstk.Cell("bare_t")
    cell.add(gdstk.rectangle((0, 0), (4, 3), layer=kit.layer("Metal1")[0], datatype=kit.layer("Metal1")[1]))
    assert guard_ring.implant_clearance(drawing, cell, (0, 0, 4000, 3000)) == 0


@pytest.mark.parametrize("clearance, refused", [(0.245, True), (0.25, False)])
def test_ring_near_set_back_pSD(kit, clearance, refused):
    """The ring's own floor (NW.f) is 0.24 um, so a cell whose pSD is set back 100 nm sets the bound at 0.25 um."""
    cell = implanted_cell(kit, (100, 300, 3700, 2700))
    cell.add(gdstk.Label("X", (2, 1.5), layer=kit.layer("Metal2", "pin")[0], texttype=kit.layer("Metal2", "pin")[1]))
    cell.add(gdstk.rectangle((1.8, 1.3), (2.2, 1.7), layer=kit.layer("Metal2", "pin")[0], datatype=kit.layer("Metal2", "pin")[1]))
    params = around(around="implanted_t", clearance=clearance)
    sizes = guard_ring.validate(params, kit, {"implanted_t": Subckt("implanted_t", ("X",), extent=(4000, 3000))})
    if refused:
        with pytest.raises(ParameterError) as caught:
            guard_ring.draw(params, sizes, kit, None, {"implanted_t": cell})
        assert caught.value.parameter == "clearance"
    else:
        guard_ring.draw(params, sizes, kit, None, {"implanted_t": cell})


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
