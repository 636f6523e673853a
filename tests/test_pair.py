import gdstk
import pytest

from porvane import build
from porvane.primitives import ParameterError, pair

GOOD = dict(name="pair_t", device="sg13_lv_nmos", w=0.5, l=0.13, fingers=4, pattern="ABBA")


def params(**changes):
    return pair.PairParams(**{**GOOD, **changes})


# PARAMETER VALIDATION

@pytest.mark.parametrize("changes, parameter", [
    (dict(w=0.295), "w"),               # one grid step under the contacted-finger minimum
    (dict(w=10.005), "w"),              # one grid step over the kit maximum
    (dict(l=0.131), "l"),               # 1 nm off the grid
    (dict(l=0.125), "l"),               # one grid step under the kit minimum
    (dict(fingers=0), "fingers"),
    (dict(fingers=6), "fingers"),       # ABBA needs an even count for each of two groups
    (dict(device="sg13_lv_nfet"), "device"),
    (dict(pattern="ABCA"), "pattern"),
    (dict(pattern="ABBB"), "pattern"),
    (dict(pattern="ABBA/BA"), "pattern"),
    (dict(dummies=0), "dummies"),
    (dict(fingers=48, dummies=3), "fingers"),  # 96 + 6 fingers in one row, over the kit's 100
    (dict(name="pair t"), "name"),
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter):
    with pytest.raises(ParameterError) as caught:
        build.build([("pair", params(**changes))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert f"parameter {parameter}:" in str(caught.value)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "spice").exists()


def test_one_bad_cell_stops_the_whole_build(tmp_path, kit):
    with pytest.raises(ParameterError):
        build.build([("pair", params()), ("pair", params(name="pair_bad", w=0.295))], tmp_path, kit)
    assert not (tmp_path / "gds").exists()


def test_repeated_name_is_refused(tmp_path, kit):
    with pytest.raises(ParameterError, match="parameter name"):
        build.build([("pair", params()), ("pair", params(device="sg13_lv_pmos"))], tmp_path, kit)


def test_values_at_the_limits_build(tmp_path, kit):
    (gds, spice), = build.build([("pair", params(w=0.30, l=0.13))], tmp_path, kit)
    assert gds.is_file() and spice.is_file()


def test_finger_count_at_the_kit_maximum_is_accepted(kit):
    assert pair.validate(params(fingers=48, dummies=2), kit).per_occurrence == 24


# FINGER ORDER

def centroid(fingers, letter):
    places = [i for i, owner in enumerate(fingers) if owner == letter]
    return sum(places) / len(places)


def test_abba_row(kit):
    p = params(fingers=4)
    (fingers, columns), = pair.finger_rows(p, pair.validate(p, kit))
    assert fingers == ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]
    assert columns == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
    assert centroid(fingers, "A") == centroid(fingers, "B")


def test_each_finger_has_one_source_and_its_own_drain(kit):
    p = params(fingers=8, dummies=2)
    for fingers, columns in pair.finger_rows(p, pair.validate(p, kit)):
        for i, owner in enumerate(fingers):
            sides = {columns[i], columns[i + 1]}
            assert sides == ({"S"} if owner == "dummy" else {"S", "D" + owner})
        assert fingers[:2] == ["dummy", "dummy"] and fingers[-2:] == ["dummy", "dummy"]


def test_two_rows_share_one_centroid(kit):
    p = params(fingers=8, pattern="ABBA/BAAB")
    rows = pair.finger_rows(p, pair.validate(p, kit))
    points = {"A": [], "B": []}
    for r, (fingers, _) in enumerate(rows):
        for i, owner in enumerate(fingers):
            if owner in points:
                points[owner].append((i, r))
    for axis in (0, 1):
        a = sum(point[axis] for point in points["A"]) / len(points["A"])
        b = sum(point[axis] for point in points["B"]) / len(points["B"])
        assert a == b
    assert [row[0][1:-1] for row in rows] == [list("AABBBBAA"), list("BBAAAABB")]


# LAYOUT

def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path, kit):
    (gds, _), = build.build([("pair", params(device="sg13_lv_pmos", pattern="ABBA/BAAB", fingers=8))], tmp_path, kit)
    library = gdstk.read_gds(str(gds))
    top, = library.top_level()
    metals = {kit.layer(name, "pin")[0] for name in ("Metal1", "Metal2", "Metal3")}
    labelled = {label.text for label in top.labels if label.layer in metals}
    assert labelled == set(pair.PORTS)


def test_row_length_matches_the_drawn_row(kit):
    for p in (params(), params(fingers=8, pattern="ABBA/BAAB", dummies=2), params(fingers=8, pattern="ABBABAAB")):
        for fingers, _ in pair.finger_rows(p, pair.validate(p, kit)):
            assert len(fingers) == pair.row_length(p)
