from fogsize import cells
from fogsize.layout import rows, tdc_flop, vtc

CELL = "comparator"
GENERATOR = "fogsize.layout.comparator"
SIDES = {"xsignal": "p", "xreference": "n"}

# GEOMETRY in nm
# The flip-flop stands in the gap between the sides, next to the ends of the
# edge tracks, because every femtofarad on edge and inside the flip-flop
# widens its window.
FLOP_MARGIN_LEFT = 2000  # room for the column from edge_p
FLOP_MARGIN_RIGHT = 3600  # room for the columns from edge_n, vss and vdd
FLOP_ABOVE = 1500  # flip-flop ring over the highest track of the sides
DRIVE_LEFT = 2000  # compare inverter from the gap's left edge
DRIVE_BOTTOM = 1500  # compare inverter over the bottom of the sides
PAIR_CLEARANCE = 1000  # each side's ring to the ring about the pair
COLUMN_PITCH = 800
BRIDGES = (0.25, 0.75)  # metal1 from each side's ring to the pair's ring, as fractions of its width


def side_nets(text):
    """The comparator's instances of vtc and tdc_flop, each as its port map, and its own MOSFETs."""
    ports, elements = rows.subcircuit(text, CELL)
    instances, fets = {}, []
    for element in elements:
        if element.model in ("vtc", "tdc_flop"):
            subports = cells.PORTS[element.model]
            if len(element.nets) != len(subports):
                raise rows.LayoutError(f"{element.name}: {len(element.nets)} nets for {len(subports)} ports")
            instances[element.name] = (element.model, dict(zip(subports, element.nets)))
        elif "fet" in element.model:
            fets.append(element)
        else:
            raise rows.LayoutError(f"{element.name}: no layout for {element.model} in the comparator")
    for name in (*SIDES, "xflop"):
        if name not in instances:
            raise rows.LayoutError(f"the comparator has no instance {name}")
    return ports, instances, fets


def build(design):
    ports, instances, fets = side_nets(cells.render_all(design)[CELL])
    side = vtc.build(design)
    flop = tdc_flop.build(design)
    drive = rows.rows(["compare", "compare_b", "vdd", "vss"], fets).finish()
    drawing = rows.Drawing()
    labels = []

    # the pair, mirrored about x = 0, with the flip-flop between them
    bx0, by0, bx1, by1 = side.bounds
    ix0, iy0, ix1, iy1 = drive.bounds
    fx0, fy0, fx1, fy1 = flop.bounds
    gap = (fx1 - fx0) + FLOP_MARGIN_LEFT + FLOP_MARGIN_RIGHT
    # instance origins on the 10 nm grid, so that the mirror image lands on it too
    left_x = -rows.snap(gap / 2 + bx1, 2 * rows.GRID)
    right_x = -left_x
    gap = 2 * (right_x - bx1)
    drawing.place("vtc", "xsignal", left_x, 0)
    drawing.place("vtc", "xreference", right_x, 0, "h")

    def pin(name, net):
        x, y = side.pins[net]
        return (left_x + x, y) if name == "xsignal" else (right_x - x, y)

    shared = ("compare", "compare_b", "vdd", "vss")
    for name in SIDES:
        nets = instances[name][1]
        if any(nets[net] != net for net in shared):
            raise rows.LayoutError(f"{name}: the layout joins compare, compare_b, vdd and vss of both sides")

    # nets that cross the gap
    for net in shared:
        y = side.tracks[net]
        drawing.box("metal3", -gap / 2 - 100, y - rows.TRACK_WIDTH / 2, gap / 2 + 100, y + rows.TRACK_WIDTH / 2)

    # each side's own nets, labelled at its end of the gap
    for name, letter in SIDES.items():
        nets = instances[name][1]
        inward = 1 if name == "xsignal" else -1
        for net in ("vin", "cap", "cmp_out", "edge", *vtc.EXPOSED):
            x, y = pin(name, net)
            drawing.box("metal3", x - inward * 200, y - rows.TRACK_WIDTH / 2, x + inward * 450, y + rows.TRACK_WIDTH / 2)
            label = nets[net] if net in nets else f"{name}_{net}"
            labels.append((label, x + inward * 100, y))

    def column(x, y0, y1):
        drawing.box("metal2", x - rows.STUB_WIDTH / 2, min(y0, y1), x + rows.STUB_WIDTH / 2, max(y0, y1))
        drawing.via("via2", x, y0, rows.VIA2, rows.VIA2)
        drawing.via("via2", x, y1, rows.VIA2, rows.VIA2)

    def bar(x0, x1, y):
        drawing.box("metal3", min(x0, x1) - 250, y - rows.TRACK_WIDTH / 2, max(x0, x1) + 250, y + rows.TRACK_WIDTH / 2)

    # compare inverter in the gap under the tracks, its pins risen to the crossing nets
    drive_dx = rows.snap(-gap / 2 + DRIVE_LEFT - ix0, 2 * rows.GRID)
    drive_dy = rows.snap(by0 + DRIVE_BOTTOM - iy0, 2 * rows.GRID)
    if drive_dy + iy1 > min(side.tracks.values()) - 1000:
        raise rows.LayoutError("the compare inverter does not fit under the tracks")
    drawing.merge(drive.drawing, drive_dx, drive_dy)
    for k, net in enumerate(shared):
        px, py = drive.pins[net]
        px, py = px + drive_dx, py + drive_dy
        x = px + 1000 + k * COLUMN_PITCH
        bar(px - 450, x, py)
        column(x, py, side.tracks[net])

    # flip-flop in the gap over the tracks: d from the left, the rest from the right
    flop_x = rows.snap(-gap / 2 + FLOP_MARGIN_LEFT - fx0, 2 * rows.GRID)
    flop_y = rows.snap(max(side.tracks.values()) + FLOP_ABOVE - fy0, 2 * rows.GRID)
    if flop_y + fy1 > by1:
        raise rows.LayoutError("the flip-flop does not fit in the gap")
    drawing.place("tdc_flop", "xflop", flop_x, flop_y)
    flop_nets = instances["xflop"][1]
    feeds = (("d", "edge_p", -gap / 2 + 1000), ("clk", "edge_n", gap / 2 - 1000),
             ("vss", "vss", gap / 2 - 1000 - COLUMN_PITCH), ("vdd", "vdd", gap / 2 - 1000 - 2 * COLUMN_PITCH))
    for port, net, x in feeds:
        if flop_nets[port] != net:
            raise rows.LayoutError(f"xflop: the layout feeds {port} from {net}, not {flop_nets[port]}")
        if port in ("d", "clk"):
            start_x, start = pin("xsignal" if port == "d" else "xreference", "edge")
            bar(start_x, x, start)
        else:
            start = side.tracks[net]
        pin_x, pin_y = flop.pins[port]
        pin_x, pin_y = pin_x + flop_x, pin_y + flop_y
        column(x, start, pin_y)
        bar(pin_x, x, pin_y)
    q_x, q_y = flop.pins["q"]
    q_x, q_y = q_x + flop_x, q_y + flop_y
    drawing.box("metal3", q_x - 200, q_y - rows.TRACK_WIDTH / 2, q_x + 450, q_y + rows.TRACK_WIDTH / 2)
    labels.append((flop_nets["q"], q_x + 100, q_y))

    # ring about the pair, tied to each side's ring
    pair = (left_x + bx0 - PAIR_CLEARANCE, by0 - PAIR_CLEARANCE, right_x - bx0 + PAIR_CLEARANCE, by1 + PAIR_CLEARANCE)
    rows.ring(drawing, *pair, kind="p")
    for fraction in BRIDGES:
        for x in (left_x + bx0 + fraction * (bx1 - bx0), right_x - bx0 - fraction * (bx1 - bx0)):
            drawing.box("metal1", x - 500, pair[1] - rows.RING_WIDTH / 2, x + 500, by0 + rows.RING_WIDTH / 2)

    # ports and probed nets
    for net in ("compare", "vdd", "vss"):
        labels.append((net, 0, side.tracks[net]))
    for text, x, y in labels:
        port = ports.index(text) + 1 if text in ports else None
        drawing.label(text, "metal3", x, y, rows.TRACK_WIDTH, port=port)
    missing = [net for net in ports if net not in {text for text, _, _ in labels}]
    if missing:
        raise rows.LayoutError(f"ports not labelled in the comparator: {', '.join(missing)}")
    return {"drawing": drawing, "ports": ports, "labels": labels, "gap": gap, "pair": pair}


def main(argv=None):
    rows.command(CELL, GENERATOR, lambda design: build(design)["drawing"], argv)


if __name__ == "__main__":
    main()
