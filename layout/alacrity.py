import os
import sys

from draw import Drawing, LAYERS, METALS, SPACE
import pya

OUT_FILE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/alacrity.gds"
SOURCE = sys.argv[2] if len(sys.argv) > 2 else os.path.dirname(OUT_FILE) or "."

# FLOOR PLAN (um)
# Amplifier 1's half is drawn left of the axis and amplifier 2's is its mirror image, so both
# halves see the same gradients and the same SENSE, OUT and VCM wiring. Blocks sit apart;
# Metal4 runs along the channels between block rows and Metal5 down the gaps between block
# columns, and nothing of the macro's wiring crosses a block.
EDGE = 16.0         # boundary to the outer blocks: a gap for the references' feedback ties
GAP = 40.0          # width of a gap between block columns
ROW_GAP = 24.0      # width of a gap at each end of the shifter row
SIGNAL = 0.6        # lane and trunk width of a signal
DROP = 0.4          # Metal3 from a pin to its lane: pins of a slice sit 0.7 um apart
PITCH = 1.1         # lane and trunk pitch of signals
MARGIN = 2.0        # between a channel's edge and its first lane
CLASS_GAP = 4.0     # between classes of nets in a channel or gap (see net_class)
# Supplies: the macro draws about 1.5 mA from VDD (4.9 mW at 3.3 V); Metal4 and Metal5 carry
# 2 mA per um of width, so a 4 um rail carries 8 mA and each half's 0.75 mA leaves a wide margin.
WIDTH = {"VDD": 4.0, "VSS": 4.0, "VDDD": 2.0}

# SHIFTER ROW, left to right: each group feeds one amplifier, the order of its pins below
GROUPS = [["SIG1", "RST1", "TRACK1"] + [f"C1_{k}" for k in range(9)],
          ["SIG2", "RST2", "TRACK2"] + [f"C2_{k}" for k in range(9)]]
RESTS_HIGH = {"SIG1", "RST2", "C1_7", "C2_7"}      # lsup1: at 1 while VDDD is absent
SHIFTED = {"SIG1": "sig1h", "RST1": "rst1h", "TRACK1": "trk1h",
           "SIG2": "sig2h", "RST2": "rst2h", "TRACK2": "trk2h",
           **{f"C{a}_{k}": f"d{a}_{k}" for a in (1, 2) for k in range(9)}}

# MACRO PINS: analog along the top edge, VDDD logic along the bottom edge under its shifters
TOP_PINS = ["VDD", "VSS", "INP", "INN", "OUT", "VCM", "IBIAS"]
BOTTOM_SIDE_PINS = ["VDDD", "CMP"]

# BLOCK PORTS TO MACRO NETS; {k} is the amplifier
PORTS = {
    "opamp": {"INP": "ainp{k}", "INN": "ainn{k}", "OUT": "aout{k}", "VC": "vc{k}",
              "VCB": "vcb{k}", "IB": "ib_a{k}", "VDD": "VDD", "VSS": "VSS"},
    "rdac": {**{f"D{b}": f"d{{k}}_{b}" for b in range(9)}, "VC": "vc{k}", "VCB": "vcb{k}",
             "IB": "ib_d{k}", "VDD": "VDD", "VSS": "VSS", "VRP": "vrp{k}", "VRN": "vrn{k}",
             "FBP": "vrp{k}", "FBN": "vrn{k}"},
    "ppswitch": {"AINP": "ainp{k}", "AINN": "ainn{k}", "AOUT": "aout{k}", "INP": "INP",
                 "INN": "INN", "OUT": "OUT", "VCM": "VCM", "SENSE": "sense", "SIG": "sig{k}h",
                 "RST": "rst{k}h", "TRACK": "trk{k}h", "VDD": "VDD", "VSS": "VSS"},
    "comparator": {"INP": "sense", "INN": "VCM", "IB": "ib_cmp", "OUT": "CMP", "VDD": "VDD",
                   "VDDD": "VDDD", "VSS": "VSS"},
    "bias": {"IBIAS": "IBIAS", "IB1": "ib_a1", "IB2": "ib_a2", "IB3": "ib_cmp", "IB4": "ib_d1",
             "IB5": "ib_d2", "VDD": "VDD", "VSS": "VSS"},
    "vdddet": {"VDDD": "VDDD", "ABSENT": "absent", "VDD": "VDD", "VSS": "VSS"},
}
# the slices' role lines run down the inner gaps, away from VC and VCB in the outer ones
GAP_OF = {"sig{k}h": "in", "rst{k}h": "in", "trk{k}h": "in"}
# the op-amp's pins lie 12 um inside its lower edge, nearer a side: they leave by the edge named
# here (as drawn, before the turn)
EDGE_OF = {**{("opamp", port): "bottom" for port in ("INN", "VCB", "VC", "INP", "VSS", "OUT")},
           ("opamp", "VDD"): "top", ("opamp", "IB"): "top"}

drawing = Drawing("alacrity")
layout, top = drawing.layout, drawing.top
wire, stack = drawing.wire, drawing.stack


# BLOCKS
def load(name):
    source = pya.Layout()
    source.read(os.path.join(SOURCE, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    pins = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        metal = [m for m in METALS if LAYERS[m] == (info.layer, 0)]
        if info.datatype != 2 or not metal:
            continue
        metal = metal[0]
        for shape in source.cell(name).shapes(index).each():
            if shape.is_text():
                pins.append((shape.text_string, metal, pya.DPoint(shape.dtext.x, shape.dtext.y)))
    return cell, pins


CELLS = {name: load(name) for name in
         ["opamp", "rdac", "ppswitch", "comparator", "bias", "vdddet", "lsup", "lsup1"]}
SIZE = {name: cell.dbbox() for name, (cell, _) in CELLS.items()}
placed = []          # (block, amplifier, box, pins as (port, net, metal, point, edge))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def place(name, amp, x1, y1, turn=False, mirror=False):
    """A block with its lower-left corner at (x1, y1), turned by 180 degrees and mirrored
    about the vertical as asked; its pins come back in macro coordinates."""
    cell, pins = CELLS[name]
    base = pya.DTrans(pya.DTrans.R180) if turn else pya.DTrans(pya.DTrans.R0)
    if mirror:
        base = pya.DTrans(pya.DTrans.M90) * base
    box = SIZE[name].transformed(base)
    trans = pya.DTrans(pya.DVector(snap(x1 - box.left), snap(y1 - box.bottom))) * base
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    box = SIZE[name].transformed(trans)
    out = []
    for port, metal, point in pins:
        net = PORTS.get(name, {}).get(port, port).format(k=amp)
        p = trans * point
        edge = EDGE_OF.get((name, port))
        if edge:
            edge = {"bottom": "top", "top": "bottom"}[edge] if turn else edge
        else:
            distance = {"left": p.x - box.left, "right": box.right - p.x,
                        "bottom": p.y - box.bottom, "top": box.top - p.y}
            edge = min(distance, key=distance.get)
        out.append((port, net, metal, p, edge))
    placed.append((name, amp, box, out))
    return box


width = {name: SIZE[name].width() for name in SIZE}
height = {name: SIZE[name].height() for name in SIZE}
inner_w = max(width["opamp"], width["ppswitch"])
centre_w = max(width["comparator"], width["bias"], width["vdddet"])
half_w = EDGE + width["rdac"] + GAP + inner_w + GAP + centre_w / 2
AXIS = snap(half_w, 0.01)
TOTAL_W = 2 * AXIS
tile_w = width["lsup"]
row_w = 24 * tile_w
if row_w + 2 * ROW_GAP + 40.0 > TOTAL_W:
    raise SystemExit("the shifter row is wider than the macro")

# CHANNEL HEIGHTS from the lanes they carry (estimates; the lanes are checked to fit below)
C0_H = 34 * PITCH + 2 * 4.0 + 3 * CLASS_GAP + 4 * MARGIN
TOP_H = 16 * PITCH + 2 * 4.0 + 3 * CLASS_GAP + 4 * MARGIN
INNER_H = 10 * PITCH + 2 * 4.0 + 3 * CLASS_GAP + 4 * MARGIN
CENTRE_H = 6 * PITCH + 2 * 4.0 + 3 * CLASS_GAP + 4 * MARGIN

row_y = 12.0
row_top = row_y + height["lsup"]
c0 = (row_top + 1.0, row_top + 1.0 + C0_H)
zone_y = c0[1]
block_top = zone_y + height["rdac"]
ctop = (block_top, block_top + TOP_H)
TOTAL_H = snap(ctop[1] + 2.0, 0.01)


def mirrored(box):
    return pya.DBox(2 * AXIS - box.right, box.bottom, 2 * AXIS - box.left, box.top)


# LEFT HALF (amplifier 1) and its mirror (amplifier 2)
x_rdac = EDGE
x_inner = EDGE + width["rdac"] + GAP
channels, gaps = {}, {}
for amp, mirror in ((1, False), (2, True)):
    def at(x1, w):
        return 2 * AXIS - x1 - w if mirror else x1

    place("rdac", amp, at(x_rdac, width["rdac"]), zone_y, mirror=mirror)
    switch = place("ppswitch", amp, at(x_inner + (inner_w - width["ppswitch"]) / 2,
                                       width["ppswitch"]), block_top - height["ppswitch"],
                   turn=True, mirror=mirror)
    c1_y1 = switch.bottom
    c1_y0 = c1_y1 - INNER_H
    amp_box = place("opamp", amp, at(x_inner + (inner_w - width["opamp"]) / 2, width["opamp"]),
                    c1_y0 - height["opamp"], turn=True, mirror=mirror)
    c2 = (amp_box.bottom - INNER_H, amp_box.bottom)
    outer = pya.DBox(EDGE + width["rdac"], c0[0], x_inner, ctop[1])
    inner = pya.DBox(x_inner + inner_w, c0[0], x_inner + inner_w + GAP, ctop[1])
    span = pya.DBox(outer.left, 0, inner.right, 0)
    edge = pya.DBox(0.0, c0[0], EDGE, ctop[1])
    gaps[f"edge{amp}"] = mirrored(edge) if mirror else edge
    gaps[f"out{amp}"] = mirrored(outer) if mirror else outer
    gaps[f"in{amp}"] = mirrored(inner) if mirror else inner
    for key, (y0, y1) in ((f"c1_{amp}", (c1_y0, c1_y1)), (f"c2_{amp}", c2)):
        box = pya.DBox(span.left, y0, span.right, y1)
        channels[key] = mirrored(box) if mirror else box

# CENTRE COLUMN: comparator facing the top channel, the bias under it, the detector last
centre_x = AXIS - centre_w / 2
cmp_box = place("comparator", 0, AXIS - width["comparator"] / 2, block_top - height["comparator"],
                turn=True)
c4 = (cmp_box.bottom - CENTRE_H, cmp_box.bottom)
bias_box = place("bias", 0, AXIS - width["bias"] / 2, c4[0] - height["bias"])
c5 = (bias_box.bottom - CENTRE_H, bias_box.bottom)
det_box = place("vdddet", 0, AXIS - width["vdddet"] / 2, c5[0] - height["vdddet"])
c6 = (det_box.bottom - CENTRE_H, det_box.bottom)
centre_span = (gaps["in1"].left, gaps["in2"].right)
for key, (y0, y1) in (("c4", c4), ("c5", c5), ("c6", c6)):
    channels[key] = pya.DBox(centre_span[0], y0, centre_span[1], y1)
channels["c0"] = pya.DBox(0, c0[0], TOTAL_W, c0[1])
channels["top"] = pya.DBox(0, ctop[0], TOTAL_W, ctop[1])

# SHIFTER ROW, centred on the axis
row_x = AXIS - row_w / 2
row_pins = []
for g, group in enumerate(GROUPS):
    for k, pin in enumerate(group):
        x = row_x + (12 * g + k) * tile_w
        kind = "lsup1" if pin in RESTS_HIGH else "lsup"
        PORTS[kind] = {"A": pin, "Y": SHIFTED[pin], "ABSENT": "absent"}
        place(kind, 0, x, row_y)
gaps["rowL"] = pya.DBox(row_x - ROW_GAP, row_y, row_x, c0[1])
gaps["rowR"] = pya.DBox(row_x + row_w, row_y, row_x + row_w + ROW_GAP, c0[1])
for box in list(channels.values()) + list(gaps.values()):
    if box.left < 0 or box.right > TOTAL_W:
        raise SystemExit(f"a routing region {box} leaves the macro")

# BLOCKS' OWN METAL, against which every track of the macro is checked
block_metal = {m: pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[m]))).merged()
               for m in METALS + ["Metal2"]}


def pin_width(metal, point):
    """Width of the block's own shape under a pin (a drop is no wider); 2 um at the boundary."""
    for polygon in block_metal[metal].interacting(pya.Region(pya.DBox(point, point).enlarged(0.01, 0.01).to_itype(0.001))).each():
        return max(DROP, polygon.bbox().to_dtype(0.001).width())
    return 2.0


# ATTACHMENTS: each pin's region and the way in (a drop into a channel, a stub into a gap)
def region_of(point, edge, box):
    """The channel or gap that a pin's edge faces, searched outward up to 60 um."""
    for step in range(1, 31):
        d = 2.0 * step
        probe = {"left": pya.DPoint(box.left - d, point.y), "right": pya.DPoint(box.right + d, point.y),
                 "bottom": pya.DPoint(point.x, box.bottom - d),
                 "top": pya.DPoint(point.x, box.top + d)}[edge]
        order = [("gap", gaps), ("channel", channels)]
        for kind, table in (order if edge in ("left", "right") else order[::-1]):
            for key, region in table.items():
                if region.contains(probe):
                    return kind, key
    return None, None


nets = {}            # net: {"drops": [...], "stubs": [...], "direct": [...]}
for name, amp, box, pins in placed:
    for port, net, metal, point, edge in pins:
        entry = nets.setdefault(net, {"drops": [], "stubs": [], "direct": [], "regions": set()})
        if name in ("lsup", "lsup1") and port == "A":
            entry["direct"].append((point, edge, metal))
            continue
        if name in ("lsup", "lsup1") and metal == "Metal2":
            continue     # rails: joined along the row, fed at its ends below
        kind, key = region_of(point, edge, box)
        if kind is None:
            raise SystemExit(f"{name}{amp}.{port} ({net}) at {point} faces no channel or gap")
        entry["regions"].add(key)
        entry["drops" if kind == "channel" else "stubs"].append((key, point, metal, edge))

# the row's rails, fed from both ends
rails = {}
for port, metal, point in CELLS["lsup"][1]:
    if metal == "Metal2":
        rails[port if port != "ABSENT" else "absent"] = point.y + row_y - SIZE["lsup"].bottom
for net, y in rails.items():
    entry = nets.setdefault(net, {"drops": [], "stubs": [], "direct": [], "regions": set()})
    for key, x in (("rowL", row_x), ("rowR", row_x + row_w)):
        entry["stubs"].append((key, pya.DPoint(x, y), "Metal2", "left" if key == "rowL" else "right"))
        entry["regions"].add(key)

# macro pins
pin_x = {}
top_x0 = AXIS - (len(TOP_PINS) - 1) * 6.0 / 2
for k, net in enumerate(TOP_PINS):
    pin_x[net] = top_x0 + 6.0 * k
    nets[net]["drops"].append(("top", pya.DPoint(pin_x[net], TOTAL_H), "Metal3", "top"))
    nets[net]["regions"].add("top")
for k, net in enumerate(BOTTOM_SIDE_PINS):
    pin_x[net] = row_x - ROW_GAP - 8.0 - 6.0 * k
    nets[net]["drops"].append(("c0", pya.DPoint(pin_x[net], 0.0), "Metal3", "bottom"))
    nets[net]["regions"].add("c0")
for net in ("VDD", "VSS"):
    nets[net]["regions"] |= set(channels) | {g for g in gaps if not g.startswith("edge")}


# NET CLASSES, packed apart in this order: quiet analog (inputs, trim gates, bias), the supplies
# as a shield, outputs that swing (SENSE and each amp's output, rail to rail in the null role,
# and OUT), logic, and the shifters' rest line
SWINGING = ("sense", "aout", "OUT")
LOGIC = ("CMP", "VDDD", "d1_", "d2_", "sig", "rst", "trk")


def net_class(net):
    if net in ("VDD", "VSS"):
        return 1
    if net.startswith(SWINGING):
        return 2
    if net.startswith(LOGIC):
        return 3
    if net == "absent":
        return 4    # the shifters' rest line, apart from the role lines that switch beside it
    if net.startswith("ainn"):
        return 0.5  # an amp's INN follows its output in the follower reset: apart from VC and VCB
    return 0


# REGION GRAPH: a net's regions are joined through the fewest others
def touching(a, b):
    box_a = channels.get(a, gaps.get(a))
    box_b = channels.get(b, gaps.get(b))
    return box_a.overlaps(box_b) or box_a.touches(box_b)


keys = list(channels) + list(gaps)
neighbours = {a: [b for b in keys if b != a and touching(a, b)] for a in keys}


def reach(start, regions):
    seen, queue = {start}, [start]
    while queue:
        a = queue.pop(0)
        for b in neighbours[a]:
            if b in regions and b not in seen:
                seen.add(b)
                queue.append(b)
    return seen


def preference(net, region):
    """Logic and swinging nets take the inner gaps, quiet ones the outer gaps, to keep the two
    apart; the edge gaps serve only the nets whose pins face them."""
    order = (["c", "top", "in", "row", "out", "edge"] if net_class(net) >= 2
             else ["c", "top", "out", "in", "row", "edge"])
    return next(k for k, prefix in enumerate(order) if region.startswith(prefix))


def join(net, regions):
    regions = set(regions)
    for pattern, side in GAP_OF.items():
        for amp in (1, 2):
            if net == pattern.format(k=amp):
                regions.add(f"{side}{amp}")
    while True:
        joined = reach(sorted(regions)[0], regions)
        if joined == regions:
            return regions
        # the shortest way from the joined part to a region still apart
        parent, queue = {r: None for r in joined}, sorted(joined)
        while queue:
            a = queue.pop(0)
            if a in regions and a not in joined:
                break
            for b in sorted(neighbours[a], key=lambda r: preference(net, r)):
                if b not in parent and (not b.startswith("edge") or b in regions):
                    parent[b] = a
                    queue.append(b)
        while a not in joined:
            regions.add(a)
            a = parent[a]


for net, entry in nets.items():
    if entry["regions"]:
        entry["regions"] = join(net, entry["regions"])


def width_of(net):
    return WIDTH.get(net, SIGNAL)


# TRUNKS: each net a Metal5 trunk in each of its gaps, packed from the gap's side nearer the axis
def pack(items, low, high):
    """Interval packing: items (net, start, end, width) onto tracks from low, class by class
    with CLASS_GAP between classes; a track is shared only within a class. Returns
    {net: centre}, raising if the tracks pass high."""
    tracks, out = [], {}
    def order(item):
        net, start, end, w = item
        return (net_class(net), -w, round(min(abs(start - AXIS), abs(end - AXIS)), 2),
                net.rstrip("12"), net)

    # packed from the axis outward, so that both halves' nets take mirrored tracks
    for net, start, end, w in sorted(items, key=order):
        group = net_class(net)
        for t in tracks:
            if t["group"] == group and t["w"] >= w \
                    and all(end + 1.0 < s or start - 1.0 > e for s, e in t["spans"]):
                t["spans"].append((start, end))
                out[net] = t["centre"]
                break
        else:
            base = tracks[-1]["edge"] if tracks else low
            if tracks and tracks[-1]["group"] != group:
                base += CLASS_GAP
            position = snap(base + 0.4 + w / 2 + (0.4 if w > SIGNAL else 0), 0.01)
            edge = position + w / 2 + (0.4 if w > SIGNAL else 0) + 0.1
            if edge > high:
                raise SystemExit(f"tracks run out at {position:.1f} (to {high:.1f}): {sorted(out)}")
            tracks.append({"centre": position, "edge": edge, "w": w, "spans": [(start, end)],
                           "group": group})
            out[net] = position
    return out


def channel_range(net, gap):
    box = gaps[gap]
    ys = [channels[c].center().y for c in nets[net]["regions"] if c in channels
          and channels[c].overlaps(box)]
    ys += [p.y for g, p, _, _ in nets[net]["stubs"] if g == gap]
    return min(ys), max(ys)


trunk_x = {}
for gap, box in gaps.items():
    items = []
    for net, entry in nets.items():
        if gap in entry["regions"]:
            low, high = channel_range(net, gap)
            items.append((net, low - 10.0, high + 10.0, width_of(net)))
    toward_axis = box.center().x < AXIS
    offsets = pack(items, 0.0, box.width())
    for net, offset in offsets.items():
        trunk_x[(net, gap)] = snap(box.right - offset if toward_axis else box.left + offset)

# LANES: each net a Metal4 lane in each of its channels
lane_span = {}
for channel, box in channels.items():
    for net, entry in nets.items():
        if channel not in entry["regions"]:
            continue
        xs = [p.x for c, p, _, _ in entry["drops"] if c == channel]
        xs += [trunk_x[(net, g)] for g in entry["regions"] if g in gaps and gaps[g].overlaps(box)]
        if xs:
            lane_span[(net, channel)] = (min(xs) - width_of(net) / 2, max(xs) + width_of(net) / 2)
lane_y = {}
for channel, box in channels.items():
    items = [(net, *lane_span[(net, c)], width_of(net)) for net, c in lane_span if c == channel]
    ys = pack(items, box.bottom + MARGIN, box.top - MARGIN)
    for net, y in ys.items():
        lane_y[(net, channel)] = y

# DRAWING
for (net, channel), (x1, x2) in lane_span.items():
    y, w = lane_y[(net, channel)], width_of(net)
    wire("Metal4", net, x1, y - w / 2, x2, y + w / 2)
for (net, gap), x in trunk_x.items():
    ys = [lane_y[(net, c)] for c in nets[net]["regions"] if (net, c) in lane_y
          and channels[c].overlaps(gaps[gap])]
    ys += [p.y for g, p, _, _ in nets[net]["stubs"] if g == gap]
    w = width_of(net)
    wire("Metal5", net, x - w / 2, min(ys) - w / 2, x + w / 2, max(ys) + w / 2)
for net, entry in nets.items():
    for channel, point, metal, edge in entry["drops"]:
        y = lane_y[(net, channel)]
        w = DROP if width_of(net) == SIGNAL else min(width_of(net), 2.0, pin_width(metal, point))
        if metal != "Metal3":
            stack(net, point.x, point.y, metal, "Metal3")
        wire("Metal3", net, point.x - w / 2, min(point.y, y - 0.3), point.x + w / 2,
             max(point.y, y + 0.3))
    for gap, point, metal, edge in entry["stubs"]:
        x = trunk_x[(net, gap)]
        # supplies on 1.2 um stubs, the row's rails as wide as they are, pads of 2 x 2 cuts
        w = 0.8 if metal == "Metal2" else 1.2 if net in ("VDD", "VSS", "VDDD") else DROP
        pad = max(0.6, w)
        wire(metal, net, min(point.x, x - pad / 2), point.y - w / 2, max(point.x, x + pad / 2),
             point.y + w / 2)
        # pads from the metal above the stub's to Metal4, so each cut is placed once
        stack(net, x, point.y, METALS[METALS.index(metal) + 1], "Metal4", pad)
    for point, edge, metal in entry["direct"]:
        wire("Metal3", net, point.x - DROP / 2, 0.0, point.x + DROP / 2, point.y)

# MACRO PINS on Metal3 at the boundary, each as wide as its track
def macro_pin(net, x, y, width):
    pin = top.shapes(layout.layer(LAYERS["Metal3"][0], 2))
    low = 0.0 if y == 0.0 else TOTAL_H - 0.5
    pin.insert(pya.DBox(x - width / 2, low, x + width / 2, low + 0.5))
    pin.insert(pya.DText(net, pya.DTrans(x, low + 0.25)))


def drop_width(net):
    return DROP if width_of(net) == SIGNAL else min(width_of(net), 2.0)


for net in TOP_PINS:
    macro_pin(net, pin_x[net], TOTAL_H, drop_width(net))
for net in BOTTOM_SIDE_PINS:
    macro_pin(net, pin_x[net], 0.0, drop_width(net))
for net, entry in nets.items():
    for point, edge, metal in entry["direct"]:
        macro_pin(net, point.x, 0.0, DROP)

# Via arrays of more than three cuts both ways need a wider cut space (V3.b1, V4.b1)
drawing.vias(limit=3)
drawing.check_shorts()

# every track against the blocks' metal: it may touch only the shape of its own pin
pins_of = {}
for name, amp, box, pins in placed:
    for port, net, metal, point, edge in pins:
        pins_of.setdefault(net, []).append((metal, point))
for metal, net, box in drawing.wires:
    if metal not in block_metal:
        continue
    space = SPACE[metal] - 0.001
    near = block_metal[metal].interacting(pya.Region(box.enlarged(space, space).to_itype(0.001)))
    for polygon in near.each():
        own = any(m == metal and polygon.inside(p.to_itype(0.001)) for m, p in pins_of.get(net, []))
        if not own:
            raise SystemExit(f"{metal} {net} at {box} meets a block's shape at "
                             f"{polygon.bbox().to_dtype(0.001)}")

# Every cell under the top gets the macro's prefix: the kit's PCells and the blocks carry
# generic names (nmosHV, opamp), and a chip's GDS merge joins cells of the same name.
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        cell.name = "alacrity_" + cell.name

# the outline for place and route
top.shapes(layout.layer(189, 0)).insert(pya.DBox(0, 0, TOTAL_W, TOTAL_H))

if __name__ == "__main__":
    drawing.write(OUT_FILE)
    print(f"macro {TOTAL_W:.1f} x {TOTAL_H:.1f} um")
