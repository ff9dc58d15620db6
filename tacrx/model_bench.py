# ---------------------------------------------------------------------------
# model_bench.py  block runs, the receiver model and the rx chain
# ---------------------------------------------------------------------------
"""Command bench model: block runs at one corner or sample, the model, the chain."""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from tacrx import measure
from tacrx import model
from tacrx.measure import MeasureError

# LO ranges and RF bands, with the RF span that one circuit covers
LO_RANGE = {"high": (11.45e9, 11.65e9), "low": (10.30e9, 10.70e9)}
RF_BAND  = {"high": (5.725e9, 5.825e9), "low": (5.15e9, 5.35e9)}
RF_SPAN  = (5.15e9, 5.85e9)
SUFFIX   = {"high": "", "low": "_low"}

# lo runs of a nominal corner and of a mismatch sample, and the chain runs
LO_NOMINAL = (10.30e9, 10.70e9, 11.45e9, 11.65e9)
LO_SAMPLE  = (10.70e9, 11.65e9)
CHAIN      = ((11.45e9, "high"), (11.65e9, "high"), (10.30e9, "low"))

# two-tone runs: the high band in every run, the low band in nominal runs
TONE_PAIR   = {"high": (5.75e9, 5.80e9), "low": (5.20e9, 5.25e9)}
TONE_DBM    = -40.0
LO_PERIODS  = 4
LO_POINTS   = 512

# markers of a span point: its own run, between two runs, held at the nearest
EXACT, INTERPOLATED, HELD = 0, 1, 2

BOLTZMANN_OVER_Q = 8.617333262e-5

# Log lines that void a run although ngspice exits with 0. A singular-matrix
# warning during gmin stepping of the held divider start is not one of them.
FAILED_RUN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Deck runs
# ---------------------------------------------------------------------------

class Runner:
    """Writes one run folder a deck and runs ngspice in it."""

    def __init__(self, root, folder, header, netlist):
        for label, path in (("header", header), ("netlist", netlist)):
            if not path or not os.path.exists(path):
                raise MeasureError(f"the corner {label} {path!r} does not exist")
        self.root = root
        self.folder = folder
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
        spiceinit = os.path.join(self.kit, "libs.tech", "ngspice", ".spiceinit")
        if not os.path.exists(spiceinit):
            raise MeasureError(f"{spiceinit}: the kit's ngspice set-up is missing")
        with open(spiceinit) as handle:
            text = handle.read()
        # the kit's set-up names its own folder through $PDK, which may name another kit here
        text = text.replace("$PDK_ROOT/$PDK", self.kit).replace("$PDK_ROOT/ihp-sg13g2", self.kit)
        self.spiceinit = text + "\nset num_threads=1\n"

    def compose(self, deck, params):
        with open(os.path.join(self.root, deck)) as handle:
            lines = handle.read().splitlines()
        title, body = lines[0], lines[1:]
        unused = dict(params)
        out = []
        for line in body:
            include = re.match(r"\s*\.include\s+\S*cells/(\S+)", line, re.IGNORECASE)
            if include:
                out.append(f".include {os.path.join(self.root, 'cells', include.group(1))}")
                continue
            param = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
            if param and param.group(1) in unused:
                name = param.group(1)
                out.append(f".param {name} = {float(unused.pop(name))!r}")
                continue
            out.append(line)
        if unused:
            raise MeasureError(f"{deck} has no .param line for {', '.join(sorted(unused))}")
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}"] + out) + "\n"

    def run(self, name, deck, params, outputs):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(self.compose(deck, params))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.spiceinit)
        for output in outputs:
            if os.path.exists(os.path.join(folder, output)):
                os.remove(os.path.join(folder, output))

        env = dict(os.environ, PDK="ihp-sg13g2")
        with open(os.path.join(folder, "run.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            failed = [line.strip() for line in handle if FAILED_RUN.search(line)]
        if status != 0 or failed:
            reason = failed[0] if failed else f"exit status {status}"
            raise MeasureError(f"{name} run failed ({reason}), see {folder}/run.log")
        missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
        if missing:
            raise MeasureError(f"{name} run wrote no {', '.join(missing)}, see {folder}/run.log")
        return folder


def raw(folder, name, complex_data=False):
    return measure.read_raw(os.path.join(folder, name), complex_data)


def at(grid, frequency):
    """Index of one frequency on an AC or noise analysis grid."""
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{frequency:.6g} Hz is not on the analysis grid")
    return index


def phasor(time, signal, frequency):
    amplitude, phase, _ = measure.project(time, signal, frequency)
    return amplitude * np.exp(1j * math.radians(phase))


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

RF_OUTPUTS = ("rf_op.raw", "rf_op_step.raw", "rf_ac.raw", "rf_noise_lna_i.raw", "rf_noise_lna_q.raw",
              "rf_noise_gm_i.raw", "rf_noise_gm_q.raw", "rf_noise_cross_i.raw", "rf_noise_cross_q.raw",
              "rf_noise_load.raw", "rf_zl_i.raw", "rf_zl_i20.raw", "rf_zl_q.raw", "rf_zl_q20.raw",
              "rf_vdd.raw", "rf_vdd20.raw")
PATHS = ("i", "q")
EMITTERS = {"i": ("i(vsip)", "i(vsin)"), "q": ("i(vsqp)", "i(vsqn)")}


def rf_block(folder, v_t):
    """Small-signal parameters of the LNA, the input stages and the loads."""
    op = raw(folder, "rf_op.raw")
    step = raw(folder, "rf_op_step.raw")
    ac = raw(folder, "rf_ac.raw", True)
    v = lambda name: measure.vector(ac, name)
    frequency = np.real(v("frequency"))
    source = v("v(src)")
    pad = v("v(rfin)")
    block = {
        "f": frequency,
        "a_lna": {"i": v("v(rfi)") / pad, "q": v("v(rfq)") / pad},
        "g_m": {"i": (v("i(vsip)") - v("i(vsin)")) / v("v(rfi)"),
                "q": (v("i(vsqp)") - v("i(vsqn)")) / v("v(rfq)")},
        "h_pad": pad / source,
        "s11": (pad / (source - pad) - 1) / (pad / (source - pad) + 1),
        "v_emitter": float(measure.vector(op, "v(ip)")[0]),
        "i_emitter": float(measure.vector(op, "i(vsip)")[0]),
    }

    # pair offsets of each quad at its crossing
    first = lambda vectors, name: float(measure.vector(vectors, name)[0])
    for path in PATHS:
        plus, minus = EMITTERS[path]
        out_p, out_n = f"i(vsb{path}p)", f"i(vsb{path}n)"
        t_a, t_b = model.pair_steering(first(op, out_p) - first(op, out_n), first(step, out_p) - first(step, out_n),
                                       first(op, plus), first(op, minus),
                                       first(step, plus) - first(op, plus), first(op, minus) - first(step, minus))
        v_op = first(op, f"v(xcore.l{path}p)") - first(op, f"v(xcore.l{path}n)")
        block.setdefault("pairs", {})[path] = model.pair_offsets(t_a, t_b, v_op, v_t)

    # noise of each path: LNA at its mixer base, input stage, crossing
    spectrum = lambda name, vector: np.real(measure.vector(raw(folder, name, True), vector))
    for path in PATHS:
        block.setdefault("f_lna", {})[path] = model.noise_factor(spectrum(f"rf_noise_lna_{path}.raw", "inoise_spectrum") ** 2)
        block.setdefault("s_rf", {})[path] = spectrum(f"rf_noise_lna_{path}.raw", "onoise_spectrum") ** 2
        block.setdefault("s_gm", {})[path] = spectrum(f"rf_noise_gm_{path}.raw", "onoise_spectrum") ** 2
        block.setdefault("s_cross", {})[path] = float(spectrum(f"rf_noise_cross_{path}.raw", "onoise_spectrum")[0] ** 2)
    block["s_load"] = float(spectrum("rf_noise_load.raw", "onoise_spectrum")[0] ** 2)

    # A 1 A test current into the p output is i_bbp - i_bbn = -2 A of quad current.
    for path, (plus, minus) in (("i", ("v(bbip)", "v(bbin)")), ("q", ("v(bbqp)", "v(bbqn)"))):
        sweep = raw(folder, f"rf_zl_{path}.raw", True)
        point = raw(folder, f"rf_zl_{path}20.raw", True)
        block.setdefault("z_l_f", np.real(measure.vector(sweep, "frequency")))
        block.setdefault("z_l", {})[path] = (measure.vector(sweep, plus) - measure.vector(sweep, minus)) / -2
        block.setdefault("z_l_bb", {})[path] = complex((measure.vector(point, plus) - measure.vector(point, minus))[0] / -2)

    for name, label in (("rf_vdd.raw", "vdd"), ("rf_vdd20.raw", "vdd_bb")):
        supply = raw(folder, name, True)
        s = lambda vector: measure.vector(supply, vector)
        entry = {"f": np.real(s("frequency")),
                 "i_d": {"i": s("i(vsip)") - s("i(vsin)"), "q": s("i(vsqp)") - s("i(vsqn)")},
                 "i_sum": {"i": s("i(vsip)") + s("i(vsin)"), "q": s("i(vsqp)") + s("i(vsqn)")},
                 "h_load": s("v(zp)") - s("v(zn)")}
        block[label] = entry
    return block


def lo_block(folder, flo):
    """Switching function, quad LO and offset of each quad from the lo run."""
    vectors = raw(folder, "lo.raw")
    time = measure.vector(vectors, "time")
    period = 2 / flo
    start = time[-1] - (3 * LO_PERIODS + 2) * period
    if start < 2e-9:
        raise MeasureError(f"lo record of {time[-1]:.4g} s leaves less than 2 ns of settling")
    grid_a = start + np.arange(LO_POINTS) * (LO_PERIODS * period / LO_POINTS)
    grid_b = grid_a + (LO_PERIODS + 1) * period
    grid_c = grid_b + (LO_PERIODS + 1) * period
    sample = lambda name, grid: np.interp(grid, time, measure.vector(vectors, name))

    quads = {}
    for path in ("i", "q"):
        emitter = ("i(vsip)", "i(vsin)") if path == "i" else ("i(vsqp)", "i(vsqn)")
        output = (f"i(vsb{path}p)", f"i(vsb{path}n)")
        out_total = measure.vector(vectors, output[0]) - measure.vector(vectors, output[1])
        d_total = measure.vector(vectors, emitter[0]) - measure.vector(vectors, emitter[1])
        v_total = measure.vector(vectors, f"v(bb{path}p)") - measure.vector(vectors, f"v(bb{path}n)")

        # waveforms on a uniform grid, emitter currents averaged on the simulator's own points
        out, mean_d, masks = {}, {}, {}
        for label, grid in (("a", grid_a), ("b", grid_b), ("c", grid_c)):
            out[label] = np.interp(grid, time, out_total)
            masks[label] = (time >= grid[0] - 1e-15) & (time <= grid[0] + LO_PERIODS * period + 1e-15)
            mean_d[label] = measure.mean(d_total[masks[label]], time[masks[label]])
        step = mean_d["b"] - (mean_d["a"] + mean_d["c"]) / 2
        p = model.switching_function(out["b"], (out["a"] + out["c"]) / 2, step)
        v_lo = sample(f"v(xcore.l{path}p)", grid_a) - sample(f"v(xcore.l{path}n)", grid_a)
        quads[path] = {
            "p": p,
            "a_1": model.harmonic(p, 1, LO_PERIODS),
            "k_sw": model.switching_factor(p, LO_PERIODS),
            "v_lo": v_lo,
            "offset_mv": 1e3 * measure.mean(v_total[masks["a"]], time[masks["a"]]),
            "lo_mv": 1e3 * abs(model.harmonic(v_lo, 1, LO_PERIODS)),
        }
    return quads


def tone_block(folder, f1, f2):
    """Fundamental and product phasors of the two-tone run."""
    vectors = raw(folder, "tone.raw")
    time = measure.vector(vectors, "time")
    mask = measure.window(time, 20e-9)
    span = time[mask]
    signal = lambda name: measure.vector(vectors, name)[mask]
    im3_low, im3_high, im2 = 2 * f1 - f2, 2 * f2 - f1, f2 - f1
    block = {"f1": f1, "f2": f2, "v_pad": abs(phasor(span, signal("v(rfin)"), f1))}
    for path, base in (("i", "v(rfi)"), ("q", "v(rfq)")):
        plus, minus = EMITTERS[path]
        v_base = signal(base)
        i_d = signal(plus) - signal(minus)
        i_sum = signal(plus) + signal(minus)
        block[path] = {
            "v_fund": phasor(span, v_base, f1),
            "v_im3": {f: phasor(span, v_base, f) for f in (im3_low, im3_high)},
            "i_fund": phasor(span, i_d, f1),
            "i_im3": {f: phasor(span, i_d, f) for f in (im3_low, im3_high)},
            "i_d_im2": phasor(span, i_d, im2),
            "i_sum_im2": phasor(span, i_sum, im2),
        }
    return block


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def band_of(flo):
    """Band whose LO range holds flo."""
    for band, (low, high) in LO_RANGE.items():
        if low - 1 <= flo <= high + 1:
            return band
    raise MeasureError(f"LO {flo:.6g} Hz lies in neither LO range")


def lo_phase_sense(f_rf, flo):
    """+1 when the tone lies above LO/2 (baseband takes the LO phase negated)."""
    if f_rf == flo / 2:
        raise MeasureError("tone sits at LO/2, so the baseband phase is undefined")
    return 1 if f_rf > flo / 2 else -1


def path_gain(rf, quad, path, index, f_rf, flo):
    """Complex conversion gain of one path at one RF frequency and LO."""
    a_lna, g_m = rf["a_lna"][path][index], rf["g_m"][path][index]
    k_sw = quad[path]["k_sw"]
    if lo_phase_sense(f_rf, flo) > 0:
        k_sw = np.conj(k_sw)
    else:
        a_lna, g_m = np.conj(a_lna), np.conj(g_m)
    return model.conversion_gain(a_lna, g_m, k_sw, rf["z_l_bb"][path])


def path_noise_factor(rf, quad, path, index):
    """Cascaded noise factor of one path at one RF point, an estimate."""
    g_m = rf["g_m"][path][index]
    s_i_gm = rf["s_gm"][path][index] - abs(g_m) ** 2 * rf["s_rf"][path][index]
    if s_i_gm <= 0:
        raise MeasureError(f"{path} input-stage noise at {rf['f'][index]:.4g} Hz is not above the LNA's share")
    v2_mix = model.mixer_input_noise(s_i_gm, rf["s_cross"][path], rf["s_load"], quad[path]["p"],
                                     abs(g_m), abs(quad[path]["k_sw"]), abs(rf["z_l_bb"][path]))
    h_source = rf["a_lna"][path][index] * rf["h_pad"][index]
    return model.cascade_noise_figure(rf["f_lna"][path][index], v2_mix, h_source)


def noise_factor(rf, quad, index):
    """Worse of the I and Q paths, each with its own coupler, input stage and quad."""
    return max(path_noise_factor(rf, quad, path, index) for path in PATHS)


def point_figures(rf, quad, index, flo):
    """Gain of each path, I/Q errors and noise figure at one RF point with one LO."""
    f_rf = rf["f"][index]
    h = {path: complex(path_gain(rf, quad, path, index, f_rf, flo)) for path in PATHS}
    imbalance, phase = model.iq_errors(h["i"], h["q"], measure.expected_q_phase(f_rf, flo))
    return {"gain_i_db": float(model.gain_db(h["i"])), "gain_q_db": float(model.gain_db(h["q"])),
            "iq_gain_db": float(imbalance), "iq_phase_deg": float(phase),
            "nf_db": float(model.db10(noise_factor(rf, quad, index)))}


def linearity(rf, tone, quad):
    """IIP3 and IIP2 of each path in dBm of available source power, with the block intercepts."""
    f1 = at(rf["f"], tone["f1"])
    result = {"iip3_dbm": {}, "iip2_dbm": {}, "lna_v": {}, "stage_v": {}}
    for path in PATHS:
        t = tone[path]
        lna = min(model.iip3_amplitude(tone["v_pad"], abs(t["v_fund"]), abs(t["v_im3"][f])) for f in t["v_im3"])

        # the stage's own third-order current, less the LNA's product passed on by G_m
        own = []
        for f in t["i_im3"]:
            g_m = rf["g_m"][path][at(rf["f"], f)]
            own.append(model.iip3_amplitude(abs(t["v_fund"]), abs(t["i_fund"]), abs(t["i_im3"][f] - g_m * t["v_im3"][f])))
        v_iip3 = model.iip3_cascade(lna, min(own), abs(rf["a_lna"][path][f1]))
        result["lna_v"][path], result["stage_v"][path] = float(lna), float(min(own))
        result["iip3_dbm"][path] = float(model.source_dbm(v_iip3, rf["h_pad"][f1]))

        # IIP2 from the imbalance of the input stage and the quad
        im2 = model.baseband_im2(t["i_d_im2"], t["i_sum_im2"], quad[path]["p_0"], quad[path]["leak"])
        fund = abs(quad[path]["k_sw"]) * abs(t["i_fund"])
        result["iip2_dbm"][path] = float(model.source_dbm(model.iip2_amplitude(tone["v_pad"], fund, im2), rf["h_pad"][f1]))
    return result


def switched_imbalance(rf, quad, v_t):
    """p_0 and leak of each path of one lo run: its pair offsets switched by its LO waveform."""
    for path in PATHS:
        quad[path]["p_0"], quad[path]["leak"] = model.quasi_static_imbalance(quad[path]["v_lo"], *rf["pairs"][path], v_t)


def supply(rf, quad):
    """Supply rejection of each path at the rx tone and across frequency."""
    result = {}
    for path in PATHS:
        for label, z_l in (("vdd_bb", rf["z_l_bb"][path]),
                           ("vdd", np.interp(rf["vdd"]["f"], rf["z_l_f"], rf["z_l"][path]))):
            entry = rf[label]
            rejection = model.supply_rejection_db(entry["i_d"][path], entry["i_sum"][path], quad[path]["p_0"],
                                                  quad[path]["leak"], z_l, entry["h_load"])
            result.setdefault(label, {})[path] = np.atleast_1d(rejection)
    return result


def span_lo(f_rf, runs):
    """LO of one span point and how its LO-dependent figures are found.

    A point 20 MHz from half the LO of a run takes that run (EXACT).
    Elsewhere the tone goes below LO/2 where that LO lies in the range of a
    band that was run, above LO/2 where only that LO does, and below LO/2
    where neither does. Between two runs the figures are INTERPOLATED, and
    beyond the outermost runs HELD at the nearest.
    """
    exact = [flo for flo in runs if abs(abs(f_rf - flo / 2) - measure.TONE_OFFSET_HZ) < 1]
    if exact:
        return exact[0], EXACT
    ranges = [LO_RANGE[band] for band in LO_RANGE if any(band_of(flo) == band for flo in runs)]
    inside = lambda flo: any(low - 1 <= flo <= high + 1 for low, high in ranges)
    below, above = 2 * (f_rf + measure.TONE_OFFSET_HZ), 2 * (f_rf - measure.TONE_OFFSET_HZ)
    flo = above if inside(above) and not inside(below) else below
    return flo, HELD if flo < min(runs) or flo > max(runs) else INTERPOLATED


def span_curves(rf, quads, linear):
    """Figures from 5.15 to 5.85 GHz, each point marked EXACT, INTERPOLATED or HELD.

    The LO of each point and its marker come from span_lo. IIP3 takes A_LNA
    and the match at each point, with the block intercepts of the two-tone
    run of each band, interpolated in dB between the two, exact at their
    lower tones and held beyond them.
    """
    runs = sorted(quads)
    tones = sorted(linear.values(), key=lambda entry: entry["f1"])
    curve = {name: [] for name in ("f_hz", "flo_hz", "marker", "gain_i_db", "gain_q_db", "iq_gain_db",
                                   "iq_phase_deg", "nf_db", "nf_lna_db", "s11_db", "iip3_dbm", "iip3_marker")}
    for index, f_rf in enumerate(rf["f"]):
        if not RF_SPAN[0] - 1 <= f_rf <= RF_SPAN[1] + 1:
            continue
        flo, marker = span_lo(f_rf, runs)
        if marker == EXACT:
            values = point_figures(rf, quads[flo], index, flo)
        else:
            low = max([run for run in runs if run <= flo], default=runs[0])
            high = min([run for run in runs if run >= flo], default=runs[-1])
            weight = 0.0 if high == low else (flo - low) / (high - low)
            first, second = point_figures(rf, quads[low], index, flo), point_figures(rf, quads[high], index, flo)
            values = {name: (1 - weight) * first[name] + weight * second[name] for name in first}
        curve["f_hz"].append(float(f_rf))
        curve["flo_hz"].append(float(flo))
        curve["marker"].append(marker)
        for name, value in values.items():
            curve[name].append(value)
        curve["nf_lna_db"].append(float(max(model.db10(rf["f_lna"][path][index]) for path in PATHS)))
        curve["s11_db"].append(float(20 * np.log10(abs(rf["s11"][index]))))

        # IIP3 with each band's block intercepts, then interpolated between the bands
        readings = []
        for entry in tones:
            worst = min(model.iip3_cascade(entry["lna_v"][path], entry["stage_v"][path], abs(rf["a_lna"][path][index]))
                        for path in PATHS)
            readings.append(float(model.source_dbm(worst, rf["h_pad"][index])))
        points = [entry["f1"] for entry in tones]
        curve["iip3_dbm"].append(float(np.interp(f_rf, points, readings)))
        if any(abs(f_rf - f) < 1 for f in points):
            curve["iip3_marker"].append(EXACT)
        else:
            curve["iip3_marker"].append(HELD if f_rf < min(points) or f_rf > max(points) else INTERPOLATED)
    return curve


def evaluate(rf, tones, quads, v_t):
    """Every model figure from the block parameters.

    tones holds the two-tone block of each band run, quads the lo block of
    each LO run. Figures of the low band carry the suffix _low.
    """
    figures = {}
    curves = {"iq": {"flo_hz": [], "f_rf_hz": [], "gain_db": [], "phase_deg": []}}
    gains = {}

    # Even-order leakage of each quad: its pair offsets at the crossing (DC,
    # exact) switched by its LO waveform. The transient's own mean of p(t)
    # carries about 1e-3 of solver error, as large as a mismatch sample's.
    for quad in quads.values():
        switched_imbalance(rf, quad, v_t)

    bands = [band for band in LO_RANGE if any(band_of(flo) == band for flo in quads)]
    if "high" not in bands:
        raise MeasureError("no lo run in the high band")
    linear = {}
    for band in bands:
        suffix = SUFFIX[band]
        flos = sorted(flo for flo in quads if band_of(flo) == band)
        top = quads[max(flos)]

        # gain and I/Q at the rx tones
        iq_gain, iq_phase = [], []
        for flo in flos:
            f_rf = measure.rx_tone(flo, measure.LO_CENTRE_HZ[band])
            index = at(rf["f"], f_rf)
            h = {path: complex(path_gain(rf, quads[flo], path, index, f_rf, flo)) for path in PATHS}
            gains[flo] = h
            imbalance, phase = model.iq_errors(h["i"], h["q"], measure.expected_q_phase(f_rf, flo))
            iq_gain.append(float(imbalance))
            iq_phase.append(float(phase))
            curves["iq"]["flo_hz"].append(flo)
            curves["iq"]["f_rf_hz"].append(float(f_rf))
        curves["iq"]["gain_db"] += iq_gain
        curves["iq"]["phase_deg"] += iq_phase
        figures[f"gain{suffix}_db"] = min(float(model.gain_db(gains[flo][path])) for flo in flos for path in PATHS)
        figures[f"iq_gain{suffix}_db"] = model.worst_magnitude(iq_gain)
        figures[f"iq_phase{suffix}_deg"] = model.worst_magnitude(iq_phase)

        # noise and match over the band, each point with the LO run nearest to it
        points = [k for k, f in enumerate(rf["f"]) if RF_BAND[band][0] - 1 <= f <= RF_BAND[band][1] + 1]
        if not points:
            raise MeasureError(f"the rf analyses hold no point of the {band} band")
        nf = [model.db10(noise_factor(rf, quads[min(flos, key=lambda flo: abs(flo / 2 - rf["f"][k]))], k))
              for k in points]
        figures[f"nf{suffix}_db"] = float(max(nf))
        figures[f"nf_lna{suffix}_db"] = float(max(model.db10(rf["f_lna"][path][k]) for k in points for path in PATHS))
        figures[f"s11{suffix}_db"] = float(max(20 * np.log10(abs(rf["s11"][k])) for k in points))

        # supply rejection with the quads of the band's top LO
        rejection = supply(rf, top)
        figures[f"psrr{suffix}_db"] = float(min(rejection["vdd_bb"][path][0] for path in PATHS))
        section = curves.setdefault("supply", {"f_hz": [float(f) for f in rf["vdd"]["f"]]})
        for path in PATHS:
            section[f"psrr{suffix}_{path}_db"] = [float(x) for x in rejection["vdd"][path]]

        # linearity from the band's two-tone run, quads of the band's top LO
        if band in tones:
            linear[band] = dict(linearity(rf, tones[band], top), f1=tones[band]["f1"])
            figures[f"iip3{suffix}_dbm"] = min(linear[band]["iip3_dbm"].values())
            figures[f"iip2{suffix}_dbm"] = min(linear[band]["iip2_dbm"].values())

        figures[f"ksw{suffix}"] = min(abs(quads[flo][path]["k_sw"]) for flo in flos for path in PATHS)
        figures[f"lo_quad{suffix}_mv"] = min(quads[flo][path]["lo_mv"] for flo in flos for path in PATHS)
    if "high" not in linear:
        raise MeasureError("no two-tone run in the high band")

    # offsets at the top of the high band, as rx reads them
    top = quads[max(flo for flo in quads if band_of(flo) == "high")]
    figures["offset_i_mv"] = top["i"]["offset_mv"]
    figures["offset_q_mv"] = top["q"]["offset_mv"]

    # compression of the cascade in the high band, third-order estimate
    intercept = figures["iip3_dbm"]
    levels = np.arange(-50.0, intercept - 9.0, 1.0)
    emf = float(model.emf_from_dbm(intercept))
    curves["compression"] = {"pin_dbm": [float(x) for x in levels],
                             "gain_db": [float(model.compression_db(model.emf_from_dbm(x), emf)) for x in levels]}

    if len(linear) == len(LO_RANGE):
        curves["span"] = span_curves(rf, quads, linear)
    return figures, curves, gains


def chain_gains(folder):
    """rx figures of the chain, with the RF tone that its deck applied."""
    vectors = raw(folder, "rx.raw")
    figures = measure.rx_figures(vectors)
    figures["rf_frequency_hz"] = measure.marker(vectors, "mark_frf")
    return figures


def compare_chain(gains, runs):
    """Model gain against the chain at each chain run, worst of each band.

    runs lists (LO, band, rx figures). The chain's tone must be the model's,
    since a gain compared at another frequency would agree by chance only.
    """
    figures = {}
    curve = {name: [] for name in ("flo_hz", "f_rf_hz", "model_f_rf_hz", "gain_i_db", "gain_q_db",
                                   "model_gain_i_db", "model_gain_q_db")}
    errors = {}
    for flo, band, rx in runs:
        f_model = measure.rx_tone(flo, measure.LO_CENTRE_HZ[band])
        if abs(rx["rf_frequency_hz"] - f_model) > 1.0:
            raise MeasureError(f"the chain at LO {flo:.6g} Hz ran its tone at {rx['rf_frequency_hz']:.6g} Hz, "
                               f"the model's is at {f_model:.6g} Hz")
        if flo not in gains:
            raise MeasureError(f"no model gain at LO {flo:.6g} Hz")
        curve["flo_hz"].append(flo)
        curve["f_rf_hz"].append(float(rx["rf_frequency_hz"]))
        curve["model_f_rf_hz"].append(float(f_model))
        for path in PATHS:
            modelled = float(model.gain_db(gains[flo][path]))
            curve[f"gain_{path}_db"].append(float(rx[f"gain_{path}_db"]))
            curve[f"model_gain_{path}_db"].append(modelled)
            errors.setdefault(band, []).append(modelled - rx[f"gain_{path}_db"])
    for band, values in errors.items():
        suffix = SUFFIX[band]
        chain = [curve[f"gain_{path}_db"][k] for k, flo in enumerate(curve["flo_hz"]) if band_of(flo) == band
                 for path in PATHS]
        figures[f"chain_gain{suffix}_db"] = min(chain)
        figures[f"gain_error{suffix}_db"] = model.worst_magnitude(values)
    return figures, curve


def source_commit(root):
    """Commit of the project tree and whether it was clean, or None for both outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except OSError:
        return {"hash": None, "clean": None}
    if head.returncode != 0 or status.returncode != 0:
        return {"hash": None, "clean": None}
    return {"hash": head.stdout.strip(), "clean": status.stdout.strip() == ""}


def write_record(folder, record, figures):
    """model.json of one run, then its figures for signoff."""
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    measure.emit(figures)


# ---------------------------------------------------------------------------
# Supply rejection at one LO
# ---------------------------------------------------------------------------

def supply_at_lo(rf, quad, v_t):
    """Supply rejection at 20 MHz of each path with the quads of one lo run."""
    switched_imbalance(rf, quad, v_t)
    rejection = supply(rf, quad)["vdd_bb"]
    figures = {f"psrr_{path}_db": float(rejection[path][0]) for path in PATHS}
    figures["psrr_db"] = min(figures.values())
    return figures


def supply_main(root, folder):
    """Command bench model_supply: the rf run and one lo run at the LO and level of the supply deck."""
    try:
        flo = float(os.environ["SIGNOFF_FLO"])
        lo_emf = float(os.environ["SIGNOFF_LO_EMF"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        seed = os.environ.get("SIGNOFF_SEED", "")
        band_of(flo)
        runner = Runner(root, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        v_t = BOLTZMANN_OVER_Q * (temp + 273.15)
        rf = rf_block(runner.run("rf", "benches/model_rf.sp", {}, RF_OUTPUTS), v_t)
        quad = lo_block(runner.run(f"lo_{flo / 1e9:.2f}", "benches/model_lo.sp", {"flo": flo, "lo_emf": lo_emf},
                                   ("lo.raw",)), flo)
        figures = supply_at_lo(rf, quad, v_t)
        record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": int(seed) if seed else None, "temp": temp,
                  "flo_hz": flo, "lo_emf_v": lo_emf, "commit": source_commit(root), "figures": figures,
                  "terms": {path: {"p_0": quad[path]["p_0"], "leak": quad[path]["leak"], "pairs_v": list(rf["pairs"][path]),
                                   "lo_mv": quad[path]["lo_mv"], "offset_mv": quad[path]["offset_mv"]} for path in PATHS}}
        write_record(folder, record, figures)
    except KeyError as error:
        sys.stderr.write(f"model supply: the environment lacks {error}\n")
        return 1
    except (ValueError, MeasureError) as error:
        sys.stderr.write(f"model supply: {error}\n")
        return 1
    return 0


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=()):
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("model: SIGNOFF_DIR is not set\n")
        return 2
    if list(argv) == ["supply"]:
        return supply_main(root, folder)
    if argv:
        sys.stderr.write("usage: python3 -m tacrx.model_bench [supply]\n")
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "")
    nominal = seed == ""
    flos = LO_NOMINAL if nominal else LO_SAMPLE
    bands = tuple(TONE_PAIR) if nominal else ("high",)

    try:
        commit = source_commit(root)
        runner = Runner(root, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
        v_t = BOLTZMANN_OVER_Q * (temp + 273.15)
        rf = rf_block(runner.run("rf", "benches/model_rf.sp", {}, RF_OUTPUTS), v_t)
        r_emitter = v_t / rf["i_emitter"]
        stand_in = {"vqe": rf["v_emitter"] + rf["i_emitter"] * r_emitter, "rqe": r_emitter,
                    "emf": float(model.emf_from_dbm(TONE_DBM))}
        tones = {}
        for band in bands:
            f1, f2 = TONE_PAIR[band]
            folder_tone = runner.run(f"tone_{band}", "benches/model_tone.sp", dict(stand_in, f1=f1, f2=f2), ("tone.raw",))
            tones[band] = tone_block(folder_tone, f1, f2)
        quads = {flo: lo_block(runner.run(f"lo_{flo / 1e9:.2f}", "benches/model_lo.sp", {"flo": flo}, ("lo.raw",)), flo)
                 for flo in flos}
        figures, curves, gains = evaluate(rf, tones, quads, v_t)

        if nominal:
            runs = []
            for flo, band in CHAIN:
                params = {"flo": flo, "flo_mid": measure.LO_CENTRE_HZ[band]}
                runs.append((flo, band, chain_gains(runner.run(f"rx_{flo / 1e9:.2f}", "benches/rx.sp", params, ("rx.raw",)))))
            chain_figures, curves["chain"] = compare_chain(gains, runs)
            figures.update(chain_figures)

        record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": int(seed) if seed else None,
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": temp, "commit": commit,
                  "lo_runs_hz": sorted(quads), "figures": figures, **curves}
        write_record(folder, record, figures)
    except KeyError as error:
        sys.stderr.write(f"model: the environment lacks {error}\n")
        return 1
    except MeasureError as error:
        sys.stderr.write(f"model: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
