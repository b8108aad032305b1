import sys

from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"

# DEVICE UNITS (um): width, length and fingers of one PCell
PAIR = dict(kind="pmosHV", w=10.0, l=4.0, ng=2)       # XP1, XP2: four units each
MIRROR = dict(kind="nmosHV", w=4.0, l=16.0, ng=1)     # XM3, XM4
BIAS = dict(kind="pmosHV", w=8.0, l=2.0, ng=1)        # XPB one unit, XPT and XP6 two each
SECOND = dict(kind="nmosHV", w=2.0, l=4.0, ng=1)      # XM5
PULLDOWN = dict(kind="nmosHV", w=1.0, l=0.5, ng=1)    # XM7
PULLUP = dict(w=0.15, l=2.0)                          # XP8, thin oxide
INVERTERS = [(0.5, 1.0), (1.0, 2.0)]                 # XN9 and XP9, XN10 and XP10: NMOS, PMOS widths
THIN_L = 0.13

# MATCHING ORDER: A and B the pair or mirror halves, F XP6, T XPT, B XPB, S XM5, D a dummy
PAIR_ROWS = ["DABBAD", "DBAABD"]
MIRROR_ROW = "DABD"
BIAS_ROW = "DFTBTFD"
SECOND_ROW = "DSD"

# UNITS: device, strip nets left to right, gate net ("tie" joins a dummy's gate to its strip 0)
PAIR_UNITS = {
    "A": ("XP1", ["T", "D1", "T"], "INP"),
    "B": ("XP2", ["T", "S1", "T"], "INN"),
    "D": ("dummy", ["VDD"] * 3, "tie"),
}
MIRROR_UNITS = {
    "A": ("XM3", ["VSS", "D1"], "D1"),
    "B": ("XM4", ["VSS", "S1"], "D1"),
    "D": ("dummy", ["VSS"] * 2, "tie"),
}
BIAS_UNITS = {
    "F": ("XP6", ["VDD", "X2"], "IB"),
    "T": ("XPT", ["VDD", "T"], "IB"),
    "B": ("XPB", ["VDD", "IB"], "IB"),
    "D": ("dummy", ["VDD"] * 2, "tie"),
}
SECOND_UNITS = {
    "S": ("XM5", ["VSS", "X2"], "S1"),
    "D": ("dummy", ["VSS"] * 2, "tie"),
}

# IN-ROW TRACKS (Metal2): net and height above the row's diffusion
PAIR_TRACKS = [("VDD", 0.6), ("T", 1.7), ("D1", 2.8), ("S1", 3.9)]
MIRROR_TRACKS = [("VSS", 0.7), ("D1", 2.0), ("S1", 3.3)]
BIAS_TRACKS = [("VDD", 1.0), ("X2", 3.0), ("T", 5.0), ("IB", 7.0)]
SECOND_TRACKS = [("VSS", -0.8), ("Z", -1.8), ("X2", -2.8)]   # below the row: XM7 is 1 um wide

# CHANNEL COLUMNS (Metal3), outermost first on the left, innermost first on the right
LEFT_COLUMNS = ["INN", "INP", "T", "D1"]
RIGHT_COLUMNS = ["S1", "VSS", "X2", "IB", "VDD"]   # VSS shields S1 from X2
PITCH = 1.9

drawing = Drawing("comparator")
wires, strips = drawing.wires, drawing.strips
box, wire, pcell, place = drawing.box, drawing.wire, drawing.pcell, drawing.place
mos, row, column = drawing.mos, drawing.row, drawing.column
stack, ring, port = drawing.stack, drawing.ring, drawing.port

# COLUMN POSITIONS
left_x = {net: 2.0 + i * PITCH for i, net in enumerate(LEFT_COLUMNS)}
array_x0 = left_x[LEFT_COLUMNS[-1]] + 1.6
array_width = len(MIRROR_ROW) * (unit_width(MIRROR["l"], MIRROR["ng"]) + 1) - 1
array_x1 = array_x0 + array_width
right_x = {net: array_x1 + 1.6 + i * PITCH for i, net in enumerate(RIGHT_COLUMNS)}
track_x0 = left_x[LEFT_COLUMNS[0]] - 0.5
track_x1 = right_x[RIGHT_COLUMNS[-1]] + 0.5
columns = {**left_x, **right_x}


def centred(width):
    return array_x0 + (array_width - width) / 2


def row_width(unit, order):
    return len(order) * (unit_width(unit["l"], unit["ng"]) + 1) - 1


def tracks(nets, y, width=0.4):
    """Metal2 tracks, each from its net's column to the farthest strip or gate riser it meets.
    Tracks across the whole width loaded S1 and X2 enough to more than double the delay."""
    for net, dy in nets:
        low, high = y + dy - width / 2, y + dy + width / 2
        ends = [x for metal, n, b in wires if metal == "Metal1" and n == net
                and b.bottom < high and b.top > low and track_x0 < b.left and b.right < track_x1
                for x in (b.left, b.right)]
        if net in columns:
            ends += [columns[net] - 0.6, columns[net] + 0.6]
        if net == "Z":
            ends.append(track_x1)   # on to the VDDD section
        if not ends:
            raise SystemExit(f"the {net} track at {y + dy:.2f} meets nothing")
        wire("Metal2", net, min(ends) - 0.1, low, max(ends) + 0.1, high)


def gate_tracks(nets, y, pitch=0.8):
    return {net: y + 1.3 + pitch * k for k, net in enumerate(nets)}


def mos_row(unit, units, order, x, y, gy):
    return row(unit["kind"], unit["w"], unit["l"], unit["ng"], units, order, x, y, gy)


# NMOS REGION: second stage and pull-down, then the mirror, inside a substrate ring
ring_y0 = 1.5
y = ring_y0 + 5.0
second_gate = gate_tracks(["S1", "X2"], y + SECOND["w"], pitch=1.6)   # apart: X2 swings against S1
second_width = row_width(SECOND, SECOND_ROW) + 2.0 + unit_width(PULLDOWN["l"], 1)
x = mos_row(SECOND, SECOND_UNITS, SECOND_ROW, centred(second_width), y, second_gate) + 2.0
mos("XM7", PULLDOWN["kind"], PULLDOWN["w"], PULLDOWN["l"], 1, x, y, ["VSS", "Z"], "X2",
    second_gate)

# the strips run down to the tracks under the row
depth = {"VSS": 1.0, "Z": 2.0, "X2": 3.0}
for device, net, strip in list(strips):
    if device in ("XM5", "XM7", "dummy") and strip.bottom == y:
        wire("Metal1", net, strip.left, y - depth[net], strip.right, y)
tracks(SECOND_TRACKS, y)
tracks([(n, g - y) for n, g in second_gate.items()], y)
second_y = y

y = second_gate["X2"] + 1.5
mirror_gate = gate_tracks(["D1"], y + MIRROR["w"])
mos_row(MIRROR, MIRROR_UNITS, MIRROR_ROW, array_x0, y, mirror_gate)
tracks(MIRROR_TRACKS, y)
tracks([("D1", mirror_gate["D1"] - y)], y)
mirror_y = y
nmos_top = mirror_gate["D1"] + 2.0
ring("VSS", track_x0 - 2.0, ring_y0, track_x1 + 2.0, nmos_top, ptap=True)

# INPUT PAIR: own n-well on VDD, tapped by its ring
pair_finger = PAIR["w"] / PAIR["ng"]
pair_ring_y0 = nmos_top + 1.5
y = pair_ring_y0 + 2.5
pair_y = []
for order in PAIR_ROWS:
    gy = gate_tracks(["INP", "INN"], y + pair_finger)
    mos_row(PAIR, PAIR_UNITS, order, centred(row_width(PAIR, order)), y, gy)
    tracks(PAIR_TRACKS, y)
    tracks([(n, g - y) for n, g in gy.items()], y)
    pair_y.append(y)
    y = gy["INN"] + 1.5
pair_gate_top = gy["INN"]
pair_top = y + 1.0
ring("VDD", track_x0 - 2.0, pair_ring_y0, track_x1 + 2.0, pair_top, ptap=False)
box("NWell", track_x0 - 2.7, pair_ring_y0 - 0.7, track_x1 + 2.7, pair_top + 0.7)

# BIAS ROW: XPB, XPT and XP6 as matched units on their own n-well
bias_ring_y0 = pair_top + 0.7 + 2.0 + 0.7
y = bias_ring_y0 + 2.5
bias_gate = gate_tracks(["IB"], y + BIAS["w"])
mos_row(BIAS, BIAS_UNITS, BIAS_ROW, centred(row_width(BIAS, BIAS_ROW)), y, bias_gate)
tracks(BIAS_TRACKS, y, 0.6)
tracks([("IB", bias_gate["IB"] - y)], y)
bias_y = y
bias_ring_y1 = bias_gate["IB"] + 1.5
ring("VDD", track_x0 - 2.0, bias_ring_y0, track_x1 + 2.0, bias_ring_y1, ptap=False)
box("NWell", track_x0 - 2.7, bias_ring_y0 - 0.7, track_x1 + 2.7, bias_ring_y1 + 0.7)
cell_y1 = bias_ring_y1 + 2.0
hv_x1 = track_x1 + 2.7
box("ThickGateOx", track_x0 - 2.7, ring_y0 - 0.7, hv_x1, bias_ring_y1 + 0.7)

# CHANNEL COLUMNS
reach = {
    "INN": (0.0, pair_gate_top + 0.3), "INP": (0.0, pair_gate_top + 0.3),
    "T": (pair_y[0] + 1.2, bias_y + 5.5), "D1": (mirror_y + 1.5, pair_y[1] + 3.3),
    "S1": (second_gate["S1"] - 0.3, pair_y[1] + 4.4), "X2": (second_y - 3.3, bias_y + 3.5),
    "VSS": (0.0, mirror_y + 1.2), "IB": (bias_y + 6.5, cell_y1),
    "VDD": (pair_ring_y0, cell_y1),
}
for net, cx in columns.items():
    column(net, cx, *reach[net], width=1.2 if net in ("VSS", "VDD", "IB", "T") else 0.6)

# RING TAPS
stack("VSS", right_x["VSS"], ring_y0 + 0.4, "Metal1", "Metal3")
stack("VDD", right_x["VDD"], pair_ring_y0 + 0.4, "Metal1", "Metal3")
stack("VDD", right_x["VDD"], pair_top - 0.4, "Metal1", "Metal3")
stack("VDD", right_x["VDD"], bias_ring_y0 + 0.4, "Metal1", "Metal3")
stack("VDD", right_x["VDD"], bias_ring_y1 - 0.4, "Metal1", "Metal3")


# VDDD SECTION: thin-oxide pull-up and inverters right of the thick-oxide region
def thin_mos(kind, w, l, x, y_activ, nets):
    """A thin-oxide PCell with its Activ at y_activ; the x of its two strips is returned."""
    place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), x, y_activ)
    # under 0.3 um the PCell widens the contact ends to 0.3 um, 0.03 um further from the gate
    height = max(w, 0.3)
    pitch = l + (0.44 if w < 0.3 else 0.38)
    out = []
    for i, net in enumerate(nets):
        cx = x + 0.15 + i * pitch
        wire("Metal1", net, cx - 0.08, y_activ, cx + 0.08, y_activ + height)
        out.append(cx)
    return out


def gate_head(net, poly_x1, poly_x2, contact_x, band_y):
    """Poly up to a contacted head in the gate band, Metal1 over it."""
    box("GatPoly", poly_x1, band_y - 0.15, poly_x2, band_y + 0.15)
    box("GatPoly", contact_x - 0.15, band_y - 0.15, contact_x + 0.15, band_y + 0.15)
    box("Cont", contact_x - 0.08, band_y - 0.08, contact_x + 0.08, band_y + 0.08)
    wire("Metal1", net, contact_x - 0.13, band_y - 0.15, contact_x + 0.13, band_y + 0.15)


def tap_rail(net, x1, y1, x2, y2, ptap):
    box("Activ", x1, y1, x2, y2)
    wire("Metal1", net, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    if ptap:
        box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    for k in range(int((x2 - x1 - 1.2) / 0.5)):
        cx = x1 + 0.6 + k * 0.5 + 0.08
        box("Cont", cx - 0.08, (y1 + y2) / 2 - 0.08, cx + 0.08, (y1 + y2) / 2 + 0.08)


thin_x0 = hv_x1 + 3.0
rail_y0 = ring_y0
nmos_top_y = rail_y0 + 0.8 + 1.5 + 1.0      # thin NMOS top-aligned, band clear of the Z track
band_y = nmos_top_y + 0.68                  # gate heads between the NMOS and the PMOS
pmos_y = nmos_top_y + 1.6                   # thin PMOS bottom-aligned
vddd_y0 = pmos_y + 2.0 + 1.0
pullup_x = thin_x0
pullup_width = PULLUP["l"] + 0.44 + 0.3               # Activ of the PCell
inverter_x = [pullup_x + pullup_width + 1.2, pullup_x + pullup_width + 1.2 + 0.81 + 1.4]
out_x = inverter_x[1] + 0.81 + 1.6
vddd_x = out_x + PITCH
thin_x1 = vddd_x + 1.2

tap_rail("VSS", thin_x0 - 0.8, rail_y0, thin_x1, rail_y0 + 0.8, ptap=True)
tap_rail("VDDD", thin_x0 - 0.8, vddd_y0, thin_x1, vddd_y0 + 0.8, ptap=False)
box("NWell", thin_x0 - 1.3, pmos_y - 0.6, thin_x1 + 0.5, vddd_y0 + 1.3)
wire("Metal1", "VSS", track_x1 + 1.3, rail_y0 + 0.1, thin_x0, rail_y0 + 0.7)   # to the substrate ring

# pull-up: gate to VSS by its own head, drain Z down to the band and over to inverter 1
source, drain = thin_mos("pmos", PULLUP["w"], PULLUP["l"], pullup_x, pmos_y, ["VDDD", "Z"])
wire("Metal1", "VDDD", source - 0.08, pmos_y + 0.3, source + 0.08, vddd_y0 + 0.2)
box("GatPoly", pullup_x + 0.37, band_y - 0.15, pullup_x + 0.87, pmos_y)
gate_head("VSS", pullup_x + 0.37, pullup_x + 0.87, pullup_x + 0.62, band_y)
wire("Metal1", "VSS", pullup_x + 0.49, rail_y0 + 0.2, pullup_x + 0.75, band_y)
wire("Metal1", "Z", drain - 0.08, band_y - 0.15, drain + 0.08, pmos_y)
gate_in = "Z"
previous_drain = drain
for (nw, pw), x in zip(INVERTERS, inverter_x):
    output = "ZB" if gate_in == "Z" else "OUT"
    n_source, n_drain = thin_mos("nmos", nw, THIN_L, x, nmos_top_y - nw, ["VSS", output])
    p_source, _ = thin_mos("pmos", pw, THIN_L, x, pmos_y, ["VDDD", output])
    wire("Metal1", "VSS", n_source - 0.08, rail_y0 + 0.2, n_source + 0.08, nmos_top_y - nw)
    wire("Metal1", "VDDD", p_source - 0.08, pmos_y + pw, p_source + 0.08, vddd_y0 + 0.2)
    wire("Metal1", output, n_drain - 0.08, nmos_top_y, n_drain + 0.08, pmos_y)
    box("GatPoly", x + 0.34, nmos_top_y, x + 0.47, pmos_y)
    gate_head(gate_in, x + 0.03, x + 0.47, x + 0.18, band_y)
    wire("Metal1", gate_in, previous_drain - 0.08, band_y - 0.15, x + 0.31, band_y + 0.15)
    gate_in, previous_drain = output, n_drain
wire("Metal1", "OUT", previous_drain - 0.08, band_y - 0.15, out_x + 0.3, band_y + 0.15)

# Z from the pull-down's track up to the gate band, between the pull-up and inverter 1
z_x = (pullup_x + pullup_width + inverter_x[0]) / 2
z_track = second_y + SECOND_TRACKS[1][1]
wire("Metal2", "Z", track_x1, z_track - 0.2, z_x + 0.2, z_track + 0.2)
wire("Metal2", "Z", z_x - 0.2, z_track - 0.2, z_x + 0.2, band_y + 0.2)
if band_y - 0.15 < z_track + 0.2:
    raise SystemExit("the Z track runs under the gate band's Metal1")

# output and VDDD columns down to the ports
stack("OUT", out_x, band_y, "Metal1", "Metal3")
column("OUT", out_x, 0.0, band_y + 0.3)
stack("VDDD", vddd_x, vddd_y0 + 0.4, "Metal1", "Metal3")
column("VDDD", vddd_x, 0.0, vddd_y0 + 0.7)

# PORTS
for net in ["INN", "INP", "VSS"]:
    port(net, "Metal3", left_x.get(net, right_x.get(net)), 0.3)
port("OUT", "Metal3", out_x, 0.3)
port("VDDD", "Metal3", vddd_x, 0.3)
port("IB", "Metal3", right_x["IB"], cell_y1 - 0.3)
port("VDD", "Metal3", right_x["VDD"], cell_y1 - 0.3)

drawing.vias()
drawing.check_shorts()

if __name__ == "__main__":
    drawing.write(OUT_FILE)
