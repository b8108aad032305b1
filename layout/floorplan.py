"""Floor plan of the drawn macro: each placed block's outline and name, and the macro's pins.

usage: floorplan.py MACRO.gds PLOT.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"opamp": "#9ecae1", "rdac": "#c7e9c0", "ppswitch": "#fdd0a2", "comparator": "#dadaeb",
           "bias": "#fcbba1", "vdddet": "#d9d9d9", "lsup": "#fff7bc", "lsup1": "#fee391"}
PIN_LAYER = (30, 2)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    outline = top.dbbox()
    figure, axes = plt.subplots(figsize=(9, 9 * outline.height() / outline.width() + 0.6))
    axes.add_patch(plt.Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                 fill=False, linewidth=1.0))
    blocks = 0
    for instance in top.each_inst():
        name = instance.cell.name.split("$")[0].removeprefix(top.name + "_")
        box = instance.dbbox()
        axes.add_patch(plt.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                     facecolor=COLOURS.get(name, "#eeeeee"), edgecolor="black",
                                     linewidth=0.5))
        if name not in ("lsup", "lsup1"):
            axes.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=8)
        blocks += 1
    if not blocks:
        sys.exit(f"{sys.argv[1]}: no placed block")

    index = layout.find_layer(*PIN_LAYER)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                x, y = shape.dtext.x, shape.dtext.y
                top_edge = y > outline.center().y
                axes.text(x, y + (4 if top_edge else -4), shape.text_string, rotation=90,
                          ha="center", va="bottom" if top_edge else "top", fontsize=4)
    axes.set_xlim(outline.left - 10, outline.right + 10)
    axes.set_ylim(outline.bottom - 40, outline.top + 40)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}: {outline.width():.1f} x {outline.height():.1f} um")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)
    print(sys.argv[2])


if __name__ == "__main__":
    main()
