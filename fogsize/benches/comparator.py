import argparse
import sys
from pathlib import Path

import numpy as np

from fogsize import equations, ngspice, render, sizes
from fogsize.benches import netlists
from fogsize.benches.common import BenchError, environment, load_table, number, print_steps

GENERATOR = "python3 -m fogsize.benches.comparator"
SIMULATION = {"reltol": "1e-5", "trtol": "1", "tstep": "5n"}

# TIMING
# Compare is high for 1 us and low for 480 ns, as in a 10-bit conversion
# at 50 kS/s, and its edges take 1 ns.
FIRST_RISE = 50e-9
EDGE = 1e-9
COMPARE = 1000e-9
PRECHARGE = 480e-9
READ_BEFORE_FALL = 1e-9
MARGIN_AFTER_EDGE = 2e-9  # M5 has let go of the R1 node

# SEARCHES
SPAN = 30e-3  # V either side of vcm
TRIP_STEPS = 15
BRACKET = 300e-6  # V either side of the first trip point
BRACKET_STEPS = 10
PRESET = 40e-3  # V past the trip point for the compare that presets the flip-flop
GAIN_STEP = 1e-3
LARGE = 10e-3
GROWTH = 1.2  # of the delay at a large difference
RESOLUTION_LOW = 0.3e-6
RESOLUTION_HIGH = 1e-3
RESOLUTION_STEPS = 11

# SECOND METHOD
LEAD_SPAN = 2e-9
LEAD_STEPS = 16
BASE_DELAY = 50e-9
FLOP_GAP = 20e-9  # after the recorded window, before the second clock edge
PWL_TOLERANCE = 1e-3  # V, when the recorded edges are thinned
PRESET_LEAD = 20e-9  # lead of the data in the first cycle that presets a falling decision, past the largest lag
# The decision rises when the data leads the clock from a low preset, and
# falls when it lags from a high one.
FLOP_DIRECTIONS = {
    "up": {"sign": "-", "test": ">", "edge": "rise", "preset_words": "low"},
    "down": {"sign": "+", "test": "<", "edge": "fall", "preset_words": "the recorded edge ahead of the clock"},
}


def seconds(value):
    return f"{value * 1e9:.4f}n"


def timing():
    first_fall = FIRST_RISE + EDGE + COMPARE
    second_rise = first_fall + EDGE + PRECHARGE
    second_fall = second_rise + EDGE + COMPARE
    points = {
        "first_rise": FIRST_RISE,
        "first_rise_end": FIRST_RISE + EDGE,
        "first_fall": first_fall,
        "first_fall_end": first_fall + EDGE,
        "single_read": first_fall - READ_BEFORE_FALL,
        "single_stop": first_fall,
        "input_switch": first_fall + EDGE + PRECHARGE / 2,
        "input_switch_end": first_fall + 2 * EDGE + PRECHARGE / 2,
        "second_rise": second_rise,
        "second_rise_end": second_rise + EDGE,
        "second_fall": second_fall,
        "second_fall_end": second_fall + EDGE,
        "paired_read": second_fall - READ_BEFORE_FALL,
        "paired_stop": second_fall,
        "margin_from": second_rise + EDGE + MARGIN_AFTER_EDGE,
    }
    return points


# The decision rises from a low preset above the trip point and falls from a
# high preset below it.
SIDES = (
    {"name": "up", "word": "decision rising", "preset_word": "a low preset", "preset_sign": "-",
     "gain_sign": "+", "edge": "rise", "test": ">", "settled": "settled_high"},
    {"name": "down", "word": "decision falling", "preset_word": "a high preset", "preset_sign": "+",
     "gain_sign": "-", "edge": "fall", "test": "<", "settled": "settled_low"},
)
M4 = "xm4"


# DECK

COUNTS = {"trip_steps": TRIP_STEPS, "bracket_steps": BRACKET_STEPS, "resolution_steps": RESOLUTION_STEPS}


def deck(header, netlist, vcm, corner, names, counts=None):
    counts = {**COUNTS, **(counts or {})}
    points = timing()
    m4 = {side: names.device(side, M4) for side in ("xsignal", "xreference")}
    small = {name: m4["xreference"].vector(name) for name in ("gm", "gmbs", "id")}
    saves = [m4[side].vector(name) for side in ("xsignal", "xreference") for name in ("vds", "vdsat")]
    margin = {name: f"{m4[side].vds()} - {m4[side].vector('vdsat')}" for name, side in
              (("signal", "xsignal"), ("reference", "xreference"))}
    return render.environment().get_template("comparator_bench.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, corner=corner,
        sides=SIDES, m4_saves=" ".join(saves + list(small.values())), m4_margin=margin, m4_small=small,
        reference_source=names.net("xreference", "source"),
        span=SPAN, bracket=BRACKET,
        preset=PRESET, gain_step=GAIN_STEP, gain_step_words=f"{GAIN_STEP * 1e3:g} mV", large=LARGE,
        growth=GROWTH, resolution_low=RESOLUTION_LOW, resolution_high=RESOLUTION_HIGH,
        edges_file=EDGES, kept=KEPT, **counts,
        **SIMULATION, **{name: seconds(value) for name, value in points.items()})


EDGES = "edges.data"
KEPT = ("lo", "hi", "mid", "step", "level", "preset", "resolved", "limit", "trip", "trip_low", "trip_high", "trip_mid",
        *[f"{name}_{side}" for side in ("up", "down") for name in ("trip", "delay_large", "resolution")])
FLOP_KEPT = ("lo", "hi", "mid", "step", "delay", "resolved", "limit", "lead_trip", "flop_delay_large", "flop_window")


def expected(corner):
    if not corner:
        return ["trip", "trip_low", "trip_high"]
    names = ["trip", "trip_low", "trip_high", "vr1", "slope", "dvout", "m4_margin_signal", "m4_margin_reference", "m4_gm", "m4_gmbs",
             "m4_id", "ramp"]
    for side in ("up", "down"):
        names += [f"bracket_lo_{side}", f"bracket_hi_{side}", f"trip_{side}", f"gain_q_{side}",
                  f"gain_tp_{side}", f"gain_tn_{side}", f"large_q_{side}", f"delay_large_{side}",
                  f"resolution_{side}", f"decision_q_{side}", f"decision_{side}"]
    return names


# FIGURES

def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")


def offset(values):
    """The trip point's distance from vcm in mV, once its search has seen both decisions."""
    require(values, ("trip", "trip_low", "trip_high"))
    if values["trip_high"] >= SPAN or values["trip_low"] <= -SPAN:
        raise BenchError(f"every decision of the trip point's search was the same, so the trip point lies "
                         f"more than {SPAN * 1e3:g} mV from vcm")
    return values["trip"] * 1e3


def high(value, drive):
    return value > drive / 2


def time_gain(values, drive):
    """dt/dV_in in s/V from the crossing times at the trip point plus and minus the gain step."""
    require(values, ("gain_q_up", "gain_q_down", "gain_tp_up", "gain_tn_up", "gain_tp_down", "gain_tn_down"))
    lead_up = values["gain_tn_up"] - values["gain_tp_up"]
    lead_down = values["gain_tn_down"] - values["gain_tp_down"]
    if not high(values["gain_q_up"], drive) or high(values["gain_q_down"], drive):
        raise BenchError("the decision is low above the trip point or high below it, so the sense or the "
                         "roles of clock and data are swapped")
    if not lead_up > 0 > lead_down:
        raise BenchError(f"the vout side's cmp_out leads by {lead_up * 1e9:.3f} ns above the trip point and "
                         f"{lead_down * 1e9:.3f} ns below it, so the sides are swapped")
    return (lead_up - lead_down) / (2 * GAIN_STEP)


def searched(values, drive):
    """Checks of every search the deck made: brackets, presets and decisions."""
    for side in ("up", "down"):
        low_end, high_end = values[f"bracket_lo_{side}"], values[f"bracket_hi_{side}"]
        if high(low_end, drive) or not high(high_end, drive):
            raise BenchError(f"the trip point with {side} decisions lies outside {BRACKET * 1e6:g} uV of the "
                             "first one, so its search never saw both decisions")
        wanted = side == "up"
        for name in (f"large_q_{side}", f"decision_q_{side}"):
            if high(values[name], drive) != wanted:
                raise BenchError(f"{name} = {values[name]:.3f} V, the wrong decision")
        if values[f"delay_large_{side}"] <= 0:
            raise BenchError(f"delay_large_{side} is not positive, so the decision came before its clock")
        if values[f"resolution_{side}"] >= RESOLUTION_HIGH:
            raise BenchError(f"no input within {RESOLUTION_HIGH * 1e3:g} mV of the trip point was decided "
                             f"within {GROWTH:g} times the delay, so the resolution search is undecided")


def degenerated_gain(values):
    """dt/dV_in of the reference side from M4's own gm and gmbs beside R1, at mid-ramp.

    The ramp time goes as 1/I, and dI/dV_in = gm / (1 + (gm + gmbs) R1) with R1 = V_R1 / I.
    Equation (6) takes dI/dV_in as 1/R1, the limit of a large gm.
    """
    current = values["m4_id"]
    r1 = values["vr1"] / current
    slope = values["m4_gm"] / (1 + (values["m4_gm"] + values["m4_gmbs"]) * r1)
    return values["ramp"] * slope / current


def measure(values, drive):
    require(values, expected(True))
    gain = time_gain(values, drive)
    searched(values, drive)
    worst = max(("up", "down"), key=lambda side: values[f"resolution_{side}"])
    slowest = max(("up", "down"), key=lambda side: values[f"decision_{side}"])
    if values["slope"] <= 0 or values["dvout"] <= 0 or values["vr1"] <= 0:
        raise BenchError("the reference side's ramp, its drop or V_R1 is not positive")
    r1_c1 = values["vr1"] / values["slope"]
    if min(values["m4_gm"], values["m4_id"], values["ramp"]) <= 0:
        raise BenchError("M4's gm or current, or the ramp time, is not positive")
    window = values["resolution_up"] * gain
    window_down = values["resolution_down"] * gain
    margin_side = min(("signal", "reference"), key=lambda side: values[f"m4_margin_{side}"])
    return {
        "offset_mv": offset(values),
        "trip_up_uv": values["trip_up"] * 1e6,
        "trip_down_uv": values["trip_down"] * 1e6,
        "time_gain_ns_per_mv": gain * 1e-3 * 1e9,
        "resolution_uv": values[f"resolution_{worst}"] * 1e6,
        "resolution_side": worst,
        "resolution_up_uv": values["resolution_up"] * 1e6,
        "resolution_down_uv": values["resolution_down"] * 1e6,
        "delay_large_ps": values[f"delay_large_{worst}"] * 1e12,
        "decision_ns": values[f"decision_{slowest}"] * 1e9,
        "decision_side": slowest,
        "m4_margin_mv": values[f"m4_margin_{margin_side}"] * 1e3,
        "m4_margin_side": margin_side,
        "vr1_mv": values["vr1"] * 1e3,
        "dvout_mv": values["dvout"] * 1e3,
        "r1_c1_ns": r1_c1 * 1e9,
        "window_ps": window * 1e12,
        "window_down_ps": window_down * 1e12,
        "resolution_equation_uv": equations.resolution(window, r1_c1, values["vr1"], values["dvout"]) * 1e6,
        "time_gain_equation_ns_per_mv": r1_c1 * values["dvout"] / values["vr1"] ** 2 * 1e-3 * 1e9,
        "time_gain_model_ns_per_mv": degenerated_gain(values) * 1e-3 * 1e9,
        "gain": gain,
    }


# SECOND METHOD

def read_edges(path, start, stop):
    """Time, data and clock of the recorded edges inside [start, stop]."""
    table = load_table(path)
    if table.shape[1] != 4 or len(table) < 10:
        raise BenchError(f"{path}: expected four columns (time and edge_p, time and edge_n), got {table.shape}")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise BenchError(f"{path}: the two edges do not share their time points")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise BenchError(f"{path}: the time points do not rise")
    inside = (table[:, 0] >= start) & (table[:, 0] <= stop)
    if inside.sum() < 10:
        raise BenchError(f"{path}: fewer than 10 points between {start * 1e9:g} and {stop * 1e9:g} ns")
    return table[inside, 0] - start, table[inside, 1], table[inside, 3]


def crossing(times, wave, level):
    above = np.nonzero(wave > level)[0]
    if not len(above) or above[0] == 0:
        raise BenchError(f"a recorded edge never rises through {level:.3f} V")
    k = above[0]
    return times[k - 1] + (level - wave[k - 1]) * (times[k] - times[k - 1]) / (wave[k] - wave[k - 1])


def simplified(times, wave, tolerance=PWL_TOLERANCE):
    """The points of a recorded wave that a straight line cannot replace within the tolerance."""
    kept = [0]
    start = 0
    for end in range(2, len(times)):
        span = slice(start + 1, end)
        line = wave[start] + (wave[end] - wave[start]) * (times[span] - times[start]) / (times[end] - times[start])
        if np.any(np.abs(wave[span] - line) > tolerance):
            start = end - 1
            kept.append(start)
    kept.append(len(times) - 1)
    return times[kept], wave[kept]


def pwl(times, values):
    return [f"{seconds(t)} {v:.6f}" for t, v in zip(times, values)]


def flop_deck(header, netlist, edges, drive, gain, direction="up"):
    """tdc_flop alone, twice clocked by the recorded clock edge; the second data edge is moved by td.

    For a falling decision the clock comes BASE_DELAY + the preset lead late,
    so that the first data copy, placed at zero, leads the first clock edge by
    the preset lead once td has delayed it by about BASE_DELAY. td also delays
    that copy by the lag of the case, at most the large one, so the preset lead
    is PRESET_LEAD past it.
    """
    times, data, clock = edges
    cycle = times[-1] + FLOP_GAP
    natural_lead = crossing(times, clock, drive / 2) - crossing(times, data, drive / 2)
    clock_times, clock = simplified(times, clock)
    data_times, data = simplified(times, data)
    late = 0.0 if direction == "up" else BASE_DELAY + PRESET_LEAD + gain * LARGE
    clock_points = pwl(clock_times + late, clock) + pwl(clock_times + cycle + late, clock)
    first = pwl([0.0], [0.0]) if direction == "up" else pwl(data_times, data)
    data_points = first + pwl(data_times + cycle + late - BASE_DELAY, data)
    stop = 2 * cycle + late
    return render.environment().get_template("comparator_flop.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, clock=clock_points, data=data_points,
        second=seconds(cycle + late), **FLOP_DIRECTIONS[direction],
        base_delay=seconds(BASE_DELAY), natural_lead=seconds(natural_lead), lead_span=seconds(LEAD_SPAN),
        trip_steps=LEAD_STEPS, large_lead=seconds(gain * LARGE), growth=GROWTH,
        window_low=seconds(gain * RESOLUTION_LOW), window_high=seconds(gain * RESOLUTION_HIGH),
        window_steps=RESOLUTION_STEPS, kept=FLOP_KEPT, cycle=seconds(cycle), stop=seconds(stop),
        read=seconds(stop - READ_BEFORE_FALL), **SIMULATION)


def flop_figures(values, figures, drive, direction="up"):
    """The window of the flip-flop alone, over the time gain, in one direction; falling figures end in _down."""
    require(values, ("lead_trip", "flop_large_q", "flop_delay_large", "flop_window"))
    if high(values["flop_large_q"], drive) != (direction == "up"):
        raise BenchError(f"the flip-flop alone did not take a data edge that {'leads' if direction == 'up' else 'lags'} "
                         "its clock by the large lead")
    if values["flop_window"] >= figures["gain"] * RESOLUTION_HIGH * (1 - 1e-9):
        raise BenchError("the flip-flop alone never decided within the growth, so its window search is undecided")
    window = values["flop_window"]
    tail = "" if direction == "up" else "_down"
    found = {
        f"flop_window{tail}_ps": window * 1e12,
        f"flop_lead_trip{tail}_ps": values["lead_trip"] * 1e12,
        f"flop_delay_large{tail}_ps": values["flop_delay_large"] * 1e12,
        f"resolution_flop{tail}_uv": window / figures["gain"] * 1e6,
    }
    if direction == "up":
        found["resolution_flop_equation_uv"] = equations.resolution(
            window, figures["r1_c1_ns"] * 1e-9, figures["vr1_mv"] * 1e-3, figures["dvout_mv"] * 1e-3) * 1e6
    return found


# REPORT

def report(figures):
    if set(figures) == {"offset_mv"}:
        return f"offset_mv = {figures['offset_mv']:.5f}\n"
    lines = [
        f"trip point {figures['offset_mv'] * 1e3:+.1f} uV from vcm with one compare, "
        f"{figures['trip_up_uv']:+.1f} uV rising from a low preset, {figures['trip_down_uv']:+.1f} uV falling "
        "from a high one",
        f"V_R1 {figures['vr1_mv']:.1f} mV, C1 drop at the trip of M6 {figures['dvout_mv']:.1f} mV, "
        f"R1 C1 from the ramp {figures['r1_c1_ns']:.1f} ns",
        f"resolution {figures['resolution_up_uv']:.2f} uV rising, {figures['resolution_down_uv']:.2f} uV falling; "
        f"window {figures['window_ps']:.2f} ps in place",
        f"flip-flop alone on the recorded edges: window {figures['flop_window_ps']:.2f} ps, "
        f"{figures['resolution_flop_uv']:.2f} uV rising; {figures['flop_window_down_ps']:.2f} ps, "
        f"{figures['resolution_flop_down_uv']:.2f} uV falling against {figures['window_down_ps']:.2f} ps in place",
        f"equation (6): {figures['resolution_equation_uv']:.2f} uV on the window in place, "
        f"{figures['resolution_flop_equation_uv']:.2f} uV on the flip-flop's",
        f"M4 margin from saturation, least on the {figures['m4_margin_side']} side",
        f"offset_mv = {figures['offset_mv']:.5f}",
        f"time_gain_ns_per_mv = {figures['time_gain_ns_per_mv']:.5f}",
        f"time_gain_equation_ns_per_mv = {figures['time_gain_equation_ns_per_mv']:.5f}",
        f"time_gain_model_ns_per_mv = {figures['time_gain_model_ns_per_mv']:.5f}",
        f"resolution_uv = {figures['resolution_uv']:.3f}",
        f"delay_large_ps = {figures['delay_large_ps']:.2f}",
        f"decision_ns = {figures['decision_ns']:.3f}",
        f"m4_margin_mv = {figures['m4_margin_mv']:.2f}",
        f"vr1_mv = {figures['vr1_mv']:.2f}",
        f"dvout_mv = {figures['dvout_mv']:.2f}",
        f"r1_c1_ns = {figures['r1_c1_ns']:.2f}",
        f"window_ps = {figures['window_ps']:.3f}",
        f"resolution_equation_uv = {figures['resolution_equation_uv']:.3f}",
        f"flop_window_ps = {figures['flop_window_ps']:.3f}",
        f"resolution_flop_uv = {figures['resolution_flop_uv']:.3f}",
        f"resolution_flop_equation_uv = {figures['resolution_flop_equation_uv']:.3f}",
        f"window_down_ps = {figures['window_down_ps']:.3f}",
        f"flop_window_down_ps = {figures['flop_window_down_ps']:.3f}",
        f"resolution_flop_down_uv = {figures['resolution_flop_down_uv']:.3f}",
    ]
    return "\n".join(lines) + "\n"


# COMMAND


def run(header, netlist, folder, vcm, drive, corner, names, counts=None):
    """Figures of one run, and the CPU seconds of each ngspice step."""
    folder = Path(folder)
    values = ngspice.run(deck(header, netlist, vcm, corner, names, counts), folder, expect=expected(corner),
                         name="comparator")
    steps = {"in place": ngspice.analysis_time((folder / "comparator.log").read_text())}
    if not corner:
        return {"offset_mv": offset(values)}, steps
    figures = measure(values, drive)
    points = timing()
    edges = read_edges(folder / EDGES, points["second_rise"], points["second_fall_end"])
    # signoff's netlist holds only the cells that the bench names, so an
    # extraction comes without tdc_flop. The flip-flop alone is then cut out of
    # that same extraction, with the wiring that it has in place; a layout of
    # tdc_flop by itself would lack the comparator's wiring around it.
    flop_netlist = names.flop_netlist(folder)
    for direction, name in (("up", "flop"), ("down", "flop_down")):
        flop = ngspice.run(flop_deck(header, flop_netlist, edges, drive, figures["gain"], direction), folder,
                           expect=("lead_trip", "flop_large_q", "flop_delay_large", "flop_window"), name=name)
        steps[f"flip-flop alone, {direction}"] = ngspice.analysis_time((folder / f"{name}.log").read_text())
        figures.update(flop_figures(flop, figures, drive, direction))
    return figures, steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="run once by signoff for each corner and sample")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    arguments = parser.parse_args(argv)
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        drive = number("SIGNOFF_VDD")
        # signoff leaves the seed empty at a corner and sets it for a mismatch sample
        corner = environment("SIGNOFF_SEED", allow_empty=True) == ""
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        design = sizes.load(arguments.sizes)
        names = netlists.names(netlist, netlists.schematic(design))
        figures, steps = run(header, netlist, folder, design["assumptions"]["vcm"], drive, corner, names)
    except (BenchError, ngspice.SimulationError, sizes.SizesError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    print_steps(steps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
