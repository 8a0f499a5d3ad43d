import math
import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nom", "high")
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(
    r"error|could not find a valid modelname|no such (vector|variable|command)|is not available"
    r"|\bmeas\b.*\bfailed|fatal|interrupted|not found",
    re.IGNORECASE,
)


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def analysis_time(log):
    """The last analysis time that ngspice's rusage printed, in seconds, or None."""
    found = ANALYSIS_TIME.findall(log)
    return float(found[-1]) if found else None


# CORNER LIBRARY

def library_files(process, res="nom", cap="nom"):
    """The combined library's files for one corner, its three parameter files first."""
    for kind, name, allowed in (("process", process, PROCESSES), ("res", res, PASSIVES), ("cap", cap, PASSIVES)):
        if name not in allowed:
            raise ValueError(f"unknown {kind} {name!r}, expected one of {', '.join(allowed)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the sky130A models cannot be found")
    continuous = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not continuous.is_dir():
        raise ValueError(f"PDK_ROOT={root} holds no combined sky130A library at {continuous}")

    parameters = (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}")
    models = tuple(f"models_{name}" for name in MODEL_FILES)
    return [continuous / f"{stem}.spice" for stem in parameters + models]


def library(process, res="nom", cap="nom", mismatch=False):
    files = library_files(process, res, cap)

    # The kit's .lib sections set these five before any include.
    lines = [
        f".param MC_MM_SWITCH={int(bool(mismatch))}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f'.include "{path}"' for path in files]
    return "\n".join(lines) + "\n"


# BATCH RUN

def run(deck, folder, expect=(), name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    finished = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
        errors="replace",
    )
    # ngspice writes its model checks to stderr while its printed values wait
    # in the stdout buffer, so one pipe for both can split a value's line.
    # Values are read from stdout alone; errors are looked for in both.
    output = finished.stdout
    (folder / f"{name}.log").write_text(output + finished.stderr)

    def fail(reason):
        raise SimulationError(f"ngspice run in {folder}: {reason} (log {folder / name}.log)")

    lines = output.splitlines()
    everything = lines + finished.stderr.splitlines()
    errors = [index for index, line in enumerate(everything) if ERROR_LINE.search(line)]
    # ngspice often names the fault on the lines after the one that says Error.
    quote = ""
    if errors:
        first = [line.strip() for line in everything[errors[0]:errors[0] + 3] if line.strip()]
        quote = repr(" / ".join(first))
    if finished.returncode != 0:
        fail(f"exit status {finished.returncode}" + (f": {quote}" if quote else ""))
    if errors:
        fail(f"error in output: {quote}")

    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match:
            continue
        key, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            fail(f"{key} is not a number: {line.strip()!r}")
        if not math.isfinite(number):
            fail(f"{key} is not finite: {line.strip()!r}")
        values[key] = number

    missing = [key for key in expect if key not in values]
    if missing:
        fail(f"missing {', '.join(missing)}")
    return values
