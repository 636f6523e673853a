import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import schematic

PARAMETERS = Path("cells/bias.toml")
TARGETS = Path("cells/bias_targets.toml")
OUT = Path("build/bias")
KINDS = ("constant_gm", "threshold", "sum")
RESISTORS = ("rppd", "rsil", "rhigh")
NMOS, PMOS = schematic.NMOS, schematic.PMOS
OPTION_KEYS = {"constant_gm": ("kind", "about", "nmos", "ratio", "pmos", "resistor", "well"),
               "threshold": ("kind", "about", "nmos", "follower", "pmos", "resistor", "well"),
               "sum": ("kind", "about", "nmos", "ratio", "pmos", "resistor", "ctat_nmos", "follower",
                       "ctat_resistor", "well")}
OPTIONAL_KEYS = ("about", "well")
STARTUP_KEYS = ("pullup", "detect", "kick", "sense")
WELL_KEYS = ("diode", "mirror", "sink")
TOP_KEYS = ("chosen", "option", "startup", "well")

# Sizes of the kit's devices that its PCells draw, um
MOS_W_MIN, MOS_L_MIN = 0.15, 0.13
MOS_W_MAX, MOS_L_MAX, MOS_FINGERS_MAX = 10.0, 10.0, 100     # per finger
RESISTOR_MAX = 1000.0                                         # width and length
RESISTOR_MIN = {"rppd": (0.5, 0.5), "rsil": (0.5, 0.5), "rhigh": (0.5, 0.96)}


class BiasError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    kind: str               # rppd, rsil or rhigh
    w: float                # um
    l: float                # um


@dataclass(frozen=True)
class Option:
    """A self-biased reference. constant_gm: NMOS diode and a ratio-times wider NMOS over the resistor, PMOS mirror on
    top. threshold: the resistor carries the VGS of nmos, which follower holds across it, PMOS mirror on top. sum: a
    constant_gm core and a threshold core (ctat_nmos, follower, ctat_resistor), one copy of each into every output."""
    name: str
    kind: str
    nmos: schematic.Device
    pmos: schematic.Device
    resistor: tuple         # Segments in series, from RREF to VSS
    ratio: int = 1
    follower: schematic.Device = None
    ctat_nmos: schematic.Device = None
    ctat_resistor: tuple = ()
    about: str = ""
    well: object = None     # a Well of its own in place of the file's


@dataclass(frozen=True)
class Startup:
    pullup: schematic.Device    # long PMOS from the sense resistor to SU, gate on the detect node
    detect: schematic.Device    # NMOS from SU to VSS, gate on the detect node
    kick: schematic.Device      # NMOS that pulls the PMOS gate line down while SU is high
    sense: Segment              # rppd from VDD to SUS


@dataclass(frozen=True)
class Well:
    diode: schematic.Device     # PMOS diode from VDD to WELL
    mirror: schematic.Device    # NMOS diode fed by one reference copy
    sink: schematic.Device      # NMOS from WELL to VSS, gate on the mirror


@dataclass(frozen=True)
class Generator:
    option: Option
    startup: Startup
    well: Well
    makes_well = True

    def subckt(self, name, outputs):
        return subckt(name, outputs, self)


# READING

def read(path=PARAMETERS, option=None):
    """The generator of the parameter file, built on its chosen option or on the named one. Anything missing,
    garbled, of the wrong type or below the kit's smallest size fails with one line naming the file and the key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError:
        raise BiasError(f"{path}: no such file") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BiasError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(TOP_KEYS))
    if unknown:
        raise BiasError(f"{path}: unknown key {', '.join(unknown)}")
    for key in TOP_KEYS:
        if key not in data:
            raise BiasError(f"{path}: no {key}")
    options = options_of(path, data)
    name = option or data["chosen"]
    if not isinstance(name, str) or name not in options:
        raise BiasError(f"{path}: chosen names no option {name!r}" if option is None else
                        f"{path}: no option {name!r}")
    table = table_of(path, "startup", data["startup"], STARTUP_KEYS)
    sense = table["sense"]
    if not (isinstance(sense, list) and len(sense) == 2):
        raise BiasError(f"{path}: startup.sense must be the rppd bar's [width um, length um]")
    startup = Startup(*(device(path, f"startup.{key}", table[key]) for key in STARTUP_KEYS[:3]),
                      segment(path, "startup.sense", ["rppd"] + sense))
    well = options[name].well or well_of(path, "well", data["well"])
    return Generator(options[name], startup, well)


def well_of(path, where, table):
    table = table_of(path, where, table, WELL_KEYS)
    return Well(*(device(path, f"{where}.{key}", table[key]) for key in WELL_KEYS))


def options_of(path, data):
    if not isinstance(data["option"], dict) or not data["option"]:
        raise BiasError(f"{path}: option must hold at least one table")
    return {name: option_of(path, name, values) for name, values in data["option"].items()}


def option_of(path, name, values):
    where = f"option.{name}"
    if not isinstance(values, dict):
        raise BiasError(f"{path}: {where} must be a table")
    kind = values.get("kind")
    if kind not in KINDS:
        raise BiasError(f"{path}: {where}.kind must be one of {', '.join(KINDS)}")
    keys = OPTION_KEYS[kind]
    unknown = sorted(set(values) - set(keys))
    if unknown:
        raise BiasError(f"{path}: {where}: unknown key {', '.join(unknown)}")
    missing = [key for key in keys if key not in values and key not in OPTIONAL_KEYS]
    if missing:
        raise BiasError(f"{path}: {where}: no {', '.join(missing)}")
    resistor = values["resistor"]
    segments = resistor_of(path, f"{where}.resistor", resistor)
    about = values.get("about", "")
    if not isinstance(about, str):
        raise BiasError(f"{path}: {where}.about must be a string")
    fields = {"name": name, "kind": kind, "about": about, "resistor": segments,
              "nmos": device(path, f"{where}.nmos", values["nmos"]),
              "pmos": device(path, f"{where}.pmos", values["pmos"])}
    if "well" in values:
        fields["well"] = well_of(path, f"{where}.well", values["well"])
    if kind == "sum":
        fields["ctat_nmos"] = device(path, f"{where}.ctat_nmos", values["ctat_nmos"])
        fields["ctat_resistor"] = resistor_of(path, f"{where}.ctat_resistor", values["ctat_resistor"])
    if kind in ("constant_gm", "sum"):
        ratio = values["ratio"]
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
            raise BiasError(f"{path}: {where}.ratio must be a whole number of at least 2")
        fields["ratio"] = ratio
    if kind in ("threshold", "sum"):
        fields["follower"] = device(path, f"{where}.follower", values["follower"])
    return Option(**fields)


def resistor_of(path, where, value):
    if not isinstance(value, list) or not value:
        raise BiasError(f"{path}: {where} must be a list of [kind, width um, length um]")
    return tuple(segment(path, where, entry) for entry in value)


def table_of(path, where, table, keys):
    if not isinstance(table, dict):
        raise BiasError(f"{path}: {where} must be a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise BiasError(f"{path}: {where}: unknown key {', '.join(unknown)}")
    missing = [name for name in keys if name not in table]
    if missing:
        raise BiasError(f"{path}: {where}: no {', '.join(missing)}")
    return table


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def device(path, where, value):
    """[total width um, length um, fingers] of a MOS, each finger at least the kit's smallest."""
    if not (isinstance(value, list) and len(value) == 3 and number(value[0]) and number(value[1]) and
            isinstance(value[2], int) and not isinstance(value[2], bool)):
        raise BiasError(f"{path}: {where} must be [total width um, length um, fingers]")
    w, l, fingers = value
    if fingers > MOS_FINGERS_MAX or (fingers >= 1 and (w / fingers > MOS_W_MAX + 1e-9 or l > MOS_L_MAX + 1e-9)):
        raise BiasError(f"{path}: {where}: the kit draws no MOS of {fingers} fingers of {w / fingers:g}/{l:g} um "
                        f"(at most {MOS_FINGERS_MAX} of {MOS_W_MAX}/{MOS_L_MAX} um)")
    if fingers < 1 or w / fingers < MOS_W_MIN - 1e-9 or l < MOS_L_MIN - 1e-9:
        raise BiasError(f"{path}: {where}: the kit draws no MOS finger of {w / max(fingers, 1):g}/{l:g} um "
                        f"(at least {MOS_W_MIN}/{MOS_L_MIN} um)")
    return schematic.Device(float(w), float(l), fingers)


def segment(path, where, value):
    """[kind, width um, length um] of a resistor bar, at least the kit's smallest."""
    if not (isinstance(value, list) and len(value) == 3 and isinstance(value[0], str) and number(value[1]) and
            number(value[2])):
        raise BiasError(f"{path}: {where} must be [kind, width um, length um]")
    kind, w, l = value
    if kind not in RESISTORS:
        raise BiasError(f"{path}: {where}: {kind!r} is none of {', '.join(RESISTORS)}")
    w_min, l_min = RESISTOR_MIN[kind]
    if w > RESISTOR_MAX + 1e-9 or l > RESISTOR_MAX + 1e-9:
        raise BiasError(f"{path}: {where}: the kit draws no {kind} of {w:g}/{l:g} um (at most {RESISTOR_MAX:g} um)")
    if w < w_min - 1e-9 or l < l_min - 1e-9:
        raise BiasError(f"{path}: {where}: the kit draws no {kind} of {w:g}/{l:g} um (at least {w_min}/{l_min} um)")
    return Segment(kind, float(w), float(l))


# NETLIST

def resistor_line(name, a, b, part):
    return f"X{name} {a} {b} VSS {part.kind} w={part.w:.6g}u l={part.l:.6g}u b=0"


def resistor_lines(name, top, parts):
    middle = "RM" if top == "RREF" else "RCM"
    nodes = [top] + [f"{middle}{k}" for k in range(1, len(parts))] + ["VSS"]
    return [resistor_line(f"{name}{k}", nodes[k], nodes[k + 1], part) for k, part in enumerate(parts)]


def ports(outputs):
    return [f"IB{k}" for k in range(outputs)] + ["WELL", "VDD", "VSS"]


def subckt(name, outputs, generator):
    """The bias block: the reference, one PMOS copy into each IB output, the load wells' bias and the start-up. RREF is
    the top of the reference resistor and SUS the low end of the start-up branch's sense resistor, whose top is
    VDD."""
    option, startup, well = generator.option, generator.startup, generator.well
    lines = [f".subckt {name} {' '.join(ports(outputs))}"]

    # REFERENCE: each core's PMOS gate line, its resistor's top and the node that rises once it is up
    cores = []
    if option.kind in ("constant_gm", "sum"):
        wide = schematic.Device(option.nmos.w * option.ratio, option.nmos.l, option.nmos.fingers * option.ratio)
        lines.append(f"XMn1 GN GN VSS VSS {NMOS} {option.nmos.spice()}")
        lines.append(f"XMn2 GP GN RREF VSS {NMOS} {wide.spice()}")
        lines.append(f"XMp1 GN GP VDD VDD {PMOS} {option.pmos.spice()}")
        lines.append(f"XMp2 GP GP VDD VDD {PMOS} {option.pmos.spice()}")
        lines += resistor_lines("Rref", "RREF", option.resistor)
        cores.append(("GP", "GN", "GN"))
    if option.kind in ("threshold", "sum"):
        gate, top, nmos, resistor = (("GP", "RREF", option.nmos, option.resistor) if option.kind == "threshold" else
                                     ("GPC", "RREFC", option.ctat_nmos, option.ctat_resistor))
        lines.append(f"XMn1{gate[2:].lower()} GA {top} VSS VSS {NMOS} {nmos.spice()}")
        lines.append(f"XMn2{gate[2:].lower()} {gate} GA {top} VSS {NMOS} {option.follower.spice()}")
        lines.append(f"XMp1{gate[2:].lower()} GA {gate} VDD VDD {PMOS} {option.pmos.spice()}")
        lines.append(f"XMp2{gate[2:].lower()} {gate} {gate} VDD VDD {PMOS} {option.pmos.spice()}")
        lines += resistor_lines(f"Rref{gate[2:].lower()}", top, resistor)
        cores.append((gate, "GA", "VSS"))

    # OUTPUTS: one copy of each core into every IB
    for gate, _, _ in cores:
        for k in range(outputs):
            lines.append(f"XMo{gate[2:].lower()}{k} IB{k} {gate} VDD VDD {PMOS} {option.pmos.spice()}")

    # WELL BIAS: a PMOS diode below VDD, its current sunk by a mirror of one reference copy
    for gate, _, _ in cores:
        lines.append(f"XMwc{gate[2:].lower()} GW {gate} VDD VDD {PMOS} {option.pmos.spice()}")
    lines.append(f"XMwm GW GW VSS VSS {NMOS} {well.mirror.spice()}")
    lines.append(f"XMws WELL GW VSS VSS {NMOS} {well.sink.spice()}")
    lines.append(f"XMwd WELL WELL VDD VDD {PMOS} {well.diode.spice()}")

    # START-UP: while a core's detect node is low, SU rises and each kick device pulls its core's PMOS gate line
    # down; once every core is up, the detect devices in series hold SU at VSS and the long pull-up is nearly off
    lines.append(resistor_line("Rsense", "VDD", "SUS", startup.sense))
    lines.append(f"XMsu1 SU {cores[-1][1]} SUS VDD {PMOS} {startup.pullup.spice()}")
    chain = ["SU"] + [f"SD{k}" for k in range(1, len(cores))] + ["VSS"]
    for k, (_, detect, _) in enumerate(cores):
        suffix = "" if k == 0 else k
        lines.append(f"XMsu2{suffix} {chain[k]} {detect} {chain[k + 1]} VSS {NMOS} {startup.detect.spice()}")
    for k, (gate, _, source) in enumerate(cores):
        suffix = "" if k == 0 else k
        lines.append(f"XMsu3{suffix} {gate} SU {source} VSS {NMOS} {startup.kick.spice()}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# CHARACTERISATION

LIVE = {"constant_gm": {"GN": 0.45, "GP": 0.7}, "threshold": {"GA": 0.7, "RREF": 0.36, "GP": 0.7},
        "sum": {"GN": 0.45, "GP": 0.7, "GA": 0.7, "RREFC": 0.36, "GPC": 0.7}}
LOAD = schematic.Device(10.0, 0.5, 1)     # each IB output into the op-amp's IB diode
FIGURES = ("iref", "vrref", "vwell", "rsense", "ibranch", "idd")


def operating_deck(generator, outputs=2):
    """The bias block with each IB into an NMOS diode through a 0 V source, started in its live state, and a copy
    of the sense resistor across a known voltage for its value at the corner."""
    lines = ["* bias block operating point", subckt("bias", outputs, generator).rstrip(), "Vdd vdd 0 {vdd}",
             f"Xb {' '.join(f'ib{k}' for k in range(outputs))} well vdd 0 bias"]
    for k in range(outputs):
        lines.append(f"Vi{k} ib{k} d{k} 0")
        lines.append(f"XMl{k} d{k} d{k} 0 0 {NMOS} {LOAD.spice()}")
    sense = generator.startup.sense
    lines.append(f"Vr r 0 0.1\nXr r 0 0 rppd w={sense.w:.4g}u l={sense.l:.4g}u b=0")
    live = " ".join(f"v(xb.{node.lower()})={value}" for node, value in LIVE[generator.option.kind].items())
    lines.append(f".nodeset {live}")
    control = ["op", "let iref = i(vi0)", "let vrref = v(xb.rref)", "let vwell = v(vdd) - v(well)",
               "let rsense = 0.1 / (-i(vr))", "let ibranch = (v(vdd) - v(xb.sus)) / rsense", "let idd = -i(vdd)",
               "print " + " ".join(FIGURES)]
    return "\n".join(lines) + f"\n.control\n{ngspice.ONE_THREAD}\n" + "\n".join(control) + "\n.endc\n.end\n"


def operating(generator, corner, folder):
    """iref_ua (one IB output), vrref_v, vwell_v (VDD less WELL), rsense_ohm, branch_ua and idd_ua of the block."""
    figures = ngspice.run(operating_deck(generator), folder, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                          res=corner.res, cap=corner.cap)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"the bias block's run printed no {', '.join(missing)}, "
                                      f"see {Path(folder) / 'bench.out'}")
    return {"iref_ua": figures["iref"][0] * 1e6, "vrref_v": figures["vrref"][0], "vwell_v": figures["vwell"][0],
            "rsense_ohm": figures["rsense"][0], "branch_ua": figures["ibranch"][0] * 1e6,
            "idd_ua": figures["idd"][0] * 1e6}


# OPTIONS STUDY

def option_names(path=PARAMETERS):
    try:
        return list(tomllib.loads(Path(path).read_text())["option"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BiasError(f"{path}: no options ({error})") from None


def study_case(option, corner_name, out=OUT, path=PARAMETERS):
    """The reference and both op-amp sets at a corner, fed by one option: the block's operating point and the
    open-loop bench's figures. Written as a record and returned."""
    from porvane.amplifier import benches, budget, cascade, opamp as opamps
    corner = cascade.CORNERS[corner_name]
    generator = read(path, option)
    folder = Path(out) / "options" / option / corner_name
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in opamps.netlists(opamps.read(), generator).items():
        (cells / name).write_text(text)
    paths = [cells / f"{name}.spice" for name in opamps.SETS + (opamps.BIAS,)]
    reference = operating(generator, corner, folder / "op")
    figures = benches.run(benches.ROOT / "benches/opamp_ac.sp", corner, folder / "opamp_ac", cells=paths)
    record = {"option": option, "corner": corner_name, "commit": budget.commit(), "netlist": generator.subckt("bias", 2),
              "reference": reference,
              "opamps": {name: {key: figures[key][k] for key in ("dc_gain_db", "gbw_ghz", "phase_margin_deg",
                                                                  "idd_ma", "ocm_v")}
                         for k, name in enumerate(opamps.SETS)}}
    (Path(out) / "options" / option / f"{corner_name}.json").write_text(json.dumps(record, indent=1))
    return record


def run_study(options, corners, workers=4, out=OUT):
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(workers) as pool:
        jobs = {(option, corner): pool.submit(study_case, option, corner, out) for option in options
                for corner in corners}
        return {key: job.result() for key, job in jobs.items()}


# WHOLE-FILTER RUNS

DESIGNS = ("cells/budget.toml", "cells/budget_bias.toml")
BASELINE = "budget"         # the budget's constant-gm generator and ideal well source
NOISE_CORNERS = ("slow_hot", "fast_cold")
DEEP_WELL_CORNERS = ("typical", "slow_hot", "ss_cold_low", "ff_hot_high")
TABLES = Path("doc/bias_tables.rst")


def filter_cases(data, chosen):
    """(design, corner, analyses) of every whole-filter run: each design of the bias options at every corner, the
    deeper well at the corners that weigh it, and noise with IM3 at slow_hot and fast_cold for the chosen option and
    the budget's bias."""
    from porvane.amplifier import cascade
    names = [name for name in data["design"] if name.startswith("bias_")]
    cases = []
    for name in [BASELINE] + names:
        corners = DEEP_WELL_CORNERS if name.endswith("_deep_well") else tuple(cascade.CORNERS)
        for corner in corners:
            noisy = corner in NOISE_CORNERS and name in (BASELINE, f"bias_{chosen}")
            cases.append((name, corner, ["noise", "im3"] if noisy else ["im3"]))
    return cases


def run_filters(chosen, workers=6):
    """Every whole-filter case whose record is not current; the passives of the budget's design first."""
    from concurrent.futures import ThreadPoolExecutor
    from porvane.amplifier import budget
    data = budget.read_designs(DESIGNS)
    if not budget.is_current(budget.passives_file(BASELINE), budget.passives_fingerprint(data, BASELINE)):
        (budget.OUT / BASELINE).mkdir(parents=True, exist_ok=True)
        budget.predistort(data, BASELINE)
    failed = []

    def one(case):
        name, corner, analyses = case
        path = budget.result_file(name, corner)
        if budget.is_current(path, budget.result_fingerprint(data, name)):
            record = json.loads(path.read_text())
            if all(analysis in record for analysis in analyses):
                return
        try:
            print(budget.summary(budget.run(data, name, corner, analyses)), flush=True)
        except (budget.BudgetError, ngspice.SimulationError) as error:
            failed.append(f"{name} {corner}: {error}")

    # Each job runs one ngspice at a time, so the pool's size bounds the processes
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(one, filter_cases(data, chosen)))
    return failed


# REPORT

def _number(path, record, *keys):
    from porvane.amplifier import budget
    return budget.record_number(path, record, keys, BiasError)


def _first(path, record, *keys):
    """The first of a list of numbers in a record, which is biquad 1's first op-amp for a list over op-amps."""
    values = record
    for key in keys:
        values = values.get(key) if isinstance(values, dict) else None
    if not isinstance(values, list) or not values or not number(values[0]):
        raise BiasError(f"{path}: {'.'.join(keys)} is not a list of numbers")
    return values[0]


def option_record(option, corner, out=OUT):
    from porvane.amplifier import budget
    path = Path(out) / "options" / option / f"{corner}.json"
    record = budget.read_record(path, "no such record; run python -m porvane.amplifier.bias study", BiasError)
    if record.get("netlist") != read(PARAMETERS, option).subckt("bias", 2):
        raise BiasError(f"{path}: made from another netlist of {option}; run the study again")
    return record


def filter_record(data, name, corner, analyses=("im3",)):
    from porvane.amplifier import budget
    path = budget.result_file(name, corner)
    record = budget.read_record(path, "no such result; run python -m porvane.amplifier.bias filters", BiasError)
    if record.get("fingerprint") != budget.result_fingerprint(data, name):
        raise BiasError(f"{path}: not of the design as it stands; run python -m porvane.amplifier.bias filters")
    missing = [analysis for analysis in analyses if analysis not in record]
    if missing:
        raise BiasError(f"{path}: no {', '.join(missing)} section")
    return path, record


def filter_row(data, name, corner):
    """supply, ripple, attenuation at 528 MHz, IM3 and biquad 1's least sink margin of a design at a corner."""
    path, record = filter_record(data, name, corner)
    return [f"{_number(path, record, 'op', 'idd_ma'):.2f}", f"{_number(path, record, 'ac', 'ripple_db'):.2f}",
            f"{_number(path, record, 'ac', 'att528_db'):.1f}", f"{_number(path, record, 'im3', 'im3_dbc'):.1f}",
            f"{_number(path, record, 'im3', 'margin_v') * 1e3:+.0f}"]


def report(chosen, out=OUT):
    """The options table, the chosen bias beside the budget's and the well's weighing, in reStructuredText."""
    from porvane.amplifier import budget, cascade, opamp as opamps
    data = budget.read_designs(DESIGNS)
    corners = list(cascade.CORNERS)
    commits = set()
    rows = []
    for option in option_names():
        if option.endswith("_deep_well"):
            continue
        for corner in corners:
            record = option_record(option, corner, out)
            path = Path(out) / "options" / option / f"{corner}.json"
            commits.add(record.get("commit"))
            figures = [f"{_number(path, record, 'reference', 'iref_ua'):.2f}"]
            for name in opamps.SETS:
                figures += [f"{_number(path, record, 'opamps', name, 'dc_gain_db'):.2f}",
                            f"{_number(path, record, 'opamps', name, 'gbw_ghz'):.3f}"]
            rows.append([option, corner] + figures + filter_row(data, f"bias_{option}", corner))
            commits.add(filter_record(data, f"bias_{option}", corner)[1].get("commit"))
    text = (f".. generated by python -m porvane.amplifier.bias report from {out} and {budget.OUT}; do not edit\n\n"
            f"Records of commits {', '.join(sorted(str(c) for c in commits))}.\n\n")
    text += budget.table("Options of the reference", ["option", "corner", "IB (uA)", "opamp_b1 gain (dB)",
                                                   "opamp_b1 GBW (GHz)", "opamp_rest gain (dB)", "opamp_rest GBW (GHz)",
                                                   "filter supply (mA)", "ripple (dB)", "att. 528 MHz (dB)",
                                                   "IM3 (dBc)", "biquad-1 sink margin (mV)"], rows)

    # SUMMARY: the worst of each figure over the locked corners and over the crossings
    locked = ("typical", "slow_hot", "fast_cold")
    rows = []
    for option in [None] + [name for name in option_names() if not name.endswith("_deep_well")]:
        name = f"bias_{option}" if option else BASELINE
        found = {}
        for corner in corners:
            path, record = filter_record(data, name, corner)
            found[corner] = [_number(path, record, *keys) for keys in
                             (("ac", "ripple_db"), ("op", "idd_ma"), ("im3", "im3_dbc"), ("im3", "margin_v"),
                              ("ac", "att528_db"))]
        crossings = [corner for corner in corners if corner not in locked]
        worst = lambda group, k, pick: pick(found[corner][k] for corner in group)
        if option:
            gbw = [_number(Path(out) / "options" / option / f"{corner}.json", option_record(option, corner, out),
                           "opamps", opamps.SETS[0], "gbw_ghz") for corner in corners]
            spread = f"{min(gbw):.2f} to {max(gbw):.2f}"
        else:
            spread = "not run"
        rows.append([option or "budget's constant gm, ideal well", f"{worst(locked, 0, max):.2f}",
                     f"{worst(crossings, 0, max):.2f}", f"{worst(corners, 1, max):.2f}",
                     f"{worst(corners, 2, max):.1f}", f"{worst(corners, 3, min) * 1e3:+.0f}",
                     f"{worst(corners, 4, min):.1f}", spread])
    text += budget.table("Worst figures of each option", ["option", "ripple, locked corners (dB)",
                                                       "ripple, crossings (dB)", "largest supply (mA)",
                                                       "largest IM3 (dBc)", "least biquad-1 sink margin (mV)",
                                                       "least att. 528 MHz (dB)", "opamp_b1 GBW (GHz)"], rows)

    # CHOSEN BESIDE THE BUDGET'S
    rows = []
    for corner in corners:
        for name in (BASELINE, f"bias_{chosen}"):
            path, record = filter_record(data, name, corner)
            noise = (f"{_number(path, record, 'noise', 'vn_in_nv'):.2f}" if "noise" in record else "not run")
            well = record["op"].get("well_drop_v")
            rows.append([corner, "constant gm, ideal well" if name == BASELINE else chosen] +
                        filter_row(data, name, corner) +
                        [f"{_number(path, record, 'ac', 'edge_mhz'):.1f}", f"{_number(path, record, 'code'):.3f}",
                         f"{_first(path, record, 'op', 'ocm_v'):.3f}",
                         f"{well:.3f}" if well is not None else "0.300 (ideal)",
                         f"{_number(path, record, 'op', 'well_ua') * 1e3:.1f}", noise])
    text += budget.table(f"The budget's filter with {chosen} and with the budget's constant-gm bias",
                      ["corner", "bias", "supply (mA)", "ripple (dB)", "att. 528 MHz (dB)", "IM3 (dBc)",
                       "biquad-1 sink margin (mV)", "edge (MHz)", "code", "biquad-1 V_ocm (V)", "well below VDD (V)",
                       "well current (nA)", "noise (nV/sqrt(Hz))"], rows)

    # WELL
    rows = []
    for corner in DEEP_WELL_CORNERS:
        for name in (f"bias_{chosen}", f"bias_{chosen}_deep_well"):
            path, record = filter_record(data, name, corner)
            rows.append([corner, name.removeprefix("bias_"), f"{_number(path, record, 'op', 'well_drop_v'):.3f}",
                         f"{_number(path, record, 'op', 'well_ua') * 1e3:.1f}", f"{_first(path, record, 'op', 'ocm_v'):.3f}"] +
                        filter_row(data, name, corner))
    text += budget.table("The loads' well bias", ["corner", "option", "well below VDD (V)", "well current (nA)",
                                               "biquad-1 V_ocm (V)", "supply (mA)", "ripple (dB)",
                                               "att. 528 MHz (dB)", "IM3 (dBc)", "biquad-1 sink margin (mV)"], rows)
    return text


def chosen_name(path=PARAMETERS):
    try:
        return tomllib.loads(Path(path).read_text())["chosen"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BiasError(f"{path}: no chosen option ({error})") from None


def main(argv=None):
    from porvane.amplifier import budget, cascade
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.bias",
                                     description="The bias options at every corner and crossing, alone and in the "
                                                 "budget's filter.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("study", help=f"each option's reference and op-amp figures, into {OUT}/options")
    command = commands.add_parser("filters", help=f"the budget's filter with each option, into {budget.OUT}")
    command.add_argument("--workers", type=int, default=6)
    command = commands.add_parser("report", help="write the tables")
    command.add_argument("output", type=Path, nargs="?", default=TABLES)
    args = parser.parse_args(argv)
    try:
        chosen = chosen_name()
        if args.command == "study":
            options = [name for name in option_names() if not name.endswith("_deep_well")]
            for (option, corner), record in run_study(options, list(cascade.CORNERS)).items():
                print(f"{option} {corner}: IB {record['reference']['iref_ua']:.2f} uA", flush=True)
        elif args.command == "filters":
            failed = run_filters(chosen, args.workers)
            for line in failed:
                print(f"bias: {line}", file=sys.stderr)
            return 1 if failed else 0
        else:
            args.output.write_text(report(chosen))
    except (BiasError, budget.BudgetError, ngspice.SimulationError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
