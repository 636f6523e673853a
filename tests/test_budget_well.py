import pytest

from porvane.amplifier import budget, cascade, schematic

B1 = dict(pair=[64.0, 0.13, 32], diode=[30.0, 0.13, 15], cross=[28.5, 0.13, 15], follower=[80.0, 0.13, 40],
          sink=[5.0, 0.5, 1], shifter=[40.0, 0.13, 20], shifter_source=[3.0, 0.5, 1], side_ua=390.0, out_ua=300.0,
          shift_ua=250.0)
DESIGN = {"opamps": ["b1", "b1", "b1"], "order": [2, 1, 0], "gains": [1.0, 1.0, 1.0], "levels": [1500.0] * 3}


def operating_point(monkeypatch, changes):
    data = {"opamp": {"b1": B1}, "design": {"d": DESIGN | {"changes": {"b1": changes}}}}
    filt = budget.build_filter(data, budget.design(data, "d"))
    seen = {}

    def run(body, control, folder, corner):
        seen["body"], seen["control"] = body, control
        printed = [line.split()[1] for line in control.splitlines() if line.startswith("print")]
        return {name: [2.5e-8 if name == "iwell" else 0.2] for name in printed}

    monkeypatch.setattr(cascade, "_run", run)
    return budget.operating_point(filt, None, cascade.CORNERS["slow_hot"], 1.0, 1.0, 1.0), seen


def test_well_current_read_from_the_well_source(monkeypatch):
    result, seen = operating_point(monkeypatch, {"load_bulk": "well"})
    assert "Vwell well 0" in seen["body"]
    assert "i(vwell)" in seen["control"]
    assert result["well_ua"] == pytest.approx(0.025)


def test_no_well_current_without_a_well(monkeypatch):
    result, seen = operating_point(monkeypatch, {})
    assert "vwell" not in seen["body"].lower() and "vwell" not in seen["control"]
    assert "well_ua" not in result
