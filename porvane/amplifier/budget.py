import argparse
import collections
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, fields
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import bias, cascade, gmid, schematic

DESIGNS = "cells/budget.toml"
RESISTOR_PART = re.compile(r"^biquad \d R\d$")
OUT = Path("build/budget")
DEVICE_FIELDS = {field.name for field in fields(schematic.Opamp) if field.type in ("Device", schematic.Device)}
OPAMP_FIELDS = {field.name for field in fields(schematic.Opamp)}
TABLES = ("opamp", "design")
DESIGN_KEYS = ("base", "opamps", "order", "gains", "levels", "changes", "ripple_db", "ideal_bias", "well_drop", "vcm",
               "gate_bias", "passives", "predistort_from", "bias")
SECTION_KEYS = ("opamps", "order", "gains", "levels")   # one entry per section
SECTIONS = len(cascade.chebyshev_sections())
ANALYSES = ("noise", "im3")
ENGINE = (Path(__file__), Path(cascade.__file__), Path(schematic.__file__))
MODEL_FILES = gmid.MODEL_FILES + ("ngspice/osdi/r3_cmc.osdi", "ngspice/models/cornerRES.lib",
                                  "ngspice/models/resistors_mod.lib", "ngspice/models/cornerCAP.lib",
                                  "ngspice/models/capacitors_mod.lib")
LIMITS = Path("signoff/lpf.limits.toml")
LIMIT_ROWS = ("noise", "supply_current", "im3")     # each a max


class BudgetError(Exception):
    pass


def read_designs(paths=(DESIGNS,)):
    """The op-amps and designs of one or more files, each checked; a name given twice is refused."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    data = {"opamp": {}, "design": {}, "file": {}}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                own = tomllib.load(handle)
        except FileNotFoundError:
            raise BudgetError(f"{path}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise BudgetError(f"{path}: {error}") from None
        unknown = set(own) - set(TABLES)
        if unknown:
            raise BudgetError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
        for key, table in own.items():
            for name, entry in table.items():
                if name in data[key]:
                    raise BudgetError(f"{path}: {key} {name} is given twice")
                data[key][name] = entry
                data["file"][key, name] = path
    if not data["opamp"] or not data["design"]:
        raise BudgetError(f"{', '.join(map(str, paths))}: no op-amp or no design")

    # Every entry, before any run
    for name in data["opamp"]:
        try:
            opamp(data, name)
        except BudgetError as error:
            raise BudgetError(f"{source(data, 'opamp', name)}: {error}") from None
    for name in data["design"]:
        design(data, name)
    return data


def source(data, table, name):
    """The file that gave an op-amp or a design."""
    return data.get("file", {}).get((table, name), "(no file)")


def opamp(data, name, changes=None):
    """The named op-amp of the design file, with changes applied."""
    if name not in data["opamp"]:
        raise BudgetError(f"no op-amp named {name}")
    values = dict(data["opamp"][name]) | dict(changes or {})
    for key in values:
        if key not in OPAMP_FIELDS:
            raise BudgetError(f"op-amp {name}: unknown field {key}")
    try:
        for key in DEVICE_FIELDS & set(values):
            if not isinstance(values[key], schematic.Device):
                values[key] = schematic.Device(*values[key])
        return schematic.Opamp(**values)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"op-amp {name}: {error}") from None


def design(data, name, below=()):
    """A design with its base's settings under its own; returns the settings as a dict. A garbled design fails with
    one line naming its file, itself and the key."""
    if name not in data["design"]:
        raise BudgetError(f"no design named {name}")
    where = f"{source(data, 'design', name)}: design {name}"
    if name in below:
        raise BudgetError(f"{where} is its own base")
    own = dict(data["design"][name])
    unknown = sorted(set(own) - set(DESIGN_KEYS))
    if unknown:
        raise BudgetError(f"{where}: unknown key {', '.join(unknown)}")
    for key in ("base", "passives", "predistort_from"):
        if key in own and own[key] not in data["design"]:
            raise BudgetError(f"{where}: {key} names no design {own[key]}")
    base = own.pop("base", None)
    settings = design(data, base, below + (name,)) if base else {}

    # Changes, op-amp by op-amp and field by field
    changes = {key: dict(changed) for key, changed in settings.get("changes", {}).items()}
    for key, changed in own.pop("changes", {}).items():
        if not isinstance(changed, dict):
            raise BudgetError(f"{where}: changes under {key} must be a table")
        changes[key] = changes.get(key, {}) | changed
    settings.update(own)
    settings["changes"] = changes
    check_settings(data, settings, where)
    return settings


def check_settings(data, settings, where):
    for key in SECTION_KEYS:
        if key not in settings:
            raise BudgetError(f"{where}: no {key}")
        if not isinstance(settings[key], list):
            raise BudgetError(f"{where}: {key} must be a list of {SECTIONS} entries")
        if len(settings[key]) != SECTIONS:
            raise BudgetError(f"{where}: {key} has {len(settings[key])} entries, not {SECTIONS}")
    order = settings["order"]
    if not all(type(k) is int for k in order) or sorted(order) != list(range(SECTIONS)):
        raise BudgetError(f"{where}: order must name each of sections 0 to {SECTIONS - 1} once")
    for key in ("gains", "levels"):
        if not all(type(v) in (int, float) and v > 0 for v in settings[key]):
            raise BudgetError(f"{where}: {key} must be positive numbers")
    for name in settings["opamps"]:
        if name not in data["opamp"]:
            raise BudgetError(f"{where}: opamps names no op-amp {name}")

    # Changes to the op-amps in use
    changes = settings["changes"]
    for key, changed in changes.items():
        if key != "all" and key not in data["opamp"]:
            raise BudgetError(f"{where}: changes name no op-amp {key}")
        if key != "all" and key not in settings["opamps"]:
            raise BudgetError(f"{where}: changes name op-amp {key}, which no section uses")
        unknown = sorted(set(changed) - OPAMP_FIELDS)
        if unknown:
            raise BudgetError(f"{where}: changes under {key}: unknown field {', '.join(unknown)}")
        both = sorted(set(changed) & set(changes.get("all", {}))) if key != "all" else []
        if both:
            raise BudgetError(f"{where}: changes give {', '.join(both)} under all and under {key}")
    if "bias" in settings and not isinstance(settings["bias"], str):
        raise BudgetError(f"{where}: bias must name an option of {bias.PARAMETERS}")
    try:
        changed_opamps(data, settings)
    except BudgetError as error:
        raise BudgetError(f"{where}: {error}") from None


def changed_opamps(data, settings):
    """The op-amp of each section with the design's changes, those under all and those under its own name."""
    changes = settings["changes"]
    return [opamp(data, name, changes.get("all", {}) | changes.get(name, {})) for name in settings["opamps"]]


def bias_generator(settings):
    """The bias block of the design: the named option of the bias parameters, or the budget's constant-gm
    reference."""
    if "bias" not in settings:
        return schematic.Bias()
    try:
        return bias.read(bias.PARAMETERS, settings["bias"])
    except bias.BiasError as error:
        raise BudgetError(str(error)) from None


def build_filter(data, settings):
    sections = cascade.chebyshev_sections(settings.get("ripple_db", 0.1))
    picked = [sections[k] for k in settings["order"]]
    built = [cascade.Section(f0, q, gain, level).ideal()
             for (f0, q), gain, level in zip(picked, settings["gains"], settings["levels"], strict=True)]
    return cascade.Filter(built, changed_opamps(data, settings), bias=bias_generator(settings),
                          ideal_bias=settings.get("ideal_bias", False), well_drop=settings.get("well_drop", 0.3),
                          vcm=settings.get("vcm", 0.25), gate_bias=settings.get("gate_bias", 0.75))


def bias_text(settings):
    """The bias block's netlist where a design names one, so that its records follow the parameters."""
    return bias_generator(settings).subckt("bias", 2 * SECTIONS) if "bias" in settings else None


# FINGERPRINTS

def passives_fingerprint(data, name, below=()):
    """Hash of what predistort's sections for a design follow: its settings and op-amps, the sections that its fit
    starts from, the engine's sources and the kit's models."""
    if name in below:
        raise BudgetError(f"{source(data, 'design', name)}: design {name}: predistort_from leads back to it")
    settings = design(data, name)
    start = settings.get("predistort_from")
    values = {"settings": settings, "opamps": [asdict(amplifier) for amplifier in changed_opamps(data, settings)],
              "start": passives_fingerprint(data, start, below + (name,)) if start else None}
    if "bias" in settings:
        values["bias"] = bias_text(settings)
    return ngspice.fingerprint(ENGINE, values, MODEL_FILES)


def result_fingerprint(data, name):
    """Hash of what a design's corner results follow: its settings and op-amps, the sections that it takes, the
    engine's sources and the kit's models."""
    settings = design(data, name)
    values = {"settings": settings, "opamps": [asdict(amplifier) for amplifier in changed_opamps(data, settings)],
              "passives": passives_fingerprint(data, settings.get("passives", name))}
    if "bias" in settings:
        values["bias"] = bias_text(settings)
    return ngspice.fingerprint(ENGINE, values, MODEL_FILES)


def commit():
    """The working tree's commit, marked dirty when it has changes; kept in a record for the reader only."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=Path(__file__).parent,
                               capture_output=True, text=True)
    except FileNotFoundError:
        return None
    return found.stdout.strip() or None


def check_fingerprint(path, record, expected, again):
    found = record.get("fingerprint")
    if found is None:
        raise BudgetError(f"{path}: no fingerprint; {again}")
    if found != expected:
        raise BudgetError(f"{path}: fingerprint {found}, not the design's {expected}; {again}")


def is_current(path, expected):
    """Whether path holds a record with the expected fingerprint."""
    try:
        return json.loads(Path(path).read_text()).get("fingerprint") == expected
    except (OSError, ValueError, AttributeError):
        return False


# PASSIVES

def passives_file(name):
    return OUT / name / "sections.json"


def load_passives(data, lowpass, name):
    """Put the passives that predistort wrote for design name into lowpass; a record of another design or engine, or
    of another count of sections, fails."""
    path = passives_file(name)
    again = f"run predistort for {name} again"
    saved = read_record(path, f"no such file; run predistort for {name} first")
    if not all(key in saved for key in ("vcm", "sections")):
        raise BudgetError(f"{path}: no vcm or no sections; {again}")
    check_fingerprint(path, saved, passives_fingerprint(data, name), again)
    if len(saved["sections"]) != len(lowpass.sections):
        raise BudgetError(f"{path}: {len(saved['sections'])} sections, not {len(lowpass.sections)}; {again}")
    for section, values in zip(lowpass.sections, saved["sections"]):
        for key in ("r1", "r2", "r3", "r4", "c"):
            setattr(section, key, values[key])
    lowpass.vcm = saved["vcm"]
    return lowpass


def predistorted(data, name):
    """The filter of a design with the passives that predistort wrote for it, or for its passives design."""
    settings = design(data, name)
    return load_passives(data, build_filter(data, settings), settings.get("passives", name))


def predistort(data, name):
    """Fit the design's passives at typical, from the ideal sections or from those of its predistort_from design."""
    settings = design(data, name)
    fingerprint = passives_fingerprint(data, name)
    lowpass = build_filter(data, settings)
    if "predistort_from" in settings:
        load_passives(data, lowpass, settings["predistort_from"])
    folder = OUT / name / "predistort"
    typical = cascade.CORNERS["typical"]
    # Input common mode at the output's
    for _ in range(2):
        lowpass.vcm = output_common_mode(lowpass, folder / "vcm", typical)
    log = []
    cascade.predistort(lowpass, folder, typical, log=log)
    record = {"design": name, "fingerprint": fingerprint, "commit": commit(), "vcm": lowpass.vcm,
              "fit": log, "sections": [asdict(section) for section in lowpass.sections]}
    passives_file(name).write_text(json.dumps(record, indent=1))
    return record


def output_common_mode(lowpass, folder, corner, r_factor=1.0, c_factor=1.0, code=1.0):
    body, out = cascade.netlist(lowpass, r_factor, c_factor, code)
    control = f"op\nlet ocm = (v({out}p) + v({out}n)) / 2\nprint ocm"
    return cascade._run(body, control, folder, corner)["ocm"][0]


def operating_point(lowpass, folder, corner, r_factor, c_factor, code):
    """Output common mode of every op-amp, the supply current, the sinks' VDSAT, and with load wells the current
    that the wells' forward-biased junctions drive into the Vwell source."""
    body, _ = cascade.netlist(lowpass, r_factor, c_factor, code)
    names = cascade.opamp_names(len(lowpass.sections))
    well = any(amplifier.load_bulk == "well" for amplifier in lowpass.opamps)
    control = "op\nlet idd = -i(vdd)\nprint idd\n"
    if well:
        control += "let iwell = i(vwell)\nprint iwell\nlet vwell = v(vdd) - v(well)\nprint vwell\n"
    for k, name in enumerate(names):
        b, half = name[1], name[2]
        control += f"let ocm{k} = (v(o{b}{half}p) + v(o{b}{half}n)) / 2\nprint ocm{k}\n"
        control += f"let xp{k} = v(f{b}{half}p)\nprint xp{k}\n"
        control += f"let sat{k} = @n.{name}.xmsinkp.nsg13_lv_nmos[vdss]\nprint sat{k}\n"
    figures = cascade._run(body, control, folder, corner)
    result = {"idd_ma": figures["idd"][0] * 1e3,
              "ocm_v": [figures[f"ocm{k}"][0] for k in range(len(names))],
              "xp_v": [figures[f"xp{k}"][0] for k in range(len(names))],
              "sink_vdsat_v": [figures[f"sat{k}"][0] for k in range(len(names))]}
    if well:
        result["well_ua"] = figures["iwell"][0] * 1e6
        result["well_drop_v"] = figures["vwell"][0]
    return result


def run(data, name, corner_name, analyses):
    corner = cascade.CORNERS.get(corner_name)
    if corner is None:
        raise BudgetError(f"unknown corner {corner_name}")
    unknown = [analysis for analysis in analyses if analysis not in ANALYSES]
    if unknown:
        raise BudgetError(f"design {name}: --analyses names no analysis {', '.join(unknown)}; the analyses are "
                          f"{', '.join(ANALYSES)}")
    fingerprint = result_fingerprint(data, name)
    lowpass = predistorted(data, name)
    folder = OUT / name / corner_name
    r_factor, c_factor = cascade.passive_factors(corner, folder / "passives")
    for _ in range(2):
        lowpass.vcm = output_common_mode(lowpass, folder / "vcm", corner, r_factor, c_factor)
    code, response = cascade.retune(lowpass, folder / "retune", corner, r_factor, c_factor)
    result = {"design": name, "corner": corner_name, "fingerprint": fingerprint, "commit": commit(),
              "vcm": lowpass.vcm, "r_factor": r_factor, "c_factor": c_factor, "code": code, "ac": response,
              "op": operating_point(lowpass, folder / "op", corner, r_factor, c_factor, code)}
    if "noise" in analyses:
        noise = cascade.noise(lowpass, folder / "noise", corner, r_factor, c_factor, code)
        parts = collections.defaultdict(float)
        for device, power in noise["shares"].items():
            parts[cascade.source_class(device)] += power
        result["noise"] = {"vn_in_nv": noise["vn_in_nv"], "parts_v2": dict(parts), "devices_v2": noise["shares"]}

        # Split by source, against a run with quiet resistors
        quiet = lowpass.copy()
        quiet.quiet_resistors = True
        rest = cascade.noise(quiet, folder / "noise_quiet", corner, r_factor, c_factor, code)
        others = sum(power for part, power in parts.items() if not RESISTOR_PART.match(part))
        result["noise"]["vn_quiet_resistors_nv"] = rest["vn_in_nv"]
        result["noise"]["vn_quiet_resistors_from_shares_nv"] = others ** 0.5 * 1e9
        check_split(rest["vn_in_nv"], others ** 0.5 * 1e9)
    if "im3" in analyses:
        result["im3"] = cascade.im3(lowpass, folder / "im3", corner, r_factor, c_factor, code)
    result_file(name, corner_name).write_text(json.dumps(result, indent=1, default=float))
    return result


def check_split(quiet_nv, shares_nv, tolerance=0.02):
    """The noise of a run with the filter's resistors quiet against the full run's shares of every other device, in
    nV/sqrt(Hz); apart by more than tolerance of the former, the split by source is not to be trusted."""
    if not abs(shares_nv - quiet_nv) <= tolerance * quiet_nv:
        raise ngspice.SimulationError(f"noise without the filter's resistors: {quiet_nv:.3f} nV/sqrt(Hz) by its own "
                                      f"run, {shares_nv:.3f} by the shares, more than {tolerance * 100:g} % apart")


def summary(result):
    parts = [f"{result['design']} {result['corner']}: code {result['code']:.4f}",
             f"edge {result['ac']['edge_mhz']:.1f} MHz", f"ripple {result['ac']['ripple_db']:.2f} dB",
             f"att528 {result['ac']['att528_db']:.1f} dB", f"idd {result['op']['idd_ma']:.2f} mA",
             "ocm " + " ".join(f"{value:.3f}" for value in result["op"]["ocm_v"])]
    if "noise" in result:
        parts.append(f"noise {result['noise']['vn_in_nv']:.2f} nV/rtHz")
    if "im3" in result:
        parts.append(f"im3 {result['im3']['im3_dbc']:.1f} dBc, margin {result['im3']['margin_v'] * 1e3:.0f} mV")
    return ", ".join(parts)


def decoder_leakage(corner_name, folder=None):
    """Largest static supply current over the eight codes of a 3-to-8 decoder of the kit's standard cells (three
    sg13g2_inv_1 and eight sg13g2_and3_1), in uA: the decoder's share of the supply current."""
    from porvane.kit import load as load_kit
    corner = cascade.CORNERS[corner_name]
    cells = load_kit().root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["* decoder leakage", f".include {cells}", "Vdd vdd 0 {vdd}"]
    for bit in range(3):
        lines.append(f"Vc{bit} c{bit} 0 0")
        lines.append(f"Xi{bit} n{bit} c{bit} vdd 0 sg13g2_inv_1")
    for code in range(8):
        inputs = [f"c{bit}" if code >> bit & 1 else f"n{bit}" for bit in range(3)]
        lines.append(f"Xa{code} tap{code} {' '.join(inputs)} vdd 0 sg13g2_and3_1")
    control = [ngspice.ONE_THREAD, "op"]
    for code in range(8):
        levels = [f"alter vc{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(3)]
        control += levels + ["op", f"let leak{code} = -i(vdd)", f"print leak{code}"]
    deck = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder = folder or OUT / "decoder" / corner_name
    figures = ngspice.run(deck, folder, process=corner.process, temp=corner.temp, vdd=corner.vdd, res=corner.res,
                          cap=corner.cap)
    return largest_leak(figures)


def largest_leak(figures):
    """The largest of the eight codes' supply currents, leak0 to leak7 in A, in uA."""
    missing = [str(code) for code in range(8) if len(figures.get(f"leak{code}", ())) != 1]
    if missing:
        raise ngspice.SimulationError(f"decoder leakage: no figure for code {', '.join(missing)}")
    return max(figures[f"leak{code}"][0] for code in range(8)) * 1e6


# REPORT

def result_file(name, corner):
    return OUT / name / f"{corner}.json"


def read_record(path, missing, error=BudgetError):
    """The JSON object in path; a missing file fails with the words missing, and a garbled one as garbled."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not JSON ({failure})") from None
    if not isinstance(record, dict):
        raise error(f"{path}: not a JSON object")
    return record


def record_number(path, record, keys, error=BudgetError):
    """record[keys[0]][keys[1]]... as a finite number; a missing or other value fails naming path and the keys."""
    value = record
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise error(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{path}: {'.'.join(keys)} is not a number")
    return value


def load_result(data, name, corner):
    path = result_file(name, corner)
    result = read_record(path, "no such result; run the design at that corner first")
    for key in ("ac", "op", "noise", "im3"):
        if key not in result:
            raise BudgetError(f"{path}: no {key} section")
    check_fingerprint(path, result, result_fingerprint(data, name), "run the design at that corner again")
    return result


def opamp_figures(data, name, corner_name):
    """Open-loop gain, GBW, phase margin, en and current of one op-amp of the design file at a corner."""
    corner = cascade.CORNERS[corner_name]
    amplifier = opamp(data, name)
    folder = OUT / "opamps" / name / corner_name
    figures = cascade.opamp_ac(amplifier, folder / "ac", corner)
    figures["en_nv"] = cascade.opamp_noise(amplifier, folder / "noise", corner)["en_nv"]
    return figures


def table(title, header, rows):
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def changes_text(changes):
    """A design's changes to its op-amps, as 'all: follower_bulk vss, sink 5/0.5 um, 1 finger; b1: ...'."""
    def value(v):
        if not isinstance(v, (list, tuple)):
            return f"{v}"
        return f"{v[0]:g}/{v[1]:g} um, {v[2]} finger{'s' if v[2] != 1 else ''}"
    parts = [f"{key}: " + ", ".join(f"{field} {value(v)}" for field, v in fields.items())
             for key, fields in changes.items() if fields]
    return "; ".join(parts) or "none"


def report(data, designs, groups, corners=("typical", "slow_hot")):
    """The budget's tables in reStructuredText, from the results of each design at each corner."""
    text = f".. generated by python -m porvane.amplifier.budget report from {OUT}; do not edit\n\n"
    rows = []
    for name in designs:
        settings = design(data, name)
        sections = cascade.chebyshev_sections(settings.get("ripple_db", 0.1))
        order = ", ".join(f"{sections[k][1]:.2f}" for k in settings["order"])
        rows.append([name, ", ".join(settings["opamps"]), order, ", ".join(f"{g:g}" for g in settings["gains"]),
                     ", ".join(f"{v / 1e3:g}" for v in settings["levels"]),
                     "ideal" if settings.get("ideal_bias") else "constant-gm", changes_text(settings["changes"])])
    text += table("Designs", ["design", "op-amps by section", "Q by section", "gains", "levels (kohm)", "bias",
                              "changes to the op-amps"], rows)

    rows = []
    for name in designs:
        for corner in corners:
            result = load_result(data, name, corner)
            response, noise, im3 = result["ac"], result["noise"], result["im3"]
            rows.append([name, corner, f"{result['code']:.3f}", f"{response['edge_mhz']:.1f}",
                         f"{response['ripple_db']:.2f}", f"{response['att528_db']:.1f}", f"{noise['vn_in_nv']:.2f}",
                         f"{noise['vn_quiet_resistors_nv']:.2f} / {noise['vn_quiet_resistors_from_shares_nv']:.2f}",
                         f"{result['op']['idd_ma']:.2f}", f"{im3['im3_dbc']:.1f}",
                         f"{min(result['op']['ocm_v'][:2]):.3f}", f"{im3['margin_v'] * 1e3:.0f}"])
    text += table("Whole-filter runs", ["design", "corner", "code", "edge (MHz)", "ripple (dB)", "att. 528 (dB)",
                                        "noise (nV/sqrt(Hz))", "without filter resistors, run / shares",
                                        "supply (mA)", "IM3 (dBc)", "biquad-1 V_ocm (V)", "sink margin (mV)"], rows)

    for name in designs[:1]:
        for corner in corners:
            result = load_result(data, name, corner)
            parts = result["noise"]["parts_v2"]
            total = sum(parts.values())
            rows = [[part, f"{power ** 0.5 * 1e9:.2f}", f"{100 * power / total:.1f}"]
                    for part, power in sorted(parts.items(), key=lambda item: -item[1]) if power / total >= 0.005]
            text += table(f"Noise of {name} by source at {corner}",
                          ["source", "input-referred (nV/sqrt(Hz))", "share of power (%)"], rows)
            rows = [[node, f"{value:.1f}"] for node, value in result["im3"]["im3_by_output"].items()]
            text += table(f"IM3 of {name} at each op-amp's output at {corner}", ["op-amp", "IM3 (dBc)"], rows)

    rows = []
    for name in groups:
        for corner in corners:
            found = opamp_figures(data, name, corner)
            rows.append([name, corner, f"{found['idd_ma']:.2f}", f"{found['en_nv']:.2f}", f"{found['dc_gain_db']:.1f}",
                         f"{found['gbw_ghz']:.2f}", f"{found['phase_margin_deg']:.0f}", f"{found['ocm_v']:.3f}"])
    text += table("Op-amp groups", ["op-amp", "corner", "current (mA)", "en (nV/sqrt(Hz))", "loaded DC gain (dB)",
                                    "GBW (GHz)", "phase margin (deg)", "V_ocm (V)"], rows)
    return text


def limits():
    """The max of each of LIMIT_ROWS in the filter's limits file, by row name."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except FileNotFoundError:
        raise BudgetError(f"{LIMITS}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{LIMITS}: {error}") from None
    found = {}
    for name in LIMIT_ROWS:
        named = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(named) != 1:
            raise BudgetError(f"{LIMITS}: no row {name}" if not named else f"{LIMITS}: {len(named)} rows {name}")
        if type(named[0].get("max")) not in (int, float):
            raise BudgetError(f"{LIMITS}: row {name} has no max")
        found[name] = named[0]["max"]
    return found


def targets(data, name, groups, corner="slow_hot"):
    """The targets that the sizing reads, as TOML text: the design's settings, and per op-amp group its current, en,
    gain and GBW at the corner, with the filter's figures there and their margins to the limits in LIMITS."""
    limit = limits()
    settings = design(data, name)
    # Op-amps as the file gives them
    if any(settings["changes"].values()):
        raise BudgetError(f"design {name} changes its op-amps; targets need a design that uses them as they are")
    unknown = sorted(set(groups.values()) - set(settings["opamps"]))
    if unknown:
        raise BudgetError(f"design {name} uses no op-amp {', '.join(unknown)}")
    result = load_result(data, name, corner)
    typical = load_result(data, name, "typical")
    sections = cascade.chebyshev_sections(settings.get("ripple_db", 0.1))
    leak_ua = decoder_leakage(corner)
    lines = [f"# generated by python -m porvane.amplifier.budget targets {name}, from the runs in {OUT / name}",
             f'design = "{name}"', f'corner = "{corner}"', f'input = "{data["opamp"][settings["opamps"][0]].get("input", "shift")}"',
             f"section_q = [{', '.join(f'{sections[k][1]:.4f}' for k in settings['order'])}]",
             f"section_f0_mhz = [{', '.join(f'{sections[k][0] / 1e6:.2f}' for k in settings['order'])}]",
             f"gains = [{', '.join(f'{g:g}' for g in settings['gains'])}]",
             f"levels_ohm = [{', '.join(f'{v:g}' for v in settings['levels'])}]",
             f"vocm_v = {min(result['op']['ocm_v'][:2]):.4f}",
             f"vocm_typical_v = {min(typical['op']['ocm_v'][:2]):.4f}",
             f"sink_margin_mv = {result['im3']['margin_v'] * 1e3:.1f}",
             f"noise_nv = {result['noise']['vn_in_nv']:.2f}",
             f"noise_margin_nv = {limit['noise'] - result['noise']['vn_in_nv']:.2f}",
             f"supply_ma = {result['op']['idd_ma'] + leak_ua / 1e3:.3f}",
             f"supply_margin_ma = {limit['supply_current'] - result['op']['idd_ma'] - leak_ua / 1e3:.3f}",
             f"decoder_leakage_ua = {leak_ua:.4f}",
             f"im3_dbc = {result['im3']['im3_dbc']:.2f}",
             f"im3_margin_db = {limit['im3'] - result['im3']['im3_dbc']:.2f}",
             f"well_drop_v = {settings.get('well_drop', 0.3):g}"]
    for group, opamp_name in groups.items():
        found = opamp_figures(data, opamp_name, corner)
        amplifier = opamp(data, opamp_name)
        used = [str(k + 1) for k, name in enumerate(settings["opamps"]) if name == opamp_name]
        lines += ["", f"[group.{group}]", f'opamp = "{opamp_name}"', f"sections = [{', '.join(used)}]",
                  f"current_ma = {found['idd_ma']:.3f}", f"en_nv = {found['en_nv']:.2f}",
                  f"side_ua = {amplifier.side_ua:g}", f"out_ua = {amplifier.out_ua:g}",
                  f"shift_ua = {amplifier.shift_ua:g}",
                  f'load_bulk = "{amplifier.load_bulk}"', f'follower_bulk = "{amplifier.follower_bulk}"',
                  f'tail = "{amplifier.tail}"', f"degeneration_ohm = {amplifier.degeneration:g}",
                  f"sink_unit_um = [{amplifier.sink.w:g}, {amplifier.sink.l:g}]",
                  f"follower_um = [{amplifier.follower.w:g}, {amplifier.follower.l:g}]",
                  f"dc_gain_db = {found['dc_gain_db']:.2f}", f"gbw_ghz = {found['gbw_ghz']:.3f}",
                  f"phase_margin_deg = {found['phase_margin_deg']:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.budget")
    parser.add_argument("--designs", action="append",
                        help=f"design file, repeatable; the files given replace the default {DESIGNS}, so name it "
                             "too when a file adds designs to its op-amps")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("predistort")
    command.add_argument("design")
    command = commands.add_parser("run")
    command.add_argument("design")
    command.add_argument("corners", nargs="+")
    command.add_argument("--analyses", default=",".join(ANALYSES), help="comma-separated, of " + ", ".join(ANALYSES))
    command = commands.add_parser("targets")
    command.add_argument("design")
    command.add_argument("output")
    command.add_argument("--group", action="append", required=True, help="NAME=OPAMP, repeatable")
    command = commands.add_parser("report")
    command.add_argument("output")
    command.add_argument("--design", action="append", required=True, help="design, repeatable; the first is split by source")
    command.add_argument("--opamp", action="append", required=True, help="op-amp group, repeatable")
    args = parser.parse_args(argv)
    try:
        data = read_designs(args.designs or [DESIGNS])
        if args.command == "predistort":
            (OUT / args.design).mkdir(parents=True, exist_ok=True)
            record = predistort(data, args.design)
            print(f"{args.design}: predistorted, fit {record['fit'][-1]['rms_db']:.2f} dB rms")
        elif args.command == "targets":
            groups = dict(item.split("=", 1) for item in args.group)
            Path(args.output).write_text(targets(data, args.design, groups))
        elif args.command == "report":
            Path(args.output).write_text(report(data, args.design, args.opamp))
        else:
            unknown = [corner for corner in args.corners if corner not in cascade.CORNERS]
            if unknown:
                raise BudgetError(f"unknown corner {', '.join(unknown)}")
            analyses = [analysis for analysis in args.analyses.split(",") if analysis]
            for corner in args.corners:
                print(summary(run(data, args.design, corner, analyses)), flush=True)
    except (BudgetError, ngspice.SimulationError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
