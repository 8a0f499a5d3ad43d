import math

import pytest

from fogsize import mismatch, spec


@pytest.fixture(scope="module")
def corner():
    return spec.load().corner("tt")


def devices(m4=(5.0, 2.5), m6=(4.0, 0.5), r1=(2.85, 57.0)):
    return {
        "m4": {"w": m4[0], "l": m4[1], "model": "sky130_fd_pr__nfet_01v8", "current": 1.5e-6},
        "m6": {"w": m6[0], "l": m6[1], "model": "sky130_fd_pr__pfet_01v8", "current": 2e-6},
        "r1": {"w": r1[0], "l": r1[1], "model": "sky130_fd_pr__res_xhigh_po", "current": 1.5e-6},
    }


def test_coefficients_scale_with_area(corner, tmp_path):
    # Pelgrom: sigma times the root of the area is the same at two sizes, within the
    # sampling error of 60 copies (about 9 % on a sigma)
    small = mismatch.run(devices(), corner, tmp_path / "small")
    large = mismatch.run(devices(m4=(10.0, 5.0), m6=(8.0, 1.0), r1=(2.85, 228.0)), corner, tmp_path / "large")
    for name, key in (("m4", "a_mv_um"), ("m6", "a_mv_um"), ("r1", "a_percent_um")):
        assert large[name][key] == pytest.approx(small[name][key], rel=0.25), name
    assert large["m4"]["sigma_mv"] < small["m4"]["sigma_mv"] / 1.5


def test_a_seed_repeats_and_another_differs(corner, tmp_path):
    first = mismatch.run(devices(), corner, tmp_path / "a", instances=8, seed=3)
    again = mismatch.run(devices(), corner, tmp_path / "b", instances=8, seed=3)
    other = mismatch.run(devices(), corner, tmp_path / "c", instances=8, seed=4)
    assert first == again
    assert first != other


def test_hand_coefficient_from_levels():
    levels = {f"m4_vgs_{k}": 0.5 + (1e-3 if k % 2 else -1e-3) for k in range(4)}
    levels |= {f"m6_vsg_{k}": 0.6 + (2e-3 if k % 2 else -2e-3) for k in range(4)}
    levels |= {f"r1_v_{k}": 0.25 * (1 + (0.01 if k % 2 else -0.01)) for k in range(4)}
    found = mismatch.coefficients(levels, devices(m4=(4.0, 1.0), m6=(1.0, 1.0), r1=(1.0, 25.0)), 4)
    # sample sigma of +-d over four values is d sqrt(4 / 3)
    assert found["m4"]["sigma_mv"] == pytest.approx(math.sqrt(4 / 3), rel=1e-6)
    assert found["m4"]["a_mv_um"] == pytest.approx(2 * math.sqrt(4 / 3), rel=1e-6)
    assert found["m6"]["a_mv_um"] == pytest.approx(2 * math.sqrt(4 / 3), rel=1e-6)
    assert found["r1"]["a_percent_um"] == pytest.approx(5 * math.sqrt(4 / 3), rel=1e-6)


def test_no_spread_fails():
    levels = {f"{stem}_{k}": 0.5 for k in range(4) for stem in ("m4_vgs", "m6_vsg", "r1_v")}
    with pytest.raises(mismatch.MismatchError, match="do not spread"):
        mismatch.coefficients(levels, devices(), 4)


def test_missing_and_garbled_levels_fail():
    levels = {f"{stem}_{k}": 0.5 + 1e-3 * k for k in range(4) for stem in ("m4_vgs", "m6_vsg", "r1_v")}
    del levels["m6_vsg_2"]
    with pytest.raises(mismatch.MismatchError, match="no m6_vsg_2"):
        mismatch.coefficients(levels, devices(), 4)
    levels["m6_vsg_2"] = -0.1
    with pytest.raises(mismatch.MismatchError, match="not a positive number"):
        mismatch.coefficients(levels, devices(), 4)


def test_bad_devices_fail(corner):
    broken = devices()
    del broken["r1"]["current"]
    with pytest.raises(mismatch.MismatchError, match="r1 has no current"):
        mismatch.deck(broken, corner)
    with pytest.raises(mismatch.MismatchError, match="at least two instances"):
        mismatch.deck(devices(), corner, instances=1)
    broken = devices()
    broken["m4"]["current"] = 0
    with pytest.raises(mismatch.MismatchError, match="positive current"):
        mismatch.deck(broken, corner)


def test_the_deck_switches_mismatch_on(corner):
    text = mismatch.deck(devices(), corner, instances=2, seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
