import json
from pathlib import Path

import pytest

from porvane.amplifier import budget, inputs, stack
from porvane.amplifier.budget import BudgetError
from budget_runs import predistorted_without_ngspice, run_without_ngspice


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "OUT", tmp_path)
    return tmp_path


@pytest.fixture
def data():
    return budget.read_designs(("cells/budget.toml", "cells/budget_inputs.toml"))


# WRITTEN

def test_sections_and_corner_results_carry_the_fingerprint(out, monkeypatch, data):
    record = predistorted_without_ngspice(monkeypatch, data, "budget")
    assert record["fingerprint"] == budget.passives_fingerprint(data, "budget")
    assert json.loads((out / "budget/sections.json").read_text())["fingerprint"] == record["fingerprint"]
    result = run_without_ngspice(monkeypatch, data, "budget")
    assert result["fingerprint"] == budget.result_fingerprint(data, "budget")
    assert json.loads((out / "budget/typical.json").read_text())["fingerprint"] == result["fingerprint"]
    assert "commit" in record and "commit" in result


# WHAT IT FOLLOWS

def changed(data, table, name, **values):
    copy = {"opamp": dict(data["opamp"]), "design": dict(data["design"]), "file": data["file"]}
    copy[table][name] = data[table][name] | values
    return copy


def test_fingerprint_follows_the_design_and_its_op_amps(data):
    fingerprint = budget.result_fingerprint(data, "budget")
    assert budget.result_fingerprint(changed(data, "design", "budget", gains=[1.5, 1.0, 1.0]), "budget") != fingerprint
    assert budget.result_fingerprint(changed(data, "opamp", "rest", side_ua=260.0), "budget") != fingerprint
    other = changed(data, "design", "gain_1p4", gains=[1.5, 1.0, 1.0])
    assert budget.result_fingerprint(other, "budget") == fingerprint


def test_fingerprint_follows_the_passives_it_borrows(data):
    # budget_common borrows the passives of budget, whose sections.json follows budget alone
    fingerprint = budget.result_fingerprint(data, "budget_common")
    levels = changed(data, "design", "budget", levels=[2000.0, 3000.0, 3000.0])
    assert budget.result_fingerprint(levels, "budget_common") != fingerprint
    assert budget.passives_fingerprint(levels, "budget") != budget.passives_fingerprint(data, "budget")
    assert budget.passives_fingerprint(changed(data, "design", "budget_common", gate_bias=0.7), "budget") == (
        budget.passives_fingerprint(data, "budget"))


def test_fingerprint_follows_the_sections_a_fit_starts_from(data):
    data = changed(data, "design", "budget_acr", predistort_from="start")
    data["design"]["start"] = dict(data["design"]["budget"])
    fingerprint = budget.passives_fingerprint(data, "budget_acr")
    assert budget.passives_fingerprint(changed(data, "design", "start", gains=[1.5, 1.0, 1.0]), "budget_acr") != (
        fingerprint)


# REFUSED

def written(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def one_line(caught, path):
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{path}: ")
    return message


@pytest.mark.parametrize("edit, message", [
    (lambda record: record.pop("fingerprint"), "no fingerprint"),
    (lambda record: record.update(fingerprint="0123456789abcdef"), "fingerprint 0123456789abcdef, not"),
    (lambda record: record["sections"].pop(), "2 sections, not 3"),
])
def test_stale_sections_are_refused(out, monkeypatch, data, edit, message):
    record = predistorted_without_ngspice(monkeypatch, data, "budget")
    edit(record)
    path = written(out / "budget/sections.json", record)
    with pytest.raises(BudgetError) as caught:
        budget.predistorted(data, "budget")
    assert message in one_line(caught, path)


@pytest.mark.parametrize("edit, message", [
    (lambda record: record.pop("fingerprint"), "no fingerprint"),
    (lambda record: record.update(fingerprint="0123456789abcdef"), "fingerprint 0123456789abcdef, not"),
])
def test_stale_corner_results_are_refused(out, monkeypatch, data, edit, message):
    predistorted_without_ngspice(monkeypatch, data, "budget")
    result = run_without_ngspice(monkeypatch, data, "budget") | {"noise": {}, "im3": {}}
    edit(result)
    path = written(out / "budget/typical.json", result)
    with pytest.raises(BudgetError) as caught:
        budget.load_result(data, "budget", "typical")
    assert message in one_line(caught, path)
    with pytest.raises(BudgetError) as caught:
        inputs.load(out, "budget", "typical", ("op",), fingerprint=budget.result_fingerprint(data, "budget"))
    assert message in one_line(caught, path)


def test_stack_refuses_a_result_of_another_design(tmp_path):
    path = written(tmp_path / "typical.json", json.loads((Path(__file__).parent / "cases/stack/least_first.json")
                                                          .read_text()) | {"fingerprint": "0123456789abcdef"})
    assert stack.figures(path, "0123456789abcdef")["output"] == "o1ap"
    with pytest.raises(stack.StackError, match="fingerprint 0123456789abcdef, not the design's fedcba9876543210"):
        stack.figures(path, "fedcba9876543210")
    assert not budget.is_current(path, "fedcba9876543210")
    assert budget.is_current(path, "0123456789abcdef")
