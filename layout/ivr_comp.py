#!/usr/bin/env python3
"""ivr_comp: the continuous-time comparator (five resistor-loaded stages, symmetric OTA, replica stage,
three inverters), drawn at written coordinates.

Usage: $PYTHON_EXE layout/ivr_comp.py OUTDIR  ->  OUTDIR/ivr_comp.gds

Floor plan (um, origin at the lower left corner of S1's p+ ring), the signal flowing left to right:

  y 15.9 ... 130.1  every load: one strip of 110 um (S1: D A B D; S2 ... S5: 2 each)   VDD rail 130.7
  y 17.5 ... 21.1                                              OTA pfets (n-well, n+ ring)
  y 14.2 ... 17.1                                              OTA channel: y | VSS | n5 | z
  y  0   ... 13.7   [S1 p+ ring: pair, dummies, tail]  [p+ ring: S2 ... S5, OTA pair, OTA nfets]  inverters
                                                                                       (own rings)
- Each gain stage is a column (6 um apart): tail (L=4, gate bar below, on the vbn line at y 0.865),
  pair above it (tops at y 9.2, gate heads above), its two loads above the ring: each load is one
  straight strip of res_xhigh_po w=0.35 of its full length, its output at the bottom head and VDD at
  the top. A pair's outer columns are its outputs; each rises on metal 3 to its load and, on the way,
  meets its own metal-2 line to the next stage's gates. The left output of a stage drives the next
  stage's left gate (the pairs alternate A|B and B|A), so no lines cross.
- Lines between stages (metal 2): stages 1, 3, 5 on y 10.1 / 11.0, stages 2, 4 on y 12.4 / 13.1, and a
  VSS line at y 11.9 between the two pairs of levels. Where two successive stages' lines run side by
  side (over the later stage's pair), the grounded line stands between them: an output never runs
  beside the next stage's output of the opposite phase. A stage's own two lines are 0.7 to 0.9 apart
  (their coupling counts twice for the difference the next stage amplifies).
- S1 in its own p+ ring, strapped to VSS at its own corner: pair A B B A in fingers of W=5 L=1 (inp on
  the outer gates, inn on the inner ones), a shorted dummy each side, tail of two fingers W=1.2 below.
  Its loads XRA1/XRB1: one strip of 110 um each, side by side in the order A B (with one strip each, A
  B B A is not possible), between two dummy strips of the same length whose heads are all on VDD (the
  bottom ones on a VDD line under the heads, the top ones on the rail), 2.5 um apart. B stands over the
  pair's middle column, so b1 rises straight; a1 jogs in from the pair's left column. Each load is one
  device: the extracted comparator holds 10 res_xhigh_po plus these 2 dummies (each of the kit's
  res_xhigh_po is a behavioural body, and every strip costs simulation time).
- S2 ... S5: each load one strip of 110 um, 1.5 um left and right of its pair's middle (a 3 um pitch
  across the whole row: a strip's neighbours are its stage's other output and, across columns, an
  output of the same phase), without dummies; the outputs jog outwards from the pair's outer columns
  to the strips' bottom heads.
- OTA: pair XO2/XO1 as a sixth column (XO2, gate a5, on the left); its pfets (XO5, XO3, XZ1|XZ2, XO4,
  XO6, each its own diffusion) in an n-well with its n+ ring above the p+ ring; its nfets (XO8|XO7,
  XZ3) right of the pair. y, n5 and z meet in a channel of metal-2 tracks between the two rings, with a
  VSS track between y and z.
- The inverters (XI1 ... XI6) in their own p+ ring and n-well ring, with their own source rails, each
  ring joined to the supply at one point.
Nothing here reads the schematic; LVS compares the result with cells/ivr_comp.spice.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import (Cell, mos, diffusion, ring, well, wire, via, res_xhpo, SD, POLY_END, LIC, DIFF_SP,  # noqa: E402
                 MCON_M1, XHPO_PITCH)

c = Cell("ivr_comp")

W1 = 0.23            # metal-1 wires (an mcon column's width)
W2 = 0.2             # metal-2 lines
W3 = 0.3             # metal-3 risers

# ---- heights (um)
Y_VBN = 0.865        # the vbn line (metal 2) over the tails' gate contacts
Y_TAIL = 1.2         # tails' diffusion bottom (W=2)
Y_PTOP = 9.2         # every pair's diffusion top; gate heads above it
LV = {1: 10.1, 2: 11.0, 3: 12.4, 4: 13.1}   # stage lines: odd stages 1/2, even stages 3/4 (a stage's two 0.7 to 0.9 apart)
Y_SH = 11.9          # grounded line between the two pairs of levels
RING_TOP = 13.74     # the p+ rings' top edge
Y_JOG = 14.3         # metal-3 jogs from the pairs' drains to the loads
Y_RB = 18.0          # load bodies' bottom
L_RES = 110.0        # every load (S1 ... S5, and S1's dummies): one strip each
Y_VDD = Y_RB + L_RES + 2.7      # VDD rail over every top head (130.7)
P_S1 = 2.5           # S1's four strips (D A B D): centre to centre (1.15 um of field between A and B)
P_ST = 1.5           # S2 ... S5: each load 1.5 um left or right of its column (3 um pitch throughout)

# ---- columns (x of each pair's middle column, the tail's drain)
XC1 = 6.4            # S1
XC = {k: 14.8 + 6.0 * (k - 2) for k in range(2, 7)}   # S2 ... S5, and 6 = the OTA pair
XO = XC[6]


def m1(x0, y0, x1, y1):
    c.box("m1", x0, y0, x1, y1)


def head(x, lic_y, l):
    """a gate contact on a poly pad of the gate's own width at lic_y: licon, npc, li, mcon, metal 1"""
    pw = max(l, LIC + 0.1)
    c.box("poly", x - pw / 2, lic_y - 0.08, x + pw / 2, lic_y + LIC + 0.08)
    c.box("licon", x - LIC / 2, lic_y, x + LIC / 2, lic_y + LIC)
    c.box("npc", x - LIC / 2 - 0.1, lic_y - 0.1, x + LIC / 2 + 0.1, lic_y + LIC + 0.1)
    c.box("li", x - LIC / 2 - 0.08, lic_y, x + LIC / 2 + 0.08, lic_y + LIC)
    c.box("mcon", x - LIC / 2, lic_y, x + LIC / 2, lic_y + LIC)
    m = (x - LIC / 2 - MCON_M1, lic_y - 0.03, x + LIC / 2 + MCON_M1, lic_y + LIC + 0.03)
    c.box("m1", *m)
    return m


def fingers(x, y, w, l, heads, model, side="top"):
    """one diffusion from (x, y) with a separate gate per finger (gates on different nets): heads[i] is
    how far past the diffusion's edge finger i's gate contact sits (0.25: next to it; more: its poly runs
    on). Returns the contact columns' x and the gates' head boxes (metal 1)."""
    _, cc, gxs = diffusion(c, x, y, w, l, len(heads), model)
    cols = [xc for xc, _, _ in cc]
    boxes = []
    for gx, h in zip(gxs, heads):
        if side == "top":
            lic = y + w + h
            c.box("poly", gx - l / 2, y - POLY_END, gx + l / 2, lic + LIC + 0.08)
        else:
            lic = y - h - LIC
            c.box("poly", gx - l / 2, lic - 0.08, gx + l / 2, y + w + POLY_END)
        boxes.append(head(gx, lic, l))
    return cols, boxes


def tail(xc, name, w, nf=1):
    """a tail of width w and L=4 per finger with its drain column at xc (S1's: two fingers, drain in the
    middle); gate bar below on the vbn line, sources down onto the ring"""
    if nf == 1:                  # drain | gate | source: the column's tail reaches right
        x = xc - SD / 2
        t = mos(c, x, Y_TAIL, w, 4.0, 1, "nfet", "bottom", "d")
    else:                        # source | gate | drain | gate | source
        x = xc - SD / 2 - 4.0 - SD
        t = mos(c, x, Y_TAIL, w, 4.0, nf, "nfet", "bottom", "s")
    gx = x + SD + 2.0
    via(c, gx, Y_VBN, "m1", "m2")
    for col in t.s:
        m1(col[0] - 0.115, 0.1, col[0] + 0.115, col[1] + 0.1)
    c.label(name, "m1", xc, Y_TAIL + 1.0)
    return t


def rise(x, y0, ys, xr, yr):
    """a pair output: metal 3 from the drain's via stack at (x, y0) up to the jog height, across to the
    load's head at xr and up to it (yr); via2s where it meets its lines at the heights ys"""
    via(c, x, y0, "m1", "m3")
    for yl in ys:
        via(c, x, yl, "m2", "m3")
    wire(c, "m3", [(x, y0), (x, Y_JOG), (xr, Y_JOG), (xr, yr)], W3)
    via(c, xr, yr, "m1", "m3")


# ================================================================ rings and supplies
R1 = (0.0, 0.0, 11.8, RING_TOP)                 # S1's p+ ring
R2 = (12.2, 0.0, XO + 9.9, RING_TOP)            # S2 ... S6 and the OTA's nfets
ring(c, *R1, kind="p")
ring(c, *R2, kind="p")
m1(R1[2] - 0.3, 0.05, R2[0] + 0.3, 0.29)        # S1's ring strapped to VSS at its own corner
c.port("VSS", "m1", 12.0, 0.17)
# the grounded line between the stage levels, across both rings, on their sides
wire(c, "m2", [(R1[0] + 0.17, Y_SH), (R2[2] - 0.17, Y_SH)], W2)
for x in (R1[0] + 0.17, R1[2] - 0.17, R2[0] + 0.17, R2[2] - 0.17):
    via(c, x, Y_SH, "m1", "m2")
# vbn: one metal-2 line over every tail's gate contact
wire(c, "m2", [(-1.0, Y_VBN), (XO + 2.145, Y_VBN)], W2)
c.port("vbn", "m2", -0.9, Y_VBN)

# ================================================================ S1 (its own p+ ring)
# tail XT1A/XT1B: two fingers of W=1.2 L=4, drain in the middle (t1)
W_T1, W_T = 1.2, 1.5             # tails: S1's fingers; S2 ... S5 and the OTA
tail(XC1, "t1", W_T1, nf=2)
# pair XA1/XB1: one diffusion of four fingers W=5 L=1, a1 | A | t1 | B | b1 | B | t1 | A | a1
YP1 = Y_PTOP - 5.0
px = XC1 - 2 * (SD + 1.0) - SD / 2
cols, hb = fingers(px, YP1, 5.0, 1.0, [0.8, 0.25, 0.25, 0.8], "nfet_lvt")
r0, r1, r2, r3, r4 = cols
# A's two gates (XA1, inp) on a poly bar above B's heads, B's (XB1, inn) joined on metal 1
g0x, g3x = px + SD + 0.5, px + 4 * SD + 3.5
c.box("poly", g0x - 0.5, Y_PTOP + 0.8 - 0.08, g3x + 0.5, Y_PTOP + 0.8 + LIC + 0.08)
ya, yb = (hb[0][1] + hb[0][3]) / 2, (hb[1][1] + hb[1][3]) / 2
m1(hb[0][0], hb[0][1], hb[3][2], hb[0][3])                      # inp strip
m1(hb[1][0] - 2.2, hb[1][1], hb[2][2], hb[1][3])                # inn strip, out to the left
m1(hb[0][0] - 1.2, hb[0][1], hb[0][2], hb[0][3])
via(c, hb[0][0] - 1.05, ya, "m1", "m2")
via(c, hb[1][0] - 2.05, yb, "m1", "m2")
wire(c, "m2", [(-1.0, ya), (hb[0][0] - 1.05, ya)], W2)
wire(c, "m2", [(-1.0, yb), (hb[1][0] - 2.05, yb)], W2)
c.port("inp", "m2", -0.9, ya)
c.port("inn", "m2", -0.9, yb)
# t1: the two middle-gap columns down to the tail's drain
m1(r1 - 0.115, YP1 - 0.46, r3 + 0.115, YP1 - 0.23)
m1(r1 - 0.115, YP1 - 0.46, r1 + 0.115, YP1 + 0.4)
m1(r3 - 0.115, YP1 - 0.46, r3 + 0.115, YP1 + 0.4)
m1(XC1 - 0.115, Y_TAIL + W_T1 - 0.2, XC1 + 0.115, YP1 - 0.23)
# dummies: W=5 L=1 lvt each side, gate bar below, every terminal on the ring's side (shorted)
for xd, outer in ((px - 0.27 - (2 * SD + 1.0), 0), (r4 + SD / 2 + 0.27, 1)):
    d = mos(c, xd, YP1, 5.0, 1.0, 1, "nfet_lvt", "bottom", "s")
    co = (d.s if outer == 0 else d.d)[0][0]
    ci = (d.d if outer == 0 else d.s)[0][0]
    m1(min(co, ci) - 0.115, YP1 + 2.3, max(co, ci) + 0.115, YP1 + 2.7)   # both columns
    g = d.gate
    m1(min(co - 0.115, g[0]), g[1], max(co + 0.115, g[2]), g[3])        # gate to the outer column
    m1(co - 0.115, g[1], co + 0.115, YP1 + 0.5)
    xr = R1[0] + 0.17 if outer == 0 else R1[2] - 0.17
    m1(min(co, xr), YP1 + 2.3, max(co, xr), YP1 + 2.7)                  # to the ring's side
# a1 on both outer columns (joined on metal 2 inside the pair), b1 on the middle one
via(c, r4, YP1 + 1.0, "m1", "m2")
wire(c, "m2", [(r0, YP1 + 1.0), (r4, YP1 + 1.0)], 0.32)
# S1's loads: dummy | A | B | dummy, B over the pair's middle column (b1 rises straight up to it)
rx = {p: XC1 + (p - 2) * P_S1 for p in range(4)}   # 0, 3 dummies; 1 = XRA1; 2 = XRB1 (x = r2)
hd = {p: res_xhpo(c, rx[p], Y_RB, L_RES) for p in range(4)}
ymid_b = Y_RB - 1.0
rise(r0, YP1 + 1.0, [LV[1]], rx[1], ymid_b)       # a1 -> XRA1's bottom head
via(c, r2, YP1 + 3.5, "m1", "m3")                                # b1 -> XRB1's bottom head, straight up
via(c, r2, LV[2], "m2", "m3")
wire(c, "m3", [(r2, YP1 + 3.5), (rx[2], ymid_b)], W3)
via(c, rx[2], ymid_b, "m1", "m3")
c.label("a1", "m2", r0 + 1.0, LV[1])
c.label("b1", "m2", r2 + 1.0, LV[2])
yt_top = Y_RB + L_RES + 2.08                         # top heads' end
yb_bot = Y_RB - 2.08
# top heads (both loads' VDD ends, the dummies' tops) up onto the rail; the dummies' bottom heads onto a
# VDD line under the heads
for p in range(4):
    m1(rx[p] - 0.125, yt_top - 0.5, rx[p] + 0.125, Y_VDD)
Y_V1 = 15.0
wire(c, "m1", [(-0.6, Y_V1), (rx[3], Y_V1)], 0.3)
for p in (0, 3):
    m1(rx[p] - 0.125, Y_V1, rx[p] + 0.125, yb_bot + 0.2)
wire(c, "m1", [(-0.6, Y_V1), (-0.6, Y_VDD)], 0.3)               # S1's VDD line up to the rail

# ================================================================ S2 ... S5 and the OTA pair
# each pair: left column | left gate | t | right gate | right column; the left output drives the next
# stage's left gate. Stage k: (left device, left output, right device, right output, W, L)
STAGES = {
    2: ("XB2", "b2", "XA2", "a2", 2.0, 1.0),
    3: ("XA3", "a3", "XB3", "b3", 0.5, 0.5),
    4: ("XB4", "b4", "XA4", "a4", 0.5, 0.5),
    5: ("XA5", "a5", "XB5", "b5", 0.5, 0.5),
    6: ("XO2", "d2", "XO1", "d1", 0.5, 0.5),
}
# the previous stage's outputs (x of their via on the line, level): S1's a1 and b1 first
prev = {"left": (r0, LV[1]), "right": (r2, LV[2])}
drain_x = {}
for k in range(2, 7):
    ldev, lnet, rdev, rnet, w, l = STAGES[k]
    xc = XC[k]
    tail(xc, "t%d" % k if k < 6 else "to", W_T)      # XT2 ... XT5, XOT
    yp = Y_PTOP - w
    px = xc - SD / 2 - l - SD
    cols, hb = fingers(px, yp, w, l, [0.25, 0.25], "nfet_lvt" if k < 6 else "nfet")
    cl, ct, cr = cols
    m1(xc - 0.115, Y_TAIL + W_T - 0.2, xc + 0.115, yp + 0.3)   # t: straight down to the tail's drain
    # gates: metal 1 up from each head to the previous stage's line, via1 there
    for side, hbx in (("left", hb[0]), ("right", hb[1])):
        gx = (hbx[0] + hbx[2]) / 2
        x0, lv = prev[side]
        m1(gx - 0.115, hbx[1], gx + 0.115, lv)
        via(c, gx, lv, "m1", "m2")
        wire(c, "m2", [(x0, lv), (gx, lv)], W2)
    # outputs: levels 3/4 for even stages, 1/2 for odd ones (the OTA's d1, d2 go up to the pfets)
    ll, lr = (LV[3], LV[4]) if k % 2 == 0 else (LV[1], LV[2])
    if k < 6:
        rl = {0: xc - P_ST, 1: xc + P_ST}    # left load, right load
        for p in (0, 1):
            res_xhpo(c, rl[p], Y_RB, L_RES)
        rise(cl, yp + w / 2, [ll], rl[0], ymid_b)
        rise(cr, yp + w / 2, [lr], rl[1], ymid_b)
        ytop = Y_RB + L_RES + 2.08
        for p in (0, 1):                                     # VDD ends: top heads up to the rail
            m1(rl[p] - 0.125, ytop - 0.5, rl[p] + 0.125, Y_VDD)
        c.label(lnet, "m2", cl + 0.6, ll)
        c.label(rnet, "m2", cr + 0.6, lr)
        prev = {"left": (cl, ll), "right": (cr, lr)}
    else:
        via(c, cl, yp + w / 2, "m1", "m3")
        via(c, cr, yp + w / 2, "m1", "m3")
        drain_x = {"d2": cl, "d1": cr}
# the VDD rail over every load's top head, down to the OTA's n+ ring
wire(c, "m1", [(-0.6, Y_VDD), (XO - 1.5, Y_VDD), (XO - 1.5, 20.75)], 0.4)
c.port("VDD", "m1", 3.0, Y_VDD)

# ================================================================ OTA: pfets (n-well, n+ ring)
YPP = 19.0                       # pfet diffusions' bottom (gate bars below)
XP = XO - SD / 2                 # P1's left edge: y's column right over the OTA pair's middle
# the row, left to right (each device its own diffusion, 0.27 apart; gate bars below):
#   y | XO5 (W=0.7) | VDD    VDD | XO3 (W=1, the d1 diode) | d1    VDD | XZ1 | z | XZ2 | VDD (W=0.42 L=1)
#   d2 | XO4 (W=1, the d2 diode) | VDD    VDD | XO6 (W=0.7) | n5
xa5 = XP
pa5 = mos(c, xa5, YPP, 0.7, 0.5, 1, "pfet_lvt", "bottom", "d")          # XO5: y | VDD
xa3 = xa5 + 2 * SD + 0.5 + DIFF_SP
pa3 = mos(c, xa3, YPP, 1.0, 0.5, 1, "pfet_lvt", "bottom", "s")          # XO3: VDD | d1
xz = xa3 + 2 * SD + 0.5 + DIFF_SP
p2c, p2h = fingers(xz, YPP, 0.42, 1.0, [0.25, 0.25], "pfet_lvt", side="bottom")   # XZ1 | XZ2
xa4 = xz + 3 * SD + 2 * 1.0 + DIFF_SP
pa4 = mos(c, xa4, YPP, 1.0, 0.5, 1, "pfet_lvt", "bottom", "d")          # XO4: d2 | VDD
xa6 = xa4 + 2 * SD + 0.5 + DIFF_SP
pa6 = mos(c, xa6, YPP, 0.7, 0.5, 1, "pfet_lvt", "bottom", "s")          # XO6: VDD | n5
xp_end = xa6 + 2 * SD + 0.5
NR = (XP - 0.94, 17.68, xp_end + 0.94, 20.94)
well(c, NR[0] - 0.18, NR[1] - 0.18, NR[2] + 0.18, NR[3] + 0.18)
ring(c, *NR, kind="n")
m1(XO - 1.6, 20.6, NR[0] + 0.3, 20.85)            # the VDD rail's drop onto the ring
xy_p, xd1_p = pa5.d[0][0], pa3.d[0][0]
xz_p = p2c[1]
xd2_p, xn5_p = pa4.d[0][0], pa6.d[0][0]
# sources up onto the ring
for x in (pa5.s[0][0], pa3.s[0][0], p2c[0], p2c[2], pa4.s[0][0], pa6.s[0][0]):
    m1(x - 0.115, YPP + 0.3, x + 0.115, NR[3] - 0.1)
# d1: XO5's and XO3's gate strips joined, on to XZ1's gate, and up to XO3's drain (the diode);
# d2 likewise: XZ2's gate, XO4's and XO6's gate strips, XO4's drain
g5, g3 = pa5.gate, pa3.gate
m1(g5[0], g5[1], p2h[0][2], g5[3])
m1(xd1_p - 0.115, g3[1], xd1_p + 0.115, YPP + 0.3)
g4, g6 = pa4.gate, pa6.gate
m1(p2h[1][0], g4[1], g6[2], g4[3])
m1(xd2_p - 0.115, g4[1], xd2_p + 0.115, YPP + 0.3)
for x in (xy_p, xd1_p, xz_p, xd2_p, xn5_p):
    via(c, x, YPP + 0.5 if x != xz_p else YPP + 0.25, "m1", "m3")

# d1 and d2 from the OTA pair's drains: metal 3 up, a metal-2 jog, metal 3 up to the pfets
Y_D2, Y_D1 = 16.5, 17.1
for net, yj, xp_ in (("d1", Y_D1, xd1_p), ("d2", Y_D2, xd2_p)):
    xd = drain_x[net]
    wire(c, "m3", [(xd, Y_PTOP - 0.5), (xd, yj)], W3)
    via(c, xd, yj, "m2", "m3")
    wire(c, "m2", [(xd, yj), (xp_, yj)], W2)
    via(c, xp_, yj, "m2", "m3")
    wire(c, "m3", [(xp_, yj), (xp_, YPP + 0.5)], W3)
    c.label(net, "m2", (xd + xp_) / 2, yj)

# ================================================================ OTA: nfets (in the p+ ring)
YNN = 8.2
# N1: n5 | XO8 | VSS | XO7 | y (lvt W=0.5 L=0.5, both gates n5; XO8 the diode); its VSS column is
# the OTA tail's source column
xn1 = XO + 4.29 - (SD + 0.5 + SD / 2)
n1 = mos(c, xn1, YNN, 0.5, 0.5, 2, "nfet_lvt", "top", "d", gate_x=[xn1 + 0.54])
# N3: VSS | XZ3 (y) | z (lvt W=0.5 L=0.5)
xn3 = xn1 + 1.87 + 0.7            # z's riser clear of d2's (XO4's drain)
n3 = mos(c, xn3, YNN, 0.5, 0.5, 1, "nfet_lvt", "top", "s")
# sources: N1's onto the tail's source column, N3's down onto the ring
m1(n1.s[0][0] - 0.115, Y_TAIL + W_T - 0.2, n1.s[0][0] + 0.115, YNN + 0.3)
m1(n3.s[0][0] - 0.115, 0.1, n3.s[0][0] + 0.115, YNN + 0.3)
Y_N5L, Y_YL = 9.9, 10.4          # local n5 and y lines (metal 2)
# n5: N1's drain column and gate strip (the diode), a metal-2 jog left (its riser clear of z's)
xa = n1.d[0][0]
g = n1.gate
m1(xa - 0.115, g[1], g[2], g[3])
m1(xa - 0.115, YNN + 0.2, xa + 0.115, Y_N5L)
via(c, xa, Y_N5L, "m1", "m2")
xn5_n = xa - 0.7
wire(c, "m2", [(xn5_n, Y_N5L), (xa, Y_N5L)], W2)
via(c, xn5_n, Y_N5L, "m2", "m3")
# y: N1's right column (up to metal 3) and N3's gate, on a local metal-2 line
xy_n = n1.d[1][0]
m1(xy_n - 0.115, YNN + 0.2, xy_n + 0.115, Y_YL)
via(c, xy_n, Y_YL, "m1", "m3")
g = n3.gate
xg3 = (g[0] + g[2]) / 2
m1(xg3 - 0.115, g[1], xg3 + 0.115, Y_YL)
via(c, xg3, Y_YL, "m1", "m2")
wire(c, "m2", [(xy_n, Y_YL), (xg3, Y_YL)], W2)
xz_n = n3.d[0][0]
via(c, xz_n, YNN + 0.25, "m1", "m3")

# ---- the OTA channel (metal-2 tracks): y, VSS, n5, z from bottom to top
Y_TY, Y_TS, Y_TN, Y_TZ = 14.2, 14.75, 15.3, 15.85
XI0 = XO + 10.4                   # the inverters' rings' left edge
XG = [XI0 + 1.2 + 2.0 * k for k in range(3)]


def ota_track(net, x_n, y_n, x_p, y_t):
    """net's metal-2 track at y_t: a metal-3 riser from the nfet column (x_n, from y_n), the track,
    and a metal-3 drop onto the pfet column's drain (x_p, down from YPP + 0.5)"""
    wire(c, "m3", [(x_n, y_n), (x_n, y_t)], W3)
    via(c, x_n, y_t, "m2", "m3")
    wire(c, "m2", [(x_n, y_t), (x_p, y_t)], W2)
    via(c, x_p, y_t, "m2", "m3")
    wire(c, "m3", [(x_p, y_t), (x_p, YPP + 0.5)], W3)
    c.label(net, "m2", (x_n + x_p) / 2, y_t)


# y: N1's right column rises, the track, XO5's drain comes down
ota_track("y", xy_n, Y_YL, xy_p, Y_TY)
# VSS track between y and z, down onto the p+ ring's top side at both ends
wire(c, "m2", [(XO - 1.0, Y_TS), (R2[2] - 0.5, Y_TS)], W2)
for x in (XO - 1.0, R2[2] - 0.5):
    m1(x - 0.115, RING_TOP - 0.25, x + 0.115, Y_TS)
    via(c, x, Y_TS, "m1", "m2")
# n5: N1's left column rises to its track (metal 2, under z's riser), XO6's drain comes down
ota_track("n5", xn5_n, Y_N5L, xn5_p, Y_TN)
# z: XZ3's drain rises, XZ1/XZ2's drain comes down, the track on to the first inverter's gate
wire(c, "m3", [(xz_n, YNN + 0.25), (xz_n, Y_TZ)], W3)
via(c, xz_n, Y_TZ, "m2", "m3")
wire(c, "m3", [(xz_p, Y_TZ), (xz_p, YPP + 0.25)], W3)
via(c, xz_p, Y_TZ, "m2", "m3")
# on to the first inverter: down left of its pfet, across the channel between its rings to the gates
wire(c, "m2", [(xz_p, Y_TZ), (XG[0] - 0.7, Y_TZ), (XG[0] - 0.7, 11.9), (XG[0], 11.9)], W2)
c.label("z", "m2", (xz_p + xz_n) / 2, Y_TZ)

# ================================================================ inverters (own rings and rails)
YI = 8.0
IW = 6.8
PRI = (XI0, YI, XI0 + IW, YI + 3.24)             # p+ ring (VSS)
NRI = (XI0, YI + 4.5, XI0 + IW, YI + 7.74)       # n+ ring in its n-well (VDD)
ring(c, *PRI, kind="p")
well(c, NRI[0] - 0.18, NRI[1] - 0.18, NRI[2] + 0.18, NRI[3] + 0.18)
ring(c, *NRI, kind="n")
YN, YP = YI + 1.0, YI + 5.5
YVSS, YVDD = YI + 0.6, YI + 7.0
wire(c, "m1", [(XI0 + 0.2, YVSS), (XI0 + IW - 0.8, YVSS)], 0.3)   # source rails: ring's left side only
wire(c, "m1", [(XI0 + 0.2, YVDD), (XI0 + IW - 0.8, YVDD)], 0.3)
m1(R2[2] - 0.3, YI + 1.0, PRI[0] + 0.3, YI + 1.3)                # VSS: the p+ ring to the main one
m1(NRI[0] + 0.05, NRI[3] - 0.3, NRI[0] + 0.29, 18.05)             # VDD: the n+ ring to the OTA's
m1(NR[2] - 0.29, 17.75, NRI[0] + 0.29, 18.05)
nets = ["z", "z1", "z2", "out"]
for k, (pn, nn, wp) in enumerate((("XI1", "XI2", 0.42), ("XI3", "XI4", 0.42), ("XI5", "XI6", 0.84))):
    x = XG[k]
    n = mos(c, x - 0.365, YN, 0.42, 0.15, 1, "nfet", "top", "s")     # XI2 / XI4 / XI6
    p = mos(c, x - 0.365, YP, wp, 0.15, 1, "pfet", "bottom", "s")    # XI1 / XI3 / XI5
    m1(n.s[0][0] - 0.115, YVSS, n.s[0][0] + 0.115, YN + 0.3)
    m1(p.s[0][0] - 0.115, YP + 0.2, p.s[0][0] + 0.115, YVDD)
    # gate column (metal 2): nfet gate contact up to the pfet's
    yn = (n.gate[1] + n.gate[3]) / 2
    via(c, x, yn, "m1", "m2")
    via(c, x, YP - 0.335, "m1", "m2")
    wire(c, "m2", [(x, yn), (x, YP - 0.335)], W2)
    # output: drains onto a metal-2 vertical 0.6 right of the gate column
    xo = x + 0.6
    yd_n, yd_p = YN + 0.21, YP + wp / 2
    via(c, n.d[0][0], yd_n, "m1", "m2")
    via(c, p.d[0][0], yd_p, "m1", "m2")
    wire(c, "m2", [(n.d[0][0], yd_n), (xo, yd_n)], 0.32)
    wire(c, "m2", [(p.d[0][0], yd_p), (xo, yd_p)], 0.32)
    wire(c, "m2", [(xo, yd_n), (xo, yd_p)], W2)
    if k < 2:
        # to the next gate column on a metal-1 track in the channel between the rings
        yt = YI + 3.87
        via(c, xo, yt, "m1", "m2")
        via(c, XG[k + 1], yt, "m1", "m2")
        wire(c, "m1", [(xo, yt), (XG[k + 1], yt)], W1)
        c.label(nets[k + 1], "m2", xo, YI + 4.2)
    else:
        c.port("out", "m2", xo, YI + 4.0)

if __name__ == "__main__":
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    c.write(os.path.join(outdir, "ivr_comp.gds"))
    x0, y0, x1, y1 = c.bbox()
    print("ivr_comp.py: %s/ivr_comp.gds, %.2f x %.2f um" % (outdir, x1 - x0, y1 - y0))
