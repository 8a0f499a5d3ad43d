import argparse
import sys
from pathlib import Path

from fogsize import paper


def equations(arguments):
    if arguments.write:
        Path(arguments.write).write_text(paper.document())
    else:
        sys.stdout.write(paper.table())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("equations", help="the paper's numbers beside ours")
    table.add_argument("--write", metavar="FILE", help="write the comparison document to FILE")
    table.set_defaults(run=equations)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
