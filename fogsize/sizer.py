import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fogsize import behavioural, characterise, equations, mismatch, sequencer, sizes

GENERATOR = "python3 -m fogsize size"

# ASSUMPTIONS
# Each is a stated guess that a later bench replaces with a measurement.
FLOP_WINDOW = 30e-12  # the flip-flop's decision window, between the paper's 26 ps and a standard cell
FLOP_DELAY = 150e-9  # clock to settled output, taken from the decision time
NONOVERLAP = 5e-9  # gate delays between the phase edge and the bottom-plate switches
CMP_OUT_LOAD = 25e-15  # M6's drain, M7 and the sharpener's gates on each cmp_out
DRIVER_COUNT = 40  # control inverters of the switches, minimum hvt devices
SEEDS = tuple(range(1, 41))  # the 40 mismatch samples
SIGMA_SAMPLES = 2000

# MARGINS
KTC_MARGIN = 2.0  # on capacitance, at the hottest corner
DNL_MARGIN = 1.5  # on the dnl row, for the worst of the 40 samples
TAU_MARGIN = 1.5
NOISE_MARGIN = 1.25  # on rms noise
RAMP_MARGIN = 1.25
RESOLUTION_MARGIN = 1.25
OFFSET_MARGIN = 1.25  # on the offset sigma
POWER_MARGIN = 2.0

# KIT
BOLTZMANN = equations.BOLTZMANN
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0
GRID = 0.01
FET_MIN_WIDTH = 0.42
# R1's mismatch, referred to the input by V_R1, is the largest offset term at
# the narrow widths: 1 % on 0.69 um gives about 4 mV. C1 is sized for the
# noise at ff_hot, and R1 is short to keep the ramp, so R1 takes the widest
# of the kit's xhigh_po widths to keep its area.
XHIGH_PO_WIDTH = 5.73


class SizingError(ValueError):
    pass


@dataclass
class Choice:
    device: str
    size: str
    set_by: str
    margin: float
    values: dict = field(default_factory=dict)


def up(value, grid=GRID):
    return math.ceil(round(value / grid, 6)) * grid


def kelvin(celsius):
    return celsius + 273.15


def mim_capacitance(w, l, data):
    return data["mim_c_per_um2"] * (w + data["mim_dw"] * 1e6) * (l + data["mim_dw"] * 1e6)


# UNIT CAPACITOR
def unit_capacitor(spec, data, seeds=SEEDS):
    hot = max(spec.corners.values(), key=lambda corner: corner.temp)
    bits = hot.params["bits"]
    low = min(data.values(), key=lambda corner_data: corner_data["mim_c_per_um2"])
    dw_low = low["mim_dw"] * 1e6
    dw_nom = sizes.MIM_DW_UM["nom"]

    # kT/C bound at the hottest corner, on the lowest capacitance
    ktc = KTC_MARGIN * equations.ktc_bound(bits, kelvin(hot.temp), hot.params["input_range"])
    side_ktc = math.sqrt(ktc / low["mim_c_per_um2"]) - dw_low

    # matching: the smallest square unit whose worst sample stays inside the
    # margin, on the smallest effective area of the cap corners
    target = spec.limit("dnl") / DNL_MARGIN
    dw_small = min(corner_data["mim_dw"] for corner_data in data.values()) * 1e6

    def worst(side, dw=dw_small):
        area = (side + dw) ** 2
        bridge_area = area * 2 ** (bits // 2) / (2 ** (bits // 2) - 1)
        return behavioural.monte_carlo(area, bridge_area, seeds, bits=bits)[0].max()

    side_matching = MIM_MIN_SIDE
    while worst(side_matching) > target:
        side_matching = round(side_matching + 0.1, 2)
        if side_matching > MIM_MAX_SIDE:
            raise SizingError(f"no MIM unit up to {MIM_MAX_SIDE} um keeps the worst DNL of {len(seeds)} samples under {target:.2f} LSB")
    while side_matching > MIM_MIN_SIDE and worst(round(side_matching - GRID, 2)) <= target:
        side_matching = round(side_matching - GRID, 2)

    candidates = {
        "MIM minimum side": MIM_MIN_SIDE,
        f"kT/C bound x{KTC_MARGIN:g} at {hot.temp:g} C": up(side_ktc),
        f"worst DNL of {len(seeds)} samples under {target:.2f} LSB": side_matching,
    }
    set_by, side = max(candidates.items(), key=lambda item: item[1])

    area = (side + dw_nom) ** 2
    bridge_area = area * 2 ** (bits // 2) / (2 ** (bits // 2) - 1)
    _, midscale = behavioural.monte_carlo(area, bridge_area, range(1000, 1000 + SIGMA_SAMPLES), bits=bits)
    c_low = mim_capacitance(side, side, low)
    by_corner = {cap: round(float(worst(side, dw)), 4) for cap, dw in sizes.MIM_DW_UM.items()}
    margins = {
        "kt/c": c_low / ktc * KTC_MARGIN,
        "dnl": spec.limit("dnl") / max(by_corner.values()),
    }
    return Choice(
        device="C_U",
        size=f"w {side:.2f} l {side:.2f} um",
        set_by=set_by,
        margin=float(min(margins.values())),
        values={
            "w": round(side, 2), "l": round(side, 2),
            "effective_area_um2": round(area, 3),
            "ktc_bound_fF": round(ktc / KTC_MARGIN * 1e15, 3),
            "c_low_fF": round(c_low * 1e15, 3),
            "sigma_dnl_511": round(float(np.std(midscale)), 4),
            "sigma_dnl_511_formula": round(equations.sigma_dnl_midscale(area, bits), 4),
            "worst_dnl_40": by_corner["nom"],
            "worst_dnl_40_by_cap_corner": by_corner,
            "candidates": {name: round(value, 2) for name, value in candidates.items()},
        },
    )


# BRIDGE CAPACITOR
def bridge_capacitor(unit, vx_parasitic, bits=10):
    """C_S = (2^(N/2) C_U + C_PX) / (2^(N/2) - 1), drawn on effective dimensions."""
    units = 2 ** (bits // 2)
    dw = sizes.MIM_DW_UM["nom"]
    unit_area = sizes.effective_area(unit["w"], unit["l"])
    target = (units * unit_area + vx_parasitic / (sizes.MIM_FF_PER_UM2 * 1e-15)) / (units - 1)
    side = math.sqrt(target)

    best = None
    for w in (round(side - dw + k * GRID, 2) for k in range(-3, 4)):
        l = round(target / (w + dw) - dw, 2)
        error = (w + dw) * (l + dw) / target - 1
        if best is None or abs(error) < abs(best[2]):
            best = (w, l, error)
    w, l, error = best

    corners = {}
    for cap, dw_corner in sizes.MIM_DW_UM.items():
        ratio = sizes.effective_area(w, l, cap) / sizes.effective_area(unit["w"], unit["l"], cap)
        ideal = target / unit_area
        corners[cap] = round(ratio / ideal - 1, 5)
    return Choice(
        device="C_S",
        size=f"w {w:.2f} l {l:.2f} um",
        set_by=f"(2^(N/2) C_U + C_PX) / (2^(N/2) - 1) with C_PX {vx_parasitic * 1e15:g} fF",
        margin=float("nan"),
        values={
            "w": w, "l": l,
            "effective_area_um2": round((w + dw) * (l + dw), 4),
            "target_area_um2": round(target, 4),
            "area_error": round(error, 6),
            "ratio_error_by_cap_corner": corners,
            "vx_parasitic_fF": vx_parasitic * 1e15,
        },
    )


# HOLD LOAD
# The comparator's reference input sits on its own node with the capacitance
# that vout sees, so M4's channel charge moves both inputs alike at compare.
def hold_load(spec, data, unit, bridge, vx_parasitic=0.0):
    """2^(N/2) + 1 units of the unit's geometry, against the MSB units plus C_S in series with the LSB side."""
    hot = max(spec.corners.values(), key=lambda corner: corner.temp)
    units = 2 ** (hot.params["bits"] // 2)
    parasitic_area = vx_parasitic / (sizes.MIM_FF_PER_UM2 * 1e-15)
    errors = {}
    for cap in sizes.MIM_DW_UM:
        unit_area = sizes.effective_area(unit["w"], unit["l"], cap)
        bridge_area = sizes.effective_area(bridge["w"], bridge["l"], cap)
        lsb_side = units * unit_area + parasitic_area
        vout_area = units * unit_area + bridge_area * lsb_side / (bridge_area + lsb_side)
        errors[cap] = round((units + 1) * unit_area / vout_area - 1, 6)
    c_hold = (units + 1) * mim_capacitance(unit["w"], unit["l"], data[hot.name])
    return Choice(
        device="hold load",
        size=f"{units + 1} x w {unit['w']:.2f} l {unit['l']:.2f} um",
        set_by=f"2^(N/2) + 1 units, the capacitance that vout sees, with C_PX {vx_parasitic * 1e15:g} fF",
        margin=float("nan"),
        values={"units": units + 1, "w": unit["w"], "l": unit["l"], "capacitance_error_by_cap_corner": errors,
                "pf_hot": round(c_hold * 1e12, 3),
                "ktc_uv_hot": round(math.sqrt(BOLTZMANN * kelvin(hot.temp) / c_hold) * 1e6, 1)},
    )


# SWITCHES
# Transmission gates pass levels between the references and vcm, so their
# pfets never hold the full supply and may stay at the standard threshold.
SWITCH_N = "sky130_fd_pr__nfet_01v8"
SWITCH_P = "sky130_fd_pr__pfet_01v8"


def settling_budget(corner, decision_time):
    bits = corner.params["bits"]
    sample_rate = corner.params["sample_rate"]
    phase = sequencer.phase_period(sample_rate, bits)
    try:
        compare = sequencer.compare_window(sample_rate, bits, max(sequencer.COMPARE_MIN, decision_time))
    except ValueError as error:
        raise SizingError(f"corner {corner.name}: {error}, which leaves no time to settle") from None
    settle = phase - compare - NONOVERLAP
    if settle <= 0:
        raise SizingError(f"corner {corner.name}: a {compare * 1e9:.0f} ns compare window leaves no time to settle in a {phase * 1e9:.0f} ns phase")
    return settle / math.log(4 * 2 ** bits), phase, compare


def transmission_gate(points, r_target):
    """Smallest total width (n + p, in um) whose worst on-resistance over the points meets r_target.

    points holds (conductance of 1 um of nfet, of 1 um of pfet) at each voltage.
    """
    best = None
    for percent in range(5, 96):
        share = percent / 100
        conductance = min(share * gn + (1 - share) * gp for gn, gp in points)
        if conductance <= 0:
            continue
        total = 1 / (r_target * conductance)
        if best is None or total < best[0]:
            best = (total, share)
    if best is None:
        raise SizingError("no mix of nfet and pfet conducts over the whole range")
    total, share = best
    return max(FET_MIN_WIDTH, up(total * share)), max(FET_MIN_WIDTH, up(total * (1 - share)))


def conductances(data, low, high):
    points = []
    for millivolts in range(500, 1301, 50):
        if low - 1e-9 <= millivolts / 1000 <= high + 1e-9:
            points.append((1 / data[f"ron_n_{millivolts}"], 1 / data[f"ron_p_{millivolts}"]))
    if not points:
        raise SizingError(f"no on-resistance point between {low} and {high} V")
    return points


def worst_resistance(data, low, high, wn, wp):
    return max(1 / (wn * gn + wp * gp) for gn, gp in conductances(data, low, high))


def switches(spec, data, c_unit_high, vcm, decision_time):
    slow = spec.corner("ss_cold")
    tau_max, phase, compare = settling_budget(slow, decision_time)
    vrefn = vcm - spec.corner("tt").params["input_range"] / 2
    vrefp = vrefn + spec.corner("tt").params["input_range"]

    # bottom plate: every group is n units of this gate, so each has R C of the unit
    r_unit = tau_max / (TAU_MARGIN * c_unit_high)
    wn, wp = transmission_gate(conductances(data["ss_cold"], vrefn, vrefp), r_unit)
    r_worst = worst_resistance(data["ss_cold"], vrefn, vrefp, wn, wp)
    tau = r_worst * c_unit_high
    bottom = Choice(
        device="bottom-plate switch, one unit",
        size=f"n {wn:.2f} p {wp:.2f} / 0.15 um",
        set_by=f"MSB trial to 1/4 LSB in {tau_max * 1e9:.1f} ns tau at ss_cold",
        margin=tau_max / tau,
        values={"wn": wn, "wp": wp, "l": 0.15, "nfet_model": SWITCH_N, "pfet_model": SWITCH_P, "ron_worst_ohm": round(r_worst), "tau_ns": round(tau * 1e9, 2),
                "tau_max_ns": round(tau_max * 1e9, 2), "phase_ns": round(phase * 1e9, 1),
                "compare_ns": round(compare * 1e9, 1), "scaling": "width times the units of the group"},
    )

    # top plate: holds each side's 33 units at vcm through the sampling phase
    units = 2 ** (slow.params["bits"] // 2) + 1
    tau_sample = phase / math.log(4 * 2 ** slow.params["bits"])
    r_top = tau_sample / (TAU_MARGIN * units * c_unit_high)
    tn, tp = transmission_gate(conductances(data["ss_cold"], vcm, vcm), r_top)
    r_top_worst = worst_resistance(data["ss_cold"], vcm, vcm, tn, tp)
    top = Choice(
        device="top-plate switch",
        size=f"n {tn:.2f} p {tp:.2f} / 0.15 um",
        set_by=f"reset of {units} units at vcm within the sampling phase at ss_cold",
        margin=tau_sample / (r_top_worst * units * c_unit_high),
        values={"wn": tn, "wp": tp, "l": 0.15, "nfet_model": SWITCH_N, "pfet_model": SWITCH_P,
                "ron_worst_ohm": round(r_top_worst)},
    )
    return bottom, top


# COMPARATOR
def operating_point(data, r1_squares, vcm):
    """V_R1 of the VTC's input branch: M4's source node where id(vs) R1 = vs."""
    r1 = data["r1_sheet"] * r1_squares
    previous = None
    for millivolts in range(50, 601, 10):
        vs = millivolts / 1000
        balance = data[f"m4_id_{millivolts}"] * r1 - vs
        if balance <= 0:
            if previous is None:
                return vs, r1
            v0, b0 = previous
            return v0 + (vs - v0) * b0 / (b0 - balance), r1
        previous = (vs, balance)
    raise SizingError(f"M4 and {r1:.0f} ohm hold V_R1 above 0.6 V, past the characterised range")


# NOISE
# Each side's input-referred noise has three terms. The ramp's is the
# discharge path's density 4kT (R1 + gamma/g_m) over twice the ramp time
# C1 dV_out / I. The precharge's is kT/C1 that M1 leaves on C1, over the
# C1 node's slope times the time gain, which is dV_out / k. M6's is the
# noise charge it puts on cmp_out up to the crossing, sqrt(rho q C_out
# V_swing), over its current there, C_out V_swing / tau with tau = n U_T /
# slope, and over the time gain: n U_T k / dV_out sqrt(rho q / (C_out
# V_swing)). Each estimate is scaled by the noise bench's measurement over it
# at its worst corner, on the comparator schematic with C1 0.571 pF, M4
# 10.65 by 5.35 um and no cmp_out load, where these figures came from: the
# ramp is then shorter than C1 dV_out / I, as C1 also charges M4's source
# node, and above R1's corner with that node M4's own noise is not
# degenerated.
CHARGE = 1.602176634e-19  # C
GAMMA = 2 / 3  # M4's channel noise factor, assumed
M6_NOISE_RATIO = 0.65  # M6's density at the crossing over 2 q I, the largest of three corners
M6_SLOPE_FACTOR = 2.5  # tau slope / U_T of M6's current near the crossing, the largest of three corners
CMP_OUT_SWING = 0.85  # V, cmp_out from its low to its level at the edge, the least of three corners
NOISE_SCALE = {"ramp": 2.75, "precharge": 1.98, "m6": 1.45}  # bench over estimate, variance, at ff_hot
NOISE_SHARES = tuple(k / 20 for k in range(1, 20))  # of the noise variance given to C1, the rest to cmp_out


def noise_terms(data, corner, squares, vcm):
    """Per-side variances at the input in V^2 for C1 of 1 F at tt and C_out of 1 F, scaled as measured."""
    found = data[corner.name]
    k, vr1, current = offset_referral(found, squares, vcm)
    _, g_m, _ = m4_small_signal(found, vr1)
    r1 = found["r1_sheet"] * squares
    thermal = BOLTZMANN * kelvin(corner.temp)
    drop = found["m6_vtrip"]
    c1_per_farad = found["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    return {
        "ramp": NOISE_SCALE["ramp"] * 4 * thermal * (r1 + GAMMA / g_m) * current / (2 * c1_per_farad * drop),
        "precharge": NOISE_SCALE["precharge"] * thermal / c1_per_farad * (k / drop) ** 2,
        "m6": NOISE_SCALE["m6"] * (M6_SLOPE_FACTOR * thermal / CHARGE * k / drop) ** 2
        * M6_NOISE_RATIO * CHARGE / CMP_OUT_SWING,
    }


def comparator(spec, data, vcm, share):
    """R1, C1 and the cmp_out load with this share of the noise variance given to C1's terms."""
    slow = spec.corner("ss_cold")
    target = spec.limit("noise") * 1e-6 / NOISE_MARGIN
    decision = spec.limit("decision_time") * 1e-9
    resolution_limit = spec.limit("resolution") * 1e-6 / RESOLUTION_MARGIN
    ramp_limit = (decision - FLOP_DELAY) / RAMP_MARGIN
    corners = [spec.corner(name) for name in ("tt", "ss_cold", "ff_hot")]

    # R1 in squares of xhigh_po: the longest that still meets the ramp at ss_cold
    best = None
    for squares in range(4, 400):
        vr1_fast, r1_fast = operating_point(data["ff_hot"], squares, vcm)
        vr1_slow, r1_slow = operating_point(data["ss_cold"], squares, vcm)
        dvout_fast, dvout_slow = data["ff_hot"]["m6_vtrip"], data["ss_cold"]["m6_vtrip"]

        # C1 and the cmp_out load from the noise of both sides, at the worst corner of each
        terms = {corner.name: noise_terms(data, corner, squares, vcm) for corner in corners}
        c1 = max(2 * (found["ramp"] + found["precharge"]) for found in terms.values()) / (share * target ** 2)
        c_out = max(2 * found["m6"] for found in terms.values()) / ((1 - share) * target ** 2)
        c1_slow = c1 * data["ss_cold"]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
        c1_fast = c1 * data["ff_hot"]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
        ramp = r1_slow * c1_slow * dvout_slow / vr1_slow
        resolution = max(
            equations.resolution(FLOP_WINDOW, r1_fast * c1_fast, vr1_fast, dvout_fast),
            equations.resolution(FLOP_WINDOW, r1_slow * c1_slow, vr1_slow, dvout_slow),
        )
        if ramp > ramp_limit:
            break
        noise = {name: math.sqrt(2 * ((found["ramp"] + found["precharge"]) / c1 + found["m6"] / c_out))
                 for name, found in terms.items()}
        worst = max(noise, key=noise.get)
        best = {
            "squares": squares, "r1_tt": data["tt"]["r1_sheet"] * squares, "c1": c1, "c_out": c_out,
            "vr1_fast": vr1_fast, "vr1_slow": vr1_slow, "dvout_fast": dvout_fast, "dvout_slow": dvout_slow,
            "ramp": ramp, "resolution": resolution, "ratio": vr1_fast / dvout_fast, "share": share,
            "noise": noise[worst], "noise_corner": worst,
            "noise_terms": {name: math.sqrt(2 * value / (c_out if name == "m6" else c1))
                            for name, value in terms[worst].items()},
        }
    if best is None:
        raise SizingError(f"no R1 of 4 squares or more ramps within {ramp_limit * 1e9:.0f} ns at ss_cold")
    if best["resolution"] > resolution_limit:
        raise SizingError(
            f"resolution {best['resolution'] * 1e6:.0f} uV at the longest R1 that meets the ramp, "
            f"over {resolution_limit * 1e6:.0f} uV with a {FLOP_WINDOW * 1e12:g} ps flip-flop window")
    return best


def charge_per_decision(spec, data, found):
    """Charge from the supply a side and a decision at ff_hot: C1 by its drop and cmp_out by the supply."""
    fast = spec.corner("ff_hot")
    c1 = found["c1"] * data["ff_hot"]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    return c1 * found["dvout_fast"] + found["c_out"] * fast.vdd


def comparator_for_noise(spec, data, vcm):
    """The comparator of least charge a decision over the shares of the noise between C1 and cmp_out."""
    found, reasons = [], []
    for share in NOISE_SHARES:
        try:
            found.append(comparator(spec, data, vcm, share))
        except SizingError as error:
            reasons.append(f"{share:.2f}: {error}")
    if not found:
        raise SizingError("no share of the noise between C1 and cmp_out gives a comparator; " + "; ".join(reasons))
    return min(found, key=lambda candidate: charge_per_decision(spec, data, candidate))


# COMPARATOR DEVICES
GATE_CAP = 8.4e-3  # F/m2 of thin gate oxide, 4.1 nm
M6_TRIP_CURRENT = 2e-6  # where the characterisation reads M6's trip; the noise bench reads about 3.6 uA at the edge at tt
M4_ASPECT = 2.0  # W / L, which with R1 sets V_R1
M6_ASPECT = 8.0  # W / L, which with the trip current sets dV_out
OFFSET_PASSES = 6  # characterisations until M4 and M6 settle

# OFFSET
# The comparator's offset is the quadrature sum of three pairs, each
# referred to the input. M4's threshold sits at the input itself. R1's
# mismatch moves the ramp current by dR/R, which the input must move by
# k dR/R to undo, with k = I (1 + g_s R1) / g_m the inverse of the
# degenerated gain's current ratio (g_s = g_m + g_mbs + g_ds). M6's
# threshold moves the C1 level at which it trips, a time dV_T C1 / I that the
# input undoes at k dV_T / dV_out. The coefficients come from the kit's
# mismatch models (fogsize.mismatch).
def m4_small_signal(data, vs):
    """M4's current, g_m and g_s at source voltage vs, from the characterised sweeps."""
    step = characterise.M4_STEP
    below = math.floor(round(vs * 1e3 / step, 6)) * step
    above = below + step
    if f"m4_id_{below}" not in data or f"m4_id_{above}" not in data:
        raise SizingError(f"M4's source at {vs * 1e3:.0f} mV lies outside the characterised sweep")
    share = (vs * 1e3 - below) / step

    def at(stem):
        return data[f"{stem}_{below}"] + (data[f"{stem}_{above}"] - data[f"{stem}_{below}"]) * share

    current = at("m4_id")
    g_m = (at("m4_idu") - current) / (characterise.M4_GATE_STEP * 1e-3)
    g_s = (data[f"m4_id_{below}"] - data[f"m4_id_{above}"]) / (step * 1e-3)
    if current <= 0 or g_m <= 0 or g_s <= 0:
        raise SizingError(f"M4 at {vs * 1e3:.0f} mV has a current or slope that is not positive")
    return current, g_m, g_s


def offset_referral(data, squares, vcm):
    """k in V: the input move that undoes a relative change of the ramp current, at this corner."""
    vr1, r1 = operating_point(data, squares, vcm)
    current, g_m, g_s = m4_small_signal(data, vr1)
    return current * (1 + g_s * r1) / g_m, vr1, current


def offset_terms(coefficients, m4, m6, r1, k, dvout):
    """Input-referred sigma of each pair in V, for devices of these sizes."""
    def sigma(name, device):
        return coefficients[name]["a_mv_um" if name != "r1" else "a_percent_um"] / math.sqrt(device["w"] * device["l"])

    return {
        "m4": math.sqrt(2) * sigma("m4", m4) * 1e-3,
        "r1": math.sqrt(2) * k * sigma("r1", r1) / 100,
        "m6": math.sqrt(2) * k / dvout * sigma("m6", m6) * 1e-3,
    }


def shaped(area, aspect, least_length):
    """W and L of a fet of at least this area (um2) and this W / L."""
    length = max(least_length, round(up(math.sqrt(area / aspect), 0.05), 2))
    return round(up(area / length, 0.05), 2), length


def offset_devices(spec, data, squares, vcm, coefficients):
    """M4 and M6 that, with R1 as drawn, keep the offset within the row over the margin at tt.

    R1's term is fixed by its width and length. M4 and M6 share what is
    left in quadrature equally.
    """
    target = spec.limit("offset_sigma") * 1e-3 / OFFSET_MARGIN
    k, _, _ = offset_referral(data["tt"], squares, vcm)
    dvout = data["tt"]["m6_vtrip"]
    r1 = {"w": XHIGH_PO_WIDTH, "l": squares * XHIGH_PO_WIDTH}
    r1_term = offset_terms(coefficients, {"w": 1, "l": 1}, {"w": 1, "l": 1}, r1, k, dvout)["r1"]
    if r1_term >= target:
        raise SizingError(f"R1's offset term {r1_term * 1e3:.2f} mV fills the {target * 1e3:.2f} mV budget "
                          f"at {XHIGH_PO_WIDTH} um width")
    share = math.sqrt((target ** 2 - r1_term ** 2) / 2)
    m4_area = 2 * (coefficients["m4"]["a_mv_um"] * 1e-3 / share) ** 2
    m6_area = 2 * (k / dvout * coefficients["m6"]["a_mv_um"] * 1e-3 / share) ** 2
    m4_w, m4_l = shaped(m4_area, M4_ASPECT, 0.15)
    m6_w, m6_l = shaped(m6_area, M6_ASPECT, 0.5)
    m4 = {"w": m4_w, "l": m4_l, "model": "sky130_fd_pr__nfet_01v8"}
    m6 = {"w": m6_w, "l": m6_l, "model": "sky130_fd_pr__pfet_01v8", "trip_current": M6_TRIP_CURRENT}
    return m4, m6


def offset_estimate(spec, data, ramp, devices, coefficients, vcm):
    """The offset sigma at tt of the devices as characterised, with each pair's term."""
    k, vr1, _ = offset_referral(data["tt"], ramp["squares"], vcm)
    dvout = data["tt"]["m6_vtrip"]
    r1 = {"w": XHIGH_PO_WIDTH, "l": ramp["squares"] * XHIGH_PO_WIDTH}
    terms = offset_terms(coefficients, devices["m4"], devices["m6"], r1, k, dvout)
    total = math.sqrt(sum(term ** 2 for term in terms.values()))
    return Choice(
        device="offset",
        size=f"{total * 1e3:.2f} mV sigma at tt",
        set_by=f"M4, R1 and M6 pairs in quadrature, k = {k * 1e3:.0f} mV",
        margin=spec.limit("offset_sigma") * 1e-3 / total,
        values={"sigma_mv": round(total * 1e3, 3), **{f"{name}_mv": round(term * 1e3, 3) for name, term in terms.items()},
                "k_mv": round(k * 1e3, 1), "vr1_tt_mv": round(vr1 * 1e3, 1), "dvout_tt_mv": round(dvout * 1e3, 1),
                "a_m4_mv_um": round(coefficients["m4"]["a_mv_um"], 3),
                "a_m6_mv_um": round(coefficients["m6"]["a_mv_um"], 3),
                "a_r1_percent_um": round(coefficients["r1"]["a_percent_um"], 3)},
    )


# Fixed first-cut devices. M1 can sit off with nearly the full supply across
# it when its side never fires, so it is hvt; M6 always can, so it is at
# least 0.5 um long.
M1 = {"name": "m1", "w": 2.0, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8_hvt"}
M2 = {"name": "m2", "w": 0.84, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"}
M3 = {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"}
M5 = {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"}
# M4 and M6 of the first characterisation, before the offset sizes them.
M4_FIRST = {"w": 5.0, "l": 2.5, "model": "sky130_fd_pr__nfet_01v8"}
M6_FIRST = {"w": 4.0, "l": 0.5, "model": "sky130_fd_pr__pfet_01v8", "trip_current": M6_TRIP_CURRENT}
M7 = {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"}
PRECHARGE_ERROR = 1e-4  # V left on C1 when compare rises
M2_SHARE = 1 / 20  # of R1

# LOGIC
# Every logic pfet can sit off with the full supply across it, so it is hvt.
LOGIC = {
    "nfet": {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
    "pfet": {"w": 0.84, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8_hvt"},
    "driver_nfet": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
    "driver_pfet": {"w": 2.0, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8_hvt"},
}
# The first inverter after M6 sees cmp_out rise slowly, so its pfet is weak
# and long to keep the crossing current small. Its threshold sets when each
# side's edge leaves, so its mismatch is offset: the kit gives 52 mV sigma
# for a 0.42 by 0.15 um nfet and 5.2 mV for 1.4 by 0.5 um (fogsize.mismatch,
# 60 copies), and 10 mV on the threshold moved the comparator's trip point
# by 0.27 mV at tt. With the 0.42 by 0.15 um nfet the offset of 40 samples
# was 2.47 mV. The devices keep the W / L of that first cut, 2.8 and 0.42.
# The kit's hvt pfet of 0.42 um width has a negative Dsub and Pclm at ss for
# lengths of 0.5 and 0.6 um, which ngspice's model check calls fatal.
SHARPENER = {
    "nfet": {"w": 1.4, "l": 0.5, "model": "sky130_fd_pr__nfet_01v8"},
    "pfet": {"w": 0.84, "l": 2.0, "model": "sky130_fd_pr__pfet_01v8_hvt"},
}
# A latch that shut on a data edge half way regenerates through its keeper,
# and that time is the comparator's resolution, so the keepers are short.
# Each keeper's gate is open only while its latch's input gate is shut. With
# keepers 0.5 and 1 um long the falling decision needed 175 uV at ff_hot.
FLOP_KEEPER = {
    "nfet": {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
    "pfet": {"w": 0.42, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8_hvt"},
}


def characterisation_devices(spec, m4=None, m6=None):
    return {
        "switch_n": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
        "switch_p": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8"},
        "m4": dict(m4 or M4_FIRST),
        "m6": dict(m6 or M6_FIRST),
        "r1": {"w": XHIGH_PO_WIDTH, "l": 10 * XHIGH_PO_WIDTH, "model": "sky130_fd_pr__res_xhigh_po"},
        "on": [dict(M1), dict(M2)],
    }


def mismatch_devices(devices, data, squares, vcm):
    """M4, M6 and R1 as characterised, each at its current at tt, for fogsize.mismatch."""
    _, vr1, current = offset_referral(data["tt"], squares, vcm)
    return {
        "m4": {**devices["m4"], "current": current},
        "m6": {key: devices["m6"][key] for key in ("w", "l", "model")} | {"current": devices["m6"]["trip_current"]},
        "r1": {"w": XHIGH_PO_WIDTH, "l": squares * XHIGH_PO_WIDTH, "model": devices["r1"]["model"],
               "current": current},
    }


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def cmp_out_load(c_out, data):
    """Side of the square MIM that, with the devices' CMP_OUT_LOAD, gives c_out at tt, at least the kit's least."""
    extra = max(c_out - CMP_OUT_LOAD, 0.0)
    return max(MIM_MIN_SIDE, up(math.sqrt(extra / data["mim_c_per_um2"]) - data["mim_dw"] * 1e6))


def mim_array(capacitance, data):
    """Square MIM units, at most 30 um a side, that together give the capacitance at this corner."""
    count = 1
    while True:
        side = math.sqrt(capacitance / count / data["mim_c_per_um2"]) - data["mim_dw"] * 1e6
        if side <= MIM_MAX_SIDE:
            return up(side), count
        count += 1


# POWER
def power(spec, data, unit_choice, bottom, top, comparator_choice, devices):
    fast = spec.corner("ff_hot")
    bits = fast.params["bits"]
    rate = fast.params["sample_rate"]
    vdd = fast.vdd
    corner = data["ff_hot"]
    c_unit = mim_capacitance(unit_choice.values["w"], unit_choice.values["l"], corner)
    units = 2 ** (bits // 2)

    # comparator: each side recharges C1 by dV_out and its cmp_out once a decision
    c1 = comparator_choice["c1"] * corner["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    comparator_power = 2 * bits * rate * vdd * (c1 * comparator_choice["dvout_fast"] + comparator_choice["c_out"] * vdd)

    # array: every unit charged across the input range twice a conversion, from vin and the references
    array_power = 2 * 2 * units * c_unit * fast.params["input_range"] ** 2 * rate

    # switch drivers: gate charge of every switch device, toggled twice a conversion,
    # with a top-plate switch on each of vx, vout and hold
    width = 3 * 2 * (units - 1) * (bottom.values["wn"] + bottom.values["wp"]) + 3 * (top.values["wn"] + top.values["wp"])
    gate = width * 1e-6 * 0.15e-6 * GATE_CAP
    driver_power = 2 * rate * gate * vdd ** 2

    # leakage: drivers with the full supply across one device, and the two off
    # paths of every bottom-plate switch between the references
    leak_driver = DRIVER_COUNT * FET_MIN_WIDTH * max(corner["leak_nfet"], corner["leak_pfet_hvt"])
    scale = max(bottom.values["wn"], bottom.values["wp"]) / devices["switch_n"]["w"]
    leak_switch = 2 * 2 * (units - 1) * scale * corner["leak_tg_off"]
    leak_m6 = 2 * devices["m6"]["w"] * corner["leak_pfet_long"]
    leakage_power = vdd * (leak_driver + leak_m6) + fast.params["input_range"] * leak_switch

    parts = {
        "comparator_uw": comparator_power * 1e6,
        "array_uw": array_power * 1e6,
        "drivers_uw": driver_power * 1e6,
        "leakage_uw": leakage_power * 1e6,
    }
    parts["total_uw"] = sum(parts.values())
    return {name: round(value, 4) for name, value in parts.items()}


# SIZING
VCM = 0.9


def size(spec, data, devices, coefficients, vx_parasitic=0.0, vcm=VCM):
    bits = spec.corner("tt").params["bits"]
    decision = spec.limit("decision_time") * 1e-9

    unit = unit_capacitor(spec, data)
    bridge = bridge_capacitor(unit.values, vx_parasitic, bits)
    c_unit_high = max(mim_capacitance(unit.values["w"], unit.values["l"], corner_data) for corner_data in data.values())
    bottom, top = switches(spec, data, c_unit_high, vcm, decision)
    hold = hold_load(spec, data, unit.values, bridge.values, vx_parasitic)
    ramp = comparator_for_noise(spec, data, vcm)

    r1_length = round(ramp["squares"] * devices["r1"]["w"], 2)
    r1 = Choice(
        device="R1",
        size=f"w {devices['r1']['w']:.2f} l {r1_length:.2f} um, {ramp['r1_tt'] / 1e3:.0f} kohm at tt",
        set_by=f"vcm ramp within {(decision - FLOP_DELAY) * 1e9 / RAMP_MARGIN:.0f} ns at ss_cold",
        margin=(decision - FLOP_DELAY) / ramp["ramp"],
        values={"w": devices["r1"]["w"], "l": r1_length, "model": devices["r1"]["model"],
                "ohm_tt": round(ramp["r1_tt"]), "ramp_ns": round(ramp["ramp"] * 1e9, 1)},
    )
    c1_side, c1_count = mim_array(ramp["c1"], data["tt"])
    c1 = Choice(
        device="C1",
        size=f"{c1_count} x w {c1_side:.2f} l {c1_side:.2f} um, {ramp['c1'] * 1e12:.2f} pF",
        set_by=f"ramp and precharge noise, {ramp['share']:.2f} of the noise variance, least charge with the cmp_out load",
        margin=spec.limit("noise") * 1e-6 / ramp["noise"],
        values={"w": c1_side, "l": c1_side, "m": c1_count, "pf": round(ramp["c1"] * 1e12, 3),
                "ratio_ff_hot": round(ramp["ratio"], 3), "noise_share": ramp["share"]},
    )
    load_side = cmp_out_load(ramp["c_out"], data["tt"])
    cmp_load = Choice(
        device="cmp_out load",
        size=f"w {load_side:.2f} l {load_side:.2f} um, {ramp['c_out'] * 1e15:.0f} fF with {CMP_OUT_LOAD * 1e15:g} fF of devices",
        set_by=f"M6 noise, {1 - ramp['share']:.2f} of the noise variance",
        margin=spec.limit("noise") * 1e-6 / ramp["noise"],
        values={"w": load_side, "l": load_side, "ff": round(ramp["c_out"] * 1e15, 1)},
    )
    noise = Choice(
        device="noise",
        size=f"{ramp['noise'] * 1e6:.1f} uV at {ramp['noise_corner']}",
        set_by="ramp, precharge and M6 of both sides, scaled by the noise bench",
        margin=spec.limit("noise") * 1e-6 / ramp["noise"],
        values={"uv": round(ramp["noise"] * 1e6, 1), "corner": ramp["noise_corner"],
                **{f"{name}_uv": round(value * 1e6, 1) for name, value in ramp["noise_terms"].items()}},
    )
    resolution = Choice(
        device="resolution",
        size=f"{ramp['resolution'] * 1e6:.1f} uV",
        set_by=f"equation (6) with a {FLOP_WINDOW * 1e12:g} ps window, worst corner",
        margin=spec.limit("resolution") * 1e-6 / ramp["resolution"],
        values={"uv": round(ramp["resolution"] * 1e6, 2), "flop_window_ps": FLOP_WINDOW * 1e12},
    )
    m4, m6 = devices["m4"], devices["m6"]
    offset = offset_estimate(spec, data, ramp, devices, coefficients, vcm)
    slow = spec.corner("ss_cold")
    _, phase, compare = settling_budget(slow, decision)
    precharge = (phase - compare - NONOVERLAP) / math.log(ramp["dvout_slow"] / PRECHARGE_ERROR)
    m1_margin = min(precharge / (data[name]["ron_m1"] * ramp["c1"] * data[name]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"])
                    for name in data)
    m2_margin = min(M2_SHARE * data[name]["r1_sheet"] * ramp["squares"] / data[name]["ron_m2"] for name in data)
    transistors = [
        Choice("M4", f"{short(m4['model'])} w {m4['w']:.2f} l {m4['l']:.2f} um",
               "offset: an equal share with M6 of what R1 leaves, W / L 2",
               offset.margin,
               {"w": m4["w"], "l": m4["l"], "model": m4["model"], "vr1_ss_cold_mv": round(ramp["vr1_slow"] * 1e3, 1),
                "vr1_ff_hot_mv": round(ramp["vr1_fast"] * 1e3, 1)}),
        Choice("M6", f"{short(m6['model'])} w {m6['w']:.2f} l {m6['l']:.2f} um",
               "offset: an equal share with M4 of what R1 leaves, W / L 8; at least 0.5 um long, as it sits "
               "off with the full supply across it",
               offset.margin, {**m6, "dvout_ss_cold_mv": round(ramp["dvout_slow"] * 1e3, 1),
                               "dvout_ff_hot_mv": round(ramp["dvout_fast"] * 1e3, 1)}),
        Choice("M1", f"{short(M1['model'])} w {M1['w']:.2f} l {M1['l']:.2f} um",
               f"precharge of C1 to {PRECHARGE_ERROR * 1e3:g} mV between compares, every corner",
               m1_margin, {key: M1[key] for key in ("w", "l", "model")}),
        Choice("M2", f"{short(M2['model'])} w {M2['w']:.2f} l {M2['l']:.2f} um",
               f"discharge switch above M4, at most {M2_SHARE:.2f} of R1, every corner",
               m2_margin, {key: M2[key] for key in ("w", "l", "model")}),
        Choice("M3", f"{short(M3['model'])} w {M3['w']:.2f} l {M3['l']:.2f} um", "dummy of M2, half its width",
               float("nan"), dict(M3)),
        Choice("M5", f"{short(M5['model'])} w {M5['w']:.2f} l {M5['l']:.2f} um", "clears the R1 node, minimum",
               float("nan"), dict(M5)),
        Choice("M7", f"{short(M7['model'])} w {M7['w']:.2f} l {M7['l']:.2f} um", "clears cmp_out, minimum",
               float("nan"), dict(M7)),
    ]
    logic = [
        Choice("logic", "nfet w 0.42, hvt pfet w 0.84, drivers twice that, l 0.15 um",
               "smallest devices; hvt pfets for leakage at ff_hot", float("nan"), dict(LOGIC)),
        Choice("sharpener", "nfet w 1.40 l 0.50, hvt pfet w 0.84 l 2.00 um",
               "first inverter on the slow cmp_out, long for its threshold's mismatch", float("nan"), dict(SHARPENER)),
        Choice("flip-flop keeper", "nfet w 0.42, hvt pfet w 0.42, l 0.15 um",
               "regeneration of a latch shut on a data edge, for the comparator's resolution",
               float("nan"), dict(FLOP_KEEPER)),
    ]
    estimate = power(spec, data, unit, bottom, top, ramp, devices)
    supply = Choice(
        device="core power",
        size=f"{estimate['total_uw']:.2f} uW at ff_hot",
        set_by="C1 charge, array, drivers and leakage",
        margin=spec.limit("core_power") / estimate["total_uw"],
        values=estimate,
    )
    if supply.margin < POWER_MARGIN:
        raise SizingError(f"core power estimate {estimate['total_uw']:.2f} uW leaves less than x{POWER_MARGIN:g} to the {spec.limit('core_power'):g} uW row")
    return [unit, bridge, bottom, top, hold, r1, c1, cmp_load, noise, resolution, offset, *transistors, *logic, supply]


# OUTPUT
def _value(value):
    if isinstance(value, np.generic):
        value = value.item()
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            return '"n/a"'
        return repr(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f'"{key}" = {_value(item)}' for key, item in value.items()) + " }"
    return '"' + str(value).replace('"', "'") + '"'


SECTIONS = {
    "C_U": "dac.unit", "C_S": "dac.bridge", "bottom-plate switch, one unit": "dac.switch_bottom",
    "top-plate switch": "dac.switch_top", "hold load": "dac.hold", "R1": "comparator.r1", "C1": "comparator.c1",
    "cmp_out load": "comparator.cmp_load", "noise": "estimate.noise",
    "resolution": "estimate.resolution", "offset": "estimate.offset", "M1": "comparator.m1", "M2": "comparator.m2", "M3": "comparator.m3",
    "M4": "comparator.m4", "M5": "comparator.m5", "M6": "comparator.m6", "M7": "comparator.m7",
    "core power": "estimate.power", "logic": "logic", "sharpener": "comparator.sharpener",
    "flip-flop keeper": "flop.keeper",
}


def render_toml(choices, source):
    lines = [f"# generated by {GENERATOR} from {source}", ""]
    lines += ["[assumptions]"]
    for name, value in (("flop_window_ps", FLOP_WINDOW * 1e12), ("flop_delay_ns", FLOP_DELAY * 1e9),
                        ("nonoverlap_ns", NONOVERLAP * 1e9), ("cmp_out_load_ff", CMP_OUT_LOAD * 1e15),
                        ("vcm", VCM), ("seeds", f"{SEEDS[0]} to {SEEDS[-1]}")):
        lines.append(f"{name} = {_value(round(value, 6) if isinstance(value, float) else value)}")
    for choice in choices:
        lines += ["", f"[{SECTIONS[choice.device]}]"]
        if choice.device in ("C_U", "C_S", "hold load", "C1", "cmp_out load"):
            lines.append('device = "sky130_fd_pr__cap_mim_m3_1"')
        for key, value in choice.values.items():
            lines.append(f"{key} = {_value(value)}")
        lines.append(f"set_by = {_value(choice.set_by)}")
        lines.append(f"margin = {_value(round(choice.margin, 3) if math.isfinite(choice.margin) else choice.margin)}")
    return "\n".join(lines) + "\n"


def render_table(choices):
    rows = [("device", "size", "set by", "margin")]
    for choice in choices:
        margin = f"x{choice.margin:.2f}" if math.isfinite(choice.margin) else "-"
        rows.append((choice.device, choice.size, choice.set_by, margin))
    widths = [max(len(row[k]) for row in rows) for k in range(4)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def run(spec, folder, vx_parasitic=0.0, vcm=VCM):
    """Characterise, measure the offset devices' mismatch, and size M4 and M6 until they settle."""
    folder = Path(folder)
    corners = [spec.corner(name) for name in ("tt", "ss_cold", "ff_hot")]
    devices = characterisation_devices(spec)
    data = characterise.characterise_all(corners, devices, folder / "pass_0")
    ramp = comparator_for_noise(spec, data, vcm)
    coefficients = mismatch.run(mismatch_devices(devices, data, ramp["squares"], vcm), spec.corner("tt"),
                                folder / "mismatch")
    for attempt in range(1, OFFSET_PASSES + 1):
        # M4 and M6 only grow from one pass to the next, so that the discrete
        # lengths, which move M6's trip level, cannot swing between two sizes
        m4, m6 = (max(new, devices[name], key=lambda device: device["w"] * device["l"])
                  for name, new in zip(("m4", "m6"), offset_devices(spec, data, ramp["squares"], vcm, coefficients)))
        if m4 == devices["m4"] and m6 == devices["m6"]:
            return size(spec, data, devices, coefficients, vx_parasitic, vcm), data
        devices = characterisation_devices(spec, m4, m6)
        data = characterise.characterise_all(corners, devices, folder / f"pass_{attempt}")
        ramp = comparator_for_noise(spec, data, vcm)
    raise SizingError(f"M4 and M6 still changed after {OFFSET_PASSES} characterisations")


def measured_note(measured, estimate):
    """The linearity bench's worst DNL of 40 samples at each corner beside the sizer's estimate."""
    if measured is None:
        return "- No linearity bench run is summarised here.\n"
    corners = ", ".join(f"{corner} {measured[corner]['dnl_worst']:.3f}" for corner in ("tt", "ss_cold", "ff_hot"))
    return (
        f"- The linearity bench's worst DNL of 40 samples on the adc_core schematic is {corners} LSB, against "
        f"the {estimate} LSB above, from the run that design/linearity.toml names ({measured['run']}). Its "
        "samples use the kit's mismatch models, and the schematic adds about 0.2 LSB at the 32-code carries "
        "because C_S absorbs no parasitic on vx; the linearity note compares the two in full.\n"
    )


def render_document(choices, table, measured=None):
    values = {choice.device: choice.values for choice in choices}
    unit, c1, m4, m6, hold = values["C_U"], values["C1"], values["M4"], values["M6"], values["hold load"]
    offset, noise = values["offset"], values["noise"]
    return (
        f"<!-- generated by {GENERATOR} --sizes design/sizes.toml --doc doc/sizing.md --measured design/linearity.toml -->\n"
        "# First-cut sizes\n\n"
        "The sizer picks each device from the specification's corners and rows, with device data from "
        "ngspice characterisations at tt, ss_cold and ff_hot, repeated with the new M4 and M6 until they "
        "settle, and the kit's mismatch of M4, M6 and R1 at tt. Each row names the constraint that set "
        "the size and the margin to it. The assumptions are listed in design/sizes.toml. Of these "
        "figures the unit's worst DNL is set beside a bench's measurement in the notes below, and the offset "
        "is measured by the comparator bench; the others are estimates.\n\n"
        "```\n" + table + "```\n\n"
        "## Notes\n\n"
        f"- The unit is set by mismatch. Our numpy Monte Carlo gives sigma(DNL) at 511/512 of "
        f"{unit['sigma_dnl_511']} LSB over {SIGMA_SAMPLES} samples, against {unit['sigma_dnl_511_formula']} LSB "
        f"from the formula, and a worst DNL of 40 samples of {unit['worst_dnl_40']} LSB at nominal dw. Its seeds "
        "are numpy's 1 to 40, not the ones signoff gives ngspice.\n"
        + measured_note(measured, unit["worst_dnl_40"]) +
        "- C_S absorbs no parasitic yet. The layout loop will feed it the extracted capacitance on vx.\n"
        "- Mid-rail at ss_cold both halves of a transmission gate are nearly off, so the top-plate switch, "
        "which only passes vcm, is mostly pfet.\n"
        f"- M6 is a pfet_01v8 {m6['w']:g} by {m6['l']:g} um, and it trips only after the C1 node has fallen by "
        f"{m6['dvout_ss_cold_mv']:.0f} mV at ss_cold and {m6['dvout_ff_hot_mv']:.0f} mV at ff_hot. "
        f"That keeps r = V_R1/dV_out near {c1['ratio_ff_hot']:.2f}, so C1 stays small, but it takes M4's "
        "drain close to its source at ss_cold. The comparator bench prints M4's margin from saturation.\n"
        f"- The noise estimate counts the ramp, the precharge and M6's noise through the cmp_out crossing, "
        f"{noise['ramp_uv']}, {noise['precharge_uv']} and {noise['m6_uv']} uV of both sides at "
        f"{noise['corner']}, each scaled by the noise bench's measurement over the formula on the comparator "
        f"with C1 0.571 pF (x{NOISE_SCALE['ramp']:g}, x{NOISE_SCALE['precharge']:g} and x{NOISE_SCALE['m6']:g} "
        "in variance). M6's term does not fall with C1 but with the load on cmp_out, so the sizer shares the "
        "noise between C1 and that load for the least charge a decision, "
        f"{c1['noise_share']:.2f} of the variance to C1. The noise bench measures the sum on the schematic "
        "(Noise bench, section Results).\n"
        f"- The offset is sized from the kit's mismatch models: {offset['a_m4_mv_um']} mV um for M4, "
        f"{offset['a_m6_mv_um']} mV um for M6 and {offset['a_r1_percent_um']} % um for R1, each the spread of "
        "60 copies at tt times the root of the copy's area (fogsize.mismatch, seed 1). R1 is drawn "
        f"{XHIGH_PO_WIDTH} um wide, and M4 and M6 share what it leaves of the offset row over a x{OFFSET_MARGIN:g} "
        f"margin: {offset['m4_mv']} mV from M4, {offset['r1_mv']} mV from R1 and {offset['m6_mv']} mV from M6, "
        f"{offset['sigma_mv']} mV in all. The comparator bench measures the sigma of 40 samples on the "
        "schematic (Comparator bench, section Offset).\n"
        f"- M4's gate ({m4['w'] * m4['l']:.1f} um2) kicks back onto the floating vout when compare rises. The "
        f"comparator's other input is the node hold, {hold['units']} units of the unit's geometry reset to vcm "
        "by a copy of vout's top-plate switch, so the kickback and the top-plate injection move both inputs "
        f"alike. The hold load adds its own kT/C, {hold['ktc_uv_hot']} uV rms on {hold['pf_hot']} pF at the "
        "hottest corner, sampled "
        "once a conversion.\n"
    )
