#!/usr/bin/env python3
"""ivr_mirror's layout: the trimmed cascoded PMOS mirror and its NMOS 1:2 sink (SKY130, klayout.db).

Usage: $PYTHON_EXE layout/ivr_mirror.py OUTDIR  ->  OUTDIR/ivr_mirror.gds

Every device stands at a coordinate written here and every net runs on a path written here; nothing
reads the netlist (LVS compares the result with cells/ivr_mirror.spice). Floor plan, left to right:

  trim lines | VSS | switches | io/ncp | vbpc | cascodes | drain spines | unit array (n-well, n+ ring)
  inverters (own n-well and p+ ring) ........ NMOS sink (p+ ring), under the spines and the array

- Unit array: 33 rows of four A|B pairs (W=2 L=16 each unit; the two units of a pair share their VDD
  source), a dummy unit at both ends of every row and a row of dummies at the bottom and top. The
  pattern (PATTERN) puts every group at the array's centre: each thermometer segment fills two rows
  at equal distance above and below the middle row, the binary groups sit in the three middle rows, the
  always-on group in the rest. A and B alternate A B B A along each row (pair orientation in a
  checkerboard), so that in every group half of A's units stand left of their B twin and half right.
- Each row carries its nets on metal-2 tracks over its own diffusion: VDD (to the ring on the right),
  up to four unit-drain nets, and vbp at the gate bars. The tracks run left to one metal-3 spine per
  net; every net has its own spine, so a via joins a track to its own spine only.
- Slices: each group's cascode and steering switches (array B in the lower half, array A in the upper
  half, so io and the sink's ncp never run side by side) stand on the rows' grid; a slice's unit-drain
  stub enters the spines at the row's free track height (slot 3), where no row track runs, or on the
  row's own track where the row carries the same net.
- Six n+ tap strips cross the well between rows (latch-up), symmetric about the middle row.
- The trim lines run on metal 3 at the far left, from their inverters up to the switch gates; the VSS
  spine stands between them and the switches, and io/ncp on the other side of the switches.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Cell, mos, ring, via, well, wire, SD  # noqa: E402

c = Cell("ivr_mirror")

TW = 0.2      # metal-2 track width
M3W = 0.3     # metal-3 spine and line width





def h2(y, xa, xb):
    wire(c, "m2", [(xa, y), (xb, y)], TW)


def m1(x0, y0, x1, y1):
    c.box("m1", x0, y0, x1, y1)


def tie_gate(dev, col):
    """a dummy's gate strip joined on metal 1 to one of its contact columns (both on the rail)"""
    gx0, gy0, gx1, gy1 = dev.gate
    x, cy0, cy1 = col
    m1(x - 0.115, min(cy0, gy0), x + 0.115, max(cy1, gy1))
    m1(min(x - 0.115, gx0), gy0, max(x + 0.115, gx1), gy1)


class Vert:
    """a vertical metal-3 line at x; via2s (or via stacks) are drawn where something joins it"""

    def __init__(self, x):
        self.x, self.ys = x, []

    def join(self, y, stack=False):
        via(c, self.x, y, "m1" if stack else "m2", "m3")
        self.ys.append(y)

    def draw(self):
        if self.ys:
            wire(c, "m3", [(self.x, min(self.ys)), (self.x, max(self.ys))], M3W)


# ================================================================ floor plan (um)
GROUPS = ["on", "s0", "s1", "s2", "s3", "s4", "s5", "s6", "b2", "b1", "b0"]
# each steered group's trim line (the switches' gates: to the output on LINE_b, to VSS on LINE)
LINE = {"s0": "seg0", "s1": "seg1", "s2": "seg2", "s3": "seg3", "s4": "seg4", "s5": "seg5",
        "s6": "seg6", "b2": "bin2", "b1": "bin1", "b0": "bin0"}
LINES = ["seg0", "seg1", "seg2", "seg3", "seg4", "seg5", "seg6", "bin0", "bin1", "bin2"]

TX0 = 1.0                 # trim lines and their inverters
INV_DX = 1.7              # inverter pitch: two lines (g, g_b) per inverter, 0.8 apart
VSSX = TX0 + 17.5         # VSS spine
XS = TX0 + 18.5           # switches
OUTX = XS + 4.2           # io (upper half) and ncp (lower half) spine
XV = XS + 5.0             # vbpc spine
XC = XS + 5.8             # cascodes
XCH = XC + 14.2           # first drain spine
SPP = 0.8                 # spine pitch
SPINES = [a + g for g in GROUPS for a in ("mA_", "mB_")] + ["vbp"]
spine = {n: Vert(XCH + SPP * i) for i, n in enumerate(SPINES)}
AX0 = XCH + SPP * (len(SPINES) - 1) + 1.0   # array's left edge

UW, UL = 2.0, 16.0        # mirror unit
PDX = 3 * SD + 2 * UL     # a pair: D | gate | S (VDD) | gate | D
UDX = 2 * SD + UL         # a single (dummy) unit
GAP = 0.3
PY = 3.0                  # row pitch
AY0 = 27.0                # bottom dummy row
NROW = 35                 # rows 0 and 34: dummies
# n+ tap strips across the whole well (latch-up: every p diffusion within 15 um of an n tap), after
# these rows, symmetric about the middle row 17; each adds TAPH to the pitch
TAP_AFTER = (5, 11, 16, 17, 22, 28)
TAPH = 0.6
SITE = [AX0 + UDX + GAP + k * (PDX + GAP) for k in range(4)]
XRD = AX0 + UDX + GAP + 4 * (PDX + GAP)     # right dummy
AXR = XRD + UDX
RING = None     # the well's n+ ring, set below (row_y)

# ---- the unit array's pattern, bottom row first (array rows 1 ... 33): the group of each of the four
# A|B pairs; D is a dummy pair. Segment k at distance d from the middle row (17) on both sides:
# s6 2, s4 4, s2 6, s0 8, s1 10, s3 12, s5 14 (alternately nearer and farther, so that the running sum
# of a radial error stays small as the segments turn on); b2 in the middle row, b1's two pairs on
# opposite sides of the middle (point-symmetric), b0 beside one of them.
PATTERN = [
    "on on on on",  # 1
    "on on on on",
    "s5 s5 s5 s5",
    "on on on on",
    "s3 s3 s3 s3",  # 5
    "on on on on",
    "s1 s1 s1 s1",
    "on on on on",
    "s0 s0 s0 s0",
    "on on on on",  # 10
    "s2 s2 s2 s2",
    "on on on on",
    "s4 s4 s4 s4",
    "on on on on",
    "s6 s6 s6 s6",  # 15
    "D b1 b0 D",
    "b2 b2 b2 b2",  # 17: the middle row
    "on on b1 on",
    "s6 s6 s6 s6",
    "on on on on",  # 20
    "s4 s4 s4 s4",
    "on on on on",
    "s2 s2 s2 s2",
    "on on on on",
    "s0 s0 s0 s0",  # 25
    "on on on on",
    "s1 s1 s1 s1",
    "on on on on",
    "s3 s3 s3 s3",
    "on on on on",  # 30
    "s5 s5 s5 s5",
    "on on on on",
    "on on on on",  # 33
]
ROWS = [None] + [p.split() for p in PATTERN] + [None]
assert len(ROWS) == NROW

# the slices (cascode and switches of one group of one array) on the rows' grid: array B in rows 1 to
# 12, array A in rows 21 to 32 (the always-on slice takes two rows)
SLICE_ROW = {}
for arr, r0 in (("B", 1), ("A", 21)):
    r = r0
    for g in GROUPS:
        SLICE_ROW[(arr, g)] = r
        r += 2 if g == "on" else 1


def row_y(r):
    return AY0 + r * PY + TAPH * sum(1 for t in TAP_AFTER if t < r)


def slot(r, i):
    """track heights of row r: slot 0 VDD, 1 ... 4 unit drains (slot 3 free where the row has one
    group: slices' stubs), 5 vbp on the gate bars"""
    return row_y(r) + (0.1 + 0.45 * i if i < 5 else UW + 0.335)


# ================================================================ unit array
RING = (XS - 1.0, AY0 - 1.2, AXR + 1.0, row_y(NROW - 1) + UW + 0.5 + 1.0)
well(c, RING[0] - 0.3, RING[1] - 0.3, RING[2] + 0.3, RING[3] + 0.3)
nring = ring(c, *RING, kind="n")
XRING_R = RING[2] - 0.17          # x of the ring's right side (metal 1)
for r in TAP_AFTER:
    # a side of the ring across the well: tap, li and metal 1 with licons and mcons every 0.42 um
    yt = row_y(r) + UW + 0.8
    x0, x1 = RING[0], RING[2]          # joins the ring sides
    c.box("tap", x0, yt, x1, yt + 0.34)
    c.box("nsdm", x0 - 0.125, yt - 0.125, x1 + 0.125, yt + 0.34 + 0.125)
    c.box("li", x0 + 0.085, yt + 0.085, x1 - 0.085, yt + 0.255)
    c.box("m1", x0 + 0.05, yt + 0.05, x1 - 0.05, yt + 0.29)
    xx = x0 + 0.85                     # clear of the ring sides' own contacts
    while xx < x1 - 0.85:
        for lay in ("licon", "mcon"):
            c.box(lay, xx - 0.085, yt + 0.085, xx + 0.085, yt + 0.255)
        xx += 0.42

ROW_TRK = {}
for r in range(NROW):
    y = row_y(r)
    groups = ROWS[r]
    yv = slot(r, 0)
    # the row's tracks: one per unit-drain net, in the order the groups appear
    order = []
    for g in groups or []:
        if g != "D" and g not in order:
            order.append(g)
    trk = {}
    for j, g in enumerate(order):
        trk["mA_" + g] = slot(r, 1 + 2 * j)
        trk["mB_" + g] = slot(r, 2 + 2 * j)
    ROW_TRK[r] = trk
    reach = {}                    # net -> rightmost x joined in this row
    # dummy units at both ends: all terminals on VDD
    for xd, outer in ((AX0, "s"), (XRD, "d")):
        d = mos(c, xd, y, UW, UL, 1, "pfet", "top", "s")
        for col in d.s + d.d:
            via(c, col[0], yv, "m1", "m2")
        tie_gate(d, (d.s if outer == "s" else d.d)[0])
    for k in range(4):
        g = groups[k] if groups else "D"
        p = mos(c, SITE[k], y, UW, UL, 2, "pfet", "top", "d")
        via(c, p.s[0][0], yv, "m1", "m2")
        if g == "D":
            via(c, p.d[0][0], yv, "m1", "m2")
            via(c, p.d[1][0], yv, "m1", "m2")
            tie_gate(p, p.d[0])
            continue
        # checkerboard: A left of B at even (row + site), right of it at odd
        ca, cb = (p.d[0], p.d[1]) if (r + k) % 2 == 0 else (p.d[1], p.d[0])
        for net, col in (("mA_" + g, ca), ("mB_" + g, cb)):
            via(c, col[0], trk[net], "m1", "m2")
            reach[net] = max(reach.get(net, 0), col[0])
        gxv = SITE[k] + SD + UL / 2
        via(c, gxv, slot(r, 5), "m1", "m2")
        reach["vbp"] = gxv
    # VDD along the row to the ring on the right
    h2(yv, AX0 + SD / 2, XRING_R)
    via(c, XRING_R, yv, "m1", "m2")
    # unit drains and vbp left to their spines
    for net, xr in reach.items():
        ty = slot(r, 5) if net == "vbp" else trk[net]
        h2(ty, spine[net].x, xr)
        spine[net].join(ty)

# ================================================================ trim lines and inverters
line = {}
for k, t in enumerate(LINES):
    line[t] = Vert(TX0 + INV_DX * k + 0.54)
    line[t + "_b"] = Vert(TX0 + INV_DX * k + 1.34)
vss = Vert(VSSX)
out = {"A": Vert(OUTX), "B": Vert(OUTX)}      # io above, ncp below: one x, two lines
vbpc = Vert(XV)

# the local inverters (digital): pfets in their own n-well and n+ ring, nfets in a p+ ring
YN, YP = 1.4, 5.6
PR = (TX0 - 0.8, 0.0, TX0 + 17.67, 3.34)        # p+ ring of the nfets
NR = (TX0 - 0.8, 4.04, TX0 + 17.67, 7.64)       # n+ ring of the pfets
ring(c, *PR, kind="p")
well(c, NR[0] - 0.2, NR[1] - 0.2, NR[2] + 0.2, NR[3] + 0.2)
ring(c, *NR, kind="n")
for k, t in enumerate(LINES):
    x = TX0 + INV_DX * k
    n = mos(c, x, YN, 0.42, 0.5, 1, "nfet", "top", "s")
    p = mos(c, x, YP, 0.84, 0.5, 1, "pfet", "bottom", "s")
    gx = x + SD + 0.25
    # input: both gate strips carried out to a via stack on the trim line
    m1(gx - 0.145, YP - 0.9, gx + 0.145, p.gate[3])
    line[t].join(YP - 0.9, stack=True)
    m1(gx - 0.145, n.gate[1], gx + 0.145, YN + 1.32)
    line[t].join(YN + 1.32, stack=True)
    # output: the drains (pfet's up, nfet's down) jog right onto the complement line
    xb = line[t + "_b"].x
    xd = p.d[0][0]
    m1(xd - 0.115, p.d[0][2] - 0.1, xd + 0.115, YP + 1.5)
    m1(xd - 0.115, YP + 1.18, xb, YP + 1.5)
    line[t + "_b"].join(YP + 1.34, stack=True)
    m1(xd - 0.115, YN - 0.66, xd + 0.115, n.d[0][1] + 0.1)
    m1(xd - 0.115, YN - 0.66, xb, YN - 0.34)
    line[t + "_b"].join(YN - 0.5, stack=True)
    # sources onto their rings
    xs = p.s[0][0]
    m1(xs - 0.115, p.s[0][1], xs + 0.115, NR[3] - 0.1)
    xs = n.s[0][0]
    m1(xs - 0.115, PR[1] + 0.1, xs + 0.115, n.s[0][2])
# VSS spine onto the inverters' p+ ring; VDD: the inverters' n+ ring joined to the array's ring
vss.join(1.7, stack=True)
m1(NR[2] - 0.32, NR[3] - 0.3, NR[2] - 0.05, RING[1] + 0.3)
m1(NR[2] - 0.32, RING[1] + 0.05, RING[0] + 0.3, RING[1] + 0.3)


# ================================================================ slices: cascode and switches
def slice_(arr, g):
    r = SLICE_ROW[(arr, g)]
    y0 = row_y(r)
    o = out[arr]
    m = spine["m%s_%s" % (arr, g)]
    cnet = "c%s_%s" % (arr, g)
    # the unit-drain stub's height: a free track of row r, or the row's own track of that net
    ys = ROW_TRK[r].get("m%s_%s" % (arr, g), slot(r, 3))
    if g == "on":
        # output switch (gate on VSS) W=8 in four fingers: c on the sources, the output on the drains
        sw = mos(c, XS, y0, 2.0, 0.5, 4, "pfet", "top", "s")
        for col in sw.s:
            via(c, col[0], y0 + 0.2, "m1", "m2")
        for col in sw.d:
            via(c, col[0], y0 + 1.5, "m1", "m2")
        h2(y0 + 1.5, sw.d[0][0], OUTX)
        o.join(y0 + 1.5)
        via(c, XS + SD + 0.25, y0 + 2.335, "m1", "m2")
        h2(y0 + 2.335, VSSX, XS + SD + 0.25)
        vss.join(y0 + 2.335)
        # cascode W=33.5 L=1 in ten fingers: the unit drains on the sources (six columns), c on the drains
        cs = mos(c, XC, y0, 3.35, 1.0, 10, "pfet", "top", "s")
        for col in cs.d:
            via(c, col[0], y0 + 0.2, "m1", "m2")
        h2(y0 + 0.2, sw.s[0][0], cs.d[-1][0])
        for col in cs.s:
            via(c, col[0], ys, "m1", "m2")
        h2(ys, cs.s[0][0], m.x)
        m.join(ys)
        gx = XC + SD + 0.5
        via(c, gx, y0 + 3.35 + 0.335, "m1", "m2")
        h2(y0 + 3.685, XV, gx)
        vbpc.join(y0 + 3.685)
        c.label(cnet, "m2", XC + 0.6, y0 + 0.2)
        return
    t = LINE[g]
    # dump switch (gate t) and output switch (gate t_b) on one diffusion: VSS | t | c | t_b | out
    sd = mos(c, XS, y0, 1.0, 0.5, 1, "pfet", "top", "s")
    so = mos(c, XS + SD + 0.5, y0, 1.0, 0.5, 1, "pfet", "top", "s")
    via(c, sd.s[0][0], y0 + 0.5, "m1", "m2")
    h2(y0 + 0.5, VSSX, sd.s[0][0])
    vss.join(y0 + 0.5)
    via(c, so.d[0][0], y0 + 0.8, "m1", "m2")
    h2(y0 + 0.8, so.d[0][0], OUTX)
    o.join(y0 + 0.8)
    gd = XS + SD + 0.25
    via(c, gd, y0 + 1.335, "m1", "m2")
    h2(y0 + 1.335, line[t].x, gd)
    line[t].join(y0 + 1.335)
    go = so.gate[0] + 0.145
    m1(so.gate[0], so.gate[1], so.gate[2], y0 + 1.8)
    via(c, go, y0 + 1.9, "m1", "m2")
    h2(y0 + 1.9, line[t + "_b"].x, go)
    line[t + "_b"].join(y0 + 1.9)
    # cascode: W/L = 1/2 per unit (s: W=4 in two fingers, unit drains on both outer columns)
    w, l, nf = {"b2": (2.0, 1.0, 1), "b1": (1.0, 1.0, 1), "b0": (1.0, 2.0, 1)}.get(g, (2.0, 1.0, 2))
    cs = mos(c, XC, y0, w, l, nf, "pfet", "top", "d" if nf == 1 else "s")
    cc = cs.d[0]                       # c: the left column (nf 1) or the middle one (nf 2)
    via(c, sd.d[0][0], y0 + 0.2, "m1", "m2")
    via(c, cc[0], y0 + 0.2, "m1", "m2")
    h2(y0 + 0.2, sd.d[0][0], cc[0])
    ym = ys if w >= 2 else y0 + 0.8    # W=1: the stub at 0.8, then up to the free track on metal 2
    for col in cs.s:
        via(c, col[0], ym, "m1", "m2")
    xm = cs.s[-1][0]
    if ym != ys:
        wire(c, "m2", [(xm, ym), (xm + 0.6, ym), (xm + 0.6, ys)], TW)
        h2(ys, xm + 0.6, m.x)
    else:
        h2(ys, cs.s[0][0], m.x)
    m.join(ys)
    gx = XC + SD + l / 2
    via(c, gx, y0 + w + 0.335, "m1", "m2")
    h2(y0 + w + 0.335, XV, gx)
    vbpc.join(y0 + w + 0.335)
    c.label(cnet, "m2", sd.d[0][0] + 0.3, y0 + 0.2)


for arr in ("B", "A"):
    for g in GROUPS:
        slice_(arr, g)

# ================================================================ NMOS 1:2 sink (p+ ring)
KX = TX0 + 24.5
YB = 1.3                  # bottom units
YT = YB + 5.4             # wide tops
BDX = 2 * SD + 16.0
TDX = 11 * SD + 10 * 2.0
KR = (KX - 0.8, 0.0, KX + 5 * BDX + 4 * GAP + 0.8, YT + 17.54)
ring(c, *KR, kind="p")
m1(PR[2] - 0.05, 0.05, KR[0] + 0.05, 0.29)     # VSS: the inverters' ring to the sink's
ncp = out["B"]
# bottom units W=4 L=16: dummy, a, in, b, dummy (dummies on VSS); each drain column rises to its top's
# source bar, each source column drops onto the ring
bot = {}
for i, (name, first) in enumerate((("D", "s"), ("a", "d"), ("in", "d"), ("b", "s"), ("D", "s"))):
    x = KX + i * (BDX + GAP)
    b = mos(c, x, YB, 4.0, 16.0, 1, "nfet", "bottom", first)
    for col in b.s + (b.d if name == "D" else []):
        m1(col[0] - 0.115, KR[1] + 0.1, col[0] + 0.115, col[1] + 0.1)
    if name == "D":
        tie_gate(b, b.s[0])
        continue
    bot[name] = b
    via(c, x + SD + 8.0, YB - 0.335, "m1", "m2")
h2(YB - 0.335, OUTX, bot["b"].gate[2] - 0.145)
ncp.join(YB - 0.335)
# tops W=160 L=2, ten fingers of 16 each: a, in, b over their bottoms (sources on the bars below)
x0 = KX + (5 * BDX + 4 * GAP - 3 * TDX - 2 * GAP) / 2
tops = {}
for i, name in enumerate(("a", "in", "b")):
    x = x0 + i * (TDX + GAP)
    t = mos(c, x, YT, 16.0, 2.0, 10, "nfet", "top", "s")
    tops[name] = t
    bd = bot[name].d[0]
    xl = min(t.s[0][0], bd[0]) - 0.115
    xr = max(t.s[-1][0], bd[0]) + 0.115
    m1(xl, YT - 0.72, xr, YT - 0.49)                    # source bar (nsa, nsi, nsb)
    for col in t.s:
        m1(col[0] - 0.115, YT - 0.72, col[0] + 0.115, col[1] + 0.1)
    m1(bd[0] - 0.115, bd[2] - 0.1, bd[0] + 0.115, YT - 0.49)
    c.label({"a": "nsa", "in": "nsi", "b": "nsb"}[name], "m1", (xl + xr) / 2, YT - 0.605)
    # drain strap: isink (a, b) at mid-height; in's (ncp, the diode) higher, clear of the isink bridge
    yd = YT + (12.0 if name == "in" else 8.0)
    for col in t.d:
        via(c, col[0], yd, "m1", "m2")
    h2(yd, t.d[0][0], t.d[-1][0])
    via(c, x + SD + 1.0, YT + 16.335, "m1", "m2")
# gates: one metal-2 line over the tops' gate strips; in's drains (the diode) up to it
h2(YT + 16.335, OUTX, tops["b"].gate[0] + 0.145)
ncp.join(YT + 16.335)
xi = tops["in"].d[0][0]
wire(c, "m2", [(xi, YT + 12.0), (xi, YT + 16.335)], TW)
# isink: a's and b's drains joined on metal 3 over in, where only in's metal-1 columns lie under it
xa, xb = tops["a"].d[0][0], tops["b"].d[-1][0]
via(c, xa, YT + 8.0, "m2", "m3")
via(c, xb, YT + 8.0, "m2", "m3")
wire(c, "m3", [(xa, YT + 8.0), (xb, YT + 8.0)], M3W)

# ================================================================ lines, ports and labels
for v in list(spine.values()) + list(line.values()) + [vss, vbpc] + list(out.values()):
    v.draw()
for k, t in enumerate(LINES):
    c.port(t, "m3", line[t].x, YN + 1.32)
    c.label(t + "_b", "m3", line[t + "_b"].x, YP + 1.34)
for n, v in spine.items():
    if n != "vbp":
        c.label(n, "m3", v.x, min(v.ys))
c.port("vbp", "m3", spine["vbp"].x, max(spine["vbp"].ys))
c.port("vbpc", "m3", XV, max(vbpc.ys))
c.port("io", "m3", OUTX, max(out["A"].ys))
c.label("ncp", "m3", OUTX, max(out["B"].ys))
c.port("isink", "m3", (xa + xb) / 2, YT + 8.0)
c.port("VDD", "m1", (RING[0] + RING[2]) / 2, RING[3] - 0.17)
c.port("VSS", "m1", (KR[0] + KR[2]) / 2, KR[1] + 0.17)

if __name__ == "__main__":
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    c.write(os.path.join(outdir, "ivr_mirror.gds"))
    x0, y0, x1, y1 = c.bbox()
    print("ivr_mirror.py: %s/ivr_mirror.gds, %.2f x %.2f um" % (outdir, x1 - x0, y1 - y0))
