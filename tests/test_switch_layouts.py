import re
from collections import defaultdict

import pytest

from fogsize import __main__ as command_line
from fogsize import cells, extracted, sizes
from fogsize.layout import dac_array, dac_switches, hold_array, rows


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture(scope="module")
def switches(design):
    return dac_switches.build(design)


@pytest.fixture(scope="module")
def hold(design):
    return hold_array.build(design)


def schematic(design, cell):
    return rows.subcircuit(cells.render_all(design)[cell], cell)


def nfet(name, nets, w=0.42):
    return rows.Element(name, nets, "sky130_fd_pr__nfet_01v8", {"w": w, "l": 0.15})


# FINGERS

def test_every_switch_is_drawn_as_fingers_that_add_up_to_its_width(design, switches):
    _, elements = schematic(design, "dac_switches")
    sizes_of = {"$" + variable: parameters.split() for variable, _, parameters in switches.drawing.devices}
    drawn = defaultdict(int)
    for kind, name, *_ in switches.drawing.instances:
        words = sizes_of[kind]
        drawn[re.sub(r"_f\d+$", "", name)] += rows.nm(float(words[words.index("w") + 1]))
        assert rows.nm(float(words[words.index("w") + 1])) <= dac_switches.FINGER, name
    assert dict(drawn) == {element.name: rows.nm(element.parameters["w"]) for element in elements}


@pytest.mark.parametrize("width, count", [(4.0, 1), (4.01, 2), (19.52, 5), (30.06, 8)])
def test_a_switch_splits_only_past_the_finger_width(width, count):
    parts = dac_switches.fingers(nfet("xs", ("a", "g", "b", "vss"), width))
    assert len(parts) == count
    assert sum(rows.nm(part.parameters["w"]) for part in parts) == rows.nm(width)
    assert max(part.parameters["w"] for part in parts) - min(part.parameters["w"] for part in parts) <= 0.0101
    assert all(part.nets == ("a", "g", "b", "vss") for part in parts)


# PLACEMENT

def group_spans(switches):
    spans = {}
    for _, name, x, *_ in switches.drawing.instances:
        group = dac_switches.group_of(rows.Element(re.sub(r"_f\d+$", "", name), (), "", {}))
        low, high = spans.get(group, (x, x))
        spans[group] = (min(low, x), max(high, x))
    return spans


def test_groups_run_from_the_lsb_side_to_the_msb_side_with_the_top_switches_between(switches):
    spans = group_spans(switches)
    ordered = sorted(spans, key=lambda group: spans[group][0])
    assert ordered == list(dac_switches.ORDER)
    for first, second in zip(ordered, ordered[1:]):
        assert spans[first][1] < spans[second][0]


def test_bottom_plates_leave_at_the_top_from_the_lsb_side_to_the_msb_side(switches):
    xs = [switches.exits[f"bottom{bit}"][0] for bit in range(cells.BITS)]
    assert xs == sorted(xs)
    assert switches.exits["term_lsb"][0] < xs[0]
    assert xs[4] < switches.exits["vx"][0] < switches.exits["vout"][0] < switches.exits["hold"][0]
    assert switches.exits["hold"][0] < switches.exits["term_msb"][0] < xs[5]
    top = switches.bounds[3]
    assert all(switches.exits[net][1] == top for net in dac_switches.EXITS if dac_switches.EXITS[net] == "top")
    assert all(switches.exits[f"bit{bit}"][1] == switches.bounds[1] for bit in range(cells.BITS))


def test_the_vout_and_hold_switches_are_drawn_alike(switches):
    placed = {name: (kind, x, y) for kind, name, x, y, _ in switches.drawing.instances}
    vout = sorted((x, kind, y) for name, (kind, x, y) in placed.items() if name.startswith("xtop_vout"))
    hold = sorted((x, kind, y) for name, (kind, x, y) in placed.items() if name.startswith("xtop_hold"))
    assert len(vout) == len(hold) > 2
    shift = hold[0][0] - vout[0][0]
    assert [(x + shift, kind, y) for x, kind, y in vout] == hold
    assert switches.exits["hold"][0] - switches.exits["vout"][0] == shift * rows.GRID


def test_every_port_is_labelled_once_in_order(switches):
    labelled = [(text, port) for text, port, *_ in switches.drawing.labels if port]
    assert sorted(labelled, key=lambda item: item[1]) == [
        (net, k + 1) for k, net in enumerate(cells.PORTS["dac_switches"])]
    layers = {text: layer for text, _, layer, *_ in switches.drawing.labels}
    assert all(layers[net] == "metal4" for net in dac_switches.EXITS)


def test_a_gate_on_a_supply_takes_a_stub_to_its_track():
    block = rows.rows(["a", "b", "vdd", "vss"], [nfet("xm1", ("a", "vdd", "b", "vss"))]).finish()
    x = [x for _, name, x, *_ in block.drawing.instances if name == "xm1"][0] * rows.GRID
    low, high = block.spans["vdd"]
    assert low <= x <= high


# EXITS

def test_exits_far_apart_pass():
    elements = [nfet("xm1", ("a", "g1", "vss", "vss")), nfet("xm2", ("b", "g2", "vss", "vss"))]
    block = rows.rows(["a", "b", "g1", "g2", "vss"], elements, exits={"g1": "top", "g2": "top"})
    assert block.exits["g2"][0] - block.exits["g1"][0] >= rows.EXIT_WIDTH + rows.EXIT_SPACE


@pytest.mark.parametrize("space, passes", [(1520, True), (1530, False)])
def test_exits_just_at_and_just_inside_the_spacing(monkeypatch, space, passes):
    # the gates of two neighbours stand 2 um apart
    monkeypatch.setattr(rows, "EXIT_SPACE", space)
    elements = [nfet("xm1", ("a", "g1", "vss", "vss")), nfet("xm2", ("b", "g2", "vss", "vss"))]
    if passes:
        rows.rows(["a", "b", "g1", "g2", "vss"], elements, exits={"g1": "top", "g2": "top"})
    else:
        with pytest.raises(rows.LayoutError, match="meet"):
            rows.rows(["a", "b", "g1", "g2", "vss"], elements, exits={"g1": "top", "g2": "top"})


def test_exits_that_meet_fail():
    elements = [nfet("xm1", ("a", "g1", "vss", "vss"))]
    with pytest.raises(rows.LayoutError, match="meet"):
        rows.rows(["a", "g1", "vss"], elements, exits={"g1": "top", "a": "top"})


def test_exits_at_opposite_edges_may_share_a_column():
    elements = [nfet("xm1", ("a", "g1", "vss", "vss"))]
    block = rows.rows(["a", "g1", "vss"], elements, exits={"g1": "top", "a": "bottom"})
    assert set(block.exits) == {"g1", "a"}


def test_exit_at_a_side_edge_fails():
    with pytest.raises(rows.LayoutError, match="top or the bottom"):
        rows.rows(["a", "g1", "vss"], [nfet("xm1", ("a", "g1", "vss", "vss"))], exits={"g1": "left"})


def test_exit_of_a_net_without_devices_fails():
    with pytest.raises(rows.LayoutError, match="reaches no device"):
        rows.rows(["a", "g1", "vss"], [nfet("xm1", ("a", "g1", "vss", "vss"))], exits={"q": "top"})


def test_unknown_switch_fails():
    with pytest.raises(rows.LayoutError, match="no place"):
        dac_switches.group_of(nfet("xmystery", ("a", "g", "b", "vss")))


def test_the_picture_window_holds_the_three_top_switches(switches, capsys):
    dac_switches.main(["--top-switches"])
    x0, y0, x1, y1 = map(float, capsys.readouterr().out.split())
    for net in ("vx", "vout", "hold"):
        assert x0 < switches.exits[net][0] / 1000 < x1
    assert x0 > switches.exits["bottom4"][0] / 1000 and x1 < switches.exits["term_msb"][0] / 1000
    assert y0 < switches.bounds[1] / 1000 and y1 > switches.bounds[3] / 1000


def test_a_group_without_devices_fails(design):
    _, elements = schematic(design, "dac_switches")
    with pytest.raises(rows.LayoutError, match="b9"):
        dac_switches.ordered([element for element in elements if not element.name.startswith("xb9_")])


# HOLD ARRAY

def test_hold_units_in_rows_of_eight_with_the_trim_in_the_dummy_column(design, hold):
    _, elements = schematic(design, "hold_array")
    assert len(hold["places"]) == len(elements) == 33
    inside = [place for name, place in hold["places"].items() if name != "xtrim"]
    assert sorted(inside) == [(row, column) for row in range(4) for column in range(8)]
    assert hold["places"]["xtrim"] == hold_array.TRIM
    trim = hold["devices"]["xtrim"]
    assert (trim.w, trim.l) == (rows.nm(design["dac"]["hold"]["trim_w"]), rows.nm(design["dac"]["hold"]["trim_l"]))
    mims = [name for _, name, *_ in hold["drawing"].instances]
    assert len(mims) == 6 * 10 and len([name for name in mims if name.startswith("d_")]) == 27


def test_hold_units_sit_at_the_array_pitch_with_as_many_straps_as_vout(design, hold):
    array = dac_array.build(design)
    assert hold["pitch"][0] == array["pitch"][0]
    vout_straps = sum(1 for lines in dac_array.channels().values() for net, _ in lines if net == "vout")
    assert len(hold["straps"]) == vout_straps == 6


def test_only_the_dummy_column_stands_out_for_a_wider_trim(design, hold):
    # in 5 nm units: the units of column 0 keep the array's pitch from column 1,
    # and the trim's column stands out by what the trim is wider than a unit
    placed = {name: (x * rows.GRID, y * rows.GRID) for _, name, x, y, _ in hold["drawing"].instances}
    pitch = hold["pitch"][0]
    trim, unit = hold["devices"]["xtrim"], hold["devices"]["xunit_0"]
    assert trim.l == unit.l and trim.w > unit.w
    columns = {column: placed[name][0] for name, (row, column) in hold["places"].items() if row == 0}
    assert columns[1] - columns[0] == pitch
    assert columns[0] - columns[-1] == pitch + trim.half_width - max(unit.half_width, dac_array.Device(
        rows.nm(design["dac"]["bridge"]["w"]), rows.nm(design["dac"]["bridge"]["l"])).half_width)


def test_a_trim_taller_than_a_unit_fails(design):
    taller = {**design, "dac": {**design["dac"], "hold": {**design["dac"]["hold"], "trim_l": 6.0}}}
    with pytest.raises(rows.LayoutError, match="larger than the array's units"):
        hold_array.build(taller)


def test_hold_ports_labelled(hold):
    labels = {text: (port, layer) for text, port, layer, *_ in hold["drawing"].labels}
    assert labels == {"hold": (1, "metal5"), "vss": (2, "metal1")}


def test_hold_bus_lies_as_far_from_the_ring_as_vouts(design, hold):
    array = dac_array.build(design)
    vout = [x0 for text, _, _, x0, *_ in array["drawing"].labels if text == "vout"][0] * rows.GRID
    ring = min(x0 for layer, x0, *_ in array["drawing"].boxes if layer == "psubdiff") * rows.GRID
    bus = [x0 for text, _, _, x0, *_ in hold["drawing"].labels if text == "hold"][0] * rows.GRID
    assert bus - hold["bounds"][0] == pytest.approx(0, abs=rows.GRID)
    hold_ring = min(x0 for layer, x0, *_ in hold["drawing"].boxes if layer == "psubdiff") * rows.GRID
    assert hold_ring - bus == ring - vout


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xunit_3 hold vss", "xunit_3 hold vout"), "hold to vss only"),
    (lambda text: text.replace("xtrim", "xunit_99"), "one trim unit, not 0"),
    (lambda text: text.replace("xunit_3 hold", "xtrim hold"), "one trim unit, not 2"),
    (lambda text: text.replace("xunit_3 hold vss", "* gone"), "not 32"),
])
def test_hold_netlist_the_block_cannot_draw_fails(design, monkeypatch, change, message):
    text = change(cells.render_all(design)["hold_array"])
    monkeypatch.setattr(cells, "render_all", lambda _: {"hold_array": text})
    with pytest.raises(rows.LayoutError, match=message):
        hold_array.build(design)


# HOLD AGAINST VOUT

UNIT, BRIDGE, PARASITIC = 46.27e-15, 47.3e-15, 42e-15


def array_netlist(unit=UNIT):
    lines = [".subckt dac_array vout vx bottom0 vss"]
    lines += [f"C{k} vout bottom0 {unit:g}" for k in range(32)]
    lines += [f"Cl{k} vx bottom0 {unit:g}" for k in range(32)]
    lines += [f"Cs vx vout {BRIDGE:g}", f"Cp vx vss {PARASITIC:g}", ".ends"]
    return "\n".join(lines)


def hold_netlist(trim=UNIT):
    lines = [".subckt hold_array hold vss"]
    lines += [f"C{k} hold vss {UNIT:g}" for k in range(32)]
    lines += [f"Ct hold vss {trim:g}", ".ends"]
    return "\n".join(lines)


def found(*texts):
    result = []
    for cell, text in texts:
        result += extracted.capacitors(extracted.subcircuit(text, cell), devices=True)
    return result


def test_vout_sees_the_msb_units_and_the_bridge_in_series_with_the_lsb_side():
    # hand: 32 x 46.27 fF, and 47.3 fF in series with 32 x 46.27 + 42 fF
    lsb_side = 32 * UNIT + PARASITIC
    hand = 32 * UNIT + BRIDGE * lsb_side / (BRIDGE + lsb_side)
    figures = extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist())), 59, 0.8)
    assert figures["c_vout_fF"] == pytest.approx(hand * 1e15, abs=1e-6)
    assert figures["c_hold_fF"] == pytest.approx(33 * UNIT * 1e15, abs=1e-6)


def test_kick_error_of_the_review_case():
    # 1.9 fF on 1.5 pF under a 75 mV kick, referred through a gain of 0.75: 127 uV
    netlist = "\n".join(["C1 vout vss 1500f", "C2 vx vout 1f", "C3 vx vss 1p", "C4 hold vss 1499.1f"])
    figures = extracted.hold_balance(extracted.capacitors(netlist), 75, 0.75)
    vout = 1500e-15 + 1e-15 * 1e-12 / (1e-15 + 1e-12)
    assert figures["kick_error_uv"] == pytest.approx((vout - 1499.1e-15) / vout * 75e3 / 0.75, rel=1e-9)
    assert 126 < figures["kick_error_uv"] < 128


@pytest.mark.parametrize("trim, sign", [(45e-15, 1), (47e-15, -1)])
def test_the_difference_keeps_its_sign_in_both_orders(trim, sign):
    # vout sees 32 units and 45.9 fF through the bridge
    figures = extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist(trim))), 59, 0.8)
    assert sign * figures["difference_fF"] > 0 and sign * figures["kick_error_uv"] > 0


def test_the_switches_add_their_wiring_and_their_transistors_do_not_count():
    switches = "\n".join([".subckt dac_switches vout hold vcm vss",
                          "X0 vout g vcm vdd sky130_fd_pr__pfet_01v8 w=3.76 l=0.15",
                          "C1 vout vss 2f", "C2 hold vss 1f", ".ends"])
    without = extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist())), 59, 0.8)
    with_switches = extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist()),
                                                ("dac_switches", switches)), 59, 0.8)
    assert with_switches["difference_fF"] - without["difference_fF"] == pytest.approx(1.0, abs=1e-9)


def test_the_comparator_s_resistor_is_passed_over_with_the_transistors():
    netlist = "X0 src vss vss sky130_fd_pr__res_xhigh_po_5p73 l=275.04\nC1 vout vss 2f"
    assert extracted.capacitors(netlist, devices=True) == [("vout", "vss", 2e-15)]


def test_a_transistor_outside_the_switches_is_no_capacitor():
    with pytest.raises(extracted.NetlistError, match="not a capacitor"):
        extracted.capacitors("X0 vout g vcm vdd sky130_fd_pr__pfet_01v8 w=3.76 l=0.15\nC1 vout vss 2f")


def test_an_unknown_model_fails_among_transistors():
    with pytest.raises(extracted.NetlistError, match="not a capacitor"):
        extracted.capacitors("X0 vout g vcm vdd mystery_fet w=3.76\nC1 vout vss 2f", devices=True)


def test_a_netlist_without_hold_fails():
    with pytest.raises(extracted.NetlistError, match="hold"):
        extracted.hold_balance(found(("dac_array", array_netlist())), 59, 0.8)


def test_a_garbled_capacitor_fails():
    with pytest.raises(extracted.NetlistError, match="not a number"):
        extracted.capacitors("C1 hold vss twelve")


def test_a_gain_of_one_is_used():
    figures = extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist())), 59, 1.0)
    assert figures["kick_error_uv"] == pytest.approx(figures["difference_fF"] / figures["c_vout_fF"] * 59e3)


@pytest.mark.parametrize("kick, gain", [(0, 0.8), (59, 0), (59, 1.001), (float("nan"), 0.8)])
def test_a_kick_or_gain_that_cannot_be_used_fails(kick, gain):
    with pytest.raises(extracted.NetlistError, match="cannot be used"):
        extracted.hold_balance(found(("dac_array", array_netlist()), ("hold_array", hold_netlist())), kick, gain)


def test_the_command_reads_each_netlist_by_its_file_name(tmp_path, capsys):
    (tmp_path / "dac_array.spice").write_text(array_netlist())
    (tmp_path / "hold_array.spice").write_text(hold_netlist())
    status = command_line.main(["hold", str(tmp_path / "dac_array.spice"), str(tmp_path / "hold_array.spice"),
                                "--kick-mv", "59", "--gain", "0.8"])
    assert status == 0
    assert "difference_fF = " in capsys.readouterr().out


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    status = command_line.main(["hold", str(tmp_path / "dac_array.spice"), "--kick-mv", "59", "--gain", "0.8"])
    assert status == 1 and "hold:" in capsys.readouterr().err
