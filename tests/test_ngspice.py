import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fogsize import ngspice
from fogsize.ngspice import SimulationError


def small_deck(control, netlist="v1 a 0 1\nr1 a 0 1k\n"):
    return f"* small deck\n{netlist}.control\nset num_threads=1\nset numdgt=10\n{control}\n.endc\n.end\n"


# PARSING

def test_printed_and_echoed_values_are_parsed(tmp_path):
    deck = small_deck("op\nlet alpha = 1.5\nprint alpha\necho beta = -2e-3")
    values = ngspice.run(deck, tmp_path, expect=("alpha", "beta"))
    assert values["alpha"] == 1.5
    assert values["beta"] == -2e-3
    assert (tmp_path / "run.sp").read_text() == deck
    assert "alpha = 1.5" in (tmp_path / "run.log").read_text()


def test_a_circuit_value_is_read_back(tmp_path):
    values = ngspice.run(small_deck("op\nlet current = -i(v1)\nprint current"), tmp_path, expect=("current",))
    assert values["current"] == pytest.approx(1e-3, rel=1e-9)


# FAILURES

def test_a_missing_expected_name_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing gamma") as caught:
        ngspice.run(small_deck("op\necho alpha = 1"), tmp_path, expect=("alpha", "gamma"))
    assert str(tmp_path) in str(caught.value)


def test_a_syntax_error_fails_quoting_it(tmp_path):
    with pytest.raises(SimulationError, match="syntax error") as caught:
        ngspice.run(small_deck("op\nlet x = (1 +\necho alpha = 1"), tmp_path, expect=("alpha",))
    assert str(tmp_path) in str(caught.value)


def test_an_unknown_model_fails(tmp_path):
    with pytest.raises(SimulationError, match="could not find a valid modelname"):
        ngspice.run(small_deck("op\necho alpha = 1", "v1 a 0 1\nq1 a b\n"), tmp_path, expect=("alpha",))


def test_a_failed_measurement_fails(tmp_path):
    deck = small_deck("dc v1 0 1 0.1\nmeas dc crossing when i(v1)=-5e-3\necho alpha = 1")
    with pytest.raises(SimulationError, match="crossing"):
        ngspice.run(deck, tmp_path, expect=("alpha",))


@pytest.mark.parametrize("garbled", ["nan", "-nan", "inf", "-inf", "1.2.3"])
def test_a_garbled_number_fails(tmp_path, garbled):
    with pytest.raises(SimulationError, match="alpha"):
        ngspice.run(small_deck(f"op\necho alpha = {garbled}"), tmp_path)


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(SimulationError, match="nosuch"):
        ngspice.run(small_deck("op\nprint nosuch\necho alpha = 1"), tmp_path, expect=("alpha",))


# RUN FOLDERS

def test_parallel_runs_keep_to_their_own_folders(tmp_path):
    folders = {value: tmp_path / f"run{value}" for value in range(4)}

    def one(value):
        return ngspice.run(small_deck(f"op\necho alpha = {value}"), folders[value], expect=("alpha",), name="bench")

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(folders, pool.map(one, folders)))

    for value, folder in folders.items():
        assert results[value] == {"alpha": value}
        assert sorted(path.name for path in folder.iterdir()) == ["bench.log", "bench.sp"]
        assert re.findall(r"alpha = (\S+)", (folder / "bench.log").read_text()) == [str(value)]


# CORNER LIBRARY

def test_an_unknown_process_fails_naming_it():
    with pytest.raises(ValueError, match="nokit"):
        ngspice.library("nokit")


def test_an_unknown_resistor_corner_fails_naming_it():
    with pytest.raises(ValueError, match="medium"):
        ngspice.library("tt", res="medium")


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        ngspice.library("tt")


def test_a_corner_mixes_process_and_passives(monkeypatch, tmp_path):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    includes = re.findall(r'^\.include "(.*)"$', ngspice.library("ss", res="high", cap="high"), re.MULTILINE)
    assert [Path(path).parent for path in includes] == [continuous] * len(includes)
    assert [Path(path).name for path in includes][:3] == [
        "parameters_fet_ss.spice",
        "parameters_res_high.spice",
        "parameters_cap_high.spice",
    ]


def kit_section(name):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice").read_text()
    return re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.MULTILINE | re.DOTALL).group(1)


def test_the_library_follows_the_kits_section():
    section = kit_section("tt")
    ours = ngspice.library("tt")
    assert re.findall(r"^\.param .*$", ours, re.MULTILINE) == re.findall(r"^\.param .*$", section, re.MULTILINE)
    kit_includes = re.findall(r"^\.include (continuous/\S+)$", section, re.MULTILINE)
    our_includes = [path.split("combined/")[1] for path in re.findall(r'^\.include "(.*)"$', ours, re.MULTILINE)]
    assert our_includes == kit_includes


def section_includes(library_file, name):
    """The files that one .lib section of a kit library includes, resolved from the library's folder."""
    found = re.search(rf"^\.lib {name}[ \t]*\n(.*?)^\.endl {name}\b", library_file.read_text(), re.MULTILINE | re.DOTALL)
    assert found, f"{library_file}: no .lib {name} section"
    includes = []
    for line in found.group(1).splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include":
            includes.append((library_file.parent / words[1].strip().strip("\"'")).resolve())
    return includes


def test_the_tt_files_are_the_continuous_files_of_the_kits_tt_section():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    # Not libs.tech/ngspice/sky130.lib.spice, whose sections load the older binned models.
    combined = (Path(root) / "sky130A" / "libs.tech" / "combined").resolve()
    library_file = combined / "sky130.lib.spice"
    assert library_file.is_file(), f"{library_file}: no such file"
    includes = section_includes(library_file, "tt")

    ours = [path.resolve() for path in ngspice.library_files("tt")]
    assert ours == [path for path in includes if path.parent == combined / "continuous"]
    assert all(path.is_file() for path in ours)

    # the rest are the legacy discrete models (RF, vpp caps, SONOS, SRAM), none of which the cells use
    left_out = {path.relative_to(combined).parts[0] for path in includes if path not in ours}
    assert left_out == {"corners", "rescap"}


def test_the_library_simulates_like_the_kits_section(tmp_path):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    devices = (
        "vdd d 0 0.9\nvg g 0 1.2\nxn d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
        "ir 0 r 10e-6\nxr r 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=5\n"
        "vc c 0 0 ac 1\nxc c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
    )
    control = "op\nlet id = -i(vdd)\nlet vr = v(r)\nprint id vr\nac lin 1 1e6 1e6\nlet ic = mag(i(vc))\nprint ic"
    names = ("id", "vr", "ic")
    ours = ngspice.run(small_deck(control, ngspice.library("tt") + devices), tmp_path / "ours", expect=names)
    kits = ngspice.run(small_deck(control, f'.lib "{combined}/sky130.lib.spice" tt\n' + devices), tmp_path / "kits", expect=names)
    for name in names:
        assert ours[name] == pytest.approx(kits[name], rel=1e-9)


def test_values_survive_the_kits_warnings_on_stderr(tmp_path):
    # The kit's model checks print to stderr while the printed values wait in
    # stdout's buffer; read from one pipe, a warning once split a value's line.
    lines = [f"xp{k} d{k} 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15" for k in range(40)]
    netlist = ngspice.library("ff") + "vdd vdd 0 1.98\n" + "".join(f"vd{k} d{k} 0 0\n" for k in range(40)) + "\n".join(lines) + "\n"
    control = "op\n" + "".join(f"let value_{k} = {k} + 0.123456789\nprint value_{k}\n" for k in range(300)) + "dc vd0 0 1 0.5"
    values = ngspice.run(small_deck(control, netlist), tmp_path, expect=[f"value_{k}" for k in range(300)])
    assert all(values[f"value_{k}"] == pytest.approx(k + 0.123456789) for k in range(300))
    assert "Warning" in (tmp_path / "run.log").read_text()
