import hashlib
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

CACHE_DIR = Path("build/cores")

# PCell of SG13_dev for each device name we place
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "rppd",
    "cap_cmim": "cmim",
}

KLAYOUT_SCRIPT = Path(__file__).with_name("pcell_cores.py")


class CoreError(Exception):
    pass


@dataclass(frozen=True)
class CoreSpec:
    device: str
    params: tuple  # (name, value) pairs, values as the PCell takes them ("2u")

    @property
    def pcell(self):
        return PCELLS[self.device]

    @property
    def key(self):
        text = json.dumps([self.device, sorted(self.params)])
        digest = hashlib.sha1(text.encode()).hexdigest()[:10]
        return f"core_{self.pcell}_{digest}"


def mos(device, w_nm, l_nm, ng):
    if device not in PCELLS:
        raise CoreError(f"no core for device {device}")
    return CoreSpec(device, (("w", f"{w_nm}n"), ("l", f"{l_nm}n"), ("ng", str(ng))))


def rppd(w_nm, l_nm):
    return CoreSpec("rppd", (("w", f"{w_nm}n"), ("l", f"{l_nm}n")))


def cmim(w_nm, l_nm):
    return CoreSpec("cap_cmim", (("w", f"{w_nm}n"), ("l", f"{l_nm}n")))


def _run_klayout(kit, jobs):
    with tempfile.TemporaryDirectory() as folder:
        job_file = Path(folder) / "jobs.json"
        job_file.write_text(json.dumps(jobs))
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path))
        command = ["klayout", "-zz", "-r", str(KLAYOUT_SCRIPT), "-rd", f"jobs={job_file}",
                   "-rd", f"technology={kit.files['technology']}", "-rd", f"library={kit.files['pcell_library']}"]
        try:
            result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise CoreError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CoreError("klayout did not finish the core batch in 600 s") from None
    if result.returncode != 0 or "CORES DONE" not in result.stdout:
        raise CoreError(f"klayout failed on the core batch (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def ensure(kit, specs, cache_dir=CACHE_DIR):
    """Make every core that is not cached yet, in one KLayout call; return each core's GDS path."""
    cache_dir = Path(cache_dir)
    paths = {spec: cache_dir / f"{spec.key}.gds" for spec in specs}
    missing = {spec.key: spec for spec, path in paths.items() if not path.is_file()}
    if missing:
        cache_dir.mkdir(parents=True, exist_ok=True)
        jobs = [{"key": key, "pcell": spec.pcell, "params": dict(spec.params),
                 "out": str((cache_dir / f"{key}.gds").resolve())} for key, spec in sorted(missing.items())]
        _run_klayout(kit, jobs)
        for job in jobs:
            if not Path(job["out"]).is_file():
                raise CoreError(f"klayout wrote no core for {job['key']} ({job['pcell']} {job['params']})")
    return paths


def load(path, key):
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if key not in cells:
        raise CoreError(f"core file {path} has no cell {key}")
    return cells[key]
