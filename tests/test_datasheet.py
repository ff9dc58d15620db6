# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet plots from a hand-written run set
# ---------------------------------------------------------------------------
import json
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

from tacrx import datasheet
from tacrx.datasheet import DatasheetError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The numbers in these model.json files are made up for the test. They
# follow the layout that the model bench writes, with three points a curve.
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")

PLOTS = (
    "datasheet_gain_nf.png",
    "datasheet_s11.png",
    "datasheet_iq.png",
    "datasheet_psrr.png",
    "datasheet_compression.png",
)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    return folder


def edit(folder, run, change):
    path = folder / run / "model.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def fails(folder, tmp_path, capsys, message):
    assert datasheet.main([str(folder), str(tmp_path / "plots")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: ")
    assert message in error
    return error


def sample(seed, gains=(0.0,), phases=(0.0,), psrr=None):
    run = datasheet.Run(f"sample {seed}", {"corner": "tt", "seed": seed})
    flo = np.full(len(gains), 11.65e9)
    run.arrays["iq"] = {"flo_hz": flo, "gain_db": np.array(gains), "phase_deg": np.array(phases)}
    if psrr is not None:
        run.arrays["supply"] = {"f_hz": np.array([1e6, 2e7]),
                                "psrr_i_db": np.array(psrr[0]), "psrr_q_db": np.array(psrr[1])}
    return run


# ---------------------------------------------------------------------------
# Whole run set
# ---------------------------------------------------------------------------

def test_all_plots_from_the_case_set(runs, tmp_path):
    plots = tmp_path / "plots"
    result = subprocess.run([sys.executable, "-m", "tacrx.datasheet", str(runs), str(plots)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = plots / name
        assert png_size(path) == (640, 400)
        assert os.path.getsize(path) < 60_000

    lines = result.stdout.splitlines()
    assert "2 mismatch samples" in lines[0]
    for corner in datasheet.CORNERS:
        assert any(line.startswith(f"{corner} ") and "cascaded NF, estimate" in line for line in lines)
    tt_s11 = next(line for line in lines if line.startswith("tt ") and "S11" in line)
    assert "worst -25.00 dB" in tt_s11
    assert any("PSRR" in line and "least 47.00 dB (tt seed 2)" in line for line in lines)
    assert any("I/Q gain" in line and "-0.180 dB (tt seed 1, LO 11.65 GHz)" in line for line in lines)
    assert any("I/Q phase" in line and "+1.600 deg (tt seed 2, LO 11.45 GHz)" in line for line in lines)
    ss_cold = next(line for line in lines if line.startswith("ss_cold ") and "compression" in line)
    assert "-1.200 dB at -25.0 dBm, 1 dB point -26.1 dBm" in ss_cold


def test_samples_and_corners_sorted(runs):
    nominal, samples = datasheet.find_runs(str(runs))
    assert sorted(nominal) == sorted(datasheet.CORNERS)
    assert all(run.seed is None for run in nominal.values())
    assert [run.seed for run in samples] == [1, 2]


# ---------------------------------------------------------------------------
# Faults in the run set
# ---------------------------------------------------------------------------

def test_missing_corner_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs / "ff_hot")
    fails(runs, tmp_path, capsys, "no nominal run of ff_hot")
    assert not (tmp_path / "plots").exists()


def test_garbled_json_fails(runs, tmp_path, capsys):
    path = runs / "ss_cold" / "model.json"
    path.write_text(path.read_text()[:200])
    fails(runs, tmp_path, capsys, "ss_cold/model.json: unreadable")


def test_wrong_array_length_fails(runs, tmp_path, capsys):
    edit(runs, "tt", lambda record: record["band"]["s11_db"].pop())
    fails(runs, tmp_path, capsys, "band.s11_db has 2 values, band.f_hz has 3")


def test_missing_array_fails(runs, tmp_path, capsys):
    edit(runs, "tt_sample_2", lambda record: record["iq"].pop("phase_deg"))
    fails(runs, tmp_path, capsys, "iq lacks the array 'phase_deg'")


def test_nan_fails(runs, tmp_path, capsys):
    edit(runs, "ff_hot", lambda record: record["supply"]["psrr_q_db"].__setitem__(1, float("nan")))
    fails(runs, tmp_path, capsys, "supply.psrr_q_db holds NaN")


def test_second_nominal_run_fails(runs, tmp_path, capsys):
    shutil.copytree(runs / "tt", runs / "tt_again")
    fails(runs, tmp_path, capsys, "a second nominal run of tt")


def test_no_sample_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs / "tt_sample_1")
    shutil.rmtree(runs / "tt_sample_2")
    fails(runs, tmp_path, capsys, "no mismatch sample")


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    fails(tmp_path / "empty", tmp_path, capsys, "holds no model.json")


# ---------------------------------------------------------------------------
# Worst picks and compression
# ---------------------------------------------------------------------------

def test_worst_psrr_sample_in_both_orders():
    weak = sample(1, psrr=([60.0, 45.0], [61.0, 50.0]))
    strong = sample(2, psrr=([55.0, 52.0], [54.0, 53.0]))
    assert datasheet.worst_psrr_sample([weak, strong]) is weak
    assert datasheet.worst_psrr_sample([strong, weak]) is weak


def test_worst_psrr_sample_reads_q_too():
    low_q = sample(1, psrr=([70.0, 70.0], [70.0, 48.0]))
    low_i = sample(2, psrr=([49.0, 70.0], [70.0, 70.0]))
    assert datasheet.worst_psrr_sample([low_q, low_i]) is low_q
    assert datasheet.worst_psrr_sample([low_i, low_q]) is low_q


def test_worst_psrr_sample_without_supply():
    assert datasheet.worst_psrr_sample([sample(1), sample(2)]) is None


def test_worst_iq_by_magnitude_in_both_orders():
    positive = sample(1, gains=(0.10, 0.25), phases=(1.0, -2.0))
    negative = sample(2, gains=(-0.30, 0.05), phases=(2.5, 0.1))
    for order in ([positive, negative], [negative, positive]):
        value, run, _ = datasheet.worst_iq(order, "gain_db")
        assert (value, run) == (-0.30, negative)
        value, run, _ = datasheet.worst_iq(order, "phase_deg")
        assert (value, run) == (2.5, negative)


def test_compression_point_interpolates():
    pin = np.array([-40.0, -30.0, -20.0, -10.0])
    gain = np.array([20.0, 19.9, 19.5, 17.5])
    assert datasheet.compression_point(pin, gain) == pytest.approx(-20.0 + 10.0 * 0.5 / 2.0)


def test_compression_point_in_any_input_order():
    pin = np.array([-10.0, -40.0, -20.0, -30.0])
    gain = np.array([17.5, 20.0, 19.5, 19.9])
    assert datasheet.compression_point(pin, gain) == pytest.approx(-17.5)
    levels, change = datasheet.gain_change(pin, gain)
    assert list(levels) == [-40.0, -30.0, -20.0, -10.0]
    assert change[-1] == pytest.approx(-2.5)


def test_compression_point_not_reached():
    assert datasheet.compression_point(np.array([-50.0, -40.0]), np.array([24.7, 24.6])) is None


def test_iq_axes_keep_a_failing_sample_in_view(runs, tmp_path, monkeypatch):
    edit(runs, "tt_sample_1", lambda record: record["iq"].__setitem__("phase_deg", [9.0, -1.4]))
    limits = []
    close = datasheet.plt.close

    def keep_limits(figure):
        for axes in figure.axes:
            limits.append((axes.get_title(), axes.get_ylim()))
        close(figure)

    monkeypatch.setattr(datasheet.plt, "close", keep_limits)
    assert datasheet.main([str(runs), str(tmp_path / "plots")]) == 0
    low, high = next(ylim for title, ylim in limits if title.startswith("I/Q"))
    assert high >= 9.0 and low <= -9.0


def test_missing_seed_fails(runs, tmp_path, capsys):
    edit(runs, "tt", lambda record: record.pop("seed"))
    fails(runs, tmp_path, capsys, "tt/model.json: no seed entry")
