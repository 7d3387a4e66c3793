#!/usr/bin/env python3
"""ivr_latch: the SR latch (two cross-coupled NORs) and its buffer chain, drawn at written coordinates.

Usage: $PYTHON_EXE layout/ivr_latch.py OUTDIR  ->  OUTDIR/ivr_latch.gds

Floor plan (um, origin at the p+ ring's lower left corner), one column per gate net, left to right:
  column  0    1    2    3    4    5    6    7
  gate    r    qbi  s    qi   qi   a    a    c
  nfet    XNA1 XNA2 XNB1 XNB2 XN1  XN2  XN3  XN4     (row at y = 1.0, in the p+ ring, VSS)
  pfet    XPA1 XPA2 XPB1 XPB2 XP1  XP2  XP3  XP4     (row at y = 5.5, in the n-well and its n+ ring, VDD)
Each column's gate rises on one vertical metal-2 wire from the nfet's gate contact (poly bar above the
nfet) to the pfet's (poly bar below the pfet); a stage's output leaves its drains on a metal-2 jog to its
own vertical 0.6 um right of the gate. Between the two rings a channel holds two metal-1 tracks that
carry each latch or buffer node to the next columns' gates (via1 at each end): metal 1 runs across,
metal 2 up and down, so a net meets another only at a via drawn for it. Inside each ring the sources
drop onto a metal-1 rail that meets the ring only at its left end, where the supply port is: the ring
is the substrate (well) tie with its own strap, the rail carries the switching current.
Nothing here reads the schematic; LVS compares the result with cells/ivr_latch.spice.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import (Cell, mos, diffusion, ring, well, wire, via, POLY_END, LIC, MCON_M1)  # noqa: E402

L = 0.15                          # every device: L = 0.15 um
PITCH = 1.3                       # gate column pitch: diffusion 0.27 apart, via pads 0.14 apart
XG = [1.2 + PITCH * k for k in range(8)]
OUT = 0.6                         # a stage's output vertical sits this far right of its gate column
YN, YP = 1.0, 5.5                 # bottom of the nfet diffusions, bottom of the pfet diffusions
X1 = 11.8                         # right edge of both rings
W2 = 0.2                          # metal-2 wires
W1 = 0.23                         # metal-1 wires (an mcon column's width)
T1, T2 = 3.65, 4.15               # channel tracks (metal 1)
YVSS, YVDD = 0.6, 7.0             # source rails (metal 1, 0.3 wide)
YJ = 6.515                        # series-node jumpers above the pfets (metal 1)


def pfet_fingers(c, x, y, w, nf):
    """pfet of nf fingers (W = w each, L = 0.15) with its poly bar below the diffusion and no gate
    contact: the caller draws it (gate_contact). The same shapes as lib.mos(..., gate="bottom").
    Returns the source / drain column x's and the bar's licon row y."""
    _, cc, gxs = diffusion(c, x, y, w, L, nf, "pfet")
    cols = [xc for xc, _, _ in cc]
    b1 = y - 0.25 + 0.08
    b0 = b1 - (LIC + 0.16)
    for gx in gxs:
        c.box("poly", gx - L / 2, b0, gx + L / 2, y + w + POLY_END)
    c.box("poly", min(gxs) - 0.135, b0, max(gxs) + 0.135, b1)
    return cols, b0 + 0.08


def gate_contact(c, x, lic_y):
    """one gate contact on a poly bar: licon, npc, li, mcon and a metal-1 pad (as lib.mos draws them)"""
    c.box("licon", x - LIC / 2, lic_y, x + LIC / 2, lic_y + LIC)
    c.box("npc", x - LIC / 2 - 0.1, lic_y - 0.1, x + LIC / 2 + 0.1, lic_y + LIC + 0.1)
    c.box("li", x - LIC / 2 - 0.08, lic_y, x + LIC / 2 + 0.08, lic_y + LIC)
    c.box("mcon", x - LIC / 2, lic_y, x + LIC / 2, lic_y + LIC)
    c.box("m1", x - LIC / 2 - MCON_M1, lic_y - 0.03, x + LIC / 2 + MCON_M1, lic_y + LIC + 0.03)


def main(outdir):
    c = Cell("ivr_latch")

    # ---- rings: p+ around the nfets (VSS), n-well with its n+ ring around the pfets (VDD)
    ring(c, 0, 0, X1, 3.24, "p")
    well(c, -0.18, 4.32, X1 + 0.18, 7.92)
    ring(c, 0, 4.5, X1, 7.74, "n")
    # source rails; each meets its ring's left side only (the ring's own strap to its port)
    wire(c, "m1", [(0.2, YVSS), (X1 - 0.8, YVSS)], 0.3)
    wire(c, "m1", [(0.2, YVDD), (X1 - 0.8, YVDD)], 0.3)
    c.port("VSS", "m1", 0.17, 1.6)
    c.port("VDD", "m1", 0.17, 6.1)

    # ---- nfet row (gate bar above): (device, column, W, first region); columns as in the table above
    nf = {}
    for name, k, w, first in [("XNA1", 0, 0.42, "s"), ("XNA2", 1, 0.42, "d"),   # NOR A: qi = NOR(r, qbi)
                              ("XNB1", 2, 0.42, "s"), ("XNB2", 3, 0.42, "d"),   # NOR B: qbi = NOR(s, qi)
                              ("XN1", 4, 0.42, "s"),                           # a = not qi (light load on qi)
                              ("XN2", 5, 1.0, "s"),                            # q driver
                              ("XN3", 6, 0.42, "s"),                           # c = not a
                              ("XN4", 7, 1.0, "s")]:                           # qb driver
        nf[name] = mos(c, XG[k] - 0.365, YN, w, L, 1, "nfet", "top", first)
    # ---- pfet row (gate bar below); the drivers XP2, XP4 as two fingers of W = 1 (VDD | out | VDD),
    # with one gate contact between the fingers drawn here rather than by lib.mos (which contacts every
    # gate itself): the planted layout fault (tests/faults/latch_missing_contact.patch) leaves out XP2's
    pf = {}
    for name, k in [("XPA1", 0), ("XPA2", 1), ("XPB1", 2), ("XPB2", 3), ("XP1", 4), ("XP3", 6)]:
        pf[name] = mos(c, XG[k] - 0.365, YP, 0.84, L, 1, "pfet", "bottom", "s")
    xp2, ly2 = pfet_fingers(c, XG[5] - 0.585, YP, 1.0, 2)    # XP2: q driver
    gate_contact(c, XG[5], ly2)                              # XP2's gate contact, between its fingers
    xp4, ly4 = pfet_fingers(c, XG[7] - 0.585, YP, 1.0, 2)    # XP4: qb driver
    gate_contact(c, XG[7], ly4)                              # XP4's gate contact

    # ---- sources onto the rails
    for name, side in [("XNA1", 0), ("XNA2", 1), ("XNB1", 0), ("XNB2", 1), ("XN1", 0), ("XN2", 0),
                       ("XN3", 0), ("XN4", 0)]:
        x, y0, _ = (nf[name].s)[0]
        wire(c, "m1", [(x, y0 + 0.1), (x, YVSS)], W1)
    for x in [pf[n].s[0][0] for n in ("XPA1", "XPB1", "XP1", "XP3")] + [xp2[0], xp2[2], xp4[0], xp4[2]]:
        wire(c, "m1", [(x, YP + 0.5), (x, YVDD)], W1)

    # ---- series nodes pa, pb: metal-1 jumpers above the pfets (XPA1 drain to XPA2 source, XPB1 to XPB2)
    for a, b, net in [("XPA1", "XPA2", "pa"), ("XPB1", "XPB2", "pb")]:
        xa, xb = pf[a].d[0][0], pf[b].s[0][0]
        wire(c, "m1", [(xa, YP + 0.6), (xa, YJ), (xb, YJ), (xb, YP + 0.6)], W1)
        c.label(net, "m1", (xa + xb) / 2, YJ)

    # ---- gate columns: metal 2 from the nfet's gate contact up to the pfet's
    for k in range(8):
        nname = ["XNA1", "XNA2", "XNB1", "XNB2", "XN1", "XN2", "XN3", "XN4"][k]
        g = nf[nname].gate
        yn = (g[1] + g[3]) / 2
        yp = YP - 0.335
        via(c, XG[k], yn, "m1", "m2")
        via(c, XG[k], yp, "m1", "m2")
        wire(c, "m2", [(XG[k], yn), (XG[k], yp)], W2)

    # ---- stage outputs: drain vias, metal-2 jog to the output vertical at XG + OUT, vertical up
    def output(k, ndrains, pdrain_x, yvn, yvp):
        xo = XG[k] + OUT
        for x in ndrains:
            via(c, x, yvn, "m1", "m2")
        via(c, pdrain_x, yvp, "m1", "m2")
        # the jogs as tall as the via pads: no notch under 0.14 um between a pad and the vertical
        wire(c, "m2", [(min(ndrains), yvn), (xo, yvn)], 0.32)
        wire(c, "m2", [(pdrain_x, yvp), (xo, yvp)], 0.32)
        wire(c, "m2", [(xo, yvn), (xo, yvp)], W2)
        return xo

    yn42, yn10, yp84, yp10 = YN + 0.21, YN + 0.5, YP + 0.42, YP + 0.5
    x_qi = output(1, [nf["XNA1"].d[0][0], nf["XNA2"].d[0][0]], pf["XPA2"].d[0][0], yn42, yp84)
    x_qbi = output(3, [nf["XNB1"].d[0][0], nf["XNB2"].d[0][0]], pf["XPB2"].d[0][0], yn42, yp84)
    x_a = output(4, [nf["XN1"].d[0][0]], pf["XP1"].d[0][0], yn42, yp84)
    x_q = output(5, [nf["XN2"].d[0][0]], xp2[1], yn10, yp10)
    x_c = output(6, [nf["XN3"].d[0][0]], pf["XP3"].d[0][0], yn42, yp84)
    x_qb = output(7, [nf["XN4"].d[0][0]], xp4[1], yn10, yp10)

    # ---- channel: each node to the gates it drives (metal 1, via1 at the verticals)
    def track(y, xs, net):
        for x in xs:
            via(c, x, y, "m1", "m2")
        wire(c, "m1", [(min(xs), y), (max(xs), y)], W1)
        c.label(net, "m1", (xs[0] + xs[1]) / 2, y)

    track(T1, [x_qi, XG[3], XG[4]], "qi")      # qi -> XPB2/XNB2 and XP1/XN1
    track(T1, [x_a, XG[5], XG[6]], "a")        # a -> the q driver and the c inverter
    track(T1, [x_c, XG[7]], "c")               # c -> the qb driver
    track(T2, [XG[1], x_qbi], "qbi")           # qbi -> XPA2/XNA2 (back across NOR B's inputs)

    # ---- ports on the metal-2 verticals in the channel
    c.port("r", "m2", XG[0], 3.9)
    c.port("s", "m2", XG[2], 3.9)
    c.port("q", "m2", x_q, 3.9)
    c.port("qb", "m2", x_qb, 3.9)

    os.makedirs(outdir, exist_ok=True)
    c.write(os.path.join(outdir, "ivr_latch.gds"))
    print("ivr_latch.py: %s (%.2f x %.2f um)" % (os.path.join(outdir, "ivr_latch.gds"),
                                                c.bbox()[2] - c.bbox()[0], c.bbox()[3] - c.bbox()[1]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
