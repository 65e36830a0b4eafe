"""Runs benches at the crossings of process, supply and temperature that the locked corners do not pair."""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

from kapwell.measure import revision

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
    ("arm", ["tr_late=1e-10", "tf_late=4e-10"]),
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
LINE = re.compile(r"^(\w+) (\w+) ?(.*?): (.*)$")
VALUE = re.compile(r"(\w+)=([-+0-9.eE]+)")

LABELS = {
    "ss_cold_hv": "ss, 1.98 V, -40 C",
    "ff_hot_lv": "ff, 1.62 V, 105 C",
    "sf_hot_lv": "sf, 1.62 V, 105 C",
    "sf_cold_hv": "sf, 1.98 V, -40 C",
    "fs_hot_lv": "fs, 1.62 V, 105 C",
    "fs_cold_hv": "fs, 1.98 V, -40 C",
    "ss_cold_low_rc": "ss, 1.62 V, -40 C, low R and C",
    "ss_hot_low_rc": "ss, 1.62 V, 105 C, low R and C",
    "ff_cold_high_rc": "ff, 1.98 V, -40 C, high R and C",
    "ff_hot_high_rc": "ff, 1.98 V, 105 C, high R and C",
}
HEADINGS = ("Crossing", "ICONV / ICMP (of tt)", "bias starts", "input / cascode margin (deg)", "rest (mV)",
            "120 fC latency (ns)", "30 fC", "501 fC, 100/400 ps (ns)", "2 uA leak",
            "READY (ns), late 120 fC at 50/200 and 100/400 ps (ns)", "supply armed (uA)")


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


def read_lines(lines):
    """Figures of each crossing's runs, keyed by bench and settings, from the lines this command prints."""
    crossings = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable line: {line.strip()!r}")
        name, bench, where, text = match.groups()
        if text.startswith("no result line"):
            raise ValueError(f"{name} {bench} {where}: {text}")
        crossings.setdefault(name, {})[(bench, where.strip())] = dict(VALUE.findall(text))
    return crossings


def figure(runs, bench, where, key):
    try:
        return float(runs[(bench, where)][key])
    except KeyError:
        raise ValueError(f"no {key} from {bench} {where}".rstrip()) from None


def latency_text(runs, where):
    if figure(runs, "strike", where, "flag") != 1:
        return "no flag"
    return f"{figure(runs, 'strike', where, 'latency_ns'):.2f}"


def late_text(runs, where):
    if figure(runs, "arm", where, "flag_late") != 1:
        return "no flag"
    return f"{figure(runs, 'arm', where, 'late_latency_ns'):.2f}"


def table_row(name, runs, iconv_tt, icmp_tt):
    started = figure(runs, "startup", "", "started_pd") == 1 and figure(runs, "startup", "", "started_ramp") == 1
    margin = min(figure(runs, "loop", f"ileak_ua={leak}", "pm_deg") for leak in (0, 2))
    cascode = min(figure(runs, "loop", f"ileak_ua={leak}", "pm_cascode_deg") for leak in (0, 2))
    quiet = figure(runs, "strike", "q_fc=30 tr_ps=50 tf_ps=200", "flag") == 0
    leak_quiet = figure(runs, "leak", "", "flag") == 0
    return [
        LABELS[name],
        f"{figure(runs, 'bias_out', '', 'iconv_ua') / iconv_tt:.2f} / "
        f"{figure(runs, 'bias_out', '', 'icmp_ua') / icmp_tt:.2f}",
        "yes" if started else "no",
        f"{margin:.1f} / {cascode:.1f}",
        f"{figure(runs, 'loop', 'ileak_ua=0', 'well_rest_mv'):.0f}",
        latency_text(runs, "q_fc=120 tr_ps=50 tf_ps=200"),
        "quiet" if quiet else "flags",
        latency_text(runs, "q_fc=501 tr_ps=100 tf_ps=400"),
        "quiet" if leak_quiet else "flags",
        f"{figure(runs, 'arm', '', 't_ready_ns'):.0f}, {late_text(runs, '')} / "
        f"{late_text(runs, 'tr_late=1e-10 tf_late=4e-10')}",
        f"{figure(runs, 'power', '', 'idd_active_ua'):.1f}",
    ]


def table(lines, iconv_tt, icmp_tt, revision):
    """The crossings as a reStructuredText list-table, one row each in the order printed."""
    crossings = read_lines(lines)
    if not crossings:
        raise ValueError("no crossing in the output")
    text = [f".. Generated by make crossed (python3 -m kapwell.crossed --table) at {revision}; do not edit.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 20 9 7 10 7 9 7 8 7 8 8", ""]
    for row in [list(HEADINGS)] + [table_row(name, runs, iconv_tt, icmp_tt) for name, runs in crossings.items()]:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kapwell.toml")
    parser.add_argument("--work", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--table", metavar="RST", help="also write the table of the crossings here")
    parser.add_argument("--tt", nargs=2, type=float, default=(1.966, 1.964), metavar=("ICONV", "ICMP"),
                        help="the bias outputs at tt in uA, from the bias_out bench")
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
    printed = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_corner, root, work, name, args.config, extra) for name in names]
        for future in futures:
            name, results = future.result()
            for bench, settings, text in results:
                where = " ".join(settings)
                line = f"{name} {bench} {where}: {text}".replace("  ", " ")
                print(line, flush=True)
                printed.append(line)
                failed |= text.startswith("no result line")
    if failed:
        return 1
    if args.table:
        pathlib.Path(args.table).write_text(table(printed, *args.tt, revision(root)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
