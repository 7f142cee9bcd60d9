# ============================================================================
# output_stage.py         gdstk layout of the CML output stage
# ============================================================================
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from limiting_cell import (BAR_FAR, CUT, HEAD, PAD, TIE, TOP_CUT, WIDE_STRAP, Device, Frame,  # noqa: E402
                           Placed, PlacedResistor, centre, crossings, cut_row, cut_rows, free_spans,
                           metal3_over, resistor, snap, strap, tie, top_cuts, write_cell)

NAME = "output_stage"

# ----------------------------------------------------------------------------
# Sizes, one row for each instance of circuits/output_stage.sp
# ----------------------------------------------------------------------------
# The loads are drawn 1.02 um long, the nearest length on the 5 nm grid.
#           instance   device   w (um)   l (um)    ng
SIZES = {
    "XMa":   ("nmos",     60,     0.13,     12),
    "XMb":   ("nmos",     60,     0.13,     12),
    "XMt":   ("nmos",   2000,     0.5,     400),
    "XRa":   ("rppd",      4,     1.019,     1),
    "XRb":   ("rppd",      4,     1.019,     1),
    "XMs":   ("nmos",    800,     0.13,    160),
}
TAIL_ROWS = 4

# ----------------------------------------------------------------------------
# Rule values and wire widths (um)
# ----------------------------------------------------------------------------
# Current density at 125 C is taken as half the kit's 105 C figures, 1 mA/um
# on metal2 to metal5 and 0.2 mA a cut. Each load and each drain strap
# carries 2 mA, the pair's source strap and the tail wiring 4 mA.
INPUT       = 0.8      # input wires on metal2
DRAIN       = 1.0      # pair drain straps, metal2 and metal3, two cuts a stripe
COMMON      = 1.2      # pair source strap, metal2 to metal4, two cuts a stripe
RISER       = 3.0      # tail risers on metal4, 1 mA each way
SPINE       = 0.4      # vbn and squelch spines on metal3
CUT_PITCH   = 0.48     # cut arrays larger than 3 x 3
VSS_TRUNK   = 8.0      # topmetal1 vss trunk on the left edge
TOP_SPACE   = 1.64     # topmetal1 spacing
STRIP_BAND  = 1.4      # metal5 and topmetal1 beyond each tie strip
HEAD_PITCH  = 0.41     # via1 rows and cuts at a load head


def device(key, fingers):
    kind, w, l, ng = SIZES[key]
    return Device(kind, w=snap(w / ng * fingers), l=l, ng=fingers)


def cut_plate(frame, layer, x0, x1, y0, y1):
    """Cuts on a 0.48 um grid filling a rectangle, 0.2 um inside its edges."""
    columns = int((x1 - x0 - 0.4 - CUT) / CUT_PITCH) + 1
    rows = int((y1 - y0 - 0.4 - CUT) / CUT_PITCH) + 1
    x_mid, y_mid = snap(centre((x0, x1))), snap(centre((y0, y1)))
    for column in range(columns):
        for row in range(rows):
            x = x_mid + (column - (columns - 1) / 2) * CUT_PITCH
            y = y_mid + (row - (rows - 1) / 2) * CUT_PITCH
            frame.square(layer, snap(x), snap(y), CUT)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The axis of mirror symmetry is y = 0. The top half carries inp and outn,
# as cell 2's top half carries its outp, so no link crosses the axis. The
# pair straddles the axis between two tail risers, the loads sit at the
# output edge, and each half stacks a squelch row and the tail rows above
# the core.
def plan():
    pair = device("XMa", 2 * SIZES["XMa"][3] + 2)
    load = resistor(*SIZES["XRa"][1:3])
    squelch = device("XMs", SIZES["XMs"][3] // 2)
    tail = device("XMt", SIZES["XMt"][3] // (2 * TAIL_ROWS))
    assert SIZES["XMt"][3] % (2 * TAIL_ROWS) == 0 and SIZES["XMs"][3] % 2 == 0
    at = SimpleNamespace(pair_device=pair, load_device=load, squelch_device=squelch, tail_device=tail)

    # columns
    at.vbn, at.squelch, at.start = 1.2, 2.0, 2.8
    at.left = at.start + 0.4 + RISER / 2
    at.pair = at.left + RISER / 2 + 0.9
    at.right = at.pair + pair.width + 0.9 + RISER / 2
    at.ring = at.start + max(squelch.width, tail.width) + 1.0
    at.load = at.ring - 1.2 - load.width
    at.pad = at.load - 1.0
    at.edge = at.ring + TIE
    at.plate = VSS_TRUNK + TOP_SPACE

    # heights of the top half
    at.drain = pair.height / 2 - 0.75
    heads = sorted(load.stripes, key=lambda box: box[1])
    at.load_y = at.drain + HEAD_PITCH / 2 - (centre(heads[0][1::2]) - load.box[1])
    head_top = at.load_y + centre(heads[-1][1::2]) - load.box[1] + HEAD_PITCH + 0.145
    load_top = at.load_y + load.height + HEAD
    at.squelch_y = max(pair.height / 2 + BAR_FAR + 0.3, load_top + 0.3, head_top + 0.45) + BAR_FAR
    at.vdd_strap = at.squelch_y + 1.2
    at.tail_strap = at.squelch_y + squelch.height - 1.2
    at.vdd_plate = at.vdd_strap + 0.6 + TOP_CUT
    at.first_strip = at.squelch_y + squelch.height + 0.4
    return at


# ----------------------------------------------------------------------------
# Pair, interleaved as ABBA units between two dummy fingers
# ----------------------------------------------------------------------------
def draw_pair(top, at):
    frame = Frame(top)
    units = SIZES["XMa"][3]
    pair = Placed(frame, at.pair_device, at.pair, -at.pair_device.height / 2)
    pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(units // 2))
    fingers, drains = {"A": [], "B": []}, {"A": [], "B": []}
    for unit, owner in enumerate(pattern):
        fingers[owner] += [2 * unit + 1, 2 * unit + 2]
        drains[owner].append(2 * unit + 2)
    last = 2 * units + 1

    # common source on the axis, out to both risers on metal2 to metal4
    sources = [0, last + 1] + list(range(1, last + 1, 2))
    pair.strap(sources, 0.0, reach=[at.left, at.right], width=COMMON)
    for layer in ("m3", "m4"):
        frame.rect(layer, at.left, -COMMON / 2, at.right, COMMON / 2)
    for offset in cut_rows(COMMON):
        cut_row(frame, "via2", [(at.left, at.right)], offset)
        cut_row(frame, "via3", [(at.left, at.right)], offset)

    # drains straight to the loads and the right edge
    for owner, side in (("A", 1), ("B", -1)):
        y = side * at.drain
        pair.strap(drains[owner], y, reach=[at.edge - 0.2], width=DRAIN)
        left = min(pair.stripes[index] for index in drains[owner]) - 0.2
        frame.rect("m3", left, y - DRAIN / 2, at.edge, y + DRAIN / 2)
        for offset in cut_rows(DRAIN):
            cut_row(frame, "via2", [(left, at.edge)], y + offset)

    # inputs from the left edge, with cuts all along each gate bar
    # A single cut and a thin wire put 14 ohm before the 60 um gate, which
    # took 4.5 % of the bandwidth on the RC netlist. Over the pair the wire
    # narrows to keep its coupling to the drain strap near 1 fF.
    for owner, side, name in (("A", 1, "inp"), ("B", -1, "inn")):
        y = pair.gate_bar(fingers[owner], side)
        xs = [centre(pair.gates[index]) for index in fingers[owner]]
        left, right = xs[0] - PAD / 2, xs[-1] + PAD / 2
        frame.rect("m1", left, y - PAD / 2, right, y + PAD / 2)
        frame.rect("m2", 0.0, y - INPUT / 2, left, y + INPUT / 2)
        frame.rect("m2", left, y - 0.2, right, y + 0.2)
        cut_row(frame, "via1", [(left, right)], y)
        frame.label("m2", 0.2, y, name)

    # dummy gates tied to their outer stripe, on the tail
    for finger, stripe, side in ((0, 0, -1), (last, last + 1, 1)):
        edge = pair.y if side < 0 else pair.top
        near, far = edge + side * 0.38, edge + side * BAR_FAR
        middle = (near + far) / 2
        x = centre(pair.gates[finger])
        frame.rect("poly", pair.gates[finger][0], edge + side * 0.18, pair.gates[finger][1], near)
        frame.rect("poly", x - 0.15, near, x + 0.15, far)
        frame.square("cont", x, middle, 0.16)
        outer = pair.stripes[stripe]
        frame.rect("m1", min(outer, x) - 0.08, middle - 0.13, max(outer, x) + 0.08, middle + 0.13)
        frame.rect("m1", outer - 0.08, edge, outer + 0.08, middle)


# ----------------------------------------------------------------------------
# Loads, mirrored about the axis with the output heads towards it
# ----------------------------------------------------------------------------
# Every ohm of wire is 1.2 % of the 84 ohm load, so each head gets two rows
# of cuts on a widened metal1 head, and the vdd head a plate of cut arrays
# up to the topmetal1 plate. The loads sit at the output edge, where the
# 150 fF of the driver hangs, and the drain straps run to them.
def head_rows(frame, resistor, y, outward):
    half = resistor.head_width / 2
    rows = (y, y + outward * HEAD_PITCH)
    frame.rect("m1", resistor.x - half, y - outward * 0.15, resistor.x + half, rows[1] + outward * 0.145)
    count = int((2 * half - 0.29 - CUT) / HEAD_PITCH) + 1
    for row in rows:
        for index in range(count):
            frame.square("via1", snap(resistor.x + (index - (count - 1) / 2) * HEAD_PITCH), row, CUT)


def draw_load(top, at, side):
    frame = Frame(top, flip=side)
    load = PlacedResistor(frame, at.load_device, at.load, at.load_y)
    head_rows(frame, load, load.bottom, -1)
    head_rows(frame, load, load.top, 1)

    # vdd head to the squelch row's vdd strap and the plate
    # The topmetal1 cuts are spaced by exactly their own size, so the pad's
    # edges sit on a 10 nm grid and every cut centre stays on the 5 nm grid.
    x0, x1 = at.pad, at.ring - 0.3
    y0, y1 = round(load.top - 0.2, 2), round(at.vdd_strap + WIDE_STRAP / 2, 2)
    for layer in ("m2", "m3", "m4", "m5"):
        frame.rect(layer, x0, y0, x1, y1)
    for via in ("via2", "via3", "via4"):
        cut_plate(frame, via, x0, x1, y0, y1)
    top_cuts(frame, x0, x1, y0, y1, step=1)


# ----------------------------------------------------------------------------
# Squelch row and tail rows of one half
# ----------------------------------------------------------------------------
def draw_bank(top, at, side):
    frame = Frame(top, flip=side)
    risers = [at.left, at.right]
    columns = int((RISER - 0.32) / (CUT + 0.22))

    # squelch device, drains on vdd, sources on the tail
    squelch = Placed(frame, at.squelch_device, at.start, at.squelch_y)
    y_bar = squelch.gate_bar(squelch.all_gates(), -1, reach=at.squelch)
    frame.via(at.squelch, y_bar, "m1", "m3")
    at.squelch_bar = abs(y_bar)
    squelch.strap(squelch.drains(), at.vdd_strap, width=WIDE_STRAP)
    squelch.strap(squelch.sources(), at.tail_strap, reach=risers, width=WIDE_STRAP)
    for x in risers:
        frame.via_array(x, at.tail_strap, "m2", "m4", columns=columns, rows=2)
    xs = [squelch.stripes[index] for index in squelch.sources()] + risers
    at.tail_straps.append((side, at.tail_strap, min(xs) - 0.2, max(xs) + 0.2))
    xs = [squelch.stripes[index] for index in squelch.drains()]
    at.vdd_straps.append((side, min(xs) - 0.2, max(xs) + 0.2))

    # tail rows, gates on vbn, sources up to the strip above
    strips = [at.first_strip]
    y = at.first_strip + TIE
    for _ in range(TAIL_ROWS):
        tail = Placed(frame, at.tail_device, at.start, y + 0.3 + BAR_FAR)
        y_bar = tail.gate_bar(tail.all_gates(), -1, reach=at.vbn)
        frame.via(at.vbn, y_bar, "m1", "m3")
        strip = tail.top + 0.4
        tail.extend(tail.sources(), strip + 0.3)
        tail.strap(tail.drains(), tail.middle, reach=risers, width=WIDE_STRAP)
        for x in risers:
            frame.via_array(x, tail.middle, "m2", "m4", columns=columns, rows=2)
        xs = [tail.stripes[index] for index in tail.drains()] + risers
        at.tail_straps.append((side, tail.middle, min(xs) - 0.2, max(xs) + 0.2))
        at.vbn_bar, at.riser_end = abs(y_bar), tail.middle
        strips.append(strip)
        y = strip + TIE

    for strip in strips:
        frame.place(tie("ptap1", at.ring - TIE, TIE), TIE, strip)
        frame.rect("m1", 0.0, strip + 0.1, at.edge, strip + 0.5)
    at.strips[side] = strips
    at.top = strips[-1] + TIE


# ----------------------------------------------------------------------------
# Ring, spines, risers and ports
# ----------------------------------------------------------------------------
def draw_ring(top, at):
    frame = Frame(top)
    for x in (0.0, at.ring):
        frame.place(tie("ptap1", TIE, 2 * at.top), x, -at.top)
    frame.vwire("m3", at.vbn, -at.vbn_bar, at.vbn_bar, SPINE)
    frame.vwire("m3", at.squelch, -at.squelch_bar, at.squelch_bar, SPINE)
    for x in (at.left, at.right):
        frame.vwire("m4", x, -at.riser_end, at.riser_end, RISER)
    frame.label("m3", at.vbn, 0.0, "vbn")
    frame.label("m3", at.squelch, 0.0, "squelch")
    for side, name in ((1, "outn"), (-1, "outp")):
        frame.label("m2", at.edge - 0.3, side * at.drain, name)


# ----------------------------------------------------------------------------
# Supply and ground straps
# ----------------------------------------------------------------------------
# Drawn last and broken around what already crosses each layer. vss comes
# in on a topmetal1 trunk along the left edge, joined to metal5 and
# topmetal1 over every tie strip of the tail rows. vdd comes in on a
# topmetal1 plate over the core, which takes the load heads and the squelch
# drains through cut arrays and rows. Both pins sit on the axis.
def draw_supply(top, at):

    # metal3 over the tail straps
    for side, y, x0, x1 in at.tail_straps:
        metal3_over(top, side, y, x0, x1)

    # squelch drains up to the vdd plate
    for side, x0, x1 in at.vdd_straps:
        frame = Frame(top, flip=side)
        y = at.vdd_strap
        low, high = sorted((side * (y - WIDE_STRAP / 2), side * (y + WIDE_STRAP / 2)))
        spans = {"m2": [(x0, x1)]}
        for metal in ("m3", "m4"):
            spans[metal] = free_spans(x0, x1, crossings(top, metal, low, high))
            for left, right in spans[metal]:
                frame.rect(metal, left, y - WIDE_STRAP / 2, right, y + WIDE_STRAP / 2)
        spans["m5"] = [(x0, x1)]
        frame.rect("m5", x0, y - WIDE_STRAP / 2 - 0.2, x1, y + WIDE_STRAP / 2 + 0.2)
        for via, lower, upper in (("via2", "m2", "m3"), ("via3", "m3", "m4"), ("via4", "m4", "m5")):
            pieces = [(max(a, c), min(b, d)) for a, b in spans[lower] for c, d in spans[upper]
                      if min(b, d) - max(a, c) > 2 * PAD]
            cut_row(frame, via, pieces, y)
        top_cuts(frame, at.plate, at.pad - TOP_CUT, y - WIDE_STRAP / 2 - 0.2, y + WIDE_STRAP / 2 + 0.2)

    # vss along every tie strip of the tail rows
    for side in (1, -1):
        frame = Frame(top, flip=side)
        strips = at.strips[side]
        for index, strip in enumerate(strips):
            strap(top, side, 0.0, at.edge, strip + 0.3)
            low = strip - (2 * STRIP_BAND if index == len(strips) - 1 else STRIP_BAND)
            high = strip + TIE + (0.0 if index == len(strips) - 1 else STRIP_BAND)
            frame.rect("m5", 0.0, low, at.edge, high)
            frame.rect("topmetal1", 0.0, low, at.edge, high)
            top_cuts(frame, 0.0, at.edge, low, high)

    # trunk, plate and pins on the axis
    frame = Frame(top)
    frame.rect("topmetal1", 0.0, -at.top, VSS_TRUNK, at.top)
    frame.label("topmetal1", VSS_TRUNK / 2, 0.0, "vss")
    frame.rect("topmetal1", at.plate, -at.vdd_plate, at.edge, at.vdd_plate)
    frame.label("topmetal1", centre((at.plate, at.edge)), 0.0, "vdd")


def build():
    top = gdstk.Cell(NAME)
    at = plan()
    at.tail_straps, at.vdd_straps, at.strips = [], [], {}
    draw_pair(top, at)
    for side in (1, -1):
        draw_load(top, at, side)
        draw_bank(top, at, side)
    draw_ring(top, at)
    draw_supply(top, at)
    return top


if __name__ == "__main__":
    write_cell(build())
