import math
import re
from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.errors import ToolError

# model: (CDF prefix in techParams, least gate length rule, p-type)
MODELS = {
    "sg13_hv_nmos": ("nmosHV", "Gat_a3", False),
    "sg13_hv_pmos": ("pmosHV", "Gat_a4", True),
}


class LayoutError(ToolError, ValueError):
    pass


# RULES AND UNITS

def micron(name: str) -> float:
    """A techParams length ('0.45u' or a number in um) in um."""
    value = kit.rule(name)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)\s*(u?)\s*", str(value))
    if not match:
        raise LayoutError(f"kit rule {name} = {value!r} is not a length in um")
    return float(match.group(1))


class Units:
    """Rule values of the kit in database units of LAYOUT."""

    def __init__(self, layout: db.Layout):
        self.dbu = layout.dbu
        self.grid = self.of("grid")

    def to_dbu(self, value: float) -> int:
        return int(round(value / self.dbu))

    def of(self, name: str) -> int:
        return self.to_dbu(micron(name))

    def area(self, name: str) -> int:
        return int(math.ceil(micron(name) / self.dbu**2 - 1e-6))

    def up(self, value: float) -> int:
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    def down(self, value: float) -> int:
        return int(math.floor(value / self.grid + 1e-9)) * self.grid


def dimension(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name} must be a finite number in um, got {value!r}")
    return float(value)


def layer_index(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def reuse_or_create(layout: db.Layout, name: str) -> tuple[db.Cell, bool]:
    existing = layout.cell(name)
    if existing is not None:
        return existing, False
    return layout.create_cell(name), True


def insert(layout: db.Layout, cell: db.Cell, shapes: dict[str, list[db.Box]]) -> None:
    for name, boxes in shapes.items():
        index = layer_index(layout, name)
        for box in boxes:
            cell.shapes(index).insert(box)


# DEVICE DESCRIPTION

@dataclass(frozen=True)
class Terminal:
    layer: str  # kit layer name, Metal1 or GatPoly
    shapes: tuple[db.DBox, ...]  # the strap or pad first, then the fingers' pieces

    @property
    def box(self) -> db.DBox:
        return self.shapes[0]


@dataclass(frozen=True)
class Mos:
    cell: db.Cell
    model: str
    w: float  # um, all fingers
    l: float  # um
    ng: int
    drain: Terminal
    gate: Terminal
    source: Terminal
    activ: db.DBox

    @property
    def finger_width(self) -> float:
        return self.w / self.ng

    @property
    def terminals(self) -> dict[str, Terminal]:
        return {"D": self.drain, "G": self.gate, "S": self.source}


def limits(model: str) -> dict[str, float]:
    """Least and greatest finger width and gate length (um) and finger count of MODEL, from the kit."""
    if model not in MODELS:
        raise LayoutError(f"unknown device {model!r}, expected one of {sorted(MODELS)}")
    prefix, length_rule, _ = MODELS[model]
    contact_row = micron("Cnt_a") + 2 * micron("Cnt_c")
    return {
        "min_w": max(micron(f"{prefix}_minW"), contact_row),
        "max_w": micron(f"{prefix}_maxW"),
        "min_l": max(micron(length_rule), micron(f"{prefix}_minL")),
        "max_l": micron(f"{prefix}_maxL"),
        "max_ng": int(micron(f"{prefix}_maxNG")),
    }


def check(model: str, w, l, ng) -> tuple[float, float, int]:
    """The size as (w, l, ng), or LayoutError when MODEL cannot be drawn at W, L (um) and NG fingers."""
    bounds = limits(model)
    w = dimension("w", w)
    l = dimension("l", l)
    if isinstance(ng, bool) or not isinstance(ng, int):
        raise LayoutError(f"ng must be a whole number of fingers, got {ng!r}")
    if ng < 1 or ng > bounds["max_ng"]:
        raise LayoutError(f"{model}: ng = {ng} is outside 1 to {bounds['max_ng']}")

    grid = micron("grid")
    finger = w / ng
    if abs(finger / grid - round(finger / grid)) > 1e-6:
        raise LayoutError(f"{model}: finger width w/ng = {finger:.6g} um is off the {grid} um grid")
    if abs(l / grid - round(l / grid)) > 1e-6:
        raise LayoutError(f"{model}: l = {l:.6g} um is off the {grid} um grid")
    if finger < bounds["min_w"] - 1e-9:
        raise LayoutError(f"{model}: finger width w/ng = {finger:.6g} um is under the kit's least {bounds['min_w']} um")
    if finger > bounds["max_w"] + 1e-9:
        raise LayoutError(f"{model}: finger width w/ng = {finger:.6g} um is over the kit's greatest {bounds['max_w']} um")
    if l < bounds["min_l"] - 1e-9:
        raise LayoutError(f"{model}: l = {l:.6g} um is under the kit's least HV gate length {bounds['min_l']} um")
    if l > bounds["max_l"] + 1e-9:
        raise LayoutError(f"{model}: l = {l:.6g} um is over the kit's greatest {bounds['max_l']} um")
    return w, l, ng


# GEOMETRY

def _geometry(units: Units, model: str, finger: int, length: int, ng: int, strap: bool) -> tuple[dict, dict]:
    """Shapes by layer and terminal pieces by name, in database units, Activ starting at the origin."""
    u = units.of
    _, _, p_type = MODELS[model]
    cont, cont_space, cont_activ = u("Cnt_a"), u("Cnt_b"), u("Cnt_c")
    cont_gate, cont_poly, poly_cont_activ = u("Cnt_f"), u("Cnt_d"), u("Cnt_e")
    metal_side, metal_end = u("M1_c"), u("M1_c1")
    metal_width, metal_space = u("M1_a"), u("M1_b")
    metal_area = units.area("M1_d")
    endcap = max(u("Gat_c"), u("Gat_d"))

    # columns of source and drain contacts, finger k between columns k-1 and k
    end_extra = max(0, u("Act_c") - (cont_gate + cont + cont_activ))
    pitch = cont + 2 * cont_gate + length
    columns = [end_extra + cont_activ + k * pitch for k in range(ng + 1)]
    activ = db.Box(0, 0, columns[-1] + cont + cont_activ + end_extra, finger)
    gates = [db.Box(columns[k - 1] + cont + cont_gate, 0, columns[k] - cont_gate, finger) for k in range(1, ng + 1)]

    count = (finger - 2 * cont_activ + cont_space) // (cont + cont_space)
    used = count * cont + (count - 1) * cont_space
    first = cont_activ + units.down((finger - 2 * cont_activ - used) / 2)
    rows = [first + index * (cont + cont_space) for index in range(count)]
    contacts = [db.Box(x, y, x + cont, y + cont) for x in columns for y in rows]

    strip_width = max(metal_width, cont + 2 * metal_side)
    strip_grow = units.up((strip_width - cont) / 2)
    strip_bottom = min(0, rows[0] - metal_end)
    strip_top = max(finger, rows[-1] + cont + metal_end)
    strips = [db.Box(x - strip_grow, strip_bottom, x + cont + strip_grow, strip_top) for x in columns]
    source_index = list(range(0, ng + 1, 2))
    drain_index = list(range(1, ng + 1, 2))

    poly = []
    gate_pieces = []
    metal_pad = []
    poly_top = -endcap
    poly_bottom = poly_top
    if strap:
        # gates joined by a poly bar under the Activ, contacted left of the first source column
        poly_bottom = poly_top - (cont + 2 * cont_poly)
        pad_right = min(-poly_cont_activ, strips[0].left - metal_space - metal_end)
        pad_right = units.down(pad_right)
        contact = db.Box(pad_right - cont, poly_bottom + cont_poly, pad_right, poly_bottom + cont_poly + cont)
        contacts.append(contact)
        poly.append(db.Box(contact.left - cont_poly, poly_bottom, gates[-1].right, poly_top))
        pad = contact.enlarged(metal_end, metal_end)
        if pad.area() < metal_area:
            pad = db.Box(pad.right - units.up(metal_area / pad.height()), pad.bottom, pad.right, pad.top)
        metal_pad.append(pad)
        gate_pieces.append(pad)
    fingers = [db.Box(gate.left, poly_bottom, gate.right, finger + endcap) for gate in gates]
    poly += fingers
    if not strap:
        gate_pieces += fingers

    def lengthen(box: db.Box, upward: bool) -> db.Box:
        need = units.up(metal_area / box.width()) if box.area() < metal_area else box.height()
        if upward:
            return db.Box(box.left, box.bottom, box.right, box.bottom + need)
        return db.Box(box.left, box.top - need, box.right, box.top)

    metal = list(metal_pad)
    pieces = {"G": gate_pieces}
    drains = [strips[k] for k in drain_index]
    sources = [strips[k] for k in source_index]
    if strap and len(drains) > 1:
        bar_bottom = max(strip.top for strip in sources) + metal_space
        drain_bar = db.Box(drains[0].left, bar_bottom, drains[-1].right, bar_bottom + metal_width)
        drains = [db.Box(strip.left, strip.bottom, strip.right, drain_bar.top) for strip in drains]
        pieces["D"] = [drain_bar] + drains
    else:
        drains = [lengthen(strip, upward=True) for strip in drains]
        pieces["D"] = drains
    if strap and len(sources) > 1:
        bar_top = min(min(strip.bottom for strip in drains) - metal_space, poly_bottom)
        source_bar = db.Box(sources[0].left, bar_top - metal_width, sources[-1].right, bar_top)
        sources = [db.Box(strip.left, source_bar.bottom, strip.right, strip.top) for strip in sources]
        pieces["S"] = [source_bar] + sources
    else:
        sources = [lengthen(strip, upward=False) for strip in sources]
        pieces["S"] = sources
    metal += pieces["D"] + pieces["S"]

    # thick oxide over the channel and the poly, NWell and pSD for the PMOS
    tgo_x = u("TGO_a")
    tgo_y = max(u("TGO_a"), u("TGO_c"))
    oxide = activ.enlarged(tgo_x, tgo_y)
    for box in poly:
        oxide += box
    shapes = {"Activ": [activ], "GatPoly": poly, "Cont": contacts, "Metal1": metal}
    if p_type:
        well = activ.enlarged(u("NW_c1"), u("NW_c1"))
        oxide += well
        well = oxide.dup()
        gate_margin = activ.right - gates[-1].right
        implant_x = max(u("pSD_c"), u("pSD_i1") - gate_margin)
        implant_y = max(u("pSD_c"), u("pSD_i1"))
        shapes["pSD"] = [activ.enlarged(implant_x, implant_y)]
        shapes["NWell"] = [well]
    # N+ source and drain are Activ outside pSD. No nSD is drawn, because the kit's LVS deck drops any MOS under it.
    shapes["ThickGateOx"] = [oxide]
    return shapes, pieces


def cell_name(model: str, w: float, l: float, ng: int, strap: bool) -> str:
    def text(value: float) -> str:
        return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")

    return f"{model}_w{text(w)}_l{text(l)}_ng{ng}" + ("" if strap else "_open")


def draw(layout: db.Layout, model: str, w, l, ng=1, strap: bool = True, name: str | None = None) -> Mos:
    """MODEL of total width W and length L (um) in NG fingers, as a cell of LAYOUT.

    With STRAP the gates share a contacted poly bar on the left and the source and drain
    columns are joined on Metal1 (drains above the Activ, sources below), so each terminal
    is one piece. Without it every column and gate finger stays apart for the caller to route.
    A cell of the same name already in LAYOUT is reused as it is.
    """
    w, l, ng = check(model, w, l, ng)
    if not isinstance(strap, bool):
        raise LayoutError(f"strap must be True or False, got {strap!r}")
    units = Units(layout)
    finger = units.to_dbu(w / ng)
    shapes, pieces = _geometry(units, model, finger, units.to_dbu(l), ng, strap)

    cell, new = reuse_or_create(layout, name or cell_name(model, w, l, ng, strap))
    if new:
        insert(layout, cell, shapes)
    dbu = layout.dbu

    def terminal(key: str, layer: str) -> Terminal:
        return Terminal(layer, tuple(box.to_dtype(dbu) for box in pieces[key]))

    return Mos(
        cell=cell,
        model=model,
        w=w,
        l=l,
        ng=ng,
        drain=terminal("D", "Metal1"),
        gate=terminal("G", "Metal1" if strap else "GatPoly"),
        source=terminal("S", "Metal1"),
        activ=shapes["Activ"][0].to_dtype(dbu),
    )


def sg13_hv_nmos(layout: db.Layout, w, l, ng=1, strap: bool = True, name: str | None = None) -> Mos:
    return draw(layout, "sg13_hv_nmos", w, l, ng, strap, name)


def sg13_hv_pmos(layout: db.Layout, w, l, ng=1, strap: bool = True, name: str | None = None) -> Mos:
    return draw(layout, "sg13_hv_pmos", w, l, ng, strap, name)
