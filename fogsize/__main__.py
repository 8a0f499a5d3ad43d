import argparse
import sys
from pathlib import Path

from fogsize import extracted, paper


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("equations", help="the paper's numbers beside ours")
    table.add_argument("--write", metavar="FILE", help="write the comparison document to FILE")
    table.set_defaults(run=equations)
    solve = commands.add_parser("weights", help="bit weights and carry DNL of an array netlist")
    solve.add_argument("netlist")
    solve.add_argument("--cell", default="dac_array")
    solve.add_argument("--cap", default="nom", choices=["low", "nom", "high"])
    solve.set_defaults(run=weights)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
