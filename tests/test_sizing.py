from dataclasses import replace
from pathlib import Path

import pytest

from porvane.amplifier import gmid, opamp, sizing
from porvane.amplifier.sizing import SizingError

ROOT = Path(__file__).parents[1]
TABLE = ROOT / "build/gmid/gmid.csv"
CASES = Path(__file__).parent / "cases/sizing"


@pytest.fixture(scope="module")
def table(kit):
    if not gmid.is_current(TABLE, kit):
        TABLE.parent.mkdir(parents=True, exist_ok=True)
        gmid.build(TABLE, kit)
    return gmid.load(TABLE, kit)


@pytest.fixture(scope="module")
def choices():
    return sizing.read_choices(ROOT / sizing.CHOICES, ROOT / sizing.TARGETS)


# TARGETS PAST THE TABLE

@pytest.mark.parametrize("device", ["pair", "loads", "follower", "shifter"])
def test_gm_id_past_the_table_fails_naming_the_device(table, choices, device):
    # Just past the table's largest gm/ID at that length, over every drain and bulk bias
    base = choices["opamp_b1"]
    own = getattr(base, device)
    kind = sizing.PMOS if device in ("loads", "shifter") else sizing.NMOS
    largest = max(row["gm_id"] for vds in table.grid(kind, base.design_corner, "vds_v")
                  for vsb in table.grid(kind, base.design_corner, "vsb_v")
                  for row in table.curve(kind, base.design_corner, own.l, vds, vsb))
    with pytest.raises(SizingError, match=rf"opamp_b1 {device}: gm/ID of {largest * 1.01:g} 1/V"):
        sizing.size(table, replace(base, **{device: replace(own, gm_id=largest * 1.01)}))


def test_gm_id_at_the_table_sizes(table, choices):
    base = choices["opamp_b1"]
    largest = max(row["gm_id"] for row in table.curve(sizing.NMOS, base.design_corner, base.pair.l, 0.4))
    assert sizing.size(table, replace(base, pair=replace(base.pair, gm_id=largest * 0.99))).pair.w > 0


def test_a_drain_voltage_past_the_table_fails_naming_the_device(table):
    amplifier = opamp.read(ROOT / opamp.PARAMETERS)["opamp_b1"]
    with pytest.raises(SizingError, match="follower at slow_hot: vds_v=1.35 is outside the table"):
        sizing.predict(table, amplifier, "slow_hot", vdd=1.6)


# THE GM RULE

@pytest.mark.parametrize("ratios, broken", [
    ([("typical", 0.91), ("slow_hot", 0.92)], ["slow_hot"]),
    ([("typical", 0.92), ("slow_hot", 0.91)], ["typical"]),
    ([("typical", 1.02), ("slow_hot", 0.5)], ["typical"]),
    ([("typical", 0.91), ("slow_hot", 0.91)], []),
])
def test_gm_rule_in_both_orders(ratios, broken):
    assert [where for where, _ in sizing.gm_rule(ratios, 0.09)] == broken


def test_a_cross_pair_stronger_than_the_diode_fails_and_a_weaker_passes(table, choices):
    base = choices["opamp_b1"]
    for ratio, fails in ((1.05, True), (0.91, False)):
        amplifier = sizing.size(table, replace(base, cross_ratio=ratio))
        figures = [sizing.predict(table, amplifier, corner) for corner in sizing.LOCKED]
        broken = [line for line in sizing.failures(replace(base, cross_ratio=ratio), figures) if "gm_cross" in line]
        assert bool(broken) == fails
        assert all(f["gm_ratio"] == pytest.approx(amplifier.cross.w / amplifier.diode.w, rel=1e-6) for f in figures)


# RANKING

@pytest.mark.parametrize("found, first", [
    ([(1.40, 14.0, "a"), (1.38, 15.0, "b"), (1.20, 16.0, "c")], "b"),
    ([(1.38, 15.0, "b"), (1.40, 14.0, "a"), (1.20, 16.0, "c")], "b"),
    ([(1.40, 14.0, "a"), (1.35, 15.0, "b")], "a"),
    ([(1.35, 15.0, "b"), (1.40, 14.0, "a")], "a"),
])
def test_rank_takes_gain_only_within_the_tolerance(found, first):
    assert sizing.rank(found, 0.03)[0][2] == first


# GARBLED CHOICES

@pytest.mark.parametrize("name, message", [
    ("missing_set.toml", "the sets must be opamp_b1, opamp_rest"),
    ("unknown_key.toml", "opamp_b1: unknown key speed"),
    ("device_keys.toml", "opamp_b1: pair must give exactly finger_w, gm_id, l"),
    ("no_group.toml", "has no group biquad9"),
    ("garbled.toml", "garbled.toml"),
])
def test_garbled_choices_fail(name, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_choices(CASES / name, ROOT / sizing.TARGETS)


def test_missing_choices_fail(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        sizing.read_choices(tmp_path / "none.toml", ROOT / sizing.TARGETS)


# THE WRITTEN FILE

def test_written_sets_read_back(tmp_path, table, choices):
    chosen = {name: (choice, sizing.size(table, choice)) for name, choice in choices.items()}
    path = tmp_path / "opamp.toml"
    sizing.write(path, chosen)
    assert path.read_text().splitlines()[0] == sizing.NOTE
    assert opamp.read(path) == {name: amplifier for name, (_, amplifier) in chosen.items()}


# PREDICTION AGAINST THE SCHEMATIC

@pytest.mark.parametrize("name", opamp.SETS)
def test_prediction_holds_at_the_worst_corner(table, tmp_path, name):
    # slow_hot has the least GBW and V_ocm of the locked corners
    amplifier = opamp.read(ROOT / opamp.PARAMETERS)[name]
    rows = sizing.compare(sizing.predict(table, amplifier, "slow_hot"),
                          sizing.simulate(amplifier, "slow_hot", tmp_path))
    assert [row[0] for row in rows if not row[3]] == []


@pytest.mark.parametrize("field, predicted, simulated, holds", [
    ("GBW", 1.15, 1.0, True), ("GBW", 1.151, 1.0, False), ("GBW", 0.85, 1.0, True), ("GBW", 0.849, 1.0, False),
    ("V_ocm", 0.250, 0.230, True), ("V_ocm", 0.2301, 0.2502, False),
])
def test_compare_bounds(field, predicted, simulated, holds):
    gm = {name: 1.0 for name in sizing.SIMULATED}
    key = {"GBW": "gbw_ghz", "V_ocm": "vocm_v"}[field]
    base = {"gm_ms": gm, "gbw_ghz": 1.0, "vocm_v": 0.25}
    rows = sizing.compare(base | {key: predicted}, base | {key: simulated})
    assert next(row[3] for row in rows if row[0] == field) == holds


@pytest.mark.parametrize("ratio, holds", [(1.10, True), (1.1001, False), (0.90, True), (0.8999, False)])
def test_compare_holds_gm_within_ten_percent(ratio, holds):
    gm = {name: 1.0 for name in sizing.SIMULATED}
    predicted = {"gm_ms": gm | {"pair": ratio}, "gbw_ghz": 1.0, "vocm_v": 0.25}
    simulated = {"gm_ms": gm, "gbw_ghz": 1.0, "vocm_v": 0.25}
    assert next(row[3] for row in sizing.compare(predicted, simulated) if row[0] == "gm of pair") == holds
