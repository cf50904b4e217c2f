import os
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from waitcalsizer import kit
from waitcalsizer.caps import DUMMY, NETS
from waitcalsizer.checks import arrays

from conftest import DESIGNS, ROOT, built_file, built_sizing

FAULTS = ROOT / "tests" / "faults"
PITCH = (4.0, 5.0)  # um
SIDE = 2.0  # um
CELL = "array"


# CASE GENERATOR

def draw(path, units: dict, cell: str = CELL) -> None:
    """A plain MIM array: UNITS maps (column, row) to (bottom net, top net); a None net draws no label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(left, bottom, right, top_edge))

    def label(name, text, x, y):
        top.shapes(layout.layer(*kit.layer(f"{name}.text"))).insert(db.DText(text, db.DTrans(x, y)))

    enclosure, cut = kit.rule("Mim_c"), kit.rule("TV1_a")
    for (column, row), (bottom, upper) in units.items():
        x, y = column * PITCH[0], row * PITCH[1]
        box("MIM", x, y, x + SIDE, y + SIDE)
        box("Metal5", x - enclosure, y - enclosure, x + SIDE + enclosure, y + SIDE + enclosure)
        box("Vmim", x + (SIDE - cut) / 2, y + (SIDE - cut) / 2, x + (SIDE + cut) / 2, y + (SIDE + cut) / 2)
        box("TopMetal1", x + 0.1, y + 0.1, x + SIDE - 0.1, y + SIDE - 0.1)
        if bottom:
            label("Metal5", bottom, x - enclosure / 2, y - enclosure / 2)
        if upper:
            label("TopMetal1", upper, x + SIDE / 2, y + SIDE / 2)
    layout.write(str(path))


def array(columns: int, rows: int, groups: dict) -> dict:
    """Ring of dummies around an inner grid; GROUPS maps inner cells to groups, the rest are Cs."""
    units = {}
    for row in range(rows):
        for column in range(columns):
            on_ring = column in (0, columns - 1) or row in (0, rows - 1)
            units[(column, row)] = NETS[DUMMY if on_ring else groups.get((column, row), "cs")]
    return units


def shifted(moves: dict) -> dict:
    """Cr on a 5 x 5 block around the centre of a 15 x 7 grid, with some cells moved right."""
    block = {(column, row) for column in range(5, 10) for row in range(1, 6)}
    for source, target in moves.items():
        block.remove(source)
        block.add(target)
    return {cell: "cr" for cell in block}


BLOCK_MOVES = {(5, 1): (10, 1), (5, 2): (10, 2), (5, 4): (10, 4), (5, 5): (10, 5)}
JUST_OVER = shifted({**BLOCK_MOVES, (5, 3): (11, 3)})  # 26 / 25 = 1.04 pitch
JUST_UNDER = shifted({**BLOCK_MOVES, (6, 3): (10, 3)})  # 24 / 25 = 0.96 pitch
ON_LIMIT = shifted({**BLOCK_MOVES, (5, 3): (10, 3)})  # 25 / 25 = 1 pitch


def run(path, cell=CELL):
    return arrays.run(path, cell)


# CENTROID

def test_centroid_just_over_one_pitch_fails(tmp_path):
    draw(tmp_path / "a.gds", array(15, 7, JUST_OVER))
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert "centroid: worst group cr, 1.040 pitch off centre" in "\n".join(lines)
    assert lines[-1] == f"array check FAIL: {arrays.CENTROID}"


@pytest.mark.parametrize("groups, distance", [(JUST_UNDER, "0.960"), (ON_LIMIT, "1.000")])
def test_centroid_within_one_pitch_passes(tmp_path, groups, distance):
    draw(tmp_path / "a.gds", array(15, 7, groups))
    code, lines = run(tmp_path / "a.gds")
    assert code == 0, "\n".join(lines)
    assert f"centroid: worst group cr, {distance} pitch" in "\n".join(lines)
    assert lines[-1] == "array check PASS"


@pytest.mark.parametrize("first, second", [("cr", "cs"), ("cs", "cr")])
def test_the_worse_of_two_groups_is_reported(tmp_path, first, second):
    # the moved block is 1.04 pitch off, the rest of the inner grid 26 / 40 = 0.65 pitch the other way
    groups = {cell: first for cell in JUST_OVER}
    units = array(15, 7, {})
    for cell in units:
        if units[cell] != NETS[DUMMY]:
            units[cell] = NETS[groups.get(cell, second)]
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert f"centroid: worst group {first}, 1.040 pitch off centre" in "\n".join(lines)


def test_a_centred_third_group_does_not_hide_the_worst(tmp_path):
    groups = dict(JUST_UNDER)
    groups[(2, 3)] = groups[(12, 3)] = "cc"
    draw(tmp_path / "a.gds", array(15, 7, groups))
    result = arrays.check(arrays.read_units(tmp_path / "a.gds", CELL))
    assert result.worst[0] == "cr" and result.worst[1] == pytest.approx(0.96, abs=0.02)


# RING AND HOLES

def test_complete_ring_passes(tmp_path):
    draw(tmp_path / "a.gds", array(7, 5, {(3, 2): "cc"}))
    code, lines = run(tmp_path / "a.gds")
    assert code == 0, "\n".join(lines)


@pytest.mark.parametrize("missing", [(0, 2), (3, 0), (6, 4)])
def test_ring_missing_one_unit_fails(tmp_path, missing):
    units = array(7, 5, {})
    del units[missing]
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert f"ring: position {missing} is empty" in lines
    assert lines[-1] == f"array check FAIL: {arrays.RING}"


def test_ring_unit_on_a_signal_fails(tmp_path):
    units = array(7, 5, {})
    units[(0, 2)] = ("VSS", "X")
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert arrays.RING in lines[-1]


def test_grid_with_a_hole_fails(tmp_path):
    units = array(7, 5, {})
    del units[(2, 2)]
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert "grid: position (2, 2) is empty" in lines
    assert arrays.HOLE in lines[-1]


def test_array_without_any_ring_fails(tmp_path):
    units = {(column, row): NETS["cr" if (column + row) % 2 else "cs"] for column in range(4) for row in range(3)}
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert arrays.RING in lines[-1]


# UNDECIDED AND UNREADABLE

def test_unit_without_a_bottom_label_is_undecided(tmp_path):
    units = array(7, 5, {})
    units[(2, 2)] = (None, "X")
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert arrays.UNDECIDED in lines[-1]


def test_unit_with_a_wrong_top_net_is_undecided(tmp_path):
    units = array(7, 5, {})
    units[(2, 2)] = ("BR", "VSS")
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert arrays.UNDECIDED in lines[-1]


def test_bottom_plate_with_two_port_labels_is_undecided(tmp_path):
    path = tmp_path / "a.gds"
    draw(path, array(7, 5, {}))
    layout = db.Layout()
    layout.read(str(path))
    shorted = db.DText(NETS["cr"][0], db.DTrans(2 * PITCH[0] + SIDE / 2, 2 * PITCH[1] - kit.rule("Mim_c") / 2))
    layout.cell(CELL).shapes(layout.layer(*kit.layer("Metal5.text"))).insert(shorted)
    layout.write(str(path))
    code, lines = run(path)
    assert code == 1
    assert arrays.UNDECIDED in lines[-1]


def test_cell_without_mim_fails(tmp_path):
    draw(tmp_path / "a.gds", {})
    code, lines = run(tmp_path / "a.gds")
    assert code == 1
    assert lines[-1] == f"array check FAIL: {arrays.NO_MIM}"


def test_units_off_a_regular_grid_fail(tmp_path):
    units = array(7, 5, {})
    layout_path = tmp_path / "a.gds"
    draw(layout_path, units)
    layout = db.Layout()
    layout.read(str(layout_path))
    cell = layout.cell(CELL)
    cell.shapes(layout.layer(*kit.layer("MIM"))).insert(db.DBox(9.0, 30.0, 11.0, 32.0))
    layout.write(str(layout_path))
    code, lines = run(layout_path)
    assert code == 1
    assert arrays.OFF_GRID in lines[-1]


@pytest.mark.parametrize("axis", ["column", "row"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_unit_displaced_near_the_grid_tolerance(tmp_path, axis, sign, share, passes):
    # a fractional column or row in draw() moves the unit off its grid point
    assert arrays.GRID_TOLERANCE == 0.02
    units = array(7, 5, {})
    moved = (3 + sign * share, 2) if axis == "column" else (3, 2 + sign * share)
    units[moved] = units.pop((3, 2))
    draw(tmp_path / "a.gds", units)
    code, lines = run(tmp_path / "a.gds")
    if passes:
        assert code == 0, "\n".join(lines)
        assert lines[-1] == "array check PASS"
    else:
        assert code == 1, "\n".join(lines)
        assert lines[-1] == f"array check FAIL: {arrays.OFF_GRID}"


def test_missing_file_fails(tmp_path):
    code, lines = run(tmp_path / "none.gds")
    assert code == 2
    assert lines[-1].startswith("array check FAIL: unreadable input")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", None])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "a.gds"
    if content is None:
        draw(tmp_path / "whole.gds", array(7, 5, {}))
        content = (tmp_path / "whole.gds").read_bytes()[:400]
    path.write_bytes(content)
    code, lines = run(path)
    assert code == 2
    assert lines[-1].startswith("array check FAIL: unreadable input")


def test_missing_cell_fails(tmp_path):
    draw(tmp_path / "a.gds", array(7, 5, {}))
    code, lines = run(tmp_path / "a.gds", "capfe_caps")
    assert code == 2
    assert "no cell capfe_caps" in lines[-1]


def test_command_line(tmp_path):
    draw(tmp_path / "a.gds", array(7, 5, {}))
    command = [sys.executable, "-m", "waitcalsizer.checks.arrays", str(tmp_path / "a.gds"), "--cell", CELL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "array check PASS"
    result = subprocess.run(command[:-1] + ["nocell"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("array check FAIL")


# ARRAYS THAT MAKE DREW

@pytest.mark.parametrize("name", DESIGNS)
def test_array_check_passes_on_the_built_layout(name):
    path = built_file(name, "capfe_caps.gds")
    code, lines = run(path, "capfe_caps")
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "array check PASS"


@pytest.mark.parametrize("name", DESIGNS)
def test_built_layout_has_the_counts_of_the_sizing(name):
    counts = built_sizing(name)["caps"]["counts"]
    units = arrays.read_units(built_file(name, "capfe_caps.gds"), "capfe_caps")
    drawn = Counter(unit.group for unit in units if unit.group != DUMMY)
    assert dict(drawn) == counts


# PLANTED FAULTS

@pytest.mark.parametrize("name", DESIGNS)
@pytest.mark.parametrize(
    "patch, reason",
    [
        pytest.param("caps_no_ring.patch", arrays.RING, id="no_ring"),
        pytest.param("caps_centroid.patch", arrays.CENTROID, id="centroid"),
    ],
)
def test_planted_fault_fails_the_array_check(tmp_path, name, patch, reason):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    cc_ff = built_sizing(name)["capacitance"]["cc_ff"]
    copy = tmp_path / "repository"
    shutil.copytree(ROOT / "waitcalsizer", copy / "waitcalsizer", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    applied = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True, timeout=60
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # plan as waitcalsizer size does
    layout = f"build/{name}/capfe_caps.gds"
    script = (
        "import sys, waitcalsizer\n"
        "from pathlib import Path\n"
        "from waitcalsizer import caps, inputs\n"
        "from waitcalsizer.layout import caps_layout\n"
        "assert Path(waitcalsizer.__file__).resolve().is_relative_to(Path.cwd().resolve()), waitcalsizer.__file__\n"
        f"plan = caps.choose(inputs.load('designs/{name}.toml'), {cc_ff!r})\n"
        f"caps_layout.write(plan, '{layout}')\n"
    )
    environment = dict(os.environ, PYTHONPATH=str(copy))
    drawn = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, env=environment, timeout=300)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr

    checked = subprocess.run(
        [sys.executable, "-m", "waitcalsizer.checks.arrays", layout, "--cell", "capfe_caps"],
        cwd=copy, capture_output=True, text=True, env=environment, timeout=300,
    )
    assert checked.returncode == 1, checked.stdout + checked.stderr
    last = checked.stdout.splitlines()[-1]
    assert last.startswith("array check FAIL:") and reason in last, checked.stdout
