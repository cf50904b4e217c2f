from pathlib import Path

import pytest

from waitcalsizer import caps, inputs

ROOT = Path(__file__).resolve().parents[1]

# first estimates of C_C in fF and of the number of Cr units; the sizing engine passes its own later
ESTIMATES = {"capfe90": (10.6, 18), "capfe26": (4.2, 6)}


def estimated_plan(name: str) -> caps.CapsPlan:
    design = inputs.load(ROOT / "designs" / f"{name}.toml")
    return caps.plan(design, *ESTIMATES[name])


@pytest.fixture(params=sorted(ESTIMATES))
def caps_plan(request) -> caps.CapsPlan:
    return estimated_plan(request.param)
