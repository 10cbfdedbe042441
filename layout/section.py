"""section.py: layout of one resonator section (cells/section.sp), drawn with klayout.db.

Writes build/layout/section.gds (top cell `section`) and layout/section.png.
    $PYTHON_EXE layout/section.py                 # the section
    $PYTHON_EXE layout/section.py CELL OUT.gds    # one block alone: caparray, ota, cmfb, sw_a_p ...
All sizes in um, on the 5 nm grid. Layer numbers and the rules kept are those of the sky130A KLayout
deck and Magic's sky130A tech file.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

L = {  # GDS layer, datatype
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "li_lbl": (67, 5), "met1_lbl": (68, 5), "met2_lbl": (69, 5), "met3_lbl": (70, 5),
    "met4_lbl": (71, 5),
}

ly = db.Layout()
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in L.items()}


def g(v):
    """snap to the 5 nm grid"""
    return round(v / 0.005) * 5


def rect(c, lay, x1, y1, x2, y2):
    c.shapes(LI[lay]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def gs(v):
    """a coordinate snapped to the grid, in um (for the centres of cuts)"""
    return round(v / 0.005) * 0.005


def label(c, lay, x, y, text):
    c.shapes(LI[lay + "_lbl"]).insert(db.Text(text, db.Trans(g(x), g(y))))


# ---------------------------------------------------------------------------------------------
# contacts and vias: one cut centred on (x, y) with its pads (widths from the enclosure rules)
def cut(c, kind, x, y):
    if kind == "mcon":      # li below (no enclosure needed), met1 0.03 / 0.06
        rect(c, "mcon", x - .085, y - .085, x + .085, y + .085)
        rect(c, "li", x - .085, y - .085, x + .085, y + .085)
        rect(c, "met1", x - .145, y - .145, x + .145, y + .145)
    elif kind == "via":     # met1 and met2 0.085 all round (0.29 pads, area >= 0.083)
        rect(c, "via", x - .075, y - .075, x + .075, y + .075)
        rect(c, "met1", x - .16, y - .16, x + .16, y + .16)
        rect(c, "met2", x - .16, y - .16, x + .16, y + .16)
    elif kind == "via2":    # met2 0.085, met3 0.085 (0.37 pads; met3 area 0.24 needs 0.49 square)
        rect(c, "via2", x - .1, y - .1, x + .1, y + .1)
        rect(c, "met2", x - .185, y - .185, x + .185, y + .185)
        rect(c, "met3", x - .25, y - .25, x + .25, y + .25)
    elif kind == "via3":    # met3 0.09, met4 0.09 (met4 area 0.24 needs 0.49 square)
        rect(c, "via3", x - .1, y - .1, x + .1, y + .1)
        rect(c, "met3", x - .25, y - .25, x + .25, y + .25)
        rect(c, "met4", x - .25, y - .25, x + .25, y + .25)


# ---------------------------------------------------------------------------------------------
# MOSFET: nf vertical poly fingers of width wf (um) and length l over one horizontal diffusion.
# Source and drain columns alternate s d s d ...; each column is licon + li + mcon + a met1 strip.
# Source strips run down to a met1 bar under the device, drain strips up to a met1 bar above it;
# the gates join in a poly bar above the diffusion, contacted to an li bar that ends in a met1 pad
# on the left (gate_right: on the right). lvt adds lvtn over the gates. ytop sets the drain bar's
# height (to line up two devices of one row). Returns the bars {'s': (x1, y1, x2, y2), 'd': ...},
# the gate pad 'g', the outline 'box', the columns' centres 'cols', the gate bar's 'gy' and 'gli'.
SD = 0.29          # source/drain column between two gates: licon 0.17 + 2 x 0.06 to the gate
SD_END = 0.34      # outer columns (diff beyond the last gate)


def mos(c, x0, y0, kind, wf, l, nf, lvt=True, ytop=None, gate_right=False):
    pitch = l + SD
    width = 2 * SD_END + nf * l + (nf - 1) * SD
    rect(c, "diff", x0, y0, x0 + width, y0 + wf)
    # implant and well
    imp = "nsdm" if kind == "n" else "psdm"
    rect(c, imp, x0 - .125, y0 - .125, x0 + width + .125, y0 + wf + .125)
    if kind == "p":
        rect(c, "nwell", x0 - .18, y0 - .18, x0 + width + .18, y0 + wf + .18)
    # columns: centres of the source/drain columns
    cols = [x0 + SD_END / 2 + .025] + \
           [x0 + SD_END + (i + 1) * l + i * SD + SD / 2 for i in range(nf - 1)] + \
           [x0 + width - SD_END / 2 - .025]
    ncon = max(1, int((wf - 0.12 - 0.17) / 0.34) + 1)
    yc0 = gs(y0 + (wf - (ncon - 1) * 0.34) / 2)
    for i, xc in enumerate(cols):
        for k in range(ncon):
            yc = yc0 + k * 0.34
            rect(c, "licon", xc - .085, yc - .085, xc + .085, yc + .085)
        rect(c, "li", xc - .085, yc0 - .085 - .08, xc + .085 + .08, yc0 + (ncon - 1) * .34 + .085 + .08)
    nm = int((ncon - 1) * 0.34 / 0.36 + 1e-6) + 1
    ym0 = gs(y0 + (wf - (nm - 1) * 0.36) / 2)
    ymcon = [ym0 + k * 0.36 for k in range(nm)]
    # poly fingers and the gate bar
    gy1 = y0 + wf + 0.25                    # bottom of the poly bar (poly to diff 0.075; licon 0.19 from diff)
    for i in range(nf):
        xg = x0 + SD_END + i * pitch
        rect(c, "poly", xg, y0 - 0.13, xg + l, gy1)
    if gate_right:
        gx1, gx2 = x0 + SD_END, x0 + width - SD_END + 0.9
    else:
        gx1, gx2 = x0 + SD_END - 0.6, x0 + width - SD_END
    rect(c, "poly", gx1, gy1, gx2, gy1 + 0.35)
    rect(c, "npc", gx1 - .1, gy1 - .1, gx2 + .1, gy1 + .45)
    ncl = max(1, int((gx2 - gx1 - 0.1 - 0.17) / 0.34) + 1)
    for k in range(ncl):
        xc = gx1 + 0.05 + 0.085 + k * 0.34
        rect(c, "licon", xc - .085, gy1 + .09, xc + .085, gy1 + .26)
    rect(c, "li", gx1, gy1 + .01, max(gx2, gx1 + 0.05 + (ncl - 1) * .34 + .17 + .08), gy1 + .34)
    # gate pad: mcon at the end of the li bar
    xgp = gx2 - .135 if gate_right else gx1 + .135
    cut(c, "mcon", xgp, gy1 + .175)
    gate = (xgp - .145, gy1 + .03, xgp + .145, gy1 + .32)
    # source strips down, drain strips up (met1)
    ybot = y0 - 0.55                         # source bar, below the poly end cap
    ytop = ytop if ytop is not None else gy1 + 0.35 + 0.3     # drain bar: above the gate bar
    for i, xc in enumerate(cols):
        for ym in ymcon:
            rect(c, "mcon", xc - .085, ym - .085, xc + .085, ym + .085)
        if i % 2 == 0:
            rect(c, "met1", xc - .115, ybot, xc + .145, ymcon[-1] + .145)
        else:
            rect(c, "met1", xc - .115, ymcon[0] - .145, xc + .145, ytop + .32)
    # bars 0.32 tall: a via1 anywhere on them has 0.085 of met1 above and below
    src = (cols[0] - .115, ybot, cols[-1 if nf % 2 == 0 else -2] + .145, ybot + .32)
    drn = (cols[1] - .115, ytop, cols[-1 if nf % 2 == 1 else -2] + .145, ytop + .32)
    rect(c, "met1", *src)
    rect(c, "met1", *drn)
    if lvt:
        # lvtn over the gates with 0.18 margin
        rect(c, "lvtn", x0 + SD_END - .18, y0 - .18, x0 + width - SD_END + .18, y0 + wf + .18)
    box = (min(gx1, x0) - .1, ybot, max(gx2, x0 + width) + .2, ytop + .32)
    return {"s": src, "d": drn, "g": gate, "box": box, "cols": cols, "gy": gy1 + .175, "gli": (gx1, gx2),
            "x0": x0, "width": width, "ytop": ytop}


def gate_pad(c, m, i):
    """one more gate contact (mcon and met1 pad on the gate's li bar) above source column i (even)"""
    assert i % 2 == 0
    cut(c, "mcon", m["cols"][i], m["gy"])
    return m["cols"][i]


def pt(b):
    """centre of a bar"""
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


class Wiring:
    """wiring of one cell: one horizontal met3 track a net, met2 drops from the devices' met1 bars
    (via1) to the track (via2); each track drawn only from its first via to its last. Drops of different nets must not come within 0.42 um in x where
    their spans overlap in y (checked)."""

    def __init__(self, c):
        self.c, self.tracks, self.drops, self.hits = c, {}, [], {}

    def track(self, net, y, x1, x2):
        """a track that may run from x1 to x2; drawn by finish() only as far as its vias"""
        self.tracks.setdefault(net, []).append((y, x1, x2))
        self.hits[(net, y)] = []

    def hit(self, net, y, x):
        self.hits[(net, y)].append(x)

    def finish(self):
        for (net, y), xs in self.hits.items():
            if xs:      # at least 0.7 um long (met3 area 0.24)
                rect(self.c, "met3", min(xs) - .35, y - .185, max(xs) + .35, y + .185)

    def drop(self, net, x, ybar, ytrack=None, lo="met1"):
        """met2 from a bar at ybar (layer lo: 'met1' bar, 'met2' none) to the net's track"""
        if ytrack is None:
            ytrack = min(self.tracks[net], key=lambda t: abs(t[0] - ybar))[0]
        y1, y2 = min(ybar, ytrack), max(ybar, ytrack)
        for (n, xx, a, b) in self.drops:
            if n != net and abs(xx - x) < .415 and a < y2 + .5 and y1 - .5 < b:
                raise ValueError("drop %s at (%.3f, %.3f) meets %s at x %.3f" % (net, x, ybar, n, xx))
        self.drops.append((net, x, y1, y2))
        rect(self.c, "met2", x - .14, y1 - .185, x + .14, y2 + .185)
        if lo == "met1":
            rect(self.c, "via", x - .075, ybar - .075, x + .075, ybar + .075)
        rect(self.c, "via2", x - .1, ytrack - .1, x + .1, ytrack + .1)
        # the track must reach the drop
        ts = [t for t in self.tracks[net] if abs(t[0] - ytrack) < 1e-6]
        assert any(t[1] <= x - .285 and x + .285 <= t[2] for t in ts), (net, x, ytrack)
        self.hit(net, ts[0][0], x)

    def riser(self, net, x, y1, y2):
        """met2 between two tracks of one net (via2 at both)"""
        self.drop(net, x, y1, y2, lo="met2")
        rect(self.c, "via2", x - .1, y1 - .1, x + .1, y1 + .1)
        self.hit(net, y1, x)


def ring(c, x1, y1, x2, y2, kind, w=0.41):
    """a guard ring of tap strips (outer edge x1 y1 x2 y2)"""
    tap(c, x1, y1, x2, y1 + w, kind)
    tap(c, x1, y2 - w, x2, y2, kind)
    tap(c, x1, y1 + w, x1 + w, y2 - w, kind)
    tap(c, x2 - w, y1 + w, x2, y2 - w, kind)
    for lay, h, k in (("li", .085, .165), ("met1", .16, .16)):      # continuous at the corners
        m = w / 2
        rect(c, lay, x1 + m - h, y1 + m - h, x1 + m + k, y2 - m + k)
        rect(c, lay, x2 - m - h, y1 + m - h, x2 - m + k, y2 - m + k)
        rect(c, lay, x1 + m - h, y1 + m - h, x2 - m + k, y1 + m + k)
        rect(c, lay, x1 + m - h, y2 - m - h, x2 - m + k, y2 - m + k)


def mos_row(c, x0, y0, specs, gap=0.4, ytop=None):
    """devices side by side: specs = [(name, kind, wf, l, nf, lvt)]; returns {name: mos}"""
    out, x = {}, x0
    for (name, kind, wf, l, nf, lvt) in specs:
        m = mos(c, x + .36, y0, kind, wf, l, nf, lvt, ytop)
        out[name] = m
        x = m["box"][2] + gap
    return out


def tap(c, x1, y1, x2, y2, kind):
    """a tap strip (kind 'p': ptap to the substrate, 'n': ntap in an nwell) with licon, li, met1"""
    rect(c, "tap", x1, y1, x2, y2)
    imp = "psdm" if kind == "p" else "nsdm"
    rect(c, imp, x1 - .125, y1 - .125, x2 + .125, y2 + .125)
    if kind == "n":
        rect(c, "nwell", x1 - .18, y1 - .18, x2 + .18, y2 + .18)
    horiz = (x2 - x1) >= (y2 - y1)
    if horiz:
        yc = gs((y1 + y2) / 2)
        n = int((x2 - x1 - 0.24 - 0.17) / 0.36) + 1
        xs = gs(x1 + (x2 - x1 - (n - 1) * 0.36) / 2)
        for k in range(n):
            xc = xs + k * 0.36
            rect(c, "licon", xc - .085, yc - .085, xc + .085, yc + .085)
            rect(c, "mcon", xc - .085, yc - .085, xc + .085, yc + .085)
        rect(c, "li", xs - .165, yc - .085, xs + (n - 1) * .36 + .165, yc + .085 + .08)
        rect(c, "met1", xs - .145, yc - .145, xs + (n - 1) * .36 + .145, yc + .145)
    else:
        xc = gs((x1 + x2) / 2)
        n = int((y2 - y1 - 0.24 - 0.17) / 0.36) + 1
        ys = gs(y1 + (y2 - y1 - (n - 1) * 0.36) / 2)
        for k in range(n):
            yc = ys + k * 0.36
            rect(c, "licon", xc - .085, yc - .085, xc + .085, yc + .085)
            rect(c, "mcon", xc - .085, yc - .085, xc + .085, yc + .085)
        rect(c, "li", xc - .085, ys - .165, xc + .085 + .08, ys + (n - 1) * .36 + .165)
        rect(c, "met1", xc - .145, ys - .145, xc + .145, ys + (n - 1) * .36 + .145)


# ---------------------------------------------------------------------------------------------
# switch column: switches one a row. A row is (wn, nfn, wp, nfp, a, b, g, gb): an lvt nfet
# wn / 0.15 in nfn fingers and, unless wp is None, an lvt pfet wp / 0.35 in nfp fingers beside it
# (a transmission gate); a is their sources, b their drains. Every row has met1 bars for a and b
# from the nfet over their spines to the pfet and, every third row and the last, taps (ptap under
# the nfets, ntap under the pfets, whose well runs the column's height). Vertical met2 spines, one
# a net, cross the rows and drop a via1 on the bars of their own net: true phases on the nfets' gate bars (li, run out to the left), complements on
# the pfets' gate bars (run out to the right), switched nodes and supplies on the bars.
def fw(w, nf, l):
    """width of a device's diffusion"""
    return 2 * SD_END + nf * l + (nf - 1) * SD


# spines of the switched nodes: input, output and summing nodes each between quiet lines; side
# n's columns in the order of side p's with p and n swapped (they are drawn mirrored); in the
# CMFB's columns cmc between two quiet lines, as far from outp as from outn
ORDER_P = ["inp", "vcm", "", "outp", "", "vss", "sp", "vrefin", "sn"]      # "": an empty slot
ORDER_N = ["inn", "vcm", "", "outn", "", "vss", "sn", "vrefin", "sp"]
ORDER_CMFB = ["vss", "outp", "vcm", "cmc", "vbn", "outn", ""]
MID_ORDER = ["vss", "sp", "vrefin", "sn", "vcm", "outp", "outn", "inp", "inn", "vbn", "cmc"]  # not plates
PLATE_ORDER = ["cs", "ds", "is", "co", "do", "ii", "tp", "bp"]


def mid_key(n):
    """spine order: the nets of the order given, then the plates: the top plates (summing side)
    of C, CD, CI, then their bottom plates (no capacitor's two plates side by side)"""
    if n in MID_ORDER:
        return (0, MID_ORDER.index(n), n)
    for k, p in enumerate(PLATE_ORDER):
        if ("_%s_" % p) in n or n.startswith(p):
            return (1, k, n)
    return (2, 0, n)


def switch_column(name, rows, order, down=True, hmin=0.0, plates_up=False, last=(), vdd_up=False):
    """returns (cell, spine x by net, height, width, spine span by net). Phase spines run from
    their lowest landing to the top, the others (down=True) from the bottom to their highest
    landing; plates and the CMFB's inner nets run the whole height (at least hmin: the columns
    of both sides of one array get one height, so their plates' spines are alike), or with
    plates_up from their lowest landing to the top. order: the spines of the switched nodes
    other than plates, left to right (each signal between quiet lines); last: spines after the
    plates ("" an empty slot). vdd_up: vdd's spine from its lowest landing to the top, as the
    phases'."""
    c = ly.create_cell(name)
    true_ph = sorted({r[6] for r in rows})
    comp_ph = sorted({r[7] for r in rows if r[7]})
    nets = {r[4] for r in rows} | {r[5] for r in rows} | {"vss"}
    assert all(n in order or mid_key(n)[0] == 1 for n in nets), (name, nets)
    assert all(n in nets or n == "" for n in last), (name, last)
    mids = [n for n in order if n in nets or n == ""] + \
        sorted({n for n in nets if n not in order and n not in last}, key=mid_key) + list(last)
    xn = .3 + .42 * len(true_ph) + .36
    maxn = max(fw(r[0], r[1], .15) for r in rows)
    maxp = max([fw(r[2], r[3], .35) for r in rows if r[2]] or [0])
    spine = {n: .3 + .42 * k for k, n in enumerate(true_ph)}
    spine.update({n: xn + .1 + .42 * k for k, n in enumerate(mids) if n})
    xv = xn + .1 + .42 * len(mids)
    xp = max(xn + maxn + 1.3, xv - .3)
    # vdd (the ntaps) right of the pfets, between their gate pads and the complements' spines:
    # the a and b bars, which run to the pfets' far end, pass under no vdd, nor do the pfets'
    # source and drain strips
    spine["vdd"] = xp + maxp + .94 if maxp else xv
    xc = max(xp + maxp + .86 + .5, spine["vdd"] + .42)
    spine.update({n: xc + .42 * k for k, n in enumerate(comp_ph)})
    W = xc + .42 * len(comp_ph) + .2
    lands = []                                    # (net, y) of via1 landings
    y = 0.0
    for i, (wn, nfn, wp, nfp, a, b, gn, gp) in enumerate(rows):
        has_tap = i % 3 == 0 or i == len(rows) - 1
        if has_tap:
            tap(c, .1, y, xp - 1.1, y + .41, "p")
            tap(c, xp - .2, y, W - .1, y + .41, "n")
            lands += [("vss", y + .205), ("vdd", y + .205)]
        y0 = y + (1.16 if has_tap else .75)
        wfn, wfp = wn / nfn, (wp / nfp if wp else 0)
        ytop = y0 + max(wfn, wfp) + .9
        mn = mos(c, xn, y0, "n", wfn, .15, nfn, ytop=ytop)
        mp = mos(c, xp, y0, "p", wfp, .35, nfp, gate_right=True, ytop=ytop) if wp else None
        # the bars of a and b from the nfet over their spines to the pfet (no further: the less
        # metal on the switched nodes)
        for (bar, net) in (("s", a), ("d", b)):
            xs_ = [mn[bar][0], mn[bar][2], spine[net] - .16, spine[net] + .16] + \
                ([mp[bar][0], mp[bar][2]] if mp is not None else [])
            rect(c, "met1", min(xs_), mn[bar][1], max(xs_), mn[bar][3])
        lands += [(a, pt(mn["s"])[1]), (b, pt(mn["d"])[1])]
        # gate bars in li: the nfet's out to the left, the pfet's out to the right
        rect(c, "li", .1, mn["gy"] - .165, mn["gli"][0] + .2, mn["gy"] + .165)
        lands.append((gn, mn["gy"]))
        if mp is not None:
            rect(c, "li", mp["gli"][1] - .2, mp["gy"] - .165, W - .1, mp["gy"] + .165)
            lands.append((gp, mp["gy"]))
        y = max(mn["box"][3], mp["box"][3] if mp else 0) + .2
    H = max(y + .5, hmin)
    if maxp:
        rect(c, "nwell", xp - .6, -.18, W + .2, H - .3)
    # spines and their landings
    span = {}
    for n, x in spine.items():
        ys_ = [yy for (m, yy) in lands if m == n]
        if n in true_ph or n in comp_ph:
            span[n] = (min(ys_) - .2, H)
        elif mid_key(n)[0] == 1:
            span[n] = (min(ys_) - .2 if plates_up else -.5, H)
        elif down and not (n == "vdd" and vdd_up):
            span[n] = (-.5, max(ys_) + .2)
        else:
            span[n] = (min(ys_) - .2, H)
        rect(c, "met2", x - .14, span[n][0], x + .14, span[n][1])
    for n, yy in lands:
        x = spine[n]
        rect(c, "via", x - .075, yy - .075, x + .075, yy + .075)
        if n in true_ph or n in comp_ph:
            cut(c, "mcon", x, yy)
            rect(c, "met1", x - .16, yy - .16, x + .16, yy + .16)
    return c, spine, H, W, span


# switches folded to fit a column's row, each finger on the 5 nm grid; the switch schematics give the
# same fingers (nf) and the junctions of the folded device: tgate_sig nfet 10 x 3 um, pfet 10 x 3 um;
# tgate_ref nfet 3 x 1, pfet 6 x 1; nsw 6 x 1 um. A row is as tall as its widest finger plus 2.2 um, so
# short fingers keep the columns short; the pfet of tgate_sig stays at 3 um (2 um fingers would widen
# every column by 3.2 um), and its nfet has 3 um fingers as well (20 in 2 um fingers missed tgate_ron at
# ss_cold: narrow fingers are weaker), which the row's height already allows. nsw: 6 x 1 for nsw_ron at
# ss_hot (4 x 1 and 5 x 1 missed it); its fingers fit in the width of tgate_sig's nfet, so no column
# grows, where 4 x 1.5 would add 0.5 um to every nsw row; 8 x 0.5 um was shorter a column but put 4 fF
# more on each summing node. Even finger counts keep b (the summing nodes and the outputs, on the odd
# columns) on inner, shared columns only.
TGS = (30, 10, 30, 10)
TGS_HALF = (15, 5, 15, 5)      # half of one tgate_sig (two halves in parallel: one switch)
TGR = (3, 3, 6, 6)
NSW = (6, 6, None, None)


def array_rows(arr, side):
    """the switches of one array on one side (cells/section.sp, subcircuit array), phase lines
    by their role in the array (pi ... rd)"""
    o = "n" if side == "p" else "p"
    pl = lambda n: "%s_%s_%s" % (arr, n, side)
    s_own, s_oth = "s" + side, "s" + o
    out, inp = "out" + side, "in" + side
    # summing-node switches at the bottom, next to the bus, then the output switches (the
    # shortest spines for the summing nodes and the outputs), then the references and the input.
    # The switch between the two inputs' plates (ii of p to ii of n, cells/section.sp XS10) is
    # drawn in halves, one in each side's column, from its own plate to the other's: the two
    # columns hold the same rows and spines, and the two plates the same junctions and the same
    # bars by the tap under the last row. The input's switch last, with no tap above it: its b
    # bar, the input's, lies by no vdd ntap
    rows = [NSW + (pl("cs"), s_own, "ei", None), NSW + (pl("ds"), s_own, "ei", None),
            NSW + (pl("is"), s_own, "th", None), NSW + (pl("cs"), s_oth, "td", None),
            TGS + (pl("co"), out, "pi", "pib"), TGS + (pl("do"), out, "pi", "pib"),
            NSW + (pl("is"), "vrefin", "ei", None), NSW + (pl("ds"), "vrefin", "ph", None),
            NSW + (pl("cs"), "vrefin", "rd", None),
            TGR + (pl("do"), "vcm", "ph", "phb"), TGS + (pl("co"), "vcm", "pd", "pdb"),
            TGS_HALF + (pl("ii"), "%s_ii_%s" % (arr, o), "th", "thb"), TGS + (pl("ii"), inp, "pi", "pib")]
    return rows


def array_column(arr, side, hmin=0.0, plates_up=False):
    """the switch column of one array and side; the other side's input plate (ii) last among the
    spines (so that the two sides' columns lie alike, drawn mirrored). Its vdd leaves at the top
    (to the section's line of the columns' vdd over them), not down across the bus of the
    switched nodes."""
    last = ["%s_ii_%s" % (arr, "n" if side == "p" else "p")]
    return switch_column("sw_%s_%s" % (arr, side), array_rows(arr, side), ORDER_P if side == "p" else ORDER_N,
                         hmin=hmin, plates_up=plates_up, last=last, vdd_up=True)


def cmfb_rows(sets, sides):
    """the CMFB's switches (cells/cmfb.sp) of the given refresh sets and sides"""
    rows = []
    for k in sets:
        k1 = (k + 1) % 3
        for sd in sides:
            tp, bp, out = "tp%d%s" % (k, sd), "bp%d%s" % (k, sd), "out" + sd
            rows += [(.5, 1, 1, 1, tp, "vcm", "p%d" % k, "p%db" % k),
                     (.5, 1, None, None, bp, "vbn", "p%d" % k, None),
                     (2, 1, 4, 2, tp, out, "p%d" % k1, "p%db" % k1),
                     (2, 1, None, None, bp, "cmc", "p%d" % k1, None)]
    return rows


# ---------------------------------------------------------------------------------------------
# CMFB (cells/cmfb.sp): its 36 switches in two switch columns, its eight MIM capacitors in two
# stacks between them; each capacitor's plates reach their spines by met3 (the top plate through
# met4 and a via3 1.45 um clear of its own plate).
def cap_with_stubs(c, x, y, size, top, bot, spine, left):
    """a MIM capacitor size x size um (plate lower left corner x, y); plates to the spines of
    top and bot, which lie to the left (left=True) or to the right"""
    pl = size + .28
    rect(c, "met3", x, y, x + pl, y + pl)
    rect(c, "capm", x + .14, y + .14, x + pl - .14, y + pl - .14)
    xv = x + pl - .38 if left else x + .38
    nv = int((size - .28 - .2) / .88) + 1
    for k in range(nv):
        yv = y + .38 + k * .88
        rect(c, "via3", xv - .1, yv - .1, xv + .1, yv + .1)
    rect(c, "met4", xv - .165, y + .215, xv + .165, y + .38 + (nv - 1) * .88 + .165)
    # bottom plate: met3 stub at the plate's foot, via2 on its spine
    xb = spine[bot]
    yb = y + .5
    rect(c, "met3", min(xb, x) - .25, yb - .25, max(xb, x + pl) + .25, yb + .25)
    rect(c, "via2", xb - .1, yb - .1, xb + .1, yb + .1)
    # top plate: met4 out of the plate at its head, via3 down, met3 stub to the spine
    yt = y + pl - .45
    xl = x - 1.45 if left else x + pl + 1.45
    rect(c, "met4", min(xv, xl) - .25, yt - .25, max(xv, xl) + .25, yt + .25)
    rect(c, "via3", xl - .1, yt - .1, xl + .1, yt + .1)
    xt = spine[top]
    rect(c, "met3", min(xt, xl) - .25, yt - .25, max(xt, xl) + .25, yt + .25)
    rect(c, "via2", xt - .1, yt - .1, xt + .1, yt + .1)


def cmfb_cell():
    c = ly.create_cell("cmfb")
    ca, sa, ha, wa, ra = switch_column("cmfb_sw1", cmfb_rows([0], "pn") + cmfb_rows([1], "p"), ORDER_CMFB, False)
    cb, sb, hb, wb, rb = switch_column("cmfb_sw2", cmfb_rows([1], "n") + cmfb_rows([2], "pn"), ORDER_CMFB, False)
    xs = wa + 2.0                        # stack A (to column 1)
    xs2 = xs + 6.28 + 1.2 + 1.45 + 1.0   # stack B (to column 2)
    xb = xs2 + 6.28 + 2.0 + .3           # column 2
    c.insert(db.CellInstArray(ca.cell_index(), db.Trans(0, 0)))
    # column 2 drawn mirrored: both columns turn their pfets' side (vdd, the complements) to their
    # stack, so that outp's capacitor's stubs cross column 1 as outn's cross column 2
    c.insert(db.CellInstArray(cb.cell_index(), db.Trans(db.Trans.M90, g(xb + wb), 0)))
    sb = {n: xb + wb - x for n, x in sb.items()}
    y = 2.0
    for (top, bot, size) in (("bp0p", "tp0p", 5), ("bp0n", "tp0n", 5), ("bp1p", "tp1p", 5),
                             ("cmc", "outp", 6)):
        cap_with_stubs(c, xs + 1.45, y, size, top, bot, sa, True)
        y += size + .28 + 1.2 + .3
    y = 2.0
    for (top, bot, size) in (("bp1n", "tp1n", 5), ("bp2p", "tp2p", 5), ("bp2n", "tp2n", 5),
                             ("cmc", "outn", 6)):
        cap_with_stubs(c, xs2, y, size, top, bot, sb, False)
        y += size + .28 + 1.2 + .3
    return c, sa, sb, max(ha, hb), xb + wb, ra, rb


# ---------------------------------------------------------------------------------------------
# OTA (cells/ota.sp): rows from the bottom: PMOS sources and tail (vdd well), PMOS cascodes, NMOS
# cascodes, NMOS sinks (two rows, 2-D common centroid of the vbn and cmc halves), small park
# nfets, and on top the input pair in its own well (bulk = tail). Pairs are split in halves laid
# a b b a; every half keeps the schematic's finger width and length (same model bin). The rows grow
# along x (the OTA's width) with the finger counts; the rows' heights are the fingers' widths.
# Wiring: each row has met3 tracks over it for the nets of its terminals (drops in met2), and
# nets that span rows rise in met2 in the margins left and right of the rows.
def ota_cell():
    c = ly.create_cell("ota")
    w = Wiring(c)
    # outer edges: the widest rows (P1, N2: 40 fingers of L 1, 56.6 um) with 6 um margins for the
    # risers inside the rings
    XL, XR = 0.0, 68.64
    RW = 0.41
    dev = {}

    def row(y0, specs, width):
        x0 = gs((XL + XR) / 2 - width / 2)
        dev.update(mos_row(c, x0, y0, specs))

    def wrow(specs, gap=0.4):
        return sum(2 * SD_END + nf * l + (nf - 1) * SD + .56 + gap for (_, _, _, l, nf, _) in specs) - gap

    # ---- vdd well: sources and tail (P2), cascodes (P1) ----
    P2 = [("M9a", "p", 25, 1, 5, True), ("M10a", "p", 25, 1, 5, True), ("MT", "p", 25, 1, 18, True),
          ("M10b", "p", 25, 1, 5, True), ("M9b", "p", 25, 1, 5, True)]
    # M7, M8: W 133.3 in 20 fingers of 6.665 um, as cells/ota.sp gives them (6.667 is off the grid)
    P1 = [("M7a", "p", 6.665, 1, 10, True), ("M8a", "p", 6.665, 1, 10, True),
          ("M8b", "p", 6.665, 1, 10, True), ("M7b", "p", 6.665, 1, 10, True)]
    yP2 = 1.5
    row(yP2, P2, wrow(P2))
    yP1 = yP2 + 25 + 2.05 + 1.2
    row(yP1, P1, wrow(P1))
    # an ntap strip between the rows (every p diffusion within 15 um of an ntap)
    ym = yP2 + 25 + 1.2 + .395
    tap(c, XL + 1.2, ym, XR - 1.2, ym + RW, "n")
    rect(c, "met1", XL + .1, ym + .06, XR - .1, ym + .35)
    ytop_n = yP1 + 6.665 + 1.2 + 0.9
    ring(c, XL, 0, XR, ytop_n, "n")
    rect(c, "nwell", XL - .18, -.18, XR + .18, ytop_n + .18)
    # MIP: the power-down inverter's pfet (regular vt), right of the cascodes
    dev["MIP"] = mos(c, XR - 4.6, yP1, "p", 1, 0.15, 1, lvt=False)
    rect(c, "psdm", dev["M7b"]["x0"] + dev["M7b"]["width"], yP1 - .125, XR - 4.6, yP1 + 1.125)
    # ---- NMOS: cascodes (N2), sinks (N1a, N1b), park switches (N3), in a ptap ring ----
    yb = ytop_n + 1.2                     # ptap ring bottom (nwell to ptap >= 0.34 + margin)
    N2 = [("M5a", "n", 5, 1, 10, False), ("M6a", "n", 5, 1, 10, False),
          ("M6b", "n", 5, 1, 10, False), ("M5b", "n", 5, 1, 10, False)]
    # the sinks at L 1 (cells/ota.sp): each row then holds 40 fingers of L 1, as wide as N2
    N1a = [("M3A1", "n", 2.25, 1, 10, False), ("M4A1", "n", 2.25, 1, 10, False),
           ("M3B1", "n", 2.25, 1, 10, False), ("M4B1", "n", 2.25, 1, 10, False)]
    N1b = [("M4B2", "n", 2.25, 1, 10, False), ("M3B2", "n", 2.25, 1, 10, False),
           ("M4A2", "n", 2.25, 1, 10, False), ("M3A2", "n", 2.25, 1, 10, False)]
    N3 = [("MIN", "n", .5, .15, 1, False), ("MPKP", "n", 1, .15, 1, False),
          ("MPKN", "n", 1, .15, 1, False), ("MPKC", "n", .42, .15, 1, False),
          ("MPKIP", "n", .42, .15, 1, False), ("MPKIN", "n", .42, .15, 1, False)]
    yN2 = yb + 1.5
    row(yN2, N2, wrow(N2))
    yN1a = yN2 + 5 + 2.05 + 1.0
    row(yN1a, N1a, wrow(N1a))
    yN1b = yN1a + 2.25 + 2.05 + 1.0
    row(yN1b, N1b, wrow(N1b))
    yN3 = yN1b + 2.25 + 2.05 + 1.0
    x = (XL + XR) / 2 - 14
    for spec in N3:
        dev[spec[0]] = mos(c, x, yN3, *spec[1:])
        x += 5.6
    ytop_p = yN3 + 1 + 1.2 + 0.9
    ring(c, XL, yb, XR, ytop_p, "p")
    # ---- input pair in its own well (bulk = tail) ----
    yw = ytop_p + 1.2                     # ntap ring bottom (its well 0.34 from the ptap ring)
    P3 = [("M1a", "p", 10, .5, 10, True), ("M2a", "p", 10, .5, 10, True),
          ("M2b", "p", 10, .5, 10, True), ("M1b", "p", 10, .5, 10, True)]
    yP3 = yw + 1.5
    row(yP3, P3, wrow(P3))
    ytop = yP3 + 10 + 1.2 + 0.9
    ring(c, XL, yw, XR, ytop, "n")
    rect(c, "nwell", XL - .18, yw - .18, XR + .18, ytop + .18)

    # ---- wiring ----
    # (source, drain, gate) of each device, as in cells/ota.sp
    NETS = {"M9": ("vdd", "srcp", "vbp"), "M10": ("vdd", "srcn", "vbp"), "MT": ("vdd", "tail", "vbp"),
            "M7": ("srcp", "outp", "vbcp"), "M8": ("srcn", "outn", "vbcp"), "MIP": ("vdd", "enb", "en"),
            "M5": ("foldp", "outp", "vbcn"), "M6": ("foldn", "outn", "vbcn"),
            "M3A": ("vss", "foldp", "vbn"), "M4A": ("vss", "foldn", "vbn"),
            "M3B": ("vss", "foldp", "cmc"), "M4B": ("vss", "foldn", "cmc"),
            "MIN": ("vss", "enb", "en"), "MPKP": ("vss", "outp", "enb"), "MPKN": ("vss", "outn", "enb"),
            "MPKC": ("vss", "cmc", "enb"), "MPKIP": ("vss", "inp", "enb"), "MPKIN": ("vss", "inn", "enb"),
            "M1": ("tail", "foldn", "inp"), "M2": ("tail", "foldp", "inn")}
    # tracks of each row: (net, height above the row's y0). M7 and M8's sources drop to srcp and
    # srcn in P2, their drains rise to N2: in P1 only vbcp (on top, its gate drops cross no track)
    # beside the enable's. In N2 vbcn lies nearest the PMOS rows and outp on top; srcn's track in
    # P2 first (in signoff's extraction these orders bring p and n alike to vdd, vbp and vbcp;
    # N2's track nearest the PMOS rows takes about 0.7 fF more of them than its top one)
    rows = [(yP2, 25, ["srcn", "srcp", "tail", "vbp"], 21.5),
            (yP1, 6.665, ["enb", "en", "vbcp"], 1.0),
            (yN2, 5, ["vbcn", "outn", "foldn", "foldp", "outp"], 0.6),
            (yN1a, 2.25, ["vss", "foldp", "foldn", "vbn", "cmc"], -0.3),
            (yN1b, 2.25, ["vss", "foldp", "foldn", "vbn", "cmc"], -0.3),
            (yN3, 1, ["vss", "outp", "en", "inn", "cmc", "inp", "enb", "outn"], -0.4),
            (yP3, 10, ["foldn", "inp", "tail", "inn", "foldp"], 1.0)]
    for (y0, wf, nets, off) in rows:
        for k, n in enumerate(nets):
            w.track(n, y0 + off + k * .67, XL + .6, XR - .6)
    # P2 sources straight down to the ntap ring (vdd); MIP's source right to the ring
    for name in ("M9a", "M10a", "MT", "M10b", "M9b"):
        m = dev[name]
        for i in range(0, len(m["cols"]), 2):
            xc = m["cols"][i]
            rect(c, "met1", xc - .115, .1, xc + .145, m["s"][1])
    m = dev["MIP"]
    rect(c, "met1", m["s"][0], m["s"][1], XR - .1, m["s"][3])
    for name, m in dev.items():
        base = name[:3] if name[:3] in ("M3A", "M4A", "M3B", "M4B") else \
            name[:-1] if name[-1] in "ab" else name
        sn, dn, gn = NETS[base]
        cols = m["cols"]
        if sn != "vdd":
            w.drop(sn, cols[0] + .015, pt(m["s"])[1])
        w.drop(dn, cols[1] + .015, pt(m["d"])[1])
        if len(cols) > 3:
            xg = gate_pad(c, m, 2)
        else:
            xg = pt(m["g"])[0]
        rect(c, "met1", xg - .16, m["gy"] - .16, xg + .16, m["gy"] + .16)
        w.drop(gn, xg, m["gy"])
    # risers in the margins for the nets with tracks in several rows (srcp and srcn have one, in
    # P2: they keep their places on the right)
    RISE_R = ["outp", "srcp", "foldp", "cmc", "foldn", "srcn", "outn"]
    for k, n in enumerate(["en", "inp", "tail", "inn", "vss", "enb", "vbn"]):
        ys_ = sorted(t[0] for t in w.tracks[n])
        for a, b in zip(ys_, ys_[1:]):
            w.riser(n, XL + 1.0 + .42 * k, a, b)
    for k, n in enumerate(RISE_R):
        ys_ = sorted(t[0] for t in w.tracks[n])
        for a, b in zip(ys_, ys_[1:]):
            w.riser(n, XR - 1.0 - .42 * k, a, b)
    # the rings: ptap (vss) and the input pair's ntap (tail) to their tracks
    w.drop("vss", XL + 5.9, ytop_p - RW / 2)
    w.drop("tail", XL + 5.9, yw + RW / 2)
    # the ports leave at the top in met2: risers run on up, four more from their tracks
    exits = {}
    for k, n in enumerate(["en", "inp", "tail", "inn", "vss", "enb", "vbn"]):
        exits[n] = XL + 1.0 + .42 * k
    for k, n in enumerate(RISE_R):
        exits[n] = XR - 1.0 - .42 * k
    for n in ("tail", "enb", "srcp", "srcn", "foldp", "foldn"):
        del exits[n]
    for n, x in exits.items():
        y_ = max(t[0] for t in w.tracks[n])
        rect(c, "met2", x - .14, y_, x + .14, ytop + 1.0)
    # the bias ports: vbcn the highest, so that in the section its spine, not a PMOS bias's,
    # is the next one after the outputs'
    for k, n in enumerate(["vbp", "vbcp", "vbcn"]):
        x = XL + 1.0 + .42 * (7 + k)
        y_ = w.tracks[n][0][0]
        rect(c, "met2", x - .14, y_ - .185, x + .14, ytop + 1.0)
        rect(c, "via2", x - .1, y_ - .1, x + .1, y_ + .1)
        w.hit(n, y_, x)
        exits[n] = x
    # srcn's track in P2 as long as srcp's (whose halves lie outermost): the two cross as many of
    # the P2 sources' vdd strips
    (yp_, _, _), (yn_, _, _) = w.tracks["srcp"][0], w.tracks["srcn"][0]
    for x in (min(w.hits[("srcp", yp_)]), max(w.hits[("srcp", yp_)])):
        w.hit("srcn", yn_, x)
    w.finish()
    pins = {n: [("met2", x - .14, ytop + .5, x + .14, ytop + 1.0)] for n, x in exits.items()}
    # vdd has no port among these: the section takes it by a strap along the ring's bottom strip
    # (a vdd exit here ran on in the section beside the outputs'); alone, its pin is that strip
    pins["vdd"] = [("met1", XL + 1.0, .06, XL + 2.0, .35)]
    # supply rails for wide straps at the level above: the vdd ring's bottom strip (at y 0.205)
    # and the ptap ring's right strip (at x XR - 0.205, from y yb to ytop_p)
    rails = {"vdd_y": RW / 2, "vss_x": XR - RW / 2, "vss_span": (yb, ytop_p), "width": XR}
    return c, exits, ytop + 1.0, pins, rails


# ---------------------------------------------------------------------------------------------
# capacitor array: 5 x 5 um MIM units (sky130_fd_pr__cap_mim_m3_1 w=5 l=5) on an 8 x 13 grid,
# one ring of dummy units around it. Symbols: array a/b/c (XA, XB, XC), capacitor C (9 units),
# D (CD, 4), I (CI, 4), side p/n; xx a spare unit tied to vss. Each unit's plates run to the band
# of its half through its column's channel (top plate in met4, bottom plate in met2 under the
# column's plates), over as many rows as it lies from that band, so the tracks of a column half lie
# side by side. Every column half but the centre column's holds four units of one array, and every
# array has the same four patterns of column half, so each array's tracks meet only its own, and all
# three arrays meet the same wiring (the coupling is the same for every rotation a -> b -> c of the
# arrays; a map that mixed the arrays in a column half made a fixed tone at fs/3, doc/failures.md
# 37); sides p and n carry the same patterns with the sides swapped. The lower half of column j is
# the upper half of column 12 - j turned about the centre (each pair of units about the centre is one
# capacitor: C's 8 paired units, D's and I's 4 have their centroid at the centre). The centre column
# holds the ninth unit of each C (side p above the centre, n below; 0.06 to 0.28 of a row pitch off
# it) and a spare unit next to each band; its three arrays' tracks run between vss shields in a
# wider channel. The map was typed out by layout/capmap.py, which asserts these rules. Top row first.
MAP = """
aDn bDp cDn aCn bCp cCp xx  aDp cDp bCn aCp cCn bDn
aCn bCp cCn aIn bIp cIp cCp aCp cCp bIn aIp cIn bCn
aIn bIp cIn aCp bCn cCn aCp aIp cIp bCp aCn cCp bIn
aCp bCn cCp aDn bDp cDp bCp aCn cCn bDn aDp cDn bCp
bCp cDn aDp bDn cCn aCn bCn cDp bDp aDn cCp bCn aCp
bIn cCp aCn bCp cIp aIp aCn cCn bCn aCp cIn bIp aIn
bCn cIn aIp bIn cCp aCp cCn cIp bIp aIn cCn bCp aCn
bDn cCn aCp bCn cDp aDp xx  cCp bCp aCn cDn bDp aDn
"""
NR, NC = 8, 13
PL = 5.28          # bottom plate (met3): capm 5 x 5 with 0.14 of met3 around it
GAP = 1.2          # between separate bottom plates
CH = 2.4           # routing channel right of each active column: 4 met4 tracks
CHC = 4.3          # the centre column's: its 4 tracks at twice the pitch, vss shields between the
                   # three odd units' tracks (one of each array)
CTR = 6            # the centre column
RING = 0.6         # the dummy ring's met3 beyond its plates, for its via3 and via2 landings
BP = 0.64          # pitch of the bands' slots: met3 tracks 0.34 wide 0.3 apart (via2, via3 enclosed
                   # by 0.07), a met1 track 0.26 wide half a pitch further out
PLATES = {"C": ("cs", "co"), "D": ("ds", "do"), "I": ("is", "ii")}   # (top, bottom) in array


def cap_nets(sym):
    """(top net, bottom net) of a unit: the array's pin names prefixed by the array, e.g. a_cs_p"""
    if sym == "xx":
        return "vss", "vss"
    top, bot = PLATES[sym[1]]
    return "%s_%s_%s" % (sym[0], top, sym[2]), "%s_%s_%s" % (sym[0], bot, sym[2])


def mim_unit(c, x, y):
    """one unit with its plate's lower left corner at (x, y): met3 plate, capm, a column of via3
    at the right of the capm under a met4 strip (the top plate's contact)"""
    rect(c, "met3", x, y, x + PL, y + PL)
    rect(c, "capm", x + .14, y + .14, x + PL - .14, y + PL - .14)
    xv = x + PL - .14 - .14 - .1
    for k in range(6):
        yv = y + .28 + .1 + k * 0.88
        rect(c, "via3", xv - .1, yv - .1, xv + .1, yv + .1)
    rect(c, "met4", xv - .165, y + .28 - .065, xv + .165, y + .28 + .2 + 5 * .88 + .065)
    return xv


BAND_M2 = []       # met2 drops of the bottom plates in the lower band: (x, y1, y2)


def array_cell():
    """the capacitor array with its two bands of plate tracks (top and bottom). Returns (cell,
    pins): pins[net] = list of (layer, x1, y1, x2, y2) track ends at the array's left (side p)
    or right (side n) edge, in both bands; 'vss' is the dummy ring, 'vss_shield' the ends (both
    edges) of the bands' shield tracks. Fills BAND_M2 with the bottom plates' met2 drops in the
    lower band (the switch columns' spines keep clear of them)."""
    c = ly.create_cell("caparray")
    rows = [r.split() for r in MAP.strip().splitlines()][::-1]     # rows[0] is the bottom row
    xs = [0.0, PL + GAP]                                              # plates' x
    for j in range(NC):
        xs.append(xs[-1] + PL + (CHC if j == CTR else CH))
    ys = [i * (PL + GAP) for i in range(NR + 2)]
    xr = xs[-1] + PL                       # right edge of the right dummy column
    yt = ys[-1] + PL                       # top edge of the top dummy row
    # dummy ring: one met3 plate under all dummy units, RING wider outside
    for (x1, y1, x2, y2) in ((-RING, -RING, xr + RING, PL), (-RING, ys[-1], xr + RING, yt + RING),
                             (-RING, -RING, PL, yt + RING), (xs[-1], -RING, xr + RING, yt + RING)):
        rect(c, "met3", x1, y1, x2, y2)
    for i in range(NR + 2):
        for j in range(NC + 2):
            if 1 <= i <= NR and 1 <= j <= NC:
                continue
            xv = mim_unit(c, xs[j], ys[i])
            # the dummy's top plate to its own ring: met4 out to a via3 on the ring's margin
            if i == 0 or i == NR + 1:
                yo = -RING / 2 if i == 0 else yt + RING / 2
                rect(c, "met4", xv - .165, min(yo, ys[i] + 1) - .165, xv + .165, max(yo, ys[i] + PL - 1) + .165)
                rect(c, "via3", xv - .1, yo - .1, xv + .1, yo + .1)
            else:
                xo = -RING / 2 if j == 0 else xr + RING / 2
                yv = ys[i] + .28 + .1
                rect(c, "met4", min(xo, xv) - .165, yv - .165, max(xo, xv) + .165, yv + .165)
                rect(c, "via3", xo - .1, yv - .1, xo + .1, yv + .1)
    # active units and their channel tracks
    tracks = []                             # (x, y_from, band 'top'/'bot', net, layer)
    shields = []                            # centre channel: (x, y_from, upper) of each met4 shield
    RP = PL + GAP
    del BAND_M2[:]
    for i in range(1, NR + 1):
        for j in range(1, NC + 1):
            sym = rows[i - 1][j - 1]
            top, bot = cap_nets(sym)
            x, y = xs[j], ys[i]
            xv = mim_unit(c, x, y)
            upper = i > NR // 2
            t = (NR - i) if upper else (i - 1)          # track 0 for the row next to the band
            xe = x + PL                                 # plate's right edge: the channel starts
            # top plate: met4 strap at the row to met4 track t
            x4 = xe + .25 + (1.26 if j - 1 == CTR else .63) * t
            ys4 = y + PL / 2 + (0.6 if upper else -0.6)
            if j - 1 == CTR and t >= 2:
                shields.append((x4 - .63, ys4 + (-.165 if upper else .165) + (RP if upper else -RP), upper))
            rect(c, "met4", xv - .165, ys4 - .165, x4 + .165, ys4 + .165)
            # bottom plate: a short met3 tab, via2 0.1 clear of the capm, met2 back under the
            # plate to met2 track t (under the column's plates, shielded from the met4 tracks)
            x2 = xe - .6 - .84 * t
            xb = xe + .15
            yb = y + PL / 2 + (-1.4 if upper else 1.4)
            rect(c, "met3", xe - .1, yb - .25, xb + .185, yb + .25)
            rect(c, "via2", xb - .1, yb - .1, xb + .1, yb + .1)
            rect(c, "met2", x2 - .14, yb - .14, xb + .185, yb + .14)
            tracks.append((x4, ys4, upper, top, "met4"))
            tracks.append((x2, yb, upper, bot, "met2"))
    # bands: one horizontal track a net, met3 for top plates (from met4 by via3), met1 for bottom
    # plates (from met2 by via1); nets of side p leave at the left, side n at the right.
    # one slot a capacitor: its top plate's met3 track and, 0.34 um further out, its bottom
    # plate's met1 track; the slots in groups of one array and side (C, CD, CI), each group
    # between two vss slots (shields), so that every group has the same neighbours. Every track
    # runs the band's whole width: the same length for every net.
    groups = [(a, s_) for s_ in "pn" for a in "abc"]
    slots = ["vss"]
    for (a, s_) in groups:
        slots += ["%s_%s_%s" % (a, p_, s_) for p_ in ("cs", "ds", "is")] + ["vss"]
    bot_of = {"%s_%s_%s" % (a, t_, s_): "%s_%s_%s" % (a, b_, s_) for (a, s_) in groups
              for (t_, b_) in PLATES.values()}
    bot_of["vss"] = "vss"
    pins = {"vss_shield": []}
    xl, xh = -RING - 2.0, xr + RING + 2.0
    for upper in (True, False):
        y0 = yt + RING + GAP + .17 if upper else -RING - GAP - .17
        sgn = 1 if upper else -1
        ytr = {}
        vss_y = []
        # the upper band in the reverse order: each net as deep in the two bands together
        for k, n in enumerate(slots[::-1] if upper else slots):
            yy = y0 + sgn * k * BP
            yb_ = y0 + sgn * (BP / 2 + k * BP)
            rect(c, "met3", xl, yy - .17, xh + .25, yy + .17)
            rect(c, "met1", xl, yb_ - .13, xh + .16, yb_ + .13)
            if n == "vss":
                vss_y.append(yy)
                for (lay, y_, h) in (("met3", yy, .17), ("met1", yb_, .13)):
                    pins["vss_shield"] += [(lay, xl, y_ - h, xl + .5, y_ + h), (lay, xh - .5, y_ - h, xh, y_ + h)]
                continue
            ytr[(n, "met4")] = yy
            ytr[(bot_of[n], "met2")] = yb_
            for (m, lay, y_, h) in ((n, "met3", yy, .17), (bot_of[n], "met1", yb_, .13)):
                side_p = m.endswith("_p")
                pins.setdefault(m, []).append((lay, xl if side_p else xh - .5, y_ - h,
                                               xl + .5 if side_p else xh, y_ + h))
        for (x, yf, up, n, lay) in tracks:
            if up != upper:
                continue
            if n == "vss":      # spare units: to the ring's margin
                yy = yt + RING / 2 if upper else -RING / 2
                if lay == "met4":
                    rect(c, "met4", x - .165, min(yf, yy) - .165, x + .165, max(yf, yy) + .165)
                    rect(c, "via3", x - .1, yy - .1, x + .1, yy + .1)
                else:
                    rect(c, "met2", x - .14, min(yf, yy) - .185, x + .14, max(yf, yy) + .185)
                    rect(c, "via2", x - .1, yy - .1, x + .1, yy + .1)
                    if not upper:
                        BAND_M2.append((x, min(yf, yy) - .185, max(yf, yy) + .185))
                continue
            yy = ytr[(n, lay)]
            if lay == "met4":
                rect(c, "met4", x - .165, min(yf, yy) - .165 * (not upper), x + .165, max(yf, yy) + .165 * upper)
                rect(c, "via3", x - .1, yy - .1, x + .1, yy + .1)
            else:
                rect(c, "met2", x - .14, min(yf, yy) - .185, x + .14, max(yf, yy) + .185)
                rect(c, "via", x - .075, yy - .075, x + .075, yy + .075)
                if not upper:
                    BAND_M2.append((x, min(yf, yy) - .185, max(yf, yy) + .185))
        # the centre channel's shields: from the nearer unit's strap through the band to the first
        # vss slot beyond the deeper of their two tracks' slots, via3 down to it
        for (x, yf, up) in shields:
            if up != upper:
                continue
            deep = [ytr[(n, "met4")] for (xt, _, u, n, lay) in tracks
                    if lay == "met4" and u == upper and n != "vss" and abs(abs(xt - x) - .63) < .01]
            assert len(deep) == 2, deep
            yd = max(deep) if upper else min(deep)
            yv = min(v for v in vss_y if v > yd) if upper else max(v for v in vss_y if v < yd)
            rect(c, "met4", x - .165, min(yf, yv) - .165 * (not upper), x + .165, max(yf, yv) + .165 * upper)
            rect(c, "via3", x - .1, yv - .1, x + .1, yv + .1)
    pins["vss"] = [("met3", -RING, -RING, PL, PL)]
    return c, pins


# ---------------------------------------------------------------------------------------------
# the section, from the top: the capacitor array between its two bands of plate tracks (each plate
# net's two tracks joined by a riser at the array's edge: side p's at the left, side n's at the
# right); under it the six switch columns, c b a of side p then a b c of side n (drawn mirrored),
# each plate's spine straight up into the lower band, so every plate of arrays a, b and c has the
# same routing; the phase lines in met3 over the columns' top rows; under the columns the bus of
# the shared nodes, references, bias and supplies; under it the OTA (left, turned a quarter and
# mirrored, its ports to the right) and the CMFB (right; its phase lines over its columns).
# Every port is labelled on met3 at the section's left edge.
PHASES = {"a": dict(pi="p0", pib="p0b", ei="e0", ph="p1", phb="p1b", th="t1", thb="t1b", pd="p2",
                    pdb="p2b", td="t2", rd="r2"),
          "b": dict(pi="p1", pib="p1b", ei="e1", ph="p2", phb="p2b", th="t2", thb="t2b", pd="p0",
                    pdb="p0b", td="t0", rd="r0"),
          "c": dict(pi="p2", pib="p2b", ei="e2", ph="p0", phb="p0b", th="t0", thb="t0b", pd="p1",
                    pdb="p1b", td="t1", rd="r1")}
PORTS = ("inp inn outp outn p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b "
         "r0 r0b r1 r1b r2 r2b vcm vrefin vbn vbcn vbp vbcp en vdd vss").split()
# phase lines (in met3 over the switch columns' top rows; the first six also to the CMFB)
TOP_BUS = ("p0 p0b p1 p1b p2 p2b e0 e1 e2 t0 t0b t1 t1b t2 t2b r0 r1 r2").split()
# bottom bus: each summing node, output and input between quiet lines, p and n alike; vdd and the
# PMOS biases (vbp, vbcp: decoupled to vdd) at the bottom, beside none of them, where the OTA's
# strap and the CMFB's vdd reach vdd across no line (the columns' vdd comes from above, by a line
# of its own)
BOT_BUS = ("vss sp vrefin sn en outp vcm outn vbcn inp cmc inn vbn vbcp vbp vdd").split()


def section_cell():
    top = ly.create_cell("section")
    arr, apins = array_cell()
    top.insert(db.CellInstArray(arr.cell_index(), db.Trans(0, 0)))
    ab = arr.dbbox()
    band_bot = min(y1 for v in apins.values() for (_, _, y1, _, _) in v)
    spines = []                                   # (net, x, y_lo, y_hi) of every spine
    segs = []                                     # met2 verticals, for the spacing check
    # the two bands of each plate net joined by a met2 riser at the array's edge: side p's at the
    # left, side n's at the right, in the same order (by array; top plates, then bottom plates, so
    # that no capacitor's two plates run side by side), each array's group between two vss risers
    # (to the bands' shields and the dummy ring)
    order = lambda n: ("abc".index(n[0]), ["cs", "ds", "is", "co", "do", "ii"].index(n[2:4]))
    lows = {}                                     # net -> (layer, stub, y) of its lower track
    outer_vss = {}
    ymid = (ab.bottom + ab.top) / 2
    for side in "pn":
        nets = sorted([n for n in apins if n[0] in "abc" and n.endswith("_" + side)], key=order)
        seq = ["vss"]
        for a_ in "abc":
            seq += [n for n in nets if n[0] == a_] + ["vss"]
        for k, n in enumerate(seq):
            x = ab.left - .4 - .42 * k if side == "p" else ab.right + .4 + .42 * k
            ys_ = []
            if n == "vss":
                ends = [pn_ for pn_ in apins["vss_shield"] if (pn_[1] < 0) == (side == "p")]
            else:
                ends = apins[n]
            for (lay, x1, y1, x2, y2) in ends:
                yc = (y1 + y2) / 2
                if side == "p":
                    rect(top, lay, x - .25, y1, x1 + .5, y2)
                else:
                    rect(top, lay, x2 - .5, y1, x + .25, y2)
                if lay == "met3":
                    rect(top, "via2", x - .1, yc - .1, x + .1, yc + .1)
                else:
                    rect(top, "via", x - .075, yc - .075, x + .075, yc + .075)
                ys_.append(yc)
                if yc < 0:
                    lows[n] = (lay, x1, y1, x2, y2)
            rect(top, "met2", x - .14, min(ys_) - .2, x + .14, max(ys_) + .2)
            segs.append((n, x, min(ys_) - .2, max(ys_) + .2))
            if n == "vss":
                # to the dummy ring: a met3 tab at mid-height
                if side == "p":
                    rect(top, "met3", x - .25, ymid - .25, ab.left + 2.6, ymid + .25)
                else:
                    rect(top, "met3", ab.right - 3.45, ymid - .25, x + .25, ymid + .25)
                rect(top, "via2", x - .1, ymid - .1, x + .1, ymid + .1)
        outer_vss[side] = (x, min(ys_) - .2)
    # buses: phases in met3 over the top rows of the switch columns (which hold no met3); shared
    # nodes under the columns
    ycol_top = band_bot - 1.0
    ytb = {n: ycol_top - 1.0 - .67 * k for k, n in enumerate(TOP_BUS)}
    # the columns' vdd (their ntaps: no current) on a line of its own over the phases, joined to
    # the bottom bus's vdd left of every line's end: no vdd crosses a line of the bottom bus, and
    # none a switched node's spine
    yvc = ycol_top - 1.0 + .67
    # switch columns under the array, side p left (a innermost) and side n mirrored right, both
    # columns of one array as tall as the taller; each column placed as far left as it goes with
    # every plate spine clear of the bottom plates' drops in the lower band and of the risers
    def clash(xs_):
        """a plate spine within 0.42 um of a bottom plate's drop in the lower band, or outside
        the band's tracks (among the risers)"""
        return any(x < ab.left + .47 or x > ab.right - .47 for x in xs_) or \
            any(abs(x - xx) < .47 for x in xs_ for (xx, _, _) in BAND_M2)

    cols = {}
    for arr_ in "abc":
        hp = 0.0
        for side in "pn":
            cols[arr_ + side] = array_column(arr_, side, hmin=hp, plates_up=True)
            hp = cols[arr_ + side][2]
    colx = {}
    xnext = ab.left - 10.0
    for key in ("cp", "bp", "ap", "an", "bn", "cn"):
        arr_, side = key
        cc, sp_, H, W, span = cols[key]
        ycol = ycol_top - H
        plates = [x for n, x in sp_.items() if mid_key(n)[0] == 1]
        xmap = (lambda x0, W: lambda x: x0 + x) if side == "p" else (lambda x0, W: lambda x: x0 + W - x)
        x0 = xnext
        while clash([xmap(x0, W)(x) for x in plates]):
            x0 += .05
        x0 = gs(x0)
        xnext = x0 + W + 1.0
        xmap = xmap(x0, W)
        tr = db.Trans(g(x0), g(ycol)) if side == "p" else db.Trans(db.Trans.M90, g(x0 + W), g(ycol))
        top.insert(db.CellInstArray(cc.cell_index(), tr))
        colx["%s_%s" % (arr_, side)] = (x0, x0 + W)
        for n, x in sp_.items():
            nn = PHASES[arr_].get(n, n)
            if mid_key(n)[0] == 1:
                # a plate: its spine up to the lower band's track of its net
                lay, x1, y1, x2, y2 = lows[nn]
                xs_, yc = xmap(x), (y1 + y2) / 2
                if nn.endswith("_p"):
                    rect(top, lay, x1, y1, max(x1 + .5, xs_ + .25), y2)
                else:
                    rect(top, lay, min(x2 - .5, xs_ - .25), y1, x2, y2)
                rect(top, "met2", xs_ - .14, ycol + span[n][1] - .2, xs_ + .14, yc + .2)
                if lay == "met3":
                    rect(top, "via2", xs_ - .1, yc - .1, xs_ + .1, yc + .1)
                else:
                    rect(top, "via", xs_ - .075, yc - .075, xs_ + .075, yc + .075)
                segs.append((nn, xs_, ycol + span[n][0], yc + .2))
            else:
                spines.append(("vdd_col" if nn == "vdd" else nn, xmap(x), ycol + span[n][0], ycol + span[n][1]))
    assert colx["c_n"][1] < ab.right + 10.0
    ycol = ycol_top - hp
    # the outermost vss risers down to the bus of the supplies, outside the columns (a met3 jog
    # between the band and the columns where a column reaches past the riser)
    for side, (x, ylo) in outer_vss.items():
        edge = min(a_ for a_, _ in colx.values()) - .8 if side == "p" else max(b_ for _, b_ in colx.values()) + .8
        xd = min(x, edge) if side == "p" else max(x, edge)
        if abs(xd - x) > 1e-6:
            yj = band_bot - .5
            rect(top, "met2", x - .14, yj - .2, x + .14, ylo + .2)
            rect(top, "met3", min(x, xd) - .25, yj - .25, max(x, xd) + .25, yj + .25)
            for xx in (x, xd):
                rect(top, "via2", xx - .1, yj - .1, xx + .1, yj + .1)
            spines.append(("vss", xd, yj, yj))
        else:
            spines.append(("vss", x, ylo, ylo))
    # the wells of the two middle columns (a_p, a_n: pfets side by side) joined
    rect(top, "nwell", colx["a_p"][1] - .5, ycol - .18, colx["a_n"][0] + .5, ycol + hp - .3)
    # bottom bus: supplies 1.0 um wide, the rest 0.37, 0.3 apart, 1.0 beside the summing nodes,
    # the outputs and the inputs
    sens = ("sp", "sn", "outp", "outn", "inp", "inn")
    bw = {n: (1.0 if n in ("vdd", "vss") else .37) for n in BOT_BUS}
    ybb, y_ = {}, ycol - 1.0 + .185
    for k, n in enumerate(BOT_BUS):
        if k:
            y_ -= 1.0 if (n in sens or BOT_BUS[k - 1] in sens) else .3
        ybb[n] = y_ - bw[n] / 2
        y_ -= bw[n]
    yot = y_ - 1.2                                # top of the OTA and the CMFB
    # the OTA under the columns' left half, turned a quarter and mirrored (its top, where its
    # ports leave in met2, to the right); each port runs on right and turns up to the bus, the
    # highest port innermost
    oc, oexits, oh, _, rails = ota_cell()
    xleft = min(x0 for (x0, _) in colx.values())
    dx = xleft + 1.0
    dy = yot - rails["width"] - .2 - .5          # the OTA's width runs down from the bus
    top.insert(db.CellInstArray(oc.cell_index(), db.Trans(db.Trans.M45, g(dx), g(dy))))
    omap = {"inp": "sn", "inn": "sp"}

    def bus_y(n):
        return ymb[n[5:]] if n.startswith("cmfb_") else ytb.get(n, ybb.get(n))

    def busy(n, x, a, b):
        """a spine (of any net: two vias on one track must not touch) within 0.42 um of x
        somewhere between a and b"""
        for (m, xx, lo, hi) in spines:
            if bus_y(m) is None:
                continue
            lo, hi = min(lo, bus_y(m)), max(hi, bus_y(m))
            if abs(xx - x) < .42 and a < hi + .6 and lo - .6 < b:
                return True
        return False

    xe = dx + oh
    xk = xe + .5 - .42
    xprev = None
    for n, x in sorted(oexits.items(), key=lambda t: -t[1]):
        ye = dy + x
        n = omap.get(n, n)
        xk += .42 if xprev is None else min(max(.42, xprev - x), .84)   # the OTA gaps kept
        xprev = x
        while busy(n, xk, ye, bus_y(n)):      # clear of the columns' spines above
            xk += .05
        rect(top, "met2", xe - .1, ye - .14, xk + .14, ye + .14)
        spines.append((n, xk, ye + .06, ye + .06))
    # the OTA's supplies: a 1.2 um met2 strap along its vdd ring up to the bus, and six 0.6 um
    # straps from its ptap ring up to the bus (the 0.5 mA of the OTA)
    xv = dx + rails["vdd_y"]
    rect(top, "met2", xv - .9, dy + .5, xv + .3, ybb["vdd"] + .5)
    for k in range(int((rails["width"] - 2.0) / 1.15) + 1):
        yv = dy + 1.0 + k * 1.15
        rect(top, "via", xv - .075, yv - .075, xv + .075, yv + .075)
    strap_vias = []
    for k in range(3):
        xx = xv + .1 - .4 * k
        rect(top, "via2", xx - .1, ybb["vdd"] - .1, xx + .1, ybb["vdd"] + .1)
        strap_vias.append((xx, ybb["vdd"]))
    ys = dy + rails["vss_x"]
    vss_straps = []
    a_, b_ = dx + rails["vss_span"][0] + 2.0, dx + rails["vss_span"][1] - 2.0
    for k in range(6):
        xx = a_ + k * (b_ - a_) / 5
        while any(m != "vss" and bus_y(m) is not None and abs(x_ - xx) < .6 and
                  min(lo, bus_y(m)) < ybb["vss"] + .7 and ys - .4 < max(hi, bus_y(m))
                  for (m, x_, lo, hi) in spines):      # clear of the columns' spines
            xx += .05
        rect(top, "met2", xx - .3, ys - .16, xx + .3, ybb["vss"] + .5)
        rect(top, "via", xx - .075, ys - .075, xx + .075, ys + .075)
        rect(top, "via2", xx - .1, ybb["vss"] - .1, xx + .1, ybb["vss"] + .1)
        strap_vias.append((xx, ybb["vss"]))
        vss_straps.append(("vss", xx, ys, ybb["vss"]))
    fc, fsa, fsb, fh, fw_, fra, frb = cmfb_cell()
    yf = yot - fh - .5
    # the CMFB's phase lines in met3 over its columns' top rows
    ymb = {n: yf + fh - 1.0 - .67 * k for k, n in enumerate(TOP_BUS[:6])}
    ups = [("cmfb_" + n if n in TOP_BUS else n, x, yf + ra[n][0], yf + ra[n][1])
           for sp_, ra in ((fsa, fra), (fsb, frb)) for n, x in sp_.items() if n in BOT_BUS or n in TOP_BUS]
    xf = xk + 1.0
    while any(busy(n, xf + x, a, bus_y(n)) for (n, x, a, b) in ups):   # clear of the columns' spines
        xf += .05
    xf = gs(xf)
    top.insert(db.CellInstArray(fc.cell_index(), db.Trans(g(xf), g(yf))))
    spines += [(n, xf + x, a, b) for (n, x, a, b) in ups]
    # the CMFB's phases: risers at the far right from the phase bus down to the CMFB's
    xrise = max(x for (_, x, _, _) in spines) + 1.0
    xport = xleft - 3.0                           # the ports' labels: at the left
    for k, n in enumerate(TOP_BUS[:6]):
        x = xrise + .42 * k
        spines.append((n, x, ymb[n], ytb[n]))
        spines.append(("cmfb_" + n, x, ymb[n], ymb[n]))
    # each spine to its bus track
    tracks = {}
    for (n, x, ylo, yhi) in spines:
        if n.startswith("cmfb_"):
            yt, n = ymb[n[5:]], "cmfb_" + n[5:]
        elif n in ytb:
            yt = ytb[n]
        elif n in ybb:
            yt = ybb[n]
        elif n == "vdd_col":
            yt = yvc
        else:
            continue
        rect(top, "met2", x - .14, min(yt, ylo) - .2, x + .14, max(yt, yhi) + .2)
        if not any(abs(x - xx) < .4 and abs(yt - yy) < .4 for (xx, yy) in strap_vias):
            rect(top, "via2", x - .1, yt - .1, x + .1, yt + .1)     # (none where a strap's is)
        tracks.setdefault((n, yt), []).append(x)
        segs.append((n.replace("cmfb_", "").replace("vdd_col", "vdd"), x, min(yt, ylo) - .2, max(yt, yhi) + .2))
    # the columns' vdd line down to the bottom bus's vdd, left of the lines' ends at xport; the
    # line as far beyond side n's outer column as beyond side p's (their plates' spines cross it
    # alike)
    xj = xport - .4
    rect(top, "met2", xj - .14, ybb["vdd"] - .2, xj + .14, yvc + .2)
    for (n, yt) in (("vdd_col", yvc), ("vdd", ybb["vdd"])):
        rect(top, "via2", xj - .1, yt - .1, xj + .1, yt + .1)
        tracks[(n, yt)].append(xj)
    tracks[("vdd_col", yvc)].append(colx["c_n"][1] + colx["c_p"][0] - xj)
    segs.append(("vdd", xj, ybb["vdd"] - .2, yvc + .2))
    # no two met2 verticals of different nets closer than 0.42 um where they overlap (the wide
    # supply straps counted as their edges)
    segs += [("vdd", xv - .9 + .14, dy, ybb["vdd"]), ("vdd", xv + .3 - .14, dy, ybb["vdd"])]
    segs += [(n, x + d, a, b) for (n, x, a, b) in vss_straps for d in (-.16, .16)]
    segs.sort(key=lambda t: t[1])
    for i, (n, x, a, b) in enumerate(segs):
        for (m, x2, a2, b2) in segs[i + 1:]:
            if x2 - x >= .415:
                break
            if (m != n or abs(x2 - x) > .001) and a < b2 + .2 and a2 < b + .2 and \
                    not (m == n == "vss" and abs(x2 - x) < .33) and not (m == n == "vdd"):
                raise ValueError("met2 of %s at x %.3f (%.2f..%.2f) meets %s at x %.3f (%.2f..%.2f)" % (n, x, a, b, m, x2, a2, b2))
    for (n, yt), xs_ in tracks.items():
        x1, x2 = min(xs_) - .3, max(xs_) + .3
        if n in PORTS:
            x1 = min(x1, xport)
        h = bw.get(n, .37) / 2 if n in ybb and abs(ybb[n] - yt) < 1e-6 else .185
        rect(top, "met3", x1, yt - h, x2, yt + h)
        if n in PORTS:
            label(top, "met3", x1 + .3, yt, n)
    # ports with no device in the section (the complements of e and r): a labelled stub
    for k, n in enumerate(("e0b", "e1b", "e2b", "r0b", "r1b", "r2b")):
        yt = max(ytb.values()) - .67 * k
        rect(top, "met3", xport - 2.0, yt - .185, xport - 1.0, yt + .185)
        rect(top, "via2", xport - 1.3, yt - .1, xport - 1.1, yt + .1)
        rect(top, "met2", xport - 1.385, yt - .185, xport - 1.015, yt + .185)
        label(top, "met3", xport - 1.7, yt, n)
    return top


CELLS = {   # the section's blocks alone, each with its ports labelled (for their own checks)
    "caparray": array_cell,
    "ota": lambda: (lambda r: (r[0], r[3]))(ota_cell()),
    "cmfb": lambda: (lambda r: (r[0], {n: [("met2", x - .14, r[3] - .3, x + .14, r[3])
                                           for x in (r[1].get(n), r[2].get(n)) if x is not None]
                                       for n in "outp outn cmc vcm vbn p0 p0b p1 p1b p2 p2b vdd vss".split()}))(
        cmfb_cell()),
}
for _a in "abc":
    for _s in "pn":
        CELLS["sw_%s_%s" % (_a, _s)] = (lambda a, s: lambda: (lambda r: (r[0], {
            n: [("met2", x - .14, r[4][n][0], x + .14, r[4][n][0] + .3)] for n, x in r[1].items()}))(
            array_column(a, s)))(_a, _s)


def write_one(name, out):
    """one block alone, with its ports labelled (for its own DRC and LVS)"""
    c, pins = CELLS[name]()
    for p, where in pins.items():
        if p == "vss_shield":           # the bands' shields reach vss only in the section
            continue
        for lay, x1, y1, x2, y2 in where:
            label(c, lay, (x1 + x2) / 2, (y1 + y2) / 2, p)
    ly.write(out)


def main():
    top = section_cell()
    out = os.path.join(ROOT, "build", "layout", "section.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print("section: %.1f x %.1f um = %.0f um2 -> %s" % (b.width(), b.height(), b.width() * b.height(), out))
    # a small picture of it, every layer in KLayout's default colours
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(out, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    png = os.path.join(ROOT, "layout", "section.png")
    view.save_image(png, 900, int(900 * b.height() / b.width()))
    print("picture -> %s" % png)


if __name__ == "__main__":
    if len(sys.argv) == 3:
        write_one(sys.argv[1], sys.argv[2])
    else:
        main()
