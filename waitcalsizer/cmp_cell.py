"""Devices of capfe_cmp, the preamplifier, the held PRE level, the dynamic latch and its output latch."""

import math
from dataclasses import dataclass

from waitcalsizer import caps
from waitcalsizer import schematic as schematic_text
from waitcalsizer.errors import ToolError
from waitcalsizer.switch_cell import NMOS, PMOS, Device

TOP_CELL = "capfe_cmp"
PORTS = ("VDD", "VSS", "X", "VREF", "PRE", "RST", "CLK", "CMP")
INPUTS = ("X", "VREF", "RST", "CLK")
OUTPUTS = ("CMP",)


class ComparatorError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class Mim:
    side_um: float  # square cap_cmim
    top: str
    bottom: str


# BIAS
# A long PMOS from VDD into an NMOS diode makes NB, so the cell needs no bias input. NG follows the tail
# through a diode, which keeps the X-side cascode a fixed step above the pair's drains. Each long PMOS is
# two devices of 6 um in series under one gate, because the kit's longest HV PMOS is 10 um.
BIAS = (
    ("MPB1", Device(PMOS, 0.3, 6.0), {"D": "NBX", "G": "NB", "S": "VDD", "B": "VDD"}),
    ("MPB2", Device(PMOS, 0.3, 6.0), {"D": "NB", "G": "NB", "S": "NBX", "B": "VDD"}),
    ("MNB", Device(NMOS, 1.0, 2.0), {"D": "NB", "G": "NB", "S": "VSS", "B": "VSS"}),
    ("MPG1", Device(PMOS, 0.3, 6.0), {"D": "NGX", "G": "NB", "S": "VDD", "B": "VDD"}),
    ("MPG2", Device(PMOS, 0.3, 6.0), {"D": "NG", "G": "NB", "S": "NGX", "B": "VDD"}),
    ("MNG", Device(NMOS, 0.3, 6.0), {"D": "NG", "G": "NG", "S": "TAIL", "B": "VSS"}),
)

# PREAMPLIFIER
# X drives M2, whose drain is cascoded by MC so that PRE does not feed back onto the floating X through
# the gate-drain capacitance of the pair.
PREAMPLIFIER = (
    ("MT", Device(NMOS, 20.0, 2.0, 5), {"D": "TAIL", "G": "NB", "S": "VSS", "B": "VSS"}),
    ("M1", Device(NMOS, 48.0, 4.0, 12), {"D": "M", "G": "VREF", "S": "TAIL", "B": "VSS"}),
    ("M2", Device(NMOS, 48.0, 4.0, 12), {"D": "C", "G": "X", "S": "TAIL", "B": "VSS"}),
    ("MC", Device(NMOS, 12.0, 2.0, 3), {"D": "PRE", "G": "NG", "S": "C", "B": "VSS"}),
    ("MP1", Device(PMOS, 24.0, 4.0, 6), {"D": "M", "G": "M", "S": "VDD", "B": "VDD"}),
    ("MP2", Device(PMOS, 24.0, 4.0, 6), {"D": "PRE", "G": "M", "S": "VDD", "B": "VDD"}),
)

# PRE HELD WHEN RST FALLS
HOLD = (("MH", Device(NMOS, 0.3, 0.45), {"D": "HOLD", "G": "RST", "S": "PRE", "B": "VSS"}),)

# LATCH
# A clocked pair compares PRE with HOLD, and the cross-coupled inverters regenerate while CLK is high.
LATCH = (
    ("ML0", Device(NMOS, 2.0, 0.45), {"D": "LS", "G": "CLK", "S": "VSS", "B": "VSS"}),
    ("ML1", Device(NMOS, 1.0, 0.45), {"D": "DP", "G": "PRE", "S": "LS", "B": "VSS"}),
    ("ML2", Device(NMOS, 1.0, 0.45), {"D": "DN", "G": "HOLD", "S": "LS", "B": "VSS"}),
    ("ML3", Device(NMOS, 0.6, 0.45), {"D": "ON", "G": "OP", "S": "DP", "B": "VSS"}),
    ("ML4", Device(NMOS, 0.6, 0.45), {"D": "OP", "G": "ON", "S": "DN", "B": "VSS"}),
    ("ML5", Device(PMOS, 0.6, 0.4), {"D": "ON", "G": "OP", "S": "VDD", "B": "VDD"}),
    ("ML6", Device(PMOS, 0.6, 0.4), {"D": "OP", "G": "ON", "S": "VDD", "B": "VDD"}),
    ("ML7", Device(PMOS, 0.3, 0.4), {"D": "ON", "G": "CLK", "S": "VDD", "B": "VDD"}),
    ("ML8", Device(PMOS, 0.3, 0.4), {"D": "OP", "G": "CLK", "S": "VDD", "B": "VDD"}),
    ("ML9", Device(PMOS, 0.3, 0.4), {"D": "DP", "G": "CLK", "S": "VDD", "B": "VDD"}),
    ("ML10", Device(PMOS, 0.3, 0.4), {"D": "DN", "G": "CLK", "S": "VDD", "B": "VDD"}),
)

# OUTPUT
# Each latch node drives one inverter of equal size, so the set-reset latch behind them loads both
# nodes alike whatever it holds. Loading them unequally acted as tens of millivolts of hysteresis.
OUTPUT = (
    ("MIP1", Device(PMOS, 0.3, 0.4), {"D": "OPB", "G": "OP", "S": "VDD", "B": "VDD"}),
    ("MIN1", Device(NMOS, 0.3, 0.45), {"D": "OPB", "G": "OP", "S": "VSS", "B": "VSS"}),
    ("MIP2", Device(PMOS, 0.3, 0.4), {"D": "ONB", "G": "ON", "S": "VDD", "B": "VDD"}),
    ("MIN2", Device(NMOS, 0.3, 0.45), {"D": "ONB", "G": "ON", "S": "VSS", "B": "VSS"}),
    ("MS1", Device(PMOS, 0.3, 0.4), {"D": "SP", "G": "ONB", "S": "VDD", "B": "VDD"}),
    ("MS2", Device(PMOS, 0.3, 0.4), {"D": "CMP", "G": "QN", "S": "SP", "B": "VDD"}),
    ("MS3", Device(NMOS, 0.3, 0.45), {"D": "CMP", "G": "ONB", "S": "VSS", "B": "VSS"}),
    ("MS4", Device(NMOS, 0.3, 0.45), {"D": "CMP", "G": "QN", "S": "VSS", "B": "VSS"}),
    ("MR1", Device(PMOS, 0.3, 0.4), {"D": "RP", "G": "OPB", "S": "VDD", "B": "VDD"}),
    ("MR2", Device(PMOS, 0.3, 0.4), {"D": "QN", "G": "CMP", "S": "RP", "B": "VDD"}),
    ("MR3", Device(NMOS, 0.3, 0.45), {"D": "QN", "G": "OPB", "S": "VSS", "B": "VSS"}),
    ("MR4", Device(NMOS, 0.3, 0.45), {"D": "QN", "G": "CMP", "S": "VSS", "B": "VSS"}),
)

# PRE carries a small MIM for the reset loop's phase margin; a larger one keeps PRE from settling within a
# decision, and the comparator then remembers the decision before. HOLD keeps PRE's reset level.
MIMS = {
    "CP": Mim(5.0, "PRE", "VSS"),
    "CH": Mim(24.0, "HOLD", "VSS"),
}


def instances() -> list[tuple[str, Device, dict]]:
    """Every MOS as (instance name, size, terminal nets D G S B)."""
    return [*BIAS, *PREAMPLIFIER, *HOLD, *LATCH, *OUTPUT]


# SCHEMATIC

DEVICE_COLUMNS = 6
DEVICE_PITCH = 200
MIM_PITCH = 200


def mims() -> list[dict]:
    """Template entries of the MIMs, in a row below the devices, top plate first."""
    rows = math.ceil(len(instances()) / DEVICE_COLUMNS)
    return [
        {
            "name": name,
            "x": index * MIM_PITCH,
            "y": rows * DEVICE_PITCH,
            "side": f"{mim.side_um:.3f}",
            "ff": caps.mim_ff(mim.side_um, mim.side_um),
            "top": mim.top,
            "bottom": mim.bottom,
        }
        for index, (name, mim) in enumerate(MIMS.items())
    ]


def _direction(port: str) -> str:
    return "in" if port in INPUTS else "out" if port in OUTPUTS else "inout"


def schematic() -> str:
    devices = schematic_text.mos_entries(instances(), columns=DEVICE_COLUMNS, pitch=DEVICE_PITCH)
    symbols = {"in": "ipin", "out": "opin", "inout": "iopin"}
    pins = [{"name": port, "symbol": symbols[_direction(port)]} for port in PORTS]
    return schematic_text.environment().get_template("capfe_cmp.sch.j2").render(devices=devices, pins=pins, mims=mims())


# SYMBOL

SYMBOL_HALF_WIDTH = 100
SYMBOL_PIN_PITCH = 20
SYMBOL_STUB = 20
SYMBOL_RIGHT = ("PRE", "CMP")


def symbol_pins() -> dict[str, tuple[int, int]]:
    """Pin points of the capfe_cmp symbol: supplies and inputs on the left from the top, PRE and CMP on the right."""
    left = [port for port in PORTS if port not in SYMBOL_RIGHT]
    half_height = (len(left) + 1) * SYMBOL_PIN_PITCH // 2
    points = {port: (-SYMBOL_HALF_WIDTH - SYMBOL_STUB, -half_height + (index + 1) * SYMBOL_PIN_PITCH) for index, port in enumerate(left)}
    for index, port in enumerate(SYMBOL_RIGHT):
        points[port] = (SYMBOL_HALF_WIDTH + SYMBOL_STUB, (2 * index - len(SYMBOL_RIGHT) + 1) * SYMBOL_PIN_PITCH)
    return points


def symbol() -> str:
    points = symbol_pins()
    half_height = max(abs(y) for _, y in points.values()) + SYMBOL_PIN_PITCH
    pins = []
    for port in PORTS:
        x, y = points[port]
        inside = SYMBOL_HALF_WIDTH if x > 0 else -SYMBOL_HALF_WIDTH
        pins.append(
            {
                "name": port,
                "direction": _direction(port),
                "x": x,
                "end": inside,
                "y": y,
                "text_x": inside - 5 if x > 0 else inside + 5,
                "flip": 1 if x > 0 else 0,
            }
        )
    return schematic_text.environment().get_template("capfe_cmp.sym.j2").render(
        half_width=SYMBOL_HALF_WIDTH, half_height=half_height, pins=pins
    )
