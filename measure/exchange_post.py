"""Post-processing of the exchange bench: output step and switch gap at the role exchanges.

Reads exchange_waves.txt in $SIGNOFF_DIR and prints, as 'name = number':
  step2_mv, step3_mv  V(OUT) 5 us after the second and third exchanges, less its mean over the
                      clock before the edge (the first two exchanges after which both amps hold
                      codes from their own null phases)
  step_mv             the larger magnitude of the two
  gap2_ns, gap3_ns    at each exchange: the time from the outgoing output gate passing
                      mid-supply to the incoming one passing it (positive: a gap, negative: an
                      overlap)
  gap_ns              the larger magnitude of the two
  dip2_peak_mv, dip2_area_mvus, dip3_...  V(OUT)'s excursion after each of those exchanges
                      against its value 5 us after the edge: the peak and the area
  dip_peak_mv, dip_area_mvus  the larger magnitudes of the two
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, phases, waves  # noqa: E402

CLOCK = 5e-6
RESET_END = 10e-6  # the reset state holds to the first active edge at 12.5 us
AFTER = 5e-6


def main(folder):
    w = waves.read(os.path.join(folder, "exchange_waves.txt"),
                   need=["v(out)", "v(sig1)", "og1", "og2"])
    t = w["time"]
    vddd = float(os.environ["SIGNOFF_VDDD"])  # the corner's logic supply, set by signoff
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = phases.exchanges(t, w["v(sig1)"], vddd / 2, 3, RESET_END)
    gate1 = phases.crossings(t, w["og1"], vdd / 2)
    gate2 = phases.crossings(t, w["og2"], vdd / 2)
    figures = {}
    for k, edge in ((2, edges[1]), (3, edges[2])):
        figures[f"step{k}_mv"] = offset.step(t, w["v(out)"], edge, CLOCK, AFTER) * 1e3
        near1 = [x for x in gate1 if abs(x - edge) < 1e-6]
        near2 = [x for x in gate2 if abs(x - edge) < 1e-6]
        if len(near1) != 1 or len(near2) != 1:
            raise ValueError(f"exchange at {edge}: output gates crossed {len(near1)} and {len(near2)} times")
        # the second exchange hands OUT from amp 2 to amp 1, the third back to amp 2
        off, on = (near2[0], near1[0]) if k == 2 else (near1[0], near2[0])
        figures[f"gap{k}_ns"] = (on - off) * 1e9
        peak, area = offset.dip(t, w["v(out)"], edge, AFTER)
        figures[f"dip{k}_peak_mv"], figures[f"dip{k}_area_mvus"] = peak * 1e3, area * 1e9
    figures["step_mv"] = offset.worst_magnitude([figures["step2_mv"], figures["step3_mv"]])
    figures["gap_ns"] = offset.worst_magnitude([figures["gap2_ns"], figures["gap3_ns"]])
    figures["dip_peak_mv"] = offset.worst_magnitude([figures["dip2_peak_mv"], figures["dip3_peak_mv"]])
    figures["dip_area_mvus"] = offset.worst_magnitude([figures["dip2_area_mvus"], figures["dip3_area_mvus"]])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"])
