import dataclasses
import shutil

import klayout.db as db
import pytest

from waitcalsizer import caps, inputs, kit
from waitcalsizer.caps import DUMMY, NETS
from waitcalsizer.checks import arrays
from waitcalsizer.layout import caps_layout

import conftest
from conftest import DESIGNS, ROOT, built_sizing, sized_plan

PORTS = ("X", "BR", "BS", "D", "VSS")
AREA_BUDGET = 3000.0  # um2, the array's share of the capfe area


@pytest.fixture
def drawn(caps_plan, tmp_path):
    path = tmp_path / f"{caps_plan.design}.gds"
    caps_layout.write(caps_plan, path)
    layout = db.Layout()
    layout.read(str(path))
    return caps_plan, path, layout


def test_plan_keeps_the_values(caps_plan):
    design = inputs.load(ROOT / "designs" / f"{caps_plan.design}.toml")
    assert caps_plan.values_ff["cr"] == pytest.approx(design.cr, rel=caps.VALUE_TOLERANCE)
    assert caps_plan.values_ff["cs"] == pytest.approx(design.cs, rel=caps.VALUE_TOLERANCE)
    assert caps_plan.unit_ff == pytest.approx(caps.mim_ff(caps_plan.unit_side, caps_plan.unit_side))


@pytest.mark.parametrize("name", DESIGNS)
def test_plan_is_the_one_in_the_sizing(name):
    drawn = built_sizing(name)["caps"]
    plan = sized_plan(name)
    assert plan.counts == drawn["counts"]
    assert plan.unit_side == drawn["unit_side_um"]
    assert plan.unit_ff == pytest.approx(drawn["unit_ff"])


@pytest.mark.parametrize("case", [None, "garbled.json", "list.json", "text_value.json"])
def test_missing_or_garbled_sizing_fails_the_tests(tmp_path, monkeypatch, case):
    monkeypatch.setattr(conftest, "ROOT", tmp_path)
    if case is not None:
        (tmp_path / "build" / "capfe90").mkdir(parents=True)
        shutil.copy(ROOT / "tests" / "cases" / "sizing" / case, tmp_path / "build" / "capfe90" / "sizing.json")
    with pytest.raises(pytest.fail.Exception, match="run make designs"):
        built_sizing("capfe90")


def test_plan_refuses_a_unit_under_the_kit_minimum():
    design = inputs.load(ROOT / "designs" / "capfe26.toml")
    with pytest.raises(caps.PlacementError, match="MIM"):
        caps.plan(design, 4.2, 40)


def test_layout_has_the_top_cell_and_every_unit(drawn):
    plan, _, layout = drawn
    top = layout.cell(caps_layout.TOP_CELL)
    assert top is not None
    units = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM"))))
    assert units.count() == len(plan.grid) * len(plan.grid[0])
    side = round(plan.unit_side / layout.dbu)
    for polygon in units.each():
        assert polygon.is_box() and polygon.bbox().width() == side and polygon.bbox().height() == side


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(drawn):
    _, _, layout = drawn
    top = layout.cell(caps_layout.TOP_CELL)
    found = {}
    for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        texts = top.shapes(layout.layer(*kit.layer(f"{metal}.text")))
        drawn_metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal))))
        for shape in texts.each():
            text = shape.text
            assert drawn_metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count(), text.string
            found.setdefault(text.string, []).append(metal)
    assert sorted(found) == sorted(PORTS)
    assert all(len(metals) == 1 for metals in found.values())


def test_own_array_check_passes(drawn):
    _, path, _ = drawn
    code, lines = arrays.run(path, caps_layout.TOP_CELL)
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "array check PASS"


def test_array_fits_its_area_budget(caps_plan):
    assert caps_layout.floorplan(caps_plan).outline.area() <= AREA_BUDGET


def test_groups_are_traced_back_from_the_layout(drawn):
    plan, path, _ = drawn
    units = arrays.read_units(path, caps_layout.TOP_CELL)
    counts = {}
    for unit in units:
        counts[unit.group] = counts.get(unit.group, 0) + 1
    expected = {group: sum(row.count(group) for row in plan.grid) for group in (*plan.counts, DUMMY)}
    assert counts == expected
    assert {(unit.bottom, unit.top) for unit in units} == {NETS[group] for group in expected}


def test_a_grid_without_a_dummy_ring_is_refused(caps_plan, tmp_path):
    grid = [list(row) for row in caps_plan.grid]
    grid[0][1] = "cr"
    broken = dataclasses.replace(caps_plan, grid=tuple(tuple(row) for row in grid))
    with pytest.raises(caps_layout.LayoutError, match="ring"):
        caps_layout.write(broken, tmp_path / "broken.gds")


def test_an_isolated_dummy_is_refused(caps_plan, tmp_path):
    grid = [list(row) for row in caps_plan.grid]
    middle = (len(grid) // 2, len(grid[0]) // 2)
    grid[middle[0]][middle[1]] = DUMMY
    for row, column in ((middle[0] + 1, middle[1]), (middle[0] - 1, middle[1]), (middle[0], middle[1] + 1), (middle[0], middle[1] - 1)):
        if grid[row][column] == DUMMY:
            grid[row][column] = "cr"
    broken = dataclasses.replace(caps_plan, grid=tuple(tuple(row) for row in grid))
    with pytest.raises(caps_layout.LayoutError, match="no path to the ring"):
        caps_layout.write(broken, tmp_path / "broken.gds")
