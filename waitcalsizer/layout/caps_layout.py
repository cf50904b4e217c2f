from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.caps import DUMMY, GROUPS, NETS, CapsPlan, PlacementError
from waitcalsizer.layout import mim
from waitcalsizer.layout.canvas import Canvas, via4_to_mim, write_gds
from waitcalsizer.layout.mim import snap

TOP_CELL = "capfe_caps"
GROUND = NETS[DUMMY][0]
TOP_NET = NETS[GROUPS[0]][1]

# Bottom-plate tracks in the gap under each row, from the row downwards. D lies deepest, behind a VSS
# shield, so that only its own tabs cross the Cr and Cs tracks and it couples to both alike.
SLOTS = (NETS["cr"][0], NETS["cs"][0], GROUND, NETS["cc"][0])

# Metal3 spines under the left ring column, from the array outwards
SPINES = (GROUND, NETS["cc"][0], GROUND, NETS["cr"][0], NETS["cs"][0])


class LayoutError(PlacementError):
    pass


@dataclass(frozen=True)
class Floorplan:
    side: float
    plate: db.DBox  # top plate of a unit, unit coordinates
    pitch_x: float
    pitch_y: float
    columns: int
    rows: int

    def origin(self, column: int, row: int) -> tuple[float, float]:
        return snap(column * self.pitch_x), snap(row * self.pitch_y)

    def plate_at(self, column: int, row: int) -> db.DBox:
        x, y = self.origin(column, row)
        return self.plate.moved(db.DVector(x, y))

    def bottom_at(self, column: int, row: int) -> db.DBox:
        x, y = self.origin(column, row)
        return mim.bottom_plate(self.side, self.side).moved(db.DVector(x, y))

    @property
    def outline(self) -> db.DBox:
        enclosure = kit.rule("Mim_c")
        right, top = self.origin(self.columns - 1, self.rows - 1)
        return db.DBox(-enclosure, -enclosure, right + self.side + enclosure, top + self.side + enclosure)


# RULE DISTANCES

def _via() -> float:
    return kit.rule("Vn_a")


def _wire() -> float:
    return max(kit.rule("Mn_a"), _via() + 2 * kit.rule("Mn_c"))


def _track_pitch() -> float:
    return max(_wire() + kit.rule("Mn_b"), _via() + kit.rule("Vn_b"))


def column_pitch(side: float) -> tuple[db.DBox, float]:
    """Top plate of a square unit of SIDE and the least pitch of its columns."""
    mim.check_size(side, side)
    plate = mim.top_plate(side, side, mim.landing())
    pitch_x = max(
        plate.width() + kit.rule("TM1_b"),
        side + 2 * kit.rule("Mim_c") + max(kit.rule("Mn_b"), kit.rule("Mn_e")),
        side + kit.rule("Mim_b"),
        (side + plate.width()) / 2 + kit.rule("Mim_e"),
    )
    return plate, pitch_x


def floorplan(plan: CapsPlan) -> Floorplan:
    side = plan.unit_side
    plate, pitch_x = column_pitch(side)
    enclosure = kit.rule("Mim_c")
    metal_space = max(kit.rule("Mn_b"), kit.rule("Mn_e"))
    # gap under a row: the cuts of every slot, clear of the MIMs above and below, then the tab end and the plate below
    gap = via4_to_mim() + (len(SLOTS) - 1) * _track_pitch() + _via()
    gap += kit.rule("Mn_c1") + kit.rule("Mn_b") + enclosure
    pitch_y = max(side + gap, plate.height() + kit.rule("TM1_b"), side + 2 * enclosure + metal_space)
    rows, columns = len(plan.grid), len(plan.grid[0])
    return Floorplan(side, plate, snap(pitch_x, up=True), snap(pitch_y, up=True), columns, rows)


# GRID CHECKS

def _check_grid(plan: CapsPlan) -> None:
    rows = len(plan.grid)
    columns = len(plan.grid[0]) if rows else 0
    if rows < 3 or columns < 3 or any(len(row) != columns for row in plan.grid):
        raise LayoutError(f"{plan.design}: the grid must be a rectangle of at least 3 x 3 cells")
    known = set(GROUPS) | {DUMMY}
    for row in plan.grid:
        for group in row:
            if group not in known:
                raise LayoutError(f"{plan.design}: unknown group {group!r} in the grid")
    for column, row in mim.ring_positions(columns, rows):
        if plan.grid[row][column] != DUMMY:
            raise LayoutError(f"{plan.design}: the outer ring of the grid must be all dummies")


def _neighbours(column: int, row: int, columns: int, rows: int):
    for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        other = (column + step_column, row + step_row)
        if 0 <= other[0] < columns and 0 <= other[1] < rows:
            yield other


def _top_runs(plan: CapsPlan) -> list[list[tuple[int, int]]]:
    """Runs of neighbouring capacitor units along each inner row, left to right."""
    runs = []
    for row in range(1, len(plan.grid) - 1):
        run = []
        for column in range(1, len(plan.grid[0]) - 1):
            if plan.grid[row][column] == DUMMY:
                if run:
                    runs.append(run)
                run = []
            else:
                run.append((column, row))
        if run:
            runs.append(run)
    if not runs:
        raise LayoutError(f"{plan.design}: the grid holds no capacitor unit")
    return runs


def _ground_links(plan: CapsPlan) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """For every inner dummy, the neighbour through which it reaches the ring, along its row where it can."""
    rows, columns = len(plan.grid), len(plan.grid[0])
    reached = set(mim.ring_positions(columns, rows))
    waiting = [
        (column, row) for row in range(1, rows - 1) for column in range(1, columns - 1)
        if plan.grid[row][column] == DUMMY
    ]
    links = []
    while waiting:
        added = []
        for cell in waiting:
            parents = [other for other in _neighbours(*cell, columns, rows) if other in reached]
            if parents:
                links.append((cell, min(parents, key=lambda other: (other[1] != cell[1], other[1], other[0]))))
                added.append(cell)
        if not added:
            raise LayoutError(f"{plan.design}: dummies at {waiting} have no path to the ring")
        reached.update(added)
        waiting = [cell for cell in waiting if cell not in reached]
    return links


# DRAWING

def _join(canvas: Canvas, plan: Floorplan, first, second) -> None:
    """TopMetal1 strap between the plates of two neighbouring cells."""
    canvas.box("TopMetal1", plan.plate_at(*first) + plan.plate_at(*second))


def _merge_bottoms(canvas: Canvas, plan: Floorplan, first, second) -> None:
    first_box, second_box = plan.bottom_at(*first), plan.bottom_at(*second)
    joined = first_box + second_box
    if first[1] == second[1]:
        canvas.box("Metal5", db.DBox(joined.left, first_box.bottom, joined.right, first_box.top))
    else:
        canvas.box("Metal5", db.DBox(first_box.left, joined.bottom, first_box.right, joined.top))


def _spine_x(plan: Floorplan) -> list[float]:
    right = plan.side + kit.rule("Mim_c")
    return [snap(right - _wire() / 2 - index * _track_pitch()) for index in range(len(SPINES))]


def _ground_via_x() -> float:
    return snap(-kit.rule("Mim_c") + kit.rule("Mn_c1") + _via() / 2, up=True)


def _slot_y(plan: Floorplan, row: int, slot: int) -> float:
    """Centre of a bottom-plate track in the gap under ROW."""
    _, y = plan.origin(0, row)
    return snap(y - via4_to_mim() - slot * _track_pitch() - _via() / 2, up=False)


def _square(x: float, y: float, size: float) -> db.DBox:
    left, bottom = snap(x - size / 2), snap(y - size / 2)
    return db.DBox(left, bottom, snap(left + size), snap(bottom + size))


def _bottom_routes(canvas: Canvas, plan: CapsPlan, frame: Floorplan) -> None:
    rows, columns = frame.rows, frame.columns
    via, wire, endcap = _via(), _wire(), kit.rule("Mn_c1")
    tab = via + 2 * endcap
    spines = _spine_x(frame)
    spine_of = {}
    for index, net in enumerate(SPINES):
        spine_of.setdefault(net, []).append(spines[index])
    reach = {}  # spine x: highest track centre

    for row in range(1, rows - 1):
        tracks = {}
        for column in range(1, columns - 1):
            group = plan.grid[row][column]
            if group == DUMMY:
                continue
            net = NETS[group][0]
            slot = SLOTS.index(net)
            x0, y0 = frame.origin(column, row)
            centre_x = snap(x0 + frame.side / 2)
            y = _slot_y(frame, row, slot)
            left = snap(centre_x - tab / 2)
            canvas.box("Metal5", db.DBox(left, snap(y - via / 2 - endcap), left + tab, y0 - kit.rule("Mim_c") / 2))
            canvas.box("Via4", _square(centre_x, y, via))
            tracks[net] = max(tracks.get(net, centre_x), centre_x)

        # VSS shield between the Cs and D tracks, tied to the ring band and to both VSS spines
        deep = SLOTS[-1]
        if deep in tracks:
            tracks[GROUND] = tracks[deep]
            ground_x = _ground_via_x()
            canvas.box("Via4", _square(ground_x, _slot_y(frame, row, SLOTS.index(GROUND)), via))

        for net, right in tracks.items():
            y = _slot_y(frame, row, SLOTS.index(net))
            left = _ground_via_x() if net == GROUND else min(spine_of[net])
            track = db.DBox(snap(left - via / 2 - endcap), snap(y - wire / 2), snap(right + via / 2 + endcap), snap(y + wire / 2))
            canvas.box("Metal4", track)
            for x in spine_of[net]:
                canvas.box("Via3", _square(x, y, via))
                reach[x] = max(reach.get(x, y), y)

    bottom = frame.outline.bottom
    for index, net in enumerate(SPINES):
        x = spines[index]
        if x not in reach:
            continue
        top = snap(reach[x] + via / 2 + endcap, up=True)
        canvas.box("Metal3", db.DBox(snap(x - wire / 2), bottom, snap(x + wire / 2), top))
    labelled = set()
    for index, net in enumerate(SPINES):
        x = spines[index]
        if x in reach and net not in labelled and net != GROUND:
            canvas.label("Metal3", net, db.DPoint(x, bottom + wire / 2))
            labelled.add(net)


def draw(plan: CapsPlan, layout: db.Layout) -> db.Cell:
    _check_grid(plan)
    frame = floorplan(plan)
    top = layout.create_cell(TOP_CELL)
    canvas = Canvas(layout, top)
    landing = mim.landing()

    # units
    unit = mim.unit(layout, frame.side, frame.side, landing)
    ring = mim.dummy_ring(
        layout, frame.side, frame.side, frame.columns, frame.rows, frame.pitch_x, frame.pitch_y, landing
    )
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    for row in range(1, frame.rows - 1):
        for column in range(1, frame.columns - 1):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*frame.origin(column, row))))

    # top plates: TopMetal1 along each run, TopVia2 at its right end, TopMetal2 to a spine over the right ring column
    half = snap(max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")) / 2, up=True)
    spine_x = snap(frame.plate_at(frame.columns - 1, 0).center().x)
    lowest, highest = None, None
    for run in _top_runs(plan):
        for first, second in zip(run, run[1:]):
            _join(canvas, frame, first, second)
        centre = frame.plate_at(*run[-1]).center()
        x, y = snap(centre.x), snap(centre.y)
        top.insert(db.DCellInstArray(mim.top_via(layout).cell_index(), db.DTrans(x, y)))
        canvas.box("TopMetal2", db.DBox(x - half, y - half, spine_x + half, y + half))
        lowest = y if lowest is None else min(lowest, y)
        highest = y if highest is None else max(highest, y)
    canvas.box("TopMetal2", db.DBox(spine_x - half, lowest - half, spine_x + half, highest + half))
    canvas.label("TopMetal2", TOP_NET, db.DPoint(spine_x, (lowest + highest) / 2))

    # inner dummies
    for dummy, towards in _ground_links(plan):
        _join(canvas, frame, dummy, towards)
        _merge_bottoms(canvas, frame, dummy, towards)

    _bottom_routes(canvas, plan, frame)

    canvas.label("TopMetal1", GROUND, frame.plate_at(0, 0).center())
    return top


def write(plan: CapsPlan, gds_path) -> None:
    write_gds(lambda layout: draw(plan, layout), gds_path)
