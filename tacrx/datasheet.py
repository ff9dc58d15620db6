# ---------------------------------------------------------------------------
# datasheet.py  datasheet tables and curves from one sign-off run
# ---------------------------------------------------------------------------
"""python3 -m tacrx.datasheet RUN_FOLDER PLOT_FOLDER TABLES_RST [--config CONFIG]"""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
from PIL import Image

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e8c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
CONFIG  = "signoff/tacrx.toml"

# bands and their LO ranges
BANDS = {
    "high": {"title": "Specified band, 5.725 to 5.825 GHz", "rf": (5.725e9, 5.825e9), "lo": (11.45e9, 11.65e9)},
    "low":  {"title": "Band option, 5.15 to 5.35 GHz", "rf": (5.15e9, 5.35e9), "lo": (10.30e9, 10.70e9)},
    "span": {"title": "Whole span, 5.15 to 5.85 GHz", "rf": (5.15e9, 5.85e9), "lo": (10.30e9, 11.70e9)},
}
LOW_CENTRE_HZ = 10.5e9

# the power-down and the enable input get a table of their own
GROUP_TITLES = {**{band: BANDS[band]["title"] for band in BANDS}, "power": "Power-down and enable input"}
POWER_BENCHES = ("off", "wake", "ctrl")
POWER_RX_ROWS = ("bias_switch_drop", "shunt_current", "switching_vce_min")

# a run is named by a word and the short commit it ran on, never by its folder
RUN_NAME = re.compile(r"[A-Za-z][\w.]*(-[\w.]+)*-[0-9a-f]{7}")
TONE_TOLERANCE_HZ = 1.0

# limits of the specification's rows s11, iq_gain, iq_phase and psrr
S11_MAX_DB = -9.0
IQ_GAIN_MAX_DB = 0.4
IQ_PHASE_MAX_DEG = 3.7
PSRR_MIN_DB = 40.0

FIGURE_INCHES = (6.4, 4.0)
DPI = 100

# section, abscissa, ordinates
NOMINAL_ARRAYS = {
    "span":        ("f_hz", ("flo_hz", "marker", "gain_i_db", "gain_q_db", "iq_gain_db", "iq_phase_deg",
                             "nf_db", "nf_lna_db", "s11_db", "iip3_dbm", "iip3_marker")),
    "supply":      ("f_hz", ("psrr_i_db", "psrr_q_db", "psrr_low_i_db", "psrr_low_q_db")),
    "compression": ("pin_dbm", ("gain_db",)),
    "iq":          ("flo_hz", ("f_rf_hz", "gain_db", "phase_deg")),
    "chain":       ("flo_hz", ("f_rf_hz", "model_f_rf_hz", "gain_i_db", "gain_q_db",
                               "model_gain_i_db", "model_gain_q_db")),
}
SAMPLE_ARRAYS = {
    "iq":     ("flo_hz", ("f_rf_hz", "gain_db", "phase_deg")),
    "supply": ("f_hz", ("psrr_i_db", "psrr_q_db", "psrr_low_i_db", "psrr_low_q_db")),
}

# model figures of the tables: name, label, unit, worst (min or max), in samples too
MODEL_FIGURES = (
    ("gain{}_db",       "Conversion gain, model, worse of I and Q",        "dB",  min, True),
    ("chain_gain{}_db", "Conversion gain, rx chain at the model's tone",   "dB",  min, False),
    ("gain_error{}_db", "Model against the rx chain, magnitude",           "dB",  max, False),
    ("nf{}_db",         "Cascaded noise figure, estimate, worst in band",  "dB",  max, True),
    ("nf_lna{}_db",     "LNA noise figure, worst in band",                 "dB",  max, True),
    ("s11{}_db",        "Input reflection S11, worst in band",             "dB",  max, True),
    ("iip3{}_dbm",      "IIP3, available source power",                    "dBm", min, False),
    ("iip2{}_dbm",      "IIP2, available source power",                    "dBm", min, False),
    ("iq_gain{}_db",    "I/Q gain imbalance, magnitude",                   "dB",  max, True),
    ("iq_phase{}_deg",  "I/Q phase error, magnitude",                      "deg", max, True),
    ("psrr{}_db",       "Supply rejection at 20 MHz, worse of I and Q",    "dB",  min, True),
)
SUFFIX = {"high": "", "low": "_low"}

# IIP2 comes from the high band's two-tone run, which samples make too
SAMPLE_ONLY_HIGH = {"iip2_dbm"}


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Model records
# ---------------------------------------------------------------------------

class Run:
    def __init__(self, path, record):
        self.path = path
        self.corner = record["corner"]
        self.seed = record["seed"]
        self.vdd = record.get("vdd")
        self.temp = record.get("temp")
        self.commit = record.get("commit")
        self.figures = record.get("figures", {})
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


def required_figures(seed):
    names = []
    for band, suffix in SUFFIX.items():
        for pattern, _, _, _, in_samples in MODEL_FIGURES:
            name = pattern.format(suffix)
            if seed is None or in_samples or (band == "high" and name in SAMPLE_ONLY_HIGH):
                names.append(name)
    return names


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

    # a run with no commit cannot feed the datasheet
    commit = record.get("commit")
    if not isinstance(commit, dict) or not isinstance(commit.get("hash"), str) \
            or not re.fullmatch(r"[0-9a-f]{40}", commit["hash"]):
        raise DatasheetError(f"{path}: no commit recorded, so the run cannot feed the datasheet")
    if commit.get("clean") is not True:
        raise DatasheetError(f"{path}: the tree of commit {commit['hash'][:7]} held uncommitted changes")

    figures = record.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    for name in required_figures(seed):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is missing or not a number")

    run = Run(path, record)
    required = NOMINAL_ARRAYS if seed is None else SAMPLE_ARRAYS
    for section, (abscissa, ordinates) in required.items():
        run.arrays[section] = read_arrays(path, record, section, abscissa, ordinates)

    if seed is None:
        chain = run.arrays["chain"]
        for flo, chain_tone, model_tone in zip(chain["flo_hz"], chain["f_rf_hz"], chain["model_f_rf_hz"]):
            if abs(chain_tone - model_tone) > TONE_TOLERANCE_HZ:
                raise DatasheetError(f"{path}: the rx chain at LO {ghz(flo)} ran its tone at {ghz(chain_tone)}, "
                                     f"the model's is at {ghz(model_tone)}")
    return run


def find_runs(folder):
    """Return ({corner: nominal run}, [sample runs], commit) of the model runs of one sign-off run."""
    model_folder = os.path.join(folder, "spec", "model")
    if not os.path.isdir(model_folder):
        raise DatasheetError(f"{folder}: no model runs (spec/model)")
    paths = []
    for name in sorted(os.listdir(model_folder)):
        path = os.path.join(model_folder, name, "model.json")
        if os.path.isdir(os.path.join(model_folder, name)):
            if not os.path.exists(path):
                raise DatasheetError(f"{os.path.join(model_folder, name)}: holds no model.json")
            paths.append(path)
    if not paths:
        raise DatasheetError(f"{model_folder}: holds no model.json")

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
    commits = {run.commit["hash"] for run in list(nominal.values()) + samples}
    if len(commits) != 1:
        raise DatasheetError(f"{folder}: the model runs come from commits {', '.join(sorted(c[:7] for c in commits))}")
    samples.sort(key=lambda run: (CORNERS.index(run.corner), run.seed))
    return nominal, samples, commits.pop()


# ---------------------------------------------------------------------------
# Sign-off report, values and rows
# ---------------------------------------------------------------------------

def read_report(folder):
    """Verdict, row items and row figures of report.json."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise DatasheetError(f"{path}: a spec item without its name or status")
        items[item["name"]] = item
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    return {"path": path, "name": report.get("name"), "verdict": report["verdict"], "items": items, "figures": figures}


def read_values(folder):
    """{row: [(where, value, unit, netlist)]} of spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})")
    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
            entry = (row["where"].strip(), value, row["unit"], row["netlist"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number} is not row, where, value, unit, netlist")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} holds {row['value']}")
        values.setdefault(row["row"], []).append(entry)
    if not values:
        raise DatasheetError(f"{path}: holds no value")
    return values


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []

    def load(path, seen):
        if path in seen:
            raise DatasheetError(f"{path}: included twice")
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: unreadable ({error})")
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(name if os.path.isabs(name) else os.path.join(root, name), seen)
        rows.extend(data.get("spec", []))

    # include paths are relative to the project's root, where the command runs
    root = os.getcwd()
    load(os.path.abspath(config), set())
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise DatasheetError(f"{config}: a [[spec]] row without its name or figure")
    return rows


def close(first, second):
    """Equal to the digits that a figure is printed with (six significant)."""
    return abs(first - second) <= 1e-5 * max(abs(first), abs(second)) + 1e-12


def place(where):
    """(corner, seed) of a values.csv location: "tt", "tt sample 3"."""
    words = where.split()
    if len(words) == 1:
        return words[0], None
    if len(words) == 3 and words[1] == "sample" and words[2].isdigit():
        return words[0], int(words[2])
    raise DatasheetError(f"spec/values.csv: cannot place {where!r} on a model run")


def check_model_rows(rows, values, nominal, samples):
    """Every value of a model row in values.csv is its model.json figure at that corner or sample."""
    runs = {(corner, None): run for corner, run in nominal.items()}
    runs.update({(run.corner, run.seed): run for run in samples})
    for row in rows:
        if not row["figure"].startswith("model."):
            continue
        name = row["figure"].split(".", 1)[1]
        for where, value, _, _ in values.get(row["name"], []):
            run = runs.get(place(where))
            if run is None:
                raise DatasheetError(f"spec/values.csv: row {row['name']} at {where} has no model run")
            figure = run.figures.get(name)
            if isinstance(figure, bool) or not isinstance(figure, (int, float)):
                raise DatasheetError(f"{run.path}: no figure {name} for row {row['name']}")
            if not close(value, figure):
                raise DatasheetError(f"spec/values.csv: row {row['name']} at {where} reads {value:g}, "
                                     f"its model run {run.path} {name} = {figure:g}")


def judged_figure(row, readings):
    """The figure that a row is judged on, from its values.csv readings.

    A row under mismatch with a statistic has one reading, the statistic of
    its samples ("tt, sigma of 10 samples"); one without has a reading a sample.
    """
    statistic = row.get("statistic", "worst")
    if not row.get("samples"):
        numbers = [value for where, value, _, _ in readings if "sample" not in where]
    elif statistic == "worst":
        numbers = [value for where, value, _, _ in readings if where.split()[-2:-1] == ["sample"]]
    else:
        numbers = [value for where, value, _, _ in readings if f", {statistic} of " in where]
    if not numbers:
        raise DatasheetError(f"spec/values.csv: row {row['name']} has no value to judge")
    return worst(row, numbers)


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def check_report(rows, report, values):
    """The report's figure and verdict of every row agree with values.csv."""
    for row in rows:
        name = row["name"]
        item = report["items"].get(name)
        if item is None or name not in values:
            continue
        # with no limit there is no worst, and the report keeps any one value
        if "min" not in row and "max" not in row:
            continue
        figure = report["figures"].get(f"spec.{name}")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise DatasheetError(f"{report['path']}: no figure spec.{name}")
        expected = judged_figure(row, values[name])
        if not close(figure, expected):
            raise DatasheetError(f"{report['path']}: spec.{name} = {figure:g}, "
                                 f"while spec/values.csv gives {expected:g}")
        if item["status"] not in ("pass", "fail"):
            raise DatasheetError(f"{report['path']}: row {name} has status {item['status']!r}")
        if (item["status"] == "pass") != within(row, expected):
            raise DatasheetError(f"{report['path']}: row {name} is marked {item['status']} "
                                 f"at {expected:g} against {limit_text(row)}")


def band_of_row(row):
    """high, low or span, from the row's LO conditions, its name or its model figure."""
    at = row.get("at", {})
    flos = at.get("flo", [])
    flos = [float(flo) for flo in (flos if isinstance(flos, list) else [flos])]
    if row["name"].endswith("_lowband") or row["figure"].startswith("model.") and "_low_" in row["figure"]:
        return "low"
    if "span" in row["name"]:
        return "span"
    if float(at.get("flo_mid", 0.0)) == LOW_CENTRE_HZ:
        return "low"
    if not flos:
        return "high"
    inside = [band for band in ("high", "low")
              if all(BANDS[band]["lo"][0] - 1 <= flo <= BANDS[band]["lo"][1] + 1 for flo in flos)]
    return inside[0] if inside else "span"


def group_of_row(row):
    """The row's band, or power for the power-down and enable rows."""
    if row["figure"].split(".")[0] in POWER_BENCHES or row["name"] in POWER_RX_ROWS:
        return "power"
    return band_of_row(row)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if row.get("stretch") else text


def worst(row, values):
    """Worst value on the side of the row's limit; the largest when it has none."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "min" in row:
        return min(values)
    return max(values)


def number(value, digits=4):
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.{digits - 1}e}"


def row_entry(row, report, values):
    """Cells of one electrical-characteristics line."""
    name = row["name"]
    # a stretch row or one with no limit is printed, not judged, and may have no item
    judged = name in report["items"] or not (row.get("stretch") or not ("min" in row or "max" in row))
    if name not in report["items"] and judged:
        raise DatasheetError(f"{report['path']}: row {name} is not in the report")
    if name not in values:
        raise DatasheetError(f"spec/values.csv: row {name} has no value")
    readings = values[name]
    unit = row.get("unit", readings[0][2]) or ""
    source = "model" if row["figure"].startswith("model.") else readings[0][3]
    corners = []
    if row.get("samples"):
        samples = [value for where, value, _, _ in readings if "sample" in where]
        if not samples:
            raise DatasheetError(f"spec/values.csv: row {name} has no sample value")
        statistic = row.get("statistic", "worst")
        figure = report["figures"].get(f"spec.{name}")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise DatasheetError(f"{report['path']}: no figure spec.{name}")
        corners = ["", "", ""]
        count = row["samples"] if statistic != "worst" else len(samples)
        sampled = f"{number(figure)} ({statistic} of {count})"
    else:
        for corner in CORNERS:
            at_corner = [value for where, value, _, _ in readings if where.split()[0] == corner and "sample" not in where]
            # a window row, such as the divide ratio, needs the digits inside its limits
            digits = 6 if "min" in row and "max" in row else 4
            corners.append(number(worst(row, at_corner), digits) if at_corner else "")
        if not any(corners):
            raise DatasheetError(f"spec/values.csv: row {name} has no nominal value")
        sampled = ""
    return [row.get("about", name), limit_text(row)] + corners + [sampled, unit, source,
                                                                 report["items"][name]["status"] if judged else "printed"]


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return text + [""]


def model_lines(nominal, samples, band):
    lines = []
    suffix = SUFFIX[band]
    for pattern, label, unit, pick, in_samples in MODEL_FIGURES:
        name = pattern.format(suffix)
        cells = [label] + [number(nominal[corner].figures[name]) for corner in CORNERS]
        sampled = [run.figures[name] for run in samples if name in run.figures]
        if sampled:
            value = pick(sampled)
            cells.append(f"{number(value)} (worst of {len(sampled)})")
        else:
            cells.append("")
        lines.append(cells + [unit])
    return lines


def tables(run_name, config, report, values, rows, nominal, samples, commit):
    """Text of the generated .rst."""
    text = [
        ".. ---------------------------------------------------------------------------",
        ".. datasheet_tables.rst  generated tables of the datasheet",
        ".. ---------------------------------------------------------------------------",
        "",
        f"These tables are generated by ``make datasheet`` (``tacrx/datasheet.py``) from the report of",
        f"run {run_name} (``signoff run {config}``, verdict {report['verdict']}) and the model",
        f"runs of that run, on commit {commit[:7]} ({commit}). They are not edited by hand.",
        "",
    ]
    header = ["Parameter", "Limit", "tt", "ss_cold", "ff_hot", "Samples", "Unit", "Source", "Status"]
    widths = [30, 12, 8, 8, 8, 12, 6, 9, 7]
    grouped = {group: [] for group in GROUP_TITLES}
    for row in rows:
        grouped[group_of_row(row)].append(row_entry(row, report, values))
    number_of = 0
    for group, lines in grouped.items():
        if not lines:
            continue
        number_of += 1
        title = f"4.{number_of} {GROUP_TITLES[group]}"
        text += [title, "-" * len(title), "",
                 "The rows of the specification and of this configuration are listed below, with the",
                 "worst value at each corner on the side of the limit and the judged figure of the",
                 "mismatch samples.", ""]
        text += list_table(header, lines, widths)

    for band in ("high", "low"):
        number_of += 1
        title = f"4.{number_of} Model, {BANDS[band]['title'][0].lower()}{BANDS[band]['title'][1:]}"
        text += [title, "-" * len(title), "",
                 "The model's own figures at each corner and the worst of its mismatch samples are",
                 "listed below. The noise figure is an estimate.", ""]
        text += list_table(["Figure", "tt", "ss_cold", "ff_hot", "Samples", "Unit"],
                           model_lines(nominal, samples, band), [36, 9, 9, 9, 16, 6])
    return "\n".join(text)


README_BEGIN = "<!-- results: begin, written by make datasheet -->"
README_END   = "<!-- results: end -->"


def results_markdown(run_name, config, report, values, rows, commit):
    """Markdown tables of every row by band, for the README."""
    text = [README_BEGIN,
            f"Written by `make datasheet` from run {run_name} (`signoff run {config}`, "
            f"verdict {report['verdict']}) on commit {commit[:7]}.", ""]
    grouped = {group: [] for group in GROUP_TITLES}
    for row in rows:
        grouped[group_of_row(row)].append((row["name"], row_entry(row, report, values)))
    for group, lines in grouped.items():
        if not lines:
            continue
        text += [f"{GROUP_TITLES[group]}:", "",
                 "| Row | Limit | tt | ss_cold | ff_hot | Samples | Unit | Source | Status |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for name, cells in lines:
            text.append("| " + " | ".join([name] + cells[1:]) + " |")
        text.append("")
    return "\n".join(text + [README_END])


def replace_results(path, block):
    """The README with its results block replaced; its markers must stand once each, in order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: unreadable ({error})")
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path}: needs one line {README_BEGIN!r} and one {README_END!r}")
    start, stop = text.index(README_BEGIN), text.index(README_END) + len(README_END)
    if stop < start:
        raise DatasheetError(f"{path}: the results markers are out of order")
    return text[:start] + block + text[stop:]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst_psrr_sample(samples, band="high"):
    """Sample with the least supply rejection over I, Q and frequency, or None."""
    suffix = SUFFIX[band]
    worst_run = None
    for run in samples:
        if "supply" not in run.arrays:
            continue
        supply = run.arrays["supply"]
        least = min(supply[f"psrr{suffix}_i_db"].min(), supply[f"psrr{suffix}_q_db"].min())
        if worst_run is None or least < worst_run[0]:
            worst_run = (least, run)
    return None if worst_run is None else worst_run[1]


def worst_iq(samples, name):
    """(value, run, LO frequency) of the largest I/Q error magnitude."""
    found = None
    for run in samples:
        iq = run.arrays["iq"]
        for flo, value in zip(iq["flo_hz"], iq[name]):
            if found is None or abs(value) > abs(found[0]):
                found = (value, run, flo)
    return found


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


def summary(folder, nominal, samples, commit):
    lines = [f"runs under {folder} on commit {commit[:7]}: nominal {', '.join(CORNERS)}, "
             f"{len(samples)} mismatch samples"]

    def line(corner, figure, text):
        lines.append(f"{corner:<8} {figure:<26} {text}")

    for corner in CORNERS:
        run = nominal[corner]
        span = run.arrays["span"]
        compression = run.arrays["compression"]
        exact = int(np.sum(span["marker"] == 0))
        line(corner, "conditions", f"{run.vdd} V, {run.temp} C, {os.path.relpath(run.path, folder)}")
        line(corner, "span, model",
             f"gain {min(span['gain_i_db'].min(), span['gain_q_db'].min()):.2f} dB least, "
             f"NF {span['nf_db'].max():.2f} dB worst, S11 {span['s11_db'].max():.2f} dB worst, "
             f"{exact} of {span['f_hz'].size} points at their own LO run")
        levels, change = gain_change(compression["pin_dbm"], compression["gain_db"])
        point = compression_point(compression["pin_dbm"], compression["gain_db"])
        reached = "not reached" if point is None else f"{point:.1f} dBm"
        line(corner, "compression, model", f"{change[-1]:+.3f} dB at {levels[-1]:.1f} dBm, 1 dB point {reached}")
        chain = run.arrays["chain"]
        points = ", ".join(f"{min(i, q):.2f} dB at LO {ghz(flo)}"
                           for flo, i, q in zip(chain["flo_hz"], chain["gain_i_db"], chain["gain_q_db"]))
        line(corner, "gain, rx chain", f"worse of I and Q {points}")

    for name, unit in (("gain_db", "dB"), ("phase_deg", "deg")):
        value, run, flo = worst_iq(samples, name)
        line("samples", f"I/Q {name.split('_')[0]} error, model",
             f"worst {value:+.3f} {unit} ({run.label()}, LO {ghz(flo)})")
    for band in ("high", "low"):
        worst_run = worst_psrr_sample(samples, band)
        supply = worst_run.arrays["supply"]
        suffix = SUFFIX[band]
        least = min(supply[f"psrr{suffix}_i_db"].min(), supply[f"psrr{suffix}_q_db"].min())
        line("samples", f"PSRR {band} band, model", f"least {least:.2f} dB ({worst_run.label()})")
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


def shade_bands(axes):
    for band in ("low", "high"):
        low, high = BANDS[band]["rf"]
        axes.axvspan(low / 1e9, high / 1e9, color="0.93", zorder=0)


def span_curve(axes, span, name, colour, linestyle="-", flag="marker"):
    """Curve across the span, with markers at the points of their own run."""
    frequency = span["f_hz"] / 1e9
    axes.plot(frequency, span[name], color=colour, linestyle=linestyle, linewidth=1.0)
    exact = span[flag] == 0
    axes.plot(frequency[exact], span[name][exact], color=colour, marker="s", markersize=3, linestyle="none")


def plot_gain_nf(nominal, path):
    figure, (gain_axes, noise_axes) = new_figure(2)
    handles = [
        Line2D([], [], color="0.4", label="I, model"),
        Line2D([], [], color="0.4", linestyle="--", label="Q, model"),
        Line2D([], [], color="0.4", marker="s", markersize=3, linestyle="none", label="own LO run"),
        Line2D([], [], color="0.4", marker="o", linestyle="none", markersize=4, label="rx chain, I"),
        Line2D([], [], color="0.4", marker="x", linestyle="none", markersize=5, label="rx chain, Q"),
    ]
    for corner in CORNERS:
        run = nominal[corner]
        span = run.arrays["span"]
        colour = COLOURS[corner]
        span_curve(gain_axes, span, "gain_i_db", colour)
        span_curve(gain_axes, span, "gain_q_db", colour, "--")
        span_curve(noise_axes, span, "nf_db", colour)
        chain = run.arrays["chain"]
        gain_axes.plot(chain["f_rf_hz"] / 1e9, chain["gain_i_db"], color=colour, marker="o",
                       linestyle="none", markersize=4)
        gain_axes.plot(chain["f_rf_hz"] / 1e9, chain["gain_q_db"], color=colour, marker="x",
                       linestyle="none", markersize=5)
    for axes in (gain_axes, noise_axes):
        shade_bands(axes)
        axes.set_xlabel("RF frequency (GHz)")
        axes.grid(True, color="0.85")
    gain_axes.set_title("Conversion gain, model and rx chain", fontsize=9)
    gain_axes.set_ylabel("Gain (dB)")

    # room under the curves for the legend
    low, high = gain_axes.get_ylim()
    gain_axes.set_ylim(low - 0.5 * (high - low), high)
    gain_axes.legend(handles=handles, fontsize=6, ncol=2, loc="lower center")
    noise_axes.set_title("Cascaded NF, model estimate", fontsize=9)
    noise_axes.set_ylabel("Noise figure (dB)")
    noise_axes.legend(handles=corner_handles(), fontsize=7)
    return finish(figure, path)


def plot_s11(nominal, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        span = nominal[corner].arrays["span"]
        axes.plot(span["f_hz"] / 1e9, span["s11_db"], color=COLOURS[corner], label=corner)
    axes.axhline(S11_MAX_DB, color="0.3", linestyle="--", label=f"limit {S11_MAX_DB:g} dB")
    highest = max([S11_MAX_DB] + [nominal[corner].arrays["span"]["s11_db"].max() for corner in CORNERS])
    axes.set_ylim(top=highest + 3.0)
    shade_bands(axes)
    axes.set_title("Input reflection S11, rf block run", fontsize=10)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return finish(figure, path)


def plot_iip3(nominal, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        span_curve(axes, nominal[corner].arrays["span"], "iip3_dbm", COLOURS[corner], flag="iip3_marker")
    shade_bands(axes)
    handles = corner_handles() + [Line2D([], [], color="0.4", marker="s", markersize=3, linestyle="none",
                                         label="own two-tone run")]
    axes.set_title("Input IIP3, model, available source power", fontsize=10)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.grid(True, color="0.85")
    axes.legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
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
        Line2D([], [], color="0.4", label="LO 11.65 GHz"),
        Line2D([], [], color="0.4", linestyle="--", label="LO 10.70 GHz"),
    ]
    for corner in CORNERS:
        supply = nominal[corner].arrays["supply"]
        colour = COLOURS[corner]
        axes.semilogx(supply["f_hz"], np.minimum(supply["psrr_i_db"], supply["psrr_q_db"]), color=colour)
        axes.semilogx(supply["f_hz"], np.minimum(supply["psrr_low_i_db"], supply["psrr_low_q_db"]),
                      color=colour, linestyle="--")
    for band, style in (("high", ":"), ("low", "-.")):
        worst_run = worst_psrr_sample(samples, band)
        supply = worst_run.arrays["supply"]
        suffix = SUFFIX[band]
        least = np.minimum(supply[f"psrr{suffix}_i_db"], supply[f"psrr{suffix}_q_db"])
        handles += axes.semilogx(supply["f_hz"], least, color="black", linestyle=style,
                                 label=f"worst sample, {band} band,\n{worst_run.label()}")
    handles.append(axes.axhline(PSRR_MIN_DB, color="0.3", linestyle=(0, (6, 3)), label=f"limit {PSRR_MIN_DB:g} dB"))
    axes.set_title("Supply rejection, model, worse of I and Q", fontsize=10)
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
    axes.set_title("Gain compression, model, specified band", fontsize=10)
    axes.set_xlabel("Available source power (dBm)")
    axes.set_ylabel("Gain change (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8)
    return finish(figure, path)


def draw(nominal, samples, folder):
    os.makedirs(folder, exist_ok=True)
    return [
        plot_gain_nf(nominal, os.path.join(folder, "datasheet_gain_nf.png")),
        plot_s11(nominal, os.path.join(folder, "datasheet_s11.png")),
        plot_iip3(nominal, os.path.join(folder, "datasheet_iip3.png")),
        plot_iq(samples, os.path.join(folder, "datasheet_iq.png")),
        plot_psrr(nominal, samples, os.path.join(folder, "datasheet_psrr.png")),
        plot_compression(nominal, os.path.join(folder, "datasheet_compression.png")),
    ]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacrx.datasheet")
    parser.add_argument("run_folder")
    parser.add_argument("plot_folder")
    parser.add_argument("tables")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--readme", help="file whose results block is rewritten")
    parser.add_argument("--name", required=True, help="name of the run, such as CI-1ca7f8a")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as error:
        return 2 if error.code else 0
    try:
        report = read_report(arguments.run_folder)
        values = read_values(arguments.run_folder)
        rows = read_rows(arguments.config)
        nominal, samples, commit = find_runs(arguments.run_folder)
        if not RUN_NAME.fullmatch(arguments.name):
            raise DatasheetError(f"run name {arguments.name!r} is not a name such as CI-1ca7f8a")
        if not arguments.name.endswith(commit[:7]):
            raise DatasheetError(f"run name {arguments.name} does not end in the commit of its model runs, {commit[:7]}")
        check_model_rows(rows, values, nominal, samples)
        check_report(rows, report, values)
        text = tables(arguments.name, arguments.config, report, values, rows, nominal, samples, commit)
        readme = None
        if arguments.readme:
            block = results_markdown(arguments.name, arguments.config, report, values, rows, commit)
            readme = replace_results(arguments.readme, block)
        lines = summary(arguments.run_folder, nominal, samples, commit)
        paths = draw(nominal, samples, arguments.plot_folder)
    except DatasheetError as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    with open(arguments.tables, "w") as handle:
        handle.write(text)
    lines.append(f"wrote {arguments.tables}")
    if readme is not None:
        with open(arguments.readme, "w") as handle:
            handle.write(readme)
        lines.append(f"wrote the results block of {arguments.readme}")
    for path in paths:
        lines.append(f"wrote {path} ({os.path.getsize(path)} bytes)")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
