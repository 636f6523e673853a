import argparse
import json
import math
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import schematic

PARAMETERS = Path("cells/bias.toml")
TARGETS = Path("cells/bias_targets.toml")
OUT = Path("build/bias")
KINDS = ("constant_gm", "threshold")
RESISTORS = ("rppd", "rsil", "rhigh")
NMOS, PMOS = schematic.NMOS, schematic.PMOS
OPTION_KEYS = {"constant_gm": ("kind", "about", "nmos", "ratio", "pmos", "resistor"),
               "threshold": ("kind", "about", "nmos", "follower", "pmos", "resistor")}
STARTUP_KEYS = ("pullup", "detect", "kick", "sense")
WELL_KEYS = ("diode", "mirror", "sink")
TOP_KEYS = ("chosen", "option", "startup", "well")

# Smallest drawn sizes of the kit's devices, um
MOS_W_MIN, MOS_L_MIN = 0.15, 0.13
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
    top. threshold: the resistor carries the VGS of nmos, which follower holds across it, PMOS mirror on top."""
    name: str
    kind: str
    nmos: schematic.Device
    pmos: schematic.Device
    resistor: tuple         # Segments in series, from RREF to VSS
    ratio: int = 1
    follower: schematic.Device = None
    about: str = ""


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
    table = table_of(path, data, "startup", STARTUP_KEYS)
    startup = Startup(*(device(path, f"startup.{key}", table[key]) for key in STARTUP_KEYS[:3]),
                      segment(path, "startup.sense", ["rppd"] + list(table["sense"])
                              if isinstance(table["sense"], list) else table["sense"]))
    if startup.sense.kind != "rppd":
        raise BiasError(f"{path}: startup.sense must be rppd")
    table = table_of(path, data, "well", WELL_KEYS)
    well = Well(*(device(path, f"well.{key}", table[key]) for key in WELL_KEYS))
    return Generator(options[name], startup, well)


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
    missing = [key for key in keys if key not in values and key != "about"]
    if missing:
        raise BiasError(f"{path}: {where}: no {', '.join(missing)}")
    resistor = values["resistor"]
    if not isinstance(resistor, list) or not resistor:
        raise BiasError(f"{path}: {where}.resistor must be a list of [kind, width um, length um]")
    segments = tuple(segment(path, f"{where}.resistor", entry) for entry in resistor)
    about = values.get("about", "")
    if not isinstance(about, str):
        raise BiasError(f"{path}: {where}.about must be a string")
    fields = {"name": name, "kind": kind, "about": about, "resistor": segments,
              "nmos": device(path, f"{where}.nmos", values["nmos"]),
              "pmos": device(path, f"{where}.pmos", values["pmos"])}
    if kind == "constant_gm":
        ratio = values["ratio"]
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
            raise BiasError(f"{path}: {where}.ratio must be a whole number of at least 2")
        fields["ratio"] = ratio
    else:
        fields["follower"] = device(path, f"{where}.follower", values["follower"])
    return Option(**fields)


def table_of(path, data, key, keys):
    table = data[key]
    if not isinstance(table, dict):
        raise BiasError(f"{path}: {key} must be a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise BiasError(f"{path}: {key}: unknown key {', '.join(unknown)}")
    missing = [name for name in keys if name not in table]
    if missing:
        raise BiasError(f"{path}: {key}: no {', '.join(missing)}")
    return table


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def device(path, where, value):
    """[total width um, length um, fingers] of a MOS, each finger at least the kit's smallest."""
    if not (isinstance(value, list) and len(value) == 3 and number(value[0]) and number(value[1]) and
            isinstance(value[2], int) and not isinstance(value[2], bool)):
        raise BiasError(f"{path}: {where} must be [total width um, length um, fingers]")
    w, l, fingers = value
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
    if w < w_min - 1e-9 or l < l_min - 1e-9:
        raise BiasError(f"{path}: {where}: the kit draws no {kind} of {w:g}/{l:g} um (at least {w_min}/{l_min} um)")
    return Segment(kind, float(w), float(l))


# NETLIST

def resistor_line(name, a, b, part):
    return f"X{name} {a} {b} VSS {part.kind} w={part.w:.4g}u l={part.l:.4g}u b=0"


def ports(outputs):
    return [f"IB{k}" for k in range(outputs)] + ["WELL", "VDD", "VSS"]


def subckt(name, outputs, generator):
    """The bias block: the reference, one PMOS copy into each IB output, the load wells' bias and the start-up. RREF is
    the top of the reference resistor and SUS the low end of the start-up branch's sense resistor, whose top is
    VDD."""
    option, startup, well = generator.option, generator.startup, generator.well
    lines = [f".subckt {name} {' '.join(ports(outputs))}"]

    # REFERENCE
    if option.kind == "constant_gm":
        wide = schematic.Device(option.nmos.w * option.ratio, option.nmos.l, option.nmos.fingers * option.ratio)
        lines.append(f"XMn1 GN GN VSS VSS {NMOS} {option.nmos.spice()}")
        lines.append(f"XMn2 GP GN RREF VSS {NMOS} {wide.spice()}")
        lines.append(f"XMp1 GN GP VDD VDD {PMOS} {option.pmos.spice()}")
        lines.append(f"XMp2 GP GP VDD VDD {PMOS} {option.pmos.spice()}")
        detect, kick_source = "GN", "GN"
    else:
        lines.append(f"XMn1 GA RREF VSS VSS {NMOS} {option.nmos.spice()}")
        lines.append(f"XMn2 GP GA RREF VSS {NMOS} {option.follower.spice()}")
        lines.append(f"XMp1 GA GP VDD VDD {PMOS} {option.pmos.spice()}")
        lines.append(f"XMp2 GP GP VDD VDD {PMOS} {option.pmos.spice()}")
        detect, kick_source = "GA", "VSS"
    nodes = ["RREF"] + [f"RM{k}" for k in range(1, len(option.resistor))] + ["VSS"]
    for k, part in enumerate(option.resistor):
        lines.append(resistor_line(f"Rref{k}", nodes[k], nodes[k + 1], part))

    # OUTPUTS
    for k in range(outputs):
        lines.append(f"XMo{k} IB{k} GP VDD VDD {PMOS} {option.pmos.spice()}")

    # WELL BIAS: a PMOS diode below VDD, its current sunk by a mirror of one reference copy
    lines.append(f"XMwc GW GP VDD VDD {PMOS} {option.pmos.spice()}")
    lines.append(f"XMwm GW GW VSS VSS {NMOS} {well.mirror.spice()}")
    lines.append(f"XMws WELL GW VSS VSS {NMOS} {well.sink.spice()}")
    lines.append(f"XMwd WELL WELL VDD VDD {PMOS} {well.diode.spice()}")

    # START-UP: while the detect node is low, SU rises and the kick device pulls the PMOS gate line down; once the
    # reference is up, the detect device holds SU at VSS and the long pull-up is nearly off
    lines.append(resistor_line("Rsense", "VDD", "SUS", startup.sense))
    lines.append(f"XMsu1 SU {detect} SUS VDD {PMOS} {startup.pullup.spice()}")
    lines.append(f"XMsu2 SU {detect} VSS VSS {NMOS} {startup.detect.spice()}")
    lines.append(f"XMsu3 GP SU {kick_source} VSS {NMOS} {startup.kick.spice()}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# CHARACTERISATION

LIVE = {"constant_gm": {"GN": 0.45, "GP": 0.7}, "threshold": {"GA": 0.7, "RREF": 0.36, "GP": 0.7}}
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
