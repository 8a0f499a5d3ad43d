import tomllib
from pathlib import Path

import pytest

from fogsize import sizes
from fogsize.benches import hold_balance

CASE = Path("tests/cases/trim/core.spice")
MIM = sizes.MIM_FF_PER_UM2


def row_max():
    rows = [row for row in tomllib.loads(Path("signoff/adc_core.toml").read_text())["spec"]
            if row["name"] == "hold_balance"]
    assert len(rows) == 1
    return rows[0]["max"]


def figures(text):
    return {key: float(value) for key, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def with_hold_wiring(femtofarads):
    return CASE.read_text().replace("Cw3 hold vss 1f", f"Cw3 hold vss {femtofarads!r}f")


def test_the_hand_case():
    # vout: 32 units, 5 fF and C_S with its 2 fF of wiring in series with vx's 32 units and 50 fF
    unit = MIM * sizes.effective_area(4, 4)
    bridge = MIM * sizes.effective_area(4.1, 4.1) + 2
    vout = 32 * unit + 5 + bridge * (32 * unit + 50) / (bridge + 32 * unit + 50)
    hold = 32 * unit + MIM * sizes.effective_area(5, 4) + 1
    found = hold_balance.measure(CASE.read_text())
    assert found["c_vout_ff"] == pytest.approx(vout, rel=1e-9)
    assert found["c_hold_ff"] == pytest.approx(hold, rel=1e-9)
    assert found["difference_ff"] == pytest.approx(vout - hold, rel=1e-9)


@pytest.mark.parametrize("past, fails", [(0.001, True), (-0.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_and_just_inside_the_row_on_either_side(past, fails, sign):
    # hold's wiring set so that hold lies the row's bound plus past away from vout, above or below it
    found = hold_balance.measure(CASE.read_text())
    wiring = 1 + found["difference_ff"] - sign * (row_max() + past)
    printed = figures(hold_balance.report(hold_balance.measure(with_hold_wiring(wiring))))
    assert printed["difference_ff"] == pytest.approx(sign * (row_max() + past), abs=1e-4)
    assert (printed["hold_difference_ff"] > row_max()) is fails


def test_the_corner_sets_the_mim_edge(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    printed = {}
    for corner in ("ss_cold", "ff_hot"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert hold_balance.main([]) == 0
        printed[corner] = figures(capsys.readouterr().out)
    assert hold_balance.main(["--cap", "low"]) == 0
    assert figures(capsys.readouterr().out) == printed["ff_hot"]
    assert printed["ss_cold"]["c_vout_ff"] > printed["ff_hot"]["c_vout_ff"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X13 hold vss", "X13 vss vss").replace("X14 hold", "X14 vss").replace("Cw3 hold", "Cw3 vss"),
     "net hold"),
    (lambda text: text.replace("Cw2 vout vss 5f", "Cw2 vout vss 5q"), "scale"),
    (lambda text: text.replace("Cw2 vout vss 5f", "Rw2 vout vss 5"), "not a capacitor"),
    (lambda text: text.replace(".subckt adc_core", ".subckt other"), "no subcircuit adc_core"),
])
def test_broken_netlists_fail(edit, message, tmp_path, capsys):
    path = tmp_path / "broken.spice"
    path.write_text(edit(CASE.read_text()))
    assert hold_balance.main(["--netlist", str(path), "--cap", "nom"]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_netlist_or_corner_fails(tmp_path, capsys, monkeypatch):
    assert hold_balance.main(["--netlist", str(tmp_path / "none.spice"), "--cap", "nom"]) == 1
    assert "no such file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert hold_balance.main([]) == 1
    assert "nokit" in capsys.readouterr().err
