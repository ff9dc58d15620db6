# ---------------------------------------------------------------------------
# test_model.py  known-answer tests of the receiver model
# ---------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from tacrx import model
from tacrx.measure import MeasureError

KT0 = model.BOLTZMANN * model.T0
NAN = float("nan")


def square(count, duty=0.5):
    return np.where(np.arange(count) < round(duty * count), 1.0, -1.0)


def sine(count):
    return np.sin(2 * math.pi * np.arange(count) / count)


def two_tones(amplitude, count=1024, low=20, high=21):
    n = np.arange(count)
    return amplitude * (np.cos(2 * math.pi * low * n / count) + np.cos(2 * math.pi * high * n / count))


# ---------------------------------------------------------------------------
# Harmonics
# ---------------------------------------------------------------------------

def test_harmonic_of_a_cosine_gives_amplitude_and_phase():
    n = np.arange(360)
    x = 0.4 + 3.0 * np.cos(2 * math.pi * n / 360 + math.radians(30))
    assert model.harmonic(x, 1) == pytest.approx(3.0 * cmath.exp(1j * math.radians(30)), abs=1e-12)
    assert model.harmonic(x, 0) == pytest.approx(0.4, abs=1e-12)
    assert abs(model.harmonic(x, 2)) < 1e-12


def test_harmonic_over_three_periods():
    n = np.arange(300)
    x = 2.0 * np.cos(2 * math.pi * 3 * n / 300 - math.radians(45))
    assert model.harmonic(x, 1, periods=3) == pytest.approx(2.0 * cmath.exp(-1j * math.radians(45)), abs=1e-12)
    assert abs(model.harmonic(x, 1)) < 1e-12


def test_harmonics_of_a_square_wave():
    p = square(4000)
    assert abs(model.harmonic(p, 1)) == pytest.approx(4 / math.pi, rel=1e-5, abs=0)
    assert abs(model.harmonic(p, 3)) == pytest.approx(4 / (3 * math.pi), rel=1e-5, abs=0)
    assert abs(model.harmonic(p, 2)) < 1e-12


def test_harmonic_refuses_an_aliased_order():
    with pytest.raises(MeasureError, match="samples"):
        model.harmonic(np.ones(8), 4)
    with pytest.raises(MeasureError, match="samples"):
        model.harmonic(np.ones(8), 2, periods=2)


@pytest.mark.parametrize("k", [-1, 1.0, True, None])
def test_harmonic_refuses_an_order_that_is_not_a_whole_number(k):
    with pytest.raises(MeasureError):
        model.harmonic(np.ones(16), k)


# ---------------------------------------------------------------------------
# Switching function
# ---------------------------------------------------------------------------

def test_switching_function_from_two_runs():
    p = np.cos(2 * math.pi * np.arange(64) / 64)
    off = 1e-4 * np.sin(2 * math.pi * np.arange(64) / 64)
    on = off + 2e-4 * p
    assert model.switching_function(on, off, 2e-4) == pytest.approx(p, abs=1e-12)
    assert model.switching_function(on, off, -2e-4) == pytest.approx(-p, abs=1e-12)
    assert model.switching_function(off, on, 2e-4) == pytest.approx(-p, abs=1e-12)


def test_switching_factor_of_a_square_and_a_sine():
    assert abs(model.switching_factor(square(10000))) == pytest.approx(2 / math.pi, abs=1e-3)
    assert abs(model.switching_factor(sine(10000))) == pytest.approx(0.5, abs=1e-12)


def test_switching_factor_phase_follows_the_lo():
    assert model.switching_factor(sine(1000)) == pytest.approx(-0.5j, abs=1e-12)


def test_larger_switching_function_moves_the_factor_by_3_5_db():
    p = square(1000)
    change = model.gain_db(model.switching_factor(1.5 * p)) - model.gain_db(model.switching_factor(p))
    assert change == pytest.approx(20 * math.log10(1.5), abs=1e-9)
    assert change == pytest.approx(3.52, abs=0.01)


@pytest.mark.parametrize("duty, expected", [(0.55, 0.1), (0.45, -0.1), (0.5, 0.0)])
def test_switching_dc_of_an_unequal_duty(duty, expected):
    assert model.switching_dc(square(1000, duty)) == pytest.approx(expected, abs=1e-12)


def test_switching_power():
    assert model.switching_power(square(1000)) == pytest.approx(1.0)
    assert model.switching_power(sine(1000)) == pytest.approx(0.5)
    assert model.switching_power(np.zeros(100)) == 0.0


# ---------------------------------------------------------------------------
# Conversion gain and I/Q
# ---------------------------------------------------------------------------

def test_conversion_gain_of_known_parts():
    a_lna = 3.0 * cmath.exp(1j * math.radians(-40))
    k_sw = (2 / math.pi) * cmath.exp(1j * math.radians(-90))
    z_l = 400 - 300j
    h = model.conversion_gain(a_lna, 0.05, k_sw, z_l)
    assert abs(h) == pytest.approx(3.0 * 0.05 * (2 / math.pi) * 500.0, rel=1e-12, abs=0)
    assert math.degrees(cmath.phase(h)) == pytest.approx(-40 - 90 - math.degrees(math.atan2(300, 400)), abs=1e-9)
    assert model.gain_db(h) == pytest.approx(20 * math.log10(47.746482927568605), abs=1e-9)


def test_conversion_gain_over_an_array():
    h = model.conversion_gain([1.0, 2.0], 0.1, 0.5, 100.0)
    assert h == pytest.approx([5.0, 10.0])


def test_iq_phase_error_sign():
    h_i = 0.8 * cmath.exp(1j * 0.3)
    h_q = h_i * cmath.exp(1j * math.radians(92))
    assert model.iq_errors(h_i, h_q, 90.0)[1] == pytest.approx(2.0, abs=1e-9)
    assert model.iq_errors(h_i, h_q, -90.0)[1] == pytest.approx(-178.0, abs=1e-9)
    assert model.iq_errors(h_q, h_i, 90.0)[1] == pytest.approx(178.0, abs=1e-9)
    assert model.iq_errors(h_q, h_i, -90.0)[1] == pytest.approx(-2.0, abs=1e-9)


def test_iq_gain_imbalance_sign_in_both_orders():
    assert model.iq_errors(2.0, 2.0j, 90.0)[0] == pytest.approx(0.0, abs=1e-12)
    assert model.iq_errors(2.0, 1.0j, 90.0)[0] == pytest.approx(6.0206, abs=1e-4)
    assert model.iq_errors(1.0, 2.0j, 90.0)[0] == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.7, 0.5], 0.7),
    ([0.5, -0.7, 0.2], 0.7),
    ([-0.3, 0.1], 0.3),
    ([0.1, -0.3], 0.3),
    ([1 + 1j, -1.2], math.sqrt(2)),
    ([-1.2, 1 + 1j], math.sqrt(2)),
])
def test_worst_magnitude_in_both_orders(values, expected):
    assert model.worst_magnitude(values) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_noise_factor_of_source_equal_noise_is_2():
    assert model.noise_factor(4 * KT0 * 50.0) == pytest.approx(2.0, rel=1e-12, abs=0)
    assert model.noise_factor(4 * KT0 * 50.0, r_source=100.0) == pytest.approx(1.5, rel=1e-12, abs=0)
    assert model.noise_factor(0.0) == 1.0


def test_friis_two_and_three_stages():
    assert model.friis([2.0, 10.0], [100.0]) == pytest.approx(2.09, rel=1e-12, abs=0)
    assert model.friis([2.0, 10.0, 5.0], [100.0, 10.0]) == pytest.approx(2.094, rel=1e-12, abs=0)
    assert model.friis([10.0, 2.0], [100.0]) == pytest.approx(10.01, rel=1e-12, abs=0)
    assert model.friis([3.0], []) == 3.0


@pytest.mark.parametrize("factors, gains", [
    ([2.0, 10.0], []),
    ([2.0, 10.0], [100.0, 10.0]),
    ([2.0, 10.0], [0.0]),
    ([2.0, 10.0], [-100.0]),
    ([0.5, 10.0], [100.0]),
    ([2.0, NAN], [100.0]),
    ([[2.0, 10.0]], [100.0]),
])
def test_friis_refuses_bad_stages(factors, gains):
    with pytest.raises(MeasureError):
        model.friis(factors, gains)


MIXER = {"s_i_gm": 4e-23, "s_cross": 6e-16, "s_load": 1e-16, "g_m": 0.04, "k_sw": 0.6, "z_l": 300 + 400j}


def expected_mixer_noise(mean_p2, s_i_gm, s_cross, s_load, g_m, k_sw, z_l):
    output = 500.0 ** 2 * s_i_gm * mean_p2 + (1 - mean_p2) * (s_cross - s_load) + s_load
    return output / (2 * (g_m * k_sw * 500.0) ** 2)


@pytest.mark.parametrize("p, mean_p2", [
    (square(100), 1.0),
    (np.zeros(100), 0.0),
    (np.concatenate([np.ones(50), np.zeros(50)]), 0.5),
])
def test_mixer_input_noise_known_answers(p, mean_p2):
    got = model.mixer_input_noise(p=p, **MIXER)
    assert got == pytest.approx(expected_mixer_noise(mean_p2, **MIXER), rel=1e-12, abs=0)


def test_mixer_input_noise_of_full_switching_leaves_out_the_crossing():
    quiet = dict(MIXER, s_cross=MIXER["s_load"])
    assert model.mixer_input_noise(p=square(100), **MIXER) == pytest.approx(
        model.mixer_input_noise(p=square(100), **quiet), rel=1e-12, abs=0)


def test_mixer_input_noise_floors_the_crossing_share():
    overshoot = 1.1 * square(100)
    got = model.mixer_input_noise(p=overshoot, **MIXER)
    expected = (500.0 ** 2 * 4e-23 * 1.21 + 1e-16) / (2 * (0.04 * 0.6 * 500.0) ** 2)
    assert got == pytest.approx(expected, rel=1e-12, abs=0)


def test_mixer_input_noise_refuses_a_crossing_below_the_load():
    with pytest.raises(MeasureError, match="s_cross"):
        model.mixer_input_noise(p=square(100), **dict(MIXER, s_cross=0.5e-16))


def test_cascade_noise_figure_is_friis_with_the_equivalent_gain():
    h_source = 4.0 * cmath.exp(1j * 1.1)
    v2_mix = 3e-18
    got = model.cascade_noise_figure(1.6, v2_mix, h_source)
    assert got == pytest.approx(model.friis([1.6, model.noise_factor(v2_mix)], [abs(h_source) ** 2]), rel=1e-12, abs=0)
    assert model.cascade_noise_figure(1.6, v2_mix, 2 * h_source) - 1.6 == pytest.approx((got - 1.6) / 4, rel=1e-12, abs=0)
    assert model.db10(got) == pytest.approx(10 * math.log10(got), abs=1e-12)


def test_db10_of_two():
    assert model.db10(2.0) == pytest.approx(3.0103, abs=1e-4)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_source_dbm_of_a_matched_source():
    # matched: the pad sees half the EMF, and v^2 / (2 R_S) is the available power
    assert model.source_dbm(math.sqrt(0.1), 0.5) == pytest.approx(0.0, abs=1e-12)
    assert model.source_dbm(0.2236, 0.5) == pytest.approx(-3.0106, abs=1e-4)
    assert model.source_dbm(0.2, 0.5) - model.source_dbm(0.1, 0.5) == pytest.approx(6.0206, abs=1e-4)


def test_source_dbm_refers_the_pad_to_the_available_power():
    # S11 of -17 dB at zero phase lifts the pad voltage by 1.148 dB over a
    # matched input, so the same pad intercept is that much less source power
    gamma = 10 ** (-17 / 20)
    h_pad = (1 + gamma) / 2
    shift = model.source_dbm(0.1, 0.5) - model.source_dbm(0.1, h_pad)
    assert shift == pytest.approx(20 * math.log10(1 + gamma), abs=1e-12)
    assert shift == pytest.approx(1.148, abs=1e-3)
    assert model.source_dbm(0.1, 1j * h_pad) == pytest.approx(model.source_dbm(0.1, h_pad), abs=1e-12)


def test_emf_from_dbm():
    assert model.emf_from_dbm(-3.0) == pytest.approx(math.sqrt(0.4 * 10 ** -0.3), rel=1e-12, abs=0)
    assert model.emf_from_dbm(-40.0) == pytest.approx(6.325e-3, rel=1e-3)
    assert model.source_dbm(model.emf_from_dbm(-12.3) / 2, 0.5) == pytest.approx(-12.3, abs=1e-12)


def test_two_tone_products_of_a_cubic():
    c1, c3, v = 4.0, -0.5, 0.05
    x = two_tones(v)
    y = c1 * x + c3 * x ** 3
    assert model.harmonic(y, 20) == pytest.approx(c1 * v + 9 / 4 * c3 * v ** 3, abs=1e-12)
    assert model.harmonic(y, 19) == pytest.approx(3 / 4 * c3 * v ** 3, abs=1e-12)


def test_iip3_of_a_cubic_stage():
    c1, c3 = 4.0, -0.5
    v = 1e-3
    fund = c1 * v + 9 / 4 * c3 * v ** 3
    im3 = 3 / 4 * c3 * v ** 3
    assert model.iip3_amplitude(v, fund, im3) == pytest.approx(math.sqrt(4 / 3 * c1 / abs(c3)), rel=1e-5, abs=0)


def test_iip3_cascade_known_answer_and_order():
    assert model.iip3_cascade(1.0, 1.0, 1.0) == pytest.approx(1 / math.sqrt(2), rel=1e-12, abs=0)
    assert model.iip3_cascade(1.0, 2.0, 10.0) == pytest.approx(1 / math.sqrt(1 + 25), rel=1e-12, abs=0)
    assert model.iip3_cascade(1.0, 2.0, 10.0j) == pytest.approx(1 / math.sqrt(26), rel=1e-12, abs=0)
    forward = model.iip3_cascade(1.0, 0.5, 10.0)
    backward = model.iip3_cascade(0.5, 1.0, 2.0)
    assert forward == pytest.approx(1 / math.sqrt(401), rel=1e-12, abs=0)
    assert backward == pytest.approx(1 / math.sqrt(8), rel=1e-12, abs=0)


def test_iip3_cascade_against_two_cubic_stages():
    a1, b1, a2, b2 = 5.0, -2.0, 3.0, -0.8
    first = math.sqrt(4 / 3 * a1 / abs(b1))
    second = math.sqrt(4 / 3 * a2 / abs(b2))
    expected = model.iip3_cascade(first, second, a1)
    v = expected / 200
    x = two_tones(v)
    stage = a1 * x + b1 * x ** 3
    y = a2 * stage + b2 * stage ** 3
    got = model.iip3_amplitude(v, model.harmonic(y, 20), model.harmonic(y, 19))
    assert got == pytest.approx(expected, rel=1e-3, abs=0)


def test_iip2_of_a_square_law_stage():
    c1, c2, v = 4.0, 0.02, 0.03
    x = two_tones(v)
    y = c1 * x + c2 * x ** 2
    im2 = model.harmonic(y, 1)
    assert im2 == pytest.approx(c2 * v ** 2, abs=1e-12)
    assert model.iip2_amplitude(v, model.harmonic(y, 20), im2) == pytest.approx(c1 / c2, rel=1e-9, abs=0)


def test_twice_the_imbalance_moves_iip2_by_6_db():
    fund, v = 0.5, 0.01
    one = model.baseband_im2(2e-6, 0.0, 0.1, 0.0)
    two = model.baseband_im2(4e-6, 0.0, 0.1, 0.0)
    change = (model.source_dbm(model.iip2_amplitude(v, fund, one), 0.5)
              - model.source_dbm(model.iip2_amplitude(v, fund, two), 0.5))
    assert change == pytest.approx(6.0206, abs=1e-4)


def test_baseband_im2_adds_both_paths_with_their_signs():
    assert model.baseband_im2(2e-6, 5e-6, 0.1, 0.02) == pytest.approx(2e-7 + 1e-7, rel=1e-12, abs=0)
    assert model.baseband_im2(2e-6, 5e-6, 0.1, -0.02) == pytest.approx(2e-7 - 1e-7, rel=1e-12, abs=0)
    assert model.baseband_im2(1e-6j, 1e-6, 0.1, 0.0) == pytest.approx(1e-7j, rel=1e-12, abs=0)


def test_compression_of_a_cubic_stage():
    c1, v_iip3 = 4.0, 0.4
    c3 = -4 / 3 * c1 / v_iip3 ** 2
    v = 0.1
    x = v * np.cos(2 * math.pi * np.arange(64) / 64)
    fund = model.harmonic(c1 * x + c3 * x ** 3, 1)
    assert model.compression_db(v, v_iip3) == pytest.approx(20 * math.log10(abs(fund) / (c1 * v)), abs=1e-12)
    assert model.compression_db(0.0, v_iip3) == 0.0


def test_1_db_compression_sits_9_6_db_below_iip3():
    v_1db = 0.4 * math.sqrt(1 - 10 ** (-1 / 20))
    assert model.compression_db(v_1db, 0.4) == pytest.approx(-1.0, abs=1e-12)
    assert model.source_dbm(0.4, 0.5) - model.source_dbm(v_1db, 0.5) == pytest.approx(9.64, abs=0.01)


def test_compression_refuses_the_input_beyond_the_cubic_peak():
    with pytest.raises(MeasureError, match="sqrt"):
        model.compression_db(0.4 / math.sqrt(3), 0.4)
    with pytest.raises(MeasureError):
        model.compression_db(-0.01, 0.4)


# ---------------------------------------------------------------------------
# Supply coupling and offset
# ---------------------------------------------------------------------------

def test_supply_rejection_known_answer_and_sign():
    assert model.supply_rejection_db(2e-6, 0.0, 0.5, 0.0, 1000.0, 0.5e-3) == pytest.approx(
        -20 * math.log10(1.5e-3), abs=1e-9)
    assert model.supply_rejection_db(2e-6, 0.0, 0.5, 0.0, 1000.0, -0.5e-3) == pytest.approx(
        -20 * math.log10(0.5e-3), abs=1e-9)
    assert model.supply_rejection_db(0.0, 1e-3, 0.5, 0.002, 1000.0, 0.0) == pytest.approx(
        -20 * math.log10(2e-3), abs=1e-9)


def test_supply_rejection_over_frequency():
    got = model.supply_rejection_db(np.array([1e-6, 2e-6]), np.zeros(2), 0.1, 0.0, np.array([1000.0, 500.0j]), 0.0)
    assert got == pytest.approx([80.0, 80.0], abs=1e-9)


def test_supply_rejection_refuses_zero_coupling():
    with pytest.raises(MeasureError, match="unbounded"):
        model.supply_rejection_db(2e-6, 0.0, 0.5, 0.0, 1000.0, -1e-3)


def test_offset_over_whole_periods():
    n = np.arange(500)
    record = -0.002 + 0.05 * np.sin(2 * math.pi * 5 * n / 500)
    assert model.offset_mv(record) == pytest.approx(-2.0, abs=1e-12)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

P = square(100)
P_NAN = np.concatenate([P[:-1], [NAN]])

BAD_CALLS = {
    "harmonic nan":               lambda: model.harmonic(P_NAN, 1),
    "harmonic matrix":            lambda: model.harmonic(P.reshape(10, 10), 1),
    "harmonic complex":           lambda: model.harmonic(P + 0j, 1),
    "harmonic one sample":        lambda: model.harmonic([1.0], 0),
    "harmonic text":              lambda: model.harmonic(["a", "b"], 1),
    "switching_function nan":     lambda: model.switching_function(P_NAN, P, 1e-4),
    "switching_function shape":   lambda: model.switching_function(P, P[:-1], 1e-4),
    "switching_function zero":    lambda: model.switching_function(P, P, 0.0),
    "switching_function array":   lambda: model.switching_function(P, P, [1e-4, 1e-4]),
    "switching_factor nan":       lambda: model.switching_factor(P_NAN),
    "switching_dc nan":           lambda: model.switching_dc(P_NAN),
    "switching_power nan":        lambda: model.switching_power(P_NAN),
    "switching_power empty":      lambda: model.switching_power([]),
    "conversion_gain nan":        lambda: model.conversion_gain(NAN, 0.05, 0.6, 400.0),
    "conversion_gain shape":      lambda: model.conversion_gain([1.0, 2.0], [1.0, 2.0, 3.0], 0.6, 400.0),
    "gain_db zero":               lambda: model.gain_db(0.0),
    "gain_db nan":                lambda: model.gain_db(NAN),
    "iq_errors zero q":           lambda: model.iq_errors(1.0, 0.0, 90.0),
    "iq_errors zero i":           lambda: model.iq_errors(0.0, 1j, 90.0),
    "iq_errors nan":              lambda: model.iq_errors(1.0, complex(NAN, 1.0), 90.0),
    "iq_errors shape":            lambda: model.iq_errors([1.0, 1.0], [1j, 1j, 1j], 90.0),
    "iq_errors complex expected": lambda: model.iq_errors(1.0, 1j, 90j),
    "worst_magnitude empty":      lambda: model.worst_magnitude([]),
    "worst_magnitude nan":        lambda: model.worst_magnitude([1.0, NAN]),
    "noise_factor nan":           lambda: model.noise_factor(NAN),
    "noise_factor negative":      lambda: model.noise_factor(-1e-18),
    "noise_factor zero source":   lambda: model.noise_factor(1e-18, 0.0),
    "mixer noise nan":            lambda: model.mixer_input_noise(p=P_NAN, **MIXER),
    "mixer noise zero gm":        lambda: model.mixer_input_noise(p=P, **dict(MIXER, g_m=0.0)),
    "mixer noise zero k_sw":      lambda: model.mixer_input_noise(p=P, **dict(MIXER, k_sw=0.0)),
    "mixer noise zero load":      lambda: model.mixer_input_noise(p=P, **dict(MIXER, z_l=0.0)),
    "mixer noise negative load":  lambda: model.mixer_input_noise(p=P, **dict(MIXER, s_load=-1e-16)),
    "mixer noise array density":  lambda: model.mixer_input_noise(p=P, **dict(MIXER, s_i_gm=[1e-23, 2e-23])),
    "cascade nan":                lambda: model.cascade_noise_figure(NAN, 1e-18, 4.0),
    "cascade zero gain":          lambda: model.cascade_noise_figure(1.5, 1e-18, 0.0),
    "cascade factor below 1":     lambda: model.cascade_noise_figure(0.9, 1e-18, 4.0),
    "cascade negative density":   lambda: model.cascade_noise_figure(1.5, -1e-18, 4.0),
    "db10 zero":                  lambda: model.db10(0.0),
    "source_dbm zero":            lambda: model.source_dbm(0.0, 0.5),
    "source_dbm nan":             lambda: model.source_dbm(NAN, 0.5),
    "source_dbm zero pad":        lambda: model.source_dbm(0.1, 0.0),
    "source_dbm shape":           lambda: model.source_dbm([0.1, 0.2], [0.5, 0.5, 0.5]),
    "emf_from_dbm nan":           lambda: model.emf_from_dbm(NAN),
    "iip3 zero im3":              lambda: model.iip3_amplitude(0.01, 1.0, 0.0),
    "iip3 zero input":            lambda: model.iip3_amplitude(0.0, 1.0, 1e-3),
    "iip3 nan":                   lambda: model.iip3_amplitude(0.01, NAN, 1e-3),
    "iip3_cascade zero":          lambda: model.iip3_cascade(0.0, 1.0, 10.0),
    "iip3_cascade nan gain":      lambda: model.iip3_cascade(1.0, 1.0, NAN),
    "iip2 zero im2":              lambda: model.iip2_amplitude(0.01, 1.0, 0.0),
    "iip2 nan":                   lambda: model.iip2_amplitude(NAN, 1.0, 1e-4),
    "baseband_im2 nan":           lambda: model.baseband_im2(NAN, 1e-3, 0.1, 0.01),
    "baseband_im2 shape":         lambda: model.baseband_im2([1.0, 2.0], [1.0, 2.0, 3.0], 0.1, 0.01),
    "pair_steering no step":      lambda: model.pair_steering(1e-6, 1e-6, 1e-3, 1e-3, 0.0, 0.0),
    "pair_steering nan":          lambda: model.pair_steering(NAN, 1e-6, 1e-3, 1e-3, 1e-5, 1e-5),
    "pair_steering not crossing": lambda: model.pair_steering(3e-3, 3e-3, 1e-3, 1e-3, 1e-5, 1e-5),
    "pair_steering latched":      lambda: latched_pair(math.tanh(4.0), 0.0),
    "pair_steering latched b":    lambda: latched_pair(0.0, -math.tanh(4.0)),
    "pair_steering half switched": lambda: latched_pair(0.3, 0.0),
    "pair_offsets zero V_T":      lambda: model.pair_offsets(0.01, 0.01, 0.0, 0.0),
    "imbalance short record":     lambda: model.quasi_static_imbalance([0.1], 0.0, 0.0, 0.025),
    "imbalance nan":              lambda: model.quasi_static_imbalance([0.1, NAN, -0.1], 0.0, 0.0, 0.025),
    "compression zero iip3":      lambda: model.compression_db(0.01, 0.0),
    "compression nan":            lambda: model.compression_db(NAN, 0.4),
    "supply nan":                 lambda: model.supply_rejection_db(NAN, 0.0, 0.5, 0.0, 1000.0, 1e-3),
    "supply shape":               lambda: model.supply_rejection_db(np.ones(3), np.ones(2), 0.5, 0.0, 1000.0, 1e-3),
    "offset nan":                 lambda: model.offset_mv(P_NAN),
    "offset matrix":              lambda: model.offset_mv(P.reshape(10, 10)),
}


def latched_pair(t_a, t_b):
    i_a, i_b, di_a, di_b = 1.10e-3, 1.08e-3, 10e-6, 10e-6
    s_op = i_a * t_a + i_b * t_b
    return model.pair_steering(s_op, s_op + di_a * t_a - di_b * t_b, i_a, i_b, di_a, di_b)


@pytest.mark.parametrize("call", BAD_CALLS.values(), ids=BAD_CALLS.keys())
def test_bad_input_raises(call):
    with pytest.raises(MeasureError):
        call()


# ---------------------------------------------------------------------------
# Quad imbalance from its pair offsets
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("t_a, t_b", [(0.01, -0.02), (-0.02, 0.01), (0.0, 0.03), (0.24, -0.24)])
def test_pair_steering_recovers_both_pairs(t_a, t_b):
    i_a, i_b, di_a, di_b = 1.10e-3, 1.08e-3, 10e-6, 9.5e-6
    s_op = i_a * t_a + i_b * t_b
    s_step = (i_a + di_a) * t_a + (i_b - di_b) * t_b
    assert model.pair_steering(s_op, s_step, i_a, i_b, di_a, di_b) == pytest.approx((t_a, t_b), abs=1e-12)


def test_pair_offsets_of_a_known_offset():
    v_t = 0.025
    t_a, t_b = math.tanh(1e-3 / (2 * v_t)), math.tanh(-2e-3 / (2 * v_t))
    v_a, v_b = model.pair_offsets(t_a, t_b, 0.0, v_t)
    assert (v_a, v_b) == pytest.approx((1e-3, -2e-3), rel=1e-9)


def test_pair_offsets_refer_to_the_lo_at_the_operating_point():
    v_t, v_op = 0.025, 0.5e-3
    t_a, t_b = math.tanh((v_op + 1e-3) / (2 * v_t)), math.tanh((-v_op + 1e-3) / (2 * v_t))
    assert model.pair_offsets(t_a, t_b, v_op, v_t) == pytest.approx((1e-3, 1e-3), rel=1e-9)


def sine_lo(amplitude=0.2, points=4096, periods=4):
    return amplitude * np.sin(2 * math.pi * periods * np.arange(points) / points)


def test_balanced_quad_has_no_even_order_leak():
    p_0, leak = model.quasi_static_imbalance(sine_lo(), 0.0, 0.0, 0.025)
    assert abs(p_0) < 1e-12 and abs(leak) < 1e-12


def test_equal_pair_offsets_leak_common_mode_only():
    # a 1 mV offset shifts each crossing by 1 mV / (0.2 V w), so the duty
    # cycle moves by 1e-3 / (pi 0.2) and the mean by twice that
    p_0, leak = model.quasi_static_imbalance(sine_lo(), 1e-3, 1e-3, 0.025)
    assert abs(p_0) < 1e-12
    assert leak == pytest.approx(2e-3 / (math.pi * 0.2), rel=0.05)


def test_opposite_pair_offsets_leak_differential_only():
    p_0, leak = model.quasi_static_imbalance(sine_lo(), 1e-3, -1e-3, 0.025)
    assert p_0 == pytest.approx(2e-3 / (math.pi * 0.2), rel=0.05)
    assert abs(leak) < 1e-12
    flipped, _ = model.quasi_static_imbalance(sine_lo(), -1e-3, 1e-3, 0.025)
    assert flipped == pytest.approx(-p_0, rel=1e-9)


def test_lo_offset_acts_as_a_pair_offset():
    shifted = model.quasi_static_imbalance(sine_lo() + 1e-3, 0.0, 0.0, 0.025)
    direct = model.quasi_static_imbalance(sine_lo(), 1e-3, -1e-3, 0.025)
    assert shifted == pytest.approx(direct, rel=1e-9)
