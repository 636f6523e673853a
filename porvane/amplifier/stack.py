import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import budget, cascade

DESIGNS = ("cells/budget.toml", "cells/budget_stack.toml")
TABLES = Path("doc/stack_tables.rst")
CORNERS = ("typical", "slow_hot", "fast_cold", "ss_cold", "ss_cold_low", "ff_hot_low", "ff_cold_high")
GAINS = {"1": "1", "1p4": "1.4", "2": "2"}     # design suffix, biquad 1's gain
UNITY = {"1": "1"}
FAMILIES = {
    "plain": ("The plain design's op-amps as they are", GAINS),
    "well": ("Load wells 0.3 V below VDD in every op-amp", GAINS),
    "source": ("Follower bulk on its source in every op-amp", GAINS),
    "both": ("Load wells 0.3 V below VDD and follower bulk on its source", GAINS),
    "sink_wide": ("Both, with a sink finger of 10/0.5 um", UNITY),
    "sink_long": ("Both, with a sink finger of 10/1 um", UNITY),
    "sink_long_wide": ("Both, with a sink finger of 20/1 um", UNITY),
    "follower_wide": ("Both, a sink finger of 10/0.5 um, biquad 1's followers of 160/0.13 um", UNITY),
    "loads_wide": ("As follower_wide, with biquad 1's loads of twice the width", UNITY),
}
OUTPUTS = ("o1ap", "o1an", "o1bp", "o1bn")     # order of cascade.im3's troughs and VDSATs
PROCESSES = 3


class StackError(Exception):
    pass


def cases():
    return [(family, f"{family}_{suffix}", corner) for family, (_, gains) in FAMILIES.items() for suffix in gains
            for corner in CORNERS]


def result_file(folder, name, corner):
    return Path(folder) / name / f"{corner}.json"


def figures(path, fingerprint):
    """The study's figures of one run's JSON, at biquad 1's output with the least margin, and the least margin of
    the other op-amps' outputs. A run of another design or engine than fingerprint names fails."""
    try:
        result = budget.read_record(path, "no such file")
        budget.check_fingerprint(path, result, fingerprint, "run it again")
        im3 = result["im3"]
        k, margin = cascade.least_margin(im3["troughs"][:len(OUTPUTS)], im3["vdsat"][:len(OUTPUTS)])
        others = cascade.least_margin(im3["troughs"][len(OUTPUTS):], im3["vdsat"][len(OUTPUTS):])[1]
        row = {"output": OUTPUTS[k], "ocm_v": result["op"]["ocm_v"][k // 2], "vdsat_v": im3["vdsat"][k],
               "trough_v": im3["troughs"][k], "margin_mv": margin * 1e3, "others_mv": others * 1e3,
               "im3_dbc": im3["im3_dbc"], "well_ua": result["op"].get("well_ua")}
    except budget.BudgetError as error:
        raise StackError(str(error)) from None
    except (KeyError, IndexError, TypeError, AttributeError, ngspice.SimulationError) as error:
        raise StackError(f"{path}: garbled ({type(error).__name__} {error})") from None
    if not all(isinstance(v, (int, float)) for key, v in row.items() if key not in ("output", "well_ua")):
        raise StackError(f"{path}: a figure is not a number")
    return row


# RUNS

def run(processes=PROCESSES):
    data = budget.read_designs(DESIGNS)
    names = {name for _, name, _ in cases()}
    sources = sorted({budget.design(data, name).get("passives", name) for name in names})
    missing = [name for name in sources
               if not budget.is_current(budget.passives_file(name), budget.passives_fingerprint(data, name))]
    fingerprints = {name: budget.result_fingerprint(data, name) for name in names}
    todo = [(name, corner) for _, name, corner in cases()
            if not budget.is_current(result_file(budget.OUT, name, corner), fingerprints[name])]
    failed = []

    def predistort(name):
        (budget.OUT / name).mkdir(parents=True, exist_ok=True)
        budget.predistort(data, name)

    def one(case):
        name, corner = case
        try:
            print(budget.summary(budget.run(data, name, corner, ["im3"])), flush=True)
        except (budget.BudgetError, ngspice.SimulationError) as error:
            failed.append(f"{name} {corner}: {error}")

    # Each job runs one ngspice at a time, so the pool's size bounds the processes
    with ThreadPoolExecutor(processes) as pool:
        list(pool.map(predistort, missing))
        list(pool.map(one, todo))
    for line in failed:
        print(f"stack: {line}", file=sys.stderr)
    return not failed


# REPORT

def table(title, header, rows):
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda row: "  ".join(text.ljust(w) for text, w in zip(row, widths)).rstrip()
    return "\n".join([f".. table:: {title}", ""] + ["   " + text for text in
                     [rule, line(header), rule] + [line(row) for row in rows] + [rule]]) + "\n"


def report(folder=budget.OUT, out=TABLES):
    data = budget.read_designs(DESIGNS)
    fingerprints = {name: budget.result_fingerprint(data, name) for _, name, _ in cases()}
    found = {(name, corner): figures(result_file(folder, name, corner), fingerprints[name])
             for _, name, corner in cases()}
    parts = [f".. generated by python -m porvane.amplifier.stack report from {folder}\n"]
    header = ["corner", "gain", "output", "V_ocm (V)", "sink VDSAT (V)", "trough (V)", "margin (mV)",
              "other op-amps (mV)", "im3 (dBc)"]
    for family, (title, gains) in FAMILIES.items():
        rows = []
        for corner in CORNERS:
            for suffix, gain in gains.items():
                row = found[(f"{family}_{suffix}", corner)]
                rows.append([corner, gain, row["output"], f"{row['ocm_v']:.3f}", f"{row['vdsat_v']:.3f}",
                             f"{row['trough_v']:.3f}", f"{row['margin_mv']:+.0f}", f"{row['others_mv']:+.0f}",
                             f"{row['im3_dbc']:.1f}"])
        parts.append(table(f"{title} ({family})", header, rows))

    hot = [c for c in CORNERS if cascade.CORNERS[c].temp >= 85]
    rows = []
    for (name, corner), row in found.items():
        lowpass = budget.build_filter(data, budget.design(data, name))
        if corner not in hot or not any(amplifier.load_bulk == "well" for amplifier in lowpass.opamps):
            continue
        if row["well_ua"] is None:
            raise StackError(f"{result_file(folder, name, corner)}: no well current")
        rows.append([name, corner, f"{row['well_ua'] * 1e3:.1f}"])
    if rows:
        parts.append(table("Current of the Vwell source at 85 C, six op-amps", ["design", "corner", "current (nA)"],
                           rows))
    Path(out).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.stack")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="run every missing case of the grid")
    command.add_argument("--processes", type=int, default=PROCESSES, help=f"ngspice runs at once (default {PROCESSES})")
    command = commands.add_parser("report", help=f"write {TABLES} from the runs' JSONs")
    command.add_argument("--out", default=TABLES)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            if args.processes < 1:
                raise StackError(f"--processes {args.processes}: at least one run is needed")
            return 0 if run(args.processes) else 1
        report(out=args.out)
    except (StackError, budget.BudgetError) as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
