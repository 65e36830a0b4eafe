import math
import re

import numpy as np
import pytest

from kapwell.model_bench import (CLEAR_AFTER, PUBLISHED, RESET_SINK, ROOT, SERVO_STEP, BenchError, Event, Wake,
                                 balance_clamp, clip_range, fit_input, fit_lag, fit_node, floor_current, freeze_times,
                                 injector_admittance, joined, judge_record, logic_wave, node_current, printed_values,
                                 read_table, recovery_time, reset_time, restorer_probes, sink_limit,
                                 sleep_wake_schedule, strike_points, sweep_segments, threshold_search)

VDD = 1.8


# FITS

def test_input_fit_returns_the_poles_it_was_given():
    freq = np.logspace(5, 9.7, 95)
    omega = 2 * np.pi * freq
    admittance = (1j * omega * 190e-15 + injector_admittance(omega, 111e-15, 2.9e3)
                  + 0.75e-3 / ((1 + 1j * omega * 1.2e-9) * (1 + 1j * omega * 0.35e-9)))
    g, c, tau_1, tau_2, residual = fit_input(freq, admittance, 111e-15, 2.9e3)
    assert g == pytest.approx(0.75e-3, rel=1e-3)
    assert c == pytest.approx(190e-15, rel=0.03)
    assert tau_1 == pytest.approx(1.2e-9, rel=0.03)
    assert tau_2 == pytest.approx(0.35e-9, rel=0.03)
    assert residual < 0.01


def test_input_fit_orders_the_poles():
    freq = np.logspace(5, 9.7, 95)
    omega = 2 * np.pi * freq
    admittance = 1j * omega * 100e-15 + 1e-3 / ((1 + 1j * omega * 0.2e-9) * (1 + 1j * omega * 2e-9))
    _, _, tau_1, tau_2, _ = fit_input(freq, admittance, 0.0, 1.0)
    assert tau_1 == pytest.approx(2e-9, rel=0.03)
    assert tau_2 == pytest.approx(0.2e-9, rel=0.03)


def test_input_fit_refuses_a_negative_conductance():
    freq = np.logspace(5, 9, 10)
    with pytest.raises(BenchError):
        fit_input(freq, -1e-3 + 1j * 2 * np.pi * freq * 1e-13, 0.0, 1.0)


def test_lag_fit():
    freq = np.logspace(6, 9.5, 50)
    ratio = 1 / (1 + 2j * np.pi * freq * 0.12e-9)
    tau, residual = fit_lag(freq, ratio)
    assert tau == pytest.approx(0.12e-9, rel=0.01)
    assert residual < 1e-3


def test_node_fit_returns_the_clamp_it_was_given():
    voltage = np.arange(0.4, 1.8, 0.005)
    current = node_current(voltage, 15e-6, 8e-6, 1.37, 0.068, VDD)
    i_up, v_slope, error = fit_node(voltage, current, 0.85, 1.37, 8e-6, VDD)
    assert i_up == pytest.approx(15e-6, rel=0.01)
    assert v_slope == pytest.approx(0.068, rel=0.03)
    assert error < 0.01


def test_node_fit_needs_points_near_rest():
    voltage = np.array([0.4, 0.5, 0.6])
    with pytest.raises(BenchError):
        fit_node(voltage, voltage * 0, 0.85, 1.37, 8e-6, VDD)


def test_sink_limit_through_a_bent_point():
    i_max = 50e-6
    linear = 200e-6
    assert sink_limit(i_max * math.tanh(linear / i_max), linear) == pytest.approx(i_max, rel=1e-3)


def test_sink_limit_of_a_straight_sink_is_far_away():
    assert sink_limit(230e-6, 230e-6) >= 100 * 230e-6 * 0.999


# THRESHOLD SEARCH

def counted(threshold):
    """Flags of an ideal detector, with the rounds asked for."""
    rounds = []

    def flags_at(charges):
        rounds.append(list(charges))
        return [charge >= threshold for charge in charges]
    return flags_at, rounds


def test_search_inside_its_window_takes_two_rounds():
    flags_at, rounds = counted(54.3)
    assert threshold_search(flags_at, 47.0, 62.0, 1.0, 4, (10, 160)) == pytest.approx(54.3, abs=0.5)
    assert len(rounds) == 2 and all(len(charges) == 4 for charges in rounds)


@pytest.mark.parametrize("threshold", [11.2, 20.6, 33.0, 70.4, 101.9, 159.5])
def test_search_widens_either_way(threshold):
    flags_at, rounds = counted(threshold)
    assert threshold_search(flags_at, 40.0, 55.0, 1.0, 4, (10, 160)) == pytest.approx(threshold, abs=0.5)
    asked = [charge for charges in rounds for charge in charges]
    assert min(asked) >= 10 and max(asked) <= 160
    assert len(asked) == len(set(asked))


def test_search_over_the_whole_range_matches_the_old_ends():
    flags_at, rounds = counted(68.0)
    assert threshold_search(flags_at, 10.0, 160.0, 1.0, 2, (10, 160)) == pytest.approx(68.0, abs=0.5)
    assert rounds[0] == [10.0, 160.0]


@pytest.mark.parametrize("threshold", [5.0, 10.0, 170.0])
def test_search_without_a_threshold_in_the_limits_fails(threshold):
    flags_at, _ = counted(threshold)
    with pytest.raises(BenchError):
        threshold_search(flags_at, 40.0, 55.0, 1.0, 4, (10, 160))


def test_search_fails_on_flags_out_of_order():
    with pytest.raises(BenchError, match="out of order"):
        threshold_search(lambda charges: [charge < 50 for charge in charges], 40.0, 55.0, 1.0, 4, (10, 160))


@pytest.mark.parametrize("window", [(55.0, 40.0), (40.0, 40.0), (float("nan"), 55.0), (5.0, 55.0), (40.0, 170.0)])
def test_search_refuses_a_garbled_window(window):
    flags_at, rounds = counted(50.0)
    with pytest.raises(BenchError):
        threshold_search(flags_at, *window, 1.0, 4, (10, 160))
    assert rounds == []


def test_search_refuses_a_short_answer():
    with pytest.raises(BenchError):
        threshold_search(lambda charges: [True], 40.0, 55.0, 1.0, 4, (10, 160))


# NODE SWEEP PIECES

@pytest.mark.parametrize("stop", [1.62, 1.8, 1.98])
def test_sweep_pieces_cover_the_grid_once(stop):
    pieces = sweep_segments(0.4, stop, 0.005, 3)
    grid = np.concatenate([np.arange(round((last - first) / 0.005) + 1) * 0.005 + first for first, last in pieces])
    assert grid == pytest.approx(np.arange(round((stop - 0.4) / 0.005) + 1) * 0.005 + 0.4)
    assert pieces[-1][1] == stop


def test_sweep_off_its_grid_fails():
    with pytest.raises(BenchError):
        sweep_segments(0.4, 1.8012, 0.005, 3)


def piece(first, count):
    scale = first + 0.005 * np.arange(count)
    return {"scale": scale, "i(vforce_node)": scale * 1e-6}


def test_joined_pieces():
    table = joined([piece(0.4, 3), piece(0.415, 2)], 0.005)
    assert table["scale"] == pytest.approx([0.4, 0.405, 0.41, 0.415, 0.42])


@pytest.mark.parametrize("pieces", [[piece(0.4, 3), piece(0.42, 2)], [piece(0.4, 3), piece(0.41, 2)],
                                    [piece(0.415, 2), piece(0.4, 3)], [piece(0.4, 3), {"scale": np.array([0.415])}]])
def test_pieces_with_a_gap_overlap_or_other_columns_fail(pieces):
    with pytest.raises(BenchError):
        joined(pieces, 0.005)


# RESTORER

BLOCKS = ("bias", "conveyor", "comparator", "flag_latch", "injector")


def schematic_netlist():
    return "\n".join((ROOT / "circuits" / f"{block}.spice").read_text() for block in BLOCKS)


def test_probes_find_the_clamp_and_the_servoed_units():
    clamp, servoed, saved, nets = restorer_probes(schematic_netlist())
    # the floor detector's small clamp beside the main one draws from IOUT too
    assert clamp == ("abs(@m.xcomparator_top.xclamp.msky130_fd_pr__pfet_01v8[id])"
                     " + abs(@m.xcomparator_top.xcls.msky130_fd_pr__pfet_01v8[id])")
    assert servoed.count("abs(") == 5
    assert all(f"xconveyor_top.xcontrol.xrs{unit}." in servoed for unit in range(1, 6))
    assert len(saved) == 7
    assert nets == {"fall": "v(xcomparator_top.fall)", "frzb": "v(xcomparator_top.frzb)"}


def test_probes_find_a_clamp_with_drain_and_source_swapped():
    text = schematic_netlist().replace("XCLAMP CD ICMP IOUT VDDA", "XCLAMP IOUT ICMP CD VDDA")
    assert "xclamp" in restorer_probes(text)[0]


@pytest.mark.parametrize("pattern, replacement", [(r"(XCLAMP CD|XCLS FS) ICMP IOUT", r"\1 ICMP VDDA"),
                                                  (r"(XRS\d IOUT) VREP", r"\1 ICONV"), (r"\bFRZB\b", "FREEZE_B")])
def test_probes_missing_a_part_fail(pattern, replacement):
    text, count = re.subn(pattern, replacement, schematic_netlist())
    assert count
    with pytest.raises(BenchError):
        restorer_probes(text)


def servo_step(tau, before=6.3e-6, onset=20e-9):
    """Clamp current of a first-order servo after SERVO_STEP is sunk at onset."""
    time = np.arange(0, onset + 8 * tau, 0.5e-9)
    current = np.where(time < onset, before, before - SERVO_STEP * np.exp(-(time - onset) / tau))
    return time, current


@pytest.mark.parametrize("tau", [22e-9, 210e-9])
def test_recovery_time_of_a_first_order_servo(tau):
    time, current = servo_step(tau)
    assert recovery_time(time, current, 20e-9) == pytest.approx(tau, rel=0.02)


def test_recovery_without_a_dip_or_a_return_fails():
    time, current = servo_step(22e-9)
    with pytest.raises(BenchError, match="fell only"):
        recovery_time(time, np.full_like(time, 6.3e-6), 20e-9)
    held = np.where(time < 20e-9, 6.3e-6, 5.3e-6)
    with pytest.raises(BenchError, match="did not recover"):
        recovery_time(time, held, 20e-9)


ZERO = 3.0e-6


def reset_wave(tau, swing=2.0e-6, onset=20.05e-9, stop=140e-9):
    """Servoed units' current returning first-order to ZERO from FIRE's fall, with a kick up at the edge."""
    time = np.arange(0, stop, 0.1e-9)
    current = np.where(time < onset, ZERO + swing, ZERO + swing * np.exp(-(time - onset) / tau))
    current += np.where((time >= onset) & (time < onset + 0.5e-9), 0.3e-6, 0.0)
    return time, current


@pytest.mark.parametrize("tau", [5e-9, 12e-9, 25e-9])
def test_reset_time_of_a_first_order_return(tau):
    time, current = reset_wave(tau)
    assert reset_time(time, current, 20.05e-9, ZERO) == pytest.approx(tau, rel=0.02)


def test_reset_time_ignores_the_settled_level_it_was_not_given():
    time, current = reset_wave(12e-9)
    assert reset_time(time, current, 20.05e-9, ZERO) == pytest.approx(
        reset_time(time, current + 0.05e-6 * (time > 100e-9), 20.05e-9, ZERO), rel=1e-6)


def test_reset_from_a_correction_wound_the_wrong_way_fails():
    time, current = reset_wave(12e-9, swing=-2.0e-6)
    with pytest.raises(BenchError, match="wound the correction up"):
        reset_time(time, current, 20.05e-9, ZERO)
    time, current = reset_wave(12e-9, swing=0.2 * RESET_SINK)
    with pytest.raises(BenchError, match="wound the correction up"):
        reset_time(time, current, 20.05e-9, ZERO)


def test_reset_that_does_not_return_fails():
    time, current = reset_wave(12e-9)
    with pytest.raises(BenchError, match="not back"):
        reset_time(time, np.full_like(time, ZERO + 2.0e-6), 20.05e-9, ZERO)
    with pytest.raises(BenchError, match="not back"):
        reset_time(time, current, 20.05e-9, ZERO - 1.0e-6)
    with pytest.raises(BenchError, match="not back"):
        reset_time(*reset_wave(12e-9, stop=30e-9), 20.05e-9, ZERO)


@pytest.mark.parametrize("damage", ["nan", "short", "late", "ragged", "backwards"])
def test_garbled_reset_run_fails(damage):
    time, current = reset_wave(12e-9)
    if damage == "nan":
        current[500] = np.nan
    elif damage == "short":
        time, current = time[:1], current[:1]
    elif damage == "late":
        time, current = time[time > 25e-9], current[time > 25e-9]
    elif damage == "ragged":
        current = current[:-1]
    else:
        time = time[::-1]
    with pytest.raises(BenchError):
        reset_time(time, current, 20.05e-9, ZERO)


def test_floor_at_the_fall_crossing():
    sink = np.linspace(0, 6e-6, 301)
    clamp = 6.8e-6 - sink
    fall = np.where(clamp < 2.4e-6, VDD, 0.05)
    assert floor_current(sink, clamp, fall, VDD) == pytest.approx(2.4e-6, abs=0.03e-6)
    with pytest.raises(BenchError):
        floor_current(sink, clamp, np.full_like(sink, 0.05), VDD)
    with pytest.raises(BenchError):
        floor_current(sink, clamp, np.full_like(sink, VDD), VDD)


def test_clip_about_zero_correction():
    up, down = clip_range(14.9e-6, 1e-18, 3.2e-6)
    assert up == pytest.approx(11.7e-6)
    assert down == pytest.approx(3.2e-6)
    with pytest.raises(BenchError):
        clip_range(3.0e-6, 0.0, 3.2e-6)


NODE_FIT = {"i_up": 15.17e-6, "n_copy": 1.0, "i_s": 7.94e-6, "v_clamp": 1.4556, "v_slope": 0.0813, "v_trip": 0.85}


def test_balance_clamp_solves_the_node_equation():
    rest = balance_clamp(NODE_FIT, VDD, 0.0)
    voltage = NODE_FIT["v_clamp"] + NODE_FIT["v_slope"] * math.log(rest / (NODE_FIT["i_up"] - 7.94e-6))
    assert node_current(voltage, NODE_FIT["i_up"], 7.94e-6, NODE_FIT["v_clamp"], NODE_FIT["v_slope"], VDD) == \
        pytest.approx(0.0, abs=1e-10)
    # a correction moves the clamp by a little less, since the node and the mirror move with it
    assert balance_clamp(NODE_FIT, VDD, -0.5e-6) - rest == pytest.approx(-0.5e-6, rel=0.2)


def test_balance_clamp_out_of_range_fails():
    with pytest.raises(BenchError):
        balance_clamp(NODE_FIT, VDD, -20e-6)


def freeze_wave(start=59e-9, length=28e-9):
    time = np.arange(0, 300e-9, 0.1e-9)
    clamp = np.where((time >= 20e-9) & (time < 220e-9), 0.0, 6.3e-6)
    frzb = np.where((time >= start) & (time < start + length), 0.0, VDD)
    return time, clamp, frzb


def test_freeze_delay_and_length():
    time, clamp, frzb = freeze_wave()
    delay, length = freeze_times(time, clamp, frzb, 2.2e-6, VDD, 20e-9)
    assert delay == pytest.approx(39e-9, abs=0.2e-9)
    assert length == pytest.approx(28e-9, abs=0.2e-9)


@pytest.mark.parametrize("start, length", [(5e-9, 28e-9), (200e-9, 40e-9), (59e-9, 400e-9)])
def test_freeze_out_of_place_fails(start, length):
    time, clamp, frzb = freeze_wave(start, length)
    with pytest.raises(BenchError):
        freeze_times(time, clamp, frzb, 2.2e-6, VDD, 20e-9)


# STRIKES

@pytest.mark.parametrize("charge, rise, fall", [(120, 50, 200), (1200, 100, 400)])
def test_strike_carries_its_charge(charge, rise, fall):
    times, current = strike_points(Event(5e-6, "strike", charge, rise, fall))
    area = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    assert area == pytest.approx(charge * 1e-15, rel=1e-9)
    assert times[0] == pytest.approx(5e-6)
    assert current.min() >= 0
    # peak of the double exponential
    peak = rise * fall / (fall - rise) * math.log(fall / rise) * 1e-12
    assert times[np.argmax(current)] - 5e-6 == pytest.approx(peak, rel=0.15)


def test_logic_wave_toggles_from_its_start_level():
    text = logic_wave(VDD, [2e-9, 1e-9], True)
    values = [float(word) for word in text[4:-1].split()]
    levels = values[1::2]
    assert levels == [VDD, VDD, 0.0, 0.0, VDD]


# RECORD JUDGE

def wave(edges, stop=3e-6, step=0.05e-9):
    """Flag high between each pair of edges."""
    time = np.arange(0, stop, step)
    flag = np.zeros_like(time)
    for rise, fall in edges:
        flag[(time >= rise) & (time < fall)] = VDD
    return time, flag


WAKE = Wake(release=0.1e-6, hold_end=0.3e-6, settle_end=0.36e-6, clear_start=0.42e-6, clear_end=0.46e-6,
            ready=0.54e-6, sleep=2.5e-6)
TEST_FLAG = (0.365e-6, 0.43e-6)


def test_record_with_every_flag_in_place_is_clean():
    strike = Event(1.0e-6, "strike", 120, 50, 200, due="flag")
    quiet = Event(1.5e-6, "strike", 30, 50, 200, due="none")
    time, flag = wave([TEST_FLAG, (1.0e-6 + 3e-9, 1.0e-6 + CLEAR_AFTER + 10e-9)])
    assert judge_record(time, flag, VDD, [WAKE], [strike, quiet]) == []


def test_late_flag_is_missed():
    strike = Event(1.0e-6, "strike", 120, 50, 200, due="flag")
    time, flag = wave([TEST_FLAG, (1.0e-6 + 6e-9, 1.0e-6 + CLEAR_AFTER)])
    errors = judge_record(time, flag, VDD, [WAKE], [strike])
    assert len(errors) == 1 and errors[0].startswith("missed 120 fC")


def test_flag_from_a_quiet_strike_is_an_error():
    quiet = Event(1.5e-6, "strike", 30, 50, 200, due="none")
    time, flag = wave([TEST_FLAG, (1.5e-6 + 3e-9, 1.5e-6 + 50e-9)])
    errors = judge_record(time, flag, VDD, [WAKE], [quiet])
    assert len(errors) == 1 and errors[0].startswith("flag with none due at 1.503")


def test_flag_in_power_down_is_an_error():
    asleep = Event(2.7e-6, "strike", 1200, 100, 400, due="none")
    time, flag = wave([TEST_FLAG, (2.7e-6 + 1e-9, 2.8e-6)])
    errors = judge_record(time, flag, VDD, [WAKE], [asleep])
    assert errors == ["flag with none due at 2.701 us"]


def test_free_strike_may_flag_until_its_clear():
    free = Event(1.0e-6, "strike", 60, 50, 200, due="free")
    time, flag = wave([TEST_FLAG, (1.0e-6 + 3e-9, 1.0e-6 + CLEAR_AFTER + 10e-9)])
    assert judge_record(time, flag, VDD, [WAKE], [free]) == []
    time, flag = wave([TEST_FLAG, (1.0e-6 + 3e-9, 1.0e-6 + 2 * CLEAR_AFTER)])
    assert len(judge_record(time, flag, VDD, [WAKE], [free])) == 1


def test_missing_test_charge_is_an_error():
    time, flag = wave([])
    errors = judge_record(time, flag, VDD, [WAKE], [])
    assert errors == ["test charge of the wake at 0.100 us did not flag"]


def test_errors_in_either_order_are_all_counted():
    first = Event(1.0e-6, "strike", 30, 50, 200, due="none")
    second = Event(1.5e-6, "strike", 120, 50, 200, due="flag")
    time, flag = wave([TEST_FLAG, (1.0e-6 + 3e-9, 1.0e-6 + 50e-9)])
    assert len(judge_record(time, flag, VDD, [WAKE], [first, second])) == 2
    assert len(judge_record(time, flag, VDD, [WAKE], [second, first])) == 2


# SCHEDULE

def test_schedule_is_long_and_holds_every_pulse_armed():
    wakes, events, stop = sleep_wake_schedule()
    assert stop >= 200e-6
    armed = [event for event in events if event.kind == "strike"
             and any(wake.ready <= event.time < wake.sleep for wake in wakes)]
    shapes = {(event.charge_fc, event.rise_ps, event.fall_ps) for event in armed}
    assert set(PUBLISHED) <= shapes
    assert {(30, 50, 200), (60, 50, 200), (120, 50, 200)} <= shapes
    assert any(event.kind == "leak" for event in events)
    assert any(any(wake.sleep <= event.time < wake.sleep + 4e-6 for wake in wakes) for event in events)
    assert any(any(wake.release <= event.time < wake.settle_end for wake in wakes) for event in events)
    assert any(any(0 <= event.time - wake.ready < 80e-9 for wake in wakes) for event in events)


def test_schedule_repeats_for_one_seed():
    assert sleep_wake_schedule(7)[1] == sleep_wake_schedule(7)[1]
    assert sleep_wake_schedule(7)[1] != sleep_wake_schedule(8)[1]


# READING

def test_printed_values():
    assert printed_values("x = 1.5\n  y = -2e-3 \n", ("x", "y")) == {"x": 1.5, "y": -2e-3}


@pytest.mark.parametrize("text", ["x = 1\n", "x = 1\nx = 2\ny = 3\n", "x = nan\ny = 1\n", "x = one\ny = 1\n"])
def test_garbled_printed_values_fail(text):
    with pytest.raises(BenchError):
        printed_values(text, ("x", "y"))


def test_table_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency i(v1) i(v1)\n 1e3 1 2\n 1e4 3 -4\n")
    table = read_table(path, complex_values=True)
    assert list(table["i(v1)"]) == [1 + 2j, 3 - 4j]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1\n 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt")


def test_values_round_trip(tmp_path):
    from kapwell.model_bench import read_values, write_values
    path = tmp_path / "parameters.txt"
    write_values(path, {"g_in": 7.5369e-4, "v_trip": 0.8525})
    assert read_values(path) == {"g_in": pytest.approx(7.5369e-4), "v_trip": pytest.approx(0.8525)}


@pytest.mark.parametrize("text", ["", "g_in 1e-3\n", "g_in = fast\n", "g_in = inf\n"])
def test_garbled_values_fail(tmp_path, text):
    from kapwell.model_bench import read_values
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_values(path)
