import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import latchup  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def cell(strip_x1, strip_x2, tie_in_nwell=False, strip_in_nwell=False):
    """A 1 um square substrate tie at x 0 to 1 and an N+ strip 1 um tall from strip_x1 to
    strip_x2, both at y 0 to 1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("c")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(14, 0)).insert(db.DBox(-0.1, -0.1, 1.1, 1.1))
    top.shapes(layout.layer(1, 0)).insert(db.DBox(strip_x1, 0, strip_x2, 1))
    if tie_in_nwell:
        top.shapes(layout.layer(31, 0)).insert(db.DBox(-1, -1, 2, 2))
    if strip_in_nwell:
        top.shapes(layout.layer(31, 0)).insert(db.DBox(strip_x1 - 1, -1, strip_x2 + 1, 2))
    return layout, top


def parts(layout, top):
    return [p.bbox() for p in latchup.uncovered(layout, top).each()]


def test_part_beyond_20_um_fails_from_its_start():
    # the strip runs 15 to 30 um from the tie's far edge at x 1: the part from x 21 on is out
    boxes = parts(*cell(16.0, 31.0))
    assert len(boxes) == 1
    assert boxes[0].left * 0.001 == pytest.approx(21.0, abs=0.01)
    assert boxes[0].right * 0.001 == pytest.approx(31.0, abs=0.01)


def test_strip_within_20_um_passes():
    assert parts(*cell(5.0, 20.5)) == []


def test_strip_just_over_20_um_fails():
    assert len(parts(*cell(5.0, 21.5))) == 1


def test_tie_inside_an_nwell_is_no_substrate_tie():
    assert len(parts(*cell(5.0, 10.0, tie_in_nwell=True))) == 1


def test_n_plus_inside_an_nwell_is_not_judged():
    assert parts(*cell(30.0, 40.0, strip_in_nwell=True)) == []


def test_main_exit_codes(tmp_path):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    layout, _ = cell(5.0, 20.5)
    layout.write(str(good))
    layout, _ = cell(16.0, 31.0)
    layout.write(str(bad))
    assert latchup.main([str(good)]) == 0
    assert latchup.main([str(bad)]) == 1
    assert latchup.main([str(bad), str(good)]) == 1
    assert latchup.main([str(good), str(bad)]) == 1


def test_missing_garbled_or_empty_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("e").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(empty))
    assert latchup.main([str(tmp_path / "missing.gds")]) == 2
    assert latchup.main([str(garbled)]) == 2
    assert latchup.main([str(empty)]) == 2
    assert latchup.main([]) == 2


def test_drawn_cells_have_every_part_within_reach():
    # the built cells (make layout runs before the tests); a missing drawing fails
    for name in ["opamp", "rdac", "ppswitch", "comparator", "bias", "vdddet", "lsup", "lsup1",
                 "alacrity"]:
        path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
        assert latchup.check(path)[1] == [], name
