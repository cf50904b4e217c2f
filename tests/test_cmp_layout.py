import dataclasses
from collections import Counter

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
    """Drawn parts of INSTANCES, a device listed twice in the floorplan as two halves."""
    listed = Counter(name for _, names in cmp_layout.ROWS for name in names)
    parts = Counter()
    for name, device, _ in instances:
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


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("cmp") / "capfe_cmp.gds")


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
    device = dict((name, size) for name, size, _ in cmp_cell.instances())["ML0"]
    patch(monkeypatch, changed("ML0", w=device.w + 1.0))
    found = devices(drawn(tmp_path / "wider.gds"))
    assert found == expected(cmp_cell.instances())
    assert found[NMOS, device.w + 1.0, device.l, device.ng] >= 1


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
