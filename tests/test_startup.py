import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from porvane import ngspice
from porvane.amplifier import benches, bias, startup

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches/startup.sp"
CASE = {"vrref_v": 0.35, "iref_ua": 10.0, "rsense_ohm": 20e3}
VDD = 1.2
STEP_US = 0.01
FAST_END_US, SLOW_END_US, LENGTH_US = 1.0, 100.0, 130.0


# SYNTHETIC WAVEFORMS

def waveforms(fast, slow, length_us=LENGTH_US):
    """Bench columns on a 10 ns grid, each supply ramping from zero to VDD, and V(RREF) of each copy given as
    (value, microseconds after its ramp's end at which it steps there); V(RREF) is zero before that."""
    time_us = np.arange(round(length_us / STEP_US) + 1) * STEP_US
    data = {"time": time_us * 1e-6}
    for ramp, end, (value, delay) in (("fast", FAST_END_US, fast), ("slow", SLOW_END_US, slow)):
        data[f"vdd_{ramp}"] = VDD * np.clip(time_us / end, 0, 1)
        data[f"rref_{ramp}"] = np.where(time_us >= end + delay, value, 0.0)
        data[f"sense_{ramp}"] = np.full_like(time_us, 0.4e-3 if ramp == "fast" else 0.2e-3)
    return data


def write_waveforms(folder, data):
    lines = [" ".join(startup.COLUMNS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*(data[name] for name in startup.COLUMNS))]
    (folder / startup.DATA).write_text("\n".join(lines) + "\n")


def figures(fast, slow):
    return startup.figures(waveforms(fast, slow), VDD, CASE)


def test_settle_time_from_the_end_of_each_ramp():
    result = figures((0.35, 2.0), (0.35, 0.5))
    assert result["ready_us"] == pytest.approx([2.0, 0.5], abs=STEP_US)
    assert result["branch_ua"] == pytest.approx([0.02, 0.01])


def test_reference_up_before_the_ramp_ends_reads_zero():
    assert figures((0.35, -0.5), (0.35, -50.0))["ready_us"] == [0.0, 0.0]


def test_run_that_never_settles_reads_its_length_after_the_ramp():
    assert figures((0.0, 0.0), (0.0, 0.0))["ready_us"] == pytest.approx([LENGTH_US - FAST_END_US,
                                                                         LENGTH_US - SLOW_END_US])


@pytest.mark.parametrize("share, inside", [(1.1001, False), (1.0999, True), (0.9001, True), (0.8999, False)])
def test_band_edge_either_side(share, inside):
    ready = figures((0.35 * share, 3.0), (0.35, 0.0))["ready_us"][0]
    assert ready == (pytest.approx(3.0, abs=STEP_US) if inside else pytest.approx(LENGTH_US - FAST_END_US))


@pytest.mark.parametrize("fast, slow, expected", [((0.35, 1.0), (0.0, 0.0), [1.0, LENGTH_US - SLOW_END_US]),
                                                  ((0.0, 0.0), (0.35, 1.0), [LENGTH_US - FAST_END_US, 1.0])])
def test_unequal_ramps_in_either_order(fast, slow, expected):
    assert figures(fast, slow)["ready_us"] == pytest.approx(expected, abs=STEP_US)


def test_run_short_after_the_slow_ramp_fails():
    with pytest.raises(startup.StartupError, match="short of 20 us"):
        startup.figures(waveforms((0.35, 1.0), (0.35, 1.0), length_us=110.0), VDD, CASE)


def test_supply_short_of_the_case_fails():
    with pytest.raises(startup.StartupError, match="fast supply ends at 1.2 V, not at the case's 1.14 V"):
        startup.figures(waveforms((0.35, 1.0), (0.35, 1.0)), 1.14, CASE)


# THE POST SCRIPT'S FILES

@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder of a settling bench at typical, with a targets file of the current bias netlist."""
    generator = bias.read(ROOT / bias.PARAMETERS)
    targets = tmp_path / "targets.toml"
    targets.write_text(startup.targets_text(generator, {startup.key("typical", 27, VDD): CASE}))
    monkeypatch.setattr(startup, "PARAMETERS", ROOT / bias.PARAMETERS)
    monkeypatch.setattr(startup, "TARGETS", targets)
    for name, value in (("SIGNOFF_CORNER", "typical"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    folder = tmp_path / "run"
    folder.mkdir()
    write_waveforms(folder, waveforms((0.35, 2.0), (0.35, 0.5)))
    return folder


def test_post_prints_fast_then_slow(run, capsys):
    assert startup.main([str(run)]) == 0
    printed = ngspice.figures(capsys.readouterr().out)
    assert printed["ready_us"] == pytest.approx([2.0, 0.5], abs=STEP_US)
    assert printed["branch_ua"] == pytest.approx([0.02, 0.01])


@pytest.mark.parametrize("garble, message", [
    (lambda path: path.unlink(), "startup.txt"),
    (lambda path: path.write_text(path.read_text().replace("1.000000000e-08", "nan", 1)), "line 3"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:5000]) + "\n"), "slow supply ends at"),
    (lambda path: path.write_text(path.read_text().replace("rref_slow", "rref")), "the columns are not"),
])
def test_garbled_or_missing_data_fails(run, capsys, garble, message):
    garble(run / startup.DATA)
    assert startup.main([str(run)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and message in out.err


def test_missing_case_fails(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert startup.main([str(run)]) == 1
    assert "no case typical -40 C 1.2 V" in capsys.readouterr().err


def test_stale_fingerprint_fails(run, capsys):
    text = startup.TARGETS.read_text()
    fingerprint = text.split('fingerprint = "')[1].split('"')[0]
    startup.TARGETS.write_text(text.replace(fingerprint, "0123456789abcdef"))
    assert startup.main([str(run)]) == 1
    assert "stale" in capsys.readouterr().err


def test_committed_targets_hold_every_case_of_the_rows():
    generator = bias.read(ROOT / bias.PARAMETERS)
    found = startup.cases(ROOT / startup.CONFIGURATION)
    assert len(found) == 8
    for case in found.values():
        startup.target(generator, case.name, case.temp, case.vdd, ROOT / startup.TARGETS)


# THE BENCH ON THE BIAS BLOCK

def bench_figures(folder, text):
    cell = folder / "bias_ref.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(text)
    figures = benches.run(DECK, "typical", folder / "run", cells=[cell])
    data = startup.read_waveforms(folder / "run" / startup.DATA)
    lengths = [(data["time"][-1] - startup.ramp_end(data["time"], data[f"vdd_{ramp}"], 1.2, ramp)) * 1e6
               for ramp in startup.RAMPS]
    return figures, data, lengths


def patched_generator(folder):
    """The bias generator with tests/faults/no_startup.patch applied to a copy of its module."""
    copy = folder / "porvane/amplifier/bias.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "porvane/amplifier/bias.py", copy)
    patch = ROOT / "tests/faults/no_startup.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "--input", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location("bias_without_startup", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.read(ROOT / bias.PARAMETERS)


def test_bias_block_starts_from_either_ramp(tmp_path):
    figures, _, _ = bench_figures(tmp_path, bias.read(ROOT / bias.PARAMETERS).subckt("bias_ref", 2))
    assert all(0 <= ready < 5 for ready in figures["ready_us"])
    assert all(abs(branch) < 1 for branch in figures["branch_ua"])


# Fails, listed as miss:no_startup_dead_state. Without its start-up the chosen reference still starts at typical from
# either ramp, and an operating point started from its dead state converges to the live one, so the fault leaves the
# bench nothing to see.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="vt_rppd starts without its start-up")
def test_without_startup_the_reference_stays_dead(tmp_path):
    figures, data, lengths = bench_figures(tmp_path, patched_generator(tmp_path / "copy").subckt("bias_ref", 2))
    assert max(np.abs(data["rref_fast"][-1]), np.abs(data["rref_slow"][-1])) < 0.1 * 0.35
    assert figures["ready_us"] == pytest.approx(lengths)
    assert min(figures["ready_us"]) > 5


def test_dead_reference_reads_the_run_length(tmp_path):
    dead = """.subckt bias_ref IB0 IB1 WELL VDD VSS
Rref RREF VSS 35k
Rsense VDD SUS 20k
Rib0 VDD IB0 1g
Rib1 VDD IB1 1g
Rwell VDD WELL 1meg
.ends bias_ref
"""
    figures, _, lengths = bench_figures(tmp_path, dead)
    assert figures["ready_us"] == pytest.approx(lengths)
    assert min(figures["ready_us"]) > 5
    assert figures["branch_ua"] == pytest.approx([0, 0], abs=1e-9)
