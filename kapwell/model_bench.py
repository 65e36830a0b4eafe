import dataclasses
import itertools
import math
import pathlib
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kapwell.loop_bench import NetlistError, environment, parse_element, read_subcircuits
from kapwell.measure import MeasureError, bisect, crossing_time, latency
from kapwell.measure import printed_values as shared_printed_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "kapwell.spice"
ARMED = ROOT / "bench" / "armed.spice"
WELL_LOAD = ROOT / "bench" / "well_load.spice"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL_NAME = "kapwell_model"

FIGURES = ("qth_fc", "qth_model_fc", "qth_err_pct", "missed", "sleep_wake_errors")

# STRIKES
# charge in fC, rise and fall in ps
PUBLISHED = ((300, 50, 200), (525, 50, 200), (501, 100, 400), (801, 100, 400), (990, 100, 400), (1200, 100, 400))
BENCH_PULSE = (50, 200)
LATENCY_LIMIT = 5e-9
QTH_LOW_FC = 10.0
QTH_HIGH_FC = 160.0
QTH_STEP_FC = 1.0
QTH_WINDOW_FC = 7.5  # each side of the model's threshold
STRIKE_ONSET = 12e-9   # CLEAR clears the latch by 2.2 ns, and every step before the strike costs 20 ps
SETTLED = 5e-9         # the flag must be low this long before the strike
STRIKE_WINDOW = 30e-9
STEP_CURRENT = 30e-6


# signoff runs the five corners side by side, so each keeps to a few ngspice runs at once
RUNS = 4


class BenchError(RuntimeError):
    pass


# RUNS

def run_spice(folder, name, text):
    """Run one deck in folder and return what it printed."""
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {'; '.join(errors[:5])}")
    return done.stdout


def printed_values(output, names):
    """Values echoed as 'name = number', each exactly once."""
    try:
        return shared_printed_values(output, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def read_table(path, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has ragged or non-finite rows")

    columns = {"scale": data[:, 0]}
    if complex_values:
        if (len(header) - 1) % 2:
            raise BenchError(f"{path} has an odd number of complex columns")
        for index in range(1, len(header), 2):
            columns[header[index].lower()] = data[:, index] + 1j * data[:, index + 1]
    else:
        for index in range(1, len(header)):
            columns[header[index].lower()] = data[:, index]
    return columns


# NETLIST

def expanded(path):
    """A bench file with $ROOT filled in and the project's own includes inlined."""
    lines = []
    for line in pathlib.Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and pathlib.Path(match.group(1)).is_relative_to(ROOT):
            lines.extend(expanded(match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines)


def top_lines(nets):
    """The macro's block instances and wire loads, written flat, with nets renamed as given."""
    subcircuits = read_subcircuits(TOP.read_text())
    if "kapwell" not in subcircuits:
        raise NetlistError(f"{TOP} holds no subcircuit kapwell")
    lines = []
    for text in subcircuits["kapwell"].lines:
        element = parse_element(text)
        element.name = f"{element.name}_top"
        element.nodes = [nets.get(node.upper(), node.lower()) for node in element.nodes]
        lines.append(element.line())
    return "\n".join(lines)


PORT_NETS = {"WELL": "well", "PD": "pd", "HOLD": "hold", "FIRE": "fire", "CLR": "clr", "CLEAR": "clear",
             "FLAG": "flag", "BIAS_OK": "bias_ok", "VDDA": "vdda", "VSSA": "0"}


def harness_text(dut_line):
    """The strike bench's harness and armed state on a steady VMON, with the macro replaced by dut_line."""
    text = expanded(ARMED)
    pattern = re.compile(r"^Xdut\s.*\skapwell\s*$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise BenchError("the harness has no single Xdut instance of kapwell")
    text = pattern.sub(dut_line, text)
    if dut_line.startswith("N"):
        # the model replaces the whole macro, so its transistor netlist is left out
        text = re.sub(r"^\.include\s+\S*circuits/kapwell\.spice\s*$", "", text,
                      flags=re.IGNORECASE | re.MULTILINE)
    return text + "\nVMON vmon 0 {vmon}\n"


# BLOCK RUNS

@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    vmon: float
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    std_cells: pathlib.Path


REST_DECK = """model parameters from the blocks at rest, {title}
.include {header}
.include {netlist}

VDDA vdda 0 {vdd}
VPD pd 0 0
VHOLD hold 0 0
VFIRE fire 0 0
VCLR clr 0 {vdd}
VCLEAR clear 0 0
{top}
Cflag_load flag 0 20f

* PROBES
* The 1 F capacitors pass the ac drive and leave the rest point alone. The forcing resistors are
* switched from 1 Tohm to 1 mohm for the dc sweeps only.
Vac_well ac_well 0 dc 0 ac 1
Cac_well ac_well well 1
Vac_node ac_node 0 dc 0 ac 0
Cac_node ac_node iout 1
Vforce_well force_well 0 dc 0
Rforce_well force_well well 1e12
Vforce_node force_node 0 dc 0
Rforce_node force_node iout 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""

REST_POINT = """
* REST POINT
op
let v_rest = v(well)
let v_node_rest = v(iout)
let idd_active = -i(vdda)
echo "v_rest = $&v_rest"
echo "v_node_rest = $&v_node_rest"
echo "idd_active = $&idd_active"

* INPUT ADMITTANCE AND COPY
ac dec 20 1e4 2e10
wrdata ac_well.txt i(vac_well) i(vac_node)

* NODE ADMITTANCE
alter @vac_well[acmag] = 0
alter @vac_node[acmag] = 1
ac dec 20 1e4 2e10
wrdata ac_node.txt i(vac_node)
alter @vac_node[acmag] = 0

* SWITCH AND POWER-DOWN
alter vhold dc = {vdd}
op
let v_well_hold = v(well)
echo "v_well_hold = $&v_well_hold"
alter vhold dc = 0
alter vpd dc = {vdd}
op
let idd_pd = -i(vdda)
echo "idd_pd = $&idd_pd"
"""

WELL_SWEEP = """
* SINK CURRENT AGAINST THE WELL
alter @rforce_well[resistance] = 1e-3
dc vforce_well 0 0.6 0.005
wrdata dc_well.txt i(vforce_well)
"""

NODE_SWEEP = """
* NODE CURRENT AND TRIP
alter @rforce_node[resistance] = 1e-3
dc vforce_node {start} {stop} {step}
wrdata {table} i(vforce_node) v(trip)
"""

# kit, netlist and well fixture on steady supplies, shared by the transient block decks
MACRO_AT_REST = """.include {header}
.include {netlist}
.include {well_load}

VDDA vdda 0 {vdd}
VMON vmon 0 {vmon}
Xwell well vmon well_load
"""

STEP_DECK = """model parameters from the blocks in transient
""" + MACRO_AT_REST + """VPD pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
VHOLD hold 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
VFIRE fire 0 0
VCLR clr 0 pwl(0 {vdd} 240n {vdd} 240.1n 0)
VCLEAR clear 0 0
{top}
Cflag_load flag 0 20f

* NODE STEP
* About the copy's peak in a 120 fC strike, so the gain stage sees a strike's overdrive
Istep iout 0 pwl(0 0 300n 0 300.05n {step})

* INJECTOR ALONE
* top plate held at ground, so its current is the test charge
Vfire_probe fire_probe 0 pwl(0 0 100n 0 100.1n {vdd})
Xinjector_probe fire_probe well_probe vdda 0 injector
Vwell_probe well_probe 0 0

.tran 20p 320n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(pd) v(bias_ok) v(iout) v(trip) v(flag) i(vwell_probe) v(fire_probe)
.endc
.end
"""


def injector_admittance(omega, c_inj, r_plate):
    return 1j * omega * c_inj / (1 + 1j * omega * r_plate * c_inj)


def fit_input(freq, admittance, c_inj, r_plate):
    """g, c, tau_1 and tau_2 of Y = j w c + Y_injector + g / ((1 + j w tau_1)(1 + j w tau_2)).

    The fit is in relative error, so every decade counts alike.
    """
    omega = 2 * np.pi * freq
    g = admittance.real[0]
    if g <= 0:
        raise BenchError(f"input conductance at {freq[0]:.3g} Hz is {g:.3g} S, not positive")
    known = admittance - injector_admittance(omega, c_inj, r_plate)

    def error(tau_1, tau_2):
        rest = known - g / ((1 + 1j * omega * tau_1) * (1 + 1j * omega * tau_2))
        c = max(np.sum(rest.imag * omega) / np.sum(omega ** 2), 0.0)
        return np.sqrt(np.mean(np.abs((rest - 1j * omega * c) / admittance) ** 2)), c

    taus = np.logspace(-11.5, -7, 91)
    pairs = [(tau_1, tau_2) for tau_1 in taus for tau_2 in taus if tau_2 <= tau_1]
    tau_1, tau_2 = min(pairs, key=lambda pair: error(*pair)[0])
    step = taus[1] / taus[0]
    fine = [(a, b) for a in tau_1 * np.geomspace(1 / step, step, 15) for b in tau_2 * np.geomspace(1 / step, step, 15)
            if b <= a]
    tau_1, tau_2 = min(fine, key=lambda pair: error(*pair)[0])
    residual, c = error(tau_1, tau_2)
    return g, c, tau_1, tau_2, residual


def fit_lag(freq, ratio):
    """tau of ratio = 1 / (1 + j w tau), fitted in relative error."""
    omega = 2 * np.pi * freq
    taus = np.logspace(-13, -7, 601)

    def error(tau):
        return np.sqrt(np.mean(np.abs(ratio * (1 + 1j * omega * tau) - 1) ** 2))

    best = taus[int(np.argmin([error(tau) for tau in taus]))]
    fine = np.linspace(best / 1.03, best * 1.03, 121)
    tau = fine[int(np.argmin([error(value) for value in fine]))]
    return tau, error(tau)


def node_current(voltage, i_up, i_copy_rest, v_clamp, v_slope, vdd):
    """Net current into the node as the model writes it, at rest in everything but the node."""
    return (i_up * np.tanh((vdd - voltage) / 0.2) - i_copy_rest * np.tanh(voltage / 0.1)
            - (i_up - i_copy_rest) * np.exp(np.minimum((voltage - v_clamp) / v_slope, 60)))


def fit_node(voltage, current, v_trip, v_clamp, i_copy_rest, vdd):
    """i_up and v_slope that fit the node's dc current between the trip point and just above rest."""
    window = (voltage >= v_trip - 0.1) & (voltage <= v_clamp + 0.05)
    if window.sum() < 10:
        raise BenchError("too few points between the trip point and the rest level")
    v, i = voltage[window], current[window]
    best = None
    for v_slope in np.logspace(-3, 0, 301):
        tanh_up = np.tanh((vdd - v) / 0.2)
        clamp = np.exp(np.minimum((v - v_clamp) / v_slope, 60))
        # linear in i_up
        basis = tanh_up - clamp
        target = i + i_copy_rest * np.tanh(v / 0.1) - i_copy_rest * clamp
        i_up = np.sum(basis * target) / np.sum(basis * basis)
        error = np.sqrt(np.mean((node_current(v, i_up, i_copy_rest, v_clamp, v_slope, vdd) - i) ** 2))
        if best is None or error < best[0]:
            best = (error, i_up, v_slope)
    error, i_up, v_slope = best
    return i_up, v_slope, error / max(abs(i).max(), 1e-12)


def sink_limit(i_at, linear):
    """i_max of i = i_max tanh(linear / i_max) through a measured point, or a large value if none bends."""
    if i_at >= 0.999 * linear:
        return 100 * linear
    return bisect(lambda i_max: i_max * math.tanh(linear / i_max) >= i_at, 1e-3 * i_at, 1e3 * linear,
                  1e-4 * i_at)


def sweep_segments(start, stop, step, count):
    """First and last points of count nearly equal pieces of a dc sweep, on the sweep's own grid."""
    points = round((stop - start) / step) + 1
    if count < 1 or points < count or not math.isclose(start + (points - 1) * step, stop, abs_tol=1e-9):
        raise BenchError(f"cannot cut the sweep {start:g} to {stop:g} by {step:g} in {count}")
    edges = [round(index * points / count) for index in range(count + 1)]
    return [(start + first * step, stop if last == points else start + (last - 1) * step)
            for first, last in zip(edges[:-1], edges[1:])]


def joined(tables, step):
    """Tables of consecutive sweep pieces as one, checked for gaps and overlaps at the joints."""
    if not tables or any(set(table) != set(tables[0]) for table in tables):
        raise BenchError("the sweep pieces hold different columns")
    columns = {name: np.concatenate([table[name] for table in tables]) for name in tables[0]}
    spacing = np.diff(columns["scale"])
    if not np.allclose(spacing, step, rtol=1e-6, atol=1e-12):
        raise BenchError(f"the sweep pieces do not join on a {step:g} grid")
    return columns


# RESTORER
# The clamp and the servoed replica units are found by their nets, because extraction renames devices.
# FALL and FRZB are read by name, so a drawn comparator must label them.

RESTORER_NETS = ("FALL", "FRZB")


def kit_transistors(subcircuits, cell, nets, path):
    """(vector, kind, drain, gate, source) of every kit transistor in cell and below, nets as seen from the top.

    vector is the ngspice name of the transistor's drain current. Inner nets take the instance path as ngspice
    writes it.
    """
    found = []
    for line in subcircuits[cell.lower()].lines:
        element = parse_element(line)
        if element.name[0] not in "xX":
            continue
        name = f"{path}.{element.name.lower()}"
        nodes = [nets.get(node.lower(), f"{path}.{node.lower()}") for node in element.nodes]
        model = element.model.lower()
        if model in subcircuits:
            inner = dict(zip((port.lower() for port in subcircuits[model].ports), nodes))
            found += kit_transistors(subcircuits, model, inner, name)
        elif len(nodes) == 4 and ("pfet" in model or "nfet" in model):
            # the kit's subcircuit holds one M card, named after the model
            found.append((f"@m.{name}.m{model}[id]", "pfet" if "pfet" in model else "nfet", *nodes[:3]))
    return found


def restorer_probes(netlist_text):
    """Current expressions of the clamp and of the servoed replica units, and the freeze nets, in the top."""
    subcircuits = read_subcircuits(netlist_text + "\n" + TOP.read_text())
    nets = {port.lower(): PORT_NETS.get(port.upper(), port.lower()) for port in subcircuits["kapwell"].ports}
    transistors = []
    for text in subcircuits["kapwell"].lines:
        element = parse_element(text)
        if element.name[0] in "xX" and element.model.lower() in subcircuits:
            child = subcircuits[element.model.lower()]
            inner = {port.lower(): nets.get(node.lower(), node.lower())
                     for port, node in zip(child.ports, element.nodes)}
            transistors += kit_transistors(subcircuits, child.name, inner, f"x{element.name[1:].lower()}_top")

    def pmos_into_node(gate):
        return [vector for vector, kind, drain, gate_net, source in transistors
                if kind == "pfet" and gate_net == gate and "iout" in (drain, source)
                and "vdda" not in (drain, source)]

    clamp = pmos_into_node("icmp")
    servoed = pmos_into_node("vrep")
    if not clamp:
        raise BenchError("no clamp found: a PMOS with its gate on ICMP between IOUT and a net other than VDDA")
    if not servoed:
        raise BenchError("no servoed replica units found: PMOS with their gates on VREP and IOUT on the channel")

    comparator = subcircuits.get("comparator")
    inner_nets = {node.lower() for line in (comparator.lines if comparator else [])
                  for node in parse_element(line).nodes}
    missing = [net for net in RESTORER_NETS if net.lower() not in inner_nets]
    if missing:
        raise BenchError(f"the comparator has no net {', '.join(missing)}")
    freeze_nets = {net.lower(): f"v(xcomparator_top.{net.lower()})" for net in RESTORER_NETS}

    # extraction may swap drain and source
    def total(vectors):
        return " + ".join(f"abs({vector})" for vector in vectors)
    return total(clamp), total(servoed), [*clamp, *servoed], freeze_nets


SERVO_DECK = """model parameters from the restorer, {title}
""" + MACRO_AT_REST + """VPD pd 0 0
VHOLD hold 0 0
VFIRE fire 0 {fire}
VCLR clr 0 {clr}
VCLEAR clear 0 0
{top}
Cflag_load flag 0 20f

* DRIVES
* A current sunk from IOUT, and sources that hold IOUT and VREP once their 1 Tohm is switched to 1 mohm.
Isink iout 0 {sink}
Vforce_node force_node 0 dc 0
Rforce_node force_node iout 1e12
Vforce_vrep force_vrep 0 dc 0
Rforce_vrep force_vrep vrep 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(iout) v(vrep) v(iconv) {fall} {frzb}
{analysis}
.endc
.end
"""

SERVO_TABLE = """
let i_clamp = {clamp}
let i_servoed = {servoed}
wrdata {table} i_clamp i_servoed v(iout) v(vrep) {fall} {frzb}"""

# FIRE low puts VREP on the reset's diodes, which is zero correction, but it also joins the set point's diode
# to the sense diodes, so the floor detector follows the clamp down. The sink therefore takes the clamp through
# its floor with FIRE high, CLR low and VREP held at its level in the operating point with FIRE low. That
# level, not ICONV's, carries the reset's own error, as i_servoed_zero does.
# Every point of a dc sweep here needs gmin stepping, so a coarse sweep finds FALL's rise and a fine one
# measures it.
FLOOR_SWEEP = """op
let i_clamp_zero = {clamp}
let i_servoed_zero = {servoed}
let v_vrep_zero = v(vrep)
let v_iconv_zero = v(iconv)
echo "i_clamp_zero = $&i_clamp_zero"
echo "i_servoed_zero = $&i_servoed_zero"
echo "v_vrep_zero = $&v_vrep_zero"
echo "v_iconv_zero = $&v_iconv_zero"
alter vforce_vrep dc = $&v_vrep_zero
alter @rforce_vrep[resistance] = 1e-3
alter vfire dc = {vdd}
alter vclr dc = 0
let coarse_stop = 0.9 * i_clamp_zero
let coarse_step = coarse_stop / {points}
set coarse_step = "$&coarse_step"
dc isink 0 $&coarse_stop $&coarse_step
let fall_highest = vecmax({fall})
if fall_highest < {half}
  echo "error: FALL did not rise in the coarse floor sweep"
end
meas dc coarse_rise when {fall}={half} rise=1
let fine_start = coarse_rise - $coarse_step
let fine_stop = coarse_rise + $coarse_step
let fine_step = 2 * $coarse_step / {points}
dc isink $&fine_start $&fine_stop $&fine_step"""
FLOOR_POINTS = 30

# The servoed units with VREP on VSSA and on VDDA, IOUT held at its balance
CLIP_POINTS = """op
let v_balance = v(iout)
alter vforce_node dc = $&v_balance
alter @rforce_node[resistance] = 1e-3
alter @rforce_vrep[resistance] = 1e-3
op
let i_servoed_full = {servoed}
echo "i_servoed_full = $&i_servoed_full"
alter vforce_vrep dc = {vdd}
op
let i_servoed_off = {servoed}
echo "i_servoed_off = $&i_servoed_off"
"""

SERVO_STEP = 1e-6          # sunk from IOUT, well inside the clip
SERVO_ONSET = 20e-9
TRACK_LENGTH = 1.3e-6      # six slow time constants
CLR_FALL = 200e-9          # the step has settled at the fast time constant
KICK_WINDOW = 50e-9
FREEZE_SINK = 20e-6        # holds the clamp at zero through the freeze
FREEZE_LENGTH = 200e-9
RESET_SINK = 2e-6          # winds the correction up about as far as 2 uA of standing leakage does
RESET_LENGTH = 100e-9


def step_wave(start, *changes):
    """PWL of a level that steps to each (time, value) in turn, with 100 ps edges."""
    points = [(0.0, start)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + 100e-12, value)]
    return pwl(points)


def servo_decks(corner, fill, probes):
    """The restorer's runs, as (name, deck)."""
    vdd = corner.vdd
    clamp, servoed, saved, nets = probes
    common = dict(fill, well_load=WELL_LOAD, vmon=corner.vmon, saved=" ".join(saved), fall=nets["fall"],
                  frzb=nets["frzb"])

    def deck(name, title, fire, clr, sink, analysis, table=True):
        if table:
            analysis += SERVO_TABLE.format(clamp=clamp, servoed=servoed, table=f"{name}.txt", **nets)
        return name, SERVO_DECK.format(**common, title=title, fire=fire, clr=clr, sink=sink, analysis=analysis)

    def tran(stop):
        return f"tran 1n {stop:.6e} 0 1n"

    step = step_wave(0.0, (SERVO_ONSET, SERVO_STEP))
    freeze = step_wave(0.0, (SERVO_ONSET, FREEZE_SINK), (SERVO_ONSET + FREEZE_LENGTH, 0.0))
    floor = FLOOR_SWEEP.format(clamp=clamp, servoed=servoed, fall=nets["fall"], half=0.5 * vdd, vdd=vdd,
                                points=FLOOR_POINTS)
    return [
        deck("servo_floor", "floor at zero correction", 0, vdd, "dc 0", floor),
        deck("servo_clip", "clip", vdd, vdd, "dc 0", CLIP_POINTS.format(servoed=servoed, vdd=vdd), table=False),
        deck("servo_track", "tracking step", vdd, 0, step, tran(SERVO_ONSET + TRACK_LENGTH)),
        deck("servo_acquire", "acquisition step and CLR fall", vdd, step_wave(vdd, (CLR_FALL, 0)), step,
             tran(CLR_FALL + KICK_WINDOW + 10e-9)),
        deck("servo_freeze", "freeze", vdd, 0, freeze, tran(SERVO_ONSET + FREEZE_LENGTH + 50e-9)),
        # The operating point with the sink on is the tracking balance that a step of it winds up to.
        deck("servo_reset", "reset from the tracking balance", step_wave(vdd, (SERVO_ONSET, 0)), 0,
             f"dc {RESET_SINK:g}", f"tran 0.1n {SERVO_ONSET + RESET_LENGTH:.6e} 0 0.1n"),
    ]


def recovery_time(time, current, onset):
    """Time from onset until the current has come back 63% of the way from its dip to its value before."""
    before = float(np.interp(onset - 1e-9, time, current))
    dip_window = (time >= onset) & (time <= onset + 10e-9)
    if not dip_window.any():
        raise BenchError(f"no samples in the 10 ns after {onset * 1e9:.1f} ns")
    dip = float(current[dip_window].min())
    if before - dip < 0.5 * SERVO_STEP:
        raise BenchError(f"the clamp fell only {(before - dip) * 1e6:.3g} uA at the step")
    target = dip + (1 - math.exp(-1)) * (before - dip)
    try:
        return crossing_time(time, current, target, edge="rise", after=onset + 1e-9) - onset
    except MeasureError:
        raise BenchError(f"the clamp did not recover to {target * 1e6:.3g} uA after the step") from None


def reset_time(time, servoed, onset, zero):
    """Time from FIRE's fall at onset until the servoed units' current has come 63% of the way back to zero.

    The correction must have been wound up by at least a quarter of RESET_SINK before the fall, and the run
    must end within a tenth of that swing from zero.
    """
    time, servoed = np.asarray(time, dtype=float), np.asarray(servoed, dtype=float)
    if (time.shape != servoed.shape or time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time))
            or not np.all(np.isfinite(servoed)) or not math.isfinite(zero) or np.any(np.diff(time) <= 0)):
        raise BenchError("the reset run's waveform is garbled")
    if time[0] > onset - 1e-9 or time[-1] <= onset:
        raise BenchError(f"the reset run does not span FIRE's fall at {onset * 1e9:.1f} ns")
    before = float(np.interp(onset - 1e-9, time, servoed))
    swing = before - zero
    if swing < 0.25 * RESET_SINK:
        raise BenchError(f"a sink of {RESET_SINK * 1e6:.3g} uA wound the correction up by only {swing * 1e6:.3g} uA")
    if abs(servoed[-1] - zero) > 0.1 * swing:
        raise BenchError(f"the servoed units ended at {servoed[-1] * 1e6:.3g} uA, not back at {zero * 1e6:.3g} uA")
    target = before - (1 - math.exp(-1)) * swing
    try:
        return crossing_time(time, servoed, target, edge="fall", after=onset) - onset
    except MeasureError:
        raise BenchError(f"the servoed units did not fall to {target * 1e6:.3g} uA after FIRE fell") from None


def floor_current(sink, clamp, fall, vdd):
    """Clamp current where FALL rises through half the supply as the sink grows."""
    if fall[0] >= 0.5 * vdd:
        raise BenchError("FALL is high with no current sunk from IOUT")
    try:
        crossing = crossing_time(sink, fall, 0.5 * vdd, edge="rise")
    except MeasureError:
        raise BenchError("FALL did not rise in the floor sweep") from None
    return float(np.interp(crossing, sink, clamp))


def clip_range(full, off, zero):
    """Largest correction up and down, from the servoed units fully on, off and at zero correction."""
    up, down = full - zero, zero - off
    if up <= 0 or down <= 0:
        raise BenchError(f"clip of {up * 1e6:.3g} uA up and {down * 1e6:.3g} uA down")
    return up, down


def freeze_times(time, clamp, frzb, floor, vdd, onset):
    """Delay from the clamp's fall through its floor to the freeze, and the freeze's length."""
    if np.interp(onset - 1e-9, time, frzb) < 0.5 * vdd:
        raise BenchError("the restorer is frozen before the freeze step")
    try:
        below = crossing_time(time, clamp, floor, edge="fall", after=onset - 1e-9)
        start = crossing_time(time, frzb, 0.5 * vdd, edge="fall", after=below)
        end = crossing_time(time, frzb, 0.5 * vdd, edge="rise", after=start)
    except MeasureError as error:
        raise BenchError(f"freeze run: {error}") from None
    if np.interp(end, time, clamp) > floor:
        raise BenchError("the clamp came back above its floor before the freeze ended")
    return start - below, end - start


def balance_clamp(params, vdd, correction):
    """Clamp current at which the model's node balances with the given correction, from its node equation."""
    i_copy_rest = params["n_copy"] * params["i_s"]

    def net(voltage):
        return (node_current(voltage, params["i_up"], i_copy_rest, params["v_clamp"], params["v_slope"], vdd)
                + correction * math.tanh((vdd - voltage) / 0.2))

    try:
        voltage = bisect(lambda v: net(v) <= 0, params["v_trip"], vdd, 1e-6)
    except MeasureError as error:
        raise BenchError(f"the model's node has no balance with {correction * 1e6:.3g} uA of correction: "
                         f"{error}") from None
    return (params["i_up"] - i_copy_rest) * math.exp((voltage - params["v_clamp"]) / params["v_slope"])


def restorer_parameters(folder, vdd, floor_output, clip_output):
    """The restorer's parameters from the tables of its runs, with the set current on the transistors' clamp."""
    params = {}
    zero = printed_values(floor_output, ("i_clamp_zero", "i_servoed_zero"))
    levels = printed_values(floor_output, ("v_vrep_zero", "v_iconv_zero"))
    floor_run = read_table(folder / "servo_floor.txt")
    floor = floor_current(floor_run["scale"], floor_run["i_clamp"], floor_run["v(xcomparator_top.fall)"], vdd)

    track = read_table(folder / "servo_track.txt")
    params["i_set"] = i_set = float(track["i_clamp"][0])
    params["correction"] = float(track["i_servoed"][0]) - zero["i_servoed_zero"]
    if not floor < i_set:
        raise BenchError(f"floor of {floor * 1e6:.3g} uA above the set current {i_set * 1e6:.3g} uA")
    params["floor_ratio"] = floor / i_set
    params["tau_slow"] = recovery_time(track["scale"], track["i_clamp"], SERVO_ONSET + 50e-12)

    acquire = read_table(folder / "servo_acquire.txt")
    time, clamp = acquire["scale"], acquire["i_clamp"]
    params["tau_fast"] = recovery_time(time, clamp, SERVO_ONSET + 50e-12)
    after = (time > CLR_FALL) & (time <= CLR_FALL + KICK_WINDOW)
    params["i_kick"] = float(np.interp(CLR_FALL - 1e-9, time, clamp) - clamp[after].min())

    clip = printed_values(clip_output, ("i_servoed_full", "i_servoed_off"))
    params["i_clip_up"], params["i_clip_down"] = clip_range(clip["i_servoed_full"], clip["i_servoed_off"],
                                                            zero["i_servoed_zero"])

    freeze = read_table(folder / "servo_freeze.txt")
    params["t_floor"], params["t_freeze"] = freeze_times(freeze["scale"], freeze["i_clamp"],
                                                         freeze["v(xcomparator_top.frzb)"], floor, vdd, SERVO_ONSET)

    reset = read_table(folder / "servo_reset.txt")
    params["tau_reset"] = reset_time(reset["scale"], reset["i_servoed"], SERVO_ONSET + 50e-12,
                                     zero["i_servoed_zero"])

    for name in ("tau_fast", "tau_slow", "tau_reset", "t_floor", "t_freeze"):
        if params[name] <= 0:
            raise BenchError(f"{name} is {params[name]:.3g} s, not positive")
    return params, {**zero, "v_node_track": float(track["v(iout)"][0]),
                    "v_vrep_from_iconv": levels["v_vrep_zero"] - levels["v_iconv_zero"]}


NODE_START = 0.4
NODE_STEP = 0.005
NODE_PIECES = 3


def block_parameters(corner, pool=None):
    """Every model parameter, from runs of the blocks at this corner."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=RUNS) as own:
            return block_parameters(corner, own)

    nets = dict(PORT_NETS)
    top = top_lines(nets)
    values = {}
    params = {}
    vdd = corner.vdd
    fill = {"header": corner.header, "netlist": corner.netlist, "vdd": vdd, "top": top}

    # RUNS AT REST
    # The node sweep takes gmin steps at almost every point, so it is cut in pieces that run side by side.
    # Each piece starts from its own operating point, which matched the whole sweep to 2e-13 A at ss_cold.
    def rest_run(name, title, analyses):
        return pool.submit(run_spice, corner.folder, name, REST_DECK.format(**fill, title=title, analyses=analyses))

    rest = rest_run("rest", "rest point", REST_POINT.format(vdd=vdd))
    node_runs = []
    for index, (start, stop) in enumerate(sweep_segments(NODE_START, vdd, NODE_STEP, NODE_PIECES)):
        table = f"dc_node_{index}.txt"
        node_runs.append((rest_run(f"dc_node_{index}", f"node sweep from {start:.3f} V",
                                   NODE_SWEEP.format(start=f"{start:.3f}", stop=f"{stop:.3f}", step=NODE_STEP,
                                                     table=table)), table))
    well_run = rest_run("dc_well", "sink sweep", WELL_SWEEP)
    servo_runs = [pool.submit(run_spice, corner.folder, name, deck)
                  for name, deck in servo_decks(corner, fill, restorer_probes(corner.netlist.read_text()))]

    for run, _ in node_runs:
        run.result()
    dc_node = joined([read_table(corner.folder / table) for _, table in node_runs], NODE_STEP)
    node_voltage, node_net = dc_node["scale"], dc_node["i(vforce_node)"]
    try:
        v_trip = crossing_time(node_voltage, dc_node["v(trip)"], 0.5 * vdd, edge="fall")
        v_clamp = crossing_time(node_voltage, node_net, 0.0, edge="fall")
    except MeasureError as error:
        raise BenchError(f"node sweep: {error}") from None
    slope = np.gradient(dc_node["v(trip)"], node_voltage)
    params["v_trip"] = v_trip
    params["v_width"] = vdd / (2 * abs(float(np.interp(v_trip, node_voltage, slope))))
    params["v_clamp"] = v_clamp

    # STEP
    # the spare pull-up current is the node's own current at the trip point, copy included
    spare = float(np.interp(v_trip, node_voltage, node_net))
    if spare <= 0:
        raise BenchError(f"the node has no spare pull-up current at the trip point ({spare:.3g} A)")
    step_run = pool.submit(run_spice, corner.folder, "step",
                           STEP_DECK.format(**fill, step=spare + STEP_CURRENT, well_load=WELL_LOAD, vmon=corner.vmon))

    # REST
    values.update(printed_values(rest.result(), ("v_rest", "v_node_rest", "idd_active", "v_well_hold", "idd_pd")))
    params["v_rest"] = values["v_rest"]
    params["idd_active"] = values["idd_active"]
    params["idd_pd"] = max(values["idd_pd"], 0.0)

    well_run.result()
    dc_well = read_table(corner.folder / "dc_well.txt")
    well_voltage, into_well = dc_well["scale"], -dc_well["i(vforce_well)"]
    i_s = -into_well[0]
    if i_s <= 0:
        raise BenchError(f"standing current {i_s:.3g} A is not positive")
    params["i_s"] = i_s

    hold_voltage = values["v_well_hold"]
    if hold_voltage <= 0:
        raise BenchError(f"well at {hold_voltage:.3g} V with the switch closed")
    params["g_switch"] = i_s / hold_voltage

    # STEP RESULTS
    step_run.result()
    step = read_table(corner.folder / "step.txt")
    time = step["scale"]
    try:
        t_release = crossing_time(time, step["v(pd)"], 0.5 * vdd, edge="fall")
        params["t_bias"] = crossing_time(time, step["v(bias_ok)"], 0.5 * vdd, edge="rise") - t_release
        settled = (time > 250e-9) & (time < 300e-9)
        if step["v(flag)"][settled].max() > 0.5 * vdd:
            raise BenchError("step run: the flag is high before the node step")
        t_node = crossing_time(time, step["v(iout)"], v_trip, edge="fall", after=300e-9)
        t_trip = crossing_time(time, step["v(trip)"], 0.5 * vdd, edge="rise", after=300e-9)
        t_flag = crossing_time(time, step["v(flag)"], 0.5 * vdd, edge="rise", after=300e-9)
        t_fire = crossing_time(time, step["v(fire_probe)"], 0.5 * vdd, edge="rise")
    except MeasureError as error:
        raise BenchError(f"step run: {error}") from None
    params["t_trip"] = t_trip - t_node
    params["t_flag"] = t_flag - t_trip

    injected = step["i(vwell_probe)"]
    window = (time >= 90e-9) & (time <= 140e-9)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (injected[window][1:] + injected[window][:-1])
                                              * np.diff(time[window]))])
    total = charge[-1]
    if total <= 0:
        raise BenchError(f"the injector delivered {total:.3g} C")
    params["c_inj"] = total / vdd
    t_half = crossing_time(time[window], charge, 0.5 * total, edge="rise")
    params["r_plate"] = max(t_half - t_fire, 1e-12) / (math.log(2) * params["c_inj"])

    # CONVEYOR SMALL SIGNAL
    ac_well = read_table(corner.folder / "ac_well.txt", complex_values=True)
    freq = ac_well["scale"].real
    y_in = -ac_well["i(vac_well)"]
    band = (freq >= 1e5) & (freq <= 5e9)
    g_in, c_in, tau_loop, tau_sink, input_error = fit_input(freq[band], y_in[band], params["c_inj"],
                                                            params["r_plate"])
    params.update(g_in=g_in, c_in=c_in, tau_loop=tau_loop, tau_sink=tau_sink)

    copy = -ac_well["i(vac_node)"]
    n_copy = copy.real[0] / g_in
    if not 0.2 < n_copy < 5:
        raise BenchError(f"copy ratio {n_copy:.3g} is no mirror ratio")
    omega = 2 * np.pi * freq[band]
    ratio = copy[band] * (1 + 1j * omega * tau_loop) * (1 + 1j * omega * tau_sink) / (n_copy * g_in)
    useful = np.abs(copy[band]) > 0.1 * abs(copy[0])
    params["n_copy"] = n_copy
    params["tau_copy"], copy_error = fit_lag(freq[band][useful], ratio[useful])

    ac_node = read_table(corner.folder / "ac_node.txt", complex_values=True)
    node_freq = ac_node["scale"].real
    y_node = -ac_node["i(vac_node)"]
    node_band = (node_freq >= 1e7) & (node_freq <= 1e9)
    omega = 2 * np.pi * node_freq[node_band]
    params["c_int"] = np.sum(y_node[node_band].imag * omega) / np.sum(omega ** 2)

    sink = into_well + i_s
    params["i_sink_max"] = sink_limit(float(np.interp(params["v_rest"] + 0.3, well_voltage, sink)),
                                      i_s + g_in * 0.3)
    params["i_up"], params["v_slope"], node_error = fit_node(node_voltage, node_net, v_trip, v_clamp,
                                                             n_copy * i_s, vdd)

    for name in ("t_trip", "t_flag", "t_bias"):
        if params[name] <= 0:
            raise BenchError(f"{name} is {params[name]:.3g} s, not positive")

    fits = {"input_fit_error": input_error, "copy_fit_error": copy_error, "node_fit_error": node_error,
            "v_node_rest": values["v_node_rest"]}

    # RESTORER
    # The model's clamp is the exponential of the node fit, and it rests at another current than the
    # transistors' clamp (6.4 against 6.8 uA at tt). The model's set current is therefore where its own
    # node balances with the transistors' correction, which keeps the spare current at the trip point.
    floor_output, clip_output = (run.result() for run in servo_runs[:2])
    for run in servo_runs[2:]:
        run.result()
    restorer, restorer_fits = restorer_parameters(corner.folder, vdd, floor_output, clip_output)
    fits.update(restorer_fits, i_set_transistors=restorer["i_set"], correction=restorer["correction"])
    restorer["i_set"] = balance_clamp(params, vdd, restorer.pop("correction"))
    params.update(restorer)
    return params, fits


# STRIKES

def strike_deck(corner, dut_line, charge_fc, rise_ps, fall_ps, with_netlist, probes=(), table="strike.txt"):
    netlist = f".include {corner.netlist}\n" if with_netlist else ".option method=gear\n"
    return f"""strike on the armed macro, {charge_fc:.3f} fC
.include {corner.header}
{netlist}.include {corner.std_cells}
.param q_fc={charge_fc:.4f} tr_ps={rise_ps:g} tf_ps={fall_ps:g}
{harness_text(dut_line)}

Istrike vmon well exp(0 {{q_fc*1e-15/((tf_ps-tr_ps)*1e-12)}} {STRIKE_ONSET:g} {{tr_ps*1e-12}} {STRIKE_ONSET:g} {{tf_ps*1e-12}})

.tran 20p {STRIKE_ONSET + STRIKE_WINDOW:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(flag) v(well) v(vdda) {" ".join(probes)}
run
wrdata {table} v(flag) v(well) {" ".join(probes)}
.endc
.end
"""


def strike_flag(folder, name, deck, vdd, table="strike.txt"):
    """Whether the strike set the flag, and when, from the flag waveform."""
    run_spice(folder, name, deck)
    wave = read_table(folder / table)
    time, flag = wave["scale"], wave["v(flag)"]
    settled = (time >= STRIKE_ONSET - SETTLED) & (time < STRIKE_ONSET)
    if flag[settled].max() >= 0.5 * vdd:
        raise BenchError(f"{name}: the flag is high before the strike")
    try:
        return True, latency(time, flag, STRIKE_ONSET, vdd)
    except MeasureError:
        return False, None


def model_line(params):
    return f"Ndut well pd hold fire clr clear flag bias_ok vdda 0 {MODEL_NAME}"


def model_card(params):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))
    return f".model {MODEL_NAME} kapwell {values}"


def threshold_search(flags_at, low, high, tolerance, points, limits):
    """Smallest charge that flags, to within tolerance, searched from the window [low, high].

    flags_at(charges) gives one flag for each charge, and each round asks for points charges at once. While
    the window holds no threshold it is moved outwards by its width, which doubles every round, and it never
    passes the limits.
    """
    floor, ceiling = limits
    if not all(math.isfinite(value) for value in (low, high, floor, ceiling)) or not floor <= low < high <= ceiling:
        raise BenchError(f"no search in [{low}, {high}] within [{floor}, {ceiling}]")
    if points < 2 or not tolerance > 0:
        raise BenchError(f"no search with {points} charges a round to {tolerance}")

    known = {}
    charges = np.linspace(low, high, points)
    width = high - low
    for _ in range(60):
        flags = flags_at([float(charge) for charge in charges])
        if len(flags) != len(charges):
            raise BenchError(f"{len(flags)} flags for {len(charges)} charges")
        known.update(zip((float(charge) for charge in charges), flags))
        quiet = [charge for charge, flagged in known.items() if not flagged]
        loud = [charge for charge, flagged in known.items() if flagged]
        if quiet and loud and max(quiet) > min(loud):
            raise BenchError(f"flags out of order: {min(loud):.3f} fC flags and {max(quiet):.3f} fC does not")

        if not quiet:
            edge = min(loud)
            if edge <= floor:
                raise BenchError(f"flags already at the low limit {floor:g} fC")
            charges = np.linspace(max(floor, edge - width), edge, points + 1)[:-1]
            width *= 2
        elif not loud:
            edge = max(quiet)
            if edge >= ceiling:
                raise BenchError(f"still no flag at the high limit {ceiling:g} fC")
            charges = np.linspace(edge, min(ceiling, edge + width), points + 1)[1:]
            width *= 2
        else:
            below, above = max(quiet), min(loud)
            if above - below <= tolerance:
                return 0.5 * (below + above)
            charges = np.linspace(below, above, points + 2)[1:-1]
    raise BenchError("threshold search did not converge")


def threshold(corner, params, on_model, pool, window, points):
    kind = "model" if on_model else "transistors"
    dut = model_line(params) + "\n" + model_card(params) if on_model else \
        "Xdut well pd hold fire clr clear flag bias_ok vdda 0 kapwell"
    runs = itertools.count()

    def run(name, charge):
        deck = strike_deck(corner, dut, charge, *BENCH_PULSE, with_netlist=not on_model, table=f"{name}.txt")
        flagged, _ = strike_flag(corner.folder, name, deck, corner.vdd, table=f"{name}.txt")
        return flagged

    def flags_at(charges):
        started = [pool.submit(run, f"qth_{kind}_{next(runs):02d}", charge) for charge in charges]
        return [future.result() for future in started]

    try:
        return threshold_search(flags_at, *window, QTH_STEP_FC, points, (QTH_LOW_FC, QTH_HIGH_FC))
    except BenchError as error:
        raise BenchError(f"threshold charge on the {kind}: {error}") from None


# MODEL RECORDS

@dataclasses.dataclass
class Event:
    time: float
    kind: str          # strike, leak
    charge_fc: float = 0.0
    rise_ps: float = 0.0
    fall_ps: float = 0.0
    duration: float = 0.0
    due: str = "none"  # flag, none, free


def sequencer_steps():
    """Cycle counts of the arming sequence, read from the sequencer's parameters."""
    text = SEQUENCER.read_text()
    steps = {}
    for name in ("SYNC_STAGES", "BIAS_CYCLES", "SETTLE_CYCLES", "CLEAR_CYCLES", "CHECK_CYCLES",
                 "STALE_SAMPLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise BenchError(f"{SEQUENCER.name} has no parameter {name}")
        steps[name] = int(match.group(1))
    return steps


@dataclasses.dataclass
class Wake:
    release: float     # PD falls
    hold_end: float
    settle_end: float  # FIRE rises, CLR falls
    clear_start: float
    clear_end: float
    ready: float
    sleep: float       # PD rises


CLOCK = 20e-9


def arming(release, steps, sleep):
    """Sequencer outputs after PD release, with the bias wait at its full length."""
    hold_end = release + CLOCK * (steps["SYNC_STAGES"] + steps["BIAS_CYCLES"])
    settle_end = hold_end + CLOCK * steps["SETTLE_CYCLES"]
    # FLAG is seen two samples after the test charge, and the clear step follows
    clear_start = settle_end + CLOCK * (steps["STALE_SAMPLES"] + 1)
    clear_end = clear_start + CLOCK * steps["CLEAR_CYCLES"]
    ready = clear_end + CLOCK * steps["CHECK_CYCLES"]
    return Wake(release, hold_end, settle_end, clear_start, clear_end, ready, sleep)


SLEEP_WAKE_CYCLES = 10
WAKE_LENGTH = 16e-6
SLEEP_LENGTH = 4e-6
SEED = 20261220
CLEAR_AFTER = 100e-9
CLEAR_WIDTH = 20e-9
EVENT_SPACING = 400e-9
LEAK_LENGTH = 2e-6


def sleep_wake_schedule(seed=SEED):
    """Wakes and events of the long record. Every published pulse and the bench charges appear."""
    generator = random.Random(seed)
    steps = sequencer_steps()
    wakes, events = [], []
    charges = [(30, 50, 200), (60, 50, 200), (120, 50, 200), *PUBLISHED]
    time = 1e-6
    for cycle in range(SLEEP_WAKE_CYCLES):
        wake = arming(time, steps, time + WAKE_LENGTH)
        wakes.append(wake)

        # during arming, while HOLD or CLR is asserted, so the sequencer clears it
        if cycle % 3 == 1:
            charge = generator.choice(charges)
            events.append(Event(generator.uniform(wake.release + 20e-9, wake.settle_end - 30e-9), "strike",
                                *charge, due="free"))

        # armed: right after READY, then at random
        start = wake.ready + CLOCK + (generator.uniform(0, 40e-9) if cycle % 2 == 0 else 2e-6)
        slot = start
        while slot < wake.sleep - 1.5e-6:
            if generator.random() < 0.12 and slot + LEAK_LENGTH < wake.sleep - 0.5e-6:
                events.append(Event(slot, "leak", duration=LEAK_LENGTH, due="none"))
                slot += LEAK_LENGTH + EVENT_SPACING
                continue
            charge = generator.choice(charges)
            due = "flag" if charge[0] >= 120 else "none" if charge[0] <= 30 else "free"
            events.append(Event(slot, "strike", *charge, due=due))
            slot += EVENT_SPACING + generator.uniform(0, 600e-9)

        # power-down: nothing may flag
        charge = generator.choice(charges)
        events.append(Event(generator.uniform(wake.sleep + 0.5e-6, wake.sleep + SLEEP_LENGTH - 0.5e-6),
                            "strike", *charge, due="none"))
        time = wake.sleep + SLEEP_LENGTH

    armed = {(event.charge_fc, event.rise_ps, event.fall_ps) for event in events if event.kind == "strike"
             and any(wake.ready <= event.time < wake.sleep for wake in wakes)}
    missing = [charge for charge in charges if charge not in armed]
    if missing:
        raise BenchError(f"the record has no armed strike of {missing[0][0]} fC; change the seed")
    return wakes, events, time + 1e-6


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def logic_wave(vdd, edges, start_high):
    """PWL of a logic signal that toggles at the given times, with 100 ps edges."""
    points = [(0.0, vdd if start_high else 0.0)]
    level = start_high
    for time in sorted(edges):
        points.append((time, vdd if level else 0.0))
        level = not level
        points.append((time + 100e-12, vdd if level else 0.0))
    return pwl(points)


RECORD_DECK = """model record, {title}
.include {header}
.include {well_load}
{model_card}

VDDA vdda 0 {vdd}
VMON vmon 0 {vmon}

* SEQUENCER AND BASEBAND
* logic levels through 1 kohm, as from a gate
Vpd_src pd_src 0 {pd}
Vhold_src hold_src 0 {hold}
Vfire_src fire_src 0 {fire}
Vclr_src clr_src 0 {clr}
Vclear_src clear_src 0 {clear}
Rpd pd_src pd 1k
Rhold hold_src hold 1k
Rfire fire_src fire 1k
Rclr clr_src clr 1k
Rclear clear_src clear 1k

Ndut well pd hold fire clr clear flag bias_ok vdda 0 {model_name}
Xwell well vmon well_load
Cflag_load flag 0 20f

* STRIKES AND LEAKAGE
{sources}

* Gear integration, because trapezoidal rings on the stiff output nodes and cuts the step to a picosecond
.option method=gear
.tran 1n {stop:.6e} 0 {max_step:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Steps after a breakpoint can be shorter than 0.1 ps, which 10 digits print as one time late in a long record.
set numdgt=15
save v(flag) v(pd) v(well) v(vdda)
run
wrdata {table} v(flag) v(pd) v(well)
.endc
.end
"""


def strike_points(event, count=48):
    """The double exponential as PWL points, scaled to carry exactly its charge.

    A long record takes steps of nanoseconds, which would pass over an exp source unseen. The PWL's
    corners are breakpoints, so every strike is resolved.
    """
    rise, fall = event.rise_ps * 1e-12, event.fall_ps * 1e-12
    offsets = np.unique(np.concatenate([np.linspace(0, 4 * rise, count // 3),
                                        np.geomspace(4 * rise, 12 * fall, count - count // 3)]))
    current = np.exp(-offsets / fall) - np.exp(-offsets / rise)
    current[-1] = 0.0
    area = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(offsets))
    current *= event.charge_fc * 1e-15 / area
    return event.time + offsets, current


def strike_source(name, event):
    times, current = strike_points(event)
    points = " ".join(f"{time:.9e} {value:.6g}" for time, value in zip(times, current))
    return f"I{name} vmon well pwl(0 0 {points})"


def leak_source(name, event):
    start, end = event.time, event.time + event.duration
    return f"I{name} vmon well pwl(0 0 {start:.6e} 0 {start + 1e-9:.6e} 2u {end:.6e} 2u {end + 1e-9:.6e} 0)"


def record_deck(corner, params, title, wakes, events, stop, table, max_step):
    vdd = corner.vdd

    # PD, HOLD and CLR start high and FIRE low, as the sequencer leaves them in reset
    pd_edges = [time for wake in wakes for time in (wake.release, wake.sleep)]
    hold_edges = [time for wake in wakes for time in (wake.hold_end, wake.sleep)]
    clr_edges = [time for wake in wakes for time in (wake.settle_end, wake.clear_start, wake.clear_end,
                                                      wake.sleep)]
    fire_edges = [time for wake in wakes for time in (wake.settle_end, wake.sleep)]

    # baseband clears the flag after every strike while armed
    clear_edges = []
    for event in events:
        if event.kind == "strike" and any(wake.ready <= event.time < wake.sleep for wake in wakes):
            clear_edges += [event.time + CLEAR_AFTER, event.time + CLEAR_AFTER + CLEAR_WIDTH]

    sources = []
    for index, event in enumerate(events):
        sources.append(strike_source(f"strike{index}", event) if event.kind == "strike"
                       else leak_source(f"leak{index}", event))
    text = RECORD_DECK.format(
        title=title, header=corner.header, well_load=WELL_LOAD, model_card=model_card(params), vdd=vdd,
        vmon=corner.vmon, model_name=MODEL_NAME, stop=stop, max_step=max_step, table=table,
        pd=logic_wave(vdd, pd_edges, True), hold=logic_wave(vdd, hold_edges, True),
        fire=logic_wave(vdd, fire_edges, False), clr=logic_wave(vdd, clr_edges, True),
        clear=logic_wave(vdd, clear_edges, False), sources="\n".join(sources))
    return text


def judge_record(time, flag, vdd, wakes, events):
    """Errors of a record: a due flag that did not come within the limit, or a flag where none was due.

    The expectation comes from the schedule alone. A flag may stand from a strike that is due or free
    until its clear ends, during arming until the sequencer's clear step ends, and never in power-down.
    """
    high = flag >= 0.5 * vdd
    allowed = np.zeros_like(high)
    errors = []

    for wake in wakes:
        allowed |= (time >= wake.release) & (time < wake.clear_end + 5e-9)
    for event in events:
        if event.kind != "strike" or event.due == "none":
            continue
        armed = any(wake.ready <= event.time < wake.sleep for wake in wakes)
        end = event.time + CLEAR_AFTER + CLEAR_WIDTH + 5e-9 if armed else event.time
        allowed |= (time >= event.time) & (time < end)
        if event.due == "flag" and armed:
            try:
                delay = latency(time, flag, event.time, vdd)
            except MeasureError:
                delay = None
            if delay is None or delay > LATENCY_LIMIT:
                errors.append(f"missed {event.charge_fc:g} fC {event.rise_ps:g}/{event.fall_ps:g} ps at "
                              f"{event.time * 1e6:.3f} us")

    # each test charge must flag before the clear step
    for wake in wakes:
        window = (time >= wake.settle_end) & (time < wake.clear_start)
        if not high[window].any():
            errors.append(f"test charge of the wake at {wake.release * 1e6:.3f} us did not flag")

    spurious = high & ~allowed
    starts = np.flatnonzero(spurious & ~np.concatenate([[False], spurious[:-1]]))
    for index in starts:
        errors.append(f"flag with none due at {time[index] * 1e6:.3f} us")
    return errors


def published_record(corner, params):
    """Every published pulse on the armed model, one after another, each cleared after it."""
    steps = sequencer_steps()
    wake = arming(100e-9, steps, 0)
    start = wake.ready + 200e-9
    events = [Event(start + index * 1e-6, "strike", *pulse, due="flag") for index, pulse in enumerate(PUBLISHED)]
    stop = events[-1].time + 1e-6
    wake.sleep = stop + 1e-6
    deck = record_deck(corner, params, "published pulses", [wake], events, stop, "published.txt", 1e-9)
    run_spice(corner.folder, "published", deck)
    wave = read_table(corner.folder / "published.txt")
    errors = judge_record(wave["scale"], wave["v(flag)"], corner.vdd, [wake], events)
    missed = [error for error in errors if error.startswith("missed")]
    return len(missed), errors


def sleep_wake_record(corner, params):
    wakes, events, stop = sleep_wake_schedule()
    deck = record_deck(corner, params, "sleep and wake", wakes, events, stop, "sleep_wake.txt", 2e-9)
    run_spice(corner.folder, "sleep_wake", deck)
    wave = read_table(corner.folder / "sleep_wake.txt")
    errors = judge_record(wave["scale"], wave["v(flag)"], corner.vdd, wakes, events)
    return errors, wakes, events


# MAIN

PARAMETERS = "parameters.txt"


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in sorted(values.items())))


def read_values(path):
    """Values written by write_values."""
    values = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"garbled line in {path}: {line!r}") from None
        if not separator or not math.isfinite(values[name]):
            raise BenchError(f"garbled line in {path}: {line!r}")
    if not values:
        raise BenchError(f"{path} is empty")
    return values


def corner_from_environment():
    pdk = pathlib.Path(environment("PDK_ROOT"))
    std_cells = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not std_cells.is_file():
        raise BenchError(f"no standard cell netlist at {std_cells}")
    return Corner(environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_VDD")),
                  float(environment("SIGNOFF_VMON")), pathlib.Path(environment("SIGNOFF_DIR")),
                  pathlib.Path(environment("SIGNOFF_HEADER")), pathlib.Path(environment("SIGNOFF_NETLIST")),
                  std_cells)


def measure(corner, pool):
    params, fits = block_parameters(corner, pool)
    write_values(corner.folder / PARAMETERS, params)
    write_values(corner.folder / "fits.txt", fits)

    # The records take two runs, so the model's search takes the other two. The transistors' search starts
    # from a window around the model's threshold.
    published = pool.submit(published_record, corner, params)
    sleep_wake = pool.submit(sleep_wake_record, corner, params)
    qth_model = threshold(corner, params, True, pool, (QTH_LOW_FC, QTH_HIGH_FC), RUNS - 2)
    window = (max(QTH_LOW_FC, qth_model - QTH_WINDOW_FC), min(QTH_HIGH_FC, qth_model + QTH_WINDOW_FC))
    qth = threshold(corner, params, False, pool, window, RUNS)
    missed, published_errors = published.result()
    errors, _, _ = sleep_wake.result()
    return params, qth, qth_model, missed, published_errors, errors


def main():
    pool = ThreadPoolExecutor(max_workers=RUNS)
    try:
        corner = corner_from_environment()
        params, qth, qth_model, missed, published_errors, errors = measure(corner, pool)
    except (OSError, BenchError, NetlistError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    with open(corner.folder / "record_errors.txt", "w") as handle:
        for line in published_errors + errors:
            handle.write(line + "\n")
    for line in (published_errors + errors)[:20]:
        print(f"# {line}")
    for name, value in sorted(params.items()):
        print(f"# {name} = {value:.4g}")
    print(f"qth_fc = {qth:.2f}")
    print(f"qth_model_fc = {qth_model:.2f}")
    print(f"qth_err_pct = {100 * abs(qth_model - qth) / qth:.2f}")
    print(f"missed = {missed}")
    print(f"sleep_wake_errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
