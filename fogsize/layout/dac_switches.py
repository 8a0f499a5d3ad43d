import argparse
import math
import sys

from fogsize import cells, sizes
from fogsize.layout import rows

CELL = "dac_switches"
GENERATOR = "fogsize.layout.dac_switches"
FINGER = 4000  # nm, widest finger of a switch, which sets the height of its row
LSB_SIDE = ("term_lsb", *(f"b{bit}" for bit in range(cells.BITS // 2)))
MSB_SIDE = ("term_msb", *(f"b{bit}" for bit in range(cells.BITS // 2, cells.BITS)))


def fingers(element):
    """The element as one-finger devices of at most FINGER nm, whose widths add up to its own exactly.

    LVS adds the widths of devices in parallel, so it matches the fingers
    against the schematic's single device.
    """
    width = rows.nm(element.parameters["w"])
    count = math.ceil(width / FINGER)
    if count == 1:
        return [element]
    steps = width // (2 * rows.GRID)
    base, extra = divmod(steps, count)
    parts = []
    for k in range(count):
        finger = (base + (1 if k < extra else 0)) * 2 * rows.GRID
        parameters = {"w": finger / 1000, "l": element.parameters["l"]}
        parts.append(rows.Element(f"{element.name}_f{k}", element.nets, element.model, parameters))
    return parts


def group_of(element):
    """The bit group, termination or shared part that an element belongs to, from its name."""
    name = element.name[1:]
    if name.startswith("top_") and name[-1] in "np":
        return name[:-1]
    for prefix in ("reset", "sample", "refs", "term_lsb", "term_msb"):
        if name.startswith(prefix + "_"):
            return prefix
    head = name.split("_")[0]
    if head.startswith("b") and head[1:].isdigit() and 0 <= int(head[1:]) < cells.BITS:
        return head
    raise rows.LayoutError(f"{element.name}: no place for it in dac_switches")


# The LSB side's groups on the left and the MSB side's on the right, with the
# top-plate switches between them: vx's at the LSB side's end, then vout's and
# hold's copy side by side, so that the array and the comparator above and
# below the middle of the strip reach all three on short routes. The shared
# control stands at the left end.
ORDER = ("reset", "sample", "refs", *LSB_SIDE, "top_vx", "top_vout", "top_hold", *MSB_SIDE)
EXITS = {
    **{f"bottom{bit}": "top" for bit in range(cells.BITS)},
    "term_lsb": "top", "term_msb": "top", "vx": "top", "vout": "top", "hold": "top",
    **{f"bit{bit}": "bottom" for bit in range(cells.BITS)},
}


def ordered(elements):
    groups = {name: [] for name in ORDER}
    for element in elements:
        groups[group_of(element)].append(element)
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise rows.LayoutError(f"dac_switches has no devices for {', '.join(empty)}")
    return [finger for name in ORDER for element in groups[name] for finger in fingers(element)]


def build(design):
    ports, elements = rows.subcircuit(cells.render_all(design)[CELL], CELL)
    return rows.rows(ports, ordered(elements), exits=EXITS).finish()


def top_switches(block, margin=3000):
    """The box in um about the three top-plate switches, across the block, for a picture."""
    xs = [x * rows.GRID for _, name, x, *_ in block.drawing.instances if name.startswith("xtop_")]
    if not xs:
        raise rows.LayoutError("dac_switches has no top-plate switches")
    _, bottom, _, top = block.bounds
    return [(min(xs) - margin) / 1000, bottom / 1000 - 1, (max(xs) + margin) / 1000, top / 1000 + 1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--top-switches" not in argv:
        rows.command(CELL, GENERATOR, lambda design: build(design).drawing, argv)
        return
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}")
    parser.add_argument("--top-switches", action="store_true",
                        help="print the picture's window about the top-plate switches, in um")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    arguments = parser.parse_args(argv)
    print(" ".join(f"{value:g}" for value in top_switches(build(sizes.load(arguments.sizes)))))


if __name__ == "__main__":
    main()
