import argparse
import sys
import tomllib
from pathlib import Path

from fogsize import extracted, paper, sizer, sizes, spec, trim
from fogsize.sizer import iteration


def equations(arguments):
    if arguments.write:
        Path(arguments.write).write_text(paper.document())
    else:
        sys.stdout.write(paper.table())
    return 0


def weights(arguments):
    try:
        text = Path(arguments.netlist).read_text()
        sys.stdout.write(extracted.report(text, arguments.cell, arguments.cap))
    except (OSError, extracted.NetlistError) as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    return 0


def hold(arguments):
    try:
        texts = [(Path(netlist).stem, Path(netlist).read_text()) for netlist in arguments.netlists]
        sys.stdout.write(extracted.hold_report(texts, arguments.kick_mv, arguments.gain, arguments.cap))
    except (OSError, extracted.NetlistError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


def size(arguments):
    try:
        specification = spec.load(arguments.spec)
        corrections = iteration.read_record(arguments.record) if arguments.record else sizer.first_cut()
        if arguments.vx_parasitic is not None:
            corrections["vx_parasitic_ff"] = arguments.vx_parasitic
        trims = trim.read_record(arguments.trim)[0] if arguments.trim else None
        choices, _ = sizer.run(specification, Path(arguments.folder), corrections, trim=trims)
    except (spec.SpecError, sizer.SizingError, iteration.IterationError, trim.TrimError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    table = sizer.render_table(choices)
    sys.stdout.write(table)
    if arguments.sizes:
        Path(arguments.sizes).write_text(sizer.render_toml(choices, arguments.spec, corrections, arguments.record))
    if arguments.doc:
        measured = None
        if arguments.measured:
            try:
                measured = tomllib.loads(Path(arguments.measured).read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                print(f"size: {arguments.measured}: {error}", file=sys.stderr)
                return 1
        record = tomllib.loads(Path(arguments.record).read_text()) if arguments.record else None
        Path(arguments.doc).write_text(sizer.render_document(choices, table, measured, record, corrections,
                                                                  trimmed=bool(arguments.trim)))
    return 0


def trim_round(arguments):
    try:
        design = sizes.load(arguments.sizes)
        entry, chosen = trim.trim(arguments.netlist, arguments.weights, design, arguments.record, arguments.source)
    except (OSError, sizes.SizesError, extracted.NetlistError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for key, value in entry.items():
        print(f"{key} = {value}")
    word = "held, so the corrections stay" if entry["held"] else "not held, so the next drawing takes"
    print(f"round {entry['index']}: {word} " + ", ".join(f"{key} {value:g}" for key, value in chosen.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("equations", help="the paper's numbers beside ours")
    table.add_argument("--write", metavar="FILE", help="write the comparison document to FILE")
    table.set_defaults(run=equations)
    sizing = commands.add_parser("size", help="first-cut device sizes from the specification")
    sizing.add_argument("--spec", default=str(spec.SPEC))
    sizing.add_argument("--vx-parasitic", type=float, metavar="FF",
                        help="parasitic capacitance on vx, in fF, that the bridge capacitor absorbs, over the record's")
    sizing.add_argument("--record", metavar="FILE",
                        help="the ngspice iteration's record, whose chosen corrections apply to the first cut")
    sizing.add_argument("--trim", metavar="FILE", help="the trim record of adc_core's extraction, whose chosen corrections apply")
    sizing.add_argument("--folder", default="build/size", help="run folder of the characterisation")
    sizing.add_argument("--sizes", metavar="FILE", help="write the sizes to FILE")
    sizing.add_argument("--doc", metavar="FILE", help="write the sizing note to FILE")
    sizing.add_argument("--measured", metavar="FILE", help="the linearity bench's summary, for the sizing note")
    sizing.set_defaults(run=size)
    solve = commands.add_parser("weights", help="bit weights and carry DNL of an array netlist")
    solve.add_argument("netlist")
    solve.add_argument("--cell", default="dac_array")
    solve.add_argument("--cap", default="nom", choices=["low", "nom", "high"])
    solve.set_defaults(run=weights)
    trimming = commands.add_parser("trim", help="one round of the C_S and hold trims from adc_core's extraction")
    trimming.add_argument("--netlist", required=True, help="adc_core's extracted netlist")
    trimming.add_argument("--weights", required=True, help="the log of the linearity bench at tt without mismatch on it")
    trimming.add_argument("--sizes", default=str(sizes.SIZES), help="the sizes that the layout was drawn from")
    trimming.add_argument("--record", default=str(trim.RECORD))
    trimming.add_argument("--source", default="", help="the run that made the netlist and the weights, for the record")
    trimming.set_defaults(run=trim_round)
    balance = commands.add_parser("hold", help="capacitance of vout and of hold over extracted cells, and the kick error")
    balance.add_argument("netlists", nargs="+", metavar="NETLIST",
                         help="extracted netlists, each of the subcircuit that its file is named after")
    balance.add_argument("--kick-mv", type=float, required=True, help="the kick on each input, in mV")
    balance.add_argument("--gain", type=float, required=True, help="vout's step for a step at the input")
    balance.add_argument("--cap", default="nom", choices=["low", "nom", "high"])
    balance.set_defaults(run=hold)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
