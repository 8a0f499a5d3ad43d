import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fogsize import ngspice, render, sequencer, sizes, spec
from fogsize.benches import conversion
from fogsize.benches.common import BenchError, crossings, read_waveforms, run_post, sample
from fogsize.cells import BIT_PORTS, UNITS, context
from fogsize.sizer import GATE_CAP

GENERATOR = "python3 -m fogsize.benches.supply"
INPUT_CODES = (512, 512, 1000)  # the first from the operating point, then mid-scale and near vrefp
MEASURED = ("mid", "top")  # the inputs of the periods after the first, in order
NAMES = {"mid": "mid-scale", "top": "near vrefp"}
SOURCES = ("vdd", "vrefp", "vrefn", "vcm")  # the core's
INPUT = "vin"  # the input's source, printed apart
DATA = "supply.data"
LOG = "run.log"
SETTINGS = ("setting_vdd", "setting_vcm", "setting_bits", "setting_tick", "setting_period", "setting_first",
            "setting_idle", "setting_input_range")
LOGIC = ("reset", "sample", "compare", "end_conv", *BIT_PORTS)
SIDES = {"vout": "p", "vcm": "n"}  # comparator side and the suffix of its nets
LEAD = 0.5  # ticks before a phase boundary at which each period is read, clear of every edge
PRECHARGE = 300e-9  # after compare falls, in which M1 returns C1 to vdd


def probes():
    found = [probe for name in (*SOURCES, INPUT) for probe in (f"v({name})", f"i(v{name})")]
    found += [f"v({net})" for net in LOGIC]
    found += [f"v(xdut.xcomparator.{node}_{suffix})" for suffix in SIDES.values() for node in ("cap", "cmp")]
    return found


# DECK

def deck(design):
    return render.environment().get_template("supply.sp.j2").render(
        generator=GENERATOR,
        inputs=conversion.inputs(design, INPUT_CODES),
        settings=SETTINGS,
        data=DATA,
        probes=probes(),
        **conversion.sequencer_context(design),
    )


# READING

def read_log(text):
    values = conversion.read_settings(text, SETTINGS)
    codes = conversion.numbered(values, "setting_code")
    if codes is None or len(codes) != len(INPUT_CODES):
        raise BenchError(f"the run's log lacks the codes of its {len(INPUT_CODES)} inputs")
    found = {name.removeprefix("setting_"): values[name] for name in SETTINGS}
    found["bits"] = int(found["bits"])
    expected = sequencer.TICKS * (found["bits"] + 3) * found["tick"]
    if abs(found["period"] - expected) > 1e-6 * expected:
        raise BenchError(f"setting_period = {found['period']} is not {sequencer.TICKS} ticks a phase")
    if abs(found["idle"] - found["first"] - len(codes) * found["period"]) > 1e-6 * found["period"]:
        raise BenchError("the idle period does not follow the last conversion")
    found["codes"] = codes
    found["analysis_s"] = ngspice.analysis_time(text)
    return found


def read_data(path):
    return read_waveforms(path, probes())


# MEASURES

def windows(settings):
    """Start and end of each measured period and of the idle period, read LEAD ticks early."""
    lead = LEAD * settings["tick"]
    found = {}
    for k, name in enumerate(MEASURED, start=1):
        start = settings["first"] + k * settings["period"] - lead
        found[name] = (start, start + settings["period"])
    start = settings["idle"] - lead
    found["idle"] = (start, start + settings["period"])
    return found


def mean(time_axis, values, start, end):
    """Mean of a waveform over [start, end] by the trapezoid rule on the simulator's own points."""
    if start < time_axis[0] or end > time_axis[-1]:
        raise BenchError(f"the run does not cover {start * 1e6:.2f} to {end * 1e6:.2f} us")
    inside = (time_axis > start) & (time_axis < end)
    points = np.concatenate(([start], time_axis[inside], [end]))
    levels = np.interp(points, time_axis, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (end - start))


def powers(data, start, end):
    """Mean power that each source delivers to the circuit over the span, in W; negative is taken back.

    ngspice's current of a voltage source flows into its positive node, so a
    source that delivers power carries a negative current.
    """
    time_axis = data["time"]
    return {name: -mean(time_axis, data[f"v({name})"] * data[f"i(v{name})"], start, end)
            for name in (*SOURCES, INPUT)}


def core(shares):
    """The core's power: each source's delivered power, with a source that takes power back counted as zero."""
    return sum(max(shares[name], 0.0) for name in SOURCES)


def edges_in(data, name, level, start, end, rising=True):
    found = crossings(data["time"], data[name], level, rising)
    return found[(found >= start) & (found < end)]


def decisions(data, settings, start, end):
    """Each compare window that opens in the span: its rising and its falling edge."""
    half = settings["vdd"] / 2
    rises = edges_in(data, "v(compare)", half, start, end)
    falls = crossings(data["time"], data["v(compare)"], half, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise BenchError(f"compare rose at {rise * 1e9:.0f} ns and never fell")
        pairs.append((float(rise), float(later[0])))
    return pairs


def vdd_split(data, settings, start, end):
    """vdd's energy over the span while compare is high, in the precharge after each fall, and the rest, J."""
    time_axis = data["time"]
    power = data["v(vdd)"] * -data["i(vvdd)"]

    def energy(a, b):
        return mean(time_axis, power, a, b) * (b - a)

    opened = decisions(data, settings, start, end)
    high = sum(energy(rise, fall) for rise, fall in opened)
    after = sum(energy(fall, fall + PRECHARGE) for _, fall in opened)
    return {"compare": high, "precharge": after, "rest": energy(start, end) - high - after}


def check_sequence(data, settings, spans):
    half = settings["vdd"] / 2
    ends = crossings(data["time"], data["v(end_conv)"], half, True)
    if len(ends) != len(settings["codes"]):
        raise BenchError(f"{len(ends)} conversions ended, expected {len(settings['codes'])}")
    for name, (start, end) in spans.items():
        rises = edges_in(data, "v(compare)", half, start, end)
        expected = 0 if name == "idle" else settings["bits"]
        if len(rises) != expected:
            raise BenchError(f"compare rose {len(rises)} times in the {NAMES.get(name, name)} period, "
                             f"expected {expected}")


def measure(settings, data):
    spans = windows(settings)
    check_sequence(data, settings, spans)
    codes = conversion.codes(data, {**settings, "ideal": settings["codes"]})
    found = {"codes": codes, "inputs": {}}
    for name in MEASURED:
        shares = powers(data, *spans[name])
        found["inputs"][name] = {
            "shares": shares,
            "core": core(shares),
            "net": sum(shares[source] for source in SOURCES),
            "vdd_split": vdd_split(data, settings, *spans[name]),
        }
    worse = max(MEASURED, key=lambda name: found["inputs"][name]["core"])
    idle = powers(data, *spans["idle"])
    chosen = found["inputs"][worse]
    found.update({
        "worse": worse,
        "core_power_uw": chosen["core"] * 1e6,
        "net_power_uw": chosen["net"] * 1e6,
        "pj_per_conversion": chosen["core"] * settings["period"] * 1e12,
        "vin_power_uw": chosen["shares"][INPUT] * 1e6,
        "idle_shares": idle,
        "leakage_uw": core(idle) * 1e6,
    })
    return found


# SECOND METHOD

def mim(device, cap):
    """Capacitance of a MIM device of the kit at a cap corner, F, from its effective area."""
    return sizes.MIM_FF_PER_UM2 * sizes.effective_area(device["w"], device["l"], cap) * device.get("m", 1) * 1e-15


def gate(device):
    return GATE_CAP * device["w"] * device["l"] * 1e-12


def toggled(design):
    """Gate capacitance that each control input moves inside the core when it toggles once, F.

    Junctions and wiring are left out. A bit's toggle swaps its group's two
    reference switches, and a toggle of sample swaps every group's vin switch
    with one reference switch through refs.
    """
    cells = context(design)
    logic = design["logic"]

    def pair(n, p):
        return gate(n) + gate(p)

    inverter = pair(logic["nfet"], logic["pfet"])
    driver = pair(logic["driver_nfet"], logic["driver_pfet"])
    unit = pair(cells["unit"]["nfet"], cells["unit"]["pfet"])
    top = pair(cells["top"]["nfet"], cells["top"]["pfet"])
    switch = {group["bit"]: pair(group["nfet"], group["pfet"]) for group in cells["groups"]}
    reference = {bit: width + 2 * inverter for bit, width in switch.items()}  # the switch, its inverter and the other NAND
    found = {
        "reset": driver + 3 * top,
        "sample": driver + 2 * inverter + sum(switch.values()) + unit  # sample_b and sample_on
        + inverter + 2 * len(switch) * inverter + unit  # refs and refs_b
        + sum(reference.values()),
        "compare": 2 * sum(gate(cells[name]) for name in ("m5", "m7", "m2", "m3")) + 2 * 2 * inverter,
    }
    for bit, weight in reference.items():
        found[f"bit{bit}"] = inverter + 2 * weight
    found["edge"] = 2 * inverter + driver  # the second sharpener, the NOR and the flip-flop's input
    return found


def plates(design, cap):
    """Each bottom plate of the array: its top node and its capacitance, F."""
    unit = mim(design["dac"]["unit"], cap)
    found = {f"bit{bit}": ("vx" if bit < 5 else "vout", UNITS[bit] * unit) for bit in range(10)}
    found["term_lsb"] = ("vx", unit)
    found["term_msb"] = ("vout", unit)
    return found


def phase_states(data, settings):
    """The array's state in the middle of every phase from the first conversion on: time, top plates tied, bottom levels."""
    half = settings["vdd"] / 2
    time_axis = data["time"]
    phase = sequencer.TICKS * settings["tick"]
    references = {"vrefp": settings["vcm"] + settings["input_range"] / 2,
                  "vrefn": settings["vcm"] - settings["input_range"] / 2}
    states = []
    count = len(settings["codes"]) * (settings["bits"] + 3)
    for k in range(count):
        at = settings["first"] + (k + 0.5) * phase

        def high(name):
            return sample(time_axis, data[f"v({name})"], at) > half

        vin = sample(time_axis, data[f"v({INPUT})"], at)
        bottoms = {}
        for bit in range(10):
            name = f"bit{bit}"
            source = INPUT if high("sample") else ("vrefp" if high(name) else "vrefn")
            bottoms[name] = (source, vin if source == INPUT else references[source])
        bottoms["term_lsb"] = (INPUT, vin) if high("sample") else ("vrefn", references["vrefn"])
        bottoms["term_msb"] = ("vrefn", references["vrefn"])
        states.append((at, high("reset"), bottoms))
    return states


def array_energy(design, cap, settings, states):
    """Energy that each source delivers to the ideal array at every change of state, J, with the state's time.

    A tied state puts both top plates on vcm. A floating one keeps the charge
    of each top node, and the bridge and vx's parasitic share it.
    """
    capacitors = plates(design, cap)
    bridge = mim(design["dac"]["bridge"], cap)
    parasitic = design["dac"]["bridge"].get("vx_parasitic_fF", 0.0) * 1e-15
    vcm = settings["vcm"]
    nodes = ("vout", "vx")

    def solve(charges, bottoms):
        totals = {node: sum(c for n, c in capacitors.values() if n == node) + bridge for node in nodes}
        totals["vx"] += parasitic
        pulled = {node: charges[node] + sum(c * bottoms[plate][1] for plate, (n, c) in capacitors.items() if n == node)
                  for node in nodes}
        matrix = np.array([[totals["vout"], -bridge], [-bridge, totals["vx"]]])
        return dict(zip(nodes, np.linalg.solve(matrix, [pulled["vout"], pulled["vx"]])))

    def node_charges(tops, bottoms):
        found = {node: sum(c * (tops[node] - bottoms[plate][1]) for plate, (n, c) in capacitors.items() if n == node)
                 for node in nodes}
        found["vout"] += bridge * (tops["vout"] - tops["vx"])
        found["vx"] += bridge * (tops["vx"] - tops["vout"]) + parasitic * tops["vx"]
        return found

    first = next((index for index, (_, tied, _) in enumerate(states) if tied), None)
    if first is None:
        raise BenchError("the top plates were never reset, so the array's charge is unknown")
    previous = None
    found = []
    for at, tied, bottoms in states[first:]:
        tops = {node: vcm for node in nodes} if tied else solve(previous["charges"], bottoms)
        charges = node_charges(tops, bottoms)
        plate_charges = {plate: c * (bottoms[plate][1] - tops[n]) for plate, (n, c) in capacitors.items()}
        if previous is not None:
            energy = {name: 0.0 for name in (*SOURCES, INPUT)}
            for plate, (source, level) in bottoms.items():
                energy[source] += level * (plate_charges[plate] - previous["plates"][plate])
            if tied:
                energy["vcm"] += vcm * sum(charges[node] - previous["charges"][node] for node in nodes)
            found.append((at, energy))
        previous = {"charges": charges, "plates": plate_charges}
    return found


def toggles(data, name, level, start, end):
    return len(edges_in(data, name, level, start, end, True)) + len(edges_in(data, name, level, start, end, False))


def hand(settings, data, design, cap, figures):
    """The second method: each term of the core's power from charges and capacitances, W, for each measured period."""
    vdd, half = settings["vdd"], settings["vdd"] / 2
    time_axis = data["time"]
    comparator = design["comparator"]
    node = mim(comparator["c1"], cap) + gate(comparator["m6"])
    load = mim(comparator["cmp_load"], cap) + design["assumptions"]["cmp_out_load_ff"] * 1e-15
    switched = toggled(design)
    spans = windows(settings)
    array = array_energy(design, cap, settings, phase_states(data, settings))
    found = {}
    for name in MEASURED:
        start, end = spans[name]
        period = end - start
        opened = decisions(data, settings, start, end)
        drops, swings, fired = {}, {}, 0
        for side, suffix in SIDES.items():
            cap_node, cmp_node = data[f"v(xdut.xcomparator.cap_{suffix})"], data[f"v(xdut.xcomparator.cmp_{suffix})"]
            drops[side], swings[side] = [], []
            for rise, fall in opened:
                inside = (time_axis >= rise) & (time_axis <= fall)
                drops[side].append(sample(time_axis, cap_node, rise) - float(cap_node[inside].min()))
                swings[side].append(float(cmp_node[inside].max()) - sample(time_axis, cmp_node, rise))
            fired += len(edges_in(data, f"v(xdut.xcomparator.cmp_{suffix})", half, start, end))
        energy = {source: sum(e[source] for at, e in array if start <= at < end) for source in (*SOURCES, INPUT)}
        logic = sum(switched[line] * toggles(data, f"v({line})", half, start, end)
                    for line in ("reset", "sample", "compare", *BIT_PORTS))
        logic += switched["edge"] * 2 * fired
        terms = {
            "c1": node * vdd * sum(sum(values) for values in drops.values()) / period,
            "cmp_out": load * vdd * sum(sum(values) for values in swings.values()) / period,
            "array": sum(max(energy[source], 0.0) for source in SOURCES) / period,
            "drivers": logic * vdd ** 2 / 2 / period,
            "leakage": figures["leakage_uw"] * 1e-6,
        }
        found[name] = {
            "decisions": len(opened),
            "drops": drops,
            "terms": terms,
            "array_shares": {source: energy[source] / period for source in (*SOURCES, INPUT)},
            "total": sum(terms.values()),
        }
    return found


# REPORT

def shown(value, digits):
    """A value rounded for the report, without a minus sign on a rounded zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def report(settings, figures, second=None):
    lines = [f"supply over whole periods of {settings['period'] * 1e6:.2f} us after a first conversion "
             f"from the operating point, {settings['bits']}-bit mode"]

    def line(name, value, digits=4):
        lines.append(f"{name} = {shown(value, digits)}")

    for k, (code, aimed) in enumerate(zip(figures["codes"], settings["codes"])):
        lines.append(f"conversion {k}: code {code}, input in the middle of code {aimed}")
    for name in MEASURED:
        part = figures["inputs"][name]
        for source in (*SOURCES, INPUT):
            line(f"{source}_uw_{name}", part["shares"][source] * 1e6)
        line(f"net_power_uw_{name}", part["net"] * 1e6)
        line(f"core_power_uw_{name}", part["core"] * 1e6)
        for piece, value in part["vdd_split"].items():
            line(f"vdd_pj_{piece}_{name}", value * 1e12, 3)
    for source in (*SOURCES, INPUT):
        line(f"{source}_uw_idle", figures["idle_shares"][source] * 1e6, 5)
    returned = [source for source in SOURCES if figures["inputs"][figures["worse"]]["shares"][source] < 0]
    lines.append(f"worse input {NAMES[figures['worse']]}; "
                 + (f"{', '.join(returned)} took power back there, counted as zero" if returned
                    else "no source took power back there"))
    for name in ("core_power_uw", "net_power_uw", "vin_power_uw"):
        line(name, figures[name])
    line("pj_per_conversion", figures["pj_per_conversion"], 3)
    line("leakage_uw", figures["leakage_uw"], 5)
    if second is not None:
        for name in MEASURED:
            part = second[name]
            lines.append(f"second method at {NAMES[name]}: {part['decisions']} decisions, mean C1 fall "
                         f"{np.mean(part['drops']['vout']):.3f} V on the vout side and "
                         f"{np.mean(part['drops']['vcm']):.3f} V on the vcm side")
            for term, value in part["terms"].items():
                line(f"hand_{term}_uw_{name}", value * 1e6)
            for source, value in part["array_shares"].items():
                line(f"hand_array_{source}_uw_{name}", value * 1e6)
            line(f"hand_total_uw_{name}", part["total"] * 1e6)
            line(f"hand_ratio_{name}", part["total"] / figures["inputs"][name]["core"])
    return "\n".join(lines) + "\n"


# COMMANDS

def write(arguments):
    Path(arguments.deck).write_text(deck(sizes.load(arguments.sizes)))
    return 0


def cap_corner(name):
    """The cap corner of a corner of the specification, for the second method's MIM capacitances."""
    try:
        return spec.load().corner(name).cap
    except spec.SpecError as error:
        raise BenchError(str(error)) from None


def post(arguments):
    def work(folder, log):
        settings = read_log(log)
        data = read_data(folder / DATA)
        figures = measure(settings, data)
        corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("no corner for the second method: give --corner or set SIGNOFF_CORNER")
        try:
            design = sizes.load(arguments.sizes)
        except sizes.SizesError as error:
            raise BenchError(str(error)) from None
        second = hand(settings, data, design, cap_corner(corner), figures)
        return report(settings, figures, second), settings["analysis_s"]

    return run_post("supply", arguments.folder, LOG, work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    render_command = commands.add_parser("deck", help="render the bench deck from the sizes")
    render_command.add_argument("--sizes", default=str(sizes.SIZES))
    render_command.add_argument("--deck", default="benches/supply.sp")
    render_command.set_defaults(run=write)
    post_command = commands.add_parser("post", help="figures of one run, read from its folder")
    post_command.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    post_command.add_argument("--corner", help="corner of the specification (default $SIGNOFF_CORNER)")
    post_command.add_argument("--sizes", default=str(sizes.SIZES))
    post_command.set_defaults(run=post)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
