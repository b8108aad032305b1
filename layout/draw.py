import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut, size, space, enclosure below, enclosure above
CUTS = [("Via1", 0.19, 0.22, 0.05, 0.05), ("Via2", 0.19, 0.22, 0.05, 0.05),
        ("Via3", 0.19, 0.22, 0.05, 0.05), ("Via4", 0.19, 0.22, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.1, 0.42)]
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
         "TopMetal1": 1.64}


def unit_width(l, ng):
    """Width of a MOS PCell of ng fingers of length l."""
    return ng * (l + 0.38) + 0.3


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.wires = []     # (metal, net, box): every routed shape, for vias and the short check
        self.strips = []    # (device, net, box): source and drain strips, for wiring estimates
        self.cuts = []      # (cut, net, box)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def wire(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.wires.append((layer, net, pya.DBox(x1, y1, x2, y2)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev",
                                                      {k: str(v) for k, v in params.items()})
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def mos(self, name, kind, w, l, ng, x, y, nets, gate, gate_y):
        """One PCell, its strips left for the row's tracks and its gates strapped above."""
        self.place(self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y)
        finger = w / ng
        pitch = l + 0.38
        right = x + unit_width(l, ng)
        for i, net in enumerate(nets):
            cx = x + 0.15 + i * pitch
            self.wire("Metal1", net, cx - 0.08, y, cx + 0.08, y + finger)
            self.strips.append((name, net, self.wires[-1][2]))

        # gate strap: poly across the fingers, contacted, Metal1 over it
        top_edge = y + finger
        self.box("GatPoly", x + 0.34, top_edge + 0.1, x + 0.34 + (ng - 1) * pitch + l,
                 top_edge + 0.75)
        for i in range(ng):
            gx = x + 0.34 + i * pitch + l / 2
            for k in range(max(1, int(l / 0.6))):
                cx = gx + (k - (max(1, int(l / 0.6)) - 1) / 2) * 0.4
                self.box("Cont", cx - 0.08, top_edge + 0.42, cx + 0.08, top_edge + 0.58)
        net = nets[0] if gate == "tie" else gate
        self.wire("Metal1", net, x + 0.07, top_edge + 0.32, right - 0.07, top_edge + 0.68)
        if gate == "tie":
            self.wire("Metal1", net, x + 0.07, top_edge - 0.3, x + 0.23, top_edge + 0.5)
        else:
            gx = x + 0.34 + l / 2
            self.wire("Metal1", net, gx - 0.15, top_edge + 0.5, gx + 0.15, gate_y[gate] + 0.2)
        return right

    def row(self, kind, w, l, ng, units, order, x, y, gate_y):
        """Units side by side, 1 um apart, in the order of the letters in order."""
        for letter in order:
            name, nets, gate = units[letter]
            x = self.mos(name, kind, w, l, ng, x, y, nets, gate, gate_y) + 1.0
        return x - 1.0

    def tracks_across(self, tracks, y, x1, x2, width=0.4):
        for net, dy in tracks:
            self.wire("Metal2", net, x1, y + dy - width / 2, x2, y + dy + width / 2)

    def column(self, net, x, y1, y2, width=1.2):
        self.wire("Metal3", net, x - width / 2, y1, x + width / 2, y2)

    def stack(self, net, x, y, first, last, size=0.6):
        """Pads on every metal from first to last, so that the vias land at (x, y)."""
        for metal in METALS[METALS.index(first):METALS.index(last) + 1]:
            self.wire(metal, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def tap(self, net, x1, y1, x2, y2, ptap):
        """Tap strip: diffusion, one row of contacts, Metal1 over it."""
        self.box("Activ", x1, y1, x2, y2)
        self.wire("Metal1", net, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        if ptap:
            self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        margin = 0.6 if horizontal else 1.2
        count = int((length - 2 * margin) / 0.5)
        for k in range(count):
            c = (x1 if horizontal else y1) + margin + k * 0.5 + 0.08
            cx, cy = (c, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, c)
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def ring(self, net, x1, y1, x2, y2, ptap):
        """Tap ring: 0.8 um of diffusion on each side."""
        for side in [(x1, y1, x2, y1 + 0.8), (x1, y2 - 0.8, x2, y2),
                     (x1, y1, x1 + 0.8, y2), (x2 - 0.8, y1, x2, y2)]:
            self.tap(net, *side, ptap)

    def port(self, net, layer, x, y):
        pin = (LAYERS[layer][0], 2)
        shapes = self.top.shapes(self.layout.layer(*pin))
        shapes.insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        shapes.insert(pya.DText(net, pya.DTrans(x, y)))

    def vias(self, limit=4):
        """Vias wherever two routed shapes of one net overlap on adjacent metals, with at most
        limit cuts a side."""
        for lower, (cut, size, space, below, above) in zip(METALS, CUTS):
            upper = METALS[METALS.index(lower) + 1]
            for la, na, a in self.wires:
                if la != lower:
                    continue
                for lb, nb, b in self.wires:
                    if lb != upper or nb != na or not a.overlaps(b):
                        continue
                    o = a & b
                    n_x = max(1, min(limit, int((o.width() - 2 * above + space) / (size + space))))
                    n_y = max(1, min(limit, int((o.height() - 2 * above + space) / (size + space))))
                    span_x = n_x * size + (n_x - 1) * space
                    span_y = n_y * size + (n_y - 1) * space
                    x0 = o.center().x - span_x / 2
                    y0 = o.center().y - span_y / 2
                    for i in range(n_x):
                        for j in range(n_y):
                            vx = x0 + i * (size + space)
                            vy = y0 + j * (size + space)
                            self.box(cut, vx, vy, vx + size, vy + size)
                            self.cuts.append((cut, na, pya.DBox(vx, vy, vx + size, vy + size)))
                    self.box(lower, x0 - below, y0 - below, x0 + span_x + below, y0 + span_y + below)
                    self.box(upper, x0 - above, y0 - above, x0 + span_x + above, y0 + span_y + above)

    def check_shorts(self):
        """Shapes of two nets on one metal must keep their spacing."""
        for metal in METALS:
            shapes = [(n, b) for m, n, b in self.wires if m == metal]
            for i, (na, a) in enumerate(shapes):
                grown = a.enlarged(SPACE[metal] - 0.001, SPACE[metal] - 0.001)
                for nb, b in shapes[i + 1:]:
                    if nb != na and grown.overlaps(b):
                        raise SystemExit(f"{metal}: {na} at {a} too near {nb} at {b}")

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"{path}: {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")
