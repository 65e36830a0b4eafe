import argparse
import csv
import math
import os
import pathlib
import re
import shutil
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

    # a few ulps at least, since samples microseconds into a record can lie femtoseconds apart
    return bisect(past_level, t0, t1, tolerance=max((t1 - t0) * 1e-9, 8 * np.spacing(t1)))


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


def sample_flags(table, row, where):
    """Flag of every mismatch sample of one row, read from the values.csv that signoff sim leaves.

    Returns {sample number: bool}. where is the row's place without the sample, for example
    'tt q_fc=60.0 tf_ps=200.0 tr_ps=50.0'.
    """
    flags = {}
    reader = csv.DictReader(table)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasureError("values table lacks its row, where and value columns")
    for record in reader:
        if record["row"] != row:
            continue
        place, separator, sample = record["where"].rpartition(" sample ")
        if not separator or place != where:
            continue
        try:
            number = int(sample)
            value = float(record["value"])
        except ValueError:
            raise MeasureError(f"garbled sample record {record}") from None
        if value not in (0.0, 1.0):
            raise MeasureError(f"flag of sample {number} is {value}, not 0 or 1")
        if number in flags:
            raise MeasureError(f"sample {number} of {row} appears twice")
        flags[number] = value == 1.0
    if not flags:
        raise MeasureError(f"no samples of {row} at {where}")
    return flags


def scan_samples(flags_at, low, high, tolerance, points=6, max_rounds=30):
    """Threshold of every sample at once, by scans of a few charges through the samples' open intervals.

    flags_at(charges) gives {charge: {sample: flag}}, one run for all charges and samples. Each round
    spreads about points charges evenly over the intervals still wider than tolerance, two at least in
    each.
    """
    if not low < high:
        raise MeasureError(f"empty interval [{low}, {high}]")
    ends = flags_at([low, high])
    at_low, at_high = ends[low], ends[high]
    if set(at_low) != set(at_high):
        raise MeasureError("the two ends hold different samples")
    bad = sorted(sample for sample in at_low if at_low[sample] or not at_high[sample])
    if bad:
        raise MeasureError(f"samples {bad} hold no threshold in [{low}, {high}]")

    bounds = {sample: [low, high] for sample in at_low}
    for _ in range(max_rounds):
        open_samples = [sample for sample, (a, b) in bounds.items() if b - a > tolerance]
        if not open_samples:
            return {sample: 0.5 * (a + b) for sample, (a, b) in bounds.items()}
        intervals = sorted({tuple(bounds[sample]) for sample in open_samples})
        per_interval = max(2, points // len(intervals))
        charges = sorted({round(a + (b - a) * (index + 1) / (per_interval + 1), 2)
                          for a, b in intervals for index in range(per_interval)})
        results = flags_at(charges)
        for charge in charges:
            flags = results[charge]
            if set(flags) != set(bounds):
                raise MeasureError(f"the run at {charge} holds different samples")
            for sample, flagged in flags.items():
                a, b = bounds[sample]
                if flagged and charge <= a or not flagged and charge >= b:
                    raise MeasureError(f"sample {sample} flags out of order at {charge}")
                if a < charge < b:
                    bounds[sample] = [a, charge] if flagged else [charge, b]
    raise MeasureError("scan did not converge")


# NGSPICE RUNS

def signoff_spiceinit(run_folder):
    """The .spiceinit that signoff wrote for the decks of the out folder holding this command bench's run folder."""
    path = pathlib.Path(run_folder).resolve().parents[2] / "spice" / ".spiceinit"
    if not path.is_file():
        raise MeasureError(f"no {path}: a command bench's decks would not read as signoff's decks do")
    return path


def run_ngspice(folder, name, text, root, spiceinit):
    """Run one deck in folder with $ROOT set for its includes and signoff's .spiceinit, and return what it printed."""
    folder = pathlib.Path(folder)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(root)))
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {folder / deck.name} (exit {done.returncode}): {'; '.join(errors[:5])}")
    return output


PRINTED = re.compile(r"\s*([A-Za-z_]\w*) = (\S+)\s*")


def printed_values(output, names, optional=()):
    """Values a deck echoed as 'name = number': each of names exactly once, each of optional at most once."""
    values = {}
    for line in output.splitlines():
        match = PRINTED.fullmatch(line)
        if not match or match.group(1) not in (*names, *optional):
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name} printed as {text}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"nothing printed for {', '.join(missing)}")
    return values


def measured_value(output, name):
    """Result of one ngspice meas, printed as 'name = value at= time' or 'name = value from= ... to= ...'."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s+=\s+(\S+)\s+(?:at|from)=.*", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.fullmatch, output.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"expected one result of meas {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"meas {name} gave {found[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"meas {name} gave {found[0]}")
    return value


# SIGNOFF RUNS

def run_signoff(command, folder):
    """Run one signoff command in folder and return its output; the caller reads the results it needs."""
    # signoff sim exits non-zero whenever a row misses, so the results decide and not the exit status
    done = subprocess.run(["signoff", *command], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def result_figures(output, bench, corner):
    """Figures of the one result line that signoff sim printed for bench at corner."""
    lines = [line for line in output.splitlines() if re.match(rf"{bench} {corner}[ :]", line)]
    if len(lines) != 1:
        raise MeasureError(f"{bench} at {corner}: expected one result line, found {len(lines)}\n{output[-3000:]}")
    return parse_figures(lines[0], bench)


def sample_logs(out, bench, corner, count, log_name):
    """{sample: text of log_name} of every mismatch sample that signoff sim ran in out, which must be 1 to count."""
    found = {}
    for run in (out / "spec" / bench).glob(f"{corner}*_sample_*"):
        try:
            number = int(run.name.rpartition("_sample_")[2])
        except ValueError:
            raise MeasureError(f"unnumbered sample folder {run}") from None
        path = run / log_name
        if not path.is_file():
            raise MeasureError(f"no {path}")
        found[number] = path.read_text()
    if sorted(found) != list(range(1, count + 1)):
        raise MeasureError(f"{bench} at {corner}: samples {sorted(found)} in {out}, not 1 to {count}")
    return found


def write_table(command, path, make_text):
    """Write the table that make_text returns to path and print it, or report why it could not be made."""
    try:
        text = make_text()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    pathlib.Path(path).write_text(text)
    print(text)
    return 0


def revision(root):
    """The commit checked out in root, as a table names it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                           text=True)
    if head.returncode != 0:
        raise MeasureError("not a git work tree")
    return f"commit ``{head.stdout.strip()}``" + (" with uncommitted changes" if dirty.stdout.strip() else "")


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


def simulate_sample_flags(config, corner, charges_fc, rise_ps, fall_ps):
    """Flags of the strike bench's mismatch samples at several charges, from the detect_120_mc row."""
    listed = ",".join(str(float(charge)) for charge in charges_fc)
    command = ["signoff", "sim", config, "strike", "--corner", corner,
               "--at", f"q_fc={listed}", "--at", f"tr_ps={rise_ps:g}", "--at", f"tf_ps={fall_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    name = pathlib.Path(config).stem
    table = pathlib.Path("build/signoff") / f"{name}.sim.strike" / "spec" / "values.csv"
    flags = {}
    try:
        for charge in charges_fc:
            where = f"{corner} q_fc={float(charge)} tf_ps={float(fall_ps)} tr_ps={float(rise_ps)}"
            with open(table, newline="") as handle:
                flags[charge] = sample_flags(handle, "detect_120_mc", where)
    except (OSError, MeasureError) as error:
        raise MeasureError(f"{' '.join(command)}: {error}\n{result.stdout[-2000:]}{result.stderr}") from None
    return flags


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold charge by bisection over strike charge")
    parser.add_argument("--config", default="signoff/kapwell.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--low", type=float, default=10.0, help="fC, must not flag")
    parser.add_argument("--high", type=float, default=240.0, help="fC, must flag")
    parser.add_argument("--tolerance", type=float, default=1.0, help="fC")
    parser.add_argument("--rise", type=float, default=50.0, help="ps")
    parser.add_argument("--fall", type=float, default=200.0, help="ps")
    parser.add_argument("--samples", action="store_true", help="every mismatch sample of the strike bench")
    args = parser.parse_args(argv)

    if args.samples:
        def flags_at(charges):
            return simulate_sample_flags(args.config, args.corner, charges, args.rise, args.fall)

        try:
            thresholds = scan_samples(flags_at, args.low, args.high, args.tolerance)
        except MeasureError as error:
            print(f"qth failed: {error}", file=sys.stderr)
            return 1
        values = np.array([thresholds[sample] for sample in sorted(thresholds)])
        for sample in sorted(thresholds):
            print(f"qth_fc sample {sample} = {thresholds[sample]:.1f}")
        mean, sigma = values.mean(), values.std(ddof=1)
        print(f"qth_fc = {mean:.1f} mean, {sigma:.2f} sigma, {300 * sigma / mean:.1f}% 3 sigma, "
              f"{values.min():.1f} to {values.max():.1f} ({args.corner}, {len(values)} samples)")
        return 0

    def flag_at(charge):
        return simulate_flag(args.config, args.corner, charge, args.rise, args.fall)

    try:
        qth = threshold_charge(flag_at, args.low, args.high, args.tolerance)
    except MeasureError as error:
        print(f"qth failed: {error}", file=sys.stderr)
        return 1
    print(f"qth_fc = {qth:.1f} ({args.corner}, {args.rise:g}/{args.fall:g} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
