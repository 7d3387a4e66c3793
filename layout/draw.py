#!/usr/bin/env python3
"""Draws invaric's comparator ivr_comp on SKY130 with klayout.db, from its schematic: the first drawing's
router, kept until the comparator's own placement script replaces it (ivr_latch, ivr_switch and
ivr_mirror have theirs: layout/CELL.py).

Usage: $PYTHON_EXE layout/draw.py OUTDIR [CELL ...]  ->  OUTDIR/CELL.gds

One style for every cell, row-based, with a channel router that is correct by construction:
- Devices come from the cell's own schematic (cells/CELL.spice, with local subcircuits flattened);
  wide devices are split into equal fingers, which LVS merges back. Each finger is its own diffusion
  island with its source contacts on the left and drain contacts on the right, and its gate contacted
  on a poly pad above the diffusion.
- Rows hold devices of one type (nfet rows in the substrate, pfet rows in an n-well tied to VDD), with
  substrate or well taps every few microns, and a metal-1 rail under the row for the row's own supply
  (VSS under nfets, VDD under pfets), onto which that supply's terminals drop. Every other terminal
  rises on its own metal-1 column into the channel above its row, where every net of the row has one
  horizontal metal-2 track; a via1 joins a column to its own net's track only. A net found in more
  than one row also has a vertical metal-3 spine at the middle of its terminals, joined by via2 to its
  track or rail in each row. Metal 1 runs vertically in the channels and metal 2 horizontally, so two
  nets meet only where the script puts a via for one of them.
- Matching is set by the order of each row (given per cell below): common-centroid pairs, interleaved
  arrays, dummies at the ends.
Ports are labelled on their metal-2 track (text and pin on 69/16, text on 69/5), or on their rail
(68/16, 68/5); inner nets carry a text label, so that extraction keeps the schematic's net names.
"""
import math
import os
import re
import sys
from collections import OrderedDict, defaultdict

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- GDS layers (sky130 layer map)
LY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
    "m1pin": (68, 16), "m1txt": (68, 5), "m2pin": (69, 16), "m2txt": (69, 5),
}

G = 0.005  # manufacturing grid (um)


def g(v):
    """snap up to the 5 nm grid"""
    return math.ceil(round(v / G, 6)) * G


# ---- rules used (um), from the kit's design rules
DIFF_GAP = 0.27      # diff/tap spacing (difftap.3)
LIC = 0.17           # licon / mcon size
LIC_ENC = 0.06       # diff enclosure of licon, both directions (licon.5a/5c)
LIC_PITCH = 0.34     # licon spacing 0.17
MCON_PITCH = 0.36    # mcon spacing 0.19
ENDCAP = 0.13        # poly past diff (poly.8)
COL_W = 0.26         # metal-1 column: via1 0.15 + 2 x 0.055
COL_PITCH = 0.40     # column width 0.26 + metal-1 spacing 0.14
PAD_GAP = 0.20       # diffusion top to gate pad (licon on poly 0.19 from diff, licon.14)
PAD_H = 0.33         # poly pad: licon + 0.08 each side (licon.8a)
TRK_W = 0.30         # metal-2 track
TRK_PITCH = 0.70   # 0.4 um between tracks: less coupling between nets
SPINE_W = 0.40       # metal-3 spine
SPINE_PITCH = 0.80
RAIL_W = 0.50        # metal-1 supply rail under each row
TAP_W = 0.41         # tap: licon + 2 x 0.12
TAP_EVERY = 12.0     # a tap at least this often along a row (um)


def um(v):
    return int(round(v * 1000))


class Canvas:
    def __init__(self):
        self.reg = defaultdict(kdb.Region)
        self.texts = []   # (layer, text, x, y)

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.reg[layer].insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, x, y))


# ---------------------------------------------------------------- netlist
def parse_spice(path, top):
    """devices of subckt `top` (local subcircuits flattened): dicts with name, d g s b, model, w, l, m"""
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    subs = {}
    cur = None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            subs[cur] = {"ports": tok[2:], "lines": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur]["lines"].append(tok)

    def expand(name, netmap, prefix):
        out = []
        for tok in subs[name]["lines"]:
            if tok[0][0] not in "Xx":
                if tok[0][0] in "Cc":
                    continue  # wire loads are not drawn
                raise SystemExit("draw.py: unexpected element %s in %s" % (tok[0], name))
            params = {k.lower(): v for k, v in (t.split("=") for t in tok if "=" in t)}
            nodes = [t for t in tok[1:] if "=" not in t]
            sub = nodes[-1]
            nets = [netmap.get(n, prefix + n) for n in nodes[:-1]]
            if sub in subs:
                inner = dict(zip(subs[sub]["ports"], nets))
                out += expand(sub, inner, prefix + tok[0] + "_")
            elif "fet" in sub:
                d, gg, s, b = nets
                out.append(dict(name=prefix + tok[0], d=d, g=gg, s=s, b=b, model=sub,
                                w=float(params["w"]), l=float(params["l"]),
                                m=int(params.get("m", "1"))))
            elif "cap_mim" in sub:
                out.append(dict(name=prefix + tok[0], c0=nets[0], c1=nets[1], model=sub,
                                w=float(params["w"]), l=float(params["l"])))
            else:
                raise SystemExit("draw.py: unknown subcircuit %s" % sub)
        return out

    ports = subs[top]["ports"]
    return ports, expand(top, {p: p for p in ports}, "")


# ---------------------------------------------------------------- devices
class Dev:
    """one finger to draw: nets d g s, width w, length l, nfet or pfet, lvt or not"""

    def __init__(self, name, d, gnet, s, w, l, model):
        self.name, self.d, self.g, self.s, self.w, self.l = name, d, gnet, s, w, l
        self.p = "pfet" in model
        self.lvt = "lvt" in model
        self.sd = g(max(0.30, 0.545 - l / 2))   # room for three columns: S, G, D
        self.width = 2 * self.sd + l
        self.tap = False


class Tap:
    def __init__(self, net, p):
        self.net, self.p, self.tap, self.width, self.lvt = net, p, True, TAP_W, False


# ---------------------------------------------------------------- the cell
class Layout:
    def __init__(self, cell):
        self.cell = cell
        self.c = Canvas()
        self.ports, devs = parse_spice(os.path.join(ROOT, "cells", cell + ".spice"), cell)
        self.devs = {d["name"]: d for d in devs}
        self.used = defaultdict(int)   # fingers placed per device
        self.rows = []                 # list of (kind, [Dev|Tap ...])

    # a row: entries "NAME" (one finger of W/nf), "NAME*k" (k fingers), or ("dummy", w, l, model)
    def row(self, entries, nf=None):
        nf = nf or {}
        items = []
        for e in entries:
            if isinstance(e, tuple):
                _, w, l, model = e
                rail = "VDD" if "pfet" in model else "VSS"
                items.append(Dev("dummy", rail, rail, rail, w, l, model))
                continue
            name, k = (e.split("*") + ["1"])[:2]
            d = self.devs[name]
            n = nf.get(name, d["m"])
            if d["m"] > 1 and n != d["m"]:
                raise SystemExit("draw.py: %s has m=%d: draw %d fingers" % (name, d["m"], d["m"]))
            w = d["w"] if d["m"] > 1 else d["w"] / n
            for _ in range(int(k)):
                items.append(Dev(name, d["d"], d["g"], d["s"], round(w, 3), d["l"], d["model"]))
                self.used[name] += 1
            self.devs[name]["nf"] = n
        p = {x.p for x in items}
        if len(p) != 1:
            raise SystemExit("draw.py: a row mixes nfets and pfets")
        self.rows.append((items[0].p, items))

    def check_all_placed(self):
        for name, d in self.devs.items():
            if "fet" not in d["model"]:
                continue
            want = d.get("nf", d["m"])
            if self.used[name] != want:
                raise SystemExit("draw.py: %s placed %d times, needs %d" % (name, self.used[name], want))

    # ---- drawing of one finger at (x, y): returns its columns [(x, y_bottom, net)]
    def draw_dev(self, dv, x, y, pad_y):
        c = self.c
        w, l, sd = dv.w, dv.l, dv.sd
        c.box("diff", x, y, x + dv.width, y + w)
        # gate and its pad
        xg = x + sd + l / 2
        c.box("poly", x + sd, y - ENDCAP, x + sd + l, pad_y + PAD_H)
        c.box("poly", min(x + sd, xg - 0.135), pad_y, max(x + sd + l, xg + 0.135), pad_y + PAD_H)
        c.box("licon", xg - LIC / 2, pad_y + 0.08, xg + LIC / 2, pad_y + 0.08 + LIC)
        c.box("li", xg - LIC / 2, pad_y, xg + LIC / 2, pad_y + PAD_H)
        c.box("mcon", xg - LIC / 2, pad_y + 0.08, xg + LIC / 2, pad_y + 0.08 + LIC)
        cols = [(xg, (pad_y + 0.02, pad_y + PAD_H - 0.02), dv.g)]
        # source (left) and drain (right) contact columns
        for xc, net in ((x + 0.145, dv.s), (x + dv.width - 0.145, dv.d)):
            cols.append((xc, self.sd_contacts(xc, y, w), net))
        return cols

    def sd_contacts(self, xc, y, w):
        c = self.c
        avail = w - 2 * LIC_ENC
        n = max(1, int((avail - LIC) / LIC_PITCH + 1e-9) + 1)
        span = (n - 1) * LIC_PITCH + LIC
        y0 = g(y + (w - span) / 2) if n > 1 else y + (w - LIC) / 2
        y0 = round(y0 / G) * G
        for i in range(n):
            c.box("licon", xc - LIC / 2, y0 + i * LIC_PITCH, xc + LIC / 2, y0 + i * LIC_PITCH + LIC)
        ly0, ly1 = y0 - 0.08, y0 + span + 0.08
        c.box("li", xc - LIC / 2, ly0, xc + LIC / 2, ly1)
        nm = max(1, int((ly1 - ly0 - LIC) / MCON_PITCH + 1e-9) + 1)
        mspan = (nm - 1) * MCON_PITCH + LIC
        m0 = round((ly0 + (ly1 - ly0 - mspan) / 2) / G) * G
        for i in range(nm):
            c.box("mcon", xc - LIC / 2, m0 + i * MCON_PITCH, xc + LIC / 2, m0 + i * MCON_PITCH + LIC)
        return m0 - 0.06, m0 + mspan + 0.06

    def draw_tap(self, t, x, y, h):
        c = self.c
        c.box("tap", x, y, x + TAP_W, y + h)
        xc = x + TAP_W / 2
        return [(xc, self.sd_contacts(xc, y, h), t.net)]

    def column_xs(self, rows):
        """x of every terminal column per net, as build() will place them"""
        xs = defaultdict(list)
        for p, items in rows:
            x = 0.0
            for it in items:
                if it.tap:
                    xs[it.net].append(x + TAP_W / 2)
                else:
                    xs[it.g].append(x + it.sd + it.l / 2)
                    xs[it.s].append(x + 0.145)
                    xs[it.d].append(x + it.width - 0.145)
                x += it.width + DIFF_GAP
        return xs

    # ---- the whole cell
    def build(self, cap=None, spine_side_gap=1.2):
        self.check_all_placed()
        c = self.c
        # insert taps: at both ends of each row and every TAP_EVERY um
        rows = []
        for p, items in self.rows:
            net = "VDD" if p else "VSS"
            out = [Tap(net, p)]
            run = 0.0
            for it in items:
                if run + it.width > TAP_EVERY:
                    out.append(Tap(net, p))
                    run = 0.0
                out.append(it)
                run += it.width + DIFF_GAP
            out.append(Tap(net, p))
            rows.append((p, out))
        # nets per row (the row's own supply counts: its rail); spines for nets in several rows
        row_nets = []
        for p, items in rows:
            nets = OrderedDict()
            for it in items:
                for n in ([it.net] if it.tap else [it.s, it.g, it.d]):
                    nets[n] = 1
            row_nets.append(list(nets))
        count = defaultdict(int)
        for nets in row_nets:
            for n in nets:
                count[n] += 1
        spine_nets = [n for n in sorted(count) if count[n] > 1]
        # the capacitor's nets have their spines left of the rows (they rise past the rows to the MIM);
        # every other spine stands at the middle of its own terminals, on the nearest free metal-3 slot
        left = [cap["c0"], cap["c1"]] if cap else []
        spine_x = {n: -spine_side_gap - SPINE_W / 2 - i * SPINE_PITCH for i, n in enumerate(left)}
        xcols = self.column_xs(rows)
        taken = list(spine_x.values())
        for n in sorted((n for n in spine_nets if n not in spine_x),
                        key=lambda n: sorted(xcols[n])[len(xcols[n]) // 2]):
            want = sorted(xcols[n])[len(xcols[n]) // 2]
            for k in range(4000):
                for cand in (want + k * 0.1, want - k * 0.1):
                    if all(abs(cand - t) >= SPINE_PITCH for t in taken):
                        break
                else:
                    continue
                break
            x = round(cand / G) * G
            spine_x[n] = x
            taken.append(x)

        y = RAIL_W + 0.3
        track_y = defaultdict(list)   # net -> [(y, x_lo, x_hi) of its metal-2 tracks]
        rail_y = defaultdict(list)    # net -> [(y, x_lo, x_hi) of its metal-1 rails]
        nwell_spans = []
        for (p, items), nets in zip(rows, row_nets):
            rail = "VDD" if p else "VSS"
            wmax = max(it.w for it in items if not it.tap)
            pad_y = y + g(wmax + PAD_GAP)
            tap_h = max(0.42, min(wmax, 1.0))
            x = 0.0
            cols = []
            lvt_runs = []
            taps = []
            for it in items:
                if it.tap:
                    cols += self.draw_tap(it, x, y, tap_h)
                    taps.append((x, y, x + TAP_W, y + tap_h))
                else:
                    cols += self.draw_dev(it, x, y, pad_y)
                    if it.lvt:
                        if lvt_runs and lvt_runs[-1][1] == x - DIFF_GAP:
                            lvt_runs[-1][1] = x + it.width
                        else:
                            lvt_runs.append([x, x + it.width])
                x += it.width + DIFF_GAP
            x1 = x - DIFF_GAP
            # implants: the row's type over the whole row, the taps' opposite type around each tap
            imp, timp = ("psdm", "nsdm") if p else ("nsdm", "psdm")
            row_imp = kdb.Region(kdb.Box(um(-0.135), um(y - 0.135), um(x1 + 0.135), um(y + wmax + 0.135)))
            tap_imp = kdb.Region()
            for (a, b, cc, d) in taps:
                tap_imp.insert(kdb.Box(um(a - 0.135), um(b - 0.135), um(cc + 0.135), um(d + 0.135)))
            c.reg[imp] += row_imp - tap_imp
            c.reg[timp] += tap_imp
            for a, b in lvt_runs:
                c.box("lvtn", a - 0.18, y - 0.18 - ENDCAP, b + 0.18, y + wmax + 0.18)
            c.box("npc", -0.1, pad_y - 0.02, x1 + 0.1, pad_y + PAD_H + 0.1)
            if p:
                nwell_spans.append([y - 0.45, y + wmax + 0.45, x1])
            # the row's supply: a metal-1 rail under the row; its terminals drop straight onto it
            ry1 = y - 0.30
            ry0 = ry1 - RAIL_W
            rlo, rhi = -0.3, x1 + 0.3
            if rail in spine_x:
                rlo, rhi = min(rlo, spine_x[rail] - 0.3), max(rhi, spine_x[rail] + 0.3)
            c.box("m1", rlo, ry0, rhi, ry1)
            rail_y[rail].append(((ry0 + ry1) / 2, rlo, rhi))
            for xc, (yb, yt), n in cols:
                if n == rail:
                    c.box("m1", xc - COL_W / 2, ry0, xc + COL_W / 2, yt)
            cols = [cc for cc in cols if cc[2] != rail]
            nets = [n for n in nets if n != rail]
            # channel
            t0 = pad_y + PAD_H + 0.45
            # track order: the row's inner nets nearest the devices (short columns, little coupling on
            # the high-impedance nodes), most-connected first; ports next. A cell may list its most
            # sensitive nodes to come before all others (first).
            ncol = defaultdict(int)
            for _, _, n in cols:
                ncol[n] += 1
            rank = lambda n: (n in ("VDD", "VSS"), n in self.ports, -ncol[n], n)
            nets = sorted(nets, key=rank)
            ty = {n: t0 + i * TRK_PITCH for i, n in enumerate(nets)}
            for n in nets:
                xs = [xc for xc, _, nn in cols if nn == n]
                lo, hi = min(xs) - 0.3, max(xs) + 0.3
                if n in spine_x:
                    lo = min(lo, spine_x[n] - 0.3)
                    hi = max(hi, spine_x[n] + 0.3)
                c.box("m2", lo, ty[n] - TRK_W / 2, hi, ty[n] + TRK_W / 2)
                track_y[n].append((ty[n], lo, hi))
            for xc, (yb, _), n in cols:
                yt = ty[n]
                c.box("m1", xc - COL_W / 2, yb, xc + COL_W / 2, yt + 0.16)
                c.box("via1", xc - 0.075, yt - 0.075, xc + 0.075, yt + 0.075)
            top = t0 + (len(nets) - 1) * TRK_PITCH + TRK_W / 2 if nets else pad_y + PAD_H
            y = top + 0.75 + RAIL_W + 0.3
        # n-wells (merged across adjacent pfet rows)
        for a, b, x1 in nwell_spans:
            c.box("nwell", -0.45, a, x1 + 0.45, b)
        for (a0, b0, _), (a1, b1, _) in zip(nwell_spans, nwell_spans[1:]):
            if a1 - b0 < 1.4:
                c.box("nwell", -0.45, b0 - 0.1, max(x1 for _, _, x1 in nwell_spans) + 0.45, a1 + 0.1)
        # spines
        for n, sx in spine_x.items():
            ys = [t[0] for t in track_y[n]]
            rs = [t[0] for t in rail_y[n]]
            if not ys + rs:
                continue
            c.box("m3", sx - SPINE_W / 2, min(ys + rs) - 0.2, sx + SPINE_W / 2, max(ys + rs) + 0.2)
            for yy in ys + rs:
                c.box("via2", sx - 0.1, yy - 0.1, sx + 0.1, yy + 0.1)
            for yy in rs:   # rail: via1 and a metal-2 pad under the via2
                c.box("via1", sx - 0.075, yy - 0.075, sx + 0.075, yy + 0.075)
                c.box("m2", sx - 0.2, yy - 0.2, sx + 0.2, yy + 0.2)
        if cap:
            joins = {n: track_y[n] + rail_y[n] for n in (cap["c0"], cap["c1"])}
            self.draw_cap(cap, spine_x, joins, y)
        # ports: label on the net's first track (or its rail)
        for n in self.ports:
            if not track_y.get(n) and rail_y.get(n):
                yy, lo, hi = rail_y[n][0]
                xl = lo + 0.2
                c.box("m1pin", xl - 0.1, yy - RAIL_W / 2, xl + 0.1, yy + RAIL_W / 2)
                c.text("m1pin", n, xl, yy)
                c.text("m1txt", n, xl, yy)
            elif track_y.get(n):
                yy, lo, hi = track_y[n][0]
                xl = lo + 0.2
                c.box("m2pin", xl - 0.1, yy - TRK_W / 2, xl + 0.1, yy + TRK_W / 2)
                c.text("m2pin", n, xl, yy)
                c.text("m2txt", n, xl, yy)
            elif n not in (cap or {}).values():
                raise SystemExit("draw.py: port %s has no terminal in %s" % (n, self.cell))
        # inner nets: a text label (no pin) on the first track, so that the extracted netlist keeps the
        # schematic's name even where two nets are alike (the sink's nsa and nsb)
        for n, tr in track_y.items():
            if tr and n not in self.ports:
                yy, lo, hi = tr[0]
                c.text("m2txt", n, lo + 0.2, yy)

    def draw_cap(self, cap, spine_x, joins, y):
        """kit MIM (capm over metal 3) above the rows: the bottom plate (c1) on a metal-2 strip from its
        spine through via2s under the plate's margin; the top plate (c0) through via3s on metal 4 to
        its spine's top. JOINS: the capacitor nets' tracks and rails, where their spines start"""
        c = self.c
        w, l = cap["w"], cap["l"]
        cx0, cy0 = 1.5, g(y + 1.6)
        c.box("capm", cx0, cy0, cx0 + w, cy0 + l)
        c.box("m3", cx0 - 1.2, cy0 - 1.2, cx0 + w + 0.3, cy0 + l + 0.3)
        # bottom plate: metal-2 strip at the plate's lower margin
        ys = cy0 - 0.7
        sx = spine_x[cap["c1"]]
        c.box("m2", sx - 0.2, ys - 0.2, cx0 + 6.0, ys + 0.2)
        c.box("m3", sx - SPINE_W / 2, min(t[0] for t in joins[cap["c1"]]) - 0.2,
              sx + SPINE_W / 2, ys + 0.2)
        c.box("via2", sx - 0.1, ys - 0.1, sx + 0.1, ys + 0.1)
        for i in range(6):
            xv = cx0 + i * 1.0
            c.box("via2", xv - 0.1, ys - 0.1, xv + 0.1, ys + 0.1)
        # top plate: via3 grid on capm, metal 4 over it, a metal-4 strip to the spine
        n = int((w - 2.0) / 2.0) + 1
        m = int((l - 2.0) / 2.0) + 1
        for i in range(n):
            for j in range(m):
                xv, yv = cx0 + 1.0 + i * 2.0, cy0 + 1.0 + j * 2.0
                c.box("via3", xv - 0.1, yv - 0.1, xv + 0.1, yv + 0.1)
        c.box("m4", cx0 + 0.3, cy0 + 0.3, cx0 + w - 0.3, cy0 + l - 0.3)
        tx = spine_x[cap["c0"]]
        yt = cy0 + l / 2
        c.box("m4", tx - 0.3, yt - 0.5, cx0 + 1.0, yt + 0.5)
        c.box("m3", tx - SPINE_W / 2, min(t[0] for t in joins[cap["c0"]]) - 0.2,
              tx + SPINE_W / 2, yt + 0.3)
        c.box("via3", tx - 0.1, yt - 0.1, tx + 0.1, yt + 0.1)

    def write(self, path):
        ly = kdb.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(self.cell)
        for name, reg in self.c.reg.items():
            li = ly.layer(*LY[name])
            top.shapes(li).insert(reg.merged())
        for name, s, x, y in self.c.texts:
            li = ly.layer(*LY[name])
            top.shapes(li).insert(kdb.Text(s, kdb.Trans(um(x), um(y))))
        ly.write(path)


# ---------------------------------------------------------------- the cells
def ivr_comp():
    lo = Layout("ivr_comp")
    nf = {"XM1": 2, "XM2": 2, "XM3": 2, "XM4": 2}
    pair = lo.devs["XM1"]
    load = lo.devs["XM3"]
    # rows from the bottom: stage 1's nfets, the pfets on d1 and x, stages 2 and 3's nfets, the rest; each
    # high-impedance node (d1, x, y, z, z2) joins two neighbouring rows, over short tracks
    # input pair: common centroid A B B A between dummies of the same size; the tail beside it
    dn = ("dummy", pair["w"] / 2, pair["l"], pair["model"])
    lo.row([dn, "XM1", "XM2*2", "XM1", dn, "XMT"], nf)
    # the pair's loads, common centroid between dummies, their clamps, and the pfets that read d1 and x
    # (replica M5, stage 2 M6, stage 3 M10)
    dp = ("dummy", load["w"] / 2, load["l"], load["model"])
    lo.row([dp, "XM3", "XM4*2", "XM3", dp, "XMC1", "XMC2", "XM5", "XM6", "XM10"], nf)
    # the limiters' bias nfet (vp); stage 2 and 3 nfets, each beside its copy, under the pfets that
    # drive them (M5 over M8, M6 over M7, M10 over M9); the inverters' nfets
    lo.row(["XMB", "XM8", "XMC3", "XM7", "XMC4", "XM9", "XM9C", "XM12", "XM14"])
    # M5's limiter and the bias diode, then the inverters' pfets over their nfets; the other two
    # limiters and the starved inverter's long pfet to the right
    lo.row(["XL5*6", "XMBP", "XM11", "XM13", "XL6*6", "XL10*6", "XM11L"], nf)
    lo.build()
    return lo


CELLS = {"ivr_comp": ivr_comp}


def main():
    out = sys.argv[1]
    names = sys.argv[2:] or list(CELLS)
    os.makedirs(out, exist_ok=True)
    for n in names:
        lo = CELLS[n]()
        lo.write(os.path.join(out, n + ".gds"))
        print("draw.py: %s -> %s/%s.gds" % (n, out, n))


if __name__ == "__main__":
    main()
