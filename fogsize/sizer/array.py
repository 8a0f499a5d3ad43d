import math

import numpy as np

from fogsize import behavioural, equations, sizes
from fogsize.sizer import (BOLTZMANN, DNL_MARGIN, GRID, KTC_MARGIN, MIM_MAX_SIDE, MIM_MIN_SIDE, SEEDS,
                           SIGMA_SAMPLES, Choice, SizingError, kelvin, mim_capacitance, up)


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
def bridge_capacitor(unit, vx_parasitic, bits=10, unit_wiring=0.0, bridge_wiring=0.0):
    """C_S = (2^(N/2) C_U + C_PX) / (2^(N/2) - 1), drawn on effective dimensions.

    On an extraction each unit carries unit_wiring beside its MIM, from its
    bottom plate's wiring to its own top net, and the wiring of vx and vout
    puts bridge_wiring beside C_S, so C_S's MIM is drawn that much smaller.
    """
    units = 2 ** (bits // 2)
    dw = sizes.MIM_DW_UM["nom"]
    per_area = sizes.MIM_FF_PER_UM2 * 1e-15
    unit_area = sizes.effective_area(unit["w"], unit["l"])
    target = ((units * (unit_area + unit_wiring / per_area) + vx_parasitic / per_area) / (units - 1)
              - bridge_wiring / per_area)
    if target <= 0:
        raise SizingError(f"C_S would have no MIM: {bridge_wiring * 1e15:g} fF of wiring beside it is more than it needs")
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
        set_by=f"(2^(N/2) C_U + C_PX) / (2^(N/2) - 1) with C_PX {vx_parasitic * 1e15:g} fF"
               + (f", less {bridge_wiring * 1e15:g} fF of wiring beside C_S and with {unit_wiring * 1e15:g} fF beside each unit"
                  if unit_wiring or bridge_wiring else ""),
        margin=float("nan"),
        values={
            "w": w, "l": l,
            "effective_area_um2": round((w + dw) * (l + dw), 4),
            "target_area_um2": round(target, 4),
            "area_error": round(error, 6),
            "ratio_error_by_cap_corner": corners,
            "vx_parasitic_fF": vx_parasitic * 1e15,
            "unit_wiring_fF": round(unit_wiring * 1e15, 4),
            "bridge_wiring_fF": round(bridge_wiring * 1e15, 4),
        },
    )


def bridge_trim(bit_weights, bridge_units, bits=10):
    """C_PX in units of C_U, from the weights at vout of a split array whose C_S is bridge_units units.

    The LSB side's bits hold 2^(N/2) - 1 units and the next bit one unit of
    the MSB side, so their weights' ratio over 2^(N/2) - 1 is the LSB side's
    attenuation C_S / (C_S + 2^(N/2) C_U + C_PX). The bridge that absorbs
    C_PX is then (2^(N/2) + C_PX) / (2^(N/2) - 1) units. The weights may
    come from a bench on the schematic or from an extraction.
    """
    half = bits // 2
    units = 2 ** half
    if len(bit_weights) < half + 1 or min(bit_weights[:half + 1]) <= 0:
        raise SizingError(f"the bit weights are fewer than {half + 1} or not all positive")
    attenuation = sum(bit_weights[:half]) / ((units - 1) * bit_weights[half])
    return bridge_units / attenuation - bridge_units - units


# HOLD LOAD
# The comparator's reference input sits on its own node with the capacitance
# that vout sees, so M4's channel charge moves both inputs alike at compare.
# The last unit is the trim: drawn wider by what C_PX adds to vout through
# C_S, because the smallest MIM device that the kit draws (2 um a side,
# about 9 fF) is several times the few femtofarads to be matched.
def hold_load(spec, data, unit, bridge, vx_parasitic=0.0, offset=0.0):
    """2^(N/2) + 1 units of the unit's geometry, the last one trimmed, against the MSB units plus C_S in series with the LSB side.

    The reckoning counts MIMs only. offset is what an extraction found on
    vout beyond hold, wiring and all, when the layout was drawn from this
    reckoning with the offset before it, and the trim unit grows by it.
    """
    hot = max(spec.corners.values(), key=lambda corner: corner.temp)
    units = 2 ** (hot.params["bits"] // 2)
    per_area = sizes.MIM_FF_PER_UM2 * 1e-15
    parasitic_area = vx_parasitic / per_area

    def vout_area(cap):
        unit_area = sizes.effective_area(unit["w"], unit["l"], cap)
        bridge_area = sizes.effective_area(bridge["w"], bridge["l"], cap)
        lsb_side = units * unit_area + parasitic_area
        return units * unit_area + bridge_area * lsb_side / (bridge_area + lsb_side)

    # the trim keeps the unit's length, so that it fits the rows, and takes
    # the rest in its width, which the dummy column widens for
    trim_area = vout_area("nom") - units * sizes.effective_area(unit["w"], unit["l"]) + offset / per_area
    dw = sizes.MIM_DW_UM["nom"]
    trim_l = unit["l"]
    trim = round(trim_area / (trim_l + dw) - dw, 2)
    if not MIM_MIN_SIDE <= trim <= MIM_MAX_SIDE:
        raise SizingError(f"hold's trim unit would be {trim:g} um wide, outside the kit's {MIM_MIN_SIDE:g} to {MIM_MAX_SIDE:g} um")
    errors = {}
    for cap in sizes.MIM_DW_UM:
        hold_area = units * sizes.effective_area(unit["w"], unit["l"], cap) + sizes.effective_area(trim, trim_l, cap)
        errors[cap] = round(hold_area / (vout_area(cap) + offset / per_area) - 1, 6)
    c_hold = units * mim_capacitance(unit["w"], unit["l"], data[hot.name]) + mim_capacitance(trim, trim_l, data[hot.name])
    return Choice(
        device="hold load",
        size=f"{units} x w {unit['w']:.2f} l {unit['l']:.2f} um and a trim unit w {trim:.2f} l {trim_l:.2f} um",
        set_by=f"2^(N/2) + 1 units, the capacitance that vout sees, with C_PX {vx_parasitic * 1e15:g} fF"
               + (f" and {offset * 1e15:g} fF more from the extraction" if offset else ""),
        margin=float("nan"),
        values={"units": units + 1, "w": unit["w"], "l": unit["l"], "trim_w": trim, "trim_l": trim_l,
                "extraction_offset_fF": round(offset * 1e15, 4),
                "capacitance_error_by_cap_corner": errors,
                "pf_hot": round(c_hold * 1e12, 3),
                "ktc_uv_hot": round(math.sqrt(BOLTZMANN * kelvin(hot.temp) / c_hold) * 1e6, 1)},
    )


# MIM ARRAY
def mim_array(capacitance, data):
    """Square MIM units, at most 30 um a side, that together give the capacitance at this corner."""
    count = 1
    while True:
        side = math.sqrt(capacitance / count / data["mim_c_per_um2"]) - data["mim_dw"] * 1e6
        if side <= MIM_MAX_SIDE:
            return up(side), count
        count += 1
