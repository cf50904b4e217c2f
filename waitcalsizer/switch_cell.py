import math
from dataclasses import dataclass

from waitcalsizer import caps, kit
from waitcalsizer import schematic as schematic_text
from waitcalsizer.layout import mim, mos
from waitcalsizer.errors import ToolError

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
TOP_CELL = "capfe_switch"
PORTS = ("VDD", "VSS", "RST", "PHI_R", "PHI_S", "X", "PRE", "D", "BR", "BS", "VREF")
INPUTS = ("RST", "PHI_R", "PHI_S")
OUTPUTS = ("BR", "BS", "VREF")

FINGER_MAX_UM = 2.0  # widest finger before a switch is split


class SwitchSizeError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float  # um, all fingers
    l: float  # um
    ng: int = 1


# DRIVER AND VCM DEVICES
# Both bottom-plate drivers are two inverters. The output PMOS is twice the input one so that the edges into
# 120 fF come out alike (ss, 2.97 V, -40 C: 3.4 ns rise, 2.5 ns fall).
DRIVER_IN_N = Device(NMOS, 0.3, 0.45)
DRIVER_IN_P = Device(PMOS, 0.3, 0.4)
DRIVER_OUT_N = Device(NMOS, 0.3, 0.45)
DRIVER_OUT_P = Device(PMOS, 0.6, 0.4)

# VCM divider, a PMOS diode over an NMOS diode. The NMOS is the stronger device at equal size, so it gets
# the longer channel. ngspice: VCM within 30 mV of VDD/2 and 1.1 to 2.0 uA from ss cold to ff hot.
VCM_P = Device(PMOS, 0.3, 3.0)
VCM_N = Device(NMOS, 0.3, 10.0)


@dataclass(frozen=True)
class SwitchSizes:
    s3: Device  # X to PRE
    s_d: Device  # D to VCM
    s_v: Device  # VCM to VREF
    driver_in_n: Device
    driver_in_p: Device
    driver_out_n: Device
    driver_out_p: Device
    vcm_p: Device
    vcm_n: Device
    hold_side_um: float  # C_H, square MIM
    hold_ff: float  # C_H as drawn, from the kit's MIM density
    cx_ff: float  # node X that C_H copies

    def instances(self) -> list[tuple[str, Device, dict]]:
        """Every MOS as (instance name, size, terminal nets D G S B)."""
        rows = [
            ("S3", self.s3, {"D": "X", "G": "RST", "S": "PRE", "B": "VSS"}),
            ("SD", self.s_d, {"D": "D", "G": "RST", "S": "VCM", "B": "VSS"}),
            ("SV", self.s_v, {"D": "VREF", "G": "RST", "S": "VCM", "B": "VSS"}),
            ("NV", self.vcm_n, {"D": "VCM", "G": "VCM", "S": "VSS", "B": "VSS"}),
            ("PV", self.vcm_p, {"D": "VCM", "G": "VCM", "S": "VDD", "B": "VDD"}),
        ]
        for side, phase, output in (("R", "PHI_R", "BR"), ("S", "PHI_S", "BS")):
            inverted = f"{phase}_N"
            rows += [
                (f"N{side}1", self.driver_in_n, {"D": inverted, "G": phase, "S": "VSS", "B": "VSS"}),
                (f"P{side}1", self.driver_in_p, {"D": inverted, "G": phase, "S": "VDD", "B": "VDD"}),
                (f"N{side}2", self.driver_out_n, {"D": output, "G": inverted, "S": "VSS", "B": "VSS"}),
                (f"P{side}2", self.driver_out_p, {"D": output, "G": inverted, "S": "VDD", "B": "VDD"}),
            ]
        return rows


# SIZES FROM THE SIZING

def _number(sizing: dict, *keys: str) -> float:
    name = ".".join(keys)
    value = sizing
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise SwitchSizeError(f"sizing has no {name}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SwitchSizeError(f"sizing {name} = {value!r} is not a positive number")
    return float(value)


def fingers(model: str, w: float) -> int:
    """Fewest fingers of at most FINGER_MAX_UM that put each finger on the kit's grid."""
    bounds = mos.limits(model)
    grid = kit.rule("grid")
    if w < bounds["min_w"] - 1e-9:
        raise SwitchSizeError(f"{model}: w = {w} um is under the kit's least finger width {bounds['min_w']} um")
    first = max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))
    for count in range(first, bounds["max_ng"] + 1):
        finger = w / count
        if finger < bounds["min_w"] - 1e-9:
            break
        if abs(finger / grid - round(finger / grid)) < 1e-6:
            return count
    raise SwitchSizeError(f"{model}: no finger count splits w = {w} um into fingers on the {grid} um grid")


def switch_device(w: float, l: float) -> Device:
    least_w = mos.limits(NMOS)["min_w"]
    try:
        mos.check(NMOS, least_w, l, 1)
    except mos.LayoutError as error:
        raise SwitchSizeError(f"sizing s3.l_um: {error}") from None
    try:
        ng = fingers(NMOS, w)
        w, l, ng = mos.check(NMOS, w, l, ng)
    except (mos.LayoutError, SwitchSizeError) as error:
        raise SwitchSizeError(f"sizing s3.w_um: {error}") from None
    return Device(NMOS, w, l, ng)


def hold_side(cx_ff: float) -> float:
    side = caps.side_for(cx_ff)
    try:
        mim.check_size(side, side)
    except mim.MimError as error:
        raise SwitchSizeError(f"sizing capacitance.cx_ff = {cx_ff} fF gives no legal C_H: {error}") from None
    return side


def sizes_from(sizing: dict) -> SwitchSizes:
    if not isinstance(sizing, dict):
        raise SwitchSizeError(f"sizing must be a table, got {type(sizing).__name__}")
    width = _number(sizing, "s3", "w_um")
    length = _number(sizing, "s3", "l_um")
    cx_ff = _number(sizing, "capacitance", "cx_ff")
    switch = switch_device(width, length)
    side = hold_side(cx_ff)
    return SwitchSizes(
        s3=switch,
        s_d=switch,
        s_v=switch,
        driver_in_n=DRIVER_IN_N,
        driver_in_p=DRIVER_IN_P,
        driver_out_n=DRIVER_OUT_N,
        driver_out_p=DRIVER_OUT_P,
        vcm_p=VCM_P,
        vcm_n=VCM_N,
        hold_side_um=side,
        hold_ff=caps.mim_ff(side, side),
        cx_ff=cx_ff,
    )


# SCHEMATIC

def schematic(sizes: SwitchSizes) -> str:
    devices = schematic_text.mos_entries(sizes.instances(), columns=5)
    pins = [
        {"name": port, "symbol": "ipin" if port in INPUTS else "opin" if port in OUTPUTS else "iopin"}
        for port in PORTS
    ]
    return schematic_text.environment().get_template("capfe_switch.sch.j2").render(
        devices=devices,
        pins=pins,
        hold={"name": "CH", "x": 0, "y": (len(devices) // 5 + 1) * 200, "side": f"{sizes.hold_side_um:.3f}",
              "top": "VREF", "bottom": "VSS"},
        hold_ff=sizes.hold_ff,
        cx_ff=sizes.cx_ff,
    )


def symbol() -> str:
    return schematic_text.box_symbol(PORTS, INPUTS, OUTPUTS)
