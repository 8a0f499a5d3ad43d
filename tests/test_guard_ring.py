import klayout.db as db
import pytest

from fogsize.checks.guard_ring import LAYERS, check, main
from tests.layouts import write_array


def failures(tmp_path, *defects, **options):
    return check(write_array(tmp_path / "array.gds", *defects, **options))


def named(messages, start):
    return [message for message in messages if message.startswith(start)]


# clean array

def test_clean_array_passes(tmp_path, capsys):
    path = write_array(tmp_path / "array.gds")

    assert check(path) == []
    assert main([path]) == 0
    assert capsys.readouterr().out == (
        "guard ring: PASS dac_array: ring encloses 6 MIM devices, width 0.60 um, on vss\n")


# ring

def test_opened_ring_fails(tmp_path):
    messages = failures(tmp_path, ("open", "bottom", 0.35))

    assert named(messages, "tap ring is open: gap of 0.35 um near (")


@pytest.mark.parametrize("layer, gap", [("licon1", "0.51"), ("mcon", "0.55")])
def test_missing_contact_fails(tmp_path, layer, gap):
    assert failures(tmp_path, ("drop", layer, "bottom")) == [
        f"{layer} gap of {gap} um near (8.54, -3.70)"]


@pytest.mark.parametrize("layer, offset, gap", [("licon1", 0.18, "0.35"), ("mcon", 0.20, "0.39")])
def test_space_just_past_pitch_fails(tmp_path, layer, offset, gap):
    messages = failures(tmp_path, ("shift", layer, "bottom", offset))

    assert named(messages, f"{layer} gap of {gap} um near (")


@pytest.mark.parametrize("layer, offset", [("licon1", 0.17), ("mcon", 0.17)])
def test_space_of_one_pitch_passes(tmp_path, layer, offset):
    assert failures(tmp_path, ("shift", layer, "bottom", offset)) == []


@pytest.mark.parametrize("width, passes", [(0.28, False), (0.29, True), (0.30, True)])
def test_ring_width_limit(tmp_path, width, passes):
    messages = failures(tmp_path, width=width)

    assert (messages == []) == passes
    assert bool(named(messages, "ring width 0.28 um, under 0.29 um")) != passes


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_missing_cover_over_one_side_fails(tmp_path, layer):
    assert failures(tmp_path, ("strip", layer, "left")) == [
        f"{layer} missing or under 0.29 um wide over the ring near (-3.70, 5.48)"]


def test_ring_without_psdm_fails(tmp_path):
    assert named(failures(tmp_path, ("omit", "psdm")), "ring tap not under psdm")


# net

def test_ring_labelled_vdd_fails(tmp_path):
    assert failures(tmp_path, ("label", "vdd")) == [
        "ring net is labelled vdd, not vss, at (8.54, 14.66)"]


def test_unlabelled_ring_fails(tmp_path):
    assert named(failures(tmp_path, ("label", None)), "no vss label on the ring's net")


# devices

def test_capacitor_outside_ring_fails(tmp_path):
    assert failures(tmp_path, ("outside",)) == [
        "MIM capm at (24.78, 2.00) is outside the guard ring"]


@pytest.mark.parametrize("layer, message", [
    ("capm", "no MIM device (capm 89/44) in cell dac_array"),
    ("tap", "no tap (65/44) in cell dac_array"),
])
def test_missing_layer_fails(tmp_path, layer, message):
    assert failures(tmp_path, ("omit", layer)) == [message]


# inputs that cannot be checked

def unreadable(tmp_path):
    absent = str(tmp_path / "absent.gds")
    clean = write_array(tmp_path / "array.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    return [
        (absent, "dac_array", f"cannot read {absent}: no such file"),
        (clean, "nocell", f"cell nocell not found in {clean}"),
        (str(garbled), "dac_array", f"cannot read {garbled}: not a GDS file"),
    ]


def test_unreadable_inputs_fail_through_check(tmp_path):
    for path, cell, message in unreadable(tmp_path):
        assert check(path, cell=cell) == [message]


def test_unreadable_inputs_fail_through_main(tmp_path, capsys):
    for path, cell, message in unreadable(tmp_path):
        assert main([path, "--cell", cell]) == 1
        output = capsys.readouterr()
        assert output.out == f"guard ring: FAIL: {message}\n"
        assert output.err == ""


# several faults

def test_two_faults_print_both_in_any_order(tmp_path, capsys):
    narrow = ("narrow", "right", 0.28)
    contact = ("drop", "licon1", "bottom")
    first = write_array(tmp_path / "first.gds", narrow, contact)
    second = write_array(tmp_path / "second.gds", contact, narrow)

    assert main([first]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "guard ring: FAIL: ring width 0.28 um, under 0.29 um, near (20.78, 5.48)" in lines
    assert "guard ring: FAIL: licon1 gap of 0.51 um near (8.54, -3.70)" in lines
    assert set(check(first)) == set(check(second))


def test_ring_shorted_to_another_labelled_net_fails(tmp_path):
    path = write_array(tmp_path / "array.gds")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("dac_array")
    ring = db.Region(cell.begin_shapes_rec(layout.find_layer(68, 20))).merged()
    corner = ring.bbox().p1
    cell.shapes(layout.layer(68, 5)).insert(db.Text("vdd", db.Trans(corner.x + 100, corner.y + 100)))
    layout.write(path)
    assert named(check(path), "ring net vss is shorted to vdd")


def plate_on_ring(path, cuts):
    """The first unit's bottom plate tied to the ring and its top plate labelled cap, with via3 cuts at cuts."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("dac_array")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    ring_x = -3700
    cell.shapes(layer["met3"]).insert(db.Box(ring_x - 300, 1000, 100, 1600))
    cell.shapes(layer["met2"]).insert(db.Box(ring_x - 300, 1000, ring_x + 300, 1600))
    cell.shapes(layer["via2"]).insert(db.Box(ring_x - 100, 1200, ring_x + 100, 1400))
    cell.shapes(layer["via"]).insert(db.Box(ring_x - 75, 1225, ring_x + 75, 1375))
    cell.shapes(layer["met4"]).insert(db.Box(0, 0, 4200, 4000))
    for x in cuts:
        cell.shapes(layer["via3"]).insert(db.Box(x, 2000, x + 200, 2200))
    cell.shapes(layout.layer(71, 5)).insert(db.Text("cap", db.Trans(2000, 3000)))
    layout.write(path)
    return path


def test_top_plate_contact_on_capm_does_not_join_the_bottom_plate(tmp_path):
    path = plate_on_ring(write_array(tmp_path / "array.gds"), cuts=[1000])
    assert check(path) == []


def test_via3_beside_capm_joins_the_top_plate_to_the_ring(tmp_path):
    path = plate_on_ring(write_array(tmp_path / "array.gds"), cuts=[1000, 4000])
    assert named(check(path), "ring net vss is shorted to cap")
