# ---------------------------------------------------------------------------
# supply_compare.py  model supply rejection against the supply deck
# ---------------------------------------------------------------------------
"""Per-sample supply rejection of the supply deck and of the model, side by side."""

import argparse
import math
import os
import re
import statistics
import sys

from tacrx.measure import MeasureError

FIGURES = ("psrr_i_db", "psrr_q_db", "psrr_db")
LOGS    = {"deck": ("supply", "post.log"), "model": ("model_supply", "command.log")}
VALUE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def point_of(name):
    """(LO in Hz, LO level in V, seed) of a signoff run folder, or None for a run without a seed."""
    flo = re.search(r"(?:^|_)flo_([0-9.eE+-]+?)(?:_|$)", name)
    level = re.search(r"(?:^|_)lo_emf_([0-9.eE+-]+?)(?:_|$)", name)
    seed = re.search(r"_sample_(\d+)$", name)
    if not flo or not level:
        raise MeasureError(f"run folder {name} names no flo and lo_emf")
    if not seed:
        return None
    return float(flo.group(1)), float(level.group(1)), int(seed.group(1))


def read_figures(path):
    """The psrr figures printed in one run's log."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such log")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = VALUE.match(line)
            if match and match.group(1) in FIGURES:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {match.group(1)} = {match.group(2)} is not a number")
                found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def collect(folder, kind):
    """{(flo, level, seed): figures} of every sample run under a signoff sim folder."""
    bench, log = LOGS[kind]
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise MeasureError(f"{runs}: no runs of bench {bench}")
    found = {}
    for name in sorted(os.listdir(runs)):
        point = point_of(name)
        if point is not None:
            found[point] = read_figures(os.path.join(runs, name, log))
    if not found:
        raise MeasureError(f"{runs}: no sample runs")
    return found


def compare(deck, model):
    """Rows of (flo, level, seed, deck figures, model figures, difference), model less deck."""
    if set(deck) != set(model):
        only = sorted(set(deck) ^ set(model))
        raise MeasureError(f"the deck and the model ran other samples: {only[:4]}")
    return [(*point, deck[point], model[point], model[point]["psrr_db"] - deck[point]["psrr_db"])
            for point in sorted(deck)]


def summary(rows):
    """Per LO and level: worst and median of each side and the largest difference in magnitude."""
    groups = {}
    for flo, level, _, deck, model, difference in rows:
        groups.setdefault((flo, level), []).append((deck["psrr_db"], model["psrr_db"], difference))
    result = {}
    for key, values in groups.items():
        decks, models, differences = zip(*values)
        result[key] = {"deck_worst": min(decks), "model_worst": min(models),
                       "deck_median": statistics.median(decks), "model_median": statistics.median(models),
                       "largest_difference": max(differences, key=abs)}
    return result


def report(rows, stream=sys.stdout):
    stream.write(f"{'LO GHz':>7} {'level V':>7} {'sample':>6}  {'deck I':>7} {'deck Q':>7} {'deck':>7}  "
                 f"{'model I':>7} {'model Q':>7} {'model':>7}  {'diff':>6}\n")
    for flo, level, seed, deck, model, difference in rows:
        stream.write(f"{flo / 1e9:7.3f} {level:7.2f} {seed:6d}  {deck['psrr_i_db']:7.2f} {deck['psrr_q_db']:7.2f} "
                     f"{deck['psrr_db']:7.2f}  {model['psrr_i_db']:7.2f} {model['psrr_q_db']:7.2f} "
                     f"{model['psrr_db']:7.2f}  {difference:+6.2f}\n")
    for (flo, level), entry in summary(rows).items():
        stream.write(f"LO {flo / 1e9:.3f} GHz, {level:g} V: worst deck {entry['deck_worst']:.2f} dB, "
                     f"worst model {entry['model_worst']:.2f} dB, median deck {entry['deck_median']:.2f} dB, "
                     f"median model {entry['model_median']:.2f} dB, largest difference "
                     f"{entry['largest_difference']:+.2f} dB\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacrx.supply_compare")
    parser.add_argument("deck", help="signoff sim folder of the supply bench")
    parser.add_argument("model", help="signoff sim folder of the model_supply bench")
    args = parser.parse_args(argv)
    try:
        report(compare(collect(args.deck, "deck"), collect(args.model, "model")))
    except MeasureError as error:
        sys.stderr.write(f"supply_compare: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
