from pathlib import Path

import pytest

from porvane import build, kit as kits
from porvane.amplifier import gmid
from porvane.checks.__main__ import ARRAYS, MATCHED, finger_rails


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture(scope="session")
def table_path(kit):
    """The gm/ID table, built once when it is missing or stale."""
    path = Path(__file__).parents[1] / "build/gmid/gmid.csv"
    if not gmid.is_current(path, kit):
        path.parent.mkdir(parents=True, exist_ok=True)
        gmid.build(path, kit)
    return path


@pytest.fixture(scope="session")
def table(table_path, kit):
    return gmid.load(table_path, kit)


@pytest.fixture(scope="session")
def matched_cells(tmp_path_factory, kit):
    """The GDS folder of every pair and mirror of cells/primitives.toml, built once, and each cell's name and rails."""
    out = tmp_path_factory.mktemp("matched")
    cells = [(generator, params) for generator, params in build.read_cells("cells/primitives.toml") if generator in MATCHED]
    build.build(cells, out, kit)
    return out / "gds", [(params.name, finger_rails(generator, params)) for generator, params in cells]


@pytest.fixture(scope="session")
def array_cells(tmp_path_factory, kit):
    """The GDS folder of every resistor array of cells/primitives.toml, built once, and each array's parameters."""
    out = tmp_path_factory.mktemp("arrays")
    cells = [(generator, params) for generator, params in build.read_cells("cells/primitives.toml") if generator in ARRAYS]
    build.build(cells, out, kit)
    return out / "gds", [params for _, params in cells]
