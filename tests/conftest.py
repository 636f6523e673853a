import pytest

from porvane import build, kit as kits
from porvane.checks.__main__ import CHECKED


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture(scope="session")
def matched_cells(tmp_path_factory, kit):
    """The GDS folder of every pair and mirror of cells/primitives.toml, built once, and each cell's name and rails."""
    out = tmp_path_factory.mktemp("matched")
    cells = [(generator, params) for generator, params in build.read_cells("cells/primitives.toml") if generator in CHECKED]
    build.build(cells, out, kit)
    return out / "gds", [(params.name, CHECKED[generator](params)) for generator, params in cells]
