import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from fogsize import behavioural, sequencer

GENERATOR = "python3 -m fogsize.views datasheet"
RUN = Path("build/signoff/adc_core")
LIMITS = Path("signoff/adc_core.limits.toml")
CONFIG = Path("signoff/adc_core.toml")
OFFSETS = Path("design/offset_samples.toml")
DATASHEET = Path("doc/datasheet.md")
PLOT = Path("doc/datasheet_linearity.png")
SAMPLE_RATE = 50e3
BITS = 10
PAPER_FOM_FJ = 85.3  # the paper's Walden figure of merit, fJ a conversion step
TYPICAL = "tt"
KEY = re.compile(r"^\|\s*`([^`]+)`\s*\|")


class DatasheetError(RuntimeError):
    pass


# READING THE RUN

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items, so not the report of a whole signoff run")
    if not isinstance(report.get("figures"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no figures or verdict")
    return report


def read_table(folder):
    """signoff's table of the specification, {row text: cells}, the row text being the about or the name."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a line does not have the table's eight cells: {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not signoff's table of values")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {row['row']} at {row['where']} is not a number") from None
    return rows


def read_entries(limits=LIMITS, config=CONFIG):
    """Every row of the specification, then those of our own configuration, each with its limit."""
    entries = []
    for path, own in ((limits, False), (config, True)):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            entries.append({"name": row["name"], "about": row.get("about", row["name"]), "min": row.get("min"),
                            "max": row.get("max"), "unit": row.get("unit", ""), "stretch": row.get("stretch", False),
                            "own": own})
    return entries


def read_offsets(path=OFFSETS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("sigma_mv", "samples", "run", "sets", "least_set_mv", "greatest_set_mv"):
        if key not in data:
            raise DatasheetError(f"{path}: no {key}")
    return data


# NUMBERS

def tolerance(text):
    """Half a unit of the last digit that a number is printed with."""
    match = re.fullmatch(r"[+-]?(\d+)(?:\.(\d+))?(?:e([+-]?\d+))?", text.strip())
    if not match:
        raise DatasheetError(f"{text!r} is not a printed number")
    decimals = len(match.group(2) or "")
    exponent = int(match.group(3) or 0)
    return 0.5 * 10.0 ** (exponent - decimals)


def printed(value, like):
    """value printed with the digits of like, a number as signoff printed it."""
    match = re.fullmatch(r"[+-]?\d+(?:\.(\d+))?(e[+-]?\d+)?", like.strip())
    if not match:
        raise DatasheetError(f"{like!r} is not a printed number")
    decimals = len(match.group(1) or "")
    if match.group(2):
        return f"{value:.{decimals}e}"
    return f"{value:+.{decimals}f}"


def energy_per_conversion(power_uw, sample_rate=SAMPLE_RATE):
    """pJ a conversion from the core's power."""
    return power_uw * 1e-6 / sample_rate * 1e12


def walden(power_uw, enob, sample_rate=SAMPLE_RATE):
    """fJ a conversion step: P / (2^ENOB f_s)."""
    return power_uw * 1e-6 / (2 ** enob * sample_rate) * 1e15


# ROWS

def spec_rows(report, table, values, entries):
    """Each row of the specification: its cells and the run's numbers that they print."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    found = []
    for entry in entries:
        cells = table.get(entry["about"]) or table.get(entry["name"])
        if cells is None:
            raise DatasheetError(f"signoff's table has no row {entry['name']}")
        own = [row for row in values if row["row"] == entry["name"]]
        if not own:
            raise DatasheetError(f"signoff's values have no row {entry['name']}")
        limit = entry["max"] if entry["max"] is not None else entry["min"]
        worst = min(row["value"] for row in own) if entry["max"] is None else max(row["value"] for row in own)
        margin = (limit - worst) if entry["max"] is not None else (worst - limit)
        netlists = sorted({row["netlist"] for row in own})
        held = "extraction" if netlists == ["layout"] else "held on the schematic" if netlists == ["schematic"] \
            else "extraction and schematic"
        item = items.get(entry["name"], {})
        status = cells["status"]
        if "pending" in item:
            status += ", open in signoff/pending"
        found.append({"name": entry["name"], "about": entry["about"], "limit": cells["limit"], "worst": cells["worst"],
                      "worst_value": worst, "unit": cells["unit"], "where": cells["where"],
                      "margin": printed(margin, cells["worst"]), "margin_value": margin, "held": held,
                      "status": status, "stretch": entry["stretch"], "own": entry["own"]})
    return found


def value_at(values, name, where):
    for row in values:
        if row["row"] == name and row["where"] == where:
            return row["value"]
    raise DatasheetError(f"signoff's values have no {name} at {where}")


def figures(values, offsets):
    """The figures that the project computes from the run: name, text, value, unit and how."""
    power = value_at(values, "core_power", TYPICAL)
    enob_rows = [row for row in values if row["row"] == "enob" and row["where"].startswith(TYPICAL + " ")]
    if not enob_rows:
        raise DatasheetError(f"signoff's values have no enob at {TYPICAL}")
    least = min(enob_rows, key=lambda row: row["value"])
    sigma = next((row for row in values if row["row"] == "offset_sigma"), None)
    if sigma is None:
        raise DatasheetError("signoff's values have no offset_sigma")
    energy = energy_per_conversion(power)
    merit = walden(power, least["value"])
    return [
        {"name": "core_power_tt", "figure": "core power at tt", "value": power, "text": f"{power:.4f}", "unit": "uW",
         "how": "supply bench, 50 kS/s"},
        {"name": "energy_per_conversion", "figure": "energy a conversion at tt", "value": energy,
         "text": f"{energy:.2f}", "unit": "pJ", "how": "core power over 50 kS/s"},
        {"name": "enob_tt", "figure": "ENOB at tt, least of 40 samples", "value": least["value"],
         "text": f"{least['value']:.4f}", "unit": "bit",
         "how": f"linearity bench, {least['where']}; the behavioural loop's, with the noise row's 150 uV as "
                "comparator noise, not a measured ENOB"},
        {"name": "walden_fom", "figure": "Walden figure of merit at tt", "value": merit, "text": f"{merit:.1f}",
         "unit": "fJ a step", "how": f"core power over 2^ENOB and 50 kS/s; the paper gives {PAPER_FOM_FJ} fJ"},
        {"name": "offset_sigma_40", "figure": "comparator offset sigma, signoff's 40 samples", "value": sigma["value"],
         "text": f"{sigma['value']:.3f}", "unit": "mV", "how": "comparator bench, seeds 1 to 40 at tt"},
        {"name": "offset_sigma_fresh", "figure": f"comparator offset sigma, {offsets['samples']} further samples",
         "value": offsets["sigma_mv"], "text": f"{offsets['sigma_mv']:.3f}", "unit": "mV",
         "how": f"comparator bench, seeds that signoff does not use ({offsets['run']})"},
    ]


# PLOT

def worst_sample(values):
    """Where the worst DNL of the linearity bench's samples lies, as signoff names it."""
    rows = [row for row in values if row["row"] == "dnl"]
    if not rows:
        raise DatasheetError("signoff's values have no dnl")
    return max(rows, key=lambda row: row["value"])["where"]


def sample_weights(folder, where):
    """The bit weights that the linearity bench printed for one sample, in LSB."""
    path = Path(folder) / "spec" / "linearity" / where.replace(" ", "_") / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = dict(re.findall(r"^weight_bit(\d) = (\S+)$", path.read_text(), re.MULTILINE))
    if sorted(found) != [str(k) for k in range(BITS)]:
        raise DatasheetError(f"{path}: not every bit's weight")
    return [float(found[str(k)]) for k in range(BITS)]


def plot(weights, where, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    dnl, inl = behavioural.linearity(weights)
    codes = range(1, len(dnl) + 1)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    upper.plot(codes, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(range(1, len(inl) + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"adc_core extraction, {where}: the behavioural loop on the sample's weights")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


# RENDER

PORTS = (
    ("vdd", "supply", "1.62 to 1.98 V", "core supply"),
    ("vss", "supply", "0 V", "ground"),
    ("vin", "analog input", "vrefn to vrefp", "input, sampled on the bottom plates"),
    ("vrefp", "reference input", "vcm + 0.25 V", "top of the input range"),
    ("vrefn", "reference input", "vcm - 0.25 V", "bottom of the input range"),
    ("vcm", "reference input", "0.9 V", "top plates' reset level and the comparator's reference"),
    ("reset", "logic input", "0 or vdd", "top plates on vcm while high"),
    ("sample", "logic input", "0 or vdd", "bottom plates on vin while high"),
    ("bit9 to bit0", "logic inputs", "0 or vdd", "bottom plates of each bit group on vrefp while high, from the SAR logic"),
    ("compare", "logic input", "0 or vdd", "the comparator's ramp while high"),
    ("decision", "logic output", "0 or vdd", "high when vout lies above the reference; the trial bit is then dropped"),
)


def timing_rows(sample_rate=SAMPLE_RATE, bits=BITS):
    phase = sequencer.phase_period(sample_rate, bits)
    tick = sequencer.master_period(sample_rate, bits)
    window = sequencer.compare_ticks(sample_rate, bits) * tick
    return phase, tick, window, [
        ("1", f"{phase * 1e6:.3f} us", "reset and sample high: top plates on vcm, bottom plates on vin"),
        ("2", f"{phase * 1e6:.3f} us", f"top plates released; sample stays high one tick ({tick * 1e9:.1f} ns) "
                                       "longer, then every bottom plate goes to vrefn"),
        (f"3 to {bits + 2}", f"{bits} x {phase * 1e6:.3f} us",
         f"a bit trial each, MSB first: the bit is set as the phase begins and compare is high for its last "
         f"{window * 1e9:.1f} ns; the decision is read at the phase's end"),
        (f"{bits + 3}", f"{phase * 1e6:.3f} us", "end_conv high in the SAR logic; the code is complete"),
    ]


def spec_table(rows):
    lines = ["| row | about | limit | worst | unit | corner | margin | netlist and status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| `{row['name']}` | {row['about'].replace('|', '&#124;')} | {row['limit']} | {row['worst']} | "
                     f"{row['unit']} | {row['where']} | {row['margin']} | {row['held']}, {row['status']} |")
    return lines


def render(report, rows, found, offsets, sample, commit, command, picture, plot_path):
    phase, tick, window, timing = timing_rows()
    binding = [row for row in rows if not row["own"] and not row["stretch"]]
    stretch = [row for row in rows if not row["own"] and row["stretch"]]
    own = [row for row in rows if row["own"]]
    lines = [
        f"<!-- generated by {GENERATOR} from signoff's report.json, spec/table.md and spec/values.csv of one "
        "whole signoff run; `make datasheet` writes it again -->",
        "# adc_core datasheet",
        "",
        f"Figures from `{command}` on the sources of commit {commit}, verdict SIGNOFF {report['verdict']}. Every "
        "figure below is from that run unless its line names another.",
        "",
        "adc_core is a 10-bit successive-approximation converter core for passive RFID sensor tags on SKY130. A "
        "split capacitor array samples the input on its bottom plates and steps its top plate vout against the "
        "references, one bit a phase, and a time-domain comparator compares vout with a matched hold node: two "
        "voltage-to-time converters ramp down at rates set by their inputs, and a flip-flop takes the order of "
        f"their edges. The SAR logic, the clock and the references are outside the core. At 50 kS/s the core "
        f"draws {found[0]['text']} uW at tt.",
        "",
        "## Conversion at 50 kS/s",
        "",
        f"A conversion takes {BITS + 3} phases of 16 ticks of the master clock, {phase * 1e6:.3f} us a phase and "
        f"{tick * 1e9:.2f} ns a tick, 20 us in all.",
        "",
        "| phase | length | what happens |",
        "|---|---|---|",
        *[f"| {name} | {length} | {what} |" for name, length, what in timing],
        "",
        "## Ports",
        "",
        "In the order of the subcircuit (cells/adc_core.spice).",
        "",
        "| port | direction | level | role |",
        "|---|---|---|---|",
        *[f"| {name} | {direction} | {level} | {role} |" for name, direction, level, role in PORTS],
        "",
        "## Specification",
        "",
        "Each row's limit, its worst figure over the corners and samples, the corner of that figure and the "
        "margin to the limit, from signoff's table. The netlist is signoff's extraction of the layout unless the "
        "line says otherwise.",
        "",
        *spec_table(binding),
        "",
        "### Stretch rows",
        "",
        *spec_table(stretch),
        "",
        "### Rows of our own configuration",
        "",
        *spec_table(own),
        "",
        "## Figures of merit",
        "",
        "| figure | name | value | unit | how |",
        "|---|---|---|---|---|",
        *[f"| `{item['name']}` | {item['figure']} | {item['text']} | {item['unit']} | {item['how']} |"
          for item in found],
        "",
        f"A sigma from 40 samples is a noisy figure: the {offsets['sets']} disjoint sets of 40 among the further "
        f"samples give {offsets['least_set_mv']:.3f} to {offsets['greatest_set_mv']:.3f} mV.",
        "",
        "## Layout",
        "",
        f"![adc_core layout]({picture})",
        "",
        "## Linearity of the worst sample",
        "",
        f"The worst DNL of the linearity bench's 120 runs lies at {sample}. Its DNL and INL against code, from "
        "that sample's measured weights with the behavioural loop:",
        "",
        f"![DNL and INL of the worst sample]({plot_path})",
    ]
    return "\n".join(lines) + "\n"


def build(run=RUN, offsets=OFFSETS, limits=LIMITS, config=CONFIG):
    report, table, values = read_report(run), read_table(run), read_values(run)
    rows = spec_rows(report, table, values, read_entries(limits, config))
    record = read_offsets(offsets)
    return report, values, rows, figures(values, record), record


# FRESH SEEDS
# The comparator bench's offset at tt on samples whose seeds signoff's own
# run does not use, from a signoff sim run with more samples.
SET = 40


def offsets_of(folder, first, last):
    """The offset of every sample from first to last, mV, from each run's command.log."""
    found = []
    for number in range(first, last + 1):
        path = Path(folder) / f"{TYPICAL}_sample_{number}" / "command.log"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        match = re.search(r"^offset_mv = (\S+)$", path.read_text(), re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: no offset_mv")
        try:
            found.append(float(match.group(1)))
        except ValueError:
            raise DatasheetError(f"{path}: offset_mv is not a number") from None
    return found


def sigma(values):
    """The standard deviation with n - 1, as of a sample."""
    if len(values) < 2:
        raise DatasheetError("a sigma needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offsets_record(values, first, run):
    sets = [sigma(values[k:k + SET]) for k in range(0, len(values) - SET + 1, SET)]
    if not sets:
        raise DatasheetError(f"fewer than {SET} samples")
    lines = [f"# generated by {GENERATOR} offsets from one signoff sim run of the comparator bench", "",
             f'run = "{run}"', f"first_seed = {first}", f"samples = {len(values)}", f"sigma_mv = {sigma(values):.4f}",
             f"sets = {len(sets)}", f"least_set_mv = {min(sets):.4f}", f"greatest_set_mv = {max(sets):.4f}"]
    return "\n".join(lines) + "\n"


# CHECK

def expected(rows, found):
    """{key: [(printed, run value or None)]}: every checked cell of the datasheet, from the run."""
    cells = {}
    for row in rows:
        cells[row["name"]] = [(row["worst"], row["worst_value"]), (row["where"], None),
                              (row["margin"], row["margin_value"])]
    for item in found:
        cells[item["name"]] = [(item["text"], item["value"])]
    return cells


def committed_cells(text):
    """{key: [cells]} of every table line of a datasheet that begins with a key in backticks."""
    found = {}
    for line in text.splitlines():
        match = KEY.match(line)
        if match:
            found[match.group(1)] = [cell.strip() for cell in line.split("|")[1:-1]]
    return found


def compare(text, rows, found):
    """The differences between a committed datasheet and the run; an empty list when it matches."""
    committed = committed_cells(text)
    columns = {"spec": (3, 5, 6), "figure": (2,)}
    problems = []
    for key, wanted in expected(rows, found).items():
        if key not in committed:
            problems.append(f"no row {key}")
            continue
        kind = "figure" if len(wanted) == 1 else "spec"
        cells = committed[key]
        for column, (text_run, value) in zip(columns[kind], wanted):
            if column >= len(cells):
                problems.append(f"{key}: the row is short")
                break
            shown = cells[column]
            if value is None:
                if shown != text_run:
                    problems.append(f"{key}: {shown!r} where the run gives {text_run!r}")
                continue
            try:
                margin = tolerance(shown)
            except DatasheetError:
                problems.append(f"{key}: {shown!r} is not a number")
                continue
            if abs(float(shown) - value) > margin * (1 + 1e-9):
                problems.append(f"{key}: {shown} where the run gives {value:.6g}")
    return problems


# COMMANDS

def write(arguments):
    report, values, rows, found, record = build(arguments.run, arguments.offsets)
    where = worst_sample(values)
    weights = sample_weights(arguments.run, where)
    out, plot_path = Path(arguments.out), Path(arguments.plot)
    text = render(report, rows, found, record, where, arguments.commit, arguments.command, "adc_core_layout.png",
                  Path(plot_path).name)
    plot(weights, where, plot_path)
    out.write_text(text)
    return 0


def check(arguments):
    _, _, rows, found, _ = build(arguments.run, arguments.offsets)
    path = Path(arguments.check)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    problems = compare(path.read_text(), rows, found)
    for problem in problems:
        print(f"datasheet: {problem}")
    if problems:
        print(f"datasheet: {path} does not match the run in {arguments.run}; `make datasheet` writes it again")
        return 1
    print(f"datasheet: {path} matches the run in {arguments.run}, {len(rows) + len(found)} rows")
    return 0


def offsets(arguments):
    values = offsets_of(arguments.folder, arguments.first, arguments.last)
    Path(arguments.out).write_text(offsets_record(values, arguments.first, arguments.source))
    return 0


def add_commands(commands):
    sheet = commands.add_parser("datasheet", help="write doc/datasheet.md from a whole signoff run, or check it")
    sheet.add_argument("--run", default=str(RUN), help="signoff's folder of the run")
    sheet.add_argument("--offsets", default=str(OFFSETS))
    sheet.add_argument("--out", default=str(DATASHEET))
    sheet.add_argument("--plot", default=str(PLOT))
    sheet.add_argument("--commit", default="", help="the commit of the sources that the run was made on")
    sheet.add_argument("--command", default="signoff run signoff/adc_core.toml", help="the command that made the run")
    sheet.add_argument("--check", metavar="DATASHEET", help="compare this datasheet with the run and write nothing")
    sheet.set_defaults(run_command=lambda arguments: check(arguments) if arguments.check else write(arguments))
    fresh = commands.add_parser("offsets", help="the comparator's offset sigma on seeds that signoff does not use")
    fresh.add_argument("folder", help="a signoff sim folder of the comparator bench's runs at tt")
    fresh.add_argument("--first", type=int, default=41, help="the first seed, past signoff's own")
    fresh.add_argument("--last", type=int, default=300)
    fresh.add_argument("--source", required=True, help="the command that made the runs")
    fresh.add_argument("--out", default=str(OFFSETS))
    fresh.set_defaults(run_command=offsets)


def run(arguments):
    try:
        return arguments.run_command(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m fogsize.datasheet")
    add_commands(parser.add_subparsers(dest="command", required=True))
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
