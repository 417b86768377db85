#!/usr/bin/env python3
"""tk_pair layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sky130 import (CAPM, DIFF, LI, LICON, LVTN, M1, M2, M3, M4, MCON, NPC, NSDM,  # noqa: E402
                    NWELL, POLY, POLYRES, PSDM, RPM, TAP, TEXT, VIA1, VIA2, VIA3, write)

# sizes, as in the tk_pair netlist
PAIR_UNITS = 6             # two-finger units a side of the pair, 12 fingers
FINGER_W = 2.0             # pair and sense finger width
PAIR_L = 0.15
CC_SIDE = 7.0              # gate coupling MIM, square
CO_SIDE = 10.0             # LO output MIM, square
RB_L = 9.0                 # gate bias resistor body
RNB_L = 2.0                # reference diode resistor body
RES_W = 0.35
MIRROR_W = 2.0             # XMREF, XMRUN, XMBST: two fingers of 2 um each
MIRROR_L = 1.0
PMIRROR_W = 2.0            # XMPD two fingers, XMPO twelve fingers
PMIRROR_L = 0.25
PMIRROR_FINGERS = (12, 2)
SWITCH_W = 1.0
SWITCH_L = 0.15
INVERTER_N_W = 0.5


# sky130 layers, with this script's metal names
MET1, MET2, MET3, MET4 = M1, M2, M3, M4

# cut sizes and spacings
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17),
        VIA2: (0.2, 0.2), VIA3: (0.2, 0.2)}

# pair row geometry
STRIP = 0.33               # inner source or drain strip
END_STRIP = 0.31           # outer strip of a row
HEAD = 0.33                # gate contact head, square
HEAD_GAP = 0.11            # diffusion edge to head
ENDCAP = 0.13
TAP_W = 0.3

shapes = []
labels = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes.append((layer, x0, y0, x1, y1))


def label(layer, x, y, text):
    labels.append((layer, snap(x), snap(y), text))


def cuts(layer, x0, y0, x1, y1):
    """Fill a region with as many cuts as fit, centred; returns their extent."""
    size, space = CUTS[layer]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch,
                sx + i * pitch + size, sy + j * pitch + size)
    return sx, sy, sx + (nx - 1) * pitch + size, sy + (ny - 1) * pitch + size


def via12(x, y):
    """Via1 with its met1 and met2 pads, long in y."""
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via23(x, y):
    """Via2 with its met2 and met3 pads."""
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def li_to_met1(x0, y0, x1, y1):
    """Mcon row joining li and met1 over a region."""
    box(LI, x0, y0, x1, y1)
    cuts(MCON, x0, y0, x1, y1)
    box(MET1, x0 - 0.03, y0 - 0.06, x1 + 0.03, y1 + 0.06)


def gate_head(x, y_edge, side, width=HEAD, gap=HEAD_GAP):
    """Poly head with licon, li and npc beyond a diffusion edge; returns head centre y."""
    y_near = y_edge + side * gap
    y_far = y_near + side * HEAD
    box(POLY, x - width / 2, y_near, x + width / 2, y_far)
    box(POLY, x - 0.075, y_edge, x + 0.075, y_near)
    yc = (y_near + y_far) / 2
    box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    box(LI, x - 0.165, yc - 0.085, x + 0.165, yc + 0.085)
    box(NPC, x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
    return yc


def gate_pad(x, yc):
    """Mcon, met1 pad and via1 on a gate head at (x, yc)."""
    box(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    box(MET1, x - 0.145, yc - 0.16, x + 0.145, yc + 0.16)
    box(VIA1, x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)


def mos_row(x0, yc, width, length, count, kind, lvt=False):
    """Diffusion, implants and poly fingers of one row; returns strip and gate centres."""
    strips = [x0 + 0.145]
    gates = []
    x = x0 + END_STRIP
    for index in range(count):
        if index:
            strips.append(x + STRIP / 2)
            x += STRIP
        gates.append(x + length / 2)
        box(POLY, x, yc - width / 2 - ENDCAP, x + length, yc + width / 2 + ENDCAP)
        x += length
    x1 = x + END_STRIP
    strips.append(x1 - 0.145)
    box(DIFF, x0, yc - width / 2, x1, yc + width / 2)
    implant = NSDM if kind == "n" else PSDM
    box(implant, x0 - 0.125, yc - width / 2 - 0.125, x1 + 0.125, yc + width / 2 + 0.125)
    if lvt:
        box(LVTN, gates[0] - length / 2 - 0.18, yc - width / 2 - 0.18,
            gates[-1] + length / 2 + 0.18, yc + width / 2 + 0.18)
    return strips, gates, x1


def strip_contacts(x, yc, width, y_from=None, y_to=None, metal_w=0.26):
    """Licons, li, mcons and a met1 strap on one strip; the strap may run past the diffusion."""
    y0 = yc - width / 2
    y1 = yc + width / 2
    _, c0, _, c1 = cuts(LICON, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    box(LI, x - 0.085, c0 - 0.085, x + 0.085, c1 + 0.085)
    cuts(MCON, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
    box(MET1, x - metal_w / 2, y0 + 0.1 if y_from is None else y_from,
        x + metal_w / 2, y1 - 0.1 if y_to is None else y_to)


def tap_ring(x0, y0, x1, y1, kind):
    """Tap ring with li and met1, inner edge at the given box."""
    implant = PSDM if kind == "p" else NSDM
    # Cuts of the sides stop short of the corners, where the long sides' cuts sit.
    for a, b, c, d, inset in ((x0 - TAP_W, y0 - TAP_W, x1 + TAP_W, y0, 0.065),
                              (x0 - TAP_W, y1, x1 + TAP_W, y1 + TAP_W, 0.065),
                              (x0 - TAP_W, y0, x0, y1, 0.3),
                              (x1, y0, x1 + TAP_W, y1, 0.3)):
        box(TAP, a, b, c, d)
        box(LI, a, b, c, d)
        long_x = c - a > d - b
        cuts(LICON, a + 0.065, b + (0.065 if long_x else inset),
             c - 0.065, d - (0.065 if long_x else inset))
        box(MET1, a, b, c, d)
        cuts(MCON, a + 0.065, b + (0.065 if long_x else inset),
             c - 0.065, d - (0.065 if long_x else inset))
    box(implant, x0 - TAP_W - 0.125, y0 - TAP_W - 0.125, x0 + 0.125, y1 + TAP_W + 0.125)
    box(implant, x1 - 0.125, y0 - TAP_W - 0.125, x1 + TAP_W + 0.125, y1 + TAP_W + 0.125)
    box(implant, x0 - TAP_W - 0.125, y0 - TAP_W - 0.125, x1 + TAP_W + 0.125, y0 + 0.125)
    box(implant, x0 - TAP_W - 0.125, y1 - 0.125, x1 + TAP_W + 0.125, y1 + TAP_W + 0.125)


def resistor_x(x0, yc, length):
    """res_high_po of RES_W along x from x0; returns the centres of its two met1 heads."""
    head = 2.08
    x1 = x0 + 2 * head + length
    box(POLY, x0, yc - RES_W / 2, x1, yc + RES_W / 2)
    box(POLYRES, x0 + head, yc - RES_W / 2, x1 - head, yc + RES_W / 2)
    box(RPM, x0 - 0.2, yc - RES_W / 2 - 0.46, x1 + 0.2, yc + RES_W / 2 + 0.46)
    box(NPC, x0 - 0.095, yc - RES_W / 2 - 0.095, x1 + 0.095, yc + RES_W / 2 + 0.095)
    box(PSDM, x0 - 0.775, yc - RES_W / 2 - 0.775, x1 + 0.775, yc + RES_W / 2 + 0.775)
    centres = []
    for a, b in ((x0 + 0.08, x0 + head), (x1 - head, x1 - 0.08)):
        box(LICON, a, yc - 0.095, b, yc + 0.095)
        box(LI, a - 0.08, yc - RES_W / 2, b + 0.08, yc + RES_W / 2)
        cuts(MCON, a, yc - 0.085, b, yc + 0.085)
        box(MET1, a - 0.05, yc - 0.16, b + 0.05, yc + 0.16)
        centres.append((a + b) / 2)
    return centres, x1


def mim(x0, y0, side):
    """cap_mim_m3_1 top plate, via3 array and met4; the met3 bottom plate is drawn by the caller."""
    box(CAPM, x0, y0, x0 + side, y0 + side)
    box(MET4, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3)


# ---------------------------------------------------------------- pair row
# Drawn with the row along x, the p half above it (y > 0) and the n half below; the cell is turned a
# quarter at the end, so the halves mirror about a vertical axis (the row by a half turn, below) and
# the bias block lies to the north.

# gate sequence along the row (A is XM1, B is XM2): dummy, A B B A A B, sense, A B B A A B, dummy
# A half turn about the sense fingers gives the same row with XM1 and XM2 exchanged, so with the
# mirrored parts around it both sides carry the same extracted capacitance, with no imbalance to
# start the tank before its seed. Even gradients cancel; the centroids of XM1 and XM2 lie 0.16 um
# either side of the sense fingers, the nearest that a half turn allows with 2-finger units.
units = ["A", "B", "B", "A", "A", "B"]
assert len(units) == PAIR_UNITS
sequence = ["dummy"] + units + ["sense"] + units + ["dummy"]
gate_count = sum(1 if unit == "dummy" else 2 for unit in sequence)
row_length = 2 * END_STRIP + gate_count * PAIR_L + (gate_count - 1) * STRIP
row_x0 = -row_length / 2
strips, gates, row_x1 = mos_row(row_x0, 0.0, FINGER_W, PAIR_L, gate_count, "n", lvt=True)
half = FINGER_W / 2

# strip nets and gate roles along the row
strip_net = ["vss"]
gate_role = []
for unit in sequence:
    if unit == "dummy":
        gate_role.append(("vss", 0))
        strip_net.append("vss")
    elif unit == "sense":
        gate_role += [("gate_p", -1), ("gate_n", 1)]
        strip_net += ["bias", "vss"]
    else:
        net = "gate_p" if unit == "A" else "gate_n"
        side = -1 if unit == "A" else 1
        gate_role += [(net, side), (net, side)]
        strip_net += ["tank_p" if unit == "A" else "tank_n", "vss"]

# ring and buses
RING_Y = half + 0.9
ring_x = row_x1 + 0.4
GATE_BUS = (half + 0.13, half + 0.45)
GATE_Y = half + 0.29
BIAS_BUS = 0.15
PLANE_Y = 0.535
tap_ring(-ring_x, -RING_Y, ring_x, RING_Y, "p")

# sources, drains and the sense drain
sense_index = strip_net.index("bias")
for index, (x, net) in enumerate(zip(strips, strip_net)):
    if net == "vss":
        # A source beside a sense finger runs only away from that finger's head.
        north = index != sense_index + 1
        south = index != sense_index - 1
        strip_contacts(x, 0.0, FINGER_W, -RING_Y if south else 0.1 - half,
                       RING_Y if north else half - 0.1, metal_w=0.23)
    else:
        strip_contacts(x, 0.0, FINGER_W, 0.1 - half, half - 0.1)
    if net in ("tank_p", "tank_n"):
        side = 1 if net == "tank_p" else -1
        box(VIA1, x - 0.075, side * 0.375, x + 0.075, side * 0.525)
        box(MET2, x - 0.14, side * 0.29, x + 0.14, side * 0.885)
        box(VIA2, x - 0.1, side * 0.6, x + 0.1, side * 0.8)
    if net == "bias":
        box(VIA1, x - 0.075, -0.075, x + 0.075, 0.075)

# gates: unit bars, sense heads and dummies
index = 0
for unit in sequence:
    if unit == "dummy":
        x = gates[index]
        for side in (1, -1):
            yc = gate_head(x, side * half, side)
            box(LI, x - 0.085, yc, x + 0.085, side * (RING_Y + 0.1))
        index += 1
    elif unit == "sense":
        for x, (net, side) in zip(gates[index:index + 2], gate_role[index:index + 2]):
            yc = gate_head(x, side * half, side)
            gate_pad(x, yc)
        index += 2
    else:
        net, side = gate_role[index]
        xa = gates[index]
        xb = gates[index + 1]
        y_near = side * (half + HEAD_GAP)
        y_far = y_near + side * HEAD
        box(POLY, xa - PAIR_L / 2, y_near, xb + PAIR_L / 2, y_far)
        box(POLY, xa - PAIR_L / 2, side * half, xa + PAIR_L / 2, y_near)
        box(POLY, xb - PAIR_L / 2, side * half, xb + PAIR_L / 2, y_near)
        xd = (xa + xb) / 2
        yc = (y_near + y_far) / 2
        box(LICON, xd - 0.085, yc - 0.085, xd + 0.085, yc + 0.085)
        box(LI, xd - 0.165, yc - 0.085, xd + 0.165, yc + 0.085)
        gate_pad(xd, yc)
        index += 2
for side in (1, -1):
    box(NPC, row_x0, side * (half + 0.09), row_x1, side * (half + 0.46))

# ---------------------------------------------------------------- MIMs and gate bias resistors
STACK_X = -ring_x - TAP_W - 1.0
MIM_GAP = 1.2
MIM_Y = RING_Y + TAP_W + 0.8
mim_span = CC_SIDE + MIM_GAP + CO_SIDE
cc_x0 = -mim_span / 2
co_x0 = cc_x0 + CC_SIDE + MIM_GAP
edge_y = MIM_Y + CO_SIDE + 0.2 + 0.25
RB_X0 = ring_x + TAP_W + 1.5
bias_x1 = 0.0

for side, tank, lo in ((1, "tank_p", "lo_p"), (-1, "tank_n", "lo_n")):
    # gate bus from the west stack to its resistor
    rb_heads, _ = resistor_x(RB_X0, side * GATE_Y, RB_L)
    box(MET2, STACK_X - 0.31, side * GATE_BUS[0], rb_heads[0] + 0.3, side * GATE_BUS[1])
    box(VIA1, rb_heads[0] - 0.075, side * GATE_Y - 0.075, rb_heads[0] + 0.075, side * GATE_Y + 0.075)

    # tank plane over the drains, the ring and both MIM bottom plates, out to the edge
    box(MET3, row_x0 - 0.1, side * PLANE_Y, row_x1 + 0.1, side * (MIM_Y - 0.2))
    box(MET3, cc_x0 - 0.2, side * (MIM_Y - 0.2), co_x0 + CO_SIDE + 0.2, side * (MIM_Y + CO_SIDE + 0.2))
    box(MET3, cc_x0 - 0.2, side * (MIM_Y + CC_SIDE), cc_x0 + CC_SIDE + 0.2, side * edge_y)
    label(MET3, cc_x0 + CC_SIDE / 2, side * (edge_y - 0.2), tank)

    # MIMs; the top plate of the output MIM runs to the edge as the LO port
    for x0, size in ((cc_x0, CC_SIDE), (co_x0, CO_SIDE)):
        y0 = MIM_Y if side > 0 else -MIM_Y - size
        mim(x0, y0, size)
    box(MET4, co_x0 + 1.0, side * (MIM_Y + CO_SIDE - 0.5), co_x0 + CO_SIDE - 1.0, side * edge_y)
    label(MET4, co_x0 + CO_SIDE / 2, side * (edge_y - 0.2), lo)

    # coupling MIM top plate down to this side's gate bus, through the west stack
    ys = side * GATE_Y
    box(MET2, STACK_X - 0.31, ys - 0.31, STACK_X + 0.31, ys + 0.31)
    box(MET3, STACK_X - 0.31, ys - 0.31, STACK_X + 0.31, ys + 0.31)
    box(MET4, STACK_X - 0.31, ys - 0.31, STACK_X + 0.31, ys + 0.31)
    box(VIA2, STACK_X - 0.1, ys - 0.1, STACK_X + 0.1, ys + 0.1)
    box(VIA3, STACK_X - 0.1, ys - 0.1, STACK_X + 0.1, ys + 0.1)
    box(MET4, STACK_X - 0.31, ys, STACK_X + 0.31, side * (MIM_Y + 1.0))
    box(MET4, STACK_X - 0.31, side * (MIM_Y + 0.5), cc_x0 + 1.0, side * (MIM_Y + 1.0))

    # resistor far head to the bias junction
    box(VIA1, rb_heads[1] - 0.075, side * GATE_Y - 0.075, rb_heads[1] + 0.075, side * GATE_Y + 0.075)
    box(MET2, rb_heads[1] - 0.3, side * GATE_BUS[0], rb_heads[1] + 0.3, side * GATE_BUS[1])
    bias_x1 = rb_heads[1]

# bias junction on the row's axis
# The line also runs west over the whole row, so it crosses as many fingers of each side.
box(MET2, -ring_x - TAP_W - 0.5, -BIAS_BUS, bias_x1 + 0.3, BIAS_BUS)
box(MET2, bias_x1 - 0.3, -GATE_BUS[1], bias_x1 + 0.3, GATE_BUS[1])

# ---------------------------------------------------------------- bias block
# Beyond the far end of the gate resistors, across the axis: the vdig mirror and its switches in an
# n-well above the axis, the reference mirror and the nfet switches below it. Every signal leaves its
# device on a met2 lane and meets its net on a met3 column east of the block.
BLOCK_X = bias_x1 + 2.9
RING_IN = (BLOCK_X + 0.3, BLOCK_X + 10.4)
P_RING_Y = (1.6, 9.0)
N_RING_Y = (-14.3, -1.6)
COLUMN_X = BLOCK_X + 1.0
column = {}
nets = ["pgate", "boost", "boost_b", "bias_en", "bias_en_b", "leg", "legb", "ibias", "nbias"]
for number, net in enumerate(nets):
    column[net] = RING_IN[1] + TAP_W + 0.8 + 0.7 * number
lane_span = {net: [] for net in nets}


def lane(x, y, net, via=True):
    """Met2 lane from a terminal at (x, y) east to its net's met3 column."""
    if via:
        via12(x, y)
    box(MET2, x - 0.16, y - 0.16, column[net] + 0.14, y + 0.16)
    via23(column[net], y)
    lane_span[net].append(y)


def single_fet(yc, width, kind, left, gate, right):
    """One finger at the block's west column: left strip, gate head below, right strip."""
    strips, gates, _ = mos_row(COLUMN_X, yc, width, SWITCH_L, 1, kind)
    for x in strips:
        strip_contacts(x, yc, width)
    # A poly contact keeps 0.235 um from p+ diffusion.
    head = gate_head(gates[0], yc - width / 2, -1, gap=0.16 if kind == "p" else HEAD_GAP)
    gate_pad(gates[0], head)
    lane(gates[0], head, gate, via=False)
    if left in ("vss", "vdig"):
        box(MET1, RING_IN[0], yc - 0.13, strips[0] + 0.13, yc + 0.13)
        if right == "bias":
            via12(strips[1], yc)
        else:
            lane(strips[1], yc, right)
    else:
        lane(strips[0], yc + 0.25, left)
        lane(strips[1], yc - 0.25, right)
    return strips


tap_ring(RING_IN[0], P_RING_Y[0], RING_IN[1], P_RING_Y[1], "n")
box(NWELL, RING_IN[0] - TAP_W - 0.18, P_RING_Y[0] - TAP_W - 0.18,
    RING_IN[1] + TAP_W + 0.18, P_RING_Y[1] + TAP_W + 0.18)
label(MET1, RING_IN[0] - TAP_W / 2, (P_RING_Y[0] + P_RING_Y[1]) / 2, "vdig")
tap_ring(RING_IN[0], N_RING_Y[0], RING_IN[1], N_RING_Y[1], "p")

# vss from the pair's ring along the axis to the bias block's
box(MET1, ring_x, -0.4, RING_IN[0], 0.4)
box(MET1, RING_IN[0] - TAP_W - 0.4, N_RING_Y[1], RING_IN[0] - TAP_W, 0.4)
label(MET1, ring_x + 0.5, 0.0, "vss")

# vdig mirror: XMPD's two fingers at the centre of XMPO's twelve, six a side, gates joined by a bar above
P1_Y = 3.3
p_fingers = sum(PMIRROR_FINGERS)
strips, gates, p1_x1 = mos_row(COLUMN_X + 0.2, P1_Y, PMIRROR_W, PMIRROR_L, p_fingers, "p")
diode_strip = 2 * (p_fingers // 4) + 1
p_top = P1_Y + PMIRROR_W / 2
for index, x in enumerate(strips):
    if index % 2 == 0:
        strip_contacts(x, P1_Y, PMIRROR_W, P_RING_Y[0], None, metal_w=0.23)
    elif index == diode_strip:
        strip_contacts(x, P1_Y, PMIRROR_W, None, p_top + 0.3)
    else:
        strip_contacts(x, P1_Y, PMIRROR_W)
        via12(x, P1_Y)
bar = (p_top + 0.16, p_top + 0.49)
box(POLY, gates[0] - PMIRROR_L / 2, bar[0], gates[-1] + PMIRROR_L / 2, bar[1])
for x in gates:
    box(POLY, x - PMIRROR_L / 2, p_top, x + PMIRROR_L / 2, bar[0])
bar_c = sum(bar) / 2
_, _, c1, _ = cuts(LICON, gates[0], bar_c - 0.085, gates[-1], bar_c + 0.085)
box(LI, gates[0] - 0.08, bar_c - 0.085, c1 + 0.08, bar_c + 0.085)
box(NPC, gates[0] - 0.1, bar[0] - 0.02, gates[-1] + 0.1, bar[1] + 0.02)
li_to_met1(gates[0], bar_c - 0.085, gates[-1], bar_c + 0.085)
lane(gates[-1] - 0.3, bar_c, "pgate")

# bias from the junction to the XMPO drains and to the sleep pull-down
BIAS_X = COLUMN_X + 0.625
box(MET2, bias_x1, -BIAS_BUS, BIAS_X + 0.15, BIAS_BUS)
box(MET2, BIAS_X - 0.15, -2.76, BIAS_X + 0.15, P1_Y + 0.15)
box(MET2, BIAS_X - 0.15, P1_Y - 0.16, strips[-1] + 0.13, P1_Y + 0.16)

# boost inverter pull-up and mirror enable
single_fet(6.2, SWITCH_W, "p", "vdig", "boost_b", "boost")
single_fet(8.1, SWITCH_W, "p", "vdig", "bias_en", "pgate")

# sleep pull-down, mirror switches, boost inverter pull-down
single_fet(-2.6, SWITCH_W, "n", "vss", "bias_en_b", "bias")
single_fet(-4.5, SWITCH_W, "n", "pgate", "bias_en", "leg")
single_fet(-6.4, SWITCH_W, "n", "leg", "boost", "legb")
single_fet(-8.1, INVERTER_N_W, "n", "vss", "boost_b", "boost")

# reference mirror: XMRUN, XMREF, XMBST, two fingers each, gates joined by a bar below
N1_Y = -10.6
strips, gates, _ = mos_row(COLUMN_X, N1_Y, MIRROR_W, MIRROR_L, 6, "n", lvt=True)
n_bottom = N1_Y - MIRROR_W / 2
box(MET1, RING_IN[0], -9.3, RING_IN[1], -9.0)
for index, (x, net) in enumerate(zip(strips, ["vss", "leg", "vss", "ibias", "vss", "legb", "vss"])):
    if net == "vss":
        strip_contacts(x, N1_Y, MIRROR_W, None, -9.0, metal_w=0.23)
    else:
        strip_contacts(x, N1_Y, MIRROR_W)
        lane(x, N1_Y + {"leg": 0.5, "ibias": 0.0, "legb": -0.5}[net], net)
bar = (n_bottom - 0.46, n_bottom - 0.13)
box(POLY, gates[0] - MIRROR_L / 2, bar[0], gates[-1] + MIRROR_L / 2, bar[1])
bar_c = sum(bar) / 2
_, _, c1, _ = cuts(LICON, gates[0] - 0.4, bar_c - 0.085, gates[-1] + 0.4, bar_c + 0.085)
box(LI, gates[0] - 0.48, bar_c - 0.085, gates[-1] + 0.48, bar_c + 0.085)
box(NPC, gates[0] - 0.5, bar[0] - 0.02, gates[-1] + 0.5, bar[1] + 0.02)
li_to_met1(gates[0] - 0.4, bar_c - 0.085, gates[-1] + 0.4, bar_c + 0.085)
lane(gates[-1], bar_c, "nbias")

# reference diode resistor
RNB_Y = -13.3
heads, _ = resistor_x(COLUMN_X, RNB_Y, RNB_L)
lane(heads[0], RNB_Y, "ibias")
box(MET1, heads[1] - 0.13, RNB_Y - 0.76, heads[1] + 0.13, RNB_Y)
lane(heads[1], RNB_Y - 0.6, "nbias")

# met3 columns, with the ports on their ends
for net in nets:
    low = min(lane_span[net]) - 0.4
    high = max(lane_span[net]) + 0.4
    box(MET3, column[net] - 0.2, low, column[net] + 0.2, high)
    if net in ("boost_b", "bias_en", "bias_en_b", "ibias", "nbias"):
        label(MET3, column[net], high - 0.1, net)

# ---------------------------------------------------------------- write
cell = gdstk.Cell("tk_pair")
for layer, x0, y0, x1, y1 in shapes:
    # turn a quarter: the row's +y goes to -x
    cell.add(gdstk.rectangle((-y1, x0), (-y0, x1), layer=layer[0], datatype=layer[1]))
for layer, x, y, text in labels:
    texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (-y, x), layer=texttype[0], texttype=texttype[1]))

sys.exit(write(cell, sys.argv, 4.2, names=True))
