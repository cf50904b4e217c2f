import dataclasses
from collections import Counter, defaultdict

import klayout.db as db
import pytest

from waitcalsizer import cmp_cell, kit
from waitcalsizer.cmp_cell import PORTS, TOP_CELL, Mim
from waitcalsizer.layout import cmp_layout
from waitcalsizer.switch_cell import NMOS, PMOS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def drawn(path) -> db.Layout:
    cmp_layout.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def devices(layout: db.Layout) -> Counter:
    """(model, w, l, ng) of every MOS instance in the top cell, measured from its Activ and GatPoly."""
    found = Counter()
    top = layout.cell(TOP_CELL)
    for instance in top.each_inst():
        cell = instance.cell
        activ = region(layout, cell, "Activ")
        gates = region(layout, cell, "GatPoly") & activ
        if gates.is_empty():
            continue
        model = PMOS if not region(layout, cell, "pSD").is_empty() else NMOS
        finger = activ.bbox().height() * layout.dbu
        lengths = {round(gate.bbox().width() * layout.dbu, 3) for gate in gates.each()}
        assert len(lengths) == 1, cell.name
        found[model, round(finger * gates.count(), 3), lengths.pop(), gates.count()] += 1
    return found


def expected(instances) -> Counter:
    """Drawn parts of INSTANCES: a device listed twice in a row as two halves of its fingers, a device on the
    axis of a block as two halves of its width, every other device whole."""
    listed = Counter(name for row in cmp_layout.ROWS for name in row.names)
    paired = {name for pair in cmp_layout.PAIRS for name in pair}
    axis = {row.block[-1] for row in cmp_layout.ROWS if row.block and row.block[-1] not in paired}
    parts = Counter()
    for name, device, _ in instances:
        if name in axis:
            parts[device.model, round(device.w / 2, 3), device.l, device.ng] += 2
            continue
        split = listed.get(name, 1)
        parts[device.model, round(device.w / split, 3), device.l, device.ng // split] += split
    return parts


def mims(layout: db.Layout) -> list[db.DBox]:
    """MIM boxes of the top cell in um, from the lowest up."""
    boxes = region(layout, layout.cell(TOP_CELL), "MIM")
    rounded = [db.DBox(*(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)))
               for box in (polygon.bbox() for polygon in boxes.each())]
    return sorted(rounded, key=lambda box: box.bottom)


def patch(monkeypatch, items: list) -> None:
    monkeypatch.setattr(cmp_cell, "instances", lambda: list(items))


def changed(name: str, **size) -> list:
    return [(item, dataclasses.replace(device, **size) if item == name else device, nets)
            for item, device, nets in cmp_cell.instances()]


def renetted(name: str, nets: dict) -> list:
    return [(item, device, nets if item == name else terminals) for item, device, terminals in cmp_cell.instances()]


def clipped(wire, block) -> tuple | None:
    axis, half = block
    left, right = max(wire.left, axis - half), min(wire.right, axis + half)
    return (round(left, 3), round(right, 3)) if left <= right else None


def mirrored(span: tuple, axis: float) -> tuple:
    return round(2 * axis - span[1], 3), round(2 * axis - span[0], 3)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("cmp") / "capfe_cmp.gds")


@pytest.fixture(scope="module")
def plan():
    layout = db.Layout()
    layout.dbu = 0.001
    return cmp_layout.floorplan(layout)


@pytest.fixture(scope="module")
def block_channel(plan):
    found = [(channel, block) for channel, block in plan.blocks.items() if block]
    assert len(found) == 1
    return found[0]


# DRAWN CELL

def test_one_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == [TOP_CELL]


def test_every_mos_is_drawn_at_its_size(layout):
    assert devices(layout) == expected(cmp_cell.instances())
    widths = Counter()
    for (model, w, l, _), count in devices(layout).items():
        widths[model, l] += w * count
    wanted = Counter()
    for _, device, _ in cmp_cell.instances():
        wanted[device.model, device.l] += device.w
    assert widths == pytest.approx(wanted)


def test_both_mims_are_drawn_at_their_size(layout):
    sides = sorted(round(box.width(), 3) for box in mims(layout))
    assert sides == sorted(part.side_um for part in cmp_cell.MIMS.values())
    assert all(round(box.width(), 3) == round(box.height(), 3) for box in mims(layout))


def test_every_port_is_labelled_on_metal_in_the_top_cell(layout):
    top = layout.cell(TOP_CELL)
    found = set()
    for metal in METALS:
        metal_region = region(layout, top, metal)
        for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert metal_region.interacting(probe).count(), f"{text.string} on {metal} lies off the metal"
            found.add(text.string)
    assert found == set(PORTS)


def test_a_second_draw_into_the_same_layout_is_refused(layout):
    with pytest.raises(cmp_layout.LayoutError, match="already holds"):
        cmp_layout.draw(layout)


# SIZES FOLLOW CMP_CELL

def test_a_wider_device_is_drawn_wider(tmp_path, monkeypatch):
    device = dict((name, size) for name, size, _ in cmp_cell.instances())["MH"]
    patch(monkeypatch, changed("MH", w=device.w + 1.0))
    found = devices(drawn(tmp_path / "wider.gds"))
    assert found == expected(cmp_cell.instances())
    assert found[NMOS, device.w + 1.0, device.l, device.ng] >= 1


def test_the_device_on_the_axis_is_drawn_as_two_halves_of_its_width(tmp_path, monkeypatch):
    device = dict((name, size) for name, size, _ in cmp_cell.instances())["ML0"]
    patch(monkeypatch, changed("ML0", w=device.w + 1.0))
    found = devices(drawn(tmp_path / "axis.gds"))
    assert found == expected(cmp_cell.instances())
    assert found[NMOS, (device.w + 1.0) / 2, device.l, device.ng] == 2


def test_a_resized_pair_is_drawn_as_resized_halves(tmp_path, monkeypatch):
    patch(monkeypatch, changed("M1", w=40.0, ng=10))
    found = devices(drawn(tmp_path / "pair.gds"))
    assert found == expected(cmp_cell.instances())
    assert found[NMOS, 20.0, 4.0, 5] == 2


@pytest.mark.parametrize("hold,pre", [(24.0, 5.0), (5.0, 24.0), (20.0, 6.0)])
def test_the_larger_mim_is_drawn_over_the_smaller_in_either_order(tmp_path, monkeypatch, hold, pre):
    monkeypatch.setattr(cmp_cell, "MIMS", {"CP": Mim(pre, "PRE", "VSS"), "CH": Mim(hold, "HOLD", "VSS")})
    lower, upper = mims(drawn(tmp_path / "mims.gds"))
    assert (round(lower.width(), 3), round(upper.width(), 3)) == (min(hold, pre), max(hold, pre))
    assert lower.top < upper.bottom


def test_an_added_device_goes_into_a_row_of_its_kind(tmp_path, monkeypatch):
    extra = ("MX", cmp_cell.Device(PMOS, 0.6, 0.4), {"D": "CMP", "G": "QN", "S": "VDD", "B": "VDD"})
    patch(monkeypatch, [*cmp_cell.instances(), extra])
    assert devices(drawn(tmp_path / "added.gds")) == expected(cmp_cell.instances())


# REFUSED DEVICE LISTS

def test_a_misspelt_net_is_named(tmp_path, monkeypatch):
    patch(monkeypatch, renetted("ML1", {"D": "DP", "G": "PRF", "S": "LS", "B": "VSS"}))
    with pytest.raises(cmp_layout.LayoutError, match="net PRF reaches only ML1.G"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_port_on_no_device_is_named(tmp_path, monkeypatch):
    patch(monkeypatch, renetted("M2", {"D": "C", "G": "XX", "S": "TAIL", "B": "VSS"}))
    with pytest.raises(cmp_layout.LayoutError, match=r"ports \['X'\] reach no device"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_net_on_two_terminals_is_routed(tmp_path, monkeypatch):
    # one terminal more than the misspelt case: the net is drawn
    patch(monkeypatch, [
        *cmp_cell.instances(),
        ("MY1", cmp_cell.Device(NMOS, 0.3, 0.45), {"D": "NEW", "G": "CMP", "S": "VSS", "B": "VSS"}),
        ("MY2", cmp_cell.Device(PMOS, 0.3, 0.4), {"D": "NEW", "G": "CMP", "S": "VDD", "B": "VDD"}),
    ])
    assert devices(drawn(tmp_path / "two.gds")) == expected(cmp_cell.instances())


@pytest.mark.parametrize("nets", [
    {"D": "LS", "G": "CLK", "S": "VSS"},
    {"D": "LS", "G": "CLK", "S": "VSS", "B": "VSS", "E": "VSS"},
    {"D": "LS", "G": "", "S": "VSS", "B": "VSS"},
    {"D": "LS", "G": None, "S": "VSS", "B": "VSS"},
    ("LS", "CLK", "VSS", "VSS"),
])
def test_garbled_terminals_are_named(tmp_path, monkeypatch, nets):
    patch(monkeypatch, renetted("ML0", nets))
    with pytest.raises(cmp_layout.LayoutError, match="ML0"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_bulk_off_the_ring_supply_is_refused(tmp_path, monkeypatch):
    patch(monkeypatch, renetted("ML0", {"D": "LS", "G": "CLK", "S": "VSS", "B": "TAIL"}))
    with pytest.raises(cmp_layout.LayoutError, match="bulk of ML0 is TAIL"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_mim_bottom_plate_off_vss_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cmp_cell, "MIMS", {"CP": Mim(5.0, "PRE", "VSS"), "CH": Mim(24.0, "HOLD", "VDD")})
    with pytest.raises(cmp_layout.LayoutError, match="bottom plate of CH is on VDD"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_an_unknown_model_is_refused(tmp_path, monkeypatch):
    patch(monkeypatch, changed("ML0", model="nokit_nmos"))
    with pytest.raises(cmp_layout.LayoutError, match="ML0 is a 'nokit_nmos'"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_repeated_instance_is_refused(tmp_path, monkeypatch):
    patch(monkeypatch, [*cmp_cell.instances(), cmp_cell.instances()[0]])
    with pytest.raises(cmp_layout.LayoutError, match="more than once"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_renamed_device_of_the_floorplan_is_named(tmp_path, monkeypatch):
    patch(monkeypatch, [("MHX" if name == "MH" else name, device, nets) for name, device, nets in cmp_cell.instances()])
    with pytest.raises(cmp_layout.LayoutError, match=r"\['MH'\]"):
        cmp_layout.write(tmp_path / "broken.gds")


@pytest.mark.parametrize("ng,refused", [(12, False), (11, True)])
def test_a_halved_device_needs_an_even_finger_count(tmp_path, monkeypatch, ng, refused):
    patch(monkeypatch, changed("M2", w=4.0 * ng, ng=ng))
    if refused:
        with pytest.raises(cmp_layout.LayoutError, match="M2 has 11 fingers"):
            cmp_layout.write(tmp_path / "odd.gds")
    else:
        assert devices(drawn(tmp_path / "even.gds")) == expected(cmp_cell.instances())


def test_a_mirror_pair_of_unequal_size_is_refused(tmp_path, monkeypatch):
    patch(monkeypatch, changed("ML2", w=1.5))
    with pytest.raises(cmp_layout.LayoutError, match="ML1 and ML2 are a mirror pair but differ in size"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_mirror_pair_whose_nets_do_not_map_one_to_one_is_refused(tmp_path, monkeypatch):
    patch(monkeypatch, renetted("ML2", {"D": "ON", "G": "HOLD", "S": "LS", "B": "VSS"}))
    with pytest.raises(cmp_layout.LayoutError, match="net ON would pair with both DP and OP"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_device_of_no_pair_off_the_axis_is_refused(tmp_path, monkeypatch):
    rows = list(cmp_layout.ROWS)
    rows[3] = dataclasses.replace(rows[3], block=("MS4", "ML0", "MS3", "MIN2", "ML3", "ML1"))
    monkeypatch.setattr(cmp_layout, "ROWS", tuple(rows))
    with pytest.raises(cmp_layout.LayoutError, match=r"\['ML0'\] stand in the block off the axis"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_row_that_takes_nets_to_a_channel_it_lacks_is_refused(tmp_path, monkeypatch):
    rows = list(cmp_layout.ROWS)
    rows[0] = dataclasses.replace(rows[0], below=("X",))
    monkeypatch.setattr(cmp_layout, "ROWS", tuple(rows))
    with pytest.raises(cmp_layout.LayoutError, match=r"row 0 takes \['X'\] to a channel below, but has none"):
        cmp_layout.write(tmp_path / "broken.gds")


def test_a_lowest_row_facing_down_is_refused(tmp_path, monkeypatch):
    rows = list(cmp_layout.ROWS)
    rows[0] = dataclasses.replace(rows[0], down=True)
    monkeypatch.setattr(cmp_layout, "ROWS", tuple(rows))
    with pytest.raises(cmp_layout.LayoutError, match="row 0 faces down onto no channel"):
        cmp_layout.write(tmp_path / "broken.gds")


# MIRRORED BLOCK AND SHIELDS

def test_every_net_in_the_block_lies_as_the_mirror_image_of_its_complement(plan, block_channel):
    channel, block = block_channel
    wires, _ = plan.plans[channel]
    checked = 0
    for key, wire in wires.items():
        span = clipped(wire, block)
        if key != wire.net or span is None:
            continue
        other = plan.complement.get(wire.net, wire.net)
        assert clipped(wires[other], block) == mirrored(span, block[0]), key
        checked += 1
    assert checked >= 12


def test_each_track_of_the_block_is_its_own_mirror_image_or_lone_nets_see_only_vss_beside_them(plan, block_channel):
    channel, block = block_channel
    wires, track = plan.plans[channel]
    tracks = defaultdict(set)
    for key, wire in wires.items():
        span = clipped(wire, block)
        if wire.net and span:
            tracks[track[key]].add((wire.net, span))
    lone = []
    for index, found in list(tracks.items()):
        image = {(plan.complement.get(net, net), mirrored(span, block[0])) for net, span in found}
        for net, span in found - image:
            other = plan.complement[net]
            assert (other, mirrored(span, block[0])) in tracks[track[other]], net
            for outer in (index - 1, index + 1):
                beside = {name for name, (left, right) in tracks.get(outer, set()) if left < span[1] and right > span[0]}
                assert beside <= {"VSS", other}, (net, outer)
            lone.append(net)
    assert sorted(lone) == ["CMP", "ON", "OP", "QN"]


def test_the_block_channel_holds_only_latch_wires_and_vss_over_the_block(plan, block_channel):
    channel, block = block_channel
    wires, _ = plan.plans[channel]
    found = {wire.net for wire in wires.values() if wire.net and clipped(wire, block)}
    assert found <= set(plan.complement) | {"VSS"}
    assert {"CLK", "CMP", "QN", "ON", "OP", "DP", "DN", "LS"} <= found
    assert not found & {"PRE", "HOLD", "RST", "C", "TAIL", "NB", "NG"}


def test_the_lower_block_row_takes_the_preamplifier_nets_to_the_channel_below(plan, block_channel):
    channel, _ = block_channel
    below = {net for row in cmp_layout.ROWS for net in row.below}
    assert below == {"PRE", "HOLD", "RST", "C", "TAIL"}
    dropped = [terminal for terminal in plan.terminals[channel - 1] if terminal.row == channel]
    assert {terminal.net for terminal in dropped} == below
    assert all(terminal.drop for terminal in dropped)
    assert not [terminal for terminal in plan.terminals[channel] if terminal.row == channel and terminal.net in below]


def test_the_shielded_stack_sits_over_the_other_wires_with_rst_on_top(plan):
    wires, track = plan.plans[2]
    stack = {key for key, wire in wires.items() if wire.net in cmp_layout.SHIELDED or key.startswith(("VSS:", "PRE:gap"))}
    assert min(track[key] for key in stack) > max(track[key] for key in wires if key not in stack)
    assert track["RST"] == max(track[key] for key in stack) - 1
    assert track["PRE"] < track["HOLD"] < track["RST"]


def test_pre_hold_and_rst_run_between_vss_wires_in_every_channel(plan):
    seen = set()
    for wires, track in plan.plans.values():
        for net in (net for net in cmp_layout.SHIELDED if net in wires):
            wire = wires[net]
            partners = {cmp_layout.NESTED.get(net)} | {guest for guest, host in cmp_layout.NESTED.items() if host == net}
            for side in (-1, 1):
                index = track[net]
                while True:
                    index += side
                    assert 0 <= index <= max(track.values()), (net, side)
                    over = {other.net for key, other in wires.items() if track[key] == index
                            and other.left < wire.right and other.right > wire.left}
                    if "VSS" in over:
                        cover = [other for key, other in wires.items() if track[key] == index and other.net == "VSS"]
                        assert any(other.left <= wire.left and other.right >= wire.right for other in cover), (net, side)
                        break
                    assert over <= {""} | partners, (net, side, over)
            seen.add(net)
    assert seen == {"PRE", "HOLD", "RST"}


def test_port_columns_keep_their_order_with_vss_beside_rst_and_between_clk_and_cmp(plan):
    right = [column for column in plan.columns if column not in cmp_layout.LEFT]
    assert [column for column in right if column in PORTS] == ["VDD", "VSS", "PRE", "VREF", "RST", "CLK", "CMP"]
    rst, clk = right.index("RST"), right.index("CLK")
    assert right[rst - 1] == "RST:left" and right[rst + 1] == "RST:right"
    assert right[clk + 1] == "CLK:right" and right[clk + 2] == "CMP"
    assert plan.columns[0] == "X"


# TRACK PACKING

def test_wires_exactly_the_clearance_apart_share_a_track():
    clearance = cmp_layout._clearance()
    first = cmp_layout.Wire("A", 0.0, 1.0)
    second = cmp_layout.Wire("B", round(1.0 + clearance, 3), 2.0)
    assert cmp_layout._pack({"A": first, "B": second}, {}) == {"A": 0, "B": 0}
    assert cmp_layout._pack({"B": second, "A": first}, {}) == {"A": 0, "B": 0}


def test_wires_one_grid_step_closer_take_two_tracks():
    clearance = cmp_layout._clearance()
    first = cmp_layout.Wire("A", 0.0, 1.0)
    second = cmp_layout.Wire("B", round(1.0 + clearance - kit.rule("grid"), 3), 2.0)
    assert cmp_layout._pack({"A": first, "B": second}, {}) == {"A": 0, "B": 1}
    assert cmp_layout._pack({"B": second, "A": first}, {}) == {"A": 0, "B": 1}


def test_fixed_wires_keep_their_tracks_and_the_rest_pack_around_them():
    wires = {
        "low": cmp_layout.Wire("VSS", 0.0, 10.0),
        "PRE": cmp_layout.Wire("PRE", 0.0, 10.0),
        "high": cmp_layout.Wire("VSS", 0.0, 10.0),
        "A": cmp_layout.Wire("A", 5.0, 20.0),
        "B": cmp_layout.Wire("B", 12.0, 20.0),
    }
    track = cmp_layout._pack(wires, {"low": 0, "PRE": 1, "high": 2})
    assert track == {"low": 0, "PRE": 1, "high": 2, "A": 3, "B": 0}


def test_a_group_moves_as_one_past_a_blocked_track():
    wires = {
        "low": cmp_layout.Wire("VSS", 0.0, 10.0),
        "first": cmp_layout.Wire("A", 0.0, 10.0),
        "second": cmp_layout.Wire("B", 0.0, 10.0),
        "apart": cmp_layout.Wire("C", 20.0, 30.0),
    }
    track = cmp_layout._pack(wires, {"low": 1}, [(("first", 0), ("second", 1))])
    assert track == {"low": 1, "first": 2, "second": 3, "apart": 0}


def test_wires_of_one_group_may_overlap_on_their_track():
    wires = {
        "A": cmp_layout.Wire("A", 0.0, 10.0),
        "A:clear": cmp_layout.Wire("", 0.0, 12.0),
        "B": cmp_layout.Wire("B", 11.0, 20.0),
    }
    track = cmp_layout._pack(wires, {}, [(("A", 0), ("A:clear", 0))])
    assert track == {"A": 0, "A:clear": 0, "B": 1}
