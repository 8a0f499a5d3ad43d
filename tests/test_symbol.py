import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fogsize import symbol, views

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "adc_core_symbol.sch"
COMMITTED = ROOT / "views" / "adc_core.sym"
PORTS = symbol.read_ports(ROOT / "cells" / "adc_core.spice")


def xschem_path():
    found = shutil.which("xschem")
    if found is None:
        pytest.fail("xschem is not on the PATH, so the symbol cannot be netlisted (.ci/run installs it with apt)",
                    pytrace=False)
    return found


def netlist(folder, text):
    """xschem's SPICE netlist of the test schematic, with text as adc_core.sym beside it."""
    shutil.copy(CASE, folder / CASE.name)
    (folder / "adc_core.sym").write_text(text)
    output = folder / "netlist"
    output.mkdir()

    # no rc file, no display; xschem 3.4.4 takes its folder from PWD, not from the process
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["PWD"] = str(folder)
    command = [xschem_path(), "-n", "-s", "-q", "-x", "-r", "-i", "-o", str(output), "-N", "top.spice",
               str(folder / CASE.name)]
    run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"xschem exited with {run.returncode}:\n{run.stdout}{run.stderr}"
    return (output / "top.spice").read_text()


def problems(text):
    """What is wrong with a netlist of the test schematic: x1's nets against the .subckt order, or an empty body."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.split() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    found = []

    instances = [words for words in lines if words[0].lower() == "x1"]
    if len(instances) != 1:
        found.append(f"{len(instances)} instance lines of x1")
    elif instances[0][1:] != PORTS + ["adc_core"]:
        found.append(f"x1 lists {' '.join(instances[0][1:])}, the .subckt line {' '.join(PORTS)}")

    for index, words in enumerate(lines):
        if words[0].lower() == ".subckt" and words[1:2] == ["adc_core"]:
            body = []
            for following in lines[index + 1:]:
                if following[0].lower() == ".ends":
                    break
                body.append(following)
            if not body:
                found.append("an empty .subckt adc_core body")
    return found


def swapped(text, first, second):
    lines = text.splitlines(keepends=True)
    rows = [next(index for index, line in enumerate(lines) if line.startswith("B 5 ") and f"{{name={name} " in line)
            for name in (first, second)]
    lines[rows[0]], lines[rows[1]] = lines[rows[1]], lines[rows[0]]
    return "".join(lines)


# XSCHEM
def test_xschem_lists_the_nets_in_subckt_order_and_writes_no_body(tmp_path):
    assert problems(netlist(tmp_path, COMMITTED.read_text())) == []


def test_two_swapped_pins_fail(tmp_path):
    found = problems(netlist(tmp_path, swapped(COMMITTED.read_text(), "vin", "vrefp")))
    assert len(found) == 1 and found[0].startswith("x1 lists vdd vss vrefp vin ")


def test_a_subcircuit_symbol_without_a_schematic_fails(tmp_path):
    text = COMMITTED.read_text().replace("type=primitive", "type=subcircuit")
    assert problems(netlist(tmp_path, text)) == ["an empty .subckt adc_core body"]


def test_a_missing_xschem_fails_with_a_message(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="xschem is not on the PATH"):
        xschem_path()


# GENERATOR
def test_the_pins_follow_the_subckt_line():
    shuffled = ["bit0", "decision", "vss", "compare", "vin", "bit9", "vdd", "sample"]
    text = symbol.render(symbol.ports(f"* cell\n.subckt adc_core {' '.join(shuffled)}\n.ends\n"))
    assert symbol.pin_order(text) == shuffled
    assert symbol.pin_order(COMMITTED.read_text()) == PORTS


def test_continuation_lines_are_joined():
    text = ".subckt adc_core vdd vss vin\n+ compare decision\nr1 vin vss 1k\n.ends\n"
    assert symbol.ports(text) == ["vdd", "vss", "vin", "compare", "decision"]


def test_each_pin_is_placed_on_its_side_with_its_name_beside_it():
    text = COMMITTED.read_text()
    pins, (top, bottom) = symbol.placement(PORTS)
    assert pins["vdd"][1] < top and pins["vss"][1] > bottom
    assert pins["decision"][0] > 0 and pins["decision"][3] == "out"
    assert all(pins[name][0] < 0 and pins[name][3] == "in" for name in PORTS if name not in ("vdd", "vss", "decision"))
    for name, (x, y, side, _) in pins.items():
        label = re.search(rf"^T \{{{name}\}} (\S+) (\S+) ", text, flags=re.MULTILINE)
        assert label, name
        if side in ("left", "right"):
            assert abs(float(label.group(2)) - y) < symbol.PITCH / 2, name


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit here\n", "no .subckt line of adc_core"),
    (".subckt dac_array vout vx\n.ends\n", "no .subckt line of adc_core"),
    (".subckt adc_core\n.ends\n", "has no ports"),
    (".subckt adc_core vdd vss decision w=1\n.ends\n", "not a port name: w=1"),
    (".subckt adc_core vdd vss vin vin decision\n.ends\n", "ports named twice: vin"),
    (".subckt adc_core vss vin decision\n.ends\n", "lacks vdd"),
    (".subckt adc_core vdd vss decision\n.ends\n.subckt adc_core vdd vss decision\n.ends\n", "2 .subckt lines"),
])
def test_a_garbled_subckt_line_fails(text, message):
    with pytest.raises(symbol.SubcircuitError, match=re.escape(message)):
        symbol.ports(text)


def test_a_missing_or_garbled_netlist_fails_the_command(tmp_path, capsys):
    (tmp_path / "garbled.spice").write_text(".subckt adc_core vdd vss vdd decision\n.ends\n")
    for name in ("garbled.spice", "none.spice"):
        assert views.main(["symbol", "--netlist", str(tmp_path / name), "--write", str(tmp_path / "out.sym")]) == 1
        assert name in capsys.readouterr().err
    assert not (tmp_path / "out.sym").exists()
