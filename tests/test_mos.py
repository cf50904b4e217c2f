import math

import klayout.db as db
import pytest

from waitcalsizer import kit
from waitcalsizer.layout import guard, mos
from waitcalsizer.layout.mos import LayoutError

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

LEGAL = [
    (NMOS, 0.3, 0.45, 1),
    (NMOS, 1.0, 0.45, 1),
    (NMOS, 2.0, 0.45, 2),
    (NMOS, 3.0, 0.6, 3),
    (NMOS, 40.0, 10.0, 4),
    (PMOS, 0.3, 0.4, 1),
    (PMOS, 3.0, 0.5, 3),
    (PMOS, 8.0, 2.0, 4),
    (PMOS, 10.0, 0.4, 1),
]


def _layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def _nm(rule: str) -> int:
    return round(mos.micron(rule) * 1000)


# LEGAL SIZES

@pytest.mark.parametrize("strap", [True, False])
@pytest.mark.parametrize("model, w, l, ng", LEGAL)
def test_legal_size_draws(model, w, l, ng, strap):
    layout = _layout()
    device = mos.draw(layout, model, w, l, ng, strap=strap)
    cell = device.cell
    activ = _region(layout, cell, "Activ")
    poly = _region(layout, cell, "GatPoly")
    gates = activ & poly

    assert gates.count() == ng
    assert gates.area() * 1e-6 == pytest.approx(w * l, rel=1e-9)
    assert activ.bbox().height() * 1e-3 == pytest.approx(w / ng)
    assert device.activ == activ.bbox().to_dtype(layout.dbu)
    present = {name for name in ("pSD", "NWell", "nSD") if not _region(layout, cell, name).is_empty()}
    assert present == ({"pSD", "NWell"} if model == PMOS else set())
    assert not _region(layout, cell, "ThickGateOx").is_empty()


@pytest.mark.parametrize("model, w, l, ng", LEGAL)
def test_strapped_terminals_are_three_metal_pieces(model, w, l, ng):
    layout = _layout()
    device = mos.draw(layout, model, w, l, ng)
    metal = _region(layout, device.cell, "Metal1")
    assert metal.count() == 3

    pieces = list(metal.each())
    owners = {}
    for key, terminal in device.terminals.items():
        assert terminal.layer == "Metal1"
        boxes = db.Region([box.to_itype(layout.dbu) for box in terminal.shapes])
        touching = [index for index, piece in enumerate(pieces) if not db.Region(piece).interacting(boxes).is_empty()]
        assert len(touching) == 1, key
        owners[key] = touching[0]
    assert len(set(owners.values())) == 3


@pytest.mark.parametrize("model, w, l, ng", LEGAL)
def test_open_device_leaves_columns_and_gates_apart(model, w, l, ng):
    layout = _layout()
    device = mos.draw(layout, model, w, l, ng, strap=False)
    assert _region(layout, device.cell, "Metal1").count() == ng + 1
    assert len(device.source.shapes) + len(device.drain.shapes) == ng + 1
    assert device.gate.layer == "GatPoly" and len(device.gate.shapes) == ng


@pytest.mark.parametrize("strap", [True, False])
@pytest.mark.parametrize("model, w, l, ng", LEGAL)
def test_own_rule_checks(model, w, l, ng, strap):
    layout = _layout()
    device = mos.draw(layout, model, w, l, ng, strap=strap)
    cell = device.cell
    activ = _region(layout, cell, "Activ")
    poly = _region(layout, cell, "GatPoly")
    metal = _region(layout, cell, "Metal1")
    contacts = _region(layout, cell, "Cont")
    oxide = _region(layout, cell, "ThickGateOx")
    gates = activ & poly

    assert metal.width_check(_nm("M1_a")).is_empty()
    assert metal.space_check(_nm("M1_b")).is_empty()
    assert all(polygon.area() >= mos.micron("M1_d") * 1e6 for polygon in metal.each())
    assert (contacts - metal).is_empty()
    assert (contacts - activ - poly).is_empty()
    assert activ.enclosing_check(contacts & activ, _nm("Cnt_c")).is_empty()
    assert contacts.space_check(_nm("Cnt_b")).is_empty()
    assert (contacts & gates).is_empty()
    assert poly.enclosing_check(contacts - activ, _nm("Cnt_d")).is_empty()
    assert (contacts & activ).separation_check(poly, _nm("Cnt_f")).is_empty()
    assert oxide.enclosing_check(activ, _nm("TGO_a")).is_empty()
    assert oxide.enclosing_check(gates, _nm("TGO_c")).is_empty()
    if model == PMOS:
        assert _region(layout, cell, "NWell").enclosing_check(activ, _nm("NW_c1")).is_empty()
        assert _region(layout, cell, "pSD").enclosing_check(gates, _nm("pSD_i1")).is_empty()


def test_same_size_reuses_its_cell():
    layout = _layout()
    first = mos.sg13_hv_nmos(layout, 2.0, 0.45, 2)
    again = mos.sg13_hv_nmos(layout, 2.0, 0.45, 2)
    other = mos.sg13_hv_nmos(layout, 2.0, 0.5, 2)
    assert first.cell.cell_index() == again.cell.cell_index()
    assert other.cell.cell_index() != first.cell.cell_index()


# ILLEGAL SIZES

def test_least_length_is_the_kits_hv_rule():
    assert mos.limits(NMOS)["min_l"] == pytest.approx(kit.rule("Gat_a3"))
    assert mos.limits(PMOS)["min_l"] == pytest.approx(kit.rule("Gat_a4"))
    assert mos.limits(NMOS)["min_l"] > kit.rule("Gat_a1")


@pytest.mark.parametrize("model, least", [(NMOS, 0.45), (PMOS, 0.4)])
def test_length_just_under_the_hv_least_raises(model, least):
    layout = _layout()
    mos.draw(layout, model, 1.0, least, 1)
    with pytest.raises(LayoutError, match="least HV gate length"):
        mos.draw(layout, model, 1.0, round(least - 0.005, 3), 1)


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_width_just_under_the_least_raises(model):
    layout = _layout()
    mos.draw(layout, model, 0.3, 1.0, 1)
    with pytest.raises(LayoutError, match="under the kit's least"):
        mos.draw(layout, model, 0.295, 1.0, 1)
    with pytest.raises(LayoutError, match="under the kit's least"):
        mos.draw(layout, model, 0.59, 1.0, 2)


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_sizes_just_over_the_greatest_raise(model):
    layout = _layout()
    mos.draw(layout, model, 10.0, 10.0, 1)
    with pytest.raises(LayoutError, match="greatest"):
        mos.draw(layout, model, 10.005, 1.0, 1)
    with pytest.raises(LayoutError, match="greatest"):
        mos.draw(layout, model, 1.0, 10.005, 1)
    with pytest.raises(LayoutError, match="outside 1 to 100"):
        mos.draw(layout, model, 30.3, 1.0, 101)


@pytest.mark.parametrize("ng", [0, -1])
def test_no_fingers_raises(ng):
    with pytest.raises(LayoutError, match="ng"):
        mos.sg13_hv_nmos(_layout(), 1.0, 0.45, ng)


@pytest.mark.parametrize(
    "w, l, ng",
    [
        ("2u", 0.45, 1),
        (2.0, "0.45u", 1),
        (None, 0.45, 1),
        (math.nan, 0.45, 1),
        (2.0, math.inf, 1),
        (2.0, 0.45, 1.5),
        (2.0, 0.45, "2"),
        (2.0, 0.45, True),
        (True, 0.45, 1),
    ],
)
def test_garbled_argument_raises(w, l, ng):
    with pytest.raises(LayoutError):
        mos.sg13_hv_pmos(_layout(), w, l, ng)


def test_off_grid_sizes_raise():
    with pytest.raises(LayoutError, match="off the"):
        mos.sg13_hv_nmos(_layout(), 1.0, 0.4501, 1)
    with pytest.raises(LayoutError, match="off the"):
        mos.sg13_hv_nmos(_layout(), 1.0, 0.45, 3)


def test_unknown_model_and_strap_raise():
    with pytest.raises(LayoutError, match="unknown device"):
        mos.draw(_layout(), "nomos", 1.0, 0.45, 1)
    with pytest.raises(LayoutError, match="strap"):
        mos.draw(_layout(), NMOS, 1.0, 0.45, 1, strap="yes")


def test_rules_come_from_the_kit(monkeypatch):
    original = kit.rule
    monkeypatch.setattr(kit, "rule", lambda name: 0.5 if name == "Gat_a3" else original(name))
    with pytest.raises(LayoutError, match="least HV gate length 0.5"):
        mos.sg13_hv_nmos(_layout(), 1.0, 0.45, 1)

    monkeypatch.setattr(kit, "rule", lambda name: 0.2 if name == "Cnt_f" else original(name))
    wider = mos.sg13_hv_nmos(_layout(), 1.0, 0.5, 1, strap=False)
    assert wider.activ.width() == pytest.approx(0.5 + 2 * (0.2 + kit.rule("Cnt_a") + kit.rule("Cnt_c")))


def test_garbled_kit_length_raises(monkeypatch):
    original = kit.rule
    monkeypatch.setattr(kit, "rule", lambda name: "0.3q" if name == "nmosHV_minW" else original(name))
    with pytest.raises(LayoutError, match="nmosHV_minW"):
        mos.sg13_hv_nmos(_layout(), 1.0, 0.45, 1)


# GUARD RING

def _ring_regions(layout, ring):
    return {name: _region(layout, ring.cell, name) for name in ("Activ", "Cont", "Metal1", "pSD", "NWell")}


@pytest.mark.parametrize("kind", guard.KINDS)
def test_guard_ring_encloses_the_box(kind):
    layout = _layout()
    device = mos.sg13_hv_nmos(layout, 4.0, 0.45, 4) if kind == "substrate" else mos.sg13_hv_pmos(layout, 3.0, 0.5, 3)
    box = device.cell.dbbox()
    ring = guard.guard_ring(layout, box, kind)
    regions = _ring_regions(layout, ring)
    least = guard.least_gap(mos.Units(layout)) * layout.dbu

    assert regions["Metal1"].count() == 1 and regions["Metal1"].holes().count() == 1
    assert regions["Activ"].count() == 1
    hole = regions["Activ"].holes().bbox().to_dtype(layout.dbu)
    assert hole == box.enlarged(least, least)
    assert (regions["Cont"] - regions["Activ"]).is_empty()
    assert (regions["Cont"] - regions["Metal1"]).is_empty()
    assert regions["Metal1"].enclosing_check(regions["Cont"], _nm("M1_c1")).is_empty()
    assert regions["Activ"].enclosing_check(regions["Cont"], _nm("Cnt_c")).is_empty()
    assert regions["Cont"].space_check(_nm("Cnt_b")).is_empty()
    assert regions["Cont"].count() > 8
    assert ring.inner.inside(ring.outer) and all(side.inside(ring.outer) for side in ring.metal)
    if kind == "substrate":
        assert regions["NWell"].is_empty()
        assert regions["pSD"].enclosing_check(regions["Activ"], _nm("pSD_c1")).is_empty()
    else:
        assert regions["pSD"].is_empty()
        assert regions["NWell"].holes().is_empty()
        assert regions["NWell"].enclosing_check(regions["Activ"], _nm("NW_e")).is_empty()


def test_guard_ring_gap_just_under_the_least_raises():
    layout = _layout()
    least = guard.least_gap(mos.Units(layout)) * layout.dbu
    box = db.DBox(0, 0, 3, 2)
    guard.guard_ring(layout, box, "substrate", gap=least)
    wider = guard.guard_ring(layout, box, "substrate", gap=least + 1.0)
    assert wider.inner.width() == pytest.approx(guard.guard_ring(layout, box, "substrate").inner.width() + 2.0)
    with pytest.raises(LayoutError, match="under the least"):
        guard.guard_ring(layout, box, "substrate", gap=round(least - 0.005, 3))


@pytest.mark.parametrize(
    "around, kind, gap",
    [
        (db.DBox(0, 0, 3, 2), "nokind", None),
        (db.DBox(), "well", None),
        (db.DBox(0, 0, 0, 2), "well", None),
        ((0, 0, 3, 2), "well", None),
        (db.DBox(0, 0, 3, 2), "well", "1u"),
        (db.DBox(0, 0, 3, 2), "well", math.nan),
    ],
)
def test_guard_ring_garbled_argument_raises(around, kind, gap):
    with pytest.raises(LayoutError):
        guard.guard_ring(_layout(), around, kind, gap=gap)
