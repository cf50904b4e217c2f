import dataclasses
import math
import re

import klayout.db as db
import pytest

from waitcalsizer import caps, kit, schematic, switch_cell
from waitcalsizer.layout import mos, switch_layout
from waitcalsizer.switch_cell import NMOS, PMOS, PORTS, TOP_CELL, SwitchSizeError

TYPICAL = {"s3": {"w_um": 0.3, "l_um": 0.45}, "capacitance": {"cx_ff": 310.0}}
WIDE = {"s3": {"w_um": 1.0, "l_um": 0.45}, "capacitance": {"cx_ff": 310.0}}
SMALL_PAIR = {"s3": {"w_um": 0.35, "l_um": 0.45}, "capacitance": {"cx_ff": 180.0}}
AREA_SHARE = 1000.0  # um2, this cell's part of the 6 000 um2 for comparator, switches and inverters
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def sizing(s3_w=0.3, s3_l=0.45, cx=310.0) -> dict:
    return {"s3": {"w_um": s3_w, "l_um": s3_l}, "capacitance": {"cx_ff": cx}}


# SIZES

def test_sizes_follow_the_sizing():
    sizes = switch_cell.sizes_from(sizing(0.4, 0.5, 250.0))
    assert (sizes.s3.model, sizes.s3.w, sizes.s3.l, sizes.s3.ng) == (NMOS, 0.4, 0.5, 1)
    assert sizes.s_d == sizes.s3 and sizes.s_v == sizes.s3
    assert sizes.cx_ff == 250.0
    assert sizes.hold_ff == pytest.approx(250.0, rel=0.01)
    assert sizes.hold_ff == pytest.approx(caps.mim_ff(sizes.hold_side_um, sizes.hold_side_um))


def test_hold_capacitor_follows_node_x_both_ways():
    small = switch_cell.sizes_from(sizing(cx=180.0))
    large = switch_cell.sizes_from(sizing(cx=310.0))
    assert small.hold_side_um < large.hold_side_um
    assert small.hold_ff == pytest.approx(180.0, rel=0.01)
    assert large.hold_ff == pytest.approx(310.0, rel=0.01)


@pytest.mark.parametrize("path", [("s3",), ("s3", "w_um"), ("s3", "l_um"), ("capacitance",), ("capacitance", "cx_ff")])
def test_missing_key_is_named(path):
    table = sizing()
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(SwitchSizeError, match=re.escape(path[0])):
        switch_cell.sizes_from(table)


@pytest.mark.parametrize("garbled", ["0.3u", None, True, float("nan"), float("inf"), -0.3, 0.0, [0.3]])
@pytest.mark.parametrize("section,key", [("s3", "w_um"), ("s3", "l_um"), ("capacitance", "cx_ff")])
def test_garbled_value_is_named(section, key, garbled):
    table = sizing()
    table[section][key] = garbled
    with pytest.raises(SwitchSizeError, match=re.escape(f"{section}.{key}")):
        switch_cell.sizes_from(table)


def test_section_that_is_no_table_is_named():
    table = sizing()
    table["s3"] = 0.3
    with pytest.raises(SwitchSizeError, match="s3.w_um"):
        switch_cell.sizes_from(table)


def test_sizing_that_is_no_table_fails():
    with pytest.raises(SwitchSizeError):
        switch_cell.sizes_from([("s3", 0.3)])


def test_switch_at_the_kit_limits():
    least, step = mos.limits(NMOS), kit.rule("grid")
    switch_cell.sizes_from(sizing(least["min_w"], least["min_l"]))
    switch_cell.sizes_from(sizing(least["min_w"], least["max_l"]))
    with pytest.raises(SwitchSizeError, match="s3.w_um"):
        switch_cell.sizes_from(sizing(least["min_w"] - step, least["min_l"]))
    with pytest.raises(SwitchSizeError, match="s3.l_um"):
        switch_cell.sizes_from(sizing(least["min_w"], least["min_l"] - step))
    with pytest.raises(SwitchSizeError, match="s3.l_um"):
        switch_cell.sizes_from(sizing(least["min_w"], least["max_l"] + step))


def test_switch_off_the_grid_fails():
    half_step = kit.rule("grid") / 2
    with pytest.raises(SwitchSizeError, match="s3.l_um.*grid"):
        switch_cell.sizes_from(sizing(0.3, 0.45 + half_step))
    with pytest.raises(SwitchSizeError, match="s3.w_um.*grid"):
        switch_cell.sizes_from(sizing(0.3 + half_step, 0.45))


def test_hold_capacitor_at_the_kit_limits():
    least_side = max(kit.rule("Mim_a"), math.sqrt(kit.rule("Mim_f")))
    least_ff = caps.mim_ff(least_side, least_side)
    with pytest.raises(SwitchSizeError, match="capacitance.cx_ff"):
        switch_cell.sizes_from(sizing(cx=least_ff * 0.8))
    most_side = math.sqrt(kit.rule("Mim_g"))
    most_ff = caps.mim_ff(most_side, most_side)
    with pytest.raises(SwitchSizeError, match="capacitance.cx_ff"):
        switch_cell.sizes_from(sizing(cx=most_ff * 1.01))
    switch_cell.sizes_from(sizing(cx=most_ff * 0.98))


@pytest.mark.parametrize("width,count", [(0.3, 1), (2.0, 1), (2.01, 2), (2.4, 2), (4.2, 3)])
def test_fingers_stay_under_the_limit(width, count):
    assert switch_cell.fingers(NMOS, width) == count
    assert width / count <= switch_cell.FINGER_MAX_UM + 1e-9


def test_wide_switch_is_split():
    sizes = switch_cell.sizes_from(sizing(2.4, 0.45))
    assert sizes.s3.ng == 2 and sizes.s3.w == 2.4


# SCHEMATIC

def _instances(text: str) -> dict[str, tuple[list[str], str, dict]]:
    found = {}
    for line in text.splitlines():
        if line[:1] in ("M", "C") and not line.startswith("*"):
            words = line.split()
            count = 4 if line[0] == "M" else 2
            nets, model = words[1: 1 + count], words[1 + count]
            parameters = dict(word.split("=", 1) for word in words[2 + count:])
            found[words[0]] = (nets, model, parameters)
    return found


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    sizes = switch_cell.sizes_from(TYPICAL)
    folder = tmp_path_factory.mktemp("switch_schematic")
    path = folder / f"{TOP_CELL}.sch"
    path.write_text(switch_cell.schematic(sizes))
    return sizes, path, schematic.netlist(path, folder / "spice").read_text()


def test_schematic_says_it_is_generated(netlisted):
    _, path, _ = netlisted
    head = path.read_text().splitlines()[:3]
    assert "capfe_switch.sch.j2" in head[1]
    assert "not this file" in head[2]


def test_netlist_has_exactly_the_ports(netlisted):
    _, _, text = netlisted
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1] == TOP_CELL
    assert tuple(header.split()[2:]) == PORTS


def test_netlist_has_every_device_once(netlisted):
    _, _, text = netlisted
    models = [model for _, model, _ in _instances(text).values()]
    assert models.count(NMOS) == 8
    assert models.count(PMOS) == 5
    assert models.count("cap_cmim") == 1
    assert len(models) == 14


def test_netlist_joins_every_terminal(netlisted):
    sizes, _, text = netlisted
    found = _instances(text)
    for name, device, nets in sizes.instances():
        terminals, model, parameters = found[f"M{name}"]
        assert terminals == [nets[key] for key in "DGSB"], name
        assert model == device.model
        assert float(parameters["w"].rstrip("u")) == pytest.approx(device.w)
        assert float(parameters["l"].rstrip("u")) == pytest.approx(device.l)
        assert int(parameters["ng"]) == device.ng
    plates, model, parameters = found["CCH"]
    assert plates == ["VREF", "VSS"] and model == "cap_cmim"
    assert float(parameters["w"]) == pytest.approx(sizes.hold_side_um * 1e-6)


def test_netlist_without_xschem_fails(tmp_path, monkeypatch):
    path = tmp_path / f"{TOP_CELL}.sch"
    path.write_text(switch_cell.schematic(switch_cell.sizes_from(TYPICAL)))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.NetlistError, match="xschem"):
        schematic.netlist(path, tmp_path / "spice")


def test_sampling_switches_match_s3(netlisted):
    _, _, text = netlisted
    found = _instances(text)
    assert found["MSV"][2] == found["MS3"][2] == found["MSD"][2]


# LAYOUT

@pytest.fixture(scope="module", params=["typical", "wide", "small_pair"])
def drawn(request, tmp_path_factory):
    table = {"typical": TYPICAL, "wide": WIDE, "small_pair": SMALL_PAIR}[request.param]
    sizes = switch_cell.sizes_from(table)
    folder = tmp_path_factory.mktemp("switch_layout")
    switch_layout.write(sizes, folder / f"{TOP_CELL}.gds")
    layout = db.Layout()
    layout.read(str(folder / f"{TOP_CELL}.gds"))
    (folder / f"{TOP_CELL}.sch").write_text(switch_cell.schematic(sizes))
    text = schematic.netlist(folder / f"{TOP_CELL}.sch", folder / "spice").read_text()
    return sizes, layout, text


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def test_layout_has_one_top_cell(drawn):
    _, layout, _ = drawn
    assert [cell.name for cell in layout.top_cells()] == [TOP_CELL]


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    _, layout, _ = drawn
    top = layout.cell(TOP_CELL)
    found = []
    for metal in METALS:
        texts = top.shapes(layout.layer(*kit.layer(f"{metal}.text")))
        drawn_metal = _region(layout, top, metal)
        for shape in texts.each():
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert drawn_metal.interacting(spot).count(), f"{text.string} on {metal} lies on no {metal}"
            found.append(text.string)
    assert sorted(found) == sorted(PORTS)


def test_layout_devices_match_the_schematic(drawn):
    sizes, layout, text = drawn
    top = layout.cell(TOP_CELL)
    channels = _region(layout, top, "GatPoly") & _region(layout, top, "Activ") & _region(layout, top, "ThickGateOx")
    p_channels = channels & _region(layout, top, "pSD")
    n_channels = channels - _region(layout, top, "pSD")
    fingers = {NMOS: 0, PMOS: 0, "cap_cmim": 0}
    for _, model, parameters in _instances(text).values():
        fingers[model] += int(parameters.get("ng", 1))
    assert n_channels.count() == fingers[NMOS] > 0
    assert p_channels.count() == fingers[PMOS] > 0
    assert (n_channels & _region(layout, top, "NWell")).is_empty()
    assert p_channels.inside(_region(layout, top, "NWell")).count() == p_channels.count()

    mims = _region(layout, top, "MIM")
    assert mims.count() == fingers["cap_cmim"] == 1
    side = round(sizes.hold_side_um / layout.dbu)
    box = next(mims.each()).bbox()
    assert box.width() == side and box.height() == side


def test_layout_fits_its_area_share(drawn):
    _, layout, _ = drawn
    assert layout.cell(TOP_CELL).dbbox().area() <= AREA_SHARE


def test_layout_refuses_a_device_the_kit_cannot_draw():
    sizes = switch_cell.sizes_from(TYPICAL)
    broken = dataclasses.replace(sizes, s3=switch_cell.Device(NMOS, 0.2, 0.45))
    with pytest.raises(mos.LayoutError, match="finger width"):
        switch_layout.draw(broken, db.Layout())


def test_layout_refuses_a_hold_capacitor_too_small_to_reach(tmp_path):
    sizes = switch_cell.sizes_from(TYPICAL)
    tiny = dataclasses.replace(sizes, hold_side_um=2.0)
    with pytest.raises(switch_layout.LayoutError, match="C_H"):
        switch_layout.write(tiny, tmp_path / "tiny.gds")
    assert not (tmp_path / "tiny.gds").exists()
