import gdstk
import klayout.db as kdb
import pytest

from porvane import build
from porvane.checks import read_cell, region
from porvane.checks.centroid import centroid
from porvane.checks.dummies_tied import dummies_tied
from porvane.checks.fingers import read_fingers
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
    (dict(l=10.005), "l"),              # one grid step over the kit maximum
    (dict(fingers=0), "fingers"),
    (dict(fingers=6), "fingers"),       # ABBA needs an even count for each of two groups
    (dict(device="sg13_lv_nfet"), "device"),
    (dict(pattern="ABCA"), "pattern"),
    (dict(pattern="ABBB"), "pattern"),
    (dict(pattern="ABBA/BA"), "pattern"),
    (dict(dummies=0), "dummies"),
    (dict(fingers=48, dummies=3), "fingers"),  # 96 + 6 fingers in one row, over the kit's 100
    (dict(name="pair t"), "name"),
    (dict(sources="separate"), "sources"),
    (dict(device="sg13_lv_pmos", wells="split"), "wells"),  # split wells with a common source
    (dict(sources="split", wells="split"), "wells"),        # NMOS has no split wells yet
    (dict(device="sg13_lv_pmos", sources="split", wells="own"), "wells"),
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

def mean_place(fingers, letter):
    places = [i for i, owner in enumerate(fingers) if owner == letter]
    return sum(places) / len(places)


def test_abba_row(kit):
    p = params(fingers=4)
    [(fingers, columns)], = pair.finger_rows(p, pair.validate(p, kit))
    assert fingers == ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]
    assert columns == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
    assert mean_place(fingers, "A") == mean_place(fingers, "B")


def test_each_finger_has_one_source_and_its_own_drain(kit):
    p = params(fingers=8, dummies=2)
    for [(fingers, columns)] in pair.finger_rows(p, pair.validate(p, kit)):
        for i, owner in enumerate(fingers):
            sides = {columns[i], columns[i + 1]}
            assert sides == ({"S"} if owner == "dummy" else {"S", "D" + owner})
        assert fingers[:2] == ["dummy", "dummy"] and fingers[-2:] == ["dummy", "dummy"]


def test_two_rows_share_one_centroid(kit):
    p = params(fingers=8, pattern="ABBA/BAAB")
    rows = pair.finger_rows(p, pair.validate(p, kit))
    points = {"A": [], "B": []}
    for r, [(fingers, _)] in enumerate(rows):
        for i, owner in enumerate(fingers):
            if owner in points:
                points[owner].append((i, r))
    for axis in (0, 1):
        a = sum(point[axis] for point in points["A"]) / len(points["A"])
        b = sum(point[axis] for point in points["B"]) / len(points["B"])
        assert a == b
    assert [row[0][0][1:-1] for row in rows] == [list("AABBBBAA"), list("BBAAAABB")]


def test_split_sources_give_each_run_an_island_with_its_own_source(kit):
    p = params(fingers=4, sources="split")
    islands, = pair.finger_rows(p, pair.validate(p, kit))
    assert islands == [
        (["dummy", "A", "A", "dummy"], ["SA", "SA", "DA", "SA", "SA"]),
        (["dummy", "B", "B", "B", "B", "dummy"], ["SB", "SB", "DB", "SB", "DB", "SB", "SB"]),
        (["dummy", "A", "A", "dummy"], ["SA", "SA", "DA", "SA", "SA"]),
    ]


# LAYOUT

SPLIT = dict(sources="split", device="sg13_lv_pmos")
BUILT = {
    "pair_t": params(device="sg13_lv_pmos", pattern="ABBA/BAAB", fingers=8),
    "pair_t_split": params(name="pair_t_split", sources="split"),
    "pair_t_wells": params(name="pair_t_wells", wells="split", **SPLIT),
    "pair_t_wells_2row": params(name="pair_t_wells_2row", wells="split", pattern="ABBA/BAAB", fingers=8, **SPLIT),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("pairs")
    build.build([("pair", p) for p in BUILT.values()], out, kit)
    return out / "gds"


def holders(path, name, kit, layer):
    """The gate nets of the fingers inside each polygon of a layer that holds any."""
    layout, cell = read_cell(path, name)
    fingers = read_fingers(path, name, kit).fingers
    scale = layout.dbu * 1000
    found = []
    for polygon in region(layout, cell, kit, layer).each():
        gates = {finger.gate for finger in fingers
                 if polygon.inside(kdb.Point(round(finger.centre[0] / scale), round(finger.centre[1] / scale)))}
        if gates:
            found.append(sorted(gates))
    return sorted(found)


@pytest.mark.parametrize("name", BUILT)
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, kit, name):
    library = gdstk.read_gds(str(built / f"{name}.gds"))
    top, = library.top_level()
    metals = {kit.layer(metal, "pin")[0] for metal in ("Metal1", "Metal2", "Metal3")}
    labelled = {label.text for label in top.labels if label.layer in metals}
    assert labelled == set(pair.ports(BUILT[name]))


def test_split_sources_share_no_diffusion_between_a_and_b(built, kit):
    assert holders(built / "pair_t_split.gds", "pair_t_split", kit, "Activ") == [["GA", "SA"], ["GA", "SA"], ["GB", "SB"]]


def test_split_wells_hold_a_and_b_in_different_nwells(built, kit):
    assert holders(built / "pair_t_wells.gds", "pair_t_wells", kit, "NWell") == [["GA", "SA"], ["GA", "SA"], ["GB", "SB"]]


def test_two_rows_of_split_wells_are_tied_and_centred(built, kit):
    p = BUILT["pair_t_wells_2row"]
    path = built / f"{p.name}.gds"
    assert len(holders(path, p.name, kit, "NWell")) == 6
    assert dummies_tied(path, p.name, kit, pair.rails(p)) == []
    assert centroid(path, p.name, kit, pair.rails(p)) == []


def test_netlist_puts_each_dummy_on_its_own_source_and_well(kit):
    p = params(wells="split", **SPLIT)
    assert pair.netlist(p, pair.validate(p, kit)).text().splitlines() == [
        ".subckt pair_t DA DB GA GB SA SB BA BB",
        "XMA DA GA SA BA sg13_lv_pmos w=2u l=0.13u ng=4",
        "XMB DB GB SB BB sg13_lv_pmos w=2u l=0.13u ng=4",
        "XMDUMMYA SA SA SA BA sg13_lv_pmos w=2u l=0.13u ng=4",
        "XMDUMMYB SB SB SB BB sg13_lv_pmos w=1u l=0.13u ng=2",
        ".ends pair_t",
    ]



# COMMON CENTROID OF THE PATTERN

@pytest.mark.parametrize("device, fingers", [("sg13_lv_nmos", 2), ("sg13_lv_pmos", 6)])
def test_one_row_of_a_left_of_b_is_refused(tmp_path, kit, device, fingers):
    with pytest.raises(ParameterError) as caught:
        build.build([("pair", params(device=device, fingers=fingers, pattern="AB"))], tmp_path, kit)
    assert caught.value.parameter == "pattern"
    assert "A's centroid lies at letter 0 of row 0 (counted from 0), B's at letter 1 of row 0" in caught.value.message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("pattern, sources", [
    ("AB/AB", "common"),                # apart along the rows
    ("AA/BB", "common"),                # apart across them
    ("BA/AB/AB/BA/BA", "common"),       # one row too many
    ("ABAB/ABAB/BBAA", "split"),        # centred by letters, but the third row has fewer diffusion breaks
])
def test_pattern_without_a_common_centroid_is_refused(tmp_path, kit, pattern, sources):
    fingers = 2 * pattern.count("A")
    with pytest.raises(ParameterError) as caught:
        build.build([("pair", params(fingers=fingers, pattern=pattern, sources=sources))], tmp_path, kit)
    assert caught.value.parameter == "pattern"
    assert list(tmp_path.iterdir()) == []


CENTRED = [(pattern, sources) for pattern in ("AB/BA", "ABBA", "ABBA/BAAB", "ABBABAAB") for sources in ("common", "split")]


def centroid_findings(out, kit, cells):
    build.build([("pair", p) for p in cells], out, kit)
    return {p.name: centroid(out / "gds" / f"{p.name}.gds", p.name, kit, pair.rails(p)) for p in cells}


def test_centred_patterns_are_built_and_pass_the_centroid_check(tmp_path, kit):
    cells = [params(name=f"pair_t{index}", fingers=2 * pattern.count("A"), pattern=pattern, sources=sources)
             for index, (pattern, sources) in enumerate(CENTRED + [("ABAB/ABAB/BBAA", "common")])]
    assert centroid_findings(tmp_path, kit, cells) == {p.name: [] for p in cells}


def test_refused_patterns_drawn_anyway_fail_the_centroid_check(tmp_path, kit, monkeypatch):
    """The refusal reads the pattern alone; the same sets drawn without it fail the check on the layout."""
    monkeypatch.setattr(pair, "pattern_centroids", lambda p: {"A": (0, 0, 0), "B": (0, 0, 0)})
    cells = [params(name="pair_n2", fingers=2, pattern="AB"),
             params(name="pair_p6", device="sg13_lv_pmos", fingers=6, pattern="AB"),
             params(name="pair_split", fingers=12, pattern="ABAB/ABAB/BBAA", sources="split")]
    findings = centroid_findings(tmp_path, kit, cells)
    assert findings["pair_n2"] == ["pair_n2: centroids of DA and DB are 1020 nm apart, over 5 nm"]
    assert findings["pair_p6"] == ["pair_p6: centroids of DA and DB are 3060 nm apart, over 5 nm"]
    assert len(findings["pair_split"]) == 1
