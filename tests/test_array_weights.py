import tomllib
from pathlib import Path

import numpy as np
import pytest

from fogsize.benches import array_weights
from fogsize.benches.common import BenchError

CASE = Path("tests/cases/array_weights/binary.spice")
BINARY = 2.0 ** np.arange(10)


def row_max():
    rows = [row for row in tomllib.loads(Path("signoff/adc_core.toml").read_text())["spec"] if row["name"] == "msb_carry_error"]
    assert len(rows) == 1
    return rows[0]["max"]


def heavy(bit, lsb):
    weights = BINARY.copy()
    weights[bit] += lsb
    return weights


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_binary_case_by_hand():
    bit_weights, found = array_weights.measure(CASE.read_text())
    assert bit_weights / bit_weights[0] == pytest.approx(BINARY, rel=1e-8)
    assert found["scale"] == pytest.approx(1.0, abs=1e-8)
    assert array_weights.msb_carry_error(found)[0] < 1e-6


def test_trim_makes_the_first_carry_exact_and_leaves_the_msb_side():
    # an LSB side 2 % heavy: each of its 31 LSB is 0.02 too much at 31/32
    weights = np.concatenate([BINARY[:5] * 1.02, BINARY[5:]])
    found = array_weights.carries(weights)
    assert found["untrimmed"][31] == pytest.approx(-0.62, abs=0.01)
    assert found["trimmed"][31] == pytest.approx(0.0, abs=1e-9)
    assert found["scale"] == pytest.approx(1 / 1.02, rel=1e-3)
    assert array_weights.msb_carry_error(found)[0] < 1e-3


@pytest.mark.parametrize("lsb, fails", [(0.102, True), (0.098, False)])
def test_just_past_and_just_inside_the_row(lsb, fails):
    # bit 8 heavy by lsb widens code 255 and narrows code 511 by about as much
    error, code = array_weights.msb_carry_error(array_weights.carries(heavy(8, lsb)))
    assert code in (255, 511)
    assert error == pytest.approx(lsb, abs=0.002)
    assert (error > row_max()) is fails


def test_worst_is_found_in_either_order():
    first = {"trimmed": {63: 0.05, 127: 0.0, 255: 0.01, 511: -0.08}}
    second = {"trimmed": {63: -0.08, 127: 0.0, 255: 0.01, 511: 0.05}}
    assert array_weights.msb_carry_error(first) == (pytest.approx(0.08), 511)
    assert array_weights.msb_carry_error(second) == (pytest.approx(0.08), 63)


def test_the_command_prints_the_figure(capsys):
    assert array_weights.main(["--netlist", str(CASE), "--cap", "nom"]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["msb_carry_error_lsb"]) < 1e-4
    assert float(printed["carry_31_untrimmed_lsb"]) == pytest.approx(0.0, abs=1e-6)


def test_the_corner_sets_the_mim_edge(capsys, monkeypatch, tmp_path):
    # an array of MIM units, whose edge loss differs by corner: bits 0 and 5
    # hold one unit, the other groups their binary count
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("C")]
    body = []
    for k in range(5):
        body.append(f"X{k} vx bottom{k} sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m={2 ** k}")
        body.append(f"X{k + 5} vout bottom{k + 5} sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m={2 ** k}")
    body.append("X10 vx vout sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1")
    path = tmp_path / "mim.spice"
    path.write_text("\n".join([*lines[:-1], *body, lines[-1]]) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    printed = {}
    for corner in ("ss_cold", "ff_hot"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert array_weights.main([]) == 0
        printed[corner] = figures(capsys.readouterr().out)
    assert array_weights.main(["--cap", "high"]) == 0
    assert figures(capsys.readouterr().out) == printed["ss_cold"]
    # C_S over the unit differs with the edge loss, so the 31/32 carry moves
    assert printed["ss_cold"]["carry_31_untrimmed_lsb"] != printed["ff_hot"]["carry_31_untrimmed_lsb"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("C8 vout bottom7 4f\n", ""), "bottom7"),
    (lambda text: text.replace("C9 vout bottom8 8f", "C9 vout bottom8 8x"), "scale"),
    (lambda text: text.replace("C9 vout bottom8 8f", "C9 vout bottom8"), "without a value"),
    (lambda text: text.replace(".ends", ""), "no subcircuit"),
    (lambda text: "", "no subcircuit"),
])
def test_broken_netlists_fail(edit, message, tmp_path, capsys):
    path = tmp_path / "broken.spice"
    path.write_text(edit(CASE.read_text()))
    assert array_weights.main(["--netlist", str(path), "--cap", "nom"]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_netlist_or_corner_fails(tmp_path, capsys, monkeypatch):
    assert array_weights.main(["--netlist", str(tmp_path / "none.spice"), "--cap", "nom"]) == 1
    assert "no such file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert array_weights.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert array_weights.main([]) == 1
    assert "nokit" in capsys.readouterr().err


def test_weights_that_are_not_ten_positive_numbers_fail():
    with pytest.raises(BenchError):
        array_weights.trim_lsb_side(BINARY[:9])
    with pytest.raises(BenchError):
        array_weights.trim_lsb_side(np.concatenate([[-1.0], BINARY[1:]]))
