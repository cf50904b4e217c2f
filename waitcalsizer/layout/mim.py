import math
import re

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.errors import ToolError

# The kit's cmim PCell spaces its Vmim cuts by this constant, which is not in techParams.
VMIM_PITCH_SPACE = 0.84

# um per metre prefix of the techParams lengths
PREFIX_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


class MimError(ToolError, ValueError):
    pass


def _um(text) -> float:
    """A techParams length in um: a string in metres with an SI prefix ('1.14u'), or a number already in um."""
    if isinstance(text, (int, float)):
        return float(text)
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([mun]?)\s*", str(text))
    if not match:
        raise MimError(f"cannot read the kit length {text!r}")
    return float(match.group(1)) * PREFIX_UM[match.group(2)]


def snap(value: float, up: bool = False) -> float:
    grid = kit.rule("grid")
    steps = value / grid
    steps = math.ceil(steps - 1e-6) if up else round(steps)
    return round(steps * grid, 6)


def _on_grid(value: float) -> bool:
    return abs(value - snap(value)) < 1e-6


def check_size(width: float, length: float) -> None:
    """Raise MimError unless WIDTH x LENGTH (um) is a MIM that the kit allows."""
    least, most = _um(kit.rule("cmim_minLW")), _um(kit.rule("cmim_maxLW"))
    least = max(least, kit.rule("Mim_a"))
    for name, value in (("width", width), ("length", length)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MimError(f"MIM {name} {value!r} is not a number")
        if not _on_grid(value):
            raise MimError(f"MIM {name} {value} um is off the {kit.rule('grid')} um grid")
        if value < least - 1e-9:
            raise MimError(f"MIM {name} {value} um is below the kit's least {least} um (MIM.a)")
        if value > most + 1e-9:
            raise MimError(f"MIM {name} {value} um is above the kit's greatest {most} um")
    area = width * length
    if area < kit.rule("Mim_f") - 1e-9:
        raise MimError(f"MIM area {area:.4g} um2 is below the kit's least {kit.rule('Mim_f')} um2 (MIM.f)")
    if area > kit.rule("Mim_g") + 1e-9:
        raise MimError(f"MIM area {area:.4g} um2 is above the kit's greatest {kit.rule('Mim_g')} um2 (MIM.g)")


# UNIT GEOMETRY

def _vmim_positions(size: float) -> list[float]:
    """Lower edges of the Vmim cuts along one side, placed as the kit's cmim PCell places them."""
    enclosure, cut = kit.rule("Mim_d"), kit.rule("TV1_a")
    pitch = cut + VMIM_PITCH_SPACE
    count = math.floor((size - 2 * enclosure + VMIM_PITCH_SPACE) / pitch + kit.rule("epsilon1"))
    span = count * pitch - VMIM_PITCH_SPACE + 2 * enclosure
    offset = math.floor((size - span) / 2 / kit.rule("grid") + kit.rule("epsilon1")) * kit.rule("grid")
    return [round(offset + enclosure + index * pitch, 6) for index in range(count)]


def vmim_boxes(width: float, length: float) -> list[db.DBox]:
    cut = kit.rule("TV1_a")
    return [db.DBox(x, y, x + cut, y + cut) for y in _vmim_positions(length) for x in _vmim_positions(width)]


def top_plate(width: float, length: float, least: float = 0.0) -> db.DBox:
    """TopMetal1 of the unit: the Vmim array grown by TV1.d, widened about its middle to TM1.a and LEAST."""
    cuts = vmim_boxes(width, length)
    left, bottom = min(box.left for box in cuts), min(box.bottom for box in cuts)
    right, top = max(box.right for box in cuts), max(box.top for box in cuts)
    grow = kit.rule("TV1_d")
    least = max(least, kit.rule("TM1_a"))
    extra_x = snap(max(0.0, least - (right - left + 2 * grow)) / 2, up=True)
    extra_y = snap(max(0.0, least - (top - bottom + 2 * grow)) / 2, up=True)
    return db.DBox(left - grow - extra_x, bottom - grow - extra_y, right + grow + extra_x, top + grow + extra_y)


def bottom_plate(width: float, length: float) -> db.DBox:
    enclosure = kit.rule("Mim_c")
    return db.DBox(-enclosure, -enclosure, width + enclosure, length + enclosure)


def unit_shapes(width: float, length: float, least_plate: float = 0.0) -> dict[str, list[db.DBox]]:
    check_size(width, length)
    return {
        "MIM": [db.DBox(0, 0, width, length)],
        "Metal5": [bottom_plate(width, length)],
        "Vmim": vmim_boxes(width, length),
        "TopMetal1": [top_plate(width, length, least_plate)],
    }


def _cell(layout: db.Layout, name: str) -> tuple[db.Cell, bool]:
    existing = layout.cell(name)
    if existing is not None:
        return existing, False
    return layout.create_cell(name), True


def _draw(layout: db.Layout, cell: db.Cell, layer: str, boxes) -> None:
    index = layout.layer(*kit.layer(layer))
    for box in boxes:
        cell.shapes(index).insert(box)


def _nm(value: float) -> int:
    return int(round(value * 1000))


def unit(layout: db.Layout, width: float, length: float, least_plate: float = 0.0) -> db.Cell:
    """A cap_cmim of WIDTH x LENGTH um with its MIM corner at the origin; the top plate is at least LEAST_PLATE square."""
    shapes = unit_shapes(width, length, least_plate)
    cell, new = _cell(layout, f"mim_{_nm(width)}x{_nm(length)}_{_nm(least_plate)}")
    if new:
        for layer, boxes in shapes.items():
            _draw(layout, cell, layer, boxes)
    return cell


# TOP-PLATE ACCESS FROM ABOVE

def landing() -> float:
    """Side of the TopMetal1 square that a TopVia2 needs."""
    return max(kit.rule("TM1_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_c"))


def top_via(layout: db.Layout) -> db.Cell:
    """TopVia2 centred on the origin, with its TopMetal1 and TopMetal2 landings."""
    cell, new = _cell(layout, "mim_top_via")
    if new:
        cut = kit.rule("TV2_a") / 2
        lower = snap(landing() / 2, up=True)
        upper = snap(max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")) / 2, up=True)
        _draw(layout, cell, "TopVia2", [db.DBox(-cut, -cut, cut, cut)])
        _draw(layout, cell, "TopMetal1", [db.DBox(-lower, -lower, lower, lower)])
        _draw(layout, cell, "TopMetal2", [db.DBox(-upper, -upper, upper, upper)])
    return cell


# DUMMY RING

def ring_positions(columns: int, rows: int) -> list[tuple[int, int]]:
    """Grid positions on the outer ring, counter-clockwise from the lower left corner."""
    if columns < 3 or rows < 3:
        raise MimError(f"a dummy ring needs a grid of at least 3 x 3, not {columns} x {rows}")
    positions = [(column, 0) for column in range(columns)]
    positions += [(columns - 1, row) for row in range(1, rows)]
    positions += [(column, rows - 1) for column in range(columns - 2, -1, -1)]
    positions += [(0, row) for row in range(rows - 2, 0, -1)]
    return positions


def dummy_ring(
    layout: db.Layout, width: float, length: float, columns: int, rows: int, pitch_x: float, pitch_y: float,
    least_plate: float = 0.0,
) -> db.Cell:
    """MIM units on the outer ring of a COLUMNS x ROWS grid, unit (c, r) at (c pitch_x, r pitch_y).

    The bottom plates merge into one Metal5 band, the top plates are joined by a TopMetal1 loop, and a
    TopVia1 in every gap between neighbours ties the loop to the band, so both plates are one net."""
    positions = ring_positions(columns, rows)
    part = unit(layout, width, length, least_plate)
    plate = top_plate(width, length, least_plate)
    bottom = bottom_plate(width, length)
    if pitch_x < bottom.width() or pitch_y < bottom.height():
        raise MimError(f"ring pitch {pitch_x} x {pitch_y} um is tighter than the bottom plate")
    space = kit.rule("TM1_b")
    if pitch_x - plate.width() < space - 1e-9 or pitch_y - plate.height() < space - 1e-9:
        raise MimError(f"ring pitch {pitch_x} x {pitch_y} um leaves the top plates closer than TM1.b")

    cell, new = _cell(
        layout, f"mim_ring_{columns}x{rows}_{_nm(width)}x{_nm(length)}_{_nm(pitch_x)}x{_nm(pitch_y)}_{_nm(least_plate)}"
    )
    if not new:
        return cell
    for column, row in positions:
        cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(column * pitch_x, row * pitch_y)))

    # bottom plates
    right, top = (columns - 1) * pitch_x, (rows - 1) * pitch_y
    outer = db.DBox(bottom.left, bottom.bottom, right + bottom.right, top + bottom.top)
    inner = db.DBox(bottom.right, bottom.top, right + bottom.left, top + bottom.bottom)
    band = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*kit.layer("Metal5"))).insert(band)

    # top plates
    loop = [
        db.DBox(plate.left, plate.bottom, right + plate.right, plate.top),
        db.DBox(plate.left, top + plate.bottom, right + plate.right, top + plate.top),
        db.DBox(plate.left, plate.bottom, plate.right, top + plate.top),
        db.DBox(right + plate.left, plate.bottom, right + plate.right, top + plate.top),
    ]
    _draw(layout, cell, "TopMetal1", loop)

    # ties in the gaps
    cut = kit.rule("TV1_a")
    ties = []
    middle_x, middle_y = plate.center().x, plate.center().y
    for column in range(columns - 1):
        x = snap(column * pitch_x + (width + pitch_x) / 2 - cut / 2)
        for y in (middle_y, top + middle_y):
            ties.append(db.DBox(x, snap(y - cut / 2), x + cut, snap(y - cut / 2) + cut))
    for row in range(rows - 1):
        y = snap(row * pitch_y + (length + pitch_y) / 2 - cut / 2)
        for x in (middle_x, right + middle_x):
            ties.append(db.DBox(snap(x - cut / 2), y, snap(x - cut / 2) + cut, y + cut))
    _draw(layout, cell, "TopVia1", ties)
    return cell
