import pytest

from porvane.primitives import pair
from porvane.spice import SpiceError, Subckt, value


def test_port_order_and_device_parameters():
    cell = Subckt("unit", ("D", "G", "S", "B"))
    cell.device("M1", ("D", "G", "S", "B"), "sg13_lv_nmos", w=value(2.0), l=value(0.13), ng=2)
    assert cell.text().splitlines() == [
        ".subckt unit D G S B",
        "XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2",
        ".ends unit",
    ]


def test_own_subcircuit_is_repeated_without_m():
    unit = Subckt("unit", ("A", "B"))
    top = Subckt("top", ("X", "Y"))
    top.child("U1", ("X", "Y"), unit)
    top.child("U2", ("X", "Y"), unit)
    lines = top.text().splitlines()
    assert lines[1:3] == ["XU1 X Y unit", "XU2 X Y unit"]
    assert not any("m=" in line for line in lines)


def test_wrong_node_count_is_refused():
    unit = Subckt("unit", ("A", "B"))
    with pytest.raises(SpiceError, match="1 nodes for the 2 ports"):
        Subckt("top", ("X",)).child("U1", ("X",), unit)


def test_only_kit_devices_are_devices():
    with pytest.raises(SpiceError, match="not a kit device"):
        Subckt("unit", ("A",)).device("M1", ("A", "A", "A", "A"), "nmos_ideal")


def test_repeated_instance_names_are_refused():
    cell = Subckt("unit", ("A",))
    cell.device("M1", ("A", "A", "A", "A"), "sg13_lv_nmos")
    cell.device("M1", ("A", "A", "A", "A"), "sg13_lv_nmos")
    with pytest.raises(SpiceError, match="repeat"):
        cell.text()


def test_lengths_are_exact_on_the_nanometre():
    assert value(0.13) == "0.13u"
    assert value(2.005) == "2.005u"
    assert value(12.0) == "12u"


def test_pair_netlist(kit):
    params = pair.PairParams("pair_t", "sg13_lv_pmos", 1.5, 0.2, 8, "ABBA/BAAB", 1)
    text = pair.netlist(params, pair.validate(params, kit)).text()
    assert text.splitlines() == [
        ".subckt pair_t DA DB GA GB S B",
        "XMA DA GA S B sg13_lv_pmos w=12u l=0.2u ng=8",
        "XMB DB GB S B sg13_lv_pmos w=12u l=0.2u ng=8",
        "XMDUMMY S S S B sg13_lv_pmos w=6u l=0.2u ng=4",
        ".ends pair_t",
    ]
