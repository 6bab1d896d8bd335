"""Layouts of cp and ea into build/gds/."""
import os
import sys

import gdstk

# ---- sizes from the schematic ----
N_UNIT = dict(w=4, l=10)         # NMOS mirror unit nfet_01v8
P_UNIT = dict(w=12, l=3.5)       # PMOS mirror unit pfet_01v8_lvt
N_SW = dict(w=2, l=0.5)          # NMOS switch unit, threshold sigma (docs/design-notes.md, Contribution table at ss_cold)
P_SW = dict(w=2, l=0.15)         # PMOS switch unit
RZ = dict(w=1, l=16)             # cp Rz
RREF = dict(w=0.5, l=21.6, n=5)  # cp Rref, 108 um in all
CC = dict(w=45, l=45)            # cp Cc
RF = dict(w=0.5, l=17, n=9)      # ea Rf, 153 um in all
CF = dict(w=40, l=40)            # ea Cf
PAIR = dict(w=5, l=1)            # ea pair unit, two a device

# ---- unit orders, d a dummy ----
# NMOS array, D DN, R replica, B ibias diode, P bias
N_COUNT = dict(D=20, R=10, B=4, P=2)
# The NMOS units stand as columns (gate length upright), two units a column about one shared
# drain, so that each source's drains lie on one line and its strap is one short metal-2 run.
# Column order, mirrored about the centre R: a common centroid in x for D, R and B (each column
# is its own centroid in y). P (the 5 uA bias) takes one end and a dummy the other.
N_HALF = "PDRDBDRDD"
N_COLS = "d" + N_HALF + "R" + N_HALF[::-1].replace("P", "d") + "d"
# PMOS row, U UP, R replica
P_ROW = "d" + "URUURUU" + "R" + "UURUURU" + "d"
# ea input pairs, A inp, B innf
PAIR_ROW = "dABBAd"

# ---- sky130 layers ----
LY = dict(diff=(65, 20), tap=(65, 44), nwell=(64, 20), poly=(66, 20), licon=(66, 44),
          li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44),
          m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
          lvtn=(125, 44), npc=(95, 20), polyres=(66, 13), rpm=(86, 20))
PIN3, TXT3 = (70, 16), (70, 5)

G = 0.005
TRACK_W, TRACK_P = 0.3, 0.6      # metal-2 tracks
SPINE_W, SPINE_P = 0.4, 1.0      # metal-3 spines


def snap(v):
    return round(round(v / G) * G, 3)


def rect(c, layer, x0, y0, x1, y1):
    c.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                          layer=LY[layer][0], datatype=LY[layer][1]))


def array(n, size, space, start):
    """positions of n cuts of size from start"""
    return [start + i * (size + space) for i in range(n)]


def fit(span, size, space):
    return max(1, int((span + space) // (size + space)))


def cuts(c, layer, x0, y0, x1, y1, size, space):
    """a centred grid of square cuts inside the box"""
    nx, ny = fit(x1 - x0, size, space), fit(y1 - y0, size, space)
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for x in array(nx, size, space, sx):
        for y in array(ny, size, space, sy):
            rect(c, layer, x, y, x + size, y + size)


class Elem:
    """one placed thing: shapes at its own origin, terminals (x, y, net, 'up' or 'dn')"""

    def __init__(self, implant=None, lvt=False, well=False):
        self.c = gdstk.Cell("tmp")
        self.terms = []
        self.implant, self.lvt, self.well = implant, lvt, well
        self.w = 0.0      # diffusion height, for implants and wells
        self.tap = None

    def bbox(self):
        return self.c.bounding_box()


# ---- unit device ----
def mos(kind, w, l, sd, g, lvt=False, s=None, part=None):
    """One diffusion with gate g[i] between nodes sd[i] and sd[i + 1]. part = (nets, span): the
    contacts of those nets cover only the lowest span um (less li and metal beside the gates)."""
    e = Elem(implant="nsdm" if kind == "n" else "psdm", lvt=lvt, well=(kind == "p"))
    e.w = w
    c = e.c
    s = s or (0.29 if l >= 0.35 else 0.40)    # wider source/drain at l = 0.15 so heads clear
    n = len(g)
    rect(c, "diff", 0, 0, n * l + (n + 1) * s, w)
    nl = fit(w - 0.12, 0.17, 0.17)
    ly0 = (w - (nl * 0.17 + (nl - 1) * 0.17)) / 2
    nm = fit(w - 0.12, 0.17, 0.19)
    my0 = (w - (nm * 0.17 + (nm - 1) * 0.19)) / 2
    for i in range(n + 1):
        xc = i * (s + l) + s / 2
        top = part[1] if part and sd[i] in part[0] else w
        lc = [y for y in array(nl, 0.17, 0.17, ly0) if y + 0.17 <= top - ly0]
        mc = [y for y in array(nm, 0.17, 0.19, my0) if y + 0.17 <= top - my0]
        for y in lc:
            rect(c, "licon", xc - 0.085, y, xc + 0.085, y + 0.17)
        for y in mc:
            rect(c, "mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
        rect(c, "li", xc - 0.085, min(ly0, my0) - 0.08, xc + 0.085, max(lc[-1], mc[-1]) + 0.25)
        rect(c, "m1", xc - 0.115, my0 - 0.06, xc + 0.115, mc[-1] + 0.17 + 0.06)
        e.terms.append((xc, my0 - 0.06, sd[i], "dn"))
    hx = []
    w0 = w + (0.045 if kind == "p" else 0)     # poly contact to p+ diffusion 0.235
    for j in range(n):
        x0 = s + j * (s + l)
        x1, xc = x0 + l, x0 + l / 2
        h0, h1 = min(x0, xc - 0.165), max(x1, xc + 0.165)
        rect(c, "poly", x0, -0.13, x1, w)
        rect(c, "poly", x0, w, x1, w0 + 0.11)
        rect(c, "poly", h0, w0 + 0.11, h1, w0 + 0.44)
        for x in array(fit(h1 - h0 - 0.16, 0.17, 0.17), 0.17, 0.17,
                       xc - (fit(h1 - h0 - 0.16, 0.17, 0.17) * 0.34 - 0.17) / 2):
            rect(c, "licon", x, w0 + 0.19, x + 0.17, w0 + 0.36)
        nmc = fit(h1 - h0 - 0.16, 0.17, 0.19)
        mx = array(nmc, 0.17, 0.19, xc - (nmc * 0.36 - 0.19) / 2)
        for x in mx:
            rect(c, "mcon", x, w0 + 0.19, x + 0.17, w0 + 0.36)
        rect(c, "li", h0, w0 + 0.19, h1, w0 + 0.36)
        rect(c, "m1", min(mx[0] - 0.06, xc - 0.145), w0 + 0.16, max(mx[-1] + 0.23, xc + 0.145), w0 + 0.39)
        hx += [h0, h1]
        e.terms.append((xc, w0 + 0.39, g[j], "up"))
    rect(c, "npc", hx[0] - 0.05, w0 + 0.09, hx[-1] + 0.05, w0 + 0.46)
    return e


def tap(net, kind, w):
    """substrate (kind n: p+ in the p-substrate) or n-well (kind p: n+ in the well) tie"""
    e = Elem(implant="psdm" if kind == "n" else "nsdm", well=(kind == "p"))
    e.w, e.tap = w, kind
    c = e.c
    rect(e.c, "tap", 0, 0, 0.41, w)
    nl = fit(w - 0.12, 0.17, 0.17)
    ly0 = (w - (nl * 0.34 - 0.17)) / 2
    for y in array(nl, 0.17, 0.17, ly0):
        rect(c, "licon", 0.12, y, 0.29, y + 0.17)
    nm = fit(w - 0.12, 0.17, 0.19)
    my0 = (w - (nm * 0.36 - 0.19)) / 2
    for y in array(nm, 0.17, 0.19, my0):
        rect(c, "mcon", 0.12, y, 0.29, y + 0.17)
    rect(c, "li", 0.12, min(0, ly0 - 0.08), 0.29, max(w, w - ly0 + 0.08))
    rect(c, "m1", 0.09, my0 - 0.06, 0.32, w - my0 + 0.06)
    e.terms.append((0.205, my0 - 0.06, net, "dn"))
    return e


# ---- res_high_po ----
def hipo(w, l, n, a, b):
    """n segments of w x l in series, joined in li alternately at top and bottom."""
    e = Elem()
    c = e.c
    head, gap = 2.08, 1.0
    top = l + 2 * head
    nl = fit(w - 0.16, 0.19, 0.17)
    for k in range(n):
        x0 = k * (w + gap)
        rect(c, "poly", x0, 0, x0 + w, top)
        rect(c, "polyres", x0, head, x0 + w, head + l)
        for y0 in (0, head + l):
            lic0 = y0 + (0.08 if y0 == 0 else 0)
            for x in array(nl, 0.19, 0.17, x0 + (w - (nl * 0.36 - 0.17)) / 2):
                rect(c, "licon", x, lic0, x + 0.19, lic0 + 2.0)
            rect(c, "li", x0, y0, x0 + w, y0 + head)
            mx0, mx1 = x0 + 0.05, x0 + w - 0.05
            nmc = fit(mx1 - mx0 - 0.06, 0.17, 0.19)
            for x in array(nmc, 0.17, 0.19, x0 + (w - (nmc * 0.36 - 0.19)) / 2):
                for y in array(5, 0.17, 0.19, y0 + 0.18):
                    rect(c, "mcon", x, y, x + 0.17, y + 0.17)
            rect(c, "m1", mx0, y0 + 0.03, mx1, y0 + head - 0.03)
        if k < n - 1:    # join to the next segment
            y0 = head + l if k % 2 == 0 else 0
            rect(c, "li", x0 + w / 2, y0, x0 + w + gap + w / 2, y0 + head)
    xa = w / 2
    xb = (n - 1) * (w + gap) + w / 2
    e.terms.append((xa, 0.03, a, "dn"))
    e.terms.append((xb, top - 0.03, b, "up") if n % 2 else (xb, 0.03, b, "dn"))
    x1 = (n - 1) * (w + gap) + w
    rect(c, "rpm", -0.2, -0.2, x1 + 0.2, top + 0.2)
    rect(c, "psdm", -0.11, -0.11, x1 + 0.11, top + 0.11)
    rect(c, "npc", -0.095, -0.095, x1 + 0.095, top + 0.095)
    return e


# ---- cap_mim_m3_1 ----
def mim(w, l, top, bot):
    """Bottom plate metal 3, top plate capm, via3 and metal 4, both taken down to metal 1."""
    e = Elem()
    c = e.c
    y0 = 2.6                                  # plate's lower edge, taps below
    rect(c, "m3", 0, y0, w + 0.4, y0 + l + 0.4)
    rect(c, "capm", 0.2, y0 + 0.2, w + 0.2, y0 + l + 0.2)
    rect(c, "m4", 0.4, y0 + 0.4, w, y0 + l)
    cuts(c, "via3", 0.6, y0 + 0.6, w - 0.2, y0 + l - 0.2, 0.2, 1.8)
    xb, xt = 1.0, 3.0
    rect(c, "m3", xb - 0.3, 0, xb + 0.3, y0 + 0.1)          # bottom plate tap
    rect(c, "m3", xt - 0.3, 0, xt + 0.3, 0.6)               # top plate tap via metal 4
    rect(c, "m4", xt - 0.3, 0, xt + 0.3, y0 + 0.5)
    rect(c, "via3", xt - 0.1, 0.2, xt + 0.1, 0.4)
    for x, net in ((xb, bot), (xt, top)):
        rect(c, "via2", x - 0.1, 0.2, x + 0.1, 0.4)
        rect(c, "m2", x - 0.185, 0.05, x + 0.185, 0.55)
        rect(c, "via", x - 0.075, 0.225, x + 0.075, 0.375)
        rect(c, "m1", x - 0.16, 0.14, x + 0.16, 0.46)
        e.terms.append((x, 0.14, net, "dn"))
    return e


# ---- NMOS mirror bank ----
def nbank(cols, drain, w, l, straps, outs):
    """Columns of two n-units (gate length upright) about a shared drain; one poly gate strip for
    each unit row across the active columns, with contact heads at its left end, tied to the
    ibias strap. The dummies at the ends ("d", drain vss) have strips of their own tied to vss.
    Each drain net gets one metal-2 strap at straps[net] (dy from the drain line) and leaves at
    the bank's left edge at outs[net] (x), upwards; ties above and below."""
    e = Elem()
    c = e.c
    s, gx = 0.29, 0.5                 # source/drain length; column gap (the drains' m1 0.61 apart)
    hg = 1.0                          # gap before the first active column, for its gate heads
    act = [i for i, u in enumerate(cols) if u != "d"]
    assert act == list(range(act[0], act[-1] + 1)), "dummies only at the ends"
    xs, x = [], 0.0
    for i in range(len(cols)):
        x += hg if i == act[0] else (gx if i else 0)
        xs.append(x)
        x += w
    h = 3 * s + 2 * l                 # column height: source, gate, drain, gate, source
    x1 = xs[-1] + w                   # right edge of the last diffusion
    nl = fit(w - 0.12, 0.17, 0.17)
    lx0 = (w - (nl * 0.34 - 0.17)) / 2
    nm = fit(w - 0.12, 0.17, 0.19)
    mx0 = (w - (nm * 0.36 - 0.19)) / 2
    yd = s + l + s / 2                # drain line
    rows = (s / 2, yd, h - s / 2)     # source, drain, source contact rows
    for x0, u in zip(xs, cols):
        rect(c, "diff", x0, 0, x0 + w, h)
        for yc in rows:
            cuts(c, "licon", x0 + 0.06, yc - 0.085, x0 + w - 0.06, yc + 0.085, 0.17, 0.17)
            cuts(c, "mcon", x0 + 0.06, yc - 0.085, x0 + w - 0.06, yc + 0.085, 0.17, 0.19)
            rect(c, "li", x0 + min(lx0, mx0) - 0.08, yc - 0.085, x0 + w - min(lx0, mx0) + 0.08, yc + 0.085)
            rect(c, "m1", x0 + mx0 - 0.06, yc - 0.115, x0 + w - mx0 + 0.06, yc + 0.115)
        xc = x0 + w / 2
        net = drain[u]
        if net == "vss":              # a dummy's drain up to the source rail
            rect(c, "m1", xc - 0.115, yd, xc + 0.115, h - s / 2)
        else:                         # drain stub to its strap
            ys = yd + straps[net]
            rect(c, "m1", xc - 0.115, min(yd, ys), xc + 0.115, max(yd, ys))
            rect(c, "m1", xc - 0.13, ys - 0.16, xc + 0.13, ys + 0.16)
            rect(c, "via", xc - 0.075, ys - 0.075, xc + 0.075, ys + 0.075)

    def strips(p0, p1, hx):
        """gate strips from p0 to p1 with contact heads at hx (licon 0.21 from the diffusion)"""
        for g0 in (s, 2 * s + l):
            rect(c, "poly", p0, g0, p1, g0 + l)
            cuts(c, "licon", hx, g0 + 0.08, hx + 0.17, g0 + l - 0.08, 0.17, 0.17)
            rect(c, "li", hx, g0 + 0.05, hx + 0.17, g0 + l - 0.05)
            cuts(c, "mcon", hx, g0 + 0.4, hx + 0.17, g0 + l - 0.4, 0.17, 0.19)   # clear of the source rails
            rect(c, "npc", hx - 0.1, g0 + 0.02, hx + 0.27, g0 + l - 0.02)
        return hx + 0.085
    a0, a1 = xs[act[0]], xs[act[-1]] + w
    hc = strips(a0 - 0.46, a1 + 0.13, a0 - 0.38)
    rect(c, "m1", hc - 0.115, s + 0.34, hc + 0.115, h - s - 0.34)     # both heads, one bar
    gi = yd + straps["ibias"]                                          # the bar onto ibias
    rect(c, "m1", hc - 0.13, gi - 0.16, hc + 0.13, gi + 0.16)
    rect(c, "via", hc - 0.075, gi - 0.075, hc + 0.075, gi + 0.075)
    # the dummies' strips: heads at the cell's ends, bars on the vss rails
    hl = strips(-0.46, xs[act[0] - 1] + w + 0.13, -0.38) if act[0] else None
    hr = strips(xs[act[-1] + 1] - 0.13, x1 + 0.46, x1 + 0.21) if act[-1] < len(cols) - 1 else None
    # straps: from the leftmost of the net's columns and its exit to the rightmost
    for net, dy in straps.items():
        xn = [x0 + w / 2 for x0, u in zip(xs, cols) if drain[u] == net] + [outs[net], hc]
        ys = yd + dy
        rect(c, "m2", min(xn) - 0.3, ys - 0.15, max(xn) + 0.3, ys + 0.15)
        xo = outs[net]
        rect(c, "m1", xo - 0.13, ys - 0.16, xo + 0.13, ys + 0.16)
        rect(c, "via", xo - 0.075, ys - 0.075, xo + 0.075, ys + 0.075)
        e.terms.append((xo, ys, net, "up"))
    # ties 0.55 from the diffusion above and below, joined to the source rails by metal 1
    r0x = hl - 0.115 if hl else mx0 - 0.06
    for t0, r0, r1 in ((-1.05, -0.945, s / 2 + 0.115), (h + 0.55, h - s / 2 - 0.115, h + 0.945)):
        rect(c, "tap", 0, t0, x1, t0 + 0.5)
        rect(c, "psdm", -0.125, t0 - 0.125, x1 + 0.125, t0 + 0.625)
        cuts(c, "licon", 0.12, t0 + 0.165, x1 - 0.12, t0 + 0.335, 0.17, 0.17)
        rect(c, "li", 0.04, t0 + 0.165, x1 - 0.04, t0 + 0.335)
        cuts(c, "mcon", 0.12, t0 + 0.165, x1 - 0.12, t0 + 0.335, 0.17, 0.19)
        rect(c, "m1", r0x, r0, x1 - mx0 + 0.06, r1)
    if hl:
        rect(c, "m1", hl - 0.115, -0.945, hl + 0.115, h + 0.945)
    rect(c, "m1", x1 - mx0 - 0.17, -0.945, (hr + 0.115) if hr else x1 - mx0 + 0.06, h + 0.945)
    rect(c, "nsdm", -0.125, -0.125, x1 + 0.125, h + 0.125)
    # vss leaves at the lower left, downwards
    rect(c, "m1", -1.5, -0.945, mx0, -0.6)
    e.terms.append((-1.2, -0.945, "vss", "dn"))
    return e


# ---- rows, channels and spines ----
def build(name, rows, ports, first=()):
    """The cell from rows of (gap, [Elem, ...]), top to bottom. Nets in first take the tracks
    nearest their rows and the spines nearest the cell (the sources' drains: short and apart)."""
    cell = gdstk.Cell(name)
    # track order: first, then ports, then the rest; an empty track after each of first
    order = {n: i for i, n in enumerate(ports)}
    order.update({n: i - len(first) for i, n in enumerate(first)})

    def key(n):
        return (order.get(n, 99), n)

    def slots(nets):
        """net -> track index in a channel, and the channel's track count"""
        k, at = 0, {}
        for n in sorted(nets, key=key):
            at[n] = k
            k += 2 if n in first else 1
        return at, max(at.values(), default=-1) + 1
    y = 0.0
    spine_y = {}        # net -> list of via2 y
    placed = []
    for gap, elems in rows:
        xs, x = [], 0.0
        for e in elems:
            (bx0, _), (bx1, _) = e.bbox()
            xs.append(x - bx0)
            x += bx1 - bx0 + gap
        top = max(e.bbox()[1][1] for e in elems)
        bot = min(e.bbox()[0][1] for e in elems)
        up = {t[2] for e in elems for t in e.terms if t[3] == "up"}
        dn = {t[2] for e in elems for t in e.terms if t[3] == "dn"}
        ych_top = y
        base = y - 1.2 - TRACK_P * slots(up)[1] - top     # diffusion bottom of this row
        placed.append((base, gap, elems, xs, up, dn, ych_top))
        y = base + bot - 1.2 - TRACK_P * slots(dn)[1]
        y -= 0.8
    tracks = []         # (net, y, [x...])
    for base, gap, elems, xs, up, dn, ych_top in placed:
        for dirn, nets in (("up", up), ("dn", dn)):
            for net, k in slots(nets)[0].items():
                ty = (ych_top - 0.6 - k * TRACK_P) if dirn == "up" else (base - 1.4 - k * TRACK_P)
                pts = []
                for e, ex in zip(elems, xs):
                    for tx, tyy, tn, td in e.terms:
                        if tn == net and td == dirn:
                            pts.append((ex + tx, base + tyy))
                tracks.append((net, snap(ty), pts))
    count = {}
    for net, ty, pts in tracks:
        count[net] = count.get(net, 0) + 1
    spined = [n for n in sorted(count, key=key) if count[n] > 1 or n in ports]
    sx = {n: -1.5 - i * SPINE_P for i, n in enumerate(spined)}
    # rows, implants, wells, lvt
    for base, gap, elems, xs, up, dn, ych_top in placed:
        for e, ex in zip(elems, xs):
            for p in e.c.polygons:
                cell.add(p.copy().translate(ex, base))
            (bx0, _), (bx1, _) = e.bbox()
            x0, x1 = ex + bx0 - gap / 2, ex + bx1 + gap / 2
            if e.implant:
                rect(cell, e.implant, x0, base - (1.175 if e.tap else 0.125), x1, base + e.w + 0.125)
            if e.lvt:
                rect(cell, "lvtn", x0, base - 0.18, x1, base + e.w + 0.18)
        taps = [(e, ex) for e, ex in zip(elems, xs) if e.tap]
        if taps:    # tie strip under the row, every diffusion within 15 um of a tap
            tx0 = taps[0][1] + taps[0][0].bbox()[0][0]
            tx1 = taps[-1][1] + taps[-1][0].bbox()[1][0]
            rect(cell, "tap", tx0, base - 1.05, tx1, base - 0.55)
            rect(cell, "psdm" if taps[0][0].tap == "n" else "nsdm", tx0 - 0.125, base - 1.175,
                 tx1 + 0.125, base - 0.425)
            nl = fit(tx1 - tx0 - 0.24, 0.17, 0.17)
            lx0 = tx0 + (tx1 - tx0 - (nl * 0.34 - 0.17)) / 2
            for x in array(nl, 0.17, 0.17, lx0):
                rect(cell, "licon", x, base - 0.885, x + 0.17, base - 0.715)
            rect(cell, "li", tx0 + 0.04, base - 0.885, tx1 - 0.04, base - 0.715)
            for e, ex in taps:
                xc = ex + e.terms[0][0]
                rect(cell, "mcon", xc - 0.085, base - 0.885, xc + 0.085, base - 0.715)
        wells = [(ex + e.bbox()[0][0], ex + e.bbox()[1][0], e.w) for e, ex in zip(elems, xs) if e.well]
        if wells:
            rect(cell, "nwell", wells[0][0] - 0.4, base - 1.4, wells[-1][1] + 0.4,
                 base + max(w for _, _, w in wells) + 0.4)
    # tracks, stubs, vias, spines
    for net, ty, pts in tracks:
        xl = [p[0] for p in pts] + ([sx[net]] if net in sx else [])
        rect(cell, "m2", min(xl) - 0.3, ty - TRACK_W / 2, max(xl) + 0.3, ty + TRACK_W / 2)
        for px, py in pts:
            rect(cell, "m1", px - 0.115, min(py, ty), px + 0.115, max(py, ty))
            rect(cell, "m1", px - 0.13, ty - 0.16, px + 0.13, ty + 0.16)
            rect(cell, "via", px - 0.075, ty - 0.075, px + 0.075, ty + 0.075)
        if net in sx:
            rect(cell, "via2", sx[net] - 0.1, ty - 0.1, sx[net] + 0.1, ty + 0.1)
            spine_y.setdefault(net, []).append(ty)
    for net, ys in spine_y.items():
        x = sx[net]
        y0, y1 = min(ys) - 0.2, max(ys) + 0.2
        if y1 - y0 < 2:
            y1 = y0 + 2
        rect(cell, "m3", x - SPINE_W / 2, y0, x + SPINE_W / 2, y1)
        if net in ports:
            yl = y1 - 1.0
            cell.add(gdstk.rectangle((snap(x - SPINE_W / 2), snap(yl - 0.5)),
                                     (snap(x + SPINE_W / 2), snap(yl + 0.5)), layer=PIN3[0], datatype=PIN3[1]))
            cell.add(gdstk.Label(net, (snap(x), snap(yl)), layer=TXT3[0], texttype=TXT3[1]))
    missing = [p for p in ports if p not in sx]
    if missing:
        sys.exit(f"{name}: ports with no terminal: {missing}")
    return cell


def cp():
    n = lambda sd, g, w=N_UNIT["w"], l=N_UNIT["l"], lvt=False: mos("n", w, l, sd, g, lvt)
    p = lambda sd, g, w=P_UNIT["w"], l=P_UNIT["l"], lvt=True, part=None: mos("p", w, l, sd, g, lvt, part=part)
    pdrain = dict(U="pd", R="pr")
    # The drains of the UP and replica units are contacted over their lowest 4 of 12 um, next to
    # their strap: the li and metal beside the gates were a third of pd's wiring (vgp and the well).
    PART = (("pd", "pr"), 4.0)
    ndrain = dict(D="nd", R="nr", B="ibias", P="vbpc")
    # Two neighbouring units of one source share a drain (six pd drains for ten UP units); a single
    # unit's drain faces the row's centre.
    prow, i = [tap("vdda", "p", P_UNIT["w"])], 0
    while i < len(P_ROW):
        u = P_ROW[i]
        if u == "d":
            prow.append(p(["vdda", "vdda"], ["vdda"]))
        elif P_ROW[i:i + 2] == u + u:
            prow.append(p(["vdda", pdrain[u], "vdda"], ["vgp", "vgp"], part=PART))
            i += 1
        else:
            sd = ["vdda", pdrain[u]]
            prow.append(p(sd if i < len(P_ROW) // 2 else sd[::-1], ["vgp"], part=PART))
        i += 1
    prow += [tap("vdda", "p", P_UNIT["w"])]
    for u, k in N_COUNT.items():
        assert 2 * N_COLS.count(u) == k, u
    # straps 1 um either side of the drain line for nd and nr (1.7 um of space to the next),
    # ibias and vbpc 4 um out; exits at the left edge, 0.7 um apart
    bank = nbank(N_COLS, dict(ndrain, d="vss"), N_UNIT["w"], N_UNIT["l"],
                 straps=dict(nd=1.0, nr=-1.0, ibias=4.0, vbpc=-4.0),
                 outs=dict(nd=-1.2, nr=-1.9, vbpc=-2.6, ibias=-3.3))
    ws, ls = P_SW["w"], P_SW["l"]
    psw = [tap("vdda", "p", ws),
           mos("p", ws, ls, ["vc", "pu1", "pd", "pu1", "vc"], ["vss", "upb", "upb", "vss"]),
           mos("p", ws, ls, ["rep", "pu2", "pd", "pu2", "rep"], ["vss", "up", "up", "vss"]),
           mos("p", ws, ls, ["pr", "pr1", "rep"], ["vss", "vss"]),
           tap("vdda", "p", ws)]
    ws, ls = N_SW["w"], N_SW["l"]
    nsw = [tap("vss", "n", ws),
           mos("n", ws, ls, ["vc", "nd1", "nd", "nd1", "vc"], ["vdda", "dn", "dn", "vdda"]),
           mos("n", ws, ls, ["rep", "nd2", "nd", "nd2", "rep"], ["vdda", "dnb", "dnb", "vdda"]),
           mos("n", ws, ls, ["nr", "nr1", "rep"], ["vdda", "vdda"]),
           tap("vss", "n", ws)]
    # bias PMOS and start-up
    # The floor source is two fingers of 10 um so that no diffusion lies 15 um from the row's tie.
    pbias = [tap("vdda", "p", 4),
             p(["vdda", "vbpc"], ["vbpc"], 2, 2), p(["vdda", "ib_ea"], ["vbpc"], 2, 2),
             p(["vdda", "vref"], ["vbpc"], 2, 2), p(["vdda", "cs"], ["vbpc"], 2, 2),
             p(["vdda", "lk"], ["vbpc"], 1, 2),
             p(["c1", "cs", "vss"], ["vc", "vref"], 4, 1),
             p(["vdda", "nf1", "vdda"], ["vbpc", "vbpc"], 10, 2),
             p(["nf1", "nf2"], ["fg"], 4, 0.35),
             p(["vdda", "vdda"], ["upb"], 4, 0.35),                          # upb's dummy load
             p(["vdda", "en"], ["lk"], 1, 0.5, lvt=False),
             p(["upb", "fg"], ["lk"], 1, 0.35),                              # fg pass
             p(["fg", "vdda", "nf2"], ["en", "en"], 1, 0.15, lvt=False),    # fg pull-up, nf2 keeper
             tap("vdda", "p", 4)]
    nstart = [tap("vss", "n", 4),
              n(["c1", "vss", "lk"], ["c1", "c1"], 1, 2), n(["vss", "en"], ["lk"], 1, 0.5),
              n(["nf2", "vc"], ["en"], 4, 0.15),
              tap("vss", "n", 4)]
    pas = [hipo(RZ["w"], RZ["l"], 1, "rep", "nz"), hipo(RREF["w"], RREF["l"], RREF["n"], "vss", "vref"),
           mim(CC["w"], CC["l"], "nz", "vgp")]
    # each switch row right against its source array: pd, nd and nr go one row down or up
    rows = [(0.6, prow), (1.0, psw), (1.0, pbias), (1.5, pas), (1.0, nsw), (0.6, [bank]), (1.0, nstart)]
    return build("cp", rows, "up upb dn dnb vc rep vgp ibias ib_ea vdda vss".split(),
                 first="nd pd nr pr".split())


def ea():
    pw, pl = PAIR["w"], PAIR["l"]
    ppair = dict(A=["ga", "inp"], B=["gb", "innf"])
    npair = dict(A=["fa", "inp"], B=["fb", "innf"])
    prow = [tap("vdda", "p", pw)]
    prow += [mos("p", pw, pl, ["vdda", "vdda"], ["vdda"], True) if u == "d" else
             mos("p", pw, pl, ["tp", ppair[u][0]], [ppair[u][1]], True) for u in PAIR_ROW]
    prow += [tap("vdda", "p", pw)]
    nrow = [tap("vss", "n", pw)]
    nrow += [mos("n", pw, pl, ["vss", "vss"], ["vss"], True) if u == "d" else
             mos("n", pw, pl, ["tn", npair[u][0]], [npair[u][1]], True) for u in PAIR_ROW]
    nrow += [tap("vss", "n", pw)]
    p = lambda sd, g, w, l: mos("p", w, l, sd, g, True)
    n = lambda sd, g, w, l: mos("n", w, l, sd, g)
    pfold = [tap("vdda", "p", 4),
             p(["vdda", "vbp"], ["vbp"], 4, 2), p(["vdda", "tp"], ["vbp"], 4, 2),
             p(["vdda", "vcn"], ["vbp"], 4, 2), p(["vdda", "vcp"], ["vcp"], 1, 4),
             p(["vdda", "fa"], ["vbp"], 8, 2), p(["vdda", "fb"], ["vbp"], 8, 2),
             p(["fa", "xa"], ["vcp"], 4, 1), p(["fb", "out"], ["vcp"], 4, 1),
             tap("vdda", "p", 4)]
    nfold = [tap("vss", "n", 4),
             n(["vss", "ib"], ["ib"], 4, 2), n(["vss", "tn"], ["ib"], 4, 2),
             n(["vss", "vbp"], ["ib"], 4, 2), n(["vss", "vcp"], ["ib"], 4, 2),
             n(["vss", "vcn"], ["vcn"], 1, 4),
             n(["vss", "ga"], ["xa"], 8, 2), n(["vss", "gb"], ["xa"], 8, 2),
             n(["ga", "xa"], ["vcn"], 4, 1), n(["gb", "out"], ["vcn"], 4, 1),
             tap("vss", "n", 4)]
    pas = [hipo(RF["w"], RF["l"], RF["n"], "inn", "innf"), mim(CF["w"], CF["l"], "innf", "vss")]
    rows = [(0.6, prow), (1.0, pfold), (1.5, pas), (1.0, nfold), (0.6, nrow)]
    return build("ea", rows, "inp inn out ib vdda vss".split())


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for make in (cp, ea):
        c = make()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(c)
        lib.write_gds(os.path.join(out, c.name + ".gds"))
        (x0, y0), (x1, y1) = c.bounding_box()
        print(f"{c.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
