"""What the command benches share: their error, signoff's environment and ngspice's data files."""
import math
import os
import resource
from pathlib import Path

import numpy as np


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


def print_steps(steps):
    """Each ngspice step's analysis time, then the CPU of ngspice and of the whole process."""
    for name, analysis in steps.items():
        print(f"step {name}: " + (f"{analysis:.2f} s of analysis" if analysis is not None else "no analysis time in its log"))
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step ngspice: {child.ru_utime + child.ru_stime:.2f} s of CPU with the library loads")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"step python: {own.ru_utime + own.ru_stime:.2f} s of CPU")
    print(f"step total: {own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime:.2f} s of CPU, Python and ngspice")
