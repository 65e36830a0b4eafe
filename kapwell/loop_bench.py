import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

CELL = "conveyor"
PORTS = ("WELL", "IOUT", "ICONV", "VREP", "PD", "HOLD", "BIAS_OK", "VDDA", "VSSA")
ROOT = pathlib.Path(__file__).resolve().parent.parent
WELL_LOAD = ROOT / "bench" / "well_load.spice"

# LOOP BREAKS
# A loop is opened by moving the gates of every finger of some NMOS devices, told apart by their
# drain and source nets, from the driven net to a new port.
INPUT_LOOP = ("GATE", {"sink": ("WELL", "VSSA"), "copy": ("COPY", "VSSA")}, "GATE_LOAD")
CASCODE_LOOP = ("CASC", {"cascode": ("IOUT", "COPY")}, "CASC_LOAD")

FIGURES = ("well_rest_mv", "well_split_mv", "pm_deg", "ugf_mhz", "pm_cascode_deg", "ugf_cascode_mhz",
           "dc_gain_db", "dc_gain_cascode_db", "pm_restorer_deg", "ugf_restorer_khz", "pm_restorer_fast_deg",
           "ugf_restorer_fast_khz")
REQUIRED = ("well_rest_mv", "well_split_mv", "pm_deg", "pm_cascode_deg", "dc_gain_db", "dc_gain_cascode_db",
            "pm_restorer_deg", "pm_restorer_fast_deg")

# other elements that can be flattened, by number of nodes
NODE_COUNTS = {"c": 2, "d": 2, "l": 2, "r": 2, "m": 4}


class NetlistError(ValueError):
    pass


# NETLIST

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: list = dataclasses.field(default_factory=list)

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.params])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_subcircuits(text):
    """Every subcircuit of a netlist, by its name in lower case."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise NetlistError(f"subcircuit {words[1]} takes parameters, which are not supported")
            current = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def parse_element(line):
    words = line.split()
    kind = words[0][0].lower()
    first_param = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, params = words[1:first_param], words[first_param:]
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance with no nodes: {line}")
        return Element(words[0], positional[:-1], positional[-1], params)
    if kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(positional) < count:
            raise NetlistError(f"too few nodes: {line}")
        return Element(words[0], positional[:count], " ".join(positional[count:]), params)
    raise NetlistError(f"cannot read this line inside a subcircuit: {line}")


def flatten(subcircuits, name, nets=None, prefix="", stack=()):
    """Elements of a subcircuit, with instances of the netlist's own subcircuits expanded.

    The inner net TAILB of an instance Xbooster becomes xbooster_TAILB, much as Magic names it, and
    its element XTB1 becomes Xbooster_TB1.
    """
    if name.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    cell = subcircuits[name.lower()]
    if name.lower() in stack:
        raise NetlistError(f"subcircuit {cell.name} instantiates itself")
    nets = nets or {}

    def net(node):
        if node == "0" or node.lower() in nets:
            return nets.get(node.lower(), node)
        return prefix + node

    elements = []
    for line in cell.lines:
        element = parse_element(line)
        element.nodes = [net(node) for node in element.nodes]
        element.name = element.name[0] + prefix[1:] + element.name[1:] if prefix else element.name
        child = subcircuits.get(element.model.lower()) if element.name[0] in "xX" else None
        if child is None:
            elements.append(element)
            continue
        if len(child.ports) != len(element.nodes):
            raise NetlistError(f"{element.name} gives {len(element.nodes)} nodes to {child.name}, "
                               f"which has {len(child.ports)} ports")
        inner = {port.lower(): node for port, node in zip(child.ports, element.nodes)}
        elements += flatten(subcircuits, child.name, inner, element.name.lower() + "_", stack + (name.lower(),))
    return elements


# OPENED COPIES

def is_nmos(element):
    return element.name[0] in "xXmM" and re.search(r"nfet|nmos", element.model, re.IGNORECASE) is not None


def open_gate(elements, gate, roles, port):
    """Copies of the elements with the gates of each role's NMOS fingers moved from gate to port.

    roles gives each role's drain and source nets, in either order because extraction swaps them.
    A role with no finger fails, and so does a device on gate that reaches a role's drain net but not
    its source net.
    """
    used = {node.lower() for element in elements for node in element.nodes}
    if port.lower() in used:
        raise NetlistError(f"the new port {port} is already a net of the cell")

    opened = []
    fingers = {role: [] for role in roles}
    for element in elements:
        duplicate = dataclasses.replace(element, nodes=list(element.nodes))
        opened.append(duplicate)
        if not is_nmos(element) or len(element.nodes) != 4 or element.nodes[1].lower() != gate.lower():
            continue
        channel = {element.nodes[0].lower(), element.nodes[2].lower()}
        for role, (drain, source) in roles.items():
            if channel == {drain.lower(), source.lower()}:
                duplicate.nodes[1] = port
                fingers[role].append(element.name)
            elif drain.lower() in channel:
                raise NetlistError(f"{element.name} has its gate on {gate} and a terminal on {drain}, "
                                   f"but not the {role}'s {drain} and {source}: {element.line()}")

    missing = [role for role, names in fingers.items() if not names]
    if missing:
        raise NetlistError(f"no {' or '.join(missing)} found with its gate on {gate}")
    return opened, fingers


def opened_subcircuit(cell, elements, gate, roles, port, name):
    opened, fingers = open_gate(elements, gate, roles, port)
    ports = list(cell.ports)
    if gate.lower() not in (item.lower() for item in ports):
        ports.append(gate)
    ports.append(port)
    lines = [f"* {role}: {', '.join(names)}" for role, names in fingers.items()]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [element.line() for element in opened]
    lines.append(f".ends {name}")
    return ports, "\n".join(lines) + "\n"


def instance(name, cell, ports, nets):
    """Instance line that connects the ports by name."""
    by_port = {key.lower(): value for key, value in nets.items()}
    unknown = [port for port in ports if port.lower() not in by_port]
    if unknown:
        raise NetlistError(f"no net for port {', '.join(unknown)} of {cell}")
    return " ".join([name, *(by_port[port.lower()] for port in ports), cell])


# DECK

DECK = """conveyor loop gain, input loop, output cascode loop and baseline restorer
.include @HEADER@
.include @NETLIST@
.include @OPENED@
.include @WELL_LOAD@

.param ileak_ua=@ILEAK_UA@

VDDA vdda 0 {vdd}
VMON vmon 0 {vmon}
VPD pd 0 0
VHOLD hold 0 0
VFIRE fire 0 {vdd}
VCLR clr 0 0
VCLR_FAST clr_fast 0 {vdd}

* INPUT LOOP
* Tian probe in the wire from the booster output to the sink and copy gates
Xbias_in pd iconv_in icmp_in bias_ok_in vdda 0 bias
@CONVEYOR_IN@
Vprobe_in gate_load gate_drive dc 0 ac 1
Iprobe_in 0 gate_drive dc 0 ac 0
Xcomparator_in iout_in icmp_in iconv_in vrep_in fire clr pd trip_in vdda 0 comparator
Xwell_in well_in vmon well_load
Ileak_in vmon well_in {ileak_ua*1u}

* OUTPUT CASCODE LOOP
* Tian probe in the wire from the cascode amplifier to the cascode gate
Xbias_out pd iconv_out icmp_out bias_ok_out vdda 0 bias
@CONVEYOR_OUT@
Vprobe_out casc_load casc_drive dc 0 ac 1
Iprobe_out 0 casc_drive dc 0 ac 0
Xcomparator_out iout_out icmp_out iconv_out vrep_out fire clr pd trip_out vdda 0 comparator
Xwell_out well_out vmon well_load
Ileak_out vmon well_out {ileak_ua*1u}

* CLOSED LOOP
* the whole block, for the rest point that every broken loop must reproduce
Xbias_ref pd iconv_ref icmp_ref bias_ok_ref vdda 0 bias
@CONVEYOR_REF@
Xcomparator_ref iout_ref icmp_ref iconv_ref vrep_ref fire clr pd trip_ref vdda 0 comparator
Xwell_ref well_ref vmon well_load
Ileak_ref vmon well_ref {ileak_ua*1u}

* RESTORER LOOP, TRACKING AND ACQUIRING
* Tian probe in the VREP wire from the comparator's servo to the conveyor's replica units
Xbias_slow pd iconv_slow icmp_slow bias_ok_slow vdda 0 bias
@CONVEYOR_SLOW@
Vprobe_slow vrep_load_slow vrep_drive_slow dc 0 ac 1
Iprobe_slow 0 vrep_drive_slow dc 0 ac 0
Xcomparator_slow iout_slow icmp_slow iconv_slow vrep_drive_slow fire clr pd trip_slow vdda 0 comparator
Xwell_slow well_slow vmon well_load
Ileak_slow vmon well_slow {ileak_ua*1u}

Xbias_fast pd iconv_fast icmp_fast bias_ok_fast vdda 0 bias
@CONVEYOR_FAST@
Vprobe_fast vrep_load_fast vrep_drive_fast dc 0 ac 1
Iprobe_fast 0 vrep_drive_fast dc 0 ac 0
Xcomparator_fast iout_fast icmp_fast iconv_fast vrep_drive_fast fire clr_fast pd trip_fast vdda 0 comparator
Xwell_fast well_fast vmon well_load
Ileak_fast vmon well_fast {ileak_ua*1u}

.control
set num_threads=1
save gate_drive casc_drive well_in well_out well_ref iout_out Vprobe_in#branch Vprobe_out#branch
save vrep_drive_slow vrep_drive_fast Vprobe_slow#branch Vprobe_fast#branch

op
let well_rest_mv = v(well_ref)*1000
let well_split_mv = (v(well_in) - v(well_ref))*1000
echo "well_rest_mv = $&well_rest_mv"
echo "well_split_mv = $&well_split_mv"

* voltage injection, then current injection
ac dec 40 10k 10g
alter Vprobe_in acmag=0
alter Vprobe_out acmag=0
alter Vprobe_slow acmag=0
alter Vprobe_fast acmag=0
alter Iprobe_in acmag=1
alter Iprobe_out acmag=1
alter Iprobe_slow acmag=1
alter Iprobe_fast acmag=1
ac dec 40 10k 10g

* LOOP GAIN
@LOOP_GAINS@
setplot ac2
let mag_in = db(gain_in)
let phase_in = 180/pi*cph(gain_in)
let mag_out = db(gain_out)
let phase_out = 180/pi*cph(gain_out)
let mag_slow = db(gain_slow)
let phase_slow = 180/pi*cph(gain_slow)
let mag_fast = db(gain_fast)
let phase_fast = 180/pi*cph(gain_fast)

* PHASE MARGINS
* A loop that never crosses 0 dB gets a failing margin and no crossover. A meas that fails keeps the
* impossible value set before it, and then no margin is printed, which fails the run.
@MARGINS@
let dc_gain_db = mag_in[0]
let dc_gain_cascode_db = mag_out[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_cascode_db = $&dc_gain_cascode_db"
wrdata loop_gain.txt mag_in phase_in mag_out phase_out mag_slow phase_slow mag_fast phase_fast
.endc
.end
"""


# LOOPS
# side, node driven by the voltage probe, current probe, figures and the unit of the crossover
LOOPS = [("in", "gate_drive", "Vprobe_in", "pm_deg", "ugf_mhz", "1e6"),
         ("out", "casc_drive", "Vprobe_out", "pm_cascode_deg", "ugf_cascode_mhz", "1e6"),
         ("slow", "vrep_drive_slow", "Vprobe_slow", "pm_restorer_deg", "ugf_restorer_khz", "1e3"),
         ("fast", "vrep_drive_fast", "Vprobe_fast", "pm_restorer_fast_deg", "ugf_restorer_fast_khz", "1e3")]


def loop_gains():
    """Middlebrook's loop gain of each loop from its voltage and current injections."""
    return "\n".join(f"""let v_{side} = ac1.v({drive})
let i_{side} = ac2.i({probe})
let tv_{side} = -v_{side}/(v_{side}+1)
let ti_{side} = -(1+i_{side})/i_{side}
let gain_{side} = (tv_{side}*ti_{side}-1)/(tv_{side}+ti_{side}+2)""" for side, drive, probe, *_ in LOOPS)


def margins():
    """Phase margin and crossover of each loop, or a failing margin for a loop that never crosses 0 dB."""
    return "\n".join(f"""if (mag_{side}[0] > 0) & (vecmin(mag_{side}) < 0)
  let f_{side} = -1
  let ph_{side} = 1e6
  meas ac f_{side} when mag_{side}=0 fall=1
  meas ac ph_{side} find phase_{side} when mag_{side}=0 fall=1
  if (f_{side} > 0) & (ph_{side} < 1e5)
    let {margin} = 180 + ph_{side}
    let {crossover} = f_{side}/{scale}
    echo "{margin} = $&{margin}"
    echo "{crossover} = $&{crossover}"
  end
else
  echo "{margin} = -180"
end""" for side, _, _, margin, crossover, scale in LOOPS)


def write_deck(folder, header, netlist, text, ileak_ua):
    subcircuits = read_subcircuits(text)
    if CELL not in subcircuits:
        raise NetlistError(f"{netlist} holds no subcircuit {CELL}")
    cell = subcircuits[CELL]
    if sorted(port.upper() for port in cell.ports) != sorted(PORTS):
        raise NetlistError(f"{CELL} has ports {' '.join(cell.ports)}, expected {' '.join(PORTS)}")
    elements = flatten(subcircuits, CELL)

    input_ports, input_text = opened_subcircuit(cell, elements, *INPUT_LOOP, "conveyor_open_gate")
    cascode_ports, cascode_text = opened_subcircuit(cell, elements, *CASCODE_LOOP, "conveyor_open_casc")
    opened = folder / "conveyor_opened.spice"
    opened.write_text(input_text + "\n" + cascode_text)

    def nets(side):
        return {"WELL": f"well_{side}", "IOUT": f"iout_{side}", "ICONV": f"iconv_{side}", "VREP": f"vrep_{side}",
                "PD": "pd", "HOLD": "hold", "BIAS_OK": f"bias_ok_{side}", "VDDA": "vdda", "VSSA": "0"}

    replacements = {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@OPENED@": str(opened),
        "@WELL_LOAD@": str(WELL_LOAD),
        "@ILEAK_UA@": repr(ileak_ua),
        "@LOOP_GAINS@": loop_gains(),
        "@MARGINS@": margins(),
        "@CONVEYOR_IN@": instance("Xconveyor_in", "conveyor_open_gate", input_ports,
                                  {**nets("in"), "GATE": "gate_drive", "GATE_LOAD": "gate_load"}),
        "@CONVEYOR_OUT@": instance("Xconveyor_out", "conveyor_open_casc", cascode_ports,
                                   {**nets("out"), "CASC": "casc_drive", "CASC_LOAD": "casc_load"}),
        "@CONVEYOR_REF@": instance("Xconveyor_ref", CELL, cell.ports, nets("ref")),
        "@CONVEYOR_SLOW@": instance("Xconveyor_slow", CELL, cell.ports, {**nets("slow"), "VREP": "vrep_load_slow"}),
        "@CONVEYOR_FAST@": instance("Xconveyor_fast", CELL, cell.ports, {**nets("fast"), "VREP": "vrep_load_fast"}),
    }
    deck = DECK
    for marker, value in replacements.items():
        deck = deck.replace(marker, value)
    path = folder / "loop.spice"
    path.write_text(deck)
    return path


# RUN

def read_figures(output):
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} printed as {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {text}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = text
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NetlistError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = pathlib.Path(environment("SIGNOFF_HEADER"))
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
        ileak_ua = float(environment("SIGNOFF_ILEAK_UA"))
        deck = write_deck(folder, header, netlist, netlist.read_text(), ileak_ua)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except (OSError, ValueError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    output = done.stdout + done.stderr
    (folder / "loop.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        print(f"loop_bench: ngspice failed (exit {done.returncode}), see {folder / 'loop.log'}", file=sys.stderr)
        for line in errors[:10]:
            print(f"  {line.strip()}", file=sys.stderr)
        return 1

    try:
        figures = read_figures(done.stdout)
    except ValueError as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        print(f"loop_bench: not measured: {', '.join(missing)}, see {folder / 'loop.log'}", file=sys.stderr)
        return 1
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
