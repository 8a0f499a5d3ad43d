import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from fogsize import behavioural, ngspice, render, sequencer, sizes
from fogsize.cells import BIT_PORTS, BOTTOMS
from fogsize.benches.common import BenchError, crossings, read_waveforms, run_post, sample

GENERATOR = "python3 -m fogsize.benches.conversion"
INPUT_CODES = (24, 520, 1000)  # near each end and at mid-scale, each 8 codes into a 6-bit code
MODES = (10, 6)
DATA = "conversion.data"
LOG = "run.log"
SETTINGS = ("setting_vdd", "setting_vcm", "setting_bits", "setting_tick", "setting_input_range")
RAIL_NETS = ("vx", "vout", *BOTTOMS, "term_msb", "term_lsb")
INNER_NETS = ("hold", "xcomparator.edge_p", "xcomparator.edge_n")  # reference input, flip-flop data and clock
LOGIC = ("reset", "compare", "end_conv", *BIT_PORTS)
BUSES = (("bits", "n", 4), ("compare_ticks", "c", 4))  # parameter, node stem, width
RESET_TICKS = 2
GUARD_LEAD = 0.5e-9  # as in the deck
PULSE_WIDTH = 1e-9
KICK_DELAY = 20e-9  # after the compare edge, once M4's channel has formed
EDGE_GUARD = 1e-9  # before a control edge
CODES = 1024  # of the input range, for input-referred figures

NUMBER_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# DECK

def inputs(design, codes=INPUT_CODES):
    """Each input with its fraction of the range and its ideal code in every mode."""
    bit_weights, vin_weight = behavioural.nominal_weights(design)
    levels = behavioural.levels(bit_weights)
    found = []
    for code in codes:
        fraction = round((levels[code] + levels[code + 1]) / 2 / vin_weight, 6)
        ideal = {bits: behavioural.convert(fraction * vin_weight, bit_weights, bits) for bits in MODES}
        found.append({"code": code, "fraction": fraction, "ideal": ideal})
    return found


def sequencer_context(design):
    """What the shared macros of the sequencer need, for every deck that converts."""
    return {
        "vcm": design["assumptions"]["vcm"],
        "ticks": sequencer.TICKS,
        "bits": BIT_PORTS,
        "code_nets": [name.replace("bit", "code") + "_d" for name in BIT_PORTS],
        "buses": BUSES,
        "inputs_analog": [f"{name}{k}" for _, name, width in BUSES for k in range(width - 1, -1, -1)],
        "inputs_logic": [f"{name}{k}_d" for _, name, width in BUSES for k in range(width - 1, -1, -1)],
    }


def deck(design):
    probes = [f"v({net})" for net in LOGIC] + [f"v(xdut.{net})" for net in (*RAIL_NETS, *INNER_NETS)]
    return render.environment().get_template("conversion.sp.j2").render(
        generator=GENERATOR,
        inputs=inputs(design),
        settings=SETTINGS,
        probes=probes,
        **sequencer_context(design),
    )


def clock_events(tick, stop):
    """Lines of the d_source file: the master clock, its reset and the decision strobe.

    The clock rises on every whole tick and falls a pulse width later. The
    strobe rises half a guard lead before each rising edge, so the decision
    that the sequencer reads on that edge was taken just before it.
    """
    if not (math.isfinite(tick) and math.isfinite(stop)) or tick <= 10 * PULSE_WIDTH or stop <= 0:
        raise BenchError(f"no master clock for a tick of {tick} s up to {stop} s")
    lines = ["0.0 0s 1s 0s"]
    for edge in range(1, math.ceil(stop / tick) + 2):
        at = edge * tick
        held = "1s" if edge <= RESET_TICKS else "0s"
        after = "1s" if edge < RESET_TICKS else "0s"
        lines.append(f"{at - GUARD_LEAD / 2:.12e} 0s {held} 1s")
        lines.append(f"{at:.12e} 1s {held} 1s")
        lines.append(f"{at + PULSE_WIDTH:.12e} 0s {after} 0s")
    return "\n".join(lines) + "\n"


# READING

def read_settings(text, names):
    """The numbers that a run's log prints as `name = value`; every name asked for must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = NUMBER_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            values[name] = float(number)
        except ValueError:
            raise BenchError(f"{name} is not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the run's log lacks {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    if values.get("setting_input_range", 1) <= 0:
        raise BenchError(f"setting_input_range = {values['setting_input_range']} is not a range")
    bits = values.get("setting_bits", 10)
    if bits != int(bits) or not 1 <= bits <= 10:
        raise BenchError(f"setting_bits = {bits} is not a mode of the converter")
    return values


def numbered(values, stem):
    """The values of stem_0, stem_1 and so on as whole numbers, in order, or None where none is there or one is missing."""
    found = {}
    for name, value in values.items():
        match = re.fullmatch(rf"{stem}_(\d+)", name)
        if match:
            found[int(match.group(1))] = int(value)
    if not found or sorted(found) != list(range(len(found))):
        return None
    return [found[k] for k in sorted(found)]


def read_log(text):
    values = read_settings(text, SETTINGS)
    bits = int(values["setting_bits"])
    ideal = numbered(values, f"setting_ideal_{bits}")
    if ideal is None:
        raise BenchError(f"the run's log lacks the ideal codes of the {bits}-bit mode")
    return {
        "vdd": values["setting_vdd"],
        "vcm": values["setting_vcm"],
        "bits": bits,
        "tick": values["setting_tick"],
        "input_range": values["setting_input_range"],
        "ideal": ideal,
        "analysis_s": ngspice.analysis_time(text),
    }


def read_data(path):
    wanted = [f"v({net})" for net in LOGIC] + [f"v(xdut.{net})" for net in (*RAIL_NETS, *INNER_NETS)]
    return read_waveforms(path, wanted)


# MEASURES

def codes(data, settings, count=None):
    """The code of each conversion, read half way through its end phase; count defaults to one an ideal code."""
    half = settings["vdd"] / 2
    count = len(settings["ideal"]) if count is None else count
    ends = crossings(data["time"], data["v(end_conv)"], half, True)
    if len(ends) != count:
        raise BenchError(f"{len(ends)} conversions ended, expected {count}")
    found = []
    for end in ends:
        at = end + sequencer.TICKS / 2 * settings["tick"]
        word = 0
        for name in BIT_PORTS:
            word = word << 1 | (sample(data["time"], data[f"v({name})"], at) > half)
        found.append(word >> (10 - settings["bits"]))
    return found


def compare_windows(data, settings):
    half = settings["vdd"] / 2
    rises = crossings(data["time"], data["v(compare)"], half, True)
    falls = crossings(data["time"], data["v(compare)"], half, False)
    expected = len(settings["ideal"]) * settings["bits"]
    if len(rises) != expected or len(falls) != expected:
        raise BenchError(f"compare rose {len(rises)} and fell {len(falls)} times, expected {expected}")
    widths = falls - rises
    if np.any(widths <= 0):
        raise BenchError("compare fell before it rose")
    return widths


def headroom(data, settings):
    """Least distance of every rail net from either rail, from the end of the first sampling phase.

    The first sampling phase pulls the top plates from the arbitrary levels
    of the initial operating point and is left out. Every later one starts
    from a conversion and counts.
    """
    releases = crossings(data["time"], data["v(reset)"], settings["vdd"] / 2, False)
    if len(releases) == 0:
        raise BenchError("reset never fell")
    keep = data["time"] >= releases[0]
    least = {}
    for net in RAIL_NETS:
        values = data[f"v(xdut.{net})"][keep]
        least[net] = float(min(values.min(), settings["vdd"] - values.max()))
    return least


def first_edge(data, settings, rise):
    """The decision instant of the trial whose compare rose at rise: the earlier side's edge.

    The reference side clocks the flip-flop. When the vout side fires first,
    the data is in, and its own kick from stopping its discharge moves
    nothing that decides.
    """
    half = settings["vdd"] / 2
    falls = crossings(data["time"], data["v(compare)"], half, False)
    end = falls[falls > rise][0] if np.any(falls > rise) else np.inf
    edges = {}
    for side in ("edge_p", "edge_n"):
        found = crossings(data["time"], data[f"v(xdut.xcomparator.{side})"], half, True)
        found = found[(found > rise + EDGE_GUARD) & (found < end)]
        if len(found):
            edges[side] = found[0]
    if "edge_n" not in edges:
        raise BenchError(f"the reference side never clocked the flip-flop in the compare window at {rise * 1e9:.0f} ns")
    return min(edges.values())


def trip_gap(gaps, after):
    """The gap before the edge at which the difference after it is zero, between two trials."""
    (g1, a1), (g2, a2) = zip(gaps, after)
    if a1 == a2:
        raise BenchError("the difference after the compare edge does not follow the gap before it")
    return g1 - a1 * (g2 - g1) / (a2 - a1)


def offsets(data, settings):
    """Injection at the top-plate release and the steps at the compare edge.

    The comparator sees vout against hold, so each step is read on both and
    on their difference, as is the largest difference left just before any
    top-plate release. The steps at the compare edge are read at the trial whose vout lies
    closest to hold. There the difference still moves by a few percent of
    its own gap, from M4's gate capacitance on each side, which scales the
    residue and moves no decision. The kick error is therefore the gap
    between vout and hold before the edge at which their difference after it
    is zero, found between the nearest trials on either side of hold, both
    KICK_DELAY after the edge and just before the first side fires, the
    worse of the two, and referred to the input. The MSB trial's step of
    vout, 512 LSB of the nominal array, gives the LSB as vout sees it.
    """
    half = settings["vdd"] / 2
    time_axis, vout, hold = data["time"], data["v(xdut.vout)"], data["v(xdut.hold)"]
    difference = vout - hold
    release = crossings(time_axis, data["v(reset)"], half, False)
    msb = crossings(time_axis, data["v(bit9)"], half, True)
    rises = crossings(time_axis, data["v(compare)"], half, True)
    if len(release) == 0 or len(msb) == 0 or len(rises) == 0:
        raise BenchError("reset, bit9 or compare never switched")

    def step(values, before, after):
        return sample(time_axis, values, after) - sample(time_axis, values, before)

    early, late = release[0] - settings["tick"] / 4, release[0] + settings["tick"] / 2
    residue = max((sample(time_axis, difference, at - settings["tick"] / 4) for at in release), key=abs)
    lsb = step(vout, msb[0] - EDGE_GUARD, rises[0] - EDGE_GUARD) / 512
    if lsb <= 0:
        raise BenchError("vout did not rise at the MSB trial")

    gaps = np.array([sample(time_axis, difference, rise - EDGE_GUARD) for rise in rises])
    nearest = int(np.argmin(np.abs(gaps)))
    above, below = np.flatnonzero(gaps > 0), np.flatnonzero(gaps < 0)
    if len(above) == 0 or len(below) == 0:
        raise BenchError("no trial has vout on each side of hold, so the kick error has no trip point")
    pair = (int(above[np.argmin(gaps[above])]), int(below[np.argmax(gaps[below])]))

    def instants(trial):
        return {"delay": rises[trial] + KICK_DELAY, "decision": first_edge(data, settings, rises[trial]) - EDGE_GUARD}

    at = {trial: instants(trial) for trial in {nearest, *pair}}
    trips = {name: trip_gap([gaps[trial] for trial in pair],
                            [sample(time_axis, difference, at[trial][name]) for trial in pair])
             for name in ("delay", "decision")}
    worst = max(trips, key=lambda name: abs(trips[name]))
    to_input = settings["input_range"] / CODES / lsb * 1e6
    before = rises[nearest] - EDGE_GUARD
    return {
        "lsb_mv": lsb * 1e3,
        "injection_mv": step(vout, early, late) * 1e3,
        "injection_hold_mv": step(hold, early, late) * 1e3,
        "injection_difference_mv": step(difference, early, late) * 1e3,
        "reset_difference_mv": residue * 1e3,
        "kick_mv": step(vout, before, at[nearest]["delay"]) * 1e3,
        "kick_hold_mv": step(hold, before, at[nearest]["delay"]) * 1e3,
        "kick_difference_mv": step(difference, before, at[nearest]["delay"]) * 1e3,
        "kick_difference_decision_mv": step(difference, before, at[nearest]["decision"]) * 1e3,
        "kick_error_delay_uv": abs(trips["delay"]) * to_input,
        "kick_error_decision_uv": abs(trips["decision"]) * to_input,
        "kick_error_uv": abs(trips[worst]) * to_input,
        "kick_error_at": worst,
        "kick_trials": (nearest, *pair),
        "kick_gaps_mv": tuple(float(gaps[trial]) * 1e3 for trial in (nearest, *pair)),
        "decision_ns": (at[nearest]["decision"] + EDGE_GUARD - rises[nearest]) * 1e9,
    }


def measure(settings, data):
    found = codes(data, settings)
    errors = [abs(code - ideal) for code, ideal in zip(found, settings["ideal"])]
    worst = int(np.argmax(errors))
    widths = compare_windows(data, settings)
    least = headroom(data, settings)
    closest = min(least, key=least.get)
    return {
        "codes": found,
        "code_error_lsb": errors[worst],
        "worst_input": worst,
        "compare_window_ns": float(widths.min() * 1e9),
        "headroom_mv": least[closest] * 1e3,
        "headroom_net": closest,
        **offsets(data, settings),
    }


def report(settings, figures):
    lines = [f"conversion of {len(settings['ideal'])} inputs in {settings['bits']}-bit mode"]
    for k, (code, ideal) in enumerate(zip(figures["codes"], settings["ideal"])):
        lines.append(f"input {k}: code {code}, ideal {ideal}")
    lines.append(f"worst code error at input {figures['worst_input']}")
    lines.append(f"least headroom on {figures['headroom_net']}")
    lines.append(f"code_error_lsb = {figures['code_error_lsb']}")
    lines.append(f"compare_window_ns = {figures['compare_window_ns']:.2f}")
    lines.append(f"headroom_mv = {figures['headroom_mv']:.2f}")
    nearest, above, below = figures["kick_trials"]
    gap, gap_above, gap_below = figures["kick_gaps_mv"]
    instant = "just before the first side fired" if figures["kick_error_at"] == "decision" else "after the compare edge"
    lines.append(f"kick read at trial {nearest}, {gap:+.3f} mV from hold, first side fired "
                 f"{figures['decision_ns']:.1f} ns after compare rose")
    lines.append(f"trip point between trials {above} ({gap_above:+.3f} mV) and {below} ({gap_below:+.3f} mV), "
                 f"worse {instant}")
    for name in ("lsb_mv", "injection_mv", "injection_hold_mv", "injection_difference_mv", "reset_difference_mv",
                 "kick_mv", "kick_hold_mv",
                 "kick_difference_mv", "kick_difference_decision_mv"):
        lines.append(f"{name} = {figures[name]:.4f}")
    for name in ("kick_error_delay_uv", "kick_error_decision_uv", "kick_error_uv"):
        lines.append(f"{name} = {figures[name]:.2f}")
    return "\n".join(lines) + "\n"


# COMMANDS

def write(arguments):
    Path(arguments.deck).write_text(deck(sizes.load(arguments.sizes)))
    return 0


def clock(arguments):
    try:
        Path(arguments.file).write_text(clock_events(arguments.tick, arguments.stop))
    except BenchError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    return 0


def post(arguments):
    def work(folder, log):
        settings = read_log(log)
        return report(settings, measure(settings, read_data(folder / DATA))), settings["analysis_s"]

    return run_post("conversion", arguments.folder, LOG, work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    render_command = commands.add_parser("deck", help="render the bench deck from the sizes")
    render_command.add_argument("--sizes", default=str(sizes.SIZES))
    render_command.add_argument("--deck", default="benches/conversion.sp")
    render_command.set_defaults(run=write)
    clock_command = commands.add_parser("clock", help="write the master clock's events for d_source")
    clock_command.add_argument("--tick", type=float, required=True, help="master clock period, s")
    clock_command.add_argument("--stop", type=float, required=True, help="end of the run, s")
    clock_command.add_argument("--file", required=True)
    clock_command.set_defaults(run=clock)
    post_command = commands.add_parser("post", help="figures of one run, read from its folder")
    post_command.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    post_command.set_defaults(run=post)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
