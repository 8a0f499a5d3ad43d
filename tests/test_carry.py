import dataclasses

import numpy as np
import pytest

from fogsize import behavioural, sequencer, spec
from fogsize.benches import carry
from fogsize.benches.common import BenchError
from fogsize.cells import BIT_PORTS

BINARY = 2.0 ** np.arange(10)
VDD, VCM = 1.8, 0.9
TICK = 100e-9
STEP = 5e-9
LSB = 0.4e-3  # V at vout
WINDOW_TICKS = 11
LAG = 2 * STEP  # vout answers each control edge two samples late, as the core does


def cs_equals_cu():
    """Weights of the split array with C_S drawn as one unit and no parasitics."""
    bit_weights, vin = behavioural.weights(np.ones(32), np.ones(32), 1.0)
    return bit_weights, vin


def hand(bit_weights=BINARY, places=carry.PLACES, positions=None):
    return carry.behavioural_conversions(bit_weights, places, positions)


def index_of(place):
    return 1 + carry.PLACES.index(place)


PLACED = [16.5, 31.5, 33.5, 511.5, 513.5]  # the places' inputs on binary weights



def shifted(conversions, shifts, means=None, decisions=None):
    """The conversions with residues (and means) of the trials of some codes moved, or decisions set."""
    means, decisions = means or {}, decisions or {}
    found = []
    for item in conversions:
        trials = []
        for trial in item.trials:
            residue = trial.residue + shifts.get(trial.code, 0.0)
            mean = trial.mean + shifts.get(trial.code, 0.0) + means.get((item.index, trial.bit), 0.0)
            high = decisions.get((item.index, trial.bit), trial.high)
            trials.append(dataclasses.replace(trial, residue=residue, mean=mean, high=high))
        found.append(dataclasses.replace(item, trials=tuple(trials)))
    return found


def everywhere(conversions, offset):
    """Every residue and mean moved by the same offset, the decisions kept."""
    return [dataclasses.replace(item, trials=tuple(
        dataclasses.replace(trial, residue=trial.residue + offset, mean=trial.mean + offset)
        for trial in item.trials)) for item in conversions]


# HAND CASE

def test_cs_equal_to_cu_gives_the_hand_dnl_at_the_32_code_carries():
    bit_weights, vin = cs_equals_cu()
    found = carry.judge(hand(bit_weights), vin / (bit_weights[-1] / 512))
    # the LSB side weighs 32/33 of its ideal, so code 31 is 32 - 31 * 32/33 wide
    assert found["dnl"][31] == pytest.approx(32 - 31 * 32 / 33 - 1, abs=1e-9)
    assert found["dnl"][31] == pytest.approx(0.94, abs=0.005)
    assert found["dnl"][511] == pytest.approx(found["dnl"][31], abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.9394, abs=1e-4)
    assert carry.behavioural_dnl(bit_weights, carry.CARRIES) == pytest.approx(found["dnl"])


def test_each_placed_conversion_gives_its_two_transitions():
    found = carry.judge(hand(), 1024.0)
    assert found["dnl"] == pytest.approx({31: 0.0, 32: 0.0, 511: 0.0, 512: 0.0}, abs=1e-12)
    first, second = found["used"][511]
    assert (first.code, second.code) == (511, 512)
    assert first.conversion == second.conversion == index_of((511, 0.5))


def test_a_trial_code_keeps_the_decided_bits_and_sets_the_tried_one():
    assert carry.trial_code(511, 9) == 512
    assert carry.trial_code(511, 0) == 511
    assert carry.trial_code(512, 0) == 513
    assert carry.trial_code(0b0000011110, 0) == 31


# THE ROW

def test_just_past_the_row_fails_and_just_inside_passes():
    limit = spec.load().row("dnl_carry").max
    # the LSB side scaled so that code 31 is 1 + dnl wide
    for dnl, fails in ((limit + 0.001, True), (limit - 0.001, False)):
        bit_weights = BINARY.copy()
        bit_weights[:5] *= 1 - dnl / 31
        found = carry.judge(hand(bit_weights), 1024.0)
        assert found["dnl_lsb"] == pytest.approx(dnl, abs=1e-9)
        assert (found["dnl_lsb"] > limit) == fails


@pytest.mark.parametrize("order", [(0.2, 0.4, 0.6, 0.8), (0.8, 0.6, 0.4, 0.2)])
def test_the_worst_of_four_unequal_carries_in_both_orders(order):
    d31, d32, d511, d512 = order
    # T(31), T(33), T(511) and T(513) come from low decisions at residue -0.5 and are moved down, so each stays low
    conversions = shifted(hand(), {31: -d31, 33: -d32, 511: -d511, 513: -d512})
    found = carry.judge(conversions, 1024.0)
    assert found["dnl"] == pytest.approx({31: d31, 32: -d32, 511: d511, 512: -d512}, abs=1e-9)
    worst = 512 if order[-1] > order[0] else 31
    assert found["worst_code"] == worst
    assert found["dnl_lsb"] == pytest.approx(max(order))


# VOID RULES

def test_a_trial_still_settling_voids_the_run_just_past_a_sixteenth():
    conversions = hand()
    # the MSB trial of the conversion at the middle of 511, whose residue is half an LSB
    index = index_of((511, 0.5))
    carry.judge(shifted(conversions, {}, means={(index, 9): 0.0620}), 1024.0)
    with pytest.raises(BenchError, match="still settling"):
        carry.judge(shifted(conversions, {}, means={(index, 9): 0.0630}), 1024.0)
    with pytest.raises(BenchError, match="still settling"):
        carry.judge(shifted(conversions, {}, means={(index, 9): -0.0630}), 1024.0)


def test_an_offset_that_every_trial_of_a_conversion_shares_is_not_settling():
    conversions = [dataclasses.replace(item, trials=tuple(dataclasses.replace(trial, mean=trial.mean + 0.1)
                                                          for trial in item.trials)) for item in hand()]
    # the large gaps' k takes a little of the offset, 0.1 over their residues
    ks, (departure, _) = carry.settling(conversions)
    assert all(common == pytest.approx(0.1, abs=0.01) for _, common in ks.values())
    assert abs(departure) < 0.02
    assert carry.judge(conversions, 1024.0)["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_k_is_taken_from_the_large_gaps():
    # a ramp that scales every gap by 0.97 departs nowhere
    conversions = [dataclasses.replace(item, trials=tuple(dataclasses.replace(trial, mean=0.97 * trial.residue)
                                                          for trial in item.trials)) for item in hand()]
    ks, (departure, _) = carry.settling(conversions)
    assert all(k == pytest.approx(0.97) for k, _ in ks.values())
    assert departure == pytest.approx(0.0, abs=1e-12)


def test_an_inverted_pair_voids_the_run():
    conversions = hand()
    index = index_of((511, 0.5))
    # its trial of code 510, residue -1.5, read as high, below its last trial's low decision at -0.5
    with pytest.raises(BenchError, match="inverted pair"):
        carry.judge(shifted(conversions, {}, decisions={(index, 1): True}), 1024.0)


def test_one_decision_against_its_residue_sign_is_not_a_fault():
    # a comparator trip of -0.6 LSB: high decisions at residues down to -0.1, every low one below
    found = carry.judge(everywhere(hand(), -0.6), 1024.0)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_transition_voids_the_run():
    conversions = [item for item in hand() if item.place != (33, 0.5)]
    with pytest.raises(BenchError, match="transition into code 33"):
        carry.judge(conversions, 1024.0)


@pytest.mark.parametrize("shift", [-0.4, 0.6, 1.4])
def test_transitions_moved_up_to_one_and_a_half_lsb_still_give_what_is_needed(shift):
    # every transition moved by the shift, as the inputs moved the other way
    moved = hand(positions=[position - shift for position in PLACED])
    assert carry.judge(moved, 1024.0)["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [-0.6, 1.6])
def test_transitions_moved_past_the_places_reach_void_the_run(shift):
    moved = hand(positions=[position - shift for position in PLACED])
    with pytest.raises(BenchError, match="no conversion gave the transition"):
        carry.judge(moved, 1024.0)


def test_inputs_at_the_middle_of_codes_32_and_512_miss_under_the_same_shift():
    # the places the architecture first gave: every conversion lands a code low and none tries 33 or 513
    middles = [16.5, 31.5, 32.5, 511.5, 512.5]
    moved = hand(positions=[position - 0.6 for position in middles])
    assert [item.code for item in moved] == [15, 30, 31, 510, 511]
    with pytest.raises(BenchError, match="transition into code 33"):
        carry.judge(moved, 1024.0)


def test_a_code_two_away_from_its_place_fails():
    positions = list(PLACED)
    positions[carry.PLACES.index((513, 0.5))] -= 2
    conversions = hand(positions=positions)
    assert conversions[carry.PLACES.index((513, 0.5))].code == 511
    with pytest.raises(BenchError, match="transition into code 513"):
        carry.judge(conversions, 1024.0)


def test_code_16_more_than_four_lsb_from_its_ideal_input_voids_the_run():
    assert carry.judge(everywhere(hand(), 3.99), 1024.0)["kickback_offset_lsb"] == pytest.approx(3.99)
    assert carry.judge(everywhere(hand(), -3.99), 1024.0)["kickback_offset_lsb"] == pytest.approx(-3.99)
    for offset in (4.01, -4.01):
        with pytest.raises(BenchError, match="code 16"):
            carry.judge(everywhere(hand(), offset), 1024.0)


# PLACING

def test_inputs_lie_at_their_places():
    assert carry.placed(BINARY, carry.PLACES) == pytest.approx(PLACED)
    weights = BINARY.copy()
    weights[:5] *= 0.5
    assert carry.placed(weights, ((31, 0.0), (32, 0.5))) == pytest.approx([15.5, 32.25])
    for place in ((0, 0.5), (1023, 0.0), (16, 1.0)):
        with pytest.raises(BenchError, match="no input"):
            carry.placed(BINARY, (place,))


def test_the_run_deck_puts_its_own_lines_first(tmp_path):
    body = carry.deck({"assumptions": {"vcm": VCM}})
    text = carry.run_deck(body, "/h/header.spice", "/n/core.spice", [0.1, 0.2], tmp_path, flat=True)
    lines = text.splitlines()
    assert lines[0].startswith("* carry bench")
    assert lines[1:5] == ['.include "/h/header.spice"', '.include "/n/core.spice"',
                          ".param fraction_0=0.100000000", ".param fraction_1=0.200000000"]
    assert "$ROOT" not in text and f"{tmp_path}/build/sequencer" in text
    assert "v(xdut.xcomparator_edge_p)" in text and "xcomparator.edge" not in text
    hierarchical = carry.run_deck(body, "h", "n", [0.1], tmp_path, flat=False)
    assert "v(xdut.xcomparator.edge_p)" in hierarchical
    with pytest.raises(BenchError, match="title"):
        carry.run_deck("* another deck\n.end\n", "h", "n", [0.1], tmp_path, flat=False)


# READING A RUN

def waves(positions, k=0.97, departures=None):
    """A run drawn by hand: sharp control edges, and a gap that is the trial's residue before compare rises.

    The first conversion converts the first input again. Once compare is
    high the gap is k times the residue, plus any departure of that trial;
    the reference side fires 500 ns after compare rises, and the vout side
    50 ns before it when vout lies above hold.
    """
    departures = departures or {}
    phase = sequencer.TICKS * TICK
    span = 13 * phase
    start = 2 * TICK
    positions = [positions[0], *positions]
    time_axis = np.arange(0, start + len(positions) * span + 4 * TICK, STEP)
    signals = {name: np.zeros_like(time_axis) for name in ("reset", "compare", "end_conv", *BIT_PORTS)}
    vout, hold = np.full_like(time_axis, VCM), np.full_like(time_axis, VCM)
    edge_p, edge_n = np.zeros_like(time_axis), np.zeros_like(time_axis)
    levels = behavioural.levels(BINARY)

    def span_of(t0, t1):
        return (time_axis >= t0 - STEP / 2) & (time_axis < t1 - STEP / 2)

    for index, position in enumerate(positions):
        first = start + index * span
        code = behavioural.convert(position, BINARY)
        signals["reset"][span_of(first, first + phase)] = VDD
        vout[span_of(first + phase + LAG, first + 2 * phase + LAG)] = VCM - position * LSB
        for step in range(10):
            bit = 9 - step
            begin = first + (2 + step) * phase
            rise = begin + (sequencer.TICKS - WINDOW_TICKS) * TICK
            kept = code >> bit & 1
            signals[f"bit{bit}"][span_of(begin, begin + phase if not kept else first + span)] = VDD
            residue = levels[carry.trial_code(code, bit)] - position
            vout[span_of(begin + LAG, rise + LAG)] = VCM + residue * LSB
            ramp = k * residue + departures.get((index, bit), 0.0)
            vout[span_of(rise + LAG, begin + phase + LAG)] = VCM + ramp * LSB
            signals["compare"][span_of(rise, begin + phase)] = VDD
            edge_n[span_of(rise + 500e-9, begin + phase)] = VDD
            lead = -50e-9 if residue > 0 else 50e-9
            edge_p[span_of(rise + 500e-9 + lead, begin + phase)] = VDD
        signals["end_conv"][span_of(first + 12 * phase, first + span)] = VDD
    data = {"time": time_axis, **{f"v({name})": values for name, values in signals.items()},
            "v(xdut.vout)": vout, "v(xdut.hold)": hold,
            "v(xdut.xcomparator.edge_p)": edge_p, "v(xdut.xcomparator.edge_n)": edge_n}
    return data


SETTINGS = {"vdd": VDD, "tick": TICK, "bits": 10}


def test_residues_means_and_decisions_are_read_from_the_waveforms():
    positions = PLACED
    found = carry.read_conversions(waves(positions), SETTINGS, carry.PLACES, positions)
    expected = hand(positions=positions)
    assert [item.code for item in found] == [16, 31, 33, 511, 513]
    for got, want in zip(found, expected):
        assert got.lsb_mv == pytest.approx(LSB * 1e3, rel=1e-9)
        for trial, ideal in zip(got.trials, want.trials):
            assert (trial.bit, trial.code, trial.high) == (ideal.bit, ideal.code, ideal.high)
            assert trial.residue == pytest.approx(ideal.residue, abs=1e-9)
            # the gap steps to k times the residue as compare rises, within one sample
            assert trial.mean == pytest.approx(0.97 * ideal.residue, abs=0.01 * abs(ideal.residue) + 1e-6)
    assert carry.judge(found, 1024.0)["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_a_drawn_trial_that_drifts_in_its_ramp_voids_the_run():
    positions = PLACED
    index = index_of((513, 0.5))
    found = carry.read_conversions(waves(positions, departures={(index, 9): 0.1}), SETTINGS, carry.PLACES, positions)
    with pytest.raises(BenchError, match="still settling"):
        carry.judge(found, 1024.0)


def write_run(folder, data):
    folder.mkdir(exist_ok=True)
    names = ["time", *carry.probes()]
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / carry.DATA).write_text("\n".join(lines) + "\n")
    (folder / "carry.log").write_text(
        f"setting_vdd = {VDD}\nsetting_vcm = {VCM}\nsetting_bits = 10\nsetting_tick = {TICK}\n"
        "setting_input_range = 0.5\nTotal analysis time (seconds) = 12.5\n")


def test_a_run_folder_is_read_whole(tmp_path):
    positions = PLACED
    write_run(tmp_path, waves(positions))
    found, analysis = carry.read_run(tmp_path, carry.PLACES, positions)
    assert [item.code for item in found] == [16, 31, 33, 511, 513]
    assert analysis == 12.5


def test_a_missing_or_garbled_run_fails(tmp_path):
    positions = PLACED
    with pytest.raises(BenchError, match="no such file"):
        carry.read_run(tmp_path, carry.PLACES, positions)
    write_run(tmp_path, waves(positions))
    text = (tmp_path / carry.DATA).read_text().splitlines()
    (tmp_path / carry.DATA).write_text("\n".join(text[:500] + ["1.0e-6 oops"] + text[501:]) + "\n")
    with pytest.raises(BenchError, match="not numbers"):
        carry.read_run(tmp_path, carry.PLACES, positions)
    (tmp_path / carry.DATA).unlink()
    with pytest.raises(BenchError, match="no such file"):
        carry.read_run(tmp_path, carry.PLACES, positions)
    write_run(tmp_path, waves(positions))
    (tmp_path / "carry.log").write_text("setting_vdd = 1.8\n")
    with pytest.raises(BenchError, match="lacks"):
        carry.read_run(tmp_path, carry.PLACES, positions)


def test_a_run_with_a_conversion_missing_fails():
    positions = PLACED
    with pytest.raises(BenchError, match="conversions ended"):
        carry.read_conversions(waves(positions[:-1]), SETTINGS, carry.PLACES, positions)


def test_the_bench_needs_the_10_bit_mode(tmp_path):
    positions = PLACED
    write_run(tmp_path, waves(positions))
    log = (tmp_path / "carry.log").read_text().replace("setting_bits = 10", "setting_bits = 6")
    (tmp_path / "carry.log").write_text(log)
    with pytest.raises(BenchError, match="10"):
        carry.read_run(tmp_path, carry.PLACES, positions)


# SECOND METHOD

def fake_runs(monkeypatch, truth, calls=None):
    """Conversions that reach code n exactly from the input truth[n], with no ngspice."""
    monkeypatch.setattr(carry, "weights", lambda *arguments: (BINARY, 1024.0, 1.0))

    def above(folder, header, netlist, position, code, vin_weight, lsb, root):
        if calls is not None:
            calls.append(folder.name)
        return position >= truth[code]

    monkeypatch.setattr(carry, "above", above)


def test_bisection_closes_on_each_transition(monkeypatch, tmp_path):
    truth = {31: 31.37, 32: 32.41, 33: 33.2}
    calls = []
    fake_runs(monkeypatch, truth, calls)
    brackets = carry.bisect(tmp_path, "h", "n", VCM, {31: 31.0, 32: 32.0, 33: 33.0}, jobs=2)
    for code, (low, high) in brackets.items():
        assert low <= truth[code] < high
        assert high - low == pytest.approx(2 * carry.BRACKET / 2 ** carry.BISECTION_STEPS)
    # two ends and the steps for each, each run in a folder of its own
    assert len(calls) == len(set(calls)) == 3 * (2 + carry.BISECTION_STEPS)


def test_a_bracket_that_misses_widens_and_one_that_never_holds_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {511: 513.6})
    (low, high), = carry.bisect(tmp_path, "h", "n", VCM, {511: 511.0}).values()
    assert low <= 513.6 < high
    fake_runs(monkeypatch, {511: 520.0})
    with pytest.raises(BenchError, match="T\\(511\\)"):
        carry.bisect(tmp_path, "h", "n", VCM, {511: 511.0})


def test_the_methods_are_compared_on_the_dnl():
    found = carry.judge(hand(), 1024.0)
    # a shift that every transition shares is no difference
    brackets = {n: (n + 0.19, n + 0.21) for n in (31, 32, 33, 511, 512, 513)}
    rows, largest = carry.compare(found, brackets)
    assert largest == pytest.approx(0.0, abs=1e-12)
    assert rows[0]["shifts"] == pytest.approx([0.2, 0.2])
    brackets[512] = (512.09, 512.11)
    rows, largest = carry.compare(found, brackets)
    assert largest == pytest.approx(0.1)
    row = {item["code"]: item for item in rows}
    assert row[511]["bisection"] == pytest.approx(-0.1) and row[511]["residues"] == pytest.approx(0.0)
    assert row[512]["difference"] == pytest.approx(0.1)
    assert row[31]["difference"] == pytest.approx(0.0, abs=1e-12)
    record = carry.render_record(rows, largest, brackets, "make characterise", "ss_cold")
    assert record.startswith("# generated by python3 -m fogsize.benches.carry bisect")
    assert "agrees = false" in record
