import argparse
import re
import subprocess
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# BISECTION

def bisect(predicate, low, high, tolerance, max_steps=60):
    """Smallest x in [low, high] where predicate(x) holds, to within tolerance.

    predicate must be false at low and true at high, or the interval holds no
    threshold and MeasureError is raised.
    """
    if not low < high:
        raise MeasureError(f"empty interval [{low}, {high}]")
    if predicate(low):
        raise MeasureError(f"already true at the low end {low}")
    if not predicate(high):
        raise MeasureError(f"still false at the high end {high}")

    for _ in range(max_steps):
        if high - low <= tolerance:
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
        if predicate(middle):
            high = middle
        else:
            low = middle
    raise MeasureError("bisection did not converge")


# WAVEFORM CROSSING

def crossing_time(time, value, level, edge="rise", after=None):
    """Time at which a sampled waveform first crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")

    above = value >= level
    if edge == "rise":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        starts = starts[time[starts + 1] > after]
    if starts.size == 0:
        raise MeasureError(f"no {edge} through {level}")

    index = starts[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]

    def past_level(t):
        v = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return v >= level if edge == "rise" else v < level

    return bisect(past_level, t0, t1, tolerance=(t1 - t0) * 1e-9)


def latency(time, flag, onset, supply):
    """Delay from strike onset to the flag rising through half the supply."""
    return crossing_time(time, flag, 0.5 * supply, edge="rise", after=onset) - onset


# SIGNOFF OUTPUT

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$")


def parse_figures(line, bench):
    """Figures from one 'bench corner: name=value, ...' line of signoff sim."""
    head, separator, body = line.partition(":")
    if not separator or not head.strip().startswith(bench + " "):
        raise MeasureError(f"not a {bench} result line: {line!r}")

    figures = {}
    for item in body.split(","):
        match = FIGURE.match(item)
        if not match:
            raise MeasureError(f"unparsed figure {item!r} in {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"figure {item!r} is not a number") from None
    return figures


def strike_flag(output, bench="strike"):
    """The flag of the single result line in signoff sim output."""
    lines = [line for line in output.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1:
        raise MeasureError(f"expected one {bench} result line, found {len(lines)}")
    figures = parse_figures(lines[0], bench)
    if "flag" not in figures:
        raise MeasureError("the result line has no flag")
    if figures["flag"] not in (0.0, 1.0):
        raise MeasureError(f"flag is {figures['flag']}, not 0 or 1")
    return figures["flag"] == 1.0


# THRESHOLD CHARGE

def simulate_flag(config, corner, charge_fc, rise_ps, fall_ps):
    command = ["signoff", "sim", config, "strike", "--corner", corner, "--samples", "0",
               "--at", f"q_fc={charge_fc:.3f}", "--at", f"tr_ps={rise_ps:g}", "--at", f"tf_ps={fall_ps:g}"]
    # signoff sim exits non-zero whenever a row misses at these parameters, so the result line decides
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        return strike_flag(result.stdout)
    except MeasureError as error:
        raise MeasureError(f"{' '.join(command)}: {error}\n{result.stdout}{result.stderr}") from None


def threshold_charge(flag_at, low_fc, high_fc, tolerance_fc):
    return bisect(flag_at, low_fc, high_fc, tolerance_fc)


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold charge by bisection over strike charge")
    parser.add_argument("--config", default="signoff/kapwell.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--low", type=float, default=10.0, help="fC, must not flag")
    parser.add_argument("--high", type=float, default=240.0, help="fC, must flag")
    parser.add_argument("--tolerance", type=float, default=1.0, help="fC")
    parser.add_argument("--rise", type=float, default=50.0, help="ps")
    parser.add_argument("--fall", type=float, default=200.0, help="ps")
    args = parser.parse_args(argv)

    def flag_at(charge):
        return simulate_flag(args.config, args.corner, charge, args.rise, args.fall)

    try:
        qth = threshold_charge(flag_at, args.low, args.high, args.tolerance)
    except MeasureError as error:
        print(f"qth failed: {error}", file=sys.stderr)
        return 1
    print(f"qth_fc = {qth:.1f} ({args.corner}, {args.rise:g}/{args.fall:g} ps, schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
