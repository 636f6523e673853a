import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from porvane import ngspice
from porvane.amplifier import budget, cascade

DESIGNS = ("cells/budget.toml", "cells/budget_inputs.toml")
TABLES = Path("doc/input_tables.rst")
NOISY = ("noise", "im3")
TOP_HZ = 10e6               # the sweep's reference point, in the passband
SWEEP_STARTS = (1.0, 1e-4)  # Hz; the second only when the corner lies below the first
INTERNAL = ("pair", "diode", "cross", "follow", "sink", "tail", "degeneration", "ref")
DRIFT_CORNERS = ("typical", "slow_hot", "fast_cold", "ss_cold")
KINDS = {"network R": ("R1", "R2", "R3", "R4"), "pair": ("pair",), "loads": ("diode", "cross"),
         "followers": ("follow",), "sinks": ("sink",), "tail": ("tail",), "degeneration": ("degeneration",),
         "level shift": ("shift", "shsrc", "pref", "pref_n"), "pseudo-R": ("pseudo",), "bias": ("ref", "bias generator"),
         "load": ("rated load",)}


class InputsError(Exception):
    pass


def coupled(lowpass):
    return any(amplifier.input == "ac" for amplifier in lowpass.opamps)


def plan(lowpass):
    """Corners of a design and the analyses at each: the third corner is the tail's (ss_cold) or the corner
    finder's (fast_cold)."""
    third = "fast_cold" if coupled(lowpass) else "ss_cold"
    return [("typical", NOISY), ("slow_hot", NOISY), (third, ())]


# MEASUREMENTS

def lower_corner(freq, h, top_hz=TOP_HZ, flat_db=0.5):
    """The lower -3 dB frequency of a high-pass response, relative to its gain at the highest point up to top_hz."""
    freq = np.asarray(freq, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(h)))
    keep = freq <= top_hz * (1 + 1e-9)
    if keep.sum() < 3:
        raise InputsError(f"fewer than three points up to {top_hz:.3g} Hz")
    f, g = freq[keep], gain[keep]
    reference = g[-1]
    if abs(reference - np.interp(math.log(f[-1] / 10), np.log(f), g)) > flat_db:
        raise InputsError(f"the gain still moves by more than {flat_db} dB in the decade below {f[-1]:.3g} Hz, "
                          "so the corner lies above the sweep's passband")
    below = np.nonzero(g < reference - 3)[0]
    if len(below) == 0:
        raise InputsError(f"the gain never falls 3 dB below its {f[-1]:.3g} Hz value, so the corner lies below "
                          f"{f[0]:.3g} Hz")
    k = below[-1]
    t = (reference - 3 - g[k]) / (g[k + 1] - g[k])
    return float(math.exp(math.log(f[k]) + t * (math.log(f[k + 1]) - math.log(f[k]))))


def tail_point(lowpass, folder, corner, r_factor, c_factor, code):
    """Tail node, tail sink VDSAT, DC drop across one source resistor, pair gate, pair Cgg and the gate current of
    one pair device, of every op-amp."""
    body, _ = cascade.netlist(lowpass, r_factor, c_factor, code)
    names = cascade.opamp_names(len(lowpass.sections))
    control = "op\n"
    for k, x in enumerate(names):
        if lowpass.opamps[k // 2].tail == "split":
            node, sink, other = f"{x}.sp", f"{x}.xmtailp", f"{x}.sn"
        else:
            node, sink, other = f"{x}.st", f"{x}.xmtail", f"{x}.st"
        values = {"tail": f"v({node})", "tailsat": f"@n.{sink}.nsg13_lv_nmos[vdss]",
                  "drop": f"v({x}.sp) - v({other})", "gate": f"(v({x}.gp) + v({x}.gn)) / 2",
                  "cgg": f"@n.{x}.xmpairp.nsg13_lv_nmos[cgg]",
                  "igate": f"@n.{x}.xmpairp.nsg13_lv_nmos[igs] + @n.{x}.xmpairp.nsg13_lv_nmos[igd]"}
        control += "".join(f"let {key}{k} = {value}\nprint {key}{k}\n" for key, value in values.items())
    figures = cascade._run(body, control, folder, corner)
    keys = ("tail", "tailsat", "drop", "gate", "cgg", "igate")
    return {key: [figures[f"{key}{k}"][0] for k in range(len(names))] for key in keys}


def low_sweep(lowpass, folder, corner, r_factor, c_factor, code, start_hz):
    """Frequencies, the filter's differential response, and each biquad's first gate over its summing node."""
    body, out = cascade.netlist(lowpass, r_factor, c_factor, code)
    vectors = [f"v({out}p)-v({out}n)"]
    vectors += [f"(v(x{b}a.gp)-v(x{b}a.gn))/(v(s{b}ap)-v(s{b}an))" for b in range(1, len(lowpass.sections) + 1)]
    path = Path(folder).resolve() / "low.txt"
    control = (f"ac dec 20 {start_hz} 200e6\nwrdata {path} " +
               " ".join(f"real({v}) imag({v})" for v in vectors))
    cascade._run(body, control, folder, corner)
    freq, columns = cascade.read_table(path)
    return freq, [columns[:, 2 * k] + 1j * columns[:, 2 * k + 1] for k in range(len(vectors))]


def coupling(lowpass, folder, corner, r_factor, c_factor, code):
    """Lower corner of the filter and of each biquad's gate node, and the coupling divider over 10 to 200 MHz."""
    for start in SWEEP_STARTS:
        freq, responses = low_sweep(lowpass, Path(folder) / f"from_{start:g}", corner, r_factor, c_factor, code, start)
        try:
            corners = [lower_corner(freq, h) for h in responses]
        except InputsError as error:
            if "below" not in str(error) or start == SWEEP_STARTS[-1]:
                raise
            continue
        band = (freq >= 10e6) & (freq <= 200e6)
        dividers = [float(np.sqrt(np.mean(np.abs(h[band]) ** 2))) for h in responses[1:]]
        return {"sweep_start_hz": start, "corner_hz": corners[0], "gate_corner_hz": corners[1:],
                "divider": dividers}


def probe(data, name, corner_name, root=budget.OUT):
    """Tail and gate operating point, and for an AC-coupled input its corners, at the code that run found."""
    fingerprint = budget.result_fingerprint(data, name)
    result = load(root, name, corner_name, ("vcm", "r_factor", "c_factor", "code"), fingerprint)
    lowpass = budget.predistorted(data, name)
    lowpass.vcm = result["vcm"]
    corner = cascade.CORNERS[corner_name]
    folder = Path(root) / name / corner_name / "inputs"
    factors = (result["r_factor"], result["c_factor"], result["code"])
    record = {"design": name, "corner": corner_name, "fingerprint": fingerprint, "commit": budget.commit(),
              "tail": tail_point(lowpass, folder / "op", corner, *factors)}
    if coupled(lowpass):
        record["coupling"] = coupling(lowpass, folder / "ac", corner, *factors)
    (Path(root) / name / f"{corner_name}.inputs.json").write_text(json.dumps(record, indent=1))
    return record


def gate_drift(data, name, biases, corners=DRIFT_CORNERS, root=budget.OUT):
    """Pair gate and tail node of every op-amp at each corner and VG, on the ideal passives (the gates of an
    AC-coupled input see none of them at DC)."""
    lowpass = budget.build_filter(data, budget.design(data, name))
    if not coupled(lowpass):
        raise InputsError(f"design {name} has no AC-coupled input")
    rows = []
    for corner_name in corners:
        for bias in biases:
            lowpass.gate_bias = bias
            folder = Path(root) / name / "drift" / f"{corner_name}_{bias:g}"
            rows.append({"corner": corner_name, "gate_bias": bias,
                         **tail_point(lowpass, folder, cascade.CORNERS[corner_name], 1.0, 1.0, 1.0)})
    record = {"design": name, "fingerprint": budget.result_fingerprint(data, name), "commit": budget.commit(),
              "rows": rows}
    (Path(root) / name / "drift.json").write_text(json.dumps(record, indent=1))
    return rows


# REPORT

def load(root, name, corner, keys, fingerprint, suffix=""):
    """One corner's JSON, refused when it is missing, garbled, lacks one of keys or holds another fingerprint."""
    path = Path(root) / name / f"{corner}{suffix}.json"
    record = budget.read_record(path, "no such file", InputsError)
    missing = [key for key in keys if key not in record]
    if missing:
        raise InputsError(f"{path}: no {', '.join(missing)}")
    budget.check_fingerprint(path, record, fingerprint, "run the design at that corner again")
    return record


def kind_of(part):
    label = part.split(" ", 2)[2] if part.startswith("biquad ") else part
    for kind, labels in KINDS.items():
        if label in labels:
            return kind
    raise InputsError(f"noise part {part} has no kind in the report")


def noise_kinds(result):
    total = result["noise"]["vn_in_nv"] ** 2
    shares = dict.fromkeys(KINDS, 0.0)
    for part, power in result["noise"]["parts_v2"].items():
        shares[kind_of(part)] += power * 1e18 / total * 100
    return shares


def divider_cost(result, probed):
    """nV/sqrt(Hz) that the coupling divider adds: each op-amp's own noise would be divider^2 of its share."""
    total = result["noise"]["vn_in_nv"] ** 2
    added = 0.0
    for part, power in result["noise"]["parts_v2"].items():
        words = part.split(" ")
        if words[0] == "biquad" and words[2] in INTERNAL:
            divider = probed["coupling"]["divider"][int(words[1]) - 1]
            added += power * 1e18 * (1 - divider ** 2)
    return result["noise"]["vn_in_nv"] - math.sqrt(total - added)


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def span(values, scale=1.0, digits=3):
    low, high = (round(v * scale, digits) + 0.0 for v in (min(values), max(values)))
    return f"{low:.{digits}f}" if round(low, digits) == round(high, digits) else f"{low:.{digits}f} to {high:.{digits}f}"


def report(names, root=budget.OUT, data=None, drifts=()):
    """The tables of doc/input_tables.rst from the runs of the named designs under root, and the gate drift of the
    designs in drifts."""
    data = data or budget.read_designs(DESIGNS)
    figures, parts, tails, couplings, drifted = [], [], [], [], []
    for name in names:
        lowpass = budget.build_filter(data, budget.design(data, name))
        fingerprint = budget.result_fingerprint(data, name)
        ac = coupled(lowpass)
        for corner, analyses in plan(lowpass):
            result = load(root, name, corner, ("op", "ac", "code") + analyses, fingerprint)
            probed = load(root, name, corner, ("tail",) + (("coupling",) if ac else ()), fingerprint, ".inputs")
            op, tail = result["op"], probed["tail"]
            row = [name, corner, f"{result['ac']['edge_mhz']:.1f}", f"{op['idd_ma']:.2f}", span(op["ocm_v"])]
            if analyses:
                kinds = noise_kinds(result)
                row += [f"{result['noise']['vn_in_nv']:.2f}", f"{result['im3']['im3_dbc']:.1f}",
                        f"{result['im3']['margin_v'] * 1e3:.0f}"]
                parts.append([name, corner] + [f"{kinds[k]:.1f}" for k in KINDS])
            else:
                row += ["not run"] * 3
            figures.append(row)
            share = f"{kinds['tail']:.2f}" if analyses else "not run"
            tails.append([name, corner, share, span(tail["drop"], 1e3, 1), span(tail["tail"]), span(tail["tailsat"]),
                          f"{min(t - s for t, s in zip(tail['tail'], tail['tailsat'])) * 1e3:.0f}"])
            if ac:
                found = probed["coupling"]
                cost = f"{divider_cost(result, probed):.2f}" if analyses else "not run"
                pseudo = f"{kinds['pseudo-R']:.2g}" if analyses else "not run"
                couplings.append([name, corner, f"{found['corner_hz']:.3g}",
                                  " / ".join(f"{f:.3g}" for f in found["gate_corner_hz"]),
                                  " / ".join(f"{1e3 / (2 * math.pi * f):.3g}" for f in found["gate_corner_hz"]),
                                  " / ".join(f"{d:.3f}" for d in found["divider"]), cost, pseudo, span(tail["gate"])])
    for name in drifts:
        rows = load(root, name, "drift", ("rows",), budget.result_fingerprint(data, name))["rows"]
        if not rows:
            raise InputsError(f"{Path(root) / name / 'drift.json'}: no rows")
        for row in rows:
            headroom = min(t - s for t, s in zip(row["tail"], row["tailsat"]))
            drifted.append([name, row["corner"], f"{row['gate_bias']:.3f}", span(row["gate"][0::2]),
                            span(row["tail"]), f"{headroom * 1e3:.0f}", f"{row['igate'][0] * 1e12:.2f}"])
    command = f"python -m porvane.amplifier.inputs report {' '.join(names)}"
    command += "".join(f" --drift {name}" for name in drifts)
    text = [f".. generated by {command} from {root}", "", "Input stage and tail runs", "=========================", "",
            "Each design ran through ``python -m porvane.amplifier.inputs run DESIGN`` (budget.run at each corner, "
            "then the operating point of the tails and gates and, for an AC-coupled input, the sweep from 1 Hz), "
            f"and ``{command}`` wrote this file. Every corner is retuned to {cascade.EDGE_HZ / 1e6:.1f} MHz. Noise "
            "and IM3 ran at typical and slow_hot only. The drift table comes from ``python -m "
            "porvane.amplifier.inputs drift DESIGN VG...``.", "",
            table("Filter figures", ["design", "corner", "edge MHz", "supply mA", "V_ocm V",
                                     "noise nV/sqrt(Hz)", "IM3 dBc", "sink margin mV"], figures),
            table("Noise power by part, percent of the input-referred total",
                  ["design", "corner"] + list(KINDS), parts)]
    text.append(table("Tail sinks (drop across one source resistor, tail node and its sink's VDSAT over all "
                          "op-amps, least headroom)",
                          ["design", "corner", "tail noise %", "source drop mV", "tail node V", "tail VDSAT V",
                           "headroom mV"], tails))
    if couplings:
        text.append(table("AC-coupled input (corners from 1 Hz, or from 0.1 mHz when below 1 Hz; per biquad, the "
                          "gate node's own corner, its time constant and the divider Cc/(Cc+Cgate))",
                          ["design", "corner", "filter corner Hz", "gate corner Hz", "gate tau ms", "divider",
                           "divider cost nV/sqrt(Hz)", "pseudo-R noise %", "pair gate V"], couplings))
    if drifted:
        text.append(table("Pair gates of the PMOS pseudo-resistor input against VG, on ideal passives (gate of each "
                          "biquad's first op-amp, least tail headroom, gate current of one pair device of biquad 1)",
                          ["design", "corner", "VG V", "pair gate V", "tail node V", "headroom mV", "gate current pA"],
                          drifted))
    return "\n".join(text)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.inputs")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="budget.run and the probe at each corner of the designs")
    command.add_argument("designs", nargs="+")
    command = commands.add_parser("probe", help="the probe alone, after run")
    command.add_argument("design")
    command.add_argument("corners", nargs="+")
    command = commands.add_parser("drift", help="pair gates of an AC-coupled input at each corner and VG")
    command.add_argument("design")
    command.add_argument("biases", nargs="+", type=float)
    command = commands.add_parser("report", help=f"write {TABLES}")
    command.add_argument("designs", nargs="+")
    command.add_argument("--drift", action="append", default=[], help="a design whose drift ran, repeatable")
    command.add_argument("--root", type=Path, default=budget.OUT)
    command.add_argument("--out", type=Path, default=TABLES)
    args = parser.parse_args(argv)
    try:
        data = budget.read_designs(DESIGNS)
        if args.command == "run":
            for name in args.designs:
                lowpass = budget.build_filter(data, budget.design(data, name))
                for corner, analyses in plan(lowpass):
                    print(budget.summary(budget.run(data, name, corner, analyses)), flush=True)
                    print(json.dumps(probe(data, name, corner)), flush=True)
        elif args.command == "probe":
            for corner in args.corners:
                print(json.dumps(probe(data, args.design, corner)), flush=True)
        elif args.command == "drift":
            for row in gate_drift(data, args.design, args.biases):
                print(json.dumps(row), flush=True)
        else:
            args.out.write_text(report(args.designs, args.root, data, args.drift))
            print(f"wrote {args.out}")
    except (InputsError, budget.BudgetError, ngspice.SimulationError) as error:
        print(f"inputs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
