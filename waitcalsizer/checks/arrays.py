import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from waitcalsizer import caps, dac, kit
from waitcalsizer.caps import DUMMY
from waitcalsizer.errors import ToolError

# plate nets of each array cell, group: (bottom, top)
TABLES = {"capfe_caps": caps.NETS, dac.TOP_CELL: dac.NETS}
GROUND = caps.NETS[DUMMY][0]

CENTROID_LIMIT = 1.0  # pitches
GRID_TOLERANCE = 0.02  # share of a pitch
SAME_POSITION = 0.01  # um

CONDUCTORS = ("Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "MIM", "Vmim")
STACK = (
    ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"),
    ("TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2"), ("MIM", "Vmim"), ("Vmim", "TopMetal1"),
)
LABELLED = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

RING = "dummy ring incomplete"
HOLE = "grid has a hole"
CENTROID = "centroid off centre"
UNDECIDED = "unit group undecided"
OFF_GRID = "units off grid"
NO_MIM = "no MIM found"
NO_GROUP = "no capacitor unit found"


class UnreadableInput(ToolError):
    pass


class UnknownArray(UnreadableInput):
    pass


@dataclass
class Unit:
    x: float  # um, centre of the MIM
    y: float
    bottom: str
    top: str
    array: str = "capfe_caps"  # whose net table names the groups

    @property
    def group(self) -> str | None:
        for group, nets in TABLES[self.array].items():
            if (self.bottom, self.top) == nets:
                return group
        return None


@dataclass
class Result:
    lines: list[str] = field(default_factory=list)
    reasons: list[str] = field(default_factory=list)
    worst: tuple[str, float] | None = None

    def fail(self, reason: str, line: str) -> None:
        self.lines.append(line)
        if reason not in self.reasons:
            self.reasons.append(reason)

    @property
    def passed(self) -> bool:
        return not self.reasons


# READING

def _net_name(net) -> str:
    return net.name if net is not None and net.name else ""


def read_units(gds: Path, cell_name: str) -> list[Unit]:
    """Every MIM of CELL_NAME with the nets of its plates, named by the labels in the layout."""
    path = Path(gds)
    if not path.is_file():
        raise UnreadableInput(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableInput(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise UnreadableInput(f"{path}: no cell {cell_name}")
    cell.flatten(-1, True)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in CONDUCTORS:
        regions[name] = extractor.make_layer(layout.layer(*kit.layer(name)), name)
        extractor.connect(regions[name])
    for first, second in STACK:
        extractor.connect(regions[first], regions[second])
    for name in LABELLED:
        for purpose in ("text", "pin", "drawing"):
            try:
                number = kit.layer(f"{name}.{purpose}")
            except kit.KitError:
                continue
            texts = extractor.make_text_layer(layout.layer(*number), f"{name}_{purpose}")
            extractor.connect(regions[name], texts)
    extractor.extract_netlist()

    units = []
    mims = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("MIM")))).merged()
    for polygon in mims.each():
        centre = polygon.bbox().center()
        point = db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)
        units.append(
            Unit(
                point.x, point.y,
                _net_name(extractor.probe_net(regions["Metal5"], point)),
                _net_name(extractor.probe_net(regions["MIM"], point)),
            )
        )
    return _named(path, cell_name, units)


def _named(path: Path, cell_name: str, units: list[Unit]) -> list[Unit]:
    """UNITS with the net table of CELL_NAME, or for a cell of another name the one table that names most of them."""
    if cell_name in TABLES:
        array = cell_name
    elif not units:
        return units
    else:
        named = {array: sum(replace(unit, array=array).group not in (None, DUMMY) for unit in units) for array in TABLES}
        most = max(named.values())
        best = [array for array, count in named.items() if count == most]
        if most == 0 or len(best) > 1:
            raise UnknownArray(
                f"{path}: cell {cell_name} is none of {', '.join(TABLES)}, and no one net table names its units"
            )
        array = best[0]
    return [replace(unit, array=array) for unit in units]


# GRID

def _levels(values: list[float]) -> list[float]:
    levels = []
    for value in sorted(values):
        if not levels or value - levels[-1] > SAME_POSITION:
            levels.append(value)
    return levels


def _axis(values: list[float]) -> tuple[float, float, int] | None:
    """Origin, pitch and count of the positions along one axis, or None when they are off a regular grid."""
    levels = _levels(values)
    if len(levels) == 1:
        return levels[0], 0.0, 1
    # the commonest step, so that one stray unit cannot set a finer grid
    gaps = sorted(round(second - first, 3) for first, second in zip(levels, levels[1:]))
    pitch = max(gaps, key=lambda gap: (gaps.count(gap), -gap))
    steps = [(level - levels[0]) / pitch for level in levels]
    if any(abs(step - round(step)) > GRID_TOLERANCE for step in steps):
        return None
    return levels[0], pitch, round(steps[-1]) + 1


def _index(value: float, axis: tuple[float, float, int]) -> int:
    origin, pitch, _ = axis
    return 0 if pitch == 0 else round((value - origin) / pitch)


def _describe(unit: Unit) -> str:
    return f"bottom {unit.bottom or 'unlabelled'}, top {unit.top or 'unlabelled'}"


def check(units: list[Unit]) -> Result:
    result = Result()
    if not units:
        result.fail(NO_MIM, "units: no MIM in the cell")
        return result

    columns_axis = _axis([unit.x for unit in units])
    rows_axis = _axis([unit.y for unit in units])
    if columns_axis is None or rows_axis is None:
        result.fail(OFF_GRID, "grid: the MIM centres are not on a regular grid")
        return result
    columns, rows = columns_axis[2], rows_axis[2]
    grid = {}
    for unit in units:
        position = (_index(unit.x, columns_axis), _index(unit.y, rows_axis))
        if position in grid:
            result.fail(OFF_GRID, f"grid: two MIMs at position {position}")
            return result
        grid[position] = unit
    counts = {}
    for unit in units:
        counts[unit.group] = counts.get(unit.group, 0) + 1
    summary = ", ".join(f"{group} {count}" for group, count in sorted(counts.items(), key=lambda item: str(item[0])) if group)
    result.lines.append(
        f"units: {len(units)} with the nets of {units[0].array} on a {columns} x {rows} grid, "
        f"pitch {columns_axis[1]:.3f} x {rows_axis[1]:.3f} um ({summary})"
    )

    # groups
    for position, unit in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0])):
        if unit.group is None:
            result.fail(UNDECIDED, f"unit at {position}: group undecided ({_describe(unit)})")

    # ring and holes
    if columns < 3 or rows < 3:
        result.fail(RING, f"ring: a {columns} x {rows} grid has no room for a dummy ring around an array")
    for row in range(rows):
        for column in range(columns):
            on_ring = column in (0, columns - 1) or row in (0, rows - 1)
            unit = grid.get((column, row))
            if unit is None:
                if on_ring:
                    result.fail(RING, f"ring: position ({column}, {row}) is empty")
                else:
                    result.fail(HOLE, f"grid: position ({column}, {row}) is empty")
            elif on_ring and unit.group != DUMMY:
                result.fail(RING, f"ring: position ({column}, {row}) is not a dummy on {GROUND} ({_describe(unit)})")

    # centroids, in pitches from the centre of the grid
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    offsets = {}
    for (column, row), unit in grid.items():
        if unit.group not in (None, DUMMY):
            offsets.setdefault(unit.group, []).append((column - centre[0], row - centre[1]))
    if not offsets:
        result.fail(NO_GROUP, "centroid: no capacitor unit in the array")
        return result
    distances = {}
    for group, items in sorted(offsets.items()):
        distances[group] = math.hypot(sum(item[0] for item in items) / len(items), sum(item[1] for item in items) / len(items))
    worst = max(sorted(distances), key=lambda group: distances[group])
    result.worst = (worst, distances[worst])
    line = f"centroid: worst group {worst}, {distances[worst]:.3f} pitch off centre (limit {CENTROID_LIMIT:g})"
    if distances[worst] > CENTROID_LIMIT:
        result.fail(CENTROID, line)
    else:
        result.lines.append(line)
    return result


def run(gds, cell_name: str) -> tuple[int, list[str]]:
    """Exit code and report lines: 0 pass, 1 failed check, 2 unreadable input."""
    try:
        units = read_units(Path(gds), cell_name)
    except UnknownArray as error:
        return 2, [str(error), f"array check FAIL: unknown array ({error})"]
    except UnreadableInput as error:
        return 2, [str(error), f"array check FAIL: unreadable input ({error})"]
    except kit.KitError as error:
        return 2, [str(error), f"array check FAIL: kit not readable ({error})"]
    result = check(units)
    if result.passed:
        return 0, result.lines + ["array check PASS"]
    return 1, result.lines + [f"array check FAIL: {'; '.join(result.reasons)}"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m waitcalsizer.checks.arrays",
        description="Dummy ring and common centroid of the MIM array of capfe_caps or capfe_dac in a GDS cell.",
    )
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True, help="cell to check, capfe_caps or capfe_dac")
    arguments = parser.parse_args(argv)
    code, lines = run(arguments.gds, arguments.cell)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
