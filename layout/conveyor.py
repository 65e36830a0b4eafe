import fnmatch
import os
import re
import statistics
import sys
from types import SimpleNamespace

from klayout.db import DBox, DCellInstArray, DTrans, DVector

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import label, mosfet, new_layout, nm, rect, ring, riser, spice_cards, strap, via, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "conveyor.spice")
CELL = "conveyor"
GROUND = "VSSA"


def group(units, centre="", split=1, fingers=1, matched=False, array=False, dummies=False, rows=1, anchor=None):
    """A placement entry: name patterns, one kind each, and how their devices are drawn.

    A matched group is mirror-symmetric about its middle, where the centre kinds go. An array is matched and
    draws its units in pairs of fingers around one drain, in one diffusion under one gate, so its devices
    must share gate, source and size. The anchor ("left", "centre" or "right") of one group in a row is
    placed on the block's axis.
    """
    return SimpleNamespace(units=units.split(), centre=centre.split(), split=split, fingers=fingers,
                           matched=matched or array or bool(centre), array=array, dummies=dummies, rows=rows,
                           anchor=anchor)


def row(*groups, flip=False):
    """Groups side by side. A flipped row has its gates below the diffusion and its drains and sources above."""
    return SimpleNamespace(groups=list(groups), flip=flip)


# PLACEMENT
# Sections run from the bottom up, each in its own tap ring tied to its net, and so do the rows in a section.
# Anchors line up the devices of the critical nets across the rows.
SECTIONS = [
    ("output", "ntap", "VDDA", [
        row(group("XRS*", array=True, dummies=True),
            group("XIS* XRP*", centre="XREF*", array=True, dummies=True, anchor="right"),
            group("XPA XPB", split=2, fingers=2, matched=True, dummies=True), flip=True),
    ]),
    ("nmos", "ptap", "VSSA", [
        row(group("XSINK XCOPY", split=4, array=True, dummies=True), group("XDIODE"),
            group("XCASCODE", fingers=2, anchor="right"), group("XOFF_CASC XNB XNA")),
        row(group("XPDI_N XNOR_N? XCLI_N XBOK_N XSWITCH"), group("XOFF_GATE"),
            group("XMI*", centre="XMO*", array=True, dummies=True, anchor="centre")),
    ]),
    ("pair", "ntap", "TAILB", [
        row(group("XPW* XPR*", fingers=2, matched=True, dummies=True, anchor="centre")),
    ]),
    ("tail", "ntap", "VDDA", [
        row(group("XOFF_REF XPDI_P XNOR_P? XCLI_P XBOK_P")),
        row(group("XTB* XTC*", array=True, dummies=True, rows=2, anchor="centre")),
        row(group("XRL*", array=True, dummies=True, anchor="centre")),
    ]),
]
NEAR = ("CASC", "IOUT", "COPY", "GATE")   # critical nets, their tracks nearest their rows in this order

# SPACING (um)
UNIT_GAP = 0.4
GROUP_GAP = 1.0
TRACK_PITCH = 0.55
PART_GAP = 0.1            # extra space between the gate tracks of one row and the S/D tracks of the next
RISER_CLEAR = 0.3         # track centre to device outline: half a via1 pad and the met1 space
ROW_GAP = 0.5
RING_CLEARANCE = 0.7
RING_WIDTH = 0.34
NWELL_MARGIN = 0.18
SECTION_GAP = 1.4         # nwell to nwell needs 1.27
OUTER_CLEARANCE = 1.0
SPINE_PITCH = 0.9
CRITICAL_SPACE = 0.6      # extra space beside the spine of a critical net
HALF_PAD = 0.16
SD_LENGTH = 0.29


# SCHEMATIC
def read_schematic(path, top):
    """Ports of subcircuit top and every transistor in it, with the stage subcircuits flattened."""
    lines = spice_cards(path)

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = SimpleNamespace(ports=words[2:], cards=[])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.cards.append(words)
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top} in {path}")

    parts, owners = [], {}

    def expand(name, nets, path):
        for words in subcircuits[name].cards:
            if not words[0].upper().startswith("X"):
                raise ValueError(f"{words[0]}: only kit MOSFETs and stage subcircuits can be drawn")
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            model = words[split - 1]
            pins = [nets.get(pin, pin) for pin in words[1:split - 1]]
            for pin in words[1:split - 1]:
                if pin not in nets and owners.setdefault(pin, path) != path:
                    raise ValueError(f"net {pin} is internal to two stages; rename one")
            if model in subcircuits:
                expand(model, dict(zip(subcircuits[model].ports, pins)), f"{path}/{words[0]}")
                continue
            if not re.search(r"__[np]fet_01v8$", model) or len(pins) != 4:
                raise ValueError(f"{words[0]}: {model} is not a MOSFET that this script draws")
            values = dict(word.lower().split("=", 1) for word in words[split:])
            if any(float(values.get(key, 1)) != 1 for key in ("m", "mult", "nf")):
                raise ValueError(f"{words[0]}: draw multipliers as separate instances")
            drain, gate, source, body = pins
            parts.append(SimpleNamespace(name=words[0].upper(), kind="pfet" if "pfet" in model else "nfet",
                                         w=float(values["w"]), l=float(values["l"]),
                                         drain=drain, gate=gate, source=source, body=body))

    # internal nets keep their stage names, which the placement table uses
    expand(top, {port: port for port in subcircuits[top].ports}, "")
    names = [part.name for part in parts]
    if len(set(names)) != len(names):
        raise ValueError("device names repeat across the stage subcircuits")
    return subcircuits[top].ports, parts


def natural(name):
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", name)]


# UNITS
# A drawn device is a diffusion with its strips' nets listed left to right, and one gate net.
def device(kind, w, l, strips, gate, dummy=False):
    return SimpleNamespace(kind=kind, w=w, l=l, fingers=len(strips) - 1, strips=strips, gate=gate, dummy=dummy)


def take(parts, patterns):
    """Remove and return the parts matching each pattern, one list for each, in natural name order."""
    kinds = []
    for pattern in patterns:
        found = sorted((part for part in parts if fnmatch.fnmatchcase(part.name, pattern)),
                       key=lambda part: natural(part.name))
        if not found:
            raise ValueError(f"no device matches {pattern}")
        for part in found:
            parts.remove(part)
        kinds.append(found)
    return kinds


def centroid(kinds, centre=()):
    """Mirror-symmetric order: each kind spread evenly over the left half and mirrored on the right."""
    slots, middle = [], []
    for index, units in enumerate(kinds):
        half = len(units) // 2
        if len(units) % 2:
            middle.append(units[half])
        for k in range(half):
            slots.append(((k + 0.5) / half, index, units[k], units[len(units) - 1 - k]))
    slots.sort(key=lambda slot: slot[:2])
    return [slot[2] for slot in slots] + middle + list(centre) + [slot[3] for slot in reversed(slots)]


def units(spec, parts):
    """The devices of one group, one list for each row that it fills."""
    kinds = take(parts, spec.units)
    centre = take(parts, spec.centre)

    if spec.array:
        members = [part for kind in kinds + centre for part in kind]
        first = members[0]
        if any((part.gate, part.source, part.w, part.l) != (first.gate, first.source, first.w, first.l)
               for part in members):
            raise ValueError(f"{first.name}: an array needs one gate, source and size")
        # each cell is two fingers around a drain, so the last finger of a kind with an odd count is drawn
        # on its own after the array
        cells, lone = [], []
        for kind in kinds + centre:
            fingers = [part for part in kind for _ in range(spec.split)]
            cells.append([part.drain for part in fingers[1::2]])
            if len(fingers) % 2:
                lone.append(fingers[-1].drain)
        order = centroid(cells[:len(kinds)], centroid(cells[len(kinds):]))
        width = nm(first.w / spec.split) / 1000
        rows = []
        for drains in chunk(order, spec.rows):
            strips = [first.source]
            for drain in drains:
                strips += [drain, first.source]
            rows.append([device(first.kind, width, first.l, strips, first.gate)])
        rows[-1] += [device(first.kind, width, first.l, [first.source, drain], first.gate) for drain in lone]
    else:
        pieces = [[piece for part in kind for piece in split_part(part, spec.split, spec.fingers)]
                  for kind in kinds + centre]
        if spec.matched:
            order = centroid(pieces[:len(kinds)], centroid(pieces[len(kinds):]))
        else:
            order = [piece for kind in pieces for piece in kind]
        rows = chunk(order, spec.rows)

    if spec.dummies:
        rows = [[dummy_like(row[0])] + row + [dummy_like(row[-1])] for row in rows]
    return rows


def split_part(part, split, fingers):
    width = nm(part.w / (split * fingers)) / 1000
    strips = [part.source if k % 2 == 0 else part.drain for k in range(fingers + 1)]
    return [device(part.kind, width, part.l, strips, part.gate) for _ in range(split)]


def chunk(sequence, count):
    size = -(-len(sequence) // count)
    return [sequence[k:k + size] for k in range(0, len(sequence), size)]


def dummy_like(unit):
    return device(unit.kind, unit.w, unit.l, [None, None], None, dummy=True)


def build_sections(parts):
    """Sections, each a list of rows, each row a list of groups, each group a list of devices."""
    sections = []
    for name, kind, net, rows in SECTIONS:
        patterns = [pattern for row_spec in rows for spec in row_spec.groups for pattern in spec.units + spec.centre]
        for part in parts:
            if not any(fnmatch.fnmatchcase(part.name, pattern) for pattern in patterns):
                continue
            if part.kind != ("nfet" if kind == "ptap" else "pfet"):
                raise ValueError(f"{part.name}: a {part.kind} in the {name} section")
            if part.body != net:
                raise ValueError(f"{part.name}: body {part.body}, drawn in a well on {net}")
        drawn = []
        for row_spec in rows:
            arranged = [units(spec, parts) for spec in row_spec.groups]
            if len(arranged) > 1 and any(len(group_rows) > 1 for group_rows in arranged):
                raise ValueError("a group that fills several rows must have its rows to itself")
            for index in range(len(arranged[0])):
                entries = [SimpleNamespace(devices=group_rows[index], anchor=spec.anchor)
                           for spec, group_rows in zip(row_spec.groups, arranged)]
                drawn.append(SimpleNamespace(entries=entries, flip=row_spec.flip))
        sections.append(SimpleNamespace(name=name, kind=kind, net=net, rows=drawn))
    if parts:
        raise ValueError("no place for " + " ".join(part.name for part in parts))
    return sections


# ROWS
def unit_width(unit):
    return nm(unit.fingers * (unit.l + SD_LENGTH) + SD_LENGTH) / 1000


def row_offsets(row):
    """Left edge of every group and right edge of the row, from the axis at the anchor or the row's centre."""
    widths = [sum(unit_width(unit) for unit in entry.devices) + UNIT_GAP * (len(entry.devices) - 1)
              for entry in row.entries]
    lefts, x = [], 0
    for width in widths:
        lefts.append(x)
        x += width + GROUP_GAP
    anchored = [index for index, entry in enumerate(row.entries) if entry.anchor]
    if anchored:
        entry = row.entries[anchored[0]]
        axis = lefts[anchored[0]] + widths[anchored[0]] * {"left": 0, "centre": 0.5, "right": 1}[entry.anchor]
    else:
        axis = (x - GROUP_GAP) / 2
    return [nm(left - axis) / 1000 for left in lefts], nm(lefts[-1] + widths[-1] - axis) / 1000


def place_row(cell, row, y, rail):
    """Draw a row with the lower edge of its outline at y, and one implant over all of its diffusions.

    The row is drawn upright in a cell of its own, then flattened into cell, mirrored if it is flipped.
    """
    layout = cell.layout()
    upright = layout.create_cell("row")
    placed = []
    lefts, _ = row_offsets(row)
    for left, entry in zip(lefts, row.entries):
        x = left
        for unit in entry.devices:
            drawn = mosfet(upright, unit.kind, unit.w, unit.l, x, 0, unit.fingers, dummy=unit.dummy)
            drawn.unit = unit
            drawn.strips = [None] * (unit.fingers + 1)
            drawn.strips[0::2], drawn.strips[1::2] = drawn.source, drawn.drain
            drawn.nets = [rail] * len(unit.strips) if unit.dummy else unit.strips
            for net, strip in zip(drawn.nets, drawn.strips):
                if not unit.dummy and net == unit.gate:
                    strap_diode(upright, drawn, strip)
            placed.append(drawn)
            x += unit_width(unit) + UNIT_GAP
    left = min(drawn.diff.left for drawn in placed)
    right = max(drawn.diff.right for drawn in placed)
    top = max(drawn.diff.top for drawn in placed)
    if placed[0].kind == "nfet":
        rect(upright, "nsdm", left - 0.125, -0.125, right + 0.125, top + 0.125)
    else:
        rect(upright, "psdm", left - 0.125, -0.125, right + 0.125, top + 0.125)
        rect(upright, "nwell", left - NWELL_MARGIN, -NWELL_MARGIN, right + NWELL_MARGIN, top + NWELL_MARGIN)

    bottom = min(drawn.box.bottom for drawn in placed)
    height = max(drawn.box.top for drawn in placed)
    shift = y + height if row.flip else y - bottom
    trans = DTrans(DTrans.M0 if row.flip else DTrans.R0, DVector(0, nm(shift) / 1000))
    cell.insert(DCellInstArray(upright.cell_index(), trans)).flatten()
    layout.delete_cell(upright.cell_index())
    for drawn in placed:
        drawn.strips = [strip.transformed(trans) for strip in drawn.strips]
        drawn.gate = drawn.gate.transformed(trans)
        drawn.box = drawn.box.transformed(trans)
    return placed


def strap_diode(cell, drawn, strip):
    """Join a drain strip to its own gate pad on met1."""
    gate = drawn.gate
    rect(cell, "met1", min(gate.left, strip.left), gate.bottom, max(gate.right, strip.right), gate.top)
    rect(cell, "met1", strip.left, strip.bottom, strip.right, gate.top)


def pins(drawn, flip):
    """(side, net, met1 box) of every terminal that needs a track, side being "up" or "down" from the row."""
    sides = ("up", "down") if flip else ("down", "up")
    if drawn.unit.dummy:
        return [(sides[0], drawn.nets[0], drawn.strips[0])]
    found = [(sides[0], net, strip) for net, strip in zip(drawn.nets, drawn.strips) if net != drawn.unit.gate]
    return found + [(sides[1], drawn.unit.gate, drawn.gate)]


# FLOORPLAN
# Channel k lies below row k. Its lower tracks serve the row below, its upper tracks the row above.
def plan_section(section, scratch):
    """Row heights and track heights of one section, from its own lower edge at 0."""
    section.channels = [{"lower": [], "upper": []} for _ in range(len(section.rows) + 1)]
    section.heights = []
    for index, row in enumerate(section.rows):
        placed = place_row(scratch, row, 0, section.net)
        section.heights.append(max(drawn.box.top for drawn in placed))
        for side, net, _ in (pin for drawn in placed for pin in pins(drawn, row.flip)):
            channel = section.channels[index + 1]["lower"] if side == "up" else section.channels[index]["upper"]
            if net not in channel:
                channel.append(net)
    section.left = min(row_offsets(row)[0][0] for row in section.rows)
    section.right = max(row_offsets(row)[1] for row in section.rows)

    section.row_y, section.track_y = [], {}
    y, top = HALF_PAD, None
    for index, channel in enumerate(section.channels):
        shared = set(channel["lower"]) & set(channel["upper"])
        lower = sorted(channel["lower"], key=lambda net: (net in shared, rank(net), net))
        upper = sorted(channel["upper"], key=lambda net: (net not in shared, -rank(net), net))
        if top is not None:
            y = top + (RISER_CLEAR if lower or upper else ROW_GAP)
        for net in lower:
            section.track_y[index, "lower", net] = y
            y += TRACK_PITCH
        if lower and upper:
            y += PART_GAP
        for net in upper:
            section.track_y[index, "upper", net] = y
            y += TRACK_PITCH
        last = y - TRACK_PITCH
        if index < len(section.rows):
            section.row_y.append(nm(last + RISER_CLEAR if lower or upper else y) / 1000)
            top = section.row_y[-1] + section.heights[index]
        else:
            section.height = last + HALF_PAD if lower or upper else top


def rank(net):
    """Nearness of a net's track to its row: 0 is nearest."""
    return NEAR.index(net) if net in NEAR else len(NEAR)


def spine_positions(wanted, left, right):
    """Met3 spine x for each net, as near its wanted x as the spines whose heights overlap allow.

    The critical nets are placed first, and other spines keep a wider space from them.
    """
    placed = {}
    for net in sorted(wanted, key=lambda net: (net not in NEAR, wanted[net][0])):
        x0, low, high = wanted[net]
        for step in range(4000):
            x = x0 + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            if left <= x <= right and all(
                    abs(x - other_x) >= SPINE_PITCH + (CRITICAL_SPACE if other in NEAR or net in NEAR else 0)
                    or high + SPINE_PITCH < other_low or low > other_high + SPINE_PITCH
                    for other, (other_x, other_low, other_high) in placed.items()):
                placed[net] = (nm(x) / 1000, low, high)
                break
        else:
            raise ValueError(f"no room for the spine of {net}")
    return {net: value[0] for net, value in placed.items()}


def shortest_join(spans):
    """The x that adds the least track length when every span (left, right) is stretched to reach it."""
    ends = sorted(x for span in spans for x in span)
    return min(ends, key=lambda x: (sum(max(0, left - x, x - right) for left, right in spans),
                                    abs(x - statistics.median(ends))))


# DRAWING
def draw(ports, sections):
    layout, cell = new_layout(CELL)
    scratch = layout.create_cell("scratch")
    for section in sections:
        plan_section(section, scratch)
    layout.delete_cell(scratch.cell_index())

    # sections and their rings, bottom up
    y = 0
    for section in sections:
        margin = RING_CLEARANCE + RING_WIDTH + (NWELL_MARGIN if section.kind == "ntap" else 0)
        section.base = y + margin
        box = DBox(section.left, section.base, section.right, section.base + section.height)
        section.ring = ring(cell, section.kind, box, RING_CLEARANCE)
        y = section.base + section.height + margin + SECTION_GAP
    extent = DBox()
    for section in sections:
        extent += section.ring.well or section.ring.box
    outer = ring(cell, "ptap", extent, OUTER_CLEARANCE)

    # devices and their pins
    tracks = {}
    for section in sections:
        for index, row in enumerate(section.rows):
            for drawn in place_row(cell, row, section.base + section.row_y[index], section.net):
                for side, net, box in pins(drawn, row.flip):
                    key = (section.name, index + 1, "lower", net) if side == "up" else \
                        (section.name, index, "upper", net)
                    tracks.setdefault(key, []).append(box)
    heights = {}
    for section in sections:
        for (channel, part, net), y in section.track_y.items():
            heights[section.name, channel, part, net] = nm(section.base + y) / 1000

    # spines join the tracks of a net that no ring joins
    rings = {section.name: section for section in sections}
    wanted = {}
    for net in sorted({key[3] for key in tracks}):
        keys = [key for key in tracks if key[3] == net]
        joined = {"outer" if net == GROUND else key[0] if rings[key[0]].net == net else key for key in keys}
        if len(joined) > 1:
            spans = [(min(box.center().x for box in tracks[key]), max(box.center().x for box in tracks[key]))
                     for key in keys]
            ys = [heights[key] for key in keys]
            wanted[net] = (shortest_join(spans), min(ys), max(ys))
    spines = spine_positions(wanted, extent.left, extent.right)

    # tracks on met2, tied to their rings and spines
    for key, boxes in tracks.items():
        name, _, _, net = key
        y = heights[key]
        xs = [riser(cell, box, y).x for box in boxes]
        if net == rings[name].net:
            xs.append(via(cell, rings[name].ring.sides["left"].center().x, y).x)
        if net == GROUND:
            xs.append(via(cell, outer.sides["left"].center().x, y).x)
        if net in spines:
            xs.append(via(cell, spines[net], y, "met2", "met3").x)
        strap(cell, "met2", (min(xs), y), (max(xs), y))

    # spines on met3
    for net, x in spines.items():
        ys = [heights[key] for key in tracks if key[3] == net]
        strap(cell, "met3", (x, min(ys)), (x, max(ys)))

    # port labels, on the lowest track of each port
    for port in ports:
        keys = sorted((key for key in tracks if key[3] == port), key=lambda key: heights[key])
        if not keys:
            raise ValueError(f"port {port} has no terminal in the block")
        box = min(tracks[keys[0]], key=lambda box: box.center().x)
        label(cell, "met2", box.center().x, heights[keys[0]], port)
    return layout


def main():
    ports, parts = read_schematic(SCHEMATIC, CELL)
    layout = draw(ports, build_sections(parts))
    write(layout, sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", f"{CELL}.gds"))


if __name__ == "__main__":
    main()
