from dataclasses import replace
from pathlib import Path

import pytest

from porvane.amplifier import opamp, sizing
from porvane.amplifier.sizing import SizingError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases/sizing"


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
        broken = [line for line in sizing.failures(replace(base, cross_ratio=ratio), figures, amplifier)
                  if "gm_cross" in line]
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


# THE GM RULE OVER THE SAMPLES

def write_runs(folder, ratios):
    """A gm bench log for each run, printing its four ratios."""
    for run, values in ratios.items():
        (folder / run).mkdir(parents=True)
        (folder / run / "run.log").write_text("".join(f"gm_ratio = {value}\n" for value in values))


def test_gm_runs_read_in_the_bench_order(tmp_path):
    write_runs(tmp_path, {"typical": [0.91, 0.92, 0.93, 0.94]})
    found = sizing.read_gm_runs(tmp_path, ["typical"])
    assert found["typical"] == {("opamp_b1", "p"): 0.91, ("opamp_b1", "n"): 0.92, ("opamp_rest", "p"): 0.93,
                                ("opamp_rest", "n"): 0.94}


@pytest.mark.parametrize("text, message", [
    (None, "no log of the gm bench"),
    ("gm_ratio = 0.9\ngm_ratio = 0.9\ngm_ratio = 0.9\n", "3 gm ratios, not 4"),
    ("gm_ratio = 0.9\ngm_ratio = 0.9\ngm_ratio = 0.9\ngm_ratio = nan?\n", "not a number"),
])
def test_a_missing_or_garbled_gm_log_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "typical_sample_1").mkdir()
        (tmp_path / "typical_sample_1" / "run.log").write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.read_gm_runs(tmp_path, ["typical_sample_1"])


@pytest.mark.parametrize("first, second, largest, where", [
    (0.95, 0.99, 0.99, "typical_sample_2, side p"),
    (0.99, 0.95, 0.99, "typical_sample_1, side p"),
])
def test_gm_summary_finds_the_largest_in_both_orders(first, second, largest, where):
    found = {"typical_sample_1": {side: 0.9 for side in sizing.GM_SIDES},
             "typical_sample_2": {side: 0.9 for side in sizing.GM_SIDES}}
    found["typical_sample_1"][("opamp_b1", "p")] = first
    found["typical_sample_2"][("opamp_b1", "p")] = second
    summary = sizing.gm_summary(found)["opamp_b1"]
    assert (summary["largest"], summary["where"], summary["broken"]) == (largest, where, [])


@pytest.mark.parametrize("ratio, broken", [(0.9999, False), (1.0, True), (1.02, True)])
def test_a_sample_at_or_above_one_breaks_the_rule(ratio, broken):
    found = {"typical_sample_1": {side: 0.9 for side in sizing.GM_SIDES}}
    found["typical_sample_1"][("opamp_rest", "n")] = ratio
    assert bool(sizing.gm_summary(found)["opamp_rest"]["broken"]) == broken


@pytest.mark.parametrize("area, margin, fails", [(4.0, 0.08, False), (4.0, 0.0799, True)])
def test_ratio_margin_against_mismatch(choices, table, area, margin, fails):
    # 0.04 um over 2 um is a sigma of 0.02, so four sigmas need a margin of 0.08
    base = replace(choices["opamp_b1"], ratio_margin=margin, ratio_pelgrom_um=0.04, ratio_sigmas=4.0)
    amplifier = sizing.size(table, base)
    amplifier = replace(amplifier, diode=replace(amplifier.diode, w=area / amplifier.diode.l))
    figures = [sizing.predict(table, amplifier, corner) for corner in sizing.LOCKED]
    assert any("sigmas" in line for line in sizing.failures(base, figures, amplifier)) == fails
