import pathlib

import pytest

from kapwell.measure import MeasureError
from kapwell.mismatch import (LIMITS_FC, WINDOW_FC, Device, Start, Strike, assign, latency_cells, read_strike,
                              schematic_devices, silence, strike_deck, subcircuits, threshold_search)

CASES = pathlib.Path(__file__).parent / "cases"


# THRESHOLD SEARCH

def node_model(qth, trip=0.49, slope=0.019, curve=3e-4, strikes=None):
    """The comparator node's lowest level against charge, and a flag where it passes the trip."""
    def strike_at(charge):
        if strikes is not None:
            strikes.append(charge)
        node = trip + slope * (qth - charge) + curve * (charge - qth) ** 2
        return Strike(charge, charge >= qth, node)
    return strike_at


def test_nominal_search_finds_the_threshold():
    found = threshold_search(node_model(72.7), 1.0, WINDOW_FC)
    assert found.charge == pytest.approx(72.7, abs=0.5)
    assert found.level == pytest.approx(0.49, abs=0.02)
    assert found.slope == pytest.approx(0.019, rel=0.05)


@pytest.mark.parametrize("qth, trip, slope", [(72.7, 0.49, 0.019), (61.0, 0.47, 0.017), (84.3, 0.52, 0.021),
                                              (39.4, 1.03, 0.022), (145.4, 0.49, 0.019)])
def test_sample_search_lands_within_half_the_tolerance(qth, trip, slope):
    start = Start(72.4, 0.49, 0.019)
    limits = (20.0, 160.0)
    found = threshold_search(node_model(qth, trip, slope), 1.0, limits, start)
    assert found.charge == pytest.approx(qth, abs=0.5)


def test_a_good_start_needs_few_strikes():
    strikes = []
    threshold_search(node_model(72.9, strikes=strikes), 1.0, LIMITS_FC, Start(72.7, 0.49, 0.019))
    assert len(strikes) <= 3


def test_threshold_outside_the_limits_fails():
    with pytest.raises(MeasureError):
        threshold_search(node_model(150.0), 1.0, LIMITS_FC, Start(72.4, 0.49, 0.019))
    with pytest.raises(MeasureError):
        threshold_search(node_model(30.0), 1.0, WINDOW_FC)


def test_a_flag_that_falls_with_charge_fails():
    def strike_at(charge):
        return Strike(charge, charge < 60.0, 0.49 + 0.019 * (60.0 - charge))
    with pytest.raises(MeasureError):
        threshold_search(strike_at, 1.0, LIMITS_FC, Start(72.4, 0.49, 0.019))


# STRIKE OUTPUT

def test_flagged_strike_read():
    strike = read_strike(72.65, (CASES / "strike_search_flagged.txt").read_text())
    assert strike.flagged
    assert strike.node_min == pytest.approx(0.5016719)
    assert strike.latency_ns == pytest.approx(9.24631)


def test_quiet_strike_read():
    strike = read_strike(71.3, (CASES / "strike_search_quiet.txt").read_text())
    assert not strike.flagged
    assert strike.node_min == pytest.approx(0.5185036)
    assert strike.latency_ns is None


@pytest.mark.parametrize("change", [
    lambda text: text.replace("flag = 1", "flag = 0"),
    lambda text: text.replace("latency_ns = 9.24631", "latency_ns = -2.1"),
    lambda text: text.replace("node_min ", "node_low "),
    lambda text: text.replace("flag = 1", ""),
    lambda text: text + "flag = 1\n",
    lambda text: text.replace("flag = 1", "flag = 0.5"),
])
def test_garbled_strike_output_fails(change):
    with pytest.raises(MeasureError):
        read_strike(72.65, change((CASES / "strike_search_flagged.txt").read_text()))


def test_strike_deck_sets_the_charge():
    template = "strike\n.param q_fc=120 tr_ps=50 tf_ps=200\n.tran 20p 65n\n"
    deck = strike_deck(template, "header.spice", "cells.spice", 64.5)
    assert ".param q_fc=64.50 tr_ps=50 tf_ps=200" in deck
    assert "q_fc=120" not in deck
    assert deck.index(".include header.spice") < deck.index(".include cells.spice") < deck.index(".param")
    with pytest.raises(MeasureError):
        strike_deck("strike\n.param q_fc=120\n", "header.spice", "cells.spice", 64.5)


# GROUPS

SCHEMATIC = """.subckt pair A B VDD
XA A A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XB B A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XT TAIL A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends pair
.subckt top IN OUT VDD
Xpair IN MID VDD pair
XOUT OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ; output
.ends top
"""

EXTRACTED = [
    Device("x0", "sky130_fd_pr__pfet_01v8", "in", "in", "vdd", "vdd", 1.0, 1.0),
    Device("x1", "sky130_fd_pr__pfet_01v8", "vdd", "in", "in", "vdd", 1.0, 1.0),
    Device("x2", "sky130_fd_pr__pfet_01v8", "mid", "in", "vdd", "vdd", 2.0, 1.0),
    Device("x3", "sky130_fd_pr__pfet_01v8", "xpair_tail", "in", "vdd", "vdd", 1.0, 0.5),
    Device("x4", "sky130_fd_pr__pfet_01v8", "out", "mid", "vdd", "vdd", 1.0, 1.0),
    Device("x5", "sky130_fd_pr__pfet_01v8", "vdd", "vdd", "vdd", "vdd", 1.0, 1.0),
]


def group_of(path):
    return "pair" if path in ("xpair.xa", "xpair.xb") else None


def test_flattened_nets_follow_magic():
    devices = {device.name: device for device in schematic_devices(subcircuits(SCHEMATIC), "top")}
    assert devices["xpair.xb"].drain == "mid"
    assert devices["xpair.xt"].drain == "xpair_tail"
    assert devices["xout"].gate == "mid"


def test_fingers_and_dummies_assigned():
    schematic = schematic_devices(subcircuits(SCHEMATIC), "top")
    assert assign(schematic, EXTRACTED, group_of) == {"x0": "pair", "x1": "pair", "x2": "pair", "x3": None,
                                                      "x4": None, "x5": None}


def test_missing_finger_fails():
    schematic = schematic_devices(subcircuits(SCHEMATIC), "top")
    with pytest.raises(MeasureError):
        assign(schematic, EXTRACTED[1:], group_of)


def test_unknown_device_fails():
    schematic = schematic_devices(subcircuits(SCHEMATIC), "top")
    stray = Device("x9", "sky130_fd_pr__nfet_01v8", "out", "mid", "vdd", "vdd", 1.0, 1.0)
    with pytest.raises(MeasureError):
        assign(schematic, [*EXTRACTED, stray], group_of)


def test_devices_of_two_groups_in_one_class_fail():
    schematic = schematic_devices(subcircuits(SCHEMATIC.replace("XB B A", "XB A A")), "top")
    with pytest.raises(MeasureError):
        assign(schematic, EXTRACTED, lambda path: path)


# SILENCING

def test_silence_keeps_the_group_and_comments():
    text, count = silence(SCHEMATIC, keep={"xa"})
    lines = text.splitlines()
    assert count == 3
    assert lines[1].endswith("l=1")
    assert lines[2].endswith("l=1 mult=1e+08")
    assert lines[7] == "XOUT OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 mult=1e+08 ; output"
    assert "Xpair IN MID VDD pair" in lines


def test_silencing_twice_fails():
    with pytest.raises(MeasureError):
        silence(silence(SCHEMATIC)[0])


# RESULTS

def test_a_missed_flag_is_the_worst_latency():
    assert latency_cells([3.1, 3.5, 3.3]) == ("0.20", "3.50")
    assert latency_cells([3.1, None, 3.5])[1] == "no flag in 1 of 3"
