from dataclasses import dataclass

import klayout.db as db

from waitcalsizer.layout.mos import LayoutError, Units, dimension, insert, layer_index, reuse_or_create

KINDS = ("substrate", "well")


@dataclass(frozen=True)
class Guard:
    cell: db.Cell
    kind: str  # substrate (p+ taps) or well (n+ taps in NWell)
    metal: tuple[db.DBox, ...]  # Metal1 sides: bottom, right, top, left, overlapping at the corners
    outer: db.DBox  # outer edge of the Metal1 ring
    inner: db.DBox  # inner edge of the Metal1 ring


def least_gap(units: Units) -> int:
    """Clearance (database units) from the enclosed box to the ring's Activ that holds whatever lies at the box edge."""
    u = units.of
    return units.up(max(
        u("TGO_b"),  # tap Activ outside the device's thick oxide
        u("Act_b"),
        u("M1_b"),
        u("NW_f"),  # substrate tap to a PMOS well
        u("pSD_d") + u("pSD_c1"),  # tap implant to n+ Activ
        u("Gat_d"),
    ))


def _row(start: int, stop: int, cont: int, space: int, grid: Units) -> list[int]:
    """Lower edges of as many contacts as fit between START and STOP, centred."""
    count = (stop - start + space) // (cont + space)
    if count < 1:
        return []
    used = count * cont + (count - 1) * space
    first = start + grid.down((stop - start - used) / 2)
    return [first + index * (cont + space) for index in range(count)]


def guard_ring(layout: db.Layout, around: db.DBox, kind: str, gap=None, name: str | None = None) -> Guard:
    """A ring of taps around AROUND (um), its Activ GAP (um) or the least legal clearance outside it.

    A substrate ring is p+ Activ under pSD. A well ring is n+ Activ in an NWell that fills the ring
    and everything inside it, so a PMOS inside shares the ring's well. The ring is one contact wide.
    A cell of the same name already in LAYOUT is reused as it is.
    """
    if kind not in KINDS:
        raise LayoutError(f"guard ring kind must be one of {KINDS}, got {kind!r}")
    if not isinstance(around, db.DBox) or around.empty() or around.width() <= 0 or around.height() <= 0:
        raise LayoutError(f"guard ring needs a box of positive size to enclose, got {around!r}")
    units = Units(layout)
    u = units.of
    least = least_gap(units)
    clearance = least if gap is None else units.up(units.to_dbu(dimension("gap", gap)))
    if clearance < least:
        raise LayoutError(f"guard ring gap {gap} um is under the least legal {least * layout.dbu:.3f} um")

    cont, space, cont_activ, metal_end = u("Cnt_a"), u("Cnt_b"), u("Cnt_c"), u("M1_c1")
    box = around.to_itype(layout.dbu)
    inside = db.Box(units.down(box.left) - clearance, units.down(box.bottom) - clearance,
                    units.up(box.right) + clearance, units.up(box.top) + clearance)
    width = cont + 2 * cont_activ
    outside = inside.enlarged(width, width)

    # contacts: full rows along the bottom and top, columns in between
    contacts = []
    xs = _row(outside.left + cont_activ, outside.right - cont_activ, cont, space, units)
    for y in (outside.bottom + cont_activ, inside.top + cont_activ):
        contacts += [db.Box(x, y, x + cont, y + cont) for x in xs]
    ys = _row(outside.bottom + cont_activ + cont + space, outside.top - cont_activ - cont - space, cont, space, units)
    for x in (outside.left + cont_activ, inside.right + cont_activ):
        contacts += [db.Box(x, y, x + cont, y + cont) for y in ys]

    # Metal1 keeps the endcap enclosure on every side, so corner contacts need no care
    metal_grow = cont_activ - metal_end
    metal_outer = outside.enlarged(-metal_grow, -metal_grow)
    metal_inner = inside.enlarged(metal_grow, metal_grow)
    sides = [
        db.Box(metal_outer.left, metal_outer.bottom, metal_outer.right, metal_inner.bottom),
        db.Box(metal_inner.right, metal_outer.bottom, metal_outer.right, metal_outer.top),
        db.Box(metal_outer.left, metal_inner.top, metal_outer.right, metal_outer.top),
        db.Box(metal_outer.left, metal_outer.bottom, metal_inner.left, metal_outer.top),
    ]
    regions = {
        "Activ": db.Region(outside) - db.Region(inside),
        "Metal1": db.Region(metal_outer) - db.Region(metal_inner),
    }
    if kind == "substrate":
        enclose = u("pSD_c1")
        hole = inside.enlarged(-enclose, -enclose)
        if hole.empty() or hole.area() < max(units.area("pSD_l"), units.area("Act_e")):
            raise LayoutError(f"guard ring around {around} leaves a hole under the kit's least enclosed area")
        regions["pSD"] = db.Region(outside.enlarged(enclose, enclose)) - db.Region(hole)
    else:
        regions["NWell"] = db.Region(outside.enlarged(u("NW_e"), u("NW_e")))

    cell, new = reuse_or_create(layout, name or _name(kind, outside, layout.dbu))
    if new:
        insert(layout, cell, {"Cont": contacts})
        for layer, region in regions.items():
            cell.shapes(layer_index(layout, layer)).insert(region)

    dbu = layout.dbu
    return Guard(
        cell=cell,
        kind=kind,
        metal=tuple(side.to_dtype(dbu) for side in sides),
        outer=metal_outer.to_dtype(dbu),
        inner=metal_inner.to_dtype(dbu),
    )


def _name(kind: str, outside: db.Box, dbu: float) -> str:
    def text(value: int) -> str:
        return f"{value * dbu:.3f}".rstrip("0").rstrip(".").replace(".", "p").replace("-", "m")

    return f"guard_{kind}_{text(outside.left)}_{text(outside.bottom)}_{text(outside.right)}_{text(outside.top)}"
