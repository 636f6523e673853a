import argparse
import collections
import json
import sys
import tomllib
from dataclasses import asdict, fields
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import cascade, schematic

DESIGNS = "cells/budget.toml"
OUT = Path("build/budget")
DEVICE_FIELDS = {f.name for f in fields(schematic.Opamp) if f.type in ("Device", schematic.Device)}


class BudgetError(Exception):
    pass


def read_designs(paths=(DESIGNS,)):
    """The op-amps and designs of one or more files; a name given twice is refused."""
    data = {"opamp": {}, "design": {}}
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        try:
            with open(path, "rb") as handle:
                own = tomllib.load(handle)
        except FileNotFoundError:
            raise BudgetError(f"{path}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise BudgetError(f"{path}: {error}") from None
        unknown = set(own) - set(data)
        if unknown:
            raise BudgetError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
        for key, table in own.items():
            for name, entry in table.items():
                if name in data[key]:
                    raise BudgetError(f"{path}: {key} {name} is given twice")
                data[key][name] = entry
    if not data["opamp"] or not data["design"]:
        raise BudgetError(f"{', '.join(map(str, paths))}: no op-amp or no design")
    return data


def opamp(data, name, changes=None):
    """The named op-amp of the design file, with changes applied."""
    if name not in data["opamp"]:
        raise BudgetError(f"no op-amp named {name}")
    values = dict(data["opamp"][name]) | dict(changes or {})
    known = {f.name for f in fields(schematic.Opamp)}
    for key, value in values.items():
        if key not in known:
            raise BudgetError(f"op-amp {name}: unknown field {key}")
        if key in DEVICE_FIELDS:
            values[key] = schematic.Device(*value)
    try:
        return schematic.Opamp(**values)
    except TypeError as error:
        raise BudgetError(f"op-amp {name}: {error}") from None


def design(data, name):
    """A design with its base's settings under its own; returns the settings as a dict."""
    if name not in data["design"]:
        raise BudgetError(f"no design named {name}")
    own = dict(data["design"][name])
    base = own.pop("base", None)
    settings = design(data, base) if base else {}
    changes = dict(settings.get("changes", {})) | own.pop("changes", {})
    settings.update(own)
    settings["changes"] = changes
    for key in ("opamps", "order", "gains", "levels"):
        if key not in settings:
            raise BudgetError(f"design {name}: no {key}")
    return settings


def build_filter(data, settings):
    sections = cascade.chebyshev_sections(settings.get("ripple_db", 0.1))
    picked = [sections[k] for k in settings["order"]]
    built = [cascade.Section(f0, q, gain, level).ideal()
             for (f0, q), gain, level in zip(picked, settings["gains"], settings["levels"])]
    changes = settings["changes"]
    opamps = [opamp(data, name, changes.get(name, {}) | changes.get("all", {})) for name in settings["opamps"]]
    return cascade.Filter(built, opamps, ideal_bias=settings.get("ideal_bias", False),
                          well_drop=settings.get("well_drop", 0.3), vcm=settings.get("vcm", 0.25))


def passives_file(name):
    return OUT / name / "sections.json"


def predistorted(data, name):
    """The filter of a design with the passives that predistort wrote for it, or for its passives design."""
    settings = design(data, name)
    filt = build_filter(data, settings)
    source = passives_file(settings.get("passives", name))
    if not source.exists():
        raise BudgetError(f"{source}: run predistort for {settings.get('passives', name)} first")
    saved = json.loads(source.read_text())
    for section, values in zip(filt.sections, saved["sections"]):
        for key in ("r1", "r2", "r3", "r4", "c"):
            setattr(section, key, values[key])
    filt.vcm = saved["vcm"]
    return filt


def predistort(data, name):
    settings = design(data, name)
    filt = build_filter(data, settings)
    folder = OUT / name / "predistort"
    typical = cascade.CORNERS["typical"]
    # The input common mode follows the filter's own output common mode
    for _ in range(2):
        filt.vcm = output_common_mode(filt, folder / "vcm", typical)
    log = []
    cascade.predistort(filt, folder, typical, log=log)
    record = {"vcm": filt.vcm, "fit": log, "sections": [asdict(s) for s in filt.sections]}
    passives_file(name).write_text(json.dumps(record, indent=1))
    return record


def output_common_mode(filt, folder, corner, r_factor=1.0, c_factor=1.0, code=1.0):
    body, out = cascade.netlist(filt, r_factor, c_factor, code)
    control = f"op\nlet ocm = (v({out}p) + v({out}n)) / 2\nprint ocm"
    return cascade._run(body, control, folder, corner)["ocm"][0]


def operating_point(filt, folder, corner, r_factor, c_factor, code):
    """Output common mode of every op-amp, the supply current, the sinks' VDSAT, and with load wells the current
    that the wells' forward-biased junctions drive into the Vwell source."""
    body, _ = cascade.netlist(filt, r_factor, c_factor, code)
    names = cascade.opamp_names(len(filt.sections))
    well = any(o.load_bulk == "well" for o in filt.opamps)
    control = "op\nlet idd = -i(vdd)\nprint idd\n"
    if well:
        control += "let iwell = i(vwell)\nprint iwell\n"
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
    return result


def run(data, name, corner_name, analyses):
    corner = cascade.CORNERS.get(corner_name)
    if corner is None:
        raise BudgetError(f"unknown corner {corner_name}")
    filt = predistorted(data, name)
    folder = OUT / name / corner_name
    r_factor, c_factor = cascade.passive_factors(corner, folder / "passives")
    for _ in range(2):
        filt.vcm = output_common_mode(filt, folder / "vcm", corner, r_factor, c_factor)
    code, response = cascade.retune(filt, folder / "retune", corner, r_factor, c_factor)
    result = {"design": name, "corner": corner_name, "vcm": filt.vcm, "r_factor": r_factor, "c_factor": c_factor, "code": code,
              "ac": response, "op": operating_point(filt, folder / "op", corner, r_factor, c_factor, code)}
    if "noise" in analyses:
        noise = cascade.noise(filt, folder / "noise", corner, r_factor, c_factor, code)
        parts = collections.defaultdict(float)
        for device, power in noise["shares"].items():
            parts[cascade.source_class(device)] += power
        result["noise"] = {"vn_in_nv": noise["vn_in_nv"], "parts_v2": dict(parts), "devices_v2": noise["shares"]}
    if "im3" in analyses:
        result["im3"] = cascade.im3(filt, folder / "im3", corner, r_factor, c_factor, code)
    (OUT / name / f"{corner_name}.json").write_text(json.dumps(result, indent=1, default=float))
    return result


def summary(result):
    parts = [f"{result['design']} {result['corner']}: code {result['code']:.4f}",
             f"edge {result['ac']['edge_mhz']:.1f} MHz", f"ripple {result['ac']['ripple_db']:.2f} dB",
             f"att528 {result['ac']['att528_db']:.1f} dB", f"idd {result['op']['idd_ma']:.2f} mA",
             "ocm " + " ".join(f"{v:.3f}" for v in result["op"]["ocm_v"])]
    if "noise" in result:
        parts.append(f"noise {result['noise']['vn_in_nv']:.2f} nV/rtHz")
    if "im3" in result:
        parts.append(f"im3 {result['im3']['im3_dbc']:.1f} dBc, margin {result['im3']['margin_v'] * 1e3:.0f} mV")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.budget")
    parser.add_argument("--designs", action="append", help=f"design file, repeatable (default {DESIGNS})")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("predistort")
    command.add_argument("design")
    command = commands.add_parser("run")
    command.add_argument("design")
    command.add_argument("corners", nargs="+")
    command.add_argument("--analyses", default="noise,im3")
    args = parser.parse_args(argv)
    try:
        data = read_designs(args.designs or [DESIGNS])
        if args.command == "predistort":
            (OUT / args.design).mkdir(parents=True, exist_ok=True)
            record = predistort(data, args.design)
            print(f"{args.design}: predistorted, fit {record['fit'][-1]['rms_db']:.2f} dB rms")
        else:
            for corner in args.corners:
                print(summary(run(data, args.design, corner, args.analyses.split(","))), flush=True)
    except (BudgetError, ngspice.SimulationError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
