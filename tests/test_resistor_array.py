import math

import pytest

from parameter_sets import parameter_sets
from pin_labels import labels_on_pins
from porvane import build
from porvane.primitives import ParameterError, resistor_array

GOOD = dict(name="res_t", w=0.5, l=1.0, first=4, legs=3, step=1.5, switch_w=1.0, switch_l=0.13, switch_fingers=4)


def params(**changes):
    return resistor_array.ResistorArrayParams(**{**GOOD, **changes})


@pytest.fixture(scope="module")
def sets():
    return parameter_sets("resistor_array")


# THE DESIGN SERIES

@pytest.mark.parametrize("name, step", [("res_r3_8leg", 1.0703 ** 2), ("res_r4_8leg", 1.0703)])
def test_leg_ratios_follow_the_design_series(sets, name, step):
    p = sets[name]
    units = resistor_array.leg_units(p)
    ratios = resistor_array.leg_ratios(p)
    assert len(units) == 8
    for k, ratio in enumerate(ratios):
        assert ratio == units[k] / units[0]
        # each leg within half a unit of its share of the series
        assert abs(units[k] - units[0] * step ** k) <= 0.5


def test_r4_steps_hold_q_against_the_r3_steps(sets):
    # Q goes as R4 / sqrt(R3), so one code's R4 step over the square root of its R3 step stays near one
    r3 = resistor_array.leg_ratios(sets["res_r3_8leg"])
    r4 = resistor_array.leg_ratios(sets["res_r4_8leg"])
    assert all(abs(b / math.sqrt(a) - 1) < 0.015 for a, b in zip(r3, r4))


def test_fixed_resistor_is_one_leg(sets, kit):
    p = sets["res_fixed_5"]
    assert resistor_array.leg_units(p) == (5,)
    assert resistor_array.ports(p, resistor_array.validate(p, kit)) == ("A", "B", "VSS")


def test_switches_scale_with_their_legs_conductance(kit):
    p = params(first=20, legs=8, step=1.1455, switch_fingers=8)
    sizes = resistor_array.validate(p, kit)
    assert sizes.switch_fingers[0] == 8
    assert all(count % 2 == 0 and count >= 2 for count in sizes.switch_fingers)
    assert list(sizes.switch_fingers) == sorted(sizes.switch_fingers, reverse=True)


# PARAMETER VALIDATION

@pytest.mark.parametrize("changes, parameter", [
    (dict(w=0.495), "w"),                  # one grid step under the kit's rppd minimum
    (dict(l=0.495), "l"),
    (dict(w=0.502), "w"),                  # off the grid
    (dict(first=0), "first"),
    (dict(legs=0), "legs"),
    (dict(dummies=0), "dummies"),
    (dict(step=0.9), "step"),
    (dict(step=1.01), "step"),             # legs that round to the same count
    (dict(switch_w=0.0, switch_fingers=0), "switch_w"),  # parallel legs with no switches
    (dict(switch_fingers=3), "switch_fingers"),
    (dict(switch_fingers=0), "switch_fingers"),
    (dict(switch_l=0.125), "switch_l"),    # one grid step under the kit's MOS minimum
    (dict(switch_w=0.295), "switch_w"),
    (dict(switch_fingers=100), "switch_fingers"),  # the switch row over the kit's finger limit
    (dict(legs=1, switch_w=0.0), "switch_fingers"),  # fingers without a switch width
])
def test_refused_with_the_parameter_named_and_nothing_written(tmp_path, kit, changes, parameter):
    with pytest.raises(ParameterError) as caught:
        build.build([("resistor_array", params(**changes))], tmp_path, kit)
    assert caught.value.parameter == parameter
    assert f"parameter {parameter}:" in str(caught.value)
    assert not (tmp_path / "gds").exists()


def test_unit_at_the_kit_minimum_is_accepted(kit):
    assert resistor_array.validate(params(w=0.5, l=0.5), kit).w == 500


# NETLIST

def test_netlist_has_each_leg_in_series_and_every_dummy(kit):
    p = params()
    sizes = resistor_array.validate(p, kit)
    text = resistor_array.netlist(p, sizes).text()
    lines = text.splitlines()
    assert lines[0] == ".subckt res_t A B T0 T1 T2 G0 G1 G2 VSS"
    assert sizes.units == (4, 6, 9)
    bars = [line for line in lines if line.endswith("rppd w=0.5u l=1u")]
    # 19 units and, in three rows of 9 positions and a dummy at each end, 14 dummies
    assert len(bars) == 19 + 3 * 2 + (9 - 4) + (9 - 6)
    assert "XR1_0 A L1_1 VSS rppd w=0.5u l=1u" in lines
    assert "XR1_5 L1_5 T1 VSS rppd w=0.5u l=1u" in lines
    assert [line for line in lines if "sg13_lv_nmos" in line] == [
        "XS0 T0 G0 B VSS sg13_lv_nmos w=4u l=0.13u ng=4",
        "XS1 T1 G1 B VSS sg13_lv_nmos w=2u l=0.13u ng=2",
        "XS2 T2 G2 B VSS sg13_lv_nmos w=2u l=0.13u ng=2",
        "XSDUMMY B B B VSS sg13_lv_nmos w=2u l=0.13u ng=2",
    ]
    assert " m=" not in text


# LAYOUT

def labels_on_metal(path, name, kit):
    return labels_on_pins(path, name, kit, ("Metal1", "Metal2", "Metal3"))


def test_every_port_is_labelled_on_a_pin(tmp_path, kit):
    p = params()
    build.build([("resistor_array", p)], tmp_path, kit)
    found = labels_on_metal(tmp_path / "gds" / "res_t.gds", "res_t", kit)
    ports = resistor_array.ports(p, resistor_array.validate(p, kit))
    assert sorted(found) == sorted(ports)
    assert all(found.values())


def test_fixed_resistor_has_its_two_ends_and_the_rail(tmp_path, kit):
    p = params(legs=1, switch_w=0.0, switch_fingers=0)
    build.build([("resistor_array", p)], tmp_path, kit)
    assert labels_on_metal(tmp_path / "gds" / "res_t.gds", "res_t", kit) == {"A": True, "B": True, "VSS": True}
