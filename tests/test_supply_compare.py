# ---------------------------------------------------------------------------
# test_supply_compare.py  model against deck supply rejection, per sample
# ---------------------------------------------------------------------------
import io

import pytest

from tacrx import supply_compare
from tacrx.measure import MeasureError


def write_run(folder, kind, point, figures, extra=""):
    bench, log = supply_compare.LOGS[kind]
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (run / log).write_text("note: something else\n" + "\n".join(lines) + "\n" + extra)


def figures(i, q):
    return {"psrr_i_db": i, "psrr_q_db": q, "psrr_db": min(i, q)}


POINT = "tt_flo_{flo}_lo_emf_0.3_sample_{seed}"


@pytest.fixture
def runs(tmp_path):
    deck, model = tmp_path / "deck", tmp_path / "model"
    values = {(10500000000.0, 1): ((60.0, 55.0), (62.0, 58.0)),
              (10500000000.0, 2): ((50.0, 70.0), (57.0, 61.0)),
              (11550000000.0, 1): ((66.0, 64.0), (63.0, 65.0))}
    for (flo, seed), (on_deck, in_model) in values.items():
        write_run(deck, "deck", POINT.format(flo=flo, seed=seed), figures(*on_deck))
        write_run(model, "model", POINT.format(flo=flo, seed=seed), figures(*in_model))

    # a nominal deck run has no counterpart and stays out
    write_run(deck, "deck", "tt_flo_10500000000.0_lo_emf_0.3", figures(80.0, 81.0))
    return deck, model


def test_point_of_a_run_folder():
    assert supply_compare.point_of("tt_flo_10500000000.0_lo_emf_0.3_sample_10") == (10.5e9, 0.3, 10)
    assert supply_compare.point_of("tt_flo_11550000000.0_lo_emf_0.6") is None
    with pytest.raises(MeasureError, match="flo and lo_emf"):
        supply_compare.point_of("tt_sample_3")


def test_differences_are_model_less_deck(runs):
    deck, model = runs
    rows = supply_compare.compare(supply_compare.collect(str(deck), "deck"), supply_compare.collect(str(model), "model"))
    differences = {(flo, seed): difference for flo, _, seed, _, _, difference in rows}
    assert differences == pytest.approx({(10.5e9, 1): 3.0, (10.5e9, 2): 7.0, (11.55e9, 1): -1.0})


def test_summary_takes_the_worst_of_each_side(runs):
    deck, model = runs
    rows = supply_compare.compare(supply_compare.collect(str(deck), "deck"), supply_compare.collect(str(model), "model"))
    entry = supply_compare.summary(rows)[(10.5e9, 0.3)]
    assert entry["deck_worst"] == pytest.approx(50.0)
    assert entry["model_worst"] == pytest.approx(57.0)
    assert entry["largest_difference"] == pytest.approx(7.0)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_keeps_its_sign_in_either_order(order):
    pairs = [(60.0, 64.0), (60.0, 55.0)]
    if order:
        pairs.reverse()
    rows = [(10.5e9, 0.3, seed + 1, figures(deck, deck), figures(model, model), model - deck)
            for seed, (deck, model) in enumerate(pairs)]
    entry = supply_compare.summary(rows)[(10.5e9, 0.3)]
    assert entry["largest_difference"] == pytest.approx(-5.0)
    assert entry["deck_worst"] == pytest.approx(60.0)
    assert entry["model_worst"] == pytest.approx(55.0)


def test_report_prints_every_sample(runs):
    deck, model = runs
    rows = supply_compare.compare(supply_compare.collect(str(deck), "deck"), supply_compare.collect(str(model), "model"))
    stream = io.StringIO()
    supply_compare.report(rows, stream)
    text = stream.getvalue()
    assert " 10.500    0.30      2    50.00   70.00   50.00    57.00   61.00   57.00   +7.00" in text
    assert "largest difference +7.00 dB" in text


def test_missing_model_sample_fails(runs):
    deck, model = runs
    write_run(deck, "deck", POINT.format(flo=10500000000.0, seed=3), figures(50.0, 50.0))
    assert supply_compare.main([str(deck), str(model)]) == 1


def test_log_without_a_figure_fails(runs):
    deck, model = runs
    log = model / "spec" / "model_supply" / POINT.format(flo=11550000000.0, seed=1) / "command.log"
    log.write_text("psrr_i_db = 63\npsrr_q_db = 65\n")
    with pytest.raises(MeasureError, match="no psrr_db"):
        supply_compare.collect(str(model), "model")


@pytest.mark.parametrize("garbled", ["nan(", "nan", "inf"])
def test_garbled_figure_fails(runs, garbled):
    deck, model = runs
    log = deck / "spec" / "supply" / POINT.format(flo=11550000000.0, seed=1) / "post.log"
    log.write_text(f"psrr_i_db = 66\npsrr_q_db = 64\npsrr_db = {garbled}\n")
    with pytest.raises(MeasureError, match="not a number"):
        supply_compare.collect(str(deck), "deck")


def test_folder_without_runs_fails(tmp_path, capsys):
    assert supply_compare.main([str(tmp_path), str(tmp_path)]) == 1
    assert "no runs of bench supply" in capsys.readouterr().err
