from fogsize import cells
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


def main(argv=None):
    rows.command(CELL, GENERATOR, lambda design: build(design).drawing, argv)


if __name__ == "__main__":
    main()
