import numpy as np
import pytest

from kapwell.measure import (MeasureError, write_table, bisect, crossing_time, latency,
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


def test_crossing_between_close_samples_late_in_a_record():
    # two samples 2 fs apart, 163 us into a record
    start = 163.2997e-6
    time = np.array([start - 1e-9, start, start + 2e-15, start + 1e-9])
    value = np.array([0.0, 0.5, 1.3, 1.8])
    assert crossing_time(time, value, 0.9) == pytest.approx(start + 1e-15, abs=1e-18)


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


# MISMATCH SAMPLES

VALUES = """row,where,value,unit,netlist
detect_120,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0,1.0,,schematic
detect_120_mc,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0 sample 1,0.0,,schematic
detect_120_mc,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0 sample 2,1.0,,schematic
detect_120_mc,tt q_fc=45.5 tf_ps=200.0 tr_ps=50.0 sample 1,0.0,,schematic
latency_120_mc,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0 sample 2,3.1,ns,schematic
"""


def test_sample_flags_read_by_row_and_place():
    import io
    from kapwell.measure import sample_flags
    flags = sample_flags(io.StringIO(VALUES), "detect_120_mc", "tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0")
    assert flags == {1: False, 2: True}


@pytest.mark.parametrize("table, where", [
    (VALUES, "tt q_fc=70.0 tf_ps=200.0 tr_ps=50.0"),
    ("", "tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0"),
    ("row,where\ndetect_120_mc,tt sample 1\n", "tt"),
    (VALUES.replace("sample 2,1.0", "sample 2,0.5"), "tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0"),
    (VALUES.replace("sample 1,0.0,,schematic\ndetect_120_mc,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0 sample 2",
                    "sample 1,0.0,,schematic\ndetect_120_mc,tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0 sample 1"),
     "tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0"),
])
def test_missing_or_garbled_sample_table_fails(table, where):
    import io
    from kapwell.measure import sample_flags
    with pytest.raises(MeasureError):
        sample_flags(io.StringIO(table), "detect_120_mc", where)


def fake_samples(thresholds, calls=None):
    def flags_at(charges):
        if calls is not None:
            calls.append(list(charges))
        return {charge: {sample: charge >= limit for sample, limit in thresholds.items()} for charge in charges}
    return flags_at


def test_every_sample_found_within_tolerance():
    from kapwell.measure import scan_samples
    thresholds = {1: 41.3, 2: 55.0, 3: 62.7}
    found = scan_samples(fake_samples(thresholds), 10.0, 240.0, 1.0)
    for sample, limit in thresholds.items():
        assert found[sample] == pytest.approx(limit, abs=1.0)


def test_samples_told_apart_by_factor_of_two():
    from kapwell.measure import scan_samples
    found = scan_samples(fake_samples({1: 30.0, 2: 60.0}), 10.0, 240.0, 1.0)
    assert found[2] / found[1] == pytest.approx(2.0, rel=0.05)


def test_sample_without_threshold_fails():
    from kapwell.measure import scan_samples
    with pytest.raises(MeasureError):
        scan_samples(fake_samples({1: 50.0, 2: 300.0}), 10.0, 240.0, 1.0)


def test_out_of_order_flags_fail():
    from kapwell.measure import scan_samples

    def flags_at(charges):
        return {charge: {1: charge >= 50.0 and not 60.0 < charge < 90.0} for charge in charges}

    with pytest.raises(MeasureError):
        scan_samples(flags_at, 10.0, 110.0, 1.0)


# DECK OUTPUT

def test_printed_values_read_once_each():
    from kapwell.measure import printed_values
    output = "flag_peak           =  1.8e+00 at=  4.7e-08\nflag = 1\nlatency_ns = 3.25\n"
    assert printed_values(output, ("flag",), optional=("latency_ns",)) == {"flag": 1.0, "latency_ns": 3.25}
    assert printed_values("flag = 0\n", ("flag",), optional=("latency_ns",)) == {"flag": 0.0}


@pytest.mark.parametrize("output", ["", "flag = 1\nflag = 1\n", "flag = high\n", "flag = nan\n"])
def test_printed_values_missing_or_garbled_fail(output):
    from kapwell.measure import printed_values
    with pytest.raises(MeasureError):
        printed_values(output, ("flag",))


def test_measured_value_read_from_meas_line():
    from kapwell.measure import measured_value
    output = "node_min            =  5.016719e-01 at=  4.071000e-08\nnode_rest           =  1.3e+00 from=  1.5e-08 to= 3.5e-08\n"
    assert measured_value(output, "node_min") == pytest.approx(0.5016719)
    assert measured_value(output, "node_rest") == pytest.approx(1.3)
    with pytest.raises(MeasureError):
        measured_value(output, "node_max")
    with pytest.raises(MeasureError):
        measured_value(output + output, "node_min")


# SIGNOFF RUNS

def test_sample_logs_need_every_sample(tmp_path):
    from kapwell.measure import sample_logs
    for number in (1, 2, 3):
        run = tmp_path / "spec" / "bench" / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"qth_fc = {70 + number}\n")
    assert sorted(sample_logs(tmp_path, "bench", "ss_cold", 3, "command.log")) == [1, 2, 3]
    with pytest.raises(MeasureError):
        sample_logs(tmp_path, "bench", "ss_cold", 4, "command.log")
    with pytest.raises(MeasureError):
        sample_logs(tmp_path, "bench", "ff_hot", 3, "command.log")
    (tmp_path / "spec" / "bench" / "ss_cold_sample_x").mkdir()
    with pytest.raises(MeasureError):
        sample_logs(tmp_path, "bench", "ss_cold", 3, "command.log")


def test_result_figures_of_one_corner():
    from kapwell.measure import result_figures
    output = "net_current tt: i_dc_ua=-0.25, q_gain=0.98\nnet_current ss_cold: i_dc_ua=-0.31, q_gain=0.97\n"
    assert result_figures(output, "net_current", "ss_cold") == {"i_dc_ua": -0.31, "q_gain": 0.97}
    with pytest.raises(MeasureError):
        result_figures(output, "net_current", "ff_hot")
    with pytest.raises(MeasureError):
        result_figures(output + output, "net_current", "tt")


def test_table_written_and_printed(tmp_path, capsys):
    path = tmp_path / "table.rst"
    assert write_table("terms", path, lambda: "a table\n") == 0
    assert path.read_text() == "a table\n"
    assert "a table" in capsys.readouterr().out


@pytest.mark.parametrize("error", [MeasureError("no figure"), OSError("no file"), RuntimeError("bench failed")])
def test_table_not_written_when_a_run_fails(tmp_path, capsys, error):
    def failing():
        raise error

    path = tmp_path / "table.rst"
    assert write_table("terms", path, failing) == 1
    assert not path.exists()
    assert str(error) in capsys.readouterr().err
