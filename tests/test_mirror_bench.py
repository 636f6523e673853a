from pathlib import Path

import pytest

from parameter_sets import bench_figures, built_netlists, stand_in_netlist
from porvane import ngspice

DECK = Path("benches/mirror.sp")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, kit):
    return built_netlists(tmp_path_factory.mktemp("build"), kit, "mirror")


def stand_ins(tmp_path, n14=(4,), p=(1, 2, 4), n23=(1.5,)):
    """Mirrors made of a resistor and current-controlled sources, each output gain times the reference current."""
    def nmos(name, ports, reference, gains):
        lines = [f".subckt {name} {' '.join(ports)}", f"Vsense {reference} inner 0", "Rref inner S 10k"]
        lines += [f"F{k} D{k + 1} S Vsense {gain}" for k, gain in enumerate(gains)]
        return lines + [f".ends {name}"]

    text = nmos("mirror_n1x4", ("D1", "G", "S", "B"), "G", n14)
    text += nmos("mirror_n2x3_gate", ("D0", "D1", "G", "S", "B"), "D0", n23)
    text += [".subckt mirror_p1x1x2x4 D1 D2 D3 G S B", "Rref S inner 10k", "Vsense inner G 0"]
    text += [f"F{k} S D{k + 1} Vsense {gain}" for k, gain in enumerate(p)]
    text += [".ends mirror_p1x1x2x4"]
    return stand_in_netlist(tmp_path, text)


def errors(tmp_path, includes, deck=None):
    return bench_figures(deck or DECK.read_text(), tmp_path, includes, {"ratio_error_pct": 3})["ratio_error_pct"]


def test_schematic_mirrors_read_almost_no_error(tmp_path, netlists):
    assert errors(tmp_path, netlists) == pytest.approx([0, 0, 0], abs=0.01)


def test_exact_stand_ins_read_no_error(tmp_path):
    assert errors(tmp_path, stand_ins(tmp_path)) == pytest.approx([0, 0, 0], abs=1e-6)


def test_known_ratio_reads_its_error(tmp_path):
    # 4.08 / 4 is 2 % high, 1.5 * 0.99 is 1 % low
    result = errors(tmp_path, stand_ins(tmp_path, n14=(4.08,), n23=(1.485,)))
    assert result[0] == pytest.approx(2.0, abs=1e-4)
    assert result[2] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("gains", [
    (1 * 1.03, 2 * 1.01, 4 * 1.005),   # the worst first
    (1 * 1.005, 2 * 1.01, 4 * 1.03),   # the worst last
    (1 * 1.01, 2 * 1.03, 4 * 1.005),   # the worst in the middle
])
def test_worst_output_is_read_wherever_it_is(tmp_path, gains):
    assert errors(tmp_path, stand_ins(tmp_path, p=gains))[1] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("gains", [
    (1 * 1.02, 2 * 0.97, 4),           # negative error larger than the positive one
    (1 * 0.97, 2 * 1.02, 4),
])
def test_negative_error_counts_by_its_magnitude(tmp_path, gains):
    assert errors(tmp_path, stand_ins(tmp_path, p=gains))[1] == pytest.approx(3.0, abs=1e-4)


def test_missing_mirror_fails(tmp_path, netlists):
    deck = DECK.read_text().replace("mirror_n1x4\n", "mirror_nokit\n", 1)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path, includes=netlists)


# OUTPUTS 100 MV FURTHER FROM THEIR RAILS

def shifted(tmp_path, includes, deck=None):
    return bench_figures(deck or DECK.read_text(), tmp_path, includes, {"ratio_error_100mv_pct": 5})["ratio_error_100mv_pct"]


def test_shifted_error_keeps_its_sign(tmp_path):
    # Stand-in outputs do not depend on their drain voltage, so the shifted error is the plain one, signed
    result = shifted(tmp_path, stand_ins(tmp_path, n14=(4 * 0.98,), p=(1 * 1.01, 2, 4 * 0.97)))
    assert result == pytest.approx([-2.0, 1.0, 0.0, -3.0, 0.0], abs=1e-4)


def test_shifted_error_matches_the_output_conductance(tmp_path, netlists):
    # First order: 100 mV times gds / ids of the 1:4 output at the unshifted point
    deck = DECK.read_text().replace(".control\nset num_threads=1\nop\n", ".control\nset num_threads=1\nop\n"
                                    "let gds_n14 = @n.xn14.xm1.nsg13_lv_nmos[gds]\n"
                                    "let ids_n14 = @n.xn14.xm1.nsg13_lv_nmos[ids]\n"
                                    'echo "gds = $&gds_n14"\necho "ids = $&ids_n14"\n', 1)
    result = ngspice.run(deck, tmp_path / "run", includes=netlists)
    estimate = 100 * 0.1 * result["gds"][0] / result["ids"][0]
    assert estimate > 1
    assert result["ratio_error_100mv_pct"][0] == pytest.approx(estimate, rel=0.1)
