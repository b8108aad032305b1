"""Post-processing of the pairs bench: two macros on one controller, each amp 2's first code
and its residual offset in the signal role.

Reads pairs_waves.txt in $SIGNOFF_DIR and prints, as 'name = number':
  exchange_a_us, exchange_b_us   each macro's first exchange (amp 2 takes the signal role)
  residual_a_uv, residual_b_uv   amp 2's input offset at OUT over the gain, XA from 72.5 to
                                 117.5 us after its exchange (XB's turn), XB from 7.5 to 20 us
  residual_uv                    the larger magnitude of the two
  code_a, d8_a, code_b, d8_b     amp 2's code in the signal role
  searched_pairs                 macros whose amp 2 carries a searched code (D8 = 1)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, phases, waves  # noqa: E402

GAIN = 10.0
RESET_END = 10e-6
WINDOWS = {"a": (72.5e-6, 117.5e-6), "b": (7.5e-6, 20e-6)}


def main(folder):
    names = ["v(a_out)", "v(b_out)", "v(vcm)", "v(a_sig1)", "v(b_sig1)"]
    names += [f"v({macro}_c2_{i})" for macro in "ab" for i in range(9)]
    w = waves.read(os.path.join(folder, "pairs_waves.txt"), need=names)
    t = w["time"]
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    figures = {}
    searched = 0
    for macro in "ab":
        edges = [e for e in phases.crossings(t, w[f"v({macro}_sig1)"], level) if e > RESET_END]
        if not edges:
            raise ValueError(f"macro {macro.upper()}: no exchange in the record")
        start, stop = (edges[0] + s for s in WINDOWS[macro])
        if len(edges) > 1 and edges[1] < stop:
            raise ValueError(f"macro {macro.upper()}: a second exchange at {edges[1] * 1e6:.2f} us, "
                             f"inside its read window, where the other pair has its turn")
        figures[f"exchange_{macro}_us"] = edges[0] * 1e6
        figures[f"residual_{macro}_uv"] = offset.input_offset(t, w[f"v({macro}_out)"], w["v(vcm)"], start, stop, GAIN) * 1e6
        code = phases.code_at(t, [w[f"v({macro}_c2_{i})"] for i in range(9)], start, level)
        figures[f"code_{macro}"] = code & 0xFF
        figures[f"d8_{macro}"] = code >> 8
        searched += code >> 8
    figures["residual_uv"] = offset.worst_magnitude([figures["residual_a_uv"], figures["residual_b_uv"]])
    figures["searched_pairs"] = searched
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (ValueError, OSError, KeyError) as error:
        print(f"pairs_post: {error}", file=sys.stderr)
        sys.exit(1)
