import argparse
import sys
from pathlib import Path

from fogsize import datasheet, symbol


def write_symbol(arguments):
    try:
        names = symbol.read_ports(arguments.netlist, arguments.cell)
    except symbol.SubcircuitError as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    text = symbol.render(names, arguments.cell)
    if arguments.write:
        Path(arguments.write).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.write).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize.views")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("symbol", help="the xschem symbol of a cell from its .subckt line")
    drawing.add_argument("--netlist", default=str(symbol.NETLIST), help="the file that holds the cell's .subckt line")
    drawing.add_argument("--cell", default=symbol.CELL)
    drawing.add_argument("--write", metavar="FILE", help="write the symbol to FILE instead of printing it")
    datasheet.add_commands(commands)
    arguments = parser.parse_args(argv)
    if arguments.command == "symbol":
        return write_symbol(arguments)
    return datasheet.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
