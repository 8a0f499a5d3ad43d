import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from fogsize import cells
from fogsize.benches.common import BenchError

CELL = "comparator"
SIDE_CELL = "vtc"
FLOP_CELL = "tdc_flop"
SIDES = ("xsignal", "xreference")
FLOP = "xflop"
TOP = "xdut"  # the comparator's instance in every bench deck
FLAT_DEVICE = re.compile(r"x\d+")
WIRES = ("c", "r")  # the extraction's wiring, its port ties and the resistors of floating nodes
PIECE = "__"  # with parasitics = "rc" the other pieces of a net are NET__PIECE


# READING

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str  # the subcircuit or kit device of an x element, else ""
    line: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    origin: str
    elements: list = field(default_factory=list)

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise BenchError(f"{self.origin}: .subckt {self.name} holds no {name}")

    def nets(self):
        return set(self.ports) | {node for element in self.elements for node in element.nodes}


def logical_lines(text):
    """The lines ngspice reads: continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.replace("\r", "").split("\n"):
        line = re.split(r"\s(?:\$\s|;)", line + " ", maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("a continuation line comes first")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def element(words, line):
    name = words[0].lower()
    if name[0] != "x":
        return Element(name, tuple(word.lower() for word in words[1:3]), "", line)
    plain = [word.lower() for word in itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:",
                                                          words[1:])]
    if len(plain) < 2:
        raise BenchError(f"'{line}' names no nodes and subcircuit")
    return Element(name, tuple(plain[:-1]), plain[-1], line)


def parse(text, origin, folder=None, seen=()):
    """{name: Subcircuit} of a netlist and of the files that it includes, in lower case as ngspice reads them.

    ngspice keeps the first definition of a subcircuit, and so does this.
    """
    found, current = {}, None
    try:
        lines = logical_lines(text)
    except BenchError as error:
        raise BenchError(f"{origin}: {error}") from None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first in (".include", ".inc"):
            included = included_path(line, origin, folder)
            if included in seen:
                raise BenchError(f"{origin}: includes {included} within itself")
            for name, body in read(included, (*seen, included)).items():
                found.setdefault(name, body)
        elif first == ".subckt":
            if current is not None:
                raise BenchError(f"{origin}: .subckt {words[1] if len(words) > 1 else ''} inside .subckt {current.name}")
            if len(words) < 2:
                raise BenchError(f"{origin}: a .subckt with no name")
            ports = itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", words[2:])
            current = Subcircuit(words[1].lower(), tuple(word.lower() for word in ports), str(origin))
            found.setdefault(current.name, current)
        elif first == ".ends":
            if current is None:
                raise BenchError(f"{origin}: .ends outside a .subckt")
            current = None
        elif current is not None and not first.startswith("."):
            try:
                current.elements.append(element(words, line))
            except BenchError as error:
                raise BenchError(f"{origin}: {error}") from None
    if current is not None:
        raise BenchError(f"{origin}: .subckt {current.name} has no .ends")
    return found


def included_path(line, origin, folder):
    words = line.split(None, 1)
    if len(words) < 2:
        raise BenchError(f"{origin}: '{line}' names no file")
    path = Path(words[1].strip().strip("'\""))
    if not path.is_absolute() and folder is not None:
        path = Path(folder) / path
    if not path.is_file():
        raise BenchError(f"{origin}: '{line}': no such file")
    return path.resolve()


def read(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return parse(path.read_text(errors="replace"), path, path.parent, seen or (path.resolve(),))


def schematic(design):
    """The rendered cells of the comparator, against which a flat extraction is matched."""
    rendered = cells.render_all(design)
    return "".join(rendered[name] for name in (SIDE_CELL, FLOP_CELL, CELL))


def plain(node):
    return node.split(PIECE)[0]


# PROBES

@dataclass(frozen=True)
class Device:
    """One MOS of the comparator as a deck reaches it. reversed: the netlist names the schematic's source as drain."""
    path: str
    model: str
    reversed: bool = False

    def vector(self, parameter):
        return f"@m.{self.path}.m{self.model}[{parameter}]"

    def vds(self):
        """vds with the schematic's drain first, as a deck expression.

        ngspice's BSIM4 gives vds in the netlist's order of drain and source,
        but id, vdsat, gm and gmbs in the channel's own direction, whichever
        terminal the netlist names drain; so only vds needs its sign turned.
        """
        return f"-{self.vector('vds')}" if self.reversed else self.vector("vds")


class Schematic:
    """The hierarchical schematic: inner nets and devices keep their names under each side's instance."""
    flat = False

    def __init__(self, found, origin):
        self.origin = origin
        self.side = found[SIDE_CELL]
        comparator = found[CELL]
        for instance in (*SIDES, FLOP):
            used = comparator.element(instance).model
            wanted = FLOP_CELL if instance == FLOP else SIDE_CELL
            if used != wanted:
                raise BenchError(f"{origin}: {instance} of .subckt {CELL} is a {used}, not a {wanted}")
        if FLOP_CELL not in found:
            raise BenchError(f"{origin}: no .subckt {FLOP_CELL}, which the comparator's {FLOP} instantiates")

    def net(self, instance, net):
        if net not in self.side.nets():
            raise BenchError(f"{self.origin}: .subckt {SIDE_CELL} has no net {net}")
        return f"{TOP}.{instance}.{net}"

    def device(self, instance, device):
        return Device(f"{TOP}.{instance}.{device}", self.side.element(device).model)

    def flop_netlist(self, folder):
        return self.origin


class Extraction:
    """The flat extraction: Magic's devices X0, X1, ... and the schematic's nets, x1/n written x1_n."""
    flat = True

    def __init__(self, comparator, rendered, origin):
        self.comparator, self.rendered, self.origin = comparator, rendered, origin

    def connections(self, instance):
        """Map from the nets of one instance's cell to the extraction's: ports through the instance, inner nets as INSTANCE_NET."""
        used = self.rendered[CELL].element(instance)
        ports = dict(zip(self.rendered[used.model].ports, used.nodes))
        return lambda net: ports.get(net, f"{instance}_{net}")

    def net(self, instance, net):
        name = self.connections(instance)(net)
        if name not in self.comparator.nets():
            raise BenchError(f"{self.origin}: the extraction has no net {name}, {instance}'s {net} in the schematic")
        return f"{TOP}.{name}"

    def device(self, instance, device):
        """The one extracted MOS whose model, gate and pair of drain and source are those of the schematic's."""
        wanted = self.rendered[self.rendered[CELL].element(instance).model].element(device)
        found = self.match(wanted, self.connections(instance), self.comparator.elements)
        if len(found) != 1:
            drain, gate, source = (self.connections(instance)(net) for net in wanted.nodes[:3])
            words = f"{wanted.model} with its gate on {gate} between {drain} and {source}"
            if not found:
                raise BenchError(f"{self.origin}: no extracted device is {instance}'s {device}, a {words}")
            raise BenchError(f"{self.origin}: {len(found)} extracted devices ({', '.join(one.name for one in found)}) "
                             f"could each be {instance}'s {device}, a {words}, so its probe would be a guess")
        one = found[0]
        drain = self.connections(instance)(wanted.nodes[0])
        return Device(f"{TOP}.{one.name}", one.model, reversed=plain(one.nodes[0]) != drain)

    def flop_netlist(self, folder):
        """The flip-flop cut out of the extraction into folder, as .subckt tdc_flop with the instance's nets as ports.

        Its devices are those on an inner net of xflop. Its wiring is every
        resistor among its nets and every capacitor on an inner net or on its
        output; a capacitor's other end off the flip-flop goes to vss. Each
        schematic device must match at least one device cut out (Magic may
        draw one as fingers), and each device cut out must match one of them.
        """
        used = self.rendered[CELL].element(FLOP)
        ports, output = used.nodes, used.nodes[2]
        ground = ports[-1]
        prefix = f"{FLOP}_"

        def inner(node):
            return plain(node).startswith(prefix) or plain(node) == output

        def own(node):
            return plain(node).startswith(prefix) or plain(node) in ports or node == "0"

        devices, lines = [], []
        for one in self.comparator.elements:
            if not any(inner(node) for node in one.nodes) and not (one.name[0] == "r" and all(map(own, one.nodes))):
                continue
            stray = [node for node in one.nodes if not own(node)]
            if FLAT_DEVICE.fullmatch(one.name) or one.name[0] == "r":
                if stray:
                    raise BenchError(f"{self.origin}: {one.name} joins the flip-flop's nets to {stray[0]}, outside it")
                devices += [one] if FLAT_DEVICE.fullmatch(one.name) else []
                lines.append(one.line)
            elif one.name[0] == "c":
                words = one.line.split()
                words[1:3] = [node if own(node) else ground for node in one.nodes]
                lines.append(" ".join(words))
            else:
                raise BenchError(f"{self.origin}: {one.name} on the flip-flop's nets is neither a device nor a wire")

        schematic = self.rendered[used.model]
        connect, matched = self.connections(FLOP), set()
        for wanted in schematic.elements:
            found = self.match(wanted, connect, devices)
            if not found:
                raise BenchError(f"{self.origin}: no extracted device is the flip-flop's {wanted.name}")
            matched |= {one.name for one in found}
        extra = [one.name for one in devices if one.name not in matched]
        if extra:
            raise BenchError(f"{self.origin}: {', '.join(extra[:3])} on the flip-flop's nets match none of its devices")

        path = Path(folder) / f"{FLOP_CELL}.spice"
        path.write_text("\n".join([f"* {FLOP_CELL} cut out of {self.origin}", f".subckt {FLOP_CELL} {' '.join(ports)}",
                                   *lines, f".ends {FLOP_CELL}", ""]))
        return path

    @staticmethod
    def match(wanted, connect, elements):
        drain, gate, source = (connect(net) for net in wanted.nodes[:3])
        return [one for one in elements if one.model == wanted.model and len(one.nodes) >= 3
                and plain(one.nodes[1]) == gate and {plain(one.nodes[0]), plain(one.nodes[2])} == {drain, source}]


def not_flat(found):
    """Why a netlist with no vtc is not a flat extraction, or "" when it is one."""
    others = sorted(set(found) - {CELL})
    if others:
        return f"it defines {', '.join(others)} beside {CELL}"
    comparator = found[CELL]
    odd = [one.name for one in comparator.elements if not FLAT_DEVICE.fullmatch(one.name) and one.name[0] not in WIRES]
    if odd:
        return f"its {CELL} holds {', '.join(odd[:3])}, which are neither Magic's devices X0, X1, ... nor wires"
    if not any(FLAT_DEVICE.fullmatch(one.name) for one in comparator.elements):
        return f"its {CELL} holds no device"
    return ""


def names(path, rendered):
    """How the decks reach the comparator's inner nets and devices in this netlist.

    A netlist that holds .subckt vtc is the schematic. One that holds the
    comparator alone, with Magic's numbered devices, is its flat extraction,
    matched against rendered, the text of the rendered cells.
    """
    found = read(path)
    if CELL not in found:
        raise BenchError(f"{path}: no .subckt {CELL}, so there is nothing to measure")
    if SIDE_CELL in found:
        return Schematic(found, path)
    reason = not_flat(found)
    if reason:
        raise BenchError(f"{path}: neither the comparator's schematic, which holds .subckt {SIDE_CELL}, "
                         f"nor its flat extraction: {reason}")
    return Extraction(found[CELL], parse(rendered, "the rendered schematic"), path)
