import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import lef  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def macro(boundary=True, pin=True, stray=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    if boundary:
        top.shapes(layout.layer(189, 0)).insert(db.DBox(0, 0, 20, 10))
    top.shapes(layout.layer(30, 0)).insert(db.DBox(4, 0, 4.4, 6))
    if pin:
        top.shapes(layout.layer(30, 2)).insert(db.DBox(4, 0, 4.4, 0.5))
        top.shapes(layout.layer(30, 2)).insert(db.DText("OUT", db.DTrans(4.2, 0.25)))
    if stray:
        top.shapes(layout.layer(8, 0)).insert(db.DBox(19, 9, 21, 11))
    return layout, top


def test_size_pin_and_obstruction_come_from_the_drawing():
    text = lef.abstract(*macro())
    assert "SIZE 20.000 BY 10.000 ;" in text
    assert "PIN OUT" in text and "DIRECTION OUTPUT ;" in text
    assert "RECT 4.000 0.000 4.400 0.500 ;" in text
    assert "LAYER Metal3 ;\n      RECT 0.000 0.000 20.000 10.000 ;" in text
    assert "LAYER Metal1" not in text


def test_missing_boundary_fails():
    with pytest.raises(ValueError):
        lef.abstract(*macro(boundary=False))


def test_no_pin_fails():
    with pytest.raises(ValueError):
        lef.abstract(*macro(pin=False))


def test_shape_outside_the_boundary_fails():
    with pytest.raises(ValueError):
        lef.abstract(*macro(stray=True))


def test_drawn_macro_cells_carry_its_prefix():
    # the built macro (make layout runs before the tests); a missing drawing fails
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "layout", "alacrity.gds"))
    tops = list(layout.top_cells())
    assert [cell.name for cell in tops] == ["alacrity"]
    others = [cell.name for cell in layout.each_cell() if cell.name != "alacrity"]
    assert others and all(name.startswith("alacrity_") for name in others)
