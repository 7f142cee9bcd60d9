# ============================================================================
# ptat_sensor.py          gdstk layout of the PTAT sensor
# ============================================================================
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from limiting_cell import (BAR_FAR, BAR_NEAR, CONTACT, STRAP, TIE, WELL_MARGIN,  # noqa: E402
                           WELL_TIE, Device, Frame, Placed, centre, cut_row, snap, tie, write_cell)

NAME = "ptat_sensor"

# ----------------------------------------------------------------------------
# Sizes from circuits/ptat_sensor.sp
# ----------------------------------------------------------------------------
#              device   w (um)   l (um)   ng
UNIT       = ("pmos",     95,     0.26,    19)   # XMa, and each eighth of XMb
COPY       = ("pmos",     10,     0.5,      2)   # each half of XMca and XMcb
SWITCH     = ("pmos",      4,     0.13,     2)   # XMsa, XMsb
INVERTER_P = ("pmos",      1,     0.13,     1)
INVERTER_N = ("nmos",    0.5,     0.13,     1)

# XMa sits in the middle, and the eight XMb units around it share its centroid.
PATTERN = ["bbb",
           "bab",
           "bbb"]

# ----------------------------------------------------------------------------
# Spacings (um)
# ----------------------------------------------------------------------------
GAP         = 2.2     # well to well, with a substrate tie strip in the middle
TAP_GAP     = 0.9     # device active to its well tie
COPY_GAP    = 0.9     # active to active in the copy row
SWITCH_GAP  = 2.4     # copy row end to a switch, room for the vbp riser
SHIFT       = 1.2     # inverter NMOS to the copy row's well
RISER       = 0.6     # va, vb and vbp risers
ROW_LINE    = 0.6     # vb along each row of well ties


def mos(size, dummies=0):
    kind, w, l, ng = size
    return Device(kind, w=snap(w / ng * (ng + dummies)), l=l, ng=ng + dummies)


# A dummy gate tied on top of its device to the stripes on both sides of it,
# which are on one net.
def tie_gate_top(frame, device, finger):
    x0, x1 = device.gates[finger]
    x = centre((x0, x1))
    edge = device.top
    near, far = edge + BAR_NEAR, edge + BAR_FAR
    middle = (near + far) / 2
    frame.rect("poly", x0, edge + 0.18, x1, near)
    frame.rect("poly", x - 0.15, near, x + 0.15, far)
    frame.square("cont", x, middle, CONTACT)
    left, right = device.stripes[finger], device.stripes[finger + 1]
    frame.rect("m1", left - 0.08, middle - 0.13, right + 0.08, middle + 0.13)


# ----------------------------------------------------------------------------
# One unit of the sensing pair in its own well
# ----------------------------------------------------------------------------
# Twenty-one fingers: finger 0 is a dummy on the source net, fingers 1 to 19
# are the unit, and finger 20 is a dummy on vss, so every unit finger has a
# gate at the same pitch on both sides. Gates and drains go straight down to
# the tie strip below, sources and well up to the well tie above.
def draw_unit(frame, unit, x0, y0, owner):
    device = Placed(frame, unit, x0 + WELL_MARGIN, y0 + BAR_FAR + 0.3)
    last = len(unit.gates) - 1
    sources = [0] + list(range(1, last, 2))
    drains = list(range(2, last + 2, 2)) + [last + 1]

    # gates and drains on vss
    device.gate_bar(range(1, last + 1), -1, reach=device.stripes[last + 1])
    device.extend(drains, y0 - GAP / 2)
    tie_gate_top(frame, device, 0)

    # well tie on the source
    y_tie = device.top + TAP_GAP
    frame.place(tie("ntap1", unit.width + 0.14, WELL_TIE), device.x - 0.07, y_tie)
    frame.rect("nwell", x0, y0, x0 + unit.width + 2 * WELL_MARGIN, y_tie + WELL_TIE + 0.24)
    y_source = y_tie + WELL_TIE / 2
    device.extend(sources, y_source)
    frame.rect("m2", device.x, y_source - 0.25, device.right, y_source + 0.25)
    cut_row(frame, "via1", [(device.x, device.right)], y_source)

    # An XMa unit carries 20 uA against 2.5 uA in each XMb unit, so its strap
    # goes on to metal4 with a cut row at every layer instead of one via stack.
    levels = ["m3"] if owner == "b" else ["m3", "m4"]
    for index, metal in enumerate(levels):
        frame.rect(metal, device.x, y_source - 0.25, device.right, y_source + 0.25)
        cut_row(frame, f"via{index + 2}", [(device.x, device.right)], y_source)
    return SimpleNamespace(left=device.x, right=device.right, y_source=y_source, x=centre((device.x, device.right)))


def unit_size(unit):
    return unit.width + 2 * WELL_MARGIN, BAR_FAR + 0.3 + unit.height + TAP_GAP + WELL_TIE + 0.24


# ----------------------------------------------------------------------------
# Sensing array and its substrate ties
# ----------------------------------------------------------------------------
def draw_array(top):
    frame = Frame(top)
    unit = mos(UNIT, dummies=2)
    width, height = unit_size(unit)
    pitch_x, pitch_y = width + GAP, height + GAP
    left = [column * pitch_x - width / 2 for column in (-1, 0, 1)]
    bottom = [GAP + row * pitch_y for row in range(3)]

    units = {}
    for row, owners in enumerate(PATTERN):
        for column, owner in enumerate(owners):
            units[(row, column)] = draw_unit(frame, unit, left[column], bottom[row], owner)

    # tie grid around every well
    # The block draws 40 uA, far below what one cut or a 0.4 um strap may
    # carry at 125 C, so the ties are sized for equal drops instead. Every
    # unit's gates and drains land on the strip just below it, and each strip
    # has metal2 over a cut row along its whole length.
    xs = [x - GAP / 2 for x in left] + [left[-1] + width + GAP / 2]
    ys = [y - GAP / 2 for y in bottom] + [bottom[-1] + height + GAP / 2]
    x0, x1 = xs[0] - TIE / 2, xs[-1] + TIE / 2
    for y in ys:
        frame.place(tie("ptap1", x1 - x0, TIE), x0, y - TIE / 2)
        frame.rect("m1", x0, y - 0.2, x1, y + 0.2)
        frame.rect("m2", x0, y - 0.25, x1, y + 0.25)
        cut_row(frame, "via1", [(x0, x1)], y)
    for x in xs:
        for low, high in zip(ys, ys[1:]):
            frame.place(tie("ptap1", TIE, high - low - TIE), x - TIE / 2, low + TIE / 2)
            frame.rect("m1", x - 0.2, low, x + 0.2, high)

    # vb along each run of XMb units, out to the outer channels, and va on
    # metal4 from every XMa unit to the axis
    for row, owners in enumerate(PATTERN):
        y = units[(row, 0)].y_source
        for run in runs(owners, "b"):
            start = xs[0] if run[0] == 0 else units[(row, run[0])].left
            end = xs[-1] if run[-1] == len(owners) - 1 else units[(row, run[-1])].right
            frame.hwire("m3", start, end, y, ROW_LINE)
        if "a" in owners:
            reach = [units[(row, column)].x for column, owner in enumerate(owners) if owner == "a"] + [0.0]
            frame.hwire("m4", min(reach), max(reach), y, RISER)
    va_rows = [row for row, owners in enumerate(PATTERN) if "a" in owners]
    return SimpleNamespace(xs=xs, ys=ys, units=units,
                           vb_low=units[(0, 0)].y_source, vb_high=units[(len(PATTERN) - 1, 0)].y_source,
                           va_low=units[(va_rows[0], 0)].y_source)


def runs(owners, owner):
    found, current = [], []
    for column, name in enumerate(owners):
        if name == owner:
            current.append(column)
        elif current:
            found.append(current)
            current = []
    return found + [current] * bool(current)


# ----------------------------------------------------------------------------
# Current copies, enable switches and inverter above the array
# ----------------------------------------------------------------------------
# The copies are split in halves and placed A B B A about the axis, between
# dummies on vdd. va and vb leave the copy row on different metals, so no
# net of one branch crosses a net of the other on the same layer.
def draw_copies(top, array):
    frame = Frame(top)
    half, switch = mos(COPY), mos(SWITCH)
    dummy = Device("pmos", w=snap(COPY[1] / COPY[3]), l=COPY[2], ng=1)
    inverter_p, inverter_n = mos(INVERTER_P), mos(INVERTER_N)

    y_well = array.ys[-1] + GAP / 2
    y_enb = y_well + 0.9
    y_gate = y_well + 1.85
    y_device = y_gate + (BAR_NEAR + BAR_FAR) / 2
    y_drain = y_device + 1.0
    y_sb = y_device + 3.2
    y_sa = y_device + 4.2
    y_tie = y_device + half.height + TAP_GAP
    y_top = y_tie + WELL_TIE + 0.24

    # copy row, A B B A between two dummies
    x_b1 = -COPY_GAP / 2 - half.width
    x_a1 = x_b1 - COPY_GAP - half.width
    x_b2 = COPY_GAP / 2
    x_a2 = x_b2 + half.width + COPY_GAP
    halves = {"a1": Placed(frame, half, x_a1, y_device), "b1": Placed(frame, half, x_b1, y_device),
              "b2": Placed(frame, half, x_b2, y_device), "a2": Placed(frame, half, x_a2, y_device)}
    dummies = [Placed(frame, dummy, x_a1 - COPY_GAP - dummy.width, y_device),
               Placed(frame, dummy, x_a2 + half.width + COPY_GAP, y_device)]
    switch_y = y_device + half.height - switch.height
    switches = {"a": Placed(frame, switch, dummies[0].x - SWITCH_GAP - switch.width, switch_y),
                "b": Placed(frame, switch, dummies[1].right + SWITCH_GAP, switch_y)}
    x_inverter_p = switches["a"].x - 1.6 - inverter_p.width
    inverter = {"p": Placed(frame, inverter_p, x_inverter_p, y_device),
                "n": Placed(frame, inverter_n, x_inverter_p - SHIFT - inverter_n.width, y_device)}

    # well and its tie on vdd
    well_left = inverter["p"].x - WELL_MARGIN
    well_right = switches["b"].right + WELL_MARGIN
    frame.rect("nwell", well_left, y_well, well_right, y_top)
    frame.place(tie("ntap1", well_right - well_left - 0.48, WELL_TIE), well_left + 0.24, y_tie)
    y_vdd = y_tie + WELL_TIE / 2
    frame.rect("m1", well_left + 0.24, y_vdd - 0.2, well_right - 0.24, y_vdd + 0.2)
    frame.rect("m2", well_left + 0.24, y_vdd - 0.25, well_right - 0.24, y_vdd + 0.25)
    cut_row(frame, "via1", [(well_left + 0.24, well_right - 0.24)], y_vdd)

    # vbp on every half's gate
    x_vbp = centre((switches["a"].right, dummies[0].x))
    for device in halves.values():
        device.gate_bar(device.all_gates(), -1)
        frame.via(centre((device.stripes[0], device.stripes[-1])), y_gate, "m1", "m2")
    frame.hwire("m2", x_vbp, centre((halves["a2"].stripes[0], halves["a2"].stripes[-1])), y_gate)
    frame.via(x_vbp, y_gate, "m2", "m4")
    frame.vwire("m4", x_vbp, y_gate, y_top - 0.3, RISER)

    # sources through the switches
    for name, device in halves.items():
        y = y_sa if name[0] == "a" else y_sb
        device.strap(device.sources(), y)
        for index in device.sources():
            frame.via(device.stripes[index], y, "m2", "m3")
    frame.via(switches["a"].stripes[1], y_sa, "m1", "m3")
    frame.via(switches["b"].stripes[1], y_sb, "m1", "m3")
    frame.hwire("m3", switches["a"].stripes[1], halves["a2"].stripes[-1], y_sa, STRAP)
    frame.hwire("m3", halves["b1"].stripes[0], switches["b"].stripes[1], y_sb, STRAP)
    for device in list(switches.values()) + dummies:
        device.extend(device.sources() if device in switches.values() else [0, 1], y_vdd)
    for device in dummies:
        tie_gate_top(frame, device, 0)

    # drains: va on metal4 along the row, vb down to the array on metal3
    for name, device in halves.items():
        x = device.stripes[1]
        device.strap([1], y_drain)
        if name[0] == "a":
            frame.via(x, y_drain, "m2", "m4")
        else:
            frame.via(x, y_drain, "m2", "m3")
            frame.vwire("m3", x, array.vb_high, y_drain)
    frame.hwire("m4", halves["a1"].stripes[1], halves["a2"].stripes[1], y_drain)

    # switch gates on enb, below the row
    stubs = {"a": switches["a"].x - 0.5, "b": switches["b"].right + 0.5}
    for key, device in switches.items():
        y = device.gate_bar(device.all_gates(), -1, reach=stubs[key])
        frame.via(stubs[key], y, "m1", "m2")
        frame.vwire("m2", stubs[key], y_enb, y)

    # inverter, its NMOS outside the well with a tie of its own
    x_en = centre((inverter["n"].right, inverter["p"].x))
    x_drop = inverter["p"].right + 0.5
    for device in inverter.values():
        device.gate_bar([0], -1, reach=x_en)
        device.strap([1], y_device + 0.25, reach=[x_drop])
    frame.via(x_en, y_gate, "m1", "m3")
    frame.vwire("m3", x_en, y_gate, y_top - 0.3)
    frame.vwire("m2", x_drop, y_enb, y_device + 0.25)
    frame.hwire("m2", x_drop, stubs["b"], y_enb)
    inverter["p"].extend([0], y_vdd)
    nmos = inverter["n"]
    y_local = nmos.top + 0.5
    x_vss = nmos.x - 0.6
    frame.place(tie("ptap1", nmos.right + 0.2 - (x_vss - 0.2), TIE), x_vss - 0.2, y_local)
    frame.rect("m1", x_vss - 0.2, y_local + 0.1, nmos.right + 0.2, y_local + 0.5)
    nmos.extend([0], y_local + 0.3)
    frame.vwire("m1", x_vss, array.ys[-1], y_local + 0.3)

    # risers to the top edge
    frame.vwire("m4", 0.0, array.va_low, y_top - 0.3, RISER)
    frame.vwire("m3", array.xs[0], array.vb_low, array.vb_high, RISER)
    frame.vwire("m3", array.xs[-1], array.vb_low, y_top - 0.3, RISER)

    # ports
    frame.label("m4", 0.0, y_top - 0.3, "va")
    frame.label("m3", array.xs[-1], y_top - 0.3, "vb")
    frame.label("m4", x_vbp, y_top - 0.3, "vbp")
    frame.label("m3", x_en, y_top - 0.3, "en")
    frame.label("m2", 0.0, y_vdd, "vdd")
    frame.label("m2", 0.0, array.ys[0], "vss")


def build():
    top = gdstk.Cell(NAME)
    array = draw_array(top)
    draw_copies(top, array)
    return top


if __name__ == "__main__":
    write_cell(build())
