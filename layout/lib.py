"""Drawing helpers for invaric's cell scripts (klayout.db, SKY130 layers and rules).

Each helper draws one thing at the coordinates it is given: a MOS device with its fingers, a contact
column, a tap, a guard ring, a via stack, a wire on one layer, a MIM capacitor, a port label. None of
them reads a netlist, places a device or chooses a path: each cell's own script (layout/CELL.py) writes
its coordinates and its nets' paths, and LVS compares the result with the cell's schematic.

Units are um; every coordinate is snapped to the kit's 5 nm grid when it is written.
"""
import math

import klayout.db as kdb

# ---- GDS layers (sky130 layer map)
LY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
    "m1pin": (68, 16), "m1txt": (68, 5), "m2pin": (69, 16), "m2txt": (69, 5),
    "m3pin": (70, 16), "m3txt": (70, 5), "lipin": (67, 16), "litxt": (67, 5),
}

GRID = 0.005

# ---- rules used (um), from the kit's design rules
LIC = 0.17           # licon and mcon size
LIC_SP = 0.17        # licon spacing (licon.2)
LIC_DIFF = 0.06      # diff enclosure of licon (licon.5a/5c, the larger one on every side)
LIC_POLY_SP = 0.055  # licon on diff to gate poly (licon.11)
GATE_LIC_DIFF = 0.19  # licon on poly to diff (licon.14)
POLY_END = 0.13      # poly past diff (poly.8)
POLY_SP = 0.21       # poly spacing (poly.2)
IMP = 0.125          # nsdm/psdm enclosure of diff and tap (nsd.5a / psd.5a)
NW_ENC = 0.18        # n-well enclosure of p+ diffusion (diff/tap.8)
LVT_ENC = 0.18       # lvtn enclosure of the gate (lvtn.4b)
DIFF_SP = 0.27       # diff to diff, and diff to tap of the other kind (difftap.3)
M1_W = 0.14          # metal-1 width and spacing (m1.1, m1.2)
MCON_M1 = 0.06       # metal-1 enclosure of mcon (m1.5: 0.06 on two opposite sides, 0.03 else)
SD = 0.29            # diffusion from a gate to the next gate or to the end, with a contact column


def snap(v):
    return round(v / GRID) * GRID


def um(v):
    return int(round(v * 1000))


class Cell:
    """shapes of one cell by layer, its texts, and its GDS"""

    def __init__(self, name):
        self.name = name
        self.reg = {}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.reg.setdefault(layer, kdb.Region()).insert(
            kdb.Box(um(snap(x1)), um(snap(y1)), um(snap(x2)), um(snap(y2))))

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, snap(x), snap(y)))

    def label(self, net, layer, x, y):
        """a net's name on its metal (layer m1, m2, m3 or li), so that extraction keeps it"""
        self.text(layer + "txt", net, x, y)

    def port(self, net, layer, x, y, w=0.14, h=0.14):
        """a port: a pin box and its text on the net's metal (layer m1, m2 or m3) at (x, y)"""
        self.box(layer + "pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.text(layer + "pin", net, x, y)
        self.text(layer + "txt", net, x, y)

    def bbox(self):
        b = kdb.Box()
        for r in self.reg.values():
            b += r.bbox()
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    def write(self, path):
        """every layer merged; each implant closed over gaps under its spacing rule (0.38 um)"""
        ly = kdb.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(self.name)
        for name, reg in self.reg.items():
            r = reg.merged()
            if name in ("nsdm", "psdm"):
                r = r.sized(190).sized(-190)
            top.shapes(ly.layer(*LY[name])).insert(r)
        for name, s, x, y in self.texts:
            top.shapes(ly.layer(*LY[name])).insert(kdb.Text(s, kdb.Trans(um(x), um(y))))
        ly.write(path)


# ---------------------------------------------------------------- wires and vias
def wire(c, layer, pts, w):
    """a Manhattan path of width w through the points, each segment a box with w/2 past its ends"""
    h = w / 2
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError("wire: diagonal segment %s -> %s" % ((x1, y1), (x2, y2)))
        c.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


# via size and the enclosures below and above it (the larger of each rule's two values, on every side)
VIA = {
    "via1": (0.15, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, "m3", 0.09, "m4", 0.065),
}
METALS = ["m1", "m2", "m3", "m4"]
MIN_PAD = {"m1": 0.29, "m2": 0.29, "m3": 0.49, "m4": 0.49}   # square pads that meet min area


def via(c, x, y, lo, hi):
    """a via stack at (x, y) from metal lo to metal hi (names m1 ... m4), with a pad on every metal
    between them large enough for the enclosures and the minimum area"""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    pads = {}
    for i in range(i0, i1):
        vname = "via%d" % (i + 1)
        s, mlo, elo, mhi, ehi = VIA[vname]
        c.box(vname, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        pads[mlo] = max(pads.get(mlo, 0), s + 2 * elo)
        pads[mhi] = max(pads.get(mhi, 0), s + 2 * ehi)
    for m, p in pads.items():
        p = max(p, MIN_PAD[m])
        c.box(m, x - p / 2, y - p / 2, x + p / 2, y + p / 2)


def mcon_col(c, x, y0, y1):
    """li strip and metal-1 strip over a column of mcons between y0 and y1 (li already there)"""
    n = max(1, int((y1 - y0 - LIC) / (LIC + 0.19) + 1e-9) + 1)
    span = (n - 1) * (LIC + 0.19) + LIC
    m0 = snap(y0 + (y1 - y0 - span) / 2)
    for i in range(n):
        yy = m0 + i * (LIC + 0.19)
        c.box("mcon", x - LIC / 2, yy, x + LIC / 2, yy + LIC)
    c.box("m1", x - LIC / 2 - 0.03, m0 - MCON_M1, x + LIC / 2 + 0.03, m0 + span + MCON_M1)
    return m0 - MCON_M1, m0 + span + MCON_M1


def contact_col(c, x, y0, y1):
    """a contact column on diffusion or tap spanning y0 ... y1 (the diffusion's own extent): licons
    with their diffusion enclosure, li over them, mcons and metal 1. Returns the metal-1 extent."""
    avail = y1 - y0 - 2 * LIC_DIFF
    n = max(1, int((avail - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
    span = (n - 1) * (LIC + LIC_SP) + LIC
    l0 = snap(y0 + (y1 - y0 - span) / 2)
    for i in range(n):
        yy = l0 + i * (LIC + LIC_SP)
        c.box("licon", x - LIC / 2, yy, x + LIC / 2, yy + LIC)
    c.box("li", x - LIC / 2, l0 - 0.08, x + LIC / 2, l0 + span + 0.08)
    return mcon_col(c, x, l0 - 0.08, l0 + span + 0.08)


# ---------------------------------------------------------------- devices
class Mos:
    """what mos() drew: the metal-1 columns of the source and drain regions [(x, y0, y1)], the
    metal-1 strip over the gate contacts (x0, y0, x1, y1), the diffusion box and the outline"""

    def __init__(self):
        self.s, self.d, self.gate, self.diff, self.outline = [], [], None, None, None


def diffusion(c, x, y, w, l, nf, model):
    """The diffusion of nf fingers from (x, y), width w, gate length l, with its implant, lvtn for a
    "_lvt" model, and a contact column in each source or drain region; no poly (mos() and the cells'
    own multi-gate devices draw theirs). Returns the right edge, the columns [(x, y0, y1)] (metal-1
    extents) and the gates' centre x's."""
    xe = x + SD * (nf + 1) + l * nf
    c.box("diff", x, y, xe, y + w)
    c.box("psdm" if model.startswith("pfet") else "nsdm", x - IMP, y - IMP, xe + IMP, y + w + IMP)
    if "lvt" in model:
        c.box("lvtn", x - LVT_ENC + SD, y - LVT_ENC, xe - SD + LVT_ENC, y + w + LVT_ENC)
    cols = []
    for i in range(nf + 1):
        xc = x + i * (SD + l) + SD / 2
        y0, y1 = contact_col(c, xc, y, y + w)
        cols.append((xc, y0, y1))
    gxs = [x + (i + 1) * SD + i * l + l / 2 for i in range(nf)]
    return xe, cols, gxs


def mos(c, x, y, w, l, nf=1, model="nfet", gate="top", first="s", gate_x=None):
    """A MOS of nf fingers on one diffusion from (x, y): width w per finger, length l.
    model: nfet or pfet, with "_lvt" for the low-Vt flavour (the kit's nfet_01v8 / pfet_01v8 /
    nfet_01v8_lvt / pfet_01v8_lvt). Regions left to right alternate source and drain, starting with
    `first`; each has its contact column (licon, li, mcon, metal 1). The gates join on a poly bar above
    (gate = "top") or below ("bottom") the diffusion, contacted at gate_x (default: over each finger),
    with a metal-1 strip along the contacts. Implant and lvtn are drawn here; the n-well is the
    cell's (see well()). Returns a Mos."""
    xe, cols, gxs = diffusion(c, x, y, w, l, nf, model)
    r = Mos()
    r.diff = (x, y, xe, y + w)
    names = ["s", "d"] if first == "s" else ["d", "s"]
    for i, (xc, y0, y1) in enumerate(cols):
        getattr(r, names[i % 2]).append((snap(xc), y0, y1))
    # gate poly and its bar
    gap = 0.25    # diffusion edge to the bar's licon: licon.14 (0.19), and licon.9 with psdm.5a (0.235)
    bar_h = LIC + 2 * 0.08            # licon with poly's 0.08 end enclosure (licon.8a)
    if gate == "top":
        b0 = y + w + gap - 0.08
        b1 = b0 + bar_h
        py0, py1 = y - POLY_END, b1
    else:
        b1 = y - gap + 0.08
        b0 = b1 - bar_h
        py0, py1 = b0, y + w + POLY_END
    for gx in gxs:
        c.box("poly", gx - l / 2, py0, gx + l / 2, py1)
    bx0 = min(gxs) - max(l / 2, LIC / 2 + 0.05)
    bx1 = max(gxs) + max(l / 2, LIC / 2 + 0.05)
    c.box("poly", bx0, b0, bx1, b1)
    cx = gxs if gate_x is None else gate_x
    lic_y = b0 + 0.08
    for gx in cx:
        c.box("licon", gx - LIC / 2, lic_y, gx + LIC / 2, lic_y + LIC)
    c.box("npc", min(cx) - LIC / 2 - 0.1, lic_y - 0.1, max(cx) + LIC / 2 + 0.1, lic_y + LIC + 0.1)
    c.box("li", min(cx) - LIC / 2 - 0.08, lic_y, max(cx) + LIC / 2 + 0.08, lic_y + LIC)   # li.5 along x
    for gx in cx:
        c.box("mcon", gx - LIC / 2, lic_y, gx + LIC / 2, lic_y + LIC)
    gy0, gy1 = lic_y - 0.03, lic_y + LIC + 0.03
    r.gate = (min(cx) - LIC / 2 - MCON_M1, gy0, max(cx) + LIC / 2 + MCON_M1, gy1)
    c.box("m1", *r.gate)
    r.outline = (x, min(py0, y), xe, max(py1, y + w))
    return r


def tap(c, x, y, w, h, kind="p"):
    """a substrate tap (kind p: p+ in the substrate, to VSS) or a well tap (kind n: n+ in an n-well, to
    VDD) of w x h, with contact columns every 0.48 um across it. Returns the metal-1 columns."""
    c.box("tap", x, y, x + w, y + h)
    c.box("psdm" if kind == "p" else "nsdm", x - IMP, y - IMP, x + w + IMP, y + h + IMP)
    n = max(1, int((w - 2 * LIC_DIFF - LIC) / 0.48 + 1e-9) + 1)
    span = (n - 1) * 0.48
    cols = []
    for i in range(n):
        xc = x + w / 2 - span / 2 + i * 0.48
        y0, y1 = contact_col(c, xc, y, y + h)
        cols.append((snap(xc), y0, y1))
    return cols


def ring(c, x0, y0, x1, y1, kind="p", w=0.34):
    """a guard ring of tap (kind p: p+ to VSS; n: n+ in an n-well to VDD), width w, whose outer edge is
    the box x0, y0, x1, y1; licons all along it under a continuous li and metal-1 ring. The n-well
    of an n ring is the cell's (well()). Returns the metal-1 ring's four sides as boxes."""
    imp = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for (a, b, cc, d) in sides:
        c.box("tap", a, b, cc, d)
        c.box(imp, a - IMP, b - IMP, cc + IMP, d + IMP)
        c.box("li", a + 0.085, b + 0.085, cc - 0.085, d - 0.085)
        c.box("m1", a + 0.05, b + 0.05, cc - 0.05, d - 0.05)
    step = LIC + 0.25
    # licons and mcons along each side's middle line, clear of the corners: the horizontal sides along
    # x, the vertical ones along y
    spots = []
    for yy in (y0 + w / 2, y1 - w / 2):
        spots += [(x0 + w + step / 2 + i * step, yy) for i in range(int((x1 - x0 - 2 * w) / step))]
    for xx in (x0 + w / 2, x1 - w / 2):
        spots += [(xx, y0 + w + step / 2 + i * step) for i in range(int((y1 - y0 - 2 * w) / step))]
    for xc, yc in spots:
        c.box("licon", xc - LIC / 2, yc - LIC / 2, xc + LIC / 2, yc + LIC / 2)
        c.box("mcon", xc - LIC / 2, yc - LIC / 2, xc + LIC / 2, yc + LIC / 2)
    return [(a + 0.05, b + 0.05, cc - 0.05, d - 0.05) for (a, b, cc, d) in sides]


def well(c, x0, y0, x1, y1):
    """an n-well box (it must enclose every p+ diffusion by 0.18 and every n tap in it)"""
    c.box("nwell", x0, y0, x1, y1)


def mim(c, x, y, w, l):
    """the kit's MIM (cap_mim_m3_1), w x l of capm from (x, y). The bottom plate is metal 3 around it,
    0.14 um wide on three sides and 1.0 um below, where a row of via2s joins it to a metal-2 strip
    (other metal 3 must keep 1.2 um from the plate: capm.2b); the top plate is a via3 grid onto metal 4.
    Returns the metal-2 strip of the bottom plate and the top plate's metal 4, as boxes."""
    c.box("capm", x, y, x + w, y + l)
    c.box("m3", x - 0.14, y - 1.0, x + w + 0.14, y + l + 0.14)
    yv = y - 0.6
    n = max(1, int((w - 0.2) / 0.6) + 1)
    for i in range(n):
        xv = x + 0.1 + i * 0.6
        c.box("via2", xv - 0.1, yv - 0.1, xv + 0.1, yv + 0.1)
    bot = (x + 0.1 - 0.185, yv - 0.185, x + 0.1 + (n - 1) * 0.6 + 0.185, yv + 0.185)
    c.box("m2", *bot)
    n = max(1, int((w - 0.6) / 1.0) + 1)
    m = max(1, int((l - 0.6) / 1.0) + 1)
    sx = (w - (n - 1) * 1.0) / 2
    sy = (l - (m - 1) * 1.0) / 2
    for i in range(n):
        for j in range(m):
            xv, yv = x + sx + i * 1.0, y + sy + j * 1.0
            c.box("via3", xv - 0.1, yv - 0.1, xv + 0.1, yv + 0.1)
    top = (x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    c.box("m4", *top)
    return bot, top


# ---------------------------------------------------------------- poly resistor
# the kit's res_xhigh_po (p+ poly, ~2 kOhm/sq) needs three more layers: its implant (urpm), the
# resistor-body marker on poly (poly datatype 13) and p+ select over all of it
LY["urpm"] = (79, 20)
LY["polyres"] = (66, 13)

XHPO_W = 0.35        # the kit's narrowest res_xhigh_po (sky130_fd_pr__res_xhigh_po_0p35)
XHPO_HEAD = 2.08     # poly from the body's end over the 0.19 x 2.0 contact slot (0.08 past it)
XHPO_PITCH = 0.83    # centre to centre of two side-by-side bodies (poly spacing 0.48 under urpm)


def res_xhpo(c, x, y, l):
    """one straight sky130_fd_pr__res_xhigh_po_0p35 (w = 0.35 um): body from (x, y) to (x, y + l),
    centred on x, with a contact head past each end as the kit's device generator draws them (a
    0.19 x 2.0 licon slot in the poly, li over it, six mcons and a metal-1 strip; npc, psdm and urpm
    around the whole). Strips in series would each be a kit instance in the extracted netlist, with an
    inner node between them (docs/failures/comp-resistor-strips-sim-cost.md): draw each resistor as
    one strip of its full length. Returns the metal-1 strips of the bottom and top heads as
    boxes (x0, y0, x1, y1)."""
    h = XHPO_W / 2
    c.box("poly", x - h, y - XHPO_HEAD, x + h, y + l + XHPO_HEAD)
    c.box("polyres", x - h, y, x + h, y + l)
    c.box("psdm", x - h - 0.11, y - XHPO_HEAD - 0.11, x + h + 0.11, y + l + XHPO_HEAD + 0.11)
    c.box("npc", x - h - 0.095, y - XHPO_HEAD - 0.095, x + h + 0.095, y + l + XHPO_HEAD + 0.095)
    c.box("urpm", x - h - 0.46, y - XHPO_HEAD - 0.2, x + h + 0.46, y + l + XHPO_HEAD + 0.2)
    heads = []
    for y0, y1 in ((y - 2.0, y), (y + l, y + l + 2.0)):
        c.box("licon", x - 0.095, y0, x + 0.095, y1)
        c.box("li", x - h, y0 - 0.08, x + h, y1 + 0.08)
        for i in range(6):
            yy = y0 + 0.01 + 0.36 * i
            c.box("mcon", x - 0.085, yy, x + 0.085, yy + 0.17)
        m = (x - 0.125, y0 - 0.055, x + 0.125, y1 + 0.05)
        c.box("m1", *m)
        heads.append(m)
    return heads[0], heads[1]
