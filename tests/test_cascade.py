import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from porvane import ngspice
from porvane.amplifier import budget, cascade, schematic

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
GRID = np.logspace(6, 9, 181)       # the ac analysis' 60 points a decade from 1 MHz to 1 GHz


def lowpass(freq, f0, q, gain=1.0):
    w0, s = 2 * math.pi * f0, 2j * math.pi * np.asarray(freq)
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def resonance(freq, f0, q_zeros, q_poles):
    """Unity away from f0 and q_poles / q_zeros at f0."""
    w0, s = 2 * math.pi * f0, 2j * math.pi * np.asarray(freq)
    return (s ** 2 + s * w0 / q_zeros + w0 ** 2) / (s ** 2 + s * w0 / q_poles + w0 ** 2)


def db(h):
    return 20 * np.log10(np.abs(h))


def crossing(response, low, high):
    """Where an exact response crosses 1 dB below its 10 MHz gain between low and high."""
    level = db(response(10e6)) - 1
    return optimize.brentq(lambda f: db(response(f)) - level, low, high, xtol=1)


def cascade_response(sections, freq):
    total = np.ones_like(freq, dtype=complex)
    for f0, q in sections:
        total *= lowpass(freq, f0, q)
    return total


# CHEBYSHEV SECTIONS

def test_sections_are_the_poles_of_scipy_cheby1():
    # The prototype's edge against its own 10 MHz gain, found on scipy's response, scales the filter
    zeros, poles, k = signal.cheby1(6, 0.1, 1.0, analog=True, output="zpk")
    gain = lambda w: db(signal.freqs_zpk(zeros, poles, k, [w])[1][0])
    edge = optimize.brentq(lambda w: gain(w) - gain(w * 10e6 / 264.6e6) + 1, 1, 2, xtol=1e-12)
    scaled = poles * 2 * math.pi * 264.6e6 / edge
    expected = sorted((abs(p) / (2 * math.pi), abs(p) / (-2 * p.real)) for p in scaled if p.imag > 0)
    found = cascade.chebyshev_sections()
    assert [q for _, q in found] == sorted(q for _, q in found)
    for (f0, q), (f0_expected, q_expected) in zip(sorted(found), expected):
        assert (f0, q) == pytest.approx((f0_expected, q_expected), rel=1e-6)
    assert [q for _, q in found] == pytest.approx([0.5995, 1.3316, 4.6329], abs=1e-4)


def test_ideal_cascade_has_01_db_ripple_and_its_edge_at_264_6_mhz():
    sections = cascade.chebyshev_sections()
    response = lambda f: cascade_response(sections, np.atleast_1d(f))[0]
    assert crossing(response, 200e6, 300e6) == pytest.approx(264.6e6, rel=1e-5)

    # Even order: the passband swings between its DC gain (0 dB) and 0.1 dB above it
    passband = db(cascade_response(sections, np.geomspace(1e6, 200e6, 4001)))
    assert passband.max() == pytest.approx(0.1, abs=1e-4)
    assert passband.min() >= -1e-9


def test_ideal_cascade_read_by_response_figures():
    figures = cascade.response_figures(GRID, cascade_response(cascade.chebyshev_sections(), GRID))
    assert figures["edge_mhz"] == pytest.approx(264.6, rel=1e-3)


# RESPONSE FIGURES

def test_edge_is_interpolated_between_points():
    response = lambda f: lowpass(f, 300e6, 1 / math.sqrt(2))
    assert not np.any(np.isclose(GRID, crossing(response, 100e6, 500e6), rtol=1e-3))
    figures = cascade.response_figures(GRID, response(GRID))
    assert figures["edge_mhz"] * 1e6 == pytest.approx(crossing(response, 100e6, 500e6), rel=1e-3)


def test_figures_as_defined_on_a_monotonic_response():
    response = lambda f: lowpass(f, 300e6, 1 / math.sqrt(2), gain=2.0) * lowpass(f, 350e6, 0.6)
    figures = cascade.response_figures(GRID, response(GRID))
    edge = crossing(response, 100e6, 500e6)
    reference = db(response(10e6))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["ripple_db"] == pytest.approx(db(response(1e6)) - (reference - 1), abs=0.01)
    assert figures["att528_db"] == pytest.approx(reference - db(response(528e6)), abs=0.01)
    assert figures["att290_db"] == pytest.approx(reference - db(response(290e6)), abs=0.01)
    assert figures["edge_mhz"] * 1e6 == pytest.approx(edge, rel=1e-3)


def dip_then_roll_off(f):
    return resonance(f, 150e6, 8.0, 5.0) * lowpass(f, 380e6, 1 / math.sqrt(2))   # 4 dB dip at 150 MHz


def roll_off_then_peak(f):
    return lowpass(f, 260e6, 0.7) * resonance(f, 400e6, 1.5, 8.0)                 # 14.5 dB peak at 400 MHz


@pytest.mark.parametrize("response, low, high", [
    (dip_then_roll_off, 200e6, 500e6),
    (roll_off_then_peak, 350e6, 528e6),
])
@pytest.mark.parametrize("descending", [False, True])
def test_highest_of_two_crossings_is_the_edge(response, low, high, descending):
    downs = np.nonzero(np.diff(np.sign(db(response(GRID)) - db(response(10e6)) + 1)) < 0)[0]
    assert len(downs[GRID[downs] < 528e6]) == 2
    freq = GRID[::-1] if descending else GRID
    figures = cascade.response_figures(freq, response(freq))
    assert figures["edge_mhz"] * 1e6 == pytest.approx(crossing(response, low, high), rel=1e-3)


def test_ripple_counts_a_dip_in_the_passband():
    # The dip is 30 MHz wide, so 200 points a decade find its floor
    grid = np.logspace(6, 9, 601)
    figures = cascade.response_figures(grid, dip_then_roll_off(grid))
    band = db(dip_then_roll_off(np.geomspace(1e6, figures["edge_mhz"] * 1e6, 20001)))
    assert figures["ripple_db"] == pytest.approx(band.max() - band.min(), abs=0.01)
    assert figures["ripple_db"] > 3


@pytest.mark.parametrize("response", [
    lambda f: np.ones_like(f, dtype=complex),
    lambda f: lowpass(f, 800e6, 1 / math.sqrt(2)),        # crosses at 571 MHz
])
def test_response_that_never_crosses_fails(response):
    with pytest.raises(ngspice.SimulationError, match="never crosses"):
        cascade.response_figures(GRID, response(GRID))


def test_response_short_of_528_mhz_fails():
    freq = GRID[GRID < 500e6]
    with pytest.raises(ngspice.SimulationError, match="does not cover"):
        cascade.response_figures(freq, lowpass(freq, 300e6, 1 / math.sqrt(2)))


# SECTION FIT

@pytest.mark.parametrize("f0, q, gain", [(129e6, 0.60, 0.5), (210e6, 1.33, 2.0), (267e6, 4.63, 1.0)])
def test_fit_recovers_an_exact_section(f0, q, gain):
    assert cascade.fit_section(GRID, lowpass(GRID, f0, q, gain), f0) == pytest.approx((f0, q, gain), rel=1e-3)


@pytest.mark.parametrize("f0, q, gain", [(129e6, 0.60, 0.5), (210e6, 1.33, 2.0), (267e6, 4.63, 1.0)])
def test_fit_of_a_section_with_a_far_pole(f0, q, gain):
    # A pole at 20 f0 adds phase that the fit takes as a lower f0, by about 1 / (2 * 20 * Q)
    s = 2j * math.pi * GRID
    h = lowpass(GRID, f0, q, gain) / (1 + s / (2 * math.pi * 20 * f0))
    assert cascade.fit_section(GRID, h, f0) == pytest.approx((f0, q, gain), rel=0.05)


# RAWFILES

def test_real_rawfile_is_read():
    data = cascade.read_raw(CASES / "noise_small.raw")
    assert list(data) == ["frequency", "inoise_spectrum", "onoise_rb1r1p", "onoise_spectrum"]
    assert data["frequency"] == pytest.approx([1e7, 1e8, 2e8])
    assert data["onoise_rb1r1p"] == pytest.approx([3e-9, 3.5e-9, 1.5e-9])


def test_complex_rawfile_is_read_as_magnitudes():
    data = cascade.read_raw(CASES / "noise_small_complex.raw")
    assert data["frequency"] == pytest.approx([1e7, 2e8])
    assert data["v(outp)"] == pytest.approx([0.5, 0.13])
    assert data["i(vdd)"] == pytest.approx([1e-3, 1e-3])


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("\t3.000000000000000e-09\n\n", "", "values, not"),                                 # last point cut short
    (" 2\t2.000000000000000e+08\n\t3.000000000000000e-09\n\t1.500000000000000e-09\n\t3.000000000000000e-09\n\n",
     "", "values, not"),                                                                 # last point missing
    ("No. Points: 3", "No. Points: 4", "values, not"),
    ("No. Points: 3\n", "", "no variable or point count"),
    ("No. Variables: 4", "No. Variables: 3", "not 3 variables"),
    ("\t2\tonoise_rb1r1p\tvoltage-density\n", "", "not 4 variables"),
    ("\t3.500000000000000e-09", "\t3.5000000000e-09e", "not a number"),
    ("\t3.500000000000000e-09", "\t3.5e-09\t1.0e-09", "garbled"),
    (" 1\t1.000000000000000e+08", " 7\t1.000000000000000e+08", "garbled"),
])
def test_garbled_rawfile_fails(tmp_path, old, new, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        cascade.read_raw(edited(tmp_path, "noise_small.raw", old, new))


def test_garbled_complex_value_fails(tmp_path):
    path = edited(tmp_path, "noise_small_complex.raw", "3.000000000000000e-01,-4", "3.0e-01,,-4")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        cascade.read_raw(path)


# NOISE SHARES

def made_up_noise(monkeypatch, shares, total):
    """cascade.noise on a one-section filter with ngspice and the rawfile replaced by flat made-up densities."""
    freq = np.linspace(10e6, 200e6, 5)
    flat = lambda value: np.full_like(freq, value)
    gain = 3.0
    data = {"frequency": freq, "inoise_spectrum": flat(total), "onoise_spectrum": flat(gain * total)}
    for device, power in shares.items():
        data[f"onoise_{device}"] = flat(gain * math.sqrt(power))
        data[f"onoise_{device}_thermal"] = flat(gain * math.sqrt(power))     # a component, never a device
    monkeypatch.setattr(cascade, "_run", lambda *args, **kwargs: {"idd": [1e-3]})
    monkeypatch.setattr(cascade, "read_raw", lambda path: data)
    circuit = cascade.Filter([cascade.Section(200e6, 0.7, 1.0, 1500.0).ideal()], [schematic_opamp()], ideal_bias=True)
    return cascade.noise(circuit, "unused", cascade.CORNERS["typical"])


def schematic_opamp():
    return budget.opamp(budget.read_designs(), "b1")


@pytest.mark.parametrize("factor", [0.985, 1.0, 1.015])
def test_shares_within_2_percent_of_the_total_pass(monkeypatch, factor):
    shares = {"rb1r1p": 3e-18 * factor, "n.x1a.xmpairp.nsg13_lv_nmos": 1e-18 * factor}
    result = made_up_noise(monkeypatch, shares, 2e-9)
    assert result["shares"] == pytest.approx(shares, rel=1e-9)
    assert result["vn_in_nv"] == pytest.approx(2.0)


@pytest.mark.parametrize("factor", [0.975, 1.025])
def test_shares_past_2_percent_of_the_total_fail(monkeypatch, factor):
    shares = {"rb1r1p": 3e-18 * factor, "n.x1a.xmpairp.nsg13_lv_nmos": 1e-18 * factor}
    with pytest.raises(ngspice.SimulationError, match="shares sum"):
        made_up_noise(monkeypatch, shares, 2e-9)


@pytest.mark.parametrize("factor", [0.975, 1.025])
def test_op_amp_noise_shares_past_2_percent_of_the_total_fail(monkeypatch, factor):
    shares = {"n.xa.xmpairp.nsg13_lv_nmos": 3e-18 * factor, "n.xa.xmdiodep.nsg13_lv_pmos": 1e-18 * factor}
    made_up_noise(monkeypatch, {key: value / factor for key, value in shares.items()}, 2e-9)
    data = cascade.read_raw("unused")
    for device, power in shares.items():
        data[f"onoise_{device}"] = np.full_like(data["frequency"], 3.0 * math.sqrt(power))
    with pytest.raises(ngspice.SimulationError, match="shares sum"):
        cascade.opamp_noise(schematic_opamp(), "unused", cascade.CORNERS["typical"])


@pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")
@pytest.mark.parametrize("total", [0.0, float("nan")])
def test_shares_against_no_total_fail(monkeypatch, total):
    with pytest.raises(ngspice.SimulationError, match="shares sum"):
        made_up_noise(monkeypatch, {"rb1r1p": 4e-18}, total)


@pytest.mark.parametrize("device, part", [
    ("rb1r1p", "biquad 1 R1"),
    ("rb3r4n", "biquad 3 R4"),
    ("rload", "rated load"),
    ("n.x1a.xmpairp.nsg13_lv_nmos", "biquad 1 pair"),
    ("n.x2b.xmdioden.nsg13_lv_pmos", "biquad 2 diode"),
    ("n.x3a.xmcrossp.nsg13_lv_pmos", "biquad 3 cross"),
    ("n.x1b.xmshiftn.nsg13_lv_pmos", "biquad 1 shift"),
    ("n.x1b.xmshsrcn.nsg13_lv_pmos", "biquad 1 shsrc"),
    ("n.x2a.xmtailp.nsg13_lv_nmos", "biquad 2 tail"),
    ("n.x2a.xmtail.nsg13_lv_nmos", "biquad 2 tail"),
    ("n.x3b.xmfollown.nsg13_lv_nmos", "biquad 3 follow"),
    ("n.x3b.xmsinkp.nsg13_lv_nmos", "biquad 3 sink"),
    ("n.x1a.xmref.nsg13_lv_nmos", "biquad 1 ref"),
    ("n.x1a.xmpref.nsg13_lv_pmos", "biquad 1 pref"),
    ("n.x1a.xmpref_n.nsg13_lv_nmos", "biquad 1 pref_n"),
    ("n.x2a.xmpseudopa.nsg13_lv_pmos", "biquad 2 pseudo"),
    ("r.x2b.rdeg", "biquad 2 degeneration"),
    ("r.x2b.rdegp", "biquad 2 degeneration"),
    ("n.xbias.xmn1.nsg13_lv_nmos", "bias generator"),
    ("r.xbias.xrs.rsh", "bias generator"),
])
def test_source_class_names_each_part(device, part):
    assert cascade.source_class(device) == part


@pytest.mark.parametrize("device", ["rfp", "n.xa.xmpairp.nsg13_lv_nmos", "n.x1a.xmnokit.nsg13_lv_nmos", "vdd"])
def test_source_class_refuses_an_unknown_device(device):
    with pytest.raises(ngspice.SimulationError, match="belongs to no part"):
        cascade.source_class(device)


# HAND CALCULATION: RESISTOR NOISE OF ONE BIQUAD

def test_resistor_pairs_referred_to_the_input(tmp_path, monkeypatch):
    # Ideal op-amps hold the summing node, so R1's noise adds to the input and R2's is scaled by R1/R2
    monkeypatch.setattr(schematic, "subckt", schematic.ideal_subckt)
    section = cascade.Section(2e9, 0.7071, 2.0, 1500.0).ideal()
    circuit = cascade.Filter([section], [schematic_opamp()], ideal_bias=True)
    result = cascade.noise(circuit, tmp_path, cascade.CORNERS["typical"])
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    r1_pair = result["shares"]["rb1r1p"] + result["shares"]["rb1r1n"]
    r2_pair = result["shares"]["rb1r2p"] + result["shares"]["rb1r2n"]
    assert r1_pair == pytest.approx(2 * four_kt * section.r1, rel=0.03)
    assert r2_pair == pytest.approx(2 * four_kt * section.r2 * (section.r1 / section.r2) ** 2, rel=0.03)


# TWO-TONE IM3

TIME = np.arange(1000) * 1e-9      # 1 GHz over 1 us, whole periods of 10 MHz


def tone(amplitude, mhz, time=TIME):
    return amplitude * np.cos(2 * math.pi * mhz * 1e6 * time)


def test_im3_of_a_known_cubic():
    # x = A cos(w1 t) + A cos(w2 t) through a1 x + a3 x^3 puts 3/4 a3 A^3 at 2 w1 - w2 and 2 w2 - w1
    a1, a3, amplitude = 2.0, -2.0, 0.075
    x = tone(amplitude, 30) + tone(amplitude, 40)
    hand = 20 * math.log10(0.75 * abs(a3) * amplitude ** 2 / a1)
    assert cascade.two_tone_dbc(TIME, a1 * x + a3 * x ** 3) == pytest.approx(hand, abs=0.5)


def test_doubled_im3_product_reads_6_db_higher():
    a1, a3, amplitude = 2.0, -2.0, 0.075
    x = tone(amplitude, 30) + tone(amplitude, 40)
    v = a1 * x + a3 * x ** 3
    product = tone(0.75 * a3 * amplitude ** 3, 20) + tone(0.75 * a3 * amplitude ** 3, 50)
    rise = cascade.two_tone_dbc(TIME, v + product) - cascade.two_tone_dbc(TIME, v)
    assert rise == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("products, tones", [((0.01, 0.02), (1.0, 0.5)), ((0.02, 0.01), (0.5, 1.0))])
def test_im3_is_the_larger_product_over_the_smaller_tone(products, tones):
    v = tone(products[0], 20) + tone(products[1], 50) + tone(tones[0], 30) + tone(tones[1], 40)
    assert cascade.two_tone_dbc(TIME, v) == pytest.approx(20 * math.log10(0.02 / 0.5), abs=1e-6)


# SINK MARGIN

@pytest.mark.parametrize("troughs, vdsat, index", [
    ([0.15, 0.14, 0.16], [0.10, 0.08, 0.105], 0),      # margins 50, 60 and 55 mV
    ([0.16, 0.14, 0.15], [0.105, 0.08, 0.10], 2),
])
def test_least_margin_of_unequal_outputs(troughs, vdsat, index):
    assert cascade.least_margin(troughs, vdsat) == (index, pytest.approx(0.05))


@pytest.mark.parametrize("troughs, vdsat", [([0.1, 0.2], [0.1]), ([], [])])
def test_least_margin_refuses_unpaired_lists(troughs, vdsat):
    with pytest.raises(ngspice.SimulationError, match="do not pair up"):
        cascade.least_margin(troughs, vdsat)


def test_im3_margins_are_the_least_trough_over_vdsat(monkeypatch):
    # Two sections: margin_v is read on biquad 1's four outputs, least_margin_v on all eight
    circuit = cascade.Filter([cascade.Section(200e6, 0.7, 1.0, 1500.0).ideal() for _ in range(2)],
                          [schematic_opamp()] * 2, ideal_bias=True)
    time = (np.arange(400) + 0.5) * 1e-9       # 300 ns after the 100 ns settling, whole periods of 10 MHz
    out = tone(0.15, 30, time) + tone(0.15, 40, time) + tone(0.0015, 20, time) + tone(0.0015, 50, time)
    offsets = [0.30, 0.28, 0.29, 0.31, 0.25, 0.27, 0.26, 0.29]
    nodes = [offset + (0.5 if k % 2 == 0 else -0.5) * out for k, offset in enumerate(offsets)]
    figures = {f"vdsat{k}": [0.1] for k in range(8)} | {f"vop{k}": [offset] for k, offset in enumerate(offsets)}
    monkeypatch.setattr(cascade, "_run", lambda *args: figures)
    monkeypatch.setattr(cascade, "read_table", lambda path: (time, np.column_stack([out] + nodes)))
    result = cascade.im3(circuit, "unused", cascade.CORNERS["typical"])
    kept = time >= 100e-9
    margins = [node[kept].min() - 0.1 for node in nodes]
    assert result["margins"] == pytest.approx(margins)
    assert result["margin_v"] == pytest.approx(margins[1])
    assert result["least_margin_v"] == pytest.approx(margins[4])
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.1)
