"""Reading and checking a design input file (designs/NAME.toml)."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from waitcalsizer.errors import ToolError

PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

# KEY: (base unit, unit the design keeps, least, greatest, words)
KEYS = {
    "cr": ("F", "fF", 1.0, 10000.0, "reference capacitance Cr"),
    "cs": ("F", "fF", 1.0, 10000.0, "sense capacitance Cs"),
    "range": ("%", "%", 0.1, 20.0, "dC range either way, as a share of Cr"),
    "cp": ("F", "fF", 0.0, 5000.0, "top-node parasitic Cp"),
    "c_trim": ("F", "fF", 1.0, 10000.0, "trim reference C_trim, joined to X"),
    "trim_ratio": ("%", "%", 0.1, 100.0, "step of the trim driver as a share of VDD"),
    "vdd": ("V", "V", 1.5, 3.6, "nominal supply"),
    "vdd_tolerance": ("%", "%", 0.0, 20.0, "supply tolerance either way"),
    "temp_min": ("C", "C", -55.0, 27.0, "lowest temperature"),
    "temp_max": ("C", "C", 27.0, 175.0, "highest temperature"),
    "clock": ("Hz", "kHz", 1.0, 10000.0, "sequencer clock"),
}

PLANTED_PCT = (0.5, 1.0, 3.0)
CT_LEAST_FF, CT_GREATEST_FF = 0.01, 1000.0

QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z%]*)\s*$")


class InputError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    cr: float  # fF
    cs: float  # fF
    range: float  # % of Cr
    cp: float  # fF
    c_trim: float  # fF
    trim_ratio: float  # % of VDD
    vdd: float  # V
    vdd_tolerance: float  # %
    temp_min: float  # C
    temp_max: float  # C
    clock: float  # kHz

    @property
    def range_ff(self) -> float:
        return self.cr * self.range / 100

    @property
    def ct(self) -> float:
        """C_T in fF, the charge of one trim step over VDD."""
        return self.c_trim * self.trim_ratio / 100

    @property
    def planted_ff(self) -> tuple[float, ...]:
        return tuple(self.cr * share / 100 for share in PLANTED_PCT)

    @property
    def vdd_min(self) -> float:
        return self.vdd * (1 - self.vdd_tolerance / 100)

    @property
    def vdd_max(self) -> float:
        return self.vdd * (1 + self.vdd_tolerance / 100)


def parse_quantity(key: str, text) -> float:
    """A value such as '90 fF' in the unit that the design keeps for KEY."""
    base, keep, _, _, words = KEYS[key]
    if not isinstance(text, str):
        raise InputError(f"{key}: expected a quantity with its unit, such as '{_example(key)}', got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise InputError(f"{key}: cannot read {text!r} as a number and a unit ({words})")
    number, unit = float(match.group(1)), match.group(2)
    return number * _scale(key, unit, base) / _scale(key, keep, base)


def _scale(key: str, unit: str, base: str) -> float:
    if base in ("%", "C"):
        if unit != base:
            raise InputError(f"{key}: unit {unit or 'none'!r} is wrong, expected {base!r}")
        return 1.0
    if not unit.endswith(base) or unit[: -len(base)] not in PREFIXES:
        raise InputError(f"{key}: unit {unit or 'none'!r} is wrong, expected {base} with an SI prefix")
    return PREFIXES[unit[: -len(base)]]


def _example(key: str) -> str:
    return {"F": "90 fF", "%": "4 %", "V": "3.3 V", "C": "-40 C", "Hz": "100 kHz"}[KEYS[key][0]]


def parse(table: dict, source: str = "input") -> Design:
    if not isinstance(table, dict):
        raise InputError(f"{source}: expected a table of keys")
    unknown = sorted(set(table) - set(KEYS) - {"name"})
    if unknown:
        raise InputError(f"{unknown[0]}: unknown key in {source}")
    name = table.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise InputError(f"name: missing or not a lower-case identifier in {source}")
    values = {}
    for key, (_, keep, least, greatest, words) in KEYS.items():
        if key not in table:
            raise InputError(f"{key}: missing in {source} ({words}, such as '{_example(key)}')")
        value = parse_quantity(key, table[key])
        if not least <= value <= greatest:
            raise InputError(f"{key}: {value:g} {keep} is out of range, {least:g} to {greatest:g} {keep}")
        values[key] = value
    design = Design(name=name, **values)
    _check_relations(design)
    return design


def _check_relations(design: Design) -> None:
    if design.temp_min >= design.temp_max:
        raise InputError("temp_min: must lie below temp_max")
    if abs(design.cr - design.cs) > design.range_ff:
        raise InputError(f"cs: differs from cr by more than the dC range of {design.range_ff:g} fF")
    trim = f"c_trim: C_T = c_trim * trim_ratio = {design.ct:g} fF"
    if not CT_LEAST_FF - 1e-12 <= design.ct <= CT_GREATEST_FF + 1e-9:
        raise InputError(f"{trim} is out of range, {CT_LEAST_FF:g} to {CT_GREATEST_FF:g} fF")
    if design.ct > design.range_ff + 1e-12:
        raise InputError(f"{trim} does not fit inside the dC range of {design.range_ff:g} fF")
    for planted in design.planted_ff:
        if abs(design.ct - planted) < 0.05 * planted - 1e-9:
            raise InputError(f"{trim} lies within 5 % of the planted difference {planted:g} fF")
    if design.vdd_max > 3.63 + 1e-9:
        raise InputError(f"vdd_tolerance: the highest supply {design.vdd_max:g} V exceeds the 3.63 V of the HV devices")


def load(path) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from error
    design = parse(table, str(path))
    if design.name != path.stem:
        raise InputError(f"name: {design.name!r} differs from the file name {path.stem!r}")
    return design
