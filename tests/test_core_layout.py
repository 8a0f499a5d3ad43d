import pytest

from fogsize import cells, sizes
from fogsize.layout import adc_core, dac_array, dac_switches, rows


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture(scope="module")
def core(design):
    return adc_core.build(design)


@pytest.fixture(scope="module")
def strip(design):
    return dac_switches.build(design)


def mirrored(box, axis):
    x0, y0, x1, y1 = box
    return (2 * axis - x1, y0, 2 * axis - x0, y1)


def test_every_port_and_probe_is_labelled_once(core):
    labelled = [(text, port) for text, port, *_ in core["drawing"].labels]
    ports = sorted((text, port) for text, port in labelled if port)
    assert ports == sorted((net, k + 1) for k, net in enumerate(cells.PORTS["adc_core"]))
    probes = [text for text, port in labelled if not port]
    assert sorted(probes) == ["hold", "vout", "vx"]


def test_vout_and_hold_rise_as_a_mirrored_pair(core, strip):
    axis = core["axis"]
    assert axis == (strip.exits["vout"][0] + strip.exits["hold"][0]) / 2
    vout, hold = core["routes"]["vout"], core["routes"]["hold"]
    assert [mirrored(box, axis) for box in vout[:3]] == hold[:3]
    # each branch to its own array is as long as the other
    assert vout[3][2] - vout[3][0] == hold[3][2] - hold[3][0]


def test_the_comparator_is_centred_on_the_pair(core):
    assert core["places"]["xcomparator"][0] == core["axis"]


def test_vx_rises_straight_from_its_switch_to_the_joint(core, strip):
    (x0, _, x1, _), = core["routes"]["vx"]
    assert (x0 + x1) / 2 == strip.exits["vx"][0] == core["joint"]


def test_every_bottom_plate_has_a_track_of_its_own(core):
    assert sorted(core["tracks"]) == sorted(dac_array.BOTTOM_NETS)
    assert len(set(core["tracks"].values())) == len(dac_array.BOTTOM_NETS)


def test_the_cells_do_not_overlap(core, design):
    places = core["places"]
    array_x, array_y = places["xarray"]
    hold_x, _ = places["xhold"]
    assert array_x + 20630 < hold_x - 20630
    assert min(places["xarray"][1], places["xhold"][1]) > places["xswitches"][1]
    assert places["xcomparator"][1] > array_y


@pytest.mark.parametrize("old, new, message", [
    ("xhold hold vss", "xhold vout vss", "xhold"),
    ("xhold hold vss hold_array\n", "", "hold_array"),
])
def test_a_core_netlist_the_layout_cannot_draw_fails(design, monkeypatch, old, new, message):
    rendered = cells.render_all(design)
    rendered = dict(rendered, adc_core=rendered["adc_core"].replace(old, new))
    monkeypatch.setattr(cells, "render_all", lambda _: rendered)
    with pytest.raises(rows.LayoutError, match=message):
        adc_core.build(design)


def test_a_label_drawn_twice_fails():
    labels = [("vx", 1, "metal4", 0, 0, 10, 10), ("vx", 1, "metal4", 20, 0, 30, 10)]
    with pytest.raises(rows.LayoutError, match="2 times"):
        adc_core.label_centre(labels, "vx")


def test_a_joint_that_is_not_drawn_fails():
    with pytest.raises(rows.LayoutError, match="no metal4 box"):
        adc_core.tall_box([("metal3", 0, 0, 10, 100)], "metal4", 25)


def test_the_core_still_builds_when_the_array_has_no_ring(design, monkeypatch):
    # no_guard_ring takes the array's ring away, and signoff builds every layout under it
    build = dac_array.build

    def without_ring(design):
        layout = build(design)
        layout["drawing"].boxes[:] = [box for box in layout["drawing"].boxes
                                      if box[0] not in ("psubdiff", "psubdiffcont", "locali", "viali")]
        return layout

    monkeypatch.setattr(dac_array, "build", without_ring)
    assert adc_core.build(design)["places"]["xarray"][0] > 0


def test_a_vss_shield_lies_under_each_riser_over_every_track(core, strip):
    # in nm: the MSB side's tracks pass under vx, vout and hold on metal2
    tracks = core["tracks"].values()
    shields = core["shields"]
    for net in ("vx", "vout", "hold"):
        x = strip.exits[net][0]
        under = [box for box in shields if box[0] <= x - adc_core.M5 / 2 - adc_core.SHIELD_MARGIN
                 and x + adc_core.M5 / 2 + adc_core.SHIELD_MARGIN <= box[2]]
        assert len(under) == 1, net
        assert under[0][1] < min(tracks) - 1000 and max(tracks) + 1000 < under[0][3]
    vdd = (core["axis"] - 500, core["axis"] + 500)
    for x0, _, x1, _ in shields:
        assert x1 + 300 <= vdd[0] or vdd[1] + 300 <= x0
