import shutil

import pytest

from porvane import kit as kits


def fake_root(tmp_path, kit, rules=None, layers=None, drc_rules=None):
    """A PDK_ROOT holding only the three kit files that the loader reads, optionally replaced."""
    for key, text in (("rules", rules), ("layers", layers), ("drc_rules", drc_rules)):
        target = tmp_path / kit.name / kit.files[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        if text is None:
            shutil.copy(kit.root / kit.files[key], target)
        elif text is not False:
            target.write_text(text)
    return tmp_path


def test_installed_kit_gives_rules_and_layers(kit):
    assert kit.grid_nm == 5
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal2", "pin") == (10, 2)
    assert kit.rule_nm("Cnt_a") == 160


def test_rule_written_with_a_unit(kit):
    assert kit.rule("nmos_minW") == pytest.approx(0.15)
    assert kit.rule("nmos_maxNG") == 100


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="kit nokit is not installed"):
        kits.load("nokit")


def test_slit_and_mim_rules_come_from_the_drc_deck(kit):
    assert kit.drc_rule_nm("Slt_c") == 30000
    assert kit.drc_rule("Mim_gR") == 174800


def test_drc_rule_missing_names_its_file(kit):
    with pytest.raises(kits.KitError, match="no rule Mim_gR in libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"):
        kits.Kit(kit.name, kit.root, kit.rules, kit.layers, {"Slt_c": 30.0}).drc_rule("Mim_gR")
    with pytest.raises(kits.KitError, match="no rule Mim_gR in libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"):
        kit.rule("Mim_gR")


@pytest.mark.parametrize("value", ['"wide"', "true", "[30.0]"])
def test_drc_rule_that_is_no_number(tmp_path, kit, value):
    loaded = kits.load(kit.name, fake_root(tmp_path, kit, drc_rules=f'{{"drc_rules": {{"Slt_c": {value}}}}}'))
    with pytest.raises(kits.KitError, match="Slt_c .* is not a number"):
        loaded.drc_rule("Slt_c")


def test_unknown_rule_and_layer_are_refused(kit):
    with pytest.raises(kits.KitError, match="no rule Nonesuch_a"):
        kit.rule("Nonesuch_a")
    with pytest.raises(kits.KitError, match="no layer Nonesuch.drawing"):
        kit.layer("Nonesuch")


def test_copied_files_load(tmp_path, kit):
    loaded = kits.load(kit.name, fake_root(tmp_path, kit))
    assert loaded.grid_nm == 5


@pytest.mark.parametrize("files, message", [
    (dict(rules=False), "cannot read the kit's rules file"),
    (dict(rules='{"techParams": {"grid": 0.0'), "not valid JSON"),
    (dict(rules='{"techParams": {}}'), "no techParams with a grid"),
    (dict(layers=False), "cannot read the kit's layer file"),
    (dict(layers="<layer-properties><properties>"), "not valid XML"),
    (dict(layers="<layer-properties></layer-properties>"), "names no layers"),
    (dict(drc_rules=False), "cannot read the kit's DRC rules file"),
    (dict(drc_rules='{"drc_rules": {"Slt_c": 30.0'), "not valid JSON"),
    (dict(drc_rules='{"drc_rules": {}}'), "has no drc_rules"),
    (dict(drc_rules='[30.0]'), "has no drc_rules"),
])
def test_missing_or_garbled_kit_file(tmp_path, kit, files, message):
    with pytest.raises(kits.KitError, match=message):
        kits.load(kit.name, fake_root(tmp_path, kit, **files))


def test_rule_that_is_no_number(tmp_path, kit):
    loaded = kits.load(kit.name, fake_root(tmp_path, kit, rules='{"techParams": {"grid": 0.005, "Cnt_a": "wide"}}'))
    with pytest.raises(kits.KitError, match="is not a number"):
        loaded.rule("Cnt_a")
