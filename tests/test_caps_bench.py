import re
from pathlib import Path

import pytest

from parameter_sets import bench_figures, built_netlists, parameter_sets, stand_in_netlist
from porvane import ngspice
from porvane.primitives import cap_array

DECK = Path("benches/caps.sp")
SETS = {"pn": "cap_pn_8", "t3": "cap_2x3x4", "w3": "cap_4x4x8"}
UNIT = 20e-15  # farad of one stand-in unit


@pytest.fixture(scope="module")
def arrays():
    return parameter_sets("cap_array")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, kit):
    return built_netlists(tmp_path_factory.mktemp("build"), kit, "cap_array")


def stand_ins(tmp_path, arrays, errors=None, strays=None, crossed=None):
    """Arrays of ideal capacitors, UNIT a unit times (1 + error) from each bottom plate to its top plate.

    A stray capacitor of a group, from its top plate to VSS, must not count. A crossed one joins a group's bottom plate
    to another group's top plate."""
    errors = errors or {}
    strays = strays or {}
    crossed = crossed or {}
    text = []
    for tag, name in SETS.items():
        params = arrays[name]
        text.append(f".subckt {name} {' '.join(cap_array.ports(params))}")
        for group, units in enumerate(params.groups):
            error = errors.get(tag, {}).get(group, 0)
            text.append(f"C{group} {cap_array.bottom(group)} {cap_array.top(group)} {units * UNIT * (1 + error)}")
            text.append(f"CS{group} {cap_array.top(group)} VSS {strays.get(tag, {}).get(group, 1e-18)}")
        for (group, other), farad in crossed.get(tag, {}).items():
            text.append(f"CX{group}{other} {cap_array.bottom(group)} {cap_array.top(other)} {farad}")
        text.append(f".ends {name}")
    return stand_in_netlist(tmp_path, text)


def figures(tmp_path, includes, deck=None):
    return bench_figures(deck or DECK.read_text(), tmp_path, includes, {"ratio_error_pct": 3, "unit_ff": 3, "cross_pct": 3})


# THE DECK FOLLOWS THE PARAMETERS

@pytest.mark.parametrize("tag", sorted(SETS))
def test_deck_units_are_the_groups(arrays, tag):
    match = re.search(rf"^compose units_{tag} values (.*)$", DECK.read_text(), re.M)
    assert match, f"no group units for {tag} in the deck"
    assert [int(count) for count in match.group(1).split()] == list(arrays[SETS[tag]].groups)


# STAND-INS OF KNOWN VALUE

def test_exact_stand_ins_read_no_error_and_the_unit(tmp_path, arrays):
    result = figures(tmp_path, stand_ins(tmp_path, arrays))
    assert result["ratio_error_pct"] == pytest.approx([0, 0, 0], abs=1e-6)
    assert result["unit_ff"] == pytest.approx([20, 20, 20], rel=1e-6)
    assert result["cross_pct"] == pytest.approx([0, 0, 0], abs=1e-6)


def test_capacitance_to_the_rail_does_not_count(tmp_path, arrays):
    strays = {tag: {0: 50e-15, 1: 5e-15} for tag in SETS}
    result = figures(tmp_path, stand_ins(tmp_path, arrays, strays=strays))
    assert result["ratio_error_pct"] == pytest.approx([0, 0, 0], abs=1e-6)
    assert result["cross_pct"] == pytest.approx([0, 0, 0], abs=1e-6)


def test_known_group_error_reads_its_error(tmp_path, arrays):
    result = figures(tmp_path, stand_ins(tmp_path, arrays, errors={"pn": {1: 0.005}, "t3": {2: -0.002}, "w3": {1: 0.0101}}))
    assert result["ratio_error_pct"] == pytest.approx([0.5, 0.2, 1.01], abs=1e-5)


def test_first_group_error_moves_every_ratio(tmp_path, arrays):
    # every other group reads 1 / 1.01 - 1 of its design ratio
    result = figures(tmp_path, stand_ins(tmp_path, arrays, errors={"t3": {0: 0.01}}))
    assert result["ratio_error_pct"][1] == pytest.approx(100 * (1 - 1 / 1.01), abs=1e-5)
    assert result["unit_ff"][1] == pytest.approx(20.2, rel=1e-6)


@pytest.mark.parametrize("errors", [
    {1: 0.03, 2: 0.01},               # the worst first
    {1: 0.01, 2: 0.03},               # the worst last
])
def test_worst_group_is_read_wherever_it_is(tmp_path, arrays, errors):
    result = figures(tmp_path, stand_ins(tmp_path, arrays, errors={"t3": errors, "w3": errors}))
    assert result["ratio_error_pct"][1:] == pytest.approx([3.0, 3.0], abs=1e-5)


@pytest.mark.parametrize("errors", [
    {1: 0.02, 2: -0.03},              # negative error larger than the positive one
    {1: -0.03, 2: 0.02},
])
def test_negative_error_counts_by_its_magnitude(tmp_path, arrays, errors):
    assert figures(tmp_path, stand_ins(tmp_path, arrays, errors={"w3": errors}))["ratio_error_pct"][2] == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("crossed", [
    {(0, 1): 1e-15, (2, 0): 1e-15},   # 2.5 % of group A's 40 fF, then 1.25 % of group C's 80 fF
    {(2, 0): 1e-15, (0, 1): 1e-15},
    {(2, 0): 2e-15, (2, 1): 1e-15, (0, 2): 1e-15},  # C's two couplings add up to 3.75 %
])
def test_coupling_to_another_group_reads_the_largest_share(tmp_path, arrays, crossed):
    expected = max(sum(farad for (group, _), farad in crossed.items() if group == bottom) / (units * UNIT) * 100
                   for bottom, units in enumerate(arrays["cap_2x3x4"].groups))
    result = figures(tmp_path, stand_ins(tmp_path, arrays, crossed={"t3": crossed}))
    assert result["cross_pct"][1] == pytest.approx(expected, abs=1e-5)
    assert result["ratio_error_pct"][1] == pytest.approx(0, abs=1e-6)


def test_coupling_of_the_pair_reads_in_both_senses(tmp_path, arrays):
    result = figures(tmp_path, stand_ins(tmp_path, arrays, crossed={"pn": {(1, 0): 3.2e-15}}))
    assert result["cross_pct"][0] == pytest.approx(2.0, abs=1e-5)
    result = figures(tmp_path, stand_ins(tmp_path, arrays, crossed={"pn": {(0, 1): 1.6e-15}}))
    assert result["cross_pct"][0] == pytest.approx(1.0, abs=1e-5)


def test_missing_array_fails(tmp_path, netlists):
    deck = DECK.read_text().replace("cap_4x4x8\n", "cap_nokit\n", 1)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path, includes=netlists)


# THE KIT'S CAPACITOR

def test_unit_matches_the_kit_area_capacitance(tmp_path, netlists, arrays, kit):
    # Hand calculation: the kit's 1.5 fF/um2 times the unit's area; the model's edge term adds about 2 % at these sizes
    # The kit writes F/m2 with a SPICE suffix (1.5m), and 1 F/m2 is 1000 fF/um2
    raw = kit.rules["cmim_caspec"]
    assert raw.endswith("m")
    per_area = float(raw[:-1]) * 1e-3 * 1e3
    assert per_area == pytest.approx(1.5)
    expected = [per_area * arrays[name].w * arrays[name].l for name in SETS.values()]
    assert expected == pytest.approx([37.5, 24.0, 27.0])
    result = figures(tmp_path, netlists)
    assert result["ratio_error_pct"] == pytest.approx([0, 0, 0], abs=1e-6)
    assert result["unit_ff"] == pytest.approx(expected, rel=0.04)
