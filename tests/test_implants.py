# The implants' enclosure of diffusion and tap (psd.5a, psd.5b, nsd.5a, nsd.5b: 0.125 um), a rule of the
# kit that its KLayout deck does not hold, on the drawn column and on small known layouts.
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import column  # noqa: E402
from column import DIFF, NSDM, PSDM, TAP  # noqa: E402

ENCLOSURE = 125  # nm


def enclosure_errors(layout, cell):
    """Places (um) where psdm or nsdm encloses the active under it by less than 0.125 um, butted or not."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    active = region(DIFF) + region(TAP)
    if active.is_empty():
        raise ValueError(f"{cell.name}: no diffusion or tap on 65/20 or 65/44")
    places = []
    for name, implant in (("psdm", PSDM), ("nsdm", NSDM)):
        implanted = region(implant)
        for pair in implanted.enclosing_check(active & implanted, ENCLOSURE).each():
            centre = pair.second.bbox().center()
            places.append((name, round(centre.x / 1000, 3), round(centre.y / 1000, 3)))
    return places


def drawn(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
    return layout, cell


def test_drawn_column_is_enclosed():
    layout = db.Layout()
    layout.dbu = 0.001
    assert enclosure_errors(layout, column.draw_column(layout)) == []


def test_tap_flush_with_its_implant_is_found_at_both_ends():
    # a ptap rail run to the cell's edges, as in a row of abutting cells
    places = enclosure_errors(*drawn([(TAP, 0, 130, 7000, 470), (PSDM, 0, 5, 7000, 595)]))
    assert sorted(places) == [("psdm", 0.0, 0.3), ("psdm", 7.0, 0.3)]


@pytest.mark.parametrize("implant, name", [(PSDM, "psdm"), (NSDM, "nsdm")])
def test_enclosure_limit_is_0p125(implant, name):
    assert enclosure_errors(*drawn([(DIFF, 1000, 1000, 2000, 2000),
                                    (implant, 875, 875, 2125, 2125)])) == []
    places = enclosure_errors(*drawn([(DIFF, 1000, 1000, 2000, 2000),
                                      (implant, 880, 875, 2125, 2125)]))
    assert places == [(name, 1.0, 1.5)]


def test_butted_implants_are_not_exempt():
    # p+ tap butted against n+ diffusion, the implants meeting on the junction
    places = enclosure_errors(*drawn([(TAP, 1000, 1000, 1500, 2000), (DIFF, 1500, 1000, 2500, 2000),
                                      (PSDM, 875, 875, 1500, 2125), (NSDM, 1500, 875, 2625, 2125)]))
    assert sorted(places) == [("nsdm", 1.5, 1.5), ("psdm", 1.5, 1.5)]


def test_layout_without_active_fails():
    with pytest.raises(ValueError):
        enclosure_errors(*drawn([(PSDM, 0, 0, 1000, 1000)]))
