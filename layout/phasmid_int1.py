"""phasmid_int1 layout"""
import datetime
import os
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

top = gdstk.Cell("phasmid_int1")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(layer, x, y, net):
    layer_number, texttype = TEXT[layer]
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cuts(layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in a box"""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# via stacks, each centred on (x, y)
def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via4(x, y):
    box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box("m4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    box("m5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def wire(layer, width, *points):
    """A wire as the straight segments between the points listed"""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        h = width / 2
        box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


# MOSFET of nf fingers: diffusion along x, gates along y, contacts in every column
def mos(x, yd, kind, w, l, nf, gate, columns, side="r"):
    """Draws the device with its left diffusion edge at x and bottom at yd. Returns the
    contact columns [(x, net)], the gate pad (x, y, net) and the right edge."""
    pitch = l + 0.29
    right = x + 0.29 + nf * pitch
    yt = yd + w
    box("diff", x, yd, right, yt)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x - 0.125, yd - 0.125, right + 0.125, yt + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x - 0.18, yd - 0.18, right + 0.18, yt + 0.18)
    bar0, bar1 = yt + 0.15, yt + 0.48
    cols = []
    for k in range(nf + 1):
        cx = x + 0.145 + k * pitch
        cuts("licon", cx - 0.085, yd + 0.06, cx + 0.085, yt - 0.06, 0.17, 0.17)
        box("li", cx - 0.085, yd - 0.03, cx + 0.085, yt + 0.03)
        cuts("mcon", cx - 0.085, yd + 0.06, cx + 0.085, yt - 0.06, 0.17, 0.19)
        cols.append((cx, columns[k]))
        if k < nf:
            box("poly", cx + 0.145, yd - 0.13, cx + 0.145 + l, bar1)
    # gate bar and its contact beyond the diffusion
    lx = right + 0.22 if side == "r" else x - 0.39
    px0, px1 = min(x + 0.29, lx - 0.08), max(right - 0.29, lx + 0.25)
    box("poly", px0, bar0, px1, bar1)
    ly = bar0 + 0.08
    box("licon", lx, ly, lx + 0.17, ly + 0.17)
    box("npc", lx - 0.1, ly - 0.1, lx + 0.27, ly + 0.27)
    gx, gy = lx + 0.085, ly + 0.085
    box("li", gx - 0.165, gy - 0.165, gx + 0.165, gy + 0.165)
    box("mcon", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
    box("m1", gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
    return cols, (gx, gy, gate), max(right, lx + 0.25), min(x, lx - 0.08)


class Row:
    """Devices side by side over one tap rail (the bulk), with a horizontal metal-2 track
    for each of their nets above them"""

    def __init__(self, x, y, rail, well):
        self.x0, self.y, self.rail, self.well = x, y, rail, well
        self.x = x + 0.8
        self.yr = y + 0.2
        self.yd = y + 0.9
        self.ytop = self.yd
        self.xmax = self.x
        self.pins = []          # (x, net, strap start, strap end)

    def add(self, kind, w, l, nf, gate, columns, side="r", gap=0.7):
        if side == "l":
            self.x += 0.47
        cols, (gx, gy, gnet), right, _ = mos(self.x, self.yd, kind, w, l, nf, gate, columns, side)
        for cx, net in cols:
            self.pins.append((cx, net, self.yd + 0.06, self.yd + w - 0.06))
        self.pins.append((gx, gnet, gy, gy))
        self.ytop = max(self.ytop, self.yd + w + 0.48)
        self.x = right + gap
        self.xmax = max(self.xmax, self.x)

    def skip(self, dx):
        self.x += dx

    def finish(self, taps=None, x1=None, like=None):
        """Draws the rail, the wells and the tracks; returns {net: track y}"""
        x1 = self.xmax + 0.1 if x1 is None else x1
        self.x1 = x1
        ptap = self.well == "p"
        yr = self.yr
        box("tap", self.x0, yr - 0.205, x1, yr + 0.205)
        box("psdm" if ptap else "nsdm", self.x0 - 0.125, yr - 0.33, x1 + 0.125, yr + 0.33)
        cuts("licon", self.x0 + 0.12, yr - 0.085, x1 - 0.12, yr + 0.085, 0.17, 0.17)
        box("li", self.x0 + 0.04, yr - 0.165, x1 - 0.04, yr + 0.165)
        cuts("mcon", self.x0 + 0.12, yr - 0.085, x1 - 0.12, yr + 0.085, 0.17, 0.19)
        box("m1", self.x0, yr - 0.2, x1, yr + 0.2)
        welltop = self.ytop - 0.18
        if self.ytop - self.yd > 7:
            # a second tap above tall devices, joined to the rail at both ends
            ya = self.ytop + 0.25
            box("tap", self.x0, ya, x1, ya + 0.41)
            box("psdm" if ptap else "nsdm", self.x0 - 0.125, ya - 0.125, x1 + 0.125, ya + 0.535)
            cuts("licon", self.x0 + 0.12, ya + 0.12, x1 - 0.12, ya + 0.29, 0.17, 0.17)
            box("li", self.x0 + 0.04, ya + 0.04, x1 - 0.04, ya + 0.37)
            for ex in (self.x0 + 0.25, x1 - 0.25):
                box("mcon", ex - 0.085, ya + 0.12, ex + 0.085, ya + 0.29)
                box("m1", ex - 0.15, yr, ex + 0.15, ya + 0.35)
            welltop = ya + 0.41
            self.ytop = ya + 0.6
        if not ptap:
            box("nwell", self.x0 - 0.3, self.y - 0.3, x1 + 0.3, welltop + 0.18)
        # each net's track spans its pins and the points where it steps up to metal 3;
        # nets whose spans are apart share a track
        taps = taps or {}
        self.span = {}
        for px, net, _, _ in self.pins:
            if net != self.rail:
                lo, hi = self.span.get(net, (px, px))
                self.span[net] = (min(lo, px), max(hi, px))
        for net, xs in taps.items():
            if net == self.rail:
                continue
            lo, hi = self.span.get(net, (xs[0], xs[0]))
            self.span[net] = (min([lo] + xs), max([hi] + xs))
        # mirror-image nets of the two halves share a track where they fit
        used = []
        self.track = {}
        ybase = self.ytop + 0.45
        fits = lambda k, spans: all(b + 0.8 < lo or hi + 0.8 < a for a, b in used[k] for lo, hi in spans)
        if like is not None:
            # the mirror image of a row already finished: the same tracks, P and N exchanged
            self.track = {n: like.track[swap(n)] - like.y + self.y for n in self.span}
            used = [None] * int(round((max(self.track.values(), default=ybase) - ybase) / 0.6) + 1)
        for net, (lo, hi) in sorted(self.span.items(), key=lambda item: item[1][0]):
            if net in self.track:
                continue
            group = [net]
            partner = PAIR.get(net)
            if partner in self.span and partner not in self.track:
                plo, phi = self.span[partner]
                if abs(plo + hi) < 0.05 and abs(phi + lo) < 0.05 and hi + 0.8 < plo:
                    group.append(partner)
            spans = [self.span[n] for n in group]
            k = next((k for k in range(len(used)) if fits(k, spans)), len(used))
            if k == len(used):
                used.append([])
            used[k].extend(spans)
            for n in group:
                self.track[n] = ybase + 0.6 * k
        ends = used
        for px, net, ya, yb in self.pins:
            if net == self.rail:
                box("m1", px - 0.13, yr, px + 0.13, yb + 0.06)
            else:
                ty = self.track[net]
                box("m1", px - 0.13, ya - 0.06, px + 0.13, ty)
                via1(px, ty)
        for net, (lo, hi) in self.span.items():
            ty = self.track[net]
            box("m2", lo - 0.16, ty - 0.15, hi + 0.16, ty + 0.15)
        for net, xs in taps.items():
            for x in xs:
                self.tap(net, x)
        self.height = ybase + 0.6 * len(ends) - self.y
        return self.track

    def tap(self, net, x):
        """Steps a net up to metal 3 at x: from its track, or from the rail extended to x"""
        if net == self.rail:
            box("m1", min(x, self.x0), self.yr - 0.2, max(x, self.x1), self.yr + 0.2)
            via1(x, self.yr)
            via2(x, self.yr)
            return self.yr
        ty = self.track[net]
        via2(x, ty)
        return ty


# MIM unit: 9.6 um cap_mim_m3_1; bottom plate on metal 3, top plate contacted to metal 4
UNIT = 9.6
PITCH = 15.0
INSET = 2.4     # top-plate metal inside the MIM edge


def mim(cx, cy, half=UNIT / 2, inset=0.2):
    box("capm", cx - half, cy - half, cx + half, cy + half)
    box("m3", cx - half - 0.14, cy - half - 0.14, cx + half + 0.14, cy + half + 0.14)
    inner = half - inset
    box("m4", cx - inner, cy - inner, cx + inner, cy + inner)
    # top-plate contacts, clear of the metal-5 strap landings at +-1.6 um
    n = int(inner - 0.3)
    for i in range(-n, n + 1):
        for j in range(-n, n + 1):
            if abs(j) not in (1, 2):
                box("via3", cx + i - 0.1, cy + j - 0.1, cx + i + 0.1, cy + j + 0.1)


# Array plan: seven rows of six units inside a ring of dummies. In each row the P side holds
# one sampling (S), one DAC (D) and one integrating (I) unit, one in each mirrored column pair,
# and the N side the mirror image; the signs place each group's centroid a fourteenth of a
# pitch from the centre.
PAIRS = {"A": 0.5, "B": 1.5, "C": 2.5}
PLAN = {  # group: [(pair, side of the P unit)] for rows 0..6
    "S": [("A", -1), ("B", -1), ("C", 1), ("A", -1), ("B", -1), ("C", 1), ("A", -1)],
    "D": [("B", -1), ("C", 1), ("A", -1), ("B", -1), ("C", 1), ("A", -1), ("B", -1)],
    "I": [("C", 1), ("A", 1), ("B", -1), ("C", 1), ("A", -1), ("B", -1), ("C", -1)],
}
TOP_NET = {"S": "TOP", "D": "TOP", "I": "VG"}
# DAC element k (DBPk with DBNk, switched for codes above k) in each row 0..6. In row order a
# gradient of g a pitch in y made the elements' errors g(k - 3), whose running sum over the codes
# bowed to 6g; in this order the errors run 0, -2, 3, -3, 1, -1, 2 times g and their running sum
# stays within 2g (in x within 1.71g a side, and P and N cancel): scripts/dac_gradient.py
DAC_ELEMENT = [3, 1, 5, 0, 4, 6, 2]


def unit_net(group, side, row):
    """Top- and bottom-plate nets of a unit of side 'P' or 'N'"""
    top_net = TOP_NET[group] + side
    bottom = {"S": "BS" + side, "I": "FB" + side, "D": "DB" + side + str(DAC_ELEMENT[row])}[group]
    return top_net, bottom


# centre of every unit as drawn, by bottom-plate net, and the array's centre; read by
# scripts/dac_gradient.py
UNIT_CENTRES = {}
ARRAY_CENTRE = []


def array(y0):
    """Draws the capacitor array with its bottom-left corner at (-4 pitches, y0). Returns the
    x of each bottom-plate net's channel routes, the y of each strap and the array's box."""
    cols, rows = 8, 9
    xc = lambda k: (k - 3.5) * PITCH
    yc = lambda j: y0 + (j + 0.5) * PITCH
    units = {}
    for group, plan in PLAN.items():
        for i, (pair, sign) in enumerate(plan):
            off = PAIRS[pair]
            for side, s in (("P", sign), ("N", -sign)):
                k = int(round(s * off + 3.5))
                units[(k, i + 1)] = unit_net(group, side, i)
    y_lo, y_hi = y0, y0 + rows * PITCH
    ARRAY_CENTRE[:] = [0.0, (y_lo + y_hi) / 2]
    routes = {}
    for k in range(cols):
        for j in range(rows):
            cx, cy = xc(k), yc(j)
            mim(cx, cy, inset=INSET)
            if (k, j) not in units:
                # dummy: top plate tied to the bottom plate on the outward side, between the
                # strap landings; the bottom plates form a grounded ring on metal 3
                o = -1 if k < 4 else 1
                box("m3", cx + o * 4.9, cy - 0.3, cx + o * 5.4, cy + 0.3)
                box("m4", cx + o * 5.4, cy - 0.3, cx + o * (4.6 - INSET), cy + 0.3)
                via3(cx + o * 5.15, cy)
                continue
            top_net, bottom = units[(k, j)]
            UNIT_CENTRES.setdefault(bottom, []).append((cx, cy))
            if top_net.startswith("TOP"):
                via4(cx, cy - 1.6 if top_net == "TOPP" else cy + 1.6)
            elif top_net == "VGP":
                box("m4", cx - 0.6, cy + 4.8 - INSET, cx + 0.6, cy + 6.0)
            else:
                box("m4", cx - 0.6, cy - 6.0, cx + 0.6, cy - 4.8 + INSET)
        # channel routes of this column, on its outer side
        if k in (0, 7):
            continue
        outward = -1 if k < 4 else 1
        col = [units[(k, j)][1] for j in range(1, 8)]
        nets = [n for n in col if n.startswith("DB")] + sorted({n for n in col if not n.startswith("DB")})
        for t, net in enumerate(nets):
            x = xc(k) + outward * (5.15 + 0.55 * t)
            box("m2", x - 0.15, y_lo, x + 0.15, y_hi)
            routes.setdefault(net, []).append(x)
            for j in range(1, 8):
                if units[(k, j)][1] == net:
                    cy = yc(j)
                    box("m3", xc(k) + outward * 4.9, cy - 0.3, x + outward * 0.25, cy + 0.3)
                    via2(x, cy)
    # dummy ring on metal 3
    for j in range(rows):
        for k in range(cols):
            if (k, j) in units:
                continue
            cx, cy = xc(k), yc(j)
            if (k + 1, j) not in units and k + 1 < cols:
                box("m3", cx + 4.9, cy - 0.3, cx + PITCH - 4.9, cy + 0.3)
            if (k, j + 1) not in units and j + 1 < rows:
                box("m3", cx - 0.3, cy + 4.9, cx + 0.3, cy + PITCH - 4.9)
    # straps: top plates on metal 5 over each row, virtual grounds on metal 4 between rows
    x_lo, x_hi = xc(0) - PITCH / 2, xc(7) + PITCH / 2
    for j in range(1, 8):
        cy = yc(j)
        box("m5", x_lo, cy - 2.4, x_hi, cy - 0.8)
        box("m5", x_lo, cy + 0.8, x_hi, cy + 2.4)
        box("m4", x_lo, cy + 5.4, x_hi, cy + 6.6)
        box("m4", x_lo, cy - 6.6, x_hi, cy - 5.4)
    # grounded metal-4 shields between the two virtual grounds of each row gap
    for j in range(8):
        sy = yc(j) + 7.5
        box("m4", -BUS["VSS"], sy - 0.3, BUS["VSS"], sy + 0.3)
        for s in (-1, 1):
            via3(s * BUS["VSS"], sy)
            riser("VSS", s * BUS["VSS"], sy)
    straps = {"TOPP": [yc(j) - 1.6 for j in range(1, 8)], "TOPN": [yc(j) + 1.6 for j in range(1, 8)],
              "VGP": [yc(j) + 6.0 for j in range(1, 8)], "VGN": [yc(j) - 6.0 for j in range(1, 8)]}
    return routes, straps, (x_lo, y_lo, x_hi, y_hi)


# device rows
SWAP = {}
for _a, _b in [("FP", "FN"), ("OUTP", "OUTN"), ("PP", "PN"), ("VGP", "VGN"), ("RBP", "RBN"),
               ("RTP", "RTN"), ("BSP", "BSN"), ("INP", "INN"), ("TOPP", "TOPN")]:
    SWAP[_a], SWAP[_b] = _b, _a


PAIR = dict(SWAP, PH1="PH2", PH2="PH1", PH1B="PH2B", PH2B="PH1B")


def swap(net):
    if net.startswith("SWP_") or net.startswith("SWN_"):
        return ("SWN_" if net[2] == "P" else "SWP_") + net[4:]
    return SWAP.get(net, net)


def footprint(spec):
    kind, w, l, nf = spec[:4]
    return 0.29 + nf * (l + 0.29) + 0.47


def mirrored(spec):
    kind, w, l, nf, gate, cols, side = spec
    return (kind, w, l, nf, swap(gate), [swap(c) for c in reversed(cols)], "r" if side == "l" else "l")


def alternate(a, b, nf):
    return [a if k % 2 == 0 else b for k in range(nf + 1)]


def symmetric_row(y, rail, well, left, right_end=None, gap=0.7):
    """The left half as listed, the right half its mirror image with P and N exchanged"""
    devices = list(left) + [mirrored(d) for d in reversed(left)]
    if right_end:
        devices[-1] = right_end
    total = sum(footprint(d) for d in devices) + gap * (len(devices) - 1) + 0.4
    row = Row(-total / 2 - 0.8, y, rail, well)
    for k, d in enumerate(devices):
        if k == len(left):
            row.skip(0.4)
        row.add(*d, gap=gap)
    return row


def row_at(x, y, rail, well, devices, gap=0.7):
    row = Row(x, y, rail, well)
    for d in devices:
        row.add(*d, gap=gap)
    return row


RISERS = {}


def place(row, taps, like=None):
    """Finishes a row and records where its tracks step up to metal-3 risers"""
    tracks = row.finish(taps, like=like)
    for net, xs in taps.items():
        for x in xs:
            y = row.yr if net == row.rail else tracks[net]
            RISERS.setdefault((net, x), []).append(y)
    return tracks


def riser(net, x, *ys):
    RISERS.setdefault((net, x), []).extend(ys)


def draw_risers():
    spans = []
    for (net, x), ys in RISERS.items():
        lo, hi = min(ys), max(ys)
        for other, ox, olo, ohi in spans:
            if other != net and abs(ox - x) < 0.85 and olo < hi + 0.6 and lo < ohi + 0.6:
                raise SystemExit(f"risers {net} and {other} collide at x {x}")
        spans.append((net, x, lo, hi))
        if hi > lo:
            wire("m3", 0.4, (x, lo), (x, hi))
        ys = sorted(ys)
        for ya, yb in zip(ys, ys[1:]):
            if 0 < yb - ya < 0.9:
                box("m2", x - 0.185, ya, x + 0.185, yb)


def track_zone(y, nets, x0, x1, taps):
    """Horizontal metal-2 tracks between risers, one a net; returns {net: y}"""
    ys = {}
    for k, net in enumerate(nets):
        ty = y + 0.6 * k
        ys[net] = ty
        box("m2", x0, ty - 0.15, x1, ty + 0.15)
        for x in taps.get(net, []):
            via2(x, ty)
            RISERS.setdefault((net, x), []).append(ty)
    return ys


# metal-3 buses beside the array, left side (the right side is the mirror image)
BUS = {"VSS": 59.5, "VDD": 60.5, "PH1": 62.5, "PH2": 63.5,
       "PH1D": 64.5, "PH2D": 65.5, "VCMI": 66.5, "VREFN": 108.0}
TOP_SPINE = 68.5
VG_SPINE = 70.5


def both(net):
    return [-BUS[net], BUS[net]]


def ota_rows(y):
    """Folded-cascode OTA and SC CMFB, below the array, mirrored about x = 0"""
    rows = {}
    # sources and tail on VBP, interdigitated
    sp9 = ("p", 4, 1, 9, "VBP", alternate("VDD", "PP", 9), "l")
    tail = ("p", 4, 1, 17, "VBP", alternate("VDD", "TAIL", 17), "l")
    sn8 = ("p", 4, 1, 8, "VBP", alternate("VDD", "PN", 8), "l")
    r = symmetric_row(y, "VDD", "n", [sp9, tail, sn8])
    rows["B3"] = place(r, {"VDD": both("VDD"), "PP": [-4.5], "PN": [4.5], "TAIL": [0.0]})
    y += r.height + 1.5
    # PMOS cascodes and the CMFB PMOS switches
    left = [("p", 0.84, 0.15, 1, "PH1", ["VDD", "PH1B"], "l"),
            ("plvt", 1, 0.35, 1, "PH2B", ["RTP", "VBCM"], "l"),
            ("plvt", 1, 0.35, 1, "PH2B", ["RBP", "VCMO"], "l"),
            ("plvt", 1, 0.35, 1, "PH1B", ["RTP", "CMO"], "l"),
            ("plvt", 1, 0.35, 1, "PH1B", ["RBP", "OUTP"], "l"),
            ("plvt", 10, 1, 17, "VBPC", alternate("PP", "OUTP", 17), "l")]
    r = symmetric_row(y, "VDD", "n", left, ("p", 0.84, 0.15, 1, "PH2", ["PH2B", "VDD"], "r"))
    rows["B4"] = place(r, {"VDD": both("VDD"), "PP": [-4.5], "PN": [4.5], "OUTP": [-3.5, -20.0],
                           "OUTN": [3.5, 20.0], "RBP": [-5.5, -30.0], "RBN": [5.5, 30.0],
                           "RTP": [-6.5], "RTN": [6.5], "CMO": [-7.5, 7.5],
                           "VCMO": [-8.5, 8.5], "VBCM": [-9.5, 9.5], "PH1B": [-10.5],
                           "PH2B": [10.5], "PH1": both("PH1"), "PH2": both("PH2")})
    y += r.height + 1.5
    # input pair: a common-centroid quad in two rows, with end dummies, in its own well
    dummy = ("plvt", 15, 0.5, 1, "TAIL", ["TAIL", "TAIL"], "l")
    a = ("plvt", 15, 0.5, 5, "VGN", alternate("TAIL", "FN", 5), "l")
    b = ("plvt", 15, 0.5, 5, "VGP", alternate("TAIL", "FP", 5), "l")
    r = symmetric_row(y, "TAIL", "n", [dummy, b])
    rows["B5b"] = place(r, {"TAIL": [0.0], "FP": [-1.5], "FN": [1.5], "VGP": [-2.5], "VGN": [2.5]})
    y_caps = y + 8
    y += r.height + 1.5
    r = symmetric_row(y, "TAIL", "n", [dummy, a])
    rows["B5a"] = place(r, {"TAIL": [0.0], "FP": [-1.5], "FN": [1.5], "VGP": [-2.5], "VGN": [2.5]})
    y += r.height + 1.5
    # NMOS cascodes and the CMFB NMOS switches
    left = [("n", 0.42, 0.15, 1, "PH1", ["VSS", "PH1B"], "l"),
            ("nlvt", 1, 0.15, 1, "PH2", ["RTP", "VBCM"], "l"),
            ("nlvt", 1, 0.15, 1, "PH2", ["RBP", "VCMO"], "l"),
            ("nlvt", 1, 0.15, 1, "PH1", ["RTP", "CMO"], "l"),
            ("nlvt", 1, 0.15, 1, "PH1", ["RBP", "OUTP"], "l"),
            ("n", 1.2, 0.5, 17, "VBNC", alternate("FP", "OUTP", 17), "l")]
    r = symmetric_row(y, "VSS", "p", left, ("n", 0.42, 0.15, 1, "PH2", ["PH2B", "VSS"], "r"))
    rows["B2"] = place(r, {"VSS": both("VSS"), "FP": [-1.5], "FN": [1.5], "OUTP": [-3.5],
                           "OUTN": [3.5], "RBP": [-5.5], "RBN": [5.5], "RTP": [-6.5, -26.0],
                           "RTN": [6.5, 26.0], "CMO": [-7.5, 7.5, -14.5, 14.5],
                           "VCMO": [-8.5, 8.5], "VBCM": [-9.5, 9.5], "PH1B": [-10.5],
                           "PH2B": [10.5], "PH1": both("PH1"), "PH2": both("PH2")})
    y += r.height + 1.5
    # sinks on VBN and CMI, interdigitated
    sp = ("n", 2, 1, 9, "VBN", alternate("VSS", "FP", 9), "l")
    cp = ("n", 2, 1, 9, "CMI", alternate("VSS", "FP", 9), "l")
    sn = ("n", 2, 1, 8, "VBN", alternate("VSS", "FN", 8), "l")
    cn = ("n", 2, 1, 8, "CMI", alternate("VSS", "FN", 8), "l")
    r = symmetric_row(y, "VSS", "p", [sp, cp, sn, cn])
    rows["B1"] = place(r, {"VSS": both("VSS"), "FP": [-1.5], "FN": [1.5]})
    y += r.height
    # CMFB capacitors beside the input pair: sense (CMO over OUTP) and switched (RTP over RBP)
    for s in (-1, 1):
        p = "P" if s < 0 else "N"
        mim(s * 20.0, y_caps, 2.9)
        riser("OUT" + p, s * 20.0, y_caps)
        box("m4", s * 20.0, y_caps - 0.6, s * 14.5, y_caps + 0.6)
        via3(s * 14.5, y_caps)
        riser("CMO", s * 14.5, y_caps)
        mim(s * 30.0, y_caps, 2.0)
        riser("RB" + p, s * 30.0, y_caps)
        box("m4", s * 30.0, y_caps - 0.6, s * 26.0, y_caps + 0.6)
        via3(s * 26.0, y_caps)
        riser("RT" + p, s * 26.0, y_caps)
    return rows, y


LEFT = {}


def side_rows(y, s):
    """Bootstrapped input switch and the bottom- and top-plate switches of one side:
    s = -1 for P at the left edge, +1 for N at the right edge (its mirror image)"""
    n = (lambda net: net) if s < 0 else swap
    nmos = [("n", 6, 0.18, 4, "SWP_G", alternate("INP", "BSP", 4), "l"),
            ("n", 4.8, 0.18, 1, "SWP_G", ["INP", "SWP_BOT"], "l"),
            ("n", 2.4, 0.18, 1, "SWP_PHB", ["VSS", "SWP_BOT"], "l"),
            ("n", 2.4, 0.18, 1, "SWP_PHB", ["VSS", "SWP_GX"], "l"),
            ("n", 2.4, 0.18, 1, "VDD", ["SWP_GX", "SWP_G"], "l"),
            ("n", 1.2, 0.18, 1, "PH1D", ["SWP_BOT", "SWP_P"], "l"),
            ("n", 1.2, 0.18, 1, "SWP_G", ["SWP_BOT", "SWP_P"], "l"),
            ("n", 1.2, 0.18, 1, "PH1D", ["VSS", "SWP_PHB"], "l"),
            ("n", 5, 0.15, 4, "PH2D", alternate("VREFN", "BSP", 4), "l"),
            ("n", 5, 0.15, 2, "PH1", alternate("VCMI", "TOPP", 2), "l"),
            ("n", 5, 0.15, 4, "PH2", alternate("VGP", "TOPP", 4), "l")]
    span = lambda devices: 0.9 + sum(footprint(spec) + 0.7 for spec in devices)
    x0 = -72.5 - span(nmos)
    if s > 0:
        nmos = [mirrored(spec) for spec in reversed(nmos)]
    # the right side's x for a point at x on the left side
    X = lambda x: -x if s > 0 else x
    r = row_at(x0 if s < 0 else -(x0 + span(nmos)), y, "VSS", "p", nmos)
    g, phb, p, bot, top = (n(k) for k in ("SWP_G", "SWP_PHB", "SWP_P", "SWP_BOT", "SWP_TOP"))
    xg, xphb, xp = X(x0 + 1.0), X(x0 + 2.0), X(x0 + 3.0)
    xcb = X(x0 + 9.5)
    xtop = X(x0 - 1.5)
    taps = {net: [s * BUS[net]] for net in ("VSS", "VDD", "VREFN", "PH1", "PH2", "PH1D", "PH2D", "VCMI")}
    taps.update({n("TOPP"): [s * TOP_SPINE], n("VGP"): [s * VG_SPINE], n("BSP"): [s * 67.5],
                 g: [xg], phb: [xphb], p: [xp], bot: [xcb]})
    tracks = place(r, taps, like=LEFT.get("S1") if s > 0 else None)
    label("m2", X(x0 + 1.5), tracks[n("INP")], n("INP"))
    y_s1 = tracks
    y += r.height + 1.5
    pmos = [("p", 2.5, 0.15, 1, "PH1D", ["VDD", "SWP_PHB"], "l"),
            ("p", 1, 0.15, 1, "PH1D", ["VDD", "SWP_P"], "l")]
    boot = [("p", 2, 0.15, 1, "SWP_G", ["VDD", "SWP_TOP"], "l"),
            ("p", 4, 0.15, 1, "SWP_P", ["SWP_TOP", "SWP_G"], "l")]
    if s > 0:
        pmos = [mirrored(spec) for spec in reversed(pmos)]
        boot = [mirrored(spec) for spec in reversed(boot)]
    r2 = row_at(x0 + 9.0 if s < 0 else -(x0 + 9.0 + span(pmos)), y, "VDD", "n", pmos)
    place(r2, {"VDD": [s * BUS["VDD"]], "PH1D": [s * BUS["PH1D"]], phb: [xphb], p: [xp]},
          like=LEFT.get("S2") if s > 0 else None)
    y += r2.height + 1.5
    r3 = row_at(x0 if s < 0 else -(x0 + span(boot)), y, top, "n", boot)
    place(r3, {"VDD": [s * BUS["VDD"]], g: [xg], p: [xp], top: [xtop]},
          like=LEFT.get("S3") if s > 0 else None)
    if s < 0:
        LEFT.update(S1=r, S2=r2, S3=r3)
    y += r3.height + 4.0
    # bootstrap capacitor, 17 um
    cy = y + 8.5
    mim(xcb, cy, 8.5)
    riser(bot, xcb, cy)
    box("m4", xcb, cy - 0.6, xtop, cy + 0.6)
    via3(xtop, cy)
    riser(top, xtop, cy)
    return y_s1, cy + 10.0


def dac_rows(y, db_x):
    """Fourteen DAC slices along the top edge, in the order of their bottom-plate routes:
    driver PMOS over VREFP, then the NMOS row, then the gating PMOS row"""
    order = sorted(db_x, key=db_x.get)
    pitch, middle = 7.6, 2.6
    x_start = -(14 * pitch + middle) / 2
    slice_x = {net: x_start + i * pitch + (middle if i >= 7 else 0.0) for i, net in enumerate(order)}
    xc = x_start + 7 * pitch + 0.3

    def names(net):
        side, k = net[2], net[3]
        g = "G" + side + k
        code = "D" + k if side == "P" else "DN" + k
        return g, code, k

    taps = {}
    for net in order:
        g, code, k = names(net)
        x = slice_x[net]
        taps.setdefault(net, []).append(x + 0.4)
        taps.setdefault(g, []).append(x + 2.4)
        taps.setdefault("D" + k, []).append(x + 4.4)
        if net[2] == "N":
            taps.setdefault(code, []).append(x + 6.4)
    r = Row(x_start - 0.8, y, "VREFP", "n")
    for net in order:
        g, code, k = names(net)
        r.x = slice_x[net] + 2.0
        r.add("plvt", 4, 0.35, 2, g, [net, "VREFP", net])
    place(r, {n: xs for n, xs in taps.items() if n in {p[1] for p in r.pins}})
    label("m1", x_start, r.yr, "VREFP")
    y += r.height + 1.5
    r = Row(x_start - 0.8, y, "VSS", "p")
    for net in order:
        g, code, k = names(net)
        r.x = slice_x[net]
        if net[2] == "N":
            r.add("n", 0.42, 0.15, 1, "D" + k, ["VSS", code])
        else:
            r.x += 1.9
        r.add("n", 0.84, 0.15, 1, "PH1L", [g + "X", g])
        r.add("n", 0.84, 0.15, 1, code, ["VSS", g + "X"])
        r.add("n", 2, 0.15, 1, g, ["VREFN", net])
    r.x = xc
    r.add("n", 1, 0.15, 1, "PH1", ["VSS", "PH1L"])
    pins = {p[1] for p in r.pins}
    t2_taps = {n: xs for n, xs in taps.items() if n in pins}
    t2_taps.update({"VSS": both("VSS"), "VREFN": both("VREFN"), "PH1L": [xc + 0.9], "PH1": [-BUS["PH1"]]})
    place(r, t2_taps)
    y += r.height + 1.5
    r = Row(x_start - 0.8, y, "VDD", "n")
    for net in order:
        g, code, k = names(net)
        r.x = slice_x[net]
        if net[2] == "N":
            r.add("p", 0.84, 0.15, 1, "D" + k, ["VDD", code])
        else:
            r.x += 1.9
        r.add("p", 0.84, 0.15, 1, "PH1L", ["VDD", g])
        r.add("p", 0.84, 0.15, 1, code, ["VDD", g])
    r.x = xc
    r.add("p", 2, 0.15, 1, "PH1", ["VDD", "PH1L"])
    pins = {p[1] for p in r.pins}
    t3_taps = {n: xs for n, xs in taps.items() if n in pins and not n.startswith("DB")}
    t3_taps.update({"VDD": both("VDD"), "PH1L": [xc + 0.9], "PH1": [-BUS["PH1"]]})
    place(r, t3_taps)
    y += r.height + 1.0
    # code inputs joined across the two halves
    ds = ["D%d" % k for k in range(7)]
    zone = track_zone(y, ds, x_start, -x_start, {d: taps[d] for d in ds})
    for d in ds:
        label("m2", x_start, zone[d], d)
    return {net: slice_x[net] + 0.4 for net in order}, y + 0.6 * 7


def build():
    # common rails and phases along the bottom, joining the buses of both sides
    zone_nets = ["VSS", "VDD", "VREFN", "PH1", "PH2", "PH1D", "PH2D", "VCMI"]
    zone = track_zone(0.5, zone_nets, -BUS["VREFN"] - 0.3, BUS["VREFN"] + 0.3,
                      {n: both(n) for n in zone_nets})
    for n in zone_nets:
        label("m2", -BUS["VCMI"], zone[n], n)
    rows, y = ota_rows(6.0)
    # ports on the tracks and buses that carry them
    for n in ("OUTP", "OUTN", "CMO", "VCMO", "VBCM", "VBPC"):
        label("m2", 0.0 if n in ("CMO", "VCMO", "VBCM") else (-12.0 if n[-1] != "N" else 12.0),
              rows["B4"][n], n)
    label("m2", -12.0, rows["B3"]["VBP"], "VBP")
    label("m2", -12.0, rows["B2"]["VBNC"], "VBNC")
    label("m2", -12.0, rows["B1"]["VBN"], "VBN")
    label("m2", -12.0, rows["B1"]["CMI"], "CMI")
    sides = {s: side_rows(9.5, s) for s in (-1, 1)}
    # collectors of the sampling and integrating bottom plates, then the array
    y_coll = y + 1.5
    levels = {"FBP": y_coll, "FBN": y_coll + 1.0, "BSP": y_coll + 2.0, "BSN": y_coll + 3.0}
    y0 = y_coll + 6.0
    routes, straps, (_, y_lo, _, y_hi) = array(y0)
    for net, ly in levels.items():
        xs = routes[net] + ([-56.0] if net == "BSP" else [56.0] if net == "BSN" else [])
        for x in routes[net]:
            box("m2", x - 0.15, ly, x + 0.15, y_lo)
            via2(x, ly)
        wire("m3", 0.4, (min(xs), ly), (max(xs), ly))
        if net.startswith("FB"):
            label("m3", routes[net][0], ly, net)
    for s, net in ((-1, "BSP"), (1, "BSN")):
        # over the buses on metal 4, then down to the switches
        via3(s * 56.0, levels[net])
        box("m4", s * 56.0, levels[net] - 0.3, s * 67.5, levels[net] + 0.3)
        via3(s * 67.5, levels[net])
        riser(net, s * 67.5, levels[net])
    # dummy ring to ground
    for s in (-1, 1):
        box("m3", s * 57.3, y0 + 4.5 * PITCH - 0.3, s * BUS["VSS"], y0 + 4.5 * PITCH + 0.3)
        riser("VSS", s * BUS["VSS"], y0 + 4.5 * PITCH)
    # DAC routes fan out above the array to their slices
    db = {net: xs[0] for net, xs in routes.items() if net.startswith("DB")}
    y_fan = y_hi + 1.0
    y_rows = y_fan + 14 * 0.9 + 1.5
    target, y_top = dac_rows(y_rows, db)
    right = sorted((n for n in db if target[n] > db[n]), key=lambda n: -db[n])
    left = sorted((n for n in db if target[n] <= db[n]), key=lambda n: db[n])
    for level, net in enumerate(right + left):
        ly = y_fan + 0.9 * level
        box("m2", db[net] - 0.15, y_hi, db[net] + 0.15, ly)
        via2(db[net], ly)
        wire("m3", 0.4, (db[net], ly), (target[net], ly))
        riser(net, target[net], ly)
    # top-plate straps and virtual-ground straps out to their spines at the sides
    for s, p in ((-1, "P"), (1, "N")):
        top_net, vg = "TOP" + p, "VG" + p
        for sy in straps[top_net]:
            box("m5", s * 60.0, sy - 0.8, s * (TOP_SPINE + 0.8), sy + 0.8)
        for sy in straps[vg]:
            box("m4", s * 60.0, sy - 0.6, s * (VG_SPINE + 0.6), sy + 0.6)
        y_s1 = sides[s][0]
        via3(s * TOP_SPINE, y_s1[top_net])
        via4(s * TOP_SPINE, y_s1[top_net])
        top_end = max(straps["TOPP"] + straps["TOPN"])
        vg_end = max(straps["VGP"] + straps["VGN"])
        box("m5", s * TOP_SPINE - 0.8, y_s1[top_net] - 0.8, s * TOP_SPINE + 0.8, top_end + 0.8)
        via3(s * VG_SPINE, y_s1[vg])
        box("m4", s * VG_SPINE - 0.6, y_s1[vg] - 0.6, s * VG_SPINE + 0.6, vg_end + 0.6)
        # virtual ground across to the input pair, both sides at one height above the NMOS
        # cascode row's tracks: there it crosses only the VSS, VDD and PH1 buses, the Cs1
        # bottom-plate riser (BSP, BSN) and the top-plate spine, the same nets on both sides,
        # while the CMFB's clock risers (PH1B on the left, PH2B on the right) end below it.
        # Its riser at the pair climbs over that row's tracks, the same on both sides.
        yv = max(rows["B2"].values()) + 1.2
        box("m4", s * VG_SPINE, yv - 0.3, s * 2.5, yv + 0.3)
        via3(s * 2.5, yv)
        riser(vg, s * 2.5, yv)
        label("m4", s * VG_SPINE, yv, vg)
    # buses from the bottom zone to the rows that use them
    for net in ("VSS", "VDD", "VREFN", "PH1"):
        for x in both(net):
            riser(net, x, y_top)
    draw_risers()


if __name__ == "__main__":
    build()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    library = gdstk.Library("phasmid_int1")
    library.add(top)
    library.write_gds(sys.argv[1], timestamp=datetime.datetime(2026, 1, 1))
