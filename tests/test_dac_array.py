from collections import Counter, defaultdict

import pytest

from fogsize import sizes
from fogsize.layout import dac_array


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture(scope="module")
def layout(design):
    return dac_array.build(design)


def drawn_units(layout):
    """Net of each drawn unit with its centre, read back from the placed instances."""
    units = dac_array.placement()
    drawn = defaultdict(list)
    for kind, name, x, y, _ in layout["drawing"].instances:
        if name.startswith("u_"):
            row, column = map(int, name.split("_")[1:])
            drawn[dac_array.net_name(*units[(row, column)])].append((x, y))
    return drawn


def test_unit_counts_per_group_and_side(design):
    instances = dac_array.netlist_instances(design)
    counts = Counter(bottom for _, top, bottom, kind in instances if kind == "unit" and top != "vss")
    sides = Counter(top for _, top, bottom, kind in instances if kind == "unit" and top != "vss")
    assert sides == {"vout": 32, "vx": 32}
    for side, offset in (("msb", 5), ("lsb", 0)):
        for bit, units in enumerate((1, 2, 4, 8, 16)):
            assert counts[f"bottom{bit + offset}"] == units
        assert counts[f"term_{side}"] == 1
    assert sum(1 for _, top, _, _ in instances if top == "vss") == 35


def test_msb_termination_is_its_own_net(design):
    instances = dac_array.netlist_instances(design)
    assert [top for _, top, bottom, _ in instances if bottom == "term_msb"] == ["vout"]


def test_group_centroids_on_array_centre(layout):
    drawn = drawn_units(layout)
    xs = [x for points in drawn.values() for x, _ in points]
    ys = [y for points in drawn.values() for _, y in points]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for net, points in drawn.items():
        if len(points) < 2:
            continue
        assert sum(x for x, _ in points) / len(points) == pytest.approx(centre[0], abs=1e-9), net
        assert sum(y for _, y in points) / len(points) == pytest.approx(centre[1], abs=1e-9), net


def test_single_units_pair_about_the_centre(layout):
    drawn = drawn_units(layout)
    pitch_x, pitch_y = (p // dac_array.GRID for p in layout["pitch"])
    xs = [x for points in drawn.values() for x, _ in points]
    ys = [y for points in drawn.values() for _, y in points]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for single, term in (("bottom5", "term_msb"), ("bottom0", "term_lsb")):
        (x0, y0), (x1, y1) = drawn[single][0], drawn[term][0]
        assert ((x0 + x1) / 2, (y0 + y1) / 2) == pytest.approx(centre)
    x, y = drawn["bottom0"][0]
    assert abs(x - centre[0]) == pitch_x / 2 and abs(y - centre[1]) == pitch_y / 2


def test_bridge_effective_area(design):
    unit, bridge = design["dac"]["unit"], design["dac"]["bridge"]
    assert sizes.effective_area(unit["w"], unit["l"]) >= 15
    ratio = sizes.effective_area(bridge["w"], bridge["l"]) / sizes.effective_area(unit["w"], unit["l"])
    # C_S = (32 C_U + C_PX) / 31, with C_PX the parasitic on vx that the bridge absorbs
    parasitic = bridge["vx_parasitic_fF"] / (sizes.effective_area(unit["w"], unit["l"]) * sizes.MIM_FF_PER_UM2)
    assert 0 <= parasitic < 1
    assert ratio == pytest.approx((32 + parasitic) / 31, rel=1e-3)


def test_bridge_ratio_check_catches_a_square_bridge(design):
    unit = design["dac"]["unit"]
    ratio = sizes.effective_area(unit["w"] + 0.07, unit["l"] + 0.07) / sizes.effective_area(unit["w"], unit["l"])
    assert ratio != pytest.approx(32 / 31, rel=1e-3)


def test_drawn_sizes_on_the_generator_grid(design):
    for part in ("unit", "bridge"):
        for key in ("w", "l"):
            value = design["dac"][part][key]
            assert round(value * 100) == pytest.approx(value * 100, abs=1e-9), (part, key)


def test_every_port_labelled(layout):
    labelled = {text for text, *_ in layout["drawing"].labels}
    assert labelled == set(dac_array.PORTS)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        sizes.load(tmp_path / "sizes.toml")


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[dac.unit\nw = 4\n")
    with pytest.raises(sizes.SizesError, match="not TOML"):
        sizes.load(path)


def test_sizes_without_bridge_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[dac.unit]\nw = 4.0\nl = 4.0\n")
    with pytest.raises(sizes.SizesError, match=r"\[dac.bridge\]"):
        sizes.load(path)
