import re
from pathlib import Path

GENERATOR = "python3 -m fogsize.views symbol"
CELL = "adc_core"
NETLIST = Path("cells/adc_core.spice")

TOP = ("vdd",)
BOTTOM = ("vss",)
RIGHT = ("decision",)
CONTROLS = ("vin", "vrefp", "vrefn", "vcm", "reset", "sample", "compare")

# GEOMETRY
PITCH = 20
STUB = 20
HALF_WIDTH = 140
PIN_BOX = 2.5
NAME = re.compile(r"[a-z][a-z0-9_]*")


class SubcircuitError(ValueError):
    pass


def ports(text, cell=CELL):
    """The ports of cell's .subckt line in text, in order, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.split() for line in joined.splitlines()]
    heads = [words for words in lines if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell]
    if not heads:
        raise SubcircuitError(f"no .subckt line of {cell}")
    if len(heads) > 1:
        raise SubcircuitError(f"{len(heads)} .subckt lines of {cell}")

    names = heads[0][2:]
    if not names:
        raise SubcircuitError(f".subckt {cell} has no ports")
    garbled = [name for name in names if not NAME.fullmatch(name)]
    if garbled:
        raise SubcircuitError(f".subckt {cell}: not a port name: {' '.join(garbled)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SubcircuitError(f".subckt {cell}: ports named twice: {' '.join(repeated)}")
    absent = [name for name in TOP + BOTTOM + RIGHT if name not in names]
    if absent:
        raise SubcircuitError(f".subckt {cell} lacks {' '.join(absent)}")
    return names


def read_ports(path, cell=CELL):
    try:
        return ports(Path(path).read_text(), cell)
    except OSError as error:
        raise SubcircuitError(f"{path}: {error.strerror}") from None
    except SubcircuitError as error:
        raise SubcircuitError(f"{path}: {error}") from None


def placement(names):
    """Each port's pin end, side and direction, and the top and bottom of the box.

    The left side holds the controls in CONTROLS order, then a gap, then
    every other input (the bits) in .subckt order.
    """
    left = [name for name in CONTROLS if name in names]
    rest = [name for name in names if name not in TOP + BOTTOM + RIGHT + CONTROLS]
    rows = left + ([None] if left and rest else []) + rest
    first = -(len(rows) // 2) * PITCH
    last = first + (len(rows) - 1) * PITCH
    box = (first - 2 * PITCH, last + PITCH)
    edge = HALF_WIDTH + STUB

    pins = {}
    for index, name in enumerate(rows):
        if name is not None:
            pins[name] = (-edge, first + index * PITCH, "left", "in")
    for index, name in enumerate(RIGHT):
        pins[name] = (edge, first + (max(len(left) - 1, 0) + index) * PITCH, "right", "out")
    pins.update({name: (0, box[0] - STUB, "top", "inout") for name in TOP})
    pins.update({name: (0, box[1] + STUB, "bottom", "inout") for name in BOTTOM})
    return pins, box


def number(value):
    return f"{value:g}"


def render(names, cell=CELL):
    """The xschem symbol of a cell with these ports, its pins in their order.

    The symbol is a primitive, so xschem writes only the instance line and
    never a .subckt body of its own; the netlist that uses it must include
    the cell's subcircuit file.
    """
    pins, (upper, lower) = placement(names)
    edge = HALF_WIDTH
    lines = [
        "v {xschem version=3.4.4 file_version=1.2}",
        "G {}",
        "K {type=primitive",
        f'format="@name @pinlist {cell}"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {number(-edge)} {number(upper)} {number(edge)} {number(lower)} {{}}",
    ]

    # pins in .subckt order
    for name in names:
        x, y, side, direction = pins[name]
        if side == "left":
            lines.append(f"L 4 {number(x)} {number(y)} {number(-edge)} {number(y)} {{}}")
        elif side == "right":
            lines.append(f"L 4 {number(edge)} {number(y)} {number(x)} {number(y)} {{}}")
        elif side == "top":
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(upper)} {{}}")
        else:
            lines.append(f"L 4 {number(x)} {number(lower)} {number(x)} {number(y)} {{}}")
        lines.append(f"B 5 {number(x - PIN_BOX)} {number(y - PIN_BOX)} {number(x + PIN_BOX)} {number(y + PIN_BOX)} "
                     f"{{name={name} dir={direction}}}")

    # pin names
    for name in names:
        x, y, side, _ = pins[name]
        if side == "left":
            lines.append(f"T {{{name}}} {number(-edge + 5)} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{name}}} {number(edge - 5)} {number(y - 6)} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"T {{{name}}} 0 {number(upper + 4)} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            lines.append(f"T {{{name}}} 0 {number(lower - 16)} 0 0 0.2 0.2 {{hcenter=true}}")

    # titles
    lines.append(f"T {{@name}} {number(edge + 5)} {number(upper - 20)} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@symname}} 0 {number(upper + 30)} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{generated by {GENERATOR}}} {number(-edge)} {number(lower + STUB + 10)} 0 0 0.12 0.12 {{hide=instance}}")
    return "\n".join(lines) + "\n"


def pin_order(text):
    """The pin names of a symbol's text, in the order xschem lists them."""
    return re.findall(r"^B 5 [^{]*\{name=(\S+)", text, flags=re.MULTILINE)
