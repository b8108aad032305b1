import os
import runpy

import numpy

# typical sheet and cut resistance of the kit's Magic extraction (Ohm/sq, Ohm a cut)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4",
         "TopVia1": "Metal5"}
ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5",
         "TopVia1": "TopMetal1"}
OFFSET_PER_OHM = 0.026   # mV of input offset for each Ohm of s3/s4 imbalance, from the trim bench

# matched paths: net, then the devices at its two ends
PATHS = [("s3", "XM3", "XMR1"), ("s4", "XM4", "XMR2"), ("d1", "XM1", "XM3"), ("x", "XM2", "XM4")]


def resistance(geometry, net, source, sink):
    """Resistance between the strips of two devices, each device's strips taken as one node."""
    strip_boxes = {id(box): device for device, n, box in geometry["strips"] if n == net}
    wires = [(m, b) for m, n, b in geometry["wires"] if n == net and id(b) not in strip_boxes]
    cuts = [(c, b) for c, n, b in geometry["cuts"] if n == net]
    nodes = {}
    edges = []

    def node(key):
        return nodes.setdefault(key, len(nodes))

    # each cut joins a point on the shape below to a point on the shape above
    along = {i: [] for i in range(len(wires))}
    for k, (cut, cbox) in enumerate(cuts):
        ends = []
        for layer in (BELOW[cut], ABOVE[cut]):
            hit = [i for i, (m, b) in enumerate(wires) if m == layer and b.overlaps(cbox)]
            if layer == "Metal1":
                owners = [dev for dev, n, b in geometry["strips"]
                          if n == net and dev in (source, sink) and b.overlaps(cbox)]
                if owners:
                    ends.append(node(("device", owners[0])))
                    continue
            if not hit:
                break
            for i in hit:
                along[i].append((cbox.center(), node(("cut", k, i))))
            ends.append(node(("cut", k, hit[0])))
        if len(ends) == 2:
            edges.append((ends[0], ends[1], CUT[cut]))

    # shapes on one metal that overlap are joined where they overlap
    for i, (mi, bi) in enumerate(wires):
        for j in range(i + 1, len(wires)):
            mj, bj = wires[j]
            if mi == mj and bi.overlaps(bj):
                centre = (bi & bj).center()
                a, b = node(("join", i, j, 0)), node(("join", i, j, 1))
                along[i].append((centre, a))
                along[j].append((centre, b))
                edges.append((a, b, 1e-3))

    # along each shape, sheet resistance times squares between neighbouring points
    for i, (metal, box) in enumerate(wires):
        points = along[i]
        horizontal = box.width() >= box.height()
        width = box.height() if horizontal else box.width()
        points.sort(key=lambda p: p[0].x if horizontal else p[0].y)
        for (p, a), (q, b) in zip(points, points[1:]):
            length = abs(q.x - p.x) if horizontal else abs(q.y - p.y)
            edges.append((a, b, max(SHEET[metal] * length / width, 1e-3)))

    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        conductance[a, a] += 1 / r
        conductance[b, b] += 1 / r
        conductance[a, b] -= 1 / r
        conductance[b, a] -= 1 / r
    start, end = nodes[("device", source)], nodes[("device", sink)]
    keep = [n for n in range(len(nodes)) if n != end]
    current = numpy.zeros(len(nodes))
    current[start] = 1.0
    voltage = numpy.linalg.lstsq(conductance[numpy.ix_(keep, keep)], current[keep], rcond=None)[0]
    return voltage[keep.index(start)]


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    geometry = runpy.run_path(os.path.join(here, "opamp.py"), run_name="geometry")
    values = {}
    for net, source, sink in PATHS:
        values[net] = resistance(geometry, net, source, sink)
        print(f"{net:4s} {source} to {sink}: {values[net]:.2f} Ohm")
    imbalance = values["s3"] - values["s4"]
    print(f"s3 - s4: {imbalance:+.2f} Ohm, about {OFFSET_PER_OHM * abs(imbalance) * 1000:.1f} uV "
          f"of input offset")
    print(f"d1 - x:  {values['d1'] - values['x']:+.2f} Ohm")


if __name__ == "__main__":
    main()
