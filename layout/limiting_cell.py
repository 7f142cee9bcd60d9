# ============================================================================
# limiting_cell.py        gdstk layout of the limiting cell
# ============================================================================
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import gdstk
import klayout.db as kdb

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes and removes fixed file names in the
# temporary folder while it loads, so two runs at once (the fault copies of
# sign-off) break each other. Each run loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="limiting_cell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = Path("build/gds")

# ----------------------------------------------------------------------------
# Sizes, one row for each instance of circuits/limiting_cell.sp
# ----------------------------------------------------------------------------
#           instance   device   w (um)   l (um)    ng
SIZES = {
    "XMP1a": ("nmos",     32,     0.13,      8),
    "XMP1b": ("nmos",     32,     0.13,      8),
    "XMT1":  ("nmos",   1200,     0.5,     240),
    "XRT1a": ("rppd",      4,     1.475,     1),
    "XRB1a": ("rppd",      4,     2.21,      1),
    "XML1a": ("pmos",     76,     0.13,     16),
    "XRT1b": ("rppd",      4,     1.475,     1),
    "XRB1b": ("rppd",      4,     2.21,      1),
    "XML1b": ("pmos",     76,     0.13,     16),
    "XMP2a": ("nmos",     32,     0.13,      8),
    "XMP2b": ("nmos",     32,     0.13,      8),
    "XMT2":  ("nmos",   1200,     0.5,     240),
    "XRT2a": ("rppd",      4,     1.61,      1),
    "XRB2a": ("rppd",      4,     2.41,      1),
    "XML2a": ("pmos",     72,     0.13,     16),
    "XRT2b": ("rppd",      4,     1.61,      1),
    "XRB2b": ("rppd",      4,     2.41,      1),
    "XML2b": ("pmos",     72,     0.13,     16),
    "XMP3a": ("nmos",     32,     0.13,      8),
    "XMP3b": ("nmos",     32,     0.13,      8),
    "XMT3":  ("nmos",   1200,     0.5,     240),
    "XRT3a": ("rppd",      4,     1.61,      1),
    "XRB3a": ("rppd",      4,     2.41,      1),
    "XML3a": ("pmos",     72,     0.13,     16),
    "XRT3b": ("rppd",      4,     1.61,      1),
    "XRB3b": ("rppd",      4,     2.41,      1),
    "XML3b": ("pmos",     72,     0.13,     16),
    "XMFa":  ("nmos",      4,     0.13,      2),
    "XMFb":  ("nmos",      4,     0.13,      2),
    "XMTF":  ("nmos",     75,     0.5,      15),
    "XMS":   ("pmos",     80,     0.5,      16),
    "XMSF":  ("nmos",     20,     0.5,       4),
    "XRU":   ("rppd",    0.5,     153.7,     1),
    "XMA":   ("nmos",    0.8,     0.13,      1),
    "XRD":   ("rppd",    0.5,     3.34,      1),
    "XMAF":  ("nmos",     65,     0.5,      13),
}

# The first cell of the channel differs only in its input pair, which the
# 50 ohm source alone drives (circuits/limiting_cell_input.sp).
VARIANTS = {
    "limiting_cell":       {},
    "limiting_cell_input": {"XMP1a": ("nmos", 48, 0.26, 12), "XMP1b": ("nmos", 48, 0.26, 12)},
}

# ----------------------------------------------------------------------------
# Layers and rule values (um)
# ----------------------------------------------------------------------------
LAYER = {
    "activ": (1, 0),   "poly": (5, 0),   "cont": (6, 0),   "m1": (8, 0),
    "psd":   (14, 0),  "nwell": (31, 0), "via1": (19, 0),  "m2": (10, 0),
    "via2":  (29, 0),  "m3": (30, 0),    "via3": (49, 0),  "m4": (50, 0),
    "via4":  (66, 0),  "m5": (67, 0),    "topvia1": (125, 0), "topmetal1": (126, 0),
    "body":  (128, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
PIN = 2
TEXT = 25

GRID        = 0.005
CUT         = 0.19     # via1 to via3
PAD         = 0.29     # metal around a cut where a wire meets it
STACK_PAD   = 0.39     # lone pad between two cuts, for the minimum area
CONTACT     = 0.16
WIRE        = 0.3      # signal wires on metal2 to metal4
STRAP       = 0.4      # source and drain straps
WIDE_STRAP  = 0.8      # straps that carry a tail current
LOAD_WIRE   = 0.6      # wires in series with a load
RISER       = {"XMT1": 3.0, "XMT2": 5.0, "XMT3": 5.0, "XMTF": 1.2}   # tail risers on metal4
SOURCE      = 1.6      # source straps of the stage pairs, three cuts a stripe
SPINE       = 0.6      # supply and bias spines on metal3
TIE         = 0.6      # substrate tie strips
WELL_TIE    = 1.0      # n-well tie strips, for the buried-layer width
WELL_MARGIN = 0.31     # n-well around a PMOS active
BAR_NEAR    = 0.38     # gate bar, from the active edge
BAR_FAR     = 0.72
HEAD        = 0.61     # rppd body to the edge of its implant, either end
RES_PITCH   = 1.4      # resistor segments side by side, salicide block space included
TAIL_GAP    = 0.9      # pair edge to its tail riser
CUT_PITCH   = 0.48     # cuts of a strap's via row
CLEARANCE   = 0.3      # strap segment to a wire of another net
TOP_CUT     = 0.42     # topvia1, its space and its topmetal1 enclosure
VDD_TRUNK   = 4.0      # metal5 vdd trunk on the right edge
VSS_TRUNK   = 25.0     # topmetal1 vss trunk on the left edge, under the 30 um slit limit
LINK_GAP    = 1.0      # riser to the next link


def snap(value):
    return round(value / GRID) * GRID


def centre(span):
    return (span[0] + span[1]) / 2


# ----------------------------------------------------------------------------
# Kit devices, one PCell call each
# ----------------------------------------------------------------------------
KLAYOUT = kdb.Layout()
KLAYOUT.technology_name = "sg13g2"
CELLS = {}


class Device:
    def __init__(self, kind, **parameters):
        text = {key: f"{value}u" if key in ("w", "l") else str(value) for key, value in parameters.items()}
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in text.items()).replace(".", "p")
        if name not in CELLS:
            CELLS[name] = convert(KLAYOUT.create_cell(kind, "SG13_dev", text), name)
        self.cell, self.box, self.stripes, self.gates = CELLS[name]
        self.width = self.box[2] - self.box[0]
        self.height = self.box[3] - self.box[1]


def convert(source, name):
    cell = gdstk.Cell(name)
    for index in KLAYOUT.layer_indexes():
        info = KLAYOUT.get_info(index)
        shapes = source.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                points = [(point.x * KLAYOUT.dbu, point.y * KLAYOUT.dbu) for point in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, info.layer, info.datatype))
            shapes.next()
    # a MIM capacitor has neither active nor body, so its box is the bottom plate
    active = merged(source, "activ") or merged(source, "body") or merged(source, "m5")
    return cell, active[0], merged(source, "m1"), merged(source, "poly")


def merged(source, layer):
    region = kdb.Region(source.begin_shapes_rec(KLAYOUT.layer(*LAYER[layer])))
    region.merge()
    boxes = [polygon.bbox().to_dtype(KLAYOUT.dbu) for polygon in region.each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def mos(name, fingers=None):
    kind, w, l, ng = SIZES[name]
    count = fingers or ng
    return Device(kind, w=snap(w / ng * count), l=l, ng=count)


def resistor(w, l):
    return Device("rppd", w=snap(w), l=snap(l), b=0)


def tie(kind, length, height):
    return Device(kind, w=snap(length), l=snap(height))


# ----------------------------------------------------------------------------
# Drawing in a frame that may be mirrored about the axis
# ----------------------------------------------------------------------------
class Frame:
    def __init__(self, cell, flip=1):
        self.cell, self.flip = cell, flip

    def point(self, x, y):
        return (snap(x), snap(self.flip * y))

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        number, kind = LAYER[layer]
        if a != c and b != d:
            self.cell.add(gdstk.rectangle((min(a, c), min(b, d)), (max(a, c), max(b, d)),
                                          number, kind if datatype is None else datatype))

    def place(self, device, x, y):
        origin = self.point(x - device.box[0], y - device.box[1])
        self.cell.add(gdstk.Reference(device.cell, origin, x_reflection=self.flip < 0))

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.square(f"via{level + 1}", x, y, CUT)
        for level in range(first, last + 1):
            self.square(METALS[level], x, y, PAD if level in (first, last) else STACK_PAD)

    def via_array(self, x, y, low, high, columns=2, rows=2):
        pitch = CUT + (0.29 if min(columns, rows) > 3 else 0.22)
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            for column in range(columns):
                for row in range(rows):
                    self.square(f"via{level + 1}", x + (column - (columns - 1) / 2) * pitch,
                                y + (row - (rows - 1) / 2) * pitch, CUT)
        half_x = ((columns - 1) * pitch + CUT) / 2 + 0.06
        half_y = ((rows - 1) * pitch + CUT) / 2 + 0.06
        for level in range(first, last + 1):
            self.rect(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, x, y, text):
        self.square(layer, x, y, 0.2)
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=PIN)
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=LAYER[layer][0], texttype=TEXT))


# ----------------------------------------------------------------------------
# Placed devices and their wiring
# ----------------------------------------------------------------------------
class Placed:
    def __init__(self, frame, device, x, y):
        self.frame, self.device, self.x, self.y = frame, device, x, y
        frame.place(device, x, y)
        left, bottom, _, top = device.box
        self.stripes = [x + centre(box[0::2]) - left for box in device.stripes
                        if box[1] <= bottom + 1e-6 and box[3] >= top - 1e-6]
        self.gates = [(x + box[0] - left, x + box[2] - left) for box in device.gates]
        self.top = y + device.height
        self.right = x + device.width
        self.middle = y + device.height / 2

    def gate_bar(self, fingers, side, reach=None):
        frame = self.frame
        edge = self.y if side < 0 else self.top
        near, far = edge + side * BAR_NEAR, edge + side * BAR_FAR
        middle = (near + far) / 2
        chosen = [self.gates[index] for index in fingers]
        for x0, x1 in chosen:
            frame.rect("poly", x0, edge + side * 0.18, x1, near)
        frame.rect("poly", chosen[0][0] - 0.085, near, chosen[-1][1] + 0.085, far)
        for gate in chosen:
            frame.square("cont", centre(gate), middle, CONTACT)
        low, high = centre(chosen[0]) - CONTACT / 2, centre(chosen[-1]) + CONTACT / 2
        if reach is not None:
            low, high = min(low, reach - PAD / 2), max(high, reach + PAD / 2)
        frame.rect("m1", low, middle - 0.13, high, middle + 0.13)
        return middle

    def strap(self, stripes, y, reach=(), width=STRAP):
        xs = [self.stripes[index] for index in stripes]
        offsets = cut_rows(width)
        for x in xs:
            self.frame.rect("m1", x - 0.105, y + offsets[0] - PAD / 2, x + 0.105, y + offsets[-1] + PAD / 2)
            for offset in offsets:
                self.frame.square("via1", x, y + offset, CUT)
        ends = xs + list(reach)
        self.frame.rect("m2", min(ends) - 0.2, y - width / 2, max(ends) + 0.2, y + width / 2)

    def extend(self, stripes, y):
        edge = self.top if y > self.top else self.y
        for index in stripes:
            self.frame.rect("m1", self.stripes[index] - 0.08, edge, self.stripes[index] + 0.08, y)

    def straps(self):
        inset = max(0.35, 0.15 * self.device.height)
        return self.y + inset, self.top - inset

    def sources(self):
        return list(range(0, len(self.stripes), 2))

    def drains(self):
        return list(range(1, len(self.stripes), 2))

    def all_gates(self):
        return range(len(self.gates))


def dummy_gate(frame, device, finger, stripe, side):
    """Gate contact of a dummy finger, joined to one of its own stripes."""
    edge = device.y if side < 0 else device.top
    near, far = edge + side * BAR_NEAR, edge + side * BAR_FAR
    middle = (near + far) / 2
    x0, x1 = device.gates[finger]
    x = centre((x0, x1))
    frame.rect("poly", x0, edge + side * 0.18, x1, near)
    frame.rect("poly", x - 0.15, near, x + 0.15, far)
    frame.square("cont", x, middle, CONTACT)
    outer = device.stripes[stripe]
    frame.rect("m1", min(outer, x) - 0.08, middle - 0.13, max(outer, x) + 0.08, middle + 0.13)
    frame.rect("m1", outer - 0.08, min(edge, middle), outer + 0.08, max(edge, middle))


class PlacedResistor:
    def __init__(self, frame, device, x, y):
        frame.place(device, x, y)
        heads = sorted(device.stripes, key=lambda box: box[1])
        bottom = device.box[1]
        self.x = x + device.width / 2
        self.bottom = y + centre(heads[0][1::2]) - bottom
        self.top = y + centre(heads[-1][1::2]) - bottom
        self.head_width = heads[0][2] - heads[0][0]
        self.left, self.right = x, x + device.width


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The axis of mirror symmetry is y = 0. The top half carries inn, n1p, n2n
# and outp, so no differential link crosses the axis.
def stage_loads(stage, side):
    letter = {1: "ab", 2: "ba", 3: "ab"}[stage][0 if side > 0 else 1]
    return f"XRT{stage}{letter}", f"XRB{stage}{letter}", f"XML{stage}{letter}"


def devices():
    first = SIZES["XMP1a"]
    assert first == SIZES["XMP1b"] and first[3] % 2 == 0, "the first pair interleaves two-finger units"
    loads = {}
    for stage in (1, 2, 3):
        for side in (1, -1):
            upper, lower, pmos = stage_loads(stage, side)
            loads[(stage, side)] = (resistor(*SIZES[upper][1:3]), resistor(*SIZES[lower][1:3]), mos(pmos))
    return SimpleNamespace(
        first=mos("XMP1a", fingers=2 * first[3] + 2),
        units=first[3],
        pairs={2: (mos("XMP2a"), mos("XMP2b")), 3: (mos("XMP3b"), mos("XMP3a")),
               "f": (mos("XMFa"), mos("XMFb"))},
        loads=loads)


def plan(parts):
    at = SimpleNamespace(vss=0.3, vbn=1.2, vctrl=2.0, start=2.8, pair={}, tail={}, load={}, link={})

    # columns: first stage, feedback, second and third stages
    def load_width(stage):
        return max(upper.width + 1.0 + lower.width + 1.6 + pmos.width + 0.9
                   for (number, _), (upper, lower, pmos) in parts.loads.items() if number == stage)

    def lower_centre(stage, x):
        upper, lower, _ = parts.loads[(stage, 1)]
        return x + upper.width + 1.0 + lower.width / 2

    at.load[1] = at.start
    at.pair[1] = max(at.start + 0.8, lower_centre(1, at.start) - parts.first.width / 2)
    at.tail[1] = at.pair[1] + parts.first.width + TAIL_GAP
    at.join = at.tail[1] + LINK_GAP
    at.feedback_drop = at.join + 0.9
    at.pair["f"] = at.feedback_drop + 0.9
    at.tail["f"] = at.pair["f"] + max(device.width for device in parts.pairs["f"]) + TAIL_GAP
    at.link[2] = at.tail["f"] + LINK_GAP
    for stage in (2, 3):
        width = max(device.width for device in parts.pairs[stage])
        start = at.load[stage - 1] + load_width(stage - 1) + 1.0
        middle = max(at.link[stage] + 0.8 + width / 2, lower_centre(stage, start))
        at.load[stage] = middle - (lower_centre(stage, start) - start)
        at.pair[stage] = middle - width / 2
        at.tail[stage] = at.pair[stage] + width + TAIL_GAP
        at.link[stage + 1] = at.tail[stage] + LINK_GAP
    at.out = at.tail[3] + 0.2
    at.vdd = max(at.load[3] + load_width(3), at.out + 1.0) + 0.6
    at.ring = at.vdd + 1.2

    # heights of the top half
    at.first_height = parts.first.height
    at.pair_y = 1.4
    pair_top = max(parts.first.height / 2 + BAR_FAR,
                   at.pair_y + max(device.height for key in (2, 3, "f") for device in parts.pairs[key]))
    at.feedback = pair_top + 0.6
    at.resistor = at.feedback + 1.6
    at.pmos = at.resistor + 1.0
    at.vctrl_y = at.pmos - (BAR_NEAR + BAR_FAR) / 2
    pmos_height = max(pmos.height for _, _, pmos in parts.loads.values())
    body = max(max(upper.height, lower.height) for upper, lower, _ in parts.loads.values())
    at.ntap = max(at.pmos + pmos_height + 0.9, at.resistor + body + 2.0)
    at.ptap = at.ntap + WELL_TIE + 1.0
    return at


# ----------------------------------------------------------------------------
# First pair, interleaved as ABBA units between two dummy fingers
# ----------------------------------------------------------------------------
def draw_first_pair(top, parts, at):
    frame = Frame(top)
    pair = Placed(frame, parts.first, at.pair[1], -at.first_height / 2)
    pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(parts.units // 2))
    fingers, drains = {"A": [], "B": []}, {"A": [], "B": []}
    for unit, owner in enumerate(pattern):
        fingers[owner] += [2 * unit + 1, 2 * unit + 2]
        drains[owner].append(2 * unit + 2)
    last = 2 * parts.units + 1

    # straps
    at.n1 = at.first_height / 2 - max(0.6, 0.15 * at.first_height)
    sources = [0, last + 1] + list(range(1, last + 1, 2))
    width = min(SOURCE, 2 * (at.n1 - 0.5))
    pair.strap(sources, 0.0, reach=[at.tail[1]], width=width)
    xs = [pair.stripes[index] for index in sources]
    frame.rect("m3", min(xs) - 0.2, -width / 2, at.tail[1] + 0.5, width / 2)
    for offset in cut_rows(width):
        cut_row(frame, "via2", [(min(xs) - 0.2, at.tail[1] - 1.8)], offset)
    pair.strap(drains["B"], at.n1, reach=[at.join])
    pair.strap(drains["A"], -at.n1, reach=[at.join])
    frame.via_array(at.tail[1], 0.0, "m3", "m4", columns=5, rows=5)

    # inputs from the left edge
    for owner, side, name in (("B", +1, "inn"), ("A", -1, "inp")):
        y = pair.gate_bar(fingers[owner], side)
        x = centre(pair.gates[fingers[owner][0]])
        frame.via(x, y, "m1", "m2")
        frame.hwire("m2", 0.15, x, y)
        frame.label("m2", 0.2, y, name)

    # dummy gates tied to their outer stripe, on the tail
    for finger, stripe, side in ((0, 0, -1), (last, last + 1, +1)):
        dummy_gate(frame, pair, finger, stripe, side)


# ----------------------------------------------------------------------------
# One half of the core: feedback device, later pairs, loads and ties
# ----------------------------------------------------------------------------
def draw_half(top, parts, at, side):
    frame = Frame(top, flip=side)
    index = 0 if side > 0 else 1

    # feedback device: first-stage node in, output gate, tail to the axis
    feedback = Placed(frame, parts.pairs["f"][index], at.pair["f"], at.pair_y)
    low, high = feedback.straps()
    frame.vwire("m2", at.join, at.n1, high)
    feedback.strap(feedback.drains(), high, reach=[at.join, at.link[2]])
    feedback.strap(feedback.sources(), low, width=WIDE_STRAP)
    y_gate = feedback.gate_bar(feedback.all_gates(), -1, reach=at.feedback_drop)
    frame.via(at.feedback_drop, y_gate, "m1", "m3")
    frame.vwire("m3", at.feedback_drop, y_gate, at.feedback)
    tail_link(frame, feedback, low, at.tail["f"], WIDE_STRAP)

    # second and third stages
    node = {1: at.n1}
    link = high
    for stage in (2, 3):
        pair = Placed(frame, parts.pairs[stage][index], at.pair[stage], at.pair_y)
        low, high = pair.straps()
        y_gate = pair.gate_bar(pair.all_gates(), -1, reach=at.link[stage])
        frame.via(at.link[stage], y_gate, "m1", "m2")
        frame.vwire("m2", at.link[stage], y_gate, link)
        pair.strap(pair.drains(), high, reach=[at.link[3] if stage == 2 else at.out])
        low = pair.y + SOURCE / 2 + 0.2
        pair.strap(pair.sources(), low, width=SOURCE)
        tail_link(frame, pair, low, at.tail[stage], SOURCE)
        node[stage] = link = high
    frame.label("m2", at.out, node[3], "outp" if side > 0 else "outn")

    for stage in (1, 2, 3):
        draw_loads(frame, parts.loads[(stage, side)], at, stage, node[stage])

    # well tie along the loads
    frame.place(tie("ntap1", at.vdd + 0.3 - at.start, WELL_TIE), at.start, at.ntap)
    frame.rect("m1", at.start, at.ntap + 0.3, at.vdd + 0.3, at.ntap + 0.7)
    frame.via(at.vdd, at.ntap + 0.5, "m1", "m3")


# The source strap of each half runs down to the axis on a metal3 plate,
# since any wire between a half and the node that both halves share would
# degenerate that half alone.
def tail_link(frame, device, low, tail, width):
    xs = [device.stripes[index] for index in device.sources()]
    left, right = min(xs) - 0.2, max(xs) + 0.2
    for offset in cut_rows(width):
        cut_row(frame, "via2", [(left, right)], low + offset)
    frame.rect("m3", left, 0.0, right, low + width / 2)
    frame.rect("m3", left, 0.0, tail + 0.5, WIDE_STRAP / 2)


# A load carries its stage's current through each head, so every head gets
# a row of cuts across its width. One cut there is 9 ohm in series with a
# 280 ohm load.
def head_cuts(frame, resistor, y):
    half = resistor.head_width / 2 - 0.1
    frame.rect("m2", resistor.x - half, y - 0.2, resistor.x + half, y + 0.2)
    cut_row(frame, "via1", [(resistor.x - half, resistor.x + half)], y)


def draw_loads(frame, loads, at, stage, node):
    upper_device, lower_device, pmos_device = loads
    upper = PlacedResistor(frame, upper_device, at.load[stage], at.resistor + HEAD)
    lower = PlacedResistor(frame, lower_device, upper.right + 1.0, at.resistor + HEAD)
    pmos = Placed(frame, pmos_device, lower.right + 1.6 + WELL_MARGIN, at.pmos)
    frame.rect("nwell", pmos.x - WELL_MARGIN, at.pmos - 1.0, pmos.right + WELL_MARGIN, at.ntap)

    # node to the lower resistor
    frame.rect("m2", lower.x - LOAD_WIRE / 2, node - 0.15, lower.x + LOAD_WIRE / 2, lower.bottom)
    head_cuts(frame, lower, lower.bottom)

    # tap: lower resistor top, PMOS drains, upper resistor bottom
    y_strap = min(max(lower.top, pmos.y + 0.35), pmos.top - 0.35)
    x_turn = lower.right + 0.8
    x_gap = upper.right + 0.5
    pmos.strap(pmos.drains(), y_strap, reach=[x_turn])
    frame.vwire("m2", x_turn, y_strap, lower.top)
    frame.hwire("m2", x_gap, x_turn, lower.top, LOAD_WIRE)
    head_cuts(frame, lower, lower.top)
    frame.vwire("m2", x_gap, lower.top, upper.bottom, LOAD_WIRE)
    frame.hwire("m2", upper.x, x_gap, upper.bottom, LOAD_WIRE)
    head_cuts(frame, upper, upper.bottom)

    # supply from the well tie
    frame.rect("m1", upper.x - upper.head_width / 2, upper.top, upper.x + upper.head_width / 2, at.ntap + 0.5)
    pmos.extend(pmos.sources(), at.ntap + 0.5)

    # control voltage
    y_gate = pmos.gate_bar(pmos.all_gates(), -1)
    x_gate = centre(pmos.gates[0])
    frame.square("m1", x_gate, y_gate, PAD)
    frame.via(x_gate, y_gate, "m1", "m3")
    if stage == 3:
        frame.hwire("m3", at.vctrl, x_gate, y_gate)
        frame.via(at.vctrl, y_gate, "m3", "m4")

        # output back to the feedback gate
        frame.via(lower.x, at.feedback, "m2", "m3")
        frame.hwire("m3", at.feedback_drop, lower.x, at.feedback)


# ----------------------------------------------------------------------------
# Current sinks above and below the core
# ----------------------------------------------------------------------------
# Each tail is split evenly between the two banks, in the number of rows
# that gives the smallest cell. The small sinks share one row on top.
def sink_rows(at):
    tails = ("XMT1", "XMT2", "XMT3")
    finger = max(SIZES[key][1] / SIZES[key][3] for key in tails)
    pitch = 0.3 + BAR_FAR + finger + 0.4 + TIE
    best = None
    for pieces in range(1, 6):
        longest = max(mos(key, fingers=math.ceil(SIZES[key][3] / 2 / pieces)).width for key in tails)
        width = max(at.ring + TIE, at.start + longest + 1.0 + TIE)
        area = width * (at.ptap + 3 * pieces * pitch)
        if best is None or area < best[0]:
            best = (area, pieces, width)
    _, pieces, width = best
    at.ring = width - TIE

    rows = {1: [], -1: []}
    for key in tails:
        count = SIZES[key][3]
        for side, share in ((1, math.ceil(count / 2)), (-1, count // 2)):
            for piece in range(pieces):
                rows[side].append([(key, share // pieces + (1 if piece < share % pieces else 0), at.start)])
    row, x = [], at.start
    for key in ("XMSF", "XMTF", "XMAF"):
        width = mos(key).width
        if key == "XMTF":
            x = max(x, at.tail["f"] - width / 2)
        row.append((key, None, x))
        x += width + 1.2
    rows[1].append(row)
    return rows


def draw_sinks(top, at):
    risers = {"XMT1": at.tail[1], "XMT2": at.tail[2], "XMT3": at.tail[3], "XMTF": at.tail["f"]}
    middles, sinks = {}, {}
    at.bank_end, at.strips, at.drain_straps = {}, {}, []
    rows = sink_rows(at)
    for side in (1, -1):
        frame = Frame(top, flip=side)
        strips = [at.ptap]
        y = at.ptap + TIE
        for row in rows[side]:
            placed = [Placed(frame, mos(key, fingers=count), x, y + 0.3 + BAR_FAR) for key, count, x in row]
            for device in placed:
                y_bar = device.gate_bar(device.all_gates(), -1, reach=at.vbn)
            frame.via(at.vbn, y_bar, "m1", "m3")
            strip = max(device.top for device in placed) + 0.4
            for (key, _, _), device in zip(row, placed):
                device.extend(device.sources(), strip + 0.3)
                reach = [risers[key]] if key in risers else []
                device.strap(device.drains(), device.middle, reach=reach, width=WIDE_STRAP)
                if key in risers:
                    xs = [device.stripes[index] for index in device.drains()] + [risers[key]]
                    at.drain_straps.append((side, device.middle, min(xs) - 0.2, max(xs) + 0.2))
                    columns = int((RISER[key] - 0.32) / (CUT + 0.22))
                    frame.via_array(risers[key], device.middle, "m2", "m4", columns=columns, rows=2)
                middles.setdefault(key, []).append(side * device.middle)
                sinks[key] = device
            strips.append(strip)
            y = strip + TIE
        for strip in strips:
            frame.place(tie("ptap1", at.ring - TIE, TIE), TIE, strip)
            frame.rect("m1", 0.0, strip + 0.1, at.ring + TIE, strip + 0.5)
            frame.via(at.vss, strip + 0.3, "m1", "m3")
            frame.via(at.ring + TIE / 2, strip + 0.3, "m1", "m3")
        at.bank_end[side] = y
        at.strips[side] = strips

    # risers from the axis to the tail rows
    frame = Frame(top)
    for key, x in risers.items():
        frame.vwire("m4", x, min(middles[key] + [0.0]), max(middles[key] + [0.0]), RISER[key])
        if key != "XMT1":
            columns = int((RISER[key] - 0.32) / (CUT + 0.29))
            frame.via_array(x, 0.0, "m3", "m4", columns=columns, rows=5)
    frame.vwire("m4", at.vctrl, -at.vctrl_y, at.vctrl_y)
    frame.vwire("m3", at.vdd, -at.ntap - 0.5, at.ntap + 0.5, SPINE)
    return sinks


# ----------------------------------------------------------------------------
# Adaptive source above the sink row
# ----------------------------------------------------------------------------
def draw_adaptive(top, at, sinks):
    frame = Frame(top)
    follower_foot, feedback_tail, adaptive_foot = sinks["XMSF"], sinks["XMTF"], sinks["XMAF"]
    y_row = at.bank_end[1] + 0.6

    # follower in its own well, tied to its source
    follower = Placed(frame, mos("XMS"), at.start + 0.6, y_row + BAR_FAR + 0.4)
    y_well_tie = follower.top + 0.9
    frame.place(tie("ntap1", follower.right - follower.x + 2 * WELL_MARGIN, WELL_TIE),
                follower.x - WELL_MARGIN, y_well_tie)
    frame.rect("nwell", follower.x - WELL_MARGIN, follower.y - BAR_FAR - 0.3,
               follower.right + WELL_MARGIN, y_well_tie)
    follower.extend(follower.sources(), y_well_tie + 0.5)
    y_gate = follower.gate_bar(follower.all_gates(), -1, reach=at.vctrl)
    frame.via(at.vctrl, y_gate, "m1", "m4")
    frame.vwire("m4", at.vctrl, at.vctrl_y, y_gate)

    # sfoot down to the foot switch
    low, _ = follower.straps()
    x_foot = centre((follower_foot.x, follower_foot.right))
    follower.strap(follower.drains(), low, reach=[x_foot])
    follower_foot.strap(follower_foot.drains(), follower_foot.middle, reach=[x_foot], width=WIDE_STRAP)
    frame.via(x_foot, low, "m2", "m3")
    frame.via(x_foot, follower_foot.middle, "m2", "m3")
    frame.vwire("m3", x_foot, follower_foot.middle, low)

    # adaptive transistor, drain to the feedback tail riser
    adaptive = Placed(frame, mos("XMA"), max(at.tail["f"] + 0.6, follower.right + WELL_MARGIN + 1.5),
                      y_row + 1.2)
    y_adaptive_gate = adaptive.gate_bar([0], +1)
    x_source, x_drain = adaptive.stripes
    y_drain, y_source = adaptive.y - 0.35, adaptive.y - 0.95
    adaptive.extend([1], y_drain - PAD / 2)
    adaptive.extend([0], y_source - PAD / 2)
    frame.via(x_drain, y_drain, "m1", "m2")
    frame.via(x_source, y_source, "m1", "m2")
    frame.hwire("m2", at.tail["f"], x_drain, y_drain)
    frame.via(at.tail["f"], y_drain, "m2", "m4")
    frame.vwire("m4", at.tail["f"], feedback_tail.middle, y_drain)

    # degeneration resistor over its foot switch
    degeneration = PlacedResistor(frame, resistor(*SIZES["XRD"][1:3]),
                                  max(adaptive.right + 1.2, adaptive_foot.x + 0.6), y_row + HEAD)
    x_turn = centre((adaptive.right, degeneration.left))
    frame.hwire("m2", x_source, x_turn, y_source)
    frame.vwire("m2", x_turn, y_source, degeneration.top)
    frame.hwire("m2", x_turn, degeneration.x, degeneration.top)
    frame.via(degeneration.x, degeneration.top, "m1", "m2")
    adaptive_foot.strap(adaptive_foot.drains(), adaptive_foot.middle, reach=[degeneration.x], width=WIDE_STRAP)
    frame.via(degeneration.x, degeneration.bottom, "m1", "m3")
    frame.via(degeneration.x, adaptive_foot.middle, "m2", "m3")
    frame.vwire("m3", degeneration.x, adaptive_foot.middle, degeneration.bottom)

    # pull-up in series segments, an even count so both free ends are on top
    start = degeneration.right + 1.2
    count = max(2, int((at.vdd - 1.0 - start) / RES_PITCH))
    count -= count % 2
    total = SIZES["XRU"][2]
    piece = snap(total / count)
    segments = [PlacedResistor(frame, resistor(SIZES["XRU"][1], length), start + index * RES_PITCH, y_row + HEAD)
                for index, length in enumerate([piece] * (count - 1) + [snap(total - piece * (count - 1))])]
    for index, (one, other) in enumerate(zip(segments, segments[1:])):
        y = one.bottom if index % 2 == 0 else one.top
        frame.rect("m1", one.x - one.head_width / 2, y - 0.15, other.x + other.head_width / 2, y + 0.15)
    y_free = segments[0].top
    frame.via(segments[-1].x, y_free, "m1", "m3")
    frame.hwire("m3", segments[-1].x, at.vdd, y_free)
    frame.vwire("m3", at.vdd, at.ntap + 0.5, y_free, SPINE)

    # vshift: pull-up end, follower source and well, adaptive gate
    y_shift = max(y_well_tie + 0.5, y_free) + 1.0
    x_well = follower.right - 0.5
    x_gate = centre(adaptive.gates[0])
    frame.square("m1", x_gate, y_adaptive_gate, STACK_PAD)
    for x, y in ((segments[0].x, y_free), (x_well, y_well_tie + 0.5), (x_gate, y_adaptive_gate)):
        frame.via(x, y, "m1", "m3")
        frame.vwire("m3", x, y, y_shift)
    frame.hwire("m3", x_well, segments[0].x, y_shift)
    return y_shift + 1.0


# ----------------------------------------------------------------------------
# Ring ends, spines and ports
# ----------------------------------------------------------------------------
def draw_ring(top, at, y_top):
    frame = Frame(top)
    y_bottom = -at.bank_end[-1]
    for x in (0.0, at.ring):
        frame.place(tie("ptap1", TIE, y_top - y_bottom), x, y_bottom)
    frame.vwire("m3", at.vss, y_bottom + 0.3, y_top - 0.3, SPINE)
    frame.vwire("m3", at.ring + TIE / 2, y_bottom + 0.3, at.bank_end[1] - 0.3, SPINE)
    frame.vwire("m3", at.vbn, y_bottom + 1.0, at.bank_end[1] - 1.0, 0.4)
    frame.label("m3", at.vbn, 0.0, "vbn")
    frame.label("m4", at.vctrl, 0.0, "vctrl")


# ----------------------------------------------------------------------------
# Supply and ground straps
# ----------------------------------------------------------------------------
# Each load-top row and each tie strip gets metal2 to metal4 over its metal1,
# broken only where a wire of another net crosses, and a row of cuts wherever
# two of them overlap. Metal5 then carries vdd along the load tops and vss
# along the tail rows, so no cell current runs far on a thin layer. The
# straps are drawn last, around what the rest of the cell has placed.
# Current density at 125 C is taken as half the kit's 105 C figures, 1 mA/um
# on metal2 to metal5 and 0.2 mA a cut. A half's 3.6 mA of load current then
# needs 4 um of trunk and 18 cuts a layer, and a tail's 2.3 mA 12 cuts.
def crossings(cell, layer, y0, y1):
    number, kind = LAYER[layer]
    spans = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, kind):
            (left, bottom), (right, top) = polygon.bounding_box()
            if bottom < y1 + CLEARANCE and top > y0 - CLEARANCE:
                spans.append((left - CLEARANCE, right + CLEARANCE))
    return spans


def free_spans(x0, x1, blocked, shortest=0.8):
    spans, start = [], x0
    for left, right in sorted(blocked):
        if right <= start:
            continue
        if left >= x1:
            break
        if left - start >= shortest:
            spans.append((start, left))
        start = max(start, right)
    if x1 - start >= shortest:
        spans.append((start, x1))
    return spans


def overlaps(lower, upper):
    return [(max(a, c), min(b, d)) for a, b in lower for c, d in upper if min(b, d) - max(a, c) > 2 * PAD]


def cut_rows(width):
    """Offsets from a strap's centre line of the rows of cuts it holds."""
    rows = int((width - 0.2 - CUT) / (CUT + 0.22)) + 1
    return [(row - (rows - 1) / 2) * (CUT + 0.22) for row in range(rows)]


def cut_row(frame, layer, spans, y):
    for left, right in spans:
        count = int((right - left - 2 * PAD) / CUT_PITCH) + 1
        start = centre((left, right)) - (count - 1) * CUT_PITCH / 2
        for index in range(count):
            frame.square(layer, snap(start + index * CUT_PITCH), y, CUT)


def strap(top, side, x0, x1, y):
    """Metal2 to metal4 over a metal1 strip centred on y, from x0 to x1, in
    the frame of one half, with cuts up to the metal5 that covers it."""
    frame = Frame(top, flip=side)
    low, high = sorted((side * (y - 0.25), side * (y + 0.25)))
    spans = {"m1": [(x0, x1)]}
    for metal in ("m2", "m3", "m4"):
        spans[metal] = free_spans(x0, x1, crossings(top, metal, low, high))
    for metal in ("m2", "m3", "m4"):
        for left, right in spans[metal]:
            frame.rect(metal, left, y - 0.25, right, y + 0.25)
    for index, (lower, upper) in enumerate(zip(("m1", "m2", "m3"), ("m2", "m3", "m4"))):
        cut_row(frame, f"via{index + 1}", overlaps(spans[lower], spans[upper]), y)
    cut_row(frame, "via4", spans["m4"], y)


def top_cuts(frame, x0, x1, y0, y1, step=2):
    """Topvia1 rows where topmetal1 and metal5 both cover x0..x1, y0..y1,
    a cut every step pitches along x."""
    pitch = 2 * TOP_CUT
    columns = int((x1 - x0 - 3 * TOP_CUT) / (step * pitch)) + 1
    rows = int((y1 - y0 - 3 * TOP_CUT) / pitch) + 1
    for column in range(columns):
        for row in range(rows):
            x = x0 + 1.5 * TOP_CUT + column * step * pitch
            y = centre((y0, y1)) + (row - (rows - 1) / 2) * pitch
            frame.square("topvia1", snap(x), snap(y), TOP_CUT)


def metal3_over(top, side, y, x0, x1):
    """Metal3 over a wide metal2 strap of one half, broken around what
    crosses it, with a row of Via2 cuts."""
    frame = Frame(top, flip=side)
    low, high = sorted((side * (y - WIDE_STRAP / 2), side * (y + WIDE_STRAP / 2)))
    spans = free_spans(x0, x1, crossings(top, "m3", low, high))
    for left, end in spans:
        frame.rect("m3", left, y - WIDE_STRAP / 2, end, y + WIDE_STRAP / 2)
    cut_row(frame, "via2", spans, y)


def draw_supply(top, at):
    right = at.ring + TIE

    # metal3 over every tail drain strap
    for side, y, x0, x1 in at.drain_straps:
        metal3_over(top, side, y, x0, x1)

    for side in (1, -1):
        frame = Frame(top, flip=side)

        # vdd along the load tops, then down the trunk to the axis
        strap(top, side, at.start, at.vdd + 0.3, at.ntap + 0.5)
        frame.rect("m5", at.start, at.pmos - 1.0, at.vdd + VDD_TRUNK / 2 - 0.5, at.ntap + 0.9)

        # vss along every tie strip of the tail bank
        for strip in at.strips[side]:
            strap(top, side, 0.0, right, strip + 0.3)
            frame.rect("m5", 0.0, strip - 0.4, right, strip + TIE + 2.4)
            frame.rect("topmetal1", 0.0, strip - 0.4, right, strip + TIE + 2.4)
            top_cuts(frame, 0.0, right, strip - 0.4, strip + TIE + 2.4)

    # trunks and pins on the axis
    frame = Frame(top)
    x_trunk = at.vdd + VDD_TRUNK / 2 - 0.5
    frame.rect("m5", x_trunk - VDD_TRUNK, -at.ntap - 0.9, x_trunk, at.ntap + 0.9)
    frame.label("m5", x_trunk - VDD_TRUNK / 2, 0.0, "vdd")
    bottom, high = -at.strips[-1][-1] - TIE - 2.4 - TOP_CUT, at.strips[1][-1] + TIE + 2.4 + TOP_CUT
    frame.rect("topmetal1", 0.0, bottom, VSS_TRUNK, high)
    frame.label("topmetal1", VSS_TRUNK / 2, 0.0, "vss")

    # topmetal1 over the vdd straps and trunk, clear of the vss plate
    x_plate = VSS_TRUNK + 2 * TOP_CUT + 1.64
    y_plate = at.strips[1][0] - 0.4 - 1.64
    frame.rect("topmetal1", x_plate, -y_plate, x_trunk, y_plate)
    for side in (1, -1):
        top_cuts(Frame(top, flip=side), x_plate, x_trunk, at.pmos - 1.0, min(at.ntap + 0.9, y_plate))
    top_cuts(frame, x_trunk - VDD_TRUNK, x_trunk, -at.pmos + 1.0, at.pmos - 1.0, step=1)


def build(name):
    top = gdstk.Cell(name)
    parts = devices()
    at = plan(parts)
    draw_first_pair(top, parts, at)
    for side in (1, -1):
        draw_half(top, parts, at, side)
    sinks = draw_sinks(top, at)
    draw_ring(top, at, draw_adaptive(top, at, sinks))
    draw_supply(top, at)
    return top


def write_cell(top):
    """The top cell and every cell below it into build/gds/NAME.gds."""
    OUTPUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = OUTPUT / f"{top.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    common = dict(SIZES)
    for name, changes in VARIANTS.items():
        SIZES.clear()
        SIZES.update(common, **changes)
        write_cell(build(name))
