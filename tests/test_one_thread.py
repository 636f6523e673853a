import tomllib
from pathlib import Path

import pytest

from porvane import ngspice
from porvane.amplifier import budget, cascade, gmid

ROOT = Path(__file__).parents[1]
CONFIGURATIONS = ("primitives", "opamp", "lpf")


def recorded_decks(monkeypatch):
    """Every deck the library writes, as handed to ngspice.run, with made-up figures in return."""
    decks = []

    def run(deck, folder, **corner):
        decks.append(deck)
        printed = [word for line in deck.splitlines() if line.startswith("print") for word in line.split()[1:]]
        return {name: [1.0] for name in printed}

    monkeypatch.setattr(ngspice, "run", run)
    typical = cascade.CORNERS["typical"]
    cascade._run("Vdd vdd 0 {vdd}\n", "op", "unused", typical)
    cascade.passive_factors(typical, "unused")
    budget.decoder_leakage("typical", "unused")
    return decks + [gmid.deck(device) for device in gmid.DEVICES]


# EVERY DECK

def test_every_library_deck_opens_its_control_block_with_one_thread(monkeypatch):
    decks = recorded_decks(monkeypatch)
    assert len(decks) == 6      # passive_factors runs at typical and at the corner
    for deck in decks:
        ngspice.check_one_thread(deck)


@pytest.mark.parametrize("bench", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_every_bench_opens_its_control_block_with_one_thread(bench):
    lines = bench.read_text().splitlines()
    assert lines[lines.index(".control") + 1] == ngspice.ONE_THREAD
    ngspice.check_one_thread(bench.read_text())


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_every_configuration_starts_ngspice_with_one_thread(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    assert ngspice.ONE_THREAD in configuration["spice"]["init"]


# A DECK THAT FORGETS IT

@pytest.mark.parametrize("deck", [
    "* no control\nR1 a 0 1k\n.end\n",
    "* op first\nR1 a 0 1k\n.control\nop\nset num_threads=1\n.endc\n.end\n",
    "* two threads\nR1 a 0 1k\n.control\nset num_threads=2\nop\n.endc\n.end\n",
    "* second block\nR1 a 0 1k\n.control\nset num_threads=1\n.endc\n.control\nop\n.endc\n.end\n",
])
def test_run_refuses_a_deck_without_one_thread(tmp_path, deck):
    with pytest.raises(ngspice.SimulationError, match="set num_threads=1"):
        ngspice.run(deck, tmp_path)
    assert not (tmp_path / "bench.out").exists()
