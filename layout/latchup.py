import sys

import klayout.db as db

# REACH OF THE SUBSTRATE TIES (LU.b)
# The kit's deck flags only an N+ diffusion that no part of comes within reach of a tie, so a long
# row reaching a tie at one end passes there. Here what is left of each diffusion outside the
# grown ties fails. Ties grow as in the kit's deck.
LIMIT_UM = 20.0
STEP_UM = 0.5     # growth step of the kit's deck
OCTAGON = 1       # Region.sized mode

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def uncovered(layout, cell, limit_um=LIMIT_UM):
    """Parts of N+ Activ in the p-well beyond limit_um of a pSD tie in the p-well."""
    def layer(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = layer(ACTIV)
    if activ.is_empty():
        raise ValueError(f"{cell.name}: no Activ drawn")
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    nact_fet = (activ - (layer(PSD) + layer(NSD_BLOCK))) & pwell
    ties = (activ & layer(PSD)) & pwell
    step = int(round(STEP_UM / layout.dbu))
    grown = ties
    for _ in range(int(round(limit_um / STEP_UM))):
        grown = grown.sized(step, step, OCTAGON)
    return nact_fet - grown


def check(path):
    """Centres (um) of the parts out of reach in the GDS file's top cell."""
    layout = db.Layout()
    layout.read(path)   # raises on a missing or unreadable file
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    parts = uncovered(layout, tops[0])
    return tops[0].name, [(round(p.bbox().center().x * layout.dbu, 2),
                           round(p.bbox().center().y * layout.dbu, 2)) for p in parts.each()]


def main(paths):
    if not paths:
        print("usage: latchup.py CELL.gds [CELL.gds ...]  (exit 1: a part out of reach, "
              "2: a file missing or without Activ)", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, parts = check(path)
        except (RuntimeError, ValueError) as error:
            print(f"{path}: not checked: {error}", file=sys.stderr)
            return 2
        if parts:
            failed = True
            where = ", ".join(f"({x}, {y})" for x, y in parts)
            print(f"{name}: LU.b: {len(parts)} parts of N+ Activ outside NWell over "
                  f"{LIMIT_UM} um from a substrate tie, at {where}")
        else:
            print(f"{name}: LU.b: every part of N+ Activ outside NWell within {LIMIT_UM} um "
                  f"of a substrate tie")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
