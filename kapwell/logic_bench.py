import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from kapwell.loop_bench import NetlistError
from kapwell.measure import MeasureError
from kapwell.model_bench import (MODEL_NAME, WELL_LOAD, BenchError, block_parameters, corner_from_environment,
                                 model_card, read_table, run_spice)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
SEQUENCER_BUILD = ROOT / "build" / "rtl" / "sequencer.vvp"
# ngspice lowercases the d_cosim model line, so the decks name a copy in the run folder
SEQUENCER_COPY = "./sequencer.vvp"
MODEL_SOURCE = ROOT / "model" / "kapwell.va"
MODEL_BUILD = ROOT / "build" / "model" / "kapwell.osdi"
RESET_TESTBENCH = ROOT / "bench" / "sequencer_reset_tb.sv"
WORKERS = 2

# ARMING RULES
# The datasheet's arming sequence, kept here on its own so the bench never takes a count from the RTL.
CLOCK = 20e-9
CLOCK_START = 5e-9             # first rising edge of the clock source
SYNC_STAGES = 2                # reset release, and each synchroniser
BIAS_CYCLES = 8
SETTLE_CYCLES = 3
FIRE_CYCLES = 4
CLEAR_CYCLES = 2
CHECK_CYCLES = 5
STALE_SAMPLES = 2
LIMIT_CYCLES = 24
READY_LIMIT = 500e-9
OUTPUT_DELAY = 1e-9            # clock edge or PD to an output, through bridge and kit buffer
UNDEFINED_LIMIT = 0.5e-9       # a dac bridge passes its unknown level only while switching

# STIMULUS
RELEASE = 100e-9
RESET_RELEASE = 20e-9
RUN_AFTER = 600e-9
STRIKE_CHARGE = 150e-15
RISE, FALL = 50e-12, 200e-12
STUCK_RESISTANCE = 10
# The ramp starts at time zero. With VDDA and the logic supply held at 0 V, the bridges still drive the
# unpowered kit buffers to VDD and ngspice falls to femtosecond steps.
RAMP = 200e-9
RAMP_RESET_RELEASE = 400e-9

OUTPUT_PINS = ("hold", "fire", "clr", "ready", "fail")
BRIDGE_OUTPUTS = ("hold_src", "fire_src", "clr_src", "ready", "fail")
SAVED = ("clk", "rst_n", "pd", "bias_ok_rx", "flag_rx", "flag", "well", "hold_src", "fire_src", "clr_src",
         "hold", "fire", "clr", "ready", "fail")


# WAVEFORMS

def crossings(time, values, level, edge):
    """Times at which values cross level on the given edge, interpolated between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise BenchError("a waveform needs matching time and value arrays of two or more samples")
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge is rise or fall, not {edge}")
    start, end = values[index], values[index + 1]
    return list(time[index] + (level - start) / (end - start) * (time[index + 1] - time[index]))


def first_after(times, start, end=np.inf):
    """The earliest of times after start and before end, or None."""
    inside = [time for time in times if start < time < end]
    return min(inside) if inside else None


def edge_after(edges, start, count):
    """The count-th clock edge after start."""
    later = sorted(edge for edge in edges if edge > start)
    if count < 1 or len(later) < count:
        raise BenchError(f"no clock edge {count} after {start * 1e9:.1f} ns")
    return later[count - 1]


def longest_between(time, values, low, high, start=0.0):
    """The longest run of samples after start with values strictly between low and high, as (length, onset)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (values > low) & (values < high) & (time >= start)
    best = (0.0, None)
    index = 0
    while index < len(time):
        if not inside[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(time) and inside[end + 1]:
            end += 1
        if best[1] is None or time[end] - time[index] > best[0]:
            best = (time[end] - time[index], time[index])
        index = end + 1
    return best


class Wave:
    def __init__(self, table, vdd):
        self.time = table["scale"]
        self.table = table
        self.vdd = vdd

    def __getitem__(self, name):
        key = f"v({name})"
        if key not in self.table:
            raise BenchError(f"the waveform table has no {key}")
        return self.table[key]

    def rises(self, name):
        return crossings(self.time, self[name], 0.5 * self.vdd, "rise")

    def falls(self, name):
        return crossings(self.time, self[name], 0.5 * self.vdd, "fall")

    def high(self, name, time):
        return float(np.interp(time, self.time, self[name])) >= 0.5 * self.vdd

    def window(self, name, start, end):
        inside = (self.time >= start) & (self.time <= end)
        return self[name][inside]


# RULES

def arming_schedule(edges, release, bias_time, flag_time=None):
    """Clock edges at which each step of a normal arming starts, by the rules.

    BIAS_OK and the test flag are sampled on the first edge after they rise and are seen SYNC_STAGES edges
    later. Without a flag time the test flag is taken as sampled on the first edge after FIRE.
    """
    later = sorted(edge for edge in edges if edge > release)

    def number(time):
        for index, edge in enumerate(later):
            if edge > time:
                return index + 1
        raise BenchError(f"no clock edge after {time * 1e9:.1f} ns")

    steps = {"settle": max(number(bias_time) + SYNC_STAGES, SYNC_STAGES + 1)}
    steps["fire"] = steps["settle"] + SETTLE_CYCLES
    judged = steps["fire"] + STALE_SAMPLES + 1
    if flag_time is None:
        steps["clear"] = judged
    else:
        steps["clear"] = max(number(flag_time) + SYNC_STAGES, judged)
        if steps["clear"] > steps["fire"] + FIRE_CYCLES:
            raise BenchError("the test flag comes after the fire step")
    steps["check"] = steps["clear"] + CLEAR_CYCLES
    steps["ready"] = steps["check"] + CHECK_CYCLES
    if steps["ready"] > len(later):
        raise BenchError("the run ends before the arming would")
    return {name: later[count - 1] for name, count in steps.items()}


def ideal_edges(stop):
    return CLOCK_START + CLOCK * np.arange(int(stop / CLOCK) + 2)


# CHECKS

@dataclasses.dataclass
class Check:
    scenario: str
    name: str
    passed: bool
    detail: str

    def line(self):
        return f"{'pass' if self.passed else 'miss'} {self.scenario}: {self.name}: {self.detail}"


def ns(time):
    return f"{time * 1e9:.1f} ns"


def last_release(wave, time):
    """The latest PD fall or RST_N rise before time."""
    releases = [edge for edge in wave.falls("pd") + wave.rises("rst_n") if edge < time]
    return max(releases) if releases else None


def self_test_fault(wave, ready):
    """Why the READY rise at ready lacks a full self-test since the last release, or None."""
    release = last_release(wave, ready)
    if release is None:
        return "no release before READY"
    fire = first_after(wave.rises("fire"), release, ready)
    if fire is None:
        return "FIRE did not rise before READY"
    flag = first_after(wave.rises("flag"), fire, ready)
    if flag is None:
        return "the test charge did not set FLAG"
    clear = first_after(wave.rises("clr"), flag, ready)
    if clear is None:
        return "CLR did not rise after the test flag"
    cleared = first_after(wave.falls("flag"), clear, ready)
    if cleared is None:
        return "CLR did not clear the test flag"
    clear_end = first_after(wave.falls("clr"), cleared, ready)
    if clear_end is None:
        return "CLR did not fall before READY"
    if ready - clear_end < CHECK_CYCLES * CLOCK - OUTPUT_DELAY:
        return f"READY came {ns(ready - clear_end)} after CLR fell, under the {CHECK_CYCLES}-clock check"
    return None


def release_of(wave):
    release = first_after(wave.falls("pd"), 0.0)
    if release is None:
        raise BenchError("PD never fell")
    return release


def check_self_test(wave):
    readies = wave.rises("ready")
    faults = [(ready, self_test_fault(wave, ready)) for ready in readies]
    faults = [(ready, fault) for ready, fault in faults if fault]
    if faults:
        ready, fault = faults[0]
        return False, f"READY at {ns(ready)}: {fault}"
    if not readies:
        return True, "no READY to vouch for"
    return True, "FIRE, test flag, clear and check came before READY"


def check_defined(wave, start=1e-9):
    worst = max(((*longest_between(wave.time, wave[name], 0.25 * wave.vdd, 0.75 * wave.vdd, start), name)
                 for name in BRIDGE_OUTPUTS), key=lambda item: item[0])
    length, onset, name = worst
    if length > UNDEFINED_LIMIT:
        return False, f"{name} at the unknown level for {ns(length)} from {ns(onset)}"
    return True, f"no output at the unknown level for over {ns(UNDEFINED_LIMIT)}"


def check_ready_in_time(wave, release):
    ready = first_after(wave.rises("ready"), release)
    if ready is None:
        return False, f"no READY after the release at {ns(release)}"
    delay = ready - release
    return delay <= READY_LIMIT, f"READY {ns(delay)} after release, limit {ns(READY_LIMIT)}"


def check_ready_on_schedule(wave, release):
    bias = first_after(wave.rises("bias_ok_rx"), release)
    if bias is None:
        return False, "BIAS_OK never rose"
    fire = first_after(wave.rises("fire"), release)
    flag = first_after(wave.rises("flag_rx"), fire) if fire is not None else None
    try:
        expected = arming_schedule(wave.rises("clk"), release, bias, flag)["ready"]
    except BenchError as error:
        return False, f"no schedule: {error}"
    ready = first_after(wave.rises("ready"), release)
    if ready is None:
        return False, f"no READY, due at {ns(expected)}"
    late = ready - expected
    return 0 <= late <= OUTPUT_DELAY, f"READY at {ns(ready)}, due at the edge at {ns(expected)}"


def check_never(wave, name, start=0.0, end=np.inf):
    rise = first_after(wave.rises(name), start, end)
    if rise is not None:
        return False, f"{name.upper()} rose at {ns(rise)}"
    if start <= wave.time[0] and wave.high(name, wave.time[0]):
        return False, f"{name.upper()} high from the start"
    return True, f"{name.upper()} stayed low"


def check_flag_low_at_ready(wave, release, end=np.inf):
    ready = first_after(wave.rises("ready"), release, end)
    if ready is None:
        return True, "no READY"
    return not wave.high("flag", ready), f"FLAG {'high' if wave.high('flag', ready) else 'low'} at READY"


def check_fail_at(wave, release, expected, what):
    fail = first_after(wave.rises("fail"), release)
    if fail is None:
        return False, f"no FAIL, due at {ns(expected)} ({what})"
    return expected <= fail <= expected + OUTPUT_DELAY, f"FAIL at {ns(fail)}, due at {ns(expected)} ({what})"


def check_fail_by(wave, release, latest, what):
    fail = first_after(wave.rises("fail"), release)
    if fail is None:
        return False, f"no FAIL by {ns(latest)} ({what})"
    return fail <= latest, f"FAIL at {ns(fail)}, latest {ns(latest)} ({what})"


def check_high_through(wave, name, start, end):
    """The net stays high over every sample from start to end."""
    inside = (wave.time >= start) & (wave.time <= end)
    if end - start < CLOCK or not inside.any():
        return False, f"no window of a clock or more from {ns(start)} to {ns(end)}"
    low = wave.time[inside & (wave[name] < 0.5 * wave.vdd)]
    if low.size:
        return False, f"{name.upper()} low at {ns(low[0])}, between {ns(start)} and {ns(end)}"
    return True, f"{name.upper()} high from {ns(start)} to {ns(end)}"


def check_reset_values(wave, start, end, names):
    """HOLD and CLR high, FIRE, READY and FAIL low over the window, on the named nets."""
    if end - start < CLOCK:
        return False, f"the window {ns(start)} to {ns(end)} is shorter than a clock"
    wrong = []
    for name, net in zip(OUTPUT_PINS, names):
        levels = wave.window(net, start, end)
        if levels.size == 0:
            return False, f"no samples of {net} from {ns(start)} to {ns(end)}"
        should_be_high = name in ("hold", "clr")
        bad = levels < 0.5 * wave.vdd if should_be_high else levels >= 0.5 * wave.vdd
        if bad.any():
            wrong.append(name.upper())
    if wrong:
        return False, f"{', '.join(wrong)} off their reset values between {ns(start)} and {ns(end)}"
    return True, f"reset values from {ns(start)} to {ns(end)}"


# SCENARIOS

@dataclasses.dataclass
class Scenario:
    name: str
    title: str
    stop: float
    judge: object
    pd_edges: list = dataclasses.field(default_factory=lambda: [RELEASE])
    pd_starts_high: bool = True
    reset_release: float = RESET_RELEASE
    ramp: float = 0.0              # supply rise time, none for steady supplies
    overrides: dict = dataclasses.field(default_factory=dict)
    extra: list = dataclasses.field(default_factory=list)


def strike_line(name, charge, onset):
    amplitude = charge / (FALL - RISE)
    return f"I{name} vmon well exp(0 {amplitude:.6g} {onset:.6e} {RISE:.3e} {onset:.6e} {FALL:.3e})"


def judge_normal(wave):
    release = release_of(wave)
    return [("ready in time", *check_ready_in_time(wave, release)),
            ("ready on schedule", *check_ready_on_schedule(wave, release)),
            ("no FAIL", *check_never(wave, "fail")),
            ("FLAG low at READY", *check_flag_low_at_ready(wave, release))]


def judge_bias_missing(wave):
    release = release_of(wave)
    timeout = edge_after(wave.rises("clk"), release, SYNC_STAGES + BIAS_CYCLES)
    return [("FAIL at the bias timeout", *check_fail_at(wave, release, timeout, "bias wait")),
            ("HOLD high through FAILED", *check_high_through(wave, "hold", release, wave.time[-1])),
            ("no READY", *check_never(wave, "ready")),
            ("no FIRE", *check_never(wave, "fire"))]


def judge_no_test_charge(wave):
    release = release_of(wave)
    fire = first_after(wave.rises("fire"), release)
    checks = [("FIRE rose", fire is not None, f"FIRE at {ns(fire)}" if fire else "FIRE never rose")]
    if fire is not None:
        edges = wave.rises("clk")
        latest = edge_after(edges, edge_after(edges, fire - OUTPUT_DELAY, 1), FIRE_CYCLES) + OUTPUT_DELAY
        checks.append(("FAIL at the end of the fire step", *check_fail_by(wave, fire, latest, "fire step")))
    else:
        checks.append(("FAIL at the end of the fire step", False, "no fire step to time it from"))
    checks.append(("no READY", *check_never(wave, "ready")))
    return checks


def judge_flag_stuck(wave):
    release = release_of(wave)
    limit = edge_after(wave.rises("clk"), release, LIMIT_CYCLES) + OUTPUT_DELAY
    return [("FAIL by the limit", *check_fail_by(wave, release, limit, f"{LIMIT_CYCLES}-clock limit")),
            ("no READY", *check_never(wave, "ready")),
            ("no FIRE", *check_never(wave, "fire"))]


def check_flag_between(wave, start, end, what):
    flag = first_after(wave.rises("flag"), start, end)
    if flag is None:
        return False, f"the strike set no FLAG {what}"
    return True, f"FLAG at {ns(flag)}, {what}"


def clear_step_start(wave, release):
    fire = first_after(wave.rises("fire"), release)
    return first_after(wave.rises("clr"), fire) if fire is not None else None


def clear_step_end(wave, release):
    start = clear_step_start(wave, release)
    return first_after(wave.falls("clr"), start) if start is not None else None


def judge_check_strike(retried):
    def judge(wave):
        release = release_of(wave)
        clear_end = clear_step_end(wave, release)
        edges = wave.rises("clk")
        if clear_end is None:
            return [("strike lands in the check", False, "no clear step after FIRE")]

        # The last sample taken inside the check reaches the state machine SYNC_STAGES edges later.
        check_start = edge_after(edges, clear_end - OUTPUT_DELAY, 1)
        check_end = edge_after(edges, check_start, CHECK_CYCLES)
        seen = edge_after(edges, check_start, CHECK_CYCLES - 1 + SYNC_STAGES) + OUTPUT_DELAY
        retry = first_after(wave.rises("pd"), release)
        end = retry if retry is not None else np.inf
        checks = [("strike lands in the check", *check_flag_between(wave, clear_end, check_end, "after CLR fell")),
                  ("FAIL in the check", *check_fail_by(wave, release, seen, "last check sample seen")),
                  ("no READY", *check_never(wave, "ready", 0.0, end)),
                  ("FLAG low at READY", *check_flag_low_at_ready(wave, release, end))]
        if retried:
            again = first_after(wave.falls("pd"), retry) if retry is not None else None
            if again is None:
                return checks + [("retry", False, "PD was not pulsed")]
            cleared = first_after(wave.falls("fail"), retry - 1e-12, retry + OUTPUT_DELAY)
            checks += [("FAIL cleared by PD", cleared is not None,
                        f"FAIL fell {ns(cleared - retry)} after PD" if cleared else "FAIL held through PD"),
                       ("retry ready in time", *check_ready_in_time(wave, again)),
                       ("no FAIL on retry", *check_never(wave, "fail", again + OUTPUT_DELAY)),
                       ("FLAG low at READY on retry", *check_flag_low_at_ready(wave, again))]
        return checks
    return judge


def judge_clear_strike(wave):
    release = release_of(wave)
    test_clear = clear_step_start(wave, release)
    clear_end = clear_step_end(wave, release)
    if clear_end is None:
        landed = (False, "no clear step")
    else:
        # The strike must hold FLAG over the first sample taken with CLR high, or the check has no stale
        # high sample to ignore.
        sample = edge_after(wave.rises("clk"), test_clear, 1)
        flags = [rise for rise in wave.rises("flag") if test_clear < rise < clear_end]
        cleared = [fall for fall in wave.falls("flag") if flags and flags[0] < fall < clear_end]
        if not (flags and cleared):
            landed = (False, "the strike set no FLAG that CLR cleared")
        else:
            held = wave.high("flag_rx", sample)
            landed = (held, f"FLAG {ns(flags[0])} to {ns(cleared[0])}, {'high' if held else 'low'} at the "
                            f"sample at {ns(sample)}")
    return [("strike lands in the clear step", *landed),
            ("ready on schedule", *check_ready_on_schedule(wave, release)),
            ("no FAIL", *check_never(wave, "fail")),
            ("FLAG low at READY", *check_flag_low_at_ready(wave, release))]


def judge_pd_mid_sequence(wave):
    release = release_of(wave)
    pd_rise = first_after(wave.rises("pd"), release)
    again = first_after(wave.falls("pd"), pd_rise) if pd_rise is not None else None
    if again is None:
        return [("PD in the fire step", False, "PD was not pulsed")]
    in_fire = wave.high("fire", pd_rise - 1e-12) and not wave.high("ready", pd_rise)
    return [("PD in the fire step", in_fire, f"FIRE {'high' if in_fire else 'low'} when PD rose at {ns(pd_rise)}"),
            ("reset values at once", *check_reset_values(wave, pd_rise + OUTPUT_DELAY, again, OUTPUT_PINS)),
            ("ready in time after PD", *check_ready_in_time(wave, again)),
            ("no FAIL", *check_never(wave, "fail")),
            ("FLAG low at READY", *check_flag_low_at_ready(wave, again))]


def judge_supply_ramp(wave):
    release = first_after(wave.rises("rst_n"), 0.0)
    if release is None:
        return [("reset values through the ramp", False, "RST_N never rose")]
    if wave.falls("pd") or wave.rises("pd"):
        return [("reset values through the ramp", False, "PD moved, so RST_N was not the only reset")]
    checks = [("reset values through the ramp",
               *check_reset_values(wave, 1e-9, release + OUTPUT_DELAY, BRIDGE_OUTPUTS))]
    ready = first_after(wave.rises("ready"), release)
    fail = first_after(wave.rises("fail"), release)
    if ready is not None and fail is not None:
        checks.append(("armed or failed", False, f"READY at {ns(ready)} and FAIL at {ns(fail)}"))
    elif ready is not None:
        checks.append(("armed or failed", *check_ready_in_time(wave, release)))
    elif fail is not None:
        limit = edge_after(wave.rises("clk"), release, LIMIT_CYCLES) + OUTPUT_DELAY
        checks.append(("armed or failed", *check_fail_by(wave, release, limit, "failed cleanly")))
    else:
        checks.append(("armed or failed", False, "neither READY nor FAIL after RST_N rose"))
    return checks


def judge_slow_bias(wave):
    release = release_of(wave)
    limit = edge_after(wave.rises("clk"), release, LIMIT_CYCLES) + OUTPUT_DELAY
    ready = first_after(wave.rises("ready"), release)
    fail = first_after(wave.rises("fail"), release)
    if ready is not None and fail is not None:
        outcome = (False, f"READY at {ns(ready)} and FAIL at {ns(fail)}")
    elif ready is not None:
        outcome = (ready <= limit, f"READY {ns(ready - release)} after release, limit {ns(limit - release)}")
    elif fail is not None:
        outcome = (fail <= limit, f"FAIL {ns(fail - release)} after release, limit {ns(limit - release)}")
    else:
        outcome = (False, "neither READY nor FAIL")
    return [("READY by the limit or FAIL", *outcome),
            ("FLAG low at READY", *check_flag_low_at_ready(wave, release))]


def scenarios(params):
    """Every scenario, with strikes placed on the schedule that the rules give for the model's bias time."""
    nominal = arming_schedule(ideal_edges(RELEASE + RUN_AFTER), RELEASE, RELEASE + params["t_bias"])
    stop = RELEASE + RUN_AFTER
    retry = nominal["ready"] + 100e-9
    pd_pulse = nominal["fire"] + CLOCK + 5e-9
    stuck = ["Vstuck stuck 0 {vdd}", f"Rstuck stuck flag {STUCK_RESISTANCE}"]
    return [
        Scenario("normal", "normal arming", stop, judge_normal),
        Scenario("bias_missing", "bias that never comes", stop, judge_bias_missing, overrides={"t_bias": 1.0}),
        Scenario("no_test_charge", "no test charge", stop, judge_no_test_charge, overrides={"c_inj": 0.0}),
        Scenario("flag_stuck", "flag stuck high", stop, judge_flag_stuck, extra=stuck),

        # strike 2 ns after the check edge, so it lands just after CLR falls
        Scenario("flag_after_clear", "false flag right after the clear", stop, judge_check_strike(False),
                 extra=[strike_line("strike", STRIKE_CHARGE, nominal["check"] + 2e-9)]),
        Scenario("strike_in_check", "strike one clock into the check, then a retry", retry + 100e-9 + RUN_AFTER,
                 judge_check_strike(True), pd_edges=[RELEASE, retry, retry + 100e-9],
                 extra=[strike_line("strike", STRIKE_CHARGE, nominal["check"] + CLOCK + 2e-9)]),

        # FLAG rises about 5 ns before the third edge of the check, 25 ns ahead of READY
        Scenario("strike_late_in_check", "strike in the last clocks of the check", stop, judge_check_strike(False),
                 extra=[strike_line("strike", STRIKE_CHARGE, nominal["check"] + 3 * CLOCK - 8e-9)]),

        # 300 fC 7.5 ns before the clear step's second edge holds FLAG over that sample, and CLR wipes it
        Scenario("strike_in_clear", "strike in the clear step", stop, judge_clear_strike,
                 extra=[strike_line("strike", 2 * STRIKE_CHARGE, nominal["clear"] + CLOCK - 7.5e-9)]),

        Scenario("pd_mid_sequence", "PD asserted in the fire step", pd_pulse + 60e-9 + RUN_AFTER,
                 judge_pd_mid_sequence, pd_edges=[RELEASE, pd_pulse, pd_pulse + 60e-9]),
        Scenario("supply_ramp", "supply ramp with PD low and the power-on reset alone",
                 RAMP_RESET_RELEASE + RUN_AFTER, judge_supply_ramp, pd_edges=[], pd_starts_high=False,
                 reset_release=RAMP_RESET_RELEASE, ramp=RAMP),

        # BIAS_OK 7 clocks after release, about 5 ns ahead of the last sample that the bias wait judges
        Scenario("slow_bias", "slow bias", stop, judge_slow_bias,
                 overrides={"t_bias": (BIAS_CYCLES - 1) * CLOCK}),
    ]


# DECKS

DECK = """{title}
.include {header}
.include {std_cells}
.include {well_load}
{card}

* SUPPLIES
VDDA vdda 0 {supply}
VDIG vdig 0 {supply}
VMON vmon 0 {monitor}

* CLOCK, POWER-ON RESET AND POWER-DOWN
* 50 MHz with 100 ps edges, each source through a kit cell on the logic supply
VCLK_SRC clk_src 0 pulse(0 {{vdd}} {clock_start:g} 100p 100p {width:g} {clock:g})
Xclk_drv clk_src 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_2
VRST_SRC rst_src 0 {reset}
Xrst_drv rst_src 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
VPD_SRC pd_src 0 {power_down}
Xpd_drv pd_src 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
VCLEAR_SRC clear_src 0 0
Xclear_drv clear_src 0 0 vdig vdig clear sky130_fd_sc_hd__buf_2

* MACRO AND WELL
Ndut well pd hold fire clr clear flag bias_ok vdda 0 {model_name}
Xwell well vmon well_load
Xflag_rx flag 0 0 vdig vdig flag_rx sky130_fd_sc_hd__buf_1
Xbias_rx bias_ok 0 0 vdig vdig bias_ok_rx sky130_fd_sc_hd__buf_1
Cflag_route flag 0 20f
Cbias_route bias_ok 0 20f

* SEQUENCER
* one threshold for each bridge, since a band lets Icarus see 0 to x to 1 as two edges
.model to_bit adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model to_volt dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p input_load=1f)
.model rtl d_cosim simulation="ivlng" sim_args=["{sequencer}"] delay=1p
Ato_bit [clk rst_n pd bias_ok_rx flag_rx] [d_clk d_rst_n d_pd d_bias_ok d_flag] to_bit
Aseq [d_clk d_rst_n d_pd d_bias_ok d_flag] [d_hold d_fire d_clr d_ready d_fail] rtl
Ato_volt [d_hold d_fire d_clr d_ready d_fail] [hold_src fire_src clr_src ready fail] to_volt
Xhold_drv hold_src 0 0 vdig vdig hold sky130_fd_sc_hd__buf_2
Xfire_drv fire_src 0 0 vdig vdig fire sky130_fd_sc_hd__buf_2
Xclr_drv clr_src 0 0 vdig vdig clr sky130_fd_sc_hd__buf_2

* SCENARIO
{extra}

.tran 100p {stop:.6e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata {table} {saved}
.endc
.end
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def logic_source(vdd, edges, starts_high):
    """A logic level that toggles at each edge, with 200 ps edges."""
    level = starts_high
    if not edges:
        return f"{vdd * level:g}"
    points = [(0.0, vdd * level)]
    for time in sorted(edges):
        points.append((time, vdd * level))
        level = not level
        points.append((time + 200e-12, vdd * level))
    return pwl(points)


def deck(scenario, corner, params):
    vdd = corner.vdd
    if scenario.ramp:
        supply, monitor = pwl([(0, 0), (scenario.ramp, vdd)]), pwl([(0, 0), (scenario.ramp, corner.vmon)])
    else:
        supply, monitor = f"{vdd:g}", f"{corner.vmon:g}"
    saved = " ".join(f"v({name})" for name in SAVED)
    return DECK.format(
        title=f"sequencer around the model, {scenario.title}", header=corner.header, std_cells=corner.std_cells,
        well_load=WELL_LOAD, card=model_card({**params, **scenario.overrides}), supply=supply, monitor=monitor,
        clock_start=CLOCK_START, clock=CLOCK, width=CLOCK / 2 - 100e-12,
        reset=logic_source(vdd, [scenario.reset_release], False),
        power_down=logic_source(vdd, scenario.pd_edges, scenario.pd_starts_high), model_name=MODEL_NAME,
        sequencer=SEQUENCER_COPY, extra="\n".join(scenario.extra), stop=scenario.stop, saved=saved,
        table=f"logic_{scenario.name}.txt")


def cosim_messages(log):
    """Lines that Icarus wrote while loading the sequencer. ngspice carries on without it and calls that a run."""
    return [line.strip() for line in log.splitlines() if line.startswith(f"{SEQUENCER_COPY}:")]


def run_scenario(scenario, corner, params):
    name = f"logic_{scenario.name}"
    run_spice(corner.folder, name, deck(scenario, corner, params))
    if messages := cosim_messages((corner.folder / f"{name}.log").read_text()):
        raise BenchError(f"{name}: the sequencer did not load: {messages[0]}")
    wave = Wave(read_table(corner.folder / f"{name}.txt"), corner.vdd)
    if wave.time[-1] < 0.99 * scenario.stop:
        raise BenchError(f"{name} stopped at {ns(wave.time[-1])}")
    if wave["hold_src"].max() < 0.5 * corner.vdd:
        raise BenchError(f"{name}: the sequencer never drove HOLD high, so it did not run")
    checks = [Check(scenario.name, *result) for result in scenario.judge(wave)]
    checks.append(Check(scenario.name, "self-test before READY", *check_self_test(wave)))
    checks.append(Check(scenario.name, "outputs defined", *check_defined(wave)))
    return checks


# RESET TEST

CASE_LINE = re.compile(r"case (\w+) x_or_z (\d+) ready ([01])")
TOTAL_LINE = re.compile(r"cases (\d+) x_or_z (\d+)")
FINISH_LINE = re.compile(r".*: \$finish called at \d+ \(\w+\)")


def read_reset_report(text):
    """Unknown output samples and arming of each case of the reset testbench, and their total."""
    cases, totals = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if match := CASE_LINE.fullmatch(line):
            name, unknown, armed = match.groups()
            if name in cases:
                raise BenchError(f"reset test printed case {name} twice")
            cases[name] = (int(unknown), armed == "1")
        elif match := TOTAL_LINE.fullmatch(line):
            totals.append((int(match.group(1)), int(match.group(2))))
        else:
            raise BenchError(f"reset test printed an unexpected line: {line[:80]}")
    if len(totals) != 1:
        raise BenchError(f"reset test printed {len(totals)} summary lines, not one")
    count, total = totals[0]
    if count != len(cases) or count == 0:
        raise BenchError(f"reset test reported {count} cases and printed {len(cases)}")
    if total != sum(unknown for unknown, _ in cases.values()):
        raise BenchError("reset test total does not match its cases")
    return cases, total


def reset_test(folder):
    binary = folder / "sequencer_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary.name, str(RESET_TESTBENCH), str(SEQUENCER)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "sequencer_reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset testbench: {build.stderr.strip()[:200]}")
    done = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True, text=True)
    (folder / "sequencer_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on the reset testbench")
    return read_reset_report(done.stdout)


# MAIN

def require_built(source, built, command):
    if not built.is_file():
        raise BenchError(f"{built.relative_to(ROOT)} is missing; run {command}")
    if built.stat().st_mtime < source.stat().st_mtime:
        raise BenchError(f"{built.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; run {command}")


def main():
    try:
        require_built(SEQUENCER, SEQUENCER_BUILD, "make rtl")
        require_built(MODEL_SOURCE, MODEL_BUILD, "openvaf model/kapwell.va -o build/model/kapwell.osdi")
        corner = corner_from_environment()
        shutil.copyfile(SEQUENCER_BUILD, corner.folder / SEQUENCER_COPY)
        params, _ = block_parameters(corner)
        (corner.folder / "logic_parameters.txt").write_text(
            "".join(f"{name} = {value:.6g}\n" for name, value in sorted(params.items())))

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            reset = pool.submit(reset_test, corner.folder)
            runs = [pool.submit(run_scenario, scenario, corner, params) for scenario in scenarios(params)]
            results = [run.result() for run in runs]
            cases, unknown = reset.result()
    except (OSError, BenchError, NetlistError, MeasureError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    failures = passed = 0
    for checks in results:
        for check in checks:
            print(check.line())
        failures += sum(not check.passed for check in checks)
        passed += all(check.passed for check in checks)
    for name, (count, armed) in cases.items():
        reset_check = Check("reset", f"{name} armed", armed, f"{count} unknown output samples")
        print(reset_check.line())
        failures += not armed

    print(f"failures = {failures}")
    print(f"passed = {passed}")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
