import os
import sys

import pya
from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rdac.gds"

# DEVICE SIZES (um), from ip/rdac.spice
UNIT = dict(w=2.0, l=384.0)          # every ladder, leg, termination and VCB-string unit
LINK_L = 384.52                      # links XL0 to XL6
RS = dict(w=1.0, l=49.0)             # XRS
RZ = dict(w=1.0, l=100.0)            # XRz of each buffer
CC = dict(w=38.0, l=38.0)            # XCc of each buffer
COPY = dict(w=8.0, l=10.0)           # XPB, XPRP, XPRN, XPNB
REPLICA_W, REPLICA_P_L, REPLICA_N_L = 5.0, 17.0, 15.0   # XMRP, XMRN
BIAS_DIODE = dict(w=20.0, l=2.0, ng=4)                 # XNB
TAIL = dict(w=10.0, l=2.0, ng=2)                       # XNT
SINK = dict(w=40.0, l=2.0, ng=8)                       # XNO
PAIR_HALF = dict(w=5.0, l=8.0)                         # XN1, XN2: each drawn as two halves
LOAD = dict(w=4.0, l=10.0)                             # XP3, XP4
OUTPUT = dict(w=20.0, l=2.0, ng=2)                     # XPO
SW_P = dict(w=80.0, l=0.45, ng=8)                      # XSP
SW_N = dict(w=20.0, l=0.45, ng=4)                      # XSN
INV_N = dict(w=0.5, l=0.45)                            # XNI
INV_P = dict(w=1.5, l=0.45)                            # XPI
SOURCE_R = dict(w=0.5, l=50.0)                         # XDB, XDP, XDN, XDNB

# LADDER ARRAY
# A linear gradient of sheet resistance cancels in mirrored pairs, so XL6 sits in the middle of
# the ladder and each leg's two units, each pair of links and each half of the termination legs
# lie mirrored about it. The VCB string follows in ABBA order, and dummies close both ends.
# Which unit of a pair goes left spreads the leg switches at least four columns apart.
CENTRE = "XL6"
PAIRS = [("XG7a", "XG7b"), ("XL5", "XL4"), ("XG6a", "XG6b"), ("XG5b", "XG5a"), ("XL3", "XL2"),
         ("XG4b", "XG4a"), ("XG3a", "XG3b"), ("XL1", "XL0"), ("XG2a", "XG2b"), ("XG1b", "XG1a"),
         ("XG0b", "XG0a"), ("XTa", "XTb"), ("XUb", "XUa"), ("XTc", "XTd"), ("XUd", "XUc")]
STRING = ["XRC1", "XRC3", "XRC4", "XRC2"]
ladder = [CENTRE]
for left, right in PAIRS:
    ladder = [left] + ladder + [right]
ORDER = ["D", "D"] + ladder + STRING + ["D", "D"]

# the two nets of every unit
UNITS = {"XRC1": ("VRP", "c1"), "XRC2": ("c1", "VCB"), "XRC3": ("VCB", "c2"), "XRC4": ("c2", "VRN")}
for bit in range(8):
    node = f"n{bit}" if bit < 7 else "VC"
    UNITS[f"XG{bit}a"] = (node, f"g{bit}")
    UNITS[f"XG{bit}b"] = (f"g{bit}", f"s{bit}")
    if bit < 7:
        UNITS[f"XL{bit}"] = (node, f"n{bit + 1}" if bit < 6 else "VC")
for leg, end in (("T", "t0"), ("U", "s8")):
    chain = ["n0", f"{leg.lower()}a1", f"{leg.lower()}a2", f"{leg.lower()}a3", end]
    for i, letter in enumerate("abcd"):
        UNITS[f"X{leg}{letter}"] = (chain[i], chain[i + 1])

# Every unit has one head on each side. The links alternate, so n1, n3, n5 and VC are reached
# from above and n0, n2, n4 and n6 from below, and every leg meets its switch on its node's side.
TOP_NETS = {"n1", "n3", "n5", "VC", "VRP", "VCB", "VRN", "ta1", "ta3", "ua1", "ua3",
            "g0", "g2", "g4", "g6", "s1", "s3", "s5", "s7"}
COLUMNS = []
for name in ORDER:
    if name == "D":
        COLUMNS.append(("D", "VSS", "VSS"))
        continue
    first, second = UNITS[name]
    COLUMNS.append((name, first, second) if first in TOP_NETS else (name, second, first))
    assert (COLUMNS[-1][1] in TOP_NETS) != (COLUMNS[-1][2] in TOP_NETS), name
PITCH = 3.2

# LEG SWITCHES: the switch's bit, its S net and the unit that it drives, on its S net's side
DRIVEN = {"D0": ("s0", "XG0b"), "D1": ("s1", "XG1b"), "D2": ("s2", "XG2b"), "D3": ("s3", "XG3b"),
          "D4": ("s4", "XG4b"), "D5": ("s5", "XG5b"), "D6": ("s6", "XG6b"), "D7": ("s7", "XG7b"),
          "D8": ("s8", "XUd"), "VSS": ("t0", "XTd")}
SWITCHES = {"top": [], "bottom": []}
for bit, (net, unit) in DRIVEN.items():
    SWITCHES["top" if net in TOP_NETS else "bottom"].append((bit, net, unit))

drawing = Drawing("rdac")
layout, top = drawing.layout, drawing.top
box, wire, pcell, place, stack, port = (drawing.box, drawing.wire, drawing.pcell, drawing.place,
                                        drawing.stack, drawing.port)


class Frame:
    """Local coordinates of a block: x to the right of ox, y away from oy (down when sign is -1)."""

    def __init__(self, ox, oy, sign=1):
        self.ox, self.oy, self.sign = ox, oy, sign

    def y(self, y):
        return self.oy + self.sign * y

    def rect(self, x1, y1, x2, y2):
        a, b = self.y(y1), self.y(y2)
        return self.ox + x1, min(a, b), self.ox + x2, max(a, b)

    def box(self, layer, *corners):
        box(layer, *self.rect(*corners))

    def wire(self, layer, net, *corners):
        wire(layer, net, *self.rect(*corners))

    def stack(self, net, x, y, first, last, size=0.6):
        stack(net, self.ox + x, self.y(y), first, last, size)

    def port(self, net, layer, x, y):
        port(net, layer, self.ox + x, self.y(y))

    def place(self, cell, x, y, flip=False, rotate=False):
        mirror = (self.sign < 0) != flip
        code = pya.DTrans.M0 if mirror else pya.DTrans.R0
        if rotate:
            assert not mirror, "a rotated device is placed in an upright frame only"
            code = pya.DTrans.R90
        top.insert(pya.DCellInstArray(cell.cell_index(),
                                      pya.DTrans(code, self.ox + x, self.y(y))))

    def device(self, kind, w, l, ng, x, y, nets, gate, gate_y=None, flip=False):
        """One MOS PCell, its strips on Metal1 and its gates strapped on the side away from
        y (toward y when flip). gate "tie" joins the gates to strip 0; gate_y runs a stub
        from the strap to a gate track. Returns the strap's centre height."""
        self.place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y, flip)
        d = -1 if flip else 1
        finger = w / ng
        pitch = l + 0.38
        right = x + unit_width(l, ng)
        for i, net in enumerate(nets):
            cx = x + 0.15 + i * pitch
            self.wire("Metal1", net, cx - 0.08, y, cx + 0.08, y + d * finger)
        edge = y + d * finger
        self.box("GatPoly", x + 0.34, edge + d * 0.1, x + 0.34 + (ng - 1) * pitch + l, edge + d * 0.75)
        contacts = max(1, int(l / 0.6))
        for i in range(ng):
            gx = x + 0.34 + i * pitch + l / 2
            for k in range(contacts):
                cx = gx + (k - (contacts - 1) / 2) * 0.4
                self.box("Cont", cx - 0.08, edge + d * 0.42, cx + 0.08, edge + d * 0.58)
        net = nets[0] if gate == "tie" else gate
        self.wire("Metal1", net, x + 0.07, edge + d * 0.32, right - 0.07, edge + d * 0.68)
        if gate == "tie":
            self.wire("Metal1", net, x + 0.07, edge - d * 0.3, x + 0.23, edge + d * 0.5)
        elif gate_y is not None:
            gx = x + 0.34 + l / 2
            self.wire("Metal1", net, gx - 0.15, edge + d * 0.5, gx + 0.15, gate_y + d * 0.2)
        return edge + d * 0.5

    def row(self, kind, w, l, x, y, units, gate_y=None):
        """Single-finger units side by side, 1 um apart: (strip nets, gate)."""
        for nets, gate in units:
            self.device(kind, w, l, 1, x, y, nets, gate, gate_y.get(gate) if gate_y else None)
            x += unit_width(l, 1) + 1.0
        return x - 1.0

    def track(self, net, y, x1, x2, width=0.4):
        self.wire("Metal2", net, x1, y - width / 2, x2, y + width / 2)

    def column(self, net, x, y1, y2, width=1.0):
        self.wire("Metal3", net, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def tap(self, net, x1, y1, x2, y2, ptap, metal_x2=None):
        """A straight tap: diffusion, one row of contacts, Metal1 over it (to metal_x2)."""
        self.box("Activ", x1, y1, x2, y2)
        self.wire("Metal1", net, x1 + 0.1, y1 + 0.1, (metal_x2 or x2) - 0.1, y2 - 0.1)
        if ptap:
            self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if metal_x2:
            self.stack(net, metal_x2 - 0.5, (y1 + y2) / 2, "Metal1", "Metal3")
        for k in range(int((x2 - x1 - 1.2) / 0.5)):
            cx = x1 + 0.6 + k * 0.5 + 0.08
            self.box("Cont", cx - 0.08, (y1 + y2) / 2 - 0.08, cx + 0.08, (y1 + y2) / 2 + 0.08)


# FLOOR PLAN (um): reference column on the left, the VRP and VRN trunks, then the ladder
LEFT_W = 94.0
CHANNEL = {net: 78.0 + 1.6 * k for k, net in
           enumerate(["t", "g", "a", "OUT", "FB", "REF", "bn", "VSS", "VDD", "IB"])}
VRP_TRUNK = (96.0, 102.0)
VRN_TRUNK = (104.0, 110.0)
ARRAY_X = 114.0
ARRAY_Y = 50.0
array_x1 = ARRAY_X + len(COLUMNS) * PITCH
EDGE_X = array_x1 + 6.0        # right edge: only the ports' Metal3 stubs reach it
LEFT_EDGE = -1.0
head_top = ARRAY_Y + UNIT["l"] + 0.28
head_bottom = ARRAY_Y - 0.28


def head_x(k):
    return ARRAY_X + k * PITCH + 1.0


# CHANNELS between the heads and the switch rows
# Heads of one net side by side join on Metal1; the others drop Metal2 stubs onto a Metal3 track
# of their own. VCB and VC run out to the right edge in the upper channel, VC next to the VSS
# shield at the row's edge, and IB in the lower one.
TRACK_PITCH = 0.8
members = {"top": {}, "bottom": {}}
for k, (name, top_net, bottom_net) in enumerate(COLUMNS):
    if name != "D":
        members["top"].setdefault(top_net, []).append(k)
        members["bottom"].setdefault(bottom_net, []).append(k)
tracks = {"top": {}, "bottom": {}}     # net -> (level, x1, x2)
for side, outward in (("top", ["VCB", "VC"]), ("bottom", ["IB"])):
    ends = []
    spans = sorted((head_x(cols[0]) - 0.3, head_x(cols[-1]) + 0.3, net)
                   for net, cols in members[side].items()
                   if net not in outward and cols != list(range(cols[0], cols[-1] + 1)))
    for x1, x2, net in spans:
        level = next((i for i, end in enumerate(ends) if end + 1.0 < x1), len(ends))
        ends[level:level + 1] = [x2]
        tracks[side][net] = (level, x1, x2)
    for net in outward:
        x1 = head_x(members[side][net][0]) - 0.3 if net in members[side] else ARRAY_X - 1.0
        tracks[side][net] = (len(ends), x1, EDGE_X)
        ends.append(EDGE_X)
LEVELS = max(level for side in tracks.values() for level, _, _ in side.values()) + 1
SWITCH_GAP = 1.0 + TRACK_PITCH * (LEVELS - 1) + 0.6


def track_y(side, level):
    y = head_top + 1.0 + TRACK_PITCH * level if side == "top" else head_bottom - 1.0 - TRACK_PITCH * level
    return round(y, 3)


# LADDER UNITS: the links centred on the others, so each of their heads sticks out 0.26 um
heads = {}   # (column, "top" or "bottom") -> (x centre, y centre, net)
for k, (name, top_net, bottom_net) in enumerate(COLUMNS):
    x = ARRAY_X + k * PITCH
    length = LINK_L if name.startswith("XL") else UNIT["l"]
    y = ARRAY_Y - (length - UNIT["l"]) / 2
    place(pcell("rppd", w=f"{UNIT['w']:g}u", l=f"{length:g}u"), x, y)
    for side, net, hy in (("top", top_net, y + length + 0.28), ("bottom", bottom_net, y - 0.28)):
        wire("Metal1", net, x + 0.02, hy - 0.15, x + 1.98, hy + 0.15)
        heads[(k, side)] = (x + 1.0, hy, net)

# joins at the heads and down to the tracks
for side in ("top", "bottom"):
    for net, cols in members[side].items():
        for k in cols[:-1]:
            if k + 1 in cols and net not in tracks[side]:
                y = heads[(k, side)][1]
                wire("Metal1", net, heads[(k, side)][0], y - 0.15, heads[(k + 1, side)][0], y + 0.15)
        if net not in tracks[side]:
            continue
        level, x1, x2 = tracks[side][net]
        ty = track_y(side, level)
        wire("Metal3", net, x1, ty - 0.2, x2, ty + 0.2)
        for k in cols:
            hx, hy, _ = heads[(k, side)]
            wire("Metal2", net, hx - 0.3, min(hy - 0.15, ty - 0.2), hx + 0.3, max(hy + 0.15, ty + 0.2))
ib_level, ib_x1, _ = tracks["bottom"]["IB"]
ib_y = track_y("bottom", ib_level)
wire("Metal3", "IB", ib_x1, ib_y - 0.2, EDGE_X, ib_y + 0.2)
for side, net in (("top", "VCB"), ("top", "VC"), ("bottom", "IB")):
    port(net, "Metal3", EDGE_X - 0.2, track_y(side, tracks[side][net][0]))

unit_x = {name: head_x(k) for k, (name, _, _) in enumerate(COLUMNS) if name != "D"}

# SWITCH ROWS: mirror images above and below the array, on row-long wells, taps and rails.
# Local y: 0 at the row's inner edge; x: 0 on the column of the unit that the switch drives.
ROW_X0 = VRP_TRUNK[0] - 1.0 - ARRAY_X           # local x of a row's left end (frame at ARRAY_X)
ROW_X1 = array_x1 + 2.0 - ARRAY_X


def switch_row(side):
    sign = 1 if side == "top" else -1
    oy = head_top + SWITCH_GAP if side == "top" else head_bottom - SWITCH_GAP
    row = Frame(ARRAY_X, oy, sign)

    # wells, taps and rails along the row
    row.box("ThickGateOx", ROW_X0, -0.5, ROW_X1 + 0.6, 34.0)
    row.tap("VSS", ROW_X0 + 6.0, 0.2, ROW_X1, 1.0, ptap=True)
    row.box("NWell", ROW_X0 + 5.8, 9.38, ROW_X1 + 0.2, 23.6)
    row.tap("VRP", ROW_X0 + 6.6, 22.0, ROW_X1 - 0.6, 22.8, ptap=False)
    row.tap("VSS", ROW_X0 + 6.0, 24.6, ROW_X1, 25.4, ptap=True)
    row.box("NWell", ROW_X0 + 5.8, 28.4, ROW_X1 + 0.2, 33.1)
    row.tap("VDD", ROW_X0 + 6.6, 31.6, ROW_X1 - 0.6, 32.4, ptap=False)
    row.wire("Metal4", "VSS", CHANNEL["VSS"] - 0.5 - ARRAY_X, 0.0, ROW_X1, 1.2)
    row.wire("Metal4", "VSS", CHANNEL["VSS"] - 0.5 - ARRAY_X, 24.2, ROW_X1, 25.8)
    row.wire("Metal4", "VDD", CHANNEL["VDD"] - 0.5 - ARRAY_X, 31.2, ROW_X1, 32.8)
    row.wire("Metal5", "VRN", VRN_TRUNK[0] - ARRAY_X, 2.0, ROW_X1, 8.0)
    row.wire("TopMetal1", "VRP", VRP_TRUNK[0] - ARRAY_X, 11.0, ROW_X1, 23.6)
    for x in (ROW_X0 + 8.0, ROW_X1 - 2.0):
        row.stack("VSS", x, 0.6, "Metal1", "Metal4")
        row.stack("VSS", x, 25.0, "Metal1", "Metal4")
        row.stack("VDD", x, 32.0, "Metal1", "Metal4")
        row.stack("VRP", x, 22.4, "Metal1", "TopMetal1")

    for bit, net, unit in SWITCHES[side]:
        k = [name for name, _, _ in COLUMNS].index(unit)
        x = heads[(k, side)][0] - ARRAY_X
        hx = heads[(k, side)][1]
        s_name = net
        db = f"db_{net}"
        # S: one straight Metal2 wire from the unit's head to the S track, the same for each leg
        head_local = (hx - oy) * sign
        row.wire("Metal2", s_name, x - 0.3, head_local - 0.3, x + 0.3, 3.2)

        # XSN on the substrate, XSP on the VRP well, both gated by db
        row.device("nmosHV", SW_N["w"], SW_N["l"], SW_N["ng"], x - 1.81, 2.0,
                   ["VRN", s_name, "VRN", s_name, "VRN"], db)
        row.track(s_name, 3.0, x - 2.3, x + 2.3)
        row.track("VRN", 5.5, x - 2.6, x + 2.3, 1.2)
        row.track(db, 7.5, x - 1.81, x + 5.9, 0.3)
        row.stack("VRN", x - 1.66, 5.5, "Metal2", "Metal5", 1.4)
        row.device("pmosHV", SW_P["w"], SW_P["l"], SW_P["ng"], x - 3.47, 10.0,
                   ["VRP" if i % 2 == 0 else s_name for i in range(9)], db)
        row.track(s_name, 12.0, x - 3.47, x + 3.47)
        row.track("VRP", 15.0, x - 3.47, x + 3.47, 1.2)
        row.track("VRP", 18.0, x - 3.47, x + 3.47, 1.2)
        row.track(db, 20.5, x - 3.47, x + 5.9, 0.3)
        row.stack("VRP", x - 1.66, 15.0, "Metal2", "TopMetal1", 1.4)
        row.stack("VRP", x + 1.66, 18.0, "Metal2", "TopMetal1", 1.4)
        row.column(s_name, x, 2.8, 12.3, 0.6)

        # inverter: XNI on the substrate, XPI on the VDD well, gates facing each other
        a = 3.6
        row.device("nmosHV", INV_N["w"], INV_N["l"], 1, x + a, 26.4, ["VSS", db], bit)
        row.device("pmosHV", INV_P["w"], INV_P["l"], 1, x + a, 30.5, ["VDD", db], bit, flip=True)
        gx = x + a + 0.34 + INV_N["l"] / 2
        row.wire("Metal1", bit, gx - 0.15, 27.4, gx + 0.15, 28.5)
        row.wire("Metal1", bit, x + 2.3, 27.8, gx + 0.15, 28.1)
        row.wire("Metal2", "VSS", x + a + 0.0, 24.8, x + a + 0.3, 26.8)
        row.wire("Metal2", "VDD", x + a + 0.0, 29.0, x + a + 0.3, 32.0)
        row.wire("Metal2", db, x + a + 0.83, 26.4, x + a + 1.13, 30.5)
        row.track(db, 29.75, x + a + 0.83, x + 5.9, 0.3)
        row.column(db, x + 5.6, 7.35, 29.9, 0.6)
        row.stack(bit, x + 2.6, 27.95, "Metal1", "Metal3")
        if bit == "VSS":
            row.column(bit, x + 2.6, 24.6, 28.25, 0.6)   # the fixed leg's switch held low
        elif side == "bottom":
            row.column(bit, x + 2.6, 27.65, 34.0, 0.6)
            row.port(bit, "Metal3", x + 2.6, 33.6)
        else:
            # over the row and down the bundle left of the array to the bottom edge
            i = BUNDLE.index(bit)
            bend = 35.0 + 0.8 * i
            row.column(bit, x + 2.6, 27.65, bend + 0.2, 0.6)
            row.wire("Metal2", bit, BUNDLE_X[i] - 0.2 - ARRAY_X, bend - 0.2, x + 2.9, bend + 0.2)
    return row


BUNDLE = [bit for bit, _, _ in SWITCHES["top"]]
BUNDLE_X = [104.4 + 1.2 * i for i in range(len(BUNDLE))]
rows = {side: switch_row(side) for side in ("top", "bottom")}
top_row, bottom_row = rows["top"], rows["bottom"]
for bit, x in zip(BUNDLE, BUNDLE_X):
    wire("Metal3", bit, x - 0.2, bottom_row.y(34.0), x + 0.2, top_row.y(35.2 + 0.8 * BUNDLE.index(bit)))
    port(bit, "Metal3", x, bottom_row.y(33.6))

# VSS shield along the upper row's edge, under VC and VCB; VDD and VSS out at the lower row's end
top_row.wire("Metal3", "VSS", -1.0, 0.2, ROW_X1, 1.0)
for net, y in (("VSS", 25.0), ("VDD", 32.0)):
    bottom_row.wire("Metal3", net, ROW_X1 - 1.7, y - 0.3, EDGE_X - ARRAY_X, y + 0.3)
    bottom_row.port(net, "Metal3", EDGE_X - ARRAY_X - 0.2, y)

# dummies at the ends of the array: both heads to the row's substrate tap
for k, (name, _, _) in enumerate(COLUMNS):
    if name != "D":
        continue
    for side in ("top", "bottom"):
        x, y, _ = heads[(k, side)]
        edge = head_top + SWITCH_GAP + 0.6 if side == "top" else head_bottom - SWITCH_GAP - 0.6
        wire("Metal1", "VSS", x - 0.8, min(y, edge), x + 0.8, max(y, edge))

# VCB string ends to the rails of the top row
for unit, net, last in (("XRC1", "VRP", "TopMetal1"), ("XRC4", "VRN", "Metal5")):
    k = [name for name, _, _ in COLUMNS].index(unit)
    x, y, _ = heads[(k, "top")]
    stack(net, x, y, "Metal1", last)
    rail = (11.0, 23.6) if net == "VRP" else (2.0, 8.0)
    wire(last, net, x - 1.0, y - 0.7, x + 1.0, top_row.y(rail[0] + 1.0))

# VRP AND VRN TRUNKS from the bottom row's rails to the top row's
wire("TopMetal1", "VRP", VRP_TRUNK[0], bottom_row.y(23.6), VRP_TRUNK[1], top_row.y(23.6))
wire("TopMetal1", "VRN", VRN_TRUNK[0], bottom_row.y(8.0), VRN_TRUNK[1], top_row.y(8.0))


# REFERENCE BUFFER (local frame: y away from the bias block)
def buffer(frame, ref, fb, out):
    t, g, a, z = (f"{out}_{n}" for n in "tgaz")
    f = frame
    f.box("ThickGateOx", 3.0, -0.5, 77.0, 35.5)

    # tail and sink
    f.tap("VSS", 4.0, 0.0, 76.0, 0.8, ptap=True, metal_x2=CHANNEL["VSS"] + 0.5)
    f.device("nmosHV", TAIL["w"], TAIL["l"], TAIL["ng"], 5.0, 2.0, ["VSS", t, "VSS"], "bn")
    x = 5.0 + unit_width(TAIL["l"], TAIL["ng"]) + 1.0
    f.device("nmosHV", SINK["w"], SINK["l"], SINK["ng"], x, 2.0,
             ["VSS" if i % 2 == 0 else out for i in range(SINK["ng"] + 1)], "bn")
    f.track("VSS", 2.6, 5.0, CHANNEL["VSS"] + 0.3)
    f.track(t, 3.9, 5.0, CHANNEL["t"] + 0.3)
    f.track(out, 5.2, x, CHANNEL["OUT"] + 0.3)
    f.track("bn", 7.5, 5.0, CHANNEL["bn"] + 0.3, 0.3)

    # input pair, two halves each about the centre, dummies at VSS
    pair = [(["VSS", "VSS"], "tie"), ([t, g], ref), ([t, a], fb), ([t, a], fb), ([t, g], ref),
            (["VSS", "VSS"], "tie")]
    f.row("nmosHV", PAIR_HALF["w"], PAIR_HALF["l"], 5.0, 9.5, pair, {ref: 16.0, fb: 16.8})
    f.track(t, 10.3, 5.0, CHANNEL["t"] + 0.3)
    f.track(g, 11.5, 5.0, CHANNEL["g"] + 0.3)
    f.track(a, 12.7, 5.0, CHANNEL["a"] + 0.3)
    f.track("VSS", 13.9, 5.0, CHANNEL["VSS"] + 0.3)
    f.track(ref, 16.0, 5.0, CHANNEL["REF"] + 0.3)
    f.track(fb, 16.8, 5.0, CHANNEL["FB"] + 0.3)
    f.tap("VSS", 4.0, 17.6, 76.0, 18.4, ptap=True, metal_x2=CHANNEL["VSS"] + 0.5)

    # loads and output stage on a VDD well
    f.box("NWell", 3.2, 19.6, 76.8, 34.5)
    loads = [(["VDD", "VDD"], "tie"), (["VDD", a], a), (["VDD", g], a), (["VDD", "VDD"], "tie")]
    f.row("pmosHV", LOAD["w"], LOAD["l"], 5.0, 21.0, loads, {a: 26.3})
    f.device("pmosHV", OUTPUT["w"], OUTPUT["l"], OUTPUT["ng"], 52.0, 21.0, ["VDD", out, "VDD"], g)
    f.track("VDD", 21.8, 5.0, CHANNEL["VDD"] + 0.3)
    f.track(a, 23.0, 5.0, CHANNEL["a"] + 0.3)
    f.track(g, 24.2, 5.0, CHANNEL["g"] + 0.3)
    f.track(a, 26.3, 5.0, CHANNEL["a"] + 0.3)
    f.track(out, 27.4, 52.0, CHANNEL["OUT"] + 0.3)
    f.track(g, 31.5, 52.0, CHANNEL["g"] + 0.3, 0.3)
    f.tap("VDD", 4.0, 33.0, 76.0, 33.8, ptap=False, metal_x2=CHANNEL["VDD"] + 0.5)

    # Miller capacitor (top plate z) and nulling resistor from g to z
    cap_x, cap_y = 8.0, 38.0
    f.place(pcell("cmim", w=f"{CC['w']:g}u", l=f"{CC['l']:g}u"), cap_x, cap_y)
    f.wire("Metal5", out, cap_x - 0.6, cap_y - 0.6, cap_x + CC["w"] + 0.6, cap_y + CC["l"] + 0.6)
    drawing.wires.append(("TopMetal1", z, pya.DBox(*f.rect(cap_x + 0.14, cap_y + 0.14,
                                                          cap_x + CC["w"] - 0.14, cap_y + CC["l"] - 0.14))))
    f.wire("Metal4", out, cap_x + 1.0, 40.0, CHANNEL["OUT"] + 0.5, 41.0)
    rz_x, rz_y = 1.0, 3.0
    f.place(pcell("rppd", w=f"{RZ['w']:g}u", l=f"{RZ['l']:g}u"), rz_x, rz_y)
    low, high = rz_y - 0.28, rz_y + RZ["l"] + 0.28
    f.wire("Metal1", g, rz_x + 0.02, low - 0.15, rz_x + 0.98, low + 0.15)
    f.wire("Metal1", z, rz_x + 0.02, high - 0.15, rz_x + 0.98, high + 0.15)
    f.stack(g, rz_x + 0.5, low, "Metal2", "Metal4")
    f.wire("Metal4", g, rz_x, low - 0.3, CHANNEL["g"] + 0.5, low + 0.3)
    f.stack(z, rz_x + 0.5, high, "Metal2", "Metal5", 1.4)
    f.wire("TopMetal1", z, rz_x - 0.5, 60.0, rz_x + 2.5, high + 0.7)
    f.wire("TopMetal1", z, rz_x - 0.5, 60.0, cap_x + 2.0, 63.0)

    # channel
    f.column(t, CHANNEL["t"], 3.7, 10.5)
    f.column(g, CHANNEL["g"], low - 0.3, 31.7)
    f.column(a, CHANNEL["a"], 12.5, 26.5)
    f.column(out, CHANNEL["OUT"], 5.0, 41.0)
    f.column(fb, CHANNEL["FB"], 16.6, 42.0)
    f.column(ref, CHANNEL["REF"], -1.0, 16.2)

    # output and feedback side by side at the left edge
    f.wire("Metal3", out, LEFT_EDGE, 38.6, CHANNEL["OUT"], 39.0)
    f.wire("Metal3", fb, LEFT_EDGE, 41.6, CHANNEL["FB"], 42.0)
    f.port(out, "Metal3", LEFT_EDGE + 0.2, 38.8)
    f.port(fb, "Metal3", LEFT_EDGE + 0.2, 41.8)
    return f


# BIAS COPIES, REPLICAS, SPAN RESISTOR AND BIAS DIODE (local frame from the block's bottom)
BIAS_H = 56.0


def bias(frame):
    f = frame
    f.box("ThickGateOx", 3.0, -0.5, 77.0, 33.0)
    f.tap("VSS", 4.0, 0.0, 76.0, 0.8, ptap=True, metal_x2=CHANNEL["VSS"] + 0.5)

    # replicas with dummies of their own lengths at the ends; their gates on their drains
    x = 5.0
    for nets, gate, l in ((["VSS", "VSS"], "tie", REPLICA_P_L), (["VSS", "rm"], "rm", REPLICA_P_L),
                          (["VSS", "rn"], "rn", REPLICA_N_L), (["VSS", "VSS"], "tie", REPLICA_N_L)):
        f.device("nmosHV", REPLICA_W, l, 1, x, 2.0, nets, gate, {"rm": 8.5, "rn": 9.3}.get(gate))
        x += unit_width(l, 1) + 1.0
    f.track("VSS", 3.0, 4.5, CHANNEL["VSS"] + 0.3)
    f.track("rm", 4.5, 1.0, 42.0)
    f.track("rn", 5.8, 42.0, CHANNEL["REF"] + 0.3)
    f.track("rm", 8.5, 1.0, 42.0)
    f.track("rn", 9.3, 42.0, CHANNEL["REF"] + 0.3)

    # span resistor: rm at its foot, rp at its head, which stays put whatever its length
    rs_x, rs_y = 1.0, 52.0 - RS["l"]
    f.place(pcell("rppd", w=f"{RS['w']:g}u", l=f"{RS['l']:g}u"), rs_x, rs_y)
    low, high = rs_y - 0.28, rs_y + RS["l"] + 0.28
    f.wire("Metal1", "rm", rs_x + 0.02, low - 0.15, rs_x + 0.98, low + 0.15)
    f.wire("Metal1", "rp", rs_x + 0.02, high - 0.15, rs_x + 0.98, high + 0.15)
    f.wire("Metal2", "rm", rs_x + 0.2, min(low - 0.15, 4.3), rs_x + 0.8, max(low + 0.15, 8.7))
    f.stack("rp", rs_x + 0.5, high, "Metal2", "Metal4")
    f.wire("Metal4", "rp", rs_x, high - 0.3, CHANNEL["REF"] + 0.5, high + 0.3)

    # NMOS bias diode for both buffers
    f.device("nmosHV", BIAS_DIODE["w"], BIAS_DIODE["l"], BIAS_DIODE["ng"], 5.0, 11.0,
             ["VSS", "bn", "VSS", "bn", "VSS"], "bn")
    f.track("VSS", 11.8, 4.5, CHANNEL["VSS"] + 0.3)
    f.track("bn", 13.2, 4.5, CHANNEL["bn"] + 0.3)
    f.track("bn", 16.5, 4.5, CHANNEL["bn"] + 0.3, 0.3)
    f.tap("VSS", 4.0, 18.0, 76.0, 18.8, ptap=True, metal_x2=CHANNEL["VSS"] + 0.5)

    # PMOS copies of IB in one row, dummies at both ends
    f.box("NWell", 3.2, 19.9, 76.8, 32.5)
    copies = [(["VDD", "VDD"], "tie"), (["sb", "IB"], "IB"), (["sp", "rp"], "IB"),
              (["sn", "rn"], "IB"), (["snb", "bn"], "IB"), (["VDD", "VDD"], "tie")]
    f.row("pmosHV", COPY["w"], COPY["l"], 5.0, 21.0, copies)
    f.track("VDD", 21.8, 5.0, CHANNEL["VDD"] + 0.3)
    f.track("IB", 23.0, 5.0, CHANNEL["IB"] + 0.3)
    f.track("rn", 24.2, 5.0, CHANNEL["REF"] + 0.3)
    f.track("rp", 25.4, 5.0, CHANNEL["REF"] + 0.3)
    f.track("bn", 26.6, 5.0, CHANNEL["bn"] + 0.3)
    f.track("IB", 29.5, 5.0, CHANNEL["IB"] + 0.3, 0.3)
    f.tap("VDD", 4.0, 31.0, 76.0, 31.8, ptap=False, metal_x2=CHANNEL["VDD"] + 0.5)

    # source resistors lying across the block above the copies, VDD at their right heads
    right = 61.0
    for k, net in enumerate(["sb", "sp", "sn", "snb"]):
        sx = 5.0 + (k + 1) * (unit_width(COPY["l"], 1) + 1.0) + 0.15
        ry = 34.0 + 3.0 * k
        f.place(pcell("rppd", w=f"{SOURCE_R['w']:g}u", l=f"{SOURCE_R['l']:g}u"), right, ry, rotate=True)
        left = right - SOURCE_R["l"] - 0.28
        f.wire("Metal1", net, left - 0.15, ry + 0.02, left + 0.15, ry + SOURCE_R["w"] - 0.02)
        f.wire("Metal1", "VDD", right + 0.13, ry + 0.02, right + 0.43, ry + SOURCE_R["w"] - 0.02)
        f.stack(net, sx, 28.0, "Metal1", "Metal3")
        f.wire("Metal3", net, sx - 0.2, 27.7, sx + 0.2, ry + 0.45)
        f.wire("Metal2", net, left - 0.15, ry + 0.05, sx + 0.2, ry + 0.45)
    f.wire("Metal1", "VDD", right + 0.1, 31.2, right + 0.46, ry + SOURCE_R["w"])

    f.column("rn", CHANNEL["REF"], -1.0, 24.4)
    f.column("rp", CHANNEL["REF"], 25.2, BIAS_H + 1.0)
    f.column("IB", CHANNEL["IB"], 22.8, 29.7)


mid = ARRAY_Y + UNIT["l"] / 2
bias(Frame(0.0, mid - BIAS_H / 2))
buffer(Frame(0.0, mid + BIAS_H / 2 + 1.0), "rp", "FBP", "VRP")
buffer(Frame(0.0, mid - BIAS_H / 2 - 1.0, -1), "rn", "FBN", "VRN")

# supplies and bias diode along the channel, from row to row
column = Frame(0.0, 0.0)
column.column("VSS", CHANNEL["VSS"], bottom_row.y(25.8), top_row.y(25.8))
column.column("VDD", CHANNEL["VDD"], bottom_row.y(32.8), top_row.y(32.8))
column.column("bn", CHANNEL["bn"], mid - BIAS_H / 2 - 9.0, mid + BIAS_H / 2 + 9.0)

# IB down the channel to the lower track, under the bundle on Metal2, then out to the right edge
column.column("IB", CHANNEL["IB"], ib_y - 0.2, mid - BIAS_H / 2 + 29.7)
wire("Metal2", "IB", CHANNEL["IB"] - 0.3, ib_y - 0.2, ARRAY_X - 0.6, ib_y + 0.2)

# buffer outputs into the trunks
for out, y, trunk in (("VRP", mid + BIAS_H / 2 + 42.0, VRP_TRUNK), ("VRN", mid - BIAS_H / 2 - 42.0, VRN_TRUNK)):
    wire("Metal4", out, CHANNEL["OUT"] - 0.5, y - 1.0, trunk[1] - 1.0, y + 1.0)
    stack(out, (trunk[0] + trunk[1]) / 2, y, "Metal4", "TopMetal1", 1.4)

drawing.vias()
drawing.check_shorts()

if __name__ == "__main__":
    drawing.write(OUT_FILE)
    # unit centres along the array, which the DNL bench reads to lay a gradient on the extracted ladder
    with open(os.path.splitext(OUT_FILE)[0] + "_units.csv", "w") as table:
        table.write("unit,x_um\n")
        table.writelines(f"{name},{x:.2f}\n" for name, x in unit_x.items())
