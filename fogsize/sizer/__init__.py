import math
from dataclasses import dataclass, field
from pathlib import Path

from fogsize import equations, sizes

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

# COMMON MODE
VCM = 0.9

# FIRST CUT
# The corrections of the estimates before any iteration: the noise bench's
# figure over the estimate of each noise term, in variance at ff_hot, on the
# comparator schematic with C1 0.571 pF, and none other. The ngspice
# iteration replaces them with what its benches measured.
NOISE_SCALE = {"ramp": 2.75, "precharge": 1.98, "m6": 1.45}


def first_cut():
    return {"noise_scale": dict(NOISE_SCALE), "ramp_scale": 1.0, "resolution_scale": 1.0, "top_scale": 1.0,
            "vx_parasitic_ff": 0.0}


class SizingError(ValueError):
    pass


def slack(value, bound, sense):
    """Bound over value for a "max", value over bound for a "min": at least 1 where the bound holds."""
    if sense == "max":
        return math.inf if value <= 0 else bound / value
    return value / bound if bound > 0 else (math.inf if value >= bound else 0.0)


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


# BLOCKS
# The blocks take the names above from this package, so they are imported
# after them. Here sizer.comparator and sizer.switches are the functions, which
# hide the modules of the same names.
from fogsize.sizer.array import bridge_capacitor, hold_load, unit_capacitor
from fogsize.sizer.comparator import (M1, M4_ASPECT, M6_FIRST, NOISE_SHARES, cmp_out_load, comparator,
                                      comparator_choices, comparator_for_noise, m4_small_signal, noise_terms,
                                      offset_devices, offset_referral, offset_terms, operating_point)
from fogsize.sizer.power import GATE_CAP, logic_choices, power_choice
from fogsize.sizer.report import render_document, render_table, render_toml
from fogsize.sizer.stages import (OFFSET_PASSES, characterisation, characterisation_devices, mismatch_devices,
                                  mismatch_run, offset_passes)
from fogsize.sizer.switches import settling_budget, switches


# SIZING
def size(spec, data, devices, coefficients, vcm=VCM, corrections=None, trim=None):
    """Every block's choice. trim, the extraction's C_S and hold trims, replaces the schematic's parasitic on vx."""
    corrections = corrections or first_cut()
    bits = spec.corner("tt").params["bits"]
    decision = spec.limit("decision_time") * 1e-9
    trim = {"vx_parasitic_ff": corrections["vx_parasitic_ff"], "unit_wiring_ff": 0.0, "bridge_wiring_ff": 0.0,
            "hold_offset_ff": 0.0, **(trim or {})}
    vx_parasitic, unit_wiring, bridge_wiring, offset = (
        trim[key] * 1e-15 for key in ("vx_parasitic_ff", "unit_wiring_ff", "bridge_wiring_ff", "hold_offset_ff"))

    unit = unit_capacitor(spec, data)
    bridge = bridge_capacitor(unit.values, vx_parasitic, bits, unit_wiring, bridge_wiring)
    c_unit_high = max(mim_capacitance(unit.values["w"], unit.values["l"], corner_data) for corner_data in data.values())
    bottom, top = switches(spec, data, c_unit_high, vcm, decision, corrections["top_scale"])
    hold = hold_load(spec, data, unit.values, bridge.values, vx_parasitic, offset)

    ramp = comparator_for_noise(spec, data, vcm, corrections)
    comparator_rows = comparator_choices(spec, data, ramp, devices, coefficients, vcm)
    supply = power_choice(spec, data, unit, bottom, top, ramp, devices)
    return [unit, bridge, bottom, top, hold, *comparator_rows, *logic_choices(), supply]


def run(spec, folder, corrections=None, vcm=VCM, trim=None):
    """Characterise, measure the offset devices' mismatch and settle M4 and M6, then size every block on the last pass."""
    folder = Path(folder)
    corrections = corrections or first_cut()
    devices = characterisation_devices(spec)
    data = characterisation(spec, devices, folder / "pass_0")
    coefficients = mismatch_run(spec, devices, data, folder / "mismatch", vcm, corrections)
    devices, data = offset_passes(spec, devices, data, coefficients, folder, vcm, corrections)
    return size(spec, data, devices, coefficients, vcm, corrections, trim), data
