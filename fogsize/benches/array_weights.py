"""The array's MSB carry error: its extracted weights with the 31/32 carry made exact, as the C_S trim makes it.

signoff runs this once a corner on dac_array's extraction. It solves the
netlist's capacitances for each bit's weight at vout, with the corner's MIM
edge loss, scales the LSB side so that the 31/32 carry is exact, and prints
the worst |DNL| of the carries 63/64, 127/128, 255/256 and 511/512. What is
left there is an error of the MSB bits' weights, which no C_S trim removes.
"""
import sys

import numpy as np

from fogsize import behavioural, extracted
from fogsize.benches.common import BenchError, capacitance_command

GENERATOR = "python3 -m fogsize.benches.array_weights"
CELL = "dac_array"
TRIMMED_CARRY = 31
MSB_CARRIES = (63, 127, 255, 511)
HALF = 5  # bits on each side of the bridge


def trim_lsb_side(bit_weights):
    """The weights with the LSB side scaled so that the 31/32 carry's DNL is zero against the end-point line.

    With S the LSB side's sum, w0 bit 0, w5 bit 5 and M the MSB side's sum,
    the carry is exact where w5 - s S equals the end-point LSB,
    (s (S - w0) + M) / 1022, which gives s directly.
    """
    weights = np.asarray(bit_weights, dtype=float)
    if weights.shape != (2 * HALF,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise BenchError(f"need {2 * HALF} positive bit weights, got {list(bit_weights)}")
    steps = 2 ** len(weights) - 2
    lsb_sum, msb_sum = weights[:HALF].sum(), weights[HALF:].sum()
    scale = (weights[HALF] - msb_sum / steps) / (lsb_sum + (lsb_sum - weights[0]) / steps)
    if not scale > 0:
        raise BenchError(f"no positive scale of the LSB side makes the 31/32 carry exact (scale {scale:g})")
    return np.concatenate([weights[:HALF] * scale, weights[HALF:]]), float(scale)


def carries(bit_weights):
    """DNL at 31/32 and at every MSB carry, for the weights as they are and with the LSB side trimmed."""
    dnl, _ = behavioural.linearity(bit_weights)
    trimmed, scale = trim_lsb_side(bit_weights)
    trimmed_dnl, _ = behavioural.linearity(trimmed)
    codes = (TRIMMED_CARRY, *MSB_CARRIES)
    return {
        "untrimmed": {code: float(behavioural.carry_dnl(dnl, code)) for code in codes},
        "trimmed": {code: float(behavioural.carry_dnl(trimmed_dnl, code)) for code in codes},
        "scale": scale,
    }


def msb_carry_error(found):
    """The worst |DNL| of the MSB carries with the LSB side trimmed, and its code."""
    trimmed = found["trimmed"]
    code = max(MSB_CARRIES, key=lambda carry: abs(trimmed[carry]))
    return abs(trimmed[code]), code


def measure(text, cap="nom", cell=CELL):
    found = extracted.capacitors(extracted.subcircuit(text, cell), cap)
    bit_weights = extracted.bit_weights(extracted.weights(found))
    if np.any(bit_weights <= 0):
        raise BenchError("a bit's weight at vout is not positive")
    return bit_weights, carries(bit_weights)


def report(bit_weights, found):
    error, code = msb_carry_error(found)
    lsb = bit_weights[HALF] / 2 ** HALF
    lines = [f"weight_bit{k} = {weight / lsb:.5f}" for k, weight in enumerate(bit_weights)]
    lines.append(f"lsb_side_scale = {found['scale']:.6f}")
    for code_at in (TRIMMED_CARRY, *MSB_CARRIES):
        lines.append(f"carry_{code_at}_untrimmed_lsb = {found['untrimmed'][code_at]:.5f}")
        lines.append(f"carry_{code_at}_trimmed_lsb = {found['trimmed'][code_at]:.5f}")
    lines.append(f"msb_carry_error_code = {code}")
    lines.append(f"msb_carry_error_lsb = {error:.5f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return capacitance_command("array_weights", GENERATOR, "run once a corner by signoff on dac_array's extraction",
                               lambda text, cap: report(*measure(text, cap)), argv)


if __name__ == "__main__":
    sys.exit(main())
