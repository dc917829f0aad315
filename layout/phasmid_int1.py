"""phasmid_int1 layout"""
import datetime
import os
import sys

import gdstk

from phasmid_ota import (Row, alternate, box, draw_risers, footprint, label, mim, mirrored,
                         ota_rows, place, riser, row_at, swap, top, track_zone, via2, via3, via4,
                         wire)

top.name = "phasmid_int1"


# capacitor array: 9.6 um cap_mim_m3_1 units at a 15 um pitch
PITCH = 15.0
INSET = 2.4     # top-plate metal inside the MIM edge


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
                box("m4", cx - 0.6, cy + 4.8 - INSET, cx + 0.6, cy + 6.5)
            else:
                box("m4", cx - 0.6, cy - 6.5, cx + 0.6, cy - 4.8 + INSET)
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
    # straps: top plates on metal 5 over each row, virtual grounds on metal 4 between rows,
    # 0.8 um wide and 1.16 um clear of the bottom plates beside them: at 0.46 um the fringe to
    # the plates coupled Cs1's bottom plate to its own virtual ground by 4.4 fF, here by 2.4 fF
    x_lo, x_hi = xc(0) - PITCH / 2, xc(7) + PITCH / 2
    for j in range(1, 8):
        cy = yc(j)
        box("m5", x_lo, cy - 2.4, x_hi, cy - 0.8)
        box("m5", x_lo, cy + 0.8, x_hi, cy + 2.4)
        box("m4", x_lo, cy + 6.1, x_hi, cy + 6.9)
        box("m4", x_lo, cy - 6.9, x_hi, cy - 6.1)
    # grounded metal-4 shields between the two virtual grounds of each row gap
    for j in range(8):
        sy = yc(j) + 7.5
        box("m4", -BUS["VSS"], sy - 0.15, BUS["VSS"], sy + 0.15)
        for s in (-1, 1):
            via3(s * BUS["VSS"], sy)
            riser("VSS", s * BUS["VSS"], sy)
    # grounded metal-3 shields between each Cs1 bottom-plate channel (metal 2) and the virtual-
    # ground straps over it (metal 4), one in each row gap, tied to that gap's metal-4 shield:
    # the coupling of the input to the virtual ground becomes a capacitance to ground on BS
    for net in ("BSP", "BSN"):
        for x in routes[net]:
            for j in range(8):
                sy = yc(j) + 7.5
                box("m3", x - 0.3, sy - 1.2, x + 0.3, sy + 1.2)
                via3(x, sy)
    straps = {"TOPP": [yc(j) - 1.6 for j in range(1, 8)], "TOPN": [yc(j) + 1.6 for j in range(1, 8)],
              "VGP": [yc(j) + 6.5 for j in range(1, 8)], "VGN": [yc(j) - 6.5 for j in range(1, 8)]}
    return routes, straps, (x_lo, y_lo, x_hi, y_hi)


# metal-3 buses beside the array, left side (the right side is the mirror image)
BUS = {"VSS": 59.5, "VDD": 60.5, "PH1": 62.5, "PH2": 63.5,
       "PH1D": 64.5, "PH2D": 65.5, "VCMI": 66.5, "VREFN": 108.0}
TOP_SPINE = 68.5
VG_SPINE = 70.5


def both(net):
    return [-BUS[net], BUS[net]]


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
    # the bootstrap row takes VDD from this row's rail beside it, not from the bus: a track out
    # to the bus would cross the OTA's phase tracks at the height of its PMOS cascode row
    xvdd = X(x0 + 5.0)
    place(r2, {"VDD": [s * BUS["VDD"], xvdd], "PH1D": [s * BUS["PH1D"]], phb: [xphb], p: [xp]},
          like=LEFT.get("S2") if s > 0 else None)
    y += r2.height + 1.5
    r3 = row_at(x0 if s < 0 else -(x0 + span(boot)), y, top, "n", boot)
    place(r3, {"VDD": [xvdd], g: [xg], p: [xp], top: [xtop]},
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
    rows, y = ota_rows(6.0, fingers=32, pair_w=150, pair_nf=10, bus=BUS)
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
        # under the buses on metal 2, then down to the switches; where the virtual ground comes
        # down across it beside the VSS bus, a metal-3 shield from that bus lies between them
        ly = levels[net]
        via2(s * 56.0, ly)
        box("m2", s * 56.0, ly - 0.15, s * 67.5, ly + 0.15)
        via2(s * 67.5, ly)
        riser(net, s * 67.5, ly)
        box("m3", s * 56.6, ly - 0.9, s * BUS["VSS"], ly + 0.9)
        # a grounded metal-3 riser between that riser and the virtual-ground spine beside it
        via2(s * 69.5, zone["VSS"])
        riser("VSS", s * 69.5, zone["VSS"], y0 - 2.0)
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
            box("m4", s * 60.0, sy - 0.4, s * (VG_SPINE + 0.6), sy + 0.4)
        y_s1 = sides[s][0]
        via3(s * TOP_SPINE, y_s1[top_net])
        via4(s * TOP_SPINE, y_s1[top_net])
        top_end = max(straps["TOPP"] + straps["TOPN"])
        vg_end = max(straps["VGP"] + straps["VGN"])
        box("m5", s * TOP_SPINE - 0.8, y_s1[top_net] - 0.8, s * TOP_SPINE + 0.8, top_end + 0.8)
        via3(s * VG_SPINE, y_s1[vg])
        box("m4", s * VG_SPINE - 0.6, y_s1[vg] - 0.6, s * VG_SPINE + 0.6, vg_end + 0.6)
        # virtual ground across to the input pair, the same path on both sides: over the VSS,
        # VDD and PH1 buses and under the top-plate spine just below the array, clear of the Cs1
        # bottom-plate riser (BSP, BSN), which ends below it; down beside the VSS bus over the
        # shield on that riser's jumper; then across at one height above the NMOS cascode row's
        # tracks, while the CMFB's clock risers (PH1B on the left, PH2B on the right) end below
        # it. Its riser at the pair climbs over that row's tracks, the same on both sides.
        yv = max(rows["B2"].values()) + 1.2
        y_over = y0 - 0.9
        box("m4", s * VG_SPINE, y_over - 0.3, s * 58.0, y_over + 0.3)
        box("m4", s * 57.7, yv - 0.3, s * 58.3, y_over + 0.3)
        box("m4", s * 58.3, yv - 0.3, s * 2.5, yv + 0.3)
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
