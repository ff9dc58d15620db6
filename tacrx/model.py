# ---------------------------------------------------------------------------
# model.py  receiver model equations
# ---------------------------------------------------------------------------
"""Gain, noise, linearity, I/Q and supply equations of the receiver model."""

import math

import numpy as np

from tacrx.measure import MeasureError, wrap_degrees

BOLTZMANN = 1.380649e-23
T0        = 290.0
R_SOURCE  = 50.0

# Largest pair steering tanh(v / 2V_T) taken as a quad at its crossing. A
# latched pair reads above 0.99, while 0.25 is an offset near 13 mV at 27 C,
# several times the spread of a mismatch sample.
CROSSING_STEERING = 0.25

REAL    = "iuf"
COMPLEX = "iufc"


def _values(value, name, kinds=COMPLEX, ndim=None, positive=False, nonzero=False):
    """Checked array of a model input."""
    array = np.asarray(value)
    if array.dtype.kind not in kinds:
        wanted = "real" if kinds == REAL else "a number"
        raise MeasureError(f"{name} must be {wanted}, got {array.dtype}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if ndim is not None and array.ndim != ndim:
        raise MeasureError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise MeasureError(f"{name} must be positive")
    if nonzero and np.any(array == 0):
        raise MeasureError(f"{name} must not be zero")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _record(samples, name):
    array = _values(samples, name, REAL, ndim=1)
    if array.size < 2:
        raise MeasureError(f"{name} needs at least 2 samples")
    return array


def _shared_shape(*arrays):
    try:
        np.broadcast_shapes(*(array.shape for array in arrays))
    except ValueError:
        raise MeasureError(f"shapes {[array.shape for array in arrays]} do not match")


# ---------------------------------------------------------------------------
# Harmonics and switching function
# ---------------------------------------------------------------------------

def harmonic(samples, k, periods=1):
    """Complex amplitude a_k of x(t) = a_0 + sum Re{a_k exp(j k w t)}.

    a_k = 2/N sum x_n exp(-j 2 pi k m n / N) for a record of m whole periods
    in N uniform samples, the last sample not repeating the first. a_0 is the
    mean.
    """
    x = _record(samples, "samples")
    for value, label, least in ((k, "k", 0), (periods, "periods", 1)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
            raise MeasureError(f"{label} must be an integer of at least {least}, got {value!r}")
    if k == 0:
        return float(x.mean())
    count = x.size
    if 2 * k * periods >= count:
        raise MeasureError(f"harmonic {k} of {periods} period(s) needs more than "
                           f"{2 * k * periods} samples, got {count}")
    n = np.arange(count)
    return complex(2 / count * np.sum(x * np.exp(-2j * math.pi * k * periods * n / count)))


def switching_function(i_out_on, i_out_off, di_emitter):
    """p(t) = (i_out_on(t) - i_out_off(t)) / di_emitter.

    i_out is the quad's differential output current (i_bbp - i_bbn) with and
    without the DC differential emitter current di_emitter.
    """
    on = _record(i_out_on, "i_out_on")
    off = _record(i_out_off, "i_out_off")
    if on.shape != off.shape:
        raise MeasureError(f"i_out_on has {on.size} samples, i_out_off {off.size}")
    step = _values(di_emitter, "di_emitter", REAL, ndim=0, nonzero=True)
    return (on - off) / step


def switching_factor(p, periods=1):
    """k_sw = a_1(p) / 2, so an RF current i gives a baseband tone |k_sw| i."""
    return harmonic(p, 1, periods) / 2


def switching_dc(p):
    """p_0, the mean of p(t)."""
    return harmonic(p, 0)


def switching_power(p):
    """mean(p^2), the share of white input-stage noise reaching the output."""
    return float(np.mean(_record(p, "p") ** 2))


# ---------------------------------------------------------------------------
# Gain and I/Q
# ---------------------------------------------------------------------------

def conversion_gain(a_lna, g_m, k_sw, z_l):
    """H = A_LNA G_m k_sw Z_L, baseband volts per rfin pad volt."""
    a_lna, g_m, k_sw, z_l = (_values(a_lna, "A_LNA"), _values(g_m, "G_m"),
                             _values(k_sw, "k_sw"), _values(z_l, "Z_L"))
    _shared_shape(a_lna, g_m, k_sw, z_l)
    return a_lna * g_m * k_sw * z_l


def gain_db(h):
    return 20 * np.log10(np.abs(_values(h, "gain", nonzero=True)))


def iq_errors(h_i, h_q, expected_deg):
    """Gain imbalance 20 log10 |h_i / h_q| in dB and phase error in degrees.

    The phase error is wrap(angle(h_q) - angle(h_i) - expected_deg), both signed.
    """
    path_i = _values(h_i, "h_i", nonzero=True)
    path_q = _values(h_q, "h_q", nonzero=True)
    expected = _values(expected_deg, "expected_deg", REAL)
    _shared_shape(path_i, path_q, expected)
    imbalance = 20 * np.log10(np.abs(path_i / path_q))
    phase = wrap_degrees(np.degrees(np.angle(path_q) - np.angle(path_i)) - expected)
    return imbalance, phase


def worst_magnitude(values):
    return float(np.max(np.abs(_values(values, "values"))))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_factor(v2_in, r_source=R_SOURCE):
    """F = 1 + v2_in / (4 k T0 R_S), v2_in in V^2/Hz without the source."""
    density = _values(v2_in, "v2_in", REAL)
    if np.any(density < 0):
        raise MeasureError("v2_in must not be negative")
    return 1 + density / (4 * BOLTZMANN * T0 * _values(r_source, "r_source", REAL, positive=True))


def friis(factors, gains):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., all linear."""
    stages = _values(factors, "factors", REAL, ndim=1)
    available = np.ones(0)
    if np.size(gains):
        available = _values(gains, "gains", REAL, ndim=1, positive=True)
    if available.size != stages.size - 1:
        raise MeasureError(f"{stages.size} noise factors need {stages.size - 1} gains, "
                           f"got {available.size}")
    if np.any(stages < 1):
        raise MeasureError("a noise factor below 1")
    return float(stages[0] + np.sum((stages[1:] - 1) / np.cumprod(available)))


def mixer_input_noise(s_i_gm, s_cross, s_load, p, g_m, k_sw, z_l):
    """Double-sideband noise density at the mixer base in V^2/Hz, an estimate.

    ngspice has no periodic noise analysis, so the output density is built
    from .noise runs in the switching states, weighted by p(t):
        S_out = |Z_L|^2 s_i_gm mean(p^2) + mean(1 - p^2) (s_cross - s_load) + s_load
        v2_mix = S_out / (2 |G_m k_sw Z_L|^2)
    The 2 is the double-sideband signal of direct conversion.
    """
    s_i_gm = _values(s_i_gm, "s_i_gm", REAL, ndim=0)
    s_cross = _values(s_cross, "s_cross", REAL, ndim=0)
    s_load = _values(s_load, "s_load", REAL, ndim=0)
    if s_i_gm < 0 or s_load < 0:
        raise MeasureError("a noise density must not be negative")
    if s_cross < s_load:
        raise MeasureError(f"s_cross {s_cross:.4g} is below s_load {s_load:.4g} V^2/Hz")
    g_m = _values(g_m, "G_m", ndim=0, nonzero=True)
    k_sw = _values(k_sw, "k_sw", ndim=0, nonzero=True)
    z_l = _values(z_l, "Z_L", ndim=0, nonzero=True)

    # Floor the crossing share at zero, because capacitive currents can lift mean(p^2) above 1
    switched = switching_power(p)
    crossing = max(1 - switched, 0.0)

    s_out = abs(z_l) ** 2 * s_i_gm * switched + crossing * (s_cross - s_load) + s_load
    return float(s_out / (2 * abs(g_m * k_sw * z_l) ** 2))


def cascade_noise_figure(f_lna, v2_mix, h_source):
    """F = F_LNA + v2_mix / (4 k T0 R_S |h_source|^2), linear.

    Friis with the mixer referred through the LNA, h_source being the mixer
    base voltage over the source EMF. An estimate, because v2_mix is.
    """
    first = _values(f_lna, "F_LNA", REAL, ndim=0)
    if first < 1:
        raise MeasureError(f"F_LNA {float(first):.4g} is below 1")
    mixer = _values(v2_mix, "v2_mix", REAL, ndim=0)
    if mixer < 0:
        raise MeasureError("v2_mix must not be negative")
    source = _values(h_source, "h_source", ndim=0, nonzero=True)
    return float(first + mixer / (4 * BOLTZMANN * T0 * R_SOURCE * abs(source) ** 2))


def db10(x):
    return 10 * np.log10(_values(x, "power ratio", REAL, positive=True))


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def source_dbm(v_pad, h_pad):
    """Available power of the 50 ohm source that gives pad amplitude v_pad.

    h_pad is the pad voltage over the source EMF at the tone, (1 + S11)/2,
    so an input intercept read at the pad is referred to the source as
    |v_pad / h_pad|^2 / (8 R_S). A matched input has h_pad = 1/2.
    """
    amplitude = _values(v_pad, "amplitude", REAL, positive=True)
    pad = np.abs(_values(h_pad, "h_pad", nonzero=True))
    _shared_shape(amplitude, pad)
    return 10 * np.log10((amplitude / pad) ** 2 / (8 * R_SOURCE) / 1e-3)


def emf_from_dbm(p):
    """Source EMF amplitude of a 50 ohm source of available power p dBm."""
    return np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (_values(p, "power", REAL) / 10))


def iip3_amplitude(v_in, fund, im3):
    """V_IIP3 = v_in sqrt(|fund| / |im3|), two equal tones of amplitude v_in."""
    tone = _values(v_in, "v_in", REAL, positive=True)
    ratio = np.abs(_values(fund, "fund", nonzero=True)) / np.abs(_values(im3, "im3", nonzero=True))
    return tone * np.sqrt(ratio)


def iip3_cascade(v_iip3_1, v_iip3_2, a_1):
    """1/V^2 = 1/V1^2 + |a_1|^2 / V2^2, the coherent worst case."""
    first = _values(v_iip3_1, "v_iip3_1", REAL, positive=True)
    second = _values(v_iip3_2, "v_iip3_2", REAL, positive=True)
    gain = _values(a_1, "a_1")
    return 1 / np.sqrt(1 / first ** 2 + np.abs(gain) ** 2 / second ** 2)


def iip2_amplitude(v_in, fund, im2):
    """V_IIP2 = v_in |fund| / |im2|."""
    tone = _values(v_in, "v_in", REAL, positive=True)
    return tone * np.abs(_values(fund, "fund", nonzero=True)) / np.abs(_values(im2, "im2", nonzero=True))


def baseband_im2(i_d, i_sum, p_0, leak):
    """Differential output current p_0 i_d + leak i_sum at the difference frequency."""
    i_d, i_sum, p_0, leak = (_values(i_d, "i_d"), _values(i_sum, "i_sum"),
                             _values(p_0, "p_0"), _values(leak, "leak"))
    _shared_shape(i_d, i_sum, p_0, leak)
    return p_0 * i_d + leak * i_sum


def pair_steering(s_op, s_step, i_a, i_b, di_a, di_b):
    """Steering t_a, t_b of the two pairs of a quad held at its crossing.

    Pair a (emitter p) sends (1 + t_a)/2 of I_a to the p output, pair b
    (emitter n) sends (1 + t_b)/2 of I_b there, so i_bbp - i_bbn = I_a t_a +
    I_b t_b. Two operating points, the second with di_a more in pair a and
    di_b less in pair b, give both:
        I_a t_a + I_b t_b = s_op,   di_a t_a - di_b t_b = s_step - s_op
    """
    values = [_values(x, name, REAL, ndim=0) for x, name in
              ((s_op, "s_op"), (s_step, "s_step"), (i_a, "I_a"), (i_b, "I_b"), (di_a, "di_a"), (di_b, "di_b"))]
    s_op, s_step, i_a, i_b, di_a, di_b = (float(x) for x in values)
    determinant = -i_a * di_b - i_b * di_a
    if determinant == 0:
        raise MeasureError("the two operating points do not separate the pairs")
    t_a = (-s_op * di_b - i_b * (s_step - s_op)) / determinant
    t_b = (i_a * (s_step - s_op) - di_a * s_op) / determinant
    if abs(t_a) > CROSSING_STEERING or abs(t_b) > CROSSING_STEERING:
        raise MeasureError(f"pair steering {t_a:.3g}, {t_b:.3g} is not that of a quad at its crossing")
    return t_a, t_b


def pair_offsets(t_a, t_b, v_op, v_t):
    """Input offsets V_a, V_b of the two pairs from their steering at the crossing.

    t_a = tanh((v + V_a) / 2V_T) and t_b = tanh((-v + V_b) / 2V_T), where v is
    the LO voltage (p base less n base) at the operating point.
    """
    v_t = float(_values(v_t, "V_T", REAL, ndim=0, positive=True))
    v_op = float(_values(v_op, "v_op", REAL, ndim=0))
    return 2 * v_t * math.atanh(t_a) - v_op, 2 * v_t * math.atanh(t_b) + v_op


def quasi_static_imbalance(v_lo, v_a, v_b, v_t):
    """p_0 and leak of a switching quad from its LO waveform and pair offsets.

    With t_a(t) = tanh((v_lo + V_a) / 2V_T) and t_b(t) = tanh((-v_lo + V_b) / 2V_T),
    p(t) = (t_a - t_b)/2 turns differential emitter current into output and
    leak(t) = (t_a + t_b)/2 common-mode emitter current. Returns their means
    over the record, which must hold whole LO periods.
    """
    v_lo = _record(v_lo, "v_lo")
    v_t = float(_values(v_t, "V_T", REAL, ndim=0, positive=True))
    t_a = np.tanh((v_lo + float(v_a)) / (2 * v_t))
    t_b = np.tanh((-v_lo + float(v_b)) / (2 * v_t))
    return float(np.mean(t_a - t_b) / 2), float(np.mean(t_a + t_b) / 2)


def compression_db(v_in, v_iip3):
    """Gain change 20 log10(1 - v_in^2 / V_IIP3^2) of a compressive cubic stage.

    One tone gives c1 v + 3/4 c3 v^3 with V_IIP3^2 = 4/3 |c1 / c3|. The cubic
    output peaks at v_in = V_IIP3 / sqrt(3), about -3.5 dB, and falls beyond,
    so larger inputs are refused.
    """
    tone = _values(v_in, "v_in", REAL)
    intercept = _values(v_iip3, "v_iip3", REAL, positive=True)
    if np.any(tone < 0):
        raise MeasureError("v_in must not be negative")
    if np.any(tone >= intercept / math.sqrt(3)):
        raise MeasureError("v_in reaches V_IIP3 / sqrt(3), beyond the cubic model")
    return 20 * np.log10(1 - tone ** 2 / intercept ** 2)


# ---------------------------------------------------------------------------
# Supply coupling and offset
# ---------------------------------------------------------------------------

def supply_rejection_db(i_d_vdd, i_sum_vdd, p_0, leak, z_l, h_load):
    """-20 log10 |v_diff / v_dd| with v_diff / v_dd = Z_L (p_0 i_d + leak i_sum) + h_load."""
    i_d, i_sum = _values(i_d_vdd, "i_d_vdd"), _values(i_sum_vdd, "i_sum_vdd")
    p_0, leak = _values(p_0, "p_0"), _values(leak, "leak")
    z_l, h_load = _values(z_l, "Z_L"), _values(h_load, "h_load")
    _shared_shape(i_d, i_sum, p_0, leak, z_l, h_load)
    coupling = z_l * (p_0 * i_d + leak * i_sum) + h_load
    if np.any(coupling == 0):
        raise MeasureError("zero supply coupling, the rejection is unbounded")
    return -20 * np.log10(np.abs(coupling))


def offset_mv(v_diff):
    """Mean of a differential output record over whole periods, in mV."""
    return float(np.mean(_record(v_diff, "v_diff")) * 1e3)
