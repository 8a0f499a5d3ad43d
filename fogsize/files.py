import math
import tomllib
from pathlib import Path

import numpy as np


def read_toml(path, error):
    """The parsed file, or error(message) naming the file when it is missing or not TOML."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML: {problem}") from None


def toml_value(value):
    """One value as TOML: a number to twelve significant digits, an inline table, an array or a quoted string.

    Twelve digits drop the last-bit noise of sums such as 1.3800000000000001
    without touching a size; a number that is not finite is written "n/a".
    """
    if isinstance(value, np.generic):
        value = value.item()
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return repr(value)
    if isinstance(value, float):
        return repr(float(f"{value:.12g}")) if math.isfinite(value) else '"n/a"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f'"{key}" = {toml_value(item)}' for key, item in value.items()) + " }"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace('"', "'") + '"'
