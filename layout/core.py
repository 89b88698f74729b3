#!/usr/bin/env python3
"""Draw the charger core (error amplifier, resistor array, pass device) into build/gds/core.gds.

Run with $PYTHON_EXE (klayout.db). Every device is drawn from the tables below; the wiring is
device bars on met2, vertical risers on met3 and one horizontal met4 track a net in two channels
(A between the amplifier row and the resistor array, B between the array and the pass device).
The precision paths are drawn apart: the set and replica chains' links in met3 bands beyond the
resistor heads, the replica chain's end straight to the replica, and PS as a met4 sheet over the
pass rows. The geometry of that wiring goes to core_wiring.json beside the GDS, for
tools/wiring_estimate.py.
"""

import argparse
import json
import os

import klayout.db as db

# ---------------------------------------------------------------------------------------------
# Device table, read by hand from cells/ota.spice and cells/pass.spice:
#   name: (type, drain, gate, source, body, W total, L, nf)
# ---------------------------------------------------------------------------------------------
DEVICES = {
    # ota: bias
    "MPD": ("p", "pb", "pb", "VDD", "VDD", 80, 4, 8),
    "MPL1": ("p", "nl1", "pb", "VDD", "VDD", 40, 4, 4),
    "MPLC": ("p", "vnb", "IB", "nl1", "VDD", 8, 1, 1),
    "MND": ("n", "vnb", "vnb", "VSS", "VSS", 8, 8, 4),
    "MPL2": ("p", "vcn", "pb", "VDD", "VDD", 10, 4, 1),
    "MNCB": ("n", "vcn", "vcn", "VSS", "VSS", 1, 5, 1),
    # ota: input stage and folded cascode
    "MT": ("n", "tail", "vnb", "VSS", "VSS", 96, 8, 48),
    "MIP": ("n", "f1", "SET", "tail", "VSS", 400, 1.5, 4),
    "MIN": ("n", "f2", "SNSK", "tail", "VSS", 400, 1.5, 4),
    "MPS1": ("p", "f1", "pb", "VDD", "VDD", 270, 4, 27),
    "MPS2": ("p", "f2", "pb", "VDD", "VDD", 270, 4, 27),
    "MPC1": ("p", "nb", "IB", "f1", "VDD", 20, 1, 1),
    "MPC2": ("p", "up", "IB", "f2", "VDD", 20, 1, 1),
    "MNC1": ("n", "nb", "vcn", "nc1", "VSS", 10, 2, 1),
    "MNC2": ("n", "OTAOUT", "vcn", "nc2", "VSS", 10, 2, 1),
    "MNB1": ("n", "nc1", "nb", "VSS", "VSS", 10, 4, 1),
    "MNB2": ("n", "nc2", "nb", "VSS", "VSS", 10, 4, 1),
    # ota: output isolation and the pull-up's isolation, on VW
    "MI": ("p", "OTAOUT", "iso", "up", "VW", 20, 0.5, 1),
    "MIVP": ("p", "iso", "ENH", "VW", "VW", 2, 0.5, 1),
    "MIVN": ("n", "iso", "ENH", "VSS", "VSS", 1, 0.5, 1),
    "MSU": ("p", "su", "ENH", "VDD", "VDD", 4, 4, 1),
    "MSU2": ("p", "OTAOUT", "vdl", "su", "VW", 20, 0.5, 1),
    "MVDP": ("p", "vdl", "VDD", "VW", "VW", 2, 0.5, 1),
    "MVDN": ("n", "vdl", "VDD", "VSS", "VSS", 1, 0.5, 1),
    # ota: enable
    "MSP": ("p", "pb", "ENH", "VDD", "VDD", 2, 0.5, 1),
    "MSN": ("n", "vnb", "ENHB", "VSS", "VSS", 2, 0.5, 1),
    "MSB": ("n", "nb", "ENHB", "VSS", "VSS", 2, 0.5, 1),
    "MSD": ("n", "DET", "ENHB", "VSS", "VSS", 2, 0.5, 1),
    "MPF1": ("p", "f1", "ENH", "VDD", "VDD", 1, 0.5, 1),
    "MPF2": ("p", "f2", "ENH", "VDD", "VDD", 1, 0.5, 1),
    # ota: boost release detector
    "MDB": ("p", "DET", "pb", "VDD", "VDD", 1, 20, 1),
    "MDD": ("n", "DET", "DET", "VSS", "VSS", 4, 1, 4),
    "MDM": ("n", "dx", "DET", "VSS", "VSS", 16, 1, 16),
    "MDP": ("p", "dx", "pb", "VDD", "VDD", 3.5, 4, 1),
    "MSX": ("p", "dx", "ENH", "VDD", "VDD", 1, 0.5, 1),
    "MX1N": ("n", "dxb", "dx", "VSS", "VSS", 1, 2, 1),
    "MX1P": ("p", "dxb", "dx", "VDD", "VDD", 4, 0.5, 1),
    # ota: release latch
    "MLS": ("p", "arm", "ENH", "VDD", "VDD", 1, 0.5, 1),
    "MLC": ("n", "arm", "dxb", "VSS", "VSS", 1, 0.5, 1),
    "MLAN": ("n", "armb", "arm", "VSS", "VSS", 1, 0.5, 1),
    "MLAP": ("p", "armb", "arm", "VDD", "VDD", 2, 0.5, 1),
    "MLBN": ("n", "arm", "armb", "VSS", "VSS", 1, 4, 1),
    "MLBP": ("p", "arm", "armb", "VDD", "VDD", 1, 4, 1),
    # ota: gate-drive clamp on the detector finger
    "MCM": ("n", "cy", "DET", "VSS", "VSS", 1, 2, 1),
    "MCR": ("p", "cy", "pb", "VDD", "VDD", 24, 4, 2),
    "MCY": ("p", "cy", "cy", "VDD", "VDD", 1, 1, 1),
    "MCP": ("p", "up", "cy", "VDD", "VDD", 256, 1, 16),
    "MSY": ("p", "cy", "ENH", "VDD", "VDD", 1, 0.5, 1),
    # ota: turn-on boost
    "MBI": ("p", "bgs", "pb", "VDD", "VDD", 10, 4, 1),
    "MBE": ("p", "bg", "armb", "bgs", "VDD", 2, 0.5, 1),
    "MBD": ("n", "bg", "bg", "VSS", "VSS", 1, 2, 1),
    "MBT": ("n", "bg", "DET", "VSS", "VSS", 32, 1, 32),
    "MBK": ("n", "bg", "armb", "VSS", "VSS", 1, 0.5, 1),
    "MB1": ("n", "nb1", "arm", "nbg", "VSS", 10, 0.5, 1),
    "MBG": ("n", "nbg", "bg", "nb2", "VSS", 10, 0.5, 1),
    "MB2": ("n", "OTAOUT", "ENH", "nb1", "VSS", 10, 0.5, 1),
    "MBS": ("n", "nb2", "vnb", "VSS", "VSS", 160, 8, 80),
    "MBP": ("p", "nb1", "ENH", "VDD", "VDD", 1, 0.5, 1),
    # ota: slew enhancement
    "MSR1": ("p", "sr1", "f2", "VDD", "VDD", 2, 1, 1),
    "MSR2": ("n", "sr1", "sr1", "VSS", "VSS", 2, 1, 1),
    "MSR3": ("n", "sr3", "sr1", "VSS", "VSS", 8, 1, 2),
    "MSR4": ("n", "OTAOUT", "ENH", "sr3", "VSS", 8, 0.5, 1),
    "MSR5": ("p", "up", "f1", "VDD", "VDD", 8, 1, 2),
    # pass: small devices (drawn in the amplifier row)
    "XST": ("n", "replica_out", "RSELH", "TEST", "VSS", 10, 0.5, 1),
    "XW1": ("p", "VW", "BAT", "VDD", "VW", 80, 0.5, 8),
    "XW2": ("p", "VW", "VDD", "BAT", "VW", 10, 0.5, 1),
    "XPU": ("p", "PG", "ENH", "VW", "VW", 2, 4, 1),
}
# ota R2: res_high_po w=1 l=75 between pb and IB (body VSS)
R2 = ("pb", "IB", 1.0, 75.0)

# Pass device, read by hand from cells/pass.spice. A row holds PASS_PER_ROW pass fingers (W=10
# L=10, PS to inner) and as many drain cascode fingers (W=10 L=1, gate VSS, inner to BAT) in one
# diffusion: PS |pass| inner |casc| BAT |casc| inner |pass| PS ... 1000 units in all.
PASS_WF, PASS_L, CASC_L, PASS_UNITS = 10.0, 10.0, 1.0, 1000
PASS_PER_ROW = 50
REPLICA_L = 20.0        # replica: two fingers W=10 L=20 from RS to replica_inner
PASS_NETS = {"inner": "inner", "RI": "replica_inner", "RO": "replica_out"}
INNER, RI, RO = PASS_NETS["inner"], PASS_NETS["RI"], PASS_NETS["RO"]

# rnet unit: res_high_po w=5.73 l=9.75; 25 Rsense, 10 Rset, 40 Rrep, two dummies at each end
RES_W, RES_L = 5.73, 9.75
N_SENSE, N_SET, N_REP, N_DUMMY = 25, 10, 40, 2

# Rows of the amplifier strip: (section, finger order). A row holds one finger width and L;
# fingers that share a diffusion net abut, others start a new diffusion.
def _times(name, n):
    return [name] * n


ROWS = [
    # bias, tail, input pair, NMOS side of the fold and the slew enhancement
    ("n", ["MNCB"]),
    ("n", ["MSN", "MSB"]),
    ("n", ["MIVN", "MVDN"]),
    # the tail, its diode and the boost's source: four rows of the same unit, one above the other
    ("n", _times("MBS", 10) + _times("MT", 6) + ["MND"] + _times("MT", 6) + _times("MBS", 10)),
    ("n", _times("MBS", 10) + _times("MT", 6) + ["MND"] + _times("MT", 6) + _times("MBS", 10), "above"),
    ("n", _times("MBS", 10) + _times("MT", 6) + ["MND"] + _times("MT", 6) + _times("MBS", 10), "above"),
    ("n", _times("MBS", 10) + _times("MT", 6) + ["MND"] + _times("MT", 6) + _times("MBS", 10), "above"),
    ("n", ["MIP", "MIN", "MIN", "MIP", "MIN", "MIP", "MIP", "MIN"]),
    ("n", ["MNB1", "MNB2"]),
    ("n", ["MNC1", "MNC2"]),
    ("n", ["MSR2"]),
    ("n", ["MSR3", "MSR3"]),
    ("n", ["MSR4"]),
    # PMOS mirror family, fold cascodes, enable switches
    ("p", sum([["MPS1", "MPS1", "MPS2", "MPS2"] for _ in range(6)], []) + ["MPS1", "MPS2"]
     + _times("MPD", 4) + ["MPL1", "MPL1", "MPL2", "MPL1", "MPL1"] + _times("MPD", 4)
     + sum([["MPS2", "MPS2", "MPS1", "MPS1"] for _ in range(7)], [])),
    ("p", ["MPC1", "MPC2"]),
    ("p", ["MPF1", "MPF2", "MBP"]),
    ("p", ["MSR5", "MSR5"]),
    ("p", ["MPLC"]),
    ("p", ["MSR1"]),
    ("p", ["MSU"]),
    ("p", ["MSP"]),
    # boost and TEST switch, under the pass's replica row (placed over "replica")
    ("n", ["MB2", "MB1", "XST"]),
    "replica",
    # devices on the well switch's VW
    ("w", _times("XW1", 8) + ["XW2"]),
    ("w", ["XPU"]),
    ("w", ["MI", "MSU2"]),
    ("w", ["MIVP", "MVDP"]),
]

# The boost release detector, its latch, the boost's taper and the gate-drive clamp sit in an
# island inside the pass array, next to the detector finger, so that DET, cy, bg and the
# comparator's nodes stay short
ISLAND = [
    ("n", ["MSD"]),
    ("n", _times("MDM", 8) + _times("MDD", 4) + _times("MDM", 8)),
    ("n", ["MX1N", "MCM"]),
    ("n", ["MLAN", "MLC"]),
    # the pre-bias row sits under the replica row's DET bar, which needs a free riser slot
    ("p", ["MDB"]),
    ("n", _times("MBT", 32)),
    ("n", ["MBD"]),
    ("n", ["MBK"]),
    ("n", ["MBG"]),
    ("n", ["MLBN"]),
    ("p", ["MDP"]),
    ("p", _times("MCR", 2)),
    ("p", ["MSX", "MSY", "MLS"]),
    ("p", ["MCY"]),
    ("p", _times("MCP", 16)),
    ("p", ["MX1P"]),
    ("p", ["MLAP"]),
    ("p", ["MBE"]),
    ("p", ["MBI"]),
    ("p", ["MLBP"]),
]
# nets whose bars are drawn short and farthest from the diffusion
SENSITIVE = ("DET", "cy")
ISLAND_TRACKS = 14

# Ports of .subckt core and the net each is labelled on
PORTS = ["VDD", "VDDF", "SNSF", "PS", "BAT", "VSS", "SET", "TEST", "OTAOUT", "PG", "ENH", "ENHB",
         "RSELH", "RSELHB", "IBOTA"]
LABEL_NET = {"IBOTA": "IB"}

# ---------------------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvntm": (125, 20), "rpm": (86, 20),
    "polyres": (66, 13), "rm1": (68, 13), "rm3": (70, 13), "rm4": (71, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
SPACE = {"via1": 0.17, "via2": 0.20, "via3": 0.20}

RISER_W = 0.34      # met3 riser width
SLOT = 1.4          # riser pitch; the resistor array uses the half-way slots
TRACK_H, TRACK_PITCH = 0.5, 1.0
BAR_H, BAR_GAP = 0.5, 0.4


def nm(v):
    return int(round(v * 200)) * 5


class Drawing:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.texts = []
        self.wiring = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.regions[layer].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cut(self, kind, cx, cy):
        h = CUT[kind] / 2
        self.rect(kind, cx - h, cy - h, cx + h, cy + h)

    def label(self, layer, text, x, y):
        self.texts.append((LABELS[layer], text, x, y))

    def bbox(self, *layers):
        box = db.Box()
        for layer in layers or self.regions:
            box += self.regions[layer].bbox()
        return box

    def write(self, path, top="core"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for name, region in self.regions.items():
            layer = layout.layer(*LAYERS[name])
            cell.shapes(layer).insert(region.merged())
        for (l, d), text, x, y in self.texts:
            cell.shapes(layout.layer(l, d)).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        layout.write(path)


def snap_slot(x, offset=0.0):
    """The nearest riser slot to x."""
    return round((x - offset) / SLOT) * SLOT + offset


# ---------------------------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------------------------
def via_stack(d, cx, cy, top, bottom="met1", nx=1, ny=1, pitch=0.6):
    """Vias from bottom metal up to top metal, nx x ny of each, with landing pads."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met2": "via1", "met3": "via2", "met4": "via3"}
    hx, hy = (nx - 1) * pitch / 2, (ny - 1) * pitch / 2
    for level in order[order.index(bottom) + 1: order.index(top) + 1]:
        for i in range(nx):
            for j in range(ny):
                d.cut(cuts[level], cx - hx + i * pitch, cy - hy + j * pitch)
    for level in order[order.index(bottom): order.index(top) + 1]:
        e = 0.2
        d.rect(level, cx - hx - e, cy - hy - e, cx + hx + e, cy + hy + e)


def tap_strip(d, x0, y0, x1, y1, ptype):
    """A tap with licons and li along its length (no metal)."""
    d.rect("tap", x0, y0, x1, y1)
    d.rect("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    n = int((length - 0.24 - 0.17) / 0.34) + 1
    start = ((x0 if horizontal else y0) + (length - (n - 1) * 0.34) / 2)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(n):
        p = start + i * 0.34
        d.cut("licon", p, cy) if horizontal else d.cut("licon", cx, p)
    if horizontal:
        d.rect("li", start - 0.085 - 0.08, cy - 0.085, start + (n - 1) * 0.34 + 0.085 + 0.08, cy + 0.085)
    else:
        d.rect("li", cx - 0.085, start - 0.085 - 0.08, cx + 0.085, start + (n - 1) * 0.34 + 0.085 + 0.08)


# ---------------------------------------------------------------------------------------------
# MOS rows: fingers side by side, gates up; S/D bars below, gate bars above, a U of tap around
# ---------------------------------------------------------------------------------------------
def chains_of(fingers, devices=DEVICES):
    """Split a finger order into diffusion chains: (columns, gates, names)."""
    chains = []
    cols, gates, names = [], [], []
    for i, name in enumerate(fingers):
        _, dn, g, s, _, _, _, _ = devices[name]
        if cols and cols[-1] in (dn, s):
            left = cols[-1]
        else:
            if cols:
                chains.append((cols, gates, names))
            nxt = devices[fingers[i + 1]] if i + 1 < len(fingers) else None
            right_pref = None
            if nxt is not None:
                shared = {dn, s} & {nxt[1], nxt[3]}
                right_pref = next(iter(sorted(shared)), None)
            left = dn if right_pref == s else s if right_pref == dn else s
            cols, gates, names = [left], [], []
        right = s if left == dn else dn
        cols.append(right)
        gates.append(g)
        names.append(name)
    chains.append((cols, gates, names))
    return chains


class Row:
    """Geometry of a drawn row: its bars (net -> list of (y, x0, x1)) and its box."""

    def __init__(self):
        self.bars = []      # (net, y, x0, x1, side)
        self.box = None


def gate_lengths(chain, L):
    """A chain's gate lengths: its own fourth entry if it has one, else L for every gate."""
    return list(chain[3]) if len(chain) > 3 else [L] * len(chain[1])


def column_x(chain, L, x):
    """Left edges of a chain's diffusion columns (0.29 wide) from the chain's left end x."""
    xs = [x]
    for length in gate_lengths(chain, L):
        xs.append(xs[-1] + 0.29 + length)
    return xs


def row_width(chains, L, gap=0.6):
    return sum(column_x(c, L, 0.0)[-1] + 0.29 for c in chains) + gap * (len(chains) - 1)


def draw_row(d, x0, y0, ptype, wf, L, chains, tapnet, below, above, bar_h=BAR_H, width=None, gap=0.6, clip=()):
    """Draw a row whose first diffusion starts at x0 and whose diffusion bottom is y0.
    below: S/D nets in bar order (top down), the tap net last; above: gate nets (bottom up)."""
    row = Row()
    natural = row_width(chains, L, gap)
    xu0, xu1 = x0 - 1.29, x0 + natural + 1.29
    xb0, xb1 = xu0 - 0.3, max(xu1 + 0.3, (x0 - 1.59) + (width or 0))
    ybar = {net: y0 - 1.29 - 0.5 - bar_h / 2 - i * (bar_h + BAR_GAP) for i, net in enumerate(below)}
    ygate = {net: y0 + wf + 0.565 + 0.4 + bar_h / 2 + j * (bar_h + BAR_GAP) for j, net in enumerate(above)}
    x = x0
    diff_boxes = []
    used_x = {}

    def use(net, xa):
        lo, hi = used_x.get(net, (xa, xa))
        used_x[net] = (min(lo, xa), max(hi, xa))
    for chain in chains:
        cols, gates = chain[0], chain[1]
        lengths = gate_lengths(chain, L)
        xs = column_x(chain, L, x)
        cx1 = xs[-1] + 0.29
        d.rect("diff", x, y0, cx1, y0 + wf)
        diff_boxes.append((x, cx1))
        for k, net in enumerate(cols):
            c = xs[k] + 0.145
            use(net, c)
            n = int((wf - 0.12 - 0.17) / 0.34 + 1e-9) + 1
            s0 = y0 + (wf - (n - 1) * 0.34) / 2
            for i in range(n):
                d.cut("licon", c, s0 + i * 0.34)
            d.rect("li", c - 0.085, y0 - 0.03, c + 0.085, y0 + wf + 0.03)
            m = max(1, int((wf - 0.2 - 0.17) / 0.36 + 1e-9) + 1)
            t0 = y0 + (wf - (m - 1) * 0.36) / 2
            for i in range(m):
                d.cut("mcon", c, t0 + i * 0.36)
            yb = ybar[net]
            d.rect("met1", c - 0.115, yb, c + 0.115, y0 + wf)
            d.rect("met1", c - 0.16, yb - 0.16, c + 0.16, yb + 0.16)
            d.cut("via1", c, yb)
        for j, gnet in enumerate(gates):
            gx0 = xs[j] + 0.29
            gl = lengths[j]
            use(gnet, gx0 + gl / 2)
            d.rect("poly", gx0, y0 - 0.13, gx0 + gl, y0 + wf + 0.485)
            n = int((gl - 0.2 - 0.17) / 0.34 + 1e-9) + 1
            g0 = gx0 + (gl - (n - 1) * 0.34) / 2
            ly = y0 + wf + 0.32
            for i in range(n):
                d.cut("licon", g0 + i * 0.34, ly)
            d.rect("li", g0 - 0.165, ly - 0.085, g0 + (n - 1) * 0.34 + 0.165, ly + 0.245)
            gc = gx0 + gl / 2
            d.cut("mcon", gc, ly)
            yg = ygate[gnet]
            d.rect("met1", gc - 0.16, ly - 0.145, gc + 0.16, yg + 0.16)
            d.cut("via1", gc, yg)
        x = cx1 + gap
    x_end = x - gap
    d.rect("npc", x0, y0 + wf + 0.135, x_end, y0 + wf + 0.505)
    # implants
    if ptype:
        d.rect("psdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + wf + 0.125)
    else:
        d.rect("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + wf + 0.125)
        d.rect("hvntm", x0 - 0.185, y0 - 0.185, x_end + 0.185, y0 + wf + 0.185)
    # U of tap: bottom strip and both sides
    tp = not ptype
    tap_strip(d, xu0, y0 - 1.29, xu1, y0 - 1.0, tp)
    tap_strip(d, xu0, y0 - 0.9, xu0 + 0.29, y0 + wf, tp)
    tap_strip(d, xu1 - 0.29, y0 - 0.9, xu1, y0 + wf, tp)
    d.rect("tap", xu0, y0 - 1.29, xu0 + 0.29, y0 + wf)
    d.rect("tap", xu1 - 0.29, y0 - 1.29, xu1, y0 + wf)
    imp = "psdm" if tp else "nsdm"
    d.rect(imp, xu0 - 0.125, y0 - 1.415, xu0 + 0.415, y0 + wf + 0.125)
    d.rect(imp, xu1 - 0.415, y0 - 1.415, xu1 + 0.125, y0 + wf + 0.125)
    # tap to its bar at the left corner
    tc = xu0 + 0.145
    d.rect("li", tc - 0.085, y0 - 1.23, tc + 0.085, y0 - 0.6)
    d.cut("mcon", tc, y0 - 0.8)
    yb = ybar[tapnet]
    d.rect("met1", tc - 0.16, yb - 0.16, tc + 0.16, y0 - 0.655)
    d.cut("via1", tc, yb)
    # bars
    for side, levels in (("below", ybar), ("above", ygate)):
        for net, yb in levels.items():
            a, b = (max(xb0, used_x[net][0] - 5.0), min(xb1, used_x[net][1] + 5.0)) if net in clip else (xb0, xb1)
            d.rect("met2", a, yb - bar_h / 2, b, yb + bar_h / 2)
            row.bars.append((net, yb, a, b, side))
    ylo = min(ybar.values()) - bar_h / 2
    yhi = max(ygate.values()) + bar_h / 2
    row.box = (xb0, ylo, xb1, yhi)
    row.diff = (x0, y0, x_end, y0 + wf)
    row.taps = (xu0, y0 - 1.29, xu1, y0 + wf)
    return row


def row_nets(chains, tapnet):
    below, above = [], []
    for cols, gates, _ in chains:
        for n in cols:
            if n not in below:
                below.append(n)
        for g in gates:
            if g not in above:
                above.append(g)
    if tapnet in below:
        below.remove(tapnet)
    below.append(tapnet)
    return below, above


# ---------------------------------------------------------------------------------------------
# Channels: one met4 track a net, met3 risers at distinct x
# ---------------------------------------------------------------------------------------------
def route_channel(d, pins, y_base, keep=(), gap=1.6):
    """pins: list of (net, x, y, layer) where the riser starts (layer met2: via2 there; met3: none).
    Returns {net: track y} and the channel's top."""
    spans = {}
    for net, x, _, _ in pins:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    count = {}
    for net, *_ in pins:
        count[net] = count.get(net, 0) + 1
    nets = [n for n in spans if count[n] > 1 or n in keep]
    tracks = []     # last x end of each track
    where = {}
    for net in sorted(nets, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        lo -= 3.0 if net in keep else 0.3
        for t, end in enumerate(tracks):
            if end + gap < lo:
                tracks[t] = hi
                where[net] = t
                break
        else:
            tracks.append(hi)
            where[net] = len(tracks) - 1
    ytrack = {net: y_base + 0.5 + t * TRACK_PITCH for net, t in where.items()}
    for net in nets:
        lo, hi = spans[net]
        yt = ytrack[net]
        ext = 3.0 if net in keep else 0.3
        d.rect("met4", lo - ext, yt - TRACK_H / 2, hi + 0.3, yt + TRACK_H / 2)
    for net, x, y, layer in pins:
        if net not in ytrack:
            continue
        yt = ytrack[net]
        h = RISER_W / 2
        if layer == "cross":
            continue
        if layer == "through":
            d.cut("via3", x, ytrack[net])
            continue
        if layer == "met2":
            d.cut("via2", x, y)
        y0, y1 = sorted((y, yt))
        d.rect("met3", x - h, y0 - 0.2, x + h, y1 + 0.2)
        d.cut("via3", x, yt)
    top = y_base + 0.5 + len(tracks) * TRACK_PITCH + 0.5
    route_channel.count = len(tracks)
    route_channel.left = {net: spans[net][0] - (3.0 if net in keep else 0.3) for net in nets}
    return ytrack, top


# ---------------------------------------------------------------------------------------------
# Amplifier strip
# ---------------------------------------------------------------------------------------------
def draw_strip(d, rows, x_start, y0, r2=True):
    """Rows of devices side by side (and R2 first). Returns the risers' pins, the strip's top and
    right end, the riser slots used and the x of the "replica" mark."""
    pins = []
    x = x_start
    used = set()

    def take_slots(bars):
        for net, yb, xlo, xhi in bars:
            s = snap_slot(xlo + 0.6)
            while s in used or s < xlo + 0.4:
                s = round(s + SLOT, 3)
            if s > xhi - 0.4:
                raise SystemExit(f"no riser slot left in [{xlo}, {xhi}] for {net}")
            used.add(s)
            pins.append((net, s, yb, "met2"))

    # R2 first, on the substrate
    rx = x + 2.0
    if not r2:
        rx = x - 12.0
    heads = draw_poly_res(d, rx, y0, R2[2], R2[3], slots=1) if r2 else ()
    for (net, (hx, hy)), side in zip(((R2[0], heads[0]), (R2[1], heads[1])) if r2 else (), (0, 1)):
        s = snap_slot(rx - 1.0 + side * 3 * SLOT)
        while s in used:
            s = round(s + SLOT, 3)
        used.add(s)
        d.rect("met2", min(hx, s) - 0.2, hy - 0.25, max(hx, s) + 0.2, hy + 0.25)
        d.cut("via1", hx, hy)
        d.rect("met1", hx - 0.16, hy - 0.16, hx + 0.16, hy + 0.16)
        pins.append((net, s, hy, "met2"))
    x = rx + 12.0
    groups = []
    boundary = {}
    top = y0
    last_section = None
    row_x = x_next = x
    for entry in rows:
        if entry == "replica":
            boundary["replica"] = x + 3.0
            continue
        section, fingers = entry[:2]
        stacked = entry[2:] == ("above",)
        if section != last_section:
            if last_section is not None:
                x += 6.0
            groups.append((section, []))
        last_section = section
        kinds = {DEVICES[f][0] for f in fingers}
        wfs = {DEVICES[f][5] / DEVICES[f][7] for f in fingers}
        Ls = {DEVICES[f][6] for f in fingers}
        assert len(kinds) == 1 and len(wfs) == 1 and len(Ls) == 1, fingers
        ptype = kinds.pop() == "p"
        wf, L = wfs.pop(), Ls.pop()
        chains = chains_of(fingers)
        tapnet = DEVICES[fingers[0]][4]
        below, above = row_nets(chains, tapnet)
        # sensitive nets' bars farthest from the diffusion (few straps cross them) and short
        below = sorted(below[:-1], key=lambda n: n in SENSITIVE) + below[-1:]
        nbars = len(below) + len(above)
        need = nbars * SLOT + 1.2
        yrow = y0
        if stacked:
            # on top of the previous row, at its x; its risers pass over this one on met3
            last = groups[-1][1][-1]
            x = row_x
            yrow = last.box[3] + 1.0 + 1.79 + len(below) * BAR_H + (len(below) - 1) * BAR_GAP
        row_x = x
        row = draw_row(d, x + 1.59, yrow, ptype, wf, L, chains, tapnet, below, above, width=need,
                       clip=SENSITIVE)
        xb0, ylo, xb1, yhi = row.box
        take_slots(sorted(((n, y, a, b) for n, y, a, b, _ in row.bars), key=lambda t: t[3] - t[2]))
        groups[-1][1].append(row)
        top = max(top, yhi)
        x_next = max(x_next, xb1 + 1.5) if stacked else xb1 + 1.5
        x = x_next
    # wells and thick-oxide marker
    for section, rows in groups:
        x0 = min(r.taps[0] for r in rows) - 0.4
        x1 = max(r.taps[2] for r in rows) + 0.4
        y_lo = min(r.taps[1] for r in rows) - 0.4
        y_hi = max(r.taps[3] for r in rows) + 0.4
        if section in ("p", "w"):
            d.rect("nwell", x0, y_lo, x1, y_hi)
        d.rect("hvi", x0 - 0.4, y_lo - 0.4, x1 + 0.4, y_hi + 0.4)
    return pins, top, x, used, boundary.get("replica")


def draw_poly_res(d, x0, y0, w, l, slots=8, nwell_body=False):
    """res_high_po of width w and body length l, body vertical from x0, bottom of poly at y0.
    Returns the centres of its bottom and top head contacts (met1)."""
    head = 2.08
    ytop = y0 + l + 2 * head
    d.rect("poly", x0, y0, x0 + w, ytop)
    d.rect("polyres", x0, y0 + head, x0 + w, y0 + head + l)
    d.rect("rpm", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, ytop + 0.2)
    d.rect("npc", x0 - 0.095, y0 - 0.095, x0 + w + 0.095, ytop + 0.095)
    d.rect("psdm", x0 - 0.11, y0 - 0.11, x0 + w + 0.11, ytop + 0.11)
    span = (slots - 1) * 0.71 + 0.19
    sx0 = x0 + (w - span) / 2
    heads = []
    for yb, yt in ((y0 + 0.08, y0 + head), (y0 + head + l, ytop - 0.08)):
        for i in range(slots):
            d.rect("licon", sx0 + i * 0.71, yb, sx0 + i * 0.71 + 0.19, yt)
        if yb < y0 + 1:
            d.rect("li", sx0 - 0.08, y0, sx0 + span + 0.08, yt + 0.08)
        else:
            d.rect("li", sx0 - 0.08, yb - 0.08, sx0 + span + 0.08, ytop)
        heads.append((x0 + w / 2, (yb + yt) / 2))
    # contacts from li to met1 on each head
    for hx, hy in heads:
        nxm = max(1, int((span - 0.17) / 0.36) + 1)
        m0 = hx - (nxm - 1) * 0.36 / 2
        for i in range(nxm):
            for j in range(3):
                d.cut("mcon", m0 + i * 0.36, hy - 0.36 + j * 0.36)
        d.rect("met1", min(m0 - 0.115, hx - 0.16), hy - 0.51, max(m0 + (nxm - 1) * 0.36 + 0.115, hx + 0.16), hy + 0.51)
    return heads[0], heads[1]


# ---------------------------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------------------------
def rnet_plan():
    """Units along the row: ('D',) dummy, ('S', i), ('T', j), ('R', k)."""
    others = []
    t = r = 0
    for i in range(N_SET + N_REP):
        if i % 5 == 2 and t < N_SET:
            t += 1
            others.append(("T", t))
        else:
            r += 1
            others.append(("R", r))
    units = [("D",)] * N_DUMMY
    for i in range(N_SENSE):
        units += [others[2 * i], ("S", i + 1), others[2 * i + 1]]
    units += [("D",)] * N_DUMMY
    return units


def chain_nets(kind, idx, n, first, last, prefix):
    """Nets at the (top, bottom) heads of unit idx (1-based) of a series chain from first to last."""
    def node(k):
        return first if k == 0 else last if k == n else f"{prefix}{k}"
    a, b = node(idx - 1), node(idx)
    return (a, b) if idx % 2 == 1 else (b, a)


# link bands beyond each poly end, (near, far) from the end: the replica chain's links nearest
# (its 80 ends stay short), the set chain's wide links beyond them, then the Kelvin bar
R_BAND = (1.0, 6.0)
T_BAND = (7.0, 27.0)
T_SPREAD = 2.3      # the set chain's heads widened over the gaps to their neighbours
# Kelvin legs and bars: K above; SNSK below, beyond the sense bus, which is twice as wide there:
# the pass's source sees the bus's end, the replica the units' average, so that bus's drop moves
# the replica (a 60 um bus halves it)
KELVIN_L = {1: 30.0, -1: 60.0}
BAR = {1: (29.0, 37.0), -1: (59.0, 67.0)}
BUS_W = {1: 30.0, -1: 60.0}
PAD_X = (0.41, 5.32)        # a unit head's met1 pad, from the unit's left edge


RS_RISER = 6.0       # width of the replica chain's end, riser and block, to the replica


def clear(d, layer, box, gap, allow=()):
    """Fail if anything already drawn on layer comes within gap of box (but in the allowed boxes)."""
    probe = db.Region(db.Box(nm(box[0] - gap), nm(box[1] - gap), nm(box[2] + gap), nm(box[3] + gap)))
    for x0, y0, x1, y1 in allow:
        probe -= db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    hit = d.regions[layer] & probe
    assert hit.is_empty(), (layer, box, [str(p.bbox()) for p in hit.each()][:4])


def via_array(d, kind, x0, y0, x1, y1, e=0.09):
    """Fill a box with cuts of one kind at their closest pitch, e inside its edges; the count."""
    c, s = CUT[kind], SPACE[kind]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = int((x1 - x0 - 2 * e - c) / (c + s) + 1e-9) + 1
    ny = int((y1 - y0 - 2 * e - c) / (c + s) + 1e-9) + 1
    assert nx >= 1 and ny >= 1, (kind, x0, y0, x1, y1)
    cx0 = (x0 + x1) / 2 - (nx - 1) * (c + s) / 2
    cy0 = (y0 + y1) / 2 - (ny - 1) * (c + s) / 2
    for i in range(nx):
        for j in range(ny):
            d.cut(kind, cx0 + i * (c + s), cy0 + j * (c + s))
    return nx * ny


def junction(d, ux, Y, side, band, reach=None, spread=0.0):
    """A chain unit's head taken to its link band: met1 and met2 joined by via1 from the head pad
    out to the band, via2 into the band's met3, all spread wider than the pad by spread on each
    side beyond the head. reach: met3 further out (a finger to the bar). Returns the wiring record
    of this end."""
    xa, xb = ux + PAD_X[0], ux + PAD_X[1]
    wa, wb = xa - spread, xb + spread
    inner = Y - side * 1.59
    y = lambda t: Y + side * t
    near, far = band
    d.rect("met1", xa, inner, xb, y(far))
    d.rect("met1", wa, y(-0.2), wb, y(far))
    d.rect("met2", wa, y(-0.2), wb, y(far))
    n1 = via_array(d, "via1", wa, y(-0.2), wb, y(far))
    n2 = via_array(d, "via2", wa, y(near), wb, y(far))
    d.rect("met3", wa, y(near), wb, y(reach if reach is not None else far))
    return {"stub_length": near + 0.2, "stub_width": wb - wa, "via1": n1, "via2": n2}


def draw_rnet(d, x0, y0):
    """The array; y0 is the bottom of the unit poly. Returns (pins below, pins above, extents,
    the right-hand escapes of SET and RS)."""
    pitch = 8.0
    units = rnet_plan()
    H = RES_L + 2 * 2.08
    tops = {1: y0 + H, -1: y0}
    below, above = [], []
    sense_x = {}
    ends = {}          # (chain net, side) -> [(ux, unit kind)]
    wiring = d.wiring.setdefault("rnet", {"ends": [], "links": [], "legs": []})
    for u, unit in enumerate(units):
        ux = x0 + u * pitch
        bot, top = draw_poly_res(d, ux, y0, RES_W, RES_L)
        if unit[0] == "D":
            continue
        if unit[0] == "S":
            i = unit[1]
            sense_x[i] = ux
            for (hx, hy), side in ((top, 1), (bot, -1)):
                # bus stack at the left of the head, Kelvin tap at the right
                via_stack(d, ux + 1.3, hy, "met4", nx=3, ny=2, pitch=0.6)
                k = snap_slot(ux + 4.1, SLOT / 2)
                k = k if k >= ux + 3.3 else round(k + SLOT, 3)
                k = k if k <= ux + 4.9 else round(k - SLOT, 3)
                yh = hy + side * 0.51
                yk = yh + side * KELVIN_L[side]
                d.rect("met1", k - 0.25, yh, k + 0.25, yk)
                d.rect("rm1", k - 0.25, yh, k + 0.25, yk)
                # the leg's end into the bar: met1 pad, via1, met2, via2
                ye = yk + side * 3.4
                d.rect("met1", k - 0.8, yk, k + 0.8, ye)
                d.rect("met2", k - 0.8, yk, k + 0.8, ye)
                n1 = via_array(d, "via1", k - 0.8, yk, k + 0.8, ye)
                n2 = via_array(d, "via2", k - 0.8, yk, k + 0.8, ye)
                wiring["legs"].append({"side": side, "x": k, "via1": n1, "via2": n2})
        else:
            kind = unit[0]
            if kind == "T":
                t, b = chain_nets("T", unit[1], N_SET, "K", "SET", "s")
            else:
                t, b = chain_nets("R", unit[1], N_REP, "K", "RS", "r")
            for net, side in ((t, 1), (b, -1)):
                ends.setdefault(net, []).append((ux, kind, side))
    x_end = x0 + (len(units) - 1) * pitch + RES_W
    # buses: met4 over the heads (BUS_W); patches over each sense unit, marked segments between
    ht = y0 + H - 1.04
    hb = y0 + 1.04
    seg = 3.0
    first = sense_x[1] + 1.3 - 1.5
    last = sense_x[N_SENSE] + 1.3 + 1.5
    top_bus = (x0 - 6.0, ht - 2.0, last, ht + BUS_W[1] - 2.0)
    bot_bus = (first, hb - BUS_W[-1] + 2.0, x_end + 12.0, hb + 2.0)
    d.rect("met4", *top_bus)
    d.rect("met4", *bot_bus)
    d.rect("rm4", first - seg, top_bus[1], first, top_bus[3])
    d.rect("rm4", last, bot_bus[1], last + seg, bot_bus[3])
    for i in range(1, N_SENSE):
        a = sense_x[i] + 1.3 + 1.5
        b = sense_x[i + 1] + 1.3 - 1.5
        d.rect("rm4", a, top_bus[1], b, top_bus[3])
        d.rect("rm4", a, bot_bus[1], b, bot_bus[3])
    d.label("met4", "VDDF", top_bus[0] + 2.0, (top_bus[1] + top_bus[3]) / 2)
    d.label("met4", "SNSF", bot_bus[2] - 2.0, (bot_bus[1] + bot_bus[3]) / 2)
    wiring["snsf"] = (bot_bus[2] - 2.0, (bot_bus[1] + bot_bus[3]) / 2)
    # Kelvin bars: K above, SNSK below, met3 and met4, via3 beside every leg
    legs = [g["x"] for g in wiring["legs"] if g["side"] == 1]
    k_first = min(ux for ux, kind, side in ends["K"])
    bars = {}
    for side, net in ((1, "K"), (-1, "SNSK")):
        Y = tops[side]
        ya, yb = Y + side * BAR[side][0], Y + side * BAR[side][1]
        bx0, bx1 = k_first + PAD_X[0], max(legs) + 2.5
        d.rect("met3", bx0, ya, bx1, yb)
        d.rect("met4", bx0, ya, bx1, yb)
        n3 = 0
        for k in legs:
            n3 += via_array(d, "via3", k - 2.0, ya, k + 2.0, yb)
        bars[net] = (bx0, ya, bx1, yb)
        drain = sum(ux + RES_W / 2 for ux, kind, side in ends["K"]) / len(ends["K"])
        wiring.setdefault("bars", {})[net] = {"x0": bx0, "x1": bx1, "height": abs(yb - ya), "via3": n3,
                                               "legs": legs, "drain": drain}
    # chain links: met3 in the chain's band between two heads, marked between the pads
    band = {"T": T_BAND, "R": R_BAND}
    for net, members in sorted(ends.items()):
        members.sort()
        for ux, kind, side in members:
            reach = None
            if net == "K":
                reach = BAR[1][0]
            rec = junction(d, ux, tops[side], side, band[kind], reach, T_SPREAD if kind == "T" else 0.0)
            rec.update({"net": net, "chain": kind, "side": side})
            wiring["ends"].append(rec)
        if net not in ("K", "SET", "RS"):
            assert len(members) == 2, (net, members)
            (ua, kind, side), (ub, _, _) = members
            near, far = band[kind]
            Y = tops[side]
            ya, yb = Y + side * near, Y + side * far
            spread = T_SPREAD if kind == "T" else 0.0
            xa, xb = ua + PAD_X[1] + spread, ub + PAD_X[0] - spread
            d.rect("met3", xa, ya, xb, yb)
            d.rect("rm3", xa, ya, xb, yb)
            wiring["links"].append({"net": net, "chain": kind, "side": side, "length": round(xb - xa, 3),
                                    "width": far - near})
    # SET and RS leave to the right in their bands, past the dummies
    Y = tops[1]
    (u_set, _, _), = ends["SET"]
    (u_rs, _, _), = ends["RS"]
    x_set = snap_slot(x_end + 3.0, SLOT / 2)
    d.rect("met3", u_set + PAD_X[0], Y + T_BAND[0], x_set + 1.0, Y + T_BAND[1])
    d.rect("met3", u_rs + PAD_X[0], Y + R_BAND[0], x_set + 3.0, Y + R_BAND[1])
    above.append(("SET", x_set, Y + T_BAND[1] - 0.5, "met3"))
    wiring["set_escape"] = {"length": x_set - u_set - PAD_X[1], "width": T_BAND[1] - T_BAND[0]}
    wiring["rs_escape"] = {"length": x_set + 3.0 - u_rs - PAD_X[1], "width": R_BAND[1] - R_BAND[0]}
    # SNSK goes down to the amplifier from the bar's end nearest the chains' K
    xs = snap_slot(k_first + 3.0, SLOT / 2)
    below.append(("SNSK", xs, (bars["SNSK"][1] + bars["SNSK"][3]) / 2, "met3"))
    # dummies: all of each end's dummies and the well tap under one met1 plate, on VDDF
    ring = (x0 - 1.2 - 0.29, y0 - 1.2 - 0.29, x_end + 1.2 + 0.29, y0 + H + 1.2 + 0.29)
    for xa, xb in ((ring[0], x0 + (N_DUMMY - 1) * pitch + RES_W),
                   (x0 + (len(units) - N_DUMMY) * pitch, ring[2])):
        d.rect("met1", xa, y0 - 0.2, xb, y0 + H + 0.2)
    via_stack(d, x0 + 2.0, ht, "met4", nx=3, ny=2)
    # well tap ring (LV n-tap) and the well
    tap_strip(d, ring[0], ring[1], ring[2], ring[1] + 0.29, False)
    tap_strip(d, ring[0], ring[3] - 0.29, ring[2], ring[3], False)
    tap_strip(d, ring[0], ring[1] + 0.4, ring[0] + 0.29, ring[3] - 0.4, False)
    tap_strip(d, ring[2] - 0.29, ring[1] + 0.4, ring[2], ring[3] - 0.4, False)
    d.rect("tap", ring[0], ring[1], ring[0] + 0.29, ring[3])
    d.rect("tap", ring[2] - 0.29, ring[1], ring[2], ring[3])
    d.rect("nsdm", ring[0] - 0.125, ring[1] - 0.125, ring[0] + 0.415, ring[3] + 0.125)
    d.rect("nsdm", ring[2] - 0.415, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
    for xc in (ring[0] + 0.145, ring[2] - 0.145):
        for j in range(5):
            d.cut("mcon", xc, y0 + 3.0 + j * 2.0)
        d.rect("li", xc - 0.085, y0 + 2.5, xc + 0.085, y0 + 11.5)
    d.rect("nwell", ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
    extent = (min(top_bus[0], ring[0]) - 1, bars["SNSK"][1], max(bot_bus[2], ring[2], x_set + 3.0) + 1,
              bars["K"][3])
    escapes = {"SET": (x_set, u_set + PAD_X[0], Y + T_BAND[0], Y + T_BAND[1]),
               "RS": (x_set + 3.0, u_rs + PAD_X[0], Y + R_BAND[0], Y + R_BAND[1])}
    return below, above, extent, escapes


# ---------------------------------------------------------------------------------------------
# Pass array
# ---------------------------------------------------------------------------------------------
def pass_chain():
    """One pass row: pass and cascode fingers alternating in pairs around PS and BAT."""
    cols, gates, lengths = [], [], []
    for _ in range(PASS_PER_ROW // 2):
        cols += ["PS", INNER, "BAT", INNER]
        gates += ["PG", "VSS", "VSS", "PG"]
        lengths += [PASS_L, CASC_L, CASC_L, PASS_L]
    return (cols + ["PS"], gates, [], lengths)


def replica_chains():
    """The replica row: the replica (two long fingers and its cascode) and the detector finger in
    the middle, VW dummies of the pass's length filling the row out to the pass rows' width."""
    d20 = (["VW", "VW"], ["VW"], [], [REPLICA_L])
    d10 = (["VW", "VW"], ["VW"], [])
    replica = ([RI, "RS", RI, RO], ["PG", "PG", "VSS"], [], [REPLICA_L, REPLICA_L, CASC_L])
    detector = (["PS", "DET"], ["PG"], [])
    middle = [d20, replica, d10, detector, d10]
    spare = row_width([pass_chain()], PASS_L) - row_width(middle, PASS_L) - 2 * 0.6
    nd = max(1, int((spare / 2 - 0.29) / (PASS_L + 0.29)))
    dummies = (["VW"] * (nd + 1), ["VW"] * nd, [])
    return [dummies] + middle + [dummies]


ARRAY_DX = 18.0     # the pass rows' start right of the PS spine's left edge


def replica_offset():
    """x of the replica row's middle (the dummy between the replica and the detector) from the
    array's x0."""
    chains = replica_chains()
    return ARRAY_DX + 1.59 + row_width(chains[:3], PASS_L) + 0.6 + row_width([chains[3]], PASS_L) / 2


def draw_pass(d, x0, y0, units, free=lambda s: True, snsf=(0.0, 0.0)):
    """Rows of PASS_PER_ROW unit fingers, the replica row in the middle. Returns the pins going
    down to channel B, those going straight down to channel A (replica_out and the island's), and
    the extent."""
    rows_n = units // PASS_PER_ROW
    assert rows_n * PASS_PER_ROW == units
    pins = []
    spine = {"PS": (x0, x0 + 10.0)}
    arr_x = x0 + ARRAY_DX
    pg_x = snap_slot(x0 + 12.5)
    vss_x = round(pg_x + SLOT, 3)
    spine["PG"] = (pg_x - 0.17, pg_x + 0.17)
    spine["VSS"] = (vss_x - 0.17, vss_x + 0.17)
    y = y0
    rows = []
    width = row_width([pass_chain()], PASS_L)
    order = ["pass"] * (rows_n // 2) + ["island", "replica"] + ["pass"] * (rows_n - rows_n // 2)
    island = None
    for kind in order:
        if kind == "island":
            iy0 = y + 9.0
            ipins, itop, _, iused, _ = draw_strip(d, ISLAND, x0 + replica_offset() - 60.0, iy0, r2=False)
            island = (ipins, itop + 1.0, iused, len(rows))
            y = itop + 1.0 + ISLAND_TRACKS * TRACK_PITCH + 1.0 + 4.0
            continue
        if kind == "pass":
            below, above = ["PS", "BAT", INNER, "VW"], ["PG", "VSS"]
            chains = [pass_chain()]
            bh = 1.5
        else:
            below, above = ["PS", "RS", RI, RO, "DET", "VW"], ["PG", "VSS", "VW"]
            chains = replica_chains()
            bh = 0.5
        depth = 1.29 + 0.5 + len(below) * (bh + BAR_GAP)
        yd = y + depth
        row = draw_row(d, arr_x + 1.59, yd, True, PASS_WF, PASS_L, chains, "VW", below, above, bar_h=bh,
                       width=width + 3.18, clip=("RS", RI, RO, "DET"))
        rows.append((kind, row))
        y = row.box[3] + 1.0
    x_right = max(r.box[2] for _, r in rows)
    vw_x = snap_slot(x_right + 1.5)
    inner_x = round(vw_x + SLOT, 3)
    bat0 = inner_x + 1.2
    spine["VW"] = (vw_x - 0.17, vw_x + 0.17)
    spine[INNER] = (inner_x - 0.17, inner_x + 0.17)
    spine["BAT"] = (bat0, bat0 + 10.0)
    y_lo = min(r.box[1] for _, r in rows)
    y_hi = max(r.box[3] for _, r in rows)
    for net, (a, b) in spine.items():
        d.rect("met3", a, y_lo, b, y_hi)
    # bars to spines
    for kind, row in rows:
        for net, yb, xb0, xb1, side in row.bars:
            h = (1.5 if (kind == "pass" and net in ("PS", "BAT")) else BAR_H) / 2
            if net in spine:
                a, b = spine[net]
                if b < xb0:
                    d.rect("met2", a, yb - h, xb0, yb + h)
                elif a > xb1:
                    d.rect("met2", xb1, yb - h, b, yb + h)
                nx = max(1, int((b - a - 0.34) / 0.5) + 1)
                ny = max(1, int((2 * h - 0.28) / 0.5) + 1)
                for i in range(nx):
                    for j in range(ny):
                        d.cut("via2", (a + b) / 2 + (i - (nx - 1) / 2) * 0.5, yb + (j - (ny - 1) / 2) * 0.5)
    # replica row: one riser from each of the RS, replica_out and DET bars (replica_out straight
    # to channel A, DET to the island's channel, RS to channel B), kept 4 slots apart
    kind, row = next((k, r) for k, r in rows if k == "replica")
    taken = set()
    through = []
    ipins, iy, iused, n_lower = island

    def ok(s, apart):
        return (free(s) and all(abs(s - u) > 0.5 for u in iused)
                and all(abs(s - t) > apart * SLOT - 0.01 for t in taken))

    for net in ("RS", RO, "DET"):
        yb, xb0, xb1 = [(yb, xb0, xb1) for n, yb, xb0, xb1, side in row.bars if n == net and side == "below"][0]
        s = snap_slot((xb0 + xb1) / 2)
        tries = 0
        while not ok(s, 4):
            tries += 1
            s = round(snap_slot((xb0 + xb1) / 2) + ((tries + 1) // 2) * SLOT * (1 if tries % 2 else -1), 3)
            assert xb0 + 0.4 < s < xb1 - 0.4 and tries < 60, (net, xb0, xb1)
        taken.add(s)
        {"RS": pins, RO: through, "DET": ipins}[net].append((net, s, yb, "met2"))
    # the island's channel; its nets from outside come straight down from it to channel A
    inside = {n for _, fingers in ISLAND for f in fingers for n in DEVICES[f][1:5]}
    rest = {n for entry in ROWS if entry != "replica" for f in entry[1] for n in DEVICES[f][1:5]}
    outside = sorted((inside & rest) - {"DET"})
    centre = sum(x for _, x, _, _ in ipins) / len(ipins)
    jumps = []
    for net in outside:
        s = snap_slot(centre)
        tries = 0
        while not ok(s, 2):
            tries += 1
            s = round(snap_slot(centre) + ((tries + 1) // 2) * SLOT * (1 if tries % 2 else -1), 3)
            assert tries < 200, net
        taken.add(s)
        jumps.append((net, s))
    itrack, itop = route_channel(d, ipins + [(n, s, 0, "through") for n, s in jumps], iy)
    assert route_channel.count <= ISLAND_TRACKS, route_channel.count
    through += [(n, s, itrack[n], "met3") for n, s in jumps]
    # the spines go down to the channel as risers
    pins.append(("PG", pg_x, y_lo + 0.5, "met3"))
    pins.append(("VSS", vss_x, y_lo + 0.5, "met3"))
    pins.append(("VW", vw_x, y_lo + 0.5, "met3"))
    bat_x = snap_slot(bat0 + 5.0)
    pins.append(("BAT", bat_x, y_lo + 0.5, "met3"))
    # wells: one below the island, one above
    xt0 = min(r.taps[0] for _, r in rows) - 0.4
    xt1 = max(r.taps[2] for _, r in rows) + 0.4
    for part in (rows[:n_lower], rows[n_lower:]):
        yt0 = min(r.taps[1] for _, r in part) - 0.4
        yt1 = max(r.taps[3] for _, r in part) + 0.4
        d.rect("nwell", xt0, yt0, xt1, yt1)
    yt0 = min(r.taps[1] for _, r in rows) - 0.4
    yt1 = max(r.taps[3] for _, r in rows) + 0.4
    d.rect("hvi", xt0, yt0, xt1, yt1)
    feed_ps(d, rows, n_lower, x0, x_right, [p for p in pins if p[0] == "RS"], through, snsf)
    d.label("met3", "BAT", (spine["BAT"][0] + spine["BAT"][1]) / 2, (y_lo + y_hi) / 2)
    d.wiring["bat"] = {
        "rows": [{"x0": r.diff[0], "x1": r.diff[2], "feeds": [r.box[2]], "width": 1.5}
                 for k, r in rows if k == "pass"],
        "spine": {"length": y_hi - y_lo, "width": 10.0, "via2": 60}}
    return pins, through, (x0, y_lo, spine["BAT"][1], y_hi)


FEED_PITCH = 30.0   # PS feeds along a pass row's source bar


def feed_ps(d, rows, n_lower, x0, x_right, rs_pins, through, snsf):
    """PS as a met4 sheet over the pass rows (and to the left of the island and the replica's
    middle), joined to the PS spine and to every pass row's source bar every FEED_PITCH through
    via3 and via2, so that a row's bar carries its current a few fingers at most."""
    lower = [r for k, r in rows[:n_lower]]
    upper = [r for k, r in rows[n_lower + 1:]]
    middle = rows[n_lower][1]
    cut_x0 = min([xb0 for n, yb, xb0, xb1, side in middle.bars if n in ("RS", RI, RO, "DET")]
                 + [x0 + replica_offset() - 60.0]) - 5.0
    boxes = [(x0, lower[0].box[1], x_right, lower[-1].box[3]),
             (x0, lower[-1].box[3], cut_x0, upper[0].box[1]),
             (x0, upper[0].box[1], x_right, upper[-1].box[3])]
    for box in boxes:
        clear(d, "met4", box, 0.6)
    for box in boxes:
        d.rect("met4", *box)
    # risers drawn later: RS (wide) and those going straight down to channel A
    keep_out = [(x - RS_RISER / 2 - 2.5, x + RS_RISER / 2 + 2.5) for _, x, _, _ in rs_pins]
    keep_out += [(x - 2.5, x + 2.5) for _, x, _, _ in through]
    rec = {"rows": [], "sheet": {}, "spine_via3": 0}
    for r in lower + upper:
        (yb, xb0, xb1), = [(yb, xb0, xb1) for n, yb, xb0, xb1, side in r.bars if n == "PS"]
        feeds, n2, n3 = [xb0], 0, 0
        xc = xb0 + 4.0
        while xc < xb1 - 4.0:
            box = (xc - 1.5, yb - 0.75, xc + 1.5, yb + 0.75)
            probe = db.Region(db.Box(nm(box[0] - 0.6), nm(box[1] - 0.6), nm(box[2] + 0.6), nm(box[3] + 0.6)))
            if (d.regions["met3"] & probe).is_empty() and not any(a < xc < b for a, b in keep_out):
                d.rect("met3", *box)
                n2 += via_array(d, "via2", *box)
                n3 += via_array(d, "via3", *box)
                feeds.append(xc)
            xc += FEED_PITCH
        rec["rows"].append({"x0": r.diff[0], "x1": r.diff[2], "feeds": feeds, "width": 1.5,
                            "via2": n2, "via3": n3})
    # the spine under the sheet
    for _, y0, _, y1 in boxes:
        y = y0 + 0.5
        while y + 3.0 < y1 - 0.5:
            rec["spine_via3"] += via_array(d, "via3", x0 + 0.3, y, x0 + 9.7, y + 3.0)
            y += 10.0
    # the port where the strap from SNSF lands: the sheet's lower edge nearest to it
    lx = min(max(snsf[0], x0 + 30.0), x_right - 30.0)
    ly = lower[0].box[1] + 2.0
    d.label("met4", "PS", lx, ly)
    rec["sheet"] = {"width": x_right - x0, "height": upper[-1].box[3] - lower[0].box[1],
                    "port": [lx, ly], "snsf": list(snsf)}
    d.wiring["ps"] = rec


# ---------------------------------------------------------------------------------------------
def build(units, tracks_a=60, tracks_b=60):
    """Draw the core; tracks_a and tracks_b reserve room for the two channels."""
    d = Drawing()
    pins_a, amp_top, amp_x1, amp_used, boundary = draw_strip(d, ROWS, 0.0, 20.0)
    # channel A: the amplifier's risers come up, the array's and RD/DET's come down
    ya = amp_top + 2.0
    rnet_y0 = ya + tracks_a * TRACK_PITCH + BAR[-1][1] + 5.0
    r_below, r_above, r_ext, escapes = draw_rnet(d, 4.0, rnet_y0)
    # the array's met3 bands span it whole: no riser from the pass crosses it
    blocked = [(r_ext[0], r_ext[2] + 1.0)]
    yb = r_ext[3] + 4.0
    pass_y0 = yb + tracks_b * TRACK_PITCH + 4.0
    pass_x = snap_slot(boundary - replica_offset())

    def free(s):
        return (all(abs(s - u) > 0.5 for u in amp_used) and not any(a - 0.5 < s < b + 0.5 for a, b in blocked)
                and all(abs(s - x) > 1.0 for _, x, _, _ in r_below + r_above))

    p_pins, through, p_ext = draw_pass(d, pass_x, pass_y0, units, free, d.wiring["rnet"]["snsf"])
    # RS: the replica chain's end straight to the replica's source, wide, outside the channels
    (rs_x, rs_y), = [(x, y) for n, x, y, _ in p_pins if n == "RS"]
    p_pins = [p for p in p_pins if p[0] != "RS"]
    x_esc, _, y_lo, y_hi = escapes["RS"]
    assert rs_x > x_esc + 6.0, (rs_x, x_esc)
    half = RS_RISER / 2
    block = (x_esc - 1.0, y_lo, rs_x + half, escapes["SET"][3])
    riser = (rs_x - half, y_lo, rs_x + half, rs_y + 0.25)
    clear(d, "met3", block, 0.6, allow=[(x_esc - 5.0, y_lo, x_esc + 0.5, escapes["RS"][3])])
    clear(d, "met3", riser, 0.6)
    for box in (block, riser):
        d.rect("met3", *box)
    d.rect("met2", rs_x - half - 0.1, rs_y - 0.25, rs_x + half + 0.1, rs_y + 0.25)
    n2 = via_array(d, "via2", rs_x - half, rs_y - 0.25, rs_x + half, rs_y + 0.25, e=0.05)
    d.wiring["rs_route"] = {"block": [block[2] - block[0], block[3] - block[1]], "riser": [RS_RISER, rs_y - y_lo],
                            "via2": n2}
    keep = {LABEL_NET.get(p, p) for p in PORTS} - {"VDDF", "SNSF", "PS", "BAT", "RSELHB", "SET"}
    cross = ["SET", "PG", "VW", "BAT", "VSS"]
    x_cross = snap_slot(max(amp_x1, r_ext[2], p_ext[2]) + 30.0)
    cross_x = {}
    for i, net in enumerate(cross):
        cross_x[net] = round(x_cross + 2 * i * SLOT, 3)
    pins_a += r_below + through + [(n, cross_x[n], 0, "cross") for n in cross]
    track_a, top_a = route_channel(d, pins_a, ya, keep=keep)
    left_a = route_channel.left
    used_a = route_channel.count
    assert top_a < r_ext[1] - 2.0, (top_a, r_ext)
    pins_b = r_above + p_pins + [(n, cross_x[n], 0, "cross") for n in cross]
    track_b, top_b = route_channel(d, pins_b, yb)
    used_b = route_channel.count
    assert top_b < pass_y0 - 2.0, (top_b, pass_y0)
    # cross risers from channel A to channel B
    for n in cross:
        x = cross_x[n]
        d.rect("met3", x - RISER_W / 2, track_a[n] - 0.2, x + RISER_W / 2, track_b[n] + 0.2)
        d.cut("via3", x, track_a[n])
        d.cut("via3", x, track_b[n])
    # SET's port at the set chain's end, so that the set current stays out of the amplifier's
    # input wiring
    x_set, xs0, ys0, ys1 = escapes["SET"]
    d.label("met3", "SET", xs0 + 2.5, (ys0 + ys1) / 2)
    # labels on channel A tracks
    for port in PORTS:
        net = LABEL_NET.get(port, port)
        if net in track_a and net != "SET":
            d.label("met4", port, left_a[net] + 0.5, track_a[net])
    # RSELHB reaches no device in the core: a labelled stub
    d.rect("met4", -8.0, ya - 3.0, -4.0, ya - 2.5)
    d.label("met4", "RSELHB", -6.0, ya - 2.75)
    return d, used_a, used_b


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-o", "--out", default="build/gds/core.gds")
    ap.add_argument("--units", type=int, default=PASS_UNITS, help="pass units (fewer while debugging)")
    args = ap.parse_args()
    _, used_a, used_b = build(args.units)
    d, again_a, again_b = build(args.units, used_a, used_b)
    assert (again_a, again_b) == (used_a, used_b)
    d.write(args.out)
    # the drawn wiring's geometry, for tools/wiring_estimate.py
    with open(os.path.splitext(args.out)[0] + "_wiring.json", "w") as f:
        json.dump(d.wiring, f, indent=1)
    box = d.bbox()
    print(f"wrote {args.out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
