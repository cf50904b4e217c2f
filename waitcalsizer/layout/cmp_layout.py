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
# Rows from the bottom up, each in a guard ring of its own. A name listed twice in a row is drawn as two halves,
# which makes the pair (across two rows) and the mirror common centroids. The latch and its output stage form a
# mirrored block in the upper two rows, next to the bus columns. BLOCK lists the left half from its outer edge
# to the axis, and each device in it has its partner of PAIRS drawn as its mirror image. A last device of no
# pair stands on the axis. The upper row faces down, so both rows of the block are routed in the one channel
# between them, which carries the latch alone: the lower row takes PRE, HOLD, RST, C and TAIL down into the
# channel under it, so that CLK and the latch never run beside the preamplifier's nodes.


@dataclass(frozen=True)
class RowPlan:
    kind: str  # ring kind
    names: tuple  # from the left, before the block
    block: tuple = ()
    after: tuple = ()  # past the block
    down: bool = False  # routed in the channel below
    below: tuple = ()  # nets taken to the channel below a row facing up


ROWS = (
    RowPlan("substrate", ("M1", "M2")),
    RowPlan("substrate", ("M2", "M1")),
    RowPlan("well", ("MP1", "MP2", "MP2", "MP1")),
    RowPlan("substrate", ("MT", "MNG", "MNB", "MC"), block=("MS4", "MS3", "MIN2", "ML3", "ML1", "ML0"), after=("MH",),
            below=("PRE", "HOLD", "RST", "C", "TAIL")),
    RowPlan("well", ("MPB1", "MPB2", "MPG1", "MPG2"), block=("MS2", "MS1", "MIP2", "ML5", "ML7", "ML9"), down=True),
)
# MH is drawn mirrored, its gate pad right of its source and drain, so that RST's wire to the right starts past
# them and their drops to PRE and HOLD do not cross it.
MIRRORED = ("MH",)
PAIRS = (
    ("ML1", "ML2"), ("ML3", "ML4"), ("ML5", "ML6"), ("ML7", "ML8"), ("ML9", "ML10"), ("MIN2", "MIN1"),
    ("MIP2", "MIP1"), ("MS1", "MR1"), ("MS2", "MR2"), ("MS3", "MR3"), ("MS4", "MR4"),
)
# Free row on either side of the block, so that MC on its left and MH and the bus columns on its right load
# its two halves alike.
BLOCK_MARGIN = 2.0
RING = {NMOS: "substrate", PMOS: "well"}
SUPPLY = {"substrate": "VSS", "well": "VDD"}
GROUND = "VSS"

# X leaves on the left edge and every other net on the right, so that PRE never runs beside X. PRE, HOLD and
# RST lie over the other wires of their channel, in this order upwards, between VSS wires. RST is kept that
# way off C, HOLD and VREF, whose charge it would move when it falls. PRE keeps SPACING empty tracks, and its
# bus an empty column, on each side, because PRE must return from a rail within a decision: 82 fF of wiring
# between VSS wires at the least space made cmp_step read 1.4 LSB. HOLD takes the outer empty track over PRE.
LEFT = ("X",)
SHIELDED = ("PRE", "HOLD", "RST")
SPACING = {"PRE": 2}
NESTED = {"HOLD": "PRE"}
# X takes the lowest track of its channels and the track over it stays empty, which keeps its wiring short
# of neighbours.
QUIET = ("X",)
# Bus columns from the left after X, then the other ports, the nets that change channel and the MIM top
# plates. A SCREENED column gets a VSS column on each side that has none yet, which keeps RST off VREF and
# CLK off the latch's CMP.
COLUMN_ORDER = ("VDD", GROUND, "PRE", "VREF", "RST", "CLK", "CMP")
SCREENED = ("PRE", "RST", "CLK")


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


def _mirror(instances) -> dict[str, str]:
    """Complement of every net that a pair of PAIRS reaches, from the terminals of the pair, after checking that
    both devices of each pair are alike and their nets map one to one."""
    by_name = {name: (device, nets) for name, device, nets in instances}
    complement = {}
    seen = Counter(name for pair in PAIRS for name in pair)
    twice = sorted(name for name, count in seen.items() if count > 1)
    if twice:
        raise LayoutError(f"{TOP_CELL}: devices {twice} stand in more than one mirror pair")
    for left, right in PAIRS:
        missing = [name for name in (left, right) if name not in by_name]
        if missing:
            raise LayoutError(f"{TOP_CELL}: the mirror pair {left}, {right} names {missing}, which {cmp_cell.__name__} does not list")
        (first, first_nets), (second, second_nets) = by_name[left], by_name[right]
        if first != second:
            raise LayoutError(f"{TOP_CELL}: {left} and {right} are a mirror pair but differ in size ({first} against {second})")
        for key in "DGS":
            for one, other in ((first_nets[key], second_nets[key]), (second_nets[key], first_nets[key])):
                if complement.setdefault(one, other) != other:
                    raise LayoutError(f"{TOP_CELL}: {left} and {right} are no mirror images, net {one} would pair with both "
                                      f"{complement[one]} and {other}")
    return complement


# ROWS AND PARTS

@dataclass(frozen=True)
class Part:
    name: str  # instance in cmp_cell
    device: mos.Mos
    nets: dict
    x: float  # origin in the row
    mirror: bool = False  # drawn mirrored left to right


@dataclass
class Row:
    kind: str  # ring kind
    parts: list
    box: db.DBox  # devices about the row origin
    down: bool = False
    block: tuple | None = None  # axis and half width of the mirrored block
    below: tuple = ()  # nets taken to the channel below a row facing up
    y: float = 0.0

    def placed(self, index: int, y: float = 0.0) -> routing.Placed:
        part = self.parts[index]
        return routing.Placed(part.device, db.DTrans(routing.orientation(part.mirror, self.down), db.DVector(part.x, y)))


def _rows(layout: db.Layout, instances) -> list[Row]:
    by_name = {name: (device, nets) for name, device, nets in instances}
    partner = dict(PAIRS)
    plan = [(row, list(row.names)) for row in ROWS]
    listed = Counter(name for row, names in plan for name in [*names, *row.after])
    blocked = [name for row, _ in plan for left in row.block for name in (left, partner.get(left)) if name]
    unknown = sorted({name for name in [*listed, *blocked] if name not in by_name})
    if unknown:
        raise LayoutError(f"{TOP_CELL}: the floorplan places {unknown}, which {cmp_cell.__name__} does not list")
    for name, (device, _) in by_name.items():
        if name not in listed and name not in blocked:
            last = max(index for index, (row, _) in enumerate(plan) if row.kind == RING[device.model])
            plan[last][1].append(name)
            listed[name] = 1

    def drawn(row: RowPlan, name: str, split: int = 1, across: bool = False) -> mos.Mos:
        """NAME in SPLIT alike parts, which share its fingers, or ACROSS them each finger of a part is narrower."""
        size, _ = by_name[name]
        if RING[size.model] != row.kind:
            raise LayoutError(f"{TOP_CELL}: {name} ({size.model}) is placed in a {row.kind} ring")
        if across:
            return mos.draw(layout, size.model, size.w / split, size.l, size.ng)
        if size.ng % split:
            raise LayoutError(f"{TOP_CELL}: {name} has {size.ng} fingers, which do not split into {split} alike parts")
        return mos.draw(layout, size.model, size.w / split, size.l, size.ng // split)

    def laid(row: RowPlan, names: list, cursor: float = 0.0) -> list[tuple[str, mos.Mos, float, bool]]:
        """NAMES from CURSOR to the right, as (name, drawn part, origin, mirrored)."""
        found = []
        for name in names:
            device = drawn(row, name, listed[name])
            outline = device.cell.dbbox().transformed(db.DTrans(routing.orientation(name in MIRRORED, False)))
            x = snap(cursor - outline.left, up=True)
            found.append((name, device, x, name in MIRRORED))
            cursor = x + outline.right + gap
        return found

    # The device on the axis is drawn as two halves of half width, one the mirror of the other, so that the
    # block has no terminal on one side of the axis only. Every block starts past the longest row before it.
    gap = routing.device_gap()
    halves, start = {}, 0.0
    for row, names in plan:
        if not row.block:
            continue
        *sides, last = row.block
        stray = [name for name in sides if name not in partner]
        if stray:
            raise LayoutError(f"{TOP_CELL}: {stray} stand in the block off the axis but in no mirror pair")
        sides = [(name, drawn(row, name), partner[name]) for name in row.block if name in partner]
        if last not in partner:
            sides.append((last, drawn(row, last, 2, across=True), last))
        width = sum(device.cell.dbbox().width() for _, device, _ in sides) + gap * (len(sides) - 0.5)
        halves[row] = (sides, width)
        before = laid(row, names)
        if before:
            name, device, x, mirror = before[-1]
            outline = device.cell.dbbox().transformed(db.DTrans(routing.orientation(mirror, False)))
            start = max(start, x + outline.right + BLOCK_MARGIN)
    widest = max((width for _, width in halves.values()), default=0.0)
    axis = snap(start + widest, up=True)

    rows = []
    for row, names in plan:
        parts, boxes = [], []

        def add(name: str, device: mos.Mos, x: float, mirror: bool = False) -> None:
            parts.append(Part(name, device, by_name[name][1], x, mirror))
            boxes.append(device.cell.dbbox().transformed(db.DTrans(routing.orientation(mirror, row.down), db.DVector(x, 0))))

        for name, device, x, mirror in laid(row, names):
            add(name, device, x, mirror)
        block, end = None, (routing.union(boxes).right + gap if boxes else 0.0)
        if row in halves:
            count = len(parts)
            edge = axis - gap / 2
            for name, device, other in reversed(halves[row][0]):
                x = snap(edge - device.cell.dbbox().right, up=False)
                add(name, device, x)
                add(other, device, 2 * axis - x, mirror=True)
                edge = x + device.cell.dbbox().left - gap
            extent = routing.union(boxes[count:])
            block = (axis, max(axis - extent.left, extent.right - axis))
            end = snap(axis + widest + BLOCK_MARGIN, up=True)
            boxes.append(db.DBox(extent.right, extent.bottom, end, extent.top))
        for name, device, x, mirror in laid(row, list(row.after), end):
            add(name, device, x, mirror)
        rows.append(Row(row.kind, parts, routing.union(boxes), row.down, block, row.below))
    return rows


def _owners(rows: list[Row]) -> list[int]:
    """Channel of every row, named by the row under it: a row facing up owns the channel above itself."""
    owners = []
    for number, row in enumerate(rows):
        if not row.down:
            owners.append(number)
        elif number == 0 or rows[number - 1].down:
            raise LayoutError(f"{TOP_CELL}: row {number} faces down onto no channel")
        else:
            owners.append(number - 1)
    return owners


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


def _least_length() -> float:
    """Least distance between the via points at the ends of a wire that meets the least metal area."""
    return snap(kit.rule("Mn_d") / routing.wire() - routing.cut("Via2") - 2 * routing.endcap(), up=True)


def _lengthened(start: float, end: float) -> tuple[float, float]:
    """Ends of a wire between two via points, END moved on until the wire meets the least metal area."""
    return start, snap(max(end, start + _least_length()), up=True)


# CHANNELS

@dataclass(frozen=True)
class Wire:
    net: str  # empty for a stretch of track kept clear
    left: float
    right: float
    columns: tuple = ()  # columns it lands on


@dataclass(frozen=True)
class Terminal:
    row: int
    part: int  # index in the row
    key: str  # D, G or S
    net: str
    x: float  # in the row
    drop: bool = False  # routed in the channel below its row


def _pack(wires: dict[str, Wire], fixed: dict[str, int], groups=()) -> dict[str, int]:
    """Track of every wire, lowest first, FIXED ones where given and the others in the lowest free track by left edge.

    A group, ((key, offset), ...), moves as one: its wires take the tracks at their offsets above one base and
    may overlap each other.
    """
    taken = defaultdict(list)
    track = dict(fixed)
    for key, index in fixed.items():
        taken[index].append(wires[key])
    grouped = {key for group in groups for key, _ in group}
    units = [tuple(group) for group in groups]
    units += [((key, 0),) for key in wires if key not in fixed and key not in grouped]
    clearance = _clearance()

    def free(wire: Wire, index: int) -> bool:
        return not any(wire.left < other.right + clearance - 1e-9 and other.left < wire.right + clearance - 1e-9
                       for other in taken[index])

    for unit in sorted(units, key=lambda unit: (min(wires[key].left for key, _ in unit), unit[0][0])):
        base = 0
        while not all(free(wires[key], base + offset) for key, offset in unit):
            base += 1
        for key, offset in unit:
            taken[base + offset].append(wires[key])
            track[key] = base + offset
    return track


def _symmetric(span: tuple, other: tuple, block) -> tuple:
    """SPAN widened by the mirror image of the part of OTHER that lies in BLOCK (axis, half width)."""
    if block is None:
        return span
    axis, half = block
    left, right = max(other[0], axis - half), min(other[1], axis + half)
    if left > right:
        return span
    return min(span[0], snap(2 * axis - right)), max(span[1], snap(2 * axis - left))


def _plan(terminals: list[Terminal], column_x: dict, shields: dict, block, complement: dict):
    """Wires and tracks of one channel.

    In the block every track holds a mirror image of itself, with each net's place taken by its complement:
    a net and its complement share a track when they lie apart, and otherwise take two tracks between VSS wires.
    A net that runs past the block on one side runs to its edge on the other, so both halves see alike wiring.
    """
    xs = defaultdict(list)
    for terminal in terminals:
        xs[terminal.net].append(terminal.x)
    raw = {}
    for net, places in xs.items():
        ends = places + ([column_x[net]] if net in column_x else [])
        raw[net] = (min(ends), max(ends))
    spans = {net: _symmetric(span, raw.get(complement.get(net, net), span), block) for net, span in raw.items()}

    def wire(net: str) -> Wire:
        return Wire(net, *spans[net], (net,) if net in column_x else ())

    wires, fixed = {}, {}
    for net in (net for net in QUIET if net in spans):
        wires[net] = wire(net)
        wires[f"{net}:clear"] = Wire("", *spans[net])
        fixed |= {net: len(fixed), f"{net}:clear": len(fixed) + 1}

    # Shielded nets sit over the others, nearest the row above, whose terminals drop to them across no other
    # track. VSS wires run under and over them all, and every VSS wire lands on each shield column.
    screens = [column for net in spans for column in shields.get(net, ())]
    right = max(column_x[column] for column in [GROUND, *screens])
    shielded = [net for net in SHIELDED if net in spans]
    stack = [None] if shielded else []
    for net in shielded:
        if NESTED.get(net) in shielded:
            continue
        gaps = [(f"{net}:gap{index}", net) for index in range(SPACING.get(net, 0))]
        upper = gaps[::-1]
        guests = [guest for guest, host in NESTED.items() if host == net and guest in shielded]
        if guests and upper:
            upper[-1] = (guests[0], upper[-1])
        stack += [*gaps, net, *upper, None]
    stacked, offsets = {}, {}
    for offset, item in enumerate(stack):
        if isinstance(item, tuple) and isinstance(item[1], tuple):
            guest, (key, net) = item
            stacked |= {guest: wire(guest), f"{key}:{offset}": Wire("", *spans[net])}
            offsets |= {guest: offset, f"{key}:{offset}": offset}
        elif isinstance(item, tuple):
            key, net = item
            stacked[f"{key}:{offset}"] = Wire("", *spans[net])
            offsets[f"{key}:{offset}"] = offset
        elif item:
            stacked[item] = wire(item)
            offsets[item] = offset
        else:
            span = (min(spans[net][0] for net in shielded), max(right, *(spans[net][1] for net in shielded)))
            stacked[f"{GROUND}:{offset}"] = Wire(GROUND, *_symmetric(span, span, block), (GROUND, *screens))
            offsets[f"{GROUND}:{offset}"] = offset

    # the others, a net and its complement together
    groups = []
    clearance = _clearance()
    rest = sorted((net for net in spans if net not in wires and net not in stacked), key=lambda net: (spans[net][0], net))
    for net in rest:
        if net in wires:
            continue
        other = complement.get(net, net) if block else net
        wires[net] = wire(net)
        if other == net or other not in rest:
            continue
        wires[other] = wire(other)
        first, second = spans[net], spans[other]
        if first[1] + clearance <= second[0] or second[1] + clearance <= first[0]:
            groups.append(((net, 0), (other, 0)))
            continue
        whole = (min(first[0], second[0]), max(first[1], second[1]))
        span = (whole[0], max(whole[1], right))
        shield = Wire(GROUND, *_symmetric(span, span, block), (GROUND, *screens))
        wires |= {f"{net}:below": shield, f"{net}:above": shield,
                  f"{net}:clear": Wire("", *whole), f"{other}:clear": Wire("", *whole)}
        groups.append(((f"{net}:below", 0), (net, 1), (f"{net}:clear", 1), (other, 2), (f"{other}:clear", 2),
                       (f"{net}:above", 3)))
    track = _pack(wires, fixed, groups)
    base = max(track.values(), default=-1) + 1
    track |= {key: base + offset for key, offset in offsets.items()}
    return wires | stacked, track


def _columns(channels: list[set], users: dict, mims: dict) -> list[str]:
    """Bus columns from the left: X, then COLUMN_ORDER, the other ports, the nets that change channel and the MIM
    top plates, with a VSS column named NET:left or NET:right beside every SCREENED net."""
    crossing = sorted(net for net in users if sum(net in channel for channel in channels) > 1)
    order = []
    for net in [*COLUMN_ORDER, *PORTS, *crossing, *(part.top for part in mims.values())]:
        if net in users and net not in order:
            order.append(net)
    left = [net for net in order if net in LEFT][::-1]
    right = []
    order = [net for net in order if net not in LEFT]
    for index, net in enumerate(order):
        if net in SCREENED and right and right[-1] != GROUND and ":" not in right[-1]:
            right.append(f"{net}:left")
        right.append(net)
        if net in SCREENED and index + 1 < len(order) and order[index + 1] != GROUND:
            right.append(f"{net}:right")
    return left + right


# FLOORPLAN OF THE WIRING

@dataclass
class Floorplan:
    rows: list
    owners: list  # channel of each row
    terminals: dict  # channel: terminals routed in it
    columns: list
    column_x: dict
    plans: dict  # channel: (wires, tracks)
    complement: dict  # net: its mirror image in the block
    blocks: dict  # channel: axis and half width of its block, or None


def floorplan(layout: db.Layout) -> Floorplan:
    """Places the devices in rows, the bus columns and the tracks of every channel; LAYOUT receives the device cells."""
    instances = cmp_cell.instances()
    users = _connections(instances, cmp_cell.MIMS)
    complement = _mirror(instances)
    rows = _rows(layout, instances)
    owners = _owners(rows)

    # terminals by channel; a source on the ring's own supply is tied to the ring
    terminals = defaultdict(list)
    for number, row in enumerate(rows):
        if row.below and (row.down or number == 0 or rows[number - 1].down):
            raise LayoutError(f"{TOP_CELL}: row {number} takes {list(row.below)} to a channel below, but has none")
        for index, part in enumerate(row.parts):
            for key in "GSD":
                net = part.nets[key]
                if key == "S" and net == SUPPLY[row.kind]:
                    continue
                lower = row.down or net in row.below
                channel = number - 1 if net in row.below else owners[number]
                terminals[channel].append(Terminal(number, index, key, net, row.placed(index).point(key).x, lower))
    channels = [{terminal.net for terminal in found} for found in terminals.values()]

    columns = _columns(channels, users, cmp_cell.MIMS)
    reach = _ring_reach(layout)
    pitch = routing.pitch()
    left_edge = min(row.box.left for row in rows) - reach
    right_edge = max(row.box.right for row in rows) + reach
    left = [column for column in columns if column in LEFT]
    column_x = {column: snap(left_edge - (len(left) - index) * pitch, up=False) for index, column in enumerate(left)}
    slot = 0
    for column in (column for column in columns if column not in LEFT):
        slot += 2 if column in SPACING else 1
        column_x[column] = snap(right_edge + slot * pitch, up=True)
        slot += 1 if column in SPACING else 0
    shields = defaultdict(list)
    for column in columns:
        if ":" in column:
            shields[column.split(":")[0]].append(column)

    blocks, plans = {}, {}
    for channel, found in terminals.items():
        sides = [rows[number].block for number, owner in enumerate(owners) if owner == channel and rows[number].block]
        blocks[channel] = (sides[0][0], max(half for _, half in sides)) if sides else None
        if any(axis != sides[0][0] for axis, _ in sides):
            raise LayoutError(f"{TOP_CELL}: the blocks of channel {channel} stand on different axes")
        plans[channel] = _plan(found, column_x, shields, blocks[channel], complement)
    return Floorplan(rows, owners, dict(terminals), columns, column_x, plans, complement, blocks)


# DRAWING

def _drop(canvas: routing.RoutingCanvas, point: db.DPoint, level: float) -> None:
    """A terminal of a row facing down taken to its track on Metal4, which passes the Metal2 stubs from below."""
    least = _least_length()
    for metal in ("Metal2", "Metal3"):
        canvas.vertical(point.x, point.x, point.y - least, point.y, metal)
    canvas.via("Via2", point.x, point.y)
    canvas.via("Via3", point.x, point.y)
    canvas.vertical(point.x, point.x, level, point.y, "Metal4")
    canvas.via("Via3", point.x, level)


def draw(layout: db.Layout) -> db.Cell:
    if layout.cell(TOP_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {TOP_CELL}")
    plan = floorplan(layout)
    rows, columns, column_x = plan.rows, plan.columns, plan.column_x
    mims = dict(cmp_cell.MIMS)

    top = layout.create_cell(TOP_CELL)
    canvas = routing.RoutingCanvas(layout, top)
    pitch = routing.pitch()
    reach = _ring_reach(layout)

    # ROWS, RINGS AND CHANNEL LEVELS
    junctions = defaultdict(list)  # column: y of each Via3
    ends = defaultdict(list)  # column: y of each Via4
    rings, placed, levels = [], [], {}
    floor = ceiling = None
    for number, row in enumerate(rows):
        if floor is not None:
            row.y = snap(floor + reach - row.box.bottom, up=True)
        items = []
        for index, part in enumerate(row.parts):
            keys = "GD" if part.nets["S"] == SUPPLY[row.kind] else "GSD"
            items.append(routing.place(canvas, part.device, part.x, row.y, part.mirror, keys, flip=row.down))
        placed.append(items)
        box = row.box.moved(db.DVector(0, row.y))
        canvas.box("ThickGateOx", box)
        ring = guard_ring(layout, box, row.kind)
        top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
        rings.append(ring)
        for part, item in zip(row.parts, items):
            if part.nets["S"] == SUPPLY[row.kind]:
                routing.tie(canvas, item, ring.metal[2] if row.down else ring.metal[0])

        # ring to its supply bus, from the upper right corner
        supply = SUPPLY[row.kind]
        corner_x = snap(ring.metal[1].center().x)
        stub_y = snap(ring.metal[2].center().y)
        half = ring.metal[1].width() / 2
        canvas.box("Metal1", db.DBox(corner_x - half, stub_y - routing.pad() / 2, corner_x + half, stub_y + routing.pad() / 2))
        canvas.stack(corner_x, stub_y, "Metal1", "Metal3")
        canvas.horizontal(stub_y, corner_x, column_x[supply])
        junctions[supply].append(stub_y)

        # the channel above a row facing up
        if number in plan.plans:
            _, track = plan.plans[number]
            levels[number] = {key: snap(stub_y + (index + 1) * pitch) for key, index in track.items()}
            ceiling = stub_y + (max(track.values(), default=-1) + 1.5) * pitch
        if number + 1 < len(rows):
            floor = ring.outer.top + _ring_space(row.kind, rows[number + 1].kind)
            if number in plan.plans:
                floor = max(floor, ceiling)
    cell_top = snap(max(ceiling, rings[-1].outer.top + pitch), up=True)
    cell_bottom = snap(rings[0].outer.bottom - pitch, up=False)

    # STUBS AND TRACKS
    for channel, found in plan.terminals.items():
        level = levels[channel]
        for terminal in found:
            point = placed[terminal.row][terminal.part].point(terminal.key)
            if terminal.drop:
                _drop(canvas, point, level[terminal.net])
            else:
                canvas.vertical(point.x, point.x, point.y, level[terminal.net])
                canvas.via("Via2", point.x, level[terminal.net])
        wires, _ = plan.plans[channel]
        for key, wire in wires.items():
            if not wire.net:
                continue
            canvas.horizontal(level[key], *_lengthened(wire.left, wire.right))
            for column in wire.columns:
                junctions[column].append(level[key])

    # CAPACITORS
    # The larger one sits at the top, centred over the block, so that its VSS bottom plate covers both halves
    # alike. The smaller one sits under it at the right end of the rows. Each top plate is reached from its
    # net's bus through a Metal5 island, and each bottom plate by a Metal5 tab to the VSS bus.
    axis = next((block[0] for block in plan.blocks.values() if block), None)
    largest = max(mims.values(), key=lambda item: item.side_um)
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
        left = snap(plate_right - kit.rule("Mim_c") - side, up=False)
        if part is largest and axis is not None:
            left = min(left, snap(axis - side / 2))
        corner = db.DVector(left, snap(upper - kit.rule("Mim_c") - side, up=False))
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
        if not ys:
            raise LayoutError(f"{TOP_CELL}: column {column} meets no wire, so a shield of it would float")
        extent[column] = (min(ys), max(ys))
    for column in columns:
        low, high = extent[column]
        if ":" in column:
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
