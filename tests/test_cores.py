import pytest

from porvane import build, cores
from porvane.primitives import pair


def counting(monkeypatch):
    calls = []
    real = cores._run_klayout

    def wrapper(kit, jobs):
        calls.append([job["key"] for job in jobs])
        return real(kit, jobs)

    monkeypatch.setattr(cores, "_run_klayout", wrapper)
    return calls


def cells():
    return [
        ("pair", pair.PairParams("pair_c1", "sg13_lv_nmos", 0.5, 0.13, 4, "ABBA")),
        ("pair", pair.PairParams("pair_c2", "sg13_lv_pmos", 0.5, 0.13, 4, "ABBA")),
        ("pair", pair.PairParams("pair_c3", "sg13_lv_nmos", 0.5, 0.13, 4, "ABBA")),
    ]


def test_one_call_for_all_new_cores_and_none_on_rebuild(tmp_path, monkeypatch, kit):
    calls = counting(monkeypatch)
    build.build(cells(), tmp_path, kit)
    assert len(calls) == 1
    assert len(calls[0]) == 2  # pair_c1 and pair_c3 share their core

    build.build(cells(), tmp_path, kit)
    assert len(calls) == 1


def test_new_parameters_make_only_the_new_core(tmp_path, monkeypatch, kit):
    calls = counting(monkeypatch)
    build.build(cells()[:1], tmp_path, kit)
    build.build(cells()[:2], tmp_path, kit)
    assert len(calls) == 2
    assert len(calls[1]) == 1


def test_key_follows_parameters():
    assert cores.mos("sg13_lv_nmos", 1000, 130, 2).key == cores.mos("sg13_lv_nmos", 1000, 130, 2).key
    assert cores.mos("sg13_lv_nmos", 1000, 130, 2).key != cores.mos("sg13_lv_nmos", 1000, 135, 2).key
    assert cores.mos("sg13_lv_nmos", 1000, 130, 2).key != cores.mos("sg13_lv_pmos", 1000, 130, 2).key


def test_unknown_device_has_no_core():
    with pytest.raises(cores.CoreError, match="no core for device"):
        cores.mos("nokit_nmos", 1000, 130, 2)


def test_failed_klayout_is_an_error(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(cores, "KLAYOUT_SCRIPT", tmp_path / "missing.py")
    with pytest.raises(cores.CoreError, match="klayout failed"):
        cores.ensure(kit, [cores.mos("sg13_lv_nmos", 1000, 130, 2)], tmp_path / "cores")


def test_missing_klayout_is_an_error(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cores.CoreError, match="klayout is not on PATH"):
        cores.ensure(kit, [cores.mos("sg13_lv_nmos", 1000, 130, 2)], tmp_path / "cores")
