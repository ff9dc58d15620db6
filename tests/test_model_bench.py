# ---------------------------------------------------------------------------
# test_model_bench.py  block-run parsing of the model bench
# ---------------------------------------------------------------------------
import math
import os
import subprocess

import numpy as np
import pytest

from tacrx import measure, model, model_bench
from tacrx.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_raw(path, vectors, complex_data=False):
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    header = ["Title: test record", "Plotname: test", "Flags: complex" if complex_data else "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    columns = []
    for name in names:
        values = np.asarray(vectors[name], dtype=complex if complex_data else float)
        if complex_data:
            columns += [values.real, values.imag]
        else:
            columns.append(values)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.column_stack(columns).astype("<f8").tobytes())


def lo_record(folder, flo, scale=1.0, lo_amplitude=0.2, injection=200e-6):
    """Synthetic lo run: square steering, a pulse of differential emitter current."""
    period = 2 / flo
    settle = 4e-9
    time = np.linspace(0, settle + 14 * period, 20001)
    steering = scale * np.sign(np.sin(2 * math.pi * time / period))
    pulse = np.where((time > settle + 4 * period) & (time < settle + 9 * period), injection, 0.0)
    common = 1.1e-3
    vectors = {"time": time}
    for path in ("i", "q"):
        shift = 0 if path == "i" else period / 4
        p = scale * np.sign(np.sin(2 * math.pi * (time - shift) / period))
        emitter_p, emitter_n = common + pulse / 2, common - pulse / 2
        out = p * pulse
        names = {"i": ("vsip", "vsin"), "q": ("vsqp", "vsqn")}[path]
        vectors[f"i({names[0]})"] = emitter_p
        vectors[f"i({names[1]})"] = emitter_n
        vectors[f"i(vsb{path}p)"] = common + out / 2
        vectors[f"i(vsb{path}n)"] = common - out / 2
        vectors[f"v(bb{path}p)"] = np.full_like(time, 2.17 + 1e-3)
        vectors[f"v(bb{path}n)"] = np.full_like(time, 2.17)
        lo = lo_amplitude * np.sin(2 * math.pi * (time - shift) / period)
        vectors[f"v(xcore.l{path}p)"] = 2.0 + lo / 2
        vectors[f"v(xcore.l{path}n)"] = 2.0 - lo / 2
    del steering
    write_raw(os.path.join(folder, "lo.raw"), vectors)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_complex_raw_round_trip(tmp_path):
    path = str(tmp_path / "ac.raw")
    write_raw(path, {"frequency": [1e9, 2e9], "v(x)": [1 + 2j, -3 - 0.5j]}, complex_data=True)
    vectors = measure.read_raw(path, complex_data=True)
    assert vectors["v(x)"][1] == pytest.approx(-3 - 0.5j)
    with pytest.raises(MeasureError, match="complex"):
        measure.read_raw(path)


def test_ascii_complex_case():
    vectors = measure.read_raw(os.path.join(CASES, "ascii_complex_record.txt"), complex_data=True)
    assert vectors["v(out)"][0] == pytest.approx(0.5 - 0.25j)
    assert vectors["frequency"][1].real == pytest.approx(2e9)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        model_bench.tone_block(str(tmp_path), 5.75e9, 5.80e9)


def test_garbled_block_output_fails(tmp_path):
    with open(tmp_path / "tone.raw", "w") as handle:
        handle.write("Title: cut short\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        model_bench.tone_block(str(tmp_path), 5.75e9, 5.80e9)


def test_block_output_without_a_vector_fails(tmp_path):
    write_raw(str(tmp_path / "lo.raw"), {"time": np.linspace(0, 10e-9, 100), "i(vsip)": np.zeros(100)})
    with pytest.raises(MeasureError, match="missing"):
        model_bench.lo_block(str(tmp_path), 11.65e9)


# ---------------------------------------------------------------------------
# Known answers of the block parsers
# ---------------------------------------------------------------------------

def test_square_steering_gives_two_over_pi(tmp_path):
    lo_record(str(tmp_path), 11.65e9)
    quads = model_bench.lo_block(str(tmp_path), 11.65e9)
    assert abs(quads["i"]["k_sw"]) == pytest.approx(2 / math.pi, rel=2e-3)
    assert model.switching_power(quads["i"]["p"]) == pytest.approx(1.0, rel=2e-2)
    assert quads["i"]["lo_mv"] == pytest.approx(200.0, rel=1e-3)
    assert quads["i"]["offset_mv"] == pytest.approx(1.0, rel=1e-6)


def test_half_steering_reads_half(tmp_path):
    lo_record(str(tmp_path), 11.65e9, scale=0.5)
    quads = model_bench.lo_block(str(tmp_path), 11.65e9)
    assert abs(quads["i"]["k_sw"]) == pytest.approx(1 / math.pi, rel=2e-3)


def test_larger_injection_does_not_change_steering(tmp_path):
    lo_record(str(tmp_path), 11.65e9, injection=400e-6)
    quads = model_bench.lo_block(str(tmp_path), 11.65e9)
    assert abs(quads["i"]["k_sw"]) == pytest.approx(2 / math.pi, rel=2e-3)


def test_q_quad_lags_i_by_a_quarter_period(tmp_path):
    lo_record(str(tmp_path), 11.65e9)
    quads = model_bench.lo_block(str(tmp_path), 11.65e9)
    lag = math.degrees(np.angle(quads["i"]["a_1"] / quads["q"]["a_1"]))
    assert lag == pytest.approx(90.0, abs=0.5)


def test_two_tone_products(tmp_path):
    f1, f2 = model_bench.TONE_PAIR["high"]
    time = np.arange(0, 22e-9, 1e-12)
    tone = lambda amplitude, frequency: amplitude * np.cos(2 * math.pi * frequency * time)
    pad = tone(3e-3, f1) + tone(3e-3, f2)
    base = 7 * pad + tone(2e-6, 2 * f1 - f2) + tone(1e-6, 2 * f2 - f1)
    current = 0.014 * base + tone(5e-9, f2 - f1)
    vectors = {"time": time, "v(rfin)": pad, "v(rfi)": base, "v(rfq)": base,
               "i(vsip)": 1.1e-3 + current / 2, "i(vsin)": 1.1e-3 - current / 2,
               "i(vsqp)": 1.1e-3 + current / 2, "i(vsqn)": 1.1e-3 - current / 2}
    write_raw(str(tmp_path / "tone.raw"), vectors)
    block = model_bench.tone_block(str(tmp_path), f1, f2)
    assert block["v_pad"] == pytest.approx(3e-3, rel=1e-4)
    assert abs(block["i"]["v_fund"]) == pytest.approx(21e-3, rel=1e-4)
    assert abs(block["i"]["v_im3"][2 * f1 - f2]) == pytest.approx(2e-6, rel=1e-3)
    assert abs(block["i"]["v_im3"][2 * f2 - f1]) == pytest.approx(1e-6, rel=1e-3)
    assert abs(block["i"]["i_d_im2"]) == pytest.approx(5e-9, rel=1e-3)
    assert abs(block["i"]["i_sum_im2"]) < 1e-12


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

@pytest.fixture
def runner(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "nokit")
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text(
        "title line\n.include ../cells/tacrx.spice\n.param flo = 1\n.param other = 2\nr1 a 0 1\n.end\n")
    (tmp_path / "run").mkdir()
    return model_bench.Runner(str(tmp_path), str(tmp_path / "run"), str(tmp_path / "header.spice"),
                              str(tmp_path / "cells.spice"))


def test_compose_sets_parameters_and_cells(runner, tmp_path):
    text = runner.compose("benches/deck.sp", {"flo": 11.65e9})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {tmp_path / 'cells' / 'tacrx.spice'}" in lines
    assert ".param flo = 11650000000.0" in lines
    assert ".param other = 2" in lines


def test_compose_refuses_an_unknown_parameter(runner):
    with pytest.raises(MeasureError, match="no .param line for lo_emf"):
        runner.compose("benches/deck.sp", {"lo_emf": 0.3})


def test_spiceinit_names_this_kit(runner, tmp_path):
    assert "nokit" not in runner.spiceinit
    assert str(tmp_path / "pdk" / "ihp-sg13g2") in runner.spiceinit
    assert "set num_threads=1" in runner.spiceinit


def fake_ngspice(log_text, writes=()):
    def run(command, cwd, env, stdout, stderr):
        stdout.write(log_text)
        for name in writes:
            open(os.path.join(cwd, name), "w").close()
        return subprocess.CompletedProcess(command, 0)
    return run


def test_run_fails_on_an_error_line(runner, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Error: no such plot named noise1\n", ["out.raw"]))
    with pytest.raises(MeasureError, match="no such plot"):
        runner.run("deck", "benches/deck.sp", {}, ["out.raw"])


def test_run_fails_without_its_output(runner, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("done\n"))
    with pytest.raises(MeasureError, match="wrote no out.raw"):
        runner.run("deck", "benches/deck.sp", {}, ["out.raw"])


def test_run_passes_a_clean_log(runner, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Note: done\n", ["out.raw"]))
    folder = runner.run("deck", "benches/deck.sp", {}, ["out.raw"])
    assert os.path.exists(os.path.join(folder, "run.sp"))
    assert os.path.exists(os.path.join(folder, ".spiceinit"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="header"):
        model_bench.Runner(str(tmp_path), str(tmp_path), str(tmp_path / "none.spice"), str(tmp_path / "none.spice"))


def test_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    (tmp_path / "header.spice").write_text("* corner\n")
    assert model_bench.main() == 1
    assert "netlist" in capsys.readouterr().err
