# ---------------------------------------------------------------------------
# test_model_evaluate.py  model figures from synthetic block runs
# ---------------------------------------------------------------------------
import cmath
import copy
import math
import subprocess

import numpy as np
import pytest

from tacrx import measure, model, model_bench
from tacrx.measure import MeasureError

from test_model_bench import lo_record, write_raw

V_T = 0.025

# block parameters of the synthetic receiver
A_LNA  = {"i": 7.0 * cmath.exp(1j * math.radians(-60.0)), "q": 6.9 * cmath.exp(1j * math.radians(-61.0))}
G_M    = {"i": 0.012 * cmath.exp(1j * math.radians(-15.0)), "q": 0.012 * cmath.exp(1j * math.radians(-15.5))}
Z_L    = {"i": 280.0 * cmath.exp(1j * math.radians(-4.0)), "q": 278.0 * cmath.exp(1j * math.radians(-4.0))}
H_PAD  = 0.57 * cmath.exp(1j * math.radians(-3.0))
PAIRS  = {"i": (1.0e-3, 0.4e-3), "q": (-0.6e-3, 0.2e-3)}
I_PAIR = 1.1e-3
F_LNA  = 1.5
S_LOAD = 4e-17
S_CROSS = 9e-17
SUPPLY = {"i_d": 2e-6, "i_sum": 4e-6, "h_load": 1e-5}
F_GRID = 5.15e9 + 5e6 * np.arange(141)


# ---------------------------------------------------------------------------
# Synthetic block runs
# ---------------------------------------------------------------------------

def steering(v):
    return math.tanh(v / (2 * V_T))


def write_rf(folder, s_gm=None):
    """Raw files of an rf run with flat block parameters across the span."""
    s_gm = s_gm or {"i": 4e-23, "q": 4e-23}
    count = F_GRID.size
    flat = lambda value: np.full(count, value, dtype=complex)

    # operating points: both pairs of each quad near the crossing
    op, step = {}, {}
    for path, (plus, minus) in model_bench.EMITTERS.items():
        t_a, t_b = steering(PAIRS[path][0]), steering(PAIRS[path][1])
        for vectors, delta in ((op, 0.0), (step, 10e-6)):
            vectors[plus] = [I_PAIR + delta]
            vectors[minus] = [I_PAIR - delta]
            out = (I_PAIR + delta) * t_a + (I_PAIR - delta) * t_b
            vectors[f"i(vsb{path}p)"] = [I_PAIR + out / 2]
            vectors[f"i(vsb{path}n)"] = [I_PAIR - out / 2]
        op[f"v(xcore.l{path}p)"] = [2.0]
        op[f"v(xcore.l{path}n)"] = [2.0]
    op["v(ip)"] = [0.8]
    write_raw(f"{folder}/rf_op.raw", op)
    write_raw(f"{folder}/rf_op_step.raw", step)

    # small signal across the span
    ac = {"frequency": flat(1.0) * F_GRID, "v(src)": flat(1.0), "v(rfin)": flat(H_PAD)}
    for path, node in (("i", "v(rfi)"), ("q", "v(rfq)")):
        base = A_LNA[path] * H_PAD
        ac[node] = flat(base)
        plus, minus = model_bench.EMITTERS[path]
        ac[plus] = flat(G_M[path] * base / 2)
        ac[minus] = flat(-G_M[path] * base / 2)
    write_raw(f"{folder}/rf_ac.raw", ac, complex_data=True)

    # noise densities, written as ngspice does in V/sqrt(Hz)
    k_t0 = 4 * model.BOLTZMANN * model.T0 * model.R_SOURCE
    for path in ("i", "q"):
        write_raw(f"{folder}/rf_noise_lna_{path}.raw",
                  {"frequency": F_GRID, "inoise_spectrum": flat(math.sqrt((F_LNA - 1) * k_t0)),
                   "onoise_spectrum": flat(math.sqrt(1e-18))}, complex_data=True)
        write_raw(f"{folder}/rf_noise_gm_{path}.raw",
                  {"frequency": F_GRID, "onoise_spectrum": flat(math.sqrt(s_gm[path] + abs(G_M[path]) ** 2 * 1e-18))},
                  complex_data=True)
        write_raw(f"{folder}/rf_noise_cross_{path}.raw", {"frequency": [20e6, 21e6], "onoise_spectrum": [math.sqrt(S_CROSS)] * 2},
                  complex_data=True)
    write_raw(f"{folder}/rf_noise_load.raw", {"frequency": [20e6, 21e6], "onoise_spectrum": [math.sqrt(S_LOAD)] * 2},
              complex_data=True)

    # a 1 A test current into the p output reads -2 Z_L differentially
    sweep = np.array([1e6, 2e7, 1e9])
    for path in ("i", "q"):
        for name, grid in ((f"rf_zl_{path}.raw", sweep), (f"rf_zl_{path}20.raw", np.array([20e6, 21e6]))):
            write_raw(f"{folder}/{name}", {"frequency": grid, f"v(bb{path}p)": np.full(grid.size, -Z_L[path]),
                                           f"v(bb{path}n)": np.full(grid.size, Z_L[path])}, complex_data=True)
    for name, grid in (("rf_vdd.raw", sweep), ("rf_vdd20.raw", np.array([20e6, 21e6]))):
        vectors = {"frequency": grid, "v(zp)": np.full(grid.size, SUPPLY["h_load"]), "v(zn)": np.zeros(grid.size)}
        for plus, minus in model_bench.EMITTERS.values():
            vectors[plus] = np.full(grid.size, (SUPPLY["i_sum"] + SUPPLY["i_d"]) / 2)
            vectors[minus] = np.full(grid.size, (SUPPLY["i_sum"] - SUPPLY["i_d"]) / 2)
        write_raw(f"{folder}/{name}", vectors, complex_data=True)


def tone(f1, f2, v_pad=3.0e-3, lna_im3=2e-6, own_im3=0.5e-7):
    """Two-tone block: the LNA's product at the base and the stage's own current."""
    block = {"f1": f1, "f2": f2, "v_pad": v_pad}
    for path in ("i", "q"):
        v_fund = A_LNA[path] * v_pad
        products = (2 * f1 - f2, 2 * f2 - f1)
        block[path] = {
            "v_fund": v_fund,
            "v_im3": {f: lna_im3 for f in products},
            "i_fund": G_M[path] * v_fund,
            "i_im3": {f: G_M[path] * lna_im3 + own_im3 for f in products},
            "i_d_im2": 3e-9,
            "i_sum_im2": 6e-9,
        }
    return block


@pytest.fixture
def blocks(tmp_path):
    """rf, tones and quads of a synthetic receiver, with every LO run of a nominal corner."""
    write_rf(str(tmp_path))
    rf = model_bench.rf_block(str(tmp_path), V_T)
    quads = {}
    for flo in model_bench.LO_NOMINAL:
        folder = tmp_path / f"lo_{flo:.0f}"
        folder.mkdir()
        lo_record(str(folder), flo)
        quads[flo] = model_bench.lo_block(str(folder), flo)
    tones = {band: tone(*pair) for band, pair in model_bench.TONE_PAIR.items()}
    return rf, tones, quads


def run(blocks, bands=None):
    rf, tones, quads = copy.deepcopy(blocks)
    if bands is not None:
        tones = {band: tones[band] for band in bands}
    return model_bench.evaluate(rf, tones, quads, V_T)


# ---------------------------------------------------------------------------
# Block parameters through rf_block
# ---------------------------------------------------------------------------

def test_rf_block_reads_the_parameters(blocks):
    rf, _, _ = blocks
    for path in ("i", "q"):
        assert rf["a_lna"][path][10] == pytest.approx(A_LNA[path], rel=1e-12)
        assert rf["g_m"][path][10] == pytest.approx(G_M[path], rel=1e-12)
        assert rf["z_l_bb"][path] == pytest.approx(Z_L[path], rel=1e-12)
        assert rf["pairs"][path] == pytest.approx(PAIRS[path], rel=1e-9)
        assert rf["f_lna"][path][0] == pytest.approx(F_LNA, rel=1e-12)
    assert rf["h_pad"][0] == pytest.approx(H_PAD, rel=1e-12)


def test_rf_block_fails_on_a_latched_quad(tmp_path):
    write_rf(str(tmp_path))
    vectors = measure.read_raw(str(tmp_path / "rf_op.raw"))
    saved = {name: [float(values[0])] for name, values in vectors.items()}
    step = {name: [float(values[0])] for name, values in measure.read_raw(str(tmp_path / "rf_op_step.raw")).items()}

    # pair a of the I quad fully switched, tanh(4)
    for record, delta in ((saved, 0.0), (step, 10e-6)):
        out = (I_PAIR + delta) * math.tanh(4.0) + (I_PAIR - delta) * steering(PAIRS["i"][1])
        record["i(vsbip)"], record["i(vsbin)"] = [I_PAIR + out / 2], [I_PAIR - out / 2]
    write_raw(str(tmp_path / "rf_op.raw"), saved)
    write_raw(str(tmp_path / "rf_op_step.raw"), step)
    with pytest.raises(MeasureError, match="crossing"):
        model_bench.rf_block(str(tmp_path), V_T)


# ---------------------------------------------------------------------------
# Gain and I/Q on both sides of LO/2
# ---------------------------------------------------------------------------

def test_path_gain_above_lo_half_takes_the_lo_phase_conjugate(blocks):
    rf, _, quads = blocks
    flo = 11.45e9
    index = model_bench.at(rf["f"], 5.745e9)
    k_sw = quads[flo]["q"]["k_sw"]
    got = model_bench.path_gain(rf, quads[flo], "q", index, 5.745e9, flo)
    assert got == pytest.approx(A_LNA["q"] * G_M["q"] * np.conj(k_sw) * Z_L["q"], rel=1e-9)


def test_path_gain_below_lo_half_takes_the_rf_phase_conjugate(blocks):
    rf, _, quads = blocks
    flo = 11.65e9
    index = model_bench.at(rf["f"], 5.805e9)
    k_sw = quads[flo]["q"]["k_sw"]
    got = model_bench.path_gain(rf, quads[flo], "q", index, 5.805e9, flo)
    assert got == pytest.approx(np.conj(A_LNA["q"] * G_M["q"]) * k_sw * Z_L["q"], rel=1e-9)


def test_gain_figures_of_known_parts(blocks):
    figures, _, gains = run(blocks)

    # square steering gives k_sw = 2/pi; the Q parts are the smaller
    expected = {path: 20 * math.log10(abs(A_LNA[path] * G_M[path] * Z_L[path]) * 2 / math.pi) for path in ("i", "q")}
    assert figures["gain_db"] == pytest.approx(min(expected.values()), abs=0.02)
    assert figures["gain_low_db"] == pytest.approx(min(expected.values()), abs=0.02)
    assert float(model.gain_db(gains[11.45e9]["i"])) == pytest.approx(expected["i"], abs=0.02)
    assert figures["iq_gain_db"] == pytest.approx(expected["i"] - expected["q"], abs=0.01)


def test_iq_phase_follows_the_side_of_lo_half(blocks):
    _, curves, _ = run(blocks)

    # The Q parts lag I by 1.5 degrees at RF. Above LO/2 that phase adds to
    # the quadrature, below it subtracts, and the ideal quads add nothing.
    rf_lag = math.degrees(cmath.phase(A_LNA["q"] * G_M["q"] / (A_LNA["i"] * G_M["i"])))
    for flo, f_rf, phase in zip(curves["iq"]["flo_hz"], curves["iq"]["f_rf_hz"], curves["iq"]["phase_deg"]):
        sense = 1 if f_rf > flo / 2 else -1
        assert phase == pytest.approx(sense * rf_lag, abs=0.3), (flo, f_rf)
    assert sorted(curves["iq"]["flo_hz"]) == sorted(model_bench.LO_NOMINAL)


def test_rx_tones_follow_each_band(blocks):
    _, curves, _ = run(blocks)
    tones = dict(zip(curves["iq"]["flo_hz"], curves["iq"]["f_rf_hz"]))
    assert tones == pytest.approx({10.30e9: 5.17e9, 10.70e9: 5.33e9, 11.45e9: 5.745e9, 11.65e9: 5.805e9})


# ---------------------------------------------------------------------------
# Noise of both paths
# ---------------------------------------------------------------------------

def expected_nf_db(s_gm, path):
    k_t0 = 4 * model.BOLTZMANN * model.T0 * model.R_SOURCE
    k_sw = 2 / math.pi
    s_out = abs(Z_L[path]) ** 2 * s_gm + S_LOAD
    v2_mix = s_out / (2 * abs(G_M[path] * k_sw * Z_L[path]) ** 2)
    return 10 * math.log10(F_LNA + v2_mix / (k_t0 * abs(A_LNA[path] * H_PAD) ** 2))


@pytest.mark.parametrize("noisy", ["i", "q"])
def test_cascaded_noise_takes_the_worse_path(tmp_path, noisy):
    s_gm = {"i": 4e-23, "q": 4e-23}
    s_gm[noisy] = 6e-22
    write_rf(str(tmp_path), s_gm)
    rf = model_bench.rf_block(str(tmp_path), V_T)
    lo_record(str(tmp_path), 11.45e9)
    quad = model_bench.lo_block(str(tmp_path), 11.45e9)
    index = model_bench.at(rf["f"], 5.745e9)
    factor = model_bench.noise_factor(rf, quad, index)
    assert 10 * math.log10(factor) == pytest.approx(expected_nf_db(6e-22, noisy), abs=0.05)
    assert expected_nf_db(6e-22, noisy) - expected_nf_db(4e-23, noisy) > 0.5


def test_noise_fails_when_the_stage_noise_is_below_the_lna_share(tmp_path):
    write_rf(str(tmp_path), {"i": 4e-23, "q": -abs(G_M["q"]) ** 2 * 1e-18 * 0.5})
    rf = model_bench.rf_block(str(tmp_path), V_T)
    lo_record(str(tmp_path), 11.45e9)
    quad = model_bench.lo_block(str(tmp_path), 11.45e9)
    with pytest.raises(MeasureError, match="q input-stage noise"):
        model_bench.noise_factor(rf, quad, 0)


# ---------------------------------------------------------------------------
# Linearity and supply, referred to the source
# ---------------------------------------------------------------------------

def test_iip3_of_known_intercepts(blocks):
    figures, _, _ = run(blocks)
    v_pad, lna_im3, own_im3 = 3.0e-3, 2e-6, 0.5e-7
    worst = math.inf
    for path in ("i", "q"):
        v_fund = abs(A_LNA[path]) * v_pad
        lna = v_pad * math.sqrt(v_fund / lna_im3)
        stage = v_fund * math.sqrt(abs(G_M[path]) * v_fund / own_im3)
        cascade = 1 / math.sqrt(1 / lna ** 2 + abs(A_LNA[path]) ** 2 / stage ** 2)
        worst = min(worst, 10 * math.log10((cascade / abs(H_PAD)) ** 2 / (8 * 50) / 1e-3))
    assert figures["iip3_dbm"] == pytest.approx(worst, abs=1e-6)
    assert figures["iip3_low_dbm"] == pytest.approx(worst, abs=1e-6)


def pair_leak(path):
    # a small pair offset V moves the mean of tanh((v + V)/2V_T) by 2V/(pi A)
    # under a sine LO of amplitude A, here 0.2 V
    v_a, v_b = PAIRS[path]
    return (v_a - v_b) / (math.pi * 0.2), (v_a + v_b) / (math.pi * 0.2)


def test_iip2_from_the_pair_offsets(blocks):
    figures, _, _ = run(blocks)
    worst = math.inf
    for path in ("i", "q"):
        p_0, leak = pair_leak(path)
        im2 = abs(p_0 * 3e-9 + leak * 6e-9)
        fund = 2 / math.pi * abs(G_M[path] * A_LNA[path]) * 3.0e-3
        worst = min(worst, 10 * math.log10((3.0e-3 * fund / im2 / abs(H_PAD)) ** 2 / (8 * 50) / 1e-3))
    assert figures["iip2_dbm"] == pytest.approx(worst, abs=0.3)


def test_supply_rejection_from_the_pair_offsets(blocks):
    figures, curves, _ = run(blocks)
    worst = math.inf
    for path in ("i", "q"):
        p_0, leak = pair_leak(path)
        coupling = Z_L[path] * (p_0 * SUPPLY["i_d"] + leak * SUPPLY["i_sum"]) + SUPPLY["h_load"]
        worst = min(worst, -20 * math.log10(abs(coupling)))
    assert figures["psrr_db"] == pytest.approx(worst, abs=0.3)
    assert figures["psrr_low_db"] == pytest.approx(worst, abs=0.3)
    assert set(curves["supply"]) >= {"f_hz", "psrr_i_db", "psrr_q_db", "psrr_low_i_db", "psrr_low_q_db"}


def test_supply_at_one_lo_run(blocks):
    rf, _, quads = copy.deepcopy(blocks)
    figures = model_bench.supply_at_lo(rf, quads[10.70e9], V_T)
    expected = {}
    for path in ("i", "q"):
        p_0, leak = pair_leak(path)
        coupling = Z_L[path] * (p_0 * SUPPLY["i_d"] + leak * SUPPLY["i_sum"]) + SUPPLY["h_load"]
        expected[path] = -20 * math.log10(abs(coupling))
        assert figures[f"psrr_{path}_db"] == pytest.approx(expected[path], abs=0.3)

    # the Q pairs have the smaller offsets, so I is the worse path here
    assert expected["i"] < expected["q"] - 1
    assert figures["psrr_db"] == figures["psrr_i_db"]


def test_supply_mode_needs_the_lo_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "10.5e9")
    monkeypatch.delenv("SIGNOFF_LO_EMF", raising=False)
    assert model_bench.main(["supply"]) == 1
    assert "SIGNOFF_LO_EMF" in capsys.readouterr().err


def test_supply_mode_refuses_an_lo_outside_both_ranges(tmp_path, monkeypatch, capsys):
    for name, value in (("DIR", str(tmp_path)), ("FLO", "11.0e9"), ("LO_EMF", "0.3"), ("TEMP", "27"),
                        ("HEADER", str(tmp_path / "none.spice")), ("NETLIST", str(tmp_path / "none.spice"))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert model_bench.main(["supply"]) == 1
    assert "neither LO range" in capsys.readouterr().err


def test_main_refuses_an_unknown_argument(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main(["span"]) == 2
    assert "usage" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Span
# ---------------------------------------------------------------------------

# LO runs of unequal switching, so that each run's gain differs
SCALE = {10.30e9: 0.7, 10.70e9: 0.8, 11.45e9: 1.0, 11.65e9: 0.6}
EXACT, INTERPOLATED, HELD = model_bench.EXACT, model_bench.INTERPOLATED, model_bench.HELD


@pytest.fixture
def unequal(tmp_path):
    write_rf(str(tmp_path))
    rf = model_bench.rf_block(str(tmp_path), V_T)
    quads = {}
    for flo, scale in SCALE.items():
        folder = tmp_path / f"lo_{flo:.0f}"
        folder.mkdir()
        lo_record(str(folder), flo, scale=scale)
        quads[flo] = model_bench.lo_block(str(folder), flo)
    tones = {band: tone(*pair) for band, pair in model_bench.TONE_PAIR.items()}
    return rf, tones, quads


def run_gain_db(quads, flo, path):
    return 20 * math.log10(abs(A_LNA[path] * G_M[path] * Z_L[path]) * abs(quads[flo][path]["k_sw"]))


def span_point(curves, f_rf):
    span = curves["span"]
    index = int(np.argmin(np.abs(np.array(span["f_hz"]) - f_rf)))
    assert span["f_hz"][index] == pytest.approx(f_rf)
    return {name: values[index] for name, values in span.items()}


def test_span_marks_exact_interpolated_and_held_points(blocks):
    _, curves, _ = run(blocks)
    span = curves["span"]
    assert span["f_hz"][0] == pytest.approx(5.15e9) and span["f_hz"][-1] == pytest.approx(5.85e9)
    assert all(len(values) == len(span["f_hz"]) for values in span.values())
    marked = lambda name, state: {round(f / 1e6) for f, m in zip(span["f_hz"], span[name]) if m == state}
    assert marked("marker", EXACT) == {5170, 5330, 5370, 5705, 5745, 5805, 5845}
    assert marked("marker", HELD) == {5850}
    assert len(marked("marker", INTERPOLATED)) == len(span["f_hz"]) - 8
    assert marked("iip3_marker", EXACT) == {5200, 5750}
    assert marked("iip3_marker", HELD) == {round(f / 1e6) for f in span["f_hz"] if f < 5.2e9 or f > 5.75e9}


def test_span_iip3_at_the_two_tone_runs_is_the_model_figure(blocks):
    figures, curves, _ = run(blocks)
    assert span_point(curves, 5.75e9)["iip3_dbm"] == pytest.approx(figures["iip3_dbm"], abs=1e-9)
    assert span_point(curves, 5.20e9)["iip3_dbm"] == pytest.approx(figures["iip3_low_dbm"], abs=1e-9)


@pytest.mark.parametrize("f_rf, flo, low, high", [
    (5.765e9, 11.57e9, 11.45e9, 11.65e9),
    (5.725e9, 11.49e9, 11.45e9, 11.65e9),
    (5.815e9, 11.59e9, 11.45e9, 11.65e9),
    (5.25e9, 10.54e9, 10.30e9, 10.70e9),
    (5.50e9, 11.04e9, 10.70e9, 11.45e9),
])
def test_span_takes_the_weighted_mean_of_unequal_lo_runs(unequal, f_rf, flo, low, high):
    _, curves, _ = run(unequal)
    point = span_point(curves, f_rf)
    assert point["flo_hz"] == pytest.approx(flo)
    assert point["marker"] == INTERPOLATED
    weight = (flo - low) / (high - low)
    _, _, quads = unequal
    for path in ("i", "q"):
        expected = (1 - weight) * run_gain_db(quads, low, path) + weight * run_gain_db(quads, high, path)
        assert point[f"gain_{path}_db"] == pytest.approx(expected, abs=1e-6)
    assert abs(run_gain_db(quads, low, "i") - run_gain_db(quads, high, "i")) > 1.0


def test_span_in_band_points_come_from_the_band_runs(unequal):
    _, curves, _ = run(unequal)
    _, _, quads = unequal
    span = curves["span"]
    gains = [run_gain_db(quads, flo, "i") for flo in (11.45e9, 11.65e9)]
    for f_rf, flo, marker, gain in zip(span["f_hz"], span["flo_hz"], span["marker"], span["gain_i_db"]):
        if 5.725e9 - 1 <= f_rf <= 5.825e9 + 1:
            assert 11.45e9 - 1 <= flo <= 11.65e9 + 1, f_rf
            assert marker in (EXACT, INTERPOLATED)
            assert min(gains) - 1e-9 <= gain <= max(gains) + 1e-9


def test_span_exact_and_held_points_take_one_run(unequal):
    _, curves, _ = run(unequal)
    _, _, quads = unequal
    for f_rf, flo, run_lo, marker in ((5.745e9, 11.45e9, 11.45e9, EXACT), (5.33e9, 10.70e9, 10.70e9, EXACT),
                                      (5.85e9, 11.74e9, 11.65e9, HELD)):
        point = span_point(curves, f_rf)
        assert (point["flo_hz"], point["marker"]) == (pytest.approx(flo), marker)
        assert point["gain_q_db"] == pytest.approx(run_gain_db(quads, run_lo, "q"), abs=1e-6)


def test_span_holds_below_the_lowest_run(unequal):
    rf, tones, quads = copy.deepcopy(unequal)
    quads = {flo: quads[flo] for flo in (10.70e9, 11.65e9)}
    _, curves, _ = model_bench.evaluate(rf, tones, quads, V_T)
    point = span_point(curves, 5.15e9)
    assert (point["flo_hz"], point["marker"]) == (pytest.approx(10.34e9), HELD)
    assert point["gain_i_db"] == pytest.approx(run_gain_db(quads, 10.70e9, "i"), abs=1e-6)

    # 5.745 GHz has no run of its own here, and lies between 10.70 and 11.65 GHz
    point = span_point(curves, 5.745e9)
    weight = (11.53e9 - 10.70e9) / (11.65e9 - 10.70e9)
    expected = (1 - weight) * run_gain_db(quads, 10.70e9, "i") + weight * run_gain_db(quads, 11.65e9, "i")
    assert (point["flo_hz"], point["marker"]) == (pytest.approx(11.53e9), INTERPOLATED)
    assert point["gain_i_db"] == pytest.approx(expected, abs=1e-6)


def test_span_lo_lies_in_a_range_wherever_one_can(blocks):
    _, curves, _ = run(blocks)
    span = curves["span"]
    inside = lambda flo: any(low - 1 <= flo <= high + 1 for low, high in model_bench.LO_RANGE.values())
    for f_rf, flo, marker in zip(span["f_hz"], span["flo_hz"], span["marker"]):
        below, above = 2 * f_rf + 40e6, 2 * f_rf - 40e6
        if marker == EXACT:
            assert flo in (below, above)
        elif inside(below):
            assert flo == pytest.approx(below), f_rf
        elif inside(above):
            assert flo == pytest.approx(above), f_rf
        else:
            assert flo == pytest.approx(below), f_rf
            assert not 5.15e9 <= f_rf <= 5.37e9 and not 5.705e9 <= f_rf <= 5.845e9


@pytest.mark.parametrize("f_rf, sense", [(5.765e9, -1), (5.815e9, 1), (5.745e9, 1), (5.805e9, -1), (5.25e9, -1),
                                         (5.34e9, 1), (5.50e9, -1), (5.85e9, -1)])
def test_span_iq_sign_follows_the_side_of_lo_half(unequal, f_rf, sense):
    _, curves, _ = run(unequal)
    point = span_point(curves, f_rf)
    assert (1 if f_rf > point["flo_hz"] / 2 else -1) == sense
    rf_lag = math.degrees(cmath.phase(A_LNA["q"] * G_M["q"] / (A_LNA["i"] * G_M["i"])))
    assert point["iq_phase_deg"] == pytest.approx(sense * rf_lag, abs=0.3)


def test_span_gain_between_the_bands(blocks):
    _, curves, _ = run(blocks)
    span = curves["span"]
    expected = 20 * math.log10(abs(A_LNA["i"] * G_M["i"] * Z_L["i"]) * 2 / math.pi)
    assert np.allclose(span["gain_i_db"], expected, atol=0.02)


def test_sample_runs_have_no_span(blocks):
    rf, tones, quads = copy.deepcopy(blocks)
    quads = {flo: quads[flo] for flo in model_bench.LO_SAMPLE}
    figures, curves, _ = model_bench.evaluate(rf, {"high": tones["high"]}, quads, V_T)
    assert "span" not in curves
    assert {"iq_gain_low_db", "iq_phase_low_deg", "psrr_low_db"} <= set(figures)
    assert "iip3_low_dbm" not in figures


def test_evaluate_needs_the_high_band(blocks):
    rf, tones, quads = copy.deepcopy(blocks)
    with pytest.raises(MeasureError, match="high band"):
        model_bench.evaluate(rf, {"low": tones["low"]}, quads, V_T)


def test_lo_outside_both_ranges_fails():
    with pytest.raises(MeasureError, match="neither LO range"):
        model_bench.band_of(11.0e9)


# ---------------------------------------------------------------------------
# Chain comparison
# ---------------------------------------------------------------------------

def rx(frequency, gain_i, gain_q):
    return {"rf_frequency_hz": frequency, "gain_i_db": gain_i, "gain_q_db": gain_q}


GAINS = {11.45e9: {"i": 10.0, "q": 10.0}, 11.65e9: {"i": 10.0, "q": 10.0}, 10.30e9: {"i": 10.0, "q": 10.0}}


@pytest.mark.parametrize("worse", [0, 1])
def test_chain_error_is_the_worst_of_each_band(worse):
    offsets = [0.1, -0.3]
    if worse:
        offsets.reverse()
    runs = [(11.45e9, "high", rx(5.745e9, 20 + offsets[0], 20.0)),
            (11.65e9, "high", rx(5.805e9, 20.0, 20 + offsets[1])),
            (10.30e9, "low", rx(5.17e9, 20.2, 19.9))]
    figures, curve = model_bench.compare_chain(GAINS, runs)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["gain_error_low_db"] == pytest.approx(0.2, abs=1e-9)
    assert figures["chain_gain_low_db"] == pytest.approx(19.9)
    assert curve["model_f_rf_hz"] == pytest.approx([5.745e9, 5.805e9, 5.17e9])


def test_chain_tone_other_than_the_model_fails():
    runs = [(10.30e9, "low", rx(5.13e9, 20.0, 20.0))]
    with pytest.raises(MeasureError, match="tone"):
        model_bench.compare_chain(GAINS, runs)


def test_commit_outside_git_is_none(tmp_path):
    assert model_bench.source_commit(str(tmp_path)) == {"hash": None, "clean": None}


def test_commit_and_clean_tree(tmp_path):
    git = lambda *args: subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=tmp_path,
                                       check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "a").write_text("a\n")
    git("add", "a")
    git("commit", "-q", "-m", "a")
    commit = model_bench.source_commit(str(tmp_path))
    assert len(commit["hash"]) == 40 and commit["clean"] is True
    (tmp_path / "a").write_text("b\n")
    assert model_bench.source_commit(str(tmp_path))["clean"] is False
