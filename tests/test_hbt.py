# ---------------------------------------------------------------------------
# test_hbt.py  known-answer tests of the device-table extraction
# ---------------------------------------------------------------------------
import math

import pytest

from tacrx import hbt
from tacrx.hbt import TableError


def factor(source, fmin, rn, yopt):
    admittance = 1 / complex(*source)
    return fmin + rn / admittance.real * abs(admittance - yopt) ** 2


@pytest.mark.parametrize("fmin, rn, yopt", [
    (1.20, 20.0, complex(0.010, -0.005)),
    (1.05, 60.0, complex(0.004, 0.002)),
])
def test_noise_parameters_recovered(fmin, rn, yopt):
    factors = [factor(source, fmin, rn, yopt) for source in hbt.SOURCES]
    got_fmin, got_rn, got_gopt, got_bopt = hbt.noise_parameters(hbt.SOURCES, factors)
    assert got_fmin == pytest.approx(fmin, rel=1e-6)
    assert got_rn == pytest.approx(rn, rel=1e-6)
    assert got_gopt == pytest.approx(yopt.real, rel=1e-6)
    assert got_bopt == pytest.approx(yopt.imag, rel=1e-6)


def test_noise_resistance_of_twice_the_size_is_seen():
    yopt = complex(0.01, -0.005)
    one = hbt.noise_parameters(hbt.SOURCES, [factor(s, 1.2, 20.0, yopt) for s in hbt.SOURCES])
    two = hbt.noise_parameters(hbt.SOURCES, [factor(s, 1.2, 40.0, yopt) for s in hbt.SOURCES])
    assert two[1] / one[1] == pytest.approx(2.0, rel=1e-6)


def test_noise_figure_of_a_noiseless_device_is_one_at_any_temperature():
    for temperature in (233.15, 300.15, 358.15):
        density = math.sqrt(4 * hbt.BOLTZMANN * temperature * 50.0)
        assert hbt.noise_figure(density, 50.0, temperature) == pytest.approx(1.0, abs=1e-12)


def test_noise_figure_of_equal_device_noise_is_3_db():
    density = math.sqrt(2 * 4 * hbt.BOLTZMANN * hbt.T0 * 50.0)
    assert 10 * math.log10(hbt.noise_figure(density, 50.0, hbt.T0)) == pytest.approx(3.0103, abs=1e-4)


def test_parse_reads_tagged_rows():
    rows = hbt.parse("noise\npoint 0 1e-3 2e-3\npoint 1 3e-3 4e-3\nother 5\n", "point", 2)
    assert rows == {0: [1e-3, 2e-3], 1: [3e-3, 4e-3]}


def test_parse_refuses_a_short_row():
    with pytest.raises(TableError, match="unparsed"):
        hbt.parse("point 0 1e-3\n", "point", 2)


def test_negative_noise_resistance_is_refused():
    yopt = complex(0.01, -0.005)
    factors = [2.0 - 10 * factor(s, 1.2, 20.0, yopt) for s in hbt.SOURCES]
    with pytest.raises(TableError):
        hbt.noise_parameters(hbt.SOURCES, factors)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(TableError):
        hbt.run("broken deck\nXQ c b 0 0 no_such_device\n.control\nop\n.endc\n.end\n", str(tmp_path))
