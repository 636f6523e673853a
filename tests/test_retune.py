import math

import pytest

from porvane import ngspice
from porvane.amplifier import cascade

TARGET = cascade.EDGE_HZ


def dipped_edge(code):
    """Edge against code as plain_1 gave it at ff_hot_low: above code 0.998 a passband dip under the 1 dB line
    takes the edge down to the dip, and below code 0.8 the response never crosses the line."""
    if code < 0.8:
        raise ngspice.SimulationError("the response never crosses 1 dB below its 10 MHz gain under 528 MHz")
    edge = 134e6 / code if code > 0.998 else 259.3e6 / code
    return edge, {"edge_mhz": edge / 1e6}


def steep_edge(code):
    """As plain_1p4 gave it at ff_hot_low: the edge falls faster as the dip nears the 1 dB line, and jumps at 0.99."""
    if code < 0.8:
        raise ngspice.SimulationError("the response never crosses 1 dB below its 10 MHz gain under 528 MHz")
    edge = 134e6 / code if code > 0.99 else 284e6 / code - 1.5e9 * (code - 0.85) ** 2
    return edge, {"edge_mhz": edge / 1e6}


@pytest.mark.parametrize("edge_at", [dipped_edge, steep_edge])
def test_code_found_behind_a_jump(edge_at):
    code, figures = cascade.solve_code(edge_at, TARGET, 20)
    assert figures["edge_mhz"] == pytest.approx(264.6, rel=5e-4)


@pytest.mark.parametrize("scale", [0.72, 1.18])
def test_code_found_far_from_one(scale):
    code, _ = cascade.solve_code(lambda c: (TARGET * scale / c, {}), TARGET, 8)
    assert code == pytest.approx(scale, rel=5e-4)


def test_jump_over_the_target_fails():
    edge_at = lambda c: ((300e6 if c < 0.98 else 200e6) / c, {})
    with pytest.raises(ngspice.SimulationError):
        cascade.solve_code(edge_at, TARGET, 20)


def retune_on(monkeypatch, edge_of_code, rounds=16):
    """retune against a made-up edge, in MHz, as a function of the code."""
    monkeypatch.setattr(cascade, "ac", lambda filt, folder, corner, r, c, code: (None, [code], 1e-3))
    monkeypatch.setattr(cascade, "response_figures", lambda freq, h: {"edge_mhz": edge_of_code(h)})
    return cascade.retune(None, "unused", None, 1.0, 1.0, rounds=rounds)


def test_smooth_edge_is_reached(monkeypatch):
    code, figures = retune_on(monkeypatch, lambda code: 230 / code)
    assert code == pytest.approx(230 / 264.6, rel=1e-3)
    assert figures["code"] == code


def test_rippled_edge_stays_in_its_bracket(monkeypatch):
    # A plain secant leaves the bracket on this edge and wanders for all sixteen rounds
    code, _ = retune_on(monkeypatch, lambda code: 200 / code * (1 + 0.06 * math.sin(40 * code)))
    assert 200 / code * (1 + 0.06 * math.sin(40 * code)) == pytest.approx(264.6, rel=5e-4)


def test_equal_edges_fail_as_a_simulation_error(monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="did not reach"):
        retune_on(monkeypatch, lambda code: 100.0)


def test_edge_jumping_across_the_target_fails(monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="did not reach"):
        retune_on(monkeypatch, lambda code: 300.0 if code < 0.9 else 240.0)
