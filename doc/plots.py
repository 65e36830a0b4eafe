import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kapwell import model_bench
from kapwell.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kapwell.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL_RUNS = ROOT / "build/signoff/kapwell.sim.model/spec/model"
ARM_RUN = ROOT / "build/signoff/kapwell.sim.arm/spec/arm/tt"
TRANSISTORS = "Xdut well pd hold fire clr clear flag bias_ok vdda 0 kapwell"
WORKERS = 6


def signoff_sim(*arguments):
    result = subprocess.run(["signoff", "sim", CONFIG, *arguments], cwd=ROOT, capture_output=True, text=True)
    if not result.stdout.strip():
        raise MeasureError(f"signoff sim {' '.join(arguments)} printed nothing: {result.stderr[-500:]}")
    return result.stdout


# CORNERS

def header_param(header, name):
    match = re.search(rf"^\.param {name}=(\S+)$", header.read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{header} sets no {name}")
    return float(match.group(1))


def corner_run(name):
    """A corner as the model bench left it: header, extracted cells and the model's parameters."""
    folder = MODEL_RUNS / name
    header = folder / "header.spice"
    std_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    corner = model_bench.Corner(name, header_param(header, "vdd"), header_param(header, "vmon"), folder, header,
                                folder / "cells.spice", std_cells)
    return corner, model_bench.read_values(folder / model_bench.PARAMETERS)


def strike(corner, params, on_model, charge, rise, fall, probes=()):
    """Latency of one strike in seconds, NaN without a flag, and the run's waveforms."""
    kind = "model" if on_model else "transistors"
    folder = corner.folder / "plots" / f"{kind}_{charge:g}_{rise:g}_{fall:g}"
    folder.mkdir(parents=True, exist_ok=True)
    dut = model_bench.model_line(params) + "\n" + model_bench.model_card(params) if on_model else TRANSISTORS
    deck = model_bench.strike_deck(corner, dut, charge, rise, fall, with_netlist=not on_model, probes=probes)
    flagged, delay = model_bench.strike_flag(folder, "strike", deck, corner.vdd)
    return (delay if flagged else float("nan")), model_bench.read_table(folder / "strike.txt")


def sweep(jobs):
    """Latencies of (corner, params, on_model, charge, rise, fall) jobs, in order."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return [result[0] for result in pool.map(lambda job: strike(*job), jobs)]


# STRIKE WAVEFORMS

def strike_waveforms(runs, output):
    corner, params = runs["tt"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5.2))
    for charge in (30, 60, 120):
        _, wave = strike(corner, params, False, charge, 50, 200, probes=("v(xdut.iout)",))
        time_ns = (wave["scale"] - model_bench.STRIKE_ONSET) * 1e9
        label = f"{charge} fC"
        axes[0].plot(time_ns, wave["v(well)"] * 1e3, label=label)
        axes[1].plot(time_ns, wave["v(xdut.iout)"], label=label)
        axes[2].plot(time_ns, wave["v(flag)"], label=label)
    axes[0].set_ylabel("WELL (mV)")
    axes[1].set_ylabel("IOUT (V)")
    axes[2].set_ylabel("FLAG (V)")
    axes[2].set_xlabel("time from strike onset (ns)")
    axes[2].set_xlim(-2, 20)
    axes[0].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Strike response, 50/200 ps, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# LATENCY, TRANSISTORS AND MODEL

def latency_plot(runs, output):
    charges = [60, 70, 80, 100, 120, 160, 200, 300, 525]
    corners = ("tt", "ss_cold", "ff_hot")
    jobs = [(*runs[name], on_model, charge, 50, 200) for name in corners for on_model in (False, True)
            for charge in charges]
    results = iter(sweep(jobs))
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, colour in zip(corners, ("C0", "C1", "C2")):
        transistors = [next(results) * 1e9 for _ in charges]
        model = [next(results) * 1e9 for _ in charges]
        axis.plot(charges, transistors, "o-", color=colour, label=f"{name}, extracted core")
        axis.plot(charges, model, "x--", color=colour, label=f"{name}, model")
    axis.axhline(5.0, color="red", linewidth=1)
    axis.set_xscale("log")
    axis.set_xlabel("strike charge, 50/200 ps (fC)")
    axis.set_ylabel("flag latency (ns)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Flag latency against charge", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# DETECTION OF THE PUBLISHED PULSE SHAPES, MODEL

def detection_plot(runs, output):
    charges = [20, 30, 40, 50, 60, 70, 80, 100, 120, 160, 200, 300, 400, 525, 700, 1000, 1200]
    shapes = ((50, 200), (100, 400))
    jobs = [(*runs[name], True, charge, *shape) for shape in shapes for name in CORNERS for charge in charges]
    results = iter(sweep(jobs))
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.5, 3.6))
    for axis, (rise, fall) in zip(axes, shapes):
        for name in CORNERS:
            axis.plot(charges, [next(results) * 1e9 for _ in charges], "o-", markersize=3, label=name)
        published = [charge for charge, r, f in model_bench.PUBLISHED if (r, f) == (rise, fall)]
        for charge in published:
            axis.axvline(charge, color="grey", linewidth=0.8, linestyle=":")
        axis.axhline(5.0, color="red", linewidth=1)
        axis.set_xscale("log")
        axis.set_xlabel(f"strike charge, {rise}/{fall} ps (fC)")
        axis.set_title(f"published {', '.join(str(charge) for charge in published)} fC (dotted)", fontsize=8)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("flag latency (ns), none where absent")
    axes[1].legend(fontsize=7)
    figure.suptitle("Detection against charge, Verilog-A model with each corner's parameters", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# SLEEP-WAKE RECORD, MODEL

def sleep_wake_plot(runs, output):
    corner, _ = runs["tt"]
    wave = model_bench.read_table(corner.folder / "sleep_wake.txt")
    wakes, events, _ = model_bench.sleep_wake_schedule()
    time_us = wave["scale"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7.5, 4.6), gridspec_kw={"height_ratios": [1, 1.2]})

    axis = axes[0]
    axis.fill_between(time_us, 0, wave["v(pd)"] / corner.vdd, step="post", color="0.85", label="PD")
    axis.plot(time_us, wave["v(flag)"] / corner.vdd, color="C3", linewidth=0.6, label="FLAG")
    colours = {"flag": "C2", "free": "C1", "none": "C0"}
    for due, text in (("flag", "flag due"), ("free", "either"), ("none", "no flag due")):
        marks = [event for event in events if event.kind == "strike" and event.due == due]
        axis.plot([event.time * 1e6 for event in marks], [1.15] * len(marks), "|", color=colours[due],
                  markersize=8, label=text)
    leaks = [event for event in events if event.kind == "leak"]
    for event in leaks:
        axis.plot([event.time * 1e6, (event.time + event.duration) * 1e6], [1.3, 1.3], color="C4", linewidth=3)
    axis.set_ylim(-0.05, 1.4)
    axis.set_yticks([])
    axis.set_xlabel("time (us)")
    axis.legend(fontsize=6, ncol=5, loc="lower right")
    axis.set_title("Sleep-wake record, model at tt: strikes above, 2 uA leakage steps on top", fontsize=9)

    axis = axes[1]
    wake = wakes[0]
    window = (wave["scale"] >= wake.release - 0.2e-6) & (wave["scale"] <= wake.release + 3.2e-6)
    axis.plot(time_us[window], wave["v(flag)"][window], color="C3", label="FLAG (V)")
    axis.plot(time_us[window], wave["v(pd)"][window], color="0.6", label="PD (V)")
    axis.plot(time_us[window], wave["v(well)"][window] * 10, color="C0", label="WELL x10 (V)")
    for event in events:
        if wake.release - 0.2e-6 <= event.time <= wake.release + 3.2e-6 and event.kind == "strike":
            axis.annotate(f"{event.charge_fc:g}", (event.time * 1e6, 2.0), fontsize=7, ha="center")
    axis.set_ylim(-0.1, 2.2)
    axis.set_xlabel("time (us), first wake; numbers are strike charges (fC)")
    axis.legend(fontsize=7, loc="center right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# ARMING, SEQUENCER AND TRANSISTORS

def arming_plot(output):
    signoff_sim("arm", "--corner", "tt", "--samples", "0")
    wave = model_bench.read_table(ARM_RUN / "arm.txt")
    time_ns = wave["scale"] * 1e9
    names = ("v(pd_src)", "v(bias_ok)", "v(hold)", "v(clr)", "v(fire)", "v(flag)", "v(ready)", "v(fail)")
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for index, name in enumerate(names):
        offset = 2.2 * (len(names) - index)
        axis.plot(time_ns, wave[name] + offset, linewidth=1)
        axis.text(-5, offset + 0.4, name[2:-1].upper().replace("_SRC", ""), ha="right", fontsize=7)
    axis.plot(time_ns, wave["v(well)"] * 10, color="C0", linewidth=1)
    axis.text(-5, 0.6, "WELL x10", ha="right", fontsize=7)
    axis.set_yticks([])
    axis.set_xlim(0, 520)
    axis.set_xlabel("time (ns); PD released at 100 ns, 50 MHz clock, a 120 fC strike one clock after READY")
    axis.set_title("Arming at tt, sequencer in Icarus around the extracted core", fontsize=10)
    axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--reuse", action="store_true", help="keep the model bench runs already in build/")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not args.reuse:
            signoff_sim("model", "--corner", ",".join(CORNERS), "-j", "5")
        # the model's own decks load its compiled module through signoff's start-up file
        os.environ["SPICE_USERINIT_DIR"] = str(MODEL_RUNS.parent.parent / "spice")
        runs = {name: corner_run(name) for name in CORNERS}
        strike_waveforms(runs, out / "strike_tt.png")
        latency_plot(runs, out / "latency.png")
        detection_plot(runs, out / "detection.png")
        sleep_wake_plot(runs, out / "sleep_wake.png")
        arming_plot(out / "arming.png")
    except (MeasureError, model_bench.BenchError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
