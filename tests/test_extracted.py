import pytest

from fogsize import extracted, sizes
from fogsize.__main__ import main
from fogsize.layout import dac_array


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("render")
    dac_array.write(sizes.load(), folder / "dac_array.tcl", folder / "dac_array.spice")
    return (folder / "dac_array.spice").read_text()


def values(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_hand_network():
    found = extracted.capacitors("C1 vout a 1f\nC2 vout vss 1f\nC3 vx vss 2f\nC4 vx a 2f\nC5 vout vx 1f\n")
    weight = extracted.weights(found)
    # vout: 3 fF total, vx: 5 fF total; a drives 1 fF into vout and 2 fF into vx
    determinant = 3 * 5 - 1
    assert weight["a"] == pytest.approx((1 * 5 + 2 * 1) / determinant)


def test_rendered_schematic_is_binary_with_the_parasitic_that_c_s_absorbs(schematic):
    # C_S is drawn for the parasitic on vx and the wiring beside each unit and
    # beside C_S that the core's extraction showed (the sizes' bridge entry);
    # the capacitors of the netlist alone lack them
    bridge = sizes.load()["dac"]["bridge"]
    parasitic = bridge["vx_parasitic_fF"] * 1e-15
    found = extracted.capacitors(extracted.subcircuit(schematic, "dac_array"))
    unit_wiring = bridge.get("unit_wiring_fF", 0.0) * 1e-15
    wiring = [("vx", "vss", parasitic), ("vx", "vout", bridge.get("bridge_wiring_fF", 0.0) * 1e-15),
              ("term_lsb", "vx", unit_wiring), ("term_msb", "vout", unit_wiring)]
    wiring += [(f"bottom{k}", "vx" if k < 5 else "vout", 2 ** (k % 5) * unit_wiring) for k in range(10)]
    bits = extracted.bit_weights(extracted.weights([*found, *wiring]))
    assert bits / bits[0] == pytest.approx([2 ** k for k in range(10)], rel=2e-3)
    if parasitic > 0:
        bare = extracted.bit_weights(extracted.weights(found))
        assert bare / bare[0] != pytest.approx([2 ** k for k in range(10)], rel=2e-3)


def test_bridge_equal_to_unit_agrees_with_the_behavioural_hand_case(schematic):
    unit = sizes.load()["dac"]["unit"]
    lines = [f"xcs vx vout {extracted.MIM} w={unit['w']} l={unit['l']}" if line.startswith("xcs ") else line
             for line in schematic.splitlines()]
    text = "\n".join(lines)
    assert text != schematic
    result = values(extracted.report(text))
    for code in (31, 63, 127, 255, 511, 767):
        assert float(result[f"dnl_{code}"]) == pytest.approx(0.941, abs=0.002)


@pytest.mark.parametrize("text, message", [
    ("C1 a b 1f\n", "net vout"),
    ("C1 vout vx 1q\n", "scale"),
    ("C1 vout vx abc\n", "not a number"),
    ("R1 vout vx 10\n", "not a capacitor"),
    ("* nothing\n", "no capacitor"),
    ("X1 vout a sky130_fd_pr__cap_mim_m3_1 l=4\n", "without 'w'"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.weights(extracted.capacitors(text))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["weights", str(tmp_path / "none.spice")]) == 1
    assert "weights:" in capsys.readouterr().err


def test_the_bridge_trim_of_the_schematic_finds_no_parasitic(schematic):
    # the rendered array holds no capacitance on vx but C_S and the LSB side
    result = values(extracted.report(schematic))
    assert abs(float(result["vx_parasitic_units"])) < 0.02
    assert float(result["bridge_trimmed_units"]) == pytest.approx(32 / 31, rel=1e-3)


def test_the_bridge_trim_finds_an_added_parasitic(schematic):
    unit = sizes.load()["dac"]["unit"]
    side = unit["w"]
    text = schematic.replace("xcs vx vout", f"xpx vx vss {extracted.MIM} w={side} l={side}\nxcs vx vout", 1)
    result = values(extracted.report(text))
    assert float(result["vx_parasitic_units"]) == pytest.approx(1.0, abs=0.02)
    assert float(result["bridge_trimmed_units"]) == pytest.approx(33 / 31, rel=1e-3)
