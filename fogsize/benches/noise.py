import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

from fogsize import equations, ngspice, render, sizes
from fogsize.benches import netlists
from fogsize.benches.common import BenchError, environment, load_table, number, print_steps

GENERATOR = "python3 -m fogsize.benches.noise"
CHARGE = 1.602176634e-19  # C

# TIMING OF THE LEVELS DECK
RISE = 50e-9
EDGE = 1e-9
COMPARE = 1000e-9
GAIN_STEP = 1e-3
LEVELS = {"reltol": "1e-5", "trtol": "1", "tstep": "1n"}

# FROZEN BIASES
PER_DECADE = 20
RAMP_BAND = (1e3, 1e10)  # Hz, for the ramp's density
PRECHARGE_BAND = (1e5, 1e11)  # Hz, for the noise M1 leaves on C1
M6_POINTS = 8  # frozen points through the crossing, M6's current halving from one to the next back from it

# DECISIONS
# The random source takes a new value in the middle of each precharge and
# holds it through the compare. A source that changed within the ramp would
# reach the C1 node through M4's source capacitance at frequencies where the
# device noise it stands for does not: one held for a twentieth of the ramp
# gave 1.2 to 1.8 times the ramp term at tt, ss_cold and ff_hot.
DECISIONS = 300  # in all, over the parts
PARTS = 3  # ngspice processes, each in its own folder with its own seed
SEED = 1  # of the first part, one more for each next
OFFSET = 1.57  # sigmas of the density's ramp term, where a decision tells most about sigma
COMPARE_STRETCH = 1.1  # compare stays high this many ramps
PRECHARGE = 100e-9
# Against reltol 1e-5 and 5 ns steps, these moved no lead by more than 4.3 ps,
# where the noise spreads the lead by 53 to 102 ps rms on the extraction.
DECISION_RELTOL = "1e-4"
DECISION_MAX_STEP = 20e-9
SOURCE_LAG = 3e-9  # the source changes this long after the input, so their steps do not meet
SIDES = ({"name": "p", "input": "vvinp", "other": "vvinn", "instance": "xsignal"},
         {"name": "n", "input": "vvinn", "other": "vvinp", "instance": "xreference"})

LEVELS_FILE = "levels.data"
EDGES_FILE = "decisions.data"


def seconds(value):
    return f"{value * 1e9:.4f}n"


# LEVELS

def levels_columns(names):
    """Per side: C1 node, cmp_out, edge, M4's source, M6's and M4's drain currents."""
    columns = []
    for side in SIDES:
        columns += [f"v(xdut.{net}_{side['name']})" for net in ("cap", "cmp", "edge")]
        columns += [f"v({names.net(side['instance'], 'source')})"]
        # ngspice gives id in the channel's own direction, whichever terminal the netlist names drain
        columns += [names.device(side["instance"], device).vector("id") for device in ("xm6", "xm4")]
    return columns


def levels_deck(header, netlist, vcm, names):
    columns = levels_columns(names)
    return render.environment().get_template("noise_levels.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, gain_step=GAIN_STEP,
        sides=({"name": "up", "sign": "+"}, {"name": "down", "sign": "-"}),
        rise=seconds(RISE), rise_end=seconds(RISE + EDGE), fall=seconds(RISE + EDGE + COMPARE),
        fall_end=seconds(RISE + 2 * EDGE + COMPARE), stop=seconds(RISE + 2 * EDGE + COMPARE),
        saves=columns, columns=columns, levels_file=LEVELS_FILE, **LEVELS)


def read_table(path, columns):
    """Time and one wave per column from an ngspice wrdata file of these columns."""
    table = load_table(path)
    if table.shape[1] != 2 * columns or len(table) < 10:
        raise BenchError(f"{path}: expected {2 * columns} columns of at least 10 rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    times = table[:, 0]
    if not all(np.array_equal(times, table[:, 2 * k]) for k in range(columns)):
        raise BenchError(f"{path}: the columns do not share their time points")
    # ngspice may write a time point twice at a breakpoint
    if not np.all(np.diff(times) >= 0) or times[-1] <= times[0]:
        raise BenchError(f"{path}: the time points do not rise")
    return times, [table[:, 2 * k + 1] for k in range(columns)]


def first_crossing(times, wave, level, after, rising=True):
    above = wave >= level
    found = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (times[1:] > after))
    if not len(found):
        raise BenchError(f"a wave never {'rises' if rising else 'falls'} through {level:.3f} V after "
                         f"{after * 1e9:.1f} ns")
    k = found[0]
    return times[k] + (level - wave[k]) * (times[k + 1] - times[k]) / (wave[k + 1] - wave[k])


def side_levels(times, cap, cmp, edge, source, m6, m4, drive):
    """One side's ramp at the trip point: its length, V_R1, slope, drop, the edge and M6 through the crossing."""
    start = RISE + EDGE
    fired = first_crossing(times, edge, drive / 2, start)
    ramp = fired - start
    middle, early, late = start + ramp / 2, start + ramp / 4, start + 3 * ramp / 4
    slope = (np.interp(early, times, cap) - np.interp(late, times, cap)) / (late - early)
    drop = drive - float(np.interp(fired, times, cap))
    vr1 = float(np.interp(middle, times, source))
    # the kit's pfet reports its drain current with the sign of the nfet's
    current = np.abs(m6)
    charging = float(np.interp(fired, times, current))
    discharge = float(np.interp(middle, times, m4))
    if slope <= 0 or drop <= 0 or vr1 <= 0 or charging <= 0 or discharge <= 0:
        raise BenchError("the C1 node's slope or drop, V_R1, M4's current at mid-ramp or M6's at the crossing "
                         "is not positive")
    # the ramp's samples up to the crossing, ending on the crossing itself
    inside = np.append(times[(times >= start) & (times < fired)], fired)
    return {
        "ramp": ramp, "fired": fired, "slope": slope, "drop": drop, "vr1": vr1,
        "switch": float(np.interp(fired, times, cmp)), "charging": charging,
        "c1": discharge / slope, "times": inside,
        **{name: np.interp(inside, times, wave) for name, wave in (("cap", cap), ("cmp", cmp), ("current", current))},
    }


def read_levels(path, drive, columns):
    times, waves = read_table(path, len(columns))
    found = {}
    for k, side in enumerate(SIDES):
        found[side["name"]] = side_levels(times, *waves[6 * k: 6 * k + 6], drive)
    return found


def gain_and_trip(values):
    """dt/dV_in in s/V and the trip point's distance from vcm in V, from the leads at vcm plus and minus the step."""
    for name in ("lead_up", "lead_down", "gain", "trip"):
        if name not in values:
            raise BenchError(f"the levels run printed no {name}")
    if not values["lead_up"] > values["lead_down"]:
        raise BenchError(f"the vout side leads by {values['lead_up'] * 1e9:.3f} ns above vcm and "
                         f"{values['lead_down'] * 1e9:.3f} ns below it, so the sense or the sides are swapped")
    gain = (values["lead_up"] - values["lead_down"]) / (2 * GAIN_STEP)
    trip = -(values["lead_up"] + values["lead_down"]) / (2 * gain)
    if abs(trip) > GAIN_STEP:
        raise BenchError(f"the trip point lies {trip * 1e3:.3f} mV from vcm, outside the gain step")
    return gain, trip


# FROZEN BIASES

def m6_points(side, count=M6_POINTS):
    """Times through the crossing where M6's current is 1/2^k of its value at the crossing, with its levels."""
    times, current = side["times"], side["current"]
    top = side["charging"]
    points = []
    for k in reversed(range(count)):
        target = top / 2 ** k
        above = np.flatnonzero(current >= target)
        if not len(above):
            raise BenchError(f"M6's current never reaches {target:.3e} A before the crossing")
        at = times[above[0]]
        points.append({"time": float(at), "current": float(np.interp(at, times, current)),
                       "cap": float(np.interp(at, times, side["cap"])), "cmp": float(np.interp(at, times, side["cmp"]))})
    return points


def frozen_deck(header, netlist, vcm, trip, drive, levels):
    sides = []
    for side in SIDES:
        found = levels[side["name"]]
        sides.append({**side, "ramp_level": round(drive - found["drop"] / 2, 6),
                      "ramp_file": f"ramp_{side['name']}.data",
                      "points": [{"cap": round(point["cap"], 6), "cmp": round(point["cmp"], 6)}
                                 for point in found["points"]]})
    return render.environment().get_template("noise_frozen.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, vinp=round(vcm + trip, 9),
        vdd_value=drive, sides=sides, per_decade=PER_DECADE, ramp_low=RAMP_BAND[0], ramp_high=RAMP_BAND[1],
        precharge_low=PRECHARGE_BAND[0], precharge_high=PRECHARGE_BAND[1], m6_frequency=M6_FREQUENCY)


M6_FREQUENCY = 10e6  # Hz, above the flicker corner and below the crossing's own bandwidth


def read_spectrum(path):
    table = load_table(path)
    if table.shape[1] != 2 or len(table) < PER_DECADE:
        raise BenchError(f"{path}: expected two columns, frequency and density, got {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(density < 0) or not np.all(np.diff(frequency) > 0):
        raise BenchError(f"{path}: a density is not a number, is negative, or the frequencies do not rise")
    return frequency, density


def windowed(frequency, density, window):
    """Variance of the mean of a noise of this one-sided density over a window: the integral of S |sinc(pi f T)|^2."""
    weight = np.sinc(frequency * window) ** 2  # numpy's sinc is sin(pi x) / (pi x)
    return float(np.trapezoid(density ** 2 * weight, frequency))


def ramp_term(spectra, levels):
    """Each side's ramp noise at the input, in V^2: its density weighted over its own ramp."""
    return {side["name"]: windowed(*spectra[side["name"]], levels[side["name"]]["ramp"]) for side in SIDES}


def precharge_term(values, levels, gain):
    """Each side's precharge noise on C1 over its slope and the time gain, in V at the input."""
    found = {}
    for side in SIDES:
        name = f"precharge_{side['name']}"
        if name not in values:
            raise BenchError(f"the frozen run printed no {name}")
        found[side["name"]] = values[name] / levels[side["name"]]["slope"] / gain
    return found


def m6_term(values, levels, gain):
    """Each side's M6 noise at the input: the noise charge into cmp_out up to the crossing over the charging current.

    The density at each frozen point is set beside 2 q I of M6's current there;
    their ratio, interpolated in time, scales 2 q I(t) of the transient, and the
    variance of the charge is the integral of half the one-sided density.
    """
    found = {}
    for side in SIDES:
        level = levels[side["name"]]
        points = level["points"]
        ratios = []
        for k, point in enumerate(points):
            name = f"m6_{side['name']}_{k}"
            if name not in values:
                raise BenchError(f"the frozen run printed no {name}")
            ratios.append(values[name] ** 2 / (2 * CHARGE * point["current"]))
        times, current = level["times"], level["current"]
        inside = times >= points[0]["time"]
        ratio = np.interp(times[inside], [point["time"] for point in points], ratios)
        charge = math.sqrt(float(np.trapezoid(ratio * CHARGE * np.clip(current[inside], 0, None), times[inside])))
        delivered = float(np.trapezoid(np.clip(current, 0, None), times))
        swing = level["switch"] - float(np.min(level["cmp"]))
        found[side["name"]] = {"input": charge / level["charging"] / gain, "charge": charge,
                               "shot": math.sqrt(CHARGE * delivered), "ratio_at_crossing": ratios[-1],
                               "rise_time": delivered / level["charging"], "swing": swing,
                               "load": delivered / swing if swing > 0 else float("nan")}
    return found


# DECISIONS

def decision_timing(levels):
    """Compare k rises at start + k period and stays high COMPARE_STRETCH times the longer ramp."""
    ramp = max(level["ramp"] for level in levels.values())
    width = COMPARE_STRETCH * ramp
    # starting SOURCE_LAG late keeps the compare edges off trnoise's samples at whole periods
    return {"width": width, "period": PRECHARGE + width + EDGE, "start": PRECHARGE + SOURCE_LAG, "ramp": ramp}


def decisions_deck(header, netlist, vcm, trip, offset, sigma, timing, decisions=DECISIONS, seed=SEED, trnoise=False):
    """The decisions deck; its source is trrandom held for each compare, or trnoise sampled once a compare."""
    period, start = timing["period"], timing["start"]
    switch = start - PRECHARGE / 2  # the middle of the precharge before the first compare
    if trnoise:
        source = f"trnoise({sigma / trnoise_spread(timing):.6e} {seconds(period)} 0 0)"
        words = (f"trnoise, sampled every {seconds(period)}s from 0 and linear between samples, whose mean "
                 f"over a ramp has a sigma of {sigma:.6e} V")
    else:
        source = f"trrandom(2 {seconds(period)} {seconds(switch + SOURCE_LAG)} {sigma:.6e} 0)"
        words = f"trrandom of sigma {sigma:.6e} V, which changes in the middle of each precharge"
    return render.environment().get_template("noise_decisions.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, seed=seed, source=source, source_words=words,
        high_level=round(vcm + trip + offset, 9), low_level=round(vcm + trip - offset, 9),
        edge=seconds(EDGE), rise=seconds(start), compare_width=seconds(timing["width"]), period=seconds(period),
        input_delay=seconds(switch + period), input_width=seconds(period - EDGE), input_period=seconds(2 * period),
        reltol=DECISION_RELTOL, tstep=seconds(EDGE),
        max_step=seconds(DECISION_MAX_STEP), stop=seconds(start + decisions * period), edges_file=EDGES_FILE)


def trnoise_spread(timing):
    """Sigma of a trnoise value over a compare's ramp, per sigma of its samples.

    trnoise draws a sample every period from time 0 and is linear between
    samples. Compare k starts at start + k period, so over its ramp the value is
    close to (1 - a) s_k + a s_k+1 with a the middle of the ramp as a share of
    the period, whose sigma is sqrt((1 - a)^2 + a^2) of the samples'.
    """
    share = (timing["start"] + timing["ramp"] / 2) / timing["period"]
    return math.sqrt((1 - share) ** 2 + share ** 2)


def read_decisions(path, timing, decisions, drive):
    """The order of the two edges in each compare: True where the vout side fired first."""
    times, (edge_p, edge_n) = read_table(path, 2)
    ones = []
    for k in range(decisions):
        start = timing["start"] + k * timing["period"]
        low = np.searchsorted(times, start, side="left")
        high = np.searchsorted(times, start + timing["width"] + 2 * EDGE, side="right")
        t = times[low:high]
        fired = []
        for edge in (edge_p, edge_n):
            v = edge[low:high]
            crossing = np.flatnonzero((v[1:] >= drive / 2) & (v[:-1] < drive / 2))
            if not len(crossing):
                raise BenchError(f"{path}: a side did not fire in compare {k}")
            j = crossing[0]
            fired.append(t[j] + (drive / 2 - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))
        ones.append(fired[0] < fired[1])
    return np.array(ones)


def part_counts(decisions=DECISIONS, parts=PARTS):
    """Each part's count of decisions, even so that every part alternates above and below the trip point."""
    if parts < 1 or decisions < 2 * parts or decisions % (2 * parts):
        raise BenchError(f"{decisions} decisions do not split into {parts} parts of an even count")
    return [decisions // parts] * parts


def run_parts(deck, folder, prefix, counts, timing, drive):
    """Every part at once, each one ngspice process in its own folder with seed SEED + k.

    deck(count, seed) gives a part's deck. The decisions come back in the
    order of the parts, with each part's analysis time.
    """
    def one(k):
        part = Path(folder) / f"{prefix}_{k + 1}"
        ngspice.run(deck(counts[k], SEED + k), part, name="decisions")
        ones = read_decisions(part / EDGES_FILE, timing, counts[k], drive)
        return ones, ngspice.analysis_time((part / "decisions.log").read_text())

    with ThreadPoolExecutor(max_workers=len(counts)) as pool:
        found = list(pool.map(one, range(len(counts))))
    steps = {f"{prefix}_{k + 1}": analysis for k, (_, analysis) in enumerate(found)}
    return np.concatenate([ones for ones, _ in found]), steps


def sigma_from_fractions(ones, offset):
    """The input-referred sigma from the fractions of ones at the trip point plus and minus the offset.

    Even compares are above the trip point, odd ones below. With gaussian
    noise the fractions are Phi((+-offset)/sigma), so sigma = 2 offset / (z+ - z-).
    """
    above, below = ones[0::2], ones[1::2]
    if len(above) < 2 or len(below) < 2:
        raise BenchError("too few decisions on one side of the trip point")
    high, low = float(np.mean(above)), float(np.mean(below))
    for name, fraction in (("above", high), ("below", low)):
        if fraction in (0.0, 1.0):
            raise BenchError(f"every decision {name} the trip point was the same, so the fraction gives no sigma")
    normal = NormalDist()
    spread = normal.inv_cdf(high) - normal.inv_cdf(low)
    if spread <= 0:
        raise BenchError(f"the fraction of ones is {high:.3f} above the trip point and {low:.3f} below it, "
                         "so the sense is swapped or the noise swamps the offset")
    sigma = 2 * offset / spread
    # standard error of each fraction, carried through the probit
    errors = [math.sqrt(f * (1 - f) / n) / normal.pdf(normal.inv_cdf(f)) for f, n in ((high, len(above)), (low, len(below)))]
    return {"sigma": sigma, "high": high, "low": low,
            "relative_error": math.sqrt(sum(e ** 2 for e in errors)) / spread}


# RUN

def figures(ramp, ramp_density, precharge, m6, levels, temperature):
    """The total, each term, and the hand value sqrt(kT/C1 (2r + r^2)) of both sides."""
    precharge_both = math.sqrt(sum(value ** 2 for value in precharge.values()))
    m6_both = math.sqrt(sum(value["input"] ** 2 for value in m6.values()))
    total = math.sqrt(ramp ** 2 + precharge_both ** 2 + m6_both ** 2)
    hand = math.sqrt(sum(equations.comparator_noise(level["c1"], temperature, level["vr1"], level["drop"]) ** 2
                         for level in levels.values()))
    worst_m6 = max(m6, key=lambda name: m6[name]["input"])
    return {
        "input_noise_uv": total * 1e6,
        "ramp_uv": ramp * 1e6,
        "ramp_density_uv": ramp_density * 1e6,
        "precharge_uv": precharge_both * 1e6,
        "m6_uv": m6_both * 1e6,
        "m6_worse_side": worst_m6,
        "m6_shot_ratio": m6[worst_m6]["ratio_at_crossing"],
        "m6_rise_ns": m6[worst_m6]["rise_time"] * 1e9,
        "m6_swing_mv": m6[worst_m6]["swing"] * 1e3,
        "m6_load_ff": m6[worst_m6]["load"] * 1e15,
        "hand_uv": hand * 1e6,
    }


def prepare(header, netlist, folder, vcm, drive, names):
    """Levels and frozen biases: the gain, the trip point, each side's levels, and the three terms from .noise."""
    steps = {}
    values = ngspice.run(levels_deck(header, netlist, vcm, names), folder, name="levels",
                         expect=("lead_up", "lead_down", "gain", "trip"))
    steps["levels"] = ngspice.analysis_time((folder / "levels.log").read_text())
    gain, trip = gain_and_trip(values)
    levels = read_levels(folder / LEVELS_FILE, drive, levels_columns(names))
    # the lead left at the first estimate of the trip point moves it once more
    trip -= (levels["n"]["fired"] - levels["p"]["fired"]) / gain
    for level in levels.values():
        level["points"] = m6_points(level)

    frozen = ngspice.run(frozen_deck(header, netlist, vcm, trip, drive, levels), folder, name="frozen",
                         expect=[f"precharge_{side['name']}" for side in SIDES]
                         + [f"m6_{side['name']}_{k}" for side in SIDES for k in range(M6_POINTS)])
    steps["frozen"] = ngspice.analysis_time((folder / "frozen.log").read_text())
    spectra = {side["name"]: read_spectrum(folder / f"ramp_{side['name']}.data") for side in SIDES}
    return {"gain": gain, "trip": trip, "levels": levels, "steps": steps,
            "ramp_density": math.sqrt(sum(ramp_term(spectra, levels).values())),
            "precharge": precharge_term(frozen, levels, gain), "m6": m6_term(frozen, levels, gain)}


def decide(header, netlist, folder, vcm, drive, prepared, counts, prefix="decisions", trnoise=False):
    """The ramp term from the decisions of every part, with each part's analysis time.

    The source stands for both sides' ramp noise at vinp: one value a compare,
    whose sigma is the ramp term from the density.
    """
    sigma = prepared["ramp_density"]
    timing = decision_timing(prepared["levels"])

    def deck(count, seed):
        return decisions_deck(header, netlist, vcm, prepared["trip"], OFFSET * sigma, sigma, timing, count,
                              seed=seed, trnoise=trnoise)

    ones, steps = run_parts(deck, folder, prefix, counts, timing, drive)
    return sigma_from_fractions(ones, OFFSET * sigma), steps


def run(header, netlist, folder, vcm, drive, temperature, names, decisions=DECISIONS, parts=PARTS, trnoise=False):
    counts = part_counts(decisions, parts)
    folder = Path(folder)
    # the parts run in folders of their own
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    prepared = prepare(header, netlist, folder, vcm, drive, names)
    fractions, steps = decide(header, netlist, folder, vcm, drive, prepared, counts, trnoise=trnoise)
    return summary(prepared, fractions, temperature, counts), {**prepared["steps"], **steps}


def summary(prepared, fractions, temperature, counts):
    levels = prepared["levels"]
    found = figures(fractions["sigma"], prepared["ramp_density"], prepared["precharge"], prepared["m6"], levels,
                    temperature)
    found.update({
        "time_gain_ns_per_mv": prepared["gain"] * 1e-3 * 1e9, "trip_uv": prepared["trip"] * 1e6,
        "offset_uv": OFFSET * prepared["ramp_density"] * 1e6,
        "fraction_above": fractions["high"], "fraction_below": fractions["low"],
        "ramp_relative_error": fractions["relative_error"],
        "vr1_mv": levels["n"]["vr1"] * 1e3, "dvout_mv": levels["n"]["drop"] * 1e3,
        "ramp_ns": levels["n"]["ramp"] * 1e9, "switch_mv": levels["n"]["switch"] * 1e3,
        "c1_pf": levels["n"]["c1"] * 1e12, "decisions": sum(counts), "parts": len(counts),
    })
    return found


# REPORT

def report(found):
    lines = [
        f"trip point {found['trip_uv']:+.1f} uV from vcm, time gain {found['time_gain_ns_per_mv']:.4f} ns/mV",
        f"reference side: V_R1 {found['vr1_mv']:.1f} mV, C1 drop {found['dvout_mv']:.1f} mV, ramp "
        f"{found['ramp_ns']:.1f} ns, C1 node {found['c1_pf']:.3f} pF, cmp_out at the edge {found['switch_mv']:.0f} mV",
        f"{found['decisions']} decisions in {found['parts']} processes at the trip point plus and minus "
        f"{found['offset_uv']:.1f} uV ({OFFSET} sigma of the density's ramp term): "
        f"{found['fraction_above']:.3f} ones above, {found['fraction_below']:.3f} below, "
        f"standard error {found['ramp_relative_error'] * 100:.1f} %",
        f"M6 on the {found['m6_worse_side']} side: density at the crossing {found['m6_shot_ratio']:.3f} of 2 q I, "
        f"charge over current at the crossing {found['m6_rise_ns']:.2f} ns, cmp_out swing {found['m6_swing_mv']:.0f} mV "
        f"onto {found['m6_load_ff']:.1f} fF",
    ]
    for name in ("input_noise_uv", "ramp_uv", "ramp_density_uv", "precharge_uv", "m6_uv",
                 "hand_uv", "time_gain_ns_per_mv"):
        lines.append(f"{name} = {found[name]:.4f}")
    return "\n".join(lines) + "\n"


def agreement(seeded, free, density):
    """The trnoise decisions' ramp term against the seeded decisions' and the density's, in uV and standard errors."""
    seeded_error, free_error = seeded["relative_error"] * seeded["sigma"], free["relative_error"] * free["sigma"]
    difference = free["sigma"] - seeded["sigma"]
    return {"seeded_uv": seeded["sigma"] * 1e6, "seeded_error_uv": seeded_error * 1e6,
            "trnoise_uv": free["sigma"] * 1e6, "trnoise_error_uv": free_error * 1e6, "density_uv": density * 1e6,
            "difference_uv": difference * 1e6, "seeded_errors": difference / seeded_error,
            "difference_errors": difference / math.hypot(seeded_error, free_error),
            "trnoise_from_density": (free["sigma"] - density) / free_error,
            "seeded_from_density": (seeded["sigma"] - density) / seeded_error}


def trnoise_run(folder, sizes_path):
    """Once outside CI: the committed schematic at tt, its decisions with trrandom and again with trnoise."""
    from fogsize import spec

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = sizes.load(sizes_path)
    rendered = netlists.schematic(design)
    netlist = folder / "cells.spice"
    netlist.write_text(rendered)
    corner = spec.load().corner("tt")
    header = folder / "header.spice"
    header.write_text(ngspice.library(corner.process, corner.res, corner.cap)
                      + f".temp {corner.temp}\n.param vdd={corner.vdd}\n")
    names = netlists.names(netlist, rendered)
    vcm, counts = design["assumptions"]["vcm"], part_counts()
    prepared = prepare(header, netlist, folder, vcm, corner.vdd, names)
    seeded, steps = decide(header, netlist, folder, vcm, corner.vdd, prepared, counts)
    free, free_steps = decide(header, netlist, folder, vcm, corner.vdd, prepared, counts, prefix="trnoise",
                              trnoise=True)
    steps.update(free_steps)
    sys.stdout.write(report(summary(prepared, free, corner.temp, counts)))

    found = agreement(seeded, free, prepared["ramp_density"])
    print(f"trrandom: {found['seeded_uv']:.2f} uV, standard error {found['seeded_error_uv']:.2f} uV; "
          f"trnoise: {found['trnoise_uv']:.2f} uV, standard error {found['trnoise_error_uv']:.2f} uV; "
          f"density: {found['density_uv']:.2f} uV")
    print(f"trnoise against trrandom: {found['difference_uv']:+.2f} uV, {found['seeded_errors']:+.2f} standard errors "
          f"of trrandom's, {found['difference_errors']:+.2f} of the difference")
    print(f"trnoise against the density: {found['trnoise_from_density']:+.2f} standard errors; "
          f"trrandom against the density: {found['seeded_from_density']:+.2f}")
    print_steps({**prepared["steps"], **steps})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="run once by signoff for each corner")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--trnoise", metavar="FOLDER",
                        help="outside signoff: the schematic at tt with a trnoise source, in this folder")
    arguments = parser.parse_args(argv)
    if arguments.trnoise:
        try:
            return trnoise_run(arguments.trnoise, arguments.sizes)
        except (BenchError, ngspice.SimulationError, sizes.SizesError, ValueError, KeyError) as error:
            print(f"noise: {error}", file=sys.stderr)
            return 1
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        drive, temperature = number("SIGNOFF_VDD"), number("SIGNOFF_TEMP", positive=False)
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        design = sizes.load(arguments.sizes)
        names = netlists.names(netlist, netlists.schematic(design))
        found, steps = run(header, netlist, folder, design["assumptions"]["vcm"], drive, temperature, names)
    except (BenchError, ngspice.SimulationError, sizes.SizesError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(found))
    print_steps(steps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
