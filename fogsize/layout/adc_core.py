from fogsize import cells
from fogsize.layout import comparator, dac_array, dac_switches, hold_array, rows

CELL = "adc_core"
GENERATOR = "fogsize.layout.adc_core"
BOTTOM_NETS = dac_array.BOTTOM_NETS
NETS = {
    "dac_array": dac_array.PORTS,
    "hold_array": cells.PORTS["hold_array"],
    "dac_switches": cells.PORTS["dac_switches"],
    "comparator": ["vout", "hold", "compare", "decision", "vdd", "vss"],
}

# FLOOR PLAN in nm
# The switch strip lies along the bottom with its bit inputs on the core's
# bottom edge. The array (mirrored, so that its top plates face the middle)
# and hold stand above the strip on either side of the axis through the
# middle of vout's and hold's switches, and the comparator stands over both,
# centred on that axis. vout and hold rise as a mirrored pair on metal5 from
# their switches to the comparator's inputs, with vdd on metal4 between them.
CHANNEL_FIRST = 3000  # strip to the first bottom-plate track, clear of the risers' via4 pads
CHANNEL_PITCH = 1200
CHANNEL_LAST = 2000  # last track to the arrays
JOG_SPACE = 2000  # arrays to the pair's jog, and the jog to the comparator
TOP_SPACE = 3000  # comparator to the core's top edge, for the compare and decision exits
M5 = 1600  # metal5 width, the kit's least
PAD4 = 1300  # metal4 under a via4
VIA4 = 1180
COMPARE_X = 8000  # compare's exit right of the axis, clear of vdd's
BRIDGE = 1000  # metal1 between two tap rings
SHIELD_MARGIN = 1500  # metal4 shield beyond each metal5 riser's edges
SHIELD_GAP = 400  # a via4 pad's metal4 to the shield


def label_centre(labels, text):
    """Centre in nm of a cell's label, from its (text, port, layer, x0, y0, x1, y1) in 5 nm units."""
    found = [entry for entry in labels if entry[0] == text]
    if len(found) != 1:
        raise rows.LayoutError(f"the label {text} is drawn {len(found)} times, not once")
    _, _, layer, x0, y0, x1, y1 = found[0]
    return layer, (x0 + x1) * rows.GRID / 2, (y0 + y1) * rows.GRID / 2


def tall_box(boxes, layer, x):
    """The tallest box of a layer whose middle lies on x, in nm."""
    found = [(y1 - y0, x0, y0, x1, y1) for kind, x0, y0, x1, y1 in boxes
             if kind == layer and abs((x0 + x1) * rows.GRID / 2 - x) < rows.GRID]
    if not found:
        raise rows.LayoutError(f"no {layer} box on x = {x} nm")
    _, x0, y0, x1, y1 = max(found)
    return [value * rows.GRID for value in (x0, y0, x1, y1)]


def chain_foot(boxes):
    """The dummy chain's metal3 where it meets a cell's ring: the metal3 box that reaches lowest, in nm."""
    found = [box for box in boxes if box[0] == "metal3"]
    if not found:
        raise rows.LayoutError("the cell draws no metal3")
    _, x0, y0, x1, y1 = min(found, key=lambda box: box[2])
    return [value * rows.GRID for value in (x0, y0, x1, y1)]


def build(design):
    ports, elements = rows.subcircuit(cells.render_all(design)[CELL], CELL)
    instances = {element.model: element for element in elements}
    for cell in ("dac_array", "hold_array", "dac_switches", "comparator"):
        if cell not in instances:
            raise rows.LayoutError(f"adc_core has no instance of {cell}")
        if list(instances[cell].nets) != NETS[cell]:
            raise rows.LayoutError(f"{instances[cell].name}: the layout joins {cell} to {', '.join(NETS[cell])}")
    strip = dac_switches.build(design)
    array = dac_array.build(design)
    hold = hold_array.build(design)
    pair = comparator.build(design)
    drawing = rows.Drawing()
    labels = []

    # strip
    drawing.place("dac_switches", instances["dac_switches"].name, 0, 0)
    strip_top = strip.bounds[3]
    axis = rows.snap((strip.exits["vout"][0] + strip.exits["hold"][0]) / 2, 2 * rows.GRID)

    # array, mirrored, with its vx joint over vx's exit
    joint_layer, joint_x, _ = label_centre(array["drawing"].labels, "vx")
    _, vout_bus_x, vout_bus_y = label_centre(array["drawing"].labels, "vout")
    # the array's outline from all it draws, so that a fault that drops its ring still builds
    ring_bottom = min(y0 for _, _, y0, _, _ in array["drawing"].boxes) * rows.GRID
    ring_top = max(y1 for _, _, _, _, y1 in array["drawing"].boxes) * rows.GRID
    tracks_top = strip_top + CHANNEL_FIRST + CHANNEL_PITCH * (len(BOTTOM_NETS) - 1)
    base = tracks_top + CHANNEL_LAST
    array_x = rows.snap(strip.exits["vx"][0] + joint_x, 2 * rows.GRID)
    array_y = rows.snap(base - ring_bottom, 2 * rows.GRID)
    drawing.place("dac_array", instances["dac_array"].name, array_x, array_y, "h")

    def in_array(x, y):
        return array_x - x, array_y + y

    # hold, its bus as far right of the axis as vout's bus is left of it
    _, hold_bus_x, hold_bus_y = label_centre(hold["drawing"].labels, "hold")
    vout_bus = in_array(vout_bus_x, vout_bus_y)
    hold_x = rows.snap(2 * axis - vout_bus[0] - hold_bus_x, 2 * rows.GRID)
    hold_y = rows.snap(base - hold["bounds"][1], 2 * rows.GRID)
    drawing.place("hold_array", instances["hold_array"].name, hold_x, hold_y)
    hold_bus = (hold_x + hold_bus_x, hold_y + hold_bus_y)
    if hold_x + hold["bounds"][0] < strip.exits["hold"][0] + 2000:
        raise rows.LayoutError("hold_array reaches over hold's exit")

    # comparator over both
    top_of_arrays = max(array_y + ring_top, hold_y + hold["bounds"][3])
    jog_y = top_of_arrays + JOG_SPACE
    pair_bottom = pair["pair"][1] - rows.RING_WIDTH
    comparator_y = rows.snap(jog_y + JOG_SPACE - pair_bottom, 2 * rows.GRID)
    drawing.place("comparator", instances["comparator"].name, axis, comparator_y)
    pins = {text: (axis + x, comparator_y + y) for text, x, y in pair["labels"]}

    def pad4(x, y):
        drawing.rect("metal4", x, y, PAD4, PAD4)
        drawing.rect("via4", x, y, VIA4, VIA4)

    routes = {}

    def metal5(x0, y0, x1, y1, net):
        box = (min(x0, x1) - M5 / 2, min(y0, y1) - M5 / 2, max(x0, x1) + M5 / 2, max(y0, y1) + M5 / 2)
        drawing.box("metal5", *box)
        routes.setdefault(net, []).append(box)

    def exit_pad(net):
        """A via4 on a net's metal4 exit, just above the strip."""
        x, _ = strip.exits[net]
        y = strip_top + PAD4 / 2
        pad4(x, y)
        return x, y

    # vout and hold, a mirrored pair from their switches to the comparator's inputs
    for net, pin, bus in (("vout", "vinp", vout_bus), ("hold", "vinn", hold_bus)):
        x, y = exit_pad(net)
        pin_x, pin_y = pins[pin]
        metal5(x, y, x, jog_y, net)
        metal5(x, jog_y, pin_x, jog_y, net)
        metal5(pin_x, jog_y, pin_x, pin_y, net)
        drawing.via("via3", pin_x, pin_y, rows.VIA3, rows.VIA3)
        pad4(pin_x, pin_y)
        metal5(bus[0], bus[1], x, bus[1], net)
        labels.append((net, "metal5", x, (y + bus[1]) / 2, M5))

    # vx, straight up from its switch to the lowest point of the array's vx joint
    joint = tall_box(array["drawing"].boxes, joint_layer, joint_x)
    x, y = exit_pad("vx")
    joint_low = in_array(joint_x, joint[1] + 500)[1]
    metal5(x, y, x, joint_low, "vx")
    pad4(x, joint_low)
    labels.append(("vx", "metal5", x, (y + joint_low) / 2, M5))

    # bottom plates: metal3 up from each exit to a metal2 track of its own,
    # along it to the array's bus and up that bus on metal3
    tracks = {}
    for k, net in enumerate(BOTTOM_NETS):
        track = tracks[net] = strip_top + CHANNEL_FIRST + k * CHANNEL_PITCH
        exit_x, _ = strip.exits[net]
        drawing.box("metal4", exit_x - rows.EXIT_WIDTH / 2, strip_top - 100, exit_x + rows.EXIT_WIDTH / 2, strip_top + 600)
        drawing.via("via3", exit_x, strip_top + 300, rows.VIA3, rows.VIA3)
        drawing.box("metal3", exit_x - 250, strip_top + 100, exit_x + 250, track + 250)
        drawing.via("via2", exit_x, track, rows.VIA2, rows.VIA2)
        _, bus_x, bus_y = label_centre(array["drawing"].labels, net)
        bus_x, bus_y = in_array(bus_x, bus_y)
        drawing.box("metal2", min(exit_x, bus_x) - 200, track - 200, max(exit_x, bus_x) + 200, track + 200)
        drawing.via("via2", bus_x, track, rows.VIA2, rows.VIA2)
        drawing.box("metal3", bus_x - dac_array.BUS_WIDTH / 2, track - 250, bus_x + dac_array.BUS_WIDTH / 2, bus_y)

    # shields under the risers
    # The MSB side's tracks pass under vx, vout and hold on their way to the
    # array. Each crossing put about 0.05 fF between the bit's net and the
    # riser, alike for every bit, so bit 5 came out heavy against bits 6 to 9
    # by 0.1 %. A vss plate on metal4 lies under the risers over the whole
    # channel, one on each side of vdd, and each meets the dummy chain of the
    # array beside it where that chain meets its ring.
    array_foot = chain_foot(array["drawing"].boxes)
    array_foot = (array_x - (array_foot[0] + array_foot[2]) / 2, array_y + (array_foot[1] + array_foot[3]) / 2)
    hold_foot = chain_foot(hold["drawing"].boxes)
    hold_foot = (hold_x + (hold_foot[0] + hold_foot[2]) / 2, hold_y + (hold_foot[1] + hold_foot[3]) / 2)
    shield_low = strip_top + PAD4 + SHIELD_GAP
    shields = []
    for (x0, x1), foot in (((array_foot[0], strip.exits["vout"][0] + M5 / 2 + SHIELD_MARGIN), array_foot),
                           ((strip.exits["hold"][0] - M5 / 2 - SHIELD_MARGIN, hold_foot[0]), hold_foot)):
        if not (x0 < x1 and (x1 < axis - 800 or x0 > axis + 800)):
            raise rows.LayoutError(f"a riser shield from {x0} to {x1} nm meets vdd on the axis")
        drawing.box("metal4", x0 - 500, shield_low, x1 + 500, foot[1] + 500)
        shields.append((x0 - 500, shield_low, x1 + 500, foot[1] + 500))
        drawing.via("via3", foot[0], foot[1], rows.VIA3, rows.VIA3)

    # vdd on metal4 up the axis, from the strip's vdd track to the comparator's
    vdd_low = strip.tracks["vdd"]
    vdd_high = pins["vdd"][1]
    drawing.via("via3", axis, vdd_low, rows.VIA3, rows.VIA3)
    drawing.via("via3", axis, vdd_high, rows.VIA3, rows.VIA3)
    drawing.box("metal4", axis - 500, vdd_low, axis + 500, vdd_high)

    # vss: metal1 bridges from the strip's ring to the arrays' rings and from them to the comparator's
    comparator_ring = comparator_y + pair_bottom
    for x0, x1, bottom, top in (
            (array_x - 60000, array_x - 60000 + BRIDGE, strip_top, array_y + ring_bottom),
            (hold_x + 30000, hold_x + 30000 + BRIDGE, strip_top, hold_y + hold["bounds"][1]),
            (array_x - 60000, array_x - 60000 + BRIDGE, array_y + ring_top, comparator_ring),
            (hold_x + 30000, hold_x + 30000 + BRIDGE, hold_y + hold["bounds"][3], comparator_ring)):
        drawing.box("metal1", x0, bottom - rows.RING_WIDTH / 2, x1, top + rows.RING_WIDTH / 2)

    # compare and decision leave at the top on metal4
    core_top = comparator_y + pair["pair"][3] + rows.RING_WIDTH + TOP_SPACE
    for net, x, y in (("compare", axis + COMPARE_X, pins["compare"][1]), ("decision", *pins["decision"])):
        drawing.via("via3", x, y, rows.VIA3, rows.VIA3)
        drawing.box("metal4", x - rows.EXIT_WIDTH / 2, y, x + rows.EXIT_WIDTH / 2, core_top)
        labels.append((net, "metal4", x, core_top - rows.EXIT_WIDTH / 2, rows.EXIT_WIDTH))

    # the strip's pins, labelled again in this cell
    for net, (x, y) in strip.pins.items():
        labels.append((net, "metal3", x - rows.TRACK_WIDTH / 2, y, rows.TRACK_WIDTH))
    for net in (f"bit{bit}" for bit in range(cells.BITS)):
        x, y = strip.exits[net]
        labels.append((net, "metal4", x, y + rows.EXIT_WIDTH / 2, rows.EXIT_WIDTH))

    for text, layer, x, y, size in labels:
        port = ports.index(text) + 1 if text in ports else None
        drawing.label(text, layer, x, y, size, port=port)
    missing = [net for net in ports if net not in {entry[0] for entry in labels}]
    if missing:
        raise rows.LayoutError(f"ports not labelled in adc_core: {', '.join(missing)}")
    return {"drawing": drawing, "ports": ports, "labels": labels, "axis": axis, "routes": routes, "tracks": tracks,
            "shields": shields,
            "joint": in_array(joint_x, 0)[0],
            "places": {"xswitches": (0, 0), "xarray": (array_x, array_y), "xhold": (hold_x, hold_y),
                       "xcomparator": (axis, comparator_y)},
            "bounds": (strip.bounds[0], strip.bounds[1], strip.bounds[2], core_top)}


def main(argv=None):
    rows.command(CELL, GENERATOR, lambda design: build(design)["drawing"], argv)


if __name__ == "__main__":
    main()
