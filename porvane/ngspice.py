import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from porvane.kit import load as load_kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# The PSP models start a second thread unless the deck asks for one, whatever OMP_NUM_THREADS says
ONE_THREAD = "set num_threads=1"

# Model sections of the kit's corner libraries for each process corner
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class SimulationError(Exception):
    pass


PASSIVE_CORNERS = ("typ", "wcs", "bcs")


def header(process="tt", temp=27, vdd=1.2, kit=None, res="typ", cap="typ"):
    kit = kit or load_kit()
    models = kit.root / "libs.tech/ngspice/models"
    if process not in MOS_SECTIONS:
        raise SimulationError(f"unknown process corner {process}")
    for name, value in (("resistor", res), ("capacitor", cap)):
        if value not in PASSIVE_CORNERS:
            raise SimulationError(f"unknown {name} corner {value}")
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {MOS_SECTIONS[process]}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".param vdd={vdd}",
        f".temp {temp}",
        ".option seed=1",
    ]) + "\n"


def run(deck, folder, includes=(), process="tt", temp=27, vdd=1.2, kit=None, res="typ", cap="typ"):
    """Run a bench deck in batch mode with the kit's models and return its printed figures. No wall-clock limit is
    set, because a run's time depends on what else shares the cores; ngspice's own iteration limits end a run that
    does not converge."""
    kit = kit or load_kit()
    check_one_thread(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    lines = deck.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    body = "\n".join(lines[1:])
    text = lines[0] + "\n" + header(process, temp, vdd, kit, res, cap)
    text += "".join(f".include {Path(path).resolve()}\n" for path in includes)
    text += body + "\n"
    (folder / "bench.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    (folder / "bench.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"ngspice failed (exit {result.returncode}), see {folder / 'bench.out'}")
    reset = re.search(r"^.*too small, set to.*$", result.stdout + result.stderr, re.M)
    if reset:
        raise SimulationError(f"ngspice reset a value ({reset.group(0).strip()}), see {folder / 'bench.out'}")
    return figures(result.stdout)


def fingerprint(sources, values, models, kit=None):
    """Hash of source files, JSON values and the kit's model files (paths under libs.tech), with this runner's own
    source: what a result made by these decks depends on."""
    kit = kit or load_kit()
    digest = hashlib.sha256()
    for source in (*sources, Path(__file__)):
        digest.update(Path(source).read_bytes())
    digest.update(json.dumps(values, sort_keys=True).encode())
    for name in models:
        digest.update((kit.root / "libs.tech" / name).read_bytes())
    return digest.hexdigest()[:16]


def check_one_thread(deck):
    """Refuse a deck with no control block, or with one whose first line is not ONE_THREAD."""
    lines = [line.strip() for line in deck.splitlines()]
    starts = [k for k, line in enumerate(lines) if line.lower() == ".control"]
    if not starts or any(lines[k + 1:k + 2] != [ONE_THREAD] for k in starts):
        raise SimulationError(f"a deck needs a .control block, and each must open with {ONE_THREAD}")


def figures(text):
    """Every 'name = number' line, as lists by name; a value that is not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            number = float(raw)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {raw!r}") from None
        found.setdefault(name, []).append(number)
    return found
