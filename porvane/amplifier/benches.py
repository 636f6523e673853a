import os
import subprocess
import tomllib
from pathlib import Path

from porvane import ngspice
from porvane.amplifier import cascade

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff/opamp.toml"
CELLS = tuple(ROOT / f"build/spice/{name}.spice" for name in ("opamp_b1", "opamp_rest", "bias_ref"))

# How many values each bench prints under each name
FIGURES = {
    "opamp_ac": {"dc_gain_db": 2, "gbw_ghz": 2, "phase_margin_deg": 2, "idd_ma": 2, "ocm_v": 2},
    "load": {"loop_gain": 2, "yc_ms": 2, "yd_ms": 2},
    "gm": {"gm_ratio": 4},
    "headroom": {"margin_op_mv": 2, "margin_trough_mv": 2, "peak_mv": 2},
    "startup": {"ready_us": 2, "branch_ua": 2},
}


def bench_of(deck, configuration=CONFIGURATION):
    """The [[bench]] entry of the configuration that runs a deck of this name."""
    with open(configuration, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for bench in benches:
        if Path(bench["deck"]).stem == Path(deck).stem:
            return bench
    raise ngspice.SimulationError(f"{configuration} runs no bench {Path(deck).stem}")


def run(deck, corner, folder, cells=CELLS):
    """The figures that an op-amp bench deck prints at a corner of cascade.CORNERS (a name or a Corner), with the
    given cell netlists, then those of the bench's post script as signoff runs it. Every figure of FIGURES must be
    printed exactly as many times as it gives."""
    deck = Path(deck)
    corner = cascade.CORNERS[corner] if isinstance(corner, str) else corner
    folder = Path(folder).resolve()
    expected = FIGURES.get(deck.stem)
    if expected is None:
        raise ngspice.SimulationError(f"{deck.stem} is not an op-amp bench")
    bench = bench_of(deck)
    for cell in cells:
        if not Path(cell).is_file():
            raise ngspice.SimulationError(f"no cell netlist {cell}; python -m porvane.amplifier.opamp writes them")

    figures = ngspice.run(deck.read_text(), folder, includes=cells, process=corner.process, temp=corner.temp,
                          vdd=corner.vdd, res=corner.res, cap=corner.cap)
    if "post" in bench:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                   SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp))
        result = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "post.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ngspice.SimulationError(f"{bench['post']} failed (exit {result.returncode}), see {folder / 'post.out'}")
        for name, values in ngspice.figures(result.stdout).items():
            figures.setdefault(name, []).extend(values)

    for name, count in expected.items():
        if len(figures.get(name, [])) != count:
            raise ngspice.SimulationError(f"{deck.name} printed {len(figures.get(name, []))} values of {name}, "
                                          f"not {count}")
    return figures
