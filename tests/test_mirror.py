import gdstk
import pytest

from porvane import build
from porvane.checks.centroid import centroid
from porvane.primitives import ParameterError, mirror, rows

GOOD = dict(name="mirror_t", device="sg13_lv_nmos", w=1.0, l=0.5, fingers=2, ratio=[1, 4])


def params(**changes):
    return mirror.MirrorParams(**{**GOOD, **changes})


def layout(p, kit):
    return mirror.finger_row(p, mirror.validate(p, kit))


# PARAMETER VALIDATION

@pytest.mark.parametrize("changes, parameter", [
    (dict(w=0.295), "w"),                        # one grid step under the contacted-finger minimum
    (dict(l=0.125), "l"),                        # one grid step under the kit minimum
    (dict(l=10.005), "l"),                       # one grid step over the kit maximum
    (dict(device="sg13_lv_nfet"), "device"),
    (dict(ratio=[4]), "ratio"),                  # a reference with no output
    (dict(ratio=[1, 0]), "ratio"),
    (dict(ratio=[1, 2.5]), "ratio"),
    (dict(ratio="1:4"), "ratio"),
    (dict(fingers=3), "fingers"),                # a unit must end on a source column
    (dict(fingers=0), "fingers"),
    (dict(ratio=[1, 1, 2], fingers=2), "fingers"),  # two odd groups need halves of an even count
    (dict(ratio=[1, 1, 2], fingers=6), "fingers"),
    (dict(ratio=[1, 48], fingers=2), "fingers"),    # 49 units and two dummies are 102 fingers, over the kit's 100
    (dict(dummies=0), "dummies"),
    (dict(diode="yes"), "diode"),
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter):
    with pytest.raises(ParameterError) as caught:
        build.build([("mirror", params(**changes))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert f"parameter {parameter}:" in str(caught.value)
    assert not (tmp_path / "gds").exists()


def test_row_at_the_kit_maximum_is_accepted(kit):
    assert len(layout(params(ratio=[2, 46]), kit)[0]) == 100


# FINGER ORDER

def mean_place(fingers, group):
    places = [i for i, owner in enumerate(fingers) if owner == group]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio, fingers", [
    ([1, 4], 2), ([1, 1, 2, 4], 4), ([2, 3], 2), ([3, 5], 4), ([1, 2, 3, 7], 4), ([4, 1], 2),
])
def test_every_group_has_its_units_and_the_row_centroid(kit, ratio, fingers):
    p = params(ratio=ratio, fingers=fingers)
    owners, _ = layout(p, kit)
    middle = (len(owners) - 1) / 2
    for group, units in enumerate(ratio):
        assert owners.count(group) == units * fingers
        assert mean_place(owners, group) == middle


def test_one_to_four_puts_the_reference_at_the_centre(kit):
    owners, columns = layout(params(), kit)
    assert owners == ["dummy"] * 2 + [1, 1, 1, 1, 0, 0, 1, 1, 1, 1] + ["dummy"] * 2
    assert columns[:3] == ["S"] * 3 and columns[-3:] == ["S"] * 3


def test_two_odd_groups_are_halved_and_mirrored(kit):
    p = params(ratio=[1, 1, 2, 4], fingers=4)
    sizes = mirror.validate(p, kit)
    assert sizes.per_occurrence == 2
    assert list(sizes.order) == list(reversed(sizes.order))


def test_each_finger_has_one_source_and_its_own_drain(kit):
    owners, columns = layout(params(ratio=[1, 1, 2, 4], fingers=4, dummies=2), kit)
    for i, owner in enumerate(owners):
        sides = {columns[i], columns[i + 1]}
        assert sides == ({"S"} if owner == rows.DUMMY else {"S", f"D{owner}"})
    assert owners[:8] == [rows.DUMMY] * 8 and owners[-8:] == [rows.DUMMY] * 8


# NETLIST AND LAYOUT

def test_diode_mirror_has_no_reference_drain_port(kit):
    p = params(ratio=[1, 1, 2], fingers=4)
    text = mirror.netlist(p, mirror.validate(p, kit)).text()
    assert text.splitlines()[0] == ".subckt mirror_t D1 D2 G S B"
    assert "XM0 G G S B sg13_lv_nmos w=4u l=0.5u ng=4" in text
    assert "XM2 D2 G S B sg13_lv_nmos w=8u l=0.5u ng=8" in text
    assert "XMDUMMY S S S B sg13_lv_nmos w=8u l=0.5u ng=8" in text


def test_mirror_without_diode_brings_the_reference_drain_out(kit):
    p = params(diode=False)
    text = mirror.netlist(p, mirror.validate(p, kit)).text()
    assert text.splitlines()[0] == ".subckt mirror_t D0 D1 G S B"
    assert "XM0 D0 G S B" in text


@pytest.mark.parametrize("diode", [True, False])
def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path, kit, diode):
    p = params(device="sg13_lv_pmos", ratio=[1, 1, 2], fingers=4, diode=diode)
    (gds, _), = build.build([("mirror", p)], tmp_path, kit)
    top, = gdstk.read_gds(str(gds)).top_level()
    metals = {kit.layer(name, "pin")[0] for name in ("Metal1", "Metal2", "Metal3")}
    labelled = {label.text for label in top.labels if label.layer in metals}
    assert labelled == set(mirror.ports(p))


def test_row_length_matches_the_drawn_row(kit):
    for p in (params(), params(ratio=[1, 1, 2, 4], fingers=4, dummies=2), params(ratio=[2, 3])):
        assert len(layout(p, kit)[0]) == mirror.row_length(p)


# LAYOUT CHECKS ON A BUILT MIRROR

def test_mirror_with_one_unit_swapped_fails_the_centroid_check(tmp_path, kit, monkeypatch):
    # The reference unit trades places with the output unit on its left
    original = mirror.symmetric_order

    def swapped(counts):
        order = original(counts)
        first = order.index(0)
        order[first], order[first - 1] = order[first - 1], order[first]
        return order

    monkeypatch.setattr(mirror, "symmetric_order", swapped)
    (gds, _), = build.build([("mirror", params(ratio=[1, 4], fingers=4))], tmp_path, kit)
    findings = centroid(gds, "mirror_t", kit, ("S", "B"))
    assert len(findings) == 1 and "centroids of D1 and G are" in findings[0]
