import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fogsize import sequencer

RTL = Path("rtl/sar_sequencer.v")
BENCH = Path("tests/cases/sequencer/sequencer_tb.v")
SAMPLE_RATE = 50e3
TARGETS = (0b1010011011, 0b0101100100)
PORTS = ("clk", "rst", "start", "n", "compare_ticks", "decision", "reset", "sample", "code", "compare", "end_conv")


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH, so the sequencer cannot be simulated")
    return found


def simulate(folder, n, ticks, bits=None, targets=TARGETS):
    period = round(sequencer.master_period(SAMPLE_RATE, bits or n) * 1e12)
    image = folder / "sequencer.vvp"
    path = folder / "trace.txt"

    built = subprocess.run(
        [tool("iverilog"), "-g2005", "-Wall", "-o", str(image), str(RTL.resolve()), str(BENCH.resolve())],
        capture_output=True,
        text=True,
    )
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr

    arguments = [f"+trace={path}", f"+period_ps={period}", f"+n={n}", f"+compare_ticks={ticks}"]
    arguments += [f"+first_target={targets[0]}", f"+second_target={targets[1]}"]
    ran = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0 and "sequencer_tb:" not in ran.stdout, ran.stdout + ran.stderr
    return path


def top(target, bits):
    return target >> (10 - bits) << (10 - bits)


# CLOCKING

def test_master_period_at_50k():
    assert sequencer.master_period(SAMPLE_RATE, 10) == pytest.approx(96.1538e-9, rel=1e-6)
    assert sequencer.master_period(SAMPLE_RATE, 1) == pytest.approx(312.5e-9, rel=1e-12, abs=0)
    assert sequencer.phase_period(SAMPLE_RATE, 10) == sequencer.TICKS * sequencer.master_period(SAMPLE_RATE, 10)


@pytest.mark.parametrize("bits, ticks", [(10, 11), (6, 8), (1, 4)])
def test_compare_ticks_at_50k(bits, ticks):
    assert sequencer.compare_ticks(SAMPLE_RATE, bits) == ticks


def test_compare_window_is_whole_ticks_at_50k():
    assert sequencer.compare_window(SAMPLE_RATE, 10) == pytest.approx(11 / 16 / (SAMPLE_RATE * 13), rel=1e-12, abs=0)


def test_a_window_of_exactly_whole_ticks_does_not_round_up():
    sample_rate = 1 / (16 * 13 * 0.125e-6)
    assert sequencer.compare_ticks(sample_rate, 10) == 8


@pytest.mark.parametrize("sample_rate, compare_min", [(1e6, 1e-6), (80e3, 1e-6), (50e3, 0.0)])
def test_a_window_that_does_not_fit_raises(sample_rate, compare_min):
    with pytest.raises(ValueError, match="compare window"):
        sequencer.compare_ticks(sample_rate, 10, compare_min)


# CONVERSIONS

@pytest.mark.parametrize("bits", [1, 6, 10])
def test_conversions_meet_the_timing(tmp_path, bits):
    ticks = sequencer.compare_ticks(SAMPLE_RATE, bits)
    found = sequencer.conversions(sequencer.trace(simulate(tmp_path, bits, ticks)))

    assert sequencer.check(found, bits) == []
    assert len(found) == 2
    for conversion, target in zip(found, TARGETS):
        assert conversion.phases == bits + 3
        assert len(conversion.windows) == bits
        assert conversion.window >= sequencer.COMPARE_MIN
        assert conversion.reset_first
        assert conversion.code == top(target, bits)


def test_a_window_one_tick_short_is_reported(tmp_path):
    ticks = sequencer.compare_ticks(SAMPLE_RATE, 10) - 1
    found = sequencer.conversions(sequencer.trace(simulate(tmp_path, 10, ticks)))

    assert all(conversion.window < sequencer.COMPARE_MIN for conversion in found)
    failures = sequencer.check(found, 10)
    assert len(failures) == 2
    assert all("shortest compare window 961.5 ns, under 1000.0 ns" in failure for failure in failures)


def test_a_phase_count_off_by_one_is_reported(tmp_path):
    ticks = sequencer.compare_ticks(SAMPLE_RATE, 10)
    found = sequencer.conversions(sequencer.trace(simulate(tmp_path, 9, ticks, bits=10)))

    failures = sequencer.check(found, 10)
    assert sum("12 phases, expected 13" in failure for failure in failures) == 2


def test_nothing_to_check_fails():
    assert sequencer.check([], 10) == ["no conversion to check"]


@pytest.mark.parametrize("n", [0, 11])
def test_an_invalid_n_never_starts(tmp_path, n):
    parsed = sequencer.trace(simulate(tmp_path, n, 11, bits=10))

    assert parsed.settings["n"] == n
    assert parsed.end_ps > 40 * 16 * parsed.period_ps
    for row in parsed.rows:
        assert (row.reset, row.sample, row.code, row.compare, row.end_conv) == (0, 0, 0, 0, 0)
    with pytest.raises(ValueError, match="no conversion"):
        sequencer.conversions(parsed)


# RTL

def test_ports_keep_the_cosimulation_order():
    header = RTL.read_text().split(");", 1)[0]
    assert tuple(re.findall(r"^\s*(?:input|output)\s+(?:wire|reg)\s+(?:\[\d+:\d+\]\s+)?(\w+)", header, re.M)) == PORTS


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate(tmp_path, 10, 11)


# BROKEN TRACES

GOOD = (
    "period_ps=96154 n=10 compare_ticks=11\n"
    "time_ps reset sample code compare end_conv\n"
    "0 0 0 0000000000 0 0\n"
    "1000 1 1 0000000000 0 0\n"
    "end 2000\n"
)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        sequencer.trace(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "old, new, reason",
    [
        (GOOD, "", "is empty"),
        ("period_ps=96154", "period_ps=0", "period_ps"),
        ("period_ps=96154", "period=96154", "period_ps"),
        ("n=10", "n=ten", "settings"),
        ("time_ps reset", "time reset", "columns"),
        ("end 2000\n", "", "closing end line"),
        ("end 2000", "end", "closing end line"),
        ("end 2000", "end 999", "before its last row"),
        ("0 0 0 0000000000 0 0\n1000 1 1 0000000000 0 0\n", "", "no signal rows"),
        ("1000 1 1", "1000 x 1", "not a row"),
        ("1000 1 1 0000000000", "1000 1 1 000000000", "not a row"),
        ("1000 1 1 0000000000", "1000 1 1 00000z0000", "not a row"),
        ("1000 1 1 0000000000 0 0", "1000 1 1 0000000000 0", "not a row"),
        ("1000 1", "0 1", "does not advance"),
    ],
)
def test_a_garbled_trace_fails(tmp_path, old, new, reason):
    assert old in GOOD
    path = tmp_path / "trace.txt"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(ValueError, match=reason):
        sequencer.trace(path)


def test_a_trace_ending_inside_a_conversion_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(GOOD)
    with pytest.raises(ValueError, match="ends inside the conversion from 1000 ps"):
        sequencer.conversions(sequencer.trace(path))

