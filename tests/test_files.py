import math
import tomllib

import numpy as np
import pytest

from fogsize.files import read_toml, toml_value


def test_values_read_back_as_written():
    table = {"a": 1.3800000000000001, "b": 3, "c": np.float64(2.5), "d": [1, "x"], "e": {"f": True}, "g": 'say "so"'}
    text = "\n".join(f"{key} = {toml_value(value)}" for key, value in table.items())
    assert tomllib.loads(text) == {"a": 1.38, "b": 3, "c": 2.5, "d": [1, "x"], "e": {"f": True}, "g": "say 'so'"}


def test_twelve_digits_keep_a_small_capacitance():
    assert float(toml_value(1.23456789e-15)) == pytest.approx(1.23456789e-15, rel=1e-12)


def test_a_number_that_is_not_finite_is_written_as_not_a_number():
    assert toml_value(math.inf) == '"n/a"' and toml_value(float("nan")) == '"n/a"'


def test_a_missing_or_garbled_file_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("a = = 1\n")
    for name in ("bad.toml", "none.toml"):
        with pytest.raises(ValueError, match=name):
            read_toml(tmp_path / name, ValueError)
