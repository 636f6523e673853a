import re
from pathlib import Path

import pytest

from parameter_sets import bench_figures, built_netlists, parameter_sets, stand_in_netlist
from porvane import ngspice
from porvane.primitives import resistor_array

DECK = Path("benches/resistors.sp")
SETS = {"r3": "res_r3_8leg", "r4": "res_r4_8leg"}
UNIT = 100.0  # ohm of one stand-in unit


@pytest.fixture(scope="module")
def arrays():
    return parameter_sets("resistor_array")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, kit):
    return built_netlists(tmp_path_factory.mktemp("build"), kit, "resistor_array")


def stand_ins(tmp_path, arrays, errors=None, switches=None, fixed=1650.0):
    """Arrays of ideal resistors, UNIT ohm a unit times (1 + error), and switches that conduct 1 / ohm times their gate over 1.2 V."""
    errors = errors or {}
    switches = switches or {}
    text = [".subckt res_fixed_5 A B VSS", f"R0 A B {fixed}", ".ends res_fixed_5"]
    for tag, name in SETS.items():
        units = resistor_array.leg_units(arrays[name])
        legs = range(len(units))
        ports = ["A", "B", *(f"T{k}" for k in legs), *(f"G{k}" for k in legs), "VSS"]
        text.append(f".subckt {name} {' '.join(ports)}")
        for k, count in enumerate(units):
            error = errors.get(tag, {}).get(k, 0)
            ohm = switches.get(tag, [50.0] * len(units))[k]
            text.append(f"R{k} A T{k} {count * UNIT * (1 + error)}")
            text.append(f"B{k} T{k} B I = V(T{k}, B) * V(G{k}) / ({ohm} * 1.2)")
        text.append(f".ends {name}")
    return stand_in_netlist(tmp_path, text)


def figures(tmp_path, includes, deck=None):
    return bench_figures(deck or DECK.read_text(), tmp_path, includes, {"ratio_error_pct": 2, "switch_ohm": 2, "leg_ohm": 3})


# THE DECK FOLLOWS THE PARAMETERS

@pytest.mark.parametrize("tag", sorted(SETS))
def test_deck_units_are_the_design_series(arrays, tag):
    match = re.search(rf"^compose units_{tag} values (.*)$", DECK.read_text(), re.M)
    assert match, f"no design series for {tag} in the deck"
    assert tuple(int(count) for count in match.group(1).split()) == resistor_array.leg_units(arrays[SETS[tag]])


# STAND-INS OF KNOWN VALUE

def test_exact_stand_ins_read_no_error(tmp_path, arrays):
    result = figures(tmp_path, stand_ins(tmp_path, arrays))
    assert result["ratio_error_pct"] == pytest.approx([0, 0], abs=1e-6)
    assert result["leg_ohm"] == pytest.approx([1650, 20 * UNIT, 28 * UNIT], rel=1e-6)
    assert result["switch_ohm"] == pytest.approx([50, 50], rel=1e-4)


def test_known_leg_error_reads_its_error(tmp_path, arrays):
    result = figures(tmp_path, stand_ins(tmp_path, arrays, errors={"r3": {3: 0.005}, "r4": {6: -0.002}}))
    assert result["ratio_error_pct"] == pytest.approx([0.5, 0.2], abs=1e-5)


def test_first_leg_error_moves_every_ratio(tmp_path, arrays):
    # every other leg reads 1 / 1.01 - 1 of its design ratio
    result = figures(tmp_path, stand_ins(tmp_path, arrays, errors={"r3": {0: 0.01}}))
    assert result["ratio_error_pct"][0] == pytest.approx(100 * (1 - 1 / 1.01), abs=1e-5)


@pytest.mark.parametrize("errors", [
    {1: 0.03, 4: 0.01, 7: 0.005},     # the worst first
    {1: 0.005, 4: 0.01, 7: 0.03},     # the worst last
    {1: 0.01, 4: 0.03, 7: 0.005},     # the worst in the middle
])
def test_worst_leg_is_read_wherever_it_is(tmp_path, arrays, errors):
    assert figures(tmp_path, stand_ins(tmp_path, arrays, errors={"r4": errors}))["ratio_error_pct"][1] == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("errors", [
    {2: 0.02, 5: -0.03},              # negative error larger than the positive one
    {2: -0.03, 5: 0.02},
])
def test_negative_error_counts_by_its_magnitude(tmp_path, arrays, errors):
    assert figures(tmp_path, stand_ins(tmp_path, arrays, errors={"r3": errors}))["ratio_error_pct"][0] == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("ohms", [
    [90, 80, 70, 60, 50, 40, 30, 20],
    [20, 30, 40, 50, 60, 70, 80, 90],
    [20, 30, 40, 90, 60, 70, 80, 50],
])
def test_largest_switch_is_read_wherever_it_is(tmp_path, arrays, ohms):
    result = figures(tmp_path, stand_ins(tmp_path, arrays, switches={"r3": ohms, "r4": [ohm / 2 for ohm in ohms]}))
    assert result["switch_ohm"] == pytest.approx([90, 45], rel=1e-4)


def test_missing_array_fails(tmp_path, netlists):
    deck = DECK.read_text().replace("res_r4_8leg\n", "res_nokit\n", 1)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path, includes=netlists)


# THE KIT'S RESISTOR

def test_leg_resistance_matches_the_sheet_resistance(tmp_path, netlists, arrays, kit):
    # Hand calculation: squares times the kit's sheet resistance, and each unit's two heads at the kit's end resistance
    sheet = kit.rule("rppdG2_rspec")
    ends = kit.rule("rppd_rzspec") * 1e6  # ohm um
    expected = []
    for name in ("res_fixed_5", "res_r3_8leg", "res_r4_8leg"):
        params = arrays[name]
        unit = sheet * params.l / params.w + 2 * ends / params.w
        expected.append(resistor_array.leg_units(params)[0] * unit)
    result = figures(tmp_path, netlists)
    assert expected == pytest.approx([1650, 2000, 2800])
    assert result["leg_ohm"] == pytest.approx(expected, rel=0.05)


def test_fast_solver_agrees_with_the_default_one(tmp_path, netlists):
    fast = figures(tmp_path / "klu", netlists)
    default = figures(tmp_path / "sparse", netlists, DECK.read_text().replace(".option klu\n", "", 1))
    for name in ("ratio_error_pct", "switch_ohm", "leg_ohm"):
        assert fast[name] == pytest.approx(default[name], rel=1e-6, abs=1e-9)
