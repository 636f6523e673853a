import argparse
import cmath
import itertools
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from porvane import ngspice
from porvane.amplifier import cascade, gmid, opamp, schematic

CHOICES = Path("cells/opamp_sizing.toml")
TARGETS = Path("cells/opamp_targets.toml")
TABLE = Path("build/gmid/gmid.csv")
LOCKED = ("typical", "slow_hot", "fast_cold")
NMOS, PMOS = schematic.NMOS, schematic.PMOS
VDD = 1.2
LOAD_OHM = 1500.0            # rated load between the outputs
LOAD_PF = 0.6                # each output to VSS: 0.2 pF wiring and the 0.4 pF integrating capacitor
FEEDBACK_OHM = 1e6           # the open-loop bench's DC feedback
BOLTZMANN = gmid.BOLTZMANN
FINGER_STEP = 4              # fingers per device in whole ABBA groups, as the pair cell draws them
SIGNAL = ("pair", "loads", "follower", "shifter")
SET_KEYS = {"targets", "design_corner", "pair", "loads", "follower", "shifter", "cross_ratio", "ratio_margin",
            "headroom_v", "vocm_v", "phase_margin_deg", "gbw_tolerance", "ratio_pelgrom_um", "ratio_sigmas", "sink", "shifter_source", "degeneration_ohm",
            "degeneration_um", "search"}
DEVICE_KEYS = {"gm_id", "l", "finger_w"}
SEARCH_KEYS = {"pair_gm_id", "loads_gm_id", "loads_l", "follower_gm_id", "shifter_gm_id"}


class SizingError(Exception):
    pass


# CHOICES

@dataclass(frozen=True)
class Choice:
    gm_id: float            # 1/V at the design corner
    l: float                # um, on the table's grid
    finger_w: float         # um per finger


@dataclass(frozen=True)
class SetChoices:
    name: str
    targets: dict           # the budget's targets of this set's group
    design_corner: str
    pair: Choice
    loads: Choice           # diode and cross devices share length and current density
    follower: Choice
    shifter: Choice
    cross_ratio: float      # cross width over diode width
    ratio_margin: float     # gm_cross/gm_diode stays at most 1 - ratio_margin at every locked corner
    headroom_v: float       # least VDS - VDSAT of every device at every locked corner
    vocm_v: float           # least output common mode at the design corner
    phase_margin_deg: float  # least phase margin at the locked corners
    gbw_tolerance: float    # candidates this close to the best least GBW are ranked by their least gain
    ratio_pelgrom_um: float  # sigma of gm_cross/gm_diode times the square root of the diode's W L in um2
    ratio_sigmas: float     # the ratio margin holds at least this many of those sigmas
    sink: tuple             # um, one NMOS finger that carries the bias unit
    shifter_source: tuple   # um, one PMOS finger that carries the bias unit
    degeneration_ohm: float
    degeneration_um: tuple  # rppd width, length
    search: dict


def read_choices(path=CHOICES, targets_path=TARGETS):
    """The sizing choices of each op-amp set, with the budget's targets of its group."""
    data = read_toml(path)
    targets = read_toml(targets_path)
    missing = [name for name in opamp.SETS if name not in data]
    if missing or set(data) - set(opamp.SETS):
        raise SizingError(f"{path}: the sets must be {', '.join(opamp.SETS)}")
    sets = {}
    for name in opamp.SETS:
        entry = data[name]
        where = f"{path}: {name}"
        unknown = sorted(set(entry) - SET_KEYS)
        absent = sorted(SET_KEYS - set(entry))
        if unknown or absent:
            raise SizingError(f"{where}: " + "; ".join(
                part for part in (unknown and f"unknown key {', '.join(unknown)}",
                                  absent and f"no {', '.join(absent)}") if part))
        group = targets.get("group", {}).get(entry["targets"])
        if group is None:
            raise SizingError(f"{where}: {targets_path} has no group {entry['targets']}")
        devices = {}
        for device in SIGNAL:
            given = entry[device]
            if not isinstance(given, dict) or set(given) != DEVICE_KEYS:
                raise SizingError(f"{where}: {device} must give exactly {', '.join(sorted(DEVICE_KEYS))}")
            devices[device] = Choice(**{key: float(value) for key, value in given.items()})
        search = entry["search"]
        if not isinstance(search, dict) or set(search) - SEARCH_KEYS:
            raise SizingError(f"{where}: search keys are {', '.join(sorted(SEARCH_KEYS))}")
        sets[name] = SetChoices(name=name, targets=group, design_corner=entry["design_corner"],
                                cross_ratio=float(entry["cross_ratio"]), ratio_margin=float(entry["ratio_margin"]),
                                headroom_v=float(entry["headroom_v"]), vocm_v=float(entry["vocm_v"]),
                                phase_margin_deg=float(entry["phase_margin_deg"]),
                                gbw_tolerance=float(entry["gbw_tolerance"]),
                                ratio_pelgrom_um=float(entry["ratio_pelgrom_um"]),
                                ratio_sigmas=float(entry["ratio_sigmas"]),
                                sink=tuple(entry["sink"]), shifter_source=tuple(entry["shifter_source"]),
                                degeneration_ohm=float(entry["degeneration_ohm"]),
                                degeneration_um=tuple(entry["degeneration_um"]), search=search, **devices)
    return sets


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError:
        raise SizingError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


# SIZES FROM THE TABLE

def width_for(table, name, device, choice, current_ua, corner, vds_v, vsb_v=0.0):
    """Total width and fingers for current_ua at the choice's gm/ID; a gm/ID that the table cannot give fails naming
    the device and the figure."""
    try:
        point = table.at(device, corner, choice.l, nearest(table, device, corner, "vds_v", vds_v), gm_id=choice.gm_id,
                         vsb_v=nearest(table, device, corner, "vsb_v", vsb_v))
    except gmid.GmidError as error:
        raise SizingError(f"{name}: gm/ID of {choice.gm_id:g} 1/V at l = {choice.l:g} um: {error}") from None
    fingers = max(FINGER_STEP, FINGER_STEP * round(current_ua * 1e-6 / point["id_w"] * 1e6 / choice.finger_w / FINGER_STEP))
    return schematic.Device(round(fingers * choice.finger_w, 3), choice.l, fingers)


def nearest(table, device, corner, column, value):
    return min(table.grid(device, corner, column), key=lambda point: abs(point - value))


def size(table, choices):
    """The op-amp of one set's choices, sized at its design corner."""
    targets = choices.targets
    side, out, shift = targets["side_ua"], targets["out_ua"], targets["shift_ua"]
    corner = choices.design_corner
    well = targets["load_bulk"] == "well"
    if targets.get("follower_bulk", "source") != "source":
        raise SizingError(f"{choices.name}: the sizing models a follower with its bulk on its source only")
    pair = width_for(table, f"{choices.name} pair", NMOS, choices.pair, side, corner, 0.4, 0.3)
    loads = width_for(table, f"{choices.name} loads", PMOS, choices.loads, side, corner, 0.6, -0.3 if well else 0.0)
    diode_fingers = max(FINGER_STEP, FINGER_STEP * round(loads.fingers / (1 + choices.cross_ratio) / FINGER_STEP))
    cross_w = round(loads.w / loads.fingers * diode_fingers * choices.cross_ratio, 3)
    finger = choices.loads.finger_w
    diode = schematic.Device(round(diode_fingers * finger, 3), choices.loads.l, diode_fingers)
    cross = schematic.Device(cross_w, choices.loads.l, diode_fingers)
    follower = width_for(table, f"{choices.name} follower", NMOS, choices.follower, out, corner, 0.9)
    shifter = width_for(table, f"{choices.name} shifter", PMOS, choices.shifter, shift, corner, 0.9)
    return schematic.Opamp(
        pair=pair, diode=diode, cross=cross, follower=follower,
        sink=schematic.Device(*choices.sink, 1), shifter=shifter,
        shifter_source=schematic.Device(*choices.shifter_source, 1),
        side_ua=side, out_ua=out, shift_ua=shift, degeneration=choices.degeneration_ohm,
        degeneration_um=choices.degeneration_um, tail=targets["tail"], load_bulk=targets["load_bulk"],
        follower_bulk="source", input="shift")


# PREDICTION

def device_point(table, name, device, dimensions, current_ua, corner, vds_v, vsb_v=0.0, unit_ua=None):
    """Table columns of one device at its current, with its width and gm, gds and capacitances in SI units."""
    width = dimensions.w * 1e-6
    try:
        point = table.by_current(device, corner, dimensions.l, vds_v, vsb_v, current_ua * 1e-6 / width)
    except gmid.GmidError as error:
        raise SizingError(f"{name} at {corner}: {error}") from None
    gm = point["gm_id"] * current_ua * 1e-6
    return point | {"name": name, "gm": gm, "gds": gm / point["gm_gds"], "cgg": point["cgg_w"] * width,
                    "cgd": point["cgd_w"] * width, "cjd": point["cjd_w"] * width, "id": current_ua * 1e-6}


def settle(function, start, rounds=8):
    """A fixed point of a voltage, by repeated substitution."""
    value = start
    for _ in range(rounds):
        value = function(value)
    return value


def predict(table, amplifier, corner, well_drop=0.3, vdd=VDD):
    """Operating point and small-signal figures of the op-amp in the open-loop bench, from the table: every device's
    gm, V_ocm, the loaded DC gain, GBW, phase margin, en, the gm ratio and loop gain of the load, and the least
    saturation margin."""
    op = amplifier
    side, out, shift = op.side_ua, op.out_ua, op.shift_ua
    load_w = op.diode.w + op.cross.w
    well = -well_drop if op.load_bulk == "well" else 0.0
    temp = table.curve(NMOS, corner, 0.13, 0.4)[0]["temp_c"]
    kt = BOLTZMANN * (temp + 273.15)

    # DC: load diode, follower, shifter, pair
    both = schematic.Device(load_w, op.diode.l, op.diode.fingers + op.cross.fingers)
    vsg = settle(lambda v: device_point(table, "loads", PMOS, both, side, corner, v, well)["vgs_v"], 0.6)
    x = vdd - vsg
    vocm = settle(lambda v: x - device_point(table, "follower", NMOS, op.follower, out, corner, vdd - v)["vgs_v"], 0.25)
    gate = settle(lambda g: vocm + device_point(table, "shifter", PMOS, op.shifter, shift, corner, g)["vgs_v"], 0.8)
    tail = settle(lambda s: gate - device_point(table, "pair", NMOS, op.pair, side, corner, x - s, min(s, 0.3))["vgs_v"],
                  0.3)

    # DEVICES at the operating point
    share = op.diode.w / load_w
    sink_unit = op.sink
    points = {
        "diode": device_point(table, "diode", PMOS, op.diode, side * share, corner, vsg, well),
        "cross": device_point(table, "cross", PMOS, op.cross, side * (1 - share), corner, vsg, well),
        "pair": device_point(table, "pair", NMOS, op.pair, side, corner, x - tail, min(tail, 0.3)),
        "follower": device_point(table, "follower", NMOS, op.follower, out, corner, vdd - vocm),
        "shifter": device_point(table, "shifter", PMOS, op.shifter, shift, corner, gate),
        "tail": device_point(table, "tail", NMOS, schematic.fingers_of(sink_unit, side, op.bias_ua), side, corner, tail),
        "sink": device_point(table, "sink", NMOS, schematic.fingers_of(sink_unit, out, op.bias_ua), out, corner, vocm),
        "shifter_source": device_point(table, "shifter_source", PMOS,
                                       schematic.fingers_of(op.shifter_source, shift, op.bias_ua), shift, corner,
                                       vdd - gate),
    }
    drains = {"diode": vsg, "cross": vsg, "pair": x - tail, "follower": vdd - vocm, "shifter": gate, "tail": tail,
              "sink": vocm, "shifter_source": vdd - gate}
    margins = {name: drains[name] - points[name]["vdsat_v"] for name in drains}
    d, c, p, f, s = (points[name] for name in ("diode", "cross", "pair", "follower", "shifter"))
    sink, source = points["sink"], points["shifter_source"]

    # SMALL SIGNAL: shifter, first stage, follower
    a_shift = s["gm"] / (s["gm"] + s["gds"] + source["gds"])
    degeneration = op.degeneration
    gm_pair = p["gm"] / (1 + p["gm"] * degeneration)
    gds_pair = p["gds"] / (1 + p["gm"] * degeneration)
    g_x = d["gm"] - c["gm"] + d["gds"] + c["gds"] + gds_pair
    g_out = f["gm"] + f["gds"] + sink["gds"] + 2 / LOAD_OHM + 1 / FEEDBACK_OHM

    # AC: nodal equations of the half circuit (pair gate G, first-stage node X, output O) driven at the input
    c_gate = (p["cgg"] - p["cgd"]) + source["cjd"]
    c_x = ((d["cgg"] - d["cgd"]) + d["cjd"] + c["cjd"] + (c["cgg"] - c["cgd"]) + 4 * c["cgd"] + p["cjd"] + f["cgd"])
    c_out = LOAD_PF * 1e-12 + sink["cjd"]
    g_gate = s["gm"] + s["gds"] + source["gds"]
    c_shift, c_miller, c_follow = s["cgg"] - s["cgd"], p["cgd"], f["cgg"] - f["cgd"]

    def response(w):
        j = 1j * w
        y = np.array([
            [g_gate + j * (c_shift + c_gate + c_miller), -j * c_miller, 0],
            [gm_pair - j * c_miller, g_x + j * (c_x + c_miller + c_follow), -j * c_follow],
            [0, -(f["gm"] + j * c_follow), g_out + j * (c_out + c_follow)],
        ])
        drive = np.array([s["gm"] + j * c_shift, 0, 0])
        return -np.linalg.solve(y, drive)[2]

    if abs(response(1.0)) <= 1:
        raise SizingError(f"loaded DC gain {abs(response(1.0)):.3g} at {corner} never reaches one")
    ugf = optimize.brentq(lambda w: abs(response(w)) - 1, 1.0, 1e13, xtol=1.0)
    phase = 180 + math.degrees(cmath.phase(response(ugf) / response(1.0)))
    dc_gain = abs(response(1.0))

    # NOISE: each side's thermal sources referred to its input, both sides summed
    side_noise = (s["gamma"] / s["gm"] + source["gamma"] * source["gm"] / s["gm"] ** 2
                  + (p["gamma"] / p["gm"] + (d["gamma"] * d["gm"] + c["gamma"] * c["gm"]) / p["gm"] ** 2
                     + degeneration) / a_shift ** 2)
    en = math.sqrt(2 * 4 * kt * side_noise)

    return {
        "corner": corner, "vocm_v": vocm, "x_v": x, "gate_v": gate, "tail_v": tail,
        "gm_ms": {name: point["gm"] * 1e3 for name, point in points.items()},
        "gds_us": {name: point["gds"] * 1e6 for name, point in points.items()},
        "margins_mv": {name: value * 1e3 for name, value in margins.items()},
        "least_margin_mv": min(margins.values()) * 1e3,
        "gm_ratio": c["gm"] / d["gm"],
        "loop_gain": c["gm"] / (d["gm"] + d["gds"] + c["gds"] + gds_pair),
        "dc_gain_db": 20 * math.log10(dc_gain), "gbw_ghz": ugf / (2 * math.pi) / 1e9, "phase_margin_deg": phase,
        "c_x_ff": c_x * 1e15, "c_gate_ff": c_gate * 1e15,
        "en_nv": en * 1e9,
    }


# RULES

def gm_rule(ratios, margin):
    """Each (where, gm_cross/gm_diode) that breaks the rule gm_cross < gm_diode by the stated margin."""
    return [(where, ratio) for where, ratio in ratios if not ratio <= 1 - margin + 1e-9]


def ratio_sigma(choices, amplifier):
    """Sigma of gm_cross/gm_diode under mismatch, from the diode's gate area."""
    return choices.ratio_pelgrom_um / math.sqrt(amplifier.diode.w * amplifier.diode.l)


def failures(choices, figures, amplifier):
    """What a sizing misses at the locked corners, as readable lines; an empty list passes."""
    targets = choices.targets
    found = []
    sigma = ratio_sigma(choices, amplifier)
    if choices.ratio_margin < choices.ratio_sigmas * sigma:
        found.append(f"gm ratio margin {choices.ratio_margin:g} under {choices.ratio_sigmas:g} sigmas of "
                     f"{sigma:.4f} (diode {amplifier.diode.w:g}/{amplifier.diode.l:g} um)")
    for where, ratio in gm_rule([(f["corner"], f["gm_ratio"]) for f in figures], choices.ratio_margin):
        found.append(f"gm_cross/gm_diode {ratio:.3f} at {where}, above 1 - {choices.ratio_margin:g}")
    for f in figures:
        sources = {name: f["margins_mv"][name] for name in ("tail", "sink", "shifter_source")}
        low = {name: value for name, value in f["margins_mv"].items() if value < 1e3 * choices.headroom_v}
        if low:
            found.append(f"saturation margin under {1e3 * choices.headroom_v:g} mV at {f['corner']}: " +
                         ", ".join(f"{name} {value:.0f} mV" for name, value in sorted(low.items())))
        if min(sources.values()) < 0:
            found.append(f"a current source in triode at {f['corner']}")
    worst = by_corner(figures, choices.design_corner)
    if worst["vocm_v"] < choices.vocm_v:
        found.append(f"V_ocm {worst['vocm_v']:.3f} V at {choices.design_corner}, under {choices.vocm_v:g} V")
    least_phase = min(f["phase_margin_deg"] for f in figures)
    if least_phase < choices.phase_margin_deg:
        found.append(f"phase margin {least_phase:.1f} deg, under {choices.phase_margin_deg:g}")
    if worst["en_nv"] > targets["en_nv"]:
        found.append(f"en {worst['en_nv']:.2f} nV/sqrt(Hz) at {choices.design_corner}, over {targets['en_nv']}")
    least_gain = min(f["dc_gain_db"] for f in figures)
    if least_gain < targets["dc_gain_db"]:
        found.append(f"loaded DC gain {least_gain:.2f} dB, under the budget's {targets['dc_gain_db']}")
    return found


def by_corner(figures, corner):
    for figure in figures:
        if figure["corner"] == corner:
            return figure
    raise SizingError(f"no figures at {corner}")


# SEARCH

def candidates(choices):
    """Every combination of the set's search lists, as SetChoices; a list left out keeps the set's own choice."""
    search = choices.search
    lists = {key: search.get(key) for key in SEARCH_KEYS}
    pick = lambda key, own: lists[key] if lists[key] else [own]
    for pair_gm_id, loads_gm_id, loads_l, follower_gm_id, shifter_gm_id in itertools.product(
            pick("pair_gm_id", choices.pair.gm_id), pick("loads_gm_id", choices.loads.gm_id),
            pick("loads_l", choices.loads.l), pick("follower_gm_id", choices.follower.gm_id),
            pick("shifter_gm_id", choices.shifter.gm_id)):
        yield replace(choices, pair=replace(choices.pair, gm_id=pair_gm_id),
                      loads=replace(choices.loads, gm_id=loads_gm_id, l=loads_l),
                      follower=replace(choices.follower, gm_id=follower_gm_id),
                      shifter=replace(choices.shifter, gm_id=shifter_gm_id))


def evaluate(table, choices, corners=LOCKED):
    """The sized op-amp of one candidate and its figures at each corner, or None where the table cannot size it."""
    try:
        amplifier = size(table, choices)
        return amplifier, [predict(table, amplifier, corner) for corner in corners]
    except SizingError:
        return None


def search(table, choices):
    """Every candidate that meets the rules as (least GBW, least gain, choices, op-amp, figures), best first, and the
    count of candidates tried. Among those whose least GBW over the locked corners is within the set's tolerance of
    the best, the one with the most least gain comes first."""
    found, tried = [], 0
    for candidate in candidates(choices):
        tried += 1
        result = evaluate(table, candidate)
        if result is None:
            continue
        amplifier, figures = result
        if failures(candidate, figures, amplifier):
            continue
        found.append((min(f["gbw_ghz"] for f in figures), min(f["dc_gain_db"] for f in figures), candidate,
                      amplifier, figures))
    return rank(found, choices.gbw_tolerance), tried


def rank(found, tolerance):
    """Entries (least GBW, least gain, ...) with those within tolerance of the best GBW first, by gain, then the rest
    by GBW."""
    if not found:
        return []
    best = max(entry[0] for entry in found)
    near = sorted((entry for entry in found if entry[0] >= best * (1 - tolerance)), key=lambda entry: -entry[1])
    rest = sorted((entry for entry in found if entry[0] < best * (1 - tolerance)), key=lambda entry: -entry[0])
    return near + rest


# OUTPUT

NOTE = ("# generated by python -m porvane.amplifier.sizing write, from cells/opamp_sizing.toml, "
        "cells/opamp_targets.toml and the gm/ID table")


def device_text(device):
    return f"[{device.w:g}, {device.l:g}, {device.fingers}]"


def opamp_text(name, amplifier):
    lines = [f"[{name}]"]
    for key in ("pair", "diode", "cross", "follower", "sink", "shifter", "shifter_source"):
        lines.append(f"{key} = {device_text(getattr(amplifier, key))}")
    for key in ("side_ua", "out_ua", "shift_ua", "bias_ua", "degeneration"):
        lines.append(f"{key} = {getattr(amplifier, key):g}")
    lines.append(f"degeneration_um = [{amplifier.degeneration_um[0]:g}, {amplifier.degeneration_um[1]:g}]")
    for key in ("tail", "load_bulk", "follower_bulk", "shifter_bulk", "input"):
        lines.append(f'{key} = "{getattr(amplifier, key)}"')
    return "\n".join(lines) + "\n"


def write(path, chosen):
    Path(path).write_text(NOTE + "\n" + "\n".join(opamp_text(name, chosen[name][1]) for name in opamp.SETS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.sizing",
                                     description="Size the op-amp sets from the gm/ID table and the budget's targets.")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("write", help="search each set's choices and write the parameter file")
    make.add_argument("out", type=Path, nargs="?", default=opamp.PARAMETERS)
    check = sub.add_parser("samples", help="the gm rule on the schematic at the locked corners and over "
                                            f"{SAMPLES} mismatch samples, through signoff sim")
    check.add_argument("--configuration", type=Path, default=Path("signoff/opamp.toml"))
    show = sub.add_parser("predict", help="the table's figures of the written sets at every corner of the table")
    show.add_argument("parameters", type=Path, nargs="?", default=opamp.PARAMETERS)
    for command in (make, show):
        command.add_argument("--choices", type=Path, default=CHOICES)
        command.add_argument("--targets", type=Path, default=TARGETS)
        command.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if args.command == "samples":
        try:
            summary = gm_summary(run_gm_bench(args.configuration))
        except SizingError as error:
            print(error, file=sys.stderr)
            return 1
        for name, figures in summary.items():
            print(f"{name}: gm_cross/gm_diode {figures['corners'][0]:.4f} to {figures['corners'][1]:.4f} at the "
                  f"locked corners; largest {figures['largest']:.4f} ({figures['where']}); over the "
                  f"{SAMPLES} samples mean {figures['mean']:.4f}, sigma {figures['sigma']:.4f}" +
                  (f"; at or above one in {', '.join(figures['broken'])}" if figures["broken"] else ""))
        return 1 if any(figures["broken"] for figures in summary.values()) else 0
    try:
        table = gmid.load(args.table)
        sets = read_choices(args.choices, args.targets)
        if args.command == "write":
            chosen = {}
            for name, choices in sets.items():
                found, tried = search(table, choices)
                if not found:
                    raise SizingError(f"{name}: none of {tried} candidates meets the rules")
                chosen[name] = found[0][2:4]
                best = found[0][2]
                print(f"{name}: {len(found)} of {tried} candidates meet the rules; the chosen one's least GBW "
                      f"{found[0][0]:.3f} GHz and least gain {found[0][1]:.2f} dB, with gm/ID of {best.pair.gm_id:g} "
                      f"(pair), {best.loads.gm_id:g} (loads, {best.loads.l:g} um), {best.follower.gm_id:g} (follower) "
                      f"and {best.shifter.gm_id:g} (shifter) at {best.design_corner}")
            write(args.out, chosen)
            print(f"{args.out} written")
        else:
            failed = []
            for name, amplifier in opamp.read(args.parameters).items():
                for corner in gmid.CORNERS:
                    try:
                        f = predict(table, amplifier, corner)
                    except SizingError as error:
                        print(f"{name} {corner}: no prediction, {error}")
                        failed += [corner] if corner in LOCKED else []
                        continue
                    print(f"{name} {corner}: gain {f['dc_gain_db']:.2f} dB, GBW {f['gbw_ghz']:.3f} GHz, "
                          f"PM {f['phase_margin_deg']:.1f} deg, V_ocm {f['vocm_v']:.3f} V, en {f['en_nv']:.2f}, "
                          f"gm ratio {f['gm_ratio']:.3f}, loop gain {f['loop_gain']:.3f}, "
                          f"least margin {f['least_margin_mv']:.0f} mV")
            if failed:
                return 1
    except (SizingError, gmid.GmidError, opamp.OpampError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0



# PREDICTION AGAINST THE SCHEMATIC

SIMULATED = {"diode": ("xmdiodep", PMOS), "cross": ("xmcrossp", PMOS), "pair": ("xmpairp", NMOS),
             "follower": ("xmfollowp", NMOS), "shifter": ("xmshiftp", PMOS), "tail": ("xmtailp", NMOS),
             "sink": ("xmsinkp", NMOS), "shifter_source": ("xmshsrcp", PMOS)}


def simulate(amplifier, corner_name, folder):
    """gm of every device of the P side, V_ocm and the open-loop figures of the schematic in the open-loop bench, with
    its IB from an ideal source of the design current, so that the table and the schematic see the same currents."""
    corner = cascade.CORNERS[corner_name]
    folder = Path(folder)
    body = cascade.opamp_bench(amplifier)
    control = "op\n" + "".join(f"let gm_{name} = @n.xa.{instance}.n{device}[gm]\nprint gm_{name}\n"
                               for name, (instance, device) in SIMULATED.items())
    control += "let ocm = (v(outp) + v(outn)) / 2\nprint ocm\n"
    deck = f"* sizing check\n{body}.control\n{ngspice.ONE_THREAD}\n{control}.endc\n.end\n"
    found = ngspice.run(deck, folder / "op", process=corner.process, temp=corner.temp, vdd=corner.vdd,
                        res=corner.res, cap=corner.cap)
    figures = cascade.opamp_ac(amplifier, folder / "ac", corner)
    return {"gm_ms": {name: found[f"gm_{name}"][0] * 1e3 for name in SIMULATED}, "vocm_v": found["ocm"][0],
            "gbw_ghz": figures["gbw_ghz"], "dc_gain_db": figures["dc_gain_db"],
            "phase_margin_deg": figures["phase_margin_deg"]}


def compare(predicted, simulated, gm_tolerance=0.10, vocm_mv=20.0, gbw_tolerance=0.15):
    """Each figure of the prediction against the schematic's, with whether it is within its bound."""
    rows = [(f"gm of {name}", predicted["gm_ms"][name], simulated["gm_ms"][name],
             abs(predicted["gm_ms"][name] / simulated["gm_ms"][name] - 1) <= gm_tolerance + 1e-9) for name in SIMULATED]
    rows.append(("V_ocm", predicted["vocm_v"], simulated["vocm_v"],
                 abs(predicted["vocm_v"] - simulated["vocm_v"]) <= vocm_mv * 1e-3 + 1e-9))
    rows.append(("GBW", predicted["gbw_ghz"], simulated["gbw_ghz"],
                 abs(predicted["gbw_ghz"] / simulated["gbw_ghz"] - 1) <= gbw_tolerance + 1e-9))
    return rows


# THE GM RULE ON THE SCHEMATIC, AT THE CORNERS AND OVER MISMATCH

SAMPLES = 40
GM_RUNS = Path("build/signoff/opamp.sim.gm/spec/gm")
GM_SIDES = [(name, side) for name in opamp.SETS for side in "pn"]   # the order in which benches/gm.sp prints


def run_gm_bench(configuration="signoff/opamp.toml", samples=SAMPLES):
    """gm_cross/gm_diode of every side of every set by run, from signoff sim of the gm bench on the schematic: once at
    the locked corners, then over the mismatch samples. Each sim empties its folder, so each is read before the next."""
    found = {}
    for extra, runs in (([], LOCKED), (["--samples", str(samples)], sample_runs(samples))):
        result = subprocess.run(["signoff", "sim", str(configuration), "gm", "--schematic", *extra],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SizingError(f"signoff sim of the gm bench failed (exit {result.returncode}): "
                              f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
        found |= read_gm_runs(GM_RUNS, runs)
    return found


def sample_runs(samples=SAMPLES):
    return [f"typical_sample_{k}" for k in range(1, samples + 1)]


def read_gm_runs(folder, runs):
    """The gm bench's ratios of each named run, from its log. A run that is missing or prints other than one ratio a
    side fails."""
    found = {}
    for run in runs:
        log = Path(folder) / run / "run.log"
        if not log.is_file():
            raise SizingError(f"no log of the gm bench at {log}")
        try:
            values = ngspice.figures(log.read_text()).get("gm_ratio", [])
        except ngspice.SimulationError as error:
            raise SizingError(f"{log}: {error}") from None
        if len(values) != len(GM_SIDES):
            raise SizingError(f"{log}: {len(values)} gm ratios, not {len(GM_SIDES)}")
        found[run] = dict(zip(GM_SIDES, values))
    return found


def gm_summary(found):
    """For each set, the largest ratio over the runs with where it fell, and the mean and sigma over the samples."""
    summary = {}
    for name in opamp.SETS:
        ratios = [(ratio, run, side) for run, sides in found.items() for (owner, side), ratio in sides.items()
                  if owner == name]
        largest = max(ratios)
        sampled = [ratio for ratio, run, _ in ratios if "_sample_" in run]
        cornered = [ratio for ratio, run, _ in ratios if "_sample_" not in run]
        mean = sum(sampled) / len(sampled) if sampled else math.nan
        sigma = math.sqrt(sum((r - mean) ** 2 for r in sampled) / (len(sampled) - 1)) if len(sampled) > 1 else math.nan
        summary[name] = {"largest": largest[0], "where": f"{largest[1]}, side {largest[2]}", "mean": mean,
                         "corners": (min(cornered), max(cornered)) if cornered else (math.nan, math.nan),
                         "sigma": sigma, "broken": [f"{run}, side {side}" for ratio, run, side in ratios
                                                    if not ratio < 1]}
    return summary


if __name__ == "__main__":
    sys.exit(main())
