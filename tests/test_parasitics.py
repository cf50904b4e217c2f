import json
import re
import subprocess
import sys

import klayout.db as db
import pytest

from waitcalsizer import inputs, kit, parasitics, sizing
from waitcalsizer.parasitics import ParasiticsError

from conftest import DESIGNS, ROOT, built_file, built_sizing
from test_sizing import FACTS

CASES = ROOT / "tests" / "cases" / "parasitics"
FIXTURE = ROOT / "tests" / "fixtures" / "extracted" / "capfe_dac_d.json"
CELL = "block"


@pytest.fixture(scope="module")
def table():
    return parasitics.layer_table()


# CASE GENERATOR

def draw(path, boxes, labels) -> None:
    """BOXES as (layer, left, bottom, right, top) in um, LABELS as (layer, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, *edges in boxes:
        top.shapes(layout.layer(*kit.layer(layer))).insert(db.DBox(*edges))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*kit.layer(f"{layer}.text"))).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))


def estimate(tmp_path, boxes, labels, net, table):
    gds = tmp_path / "case.gds"
    draw(gds, boxes, labels)
    return parasitics.node_capacitance_ff(gds, CELL, net, table)


# HAND CALCULATIONS

def test_top_metal_over_metal5(tmp_path, table):
    # 10 x 4 um of TopMetal1 well inside a Metal5 plate: all of its area and all 28 um of edge face Metal5
    found = estimate(
        tmp_path,
        [("TopMetal1", 0, 0, 10, 4), ("Metal5", -5, -4, 15, 8)],
        [("TopMetal1", "D", 5, 2), ("Metal5", "P", -4, -3)],
        "D",
        table,
    )
    area = 40 * table.overlap[("TopMetal1", "Metal5")]
    edges = 28 * table.side_overlap[("TopMetal1", "Metal5")]
    assert found.total_ff == pytest.approx((area + edges) * 1e-3, rel=1e-9)
    assert found.by_partner() == pytest.approx({"P": (area + edges) * 1e-3}, rel=1e-9)


def test_top_metal_over_nothing(tmp_path, table):
    found = estimate(tmp_path, [("TopMetal1", 0, 0, 3, 3)], [("TopMetal1", "E", 1.5, 1.5)], "E", table)
    expected = (9 * table.area["TopMetal1"] + 12 * table.perimeter["TopMetal1"]) * 1e-3
    assert found.total_ff == pytest.approx(expected, rel=1e-9)
    assert set(found.by_partner()) == {parasitics.SUBSTRATE}


def test_top_metal_half_over_metal5(tmp_path, table):
    # left half over Metal5: 20 um2 over it and 20 over substrate; edges 4 + 5 + 5 um over it, 5 + 5 + 4 um not
    found = estimate(
        tmp_path,
        [("TopMetal1", 0, 0, 10, 4), ("Metal5", -5, -4, 5, 8)],
        [("TopMetal1", "D", 5, 2), ("Metal5", "P", -4, -3)],
        "D",
        table,
    )
    to_metal5 = 20 * table.overlap[("TopMetal1", "Metal5")] + 14 * table.side_overlap[("TopMetal1", "Metal5")]
    to_substrate = 20 * table.area["TopMetal1"] + 14 * table.perimeter["TopMetal1"]
    assert found.by_partner() == pytest.approx({"P": to_metal5 * 1e-3, parasitics.SUBSTRATE: to_substrate * 1e-3}, rel=1e-6)


def test_area_and_edges_over_the_own_mim_are_left_out(tmp_path, table):
    # TopMetal1 from x = 1 to 6 on a 4 um MIM: 4 to 4.6 over the bottom plate, 4.6 to 6 over nothing
    cut = kit.rule("TV1_a")
    found = estimate(
        tmp_path,
        [
            ("MIM", 0, 0, 4, 4), ("Metal5", -0.6, -0.6, 4.6, 4.6), ("Vmim", 2 - cut / 2, 2 - cut / 2, 2 + cut / 2, 2 + cut / 2),
            ("TopMetal1", 1, 1, 6, 3),
        ],
        [("TopMetal1", "D", 2, 2), ("Metal5", "P", -0.3, -0.3)],
        "D",
        table,
    )
    to_metal5 = 1.2 * table.overlap[("TopMetal1", "Metal5")] + 1.2 * table.side_overlap[("TopMetal1", "Metal5")]
    to_substrate = 2.8 * table.area["TopMetal1"] + 4.8 * table.perimeter["TopMetal1"]
    assert found.by_partner() == pytest.approx({"P": to_metal5 * 1e-3, parasitics.SUBSTRATE: to_substrate * 1e-3}, rel=1e-6)


@pytest.mark.parametrize("split", [3.0, 7.0])
def test_partners_in_order_of_value_either_way(tmp_path, table, split):
    found = estimate(
        tmp_path,
        [("TopMetal1", 0, 0, 10, 4), ("Metal5", -5, -4, split, 8), ("Metal5", split + 0.5, -4, 15, 8)],
        [("TopMetal1", "D", 5, 2), ("Metal5", "P", -4, -3), ("Metal5", "Q", 14, -3)],
        "D",
        table,
    )
    partners = found.by_partner()
    assert list(partners)[:2] == (["Q", "P"] if split < 5 else ["P", "Q"])
    assert partners["P"] != pytest.approx(partners["Q"], rel=0.1)


# FAILURES

def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="absent.tech"):
        parasitics.layer_table(tmp_path / "absent.tech")


def test_kit_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        parasitics.layer_table()


def _tech_copy(tmp_path, pattern, replacement, occurrence=1):
    """A copy of the kit's extract tech with the OCCURRENCE-th match of PATTERN replaced."""
    text = parasitics.tech_path().read_text()
    matches = list(re.finditer(pattern, text, flags=re.M))
    assert len(matches) >= occurrence
    found = matches[occurrence - 1]
    path = tmp_path / "extract.tech"
    path.write_text(text[: found.start()] + found.expand(replacement) + text[found.end() :])
    return path


def test_missing_nominal_line_fails(tmp_path):
    # the other variants still hold the line, and they must not stand in for the nominal one
    path = _tech_copy(tmp_path, r"^\s*defaultoverlap\s+allm6\s+metal6\s+allm5\s+metal5\s.*\n", "")
    with pytest.raises(ParasiticsError, match="defaultoverlap allm6 allm5"):
        parasitics.layer_table(path)


def test_garbled_value_fails(tmp_path):
    path = _tech_copy(tmp_path, r"^(\s*defaultperimeter\s+allm6\s+metal6\s+)\S+", r"\g<1>3x7")
    with pytest.raises(ParasiticsError, match="not a number"):
        parasitics.layer_table(path)


def test_values_come_from_the_nominal_variant(tmp_path):
    line = r"^(\s*defaultoverlap\s+allm6\s+metal6\s+allm5\s+metal5\s+)\S+"
    kit_value = parasitics.layer_table().overlap[("TopMetal1", "Metal5")]
    assert parasitics.layer_table(_tech_copy(tmp_path, line, r"\g<1>12.5")).overlap[("TopMetal1", "Metal5")] == 12.5
    # the second such line is the maximum corner's
    assert parasitics.layer_table(_tech_copy(tmp_path, line, r"\g<1>999", occurrence=2)).overlap[("TopMetal1", "Metal5")] == kit_value


def test_missing_net_label_fails(tmp_path, table):
    with pytest.raises(ParasiticsError, match="no net labelled D"):
        estimate(tmp_path, [("TopMetal1", 0, 0, 3, 3)], [], "D", table)
    with pytest.raises(ParasiticsError, match="no net labelled D"):
        estimate(tmp_path, [("TopMetal1", 0, 0, 3, 3)], [("TopMetal1", "E", 1, 1)], "D", table)


def test_missing_layout_or_cell_fails(tmp_path, table):
    with pytest.raises(ParasiticsError, match="no such file"):
        parasitics.node_capacitance_ff(tmp_path / "absent.gds", CELL, "D", table)
    gds = tmp_path / "case.gds"
    draw(gds, [("TopMetal1", 0, 0, 3, 3)], [("TopMetal1", "D", 1, 1)])
    with pytest.raises(ParasiticsError, match="no cell other"):
        parasitics.node_capacitance_ff(gds, "other", "D", table)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS")
    with pytest.raises(ParasiticsError, match="cannot read"):
        parasitics.node_capacitance_ff(garbled, CELL, "D", table)


# AGREEMENT BAND

@pytest.mark.parametrize(
    "ratio, agrees",
    [(0.669, False), (0.67, True), (1.0, True), (1.5, True), (1.501, False), (0.5, False), (2.0, False)],
)
def test_agreement_band(ratio, agrees):
    assert parasitics.agrees(ratio * 300.0, 300.0) is agrees


@pytest.mark.parametrize("estimate_ff, extracted_ff", [(100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0), ("100", 100.0), (100.0, None)])
def test_agreement_refuses_garbled(estimate_ff, extracted_ff):
    with pytest.raises(ParasiticsError):
        parasitics.agrees(estimate_ff, extracted_ff)


# EXTRACTED NETLIST

def test_extracted_reader_sums_by_partner():
    found = parasitics.extracted_capacitance(CASES / "net_n.spice", "N")
    assert found["by_partner_ff"] == pytest.approx({"B": 4.5, "A": 2.5, "VSS": 0.25, "NB": 0.125})
    assert list(found["by_partner_ff"]) == ["B", "A", "VSS", "NB"]
    assert found["total_ff"] == pytest.approx(7.375)
    assert (found["pieces"], found["capacitors"]) == (3, 6)


def test_extracted_reader_order_the_other_way(tmp_path):
    swapped = tmp_path / "swapped.spice"
    text = (CASES / "net_n.spice").read_text()
    swapped.write_text(text.replace("C0 N__label0xt1 A 2f", "C0 N__label0xt1 A 20f"))
    found = parasitics.extracted_capacitance(swapped, "N")
    assert list(found["by_partner_ff"])[:2] == ["A", "B"]
    assert found["by_partner_ff"]["A"] == pytest.approx(20.5)


@pytest.mark.parametrize(
    "case, words",
    [("short_capacitor.spice", "needs two nodes"), ("garbled_value.spice", "'two'"), ("no_ends.spice", "not a whole SPICE netlist")],
)
def test_garbled_netlist_fails(case, words):
    with pytest.raises(ParasiticsError, match=words):
        parasitics.extracted_capacitance(CASES / case, "N")


def test_unreadable_or_missing_netlist_fails(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00C1 N A 1f")
    with pytest.raises(ParasiticsError, match="cannot read"):
        parasitics.extracted_capacitance(binary, "N")
    with pytest.raises(ParasiticsError, match="cannot read"):
        parasitics.extracted_capacitance(tmp_path / "absent.spice", "N")


def test_net_without_capacitors_fails():
    with pytest.raises(ParasiticsError, match="no capacitor on net M"):
        parasitics.extracted_capacitance(CASES / "net_n.spice", "M")


def test_fixture_command_writes_its_source(tmp_path):
    out = tmp_path / "n.json"
    result = subprocess.run(
        [sys.executable, "-m", "waitcalsizer.parasitics", "extracted", str(CASES / "net_n.spice"), "--net", "N", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    sheet = json.loads(out.read_text())
    assert sheet["command"].startswith("python -m waitcalsizer.parasitics extracted ")
    assert sheet["netlist"]["header"].startswith("* net N in three pieces")
    assert re.fullmatch(r"[0-9a-f]{32}", sheet["netlist"]["md5"])
    assert sheet["total_ff"] == pytest.approx(7.375)


def test_fixture_command_fails_on_a_garbled_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "waitcalsizer.parasitics", "extracted", str(CASES / "garbled_value.spice"), "--net", "N", "--out", str(tmp_path / "n.json")],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 2
    assert "garbled_value.spice" in result.stderr
    assert not (tmp_path / "n.json").exists()


# AGAINST SIGNOFF'S EXTRACTION OF capfe_dac

@pytest.fixture(scope="module")
def extraction():
    sheet = json.loads(FIXTURE.read_text())
    assert sheet["command"].startswith("python -m waitcalsizer.parasitics extracted ")
    assert sheet["net"] == "D" and sheet["layout"]["md5"]
    return sheet


@pytest.fixture(scope="module")
def estimate_of_d(table):
    return parasitics.node_capacitance_ff(built_file("capfe90", "capfe_dac.gds"), "capfe_dac", "D", table)


def test_estimate_of_d_against_the_extraction(estimate_of_d, extraction):
    ratio = estimate_of_d.total_ff / extraction["total_ff"]
    assert parasitics.agrees(estimate_of_d.total_ff, extraction["total_ff"]), f"estimate over extraction {ratio:.3f}"


def _bottom_plates(partners: dict) -> float:
    return sum(value for name, value in partners.items() if re.fullmatch(r"P(\d|T)", name.upper()))


def test_estimate_to_the_bottom_plates(estimate_of_d, extraction):
    assert parasitics.agrees(_bottom_plates(estimate_of_d.by_partner()), _bottom_plates(extraction["by_partner_ff"]))


def test_estimate_to_vss(estimate_of_d, extraction):
    partners = estimate_of_d.by_partner()
    assert parasitics.agrees(partners.get("VSS", 0.0) + partners.get(parasitics.SUBSTRATE, 0.0), extraction["by_partner_ff"]["VSS"])


@pytest.mark.parametrize("name", DESIGNS)
def test_sizing_carries_the_estimate_of_its_drawn_dac(name, table):
    found = parasitics.node_capacitance_ff(built_file(name, "capfe_dac.gds"), "capfe_dac", "D", table)
    assert built_sizing(name)["dac"]["parasitic_d_ff"] == pytest.approx(found.total_ff, rel=1e-9)


# SIZING WITH THE PARASITIC OF D

def test_cc_includes_the_parasitic_of_d():
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    result = sizing.size(design, FACTS, 300.0)
    span, total = result["budget"]["span_ff"], result["dac"]["total_ff"]
    assert result["dac"]["parasitic_d_ff"] == 300.0
    assert result["capacitance"]["cc_ff"] == pytest.approx(span * (total + 300.0) / (total - span), rel=1e-6)
    assert result["capacitance"]["cc_ff"] > sizing.size(design, FACTS)["capacitance"]["cc_ff"]
    assert "D parasitic 300.0 fF (estimated from the drawn geometry and the kit's layer table)" in sizing.report_text(result)


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf"), "300", None, True])
def test_garbled_parasitic_of_d_fails(value):
    with pytest.raises(sizing.SizingError, match="parasitic of D"):
        sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), FACTS, value)
