import gdstk
import pytest

from porvane.checks import CheckError
from porvane.checks.__main__ import CAP_RAILS
from porvane.checks.caps import read_caps
from porvane.checks.centroid import caps_centroid
from porvane.checks.dummies_tied import caps_tied
from cap_layouts import pattern_units, write_caps
from row_layouts import drop_layer, rect

CHECKS = [caps_tied, caps_centroid]
RING = "DDDDDD/DABBAD/DBAABD/DDDDDD"


@pytest.mark.parametrize("check", CHECKS)
def test_missing_file_fails(tmp_path, kit, check):
    with pytest.raises(CheckError, match="no layout file"):
        check(tmp_path / "caps_t.gds", "caps_t", kit, CAP_RAILS)


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_file_fails(tmp_path, kit, check):
    path = tmp_path / "caps_t.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        check(path, "caps_t", kit, CAP_RAILS)


@pytest.mark.parametrize("check", CHECKS)
def test_wrong_cell_name_fails(tmp_path, kit, check):
    path = write_caps(tmp_path, kit, pattern_units(RING))
    with pytest.raises(CheckError, match="has no cell caps_other"):
        check(path, "caps_other", kit, CAP_RAILS)


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("layer", ["MIM", "Vmim", "Metal5", "TopMetal1"])
def test_missing_layer_fails(tmp_path, kit, check, layer):
    path = write_caps(tmp_path, kit, pattern_units(RING))
    drop_layer(path, kit, layer)
    with pytest.raises(CheckError, match=f"has no {layer} "):
        check(path, "caps_t", kit, CAP_RAILS)


def mim_beside_a_dummy(tmp_path, kit, left):
    """The array with a loose MIM strip in the top cell on the Metal5 of its bottom left dummy, which reaches to -600 nm."""
    path = write_caps(tmp_path, kit, pattern_units(RING))
    library = gdstk.read_gds(str(path))
    rect(library["caps_t"], kit, "MIM", (left, 0, -200, 2000))
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("check", CHECKS)
def test_mim_just_past_its_metal5_fails(tmp_path, kit, check):
    path = mim_beside_a_dummy(tmp_path, kit, -610)
    with pytest.raises(CheckError, match=r"MIM at \(-0.405, 1.000\) um is not wholly over Metal5"):
        check(path, "caps_t", kit, CAP_RAILS)


def test_mim_just_inside_its_metal5_reads_as_a_unit(tmp_path, kit):
    path = mim_beside_a_dummy(tmp_path, kit, -600)
    strip = [cap for cap in read_caps(path, "caps_t", kit).caps if cap.centre[0] < 0]
    assert [(cap.top[0], cap.bottom[0], cap.place) for cap in strip] == [(None, "VSS", "(-0.400, 1.000) um")]
