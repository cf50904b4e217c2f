from collections import Counter, defaultdict
from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import cmp_cell, kit
from waitcalsizer.cmp_cell import PORTS, TOP_CELL
from waitcalsizer.layout import mim, mos, routing
from waitcalsizer.layout.canvas import via4_to_mim, write_gds
from waitcalsizer.layout.guard import guard_ring, least_gap
from waitcalsizer.layout.mim import snap
from waitcalsizer.switch_cell import NMOS, PMOS

# FLOORPLAN
# Rows from the bottom up, each in a guard ring of its own, devices from left to right. A name listed twice
# is drawn as two halves, which makes the pair (across two rows) and the mirror common centroids.
ROWS = (
    ("substrate", ("M1", "M2")),
    ("substrate", ("M2", "M1")),
    ("well", ("MP1", "MP2", "MP2", "MP1")),
    ("substrate", ("MT", "MNG", "MNB", "MC", "MH", "ML0", "ML1", "ML2", "ML3", "ML4",
                   "MIN1", "MIN2", "MS3", "MS4", "MR3", "MR4")),
    ("well", ("MPB1", "MPB2", "MPG1", "MPG2", "ML9", "ML7", "ML5", "ML6", "ML8", "ML10",
              "MIP1", "MIP2", "MS1", "MS2", "MR1", "MR2")),
)
RING = {NMOS: "substrate", PMOS: "well"}
SUPPLY = {"substrate": "VSS", "well": "VDD"}
GROUND = "VSS"

# X leaves on the left edge and every other net on the right, so that PRE never runs beside X. PRE also
# runs between VSS wires, to keep RST and the cascode node C from coupling onto it.
LEFT = ("X",)
SHIELDED = ("PRE",)
# X takes the lowest track of its channels and the track over it stays empty, which keeps its wiring short
# of neighbours.
QUIET = ("X",)


class LayoutError(mos.LayoutError):
    pass


# NETLIST CHECKS

def _connections(instances, mims) -> dict[str, list[str]]:
    """Terminals on each net, as 'M1.D' or 'CH.top', after checking the device list against the floorplan's needs."""
    users = defaultdict(list)
    counts = Counter(name for name, _, _ in instances)
    repeated = sorted(name for name, count in counts.items() if count > 1)
    if repeated:
        raise LayoutError(f"{TOP_CELL}: devices {repeated} are listed more than once")
    for name, device, nets in instances:
        if device.model not in RING:
            raise LayoutError(f"{TOP_CELL}: {name} is a {device.model!r}, not one of {sorted(RING)}")
        if not isinstance(nets, dict) or set(nets) != set("DGSB"):
            raise LayoutError(f"{TOP_CELL}: {name} must name exactly the nets of D, G, S and B, got {nets!r}")
        for key, net in nets.items():
            if not isinstance(net, str) or not net:
                raise LayoutError(f"{TOP_CELL}: {name}.{key} has no net name ({net!r})")
            users[net].append(f"{name}.{key}")
        supply = SUPPLY[RING[device.model]]
        if nets["B"] != supply:
            raise LayoutError(f"{TOP_CELL}: the bulk of {name} is {nets['B']}, but its ring ties it to {supply}")
    for name, part in mims.items():
        if part.bottom != GROUND:
            raise LayoutError(f"{TOP_CELL}: the bottom plate of {name} is on {part.bottom}, but it is drawn onto {GROUND}")
        users[part.top].append(f"{name}.top")
        users[part.bottom].append(f"{name}.bottom")

    missing = [port for port in PORTS if port not in users]
    if missing:
        raise LayoutError(f"{TOP_CELL}: ports {missing} reach no device")
    for net, places in users.items():
        if len(places) < 2 and net not in PORTS:
            raise LayoutError(f"{TOP_CELL}: net {net} reaches only {places[0]}, so it is misspelt or unknown")
    return users


# ROWS AND PARTS

@dataclass(frozen=True)
class Part:
    name: str  # instance in cmp_cell
    device: mos.Mos
    nets: dict
    x: float  # origin in the row


@dataclass
class Row:
    kind: str  # ring kind
    parts: list
    box: db.DBox  # devices about the row origin
    y: float = 0.0


def _rows(layout: db.Layout, instances) -> list[Row]:
    by_name = {name: (device, nets) for name, device, nets in instances}
    plan = [(kind, list(names)) for kind, names in ROWS]
    listed = Counter(name for _, names in plan for name in names)
    unknown = sorted(name for name in listed if name not in by_name)
    if unknown:
        raise LayoutError(f"{TOP_CELL}: the floorplan places {unknown}, which {cmp_cell.__name__} does not list")
    for name, (device, _) in by_name.items():
        if name not in listed:
            last = max(index for index, (kind, _) in enumerate(plan) if kind == RING[device.model])
            plan[last][1].append(name)
            listed[name] = 1

    gap = routing.device_gap()
    rows = []
    for kind, names in plan:
        parts, boxes = [], []
        cursor = 0.0
        for name in names:
            size, nets = by_name[name]
            if RING[size.model] != kind:
                raise LayoutError(f"{TOP_CELL}: {name} ({size.model}) is placed in a {kind} ring")
            split = listed[name]
            if size.ng % split:
                raise LayoutError(f"{TOP_CELL}: {name} has {size.ng} fingers, which do not split into {split} alike parts")
            device = mos.draw(layout, size.model, size.w / split, size.l, size.ng // split)
            outline = device.cell.dbbox()
            origin = snap(cursor - outline.left, up=True)
            parts.append(Part(name, device, nets, origin))
            boxes.append(outline.moved(db.DVector(origin, 0)))
            cursor = origin + outline.right + gap
        rows.append(Row(kind, parts, routing.union(boxes)))
    return rows


# RULE DISTANCES

def _ring_reach(layout: db.Layout) -> float:
    """Outer edge of a guard ring's Metal1 beyond the box it encloses."""
    width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    return least_gap(mos.Units(layout)) * layout.dbu + width - (kit.rule("Cnt_c") - kit.rule("M1_c1"))


def _ring_space(lower: str, upper: str) -> float:
    """Least space between the Metal1 of two stacked rings."""
    tap = kit.rule("Cnt_c") - kit.rule("M1_c1")  # ring Activ beyond its Metal1
    if lower == upper == "substrate":
        return 2 * (tap + kit.rule("pSD_c1")) + kit.rule("pSD_b")
    if lower == upper == "well":
        return 2 * (tap + kit.rule("NW_e")) + max(kit.rule("NW_b"), kit.rule("NW_b1"))
    return 2 * tap + kit.rule("NW_e") + max(kit.rule("NW_f"), kit.rule("NW_f1"))


def _clearance() -> float:
    """Least distance between the ends of two wires on one track."""
    return 2 * (routing.cut("Via2") / 2 + routing.endcap()) + kit.rule("Mn_b")


def _lengthened(start: float, end: float) -> tuple[float, float]:
    """Ends of a wire between two via points, END moved on until the wire meets the least metal area."""
    least = kit.rule("Mn_d") / routing.wire() - routing.cut("Via2") - 2 * routing.endcap()
    return start, snap(max(end, start + least), up=True)


# CHANNELS

@dataclass(frozen=True)
class Wire:
    net: str  # empty for a stretch of track kept clear
    left: float
    right: float
    columns: tuple = ()  # columns it lands on


def _pack(wires: dict[str, Wire], fixed: dict[str, int]) -> dict[str, int]:
    """Track of every wire, lowest first, FIXED ones where given and the others in the lowest free track by left edge."""
    taken = defaultdict(list)
    track = dict(fixed)
    for key, index in fixed.items():
        taken[index].append(wires[key])
    clearance = _clearance()
    for key, wire in sorted(wires.items(), key=lambda item: (item[1].left, item[0])):
        if key in fixed:
            continue
        index = 0
        while any(wire.left < other.right + clearance - 1e-9 and other.left < wire.right + clearance - 1e-9
                  for other in taken[index]):
            index += 1
        taken[index].append(wire)
        track[key] = index
    return track


def _columns(channels: list[set], users: dict, mims: dict) -> list[str]:
    """Bus columns from the left: X, then VDD and VSS, every shielded net between VSS and a shield, the rest."""
    crossing = sorted(net for net in users if sum(net in channel for channel in channels) > 1)
    order = ["VDD", GROUND]
    for net in SHIELDED:
        if net in users:
            order += [net, f"{net}:shield"]
    for net in [*PORTS, *crossing, *(part.top for part in mims.values())]:
        if net not in order:
            order.append(net)
    return [net for net in order if net in LEFT][::-1] + [net for net in order if net not in LEFT]


# DRAWING

def draw(layout: db.Layout) -> db.Cell:
    if layout.cell(TOP_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {TOP_CELL}")
    instances = cmp_cell.instances()
    mims = dict(cmp_cell.MIMS)
    users = _connections(instances, mims)
    rows = _rows(layout, instances)

    top = layout.create_cell(TOP_CELL)
    canvas = routing.RoutingCanvas(layout, top)
    pitch = routing.pitch()
    reach = _ring_reach(layout)

    # TERMINALS BY CHANNEL
    # Every row is routed in the channel above it. A source on the ring's own supply is tied to the ring.
    terminals = []  # per row: (part index, key, net, x in the row)
    for row in rows:
        found = []
        for index, part in enumerate(row.parts):
            placed = routing.Placed(part.device, db.DTrans(part.x, 0.0))
            for key in "GSD":
                if key == "S" and part.nets["S"] == SUPPLY[row.kind]:
                    continue
                found.append((index, key, part.nets[key], placed.point(key).x))
        terminals.append(found)
    channels = [{net for _, _, net, _ in found} for found in terminals]

    # BUS COLUMNS
    columns = _columns(channels, users, mims)
    left_edge = min(row.box.left for row in rows) - reach
    right_edge = max(row.box.right for row in rows) + reach
    left = [column for column in columns if column in LEFT]
    column_x = {column: snap(left_edge - (len(left) - index) * pitch, up=False) for index, column in enumerate(left)}
    right = [column for column in columns if column not in LEFT]
    column_x |= {column: snap(right_edge + (index + 1) * pitch, up=True) for index, column in enumerate(right)}

    # WIRES AND TRACKS
    # A quiet net takes the lowest track, a shielded one the next but for a VSS wire under it and one over it.
    plans = []
    for found in terminals:
        xs = defaultdict(list)
        for _, _, net, x in found:
            xs[net].append(x)
        wires, fixed = {}, {}
        for net, places in xs.items():
            ends = places + ([column_x[net]] if net in column_x else [])
            wires[net] = Wire(net, min(ends), max(ends), (net,) if net in column_x else ())
        for net in (net for net in QUIET if net in wires):
            wires[f"{net}:clear"] = Wire("", wires[net].left, wires[net].right)
            fixed |= {net: len(fixed), f"{net}:clear": len(fixed) + 1}
        for net in (net for net in SHIELDED if net in wires):
            shield = Wire(GROUND, wires[net].left, column_x[f"{net}:shield"], (GROUND, f"{net}:shield"))
            base = len(fixed)
            wires[f"{net}:below"], wires[f"{net}:above"] = shield, shield
            fixed |= {f"{net}:below": base, net: base + 1, f"{net}:above": base + 2}
        plans.append((wires, _pack(wires, fixed)))

    # ROWS, RINGS AND CHANNELS
    junctions = defaultdict(list)  # column: y of each Via3
    ends = defaultdict(list)  # column: y of each Via4
    rings = []
    floor = None
    for number, row in enumerate(rows):
        if floor is not None:
            row.y = snap(floor + reach - row.box.bottom, up=True)
        placed = []
        for part in row.parts:
            keys = "GD" if part.nets["S"] == SUPPLY[row.kind] else "GSD"
            placed.append(routing.place(canvas, part.device, part.x, row.y, keys=keys))
        box = row.box.moved(db.DVector(0, row.y))
        canvas.box("ThickGateOx", box)
        ring = guard_ring(layout, box, row.kind)
        top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
        rings.append(ring)
        for part, item in zip(row.parts, placed):
            if part.nets["S"] == SUPPLY[row.kind]:
                routing.tie(canvas, item, ring.metal[0])

        # ring to its supply bus, from the upper right corner
        supply = SUPPLY[row.kind]
        corner_x = snap(ring.metal[1].center().x)
        stub_y = snap(ring.metal[2].center().y)
        half = ring.metal[1].width() / 2
        canvas.box("Metal1", db.DBox(corner_x - half, stub_y - routing.pad() / 2, corner_x + half, stub_y + routing.pad() / 2))
        canvas.stack(corner_x, stub_y, "Metal1", "Metal3")
        canvas.horizontal(stub_y, corner_x, column_x[supply])
        junctions[supply].append(stub_y)

        # channel above the row
        wires, track = plans[number]
        level = {key: snap(stub_y + (index + 1) * pitch) for key, index in track.items()}
        for index, key, net, _ in terminals[number]:
            point = placed[index].point(key)
            canvas.vertical(point.x, point.x, point.y, level[net])
            canvas.via("Via2", point.x, level[net])
        for key, wire in wires.items():
            if not wire.net:
                continue
            canvas.horizontal(level[key], *_lengthened(wire.left, wire.right))
            for column in wire.columns:
                junctions[column].append(level[key])
        ceiling = stub_y + (max(track.values(), default=-1) + 1.5) * pitch
        if number + 1 < len(rows):
            floor = max(ceiling, ring.outer.top + _ring_space(row.kind, rows[number + 1].kind))
    cell_top = snap(max(ceiling, rings[-1].outer.top + pitch), up=True)
    cell_bottom = snap(rings[0].outer.bottom - pitch, up=False)

    # CAPACITORS
    # Both sit over the right end of the rows, the larger one at the top. Each top plate is reached from its
    # net's bus through a Metal5 island, and each bottom plate by a Metal5 tab to the VSS bus.
    mim_nets = [part.top for part in mims.values()]
    island = snap(kit.rule("TV1_a") + 2 * kit.rule("TV1_c"), up=True)
    plate_right = min(column_x[net] for net in mim_nets) - island / 2 - routing.wide_space()
    plate_right = snap(min(plate_right, column_x[GROUND] - routing.cut("Via4") / 2 - via4_to_mim() + kit.rule("Mim_c")), up=False)
    gap = max(kit.rule("Mim_b"), 2 * kit.rule("Mim_c") + routing.wide_space(), kit.rule("TM1_b"))
    stretch = snap(kit.rule("TM1_a") / 2, up=True)
    tab = routing.cut("Via4") + 2 * routing.endcap()
    upper = cell_top
    for part in sorted(mims.values(), key=lambda item: -item.side_um):
        side = part.side_um
        corner = db.DVector(snap(plate_right - kit.rule("Mim_c") - side, up=False), snap(upper - kit.rule("Mim_c") - side, up=False))
        top.insert(db.DCellInstArray(mim.unit(layout, side, side).cell_index(), db.DTrans(corner)))
        plate = mim.top_plate(side, side).moved(corner)
        bottom = mim.bottom_plate(side, side).moved(corner)

        lead_y = snap(plate.center().y)
        x = column_x[part.top]
        canvas.via("Via4", x, lead_y)
        canvas.square("Metal5", x, lead_y, island)
        canvas.square("TopVia1", x, lead_y, kit.rule("TV1_a"))
        canvas.box("TopMetal1", db.DBox(snap(plate.center().x), lead_y - stretch, x + stretch, lead_y + stretch))
        ends[part.top].append(lead_y)

        tab_y = snap(bottom.bottom + tab / 2, up=True)
        canvas.box("Metal5", db.DBox(bottom.right - tab, tab_y - tab / 2, column_x[GROUND] + tab / 2, tab_y + tab / 2))
        canvas.via("Via4", column_x[GROUND], tab_y)
        ends[GROUND].append(tab_y)
        upper = bottom.bottom - gap + kit.rule("Mim_c")
        cell_bottom = min(cell_bottom, snap(bottom.bottom, up=False))

    # BUSES
    # Ports run on to the cell edge, X down to the lower edge and the others up to the upper edge.
    # A shield column runs beside its net over the whole length.
    extent = {}
    for column in columns:
        ys = junctions[column] + ends[column]
        if column in PORTS:
            ys.append(cell_bottom if column in LEFT else cell_top)
        extent[column] = (min(ys), max(ys))
    for column in columns:
        low, high = extent[column]
        if column.endswith(":shield"):
            shielded = extent[column.split(":")[0]]
            low, high = min(low, shielded[0]), max(high, shielded[1])
        x = column_x[column]
        canvas.vertical(x, x, *_lengthened(low, high), "Metal4")
        for y in junctions[column]:
            canvas.via("Via3", x, y)
        if column in PORTS:
            canvas.label("Metal4", column, db.DPoint(x, cell_bottom if column in LEFT else cell_top))
    return top


def write(gds_path) -> None:
    write_gds(draw, gds_path)
