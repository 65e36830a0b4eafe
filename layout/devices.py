import os
from types import SimpleNamespace

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
}
LABEL_PURPOSE = 5
METALS = ["li1", "met1", "met2", "met3"]
CUTS = {"li1": "mcon", "met1": "via1", "met2": "via2"}  # cut above each metal

# RULES
# All lengths below are integer nanometres on the 5 nm grid.
GRID = 5
CUT_SIZE = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}
CUT_SPACE = {"licon": 170, "mcon": 190, "via1": 170, "via2": 200}
SD_LENGTH = 290        # diff beyond the gate, holds a licon 60 from gate and edge
CONTACT_INSET = 60     # licon from gate and from diff edge
ENDCAP = 130
GATE_GAP = 250         # diff to gate contact bar
BAR_HEIGHT = 330       # poly bar, licon plus 80 above and below
POLY_LICON = 50
NPC_LICON = 100
LI_LICON = 80
M1_MCON_SIDE = 30
M1_MCON_END = 60
M1_MCON_PAD = 290      # met1 pad of an mcon with no via1 above
IMPLANT = 125
NWELL = 180
LI_MIN_LENGTH = 350    # li1 area 0.0561 um2 at 0.17 wide
M1_MIN_LENGTH = 370    # met1 area 0.083 um2 at 0.23 wide
TAP_WIDTH = 340
PAD = {"li1": 330, "met1": 320, "met2": 320, "met3": 500}  # met3 for its 0.24 um2 area
M2_VIA2_PAD = 370      # met2 pad under a via2, 0.085 around it
STRAP_WIDTH = {"li1": 170, "met1": 320, "met2": 320, "met3": 500}


def nm(value):
    """Micrometres to nanometres, rounded to the 5 nm grid."""
    return GRID * round(value * 1000 / GRID)


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def shape(cell, layer, left, bottom, right, top):
    """One rectangle in nanometres, returned as a Box."""
    layout = cell.layout()
    box = db.Box(left, bottom, right, top)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def rect(cell, layer, left, bottom, right, top):
    """One rectangle in micrometres, returned as a DBox."""
    return um(shape(cell, layer, nm(left), nm(bottom), nm(right), nm(top)))


def cuts(cell, layer, left, bottom, right, top):
    """Fill a region with as many cuts as fit, centred, and return their bounding box."""
    size, space = CUT_SIZE[layer], CUT_SPACE[layer]
    if right - left < size or top - bottom < size:
        raise ValueError(f"no room for {layer} in {left}..{right} x {bottom}..{top} nm")
    pitch = size + space
    columns = (right - left + space) // pitch
    rows = (top - bottom + space) // pitch
    x0 = left + (right - left - columns * pitch + space) // 2 // GRID * GRID
    y0 = bottom + (top - bottom - rows * pitch + space) // 2 // GRID * GRID
    for i in range(columns):
        for j in range(rows):
            shape(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return db.Box(x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space)


def point_nm(point):
    """An (x, y) tuple or a DPoint in micrometres, as nanometres."""
    if isinstance(point, db.DPoint):
        point = (point.x, point.y)
    return nm(point[0]), nm(point[1])


def centred(low, high, length):
    """Stretch the span low..high to at least length about its centre, on grid."""
    if high - low >= length:
        return low, high
    extra = (length - (high - low) + 2 * GRID - 1) // (2 * GRID) * GRID
    return low - extra, high + extra


# VIAS AND STRAPS
def via(cell, x, y, bottom="met1", top="met2"):
    """Cuts from metal bottom to metal top at (x, y) um, with a square pad on every metal."""
    cx, cy = nm(x), nm(y)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower in levels[:-1]:
        half = CUT_SIZE[CUTS[lower]] // 2
        shape(cell, CUTS[lower], cx - half, cy - half, cx + half, cy + half)
    for metal in levels:
        half = PAD[metal] // 2
        if metal == "met1" and "met2" not in levels:
            half = M1_MCON_PAD // 2
        if metal == "met2" and "met3" in levels:
            half = M2_VIA2_PAD // 2
        shape(cell, metal, cx - half, cy - half, cx + half, cy + half)
    return db.DPoint(cx / 1000, cy / 1000)


def strap(cell, layer, start, end, width=None):
    """A straight or L-shaped wire between two points (horizontal leg first), covering both ends."""
    half = nm((width or STRAP_WIDTH[layer] / 1000) / 2)
    (x1, y1), (x2, y2) = (point_nm(point) for point in (start, end))
    boxes = []
    if x1 != x2:
        boxes.append(shape(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half))
    if y1 != y2 or not boxes:
        boxes.append(shape(cell, layer, x2 - half, min(y1, y2) - half, x2 + half, max(y1, y2) + half))
    return [um(box) for box in boxes]


def riser(cell, strip, y, x=None, top="met2"):
    """Extend a met1 strip or gate pad vertically to height y and put a via up to met2 (or met3) there.

    The extension is at most a via pad wide, centred on x (default the strip's centre). Vias on neighbouring
    strips of an l=0.15 device must sit at different heights, because their met1 pads would be 0.12 apart.
    """
    centre = nm(strip.center().x if x is None else x)
    half = min(nm(strip.width()), PAD["met1"]) // 2
    level = nm(y)
    shape(cell, "met1", centre - half, min(level, nm(strip.bottom)), centre + half, max(level, nm(strip.top)))
    return via(cell, centre / 1000, y, "met1", top)


def label(cell, layer, x, y, text):
    """Port label on a metal's label purpose, in the cell given (the top cell)."""
    layout = cell.layout()
    index = layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# MOSFET
def mosfet(cell, kind, w, l, x=0, y=0, fingers=1, dummy=False):
    """One nfet or pfet with its lower-left diff corner at (x, y) um and the gate bar above the diff.

    Returns source and drain (lists of vertical met1 strips, even S/D columns being sources), gate (the met1
    pad over the gate contacts, wide enough for a via1 anywhere along it), diff, and box (the outline of diff,
    poly, li1 and met1). All are DBox in um. A dummy has gate, source and drain joined on met1.
    """
    width, length = nm(w), nm(l)
    x0, y0 = nm(x), nm(y)
    pitch = length + SD_LENGTH
    diff_right = x0 + fingers * pitch + SD_LENGTH
    diff_top = y0 + width
    drawn = []

    # diffusion, implant, well
    drawn.append(shape(cell, "diff", x0, y0, diff_right, diff_top))
    implant = "nsdm" if kind == "nfet" else "psdm"
    shape(cell, implant, x0 - IMPLANT, y0 - IMPLANT, diff_right + IMPLANT, diff_top + IMPLANT)
    if kind == "pfet":
        shape(cell, "nwell", x0 - NWELL, y0 - NWELL, diff_right + NWELL, diff_top + NWELL)

    # gate fingers and contact bar
    bar_bottom = diff_top + GATE_GAP
    bar_top = bar_bottom + BAR_HEIGHT
    gates = [x0 + SD_LENGTH + i * pitch for i in range(fingers)]
    for left in gates:
        drawn.append(shape(cell, "poly", left, y0 - ENDCAP, left + length, bar_bottom))
    bar_left, bar_right = centred(gates[0], gates[-1] + length, CUT_SIZE["licon"] + 2 * POLY_LICON)
    drawn.append(shape(cell, "poly", bar_left, bar_bottom, bar_right, bar_top))
    licons = cuts(cell, "licon", bar_left + POLY_LICON, bar_bottom + LI_LICON,
                  bar_right - POLY_LICON, bar_top - LI_LICON)
    shape(cell, "npc", licons.left - NPC_LICON, licons.bottom - NPC_LICON,
          licons.right + NPC_LICON, licons.top + NPC_LICON)
    gate_li = shape(cell, "li1", licons.left - LI_LICON, licons.bottom - LI_LICON,
                    licons.right + LI_LICON, licons.top + LI_LICON)
    mcons = cuts(cell, "mcon", gate_li.left, gate_li.bottom, gate_li.right, gate_li.top)
    pad_half = PAD["met1"] // 2
    centre = mcons.center().y
    left, right = centred(mcons.left - M1_MCON_END, mcons.right + M1_MCON_END, PAD["met1"])
    gate = db.Box(left, centre - pad_half, right, centre + pad_half)

    # source and drain strips
    strips = []
    for k in range(fingers + 1):
        left = x0 + k * pitch + CONTACT_INSET
        right = left + CUT_SIZE["licon"]
        contacts = cuts(cell, "licon", left, y0 + CONTACT_INSET, right, diff_top - CONTACT_INSET)
        low, high = centred(contacts.bottom - LI_LICON, contacts.top + LI_LICON, LI_MIN_LENGTH)
        drawn.append(shape(cell, "li1", left, low, right, high))
        mcon_column = cuts(cell, "mcon", left, low, right, high)
        low, high = centred(mcon_column.bottom - M1_MCON_END, mcon_column.top + M1_MCON_END, M1_MIN_LENGTH)
        strips.append(db.Box(left - M1_MCON_SIDE, low, right + M1_MCON_SIDE, high))

    # met1 terminals
    if dummy:
        gate = db.Box(min(gate.left, strips[0].left), gate.bottom, max(gate.right, strips[-1].right), gate.top)
        for strip in strips:
            shape(cell, "met1", strip.left, strip.bottom, strip.right, gate.top)
    shape(cell, "met1", gate.left, gate.bottom, gate.right, gate.top)
    for strip in strips:
        shape(cell, "met1", strip.left, strip.bottom, strip.right, strip.top)
    drawn += [gate] + strips

    outline = db.Box()
    for box in drawn:
        outline += box
    return SimpleNamespace(
        kind=kind, w=w, l=l, fingers=fingers, dummy=dummy,
        source=[um(box) for box in strips[0::2]],
        drain=[um(box) for box in strips[1::2]],
        gate=um(gate),
        diff=um(drawn[0]),
        box=um(outline),
    )


# ROWS
def row(cell, kind, w, l, names, x=0, y=0, fingers=1, gap=0.4):
    """Identical units side by side at a fixed pitch, one per name, None for a dummy.

    A common implant (and nwell) covers the row, because separate ones would leave gaps narrower than
    their spacing rules.
    """
    devices = []
    position = nm(x)
    for name in names:
        device = mosfet(cell, kind, w, l, position / 1000, y, fingers, dummy=name is None)
        device.name = name
        devices.append(device)
        position += nm(device.diff.width()) + nm(gap)
    first, last = devices[0].diff, devices[-1].diff
    implant = "nsdm" if kind == "nfet" else "psdm"
    shape(cell, implant, nm(first.left) - IMPLANT, nm(first.bottom) - IMPLANT,
          nm(last.right) + IMPLANT, nm(last.top) + IMPLANT)
    if kind == "pfet":
        shape(cell, "nwell", nm(first.left) - NWELL, nm(first.bottom) - NWELL,
              nm(last.right) + NWELL, nm(last.top) + NWELL)
    return devices


def bounds(devices):
    outline = db.DBox()
    for device in devices:
        outline += device.box
    return outline


# GUARD RINGS
def ring(cell, kind, box, clearance=0.7):
    """A closed tap ring at clearance um around box, contacted up to met1.

    Kind "ptap" (psdm) goes around an NMOS group, "ntap" (nsdm, with an nwell over the ring and all inside)
    around a PMOS group. Returns the outer tap edge as box, the nwell as well, and the four met1 sides, where
    a strap or a via1 ties the ring to its rail.
    """
    inner = db.Box(nm(box.left - clearance), nm(box.bottom - clearance),
                   nm(box.right + clearance), nm(box.top + clearance))
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    implant = "psdm" if kind == "ptap" else "nsdm"
    margin = TAP_WIDTH + 2 * (CUT_SPACE["licon"] + CUT_SIZE["licon"])
    for name, side in sides.items():
        for layer in ("tap", "li1", "met1"):
            shape(cell, layer, side.left, side.bottom, side.right, side.top)
        grown = side.enlarged(IMPLANT, IMPLANT)
        shape(cell, implant, grown.left, grown.bottom, grown.right, grown.top)

        # cuts stay clear of the corners, where two sides' arrays would meet off pitch
        inset = (TAP_WIDTH - CUT_SIZE["licon"]) // 2
        if name in ("bottom", "top"):
            region = (side.left + margin, side.bottom + inset, side.right - margin, side.top - inset)
        else:
            region = (side.left + inset, side.bottom + margin, side.right - inset, side.top - margin)
        cuts(cell, "licon", *region)
        cuts(cell, "mcon", *region)
    well = None
    if kind == "ntap":
        grown = outer.enlarged(NWELL, NWELL)
        well = um(shape(cell, "nwell", grown.left, grown.bottom, grown.right, grown.top))
    return SimpleNamespace(kind=kind, box=um(outer), inner=um(inner), well=well,
                           sides={name: um(side) for name, side in sides.items()})


# OUTPUT
def write(layout, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(path)


# SCHEMATIC
def spice_cards(path):
    """Lines of a SPICE file with comments dropped and continuation lines joined."""
    lines = []
    for text in open(path):
        text = text.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.startswith("*"):
            lines.append(text)
    return lines
