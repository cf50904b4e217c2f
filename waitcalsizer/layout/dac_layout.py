from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.dac import BOTTOM, DUMMY, GROUND, GROUPS, TOP_CELL, TOP_NET, DacError, DacPlan, Drivers
from waitcalsizer.layout import mim, mos, routing
from waitcalsizer.layout.canvas import via4_to_mim, write_gds
from waitcalsizer.layout.caps_layout import Floorplan, column_pitch
from waitcalsizer.layout.guard import guard_ring, least_gap
from waitcalsizer.layout.mim import snap

DRIVER_CELL = f"{TOP_CELL}_drivers"


class LayoutError(DacError):
    pass


# RULE DISTANCES

def _via() -> float:
    return kit.rule("Vn_a")


def _endcap() -> float:
    return kit.rule("Mn_c1")


def _track_pitch() -> float:
    return max(routing.wire() + kit.rule("Mn_b"), _via() + kit.rule("Vn_b"))


def _stub_half() -> float:
    """Half the side of the TopMetal2 square over a TopVia2."""
    return snap(max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")) / 2, up=True)


def _down(value: float) -> float:
    return -snap(-value, up=True)


def _square(x: float, y: float, size: float) -> db.DBox:
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    return db.DBox(left, bottom, snap(left + size), snap(bottom + size))


def floorplan(plan: DacPlan) -> Floorplan:
    side = plan.unit_side
    plate, pitch_x = column_pitch(side)
    enclosure = kit.rule("Mim_c")
    wide_space = max(kit.rule("Mn_b"), kit.rule("Mn_e"))
    # gap under a row: one row of Via4 clear of the MIMs above and below, the tab end and the plate below
    gap = max(
        via4_to_mim() + _via() + _endcap() + kit.rule("Mn_b") + enclosure,
        2 * via4_to_mim() + _via(),
    )
    pitch_y = max(
        side + gap,
        plate.height() + kit.rule("TM1_b"),
        side + 2 * enclosure + wide_space,
        2 * _stub_half() + kit.rule("TM2_b"),  # TopMetal2 stubs of neighbouring rows
    )
    rows, columns = len(plan.grid), len(plan.grid[0])
    return Floorplan(side, plate, snap(pitch_x, up=True), snap(pitch_y, up=True), columns, rows)


# GRID CHECKS

def _check_grid(plan: DacPlan) -> None:
    rows = len(plan.grid)
    columns = len(plan.grid[0]) if rows else 0
    if rows < 3 or columns < 3 or any(len(row) != columns for row in plan.grid):
        raise LayoutError(f"{plan.design}: the DAC grid must be a rectangle of at least 3 x 3 cells")
    for row_index, row in enumerate(plan.grid):
        for column_index, group in enumerate(row):
            on_ring = row_index in (0, rows - 1) or column_index in (0, columns - 1)
            if on_ring and group != DUMMY:
                raise LayoutError(f"{plan.design}: the outer ring of the DAC grid must be all dummies")
            if not on_ring and group is not None and group not in GROUPS:
                raise LayoutError(f"{plan.design}: cell ({column_index}, {row_index}) holds {group!r}, not a DAC group")


# SPINES AND TIES

def _gap_x(frame: Floorplan, gap: int) -> float:
    """Middle of the column gap right of column GAP."""
    return snap(gap * frame.pitch_x + (frame.side + frame.pitch_x) / 2)


def _spine_gaps(frame: Floorplan) -> dict[str, int]:
    """Column gap of each group's Metal3 spine, spread evenly and symmetric about the array centre."""
    gaps = frame.columns - 1
    step = gaps // len(GROUPS)
    if step < 2:
        raise LayoutError(f"{frame.columns} columns leave no room for {len(GROUPS)} spines and their VSS ties")
    first = (gaps - step * (len(GROUPS) - 1) - 1) // 2
    return {group: first + index * step for index, group in enumerate(GROUPS)}


def _gap_y(frame: Floorplan, row: int) -> float:
    """Centre of the Via4 row in the gap under ROW."""
    _, y = frame.origin(0, row)
    return snap(y - via4_to_mim() - _via() / 2, up=False)


# TOP PLATES

def _top_plates(canvas: routing.RoutingCanvas, frame: Floorplan) -> None:
    """TopMetal1 along each row, TopVia2 at its right end, TopMetal2 to a spine over the right ring column."""
    layout = canvas.layout
    half = _stub_half()
    spine_x = snap(frame.plate_at(frame.columns - 1, 0).center().x)
    heights = []
    for row in range(1, frame.rows - 1):
        cells = [(column, row) for column in range(1, frame.columns - 1)]
        for first, second in zip(cells, cells[1:]):
            canvas.box("TopMetal1", frame.plate_at(*first) + frame.plate_at(*second))
        centre = frame.plate_at(*cells[-1]).center()
        x, y = snap(centre.x), snap(centre.y)
        canvas.cell.insert(db.DCellInstArray(mim.top_via(layout).cell_index(), db.DTrans(x, y)))
        canvas.box("TopMetal2", db.DBox(x - half, y - half, spine_x + half, y + half))
        heights.append(y)

    # D leaves over the top ring row between two VSS shields, each on a TopVia2 to the ring's TopMetal1
    ring_y = snap(frame.plate_at(0, frame.rows - 1).center().y)
    end = snap(frame.outline.top + kit.rule("TM2_b"), up=True)
    canvas.box("TopMetal2", db.DBox(spine_x - half, min(heights) - half, spine_x + half, end))
    canvas.label("TopMetal2", TOP_NET, db.DPoint(spine_x, end - half))
    offset = 2 * half + kit.rule("TM2_b")
    corner = frame.plate_at(frame.columns - 1, frame.rows - 1)
    landing = snap(mim.landing() / 2, up=True)
    canvas.box("TopMetal1", db.DBox(corner.left, corner.bottom, spine_x + offset + landing, corner.top))
    for x in (spine_x - offset, spine_x + offset):
        canvas.cell.insert(db.DCellInstArray(mim.top_via(layout).cell_index(), db.DTrans(x, ring_y)))
        canvas.box("TopMetal2", db.DBox(x - half, ring_y - half, x + half, end))


# BOTTOM PLATES

def _bottom_plates(canvas: routing.RoutingCanvas, frame: Floorplan, grid, spine_x: dict[str, float]) -> dict[str, float]:
    """Tabs, Via4 and Metal4 tracks of every row; returns the highest Via3 on each spine."""
    via, wire, endcap = _via(), routing.wire(), _endcap()
    tab = via + 2 * endcap
    pad = routing.pad()
    reach = {}

    def track(net: str, y: float, xs: list[float]) -> None:
        xs = xs + [spine_x[net]]
        left, right = snap(min(xs) - via / 2 - endcap), snap(max(xs) + via / 2 + endcap)
        canvas.box("Metal4", db.DBox(left, snap(y - wire / 2), right, snap(y + wire / 2)))
        canvas.box("Via3", _square(spine_x[net], y, via))
        reach[net] = max(reach.get(net, y), y)

    for row in range(1, frame.rows - 1):
        y = _gap_y(frame, row)
        centres = {}
        for column in range(1, frame.columns - 1):
            if grid[row][column] is None:
                continue
            x0, y0 = frame.origin(column, row)
            x = snap(x0 + frame.side / 2)
            left = snap(x - tab / 2)
            canvas.box("Metal5", db.DBox(left, snap(y - via / 2 - endcap), left + tab, y0 - kit.rule("Mim_c") / 2))
            canvas.box("Via4", _square(x, y, via))
            centres.setdefault(BOTTOM[grid[row][column]], []).append(x)

        if len(centres) == 1:
            net, xs = next(iter(centres.items()))
            track(net, y, xs)
            continue

        # Mixed row: each unit climbs on Metal3 from its Via4 to its own net's Metal4 track under the row.
        first = snap(y + pad / 2 + kit.rule("Mn_b") + wire / 2, up=True)
        levels = {net: snap(first + index * _track_pitch(), up=True) for index, net in enumerate(centres)}
        ceiling = y + frame.pitch_y - pad / 2 - kit.rule("Mn_b") - wire / 2
        if max(levels.values()) > ceiling + 1e-9:
            raise LayoutError(f"row {row} mixes {len(centres)} groups, more than fit under it on Metal4")
        for net, xs in centres.items():
            for x in xs:
                canvas.square("Metal4", x, y, pad)
                canvas.box("Via3", _square(x, y, via))
                canvas.box("Metal3", db.DBox(snap(x - wire / 2), snap(y - via / 2 - endcap), snap(x + wire / 2), snap(levels[net] + via / 2 + endcap)))
                canvas.box("Via3", _square(x, levels[net], via))
            track(net, levels[net], xs)
    return reach


# DRIVERS

@dataclass(frozen=True)
class _Inverter:
    nmos: tuple  # (instance name, Device, nets)
    pmos: tuple

    @property
    def gate(self) -> str:
        return self.nmos[2]["G"]

    @property
    def drain(self) -> str:
        return self.nmos[2]["D"]


def _inverters(drivers: Drivers) -> dict[str, tuple[_Inverter, _Inverter]]:
    """Each group's input and output inverter, paired by drain net from the driver list."""
    halves = {}
    for name, device, nets in drivers.instances():
        kind = "pmos" if mos.MODELS[device.model][2] else "nmos"
        found = halves.setdefault(nets["D"], {})
        if kind in found:
            raise LayoutError(f"two {kind.upper()} drive {nets['D']}")
        found[kind] = (name, device, nets)
    pairs = {}
    for drain, found in halves.items():
        if set(found) != {"nmos", "pmos"} or found["nmos"][2]["G"] != found["pmos"][2]["G"]:
            raise LayoutError(f"the drivers of {drain} are no inverter")
        pairs[drain] = _Inverter(found["nmos"], found["pmos"])
    chains = {}
    for group in GROUPS:
        second = pairs.get(BOTTOM[group])
        first = pairs.get(second.gate) if second else None
        if first is None:
            raise LayoutError(f"no two inverters drive {BOTTOM[group]}")
        chains[group] = (first, second)
    return chains


@dataclass(frozen=True)
class _Column:
    """An inverter drawn as an NMOS over a PMOS whose drains line up; edges about the NMOS origin."""

    inverter: _Inverter
    nmos: mos.Mos
    pmos: mos.Mos
    left: float
    right: float
    shift: float  # PMOS origin right of the NMOS origin

    @classmethod
    def of(cls, layout: db.Layout, inverter: _Inverter) -> "_Column":
        n_size, p_size = inverter.nmos[1], inverter.pmos[1]
        nmos = mos.draw(layout, n_size.model, n_size.w, n_size.l, n_size.ng)
        pmos = mos.draw(layout, p_size.model, p_size.w, p_size.l, p_size.ng)
        shift = _drain_x(nmos) - _drain_x(pmos)
        n_box, p_box = nmos.cell.dbbox(), pmos.cell.dbbox()
        return cls(inverter, nmos, pmos, min(n_box.left, p_box.left + shift), max(n_box.right, p_box.right + shift), shift)


def _drain_x(device: mos.Mos) -> float:
    return routing.Placed(device, db.DTrans()).local("D").x


@dataclass(frozen=True)
class DriverBlock:
    cell: db.Cell
    outputs: dict  # bottom-plate net: drain point of its output NMOS
    inputs: dict  # input port: exit point on Metal2
    vss_rail: db.DBox  # upper side of the substrate ring
    supplies: dict  # supply net: (layer, point) of its label


def driver_block(layout: db.Layout, drivers: Drivers, outputs_x: dict[str, float], ties_x: list[float]) -> DriverBlock:
    """The driver MOS in a cell of their own: NMOS in a substrate ring on top, PMOS in a well ring under them.

    Each output inverter has its drain at OUTPUTS_X of its net, and the substrate ring reaches under
    TIES_X, where it is tied up to the dummy ring."""
    if layout.cell(DRIVER_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {DRIVER_CELL}")
    cell = layout.create_cell(DRIVER_CELL)
    canvas = routing.RoutingCanvas(layout, cell)
    gap, pitch = routing.device_gap(), routing.pitch()
    chains = _inverters(drivers)

    # NMOS ROW, EACH GROUP LEFT OF ITS SPINE
    placed = {}  # instance name: routing.Placed
    pmos_at = {}  # instance name: (device, x)
    cursor = None
    for group in GROUPS:
        first, second = (_Column.of(layout, inverter) for inverter in chains[group])
        second_x = snap(outputs_x[BOTTOM[group]] - _drain_x(second.nmos))
        first_x = _down(second_x + second.left - gap - first.right)
        if cursor is not None and first_x + first.left < cursor - 1e-9:
            raise LayoutError(f"the drivers of {group} do not fit beside those of the group before")
        cursor = second_x + second.right + gap
        for column, x in ((first, first_x), (second, second_x)):
            placed[column.inverter.nmos[0]] = routing.place(canvas, column.nmos, x, 0.0, keys="GD")
            pmos_at[column.inverter.pmos[0]] = (column.pmos, snap(x + column.shift))

    # SUBSTRATE RING
    n_box = routing.union(item.bbox for item in placed.values())
    canvas.box("ThickGateOx", n_box)
    reach = routing.pad() / 2 + kit.rule("Mn_b")
    around = db.DBox(min(n_box.left, min(ties_x) - reach), n_box.bottom, max(n_box.right, max(ties_x) + reach), n_box.top)
    substrate = guard_ring(layout, around, "substrate")
    cell.insert(db.DCellInstArray(substrate.cell.cell_index(), db.DTrans()))
    lower_rail = substrate.metal[0]
    for item in placed.values():
        routing.tie(canvas, item, lower_rail)

    # CHANNEL, WELL RING AND PMOS ROW
    low = _down(substrate.outer.bottom - pitch / 2)
    ring_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    tap_edge = kit.rule("Cnt_c") - kit.rule("M1_c1")  # ring Activ beyond its Metal1
    well_top = _down(min(low - pitch / 2, substrate.outer.bottom - tap_edge - kit.rule("NW_f")))
    p_top = max(device.cell.dbbox().top for device, _ in pmos_at.values())
    ring_gap = least_gap(mos.Units(layout)) * layout.dbu
    row = _down(well_top - kit.rule("NW_e") - ring_width - ring_gap - p_top)
    for name, (device, x) in pmos_at.items():
        placed[name] = routing.place(canvas, device, x, row, keys="GD")
    p_box = routing.union(placed[name].bbox for name in pmos_at)
    canvas.box("ThickGateOx", p_box)
    well = guard_ring(layout, p_box, "well")
    cell.insert(db.DCellInstArray(well.cell.cell_index(), db.DTrans()))
    for name in pmos_at:
        routing.tie(canvas, placed[name], well.metal[0])

    # INVERTER WIRING
    exit_y = _down(well.outer.bottom - pitch)
    inputs, outputs = {}, {}
    for group in GROUPS:
        first, second = chains[group]
        for inverter in (first, second):
            for key in ("G", "D"):
                upper, lower = placed[inverter.nmos[0]].point(key), placed[inverter.pmos[0]].point(key)
                canvas.vertical(upper.x, lower.x, upper.y, lower.y)
        first_drain = placed[first.nmos[0]].point("D").x
        second_gate = placed[second.nmos[0]].point("G").x
        for x in (first_drain, second_gate):
            canvas.via("Via2", x, low)
        canvas.horizontal(low, first_drain, second_gate)

        if first.gate == first.nmos[2]["S"]:
            # the termination's input inverter has its gate on VSS, tied where the gate wire crosses the ring
            canvas.via("Via1", placed[first.nmos[0]].point("G").x, snap(lower_rail.center().y))
        else:
            gate = placed[first.pmos[0]].point("G")
            canvas.vertical(gate.x, gate.x, exit_y, gate.y)
            inputs[first.gate] = db.DPoint(gate.x, exit_y)
        outputs[second.drain] = placed[second.nmos[0]].point("D")

    sample = chains[GROUPS[0]][0]
    supplies = {
        sample.nmos[2]["S"]: ("Metal1", lower_rail.center()),
        sample.pmos[2]["S"]: ("Metal1", well.metal[0].center()),
    }
    return DriverBlock(cell, outputs, inputs, substrate.metal[2], supplies)


# TOP CELL

def draw(plan: DacPlan, drivers: Drivers, layout: db.Layout) -> db.Cell:
    if layout.cell(TOP_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {TOP_CELL}")
    _check_grid(plan)
    grid = plan.grid
    frame = floorplan(plan)
    top = layout.create_cell(TOP_CELL)
    canvas = routing.RoutingCanvas(layout, top)
    via, endcap = _via(), _endcap()

    # UNITS
    landing = mim.landing()
    unit = mim.unit(layout, frame.side, frame.side, landing)
    ring = mim.dummy_ring(
        layout, frame.side, frame.side, frame.columns, frame.rows, frame.pitch_x, frame.pitch_y, landing
    )
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    # a place that holds None stays empty
    for row in range(1, frame.rows - 1):
        for column in range(1, frame.columns - 1):
            if grid[row][column] is not None:
                top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*frame.origin(column, row))))

    _top_plates(canvas, frame)

    gaps = _spine_gaps(frame)
    spine_x = {BOTTOM[group]: _gap_x(frame, gap) for group, gap in gaps.items()}
    ties_x = [_gap_x(frame, gap + 1) for gap in gaps.values()]
    reach = _bottom_plates(canvas, frame, grid, spine_x)

    # DRIVER BLOCK UNDER THE ARRAY
    start = snap(-via4_to_mim() - via / 2, up=False)
    block = driver_block(layout, drivers, spine_x, ties_x)
    shift = _down(start - routing.pad() / 2 - routing.pitch() - block.cell.dbbox().top)
    move = db.DTrans(0, shift)
    top.insert(db.DCellInstArray(block.cell.cell_index(), move))

    # SPINES
    for net, x in spine_x.items():
        drain = move * block.outputs[net]
        canvas.vertical(x, x, drain.y, start)
        canvas.via("Via2", x, start)
        top_end = snap(reach[net] + via / 2 + endcap, up=True)
        canvas.box("Metal3", db.DBox(snap(x - routing.wire() / 2), snap(start - via / 2 - endcap), snap(x + routing.wire() / 2), top_end))
        # no port, the label names the bottom plates for the own array check
        canvas.label("Metal3", net, db.DPoint(x, start))

    # VSS TIES FROM THE SUBSTRATE RING UP TO THE DUMMY RING
    rail_y = snap((move * block.vss_rail).center().y)
    tab = via + 2 * endcap
    for x in ties_x:
        canvas.via("Via1", x, rail_y)
        canvas.vertical(x, x, rail_y, start)
        canvas.stack(x, start, "Metal2", "Metal5")
        canvas.box("Metal5", db.DBox(snap(x - tab / 2), snap(start - via / 2 - endcap), snap(x + tab / 2), -kit.rule("Mim_c") / 2))

    # PORT LABELS
    for name, point in block.inputs.items():
        canvas.label("Metal2", name, move * point)
    for name, (layer, point) in block.supplies.items():
        canvas.label(layer, name, move * point)
    canvas.label("TopMetal1", GROUND, frame.plate_at(0, 0).center())
    return top


def write(plan: DacPlan, drivers: Drivers, gds_path) -> None:
    write_gds(lambda layout: draw(plan, drivers, layout), gds_path)
