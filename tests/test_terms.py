import math

import numpy as np
import pytest

from kapwell.measure import MeasureError
from kapwell.model_bench import BenchError
from kapwell.terms import COLUMNS, decay_time, parse_result, spare_current, terms

ONSET = 100e-9


def well_wave(tau, rest=0.08, peak=0.015):
    time = np.linspace(0, 160e-9, 16001)
    well = np.full_like(time, rest)
    after = time >= ONSET
    well[after] += peak * np.exp(-(time[after] - ONSET) / tau)
    return time, well


@pytest.mark.parametrize("tau", [1.5e-9, 4.5e-9])
def test_decay_time_of_an_exponential(tau):
    time, well = well_wave(tau)
    assert decay_time(time, well, ONSET) == pytest.approx(tau, rel=0.01)


def test_decay_time_tells_slow_from_fast():
    fast = decay_time(*well_wave(1e-9), ONSET)
    slow = decay_time(*well_wave(3e-9), ONSET)
    assert slow / fast == pytest.approx(3, rel=0.02)


def test_decay_time_needs_a_rise():
    time, well = well_wave(2e-9, peak=-0.01)
    with pytest.raises(MeasureError):
        decay_time(time, well, ONSET)


def test_spare_current_at_the_trip():
    voltage = np.linspace(0.4, 1.8, 15)
    current = 8e-6 - 4e-6 * (voltage - 0.4)
    assert spare_current(voltage, current, 0.9) == pytest.approx(6e-6)
    with pytest.raises(BenchError):
        spare_current(voltage, current - 20e-6, 0.9)


def test_terms_split():
    node, drain = terms(1.4, 0.9, 40e-15, 55e-15)
    assert node == pytest.approx(20e-15)
    assert drain == pytest.approx(35e-15)
    with pytest.raises(BenchError):
        terms(0.9, 1.4, 40e-15, 55e-15)


def result_line(corner, skip=None):
    items = [f"{name}={index + 1.5}" for index, (name, _) in enumerate(COLUMNS) if name != skip]
    return f"terms {corner}: " + ", ".join(items)


def test_parse_result_reads_every_figure():
    figures = parse_result("noise\n" + result_line("ss_hot") + "\nNot a sign-off.\n", "ss_hot")
    assert figures["i_spare_ua"] == 1.5
    assert figures["drain_share_pct"] == len(COLUMNS) + 0.5


@pytest.mark.parametrize("output", [
    "",
    result_line("tt"),
    result_line("ss_hot", skip="tau_ns"),
    result_line("ss_hot").replace("tau_ns=2.5", "tau_ns=fast"),
    result_line("ss_hot") + "\n" + result_line("ss_hot"),
])
def test_parse_result_fails_on_missing_or_garbled_output(output):
    with pytest.raises(BenchError):
        parse_result(output, "ss_hot")
