import subprocess
import tomllib
from pathlib import Path

import pytest

CONFIGS = sorted(Path("signoff").glob("*.toml"))
PATCHES = [(config.name, fault["name"], fault["patch"]) for config in CONFIGS if not config.name.endswith(".limits.toml")
           for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault]


def test_faults_with_patches_are_listed():
    assert {name for _, name, _ in PATCHES} >= {"ring_cut", "turned_unit"}


@pytest.mark.parametrize("config, name, patch", PATCHES)
def test_fault_patch_applies_to_the_tree_as_it_is(config, name, patch):
    # A patch whose context no longer matches makes signoff's faults check an error, not a caught fault
    text = Path(patch).read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--input", patch], capture_output=True, text=True)
    assert result.returncode == 0, f"{config} {name}: {result.stdout}{result.stderr}"
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
