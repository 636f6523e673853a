import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from porvane import ngspice
from porvane.amplifier import benches, bias, headroom, opamp, schematic

ROOT = Path(__file__).parents[1]
DECKS = ROOT / "benches"
SETS = ("opamp_b1", "opamp_rest")
IDEAL_BIAS = """.subckt bias_ref IB0 IB1 WELL VDD VSS
Iout0 VDD IB0 10u
Iout1 VDD IB1 10u
Vwell VDD WELL 0.3
.ends bias_ref
"""


def write_cells(folder, texts):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The netlists of cells/opamp.toml's sets and bias reference."""
    return write_cells(tmp_path_factory.mktemp("cells"), opamp.netlists(opamp.read(ROOT / "cells/opamp.toml")))


# LOOP GAIN AGAINST A HAND CALCULATION

def admittance_standin(name, g, gx, gin=1e-4):
    """The op-amp's ports with G from XP and from XN to a DC level, a cross transconductance gx from the other node,
    an input transconductance gin, and the outputs copying XP and XN."""
    return f""".subckt {name} INP INN OUTP OUTN XP XN IB VDD VSS WELL
Vlevel LEVEL VSS 0.7
Rloadp XP LEVEL {1 / g:.9g}
Rloadn XN LEVEL {1 / g:.9g}
Gcrossp XP LEVEL XN LEVEL {gx:.9g}
Gcrossn XN LEVEL XP LEVEL {gx:.9g}
Gpairp XN LEVEL INP INN {gin:.9g}
Gpairn XP LEVEL INN INP {gin:.9g}
Eoutp OUTP VSS XP VSS 1
Eoutn OUTN VSS XN VSS 1
Rib IB VSS 50k
.ends {name}
"""


def load_figures(tmp_path, b1, rest):
    """load.sp's figures with each set replaced by a stand-in of (G, gx) in siemens."""
    texts = {"standin.spice": admittance_standin("opamp_b1", *b1) + admittance_standin("opamp_rest", *rest) +
             IDEAL_BIAS}
    paths = write_cells(tmp_path / "cells", texts)
    return benches.run(DECKS / "load.sp", "typical", tmp_path / "run", cells=paths)


@pytest.mark.parametrize("b1, rest", [((1e-3, 0.6e-3), (1e-3, 1.5e-3)), ((1e-3, 1.5e-3), (1e-3, 0.6e-3))])
def test_loop_gain_reads_gx_over_g(tmp_path, b1, rest):
    figures = load_figures(tmp_path, b1, rest)
    for k, (g, gx) in enumerate((b1, rest)):
        assert figures["loop_gain"][k] == pytest.approx(gx / g, rel=0.01)
        assert figures["yc_ms"][k] == pytest.approx((g + gx) * 1e3, rel=0.01)
        assert figures["yd_ms"][k] == pytest.approx((g - gx) * 1e3, rel=0.01)


def test_latch_reads_a_negative_yd_and_a_loop_gain_above_one(tmp_path):
    figures = load_figures(tmp_path, (1e-3, 0.6e-3), (1e-3, 1.5e-3))
    assert figures["yd_ms"][1] < 0
    assert figures["loop_gain"][1] > 1


def test_latch_just_short_of_yc_plus_yd_at_zero_reads_far_above_one(tmp_path):
    figures = load_figures(tmp_path, (1e-3, 0.6e-3), (1e-5, 1e-3))
    assert figures["loop_gain"][1] == pytest.approx(100, rel=0.01)


def test_yc_plus_yd_just_below_zero_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        load_figures(tmp_path, (1e-3, 0.6e-3), (-1e-5, 1e-3))
    assert "Yc + Yd is not positive" in (tmp_path / "run/bench.out").read_text()


# OPEN-LOOP GAIN AGAINST A HAND CALCULATION

def two_pole_standin(name, gain, first_hz, second_hz):
    """The op-amp's ports with a differential gain of two poles, 0.25 V of output common mode, and 1 mA from VDD."""
    r1, r2 = 50e3, 1e3
    gm = gain / r1
    return f""".subckt {name} INP INN OUTP OUTN XP XN IB VDD VSS WELL
Vlevel LEVEL VSS 0.7
Vcm CM VSS 0.25
Gfirstp LEVEL XP INP INN {gm:.9g}
Gfirstn LEVEL XN INN INP {gm:.9g}
Rfirstp XP LEVEL {r1:.9g}
Rfirstn XN LEVEL {r1:.9g}
Cfirstp XP LEVEL {1 / (2 * math.pi * first_hz * r1):.9g}
Cfirstn XN LEVEL {1 / (2 * math.pi * first_hz * r1):.9g}
Esecondp YP LEVEL XP LEVEL 1
Esecondn YN LEVEL XN LEVEL 1
Rsecondp YP ZP {r2:.9g}
Rsecondn YN ZN {r2:.9g}
Csecondp ZP LEVEL {1 / (2 * math.pi * second_hz * r2):.9g}
Csecondn ZN LEVEL {1 / (2 * math.pi * second_hz * r2):.9g}
Eoutp OUTP CM ZP LEVEL 0.5
Eoutn OUTN CM ZN LEVEL 0.5
Rsupply VDD VSS 1.2k
Rib IB VSS 50k
.ends {name}
"""


def two_pole_figures(gain, first_hz, second_hz):
    response = lambda f: gain / abs((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))
    unity = optimize.brentq(lambda f: response(f) - 1, first_hz, 100 * second_hz)
    margin = 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))
    return 20 * math.log10(gain), unity / 1e9, margin


@pytest.mark.parametrize("b1, rest", [((100, 10e6, 2e9), (30, 20e6, 1e9)), ((30, 20e6, 1e9), (100, 10e6, 2e9))])
def test_open_loop_figures_of_two_poles(tmp_path, b1, rest):
    texts = {"standin.spice": two_pole_standin("opamp_b1", *b1) + two_pole_standin("opamp_rest", *rest) + IDEAL_BIAS}
    paths = write_cells(tmp_path / "cells", texts)
    figures = benches.run(DECKS / "opamp_ac.sp", "typical", tmp_path / "run", cells=paths)
    for k, poles in enumerate((b1, rest)):
        gain_db, gbw_ghz, margin = two_pole_figures(*poles)
        assert figures["dc_gain_db"][k] == pytest.approx(gain_db, abs=0.01)
        assert figures["gbw_ghz"][k] == pytest.approx(gbw_ghz, rel=0.01)
        assert figures["phase_margin_deg"][k] == pytest.approx(margin, abs=0.5)
        assert figures["idd_ma"][k] == pytest.approx(1.0, rel=1e-3)
        assert figures["ocm_v"][k] == pytest.approx(0.25, abs=1e-4)


# GM RATIO

def test_gm_ratio_follows_the_cross_device_width(tmp_path):
    # Balanced, a cross device sits at its diode's bias, so equal devices read one
    sets = opamp.read(ROOT / "cells/opamp.toml")
    diode = sets["opamp_b1"].diode
    wider = replace(sets["opamp_b1"], cross=replace(diode, w=diode.w * 1.1))
    equal = replace(sets["opamp_rest"], cross=sets["opamp_rest"].diode)
    texts = {"opamp_b1.spice": schematic.subckt("opamp_b1", wider),
             "opamp_rest.spice": schematic.subckt("opamp_rest", equal),
             "bias_ref.spice": bias.read(ROOT / "cells/bias.toml").subckt("bias_ref", 2)}
    figures = benches.run(DECKS / "gm.sp", "typical", tmp_path / "run", cells=write_cells(tmp_path / "cells", texts))
    assert figures["gm_ratio"][:2] == pytest.approx([1.1, 1.1], rel=0.01)
    assert figures["gm_ratio"][2:] == pytest.approx([1.0, 1.0], abs=1e-3)


def test_gm_bench_is_the_load_bench():
    circuit = lambda deck: [line for line in deck.read_text().split(".control")[0].splitlines()[1:]
                            if not line.startswith("*")]
    assert circuit(DECKS / "gm.sp") == circuit(DECKS / "load.sp")


# HEADROOM READER

def raw_vectors(values, set_name="b1", model="nmos"):
    """Rawfile vectors of devices given as {device: (vds, vdss)} or {device: [vds over time]}."""
    vectors = {}
    for device, value in values.items():
        path = f"@n.x{set_name}.{device}.nsg13_lv_{model}"
        if isinstance(value, tuple):
            vectors[f"v({path}[vds])"] = np.array([value[0]])
            vectors[f"v({path}[vdss])"] = np.array([value[1]])
        else:
            vectors[f"v({path}[vds])"] = np.array(value)
    return vectors


def two_sets(op_b1, tran_b1):
    op = raw_vectors(op_b1) | raw_vectors({"xmref": (0.6, 0.1)}, "rest")
    tran = raw_vectors(tran_b1) | raw_vectors({"xmref": [0.6, 0.5]}, "rest")
    return headroom.margins(op, tran)


@pytest.mark.parametrize("order", [("xmsinkp", "xmtailp", "xmpairp"), ("xmpairp", "xmtailp", "xmsinkp")])
def test_least_operating_point_margin_first_or_last(order):
    op = dict(zip(order, [(0.20, 0.15), (0.40, 0.10), (0.50, 0.20)]))
    result = two_sets(op, {device: [0.6] for device in order})
    assert headroom.least(result["b1"], 0) == (order[0], pytest.approx(0.05))
    reversed_op = dict(zip(order, [(0.50, 0.20), (0.40, 0.10), (0.20, 0.15)]))
    result = two_sets(reversed_op, {device: [0.6] for device in order})
    assert headroom.least(result["b1"], 0) == (order[2], pytest.approx(0.05))


@pytest.mark.parametrize("troughs, index", [([[0.3, 0.12], [0.3, 0.2], [0.3, 0.25]], 0),
                                            ([[0.3, 0.25], [0.3, 0.2], [0.3, 0.12]], 2)])
def test_least_trough_margin_first_or_last(troughs, index):
    devices = ("xmsinkp", "xmtailp", "xmpairp")
    result = two_sets({device: (0.3, 0.1) for device in devices}, dict(zip(devices, troughs)))
    assert headroom.least(result["b1"], 1) == (devices[index], pytest.approx(0.02))


def test_trough_takes_vdsat_from_the_operating_point():
    result = two_sets({"xmsinkp": (0.30, 0.10)}, {"xmsinkp": [0.35, 0.18, 0.40]})
    assert result["b1"]["xmsinkp"] == pytest.approx((0.20, 0.08))


def test_margin_just_below_zero_reads_negative():
    result = two_sets({"xmsinkp": (0.30, 0.10), "xmcrossp": (0.1, 0.1001)}, {"xmsinkp": [0.3], "xmcrossp": [0.2]})
    lines = headroom.report(result)
    assert lines[0] == "margin_op_mv = -0.1"
    assert "xmcrossp at the operating point" in lines[4]


def test_report_prints_b1_then_rest_and_names_no_figure():
    result = two_sets({"xmsinkp": (0.30, 0.10)}, {"xmsinkp": [0.25]})
    lines = headroom.report(result)
    assert ngspice.figures("\n".join(lines)) == {"margin_op_mv": [pytest.approx(200), pytest.approx(500)],
                                                  "margin_trough_mv": [pytest.approx(150), pytest.approx(400)]}
    assert lines[4:] == ["least margin of b1: xmsinkp at the operating point, xmsinkp at the trough",
                         "least margin of rest: xmref at the operating point, xmref at the trough"]


@pytest.mark.parametrize("op, tran, message", [
    ({"v(@n.xb1.xmsinkp.nsg13_lv_nmos[vds])": [0.3]}, {}, "no vdss of b1 xmsinkp"),
    ({}, {}, "no transistor of set b1"),
    ({"v(@n.xb1.xmsinkp.nsg13_lv_nmos[vds])": [float("nan")], "v(@n.xb1.xmsinkp.nsg13_lv_nmos[vdss])": [0.1]}, {},
     "vds of b1 xmsinkp is not a number"),
])
def test_missing_or_garbled_device_fails(op, tran, message):
    op = {name: np.array(v) for name, v in op.items()} | raw_vectors({"xmref": (0.6, 0.1)}, "rest")
    tran = raw_vectors({"xmsinkp": [0.3]}) | raw_vectors({"xmref": [0.6]}, "rest")
    with pytest.raises(ngspice.SimulationError, match=message):
        headroom.margins(op, tran)


def test_device_missing_from_the_transient_fails():
    op = raw_vectors({"xmsinkp": (0.3, 0.1), "xmtailp": (0.3, 0.1)}) | raw_vectors({"xmref": (0.6, 0.1)}, "rest")
    tran = raw_vectors({"xmsinkp": [0.3]}) | raw_vectors({"xmref": [0.6]}, "rest")
    with pytest.raises(ngspice.SimulationError, match="name other devices"):
        headroom.margins(op, tran)


def test_post_without_its_rawfiles_fails(tmp_path, capsys):
    assert headroom.main([str(tmp_path)]) == 1
    assert "headroom_op.raw" in capsys.readouterr().err


def test_post_with_a_garbled_rawfile_fails(tmp_path, capsys):
    (tmp_path / headroom.OPERATING_POINT).write_text("Title: cut short\nNo. Variables: 2\n")
    (tmp_path / headroom.TRANSIENT).write_text("Title: cut short\n")
    assert headroom.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_headroom_saves_every_transistor_of_both_sets():
    saved = {word for line in (DECKS / "headroom.sp").read_text().splitlines() if line.startswith("save ")
             for word in line.split()[1:]}
    texts = opamp.netlists(opamp.read(ROOT / "cells/opamp.toml"))
    for name in SETS:
        transistors = [line.split() for line in texts[f"{name}.spice"].splitlines() if line.startswith("XM")]
        assert transistors
        for words in transistors:
            path = f"@n.x{name.removeprefix('opamp_')}.{words[0].lower()}.n{words[5]}"
            assert {f"{path}[vds]", f"{path}[vdss]"} <= saved


# THE BENCHES ON THE SETS

def test_benches_on_the_sets_print_their_figures(tmp_path, cells):
    load = benches.run(DECKS / "load.sp", "typical", tmp_path / "load", cells=cells)
    for loop, yc, yd in zip(load["loop_gain"], load["yc_ms"], load["yd_ms"]):
        assert 0 < loop < 1
        assert loop == pytest.approx((yc - yd) / (yc + yd), rel=1e-4)
    ac = benches.run(DECKS / "opamp_ac.sp", "typical", tmp_path / "ac", cells=cells)
    assert all(0 < gbw < 10 for gbw in ac["gbw_ghz"])


def test_headroom_drives_150_mv_a_side(tmp_path, cells):
    figures = benches.run(DECKS / "headroom.sp", "typical", tmp_path, cells=cells)
    assert figures["peak_mv"] == pytest.approx([150, 150], rel=0.02)
    assert "least margin of b1:" in (tmp_path / "post.out").read_text()


# A DECK THAT PRINTS TOO LITTLE

def test_deck_missing_a_figure_fails(tmp_path, cells):
    deck = tmp_path / "load.sp"
    deck.write_text("".join(line for line in (DECKS / "load.sp").read_text().splitlines(keepends=True)
                            if not line.startswith('echo "loop_gain')))
    with pytest.raises(ngspice.SimulationError, match="printed 0 values of loop_gain, not 2"):
        benches.run(deck, "typical", tmp_path / "run", cells=cells)


def test_deck_printing_one_set_only_fails(tmp_path, cells):
    deck = tmp_path / "gm.sp"
    deck.write_text("".join(line for line in (DECKS / "gm.sp").read_text().splitlines(keepends=True)
                            if 'echo "gm_ratio = $&ratio_rest' not in line))
    with pytest.raises(ngspice.SimulationError, match="printed 2 values of gm_ratio, not 4"):
        benches.run(deck, "typical", tmp_path / "run", cells=cells)


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no cell netlist"):
        benches.run(DECKS / "load.sp", "typical", tmp_path, cells=[tmp_path / "opamp_b1.spice"])


def test_deck_of_no_bench_fails(tmp_path, cells):
    with pytest.raises(ngspice.SimulationError, match="not an op-amp bench"):
        benches.run(DECKS / "pair.sp", "typical", tmp_path, cells=cells)
