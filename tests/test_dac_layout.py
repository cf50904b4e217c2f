import dataclasses
import os
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from waitcalsizer import dac, kit
from waitcalsizer.checks import arrays
from waitcalsizer.layout import dac_layout

from conftest import DESIGNS, ROOT, built_file, built_sizing

FAULTS = ROOT / "tests" / "faults"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def sized(name: str) -> tuple[dac.DacPlan, dac.Drivers]:
    """The DAC plan and drivers of the sizing that make designs wrote for NAME."""
    sizing = built_sizing(name)
    side = sizing.get("dac", {}).get("side_um")
    if isinstance(side, bool) or not isinstance(side, (int, float)):
        pytest.fail(f"build/{name}/sizing.json: dac.side_um = {side!r} is not a number, run make designs again", pytrace=False)
    return dac.plan(name, side), dac.drivers_from(sizing)


@pytest.fixture(scope="module", params=DESIGNS)
def drawn(request, tmp_path_factory):
    plan, drivers = sized(request.param)
    path = tmp_path_factory.mktemp(request.param) / "capfe_dac.gds"
    dac_layout.write(plan, drivers, path)
    layout = db.Layout()
    layout.read(str(path))
    return plan, drivers, path, layout


def redrawn(plan, drivers, path, grid):
    dac_layout.write(dataclasses.replace(plan, grid=tuple(tuple(row) for row in grid)), drivers, path)
    return arrays.run(path, dac.TOP_CELL)


# LAYOUT

def test_layout_has_one_top_cell(drawn):
    _, _, _, layout = drawn
    assert [cell.name for cell in layout.top_cells()] == [dac.TOP_CELL]


def test_every_unit_is_drawn_at_the_unit_size(drawn):
    plan, _, _, layout = drawn
    top = layout.cell(dac.TOP_CELL)
    units = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM"))))
    assert units.count() == len(plan.grid) * len(plan.grid[0]) == 34 * 34
    side = round(plan.unit_side / layout.dbu)
    for polygon in units.each():
        assert polygon.is_box() and polygon.bbox().width() == side and polygon.bbox().height() == side


def test_every_mos_of_the_driver_list_is_drawn(drawn):
    _, drivers, _, layout = drawn
    block = layout.cell(dac_layout.DRIVER_CELL)
    models = Counter()
    for instance in block.each_inst():
        name = instance.cell.name
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            if name.startswith(model):
                models[model] += 1
    assert models == Counter(device.model for _, device, _ in drivers.instances())
    assert sum(models.values()) == 44


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(drawn):
    _, _, _, layout = drawn
    top = layout.cell(dac.TOP_CELL)
    found = {}
    for metal in METALS:
        texts = top.shapes(layout.layer(*kit.layer(f"{metal}.text")))
        drawn_metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal))))
        for shape in texts.each():
            text = shape.text
            assert drawn_metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count(), text.string
            found.setdefault(text.string, []).append(metal)
    assert set(dac.PORTS) <= set(found)
    # the spines carry the bottom-plate nets by name for the array check
    assert set(found) - set(dac.PORTS) == set(dac.BOTTOM.values())


def test_own_array_check_passes(drawn):
    _, _, path, _ = drawn
    code, lines = arrays.run(path, dac.TOP_CELL)
    assert code == 0, "\n".join(lines)
    assert "centroid: worst group b0, 0.707 pitch off centre (limit 1)" in lines
    assert lines[-1] == "array check PASS"


def test_groups_are_traced_back_from_the_layout(drawn):
    plan, _, path, _ = drawn
    counts = Counter(unit.group for unit in arrays.read_units(path, dac.TOP_CELL))
    assert counts == Counter(group for row in plan.grid for group in row)
    assert counts[dac.DUMMY] == 4 * 33 and counts["b9"] == 512 and counts["t"] == 1


def test_the_command_line_passes(drawn):
    _, _, path, _ = drawn
    command = [sys.executable, "-m", "waitcalsizer.checks.arrays", str(path), "--cell", dac.TOP_CELL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "array check PASS"


# REFUSED PLANS

def test_a_grid_without_a_dummy_ring_is_refused(tmp_path):
    plan, drivers = sized("capfe90")
    grid = [list(row) for row in plan.grid]
    grid[0][5] = "b9"
    with pytest.raises(dac_layout.LayoutError, match="ring"):
        redrawn(plan, drivers, tmp_path / "broken.gds", grid)


@pytest.mark.parametrize("group", [dac.DUMMY, "cr", ""])
def test_an_inner_cell_outside_the_dac_groups_is_refused(tmp_path, group):
    plan, drivers = sized("capfe90")
    grid = [list(row) for row in plan.grid]
    grid[5][5] = group
    with pytest.raises(dac_layout.LayoutError, match="not a DAC group"):
        redrawn(plan, drivers, tmp_path / "broken.gds", grid)


def test_a_ragged_grid_is_refused(tmp_path):
    plan, drivers = sized("capfe90")
    grid = [list(row) for row in plan.grid]
    grid[7].pop()
    with pytest.raises(dac_layout.LayoutError, match="rectangle"):
        redrawn(plan, drivers, tmp_path / "broken.gds", grid)


def test_groups_mixed_in_one_row_up_to_the_metal4_tracks_under_it(tmp_path):
    # the tracks under a row set how many groups it may mix; one more group than fit is refused by name
    plan, drivers = sized("capfe90")
    needed = max(len({group for group in row[1:-1]}) for row in plan.grid)

    def mixed(count):
        grid = [list(row) for row in plan.grid]
        for column in range(1, len(grid[3]) - 1):
            grid[3][column] = dac.GROUPS[(column - 1) % count]
        return grid

    fitting = 0
    for count in range(2, len(dac.GROUPS) + 1):
        try:
            redrawn(plan, drivers, tmp_path / f"mixed{count}.gds", mixed(count))
        except dac_layout.LayoutError as error:
            assert f"{count} groups" in str(error)
            break
        fitting = count
    else:
        pytest.fail("every group fits under one row, so the refusal was never reached")
    assert fitting >= needed


def test_a_driver_list_that_is_no_inverter_chain_is_refused(tmp_path):
    plan, drivers = sized("capfe90")

    class Broken(dac.Drivers):
        def instances(self):
            rows = super().instances()
            name, device, nets = rows[0]
            return [(name, device, dict(nets, G="B[8]"))] + rows[1:]

    broken = Broken(drivers.in_n, drivers.in_p, drivers.out_n, drivers.out_p)
    with pytest.raises(dac_layout.LayoutError, match="no inverter"):
        dac_layout.write(plan, broken, tmp_path / "broken.gds")


# ARRAY CHECK ON THE DAC

@pytest.mark.parametrize("moved", ["t", "b0"])
def test_a_single_unit_one_column_out_fails_the_centroid(tmp_path, moved):
    plan, drivers = sized("capfe90")
    grid = [list(row) for row in plan.grid]
    row, column = next((r, c) for r, line in enumerate(grid) for c, group in enumerate(line) if group == moved)
    outward = column + (1 if column > (len(grid[0]) - 1) / 2 else -1)
    grid[row][column], grid[row][outward] = grid[row][outward], grid[row][column]
    code, lines = redrawn(plan, drivers, tmp_path / "moved.gds", grid)
    assert code == 1, "\n".join(lines)
    assert f"centroid: worst group {moved}, 1.581 pitch off centre (limit 1)" in lines
    assert lines[-1] == f"array check FAIL: {arrays.CENTROID}"


def test_the_dac_checked_with_the_nets_of_capfe_caps_fails(drawn, tmp_path):
    _, _, path, _ = drawn
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(dac.TOP_CELL).name = "capfe_caps"
    layout.write(str(tmp_path / "renamed.gds"))
    code, lines = arrays.run(tmp_path / "renamed.gds", "capfe_caps")
    assert code == 1
    assert lines[-1].startswith("array check FAIL:") and arrays.UNDECIDED in lines[-1]


def draw_array(path, inner: dict, cell: str) -> None:
    """A 5 x 5 MIM grid, dummies on the ring; INNER maps (column, row) to (bottom net, top net)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    side, pitch, enclosure, cut = 2.0, 4.5, kit.rule("Mim_c"), kit.rule("TV1_a")

    def box(name, left, bottom, right, upper):
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(left, bottom, right, upper))

    for column in range(5):
        for row in range(5):
            bottom, upper = inner.get((column, row), (dac.GROUND, dac.GROUND))
            x, y = column * pitch, row * pitch
            box("MIM", x, y, x + side, y + side)
            box("Metal5", x - enclosure, y - enclosure, x + side + enclosure, y + side + enclosure)
            box("Vmim", x + (side - cut) / 2, y + (side - cut) / 2, x + (side + cut) / 2, y + (side + cut) / 2)
            box("TopMetal1", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)
            for metal, net, point in (("Metal5", bottom, (x - enclosure / 2, y)), ("TopMetal1", upper, (x + 1, y + 1))):
                top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).insert(db.DText(net, db.DTrans(*point)))
    layout.write(str(path))


INNER = [(column, row) for row in range(1, 4) for column in range(1, 4)]
DAC_UNIT = dac.NETS["b9"]
CAPS_UNIT = ("BR", "X")


@pytest.mark.parametrize("dac_units, array", [(5, "capfe_dac"), (4, "capfe_caps")])
def test_a_cell_of_another_name_takes_the_table_that_names_most_units(tmp_path, dac_units, array):
    inner = {cell: DAC_UNIT if index < dac_units else CAPS_UNIT for index, cell in enumerate(INNER)}
    draw_array(tmp_path / "a.gds", inner, "array")
    code, lines = arrays.run(tmp_path / "a.gds", "array")
    assert code == 1
    assert lines[0].startswith(f"units: 25 with the nets of {array} on a 5 x 5 grid")
    assert arrays.UNDECIDED in lines[-1]


@pytest.mark.parametrize("inner", [
    pytest.param({cell: DAC_UNIT if index < 4 else CAPS_UNIT if index < 8 else ("Q", "Z") for index, cell in enumerate(INNER)}, id="tie"),
    pytest.param({cell: ("Q", "Z") for cell in INNER}, id="none"),
])
def test_a_cell_of_another_name_that_no_one_table_names_fails(tmp_path, inner):
    draw_array(tmp_path / "a.gds", inner, "array")
    code, lines = arrays.run(tmp_path / "a.gds", "array")
    assert code == 2
    assert lines[-1].startswith("array check FAIL: unknown array")
    assert "cell array is none of capfe_caps, capfe_dac" in lines[-1]


def test_a_known_cell_keeps_its_own_table(tmp_path):
    # all inner units carry the nets of capfe_caps, so under the name capfe_dac every one is undecided
    draw_array(tmp_path / "a.gds", {cell: CAPS_UNIT for cell in INNER}, dac.TOP_CELL)
    code, lines = arrays.run(tmp_path / "a.gds", dac.TOP_CELL)
    assert code == 1
    assert lines[0].startswith("units: 25 with the nets of capfe_dac")
    assert sum(line.endswith(f"group undecided (bottom {CAPS_UNIT[0]}, top {CAPS_UNIT[1]})") for line in lines) == 9


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_a_garbled_dac_layout_fails(tmp_path, content):
    path = tmp_path / "capfe_dac.gds"
    path.write_bytes(content)
    code, lines = arrays.run(path, dac.TOP_CELL)
    assert code == 2
    assert lines[-1].startswith("array check FAIL: unreadable input")


def test_a_missing_sizing_entry_fails_the_tests(monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "built_sizing", lambda name: {"capacitance": {"cc_ff": 10.0}})
    with pytest.raises(pytest.fail.Exception, match="dac.side_um"):
        sized("capfe90")


# PLANTED FAULTS

@pytest.mark.parametrize("name", DESIGNS)
@pytest.mark.parametrize(
    "patch, reason",
    [
        pytest.param("dac_no_ring.patch", arrays.RING, id="no_ring"),
        pytest.param("dac_centroid.patch", arrays.CENTROID, id="centroid"),
    ],
)
def test_planted_fault_fails_the_array_check(tmp_path, name, patch, reason):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    sizing = built_file(name, "sizing.json")
    copy = tmp_path / "repository"
    shutil.copytree(ROOT / "waitcalsizer", copy / "waitcalsizer", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True, timeout=60
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    layout = f"build/{name}/capfe_dac.gds"
    script = (
        "import json, waitcalsizer\n"
        "from pathlib import Path\n"
        "from waitcalsizer import dac\n"
        "from waitcalsizer.layout import dac_layout\n"
        "assert Path(waitcalsizer.__file__).resolve().is_relative_to(Path.cwd().resolve()), waitcalsizer.__file__\n"
        f"sizing = json.loads(Path({str(sizing)!r}).read_text())\n"
        f"plan = dac.plan({name!r}, sizing['dac']['side_um'])\n"
        f"dac_layout.write(plan, dac.drivers_from(sizing), {layout!r})\n"
    )
    environment = dict(os.environ, PYTHONPATH=str(copy))
    drawn = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, env=environment, timeout=300)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr

    checked = subprocess.run(
        [sys.executable, "-m", "waitcalsizer.checks.arrays", layout, "--cell", dac.TOP_CELL],
        cwd=copy, capture_output=True, text=True, env=environment, timeout=300,
    )
    assert checked.returncode == 1, checked.stdout + checked.stderr
    last = checked.stdout.splitlines()[-1]
    assert last.startswith("array check FAIL:") and reason in last, checked.stdout
