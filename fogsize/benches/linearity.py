import argparse
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from fogsize import behavioural, ngspice, render, sizes
from fogsize.benches.common import BenchError, environment, number
from fogsize.cells import BIT_PORTS

GENERATOR = "python3 -m fogsize.benches.linearity"
FREQUENCY = 100e3  # bottom-plate switches pass it whole, the holding resistors do not
HOLD = 1e8  # ohm from vx and vout to vcm
# ohm from every node to ground, so that a floating plate has a DC path and
# ngspice finds an operating point; 1 fF is 1.6e9 ohm at FREQUENCY
RSHUNT = 1e15
BIAS_LIMIT = 0.05  # V of vx or vout from vcm before the weights stop being about vcm
UNITS_SEEN = 33  # unit capacitors at vout, of which vin drives all but the MSB termination

# ENOB
COMPARATOR_NOISE = 150e-6  # V rms at the input, the noise row's limit
FFT_SAMPLES = 4096
FFT_CYCLES = 67  # prime, so every code is visited
FFT_AMPLITUDE = 0.999  # of half the range
NOISE_SEED = 1


# DECK

def deck(header, netlist, vcm, rshunt=RSHUNT):
    return render.environment().get_template("linearity.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, bits=BIT_PORTS,
        frequency=f"{FREQUENCY:g}", hold=HOLD, rshunt=rshunt)


def expected():
    return ["bias_vout", "bias_vx", "weight_base", *[f"weight_{bit}" for bit in BIT_PORTS], "weight_vin", "weight_total"]


# FIGURES

def weights(values, vcm):
    """Bit weights, bit 0 first, each less the baseline that vrefp gives alone, and vin's weight, from the run's printed values."""
    missing = [name for name in expected() if name not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    bit_weights = np.array([values[f"weight_bit{k}"] for k in range(len(BIT_PORTS))]) - values["weight_base"]
    every = [*bit_weights, values["weight_vin"], values["weight_total"]]
    if not any(every):
        raise BenchError("vout answers no bottom plate; the netlist may lack the net vout of adc_core")
    for name in ("bias_vout", "bias_vx"):
        if abs(values[name] - vcm) > BIAS_LIMIT:
            raise BenchError(f"{name} = {values[name]:.4f} V is more than {BIAS_LIMIT * 1e3:g} mV from vcm")
    if min(every) <= 0:
        raise BenchError("a weight is not positive, so vout did not follow its bottom plate")
    return bit_weights, values["weight_vin"], values["weight_total"]


def enob(bit_weights, vin_weight, input_range, noise=COMPARATOR_NOISE, seed=NOISE_SEED):
    """ENOB of the SAR loop from a coherent FFT, with comparator noise on every decision."""
    samples = np.arange(FFT_SAMPLES)
    half = vin_weight / 2
    x = half + FFT_AMPLITUDE * half * np.sin(2 * np.pi * FFT_CYCLES * samples / FFT_SAMPLES)
    noise_x = noise / input_range * vin_weight
    codes = behavioural.convert_all(x, bit_weights, noise_x, np.random.default_rng(seed))
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[FFT_CYCLES]
    rest = spectrum[1:].sum() - signal
    sinad = 10 * np.log10(signal / rest)
    return (sinad - 1.76) / 6.02


def measure(values, vcm, input_range):
    bit_weights, vin_weight, total = weights(values, vcm)
    dnl, inl = behavioural.linearity(bit_weights)
    worst_dnl, worst_inl = int(np.abs(dnl).argmax()), int(np.abs(inl).argmax())
    return {
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "dnl_code": worst_dnl + 1,
        "dnl_signed": float(dnl[worst_dnl]),
        "inl_lsb": float(abs(inl[worst_inl])),
        "inl_code": worst_inl + 1,
        "enob_bits": float(enob(bit_weights, vin_weight, input_range)),
        "vin_ratio": vin_weight / total,
        "bias_vout": values["bias_vout"],
        "bias_vx": values["bias_vx"],
        "carry_31_lsb": float(behavioural.carry_dnl(dnl, 31)),
        "weights_lsb": bit_weights / (bit_weights[5] / 32),
    }


def report(figures):
    lines = [
        f"bias of vout {figures['bias_vout']:.4f} V, of vx {figures['bias_vx']:.4f} V",
        f"vin weighs {figures['vin_ratio'] * UNITS_SEEN:.4f} of the {UNITS_SEEN} units at vout "
        f"({UNITS_SEEN - 1} with the MSB termination on vrefn)",
        f"worst dnl {figures['dnl_signed']:+.4f} LSB at code {figures['dnl_code']}",
        f"dnl_lsb = {figures['dnl_lsb']:.4f}",
        f"dnl_code = {figures['dnl_code']}",
        f"inl_lsb = {figures['inl_lsb']:.4f}",
        f"inl_code = {figures['inl_code']}",
        f"enob_bits = {figures['enob_bits']:.4f}",
        f"vin_units = {figures['vin_ratio'] * UNITS_SEEN:.5f}",
        f"carry_31_lsb = {figures['carry_31_lsb']:.5f}",
        *(f"weight_bit{k} = {weight:.6f}" for k, weight in enumerate(figures["weights_lsb"])),
    ]
    return "\n".join(lines) + "\n"


# LARGE FLOATING STEPS
# Run once at ss_cold to show what the small-signal method avoids: with
# vout floating, the MSB group moves it by a quarter volt, across M4's gate.
STEP_SLOT = 1.2e-6  # per group, half raised and half lowered
RELEASE = 1e-6


def steps_deck(header, netlist, vcm):
    return render.environment().get_template("linearity_steps.sp.j2").render(
        generator=GENERATOR, header=header, netlist=netlist, vcm=vcm, bits=BIT_PORTS, hold=STEP_SLOT,
        hold_seconds=STEP_SLOT, release_seconds=RELEASE, stop=RELEASE + (len(BIT_PORTS) + 1.5) * STEP_SLOT)


def compare_methods(small, steps):
    """DNL of both methods and the largest relative difference of a weight, after scaling to bit 9."""
    small, steps = np.asarray(small, dtype=float), np.asarray(steps, dtype=float)
    if not (np.all(small > 0) and np.all(steps > 0)):
        raise BenchError("a weight of either method is not positive")
    scaled = steps * small[-1] / steps[-1]
    dnl_small, _ = behavioural.linearity(small)
    dnl_steps, _ = behavioural.linearity(steps)
    return {
        "dnl_small": float(dnl_small[np.abs(dnl_small).argmax()]),
        "dnl_steps": float(dnl_steps[np.abs(dnl_steps).argmax()]),
        "weight_difference": float(np.max(np.abs(scaled / small - 1))),
        "carry_511_small": float(dnl_small[510]),
        "carry_511_steps": float(dnl_steps[510]),
    }


def steps(arguments):
    folder = Path(arguments.folder)
    header, netlist = (str(Path(path).resolve()) for path in (arguments.header, arguments.netlist))
    try:
        vcm = sizes.load(arguments.sizes)["assumptions"]["vcm"]
        small = ngspice.run(deck(header, netlist, vcm), folder, expect=expected(), name="linearity")
        names = [f"step_{bit}" for bit in BIT_PORTS]
        large = ngspice.run(steps_deck(header, netlist, vcm), folder, expect=names, name="steps")
        small_weights, _, _ = weights(small, vcm)
        large_weights = [large[f"step_bit{k}"] for k in range(len(BIT_PORTS))]
        found = compare_methods(small_weights, large_weights)
    except (BenchError, ngspice.SimulationError, sizes.SizesError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0


# SUMMARY
# The worst figures of a signoff run of this bench, for the sizing note.
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 40
SUMMARY_FIGURES = ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "enob_bits", "vin_units")


def read_figures(text, source):
    """The figures that one run of the command printed."""
    values = {}
    for line in text.splitlines():
        match = ngspice.VALUE_LINE.match(line)
        if not match:
            continue
        key, value = match.groups()
        try:
            values[key] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {key} is not a number: {line.strip()!r}") from None
        if not math.isfinite(values[key]):
            raise BenchError(f"{source}: {key} is not finite: {line.strip()!r}")
    missing = [name for name in SUMMARY_FIGURES if name not in values]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return values


def summarise(folder, corners=CORNERS, samples=SAMPLES):
    """Worst DNL and INL, least ENOB and the range of vin's units at each corner, with their samples."""
    folder = Path(folder)
    found = {}
    for corner in corners:
        runs = []
        for sample in range(1, samples + 1):
            log = folder / f"{corner}_sample_{sample}" / "command.log"
            if not log.is_file():
                raise BenchError(f"{log}: no such file, so the run lacks {corner} sample {sample}")
            runs.append(read_figures(log.read_text(), log))
        dnl = [run["dnl_lsb"] for run in runs]
        inl = [run["inl_lsb"] for run in runs]
        enob_bits = [run["enob_bits"] for run in runs]
        units = [run["vin_units"] for run in runs]
        worst_dnl, worst_inl, least_enob = int(np.argmax(dnl)), int(np.argmax(inl)), int(np.argmin(enob_bits))
        found[corner] = {
            "dnl_worst": dnl[worst_dnl],
            "dnl_sample": worst_dnl + 1,
            "dnl_code": int(runs[worst_dnl]["dnl_code"]),
            "dnl_median": float(np.median(dnl)),
            "inl_worst": inl[worst_inl],
            "inl_sample": worst_inl + 1,
            "enob_least": enob_bits[least_enob],
            "enob_sample": least_enob + 1,
            "vin_units_least": min(units),
            "vin_units_greatest": max(units),
        }
    return found


def render_summary(found, run):
    lines = [f"# generated by {GENERATOR} summary from the command logs of one signoff run of the bench", "",
             f'run = "{run}"']
    for corner, figures in found.items():
        lines += ["", f"[{corner}]"]
        lines += [f"{key} = {value if isinstance(value, int) else round(value, 4)}" for key, value in figures.items()]
    return "\n".join(lines) + "\n"


def summary(arguments):
    try:
        found = summarise(arguments.folder)
    except BenchError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    text = render_summary(found, arguments.run)
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


# COMMAND


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="run once by signoff for each corner and sample")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    commands = parser.add_subparsers(dest="command")
    compare = commands.add_parser("steps", help="weights about vcm against large floating steps, in one folder")
    compare.add_argument("--header", required=True, help="models, corner and parameters, as signoff writes them")
    compare.add_argument("--netlist", required=True)
    compare.add_argument("--folder", required=True)
    summing = commands.add_parser("summary", help="worst figures of a signoff run, for the sizing note")
    summing.add_argument("folder", help="signoff's folder of the bench's runs, one per corner and sample")
    summing.add_argument("--run", required=True, help="the signoff command that made the runs")
    summing.add_argument("--out", help="write the summary to this file")
    arguments = parser.parse_args(argv)
    if arguments.command == "steps":
        return steps(arguments)
    if arguments.command == "summary":
        return summary(arguments)
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        input_range = number("SIGNOFF_INPUT_RANGE")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        vcm = sizes.load(arguments.sizes)["assumptions"]["vcm"]
        values = ngspice.run(deck(header, netlist, vcm), folder, expect=expected(), name="linearity")
        simulated = time.process_time()
        figures = measure(values, vcm, input_range)
    except (BenchError, ngspice.SimulationError, sizes.SizesError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    analysis = ngspice.analysis_time((folder / "linearity.log").read_text())
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    within = f"{analysis:.2f} s of it in analysis" if analysis is not None else "its log gave no analysis time"
    print(f"step ngspice: {child.ru_utime + child.ru_stime:.2f} s of CPU with the library load; {within}")
    print(f"step post: {time.process_time() - simulated:.2f} s of CPU")
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime
    print(f"step total: {total:.2f} s of CPU, Python and ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
