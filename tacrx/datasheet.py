# ---------------------------------------------------------------------------
# datasheet.py  datasheet curves from the model bench runs
# ---------------------------------------------------------------------------
"""python3 -m tacrx.datasheet RUN_FOLDER PLOT_FOLDER"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
from PIL import Image

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e8c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}

# limits of the specification's rows s11, iq_gain, iq_phase and psrr
S11_MAX_DB = -9.0
IQ_GAIN_MAX_DB = 0.4
IQ_PHASE_MAX_DEG = 3.7
PSRR_MIN_DB = 40.0

FIGURE_INCHES = (6.4, 4.0)
DPI = 100

# section, abscissa, ordinates
NOMINAL_ARRAYS = {
    "band":        ("f_hz", ("gain_i_db", "gain_q_db", "nf_db", "s11_db")),
    "supply":      ("f_hz", ("psrr_i_db", "psrr_q_db")),
    "compression": ("pin_dbm", ("gain_db",)),
}
SAMPLE_ARRAYS = {
    "iq": ("flo_hz", ("gain_db", "phase_deg")),
}
OPTIONAL_ARRAYS = {
    "chain":  ("flo_hz", ("f_rf_hz", "gain_i_db", "gain_q_db")),
    "supply": ("f_hz", ("psrr_i_db", "psrr_q_db")),
}


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run records
# ---------------------------------------------------------------------------

class Run:
    def __init__(self, path, record):
        self.path = path
        self.corner = record["corner"]
        self.seed = record["seed"]
        self.vdd = record.get("vdd")
        self.temp = record.get("temp")
        self.arrays = {}

    def label(self):
        if self.seed is None:
            return self.corner
        return f"{self.corner} seed {self.seed}"


def read_arrays(path, record, section, abscissa, ordinates):
    """Return {name: array} of one section, all of the abscissa's length."""
    block = record.get(section)
    if not isinstance(block, dict):
        raise DatasheetError(f"{path}: no section {section!r}")
    arrays = {}
    for name in (abscissa,) + ordinates:
        if name not in block:
            raise DatasheetError(f"{path}: {section} lacks the array {name!r}")
        try:
            values = np.asarray(block[name], dtype=float)
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {section}.{name} is not a list of numbers")
        if values.ndim != 1 or values.size == 0:
            raise DatasheetError(f"{path}: {section}.{name} is not a non-empty list")
        if not np.all(np.isfinite(values)):
            raise DatasheetError(f"{path}: {section}.{name} holds NaN or infinity")
        arrays[name] = values
    length = arrays[abscissa].size
    for name in ordinates:
        if arrays[name].size != length:
            raise DatasheetError(
                f"{path}: {section}.{name} has {arrays[name].size} values, "
                f"{section}.{abscissa} has {length}")
    return arrays


def read_run(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})")
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    corner = record.get("corner")
    if not isinstance(corner, str):
        raise DatasheetError(f"{path}: no corner name")
    if "seed" not in record:
        raise DatasheetError(f"{path}: no seed entry (null for a nominal run)")
    seed = record["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise DatasheetError(f"{path}: seed must be null or an integer, not {seed!r}")

    run = Run(path, record)
    required = NOMINAL_ARRAYS if seed is None else SAMPLE_ARRAYS
    for section, (abscissa, ordinates) in required.items():
        run.arrays[section] = read_arrays(path, record, section, abscissa, ordinates)
    for section, (abscissa, ordinates) in OPTIONAL_ARRAYS.items():
        if section in record and section not in run.arrays:
            run.arrays[section] = read_arrays(path, record, section, abscissa, ordinates)
    return run


def find_runs(folder):
    """Return ({corner: nominal run}, [sample runs]) of every model.json below folder."""
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    paths = []
    for root, folders, files in os.walk(folder):
        folders.sort()
        if "model.json" in files:
            paths.append(os.path.join(root, "model.json"))
    if not paths:
        raise DatasheetError(f"{folder}: holds no model.json")

    nominal = {}
    samples = []
    for path in paths:
        run = read_run(path)
        if run.corner not in CORNERS:
            raise DatasheetError(f"{path}: corner {run.corner!r} is none of {', '.join(CORNERS)}")
        if run.seed is not None:
            samples.append(run)
        elif run.corner in nominal:
            raise DatasheetError(f"{path}: a second nominal run of {run.corner} (first {nominal[run.corner].path})")
        else:
            nominal[run.corner] = run

    missing = [corner for corner in CORNERS if corner not in nominal]
    if missing:
        raise DatasheetError(f"{folder}: no nominal run of {', '.join(missing)}")
    if not samples:
        raise DatasheetError(f"{folder}: no mismatch sample")
    samples.sort(key=lambda run: (CORNERS.index(run.corner), run.seed))
    return nominal, samples


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst_psrr_sample(samples):
    """Sample with the least supply rejection over I, Q and frequency, or None."""
    worst = None
    for run in samples:
        if "supply" not in run.arrays:
            continue
        supply = run.arrays["supply"]
        least = min(supply["psrr_i_db"].min(), supply["psrr_q_db"].min())
        if worst is None or least < worst[0]:
            worst = (least, run)
    return None if worst is None else worst[1]


def worst_iq(samples, name):
    """(value, run, LO frequency) of the largest I/Q error magnitude."""
    worst = None
    for run in samples:
        iq = run.arrays["iq"]
        for flo, value in zip(iq["flo_hz"], iq[name]):
            if worst is None or abs(value) > abs(worst[0]):
                worst = (value, run, flo)
    return worst


def gain_change(pin_dbm, gain_db):
    """Input levels in rising order and the gain against that at the lowest."""
    order = np.argsort(pin_dbm)
    return pin_dbm[order], gain_db[order] - gain_db[order][0]


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input level where the gain has fallen by drop_db, or None when it never does."""
    levels, change = gain_change(pin_dbm, gain_db)
    below = np.nonzero(change <= -drop_db)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        return float(levels[0])
    fraction = (-drop_db - change[index - 1]) / (change[index] - change[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def ghz(hertz):
    return f"{hertz / 1e9:.4g} GHz"


def span(values, unit, digits=2):
    return f"{values.min():.{digits}f} to {values.max():.{digits}f} {unit}"


def summary(folder, nominal, samples):
    lines = [f"runs under {folder}: nominal {', '.join(CORNERS)}, {len(samples)} mismatch samples"]

    def line(corner, figure, text):
        lines.append(f"{corner:<8} {figure:<26} {text}")

    for corner in CORNERS:
        run = nominal[corner]
        band = run.arrays["band"]
        supply = run.arrays["supply"]
        compression = run.arrays["compression"]
        frequencies = f"over {ghz(band['f_hz'].min())} to {ghz(band['f_hz'].max())}"
        line(corner, "conditions", f"{run.vdd} V, {run.temp} C, {os.path.relpath(run.path, folder)}")
        line(corner, "gain I, model", f"{span(band['gain_i_db'], 'dB')} {frequencies}")
        line(corner, "gain Q, model", f"{span(band['gain_q_db'], 'dB')} {frequencies}")
        line(corner, "cascaded NF, estimate", f"{span(band['nf_db'], 'dB')} {frequencies}")
        line(corner, "S11, model", f"worst {band['s11_db'].max():.2f} dB {frequencies}")
        line(corner, "PSRR, model",
             f"least {min(supply['psrr_i_db'].min(), supply['psrr_q_db'].min()):.2f} dB "
             f"over {supply['f_hz'].min() / 1e6:g} to {supply['f_hz'].max() / 1e6:g} MHz")
        levels, change = gain_change(compression["pin_dbm"], compression["gain_db"])
        point = compression_point(compression["pin_dbm"], compression["gain_db"])
        reached = "not reached" if point is None else f"{point:.1f} dBm"
        line(corner, "compression, model",
             f"{change[-1]:+.3f} dB at {levels[-1]:.1f} dBm, 1 dB point {reached}")
        if "chain" in run.arrays:
            chain = run.arrays["chain"]
            worst = np.minimum(chain["gain_i_db"], chain["gain_q_db"])
            points = ", ".join(f"{gain:.2f} dB at LO {ghz(flo)}" for flo, gain in zip(chain["flo_hz"], worst))
            line(corner, "gain, rx chain", f"worse of I and Q {points}")

    for name, unit in (("gain_db", "dB"), ("phase_deg", "deg")):
        value, run, flo = worst_iq(samples, name)
        line("samples", f"I/Q {name.split('_')[0]} error, model",
             f"worst {value:+.3f} {unit} ({run.label()}, LO {ghz(flo)})")
    worst = worst_psrr_sample(samples)
    if worst is not None:
        supply = worst.arrays["supply"]
        least = min(supply["psrr_i_db"].min(), supply["psrr_q_db"].min())
        line("samples", "PSRR, model", f"least {least:.2f} dB ({worst.label()})")
    return lines


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_INCHES, dpi=DPI)
    return figure, axes


def finish(figure, path):
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)

    # Quantised to 64 colours, because full RGB output came close to 60 kB
    # with three points a curve.
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    return path


def corner_handles():
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]


def plot_gain_nf(nominal, path):
    figure, (gain_axes, noise_axes) = new_figure(2)
    handles = corner_handles() + [
        Line2D([], [], color="0.4", label="I, model"),
        Line2D([], [], color="0.4", linestyle="--", label="Q, model"),
    ]
    for corner in CORNERS:
        run = nominal[corner]
        band = run.arrays["band"]
        colour = COLOURS[corner]
        frequency = band["f_hz"] / 1e9
        gain_axes.plot(frequency, band["gain_i_db"], color=colour)
        gain_axes.plot(frequency, band["gain_q_db"], color=colour, linestyle="--")
        noise_axes.plot(frequency, band["nf_db"], color=colour, label=corner)

        # rx chain points sit at their RF tone, 20 MHz inside the band
        if "chain" in run.arrays:
            chain = run.arrays["chain"]
            gain_axes.plot(chain["f_rf_hz"] / 1e9, chain["gain_i_db"], color=colour, marker="o",
                           linestyle="none", markersize=4)
            gain_axes.plot(chain["f_rf_hz"] / 1e9, chain["gain_q_db"], color=colour, marker="x",
                           linestyle="none", markersize=5)
    if any("chain" in run.arrays for run in nominal.values()):
        handles += [
            Line2D([], [], color="0.4", marker="o", linestyle="none", markersize=4, label="I, rx chain"),
            Line2D([], [], color="0.4", marker="x", linestyle="none", markersize=5, label="Q, rx chain"),
        ]

    gain_axes.set_title("Conversion gain, model and rx chain", fontsize=10)
    gain_axes.set_xlabel("RF frequency (GHz)")
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower left", bbox_to_anchor=(0.0, 0.1))
    noise_axes.set_title("Cascaded NF, model estimate", fontsize=10)
    noise_axes.set_xlabel("RF frequency (GHz)")
    noise_axes.set_ylabel("Noise figure (dB)")
    noise_axes.legend(fontsize=7)
    for axes in (gain_axes, noise_axes):
        axes.grid(True, color="0.85")
    return finish(figure, path)


def plot_s11(nominal, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        band = nominal[corner].arrays["band"]
        axes.plot(band["f_hz"] / 1e9, band["s11_db"], color=COLOURS[corner], label=corner)
    axes.axhline(S11_MAX_DB, color="0.3", linestyle="--", label=f"limit {S11_MAX_DB:g} dB")
    highest = max([S11_MAX_DB] + [nominal[corner].arrays["band"]["s11_db"].max() for corner in CORNERS])
    axes.set_ylim(top=highest + 3.0)
    axes.set_title("Input reflection S11, model", fontsize=10)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return finish(figure, path)


def plot_iq(samples, path):
    figure, axes = new_figure()
    markers = ("o", "s", "^", "v", "D")
    groups = {}
    for run in samples:
        iq = run.arrays["iq"]
        for flo, gain, phase in zip(iq["flo_hz"], iq["gain_db"], iq["phase_deg"]):
            groups.setdefault((run.corner, flo), []).append((gain, phase))
    keys = sorted(groups, key=lambda key: (CORNERS.index(key[0]), key[1]))
    for index, (corner, flo) in enumerate(keys):
        points = groups[(corner, flo)]
        gains, phases = zip(*points)
        axes.plot(gains, phases, linestyle="none", marker=markers[index % len(markers)],
                  markersize=5, color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}, LO {ghz(flo)}, {len(points)} samples")
    box_gain = [-IQ_GAIN_MAX_DB, IQ_GAIN_MAX_DB, IQ_GAIN_MAX_DB, -IQ_GAIN_MAX_DB, -IQ_GAIN_MAX_DB]
    box_phase = [-IQ_PHASE_MAX_DEG, -IQ_PHASE_MAX_DEG, IQ_PHASE_MAX_DEG, IQ_PHASE_MAX_DEG, -IQ_PHASE_MAX_DEG]
    axes.plot(box_gain, box_phase, color="0.3", linestyle="--",
              label=f"limits {IQ_GAIN_MAX_DB:g} dB, {IQ_PHASE_MAX_DEG:g} deg")

    # axes open past the limits so that a failing sample stays in view
    gain_reach = max([1.25 * IQ_GAIN_MAX_DB] + [1.1 * abs(gain) for points in groups.values() for gain, _ in points])
    phase_reach = max([1.25 * IQ_PHASE_MAX_DEG] + [1.1 * abs(phase) for points in groups.values() for _, phase in points])
    axes.set_xlim(-gain_reach, gain_reach)
    axes.set_ylim(-phase_reach, phase_reach)
    axes.set_title("I/Q gain and phase error under mismatch, model", fontsize=10)
    axes.set_xlabel("I/Q gain error (dB)")
    axes.set_ylabel("I/Q phase error (deg)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7, loc="upper left")
    return finish(figure, path)


def plot_psrr(nominal, samples, path):
    figure, axes = new_figure()
    handles = corner_handles() + [
        Line2D([], [], color="0.4", label="I"),
        Line2D([], [], color="0.4", linestyle="--", label="Q"),
    ]
    for corner in CORNERS:
        supply = nominal[corner].arrays["supply"]
        colour = COLOURS[corner]
        axes.semilogx(supply["f_hz"], supply["psrr_i_db"], color=colour)
        axes.semilogx(supply["f_hz"], supply["psrr_q_db"], color=colour, linestyle="--")
    worst = worst_psrr_sample(samples)
    if worst is not None:
        supply = worst.arrays["supply"]
        least = np.minimum(supply["psrr_i_db"], supply["psrr_q_db"])
        handles += axes.semilogx(supply["f_hz"], least, color="black", linestyle=":",
                                 label=f"worst sample, {worst.label()},\nworse of I and Q")
    handles.append(axes.axhline(PSRR_MIN_DB, color="0.3", linestyle=(0, (6, 3)), label=f"limit {PSRR_MIN_DB:g} dB"))
    axes.set_title("Supply rejection, model", fontsize=10)
    axes.set_xlabel("Ripple frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return finish(figure, path)


def plot_compression(nominal, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        compression = nominal[corner].arrays["compression"]
        levels, change = gain_change(compression["pin_dbm"], compression["gain_db"])
        axes.plot(levels, change, color=COLOURS[corner], marker=".", label=corner)
    axes.axhline(-1.0, color="0.5", linestyle=":", label="1 dB compression")
    axes.set_title("Gain compression, model", fontsize=10)
    axes.set_xlabel("RF input level (dBm)")
    axes.set_ylabel("Gain change (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8)
    return finish(figure, path)


def draw(nominal, samples, folder):
    os.makedirs(folder, exist_ok=True)
    return [
        plot_gain_nf(nominal, os.path.join(folder, "datasheet_gain_nf.png")),
        plot_s11(nominal, os.path.join(folder, "datasheet_s11.png")),
        plot_iq(samples, os.path.join(folder, "datasheet_iq.png")),
        plot_psrr(nominal, samples, os.path.join(folder, "datasheet_psrr.png")),
        plot_compression(nominal, os.path.join(folder, "datasheet_compression.png")),
    ]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m tacrx.datasheet RUN_FOLDER PLOT_FOLDER\n")
        return 2
    run_folder, plot_folder = argv
    try:
        nominal, samples = find_runs(run_folder)
        lines = summary(run_folder, nominal, samples)
        paths = draw(nominal, samples, plot_folder)
    except DatasheetError as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    for path in paths:
        lines.append(f"wrote {path} ({os.path.getsize(path)} bytes)")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
