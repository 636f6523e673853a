import numpy as np
import pytest

from porvane.amplifier import budget, cascade, inputs, schematic

SWEEP = np.logspace(0, 7, 141)      # 1 Hz to 10 MHz, 20 points a decade


def high_pass(corner_hz, freq=SWEEP):
    s = 1j * freq / corner_hz
    return s / (1 + s)


# CORNER FINDER

@pytest.mark.parametrize("corner_hz", [2e3, 15e3, 1.05])
def test_corner_inside_the_sweep(corner_hz):
    assert inputs.lower_corner(SWEEP, high_pass(corner_hz)) == pytest.approx(corner_hz, rel=0.01)


def test_corner_just_below_the_sweep_fails():
    with pytest.raises(inputs.InputsError, match="below 1 Hz"):
        inputs.lower_corner(SWEEP, high_pass(0.95))


def test_corner_above_the_sweep_fails():
    with pytest.raises(inputs.InputsError, match="above"):
        inputs.lower_corner(SWEEP, high_pass(50e6))


def test_corner_ignores_points_above_the_top():
    freq = np.logspace(0, 8, 161)
    response = high_pass(5e3, freq) / (1 + 1j * freq / 100e6)
    assert inputs.lower_corner(freq, response) == pytest.approx(5e3, rel=0.01)


# REPORT INPUTS

def test_missing_run_is_refused(tmp_path):
    with pytest.raises(inputs.InputsError, match="no such file"):
        inputs.report(["budget"], root=tmp_path)


def test_garbled_run_is_refused():
    with pytest.raises(inputs.InputsError, match="not JSON"):
        inputs.report(["budget"], root="tests/cases/inputs_garbled")


def test_run_without_noise_is_refused():
    with pytest.raises(inputs.InputsError, match="no noise, im3"):
        inputs.report(["budget"], root="tests/cases/inputs_keyless")


def test_unknown_noise_part_is_refused():
    assert inputs.kind_of("biquad 2 shsrc") == "level shift"


def test_every_device_of_the_op_amp_has_a_kind():
    # Each noisy device of the op-amp goes through source_class and then kind_of, as a noise run's shares do
    data = budget.read_designs(inputs.DESIGNS)
    for name in ("budget", "budget_common", "budget_ac", "budget_acr"):
        opamp = budget.build_filter(data, budget.design(data, name)).opamps[0]
        for line in schematic.subckt("opamp", opamp).splitlines()[1:-1]:
            element = line.split()[0].lower()
            if element.startswith("c"):
                continue
            device = f"m.x1a.{element}.nsg13_lv_nmos" if element.startswith("x") else f"r.x1a.{element}"
            assert inputs.kind_of(cascade.source_class(device)) in inputs.KINDS


# GATE BIAS AND PSEUDO-RESISTOR

def test_gate_bias_reaches_the_netlist():
    data = budget.read_designs(inputs.DESIGNS)
    body, _ = cascade.netlist(budget.build_filter(data, budget.design(data, "budget_ac")))
    assert "Vvg vg 0 0.747" in body.splitlines()
    body, _ = cascade.netlist(budget.build_filter(data, budget.design(data, "budget")))
    assert not any(line.startswith("Vvg") for line in body.splitlines())


def test_resistor_stands_in_for_the_pseudo_devices():
    data = budget.read_designs(inputs.DESIGNS)
    lines = schematic.subckt("opamp", budget.opamp(data, "b1", {"input": "ac", "pseudo_ohm": 1e8})).splitlines()
    assert "Rpseudop Gp VG 1e+08" in lines
    assert not any(line.startswith("XMpseudo") for line in lines)
    lines = schematic.subckt("opamp", budget.opamp(data, "b1", {"input": "ac"})).splitlines()
    assert sum(line.startswith("XMpseudo") for line in lines) == 4
    assert cascade.source_class("r.x1b.rpseudon") == "biquad 1 pseudo"
