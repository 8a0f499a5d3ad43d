import argparse
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fogsize import ngspice, sizer
from fogsize.sizer.array import bridge_trim
from fogsize import sizes as geometry
from fogsize import spec as specification
from fogsize.files import read_toml, toml_value

GENERATOR = "python3 -m fogsize.sizer.iteration"
RECORD = Path("design/iteration.toml")
CONFIG = Path("signoff/adc_core.toml")
ITERATIONS = 8
LEAST_SAVING = 0.02  # of the power, below which a step ends the descent
CORNERS = ("ss_cold", "ff_hot")
MARGIN = sizer.NOISE_MARGIN  # on the limit of every binding row
M4_HEADROOM = 50.0  # mV, least distance of M4's drain from saturation
RESIDUE_LIMIT = 0.25  # LSB between vout and hold at the top-plate release
RESIDUE_AIM = 0.2  # LSB, what the top-plate switch is widened for
# The corrected estimates aim this far inside the decision and noise bounds,
# because a candidate's estimate error moved by up to 1.4 % from the one it
# was corrected on, and the sizer steps R1 and C1 right up to the bound.
GUARD = 1.02
CARRY_LIMIT = 0.05  # LSB at the 32-code carries of the nominal weights at tt
OBJECTIVE = "supply.core_power_uw"
# make guard draws the layouts first and refuses a ring that the guard-ring
# check does not pass, as CI would
STEPS = ("views", "guard", "sequencer")


class IterationError(RuntimeError):
    pass


# FIGURES
# signoff sim leaves a folder for every run of a bench, named by its corner,
# its parameters and its mismatch sample (ss_cold_bits_10.0, tt_sample_3),
# with what the bench printed as "name = value" in post.log after a deck or
# in command.log for a command. Its summary on stdout shortens long lines,
# so the figures are read from the folders.
PARAMETER = re.compile(r"_([a-z]+)_([-+0-9.eE]+)")
SAMPLE = re.compile(r"_sample_(\d+)$")


def where(corner, at=()):
    return " ".join([corner, *(f"{name}={value:g}" for name, value in at)])


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        return text


def run_place(name, corners):
    """The place ("ss_cold bits=10") and the mismatch sample of a run folder's name."""
    sample = SAMPLE.search(name)
    rest = name[:sample.start()] if sample else name
    corner = next((corner for corner in sorted(corners, key=len, reverse=True) if rest.startswith(corner)), None)
    if corner is None:
        raise IterationError(f"run folder {name} names no corner of {', '.join(corners)}")
    parameters = rest[len(corner):]
    found = PARAMETER.findall(parameters)
    if "".join(f"_{key}_{value}" for key, value in found) != parameters:
        raise IterationError(f"run folder {name} has parameters that cannot be read")
    try:
        at = tuple((key, float(value)) for key, value in found)
    except ValueError:
        raise IterationError(f"a parameter of run folder {name} is not a number") from None
    return where(corner, at), int(sample.group(1)) if sample else None


def read_run(folder):
    """What one run printed, by name; a run that printed nothing fails."""
    log = folder / "post.log" if (folder / "post.log").exists() else folder / "command.log"
    if not log.exists():
        raise IterationError(f"{folder} holds no post.log or command.log, so the run did not finish")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ngspice.VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = parse_value(match.group(2))
    if not values:
        raise IterationError(f"{log} holds no figures")
    return values


def read_sim(out, benches, corners):
    """Figures by "bench.name" and place, from the run folders of one signoff sim.

    A figure over mismatch samples is its (least, greatest) over the samples;
    a place whose samples do not all print a figure fails.
    """
    figures = {}
    for bench in benches:
        folder = Path(out) / "spec" / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise IterationError(f"signoff sim left no run of {bench} in {folder}")
        by_place = {}
        for run in runs:
            place, sample = run_place(run.name, corners)
            by_place.setdefault(place, []).append((sample, read_run(run)))
        for place, found in by_place.items():
            samples = [sample for sample, _ in found]
            if len(found) > 1 and None in samples:
                raise IterationError(f"{bench} at {place} has a nominal run among its mismatch samples")
            names = set().union(*(values for _, values in found))
            for name in names:
                values = [values.get(name) for _, values in found]
                if len(found) == 1:
                    figures.setdefault(f"{bench}.{name}", {})[place] = values[0]
                    continue
                if any(not isinstance(value, float) for value in values):
                    raise IterationError(f"{bench}.{name} at {place} is missing or not a number in a sample")
                figures.setdefault(f"{bench}.{name}", {})[place] = (min(values), max(values))
    return figures


def derive(figures):
    """The reset residue in LSB of vout, from each conversion run's difference and LSB."""
    residue = {}
    for place, difference in figures.get("conversion.reset_difference_mv", {}).items():
        lsb = figures.get("conversion.lsb_mv", {}).get(place)
        if not isinstance(difference, float) or not isinstance(lsb, float) or lsb <= 0:
            raise IterationError(f"the conversion run at {place} has no reset difference or LSB to refer it to")
        residue[place] = abs(difference) / lsb
    if residue:
        figures["conversion.residue_lsb"] = residue
    return figures


# CONSTRAINTS
@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    bound: float
    sense: str  # "max" or "min"
    corners: tuple = CORNERS
    at: tuple = ()  # (("bits", (10, 6)),)
    magnitude: bool = False

    def places(self):
        names = [name for name, _ in self.at]
        values = [values for _, values in self.at]
        for combination in itertools.product(*values):
            for corner in self.corners:
                yield where(corner, tuple(zip(names, combination)))

    def value(self, found, place):
        if isinstance(found, tuple):
            low, high = found
            if self.magnitude:
                return max(abs(low), abs(high))
            return high if self.sense == "max" else low
        if not isinstance(found, float) or not math.isfinite(found):
            raise IterationError(f"{self.figure} at {place} is {found!r}, not a number")
        return abs(found) if self.magnitude else found

    def holds(self, value):
        return value <= self.bound if self.sense == "max" else value >= self.bound

    def slack(self, value):
        return sizer.slack(value, self.bound, self.sense)


@dataclass
class Result:
    constraint: Constraint
    value: float
    place: str

    @property
    def holds(self):
        return self.constraint.holds(self.value)

    @property
    def slack(self):
        return self.constraint.slack(self.value)


def judge(constraints, figures):
    """The worst place of each constraint; a figure missing at any place fails."""
    results = []
    for constraint in constraints:
        by_place = figures.get(constraint.figure)
        if by_place is None:
            raise IterationError(f"no run gave {constraint.figure}, which {constraint.name} needs")
        worst = None
        for place in constraint.places():
            if place not in by_place:
                raise IterationError(f"no run gave {constraint.figure} at {place}, which {constraint.name} needs")
            value = constraint.value(by_place[place], place)
            if worst is None or constraint.slack(value) < constraint.slack(worst[0]):
                worst = (value, place)
        results.append(Result(constraint, *worst))
    return results


def binding(results):
    """The held constraint nearest its bound, or the most broken one."""
    return min(results, key=lambda result: result.slack)


def constraints(spec, config):
    """Binding rows with a bench at the margin, our own rows at their limits and the sizer's own bounds."""
    found = []
    for row in spec.rows.values():
        if row.stretch or row.figure.split(".")[0] not in ("noise", "comparator", "supply", "linearity"):
            continue
        bound = row.max / MARGIN if row.max is not None else row.min * MARGIN
        found.append(Constraint(row.name, row.figure, round(bound, 6), "max" if row.max is not None else "min"))
    for row in config.get("spec", []):
        at = tuple((name, tuple(values)) for name, values in row.get("at", {}).items())
        if "max" in row:
            found.append(Constraint(row["name"], row["figure"], float(row["max"]), "max", at=at))
        if "min" in row:
            found.append(Constraint(row["name"], row["figure"], float(row["min"]), "min", at=at))
    found += [
        Constraint("m4_headroom", "comparator.m4_margin_mv", M4_HEADROOM, "min"),
        Constraint("reset_residue", "conversion.residue_lsb", RESIDUE_LIMIT, "max", at=(("bits", (10,)),)),
        Constraint("carry", "linearity.carry_31_lsb", CARRY_LIMIT, "max", corners=("tt",), magnitude=True),
    ]
    return found


def objective(figures):
    by_place = figures.get(OBJECTIVE)
    if not by_place:
        raise IterationError(f"no run gave {OBJECTIVE}")
    values = []
    for corner in CORNERS:
        value = by_place.get(corner)
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise IterationError(f"{OBJECTIVE} at {corner} is {value!r}, not a power")
        values.append(value)
    return max(values)


# CORRECTIONS
# Each correction is the measurement over the sizer's estimate of the same
# design, so that the next resize meets its target on the bench and not on
# the estimate.
def first_corrections(noise_scale):
    return {"noise_scale": dict(noise_scale), "ramp_scale": 1.0, "resolution_scale": 1.0,
            "top_scale": 1.0, "vx_parasitic_ff": 0.0}


def worst(figures, name, corners=CORNERS, at=()):
    values = []
    for corner in corners:
        place = where(corner, at)
        value = figures.get(name, {}).get(place)
        if isinstance(value, tuple):
            value = max(value, key=abs)
        if not isinstance(value, float) or not math.isfinite(value):
            raise IterationError(f"{name} at {place} is {value!r}, not a number")
        values.append(value)
    return max(values, key=abs)


def estimate(design, path):
    value = design
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise IterationError(f"design/sizes.toml has no {'.'.join(path)}")
        value = value[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise IterationError(f"{'.'.join(path)} = {value!r} in design/sizes.toml is not a positive number")
    return float(value)


def update(corrections, design, figures, flop_delay_ns, input_range):
    new = {key: (dict(value) if isinstance(value, dict) else value) for key, value in corrections.items()}

    # noise: each term's variance at the worse corner of the two
    for term in ("ramp", "precharge", "m6"):
        ratio = max((worst(figures, f"noise.{term}_uv", (corner,))
                     / estimate(design, ("estimate", "noise", f"{corner}_{term}_uv"))) ** 2 for corner in CORNERS)
        new["noise_scale"][term] = corrections["noise_scale"][term] * ratio * GUARD ** 2

    # decision: the ramp at ss_cold as measured less the flip-flop's delay
    ramp = estimate(design, ("comparator", "r1", "ramp_ns"))
    decision = worst(figures, "comparator.decision_ns", ("ss_cold",))
    if decision <= flop_delay_ns:
        raise IterationError(f"a decision of {decision:.0f} ns at ss_cold leaves no ramp after the flip-flop's {flop_delay_ns:g} ns")
    new["ramp_scale"] = GUARD * decision / ramp - flop_delay_ns / ramp

    # resolution
    new["resolution_scale"] = (worst(figures, "comparator.resolution_uv")
                               / estimate(design, ("estimate", "resolution", "uv_unscaled")))

    # top plate: the residue falls as exp(-t / tau) from about half the range
    widen = 1.0
    for corner in CORNERS:
        residue = worst(figures, "conversion.residue_lsb", (corner,), at=(("bits", 10),))
        start = input_range / 2 * 1e3 / worst(figures, "conversion.lsb_mv", (corner,), at=(("bits", 10),))
        if residue >= start:
            raise IterationError(f"a reset residue of {residue:.1f} LSB at {corner} is not below the "
                                 f"{start:.0f} LSB that the reset starts from")
        if residue > RESIDUE_AIM:
            widen = max(widen, math.log(start / RESIDUE_AIM) / math.log(start / residue))
    new["top_scale"] = corrections["top_scale"] * widen

    # C_S: the parasitic on vx that the nominal weights at tt show
    weights = [worst(figures, f"linearity.weight_bit{k}", ("tt",)) for k in range(6)]
    unit = estimate(design, ("dac", "unit", "effective_area_um2"))
    bridge = estimate(design, ("dac", "bridge", "effective_area_um2"))
    try:
        parasitic = bridge_trim(weights, bridge / unit)
    except sizer.SizingError as error:
        raise IterationError(f"the nominal weights at tt: {error}") from None
    new["vx_parasitic_ff"] = round(max(parasitic, 0.0) * unit * geometry.MIM_FF_PER_UM2, 4)
    return rounded(new)


def rounded(corrections):
    """The corrections as the record writes them, so that a resize from the record gives the same sizes."""
    return {key: ({name: round(item, 6) for name, item in value.items()} if isinstance(value, dict)
                  else round(value, 6)) for key, value in corrections.items()}


# DESCENT
@dataclass
class Iteration:
    index: int
    corrections: dict
    design: dict
    figures: dict
    results: list
    power: float
    runs: str = ""
    cpu_s: float = 0.0

    @property
    def held(self):
        return all(result.holds for result in self.results)

    @property
    def broken(self):
        return [result for result in self.results if not result.holds]


class Unconverged(IterationError):
    def __init__(self, history):
        last = history[-1]
        names = ", ".join(f"{result.constraint.name} ({result.constraint.figure} {result.value:.4g} at "
                          f"{result.place}, {result.constraint.sense} {result.constraint.bound:g})"
                          for result in last.broken)
        super().__init__(f"after {len(history)} iterations still broken: {names}")
        self.history = history


def descend(corrections, resize, measure, rules, step, iterations=ITERATIONS, least_saving=LEAST_SAVING, report=None):
    """Resize, measure and correct until a held design saves under least_saving over the last held one.

    Returns the iterations and the one of least power that holds every rule.
    An iteration count spent with a rule broken in the last iteration raises
    Unconverged naming it.
    """
    if not 1 <= iterations <= ITERATIONS:
        raise IterationError(f"{iterations} iterations is outside 1 to {ITERATIONS}")
    history = []
    for index in range(1, iterations + 1):
        design = resize(corrections)
        figures, runs, cpu = measure(index, corrections, design)
        results = judge(rules, figures)
        found = Iteration(index, corrections, design, figures, results, objective(figures), runs, cpu)
        history.append(found)
        if report:
            report(found)
        if found.held and len(history) > 1 and history[-2].held:
            saving = (history[-2].power - found.power) / history[-2].power
            if saving < least_saving:
                break
        if index < iterations:
            corrections = step(corrections, design, figures)
    if not history[-1].held:
        raise Unconverged(history)
    chosen = min((found for found in history if found.held), key=lambda found: found.power)
    return history, chosen


# RECORD
SUMMARY = {
    "c1_pf": ("comparator", "c1", "pf"),
    "cmp_load_ff": ("comparator", "cmp_load", "ff"),
    "r1_l_um": ("comparator", "r1", "l"),
    "top_wn_um": ("dac", "switch_top", "wn"),
    "top_wp_um": ("dac", "switch_top", "wp"),
    "bridge_w_um": ("dac", "bridge", "w"),
    "bridge_l_um": ("dac", "bridge", "l"),
    "estimate_uw": ("estimate", "power", "total_uw"),
}


def summary(design):
    found = {}
    for name, path in SUMMARY.items():
        value = design
        for key in path:
            value = value.get(key, {}) if isinstance(value, dict) else {}
        if isinstance(value, (int, float)):
            found[name] = value
    return found


def render_record(history, chosen, command):
    lines = [f"# generated by {GENERATOR} ({command}); the sizer applies [chosen] to its first cut", ""]
    if chosen is not None:
        lines += ["[chosen]", f"iteration = {chosen.index}"]
        lines += [f"{key} = {toml_value(value)}" for key, value in chosen.corrections.items()]
    for found in history:
        lines += ["", "[[iteration]]", f"index = {found.index}", f"runs = {toml_value(found.runs)}",
                  f"cpu_s = {found.cpu_s:.0f}", f"core_power_uw = {toml_value(found.power)}",
                  f"held = {toml_value(found.held)}",
                  f"broken = {toml_value([result.constraint.name for result in found.broken])}",
                  f"corrections = {toml_value(found.corrections)}", f"sizes = {toml_value(summary(found.design))}"]
        for result in found.results:
            lines.append(f'"{result.constraint.name}" = {{ value = {toml_value(result.value)}, '
                         f'place = "{result.place}", bound = {toml_value(result.constraint.bound)}, '
                         f'sense = "{result.constraint.sense}" }}')
    return "\n".join(lines) + "\n"


def read_record(path):
    """The corrections of the chosen iteration; a record without one fails."""
    data = read_toml(Path(path), IterationError)
    chosen = data.get("chosen")
    if not isinstance(chosen, dict):
        raise IterationError(f"{path} has no [chosen] iteration")
    found = {}
    for key in ("noise_scale", "ramp_scale", "resolution_scale", "top_scale", "vx_parasitic_ff"):
        if key not in chosen:
            raise IterationError(f"{path}: [chosen] has no {key}")
        found[key] = chosen[key]
    for term in ("ramp", "precharge", "m6"):
        value = found["noise_scale"].get(term) if isinstance(found["noise_scale"], dict) else None
        if not isinstance(value, (int, float)) or value <= 0:
            raise IterationError(f"{path}: noise_scale.{term} is not a positive number")
    for key in ("ramp_scale", "resolution_scale", "top_scale"):
        if not isinstance(found[key], (int, float)) or found[key] <= 0:
            raise IterationError(f"{path}: {key} is not a positive number")
    if not isinstance(found["vx_parasitic_ff"], (int, float)) or found["vx_parasitic_ff"] < 0:
        raise IterationError(f"{path}: vx_parasitic_ff is not a capacitance")
    return found


# CANDIDATES
# Every candidate is built and measured in a copy of the project, so that
# its cells, layouts and benches are the views that CI would build from it.
SIMS = (
    # name, benches, arguments
    ("extracted", ("comparator", "noise"), ("--corner", ",".join(CORNERS), "--samples", "0")),
    ("conversion", ("conversion",), ("--corner", ",".join(CORNERS), "--schematic", "--samples", "0", "--at", "bits=10,6")),
    ("supply", ("supply",), ("--corner", ",".join(CORNERS), "--schematic", "--samples", "0")),
    ("weights", ("linearity",), ("--corner", "tt", "--schematic", "--samples", "0")),
    ("linearity", ("linearity",), ("--corner", ",".join(CORNERS), "--schematic", "--samples", "40")),
)


def sources(root):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=root, capture_output=True, check=True).stdout.decode()
    return [name for name in listed.split("\0") if name and (Path(root) / name).is_file()]


def copy_tree(root, tree):
    if tree.exists():
        shutil.rmtree(tree)
    for name in sources(root):
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(Path(root) / name, target)


def run_logged(command, cwd, log, environment):
    with open(log, "w") as stream:
        finished = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode != 0:
        tail = Path(log).read_text().splitlines()[-5:]
        raise IterationError(f"{' '.join(command)} in {cwd} exited {finished.returncode}: " + " | ".join(tail))
    return Path(log).read_text()


def measured_before(run, record):
    """The CPU seconds of a finished measurement of this candidate in this folder, or None."""
    marker = run / "measured.toml"
    if not marker.exists():
        return None
    found = read_toml(marker, IterationError)
    if found.get("record") != record or not isinstance(found.get("cpu_s"), float):
        return None
    return found["cpu_s"]


def measure_candidate(root, folder, index, corrections, design, jobs, reuse=False):
    """Build the candidate in its own tree and run the benches; its figures, run folder and CPU seconds.

    With reuse, a folder that already holds a finished measurement of the
    same candidate is read again instead of run, so that an interrupted
    iteration can go on.
    """
    run = Path(folder).resolve() / f"iteration_{index}"
    tree = run / "tree"
    record = render_record([], Candidate(index, corrections), f"candidate {index}")
    named = str(run.relative_to(Path(root).resolve())) if run.is_relative_to(Path(root).resolve()) else str(run)
    cpu = measured_before(run, record) if reuse else None
    if cpu is not None:
        figures = {}
        for name, benches, _ in SIMS:
            for figure, by_place in read_sim(run / name, benches, ("tt", *CORNERS)).items():
                figures.setdefault(figure, {}).update(by_place)
        check_sizes(tree, design, index)
        return derive(figures), named, cpu

    run.mkdir(parents=True, exist_ok=True)
    (run / "measured.toml").unlink(missing_ok=True)
    copy_tree(root, tree)
    (tree / RECORD).write_text(record)
    environment = {**os.environ, "PYTHONPATH": str(tree)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for target in STEPS:
        run_logged(["make", "--no-print-directory", target], tree, run / f"make_{target}.log", environment)

    def simulate(entry):
        name, benches, arguments = entry
        if (run / name).exists():
            shutil.rmtree(run / name)
        run_logged(["signoff", "sim", str(CONFIG), *benches, *arguments, "-j", str(jobs),
                    "--out", str(run / name)], tree, run / f"{name}.out", environment)
        return read_sim(run / name, benches, ("tt", *CORNERS))

    figures = {}
    with ThreadPoolExecutor(max_workers=len(SIMS)) as pool:
        for found in pool.map(simulate, SIMS):
            for name, by_place in found.items():
                figures.setdefault(name, {}).update(by_place)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    check_sizes(tree, design, index)
    (run / "measured.toml").write_text(f"record = {json.dumps(record)}\ncpu_s = {float(cpu)!r}\n")
    return derive(figures), named, cpu


def check_sizes(tree, design, index):
    built = read_toml(tree / "design" / "sizes.toml", IterationError)
    if strip(built) != strip(design):
        raise IterationError(f"the tree of candidate {index} built other sizes than the sizer gave")


def strip(design):
    return {key: value for key, value in design.items() if key != "corrections"}


@dataclass
class Candidate:
    index: int
    corrections: dict


# COMMAND
def report_line(found):
    held = "holds every constraint" if found.held else "breaks " + ", ".join(
        result.constraint.name for result in found.broken)
    bound = binding(found.results)
    print(f"iteration {found.index}: core power {found.power:.3f} uW, {held}; nearest its bound "
          f"{bound.constraint.name} {bound.value:.4g} at {bound.place} (x{bound.slack:.2f}); "
          f"{found.cpu_s:.0f} s of CPU in {found.runs}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="the sizer's ngspice iteration for the least core power")
    parser.add_argument("--folder", default="build/iteration", help="run folder, a tree for every candidate")
    parser.add_argument("--record", default=str(RECORD), help="where the chosen corrections and the iterations go")
    parser.add_argument("--iterations", type=int, default=ITERATIONS)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once in each signoff sim")
    parser.add_argument("--reuse", action="store_true",
                        help="read a candidate's finished measurement from its folder instead of running it again")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(arguments.folder)
    try:
        spec = specification.load()
        rules = constraints(spec, read_toml(CONFIG, IterationError))
        input_range = spec.corner("tt").params["input_range"]

        def resize(corrections):
            choices, _ = sizer.run(spec, folder / "size", corrections)
            return tomllib.loads(sizer.render_toml(choices, str(specification.SPEC), corrections, str(RECORD)))

        def measure(index, corrections, design):
            return measure_candidate(root, folder, index, corrections, design, arguments.jobs, arguments.reuse)

        def step(corrections, design, figures):
            return update(corrections, design, figures, sizer.FLOP_DELAY * 1e9, input_range)

        history, chosen = descend(sizer.first_cut(), resize, measure, rules, step,
                                  iterations=arguments.iterations, report=report_line)
    except Unconverged as error:
        (folder / "unconverged.toml").write_text(render_record(error.history, None, "make size"))
        print(f"iteration: {error}; the iterations are in {folder / 'unconverged.toml'}", file=sys.stderr)
        return 1
    except (IterationError, specification.SpecError, sizer.SizingError, OSError) as error:
        print(f"iteration: {error}", file=sys.stderr)
        return 1
    Path(arguments.record).write_text(render_record(history, chosen, "make size"))
    print(f"iteration {chosen.index} chosen: {chosen.power:.3f} uW against {history[0].power:.3f} uW of the first cut")
    return 0


if __name__ == "__main__":
    sys.exit(main())
