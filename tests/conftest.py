import json
from pathlib import Path

import pytest

from waitcalsizer import caps, inputs

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ("capfe90", "capfe26")


def built_file(name: str, file: str) -> Path:
    path = ROOT / "build" / name / file
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make designs first", pytrace=False)
    return path


def built_sizing(name: str) -> dict:
    """The sizing that make designs wrote for NAME."""
    path = built_file(name, "sizing.json")
    try:
        sizing = json.loads(path.read_text())
        cc_ff = sizing["capacitance"]["cc_ff"]
    except (ValueError, TypeError, KeyError) as error:
        pytest.fail(f"{path} is not a sizing ({error!r}), run make designs again", pytrace=False)
    if isinstance(cc_ff, bool) or not isinstance(cc_ff, (int, float)):
        pytest.fail(f"{path}: capacitance.cc_ff = {cc_ff!r} is not a number, run make designs again", pytrace=False)
    return sizing


def sized_plan(name: str) -> caps.CapsPlan:
    """The array plan that waitcalsizer size chooses from the sizing of NAME."""
    design = inputs.load(ROOT / "designs" / f"{name}.toml")
    return caps.choose(design, built_sizing(name)["capacitance"]["cc_ff"])


@pytest.fixture(params=DESIGNS)
def caps_plan(request) -> caps.CapsPlan:
    return sized_plan(request.param)
