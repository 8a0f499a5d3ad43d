import numpy as np

from fogsize import sizes

def array_capacitors(c_unit, c_bridge, bits=10):
    """Nominal capacitors of the split array as a dict of arrays, one entry a unit."""
    if not isinstance(bits, int) or bits < 2 or bits % 2:
        raise ValueError(f"bits must be even and at least 2, got {bits!r}")
    units = 2 ** (bits // 2)
    return {
        "lsb": np.full(units, float(c_unit)),
        "msb": np.full(units, float(c_unit)),
        "bridge": float(c_bridge),
    }


def group_index(bits=10):
    """Unit index ranges of each bit group on one side; the last unit is the termination."""
    half = bits // 2
    ranges, start = [], 0
    for k in range(half):
        size = 2 ** k
        ranges.append((start, start + size))
        start += size
    return ranges


def weights(lsb, msb, bridge, vx_parasitic=0.0, vout_parasitic=0.0, bits=10):
    """Weight of each bit at vout, bit 0 first, and the weight of vin.

    Every unit but the MSB termination samples vin, so vin's weight is the sum
    of all unit weights less that termination's.
    """
    lsb, msb = np.asarray(lsb, dtype=float), np.asarray(msb, dtype=float)
    out_total = msb.sum() + bridge + vout_parasitic
    x_total = lsb.sum() + bridge + vx_parasitic
    determinant = out_total * x_total - bridge ** 2
    msb_gain = x_total / determinant
    lsb_gain = bridge / determinant

    ranges = group_index(bits)
    bit_weights = [lsb[a:b].sum() * lsb_gain for a, b in ranges]
    bit_weights += [msb[a:b].sum() * msb_gain for a, b in ranges]
    vin = lsb.sum() * lsb_gain + msb[:-1].sum() * msb_gain
    return np.array(bit_weights), vin


def levels(bit_weights):
    bits = len(bit_weights)
    codes = np.arange(2 ** bits)
    table = (codes[:, None] >> np.arange(bits)) & 1
    return table @ np.asarray(bit_weights, dtype=float)


def linearity(bit_weights):
    """DNL and INL in LSB against the end-point line, from the DAC's transition levels.

    The transition into code c lies at the DAC level of c. Widths that come out
    negative are kept, so a non-monotonic array shows as DNL below -1.
    """
    transitions = levels(bit_weights)[1:]
    if len(transitions) < 3:
        raise ValueError("need at least two bits")
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(len(transitions))
    return dnl, inl


def carry_dnl(dnl, code):
    """DNL of the code just below a carry, e.g. code 511 for the 511/512 carry."""
    return dnl[code - 1]


def monte_carlo(c_unit_area, c_bridge_area, seeds, mismatch=0.0047, vx_parasitic_ratio=0.0, bits=10):
    """Worst |DNL| and the DNL at the mid-scale carry for each seed.

    Capacitances are in units of the nominal unit. Each MIM varies by
    mismatch / sqrt(effective area in um2), as the kit's model does.
    """
    units = 2 ** (bits // 2)
    sigma_unit = mismatch / np.sqrt(c_unit_area)
    sigma_bridge = mismatch / np.sqrt(c_bridge_area)
    bridge_nominal = c_bridge_area / c_unit_area
    worst, midscale = [], []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        lsb = 1 + sigma_unit * rng.standard_normal(units)
        msb = 1 + sigma_unit * rng.standard_normal(units)
        bridge = bridge_nominal * (1 + sigma_bridge * rng.standard_normal())
        bit_weights, _ = weights(lsb, msb, bridge, vx_parasitic=vx_parasitic_ratio, bits=bits)
        dnl, _ = linearity(bit_weights)
        worst.append(np.abs(dnl).max())
        midscale.append(carry_dnl(dnl, 2 ** (bits - 1) - 1))
    return np.array(worst), np.array(midscale)


def convert(x, bit_weights, bits=None):
    """Code of a SAR loop that keeps each trial bit while the DAC level stays at or below x.

    Only the top `bits` weights are tried, as in the reduced-resolution mode,
    and the code is returned in units of that mode's LSB.
    """
    bit_weights = np.asarray(bit_weights, dtype=float)
    total = len(bit_weights)
    bits = total if bits is None else bits
    if not isinstance(bits, int) or not 1 <= bits <= total:
        raise ValueError(f"bits must be a whole number from 1 to {total}, got {bits!r}")
    level, code = 0.0, 0
    for k in range(total - 1, total - 1 - bits, -1):
        if level + bit_weights[k] <= x:
            level += bit_weights[k]
            code |= 1 << k
    return code >> (total - bits)


def nominal_weights(design, cap="nom"):
    """Bit weights and vin's weight of the drawn units, from their effective areas, in um2 of MIM.

    The wiring beside each unit and beside C_S and the parasitic on vx that
    C_S is drawn for (the sizes' bridge entry) count as MIM area of the same
    capacitance.
    """
    unit = design["dac"]["unit"]
    bridge = design["dac"]["bridge"]
    per_fF = 1 / sizes.MIM_FF_PER_UM2
    c_unit = sizes.effective_area(unit["w"], unit["l"], cap) + bridge.get("unit_wiring_fF", 0.0) * per_fF
    c_bridge = sizes.effective_area(bridge["w"], bridge["l"], cap) + bridge.get("bridge_wiring_fF", 0.0) * per_fF
    capacitors = array_capacitors(c_unit, c_bridge)
    return weights(capacitors["lsb"], capacitors["msb"], c_bridge, vx_parasitic=bridge.get("vx_parasitic_fF", 0.0) * per_fF)


def convert_all(x, bit_weights, noise=0.0, rng=None):
    """Codes of the SAR loop for an array of inputs, with Gaussian noise of this rms on every decision."""
    x = np.asarray(x, dtype=float)
    bit_weights = np.asarray(bit_weights, dtype=float)
    if noise and rng is None:
        raise ValueError("noise needs a seeded generator")
    level = np.zeros_like(x)
    code = np.zeros(x.shape, dtype=np.int64)
    for k in range(len(bit_weights) - 1, -1, -1):
        seen = x + noise * rng.standard_normal(x.shape) if noise else x
        keep = level + bit_weights[k] <= seen
        level = np.where(keep, level + bit_weights[k], level)
        code |= keep.astype(np.int64) << k
    return code


def code_density(bit_weights, vin_weight, per_code=16):
    """DNL from the histogram of a slow noiseless ramp over the input range, per_code samples a code."""
    codes_total = 2 ** len(bit_weights)
    x = (np.arange(codes_total * per_code) + 0.5) / (codes_total * per_code) * vin_weight
    counts = np.bincount(convert_all(x, bit_weights), minlength=codes_total)
    inner = counts[1:-1]
    return inner / inner.mean() - 1
