import argparse
import resource
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fogsize import behavioural, ngspice, render, sizes
from fogsize.benches import conversion, linearity
from fogsize.benches.common import BenchError, crossings, environment, number, read_waveforms, sample
from fogsize.cells import BIT_PORTS

GENERATOR = "python3 -m fogsize.benches.carry"
BITS = 10
# Each input after the first conversion, as a code and a share of its width
# above its transition. A conversion at the middle of an odd code n that
# lands on n or n - 1 gives T(n) at its last trial, and its MSB or bit-5
# trial gives the transition of the carry beside it. On the extraction the
# transistor-level transitions lie more than half an LSB above the
# behavioural loop's, from the injection left between vout and hold and the
# comparator's trip, so that nearly every conversion lands a code low: the
# middle of code 32 or 512 would then try neither 33 nor 513.
PLACES = ((16, 0.5), (31, 0.5), (33, 0.5), (511, 0.5), (513, 0.5))
LONG_PLACES = ((16, 0.5), (31, 0.5), (33, 0.5), (255, 0.5), (257, 0.5), (511, 0.5), (513, 0.5), (767, 0.5),
               (769, 0.5))
CARRIES = (31, 32, 511, 512)  # DNL(n) = T(n + 1) - T(n) - 1
LONG_CARRIES = (31, 32, 255, 256, 511, 512, 767, 768)
KICKBACK_CODE = 16
KICKBACK_LIMIT = 4.0  # LSB of the input range from code 16's ideal input
LARGE_GAP = 16.0  # LSB; the trials that give k
SETTLING_LIMIT = 1 / 16  # LSB between a trial's ramp mean and k times its residue plus the ramp offset
EDGE_GUARD = 1e-9  # before compare rises, where the residue is read
DATA = "carry.data"
DECK = Path("benches/carry.sp")
SEQUENCER = Path("build/sequencer/sar_sequencer.vvp")
SETTINGS = ("setting_vdd", "setting_vcm", "setting_bits", "setting_tick", "setting_input_range")
LOGIC = ("reset", "compare", "end_conv", *BIT_PORTS)
CORE_NETS = ("vout", "hold", "xcomparator.edge_p", "xcomparator.edge_n")


# DECK

def probes():
    return [f"v({net})" for net in LOGIC] + [f"v(xdut.{net})" for net in CORE_NETS]


def deck(design, conversions=len(PLACES) + 1):
    return render.environment().get_template("carry.sp.j2").render(
        generator=GENERATOR,
        conversions=conversions,
        inputs=[{"fraction": f"fraction_{k}"} for k in range(conversions)],
        settings=SETTINGS,
        data=DATA,
        probes=probes(),
        **conversion.sequencer_context(design),
    )


def placed(bit_weights, places):
    """Each place's input on these weights, in LSB of the MSB weight over 512."""
    levels = behavioural.levels(bit_weights) / (bit_weights[-1] / 512)
    found = []
    for code, share in places:
        if not 0 < code < len(levels) - 1 or not 0 <= share < 1:
            raise BenchError(f"code {code} has no input a share {share} of its width above its transition")
        found.append(levels[code] + share * (levels[code + 1] - levels[code]))
    return found


def words(place):
    code, share = place
    if share == 0:
        return f"at the transition into code {code}"
    return f"at the middle of code {code}" if share == 0.5 else f"{share:g} of code {code} above its transition"


def run_deck(body, header, netlist, fractions, root, flat):
    """The committed deck behind the run's own lines: models, netlist and the placed inputs.

    A flat netlist names the comparator's inner nets with an underscore,
    as Magic's extraction writes them.
    """
    lines = body.splitlines()
    if not lines or not lines[0].startswith("* carry bench"):
        raise BenchError("the carry deck does not begin with its title line")
    text = "\n".join(lines[1:]).replace("$ROOT", str(root))
    if flat:
        text = text.replace("xdut.xcomparator.", "xdut.xcomparator_")
    own = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    own += [f".param fraction_{k}={fraction:.9f}" for k, fraction in enumerate(fractions)]
    return "\n".join(own) + "\n" + text + "\n"


# TRIALS

@dataclass(frozen=True)
class Trial:
    conversion: int
    bit: int
    code: int  # the DAC code under trial, whose transition the trial gives
    residue: float  # LSB, gap before compare rises
    mean: float  # LSB, gap over the ramp up to the first edge
    high: bool  # vout above hold, so the trial bit was dropped


@dataclass(frozen=True)
class Conversion:
    index: int
    place: tuple  # (code, share) that the input was placed at
    code: int
    position: float  # the input in LSB of vout's MSB step over 512
    lsb_mv: float
    trials: tuple


def trial_code(code, bit):
    return (code >> (bit + 1) << (bit + 1)) | (1 << bit)


def read_conversions(data, settings, places, positions):
    """Every conversion after the first, with the residue, ramp mean and decision of each trial."""
    half = settings["vdd"] / 2
    count = len(places) + 1
    time_axis = data["time"]
    difference = data["v(xdut.vout)"] - data["v(xdut.hold)"]
    codes = conversion.codes(data, {**settings, "bits": BITS}, count)
    rises = crossings(time_axis, data["v(compare)"], half, True)
    msb = crossings(time_axis, data["v(bit9)"], half, True)
    if len(rises) != count * BITS:
        raise BenchError(f"compare rose {len(rises)} times, expected {count * BITS}")
    if len(msb) != count:
        raise BenchError(f"bit9 rose {len(msb)} times, expected once in each of {count} conversions")
    found = []
    for index in range(1, count):
        own = rises[index * BITS:(index + 1) * BITS]
        if not own[0] > msb[index]:
            raise BenchError(f"conversion {index}'s first compare came before its MSB trial")
        vout = data["v(xdut.vout)"]
        lsb = (sample(time_axis, vout, own[0] - EDGE_GUARD) - sample(time_axis, vout, msb[index] - EDGE_GUARD)) / 512
        if lsb <= 0:
            raise BenchError(f"vout did not rise at conversion {index}'s MSB trial")
        trials = []
        for step, rise in enumerate(own):
            bit = BITS - 1 - step
            edge = conversion.first_edge(data, settings, rise)
            inside = (time_axis > rise) & (time_axis < edge)
            times = np.concatenate(([rise], time_axis[inside], [edge]))
            gaps = np.interp(times, time_axis, difference)
            mean = np.trapezoid(gaps, times) / (edge - rise)
            trials.append(Trial(index, bit, trial_code(codes[index], bit),
                                sample(time_axis, difference, rise - EDGE_GUARD) / lsb, mean / lsb,
                                not codes[index] >> bit & 1))
        found.append(Conversion(index, places[index - 1], codes[index], positions[index - 1], lsb * 1e3,
                                tuple(trials)))
    return found


def behavioural_conversions(bit_weights, places, positions=None):
    """The conversions that the behavioural loop makes of the same inputs, each residue that of its DAC level.

    positions default to the places' inputs on these weights, as the bench
    places them.
    """
    lsb = bit_weights[-1] / 512
    levels = behavioural.levels(bit_weights)
    if positions is None:
        positions = placed(bit_weights, places)
    found = []
    for index, (place, position) in enumerate(zip(places, positions), start=1):
        code = behavioural.convert(position * lsb, bit_weights)
        trials = []
        for bit in range(BITS - 1, -1, -1):
            tried = trial_code(code, bit)
            residue = levels[tried] / lsb - position
            trials.append(Trial(index, bit, tried, residue, residue, not code >> bit & 1))
        found.append(Conversion(index, place, code, position, 0.0, tuple(trials)))
    return found


def behavioural_dnl(bit_weights, carries):
    """DNL of the behavioural loop at each carry code, in the bench's LSB, the MSB weight over 512."""
    levels = behavioural.levels(bit_weights) / (bit_weights[-1] / 512)
    return {code: float(levels[code + 1] - levels[code] - 1) for code in carries}


# CHECKS ON THE METHOD

def settling(conversions, limit=SETTLING_LIMIT, large=LARGE_GAP):
    """k and the common ramp offset of each conversion, and the largest departure of a trial from them.

    The comparator decides on the gap's mean over its ramp. M4's kick scales
    that mean by k from the gap before compare rises, and the kick's
    difference between vout and hold adds an offset that every trial of a
    conversion shares; both move every transition alike. k comes from the
    large-gap trials and the offset is the median of the smaller trials'
    means less k times their residues. A smaller trial whose own mean departs
    from k times its residue plus that offset by more than the limit was
    still settling, so its residue is not its transition less the input, and
    the run is void.
    """
    found = {}
    worst = (0.0, None)
    for item in conversions:
        ratios = [trial.mean / trial.residue for trial in item.trials if abs(trial.residue) >= large]
        if not ratios:
            raise BenchError(f"conversion {item.index} has no trial with a gap of {large:g} LSB or more, so no k")
        k = statistics.median(ratios)
        if not 0.5 < k < 1.5:
            raise BenchError(f"conversion {item.index}: the ramp mean is {k:.3f} times the gap before compare rises")
        smaller = [trial for trial in item.trials if abs(trial.residue) < large]
        if not smaller:
            raise BenchError(f"conversion {item.index} has no trial with a gap under {large:g} LSB")
        common = statistics.median(trial.mean - k * trial.residue for trial in smaller)
        found[item.index] = (k, common)
        for trial in smaller:
            departure = trial.mean - k * trial.residue - common
            if abs(departure) > abs(worst[0]):
                worst = (departure, trial)
            if abs(departure) > limit:
                raise BenchError(
                    f"void: conversion {item.index}, trial of bit {trial.bit} (code {trial.code}): ramp mean "
                    f"{trial.mean:+.4f} LSB against {k:.4f} times its residue {trial.residue:+.4f} LSB plus the "
                    f"conversion's ramp offset {common:+.4f} LSB, {departure:+.4f} LSB apart, more than "
                    f"{limit:.4f}; the DAC was still settling")
    return found, worst


def inverted_pair(conversions):
    """None, or a high decision whose residue lies below a low decision's, with that low one."""
    trials = [trial for item in conversions for trial in item.trials]
    highs = [trial for trial in trials if trial.high]
    lows = [trial for trial in trials if not trial.high]
    if not highs or not lows:
        return None
    high = min(highs, key=lambda trial: trial.residue)
    low = max(lows, key=lambda trial: trial.residue)
    return (high, low) if high.residue < low.residue else None


def candidates(conversions):
    """{code: [(transition, trial)]} of every trial, the transition being the input plus the residue."""
    found = {}
    for item in conversions:
        for trial in item.trials:
            found.setdefault(trial.code, []).append((item.position + trial.residue, trial))
    return found


def chosen(conversions, code):
    """T(code) and T(code + 1), from one conversion that gives both where one does.

    Among several, the one whose two residues are smallest; else each from
    the trial with the smallest residue. A transition that no trial gave
    voids the run.
    """
    given = candidates(conversions)
    for needed in (code, code + 1):
        if needed not in given:
            raise BenchError(f"void: no conversion gave the transition into code {needed}")
    pairs = []
    for item in conversions:
        own = {trial.code: trial for trial in item.trials}
        if code in own and code + 1 in own:
            pairs.append((max(abs(own[code].residue), abs(own[code + 1].residue)), item, own))
    if pairs:
        _, item, own = min(pairs, key=lambda pair: pair[0])
        return (item.position + own[code].residue, item.position + own[code + 1].residue,
                own[code], own[code + 1])
    low = min(given[code], key=lambda pair: abs(pair[1].residue))
    high = min(given[code + 1], key=lambda pair: abs(pair[1].residue))
    return low[0], high[0], low[1], high[1]


def kickback_offset(conversions, vin_units):
    """Distance of code 16's transition from its ideal input, in LSB of the input range.

    vin_units is vin's weight over the MSB weight's 512th, so a position p
    lies at p / vin_units of the range.
    """
    given = candidates(conversions).get(KICKBACK_CODE)
    if not given:
        raise BenchError(f"void: no conversion gave the transition into code {KICKBACK_CODE}")
    transition, _ = min(given, key=lambda pair: abs(pair[1].residue))
    return transition / vin_units * 1024 - KICKBACK_CODE


def judge(conversions, vin_units, carries=CARRIES):
    """The DNL at each carry code, and the checks that void the run."""
    ks, worst_settling = settling(conversions)
    pair = inverted_pair(conversions)
    if pair:
        high, low = pair
        raise BenchError(
            f"void: inverted pair, a high decision at residue {high.residue:+.4f} LSB (conversion "
            f"{high.conversion}, bit {high.bit}) below a low one at {low.residue:+.4f} LSB (conversion "
            f"{low.conversion}, bit {low.bit})")
    offset = kickback_offset(conversions, vin_units)
    if abs(offset) > KICKBACK_LIMIT:
        raise BenchError(f"void: code {KICKBACK_CODE}'s transition lies {offset:+.3f} LSB from its ideal input, "
                         f"more than {KICKBACK_LIMIT:g}")
    dnl, used, pairs = {}, {}, {}
    for code in carries:
        lower, upper, first, second = chosen(conversions, code)
        dnl[code] = upper - lower - 1
        used[code] = (first, second)
        pairs[code] = (lower, upper)
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    return {
        "dnl": dnl,
        "used": used,
        "transitions": pairs,
        "worst_code": worst,
        "dnl_lsb": abs(dnl[worst]),
        "kickback_offset_lsb": offset,
        "k": ks,
        "settling_lsb": worst_settling[0],
        "settling_trial": worst_settling[1],
    }


# REPORT

def report(conversions, found, behavioural_dnl):
    lines = []
    for item in conversions:
        k, common = found["k"][item.index]
        lines.append(f"conversion {item.index}: input {words(item.place)}, {item.position:.3f} LSB, code {item.code}, "
                     f"LSB at vout {item.lsb_mv:.4f} mV, k {k:.4f}, ramp offset {common:+.4f} LSB")
    for code, value in found["dnl"].items():
        first, second = found["used"][code]
        lines.append(f"dnl at code {code}: {value:+.4f} LSB from T({code}) of conversion {first.conversion} "
                     f"(residue {first.residue:+.3f}) and T({code + 1}) of conversion {second.conversion} "
                     f"(residue {second.residue:+.3f}); behavioural loop {behavioural_dnl[code]:+.4f} LSB")
    trial = found["settling_trial"]
    if trial is not None:
        lines.append(f"largest settling departure {found['settling_lsb']:+.4f} LSB at conversion "
                     f"{trial.conversion}, bit {trial.bit}")
    lines.append(f"dnl_lsb = {found['dnl_lsb']:.4f}")
    lines.append(f"dnl_code = {found['worst_code']}")
    for code, value in found["dnl"].items():
        lines.append(f"dnl_{code} = {value:.4f}")
    lines.append(f"kickback_offset_lsb = {found['kickback_offset_lsb']:.4f}")
    lines.append(f"settling_lsb = {abs(found['settling_lsb']):.4f}")
    return "\n".join(lines) + "\n"


# COMMANDS

def read_run(folder, places, positions):
    """The conversions of a run's folder and the analysis time of its log."""
    folder = Path(folder)
    try:
        log = (folder / "carry.log").read_text()
    except FileNotFoundError:
        raise BenchError(f"{folder / 'carry.log'}: no such file") from None
    settings = conversion.read_settings(log, SETTINGS)
    if int(settings["setting_bits"]) != BITS:
        raise BenchError(f"the corner converts in {int(settings['setting_bits'])}-bit mode, the bench needs {BITS}")
    settings = {"vdd": settings["setting_vdd"], "tick": settings["setting_tick"], "bits": BITS}
    data = read_waveforms(folder / DATA, probes())
    return read_conversions(data, settings, places, positions), ngspice.analysis_time(log)


def weights(folder, header, netlist, vcm):
    """Bit weights, vin's weight and the bench's LSB, the MSB weight over 512, by .ac on the netlist."""
    values = ngspice.run(linearity.deck(header, netlist, vcm), folder, expect=linearity.expected(), name="weights")
    bit_weights, vin_weight, _ = linearity.weights(values, vcm)
    return bit_weights, vin_weight, bit_weights[-1] / 512


def convert(folder, header, netlist, positions, vin_weight, lsb, root, name="carry"):
    """Run the deck on inputs at these positions, the first one twice, in a folder of its own."""
    root = Path(root).resolve()
    if not (root / SEQUENCER).is_file():
        raise BenchError(f"{root / SEQUENCER}: no such file; `make sequencer` builds it")
    fractions = [position * lsb / vin_weight for position in [positions[0], *positions]]
    flat = "xcomparator_edge_p" in Path(netlist).read_text().lower()
    if len(positions) == len(PLACES):
        body = (root / DECK).read_text()
    else:
        body = deck(sizes.load(root / sizes.SIZES), len(positions) + 1)
    ngspice.run(run_deck(body, header, netlist, fractions, root, flat), folder, name=name)


def measure(folder, header, netlist, vcm, places=PLACES, carries=CARRIES, root=None):
    """Weights by .ac, inputs at their places on them, then the conversions; the figures and the report's text."""
    folder = Path(folder)
    root = Path(root or Path.cwd())
    bit_weights, vin_weight, lsb = weights(folder, header, netlist, vcm)
    positions = placed(bit_weights, places)
    convert(folder, header, netlist, positions, vin_weight, lsb, root)
    conversions, analysis = read_run(folder, places, positions)
    found = judge(conversions, vin_weight / lsb, carries)
    text = report(conversions, found, behavioural_dnl(bit_weights, carries))
    if analysis is not None:
        text += f"step conversions: {analysis:.1f} s of analysis\n"
    return found, text


# SECOND METHOD
# Whole conversions, outside CI: each transition T(n) is the input at which
# the code reaches n, bisected from a bracket of an LSB either side of the
# residues' figure. Each step converts its input twice and reads the second.
BISECTION_STEPS = 6
BRACKET = 1.0  # LSB either side of the residues' transition
WIDENINGS = 3


def above(folder, header, netlist, position, code, vin_weight, lsb, root):
    """True when the conversion of this input gives the code or higher."""
    convert(folder, header, netlist, [position], vin_weight, lsb, root)
    log = (Path(folder) / "carry.log").read_text()
    values = conversion.read_settings(log, SETTINGS)
    settings = {"vdd": values["setting_vdd"], "tick": values["setting_tick"], "bits": BITS}
    data = read_waveforms(Path(folder) / DATA, probes())
    return conversion.codes(data, settings, 2)[1] >= code


def bisect(folder, header, netlist, vcm, estimates, steps=BISECTION_STEPS, jobs=6, root=None):
    """{n: (low, high)}: the bracket of each T(n) after the steps, from the residues' estimates.

    Every chain takes one step a round, each run in its own folder, at most
    jobs runs at once.
    """
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    root = Path(root or Path.cwd())
    _, vin_weight, lsb = weights(folder, header, netlist, vcm)
    brackets = {code: [estimate - BRACKET, estimate + BRACKET] for code, estimate in estimates.items()}

    def run(code, label, position):
        return above(folder / f"t{code}_{label}", header, netlist, position, code, vin_weight, lsb, root)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        unheld = set(brackets)
        for widening in range(WIDENINGS + 1):
            ends = {code: (pool.submit(run, code, f"low{widening}", brackets[code][0]),
                           pool.submit(run, code, f"high{widening}", brackets[code][1])) for code in sorted(unheld)}
            for code, (low, high) in ends.items():
                below, over = not low.result(), high.result()
                if not below:
                    brackets[code][0] -= BRACKET
                if not over:
                    brackets[code][1] += BRACKET
                if below and over:
                    unheld.discard(code)
            if not unheld:
                break
        if unheld:
            raise BenchError(f"no bracket holds T({min(unheld)}) after {WIDENINGS} widenings")
        for step in range(steps):
            middles = {code: sum(bracket) / 2 for code, bracket in brackets.items()}
            results = {code: pool.submit(run, code, f"step{step}", middle) for code, middle in middles.items()}
            for code, result in results.items():
                brackets[code][1 if result.result() else 0] = middles[code]
    return {code: tuple(bracket) for code, bracket in brackets.items()}


def compare(found, brackets, carries=CARRIES):
    """Each carry's DNL by both methods, and the largest difference of the two, in LSB.

    The comparator's trip and the reset's residue differ between the bench's
    conversions and the bisection's, which follow other conversions, so the
    transitions of one pair move together by some tenths of an LSB; the
    methods are compared on the DNL, their difference.
    """
    rows, largest = [], 0.0
    for code in carries:
        lower, upper = found["transitions"][code]
        bisected = [sum(brackets[n]) / 2 for n in (code, code + 1)]
        row = {"code": code, "residues": found["dnl"][code], "bisection": bisected[1] - bisected[0] - 1,
               "shifts": [bisected[0] - lower, bisected[1] - upper]}
        row["difference"] = row["bisection"] - row["residues"]
        largest = max(largest, abs(row["difference"]))
        rows.append(row)
    return rows, largest


def render_record(rows, largest, brackets, run, corner):
    lines = [f"# generated by {GENERATOR} bisect from one run of it, the second method of the carry bench", "",
             f'run = "{run}"', f'corner = "{corner}"', f"steps = {BISECTION_STEPS}",
             f"largest_difference_lsb = {largest:.4f}", f"agrees = {str(largest <= SETTLING_LIMIT).lower()}"]
    for row in rows:
        lines += ["", f"[dnl_{row['code']}]", f"residues = {row['residues']:.4f}",
                  f"bisection = {row['bisection']:.4f}", f"difference = {row['difference']:.4f}",
                  f"shift_low_lsb = {row['shifts'][0]:.4f}", f"shift_high_lsb = {row['shifts'][1]:.4f}"]
    lines += ["", "[brackets]"]
    lines += [f"t{code} = [{low:.5f}, {high:.5f}]" for code, (low, high) in sorted(brackets.items())]
    return "\n".join(lines) + "\n"


def second_method(arguments):
    folder = Path(arguments.folder)
    header, netlist = (str(Path(path).resolve()) for path in (arguments.header, arguments.netlist))
    vcm = sizes.load(arguments.sizes)["assumptions"]["vcm"]
    found, text = measure(folder / "residues", header, netlist, vcm)
    sys.stdout.write(text)
    estimates = {}
    for code in CARRIES:
        estimates[code], estimates[code + 1] = found["transitions"][code]
    brackets = bisect(folder, header, netlist, vcm, estimates, jobs=arguments.jobs)
    rows, largest = compare(found, brackets)
    for row in rows:
        low, high = row["shifts"]
        print(f"dnl at {row['code']}: residues {row['residues']:+.4f}, bisection {row['bisection']:+.4f} LSB, "
              f"{row['difference']:+.4f} apart; the bisected transitions lie {low:+.4f} and {high:+.4f} LSB "
              "from the residues'")
    print(f"largest_difference_lsb = {largest:.4f}")
    if arguments.record:
        Path(arguments.record).write_text(render_record(rows, largest, brackets, arguments.run, arguments.corner))
    return 0


def long_form(arguments):
    folder = Path(arguments.folder)
    header, netlist = (str(Path(path).resolve()) for path in (arguments.header, arguments.netlist))
    vcm = sizes.load(arguments.sizes)["assumptions"]["vcm"]
    _, text = measure(folder, header, netlist, vcm, LONG_PLACES, LONG_CARRIES)
    sys.stdout.write(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="run once by signoff for each corner")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    commands = parser.add_subparsers(dest="command")
    render_command = commands.add_parser("deck", help="render the bench deck from the sizes")
    render_command.add_argument("--deck", default=str(DECK))
    for name, text in (("bisect", "the second method: whole-conversion bisection of the six transitions"),
                       ("long", "the long form: all four major carries")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--header", required=True, help="models, corner and parameters, as signoff writes them")
        command.add_argument("--netlist", required=True)
        command.add_argument("--folder", required=True)
        if name == "bisect":
            command.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
            command.add_argument("--record", help="write the comparison to this file")
            command.add_argument("--run", default="", help="the command that made the record, for its first lines")
            command.add_argument("--corner", default="", help="the corner of the header, for the record")
    arguments = parser.parse_args(argv)
    if arguments.command == "deck":
        Path(arguments.deck).write_text(deck(sizes.load(arguments.sizes)))
        return 0
    if arguments.command in ("bisect", "long"):
        try:
            return (second_method if arguments.command == "bisect" else long_form)(arguments)
        except (BenchError, ngspice.SimulationError, sizes.SizesError) as error:
            print(f"carry: {error}", file=sys.stderr)
            return 1
    started = time.process_time()
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        number("SIGNOFF_VDD")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        vcm = sizes.load(arguments.sizes)["assumptions"]["vcm"]
        _, text = measure(folder, header, netlist, vcm)
    except (BenchError, ngspice.SimulationError, sizes.SizesError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"step ngspice: {child.ru_utime + child.ru_stime:.2f} s of CPU with the library loads")
    print(f"step post: {time.process_time() - started:.2f} s of CPU in Python")
    print(f"step total: {own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime:.2f} s of CPU, "
          "Python and ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
