"""Mismatch by matched group; the rest get mult=1e8 in scratch netlists, the drawn blocks' given as [[cell]] netlist."""
import argparse
import collections
import concurrent.futures
import dataclasses
import fnmatch
import itertools
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from kapwell.crossed import scratch_copy
from kapwell.measure import (MeasureError, measured_value, printed_values, result_figures, revision, run_ngspice,
                             run_signoff, sample_logs, signoff_spiceinit, write_table)

CORNERS = ("ss_cold", "ff_hot")
SAMPLES = 12
POWER_SAMPLES = 20
PULSE_PS = (50, 200)
LATENCY_CHARGE_FC = 120.0
TOLERANCE_FC = 1.0
WINDOW_FC = (35.0, 80.0)
LIMITS_FC = (20.0, 140.0)
MAX_STRIKES = 16
SILENT_MULT = 1e8
NOMINAL_MATCH = 0.005
JOBS = 3
FF_HOT_EXTRA = 2    # groups run at ff_hot besides all devices, the largest at ss_cold
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four"}
DRAWN = ("conveyor", "comparator")
STD_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
SCHEMATIC_FILES = ("circuits/bias.spice", "circuits/flag_latch.spice", "circuits/injector.spice",
                   "bench/well_load.spice")


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    title: str
    cell: str | None
    patterns: tuple = ()


GROUPS = (
    Group("all", "All devices", None),
    Group("sink_copy", "Sink and copy", "conveyor", ("xmirror.xsink", "xmirror.xcopy")),
    Group("replica", "I_S against its replica, with the ICONV diode", "conveyor",
          ("xcontrol.xis*", "xcontrol.xrp*", "xcontrol.xref*")),
    Group("cascode", "Cascode amplifier", "conveyor", ("xcascode.*",)),
    Group("booster", "Booster", "conveyor", ("xbooster.*",)),
    Group("threshold", "Threshold mirror", "comparator", ("xref*", "xth*")),
    Group("gain", "Gain stage", "comparator", ("xgain_*", "xinv_*", "xtrip_*", "xclamp")),
    Group("bias", "Bias core", "bias", ("*",)),
)


# NETLISTS

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


def subcircuits(text):
    """{name: (ports, element lines as words)} of a SPICE file, lower case, comments dropped."""
    lines = []
    for raw in text.splitlines():
        code = raw.split(";", 1)[0].strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + code[1:]
        else:
            lines.append(code)

    cells = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def element(words):
    nets = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], parameters


def transistor(name, nets, model, parameters):
    if len(nets) != 4 or not model.startswith("sky130_fd_pr__") or "fet" not in model:
        raise MeasureError(f"{name} ({model}) is not a kit transistor")
    try:
        return Device(name, model, *nets, float(parameters["w"]), float(parameters["l"]))
    except (KeyError, ValueError):
        raise MeasureError(f"{name} has no plain w and l") from None


def schematic_devices(cells, cell, path="", prefix="", nets=None):
    """Transistors of a cell, flattened with the net names Magic gives: an inner net of instance xa is xa_net."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    ports, lines = cells[cell]
    nets = nets if nets is not None else {port: port for port in ports}
    devices = []
    for words in lines:
        name, terminals, model, parameters = element(words)
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(mapped):
                raise MeasureError(f"{path}{name} gives {len(mapped)} nets to {model} of {len(inner_ports)} ports")
            devices += schematic_devices(cells, model, f"{path}{name}.", f"{name}_", dict(zip(inner_ports, mapped)))
        else:
            devices.append(transistor(path + name, mapped, model, parameters))
    return devices


def extracted_devices(cells, cell):
    """Transistors of an extracted cell; its wiring capacitors are left out."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the extracted netlist")
    devices = []
    for words in cells[cell][1]:
        if words[0].startswith("c"):
            continue
        devices.append(transistor(*element(words)))
    return devices


def class_key(device):
    return device.model, device.gate, device.body, frozenset((device.drain, device.source)), round(device.length, 4)


def assign(schematic, extracted, group_of):
    """Group of each extracted transistor, from the schematic transistors that share its model, gate, body, channel
    ends and length. Shorted dummies belong to no group, and the widths on each side must add up."""
    classes = collections.defaultdict(list)
    for device in schematic:
        classes[class_key(device)].append(device)

    drawn = collections.defaultdict(float)
    groups = {}
    for device in extracted:
        if device.drain == device.gate == device.source:
            groups[device.name] = None
            continue
        key = class_key(device)
        if key not in classes:
            raise MeasureError(f"extracted {device.name} ({device.model} on {device.gate}) matches no schematic device")
        owners = {group_of(match.name) for match in classes[key]}
        if len(owners) != 1:
            raise MeasureError(f"extracted {device.name} matches devices of several groups: {sorted(map(str, owners))}")
        groups[device.name] = owners.pop()
        drawn[key] += device.width

    for key, devices in classes.items():
        width = sum(device.width for device in devices)
        if not math.isclose(drawn[key], width, rel_tol=1e-6):
            raise MeasureError(f"{devices[0].name} and its like are {width:g} um wide in the schematic and "
                               f"{drawn[key]:g} um in the layout")
    return groups


def group_finder(cell):
    def group_of(path):
        for group in GROUPS:
            if group.cell == cell and any(fnmatch.fnmatchcase(path, pattern) for pattern in group.patterns):
                return group.name
        return None
    return group_of


# SILENCING

def silenced(line):
    code, semicolon, comment = line.partition(";")
    if re.search(r"\bmult\s*=", code, re.IGNORECASE):
        raise MeasureError(f"already has a mult: {line!r}")
    return f"{code.rstrip()} mult={SILENT_MULT:g}" + (f" ;{comment}" if semicolon else "")


def silence(text, keep=frozenset()):
    """text with mult on every kit device whose instance name is not in keep, and how many were silenced."""
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if (words and words[0][0] in "Xx" and words[0].lower() not in keep
                and any(word.lower().startswith("sky130_fd_pr__") for word in words)):
            line = silenced(line)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def kit_cell(library, name):
    """One subcircuit's text from a SPICE library."""
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", library, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"no {name} in the standard cell library")
    return match.group(0) + "\n"


# SCRATCH COPIES

SEARCH_BENCH = """
[[bench]]
name = "mismatch_search"
command = "{command}"
cell = [{cells}]
minutes = 15
"""

DECK_BENCHES = """
[[bench]]
name = "strike_nominal"
deck = "bench/strike.spice"

[[bench]]
name = "power_samples"
deck = "bench/power.spice"
as_printed = ["idd_pd_ua"]
"""


def drawn_as_netlists(config):
    for cell in DRAWN:
        layout = f'layout = "build/layout/{cell}.gds"'
        if config.count(layout) != 1:
            raise MeasureError(f"the configuration does not give {cell} by its layout once")
        config = config.replace(layout, f'netlist = "build/silenced/{cell}.spice"')
    for cell in STD_CELLS:
        config += f'\n[[cell]]\nname = "{cell}"\nnetlist = "build/silenced/{cell}.spice"\n'
    return config


def search_command(starts):
    options = "".join(f" --start {corner}={start.charge:.2f},{start.level:.4f},{start.slope:.5f}"
                      for corner, start in sorted(starts.items()))
    return "python3 -m kapwell.mismatch --bench" + options


def write_config(folder, config, starts):
    cells = ", ".join(f'"{cell}"' for cell in (*DRAWN, "bias", "flag_latch", "injector", *STD_CELLS))
    text = drawn_as_netlists(config) + DECK_BENCHES + SEARCH_BENCH.format(command=search_command(starts), cells=cells)
    (folder / "signoff" / "kapwell.toml").write_text(text)


def prepare(root, work, group, extracted, assigned, library):
    """A scratch copy in which only the group's devices keep their mismatch."""
    folder = scratch_copy(root, work, group.name, crossing=False)
    silent = folder / "build" / "silenced"
    silent.mkdir(parents=True)
    everything = group.name == "all"

    for cell in DRAWN:
        keep = {name for name, owner in assigned[cell].items() if everything or owner == group.name}
        text, _ = silence(extracted[cell], keep)
        (silent / f"{cell}.spice").write_text(text)
    for cell in STD_CELLS:
        text = kit_cell(library, cell)
        (silent / f"{cell}.spice").write_text(text if everything else silence(text)[0])
    for name in SCHEMATIC_FILES:
        if everything or (group.name == "bias" and name == "circuits/bias.spice"):
            continue
        path = folder / name
        text, count = silence(path.read_text())
        if not count:
            raise MeasureError(f"no kit device to silence in {name}")
        path.write_text(text)

    write_config(folder, (root / "signoff" / "kapwell.toml").read_text(), {})
    return folder


def prepare_reference(root, work):
    """A scratch copy as the project stands, for the nominal figures that every silenced copy must repeat."""
    folder = scratch_copy(root, work, "reference", crossing=False)
    config = folder / "signoff" / "kapwell.toml"
    config.write_text(config.read_text() + DECK_BENCHES)
    return folder


# THRESHOLD SEARCH

@dataclasses.dataclass(frozen=True)
class Strike:
    charge: float
    flagged: bool
    node_min: float
    latency_ns: float | None = None


@dataclasses.dataclass(frozen=True)
class Start:
    charge: float
    level: float    # the comparator node's lowest level at the threshold, V
    slope: float    # its fall for each femtocoulomb there, V/fC


@dataclasses.dataclass(frozen=True)
class Threshold:
    charge: float
    level: float
    slope: float
    strikes: int


def estimate(strikes, below, above, start):
    """Charge at which the node's lowest level reaches the trip level, from the strikes so far."""
    if below and above:
        span = below.node_min - above.node_min
        if not span > 0:
            return None
        # the nominal trip level, moved into the range that the two flags leave for it
        level = min(max(start.level, above.node_min), below.node_min) if start else \
            0.5 * (below.node_min + above.node_min)
        return below.charge + (below.node_min - level) / span * (above.charge - below.charge)
    if start is None:
        return None
    nearest = sorted(strikes, key=lambda strike: abs(strike.charge - (below or above).charge))[:2]
    slope = start.slope
    if len(nearest) == 2 and nearest[0].charge != nearest[1].charge:
        secant = (nearest[0].node_min - nearest[1].node_min) / (nearest[1].charge - nearest[0].charge)
        if secant > 0:
            slope = secant
    return nearest[0].charge + (nearest[0].node_min - start.level) / slope


def next_charge(strikes, below, above, start, tolerance, limits, widths):
    # pairs are placed 0.9 tolerance apart, so that rounding the charges cannot widen them past it
    low, high = limits
    half, close = 0.45 * tolerance, 0.9 * tolerance
    guess = estimate(strikes, below, above, start)
    stalled = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
    if below and above:
        if guess is None or stalled or not below.charge <= guess <= above.charge:
            return 0.5 * (below.charge + above.charge)
        if guess - below.charge <= half:
            return below.charge + close
        if above.charge - guess <= half:
            return above.charge - close
        return guess - half if above.charge - guess < guess - below.charge else guess + half
    # on one side only, a guess that the strikes contradict, or a third strike there, sends the next one halfway
    # to the limit
    lost = guess is None or len(strikes) >= 3
    if below:
        if below.charge >= high:
            raise MeasureError(f"no flag up to {high} fC")
        if lost or guess <= below.charge:
            return 0.5 * (below.charge + high)
        return min(max(guess + half, below.charge + close), high)
    if above.charge <= low:
        raise MeasureError(f"a flag already at {low} fC")
    if lost or guess >= above.charge:
        return 0.5 * (low + above.charge)
    return max(min(guess - half, above.charge - close), low)


def threshold_search(strike_at, tolerance, limits, start=None, max_strikes=MAX_STRIKES):
    """Smallest charge that flags, to within tolerance.

    strike_at(charge) gives a Strike. The comparator node's lowest level falls smoothly with charge and the flag
    rises where it passes the gain stage's trip, so each strike is placed where the level predicts the threshold,
    from start (the nominal threshold, level and slope) or, without it, by halving limits until a pair brackets
    the threshold. Only flags decide the result: the middle of a flagged and an unflagged strike at most tolerance
    apart.
    """
    low, high = limits
    if not low < high or not tolerance > 0:
        raise MeasureError(f"no search in [{low}, {high}] to {tolerance}")
    strikes = []
    widths = []
    charge = start.charge if start else 0.5 * (low + high)
    for _ in range(max_strikes):
        charge = round(charge, 2)
        if any(strike.charge == charge for strike in strikes):
            raise MeasureError(f"the search came back to {charge} fC")
        strikes.append(strike_at(charge))
        below = max((strike for strike in strikes if not strike.flagged), key=lambda strike: strike.charge,
                    default=None)
        above = min((strike for strike in strikes if strike.flagged), key=lambda strike: strike.charge,
                    default=None)
        if below and above and above.charge <= below.charge:
            raise MeasureError(f"{above.charge} fC flags and {below.charge} fC does not")
        widths.append(above.charge - below.charge if below and above else math.inf)
        if widths[-1] <= tolerance + 1e-9:
            slope = (below.node_min - above.node_min) / (above.charge - below.charge)
            return Threshold(0.5 * (below.charge + above.charge), 0.5 * (below.node_min + above.node_min), slope,
                             len(strikes))
        charge = next_charge(strikes, below, above, start, tolerance, limits, widths)
    raise MeasureError(f"no threshold to {tolerance} fC after {max_strikes} strikes")


# SAMPLE BENCH

STRIKE_PARAMETERS = re.compile(r"^\.param q_fc=\S+ tr_ps=\S+ tf_ps=\S+$", re.MULTILINE)


def strike_deck(template, header, netlist, charge):
    title, _, body = template.partition("\n")
    if len(STRIKE_PARAMETERS.findall(body)) != 1:
        raise MeasureError("the strike bench does not set q_fc, tr_ps and tf_ps on one line")
    body = STRIKE_PARAMETERS.sub(f".param q_fc={charge:.2f} tr_ps={PULSE_PS[0]} tf_ps={PULSE_PS[1]}", body)
    return f"{title}, {charge:.2f} fC\n.include {header}\n.include {netlist}\n{body}"


def read_strike(charge, output):
    values = printed_values(output, ("flag",), optional=("latency_ns",))
    if values["flag"] not in (0.0, 1.0):
        raise MeasureError(f"flag is {values['flag']}, not 0 or 1")
    flagged = values["flag"] == 1.0
    if flagged != ("latency_ns" in values):
        raise MeasureError("a latency is printed without a flag, or a flag without a latency")
    if flagged and values["latency_ns"] < 0:
        raise MeasureError(f"the flag rose before the {charge} fC strike")
    return Strike(charge, flagged, measured_value(output, "node_min"), values.get("latency_ns"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this bench through signoff")
    return value


def bench_main(starts):
    corner = environment("SIGNOFF_CORNER")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    root = pathlib.Path.cwd()
    spiceinit = signoff_spiceinit(folder)
    template = (root / "bench" / "strike.spice").read_text()
    count = itertools.count(1)

    def strike_at(charge):
        deck = strike_deck(template, header, netlist, charge)
        return read_strike(charge, run_ngspice(folder, f"strike_{next(count)}", deck, root, spiceinit))

    if corner in starts:
        found = threshold_search(strike_at, TOLERANCE_FC, LIMITS_FC, starts[corner])
    else:
        found = threshold_search(strike_at, TOLERANCE_FC, WINDOW_FC)
    latency = strike_at(LATENCY_CHARGE_FC)

    print(f"qth_fc = {found.charge:.2f}")
    print(f"node_trip_v = {found.level:.4f}")
    print(f"node_slope_v_fc = {found.slope:.5f}")
    print(f"strikes = {found.strikes}")
    print(f"flag_120 = {int(latency.flagged)}")
    if latency.flagged:
        print(f"latency_ns = {latency.latency_ns:.4f}")
    return 0


def parse_start(text):
    corner, separator, values = text.partition("=")
    try:
        charge, level, slope = (float(value) for value in values.split(","))
    except ValueError:
        raise MeasureError(f"--start {text}: give CORNER=CHARGE,LEVEL,SLOPE") from None
    if not separator or not slope > 0:
        raise MeasureError(f"--start {text}: give CORNER=CHARGE,LEVEL,SLOPE with a positive slope")
    return corner, Start(charge, level, slope)


# RUNS

def log(started, text):
    print(f"[{(time.monotonic() - started) / 60:5.1f} min] {text}", file=sys.stderr, flush=True)


def nominal(folder, bench, corner, settings):
    out = folder / "out" / f"{bench}_{corner}"
    command = ["sim", "-j", "1", "--out", str(out), "signoff/kapwell.toml", bench, "--corner", corner,
               "--samples", "0"]
    for setting in settings:
        command += ["--at", setting]
    return result_figures(run_signoff(command, folder), bench, corner)


STRIKE_SETTINGS = (f"q_fc={LATENCY_CHARGE_FC:g}", f"tr_ps={PULSE_PS[0]}", f"tf_ps={PULSE_PS[1]}")
STRIKE_FIGURES = ("well_rest_mv", "well_rise_mv", "node_drop_mv", "latency_ns", "flag")
POWER_FIGURES = ("idd_active_ua", "idd_pd_ua", "armed")


def same_nominal(reference, figures, where):
    for name, value in reference.items():
        if name not in figures:
            raise MeasureError(f"{where}: no {name}")
        if not math.isclose(figures[name], value, rel_tol=NOMINAL_MATCH, abs_tol=1e-12):
            raise MeasureError(f"{where}: {name} is {figures[name]:g} against {value:g} with every mismatch")


@dataclasses.dataclass
class Spread:
    qth: list
    latency: list     # None where 120 fC set no flag
    strikes: int


def run_samples(folder, corners):
    out = folder / "out" / "samples"
    command = ["sim", "-j", str(JOBS), "--out", str(out), "signoff/kapwell.toml", "mismatch_search", "--corner",
               ",".join(corners), "--samples", str(SAMPLES)]
    output = run_signoff(command, folder)
    spreads = {}
    for corner in corners:
        try:
            logs = sample_logs(out, "mismatch_search", corner, SAMPLES, "command.log")
            values = {number: printed_values(text, ("qth_fc", "strikes", "flag_120"), optional=("latency_ns",))
                      for number, text in logs.items()}
        except MeasureError as error:
            raise MeasureError(f"{folder.name} at {corner}: {error}\n{output[-3000:]}") from None
        spreads[corner] = Spread([values[number]["qth_fc"] for number in sorted(values)],
                                 [values[number].get("latency_ns") for number in sorted(values)],
                                 int(sum(value["strikes"] for value in values.values())))
    return spreads


def run_power(folder):
    out = folder / "out" / "power"
    command = ["sim", "-j", str(JOBS), "--out", str(out), "signoff/kapwell.toml", "power_samples", "--corner", "tt",
               "--samples", str(POWER_SAMPLES)]
    output = run_signoff(command, folder)
    try:
        logs = sample_logs(out, "power_samples", "tt", POWER_SAMPLES, "run.log")
        currents = []
        for number, text in sorted(logs.items()):
            values = printed_values(text, ("idd_active_ua", "armed"))
            if values["armed"] != 1.0:
                raise MeasureError(f"sample {number} did not arm")
            currents.append(values["idd_active_ua"])
    except MeasureError as error:
        raise MeasureError(f"power in {folder.name}: {error}\n{output[-3000:]}") from None
    return currents


# TABLE

def sigma(values):
    return float(np.std(values, ddof=1))


def latency_cells(latencies):
    flagged = [value for value in latencies if value is not None]
    missed = len(latencies) - len(flagged)
    if missed:
        return f"{sigma(flagged):.2f}" if len(flagged) > 1 else "n/a", f"no flag in {missed} of {len(latencies)}"
    return f"{sigma(flagged):.2f}", f"{max(flagged):.2f}"


def in_sentence(title):
    return title if title[1:2] in ("_", title[1:2].upper()) else title[0].lower() + title[1:]


def table(results, starts, nominal_latency, power, ff_hot_groups, revision, minutes):
    titles = {group.name: group.title for group in GROUPS}
    lines = [f".. Generated by make mismatch (python3 -m kapwell.mismatch) at {revision}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Matched group"]
    for corner in CORNERS:
        lines += [f"     - {corner} Q_th sigma (fC)", f"     - {corner} Q_th mean (fC)",
                  f"     - {corner} latency sigma (ns)", f"     - {corner} latency worst (ns)"]
    for group in GROUPS:
        lines.append(f"   * - {titles[group.name]}")
        for corner in CORNERS:
            spread = results[group.name].get(corner)
            if spread is None:
                lines += ["     - not run"] * 4
                continue
            latency_sigma, latency_worst = latency_cells(spread.latency)
            lines += [f"     - {sigma(spread.qth):.2f}", f"     - {np.mean(spread.qth):.1f}",
                      f"     - {latency_sigma}", f"     - {latency_worst}"]

    skipped = [in_sentence(titles[group.name]) for group in GROUPS if group.name not in ff_hot_groups]
    power_all, power_bias = sigma(power["all"]), sigma(power["bias"])
    share = power_bias / power_all
    lines += ["",
              f"We ran {SAMPLES} mismatch samples (seeds 1 to {SAMPLES}) for each group on the extracted conveyor and "
              f"comparator, with every device outside the group silenced. Q_th is bisected to {TOLERANCE_FC:g} fC "
              f"with the strike bench at {PULSE_PS[0]}/{PULSE_PS[1]} ps, and the latency is that of a "
              f"{LATENCY_CHARGE_FC:g} fC strike. Without mismatch Q_th is "
              + " and ".join(f"{starts[corner].charge:.1f} fC at {corner}" for corner in CORNERS)
              + ", and the latency "
              + " and ".join(f"{nominal_latency[corner]:.2f} ns at {corner}" for corner in CORNERS) + ".",
              ""]
    if skipped:
        named = [f"the {title}" for title in skipped]
        left_out = f"{', '.join(named[:-1])} and {named[-1]}" if len(named) > 1 else named[0]
        lines += [f"To keep the run near 40 minutes we ran ff_hot only for all devices and the "
                  f"{NUMBERS.get(FF_HOT_EXTRA, FF_HOT_EXTRA)} groups with the largest sigma of Q_th at ss_cold. We did "
                  f"not run {left_out} there.", ""]
    lines += [f"The active supply current at tt over {POWER_SAMPLES} samples has a sigma of {power_all:.2f} uA with "
              f"every device and {power_bias:.2f} uA with the bias core alone, so the bias core carries "
              f"{100 * share:.0f}% of the sigma and {100 * share ** 2:.0f}% of the variance. The means are "
              f"{np.mean(power['all']):.1f} and {np.mean(power['bias']):.1f} uA.",
              "",
              f"Run: ``make mismatch`` at {revision}, conveyor and comparator extracted, {minutes:.0f} minutes.", ""]
    return "\n".join(lines)


def extract(root, work):
    out, to = work / "extract", work / "extracted"
    output = run_signoff(["extract", "--out", str(out), "--to", str(to), "signoff/kapwell.toml", *DRAWN], root)
    texts = {}
    for cell in DRAWN:
        path = to / f"{cell}.spice"
        if not path.is_file():
            raise MeasureError(f"signoff extract wrote no {path}\n{output[-2000:]}")
        texts[cell] = path.read_text()
    return texts


def assignments(root, extracted):
    assigned = {}
    for cell in DRAWN:
        schematic = schematic_devices(subcircuits((root / "circuits" / f"{cell}.spice").read_text()), cell)
        layout = extracted_devices(subcircuits(extracted[cell]), cell)
        assigned[cell] = assign(schematic, layout, group_finder(cell))
        for group in GROUPS:
            if group.cell == cell and group.name not in assigned[cell].values():
                raise MeasureError(f"no extracted device of {cell} falls in the group {group.name}")
    return assigned


def measure_all(root, work, started):
    library_path = pathlib.Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
        "sky130_fd_sc_hd.spice"
    library = library_path.read_text()
    extracted = extract(root, work)
    assigned = assignments(root, extracted)
    copies = {"reference": prepare_reference(root, work)}
    for group in GROUPS:
        copies[group.name] = prepare(root, work, group, extracted, assigned, library)
    log(started, "scratch copies ready")

    # NOMINAL FIGURES AND THRESHOLDS
    # every copy repeats the 120 fC strike, and those that run the supply current repeat its nominal figures too
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        searches = {corner: pool.submit(nominal, copies["all"], "mismatch_search", corner, ()) for corner in CORNERS}
        strikes = {name: pool.submit(nominal, folder, "strike_nominal", "ss_cold", STRIKE_SETTINGS)
                   for name, folder in copies.items()}
        powers = {name: pool.submit(nominal, copies[name], "power_samples", "tt", ())
                  for name in ("reference", "all", "bias")}
        for runs, figures in ((strikes, STRIKE_FIGURES), (powers, POWER_FIGURES)):
            reference = runs["reference"].result()
            for name, future in runs.items():
                same_nominal({figure: reference[figure] for figure in figures}, future.result(), f"the {name} copy")
        found = {corner: future.result() for corner, future in searches.items()}
    log(started, "nominal figures agree in every copy")

    starts = {corner: Start(figures["qth_fc"], figures["node_trip_v"], figures["node_slope_v_fc"])
              for corner, figures in found.items()}
    nominal_latency = {corner: figures["latency_ns"] for corner, figures in found.items()}
    same_nominal({"latency_ns": strikes["reference"].result()["latency_ns"]},
                 {"latency_ns": nominal_latency["ss_cold"]}, "the search bench's 120 fC strike")
    for group in GROUPS:
        write_config(copies[group.name], (root / "signoff" / "kapwell.toml").read_text(), starts)
    log(started, "nominal Q_th " + ", ".join(f"{corner} {start.charge:.1f} fC" for corner, start in starts.items()))

    # SAMPLES
    results = {}
    for group in GROUPS:
        results[group.name] = run_samples(copies[group.name], ("ss_cold",))
        log(started, f"{group.name} at ss_cold: sigma {sigma(results[group.name]['ss_cold'].qth):.2f} fC")
    ranked = sorted((group.name for group in GROUPS if group.name != "all"),
                    key=lambda name: sigma(results[name]["ss_cold"].qth), reverse=True)
    ff_hot_groups = ("all", *ranked[:FF_HOT_EXTRA])
    for name in ff_hot_groups:
        results[name].update(run_samples(copies[name], ("ff_hot",)))
        log(started, f"{name} at ff_hot: sigma {sigma(results[name]['ff_hot'].qth):.2f} fC")

    power = {name: run_power(copies[name]) for name in ("all", "bias")}
    log(started, "supply current samples done")
    return results, starts, nominal_latency, power, ff_hot_groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", metavar="RST", help="run every group and write the table here")
    parser.add_argument("--bench", action="store_true", help="one sample's search, as signoff's command bench")
    parser.add_argument("--start", action="append", default=[], metavar="CORNER=CHARGE,LEVEL,SLOPE")
    parser.add_argument("--work", default="build/mismatch")
    args = parser.parse_args(argv)

    if args.bench:
        try:
            return bench_main(dict(parse_start(text) for text in args.start))
        except (OSError, MeasureError) as error:
            print(f"mismatch_search: {error}", file=sys.stderr)
            return 1
    if not args.table:
        parser.error("give --table or --bench")

    root = pathlib.Path.cwd()
    started = time.monotonic()

    def make_text():
        this_revision = revision(root)
        results = measure_all(root, root / args.work, started)
        return table(*results, this_revision, (time.monotonic() - started) / 60)

    return write_table("mismatch", args.table, make_text)

if __name__ == "__main__":
    sys.exit(main())
