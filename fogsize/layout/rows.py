import argparse
from dataclasses import dataclass, field
from pathlib import Path

from fogsize import render, sizes

GRID = 5  # nm, Magic's internal unit under the kit's magscale

# ROUTING in nm
STUB_WIDTH = 200  # metal2 from a terminal to its track
TRACK_WIDTH = 400  # metal3 in the channel
TRACK_PITCH = 1200  # 0.8 um between tracks keeps their coupling low
VIA2 = 300
VIA3 = 400
VIA1_LONG = 320  # via1 with 0.085 um of metal on two sides and 0.055 on the others
VIA1_SHORT = 260
ACCESS = 450  # a source or drain via sits this far out from its stripe
DEVICE_GAP = 400  # between the outer via pads of two neighbours
TRACK_GAP = 1000  # between the last stub of one net and the first of the next on a shared track
EXIT_WIDTH = 480  # metal4 from a track to the top or bottom edge, as wide as the via3 pad
EXIT_SPACE = 800

# metal beyond each via's contact box: (layer, in x, in y)
VIA_METAL = {
    "via1": (("metal1", 50, 0), ("metal2", 50, 0)),
    "via2": (("metal2", 50, 0), ("metal3", 50, 0)),
    "via3": (("metal3", 50, 0), ("metal4", 40, 40)),
}

# RINGS in nm
RING_WIDTH = 600
CONTACT = 170
# Magic's cut pitch of each contact layer of a ring: licon 0.17 um with 0.17 um
# space, mcon 0.17 um with 0.19 um (the kit's cifoutput squares)
CUT_PITCH = {"psubdiffcont": 340, "nsubdiffcont": 340, "viali": 360}
NWELL_MARGIN = 400  # nwell beyond the n-tap ring
ROW_CLEARANCE = 500  # diffusion and poly to the nearest ring


class LayoutError(ValueError):
    pass


def snap(value, grid=GRID):
    return int(round(value / grid)) * grid


def nm(um):
    value = um * 1000
    if abs(value - round(value / (2 * GRID)) * 2 * GRID) > 1e-6:
        raise LayoutError(f"{um} um is not on the 10 nm grid that a centred device needs")
    return int(round(value))


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


# NETLIST

@dataclass
class Element:
    name: str
    nets: tuple
    model: str
    parameters: dict


def subcircuit(text, name):
    """Ports and elements of one .subckt in a rendered cell netlist."""
    ports, elements, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return ports, elements
        if not words[0].lower().startswith("x"):
            raise LayoutError(f"{name}: cannot read the line {line!r}")
        nets = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key] = float(value)
        if len(nets) < 2:
            raise LayoutError(f"{name}: no model in the line {line!r}")
        elements.append(Element(words[0], tuple(nets[:-1]), nets[-1], parameters))
    raise LayoutError(f"no .subckt {name} with its .ends in the netlist")


# DRAWING

@dataclass
class Drawing:
    devices: list = field(default_factory=list)  # (variable, device, parameters)
    instances: list = field(default_factory=list)  # (cell or $variable, name, x, y, orientation)
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def device(self, variable, device, parameters):
        if variable not in {entry[0] for entry in self.devices}:
            self.devices.append((variable, device, parameters))
        return "$" + variable

    def place(self, cell, name, x, y, orientation=""):
        self.instances.append((cell, name, snap(x) // GRID, snap(y) // GRID, orientation))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x0 == x1 or y0 == y1:
            raise LayoutError(f"empty {layer} box at ({x0}, {y0}) nm")
        self.boxes.append((layer, x0 // GRID, y0 // GRID, x1 // GRID, y1 // GRID))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, layer, x, y, width, height):
        """A via with the metal that Magic wants beyond its contact box: more on two sides, a little all round."""
        self.rect(layer, x, y, width, height)
        for metal, grow_x, grow_y in VIA_METAL[layer]:
            self.rect(metal, x, y, width + 2 * grow_x, height + 2 * grow_y)

    def merge(self, other, dx, dy):
        """Copy another drawing's devices and paint, moved by (dx, dy) nm, without its labels."""
        dx, dy = snap(dx) // GRID, snap(dy) // GRID
        for variable, device, parameters in other.devices:
            self.device(variable, device, parameters)
        for cell, name, x, y, orientation in other.instances:
            self.instances.append((cell, name, x + dx, y + dy, orientation))
        for layer, x0, y0, x1, y1 in other.boxes:
            self.boxes.append((layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    def label(self, text, layer, x, y, size, port=None):
        half = size / 2
        self.labels.append((text, port, layer, snap(x - half) // GRID, snap(y - half) // GRID,
                            snap(x + half) // GRID, snap(y + half) // GRID))


def tcl(cell, drawing, generator):
    return render.environment().get_template("cell.tcl.j2").render(
        cell=cell, drawing=drawing, generator=generator)


def command(cell, generator, drawing_of, argv=None):
    """A writer's command line: the sizes in, the cell's Magic Tcl out."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {generator}")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--tcl", default=f"layout/{cell}.tcl")
    arguments = parser.parse_args(argv)
    Path(arguments.tcl).write_text(tcl(cell, drawing_of(sizes.load(arguments.sizes)), generator))


# DEVICES

@dataclass
class Fet:
    """A one-finger MOSFET from Magic's generator, without its own guard ring.

    An nfet has its gate contact above the channel and a pfet below, so both
    face the routing channel between the rows. The offsets are those of the
    kit's generator for one gate contact.
    """
    name: str
    model: str
    w: int
    l: int
    drain: str
    gate: str
    source: str

    @property
    def n(self):
        return "nfet" in self.model

    @property
    def half_span(self):
        return self.l // 2 + 145 + ACCESS + VIA1_SHORT // 2

    def parameters(self):
        contacts = "topc 1 botc 0" if self.n else "topc 0 botc 1"
        return f"w {um(self.w)} l {um(self.l)} nf 1 guard 0 {contacts}"

    def variable(self):
        return f"{self.model.split('__')[1]}_{self.w}_{self.l}"

    def origin_y(self, edge):
        """Origin for the diffusion's channel-side edge at edge."""
        if self.n:
            return edge + 155 - self.w // 2
        return edge - 180 + self.w // 2

    def stripe(self, x, side):
        inner, outer = self.l // 2 + 30, self.l // 2 + 260
        return (x - outer, x - inner) if side == "source" else (x + inner, x + outer)


def fet(element):
    if len(element.nets) != 4:
        raise LayoutError(f"{element.name}: a MOSFET needs four nets, not {len(element.nets)}")
    drain, gate, source, _ = element.nets
    return Fet(element.name, element.model, nm(element.parameters["w"]), nm(element.parameters["l"]),
               drain, gate, source)


# RINGS

def ring(drawing, left, bottom, right, top, kind="p"):
    """A closed tap ring with its inner edge on the given box."""
    diffusion, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], outer[1], left, outer[3]),
        (right, outer[1], outer[2], outer[3]),
    ]
    for x0, y0, x1, y1 in sides:
        for layer in (diffusion, "locali", "metal1"):
            drawing.box(layer, x0, y0, x1, y1)
    low, high = left - RING_WIDTH / 2, right + RING_WIDTH / 2
    floor, ceiling = bottom - RING_WIDTH / 2, top + RING_WIDTH / 2
    for layer in (contact, "viali"):
        contacts(drawing, layer, low, floor, high, ceiling)
    if kind == "n":
        drawing.box("nwell", outer[0] - NWELL_MARGIN, outer[1] - NWELL_MARGIN,
                    outer[2] + NWELL_MARGIN, outer[3] + NWELL_MARGIN)
    return outer


def contacts(drawing, layer, low, floor, high, ceiling):
    """A closed row of contact boxes on the rectangle of centres from (low, floor) to (high, ceiling).

    Magic fills a contact box with cuts at the layer's pitch, centred in
    each tile of it. Where a span is not a whole number of pitches, the
    slack of two tiles meets at a corner and can leave a space longer than
    the guard-ring check allows (0.37 um between mcon cuts at two corners of
    the iteration's dac_array ring). Each span is therefore rounded to a
    whole number of pitches, moving each side by at most a quarter pitch,
    which keeps the cuts well inside the ring.
    """
    pitch = CUT_PITCH[layer]

    def fit(first, last):
        span = round((last - first) / pitch) * pitch
        first = snap(first + (last - first - span) / 2)
        return first, first + span

    low, high = fit(low, high)
    floor, ceiling = fit(floor, ceiling)
    for y in (floor, ceiling):
        drawing.box(layer, low - CONTACT / 2, y - CONTACT / 2, high + CONTACT / 2, y + CONTACT / 2)
    for x in (low, high):
        drawing.box(layer, x - CONTACT / 2, floor + CONTACT / 2, x + CONTACT / 2, ceiling - CONTACT / 2)


def strip(drawing, left, right, y, kind="p"):
    """A horizontal tap strip centred on y, from left to right."""
    diffusion, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    for layer in (diffusion, "locali", "metal1"):
        drawing.box(layer, left, y - RING_WIDTH / 2, right, y + RING_WIDTH / 2)
    for layer in (contact, "viali"):
        drawing.box(layer, left + RING_WIDTH / 2 - CONTACT / 2, y - CONTACT / 2,
                    right - RING_WIDTH / 2 + CONTACT / 2, y + CONTACT / 2)


def stack(drawing, x, y, top="metal3"):
    """Vias from metal1 up to metal3 or metal4, side by side on a metal2 landing."""
    drawing.box("metal2", x - 400, y - 250, x + 400, y + 250)
    drawing.via("via1", x - 150, y, VIA1_SHORT, VIA1_SHORT)
    drawing.via("via2", x + 150, y, VIA2, VIA2)
    if top == "metal4":
        drawing.via("via3", x + 150, y, VIA3, VIA3)


# ROWS

@dataclass
class Block:
    """A cell of two device rows about a routing channel, inside its rings.

    The nfets stand below the channel and the pfets above it, in an nwell with
    its own n-tap ring. Every terminal that is not a supply reaches its net's
    metal3 track in the channel on a metal2 stub; sources and drains on a
    supply go straight to their rail on metal1. The nfet and pfet stubs take
    separate columns, so no two stubs can meet.
    """
    drawing: Drawing
    ports: list
    tracks: dict  # net -> y of its track
    spans: dict = field(default_factory=dict)  # net -> (x0, x1) reached on its track
    pins: dict = field(default_factory=dict)  # net -> (x, y) of the pin at the block's edge
    bounds: tuple = ()  # outer edge of the outer ring
    marks: dict = field(default_factory=dict)
    exits: dict = field(default_factory=dict)  # net -> (x, y) of its metal4 pin at the top or bottom edge

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def stub(self, net, x, y_from):
        y_to = self.tracks[net]
        self.drawing.box("metal2", x - STUB_WIDTH / 2, min(y_from, y_to), x + STUB_WIDTH / 2, max(y_from, y_to))
        self.drawing.via("via2", x, y_to, VIA2, VIA2)
        self.reach(net, x)

    def finish(self):
        """Draw the tracks and label the pins; nets that share a track must keep apart."""
        ends = {}
        for net, y in self.tracks.items():
            if net not in self.spans:
                raise LayoutError(f"net {net} has a track and nothing on it")
            low, high = self.spans[net]
            low, high = low - VIA2 / 2 - 100, high + VIA2 / 2 + 100
            for other, (other_low, other_high) in ends.get(y, []):
                if low < other_high + 300 and other_low < high + 300:
                    raise LayoutError(f"nets {other} and {net} meet on their shared track")
            ends.setdefault(y, []).append((net, (low, high)))
            self.drawing.box("metal3", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for net, (x, y) in self.pins.items():
            inward = 1 if x == self.bounds[0] else -1
            port = self.ports.index(net) + 1 if net in self.ports else None
            self.drawing.label(net, "metal3", x + inward * TRACK_WIDTH / 2, y, TRACK_WIDTH, port=port)
        return self


def rows(ports, elements, drops=(), below=0, above=0, width=0, exposed=(), left=(), whole=(), exits=None):
    """Draw the rows, rails and rings; below and above reserve room inside the outer ring.

    The devices stand in the order given, each in its own columns, so the two
    devices of a gate sit side by side and its nets stay short. Nets whose
    stubs lie apart share a track (the left-edge packing of a channel router),
    so the channel, and every stub across it, stays short.
    drops lists nets that get a column right of the devices, for a metal2 from
    a part below the rows up to the net's track, which the caller draws.
    whole lists nets whose track spans the block, for parts that the caller
    joins to them anywhere.
    width is the least inner width of the outer ring, for parts wider than the
    rows; the rows then move to its right end, next to the pins.
    Every port's track runs to the right edge, or the left for those in left,
    with its pin there; nets in exposed too, with a label that is no port, so
    that a cell above can label them in its own top cell.
    exits maps nets to "top" or "bottom": such a net leaves its track in the
    middle of its stubs on a metal4 column over the rows and rings, with its
    pin on metal4 at that edge of the block.
    A gate on vdd or vss takes a stub to the supply's track.
    """
    exits = dict(exits or {})
    for net, edge in exits.items():
        if edge not in ("top", "bottom"):
            raise LayoutError(f"net {net} cannot leave at the {edge} edge, only at the top or the bottom")
    fets = [fet(element) for element in elements]
    nfets = [device for device in fets if device.n]
    pfets = [device for device in fets if not device.n]
    supplies = {"vdd", "vss"}
    for device in nfets:
        if "vdd" in (device.source, device.drain):
            raise LayoutError(f"{device.name}: an nfet's source or drain on vdd has no rail")
    for device in pfets:
        if "vss" in (device.source, device.drain):
            raise LayoutError(f"{device.name}: a pfet's source or drain on vss has no rail")
    drawing = Drawing()

    # nets in the channel, in order of first use
    nets = []
    for device in fets:
        for net in (device.gate, device.source, device.drain):
            if net not in supplies and net not in nets:
                nets.append(net)
    for net in list(drops) + list(ports) + list(exposed) + list(whole):
        if net not in supplies and net not in nets:
            nets.append(net)

    # columns, moved right when the cell is wider than its rows
    x = 0
    placed = []
    for device in fets:
        x += device.half_span + DEVICE_GAP / 2
        placed.append((device, x))
        x += device.half_span + DEVICE_GAP / 2
    columns = {}
    for net in drops:
        x += 1000
        columns[net] = x
    if drops:
        x += 1000
    shift = max(0, snap(width - (x + 300 + RING_WIDTH + NWELL_MARGIN + 600), 2 * GRID))
    placed = [(device, x_at + shift) for device, x_at in placed]
    columns = {net: x_at + shift for net, x_at in columns.items()}
    row_right = x + shift

    # outer ring, by its inner edges
    inner_left = -600
    inner_right = max(row_right + 300 + RING_WIDTH + NWELL_MARGIN + 600, width)
    inner_bottom = 0

    # stub columns, then each net's reach along the channel
    def access(device, x_at, side):
        x0, x1 = device.stripe(x_at, side)
        return (x0 + x1) / 2 + (-1 if side == "source" else 1) * ACCESS

    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for device, x_at in placed:
        if device.gate not in supplies:
            reach(device.gate, x_at)
        for side, net in (("source", device.source), ("drain", device.drain)):
            if net not in supplies:
                reach(net, access(device, x_at, side))
    for net, x_at in columns.items():
        reach(net, x_at)
    pins = {}
    for net in nets:
        if net in whole:
            reach(net, inner_left)
            reach(net, inner_right)
        if (net in ports or net in exposed) and net not in exits:
            edge_x = inner_left - RING_WIDTH if net in left else inner_right + RING_WIDTH
            reach(net, edge_x)
            pins[net] = edge_x

    # left-edge packing
    lane_ends, lanes = [], {}
    for net in sorted(nets, key=lambda name: (spans[name][0], nets.index(name))):
        low, high = spans[net]
        for k, end in enumerate(lane_ends):
            if low - end >= TRACK_GAP:
                lane_ends[k], lanes[net] = high, k
                break
        else:
            lanes[net] = len(lane_ends)
            lane_ends.append(high)

    # heights
    tallest_n = max((device.w for device in nfets), default=0)
    tallest_p = max((device.w for device in pfets), default=0)
    rail_y = below + RING_WIDTH / 2
    n_top = rail_y + RING_WIDTH / 2 + ROW_CLEARANCE + 130 + tallest_n
    vss_track = n_top + 405 + 600 + TRACK_WIDTH / 2
    tracks = {"vss": vss_track}
    for net in nets:
        tracks[net] = vss_track + (lanes[net] + 1) * TRACK_PITCH
    vdd_track = vss_track + (len(lane_ends) + 1) * TRACK_PITCH
    tracks["vdd"] = vdd_track
    n_ring_bottom = vdd_track + TRACK_WIDTH / 2 + 600 + NWELL_MARGIN + RING_WIDTH
    p_bottom = n_ring_bottom + 485 + ROW_CLEARANCE
    p_top = p_bottom + tallest_p
    n_ring_top = p_top + 130 + ROW_CLEARANCE
    inner_top = n_ring_top + RING_WIDTH + NWELL_MARGIN + 800 + above
    block = Block(drawing, list(ports), tracks, spans=spans)
    for net, edge_x in pins.items():
        block.pins[net] = (edge_x, tracks[net])
    for net in ("vss", "vdd"):
        if net in ports:
            edge_x = inner_left - RING_WIDTH if net in left else inner_right + RING_WIDTH
            block.reach(net, edge_x)
            block.pins[net] = (edge_x, tracks[net])

    # n-tap ring about the pfets, tied to the vdd track at its lower left
    if pfets:
        p_left = min(x_at - device.half_span for device, x_at in placed if not device.n) - 300
        p_right = max(x_at + device.half_span for device, x_at in placed if not device.n) + 300
        ring(drawing, p_left, n_ring_bottom, p_right, n_ring_top, kind="n")
        drawing.box("metal1", p_left - RING_WIDTH, vdd_track - 250, p_left, n_ring_bottom)
        stack(drawing, p_left - 300, vdd_track)
        block.reach("vdd", p_left - 150)
    else:
        block.reach("vdd", inner_left)

    # tap rail under the nfets, joined to the outer ring
    strip(drawing, inner_left, inner_right, rail_y)

    # devices
    for device, x_at in placed:
        edge = n_top if device.n else p_bottom
        variable = drawing.device(device.variable(), device.model, device.parameters())
        drawing.place(variable, device.name, x_at, device.origin_y(edge))
        toward = 1 if device.n else -1  # from the diffusion edge toward the channel

        # gate
        gate_y = edge + (275 if device.n else -320)
        drawing.via("via1", x_at, gate_y, VIA1_LONG, VIA1_SHORT)
        block.stub(device.gate, x_at, gate_y)

        # source and drain
        for side, net in (("source", device.source), ("drain", device.drain)):
            x0, x1 = device.stripe(x_at, side)
            if net in supplies:
                rail = rail_y if net == "vss" else n_ring_top + RING_WIDTH / 2
                drawing.box("metal1", x0, edge - toward * device.w, x1, rail)
                continue
            column = access(device, x_at, side)
            y0, y1 = sorted((edge, edge - toward * VIA1_LONG))
            drawing.box("metal1", min(column - VIA1_SHORT / 2, x0), y0, max(column + VIA1_SHORT / 2, x1), y1)
            drawing.via("via1", column, (y0 + y1) / 2, VIA1_SHORT, VIA1_LONG)
            block.stub(net, column, (y0 + y1) / 2)

    # outer ring, tied to the vss track on both sides
    block.bounds = ring(drawing, inner_left, inner_bottom, inner_right, inner_top, kind="p")
    for x_at in (inner_left - RING_WIDTH / 2, inner_right + RING_WIDTH / 2):
        stack(drawing, x_at, vss_track)
        block.reach("vss", x_at + 150)
    # exits on metal4, kept apart from each other at each edge
    columns_at = {"top": [], "bottom": []}
    for net, edge in exits.items():
        if net not in spans:
            raise LayoutError(f"net {net} leaves the block but reaches no device")
        low, high = spans[net]
        x_at = snap((low + high) / 2, 2 * GRID)
        for other, other_x in columns_at[edge]:
            if abs(other_x - x_at) < EXIT_WIDTH + EXIT_SPACE:
                raise LayoutError(f"the exits of {other} and {net} meet at the {edge} edge")
        columns_at[edge].append((net, x_at))
        y_edge = block.bounds[3] if edge == "top" else block.bounds[1]
        drawing.via("via3", x_at, tracks[net], VIA3, VIA3)
        drawing.box("metal4", x_at - EXIT_WIDTH / 2, tracks[net], x_at + EXIT_WIDTH / 2, y_edge)
        port = ports.index(net) + 1 if net in ports else None
        inward = -1 if edge == "top" else 1
        drawing.label(net, "metal4", x_at, y_edge + inward * EXIT_WIDTH / 2, EXIT_WIDTH, port=port)
        block.exits[net] = (x_at, y_edge)
    block.marks = {"rail_y": rail_y, "drops": columns, "n_top": n_top, "row_right": row_right,
                   "inner": (inner_left, inner_bottom, inner_right, inner_top),
                   "above": n_ring_top + RING_WIDTH + NWELL_MARGIN + 800}
    return block
