from dataclasses import dataclass

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.caps import CapsPlan
from waitcalsizer.dac import DacPlan, Drivers
from waitcalsizer.layout import caps_layout, cmp_layout, dac_layout, mos, routing, switch_layout
from waitcalsizer.layout.canvas import write_gds
from waitcalsizer.layout.mim import snap
from waitcalsizer.switch_cell import SwitchSizes
from waitcalsizer.top_cell import BITS, TOP_CELL

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# FLOORPLAN (um)
# capfe_dac sits at the bottom. capfe_caps, turned half round, sits over its right end with its pins on its upper
# edge, and capfe_switch over it with its pins on its lower edge, so that X drops from S3 straight onto the caps'
# X spine. capfe_cmp, mirrored, sits left of them with its X pin on its right edge at the same height. PRE, VREF
# and RST leave the switch on its left and climb, between VSS wires, to the comparator's pins on its upper edge.
DAC_TO_CAPS = 0.5
CAPS_TO_SPINE = 2.0  # caps' right edge to the end of the DAC's D spine, so the D stack keeps TopMetal1 space
CHANNEL = 5.8  # caps' upper edge to the switch's lower edge
X_LEVEL = 2.9  # X stack over the caps' upper edge
PIN_OVERLAP = 0.5  # X enters the comparator's pin this far below its upper end
COLUMN_GAP = 4.0  # comparator to the caps and switch
TRACKS_OVER_CMP = 1.0
SUPPLY_WIDTH = 2.0
SUPPLY_GAP = 2.0  # left supply column to the DAC
PORT_MARGIN = 1.5


class LayoutError(mos.LayoutError):
    pass


@dataclass(frozen=True)
class Pin:
    layer: str
    point: db.DPoint
    box: db.DBox  # bounding box of the pin's metal, merged
    shape: db.DPolygon

    def moved(self, trans: db.DTrans) -> "Pin":
        return Pin(self.layer, trans * self.point, self.box.transformed(trans), self.shape.transformed(trans))

    def top_end(self) -> db.DBox:
        """The part of the pin's metal that reaches its upper edge."""
        edge = db.Region(self.shape.to_itype(0.001)) & db.Region(db.DBox(self.box.left, self.box.top - 0.01, self.box.right, self.box.top).to_itype(0.001))
        return edge.bbox().to_dtype(0.001)


def pins(layout: db.Layout, cell: db.Cell) -> dict[str, Pin]:
    """Every label of CELL's own that lies on metal, with the merged metal under it. A label on no metal is
    left out, so a cell that lost the metal of a pin fails where that pin is needed."""
    found = {}
    for metal in METALS:
        text_index = layout.find_layer(*kit.layer(f"{metal}.text"))
        metal_index = layout.find_layer(*kit.layer(metal))
        if text_index is None or metal_index is None:
            continue
        texts = [shape.dtext for shape in cell.shapes(text_index).each() if shape.is_text()]
        if not texts:
            continue
        merged = db.Region(cell.begin_shapes_rec(metal_index)).merged()
        for text in texts:
            point = db.DPoint(text.x, text.y)
            under = [polygon.to_dtype(layout.dbu) for polygon in merged.each() if polygon.to_dtype(layout.dbu).inside(point)]
            if under:
                found.setdefault(text.string, Pin(metal, point, under[0].bbox(), under[0]))
    return found


def need(cell_pins: dict, cell: str, *names: str) -> None:
    missing = [name for name in names if name not in cell_pins]
    if missing:
        raise LayoutError(f"{cell} has no pin {', '.join(missing)} on metal")


class TopCanvas(routing.RoutingCanvas):
    def rail(self, layer: str, x0: float, y0: float, x1: float, y1: float, width: float) -> None:
        """A straight wire of WIDTH along x or along y, ends included."""
        half = width / 2
        if y0 == y1:
            self.box(layer, db.DBox(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
        else:
            self.box(layer, db.DBox(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half))

    def to_top(self, x: float, y: float, first: str = "Metal2") -> None:
        """FIRST to TopMetal2 at one point: the routing stack, then TopVia1 and TopVia2 on square landings."""
        self.stack(x, y, first, "Metal5")
        self.square("Metal5", x, y, kit.rule("TV1_a") + 2 * kit.rule("TV1_c"))
        self.square("TopVia1", x, y, kit.rule("TV1_a"))
        self.square("TopMetal1", x, y, kit.rule("TV2_a") + 2 * kit.rule("TV2_c"))
        self.square("TopVia2", x, y, kit.rule("TV2_a"))
        self.square("TopMetal2", x, y, max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d")))


def draw(caps_plan: CapsPlan, switch_sizes: SwitchSizes, dac_plan: DacPlan, drivers: Drivers, layout: db.Layout) -> db.Cell:
    if layout.cell(TOP_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {TOP_CELL}")
    cells = {
        "caps": caps_layout.draw(caps_plan, layout),
        "switch": switch_layout.draw(switch_sizes, layout),
        "dac": dac_layout.draw(dac_plan, drivers, layout),
        "cmp": cmp_layout.draw(layout),
    }
    local = {key: pins(layout, cell) for key, cell in cells.items()}
    need(local["caps"], "capfe_caps", "X", "D", "BR", "BS")
    need(local["switch"], "capfe_switch", "X", "D", "BR", "BS", "PHI_R", "PHI_S", "PRE", "VREF", "RST", "VSS", "VDD")
    need(local["dac"], "capfe_dac", "D", "VSS", "VDD", *BITS)
    need(local["cmp"], "capfe_cmp", "X", "PRE", "VREF", "RST", "CLK", "CMP", "VSS", "VDD")
    boxes = {key: cell.dbbox() for key, cell in cells.items()}
    pitch, wire = routing.pitch(), routing.wire()

    # PLACEMENT
    dac_spine = local["dac"]["D"].top_end()
    caps_x = snap(dac_spine.left - CAPS_TO_SPINE + boxes["caps"].left, up=False)
    caps_y = snap(boxes["dac"].top + DAC_TO_CAPS + boxes["caps"].top, up=True)
    caps_t = db.DTrans(db.DTrans.R180, db.DVector(caps_x, caps_y))
    caps_spine = local["caps"]["X"].box.transformed(caps_t)
    caps_top = caps_y - boxes["caps"].bottom

    switch_x = snap(caps_spine.center().x - local["switch"]["X"].point.x)
    switch_y = snap(caps_top + CHANNEL - boxes["switch"].bottom, up=True)
    switch_t = db.DTrans(db.DVector(switch_x, switch_y))

    x_level = snap(caps_top + X_LEVEL)
    column_left = min(boxes["caps"].transformed(caps_t).left, boxes["switch"].transformed(switch_t).left)
    cmp_x = snap(column_left - COLUMN_GAP + boxes["cmp"].left, up=False)
    cmp_y = snap(x_level + PIN_OVERLAP - local["cmp"]["X"].box.top, up=False)
    cmp_t = db.DTrans(db.DTrans.M90, db.DVector(cmp_x, cmp_y))

    top = layout.create_cell(TOP_CELL)
    placed = {"caps": caps_t, "switch": switch_t, "dac": db.DTrans(), "cmp": cmp_t}
    for key, trans in placed.items():
        top.insert(db.DCellInstArray(cells[key].cell_index(), trans))
    at = {key: {name: pin.moved(placed[key]) for name, pin in local[key].items()} for key in cells}
    outline = {key: boxes[key].transformed(placed[key]) for key in cells}
    canvas = TopCanvas(layout, top)

    cmp_x_pin = at["cmp"]["X"].box
    if not caps_spine.left + 1 <= at["switch"]["X"].point.x <= caps_spine.right - 1:
        raise LayoutError("S3's X exit does not lie over the caps' X spine")
    if cmp_x_pin.right > column_left - COLUMN_GAP / 2:
        raise LayoutError("the comparator's X pin is not on its right edge after mirroring")

    # X: S3's exit, the caps' spine and the comparator's pin meet at one stack
    x_exit = at["switch"]["X"]
    canvas.vertical(x_exit.point.x, x_exit.point.x, x_level, x_exit.box.bottom)
    canvas.to_top(x_exit.point.x, x_level)
    tm2 = max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d"))
    canvas.box("TopMetal2", db.DBox(x_exit.point.x - tm2 / 2, caps_spine.top - tm2, x_exit.point.x + tm2 / 2, x_level))
    canvas.horizontal(x_level, cmp_x_pin.left, x_exit.point.x, layer="Metal4")
    canvas.label("Metal4", "X", db.DPoint(snap((cmp_x_pin.right + x_exit.point.x) / 2), x_level))

    # D: a Metal4 track over the caps joins the switch's exit, the caps' pin and the DAC's spine
    d_level = snap(caps_top + pitch * 2)
    d_switch, d_caps = at["switch"]["D"], at["caps"]["D"]
    d_spine_x = snap(dac_spine.center().x)
    canvas.vertical(d_switch.point.x, d_switch.point.x, d_level, d_switch.box.bottom)
    canvas.stack(d_switch.point.x, d_level, "Metal2", "Metal4")
    canvas.box("Metal3", db.DBox(d_caps.box.left, d_caps.box.bottom, d_caps.box.right, d_level + wire / 2))
    canvas.via("Via3", d_caps.point.x, d_level)
    canvas.square("Metal3", d_caps.point.x, d_level, routing.pad())
    canvas.horizontal(d_level, d_switch.point.x, d_spine_x, layer="Metal4")
    canvas.to_top(d_spine_x, d_level, "Metal4")
    if dac_spine.width() < tm2:
        raise LayoutError(f"the DAC's D spine is {dac_spine.width():.2f} um wide at its upper end, narrower than TopMetal2's least width")
    canvas.box("TopMetal2", db.DBox(dac_spine.left, dac_spine.top - tm2, dac_spine.right, d_level + tm2 / 2))

    # BOTTOM PLATES AND PHASES: Metal3 tracks in the channel, Metal2 down from the switch
    right_edge = snap(max(outline["switch"].right, dac_spine.right) + 2 * SUPPLY_GAP + SUPPLY_WIDTH, up=True)
    levels = {name: snap(d_level + pitch * (index + 2)) for index, name in enumerate(("BR", "BS", "PHI_R", "PHI_S"))}
    for name in ("BR", "BS"):
        source, sink = at["switch"][name], at["caps"][name]
        y = levels[name]
        canvas.vertical(source.point.x, source.point.x, y, source.box.bottom)
        canvas.via("Via2", source.point.x, y)
        # the track stops at the far side of the caps' pin, which has the next pin one space away
        reach = routing.cut("Via2") / 2 + routing.endcap()
        toward = 1 if sink.box.center().x > source.point.x else -1
        ends = (source.point.x - toward * reach, sink.box.center().x + toward * wire / 2)
        canvas.box("Metal3", db.DBox(min(ends), y - wire / 2, max(ends), y + wire / 2))
        canvas.box("Metal3", db.DBox(sink.box.left, sink.box.bottom, sink.box.right, y + wire / 2))
    for name in ("PHI_R", "PHI_S"):
        source, y = at["switch"][name], levels[name]
        canvas.vertical(source.point.x, source.point.x, y, source.box.bottom)
        canvas.via("Via2", source.point.x, y)
        canvas.horizontal(y, source.point.x, right_edge)
        canvas.label("Metal3", name, db.DPoint(right_edge, y))

    # PRE, VREF AND RST: up the gap between VSS wires, then over the comparator to its pins
    # The exits leave the switch from the bottom up in this order, each to its own column and track, so that
    # none crosses another; RST's track only crosses VREF's pin at the comparator.
    order = ("PRE", "VSS", "RST", "VSS", "VREF")
    column_x = [snap(column_left - COLUMN_GAP / 2 - pitch * (len(order) - 1) / 2 + pitch * index) for index in range(len(order))]
    cmp_top = outline["cmp"].top
    track_y = [snap(cmp_top + TRACKS_OVER_CMP + pitch * index, up=True) for index in range(len(order))]
    vss_y = snap(track_y[-1] + pitch + SUPPLY_WIDTH / 2, up=True)
    vdd_y = snap(vss_y + SUPPLY_WIDTH + SUPPLY_GAP, up=True)
    top_edge = snap(vdd_y + SUPPLY_WIDTH / 2 + PORT_MARGIN, up=True)
    switch_pins = at["switch"]
    leftmost = min(at["cmp"][name].point.x for name in ("PRE", "VREF", "RST", "CLK", "CMP", "VSS", "VDD"))
    exits_y = [switch_pins[name].point.y for name in order if name != "VSS"]
    if exits_y != sorted(exits_y):
        raise LayoutError("the switch's PRE, RST and VREF exits are not in that order from the bottom up")
    vss_strap_y = snap((switch_pins["PRE"].point.y + switch_pins["RST"].point.y) / 2)
    rst_port_x = snap(leftmost - 2 * pitch)
    for index, (name, x, y) in enumerate(zip(order, column_x, track_y)):
        if name == "VSS":
            canvas.vertical(x, x, vss_strap_y, vss_y)
            canvas.via("Via1", x, vss_strap_y)
            canvas.horizontal(y, leftmost - pitch, x)
            canvas.via("Via2", x, y)
            continue
        exit_pin = switch_pins[name]
        canvas.horizontal(exit_pin.point.y, x, exit_pin.box.right)
        canvas.via("Via2", x, exit_pin.point.y)
        canvas.vertical(x, x, exit_pin.point.y, y)
        canvas.via("Via2", x, y)
        target = at["cmp"][name]
        canvas.horizontal(y, rst_port_x if name == "RST" else target.point.x, x)
        canvas.via("Via3", target.point.x, y)
        canvas.vertical(target.point.x, target.point.x, target.box.top - wire, y, layer="Metal4")
        if name == "RST":
            # the port leaves left of the comparator's pins, clear of VREF's track
            canvas.via("Via2", rst_port_x, y)
            canvas.vertical(rst_port_x, rst_port_x, y, top_edge)
            canvas.label("Metal2", name, db.DPoint(rst_port_x, top_edge))
    ring = switch_pins["VSS"].box
    strap = routing.cut("Via1") / 2 + kit.rule("V1_c1")
    canvas.box("Metal1", db.DBox(column_x[1] - strap, vss_strap_y - strap, ring.left + wire, vss_strap_y + strap))

    # CLK AND CMP PORTS
    for name in ("CLK", "CMP"):
        pin = at["cmp"][name]
        canvas.vertical(pin.point.x, pin.point.x, pin.box.top - wire, top_edge, layer="Metal4")
        canvas.label("Metal4", name, db.DPoint(pin.point.x, top_edge))

    # SUPPLIES
    # VDD and VSS climb the left side from the DAC's rails to two rails over the comparator; the comparator's
    # pins, the switch's rings and the caps' dummy ring join them.
    dac_vss, dac_vdd = at["dac"]["VSS"], at["dac"]["VDD"]
    if dac_vss.layer != "Metal1" or dac_vdd.layer != "Metal1":
        raise LayoutError("the DAC's supply pins are not its Metal1 rails")
    vss_x = snap(outline["dac"].left - SUPPLY_GAP - SUPPLY_WIDTH / 2, up=False)
    vdd_x = snap(vss_x - SUPPLY_WIDTH - SUPPLY_GAP, up=False)
    rail_right = snap(outline["switch"].right + SUPPLY_GAP + SUPPLY_WIDTH / 2, up=True)
    canvas.box("Metal1", db.DBox(vss_x - SUPPLY_WIDTH / 2, dac_vss.box.bottom, dac_vss.box.left + wire, dac_vss.box.top))
    canvas.box("Metal1", db.DBox(vdd_x - SUPPLY_WIDTH / 2, dac_vdd.box.bottom, dac_vdd.box.left + wire, dac_vdd.box.top))
    for x, rail, bottom in ((vss_x, vss_y, dac_vss.box.center().y), (vdd_x, vdd_y, dac_vdd.box.center().y)):
        canvas.rail("Metal2", x, bottom, x, rail, SUPPLY_WIDTH)
        canvas.rail("Metal3", x, rail, rail_right if rail == vdd_y else snap(column_x[-1] + pitch), rail, SUPPLY_WIDTH)
        for offset in (-0.5, 0.5):
            canvas.via("Via1", x + offset, bottom)
            canvas.via("Via2", x + offset, rail)
    for x in (column_x[1], column_x[3]):
        canvas.via("Via2", x, vss_y)
    for name, rail in (("VSS", vss_y), ("VDD", vdd_y)):
        pin = at["cmp"][name]
        canvas.vertical(pin.point.x, pin.point.x, pin.box.top - wire, rail, layer="Metal4")
        canvas.via("Via3", pin.point.x, rail)

    # the switch's well ring, out on its right side and up to the VDD rail
    well = switch_pins["VDD"].box
    canvas.box("Metal1", db.DBox(well.right - wire, well.top - 2 * wire, rail_right + SUPPLY_WIDTH / 2, well.top))
    canvas.rail("Metal2", rail_right, well.top - wire, rail_right, vdd_y, SUPPLY_WIDTH)
    canvas.via("Via1", rail_right, well.top - wire)
    canvas.via("Via2", rail_right, vdd_y)

    # the caps' dummy ring to the DAC's, on Metal5 between the arrays
    caps_outline = outline["caps"]
    bridge = db.DBox(caps_outline.left + 4, outline["dac"].top - 3, caps_outline.left + 12, caps_outline.bottom + 0.5)
    canvas.box("Metal5", bridge)

    # PORT LABELS AT THE DAC
    for name in BITS:
        pin = at["dac"][name]
        canvas.label(pin.layer, name, pin.point)
    canvas.label("Metal1", "VSS", dac_vss.point)
    canvas.label("Metal1", "VDD", dac_vdd.point)
    return top


def write(caps_plan: CapsPlan, switch_sizes: SwitchSizes, dac_plan: DacPlan, drivers: Drivers, gds_path) -> None:
    write_gds(lambda layout: draw(caps_plan, switch_sizes, dac_plan, drivers, layout), gds_path)
