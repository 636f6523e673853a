import argparse
import itertools
import json
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import biquad, budget, cascade, opamp as opamps, schematic
from porvane.amplifier.schematic import Device

OUT = Path("build/feasibility")
RECORD = "feasibility.json"
SINK = Device(10.0, 0.5, 1)              # one finger carries bias_ua
SHIFTER_SOURCE = Device(2.0, 1.0, 1)     # one finger carries bias_ua
BIAS_UA = 10.0
LOAD_L_UM = 0.13
LONG_LOAD_L_UM = 0.5
LONG_LOAD_WIDTH = 4         # four times the width at 0.5 um keeps the loads' W/L, so their VSG and V_ocm stay put
SECTION_HZ = 265e6
SECTION_Q = 1.6
LEVEL_OHM = 1500.0
STEP = 1.07                 # R3 by STEP^2 and R4 by STEP per code
CORNERS = ("slow_hot", "fast_cold")
SECTION_NAME = "feas_section"


class FeasibilityError(Exception):
    pass


# HAND SIZES

@dataclass(frozen=True)
class HandSizes:
    side_ua: float
    out_ua: float
    shift_ua: float
    pair: Device
    diode: Device           # the cross pair is ratio times as wide, with as many fingers
    follower: Device
    shifter: Device


# Pair and loads near gm/ID 12 at typical; followers and shifters at 2.5 A/m, in weak inversion, so that
# V_ocm stays near 0.22 V with the follower's bulk at VSS
SIZES = {
    "1.0 mA": HandSizes(200, 200, 100, Device(16, 0.13, 8), Device(16, 0.13, 8), Device(80, 0.13, 40),
                        Device(40, 0.13, 20)),
    "1.9 mA": HandSizes(390, 300, 260, Device(32, 0.13, 16), Device(32, 0.13, 16), Device(120, 0.13, 60),
                        Device(104, 0.13, 52)),
}
ROWS = (("1.0 mA", 0.70), ("1.0 mA", 0.95), ("1.9 mA", 0.70))
SECTION_ROW = ("1.0 mA", 0.95)


def row_key(current, ratio):
    return f"{current}, {ratio:.2f}"


def hand_opamp(sizes, ratio, long_loads=False):
    """The op-amp of the earlier run's topology: loads' and shifters' bulks at VDD, followers' bulks at VSS."""
    length, width = (LONG_LOAD_L_UM, LONG_LOAD_WIDTH) if long_loads else (LOAD_L_UM, 1)
    diode = Device(sizes.diode.w * width, length, sizes.diode.fingers * width)
    cross = Device(round(ratio * diode.w, 3), length, diode.fingers)
    return schematic.Opamp(pair=sizes.pair, diode=diode, cross=cross, follower=sizes.follower, sink=SINK,
                           shifter=sizes.shifter, shifter_source=SHIFTER_SOURCE, side_ua=sizes.side_ua,
                           out_ua=sizes.out_ua, shift_ua=sizes.shift_ua, bias_ua=BIAS_UA, tail="split",
                           load_bulk="vdd", follower_bulk="vss", input="shift", shifter_bulk="vdd")


def total_ma(amplifier):
    """Designed supply current: both sides of every branch, IB's own diode and the shifters' reference branch."""
    return (2 * (amplifier.side_ua + amplifier.out_ua + amplifier.shift_ua) + 2 * amplifier.bias_ua) / 1e3


def ideal_bias_ref(ua):
    """bias_ref's ports around two ideal sources and the budget's ideal well source 0.3 V below VDD, because the test
    biquad feeds its op-amps from that cell."""
    return (f".subckt {opamps.BIAS} IB0 IB1 WELL VDD VSS\nIref0 VDD IB0 {ua:g}u\nIref1 VDD IB1 {ua:g}u\n"
            f"Vwell VDD WELL 0.3\n"
            f".ends {opamps.BIAS}\n")


# EARLIER RUN

EARLIER = {
    "rows": {row_key("1.0 mA", 0.70): {"total_ma": 1.0, "dc_gain_db": 6.2, "gbw_ghz": 0.91},
             row_key("1.0 mA", 0.95): {"total_ma": 1.0, "dc_gain_db": 12.6, "gbw_ghz": 1.00},
             row_key("1.9 mA", 0.70): {"total_ma": 1.9, "dc_gain_db": 7.3, "gbw_ghz": 1.14}},
    "long_gain_db": 1.0,            # gained about 1 dB
    "long_gbw_ratio": 1 / 3,        # lost two thirds of the GBW
    "uncorrected_q": 0.61,
    "shift": {"slow_hot": {"before": 0.071, "after": 0.017}, "fast_cold": {"before": -0.089, "after": -0.015}},
}


# RUNS

def opamp_figures(amplifier, folder):
    figures = cascade.opamp_ac(amplifier, folder, cascade.CORNERS["typical"], ideal_bias=True)
    return {"opamp": asdict(amplifier), "total_ma": total_ma(amplifier), **figures}


def scaled(section, r_factor, c_factor):
    return biquad.Biquad(*(value * r_factor for value in (section.r1, section.r2, section.r3, section.r4)),
                         c=section.c * c_factor)


def section_runs(amplifier, folder):
    """The ideal 1.6 section's fit at typical, the section pre-distorted at typical, and at each corner its fit
    before and after the continuous code has put f0 back. R and C are plain elements scaled by the kit's rppd and
    MIM factors at the corner."""
    folder = Path(folder)
    spice = folder / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    (spice / f"{SECTION_NAME}.spice").write_text(schematic.subckt(SECTION_NAME, amplifier))
    (spice / f"{opamps.BIAS}.spice").write_text(ideal_bias_ref(amplifier.bias_ua))
    typical = cascade.CORNERS["typical"]

    def measure(section, corner, label):
        return biquad.measure(section, SECTION_NAME, amplifier, folder / label, corner, f0=SECTION_HZ, spice=spice)

    base = biquad.ideal(SECTION_HZ, SECTION_Q, LEVEL_OHM)
    record = {"level_ohm": LEVEL_OHM, "load_ohm": biquad.LOAD_OHM, "load_pf": cascade.VSS_LOAD_PF,
              "step": STEP, "typical_code": biquad.TYPICAL_CODE}
    record["uncorrected"] = {"biquad": asdict(base), **measure(base, typical, "uncorrected")}

    runs = itertools.count()
    c, r4, found, count = biquad.predistort(
        lambda c, r4: measure(replace(base, c=c, r4=r4), typical, f"predistort/run{next(runs)}"),
        SECTION_HZ, SECTION_Q, LEVEL_OHM)
    design = replace(base, c=c, r4=r4)
    record["design"] = {"biquad": asdict(design), "runs": count, **found}

    record["corners"] = {}
    for name in CORNERS:
        corner = cascade.CORNERS[name]
        r_factor, c_factor = cascade.passive_factors(corner, folder / name / "passives")
        cache = {}

        def at(code):
            if code not in cache:
                section = scaled(design.at_code(code, STEP, STEP), r_factor, c_factor)
                cache[code] = measure(section, corner, f"{name}/code{code:.6f}")
            return cache[code]

        before = at(biquad.TYPICAL_CODE)
        code = biquad.continuous_code(lambda k: at(k)["f0_hz"], found["f0_hz"], STEP)
        after = at(code)
        record["corners"][name] = {
            "r_factor": r_factor, "c_factor": c_factor,
            "before": {"code": biquad.TYPICAL_CODE, **before, "shift": 1 / before["q"] - 1 / found["q"]},
            "after": {"code": code, **after, "shift": 1 / after["q"] - 1 / found["q"]}}
    return record


def run(out=OUT):
    out = Path(out)
    runs = out / "runs"
    record = {"commit": budget.commit(), "corner": "typical", "ideal_bias": True,
              "sizes": {key: asdict(sizes) for key, sizes in SIZES.items()}, "rows": {}, "long_loads": {}}
    for current, ratio in ROWS:
        key = row_key(current, ratio)
        label = key.replace(" mA, ", "ma_")
        record["rows"][key] = opamp_figures(hand_opamp(SIZES[current], ratio), runs / label / "ac")
        record["long_loads"][key] = opamp_figures(hand_opamp(SIZES[current], ratio, long_loads=True),
                                                  runs / label / "long_loads")
        print(f"{key}: {record['rows'][key]['dc_gain_db']:.2f} dB, {record['rows'][key]['gbw_ghz']:.3f} GHz; "
              f"0.5 um loads {record['long_loads'][key]['dc_gain_db']:.2f} dB, "
              f"{record['long_loads'][key]['gbw_ghz']:.3f} GHz", flush=True)

    current, ratio = SECTION_ROW
    try:
        record["section"] = {"row": row_key(current, ratio),
                             **section_runs(hand_opamp(SIZES[current], ratio), runs / "section")}
    except (biquad.BiquadError, ngspice.SimulationError) as error:
        record["section"] = {"row": row_key(current, ratio), "error": str(error)}
    path = out / RECORD
    path.write_text(json.dumps(record, indent=1, default=float))
    return path, record


# REPORT

def number(path, record, *keys):
    return budget.record_number(path, record, keys, FeasibilityError)


def figures(path):
    """Every figure that the report compares, read from the record at path; a missing or garbled one fails."""
    record = budget.read_record(path, "no such record; run python -m porvane.amplifier.feasibility run",
                                FeasibilityError)
    found = {"commit": str(record.get("commit")), "rows": {}, "long_loads": {}}
    for current, ratio in ROWS:
        key = row_key(current, ratio)
        for table in ("rows", "long_loads"):
            found[table][key] = {name: number(path, record, table, key, name)
                                 for name in ("idd_ma", "dc_gain_db", "gbw_ghz", "ocm_v")}
    section = record.get("section")
    if isinstance(section, dict) and "error" in section:
        raise FeasibilityError(f"{path}: the section failed: {section['error']}")
    found["level_ohm"] = number(path, record, "section", "level_ohm")
    found["load_ohm"] = number(path, record, "section", "load_ohm")
    found["uncorrected_q"] = number(path, record, "section", "uncorrected", "q")
    found["design_q"] = number(path, record, "section", "design", "q")
    found["design_r4"] = number(path, record, "section", "design", "biquad", "r4")
    found["shift"] = {corner: {point: number(path, record, "section", "corners", corner, point, "shift")
                               for point in ("before", "after")} for corner in CORNERS}
    found["code"] = {corner: number(path, record, "section", "corners", corner, "after", "code")
                     for corner in CORNERS}
    return found


def report(path):
    ours = figures(path)
    rows = []

    def ratio(earlier, value):
        return [f"{earlier:.3g}", f"{value:.3g}", f"x{value / earlier:.2f}"]

    for current, cross in ROWS:
        key = row_key(current, cross)
        earlier, found = EARLIER["rows"][key], ours["rows"][key]
        rows.append([f"{key}: supply current (mA)"] + ratio(earlier["total_ma"], found["idd_ma"]))
        rows.append([f"{key}: loaded DC gain (dB)", f"{earlier['dc_gain_db']:.1f}", f"{found['dc_gain_db']:.1f}",
                     f"{found['dc_gain_db'] - earlier['dc_gain_db']:+.1f} dB"])
        rows.append([f"{key}: GBW (GHz)"] + ratio(earlier["gbw_ghz"], found["gbw_ghz"]))

    low, high = row_key("1.0 mA", 0.70), row_key("1.9 mA", 0.70)
    rows.append(["GBW at 1.9 mA over 1.0 mA, cross ratio 0.70"] +
                ratio(EARLIER["rows"][high]["gbw_ghz"] / EARLIER["rows"][low]["gbw_ghz"],
                      ours["rows"][high]["gbw_ghz"] / ours["rows"][low]["gbw_ghz"]))
    for current, cross in ROWS:
        key = row_key(current, cross)
        base, long = ours["rows"][key], ours["long_loads"][key]
        rows.append([f"{key}, 0.5 um loads: gain change (dB)", f"about {EARLIER['long_gain_db']:+.0f}",
                     f"{long['dc_gain_db'] - base['dc_gain_db']:+.1f}", ""])
        rows.append([f"{key}, 0.5 um loads: GBW kept"] +
                    ratio(EARLIER["long_gbw_ratio"], long["gbw_ghz"] / base["gbw_ghz"]))

    rows.append([f"Q of the ideal 1.6 section, {ours['level_ohm'] / 1e3:g} kohm"] +
                ratio(EARLIER["uncorrected_q"], ours["uncorrected_q"]))
    for corner in CORNERS:
        for point, words in (("before", "before re-tuning"), ("after", "after re-tuning")):
            earlier, found = EARLIER["shift"][corner][point], ours["shift"][corner][point]
            rows.append([f"shift of 1/Q at {corner}, {words}", f"{earlier:+.3f}", f"{found:+.3f}",
                         f"{found - earlier:+.3f}"])

    intro = (f".. generated by python -m porvane.amplifier.feasibility report from {path}\n\n"
             f"Run of python -m porvane.amplifier.feasibility run at commit {ours['commit']}. The op-amps run at "
             "typical with ideal bias currents in the open-loop bench, loaded by 1.5 kohm between the outputs and "
             "0.6 pF from each output to VSS. The test biquad has plain R and C at a level of "
             f"{ours['level_ohm'] / 1e3:g} kohm and {ours['load_ohm'] / 1e3:g} kohm between its outputs, and the "
             f"pre-distorted section's R4 is {ours['design_r4'] / 1e3:.2f} kohm. At each corner R and C are scaled "
             f"by the kit's rppd and MIM factors, and re-tuning steps R3 by {STEP:g} squared and R4 by {STEP:g} per "
             "code.\n\n")
    return intro + budget.table("Earlier feasibility run against this run", ["figure", "earlier run", "this run",
                                                                             "this run against earlier"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.feasibility",
                                     description="The earlier feasibility run's figures from our own decks.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help=f"run every case into {OUT}")
    command.add_argument("--out", type=Path, default=OUT)
    command = commands.add_parser("report", help="print the comparison as reStructuredText")
    command.add_argument("record", type=Path, nargs="?", default=OUT / RECORD)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            args.out.mkdir(parents=True, exist_ok=True)
            path, record = run(args.out)
            print(f"{path}: {record['section'].get('error', 'done')}")
            return 1 if "error" in record["section"] else 0
        print(report(args.record), end="")
    except (FeasibilityError, ngspice.SimulationError) as error:
        print(f"feasibility: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
