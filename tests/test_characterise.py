import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fogsize import characterise
from fogsize.ngspice import SimulationError

TT = SimpleNamespace(name="tt", process="tt", vdd=1.8, temp=27, res="nom", cap="nom")
SS_COLD = SimpleNamespace(name="ss_cold", process="ss", vdd=1.62, temp=-40, res="high", cap="high")
FF_HOT = SimpleNamespace(name="ff_hot", process="ff", vdd=1.98, temp=125, res="low", cap="low")

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "continuous"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return characterise.characterise(TT, {}, tmp_path_factory.mktemp("tt"))


@pytest.fixture(scope="module")
def extremes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extremes")
    return folder, characterise.characterise_all([SS_COLD, FF_HOT], {}, folder)


# NAMES AND SIGNS

def test_every_name_is_present_and_positive(tt):
    expected = characterise.expected_names(characterise.DEFAULT_DEVICES)
    assert len(expected) == 17 * 3 + 2 * 56 + 4 + 6 + 2
    assert list(tt) == expected
    for name in ("ron_tg_500", "ron_n_650", "ron_p_1300", "m4_id_50", "m4_id_600", "r1_ohm", "r1_sheet",
                 "m6_vtrip", "leak_tg_off", "leak_pfet_lvt", "mim_c_per_um2", "mim_dw"):
        assert name in tt
    assert all(value > 0 for value in tt.values()), {name: value for name, value in tt.items() if value <= 0}


def test_off_paths_are_capped(tt):
    assert all(tt[f"ron_{path}_{mv}"] <= 1e12 for path in ("n", "p") for mv in characterise.TG_POINTS)


def test_the_discharge_current_falls_as_the_source_rises(tt):
    currents = [tt[f"m4_id_{mv}"] for mv in characterise.M4_POINTS]
    assert all(later < earlier for earlier, later in zip(currents, currents[1:]))


def test_the_raised_gate_gives_more_current_at_every_source(tt):
    # gm by difference: the copy with its gate 10 mV higher carries more, by less than a 10 mV source step
    for earlier, mv in zip(characterise.M4_POINTS, characterise.M4_POINTS[1:]):
        raised = tt[f"m4_idu_{mv}"] - tt[f"m4_id_{mv}"]
        assert 0 < raised < tt[f"m4_id_{earlier}"] - tt[f"m4_id_{mv}"], mv


def test_r1_and_m6_are_in_their_ranges(tt):
    # 2 kohm/sq over about 5/0.63 squares plus two heads
    assert 12e3 < tt["r1_ohm"] < 20e3
    assert 1.9e3 < tt["r1_sheet"] < 2.4e3
    assert 0.3 < tt["m6_vtrip"] < TT.vdd


# HAND ESTIMATE OF THE N SWITCH

def model_bins(subckt, w, l):
    text = (CONTINUOUS / "models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    bins = []
    for match in re.finditer(r"^\.model\s+(\S+)\s+nmos\n(.*?)(?=^\.model|\Z)", body, re.MULTILINE | re.DOTALL):
        parameters = {}
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(2)):
            # lint and wint add sw_polycd and sw_activecd, which are zero at tt
            number = re.match(r"\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", value)
            if number:
                parameters[key.lower()] = float(number.group(1))
        edge = 1e-12
        if (parameters["lmin"] - edge <= l * 1e-6 <= parameters["lmax"] + edge
                and parameters["wmin"] - edge <= w * 1e-6 <= parameters["wmax"] + edge):
            bins.append((match.group(1), parameters))
    return bins


def hand_resistance(parameters, w, l, vgs, vsb):
    """Square-law channel resistance at a small drain-source voltage, from one bin's parameters."""
    assert parameters["binunit"] == 2 and parameters["mobmod"] == 0
    length = l * 1e-6 - 2 * parameters["lint"]
    width = w * 1e-6 - 2 * parameters["wint"]

    def binned(name):
        return (parameters[name] + parameters.get("l" + name, 0) / length + parameters.get("w" + name, 0) / width
                + parameters.get("p" + name, 0) / (length * width))

    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    surface = 0.4 + thermal * math.log(parameters["ndep"] / 1.45e10) + parameters["phin"]
    k1 = binned("k1")
    threshold = (binned("vth0")
                 + k1 * (math.sqrt(surface + vsb) - math.sqrt(surface)) * math.sqrt(1 + parameters["lpeb"] / length)
                 + binned("k2") * vsb
                 + k1 * (math.sqrt(1 + parameters["lpe0"] / length) - 1) * math.sqrt(surface))
    oxide = parameters["epsrox"] * 8.8541878128e-12 / parameters["toxe"]
    transconductance = binned("u0") * oxide
    return length / (width * transconductance * (vgs - threshold)), threshold, transconductance


def test_n_switch_matches_a_square_law_estimate(tt):
    # Bias: the n-only path at its 500 mV point, gate at vdd = 1.8 V, body at 0, so
    # Vgs = 1.3 V and Vsb = 0.5 V with 1 mV across the channel (linear region).
    # Read from continuous/models_fet.spice, subckt sky130_fd_pr__nfet_01v8, the bin(s)
    # holding w = 1 um, l = 0.15 um: vth0, k1, k2 and their l/w/p terms, lpe0, lpeb
    # (lateral doping, which adds about 0.2 V here), ndep and phin for the surface
    # potential, u0 and its l/w/p terms, toxe, epsrox, lint and wint. At tt every
    # sw_ shift of these is zero. w = 1 um is the edge between two bins, and the
    # kit's bins agree at their edges, so both must give the same answer.
    # The estimate leaves out the drain and source series resistance (about 0.2 kohm),
    # mobility degradation and short-channel terms; it lands about 10 % below.
    device = characterise.DEFAULT_DEVICES["switch_n"]
    assert (device["w"], device["l"]) == (1.0, 0.15)
    tt_parameters = (CONTINUOUS / "parameters_fet_tt.spice").read_text()
    for name in ("sw_polycd", "sw_activecd", "sw_vth0_sky130_fd_pr__nfet_01v8"):
        assert re.search(rf"^\.param {name} = \{{0\.0\+corner_factor\*0\.0\}}", tt_parameters, re.MULTILINE)

    bins = model_bins(device["model"], device["w"], device["l"])
    assert bins
    simulated = tt["ron_n_500"]
    for name, parameters in bins:
        hand, threshold, transconductance = hand_resistance(parameters, device["w"], device["l"], vgs=1.3, vsb=0.5)
        assert 0.7 < threshold < 1.0, name
        assert 1.5e-4 < transconductance < 3e-4, name
        assert hand == pytest.approx(simulated, rel=0.4), (name, hand, simulated)


# TRANSMISSION GATE

def test_the_gate_conducts_better_than_either_path(tt):
    for mv in characterise.TG_POINTS:
        assert tt[f"ron_tg_{mv}"] < tt[f"ron_n_{mv}"], mv
        assert tt[f"ron_tg_{mv}"] < tt[f"ron_p_{mv}"], mv


# LEAKAGE

def test_a_short_pfet_leaks_more_than_a_long_one_when_hot(extremes):
    _, results = extremes
    assert results["ff_hot"]["leak_pfet"] > results["ff_hot"]["leak_pfet_long"]


def test_an_hvt_pfet_leaks_less_than_a_standard_one_when_hot(extremes):
    _, results = extremes
    assert results["ff_hot"]["leak_pfet_hvt"] < results["ff_hot"]["leak_pfet"]


def test_a_pfet_leaks_far_more_hot_than_cold(extremes):
    _, results = extremes
    assert results["ff_hot"]["leak_pfet"] > 100 * results["ss_cold"]["leak_pfet"]


# MIM

def test_mim_reads_back_the_kit_constants(tt):
    assert tt["mim_c_per_um2"] == pytest.approx(2e-15, rel=0.02, abs=0)
    assert tt["mim_dw"] == pytest.approx(0.15e-6, rel=0.02)


def test_mim_follows_the_cap_corner(extremes):
    _, results = extremes
    assert results["ss_cold"]["mim_dw"] == pytest.approx(0.245e-6, rel=0.02)
    assert results["ff_hot"]["mim_dw"] == pytest.approx(0.055e-6, rel=0.02)


# CORNERS IN PARALLEL

def test_each_corner_runs_in_its_own_folder(extremes):
    folder, results = extremes
    assert list(results) == ["ss_cold", "ff_hot"]
    for name in results:
        assert "corner " + name in (folder / name / "characterise.sp").read_text()
        assert (folder / name / "characterise.log").is_file()


def test_repeated_corner_names_fail(tmp_path):
    with pytest.raises(ValueError, match="repeat"):
        characterise.characterise_all([TT, TT], {}, tmp_path)


# FAILURES

def test_a_size_without_a_model_bin_fails(tmp_path):
    devices = {"leakage": [{"name": "short_lvt", "model": "sky130_fd_pr__pfet_01v8_lvt", "w": 1.0, "l": 0.15}]}
    with pytest.raises(SimulationError, match="could not find a valid modelname"):
        characterise.characterise(TT, devices, tmp_path)


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(ValueError, match="m9"):
        characterise.characterise(TT, {"m9": {"w": 1}}, tmp_path)


# OFF SWITCHES AND ON RESISTANCE

def test_off_gate_between_references_leaks_far_less_than_a_pfet_at_zero_gate(extremes):
    _, results = extremes
    fast = results["ff_hot"]
    # both gates are reverse-biased in the off gate, so it leaks orders of magnitude less
    assert fast["leak_tg_off"] < fast["leak_pfet"] / 100


def test_on_resistance_of_listed_devices(tmp_path):
    devices = {"on": [{"name": "wide", "model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 0.15},
                      {"name": "narrow", "model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 0.15}]}
    result = characterise.characterise(TT, devices, tmp_path)
    assert result["ron_narrow"] / result["ron_wide"] == pytest.approx(2, rel=0.15)
