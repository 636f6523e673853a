import pytest

from porvane.checks import CheckError
from porvane.checks.__main__ import BAR_RAILS
from porvane.checks.dummies_tied import bars_tied
from porvane.checks.unit_orientation import unit_orientation
from bar_layouts import array_ends, write_bars
from row_layouts import drop_layer


def tied(path, name, kit):
    return bars_tied(path, name, kit, BAR_RAILS)


CHECKS = [tied, unit_orientation]


@pytest.mark.parametrize("check", CHECKS)
def test_missing_file_fails(tmp_path, kit, check):
    with pytest.raises(CheckError, match="no layout file"):
        check(tmp_path / "bars_t.gds", "bars_t", kit)


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_file_fails(tmp_path, kit, check):
    path = tmp_path / "bars_t.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        check(path, "bars_t", kit)


@pytest.mark.parametrize("check", CHECKS)
def test_wrong_cell_name_fails(tmp_path, kit, check):
    path = write_bars(tmp_path, kit, array_ends())
    with pytest.raises(CheckError, match="has no cell bars_other"):
        check(path, "bars_other", kit)


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("layer", ["PolyRes", "GatPoly", "Cont", "Metal1"])
def test_missing_layer_fails(tmp_path, kit, check, layer):
    path = write_bars(tmp_path, kit, array_ends())
    drop_layer(path, kit, layer)
    with pytest.raises(CheckError, match=f"has no {layer} "):
        check(path, "bars_t", kit)
