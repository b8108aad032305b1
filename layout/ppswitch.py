import math
import sys

import pya
from draw import Drawing, unit_width

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ppswitch.gds"

# DEVICE SIZES (um), as in ip/ppswitch.spice
L = 0.45
INVERTER = (1.0, 2.0)           # NMOS, PMOS width
NOR = (1.0, 4.0)                # parallel NMOS, series PMOS
BUFFER = (2.0, 4.0)             # XBs, XBn
DRIVER = (6.0, 12.0)            # XDo, XDob
GATE = (2.0, 4.0)               # null-role and handover gates
INPUT = (8.0, 16.0)             # XTip, XTin
OUTPUT_N = (60.0, 12)           # XTo_n: width, fingers
OUTPUT_P = (160.0, 32)          # XTo_p
CAP = 14.0                      # XCp, XCn: side of the square cmim
FINGER = 4.0                    # longest finger of the small devices

# ROW: each entry is an NMOS in the lower row and a PMOS above it at the same x, each given as
# (width, source, drain, gate); "|net" is an M3 column in the gap after the entry
ROW = [
    "|SIG", "|RST", "|TRACK",
    ("Is", (INVERTER[0], "VSS", "sn", "SIG"), (INVERTER[1], "VDD", "sn", "SIG")), "|sn",
    ("Ir", (INVERTER[0], "VSS", "rn", "RST"), (INVERTER[1], "VDD", "rn", "RST")), "|rn",
    ("It", (INVERTER[0], "VSS", "tn", "TRACK"), (INVERTER[1], "VDD", "tn", "TRACK")), "|tn",
    ("Bt", (INVERTER[0], "VSS", "tt", "tn"), (INVERTER[1], "VDD", "tt", "tn")), "|tt",
    ("Bs", (BUFFER[0], "VSS", "st", "sn"), (BUFFER[1], "VDD", "st", "sn")), "|st",
    ("Bn", (BUFFER[0], "VSS", "sb", "st"), (BUFFER[1], "VDD", "sb", "st")), "|sb",
    ("Nv1", (NOR[0], "VSS", "nul", "st"), (NOR[1], "VDD", "nv1", "st")),
    ("Nv2", (NOR[0], "VSS", "nul", "tt"), (NOR[1], "nv1", "nul", "tt")), "|nul",
    ("Iv", (INVERTER[0], "VSS", "nulb", "nul"), (INVERTER[1], "VDD", "nulb", "nul")), "|nulb",
    ("Nh1", (NOR[0], "VSS", "hnd", "st"), (NOR[1], "VDD", "nh1", "st")),
    ("Nh2", (NOR[0], "VSS", "hnd", "tn"), (NOR[1], "nh1", "hnd", "tn")), "|hnd",
    ("Ih", (INVERTER[0], "VSS", "hndb", "hnd"), (INVERTER[1], "VDD", "hndb", "hnd")), "|hndb",
    ("Nr1", (NOR[0], "VSS", "rs", "nulb"), (NOR[1], "VDD", "nr1", "nulb")),
    ("Nr2", (NOR[0], "VSS", "rs", "rn"), (NOR[1], "nr1", "rs", "rn")), "|rs",
    ("Irs", (INVERTER[0], "VSS", "rsb", "rs"), (INVERTER[1], "VDD", "rsb", "rs")), "|rsb",
    ("Ni1", (NOR[0], "VSS", "itg", "nulb"), (NOR[1], "VDD", "ni1", "nulb")),
    ("Ni2", (NOR[0], "VSS", "itg", "RST"), (NOR[1], "ni1", "itg", "RST")), "|itg",
    ("Iit", (INVERTER[0], "VSS", "itn", "itg"), (INVERTER[1], "VDD", "itn", "itg")), "|itn",
    ("Do", (DRIVER[0], "VSS", "og", "sb"), (DRIVER[1], "VDD", "og", "sb")), "|og",
    ("Dob", (DRIVER[0], "VSS", "ogb", "og"), (DRIVER[1], "VDD", "ogb", "og")), "|ogb",
    "|INP",
    ("Tip", (INPUT[0], "INP", "AINP", "st"), (INPUT[1], "INP", "AINP", "sb")), "|AINP",
    ("Tvp", (GATE[0], "VCM", "AINP", "nul"), (GATE[1], "VCM", "AINP", "nulb")), "|VCM",
    ("Tv", (GATE[0], "VCM", "AINN", "itg"), (GATE[1], "VCM", "AINN", "itn")), "|AINN",
    ("Tin", (INPUT[0], "INN", "AINN", "st"), (INPUT[1], "INN", "AINN", "sb")), "|INN",
    ("Tr", (GATE[0], "AOUT", "AINN", "rs"), (GATE[1], "AOUT", "AINN", "rsb")), "|SENSE",
    ("Ts", (GATE[0], "SENSE", "AOUT", "sb"), (GATE[1], "SENSE", "AOUT", "st")),
    # the two level-shift capacitors' gate sets, drawn alike
    ("Tpr", (GATE[0], "VCM", "cpb", "hndb"), (GATE[1], "VCM", "cpb", "hnd")), "|cpb",
    ("Tph", (GATE[0], "cpb", "AINP", "hnd"), (GATE[1], "cpb", "AINP", "hndb")),
    ("Tnr", (GATE[0], "VCM", "cnb", "hndb"), (GATE[1], "VCM", "cnb", "hnd")), "|cnb",
    ("Tnh", (GATE[0], "cnb", "AINN", "hnd"), (GATE[1], "cnb", "AINN", "hndb")),
    ("Ttr", (GATE[0], "OUT", "cnt", "hndb"), (GATE[1], "OUT", "cnt", "hnd")), "|cnt",
    ("Tth", (GATE[0], "cnt", "AOUT", "hnd"), (GATE[1], "cnt", "AOUT", "hndb")),
]
PORTS = ["SIG", "RST", "TRACK", "INP", "AINP", "VCM", "AINN", "INN", "SENSE"]

# PITCHES (um)
GAP = 1.0               # diffusion to diffusion between entries
COLUMN_PITCH = 0.7      # M3 columns side by side
TRACK_PITCH = 0.64      # M2 tracks of 0.4 um
BAR = 1.2               # width of the output gate's AOUT and OUT bars (M3)
BAR_PITCH = 1.6

drawing = Drawing("ppswitch")
box, wire, stack, ring, port = drawing.box, drawing.wire, drawing.stack, drawing.ring, drawing.port


def fingers(w):
    return max(1, math.ceil(w / FINGER - 1e-9))


def strips(source, drain, ng):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def riser_x(x, ng):
    return x + 0.34 + L / 2, x + 0.34 + (ng - 1) * (L + 0.38) + L / 2


# PLACEMENT ALONG THE ROW
ring_x0 = 0.0
x = ring_x0 + 2.5
placed = []             # (name, x, nmos, pmos)
columns = {}
after_device = False
for entry in ROW:
    if isinstance(entry, str):
        if not after_device:
            x += COLUMN_PITCH
        columns[entry[1:]] = x - GAP / 2
        after_device = False
        continue
    name, nmos, pmos = entry
    placed.append((name, x, nmos, pmos))
    x += max(unit_width(L, fingers(nmos[0])), unit_width(L, fingers(pmos[0]))) + GAP
    after_device = True

# output gate between two pairs of bars, then the capacitors
bars_left = {"AOUT": x + BAR / 2, "OUT": x + BAR_PITCH + BAR / 2}
output_x = x + 2 * BAR_PITCH + 0.6
output_width = unit_width(L, OUTPUT_P[1])
output_n_x = output_x + (output_width - unit_width(L, OUTPUT_N[1])) / 2
x = output_x + output_width + 0.6
bars_right = {"OUT": x + BAR / 2, "AOUT": x + BAR_PITCH + BAR / 2}
ring_x1 = x + 2 * BAR_PITCH + 1.5
bars = [(net, bx) for side in (bars_left, bars_right) for net, bx in side.items()]

# CONNECTIONS: x of every strip, gate riser, column and bar, by channel and net
channels = {"n_sd": {}, "n_gate": {}, "p_sd": {}, "p_gate": {}}


def connect(channel, net, cx):
    channels[channel].setdefault(net, []).append(cx)


for name, x, nmos, pmos in placed:
    for side, (w, source, drain, gate) in (("n", nmos), ("p", pmos)):
        ng = fingers(w)
        for i, net in enumerate(strips(source, drain, ng)):
            connect(side + "_sd", net, x + 0.15 + i * (L + 0.38))
        connect(side + "_gate", gate, riser_x(x, ng)[0])
for side, (w, ng), ox, gate in (("n", OUTPUT_N, output_n_x, "og"), ("p", OUTPUT_P, output_x, "ogb")):
    for rx in riser_x(ox, ng):
        connect(side + "_gate", gate, rx)
connect("n_sd", "VSS", ring_x0 + 0.4)
connect("p_sd", "VDD", ring_x0 + 0.4)
for net, points in list(channels["n_sd"].items()) + list(channels["p_sd"].items()):
    if net in ("AOUT", "OUT"):
        for bar_net, bx in bars:
            if bar_net == net:
                points.append(bx)
for net, cx in columns.items():
    for points in channels.values():
        if net in points:
            points[net].append(cx)
for net in {n for points in channels.values() for n in points}:
    held = [c for c, points in channels.items() if net in points]
    if len(held) > 1 and net not in columns and net not in ("AOUT", "OUT"):
        raise SystemExit(f"{net} is in channels {held} and has no column")
    if net not in columns and net not in ("AOUT", "OUT", "VSS", "VDD") and \
            len(channels[held[0]][net]) < 2:
        raise SystemExit(f"{net} has one connection only")


def pack(points):
    """Channel tracks: each net spans its connections, and nets that do not overlap share a level."""
    spans = sorted((min(xs) - 0.35, max(xs) + 0.35, net) for net, xs in points.items())
    ends, levels = [], {}
    for x1, x2, net in spans:
        for k, end in enumerate(ends):
            if x1 > end + 0.3:
                ends[k] = x2
                break
        else:
            k = len(ends)
            ends.append(x2)
        levels[net] = (k, x1, x2)
    return levels, len(ends)


tracks = {c: pack(points) for c, points in channels.items()}


def channel_y(channel, base):
    levels, count = tracks[channel]
    return {net: base + 0.2 + k * TRACK_PITCH for net, (k, _, _) in levels.items()}, \
        base + count * TRACK_PITCH


# HEIGHTS: NMOS region in a substrate ring, PMOS region in an n-well ring above it
finger_n = max([OUTPUT_N[0] / OUTPUT_N[1]] + [n[0] / fingers(n[0]) for _, _, n, _ in placed])
finger_p = max([OUTPUT_P[0] / OUTPUT_P[1]] + [p[0] / fingers(p[0]) for _, _, _, p in placed])
ring_n_y0 = 0.0
track_y = {}
track_y["n_sd"], top = channel_y("n_sd", ring_n_y0 + 1.4)
row_n_y = top + 0.8
track_y["n_gate"], top = channel_y("n_gate", row_n_y + finger_n + 1.25)
ring_n_y1 = top + 1.4
ring_p_y0 = ring_n_y1 + 1.5
track_y["p_sd"], top = channel_y("p_sd", ring_p_y0 + 1.4)
row_p_y = top + 0.8
track_y["p_gate"], top = channel_y("p_gate", row_p_y + finger_p + 1.25)
ring_p_y1 = top + 1.4
bottom = ring_n_y0 - 1.5

# DEVICES
for name, x, nmos, pmos in placed:
    for side, kind, y, (w, source, drain, gate) in (("n", "nmosHV", row_n_y, nmos),
                                                   ("p", "pmosHV", row_p_y, pmos)):
        ng = fingers(w)
        nets = strips(source, drain, ng)
        drawing.mos(f"X{name}_{side}", kind, w, L, ng, x, y, nets, gate, track_y[side + "_gate"])
        # each strip down to its own track
        for i, net in enumerate(nets):
            cx = x + 0.15 + i * (L + 0.38)
            wire("Metal1", net, cx - 0.15, track_y[side + "_sd"][net] - 0.2, cx + 0.15, y)

# OUTPUT GATE: wide strips, AOUT and OUT straps across every finger, bars on both sides
strap_x0 = bars_left["AOUT"] - BAR / 2
strap_x1 = bars_right["AOUT"] + BAR / 2
for name, kind, (w, ng), ox, y, gate in (("XTo_n", "nmosHV", OUTPUT_N, output_n_x, row_n_y, "og"),
                                         ("XTo_p", "pmosHV", OUTPUT_P, output_x, row_p_y, "ogb")):
    side = name[-1]
    finger = w / ng
    nets = strips("AOUT", "OUT", ng)
    drawing.mos(name, kind, w, L, ng, ox, y, nets, gate, track_y[side + "_gate"])
    for i in range(ng + 1):
        cx = ox + 0.15 + i * (L + 0.38)
        box("Metal1", cx - 0.2, y, cx + 0.2, y + finger)
    gx = riser_x(ox, ng)[1]
    wire("Metal1", gate, gx - 0.15, y + finger + 0.5, gx + 0.15, track_y[side + "_gate"][gate] + 0.2)
    half = (finger - 0.3) / 2
    wire("Metal2", "AOUT", strap_x0, y, strap_x1, y + half)
    wire("Metal2", "OUT", strap_x0, y + finger - half, strap_x1, y + finger)

# TRACKS
for channel, (levels, _) in tracks.items():
    for net, (_, x1, x2) in levels.items():
        cy = track_y[channel][net]
        wire("Metal2", net, x1, cy - 0.2, x2, cy + 0.2)

# RINGS, WELL AND THICK OXIDE
ring("VSS", ring_x0, ring_n_y0, ring_x1, ring_n_y1, ptap=True)
ring("VDD", ring_x0, ring_p_y0, ring_x1, ring_p_y1, ptap=False)
box("NWell", ring_x0 - 0.7, ring_p_y0 - 0.7, ring_x1 + 0.7, ring_p_y1 + 0.7)
box("ThickGateOx", ring_x0 - 0.7, ring_n_y0 - 0.7, ring_x1 + 0.7, ring_p_y1 + 1.0)

# CAPACITORS: XCn below XCp, each fed from the left in the same pattern; the bottom plate
# (Metal5, MINUS) is on the driven side, OUT and cnt, and the top plate (PLUS) on cpb and cnb
cap_x = ring_x1 + 5.0
cap_gap = 3.0
caps = [("cnt", "cnb", ring_n_y0 + 0.6), ("OUT", "cpb", ring_n_y0 + 0.6 + CAP + 1.2 + cap_gap)]
feed_x0 = min(columns["cpb"], columns["cnb"]) - 0.6
reach = {}
for bottom_net, top_net, cy in caps:
    drawing.place(drawing.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), cap_x, cy)
    drawing.wires.append(("Metal5", bottom_net, pya.DBox(cap_x - 0.6, cy - 0.6, cap_x + CAP + 0.6,
                                                         cy + CAP + 0.6)))
    drawing.wires.append(("TopMetal1", top_net, pya.DBox(cap_x + 0.14, cy + 0.14, cap_x + CAP - 0.14,
                                                         cy + CAP - 0.14)))
    # bottom plate: an M4 strap under it, low enough for three rows of Via4 (V4.b1)
    feed = bars_right["OUT"] - 0.6 if bottom_net == "OUT" else columns[bottom_net] - 0.6
    wire("Metal4", bottom_net, feed, cy + 0.5, cap_x + CAP - 1.0, cy + 1.7)
    reach[bottom_net] = cy + 1.7
    # top plate: a TopMetal1 tab out to a pad left of the plate, then an M4 strap
    pad_x = cap_x - 3.6
    pad_y = cy + CAP - 1.5
    wire("Metal5", top_net, pad_x - 1.0, pad_y - 1.0, pad_x + 1.0, pad_y + 1.0)
    wire("TopMetal1", top_net, pad_x - 1.0, pad_y - 1.0, cap_x + 2.0, pad_y + 1.0)
    wire("Metal4", top_net, feed_x0, pad_y - 0.5, pad_x + 0.5, pad_y + 0.5)
    reach[top_net] = pad_y + 0.5
top_reach = max(reach["cpb"], reach["cnb"])
reach["cpb"] = reach["cnb"] = top_reach

# COLUMNS AND BARS
for net, cx in columns.items():
    ys = [track_y[c][net] for c in channels if net in channels[c]]
    y1 = bottom if net in PORTS else min(ys) - 0.3
    y2 = max(ys + [reach.get(net, 0.0)]) + 0.3
    drawing.column(net, cx, y1, y2, width=0.4)
bar_top = max(row_p_y + finger_p, reach["OUT"])
for net, bx in bars:
    drawing.column(net, bx, bottom, bar_top, width=BAR)

# SUPPLY TAPS: VDD and VSS columns at the left edge
wire("Metal3", "VDD", ring_x0, bottom, ring_x0 + 0.8, ring_p_y0 + 0.8)
stack("VDD", ring_x0 + 0.4, ring_p_y0 + 0.4, "Metal1", "Metal2")
wire("Metal3", "VSS", ring_x0 + 1.2, bottom, ring_x0 + 2.0, ring_n_y0 + 0.8)
stack("VSS", ring_x0 + 1.6, ring_n_y0 + 0.4, "Metal1", "Metal2")

# PORTS
for net in PORTS:
    port(net, "Metal3", columns[net], bottom + 0.3)
port("AOUT", "Metal3", bars_left["AOUT"], bottom + 0.3)
port("OUT", "Metal3", bars_right["OUT"], bottom + 0.3)
port("VDD", "Metal3", ring_x0 + 0.4, bottom + 0.3)
port("VSS", "Metal3", ring_x0 + 1.6, bottom + 0.3)

drawing.vias()
drawing.check_shorts()

if __name__ == "__main__":
    drawing.write(OUT_FILE)
