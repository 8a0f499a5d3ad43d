import math
from dataclasses import dataclass
from pathlib import Path

from fogsize.files import read_toml

SPEC = Path("signoff/adc_core.limits.toml")
REQUIRED_CORNERS = ("tt", "ss_cold", "ff_hot")
KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "nom", "high")
PARAMS = ("sample_rate", "bits", "input_range")
NEEDED = object()


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str
    cell: str
    samples: int | None
    corners: tuple
    stretch: bool
    statistic: str | None


@dataclass(frozen=True)
class Spec:
    kind: str
    kit: str
    corners: dict
    rows: dict

    def corner(self, name):
        if name not in self.corners:
            raise SpecError(f"corner {name} is not in the specification")
        return self.corners[name]

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"row {name} is not in the specification")
        return self.rows[name]

    def limit(self, name):
        row = self.row(name)
        return row.min if row.max is None else row.max


def load(path=SPEC, required=REQUIRED_CORNERS):
    path = Path(path)
    data = read_toml(path, SpecError)

    kind = _text(path, data, "kind", "the file")
    kit = _text(path, data, "kit", "the file")
    if kit != KIT:
        raise SpecError(f"{path}: kit {kit} is not {KIT}, the only kit this tool sizes for")

    # corners
    corners = {}
    for index, table in enumerate(_tables(path, data, "corner"), start=1):
        corner = _corner(path, table, index)
        if corner.name in corners:
            raise SpecError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    for name in required:
        if name not in corners:
            raise SpecError(f"{path}: corner {name} is missing")

    # rows
    rows = {}
    for index, table in enumerate(_tables(path, data, "spec"), start=1):
        row = _row(path, table, index, corners)
        if row.name in rows:
            raise SpecError(f"{path}: row {row.name} is given twice")
        rows[row.name] = row

    return Spec(kind=kind, kit=kit, corners=corners, rows=rows)


def _corner(path, table, index):
    name = _text(path, table, "name", f"corner {index}")
    where = f"corner {name}"

    process = _text(path, table, "process", where)
    if process not in PROCESSES:
        raise SpecError(f"{path}: {where} has process {process}, which is not one of {' '.join(PROCESSES)}")
    vdd = _number(path, table, "vdd", where)
    if vdd <= 0:
        raise SpecError(f"{path}: {where} gives vdd = {vdd}, which is not positive")
    temp = _number(path, table, "temp", where)
    levels = {}
    for key in ("res", "cap"):
        levels[key] = _text(path, table, key, where, "nom")
        if levels[key] not in LEVELS:
            raise SpecError(f"{path}: {where} has {key} {levels[key]}, which is not one of {' '.join(LEVELS)}")

    # params
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{path}: {where} gives params = {params!r}, which is not a table")
    for key in PARAMS:
        value = _number(path, params, key, where, label=f"params.{key}")
        if value <= 0:
            raise SpecError(f"{path}: {where} gives params.{key} = {value}, which is not positive")
    if params["bits"] != int(params["bits"]):
        raise SpecError(f"{path}: {where} gives params.bits = {params['bits']}, which is not a whole number")

    return Corner(
        name=name,
        process=process,
        vdd=float(vdd),
        temp=float(temp),
        res=levels["res"],
        cap=levels["cap"],
        params={**params, "bits": int(params["bits"])},
    )


def _row(path, table, index, corners):
    name = _text(path, table, "name", f"row {index}")
    where = f"row {name}"

    figure = _text(path, table, "figure", where)
    low = _number(path, table, "min", where, None)
    high = _number(path, table, "max", where, None)
    if low is None and high is None:
        raise SpecError(f"{path}: {where} has neither min nor max")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{path}: {where} has min {low} above max {high}")

    samples = _value(path, table, "samples", where, (int,), "a whole number", None)
    if samples is not None and samples < 1:
        raise SpecError(f"{path}: {where} gives samples = {samples}, which is not positive")

    names = table.get("corners", [])
    if not isinstance(names, list) or not all(isinstance(corner, str) for corner in names):
        raise SpecError(f"{path}: {where} gives corners = {names!r}, which is not a list of corner names")
    for corner in names:
        if corner not in corners:
            raise SpecError(f"{path}: {where} names corner {corner}, which the file does not define")

    return Row(
        name=name,
        figure=figure,
        min=None if low is None else float(low),
        max=None if high is None else float(high),
        unit=_text(path, table, "unit", where, ""),
        about=_text(path, table, "about", where, ""),
        cell=_text(path, table, "cell", where, ""),
        samples=samples,
        corners=tuple(names),
        stretch=_value(path, table, "stretch", where, (bool,), "true or false", False),
        statistic=_text(path, table, "statistic", where, None),
    )


# READING VALUES

def _tables(path, data, key):
    tables = data.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise SpecError(f"{path}: {key} is not an array of tables ([[{key}]])")
    return tables


def _text(path, table, key, where, default=NEEDED):
    return _value(path, table, key, where, (str,), "a string", default)


def _number(path, table, key, where, default=NEEDED, label=None):
    value = _value(path, table, key, where, (int, float), "a number", default, label)
    if value is not None and not math.isfinite(value):
        raise SpecError(f"{path}: {where} gives {label or key} = {value}, which is not a finite number")
    return value


def _value(path, table, key, where, kinds, noun, default, label=None):
    label = label or key
    if key not in table:
        if default is NEEDED:
            raise SpecError(f"{path}: {where} has no {label}")
        return default

    # TOML booleans are Python ints, so they must not pass as numbers
    value = table[key]
    if not isinstance(value, kinds) or (isinstance(value, bool) and bool not in kinds):
        raise SpecError(f"{path}: {where} gives {label} = {value!r}, which is not {noun}")
    return value
