import json
from pathlib import Path

import pytest

from porvane.amplifier import stack
from porvane.amplifier.stack import StackError

CASES = Path(__file__).parent / "cases/stack"
FINGERPRINT = "0123456789abcdef"


def figures(name, tmp_path):
    """stack.figures of a case, with a fingerprint added when the case is a JSON object."""
    try:
        record = json.loads((CASES / name).read_text()) | {"fingerprint": FINGERPRINT}
    except (FileNotFoundError, ValueError, TypeError):
        return stack.figures(CASES / name, FINGERPRINT)
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return stack.figures(path, FINGERPRINT)


def test_least_margin_first_output(tmp_path):
    row = figures("least_first.json", tmp_path)
    assert row["output"] == "o1ap"
    assert row["margin_mv"] == pytest.approx(50.0)
    assert (row["trough_v"], row["vdsat_v"]) == (0.150, 0.100)
    assert row["ocm_v"] == 0.201


def test_least_margin_last_output(tmp_path):
    row = figures("least_last.json", tmp_path)
    assert row["output"] == "o1bn"
    assert row["margin_mv"] == pytest.approx(50.0)
    assert row["ocm_v"] == 0.202


@pytest.mark.parametrize("name", ["truncated.json", "no_im3.json", "text_vdsat.json", "absent.json"])
def test_figures_refuse_bad_json(tmp_path, name):
    with pytest.raises(StackError):
        figures(name, tmp_path)


def test_report_refuses_missing_run(tmp_path):
    with pytest.raises(StackError):
        stack.report(tmp_path, tmp_path / "tables.rst")
    assert not (tmp_path / "tables.rst").exists()


def test_run_refuses_no_processes(capsys):
    assert stack.main(["run", "--processes", "0"]) == 1
    assert "at least one run" in capsys.readouterr().err


def test_least_margin_is_read_on_biquad_1_when_another_op_amp_has_less(tmp_path):
    row = figures("least_elsewhere.json", tmp_path)
    assert row["output"] == "o1bn"
    assert row["margin_mv"] == pytest.approx(-28.0)
    assert row["others_mv"] == pytest.approx(-53.0)
    assert row["ocm_v"] == 0.118


def test_other_op_amps_least_margin_is_the_last_output(tmp_path):
    assert figures("least_first.json", tmp_path)["others_mv"] == pytest.approx(90.0)
