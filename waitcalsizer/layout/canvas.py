from pathlib import Path

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.layout.mim import snap


class Canvas:
    """Boxes and labels on the kit's layers, by name, in one cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout, self.cell = layout, cell

    def box(self, layer: str, box: db.DBox) -> None:
        self.cell.shapes(self.layout.layer(*kit.layer(layer))).insert(box)

    def label(self, layer: str, text: str, point: db.DPoint) -> None:
        index = self.layout.layer(*kit.layer(f"{layer}.text"))
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(point.x), snap(point.y))))


def via4_to_mim() -> float:
    # Magic's tech keeps a Via4 this far from a MIM (its MIM.i), which the kit's KLayout decks do not check.
    return kit.rule("Mim_c") + kit.rule("Mn_b")


def write_gds(draw, gds_path) -> None:
    """Calls DRAW on a new layout in the kit's database unit and writes it to GDS_PATH."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    path = Path(gds_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
