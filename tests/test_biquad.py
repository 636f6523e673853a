import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from porvane import ngspice
from porvane.amplifier import biquad, cascade, opamp, schematic
from porvane.amplifier.biquad import BiquadError

CASES = Path(__file__).parent / "cases" / "biquad"
RECORD = CASES / "opamp_rest_q1.6_r1.12_s1.12.json"
TYPICAL = cascade.CORNERS["typical"]
BAND = biquad.band_of()


def lowpass(freq, f0, q, gain=1.0):
    w0, s = 2 * math.pi * f0, 2j * math.pi * np.asarray(freq)
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return opamp.write(opamp.PARAMETERS, tmp_path_factory.mktemp("spice"))


@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    return biquad.calibrate(tmp_path_factory.mktemp("calibration"))


# IDEAL SECTION

@pytest.mark.parametrize("f0, q", [(265e6, 1.6), (200e6, 0.8)])
def test_ideal_opamp_and_passives_give_the_designed_f0_and_q(tmp_path, spice, f0, q):
    amplifier = opamp.read()["opamp_b1"]
    section = biquad.ideal(f0, q)
    found = biquad.measure(section, "opamp_b1", amplifier, tmp_path, TYPICAL, ideal_opamp=True, f0=f0, spice=spice)
    assert found["f0_hz"] == pytest.approx(1 / (2 * math.pi * section.r2 * section.c), rel=0.01)
    assert found["q"] == pytest.approx(section.r4 / section.r2, rel=0.01)
    assert found["k"] == pytest.approx(section.r2 / section.r1, rel=0.01)


def test_ideal_section_steps_f0_by_r_per_code(tmp_path, spice):
    amplifier = opamp.read()["opamp_b1"]
    section = biquad.ideal(q=1.6).at_code(biquad.TYPICAL_CODE + 1, 1.1, 1.1)
    found = biquad.measure(section, "opamp_b1", amplifier, tmp_path, TYPICAL, ideal_opamp=True, spice=spice)
    assert found["f0_hz"] == pytest.approx(biquad.TARGET_HZ / 1.1, rel=0.01)
    assert found["q"] == pytest.approx(1.6, rel=0.01)


# KIT PASSIVES

def test_calibrated_rppd_and_cap_cmim_have_the_wanted_values(tmp_path, calibration):
    ohm, farad = 4700.0, 150e-15
    side = calibration.side_um(farad)
    deck = (f"* check\nVr r 0 dc 0.1\nXR r 0 0 rppd w={calibration.width_um:g}u l={calibration.length_um(ohm):.6g}u b=0\n"
            f"Vc c 0 dc 0 ac 1\nXC c 0 cap_cmim w={side:.6g}u l={side:.6g}u\n.control\n{ngspice.ONE_THREAD}\nop\n"
            "let rbar = 0.1 / (-i(vr))\nprint rbar\nac lin 1 1e7 1e7\nlet cmim = imag(-i(vc)) / (2 * pi * 1e7)\n"
            "print cmim\n.endc\n.end\n")
    figures = ngspice.run(deck, tmp_path)
    assert figures["rbar"][0] == pytest.approx(ohm, rel=1e-3)
    assert figures["cmim"][0] == pytest.approx(farad, rel=1e-3)


def test_a_resistor_below_the_bar_ends_fails(calibration):
    with pytest.raises(BiquadError, match="below the ends"):
        calibration.length_um(calibration.end_ohm * 0.99)


def test_codes_step_r3_by_r_squared_and_r4_by_s():
    section = biquad.ideal(q=1.6)
    up, down = section.at_code(5, 1.1, 1.2), section.at_code(2, 1.1, 1.2)
    assert (up.r3, up.r4) == pytest.approx((section.r3 * 1.1 ** 4, section.r4 * 1.2 ** 2))
    assert (down.r3, down.r4) == pytest.approx((section.r3 / 1.1 ** 2, section.r4 / 1.2))


# FIT

@pytest.mark.parametrize("q", [0.8, 2.5])
def test_fit_reads_q_f0_and_k_of_a_known_response(q):
    freq = np.linspace(*BAND, biquad.BAND_POINTS)
    found = biquad.fit(freq, lowpass(freq, 250e6, q, 0.9), BAND)
    assert found["q"] == pytest.approx(q, rel=1e-6)
    assert found["f0_hz"] == pytest.approx(250e6, rel=1e-6)
    assert found["k"] == pytest.approx(0.9, rel=1e-6)
    assert found["residual"] < 1e-6


def test_fit_reads_the_pair_under_a_far_pole_and_a_zero():
    freq = np.linspace(*BAND, biquad.BAND_POINTS)
    s = 2j * np.pi * freq
    h = lowpass(freq, 290e6, 1.5, 0.86) * (1 - s * 0.12e-9) / (1 + s / (2 * np.pi * 3e9))
    found = biquad.fit(freq, h, BAND)
    assert (found["f0_hz"], found["q"]) == pytest.approx((290e6, 1.5), rel=1e-5)
    assert (found["tz_s"], found["tp_s"]) == pytest.approx((-0.12e-9, 1 / (2 * np.pi * 3e9)), rel=1e-3)


@pytest.mark.parametrize("pole_hz, fails", [(3e9, False), (0.2e9, True)])
def test_a_response_that_the_model_cannot_follow_fails(pole_hz, fails):
    # Two equal extra poles: far off, the far-pole term takes them up; at 200 MHz no single pole can
    freq = np.linspace(*BAND, biquad.BAND_POINTS)
    h = lowpass(freq, 265e6, 1.6) / (1 + 2j * np.pi * freq / (2 * np.pi * pole_hz)) ** 2
    if fails:
        with pytest.raises(biquad.BiquadError, match="of error over the band"):
            biquad.fit(freq, h, BAND)
    else:
        assert biquad.fit(freq, h, BAND)["residual"] < biquad.RESIDUAL_LIMIT


def test_fit_uses_only_the_band():
    freq = np.linspace(50e6, 600e6, 200)
    h = np.where(freq < BAND[0], 5.0, 1.0) * lowpass(freq, 265e6, 1.6)
    assert biquad.fit(freq, h, BAND)["q"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("points, fails", [(biquad.FIT_POINTS - 1, True), (biquad.FIT_POINTS, False)])
def test_a_band_with_too_few_points_fails(points, fails):
    freq = np.linspace(*BAND, points)
    h = lowpass(freq, 265e6, 1.6)
    if fails:
        with pytest.raises(BiquadError, match="fewer than"):
            biquad.fit(freq, h, BAND)
    else:
        assert biquad.fit(freq, h, BAND)["q"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("moved, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_output_common_mode_must_settle(moved, fails):
    ocm = [0.2, 0.29, 0.29 + moved]
    if fails:
        with pytest.raises(BiquadError, match="moved"):
            biquad.settled(ocm)
    else:
        assert biquad.settled(ocm) == ocm[-1]


# PRE-DISTORTION

def plant(loss=0.3, slow=0.85, cross=0.05):
    """f0 and 1/Q of a made-up section: f0 lower than ideal by slow, 1/Q raised by loss, and C pulling Q too."""
    def measure_at(c, r4):
        f0 = slow / (2 * math.pi * biquad.LEVEL_OHM * c)
        inverse_q = biquad.LEVEL_OHM / r4 + loss + cross * math.log(c / 1e-13)
        return {"f0_hz": f0, "inverse_q": inverse_q, "q": 1 / inverse_q}
    return measure_at


def test_predistortion_reaches_f0_and_q():
    c, r4, found, runs = biquad.predistort(plant(), 265e6, 1.6)
    assert found["f0_hz"] == pytest.approx(265e6, rel=biquad.TOLERANCE)
    assert found["q"] == pytest.approx(1.6, rel=biquad.TOLERANCE)
    assert c == pytest.approx(0.85 / (2 * math.pi * 3000 * 265e6), rel=1e-3)


def test_predistortion_fails_one_run_short():
    runs = biquad.predistort(plant(), 265e6, 1.6)[3]
    with pytest.raises(BiquadError, match=f"in {runs - 1} runs"):
        biquad.predistort(plant(), 265e6, 1.6, rounds=runs - 1)


@pytest.mark.parametrize("loss, fails", [(1 / 1.6 - 1 / (20 * 1.6) + 0.01, True), (1 / 1.6 - 1 / (20 * 1.6) - 0.01, False)])
def test_predistortion_holds_r4_at_its_bound(loss, fails):
    if fails:
        with pytest.raises(BiquadError, match="R4 at 20 times"):
            biquad.predistort(plant(loss=loss, cross=0), 265e6, 1.6)
    else:
        assert biquad.predistort(plant(loss=loss, cross=0), 265e6, 1.6)[1] < 20 * 1.6 * 3000


# RE-TUNING

def test_continuous_code_puts_f0_back():
    f0_at = lambda code: 300e6 * 1.07 ** -code * (1 + 0.01 * code ** 2 / 49)
    code = biquad.continuous_code(f0_at, 265e6, 1.07)
    assert f0_at(code) == pytest.approx(265e6, rel=biquad.TOLERANCE)


def test_continuous_code_fails_one_run_short():
    calls = []
    f0_at = lambda code: calls.append(code) or 300e6 * 1.1 ** -code
    biquad.continuous_code(f0_at, 265e6, 1.07)
    with pytest.raises(BiquadError, match=f"in {len(calls) - 1} runs"):
        biquad.continuous_code(f0_at, 265e6, 1.07, rounds=len(calls) - 1)


def test_continuous_code_fails_when_f0_rises_with_the_code():
    with pytest.raises(BiquadError, match="does not fall"):
        biquad.continuous_code(lambda code: 200e6 * 1.07 ** code, 265e6, 1.07)


@pytest.mark.parametrize("target, code", [(256e6, 3), (259e6, 2), (262e6, 2), (265e6, 1), (240e6, 4)])
def test_nearest_code_on_either_side(target, code):
    f0 = {1: 266e6, 2: 260e6, 3: 255e6, 4: 245e6}
    assert biquad.nearest_code(f0, target) == code
    assert biquad.nearest_code(dict(reversed(list(f0.items()))), target) == code


@pytest.mark.parametrize("code, found", [(2.3, [2, 3]), (-0.4, [0]), (7.6, [7]), (3, [3])])
def test_neighbours_stay_within_the_codes(code, found):
    assert biquad.neighbours(code) == found


@pytest.mark.parametrize("spreads, chosen", [({1.12: [0.02, 0.05], 1.18: [0.04, 0.04]}, 1.18),
                                             ({1.12: [0.03, 0.04], 1.18: [0.01, 0.05]}, 1.12)])
def test_s_is_chosen_by_its_largest_spread(spreads, chosen):
    assert biquad.choose_s(spreads) == chosen


# REPORT

def recorded_opamp(record):
    values = dict(record["opamp"])
    for key in biquad.opamps.DEVICES:
        values[key] = schematic.Device(**values[key])
    values["degeneration_um"] = tuple(values["degeneration_um"])
    return schematic.Opamp(**values)


def report(folder):
    record = json.loads(RECORD.read_text())
    step = ((record["r"], record["s"]),)
    return biquad.report({record["opamp_set"]: recorded_opamp(record)}, folder, "tables.rst", (record["q_target"],), step)


def test_report_writes_a_table_from_a_record(tmp_path):
    shutil.copy(RECORD, tmp_path)
    text = report(tmp_path)
    assert text.startswith(".. generated by python -m porvane.amplifier.biquad report")
    assert "ff_hot_high" in text and ".. list-table::" in text


def test_a_missing_record_fails_naming_it(tmp_path):
    with pytest.raises(BiquadError, match=RECORD.name):
        report(tmp_path)


def test_a_garbled_record_fails_naming_it(tmp_path):
    (tmp_path / RECORD.name).write_text(RECORD.read_text()[:-40])
    with pytest.raises(BiquadError, match=f"{RECORD.name}: not JSON"):
        report(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda r: r["corners"].pop("slow_hot"), "no slow_hot"),
    (lambda r: r["corners"]["fast_cold"]["nearest"].update(q="1.6"), "fast_cold.nearest.q is not a number"),
    (lambda r: r["opamp"].update(side_ua=1.0), "other parameters")])
def test_a_record_with_a_wrong_field_fails_naming_it(tmp_path, change, message):
    record = json.loads(RECORD.read_text())
    change(record)
    (tmp_path / RECORD.name).write_text(json.dumps(record))
    with pytest.raises(BiquadError, match=f"{RECORD.name}: .*{message}"):
        report(tmp_path)
