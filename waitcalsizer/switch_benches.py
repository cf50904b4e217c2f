import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from spicelib import RawRead

from waitcalsizer import devices, switch, switch_cell, tables, thesis
from waitcalsizer.ngspice import NUMBER, RunError, render, run_deck
from waitcalsizer.sizing import worst
from waitcalsizer.errors import ToolError

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH_DIR = REPOSITORY / "benches" / "capfe_switch"
DEFAULT_OUT = REPOSITORY / "build" / "switch_benches"
DEFAULT_FACTS = REPOSITORY / "build" / "switch" / "facts.json"
DEFAULT_GMID = REPOSITORY / "build" / "gmid"
PARALLEL_RUNS = 2

CELL = "capfe_switch"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MIM = "cap_cmim"
KIT_SUBCIRCUITS = {NMOS: 4, PMOS: 4, MIM: 2}  # terminals
BENCH_NETS = {
    "VDD": "vdd",
    "VSS": "0",
    "RST": "rst",
    "PHI_R": "phi_r",
    "PHI_S": "phi_s",
    "X": "x",
    "PRE": "pre",
    "D": "d",
    "BR": "br",
    "BS": "bs",
    "VREF": "vref",
}

# CORNERS
CAP_CORNERS = {"tt": "cap_typ", "ss_cold": "cap_wcs", "ff_hot": "cap_bcs", "ff_hot_low": "cap_bcs"}
VCM_CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLING_CORNERS = ("ss_cold", "ff_hot_low")
INJECTION_CORNERS = ("tt", "ff_hot")
TABLE_CORNER = "tt"  # the gm/ID tables are swept at tt, 27 C, 3.3 V

# VCM GENERATOR
NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 1e10
NOISE_POINTS_PER_DECADE = 20
HOLD_TEST_HZ = 1e6
CHANNEL_GAMMA = 2 / 3  # long channel in saturation
NOISE_SUM_TOLERANCE = 0.01  # sources against the total, in power
NOISE_TOLERANCE = 0.10
CURRENT_TOLERANCE = 0.15
VCM_TOLERANCE_V = 0.10
VREF_TOLERANCE_V = 1e-3
FLICKER_SUFFIXES = ("_flicker", "_1overf")

# SETTLING
SETTLE_OFFSETS_V = {"above": 0.5, "below": -0.5}
SETTLE_BAND_LSB = 0.1
SETTLE_TIME_STEP_S = 10e-12
SETTLE_MAX_STEP_S = 0.2e-9
SETTLE_TOLERANCE = 0.25
START_TOLERANCE_V = 1e-3
RAW_FILE = "settling.raw"
RAW_VECTORS = ("time", "v(x)", "v(pre)")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NOISE_LINE = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")


class BenchError(ToolError, RuntimeError):
    pass


@dataclass(frozen=True)
class BenchCorner:
    name: str
    process: str  # section of cornerMOShv.lib
    cap: str  # section of cornerCAP.lib
    vdd_v: float
    temperature_c: float

    @property
    def kelvin(self) -> float:
        return thesis.kelvin(self.temperature_c)


def bench_corner(name: str) -> BenchCorner:
    setting = switch.corner(name)
    if name not in CAP_CORNERS:
        raise BenchError(f"corner {name} has no MIM corner")
    return BenchCorner(name, setting.process, CAP_CORNERS[name], setting.vdd_v, setting.temperature_c)


# SIZING

def sizing_number(sizing: dict, *keys: str) -> float:
    value = sizing
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"sizing has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"sizing {'.'.join(keys)} = {value!r} is not a positive number")
    return float(value)


def load_sizing(path) -> dict:
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the sizing {path} ({error.strerror}), run make first") from None
    except ValueError as error:
        raise BenchError(f"sizing {path} is not valid JSON: {error}") from None
    if not isinstance(sizing, dict):
        raise BenchError(f"sizing {path} is not a JSON object")
    return sizing


def dac_node_f(sizing: dict) -> float:
    """Capacitance that the DAC and C_C put on D, the bench stand-in for capfe_dac."""
    return (sizing_number(sizing, "dac", "total_ff") + sizing_number(sizing, "capacitance", "cc_ff")) * 1e-15


# CELL NETLIST

@dataclass(frozen=True)
class Element:
    name: str  # in the simulation netlist
    model: str
    nets: tuple
    parameters: dict

    def length(self, key: str) -> float:
        if key not in self.parameters:
            raise BenchError(f"{self.name} has no {key}")
        return si_value(self.parameters[key])


@dataclass(frozen=True)
class Cell:
    ports: tuple
    elements: tuple
    text: str  # the subcircuit, kit devices as subcircuit calls

    def find(self, role: str, test) -> Element:
        found = [element for element in self.elements if test(element)]
        if len(found) != 1:
            raise BenchError(f"{CELL} netlist has {len(found)} elements that could be {role}, expected one")
        return found[0]

    def switch_to(self, net: str) -> Element:
        """The NMOS switch with its gate on RST and one side on NET."""
        return self.find(
            f"the switch to {net}",
            lambda element: element.model == NMOS and element.nets[1] == "RST" and net in (element.nets[0], element.nets[2]),
        )

    @property
    def s3(self) -> Element:
        element = self.switch_to("X")
        if {element.nets[0], element.nets[2]} != {"X", "PRE"}:
            raise BenchError(f"S3 ({element.name}) joins {element.nets[0]} and {element.nets[2]}, expected X and PRE")
        return element

    @property
    def s_v(self) -> Element:
        return self.switch_to("VREF")

    @property
    def vcm_net(self) -> str:
        element = self.s_v
        return element.nets[2] if element.nets[0] == "VREF" else element.nets[0]

    def diode(self, model: str, rail: str) -> Element:
        net = self.vcm_net
        return self.find(
            f"the {model} diode from {net} to {rail}",
            lambda element: element.model == model and element.nets[:3] == (net, net, rail),
        )

    @property
    def hold(self) -> Element:
        return self.find("C_H", lambda element: element.model == MIM and set(element.nets) == {"VREF", "VSS"})

    def instance(self) -> str:
        """Instance line nets in the netlist's own port order."""
        return " ".join(BENCH_NETS[port] for port in self.ports)


def si_value(text: str) -> float:
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise BenchError(f"value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def simulation_cell(text: str) -> Cell:
    """The capfe_switch subcircuit of an LVS netlist, with every kit device turned into a subcircuit call.

    xschem's LVS netlist names the kit devices M and C, while the kit's ngspice models define them as
    subcircuits, so ngspice needs X in front of each instance name.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    header = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(header) != 1:
        raise BenchError(f"netlist has {len(header)} .subckt {CELL} lines, expected one")
    start = header[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"netlist has no .ends after .subckt {CELL}")
    ports = tuple(port.upper() for port in lines[start].split()[2:])
    missing = sorted(set(BENCH_NETS) - set(ports))
    extra = sorted(set(ports) - set(BENCH_NETS))
    if missing or extra or len(ports) != len(set(ports)):
        raise BenchError(f"{CELL} ports {' '.join(ports)}: missing {missing}, unknown {extra}")

    body = [lines[start]]
    elements = []
    for line in lines[start + 1 : ends[0]]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            body.append(line)
            continue
        element, converted = _element(stripped)
        elements.append(element)
        body.append(converted)
    body.append(lines[ends[0]].strip())
    return Cell(ports, tuple(elements), "\n".join(body) + "\n")


def _element(line: str) -> tuple[Element, str]:
    tokens = line.split()
    name = tokens[0]
    if name[0] in "Mm":
        count = 4
    elif name[0] in "Cc":
        count = 2
    elif name[0] in "Xx":
        count = len([token for token in tokens[1:] if "=" not in token]) - 1
    else:
        raise BenchError(f"{CELL} netlist line {line!r}: element kind {name[0]} is not a kit device")
    if len(tokens) < count + 2 or "=" in tokens[count + 1]:
        raise BenchError(f"{CELL} netlist line {line!r}: no model after {count} nets")
    model = tokens[count + 1].lower()
    if KIT_SUBCIRCUITS.get(model) != count:
        raise BenchError(f"{CELL} netlist line {line!r}: {model} with {count} nets is not a kit device")
    parameters = {}
    for token in tokens[count + 2 :]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise BenchError(f"{CELL} netlist line {line!r}: unparsed parameter {token!r}")
        parameters[key.lower()] = value
    if si_value(parameters.get("m", "1")) != 1:
        raise BenchError(f"{CELL} netlist line {line!r}: the benches take every device once, not m={parameters['m']}")
    call = name if name[0] in "Xx" else "X" + name
    element = Element(call.lower(), model, tuple(net.upper() for net in tokens[1 : count + 1]), parameters)
    return element, " ".join([call, *tokens[1:]])


def build_cell(sizing: dict, folder, build=REPOSITORY / "build") -> Cell:
    """The cell as make drew it for this sizing: its netlist from BUILD/NAME/spice, turned into a simulation cell.

    The schematic that this sizing gives must equal the one make wrote beside that netlist, so a stale build fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sizes = switch_cell.sizes_from(sizing)
    except switch_cell.SwitchSizeError as error:
        raise BenchError(f"switch_cell.sizes_from: {error}") from None
    design = Path(build) / str(sizing.get("design", ""))
    drawn = design / "xschem" / f"{CELL}.sch"
    spice = design / "spice" / f"{CELL}.spice"
    for path in (drawn, spice):
        if not path.is_file():
            raise BenchError(f"{path} is missing, run make draw first")
    if drawn.read_text() != switch_cell.schematic(sizes):
        raise BenchError(f"{drawn} was drawn from another sizing, run make draw again")
    cell = simulation_cell(spice.read_text())
    (folder / f"{CELL}.sim.spice").write_text(cell.text)
    return cell


# DECKS

def _number(value: float) -> str:
    return f"{value:.9g}"


def _common(cell: Cell, setting: BenchCorner, sizing: dict) -> dict:
    return {
        "corner": setting.name,
        "process": setting.process,
        "cap": setting.cap,
        "vdd": _number(setting.vdd_v),
        "half": _number(setting.vdd_v / 2),
        "temperature": _number(setting.temperature_c),
        "nets": cell.instance(),
        "cd": _number(dac_node_f(sizing)),
    }


def _hold(cell: Cell) -> dict:
    hold = cell.hold
    return {"hold_w": _number(hold.length("w")), "hold_l": _number(hold.length("l")), "test_hz": _number(HOLD_TEST_HZ)}


def vcm_deck(cell: Cell, setting: BenchCorner, sizing: dict) -> str:
    return render(
        BENCH_DIR,
        "vcm.cir.j2",
        **_common(cell, setting, sizing),
        **_hold(cell),
        cx=_number(sizing_number(sizing, "capacitance", "cx_ff") * 1e-15),
        vcm_net=cell.vcm_net.lower(),
        diode=cell.diode(NMOS, "VSS").name,
        points_per_decade=NOISE_POINTS_PER_DECADE,
        start_hz=_number(NOISE_START_HZ),
        stop_hz=_number(NOISE_STOP_HZ),
    )


def settling_band_v(sizing: dict, setting: BenchCorner) -> float:
    """0.1 LSB at X, with X carrying the 500 fF of the parasitic row."""
    lsb_v = sizing_number(sizing, "lsb_ff") * setting.vdd_v / sizing_number(sizing, "capacitance", "cx_added_ff")
    return SETTLE_BAND_LSB * lsb_v


def settling_stop_s(sizing: dict) -> float:
    return 2 * sizing_number(sizing, "s3", "allowed_ns") * 1e-9


def settling_deck(cell: Cell, setting: BenchCorner, sizing: dict, offset_v: float) -> str:
    return render(
        BENCH_DIR,
        "settling.cir.j2",
        **_common(cell, setting, sizing),
        cx=_number(sizing_number(sizing, "capacitance", "cx_added_ff") * 1e-15),
        offset=_number(offset_v),
        start=_number(setting.vdd_v / 2 + offset_v),
        band=_number(settling_band_v(sizing, setting)),
        time_step=_number(SETTLE_TIME_STEP_S),
        max_step=_number(SETTLE_MAX_STEP_S),
        stop=_number(settling_stop_s(sizing)),
        raw=RAW_FILE,
    )


def injection_deck(cell: Cell, setting: BenchCorner, sizing: dict) -> str:
    return render(
        BENCH_DIR,
        "injection.cir.j2",
        **_common(cell, setting, sizing),
        **_hold(cell),
        cx=_number(sizing_number(sizing, "capacitance", "cx_ff") * 1e-15),
        delay=_number(switch.EDGE_DELAY_S),
        fall=_number(switch.EDGE_FALL_S),
        before=_number(switch.EDGE_DELAY_S * 0.9),
        after=_number(switch.EDGE_DELAY_S + switch.EDGE_FALL_S + switch.SETTLE_S),
        stop=_number(switch.STOP_S),
        time_step=_number(switch.TIME_STEP_S),
    )


def run(cell: Cell, deck: str, folder, names, stale=()) -> tuple[dict, str, float]:
    """Runs one deck beside a copy of the cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(cell.text)
    result = run_deck(deck, folder, names, stale=stale)
    return result.values, result.output, result.seconds


# NOISE

class NoiseSplit(NamedTuple):
    total_v: float
    thermal_v: float
    flicker_v: float


def split_noise(text: str, source: str = "ngspice output") -> NoiseSplit:
    """Integrated output noise and its thermal and flicker parts, from the per-source totals of noise2.

    A PSP device prints its own total beside its sources, and that total is not their sum, so only the
    sources are added up. ngspice lists one of the PSP flicker sources twice under one name.
    """
    total = None
    sources: dict[str, list[float]] = {}
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = NOISE_LINE.match(line.strip())
        if match is None or not re.fullmatch(NUMBER, match.group(2)):
            raise RunError(f"{source}: unparsed noise line {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise RunError(f"{source}: noise line {line.strip()!r} is not a noise")
        if match.group(1) is None:
            if total is not None:
                raise RunError(f"{source}: onoise_total is printed twice")
            total = value
        else:
            sources.setdefault(match.group(1), []).append(value)
    if total is None:
        raise RunError(f"{source}: onoise_total is missing")
    if not total > 0:
        raise RunError(f"{source}: onoise_total is zero")
    if not sources:
        raise RunError(f"{source}: the noise sources are missing")

    names = set(sources)
    leaves = {name: values for name, values in sources.items() if not any(other.startswith(name + "_") for other in names)}
    power = sum(value**2 for values in leaves.values() for value in values)
    flicker = sum(value**2 for name, values in leaves.items() if name.endswith(FLICKER_SUFFIXES) for value in values)
    if abs(power / total**2 - 1) > NOISE_SUM_TOLERANCE:
        raise RunError(
            f"{source}: the noise sources add up to {math.sqrt(power):.4g} V, not to onoise_total {total:.4g} V"
        )
    return NoiseSplit(total, math.sqrt(max(total**2 - flicker, 0.0)), math.sqrt(flicker))


def noise_factor(hold_f: float, dac_f: float, gamma: float = CHANNEL_GAMMA) -> float:
    """Thermal noise power at VREF over kT/C_H.

    Every resistive element at 4kTR gives kT/C_H by equipartition. The two diodes instead give
    4kT gamma gm, and they are slow against the switches, so they see C_H and the DAC on D in parallel.
    """
    if not hold_f > 0 or not dac_f >= 0 or not gamma > 0:
        raise BenchError(f"noise factor of C_H {hold_f!r} F, D {dac_f!r} F, gamma {gamma!r}")
    return 1 - (1 - gamma) * hold_f / (hold_f + dac_f)


# GM/ID TABLE

def id_per_width(table: devices.DeviceTable, length_um: float, vgs_v: float) -> float:
    """ID/W in uA/um at VGS, between two lengths of the table linear in 1/L."""
    def at(curve: devices.Curve) -> float:
        vgs = curve.rows[:, devices.COLUMNS.index("vgs_v")]
        if not vgs[0] <= vgs_v <= vgs[-1]:
            raise devices.TableRangeError(
                f"{table.device}: VGS {vgs_v:g} V is outside {vgs[0]:g} to {vgs[-1]:g} V at L = {curve.length_um:g} um"
            )
        return float(np.interp(vgs_v, vgs, curve.rows[:, devices.COLUMNS.index("id_w_ua_per_um")]))

    for curve in table.curves:
        if abs(curve.length_um - length_um) <= 1e-9:
            return at(curve)
    lengths = table.lengths_um
    if not lengths[0] < length_um < lengths[-1]:
        raise devices.TableRangeError(f"{table.device}: L = {length_um:g} um is outside {lengths[0]:g} to {lengths[-1]:g} um")
    upper = next(index for index, curve in enumerate(table.curves) if curve.length_um > length_um)
    below, above = table.curves[upper - 1], table.curves[upper]
    share = (1 / length_um - 1 / below.length_um) / (1 / above.length_um - 1 / below.length_um)
    return at(below) + share * (at(above) - at(below))


def table_vcm(tables: dict, nmos: Element, pmos: Element, vdd_v: float) -> float:
    """VCM at which the two diodes of the table carry the same current."""
    def difference(vcm):
        n = id_per_width(tables[NMOS], nmos.length("l") * 1e6, vcm) * nmos.length("w") * 1e6
        p = id_per_width(tables[PMOS], pmos.length("l") * 1e6, vdd_v - vcm) * pmos.length("w") * 1e6
        return n - p

    low, high = 0.5, vdd_v - 0.5
    try:
        if difference(low) * difference(high) > 0:
            raise BenchError(f"the table diodes carry no equal current between {low:g} and {high:g} V")
        return brentq(difference, low, high, xtol=1e-6)
    except devices.TableRangeError as error:
        raise BenchError(f"VCM from the gm/ID table: {error}") from None


# CHECKS

class Check(NamedTuple):
    name: str
    measured: float
    expected: float
    low: float
    high: float

    @property
    def passed(self) -> bool:
        return self.low <= self.measured <= self.high


def _finite(name, *values) -> None:
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name}: {value!r} is not a finite number")


def ratio_check(name: str, measured: float, expected: float, tolerance: float) -> Check:
    _finite(name, measured, expected, tolerance)
    if expected == 0:
        raise BenchError(f"{name}: nothing to compare with")
    low, high = sorted((expected * (1 - tolerance), expected * (1 + tolerance)))
    return Check(name, measured, expected, low, high)


def offset_check(name: str, measured: float, expected: float, tolerance: float) -> Check:
    _finite(name, measured, expected, tolerance)
    return Check(name, measured, expected, expected - tolerance, expected + tolerance)


def limit_check(name: str, measured: float, limit: float) -> Check:
    _finite(name, measured, limit)
    return Check(name, measured, limit, -math.inf, limit)


def band_check(name: str, measured: float, expected: float, low_ratio: float, high_ratio: float) -> Check:
    """MEASURED has the sign of EXPECTED and lies within LOW_RATIO to HIGH_RATIO of it."""
    _finite(name, measured, expected)
    if expected == 0:
        raise BenchError(f"{name}: nothing to compare with")
    low, high = sorted((expected * low_ratio, expected * high_ratio))
    return Check(name, measured, expected, low, high)


def magnitude_check(name: str, measured: float, bound: float) -> Check:
    _finite(name, measured, bound)
    return Check(name, measured, bound, -abs(bound), abs(bound))


def agreement_check(name: str, measured, expected: float, tolerance: float, scale: float = 1.0) -> Check:
    """MEASURED within TOLERANCE of EXPECTED, both shown times SCALE. A missing MEASURED fails."""
    if measured is None:
        return Check(name, math.nan, expected * scale, (expected - tolerance) * scale, (expected + tolerance) * scale)
    return offset_check(name, measured * scale, expected * scale, tolerance * scale)


# VCM GENERATOR

VCM_RESULTS = ("vcm_v", "vref_v", "idd_a", "stack_a", "hold_f")


@dataclass(frozen=True)
class VcmRun:
    corner: BenchCorner
    vcm_v: float
    vref_v: float
    idd_a: float
    stack_a: float
    hold_f: float  # C_H at this corner
    noise: NoiseSplit
    dac_f: float
    seconds: float

    @property
    def ktc_v(self) -> float:
        return thesis.ktc_voltage(self.hold_f, self.corner.kelvin)

    @property
    def factor(self) -> float:
        return noise_factor(self.hold_f, self.dac_f)

    @property
    def expected_thermal_v(self) -> float:
        return math.sqrt(self.factor) * self.ktc_v


def read_vcm(values: dict, log: str, setting: BenchCorner, dac_f: float, seconds: float = 0.0, source="vcm") -> VcmRun:
    missing = [name for name in VCM_RESULTS if name not in values]
    if missing:
        raise RunError(f"{source}: lacks {', '.join(missing)}")
    for name in ("vcm_v", "idd_a", "stack_a", "hold_f"):
        if not values[name] > 0:
            raise RunError(f"{source}: {name} = {values[name]} is not above zero")
    return VcmRun(
        setting,
        values["vcm_v"],
        values["vref_v"],
        values["idd_a"],
        values["stack_a"],
        values["hold_f"],
        split_noise(log, source),
        dac_f,
        seconds,
    )


def vcm_run(cell: Cell, name: str, sizing: dict, folder) -> VcmRun:
    setting = bench_corner(name)
    values, log, seconds = run(cell, vcm_deck(cell, setting, sizing), folder, VCM_RESULTS)
    return read_vcm(values, log, setting, dac_node_f(sizing), seconds, str(Path(folder) / "deck.cir"))


def table_current_a(tables: dict, cell: Cell, vgs_v: float) -> float:
    """Current of the NMOS diode at VGS from the table's ID/W."""
    nmos = cell.diode(NMOS, "VSS")
    return id_per_width(tables[NMOS], nmos.length("l") * 1e6, vgs_v) * nmos.length("w") * 1e6 * 1e-6


def vcm_figures(runs: list, sizing: dict, cell: Cell, tables: dict) -> tuple[list, list[Check]]:
    limit_ua = sizing_number(sizing, "vcm", "current_budget_ua")
    lines, checks = [("vcm.idd_limit_ua", limit_ua)], []
    for item in runs:
        prefix = f"vcm.{item.corner.name}"
        lines += [
            (f"{prefix}.vcm_v", item.vcm_v),
            (f"{prefix}.vref_v", item.vref_v),
            (f"{prefix}.idd_ua", item.idd_a * 1e6),
            (f"{prefix}.stack_ua", item.stack_a * 1e6),
            (f"{prefix}.hold_ff", item.hold_f * 1e15),
            (f"{prefix}.vref_noise_uv", item.noise.total_v * 1e6),
            (f"{prefix}.vref_flicker_uv", item.noise.flicker_v * 1e6),
            (f"{prefix}.vref_thermal_uv", item.noise.thermal_v * 1e6),
            (f"{prefix}.ktc_hold_uv", item.ktc_v * 1e6),
            (f"{prefix}.noise_factor", item.factor),
            (f"{prefix}.thermal_hand_uv", item.expected_thermal_v * 1e6),
        ]
        checks += [
            offset_check(f"{prefix}.vref_v", item.vref_v, item.vcm_v, VREF_TOLERANCE_V),
            limit_check(f"{prefix}.idd_ua", item.idd_a * 1e6, limit_ua),
            ratio_check(f"{prefix}.vref_thermal_uv", item.noise.thermal_v * 1e6, item.expected_thermal_v * 1e6, NOISE_TOLERANCE),
        ]
        if item.corner.name == TABLE_CORNER:
            current_a = table_current_a(tables, cell, item.vcm_v)
            vcm_v = table_vcm(tables, cell.diode(NMOS, "VSS"), cell.diode(PMOS, "VDD"), item.corner.vdd_v)
            lines += [(f"{prefix}.idd_table_ua", current_a * 1e6), (f"{prefix}.vcm_table_v", vcm_v)]
            checks += [
                ratio_check(f"{prefix}.idd_table_ua", item.idd_a * 1e6, current_a * 1e6, CURRENT_TOLERANCE),
                offset_check(f"{prefix}.vcm_table_v", item.vcm_v, vcm_v, VCM_TOLERANCE_V),
            ]
        lines.append((f"{prefix}.run_s", item.seconds))
    highest = worst({item.corner.name: item.idd_a for item in runs})
    lines.append((f"vcm.worst.{highest[0]}_idd_ua", highest[1] * 1e6))
    return lines, checks


# SETTLING

SETTLING_RESULTS = ("start_v", "final_v", "settle_s")


@dataclass(frozen=True)
class SettlingRun:
    corner: BenchCorner
    direction: str
    offset_v: float
    start_v: float
    final_v: float
    settle_s: float  # ngspice meas
    band_v: float
    seconds: float
    raw_settle_s: float | None = None  # from the raw file

    @property
    def key(self) -> str:
        return f"{self.corner.name}_{self.direction}"


def read_settling(
    values, setting, direction, offset_v, band_v, seconds=0.0, source="settling", raw_settle_s=None
) -> SettlingRun:
    missing = [name for name in SETTLING_RESULTS if name not in values]
    if missing:
        raise RunError(f"{source}: lacks {', '.join(missing)}")
    if abs(values["start_v"] - offset_v) > START_TOLERANCE_V:
        raise RunError(f"{source}: X starts {values['start_v']:.4g} V from PRE, expected {offset_v:g} V")
    if abs(values["final_v"]) > band_v:
        raise RunError(f"{source}: X ends {values['final_v']:.3g} V from PRE, more than the band of {band_v:.3g} V")
    if not values["settle_s"] > 0:
        raise RunError(f"{source}: settling time {values['settle_s']} s is not above zero")
    return SettlingRun(
        setting, direction, offset_v, values["start_v"], values["final_v"], values["settle_s"], band_v, seconds, raw_settle_s
    )


def read_waveform(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and X minus PRE from the raw file of a settling run."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the raw file is missing")

    # spicelib raises errors of several kinds on a damaged file, and every one of them fails the run
    try:
        raw = RawRead(path, verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise RunError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    missing = [vector for vector in RAW_VECTORS if vector not in names]
    if missing:
        raise RunError(f"{path}: the raw file has no {', '.join(missing)}")
    try:
        time_s, x_v, pre_v = (np.asarray(raw.get_trace(names[vector]).get_wave(), dtype=float) for vector in RAW_VECTORS)
    except Exception as error:
        raise RunError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None

    if not (np.isfinite(x_v).all() and np.isfinite(pre_v).all()) or len(x_v) != len(pre_v):
        raise RunError(f"{path}: X and PRE in the raw file are not two finite waveforms of one length")
    return _checked_time(time_s, len(x_v), str(path)), x_v - pre_v


def _checked_time(time_s, points: int, source: str) -> np.ndarray:
    time_s = np.asarray(time_s, dtype=float)
    if time_s.ndim != 1 or len(time_s) != points or points < 2:
        raise RunError(f"{source}: {len(time_s)} time points for {points} values, expected the same and at least two")
    if not np.isfinite(time_s).all() or (np.diff(time_s) < 0).any():
        raise RunError(f"{source}: time is not finite and rising")
    return time_s


def settling_time_s(time_s, gap_v, band_v: float, source="waveform") -> float:
    """Last time at which GAP_V lies more than BAND_V from its final value, linear between points."""
    _finite("settling band", band_v)
    if not band_v > 0:
        raise BenchError(f"{source}: band {band_v!r} V is not above zero")
    gap_v = np.asarray(gap_v, dtype=float)
    time_s = _checked_time(time_s, len(gap_v), source)
    if not np.isfinite(gap_v).all():
        raise RunError(f"{source}: X minus PRE is not finite")

    miss = np.abs(gap_v - gap_v[-1])
    outside = np.flatnonzero(miss > band_v)
    if not outside.size:
        raise RunError(f"{source}: X never lies outside the band of {band_v:.4g} V")
    last = outside[-1]
    share = (miss[last] - band_v) / (miss[last] - miss[last + 1])
    return float(time_s[last] + share * (time_s[last + 1] - time_s[last]))


def raw_settling_s(path, band_v: float) -> float:
    time_s, gap_v = read_waveform(path)
    return settling_time_s(time_s, gap_v, band_v, str(path))


def settling_run(cell: Cell, name: str, direction: str, sizing: dict, folder) -> SettlingRun:
    setting = bench_corner(name)
    offset = SETTLE_OFFSETS_V[direction]
    band = settling_band_v(sizing, setting)
    deck = settling_deck(cell, setting, sizing, offset)
    values, _, seconds = run(cell, deck, folder, SETTLING_RESULTS, stale=(RAW_FILE,))
    raw_s = raw_settling_s(Path(folder) / RAW_FILE, band)
    return read_settling(values, setting, direction, offset, band, seconds, str(Path(folder) / "deck.cir"), raw_s)


def on_resistance_ohm(facts: dict, corner: str, cell: Cell) -> float:
    s3 = cell.s3
    return facts[corner].resistance_ohm_sq * s3.length("l") / s3.length("w")


def hand_settling_s(resistance_ohm: float, capacitance_f: float, offset_v: float, band_v: float) -> float:
    """First-order settling of OFFSET_V into BAND_V through RESISTANCE_OHM."""
    _finite("hand settling", resistance_ohm, capacitance_f, offset_v, band_v)
    if not resistance_ohm > 0 or not capacitance_f > 0 or not band_v > 0 or not abs(offset_v) > band_v:
        raise BenchError(f"no settling of {offset_v!r} V into {band_v!r} V")
    return resistance_ohm * capacitance_f * math.log(abs(offset_v) / band_v)


def settling_figures(runs: list, sizing: dict, facts: dict, cell: Cell) -> tuple[list, list[Check]]:
    capacitance = sizing_number(sizing, "capacitance", "cx_added_ff") * 1e-15
    allowed_ns = sizing_number(sizing, "s3", "allowed_ns")
    sized_ns = sizing_number(sizing, "s3", "time_constant_ns") * sizing_number(sizing, "s3", "time_constants_needed")
    lines = [
        ("settling.cx_ff", capacitance * 1e15),
        ("settling.allowed_ns", allowed_ns),
        (f"settling.sizing.{sizing['s3'].get('settling_corner', 'unknown')}_ns", sized_ns),
    ]
    checks = []
    for item in runs:
        prefix = f"settling.{item.key}"
        resistance = on_resistance_ohm(facts, item.corner.name, cell)
        hand_ns = hand_settling_s(resistance, capacitance, item.offset_v, item.band_v) * 1e9
        lines += [
            (f"{prefix}.start_v", item.start_v),
            (f"{prefix}.band_uv", item.band_v * 1e6),
            (f"{prefix}.settle_ns", item.settle_s * 1e9),
        ]
        if item.raw_settle_s is not None:
            lines.append((f"{prefix}.raw_settle_ns", item.raw_settle_s * 1e9))
        lines += [
            (f"{prefix}.r_on_kohm", resistance / 1e3),
            (f"{prefix}.hand_ns", hand_ns),
            (f"{prefix}.run_s", item.seconds),
        ]
        checks += [
            ratio_check(f"{prefix}.settle_ns", item.settle_s * 1e9, hand_ns, SETTLE_TOLERANCE),
            agreement_check(f"{prefix}.raw_settle_ns", item.raw_settle_s, item.settle_s, SETTLE_MAX_STEP_S, 1e9),
        ]
    slowest, time_s = worst({item.key: item.settle_s for item in runs})
    lines.append((f"settling.worst.{slowest}_ns", time_s * 1e9))
    checks += [
        limit_check(f"settling.worst.{slowest}_ns", time_s * 1e9, allowed_ns),
        limit_check(f"settling.worst.{slowest}_sizing_ns", time_s * 1e9, sized_ns),
    ]
    return lines, checks


# S3 AND S_V CHARGE

INJECTION_RESULTS = ("x_before_v", "x_step_v", "x_drift_v", "vref_before_v", "vref_step_v", "vref_drift_v", "hold_f")


@dataclass(frozen=True)
class InjectionPair:
    corner: BenchCorner
    x: switch.InjectionRun
    vref: switch.InjectionRun
    seconds: float

    @property
    def difference_v(self) -> float:
        """X minus VREF, the step that the preamplifier sees."""
        return self.x.step_v - self.vref.step_v


def read_injection_pair(values, setting, cell: Cell, cx_f: float, seconds=0.0, source="injection") -> InjectionPair:
    missing = [name for name in INJECTION_RESULTS if name not in values]
    if missing:
        raise RunError(f"{source}: lacks {', '.join(missing)}")
    if not values["hold_f"] > 0:
        raise RunError(f"{source}: hold_f = {values['hold_f']} is not above zero")
    runs = []
    for prefix, element, node_f in (("x", cell.s3, cx_f), ("vref", cell.s_v, values["hold_f"])):
        step = values[f"{prefix}_step_v"]
        node = {
            "vx_before_v": values[f"{prefix}_before_v"],
            "step_v": step,
            "drift_v": values[f"{prefix}_drift_v"],
            "charge_c": node_f * step,
        }
        try:
            runs.append(
                switch.read_injection(
                    node, setting.name, element.length("w") * 1e6, element.length("l") * 1e6, node_f, seconds, Path(source)
                )
            )
        except RunError as error:
            raise RunError(f"{source}: {prefix.upper()}: {error}") from None
    return InjectionPair(setting, runs[0], runs[1], seconds)


def injection_run(cell: Cell, name: str, sizing: dict, folder) -> InjectionPair:
    setting = bench_corner(name)
    values, _, seconds = run(cell, injection_deck(cell, setting, sizing), folder, INJECTION_RESULTS)
    cx_f = sizing_number(sizing, "capacitance", "cx_ff") * 1e-15
    return read_injection_pair(values, setting, cell, cx_f, seconds, str(Path(folder) / "deck.cir"))


def injection_figures(pairs: list, sizing: dict, facts: dict) -> tuple[list, list[Check]]:
    corner = sizing["s3"].get("worst_charge_corner", "unknown")
    worst_fc = sizing_number(sizing, "s3", "worst_charge_fc")
    lsb_ff = sizing_number(sizing, "lsb_ff")
    lines, checks = [(f"injection.sizing.{corner}_fc", -worst_fc)], []
    for pair in pairs:
        prefix = f"injection.{pair.corner.name}"
        lsb_v = lsb_ff * pair.corner.vdd_v / (pair.x.node_f * 1e15)
        lines += [
            (f"{prefix}.cx_ff", pair.x.node_f * 1e15),
            (f"{prefix}.hold_ff", pair.vref.node_f * 1e15),
            (f"{prefix}.x_step_uv", pair.x.step_v * 1e6),
            (f"{prefix}.vref_step_uv", pair.vref.step_v * 1e6),
            (f"{prefix}.x_minus_vref_uv", pair.difference_v * 1e6),
            (f"{prefix}.x_minus_vref_lsb", pair.difference_v / lsb_v),
            (f"{prefix}.x_charge_fc", pair.x.charge_c * 1e15),
            (f"{prefix}.vref_charge_fc", pair.vref.charge_c * 1e15),
        ]
        for label, item in (("x", pair.x), ("vref", pair.vref)):
            half = switch.equation_charge(facts[pair.corner.name], item.width_um, item.length_um, item.node_f, 0.5)
            name = f"{prefix}.{label}_charge_fc"
            lines.append((f"{prefix}.{label}_equation_half_fc", half * 1e15))
            checks += [
                band_check(name, item.charge_c * 1e15, half * 1e15, switch.RATIO_LOW, switch.RATIO_HIGH),
                magnitude_check(f"{name}_sizing", item.charge_c * 1e15, worst_fc),
            ]
        lines.append((f"{prefix}.run_s", pair.seconds))
    largest, charge = worst({pair.corner.name: abs(pair.x.charge_c) for pair in pairs})
    lines.append((f"injection.worst.{largest}_x_charge_fc", -charge * 1e15))
    return lines, checks


def print_checks(checks: list[Check], program: str) -> list[Check]:
    """Prints check.NAME = 1 or 0 for every check, and each failed one on stderr; returns the failed ones."""
    for check in checks:
        print(f"check.{check.name} = {int(check.passed)}")
    failed = [check for check in checks if not check.passed]
    for check in failed:
        print(
            f"{program}: {check.name} = {check.measured:.6g} is outside {check.low:.6g} to {check.high:.6g} "
            f"(against {check.expected:.6g})",
            file=sys.stderr,
        )
    return failed


# ALL BENCHES

class Report(NamedTuple):
    lines: list  # (name, value)
    checks: list
    seconds: float


def run_jobs(jobs: dict) -> dict:
    """Calls every job with at most PARALLEL_RUNS at a time; any failure fails the whole set."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
    failures = [str(future.exception()) for future in futures.values() if future.exception() is not None]
    if failures:
        raise RunError(f"{len(failures)} of {len(futures)} runs failed:\n  " + "\n  ".join(failures))
    return {key: future.result() for key, future in futures.items()}


def run_benches(sizing_path, out, facts_path=DEFAULT_FACTS, gmid=DEFAULT_GMID, parts=("vcm", "settling", "injection")):
    start = time.perf_counter()
    out = Path(out)
    sizing = load_sizing(sizing_path)
    facts = switch.load_facts(facts_path) if {"settling", "injection"} & set(parts) else {}
    gmid_tables = devices.load_tables(gmid) if "vcm" in parts else {}
    cell = build_cell(sizing, out / "cell")

    jobs = {}
    if "vcm" in parts:
        for name in VCM_CORNERS:
            jobs[("vcm", name)] = lambda name=name: vcm_run(cell, name, sizing, out / "vcm" / name)
    if "settling" in parts:
        for name in SETTLING_CORNERS:
            for direction in SETTLE_OFFSETS_V:
                folder = out / "settling" / f"{name}_{direction}"
                jobs[("settling", name, direction)] = (
                    lambda name=name, direction=direction, folder=folder: settling_run(cell, name, direction, sizing, folder)
                )
    if "injection" in parts:
        for name in INJECTION_CORNERS:
            jobs[("injection", name)] = lambda name=name: injection_run(cell, name, sizing, out / "injection" / name)
    results = run_jobs(jobs)

    lines, checks = collect(results, parts, sizing, facts, gmid_tables, cell)
    return Report(lines, checks, time.perf_counter() - start)


def collect(results: dict, parts, sizing: dict, facts: dict, gmid_tables: dict, cell: Cell) -> tuple[list, list[Check]]:
    """Figures and comparisons of the runs in RESULTS, keyed as run_benches keys its jobs."""
    lines = [
        ("bench.cx_ff", sizing_number(sizing, "capacitance", "cx_ff")),
        ("bench.d_ff", dac_node_f(sizing) * 1e15),
    ]
    checks = []
    if "vcm" in parts:
        found = vcm_figures([results[("vcm", name)] for name in VCM_CORNERS], sizing, cell, gmid_tables)
        lines, checks = lines + found[0], checks + found[1]
    if "settling" in parts:
        runs = [results[("settling", name, direction)] for name in SETTLING_CORNERS for direction in SETTLE_OFFSETS_V]
        found = settling_figures(runs, sizing, facts, cell)
        lines, checks = lines + found[0], checks + found[1]
    if "injection" in parts:
        found = injection_figures([results[("injection", name)] for name in INJECTION_CORNERS], sizing, facts)
        lines, checks = lines + found[0], checks + found[1]
    return lines, checks


# RESULT TABLES

class Figures:
    """The figures of a report by name, where a missing or doubled one fails."""

    def __init__(self, lines):
        self.values = {}
        for name, value in lines:
            if name in self.values:
                raise BenchError(f"the report holds {name} twice")
            self.values[name] = value

    def __call__(self, name: str) -> float:
        if name not in self.values:
            raise BenchError(f"the report has no {name}")
        return self.values[name]

    def one(self, prefix: str, suffix: str) -> tuple[str, float]:
        """The single figure PREFIX*SUFFIX, with the part that * stands for."""
        found = [
            (name[len(prefix) : len(name) - len(suffix)], value)
            for name, value in self.values.items()
            if name.startswith(prefix) and name.endswith(suffix) and len(name) > len(prefix) + len(suffix)
        ]
        if len(found) != 1:
            raise BenchError(f"the report has {len(found)} figures {prefix}*{suffix}, expected one")
        return found[0]


def _limits(check: Check) -> str:
    if check.low == -math.inf and check.high == math.inf:
        raise BenchError(f"{check.name} has no limit")
    if check.low == -math.inf:
        return f"at most {tables.number(check.high)}"
    if check.high == math.inf:
        return f"at least {tables.number(check.low)}"
    return f"{tables.number(check.low)} to {tables.number(check.high)}"


def result_tables(report: Report, design: str, command: str, sizing_path) -> str:
    """The tables of a complete run, in markdown."""
    figure = Figures(report.lines)
    number = tables.number

    def signed(value):
        return number(value, sign=True)

    def ratio(measured, expected):
        if expected == 0:
            raise BenchError(f"a ratio to zero in the report ({measured!r} over {expected!r})")
        return measured / expected

    def percent(measured, expected):
        return f"{signed((ratio(measured, expected) - 1) * 100)} %"

    def corner_rows(prefix, corners, rows):
        return [(label, *(form(lambda name: figure(f"{prefix}.{corner}.{name}")) for corner in corners)) for label, form in rows]

    text = [
        f"Generated by `{command}` from the sizing {tables.shown(sizing_path)}. Do not edit it by hand, CI compares "
        "the committed copy with a fresh run.\n",
        f"# capfe_switch benches of {design}\n",
        "## Bench stand-ins\n",
        tables.markdown(
            ("Stand-in", "Value"),
            [
                ("C_X on X (fF)", number(figure("bench.cx_ff"))),
                ("C_X with the parasitic row, settling bench (fF)", number(figure("settling.cx_ff"))),
                ("D, the DAC total plus C_C (fF)", number(figure("bench.d_ff"))),
            ],
        ),
    ]

    # VCM GENERATOR
    vcm_rows = (
        ("VCM (V)", lambda get: number(get("vcm_v"))),
        ("VREF (V)", lambda get: number(get("vref_v"))),
        ("current from VDD (uA)", lambda get: number(get("idd_ua"))),
        ("current from VDD besides the diodes (nA)", lambda get: number((get("idd_ua") - get("stack_ua")) * 1e3, places=2)),
        ("C_H (fF)", lambda get: number(get("hold_ff"))),
        ("noise at VREF (uV rms)", lambda get: number(get("vref_noise_uv"))),
        ("flicker part (uV rms)", lambda get: number(get("vref_flicker_uv"))),
        ("thermal part (uV rms)", lambda get: number(get("vref_thermal_uv"))),
        ("sqrt(kT/C_H) (uV rms)", lambda get: number(get("ktc_hold_uv"))),
        ("noise factor F", lambda get: number(get("noise_factor"))),
        ("sqrt(F kT/C_H) (uV rms)", lambda get: number(get("thermal_hand_uv"))),
        ("thermal part over sqrt(F kT/C_H)", lambda get: number(ratio(get("vref_thermal_uv"), get("thermal_hand_uv")))),
    )
    at = f"vcm.{TABLE_CORNER}"
    text += [
        "## VCM generator\n",
        tables.markdown(("Figure", *VCM_CORNERS), corner_rows("vcm", VCM_CORNERS, vcm_rows)),
        tables.markdown(
            (f"At {TABLE_CORNER}", "Simulated", "gm/ID table", "Difference"),
            [
                (
                    "current from VDD (uA)",
                    number(figure(f"{at}.idd_ua")),
                    number(figure(f"{at}.idd_table_ua")),
                    percent(figure(f"{at}.idd_ua"), figure(f"{at}.idd_table_ua")),
                ),
                (
                    "VCM (V)",
                    number(figure(f"{at}.vcm_v")),
                    number(figure(f"{at}.vcm_table_v")),
                    f"{signed((figure(f'{at}.vcm_v') - figure(f'{at}.vcm_table_v')) * 1e3)} mV",
                ),
            ],
        ),
    ]

    # SETTLING
    def settling_row(key):
        def get(name):
            return figure(f"settling.{key}.{name}")

        return (
            key,
            signed(get("start_v")),
            number(get("band_uv")),
            number(get("r_on_kohm")),
            number(get("settle_ns")),
            number(get("raw_settle_ns")),
            number(get("hand_ns")),
            percent(get("settle_ns"), get("hand_ns")),
        )

    keys = [f"{corner}_{direction}" for corner in SETTLING_CORNERS for direction in SETTLE_OFFSETS_V]
    text += [
        "## X settling through S3\n",
        tables.markdown(
            (
                "Case",
                "Start (V)",
                "Band (uV)",
                "R_on (kohm)",
                "meas (ns)",
                "Raw file (ns)",
                "Hand calculation (ns)",
                "meas against hand",
            ),
            [settling_row(key) for key in keys],
        ),
    ]

    # CHARGE
    injection_rows = (
        ("C_X (fF)", lambda get: number(get("cx_ff"))),
        ("C_H (fF)", lambda get: number(get("hold_ff"))),
        ("step of X (uV)", lambda get: signed(get("x_step_uv"))),
        ("step of VREF (uV)", lambda get: signed(get("vref_step_uv"))),
        ("X minus VREF (uV)", lambda get: signed(get("x_minus_vref_uv"))),
        ("X minus VREF (LSB at X)", lambda get: signed(get("x_minus_vref_lsb"))),
        ("charge on X (fC)", lambda get: signed(get("x_charge_fc"))),
        ("charge on VREF (fC)", lambda get: signed(get("vref_charge_fc"))),
        ("equation 4.1, even split, X (fC)", lambda get: signed(get("x_equation_half_fc"))),
        ("equation 4.1, even split, VREF (fC)", lambda get: signed(get("vref_equation_half_fc"))),
        ("charge on X over the equation", lambda get: number(ratio(get("x_charge_fc"), get("x_equation_half_fc")))),
        ("charge on VREF over the equation", lambda get: number(ratio(get("vref_charge_fc"), get("vref_equation_half_fc")))),
    )
    text += [
        "## Charge of S3 and S_V\n",
        tables.markdown(("Figure", *INJECTION_CORNERS), corner_rows("injection", INJECTION_CORNERS, injection_rows)),
    ]

    # WORST CASES AND LIMITS
    current = figure.one("vcm.worst.", "_idd_ua")
    slowest = figure.one("settling.worst.", "_ns")
    largest = figure.one("injection.worst.", "_x_charge_fc")
    settling_corner, sized_ns = figure.one("settling.sizing.", "_ns")
    charge_corner, sized_fc = figure.one("injection.sizing.", "_fc")
    text += [
        "## Worst cases and limits\n",
        tables.markdown(
            ("Worst case", "Case", "Value"),
            [
                ("highest current from VDD (uA)", current[0], number(current[1])),
                ("slowest settling, meas (ns)", slowest[0], number(slowest[1])),
                ("largest charge on X (fC)", largest[0], signed(largest[1])),
            ],
        ),
        tables.markdown(
            ("Limit", "Value"),
            [
                ("current from VDD (uA)", number(figure("vcm.idd_limit_ua"))),
                ("settling allowance (ns)", number(figure("settling.allowed_ns"))),
                (f"sizing's settling time at {settling_corner} (ns)", number(sized_ns)),
                (f"sizing's worst charge at {charge_corner} (fC)", signed(sized_fc)),
            ],
        ),
    ]

    # CHECKS
    if not report.checks:
        raise BenchError("the report has no comparisons")
    failed = [check.name for check in report.checks if not check.passed]
    rows = [
        (
            f"`{check.name}`",
            number(check.measured),
            number(check.expected),
            _limits(check),
            "pass" if check.passed else "fail",
        )
        for check in report.checks
    ]
    if failed:
        verdict = f"{len(failed)} of {len(report.checks)} comparisons fail: {', '.join(failed)}.\n"
    else:
        verdict = f"All {len(report.checks)} comparisons pass.\n"
    text += ["## Checks\n", tables.markdown(("Comparison", "Measured", "Against", "Limits", "Result"), rows), verdict]
    return "\n".join(text)


# COMMAND LINE

def design_name(sizing: dict, path) -> str:
    design = sizing.get("design")
    if not isinstance(design, str) or not re.fullmatch(r"\w+", design):
        raise BenchError(f"sizing {path} names no design ({design!r})")
    return design


def default_table(design: str) -> Path:
    return REPOSITORY / "build" / design / "results" / "capfe_switch.md"


def command_text(arguments, table: Path, design: str) -> str:
    """The command line of ARGUMENTS with repository-relative paths, defaults left out."""
    shown = tables.shown
    words = [".venv/bin/python", "-m", "waitcalsizer.switch_benches", arguments.bench]
    words += ["--sizing", shown(arguments.sizing), "--out", shown(arguments.out)]
    for option, value, default in (
        ("--facts", arguments.facts, DEFAULT_FACTS),
        ("--gmid", arguments.gmid, DEFAULT_GMID),
        ("--table", table, default_table(design)),
    ):
        if shown(value) != shown(default):
            words += [option, shown(value)]
    return " ".join(words)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.switch_benches")
    parser.add_argument("bench", choices=("all", "vcm", "settling", "injection"))
    parser.add_argument("--sizing", type=Path, default=REPOSITORY / "build" / "capfe90" / "sizing.json")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folders (default build/switch_benches)")
    parser.add_argument("--facts", type=Path, default=DEFAULT_FACTS)
    parser.add_argument("--gmid", type=Path, default=DEFAULT_GMID)
    parser.add_argument(
        "--table", type=Path, help="result tables of the bench all (default build/DESIGN/results/capfe_switch.md)"
    )
    arguments = parser.parse_args(argv)
    if arguments.table is not None and arguments.bench != "all":
        parser.error("--table is written by the bench all only")
    parts = ("vcm", "settling", "injection") if arguments.bench == "all" else (arguments.bench,)

    # A stale table is removed first, so a run that fails leaves none behind.
    table = text = None
    try:
        if arguments.bench == "all":
            design = design_name(load_sizing(arguments.sizing), arguments.sizing)
            table = arguments.table or default_table(design)
            tables.remove(table)
        report = run_benches(arguments.sizing, arguments.out, arguments.facts, arguments.gmid, parts)
        if table is not None:
            text = result_tables(report, design, command_text(arguments, table, design), arguments.sizing)
    except ToolError as error:
        print(f"switch_benches: {error}", file=sys.stderr)
        return 2

    for name, value in report.lines:
        print(f"{name} = {value:.6g}")
    for check in report.checks:
        print(f"check.{check.name} = {int(check.passed)}")
    print(f"run_s = {report.seconds:.1f}")
    if table is not None:
        try:
            tables.write(table, text)
        except ToolError as error:
            print(f"switch_benches: {error}", file=sys.stderr)
            return 2
        print(f"switch_benches: tables in {tables.shown(table)}", file=sys.stderr)
    failed = [check for check in report.checks if not check.passed]
    for check in failed:
        print(
            f"switch_benches: {check.name} = {check.measured:.6g} is outside {check.low:.6g} to {check.high:.6g} "
            f"(against {check.expected:.6g})",
            file=sys.stderr,
        )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
