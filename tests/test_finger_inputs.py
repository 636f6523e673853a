import gdstk
import pytest

from porvane.checks import CheckError
from porvane.checks.centroid import centroid
from porvane.checks.dummies_tied import dummies_tied
from row_layouts import RAILS, drop_layer, matched_row, write_row

CHECKS = [dummies_tied, centroid]


@pytest.mark.parametrize("check", CHECKS)
def test_missing_file_fails(tmp_path, kit, check):
    with pytest.raises(CheckError, match="no layout file"):
        check(tmp_path / "row_t.gds", "row_t", kit, RAILS)


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_file_fails(tmp_path, kit, check):
    path = tmp_path / "row_t.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        check(path, "row_t", kit, RAILS)


@pytest.mark.parametrize("check", CHECKS)
def test_wrong_cell_name_fails(tmp_path, kit, check):
    path = write_row(tmp_path, kit, *matched_row("ABBA"))
    with pytest.raises(CheckError, match="has no cell row_other"):
        check(path, "row_other", kit, RAILS)


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1"])
def test_missing_layer_fails(tmp_path, kit, check, layer):
    path = write_row(tmp_path, kit, *matched_row("ABBA"))
    drop_layer(path, kit, layer)
    with pytest.raises(CheckError, match=f"has no {layer} "):
        check(path, "row_t", kit, RAILS)


@pytest.mark.parametrize("check", CHECKS)
def test_cell_without_a_finger_fails(tmp_path, kit, check):
    path = write_row(tmp_path, kit, *matched_row("ABBA"))
    drop_layer(path, kit, "Activ")
    library = gdstk.read_gds(str(path))
    number, datatype = kit.layer("Activ")
    library["row_t"].add(gdstk.rectangle((0, -3), (1, -2), layer=number, datatype=datatype))
    library.write_gds(str(path))
    with pytest.raises(CheckError, match="no transistor finger"):
        check(path, "row_t", kit, RAILS)
