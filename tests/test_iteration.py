import math

import numpy as np
import pytest

from fogsize import behavioural, extracted, sizer
from fogsize.sizer import iteration
from fogsize.sizer.array import bridge_trim
from fogsize.sizer.iteration import Constraint, IterationError

CORNERS = ("tt", "ss_cold", "ff_hot")


def write_run(out, bench, name, text, log="post.log"):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


# SIGNOFF'S RUN FOLDERS
def test_runs_are_read_by_corner_and_parameters(tmp_path):
    write_run(tmp_path, "conversion", "ss_cold_bits_6.0", "conversion of 3 inputs\nheadroom_mv = 301.5\nkick_error_at = delay\n")
    write_run(tmp_path, "conversion", "ss_cold_bits_10.0", "headroom_mv = 280\n")
    figures = iteration.read_sim(tmp_path, ("conversion",), CORNERS)
    assert figures["conversion.headroom_mv"] == {"ss_cold bits=6": 301.5, "ss_cold bits=10": 280.0}
    assert figures["conversion.kick_error_at"] == {"ss_cold bits=6": "delay"}


@pytest.mark.parametrize("first, second", [(0.2306, 0.287), (0.287, 0.2306)])
def test_mismatch_samples_give_their_least_and_greatest_in_both_orders(tmp_path, first, second):
    write_run(tmp_path, "linearity", "ff_hot_sample_1", f"dnl_lsb = {first}\n", "command.log")
    write_run(tmp_path, "linearity", "ff_hot_sample_2", f"dnl_lsb = {second}\n", "command.log")
    figures = iteration.read_sim(tmp_path, ("linearity",), CORNERS)
    assert figures["linearity.dnl_lsb"]["ff_hot"] == (0.2306, 0.287)


def test_a_sample_without_the_figure_fails(tmp_path):
    write_run(tmp_path, "linearity", "ff_hot_sample_1", "dnl_lsb = 0.2\n", "command.log")
    write_run(tmp_path, "linearity", "ff_hot_sample_2", "inl_lsb = 0.2\n", "command.log")
    with pytest.raises(IterationError, match="missing or not a number in a sample"):
        iteration.read_sim(tmp_path, ("linearity",), CORNERS)


def test_a_run_that_did_not_finish_fails(tmp_path):
    (tmp_path / "spec" / "noise" / "ff_hot").mkdir(parents=True)
    with pytest.raises(IterationError, match="did not finish"):
        iteration.read_sim(tmp_path, ("noise",), CORNERS)


def test_a_run_that_printed_no_figure_fails(tmp_path):
    write_run(tmp_path, "noise", "ff_hot", "Traceback (most recent call last):\nBenchError: no data\n", "command.log")
    with pytest.raises(IterationError, match="holds no figures"):
        iteration.read_sim(tmp_path, ("noise",), CORNERS)


def test_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(IterationError, match="left no run of supply"):
        iteration.read_sim(tmp_path, ("supply",), CORNERS)


def test_a_folder_of_no_corner_or_garbled_parameters_fails(tmp_path):
    write_run(tmp_path, "supply", "nokit_corner", "core_power_uw = 5\n")
    with pytest.raises(IterationError, match="names no corner"):
        iteration.read_sim(tmp_path, ("supply",), CORNERS)
    with pytest.raises(IterationError, match="cannot be read"):
        iteration.run_place("ss_cold_bits", CORNERS)


def test_the_residue_is_referred_to_each_runs_lsb():
    figures = iteration.derive({"conversion.reset_difference_mv": {"ss_cold bits=10": -1.316},
                                "conversion.lsb_mv": {"ss_cold bits=10": 0.386}})
    assert figures["conversion.residue_lsb"]["ss_cold bits=10"] == pytest.approx(3.409, abs=1e-3)


def test_a_residue_without_its_lsb_fails():
    with pytest.raises(IterationError, match="no reset difference or LSB"):
        iteration.derive({"conversion.reset_difference_mv": {"ss_cold bits=10": -1.316}, "conversion.lsb_mv": {}})


# JUDGING
NOISE = Constraint("noise", "noise.input_noise_uv", 120.0, "max")
HEADROOM = Constraint("headroom", "conversion.headroom_mv", 150.0, "min", at=(("bits", (10, 6)),))


def headroom(values):
    places = ["ss_cold bits=10", "ff_hot bits=10", "ss_cold bits=6", "ff_hot bits=6"]
    return {"conversion.headroom_mv": dict(zip(places, values))}


@pytest.mark.parametrize("values, place", [((100.0, 110.0), "ff_hot"), ((110.0, 100.0), "ss_cold")])
def test_the_worst_corner_of_a_max_in_both_orders(values, place):
    [result] = iteration.judge([NOISE], {"noise.input_noise_uv": dict(zip(iteration.CORNERS, values))})
    assert (result.value, result.place) == (110.0, place)


@pytest.mark.parametrize("values, place", [((200.0, 190.0, 180.0, 170.0), "ff_hot bits=6"),
                                           ((170.0, 180.0, 190.0, 200.0), "ss_cold bits=10")])
def test_the_worst_place_of_a_min_in_both_orders(values, place):
    [result] = iteration.judge([HEADROOM], headroom(values))
    assert (result.value, result.place) == (170.0, place)


def test_just_past_a_bound_is_broken_and_at_it_holds():
    [past] = iteration.judge([NOISE], {"noise.input_noise_uv": {"ss_cold": 120.01, "ff_hot": 90.0}})
    [at] = iteration.judge([NOISE], {"noise.input_noise_uv": {"ss_cold": 120.0, "ff_hot": 90.0}})
    assert not past.holds and at.holds
    [low] = iteration.judge([HEADROOM], headroom((149.99, 200.0, 200.0, 200.0)))
    assert not low.holds


def test_a_magnitude_counts_either_sign():
    carry = Constraint("carry", "linearity.carry_31_lsb", 0.05, "max", corners=("tt",), magnitude=True)
    [result] = iteration.judge([carry], {"linearity.carry_31_lsb": {"tt": -0.06}})
    assert result.value == pytest.approx(0.06) and not result.holds


def test_a_missing_place_or_figure_fails():
    with pytest.raises(IterationError, match="at ff_hot"):
        iteration.judge([NOISE], {"noise.input_noise_uv": {"ss_cold": 90.0}})
    with pytest.raises(IterationError, match="no run gave"):
        iteration.judge([NOISE], {})


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(IterationError, match="not a number"):
        iteration.judge([NOISE], {"noise.input_noise_uv": {"ss_cold": "delay", "ff_hot": 90.0}})


@pytest.mark.parametrize("first, second", [(100.0, 140.0), (140.0, 100.0)])
def test_the_binding_constraint_in_both_orders(first, second):
    figures = {"noise.input_noise_uv": {"ss_cold": first, "ff_hot": 90.0},
               "conversion.headroom_mv": {place: second * 1.2 for place in headroom((0,) * 4)["conversion.headroom_mv"]}}
    results = iteration.judge([NOISE, HEADROOM], figures)
    expected = "noise" if first / 120 > 150 / (second * 1.2) else "headroom"
    assert iteration.binding(results).constraint.name == expected


# DESCENT ON STAND-IN FIGURES
POWER = Constraint("core_power", "supply.core_power_uw", 8.0, "max")


def stand_in(powers, noises):
    """A measure that reads the next power and noise from the lists."""
    def measure(index, corrections, design):
        figures = {"supply.core_power_uw": {corner: powers[index - 1] for corner in iteration.CORNERS},
                   "noise.input_noise_uv": {corner: noises[index - 1] for corner in iteration.CORNERS}}
        return figures, f"stand-in {index}", 0.0
    return measure


def descend(powers, noises, iterations=iteration.ITERATIONS):
    return iteration.descend({"step": 0}, lambda corrections: {}, stand_in(powers, noises), [NOISE, POWER],
                             lambda corrections, design, figures: {"step": corrections["step"] + 1},
                             iterations=iterations)


def test_a_step_that_saves_under_two_percent_stops_the_descent():
    history, chosen = descend([5.0, 4.0, 3.0, 2.95, 1.0, 1.0, 1.0, 1.0], [90.0] * 8)
    assert len(history) == 4 and chosen.index == 4


def test_a_step_that_saves_two_percent_goes_on():
    history, _ = descend([5.0, 4.89, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0], [90.0] * 8)
    assert len(history) == 4


def test_a_first_cut_that_holds_every_constraint_still_steps_down():
    history, chosen = descend([5.0, 3.0, 2.99] + [1.0] * 5, [80.0] * 8)
    assert history[0].held and chosen.index == 3 and chosen.power == 2.99


def test_a_constraint_that_never_holds_ends_at_the_count_and_names_it():
    with pytest.raises(iteration.Unconverged, match=r"after 8 iterations still broken: noise \(noise.input_noise_uv 130"):
        descend([5.0 - 0.5 * k for k in range(8)], [130.0] * 8)


def test_a_broken_last_iteration_fails_though_an_earlier_one_held():
    with pytest.raises(iteration.Unconverged, match="after 3 iterations"):
        descend([5.0, 4.0, 3.0], [90.0, 100.0, 125.0], iterations=3)


def test_the_chosen_iteration_is_the_least_power_that_holds():
    history, chosen = descend([5.0, 3.0, 2.0, 1.99, 1.0, 1.1, 1.0, 1.0], [90.0, 90.0, 125.0, 100.0] + [90.0] * 4)
    assert len(history) == 6 and chosen.index == 5


def test_a_missing_figure_stops_the_descent():
    def measure(index, corrections, design):
        return {"supply.core_power_uw": {"ss_cold": 5.0}}, "stand-in", 0.0
    with pytest.raises(IterationError, match="no run gave noise.input_noise_uv"):
        iteration.descend({}, lambda corrections: {}, measure, [NOISE, POWER], lambda *found: {})


def test_a_garbled_power_stops_the_descent():
    def measure(index, corrections, design):
        return {"supply.core_power_uw": {"ss_cold": 5.0, "ff_hot": "nan"},
                "noise.input_noise_uv": {"ss_cold": 90.0, "ff_hot": 90.0}}, "stand-in", 0.0
    with pytest.raises(IterationError, match="not a power"):
        iteration.descend({}, lambda corrections: {}, measure, [NOISE], lambda *found: {})


# BRIDGE TRIM
def array_weights(bridge_units, parasitic_units):
    """Bit weights at vout of the split array in units of C_U, from the capacitor network."""
    lines = [f"c{k} bottom{k} vx {2 ** k}" for k in range(5)] + ["cdl vrefn vx 1"]
    lines += [f"c{k} bottom{k} vout {2 ** (k - 5)}" for k in range(5, 10)] + ["cdm vrefn vout 1"]
    lines += [f"cs vx vout {bridge_units}", f"cpx vx vss {parasitic_units}"]
    found = [(a, b, float(value)) for _, a, b, value in (line.split() for line in lines)]
    return extracted.bit_weights(extracted.weights(found))


def test_the_bridge_trim_recovers_a_known_parasitic():
    weights = array_weights(32 / 31, 0.5)
    parasitic = bridge_trim(list(weights), 32 / 31)
    assert (32 + parasitic) / 31 == pytest.approx((32 + 0.5) / 31, rel=1e-3)


def test_the_trimmed_bridge_clears_the_carry():
    trimmed = (32 + bridge_trim(list(array_weights(32 / 31, 0.5)), 32 / 31)) / 31
    dnl, _ = behavioural.linearity(array_weights(trimmed, 0.5))
    untrimmed, _ = behavioural.linearity(array_weights(32 / 31, 0.5))
    assert abs(behavioural.carry_dnl(untrimmed, 31)) > 0.1
    assert abs(behavioural.carry_dnl(dnl, 31)) < 0.005


def test_bridge_trim_refuses_weights_that_are_not_positive():
    with pytest.raises(sizer.SizingError, match="not all positive"):
        bridge_trim([1.0, 2.0, 4.0, 0.0, 16.0, 32.0], 1.0)
    with pytest.raises(sizer.SizingError, match="fewer than 6"):
        bridge_trim([1.0, 2.0], 1.0)


# CORRECTIONS
DESIGN = {
    "estimate": {"noise": {"ss_cold_ramp_uv": 50.0, "ff_hot_ramp_uv": 60.0, "ss_cold_precharge_uv": 40.0,
                           "ff_hot_precharge_uv": 40.0, "ss_cold_m6_uv": 30.0, "ff_hot_m6_uv": 30.0},
                 "resolution": {"uv_unscaled": 20.0}},
    "comparator": {"r1": {"ramp_ns": 500.0}},
    "dac": {"unit": {"effective_area_um2": 26.0}, "bridge": {"effective_area_um2": 26.0 * 32 / 31}},
}
FIRST = iteration.first_corrections({"ramp": 2.0, "precharge": 2.0, "m6": 1.0})


def measured(ramp=(50.0, 60.0), residue=3.4):
    figures = {f"noise.{term}_uv": {"ss_cold": value, "ff_hot": value}
               for term, value in (("precharge", 20.0), ("m6", 15.0))}
    figures["noise.ramp_uv"] = dict(zip(iteration.CORNERS, ramp))
    figures["comparator.decision_ns"] = {"ss_cold": 650.0, "ff_hot": 400.0}
    figures["comparator.resolution_uv"] = {"ss_cold": 14.0, "ff_hot": 10.0}
    figures["conversion.residue_lsb"] = {"ss_cold bits=10": residue, "ff_hot bits=10": 0.1}
    figures["conversion.lsb_mv"] = {"ss_cold bits=10": 0.386, "ff_hot bits=10": 0.392}
    weights = array_weights(32 / 31, 0.5)
    figures.update({f"linearity.weight_bit{k}": {"tt": float(weights[k])} for k in range(10)})
    return figures


@pytest.mark.parametrize("ramp, ratio", [((100.0, 60.0), 4.0), ((50.0, 120.0), 4.0)])
def test_the_noise_scale_takes_the_worse_corner_in_both_orders(ramp, ratio):
    new = iteration.update(FIRST, DESIGN, measured(ramp), 150.0, 0.5)
    assert new["noise_scale"]["ramp"] == pytest.approx(2.0 * ratio * iteration.GUARD ** 2)
    assert new["noise_scale"]["precharge"] == pytest.approx(2.0 * 0.25 * iteration.GUARD ** 2)


def test_the_decision_and_resolution_scales():
    new = iteration.update(FIRST, DESIGN, measured(), 150.0, 0.5)
    # the next decision estimate, ramp_scale ramp + 150 ns, is the measured 650 ns with the guard
    assert new["ramp_scale"] * 500.0 + 150.0 == pytest.approx(650.0 * iteration.GUARD)
    assert new["resolution_scale"] == pytest.approx(14.0 / 20.0)


def test_the_top_plate_switch_grows_for_a_residue_over_the_aim_only():
    start = 250.0 / 0.386  # the LSB of the corner whose residue is over the aim
    grown = iteration.update(FIRST, DESIGN, measured(residue=3.4), 150.0, 0.5)
    kept = iteration.update(FIRST, DESIGN, measured(residue=0.15), 150.0, 0.5)
    assert grown["top_scale"] == pytest.approx(math.log(start / 0.2) / math.log(start / 3.4))
    assert kept["top_scale"] == 1.0


def test_the_parasitic_on_vx_comes_from_the_weights():
    new = iteration.update(FIRST, DESIGN, measured(), 150.0, 0.5)
    assert new["vx_parasitic_ff"] == pytest.approx(0.5 * 26.0 * iteration.geometry.MIM_FF_PER_UM2, rel=1e-3)


def test_the_corrections_are_those_that_the_record_gives_back(tmp_path):
    new = iteration.update(FIRST, DESIGN, measured(), 150.0, 0.5)
    path = tmp_path / "iteration.toml"
    path.write_text(iteration.render_record([], iteration.Candidate(2, new), "candidate 2"))
    assert iteration.read_record(path) == new


def test_a_missing_noise_term_fails_the_update():
    figures = measured()
    del figures["noise.m6_uv"]
    with pytest.raises(IterationError, match="noise.m6_uv"):
        iteration.update(FIRST, DESIGN, figures, 150.0, 0.5)


def test_a_decision_inside_the_flop_delay_fails_the_update():
    figures = measured()
    figures["comparator.decision_ns"]["ss_cold"] = 120.0
    with pytest.raises(IterationError, match="leaves no ramp"):
        iteration.update(FIRST, DESIGN, figures, 150.0, 0.5)


# RECORD
def test_the_record_gives_back_the_chosen_corrections(tmp_path):
    history, chosen = descend([5.0, 4.0, 3.99] + [1.0] * 5, [90.0] * 8)
    for found in history:
        found.corrections = FIRST
    path = tmp_path / "iteration.toml"
    path.write_text(iteration.render_record(history, chosen, "make size"))
    assert path.read_text().startswith("# generated by python3 -m fogsize.sizer.iteration")
    assert iteration.read_record(path) == FIRST


def test_a_record_without_a_chosen_iteration_fails(tmp_path):
    path = tmp_path / "iteration.toml"
    path.write_text("[[iteration]]\nindex = 1\n")
    with pytest.raises(IterationError, match="no \\[chosen\\]"):
        iteration.read_record(path)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "iteration.toml"
    path.write_text("[chosen\nnoise_scale = 1\n")
    with pytest.raises(IterationError):
        iteration.read_record(path)
    path.write_text('[chosen]\nnoise_scale = { ramp = 1.0, precharge = -1.0, m6 = 1.0 }\nramp_scale = 1.0\n'
                    'resolution_scale = 1.0\ntop_scale = 1.0\nvx_parasitic_ff = 0.0\n')
    with pytest.raises(IterationError, match="precharge"):
        iteration.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(IterationError):
        iteration.read_record(tmp_path / "none.toml")


def test_a_finished_measurement_is_read_again_only_for_the_same_candidate(tmp_path):
    record = iteration.render_record([], iteration.Candidate(2, FIRST), "candidate 2")
    (tmp_path / "measured.toml").write_text(f'record = {iteration.json.dumps(record)}\ncpu_s = 812.5\n')
    assert iteration.measured_before(tmp_path, record) == 812.5
    other = iteration.render_record([], iteration.Candidate(2, dict(FIRST, top_scale=1.5)), "candidate 2")
    assert iteration.measured_before(tmp_path, other) is None
    assert iteration.measured_before(tmp_path / "none", record) is None


def test_the_sizing_note_tables_every_recorded_iteration():
    design = {"comparator": {"c1": {"pf": 1.2}, "cmp_load": {"ff": 150.0}, "r1": {"l": 100.0}},
              "dac": {"switch_top": {"wn": 1.3, "wp": 25.0}, "bridge": {"w": 4.75, "l": 4.75}},
              "estimate": {"power": {"total_uw": 3.0}}}
    history, chosen = iteration.descend(FIRST, lambda corrections: design, stand_in([5.0, 4.0, 3.99], [90.0] * 3),
                                        [NOISE, POWER], lambda corrections, design, figures: corrections)
    record = iteration.tomllib.loads(iteration.render_record(history, chosen, "make size"))
    text = sizer.report.iteration_section(record)
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert len(rows) == 3
    assert "| 1 | 5.000 | 1.200 | 150.0 | 100.00 | 1.30 / 25.00 | 4.75 / 4.75 | noise 90 at ss_cold (x1.33) | none |" in rows[0]
    assert "iteration 3" in text
