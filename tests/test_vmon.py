import math
import pathlib

import pytest

from kapwell.measure import MeasureError
from kapwell.vmon import (Record, Step, largest_quiet, latency_margin, read_result, step_margin, table,
                          worst)

CASES = pathlib.Path(__file__).parent / "cases"


# SIGNOFF OUTPUT

def test_flag_before_strike_reads_as_negative_latency():
    # a 40 mV VMON rise 20 ns before a 120 fC strike at tt, as signoff sim printed it
    output = (CASES / "strike_vmon_step_output.txt").read_text()
    assert read_result(output) == (True, pytest.approx(-16.115))


def test_flag_before_strike_without_latency_reads_as_before_the_strike():
    # a 100 mV VMON rise at tt with no strike; the bench prints flag_early = 1 and no latency
    output = (CASES / "strike_vmon_early_output.txt").read_text()
    flagged, latency = read_result(output)
    assert flagged and latency == -math.inf


def test_flag_before_strike_is_written_as_such():
    records = [Record("tt", Step(25, 26), Step(100, None), -math.inf, 3.0)]
    assert "before the strike (tt)" in table(records)


def test_quiet_run_has_no_latency():
    assert read_result("strike tt q_fc=0.0 vstep_mv=15.0: node_drop_mv=142.84, flag=0\n") == (False, None)


@pytest.mark.parametrize("output", [
    "",
    "strike tt: node_drop_mv=142.84\n",
    "strike tt: flag=0.5\n",
    "strike tt: flag=1\n",
    "strike tt: flag=1, flag_early=0\n",
    "strike tt: flag=1, latency_ns=nan\n",
    "strike tt: flag=1, latency_ns=fast\n",
    "strike tt: flag=0\nstrike tt: flag=0\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(MeasureError):
        read_result(output)


# SEARCH

def test_largest_quiet_step_found_to_one_millivolt():
    calls = []

    def flags_at(step):
        calls.append(step)
        return step >= 23

    assert largest_quiet(flags_at, 0, 100) == Step(22, 23)
    assert len(calls) <= 9


def test_largest_quiet_step_tells_factor_of_two():
    assert largest_quiet(lambda step: step >= 46, 0, 100) == Step(45, 46)


def test_quiet_over_whole_interval():
    assert largest_quiet(lambda step: False, 0, 100) == Step(100, None)


@pytest.mark.parametrize("flags_at, low, high", [
    (lambda step: True, 0, 100),
    (lambda step: step >= 23, 50, 10),
    (lambda step: step >= 23, 0, 100.0),
])
def test_bad_search_fails(flags_at, low, high):
    with pytest.raises(MeasureError):
        largest_quiet(flags_at, low, high)


# WORST CORNER

def record(corner, up_mv, latency_fall_ns):
    return Record(corner, Step(up_mv, up_mv + 1), Step(100, None), 2.9, latency_fall_ns)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_is_smallest_in_either_order(order):
    records = [record("tt", 27, 3.1), record("ff_hot", 12, 2.4)][::order]
    assert worst(records, lambda item: step_margin(item.up)).corner == "ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_latency_is_longest_in_either_order(order):
    records = [record("tt", 27, 3.1), record("ss_cold", 40, 4.53)][::order]
    assert worst(records, lambda item: latency_margin(item.latency_fall_ns)).corner == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_missed_strike_is_worse_than_any_latency(order):
    records = [record("tt", 27, 4.9), record("ss_cold", 40, None)][::order]
    assert worst(records, lambda item: latency_margin(item.latency_fall_ns)).corner == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_flag_before_strike_is_worse_than_any_latency(order):
    records = [record("ss_cold", 40, 5.58), record("tt", 27, -16.1)][::order]
    assert worst(records, lambda item: latency_margin(item.latency_fall_ns)).corner == "tt"


def test_step_quiet_to_the_bound_is_never_worst():
    records = [Record("tt", Step(100, None), Step(100, None), 2.9, 3.0), record("ff_hot", 80, 2.4)]
    assert worst(records, lambda item: step_margin(item.up)).corner == "ff_hot"


def test_table_names_the_worst_corners():
    last = table([record("tt", 27, 3.1), record("ss_cold", 40, None), record("ff_hot", 12, 2.4)]).splitlines()[-1]
    assert last.split()[:3] == ["worst", "12", "(ff_hot)"]
    assert ">= 100 (every corner)" in last
    assert "no flag (ss_cold)" in last


@pytest.mark.parametrize("order", [1, -1])
def test_table_names_every_corner_of_a_tie(order):
    records = [record("ss_hot", 25, 5.47), record("tt", 27, 3.55), record("ff_hot", 25, 2.33)][::order]
    last = table(records).splitlines()[-1]
    corners = ("ss_hot, ff_hot" if order == 1 else "ff_hot, ss_hot")
    assert f"25 ({corners})" in last
    assert "5.47 (ss_hot)" in last


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        table([])
