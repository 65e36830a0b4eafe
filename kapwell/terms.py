"""Threshold charge split into its drain and node terms, at one corner, on the blocks signoff supplies."""
import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys

import numpy as np

from kapwell.crossed import scratch_copy
from kapwell.loop_bench import NetlistError
from kapwell.measure import MeasureError, crossing_time, parse_figures, revision, write_table
from kapwell.model_bench import (BENCH_PULSE, NODE_PIECES, NODE_STEP, QTH_HIGH_FC, QTH_LOW_FC, QTH_WINDOW_FC, RUNS,
                                 STRIKE_ONSET, BenchError, block_parameters, corner_from_environment, joined,
                                 read_table, run_spice, strike_deck, threshold)

DRAIN_PROBE_FC = 30.0
FIGURES = ("i_spare_ua", "tau_ns", "c_node_ff", "v_rest", "v_trip", "qth_fc", "node_term_fc", "drain_term_fc",
           "drain_share_pct")


def spare_current(node_voltage, node_current, v_trip):
    """Net pull-up current into the node at the trip point, with the rest clamp off."""
    spare = float(np.interp(v_trip, node_voltage, node_current))
    if not spare > 0:
        raise BenchError(f"no spare current at the trip point ({spare:.3g} A)")
    return spare


def decay_time(time, well, onset):
    """Time for the well's excursion to fall from its peak to 1/e of it."""
    time = np.asarray(time, dtype=float)
    well = np.asarray(well, dtype=float)
    before = (time > onset - 20e-9) & (time < onset)
    if not before.any():
        raise MeasureError("no samples before the strike")
    excursion = well - well[before].mean()
    after = time >= onset
    if not after.any():
        raise MeasureError("no samples after the strike")
    peak_index = np.flatnonzero(after)[np.argmax(excursion[after])]
    peak = excursion[peak_index]
    if not peak > 0:
        raise MeasureError("the well did not rise")
    t_decay = crossing_time(time, excursion, peak / math.e, edge="fall", after=time[peak_index])
    return t_decay - time[peak_index]


def terms(v_rest, v_trip, c_node, qth):
    """Node term C_node*(V_rest - V_trip) and the drain term that is left of Q_th, both in coulombs."""
    node = c_node * (v_rest - v_trip)
    if not node > 0:
        raise BenchError(f"the rest level {v_rest:.3f} V is not above the trip point {v_trip:.3f} V")
    return node, qth - node


def measure(corner, pool):
    params, fits = block_parameters(corner, pool)
    dc_node = joined([read_table(corner.folder / f"dc_node_{index}.txt") for index in range(NODE_PIECES)], NODE_STEP)
    spare = spare_current(dc_node["scale"], dc_node["i(vforce_node)"], params["v_trip"])

    dut = "Xdut well pd hold fire clr clear flag bias_ok vdda 0 kapwell"
    drain_run = pool.submit(run_spice, corner.folder, "drain",
                            strike_deck(corner, dut, DRAIN_PROBE_FC, *BENCH_PULSE, with_netlist=True, table="drain.txt"))

    # the transistors' search starts from a window around the model's threshold, as in the model bench
    qth_model = threshold(corner, params, True, pool, (QTH_LOW_FC, QTH_HIGH_FC), RUNS)
    window = (max(QTH_LOW_FC, qth_model - QTH_WINDOW_FC), min(QTH_HIGH_FC, qth_model + QTH_WINDOW_FC))
    qth = threshold(corner, params, False, pool, window, RUNS) * 1e-15

    drain_run.result()
    wave = read_table(corner.folder / "drain.txt")
    tau = decay_time(wave["scale"], wave["v(well)"], STRIKE_ONSET)
    node, drain = terms(fits["v_node_rest"], params["v_trip"], params["c_int"], qth)
    return {"i_spare_ua": spare * 1e6, "tau_ns": tau * 1e9, "c_node_ff": params["c_int"] * 1e15,
            "v_rest": fits["v_node_rest"], "v_trip": params["v_trip"], "qth_fc": qth * 1e15,
            "node_term_fc": node * 1e15, "drain_term_fc": drain * 1e15, "drain_share_pct": 100 * drain / qth}


def bench_main():
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=RUNS)
    try:
        figures = measure(corner_from_environment(), pool)
    except (OSError, BenchError, NetlistError, MeasureError) as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4g}")
    return 0


# TABLE OVER THE CORNERS

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIG = "bench/terms.toml"
COLUMNS = (("i_spare_ua", "I_sp (uA)"), ("tau_ns", "tau (ns)"), ("c_node_ff", "C_node (fF)"), ("v_rest", "rest (V)"),
           ("v_trip", "trip (V)"), ("qth_fc", "Q_th (fC)"), ("node_term_fc", "node term (fC)"),
           ("drain_term_fc", "drain term (fC)"), ("drain_share_pct", "drain share (%)"))


def parse_result(output, corner):
    """Figures of the one 'terms CORNER: name=value, ...' line that signoff sim printed."""
    lines = [line for line in output.splitlines() if line.startswith(f"terms {corner}:")]
    if len(lines) != 1:
        raise BenchError(f"{corner}: expected one result line, found {len(lines)}")
    try:
        figures = parse_figures(lines[0], "terms")
    except MeasureError as error:
        raise BenchError(f"{corner}: {error}") from None
    missing = [name for name, _ in COLUMNS if name not in figures]
    if missing:
        raise BenchError(f"{corner}: no {', '.join(missing)}")
    return figures


def run_corner(root, work, corner):
    folder = scratch_copy(root, work, corner, crossing=False)
    done = subprocess.run(["signoff", "sim", CONFIG, "terms", "--corner", corner], cwd=folder, capture_output=True,
                          text=True)
    return parse_result(done.stdout, corner)


def table(results, revision):
    lines = [".. Generated by make terms (python3 -m kapwell.terms); do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {title}" for _, title in COLUMNS]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        lines += [f"     - {results[corner][name]:.3f}" if name.startswith("v_") else
                  f"     - {results[corner][name]:.1f}" for name, _ in COLUMNS]
    lines += ["", f"Run: ``make terms`` at {revision}, conveyor and comparator extracted.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", metavar="RST", help="run the five corners and write the table here")
    parser.add_argument("--work", default="build/terms")
    args = parser.parse_args(argv)
    if not args.table:
        return bench_main()

    root = pathlib.Path.cwd()

    def make_text():
        with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
            futures = {corner: pool.submit(run_corner, root, root / args.work, corner) for corner in CORNERS}
            results = {corner: future.result() for corner, future in futures.items()}
        return table(results, revision(root))

    return write_table("terms", args.table, make_text)

if __name__ == "__main__":
    sys.exit(main())
