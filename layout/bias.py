# ============================================================================
# bias.py                 gdstk layout of the bias block
# ============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from limiting_cell import (PAD, TIE, WELL_MARGIN, WELL_TIE,  # noqa: E402
                           Device, Frame, Placed, centre, dummy_gate, snap, strap, top_cuts, tie,
                           write_cell)

# ----------------------------------------------------------------------------
# Units and order
# ----------------------------------------------------------------------------
# Every mirror is built from 5 um fingers, so each ratio of circuits/bias.sp
# is a count of equal units. R is the reference diode, P the 5x copy for
# vbp and Q the 8x copy for vbn.
FINGER = 5.0
MIRROR_ROW = "QPQPQRQQPQPQPQ"
CASCODES = MIRROR_ROW               # two-finger cascode units, same order
SOURCE_PB = (4, 9, 17, 22)         # drain stripes of the vbn source row that belong to its diode

GAP = 0.6                          # active to active between neighbouring devices
COLUMN_PITCH = 0.9
BUS_PITCH = 0.8
VBN_STRAP = 1.0                    # 0.9 mA from the vbn source to its diode

COLUMNS = ["iref", "nref", "pm1", "qm1", "pm2", "qm2", "vbp", "pb", "en", "enb"]
PORTS = ("iref", "vbp", "en")


def unit(kind, l, fingers, width=FINGER):
    return Device(kind, w=snap(width * fingers), l=l, ng=fingers)


def dummy(kind, l, width=FINGER):
    return Device(kind, w=width, l=l, ng=1)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Nets that join rows run on metal3 columns at the left edge, and every row
# reaches them on metal2.
class Wiring:
    def __init__(self, top, x0):
        self.frame = Frame(top)
        self.column = {net: x0 + index * COLUMN_PITCH for index, net in enumerate(COLUMNS)}
        self.reach = {net: [] for net in COLUMNS}
        self.ties = []

    def to_column(self, net, x, y, low="m2"):
        if low == "m1":
            self.frame.via(x, y, "m1", "m2")
        self.frame.hwire("m2", self.column[net], x, y)
        self.drop(net, y)

    def drop(self, net, y):
        self.frame.via(self.column[net], y, "m2", "m3")
        self.reach[net].append(y)

    def tie_strip(self, kind, x0, x1, y):
        self.frame.place(tie(kind, x1 - x0, TIE if kind == "ptap1" else WELL_TIE), x0, y)
        middle = y + (TIE if kind == "ptap1" else WELL_TIE) / 2
        self.frame.rect("m1", x0, middle - 0.2, x1, middle + 0.2)
        self.ties.append((kind, x0, x1, middle))
        return middle

    def columns(self):
        for net, ys in self.reach.items():
            if ys:
                self.frame.vwire("m3", self.column[net], min(ys), max(ys))
        for net in PORTS:
            ys = self.reach[net]
            self.frame.label("m3", self.column[net], centre((min(ys), max(ys))), net)


def tie_dummy(frame, device, rail):
    """A one-finger dummy with its gate and both stripes on the rail at y = rail."""
    dummy_gate(frame, device, 0, 0, -1)
    device.extend([0, 1], rail)


def bank(frame, kind, l, fingers, x, y):
    """Dummy, device and dummy side by side."""
    left = Placed(frame, dummy(kind, l), x, y)
    main = Placed(frame, unit(kind, l, fingers), left.right + GAP, y)
    right = Placed(frame, dummy(kind, l), main.right + GAP, y)
    if kind == "pmos":
        frame.rect("psd", left.x - 0.18, y - 0.3, right.right + 0.18, main.top + 0.3)
    return main, (left, right)


def diode_link(frame, device, stripe, y_strap):
    """Gate bar up to the device's own drain strap on one drain stripe."""
    x = device.stripes[stripe]
    y_gate = device.y - 0.55
    frame.via(x, y_gate, "m1", "m2")
    frame.vwire("m2", x, y_gate, y_strap)


# ----------------------------------------------------------------------------
# vbn diode, its pull-down and the enable inverter
# ----------------------------------------------------------------------------
def draw_vbn_row(wiring, x0, y):
    frame = wiring.frame
    y_device = y + 1.1
    inverter = Placed(frame, Device("nmos", w=0.5, l=0.13, ng=1), x0, y_device)
    pulldown = Placed(frame, Device("nmos", w=4, l=0.13, ng=1), inverter.right + 1.4, y_device)
    diode, dummies = bank(frame, "nmos", 0.5, 90, pulldown.right + 1.2, y_device)
    right = dummies[1].right
    rail = diode.top + 0.5

    # sources up to the tie above
    for device in (inverter, pulldown, diode):
        device.extend(device.sources(), rail + TIE / 2)
    for device in dummies:
        tie_dummy(frame, device, rail + TIE / 2)

    # vbn drains, and the diode's gate on them
    y_vbn = diode.y + 1.0
    x_vbn = right + 1.0
    diode.strap(diode.drains(), y_vbn, reach=[pulldown.stripes[1], x_vbn], width=VBN_STRAP)
    pulldown.strap([1], y_vbn, width=VBN_STRAP)
    diode.gate_bar(diode.all_gates(), -1)
    diode_link(frame, diode, diode.drains()[0], y_vbn)

    # The line to the tails leaves from the diode's gate link, where no
    # current flows, so the drop along the vbn strap stays out of every copy.
    x_link = diode.stripes[diode.drains()[0]]
    y_tap = diode.y + 0.05
    frame.via(x_link, y_tap, "m2", "m4")
    x_pin = x_vbn + 1.6
    frame.hwire("m4", x_link, x_pin, y_tap)

    # enb: inverter drain to the pull-down gate and up to its column
    y_enb = inverter.middle
    inverter.strap([1], y_enb)
    x_enb = inverter.right + 0.7
    frame.hwire("m2", inverter.stripes[1], x_enb, y_enb)
    y_pull = pulldown.gate_bar([0], -1, reach=x_enb)
    frame.via(x_enb, y_pull, "m1", "m2")
    frame.vwire("m2", x_enb, y_pull, y_enb)
    frame.vwire("m2", inverter.stripes[1], y_enb, y_enb + 0.9)
    wiring.to_column("enb", inverter.stripes[1], y_enb + 0.9)

    # en to the inverter gate
    x_in = inverter.x - 0.4
    y_in = inverter.gate_bar([0], -1, reach=x_in)
    wiring.to_column("en", x_in, y_in, low="m1")
    frame.via_array(x_vbn, y_vbn, "m2", "m3", columns=2, rows=3)
    return rail, right, x_vbn, y_vbn, (x_pin, y_tap)


# ----------------------------------------------------------------------------
# Reference mirror bank, l = 2 um
# ----------------------------------------------------------------------------
# Four rows of 28 fingers, each holding one reference, five 5x and eight 8x
# drain stripes, in the order A B B A, so every device's centroid sits at
# the bank's middle. The gates reach nref through the reference stripe.
def draw_mirrors(wiring, x0, y):
    frame = wiring.frame
    nets = {"R": "nref", "P": "pm1", "Q": "qm1"}
    for index in range(4):
        order = MIRROR_ROW if index in (0, 3) else MIRROR_ROW[::-1]
        device, dummies = bank(frame, "nmos", 2.0, 2 * len(order), x0, y + 1.1)
        rail = device.top + 0.5
        device.extend(device.sources(), rail + TIE / 2)
        for part in dummies:
            tie_dummy(frame, part, rail + TIE / 2)

        drains = device.drains()
        heights = {"R": device.y + 1.1, "P": device.y + 2.5, "Q": device.y + 3.9}
        for letter, net in nets.items():
            stripes = [drains[position] for position, owner in enumerate(order) if owner == letter]
            device.strap(stripes, heights[letter], reach=[wiring.column[net]])
            wiring.drop(net, heights[letter])
        device.gate_bar(device.all_gates(), -1)
        diode_link(frame, device, drains[order.index("R")], heights["R"])

        right = dummies[1].right
        wiring.tie_strip("ptap1", wiring.column["iref"] - 0.6, right + 1.6, rail)
        y = rail + TIE
    return y, right


# ----------------------------------------------------------------------------
# Cascodes and enable switches
# ----------------------------------------------------------------------------
# Two-finger units with the drain on both outer stripes, so each unit's
# drain and source climb to the buses above on stripes of their own.
def draw_cascodes(wiring, x0, y):
    frame = wiring.frame
    y_device = y + 1.1
    owners = {"R": ("iref", "nref"), "P": ("pm2", "pm1"), "Q": ("qm2", "qm1")}
    start = Placed(frame, dummy("nmos", 0.5), x0, y_device)
    x = start.right + GAP
    units = []
    for letter in CASCODES:
        units.append((letter, Placed(frame, unit("nmos", 0.5, 2), x, y_device)))
        x = units[-1][1].right + GAP
    end = Placed(frame, dummy("nmos", 0.5), x, y_device)
    switch_p = Placed(frame, unit("nmos", 0.13, 2), end.right + 1.6, y_device)
    switch_q = Placed(frame, unit("nmos", 0.13, 4), switch_p.right + 1.2, y_device)
    top = units[0][1].top

    # one bus a net above the row
    buses = ["iref", "nref", "pm1", "qm1", "pm2", "qm2", "vbp", "pb"]
    bus = {net: top + 0.9 + index * BUS_PITCH for index, net in enumerate(buses)}
    x_en = switch_q.right + 0.5
    right = x_en + 0.6
    for net, y_bus in bus.items():
        if net in ("pm2", "qm2", "vbp"):
            frame.hwire("m2", x0, switch_q.right + 0.1, y_bus)
            continue
        frame.hwire("m2", wiring.column[net], switch_q.right + 0.1, y_bus)
        wiring.drop(net, y_bus)

    def up(device, stripe, net):
        device.extend([stripe], bus[net])
        frame.via(device.stripes[stripe], bus[net], "m1", "m2")

    for letter, device in units:
        drain, source = owners[letter]
        up(device, 0, drain)
        up(device, 2, drain)
        up(device, 1, source)
    for stripe, net in ((0, "vbp"), (1, "pm2"), (2, "vbp")):
        up(switch_p, stripe, net)
    for stripe, net in ((0, "pb"), (1, "qm2"), (2, "pb"), (3, "qm2"), (4, "pb")):
        up(switch_q, stripe, net)

    # dummies on the tie below, cascode gates on iref, switch gates on en
    for device in (start, end):
        tie_dummy(frame, device, y - TIE / 2)
    fingers = [device for _, device in units]
    y_gate = y_device - 0.55
    for device in fingers + [switch_p, switch_q]:
        device.gate_bar(device.all_gates(), -1)
    frame.rect("m1", fingers[0].x, y_gate - 0.13, fingers[-1].right, y_gate + 0.13)
    wiring.to_column("iref", fingers[0].x + 0.3, y_gate, low="m1")
    frame.rect("m1", switch_p.x, y_gate - 0.13, x_en + PAD / 2, y_gate + 0.13)
    y_en = bus["pb"] + BUS_PITCH
    frame.via(x_en, y_gate, "m1", "m4")
    frame.vwire("m4", x_en, y_gate, y_en)
    frame.hwire("m4", wiring.column["en"], x_en, y_en)
    frame.via(wiring.column["en"], y_en, "m3", "m4")
    wiring.reach["en"].append(y_en)
    return y_en + 0.6, right, bus


# ----------------------------------------------------------------------------
# PMOS diodes, the vbn source and the pull-ups
# ----------------------------------------------------------------------------
# The vbn source shares its row with its diode. Its 45 fingers are odd, so
# the row ends on a vbn drain, and the end dummy stands apart.
def draw_pmos(wiring, x0, y, x_vbn, buses):
    frame = wiring.frame
    y_device = y + 1.1
    inverter = Placed(frame, Device("pmos", w=1, l=0.13, ng=1), x0, y_device)
    pull_p = Placed(frame, Device("pmos", w=2, l=0.13, ng=1), inverter.right + 1.2, y_device)
    pull_q = Placed(frame, Device("pmos", w=2, l=0.13, ng=1), pull_p.right + 1.2, y_device)
    diode, diode_dummies = bank(frame, "pmos", 0.5, 20, pull_q.right + 1.6, y_device)
    source, source_dummies = bank(frame, "pmos", 0.5, 53, diode_dummies[1].right + 1.6, y_device)
    right = source_dummies[1].right
    rail = source.top + 0.6

    # well and its tie
    well_left = x0 - WELL_MARGIN - 0.6
    frame.rect("nwell", well_left, y + 0.2, right + WELL_MARGIN + 0.6, rail + WELL_TIE + 0.31)
    middle = wiring.tie_strip("ntap1", well_left + 0.31, right + 0.6, rail)
    for device in (inverter, pull_p, pull_q, diode, source):
        device.extend(device.sources(), middle)
    for part in diode_dummies + source_dummies:
        tie_dummy(frame, part, middle)

    # drains, lowest first where the gate joins them
    drains = source.drains()
    pb = [drains[index] for index in SOURCE_PB]
    vbn = [stripe for stripe in drains if stripe not in pb]
    y_low_strap, y_vbn = source.y + 1.1, source.y + 2.9
    source.strap(vbn, y_vbn, reach=[x_vbn], width=VBN_STRAP)
    frame.via_array(x_vbn, y_vbn, "m2", "m3", columns=2, rows=3)
    for device, stripes, net in ((diode, diode.drains(), "vbp"), (source, pb, "pb")):
        x_drop = device.x - 0.3
        device.strap(stripes, y_low_strap, reach=[x_drop])
        frame.via(x_drop, y_low_strap, "m2", "m3")
        frame.vwire("m3", x_drop, buses[net], y_low_strap)
        frame.via(x_drop, buses[net], "m2", "m3")
        device.gate_bar(device.all_gates(), -1)
        diode_link(frame, device, stripes[0], y_low_strap)

    # vbp leaves from the diode's gate link, clear of the drop that its
    # drain current makes in the vias down to the switch
    x_link = diode.stripes[diode.drains()[0]]
    y_tap = diode.y + 0.3
    frame.via(x_link, y_tap, "m2", "m4")
    frame.hwire("m4", wiring.column["vbp"], x_link, y_tap)
    frame.via(wiring.column["vbp"], y_tap, "m3", "m4")
    wiring.reach["vbp"].append(y_tap)

    # small devices: drains down below the gates, then left to their columns
    y_low = y_device - 1.2
    for device, net in ((inverter, "enb"), (pull_p, "vbp"), (pull_q, "pb")):
        x = device.stripes[1]
        device.strap([1], device.middle)
        frame.vwire("m2", x, y_low, device.middle)
        wiring.to_column(net, x, y_low)
        y_low -= 0.8
    for device in (inverter, pull_p, pull_q):
        device.gate_bar([0], -1)
    y_gate = y_device - 0.55
    frame.rect("m1", inverter.x - 0.6, y_gate - 0.13, pull_q.right - 0.3, y_gate + 0.13)
    wiring.to_column("en", inverter.x - 0.45, y_gate, low="m1")
    return rail + WELL_TIE, right, well_left


# ----------------------------------------------------------------------------
# Supply straps and ports
# ----------------------------------------------------------------------------
# Metal2 to metal4 over every tie strip, metal5 and topmetal1 over them, and
# a vss trunk that joins the strips down the left edge.
def draw_supply(top, wiring, left, right, x_vbn, y_vbn, pin, diode_rail):
    frame = wiring.frame
    vss = [middle for kind, _, _, middle in wiring.ties if kind == "ptap1"]
    vdd = [middle for kind, _, _, middle in wiring.ties if kind == "ntap1"]
    frame.vwire("m3", x_vbn, min(y_vbn), max(y_vbn), VBN_STRAP)
    frame.vwire("m4", pin[0], pin[1], pin[1] + 3.0)
    frame.label("m4", pin[0], pin[1] + 2.5, "vbn")
    for kind, x0, x1, middle in wiring.ties:
        strap(top, 1, x0, x1, middle)
        frame.rect("m5", x0, middle - 0.6, x1, middle + 0.6)

    # The vbn diode's 0.9 mA runs to the trunk on topmetal1, so its source
    # sits within a millivolt of the vss pin.
    middle = diode_rail + TIE / 2
    x1 = next(end for kind, _, end, y in wiring.ties if y == middle)
    frame.rect("m5", left, middle - 1.0, x1, middle + 1.0)
    frame.rect("topmetal1", left, middle - 1.0, x1, middle + 1.0)
    top_cuts(frame, left, x1, middle - 1.0, middle + 1.0)
    frame.rect("m5", left, min(vss) - 0.6, left + 3.0, max(vss) + 0.6)
    frame.label("m5", left + 1.5, centre((min(vss), max(vss))), "vss")
    frame.rect("topmetal1", left, vdd[0] - 1.0, right, vdd[0] + 1.5)
    frame.rect("m5", left, vdd[0] - 0.6, right, vdd[0] + 1.5)
    top_cuts(frame, left, right, vdd[0] - 0.6, vdd[0] + 1.5)
    frame.label("topmetal1", centre((left, right)), vdd[0] + 0.4, "vdd")


def build():
    top = gdstk.Cell("bias")
    wiring = Wiring(top, 0.9)
    x0 = wiring.column["enb"] + 1.4
    left = wiring.column["iref"] - 0.6

    rail, right, x_vbn, y_vbn, pin = draw_vbn_row(wiring, x0, TIE)
    wiring.tie_strip("ptap1", left, right + 1.6, 0.0)
    wiring.tie_strip("ptap1", left, right + 1.6, rail)
    y, mirror_right = draw_mirrors(wiring, x0, rail + TIE)
    y, cascode_right, buses = draw_cascodes(wiring, x0, y)
    y_top, pmos_right, _ = draw_pmos(wiring, x0, y + 2.4, x_vbn, buses)
    wiring.columns()
    draw_supply(top, wiring, left, max(right, mirror_right, cascode_right, pmos_right) + 1.6,
                x_vbn, [y_vbn, y + 2.4 + 1.1 + 2.9], pin, rail)

    return top


if __name__ == "__main__":
    write_cell(build())
