from pathlib import Path

import pytest

from porvane.amplifier import opamp, schematic
from porvane.amplifier.opamp import OpampError

ROOT = Path(__file__).parents[1]


def written(tmp_path, text):
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def committed():
    return (ROOT / opamp.PARAMETERS).read_text()


def test_committed_sets_read_and_draw_the_degeneration_in_rppd(committed, tmp_path):
    sets = opamp.read(written(tmp_path, committed))
    assert list(sets) == list(opamp.SETS)
    for name, amplifier in sets.items():
        text = schematic.subckt(name, amplifier)
        assert "rppd" in text and "\nRdeg" not in text


@pytest.mark.parametrize("change, message", [
    (lambda t: t.split("[opamp_rest]")[0], "missing opamp_rest"),
    (lambda t: t + "\n[opamp_extra]\npair = [1, 0.13, 4]\n", "unknown opamp_extra"),
    (lambda t: t.replace("[opamp_b1]\n", "[opamp_b1]\nspeed = 1\n", 1), "opamp_b1: unknown key speed"),
    (lambda t: t.replace("[opamp_b1]\n", "[opamp_b1]\npseudo_ohm = 1e8\n", 1), "pseudo_ohm is a study stand-in"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("degeneration_um")),
     "degeneration_um must be"),
    (lambda t: t.replace("pair = [", "pair = [2, ", 1), "pair must be \\[total width um, length um, fingers\\]"),
    (lambda t: t.replace("[opamp_b1]", "[opamp_b1", 1), "opamp.toml"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("cross =")), "opamp_b1: no cross"),
])
def test_garbled_sets_fail_naming_the_file_and_the_key(committed, tmp_path, change, message):
    with pytest.raises(OpampError, match=message):
        opamp.read(written(tmp_path, change(committed)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OpampError, match="no such file"):
        opamp.read(tmp_path / "none.toml")


def test_netlists_hold_every_set_and_the_bias_reference(committed, tmp_path):
    texts = opamp.netlists(opamp.read(written(tmp_path, committed)))
    assert sorted(texts) == sorted([f"{name}.spice" for name in opamp.SETS] + [f"{opamp.BIAS}.spice"])
    assert texts[f"{opamp.BIAS}.spice"].startswith(f".subckt {opamp.BIAS} IB0 IB1 WELL VDD VSS")
