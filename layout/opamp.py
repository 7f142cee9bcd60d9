# ============================================================================
# opamp.py                gdstk layout of the two-stage Miller op-amp
# ============================================================================
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from limiting_cell import (  # noqa: E402
    BAR_FAR, STACK_PAD, TIE, TOP_CUT, WELL_MARGIN, WELL_TIE,
    Device, Frame, Placed, PlacedResistor, centre, dummy_gate, resistor, snap, strap, tie, top_cuts,
    write_cell)

NAME = "opamp"

# ----------------------------------------------------------------------------
# Sizes of circuits/opamp.sp, each matched pair under its first half
# ----------------------------------------------------------------------------
#            device    w (um)  l (um)   ng
SIZES = {
    "XMinvp": ("pmos",    1,    0.13,    1),
    "XMinvn": ("nmos",  0.5,    0.13,    1),
    "XMst":   ("pmos",   20,    0.13,    4),
    "XMsc":   ("pmos",    8,    0.13,    2),
    "XMpm":   ("pmos",    1,    0.13,    1),
    "XMpo":   ("pmos",    1,    0.13,    1),
    "XMpd":   ("nmos",    8,    0.13,    2),
    "XMbn":   ("pmos",   20,    0.5,     4),
    "XMdn":   ("nmos",   10,    0.5,     2),
    "XMt":    ("pmos",   70,    0.5,    14),
    "XMin":   ("pmos",   60,    0.5,    12),
    "XMfa":   ("nmos",   40,    2,       8),
    "XMbc":   ("pmos",    5,    0.5,     1),
    "XMbd":   ("nmos",    2,    0.5,     1),
    "XMbe":   ("nmos",  2.5,    0.5,     1),
    "XMca":   ("nmos",    8,    0.5,     2),
    "XMma":   ("pmos",   10,    0.5,     2),
    "XMo":    ("pmos",  100,    0.5,    20),
    "XMos":   ("nmos",   85,    0.5,    17),
    "XRz":    ("rppd",  0.5,    1,       1),
    "XCc":    ("cmim",   11,   11,       1),
}

# ----------------------------------------------------------------------------
# Rule values and pitches (um)
# ----------------------------------------------------------------------------
GAP        = 0.8      # active to active between devices of a row
WELL_GAP   = 1.0      # n-well to n-well on the same net
WELL_SPACE = 2.0      # n-well to n-well on another net
BUS        = 0.4      # vertical metal3 signal buses
RAIL       = 2.4      # metal5 and topmetal1 supply rails
EDGE       = 0.6      # bus to the block edge
ROW_GAP    = 1.1      # two rows whose gate bars coincide
STRIP_GAP  = 0.4      # device edge to its tie strip


def mos(name, fingers=None):
    kind, w, l, ng = SIZES[name]
    count = fingers or ng
    return Device(kind, w=snap(w / ng * count), l=l, ng=count)


# The kit's cmim: its metal5 is the bottom plate and its topmetal1 the top
# plate, and its box is the bottom plate.
def capacitor(w, l):
    device = Device("cmim", w=w, l=l)
    return SimpleNamespace(cell=device.cell, plate=device.box)


# ----------------------------------------------------------------------------
# Small drawing aids
# ----------------------------------------------------------------------------
def diode(frame, device, stripes, y_bar):
    """Drain stripes run over the device edge into the gate bar."""
    for index in stripes:
        x = device.stripes[index]
        gate = min((centre(gate) for gate in device.gates), key=lambda middle: abs(middle - x))
        frame.rect("m1", x - 0.08, min(y_bar, device.y), x + 0.08, max(y_bar, device.top))
        frame.rect("m1", min(x, gate) - 0.08, y_bar - 0.13, max(x, gate) + 0.08, y_bar + 0.13)


def pin_via(frame, x, y, low, high):
    """Via stack whose top pad is large enough to stand alone."""
    frame.via(x, y, low, high)
    frame.square(high, x, y, 0.42)


def rise(frame, device, stripe, y):
    """A drain stripe of a short device carried up to a strap level."""
    x = device.stripes[stripe]
    frame.rect("m1", x - 0.08, device.top - 0.1, x + 0.08, y)
    frame.via(x, y, "m1", "m2")


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The differential half is mirrored about x = 0: input quad, folded sinks,
# cascodes and mirror on the axis, vdd and vss pins on it too. Rows from the
# bottom: vss rail, two rows of sinks, the cascode row, the input quad in its
# own well, then the PMOS row under the vdd rail.
def plan():
    at = SimpleNamespace()
    sinks = mos("XMfa", fingers=10)
    quad = mos("XMin", fingers=14)
    mirror = mos("XMma", fingers=4)

    at.sinks, at.quad, at.mirror = sinks, quad, mirror
    at.rail_strip = 1.0
    at.n1 = at.rail_strip + STRIP_GAP
    at.n2 = at.n1 + sinks.height + ROW_GAP
    at.strip2 = at.n2 + sinks.height + STRIP_GAP
    at.n3_top = at.strip2 + TIE + STRIP_GAP + mos("XMca").height
    at.q1 = at.n3_top + BAR_FAR + 1.7
    at.q2 = at.q1 + quad.height + ROW_GAP
    at.tail_tie = at.q2 + quad.height + 1.1
    at.quad_well = (at.q1 - 1.0, at.tail_tie + WELL_TIE + 0.3)
    at.p = at.quad_well[1] + WELL_SPACE + 1.0
    at.vdd_strip = at.p + sinks.height + STRIP_GAP

    # strap levels of the PMOS row
    at.low, at.dm, at.o1, at.high = at.p + 0.8, at.p + 1.8, at.p + 2.8, at.p + 3.8
    at.en_track, at.enb_track = at.p - 1.5, at.p - 2.3

    # buses beside the quad
    at.tail, at.fa, at.dm_bus = -7.0, -8.0, -9.0
    at.fb, at.o1_bus = 8.0, 9.0
    return at


# ----------------------------------------------------------------------------
# Folded sinks, a common-centroid pair of rows, and the output sink
# ----------------------------------------------------------------------------
# Each row is one ten-finger device: two dummies and four two-finger units
# sharing a drain, ABBA in the lower row and BAAB in the upper one. The
# upper row is turned over so that both rows share one nb gate bar.
def unit_drains(pattern):
    drains = {"A": [], "B": []}
    for unit, owner in enumerate(pattern):
        drains[owner].append(2 * unit + 2)
    return drains


def draw_sinks(frame, at):
    device = at.sinks
    x = -device.width / 2
    rows = ((at.n1, +1, "ABBA"), (at.n2, -1, "BAAB"))
    at.sink_rows = []
    for y, side, pattern in rows:
        row = Placed(frame, device, x, y)
        last = len(row.gates) - 1
        sources = [0, last + 1] + list(range(1, last + 1, 2))
        drains = unit_drains(pattern)
        y_bar = row.gate_bar(range(1, last), side)
        dummy_gate(frame, row, 0, 0, side)
        dummy_gate(frame, row, last, last + 1, side)
        row.extend(sources, at.rail_strip - 0.2 if side > 0 else at.strip2 + 0.3)
        y_a, y_b = (row.y + 1.6, row.y + 3.4) if side > 0 else (row.y + 3.4, row.y + 1.6)
        row.strap(drains["A"], y_a, reach=[at.fa])
        row.strap(drains["B"], y_b, reach=[at.fb])
        frame.via(at.fa, y_a, "m2", "m3")
        frame.via(at.fb, y_b, "m2", "m3")
        at.sink_rows.append(row)
    at.nb_bar = y_bar
    at.sink_ends = (x, x + device.width)

    # output sink and the power-down pull-down on the right
    output = Placed(frame, mos("XMos"), at.sink_ends[1] + 0.6, at.n1)
    output.gate_bar(output.all_gates(), +1)
    output.extend(output.sources(), at.rail_strip - 0.2)
    at.out_strap = at.n1 + 2.5
    output.strap(output.drains(), at.out_strap)

    pull = Placed(frame, mos("XMpd"), output.right + GAP, at.n1)
    at.enb_bus = pull.right + 0.9
    pull.gate_bar(pull.all_gates(), +1, reach=at.enb_bus)
    frame.via(at.enb_bus, pull.top + 0.55, "m1", "m3")
    pull.extend(pull.sources(), at.rail_strip - 0.2)
    pull.strap(pull.drains(), at.out_strap, reach=[output.stripes[-1]])
    at.right = at.enb_bus + BUS / 2 + EDGE

    # diode of nb on the left
    diode_device = Placed(frame, mos("XMdn"), at.sink_ends[0] - 0.6 - mos("XMdn").width, at.n1)
    diode_device.gate_bar(diode_device.all_gates(), +1)
    diode_device.extend(diode_device.sources(), at.rail_strip - 0.2)
    diode(frame, diode_device, diode_device.drains(), at.nb_bar)

    # the dummies' contacts sit on the bar's row, so nb joins on metal2
    xs = [centre(diode_device.gates[0]), centre(at.sink_rows[0].gates[4]), centre(output.gates[0])]
    for x in xs:
        frame.via(x, at.nb_bar, "m1", "m2")
    at.nb_left = xs[0]
    frame.hwire("m2", xs[0], xs[-1], at.nb_bar)


# ----------------------------------------------------------------------------
# Cascodes and the cascode bias stack
# ----------------------------------------------------------------------------
def draw_cascodes(frame, at):
    cascode = mos("XMca")
    y = at.n3_top - cascode.height
    left = Placed(frame, cascode, at.dm_bus - 1.0, y)
    right = Placed(frame, cascode, -left.x - cascode.width, y)
    y_source, y_drain = y + 0.8, y + 3.0
    for device, fold, node in ((left, at.fa, at.dm_bus), (right, at.fb, at.o1_bus)):
        device.strap(device.sources(), y_source, reach=[fold])
        frame.via(fold, y_source, "m2", "m3")
        device.strap(device.drains(), y_drain, reach=[node])
        frame.via(node, y_drain, "m2", "m3")
    at.vcn_bar = left.gate_bar(left.all_gates(), +1)
    right.gate_bar(right.all_gates(), +1)

    # XMbd over XMbe, both diodes, tops level with the cascodes
    upper = mos("XMbd")
    lower = mos("XMbe")
    stack = Placed(frame, upper, left.x - GAP - upper.width, at.n3_top - upper.height)
    foot = Placed(frame, lower, stack.x - GAP - lower.width, at.n3_top - lower.height)
    stack.gate_bar(stack.all_gates(), +1)
    diode(frame, stack, [1], at.vcn_bar)
    foot.gate_bar(foot.all_gates(), +1, reach=foot.stripes[1])
    diode(frame, foot, [1], at.vcn_bar)
    foot.extend([0], at.strip2 + 0.3)
    y_cx = stack.y + 0.5
    foot.strap([1], y_cx, reach=[stack.stripes[0]])
    stack.strap([0], y_cx)
    frame.rect("m1", centre(stack.gates[0]) - 0.08, at.vcn_bar - 0.13, centre(right.gates[-1]), at.vcn_bar + 0.13)
    at.vcn_strap = stack.y + 1.5
    stack.strap([1], at.vcn_strap, reach=[at.vcn_bus])
    frame.via(at.vcn_bus, at.vcn_strap, "m2", "m3")


# ----------------------------------------------------------------------------
# Input pair, a cross-coupled quad in its own well
# ----------------------------------------------------------------------------
# The lower row holds B (inp) on the left and A (inn) on the right, and the
# upper row the other way round. The inner B bars of both rows sit at one
# height and join across the axis, and the outer A bars meet over the quad
# on metal4.
def draw_quad(frame, at):
    device = at.quad
    x = -device.width / 2
    lower = Placed(frame, device, x, at.q1)
    upper = Placed(frame, device, x, at.q2)
    last = len(device.gates) - 1
    left, right = list(range(1, last // 2 + 1)), list(range(last // 2 + 1, last))
    sources = [0, last + 1] + list(range(1, last + 1, 2))

    # gates
    y_inner = lower.gate_bar(left, +1)
    upper.gate_bar(right, -1)
    frame.rect("m1", centre(lower.gates[left[-1]]), y_inner - 0.13, centre(upper.gates[right[0]]), y_inner + 0.13)
    y_low = lower.gate_bar(right, -1)
    y_high = upper.gate_bar(left, +1)
    for row, side in ((lower, -1), (upper, +1)):
        dummy_gate(frame, row, 0, 0, side)
        dummy_gate(frame, row, last, last + 1, side)
    x_inn = centre(upper.gates[left[len(left) // 2]])
    x_inn_low = centre(lower.gates[right[len(right) // 2]])
    frame.via(x_inn, y_high, "m1", "m4")
    frame.via(x_inn_low, y_low, "m1", "m4")
    frame.vwire("m4", x_inn, y_low, y_high)
    frame.hwire("m4", x_inn, x_inn_low, y_low)
    frame.label("m4", x_inn, centre((y_low, y_high)), "inn")
    x_inp = centre(upper.gates[right[1]])
    pin_via(frame, x_inp, y_inner, "m1", "m4")
    frame.label("m4", x_inp, y_inner, "inp")

    # drains to the fold buses, sources to the tail bus
    for row, first, second in ((lower, "B", "A"), (upper, "A", "B")):
        drains = {first: [index + 1 for index in left if index % 2 == 1],
                  second: [index + 1 for index in right if index % 2 == 1]}
        y_tail, y_a, y_b = row.y + 1.0, row.y + 2.5, row.y + 4.0
        row.strap(sources, y_tail, reach=[at.tail])
        row.strap(drains["A"], y_a, reach=[at.fa])
        row.strap(drains["B"], y_b, reach=[at.fb])
        frame.via(at.tail, y_tail, "m2", "m3")
        frame.via(at.fa, y_a, "m2", "m3")
        frame.via(at.fb, y_b, "m2", "m3")

    # well and its tie, both on the tail
    frame.place(tie("ntap1", device.width, WELL_TIE), x, at.tail_tie)
    frame.rect("m1", at.tail - 0.2, at.tail_tie + 0.3, -x, at.tail_tie + 0.7)
    frame.via(at.tail, at.tail_tie + 0.5, "m1", "m3")
    frame.rect("nwell", x - WELL_MARGIN - 0.2, at.quad_well[0], -x + WELL_MARGIN + 0.2, at.quad_well[1])

    # buses from the sinks to the quad, the tail up to its source
    y_bottom = at.n1 + 1.6
    frame.vwire("m3", at.fa, y_bottom, upper.y + 2.5, BUS)
    frame.vwire("m3", at.fb, y_bottom, upper.y + 4.0, BUS)
    frame.vwire("m3", at.tail, lower.y + 1.0, at.high, BUS)


# ----------------------------------------------------------------------------
# PMOS row under the vdd rail
# ----------------------------------------------------------------------------
# Left well: inverter, switches, bias copies and tail source. Mirror in its
# own well on the axis, between the two power-down pull-ups. Right well:
# output device.
def draw_pmos_row(frame, at):
    y = at.p
    mirror = at.mirror
    dummy = mos("XMma", fingers=1)

    # mirror, D_A S D_B S D_A, so both halves share one centroid
    core = Placed(frame, mirror, -mirror.width / 2, y)
    ends = [Placed(frame, dummy, core.x - 0.3 - dummy.width, y), Placed(frame, dummy, core.right + 0.3, y)]
    y_bar = core.gate_bar(core.all_gates(), -1)
    diode(frame, core, [0, 4], y_bar)
    core.extend([1, 3], at.vdd_strip + 0.5)
    core.strap([0, 4], at.dm, reach=[at.dm_bus])
    core.strap([2], at.o1, reach=[at.o1_bus])
    frame.via(at.dm_bus, at.dm, "m2", "m3")
    frame.via(at.o1_bus, at.o1, "m2", "m3")
    for end, stripe in zip(ends, (0, 1)):
        dummy_gate(frame, end, 0, stripe, -1)
        end.extend([0, 1], at.vdd_strip + 0.5)
    mirror_well = (ends[0].x - WELL_MARGIN, ends[1].right + WELL_MARGIN)

    # pull-ups on either side of the mirror
    pull_dm = Placed(frame, mos("XMpm"), mirror_well[0] - WELL_GAP - WELL_MARGIN - mos("XMpm").width, y)
    pull_o1 = Placed(frame, mos("XMpo"), mirror_well[1] + WELL_GAP + WELL_MARGIN, y)
    pull_dm.extend([0], at.vdd_strip + 0.5)
    pull_o1.extend([1], at.vdd_strip + 0.5)
    rise(frame, pull_dm, 1, at.dm)
    rise(frame, pull_o1, 0, at.o1)
    for pull in (pull_dm, pull_o1):
        x_gate = centre(pull.gates[0])
        y_gate = pull.gate_bar([0], -1)
        frame.square("m1", x_gate, y_gate, STACK_PAD)
        frame.via(x_gate, y_gate, "m1", "m2")
        frame.vwire("m2", x_gate, y_gate, at.en_track)
        frame.via(x_gate, at.en_track, "m2", "m4")

    # output device
    output = Placed(frame, mos("XMo"), pull_o1.right + GAP, y)
    output.gate_bar(output.all_gates(), -1, reach=at.o1_bus)
    frame.via(at.o1_bus, y - 0.55, "m1", "m3")
    output.extend(output.sources(), at.vdd_strip + 0.5)
    at.out_bus = output.right + 0.9
    output.strap(output.drains(), at.high, reach=[at.out_bus])
    frame.via(at.out_bus, at.high, "m2", "m3")
    right_well = (pull_o1.x - WELL_MARGIN, output.right + WELL_MARGIN)

    # left well, right to left
    tail = Placed(frame, mos("XMt"), pull_dm.x - GAP - mos("XMt").width, y)
    bias = Placed(frame, mos("XMbn"), tail.x - GAP - mos("XMbn").width, y)
    cascode_bias = Placed(frame, mos("XMbc"), bias.x - GAP - mos("XMbc").width, y)
    tail_switch = Placed(frame, mos("XMst"), cascode_bias.x - GAP - mos("XMst").width, y)
    bias_switch = Placed(frame, mos("XMsc"), tail_switch.x - GAP - mos("XMsc").width, y)
    inverter = Placed(frame, mos("XMinvp"), bias_switch.x - GAP - mos("XMinvp").width, y)
    at.enb_left = inverter.x - 0.9
    at.en_left = at.enb_left - 0.8
    at.left = at.en_left - BUS / 2 - EDGE
    left_well = (inverter.x - WELL_MARGIN, pull_dm.right + WELL_MARGIN)

    # tail source and its switch
    tail.strap(tail.sources(), at.o1, reach=[tail_switch.stripes[1]])
    tail_switch.strap(tail_switch.drains(), at.o1)
    tail.strap(tail.drains(), at.high, reach=[at.tail])
    frame.via(at.tail, at.high, "m2", "m3")
    tail_switch.extend(tail_switch.sources(), at.vdd_strip + 0.5)

    # bias copies and their switch
    bias_switch.extend(bias_switch.sources(), at.vdd_strip + 0.5)
    bias_switch.strap(bias_switch.drains(), at.low, reach=[bias.stripes[-1]])
    cascode_bias.strap(cascode_bias.sources(), at.low)
    bias.strap(bias.sources(), at.low)
    at.vcn_bus = cascode_bias.stripes[1]
    at.nb_bus = bias.stripes[2]
    cascode_bias.strap(cascode_bias.drains(), at.high)
    bias.strap(bias.drains(), at.high)
    frame.via(at.vcn_bus, at.high, "m2", "m3")
    frame.via(at.nb_bus, at.high, "m2", "m3")

    # gate bars: vbp, enb, en
    y_vbp = tail.gate_bar(tail.all_gates(), -1)
    bias.gate_bar(bias.all_gates(), -1)
    cascode_bias.gate_bar(cascode_bias.all_gates(), -1)
    frame.rect("m1", centre(cascode_bias.gates[0]), y_vbp - 0.13, centre(tail.gates[-1]), y_vbp + 0.13)
    x_vbp = centre(tail.gates[4])
    pin_via(frame, x_vbp, y_vbp, "m1", "m3")
    frame.label("m3", x_vbp, y_vbp, "vbp")
    tail_switch.gate_bar(tail_switch.all_gates(), -1)
    bias_switch.gate_bar(bias_switch.all_gates(), -1)
    frame.rect("m1", centre(bias_switch.gates[0]), y_vbp - 0.13, centre(tail_switch.gates[-1]), y_vbp + 0.13)
    x_enb = centre(tail_switch.gates[1])
    frame.via(x_enb, y_vbp, "m1", "m2")
    frame.vwire("m2", x_enb, y_vbp, at.enb_track)
    frame.via(x_enb, at.enb_track, "m2", "m4")

    # inverter: drain on the left stripe
    inverter.gate_bar([0], -1, reach=at.en_left)
    frame.via(at.en_left, y_vbp, "m1", "m3")
    inverter.strap([0], y + 0.5, reach=[at.enb_left])
    frame.via(at.enb_left, y + 0.5, "m2", "m3")
    inverter.extend([1], at.vdd_strip + 0.5)

    # enable tracks in the channel
    frame.hwire("m4", at.en_left, centre(pull_o1.gates[0]), at.en_track)
    frame.via(at.en_left, at.en_track, "m3", "m4")
    frame.hwire("m4", at.enb_left, at.enb_bus, at.enb_track)
    frame.via(at.enb_left, at.enb_track, "m3", "m4")
    frame.via(at.enb_bus, at.enb_track, "m3", "m4")

    # wells and their ties on vdd, each tie short of its well's ends so
    # that the ties' buried layers stay 1.5 um apart
    for low, high in (left_well, mirror_well, right_well):
        frame.rect("nwell", low, y - 1.0, high, at.vdd_strip + WELL_TIE + 0.3)
        inset = WELL_MARGIN + 0.3
        frame.place(tie("ntap1", high - low - 2 * inset, WELL_TIE), low + inset, at.vdd_strip)
    at.inverter = inverter


# ----------------------------------------------------------------------------
# Enable inverter's NMOS, far left of the cascode row
# ----------------------------------------------------------------------------
def draw_inverter(frame, at):
    device = mos("XMinvn")
    inverter = Placed(frame, device, at.inverter.x, at.n3_top - device.height)
    inverter.gate_bar([0], +1, reach=at.en_left)
    frame.via(at.en_left, inverter.top + 0.55, "m1", "m3")
    inverter.strap([0], inverter.middle, reach=[at.enb_left])
    frame.via(at.enb_left, inverter.middle, "m2", "m3")
    inverter.extend([1], at.strip2 + 0.3)
    frame.vwire("m3", at.en_left, inverter.top + 0.55, at.p - 0.55, BUS)
    frame.vwire("m3", at.enb_left, inverter.middle, at.p + 0.5, BUS)
    frame.label("m3", at.en_left, centre((at.q1, at.q2)), "en")


# ----------------------------------------------------------------------------
# Miller capacitor and zero resistor, right of the quad
# ----------------------------------------------------------------------------
# The top plate (first terminal of XCc) is cz, so the bottom plate on
# metal5 sits on the low-impedance output.
def draw_compensation(frame, at):
    cap = capacitor(SIZES["XCc"][1], SIZES["XCc"][2])
    left, bottom, right, top = cap.plate
    x0, y0 = at.o1_bus + 2.4, at.q1
    frame.cell.add(gdstk.Reference(cap.cell, (snap(x0 - left), snap(y0 - bottom))))
    plate = (x0, y0, x0 + right - left, y0 + top - bottom)

    # zero resistor between the o1 bus and the top plate
    body = resistor(SIZES["XRz"][1], SIZES["XRz"][2])
    x_rz = at.o1_bus + 1.0
    y_rz = centre(plate[1::2]) - 0.5
    zero = PlacedResistor(frame, body, x_rz - body.width / 2, y_rz)
    frame.via(zero.x, zero.bottom, "m1", "m2")
    frame.hwire("m2", at.o1_bus, zero.x, zero.bottom)
    frame.via(at.o1_bus, zero.bottom, "m2", "m3")
    frame.via(zero.x, zero.top, "m1", "m5")
    frame.square("m5", zero.x, zero.top, 1.0)
    frame.square("topvia1", zero.x, zero.top, TOP_CUT)
    frame.rect("topmetal1", zero.x - 0.82, zero.top - 0.82, plate[0] + 2.0, zero.top + 0.82)

    # bottom plate out to the output bus
    frame.rect("m5", plate[2] - 0.5, zero.top - 1.0, at.out_bus + 0.6, zero.top + 1.0)
    frame.via_array(at.out_bus, zero.top, "m3", "m5", columns=2, rows=3)


# ----------------------------------------------------------------------------
# Metal3 buses between the rows
# ----------------------------------------------------------------------------
def draw_buses(frame, at):
    frame.vwire("m3", at.o1_bus, at.n3_top - 1.0, at.o1, BUS)
    frame.vwire("m3", at.dm_bus, at.n3_top - 1.0, at.dm, BUS)
    frame.vwire("m3", at.out_bus, at.out_strap, at.high, BUS)
    frame.via(at.out_bus, at.out_strap, "m2", "m3")
    frame.label("m3", at.out_bus, centre((at.q1, at.q2)), "out")
    frame.vwire("m3", at.enb_bus, at.n1 + 4.55, at.enb_track, BUS)
    frame.vwire("m3", at.vcn_bus, at.vcn_strap, at.high, BUS)
    frame.vwire("m3", at.nb_bus, at.nb_bar, at.high, BUS)
    frame.hwire("m2", at.nb_bus, at.nb_left, at.nb_bar)
    frame.via(at.nb_bus, at.nb_bar, "m2", "m3")


# ----------------------------------------------------------------------------
# Supply rails and ties
# ----------------------------------------------------------------------------
# Every tie strip gets metal1 to metal4 with cut rows, and metal5 and
# topmetal1 rails over the vdd and vss strips with pins on the axis. The
# cascode row's vss strip joins the bottom rail by metal5 at both edges.
# The block draws about 0.3 mA, which half the kit's 105 C density carries
# on 0.3 um of metal2 to metal5, so the rails are sized for resistance. With
# 2.4 um of topmetal1 the drop from the pin to either end stays under 0.1 mV.
def draw_supply(top, at):
    frame = Frame(top)
    left, right = at.left, at.right
    frame.place(tie("ptap1", right - left, at.rail_strip), left, 0.0)
    frame.place(tie("ptap1", right - left, TIE), left, at.strip2)
    frame.rect("m1", left, 0.1, right, at.rail_strip - 0.1)
    frame.rect("m1", left, at.strip2 + 0.1, right, at.strip2 + TIE - 0.1)
    frame.rect("m1", left, at.vdd_strip + 0.3, right, at.vdd_strip + 0.7)
    strap(top, 1, left, right, at.rail_strip / 2)
    strap(top, 1, left, right, at.strip2 + TIE / 2)
    strap(top, 1, left, right, at.vdd_strip + 0.5)

    bottom = (at.rail_strip / 2 - RAIL / 2, at.rail_strip / 2 + RAIL / 2)
    middle = (at.strip2 + TIE / 2 - 1.0, at.strip2 + TIE / 2 + 1.0)
    upper = (at.vdd_strip + 0.5 - RAIL / 2, at.vdd_strip + 0.5 + RAIL / 2)
    for y0, y1 in (bottom, upper):
        frame.rect("m5", left, y0, right, y1)
        frame.rect("topmetal1", left, y0, right, y1)
        top_cuts(frame, left, right, y0, y1)
    frame.rect("m5", left, middle[0], right, middle[1])
    for x0, x1 in ((left, left + 1.6), (right - 1.6, right)):
        frame.rect("m5", x0, bottom[0], x1, middle[1])
    frame.label("topmetal1", 0.0, centre(bottom), "vss")
    frame.label("topmetal1", 0.0, centre(upper), "vdd")


def build():
    top = gdstk.Cell(NAME)
    frame = Frame(top)
    at = plan()
    draw_sinks(frame, at)
    draw_pmos_row(frame, at)
    draw_cascodes(frame, at)
    draw_quad(frame, at)
    draw_inverter(frame, at)
    draw_compensation(frame, at)
    draw_buses(frame, at)
    draw_supply(top, at)
    return top


if __name__ == "__main__":
    write_cell(build())
