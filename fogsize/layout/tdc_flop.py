import argparse
from pathlib import Path

from fogsize import cells, sizes
from fogsize.layout import rows

CELL = "tdc_flop"
GENERATOR = "fogsize.layout.tdc_flop"
LEFT = ("d",)  # d comes from the signal side, on the left of the comparator


def build(design):
    ports, elements = rows.subcircuit(cells.render_all(design)[CELL], CELL)
    # the clock inverters go last, next to clk's pin on the right
    clock = [element for element in elements if element.name.startswith("xclock")]
    others = [element for element in elements if element not in clock]
    return rows.rows(ports, others + clock, left=LEFT).finish()


def write(design, tcl_path):
    Path(tcl_path).write_text(rows.tcl(CELL, build(design).drawing, GENERATOR))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--tcl", default=f"layout/{CELL}.tcl")
    arguments = parser.parse_args(argv)
    write(sizes.load(arguments.sizes), arguments.tcl)


if __name__ == "__main__":
    main()
