"""The C_S and hold trims from adc_core's extraction, and their record, design/trim.toml.

One round reads the extracted netlist of adc_core and the linearity bench's
nominal weights at tt on that netlist (`make trim` runs both through
`signoff sim`). The sizer's trim function, fogsize.sizer.array.bridge_trim,
gives the parasitic on vx from the weights and the extracted bridge. The
wiring that the extraction puts beside each unit and beside C_S is measured
from the netlist, so that the sizer draws C_S's MIM for what the wiring does
not already give. hold's trim unit grows by the extraction's capacitance on
vout beyond hold's. A round whose 32-code carries and hold difference are
within their bounds keeps the corrections it found, so the loop ends there.
"""
import math
from pathlib import Path

import numpy as np

from fogsize import behavioural, extracted, ngspice
from fogsize.files import read_toml, toml_value
from fogsize.sizer import SizingError
from fogsize.sizer.array import bridge_trim

GENERATOR = "python3 -m fogsize trim"
RECORD = Path("design/trim.toml")
CELL = "adc_core"
CARRY_BOUND = 0.05  # LSB, each nominal 32-code carry at tt
HOLD_BOUND = 0.6  # fF, |C(vout) - C(hold)| at tt
BITS = 10
KEYS = ("vx_parasitic_ff", "unit_wiring_ff", "bridge_wiring_ff", "hold_offset_ff")
ZERO = dict.fromkeys(KEYS, 0.0)


class TrimError(ValueError):
    pass


# MEASUREMENT

def bench_weights(text, source):
    """weight_bit0 to weight_bit9 of one run of the linearity bench, each a positive number."""
    values = {}
    for line in text.splitlines():
        match = ngspice.VALUE_LINE.match(line)
        if match and match.group(1).startswith("weight_bit"):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrimError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [f"weight_bit{k}" for k in range(BITS) if f"weight_bit{k}" not in values]
    if missing:
        raise TrimError(f"{source}: no {', '.join(missing)}")
    weights = np.array([values[f"weight_bit{k}"] for k in range(BITS)])
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise TrimError(f"{source}: a weight is not a positive number")
    return weights


def between(found, a, b):
    return sum(farads for x, y, farads in found if {x, y} == {a, b})


def mim_lines(text):
    return "\n".join(line for line in text.replace("\n+", " ").splitlines() if extracted.MIM in line.split())


def worst_carry(carries):
    """The code, of those given with their DNL, whose DNL lies furthest from zero."""
    if not carries:
        raise TrimError("no carry to judge")
    return max(carries, key=lambda code: abs(carries[code]))


def measure(text, weights):
    """The extraction's figures at nominal MIMs: units, wiring, parasitic on vx, carries and hold's balance."""
    body = extracted.subcircuit(text, CELL)
    found = extracted.capacitors(body, devices=True)
    mims = extracted.capacitors(mim_lines(body))
    unit, unit_mim = between(found, "bottom5", "vout"), between(mims, "bottom5", "vout")
    bridge, bridge_mim = between(found, "vx", "vout"), between(mims, "vx", "vout")
    if unit_mim <= 0 or bridge_mim <= 0:
        raise TrimError("the netlist has no MIM between bottom5 and vout or between vx and vout")
    try:
        parasitic = bridge_trim(list(weights), bridge / unit)
    except SizingError as error:
        raise TrimError(str(error)) from None
    dnl, _ = behavioural.linearity(weights)
    carries = {code: float(behavioural.carry_dnl(dnl, code)) for code in range(31, 2 ** BITS - 1, 32)}
    worst = worst_carry(carries)
    vout, hold = extracted.hold_capacitances(found)
    return {
        "unit_ff": unit * 1e15,
        "unit_wiring_ff": (unit - unit_mim) * 1e15,
        "bridge_ff": bridge * 1e15,
        "bridge_mim_ff": bridge_mim * 1e15,
        "bridge_wiring_ff": (bridge - bridge_mim) * 1e15,
        "bridge_units": bridge / unit,
        "vx_parasitic_units": parasitic,
        "vx_parasitic_ff": parasitic * unit * 1e15,
        "bridge_trimmed_units": (2 ** (BITS // 2) + parasitic) / (2 ** (BITS // 2) - 1),
        "carry_31_lsb": carries[31],
        "carry_511_lsb": carries[511],
        "carry_worst_lsb": carries[worst],
        "carry_worst_code": worst,
        "c_vout_ff": vout * 1e15,
        "c_hold_ff": hold * 1e15,
        "hold_difference_ff": (vout - hold) * 1e15,
    }


def held(figures):
    return abs(figures["carry_worst_lsb"]) <= CARRY_BOUND and abs(figures["hold_difference_ff"]) <= HOLD_BOUND


def update(chosen, figures):
    """The corrections for the next drawing: the extraction's parasitic and wiring, and hold's offset grown by what is left."""
    if held(figures):
        return dict(chosen)
    return {
        "vx_parasitic_ff": round(figures["vx_parasitic_ff"], 4),
        "unit_wiring_ff": round(figures["unit_wiring_ff"], 4),
        "bridge_wiring_ff": round(figures["bridge_wiring_ff"], 4),
        "hold_offset_ff": round(chosen["hold_offset_ff"] + figures["hold_difference_ff"], 4),
    }


# RECORD

def read_record(path=RECORD):
    """The chosen corrections and the rounds so far; a missing or garbled record fails."""
    data = read_toml(path, TrimError)
    chosen = data.get("chosen")
    if not isinstance(chosen, dict):
        raise TrimError(f"{path} has no [chosen] trim")
    found = {}
    for key in KEYS:
        value = chosen.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{path}: [chosen] {key} is not a number")
        found[key] = float(value)
    for key in ("vx_parasitic_ff", "unit_wiring_ff", "bridge_wiring_ff"):
        if found[key] < 0:
            raise TrimError(f"{path}: [chosen] {key} is not a capacitance")
    rounds = data.get("round", [])
    if not isinstance(rounds, list) or not all(isinstance(item, dict) for item in rounds):
        raise TrimError(f"{path}: the rounds are not a list of tables")
    return found, rounds


def render_record(chosen, rounds):
    lines = [f"# generated by {GENERATOR} (make trim) from adc_core's extraction at tt; "
             "the sizer applies [chosen] over the iteration record's parasitic on vx", "",
             "[chosen]", f"round = {len(rounds)}"]
    lines += [f"{key} = {toml_value(chosen[key])}" for key in KEYS]
    for item in rounds:
        lines += ["", "[[round]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in item.items()]
    return "\n".join(lines) + "\n"


def round_entry(index, figures, design, source):
    bridge, hold = design["dac"]["bridge"], design["dac"]["hold"]
    entry = {"index": index, "source": source,
             "bridge_w_um": bridge["w"], "bridge_l_um": bridge["l"],
             "hold_trim_w_um": hold["trim_w"], "hold_trim_l_um": hold["trim_l"]}
    entry.update({key: (round(value, 5) if isinstance(value, float) else value) for key, value in figures.items()})
    entry["held"] = held(figures)
    return entry


def trim(netlist, weights_log, design, record=RECORD, source=""):
    """One round: measure, append it to the record and choose the next corrections. Returns the round's entry."""
    weights = bench_weights(Path(weights_log).read_text(), weights_log)
    figures = measure(Path(netlist).read_text(), weights)
    if Path(record).exists():
        chosen, rounds = read_record(record)
    else:
        chosen, rounds = dict(ZERO), []
    entry = round_entry(len(rounds) + 1, figures, design, source)
    chosen = update(chosen, figures)
    Path(record).write_text(render_record(chosen, [*rounds, entry]))
    return entry, chosen
