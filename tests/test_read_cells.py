import subprocess
import sys
from pathlib import Path

import pytest

from porvane import build

CASES = Path(__file__).parent / "cases" / "read_cells"


def run_build(path, out):
    return subprocess.run([sys.executable, "-m", "porvane.build", str(path), "--out", str(out)],
                          capture_output=True, text=True)


def refused(path, out):
    """The one line that the build printed on refusing path, after checking that it wrote nothing."""
    result = run_build(path, out)
    assert result.returncode == 1
    assert result.stdout == ""
    assert not out.exists()
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert str(path) in lines[0]
    return lines[0]


# REFUSED FILES

@pytest.mark.parametrize("case, message", [
    ("syntax_error", "not valid TOML: Expected ']]' at the end of an array declaration (at line 8, column 7)"),
    ("w_string", 'pair pair_bad: parameter w: "1" is not a number'),
    ("fingers_bool", "pair pair_bad: parameter fingers: true is not a whole number"),
    ("fingers_float", "pair pair_bad: parameter fingers: 4.0 is not a whole number"),
    ("w_list", "pair pair_bad: parameter w: [2.0] is not a number"),
    ("w_nan", "pair pair_bad: parameter w: NaN is not a number"),
    ("w_missing", "pair pair_bad: parameter w: not given, and it has no default"),
    ("unknown_parameter", "pair pair_bad: parameter finger: not a parameter of this generator"),
    ("ratio_float", "mirror mirror_bad: parameter ratio: [1, 2.0] is not a list, each item a whole number"),
    ("inner_string", 'guard_ring ring_bad: parameter inner: [0, 0, "10", 6] is not a list, each item a number'),
    ("name_number", "pair #2: parameter name: 7 is not a string"),
    ("unknown_generator", "unknown generator pairs"),
    ("generator_table", "pair must be an array of tables, each cell under its own [[pair]]"),
    ("empty", "no cells"),
])
def test_bad_file_is_refused_in_one_line(tmp_path, case, message):
    path = CASES / f"{case}.toml"
    assert message in refused(path, tmp_path / "out")


def test_missing_file_is_refused(tmp_path):
    assert "No such file or directory" in refused(tmp_path / "nofile.toml", tmp_path / "out")


def test_file_not_utf8_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b'[[pair]]\nname = "pair_\xff"\n')
    assert "not UTF-8 text" in refused(path, tmp_path / "out")


@pytest.mark.parametrize("generator", sorted(build.GENERATORS))
def test_every_generator_checks_types(tmp_path, generator):
    path = tmp_path / "cells.toml"
    path.write_text(f"[[{generator}]]\nname = 3\n")
    assert f"{generator} #1: parameter name: 3 is not a string" in refused(path, tmp_path / "out")


# ACCEPTED VALUES

def test_whole_number_is_taken_where_a_number_is_expected(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[pair]]\nname = "pair_n"\ndevice = "sg13_lv_nmos"\nw = 2\nl = 0.5\nfingers = 4\n'
                    '[[mirror]]\nname = "mirror_n"\ndevice = "sg13_lv_nmos"\nw = 2.0\nl = 0.5\nfingers = 2\nratio = [1, 2]\n')
    (_, pair), (_, mirror) = build.read_cells(path)
    assert pair.w == 2 and pair.fingers == 4
    assert mirror.ratio == [1, 2]


# REFUSED VALUES, AMONG SEVERAL FILES

GOOD_PAIR = '[[pair]]\nname = "pair_good"\ndevice = "sg13_lv_nmos"\nw = 2.0\nl = 0.5\nfingers = 4\n'


def refused_among(paths, out):
    """The one line that the build printed on refusing a cell of one of several files, after checking that it wrote nothing."""
    result = subprocess.run([sys.executable, "-m", "porvane.build", *map(str, paths), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert not (out / "gds").exists() and not (out / "spice").exists()
    line, = result.stderr.splitlines()
    return line


@pytest.mark.parametrize("cell, message", [
    ('[[pair]]\nname = "pair_bad"\ndevice = "sg13_lv_nmos"\nw = 2.002\nl = 0.5\nfingers = 4\n',
     "pair pair_bad: parameter w: 2.002 um is off the 5 nm grid"),
    ('[[guard_ring]]\nname = "ring_bad"\nkind = "ptap"\nwidth = 30.005\ninner = [0, 0, 1, 1]\n',
     "guard_ring ring_bad: parameter width: the ring's Metal1 would be 30.005 um wide"),
])
@pytest.mark.parametrize("bad_first", [False, True])
def test_refused_value_names_its_file_and_generator(tmp_path, cell, message, bad_first):
    good, bad = tmp_path / "good.toml", tmp_path / "bad.toml"
    good.write_text(GOOD_PAIR)
    bad.write_text(cell)
    line = refused_among([bad, good] if bad_first else [good, bad], tmp_path / "out")
    assert line.startswith(f"error: {bad}: {message}")


def test_repeated_name_is_refused_in_the_file_that_repeats_it(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text(GOOD_PAIR)
    second.write_text(GOOD_PAIR)
    line = refused_among([first, second], tmp_path / "out")
    assert line.startswith(f"error: {second}: pair pair_good: parameter name: must be a new identifier")
