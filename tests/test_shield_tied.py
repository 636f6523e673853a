import gdstk
import pytest

from porvane import build
from porvane.checks import CheckError
from porvane.checks.shield_tied import shield_tied
from porvane.primitives import diff_route
from row_layouts import drop_layer, label, rect

Route = diff_route.DiffRouteParams
STRAIGHT = Route("route_t", [[0, 0], [20, 0]])
BENT = Route("route_t", [[0, 0], [15, 0], [15, 12]], shield_metal="Metal1")
METALS = ("Metal3", "Metal2")


def built(tmp_path, kit, params=STRAIGHT):
    (gds, _), = build.build([("diff_route", params)], tmp_path / "build", kit)
    return gds


def shield_lines(kit, params):
    """The left and the right shield line of a route, each as its run boxes in nm."""
    sizes = diff_route.validate(params, kit)
    half_pitch = sizes.pitch // 2
    return [diff_route.run_boxes(diff_route.offset_line(sizes.points, offset * half_pitch), sizes.width)
            for net, offset in diff_route.LINES if net == diff_route.SHIELD]


def within(polygon, boxes):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    x, y = (x0 + x1) / 2 * 1000, (y0 + y1) / 2 * 1000
    return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes)


def cut_right_shield(gds, kit, params):
    """The route with every cut under its right shield line taken out: that line's strap to the plane is cut."""
    right = shield_lines(kit, params)[1]
    cuts = {kit.layer(f"Via{level}") for level in range(1, 5)}
    library = gdstk.read_gds(str(gds))
    cell = library[params.name]
    doomed = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in cuts and within(polygon, right)]
    assert doomed
    cell.remove(*doomed)
    library.write_gds(str(gds))


def label_right_shield(gds, kit, params):
    """The route's own VSS pin moved from the start of its left shield line to the start of its right one."""
    library = gdstk.read_gds(str(gds))
    cell = library[params.name]
    cell.remove(*[text for text in cell.labels if text.text == "VSS"])
    box = shield_lines(kit, params)[1][0]
    label(cell, kit, "VSS", ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2), "pin", params.metal)
    library.write_gds(str(gds))


def wrapped(gds, kit, params, rotation=0, origin=(5.0, 7.0), vss=True):
    """The route placed in a wrapper cell at origin, turned by rotation, with the wrapper's own VSS label over the start
    of the route's left shield line."""
    library = gdstk.read_gds(str(gds))
    wrapper = gdstk.Cell("wrap_t")
    reference = gdstk.Reference(library[params.name], origin, rotation=rotation)
    wrapper.add(reference)
    if vss:
        box = shield_lines(kit, params)[0][0]
        centre = [((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)]
        point, = gdstk.Polygon(centre).rotate(rotation).translate(*origin).points
        label(wrapper, kit, "VSS", (round(point[0] * 1000), round(point[1] * 1000)), "pin", params.metal)
    library.add(wrapper)
    path = gds.with_name("wrap_t.gds")
    library.write_gds(str(path))
    return path


# TIED AND CUT

@pytest.mark.parametrize("params", [STRAIGHT, BENT], ids=["straight", "bent"])
def test_tied_route_passes(tmp_path, kit, params):
    gds = built(tmp_path, kit, params)
    assert shield_tied(gds, "route_t", kit, "route_t", (params.metal, params.shield_metal)) == []


def test_route_with_one_shield_line_cut_fails(tmp_path, kit):
    gds = built(tmp_path, kit)
    cut_right_shield(gds, kit, STRAIGHT)
    assert shield_tied(gds, "route_t", kit, "route_t", METALS) == [
        "route_t: Metal3 shield of route_t at (10.000, -1.200) um is not tied to VSS: it is on no labelled net"]


def test_bent_route_with_its_walls_cut_fails_on_each_metal(tmp_path, kit):
    gds = built(tmp_path, kit, BENT)
    cut_right_shield(gds, kit, BENT)
    findings = shield_tied(gds, "route_t", kit, "route_t", ("Metal3", "Metal1"))
    assert [finding.split(" shield")[0] for finding in findings] == ["route_t: Metal2", "route_t: Metal3"]
    assert all("is not tied to VSS: it is on no labelled net" in finding for finding in findings)


# THE ROUTE IN A WRAPPER: ONLY THE WRAPPER'S OWN LABELS COUNT

@pytest.mark.parametrize("rotation", [0, 1.5707963267948966], ids=["placed", "turned"])
def test_tied_route_in_a_wrapper_passes(tmp_path, kit, rotation):
    path = wrapped(built(tmp_path, kit), kit, STRAIGHT, rotation)
    assert shield_tied(path, "wrap_t", kit, "route_t", METALS) == []


def test_wrapper_of_a_cut_route_with_its_own_label_on_the_cut_line_fails(tmp_path, kit):
    # The route's own VSS label sits on the cut line, which would name that line VSS if subcell labels counted
    gds = built(tmp_path, kit)
    cut_right_shield(gds, kit, STRAIGHT)
    label_right_shield(gds, kit, STRAIGHT)
    path = wrapped(gds, kit, STRAIGHT)
    assert shield_tied(path, "wrap_t", kit, "route_t", METALS) == [
        "wrap_t: Metal3 shield of route_t at (15.000, 5.800) um is not tied to VSS: it is on no labelled net"]


def test_wrapper_without_its_own_vss_pin_fails_on_every_shield(tmp_path, kit):
    path = wrapped(built(tmp_path, kit), kit, STRAIGHT, vss=False)
    findings = shield_tied(path, "wrap_t", kit, "route_t", METALS)
    assert len(findings) == 3  # both shield lines and the plane
    assert all("is not tied to VSS: it is on no labelled net" in finding for finding in findings)


def test_every_placement_of_the_route_is_checked(tmp_path, kit):
    # A second instance far from the wrapper's VSS pin, joined to nothing
    path = wrapped(built(tmp_path, kit), kit, STRAIGHT)
    library = gdstk.read_gds(str(path))
    library["wrap_t"].add(gdstk.Reference(library["route_t"], (5.0, 40.0)))
    library.write_gds(str(path))
    assert shield_tied(path, "wrap_t", kit, "route_t", METALS) == [
        "wrap_t: Metal2 shield of route_t at (15.000, 40.000) um is not tied to VSS: it is on no labelled net",
        "wrap_t: Metal3 shield of route_t at (15.000, 38.800) um is not tied to VSS: it is on no labelled net",
        "wrap_t: Metal3 shield of route_t at (15.000, 41.200) um is not tied to VSS: it is on no labelled net"]


def test_shield_on_another_labelled_net_fails(tmp_path, kit):
    path = wrapped(built(tmp_path, kit), kit, STRAIGHT)
    library = gdstk.read_gds(str(path))
    wrapper = library["wrap_t"]
    wrapper.remove(*wrapper.labels)
    label(wrapper, kit, "GND", (15000, 5800), "pin", "Metal3")
    library.write_gds(str(path))
    findings = shield_tied(path, "wrap_t", kit, "route_t", METALS)
    assert len(findings) == 3
    assert all(finding.endswith("is not tied to VSS: it is on GND") for finding in findings)


# THE LINES: THE NET TRACE THAT STANDS IN FOR LVS ON A CELL WITH NO DEVICE

def test_opened_line_fails(tmp_path, kit):
    gds = built(tmp_path, kit)
    library = gdstk.read_gds(str(gds))
    cell = library["route_t"]
    metal3 = kit.layer("Metal3")
    p_line = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == metal3 and within(polygon, [(0, 300, 20000, 500)])]
    cell.remove(*p_line)
    rect(cell, kit, "Metal3", (0, 200, 9000, 600))
    rect(cell, kit, "Metal3", (11000, 200, 20000, 600))
    library.write_gds(str(gds))
    assert shield_tied(gds, "route_t", kit, "route_t", METALS) == ["route_t: label P names 2 unconnected nets"]


def test_line_joined_to_a_shield_fails(tmp_path, kit):
    gds = built(tmp_path, kit)
    library = gdstk.read_gds(str(gds))
    rect(library["route_t"], kit, "Metal3", (9000, 300, 9400, 1400))
    library.write_gds(str(gds))
    findings = shield_tied(gds, "route_t", kit, "route_t", METALS)
    assert findings == ["route_t: labels P, VSS are on one net"]


def test_route_without_a_p_label_cannot_be_checked(tmp_path, kit):
    gds = built(tmp_path, kit)
    library = gdstk.read_gds(str(gds))
    cell = library["route_t"]
    cell.remove(*[text for text in cell.labels if text.text == "P"])
    library.write_gds(str(gds))
    with pytest.raises(CheckError, match="route_t has no P label"):
        shield_tied(gds, "route_t", kit, "route_t", METALS)


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file_fails(tmp_path, kit):
    with pytest.raises(CheckError, match="no layout file"):
        shield_tied(tmp_path / "route_t.gds", "route_t", kit, "route_t", METALS)


def test_garbled_file_fails(tmp_path, kit):
    path = tmp_path / "route_t.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        shield_tied(path, "route_t", kit, "route_t", METALS)


@pytest.mark.parametrize("layer", METALS)
def test_missing_layer_fails(tmp_path, kit, layer):
    gds = built(tmp_path, kit)
    drop_layer(gds, kit, layer)
    with pytest.raises(CheckError, match=f"has no {layer} "):
        shield_tied(gds, "route_t", kit, "route_t", METALS)


def test_wrong_cell_name_fails(tmp_path, kit):
    with pytest.raises(CheckError, match="has no cell route_other"):
        shield_tied(built(tmp_path, kit), "route_other", kit, "route_t", METALS)


def test_missing_route_cell_fails(tmp_path, kit):
    with pytest.raises(CheckError, match="has no route cell route_other"):
        shield_tied(built(tmp_path, kit), "route_t", kit, "route_other", METALS)


def test_cell_that_places_no_route_fails(tmp_path, kit):
    path = wrapped(built(tmp_path, kit), kit, STRAIGHT)
    library = gdstk.read_gds(str(path))
    lone = gdstk.Cell("lone_t")
    rect(lone, kit, "Metal3", (0, 0, 1000, 1000))
    library.add(lone)
    library.write_gds(str(path))
    with pytest.raises(CheckError, match="lone_t places no route_t"):
        shield_tied(path, "lone_t", kit, "route_t", METALS)
