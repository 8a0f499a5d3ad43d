import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fogsize import ngspice, sizes
from fogsize.benches import comparator, netlists, noise
from fogsize.benches.common import BenchError

CASE = Path(__file__).parent / "cases" / "comparator_flat.spice"
DRIVE = 1.8
VCM = 0.9
# The case's devices: xsignal's M4 and M6 drain first, xreference's source first.
SIGNAL_M4, REFERENCE_M4, SIGNAL_M6, REFERENCE_M6 = "X31", "X30", "X37", "X38"
REFERENCE_M4_LINE = "X30 xreference_source vinn xreference_drain vss sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def rendered():
    return netlists.schematic(sizes.load())


def case(tmp_path, transform=lambda text: text, name="flat.spice"):
    path = tmp_path / name
    path.write_text(transform(CASE.read_text()))
    return path


def replaced(old, new):
    def transform(text):
        assert old in text
        return text.replace(old, new)
    return transform


# SCHEMATIC

def test_the_schematic_keeps_its_hierarchical_names(tmp_path, rendered):
    path = tmp_path / "cells.spice"
    path.write_text(rendered)
    names = netlists.names(path, rendered)
    assert not names.flat
    assert names.net("xreference", "source") == "xdut.xreference.source"
    m4 = names.device("xsignal", "xm4")
    assert m4.vector("vds") == "@m.xdut.xsignal.xm4.msky130_fd_pr__nfet_01v8[vds]"
    assert m4.vds() == m4.vector("vds")
    assert names.device("xreference", "xm6").vector("id") == "@m.xdut.xreference.xm6.msky130_fd_pr__pfet_01v8[id]"
    assert names.flop_netlist(tmp_path) == path


def test_a_schematic_net_or_device_that_is_not_there_fails(tmp_path, rendered):
    path = tmp_path / "cells.spice"
    path.write_text(rendered)
    names = netlists.names(path, rendered)
    with pytest.raises(BenchError, match="no net nosuchnet"):
        names.net("xsignal", "nosuchnet")
    with pytest.raises(BenchError, match="holds no xm99"):
        names.device("xsignal", "xm99")


def test_a_schematic_whose_side_is_another_cell_fails(tmp_path, rendered):
    path = tmp_path / "cells.spice"
    path.write_text(rendered.replace("edge_p vdd vss vtc", "edge_p vdd vss tdc_flop"))
    with pytest.raises(BenchError, match="xsignal of .subckt comparator is a tdc_flop"):
        netlists.names(path, rendered)


# EXTRACTION

def test_the_extraction_reaches_inner_nets_by_flat_names(tmp_path, rendered):
    names = netlists.names(case(tmp_path), rendered)
    assert names.flat
    assert names.net("xreference", "source") == "xdut.xreference_source"
    assert names.net("xsignal", "source") == "xdut.xsignal_source"
    # a port of the side is the comparator's own net
    assert names.net("xsignal", "cap") == "xdut.cap_p"
    with pytest.raises(BenchError, match="no net xsignal_nosuchnet"):
        names.net("xsignal", "nosuchnet")


@pytest.mark.parametrize("side, device, name, reversed", [
    ("xsignal", "xm4", SIGNAL_M4, False), ("xreference", "xm4", REFERENCE_M4, True),
    ("xsignal", "xm6", SIGNAL_M6, False), ("xreference", "xm6", REFERENCE_M6, True),
])
def test_each_device_is_found_by_its_connections(tmp_path, rendered, side, device, name, reversed):
    found = netlists.names(case(tmp_path), rendered).device(side, device)
    model = "nfet" if device == "xm4" else "pfet"
    # ngspice lower-cases Magic's X17 into x17
    assert found.vector("id") == f"@m.xdut.{name.lower()}.msky130_fd_pr__{model}_01v8[id]"
    assert found.reversed == reversed
    assert found.vds() == ("-" if reversed else "") + found.vector("vds")


@pytest.mark.parametrize("first", [True, False])
def test_a_device_with_the_same_gate_on_other_nets_is_passed_over_in_either_order(tmp_path, rendered, first):
    decoys = ("X90 xreference_drain vinn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
              "X91 xreference_source vinn xreference_drain vss sky130_fd_pr__pfet_01v8 w=1 l=1\n")
    line = next(text for text in CASE.read_text().splitlines() if text.startswith(REFERENCE_M4_LINE))
    order = decoys + line if first else line + "\n" + decoys.rstrip("\n")
    found = netlists.names(case(tmp_path, replaced(line, order)), rendered).device("xreference", "xm4")
    assert found.path == "xdut.x30" and found.reversed


def test_pieces_of_a_net_with_wire_resistance_match_the_net(tmp_path, rendered):
    pieces = replaced(REFERENCE_M4_LINE, "X30 xreference_source__a3 vinn__2 xreference_drain__n1 vss sky130_fd_pr__nfet_01v8")
    found = netlists.names(case(tmp_path, pieces), rendered).device("xreference", "xm4")
    assert found.path == "xdut.x30" and found.reversed


def test_two_devices_that_match_fail(tmp_path, rendered):
    line = next(text for text in CASE.read_text().splitlines() if text.startswith(REFERENCE_M4_LINE))
    twice = replaced(line, line + "\n" + line.replace("X30 ", "X64 ", 1))
    names = netlists.names(case(tmp_path, twice), rendered)
    with pytest.raises(BenchError, match=r"2 extracted devices \(x30, x64\) could each be xreference's xm4"):
        names.device("xreference", "xm4")


@pytest.mark.parametrize("change", [
    ("X30 xreference_source vinn", "X30 xreference_source vinp"),  # gate
    ("X30 xreference_source vinn xreference_drain", "X30 xreference_source vinn cap_n"),  # drain
    ("X30 xreference_source vinn xreference_drain vss sky130_fd_pr__nfet_01v8",
     "X30 xreference_source vinn xreference_drain vss sky130_fd_pr__nfet_01v8_lvt"),  # model
])
def test_no_device_that_matches_fails(tmp_path, rendered, change):
    names = netlists.names(case(tmp_path, replaced(*change)), rendered)
    with pytest.raises(BenchError, match="no extracted device is xreference's xm4"):
        names.device("xreference", "xm4")


# NEITHER

@pytest.mark.parametrize("text, message", [
    ("", "no .subckt comparator"),
    ("* nothing but a comment\n", "no .subckt comparator"),
    (".subckt comparator vinp vinn compare decision vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8\n",
     "has no .ends"),
    (".subckt comparator vinp vinn\nthis is not a netlist\n.ends comparator\n", "holds this"),
    (".subckt comparator vinp vinn\nX0 a\n.ends comparator\n", "names no nodes"),
    (".subckt comparator vinp vinn\nCw0 vinp vinn 1f\n.ends comparator\n", "holds no device"),
    (".subckt comparator vinp vinn\nxsignal vinp a b c d e f g other\n.ends comparator\n", "holds xsignal"),
    (".subckt tdc_flop d clk q vdd vss\nX0 q d vss vss sky130_fd_pr__nfet_01v8\n.ends tdc_flop\n"
     ".subckt comparator vinp vinn\nX1 vinp vinn vss vss sky130_fd_pr__nfet_01v8\n.ends comparator\n",
     "defines tdc_flop beside comparator"),
    ("+ w=1\n.subckt comparator vinp vinn\n.ends comparator\n", "continuation line comes first"),
    (".ends comparator\n", ".ends outside"),
])
def test_a_netlist_that_is_neither_fails(tmp_path, rendered, text, message):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        netlists.names(path, rendered)


def test_a_missing_netlist_fails(tmp_path, rendered):
    with pytest.raises(BenchError, match="no such file"):
        netlists.names(tmp_path / "none.spice", rendered)


def test_an_included_extraction_is_read(tmp_path, rendered):
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* The cells of bench comparator\n.include "{case(tmp_path).name}"\n')
    assert netlists.names(wrapper, rendered).device("xsignal", "xm4").path == "xdut.x31"
    wrapper.write_text('.include "none.spice"\n')
    with pytest.raises(BenchError, match="no such file"):
        netlists.names(wrapper, rendered)


@pytest.mark.parametrize("bench", ["comparator", "noise"])
def test_the_commands_fail_on_a_netlist_that_is_neither(tmp_path, bench):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt comparator vinp vinn compare decision vdd vss\nxm4 a b c d sky130_fd_pr__nfet_01v8\n"
                       ".ends comparator\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    ran = subprocess.run([sys.executable, "-m", f"fogsize.benches.{bench}"], env=environment, capture_output=True,
                         text=True)
    assert ran.returncode != 0
    assert f"{bench}: " in ran.stderr and "neither the comparator's schematic" in ran.stderr
    assert not (tmp_path / f"{'comparator' if bench == 'comparator' else 'levels'}.sp").exists()


# FLIP-FLOP ALONE

def test_the_flip_flop_is_cut_out_of_the_extraction(tmp_path, rendered):
    path = netlists.names(case(tmp_path), rendered).flop_netlist(tmp_path)
    found = netlists.read(path)
    flop = found["tdc_flop"]
    assert set(found) == {"tdc_flop"}
    assert flop.ports == ("edge_p", "edge_n", "decision", "vdd", "vss")
    assert len([one for one in flop.elements if one.name.startswith("x")]) == 24
    wires = {one.name: one.nodes for one in flop.elements if one.name.startswith("c")}
    # the coupling to the signal side's sharpener goes to vss; wires on the ports alone stay out
    assert wires == {"cw2": ("decision", "vss"), "cw3": ("xflop_master", "vss"), "cw4": ("xflop_slave", "vss")}


def test_a_flip_flop_device_that_is_missing_fails(tmp_path, rendered):
    line = next(text for text in CASE.read_text().splitlines() if text.startswith("X19 "))
    names = netlists.names(case(tmp_path, replaced(line + "\n", "")), rendered)
    with pytest.raises(BenchError, match="no extracted device is the flip-flop's xslave_inn"):
        names.flop_netlist(tmp_path)


def test_a_flip_flop_net_joined_to_another_fails(tmp_path, rendered):
    names = netlists.names(case(tmp_path, replaced("X13 decision xflop_slave vss", "X13 decision xflop_slave cap_p")),
                           rendered)
    with pytest.raises(BenchError, match="x13 joins the flip-flop's nets to cap_p"):
        names.flop_netlist(tmp_path)


def test_an_extra_device_on_the_flip_flop_fails(tmp_path, rendered):
    extra = replaced(".ends comparator", "X70 xflop_master xflop_slave vss vss sky130_fd_pr__nfet_01v8\n.ends comparator")
    with pytest.raises(BenchError, match="x70 on the flip-flop's nets match none"):
        netlists.names(case(tmp_path, extra), rendered).flop_netlist(tmp_path)


# NGSPICE

def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.8\n.temp 27\n" + ngspice.library("tt"))
    return path


def test_only_vds_follows_the_order_of_drain_and_source(tmp_path):
    # the same nfet twice, the second written source first, probed by Magic's upper-case names
    prints = [f"let {name}_{n} = @m.xdut.X{n}.msky130_fd_pr__nfet_01v8[{name}]\nprint {name}_{n}"
              for name in ("vds", "id", "vdsat", "gm", "gmbs") for n in (17, 18)]
    deck = "\n".join([
        "* orientation", f'.include "{header(tmp_path)}"', ".subckt pair d g s",
        "X17 d g s 0 sky130_fd_pr__nfet_01v8 w=10.1 l=5.05", "X18 s g d 0 sky130_fd_pr__nfet_01v8 w=10.1 l=5.05",
        ".ends pair", "vd d 0 0.6", "vg g 0 0.9", "vs s 0 0.2", "xdut d g s pair",
        ".control", "op", *prints, ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path, name="orientation")
    assert found["vds_17"] == pytest.approx(0.4, abs=1e-3) and found["vds_18"] == pytest.approx(-found["vds_17"])
    for name in ("id", "vdsat", "gm", "gmbs"):
        assert found[f"{name}_17"] > 0 and found[f"{name}_18"] == pytest.approx(found[f"{name}_17"], rel=1e-6), name


def flattened(rendered):
    """The rendered comparator as one flat subcircuit in the extraction's form, xreference's MOS source first."""
    found = netlists.parse(rendered, "rendered")
    lines, count = [], 0
    for one in found["comparator"].elements:
        inside = found[one.model].elements if one.model in found else [one]
        ports = dict(zip(found[one.model].ports, one.nodes)) if one.model in found else {}
        for device in inside:
            nodes = [ports.get(net, f"{one.name}_{net}") if ports else net for net in device.nodes]
            if one.name == "xreference" and len(nodes) == 4:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            lines.append(" ".join([f"X{count}", *nodes, device.model, *[word for word in device.line.split() if "=" in word]]))
            count += 1
    ports = " ".join(found["comparator"].ports)
    return "\n".join([f".subckt comparator {ports}", *lines, ".ends comparator", ""])


@pytest.fixture(scope="module")
def both(tmp_path_factory, rendered):
    """The rendered schematic and its flat form, with their names."""
    folder = tmp_path_factory.mktemp("both")
    paths = {"schematic": folder / "cells.spice", "flat": folder / "flat.spice"}
    paths["schematic"].write_text(rendered)
    paths["flat"].write_text(flattened(rendered))
    return folder, {name: (path, netlists.names(path, rendered)) for name, path in paths.items()}


def test_the_flat_form_gives_the_schematic_s_figures_in_place(both):
    folder, netlist = both
    counts = {"trip_steps": 8, "bracket_steps": 1, "resolution_steps": 1}
    found = {}
    for name, (path, names) in netlist.items():
        assert names.flat == (name == "flat")
        found[name] = ngspice.run(comparator.deck(str(header(folder)), str(path), VCM, True, names, counts),
                                  folder / name, expect=comparator.expected(True), name="comparator")
    for value in ("vr1", "m4_id", "m4_gm", "m4_gmbs", "gain_tp_up", "gain_tn_up", "slope"):
        assert found["flat"][value] == pytest.approx(found["schematic"][value], rel=1e-3), value
    # M4's margin is a least value taken where it falls fast, and the two
    # netlists' time steps land there 4 ps apart, 0.68 mV apart in the
    # margin at the sizes of the ngspice iteration; so it is compared within
    # 2 mV, not 0.1 %
    for value in ("m4_margin_signal", "m4_margin_reference"):
        assert found["flat"][value] == pytest.approx(found["schematic"][value], abs=2e-3), value
    # M4's margin is its own, not vds + vdsat of a device written source first
    assert 0 < found["flat"]["m4_margin_reference"] < 1


def test_the_flat_form_gives_the_schematic_s_levels(both):
    folder, netlist = both
    found = {}
    for name, (path, names) in netlist.items():
        run = folder / f"levels_{name}"
        ngspice.run(noise.levels_deck(str(header(folder)), str(path), VCM, names), run, name="levels",
                    expect=("lead_up", "lead_down", "gain", "trip"))
        found[name] = noise.read_levels(run / noise.LEVELS_FILE, DRIVE, noise.levels_columns(names))
    for side in ("p", "n"):
        for value in ("ramp", "vr1", "charging", "c1"):
            assert found["flat"][side][value] == pytest.approx(found["schematic"][side][value], rel=1e-3), (side, value)


def test_the_flip_flop_cut_out_of_the_flat_form_is_the_schematic_s(both):
    folder, netlist = both
    times = np.linspace(0, 40e-9, 401)
    data = DRIVE * np.clip((times - 20e-9) / 0.5e-9, 0, 1)
    clock = DRIVE * np.clip((times - 20.2e-9) / 0.5e-9, 0, 1)
    found = {}
    for name, (path, names) in netlist.items():
        run = folder / f"flop_{name}"
        run.mkdir()
        flop = names.flop_netlist(run)
        assert (flop == path) == (name == "schematic")
        found[name] = ngspice.run(comparator.flop_deck(str(header(folder)), str(flop), (times, data, clock), DRIVE, 1e-6),
                                  run, expect=("lead_trip", "flop_delay_large", "flop_window"), name="flop")
    for value in ("lead_trip", "flop_delay_large", "flop_window"):
        assert found["flat"][value] == pytest.approx(found["schematic"][value], rel=1e-3, abs=1e-15), value
