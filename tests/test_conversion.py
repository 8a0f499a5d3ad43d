import numpy as np
import pytest

from fogsize import behavioural, sequencer, sizes
from fogsize.benches import conversion
from fogsize.benches.conversion import BenchError
from fogsize.cells import BIT_PORTS

TICK = 100e-9
STEP = 5e-9
VDD, VCM = 1.8, 0.9
LSB = 0.44e-3
RANGE = 0.5
QUARTER = RANGE / 1024 / 4 * 1e6  # a quarter LSB at the input, uV


def waves(bits=2, codes=(1, 2, 3), window_ticks=11, short=None, dips=None, kicks=None, injection=2e-3,
          hold_kicks=None, hold_injection=None, drifts=None, decision=600e-9):
    """A run of the bench drawn by hand: sharp control edges, a vout that steps at each edge.

    short names a trial (conversion, trial) whose compare window is one step
    shorter; dips maps a rail net to its lowest level; kicks maps a trial to
    the step of vout at its compare edge (default 10 mV), and hold_kicks to
    that of hold (default the same as vout's); drifts maps a trial to a
    further step of vout a tenth of a microsecond after the compare edge.
    The reference side fires decision after the edge, and the vout side
    50 ns before it when vout is above hold, 50 ns after it when below.
    """
    phase = sequencer.TICKS * TICK
    span = (bits + 3) * phase
    start = 2 * TICK
    time_axis = np.arange(0, start + len(codes) * span + 4 * TICK, STEP)
    low = np.zeros_like(time_axis)
    signals = {name: low.copy() for name in ("reset", "compare", "end_conv", *BIT_PORTS)}
    vout = np.full_like(time_axis, VCM)
    hold = np.full_like(time_axis, VCM)
    clock, data = low.copy(), low.copy()
    kicks, hold_kicks, drifts = kicks or {}, hold_kicks or {}, drifts or {}
    hold_injection = injection if hold_injection is None else hold_injection

    # edges fall half way between samples, clear of rounding
    def span_of(t0, t1):
        return (time_axis >= t0 - STEP / 2) & (time_axis < t1 - STEP / 2)

    # vout answers each control edge two samples late, as the core does
    lag = 2 * STEP
    for k, code in enumerate(codes):
        first = start + k * span
        signals["reset"][span_of(first, first + phase)] = VDD
        vout[span_of(first + phase + lag, first + span)] = VCM + injection
        hold[span_of(first + phase + lag, first + span)] = VCM + hold_injection
        level = VCM + injection - 0.2
        vout[span_of(first + phase + TICK + lag, first + span)] = level
        end = first + (bits + 2) * phase
        signals["bit9"][span_of(first + 2 * phase, end)] = VDD
        for trial in range(bits):
            begin = first + (2 + trial) * phase
            rise = begin + (sequencer.TICKS - window_ticks) * TICK
            fall = begin + phase - (STEP if short == (k, trial) else 0)
            signals["compare"][span_of(rise, fall)] = VDD
            # trials after the MSB lie 20, 30, 40 mV below, above, below vcm
            level = VCM + injection + 0.01 * (trial + 1) * (-1) ** trial if trial else level + 512 * LSB
            vout[span_of(begin + lag, begin + phase + lag)] = level
            kick = kicks.get((k, trial), 10e-3)
            vout[span_of(rise + lag, fall + lag)] = level + kick
            vout[span_of(rise + 100e-9 + lag, fall + lag)] += drifts.get((k, trial), 0.0)
            hold[span_of(rise + lag, fall + lag)] += hold_kicks.get((k, trial), kick)
            clock[span_of(rise + decision, fall)] = VDD
            data[span_of(rise + decision + (-50e-9 if level > VCM + hold_injection else 50e-9), fall)] = VDD
        signals["end_conv"][span_of(end, end + phase)] = VDD
        word = code << (10 - bits)
        for index, name in enumerate(BIT_PORTS):
            if word >> (9 - index) & 1:
                signals[name][span_of(end, end + phase)] = VDD
    rails = {net: np.full_like(time_axis, VCM) for net in conversion.RAIL_NETS}
    rails["vout"] = vout
    rails["vx"] = vout.copy()
    for net, level in (dips or {}).items():
        rails[net][len(time_axis) // 2] = level
    columns = {"time": time_axis, **{f"v({name})": values for name, values in signals.items()},
               **{f"v(xdut.{net})": values for net, values in rails.items()},
               "v(xdut.hold)": hold, "v(xdut.xcomparator.edge_p)": data, "v(xdut.xcomparator.edge_n)": clock}
    return columns


def log_text(bits=2, ideal=(1, 2, 3), vdd=VDD, drop=()):
    """The run's log, with the ideal codes of another mode too, which the post must pass over."""
    other = 6 if bits == 10 else 10
    lines = [f"setting_vdd = {vdd}", f"setting_vcm = {VCM}", f"setting_bits = {bits}", f"setting_tick = {TICK}",
             f"setting_input_range = {RANGE}"]
    lines += [f"setting_ideal_{bits}_{k} = {code}" for k, code in enumerate(ideal)]
    lines += [f"setting_ideal_{other}_{k} = {code + 7}" for k, code in enumerate(ideal)]
    lines.append("Total analysis time (seconds) = 1.5")
    return "\n".join(line for line in lines if not any(line.startswith(name) for name in drop)) + "\n"


def write_run(folder, columns, log):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / conversion.DATA, rows, header=" ".join(names), comments="")
    (folder / conversion.LOG).write_text(log)
    return folder


def figures(folder):
    settings = conversion.read_log((folder / conversion.LOG).read_text())
    return conversion.measure(settings, conversion.read_data(folder / conversion.DATA))


# FIGURES

def test_a_clean_run_reads_back(tmp_path):
    found = figures(write_run(tmp_path, waves(), log_text()))
    assert found["codes"] == [1, 2, 3]
    assert found["code_error_lsb"] == 0
    assert found["compare_window_ns"] == pytest.approx(1100, abs=0.1)
    assert found["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)
    assert found["injection_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["injection_difference_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["kick_mv"] == pytest.approx(10.0, abs=1e-6) and found["kick_hold_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["kick_error_uv"] == pytest.approx(0.0, abs=1e-6)


def test_the_command_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, waves(codes=(1, 3, 3)), log_text())
    assert conversion.main(["post", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "code_error_lsb = 1\n" in out and "compare_window_ns = 1100.00\n" in out
    assert "step ngspice: 1.5 s of analysis" in out
    for name in ("injection_hold_mv", "injection_difference_mv", "kick_mv", "kick_hold_mv", "kick_difference_mv",
                 "kick_difference_decision_mv"):
        assert f"\n{name} = " in out
    assert "\nkick_error_uv = 0.00\n" in out


@pytest.mark.parametrize("codes, worst", [((0, 2, 3), 0), ((1, 2, 0), 2)])
def test_the_worst_code_error_in_either_order(tmp_path, codes, worst):
    found = figures(write_run(tmp_path, waves(codes=codes), log_text()))
    assert found["code_error_lsb"] == [1, 2, 3][worst] - codes[worst]
    assert found["worst_input"] == worst


def test_a_code_error_just_past_the_row(tmp_path):
    # the row holds the code error to 20 LSB
    found = figures(write_run(tmp_path, waves(bits=10, codes=(24, 520, 1000)), log_text(bits=10, ideal=(24, 541, 1000))))
    assert found["code_error_lsb"] == 21


@pytest.mark.parametrize("short", [(0, 0), (2, 1)])
def test_the_shortest_compare_window_just_under_the_row(tmp_path, short):
    found = figures(write_run(tmp_path, waves(window_ticks=10, short=short), log_text()))
    assert found["compare_window_ns"] == pytest.approx(1000 - STEP * 1e9, abs=0.1)


@pytest.mark.parametrize("first, second", [("vx", "bottom3"), ("bottom3", "vx")])
def test_the_least_headroom_in_either_order(tmp_path, first, second):
    dips = {first: 0.1499, second: 0.2}
    found = figures(write_run(tmp_path, waves(dips=dips), log_text()))
    assert found["headroom_net"] == first
    assert found["headroom_mv"] == pytest.approx(149.9, abs=1e-6)


def test_headroom_counts_the_top_rail_too(tmp_path):
    found = figures(write_run(tmp_path, waves(dips={"term_lsb": VDD - 0.1}), log_text()))
    assert found["headroom_net"] == "term_lsb" and found["headroom_mv"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("closest, other", [((1, 1), (2, 1)), ((2, 1), (1, 1))])
def test_the_kick_is_read_at_the_trial_nearest_hold(tmp_path, closest, other):
    # trial 1 of each conversion sits 20 mV below hold; the nearer one is raised
    columns = waves(kicks={closest: 7e-3, other: 30e-3}, hold_kicks={closest: 6e-3, other: 10e-3})
    vout = columns["v(xdut.vout)"]
    phase = sequencer.TICKS * TICK
    begin = 2 * TICK + closest[0] * 5 * phase + 3 * phase
    vout[(columns["time"] >= begin) & (columns["time"] < begin + phase)] += 0.015
    found = figures(write_run(tmp_path, columns, log_text()))
    assert found["kick_trials"][0] == 2 * closest[0] + 1
    assert found["kick_gaps_mv"][0] == pytest.approx(-5.0, abs=1e-6)
    assert found["kick_mv"] == pytest.approx(7.0, abs=1e-6)
    assert found["kick_hold_mv"] == pytest.approx(6.0, abs=1e-6)
    assert found["kick_difference_mv"] == pytest.approx(1.0, abs=1e-6)


# KICKBACK

EVERY_TRIAL = [(k, trial) for k in range(3) for trial in range(2)]


def test_a_quarter_lsb_at_vout_is_a_quarter_lsb_at_the_input(tmp_path):
    columns = waves(hold_kicks={trial: 10e-3 - LSB / 4 for trial in EVERY_TRIAL})
    found = figures(write_run(tmp_path, columns, log_text()))
    assert found["kick_error_uv"] == pytest.approx(122.07, abs=0.01)
    assert QUARTER == pytest.approx(122.07, abs=0.01)


@pytest.mark.parametrize("error_uv, holds", [(121.9, True), (122.1, False), (-122.1, False)])
def test_a_kick_error_just_inside_and_past_the_row(tmp_path, error_uv, holds):
    # the row holds the kick error to 122 uV at the input, either way
    difference = error_uv / QUARTER * LSB / 4
    columns = waves(hold_kicks={trial: 10e-3 + difference for trial in EVERY_TRIAL})
    found = figures(write_run(tmp_path, columns, log_text()))
    assert found["kick_error_uv"] == pytest.approx(abs(error_uv), abs=1e-6)
    assert (found["kick_error_uv"] <= 122) == holds


def test_a_kick_that_follows_the_gap_is_no_error(tmp_path):
    # M4's gate capacitance moves the difference by a share of its own gap, which moves no decision
    gaps = {(k, 0): 512 * LSB - 0.2 for k in range(3)} | {(k, 1): -0.02 for k in range(3)}
    columns = waves(kicks={trial: 10e-3 + 0.05 * gap for trial, gap in gaps.items()},
                    hold_kicks={trial: 10e-3 for trial in gaps})
    found = figures(write_run(tmp_path, columns, log_text()))
    assert abs(found["kick_difference_mv"]) == pytest.approx(1.0, abs=1e-6)
    assert found["kick_error_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, drift, instant", [(0.3, -0.2, "delay"), (0.1, -0.4, "decision")])
def test_the_worse_of_the_two_instants(tmp_path, early, drift, instant):
    # in LSB at vout: the difference moves by early at the edge and by drift more before the decision
    columns = waves(kicks={trial: 10e-3 + early * LSB for trial in EVERY_TRIAL},
                    hold_kicks={trial: 10e-3 for trial in EVERY_TRIAL},
                    drifts={trial: drift * LSB for trial in EVERY_TRIAL})
    found = figures(write_run(tmp_path, columns, log_text()))
    assert found["kick_difference_mv"] == pytest.approx(early * LSB * 1e3, abs=1e-9)
    assert found["kick_difference_decision_mv"] == pytest.approx((early + drift) * LSB * 1e3, abs=1e-9)
    assert found["kick_error_at"] == instant
    assert found["kick_error_uv"] == pytest.approx(0.3 * RANGE / 1024 * 1e6, rel=1e-6)


def test_the_decision_instant_follows_the_clock(tmp_path):
    found = figures(write_run(tmp_path, waves(decision=300e-9), log_text()))
    assert found["decision_ns"] == pytest.approx(300, abs=STEP * 1e9)


@pytest.mark.parametrize("residues, worst", [((0.5e-3, -0.7e-3), -0.7), ((-0.5e-3, 0.7e-3), 0.7)])
def test_the_worst_reset_residue_in_either_order(tmp_path, residues, worst):
    # vout is left off hold at the end of the reset of the second and third conversions
    columns = waves()
    phase = sequencer.TICKS * TICK
    for k, residue in enumerate(residues, start=1):
        first = 2 * TICK + k * 5 * phase
        late = (columns["time"] >= first + phase / 2) & (columns["time"] < first + phase)
        columns["v(xdut.vout)"][late] += residue
    found = figures(write_run(tmp_path, columns, log_text()))
    assert found["reset_difference_mv"] == pytest.approx(worst, abs=1e-6)


def test_the_differential_injection(tmp_path):
    found = figures(write_run(tmp_path, waves(injection=2e-3, hold_injection=2.5e-3), log_text()))
    assert found["injection_hold_mv"] == pytest.approx(2.5, abs=1e-6)
    assert found["injection_difference_mv"] == pytest.approx(-0.5, abs=1e-6)


# BAD INPUT

def test_a_missing_data_file_fails(tmp_path):
    (tmp_path / conversion.LOG).write_text(log_text())
    assert conversion.main(["post", "--folder", str(tmp_path)]) == 1


def test_a_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, waves(), log_text())
    (tmp_path / conversion.LOG).unlink()
    assert conversion.main(["post", "--folder", str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err


@pytest.mark.parametrize("drop", ["setting_tick", "setting_ideal_2_1", "setting_input_range"])
def test_a_missing_setting_fails(tmp_path, drop):
    with pytest.raises(BenchError, match="lacks"):
        figures(write_run(tmp_path, waves(), log_text(drop=(drop,))))


def test_a_missing_column_fails(tmp_path):
    columns = waves()
    del columns["v(xdut.term_msb)"]
    with pytest.raises(BenchError, match="term_msb"):
        figures(write_run(tmp_path, columns, log_text()))


@pytest.mark.parametrize("net", ["hold", "xcomparator.edge_p", "xcomparator.edge_n"])
def test_a_missing_hold_or_clock_fails(tmp_path, net):
    columns = waves()
    del columns[f"v(xdut.{net})"]
    with pytest.raises(BenchError, match=net):
        figures(write_run(tmp_path, columns, log_text()))


def test_a_hold_that_is_not_a_number_fails(tmp_path):
    columns = waves()
    columns["v(xdut.hold)"][100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        figures(write_run(tmp_path, columns, log_text()))


def test_vout_on_one_side_of_hold_only_fails(tmp_path):
    with pytest.raises(BenchError, match="each side of hold"):
        figures(write_run(tmp_path, waves(hold_injection=-0.1), log_text()))


def test_a_clock_that_never_fires_fails(tmp_path):
    columns = waves()
    columns["v(xdut.xcomparator.edge_n)"][:] = 0
    with pytest.raises(BenchError, match="never clocked"):
        figures(write_run(tmp_path, columns, log_text()))


@pytest.mark.parametrize("garbled", ["setting_input_range = 0", "setting_input_range = half"])
def test_a_garbled_input_range_fails(tmp_path, garbled):
    log = log_text().replace(f"setting_input_range = {RANGE}", garbled)
    with pytest.raises(BenchError, match="setting_input_range"):
        figures(write_run(tmp_path, waves(), log))


def test_a_garbled_row_fails(tmp_path):
    write_run(tmp_path, waves(), log_text())
    path = tmp_path / conversion.DATA
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not numbers"):
        figures(tmp_path)


def test_a_cut_run_fails(tmp_path):
    columns = waves()
    keep = columns["time"] < columns["time"][-1] * 0.8
    with pytest.raises(BenchError, match="conversions ended"):
        figures(write_run(tmp_path, {name: values[keep] for name, values in columns.items()}, log_text()))


def test_a_missing_compare_window_fails(tmp_path):
    columns = waves()
    columns["v(compare)"][columns["time"] > columns["time"][-1] * 0.9] = 0
    columns["v(compare)"][-3:] = 0
    first_rise = np.flatnonzero(columns["v(compare)"] > 0)[0]
    columns["v(compare)"][first_rise:first_rise + 500] = 0
    with pytest.raises(BenchError, match="compare rose"):
        figures(write_run(tmp_path, columns, log_text()))


def test_a_mode_the_converter_lacks_fails(tmp_path):
    with pytest.raises(BenchError, match="not a mode"):
        figures(write_run(tmp_path, waves(), log_text().replace("setting_bits = 2", "setting_bits = 11")))


# DECK

def test_each_input_is_half_an_lsb_inside_its_code_in_both_modes():
    design = sizes.load()
    bit_weights, vin = behavioural.nominal_weights(design)
    levels = behavioural.levels(bit_weights)
    for level in conversion.inputs(design):
        x = level["fraction"] * vin
        code = level["code"]
        assert level["ideal"][10] == code
        assert level["ideal"][6] == code >> 4
        lsb = (levels[-1] - levels[0]) / 1023
        assert min(x - levels[code], levels[code + 1] - x) == pytest.approx(lsb / 2, rel=0.01)


def test_the_deck_names_every_probe_the_post_reads():
    text = conversion.deck(sizes.load())
    for net in conversion.LOGIC:
        assert f"v({net})" in text
    for net in (*conversion.RAIL_NETS, *conversion.INNER_NETS):
        assert f"v(xdut.{net})" in text
    for name in conversion.SETTINGS:
        assert f"print {name}" in text
    assert "echo setting_ideal_6_2 = 62" in text


# MASTER CLOCK

def events(text):
    return [(float(time), *states) for time, *states in (line.split() for line in text.splitlines())]


def test_the_clock_rises_on_every_tick_with_the_strobe_just_before():
    rows = events(conversion.clock_events(TICK, 20 * TICK))
    rises = [row[0] for before, row in zip(rows, rows[1:]) if before[1] == "0s" and row[1] == "1s"]
    assert rises == pytest.approx([k * TICK for k in range(1, len(rises) + 1)], abs=1e-15)
    assert rises[-1] >= 20 * TICK
    for before, row in zip(rows, rows[1:]):
        if row[1] == "1s":
            assert before[3] == "1s" and row[0] - before[0] == pytest.approx(conversion.GUARD_LEAD / 2)


def test_the_reset_covers_the_first_two_rising_edges_only():
    rows = events(conversion.clock_events(TICK, 10 * TICK))
    at_rises = [row[2] for row in rows if row[1] == "1s"]
    assert at_rises[:3] == ["1s", "1s", "0s"] and set(at_rises[3:]) == {"0s"}


@pytest.mark.parametrize("tick, stop", [(0.0, 1e-6), (TICK, -1.0), (float("nan"), 1e-6), (5e-9, 1e-6)])
def test_a_clock_that_cannot_be_drawn_fails(tick, stop):
    with pytest.raises(BenchError, match="no master clock"):
        conversion.clock_events(tick, stop)


def test_the_clock_command_writes_the_file(tmp_path):
    path = tmp_path / "master_clock.txt"
    assert conversion.main(["clock", "--tick", str(TICK), "--stop", str(5 * TICK), "--file", str(path)]) == 0
    assert path.read_text() == conversion.clock_events(TICK, 5 * TICK)
    assert conversion.main(["clock", "--tick", "0", "--stop", "1e-6", "--file", str(path)]) == 1
