import sys

from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vdddet.gds"

# DEVICES (um), as in ip/vdddet.spice: name, kind, width, strip nets left to right, gate
L = 0.5
NMOS = [("XND", 1.0, ["VSS", "S"], "VDDD"),
        ("XNB", 1.0, ["VSS", "SB"], "S"),
        ("XNA", 2.0, ["VSS", "ABSENT"], "SB")]
PMOS = {1: ("XPB", 2.0, ["VDD", "SB"], "S"),       # by slot, over XNB and XNA
        2: ("XPA", 4.0, ["VDD", "ABSENT"], "SB")}
PULLUP = dict(w=0.3, l=100.0)     # XPU: one long device along the top

# COLUMNS (Metal3): one after each slot for its drains, then the rails' columns
SLOT_COLUMNS = ["S", "SB", "ABSENT"]
RAIL_COLUMNS = ["VDDD", "VSS", "VDD"]
BOTTOM_PORTS = ["VDDD", "ABSENT"]
TOP_PORTS = ["VDD", "VSS"]

# PITCHES (um)
EDGE = 1.5            # cell edge to the tap rings (bottom and top)
CLEAR = 2.0           # tap ring to the devices
COLUMN_GAP = 1.0      # device to its drain column, and column to the next device
COLUMN_PITCH = 1.2
STUB = 0.6

drawing = Drawing("vdddet")
box, wire, place, pcell = drawing.box, drawing.wire, drawing.place, drawing.pcell
mos, stack, ring, port = drawing.mos, drawing.stack, drawing.ring, drawing.port

# SLOTS AND COLUMNS ALONG THE ROW
ring_x0 = 0.7
x = ring_x0 + 0.8 + CLEAR
slot_x, column_x = [], {}
for net in SLOT_COLUMNS:
    slot_x.append(x)
    column_x[net] = x + unit_width(L, 1) + COLUMN_GAP
    x = column_x[net] + COLUMN_GAP
for k, net in enumerate(RAIL_COLUMNS):
    column_x[net] = column_x[SLOT_COLUMNS[-1]] + (k + 1) * COLUMN_PITCH
pullup_x = slot_x[0]
ring_x1 = pullup_x + unit_width(PULLUP["l"], 1) + CLEAR + 0.8


def track(net, y, points):
    """Metal2 track at y over the x of every strip, riser and column it joins."""
    wire("Metal2", net, min(points) - 0.3, y - 0.2, max(points) + 0.3, y + 0.2)


def drain_x(x):
    return x + 0.15 + L + 0.38


def riser_x(x):
    return x + 0.34 + L / 2


# NMOS BAND: sources straight down to the substrate ring
ring_y0 = EDGE
nmos_y = ring_y0 + 0.8 + CLEAR
nmos_top = nmos_y + max(w for _, w, _, _ in NMOS)
nmos_gate = {net: nmos_top + 1.3 + 0.8 * k for k, net in enumerate(["VDDD", "S", "SB"])}
for (name, w, nets, gate), x in zip(NMOS, slot_x):
    mos(name, "nmosHV", w, L, 1, x, nmos_y, nets, gate, nmos_gate)
    sx = x + 0.15
    wire("Metal1", "VSS", sx - 0.08, ring_y0 + 0.1, sx + 0.08, nmos_y)
    track(nets[1], nmos_y + 0.5, [drain_x(x), column_x[nets[1]]])
track("VDDD", nmos_gate["VDDD"], [riser_x(slot_x[0]), column_x["VDDD"]])
track("S", nmos_gate["S"], [column_x["S"], riser_x(slot_x[1])])
track("SB", nmos_gate["SB"], [column_x["SB"], riser_x(slot_x[2])])
nmos_ring_y1 = nmos_gate["SB"] + 2.0
ring("VSS", ring_x0, ring_y0, ring_x1, nmos_ring_y1, ptap=True)

# PMOS BAND: buffer devices under the pull-up, in the n-well tapped by its ring
pmos_ring_y0 = nmos_ring_y1 + 1.5
pmos_y = pmos_ring_y0 + 2.5
pmos_top = pmos_y + max(w for _, w, _, _ in PMOS.values())
pmos_gate = {net: pmos_top + 1.3 + 0.8 * k for k, net in enumerate(["S", "SB"])}
for slot, (name, w, nets, gate) in PMOS.items():
    x = slot_x[slot]
    mos(name, "pmosHV", w, L, 1, x, pmos_y, nets, gate, pmos_gate)
    sx = x + 0.15
    wire("Metal1", "VDD", sx - 0.08, pmos_ring_y0 + 0.1, sx + 0.08, pmos_y)
    track(nets[1], pmos_y + 0.5, [drain_x(x), column_x[nets[1]]])

# pull-up with its drain S at the left end, where a poly head takes its gate to VSS
pullup_y = pmos_gate["SB"] + 1.7
pullup_top = pullup_y + PULLUP["w"]
place(pcell("pmosHV", w=f"{PULLUP['w']:g}u", l=f"{PULLUP['l']:g}u", ng=1), pullup_x, pullup_y)
s_x = pullup_x + 0.15
wire("Metal1", "S", s_x - 0.08, pmos_gate["S"] - 0.2, s_x + 0.08, pullup_top)
track("S", pmos_gate["S"], [s_x, column_x["S"], riser_x(slot_x[1])])
track("SB", pmos_gate["SB"], [column_x["SB"], riser_x(slot_x[2])])

head_x = pullup_x + 0.84
box("GatPoly", pullup_x + 0.34, pullup_top + 0.1, pullup_x + 1.34, pullup_top + 0.75)
box("Cont", head_x - 0.08, pullup_top + 0.42, head_x + 0.08, pullup_top + 0.58)
vss_y = pullup_top + 1.3
wire("Metal1", "VSS", head_x - 0.15, pullup_top + 0.32, head_x + 0.15, vss_y + 0.2)
track("VSS", vss_y, [head_x, column_x["VSS"]])

pmos_ring_y1 = vss_y + 2.0
vdd_x = pullup_x + 0.15 + PULLUP["l"] + 0.38
wire("Metal1", "VDD", vdd_x - 0.08, pullup_y, vdd_x + 0.08, pmos_ring_y1 - 0.1)
ring("VDD", ring_x0, pmos_ring_y0, ring_x1, pmos_ring_y1, ptap=False)
box("NWell", ring_x0 - 0.7, pmos_ring_y0 - 0.7, ring_x1 + 0.7, pmos_ring_y1 + 0.7)
box("ThickGateOx", ring_x0 - 0.7, ring_y0 - 0.7, ring_x1 + 0.7, pmos_ring_y1 + 0.7)
cell_y1 = pmos_ring_y1 + EDGE

# COLUMNS: drains between the bands, the ports' columns out to their edges
reach = {
    "S": (nmos_y + 0.2, pmos_gate["S"] + 0.3),
    "SB": (nmos_y + 0.2, pmos_gate["SB"] + 0.3),
    "ABSENT": (0.0, pmos_y + 0.8),
    "VDDD": (0.0, nmos_gate["VDDD"] + 0.3),
    "VSS": (ring_y0 + 0.1, cell_y1),
    "VDD": (pmos_ring_y0 + 0.1, cell_y1),
}
for net, cx in column_x.items():
    wire("Metal3", net, cx - STUB / 2, reach[net][0], cx + STUB / 2, reach[net][1])
stack("VSS", column_x["VSS"], ring_y0 + 0.4, "Metal1", "Metal2")
stack("VDD", column_x["VDD"], pmos_ring_y0 + 0.4, "Metal1", "Metal2")

# PORTS
for net in BOTTOM_PORTS:
    port(net, "Metal3", column_x[net], 0.6)
for net in TOP_PORTS:
    port(net, "Metal3", column_x[net], cell_y1 - 0.6)

drawing.vias()
drawing.check_shorts()

# every port's stub must reach its edge of the cell, where the macro's track lands
frame = drawing.top.dbbox()
for net in BOTTOM_PORTS + TOP_PORTS:
    side = "bottom" if net in BOTTOM_PORTS else "top"
    if not any(m == "Metal3" and n == net and
               (b.bottom <= frame.bottom if side == "bottom" else b.top >= frame.top)
               for m, n, b in drawing.wires):
        raise SystemExit(f"the {net} stub does not reach the {side} edge")

if __name__ == "__main__":
    drawing.write(OUT_FILE)
