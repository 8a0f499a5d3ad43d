from fogsize import cells
from fogsize.layout import dac_array, rows
from fogsize.layout.dac_array import (CAPM_CLEARANCE, COVER_OVERLAP, GAP_SHIELD, GAP_SPACE, GAP_X, GAP_Y,
                                      LINE_WIDTH, M5_WIDTH, RING_CLEARANCE, SHIELD_SPACE, SHIELD_WIDTH,
                                      STRAP_CLEARANCE, STRAP_WIDTH, VIA1, VIA2, VIA4)

CELL = "hold_array"
GENERATOR = "fogsize.layout.hold_array"
ROWS, COLUMNS = 4, 8
TRIM = (0, -1)  # in the dummy column, where the array has C_S, clear of the shield's via

# Two pairs of rows of eight, as vout's units lie in the array, with the
# straps of each pair below, between and above it and a vss shield between
# the pairs: each unit then has the neighbours of vout's units, and hold as
# many straps, as long, on a metal5 bus as far out as vout's.
CHANNELS = {
    -1: [("hold", None)],
    0: [("hold", 0)],
    1: [("hold", 1), ("vss", None), ("hold", None)],
    2: [("hold", 2)],
    3: [("hold", 3)],
}
BUS_GAP = 2500 + STRAP_WIDTH + 2000  # ring to vout's bus in the array, past the vx joint


def placement(units):
    """(row, column) of each of the units, the trim unit last."""
    if units != ROWS * COLUMNS + 1:
        raise rows.LayoutError(f"the hold block holds {ROWS * COLUMNS} units and the trim, not {units}")
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)] + [TRIM]


def build(design):
    ports, elements = rows.subcircuit(cells.render_all(design)[CELL], CELL)
    for element in elements:
        if element.nets != ("hold", "vss") or "cap_mim" not in element.model:
            raise rows.LayoutError(f"{element.name}: the hold block draws MIM units from hold to vss only")
    trims = [element for element in elements if element.name == "xtrim"]
    if len(trims) != 1:
        raise rows.LayoutError(f"hold_array needs one trim unit, not {len(trims)}")
    units = [element for element in elements if element.name != "xtrim"] + trims
    devices = {element.name: dac_array.Device(rows.nm(element.parameters["w"]), rows.nm(element.parameters["l"]))
               for element in units}

    # the array's pitch, so that each unit sees the neighbours that vout's
    # units see; the trim unit, as long as a unit and wider, widens only the
    # dummy column's gap, by what it stands out beyond the widest unit
    unit = dac_array.Device(dac_array.nm(design["dac"]["unit"]["w"]), dac_array.nm(design["dac"]["unit"]["l"]))
    bridge = dac_array.Device(dac_array.nm(design["dac"]["bridge"]["w"]), dac_array.nm(design["dac"]["bridge"]["l"]))
    widest = max(unit.half_width, bridge.half_width)
    tallest = max(unit.half_height, bridge.half_height)
    for name, device in devices.items():
        if device.half_height > tallest or (name != "xtrim" and device.half_width > widest):
            raise rows.LayoutError(f"{name}: {rows.um(device.w)} by {rows.um(device.l)} um is larger than the array's units")
    pitch_x = 2 * widest + GAP_X
    trim_extra = max(0, devices["xtrim"].half_width - widest)
    drawing = rows.Drawing()

    # row heights: a wider channel where the shield runs
    def channel_width(row):
        if len(CHANNELS[row]) == 1:
            return GAP_Y
        return 2 * STRAP_CLEARANCE + 2 * STRAP_WIDTH + SHIELD_WIDTH + 2 * SHIELD_SPACE

    row_y = {-1: 0}
    for row in range(ROWS + 1):
        row_y[row] = row_y[row - 1] + 2 * tallest + channel_width(row - 1)

    def centre(row, column):
        return column * pitch_x - (trim_extra if column < 0 else 0), row_y[row]

    # units
    places = dict(zip((element.name for element in units), placement(len(units))))
    for element in units:
        device = devices[element.name]
        variable = drawing.device(f"mim_{device.w}_{device.l}", element.model,
                                  f"w {rows.um(device.w)} l {rows.um(device.l)}")
        drawing.place(variable, element.name, *centre(*places[element.name]))

    # dummy ring, top plates shorted to the bottom plates, plates joined into one chain
    dummy = drawing.device(f"mim_{unit.w}_{unit.l}", units[0].model, f"w {rows.um(unit.w)} l {rows.um(unit.l)}")
    dummies = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
               if not (0 <= row < ROWS and 0 <= column < COLUMNS) and (row, column) != TRIM]
    for row, column in dummies:
        x, y = centre(row, column)
        drawing.place(dummy, f"d_{row + 1}_{column + 1}", x, y)
        drawing.box("metal4", x + unit.top_centre(), y - 500, x + unit.stripe()[1] - 100, y + 500)
    dummy_set = set(dummies)
    for row, column in dummies:
        x, y = centre(row, column)
        if (row, column + 1) in dummy_set:
            drawing.box("metal3", x, y - unit.half_height, centre(row, column + 1)[0], y + unit.half_height)
        if (row + 1, column) in dummy_set:
            drawing.box("metal3", x - unit.half_width, y, x + unit.half_width, centre(row + 1, column)[1])

    # guard ring
    left = centre(0, -1)[0] - widest - RING_CLEARANCE
    right = centre(0, COLUMNS)[0] + widest + RING_CLEARANCE
    bottom = centre(-1, 0)[1] - tallest - RING_CLEARANCE
    top = centre(ROWS, 0)[1] + tallest + RING_CLEARANCE
    outer = rows.ring(drawing, left, bottom, right, top, kind="p")
    x, y = centre(-1, -1)
    drawing.box("metal3", x - 1000, bottom - rows.RING_WIDTH, x + 1000, y - unit.half_height + 100)
    drawing.box("metal2", x - 900, bottom - rows.RING_WIDTH, x + 900, bottom)
    drawing.rect("via2", x - 500, bottom - rows.RING_WIDTH / 2, VIA2, VIA2)
    drawing.rect("via1", x + 500, bottom - rows.RING_WIDTH / 2, VIA2, VIA2)

    # bottom plates on a metal1 line under each row, run into the ring on the right
    # Each plate reaches the line through the via2 lane that the array's units use.
    for row in range(ROWS):
        _, y = centre(row, 0)
        lanes = [centre(row, column)[0] + devices[name].via2_lane()
                 for name, (unit_row, column) in places.items() if unit_row == row]
        drawing.box("metal1", min(lanes), y - LINE_WIDTH / 2, right + rows.RING_WIDTH / 2, y + LINE_WIDTH / 2)
        for lane in lanes:
            drawing.box("metal2", lane - 500, y - 250, lane + 500, y + 250)
            drawing.rect("via2", lane - 250, y, VIA2, VIA2)
            drawing.rect("via1", lane + 250, y, VIA1, VIA1)

    # top plates: tabs up to the strap above, straps joined on a metal5 bus left of the ring
    bus = outer[0] - BUS_GAP - M5_WIDTH / 2
    strap_end = centre(0, COLUMNS)[0]
    straps = []
    for row, lines in CHANNELS.items():
        y = centre(row, 0)[1] + tallest + STRAP_CLEARANCE
        for k, (net, tabs) in enumerate(lines):
            width = SHIELD_WIDTH if net == "vss" else STRAP_WIDTH
            if k:
                y += SHIELD_SPACE
            middle = y + width / 2
            y += width
            if net == "vss":
                drawing.box("metal4", centre(row, -1)[0] - 1000, middle - width / 2,
                            centre(row, COLUMNS)[0] + 1000, middle + width / 2)
                for column in (-1, COLUMNS):
                    drawing.rect("via3", centre(row, column)[0], middle, SHIELD_WIDTH - 200, SHIELD_WIDTH - 200)
                continue
            straps.append(middle)
            drawing.box("metal4", bus - STRAP_WIDTH / 2, middle - width / 2, strap_end, middle + width / 2)
            drawing.box("metal4", bus - 650, middle - 650, bus + 650, middle + 650)
            drawing.rect("via4", bus, middle, VIA4, VIA4)
            if tabs is None:
                continue
            for name, (unit_row, column) in places.items():
                if unit_row == tabs:
                    x, y_row = centre(tabs, column)
                    tab = x + devices[name].top_centre()
                    drawing.box("metal4", tab - 500, y_row, tab + 500, middle)
    drawing.box("metal5", bus - M5_WIDTH / 2, min(straps) - M5_WIDTH / 2, bus + M5_WIDTH / 2, max(straps) + M5_WIDTH / 2)

    # gap shields, as in the array: metal3 between the plates, metal4 beside
    # each contact stripe and a metal2 cover under the gap, all on vss
    for column in range(-1, COLUMNS):
        right_plate = centre(0, column + 1)[0] - widest
        x1 = right_plate - (CAPM_CLEARANCE - 200)
        x0 = x1 - GAP_SHIELD
        left_plate = centre(0, column)[0] + widest + (trim_extra if column < 0 else 0)
        if x0 - left_plate < GAP_SPACE:
            raise rows.LayoutError(f"gap shield {x0 - left_plate} nm from the plate at column {column}")
        drawing.box("metal3", x0, centre(-1, 0)[1], x1, centre(ROWS, 0)[1])
        for row in range(ROWS):
            y = centre(row, 0)[1]
            drawing.box("metal4", x0, y - tallest + 100, x1, y + tallest - 100)
            drawing.rect("via3", (x0 + x1) / 2, y, GAP_SHIELD - 80, GAP_SHIELD - 80)
            drawing.box("metal2", left_plate - COVER_OVERLAP, y - tallest + 100,
                        right_plate + COVER_OVERLAP, y + tallest - 100)
            drawing.rect("via2", (x0 + x1) / 2, y + tallest - 600, GAP_SHIELD - 120, GAP_SHIELD - 120)

    # ports
    drawing.label("hold", "metal5", bus, (straps[0] + straps[-1]) / 2, M5_WIDTH, port=ports.index("hold") + 1)
    drawing.label("vss", "metal1", (left + right) / 2, top + rows.RING_WIDTH / 2, rows.RING_WIDTH,
                  port=ports.index("vss") + 1)
    return {"drawing": drawing, "ports": ports, "places": places, "devices": devices, "pitch": (pitch_x, row_y[1] - row_y[0]),
            "bounds": (bus - M5_WIDTH / 2, outer[1], outer[2], outer[3]), "straps": straps}


def main(argv=None):
    rows.command(CELL, GENERATOR, lambda design: build(design)["drawing"], argv)


if __name__ == "__main__":
    main()
