import math
import re
from dataclasses import dataclass
from pathlib import Path

TICKS = 16
COMPARE_MIN = 1e-6
CODE_BITS = 10
COLUMNS = ("time_ps", "reset", "sample", "code", "compare", "end_conv")
END = re.compile(r"end +([0-9]+)", re.ASCII)
SETTING = re.compile(r"([a-z_]+)=([0-9]+)", re.ASCII)
ROW = re.compile(r"([0-9]+) +([01]) +([01]) +([01]{%d}) +([01]) +([01])" % CODE_BITS, re.ASCII)


@dataclass(frozen=True)
class Row:
    time_ps: int
    reset: int
    sample: int
    code: int
    compare: int
    end_conv: int


@dataclass(frozen=True)
class Trace:
    period_ps: int
    end_ps: int
    settings: dict
    rows: tuple


@dataclass(frozen=True)
class Conversion:
    start: float
    phases: float
    windows: tuple
    reset_first: bool
    code: int

    @property
    def window(self):
        return min(self.windows, default=0.0)


# CLOCKING

def phase_period(sample_rate, bits):
    return 1 / (sample_rate * (bits + 3))


def master_period(sample_rate, bits):
    return phase_period(sample_rate, bits) / TICKS


def compare_ticks(sample_rate, bits, compare_min=COMPARE_MIN):
    tick = master_period(sample_rate, bits)
    # A window of exactly whole ticks must not round up one more on float noise.
    ticks = math.ceil(compare_min / tick * (1 - 1e-9))
    if not 1 <= ticks <= TICKS - 1:
        raise ValueError(
            f"a compare window of {compare_min:g} s needs {ticks} ticks of {tick:g} s at {sample_rate:g} S/s"
            f" and {bits} bits, but only 1 to {TICKS - 1} fit after the tick that switches the bit"
        )
    return ticks


def compare_window(sample_rate, bits, compare_min=COMPARE_MIN):
    return compare_ticks(sample_rate, bits, compare_min) * master_period(sample_rate, bits)


# TRACE PARSING

def trace(path):
    path = Path(path)

    def fail(number, reason):
        raise ValueError(f"sequencer trace {path} line {number}: {reason}")

    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"sequencer trace {path} cannot be read: {error}") from error
    if not lines:
        raise ValueError(f"sequencer trace {path} is empty")

    settings = {}
    for token in lines[0].split():
        match = SETTING.fullmatch(token)
        if not match:
            fail(1, f"expected name=number settings, found {token!r}")
        settings[match[1]] = int(match[2])
    if settings.get("period_ps", 0) <= 0:
        fail(1, "no positive period_ps setting")
    if len(lines) < 2 or tuple(lines[1].split()) != COLUMNS:
        fail(2, f"expected the columns {' '.join(COLUMNS)}")
    end = END.fullmatch(lines[-1].strip())
    if not end:
        fail(len(lines), "the trace stops without its closing end line")

    rows = []
    for number, line in enumerate(lines[2:-1], start=3):
        match = ROW.fullmatch(line.strip())
        if not match:
            fail(number, f"not a row of {' '.join(COLUMNS)}: {line.strip()!r}")
        time, reset, sample, code, compare, end_conv = match.groups()
        row = Row(int(time), int(reset), int(sample), int(code, 2), int(compare), int(end_conv))
        if rows and row.time_ps <= rows[-1].time_ps:
            fail(number, f"time {row.time_ps} ps does not advance on {rows[-1].time_ps} ps")
        rows.append(row)
    if not rows:
        fail(len(lines), "no signal rows")
    if int(end[1]) < rows[-1].time_ps:
        fail(len(lines), f"the trace ends at {end[1]} ps, before its last row")
    return Trace(settings["period_ps"], int(end[1]), settings, tuple(rows))


# CONVERSIONS

def conversions(trace):
    phase = TICKS * trace.period_ps
    found = []
    opened = None

    for previous, row in zip(trace.rows, trace.rows[1:]):
        if row.reset and not previous.reset:
            if opened is not None:
                raise ValueError(f"the conversion from {opened['start']} ps has no end_conv before the next reset")
            opened = {
                "start": row.time_ps,
                "reset_fall": None,
                "sample_fall": None,
                "compare_rise": None,
                "windows": [],
            }
            continue
        if opened is None:
            continue

        if previous.reset and not row.reset and opened["reset_fall"] is None:
            opened["reset_fall"] = row.time_ps
        if previous.sample and not row.sample and opened["sample_fall"] is None:
            opened["sample_fall"] = row.time_ps
        if row.compare and not previous.compare:
            opened["compare_rise"] = row.time_ps
        if previous.compare and not row.compare and opened["compare_rise"] is not None:
            opened["windows"].append((row.time_ps - opened["compare_rise"]) * 1e-12)

        if row.end_conv and not previous.end_conv:
            reset_fall, sample_fall = opened["reset_fall"], opened["sample_fall"]
            found.append(Conversion(
                start=opened["start"] * 1e-12,
                phases=(row.time_ps - opened["start"]) / phase + 1,
                windows=tuple(opened["windows"]),
                reset_first=reset_fall is not None and sample_fall is not None and reset_fall < sample_fall,
                code=row.code,
            ))
            opened = None

    if opened is not None:
        raise ValueError(f"the trace ends inside the conversion from {opened['start']} ps")
    if not found:
        raise ValueError("the trace holds no conversion")
    return found


# CHECKS

def check(conversions, bits, compare_min=COMPARE_MIN):
    if not conversions:
        return ["no conversion to check"]

    failures = []
    for number, conversion in enumerate(conversions, start=1):
        label = f"conversion {number} at {conversion.start * 1e6:.3f} us"
        if conversion.phases != bits + 3:
            failures.append(f"{label}: {conversion.phases:g} phases, expected {bits + 3}")
        if len(conversion.windows) != bits:
            failures.append(f"{label}: {len(conversion.windows)} compare windows, expected {bits}")
        if conversion.window < compare_min * (1 - 1e-9):
            failures.append(
                f"{label}: shortest compare window {conversion.window * 1e9:.1f} ns, under {compare_min * 1e9:.1f} ns"
            )
        if not conversion.reset_first:
            failures.append(f"{label}: reset does not fall before sample")
    return failures
