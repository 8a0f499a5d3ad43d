from fogsize.sizer import DRIVER_COUNT, FET_MIN_WIDTH, POWER_MARGIN, Choice, SizingError, mim_capacitance
from fogsize.sizer.comparator import M2, M3, M5, M7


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


# POWER
GATE_CAP = 8.4e-3  # F/m2 of thin gate oxide, 4.1 nm
FLOP_GATE_AREA = 2.93  # um2, the gates of tdc_flop's 24 devices, each taken as toggled once a decision


def gate_area(*devices):
    return sum(device["w"] * device["l"] for device in devices)


def logic_charge(vdd):
    """Charge from the supply a decision for the comparator's logic: sharpeners, edge gates, compare line and flip-flop."""
    inverter = gate_area(LOGIC["nfet"], LOGIC["pfet"])
    driver = gate_area(LOGIC["driver_nfet"], LOGIC["driver_pfet"])
    sharpeners = 2 * gate_area(SHARPENER["nfet"], SHARPENER["pfet"])
    edges = 2 * (2 * inverter + driver)  # the second sharpener, the NOR and the flip-flop's input
    compare = 2 * gate_area(M2, M3, M5, M7) + 4 * inverter
    return (sharpeners + edges + compare + FLOP_GATE_AREA) * 1e-12 * GATE_CAP * vdd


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
    logic_power = bits * rate * vdd * logic_charge(vdd)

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
        "logic_uw": logic_power * 1e6,
        "array_uw": array_power * 1e6,
        "drivers_uw": driver_power * 1e6,
        "leakage_uw": leakage_power * 1e6,
    }
    parts["total_uw"] = sum(parts.values())
    return {name: round(value, 4) for name, value in parts.items()}


# ROWS
def logic_choices():
    return [
        Choice("logic", "nfet w 0.42, hvt pfet w 0.84, drivers twice that, l 0.15 um",
               "smallest devices; hvt pfets for leakage at ff_hot", float("nan"), dict(LOGIC)),
        Choice("sharpener", "nfet w 1.40 l 0.50, hvt pfet w 0.84 l 2.00 um",
               "first inverter on the slow cmp_out, long for its threshold's mismatch", float("nan"), dict(SHARPENER)),
        Choice("flip-flop keeper", "nfet w 0.42, hvt pfet w 0.42, l 0.15 um",
               "regeneration of a latch shut on a data edge, for the comparator's resolution",
               float("nan"), dict(FLOP_KEEPER)),
    ]


def power_choice(spec, data, unit, bottom, top, ramp, devices):
    estimate = power(spec, data, unit, bottom, top, ramp, devices)
    supply = Choice(
        device="core power",
        size=f"{estimate['total_uw']:.2f} uW at ff_hot",
        set_by="C1 and cmp_out charge, comparator logic, array, drivers and leakage",
        margin=spec.limit("core_power") / estimate["total_uw"],
        values=estimate,
    )
    if supply.margin < POWER_MARGIN:
        raise SizingError(f"core power estimate {estimate['total_uw']:.2f} uW leaves less than x{POWER_MARGIN:g} to the {spec.limit('core_power'):g} uW row")
    return supply
