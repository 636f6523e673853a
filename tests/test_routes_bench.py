import re
from pathlib import Path

import pytest

from parameter_sets import bench_figures, built_netlists, parameter_sets, stand_in_netlist
from porvane import ngspice
from porvane.primitives import diff_route

DECK = Path("benches/routes.sp")
ROUTES = {"straight": "route_straight", "bends": "route_bends", "long": "route_long", "narrow": "route_narrow"}
TO_VSS = 0.16e-15  # farad per um of centreline from each stand-in line to VSS
ACROSS = 0.10e-15  # farad per um from P to N
PER_ROUTE = re.compile(r"^route_(\w+)  C_P (\S+) fF  C_N (\S+) fF  C_PN (\S+) fF$", re.M)


@pytest.fixture(scope="module")
def routes():
    return parameter_sets("diff_route")


@pytest.fixture(scope="module")
def lengths(routes):
    """Centreline length in um of each route, from its path."""
    return {tag: path_length(routes[name].path) for tag, name in ROUTES.items()}


def path_length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def stand_ins(tmp_path, lengths, lines=None, across=None, strays=None, only=ROUTES):
    """Routes of ideal capacitors, per um of centreline: TO_VSS from P and from N to VSS, each times 1 plus its scale in
    lines, and ACROSS or the farad that across gives from P to N. A stray is one more capacitor, in farad per um,
    between two of the ports."""
    lines = lines or {}
    across = across or {}
    strays = strays or {}
    text = []
    for tag in only:
        name, length = ROUTES[tag], lengths[tag]
        text.append(f".subckt {name} {' '.join(diff_route.PORTS)}")
        for line in ("P", "N"):
            text.append(f"C{line} {line} VSS {TO_VSS * (1 + lines.get(tag, {}).get(line, 0)) * length}")
        text.append(f"CPN P N {across.get(tag, ACROSS) * length}")
        for number, (first, second, farad) in enumerate(strays.get(tag, [])):
            text.append(f"CS{number} {first} {second} {farad * length}")
        text.append(f".ends {name}")
    return stand_in_netlist(tmp_path, text)


def figures(tmp_path, includes):
    counts = {"cap_ff_per_um": 1, "imbalance_pct": 1, "coupling_pct": 1}
    result = bench_figures(DECK.read_text(), tmp_path, includes, counts)
    return {name: values[0] for name, values in result.items()}


def per_route(tmp_path):
    """C_P, C_N and C_PN in fF of each route, from the lines that the deck prints for each."""
    text = (tmp_path / "run/bench.out").read_text()
    found = {tag: tuple(float(value) for value in values) for tag, *values in PER_ROUTE.findall(text)}
    assert sorted(found) == sorted(ROUTES)
    return found


def imbalance(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


# THE DECK FOLLOWS THE PATHS

def test_deck_lengths_are_the_centrelines(lengths):
    deck = DECK.read_text()
    order = re.search(r"^set routes = \( (.*) \)$", deck, re.M)
    values = re.search(r"^compose lengths values (.*)$", deck, re.M)
    assert order and values, "no route list or lengths in the deck"
    assert order.group(1).split() == list(ROUTES)
    assert [float(value) for value in values.group(1).split()] == [lengths[tag] for tag in ROUTES]
    for tag, name in ROUTES.items():
        assert re.search(rf"^X{tag} p_{tag} n_{tag} 0 {name}$", deck, re.M), f"no instance of {name}"


def test_p_and_n_lengths_follow_the_turns(routes, lengths, kit):
    # The turns of every set but route_narrow cancel. route_narrow turns right once more than left, which lengthens P by
    # one line pitch (0.41 um) and shortens N by as much.
    for tag, name in ROUTES.items():
        sizes = diff_route.validate(routes[name], kit)
        step = sizes.pitch if tag == "narrow" else 0
        for (net, offset), sign in zip(diff_route.LINES[1:3], (1, -1)):
            line = diff_route.offset_line(sizes.points, offset * (sizes.pitch // 2))
            assert path_length(line) == round(lengths[tag] * 1000) + sign * step, f"{net} of {name}"


# STAND-INS OF KNOWN VALUE

def test_exact_stand_ins_read_their_values(tmp_path, lengths):
    result = figures(tmp_path, stand_ins(tmp_path, lengths))
    assert result["cap_ff_per_um"] == pytest.approx(0.26, rel=1e-5)
    assert result["imbalance_pct"] == pytest.approx(0, abs=1e-6)
    assert result["coupling_pct"] == pytest.approx(100 * 0.10 / 0.26, rel=1e-5)
    for tag, read in per_route(tmp_path).items():
        assert read == pytest.approx((0.26 * lengths[tag], 0.26 * lengths[tag], 0.10 * lengths[tag]), rel=1e-5)


@pytest.mark.parametrize("line, other", [("P", "N"), ("N", "P")])
def test_larger_line_sets_the_capacitance(tmp_path, lengths, line, other):
    result = figures(tmp_path, stand_ins(tmp_path, lengths, lines={"bends": {line: 0.10}}))
    assert result["cap_ff_per_um"] == pytest.approx(0.276, rel=1e-5)
    assert result["imbalance_pct"] == pytest.approx(imbalance(0.276, 0.26), rel=1e-5)
    read = dict(zip(("P", "N"), per_route(tmp_path)["bends"][:2]))
    assert read[line] == pytest.approx(0.276 * lengths["bends"], rel=1e-5)
    assert read[other] == pytest.approx(0.26 * lengths["bends"], rel=1e-5)


@pytest.mark.parametrize("scales", [
    {"straight": 0.03, "long": 0.01},  # the worst in the shortest route
    {"straight": 0.01, "long": 0.03},  # the worst in the longest
])
def test_worst_route_is_read_wherever_it_is(tmp_path, lengths, scales):
    lines = {tag: {"P": scale} for tag, scale in scales.items()}
    result = figures(tmp_path, stand_ins(tmp_path, lengths, lines=lines))
    worst = 0.16 * 1.03 + 0.10
    assert result["cap_ff_per_um"] == pytest.approx(worst, rel=1e-5)
    assert result["imbalance_pct"] == pytest.approx(imbalance(worst, 0.26), rel=1e-5)


@pytest.mark.parametrize("across", [
    {"straight": 0.14e-15, "long": 0.12e-15},
    {"straight": 0.12e-15, "long": 0.14e-15},
])
def test_largest_coupling_is_read_wherever_it_is(tmp_path, lengths, across):
    result = figures(tmp_path, stand_ins(tmp_path, lengths, across=across))
    assert result["coupling_pct"] == pytest.approx(100 * 0.14 / (0.16 + 0.14), rel=1e-5)
    assert result["imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_stray_to_vss_and_stray_to_n_are_told_apart(tmp_path, lengths):
    # 0.05 fF/um more on P: to VSS it unbalances the pair and dilutes the coupling, to N it adds to both lines and to
    # the coupling
    strays = {tag: [("P", "VSS", 0.05e-15)] for tag in ROUTES}
    to_vss = figures(tmp_path / "vss", stand_ins(tmp_path, lengths, strays=strays))
    strays = {tag: [("P", "N", 0.05e-15)] for tag in ROUTES}
    to_n = figures(tmp_path / "n", stand_ins(tmp_path, lengths, strays=strays))
    assert to_vss["cap_ff_per_um"] == pytest.approx(0.31, rel=1e-5)
    assert to_vss["imbalance_pct"] == pytest.approx(imbalance(0.31, 0.26), rel=1e-5)
    assert to_vss["coupling_pct"] == pytest.approx(100 * 0.10 / 0.31, rel=1e-5)
    assert to_n["cap_ff_per_um"] == pytest.approx(0.31, rel=1e-5)
    assert to_n["imbalance_pct"] == pytest.approx(0, abs=1e-6)
    assert to_n["coupling_pct"] == pytest.approx(100 * 0.15 / 0.31, rel=1e-5)


# MISSING OR GARBLED NETLISTS FAIL

def test_missing_route_fails(tmp_path, lengths):
    includes = stand_ins(tmp_path, lengths, only=("straight", "bends"))
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(DECK.read_text(), tmp_path / "run", includes=includes)
    assert "cap_ff_per_um" not in (tmp_path / "run/bench.out").read_text()


def test_route_without_wiring_fails(tmp_path, kit):
    # The schematic of a route is its three ports and nothing else
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(DECK.read_text(), tmp_path / "run", includes=built_netlists(tmp_path / "build", kit, "diff_route"))
    out = (tmp_path / "run/bench.out").read_text()
    assert "holds no wiring" in out
    assert not re.search(r"^(cap_ff_per_um|imbalance_pct|coupling_pct) =", out, re.M)


def test_route_with_wrong_ports_fails(tmp_path, lengths):
    path = stand_ins(tmp_path, lengths)[0]
    path.write_text(path.read_text().replace(".subckt route_bends P N VSS", ".subckt route_bends P N"))
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(DECK.read_text(), tmp_path / "run", includes=[path])


# THE KIT'S WIRING CAPACITANCE

def kit_capacitance(kit, keyword, *layers):
    """A number of the nominal part of the kit's Magic extraction table: aF/um2 for an overlap, aF/um for a fringe, and
    for a sidewall its figure and offset."""
    text = (kit.root / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    nominal = re.search(r"^\s*variants \(\)\s*$(.*?)^\s*variants ", text, re.M | re.S)
    assert nominal, "no nominal capacitances in the kit's extraction table"
    names = r"\s+".join((keyword, *layers))
    pattern = rf"^\s*{names}\s+(\S+)(?:[ \t]+(\S+))?\s*$"
    match = re.search(pattern, nominal.group(1), re.M)
    assert match, f"no {keyword} {' '.join(layers)} in the kit's extraction table"
    return tuple(float(value) for value in match.groups() if value is not None)


def test_hand_calculation_of_the_straight_route_from_the_kit_tables(routes, kit):
    # Hand calculation, in aF/um, for a 0.4 um Metal3 line over a Metal2 plane with grounded neighbours 0.4 um away on
    # both sides, from the nominal table: area 67.225 x 0.4 = 26.9, fringe to the plane 49.537 on each edge = 99.1, and
    # sidewall 37.679 / (0.4 - 0.045) = 106.1 to each neighbour = 212.3 (Magic divides the sidewall figure by the
    # separation plus the offset). That is 0.338 fF/um with the whole fringe and 0.239 fF/um with the fringe wholly
    # shielded by the neighbours. The routes datasheet compares these bounds with the bench's figure on the extracted
    # route_straight of a signoff run.
    (area,) = kit_capacitance(kit, "defaultoverlap", "allm3", "metal3", "allm2", "metal2")
    (fringe,) = kit_capacitance(kit, "defaultsideoverlap", "allm3", "metal3", "allm2", "metal2")
    sidewall, offset = kit_capacitance(kit, "defaultsidewall", "allm3", "metal3")
    assert (area, fringe, sidewall, offset) == (67.225, 49.537, 37.679, -0.045)
    params = routes["route_straight"]
    assert (params.metal, params.shield_metal, params.width, params.spacing) == ("Metal3", "Metal2", 0.4, 0.4)
    width, spacing = params.width, params.spacing
    shielded = (area * width + 2 * sidewall / (spacing + offset)) * 1e-3
    whole = shielded + 2 * fringe * 1e-3
    assert (shielded, whole) == pytest.approx((0.239, 0.338), abs=1e-3)

