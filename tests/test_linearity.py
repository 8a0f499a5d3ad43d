import os
import subprocess
import sys

import numpy as np
import pytest

from fogsize import behavioural, cells, ngspice, sizes
from fogsize.benches import linearity
from fogsize.benches.linearity import BenchError

VCM = 0.9
RANGE = 0.5


def values_of(bit_weights, vin=None, total=None, bias=VCM, base=0.0):
    bit_weights = np.asarray(bit_weights, dtype=float)
    values = {f"weight_bit{k}": w + base for k, w in enumerate(bit_weights)}
    values["weight_base"] = base
    values["weight_vin"] = vin if vin is not None else bit_weights.sum() * 32 / 31.96875
    values["weight_total"] = total if total is not None else values["weight_vin"] * 33 / 32
    values["bias_vout"] = values["bias_vx"] = bias
    return values


def ideal(bridge=32 / 31):
    return behavioural.weights(*behavioural.array_capacitors(1.0, bridge).values())


# FIGURES

def test_ideal_weights_give_no_dnl_and_32_units_of_vin():
    bit_weights, vin = ideal()
    found = linearity.measure(values_of(bit_weights, vin=vin, total=vin * 33 / 32), VCM, RANGE)
    assert found["dnl_lsb"] < 1e-9 and found["inl_lsb"] < 1e-9
    assert found["vin_ratio"] * 33 == pytest.approx(32)


def test_the_bridge_equal_to_the_unit_gives_the_hand_case():
    # hand case: C_S = C_U puts +0.94 LSB at every 32-code carry
    found = linearity.measure(values_of(ideal(bridge=1.0)[0]), VCM, RANGE)
    assert found["dnl_signed"] == pytest.approx(0.941, abs=0.001)
    assert found["dnl_code"] % 32 == 31
    assert found["carry_31_lsb"] == pytest.approx(0.941, abs=0.001)


def test_the_weights_are_printed_in_lsb_of_the_msb_side():
    found = linearity.measure(values_of(ideal(bridge=1.0)[0]), VCM, RANGE)
    assert found["weights_lsb"][5] == pytest.approx(32) and found["weights_lsb"][9] == pytest.approx(512)
    printed = dict(line.split(" = ") for line in linearity.report(found).splitlines() if " = " in line)
    assert float(printed["weight_bit5"]) == pytest.approx(32) and float(printed["carry_31_lsb"]) > 0.9


@pytest.mark.parametrize("base", [0.3, -0.3])
def test_the_baseline_of_vrefp_is_taken_off_every_bit(base):
    # an extraction's vrefp wiring reaches vout whichever bit is raised
    bit_weights, vin = ideal()
    clean = linearity.measure(values_of(bit_weights, vin=vin), VCM, RANGE)
    lsb = bit_weights[5] / 32
    found = linearity.measure(values_of(bit_weights, vin=vin, base=base * lsb), VCM, RANGE)
    assert found["dnl_lsb"] == pytest.approx(clean["dnl_lsb"], abs=1e-9)
    kept = dict(values_of(bit_weights, vin=vin, base=base * lsb), weight_base=0.0)
    assert linearity.measure(kept, VCM, RANGE)["dnl_lsb"] > 5 * abs(base)


def test_a_run_without_the_baseline_fails():
    values = values_of(ideal()[0])
    del values["weight_base"]
    with pytest.raises(BenchError, match="weight_base"):
        linearity.weights(values, VCM)


def test_a_dnl_just_past_the_row():
    bit_weights = np.array(2.0 ** np.arange(10))
    bit_weights[5] = 32 + 0.91 + 0.0  # code 31 wider by 0.91 LSB against an end-point line of the same span
    found = linearity.measure(values_of(bit_weights), VCM, RANGE)
    assert 0.9 < found["dnl_lsb"] < 0.92


@pytest.mark.parametrize("up, down", [(8, 6), (6, 8)])
def test_the_worst_dnl_in_either_order(up, down):
    bit_weights = np.array(2.0 ** np.arange(10))
    bit_weights[up] += 0.3
    bit_weights[down] -= 0.6
    dnl, _ = behavioural.linearity(bit_weights)
    found = linearity.measure(values_of(bit_weights), VCM, RANGE)
    worst = int(np.abs(dnl).argmax())
    assert found["dnl_lsb"] == pytest.approx(abs(dnl[worst])) and found["dnl_code"] == worst + 1
    assert found["dnl_signed"] == pytest.approx(dnl[worst])


def test_an_inl_just_past_the_row():
    # a bow of 1.51 LSB: the MSB short by 3.02 LSB puts mid-scale 1.51 LSB off the end-point line
    bit_weights = np.array(2.0 ** np.arange(10))
    bit_weights[9] -= 3.02
    found = linearity.measure(values_of(bit_weights), VCM, RANGE)
    assert 1.5 < found["inl_lsb"] < 1.52


# ENOB

def test_enob_of_ideal_weights_against_the_hand_value():
    # 141 uV of quantisation noise and 150 uV of comparator noise, 206 uV in all, against a
    # full-scale sine of 177 mV rms: 58.7 dB, 9.46 bits
    bit_weights, vin = ideal()
    assert linearity.enob(bit_weights, vin, RANGE) == pytest.approx(9.46, abs=0.03)
    assert linearity.enob(bit_weights, vin, RANGE, noise=0.0) == pytest.approx(10.0, abs=0.03)


def test_an_enob_just_under_the_row():
    # by hand 9.0 bits needs 244 uV of comparator noise beside 141 uV of quantisation;
    # the loop with noise on every decision crosses 9.0 near 254 uV
    bit_weights, vin = ideal()
    assert 9.0 < linearity.enob(bit_weights, vin, RANGE, noise=245e-6) < 9.05
    assert 8.98 < linearity.enob(bit_weights, vin, RANGE, noise=255e-6) < 9.0


def test_enob_repeats_for_a_seed():
    bit_weights, vin = ideal()
    assert linearity.enob(bit_weights, vin, RANGE) == linearity.enob(bit_weights, vin, RANGE)


# CODE DENSITY

@pytest.mark.parametrize("bridge", [32 / 31, 1.0, 33 / 31])
def test_code_density_agrees_with_the_transitions(bridge):
    bit_weights, vin = ideal(bridge)
    from_transitions, _ = behavioural.linearity(bit_weights)
    from_ramp = behavioural.code_density(bit_weights, vin)
    assert np.abs(from_ramp - from_transitions).max() < 1.5 / 16
    assert np.abs(from_ramp).max() == pytest.approx(np.abs(from_transitions).max(), abs=1.5 / 16)


# BAD INPUT

def test_a_missing_weight_fails():
    values = values_of(ideal()[0])
    del values["weight_bit4"]
    with pytest.raises(BenchError, match="weight_bit4"):
        linearity.measure(values, VCM, RANGE)


def test_a_bias_far_from_vcm_fails():
    with pytest.raises(BenchError, match="bias_vout"):
        linearity.measure(values_of(ideal()[0], bias=VCM + 0.051), VCM, RANGE)


def test_a_vout_that_answers_nothing_fails():
    with pytest.raises(BenchError, match="net vout"):
        linearity.measure(values_of(np.zeros(10), vin=0.0, total=0.0), VCM, RANGE)


def test_a_negative_weight_fails():
    bit_weights = np.array(2.0 ** np.arange(10))
    bit_weights[3] = -1
    with pytest.raises(BenchError, match="not positive"):
        linearity.measure(values_of(bit_weights), VCM, RANGE)


def command(tmp_path, header=None, netlist=None, **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_INPUT_RANGE="0.5", **extra)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run([sys.executable, "-m", "fogsize.benches.linearity"], env=environment,
                          capture_output=True, text=True)


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.8 input_range=0.5\n.temp 27\n" + ngspice.library("tt"))
    return path


def netlist(tmp_path, transform=lambda text: text):
    path = tmp_path / "cells.spice"
    texts = cells.render_all(sizes.load())
    path.write_text(transform("\n".join([open("cells/dac_array.spice").read(), *texts.values()])))
    return path


def test_the_command_fails_without_its_environment(tmp_path):
    ran = command(tmp_path)
    assert ran.returncode != 0 and "SIGNOFF_HEADER" in ran.stderr


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    garbled = netlist(tmp_path, lambda text: text.replace(".ends adc_core", ".ends adc_core\nxbroken a b nosuchcell"))
    ran = command(tmp_path, header(tmp_path), garbled)
    assert ran.returncode != 0 and "linearity:" in ran.stderr


def test_the_command_fails_without_vout(tmp_path):
    renamed = netlist(tmp_path, lambda text: text.replace("xarray vout vx", "xarray vout_moved vx").replace(
        "vx vout hold bottom9", "vx vout_moved hold bottom9").replace("xcomparator vout hold", "xcomparator vout_moved hold"))
    ran = command(tmp_path, header(tmp_path), renamed)
    assert ran.returncode != 0 and "vout" in ran.stderr


# THE SCHEMATIC

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linearity")
    ran = command(folder, header(folder), netlist(folder))
    assert ran.returncode == 0, ran.stderr
    return ngspice.run(linearity.deck(str(header(folder)), str(netlist(folder)), VCM), folder / "again",
                       expect=linearity.expected(), name="linearity"), ran.stdout


def test_the_schematic_weights_follow_the_mim_areas(measured):
    values, _ = measured
    bit_weights, vin, total = linearity.weights(values, VCM)
    # the schematic has the MIMs without the extraction's wiring beside them
    design = sizes.load()
    bare = {**design["dac"]["bridge"], "unit_wiring_fF": 0.0, "bridge_wiring_fF": 0.0, "vx_parasitic_fF": 0.0}
    nominal, nominal_vin = behavioural.nominal_weights({**design, "dac": {**design["dac"], "bridge": bare}})
    # the same side shares one node, so only the unit areas set the ratios
    for side in (range(0, 5), range(5, 10)):
        ratios = bit_weights[list(side)] / bit_weights[side[0]]
        assert ratios == pytest.approx(nominal[list(side)] / nominal[side[0]], rel=2e-4)
    # across the bridge the parasitics on vx count, so the ratio is looser
    assert bit_weights[5] / bit_weights[4] == pytest.approx(nominal[5] / nominal[4], rel=0.02)
    assert vin / total * 33 == pytest.approx(32, abs=0.01)


def test_a_floating_bottom_plate_gives_a_failing_dnl_and_no_error(tmp_path):
    # the first unit of bit 9 loses its bottom plate, as the layout fault leaves it
    floating = netlist(tmp_path, lambda text: text.replace("xu_0_0 vout bottom9 ", "xu_0_0 vout float_0_0 "))
    ran = command(tmp_path, header(tmp_path), floating)
    assert ran.returncode == 0, ran.stderr
    printed = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert float(printed["dnl_lsb"]) > 0.9


def test_the_shunt_leaves_the_clean_weights_as_they_were(tmp_path, measured):
    values, _ = measured
    without = ngspice.run(linearity.deck(str(header(tmp_path)), str(netlist(tmp_path)), VCM, rshunt=None),
                          tmp_path / "without", expect=linearity.expected(), name="linearity")
    shunted, _, _ = linearity.weights(values, VCM)
    clean, _, _ = linearity.weights(without, VCM)
    assert shunted == pytest.approx(clean, rel=1e-6)


def test_the_command_prints_its_figures(measured):
    _, out = measured
    for name in ("dnl_lsb", "inl_lsb", "enob_bits", "vin_units", "carry_31_lsb", "weight_bit0"):
        assert f"\n{name} = " in "\n" + out


# SUMMARY OF A SIGNOFF RUN

def write_runs(folder, dnl_of, corners=("tt",), samples=2, skip=()):
    for corner in corners:
        for sample in range(1, samples + 1):
            if (corner, sample) in skip:
                continue
            run = folder / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            dnl = dnl_of(corner, sample)
            run.joinpath("command.log").write_text(
                f"dnl_lsb = {dnl}\ndnl_code = {100 + sample}\ninl_lsb = {dnl / 2}\ninl_code = 7\n"
                f"enob_bits = {9.5 - dnl}\nvin_units = {32 - dnl / 100}\nstep post: 0.01 s of CPU\n")


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_the_summary_picks_the_worst_sample_in_either_order(tmp_path, first, second):
    write_runs(tmp_path, lambda corner, sample: (first, second)[sample - 1])
    found = linearity.summarise(tmp_path, corners=("tt",), samples=2)["tt"]
    worst = 1 + (second > first)
    assert found["dnl_worst"] == 0.5 and found["dnl_sample"] == worst and found["dnl_code"] == 100 + worst
    assert found["inl_worst"] == 0.25 and found["inl_sample"] == worst
    assert found["enob_least"] == pytest.approx(9.0) and found["enob_sample"] == worst
    assert found["vin_units_least"] == pytest.approx(31.995) and found["vin_units_greatest"] == pytest.approx(31.997)


def test_the_summary_fails_on_a_missing_sample(tmp_path):
    write_runs(tmp_path, lambda corner, sample: 0.3, corners=("tt", "ss_cold"), skip={("ss_cold", 2)})
    with pytest.raises(BenchError, match="ss_cold sample 2"):
        linearity.summarise(tmp_path, corners=("tt", "ss_cold"), samples=2)


def test_the_summary_fails_on_a_garbled_log(tmp_path):
    write_runs(tmp_path, lambda corner, sample: 0.3)
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("dnl_lsb = 0.3", "dnl_lsb = 0.3.1"))
    with pytest.raises(BenchError, match="dnl_lsb is not a number"):
        linearity.summarise(tmp_path, corners=("tt",), samples=2)


def test_the_summary_fails_on_a_log_without_its_figures(tmp_path):
    write_runs(tmp_path, lambda corner, sample: 0.3)
    (tmp_path / "tt_sample_1" / "command.log").write_text("linearity: an ngspice error\n")
    with pytest.raises(BenchError, match="no dnl_lsb"):
        linearity.summarise(tmp_path, corners=("tt",), samples=2)
