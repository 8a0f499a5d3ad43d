import math

from fogsize import sequencer
from fogsize.sizer import FET_MIN_WIDTH, NONOVERLAP, TAU_MARGIN, Choice, SizingError, up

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


def switches(spec, data, c_unit_high, vcm, decision_time, top_scale=1.0):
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

    # top plate: holds each side's 33 units at vcm through the sampling phase;
    # the iteration widens it by top_scale where the bench leaves a residue
    units = 2 ** (slow.params["bits"] // 2) + 1
    tau_sample = phase / math.log(4 * 2 ** slow.params["bits"])
    r_top = tau_sample / (TAU_MARGIN * units * c_unit_high * top_scale)
    tn, tp = transmission_gate(conductances(data["ss_cold"], vcm, vcm), r_top)
    r_top_worst = worst_resistance(data["ss_cold"], vcm, vcm, tn, tp)
    top = Choice(
        device="top-plate switch",
        size=f"n {tn:.2f} p {tp:.2f} / 0.15 um",
        set_by=f"reset of {units} units at vcm within the sampling phase at ss_cold"
               + (f", widened x{top_scale:.3f} for the bench's residue" if top_scale != 1.0 else ""),
        margin=tau_sample / (r_top_worst * units * c_unit_high),
        values={"wn": tn, "wp": tp, "l": 0.15, "nfet_model": SWITCH_N, "pfet_model": SWITCH_P,
                "ron_worst_ohm": round(r_top_worst), "widened": round(top_scale, 4)},
    )
    return bottom, top
