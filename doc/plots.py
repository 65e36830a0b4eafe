import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kapwell.measure import MeasureError, parse_figures

ROOT = Path(__file__).resolve().parent.parent
RECORDS = "bench/records.toml"
CONFIG = "signoff/kapwell.toml"
WAVE_DIR = ROOT / "build/signoff/records.sim.waveform/spec/waveform"
HEAD = re.compile(r"^strike (\S+) q_fc=([0-9.]+) tf_ps=([0-9.]+) tr_ps=([0-9.]+)$")


def signoff_sim(*arguments):
    result = subprocess.run(["signoff", "sim", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout


# STRIKE WAVEFORMS

def strike_waveforms(corner, charges, output):
    signoff_sim(RECORDS, "waveform", "--corner", corner, "--at", "q_fc=" + ",".join(f"{q:g}" for q in charges))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5))
    for charge in charges:
        path = WAVE_DIR / f"{corner}_q_fc_{charge:.1f}" / "waveform.txt"
        if not path.exists():
            raise MeasureError(f"no waveform for {charge} fC at {corner}: {path}")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 5:
            raise MeasureError(f"garbled waveform file {path}")
        time_ns = data[:, 0] * 1e9 - 100.0
        label = f"{charge:g} fC"
        axes[0].plot(time_ns, data[:, 1] * 1e3, label=label)
        axes[1].plot(time_ns, data[:, 2], label=label)
        axes[2].plot(time_ns, data[:, 4], label=label)

    axes[0].set_ylabel("WELL (mV)")
    axes[1].set_ylabel("IOUT (V)")
    axes[2].set_ylabel("FLAG (V)")
    axes[2].set_xlabel("time from strike onset (ns)")
    axes[2].set_xlim(-2, 20)
    axes[0].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Strike response, 50/200 ps, {corner}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# LATENCY AGAINST CHARGE

def latencies(corner, charges, rise_ps, fall_ps):
    output = signoff_sim(CONFIG, "strike", "--corner", corner, "--samples", "0",
                         "--at", "q_fc=" + ",".join(f"{q:g}" for q in charges),
                         "--at", f"tr_ps={rise_ps:g}", "--at", f"tf_ps={fall_ps:g}")
    found = {}
    for line in output.splitlines():
        head = line.partition(":")[0]
        match = HEAD.match(head)
        if not match:
            continue
        figures = parse_figures(line, "strike")
        if figures.get("flag") == 1.0 and "latency_ns" in figures:
            found[float(match.group(2))] = figures["latency_ns"]
        else:
            found[float(match.group(2))] = float("nan")
    missing = [q for q in charges if q not in found]
    if missing:
        raise MeasureError(f"no strike result for {missing} fC at {corner}")
    return [found[q] for q in charges]


def latency_plot(corners, output):
    short = [70, 80, 100, 120, 160, 200, 300, 525]
    long = [501, 801, 990, 1200]
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in corners:
        axis.plot(short, latencies(corner, short, 50, 200), "o-", label=f"{corner}, 50/200 ps")
        axis.plot(long, latencies(corner, long, 100, 400), "s--", label=f"{corner}, 100/400 ps")
    axis.axhline(5.0, color="red", linewidth=1)
    axis.set_xscale("log")
    axis.set_xlabel("strike charge (fC)")
    axis.set_ylabel("flag latency (ns)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Flag latency against charge, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        strike_waveforms("tt", [30, 60, 120], out / "strike_tt.png")
        latency_plot(["tt", "ss_hot", "ff_cold"], out / "latency.png")
    except MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
