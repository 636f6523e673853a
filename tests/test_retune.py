import math

import pytest

from porvane import ngspice
from porvane.amplifier import cascade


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
