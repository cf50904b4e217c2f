import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.layout import mim, mos, routing
from waitcalsizer.layout.canvas import via4_to_mim, write_gds
from waitcalsizer.layout.guard import guard_ring, least_gap
from waitcalsizer.layout.mim import snap
from waitcalsizer.switch_cell import TOP_CELL, Device, SwitchSizes


TIED = ("NV", "NR1", "NR2", "NS1", "NS2")  # NMOS whose source is VSS


class LayoutError(mos.LayoutError):
    pass


def _draw_mos(layout: db.Layout, device: Device) -> mos.Mos:
    return mos.draw(layout, device.model, device.w, device.l, device.ng)


def draw(sizes: SwitchSizes, layout: db.Layout) -> db.Cell:
    if layout.cell(TOP_CELL) is not None:
        raise LayoutError(f"the layout already holds a cell {TOP_CELL}")
    top = layout.create_cell(TOP_CELL)
    canvas = routing.RoutingCanvas(layout, top)
    units = mos.Units(layout)
    gap = routing.device_gap()
    pitch = routing.pitch()

    # COLUMNS
    # (NMOS name, size, mirrored, PMOS name, size, terminal that lines up the pair)
    columns = [
        ("SV", sizes.s_v, True, None, None, None),
        ("S3", sizes.s3, False, None, None, None),
        ("SD", sizes.s_d, False, None, None, None),
        ("NV", sizes.vcm_n, False, "PV", sizes.vcm_p, "G"),
        ("NR1", sizes.driver_in_n, False, "PR1", sizes.driver_in_p, "D"),
        ("NR2", sizes.driver_out_n, False, "PR2", sizes.driver_out_p, "D"),
        ("NS1", sizes.driver_in_n, False, "PS1", sizes.driver_in_p, "D"),
        ("NS2", sizes.driver_out_n, False, "PS2", sizes.driver_out_p, "D"),
    ]
    nmos, pmos, pmos_x = {}, {}, {}
    cursor = 0.0
    for n_name, n_size, mirror, p_name, p_size, align in columns:
        n_device = _draw_mos(layout, n_size)
        n_box = n_device.cell.dbbox().transformed(db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0))
        left, right = n_box.left, n_box.right
        if p_name:
            p_device = _draw_mos(layout, p_size)
            shift = routing.Placed(n_device, db.DTrans()).local(align).x - routing.Placed(p_device, db.DTrans()).local(align).x
            left = min(left, p_device.cell.dbbox().left + shift)
            right = max(right, p_device.cell.dbbox().right + shift)
        origin = snap(cursor - left)
        nmos[n_name] = routing.place(canvas, n_device, origin, 0.0, mirror, "GD" if n_name in TIED else "GSD")
        if p_name:
            pmos[p_name] = p_device
            pmos_x[p_name] = snap(origin + shift)
        cursor = origin + right + gap

    # SUBSTRATE RING
    n_box = routing.union(placed.bbox for placed in nmos.values())
    canvas.box("ThickGateOx", n_box)
    substrate = guard_ring(layout, n_box, "substrate")
    top.insert(db.DCellInstArray(substrate.cell.cell_index(), db.DTrans()))
    bottom_rail = substrate.metal[0]
    for name in TIED:
        routing.tie(canvas, nmos[name], bottom_rail)

    # CHANNEL
    low = snap(substrate.outer.top + pitch / 2, up=True)
    high = snap(low + pitch, up=True)

    # WELL RING AND PMOS ROW
    ring_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    tap_edge = kit.rule("Cnt_c") - kit.rule("M1_c1")  # ring Activ beyond its Metal1
    well_bottom = snap(max(high + pitch / 2, substrate.outer.top + tap_edge + kit.rule("NW_f")), up=True)
    p_bottom = min(device.cell.dbbox().bottom for device in pmos.values())
    ring_gap = least_gap(units) * layout.dbu
    row = snap(well_bottom + kit.rule("NW_e") + ring_width + ring_gap - p_bottom, up=True)
    p_placed = {name: routing.place(canvas, device, pmos_x[name], row, keys="GD") for name, device in pmos.items()}
    p_box = routing.union(placed.bbox for placed in p_placed.values())
    canvas.box("ThickGateOx", p_box)
    well = guard_ring(layout, p_box, "well")
    top.insert(db.DCellInstArray(well.cell.cell_index(), db.DTrans()))
    for placed in p_placed.values():
        routing.tie(canvas, placed, well.metal[0])

    # RST
    gates = [nmos[name].point("G") for name in ("SV", "S3", "SD")]
    for point in gates:
        canvas.vertical(point.x, point.x, point.y, low)
        canvas.via("Via2", point.x, low)
    canvas.horizontal(low, min(point.x for point in gates), max(point.x for point in gates))
    # RST leaves on the left from S_V's gate, below VREF's exit, so that it crosses no VREF wire
    left_edge = snap(substrate.outer.left, up=False)
    sv_gate = gates[0]
    canvas.via("Via2", sv_gate.x, sv_gate.y)
    canvas.horizontal(sv_gate.y, left_edge, sv_gate.x)
    canvas.label("Metal3", "RST", db.DPoint(left_edge, sv_gate.y))

    # VCM
    nv_gate, pv_gate = nmos["NV"].point("G"), p_placed["PV"].point("G")
    canvas.vertical(nv_gate.x, pv_gate.x, nv_gate.y, pv_gate.y)
    taps = [nmos["SV"].point("S"), nmos["SD"].point("S"), nmos["NV"].point("D"), p_placed["PV"].point("D")]
    for point in taps:
        canvas.vertical(point.x, point.x, point.y, high)
    for point in taps + [nv_gate]:
        canvas.via("Via2", point.x, high)
    canvas.horizontal(high, min(point.x for point in taps + [nv_gate]), max(point.x for point in taps + [nv_gate]))

    # BOTTOM-PLATE DRIVERS
    inputs, outputs = {}, {}
    for side, phase, output in (("R", "PHI_R", "BR"), ("S", "PHI_S", "BS")):
        first_n, first_p = nmos[f"N{side}1"], p_placed[f"P{side}1"]
        second_n, second_p = nmos[f"N{side}2"], p_placed[f"P{side}2"]
        lines = {}
        for key, (n, p) in (("in", (first_n, first_p)), ("out", (second_n, second_p))):
            for terminal in ("G", "D"):
                lower, upper = n.point(terminal), p.point(terminal)
                canvas.vertical(lower.x, upper.x, lower.y, upper.y)
                lines[key, terminal] = (lower, upper)
        inverted_out = lines["in", "D"][0].x
        inverted_in = lines["out", "G"][0].x
        canvas.via("Via2", inverted_out, low)
        canvas.via("Via2", inverted_in, low)
        canvas.horizontal(low, inverted_out, inverted_in)
        inputs[phase], outputs[output] = lines["in", "G"][0], lines["out", "D"][0]

    # EXITS
    # X, D and the bottom-plate nets leave on the lower edge. VREF, PRE and RST leave on the left, because
    # the comparator's pins for them lie away from its X pin; PRE turns left under the ring, clear of VREF.
    exit_y = snap(substrate.outer.bottom - pitch, up=False)
    lower = {"X": nmos["S3"].point("D"), "D": nmos["SD"].point("D")} | inputs | outputs
    for name, point in lower.items():
        canvas.vertical(point.x, point.x, exit_y, point.y)
        canvas.label("Metal2", name, db.DPoint(point.x, exit_y))
    pre = nmos["S3"].point("S")
    canvas.vertical(pre.x, pre.x, exit_y, pre.y)
    canvas.via("Via2", pre.x, exit_y)
    canvas.horizontal(exit_y, left_edge, pre.x)
    canvas.label("Metal3", "PRE", db.DPoint(left_edge, exit_y))
    vref = nmos["SV"].point("D")
    vref_y = snap((vref.y + low) / 2)
    canvas.via("Via2", vref.x, vref_y)
    canvas.horizontal(vref_y, left_edge, vref.x)
    canvas.label("Metal3", "VREF", db.DPoint(left_edge, vref_y))

    # HOLD CAPACITOR
    side = sizes.hold_side_um
    cut_top = kit.rule("TV1_a")
    island_side = snap(cut_top + 2 * kit.rule("TV1_c"), up=True)
    rail_y = snap(bottom_rail.center().y)
    stack_x = snap(nmos["NV"].point("G").x + 2 * pitch)
    mim_x = snap(vref.x + island_side / 2 + routing.wide_space() + kit.rule("Mim_c"), up=True)
    mim_y = snap(rail_y + routing.cut("Via4") / 2 + via4_to_mim(), up=True)
    unit = mim.unit(layout, side, side)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(mim_x, mim_y)))
    plate = mim.top_plate(side, side).moved(db.DVector(mim_x, mim_y))
    bottom = mim.bottom_plate(side, side).moved(db.DVector(mim_x, mim_y))

    # bottom plate to VSS, down to the substrate ring under NV
    if not bottom.left + routing.pad() / 2 <= stack_x <= bottom.right - routing.pad() / 2:
        raise LayoutError(f"C_H of {side} um does not reach over the VCM NMOS for its VSS tie")
    canvas.stack(stack_x, rail_y, "Metal1", "Metal5")
    tab = snap(routing.pad() / 2, up=True)
    canvas.box("Metal5", db.DBox(stack_x - tab, rail_y - tab, stack_x + tab, bottom.bottom + tab))

    # top plate to VREF, through a Metal5 island left of the bottom plate
    stretch = snap(kit.rule("TM1_a") / 2, up=True)
    island_y = snap(max(high + pitch, plate.bottom + stretch), up=True)
    if island_y + stretch > plate.top:
        raise LayoutError(f"C_H of {side} um is too short for its TopMetal1 lead")
    canvas.vertical(vref.x, vref.x, vref.y, island_y)
    canvas.stack(vref.x, island_y, "Metal2", "Metal5")
    canvas.square("Metal5", vref.x, island_y, island_side)
    canvas.square("TopVia1", vref.x, island_y, cut_top)
    canvas.box("TopMetal1", db.DBox(vref.x - stretch, island_y - stretch, plate.center().x, island_y + stretch))

    # SUPPLY LABELS
    canvas.label("Metal1", "VSS", bottom_rail.center())
    canvas.label("Metal1", "VDD", well.metal[2].center())
    return top


def write(sizes: SwitchSizes, gds_path) -> None:
    write_gds(lambda layout: draw(sizes, layout), gds_path)
