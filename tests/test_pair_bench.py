import re
from pathlib import Path

import pytest

from porvane import build, ngspice

DECK = Path("benches/pair.sp")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("build")
    return [spice for _, spice in build.build(build.read_cells("cells/primitives.toml"), out, kit)]


def with_gate_sources(deck, instance, on_a, on_b):
    """Put a source in series with each gate of one pair: the pair sees its gate lower by that much."""
    pattern = re.compile(rf"^({instance} \S+ \S+) (\S+) (\S+) (.*)$", re.M)
    match = pattern.search(deck)
    assert match, f"no instance {instance} in the deck"
    gate_a, gate_b = match.group(2), match.group(3)
    line = f"{match.group(1)} {gate_a}_dut {gate_b}_dut {match.group(4)}\n"
    line += f"Vtesta {gate_a} {gate_a}_dut {on_a}\nVtestb {gate_b} {gate_b}_dut {on_b}"
    return deck[:match.start()] + line + deck[match.end():]


def offsets(deck, folder, netlists):
    result = ngspice.run(deck, folder, includes=netlists)["offset_mv"]
    assert len(result) == 6
    return result


def test_matched_schematic_reads_no_offset(tmp_path, netlists):
    assert offsets(DECK.read_text(), tmp_path, netlists) == pytest.approx([0] * 6, abs=1e-3)


@pytest.mark.parametrize("instance, index", [("Xn4", 0), ("Xn8", 1), ("Xp8", 2), ("Xn8e", 3), ("Xn4s", 4), ("Xp4w", 5)])
def test_added_millivolt_reads_one_millivolt(tmp_path, netlists, instance, index):
    deck = with_gate_sources(DECK.read_text(), instance, "1m", "0")
    assert offsets(deck, tmp_path, netlists)[index] == pytest.approx(1.0, abs=0.005)


def test_sources_on_both_gates_subtract(tmp_path, netlists):
    deck = with_gate_sources(DECK.read_text(), "Xn4", "1m", "0.4m")
    assert offsets(deck, tmp_path, netlists)[0] == pytest.approx(0.6, abs=0.005)


def test_offset_on_gate_b_reads_as_its_magnitude(tmp_path, netlists):
    deck = with_gate_sources(DECK.read_text(), "Xp8", "0", "1m")
    assert offsets(deck, tmp_path, netlists)[2] == pytest.approx(1.0, abs=0.005)


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures("offset_mv = nan(0x1)x")


def test_failed_simulation_fails(tmp_path, netlists):
    deck = DECK.read_text().replace("pair_n4\n", "pair_nokit\n", 1)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path, includes=netlists)
