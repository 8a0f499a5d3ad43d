"""What the command benches share: their error, signoff's environment and ngspice's data files."""
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from fogsize import extracted, spec


class BenchError(RuntimeError):
    pass


def environment(name, allow_empty=False):
    value = os.environ.get(name)
    if value is None or (not value and not allow_empty):
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def number(name, positive=True):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not a number")
    if positive and value <= 0:
        raise BenchError(f"{name} = {text!r} is not a positive number")
    return value


def load_table(path):
    """The numbers of an ngspice wrdata file, one row a line; a missing file or a word fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None


def flattened(name):
    """The column of an inner net in a run on an extraction, whose netlist is flat.

    Magic names a net inside an instance by the instance and the net joined
    with an underscore, so the schematic's v(xdut.xcomparator.edge_p) is
    v(xdut.xcomparator_edge_p) there.
    """
    match = re.fullmatch(r"v\(xdut\.(.+)\)", name)
    if not match or "." not in match.group(1):
        return None
    return f"v(xdut.{match.group(1).replace('.', '_')})"


def read_waveforms(path, wanted):
    """The columns of an ngspice wrdata file with its vector names, by name.

    A missing file, a word among the numbers, a value that is not finite, a
    missing column or a time that does not increase fails.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: no waveform")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a line is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not have the {len(names)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: a value is not finite")
    data = {name: rows[:, k] for k, name in enumerate(names)}
    for name in wanted:
        if name not in data and flattened(name) in data:
            data[name] = data[flattened(name)]
    missing = [name for name in ["time", *wanted] if name not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(data["time"]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return data


def crossings(time_axis, values, level, rising):
    above = values >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    t0, t1 = time_axis[edges], time_axis[edges + 1]
    v0, v1 = values[edges], values[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time_axis, values, at):
    if at < time_axis[0] or at > time_axis[-1]:
        raise BenchError(f"no waveform at {at * 1e9:.0f} ns")
    return float(np.interp(at, time_axis, values))


def run_post(name, folder, log, work):
    """A deck's post script: work(folder, log text) gives the report and the analysis time.

    A missing log, or any BenchError of the work, prints the reason and exits 1.
    """
    started = time.process_time()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        try:
            text = (folder / log).read_text()
        except FileNotFoundError:
            raise BenchError(f"{folder / log}: no such file") from None
        report, analysis = work(folder, text)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report)
    if analysis is not None:
        print(f"step ngspice: {analysis:.1f} s of analysis")
    print(f"step post: {time.process_time() - started:.2f} s of CPU")
    return 0


def print_steps(steps):
    """Each ngspice step's analysis time, then the CPU of ngspice and of the whole process."""
    for name, analysis in steps.items():
        print(f"step {name}: " + (f"{analysis:.2f} s of analysis" if analysis is not None else "no analysis time in its log"))
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step ngspice: {child.ru_utime + child.ru_stime:.2f} s of CPU with the library loads")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"step python: {own.ru_utime + own.ru_stime:.2f} s of CPU")
    print(f"step total: {own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime:.2f} s of CPU, Python and ngspice")


# CAPACITANCE BENCHES
# Benches that read an extraction's capacitors, with no simulation: the
# netlist is signoff's, and the MIMs' edge loss that of the corner's cap level.

def capacitance_command(name, generator, description, work, argv=None):
    """Parse the arguments, run work(netlist text, cap level) and print what it returns; non-zero on any error.

    work may raise BenchError, NetlistError, SpecError or OSError, each of
    which is printed under the bench's name.
    """
    parser = argparse.ArgumentParser(prog=generator, description=description)
    parser.add_argument("--spec", default=str(spec.SPEC))
    parser.add_argument("--netlist", help="a netlist to read in place of $SIGNOFF_NETLIST")
    parser.add_argument("--cap", choices=spec.LEVELS, help="the MIM corner in place of $SIGNOFF_CORNER's")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.netlist or environment("SIGNOFF_NETLIST"))
        cap = arguments.cap or spec.load(arguments.spec).corner(environment("SIGNOFF_CORNER")).cap
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        text = work(path.read_text(), cap)
    except (BenchError, extracted.NetlistError, spec.SpecError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"step total: {own.ru_utime + own.ru_stime:.2f} s of CPU")
    return 0
