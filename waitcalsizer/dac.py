"""Groups, placement and drivers of capfe_dac, the 10-bit binary-weighted MIM DAC on node D."""

import math
from dataclasses import dataclass

from waitcalsizer import caps, switch_cell
from waitcalsizer.switch_cell import Device
from waitcalsizer.errors import ToolError

TOP_CELL = "capfe_dac"
BITS = 10
TOP_NET = "D"
GROUND = "VSS"
DUMMY = caps.DUMMY
TERMINATION = "t"

# group: bottom-plate net; B[9] drives group b9 through its buffer onto P9
GROUPS = tuple(f"b{bit}" for bit in reversed(range(BITS))) + (TERMINATION,)
WEIGHTS = {f"b{bit}": 2**bit for bit in range(BITS)} | {TERMINATION: 1}
BOTTOM = {f"b{bit}": f"P{bit}" for bit in range(BITS)} | {TERMINATION: "PT"}
NETS = {group: (BOTTOM[group], TOP_NET) for group in GROUPS} | {DUMMY: (GROUND, GROUND)}
INPUTS = {f"b{bit}": f"B[{bit}]" for bit in range(BITS)} | {TERMINATION: GROUND}
PORTS = ("VDD", "VSS", *(f"B[{bit}]" for bit in reversed(range(BITS))), "D")

# The groups of the least bits share the two centre rows; every other group takes whole rows.
SHARED_ROWS = 2


class DacError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class DacPlan:
    design: str
    unit_side: float  # um, square MIM
    unit_ff: float
    grid: tuple  # rows of group names, ring included, row 0 at the bottom

    @property
    def counts(self) -> dict:
        found = {group: 0 for group in GROUPS}
        for row in self.grid:
            for group in row:
                if group in found:
                    found[group] += 1
        return found

    @property
    def total_ff(self) -> float:
        return sum(self.counts.values()) * self.unit_ff


def row_order(columns: int) -> list[str | None]:
    """Groups of the whole rows from the centre outwards on one side, None for the shared centre row.

    The largest groups alternate with the smaller ones so that each spreads over the whole height."""
    whole = {group: WEIGHTS[group] // columns // 2 for group in GROUPS if WEIGHTS[group] >= 2 * columns}
    order: list[str | None] = [None]
    slots = sum(whole.values())
    remaining = dict(whole)
    for position in range(slots):
        # each group's next row goes where it lags most behind an even spread
        def lag(group):
            placed = whole[group] - remaining[group]
            return (placed + 0.5) / whole[group] - (position + 0.5) / slots

        group = min((group for group in remaining if remaining[group]), key=lambda group: (lag(group), -WEIGHTS[group]))
        order.append(group)
        remaining[group] -= 1
    return order


def shared_block(columns: int) -> list[list[str]]:
    """The two centre rows: the groups under two rows' worth, every unit mirrored through the block centre.

    Two groups have one unit each (b0 and the termination); they take the two cells nearest the centre,
    mirrored into each other, so each lies about 0.7 pitch off the centre."""
    small = [group for group in GROUPS if WEIGHTS[group] < 2 * columns]
    if sum(WEIGHTS[group] for group in small) != SHARED_ROWS * columns:
        raise DacError(f"the small groups hold {sum(WEIGHTS[group] for group in small)} units, not {SHARED_ROWS * columns}")
    cells = [(column, row) for row in range(SHARED_ROWS) for column in range(columns)]
    centre = ((columns - 1) / 2, (SHARED_ROWS - 1) / 2)
    order = sorted(cells, key=lambda cell: (math.hypot(cell[0] - centre[0], cell[1] - centre[1]), cell[1], cell[0]))
    block = {}
    singles = [group for group in small if WEIGHTS[group] == 1]
    first = order[0]
    mirror = (columns - 1 - first[0], SHARED_ROWS - 1 - first[1])
    block[first], block[mirror] = singles
    remaining = {group: WEIGHTS[group] for group in small if WEIGHTS[group] > 1}
    # largest first, nearest the centre, so that the small groups lie outside it as pairs
    turn = sorted(remaining, key=lambda group: -remaining[group])
    index = 0
    for cell in order:
        if cell in block:
            continue
        wanting = [group for group in turn if remaining[group] > 0]
        group = wanting[index % len(wanting)]
        index += 1
        mirror = (columns - 1 - cell[0], SHARED_ROWS - 1 - cell[1])
        block[cell] = block[mirror] = group
        remaining[group] -= 2
    return [[block[(column, row)] for column in range(columns)] for row in range(SHARED_ROWS)]


def place(columns: int = 32) -> tuple:
    """Rows of group names for 2**BITS units on COLUMNS columns, inside a full ring of dummies."""
    total = 2**BITS
    if columns % 2 or total % columns or (total // columns) % 2:
        raise DacError(f"{columns} columns do not split {total} units into an even number of whole rows")
    rows = total // columns
    side = row_order(columns)
    if 2 * (len(side) - 1) + SHARED_ROWS != rows:
        raise DacError(f"{columns} columns give {rows} rows, but the groups fill {2 * (len(side) - 1) + SHARED_ROWS}")
    shared = shared_block(columns)
    upper = [[group] * columns for group in side[1:]]
    inner = list(reversed(upper)) + shared + upper
    # An edge row has the ring beyond it, so its units miss the fringe to a neighbouring row's D strap and
    # come out about 0.5 % smaller. Both edge rows would fall to b9 and the step from 511 to 512 would lose
    # about 0.3 LSB, so the lowest row goes to b8 and the edge loss is shared by both sides of that step.
    # The centroids of b9 and b8 move by 1/16 and 1/8 of a pitch.
    inner[0], inner[1] = inner[1], inner[0]
    ring = [DUMMY] * (columns + 2)
    return tuple([tuple(ring)] + [tuple([DUMMY, *row, DUMMY]) for row in inner] + [tuple(ring)])


def plan(design: str, unit_side: float, columns: int = 32) -> DacPlan:
    return DacPlan(design, unit_side, caps.mim_ff(unit_side, unit_side), place(columns))


# DRIVERS

@dataclass(frozen=True)
class Drivers:
    """Every group's buffer: two HV inverters from its input to its bottom-plate net."""

    in_n: Device
    in_p: Device
    out_n: Device
    out_p: Device

    def instances(self) -> list[tuple[str, Device, dict]]:
        """Every MOS as (instance name, size, terminal nets D G S B), MSB group first."""
        rows = []
        for group in GROUPS:
            net, source = BOTTOM[group], INPUTS[group]
            inverted = f"{net}_N"
            suffix = group.upper()
            rows += [
                (f"N{suffix}1", self.in_n, {"D": inverted, "G": source, "S": GROUND, "B": GROUND}),
                (f"P{suffix}1", self.in_p, {"D": inverted, "G": source, "S": "VDD", "B": "VDD"}),
                (f"N{suffix}2", self.out_n, {"D": net, "G": inverted, "S": GROUND, "B": GROUND}),
                (f"P{suffix}2", self.out_p, {"D": net, "G": inverted, "S": "VDD", "B": "VDD"}),
            ]
        return rows


def drivers_from(sizing: dict) -> Drivers:
    """The drivers of the sizing's dac.driver entry, or capfe_switch's bottom-plate driver where it has none."""
    entry = sizing.get("dac", {}).get("driver") if isinstance(sizing, dict) else None
    if entry is None:
        return Drivers(switch_cell.DRIVER_IN_N, switch_cell.DRIVER_IN_P, switch_cell.DRIVER_OUT_N, switch_cell.DRIVER_OUT_P)
    devices = {}
    for key, model in (("in_n", switch_cell.NMOS), ("in_p", switch_cell.PMOS), ("out_n", switch_cell.NMOS), ("out_p", switch_cell.PMOS)):
        item = entry.get(key)
        if not isinstance(item, dict) or not all(isinstance(item.get(name), (int, float)) for name in ("w_um", "l_um")):
            raise DacError(f"sizing dac.driver.{key} needs w_um and l_um")
        devices[key] = switch_cell.Device(model, float(item["w_um"]), float(item["l_um"]), int(item.get("ng", 1)))
    return Drivers(**devices)
