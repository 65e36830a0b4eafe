import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import pathlib
import subprocess
import sys

from kapwell.measure import MeasureError, parse_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# strike bench settings with no strike, no leakage and a lasting step
QUIET = {"q_fc": 0, "tr_ps": 50, "tf_ps": 200, "ileak_ua": 0, "vdip_ns": 0, "vlead_ns": 3}
STRIKE = dict(QUIET, q_fc=120)
FALL_MV = 15


@dataclasses.dataclass
class Step:
    quiet_mv: int            # largest step that sets no flag
    flagged_mv: int | None   # smallest step that does, or None if none up to the search bound


@dataclasses.dataclass
class Record:
    corner: str
    up: Step
    down: Step
    latency_ns: float | None         # 120 fC with VMON steady
    latency_fall_ns: float | None    # 120 fC 3 ns after the fall


# SIGNOFF OUTPUT

def read_result(output, bench="strike"):
    """Flag and latency from the single result line of a signoff sim run."""
    lines = [line for line in output.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1:
        raise MeasureError(f"expected one {bench} result line, found {len(lines)}")
    figures = parse_figures(lines[0], bench)
    if figures.get("flag") not in (0.0, 1.0):
        raise MeasureError(f"flag is {figures.get('flag')}, not 0 or 1")
    if figures["flag"] == 0.0:
        return False, None
    if figures.get("flag_early") == 1.0:
        # the strike bench prints no latency for a flag that rose before the strike
        return True, -math.inf
    if "latency_ns" not in figures or not math.isfinite(figures["latency_ns"]):
        raise MeasureError("the flag is set but no latency was printed")
    return True, figures["latency_ns"]


def simulate(config, corner, settings, out):
    command = ["signoff", "sim", "-j", "1", "--out", str(out), config, "strike", "--corner", corner,
               "--samples", "0"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value:g}"]
    # signoff sim exits non-zero whenever a row misses at these settings, so the result line decides
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        return read_result(result.stdout)
    except MeasureError as error:
        raise MeasureError(f"{' '.join(command)}: {error}\n{result.stdout[-2000:]}{result.stderr}") from None


# SEARCH

def largest_quiet(flags_at, low, high):
    """Largest whole step in [low, high] at which flags_at is false, by bisection.

    flags_at(low) must be false. If flags_at(high) is false too, the step is quiet over the whole
    interval and flagged_mv is None.
    """
    if not (isinstance(low, int) and isinstance(high, int) and 0 <= low < high):
        raise MeasureError(f"bad interval [{low}, {high}]")
    if flags_at(low):
        raise MeasureError(f"already flags at the low end {low} mV")
    if not flags_at(high):
        return Step(high, None)
    while high - low > 1:
        middle = (low + high) // 2
        if flags_at(middle):
            high = middle
        else:
            low = middle
    return Step(low, high)


def measure_corner(config, corner, work, high_mv):
    runs = itertools.count()

    def run(settings):
        return simulate(config, corner, settings, work / f"{corner}_{next(runs)}")

    up = largest_quiet(lambda step: run(dict(QUIET, vstep_mv=step))[0], 0, high_mv)
    down = largest_quiet(lambda step: run(dict(QUIET, vstep_mv=-step))[0], 0, high_mv)
    latency = run(dict(STRIKE, vstep_mv=0))[1]
    latency_fall = run(dict(STRIKE, vstep_mv=-FALL_MV))[1]
    return Record(corner, up, down, latency, latency_fall)


# WORST CORNER

def step_margin(step):
    return math.inf if step.flagged_mv is None else step.quiet_mv


def latency_margin(latency):
    # a strike that is not flagged, or a flag that came before it, is the worst case of all
    return -math.inf if latency is None or latency < 0 else -latency


def worst(records, margin):
    """The record with the least margin, the first one on a tie."""
    if not records:
        raise MeasureError("no records")
    return min(records, key=margin)


# TABLE

def step_text(step):
    return f">= {step.quiet_mv}" if step.flagged_mv is None else f"{step.quiet_mv}"


def latency_text(latency):
    if latency is None:
        return "no flag"
    if math.isinf(latency) and latency < 0:
        return "before the strike"
    return f"{latency:.2f} (before the strike)" if latency < 0 else f"{latency:.2f}"


def worst_text(records, margin, text):
    """The worst value as text, with every corner that shares it."""
    least = margin(worst(records, margin))
    corners = [record.corner for record in records if margin(record) == least]
    where = "every corner" if len(corners) == len(records) > 1 else ", ".join(corners)
    return f"{text(worst(records, margin))} ({where})"


def table(records):
    heading = ("corner", "quiet rise (mV)", "quiet fall (mV)", "120 fC (ns)", f"120 fC after {FALL_MV} mV fall (ns)")
    rows = [(record.corner, step_text(record.up), step_text(record.down), latency_text(record.latency_ns),
             latency_text(record.latency_fall_ns)) for record in records]
    rows.append(("worst",
                 worst_text(records, lambda record: step_margin(record.up), lambda record: step_text(record.up)),
                 worst_text(records, lambda record: step_margin(record.down), lambda record: step_text(record.down)),
                 worst_text(records, lambda record: latency_margin(record.latency_ns),
                            lambda record: latency_text(record.latency_ns)),
                 worst_text(records, lambda record: latency_margin(record.latency_fall_ns),
                            lambda record: latency_text(record.latency_fall_ns))))
    widths = [max(len(row[column]) for row in [heading, *rows]) for column in range(len(heading))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [heading, *rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="VMON step tolerance and latency after a fall at each corner")
    parser.add_argument("--config", default="signoff/kapwell.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--high", type=int, default=100, help="largest step searched, mV")
    parser.add_argument("--work", default="build/vmon")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once, one core each")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"unknown corner: {', '.join(unknown)}", file=sys.stderr)
        return 2
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    records = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(measure_corner, args.config, corner, work, args.high) for corner in corners]
        try:
            records = [future.result() for future in futures]
        except MeasureError as error:
            print(f"vmon failed: {error}", file=sys.stderr)
            return 1
    print(table(records))
    return 0


if __name__ == "__main__":
    sys.exit(main())
