import re
from collections import defaultdict

import numpy as np

from fogsize import behavioural, sizes
from fogsize.sizer import SizingError
from fogsize.sizer.array import bridge_trim

MIM = "sky130_fd_pr__cap_mim_m3_1"
MODELLED = re.compile(r"^sky130_fd_pr__(?:[np]fet_\w+|res_\w+)$")  # devices whose models hold their own capacitance
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = match.groups()
    if suffix and suffix[0].lower() not in SCALE:
        raise NetlistError(f"unknown scale in {text!r}")
    return float(value) * (SCALE[suffix[0].lower()] if suffix else 1.0)


def capacitors(text, cap="nom", devices=False):
    """Every capacitance of a flat netlist as (net, net, farads), MIMs at their effective area.

    With devices, the MOSFETs and resistors of the netlist are passed
    over, and their own capacitances, which their models hold, are not
    counted.
    """
    found = []
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "X" and MIM in words:
            nets = words[1:words.index(MIM)]
            if len(nets) != 2:
                raise NetlistError(f"MIM with {len(nets)} nets: {line}")
            parameters = dict(word.split("=", 1) for word in words[words.index(MIM) + 1:] if "=" in word)
            try:
                w, l = number(parameters["w"]), number(parameters["l"])
            except KeyError as missing:
                raise NetlistError(f"MIM without {missing}: {line}") from None
            count = number(parameters.get("m", parameters.get("mult", "1")))
            farads = count * sizes.MIM_FF_PER_UM2 * 1e-15 * sizes.effective_area(w, l, cap)
            found.append((nets[0], nets[1], farads))
        elif kind == "X" and devices and any(MODELLED.match(word) for word in words[1:]):
            continue
        elif kind == "C":
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            found.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"not a capacitor: {line}")
    if not found:
        raise NetlistError("no capacitor in the netlist")
    return found


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    return match.group(1).split("\n", 1)[1] if "\n" in match.group(1) else ""


def weights(found, floating=("vout", "vx"), output="vout"):
    """dV(output)/dV(net) for every driven net, with the floating nets solved."""
    index = {net: k for k, net in enumerate(floating)}
    nets = {net for a, b, _ in found for net in (a, b)}
    for net in floating:
        if net not in nets:
            raise NetlistError(f"net {net} is not in the netlist")
    matrix = np.zeros((len(floating), len(floating)))
    drive = defaultdict(lambda: np.zeros(len(floating)))
    for a, b, farads in found:
        if a == b:
            continue
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += farads
            if there in index:
                matrix[index[here], index[there]] -= farads
            else:
                drive[there][index[here]] += farads
    inverse = np.linalg.inv(matrix)
    return {net: float((inverse @ vector)[index[output]]) for net, vector in drive.items()}


def bit_weights(weight, bits=10):
    try:
        return np.array([weight[f"bottom{k}"] for k in range(bits)])
    except KeyError as missing:
        raise NetlistError(f"net {missing} is not in the netlist") from None


def report(text, cell="dac_array", cap="nom"):
    found = capacitors(subcircuit(text, cell), cap)
    weight = weights(found)
    bits = bit_weights(weight)
    dnl, inl = behavioural.linearity(bits)
    lsb = bits[5] / 32
    lines = [f"{net} = {weight[net] / lsb:.4f}" for net in sorted(weight) if net != "vss"]
    for code in (31, 63, 127, 255, 511, 767):
        lines.append(f"dnl_{code} = {behavioural.carry_dnl(dnl, code):.4f}")

    # the bridge trim: C_S and C_PX in units of the MSB side's unit
    bridge = sum(farads for a, b, farads in found if {a, b} == {"vx", "vout"})
    unit = sum(farads for a, b, farads in found if {a, b} == {"bottom5", "vout"})
    if bridge <= 0 or unit <= 0:
        raise NetlistError("no capacitance between vx and vout or between bottom5 and vout")
    try:
        parasitic = bridge_trim(list(bits), bridge / unit)
    except SizingError as error:
        raise NetlistError(str(error)) from None
    lines.append(f"bridge_units = {bridge / unit:.5f}")
    lines.append(f"vx_parasitic_units = {parasitic:.5f}")
    lines.append(f"bridge_trimmed_units = {(32 + parasitic) / 31:.5f}")
    worst = int(np.abs(dnl).argmax())
    lines.append(f"dnl_worst = {dnl[worst]:.4f}")
    lines.append(f"dnl_worst_code = {worst + 1}")
    lines.append(f"inl_worst = {inl[np.abs(inl).argmax()]:.4f}")
    return "\n".join(lines) + "\n"


# HOLD AGAINST VOUT
# The kick moves vout and hold by the same charge, so a difference of their
# capacitances leaves the kick's share of it between the two inputs.
def node_capacitance(found, node, floating=()):
    """Capacitance into node with every other net held and the floating nets solved."""
    nets = [node, *floating]
    present = {net for a, b, _ in found for net in (a, b)}
    for net in nets:
        if net not in present:
            raise NetlistError(f"net {net} is not in the netlist")
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for a, b, farads in found:
        if a == b:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += farads
                if there in index:
                    matrix[index[here], index[there]] -= farads
    if len(nets) == 1:
        return float(matrix[0, 0])
    return float(matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0]))


def hold_capacitances(found):
    """vout's capacitance with vx floating and hold's, in farads, every other net held."""
    vout = node_capacitance(found, "vout", ("vx",))
    hold = node_capacitance(found, "hold")
    if not vout > 0 or not hold > 0:
        raise NetlistError("vout or hold has no capacitance")
    return vout, hold


def hold_balance(found, kick_mv, gain):
    """vout's capacitance with vx floating, hold's, their difference and the input-referred kick error it leaves."""
    if not kick_mv > 0 or not 0 < gain <= 1:
        raise NetlistError(f"a kick of {kick_mv} mV and a gain of {gain} from the input to vout cannot be used")
    vout, hold = hold_capacitances(found)
    difference = vout - hold
    return {
        "c_vout_fF": vout * 1e15,
        "c_hold_fF": hold * 1e15,
        "difference_fF": difference * 1e15,
        "kick_error_uv": difference / vout * kick_mv * 1e3 / gain,
    }


def hold_report(texts, kick_mv, gain, cap="nom"):
    """The balance over the extractions of the cells that carry vout, vx and hold, each as (cell, netlist)."""
    found = []
    for cell, text in texts:
        found += capacitors(subcircuit(text, cell), cap, devices=True)
    figures = hold_balance(found, kick_mv, gain)
    lines = [f"{name} = {value:.3f}" for name, value in figures.items()]
    lines.append(f"kick_mv = {kick_mv:g}")
    lines.append(f"gain = {gain:g}")
    return "\n".join(lines) + "\n"
