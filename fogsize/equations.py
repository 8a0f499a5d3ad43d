import math

BOLTZMANN = 1.380649e-23  # J/K
MIM_MISMATCH = 0.0047  # relative sigma of one MIM for 1 um2 of effective area
MAX_ENOB = 30


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _split_bits(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 2 or bits % 2:
        raise ValueError(f"bits must be an even whole number of at least 2, so that the split point N/2 is whole, got {bits!r}")
    return 2 ** (bits // 2)


# SECTION III, EQUATION 1
def split_capacitor(c_unit, bits):
    units = _split_bits(bits)
    return units / (units - 1) * _positive("c_unit", c_unit)


# SECTION V, EQUATION 4
def total_capacitance(c_unit, bits):
    return _positive("c_unit", c_unit) * (_split_bits(bits) + 1)


# SECTION V, EQUATION 5
def ktc_bound(bits, temperature, input_range):
    units = _split_bits(bits)
    _positive("temperature", temperature)
    _positive("input_range", input_range)
    return 24 * BOLTZMANN * temperature * 2 ** (2 * bits) / (input_range ** 2 * (units + 1))


def meets_ktc_bound(c_unit, bits, temperature, input_range):
    return _positive("c_unit", c_unit) >= ktc_bound(bits, temperature, input_range)


# SECTION VI, EQUATION 6
def resolution(window, r1_c1, v_r1, dv_out):
    """Smallest input difference the comparator decides: window V_R1^2 / (R1 C1 dV_out)."""
    _positive("window", window)
    _positive("r1_c1", r1_c1)
    _positive("v_r1", v_r1)
    _positive("dv_out", dv_out)
    return window * v_r1 ** 2 / (r1_c1 * dv_out)


# FIGURE OF MERIT
def walden(power, enob, sample_rate):
    _positive("power", power)
    _positive("sample_rate", sample_rate)
    if not isinstance(enob, (int, float)) or isinstance(enob, bool) or not math.isfinite(enob):
        raise ValueError(f"enob must be a finite number, got {enob!r}")
    if enob > MAX_ENOB:
        raise ValueError(f"enob above {MAX_ENOB} bits is not a converter, got {enob!r}")
    return power / (2 ** enob * sample_rate)


# MATCHING AT THE MID-SCALE CARRY
# At 511/512 the MSB group of 2^(N/2 - 1) units is compared with the other
# 2^(N/2 - 1) - 1 units of its side, each worth 2^(N/2) LSB. The LSB side
# adds less than one LSB unit's worth of variance and is left out.
def _carry_units(bits):
    units = _split_bits(bits)
    return units, units - 1


def sigma_dnl_midscale(area_um2, bits=10, mismatch=MIM_MISMATCH):
    """Sigma of DNL at the mid-scale carry, in LSB, for units of this effective area."""
    lsb_per_unit, compared = _carry_units(bits)
    sigma_unit = _positive("mismatch", mismatch) / math.sqrt(_positive("area_um2", area_um2))
    return lsb_per_unit * math.sqrt(compared) * sigma_unit


def area_for_sigma(sigma_lsb, bits=10, mismatch=MIM_MISMATCH):
    """Effective unit area in um2 that gives this sigma of DNL at the mid-scale carry."""
    lsb_per_unit, compared = _carry_units(bits)
    scale = lsb_per_unit * math.sqrt(compared) * _positive("mismatch", mismatch)
    return (scale / _positive("sigma_lsb", sigma_lsb)) ** 2


def comparator_noise(c1, temperature, v_r1, dv_out):
    """Input-referred noise of one side of the time-domain comparator, sqrt(kT/C1 (2r + r^2)) with r = V_R1 / dV_out.

    2r is the ramp's discharge noise and r^2 the reset noise that M1 leaves
    on C1, each referred to the input. temperature in Celsius.
    """
    _positive("C1", c1)
    _positive("V_R1", v_r1)
    _positive("dV_out", dv_out)
    ratio = v_r1 / dv_out
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / c1 * (2 * ratio + ratio ** 2))
