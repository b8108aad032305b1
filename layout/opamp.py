import sys

import pya
from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp.gds"

# DEVICE UNITS (um): total width, length and fingers of one PCell
TRIM = dict(w=12.0, l=12.0)                   # XMR1, XMR2: each drawn as two halves
PAIR = dict(kind="pmosHV", w=15.0, l=6.0, ng=2)    # a quarter of XM1 or XM2
MIRROR = dict(kind="nmosHV", w=20.0, l=2.0, ng=2)
SECOND = dict(kind="nmosHV", w=200.0, l=1.0, ng=20)
RZ = dict(w=1.0, l=34.0)
CC = dict(w=29.0, l=29.0)

# MATCHING ORDER: A and B are the two halves of a matched pair, D a dummy
PAIR_ROWS = ["DABD", "DBAD", "DBAD", "DABD"]
MIRROR_ROWS = ["DABBAD", "DBAABD"]
TRIM_ROW = "DABBAD"

# UNITS: device, strip nets left to right, gate net ("tie" joins a dummy's gate to its strip 0)
PAIR_UNITS = {
    "A": ("XM1", ["tail", "d1", "tail"], "INN"),
    "B": ("XM2", ["tail", "x", "tail"], "INP"),
    "D": ("dummy", ["tail"] * 3, "tie"),
}
MIRROR_UNITS = {
    "A": ("XM3", ["s3", "d1", "s3"], "d1"),
    "B": ("XM4", ["s4", "x", "s4"], "d1"),
    "D": ("dummy", ["VSS"] * 3, "tie"),
}
TRIM_UNITS = {
    "A": ("XMR1", ["VSS", "s3"], "VCB"),
    "B": ("XMR2", ["VSS", "s4"], "VC"),
    "D": ("dummy", ["VSS"] * 2, "tie"),
}

# PMOS ROW: XM7 halves outside, the tail source XMT beside its reference diode XMB
TOP_ROW = [("XM7", 300.0, 30, ["VDD", "OUT"]), ("XMT", 20.0, 2, ["VDD", "tail"]),
           ("XMB", 10.0, 1, ["VDD", "IB"]), ("XMT", 20.0, 2, ["VDD", "tail"]),
           ("XM7", 300.0, 30, ["VDD", "OUT"])]
TOP_L = 1.0

# IN-ROW TRACKS (Metal2): net and height above the row's diffusion
PAIR_TRACKS = [("tail", 0.9), ("d1", 2.5), ("x", 4.1)]
MIRROR_TRACKS = [("VSS", 1.0), ("s3", 3.0), ("s4", 5.0), ("d1", 7.0), ("x", 9.0)]
SECOND_TRACKS = [("VSS", 2.0), ("OUT", 6.0)]
TOP_TRACKS = [("VDD", 1.5), ("OUT", 5.0), ("tail", 8.5)]

# CHANNEL COLUMNS (Metal3), outermost first on the left, innermost first on the right
LEFT_COLUMNS = ["INN", "tail", "VCB", "s3", "d1"]
RIGHT_COLUMNS = ["x", "s4", "VC", "tail", "INP", "VSS", "OUT"]
PITCH = 1.9

drawing = Drawing("opamp")
layout, top = drawing.layout, drawing.top
wires, strips, cuts = drawing.wires, drawing.strips, drawing.cuts   # read by layout/wiring.py
box, wire, pcell, place = drawing.box, drawing.wire, drawing.pcell, drawing.place
mos, row, tracks_across, column = drawing.mos, drawing.row, drawing.tracks_across, drawing.column
stack, ring, tap, port = drawing.stack, drawing.ring, drawing.tap, drawing.port

# COLUMN POSITIONS
left_x = {net: 2.0 + i * PITCH for i, net in enumerate(LEFT_COLUMNS)}
array_x0 = left_x[LEFT_COLUMNS[-1]] + 1.6
# the widest of the mirror, trim and pair rows sets the array between the channel columns
array_width = max(len(MIRROR_ROWS[0]) * (unit_width(MIRROR["l"], MIRROR["ng"]) + 1) - 1,
                  len(TRIM_ROW) * (unit_width(TRIM["l"], 1) + 1) - 1,
                  len(PAIR_ROWS[0]) * (unit_width(PAIR["l"], PAIR["ng"]) + 1) - 1)
array_x1 = array_x0 + array_width
right_x = {net: array_x1 + 1.6 + i * PITCH for i, net in enumerate(RIGHT_COLUMNS)}
track_x0 = left_x[LEFT_COLUMNS[0]] - 0.5
track_x1 = right_x[RIGHT_COLUMNS[-1]] + 0.5


def centred(width):
    return array_x0 + (array_width - width) / 2


def gate_tracks(nets, y):
    return {net: y + 1.3 + 0.8 * k for k, net in enumerate(nets)}


# NMOS REGION: second stage, trim devices, mirror, inside a substrate ring
ring_y0 = 1.5
y = ring_y0 + 2.5
second_gate = gate_tracks(["x"], y + SECOND["w"] / SECOND["ng"])
nets = ["VSS" if i % 2 == 0 else "OUT" for i in range(SECOND["ng"] + 1)]
mos("XM6", SECOND["kind"], SECOND["w"], SECOND["l"], SECOND["ng"],
    centred(unit_width(SECOND["l"], SECOND["ng"])), y, nets, "x", second_gate)
tracks_across(SECOND_TRACKS, y, track_x0, track_x1, 0.6)
tracks_across([("x", second_gate["x"] - y)], y, track_x0, track_x1)
second_y = y

trim_w = TRIM["w"] / 2
if trim_w < 1.7:
    raise SystemExit(f"trim halves of {trim_w} um leave no room for three tracks on their strips")
y = second_gate["x"] + 1.5
trim_gate = gate_tracks(["VCB", "VC"], y + trim_w)
trim_tracks = [("VSS", 0.2 * trim_w), ("s3", 0.5 * trim_w), ("s4", 0.8 * trim_w)]
row("nmosHV", trim_w, TRIM["l"], 1, TRIM_UNITS, TRIM_ROW,
    centred(len(TRIM_ROW) * (unit_width(TRIM["l"], 1) + 1) - 1), y, trim_gate)
tracks_across(trim_tracks, y, track_x0, track_x1, 0.3)
tracks_across([(n, g - y) for n, g in trim_gate.items()], y, track_x0, track_x1)
trim_y = y

# Substrate tap across the region, joined to the ring. The ring alone leaves the middle of the
# trim and first mirror rows over 20 um from a tie (LU.b).
y = trim_gate["VC"] + 1.5
tap("VSS", track_x0 - 1.6, y - 1.0, track_x1 + 1.6, y - 0.2, ptap=True)
y += 1.0

mirror_finger = MIRROR["w"] / MIRROR["ng"]
mirror_y = []
for order in MIRROR_ROWS:
    gy = gate_tracks(["d1"], y + mirror_finger)
    row(MIRROR["kind"], MIRROR["w"], MIRROR["l"], MIRROR["ng"], MIRROR_UNITS, order,
        centred(len(order) * (unit_width(MIRROR["l"], MIRROR["ng"]) + 1) - 1), y, gy)
    tracks_across(MIRROR_TRACKS, y, track_x0, track_x1)
    tracks_across([("d1", gy["d1"] - y)], y, track_x0, track_x1)
    mirror_y.append(y)
    y = gy["d1"] + 1.5
nmos_top = y + 0.5
cap_x = track_x1 + 4.0
cell_x1 = cap_x + CC["w"] + 3.0
ring("VSS", track_x0 - 2.0, ring_y0, track_x1 + 2.0, nmos_top, ptap=True)

# INPUT PAIR: own n-well on the common source, tapped by its ring
pair_finger = PAIR["w"] / PAIR["ng"]
pair_ring_y0 = nmos_top + 1.5
y = pair_ring_y0 + 2.5
pair_y = []
pair_width = len(PAIR_ROWS[0]) * (unit_width(PAIR["l"], PAIR["ng"]) + 1) - 1
for order in PAIR_ROWS:
    gy = gate_tracks(["INN", "INP"], y + pair_finger)
    row(PAIR["kind"], PAIR["w"], PAIR["l"], PAIR["ng"], PAIR_UNITS, order,
        centred(pair_width), y, gy)
    tracks_across(PAIR_TRACKS, y, track_x0, track_x1)
    tracks_across([(n, g - y) for n, g in gy.items()], y, track_x0, track_x1)
    pair_y.append(y)
    y = gy["INP"] + 1.5
    if len(pair_y) < len(PAIR_ROWS):
        # n-well tap across, joined to the ring: no P+ diffusion more than 20 um from a tap (LU.a)
        tap("tail", track_x0 - 1.6, y - 1.0, track_x1 + 1.6, y - 0.2, ptap=False)
        y += 1.0
pair_top = y + 1.0
ring("tail", track_x0 - 2.0, pair_ring_y0, track_x1 + 2.0, pair_top, ptap=False)
box("NWell", track_x0 - 2.7, pair_ring_y0 - 0.7, track_x1 + 2.7, pair_top + 0.7)

# PMOS ROW: XM7, XMT and XMB on one n-well at VDD
top_ring_y0 = pair_top + 0.7 + 2.0 + 0.7
y = top_ring_y0 + 2.5
top_gate = gate_tracks(["IB"], y + 10.0)
top_width = sum(unit_width(TOP_L, ng) + 1 for _, _, ng, _ in TOP_ROW) - 1
cell_x1 = max(cell_x1, top_width + 5.0)
x = (cell_x1 - top_width) / 2
for name, w, ng, (source, drain) in TOP_ROW:
    nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    x0 = x
    x = mos(name, "pmosHV", w, TOP_L, ng, x, y, nets, "IB", top_gate) + 1.0
    if name == "XMB":
        wire("Metal1", "IB", x0 + 0.15 + TOP_L + 0.38 - 0.08, y + 9.7,
             x0 + 0.15 + TOP_L + 0.38 + 0.08, y + 10.5)
tracks_across(TOP_TRACKS, y, 1.0, cell_x1 - 1.0, 0.6)
tracks_across([("IB", top_gate["IB"] - y)], y, 1.0, cell_x1 - 1.0)
top_ring_y1 = top_gate["IB"] + 1.5
ring("VDD", 0.5, top_ring_y0, cell_x1 - 0.5, top_ring_y1, ptap=False)
box("NWell", -0.2, top_ring_y0 - 0.7, cell_x1 + 0.2, top_ring_y1 + 0.7)
cell_y1 = top_ring_y1 + 2.0
box("ThickGateOx", track_x0 - 2.7, ring_y0 - 0.7, track_x1 + 2.7, top_ring_y0)
box("ThickGateOx", -0.5, top_ring_y0 - 0.7, cell_x1 + 0.5, top_ring_y1 + 1.0)

# CHANNEL COLUMNS
reach = {
    "INN": (0.0, pair_y[-1] + pair_finger + 1.5), "INP": (0.0, pair_y[-1] + pair_finger + 2.5),
    "tail": (pair_y[0], y + 10.0), "VCB": (0.0, trim_gate["VCB"] + 0.3),
    "VC": (0.0, trim_gate["VC"] + 0.3), "s3": (trim_y, mirror_y[1] + 3.5),
    "s4": (trim_y, mirror_y[1] + 5.5), "d1": (mirror_y[0], pair_y[-1] + 3.0),
    "x": (second_y + 9.0, pair_y[-1] + 4.5), "VSS": (0.0, mirror_y[1] + 1.5),
    "OUT": (0.0, y + 5.5),
}
for net, cx in list(left_x.items()) + list(right_x.items()):
    column(net, cx, *reach[net])

# SUPPLY AND BIAS PORTS ABOVE THE PMOS ROW
middle = cell_x1 / 2
column("VDD", middle - 3.0, y + 1.0, cell_y1)
column("IB", middle + 3.0, top_gate["IB"] - 0.3, cell_y1)

# RING TAPS
stack("VSS", right_x["VSS"], ring_y0 + 0.4, "Metal1", "Metal3")
stack("tail", left_x["tail"], pair_top - 0.4, "Metal1", "Metal3")
stack("tail", right_x["tail"], pair_top - 0.4, "Metal1", "Metal3")
stack("VDD", middle - 3.0, top_ring_y1 - 0.4, "Metal1", "Metal3")

# MILLER CAPACITOR AND NULLING RESISTOR, right of the channel
cap_y = mirror_y[0]
place(pcell("cmim", w=f"{CC['w']:g}u", l=f"{CC['l']:g}u"), cap_x, cap_y)
wires.append(("Metal5", "OUT", pya.DBox(cap_x - 0.6, cap_y - 0.6, cap_x + CC["w"] + 0.6,
                                         cap_y + CC["l"] + 0.6)))
wires.append(("TopMetal1", "z", pya.DBox(cap_x + 0.14, cap_y + 0.14, cap_x + CC["w"] - 0.14,
                                          cap_y + CC["l"] - 0.14)))
wire("Metal4", "OUT", right_x["OUT"] - 0.3, cap_y + 2.0, cap_x + 2.0, cap_y + 3.0)

# the resistor hangs below the capacitor; its z contact is centred 0.28 um above its body
rz_x = cap_x + 4.0
rz_top = cap_y - 0.6 - 2.6
rz_head = RZ["l"] + 0.28
rz_y = rz_top - RZ["l"] - 0.43
place(pcell("rppd", w=f"{RZ['w']:g}u", l=f"{RZ['l']:g}u"), rz_x, rz_y)
wires.append(("Metal1", "z", pya.DBox(rz_x + 0.02, rz_y + rz_head - 0.15, rz_x + 0.98,
                                       rz_y + rz_head + 0.15)))
wires.append(("Metal1", "x", pya.DBox(rz_x + 0.02, rz_y - 0.43, rz_x + 0.98, rz_y - 0.13)))
stack("z", rz_x + 0.5, rz_y + rz_head, "Metal2", "Metal4")
wire("Metal5", "z", rz_x - 0.5, rz_y + rz_head - 1.0, rz_x + 1.5, rz_y + rz_head + 1.0)
wire("TopMetal1", "z", rz_x - 0.5, rz_y + rz_head - 1.0, rz_x + 1.5, cap_y + 2.0)
stack("x", rz_x + 0.5, rz_y - 0.28, "Metal2", "Metal3")
wire("Metal4", "x", right_x["x"] - 0.3, rz_y - 0.58, rz_x + 0.8, rz_y + 0.02)
if rz_y - 0.58 < reach["x"][0]:
    column("x", right_x["x"], rz_y - 0.58, reach["x"][0])   # x column down to the resistor's foot

# PORTS
for net in ["INN", "VCB", "VC", "INP", "VSS", "OUT"]:
    cx = left_x.get(net, right_x.get(net))
    port(net, "Metal3", cx, 0.3)
port("VDD", "Metal3", middle - 3.0, cell_y1 - 0.3)
port("IB", "Metal3", middle + 3.0, cell_y1 - 0.3)


drawing.vias()
drawing.check_shorts()

if __name__ == "__main__":
    drawing.write(OUT_FILE)
