import math
from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.layout import mos
from waitcalsizer.layout.canvas import Canvas
from waitcalsizer.layout.mim import snap

# via: (cut size rule, lower metal, upper metal)
VIAS = {
    "Via1": ("V1_a", "Metal1", "Metal2"),
    "Via2": ("Vn_a", "Metal2", "Metal3"),
    "Via3": ("Vn_a", "Metal3", "Metal4"),
    "Via4": ("Vn_a", "Metal4", "Metal5"),
}


# RULE DISTANCES

def cut(via: str) -> float:
    return kit.rule(VIAS[via][0])


def endcap() -> float:
    return max(kit.rule("V1_c1"), kit.rule("Vn_c1"), kit.rule("Mn_c1"))


def wire() -> float:
    return snap(max(kit.rule("Mn_a"), cut("Via2") + 2 * kit.rule("Mn_c")), up=True)


def pad() -> float:
    """Side of a square landing that holds a cut with endcaps all round and meets the metal's least area."""
    return snap(max(cut("Via2") + 2 * endcap(), math.sqrt(kit.rule("Mn_d"))), up=True)


def pitch() -> float:
    return snap(max(wire() + kit.rule("Mn_b"), cut("Via2") + kit.rule("Vn_b")), up=True)


def device_gap() -> float:
    return snap(kit.rule("M1_b") + kit.rule("Mn_b"), up=True)


def wide_space() -> float:
    # the C_H bottom plate is wide metal, so its neighbours keep the wide-metal space
    return max(kit.rule("Mn_b"), kit.rule("Mn_e"))


# DRAWING

class RoutingCanvas(Canvas):
    def square(self, layer: str, x: float, y: float, side: float) -> None:
        half = snap(side / 2, up=True)
        self.box(layer, db.DBox(x - half, y - half, x + half, y + half))

    def via(self, via: str, x: float, y: float) -> None:
        self.square(via, x, y, cut(via))

    def vertical(self, x0: float, x1: float, y0: float, y1: float, layer: str = "Metal2") -> None:
        """A wire over the cuts at (x0 or x1, y0) and (x0 or x1, y1), endcaps included."""
        half, reach = wire() / 2, cut("Via2") / 2 + endcap()
        left, right = min(x0, x1), max(x0, x1)
        self.box(layer, db.DBox(left - half, min(y0, y1) - reach, right + half, max(y0, y1) + reach))

    def horizontal(self, y: float, x0: float, x1: float, layer: str = "Metal3") -> None:
        half, reach = wire() / 2, cut("Via2") / 2 + endcap()
        self.box(layer, db.DBox(min(x0, x1) - reach, y - half, max(x0, x1) + reach, y + half))

    def stack(self, x: float, y: float, first: str, last: str) -> None:
        """Cuts from metal FIRST up to metal LAST at one point, with a square landing on every metal between."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        metals = order[order.index(first): order.index(last) + 1]
        for lower, upper in zip(metals, metals[1:]):
            via = next(name for name, (_, below, above) in VIAS.items() if below == lower and above == upper)
            self.via(via, x, y)
        for metal in metals[1:-1]:
            self.square(metal, x, y, pad())


@dataclass(frozen=True)
class Placed:
    device: mos.Mos
    trans: db.DTrans

    @property
    def bbox(self) -> db.DBox:
        return self.device.cell.dbbox().transformed(self.trans)

    def local(self, key: str) -> db.DPoint:
        """Via point of terminal KEY in the device's own coordinates."""
        terminal = self.device.terminals[key]
        if key == "G":
            centre = terminal.box.center()
            return db.DPoint(snap(centre.x), snap(centre.y))
        strip = terminal.shapes[1] if len(terminal.shapes) > 1 else terminal.shapes[0]
        return db.DPoint(snap(strip.center().x), snap(self.device.activ.center().y))

    def point(self, key: str) -> db.DPoint:
        return self.trans * self.local(key)

    def piece(self, key: str) -> db.DBox:
        return self.device.terminals[key].box.transformed(self.trans)


def orientation(mirror: bool, flip: bool) -> int:
    """DTrans code of a device mirrored left to right (MIRROR), upside down (FLIP) or both."""
    return {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror, flip]


def place(canvas: RoutingCanvas, device: mos.Mos, x: float, y: float, mirror: bool = False, keys: str = "GSD",
          flip: bool = False) -> Placed:
    trans = db.DTrans(orientation(mirror, flip), db.DVector(x, y))
    canvas.cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    placed = Placed(device, trans)

    # Via1 on the gate pad and on the diffusion columns that are routed
    height = cut("Via1") + 2 * kit.rule("V1_c1")
    width = cut("Via1") + 2 * kit.rule("V1_c")
    for key in keys:
        point = placed.point(key)
        if key != "G":
            canvas.box("Metal1", db.DBox(point.x - width / 2, point.y - height / 2, point.x + width / 2, point.y + height / 2))
        canvas.via("Via1", point.x, point.y)
    return placed


def union(boxes) -> db.DBox:
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def tie(canvas: RoutingCanvas, placed: Placed, rail: db.DBox) -> None:
    """Metal1 from the source column of PLACED straight to the ring side RAIL, below or above it."""
    source = placed.piece("S")
    canvas.box("Metal1", db.DBox(source.left, min(rail.bottom, source.bottom), source.right, max(rail.top, source.top)))
