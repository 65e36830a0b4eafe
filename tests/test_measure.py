import numpy as np
import pytest

from kapwell.measure import (MeasureError, bisect, crossing_time, latency,
                             parse_figures, strike_flag, threshold_charge)


# CROSSINGS

def test_ramp_crossing_is_exact():
    time = np.linspace(0.0, 10e-9, 101)
    value = 0.18e9 * time
    assert crossing_time(time, value, 0.9) == pytest.approx(5e-9, rel=1e-6)


def test_level_scale_moves_crossing():
    time = np.linspace(0.0, 10e-9, 101)
    value = 0.18e9 * time
    assert crossing_time(time, value, 0.45) == pytest.approx(2.5e-9, rel=1e-6)


def test_rise_and_fall_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossing_time(time, value, 1.5, edge="rise") == pytest.approx(1.5)
    assert crossing_time(time, value, 1.5, edge="fall") == pytest.approx(2.5)


def test_falling_waveform_has_no_rise():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        crossing_time(time, 1.0 - time, 0.5, edge="rise")


def test_crossing_after_onset_skips_earlier_edge():
    time = np.arange(8.0)
    value = np.array([0, 2, 0, 0, 0, 2, 2, 2], dtype=float)
    assert crossing_time(time, value, 1.0, after=3.0) == pytest.approx(4.5)


def test_latency_counts_from_onset():
    time = np.linspace(0.0, 200e-9, 2001)
    flag = np.where(time > 103.2e-9, 1.8, 0.0)
    assert latency(time, flag, 100e-9, 1.8) == pytest.approx(3.2e-9, abs=0.11e-9)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        crossing_time(time, value, 0.5)


# BISECTION

def test_threshold_charge_found_within_tolerance():
    qth = threshold_charge(lambda q: q >= 57.3, 10.0, 240.0, 0.5)
    assert abs(qth - 57.3) <= 0.5


def test_threshold_charge_tells_factor_of_two():
    assert threshold_charge(lambda q: q >= 114.6, 10.0, 240.0, 0.5) > 1.9 * 57.3


def test_inverted_predicate_fails():
    with pytest.raises(MeasureError):
        threshold_charge(lambda q: q < 57.3, 10.0, 240.0, 0.5)


def test_threshold_outside_interval_fails():
    with pytest.raises(MeasureError):
        bisect(lambda q: q >= 300.0, 10.0, 240.0, 0.5)
    with pytest.raises(MeasureError):
        bisect(lambda q: q >= 5.0, 10.0, 240.0, 0.5)


# SIGNOFF OUTPUT

def test_result_line_parsed():
    figures = parse_figures("strike tt: flag=1, latency_ns=3.25, well_rest_mv=41.7", "strike")
    assert figures == {"flag": 1.0, "latency_ns": 3.25, "well_rest_mv": 41.7}


def test_flag_read_both_ways():
    assert strike_flag("strike tt: flag=1, latency_ns=3.2\n") is True
    assert strike_flag("strike tt: flag=0, well_rise_mv=15\n") is False


@pytest.mark.parametrize("output", [
    "",
    "strike tt: latency_ns=3.2\n",
    "strike tt: flag=yes\n",
    "strike tt: flag=0.5\n",
    "strike tt flag=1\n",
    "strike tt: flag=1\nstrike tt: flag=0\n",
    "strike tt: the measure t_flag found nothing\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(MeasureError):
        strike_flag(output)
