import numpy as np
import pytest

from fogsize import ngspice, sequencer, sizes
from fogsize.benches import supply
from fogsize.benches.common import BenchError, read_waveforms
from fogsize.cells import BIT_PORTS

TICK = 100e-9
STEP = 10e-9
BITS = 2
VDD, VCM, RANGE = 1.8, 0.9, 0.5
LEVELS = {"vdd": VDD, "vrefp": VCM + RANGE / 2, "vrefn": VCM - RANGE / 2, "vcm": VCM, "vin": VCM}
PHASE = sequencer.TICKS * TICK
PERIOD = (BITS + 3) * PHASE
FIRST = 18 * TICK
CONVERSIONS = len(supply.INPUT_CODES)
IDLE = FIRST + CONVERSIONS * PERIOD
EDGE = 1e-12


def settings():
    return {"vdd": VDD, "vcm": VCM, "bits": BITS, "tick": TICK, "period": PERIOD, "first": FIRST, "idle": IDLE,
            "input_range": RANGE, "codes": list(supply.INPUT_CODES), "analysis_s": None}


def waves(power_uw=None, drop=1.0, swing=VDD, conversions=CONVERSIONS, windows=None):
    """A run of the bench drawn by hand.

    power_uw maps a source to its delivered power in each period (the first
    conversion, mid-scale, near vrefp, idle), held flat so that the mean is
    exact; every other source delivers nothing. Each decision drops both C1
    nodes by drop and raises both cmp_out nodes by swing.
    """
    power_uw = power_uw or {"vdd": (9.0, 4.0, 5.0, 0.01)}
    spans = supply.windows(settings())
    starts = [0.0, spans["mid"][0], spans["top"][0], spans["idle"][0]]
    time_axis = np.arange(0, IDLE + PERIOD, STEP)
    time_axis = np.unique(np.concatenate([time_axis, [s - EDGE for s in starts[1:]], [s + EDGE for s in starts[1:]]]))
    period_of = np.searchsorted(starts, time_axis, side="right") - 1
    columns = {"time": time_axis}
    for source in (*supply.SOURCES, supply.INPUT):
        levels = np.array(power_uw.get(source, (0.0,) * 4)) * 1e-6
        columns[f"v({source})"] = np.full_like(time_axis, LEVELS[source])
        columns[f"i(v{source})"] = -levels[period_of] / LEVELS[source]

    def high(t0, t1):
        return (time_axis >= t0 - STEP / 2) & (time_axis < t1 - STEP / 2)

    logic = {name: np.zeros_like(time_axis) for name in supply.LOGIC}
    nodes = {f"{node}_{suffix}": np.full_like(time_axis, VDD if node == "cap" else 0.0)
             for suffix in supply.SIDES.values() for node in ("cap", "cmp")}
    for k in range(conversions):
        begin = FIRST + k * PERIOD
        logic["reset"][high(begin, begin + PHASE)] = VDD
        logic["sample"][high(begin, begin + PHASE + TICK)] = VDD
        end = begin + (BITS + 2) * PHASE
        logic["end_conv"][high(end, IDLE + PERIOD if k == conversions - 1 else end + PHASE)] = VDD
        logic["bit9"][high(begin + 2 * PHASE, end)] = VDD
        for trial in range(BITS):
            rise = begin + (2 + trial) * PHASE + 5 * TICK
            fall = begin + (3 + trial) * PHASE
            logic["compare"][high(rise, fall)] = VDD
            inside = high(rise, fall)
            ramp = np.clip((time_axis - rise) / (5 * TICK), 0, 1) * drop
            for suffix in supply.SIDES.values():
                nodes[f"cap_{suffix}"][inside] = VDD - ramp[inside]
                nodes[f"cmp_{suffix}"][inside] = np.clip((time_axis[inside] - rise) / TICK, 0, 1) * swing
    columns.update({f"v({name})": values for name, values in logic.items()})
    columns.update({f"v(xdut.xcomparator.{name})": values for name, values in nodes.items()})
    return columns


def log_text(drop=()):
    lines = [f"{name} = {settings()[name.removeprefix('setting_')]}" for name in supply.SETTINGS]
    lines += [f"setting_code_{k} = {code}" for k, code in enumerate(supply.INPUT_CODES)]
    lines.append("Total analysis time (seconds) = 2.5")
    return "\n".join(line for line in lines if not any(line.startswith(name + " ") for name in drop)) + "\n"


def write_run(folder, columns, log=None):
    names = list(columns)
    np.savetxt(folder / supply.DATA, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="")
    (folder / supply.LOG).write_text(log_text() if log is None else log)
    return folder


def figures(folder):
    return supply.measure(supply.read_log((folder / supply.LOG).read_text()), supply.read_data(folder / supply.DATA))


# SIGN OF THE SOURCES

RESISTORS = """* resistor deck: each of the bench's sources into resistors of known power
vvdd vdd 0 1.8
rdd vdd 0 18k
vvrefp vrefp 0 1.15
vvrefn vrefn 0 0.65
rref vrefp vrefn 5k
vvcm vcm 0 0.9
rcm vcm 0 9k
vvin vin 0 0.5
rin vin vcm 4k
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 1u 10u
wrdata supply.data {probes}
.endc
.end
"""


def test_each_source_delivers_the_power_of_its_resistors(tmp_path):
    probes = [probe for probe in supply.probes() if probe.startswith("i(") or probe.split("(")[1].rstrip(")")
              in (*supply.SOURCES, supply.INPUT)]
    ngspice.run(RESISTORS.format(probes=" ".join(probes)), tmp_path)
    data = read_waveforms(tmp_path / supply.DATA, probes)
    shares = supply.powers(data, 1e-6, 9e-6)
    assert shares["vdd"] == pytest.approx(1.8 ** 2 / 18e3, rel=1e-6, abs=0)
    assert shares["vrefp"] == pytest.approx(1.15 * 0.5 / 5e3, rel=1e-6, abs=0)
    assert shares["vrefn"] == pytest.approx(-0.65 * 0.5 / 5e3, rel=1e-6, abs=0)  # takes power back
    assert shares["vin"] == pytest.approx(-0.5 * 0.4 / 4e3, rel=1e-6, abs=0)  # vcm drives current into vin
    assert shares["vcm"] == pytest.approx(0.9 ** 2 / 9e3 + 0.9 * 0.4 / 4e3, rel=1e-6, abs=0)
    assert supply.core(shares) == pytest.approx(shares["vdd"] + shares["vrefp"] + shares["vcm"], rel=1e-12, abs=0)


# FIGURES

def test_a_clean_run_reads_back(tmp_path):
    found = figures(write_run(tmp_path, waves()))
    assert found["core_power_uw"] == pytest.approx(5.0, rel=1e-6, abs=0)
    assert found["worse"] == "top"
    assert found["inputs"]["mid"]["core"] == pytest.approx(4.0e-6, rel=1e-6, abs=0)
    assert found["pj_per_conversion"] == pytest.approx(5.0e-6 * PERIOD * 1e12, rel=1e-6)
    assert found["leakage_uw"] == pytest.approx(0.01, rel=1e-6)
    assert found["codes"] == [0, 0, 0]


def test_the_first_conversion_is_not_counted(tmp_path):
    found = figures(write_run(tmp_path, waves({"vdd": (50.0, 4.0, 5.0, 0.01)})))
    assert found["core_power_uw"] == pytest.approx(5.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("mid, top, worse", [(6.0, 8.0, "top"), (8.0, 6.0, "mid")])
def test_the_worse_input_in_either_order(tmp_path, mid, top, worse):
    found = figures(write_run(tmp_path, waves({"vdd": (5.0, mid, top, 0.01)})))
    assert found["worse"] == worse
    assert found["core_power_uw"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("power, holds", [(9.99, True), (10.01, False)])
def test_a_core_power_just_inside_and_past_the_row(tmp_path, power, holds):
    # the row holds the core to 10 uW; the power is split among the sources
    shares = {"vdd": (5.0, 1.0, power - 0.6, 0.0), "vrefp": (0.0, 1.0, 0.4, 0.0), "vcm": (0.0, 1.0, 0.2, 0.0)}
    found = figures(write_run(tmp_path, waves(shares)))
    assert found["core_power_uw"] == pytest.approx(power, abs=1e-6)
    assert (found["core_power_uw"] <= 10) == holds


def test_a_source_that_takes_power_back_counts_as_zero(tmp_path):
    shares = {"vdd": (5.0, 4.0, 5.0, 0.01), "vrefp": (0.0, 0.3, 0.3, 0.0), "vrefn": (0.0, -0.2, -0.2, 0.0)}
    found = figures(write_run(tmp_path, waves(shares)))
    assert found["core_power_uw"] == pytest.approx(5.3, rel=1e-6)
    assert found["net_power_uw"] == pytest.approx(5.1, rel=1e-6)
    assert "vrefn took power back there, counted as zero" in supply.report(settings(), found)


def test_vin_is_printed_apart(tmp_path):
    found = figures(write_run(tmp_path, waves({"vdd": (5.0, 4.0, 5.0, 0.0), "vin": (1.0, 2.0, 3.0, 0.0)})))
    assert found["core_power_uw"] == pytest.approx(5.0, rel=1e-6, abs=0)
    assert found["vin_power_uw"] == pytest.approx(3.0, rel=1e-6)


def test_leakage_counts_returned_power_as_zero(tmp_path):
    found = figures(write_run(tmp_path, waves({"vdd": (5.0, 4.0, 5.0, 0.02), "vrefn": (0.0, 0.0, 0.0, -0.01)})))
    assert found["leakage_uw"] == pytest.approx(0.02, rel=1e-6)


def test_vdd_is_split_at_the_compare_edges(tmp_path):
    # a flat 5 uW near vrefp: two compare windows of 11 ticks, each with its precharge after it
    found = figures(write_run(tmp_path, waves()))
    split = found["inputs"]["top"]["vdd_split"]
    window = sequencer.TICKS * TICK - 5 * TICK
    assert split["compare"] == pytest.approx(5e-6 * BITS * window, rel=1e-3, abs=0)
    assert split["precharge"] == pytest.approx(5e-6 * BITS * supply.PRECHARGE, rel=1e-3, abs=0)
    assert sum(split.values()) == pytest.approx(5e-6 * PERIOD, rel=1e-6, abs=0)


# SECOND METHOD

def test_the_c1_and_cmp_out_terms_follow_the_drops(tmp_path):
    design = sizes.load()
    data = waves(drop=0.8, swing=1.5)
    found = supply.measure(settings(), data)
    second = supply.hand(settings(), data, design, "nom", found)
    c1 = supply.mim(design["comparator"]["c1"], "nom") + supply.gate(design["comparator"]["m6"])
    load = supply.mim(design["comparator"]["cmp_load"], "nom") + design["assumptions"]["cmp_out_load_ff"] * 1e-15
    for name in supply.MEASURED:
        part = second[name]
        assert part["decisions"] == BITS
        assert part["terms"]["c1"] == pytest.approx(2 * BITS * c1 * 0.8 * VDD / PERIOD, rel=1e-3, abs=0)
        assert part["terms"]["cmp_out"] == pytest.approx(2 * BITS * load * 1.5 * VDD / PERIOD, rel=1e-3, abs=0)
        assert part["terms"]["leakage"] == pytest.approx(0.01e-6, rel=1e-6, abs=0)


def test_c1_at_the_high_cap_corner_is_larger():
    c1 = sizes.load()["comparator"]["c1"]
    assert supply.mim(c1, "high") > supply.mim(c1, "nom") > supply.mim(c1, "low")
    assert supply.mim(c1, "nom") == pytest.approx(c1["pf"] * 1e-12, rel=0.01, abs=0)
    # by hand: 2 fF/um2 on the drawn area of the m units, within the edge's few percent
    hand = 2e-15 * c1["w"] * c1["l"] * c1.get("m", 1)
    assert supply.mim(c1, "nom") == pytest.approx(hand, rel=0.05, abs=0)


def test_a_step_of_one_group_against_the_series_capacitance():
    # one MSB group from vrefn to vrefp with the top plates floating: the
    # group sees the rest of the network in series, vout's other units and
    # the LSB side through the bridge
    design = sizes.load()
    unit, bridge = supply.mim(design["dac"]["unit"], "nom"), supply.mim(design["dac"]["bridge"], "nom")
    s = settings()
    low = {plate: ("vrefn", LEVELS["vrefn"]) for plate in supply.plates(design, "nom")}
    high = dict(low, bit9=("vrefp", LEVELS["vrefp"]))
    states = [(0.0, True, low), (1.0, False, low), (2.0, False, high)]
    steps = supply.array_energy(design, "nom", s, states)
    charge, q_parasitic, _ = series_step(design, unit, bridge)
    assert abs(steps[0][1]["vrefn"]) < 1e-9 * LEVELS["vrefn"] * charge
    assert steps[1][1]["vrefp"] == pytest.approx(LEVELS["vrefp"] * charge, rel=1e-9, abs=0)
    # the same charge leaves through every plate that stays on vrefn, less
    # what vx's parasitic to vss takes
    assert steps[1][1]["vrefn"] == pytest.approx(-LEVELS["vrefn"] * (charge - q_parasitic), rel=1e-9, abs=0)


def series_step(design, unit, bridge):
    """By hand: the charge that one MSB group's step over the range draws, what vx's parasitic takes of it, and the series capacitance."""
    parasitic = design["dac"]["bridge"].get("vx_parasitic_fF", 0.0) * 1e-15
    group = 16 * unit
    x_side = 32 * unit + parasitic  # LSB groups, termination and vx's parasitic
    rest = 16 * unit + bridge * x_side / (bridge + x_side)
    series = group * rest / (group + rest)
    vout_step = RANGE * group / (group + rest)
    vx_step = vout_step * bridge / (bridge + x_side)
    return series * RANGE, parasitic * vx_step, series


def test_a_round_trip_costs_the_series_capacitance_times_the_range_squared():
    # with the top plates floating every step moves charge from one reference
    # to the other, and up and back down dissipates C V^2 of the group's
    # series capacitance
    design = sizes.load()
    unit, bridge = supply.mim(design["dac"]["unit"], "nom"), supply.mim(design["dac"]["bridge"], "nom")
    low = {plate: ("vrefn", LEVELS["vrefn"]) for plate in supply.plates(design, "nom")}
    high = dict(low, bit9=("vrefp", LEVELS["vrefp"]))
    steps = supply.array_energy(design, "nom", settings(), [(0.0, True, low), (1.0, False, high), (2.0, False, low)])
    _, q_parasitic, series = series_step(design, unit, bridge)
    # the references' charges differ only by what vx's parasitic to vss takes, up and back
    for (_, energy), sign in zip(steps, (1, -1)):
        moved = energy["vrefp"] / LEVELS["vrefp"] + energy["vrefn"] / LEVELS["vrefn"]
        assert moved == pytest.approx(sign * q_parasitic, rel=1e-6, abs=1e-9 * unit * RANGE)
    total = sum(energy["vrefp"] + energy["vrefn"] for _, energy in steps)
    assert total == pytest.approx(series * RANGE ** 2, rel=1e-9, abs=0)


def test_a_wider_group_moves_more_gate():
    found = supply.toggled(sizes.load())
    switch = sizes.load()["dac"]["switch_bottom"]
    pair = supply.GATE_CAP * (switch["wn"] + switch["wp"]) * switch["l"] * 1e-12
    assert found["bit9"] - found["bit5"] == pytest.approx(2 * 15 * pair, rel=0.01, abs=0)
    assert found["bit4"] == pytest.approx(found["bit9"], rel=1e-9, abs=0)


def test_the_array_is_never_reset_fails():
    design = sizes.load()
    low = {plate: ("vrefn", LEVELS["vrefn"]) for plate in supply.plates(design, "nom")}
    with pytest.raises(BenchError, match="never reset"):
        supply.array_energy(design, "nom", settings(), [(0.0, False, low), (1.0, False, low)])


# BAD INPUT

def test_a_missing_data_file_fails(tmp_path, capsys):
    (tmp_path / supply.LOG).write_text(log_text())
    assert supply.main(["post", "--folder", str(tmp_path), "--corner", "tt"]) == 1
    assert "supply.data: no such file" in capsys.readouterr().err


def test_a_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, waves())
    (tmp_path / supply.LOG).unlink()
    assert supply.main(["post", "--folder", str(tmp_path), "--corner", "tt"]) == 1
    assert "run.log" in capsys.readouterr().err


def test_a_garbled_row_fails(tmp_path):
    write_run(tmp_path, waves())
    path = tmp_path / supply.DATA
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not numbers"):
        figures(tmp_path)


@pytest.mark.parametrize("column", ["i(vvrefn)", "v(xdut.xcomparator.cap_n)", "v(bit0)"])
def test_a_missing_column_fails(tmp_path, column):
    columns = waves()
    del columns[column]
    with pytest.raises(BenchError, match=column.replace("(", r"\(").replace(")", r"\)")):
        figures(write_run(tmp_path, columns))


@pytest.mark.parametrize("drop", ["setting_period", "setting_idle", "setting_code_2"])
def test_a_missing_setting_fails(tmp_path, drop):
    with pytest.raises(BenchError, match="lacks"):
        figures(write_run(tmp_path, waves(), log_text(drop=(drop,))))


def test_a_period_that_is_not_the_sequencers_fails(tmp_path):
    log = log_text().replace(f"setting_period = {PERIOD}", f"setting_period = {PERIOD * 1.1}")
    with pytest.raises(BenchError, match="setting_period"):
        figures(write_run(tmp_path, waves(), log))


def test_a_cut_run_fails(tmp_path):
    columns = waves()
    keep = columns["time"] < IDLE + PERIOD / 2
    with pytest.raises(BenchError, match="does not cover"):
        figures(write_run(tmp_path, {name: values[keep] for name, values in columns.items()}))


def test_a_missing_conversion_fails(tmp_path):
    with pytest.raises(BenchError, match="conversions ended"):
        figures(write_run(tmp_path, waves(conversions=CONVERSIONS - 1)))


def test_a_compare_in_the_idle_period_fails(tmp_path):
    columns = waves()
    columns["v(compare)"][(columns["time"] > IDLE + PHASE) & (columns["time"] < IDLE + 2 * PHASE)] = VDD
    with pytest.raises(BenchError, match="idle period"):
        figures(write_run(tmp_path, columns))


def test_a_compare_that_never_falls_fails(tmp_path):
    columns = waves()
    columns["v(compare)"][columns["time"] > IDLE - PHASE - 4 * TICK] = VDD
    with pytest.raises(BenchError, match="never fell"):
        figures(write_run(tmp_path, columns))


def test_an_unknown_corner_fails(tmp_path, capsys):
    write_run(tmp_path, waves())
    assert supply.main(["post", "--folder", str(tmp_path), "--corner", "nokit_corner"]) == 1
    assert "nokit_corner" in capsys.readouterr().err


def test_the_command_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, waves())
    assert supply.main(["post", "--folder", str(tmp_path), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    for name in ("core_power_uw", "net_power_uw", "vin_power_uw", "pj_per_conversion", "leakage_uw",
                 "vdd_uw_mid", "vrefn_uw_top", "hand_total_uw_mid", "hand_ratio_top"):
        assert f"\n{name} = " in out
    assert "\ncore_power_uw = 5.0000\n" in out


# DECK

def test_the_deck_names_every_probe_the_post_reads():
    text = supply.deck(sizes.load())
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert line.split()[2:] == supply.probes()
    for name in supply.SETTINGS:
        assert f"print {name}" in text
    assert "echo setting_code_2 = 1000" in text


def test_start_falls_inside_the_last_conversion():
    text = supply.deck(sizes.load())
    assert "vstart start 0 pwl(0 {vdd} {idle - period / 2} {vdd}" in text
    assert ".param idle={first + 3 * period}" in text
