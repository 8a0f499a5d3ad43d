import dataclasses
import importlib
import math
from pathlib import Path

import pytest

from fogsize import characterise, equations, mismatch, sequencer, sizer, spec
from fogsize.__main__ import main
from fogsize.sizer import stages

# sizer.comparator is the function, so the module is found by its full name.
comparator_module = importlib.import_module("fogsize.sizer.comparator")


@pytest.fixture(scope="module")
def specification():
    return spec.load()


@pytest.fixture(scope="module")
def data(specification, tmp_path_factory):
    devices = sizer.characterisation_devices(specification)
    return stages.characterisation(specification, devices, tmp_path_factory.mktemp("size"))


@pytest.fixture(scope="module")
def coefficients(specification, data, tmp_path_factory):
    devices = sizer.characterisation_devices(specification)
    return stages.mismatch_run(specification, devices, data, tmp_path_factory.mktemp("mismatch"))


def with_params(specification, **params):
    corners = {name: dataclasses.replace(corner, params={**corner.params, **params})
               for name, corner in specification.corners.items()}
    return dataclasses.replace(specification, corners=corners)


def with_limit(specification, row, value):
    rows = dict(specification.rows)
    rows[row] = dataclasses.replace(rows[row], max=value)
    return dataclasses.replace(specification, rows=rows)


# UNIT CAPACITOR

def test_matching_binds_the_unit_at_the_specified_range(specification, data):
    unit = sizer.unit_capacitor(specification, data)
    assert unit.set_by.startswith("worst DNL of 40 samples")
    assert sizer.sizes.effective_area(unit.values["w"], unit.values["l"]) >= 15
    assert unit.values["worst_dnl_40"] <= specification.limit("dnl") / sizer.DNL_MARGIN


def test_sigma_of_the_sizer_against_the_formula(specification, data):
    unit = sizer.unit_capacitor(specification, data)
    formula = equations.sigma_dnl_midscale(unit.values["effective_area_um2"])
    assert unit.values["sigma_dnl_511"] == pytest.approx(formula, rel=0.1)


@pytest.mark.parametrize("input_range, binds", [(0.45, "kT/C"), (0.47, "worst DNL")])
def test_ktc_and_matching_each_bind_on_its_side(specification, data, input_range, binds):
    # the kT/C side grows as 1/range; near 0.46 V it meets the matching side
    unit = sizer.unit_capacitor(with_params(specification, input_range=input_range), data)
    assert unit.set_by.startswith(binds)
    assert unit.values["w"] == max(value for value in unit.values["candidates"].values())


def test_no_unit_meets_an_impossible_dnl(specification, data):
    tight = with_limit(specification, "dnl", 0.02)
    with pytest.raises(sizer.SizingError, match="no MIM unit up to 30"):
        sizer.unit_capacitor(tight, data, seeds=range(1, 4))


# BRIDGE

def test_bridge_absorbs_the_vx_parasitic(specification, data):
    unit = sizer.unit_capacitor(specification, data).values
    plain = sizer.bridge_capacitor(unit, 0.0).values
    loaded = sizer.bridge_capacitor(unit, 31e-15).values
    # 31 fF on vx needs 1 fF more bridge, 0.5 um2 of effective area
    assert loaded["target_area_um2"] - plain["target_area_um2"] == pytest.approx(0.5, rel=1e-6)
    assert abs(plain["area_error"]) < 1e-3


# HOLD LOAD

UNIT = {"w": 4.66, "l": 4.66}


def test_the_hold_load_matches_vout(specification, data):
    bridge = sizer.bridge_capacitor(UNIT, 0.0).values
    hold = sizer.hold_load(specification, data, UNIT, bridge).values
    assert (hold["units"], hold["w"], hold["l"]) == (33, UNIT["w"], UNIT["l"])
    assert (hold["trim_w"], hold["trim_l"]) == (UNIT["w"], UNIT["l"])
    assert max(abs(error) for error in hold["capacitance_error_by_cap_corner"].values()) < 1e-4
    c_hot = 33 * sizer.mim_capacitance(UNIT["w"], UNIT["l"], data["ff_hot"])
    assert hold["ktc_uv_hot"] == pytest.approx(math.sqrt(1.380649e-23 * 398.15 / c_hot) * 1e6, abs=0.05)


def test_the_trim_unit_takes_what_c_px_adds_to_vout(specification, data):
    # C_S = (32 C_U + C_PX) / 31 puts C_U + C_PX / 32 in series with the LSB
    # side, so 62 fF on vx asks 1.94 fF, 0.97 um2, more of the trim unit
    bridge = sizer.bridge_capacitor(UNIT, 62e-15).values
    hold = sizer.hold_load(specification, data, UNIT, bridge, 62e-15).values
    extra = (hold["trim_w"] + 0.15) * (hold["trim_l"] + 0.15) - (UNIT["w"] + 0.15) * (UNIT["l"] + 0.15)
    assert extra == pytest.approx(62 / 32 / 2, abs=0.05)
    assert hold["trim_l"] == UNIT["l"]
    assert max(abs(error) for error in hold["capacitance_error_by_cap_corner"].values()) < 5e-4


@pytest.mark.parametrize("bridge_units, vout_units", [(2.0, 33.88), (0.5, 32.49)])
def test_the_trim_unit_follows_a_wrong_bridge(specification, data, bridge_units, vout_units):
    # C_S of 2 units puts 33.88 units on vout, of half a unit 32.49
    side = ((UNIT["w"] + 0.15) ** 2 * bridge_units) ** 0.5 - 0.15
    hold = sizer.hold_load(specification, data, UNIT, {"w": side, "l": side}).values
    trim_units = (hold["trim_w"] + 0.15) * (hold["trim_l"] + 0.15) / (UNIT["w"] + 0.15) ** 2
    assert hold["trim_l"] == UNIT["l"]
    assert trim_units == pytest.approx(vout_units - 32, abs=0.01)


# SWITCHES

def test_switch_meets_its_tau(specification, data):
    c_unit = 40e-15
    bottom, _ = sizer.switches(specification, data, c_unit, 0.9, 1e-6)
    assert bottom.values["tau_ns"] * sizer.TAU_MARGIN <= bottom.values["tau_max_ns"] * 1.001
    smaller, _ = sizer.switches(specification, data, c_unit / 2, 0.9, 1e-6)
    assert smaller.values["wn"] + smaller.values["wp"] < bottom.values["wn"] + bottom.values["wp"]


def test_settling_budget_just_inside_and_past_the_phase(specification):
    corner = specification.corner("ss_cold")
    # a 1 us compare needs at least 15 of 16 ticks when a phase is 16/15 us
    inside = dataclasses.replace(corner, params={**corner.params, "sample_rate": 15 / 16e-6 / 13 * 0.99})
    past = dataclasses.replace(corner, params={**corner.params, "sample_rate": 15 / 16e-6 / 13 * 1.01})
    assert sizer.settling_budget(inside, 1e-6)[0] > 0
    with pytest.raises(sizer.SizingError, match="no time to settle"):
        sizer.settling_budget(past, 1e-6)


def test_compare_window_holds_the_decision_time_in_every_mode(specification):
    for bits in (10, 8, 6):
        corner = dataclasses.replace(specification.corner("ss_cold"),
                                     params={**specification.corner("ss_cold").params, "bits": bits})
        _, phase, compare = sizer.settling_budget(corner, 1e-6)
        assert compare >= 1e-6
        assert compare - sequencer.master_period(corner.params["sample_rate"], bits) < 1e-6


# COMPARATOR

def test_comparator_meets_its_rows(specification, data):
    ramp = sizer.comparator_for_noise(specification, data, 0.9)
    assert ramp["noise"] * sizer.NOISE_MARGIN == pytest.approx(specification.limit("noise") * 1e-6)
    assert (ramp["ramp"] + sizer.FLOP_DELAY) * sizer.RAMP_MARGIN <= specification.limit("decision_time") * 1e-9
    assert ramp["resolution"] * sizer.RESOLUTION_MARGIN <= specification.limit("resolution") * 1e-6


def test_the_corrections_scale_the_noise_ramp_and_resolution(specification, data):
    plain = sizer.comparator(specification, data, 0.9, 0.8)
    corrections = sizer.first_cut()
    corrections["noise_scale"] = {name: value / 2 for name, value in corrections["noise_scale"].items()}
    quieter = sizer.comparator(specification, data, 0.9, 0.8, corrections)
    # half the variance a farad at the same R1 halves C1 and the load
    if quieter["squares"] == plain["squares"]:
        assert quieter["c1"] == pytest.approx(plain["c1"] / 2, rel=1e-9)
    assert quieter["c1"] < plain["c1"]
    slower = dict(sizer.first_cut(), ramp_scale=1.3)
    assert sizer.comparator(specification, data, 0.9, 0.8, slower)["squares"] < plain["squares"]
    worse = dict(sizer.first_cut(), resolution_scale=2.0)
    assert sizer.comparator(specification, data, 0.9, 0.8, worse)["resolution"] == pytest.approx(2 * plain["resolution"])


def test_the_top_plate_switch_widens_by_its_correction(specification, data):
    c_unit = sizer.mim_capacitance(4.66, 4.66, data["ss_cold"])
    _, plain = sizer.switches(specification, data, c_unit, 0.9, 1e-6)
    _, wide = sizer.switches(specification, data, c_unit, 0.9, 1e-6, top_scale=1.5)
    total = plain.values["wn"] + plain.values["wp"]
    assert wide.values["wn"] + wide.values["wp"] == pytest.approx(1.5 * total, rel=0.01)


def test_noise_terms_against_the_hand_formulas(specification, data):
    corner = specification.corner("ff_hot")
    found = data["ff_hot"]
    squares = 20
    terms = sizer.noise_terms(data, corner, squares, 0.9)
    k, vr1, current = sizer.offset_referral(found, squares, 0.9)
    _, g_m, _ = sizer.m4_small_signal(found, vr1)
    kt = 1.380649e-23 * 398.15
    scale = found["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    drop = found["m6_vtrip"]
    # 4kT (R1 + gamma/g_m) over 2 C1 dV_out / I, kT/C1 (k/dV_out)^2, (n U_T k/dV_out)^2 rho q / V_swing
    ramp = 4 * kt * (found["r1_sheet"] * squares + (2 / 3) / g_m) * current / (2 * scale * drop)
    assert terms["ramp"] == pytest.approx(sizer.NOISE_SCALE["ramp"] * ramp, rel=1e-9)
    assert terms["precharge"] == pytest.approx(sizer.NOISE_SCALE["precharge"] * kt / scale * (k / drop) ** 2, rel=1e-9)
    m6 = (2.5 * kt / 1.602176634e-19 * k / drop) ** 2 * 0.65 * 1.602176634e-19 / 0.85
    assert terms["m6"] == pytest.approx(sizer.NOISE_SCALE["m6"] * m6, rel=1e-9)


def test_the_shares_meet_the_noise_target(specification, data):
    target = specification.limit("noise") * 1e-6 / sizer.NOISE_MARGIN
    for share in (0.5, 0.8):
        ramp = sizer.comparator(specification, data, 0.9, share)
        assert ramp["noise"] <= target * (1 + 1e-9)
        terms = ramp["noise_terms"]
        assert terms["ramp"] ** 2 + terms["precharge"] ** 2 == pytest.approx(share * ramp["noise"] ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_the_least_charge_in_any_order(specification, data, monkeypatch, order):
    candidates = [{"c1": 2e-12, "c_out": 1e-13, "dvout_fast": 0.9}, {"c1": 1e-12, "c_out": 5e-13, "dvout_fast": 0.9},
                  {"c1": 1.5e-12, "c_out": 1e-13, "dvout_fast": 0.9}]
    shares = iter([candidates[k] for k in order] + [candidates[0]] * len(sizer.NOISE_SHARES))
    monkeypatch.setattr(comparator_module, "comparator", lambda *arguments: next(shares))
    # charge 1.5 pF 0.9 V + 0.1 pF 1.98 V is the least of the three
    assert sizer.comparator_for_noise(specification, data, 0.9)["c1"] == 1.5e-12


def test_no_share_that_fits_fails(specification, data):
    with pytest.raises(sizer.SizingError, match="no share of the noise"):
        sizer.comparator_for_noise(with_limit(specification, "decision_time", 160), data, 0.9)


@pytest.mark.parametrize("worst", ["tt", "ff_hot"])
def test_the_worst_noise_corner_in_either_order(specification, data, monkeypatch, worst):
    real = sizer.noise_terms

    def terms(data, corner, squares, vcm, scale=sizer.NOISE_SCALE):
        # the named corner gets twice the largest ramp term of the three
        found = real(data, corner, squares, vcm)
        if corner.name == worst:
            found["ramp"] = 2 * max(real(data, specification.corner(name), squares, vcm)["ramp"]
                                    for name in ("tt", "ss_cold", "ff_hot"))
        return found
    monkeypatch.setattr(comparator_module, "noise_terms", terms)
    assert sizer.comparator(specification, data, 0.9, 0.8)["noise_corner"] == worst


def test_the_cmp_out_load(data):
    tt = data["tt"]
    assert sizer.cmp_out_load(sizer.CMP_OUT_LOAD / 2, tt) == sizer.MIM_MIN_SIDE
    side = sizer.cmp_out_load(sizer.CMP_OUT_LOAD + 100e-15, tt)
    assert (side + tt["mim_dw"] * 1e6) ** 2 * tt["mim_c_per_um2"] == pytest.approx(100e-15, rel=0.01, abs=0)


@pytest.mark.parametrize("scale", [0.9, 2.0])
def test_noise_row_moves_c1_the_other_way(specification, data, scale):
    plain = sizer.comparator(specification, data, 0.9, 0.8)
    moved = sizer.comparator(with_limit(specification, "noise", specification.limit("noise") * scale), data, 0.9, 0.8)
    assert (moved["c1"] > plain["c1"]) == (scale < 1)


def test_short_decision_time_fails(specification, data):
    with pytest.raises(sizer.SizingError, match="decides within"):
        sizer.comparator(with_limit(specification, "decision_time", 160), data, 0.9, 0.8)


def test_tight_resolution_fails(specification, data):
    with pytest.raises(sizer.SizingError, match="resolution"):
        sizer.comparator(with_limit(specification, "resolution", 5), data, 0.9, 0.8)


# WHOLE SIZING

def test_whole_sizing_and_power(specification, data, coefficients):
    devices = sizer.characterisation_devices(specification)
    choices = sizer.size(specification, data, devices, coefficients)
    power = next(choice for choice in choices if choice.device == "core power")
    assert power.margin >= sizer.POWER_MARGIN
    text = sizer.render_toml(choices, "signoff/adc_core.limits.toml")
    assert text.startswith("# generated by python3 -m fogsize size")
    assert "np.float64" not in text


def test_power_row_too_low_fails(specification, data, coefficients):
    devices = sizer.characterisation_devices(specification)
    with pytest.raises(sizer.SizingError, match="core power"):
        sizer.size(with_limit(specification, "core_power", 1.0), data, devices, coefficients)


def test_the_blocks_run_no_stage(specification, data, coefficients, monkeypatch):
    def refuse(*arguments):
        raise AssertionError("a block ran ngspice")

    monkeypatch.setattr(characterise, "characterise_all", refuse)
    monkeypatch.setattr(mismatch, "run", refuse)
    devices = sizer.characterisation_devices(specification)
    assert sizer.size(specification, data, devices, coefficients)[0].device == "C_U"


def test_the_stages_run_in_order_before_the_blocks(specification, data, coefficients, tmp_path, monkeypatch):
    # every pass returns the first pass's data, so M4 and M6 settle on the second
    calls = []

    def characterised(corners, devices, folder):
        calls.append(Path(folder).name)
        return data

    def measured(devices, corner, folder):
        calls.append(Path(folder).name)
        return coefficients

    monkeypatch.setattr(characterise, "characterise_all", characterised)
    monkeypatch.setattr(mismatch, "run", measured)
    choices, found = sizer.run(specification, tmp_path)
    assert calls == ["pass_0", "mismatch", "pass_1"]
    assert found is data
    assert choices[-1].device == "core power"


def test_missing_and_garbled_specification_fail(tmp_path, capsys):
    assert main(["size", "--spec", str(tmp_path / "none.toml"), "--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    assert main(["size", "--spec", str(garbled), "--folder", str(tmp_path)]) == 1
    assert "not TOML" in capsys.readouterr().err


def test_pmos_that_can_sit_off_are_hvt_or_long():
    # transmission gates are exempt: their off gate is reverse-biased
    for device in (sizer.M1, sizer.M6_FIRST):
        assert device["model"].endswith("pfet_01v8_hvt") or device["l"] >= 0.5, device


def test_operating_point_balances_r1_and_m4(data):
    vr1, r1 = sizer.operating_point(data["tt"], 50, 0.9)
    below, above = (math.floor(vr1 * 100) * 10, math.ceil(vr1 * 100) * 10)
    current = data["tt"][f"m4_id_{below}"] + (data["tt"][f"m4_id_{above}"] - data["tt"][f"m4_id_{below}"]) * (vr1 * 1e3 - below) / 10
    assert current * r1 == pytest.approx(vr1, rel=0.02)


def test_comparator_power_against_hand_calculation(specification, data, coefficients):
    devices = sizer.characterisation_devices(specification)
    choices = sizer.size(specification, data, devices, coefficients)
    power = next(choice for choice in choices if choice.device == "core power").values
    c1 = next(choice for choice in choices if choice.device == "C1").values["pf"] * 1e-12
    m6 = next(choice for choice in choices if choice.device == "M6").values
    c_out = next(choice for choice in choices if choice.device == "cmp_out load").values["ff"] * 1e-15
    fast = data["ff_hot"]
    # two sides, ten decisions at 50 kS/s, each recharging C1 by dV_out and cmp_out by vdd from 1.98 V
    c1_fast = c1 * fast["mim_c_per_um2"] / data["tt"]["mim_c_per_um2"]
    hand = 2 * 10 * 50e3 * 1.98 * (c1_fast * m6["dvout_ff_hot_mv"] * 1e-3 + c_out * 1.98)
    assert power["comparator_uw"] == pytest.approx(hand * 1e6, rel=0.01)
    # the logic: about 10.7 um2 of gate at 8.4 fF/um2 moved once a decision from 1.98 V
    assert power["logic_uw"] == pytest.approx(10.7 * 8.4e-15 * 1.98 ** 2 * 10 * 50e3 * 1e6, rel=0.02)


# OFFSET

def test_offset_terms_against_hand_calculation():
    found = {"m4": {"a_mv_um": 4.0}, "m6": {"a_mv_um": 6.0}, "r1": {"a_percent_um": 5.0}}
    terms = sizer.offset_terms(found, {"w": 8.0, "l": 2.0}, {"w": 4.0, "l": 1.0}, {"w": 2.0, "l": 50.0},
                               k=0.3, dvout=1.0)
    # M4: sqrt(2) 4 mV um / 4 um; R1: sqrt(2) 300 mV 0.5 %; M6: sqrt(2) 0.3 6 mV um / 2 um
    assert terms["m4"] == pytest.approx(1.4142e-3, rel=1e-4)
    assert terms["r1"] == pytest.approx(2.1213e-3, rel=1e-4)
    assert terms["m6"] == pytest.approx(1.2728e-3, rel=1e-4)


def test_offset_devices_meet_their_budget_and_grow_when_it_tightens(specification, data, coefficients):
    squares = sizer.comparator_for_noise(specification, data, sizer.VCM)["squares"]
    m4, m6 = sizer.offset_devices(specification, data, squares, sizer.VCM, coefficients)
    k, _, _ = sizer.offset_referral(data["tt"], squares, sizer.VCM)
    r1 = {"w": sizer.XHIGH_PO_WIDTH, "l": squares * sizer.XHIGH_PO_WIDTH}
    terms = sizer.offset_terms(coefficients, m4, m6, r1, k, data["tt"]["m6_vtrip"])
    total = math.sqrt(sum(term ** 2 for term in terms.values()))
    assert total <= specification.limit("offset_sigma") * 1e-3 / sizer.OFFSET_MARGIN * (1 + 1e-9)
    assert total >= specification.limit("offset_sigma") * 1e-3 / sizer.OFFSET_MARGIN * 0.97
    assert m4["w"] / m4["l"] == pytest.approx(sizer.M4_ASPECT, rel=0.02)
    assert m6["l"] >= 0.5
    tight_m4, tight_m6 = sizer.offset_devices(with_limit(specification, "offset_sigma", 1.8), data, squares,
                                              sizer.VCM, coefficients)
    assert tight_m4["w"] * tight_m4["l"] > m4["w"] * m4["l"]
    assert tight_m6["w"] * tight_m6["l"] > m6["w"] * m6["l"]


def test_an_offset_row_that_r1_alone_fills_fails(specification, data, coefficients):
    squares = sizer.comparator_for_noise(specification, data, sizer.VCM)["squares"]
    k, _, _ = sizer.offset_referral(data["tt"], squares, sizer.VCM)
    r1 = {"w": sizer.XHIGH_PO_WIDTH, "l": squares * sizer.XHIGH_PO_WIDTH}
    r1_term = sizer.offset_terms(coefficients, r1, r1, r1, k, 1.0)["r1"]
    # just below R1's own term once the margin is taken, and just above it
    below = r1_term * sizer.OFFSET_MARGIN * 0.99 * 1e3
    with pytest.raises(sizer.SizingError, match="fills the"):
        sizer.offset_devices(with_limit(specification, "offset_sigma", below), data, squares, sizer.VCM, coefficients)
    sizer.offset_devices(with_limit(specification, "offset_sigma", below / 0.99 * 1.01), data, squares, sizer.VCM,
                         coefficients)


def test_referral_against_the_ideal_degeneration(data):
    # k = I (1 + g_s R1) / g_m lies between V_R1 and V_R1 plus a few I / g_m
    squares = 70
    k, vr1, current = sizer.offset_referral(data["tt"], squares, sizer.VCM)
    _, g_m, g_s = sizer.m4_small_signal(data["tt"], vr1)
    assert vr1 < k < vr1 + 3 * current / g_m * g_s / g_m
    assert g_s > g_m


def test_a_source_outside_the_sweep_fails(data):
    with pytest.raises(sizer.SizingError, match="outside the characterised sweep"):
        sizer.m4_small_signal(data["tt"], 0.7)


def test_sizing_that_does_not_settle_fails(specification, tmp_path, monkeypatch):
    monkeypatch.setattr(stages, "OFFSET_PASSES", 1)
    with pytest.raises(sizer.SizingError, match="still changed after 1 characterisations"):
        sizer.run(specification, tmp_path)


def test_the_bridge_takes_the_extractions_wiring():
    # 3 fF beside each unit asks 32 x 3 / 31 fF more of C_S, 7 fF beside C_S
    # 7 fF less, and 100 fF on vx 100 / 31 fF more; the MIM gives 2 fF/um2
    unit_area = (UNIT["w"] + 0.15) * (UNIT["l"] + 0.15)
    bridge = sizer.bridge_capacitor(UNIT, 100e-15, unit_wiring=3e-15, bridge_wiring=7e-15).values
    target = (32 * (unit_area + 1.5) + 50) / 31 - 3.5
    assert bridge["target_area_um2"] == pytest.approx(target, abs=1e-3)
    assert bridge["effective_area_um2"] == pytest.approx(target, rel=2e-3)
    assert (bridge["unit_wiring_fF"], bridge["bridge_wiring_fF"]) == (3.0, 7.0)
    with pytest.raises(sizer.SizingError, match="no MIM"):
        sizer.bridge_capacitor(UNIT, 0.0, bridge_wiring=100e-15)


@pytest.mark.parametrize("offset", [2e-15, -2e-15])
def test_the_trim_unit_grows_by_the_extractions_offset(specification, data, offset):
    # 2 fF is 1 um2 of MIM, which a trim as long as a unit takes in its width
    bridge = sizer.bridge_capacitor(UNIT, 0.0).values
    plain = sizer.hold_load(specification, data, UNIT, bridge).values
    moved = sizer.hold_load(specification, data, UNIT, bridge, offset=offset).values
    grown = (moved["trim_w"] - plain["trim_w"]) * (UNIT["l"] + 0.15)
    # each trim is rounded to 0.01 um of width, 0.024 um2 at most
    assert grown == pytest.approx(offset / 2e-15, abs=0.05)
    assert moved["extraction_offset_fF"] == pytest.approx(offset * 1e15)
    assert max(abs(error) for error in moved["capacitance_error_by_cap_corner"].values()) < 5e-4
