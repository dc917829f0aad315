"""phasmid_int2 layout"""
import datetime
import os
import sys

import gdstk

from phasmid_ota import (PAIR, ROW_SPANS, SWAP, box, draw_risers, footprint, label, mim, mirrored,
                         ota_rows, place, riser, row_at, swap, top, track_zone, via2, via3, wire)

top.name = "phasmid_int2"
SWAP.update(FBP="FBN", FBN="FBP")
PAIR.update(FBP="FBN", FBN="FBP")

# Plan, left half (P; the right half is its mirror image with P and N exchanged):
#   centre       the OTA and CMFB, fed from the zone below (B3, B4) and from the zone above
#                (B2, B1), so that no phase riser passes the input pair's level; the CMFB's
#                PH1B joins its two rows outside the array (PHB)
#   x -48..-100  Cs2 and Ci2 side by side in the middle row of a 4 x 3 array whose other units
#                are dummies, Ci2 inner: a2 = Cs2/Ci2 is set by neighbours 13.5 um apart
#   x -41..-47   the top-plate switches, between the array and the OTA
#   below array  the x1 sampling and bottom-plate reset gates and one local inverter (PH1D's on
#                the left, PH2D's on the right)
# The virtual ground runs on metal 4 from Ci2's top plate along the gap above the Cs/Ci row
# straight to the input pair; the top-plate net runs along the gap below it. No clock or input
# wire reaches the height of that run between Ci2 and the input pair, so the virtual ground
# crosses none.
PITCH = 13.5
INSET = 2.4     # top-plate metal inside the MIM edge, as in int1
COLS = [-54.0, -67.5, -81.0, -94.5]     # inner dummy, Ci, Cs, outer dummy
Y_ROW = [46.5, 60.0, 73.5]              # dummies, the Cs/Ci row, dummies
Y_TOP = Y_ROW[1] - PITCH / 2            # top-plate route, in the gap below the row
Y_VG = Y_ROW[1] + PITCH / 2             # virtual-ground route, in the gap above it
X_BS = -87.75                           # bottom-plate route, between the outer dummy and Cs

# risers of the left half: zone below to the OTA's B3/B4, zone above to its B2/B1, far risers
# joining the two zones
LOWER = {"VDD": 34.5, "PH1": 35.5, "PH2": 36.5}
UPPER = {"PH1": 37.5, "PH2": 38.5, "VSS": 39.5}
FAR = {"VSS": 103.0, "PH1": 104.0, "PH2": 105.0}
# the CMFB's local PH1B and PH2B join their rows outside the array, not past the input pair
PHB = 106.5
ZONE = ["VSS", "VDD", "PH1", "PH2", "PH1D", "PH2D", "PH1DB", "PH2DB", "VCMI", "VCMO"]
Y_ZONE = 0.5
Y_UPPER_ZONE = 100.5


def both(x):
    return [-abs(x), abs(x)]


def array(s):
    """Cs2 and Ci2 of one side in their ring of dummies; s = -1 for P, +1 for N"""
    X = lambda x: x if s < 0 else -x
    n = (lambda net: net) if s < 0 else swap
    for k, cx in enumerate(COLS):
        for j, cy in enumerate(Y_ROW):
            mim(X(cx), cy, inset=INSET)
            if j == 1 and k in (1, 2):
                continue
            # dummy: top plate tied to the bottom plate on one side, the ring on metal 3
            o = s * (-1 if k == 3 else 1)
            box("m3", X(cx) + o * 4.9, cy - 0.3, X(cx) + o * 5.4, cy + 0.3)
            box("m4", X(cx) + o * 5.4, cy - 0.3, X(cx) + o * (4.6 - INSET), cy + 0.3)
            via3(X(cx) + o * 5.15, cy)
    for j in (0, 2):
        for k in range(3):
            if j == 0 and k == 2:
                continue        # the bottom-plate route passes here
            box("m3", X(COLS[k]), Y_ROW[j] - 0.3, X(COLS[k + 1]), Y_ROW[j] + 0.3)
    for k in (0, 3):
        box("m3", X(COLS[k]) - 0.3, Y_ROW[0], X(COLS[k]) + 0.3, Y_ROW[2])
    # the ring to ground, down to the zone
    riser("VSS", X(COLS[0]), Y_ROW[0] - 4.94)
    # Cs2: top plate along the lower gap to the top-plate switches, bottom plate out between
    # the dummies to the sampling gates
    cs, ci, cy = X(COLS[2]), X(COLS[1]), Y_ROW[1]
    box("m4", cs - 0.6, Y_TOP - 0.6, cs + 0.6, cy - 4.8 + INSET)
    box("m3", X(X_BS), cy - 0.3, cs + s * 4.9, cy + 0.3)
    riser(n("BSP"), X(X_BS), cy)
    # Ci2: top plate up into the upper gap; bottom plate is the port
    box("m4", ci - 0.6, cy + 4.8 - INSET, ci + 0.6, Y_VG + 0.6)
    label("m3", ci, cy - 4.87, n("FBP"))


LEFT = {}


def span(devices):
    return 0.9 + sum(footprint(d) + 0.7 for d in devices)


def side_rows(s):
    """Switches of one side; s = -1 for P at the left, +1 for N at the right. Returns the
    left-side x of the risers that join the zone below"""
    X = lambda x: x if s < 0 else -x
    n = (lambda net: net) if s < 0 else swap
    # sampling of x1 in PH1 and bottom plate to VCMO in PH2, lvt transmission gates; one local
    # inverter a side, PH1D's on the left and PH2D's on the right
    ph, phb = ("PH1D", "PH1DB") if s < 0 else ("PH2D", "PH2DB")
    nmos = [("n", 0.42, 0.15, 1, ph, ["VSS", phb], "l"),
            ("nlvt", 2, 0.15, 1, "PH1D", ["INP", "BSP"], "l"),
            ("nlvt", 2, 0.15, 1, "PH2D", ["BSP", "VCMO"], "l")]
    pmos = [("p", 0.84, 0.15, 1, ph, ["VDD", phb], "l"),
            ("plvt", 2, 0.35, 1, "PH1DB", ["INP", "BSP"], "l"),
            ("plvt", 2, 0.35, 1, "PH2DB", ["BSP", "VCMO"], "l")]
    # top plates to VCMI in PH1, to the virtual ground in PH2
    tops = [("n", 1, 0.15, 1, "PH1", ["VCMI", "TOPP"], "l"),
            ("n", 1, 0.15, 1, "PH2", ["TOPP", "VGP"], "l")]
    x0 = -80.0
    at = lambda devices: x0 if s < 0 else -(x0 + span(devices))
    if s > 0:
        nmos, pmos, tops = ([mirrored(d) for d in reversed(ds)] for ds in (nmos, pmos, tops))
    # risers down to the zone, beside the gates
    bus = {"VSS": -60.0, "VDD": -61.0, "PH1D": -62.0, "PH2D": -63.0, "PH1DB": -64.0,
           "PH2DB": -65.0, "VCMO": -66.0}
    y = 8.0
    r = row_at(at(nmos), y, "VSS", "p", nmos)
    taps = {net: [X(bus[net])] for net in ("VSS", "PH1D", "PH2D", "PH1DB", "PH2DB", "VCMO")
            if net in {p[1] for p in r.pins} | {"VSS"}}
    taps.update({n("INP"): [X(-84.0)], n("BSP"): [X(X_BS)]})
    tracks = place(r, taps)
    label("m2", X(-84.0), tracks[n("INP")], n("INP"))
    y += r.height + 1.5
    r = row_at(at(pmos), y, "VDD", "n", pmos)
    taps = {net: [X(bus[net])] for net in ("VDD", "PH1D", "PH2D", "PH1DB", "PH2DB", "VCMO")
            if net in {p[1] for p in r.pins} | {"VDD"}}
    taps.update({n("INP"): [X(-84.0)], n("BSP"): [X(X_BS)]})
    place(r, taps)
    # top-plate switches between the array and the OTA
    xt = -47.0
    r = row_at(xt if s < 0 else -(xt + span(tops)), 56.0, "VSS", "p", tops)
    place(r, {n("TOPP"): [X(-46.9)], "VCMI": [X(-45.0)], "PH1": [X(-44.0)], "PH2": [X(-43.0)],
              "VSS": [X(-42.0)], n("VGP"): [X(-40.9)]}, like=LEFT.get("T") if s > 0 else None)
    LEFT["T"] = r
    riser(n("TOPP"), X(-46.9), Y_TOP)
    via3(X(-46.9), Y_TOP)
    riser(n("VGP"), X(-40.9), Y_VG)
    via3(X(-40.9), Y_VG)
    # top-plate route from Cs2
    box("m4", X(COLS[2]), Y_TOP - 0.6, X(-46.9), Y_TOP + 0.6)
    return bus


def build():
    zone = track_zone(Y_ZONE, ZONE, -FAR["PH2"] - 0.3, FAR["PH2"] + 0.3, {})
    # rows within the risers at +-34.5 um; up to 10 fingers each row fits in one, and the OTA
    # ends below the zone above, which is drawn for that height
    rows, y_ota = ota_rows(8.0, fingers=8, pair_w=150, pair_nf=10, bus=LOWER, upper=UPPER,
                           phb=PHB, width=33.5)
    if y_ota + 0.6 > Y_UPPER_ZONE:
        raise SystemExit(f"the OTA reaches {y_ota:.2f} um, into the zone above at {Y_UPPER_ZONE} um")
    buses = {}
    for s in (-1, 1):
        array(s)
        buses = side_rows(s)
    # taps of the zone below: every riser that reaches it
    taps = {net: [] for net in ZONE}
    for net in ("VDD", "PH1", "PH2"):
        taps[net] += both(LOWER[net])
    for net in ("VSS", "PH1", "PH2"):
        taps[net] += both(FAR[net])
    for net, x in buses.items():
        taps[net] += both(x)
    taps["VSS"] += both(42.0) + both(COLS[0])
    taps["VCMI"] += both(45.0)
    taps["PH1"] += both(44.0)
    taps["PH2"] += both(43.0)
    taps["VCMO"] += both(8.5)
    for net, xs in taps.items():
        for x in xs:
            via_zone(net, x, zone[net])
    # zone above: B2/B1 rails and phases, joined to the far risers
    upper = track_zone(Y_UPPER_ZONE, ["VSS", "PH1", "PH2"], -FAR["PH2"] - 0.3, FAR["PH2"] + 0.3, {})
    for net in ("VSS", "PH1", "PH2"):
        for x in both(UPPER[net]) + both(FAR[net]):
            via_zone(net, x, upper[net])
    # ports
    for net in ("VSS", "VDD", "PH1", "PH2", "PH1D", "PH2D", "VCMI", "VCMO"):
        label("m2", -20.0, zone[net], net)
    for net, x in (("OUTP", -3.5), ("OUTN", 3.5), ("CMO", -7.5), ("VBCM", -9.5)):
        label("m2", x, rows["B4"][net], net)
    for row, net in (("B4", "VBPC"), ("B3", "VBP"), ("B2", "VBNC"), ("B1", "VBN"), ("B1", "CMI")):
        lo, hi = ROW_SPANS[row][net]
        label("m2", (lo + hi) / 2, rows[row][net], net)
    # virtual grounds from Ci2 straight to the input pair, at the same height on both sides
    for s, vg in ((-1, "VGP"), (1, "VGN")):
        wire("m4", 0.6, (s * -COLS[1], Y_VG), (s * 2.5, Y_VG))
        via3(s * 2.5, Y_VG)
        riser(vg, s * 2.5, Y_VG)
        label("m4", s * 20.0, Y_VG, vg)
    draw_risers()


def via_zone(net, x, y):
    """A riser from a zone's track: via2 on the track, the riser carries it on metal 3"""
    via2(x, y)
    riser(net, x, y)


if __name__ == "__main__":
    build()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    library = gdstk.Library("phasmid_int2")
    library.add(top)
    library.write_gds(sys.argv[1], timestamp=datetime.datetime(2026, 1, 1))
