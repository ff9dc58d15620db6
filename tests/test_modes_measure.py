# ---------------------------------------------------------------------------
# test_modes_measure.py  known-answer tests of the power-down measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tacrx import measure
from tacrx.measure import MeasureError

from test_measure import rx_record


# ---------------------------------------------------------------------------
# Bias switch and shunt currents from the rx record
# ---------------------------------------------------------------------------

def test_switch_drop_and_shunts_read_their_values():
    figures = measure.bias_switch_figures(rx_record(11.45e9, 5.745e9, 90.0))
    assert figures["switch_drop_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["shunt_vbm_ua"] == pytest.approx(300.0, rel=1e-6)
    assert figures["shunt_vclk_ua"] == pytest.approx(150.0, rel=1e-6)
    assert figures["shunt_min_ua"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("low", ["xqm", "xqc", "xqq"])
def test_least_shunt_is_found_wherever_it_sits(low):
    record = rx_record(11.45e9, 5.745e9, 90.0)
    for name in ("xqm", "xqc", "xqq"):
        record[f"i(@q.xrx.xbias.{name}.qnpn13g2[ic])"][:] = 40e-6 if name == low else 200e-6
    assert measure.bias_switch_figures(record)["shunt_min_ua"] == pytest.approx(40.0, rel=1e-6)


def test_switch_drop_keeps_its_sign():
    record = rx_record(11.45e9, 5.745e9, 90.0)
    record["v(xrx.vsw)"] = record["v(vdd)"] + 0.005
    assert measure.bias_switch_figures(record)["switch_drop_mv"] == pytest.approx(-5.0, abs=0.01)


def test_rx_without_the_switched_rail_fails():
    record = rx_record(11.45e9, 5.745e9, 90.0)
    del record["v(xrx.vsw)"]
    with pytest.raises(MeasureError):
        measure.bias_switch_figures(record)


# ---------------------------------------------------------------------------
# Power-down: supply current and HBT stress
# ---------------------------------------------------------------------------

LO = 11.65e9


def off_record(current, ripple=2e-6):
    """Whole LO periods on a grid of 20 points a period, as the off deck writes."""
    time = np.arange(0, 60 * 20 + 1) / (20 * LO)
    lo = np.sin(2 * math.pi * LO * time)
    return {
        "time": time,
        "i(vsupply)": -(current + ripple * np.cos(2 * math.pi * LO * time)),
        "v(mark_flo)": np.full_like(time, LO),
        "v(mark_tjudge)": np.full_like(time, 1e-9),
        # q1: collector 2.6 V, base and emitter at 0 with 0.3 V of LO, held
        "v(c1)": np.full_like(time, 2.6),
        "v(b1)": 0.3 * lo,
        # q2: base 0.7 V above its emitter, collector at 1.2 V
        "v(c2)": np.full_like(time, 1.2),
        "v(b2)": np.full_like(time, 0.7),
        # q3: base swung 1.1 V under its emitter at 0.5 V
        "v(e3)": np.full_like(time, 0.5),
        "v(b3)": 0.5 - 1.1 * (lo > 0.99),
    }


DEVICES = [("q1", "c1", "b1", "0"), ("q2", "c2", "b2", "0"), ("q3", "c2", "b3", "e3")]


def test_off_current_reads_its_mean_in_microamps():
    figures = measure.off_figures(off_record(3.5e-6), DEVICES)
    assert figures["off_current_ua"] == pytest.approx(3.5, abs=0.01)


def test_off_current_separates_a_factor_of_two():
    one = measure.off_figures(off_record(2e-6), DEVICES)["off_current_ua"]
    two = measure.off_figures(off_record(4e-6), DEVICES)["off_current_ua"]
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_off_current_into_the_supply_reads_as_its_magnitude():
    assert measure.off_figures(off_record(-6e-6), DEVICES)["off_current_ua"] == pytest.approx(6.0, abs=0.01)


def test_stress_splits_held_and_conducting_devices():
    figures = measure.off_figures(off_record(1e-6), DEVICES)
    assert figures["vce_held_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert figures["vce_unheld_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["unheld_count"] == 1
    assert figures["vbe_reverse_max_v"] == pytest.approx(1.1, abs=1e-6)


def test_a_conducting_device_counts_whichever_order():
    record = off_record(1e-6)
    record["v(c1)"] = np.full_like(record["time"], 1.4)
    record["v(b1)"] = np.full_like(record["time"], 0.75)
    for devices in (DEVICES, DEVICES[::-1]):
        figures = measure.off_figures(record, devices)
        assert figures["vce_unheld_max_v"] == pytest.approx(1.4, abs=1e-6)
        assert figures["unheld_count"] == 2


def test_stress_with_no_conducting_device_reads_none():
    figures = measure.off_figures(off_record(1e-6), [DEVICES[0]])
    assert figures["unheld_count"] == 0
    assert figures["vce_unheld_max_v"] == 0.0
    assert figures["vce_held_max_v"] == pytest.approx(2.6, abs=1e-6)


def test_stress_with_no_device_fails():
    with pytest.raises(MeasureError):
        measure.off_figures(off_record(1e-6), [])


def test_stress_with_an_unsaved_net_fails():
    record = off_record(1e-6)
    del record["v(b2)"]
    with pytest.raises(MeasureError):
        measure.off_figures(record, DEVICES)


def test_stress_before_the_judged_span_is_left_out():
    record = off_record(1e-6)
    early = record["time"] < 1e-9
    record["v(c1)"] = np.where(early, 1.4, 2.6)
    record["v(b1)"] = np.where(early, 0.8, record["v(b1)"])
    figures = measure.off_figures(record, DEVICES)
    assert figures["unheld_count"] == 1
    assert figures["vce_held_max_v"] == pytest.approx(2.6, abs=1e-6)


def test_judged_span_inside_the_current_window_fails():
    record = off_record(1e-6)
    record["v(mark_tjudge)"][:] = record["time"][-1] - 0.1e-9
    with pytest.raises(MeasureError):
        measure.off_figures(record, DEVICES)


def test_off_record_without_its_marker_fails():
    record = off_record(1e-6)
    del record["v(mark_flo)"]
    with pytest.raises(MeasureError):
        measure.off_figures(record, DEVICES)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def test_rising_crossing_is_interpolated():
    time = np.linspace(0, 10e-9, 11)
    signal = np.clip((time - 2e-9) / 4e-9, 0, 1) * 2.5
    assert measure.rising_crossing(time, signal, 1.25) == pytest.approx(4e-9, abs=1e-15)


def test_a_falling_edge_is_not_a_rising_crossing():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.rising_crossing(time, 2.5 - time / 10e-9 * 2.5, 1.25)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_exponential_settles_at_tau_ln_100(tau):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    signal = 2.0 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, signal) == pytest.approx(tau * math.log(100), abs=0.2e-9)


def test_settle_time_sees_a_late_excursion():
    time = np.arange(0, 1.2e-6, 1e-9)
    signal = np.full_like(time, 1.0)
    signal[600] = 1.05
    assert measure.settle_time(time, signal) == pytest.approx(601e-9, abs=1e-12)


def test_settle_time_fails_when_still_moving_at_the_end():
    time = np.arange(0, 1.2e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 1.0 + time / 1e-6)


def wake_record(slow_tau=30e-9, slow="vcas"):
    time = np.arange(0, 1.2e-6, 0.5e-9)
    edge = 10e-9
    rise = np.clip((time - edge) / 1e-9, 0, 1)
    record = {"time": time, "v(en)": 2.5 * rise, "v(mark_vdd)": np.full_like(time, 2.5)}
    after = np.clip(time - edge - 0.5e-9, 0, None)
    for name, key in measure.WAKE_SIGNALS.items():
        tau = slow_tau if name == slow else 5e-9
        record[key] = (1.5 if key.startswith("v(") else 5e-3) * (1 - np.exp(-after / tau))
    for port in ("bbip", "bbin", "bbqp", "bbqn"):
        record[f"v({port})"] = 2.5 - 0.33 * (1 - np.exp(-after / 5e-9))
    return record


@pytest.mark.parametrize("slow", ["vcas", "lna"])
def test_wake_up_is_the_slowest_signal_from_the_en_crossing(slow):
    figures = measure.wake_figures(wake_record(30e-9, slow))
    assert figures["wake_ns"] == pytest.approx(30 * math.log(100), abs=1.0)
    assert figures[f"wake_{slow}_ns"] == figures["wake_ns"]


def test_wake_up_separates_a_factor_of_two():
    one = measure.wake_figures(wake_record(30e-9))["wake_ns"]
    two = measure.wake_figures(wake_record(60e-9))["wake_ns"]
    assert two / one == pytest.approx(2.0, rel=0.03)


def test_wake_up_reads_the_output_common_mode():
    record = wake_record(10e-9)
    time = record["time"]
    after = np.clip(time - 10.5e-9, 0, None)
    record["v(bbqn)"] = 2.5 - 0.33 * (1 - np.exp(-after / 100e-9))
    # half of the 0.33 V step decays with 100 ns into a band of 1 % of 2.17 V
    expected = 100 * math.log(0.165 / 0.0217)
    assert measure.wake_figures(record)["wake_cm_q_ns"] == pytest.approx(expected, abs=1.0)


def test_wake_record_without_en_fails():
    record = wake_record()
    del record["v(en)"]
    with pytest.raises(MeasureError):
        measure.wake_figures(record)
