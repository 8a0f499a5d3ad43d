"""vout's capacitance against hold's on adc_core's extraction, the figure that hold's trim unit is sized to.

signoff runs this once a corner on the core's extraction. With every other
net held and vx floating, it solves the extracted capacitances for the
capacitance into vout and into hold (MIMs at the corner's edge loss, wiring
as extracted; the MOSFETs' own capacitances, which their models hold, are
left out) and prints their difference. M4's kick lands on both comparator
inputs, so that difference, over vout's capacitance, is the share of the
kick that stays between them.
"""
import sys

from fogsize import extracted
from fogsize.benches.common import capacitance_command

GENERATOR = "python3 -m fogsize.benches.hold_balance"
CELL = "adc_core"


def measure(text, cap="nom", cell=CELL):
    found = extracted.capacitors(extracted.subcircuit(text, cell), cap, devices=True)
    vout, hold = extracted.hold_capacitances(found)
    return {"c_vout_ff": vout * 1e15, "c_hold_ff": hold * 1e15, "difference_ff": (vout - hold) * 1e15}


def report(figures):
    lines = [f"{name} = {value:.4f}" for name, value in figures.items()]
    lines.append(f"hold_difference_ff = {abs(figures['difference_ff']):.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return capacitance_command("hold_balance", GENERATOR, "run once a corner by signoff on adc_core's extraction",
                               lambda text, cap: report(measure(text, cap)), argv)


if __name__ == "__main__":
    sys.exit(main())
