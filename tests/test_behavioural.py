import numpy as np
import pytest

from fogsize import behavioural, equations


def nominal(bridge=32 / 31, **parasitics):
    capacitors = behavioural.array_capacitors(1.0, bridge)
    return behavioural.weights(capacitors["lsb"], capacitors["msb"], bridge, **parasitics)


def test_ideal_array_is_binary():
    bit_weights, vin = nominal()
    assert bit_weights / bit_weights[0] == pytest.approx(2.0 ** np.arange(10))
    dnl, inl = behavioural.linearity(bit_weights)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_bridge_equal_to_unit_gives_the_hand_case_at_every_32_code_carry():
    # hand case: C_S = C_U puts +0.94 LSB at each carry of the LSB side
    dnl, _ = behavioural.linearity(nominal(bridge=1.0)[0])
    carries = [behavioural.carry_dnl(dnl, code) for code in range(31, 1023, 32)]
    assert carries == pytest.approx([0.941] * len(carries), abs=0.001)
    assert np.abs(dnl).max() == pytest.approx(0.941, abs=0.001)


def test_full_scale_is_1023_of_1024_of_the_range():
    bit_weights, vin = nominal()
    top = behavioural.levels(bit_weights)[-1]
    assert top / vin == pytest.approx(1023 / 1024)


def test_vx_parasitic_shrinks_the_lsb_side_and_a_trimmed_bridge_restores_it():
    bit_weights, _ = nominal(vx_parasitic=1.0)
    assert bit_weights[5] / bit_weights[4] > 2.0
    trimmed, _ = nominal(bridge=(32 + 1.0) / 31, vx_parasitic=1.0)
    assert trimmed / trimmed[0] == pytest.approx(2.0 ** np.arange(10))


@pytest.mark.parametrize("error", [+0.01, -0.01])
def test_worst_dnl_keeps_its_sign_at_the_midscale_carry(error):
    bit_weights, _ = nominal()
    bit_weights = bit_weights.copy()
    bit_weights[9] *= 1 + error
    dnl, _ = behavioural.linearity(bit_weights)
    worst = dnl[np.abs(dnl).argmax()]
    assert behavioural.carry_dnl(dnl, 511) == pytest.approx(worst)
    assert np.sign(worst) == np.sign(error)


def test_monte_carlo_sigma_against_the_formula():
    area = 15.0
    _, midscale = behavioural.monte_carlo(area, area * 32 / 31, range(2000))
    assert np.std(midscale) == pytest.approx(equations.sigma_dnl_midscale(area), rel=0.1)


def test_monte_carlo_repeats_with_its_seeds():
    first = behavioural.monte_carlo(15.0, 15.5, range(1, 6))
    second = behavioural.monte_carlo(15.0, 15.5, range(1, 6))
    assert np.array_equal(first[0], second[0])


def test_odd_bits_fail():
    with pytest.raises(ValueError, match="bits"):
        behavioural.array_capacitors(1.0, 1.0, bits=9)
