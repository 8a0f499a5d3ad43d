import math
import os
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from fogsize import cells, equations, ngspice, sizes
from fogsize.benches import netlists, noise
from fogsize.benches.noise import BenchError

DRIVE = 1.8
VCM = 0.9


@pytest.fixture(scope="module")
def columns(tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / "cells.spice"
    path.write_text(netlists.schematic(sizes.load()))
    return noise.levels_columns(netlists.names(path, path.read_text()))


# TIME GAIN AND TRIP POINT

def test_gain_and_trip_from_the_leads():
    # leads of +1.2 ns and -0.8 ns across 2 mV: 1 ns/mV, and zero lead 0.2 mV below vcm
    gain, trip = noise.gain_and_trip({"lead_up": 1.2e-9, "lead_down": -0.8e-9, "gain": 0, "trip": 0})
    assert gain == pytest.approx(1e-6)
    assert trip == pytest.approx(-0.2e-3)


def test_a_swapped_sense_fails():
    with pytest.raises(BenchError, match="swapped"):
        noise.gain_and_trip({"lead_up": -0.8e-9, "lead_down": 1.2e-9, "gain": 0, "trip": 0})


def test_a_trip_point_past_the_gain_step_fails():
    with pytest.raises(BenchError, match="outside the gain step"):
        noise.gain_and_trip({"lead_up": 3.2e-9, "lead_down": 1.2e-9, "gain": 0, "trip": 0})


def test_a_trip_point_just_past_the_gain_step_fails():
    # 1 ns/mV, with zero lead 1.001 mV below vcm, then 0.999 mV below it
    with pytest.raises(BenchError, match="outside the gain step"):
        noise.gain_and_trip({"lead_up": 2.001e-9, "lead_down": 0.001e-9, "gain": 0, "trip": 0})
    _, trip = noise.gain_and_trip({"lead_up": 1.999e-9, "lead_down": -0.001e-9, "gain": 0, "trip": 0})
    assert trip == pytest.approx(-0.999e-3)


def test_a_missing_lead_fails():
    with pytest.raises(BenchError, match="no lead_down"):
        noise.gain_and_trip({"lead_up": 1e-9, "gain": 0, "trip": 0})


# LEVELS

def ramp_waves(fire=300e-9, drop=0.9, vr1=0.25, charging=4e-7, rise_time=20e-9, points=4001):
    """One side at the trip point: C1 falls linearly until the edge, M6's current grows exponentially."""
    times = np.linspace(0, 1.05e-6, points)
    start = noise.RISE + noise.EDGE
    fired = start + fire
    cap = np.where(times < start, DRIVE, DRIVE - drop * np.clip((times - start) / fire, 0, None))
    edge = np.where(times < fired, 0.0, DRIVE)
    edge[np.argmax(times >= fired)] = DRIVE / 2 + 1e-6  # crosses at the fire time itself
    current = charging * np.exp(np.clip((times - fired) / rise_time, -60, 0))
    cmp = np.clip(0.7 * current / charging, 0, None)
    source = np.full_like(times, vr1)
    m4 = np.full_like(times, 1.5e-6)
    return times, cap, cmp, edge, source, current, m4


def test_the_levels_of_one_side():
    times, cap, cmp, edge, source, current, m4 = ramp_waves()
    found = noise.side_levels(times, cap, cmp, edge, source, current, m4, DRIVE)
    assert found["ramp"] == pytest.approx(300e-9, abs=1e-9)
    assert found["slope"] == pytest.approx(0.9 / 300e-9, rel=1e-3)
    assert found["drop"] == pytest.approx(0.9, abs=2e-3)
    assert found["vr1"] == pytest.approx(0.25)
    # C1 from the discharge current over the slope: 1.5 uA over 3 mV/ns is 0.5 pF
    assert found["c1"] == pytest.approx(0.5e-12, rel=1e-3, abs=0)
    assert found["times"][-1] == pytest.approx(found["fired"])


def test_a_side_that_never_fires_fails():
    times, cap, cmp, edge, source, current, m4 = ramp_waves()
    with pytest.raises(BenchError, match="never rises"):
        noise.side_levels(times, cap, cmp, np.zeros_like(edge), source, current, m4, DRIVE)


def test_a_level_that_is_not_positive_fails():
    times, cap, cmp, edge, source, current, m4 = ramp_waves()
    with pytest.raises(BenchError, match="not positive"):
        noise.side_levels(times, cap, cmp, edge, source, current, -m4, DRIVE)


def write_levels(path, columns):
    times = columns[0]
    table = np.column_stack([value for wave in columns[1:] for value in (times, wave)])
    np.savetxt(path, table)


def test_the_levels_file_is_read_for_both_sides(tmp_path, columns):
    p = ramp_waves(fire=300e-9)
    n = ramp_waves(fire=310e-9)
    write_levels(tmp_path / "levels.data", [p[0], *p[1:], *n[1:]])
    found = noise.read_levels(tmp_path / "levels.data", DRIVE, columns)
    assert found["n"]["fired"] - found["p"]["fired"] == pytest.approx(10e-9, abs=1e-9)


@pytest.mark.parametrize("text", [None, "not a number\n", "1 2 3\n4 5 6\n"])
def test_a_missing_or_garbled_levels_file_fails(tmp_path, text, columns):
    path = tmp_path / "levels.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        noise.read_levels(path, DRIVE, columns)


def test_the_m6_points_halve_the_current_back_from_the_crossing():
    level = noise.side_levels(*ramp_waves(rise_time=20e-9), DRIVE)
    points = noise.m6_points(level)
    assert len(points) == noise.M6_POINTS
    assert points[-1]["current"] == pytest.approx(level["charging"])
    for earlier, later in zip(points, points[1:]):
        assert later["current"] / earlier["current"] == pytest.approx(2, rel=0.02)
        # an exponential of 20 ns halves in 13.9 ns
        assert later["time"] - earlier["time"] == pytest.approx(20e-9 * math.log(2), rel=0.02)


def test_a_current_that_never_rises_fails():
    level = noise.side_levels(*ramp_waves(), DRIVE)
    level["current"] = np.zeros_like(level["current"])
    with pytest.raises(BenchError, match="never reaches"):
        noise.m6_points(level)


# TERMS

def test_a_white_density_over_a_window_against_the_hand_value():
    # a white one-sided density S averaged over T has the variance S / (2 T)
    frequency = np.logspace(0, 12, 12 * 200 + 1)
    density = np.full_like(frequency, 1e-7)  # V/sqrt(Hz)
    assert noise.windowed(frequency, density, 300e-9) == pytest.approx(1e-14 / 600e-9, rel=0.01, abs=0)


def spectra(density):
    frequency = np.logspace(3, 10, 141)
    return {name: (frequency, np.full_like(frequency, value)) for name, value in density.items()}


def test_the_ramp_term_adds_both_sides():
    levels = {"p": {"ramp": 300e-9}, "n": {"ramp": 300e-9}}
    found = noise.ramp_term(spectra({"p": 1e-7, "n": 2e-7}), levels)
    # the spectrum from 1 kHz to 10 GHz holds all but a few tenths of a percent of S / (2 T)
    assert found["p"] == pytest.approx(1e-14 / 600e-9, rel=0.01, abs=0)
    assert found["n"] == pytest.approx(4e-14 / 600e-9, rel=0.01, abs=0)


def test_the_precharge_term_over_slope_and_gain():
    # 80 uV on C1 over 3 mV/ns is 26.7 ps, over 1 ns/mV is 26.7 uV
    levels = {"p": {"slope": 3e6}, "n": {"slope": 3e6}}
    found = noise.precharge_term({"precharge_p": 80e-6, "precharge_n": 80e-6}, levels, 1e-6)
    assert found["p"] == pytest.approx(26.67e-6, rel=1e-3)


def test_a_missing_precharge_value_fails():
    with pytest.raises(BenchError, match="no precharge_n"):
        noise.precharge_term({"precharge_p": 1e-5}, {"p": {"slope": 1e6}, "n": {"slope": 1e6}}, 1e-6)


def m6_values(level, ratio, sides=("p", "n")):
    """Densities at the frozen points that are ratio times 2 q I."""
    return {f"m6_{side}_{k}": math.sqrt(ratio * 2 * noise.CHARGE * point["current"])
            for side in sides for k, point in enumerate(level["points"])}


def test_the_m6_term_against_the_hand_value():
    level = noise.side_levels(*ramp_waves(rise_time=20e-9, charging=4e-7), DRIVE)
    level["points"] = noise.m6_points(level)
    found = noise.m6_term(m6_values(level, 0.5), {"p": level, "n": level}, 1e-6)["p"]
    # half of shot noise: the charge variance is 0.5 q Q with Q = I tau, from the first point on
    delivered = 4e-7 * 20e-9 * (1 - 2 ** -(noise.M6_POINTS - 1))
    charge = math.sqrt(0.5 * noise.CHARGE * delivered)
    assert found["charge"] == pytest.approx(charge, rel=0.02)
    assert found["input"] == pytest.approx(charge / 4e-7 / 1e-6, rel=0.02)
    assert found["ratio_at_crossing"] == pytest.approx(0.5)
    assert found["rise_time"] == pytest.approx(20e-9, rel=0.02)


def test_a_missing_m6_value_fails():
    level = noise.side_levels(*ramp_waves(), DRIVE)
    level["points"] = noise.m6_points(level)
    values = m6_values(level, 0.5)
    del values["m6_n_3"]
    with pytest.raises(BenchError, match="no m6_n_3"):
        noise.m6_term(values, {"p": level, "n": level}, 1e-6)


def test_a_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "ramp_p.data"
    with pytest.raises(BenchError, match="no such file"):
        noise.read_spectrum(path)
    frequency = np.logspace(3, 10, 141)
    np.savetxt(path, np.column_stack([frequency, -np.ones_like(frequency)]))
    with pytest.raises(BenchError, match="negative"):
        noise.read_spectrum(path)


# DECISIONS

def interleaved(above, below):
    ones = np.empty(len(above) + len(below), dtype=bool)
    ones[0::2], ones[1::2] = above, below
    return ones


def test_sigma_from_the_fractions_against_the_hand_value():
    # Phi(+1) of 1000 above and Phi(-1) below: sigma is the offset
    above = np.arange(500) < round(500 * NormalDist().cdf(1))
    below = np.arange(500) < round(500 * NormalDist().cdf(-1))
    found = noise.sigma_from_fractions(interleaved(above, below), 50e-6)
    assert found["sigma"] == pytest.approx(50e-6, rel=0.01)
    assert 0.04 < found["relative_error"] < 0.07


def test_the_standard_error_of_the_bench_placement():
    # 150 decisions each side at 1.57 sigma: sqrt(p (1 - p) / N) / (z phi(z)) of N = 300
    normal, z = NormalDist(), noise.OFFSET
    above = np.arange(150) < round(150 * normal.cdf(z))
    below = np.arange(150) < round(150 * normal.cdf(-z))
    found = noise.sigma_from_fractions(interleaved(above, below), z * 50e-6)
    assert found["sigma"] == pytest.approx(50e-6, rel=0.03)
    p = normal.cdf(z)
    hand = math.sqrt(p * (1 - p) / 300) / (z * normal.pdf(z))
    assert found["relative_error"] == pytest.approx(hand, rel=0.05)
    assert 0.07 < hand < 0.08


def test_one_decision_too_few_on_a_side_fails():
    with pytest.raises(BenchError, match="too few"):
        noise.sigma_from_fractions(np.array([True, False, False]), 50e-6)
    # with two on each side the count passes, and these fractions then fail on their order
    with pytest.raises(BenchError, match="sense is swapped"):
        noise.sigma_from_fractions(np.array([True, False, False, True]), 50e-6)


def test_a_swapped_order_of_fractions_fails():
    ones = np.empty(1000, dtype=bool)
    ones[0::2], ones[1::2] = np.arange(500) < 80, np.arange(500) < 420
    with pytest.raises(BenchError, match="sense is swapped"):
        noise.sigma_from_fractions(ones, 50e-6)


@pytest.mark.parametrize("every", [True, False])
def test_all_decisions_the_same_fails(every):
    with pytest.raises(BenchError, match="was the same"):
        noise.sigma_from_fractions(np.full(1000, every), 50e-6)


def edges(leads, timing, drive=DRIVE, step=0.1e-9):
    """edge_p and edge_n for compares whose vout side leads by these times."""
    stop = timing["start"] + len(leads) * timing["period"]
    times = np.arange(0, stop, step)
    edge_p, edge_n = np.zeros_like(times), np.zeros_like(times)
    for k, lead in enumerate(leads):
        start = timing["start"] + k * timing["period"]
        fire = start + 100e-9
        inside = times < start + timing["width"]
        edge_p[(times >= fire - lead / 2) & inside] = drive
        edge_n[(times >= fire + lead / 2) & inside] = drive
    return times, edge_p, edge_n


def test_the_decisions_follow_the_order_of_the_edges(tmp_path):
    timing = {"start": 150e-9, "period": 400e-9, "width": 250e-9}
    times, edge_p, edge_n = edges([1e-9, -1e-9, -2e-9, 3e-9], timing)
    np.savetxt(tmp_path / "decisions.data", np.column_stack([times, edge_p, times, edge_n]))
    found = noise.read_decisions(tmp_path / "decisions.data", timing, 4, DRIVE)
    assert list(found) == [True, False, False, True]


def test_a_compare_in_which_a_side_never_fires_fails(tmp_path):
    timing = {"start": 150e-9, "period": 400e-9, "width": 250e-9}
    times, edge_p, edge_n = edges([1e-9, -1e-9], timing)
    edge_n[times > timing["start"] + timing["period"]] = 0
    np.savetxt(tmp_path / "decisions.data", np.column_stack([times, edge_p, times, edge_n]))
    with pytest.raises(BenchError, match="did not fire in compare 1"):
        noise.read_decisions(tmp_path / "decisions.data", timing, 2, DRIVE)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [None, "", "1 2 3\n", "0 nan 0 1\n" * 20, "edge data\n"])
def test_a_missing_or_garbled_decisions_file_fails(tmp_path, text):
    path = tmp_path / "decisions.data"
    if text is not None:
        path.write_text(text)
    timing = {"start": 150e-9, "period": 400e-9, "width": 250e-9}
    with pytest.raises(BenchError):
        noise.read_decisions(path, timing, 2, DRIVE)


@pytest.mark.parametrize("p, n", [(300e-9, 310e-9), (310e-9, 300e-9)])
def test_the_decisions_are_timed_on_the_longer_ramp(p, n):
    timing = noise.decision_timing({"p": {"ramp": p}, "n": {"ramp": n}})
    assert timing["ramp"] == 310e-9
    assert timing["width"] == pytest.approx(noise.COMPARE_STRETCH * 310e-9)
    assert timing["period"] == pytest.approx(noise.PRECHARGE + timing["width"] + noise.EDGE)


# PARTS

def test_the_decisions_split_into_even_parts():
    assert noise.part_counts(noise.DECISIONS, noise.PARTS) == [noise.DECISIONS // noise.PARTS] * noise.PARTS
    assert noise.part_counts(6, 3) == [2, 2, 2]
    assert noise.part_counts(294, 3) == [98] * 3


@pytest.mark.parametrize("decisions, parts", [(302, 3), (4, 3), (300, 0), (303, 1)])
def test_a_count_that_does_not_split_evenly_fails(decisions, parts):
    with pytest.raises(BenchError, match="do not split"):
        noise.part_counts(decisions, parts)


def fake_parts(monkeypatch, leads_of_seed, missing=()):
    """ngspice.run replaced by a writer of each part's edges, with the leads that its seed gives."""
    timing = {"start": 150e-9, "period": 400e-9, "width": 250e-9}
    decks = []

    def run(deck, folder, expect=(), name="run"):
        seed = int(deck.split()[1])
        decks.append((Path(folder).name, seed))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(f"Total analysis time (seconds) = {seed / 2}\n")
        if seed not in missing:
            times, edge_p, edge_n = edges(leads_of_seed[seed], timing)
            np.savetxt(folder / noise.EDGES_FILE, np.column_stack([times, edge_p, times, edge_n]))
        return {}

    monkeypatch.setattr(noise.ngspice, "run", run)
    return timing, decks


def test_the_parts_run_in_folders_of_their_own_with_seeds_of_their_own(tmp_path, monkeypatch):
    leads = {1: [1e-9, -1e-9], 2: [-1e-9, -1e-9], 3: [1e-9, 1e-9]}
    timing, decks = fake_parts(monkeypatch, leads)
    ones, steps = noise.run_parts(lambda count, seed: f"seed {seed} count {count}", tmp_path, "decisions",
                                  [2, 2, 2], timing, DRIVE)
    assert list(ones) == [True, False, False, False, True, True]
    assert sorted(decks) == [("decisions_1", 1), ("decisions_2", 2), ("decisions_3", 3)]
    assert steps == {"decisions_1": 0.5, "decisions_2": 1.0, "decisions_3": 1.5}


def test_a_part_that_wrote_no_decisions_fails(tmp_path, monkeypatch):
    timing, _ = fake_parts(monkeypatch, {1: [1e-9, -1e-9], 2: [1e-9, -1e-9]}, missing=(2,))
    with pytest.raises(BenchError, match="decisions_2.*no such file"):
        noise.run_parts(lambda count, seed: f"seed {seed}", tmp_path, "decisions", [2, 2], timing, DRIVE)


# TOTAL

def levels_for_total():
    level = {"vr1": 0.25, "drop": 1.0, "c1": 1e-12}
    return {"p": dict(level), "n": dict(level)}


def m6_found(p, n):
    return {name: {"input": value, "ratio_at_crossing": 0.5, "rise_time": 2e-8, "swing": 0.8, "load": 1e-13}
            for name, value in (("p", p), ("n", n))}


def test_the_total_is_the_terms_in_quadrature():
    found = noise.figures(90e-6, 88e-6, {"p": 30e-6, "n": 40e-6}, m6_found(20e-6, 20e-6), levels_for_total(), 27)
    assert found["precharge_uv"] == pytest.approx(50)
    assert found["m6_uv"] == pytest.approx(math.sqrt(800))
    assert found["input_noise_uv"] == pytest.approx(math.sqrt(90 ** 2 + 50 ** 2 + 800))


@pytest.mark.parametrize("p, n, worse", [(30e-6, 20e-6, "p"), (20e-6, 30e-6, "n")])
def test_the_worse_m6_side_in_either_order(p, n, worse):
    found = noise.figures(90e-6, 88e-6, {"p": 1e-6, "n": 1e-6}, m6_found(p, n), levels_for_total(), 27)
    assert found["m6_worse_side"] == worse


def test_a_total_just_past_the_row():
    found = noise.figures(150.1e-6, 150e-6, {"p": 0.0, "n": 0.0}, m6_found(0.0, 0.0), levels_for_total(), 27)
    assert 150 < found["input_noise_uv"] < 150.2


def test_the_hand_value_of_both_sides():
    # kT/C1 of 1 pF at 27 C is 4.14e-9 V^2; r = 0.25 gives 2r + r^2 = 0.5625
    per_side = math.sqrt(1.380649e-23 * 300.15 / 1e-12 * 0.5625)
    assert equations.comparator_noise(1e-12, 27, 0.25, 1.0) == pytest.approx(per_side)
    found = noise.figures(1e-6, 1e-6, {"p": 0.0, "n": 0.0}, m6_found(0.0, 0.0), levels_for_total(), 27)
    assert found["hand_uv"] == pytest.approx(per_side * math.sqrt(2) * 1e6)
    with pytest.raises(ValueError):
        equations.comparator_noise(0, 27, 0.25, 1.0)


# COMMAND

def command(environment):
    return subprocess.run([sys.executable, "-m", "fogsize.benches.noise"], capture_output=True, text=True,
                          env={**os.environ, **environment}, cwd=os.getcwd())


def test_the_command_fails_without_its_environment():
    ran = command({"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert ran.returncode != 0 and "SIGNOFF_HEADER" in ran.stderr


def schematic(tmp_path):
    design = sizes.load()
    rendered = cells.render_all(design)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(rendered[name] for name in ("vtc", "tdc_flop", "comparator")))
    header = tmp_path / "header.spice"
    header.write_text(ngspice.library("tt") + ".option seed=1\n.temp 27\n.param vdd=1.8\n")
    return header, netlist


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    header, _ = schematic(tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt comparator a b\nthis is not a netlist\n")
    ran = command({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(garbled), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    assert ran.returncode != 0 and "noise:" in ran.stderr


def test_a_short_run_on_the_schematic(tmp_path):
    # 60 decisions, so the fractions give the ramp term to about 17 %
    header, netlist = schematic(tmp_path)
    names = netlists.names(netlist, netlist.read_text())
    found, steps = noise.run(header, netlist, tmp_path / "run", VCM, DRIVE, 27, names, decisions=60)
    for name in ("ramp_uv", "ramp_density_uv", "precharge_uv", "m6_uv"):
        assert found[name] > 0, name
    assert found["ramp_uv"] == pytest.approx(found["ramp_density_uv"], rel=0.5)
    assert found["input_noise_uv"] >= max(found["ramp_uv"], found["precharge_uv"], found["m6_uv"])
    assert set(steps) == {"levels", "frozen"} | {f"decisions_{k}" for k in range(1, noise.PARTS + 1)}


def test_trnoise_against_the_seeded_decisions():
    # 60 uV at 5 % against 50 uV at 6 %: +10 uV, 3 uV and 3 uV of error, sqrt(18) uV for the difference
    found = noise.agreement({"sigma": 50e-6, "relative_error": 0.06}, {"sigma": 60e-6, "relative_error": 0.05}, 55e-6)
    assert found["difference_uv"] == pytest.approx(10)
    assert found["seeded_errors"] == pytest.approx(10 / 3)
    assert found["difference_errors"] == pytest.approx(10 / math.sqrt(18))
    assert found["trnoise_from_density"] == pytest.approx(5 / 3)
    assert found["seeded_from_density"] == pytest.approx(-5 / 3)
    # the other order turns only the signs
    back = noise.agreement({"sigma": 60e-6, "relative_error": 0.05}, {"sigma": 50e-6, "relative_error": 0.06}, 55e-6)
    assert back["difference_uv"] == pytest.approx(-10)
    assert back["difference_errors"] == pytest.approx(-found["difference_errors"])


def test_the_spread_of_trnoise_over_a_ramp():
    # a ramp centred half way through the period weighs two samples equally: sqrt(1/2)
    timing = {"start": 150e-9, "ramp": 200e-9, "period": 500e-9, "width": 300e-9}
    assert noise.trnoise_spread(timing) == pytest.approx(math.sqrt(0.5))
    timing["start"] = 0.0
    # centred at a fifth: sqrt(0.8^2 + 0.2^2)
    assert noise.trnoise_spread(timing) == pytest.approx(math.sqrt(0.68))


def test_the_decisions_deck_takes_either_source():
    timing = {"start": 150e-9, "ramp": 200e-9, "period": 451e-9, "width": 300e-9}
    seeded = noise.decisions_deck("h.spice", "n.spice", VCM, 1e-5, 5e-5, 5e-5, timing, decisions=10)
    assert "trrandom(2 451.0000n" in seeded and "trnoise" not in seeded.split("vnoise")[1].split("\n")[0]
    assert "setseed 1" in seeded and "seed=" not in seeded
    assert "setseed 3" in noise.decisions_deck("h.spice", "n.spice", VCM, 1e-5, 5e-5, 5e-5, timing, 10, seed=3)
    free = noise.decisions_deck("h.spice", "n.spice", VCM, 1e-5, 5e-5, 5e-5, timing, decisions=10, trnoise=True)
    line = next(text for text in free.splitlines() if text.startswith("vnoise"))
    sigma = float(line.split("trnoise(")[1].split()[0])
    assert sigma == pytest.approx(5e-5 / noise.trnoise_spread(timing), rel=1e-5)
