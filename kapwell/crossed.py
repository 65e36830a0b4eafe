"""Runs benches at the crossings of process, supply and temperature that the locked corners do not pair."""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

CROSSINGS = {
    "ss_cold_hv": {"process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_lv": {"process": "ff", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low"},
    "sf_hot_lv": {"process": "sf", "vdd": 1.62, "temp": 105},
    "sf_cold_hv": {"process": "sf", "vdd": 1.98, "temp": -40},
    "fs_hot_lv": {"process": "fs", "vdd": 1.62, "temp": 105},
    "fs_cold_hv": {"process": "fs", "vdd": 1.98, "temp": -40},
    "ss_cold_low_rc": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ss_hot_low_rc": {"process": "ss", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low"},
    "ff_cold_high_rc": {"process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_high_rc": {"process": "ff", "vdd": 1.98, "temp": 105, "res": "high", "cap": "high"},
}

# bench and the --at settings of each run
RUNS = [
    ("bias_out", []),
    ("startup", []),
    ("loop", ["ileak_ua=0"]),
    ("loop", ["ileak_ua=2"]),
    ("strike", ["q_fc=120", "tr_ps=50", "tf_ps=200"]),
    ("strike", ["q_fc=30", "tr_ps=50", "tf_ps=200"]),
    ("strike", ["q_fc=501", "tr_ps=100", "tf_ps=400"]),
    ("leak", []),
    ("arm", []),
    ("power", []),
]

PROJECT_FILES = ["circuits", "bench", "rtl", "signoff", "layout", "model", "Makefile", "kapwell"]


def corner_block(name, corner):
    lines = ["", "[[corner]]", f'name = "{name}"']
    for key, value in corner.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    lines.append(f"params = {{vmon = {corner['vdd']}}}")
    return "\n".join(lines) + "\n"


def scratch_copy(root, work, name, crossing=True):
    """A copy of the project, for a crossing with one more corner in its limits file; the locked file is never
    touched."""
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in PROJECT_FILES:
        source = root / item
        if source.is_dir():
            shutil.copytree(source, folder / item)
        elif source.exists():
            shutil.copy2(source, folder / item)
    if (root / "build").exists():
        for built in ("rtl", "layout", "model"):
            if (root / "build" / built).exists():
                shutil.copytree(root / "build" / built, folder / "build" / built)
    if crossing:
        limits = folder / "signoff" / "kapwell.limits.toml"
        limits.write_text(limits.read_text() + corner_block(name, CROSSINGS[name]))
    return folder


FIGURES = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")


def run_corner(root, work, name, config, extra):
    folder = scratch_copy(root, work, name)
    results = []
    for bench, settings in RUNS:
        command = ["signoff", "sim", config, bench, "--corner", name, "--samples", "0"] + extra
        for setting in settings:
            command += ["--at", setting]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        lines = [line for line in done.stdout.splitlines() if line.startswith(bench + " " + name)]
        if not lines:
            results.append((bench, settings, f"no result line (exit {done.returncode})"))
            continue
        results.append((bench, settings, lines[0].split(": ", 1)[1]))
    return name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kapwell.toml")
    parser.add_argument("--work", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd()
    work = root / args.work
    names = args.corners.split(",")
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        print(f"unknown crossing: {', '.join(unknown)}", file=sys.stderr)
        return 2
    extra = ["--schematic"] if args.schematic else []

    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_corner, root, work, name, args.config, extra) for name in names]
        for future in futures:
            name, results = future.result()
            for bench, settings, text in results:
                where = " ".join(settings)
                print(f"{name} {bench} {where}: {text}".replace("  ", " "), flush=True)
                failed |= text.startswith("no result line")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
