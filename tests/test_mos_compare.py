import os
import shutil
import subprocess

import klayout.db as db
import pytest

from waitcalsizer import kit
from waitcalsizer.layout import mos

# Tolerances of the comparison with the kit's PCells: extents within one grid step (0.005 um),
# gate area within 0.5 %, contact counts exact.
EXTENT_UM = 0.005
AREA_REL = 0.005

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SIZES = [
    ("sg13_hv_nmos", 0.3, 0.45, 1),
    ("sg13_hv_nmos", 2.0, 0.45, 2),
    ("sg13_hv_nmos", 6.0, 1.0, 4),
    ("sg13_hv_nmos", 5.0, 0.6, 5),
    ("sg13_hv_pmos", 0.3, 0.4, 1),
    ("sg13_hv_pmos", 3.0, 0.5, 3),
    ("sg13_hv_pmos", 8.0, 2.0, 4),
]
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx", "pSD", "nSD", "NWell")

SCRIPT = """
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for name, pcell, w, l, ng in CASES:
    device = layout.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": ng})
    if device is None:
        raise RuntimeError("SG13_dev has no PCell " + pcell)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(OUTPUT)
"""


def _case_name(model, w, l, ng) -> str:
    return mos.cell_name(model, w, l, ng, strap=False).replace(model, "kit_" + PCELLS[model])


def _run_kit(folder, sizes) -> db.Layout:
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the kit's PCells cannot be run")
    output = folder / "pcells.gds"
    cases = [(_case_name(*size), PCELLS[size[0]], f"{size[1]}u", f"{size[2]}u", str(size[3])) for size in sizes]
    script = folder / "pcells.py"
    script.write_text(f"CASES = {cases!r}\nOUTPUT = {str(output)!r}\n" + SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_dir()))
    run = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not output.exists():
        pytest.fail(f"klayout failed on the PCell script ({run.returncode}):\n{run.stdout}\n{run.stderr}")
    layout = db.Layout()
    layout.read(str(output))
    return layout


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory) -> db.Layout:
    return _run_kit(tmp_path_factory.mktemp("pcells"), SIZES)


def _regions(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    regions = {}
    for name in DEVICE_LAYERS:
        index = layout.find_layer(*kit.layer(name))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def _figures(layout: db.Layout, cell: db.Cell) -> dict:
    regions = _regions(layout, cell)
    activ, poly, contacts = regions["Activ"], regions["GatPoly"], regions["Cont"]
    gates = activ & poly
    dbu = layout.dbu
    columns = {}
    for contact in contacts.interacting(activ).each():
        columns.setdefault(contact.bbox().left, []).append(contact)
    return {
        "layers": {name for name, region in regions.items() if not region.is_empty()},
        "gate_area": gates.area() * dbu**2,
        "gates": gates.count(),
        "activ_width": activ.bbox().width() * dbu,
        "activ_height": activ.bbox().height() * dbu,
        "diffusion_area": (activ - poly).area() * dbu**2,
        "contacts_on_activ": contacts.interacting(activ).count(),
        "contacts_per_column": sorted(len(column) for column in columns.values()),
        "contacts": contacts.count(),
    }


def _differences(ours: dict, theirs: dict, strap: bool) -> list[str]:
    """Figures of our device that disagree with the kit's PCell beyond the tolerances above."""
    checks = {
        "layers": ours["layers"] == theirs["layers"],
        "gates": ours["gates"] == theirs["gates"],
        "gate_area": abs(ours["gate_area"] - theirs["gate_area"]) <= AREA_REL * theirs["gate_area"],
        "activ_width": abs(ours["activ_width"] - theirs["activ_width"]) <= EXTENT_UM,
        "activ_height": abs(ours["activ_height"] - theirs["activ_height"]) <= EXTENT_UM,
        "diffusion_area": abs(ours["diffusion_area"] - theirs["diffusion_area"]) <= AREA_REL * theirs["diffusion_area"],
        "contacts_on_activ": ours["contacts_on_activ"] == theirs["contacts_on_activ"],
        "contacts_per_column": ours["contacts_per_column"] == theirs["contacts_per_column"],
        # the strapped gate has one contact of its own
        "contacts": ours["contacts"] == theirs["contacts"] + (1 if strap else 0),
    }
    return [f"{name}: ours {ours[name]}, kit {theirs[name]}" for name, agrees in checks.items() if not agrees]


def _ours(model, w, l, ng, strap) -> dict:
    layout = db.Layout()
    layout.dbu = 0.001
    device = mos.draw(layout, model, w, l, ng, strap=strap)
    return _figures(layout, device.cell)


@pytest.mark.parametrize("strap", [False, True])
@pytest.mark.parametrize("size", SIZES, ids=lambda size: f"{size[0]}-w{size[1]}-l{size[2]}-ng{size[3]}")
def test_matches_kit_pcell(kit_cells, size, strap):
    model, w, l, ng = size
    theirs = _figures(kit_cells, kit_cells.cell(_case_name(*size)))
    ours = _ours(model, w, l, ng, strap)
    assert _differences(ours, theirs, strap) == []
    assert ours["gates"] == ng
    assert ours["gate_area"] == pytest.approx(w * l, rel=AREA_REL)


@pytest.mark.parametrize(
    "kit_size, our_size, figure",
    [
        (("sg13_hv_nmos", 2.0, 0.45, 2), ("sg13_hv_nmos", 2.0, 0.5, 2), "gate_area"),
        (("sg13_hv_nmos", 6.0, 1.0, 4), ("sg13_hv_nmos", 6.0, 0.45, 4), "activ_width"),
        (("sg13_hv_nmos", 2.0, 0.45, 2), ("sg13_hv_nmos", 2.0, 0.45, 1), "gates"),
        (("sg13_hv_nmos", 6.0, 1.0, 4), ("sg13_hv_nmos", 6.0, 1.0, 5), "contacts_per_column"),
        (("sg13_hv_pmos", 3.0, 0.5, 3), ("sg13_hv_nmos", 3.0, 0.5, 3), "layers"),
        (("sg13_hv_nmos", 2.0, 0.45, 2), ("sg13_hv_nmos", 2.005, 0.45, 1), "activ_height"),
    ],
)
def test_comparison_tells_sizes_apart(kit_cells, kit_size, our_size, figure):
    theirs = _figures(kit_cells, kit_cells.cell(_case_name(*kit_size)))
    differences = _differences(_ours(*our_size, strap=False), theirs, strap=False)
    assert any(line.startswith(figure + ":") for line in differences), differences


def _synthetic(**changes) -> dict:
    figures = {
        "layers": {"Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx"},
        "gate_area": 0.9,
        "gates": 2,
        "activ_width": 1.96,
        "activ_height": 1.0,
        "diffusion_area": 1.06,
        "contacts_on_activ": 9,
        "contacts_per_column": [3, 3, 3],
        "contacts": 9,
    }
    figures.update(changes)
    return figures


@pytest.mark.parametrize("sign", [1, -1])
def test_tolerances_at_their_edges_in_both_orders(sign):
    base = _synthetic()
    inside = _synthetic(activ_width=1.96 + sign * (EXTENT_UM - 0.001), gate_area=0.9 * (1 + sign * AREA_REL * 0.9))
    outside = _synthetic(activ_width=1.96 + sign * (EXTENT_UM + 0.001), gate_area=0.9 * (1 + sign * AREA_REL * 1.1))
    assert _differences(inside, base, strap=False) == []
    assert _differences(base, inside, strap=False) == []
    for ours, theirs in ((outside, base), (base, outside)):
        names = {line.split(":")[0] for line in _differences(ours, theirs, strap=False)}
        assert names == {"activ_width", "gate_area"}


def test_strapped_count_allows_exactly_one_gate_contact():
    theirs = _synthetic()
    assert _differences(_synthetic(contacts=10), theirs, strap=True) == []
    assert _differences(_synthetic(contacts=9), theirs, strap=True) != []
    assert _differences(_synthetic(contacts=11), theirs, strap=True) != []


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="klayout is not on PATH"):
        _run_kit(tmp_path, SIZES[:1])


def test_pcell_run_fails_without_the_kit_library(tmp_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    script = tmp_path / "nokit.py"
    script.write_text(
        "import pya\n"
        "layout = pya.Layout()\n"
        "if layout.create_cell('nmosHV', 'SG13_dev', {'w': '1u'}) is None:\n"
        "    raise RuntimeError('SG13_dev has no PCell nmosHV')\n"
    )
    environment = dict(os.environ, KLAYOUT_PATH=str(tmp_path / "nokit"))
    run = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
