import tomllib
from pathlib import Path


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
