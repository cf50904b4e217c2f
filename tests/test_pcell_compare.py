import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from waitcalsizer import kit
from waitcalsizer.layout import mim

SIZES = [(1.645, 1.645), (1.775, 1.775), (2.5, 4.0), (6.99, 6.99), (10.0, 3.3)]

# The kit's PCell draws TopMetal1 only as wide as its cuts need, which falls under TM1.a below about 2.4 um.
# Our plate then grows about its middle to TM1.a, and is otherwise the PCell's within one grid step.
PLATE_TOLERANCE = 1e-3  # um on each edge

PCELL_SCRIPT = """
import json
import pya

sizes = json.loads(sizes_json)
layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("library SG13_dev is not loaded")
found = []
for width, length in sizes:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    if cell is None:
        raise SystemExit(f"cmim {width} x {length} was not drawn")
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        boxes = [[box.left, box.bottom, box.right, box.top] for box in
                 (polygon.bbox() for polygon in pya.Region(cell.begin_shapes_rec(index)).each())]
        if boxes:
            shapes[f"{info.layer}/{info.datatype}"] = boxes
    found.append({"width": width, "length": length, "dbu": layout.dbu, "shapes": shapes})
with open(out_json, "w") as stream:
    json.dump(found, stream)
"""


@pytest.fixture(scope="module")
def pcells(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the kit's PCell cannot be drawn")
    folder = tmp_path_factory.mktemp("pcell")
    script = folder / "cmim.py"
    script.write_text(PCELL_SCRIPT)
    out = folder / "cmim.json"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_dir()), KLAYOUT_HOME=str(folder))
    result = subprocess.run(
        ["klayout", "-zz", "-rd", f"sizes_json={json.dumps(SIZES)}", "-rd", f"out_json={out}", "-r", str(script)],
        capture_output=True, text=True, env=environment, timeout=300, cwd=folder,
    )
    if result.returncode != 0 or not out.is_file():
        pytest.fail(f"the cmim PCell run failed (exit {result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    drawn = json.loads(out.read_text())
    assert len(drawn) == len(SIZES)
    return {(item["width"], item["length"]): item for item in drawn}


def pcell_boxes(item: dict, layer: str) -> list[db.DBox]:
    number = "/".join(str(value) for value in kit.layer(layer))
    return [db.DBox(*(value * item["dbu"] for value in box)) for box in item["shapes"].get(number, [])]


def area(boxes) -> float:
    return sum(box.area() for box in boxes)


@pytest.mark.parametrize("width, length", SIZES)
def test_unit_matches_the_kit_pcell(pcells, width, length):
    item = pcells[(width, length)]
    ours = mim.unit_shapes(width, length)

    names = {"/".join(str(value) for value in number): name for name, number in kit.layers().items()}
    theirs = {names.get(number, number).removesuffix(".drawing") for number in item["shapes"]}
    assert theirs == set(ours)

    # capacitor and bottom plate
    assert area(ours["MIM"]) == pytest.approx(area(pcell_boxes(item, "MIM")), abs=1e-6)
    theirs_mim, theirs_bottom = pcell_boxes(item, "MIM")[0], pcell_boxes(item, "Metal5")[0]
    ours_mim, ours_bottom = ours["MIM"][0], ours["Metal5"][0]
    for side in ("left", "bottom"):
        assert getattr(theirs_mim, side) - getattr(theirs_bottom, side) == pytest.approx(
            getattr(ours_mim, side) - getattr(ours_bottom, side), abs=1e-6)
    for side in ("right", "top"):
        assert getattr(theirs_bottom, side) - getattr(theirs_mim, side) == pytest.approx(
            getattr(ours_bottom, side) - getattr(ours_mim, side), abs=1e-6)

    # cuts
    theirs_cuts = sorted((box.left, box.bottom, box.right, box.top) for box in pcell_boxes(item, "Vmim"))
    ours_cuts = sorted((box.left, box.bottom, box.right, box.top) for box in ours["Vmim"])
    assert len(ours_cuts) == len(theirs_cuts)
    for theirs_cut, ours_cut in zip(theirs_cuts, ours_cuts):
        assert ours_cut == pytest.approx(theirs_cut, abs=1e-6)

    # top plate
    theirs_plate, ours_plate = pcell_boxes(item, "TopMetal1")[0], ours["TopMetal1"][0]
    least = kit.rule("TM1_a")
    for size in ("width", "height"):
        theirs_size, ours_size = getattr(theirs_plate, size)(), getattr(ours_plate, size)()
        assert ours_size == pytest.approx(max(theirs_size, least), abs=2 * PLATE_TOLERANCE + kit.rule("grid"))
    assert ours_plate.enlarged(PLATE_TOLERANCE, PLATE_TOLERANCE).contains(theirs_plate.p1)
    assert ours_plate.enlarged(PLATE_TOLERANCE, PLATE_TOLERANCE).contains(theirs_plate.p2)
    if theirs_plate.width() >= least and theirs_plate.height() >= least:
        assert area(ours["TopMetal1"]) == pytest.approx(theirs_plate.area(), rel=0.01)
