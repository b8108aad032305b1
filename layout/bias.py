import sys

from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"

# DEVICE UNITS (um), as in ip/bias.spice: each leg is a long bottom device under its cascode
BOTTOM = dict(kind="nmosHV", w=4.0, l=8.0, ng=1)      # XMBk
CASCODE = dict(kind="nmosHV", w=16.0, l=1.0, ng=4)    # XMCk
FINGER = 4.0

# MATCHING ORDER: 0 the reference leg, 1 to 5 the sinks IB1 to IB5, D a dummy leg. The
# op-amps' pair IB1/IB2 and the rdacs' pair IB4/IB5 have their centroid on the reference.
ORDER = "D410253D"
OUTPUT = {"0": "IBIAS", "1": "IB1", "2": "IB2", "3": "IB3", "4": "IB4", "5": "IB5"}
LEFT_PORTS = ["IB1", "IB4"]      # channel tracks, lower first, mirrored by IB2 and IB5
RIGHT_PORTS = ["IB2", "IB5"]

# PITCHES (um)
GAP = 1.0             # diffusion to diffusion between legs
EDGE = 1.5            # cell edge to the tap ring
CLEAR = 2.0           # tap ring to the devices
STUB = 0.6            # width of the Metal3 port stubs and columns

drawing = Drawing("bias")
box, wire, place, pcell = drawing.box, drawing.wire, drawing.place, drawing.pcell
mos, stack, ring, port = drawing.mos, drawing.stack, drawing.ring, drawing.port


def bottom_device(x, y, nets, gate):
    """The long bottom device with its gate strap stopped short of the drain strip, so that
    the drain strip runs straight up on Metal1 to the cascode's source strip above it."""
    l, width = BOTTOM["l"], unit_width(BOTTOM["l"], 1)
    place(pcell(BOTTOM["kind"], w=f"{BOTTOM['w']:g}u", l=f"{l:g}u", ng=1), x, y)
    for i, net in enumerate(nets):
        cx = x + 0.15 + i * (l + 0.38)
        wire("Metal1", net, cx - 0.08, y, cx + 0.08, y + FINGER)

    top = y + FINGER
    box("GatPoly", x + 0.34, top + 0.1, x + 0.34 + l, top + 0.75)
    gx = x + 0.34 + l / 2
    count = int(l / 0.6)
    for k in range(count):
        cx = gx + (k - (count - 1) / 2) * 0.4
        box("Cont", cx - 0.08, top + 0.42, cx + 0.08, top + 0.58)
    last = gx + (count - 1) / 2 * 0.4
    net = nets[0] if gate == "tie" else gate
    wire("Metal1", net, x + 0.07, top + 0.32, last + 0.2, top + 0.68)
    if gate == "tie":
        wire("Metal1", net, x + 0.07, top - 0.3, x + 0.23, top + 0.5)
    else:
        wire("Metal1", net, gx - 0.15, top + 0.5, gx + 0.15, gate_low + 0.2)
    return x + width


# PLACEMENT
leg_pitch = unit_width(BOTTOM["l"], 1) + GAP
ring_x0 = EDGE
legs_x0 = ring_x0 + 0.8 + CLEAR
leg_x = {letter + str(i): legs_x0 + i * leg_pitch for i, letter in enumerate(ORDER)}
legs_x1 = legs_x0 + len(ORDER) * leg_pitch - GAP
ring_x1 = legs_x1 + CLEAR + 0.8
cell_x1 = ring_x1 + EDGE

ring_y0 = EDGE
bottom_y = ring_y0 + 0.8 + CLEAR
gate_low = bottom_y + FINGER + 1.3          # IBIAS track between the rows
cascode_y = bottom_y + FINGER + 2.5
gate_high = cascode_y + FINGER + 1.3        # IBIAS track above the cascodes
channel = [gate_high + 1.0, gate_high + 2.0]
ring_y1 = channel[-1] + 1.0 + 0.8
cell_y1 = ring_y1 + EDGE

# cascode right-aligned, so that its last source strip lies over the bottom device's drain strip
cascode_dx = unit_width(BOTTOM["l"], 1) - unit_width(CASCODE["l"], CASCODE["ng"])
pitch = CASCODE["l"] + 0.38
column_dx = cascode_dx + 0.15 + 2 * pitch   # middle strip of the cascode: the leg's column

# LEGS
risers = []
for key, x in leg_x.items():
    letter = key[0]
    if letter == "D":
        source, drain, gate = "VSS", "VSS", "tie"
    else:
        source, drain, gate = "X" + letter, OUTPUT[letter], "IBIAS"
    bottom_device(x, bottom_y, ["VSS", source], gate)
    drain_x = x + 0.15 + BOTTOM["l"] + 0.38
    wire("Metal1", source, drain_x - 0.08, bottom_y + FINGER, drain_x + 0.08, cascode_y)

    cx = x + cascode_dx
    nets = [source, drain, source, drain, source]
    mos("XMC" + letter, CASCODE["kind"], CASCODE["w"], CASCODE["l"], CASCODE["ng"], cx, cascode_y,
        nets, gate, {"IBIAS": gate_high})
    first, last = cx + 0.15, cx + 0.15 + 4 * pitch
    wire("Metal2", source, first - 0.1, cascode_y + 0.5, last + 0.1, cascode_y + 0.9)
    if letter != "D":
        wire("Metal2", drain, first + pitch - 0.1, cascode_y + 3.1, first + 3 * pitch + 0.1,
             cascode_y + 3.5)
        risers.append(x)

# ROW TRACKS: sources of the bottom devices, and the two IBIAS gate tracks
wire("Metal2", "VSS", ring_x0 + 0.2, bottom_y + 0.4, ring_x1 - 0.2, bottom_y + 0.8)
gate_x0 = min(risers) - 0.3
gate_x1 = max(risers) + unit_width(BOTTOM["l"], 1) + 0.3
for y in (gate_low, gate_high):
    wire("Metal2", "IBIAS", gate_x0, y - 0.2, gate_x1, y + 0.2)

# SUBSTRATE RING
ring("VSS", ring_x0, ring_y0, ring_x1, ring_y1, ptap=True)
box("ThickGateOx", ring_x0 - 0.7, ring_y0 - 0.7, ring_x1 + 0.7, ring_y1 + 0.7)

# OUTPUT COLUMNS: each sink up to its channel track, IB3 and IBIAS on to the top edge
column_x = {OUTPUT[key[0]]: x + column_dx for key, x in leg_x.items() if key[0] != "D"}
channel_y = {}
for k, (left, right) in enumerate(zip(LEFT_PORTS, RIGHT_PORTS)):
    channel_y[left] = channel_y[right] = channel[k]
for net, cx in column_x.items():
    y0 = gate_low - 0.3 if net == "IBIAS" else cascode_y + 3.0
    y1 = channel_y[net] + 0.3 if net in channel_y else cell_y1
    wire("Metal3", net, cx - STUB / 2, y0, cx + STUB / 2, y1)

# CHANNEL TRACKS (Metal2) out to the side edges, where a Metal3 stub carries the port
for net in LEFT_PORTS:
    y = channel_y[net]
    wire("Metal2", net, 0.4, y - 0.2, column_x[net] + 0.4, y + 0.2)
    wire("Metal3", net, 0.0, y - STUB / 2, 1.4, y + STUB / 2)
for net in RIGHT_PORTS:
    y = channel_y[net]
    wire("Metal2", net, column_x[net] - 0.4, y - 0.2, cell_x1 - 0.4, y + 0.2)
    wire("Metal3", net, cell_x1 - 1.4, y - STUB / 2, cell_x1, y + STUB / 2)

# SUPPLY STUBS: VSS from the ring to the bottom edge. No device here uses VDD, so its stub
# only gives the macro's VDD track a labelled landing.
vss_x = column_x["IBIAS"]
stack("VSS", vss_x, ring_y0 + 0.4, "Metal1", "Metal3")
wire("Metal3", "VSS", vss_x - STUB / 2, 0.0, vss_x + STUB / 2, ring_y0 + 0.7)
vdd_x = vss_x + 3.0
wire("Metal3", "VDD", vdd_x - STUB / 2, 0.0, vdd_x + STUB / 2, ring_y0 - 0.3)

# PORTS
for net in LEFT_PORTS:
    port(net, "Metal3", 0.6, channel_y[net])
for net in RIGHT_PORTS:
    port(net, "Metal3", cell_x1 - 0.6, channel_y[net])
for net in ("IB3", "IBIAS"):
    port(net, "Metal3", column_x[net], cell_y1 - 0.6)
port("VSS", "Metal3", vss_x, 0.6)
port("VDD", "Metal3", vdd_x, 0.6)

drawing.vias()
drawing.check_shorts()

# every port's stub must reach its edge of the cell, where the macro's track lands
frame = drawing.top.dbbox()
EDGES = {"IB1": "left", "IB4": "left", "IB2": "right", "IB5": "right", "IB3": "top",
         "IBIAS": "top", "VSS": "bottom", "VDD": "bottom"}
for net, side in EDGES.items():
    ends = [{"left": b.left - frame.left, "right": frame.right - b.right,
             "top": frame.top - b.top, "bottom": b.bottom - frame.bottom}[side]
            for metal, n, b in drawing.wires if metal == "Metal3" and n == net]
    if min(ends, default=1.0) > 0.0:
        raise SystemExit(f"the {net} stub does not reach the {side} edge")

if __name__ == "__main__":
    drawing.write(OUT_FILE)
