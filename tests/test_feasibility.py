import json

import pytest

from porvane.amplifier import feasibility
from porvane.amplifier.feasibility import FeasibilityError


def whole_record():
    opamp = {"total_ma": 1.0, "idd_ma": 0.99, "dc_gain_db": 6.0, "gbw_ghz": 0.9, "ocm_v": 0.22}
    point = {"code": 3, "f0_hz": 265e6, "q": 1.6, "shift": 0.01}
    return {"commit": "abc1234",
            "rows": {feasibility.row_key(*row): dict(opamp) for row in feasibility.ROWS},
            "long_loads": {feasibility.row_key(*row): dict(opamp, gbw_ghz=0.3) for row in feasibility.ROWS},
            "section": {"level_ohm": 1500.0, "load_ohm": 3000.0, "uncorrected": {"q": 0.9},
                        "design": {"q": 1.6, "biquad": {"r4": 6800.0}},
                        "corners": {corner: {"before": dict(point), "after": dict(point)}
                                    for corner in feasibility.CORNERS}}}


def written(tmp_path, record):
    path = tmp_path / "feasibility.json"
    path.write_text(json.dumps(record))
    return path


# HAND SIZES

@pytest.mark.parametrize("current, ratio", feasibility.ROWS)
def test_hand_sizings_draw_their_rated_current(current, ratio):
    amplifier = feasibility.hand_opamp(feasibility.SIZES[current], ratio)
    assert feasibility.total_ma(amplifier) == pytest.approx(float(current.split()[0]), rel=0.05)


@pytest.mark.parametrize("long_loads", [False, True])
def test_cross_pair_is_the_ratio_of_the_diode(long_loads):
    amplifier = feasibility.hand_opamp(feasibility.SIZES["1.0 mA"], 0.7, long_loads)
    assert amplifier.cross.w == pytest.approx(0.7 * amplifier.diode.w)
    assert amplifier.cross.l == amplifier.diode.l == (0.5 if long_loads else 0.13)


def test_long_loads_keep_about_the_loads_w_over_l():
    short = feasibility.hand_opamp(feasibility.SIZES["1.0 mA"], 0.95)
    long = feasibility.hand_opamp(feasibility.SIZES["1.0 mA"], 0.95, long_loads=True)
    assert long.diode.w / long.diode.l == pytest.approx(short.diode.w / short.diode.l, rel=0.05)


def test_ideal_bias_reference_keeps_the_cells_ports():
    assert feasibility.ideal_bias_ref(10).splitlines()[0] == ".subckt bias_ref IB0 IB1 WELL VDD VSS"


# REPORT

def test_report_of_a_whole_record_lists_every_earlier_figure(tmp_path):
    text = feasibility.report(written(tmp_path, whole_record()))
    assert ".. list-table::" in text
    for figure in ("12.6", "1.14", "0.61", "+0.071", "-0.015"):
        assert f"     - {figure}\n" in text


def test_report_fails_on_a_missing_record(tmp_path):
    with pytest.raises(FeasibilityError, match="no such record"):
        feasibility.report(tmp_path / "feasibility.json")


def test_report_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "feasibility.json"
    path.write_text('{"rows": ')
    with pytest.raises(FeasibilityError, match="not JSON"):
        feasibility.report(path)


@pytest.mark.parametrize("damage, message", [
    (lambda record: record["rows"].pop("1.9 mA, 0.70"), "no rows.1.9 mA, 0.70.idd_ma"),
    (lambda record: record["long_loads"]["1.0 mA, 0.95"].update(gbw_ghz="fast"), "gbw_ghz is not a number"),
    (lambda record: record["section"]["corners"]["fast_cold"].pop("after"), "no section.corners.fast_cold.after"),
    (lambda record: record.update(section={"error": "no fit"}), "the section failed: no fit"),
])
def test_report_fails_on_a_missing_or_wrong_figure(tmp_path, damage, message):
    record = whole_record()
    damage(record)
    with pytest.raises(FeasibilityError, match=message):
        feasibility.report(written(tmp_path, record))
