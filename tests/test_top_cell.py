import re

import klayout.db as db
import pytest

from waitcalsizer import caps, cmp_cell, dac, kit, schematic, switch_cell, top_cell
from waitcalsizer.layout import top_layout

from conftest import DESIGNS, built_file


# SCHEMATIC

@pytest.mark.parametrize("design", DESIGNS)
def test_netlist_holds_the_ports_and_the_four_cells(design):
    text = built_file(design, "spice/capfe.spice").read_text()
    header = re.search(r"(?m)^\.subckt capfe (.*)$", text)
    assert header and header.group(1).split() == list(top_cell.PORTS)
    body = text[header.end(): text.index(".ends", header.end())]
    instances = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("x")}
    cells = {name: cell for name, cell, *_ in top_cell.INSTANCES}
    ports = {name: list(ports) for name, _, ports, *_ in top_cell.INSTANCES}
    assert sorted(instances) == sorted(cells)
    for name, words in instances.items():
        assert words[-1] == cells[name]
        assert words[1:-1] == ports[name]
    for cell in cells.values():
        assert f".subckt {cell} " in text


def test_schematic_refuses_a_cell_symbol_with_other_pins(tmp_path):
    (tmp_path / "capfe_caps.sym").write_text(schematic.box_symbol(("X", "BR", "BS", "VSS"), (), ()))
    for cell, ports in (("capfe_switch", switch_cell.PORTS), ("capfe_dac", dac.PORTS), ("capfe_cmp", cmp_cell.PORTS)):
        (tmp_path / f"{cell}.sym").write_text(schematic.box_symbol(ports, (), ()))
    with pytest.raises(schematic.SymbolError, match="expected X BR BS D VSS"):
        top_cell.schematic_text("capfe90", tmp_path)


def test_schematic_refuses_a_missing_cell_symbol(tmp_path):
    with pytest.raises(schematic.SymbolError, match="cannot read the symbol"):
        top_cell.schematic_text("capfe90", tmp_path)


def test_caps_symbol_carries_the_caps_ports():
    assert list(schematic.symbol_pins(top_cell.caps_symbol(), caps.PORTS)) == list(caps.PORTS)


# LAYOUT

@pytest.fixture(scope="module", params=DESIGNS)
def layout(request):
    drawn = db.Layout()
    drawn.read(str(built_file(request.param, "capfe.gds")))
    return drawn


def test_layout_has_one_top_cell_with_the_four_cells(layout):
    assert [cell.name for cell in layout.top_cells()] == [top_cell.TOP_CELL]
    top = layout.cell(top_cell.TOP_CELL)
    children = sorted(layout.cell(index).name for index in top.each_child_cell())
    assert children == sorted(cell for _, cell, *_ in top_cell.INSTANCES)


def test_every_port_is_labelled_on_metal_in_the_top_cell(layout):
    top = layout.cell(top_cell.TOP_CELL)
    found = []
    for metal in top_layout.METALS:
        index = layout.find_layer(*kit.layer(f"{metal}.text"))
        if index is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal))))
        for shape in top.shapes(index).each():
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            assert metal_region.interacting(spot).count(), f"{shape.text.string} on {metal} lies on no {metal}"
            found.append(shape.text.string)
    assert sorted(found) == sorted(top_cell.PORTS)


def test_x_stays_away_from_the_bottom_plate_and_phase_wires(layout):
    top = layout.cell(top_cell.TOP_CELL)
    labels = {}
    for metal in top_layout.METALS:
        index = layout.find_layer(*kit.layer(f"{metal}.text"))
        if index is not None:
            labels |= {shape.text.string: shape.dtext for shape in top.shapes(index).each()}
    x = labels["X"]
    for name in ("PHI_R", "PHI_S"):
        assert abs(labels[name].x - x.x) > 20


# PINS

def _cell_with(layout: db.Layout, boxes, label_at) -> db.Cell:
    cell = layout.create_cell("probe")
    metal = layout.layer(*kit.layer("TopMetal2"))
    for box in boxes:
        cell.shapes(metal).insert(db.DBox(*box))
    cell.shapes(layout.layer(*kit.layer("TopMetal2.text"))).insert(db.DText("D", db.DTrans(db.DVector(*label_at))))
    return cell


def test_pin_reads_the_metal_under_its_label():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = _cell_with(layout, [(0, 0, 6, 100), (0, 100, 2, 110)], (1, 105))
    pin = top_layout.pins(layout, cell)["D"]
    assert pin.layer == "TopMetal2"
    assert pin.box == db.DBox(0, 0, 6, 110)


def test_pin_end_is_the_part_that_reaches_the_upper_edge():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = _cell_with(layout, [(0, 0, 6, 100), (4, 100, 6, 110)], (1, 50))
    assert top_layout.pins(layout, cell)["D"].top_end() == db.DBox(4, 109.99, 6, 110)


def test_label_without_metal_is_no_pin_and_fails_where_needed():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = _cell_with(layout, [(0, 0, 6, 100)], (20, 50))
    found = top_layout.pins(layout, cell)
    assert found == {}
    with pytest.raises(top_layout.LayoutError, match="capfe_dac has no pin D on metal"):
        top_layout.need(found, "capfe_dac", "D")
