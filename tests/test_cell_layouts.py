import copy
from collections import Counter

import pytest

from fogsize import cells, sizes
from fogsize.layout import comparator, picture, rows, tdc_flop, vtc


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture(scope="module")
def blocks(design):
    return {"vtc": vtc.build(design), "tdc_flop": tdc_flop.build(design)}


@pytest.fixture(scope="module")
def top(design):
    return comparator.build(design)


def schematic(design, cell):
    return rows.subcircuit(cells.render_all(design)[cell], cell)


# devices

@pytest.mark.parametrize("cell", ["vtc", "tdc_flop"])
def test_every_schematic_device_is_placed_once(design, blocks, cell):
    _, elements = schematic(design, cell)
    placed = Counter(name for _, name, *_ in blocks[cell].drawing.instances)
    assert placed == Counter(element.name for element in elements)


@pytest.mark.parametrize("cell", ["vtc", "tdc_flop"])
def test_placed_devices_have_the_schematic_sizes(design, blocks, cell):
    _, elements = schematic(design, cell)
    generated = {"$" + variable: (device, parameters) for variable, device, parameters in blocks[cell].drawing.devices}
    for kind, name, *_ in blocks[cell].drawing.instances:
        element = next(element for element in elements if element.name == name)
        device, parameters = generated[kind]
        assert device.startswith(element.model), name
        words = parameters.split()
        drawn = dict(zip(words[::2], words[1::2]))
        for key in ("w", "l"):
            if key in element.parameters and not (key == "w" and "res_" in element.model):
                assert float(drawn[key]) == pytest.approx(element.parameters[key]), (name, key)


def test_resistor_is_drawn_across_the_bottom(blocks):
    resistor = [entry for entry in blocks["vtc"].drawing.instances if entry[1] == "xr1"]
    assert len(resistor) == 1 and resistor[0][4] == "90"


# ports and probes

@pytest.mark.parametrize("cell", ["vtc", "tdc_flop"])
def test_every_port_labelled_in_order(blocks, cell):
    ports = cells.PORTS[cell]
    labelled = {text: port for text, port, *_ in blocks[cell].drawing.labels if port}
    assert labelled == {net: k + 1 for k, net in enumerate(ports)}


def test_comparator_ports_and_probed_nets_labelled_in_its_top_cell(top):
    labelled = {text: port for text, port, *_ in top["drawing"].labels}
    assert {text: port for text, port in labelled.items() if port} == {
        net: k + 1 for k, net in enumerate(cells.PORTS["comparator"])}
    for net in ("cap_p", "cap_n", "cmp_p", "cmp_n", "edge_p", "edge_n", "xsignal_source", "xreference_source"):
        assert net in labelled and labelled[net] is None, net


def test_sides_are_a_mirrored_pair(top):
    sides = {name: (x, y, orientation) for cell, name, x, y, orientation in top["drawing"].instances
             if cell == "vtc"}
    assert set(sides) == {"xsignal", "xreference"}
    assert sides["xreference"] == (-sides["xsignal"][0], sides["xsignal"][1], "h")
    assert sides["xsignal"][2] == ""


def test_side_labels_mirror_each_other(top):
    places = {text: (x, y) for text, x, y in top["labels"]}
    for net in ("cap", "cmp", "edge"):
        (xp, yp), (xn, yn) = places[f"{net}_p"], places[f"{net}_n"]
        assert (xp, yp) == (-xn, yn), net
    assert places["vinp"] == (-places["vinn"][0], places["vinn"][1])


def test_instances_on_the_10_nm_grid(top):
    for cell, name, x, y, _ in top["drawing"].instances:
        if cell in ("vtc", "tdc_flop"):
            assert x % 2 == 0 and y % 2 == 0, name


# geometry

def test_tracks_on_the_pitch_with_supplies_outermost(blocks):
    for block in blocks.values():
        heights = sorted(set(block.tracks.values()))
        assert all(b - a == rows.TRACK_PITCH for a, b in zip(heights, heights[1:]))
        assert block.tracks["vss"] == heights[0] and block.tracks["vdd"] == heights[-1]


def test_nets_apart_share_a_track(blocks):
    flop = blocks["tdc_flop"]
    assert len(set(flop.tracks.values())) < len(flop.tracks)
    for net, y in flop.tracks.items():
        for other, other_y in flop.tracks.items():
            if net < other and y == other_y:
                (low, high), (other_low, other_high) = flop.spans[net], flop.spans[other]
                assert high + rows.TRACK_GAP <= other_low or other_high + rows.TRACK_GAP <= low, (net, other)


def shared_pair(gap):
    """Two nets on one track, their nearest stubs gap nm apart."""
    block = rows.Block(rows.Drawing(), ["a", "b"], {"a": 0, "b": 0}, bounds=(-5000, -5000, 50000, 5000))
    block.reach("a", 0)
    block.reach("a", 1000)
    block.reach("b", 1000 + gap)
    block.reach("b", 3000 + gap)
    return block


def test_shared_track_just_far_enough_passes():
    shared_pair(rows.VIA2 + 200 + 300).finish()


def test_shared_track_just_too_close_fails():
    with pytest.raises(rows.LayoutError, match="meet on their shared track"):
        shared_pair(rows.VIA2 + 200 + 295).finish()


def test_stub_columns_of_one_block_never_coincide(design):
    _, elements = schematic(design, "tdc_flop")
    block = rows.rows(cells.PORTS["tdc_flop"], elements)
    columns = []
    for layer, x0, y0, x1, y1 in block.drawing.boxes:
        if layer == "metal2" and (x1 - x0) * rows.GRID == rows.STUB_WIDTH:
            columns.append((x0 + x1) / 2)
    columns.sort()
    assert all((b - a) * rows.GRID >= rows.STUB_WIDTH + 400 for a, b in zip(columns, columns[1:]) if b != a)


def test_via_gets_its_extra_metal():
    drawing = rows.Drawing()
    drawing.via("via1", 1000, 1000, rows.VIA1_LONG, rows.VIA1_SHORT)
    layers = {layer: (x1 - x0, y1 - y0) for layer, x0, y0, x1, y1 in drawing.boxes}
    assert layers["via1"] == (64, 52)
    assert layers["metal1"] == (84, 52) and layers["metal2"] == (84, 52)


@pytest.mark.parametrize("layer", sorted(rows.CUT_PITCH))
@pytest.mark.parametrize("span", [(10080, 7140), (10185, 7175), (10005, 6995)])
def test_ring_contacts_span_whole_pitches_near_the_ring_line(layer, span):
    # Magic's cuts are evenly spaced round a ring only where both spans are
    # whole pitches; no side may move off the ring's centre line by more
    # than a quarter pitch and the snap
    drawing = rows.Drawing()
    rows.contacts(drawing, layer, 0, 0, *span)
    boxes = [[value * rows.GRID for value in box[1:]] for box in drawing.boxes if box[0] == layer]
    rows_y = sorted((y0 + y1) / 2 for x0, y0, x1, y1 in boxes if y1 - y0 == rows.CONTACT)
    columns_x = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in boxes if x1 - x0 == rows.CONTACT)
    assert len(boxes) == 4 and len(rows_y) == 2 and len(columns_x) == 2
    pitch = rows.CUT_PITCH[layer]
    for (first, last), want in ((columns_x, span[0]), (rows_y, span[1])):
        assert (last - first) % pitch == 0
        assert abs(first) <= pitch / 4 + rows.GRID and abs(last - want) <= pitch / 4 + rows.GRID


def test_merge_moves_paint_and_keeps_labels_out():
    inner = rows.Drawing()
    inner.box("metal1", 0, 0, 100, 100)
    inner.label("a", "metal1", 50, 50, 40, port=1)
    outer = rows.Drawing()
    outer.merge(inner, 1000, -500)
    assert outer.boxes == [("metal1", 200, -100, 220, -80)]
    assert outer.labels == []


# faulty inputs

def test_size_off_the_10_nm_grid_fails():
    with pytest.raises(rows.LayoutError, match="10 nm grid"):
        rows.nm(0.425)


def test_netlist_without_the_cell_fails():
    with pytest.raises(rows.LayoutError, match="no .subckt vtc"):
        rows.subcircuit(".subckt other a b\n.ends other\n", "vtc")


def test_netlist_without_ends_fails(design):
    text = cells.render_all(design)["vtc"].replace(".ends vtc", "")
    with pytest.raises(rows.LayoutError, match="with its .ends"):
        rows.subcircuit(text, "vtc")


def test_garbled_netlist_line_fails(design):
    text = cells.render_all(design)["vtc"].replace(".ends vtc", "m9 a b c d nmos\n.ends vtc")
    with pytest.raises(rows.LayoutError, match="cannot read"):
        rows.subcircuit(text, "vtc")


def test_mosfet_with_three_nets_fails():
    element = rows.Element("xm9", ("a", "b", "c"), "sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15})
    with pytest.raises(rows.LayoutError, match="four nets"):
        rows.fet(element)


@pytest.mark.parametrize("model, nets", [
    ("sky130_fd_pr__nfet_01v8", ("vdd", "g", "vss", "vss")),
    ("sky130_fd_pr__pfet_01v8", ("a", "g", "vss", "vdd")),
])
def test_device_that_no_rail_serves_fails(model, nets):
    element = rows.Element("xm9", nets, model, {"w": 0.42, "l": 0.15})
    with pytest.raises(rows.LayoutError, match="has no rail"):
        rows.rows(["a", "vdd", "vss"], [element])


def test_unknown_device_in_vtc_fails(design):
    _, elements = schematic(design, "vtc")
    diode = rows.Element("xd1", ("a", "vss"), "sky130_fd_pr__diode_pw2nd_05v5", {})
    with pytest.raises(rows.LayoutError, match="no layout for the model"):
        vtc.elements_by_kind(elements + [diode])


def test_vtc_without_its_resistor_fails(design):
    _, elements = schematic(design, "vtc")
    with pytest.raises(rows.LayoutError, match="one resistor, not 0"):
        vtc.elements_by_kind([element for element in elements if "res_" not in element.model])


@pytest.mark.parametrize("width, passes", [(5.73, True), (2.85, False)])
def test_resistor_width_the_layout_knows(design, width, passes):
    other = copy.deepcopy(design)
    other["comparator"]["r1"]["w"] = width
    if passes:
        vtc.build(other)
        return
    with pytest.raises(rows.LayoutError, match="5.73 um wide resistor, not 2.85 um"):
        vtc.build(other)


def test_comparator_without_its_flop_fails(design):
    text = cells.render_all(design)["comparator"]
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xflop"))
    with pytest.raises(rows.LayoutError, match="no instance xflop"):
        comparator.side_nets(text)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        vtc.main(["--sizes", str(tmp_path / "sizes.toml"), "--tcl", str(tmp_path / "vtc.tcl")])


def test_quarter_c1_reaches_the_drawn_capacitors(design):
    quarter = copy.deepcopy(design)
    quarter["comparator"]["c1"]["w"] = quarter["comparator"]["c1"]["l"] = 11.39
    drawn = [parameters for _, device, parameters in vtc.build(quarter).drawing.devices if "cap_mim" in device]
    assert "w 11.39 l 11.39" in drawn


# picture

def test_picture_comment_follows_the_header():
    header = b"\x00\x00\x00\x0dIHDR" + bytes(13) + b"\x00\x00\x00\x00"
    png = picture.PNG_SIGNATURE + header + b"rest"
    marked = picture.with_comment(png, "generated by test")
    assert marked.startswith(picture.PNG_SIGNATURE + header)
    assert marked[len(picture.PNG_SIGNATURE + header) + 4:].startswith(b"tEXtComment\x00generated by test")
    assert marked.endswith(b"rest")


def test_picture_of_something_else_fails():
    with pytest.raises(ValueError, match="not a PNG"):
        picture.with_comment(b"GIF89a", "generated by test")


def test_picture_of_a_missing_layout_fails(tmp_path):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1


@pytest.mark.parametrize("window", [["10", "0", "5", "20"], ["0", "20", "10", "20"]])
def test_picture_of_an_empty_window_fails(tmp_path, window):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    assert picture.main([str(gds), str(tmp_path / "cell.png"), "--window", *window]) == 1


def test_picture_window_needs_four_numbers(tmp_path):
    with pytest.raises(SystemExit):
        picture.main([str(tmp_path / "cell.gds"), str(tmp_path / "cell.png"), "--window", "0", "0", "far"])
