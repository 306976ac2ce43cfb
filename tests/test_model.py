"""Model tests"""

import math

import numpy as np
import pytest

from mautrim import model
from mautrim.model import Fit, ModelError, Poly, Poly2, Tap

FREQUENCY = 10e3
BETA = 0.1
GM1 = -186e-6
A2 = -55.0
G1 = 2.8e-6
C_A = 3.2e-12
C_C = 2.8e-12
STEP_UV = 250.0


def loop_fit(second=0.0, third=0.0, drift=None, swing=0.8):
    """A loop with a linear first stage and divider, and a stage 2 whose inverse has known terms.

    The tap of a gain of 20 feeds back half as much, with a lower noise floor.
    """
    unit = STEP_UV * 1e-6 * abs(GM1) / 2
    return Fit(
        corner="tt", temperature=27.0, vref=0.9, swing=swing,
        taps={10: Tap(Poly.from_power([0.0, BETA]), (20e-9) ** 2, 1e3),
              20: Tap(Poly.from_power([0.0, BETA / 2]), (18e-9) ** 2, 1.2e3)},
        stage1=Poly2([[0.0, 0.0], [GM1 * 1e-3, 0.0]], [1e-3, 0.05]),
        stage2_inverse=Poly.from_power([0.0, 1 / A2, second / A2, third / A2]),
        g1=G1, c_a=C_A, c_c=C_C, va0=1.277, vd0=0.0,
        loop_numerator=[1e4, 0.0], loop_denominator=[1.0, 1e4 / 10.0, 0.0],
        unit_current=unit, bit_weights=[1.0, 2.0, 4.0, 8.0, 16.0, -32.0],
        drift=drift or {27.0: {"gm1": abs(GM1), "unit_current": unit, "vos": 100e-6}},
        mismatch={"offset_sigma": 1.4e-3, "unit_sigma": 0.004},
    )


def expected_harmonic(order, distortion_in_u, beta=BETA):
    """Small-signal answer for a harmonic whose stage 2 term D is known: U = Y D / (A2 (-gm1 beta + s Cc) - Y)."""
    s = 1j * order * 2 * math.pi * FREQUENCY
    admittance = G1 + s * (C_A + C_C)
    return abs(admittance * distortion_in_u / (A2 * (-GM1 * beta + s * C_C) - admittance))


# distortion

def test_second_order_term_gives_its_hd2():
    print("closing a loop whose stage 2 has a known second-order term")
    amplitude = 0.5
    second = 0.05
    spectrum = model.harmonics(loop_fit(second=second), 2 * amplitude, FREQUENCY)
    expected = expected_harmonic(2, second * amplitude ** 2 / 2)
    assert abs(spectrum[1]) == pytest.approx(amplitude, rel=1e-9)
    assert abs(spectrum[2]) == pytest.approx(expected, rel=0.01)
    assert abs(spectrum[3]) < abs(spectrum[2]) * 1e-2


def test_second_order_term_at_the_gain_of_20():
    print("closing the same loop at the tap of a gain of 20, which feeds back half as much")
    amplitude = 0.5
    second = 0.05
    spectrum = model.harmonics(loop_fit(second=second), 2 * amplitude, FREQUENCY, gain=20)
    expected = expected_harmonic(2, second * amplitude ** 2 / 2, beta=BETA / 2)
    assert abs(spectrum[2]) == pytest.approx(expected, rel=0.01)
    at_ten = abs(model.harmonics(loop_fit(second=second), 2 * amplitude, FREQUENCY)[2])
    assert abs(spectrum[2]) / at_ten == pytest.approx(2, rel=0.05)


def test_third_order_term_gives_its_hd3():
    print("closing a loop whose stage 2 has a known third-order term")
    amplitude = 0.5
    third = 0.1
    spectrum = model.harmonics(loop_fit(third=third), 2 * amplitude, FREQUENCY)
    expected = expected_harmonic(3, third * amplitude ** 3 / 4)
    assert abs(spectrum[3]) == pytest.approx(expected, rel=0.01)
    assert abs(spectrum[2]) < 1e-12


def test_hd2_doubles_with_the_term_and_with_amplitude():
    print("doubling the second-order term, then the amplitude")
    base = abs(model.harmonics(loop_fit(second=0.02), 0.8)[2])
    assert abs(model.harmonics(loop_fit(second=0.04), 0.8)[2]) == pytest.approx(2 * base, rel=0.01)
    assert abs(model.harmonics(loop_fit(second=0.02), 1.6)[2]) == pytest.approx(4 * base, rel=0.01)


def test_linear_loop_has_no_numerical_floor_above_minus_200_db():
    print("closing a linear loop")
    figures = model.distortion_db(loop_fit(second=1e-12, third=1e-12))
    assert figures["thd_db"] < -200


def test_common_mode_term_of_the_first_stage_adds_quadrature_hd2():
    print("adding a gm1 that moves with the common mode")
    fit = loop_fit()
    # gm1 (1 + k vcm): a product of the common mode and the quadrature vd
    k = 0.2
    fit.stage1 = Poly2([[0.0, 0.0], [GM1 * 1e-3, GM1 * 1e-3 * k * 0.05]], [1e-3, 0.05])
    spectrum = model.harmonics(fit, 1.0, FREQUENCY)
    # i at 2w is gm1 k vcm vd / 2, with vcm = beta U and vd mostly the quadrature current of Cc over gm1
    amplitude = 0.5
    s1 = 1j * 2 * math.pi * FREQUENCY
    vd = ((G1 + s1 * (C_A + C_C)) / A2 - s1 * C_C) * amplitude / GM1
    current = GM1 * k * BETA * amplitude * vd / 2
    s2 = 2 * s1
    expected = abs(current / (GM1 * BETA + (G1 + s2 * (C_A + C_C)) / A2 - s2 * C_C))
    assert abs(spectrum[2]) == pytest.approx(expected, rel=0.01)


def test_suppression_follows_its_equation():
    fit = loop_fit()
    admittance = abs(G1 + 1j * 2 * 2 * math.pi * FREQUENCY * (C_A + C_C))
    assert model.suppression(fit, 2) == pytest.approx(BETA * abs(GM1) * abs(A2) / admittance, rel=1e-12)


def test_harmonic_balance_refuses_zero_amplitude():
    with pytest.raises(ModelError):
        model.harmonics(loop_fit(), 0.0)


def test_harmonic_balance_refuses_amplitudes_beyond_the_fits():
    print("asking for 1.2 Vpp and 1.0001 Vpp of a fit that holds 1.0 Vpp")
    fit = loop_fit(second=0.02, swing=0.5)
    model.harmonics(fit, 1.0)
    with pytest.raises(ModelError):
        model.harmonics(fit, 1.2)
    with pytest.raises(ModelError):
        model.distortion_db(fit, 1.0001, gain=20)


def test_a_gain_without_a_fit_is_refused():
    with pytest.raises(ModelError):
        model.harmonics(loop_fit(), 1.0, gain=15)
    with pytest.raises(ModelError):
        model.noise_rms(loop_fit(), gain=5)


# gain

def test_closed_loop_gain_of_a_finite_loop():
    fit = loop_fit()
    fit.loop_numerator = [1000.0, 0.0]
    fit.loop_denominator = [1.0, 0.0, 0.0]
    assert abs(model.closed_loop_gain(fit, FREQUENCY)) == pytest.approx(1000 / (1 + 100), rel=1e-12)
    assert model.gain_error(fit) == pytest.approx(1000 / 101 / 10 - 1, rel=1e-9)
    print("the same loop at the tap of a gain of 20")
    assert abs(model.closed_loop_gain(fit, FREQUENCY, 20)) == pytest.approx(1000 / (1 + 50), rel=1e-12)
    assert model.gain_error(fit, FREQUENCY, 20) == pytest.approx(1000 / 51 / 20 - 1, rel=1e-9)
    assert abs(model.loop_gain(fit, FREQUENCY, 20)) == pytest.approx(50, rel=1e-12)


def test_series_from_a_power_series():
    poly = Poly.from_power([0.1, -2.0, 0.5, 3.0])
    x = np.linspace(-1, 1, 7)
    assert poly(x) == pytest.approx(0.1 - 2.0 * x + 0.5 * x ** 2 + 3.0 * x ** 3, abs=1e-12)
    assert poly.slope(0.25) == pytest.approx(-2.0 + 0.25 + 9.0 * 0.25 ** 2, rel=1e-12)


# noise

def test_noise_integral_against_trapezoids():
    fit = loop_fit()
    frequency = np.logspace(1, 5, 200001)
    numeric = math.sqrt(np.trapezoid(model.noise_density(fit, frequency) ** 2, frequency))
    assert model.noise_rms(fit) == pytest.approx(numeric, rel=1e-6)
    numeric = math.sqrt(np.trapezoid(model.noise_density(fit, frequency, 20) ** 2, frequency))
    assert model.noise_rms(fit, 20) == pytest.approx(numeric, rel=1e-6)
    assert model.noise_rms(fit, 20) < model.noise_rms(fit)




# offset against code

def test_correction_of_binary_weights_is_the_code():
    weights = [1, 2, 4, 8, 16, -32]
    step = 250e-6
    for code in range(-32, 32):
        assert model.correction(code, step, weights) == pytest.approx(code * step, abs=1e-15)


def test_correction_follows_a_bit_weight():
    weights = [1, 2, 4, 8, 15.5, -32]
    assert model.correction(16, 1.0, weights) == pytest.approx(15.5)
    assert model.correction(-1, 1.0, weights) == pytest.approx(-32 + 1 + 2 + 4 + 8 + 15.5)


def test_correction_of_a_reversed_bit():
    weights = [1, 2, 4, 8, -16, -32]
    assert model.correction(16, 1.0, weights) == pytest.approx(-16)
    assert model.correction(17, 1.0, weights) == pytest.approx(-15)


def test_step_is_two_units_over_gm1():
    fit = loop_fit()
    assert model.step(fit) == pytest.approx(STEP_UV * 1e-6, rel=1e-12)


def test_bit_weight_error_takes_the_worst_in_both_orders():
    assert model.bit_weight_error([1.0, 2.1, 4.0, 8.0, 16.0, -31.7]) == pytest.approx(0.3)
    assert model.bit_weight_error([1.3, 2.1, 4.0, 8.0, 16.0, -32.0]) == pytest.approx(0.3)
    assert model.bit_weight_error([1.0, 2.0, 4.0, 8.0, 16.0, -32.0]) == pytest.approx(0.0)


def test_bit_weight_error_sees_a_reversed_bit():
    assert model.bit_weight_error([1.0, 2.0, 4.0, 8.0, -16.0, -32.0]) == pytest.approx(32.0)
    assert model.bit_weight_error([1.0, 2.0, 4.0, 8.0, 16.0, 32.0]) == pytest.approx(64.0)


# drift and yield

def test_trimmed_drift_of_a_known_part():
    print("trimming a part whose offset and step move linearly with temperature")
    unit = STEP_UV * 1e-6 * abs(GM1) / 2
    drift = {}
    for temperature in model.TEMPERATURES:
        drift[temperature] = {"gm1": abs(GM1), "unit_current": unit * (1 + 1e-3 * (temperature - 27)),
                              "vos": 100e-6 + 0.5e-6 * (temperature - 27)}
    fit = loop_fit(drift=drift)
    # slope is 0.5 uV/C less code x 250 uV x 0.1 %/C
    assert model.trimmed_drift(fit, 8) == pytest.approx(abs(0.5e-6 - 8 * 250e-6 * 1e-3), rel=1e-9)
    assert model.trimmed_drift(fit, -8) == pytest.approx(0.5e-6 + 8 * 250e-6 * 1e-3, rel=1e-9)


def test_mismatch_drift_adds_at_either_sign_of_the_code():
    print("giving the part's own offset a spread that grows away from 27 C")
    unit = STEP_UV * 1e-6 * abs(GM1) / 2
    drift = {}
    for temperature in model.TEMPERATURES:
        drift[temperature] = {"gm1": abs(GM1), "unit_current": unit * (1 + 1e-3 * (temperature - 27)),
                              "vos": 100e-6 + 0.5e-6 * (temperature - 27),
                              "mismatch_sigma": 0.2e-6 * abs(temperature - 27)}
    fit = loop_fit(drift=drift)
    assert model.mismatch_drift(fit) == pytest.approx(0.6e-6, rel=1e-9)
    assert model.trimmed_drift(fit, 8) == pytest.approx(abs(0.5e-6 - 2e-6) + 0.6e-6, rel=1e-9)
    assert model.trimmed_drift(fit, -8) == pytest.approx(0.5e-6 + 2e-6 + 0.6e-6, rel=1e-9)
    assert model.trimmed_drift(fit, 0) == pytest.approx(0.5e-6 + 0.6e-6, rel=1e-9)


def test_mismatch_drift_takes_the_wider_side_in_both_orders():
    unit = STEP_UV * 1e-6 * abs(GM1) / 2
    for cold, hot in ((0.3e-6, 0.1e-6), (0.1e-6, 0.4e-6)):
        drift = {temperature: {"gm1": abs(GM1), "unit_current": unit, "vos": 0.0,
                               "mismatch_sigma": {-40.0: cold * 67, 27.0: 0.0, 85.0: hot * 58}[temperature]}
                 for temperature in model.TEMPERATURES}
        assert model.mismatch_drift(loop_fit(drift=drift)) == pytest.approx(3 * max(cold, hot), rel=1e-9)


def test_offset_change_sigma_adds_the_devices_in_quadrature():
    print("two devices whose shares of the offset move apart from 27 C")
    sigma = model.offset_change_sigma({"m1": 1.0, "m3": 0.80}, {"m1": 1.0, "m3": 0.75}, {"m1": 0.5e-3, "m3": 1.2e-3})
    assert sigma == pytest.approx(0.05 * 1.2e-3, rel=1e-12)
    sigma = model.offset_change_sigma({"m1": 0.98, "m3": 0.70}, {"m1": 1.0, "m3": 0.75}, {"m1": 0.5e-3, "m3": 1.2e-3})
    assert sigma == pytest.approx(math.hypot(0.02 * 0.5e-3, 0.05 * 1.2e-3), rel=1e-12)


def test_worst_slope_is_the_steeper_side_in_both_orders():
    print("picking the steeper of the cold and hot slopes, each side in turn")
    cold_steeper = {-40.0: -67e-6 * 3, 27.0: 0.0, 85.0: 58e-6}
    hot_steeper = {-40.0: -67e-6, 27.0: 0.0, 85.0: -58e-6 * 4}
    assert model.worst_slope(cold_steeper) == pytest.approx(3e-6)
    assert model.worst_slope(hot_steeper) == pytest.approx(-4e-6)


def test_trimmed_drift_takes_the_steeper_side():
    print("trimming a part whose offset bends between the cold and hot sides")
    unit = STEP_UV * 1e-6 * abs(GM1) / 2
    for cold, hot in ((2e-6, 0.5e-6), (0.5e-6, -3e-6)):
        drift = {-40.0: {"gm1": abs(GM1), "unit_current": unit, "vos": 100e-6 - cold * 67},
                 27.0: {"gm1": abs(GM1), "unit_current": unit, "vos": 100e-6},
                 85.0: {"gm1": abs(GM1), "unit_current": unit, "vos": 100e-6 + hot * 58}}
        assert model.trimmed_drift(loop_fit(drift=drift), 5) == pytest.approx(max(abs(cold), abs(hot)), rel=1e-9)


def test_yield_of_a_population_without_mismatch_in_the_dac():
    fit = loop_fit()
    fit.mismatch = {"offset_sigma": 1.4e-3, "unit_sigma": 0.0}
    population = model.trim_population(fit, draws=2000)
    assert population["uncovered"] == 0
    assert population["yield"] == 1.0
    assert population["residual_max"] <= STEP_UV * 1e-6 / 2 * (1 + 1e-9)


def test_yield_counts_parts_outside_the_range():
    fit = loop_fit()
    fit.mismatch = {"offset_sigma": 8e-3, "unit_sigma": 0.0}
    population = model.trim_population(fit, draws=2000)
    assert population["uncovered"] > 0
    assert population["yield"] == pytest.approx(1 - population["uncovered"] / 2000)


def test_yield_falls_with_a_reversed_bit():
    fit = loop_fit()
    fit.bit_weights = [1.0, 2.0, 4.0, 8.0, -16.0, -32.0]
    assert model.trim_population(fit, draws=2000)["yield"] < 0.9


def test_yield_repeats_with_its_seed():
    fit = loop_fit()
    assert model.trim_population(fit, draws=500) == model.trim_population(fit, draws=500)


def test_mismatch_sigma_from_areas():
    areas = {"m1": 138.0, "m2": 138.0, "m3": 91.5, "m4": 91.5}
    sigma = model.mismatch_sigma(areas, 186e-6, 140e-6, 0.0071)
    pair = 5.456e-3 * math.sqrt(2 / 138)
    mirror = 10.89e-3 * math.sqrt(2 / 91.5) * 140 / 186
    assert sigma["offset_sigma"] == pytest.approx(math.hypot(pair, mirror), rel=1e-12)
    assert sigma["unit_sigma"] == 0.0071


# fit file

def test_fit_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "beta": ')
    with pytest.raises(ModelError):
        Fit.load(path)
    path.write_text('{"corner": "tt"}')
    with pytest.raises(ModelError):
        Fit.load(path)
    with pytest.raises(ModelError):
        Fit.load(tmp_path / "missing.json")


def test_fit_round_trip(tmp_path):
    fit = loop_fit(second=0.03)
    fit.save(tmp_path / "model.json")
    again = Fit.load(tmp_path / "model.json")
    for gain in model.GAINS:
        assert model.distortion_db(again, gain=gain) == pytest.approx(model.distortion_db(fit, gain=gain), rel=1e-12)
        assert model.noise_rms(again, gain) == pytest.approx(model.noise_rms(fit, gain), rel=1e-12)
    assert again.swing == fit.swing
