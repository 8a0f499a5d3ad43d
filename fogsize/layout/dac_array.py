import argparse
from dataclasses import dataclass, field
from pathlib import Path

from fogsize import render, sizes
from fogsize.layout.rows import contacts

CELL = "dac_array"
GENERATOR = "fogsize.layout.dac_array"
ROWS = COLUMNS = 8
GROUPS = (16, 8, 4, 2, 1, "term")

# PLACEMENT
# Rows 2 to 5 hold the LSB side, so that vx stays short, and rows 0, 1, 6 and 7
# the MSB side. Each row pattern is completed by point reflection through the
# array centre, which puts the centroid of every group of two or more units on
# the centre in both axes. The unit bit and the termination of a side form one
# such pair, so each of them lies one half pitch off the centre on each axis.
OUTER_ROW = (16, 8, 16, 4, 2, 16, 8, 16)
INNER_ROW = (8, 16, 16, 1, 4, 16, 16, 8)
SIDE_ROWS = {"msb": (0, 1), "lsb": (2, 3)}

# GEOMETRY in nm, on the 5 nm grid
GRID = 5
GAP_X = 2000  # plate to plate: a vss strip 0.4 um from one plate and 1.34 um from the next capm
GAP_SHIELD = 400
COVER_OVERLAP = 300  # gap cover under each plate edge
GAP_SPACE = 400  # metal3 beside a wide plate
CAPM_CLEARANCE = 1340  # capm to unrelated metal3
GAP_Y = 1800  # room for the top-plate strap between rows
STRAP_CLEARANCE = 400  # plate edge to strap, alike for every unit
SHIELD_WIDTH = 600
SHIELD_SPACE = 600
RING_WIDTH = 600
RING_CLEARANCE = 1000  # dummy plates to the tap ring
LINE_WIDTH = 400
LINE_PITCH = 1000
GUARD_OFFSET = 2100  # row centre to each vss guard line beside the bottom-plate lines
GUARD_WIDTH = 400
METAL1_SPACE = 140
BUS_WIDTH = 600
BUS_PITCH = 1200
BUS_OFFSET = 1500  # ring to the first bottom-plate bus
STRAP_WIDTH = 1000
M5_WIDTH = 1600
VIA1 = 300
VIA2 = 400
VIA4 = 1180


def net_name(side, group):
    if group == "term":
        return f"term_{side}"
    bit = {1: 0, 2: 1, 4: 2, 8: 3, 16: 4}[group]
    return f"bottom{bit + (5 if side == 'msb' else 0)}"


def top_net(side):
    return "vout" if side == "msb" else "vx"


BOTTOM_NETS = [net_name("msb", g) for g in (16, 8, 4, 2, 1)] + \
    [net_name("lsb", g) for g in (16, 8, 4, 2, 1)] + ["term_msb", "term_lsb"]
PORTS = ["vout", "vx"] + BOTTOM_NETS + ["vss"]


def placement():
    """Map (row, column) to (side, group) for the 64 units."""
    units = {}
    for side, (outer, inner) in SIDE_ROWS.items():
        for row, pattern in ((outer, OUTER_ROW), (inner, INNER_ROW)):
            for column, group in enumerate(pattern):
                units[(row, column)] = (side, group)
                mirror = "term" if group == 1 else group
                units[(ROWS - 1 - row, COLUMNS - 1 - column)] = (side, mirror)
    return units


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000)


@dataclass
class Device:
    w: int
    l: int

    @property
    def half_width(self):
        return snap((self.w + 1860) / 2)

    @property
    def half_height(self):
        return snap(self.l / 2 + 200)

    def top_centre(self):
        # Magic's generator puts capm 0.2 um inside the plate's left edge
        return -self.half_width + 200 + self.w // 2

    def via2_lane(self):
        # between capm and the bottom-plate contact stripe
        return self.half_width - 1080

    def stripe(self):
        return (self.half_width - 500, self.half_width - 20)


@dataclass
class Drawing:
    boxes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.boxes.append((layer, x0 // GRID, y0 // GRID, x1 // GRID, y1 // GRID))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, layer, x, y, size):
        half = size / 2
        self.labels.append((text, PORTS.index(text) + 1, layer,
                            snap(x - half) // GRID, snap(y - half) // GRID,
                            snap(x + half) // GRID, snap(y + half) // GRID))


def channels():
    """Straps in the channel above each row, from row -1 (dummies) to row 7.

    Every unit sees a strap of its own top net just above and just below its
    plate, at the same distance, so the plate-to-strap parasitic is alike for
    all units of a side. Where the sides meet, a vss shield parts the two nets.
    Each entry lists (net, row whose tabs land on it) from the lower plate up.
    """
    layout = {}
    for row in range(-1, ROWS):
        below = None if row < 0 else placement()[(row, 0)][0]
        above = None if row + 1 >= ROWS else placement()[(row + 1, 0)][0]
        if below is None:
            layout[row] = [(top_net(above), None)]
        elif above is None or above == below:
            layout[row] = [(top_net(below), row)]
        else:
            layout[row] = [(top_net(below), row), ("vss", None), (top_net(above), None)]
    return layout


def build(design):
    unit = Device(nm(design["dac"]["unit"]["w"]), nm(design["dac"]["unit"]["l"]))
    bridge = Device(nm(design["dac"]["bridge"]["w"]), nm(design["dac"]["bridge"]["l"]))
    pitch_x = 2 * max(unit.half_width, bridge.half_width) + GAP_X
    plate_height = 2 * max(unit.half_height, bridge.half_height)
    drawing = Drawing()
    units = placement()
    straps = channels()

    # row heights: a wider channel where the shield runs
    def channel_width(row):
        if row not in straps:
            return GAP_Y
        lines = straps[row]
        if len(lines) == 1:
            return GAP_Y
        return 2 * STRAP_CLEARANCE + 2 * STRAP_WIDTH + SHIELD_WIDTH + 2 * SHIELD_SPACE

    row_y = {-1: 0}
    for row in range(0, ROWS + 1):
        row_y[row] = row_y[row - 1] + plate_height + channel_width(row - 1)

    def centre(row, column):
        return column * pitch_x, row_y[row]

    def strap_lines(row):
        """Centre and net of each line in the channel above the row."""
        y = row_y[row] + plate_height / 2 + STRAP_CLEARANCE
        lines = []
        for k, (net, tabs) in enumerate(straps[row]):
            width = SHIELD_WIDTH if net == "vss" else STRAP_WIDTH
            if k:
                y += SHIELD_SPACE
            lines.append((y + width / 2, width, net, tabs))
            y += width
        return lines

    # units
    for (row, column), (side, group) in sorted(units.items()):
        x, y = centre(row, column)
        drawing.instances.append(("unit", f"u_{row}_{column}", x // GRID, y // GRID, ""))

    # dummy ring, with the bridge capacitor in place of one dummy on the left
    bridge_row = 3
    dummies = []
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            if 0 <= row < ROWS and 0 <= column < COLUMNS:
                continue
            if (row, column) == (bridge_row, -1):
                continue
            dummies.append((row, column))
            x, y = centre(row, column)
            drawing.instances.append(("unit", f"d_{row + 1}_{column + 1}", x // GRID, y // GRID, ""))
    bridge_x, bridge_y = centre(bridge_row, -1)
    drawing.instances.append(("bridge", "cs", bridge_x // GRID, bridge_y // GRID, ""))

    # dummies shorted, plates joined into one chain
    for row, column in dummies:
        x, y = centre(row, column)
        drawing.box("metal4", x + unit.top_centre(), y - 500, x + unit.stripe()[1] - 100, y + 500)
    dummy_set = set(dummies)
    for row, column in dummies:
        x, y = centre(row, column)
        if (row, column + 1) in dummy_set:
            drawing.box("metal3", x, y - unit.half_height, x + pitch_x, y + unit.half_height)
        if (row + 1, column) in dummy_set:
            drawing.box("metal3", x - unit.half_width, y, x + unit.half_width, centre(row + 1, column)[1])

    # tap ring
    left = -pitch_x - max(unit.half_width, bridge.half_width) - RING_CLEARANCE
    right = COLUMNS * pitch_x + unit.half_width + RING_CLEARANCE
    bottom = row_y[-1] - unit.half_height - RING_CLEARANCE
    top = row_y[ROWS] + unit.half_height + RING_CLEARANCE
    ring = [
        (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom),
        (left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH),
        (left - RING_WIDTH, bottom - RING_WIDTH, left, top + RING_WIDTH),
        (right, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH),
    ]
    for x0, y0, x1, y1 in ring:
        for layer in ("psubdiff", "locali", "metal1"):
            drawing.box(layer, x0, y0, x1, y1)
    # one closed row of contacts along the middle of the ring
    low, high = left - RING_WIDTH / 2, right + RING_WIDTH / 2
    floor, ceiling = bottom - RING_WIDTH / 2, top + RING_WIDTH / 2
    for layer in ("psubdiffcont", "viali"):
        contacts(drawing, layer, low, floor, high, ceiling)
    drawing.label("vss", "metal1", (left + right) / 2, top + RING_WIDTH / 2, RING_WIDTH)

    # dummy chain to the ring
    ring_mid = bottom - RING_WIDTH / 2
    x, y = centre(-1, -1)
    drawing.box("metal3", x - 1000, bottom - RING_WIDTH, x + 1000, y - unit.half_height + 100)
    drawing.box("metal2", x - 900, bottom - RING_WIDTH, x + 900, bottom)
    drawing.square("via2", x - 500, ring_mid, VIA2)
    drawing.square("via1", x + 500, ring_mid, VIA2)

    # bottom-plate lines under each row, buses right of the ring
    # The lines run on metal1, under the plates inside the array and under a
    # vss metal2 cover in each gap, so no top-plate metal sees them. They rise
    # to metal2 between the dummy column and the ring.
    bus_x = {net: right + RING_WIDTH + BUS_OFFSET + k * BUS_PITCH
             for k, net in enumerate(BOTTOM_NETS)}
    exit_x = centre(0, COLUMNS)[0] + unit.half_width + RING_CLEARANCE / 2
    bus_span = {}
    for row in range(ROWS):
        nets = []
        for column in range(COLUMNS):
            net = net_name(*units[(row, column)])
            if net not in nets:
                nets.append(net)
        if LINE_PITCH * len(nets) > 2 * unit.half_height:
            raise ValueError(f"row {row}: {len(nets)} lines do not fit under a unit")
        _, y_row = centre(row, 0)
        for k, net in enumerate(nets):
            y = y_row + (k - (len(nets) - 1) / 2) * LINE_PITCH
            columns = [c for c in range(COLUMNS) if net_name(*units[(row, c)]) == net]
            first = centre(row, columns[0])[0] + unit.via2_lane()
            drawing.box("metal1", first, y - LINE_WIDTH / 2, exit_x + 200, y + LINE_WIDTH / 2)
            for column in columns:
                lane = centre(row, column)[0] + unit.via2_lane()
                drawing.box("metal2", lane - 500, y - 250, lane + 500, y + 250)
                drawing.square("via2", lane - 250, y, VIA2)
                drawing.square("via1", lane + 250, y, VIA1)
            drawing.square("via1", exit_x, y, VIA1)
            drawing.box("metal2", exit_x - 200, y - LINE_WIDTH / 2, bus_x[net] + 300, y + LINE_WIDTH / 2)
            drawing.square("via2", bus_x[net], y, VIA2)
            low, high = bus_span.get(net, (y, y))
            bus_span[net] = (min(low, y), max(high, y))
    for net, x in bus_x.items():
        low, high = bus_span[net]
        drawing.box("metal3", x - BUS_WIDTH / 2, low - 500, x + BUS_WIDTH / 2, high + 500)
        drawing.label(net, "metal3", x, low - 250, BUS_WIDTH)

    # guard lines
    # The outermost line of a row lies nearest the straps of the channels
    # above and below it, and through the gap between the plates it picked
    # up about 0.02 fF per column from vout, which made bits 6 to 8 heavy
    # against bits 5 and 9. A vss line on metal1 above and below each row's
    # lines, joined to the ring at both ends, takes that coupling instead.
    for row in range(ROWS):
        _, y_row = centre(row, 0)
        count = len({net_name(*units[(row, column)]) for column in range(COLUMNS)})
        outermost = (count - 1) / 2 * LINE_PITCH + LINE_WIDTH / 2
        if GUARD_OFFSET - GUARD_WIDTH / 2 - outermost < METAL1_SPACE:
            raise ValueError(f"row {row}: the guard lines do not clear its {count} lines")
        if GUARD_OFFSET + GUARD_WIDTH / 2 > unit.half_height:
            raise ValueError(f"row {row}: the guard lines stand out from under the plates")
        for side in (-1, 1):
            y = y_row + side * GUARD_OFFSET
            drawing.box("metal1", left - RING_WIDTH, y - GUARD_WIDTH / 2, right + RING_WIDTH, y + GUARD_WIDTH / 2)

    # top plates
    # Magic refuses via4 over the MIM contact, so every top plate reaches the
    # strap above it through a metal4 tab, and the straps are joined left of
    # the ring: vx on a metal4 joint, vout on a metal5 bus beyond it.
    vx_joint = left - RING_WIDTH - 2500 - STRAP_WIDTH / 2
    vout_bus = vx_joint - STRAP_WIDTH / 2 - 2000 - M5_WIDTH / 2
    # straps run on to the middle of the dummy column, so that the last column
    # sees the same strap as the others and the lines leave far from its end
    strap_end = centre(0, COLUMNS)[0]
    vx_lines, vout_lines = [], []
    for row in straps:
        for y, width, net, tabs in strap_lines(row):
            if net == "vss":
                drawing.box("metal4", centre(row, -1)[0] - 1000, y - width / 2,
                            centre(row, COLUMNS)[0] + 1000, y + width / 2)
                for column in (-1, COLUMNS):
                    drawing.square("via3", centre(row, column)[0], y, SHIELD_WIDTH - 200)
                continue
            end = vout_bus if net == "vout" else vx_joint
            drawing.box("metal4", end - STRAP_WIDTH / 2, y - width / 2, strap_end, y + width / 2)
            (vout_lines if net == "vout" else vx_lines).append(y)
            if net == "vout":
                drawing.box("metal4", vout_bus - 650, y - 650, vout_bus + 650, y + 650)
                drawing.square("via4", vout_bus, y, VIA4)
            if tabs is None:
                continue
            for column in range(COLUMNS):
                x, y_row = centre(tabs, column)
                drawing.box("metal4", x + unit.top_centre() - 500, y_row, x + unit.top_centre() + 500, y)
    drawing.box("metal4", vx_joint - STRAP_WIDTH / 2, min(vx_lines) - STRAP_WIDTH / 2,
                vx_joint + STRAP_WIDTH / 2, max(vx_lines) + STRAP_WIDTH / 2)
    drawing.box("metal5", vout_bus - M5_WIDTH / 2, min(vout_lines) - M5_WIDTH / 2,
                vout_bus + M5_WIDTH / 2, max(vout_lines) + M5_WIDTH / 2)
    drawing.label("vx", "metal4", vx_joint, (row_y[3] + row_y[4]) / 2, STRAP_WIDTH)
    drawing.label("vout", "metal5", vout_bus, (row_y[3] + row_y[4]) / 2, M5_WIDTH)

    # bridge capacitor: top plate to the strap above its row, bottom plate
    # from its left edge to the vout bus over metal5, which crosses the vx
    # joint and nothing else of vx
    tab_end = strap_lines(bridge_row)[0][0]
    drawing.box("metal4", bridge_x + bridge.top_centre() - 500, bridge_y,
                bridge_x + bridge.top_centre() + 500, tab_end)
    hop = left - RING_WIDTH - 1000
    drawing.box("metal3", hop - 650, bridge_y - 650, bridge_x - bridge.half_width + 100, bridge_y + 650)
    drawing.box("metal4", hop - 650, bridge_y - 650, hop + 650, bridge_y + 650)
    drawing.square("via3", hop, bridge_y, 400)
    drawing.square("via4", hop, bridge_y, VIA4)
    drawing.box("metal5", vout_bus - M5_WIDTH / 2, bridge_y - M5_WIDTH / 2, hop + M5_WIDTH / 2,
                bridge_y + M5_WIDTH / 2)

    # gap shields
    # Every unit sees the same vss metal on both sides: a metal3 strip in
    # each column gap keeps neighbouring plates apart, a metal4 piece beside
    # each bottom-plate contact stripe keeps it from the next unit's top
    # plate, and a metal2 cover hides the lines below from both.
    for column in range(-1, COLUMNS):
        right_plate = centre(0, column + 1)[0] - unit.half_width
        x1 = right_plate - (CAPM_CLEARANCE - 200)
        x0 = x1 - GAP_SHIELD
        left_plate = centre(0, column)[0] + max(unit.half_width, bridge.half_width)
        if x0 - left_plate < GAP_SPACE:
            raise ValueError(f"gap shield {x0 - left_plate} nm from the plate at column {column}")
        drawing.box("metal3", x0, row_y[-1], x1, row_y[ROWS])
        for row in range(ROWS):
            y = row_y[row]
            drawing.box("metal4", x0, y - unit.half_height + 100, x1, y + unit.half_height - 100)
            drawing.square("via3", (x0 + x1) / 2, y, GAP_SHIELD - 80)
            drawing.box("metal2", left_plate - COVER_OVERLAP, y - unit.half_height + 100,
                        right_plate + COVER_OVERLAP, y + unit.half_height - 100)
            drawing.square("via2", (x0 + x1) / 2, y + unit.half_height - 600, GAP_SHIELD - 120)

    return {
        "cell": CELL,
        "unit": unit,
        "bridge": bridge,
        "drawing": drawing,
        "pitch": (pitch_x, row_y[4] - row_y[3]),
        "ports": PORTS,
    }


def netlist_instances(design):
    """Instances of the schematic, top plate first."""
    units = placement()
    rows = []
    for (row, column), (side, group) in sorted(units.items()):
        rows.append((f"xu_{row}_{column}", top_net(side), net_name(side, group), "unit"))
    rows.append(("xcs", "vx", "vout", "bridge"))
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            inside = 0 <= row < ROWS and 0 <= column < COLUMNS
            if not inside and (row, column) != (3, -1):
                rows.append((f"xd_{row + 1}_{column + 1}", "vss", "vss", "unit"))
    return rows


def write(design, tcl_path, spice_path):
    layout = build(design)
    environment = render.environment()
    tcl = environment.get_template("dac_array.tcl.j2").render(
        layout=layout, design=design, generator=GENERATOR)
    spice = environment.get_template("dac_array.spice.j2").render(
        instances=netlist_instances(design), design=design, ports=PORTS, generator=GENERATOR)
    Path(tcl_path).write_text(tcl)
    Path(spice_path).write_text(spice)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize.layout.dac_array")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--tcl", default="layout/dac_array.tcl")
    parser.add_argument("--spice", default="cells/dac_array.spice")
    arguments = parser.parse_args(argv)
    write(sizes.load(arguments.sizes), arguments.tcl, arguments.spice)


if __name__ == "__main__":
    main()
