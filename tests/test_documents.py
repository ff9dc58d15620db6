# ---------------------------------------------------------------------------
# test_documents.py  figures in the README and datasheet prose name their run
# ---------------------------------------------------------------------------
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOCUMENTS = ("README.md", os.path.join("doc", "datasheet.rst"))

UNIT = (r"(?:dBm|dB|degrees|deg|mV|V|mW|mA|uA|GHz|MHz|kHz|Hz|Gohm|kohm|mohm|ohm|pF|fF|nH|pH|ns|ps|us"
        r"|CPU-minutes|minutes|min|s|C|%)")
FIGURE = re.compile(r"(?<![\w.])(-?\d+(?:\.\d+)?)\s?(" + UNIT + r")(?![\w])")

# "run CI-1ca7f8a", "runs band-rx-tt-1c7513d", "commit 1ca7f8a", "commits 1ca7f8a and ..."
RUN = re.compile(r"\b(?:[Rr]uns?|[Cc]ommits?)\s+`?(?:[A-Za-z][\w.]*-)*[0-9a-f]{7}\b")

# The generated results block of the README; the datasheet's tables are a file of their own.
GENERATED = re.compile(r"<!-- results: begin.*?<!-- results: end -->", re.DOTALL)

# Figures that no run makes: the specification's ranges, conditions and
# limits, testbench settings, component values and estimates, and the CI's
# limits. Any other figure with a unit stands in a paragraph or table that
# names the run that made it.
CONDITIONS = {
    # bands, LO ranges, span and the LO points of the rows
    "5 GHz", "5.725 GHz", "5.825 GHz", "5.15 GHz", "5.35 GHz", "5.85 GHz", "5.17 GHz", "5.33 GHz",
    "11.45 GHz", "11.55 GHz", "11.65 GHz", "10.30 GHz", "10.50 GHz", "10.70 GHz", "11.70 GHz",
    "9.5 GHz", "12.5 GHz", "1 GHz", "30 GHz", "40 GHz", "0.1 GHz",
    # supply, temperature and the specification's limits
    "2.3 V", "2.5 V", "2.7 V", "-40 C", "27 C", "85 C", "1.5 V", "18 dB", "-9 dB", "4.5 dB", "0.4 dB",
    "3.7 deg", "3.7 degrees", "40 dB", "70 mW", "30 dBm", "1 mV", "90 degrees", "180 degrees",
    # limits of the power-down rows
    "1 %", "1 us", "10 uA", "20 mV", "0 dBm", "1.6 V", "0.45 V",
    # testbench stimulus and loads
    "50 ohm", "100 fF", "300 mV", "0.3 V", "0.6 V", "20 MHz", "10 mV", "100 uA", "-50 dBm", "-40 dBm",
    "1 pF", "10 kohm", "0 V", "50 %",
    # component values and estimates stated by the design
    "111 pH", "60 mohm", "300 ohm", "1 nH", "0.5 ohm", "9.6 pF", "1 Gohm",
    # testbench steps, settling and windows
    "1 ps", "2 ps", "3 ps", "4 ps", "3 ns", "5 ns", "7 ns", "10 ns", "30 ns", "50 ns",
    # the CI's limits and the machines' clocks
    "120 minutes", "100 CPU-minutes", "230 CPU-minutes", "2.0 GHz",
}


def blocks(text):
    """Paragraphs of a document, each table joined to the paragraph that introduces it."""
    text = GENERATED.sub("", text)
    paragraphs, lines = [], []
    for line in text.splitlines() + [""]:
        if line.strip():
            lines.append(line)
            continue
        if lines:
            paragraphs.append(lines)
            lines = []
    joined = []
    for paragraph in paragraphs:
        table = paragraph[0].lstrip().startswith(("|", "==", "+-"))
        if table and joined:
            joined[-1] = joined[-1] + paragraph
        else:
            joined.append(paragraph)
    return [" ".join(line.strip() for line in paragraph) for paragraph in joined]


def unnamed_figures(text):
    """(figure, paragraph) of every result figure in a paragraph that names no run."""
    found = []
    for block in blocks(text):
        if RUN.search(block):
            continue
        for value, unit in FIGURE.findall(block):
            figure = f"{value} {unit}"
            if figure not in CONDITIONS:
                found.append((figure, block))
    return found


# ---------------------------------------------------------------------------
# The checker on known text
# ---------------------------------------------------------------------------

def test_a_figure_with_no_run_is_found():
    text = "The gain reads 24.50 dB at tt.\n\nThe supply is 2.5 V.\n"
    assert [figure for figure, _ in unnamed_figures(text)] == ["24.50 dB"]


@pytest.mark.parametrize("naming", ["(run CI-1ca7f8a)", "on commit 1ca7f8a", "in runs band-rx-tt-1c7513d",
                                    "(commits a9efaf9 and 98c1ca0)"])
def test_a_figure_beside_its_run_passes(naming):
    assert unnamed_figures(f"The gain reads 24.50 dB at tt {naming}.\n") == []


def test_a_run_of_another_paragraph_does_not_count():
    text = "The gain reads 24.50 dB at tt.\n\nRun CI-1ca7f8a made the table.\n"
    assert [figure for figure, _ in unnamed_figures(text)] == ["24.50 dB"]


def test_a_table_takes_the_run_of_its_introduction():
    text = ("Run CI-1ca7f8a gave the figures below.\n\n"
            "| Deck | CPU |\n|---|---|\n| rx | 47.7 s |\n\n"
            "A later note reads 12.0 mW.\n")
    assert [figure for figure, _ in unnamed_figures(text)] == ["12.0 mW"]


def test_the_generated_block_is_left_out():
    text = ("<!-- results: begin, written by make datasheet -->\n| gain | 23.75 dB |\n"
            "<!-- results: end -->\nThe power is 48 mW.\n")
    assert [figure for figure, _ in unnamed_figures(text)] == ["48 mW"]


@pytest.mark.parametrize("text, figures", [
    ("a swing of -0.35 V and 1.2 nH", ["-0.35 V", "1.2 nH"]),
    ("Q = 12 and 5.8GHz", ["5.8 GHz"]),
    ("version 1.6c and x2 V", []),
])
def test_figures_and_units_are_read(text, figures):
    assert [figure for figure, _ in unnamed_figures(text)] == figures


# ---------------------------------------------------------------------------
# The documents
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", DOCUMENTS)
def test_every_figure_of_the_prose_names_its_run(name):
    path = os.path.join(ROOT, name)
    with open(path) as handle:
        text = handle.read()
    assert text.strip(), f"{name} is empty"
    found = unnamed_figures(text)
    assert not found, f"{name}: figures with no run named beside them: " + "; ".join(
        f"{figure} in '{block[:80]}...'" for figure, block in found[:10])
