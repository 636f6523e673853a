import json
from pathlib import Path

import pytest

from porvane.amplifier import bias, budget, cascade

ROOT = Path(__file__).parents[1]
PARAMETERS = ROOT / "cells/bias.toml"


def edited(tmp_path, old, new):
    text = PARAMETERS.read_text()
    assert old in text
    path = tmp_path / "bias.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# WELL OF AN OPTION

def test_an_option_with_its_own_well_replaces_the_files():
    plain = bias.read(PARAMETERS, "vt_rppd")
    deep = bias.read(PARAMETERS, "vt_rppd_deep_well")
    assert plain.option.resistor == deep.option.resistor
    assert deep.well.diode != plain.well.diode and deep.well.sink.w == 2 * plain.well.sink.w
    assert f"XMwd WELL WELL VDD VDD sg13_lv_pmos {deep.well.diode.spice()}" in deep.subckt("b", 2)


def test_a_garbled_well_of_an_option_is_named(tmp_path):
    path = edited(tmp_path, "well = {diode = [8.0, 1.0, 2]", "well = {diode = [8.0, 1.0]")
    with pytest.raises(bias.BiasError, match=r"bias.toml: option.vt_rppd_deep_well.well.diode must be"):
        bias.read(path, "vt_rppd_deep_well")


def test_a_well_of_an_option_without_its_sink_is_named(tmp_path):
    path = edited(tmp_path, ", sink = [4.0, 0.5, 1]}", "}")
    with pytest.raises(bias.BiasError, match=r"option.vt_rppd_deep_well.well: no sink"):
        bias.read(path, "vt_rppd_deep_well")


# CASES

def test_filter_cases_weigh_the_deep_well_and_run_noise_where_asked():
    data = budget.read_designs([ROOT / name for name in bias.DESIGNS])
    cases = bias.filter_cases(data, "vt_rppd")
    deep = [corner for name, corner, _ in cases if name.endswith("_deep_well")]
    assert deep == list(bias.DEEP_WELL_CORNERS)
    noisy = sorted((name, corner) for name, corner, analyses in cases if "noise" in analyses)
    assert noisy == sorted((name, corner) for name in ("budget", "bias_vt_rppd") for corner in bias.NOISE_CORNERS)
    every = {corner for name, corner, _ in cases if name == "bias_cgm_rsil"}
    assert every == set(cascade.CORNERS)


def test_every_option_feeds_the_budgets_filter():
    data = budget.read_designs([ROOT / name for name in bias.DESIGNS])
    designs = {name.removeprefix("bias_") for name in data["design"] if name.startswith("bias_")}
    assert designs == set(bias.option_names(PARAMETERS))
    for name in designs:
        assert budget.design(data, f"bias_{name}")["passives"] == "budget"


def test_the_filter_takes_the_wells_from_the_bias_block():
    data = budget.read_designs([ROOT / name for name in bias.DESIGNS])
    body, _ = cascade.netlist(budget.build_filter(data, budget.design(data, "bias_vt_rppd")))
    assert "Vwell well wellb 0" in body and "wellb vdd 0 bias" in body
    assert "{vdd - 0.3}" not in body


# RECORDS

def test_a_missing_option_record_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no such record"):
        bias.option_record("vt_rppd", "typical", tmp_path)


def test_an_option_record_of_another_netlist_fails(tmp_path):
    folder = tmp_path / "options" / "vt_rppd"
    folder.mkdir(parents=True)
    other = bias.read(PARAMETERS, "vt_rsil").subckt("bias", 2)
    (folder / "typical.json").write_text(json.dumps({"netlist": other, "reference": {"iref_ua": 10.0}}))
    with pytest.raises(bias.BiasError, match="another netlist"):
        bias.option_record("vt_rppd", "typical", tmp_path)


@pytest.mark.parametrize("record", [{}, {"op": {"ocm_v": []}}, {"op": {"ocm_v": ["0.2"]}}, {"op": {"ocm_v": 0.2}}])
def test_a_garbled_list_of_output_levels_fails(record):
    with pytest.raises(bias.BiasError, match="op.ocm_v is not a list of numbers"):
        bias._first("r.json", record, "op", "ocm_v")


def test_the_first_output_level_is_biquad_ones():
    assert bias._first("r.json", {"op": {"ocm_v": [0.21, 0.25]}}, "op", "ocm_v") == 0.21
    assert bias._first("r.json", {"op": {"ocm_v": [0.25, 0.21]}}, "op", "ocm_v") == 0.25
