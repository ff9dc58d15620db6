# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ---------------------------------------------------------------------------
import math
import os
import re

import numpy as np
import pytest

from tacrx import measure
from tacrx.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_binary_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    header = [
        "Title: test record",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {count if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.tobytes())


def rx_record(lo, rf, q_shift_deg, gain_i=10.0, gain_q=10.0, invert_q=False, swap=False):
    """Synthetic rx record: RF of 1 mV at the pad, I and Q at the expected sign."""
    time = np.arange(0, 60e-9, 1e-12)
    tone = abs(rf - lo / 2)
    rf_wave = 1e-3 * np.cos(2 * math.pi * rf * time) + 0.8
    path_i = gain_i * 1e-3 * np.cos(2 * math.pi * tone * time + 0.3)
    path_q = gain_q * 1e-3 * np.cos(2 * math.pi * tone * time + 0.3 + math.radians(q_shift_deg))
    if invert_q:
        path_q = -path_q
    if swap:
        path_i, path_q = path_q, path_i
    common = 2.1
    return {
        "time": time,
        "v(rfin)": rf_wave,
        "v(bbip)": common + path_i / 2 + 0.002,
        "v(bbin)": common - path_i / 2,
        "v(bbqp)": common + path_q / 2,
        "v(bbqn)": common - path_q / 2 + 0.001,
        "i(vsupply)": np.full_like(time, -20e-3),
        "i(@q.xrx.xlna.xq1.qnpn13g2[ic])": 5e-3 + 1e-3 * np.sin(2 * math.pi * 1e9 * time),
        "v(mark_flo)": np.full_like(time, lo),
        "v(mark_frf)": np.full_like(time, rf),
        "v(mark_vdd)": np.full_like(time, 2.5),
        "v(vdd)": np.full_like(time, 2.5),
        "v(xrx.vsw)": np.full_like(time, 2.488),
        "i(@q.xrx.xbias.xqm.qnpn13g2[ic])": np.full_like(time, 300e-6),
        "i(@q.xrx.xbias.xqc.qnpn13g2[ic])": np.full_like(time, 150e-6),
        "i(@q.xrx.xbias.xqq.qnpn13g2[ic])": np.full_like(time, 80e-6),
    }


# ---------------------------------------------------------------------------
# Projection
# ---------------------------------------------------------------------------

def test_tone_of_287_25_periods_reads_within_0_01_db():
    frequency = 5.745e9
    time = np.arange(0, 50e-9 + 0.5e-12, 1e-12)
    assert frequency * 50e-9 == pytest.approx(287.25)
    signal = 1e-3 * np.cos(2 * math.pi * frequency * time + 0.7) + 0.9
    amplitude, phase, dc = measure.project(time, signal, frequency)
    assert 20 * math.log10(amplitude / 1e-3) == pytest.approx(0.0, abs=0.01)
    assert phase == pytest.approx(math.degrees(0.7), abs=0.1)
    assert dc == pytest.approx(0.9, abs=1e-6)


def test_projection_on_unequal_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 50e-9], rng.uniform(0, 50e-9, 40000)]))
    signal = 2e-3 * np.sin(2 * math.pi * 20e6 * time) - 0.05
    amplitude, phase, dc = measure.project(time, signal, 20e6)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert phase == pytest.approx(-90.0, abs=0.2)
    assert dc == pytest.approx(-0.05, abs=1e-5)


def test_projection_separates_a_factor_of_two():
    time = np.arange(0, 50e-9, 1e-12)
    one, _, _ = measure.project(time, np.cos(2 * math.pi * 20e6 * time), 20e6)
    two, _, _ = measure.project(time, 2 * np.cos(2 * math.pi * 20e6 * time), 20e6)
    assert 20 * math.log10(two / one) == pytest.approx(6.02, abs=0.01)


def test_projection_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.project([0, 1, 2], [0, 1], 1.0)
    with pytest.raises(MeasureError):
        measure.project(np.zeros(20), np.zeros(20), 1.0)


# ---------------------------------------------------------------------------
# I/Q sign
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lo, rf, shift", [
    (11.45e9, 5.745e9, 90.0),    # tone above LO/2: Q leads
    (11.65e9, 5.805e9, -90.0),   # tone below LO/2: Q lags
])
def test_expected_sign_on_both_sides(lo, rf, shift):
    figures = measure.rx_figures(rx_record(lo, rf, shift))
    assert figures["iq_phase_deg"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("lo, rf, shift", [
    (11.45e9, 5.745e9, -90.0),
    (11.65e9, 5.805e9, 90.0),
])
def test_wrong_side_sign_reads_180(lo, rf, shift):
    figures = measure.rx_figures(rx_record(lo, rf, shift))
    assert figures["iq_phase_deg"] == pytest.approx(180.0, abs=0.1)


def test_exchanged_i_and_q_reads_180():
    figures = measure.rx_figures(rx_record(11.45e9, 5.745e9, 90.0, swap=True))
    assert figures["iq_phase_deg"] == pytest.approx(180.0, abs=0.1)


def test_inverted_q_pair_reads_180():
    figures = measure.rx_figures(rx_record(11.65e9, 5.805e9, -90.0, invert_q=True))
    assert figures["iq_phase_deg"] == pytest.approx(180.0, abs=0.1)


def test_small_phase_error_keeps_its_size():
    figures = measure.rx_figures(rx_record(11.45e9, 5.745e9, 93.0))
    assert figures["iq_phase_deg"] == pytest.approx(3.0, abs=0.05)


def deck_tone(lo, centre):
    """The rx deck's own frf expression, evaluated for one LO and range centre."""
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "rx.sp")) as handle:
        deck = handle.read()
    expression = re.search(r"^\.param\s+frf\s*=\s*\{(.+)\}\s*$", deck, re.MULTILINE).group(1)
    ternary = re.fullmatch(r"flo/2 \+ \(flo < flo_mid \? (\S+) : (\S+)\)", expression.strip())
    assert ternary, f"frf is no longer of the tested form: {expression}"
    above, below = (float(x) for x in ternary.groups())
    return lo / 2 + (above if lo < centre else below)


@pytest.mark.parametrize("lo, band, rf", [
    (11.45e9, "high", 5.745e9),
    (11.65e9, "high", 5.805e9),
    (10.30e9, "low",  5.170e9),
    (10.70e9, "low",  5.330e9),
])
def test_rx_tone_lies_20_mhz_inside_the_band(lo, band, rf):
    centre = measure.LO_CENTRE_HZ[band]
    assert measure.rx_tone(lo, centre) == pytest.approx(rf, abs=1.0)
    assert deck_tone(lo, centre) == pytest.approx(rf, abs=1.0)


def test_rx_tone_sides_differ_at_the_range_ends():
    centre = measure.LO_CENTRE_HZ["low"]
    assert measure.rx_tone(10.30e9, centre) > 10.30e9 / 2
    assert measure.rx_tone(10.70e9, centre) < 10.70e9 / 2
    with pytest.raises(MeasureError):
        measure.rx_tone(-1.0, centre)


def test_tone_at_half_lo_is_refused():
    with pytest.raises(MeasureError):
        measure.expected_q_phase(5.8e9, 11.6e9)


# ---------------------------------------------------------------------------
# Gain, worst of I and Q, power, offset
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain_i, gain_q", [(10.0, 8.0), (8.0, 10.0)])
def test_worst_of_unequal_paths_in_both_orders(gain_i, gain_q):
    figures = measure.rx_figures(rx_record(11.45e9, 5.745e9, 90.0, gain_i, gain_q))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8.0), abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(20 * math.log10(10 / 8), abs=0.01)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(gain_i), abs=0.01)


def test_power_and_offsets():
    figures = measure.rx_figures(rx_record(11.45e9, 5.745e9, 90.0))
    assert figures["power_mw"] == pytest.approx(50.0, rel=1e-6)
    assert figures["lna_ic_ma"] == pytest.approx(5.0, abs=1e-3)
    assert figures["offset_i_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_q_mv"] == pytest.approx(-1.0, abs=0.01)


def test_short_record_is_refused():
    record = rx_record(11.45e9, 5.745e9, 90.0)
    keep = record["time"] < 40e-9
    short = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasureError):
        measure.rx_figures(short)


def test_missing_vector_is_refused():
    record = rx_record(11.45e9, 5.745e9, 90.0)
    del record["v(bbqn)"]
    with pytest.raises(MeasureError, match="bbqn"):
        measure.rx_figures(record)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def supply_record(ripple_i, ripple_q):
    time = np.arange(0, 60e-9, 2e-12)
    wave = np.sin(2 * math.pi * 20e6 * time)
    return {
        "time": time,
        "v(vdd)": 2.5 + 10e-3 * wave,
        "v(bbip)": 2.1 + ripple_i * wave,
        "v(bbin)": np.full_like(time, 2.1),
        "v(bbqp)": np.full_like(time, 2.1),
        "v(bbqn)": 2.1 - ripple_q * wave,
        "v(mark_fripple)": np.full_like(time, 20e6),
    }


@pytest.mark.parametrize("ripple_i, ripple_q", [(100e-6, 50e-6), (50e-6, 100e-6)])
def test_supply_rejection_takes_the_worse_path(ripple_i, ripple_q):
    figures = measure.supply_figures(supply_record(ripple_i, ripple_q))
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.01)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_binary_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, {"time": [0.0, 1.0, 2.0], "v(x)": [3.0, -1.0, 0.5]})
    vectors = measure.read_raw(str(path))
    assert list(vectors["v(x)"]) == [3.0, -1.0, 0.5]


def test_ascii_raw_case():
    vectors = measure.read_raw(os.path.join(CASES, "ascii_record.txt"))
    assert list(vectors["v(out)"]) == [1.0, 2.0, 4.0]
    assert vectors["time"][2] == pytest.approx(2e-9)


def test_truncated_binary_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_binary_raw(path, {"time": [0.0, 1.0, 2.0], "v(x)": [3.0, -1.0, 0.5]}, points=5)
    with pytest.raises(MeasureError, match="bytes"):
        measure.read_raw(str(path))


def test_garbled_raw_fails():
    with pytest.raises(MeasureError):
        measure.read_raw(os.path.join(CASES, "garbled_record.txt"))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_raw(str(tmp_path / "none.raw"))


def test_main_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["rx"]) == 1
    assert "no such raw file" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# HBT list and Vce
# ---------------------------------------------------------------------------

def test_hbt_list_flattens_the_hierarchy():
    devices = measure.hbt_list(measure.read_netlist(os.path.join(CASES, "hierarchy.spice")))
    assert sorted(devices) == sorted([
        ("xtop.xp.xq1", "a", "xtop.xp.inp", "xtop.mid"),
        ("xtop.xp.xq2", "b", "xtop.xp.inn", "xtop.mid"),
        ("xtop.xq3", "xtop.mid", "xtop.bias", "0"),
        ("xq9", "supply", "a", "0"),
    ])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_netlist(str(tmp_path / "none.spice"))


def op_record(high, low):
    time = np.arange(0, 3e-9, 1e-12)
    lo = 11.65e9
    return {
        "time": time,
        "v(c1)": np.full_like(time, high) + 0.2 * np.sin(2 * math.pi * lo * time),
        "v(c2)": np.full_like(time, low),
        "v(e)": np.full_like(time, 0.1),
        "v(mark_flo)": np.full_like(time, lo),
    }


@pytest.mark.parametrize("first, second", [(1.6, 1.2), (1.2, 1.6)])
def test_op_takes_the_largest_mean_vce_in_both_orders(first, second):
    devices = [("xa", "c1", "b", "e"), ("xb", "c2", "b", "e")]
    figures = measure.op_figures(op_record(first, second), devices)
    assert figures["vce_max_v"] == pytest.approx(1.5, abs=2e-3)
    assert figures["hbt_count"] == 2


def test_vce_min_sees_the_trough():
    devices = [("x1.xcore.xq1", "c1", "b", "e"), ("x1.xbias.xq1", "c2", "b", "e")]
    record = op_record(1.0, 0.2)
    record["time"] = np.linspace(0, 60e-9, record["time"].size)
    least = measure.switching_vce_min(record, devices)
    assert least == pytest.approx(1.0 - 0.1 - 0.2, abs=5e-3)


def test_terminal_nets_leave_out_ground_and_bases():
    devices = [("x1.xcore.xq1", "c1", "b", "e"), ("x1.xcore.xq2", "c2", "b", "0")]
    assert measure.terminal_nets(devices) == ["c1", "c2", "e"]


def test_vce_min_fails_on_an_unsaved_net():
    devices = [("x1.xcore.xq1", "c1", "b", "e"), ("x1.xmixi.xq1", "c2", "b", "e2")]
    record = op_record(1.0, 0.2)
    record["time"] = np.linspace(0, 60e-9, record["time"].size)
    with pytest.raises(MeasureError, match="e2"):
        measure.switching_vce_min(record, devices)


def test_vce_min_takes_the_lower_device_in_both_orders():
    record = op_record(1.0, 0.2)
    record["time"] = np.linspace(0, 60e-9, record["time"].size)
    record["v(c3)"] = np.full_like(record["time"], 0.6)
    first = [("x1.xcore.xq1", "c1", "b", "e"), ("x1.xmixq.xq1", "c3", "b", "e")]
    for devices in (first, first[::-1]):
        assert measure.switching_vce_min(record, devices) == pytest.approx(0.5, abs=1e-9)


# ---------------------------------------------------------------------------
# Chain wake-up
# ---------------------------------------------------------------------------

def rx_wake_record(gain_i=10.0, gain_q=10.0, delay=100e-9, falling=False):
    """en rises through 1.25 V at 10.5 ns; gain_i and gain_q hold only over the
    50 ns that end `delay` later, a quarter of them before and four times after."""
    time = np.arange(0, 140e-9, 2e-12)
    lo, rf = 11.45e9, 5.745e9
    tone = abs(rf - lo / 2)
    enable = np.clip((time - 10e-9) / 1e-9, 0, 1) * 2.5
    if falling:
        enable = 2.5 - enable
    end = 10.5e-9 + delay
    scale = np.where(time < end - 50e-9, 0.25, np.where(time <= end, 1.0, 4.0))
    path_i = scale * gain_i * 1e-3 * np.cos(2 * math.pi * tone * time + 0.3)
    path_q = scale * gain_q * 1e-3 * np.cos(2 * math.pi * tone * time + 0.3 + math.pi / 2)
    common = 2.1
    return {
        "time": time,
        "v(en)": enable,
        "v(rfin)": 1e-3 * np.cos(2 * math.pi * rf * time) + 0.8,
        "v(bbip)": common + path_i / 2,
        "v(bbin)": common - path_i / 2,
        "v(bbqp)": common + path_q / 2,
        "v(bbqn)": common - path_q / 2,
        "i(vsupply)": np.full_like(time, -20e-3),
        "i(@q.xrx.xlna.xq1.qnpn13g2[ic])": np.full_like(time, 5e-3),
        "v(mark_flo)": np.full_like(time, lo),
        "v(mark_frf)": np.full_like(time, rf),
        "v(mark_vdd)": np.full_like(time, 2.5),
        "v(mark_tgain)": np.full_like(time, delay),
    }


def test_wake_gain_is_read_in_the_window_after_en():
    figures = measure.rx_wake_figures(rx_wake_record())
    assert figures["enable_ns"] == pytest.approx(10.5, abs=1e-3)
    assert figures["window_end_ns"] == pytest.approx(110.5, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gain_i, gain_q", [(10.0, 5.0), (5.0, 10.0)])
def test_wake_gain_takes_the_worse_path_in_both_orders(gain_i, gain_q):
    figures = measure.rx_wake_figures(rx_wake_record(gain_i, gain_q))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(gain_i), abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_wake_window_follows_the_delay_marker():
    figures = measure.rx_wake_figures(rx_wake_record(delay=70e-9))
    assert figures["window_end_ns"] == pytest.approx(80.5, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_wake_refuses_a_falling_enable():
    with pytest.raises(MeasureError, match="never rises"):
        measure.rx_wake_figures(rx_wake_record(falling=True))


def test_wake_refuses_a_record_that_ends_before_its_window():
    record = rx_wake_record()
    keep = record["time"] < 100e-9
    with pytest.raises(MeasureError, match="ends"):
        measure.rx_wake_figures({name: values[keep] for name, values in record.items()})


@pytest.mark.parametrize("name", ["v(en)", "v(mark_tgain)"])
def test_wake_refuses_a_missing_vector(name):
    record = rx_wake_record()
    del record[name]
    with pytest.raises(MeasureError, match=re.escape(name.split("(")[1].rstrip(")"))):
        measure.rx_wake_figures(record)


def test_wake_reads_its_raw_file(tmp_path, monkeypatch):
    write_binary_raw(tmp_path / "rx_wake.raw", rx_wake_record())
    figures = measure.rx_wake_figures(measure.read_raw(tmp_path / "rx_wake.raw"))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["rx_wake"]) == 0


def test_wake_main_fails_on_a_truncated_raw_file(tmp_path, monkeypatch):
    write_binary_raw(tmp_path / "rx_wake.raw", rx_wake_record(), points=80000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["rx_wake"]) == 1
