import os
import subprocess
import sys

import numpy as np
import pytest

from fogsize import cells, equations, ngspice, sizes
from fogsize.benches import comparator, netlists
from fogsize.benches.comparator import BenchError

DRIVE = 1.8
VCM = 0.9

# The printed values of one run at tt on the schematic, rounded.
TT = {
    "trip": 171.5e-6, "trip_low": 170.6e-6, "trip_high": 172.4e-6, "trip_up": 171.3e-6, "trip_down": 147.5e-6,
    "bracket_lo_up": 0.0, "bracket_hi_up": 1.8, "bracket_lo_down": 0.0, "bracket_hi_down": 1.8,
    "gain_q_up": 1.8, "gain_tp_up": 1.860946e-6, "gain_tn_up": 1.862072e-6,
    "gain_q_down": 0.0, "gain_tp_down": 1.862890e-6, "gain_tn_down": 1.862073e-6,
    "vr1": 0.2335, "slope": 2.523e6, "dvout": 0.8753, "ramp": 329.0e-9,
    "m4_gm": 2.9e-5, "m4_gmbs": 7.0e-6, "m4_id": 1.56e-6,
    "m4_margin_signal": 0.570, "m4_margin_reference": 0.566,
    "large_q_up": 1.8, "delay_large_up": 261e-12, "resolution_up": 32.26e-6,
    "decision_q_up": 1.8, "decision_up": 326.3e-9,
    "large_q_down": 0.0, "delay_large_down": 230e-12, "resolution_down": 84.12e-6,
    "decision_q_down": 0.0, "decision_down": 326.2e-9,
}


def values(**changes):
    found = dict(TT)
    found.update(changes)
    return found


# FIGURES

def test_the_figures_of_a_run():
    found = comparator.measure(values(), DRIVE)
    assert found["offset_mv"] == pytest.approx(0.1715)
    # leads of 1.126 ns and -0.817 ns across 2 mV
    assert found["time_gain_ns_per_mv"] == pytest.approx(0.9715, rel=1e-3)
    assert found["resolution_uv"] == pytest.approx(84.12) and found["resolution_side"] == "down"
    assert found["window_ps"] == pytest.approx(32.26 * 0.9715, rel=1e-3)


def test_a_resolution_just_past_the_row():
    found = comparator.measure(values(resolution_down=120.5e-6), DRIVE)
    assert 120 < found["resolution_uv"] < 121


def test_a_decision_just_past_the_row():
    found = comparator.measure(values(decision_up=1000.5e-9), DRIVE)
    assert 1000 < found["decision_ns"] < 1001


def test_an_offset_just_past_the_row():
    # one sample's offset; the row's sigma is signoff's statistic over the samples
    assert comparator.report({"offset_mv": 2.01}) == "offset_mv = 2.01000\n"
    found = comparator.measure(values(trip=-2.01e-3, trip_low=-2.011e-3, trip_high=-2.009e-3), DRIVE)
    assert found["offset_mv"] == pytest.approx(-2.01)


@pytest.mark.parametrize("up, down", [(40e-6, 90e-6), (90e-6, 40e-6)])
def test_the_worse_resolution_in_either_order(up, down):
    found = comparator.measure(values(resolution_up=up, resolution_down=down), DRIVE)
    assert found["resolution_uv"] == pytest.approx(90)
    assert found["resolution_side"] == ("up" if up > down else "down")
    assert found["delay_large_ps"] == pytest.approx(261 if up > down else 230)


@pytest.mark.parametrize("up, down", [(700e-9, 650e-9), (650e-9, 700e-9)])
def test_the_slower_decision_in_either_order(up, down):
    found = comparator.measure(values(decision_up=up, decision_down=down), DRIVE)
    assert found["decision_ns"] == pytest.approx(700)


@pytest.mark.parametrize("signal, reference", [(0.2, 0.3), (0.3, 0.2)])
def test_the_least_m4_margin_in_either_order(signal, reference):
    found = comparator.measure(values(m4_margin_signal=signal, m4_margin_reference=reference), DRIVE)
    assert found["m4_margin_mv"] == pytest.approx(200)
    assert found["m4_margin_side"] == ("signal" if signal < reference else "reference")


# SECOND CALCULATIONS

def test_equation_6_on_the_measured_window():
    # by hand: 31.34 ps x (0.2335 V)^2 / (92.55 ns x 0.8753 V) = 21.1 uV
    found = comparator.measure(values(), DRIVE)
    assert found["r1_c1_ns"] == pytest.approx(0.2335 / 2.523e6 * 1e9)
    assert found["resolution_equation_uv"] == pytest.approx(21.1, abs=0.1)
    assert found["resolution_equation_uv"] == pytest.approx(
        equations.resolution(found["window_ps"] * 1e-12, found["r1_c1_ns"] * 1e-9, 0.2335, 0.8753) * 1e6)


def test_the_time_gain_of_equation_6_and_of_a_degenerated_m4():
    found = comparator.measure(values(), DRIVE)
    # equation (6): R1 C1 dV_out / V_R1^2 = 92.55 ns x 0.8753 / 0.05452 = 1.486 ns/mV
    assert found["time_gain_equation_ns_per_mv"] == pytest.approx(1.486, abs=0.002)
    # with M4: R1 = 149.7 kohm, dI/dV = 29 uS / (1 + 36 uS x 149.7 kohm) = 4.54 uS,
    # so 329 ns x 4.54 uS / 1.56 uA = 0.957 ns/mV
    assert found["time_gain_model_ns_per_mv"] == pytest.approx(0.957, abs=0.002)
    # an infinite gm gives back equation (6)'s slope of 1/R1
    stiff = comparator.degenerated_gain(values(m4_gm=1e3, m4_gmbs=0.0))
    assert stiff == pytest.approx(329e-9 / 0.2335, rel=1e-3)


# SENSE

def test_a_swapped_sense_fails():
    swapped = values(gain_q_up=0.0, gain_q_down=1.8)
    with pytest.raises(BenchError, match="sense"):
        comparator.measure(swapped, DRIVE)


def test_swapped_sides_fail():
    # the decisions follow the input, but the vcm side fires first above the trip point
    swapped = values(gain_tp_up=1.862072e-6, gain_tn_up=1.860946e-6, gain_tp_down=1.862073e-6,
                     gain_tn_down=1.862890e-6)
    with pytest.raises(BenchError, match="swapped"):
        comparator.measure(swapped, DRIVE)


# SEARCHES

@pytest.mark.parametrize("end", ["trip_low", "trip_high"])
def test_a_trip_point_past_the_search_fails(end):
    sign = -1 if end == "trip_low" else 1
    with pytest.raises(BenchError, match="more than 30 mV"):
        comparator.measure(values(**{end: sign * comparator.SPAN}), DRIVE)


def test_a_bracket_that_misses_the_trip_point_fails():
    with pytest.raises(BenchError, match="never saw both"):
        comparator.measure(values(bracket_lo_down=1.8), DRIVE)


def test_an_undecided_resolution_search_fails():
    with pytest.raises(BenchError, match="undecided"):
        comparator.measure(values(resolution_up=comparator.RESOLUTION_HIGH), DRIVE)


def test_a_wrong_decision_at_the_limit_fails():
    with pytest.raises(BenchError, match="decision_q_down"):
        comparator.measure(values(decision_q_down=1.8), DRIVE)


def test_a_missing_value_fails():
    found = values()
    del found["gain_tn_down"]
    with pytest.raises(BenchError, match="gain_tn_down"):
        comparator.measure(found, DRIVE)


# RECORDED EDGES

def write_edges(path, times, data, clock):
    np.savetxt(path, np.column_stack([times, data, times, clock]))


def test_the_edges_are_read_inside_the_window(tmp_path):
    times = np.linspace(0, 100e-9, 101)
    write_edges(tmp_path / "edges.data", times, np.clip((times - 40e-9) / 2e-9, 0, 1) * DRIVE,
                np.clip((times - 41e-9) / 2e-9, 0, 1) * DRIVE)
    window, data, clock = comparator.read_edges(tmp_path / "edges.data", 19.5e-9, 80.5e-9)
    assert window[0] == pytest.approx(0.5e-9) and window[-1] == pytest.approx(60.5e-9)
    # the clock leads the data by -1 ns, so the data leads by 1 ns
    lead = comparator.crossing(window, clock, DRIVE / 2) - comparator.crossing(window, data, DRIVE / 2)
    assert lead == pytest.approx(1e-9)


def test_missing_or_garbled_edges_fail(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        comparator.read_edges(tmp_path / "edges.data", 0, 1)
    (tmp_path / "edges.data").write_text("0 0 0 0\n1e-9 garbled 1e-9 0\n")
    with pytest.raises(BenchError, match="not a table"):
        comparator.read_edges(tmp_path / "edges.data", 0, 1)
    times = np.linspace(0, 1e-6, 50)
    np.savetxt(tmp_path / "edges.data", np.column_stack([times, times, times + 1e-12, times]))
    with pytest.raises(BenchError, match="share"):
        comparator.read_edges(tmp_path / "edges.data", 0, 1e-6)


def test_an_edge_that_never_rises_fails():
    times = np.linspace(0, 1e-6, 50)
    with pytest.raises(BenchError, match="never rises"):
        comparator.crossing(times, np.zeros(50), DRIVE / 2)


def test_thinning_keeps_the_edges_within_the_tolerance():
    times = np.linspace(0, 100e-9, 2001)
    wave = DRIVE / (1 + np.exp(-(times - 50e-9) / 1e-9))
    kept_times, kept = comparator.simplified(times, wave)
    assert len(kept_times) < 200
    assert np.abs(np.interp(times, kept_times, kept) - wave).max() <= comparator.PWL_TOLERANCE * 1.01


def test_an_undecided_window_search_of_the_flip_flop_fails():
    figures = comparator.measure(values(), DRIVE)
    flop = {"lead_trip": 0.0, "flop_large_q": 1.8, "flop_delay_large": 262e-12,
            "flop_window": figures["gain"] * comparator.RESOLUTION_HIGH}
    with pytest.raises(BenchError, match="undecided"):
        comparator.flop_figures(flop, figures, DRIVE)
    flop["flop_window"] = 29.5e-12
    found = comparator.flop_figures(flop, figures, DRIVE)
    assert found["resolution_flop_uv"] == pytest.approx(29.5e-12 / figures["gain"] * 1e6)


# THE COMMAND

def command(tmp_path, header=None, netlist=None, seed="", **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_SEED=seed, **extra)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run([sys.executable, "-m", "fogsize.benches.comparator"], env=environment,
                          capture_output=True, text=True)


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.8\n.temp 27\n" + ngspice.library("tt"))
    return path


def netlist(tmp_path, transform=lambda text: text, name="cells.spice"):
    texts = cells.render_all(sizes.load())
    path = tmp_path / name
    path.write_text(transform("\n".join(texts[name] for name in ("vtc", "tdc_flop", "comparator"))))
    return path


def test_the_command_fails_without_its_environment(tmp_path):
    ran = command(tmp_path)
    assert ran.returncode != 0 and "SIGNOFF_HEADER" in ran.stderr


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    garbled = netlist(tmp_path, lambda text: text.replace(".ends comparator", "xbroken a b nosuchcell\n.ends comparator"))
    ran = command(tmp_path, header(tmp_path), garbled, seed="1")
    assert ran.returncode != 0 and "comparator:" in ran.stderr


def test_a_sample_prints_its_offset_alone(tmp_path):
    ran = command(tmp_path, header(tmp_path), netlist(tmp_path), seed="1")
    assert ran.returncode == 0, ran.stderr
    assert "offset_mv = " in ran.stdout and "resolution_uv" not in ran.stdout


def test_a_planted_offset_still_gives_the_time_gain(tmp_path):
    # 3 mV in series with vinp, against it, moves the trip point by +3 mV; the
    # cases placed about it must still straddle it and give the clean time gain
    planted = netlist(tmp_path, lambda text: text.replace(
        "xsignal vinp compare", "vplanted vinp vinp_planted 3m\nxsignal vinp_planted compare"), "planted.spice")
    counts = {"trip_steps": 13, "bracket_steps": 5, "resolution_steps": 2}
    folder = tmp_path / "run"
    found = {}
    for name, path in (("clean", netlist(tmp_path)), ("planted", planted)):
        names = netlists.names(path, netlists.schematic(sizes.load()))
        values = ngspice.run(comparator.deck(str(header(tmp_path)), str(path), VCM, True, names, counts),
                             folder / name, expect=comparator.expected(True), name="comparator")
        found[name] = values
    gains = {name: comparator.time_gain(values, DRIVE) for name, values in found.items()}
    assert found["planted"]["trip"] - found["clean"]["trip"] == pytest.approx(3e-3, abs=20e-6)
    assert gains["planted"] == pytest.approx(gains["clean"], rel=0.02)


def test_the_falling_window_of_the_flip_flop_alone():
    figures = comparator.measure(values(), DRIVE)
    flop = {"lead_trip": 0.0, "flop_large_q": 0.0, "flop_delay_large": 203e-12, "flop_window": 34.8e-12}
    found = comparator.flop_figures(flop, figures, DRIVE, "down")
    assert found["resolution_flop_down_uv"] == pytest.approx(34.8e-12 / figures["gain"] * 1e6)
    assert "resolution_flop_uv" not in found
    # a falling case that ends high took the wrong decision
    flop["flop_large_q"] = DRIVE
    with pytest.raises(BenchError, match="lags"):
        comparator.flop_figures(flop, figures, DRIVE, "down")


def test_the_falling_deck_presets_the_flip_flop_high():
    times = np.linspace(0, 400e-9, 401)
    data = np.where(times > 300e-9, DRIVE, 0.0)
    clock = np.where(times > 301e-9, DRIVE, 0.0)
    up = comparator.flop_deck("h.spice", "n.spice", (times, data, clock), DRIVE, 1e-6, "up")
    down = comparator.flop_deck("h.spice", "n.spice", (times, data, clock), DRIVE, 1e-6, "down")
    assert "fall=1" in down and "fall=1" not in up
    # the falling deck's first data copy rises in the first cycle; the rising deck's stays low
    first_data = [line for line in down.split("vdata")[1].splitlines() if line.startswith("+ ")][:4]
    assert any(float(line.split()[2]) > DRIVE / 2 for line in first_data)
    assert "lead_trip + 1" not in up and "lead_trip +" in down
