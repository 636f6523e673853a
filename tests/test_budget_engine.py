from pathlib import Path

import pytest

from porvane import ngspice
from porvane.amplifier import budget, cascade, schematic
from porvane.amplifier.budget import BudgetError

CASES = Path(__file__).parent / "cases/budget"


# DESIGN FILES

def test_design_files_of_the_project_read_together():
    # Every design resolves and builds its filter; no figure of the files is compared with itself
    data = budget.read_designs(("cells/budget.toml", "cells/budget_inputs.toml", "cells/budget_stack.toml"))
    for name in data["design"]:
        lowpass = budget.build_filter(data, budget.design(data, name))
        assert len(lowpass.sections) == len(lowpass.opamps) == budget.SECTIONS


def test_op_amps_and_designs_from_two_files():
    data = budget.read_designs([CASES / "opamps.toml", CASES / "designs.toml"])
    assert budget.opamp(data, "b1").side_ua == 390.0
    assert budget.design(data, "same")["opamps"] == ["b1", "b1", "b1"]


def test_changes_add_to_the_base_field_by_field():
    data = budget.read_designs([CASES / "opamps.toml", CASES / "changes.toml"])
    changes = budget.design(data, "raised_common")["changes"]
    assert changes == {"all": {"load_bulk": "well", "follower_bulk": "vss", "tail": "common"}, "b1": {"out_ua": 200.0}}
    assert budget.design(data, "raised")["changes"]["all"] == {"load_bulk": "well", "follower_bulk": "source"}


@pytest.mark.parametrize("paths, message", [
    (CASES / "nokit.toml", "no such file"),
    (CASES / "garbled.toml", "garbled.toml"),
    (CASES / "unknown_table.toml", "unknown tables filter"),
    (CASES / "unknown_field.toml", "unknown field outs_ua"),
    (CASES / "device_four_values.toml", "op-amp b1"),
    (CASES / "no_gains.toml", "design same: no gains"),
    (CASES / "base_loop.toml", "design loop is its own base"),
    (CASES / "opamps.toml", "no op-amp or no design"),
    ([CASES / "good.toml", CASES / "b1_again.toml"], "opamp b1 is given twice"),
    ([CASES / "opamps.toml", CASES / "good.toml"], "opamp b1 is given twice"),
    ([CASES / "good.toml", CASES / "designs.toml"], "design same is given twice"),
])
def test_bad_design_files_fail(paths, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_designs(paths)


def test_single_path_names_itself_whole():
    with pytest.raises(BudgetError, match=r"opamps\.toml: no op-amp"):
        budget.read_designs(str(CASES / "opamps.toml"))


# GARBLED DESIGNS

def refusal(name):
    """The error that opamps.toml with the case's designs fails with, checked to be one line naming the case."""
    path = CASES / name
    with pytest.raises(BudgetError) as caught:
        budget.read_designs([CASES / "opamps.toml", path])
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{path}: design ")
    return message


def test_gains_of_two_entries_fail():
    assert "design short: gains has 2 entries, not 3" in refusal("gains_of_two.toml")


def test_order_of_two_entries_fails():
    assert "design short: order has 2 entries, not 3" in refusal("order_of_two.toml")


def test_order_naming_a_section_twice_fails():
    assert "design twice: order must name each of sections 0 to 2 once" in refusal("order_repeats.toml")


def test_changes_under_an_unknown_op_amp_fail():
    assert "design renamed: changes name no op-amp b2" in refusal("changes_unknown_opamp.toml")


def test_changes_under_an_op_amp_the_design_does_not_use_fail():
    assert "design spared: changes name op-amp spare, which no section uses" in refusal(
        "changes_unused_opamp.toml")


def test_changes_with_an_unknown_field_fail():
    assert "design changed: changes under b1: unknown field outs_ua" in refusal("changes_unknown_field.toml")


def test_a_field_under_all_and_under_an_op_amp_fails():
    assert "design both: changes give side_ua under all and under b1" in refusal("all_and_opamp.toml")


def test_a_field_under_all_and_under_an_op_amp_of_the_base_fails():
    message = refusal("all_over_base_opamp.toml")
    assert "design lowered: changes give side_ua under all and under b1" in message


def test_misspelt_design_key_fails():
    assert "design ideal: unknown key ideal_bais" in refusal("misspelt_key.toml")


def test_passives_of_an_unknown_design_fail():
    assert "design borrowed: passives names no design nokit" in refusal("passives_unknown.toml")


def test_misspelt_choice_of_an_op_amp_fails():
    data = budget.read_designs([CASES / "opamps.toml", CASES / "designs.toml"])
    with pytest.raises(BudgetError, match="op-amp b1: tail must be one of split, common, not 'comon'"):
        budget.opamp(data, "b1", {"tail": "comon"})


def test_misspelt_analysis_fails_before_any_run(monkeypatch, capsys):
    monkeypatch.setattr(budget, "predistorted", lambda *args: pytest.fail("a run started"))
    assert budget.main(["run", "budget", "typical", "--analyses", "noise,nosie"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "design budget: --analyses names no analysis nosie" in error


def test_unknown_corner_fails_before_any_run(monkeypatch, capsys):
    monkeypatch.setattr(budget, "predistorted", lambda *args: pytest.fail("a run started"))
    assert budget.main(["run", "budget", "typical", "nokit_corner"]) == 1
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_designs_option_says_it_replaces_the_default(capsys):
    with pytest.raises(SystemExit):
        budget.main(["--help"])
    assert f"replace the default {budget.DESIGNS}" in " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("current_ua, fingers", [(10.0, 1), (250.0, 25), (390.0, 39)])
def test_fingers_of_whole_numbers(current_ua, fingers):
    device = schematic.fingers_of(schematic.Device(5.0, 0.5, 1), current_ua, 10.0)
    assert (device.w, device.l, device.fingers) == (5.0 * fingers, 0.5, fingers)


@pytest.mark.parametrize("current_ua", [15.0, 395.0, 4.0, 0.0])
def test_fingers_of_refuses_part_of_a_finger(current_ua):
    with pytest.raises(ValueError, match="not a whole number"):
        schematic.fingers_of(schematic.Device(5.0, 0.5, 1), current_ua, 10.0)


# RESET VALUES

RESET_DECK = """* reset value
V1 a 0 1
R1 a b {value}
R2 b 0 1k
.control
set num_threads=1
op
let vb = v(b)
print vb
.endc
.end
"""


def test_deck_with_a_resistor_runs(tmp_path):
    assert ngspice.run(RESET_DECK.format(value="1k"), tmp_path)["vb"] == pytest.approx([0.5])


def test_zero_ohm_resistor_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="reset a value.*resistor r1 is too small"):
        ngspice.run(RESET_DECK.format(value="0"), tmp_path)


# REFERRAL: LEVEL-SHIFT FOLLOWER NOISE

SHIFT_DEVICES = ("xmshiftp", "xmshiftn", "xmshsrcp", "xmshsrcn")


def test_level_shift_noise_is_referred_through_the_shifter_gm(tmp_path):
    # This checks the referral, not the model's noise: sid (thermal, with the induced gate part) and sfl (flicker at
    # 1 Hz) are the model's own densities at the operating point of the same run. The shifter's and its source's
    # drain noise both enter at the shifter's source, where the input drives gm, so each refers to the input as
    # i / gm of the shifter, and the two sides add. At 50 MHz the flicker part still adds about 40 % to the short
    # shifter's sid. The 10 % covers what the referral leaves out: the pair's gate capacitance on the follower and a
    # flicker slope that is not exactly 1/f.
    opamp = budget.opamp(budget.read_designs(), "b1")
    body = schematic.subckt("opamp", opamp)
    body += f"Vdd vdd 0 {{vdd}}\nVwell well 0 {{vdd - 0.3}}\nVd vd 0 dc 0 ac 1\nIib vdd ib {opamp.bias_ua}u\n"
    body += ("Ep dp 0 vd 0 0.5\nEn dn 0 vd 0 -0.5\nCip dp inp 1\nCin dn inn 1\n"
             "Rfp outp inn 1e6\nRfn outn inp 1e6\nXa inp inn outp outn xp xn ib vdd 0 well opamp\n")
    raw = tmp_path.resolve() / "noise.raw"
    control = "op\n"
    for device in ("xmshiftp", "xmshsrcp"):
        for value in ("gm", "sid", "sfl"):
            control += f"let {device}_{value} = @n.xa.{device}.nsg13_lv_pmos[{value}]\nprint {device}_{value}\n"
    control += f"noise v(outp,outn) vd lin 3 40e6 60e6 1\nsetplot noise1\nset filetype=ascii\nwrite {raw} all"
    figures = cascade._run(body, control, tmp_path, cascade.CORNERS["typical"])
    data = cascade.read_raw(raw)
    assert data["frequency"][1] == pytest.approx(50e6)

    gain2 = data["onoise_spectrum"][1] ** 2 / data["inoise_spectrum"][1] ** 2
    simulated = sum(data[f"onoise_n.xa.{device}.nsg13_lv_pmos"][1] ** 2 / gain2 for device in SHIFT_DEVICES)
    value = lambda device, name: figures[f"{device}_{name}"][0]
    drain = sum(value(device, "sid") + value(device, "sfl") / 50e6 for device in ("xmshiftp", "xmshsrcp"))
    hand = 2 * drain / value("xmshiftp", "gm") ** 2
    assert simulated == pytest.approx(hand, rel=0.10)
