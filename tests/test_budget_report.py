import json

import pytest

from porvane import ngspice
from porvane.amplifier import budget, cascade
from porvane.amplifier.budget import BudgetError
from budget_runs import predistorted_without_ngspice, run_without_ngspice


def result(noise=21.0, idd=8.3, im3=-43.0, margin=-0.02, ocm=(0.16, 0.17)):
    return {"design": "budget", "corner": "slow_hot", "code": 0.8,
            "fingerprint": budget.result_fingerprint(budget.read_designs(), "budget"),
            "ac": {"edge_mhz": 264.6, "ripple_db": 1.0, "att528_db": 44.0},
            "op": {"idd_ma": idd, "ocm_v": list(ocm)},
            "noise": {"vn_in_nv": noise, "parts_v2": {"biquad 1 R1": 1e-16, "biquad 1 shift": 3e-16},
                      "vn_quiet_resistors_nv": 17.0, "vn_quiet_resistors_from_shares_nv": 17.3},
            "im3": {"im3_dbc": im3, "margin_v": margin, "im3_by_output": {"x1a": -35.0}}}


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "OUT", tmp_path)
    (tmp_path / "budget").mkdir()
    return tmp_path / "budget"


def test_a_missing_result_fails(out):
    with pytest.raises(BudgetError, match="no such result"):
        budget.load_result(budget.read_designs(), "budget", "slow_hot")


def test_a_garbled_result_fails(out):
    (out / "slow_hot.json").write_text('{"ac": ')
    with pytest.raises(BudgetError, match="slow_hot.json"):
        budget.load_result(budget.read_designs(), "budget", "slow_hot")


@pytest.mark.parametrize("section", ["ac", "op", "noise", "im3"])
def test_a_result_without_a_section_fails(out, section):
    figures = result()
    del figures[section]
    (out / "slow_hot.json").write_text(json.dumps(figures))
    with pytest.raises(BudgetError, match=f"no {section} section"):
        budget.load_result(budget.read_designs(), "budget", "slow_hot")


@pytest.mark.parametrize("noise, idd, im3, signs", [
    (24.99, 11.99, -40.01, (1, 1, 1)),
    (25.01, 12.01, -39.99, (-1, -1, -1)),
])
def test_margins_change_sign_at_each_limit(out, monkeypatch, noise, idd, im3, signs):
    monkeypatch.setattr(budget, "decoder_leakage", lambda corner: 0.0)
    for corner in ("slow_hot", "typical"):
        (out / f"{corner}.json").write_text(json.dumps(result(noise, idd, im3)))
    text = budget.targets(budget.read_designs(), "budget", {})
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    margins = [float(values[key]) for key in ("noise_margin_nv", "supply_margin_ma", "im3_margin_db")]
    assert [1 if m > 0 else -1 for m in margins] == list(signs)


LIMITS = """
[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 30

[[spec]]
name = "supply_current"
figure = "ac.idd_ma"
max = 10

[[spec]]
name = "im3"
figure = "im3.im3_dbc"
max = -50
"""


def margins(text):
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    return [float(values[key]) for key in ("noise_margin_nv", "supply_margin_ma", "im3_margin_db")]


def test_margins_are_read_against_the_limits_file(out, tmp_path, monkeypatch):
    limits = tmp_path / "lpf.limits.toml"
    limits.write_text(LIMITS)
    monkeypatch.setattr(budget, "LIMITS", limits)
    monkeypatch.setattr(budget, "decoder_leakage", lambda corner: 0.0)
    for corner in ("slow_hot", "typical"):
        (out / f"{corner}.json").write_text(json.dumps(result(21.0, 8.3, -43.0)))
    assert margins(budget.targets(budget.read_designs(), "budget", {})) == pytest.approx([9.0, 1.7, -7.0])


@pytest.mark.parametrize("old, new, message", [
    ('name = "im3"', 'name = "im3_typo"', "no row im3"),
    ("max = 10", "min = 10", "row supply_current has no max"),
    ("max = 30", 'max = "30"', "row noise has no max"),
    ("max = -50", "max = -50\n[x", "lpf.limits.toml: "),
])
def test_garbled_limits_fail(tmp_path, monkeypatch, old, new, message):
    limits = tmp_path / "lpf.limits.toml"
    limits.write_text(LIMITS.replace(old, new))
    monkeypatch.setattr(budget, "LIMITS", limits)
    with pytest.raises(BudgetError, match=message):
        budget.limits()


def test_missing_limits_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "LIMITS", tmp_path / "lpf.limits.toml")
    with pytest.raises(BudgetError, match="lpf.limits.toml: no such file"):
        budget.limits()


def test_limits_file_of_the_project_holds_every_row():
    assert set(budget.limits()) == set(budget.LIMIT_ROWS)


@pytest.mark.parametrize("ocm, least", [((0.16, 0.17), 0.16), ((0.17, 0.16), 0.16)])
def test_targets_take_the_lower_biquad_1_common_mode(out, monkeypatch, ocm, least):
    monkeypatch.setattr(budget, "decoder_leakage", lambda corner: 0.0)
    for corner in ("slow_hot", "typical"):
        (out / f"{corner}.json").write_text(json.dumps(result(ocm=ocm)))
    text = budget.targets(budget.read_designs(), "budget", {})
    assert f"vocm_v = {least:.4f}" in text


@pytest.mark.parametrize("leaks", [[1e-9 * (code + 1) for code in range(8)], [1e-9 * (8 - code) for code in range(8)]])
def test_decoder_leakage_is_the_largest_code(leaks):
    assert budget.largest_leak({f"leak{code}": [leak] for code, leak in enumerate(leaks)}) == pytest.approx(8e-3)


def test_decoder_leakage_without_a_code_fails():
    with pytest.raises(ngspice.SimulationError, match="no figure for code 5"):
        budget.largest_leak({f"leak{code}": [1e-9] for code in range(8) if code != 5})


def test_decoder_leakage_is_small_and_positive(tmp_path):
    leak = budget.decoder_leakage("typical", tmp_path)
    assert 0 < leak < 1.0


@pytest.mark.parametrize("name, groups, message", [
    ("narrow_follower", {}, "changes its op-amps"),
    ("budget", {"biquad1": "nokit_opamp"}, "uses no op-amp nokit_opamp"),
])
def test_targets_refuse_op_amps_that_the_design_does_not_use_as_given(name, groups, message):
    with pytest.raises(BudgetError, match=message):
        budget.targets(budget.read_designs(), name, groups)


def test_designs_table_names_each_design_s_changes():
    data = budget.read_designs()
    assert budget.changes_text(budget.design(data, "budget")["changes"]) == "none"
    assert budget.changes_text(budget.design(data, "plain")["changes"]) == (
        "all: load_bulk vdd, follower_bulk vss, sink 5/0.5 um, 1 finger; b1: follower 80/0.13 um, 40 fingers")


# NOISE SPLIT BY SOURCE

@pytest.mark.parametrize("quiet_nv", [10.19, 9.81])
def test_quiet_run_within_2_percent_of_the_shares_passes(quiet_nv):
    budget.check_split(quiet_nv, 10.0)


@pytest.mark.parametrize("shares_nv", [10.21, 9.79])
def test_quiet_run_past_2_percent_of_the_shares_fails(shares_nv):
    with pytest.raises(ngspice.SimulationError, match="more than 2 % apart"):
        budget.check_split(10.0, shares_nv)


@pytest.mark.parametrize("quiet_nv, passes", [(10.19, True), (10.21, False)])
def test_run_compares_the_quiet_run_with_the_shares(tmp_path, monkeypatch, quiet_nv, passes):
    # Shares of 1e-16 V^2/Hz outside the filter's resistors are 10 nV/sqrt(Hz)
    monkeypatch.setattr(budget, "OUT", tmp_path)
    data = budget.read_designs()
    predistorted_without_ngspice(monkeypatch, data, "budget")
    shares = {"rb1r1p": 3e-16, "n.x1a.xmpairp.nsg13_lv_nmos": 0.6e-16, "n.xbias.xmn1.nsg13_lv_nmos": 0.4e-16}
    monkeypatch.setattr(cascade, "noise", lambda lowpass, *args: {
        "vn_in_nv": quiet_nv if lowpass.quiet_resistors else 20.0, "shares": shares})
    if passes:
        noise = run_without_ngspice(monkeypatch, data, "budget", ["noise"])["noise"]
        assert noise["vn_quiet_resistors_from_shares_nv"] == pytest.approx(10.0)
    else:
        with pytest.raises(ngspice.SimulationError, match="more than 2 % apart"):
            run_without_ngspice(monkeypatch, data, "budget", ["noise"])
        assert not (tmp_path / "budget/typical.json").exists()
