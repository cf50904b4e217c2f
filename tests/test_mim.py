import klayout.db as db
import pytest

from waitcalsizer import kit
from waitcalsizer.layout import mim

LEGAL = [(1.14, 1.145), (1.645, 1.645), (1.775, 1.775), (2.5, 4.0), (6.99, 6.99), (75.0, 75.0)]

ILLEGAL = [
    (1.135, 2.0),  # under MIM.a
    (1.14, 1.14),  # 1.2996 um2, under MIM.f
    (75.0, 75.005),  # over MIM.g
    (1.142, 2.0),  # off the grid
    (-2.0, 2.0),
    (float("nan"), 2.0),
    ("2u", 2.0),
]


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def fresh() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def on_grid(box: db.Box, layout: db.Layout) -> bool:
    step = round(kit.rule("grid") / layout.dbu)
    return all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("width, length", LEGAL)
def test_legal_unit_draws_within_the_rules(width, length):
    layout = fresh()
    cell = mim.unit(layout, width, length)
    dbu = layout.dbu
    capacitor = region(layout, cell, "MIM")
    bottom = region(layout, cell, "Metal5")
    cuts = region(layout, cell, "Vmim")
    plate = region(layout, cell, "TopMetal1")

    assert capacitor.count() == 1 and bottom.count() == 1 and plate.count() == 1
    assert capacitor.bbox() == db.DBox(0, 0, width, length).to_itype(dbu)
    enclosure = round(kit.rule("Mim_c") / dbu)
    assert bottom.bbox() == capacitor.bbox().enlarged(enclosure, enclosure)
    assert cuts.count() >= 1
    assert cuts.enclosed_check(capacitor, round(kit.rule("Mim_d") / dbu)).is_empty()
    assert cuts.enclosed_check(plate, round(kit.rule("TV1_d") / dbu)).is_empty()
    assert (cuts - capacitor).is_empty()
    assert plate.width_check(round(kit.rule("TM1_a") / dbu)).is_empty()
    for cut in cuts.each():
        assert cut.bbox().width() == cut.bbox().height() == round(kit.rule("TV1_a") / dbu)
    for name in ("MIM", "Metal5", "Vmim", "TopMetal1"):
        for polygon in region(layout, cell, name).each():
            assert on_grid(polygon.bbox(), layout), name


@pytest.mark.parametrize("width, length", ILLEGAL)
def test_illegal_unit_is_refused(width, length):
    with pytest.raises(mim.MimError):
        mim.unit(fresh(), width, length)


def test_unit_with_a_landing_plate_keeps_its_cuts_in_the_middle():
    plate = mim.top_plate(1.775, 1.775, mim.landing())
    assert plate.width() == pytest.approx(mim.landing()) and plate.height() == pytest.approx(mim.landing())
    cut = mim.vmim_boxes(1.775, 1.775)[0]
    assert abs(plate.center().x - cut.center().x) < 1e-9 and abs(plate.center().y - cut.center().y) < 1e-9


def test_top_via_landings():
    layout = fresh()
    cell = mim.top_via(layout)
    dbu = layout.dbu
    via = region(layout, cell, "TopVia2")
    lower, upper = region(layout, cell, "TopMetal1"), region(layout, cell, "TopMetal2")
    assert via.count() == 1
    assert via.bbox().width() == round(kit.rule("TV2_a") / dbu)
    assert via.enclosed_check(lower, round(kit.rule("TV2_c") / dbu)).is_empty()
    assert via.enclosed_check(upper, round(kit.rule("TV2_d") / dbu)).is_empty()
    assert lower.width_check(round(kit.rule("TM1_a") / dbu)).is_empty()
    assert upper.width_check(round(kit.rule("TM2_a") / dbu)).is_empty()


@pytest.mark.parametrize("columns, rows", [(3, 3), (7, 5), (10, 7)])
def test_dummy_ring_ties_both_plates_together(columns, rows):
    layout = fresh()
    side, pitch_x, pitch_y = 1.775, 3.54, 4.865
    cell = mim.dummy_ring(layout, side, side, columns, rows, pitch_x, pitch_y, mim.landing())
    units = region(layout, cell, "MIM")
    assert units.count() == 2 * (columns + rows) - 4
    assert region(layout, cell, "Metal5").merged().count() == 1
    assert region(layout, cell, "TopMetal1").merged().count() == 1
    ties = region(layout, cell, "TopVia1")
    assert ties.count() == 2 * (columns - 1) + 2 * (rows - 1)
    assert (ties & units).is_empty()
    assert (ties - region(layout, cell, "Metal5")).is_empty()


def test_dummy_ring_refuses_a_tight_pitch_or_a_small_grid():
    with pytest.raises(mim.MimError):
        mim.dummy_ring(fresh(), 1.775, 1.775, 5, 5, 2.9, 4.865, mim.landing())
    with pytest.raises(mim.MimError):
        mim.dummy_ring(fresh(), 1.775, 1.775, 2, 5, 3.54, 4.865, mim.landing())
