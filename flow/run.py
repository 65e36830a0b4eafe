import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
RTL = ROOT / "rtl" / "sequencer.sv"
WORK = ROOT / "build" / "flow"

THREADS = 2
DERATE = 0.05
CORNERS = ("slow", "fast")
VARIABLES = ("OPENROAD_EXE", "YOSYS_EXE", "RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
ROUTE_METRIC = "detailedroute__route__drc_errors"

TIMING_TCL = """\
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(FLOW_DATABASE)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_PARASITICS)

foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type [expr {1.0 - $::env(FLOW_DERATE)}]
    set_timing_derate -late $type [expr {1.0 + $::env(FLOW_DERATE)}]
}

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def make_variables(text, names):
    """Values printed by the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if not colon or name not in names:
            continue
        if name in values:
            raise FlowError(f"flow printed {name} twice")
        values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"flow printed no value for {name}")
    return values


def route_violations(text):
    """Violations left by the detailed router's last iteration, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack, with one corner loaded."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in slacks:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"worst {kind} slack is {value}, so no path is constrained")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    return slacks["max"], slacks["min"]


# TOOLS

def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with code {result.returncode}, see {log}:\n" + "\n".join(tail))


def require_file(path):
    if not pathlib.Path(path).is_file():
        raise FlowError(f"missing file: {path}")
    return pathlib.Path(path)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"missing tool: {name}")
    return path


def environment_path(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return pathlib.Path(value)


# FLOW

def main():
    flow_home = environment_path("FLOW_HOME")
    environment_path("PDK_ROOT")
    for path in (CONFIG, SDC, RTL, flow_home / "Makefile"):
        require_file(path)
    make = require_tool("make")
    require_tool("klayout")

    logs = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow_logs")
    logs.mkdir(parents=True, exist_ok=True)

    # An outer make (make check) would pass its flags and variables down into the flow's own make.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    flow_make = [make, "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={THREADS}"]

    # SETTINGS
    printed = logs / "flow_variables.log"
    run([*flow_make, "-s", "--no-print-directory", *(f"print-{name}" for name in VARIABLES)],
        printed, env=environment, cwd=ROOT)
    variables = make_variables(printed.read_text(), VARIABLES)
    for name in ("OPENROAD_EXE", "YOSYS_EXE"):
        if not os.access(variables[name], os.X_OK):
            raise FlowError(f"missing tool: {variables[name]} ({name})")
    results = pathlib.Path(variables["RESULTS_DIR"])
    flow_logs = pathlib.Path(variables["LOG_DIR"])
    for folder in (results, flow_logs):
        if WORK not in folder.parents:
            raise FlowError(f"flow output {folder} lies outside {WORK}")
    liberty = {corner: variables[f"{corner.upper()}_LIB_FILES"].split() for corner in CORNERS}
    for files in liberty.values():
        for path in files:
            require_file(path)

    # PLACE AND ROUTE
    if WORK.exists():
        shutil.rmtree(WORK)
    start = time.monotonic()
    run([*flow_make, "-j", "1", "finish"], logs / "flow.log", env=environment, cwd=ROOT)
    minutes = (time.monotonic() - start) / 60

    figures = {"route_violations": route_violations(require_file(flow_logs / "5_2_route.json").read_text())}

    # TIMING
    script = logs / "timing.tcl"
    script.write_text(TIMING_TCL)
    for corner in CORNERS:
        timing = dict(environment,
                      FLOW_LIBERTY=" ".join(liberty[corner]),
                      FLOW_DATABASE=str(require_file(results / "6_final.odb")),
                      FLOW_PARASITICS=str(require_file(results / "6_final.spef")),
                      FLOW_SDC=str(SDC),
                      FLOW_DERATE=str(DERATE))
        report = logs / f"timing_{corner}.log"
        run([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)],
            report, env=timing, cwd=logs)
        setup, hold = worst_slacks(report.read_text())
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    (logs / "flow_time.log").write_text(f"place and route: {minutes:.1f} min\n")
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
