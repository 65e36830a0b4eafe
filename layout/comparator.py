import fnmatch
import math
import os
import re
import sys
from types import SimpleNamespace

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import IMPLANT, NWELL, label, mosfet, new_layout, nm, rect, ring, riser, spice_cards, strap, via, write  # noqa: E402
from devices import row as unit_row  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "comparator.spice")
CELL = "comparator"
SUPPLY, GROUND = "VDDA", "VSSA"
QUIET = ["IOUT", "GAIN", "GAINB", "TRIP"]   # integrating node and gain chain: thin tracks, kept apart from others

# PLACEMENT
# Name patterns, left to right in each row.
MIRROR_CENTRE = ["XREF*"]             # diode units, nearest the centroid
MIRROR_OUTER = ["XTH*", "XSET_SRC", "XDLP1"]   # threshold, set-point and timer units around them
LOGIC = ["XNFL_PB", "XNFL_PA", "XPDI_P", "XOFF_REF", "XTRIP_P", "XINV_P", "XOFF_OUT", "XCLS", "XCLAMP",   # PMOS segment
         "XGAIN_P",
         "XGAIN_N", "XINV_N", "XTRIP_N", "XPDI_N", "XFSN", "XFSPD", "XNFL_NA", "XNFL_NB"]       # NMOS segment
# The restorer has a band of its own below, so that the trunks of IOUT and GAIN cross none of its tracks.
# Its floor detector stays beside the clamp, because FS carries only 0.3 uA.
RESTORER = ["XCH1", "XCH2", "XRD1", "XRD2", "XRD3", "XRD4", "XRC1", "XRC2", "XRC3", "XRC4", "XRNR_PA", "XRNR_PB",
            "XNA_PA", "XNA_PB", "XIEF_P", "XNF_PA", "XNF_PB", "XIFL2_P", "XIFL1_P", "XIDL_P", "XDLP2",
            "XOLA", "XOLB",                                                                         # PMOS segment
            "XOA", "XOB", "XENS", "XENF", "XTF", "XDLN", "XDLC", "XIDL_N", "XIFL1_N", "XIFL2_N", "XNF_NA",
            "XNF_NB", "XIEF_N", "XNA_NA", "XNA_NB", "XTS", "XRSINK", "XRCN", "XRCO", "XRCS", "XRDS",
            "XRNR_NA", "XRNR_NB", "XVPD",
            "XCD1", "XCD2", "XCD3", "XSET_D", "XCD4", "XCD5", "XCD6", "XCD7", "XJOIN"]             # NMOS segment

# SPACING (um)
UNIT_GAP = 0.4
DEVICE_GAP = 0.5
ROW_SPACE = 0.4
RING_CLEARANCE = 0.7
RING_SPACE = 0.8                      # ring to ring, leaves an nwell margin to a p-tap ring
TAP = 0.34
SEGMENT_GAP = 2 * (RING_CLEARANCE + TAP) + RING_SPACE
OUTER_CLEARANCE = 0.7
TRACK_PITCH = 0.5
TRACK_GAP = 0.2
QUIET_WIDTH = 0.14
PAD_SPACE = 0.8                       # closer pads on one wire are joined at full pad width
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
HALF_VIA = 0.16                       # via1 pad
HALF_PAD = 0.185                      # widest met2 pad, under a via2
HALF_M3 = 0.25                        # met3 pad of a via2, and of a port


def snap(value):
    return nm(value) / 1000


# SCHEMATIC
def read_schematic(path, name):
    """Ports and transistors of one subcircuit."""
    lines = spice_cards(path)

    ports, parts, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            if not words[0].upper().startswith("X") or not re.search(r"[np]fet_01v8$", words[5]):
                raise ValueError(f"{words[0]}: only 1.8 V kit MOSFETs are drawn")
            values = dict(word.lower().split("=", 1) for word in words[6:])
            if any(float(values.get(key, 1)) != 1 for key in ("m", "mult", "nf")):
                raise ValueError(f"{words[0]}: write multiples as separate instances")
            drain, gate, source, body = words[1:5]
            kind = "pfet" if "pfet" in words[5] else "nfet"
            if body != (SUPPLY if kind == "pfet" else GROUND):
                raise ValueError(f"{words[0]}: body on {body}, but every well here is on a rail")
            parts.append(SimpleNamespace(name=words[0], kind=kind, w=float(values["w"]), l=float(values["l"]),
                                         drain=drain, gate=gate, source=source))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, parts


def take(parts, patterns):
    """Remove and return the parts that match, pattern by pattern, in natural name order."""
    def natural(part):
        return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", part.name)]

    taken = []
    for pattern in patterns:
        matched = sorted((part for part in parts if fnmatch.fnmatchcase(part.name, pattern)), key=natural)
        taken += matched
        parts[:] = [part for part in parts if part not in matched]
    return taken


# COMMON CENTROID
def centroid(centre, outer, pitch_x, pitch_y):
    """Rows of a common-centroid array, bottom up, None for a dummy and a dummy at each row end.

    Slots fill in point-symmetric pairs, nearest the middle first, and a group of odd count takes the
    middle slot. Three rows of three then hold two diode and seven threshold units with both centroids
    exactly at the middle.
    """
    total = len(centre) + len(outer)
    rows = 3 if total % 2 else 2
    columns = math.ceil(total / rows)
    if total % 2 and columns % 2 == 0:
        columns += 1
    middle = ((columns - 1) / 2, (rows - 1) / 2)

    def distance(slot):
        return math.hypot((slot[0] - middle[0]) * pitch_x, (slot[1] - middle[1]) * pitch_y), slot

    free = sorted(((c, r) for c in range(columns) for r in range(rows) if (c, r) != middle), key=distance)
    grid = {}
    for group in (centre, outer):
        names = list(group)
        if len(names) % 2 and middle == (round(middle[0]), round(middle[1])) and middle not in grid:
            grid[middle] = names.pop(0)
        while names:
            slot = free.pop(0)
            grid[slot] = names.pop(0)
            twin = (columns - 1 - slot[0], rows - 1 - slot[1])
            if names and twin in free:
                free.remove(twin)
                grid[twin] = names.pop(0)
    return [[None] + [grid.get((c, r)) for c in range(columns)] + [None] for r in range(rows)]


# ROWS
def segments(devices):
    """Runs of neighbouring devices of one kind."""
    runs = []
    for device in devices:
        if runs and runs[-1][0].kind == device.kind:
            runs[-1].append(device)
        else:
            runs.append([device])
    return runs


def draw(cell, row, x, y):
    """Draw one row; every device gets its terminals as (kind, box, net)."""
    if row.mirror:
        unit = next(part for part in row.parts if part)
        placed = unit_row(cell, unit.kind, unit.w, unit.l, [part and part.name for part in row.parts],
                          x, y, gap=UNIT_GAP)
    else:
        placed, position = [], x
        for part in row.parts:
            if placed and placed[-1].kind != part.kind:
                position += SEGMENT_GAP - DEVICE_GAP
            placed.append(mosfet(cell, part.kind, part.w, part.l, position, y))
            position = placed[-1].diff.right + DEVICE_GAP

        # one implant and well over each segment, because its devices differ in height
        for run in segments(placed):
            left, right = run[0].diff.left, run[-1].diff.right
            top = max(device.diff.top for device in run)
            implant, well = IMPLANT / 1000, NWELL / 1000
            rect(cell, "nsdm" if run[0].kind == "nfet" else "psdm",
                 left - implant, y - implant, right + implant, top + implant)
            if run[0].kind == "pfet":
                rect(cell, "nwell", left - well, y - well, right + well, top + well)

    # mirror drains face the middle, which keeps the IOUT tracks short
    middle = outline(device.box for device in placed).center().x
    for device, part in zip(placed, row.parts):
        source, drain = device.source[0], device.drain[0]
        if row.mirror and device.box.center().x > middle + 0.01:
            source, drain = drain, source
        if part is None:
            device.terminals = [("sd", source, SUPPLY if device.kind == "pfet" else GROUND)]
        else:
            device.terminals = [("sd", source, part.source), ("sd", drain, part.drain),
                                ("gate", device.gate, part.gate)]
    return placed


def tied(row, device, kind, net):
    """A logic row's rail terminal, strapped straight down to its own ring."""
    return not row.mirror and kind == "sd" and net == (SUPPLY if device.kind == "pfet" else GROUND)


def pack(spans):
    """Left-edge track assignment: net -> track index, from net -> (left, right).

    Quiet nets come first, each alone on its track and with an empty track after it.
    """
    quiet = [net for net in QUIET if net in spans]
    tracks = {net: 2 * index for index, net in enumerate(quiet)}
    ends = [None, None] * len(quiet)
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        if net in quiet:
            continue
        index = next((i for i, end in enumerate(ends) if end is not None and end + TRACK_GAP <= left), len(ends))
        if index == len(ends):
            ends.append(right)
        ends[index] = right
        tracks[net] = index
    return tracks


def outline(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


# BLOCK
def build(path):
    ports, parts = read_schematic(SCHEMATIC, CELL)
    pool = list(parts)
    centre, outer = take(pool, MIRROR_CENTRE), take(pool, MIRROR_OUTER)
    logic = take(pool, LOGIC)
    restorer = take(pool, RESTORER)
    if pool:
        raise ValueError("not in the placement table: " + " ".join(part.name for part in pool))

    # ROWS, BOTTOM UP
    # The logic band holds the PMOS and NMOS logic side by side, each in its own ring, so that tracks
    # cross between them on met2. The threshold mirror sits above it in one ring.
    scratch_layout, scratch = new_layout("scratch")    # kept, because the cell dies with its layout
    unit = mosfet(scratch, "pfet", centre[0].w, centre[0].l)
    pitch_x, pitch_y = unit.diff.width() + UNIT_GAP, unit.box.height() + ROW_SPACE
    band = SimpleNamespace(parts=logic, mirror=False)
    lower = SimpleNamespace(parts=restorer, mirror=False)
    bands = [lower, band]
    mirror = [SimpleNamespace(parts=line, mirror=True) for line in centroid(centre, outer, pitch_x, pitch_y)]
    rows = bands + mirror

    # terminals, x final, y from the row's diff bottom
    for row in rows:
        row.devices = draw(scratch, row, 0, 0)
        row.width = outline(device.box for device in row.devices).width()
    width = max(row.width for row in rows)
    for row in rows:
        row.x = snap((width - row.width) / 2)
    for row in bands:
        runs = segments(row.devices)
        boundary = (runs[0][-1].box.right + runs[-1][0].box.left) / 2
        row.x = snap(min(max(width / 2 - boundary, 0), width - row.width))
    for row in rows:
        row.devices = draw(scratch, row, row.x, 0)
        row.pins = [(kind, box, net) for device in row.devices for kind, box, net in device.terminals
                    if not tied(row, device, kind, net)]

    # TRUNKS
    # A net that leaves its channel, or is a port, gets one vertical met3 trunk.
    channels = {}
    for row in rows:
        for kind, _, net in row.pins:
            channels.setdefault(net, set()).add((id(row), kind))
    trunked = [net for net in channels if len(channels[net]) > 1 or net in ports]
    trunked += [net for net in (SUPPLY, GROUND) if net not in trunked]
    preferred = {}
    for net in trunked:
        xs = [box.center().x for row in rows for _, box, pin in row.pins if pin == net]
        preferred[net] = sum(xs) / len(xs) if xs else width / 2
    trunk_x, last, previous = {}, 0, None
    for net in sorted(trunked, key=lambda net: preferred[net]):
        pitch = 2 * TRUNK_PITCH if net in QUIET or previous in QUIET else TRUNK_PITCH
        trunk_x[net] = last = max(snap(preferred[net]), snap(last + pitch), TRUNK_PITCH)
        previous = net
    shift = snap(min(0, width - TRUNK_PITCH - last))
    trunk_x = {net: snap(x + shift) for net, x in trunk_x.items()}
    if min(trunk_x.values()) < 0:
        raise ValueError(f"{len(trunk_x)} trunks do not fit across {width:.2f} um")
    upward = {net for row in mirror for _, _, net in row.pins}   # their ports are on the top edge

    # TRACKS
    # Gate tracks run up from the highest gate. Source and drain tracks run up from the bottom of the
    # diff where they all fit inside the lowest one, and down from its top otherwise.
    for row in rows:
        row.tracks, row.stops = {}, {}
        row.low = min(device.box.bottom for device in row.devices)
        row.high = max(device.box.top for device in row.devices)
        for kind in ("sd", "gate"):
            stops = {}
            for pin_kind, box, net in row.pins:
                if pin_kind == kind:
                    stops.setdefault(net, {trunk_x[net]} if net in trunk_x else set()).add(box.center().x)
            indices = pack({net: (min(xs) - HALF_PAD, max(xs) + HALF_PAD) for net, xs in stops.items()})
            lowest = min(device.diff.height() for device in row.devices)
            if kind == "gate":
                start, step = max(device.gate.center().y for device in row.devices), TRACK_PITCH
            elif max(indices.values(), default=0) * TRACK_PITCH <= lowest - 2 * HALF_VIA:
                start, step = HALF_VIA, TRACK_PITCH
            else:
                start, step = lowest - HALF_VIA, -TRACK_PITCH
            for net, index in indices.items():
                row.tracks[kind, net] = snap(start + index * step)
                row.stops[kind, net] = sorted(stops[net])
                row.low = min(row.low, row.tracks[kind, net] - HALF_PAD)
                row.high = max(row.high, row.tracks[kind, net] + HALF_PAD)

    # STACKING
    y = 0
    for row in bands:
        row.y = snap(y - row.low)
        y = row.y + row.high + 2 * (RING_CLEARANCE + TAP) + RING_SPACE
    mirror_bottom = y
    for row in mirror:
        row.y = snap(y - row.low)
        y = row.y + row.high + ROW_SPACE
    mirror_top = y - ROW_SPACE

    # DRAWING
    layout, top = new_layout(CELL)
    for row in rows:
        row.drawn = draw(top, row, row.x, row.y)

    # rings: each band's segments side by side, the mirror above, one ring round the block
    guards = []
    for row in bands:
        row.guards = []
        runs = segments(row.drawn)
        for index, run in enumerate(runs):
            left = 0 if index == 0 else run[0].box.left
            right = width if index == len(runs) - 1 else run[-1].box.right
            box = db.DBox(left, snap(row.y + row.low), right, snap(row.y + row.high))
            row.guards.append(ring(top, "ntap" if run[0].kind == "pfet" else "ptap", box, RING_CLEARANCE))
            for device in run:
                device.guard = row.guards[-1]
        guards += row.guards
    mirror_guard = ring(top, "ntap", db.DBox(0, snap(mirror_bottom), width, snap(mirror_top)), RING_CLEARANCE)
    wells = [guard.well for guard in guards + [mirror_guard] if guard.well]
    outside = ring(top, "ptap", outline(wells + [guard.box for guard in guards + [mirror_guard]]), OUTER_CLEARANCE)
    edge = outside.box

    # An ntap ring shares the nwell of the ring above and joins it on met1, up to the mirror's. A ptap ring
    # joins the ptap ring below, down to the outer ring.
    def above(guard, candidates):
        return next(other for other in candidates if other.kind == guard.kind
                    and other.box.left < guard.box.right and guard.box.left < other.box.right)

    for level, row in enumerate(bands):
        for guard in row.guards:
            if guard.kind == "ntap":
                upper = mirror_guard if level == len(bands) - 1 else above(guard, bands[level + 1].guards)
                left, right = max(guard.box.left, upper.box.left), min(guard.box.right, upper.box.right)
                rect(top, "nwell", max(guard.well.left, upper.well.left), guard.well.bottom,
                     min(guard.well.right, upper.well.right), upper.well.top)
                rect(top, "met1", left, guard.box.top - TAP, right, upper.box.bottom + TAP)
            elif level == 0:
                rect(top, "met1", guard.box.left, outside.inner.bottom - TAP, guard.box.right, guard.box.bottom + TAP)
            else:
                lower_guard = above(guard, bands[level - 1].guards)
                left, right = max(guard.box.left, lower_guard.box.left), min(guard.box.right, lower_guard.box.right)
                rect(top, "met1", left, lower_guard.box.top - TAP, right, guard.box.bottom + TAP)

    # STRAPS AND TRACKS
    for row in rows:
        for device in row.drawn:
            for kind, box, net in device.terminals:
                if tied(row, device, kind, net):
                    rect(top, "met1", box.left, device.guard.inner.bottom - TAP / 2, box.right, box.bottom)
                else:
                    riser(top, box, row.y + row.tracks[kind, net])
        for (kind, net), level in row.tracks.items():
            stops, y = row.stops[kind, net], row.y + level
            strap(top, "met2", (stops[0], y), (stops[-1], y), width=QUIET_WIDTH if net in QUIET else None)
            for left, right in zip(stops, stops[1:]):
                if right - left < PAD_SPACE:
                    rect(top, "met2", left, y - HALF_VIA, right, y + HALF_VIA)

    # TRUNKS AND PORTS
    anchors = {SUPPLY: mirror_guard.sides["top"], GROUND: outside.sides["bottom"]}
    for net, x in trunk_x.items():
        ys = [row.y + level for row in rows for (kind, pin), level in row.tracks.items() if pin == net]
        for level in ys:
            via(top, x, level, "met2", "met3")
        if net in anchors:
            ys.append(snap(anchors[net].center().y))
            via(top, x, ys[-1], "met1", "met3")
        ys.sort()
        for low, high in zip(ys, ys[1:]):
            if high - low < PAD_SPACE:
                rect(top, "met3", x - HALF_M3, low, x + HALF_M3, high)
        if net in ports:
            end = edge.top if net in upward else edge.bottom
            inward = -2 * HALF_M3 if net in upward else 2 * HALF_M3
            ys.append(end)
            rect(top, "met3", x - HALF_M3, min(end, end + inward), x + HALF_M3, max(end, end + inward))
            label(top, "met3", x, end + inward / 2, net)
        strap(top, "met3", (x, min(ys)), (x, max(ys)), width=TRUNK_WIDTH)
    missing = [port for port in ports if port not in trunk_x]
    if missing:
        raise ValueError("ports with nothing to connect: " + " ".join(missing))

    # lower-left corner to the origin
    extent = top.bbox()
    top.transform(db.Trans(-extent.left, -extent.bottom))
    write(layout, path)
    print(f"{CELL}: {extent.width() / 1000:.3f} x {extent.height() / 1000:.3f} um, {len(parts)} devices")


if __name__ == "__main__":
    build(sys.argv[1])
