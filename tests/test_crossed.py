import pathlib

import pytest

from kapwell.crossed import read_lines, table, table_row

CASES = pathlib.Path(__file__).parent / "cases"
OUTPUT = (CASES / "crossed_output.txt").read_text().splitlines()


def cells(text, crossing):
    lines = text.splitlines()
    start = lines.index(f"   * - {crossing}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 11]]


def test_rows_follow_the_printed_figures():
    text = table(OUTPUT, 1.966, 1.964, "commit ``abc1234``")
    row = cells(text, "ss, 1.62 V, 105 C, low R and C")
    assert row[0] == "1.44 / 1.43"
    assert row[1] == "yes"
    assert row[2] == "64.0 / 62.2"
    assert row[4] == "3.68"
    assert row[5] == "quiet"
    assert row[8] == "425, 3.64 / 3.90"
    assert row[9] == "87.8"
    assert "commit ``abc1234``" in text.splitlines()[0]


def test_bias_ratio_tells_factor_of_two():
    runs = read_lines(OUTPUT)["fs_cold_hv"]
    assert table_row("fs_cold_hv", runs, 1.966, 1.964)[1] == "0.96 / 0.90"
    assert table_row("fs_cold_hv", runs, 2 * 1.966, 2 * 1.964)[1] == "0.48 / 0.45"


def test_worst_margin_taken_in_either_leakage():
    runs = read_lines(OUTPUT)["ss_hot_low_rc"]
    runs[("loop", "ileak_ua=0")]["pm_deg"], runs[("loop", "ileak_ua=2")]["pm_deg"] = "40.0", "60.0"
    first = table_row("ss_hot_low_rc", runs, 1.966, 1.964)[3]
    runs[("loop", "ileak_ua=0")]["pm_deg"], runs[("loop", "ileak_ua=2")]["pm_deg"] = "60.0", "40.0"
    second = table_row("ss_hot_low_rc", runs, 1.966, 1.964)[3]
    assert first.startswith("40.0") and second.startswith("40.0")


def test_missing_flag_reads_as_no_flag():
    lines = [line.replace("flag_peak=1.6209, ", "").replace("flag=1", "flag=0") if "q_fc=120" in line else line
             for line in OUTPUT]
    assert cells(table(lines, 1.966, 1.964, "x"), "fs, 1.98 V, -40 C")[4] == "no flag"


def test_late_strike_reads_each_shape_and_a_missing_flag():
    lines = [line.replace("flag_late=1", "flag_late=0") if line.startswith("fs_hot_lv arm tr_late") else line
             for line in OUTPUT]
    assert cells(table(OUTPUT, 1.966, 1.964, "x"), "fs, 1.62 V, 105 C")[8] == "405, 3.74 / 4.00"
    assert cells(table(lines, 1.966, 1.964, "x"), "fs, 1.62 V, 105 C")[8] == "405, 3.74 / no flag"


@pytest.mark.parametrize("lines", [
    [],
    ["garbled"],
    [line for line in OUTPUT if " power " not in line],
    [line.replace("t_ready_ns=", "t_ready_xx=") for line in OUTPUT],
    [line.replace("late_latency_ns=", "late_latency_xx=") for line in OUTPUT],
    OUTPUT[:3] + ["fs_cold_hv arm : no result line (exit 1)"],
])
def test_missing_or_garbled_output_fails(lines):
    with pytest.raises(ValueError):
        table(lines, 1.966, 1.964, "x")
