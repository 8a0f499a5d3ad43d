import re
from pathlib import Path

import pytest

from fogsize import spec

CASES = Path("tests/cases/spec")


def variant(tmp_path, old, new):
    text = (CASES / "small.toml").read_text()
    assert old in text, old
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# THE LOCKED FILE

def test_locked_file_loads():
    locked = spec.load()
    assert list(locked.corners) == ["tt", "ss_cold", "ff_hot"]
    assert len(locked.rows) == 10

    cold = locked.corner("ss_cold")
    assert (cold.vdd, cold.temp, cold.res, cold.cap) == (1.62, -40, "high", "high")
    typical = locked.corner("tt")
    assert (typical.res, typical.cap) == ("nom", "nom")
    assert typical.params == {"sample_rate": 50000, "bits": 10, "input_range": 0.5}

    assert locked.row("dnl").max == 0.9
    assert locked.row("enob").min == 9.0
    assert locked.row("enob").stretch
    assert locked.limit("noise") == 150


def test_absent_corner_and_row_are_named():
    locked = spec.load()
    with pytest.raises(spec.SpecError, match="corner lukewarm"):
        locked.corner("lukewarm")
    with pytest.raises(spec.SpecError, match="row sfdr"):
        locked.row("sfdr")


# WHOLE-FILE FAILURES

def test_missing_file_fails():
    with pytest.raises(spec.SpecError, match="signoff/x.toml: no such file"):
        spec.load("signoff/x.toml")


def test_garbled_file_fails():
    with pytest.raises(spec.SpecError, match=r"garbled.toml: not TOML: Invalid value \(at line 1"):
        spec.load(CASES / "garbled.toml")


def test_missing_required_corner_fails():
    with pytest.raises(spec.SpecError, match="no_ss_cold.toml: corner ss_cold is missing"):
        spec.load(CASES / "no_ss_cold.toml")


# ONE DEFECT EACH

@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130"', 'kit = "nokit"', "kit nokit is not sky130, the only kit this tool sizes for"),
    ('process = "tt"\n', "", "corner tt has no process"),
    ("vdd = 1.8\n", "", "corner tt has no vdd"),
    ("temp = 27\n", "", "corner tt has no temp"),
    ('process = "tt"', 'process = "xx"', "corner tt has process xx, which is not one of tt ss ff sf fs"),
    ('res = "high"', 'res = "huge"', "corner ss_cold has res huge, which is not one of low nom high"),
    ('cap = "low"', 'cap = "tiny"', "corner ff_hot has cap tiny, which is not one of low nom high"),
    ("sample_rate = 50000, ", "", "corner tt has no params.sample_rate"),
    ("bits = 10, ", "", "corner tt has no params.bits"),
    (", input_range = 0.5", "", "corner tt has no params.input_range"),
    ("sample_rate = 50000", "sample_rate = -1", "corner tt gives params.sample_rate = -1, which is not positive"),
    ("bits = 10", "bits = 0", "corner tt gives params.bits = 0, which is not positive"),
    ("bits = 10", "bits = 9.5", "corner tt gives params.bits = 9.5, which is not a whole number"),
    ("input_range = 0.5", "input_range = 0", "corner tt gives params.input_range = 0, which is not positive"),
    ('name = "dnl"\n', "", "row 1 has no name"),
    ('figure = "linearity.dnl_lsb"\n', "", "row dnl has no figure"),
    ("max = 0.9\n", "", "row dnl has neither min nor max"),
    ('unit = "LSB"', "unit = 3", "row dnl gives unit = 3, which is not a string"),
    ("vdd = 1.8", 'vdd = "1.8"', "corner tt gives vdd = '1.8', which is not a number"),
    ("stretch = true", "stretch = 1", "row enob gives stretch = 1, which is not true or false"),
    ('corners = ["tt", "ss_cold"]', 'corners = ["tt", "lukewarm"]', "row dnl names corner lukewarm"),
])
def test_defect_fails(tmp_path, old, new, message):
    with pytest.raises(spec.SpecError, match="variant.toml: " + re.escape(message)):
        spec.load(variant(tmp_path, old, new))


# JUST PAST EACH CHECK

def test_corners_in_another_order_keep_file_order():
    loaded = spec.load(CASES / "reordered.toml")
    assert list(loaded.corners) == ["ff_hot", "tt", "ss_cold"]
    assert list(loaded.rows) == ["noise", "dnl"]


@pytest.mark.parametrize("old, new", [
    ("bits = 10", "bits = 2"),
    ("input_range = 0.5", "input_range = 0.001"),
    ("sample_rate = 50000", "sample_rate = 1"),
])
def test_smallest_params_load(tmp_path, old, new):
    spec.load(variant(tmp_path, old, new))


def test_rows_with_one_bound_load():
    loaded = spec.load(CASES / "small.toml")
    assert (loaded.row("dnl").min, loaded.row("dnl").max) == (None, 0.9)
    assert (loaded.row("enob").min, loaded.row("enob").max) == (9.0, None)
    assert loaded.limit("dnl") == 0.9
    assert loaded.limit("enob") == 9.0
