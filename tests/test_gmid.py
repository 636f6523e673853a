import csv
from pathlib import Path

import pytest

from porvane import ngspice
from porvane.amplifier import gmid
from porvane.amplifier.gmid import GmidError

CASES = Path(__file__).parent / "cases"
NMOS, PMOS = gmid.DEVICES


def case(name, tmp_path, kit):
    """A case file with the current fingerprint in place of the word FINGERPRINT."""
    path = tmp_path / name
    path.write_text((CASES / name).read_text().replace("FINGERPRINT", gmid.fingerprint(kit)))
    return path


# PHYSICS

def test_gm_id_stays_below_q_over_kt(table_path):
    # 0.1 % above the bound covers the six digits the table keeps
    with open(table_path) as file:
        file.readline()
        rows = list(csv.DictReader(file))
    assert len(rows) > 10000
    for row in rows:
        bound = gmid.CHARGE / (gmid.BOLTZMANN * (float(row["temp_c"]) + 273.15))
        assert float(row["gm_id"]) <= bound * 1.001, row


def test_short_devices_in_weak_inversion_pass_20_per_volt(table):
    for device in gmid.DEVICES:
        assert table.at(device, "typical", 0.13, 0.4, vgs_v=0.25)["gm_id"] > 20


def test_table_covers_grid(table):
    for device in gmid.DEVICES:
        for corner, (_, temp) in gmid.CORNERS.items():
            for l_um, vds, vsb in gmid.grid_points():
                rows = table.curve(device, corner, l_um, vds, vsb)
                assert rows[-1]["vgs_v"] == pytest.approx(gmid.VGS_STOP_V)
                assert rows[0]["temp_c"] == temp


# SECOND SIMULATION

def operating_points(device, corner, points, folder, kit):
    """ids, gm, gds and fug of one device of the table's width at each (l_um, vds, vgs) of points, in one deck."""
    sign = -1 if device == PMOS else 1
    lines = [f"operating points of {device}"]
    control = []
    for k, (l_um, vds, vgs) in enumerate(points, 1):
        lines += [f"XM{k} d{k} g{k} 0 0 {device} w={gmid.W_UM}u l={l_um}u ng={gmid.FINGERS}",
                  f"Vg{k} g{k} 0 {sign * vgs}", f"Vd{k} d{k} 0 {sign * vds}"]
        name = f"@n.xm{k}.n{device}"
        control += [f"let ids{k} = abs({name}[ids])", f"let gm{k} = {name}[gm]", f"let gds{k} = {name}[gds]",
                    f"let fug{k} = {name}[fug]", f"print ids{k} gm{k} gds{k} fug{k}"]
    deck = "\n".join(lines + [".control", ngspice.ONE_THREAD, "op"] + control + [".endc", ".end"]) + "\n"
    process, temp = gmid.CORNERS[corner]
    found = ngspice.run(deck, folder, process=process, temp=temp, kit=kit)
    return [{quantity: found[f"{quantity}{k}"][0] for quantity in ("ids", "gm", "gds", "fug")}
            for k in range(1, len(points) + 1)]


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", ["typical", "slow_hot"])
def test_table_agrees_with_operating_point(table, tmp_path, kit, device, corner):
    vgs, l_um, vds = 0.5125, 0.25, 0.4
    point = table.at(device, corner, l_um, vds, vgs_v=vgs)
    run = operating_points(device, corner, [(l_um, vds, vgs)], tmp_path, kit)[0]
    width = gmid.W_UM * 1e-6
    ids = point["id_w"] * width
    gm = point["gm_id"] * ids
    assert ids == pytest.approx(run["ids"], rel=0.02)
    assert gm == pytest.approx(run["gm"], rel=0.02)
    assert gm / point["gm_gds"] == pytest.approx(run["gds"], rel=0.02)
    assert point["ft_hz"] == pytest.approx(run["fug"], rel=0.02)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_curve_starts_where_the_current_reaches_the_floor(table, tmp_path, kit, device):
    # The first row kept and the step below it, simulated again: only rows under the floor were dropped
    rows = table.curve(device, "typical", 0.25, 0.4)
    first = rows[0]["vgs_v"]
    assert first > 0
    kept, dropped = operating_points(device, "typical", [(0.25, 0.4, first), (0.25, 0.4, first - gmid.VGS_STEP_V)],
                                     tmp_path, kit)
    width = gmid.W_UM * 1e-6
    assert kept["ids"] / width >= gmid.ID_W_FLOOR > dropped["ids"] / width


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_inversion_agrees_with_operating_point(table, tmp_path, kit, device):
    # The VGS that the table gives for each gm/ID, simulated again
    targets = [(l_um, target) for l_um in (0.13, 2.0) for target in (8, 15, 22)]
    points = [(l_um, 0.4, table.at(device, "typical", l_um, 0.4, gm_id=target)["vgs_v"]) for l_um, target in targets]
    runs = operating_points(device, "typical", points, tmp_path, kit)
    assert [run["gm"] / run["ids"] for run in runs] == pytest.approx([target for _, target in targets], rel=0.01)


# GARBLED INPUTS

def test_missing_file_fails(tmp_path, kit):
    with pytest.raises(GmidError, match="no gm/ID table"):
        gmid.load(tmp_path / "gmid.csv", kit)


@pytest.mark.parametrize("name, message", [
    ("gmid_garbled_row.csv", "line 4: a value is not a number"),
    ("gmid_missing_column.csv", "missing column gamma"),
    ("gmid_wrong_first_line.csv", "first line is not the generator's note"),
    ("gmid_changed_fingerprint.csv", "stale table: rebuild with make tables"),
])
def test_garbled_table_fails(tmp_path, kit, name, message):
    with pytest.raises(GmidError, match=message):
        gmid.load(case(name, tmp_path, kit), kit)


def test_changed_fingerprint_reads_stale(tmp_path, kit):
    assert not gmid.is_current(case("gmid_changed_fingerprint.csv", tmp_path, kit), kit)
    assert gmid.is_current(case("gmid_two_branches.csv", tmp_path, kit), kit)


@pytest.mark.parametrize("device, corner, message", [
    ("nokit_nmos", "typical", "unknown device nokit_nmos"),
    (NMOS, "nokit_corner", "unknown corner nokit_corner"),
])
def test_unknown_device_or_corner_fails(tmp_path, kit, device, corner, message):
    table = gmid.load(case("gmid_two_branches.csv", tmp_path, kit), kit)
    with pytest.raises(GmidError, match=message):
        table.at(device, corner, 0.13, 0.4, vgs_v=0.2)


# LOOKUP

def test_grid_point_returns_its_row(table_path, table):
    # The reader, not the values: a grid point's row comes back as the file holds it, without interpolation
    with open(table_path) as file:
        file.readline()
        row = next(row for row in csv.DictReader(file)
                   if row["device"] == PMOS and row["corner"] == "ff_hot" and row["l_um"] == "0.35"
                   and row["vds_v"] == "0.6" and row["vsb_v"] == "-0.3" and row["vgs_v"] == "0.7")
    point = table.at(PMOS, "ff_hot", 0.35, 0.6, vgs_v=0.7, vsb_v=-0.3)
    assert point == {name: value if name in gmid.TEXT_COLUMNS else float(value) for name, value in row.items()}


def test_between_grid_points_interpolates(tmp_path, kit):
    table = gmid.load(case("gmid_two_branches.csv", tmp_path, kit), kit)
    point = table.at(NMOS, "typical", 0.13, 0.4, vgs_v=0.2125)
    assert point["gm_id"] == pytest.approx(22.5)
    assert point["id_w"] == pytest.approx(0.01 * 2 ** 0.5)


@pytest.mark.parametrize("l_um, vds_v, message", [
    (0.13 + 1e-6, 0.4, "l_um=0.130001 is not on the grid"),
    (0.2, 0.4, "l_um=0.2 is not on the grid"),
    (0.13, 0.3, "vds_v=0.3 is not on the grid"),
])
def test_off_grid_point_fails(table, l_um, vds_v, message):
    with pytest.raises(GmidError, match=message):
        table.at(NMOS, "typical", l_um, vds_v, vgs_v=0.5)


@pytest.mark.parametrize("vgs_v", [1.2 + 1e-6, -0.1])
def test_vgs_outside_sweep_fails(table, vgs_v):
    with pytest.raises(GmidError, match="outside the table"):
        table.at(NMOS, "typical", 0.13, 0.4, vgs_v=vgs_v)


def test_vgs_and_gm_id_together_fail(table):
    with pytest.raises(GmidError, match="exactly one"):
        table.at(NMOS, "typical", 0.13, 0.4, vgs_v=0.5, gm_id=15)


@pytest.mark.parametrize("vds_v, target, vgs_v", [
    (0.4, 24, 0.225 + 0.025 / 3),  # also met at 0.22 V on the rising branch
    (0.4, 21, 0.25625),            # also met at 0.205 V on the rising branch
    (0.2, 23.5, 0.2125),           # the peak is the first row
])
def test_gm_id_inversion_takes_falling_branch(tmp_path, kit, vds_v, target, vgs_v):
    table = gmid.load(case("gmid_two_branches.csv", tmp_path, kit), kit)
    assert table.at(NMOS, "typical", 0.13, vds_v, gm_id=target)["vgs_v"] == pytest.approx(vgs_v)


@pytest.mark.parametrize("target", [25.001, 17.999])
def test_gm_id_past_either_end_fails(tmp_path, kit, target):
    table = gmid.load(case("gmid_two_branches.csv", tmp_path, kit), kit)
    with pytest.raises(GmidError, match="outside 18 to 25 1/V"):
        table.at(NMOS, "typical", 0.13, 0.4, gm_id=target)


# BULK BIAS, DRAIN CAPACITANCES AND LOOKUP BY CURRENT

def biased_points(device, corner, points, folder, kit):
    """ids, gm, cgd with its overlap and cjd of one device of the table's width at each (l_um, vds, vsb, vgs)."""
    sign = -1 if device == PMOS else 1
    lines = [f"biased points of {device}"]
    control = []
    for k, (l_um, vds, vsb, vgs) in enumerate(points, 1):
        lines += [f"XM{k} d{k} g{k} 0 b{k} {device} w={gmid.W_UM}u l={l_um}u ng={gmid.FINGERS}",
                  f"Vg{k} g{k} 0 {sign * vgs}", f"Vd{k} d{k} 0 {sign * vds}", f"Vb{k} b{k} 0 {-sign * vsb}"]
        name = f"@n.xm{k}.n{device}"
        control += [f"let ids{k} = abs({name}[ids])", f"let gm{k} = {name}[gm]",
                    f"let cgd{k} = {name}[cgd] + {name}[cgdol]", f"let cjd{k} = {name}[cjd]",
                    f"print ids{k} gm{k} cgd{k} cjd{k}"]
    deck = "\n".join(lines + [".control", ngspice.ONE_THREAD, "op"] + control + [".endc", ".end"]) + "\n"
    process, temp = gmid.CORNERS[corner]
    found = ngspice.run(deck, folder, process=process, temp=temp, kit=kit)
    return [{quantity: found[f"{quantity}{k}"][0] for quantity in ("ids", "gm", "cgd", "cjd")}
            for k in range(1, len(points) + 1)]


@pytest.mark.parametrize("device, vsb", [(NMOS, 0.3), (PMOS, -0.3)])
def test_bulk_bias_rows_agree_with_operating_point(table, tmp_path, kit, device, vsb):
    point = table.at(device, "slow_hot", 0.13, 0.6, vgs_v=0.55, vsb_v=vsb)
    run = biased_points(device, "slow_hot", [(0.13, 0.6, vsb, 0.55)], tmp_path, kit)[0]
    width = gmid.W_UM * 1e-6
    assert point["id_w"] * width == pytest.approx(run["ids"], rel=0.02)
    assert point["cgd_w"] * width == pytest.approx(run["cgd"], rel=0.02)
    assert point["cjd_w"] * width == pytest.approx(run["cjd"], rel=0.02)


def test_forward_bulk_bias_lowers_the_threshold(table):
    # A forward-biased well is what lifts the output common mode, so the table must show it in the right sense
    for device in gmid.DEVICES:
        forward, plain, reverse = (table.at(device, "typical", 0.13, 0.6, vgs_v=0.6, vsb_v=v)["vth_v"]
                                   for v in (-0.3, 0.0, 0.3))
        assert forward < plain < reverse


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_by_current_between_grid_points_agrees_with_operating_point(table, tmp_path, kit, device):
    # Off the drain and bulk grids: VDS 0.5 V and VSB 0.15 V, at the VGS that the table gives for 5 A/m
    point = table.by_current(device, "typical", 0.13, 0.5, 0.15, 5.0)
    run = biased_points(device, "typical", [(0.13, 0.5, 0.15, point["vgs_v"])], tmp_path, kit)[0]
    width = gmid.W_UM * 1e-6
    assert run["ids"] == pytest.approx(5.0 * width, rel=0.03)
    assert point["gm_id"] * 5.0 * width == pytest.approx(run["gm"], rel=0.03)


@pytest.mark.parametrize("vds, vsb, fails", [(1.2, 0.3, False), (1.2 + 1e-3, 0.0, True), (0.4, -0.301, True)])
def test_lookup_outside_the_drain_or_bulk_grid_fails(table, vds, vsb, fails):
    if fails:
        with pytest.raises(GmidError, match="outside the table"):
            table.by_current(NMOS, "typical", 0.13, vds, vsb, 5.0)
    else:
        assert table.by_current(NMOS, "typical", 0.13, vds, vsb, 5.0)["vds_v"] == vds


@pytest.mark.parametrize("id_w, fails", [(0.0, True), (-1.0, True), (1e4, True), (5.0, False)])
def test_lookup_of_a_current_the_curve_cannot_carry_fails(table, id_w, fails):
    if fails:
        with pytest.raises(GmidError):
            table.by_current(NMOS, "typical", 0.13, 0.4, 0.0, id_w)
    else:
        assert table.by_current(NMOS, "typical", 0.13, 0.4, 0.0, id_w)["id_w"] == id_w
