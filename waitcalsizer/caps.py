"""Unit choice and common-centroid placement of the capfe_caps array (Cr, Cs and C_C)."""

import math
from dataclasses import dataclass

from waitcalsizer import kit
from waitcalsizer.inputs import Design
from waitcalsizer.layout import mim
from waitcalsizer.errors import ToolError

GROUPS = ("cr", "cs", "cc")
DUMMY = "d"
VALUE_TOLERANCE = 0.01  # drawn Cr and Cs against the design

# group: (bottom-plate net, top-plate net)
NETS = {"cr": ("BR", "X"), "cs": ("BS", "X"), "cc": ("D", "X"), DUMMY: ("VSS", "VSS")}
PORTS = ("X", "BR", "BS", "D", "VSS")


class PlacementError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class CapsPlan:
    design: str
    unit_side: float  # um, square MIM
    unit_ff: float
    counts: dict
    grid: tuple  # rows of group names, ring included, row 0 at the bottom

    @property
    def values_ff(self) -> dict:
        return {group: count * self.unit_ff for group, count in self.counts.items()}


def _si(text) -> float:
    if isinstance(text, (int, float)):
        return float(text)
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def mim_density() -> tuple[float, float]:
    """cap_cmim area term in fF/um2 and perimeter term in fF/um, from the kit's techParams (F/m2, F/m)."""
    return _si(kit.rule("cmim_caspec")) * 1e3, _si(kit.rule("cmim_cpspec")) * 1e9


def mim_ff(width: float, length: float) -> float:
    area, perimeter = mim_density()
    return area * width * length + perimeter * 2 * (width + length)


def side_for(unit_ff: float) -> float:
    """Side in um of a square MIM of UNIT_FF, on the kit's grid."""
    area, perimeter = mim_density()
    side = (-4 * perimeter + math.sqrt((4 * perimeter) ** 2 + 4 * area * unit_ff)) / (2 * area)
    grid = kit.rule("grid")
    return round(round(side / grid) * grid, 6)


def _exposure(assignment: dict, columns: int, rows: int, group: str) -> float:
    """Capacitor units beside the units of GROUP in their rows, per unit.

    The top plates are strapped along the rows, and every strap passes over the bottom plates of the two
    units it joins, so a unit at the end of a row run picks up less of that coupling than one inside it."""
    cells = [cell for cell, name in assignment.items() if name == group]
    if not cells:
        return 0.0
    beside = 0
    for column, row in cells:
        for other in ((column - 1, row), (column + 1, row)):
            beside += assignment.get(other, DUMMY) != DUMMY
    return beside / len(cells)


def _balance(assignment: dict, columns: int, rows: int) -> None:
    """Exchange mirrored pairs of Cr and Cs until both see the same row neighbours; centroids stay put."""
    first, second = "cr", "cs"

    def pairs(group):
        found = []
        for cell, name in sorted(assignment.items(), key=lambda item: (item[0][1], item[0][0])):
            mirror = (columns - 1 - cell[0], rows - 1 - cell[1])
            if name == group and cell < mirror:
                found.append((cell, mirror))
        return found

    def imbalance():
        return abs(_exposure(assignment, columns, rows, first) - _exposure(assignment, columns, rows, second))

    for _ in range(columns * rows):
        best, choice = imbalance(), None
        for pair_first in pairs(first):
            for pair_second in pairs(second):
                for cell in pair_first:
                    assignment[cell] = second
                for cell in pair_second:
                    assignment[cell] = first
                trial = imbalance()
                for cell in pair_first:
                    assignment[cell] = first
                for cell in pair_second:
                    assignment[cell] = second
                if trial < best - 1e-9:
                    best, choice = trial, (pair_first, pair_second)
        if choice is None:
            return
        for cell in choice[0]:
            assignment[cell] = second
        for cell in choice[1]:
            assignment[cell] = first


def place(counts: dict) -> tuple:
    """Rows of group names: every group point-symmetric about the centre, inside a full ring of dummies."""
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PlacementError(f"only one group may have an odd count, not {', '.join(odd)}")
    total = sum(counts.values())
    shapes = [(width, height) for height in range(1, 64) for width in range(height, 2 * height + 1)]
    shapes = [shape for shape in shapes if shape[0] * shape[1] >= total and (shape[0] % 2 and shape[1] % 2) == bool(odd)]
    columns, rows = min(shapes, key=lambda shape: (shape[0] * shape[1], shape[0] - shape[1]), default=(0, 0))
    if not columns:
        raise PlacementError(f"no grid found for {total} units")

    # pairs of cells mirrored through the centre, nearest first
    cells = [(column, row) for row in range(rows) for column in range(columns)]
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    order = sorted(cells, key=lambda cell: (math.hypot(cell[0] - centre[0], cell[1] - centre[1]), cell[1], cell[0]))
    assignment = {}
    if odd:
        middle = (columns // 2, rows // 2)
        assignment[middle] = odd[0]
    remaining = {group: count - (1 if group in odd else 0) for group, count in counts.items()}
    turn = sorted(remaining, key=lambda group: remaining[group])
    index = 0
    for cell in order:
        if cell in assignment:
            continue
        mirror = (columns - 1 - cell[0], rows - 1 - cell[1])
        wanting = [group for group in turn if remaining[group] > 0]
        if not wanting:
            group = DUMMY
        else:
            group = wanting[index % len(wanting)]
            index += 1
            remaining[group] -= 2
        assignment[cell] = group
        assignment[mirror] = group

    _balance(assignment, columns, rows)
    inner = [[assignment[(column, row)] for column in range(columns)] for row in range(rows)]
    ring = [DUMMY] * (columns + 2)
    return tuple([tuple(ring)] + [tuple([DUMMY] + row + [DUMMY]) for row in inner] + [tuple(ring)])


def plan(design: Design, cc_ff: float, units_cr: int) -> CapsPlan:
    """Square units of Cr / UNITS_CR on the kit's grid, and as many for Cs and C_C; the values stay within 1 %."""
    if not isinstance(units_cr, int) or units_cr < 1:
        raise PlacementError(f"{design.name}: Cr needs at least one unit, not {units_cr!r}")
    unit_ff = design.cr / units_cr
    side = side_for(unit_ff)
    try:
        mim.check_size(side, side)
    except mim.MimError as error:
        raise PlacementError(f"{design.name}: {units_cr} units for {design.cr:g} fF: {error}") from None
    unit_ff = mim_ff(side, side)
    # C_C is rounded up, so the DAC's span at X is never short of the budget
    counts = {"cr": units_cr, "cs": round(design.cs / unit_ff), "cc": max(1, math.ceil(cc_ff / unit_ff - 1e-9))}
    for group, wanted in (("cr", design.cr), ("cs", design.cs)):
        drawn = counts[group] * unit_ff
        if abs(drawn - wanted) > VALUE_TOLERANCE * wanted:
            raise PlacementError(
                f"{design.name}: {counts[group]} units of {unit_ff:.4f} fF give {drawn:.3f} fF for {group}, not {wanted:g} fF"
            )
    return CapsPlan(design.name, side, unit_ff, counts, place(counts))


CC_EXCESS = 0.10  # C_C drawn above its sizing, as a share, before a finer unit is taken


def choose(design: Design, cc_ff: float) -> CapsPlan:
    """The coarsest plan, with an even count of units for Cr, whose C_C is at most CC_EXCESS above CC_FF."""
    if not cc_ff > 0:
        raise PlacementError(f"{design.name}: C_C must be above zero, not {cc_ff!r}")
    plans = []
    for units_cr in range(2, 81, 2):
        try:
            candidate = plan(design, cc_ff, units_cr)
        except PlacementError:
            continue
        excess = candidate.values_ff["cc"] / cc_ff - 1
        if excess <= CC_EXCESS:
            return candidate
        plans.append((excess, units_cr, candidate))
    if not plans:
        raise PlacementError(f"{design.name}: no legal unit for Cr {design.cr:g} fF and C_C {cc_ff:g} fF")
    return min(plans, key=lambda entry: entry[:2])[2]
