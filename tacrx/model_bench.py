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

FLO_NOMINAL = (11.45e9, 11.65e9)
FLO_SAMPLE  = (11.65e9,)
TONE_DBM    = -40.0
F1, F2      = 5.75e9, 5.80e9
LO_PERIODS  = 4
LO_POINTS   = 512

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

RF_OUTPUTS = ("rf_op.raw", "rf_op_step.raw", "rf_ac.raw", "rf_noise_lna.raw", "rf_noise_gm.raw", "rf_noise_cross.raw",
              "rf_noise_load.raw", "rf_zl_i.raw", "rf_zl_i20.raw", "rf_zl_q.raw", "rf_zl_q20.raw",
              "rf_vdd.raw", "rf_vdd20.raw")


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
        "h_source": v("v(rfi)") / source,
        "s11": (pad / (source - pad) - 1) / (pad / (source - pad) + 1),
        "v_emitter": float(measure.vector(op, "v(ip)")[0]),
        "i_emitter": float(measure.vector(op, "i(vsip)")[0]),
    }

    # pair offsets of each quad at its crossing
    for path in ("i", "q"):
        first = lambda vectors, name: float(measure.vector(vectors, name)[0])
        plus, minus = ("i(vsip)", "i(vsin)") if path == "i" else ("i(vsqp)", "i(vsqn)")
        out_p, out_n = f"i(vsb{path}p)", f"i(vsb{path}n)"
        t_a, t_b = model.pair_steering(first(op, out_p) - first(op, out_n), first(step, out_p) - first(step, out_n),
                                       first(op, plus), first(op, minus),
                                       first(step, plus) - first(op, plus), first(op, minus) - first(step, minus))
        v_op = first(op, f"v(xcore.l{path}p)") - first(op, f"v(xcore.l{path}n)")
        block.setdefault("pairs", {})[path] = model.pair_offsets(t_a, t_b, v_op, v_t)

    lna = raw(folder, "rf_noise_lna.raw", True)
    block["f_lna"] = model.noise_factor(np.real(measure.vector(lna, "inoise_spectrum")) ** 2)
    block["s_rfi"] = np.real(measure.vector(lna, "onoise_spectrum")) ** 2
    block["s_hid"] = np.real(measure.vector(raw(folder, "rf_noise_gm.raw", True), "onoise_spectrum")) ** 2
    block["s_cross"] = float(np.real(measure.vector(raw(folder, "rf_noise_cross.raw", True), "onoise_spectrum"))[0] ** 2)
    block["s_load"] = float(np.real(measure.vector(raw(folder, "rf_noise_load.raw", True), "onoise_spectrum"))[0] ** 2)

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


def tone_block(folder):
    """Fundamental and product phasors of the two-tone run."""
    vectors = raw(folder, "tone.raw")
    time = measure.vector(vectors, "time")
    mask = measure.window(time, 20e-9)
    span = time[mask]
    signal = lambda name: measure.vector(vectors, name)[mask]
    im3_low, im3_high, im2 = 2 * F1 - F2, 2 * F2 - F1, F2 - F1
    block = {"v_pad": abs(phasor(span, signal("v(rfin)"), F1))}
    for path, (base, plus, minus) in (("i", ("v(rfi)", "i(vsip)", "i(vsin)")),
                                      ("q", ("v(rfq)", "i(vsqp)", "i(vsqn)"))):
        v_base = signal(base)
        i_d = signal(plus) - signal(minus)
        i_sum = signal(plus) + signal(minus)
        block[path] = {
            "v_fund": phasor(span, v_base, F1),
            "v_im3": {f: phasor(span, v_base, f) for f in (im3_low, im3_high)},
            "i_fund": phasor(span, i_d, F1),
            "i_im3": {f: phasor(span, i_d, f) for f in (im3_low, im3_high)},
            "i_d_im2": phasor(span, i_d, im2),
            "i_sum_im2": phasor(span, i_sum, im2),
        }
    return block


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def lo_phase_sense(f_rf, flo):
    """+1 when the tone lies above LO/2 (baseband takes the LO phase negated)."""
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


def evaluate(rf, tone, quads, flos, v_t):
    """Every model figure from the block parameters."""
    figures = {}
    curves = {}

    # Even-order leakage of each quad: its pair offsets at the crossing (DC,
    # exact) switched by its LO waveform. The transient's own mean of p(t)
    # carries about 1e-3 of solver error, as large as a mismatch sample's.
    for quad in quads.values():
        for path in ("i", "q"):
            quad[path]["p_0"], quad[path]["leak"] = model.quasi_static_imbalance(quad[path]["v_lo"], *rf["pairs"][path], v_t)
    top = quads[max(flos)]

    # gain and I/Q at the rx tones
    gains, iq_gain, iq_phase = {}, [], []
    for flo in flos:
        f_rf = measure.rx_tone(flo, measure.LO_CENTRE_HZ["high"])
        index = at(rf["f"], f_rf)
        h = {path: complex(path_gain(rf, quads[flo], path, index, f_rf, flo)) for path in ("i", "q")}
        gains[flo] = h
        imbalance, phase = model.iq_errors(h["i"], h["q"], measure.expected_q_phase(f_rf, flo))
        iq_gain.append(float(imbalance))
        iq_phase.append(float(phase))
    figures["gain_db"] = min(float(model.gain_db(h[path])) for h in gains.values() for path in h)
    figures["iq_gain_db"] = model.worst_magnitude(iq_gain)
    figures["iq_phase_deg"] = model.worst_magnitude(iq_phase)
    curves["iq"] = {"flo_hz": list(flos), "gain_db": iq_gain, "phase_deg": iq_phase}

    # band curves with the LO end nearest to each tone
    band = [k for k, f in enumerate(rf["f"]) if 5.725e9 - 1 <= f <= 5.825e9 + 1]
    curves["band"] = {"f_hz": [float(rf["f"][k]) for k in band],
                      "gain_i_db": [], "gain_q_db": [], "nf_db": [], "nf_lna_db": [], "s11_db": []}
    for k in band:
        f_rf = rf["f"][k]
        flo = min(flos, key=lambda value: abs(value / 2 - f_rf))
        quad = quads[flo]
        for path in ("i", "q"):
            curves["band"][f"gain_{path}_db"].append(float(model.gain_db(path_gain(rf, quad, path, k, f_rf, flo))))
        s_i_gm = rf["s_hid"][k] - abs(rf["g_m"]["i"][k]) ** 2 * rf["s_rfi"][k]
        if s_i_gm <= 0:
            raise MeasureError(f"input-stage noise at {f_rf:.4g} Hz is not above the LNA's share")
        v2_mix = model.mixer_input_noise(s_i_gm, rf["s_cross"], rf["s_load"], quad["i"]["p"],
                                         abs(rf["g_m"]["i"][k]), abs(quad["i"]["k_sw"]), abs(rf["z_l_bb"]["i"]))
        factor = model.cascade_noise_figure(rf["f_lna"][k], v2_mix, rf["h_source"][k])
        curves["band"]["nf_db"].append(float(model.db10(factor)))
        curves["band"]["nf_lna_db"].append(float(model.db10(rf["f_lna"][k])))
        curves["band"]["s11_db"].append(float(20 * np.log10(abs(rf["s11"][k]))))
    figures["nf_db"] = max(curves["band"]["nf_db"])
    figures["nf_lna_db"] = max(curves["band"]["nf_lna_db"])
    figures["s11_db"] = max(curves["band"]["s11_db"])

    # IIP3 of the LNA at each mixer base and of each input stage, cascaded
    f1 = at(rf["f"], F1)
    iip3, iip2 = [], []
    for path in ("i", "q"):
        t = tone[path]
        a_lna = abs(rf["a_lna"][path][f1])
        lna = min(model.iip3_amplitude(tone["v_pad"], abs(t["v_fund"]), abs(t["v_im3"][f]))
                  for f in t["v_im3"])
        own = []
        for f in t["i_im3"]:
            g_m = rf["g_m"][path][at(rf["f"], f)]
            own.append(model.iip3_amplitude(abs(t["v_fund"]), abs(t["i_fund"]), abs(t["i_im3"][f] - g_m * t["v_im3"][f])))
        iip3.append(float(model.iip3_cascade(lna, min(own), a_lna)))

        # IIP2 from the imbalance of the input stage and the quad
        quad = top[path]
        leak = quad["leak"]
        im2 = model.baseband_im2(t["i_d_im2"], t["i_sum_im2"], quad["p_0"], leak)
        fund = abs(quad["k_sw"]) * abs(t["i_fund"])
        iip2.append(float(model.iip2_amplitude(tone["v_pad"], fund, im2)))

        # supply coupling at the rx tone and across frequency
        for label, key in (("vdd_bb", "psrr"), ("vdd", "psrr_curve")):
            supply = rf[label]
            z_l = rf["z_l_bb"][path] if label == "vdd_bb" else np.interp(supply["f"], rf["z_l_f"], rf["z_l"][path])
            rejection = model.supply_rejection_db(supply["i_d"][path], supply["i_sum"][path], quad["p_0"],
                                                  leak, z_l, supply["h_load"])
            curves.setdefault(key, {})[path] = np.atleast_1d(rejection)
    figures["iip3_dbm"] = float(model.dbm(min(iip3)))
    figures["iip2_dbm"] = float(model.dbm(min(iip2)))
    figures["psrr_db"] = float(min(curves["psrr"]["i"][0], curves["psrr"]["q"][0]))
    curves["supply"] = {"f_hz": [float(f) for f in rf["vdd"]["f"]],
                        "psrr_i_db": [float(x) for x in curves["psrr_curve"]["i"]],
                        "psrr_q_db": [float(x) for x in curves["psrr_curve"]["q"]]}
    del curves["psrr"], curves["psrr_curve"]

    # offsets at the top of the band, as rx reads them
    figures["offset_i_mv"] = top["i"]["offset_mv"]
    figures["offset_q_mv"] = top["q"]["offset_mv"]

    # compression of the cascade, third-order estimate
    v_iip3 = min(iip3)
    levels = np.arange(-50.0, float(model.dbm(v_iip3)) - 9.0, 1.0)
    curves["compression"] = {"pin_dbm": [float(x) for x in levels],
                             "gain_db": [float(model.compression_db(model.amplitude_from_dbm(x), v_iip3)) for x in levels]}

    figures["ksw"] = min(abs(quads[flo][path]["k_sw"]) for flo in flos for path in ("i", "q"))
    figures["lo_quad_mv"] = min(quads[flo][path]["lo_mv"] for flo in flos for path in ("i", "q"))
    return figures, curves, gains


def chain_gains(folder):
    """rx figures of the chain, with the RF tone that its deck applied."""
    vectors = raw(folder, "rx.raw")
    figures = measure.rx_figures(vectors)
    figures["rf_frequency_hz"] = measure.marker(vectors, "mark_frf")
    return figures


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("model: SIGNOFF_DIR is not set\n")
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "")
    nominal = seed == ""
    flos = FLO_NOMINAL if nominal else FLO_SAMPLE

    try:
        runner = Runner(root, folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
        v_t = BOLTZMANN_OVER_Q * (temp + 273.15)
        rf = rf_block(runner.run("rf", "benches/model_rf.sp", {}, RF_OUTPUTS), v_t)
        r_emitter = v_t / rf["i_emitter"]
        stand_in = {"vqe": rf["v_emitter"] + rf["i_emitter"] * r_emitter, "rqe": r_emitter,
                    "emf": 2 * float(model.amplitude_from_dbm(TONE_DBM))}
        tone = tone_block(runner.run("tone", "benches/model_tone.sp", stand_in, ("tone.raw",)))
        quads = {flo: lo_block(runner.run(f"lo_{flo / 1e9:.2f}", "benches/model_lo.sp", {"flo": flo}, ("lo.raw",)), flo)
                 for flo in flos}
        figures, curves, gains = evaluate(rf, tone, quads, flos, v_t)

        if nominal:
            chain = {"flo_hz": [], "f_rf_hz": [], "gain_i_db": [], "gain_q_db": []}
            errors = []
            for flo in flos:
                rx = chain_gains(runner.run(f"rx_{flo / 1e9:.2f}", "benches/rx.sp", {"flo": flo}, ("rx.raw",)))
                chain["flo_hz"].append(flo)
                chain["f_rf_hz"].append(rx["rf_frequency_hz"])
                chain["gain_i_db"].append(rx["gain_i_db"])
                chain["gain_q_db"].append(rx["gain_q_db"])
                for path in ("i", "q"):
                    errors.append(float(model.gain_db(gains[flo][path])) - rx[f"gain_{path}_db"])
            figures["chain_gain_db"] = min(chain["gain_i_db"] + chain["gain_q_db"])
            figures["gain_error_db"] = model.worst_magnitude(errors)
            curves["chain"] = chain

        record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": int(seed) if seed else None,
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": temp,
                  "figures": figures, **curves}
        with open(os.path.join(folder, "model.json"), "w") as handle:
            json.dump(record, handle, indent=1)
        measure.emit(figures)
    except KeyError as error:
        sys.stderr.write(f"model: the environment lacks {error}\n")
        return 1
    except MeasureError as error:
        sys.stderr.write(f"model: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
