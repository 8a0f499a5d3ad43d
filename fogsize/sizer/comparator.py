import math

from fogsize import characterise, equations
from fogsize.sizer import (BOLTZMANN, CMP_OUT_LOAD, FLOP_DELAY, FLOP_WINDOW, MIM_MIN_SIDE, NOISE_MARGIN, NONOVERLAP,
                           OFFSET_MARGIN, RAMP_MARGIN, RESOLUTION_MARGIN, XHIGH_PO_WIDTH, Choice, SizingError,
                           NOISE_SCALE, first_cut, kelvin, up)
from fogsize.sizer.array import mim_array
from fogsize.sizer.switches import settling_budget


# OPERATING POINT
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
NOISE_SHARES = tuple(k / 20 for k in range(1, 20))  # of the noise variance given to C1, the rest to cmp_out


def noise_terms(data, corner, squares, vcm, scale=NOISE_SCALE):
    """Per-side variances at the input in V^2 for C1 of 1 F at tt and C_out of 1 F, scaled as measured."""
    found = data[corner.name]
    k, vr1, current = offset_referral(found, squares, vcm)
    _, g_m, _ = m4_small_signal(found, vr1)
    r1 = found["r1_sheet"] * squares
    thermal = BOLTZMANN * kelvin(corner.temp)
    drop = found["m6_vtrip"]
    c1_per_farad = found["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    return {
        "ramp": scale["ramp"] * 4 * thermal * (r1 + GAMMA / g_m) * current / (2 * c1_per_farad * drop),
        "precharge": scale["precharge"] * thermal / c1_per_farad * (k / drop) ** 2,
        "m6": scale["m6"] * (M6_SLOPE_FACTOR * thermal / CHARGE * k / drop) ** 2
        * M6_NOISE_RATIO * CHARGE / CMP_OUT_SWING,
    }


def comparator(spec, data, vcm, share, corrections=None):
    """R1, C1 and the cmp_out load with this share of the noise variance given to C1's terms.

    The corrections scale the noise terms, the ramp and the resolution to
    what the benches measured of an earlier design.
    """
    corrections = corrections or first_cut()
    target = spec.limit("noise") * 1e-6 / NOISE_MARGIN
    decision_limit = spec.limit("decision_time") * 1e-9 / RAMP_MARGIN
    resolution_limit = spec.limit("resolution") * 1e-6 / RESOLUTION_MARGIN
    ramp_scale, resolution_scale = corrections["ramp_scale"], corrections["resolution_scale"]
    corners = [spec.corner(name) for name in ("tt", "ss_cold", "ff_hot")]

    # R1 in squares of xhigh_po: the longest whose decision at ss_cold keeps the margin
    best = None
    for squares in range(4, 400):
        vr1_fast, r1_fast = operating_point(data["ff_hot"], squares, vcm)
        vr1_slow, r1_slow = operating_point(data["ss_cold"], squares, vcm)
        dvout_fast, dvout_slow = data["ff_hot"]["m6_vtrip"], data["ss_cold"]["m6_vtrip"]

        # C1 and the cmp_out load from the noise of both sides, at the worst corner of each
        terms = {corner.name: noise_terms(data, corner, squares, vcm, corrections["noise_scale"]) for corner in corners}
        c1 = max(2 * (found["ramp"] + found["precharge"]) for found in terms.values()) / (share * target ** 2)
        c_out = max(2 * found["m6"] for found in terms.values()) / ((1 - share) * target ** 2)
        c1_slow = c1 * data["ss_cold"]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
        c1_fast = c1 * data["ff_hot"]["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
        ramp = r1_slow * c1_slow * dvout_slow / vr1_slow
        resolution = max(
            equations.resolution(FLOP_WINDOW, r1_fast * c1_fast, vr1_fast, dvout_fast),
            equations.resolution(FLOP_WINDOW, r1_slow * c1_slow, vr1_slow, dvout_slow),
        )
        if ramp * ramp_scale + FLOP_DELAY > decision_limit:
            break
        noise = {name: math.sqrt(2 * ((found["ramp"] + found["precharge"]) / c1 + found["m6"] / c_out))
                 for name, found in terms.items()}
        worst = max(noise, key=noise.get)
        best = {
            "squares": squares, "r1_tt": data["tt"]["r1_sheet"] * squares, "c1": c1, "c_out": c_out,
            "vr1_fast": vr1_fast, "vr1_slow": vr1_slow, "dvout_fast": dvout_fast, "dvout_slow": dvout_slow,
            "ramp": ramp, "decision": ramp * ramp_scale + FLOP_DELAY, "resolution_unscaled": resolution,
            "resolution": resolution * resolution_scale, "ratio": vr1_fast / dvout_fast, "share": share,
            "noise": noise[worst], "noise_corner": worst,
            "noise_terms": {name: math.sqrt(2 * value / (c_out if name == "m6" else c1))
                            for name, value in terms[worst].items()},
            "noise_by_corner": {corner: {name: math.sqrt(2 * value / (c_out if name == "m6" else c1))
                                         for name, value in found.items()} for corner, found in terms.items()},
        }
    if best is None:
        raise SizingError(f"no R1 of 4 squares or more decides within {decision_limit * 1e9:.0f} ns at ss_cold")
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


def comparator_for_noise(spec, data, vcm, corrections=None):
    """The comparator of least charge a decision over the shares of the noise between C1 and cmp_out."""
    found, reasons = [], []
    for share in NOISE_SHARES:
        try:
            found.append(comparator(spec, data, vcm, share, corrections))
        except SizingError as error:
            reasons.append(f"{share:.2f}: {error}")
    if not found:
        raise SizingError("no share of the noise between C1 and cmp_out gives a comparator; " + "; ".join(reasons))
    return min(found, key=lambda candidate: charge_per_decision(spec, data, candidate))


# COMPARATOR DEVICES
M6_TRIP_CURRENT = 2e-6  # where the characterisation reads M6's trip; the noise bench reads about 3.6 uA at the edge at tt
M4_ASPECT = 2.0  # W / L, which with R1 sets V_R1
M6_ASPECT = 8.0  # W / L, which with the trip current sets dV_out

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


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def cmp_out_load(c_out, data):
    """Side of the square MIM that, with the devices' CMP_OUT_LOAD, gives c_out at tt, at least the kit's least."""
    extra = max(c_out - CMP_OUT_LOAD, 0.0)
    return max(MIM_MIN_SIDE, up(math.sqrt(extra / data["mim_c_per_um2"]) - data["mim_dw"] * 1e6))


# ROWS
def comparator_choices(spec, data, ramp, devices, coefficients, vcm):
    """R1, C1, the cmp_out load, the noise, resolution and offset estimates and M1 to M7 of this comparator."""
    decision = spec.limit("decision_time") * 1e-9

    r1_length = round(ramp["squares"] * devices["r1"]["w"], 2)
    r1 = Choice(
        device="R1",
        size=f"w {devices['r1']['w']:.2f} l {r1_length:.2f} um, {ramp['r1_tt'] / 1e3:.0f} kohm at tt",
        set_by=f"decision within {decision * 1e9 / RAMP_MARGIN:.0f} ns at ss_cold",
        margin=decision / ramp["decision"],
        values={"w": devices["r1"]["w"], "l": r1_length, "model": devices["r1"]["model"],
                "ohm_tt": round(ramp["r1_tt"]), "ramp_ns": round(ramp["ramp"] * 1e9, 1),
                "decision_ns": round(ramp["decision"] * 1e9, 1)},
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
                **{f"{name}_uv": round(value * 1e6, 1) for name, value in ramp["noise_terms"].items()},
                **{f"{corner}_{name}_uv": round(value * 1e6, 2) for corner, found in ramp["noise_by_corner"].items()
                   for name, value in found.items()}},
    )
    resolution = Choice(
        device="resolution",
        size=f"{ramp['resolution'] * 1e6:.1f} uV",
        set_by=f"equation (6) with a {FLOP_WINDOW * 1e12:g} ps window, worst corner",
        margin=spec.limit("resolution") * 1e-6 / ramp["resolution"],
        values={"uv": round(ramp["resolution"] * 1e6, 2), "uv_unscaled": round(ramp["resolution_unscaled"] * 1e6, 3),
                "flop_window_ps": FLOP_WINDOW * 1e12},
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
    return [r1, c1, cmp_load, noise, resolution, offset, *transistors]
