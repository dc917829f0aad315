"""Drawing of the folded-cascode OTA (ip/phasmid_ota.spice) and the switched-capacitor CMFB
(ip/phasmid_cmfb.spice), with the primitives they need, for both integrators"""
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

top = gdstk.Cell("top")     # each script names it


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

    def finish(self, taps=None, x1=None, like=None, clocks=None):
        """Draws the rail, the wells and the tracks; returns {net: track y}. clocks, if given,
        take the lowest tracks, and a track of the rail, tied to it at both ends, lies between
        them and the other nets."""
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
        clocks = set(clocks or ())
        shield = None
        for net, (lo, hi) in sorted(self.span.items(), key=lambda item: (item[0] not in clocks, item[1][0])):
            if net in self.track:
                continue
            if clocks and net not in clocks and shield is None:
                shield = len(used)
                used.append([(-1e9, 1e9)])
            group = [net]
            partner = PAIR.get(net)
            if partner in self.span and partner not in self.track:
                plo, phi = self.span[partner]
                if abs(plo + hi) < 0.05 and abs(phi + lo) < 0.05 and hi + 0.8 < plo:
                    group.append(partner)
            spans = [self.span[n] for n in group]
            first = 0 if shield is None else shield + 1
            k = next((k for k in range(first, len(used)) if fits(k, spans)), len(used))
            if k == len(used):
                used.append([])
            used[k].extend(spans)
            for n in group:
                self.track[n] = ybase + 0.6 * k
        if clocks and shield is None:
            shield = len(used)
            used.append([])
        if shield is not None:
            ys = ybase + 0.6 * shield
            box("m2", self.x0, ys - 0.15, x1, ys + 0.15)
            for ex in (self.x0 + 0.25, x1 - 0.25):
                box("m1", ex - 0.15, yr, ex + 0.15, ys + 0.15)
                via1(ex, ys)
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


# device rows
SWAP = {}
for _a, _b in [("FP", "FN"), ("OUTP", "OUTN"), ("PP", "PN"), ("VGP", "VGN"), ("RBP", "RBN"),
               ("RTP", "RTN"), ("BSP", "BSN"), ("INP", "INN"), ("TOPP", "TOPN")]:
    SWAP[_a], SWAP[_b] = _b, _a


PAIR = dict(SWAP, PH1="PH2", PH2="PH1", PH1B="PH2B", PH2B="PH1B")
PHASES = ("PH1", "PH2", "PH1B", "PH2B")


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


def place(row, taps, like=None, clocks=None):
    """Finishes a row and records where its tracks step up to metal-3 risers"""
    tracks = row.finish(taps, like=like, clocks=clocks)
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


ROW_SPANS = {}


def half_width(left):
    """Half the width of a symmetric row of these left-half devices, with its well"""
    total = 2 * sum(footprint(d) for d in left) + 0.7 * (2 * len(left) - 1) + 0.4
    return total / 2 + 1.1


def shares(fingers, width, left):
    """Fingers of each of the fewest stacked rows whose devices, left(n) the left half at n
    fingers, stay within +-width: the count shared out as evenly as it goes, larger first"""
    for n in range(1, fingers + 1):
        if half_width(left(-(-fingers // n))) <= width:
            return [fingers // n + (k < fingers % n) for k in range(n)]
    raise SystemExit(f"no row of one finger a device fits within {width} um")


def stacked(rows, name, y, share, draw, first=1, clocks=None):
    """Draws a row for each share of the fingers, one above the other, numbered from first:
    row 1 keeps the name, the others get _2, _3 and so on. Returns the y above them."""
    for i, n in enumerate(share, first):
        key = name if i == 1 else f"{name}_{i}"
        r, taps = draw(y, n)
        rows[key] = place(r, taps, clocks=clocks)
        ROW_SPANS[key] = r.span
        y += r.height + 1.5
    return y


def ota_rows(y, fingers, pair_w, pair_nf, bus, upper=None, phb=10.5, width=58.0):
    """Folded-cascode OTA and SC CMFB, mirrored about x = 0, from y up. 'fingers' is the OTA's
    parameter: sources split between the two interdigitated halves, tail 2*fingers, cascodes and
    sinks 'fingers' each. The input pair (total w and nf) is a common-centroid quad of two rows
    of nf/2 fingers per device, with end dummies. bus holds the left-side x of the VDD, VSS,
    PH1 and PH2 risers (the right side is the mirror image); upper, if given, those of the rows
    above the input pair, which are then fed from above; phb the x of the riser that joins the
    CMFB's PH1B (and, mirrored, PH2B) in the rows below and above the input pair. A row wider
    than +-width (the buses beside it) is drawn as stacked rows of the same pattern, each with
    its share of every device's fingers, their gates joined by risers at +-12 and +-13 um.
    Returns each row's tracks and the top; ROW_SPANS keeps each row's track spans."""
    both = lambda net: [-bus[net], bus[net]]
    above = both if upper is None else (lambda net: [-upper[net], upper[net]])
    f, wf, k = fingers, pair_w / pair_nf, pair_nf // 2
    rows = {}

    # sources and tail on VBP, interdigitated
    def b3(f):
        h = (f + 1) // 2
        return [("p", 4, 1, h, "VBP", alternate("VDD", "PP", h), "l"),
                ("p", 4, 1, f, "VBP", alternate("VDD", "TAIL", f), "l"),
                ("p", 4, 1, f - h, "VBP", alternate("VDD", "PN", f - h), "l")]
    share = shares(fingers, width, b3)
    gates = {"VBP": [-12.0, 12.0]} if len(share) > 1 else {}
    y = stacked(rows, "B3", y, share, lambda y, f: (
        symmetric_row(y, "VDD", "n", b3(f)),
        {"VDD": both("VDD"), "PP": [-4.5], "PN": [4.5], "TAIL": [0.0], **gates}))

    # PMOS cascodes and the CMFB PMOS switches; rows of further cascode fingers below them
    def b4(f, switches=True):
        return [("p", 0.84, 0.15, 1, "PH1", ["VDD", "PH1B"], "l"),
                ("plvt", 1, 0.35, 1, "PH2B", ["RTP", "VBCM"], "l"),
                ("plvt", 1, 0.35, 1, "PH2B", ["RBP", "VCMO"], "l"),
                ("plvt", 1, 0.35, 1, "PH1B", ["RTP", "CMO"], "l"),
                ("plvt", 1, 0.35, 1, "PH1B", ["RBP", "OUTP"], "l")][:5 if switches else 0] + \
               [("plvt", 10, 1, f, "VBPC", alternate("PP", "OUTP", f), "l")]
    share = shares(fingers, width, b4)
    gates = {"VBPC": [-12.0, 12.0]} if len(share) > 1 else {}
    y = stacked(rows, "B4", y, share[1:], first=2, draw=lambda y, f: (
        symmetric_row(y, "VDD", "n", b4(f, switches=False)),
        {"VDD": both("VDD"), "PP": [-4.5], "PN": [4.5], "OUTP": [-3.5], "OUTN": [3.5], **gates}))
    # the switched capacitors' plates (RTP, RTN, RBP, RBN) float between the phases: the phase
    # tracks lie below a rail track, away from them. Beside them, PH2B (5 to 7 fF a plate in
    # int1) and PH1 (2.3 to 2.6 fF in int2) pumped the output common mode down by 130 mV and
    # 70 mV at ss, 125 C, 1.62 V with low passives.
    y = stacked(rows, "B4", y, share[:1], clocks=PHASES, draw=lambda y, f: (
        symmetric_row(y, "VDD", "n", b4(f), ("p", 0.84, 0.15, 1, "PH2", ["PH2B", "VDD"], "r")),
        {"VDD": both("VDD"), "PP": [-4.5], "PN": [4.5], "OUTP": [-3.5, -20.0],
         "OUTN": [3.5, 20.0], "RBP": [-5.5, -30.0], "RBN": [5.5, 30.0],
         "RTP": [-6.5], "RTN": [6.5], "CMO": [-7.5, 7.5],
         "VCMO": [-8.5, 8.5], "VBCM": [-9.5, 9.5], "PH1B": [-phb],
         "PH2B": [phb], "PH1": both("PH1"), "PH2": both("PH2"), **gates}))
    # input pair: a common-centroid quad in two rows, with end dummies, in its own well
    dummy = ("plvt", wf, 0.5, 1, "TAIL", ["TAIL", "TAIL"], "l")
    a = ("plvt", wf, 0.5, k, "VGN", alternate("TAIL", "FN", k), "l")
    b = ("plvt", wf, 0.5, k, "VGP", alternate("TAIL", "FP", k), "l")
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
            ("n", 1.2, 0.5, f, "VBNC", alternate("FP", "OUTP", f), "l")]
    if half_width(left) > width:
        raise SystemExit(f"the NMOS cascode row is wider than +-{width} um at {f} fingers")
    # the phase tracks below a rail track, as in B4
    r = symmetric_row(y, "VSS", "p", left, ("n", 0.42, 0.15, 1, "PH2", ["PH2B", "VSS"], "r"))
    rows["B2"] = place(r, {"VSS": above("VSS"), "FP": [-1.5], "FN": [1.5], "OUTP": [-3.5],
                           "OUTN": [3.5], "RBP": [-5.5], "RBN": [5.5], "RTP": [-6.5, -26.0],
                           "RTN": [6.5, 26.0], "CMO": [-7.5, 7.5, -14.5, 14.5],
                           "VCMO": [-8.5, 8.5], "VBCM": [-9.5, 9.5], "PH1B": [-phb],
                           "PH2B": [phb], "PH1": above("PH1"), "PH2": above("PH2")}, clocks=PHASES)
    ROW_SPANS["B2"] = r.span
    y += r.height + 1.5
    # sinks on VBN and CMI, interdigitated
    def b1(f):
        h = (f + 1) // 2
        return [("n", 2, 1, h, "VBN", alternate("VSS", "FP", h), "l"),
                ("n", 2, 1, h, "CMI", alternate("VSS", "FP", h), "l"),
                ("n", 2, 1, f - h, "VBN", alternate("VSS", "FN", f - h), "l"),
                ("n", 2, 1, f - h, "CMI", alternate("VSS", "FN", f - h), "l")]
    share = shares(fingers, width, b1)
    gates = {"VBN": [-12.0, 12.0], "CMI": [-13.0, 13.0]} if len(share) > 1 else {}
    y = stacked(rows, "B1", y, share, lambda y, f: (
        symmetric_row(y, "VSS", "p", b1(f)), {"VSS": above("VSS"), "FP": [-1.5], "FN": [1.5], **gates}))
    y -= 1.5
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
