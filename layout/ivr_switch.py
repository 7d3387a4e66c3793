#!/usr/bin/env python3
"""ivr_switch: the sink's steering pair, the dump diode, the three pin channels and Cint, drawn at
written coordinates.

Usage: $PYTHON_EXE layout/ivr_switch.py OUTDIR  ->  OUTDIR/ivr_switch.gds

Floor plan (um, origin at the p+ ring's lower left corner):
  y 0 ... 3.54    nfets in a p+ ring (VSS), every gate bar below its diffusion (the digital side)
  y 3.54 ... 4.8  the analog channel: tn and ts on two metal-1 tracks
  y 4.8 ... 9.2   pfets in an n-well with its n+ ring (VDD), every gate bar above its diffusion
  y 11.2 ...      Cint, 31.5 x 31.5 um of MIM, its top plate (metal 4) on tn, its bottom plate on VSS
  x 1.0 ... 5.8   q, qb risers; steering pair XMSN/XMSP (isink | tn | isink) and XMDN/XMDP
                  (isink | dump | isink), one above the other, the n and p halves on the same columns
  x 6.1 ... 10.7  the dump diode XMDL (pfet row only); x 10.9: tn's riser to Cint
  x 12.2, 18.2, 24.2   channels SENS, REF, DUM: the same devices in the same order and orientation,
                  6.0 um apart: select inverter, force gate (pin | tn | pin), sense gate (pin | ts | pin)
Each transmission gate's n and p halves share their source and drain columns, so tn, ts, the pins,
isink and dump each cross from one row to the other on one vertical metal-2 wire through the analog
channel, while the gates (q, qb, the selects) are contacted on the outer sides, away from it. Metal 1
runs across (straps, tracks), metal 2 up and down, so a net meets another only at a via drawn for it.
Nothing here reads the schematic; LVS compares the result with cells/ivr_switch.spice.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Cell, mos, ring, well, wire, via, mim  # noqa: E402

LT = 0.35                       # transmission gates and the diode's fingers: columns 0.64 apart
YN = 1.5                        # bottom of every nfet diffusion (their bars below, at YN - 0.335)
YPT = 7.8                       # top of every pfet diffusion (their bars above, at YPT + 0.335)
GN, GP = YN - 0.335, YPT + 0.335          # gate-contact rows (metal 1)
LOWN, UPP = YN - 0.8, YPT + 0.8           # second gate rows, where a strap must pass another gate
SN_, SP_ = 2.85, 5.45           # source/drain straps above the nfets and below the pfets (metal 1)
YTN, YTS = 3.85, 4.45           # the analog channel's tracks: tn, ts (metal 1)
X1 = 30.3                       # right edge of both rings
W1, W2 = 0.23, 0.2              # metal-1 and metal-2 wire widths
CH = [("sens", 12.2), ("ref", 18.2), ("dum", 24.2)]   # channel origins (their inverter's diffusion)
XQ, XQB = 1.0, 1.6              # q and qb risers
XMS, XMD, XISINK = 2.2, 4.23, 4.0   # steering to tn, steering to dump, isink's vertical
XDL = 6.1                       # dump diode
XR = 10.9                       # tn's riser to Cint (0.9 um from SENS's select riser)
XM, YM = -0.6, 12.2             # Cint's capm corner


def cols(x, nf):
    """source/drain column x's of a transmission-gate half drawn by mos() at x (L = 0.35)"""
    return [x + 0.145 + i * (0.29 + LT) for i in range(nf + 1)]


def tgate(c, x, wn, wp, first):
    """the n half (nf = 2, W = wn/2 each) on the nfet row and the p half (W = wp/2 each) right above
    it on the pfet row, on the same three columns (outer, centre, outer)"""
    mos(c, x, YN, wn / 2, LT, 2, "nfet_lvt", "bottom", first)
    mos(c, x, YPT - wp / 2, wp / 2, LT, 2, "pfet_lvt", "top", first)
    return cols(x, 2)


def strap(c, xs, y):
    """outer columns down (or up) onto a metal-1 strap at y"""
    for x in xs:
        wire(c, "m1", [(x, YN + 0.3 if y < YTN else YPT - 0.3), (x, y)], W1)
    wire(c, "m1", [(min(xs), y), (max(xs), y)], 0.32)   # as tall as a via pad: no notch beside one


def centre(c, x, y_n, y_p, track=None):
    """a centre column to metal 2 at both halves, one vertical between them (and a via onto a track)"""
    via(c, x, y_n, "m1", "m2")
    via(c, x, y_p, "m1", "m2")
    wire(c, "m2", [(x, y_n), (x, y_p)], W2)
    if track is not None:
        via(c, x, track, "m1", "m2")


def main(outdir):
    c = Cell("ivr_switch")

    # ---- rings: p+ around the nfet row (VSS), n-well and n+ ring around the pfet row (VDD)
    ring(c, 0, 0, X1, 3.54, "p")
    well(c, -0.18, 4.62, X1 + 0.18, 9.38)
    ring(c, 0, 4.8, X1, 9.2, "n")
    c.port("VSS", "m1", 0.17, 2.6)
    c.port("VDD", "m1", 0.17, 6.5)

    # ---- steering pair: XMSN/XMSP isink | tn | isink, XMDN/XMDP isink | dump | isink (W 2 and 4)
    ms = tgate(c, XMS, 2.0, 4.0, "d")      # XMSN (gate q), XMSP (gate qb)
    md = tgate(c, XMD, 2.0, 4.0, "d")      # XMDN (gate qb), XMDP (gate q)
    strap(c, [ms[0], ms[2], md[0], md[2]], SN_)          # isink, n halves
    strap(c, [ms[0], ms[2], md[0], md[2]], SP_)          # isink, p halves
    via(c, XISINK, SN_, "m1", "m2")
    via(c, XISINK, SP_, "m1", "m2")
    wire(c, "m2", [(XISINK, SN_), (XISINK, SP_)], W2)
    c.port("isink", "m2", XISINK, (YTN + YTS) / 2)
    centre(c, ms[1], YN + 0.5, YPT - 1.0, YTN)            # tn
    centre(c, md[1], YN + 0.5, 7.0)                      # dump
    c.label("dump", "m2", md[1], (YTN + YTS) / 2)
    # q and qb: risers at the left edge, from the cell's lower edge to the gate rows (ports below)
    gms, gmd = XMS + 0.785, XMD + 0.785                  # each half's gate-pad centre
    wire(c, "m2", [(XQ, -0.2), (XQ, UPP)], W2)
    wire(c, "m2", [(XQB, -0.2), (XQB, GP)], W2)
    c.port("q", "m2", XQ, 0.17)
    c.port("qb", "m2", XQB, 0.17)
    via(c, XQ, GN, "m1", "m2")                           # q -> XMSN (gate row)
    wire(c, "m1", [(XQ, GN), (gms, GN)], W1)
    via(c, XQB, LOWN, "m1", "m2")                        # qb -> XMDN (under XMSN's gate)
    wire(c, "m1", [(XQB, LOWN), (gmd, LOWN), (gmd, GN)], W1)
    via(c, XQB, GP, "m1", "m2")                          # qb -> XMSP (gate row)
    wire(c, "m1", [(XQB, GP), (gms, GP)], W1)
    via(c, XQ, UPP, "m1", "m2")                          # q -> XMDP (over XMSP's gate)
    wire(c, "m1", [(XQ, UPP), (gmd, UPP), (gmd, GP)], W1)

    # ---- dump diode XMDL: W 1 L 4, drain and gate on dump (gate contact at its drain end), source VDD
    dl = mos(c, XDL, YPT - 1.0, 1.0, 4.0, 1, "pfet_lvt", "top", "d", gate_x=[XDL + 0.6])
    xd, xs = dl.d[0][0], dl.s[0][0]
    wire(c, "m1", [(xd, YPT - 0.3), (xd, GP), (XDL + 0.6, GP)], W1)
    via(c, xd, 7.0, "m1", "m2")
    wire(c, "m2", [(md[1], 7.0), (xd, 7.0)], 0.32)       # dump: XMDP's centre to the diode
    wire(c, "m1", [(xs, YPT - 0.5), (xs, 4.97)], W1)     # source onto the n+ ring

    # ---- the three channels, identical from their origin x0
    for pin, x0 in CH:
        # select inverter XxB (sel -> selb): XN W 0.42 and XP W 0.84, L 0.15, gates outside like the rest
        inn = mos(c, x0, YN, 0.42, 0.15, 1, "nfet", "bottom", "s")
        inp = mos(c, x0, YPT - 0.84, 0.84, 0.15, 1, "pfet", "top", "s")
        wire(c, "m1", [(inn.s[0][0], YN + 0.2), (inn.s[0][0], 3.37)], W1)   # source onto the p+ ring
        wire(c, "m1", [(inp.s[0][0], YPT - 0.4), (inp.s[0][0], 4.97)], W1)  # source onto the n+ ring
        # force gate XF?N/XF?P pin | tn | pin (W 2 and 4), sense gate XS?N/XS?P pin | ts | pin (0.84, 1.68)
        f = tgate(c, x0 + 1.6, 2.0, 4.0, "s")
        s = tgate(c, x0 + 3.6, 0.84, 1.68, "s")
        centre(c, f[1], YN + 0.5, YPT - 1.0, YTN)        # tn
        centre(c, s[1], YN + 0.21, YPT - 0.42, YTS)      # ts
        # the pin: four outer columns on a strap in each row, one vertical between the two gates
        xp = x0 + 3.385
        strap(c, [f[0], f[2], s[0], s[2]], SN_)
        strap(c, [f[0], f[2], s[0], s[2]], SP_)
        via(c, xp, SN_, "m1", "m2")
        via(c, xp, SP_, "m1", "m2")
        wire(c, "m2", [(xp, SN_), (xp, SP_)], W2)
        c.port(pin, "m2", xp, (YTN + YTS) / 2)
        # sel: riser left of the inverter from the cell's lower edge to the top gate row; the bottom
        # gate row joins XxB's n gate, XF?N and XS?N; the top one reaches XxB's p gate
        xsel = x0 - 0.4
        wire(c, "m2", [(xsel, -0.2), (xsel, GP)], W2)
        c.port("sel_" + pin, "m2", xsel, 0.17)
        via(c, xsel, GN, "m1", "m2")
        wire(c, "m1", [(xsel, GN), (s[1], GN)], W1)
        via(c, xsel, GP, "m1", "m2")
        wire(c, "m1", [(xsel, GP), (x0 + 0.365, GP)], W1)
        # selb: the inverter's drains to a riser right of it, up to the top gate row: XF?P and XS?P
        xb = x0 + 1.0
        via(c, inn.d[0][0], YN + 0.21, "m1", "m2")
        via(c, inp.d[0][0], YPT - 0.42, "m1", "m2")
        wire(c, "m2", [(inn.d[0][0], YN + 0.21), (xb, YN + 0.21)], 0.32)
        wire(c, "m2", [(inp.d[0][0], YPT - 0.42), (xb, YPT - 0.42)], 0.32)
        wire(c, "m2", [(xb, YN + 0.21), (xb, GP)], W2)
        via(c, xb, GP, "m1", "m2")
        wire(c, "m1", [(xb, GP), (s[1], GP)], W1)
        c.label("selb_" + pin, "m2", xb, (YTN + YTS) / 2)

    # ---- the analog channel: tn from the steering pair through the three force gates (past DUM's pin
    # vertical, so that each pin crosses tn alike), ts through the three sense gates (from left of
    # SENS's select, so that each channel sees the same crossings)
    wire(c, "m1", [(ms[1], YTN), (CH[2][1] + 3.385 + 0.4, YTN)], W1)
    c.port("tn", "m1", XR + 0.4, YTN)
    wire(c, "m1", [(CH[0][1] - 0.6, YTS), (CH[2][1] + 4.385, YTS)], W1)
    c.port("ts", "m1", CH[0][1] + 2.4, YTS)

    # ---- Cint: top plate (metal 4) on tn through a riser and a via stack 1.2 um clear of the bottom
    # plate's metal 3; bottom plate on VSS by its metal-2 strip, down the left edge to the p+ ring
    bot, top = mim(c, XM, YM, 31.5, 31.5)
    ys = YM - 1.0 - 1.25 - 0.245
    via(c, XR, YTN, "m1", "m2")
    wire(c, "m2", [(XR, YTN), (XR, ys)], W2)
    via(c, XR, ys, "m2", "m4")
    wire(c, "m4", [(XR, ys), (XR, YM + 1.0)], 0.6)
    yb = (bot[1] + bot[3]) / 2
    wire(c, "m2", [(bot[0] + 0.2, yb), (0.17, yb), (0.17, 1.7)], 0.3)
    via(c, 0.17, 1.7, "m1", "m2")

    os.makedirs(outdir, exist_ok=True)
    c.write(os.path.join(outdir, "ivr_switch.gds"))
    b = c.bbox()
    print("ivr_switch.py: %s (%.2f x %.2f um)" % (os.path.join(outdir, "ivr_switch.gds"),
                                                 b[2] - b[0], b[3] - b[1]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
