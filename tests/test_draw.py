import gdstk
import pytest

from porvane.draw import DrawError, Drawing, ring


def shapes(drawing, kit, layer, purpose="drawing"):
    number, datatype = kit.layer(layer, purpose)
    return [p for p in drawing.cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def test_off_grid_coordinate_is_refused(kit):
    drawing = Drawing(kit, "t")
    with pytest.raises(DrawError, match="off the 5 nm grid"):
        drawing.rect("Metal1", (0, 0, 1001, 300))


def test_empty_box_is_refused(kit):
    with pytest.raises(DrawError, match="empty box"):
        Drawing(kit, "t").rect("Metal1", (0, 0, 0, 300))


def test_via_array_keeps_its_enclosures(kit):
    drawing = Drawing(kit, "t")
    drawing.vias(1, (0, 0, 1000, 300))
    cuts = shapes(drawing, kit, "Via1")
    assert len(cuts) == 2  # 190 nm cuts at 220 nm space, 50 nm end caps
    for cut in cuts:
        (x0, y0), (x1, y1) = cut.bounding_box()
        assert round((x1 - x0) * 1000) == 190
        assert x0 >= 0.05 - 1e-9 and x1 <= 0.95 + 1e-9 and y0 >= 0.01 - 1e-9 and y1 <= 0.29 + 1e-9


def test_too_small_box_for_a_cut_is_refused(kit):
    with pytest.raises(DrawError, match="no Via1 fits"):
        Drawing(kit, "t").vias(1, (0, 0, 200, 200))


def test_substrate_tap_has_implant_contacts_and_metal(kit):
    drawing = Drawing(kit, "t")
    drawing.tap((0, 0, 2000, 360), "ptap")
    assert len(shapes(drawing, kit, "pSD")) == 1
    assert len(shapes(drawing, kit, "Cont")) == 6  # 6 x 160 + 5 x 180 = 1860 nm inside 70 nm margins
    assert len(shapes(drawing, kit, "Metal1")) == 1


def test_well_tap_has_no_implant(kit):
    drawing = Drawing(kit, "t")
    drawing.tap((0, 0, 2000, 360), "ntap")
    assert shapes(drawing, kit, "pSD") == []


def test_pin_has_shape_and_labels_on_its_metal(kit):
    drawing = Drawing(kit, "t")
    drawing.pin("Metal2", (0, 0, 600, 300), "DA")
    assert len(shapes(drawing, kit, "Metal2", "pin")) == 1
    layers = {(label.layer, label.texttype) for label in drawing.cell.labels if label.text == "DA"}
    assert layers == {kit.layer("Metal2", "pin"), kit.layer("Metal2", "text")}


def test_ring_is_closed():
    sides = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in ring((0, 0, 100, 60), 10)]
    merged = gdstk.boolean(sides, [], "or")
    assert len(merged) == 1
    assert merged[0].area() == pytest.approx(100 * 60 - 80 * 40)


def cut_spacing(drawing, kit):
    """The least edge-to-edge distance between two contacts, in nm."""
    boxes = [tuple(round(v * 1000) for point in p.bounding_box() for v in point) for p in shapes(drawing, kit, "Cont")]
    least = None
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            dx = max(b[0] - a[2], a[0] - b[2], 0)
            dy = max(b[1] - a[3], a[1] - b[3], 0)
            gap = (dx * dx + dy * dy) ** 0.5
            least = gap if least is None else min(least, gap)
    return least


@pytest.mark.parametrize("height", range(2000, 2340, 10))
def test_tap_ring_contacts_keep_their_space_at_the_corners(kit, height):
    drawing = Drawing(kit, "t")
    drawing.tap_ring((0, 0, 3000, height), 360, "ptap")
    assert cut_spacing(drawing, kit) >= kit.rule_nm("Cnt_b")


def test_large_contact_array_takes_the_array_space(kit):
    drawing = Drawing(kit, "t")
    drawing.contacts((0, 0, 2000, 2000))
    assert cut_spacing(drawing, kit) == kit.rule_nm("Cnt_b1")
    drawing = Drawing(kit, "t")
    drawing.contacts((0, 0, 2000, 1200))  # three rows
    assert cut_spacing(drawing, kit) == kit.rule_nm("Cnt_b")
