import numpy as np
import pytest

from kapwell.logic_bench import (CLOCK, SEQUENCER_COPY, BenchError, Wave, arming_schedule, check_defined,
                                 check_fail_at, check_flag_low_at_ready, check_high_through, check_never,
                                 cosim_messages, crossings, edge_after, first_after, ideal_edges, judge_bias_missing,
                                 longest_between, read_reset_report, self_test_fault)

VDD = 1.8
TIME = np.linspace(0, 1e-6, 10001)


def logic(edges, starts_high=False, level=VDD):
    """A logic waveform on TIME that toggles at each edge, with 100 ps edges."""
    points_time, points_value = [0.0], [level * starts_high]
    high = starts_high
    for edge in edges:
        points_time += [edge, edge + 100e-12]
        points_value += [level * high, level * (not high)]
        high = not high
    points_time.append(TIME[-1])
    points_value.append(points_value[-1])
    return np.interp(TIME, points_time, points_value)


def wave(**signals):
    table = {"scale": TIME}
    table.update({f"v({name})": values for name, values in signals.items()})
    return Wave(table, VDD)


def armed_wave(flag_at_ready=False):
    """A clean arming: release at 100 ns, FIRE at 285 ns, test flag, clear, and READY at 485 ns."""
    flag_edges = [288e-9, 345.5e-9] + ([440e-9] if flag_at_ready else [])
    return wave(pd=logic([100e-9], starts_high=True), rst_n=logic([20e-9]), fire=logic([285.2e-9]),
                flag=logic(flag_edges), clr=logic([285.2e-9, 345.2e-9, 385.2e-9], starts_high=True),
                ready=logic([485.2e-9]), fail=logic([]))


# WAVEFORMS

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, values, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, values, 1.0, "fall") == pytest.approx([2.5])


def test_crossings_refuse_bad_input():
    with pytest.raises(BenchError):
        crossings([0.0, 1.0], [0.0], 0.5, "rise")
    with pytest.raises(BenchError):
        crossings([0.0], [0.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_first_after_takes_the_earliest_in_either_order():
    assert first_after([3.0, 2.0, 5.0], 1.0) == 2.0
    assert first_after([5.0, 2.0, 3.0], 1.0) == 2.0
    assert first_after([5.0, 2.0, 3.0], 2.5, 4.0) == 3.0
    assert first_after([1.0, 2.0], 2.0) is None


def test_edge_after_counts_from_the_next_edge():
    edges = [5.0, 25.0, 45.0, 65.0]
    assert edge_after(edges, 10.0, 1) == 25.0
    assert edge_after(list(reversed(edges)), 10.0, 3) == 65.0
    with pytest.raises(BenchError):
        edge_after(edges, 10.0, 4)


def test_longest_between_picks_the_longest_run_in_either_order():
    time = np.arange(10.0)
    short_first = np.array([0, 1, 0, 0, 1, 1, 1, 0, 0, 0], float)
    long_first = np.array([0, 1, 1, 1, 0, 0, 1, 0, 0, 0], float)
    assert longest_between(time, short_first, 0.5, 1.5) == (2.0, 4.0)
    assert longest_between(time, long_first, 0.5, 1.5) == (2.0, 1.0)
    assert longest_between(time, long_first, 0.5, 1.5, start=4.0) == (0.0, 6.0)
    assert longest_between(time, np.zeros(10), 0.5, 1.5) == (0.0, None)


# RULES

def test_arming_schedule_of_a_normal_arming():
    edges = ideal_edges(700e-9)
    steps = arming_schedule(edges, 100e-9, 170.7e-9)
    assert steps["settle"] == pytest.approx(225e-9)
    assert steps["fire"] == pytest.approx(285e-9)
    assert steps["clear"] == pytest.approx(345e-9)
    assert steps["check"] == pytest.approx(385e-9)
    assert steps["ready"] == pytest.approx(485e-9)


def test_arming_schedule_waits_for_a_late_test_flag():
    edges = ideal_edges(700e-9)
    steps = arming_schedule(edges, 100e-9, 170.7e-9, flag_time=310e-9)
    assert steps["clear"] == pytest.approx(365e-9)
    assert steps["ready"] == pytest.approx(505e-9)
    with pytest.raises(BenchError):
        arming_schedule(edges, 100e-9, 170.7e-9, flag_time=380e-9)
    with pytest.raises(BenchError):
        arming_schedule(ideal_edges(300e-9), 100e-9, 170.7e-9)


# CHECKS

def test_self_test_accepts_a_clean_arming():
    assert self_test_fault(armed_wave(), 485.25e-9) is None


def test_self_test_refuses_ready_without_a_test_flag():
    clean = armed_wave()
    clean.table["v(flag)"] = logic([])
    assert "test charge" in self_test_fault(clean, 485.25e-9)


def test_self_test_refuses_a_short_check():
    early = armed_wave()
    early.table["v(ready)"] = logic([405.2e-9])
    assert "check" in self_test_fault(early, 405.25e-9)


def test_flag_at_ready():
    assert check_flag_low_at_ready(armed_wave(), 100e-9)[0]
    assert not check_flag_low_at_ready(armed_wave(flag_at_ready=True), 100e-9)[0]


def test_fail_timing_window():
    failing = wave(fail=logic([285.3e-9]))
    assert check_fail_at(failing, 100e-9, 285.1e-9, "bias wait")[0]
    assert not check_fail_at(failing, 100e-9, 265.1e-9, "bias wait")[0]
    assert not check_fail_at(wave(fail=logic([])), 100e-9, 285.1e-9, "bias wait")[0]


def test_high_through_catches_a_fall_inside_the_window():
    held = wave(hold=logic([], starts_high=True))
    assert check_high_through(held, "hold", 100e-9, TIME[-1])[0]
    dropped = wave(hold=logic([305.2e-9], starts_high=True))
    passed, detail = check_high_through(dropped, "hold", 100e-9, TIME[-1])
    assert not passed and "HOLD low at 305.3 ns" in detail
    assert check_high_through(dropped, "hold", 100e-9, 300e-9)[0]
    assert not check_high_through(held, "hold", 100e-9, 110e-9)[0]


def bias_missing_wave(hold_edges):
    """Release at 100 ns, no BIAS_OK, FAIL at the bias timeout at 285 ns."""
    clock = logic(list(np.arange(5e-9, TIME[-1], CLOCK / 2)))
    return wave(clk=clock, pd=logic([100e-9], starts_high=True), rst_n=logic([20e-9]),
                hold=logic(hold_edges, starts_high=True), fail=logic([285.3e-9]), ready=logic([]), fire=logic([]))


def test_bias_missing_wants_hold_high_in_failed():
    checks = {name: passed for name, passed, _ in judge_bias_missing(bias_missing_wave([]))}
    assert all(checks.values()) and "HOLD high through FAILED" in checks
    opened = {name: passed for name, passed, _ in judge_bias_missing(bias_missing_wave([285.3e-9]))}
    assert not opened["HOLD high through FAILED"]
    assert opened["FAIL at the bias timeout"]


def test_never_sees_a_level_held_from_the_start():
    assert not check_never(wave(ready=logic([], starts_high=True)), "ready")[0]
    assert check_never(wave(ready=logic([500e-9])), "ready", 0.0, 400e-9)[0]


def test_defined_outputs_catch_a_held_unknown_level():
    defined = {name: logic([300e-9]) for name in ("hold_src", "fire_src", "clr_src", "ready", "fail")}
    assert check_defined(wave(**defined))[0]
    unknown = dict(defined, fail=np.where((TIME > 200e-9) & (TIME < 220e-9), VDD / 2, 0.0))
    passed, detail = check_defined(wave(**unknown))
    assert not passed and "fail" in detail


def test_missing_vector_raises():
    with pytest.raises(BenchError):
        wave(ready=logic([])).rises("fail")


def test_clock_period_matches_the_ideal_edges():
    assert np.diff(ideal_edges(200e-9)) == pytest.approx(CLOCK)


# RESET REPORT

REPORT = """case power_on x_or_z 0 ready 1
case unknown_inputs x_or_z 3 ready 0
cases 2 x_or_z 3
sequencer_reset_tb.sv:96: $finish called at 1800000 (1ps)
"""


def test_reset_report_known_answer():
    cases, total = read_reset_report(REPORT)
    assert cases == {"power_on": (0, True), "unknown_inputs": (3, False)}
    assert total == 3


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("cases 2 x_or_z 3\n", ""),
    REPORT.replace("x_or_z 3 ready 0", "x_or_z three ready 0"),
    REPORT.replace("cases 2 x_or_z 3", "cases 2 x_or_z 4"),
    REPORT.replace("cases 2", "cases 3"),
    REPORT + "cases 2 x_or_z 3\n",
    REPORT + "case power_on x_or_z 0 ready 1\n",
    REPORT + "VCD warning: something else\n",
])
def test_reset_report_refuses_missing_or_garbled_lines(text):
    with pytest.raises(BenchError):
        read_reset_report(text)


# CO-SIMULATION LOG

def test_cosim_messages_name_the_sequencer_only():
    log = f"Note: a line\n{SEQUENCER_COPY}: Unable to open input file.\nother: syntax error\n"
    assert cosim_messages(log) == [f"{SEQUENCER_COPY}: Unable to open input file."]
    assert cosim_messages("No. of Data Rows : 7762\n") == []
