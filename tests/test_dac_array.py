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
    # C_S = (32 C_U + C_PX) / 31, with C_PX the parasitic on vx that the
    # bridge absorbs, C_U with the wiring beside each unit and C_S's MIM
    # less the wiring beside it, all in units of the unit's MIM
    unit_ff = sizes.effective_area(unit["w"], unit["l"]) * sizes.MIM_FF_PER_UM2
    parasitic = bridge["vx_parasitic_fF"] / unit_ff
    unit_wiring = bridge.get("unit_wiring_fF", 0.0) / unit_ff
    bridge_wiring = bridge.get("bridge_wiring_fF", 0.0) / unit_ff
    # the core's extraction puts about two units on vx; past three a route would have gone wrong
    assert 0 <= parasitic < 3
    assert ratio == pytest.approx((32 * (1 + unit_wiring) + parasitic) / 31 - bridge_wiring, rel=1e-3)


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


def test_guard_lines_flank_each_rows_bottom_plate_lines(layout):
    # in 5 nm grid units: every metal1 line that carries a bottom plate lies
    # between two vss guard lines of its row, and those reach the ring's
    # metal1 on both sides
    boxes = layout["drawing"].boxes
    grid = dac_array.GRID
    ring = [box for box in boxes if box[0] == "metal1" and box[4] - box[2] > 20 * (box[3] - box[1])]
    ring_x = sorted({box[1] for box in ring} | {box[3] for box in ring})
    guards = [box for box in boxes if box[0] == "metal1" and box[4] - box[2] == dac_array.GUARD_WIDTH // grid
              and box[1] == ring_x[0] and box[3] == ring_x[-1]]
    lines = [box for box in boxes if box[0] == "metal1" and box[4] - box[2] == dac_array.LINE_WIDTH // grid
             and box not in guards]
    assert len(guards) == 2 * dac_array.ROWS
    assert len(lines) == sum(len({dac_array.net_name(*group) for (row, _), group in dac_array.placement().items()
                                  if row == r}) for r in range(dac_array.ROWS))
    centres = sorted((box[2] + box[4]) / 2 for box in guards)
    for low, high in zip(centres[::2], centres[1::2]):
        assert high - low == 2 * dac_array.GUARD_OFFSET // grid
        inside = [box for box in lines if low < (box[2] + box[4]) / 2 < high]
        assert inside and all(low + dac_array.GUARD_WIDTH // grid // 2 < box[2] and
                              box[4] < high - dac_array.GUARD_WIDTH // grid // 2 for box in inside)
