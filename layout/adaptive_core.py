# ============================================================================
# adaptive_core.py  Layout of adaptive_core (adaptive gain stage and V_R generator)
# ============================================================================
# Draws build/gds/adaptive_core.gds with gdstk, from the sizes in DEVICES below
# (analog/adaptive_gain.spice and analog/vr_generator.spice).
#
# Floorplan: device rows on the left (PMOS rows each in an n-well of its own,
# on VDD or on B; NMOS rows on the substrate or, for the low-pass devices whose
# body is B, in an isolated p-well in a deep n-well; the poly resistors in rows
# of their own), each row with a tap strip under it; the MIM capacitor on the
# right, beside the common-centroid degeneration block at the end of its row.
# Wiring: every device terminal leaves its row on a vertical metal1 strap, up
# (sources, gates, taps) or down (drains), to a horizontal metal2 track of its
# net in the channel above or below the row (metal1 for the load's drains,
# SHORT_DRAINS below); each net's tracks meet on one
# vertical metal3 spine at the left edge, where the ports are labelled. The
# capacitor reaches its spines on metal4 straps.
#
# The VR-gated device XMR and the fixed-gate device XMF are columns of
# single-finger units in the order of CC_COLUMNS, symmetric about the block's
# centre (common centroid), with a shorted dummy at each end of each column;
# the series device XMS stands beside them in their row, between their drain
# D and the input's source S.
import pathlib
import sys

import gdstk

# ----------------------------------------------------------------------------
# Device sizes: one table, as in the schematic (W total, L, fingers).
# split: the device is drawn as that many parallel copies of nf/split fingers,
# named NAME#0, NAME#1, ... in ROWS (LVS merges parallel fingers back into the
# schematic's nf). XMR and XMF are drawn in CC_COLUMNS, not in ROWS.
# ----------------------------------------------------------------------------
DEVICES = {
    # name   model            W      L     nf  drain gate  source body  split
    "XM1":  ("nfet_01v8",     30.0,  2.0, 20, "OUT", "CO", "S",   "VSS", 1),
    "XMR":  ("nfet_01v8",     32.4,  8.0, 36, "D",   "VR", "VSS", "VSS", 1),
    "XMF":  ("nfet_01v8",     5.4,  10.0,  6, "D",   "VF", "VSS", "VSS", 1),
    "XMS":  ("nfet_01v8_lvt", 32.0,  2.0,  8, "S",   "VF", "D",   "VSS", 1),
    "XMP":  ("pfet_01v8_lvt", 112.0, 8.0, 28, "OUT", "PL", "VDD", "VDD", 4),
    "XN1":  ("nfet_01v8_lvt", 2.8,   2.0,  4, "A",   "FE", "S1",  "VSS", 1),
    "XP1":  ("pfet_01v8_lvt", 16.0,  4.0,  4, "A",   "A",  "VDD", "VDD", 1),
    "XP2":  ("pfet_01v8_lvt", 32.0,  4.0,  8, "B",   "A",  "VDD", "VDD", 1),
    "XN2":  ("nfet_01v8",     4.5,   8.0,  5, "B",   "B",  "VSS", "VSS", 1),
    "XPS":  ("pfet_01v8_lvt", 12.0,  4.0,  8, "B",   "PB", "VDD", "VDD", 1),
    "XPD":  ("pfet_01v8_lvt", 96.0,  0.5, 24, "G",   "G",  "B",   "B",   1),
    "XND":  ("nfet_01v8",     0.42, 16.0,  1, "G",   "NB", "VSS", "VSS", 1),
    "XPRA": ("pfet_01v8_lvt", 0.42, 20.0,  1, "VR",  "G",  "PM",  "B",   1),
    "XPRB": ("pfet_01v8_lvt", 0.42, 20.0,  1, "PM",  "G",  "B",   "B",   1),
    "XNDN": ("nfet_01v8_lvt", 96.0,  0.5, 24, "GN",  "GN", "B",   "B",   1),
    "XPSN": ("pfet_01v8_lvt", 0.55, 16.0,  1, "GN",  "PB", "VDD", "VDD", 1),
    "XNRA": ("nfet_01v8_lvt", 0.42, 20.0,  1, "VR",  "GN", "NM",  "B",   1),
    "XNRB": ("nfet_01v8_lvt", 0.42, 20.0,  1, "NM",  "GN", "B",   "B",   1),
    "XPB":  ("pfet_01v8_lvt", 1.0,   0.35, 1, "VR",  "RSTB", "B", "VDD", 1),
}
# Devices whose drains are contacted at the diffusion's lower end only and
# run to a metal1 track in the channel below the row. With full-height drain
# straps beside the L=8 gates and a metal2 drain track, the load had 14.7 fF
# between OUT and its held gate PL (0.5 fF a finger), which took 2 % off the
# stage's gain. One contact carries a finger's 1.4 uA.
SHORT_DRAINS = {"XMP"}
SHORT_DRAIN_LENGTH = 0.5
# and their metal1 track lies this much farther below the row than the usual
# 2 um, away from the gates: 4.7 fF to PL at 2 um, 2.5 fF at 5 um
SHORT_DRAIN_DROP = 3.0

# Poly resistors, width from the model's name, resistance in kOhm as in the
# schematic, whose l is (R - 0.96) / 0.995: 0.995 kOhm per um of body and
# 0.96 kOhm of end resistance at the heads. The drawn body (polyres marker) is that l. A
# resistor of n segments is n bodies in series (LVS merges them), named
# NAME#0 ... in ROWS, with joints NAME_1 ...; every segment has heads of its
# own, so each is drawn for R/n: n bodies of l/n would add (n - 1) x 0.96 kOhm
# (231.9 against 230.0 kOhm for R_out at tt).
RESISTORS = {
    # name   model               R (kOhm)  ends          segments
    "XRO": ("res_high_po_0p35", 214.0, ("OUT", "VSS"), 3),
    "XRS": ("res_high_po_0p35", 22.0,  ("S1", "VSS"),  1),
}
HEADS_KOHM, KOHM_PER_UM = 0.96, 0.995


def segment_length(r_kohm, segments):
    """Drawn body of each of `segments` equal segments that add up to r_kohm."""
    return (r_kohm / segments - HEADS_KOHM) / KOHM_PER_UM


# MIM capacitor: W and L in um, top plate first
CAPACITOR = ("XC", 110.0, 110.0, "VR", "VSS")

# Common-centroid block of XMR and XMF: columns side by side, each bottom to
# top. R is one XMR finger, F one XMF finger, D a dummy (XMR's size, every
# terminal on VSS); the second field is the net of the finger's gate. Every
# column is a palindrome and the outer two are alike, so both devices'
# centroids lie at the block's centre: 12 R + 2 F in each column. Each
# finger's gate is centred on a diffusion drawn for the longer L (XMF's 10
# um), so the two devices' centroids agree across the columns too.
_R, _F, _D = ("R", "VR"), ("F", "VF"), ("D", "VSS")
CC_COLUMNS = [
    [_D, _R, _R, _R, _F, _R, _R, _R, _R, _R, _R, _F, _R, _R, _R, _D],
    [_D, _R, _R, _R, _R, _R, _R, _F, _F, _R, _R, _R, _R, _R, _R, _D],
    [_D, _R, _R, _R, _F, _R, _R, _R, _R, _R, _R, _F, _R, _R, _R, _D],
]

# Rows, bottom to top, as KIND:NET. n: NMOS on the substrate (taps to NET);
# dn: NMOS in an isolated p-well (taps to NET) in a deep n-well whose ring is
# tied to VDD; p: PMOS in an n-well tapped to NET; res: resistors.
# "tap" is a tap cell, CC#i column i of the common-centroid block.
ROWS = [
    ("res", ["XRO#0", "XRS#0"]),
    ("res", ["XRO#1", "XRO#2"]),
    ("n:VSS", ["tap", "XM1", "XN2", "XND", "XN1", "tap"]),
    ("n:VSS", ["tap", "XMS", "CC#0", "CC#1", "CC#2", "tap"]),
    ("dn:B", ["tap", "XNDN", "XNRA", "XNRB", "tap"]),
    ("p:B", ["tap", "XPD", "XPRA", "XPRB", "tap"]),
    ("p:VDD", ["tap", "XMP#0", "XMP#1", "tap"]),
    ("p:VDD", ["tap", "XMP#2", "XMP#3", "tap"]),
    ("p:VDD", ["tap", "XP1", "XP2", "XPS", "XPSN", "XPB", "tap"]),
]
PORTS = ["CO", "FE", "OUT", "VR", "PL", "VF", "RSTB", "PB", "NB", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the rules used below, in um
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
DNWELL = (64, 18)
RPM, URPM, POLYRES, BOUNDARY = (86, 20), (79, 20), (66, 13), (235, 4)
M3_LABEL, M3_PIN = (70, 5), (70, 16)

SD = 0.29           # source/drain column: licon 0.17 + 2 x 0.06 to the gate
CUT = 0.17          # licon and mcon
STRAP = 0.26        # vertical metal1 strap
TRACK = 0.30        # metal2 track width
TRACK_PITCH = 0.80
SPINE = 0.40        # metal3 spine width
SPINE_PITCH = 1.20
GAP = 2.0           # between devices in a row
GRID = 0.005

TOP = gdstk.Cell("adaptive_core")


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    TOP.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def square(layer, xc, yc, size):
    xc, yc = snap(xc), snap(yc)
    rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def cuts(lo, hi, pitch, size=CUT):
    """Centres of cuts of `size` at `pitch`, centred in [lo, hi]."""
    n = max(1, int((hi - lo - size) / pitch + 1e-9) + 1)
    span = (n - 1) * pitch
    first = snap((lo + hi) / 2 - span / 2)
    return [first + i * pitch for i in range(n)]


def sd_column(xc, y0, y1):
    """Licons, li, mcons and a metal1 strap on a diffusion column [y0, y1]."""
    licons = cuts(y0 + 0.06, y1 - 0.06, 0.34)
    for yc in licons:
        square(LICON, xc, yc, CUT)
    l0, l1 = licons[0] - 0.165, licons[-1] + 0.165
    rect(LI, xc - 0.085, l0, xc + 0.085, l1)
    for yc in cuts(max(l0, y0), min(l1, y1), 0.36):
        square(MCON, xc, yc, CUT)
    rect(M1, xc - STRAP / 2, y0 - 0.06, xc + STRAP / 2, y1 + 0.06)


def poly_contact(xc, yc):
    """Licon on poly with npc, li pad, mcon and a metal1 pad (0.32 square)."""
    square(LICON, xc, yc, CUT)
    square(NPC, xc, yc, CUT + 0.2)
    square(LI, xc, yc, 0.33)
    square(MCON, xc, yc, CUT)
    square(M1, xc, yc, 0.32)


def via1(xc, yc):
    square(VIA1, xc, yc, 0.15)
    square(M1, xc, yc, 0.32)
    square(M2, xc, yc, 0.32)


# ----------------------------------------------------------------------------
# Devices. Each returns (x_right, y_top, terminals); a terminal is
# (x, y, net, "up" or "down"): a metal1 strap of width STRAP leaves (x, y).
# ----------------------------------------------------------------------------
def mos(x0, y0, model, wf, length, nf, drain, gate, source, short_drain=False):
    """nf fingers on one diffusion, gates joined by a poly bar above it;
    short_drain: drain columns contacted over their lower end only."""
    pitch = length + SD
    x1 = x0 + nf * pitch + SD
    y1 = y0 + wf
    rect(DIFF, x0, y0, x1, y1)
    nmos = model.startswith("n")
    rect(NSDM if nmos else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if model.endswith("lvt"):
        rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    bar0, bar1 = y1 + 0.12, y1 + 0.45
    for i in range(nf):
        g0 = x0 + SD + i * pitch
        rect(POLY, g0, y0 - 0.13, g0 + length, bar1)
    rect(POLY, x0 - 0.75, bar0, x0 + SD + (nf - 1) * pitch + length, bar1)
    xg = x0 - 0.515
    poly_contact(xg, (bar0 + bar1) / 2)
    terms = [(xg, (bar0 + bar1) / 2, gate, "up")]
    for j in range(nf + 1):
        xc = x0 + j * pitch + SD / 2
        if j % 2 == 0:
            sd_column(xc, y0, y1)
            terms.append((xc, y0, source, "up"))
        elif short_drain:
            sd_column(xc, y0, y0 + SHORT_DRAIN_LENGTH)
            terms.append((xc, y0, drain, "down"))
        else:
            sd_column(xc, y0, y1)
            terms.append((xc, y1, drain, "down"))
    return x1, bar1, terms


def tap(x0, y0, kind, net, height=1.9):
    """A substrate (kind "n" row: p+ tap) or n-well (kind "p" row: n+ tap) tap."""
    x1 = x0 + 0.5
    rect(TAP, x0, y0, x1, y0 + height)
    rect(PSDM if kind == "n" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + height + 0.125)
    xc = (x0 + x1) / 2
    sd_column(xc, y0, y0 + height)
    return x1, y0 + height, [(xc, y0, net, "up")]


def resistor(x0, y0, model, length, ends):
    """Poly resistor along x: body [x0 + 2.08, + length], heads of 2.08 each side."""
    w = float(model.rsplit("_", 1)[1].replace("p", "."))
    h = w / 2
    yc = y0 + h
    xa, xb = x0 + 2.08, x0 + 2.08 + length
    rect(POLY, x0, yc - h, xb + 2.08, yc + h)
    rect(POLYRES, xa, yc - h, xb, yc + h)
    rect(RPM if "xhigh" not in model else URPM, x0 - 0.2, yc - h - 0.46, xb + 2.28, yc + h + 0.46)
    rect(PSDM, x0 - 0.775, yc - h - 0.775, xb + 2.855, yc + h + 0.775)
    rect(NPC, x0 - 0.095, yc - h - 0.095, xb + 2.175, yc + h + 0.095)
    terms = []
    for (h0, h1), net in zip(((xa - 2.0, xa), (xb, xb + 2.0)), ends):
        rect(LICON, h0, yc - 0.095, h1, yc + 0.095)
        rect(LI, h0 - 0.08, yc - max(h, 0.175), h1 + 0.08, yc + max(h, 0.175))
        for xm in cuts(h0, h1, 0.36):
            square(MCON, xm, yc, CUT)
        rect(M1, h0 - 0.055, yc - 0.145, h1 + 0.055, yc + 0.145)
        terms.append(((h0 + h1) / 2, yc, net, "up"))
    return xb + 2.855, yc + h + 0.775, terms


def deep_nwell(x0, y0, x1, y1):
    """Deep n-well under the box, with an n-well ring tied to VDD around it:
    the ring overlaps the deep n-well by 1.5 inside and 0.5 outside; its top
    side carries an n+ tap with one VDD strap, up at the left."""
    hx0, hy0, hx1, hy1 = x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0   # p-well hole
    dx0, dy0, dx1, dy1 = hx0 - 1.5, hy0 - 1.5, hx1 + 1.5, hy1 + 1.5
    rect(DNWELL, dx0, dy0, dx1, dy1)
    ox0, oy0, ox1, oy1 = dx0 - 0.5, dy0 - 0.5, dx1 + 0.5, dy1 + 0.5
    for box in ((ox0, oy0, ox1, hy0), (ox0, hy1, ox1, oy1), (ox0, hy0, hx0, hy1), (hx1, hy0, ox1, hy1)):
        rect(NWELL, *box)
    yc = (hy1 + oy1) / 2
    rect(TAP, ox0 + 0.5, yc - 0.25, ox1 - 0.5, yc + 0.25)
    rect(NSDM, ox0 + 0.375, yc - 0.375, ox1 - 0.375, yc + 0.375)
    rect(LI, ox0 + 0.5, yc - 0.165, ox1 - 0.5, yc + 0.165)
    for xc in cuts(ox0 + 0.55, ox1 - 0.55, 0.34):
        square(LICON, xc, yc, CUT)
    xt = ox0 + 1.0
    square(MCON, xt, yc, CUT)
    rect(M1, xt - STRAP / 2, yc - 0.145, xt + STRAP / 2, yc + 0.145)
    return oy1, [(xt, yc, "VDD", "up")]


def cc_length():
    """Channel drawn for each finger of the common-centroid block: the longer L."""
    return max(DEVICES["XMR"][2], DEVICES["XMF"][2])


def common_centroid(x0, y0, column):
    """One column of XMR and XMF single fingers, bottom to top as `column`."""
    _, wr, lr, nfr, _, _, _, _, _ = DEVICES["XMR"]
    _, wfx, lfx, nff, _, _, _, _, _ = DEVICES["XMF"]
    width = {"R": wr / nfr, "F": wfx / nff, "D": wr / nfr}
    length = {"R": lr, "F": lfx, "D": lr}
    lc = cc_length()                    # the channel drawn for every finger
    xl = x0 + 1.0                       # diffusion's left edge, after the tap
    xr = xl + SD + lc + SD              # right edge, the same for every finger
    x_vr, x_vf = xl + SD + lc / 2 - 2.0, xl + SD + lc / 2 + 2.0
    bus_x = {"VR": x_vr, "VF": x_vf}
    slot = max(width.values()) + 0.95
    top = y0 + len(column) * slot
    # substrate tap column and the VSS bar on the left contacts
    rect(TAP, x0, y0 - 0.9, x0 + 0.5, top - 0.95)
    rect(PSDM, x0 - 0.125, y0 - 1.025, x0 + 0.625, top - 0.825)
    sd_column(x0 + 0.25, y0, top - 0.95)
    rect(NSDM, xl - 0.125, y0 - 0.125, xr + 0.125, top - 0.825)
    rect(M1, x0 + 0.25 - STRAP / 2, y0 - 0.06, xl + SD / 2 + STRAP / 2, top)
    gate_pads = {"VR": [], "VF": []}
    s_slots = []
    for i, (kind, net) in enumerate(column):
        d0 = y0 + i * slot
        d1 = d0 + width[kind]
        rect(DIFF, xl, d0, xr, d1)
        g0 = xl + SD + (lc - length[kind]) / 2
        rect(POLY, g0, d0 - 0.13, g0 + length[kind], d1 + 0.45)
        sd_column(xl + SD / 2, d0, d1)
        sd_column(xr - SD / 2, d0, d1)
        if kind == "D":
            # dummy: gate and right contact strapped to the VSS bar
            poly_contact(g0 + 0.7, d1 + 0.285)
            rect(M1, xl + SD / 2, d1 + 0.285 - 0.16, g0 + 0.7, d1 + 0.285 + 0.16)
            rect(M1, xl + SD / 2, (d0 + d1) / 2 - 0.115, xr - SD / 2, (d0 + d1) / 2 + 0.115)
        else:
            s_slots.append((d0, d1))
            poly_contact(bus_x[net], d1 + 0.285)
            square(VIA1, bus_x[net], d1 + 0.285, 0.15)
            square(M2, bus_x[net], d1 + 0.285, 0.32)
            gate_pads[net].append(d1 + 0.285)
    # D bar on the right contacts of the active fingers, then metal2 past the dummy
    s0, s1 = s_slots[0][0], s_slots[-1][1]
    xs = xr - SD / 2
    rect(M1, xs - STRAP / 2, s0 - 0.03, xs + STRAP / 2, s1 + 0.45)
    via1(xs, s1 + 0.3)
    rect(M2, xs - 0.16, s1 + 0.3, xs + 0.16, top)
    via1(xs, top)
    # a second substrate tap column on the right, within 15 um of every finger
    xt = xr + 0.5
    rect(TAP, xt, y0 - 0.9, xt + 0.5, top - 0.95)
    rect(PSDM, xt - 0.125, y0 - 1.025, xt + 0.625, top - 0.825)
    sd_column(xt + 0.25, y0, top - 0.95)
    rect(M1, xt + 0.25 - STRAP / 2, top - 1.0, xt + 0.25 + STRAP / 2, top)
    terms = [(xs, top, "D", "up"), (x0 + 0.25, top, "VSS", "up"), (xt + 0.25, top, "VSS", "up")]
    for net, pads in gate_pads.items():
        rect(M2, bus_x[net] - 0.16, min(pads) - 0.16, bus_x[net] + 0.16, top)
        via1(bus_x[net], top)
        terms.append((bus_x[net], top, net, "up"))
    return xt + 0.625, top, terms


def capacitor(x0, y0):
    """MIM capacitor: capm on a metal3 bottom plate, metal4 top plate over
    via3; the bottom plate's own via3 row lies under a metal4 strip below it."""
    name, w, l, top_net, bottom_net = CAPACITOR
    rect(CAPM, x0, y0, x0 + w, y0 + l)
    rect(M3, x0 - 0.2, y0 - 2.0, x0 + w + 0.2, y0 + l + 0.2)
    rect(M4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    for yc in cuts(y0 + 0.5, y0 + l - 0.5, 2.0, 0.2):
        for xc in cuts(x0 + 0.5, x0 + w - 0.5, 2.0, 0.2):
            square(VIA3, xc, yc, 0.2)
    for xc in cuts(x0 + 0.5, x0 + w - 0.5, 0.8, 0.2):
        square(VIA3, xc, y0 - 1.2, 0.2)
    rect(M4, x0 - 0.2, y0 - 1.6, x0 + w + 0.2, y0 - 0.8)
    return {top_net: (x0 + 0.195, y0 + l / 2), bottom_net: (x0 + w / 2, y0 - 1.2)}


# ----------------------------------------------------------------------------
# Rows, channels and spines
# ----------------------------------------------------------------------------
def parts(item):
    """What a ROWS item draws: a list of (kind, arguments, width)."""
    name, _, index = item.partition("#")
    if name == "tap":
        return [("tap", (), 0.5)]
    if name == "CC":
        column = CC_COLUMNS[int(index)]
        return [("cc", (column,), 1.0 + 2 * SD + cc_length() + 1.125)]
    if name in RESISTORS:
        model, r_kohm, (a, b), n = RESISTORS[name]
        nets = [a] + [f"{name}_{k}" for k in range(1, n)] + [b]
        k = int(index or 0)
        length = segment_length(r_kohm, n)
        return [("res", (model, length, (nets[k], nets[k + 1])), length + 2 * 2.08 + 2 * 0.775 + 2.0)]
    model, w, length, nf, d, g, s, _, split = DEVICES[name]
    assert nf % split == 0, f"{name}: {nf} fingers in {split} copies"
    one = ("mos", (model, w / nf, length, nf // split, d, g, s, name in SHORT_DRAINS),
           nf // split * (length + SD) + SD + 0.75)
    return [one] * (split if not index else 1)


def all_nets():
    """Ports first, then the inner nets in the order the tables give them."""
    nets = list(PORTS)
    for _, items in ROWS:
        for item in items:
            for kind, args, _ in parts(item):
                more = {"mos": args[4:7], "res": args[2] if kind == "res" else (),
                        "cc": ("D",)}.get(kind, ())
                nets += [n for n in more if n not in nets]
    return nets


def build():
    kinds = [kind for column in CC_COLUMNS for kind, _ in column]
    assert kinds.count("R") == DEVICES["XMR"][3] and kinds.count("F") == DEVICES["XMF"][3]
    nets_all = all_nets()
    spine_x = {net: 1.0 + i * SPINE_PITCH for i, net in enumerate(nets_all)}
    x_start = spine_x[nets_all[-1]] + 3.0
    tracks = []          # (net, y, x_min, x_max)
    y = 0.0
    right = x_start
    widest = max(sum(width + GAP for item in items for _, _, width in parts(item)) for _, items in ROWS)
    for row_kind, items in ROWS:
        kind, _, well = row_kind.partition(":")
        drawn = [p for item in items for p in parts(item)]
        if kind == "dn":
            y += 2.5            # deep n-well to n-wells below: 4.5 um
        # the common-centroid block and what follows it go to the right end of
        # its row, next to the capacitor
        first_cc = next((i for i, p in enumerate(drawn) if p[0] == "cc"), None)
        if first_cc is not None:
            tail = sum(width + GAP for _, _, width in drawn[first_cc:])
        # the drains of the row go down, to a channel below it
        down_nets = sorted({args[4] for k, args, _ in drawn if k == "mos"}, key=nets_all.index)
        low_nets = {DEVICES[item.partition("#")[0]][4] for item in items
                    if item.partition("#")[0] in SHORT_DRAINS}
        drop = 2.0 + (SHORT_DRAIN_DROP if low_nets else 0.0)
        base = y + (len(down_nets) * TRACK_PITCH + drop + 0.2 if down_nets else 0.0)
        if kind != "res":
            base = max(base, y + 1.6)
        terms = []
        row_top = base
        x = x_start
        for i, (what, args, width) in enumerate(drawn):
            if i == first_cc:
                x = max(x, x_start + widest - tail)
            if what == "tap":
                x1, t, tt = tap(x, base - 0.9, "p" if kind == "p" else "n", well)
            elif what == "cc":
                x1, t, tt = common_centroid(x, base, *args)
            elif what == "res":
                x1, t, tt = resistor(x + 0.775, base, *args)
            else:
                x1, t, tt = mos(x + 0.75, base, *args)
            terms += tt
            row_top = max(row_top, t)
            x = x1 + GAP
        row_right = x - GAP
        if kind != "res":
            # tap strip under the whole row, joined to the tap cells at its ends
            rect(TAP, x_start, base - 0.9, row_right, base - 0.45)
            rect(PSDM if kind != "p" else NSDM, x_start - 0.125, base - 1.025, row_right + 0.125, base - 0.325)
            rect(LI, x_start, base - 0.84, row_right, base - 0.51)
            for xc in cuts(x_start + 1.0, row_right - 1.0, 0.34):
                square(LICON, xc, base - 0.675, CUT)
        if kind == "p":
            rect(NWELL, x_start - 0.6, base - 1.3, row_right + 0.6,
                 max(base + 1.0, *(base + args[1] for k, args, _ in drawn if k == "mos")) + 0.6)
        if kind == "dn":
            t, tt = deep_nwell(x_start - 0.125, base - 1.025, row_right + 0.125, row_top)
            terms += tt
            row_top = t
        right = max(right, row_right)
        # channels: one track per net, in the nets' order; the drains of
        # SHORT_DRAINS devices on metal1
        for direction in ("down", "up"):
            nets = sorted({t[2] for t in terms if t[3] == direction}, key=nets_all.index)
            if direction == "down":
                ys = {n: base - drop - k * TRACK_PITCH for k, n in enumerate(nets)}
            else:
                ys = {n: row_top + 1.0 + k * TRACK_PITCH for k, n in enumerate(nets)}
            for net in nets:
                xs = [t[0] for t in terms if t[2] == net and t[3] == direction]
                layer = M1 if direction == "down" and net in low_nets else M2
                tracks.append((net, ys[net], spine_x[net], max(xs), layer))
            for xt, yt, net, d in terms:
                if d != direction:
                    continue
                rect(M1, xt - STRAP / 2, yt, xt + STRAP / 2,
                     ys[net] + (0.16 if d == "up" else -0.16))
                if not (d == "down" and net in low_nets):
                    via1(xt, ys[net])
            if direction == "up":
                y = (max(ys.values()) if ys else row_top) + 1.5 + (2.5 if kind == "dn" else 0.0)
    # capacitor beside the common-centroid column, to the right of the rows
    cap_x, cap_y = right + 5.0, 2.5
    plates = capacitor(cap_x, cap_y)
    straps = {}
    for net, (px, py) in plates.items():
        y0 = py if net != CAPACITOR[3] else 2.5 + CAPACITOR[2] / 2
        straps[net] = y0
        if net == CAPACITOR[3]:
            rect(M4, spine_x[net] - 0.3, y0 - 0.5, px + 1.0, y0 + 0.5)
        else:
            rect(M4, spine_x[net] - 0.3, py - 0.4, px, py + 0.4)
        square(VIA3, spine_x[net], y0, 0.2)
    # tracks and spines
    for net, yt, x0, x1, layer in tracks:
        if layer == M1:
            # a metal2 stub from the spine's via2 to a via1 beside it
            rect(M1, x0 + 0.6, yt - TRACK / 2, x1 + 0.3, yt + TRACK / 2)
            rect(M2, x0 - 0.25, yt - TRACK / 2, x0 + 0.76, yt + TRACK / 2)
            via1(x0 + 0.6, yt)
        else:
            rect(M2, x0 - 0.25, yt - TRACK / 2, x1 + 0.3, yt + TRACK / 2)
        square(VIA2, x0, yt, 0.2)
    for net in nets_all:
        ys = [t[1] for t in tracks if t[0] == net] + ([straps[net]] if net in straps else [])
        lo, hi = min(ys) - 0.3, max(ys) + 0.3
        if net in PORTS:
            hi = max(hi, lo + 4.0)
        hi = max(hi, lo + 2.0)
        rect(M3, spine_x[net] - SPINE / 2, lo, spine_x[net] + SPINE / 2, hi)
        if net in PORTS:
            rect(M3_PIN, spine_x[net] - SPINE / 2, hi - 1.0, spine_x[net] + SPINE / 2, hi)
            TOP.add(gdstk.Label(net, (spine_x[net], hi - 0.5), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
    x_min, y_min, x_max, y_max = *TOP.bounding_box()[0], *TOP.bounding_box()[1]
    rect(BOUNDARY, x_min, y_min, x_max, y_max)


def main(out):
    build()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(TOP)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = TOP.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/adaptive_core.gds")
