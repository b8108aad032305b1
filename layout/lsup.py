import sys

from draw import Drawing

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lsup.gds"
CELL = sys.argv[2] if len(sys.argv) > 2 else "lsup"
if CELL not in ("lsup", "lsup1"):
    raise SystemExit(f"no such shifter: {CELL}")

# The tile of a row of 24: every rail and well is a band across the full width, at the same
# heights in lsup and lsup1, and every other shape keeps clear of the side edges, so that tiles
# abut in any order and flip. The two cells differ only in which rest device takes ABSENT.
WIDTH = 8.8
HEIGHT = 15.6
MARGIN = 0.3                   # tap diffusion to the side edges
VDD_TAP_MARGIN = 0.7           # in thick oxide the n-well must reach 0.62 um past its tap

# RAILS (Metal2): net, bottom, top
RAILS = [("VDDD", 0.4, 1.2), ("VSS", 4.6, 5.4), ("ABSENT", 5.9, 6.3), ("VDD", 13.7, 14.5)]

# BANDS: NWell on VDDD, NWell on VDD, ThickGateOx
VDDD_WELL = (0.2, 3.1)
VDD_WELL = (11.0, 15.2)
THICK_OXIDE = (5.6, 15.2)

# TAPS: diffusion bottom and top
VDDD_TAP = (0.5, 1.1)
VSS_TAP = (4.7, 5.3)
VDD_TAP = (13.8, 14.4)

# INPUT INVERTER (thin oxide): left edge, PMOS and NMOS diffusion bottoms, gate band
INVERTER_X = 3.2
XPI_Y = 1.6
XNI_Y = 3.6
BAND_Y = 3.1
THIN_L = 0.13

# HV ROWS: diffusion bottoms
NMOS_Y = 7.0
PMOS_Y = 12.0
L = 0.5
GAP = 0.4                      # diffusion to diffusion in the NMOS row
XPA_X = 0.7                    # the PCell's own n-well reaches 0.62 um past its diffusion

# CHANNEL TRACKS (Metal2) between the rows: net, bottom, top
Q_TRACK = (10.35, 10.75)
QB_TRACK = (11.0, 11.4)

drawing = Drawing(CELL)
box, wire, pcell, place, tap, port = (drawing.box, drawing.wire, drawing.pcell, drawing.place,
                                      drawing.tap, drawing.port)


def device(kind, w, l, x, y, nets):
    """One PCell of one finger; its two strips get their nets and their x centres are returned."""
    place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), x, y)
    pitch = l + 0.38
    centres = []
    for i, net in enumerate(nets):
        cx = x + 0.15 + i * pitch
        wire("Metal1", net, cx - 0.08, y, cx + 0.08, y + w)
        centres.append(cx)
    return centres


def gate_head(net, x, l, edge, side, gx=None):
    """Contacted poly head on the gate, above (side 1) or below (side -1) the diffusion edge;
    the head's Metal1 pad stays between the strips, which can run on past it."""
    gx = x + 0.34 + l / 2 if gx is None else gx
    far = edge + side * 0.41
    box("GatPoly", x + 0.34, min(edge, far), x + 0.34 + l, max(edge, far))
    cy = edge + side * 0.26
    box("Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
    wire("Metal1", net, gx - 0.13, cy - 0.13, gx + 0.13, cy + 0.13)
    return gx, cy


def stack(net, x, y):
    """Pads on Metal1 to Metal3 at (x, y); drawing.vias() puts the cuts between them."""
    for metal in ["Metal1", "Metal2", "Metal3"]:
        wire(metal, net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(net, x, y1, y2, width=0.16, metal="Metal1"):
    wire(metal, net, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def to_tap(x, y1, y2):
    """A source strip on to its tap. Left out of the routed shapes: under the rail it would get
    vias of its own beside the tap's, closer than Via1's spacing."""
    box("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# BANDS AND RAILS
box("NWell", 0, VDDD_WELL[0], WIDTH, VDDD_WELL[1])
box("NWell", 0, VDD_WELL[0], WIDTH, VDD_WELL[1])
box("ThickGateOx", 0, THICK_OXIDE[0], WIDTH, THICK_OXIDE[1])
for net, y1, y2 in RAILS:
    wire("Metal2", net, 0, y1, WIDTH, y2)
tap("VDDD", MARGIN, VDDD_TAP[0], WIDTH - MARGIN, VDDD_TAP[1], ptap=False)
tap("VSS", MARGIN, VSS_TAP[0], WIDTH - MARGIN, VSS_TAP[1], ptap=True)
tap("VDD", VDD_TAP_MARGIN, VDD_TAP[0], WIDTH - VDD_TAP_MARGIN, VDD_TAP[1], ptap=False)
vddd_m1, vss_m1, vdd_m1 = VDDD_TAP[1] - 0.1, VSS_TAP[0] + 0.1, VDD_TAP[0] + 0.1
absent_rail = RAILS[2]

# INPUT INVERTER: XPI under XNI on one poly, A's head left of it, AB out on the right
source, drain = device("pmos", 1.0, THIN_L, INVERTER_X, XPI_Y, ["VDDD", "AB"])
to_tap(source, vddd_m1 - 0.1, XPI_Y)
source, drain = device("nmos", 0.5, THIN_L, INVERTER_X, XNI_Y, ["VSS", "AB"])
to_tap(source, XNI_Y + 0.5, vss_m1 + 0.1)
vertical("AB", drain, XPI_Y + 1.0, XNI_Y)
box("GatPoly", INVERTER_X + 0.34, XPI_Y + 1.0, INVERTER_X + 0.47, XNI_Y)

# HV NMOS ROW, left to right from XNA, which sits under XPA's drain, and the rest gates
xna_x = XPA_X + 2.53 - 1.03
nmos_x = [xna_x + k * (1.18 + GAP) for k in range(-1, 4)]
a_x = nmos_x[1] + 0.34 + L / 2        # XNA's gate, under A's column
ab_x = nmos_x[2] + 0.34 + L / 2       # XNB's gate, under AB's column
rest_gate = {"XNRQB": "ABSENT" if CELL == "lsup1" else "VSS",
             "XNRQ": "ABSENT" if CELL == "lsup" else "VSS"}

box("GatPoly", a_x - 0.15, BAND_Y - 0.15, INVERTER_X + 0.47, BAND_Y + 0.15)
box("Cont", a_x - 0.08, BAND_Y - 0.08, a_x + 0.08, BAND_Y + 0.08)
stack("A", a_x, BAND_Y)
wire("Metal1", "AB", drain - 0.08, BAND_Y - 0.15, ab_x - 0.2, BAND_Y + 0.15)
stack("AB", ab_x, BAND_Y)

# rest devices, each beside its own side's pull-down
for name, x, nets in [("XNRQB", nmos_x[0], ["VSS", "QB"]), ("XNRQ", nmos_x[3], ["Q", "VSS"])]:
    strips = dict(zip(nets, device("nmosHV", 0.5, L, x, NMOS_Y, nets)))
    gx, cy = gate_head(rest_gate[name], x, L, NMOS_Y, -1)
    to_tap(strips["VSS"], NMOS_Y, vss_m1 + 0.1)
    drain_net = nets[0] if nets[1] == "VSS" else nets[1]
    track = QB_TRACK if drain_net == "QB" else Q_TRACK
    vertical(drain_net, strips[drain_net], NMOS_Y + 0.5, track[1])
    if rest_gate[name] == "ABSENT":
        vertical("ABSENT", gx, cy + 0.13, absent_rail[1], width=0.26)
    else:
        wire("Metal1", "VSS", min(strips["VSS"], gx) - 0.08, cy - 0.13,
             max(strips["VSS"], gx) + 0.08, cy + 0.13)

# pull-downs: A and AB come up on Metal3 to heads under the devices
qb_x = device("nmosHV", 3.0, L, nmos_x[1], NMOS_Y, ["VSS", "QB"])
q_x = device("nmosHV", 3.0, L, nmos_x[2], NMOS_Y, ["Q", "VSS"])
for net, x, strip in [("A", nmos_x[1], qb_x[0]), ("AB", nmos_x[2], q_x[1])]:
    to_tap(strip, NMOS_Y, vss_m1 + 0.1)
    gx, cy = gate_head(net, x, L, NMOS_Y, -1)
    box("Metal1", gx - 0.13, cy - 0.27, gx + 0.13, cy + 0.13)   # Metal1's least area
    wire("Metal2", net, gx - 0.2, cy - 0.2, gx + 0.2, cy + 0.2)
vertical("A", a_x, 0, NMOS_Y - 0.06, width=0.4, metal="Metal3")
vertical("AB", ab_x, BAND_Y - 0.2, NMOS_Y - 0.06, width=0.4, metal="Metal3")

# output NMOS, gate on top toward the PMOS
y_x = device("nmosHV", 2.0, L, nmos_x[4], NMOS_Y, ["VSS", "Y"])
to_tap(y_x[0], NMOS_Y, vss_m1 + 0.1)
gy, _ = gate_head("QB", nmos_x[4], L, NMOS_Y + 2.0, 1)

# HV PMOS ROW: the pair's drains straight above their pull-downs, XPY above XNY
xpa_x = XPA_X
xpb_x = q_x[0] - 0.15
strips = device("pmosHV", 0.3, 2.0, xpa_x, PMOS_Y, ["VDD", "QB"])
to_tap(strips[0], PMOS_Y + 0.3, vdd_m1 + 0.1)
xpa_gate, _ = gate_head("Q", xpa_x, 2.0, PMOS_Y, -1, gx=xpa_x + 1.6)
strips = device("pmosHV", 0.3, 2.0, xpb_x, PMOS_Y, ["Q", "VDD"])
to_tap(strips[1], PMOS_Y + 0.3, vdd_m1 + 0.1)
xpb_gate, _ = gate_head("QB", xpb_x, 2.0, PMOS_Y, -1, gx=xpb_x + 1.08)
strips = device("pmosHV", 1.0, L, nmos_x[4], PMOS_Y, ["VDD", "Y"])
to_tap(strips[0], PMOS_Y + 1.0, vdd_m1 + 0.1)
gate_head("QB", nmos_x[4], L, PMOS_Y, -1)

# one pSD over the three PMOS, whose own implants would leave slivers between them
box("pSD", xpa_x - 0.18, PMOS_Y - 0.4, nmos_x[4] + 1.18 + 0.18, PMOS_Y + 0.7)

# CHANNEL: drains up to the PMOS, gates down to the tracks
vertical("QB", qb_x[1], NMOS_Y + 3.0, PMOS_Y)
vertical("Q", q_x[0], NMOS_Y + 3.0, PMOS_Y)
vertical("Y", y_x[1], NMOS_Y + 2.0, PMOS_Y)
vertical("Q", xpa_gate, PMOS_Y - 0.13, Q_TRACK[0], width=0.26)
vertical("QB", xpb_gate, PMOS_Y - 0.13, QB_TRACK[0], width=0.26)
vertical("QB", gy, NMOS_Y + 2.13, PMOS_Y - 0.13, width=0.26)
rest_q = nmos_x[3] + 0.15
rest_qb = nmos_x[0] + 0.15 + L + 0.38
wire("Metal2", "Q", xpa_gate - 0.2, Q_TRACK[0], rest_q + 0.2, Q_TRACK[1])
wire("Metal2", "QB", rest_qb - 0.2, QB_TRACK[0], gy + 0.2, QB_TRACK[1])

# OUTPUT: Y up to the top edge on Metal3
stack("Y", y_x[1], PMOS_Y + 0.5)
vertical("Y", y_x[1], PMOS_Y + 0.3, HEIGHT, width=0.4, metal="Metal3")

# PORTS
for net, y1, y2 in RAILS:
    port(net, "Metal2", 0.2, (y1 + y2) / 2)
port("A", "Metal3", a_x, 0.2)
port("Y", "Metal3", y_x[1], HEIGHT - 0.2)

drawing.vias()
drawing.check_shorts()
outline = drawing.top.dbbox()
if outline.left < 0 or outline.bottom < 0 or outline.right > WIDTH or outline.top > HEIGHT:
    raise SystemExit(f"{CELL} reaches out of its {WIDTH} x {HEIGHT} um tile: {outline}")

if __name__ == "__main__":
    drawing.write(OUT_FILE)
