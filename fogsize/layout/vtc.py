from fogsize import cells
from fogsize.layout import dac_array, rows

CELL = "vtc"
GENERATOR = "fogsize.layout.vtc"

# GEOMETRY in nm
# The head offsets are those that Magic's generator draws for the 5.73 um wide
# resistor of 91.68 um; the heads move with the length, not with the width.
R1_WIDTH = 5730
R1_CLEARANCE = 1500  # resistor body and heads to anything else
R1_HEAD_INNER = 45815  # head metal1 from the body's centre, along the body
R1_HEAD_OUTER = 47860
R1_HEAD_HALF = 2845  # head metal1 across the body
MIM_GAP = 2000
MIM_FIRST = 2000
TAB = 1000  # metal4 from a top plate
BUS_SPACE = 2300  # room under the capacitors for the top-plate bus
TOP_SPACE = 1500  # above the capacitors, for the bottom plates' straps to the ring
EXPOSED = ("source",)  # probed by the benches, so the comparator labels it in its top cell


def elements_by_kind(elements):
    fets, resistors, capacitors = [], [], []
    for element in elements:
        if "fet" in element.model:
            fets.append(element)
        elif "res_" in element.model:
            resistors.append(element)
        elif "cap_mim" in element.model:
            capacitors.append(element)
        else:
            raise rows.LayoutError(f"{element.name}: no layout for the model {element.model}")
    if len(resistors) != 1:
        raise rows.LayoutError(f"vtc needs one resistor, not {len(resistors)}")
    return fets, resistors[0], capacitors


def build(design):
    ports, elements = rows.subcircuit(cells.render_all(design)[CELL], CELL)
    fets, resistor, capacitors = elements_by_kind(elements)
    r_top, r_bottom, _ = resistor.nets
    if r_bottom != "vss":
        raise rows.LayoutError(f"{resistor.name}: the layout puts its second end on vss, not {r_bottom}")
    r_width = rows.nm(resistor.parameters["w"])
    if r_width != R1_WIDTH:
        raise rows.LayoutError(f"{resistor.name}: the layout knows the heads of a {rows.um(R1_WIDTH)} um wide "
                               f"resistor, not {rows.um(r_width)} um")
    r_length = rows.nm(resistor.parameters["l"])
    head_inner = R1_HEAD_INNER + (r_length - 91680) // 2
    head_outer = R1_HEAD_OUTER + (r_length - 91680) // 2
    mims = [(element, dac_array.Device(rows.nm(element.parameters["w"]), rows.nm(element.parameters["l"])))
            for element in capacitors]
    for element, _ in mims:
        if element.nets[1] != "vss":
            raise rows.LayoutError(f"{element.name}: the layout puts the bottom plate on vss, not {element.nets[1]}")

    # room for the resistor below the rows and the capacitors above them
    below = 2 * R1_HEAD_HALF + 2 * R1_CLEARANCE
    tallest = max(2 * mim.half_height for _, mim in mims)
    above = BUS_SPACE + tallest + TOP_SPACE
    head_centre = (head_inner + head_outer) // 2
    mim_width = sum(2 * mim.half_width for _, mim in mims) + MIM_GAP * (len(mims) - 1)
    # the rows end 2.9 um inside the ring, where the resistor's right head must lie
    width = max(head_outer + head_centre + R1_CLEARANCE + 600 + 2900, mim_width + 2 * MIM_FIRST)
    block = rows.rows(ports, fets, drops=[r_top], below=below, above=above, width=width,
                      exposed=EXPOSED, whole=[element.nets[0] for element in capacitors])
    drawing = block.drawing

    # R1 along the bottom, its right head under the drop to its track and its left head on vss
    drop = block.marks["drops"][r_top]
    r_centre_x = drop - head_centre
    r_centre_y = below // 2
    variable = drawing.device(f"res_{r_width}_{r_length}", f"{resistor.model}_{rows.um(r_width).replace('.', 'p')}",
                              f"w {rows.um(r_width)} l {rows.um(r_length)} guard 0")
    drawing.place(variable, resistor.name, r_centre_x, r_centre_y, "90")
    drawing.via("via1", drop, r_centre_y, rows.VIA1_SHORT, rows.VIA1_LONG)
    block.stub(r_top, drop, r_centre_y)
    left_head = r_centre_x - head_centre
    drawing.box("metal1", left_head - 500, -rows.RING_WIDTH / 2, left_head + 500, r_centre_y)

    # capacitors in a row, bottoms aligned
    base = block.marks["above"]
    bus_y = base + BUS_SPACE // 2 - 300
    inner_top = block.marks["inner"][3]
    x = block.marks["inner"][2] - MIM_FIRST - mim_width
    tabs = {}
    for element, mim in mims:
        x += mim.half_width
        y = base + BUS_SPACE + mim.half_height
        drawing.place(drawing.device(f"mim_{mim.w}_{mim.l}", element.model, f"w {rows.um(mim.w)} l {rows.um(mim.l)}"),
                      element.name, x, y)
        top_x = x + mim.top_centre()
        tabs.setdefault(element.nets[0], []).append((top_x, y))

        # bottom plate to the outer ring
        drawing.box("metal3", x - 1000, y + mim.half_height - 200, x + 1000, inner_top + 550)
        rows.stack(drawing, x, inner_top + rows.RING_WIDTH / 2)
        x += mim.half_width + MIM_GAP

    # top plates: a metal4 bus under the units of one net, and a drop to its track
    for net, points in tabs.items():
        for top_x, y in points:
            drawing.box("metal4", top_x - TAB / 2, bus_y, top_x + TAB / 2, y)
        if len(points) > 1:
            xs = [top_x for top_x, _ in points]
            drawing.box("metal4", min(xs) - TAB / 2, bus_y - TAB / 2, max(xs) + TAB / 2, bus_y + TAB / 2)
        top_x = points[-1][0]
        track = block.tracks[net]
        drawing.box("metal4", top_x - TAB / 2, track - rows.TRACK_WIDTH / 2, top_x + TAB / 2, bus_y)
        drawing.via("via3", top_x, track, rows.VIA3, rows.VIA3)
        block.reach(net, top_x)

    return block.finish()


def main(argv=None):
    rows.command(CELL, GENERATOR, lambda design: build(design).drawing, argv)


if __name__ == "__main__":
    main()
