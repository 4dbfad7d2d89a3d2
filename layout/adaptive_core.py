# ============================================================================
# adaptive_core.py  Layout of adaptive_core: adaptive gain stage and V_R generator
# ============================================================================
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) and the rules used below, in um
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
DNWELL = (64, 18)
RPM, URPM, POLYRES, BOUNDARY = (86, 20), (79, 20), (66, 13), (235, 4)
M3_LABEL, M3_PIN, M4_LABEL, M4_PIN = (70, 5), (70, 16), (71, 5), (71, 16)

SD = 0.29           # source/drain column: licon 0.17 + 2 x 0.06 to the gate
CUT = 0.17          # licon and mcon
STRAP = 0.26        # vertical metal1 strap
TRACK = 0.30        # metal2 track width
TRACK_GAP = 0.50    # between tracks, edge to edge
SPINE = 0.40        # metal3 spine width
SPINE_GAP = 0.80
GAP = 2.0           # between devices in a row
CAP_GAP = 2.0       # between MIM units
GRID = 0.005

# ----------------------------------------------------------------------------
# Devices, read from the netlists: each device's model, finger W, L, finger
# count and nets come from its typed-out fingers NAME_1 ... NAME_n
# ----------------------------------------------------------------------------
NETLISTS = ["analog/adaptive_core.spice", "analog/adaptive_gain.spice", "analog/vr_generator.spice"]
TOP_CELL = "adaptive_core"


def read_subckts(paths):
    """Every .subckt of the files: {name: (ports, [instance lines as words])}."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current[1].append(words)
    return subckts


def flatten(subckts, cell, nets, out, owner):
    """Kit instances of `cell`, its inner nets by their own names; `owner`
    keeps each inner name to one subcircuit."""
    ports, lines = subckts[cell]
    local = dict(zip(ports, nets))
    for words in lines:
        if words[0][0] in "Cc":
            continue                    # estimated wire loads: the drawing replaces them
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        child, pins = nodes[-1], nodes[:-1]
        for pin in pins:
            if pin not in local:
                assert owner.setdefault(pin, cell) == cell, f"{pin} is inner to {owner[pin]} and {cell}"
        pins = [local.get(pin, pin) for pin in pins]
        if child in subckts:
            flatten(subckts, child, pins, out, owner)
        else:
            out.append((words[0], child.replace("sky130_fd_pr__", ""), pins, params))


def read_devices():
    """MOSFETs {name: (model, finger W, L, count, drain, gate, source, body)},
    resistors {name: (model, body length l in um, (a, b))}, capacitor units (name, model,
    W, L, count, top net, bottom net)."""
    subckts = SUBCKTS
    flat = []
    flatten(subckts, TOP_CELL, subckts[TOP_CELL][0], flat, {})
    mos, res, caps = {}, {}, {}
    for inst, model, pins, params in flat:
        name = re.sub(r"_\d+$", "", inst)
        if "fet" in model:
            key = (model, float(params["W"]), float(params["L"]), *pins)
            assert int(params.get("nf", 1)) == 1, f"{inst}: drawn fingers are typed out, nf=1"
            if name in mos:
                assert mos[name][0] == key, f"{inst} differs from {name}'s other fingers"
                mos[name][1] += 1
            else:
                mos[name] = [key, 1]
        elif model.startswith("res_"):
            length = eval(params["l"].strip("{}"), {})          # l={(R-0.96)/0.995}
            res[name] = (model, length, tuple(pins[:2]))
        elif model.startswith("cap_mim"):
            key = (model, float(params["W"]), float(params["L"]), *pins)
            caps.setdefault(name, [key, 0])[1] += 1
        else:
            raise SystemExit(f"{inst}: no drawing for {model}")
    devices = {n: (k[0], k[1], k[2], count, *k[3:]) for n, (k, count) in mos.items()}
    assert len(caps) == 1, f"one capacitor array is drawn, not {sorted(caps)}"
    (cname, (ckey, ccount)), = caps.items()
    return devices, res, (cname, ckey[0], ckey[1], ckey[2], ccount, ckey[3], ckey[4])


# Poly resistors: a resistor of n segments is n bodies in series, each l/n
# of the schematic's l = (R - 0.96) / 0.995 um: LVS merges them into one of
# length l, as it compares sizes to 1 %. Each segment has heads of its own,
# so the drawn resistor is (n - 1) x 0.96 kOhm above the schematic's R.
SUBCKTS = read_subckts(NETLISTS)
DEVICES, RESISTORS, CAPACITOR = read_devices()

# ----------------------------------------------------------------------------
# Placement. Rows bottom to top: (name, KIND:NET, items). n: NMOS on the
# substrate, taps to NET; dn: NMOS in an isolated p-well (taps to NET) in a
# deep n-well tied to VDD; p: PMOS in an n-well tapped to NET; res: poly
# resistors. NAME#k is copy k of a device split into SPLIT[NAME] copies (or
# segment k of a resistor), NAME? a device drawn if the netlists have it,
# NAME* a device spread over as many rows of this name as it needs, one copy
# a row, each row no wider than the widest of the others; "CC" the
# common-centroid block of XMR and XMF.
# Row "stage" is drawn against its right end, beside the capacitor; rows of
# ABOVE_CAP stand above the capacitor, as wide as the core (the resistors,
# whose segments fit one such row).
# ----------------------------------------------------------------------------
SPLIT = {"XRO": 3}
ABOVE_CAP = {"res"}
ROWS = [
    ("vrt", "n:VSS", ["tap", "XN2", "XND", "XN1", "tap"]),
    ("stage", "n:VSS", ["tap", "XM1", "XMS", "CC", "tap"]),
    ("casc", "dn:DI", ["tap", "XMC?", "tap"]),
    ("lpn", "dn:B", ["tap", "XNDN", "XNRA", "XNRB", "tap"]),
    ("lpp", "p:B", ["tap", "XPD", "XPRA", "XPRB", "tap"]),
    ("vrp", "p:VDD", ["tap", "XP1", "XP2", "XPS", "XPSN", "XPB", "tap"]),
    ("res", "res", ["XRO#0", "XRO#1", "XRO#2", "XRS"]),
    ("load", "p:VDD", ["tap", "XMP*", "tap"]),
]
# XM1 is drawn with its source S on the drain columns, which leave the row
# downward beside XMS's drains: S then joins the two on one short strap below
# the row, and D joins XMS and the block on one above it. An input cascode
# XMC, if the netlist has one, has a row of its own above the stage, its
# body on its source DI: a p-well isolated in deep n-well, tapped to DI; its
# drains (OUT) leave downward, its sources join XM1's drains (DI) on a spine.
# A row with none of its devices in the netlists is left out.
SWAPPED = {"XM1"}
# The load's drains are contacted at the diffusion's lower end only and run
# on metal1 this far below the row: with full-height drain straps and a
# metal2 track, OUT had 14.7 fF to the load's gate PL; one contact carries a
# finger's current.
SHORT_DRAINS = {"XMP"}
SHORT_DRAIN_LENGTH = 0.5
SHORT_DRAIN_DROP = 3.0

# ----------------------------------------------------------------------------
# Routes, net by net. A row's terminals leave it on vertical metal1 straps,
# drains down and the rest up, to horizontal metal2 tracks above and below
# it. ROUTES gives each net's tracks as (row, side, slot[, width]): slot 0
# lies nearest the row, and a slot whose net has no terminal in that row is
# left out; widths are TRACK unless given. A net with a spine width meets on
# a vertical metal3 spine at the left edge, the spines in the table's order,
# where the ports are labelled; a net without (None) is local, its one track
# spanning its terminals. VSS runs between OUT and VR wherever they run side
# by side. The degeneration's tracks D and S and the stage's ground are wide,
# as their resistance adds to the degeneration's.
# ----------------------------------------------------------------------------
ROUTES = {
    "CO": (SPINE, [("stage", "up", 6), ("casc", "up", 2)]),
    "FE": (SPINE, [("vrt", "up", 2)]),
    "OUT": (SPINE, [("res", "up", 0), ("casc", "down", 0), ("load", "down", 0)]),
    "VSS": (2.0, [("res", "up", 4), ("vrt", "up", 0), ("stage", "up", 3, 3.0)]),
    "VR": (SPINE, [("stage", "up", 4), ("lpn", "down", 0), ("lpp", "down", 0), ("vrp", "down", 3)]),
    "PL": (SPINE, [("load", "up", 1)]),
    "VF": (SPINE, [("stage", "up", 5)]),
    "RSTB": (SPINE, [("vrp", "up", 4)]),
    "PB": (SPINE, [("vrp", "up", 3)]),
    "NB": (SPINE, [("vrt", "up", 1)]),
    "VDD": (SPINE, [("casc", "up", 0), ("lpn", "up", 0), ("load", "up", 0), ("vrp", "up", 0)]),
    "S1": (SPINE, [("res", "up", 3), ("vrt", "up", 4)]),
    "A": (SPINE, [("vrt", "down", 1), ("vrp", "down", 0), ("vrp", "up", 1)]),
    "B": (SPINE, [("vrt", "down", 0), ("vrt", "up", 3), ("lpn", "up", 1), ("lpp", "up", 1),
                  ("vrp", "down", 1), ("vrp", "up", 2)]),
    "G": (SPINE, [("vrt", "down", 2), ("lpp", "down", 1), ("lpp", "up", 2)]),
    "GN": (SPINE, [("lpn", "down", 1), ("lpn", "up", 2), ("vrp", "down", 2)]),
    "PM": (SPINE, [("lpp", "down", 2), ("lpp", "up", 0)]),
    "NM": (SPINE, [("lpn", "down", 2), ("lpn", "up", 3)]),
    "XRO_1": (None, [("res", "up", 1)]),
    "XRO_2": (None, [("res", "up", 2)]),
    "D": (None, [("stage", "up", 0, 3.0)]),
    "DI": (SPINE, [("stage", "up", 1), ("casc", "up", 1)]),
    "S": (None, [("stage", "down", 0, 3.0)]),
}
PORTS = SUBCKTS[TOP_CELL][0]
# the capacitor's top plate reaches the VR spine on metal4 at this height
# within the stage row's devices, where no OUT track runs beneath it
CAP_STRAP_ROW = "stage"


# ----------------------------------------------------------------------------
# Common-centroid block of XMR and XMF: columns of single fingers, each a
# palindrome with a dummy (XMR's size, every terminal on VSS) at each end;
# the columns mirror about the centre one, so both devices' centroids lie at
# the block's centre. Each finger's gate is centred on a diffusion drawn for
# the longer L, so the centroids agree across the columns too.
# ----------------------------------------------------------------------------
CC_DEVICES = ("XMR", "XMF")
CC_COLUMN_COUNT = 3


def half_column(length, count, inner):
    """`length` slots, `count` of them F: evenly spread, or packed at the
    inner end; listed from the column's end toward its middle."""
    slots = ["R"] * length
    for k in range(count):
        at = length - 1 - k if inner else int((k + 0.5) * length / count)
        slots[at] = "F"
    return slots


def palindrome(r, f, inner):
    """A column of r R and f F fingers that reads the same both ways."""
    assert (r % 2) + (f % 2) <= 1, f"no palindrome of {r} R and {f} F"
    half = half_column((r + f) // 2, f // 2, inner)
    middle = ["R"] * (r % 2) + ["F"] * (f % 2)
    return half + middle + half[::-1]


def cc_columns(n_r, n_f, columns=CC_COLUMN_COUNT):
    """Columns for n_r R and n_f F fingers; outer pairs alike, the most even heights."""
    pairs, centre = columns // 2, columns % 2
    best = None
    for r_c in range(n_r + 1) if centre else [0]:
        for f_c in range(n_f + 1) if centre else [0]:
            if (n_r - r_c) % (2 * pairs) or (n_f - f_c) % (2 * pairs):
                continue
            r_o, f_o = (n_r - r_c) // (2 * pairs), (n_f - f_c) // (2 * pairs)
            if (r_o % 2) + (f_o % 2) > 1 or (centre and (r_c % 2) + (f_c % 2) > 1):
                continue
            if centre and (r_c + f_c - r_o - f_o) % 2:
                continue                # heights must differ by whole dummy pairs
            spread = (abs(r_c + f_c - r_o - f_o), abs(f_c - f_o)) if centre else (0, 0)
            if best is None or spread < best[0]:
                best = (spread, r_o, f_o, r_c, f_c)
    assert best is not None, f"no common centroid of {n_r} R and {n_f} F in {columns} columns"
    _, r_o, f_o, r_c, f_c = best
    outer = palindrome(r_o, f_o, False)
    cols = [outer] * pairs + ([palindrome(r_c, f_c, True)] if centre else []) + [outer] * pairs
    height = max(len(c) for c in cols)
    net = {"R": "VR", "F": "VF", "D": "VSS"}
    out = []
    for col in cols:
        pad = (height - len(col)) // 2
        kinds = ["D"] * (pad + 1) + col + ["D"] * (pad + 1)
        out.append([(k, DEVICES[CC_DEVICES[0]][5] if k == "R" else
                     DEVICES[CC_DEVICES[1]][5] if k == "F" else net[k]) for k in kinds])
    return out


CC_COLUMNS = cc_columns(DEVICES["XMR"][3], DEVICES["XMF"][3])


# sheet resistance (Ohm/square) of the metals, from the kit's typical corner
KIT_RC = pathlib.Path("sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice")


def sheet_resistance():
    import os
    text = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_RC).read_text()
    values = dict(re.findall(r"\b(rm[1-4])\s*=\s*([0-9.eE+-]+)", text))
    return {M1: float(values["rm1"]), M2: float(values["rm2"]),
            M3: float(values["rm3"]), M4: float(values["rm4"])}


TOP = gdstk.Cell("adaptive_core")
CANVAS = TOP        # the cell drawn into unless one is given


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1, cell=None):
    (CANVAS if cell is None else cell).add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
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
    return max(DEVICES[name][2] for name in CC_DEVICES)


CC_D_BAR = 1.2      # metal2 over each column's drain contacts


def common_centroid(x0, y0, column):
    """One column of XMR and XMF single fingers, bottom to top as `column`.
    Its drain contacts are joined by a metal2 bar that runs up into the D
    strap (returned as a terminal "bar" for the caller to extend)."""
    r, f = (DEVICES[name] for name in CC_DEVICES)
    width = {"R": r[1], "F": f[1], "D": r[1]}
    length = {"R": r[2], "F": f[2], "D": r[2]}
    lc = cc_length()                    # the channel drawn for every finger
    assert lc >= 6.0, "the gate buses need 6 um of channel between the contacts"
    xl = x0 + 1.0                       # diffusion's left edge, after the tap
    xr = xl + SD + lc + SD              # right edge, the same for every finger
    x_vr, x_vf = xl + SD + lc / 2 - 2.0, xl + SD + lc / 2 + 2.0
    bus_x = {r[5]: x_vr, f[5]: x_vf}
    slot = max(width.values()) + 0.95
    top = y0 + len(column) * slot
    # substrate tap column and the VSS bar on the left contacts
    rect(TAP, x0, y0 - 0.9, x0 + 0.5, top - 0.95)
    rect(PSDM, x0 - 0.125, y0 - 1.025, x0 + 0.625, top - 0.825)
    sd_column(x0 + 0.25, y0, top - 0.95)
    rect(NSDM, xl - 0.125, y0 - 0.125, xr + 0.125, top - 0.825)
    rect(M1, x0 + 0.25 - STRAP / 2, y0 - 0.06, xl + SD / 2 + STRAP / 2, top)
    gate_pads = {net: [] for net in bus_x}
    s_slots = []
    xs = xr - SD / 2
    for i, (kind, net) in enumerate(column):
        d0 = y0 + i * slot
        d1 = d0 + width[kind]
        rect(DIFF, xl, d0, xr, d1)
        g0 = xl + SD + (lc - length[kind]) / 2
        rect(POLY, g0, d0 - 0.13, g0 + length[kind], d1 + 0.45)
        sd_column(xl + SD / 2, d0, d1)
        sd_column(xs, d0, d1)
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
            via1(xs, (d0 + d1) / 2)
    # D: metal1 over the active fingers' right contacts, metal2 bar above it
    s0, s1 = s_slots[0][0], s_slots[-1][1]
    rect(M1, xs - STRAP / 2, s0 - 0.03, xs + STRAP / 2, s1 + 0.45)
    rect(M2, xs - CC_D_BAR / 2, s0, xs + CC_D_BAR / 2, top)
    # a second substrate tap column on the right, within 15 um of every finger
    xt = xr + 0.5
    rect(TAP, xt, y0 - 0.9, xt + 0.5, top - 0.95)
    rect(PSDM, xt - 0.125, y0 - 1.025, xt + 0.625, top - 0.825)
    sd_column(xt + 0.25, y0, top - 0.95)
    rect(M1, xt + 0.25 - STRAP / 2, top - 1.0, xt + 0.25 + STRAP / 2, top)
    terms = [(xs, top, "D", "bar"), (x0 + 0.25, top, "VSS", "up"), (xt + 0.25, top, "VSS", "up")]
    for net, pads in gate_pads.items():
        if not pads:
            continue
        rect(M2, bus_x[net] - 0.16, min(pads) - 0.16, bus_x[net] + 0.16, top)
        via1(bus_x[net], top)
        terms.append((bus_x[net], top, net, "up"))
    return xt + 0.625, top, terms, (s1 - s0)


def capacitor_array(x0, y0, cell=None):
    """MIM units in a grid: capm on one metal3 bottom plate, each unit's
    metal4 top plate over via3, the plates joined by metal4 across the gaps;
    the bottom plate's via3 row lies under a metal4 strip below the grid.
    Returns the top plate's and the strip's metal4 boxes and the grid's size."""
    name, model, w, l, count, top_net, bottom_net = CAPACITOR
    assert 2.0 <= w <= 30.0 and 2.0 <= l <= 30.0, f"{name}: {w} x {l} um, the kit's cell is 2 to 30 um"
    cols = math.ceil(math.sqrt(count))
    px, py = w + CAP_GAP, l + CAP_GAP
    width, height = cap_size()
    rect(M3, x0 - 0.2, y0 - 2.0, x0 + width + 0.2, y0 + height + 0.2, cell)
    for k in range(count):
        i, j = k % cols, k // cols
        ux, uy = x0 + i * px, y0 + j * py
        rect(CAPM, ux, uy, ux + w, uy + l, cell)
        rect(M4, ux + 0.195, uy + 0.195, ux + w - 0.195, uy + l - 0.195, cell)
        for yc in cuts(uy + 0.5, uy + l - 0.5, 2.0, 0.2):
            for xc in cuts(ux + 0.5, ux + w - 0.5, 2.0, 0.2):
                square_in(cell, VIA3, xc, yc, 0.2)
        if i + 1 < cols and k + 1 < count:
            rect(M4, ux + w - 0.2, uy + l / 2 - 0.5, ux + px + 0.2, uy + l / 2 + 0.5, cell)
        if k + cols < count:
            rect(M4, ux + w / 2 - 0.5, uy + l - 0.2, ux + w / 2 + 0.5, uy + py + 0.2, cell)
    for xc in cuts(x0 + 0.5, x0 + width - 0.5, 0.8, 0.2):
        square_in(cell, VIA3, xc, y0 - 1.2, 0.2)
    strip = (x0 - 0.2, y0 - 1.6, x0 + width + 0.2, y0 - 0.8)
    rect(M4, *strip, cell=cell)
    plate = (x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    return plate, strip, width, height


def cap_size():
    """The MIM array's width and height: units in a grid as near square as goes."""
    _, _, w, l, count, _, _ = CAPACITOR
    cols = math.ceil(math.sqrt(count))
    rows = math.ceil(count / cols)
    return cols * w + (cols - 1) * CAP_GAP, rows * l + (rows - 1) * CAP_GAP


def square_in(cell, layer, xc, yc, size):
    xc, yc = snap(xc), snap(yc)
    rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2, cell)


# ----------------------------------------------------------------------------
# Rows, tracks and spines
# ----------------------------------------------------------------------------
def device_name(item):
    return item.partition("#")[0].rstrip("?*")


def copies(name):
    """The finger counts of a device's SPLIT copies, as even as they go."""
    nf, n = DEVICES[name][3], SPLIT.get(name, 1)
    return [nf // n + (k < nf % n) for k in range(n)]


def parts(item):
    """What a ROWS item draws: a list of (kind, arguments, width)."""
    name, _, index = item.partition("#")
    if name == "tap":
        return [("tap", (), 0.5)]
    if name == "CC":
        return [("cc", (column,), 1.0 + 2 * SD + cc_length() + 1.125) for column in CC_COLUMNS]
    if name.endswith("?"):
        name = name[:-1]
        if name not in DEVICES:
            return []
    if name in RESISTORS:
        model, body, (a, b) = RESISTORS[name]
        n = SPLIT.get(name, 1)
        nets = [a] + [f"{name}_{k}" for k in range(1, n)] + [b]
        k = int(index or 0)
        length = body / n
        return [("res", (model, length, (nets[k], nets[k + 1])), length + 2 * 2.08 + 2 * 0.775 + 2.0)]
    model, wf, length, _, d, g, s, _ = DEVICES[name]
    if name in SWAPPED:
        d, s = s, d
    nf = copies(name)[int(index or 0)]
    return [("mos", (model, wf, length, nf, d, g, s, name in SHORT_DRAINS),
             nf * (length + SD) + SD + 0.75)]


def row_width(items):
    return sum(width + GAP for item in items for _, _, width in parts(item))


def expand_rows(rows, wide=()):
    """ROWS as (row, group, KIND:NET, items), each NAME* device spread over
    rows of its group, as few as keep them within the widest other row, or,
    for a group in `wide` (drawn above the capacitor), within the core's
    whole width: the widest other row, the gap and the capacitor array."""
    rows = [(group, kind, items) for group, kind, items in rows
            if any(device_name(i) in DEVICES or device_name(i) in RESISTORS or i == "CC"
                   for i in items if i != "tap")]
    widest = max(row_width(items) for group, _, items in rows
                 if group not in ABOVE_CAP and not any(i.endswith("*") for i in items))
    out = []
    for group, kind, items in rows:
        spread = [i for i in items if i.endswith("*")]
        if not spread:
            out.append((group, group, kind, items))
            continue
        item, = spread
        name = item[:-1]
        _, _, length, nf = DEVICES[name][:4]
        width = widest + (CAP_GAP_X + cap_size()[0] if group in wide else 0.0)
        room = width - row_width([i for i in items if i != item]) - (SD + 0.75 + GAP)
        per_row = max(1, int(room / (length + SD)))
        SPLIT[name] = -(-nf // per_row)
        for k in range(SPLIT[name]):
            copy = f"{name}#{k}" if SPLIT[name] > 1 else name
            out.append((f"{group}{k}", group, kind, [copy if i == item else i for i in items]))
    return out


# Rows are stacked left of the capacitor array, which stands beside the
# lowest of them. A group drawn above the array's top (by CAP_CLEAR) may be
# as wide as the whole core: the groups of ABOVE_CAP always, and each spread
# group if that leaves the core lower (plan_rows() draws it both ways aside).
CAP_GAP_X = 5.0     # rows' right end to the array's bottom plate
CAP_Y = 2.5         # the array's lowest unit
CAP_CLEAR = 2.0     # the array's top to a wide row's lowest track
WIDE = set(ABOVE_CAP)   # groups drawn above the array, across the core
ROWS_BY_GROUP = {group: items for group, _, items in ROWS}
PLACED_ROWS = expand_rows(ROWS, WIDE)


def plan_rows(x_start):
    """Chooses WIDE and PLACED_ROWS: for each spread group, the core's height
    with the group beside the rows or above the array, the lower kept."""
    global PLACED_ROWS, CANVAS
    groups = [g for g, _, items in ROWS if any(i.endswith("*") for i in items)]
    plan = {}
    for group in groups:
        heights = plan[group] = {}
        for wide in (False, True):
            trial = WIDE | {group} if wide else WIDE - {group}
            PLACED_ROWS = expand_rows(ROWS, trial)
            saved, CANVAS = CANVAS, gdstk.Cell("trial")
            rows = place_rows(x_start, trial)
            CANVAS = saved
            heights[wide] = (max(max([y for y, _, _ in r[6].values()] + [r[3]]) for r in rows),
                             SPLIT[device_name([i for i in ROWS_BY_GROUP[group] if i.endswith("*")][0])])
        if heights[True] < heights[False]:
            WIDE.add(group)
        else:
            WIDE.discard(group)
    PLACED_ROWS = expand_rows(ROWS, WIDE)
    return plan


def check_placement():
    """Every device of the netlists is drawn once, each copy once; every net
    drawn is routed, and a local net has one track."""
    placed = [item.rstrip("?") for _, _, _, items in PLACED_ROWS for item in items
              if item not in ("tap", "CC") and (not item.endswith("?") or item[:-1] in DEVICES)]
    want = [f"{n}#{k}" if SPLIT.get(n, 1) > 1 else n
            for n in list(DEVICES) + list(RESISTORS) if n not in CC_DEVICES
            for k in range(SPLIT.get(n, 1))]
    assert sorted(placed) == sorted(want), f"placed {sorted(set(placed) ^ set(want))} wrongly"
    kinds = [kind for column in CC_COLUMNS for kind, _ in column]
    assert kinds.count("R") == DEVICES["XMR"][3] and kinds.count("F") == DEVICES["XMF"][3]
    shape = [[kind for kind, _ in column] for column in CC_COLUMNS]
    for column in shape:
        assert column == column[::-1] and column[0] == column[-1] == "D"
    assert shape == shape[::-1]
    for net in PORTS:
        assert ROUTES[net][0] is not None, f"port {net} has no spine"


def channel(group, side, present):
    """The nets of a row's channel on `side` that have terminals there, from
    the row outward, with their widths."""
    slots = sorted((slot, net, (width or [TRACK])[0]) for net, (_, tracks) in ROUTES.items()
                   for g, s, slot, *width in tracks if g == group and s == side and net in present)
    nets = [net for _, net, _ in slots]
    assert set(nets) == set(present), f"row {group} {side}: no track for {sorted(set(present) - set(nets))}"
    assert len(set(slot for slot, _, _ in slots)) == len(slots), f"row {group} {side}: slots shared"
    return [(net, width) for _, net, width in slots]


def channel_offsets(nets):
    """Centre offsets of a channel's tracks from its inner edge, and its depth."""
    offsets, at = {}, 0.0
    for net, width in nets:
        offsets[net] = at + width / 2
        at += width + TRACK_GAP
    return offsets, at - TRACK_GAP


def draw_row(kind, well, drawn, x_start, base, right_end):
    """A row's devices, taps and wells from x_start at height base; the
    stage row's devices against right_end. Returns terminals, top and right."""
    terms, row_top, x, cc = [], base, x_start, []
    for i, (what, args, width) in enumerate(drawn):
        if right_end is not None and i == 1:
            # after its tap cell, the row's devices go to its right end
            x = max(x, right_end - sum(w + GAP for _, _, w in drawn[1:]))
        if what == "tap":
            x1, t, tt = tap(x, base - 0.9, "p" if kind == "p" else "n", well)
        elif what == "cc":
            x1, t, tt, active = common_centroid(x, base, *args)
            cc.append(active)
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
    return terms, row_top, row_right, cc


def side_nets(terms, side):
    return {t[2] for t in terms if t[3] == side or (t[3] == "bar" and side == "up")}


def place_rows(x_start, wide=None):
    """Every row and its channels' track heights, bottom to top: a list of
    (row, group, base, top, terminals, {(side, net): (y, width, layer)});
    the groups in `wide` (WIDE unless given) start above the array."""
    global CANVAS
    wide = WIDE if wide is None else wide
    right_end = x_start + max(row_width(items) for _, group, _, items in PLACED_ROWS
                              if group not in wide)
    cap_top = CAP_Y + cap_size()[1] + 0.2
    placed, y, started = [], 0.0, set()
    for row, group, row_kind, items in PLACED_ROWS:
        if group in wide and group not in started:
            y = max(y, cap_top + CAP_CLEAR)
        started.add(group)
        kind, _, well = row_kind.partition(":")
        drawn = [p for item in items for p in parts(item)]
        align = right_end if group == CAP_STRAP_ROW else None
        # the channels' nets, from the row drawn once aside
        saved, CANVAS = CANVAS, gdstk.Cell("scratch")
        probe = draw_row(kind, well, drawn, x_start, 0.0, align)[0]
        CANVAS = saved
        down = channel(group, "down", side_nets(probe, "down"))
        up = channel(group, "up", side_nets(probe, "up"))
        if kind == "dn":
            y += 2.5            # deep n-well to n-wells below: 4.5 um
        low = {DEVICES[device_name(i)][4] for i in items if device_name(i) in SHORT_DRAINS}
        drop = 2.0 + (SHORT_DRAIN_DROP if low else 0.0)
        down_off, down_depth = channel_offsets(down)
        base = snap(y + (down_depth + drop + 0.2 if down else 0.0))
        if kind != "res":
            base = max(base, snap(y + 1.6))
        terms, row_top, row_right, cc = draw_row(kind, well, drawn, x_start, base, align)
        if group in wide:
            assert row_right <= right_end - GAP + CAP_GAP_X + cap_size()[0] + 0.2, \
                f"row {row} is wider than the core"
        tracks = {}
        for net, width in down:
            tracks["down", net] = (base - drop - down_off[net] + TRACK / 2, width, M1 if net in low else M2)
        up_off, _ = channel_offsets(up)
        for net, width in up:
            tracks["up", net] = (row_top + 1.0 + up_off[net] - TRACK / 2, width, M2)
        top = max([y_ + w / 2 for y_, w, _ in tracks.values()] + [row_top])
        y = top + 1.35 + (2.5 if kind == "dn" else 0.0)
        placed.append((row, group, base, row_top, row_right, terms, tracks, cc))
    return placed


def draw_straps(terms, side, net, yt, width, layer):
    """Each terminal of `net` on `side` to its track at yt: a metal1 strap and
    via1s, or the common-centroid column's metal2 drain bar run on."""
    half = width / 2
    for xt, y0, n, d in terms:
        if n != net:
            continue
        if d == "bar" and side == "up":
            rect(M2, xt - CC_D_BAR / 2, y0, xt + CC_D_BAR / 2, yt)
            continue
        if d != side:
            continue
        far = yt + (half - 0.14 if d == "up" else -(half - 0.14))
        rect(M1, xt - STRAP / 2, y0, xt + STRAP / 2, far + (0.02 if d == "up" else -0.02))
        if layer == M1:
            continue
        for yv in cuts(yt - half + 0.1, yt + half - 0.1, 0.5, 0.15) if half > 0.3 else [yt]:
            via1(xt, yv)


def build():
    spine_x, at = {}, 1.0
    for net, (width, _) in ROUTES.items():
        if width is not None:
            spine_x[net] = at + width / 2
            at += width + SPINE_GAP
    plan = plan_rows(at + 2.0)
    check_placement()
    rows = place_rows(at + 2.0)
    right = max(r[4] for r in rows if r[1] not in WIDE)
    # capacitor array beside the stage row, to the right of the rows
    plate, strip, cap_w, cap_h = capacitor_array(right + CAP_GAP_X, CAP_Y)
    top_net, bottom_net = CAPACITOR[5], CAPACITOR[6]
    base, row_top = [(r[2], r[3]) for r in rows if r[1] == CAP_STRAP_ROW][0]
    yv = min(max((base + row_top) / 2, plate[1] + 0.6), plate[3] - 0.6)
    rect(M4, spine_x[top_net] - 0.3, yv - 0.5, plate[0] + 1.0, yv + 0.5)
    square(VIA3, spine_x[top_net], yv, 0.2)
    ys_bottom = (strip[1] + strip[3]) / 2
    rect(M4, spine_x[bottom_net] - 0.3, strip[1], strip[0] + 1.0, strip[3])
    square(VIA3, spine_x[bottom_net], ys_bottom, 0.2)
    plate_y = {top_net: yv, bottom_net: ys_bottom}

    # each net: its straps and tracks row by row, then its spine
    wires = []          # (net, "h" or "v", centre, lo, hi, half width), for the checks
    straps = {}         # net: (layer, length, width) of the degeneration's straps
    spans = {}
    for net, (spine_w, _) in ROUTES.items():
        for row, group, base, row_top, _, terms, tracks, _ in rows:
            for (side, n), (yt, width, layer) in tracks.items():
                if n != net:
                    continue
                draw_straps(terms, side, net, yt, width, layer)
                xs = [t[0] for t in terms if t[2] == net and t[3] in (side, "bar")]
                h = width / 2
                if spine_w is None:
                    x0, x1 = min(xs) - 0.6, max(xs) + 0.6
                    rect(layer, x0, yt - h, x1, yt + h)
                    if width > TRACK:
                        straps[net] = (layer, x1 - x0, width)
                else:
                    x0, x1 = spine_x[net], max(xs)
                    if layer == M1:
                        # a metal2 stub from the spine's via2 to a via1 beside it
                        rect(M1, x0 + 0.6, yt - h, x1 + 0.3, yt + h)
                        rect(M2, x0 - 0.25, yt - h, x0 + 0.76, yt + h)
                        via1(x0 + 0.6, yt)
                    else:
                        rect(M2, x0 - 0.25, yt - h, x1 + 0.3, yt + h)
                    for yv2 in (cuts(yt - h + 0.05, yt + h - 0.05, 0.6, 0.2) if h > 0.3 else [yt]):
                        square(VIA2, x0, yv2, 0.2)
                    spans.setdefault(net, []).append(yt)
                    if group == CAP_STRAP_ROW and net == "VSS" and width > TRACK:
                        straps["VSS (stage row to its spine)"] = (layer, x1 - x0, width)
                wires.append((net, "h", yt, min(x0, x1), max(x0, x1), h))
    for net, y in plate_y.items():
        spans.setdefault(net, []).append(y)
    spans = {net: [min(ys) - 0.3, max(ys) + 0.3] for net, ys in spans.items()}
    # the VSS spine covers every stretch where the OUT and VR spines run side by side
    shield = spans["VSS"]
    shield[0] = min(shield[0], max(spans["OUT"][0], spans["VR"][0]))
    shield[1] = max(shield[1], min(spans["OUT"][1], spans["VR"][1]))
    for net, x in spine_x.items():
        assert net in spans, f"{net} has a spine and no track"
        lo, hi = spans[net]
        if net in PORTS:
            hi = max(hi, lo + 4.0)
        hi = max(hi, lo + 2.0)
        w = ROUTES[net][0]
        rect(M3, x - w / 2, lo, x + w / 2, hi)
        wires.append((net, "v", x, lo, hi, w / 2))
        if net in PORTS:
            rect(M3_PIN, x - w / 2, hi - 1.0, x + w / 2, hi)
            TOP.add(gdstk.Label(net, (x, hi - 0.5), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
    (r_dx0, r_dy0), (r_dx1, r_dy1) = TOP.bounding_box()
    rect(BOUNDARY, r_dx0, r_dy0, r_dx1, r_dy1)
    # the degeneration's straps: its column bars and the stage's ground run
    straps["D (each column's bar)"] = (M2, max(c for r in rows for c in r[7]), CC_D_BAR)
    return straps, wires, plan


def side_by_side(wires, a="OUT", b="VR", reach=3.0):
    """Length over which nets a and b run parallel within `reach` um, edge to
    edge, with no VSS run between them."""
    total = 0.0
    for na, da, ca, lo_a, hi_a, ha in wires:
        if na != a:
            continue
        for nb, db, cb, lo_b, hi_b, hb in wires:
            if nb != b or db != da:
                continue
            gap = abs(ca - cb) - ha - hb
            lo, hi = max(lo_a, lo_b), min(hi_a, hi_b)
            if gap > reach or hi <= lo:
                continue
            shielded = any(n == "VSS" and d == da and min(ca, cb) < c < max(ca, cb)
                           and l0 <= lo and h0 >= hi for n, d, c, l0, h0, _ in wires)
            if not shielded:
                total += hi - lo
    return total


def capacitor_alone(out):
    """The capacitor array by itself, its plates labelled on metal4, and its
    schematic: the units of the core's netlist."""
    cell = gdstk.Cell("vr_capacitor")
    plate, strip, _, _ = capacitor_array(0.0, 2.5, cell)
    for net, box in ((CAPACITOR[5], plate), (CAPACITOR[6], strip)):
        xc, yc = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        rect(M4_PIN, xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3, cell)
        cell.add(gdstk.Label(net, (xc, yc), layer=M4_LABEL[0], texttype=M4_LABEL[1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    name, model, w, l, count, top_net, bottom_net = CAPACITOR
    spice = ROOT / "build/lvs/vr_capacitor.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    lines = [f".subckt vr_capacitor {top_net} {bottom_net}"]
    lines += [f"{name}_{k} {top_net} {bottom_net} sky130_fd_pr__{model} W={w:g} L={l:g}"
              for k in range(1, count + 1)]
    spice.write_text("\n".join(lines + [".ends vr_capacitor", ""]))
    print(f"{out}, {spice}: {count} units of {w:g} x {l:g} um")


def main(argv):
    if argv[1:2] == ["--capacitor"]:
        return capacitor_alone(argv[2] if len(argv) > 2 else "build/gds/vr_capacitor.gds")
    out = pathlib.Path(argv[1] if len(argv) > 1 else "build/gds/adaptive_core.gds")
    straps, wires, plan = build()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(TOP)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = TOP.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    rsh = sheet_resistance()
    names = {M1: "metal1", M2: "metal2", M3: "metal3", M4: "metal4"}
    for net, (layer, length, width) in straps.items():
        print(f"  strap {net}: {length:.1f} um of {width:.1f} um {names[layer]}, "
              f"{rsh[layer] * 1000:.0f} mOhm/sq: {rsh[layer] * length / width:.2f} Ohm")
    print(f"  OUT beside VR with no VSS between: {side_by_side(wires):.1f} um")
    for group, _, items in ROWS:
        spread = [device_name(i) for i in items if i.endswith("*")]
        if spread:
            where = "above the capacitor, across the core" if group in WIDE else "beside the capacitor"
            (beside, n_beside), (above, n_above) = plan[group][False], plan[group][True]
            print(f"  {group}: {DEVICES[spread[0]][3]} {spread[0]} fingers in {SPLIT[spread[0]]} "
                  f"row(s) {where} (tracks' top {beside:.1f} um in {n_beside} row(s) beside, "
                  f"{above:.1f} um in {n_above} above)")
    r, f = (DEVICES[n][3] for n in CC_DEVICES)
    print(f"  common centroid: {r} XMR and {f} XMF fingers in {len(CC_COLUMNS)} columns of "
          f"{len(CC_COLUMNS[0])}")


if __name__ == "__main__":
    main(sys.argv)
