"""xschem schematics written from templates, and their SPICE netlists made by xschem."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from waitcalsizer import caps, kit
from waitcalsizer.caps import DUMMY, NETS, CapsPlan
from waitcalsizer.errors import ToolError

TEMPLATES = Path(__file__).parent / "templates"
PREFIX = {"cr": "CR", "cs": "CS", "cc": "CC", DUMMY: "CD"}


class NetlistError(ToolError, RuntimeError):
    pass


class SymbolError(ToolError, ValueError):
    pass


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )


# pin points of the kit's xschem symbols
SYMBOL_PINS = {
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}


def size_text(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def mos_entries(instances, columns: int, pitch: int = 200, top: int = 0) -> list[dict]:
    """Template entries of every MOS in INSTANCES (name, device, nets D G S B), COLUMNS to a row from TOP."""
    entries = []
    for index, (name, device, nets) in enumerate(instances):
        x, y = (index % columns) * pitch, top + (index // columns) * pitch
        pins = SYMBOL_PINS[device.model]
        entries.append(
            {
                "name": name,
                "symbol": device.model,
                "x": x,
                "y": y,
                "w": size_text(device.w),
                "l": size_text(device.l),
                "ng": device.ng,
                "labels": [
                    {"key": key.lower(), "x": x + pins[key][0], "y": y + pins[key][1], "net": nets[key]} for key in "DGSB"
                ],
            }
        )
    return entries


# BOX SYMBOLS

BOX_HALF_WIDTH = 100
BOX_PIN_PITCH = 20
BOX_STUB = 20


def box_symbol(ports, inputs, outputs) -> str:
    """A plain xschem box symbol: inputs and supplies on the left, the other ports on the right."""
    left = [port for port in ports if port in inputs or port in ("VDD", "VSS")]
    right = [port for port in ports if port not in left]
    half_height = (max(len(left), len(right)) + 1) * BOX_PIN_PITCH // 2
    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        "}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{BOX_HALF_WIDTH} -{half_height} {BOX_HALF_WIDTH} -{half_height} {{}}",
        f"L 4 -{BOX_HALF_WIDTH} {half_height} {BOX_HALF_WIDTH} {half_height} {{}}",
        f"L 4 -{BOX_HALF_WIDTH} -{half_height} -{BOX_HALF_WIDTH} {half_height} {{}}",
        f"L 4 {BOX_HALF_WIDTH} -{half_height} {BOX_HALF_WIDTH} {half_height} {{}}",
    ]
    # xschem orders the subcircuit's ports as the pins are listed
    places = {port: (-1, index) for index, port in enumerate(left)} | {port: (1, index) for index, port in enumerate(right)}
    for port in ports:
        side, index = places[port]
        y = -half_height + (index + 1) * BOX_PIN_PITCH
        inside, outside = side * BOX_HALF_WIDTH, side * (BOX_HALF_WIDTH + BOX_STUB)
        direction = "in" if port in inputs else "out" if port in outputs else "inout"
        lines += [
            f"L 7 {outside} {y} {inside} {y} {{}}",
            f"B 5 {outside - 2.5} {y - 2.5} {outside + 2.5} {y + 2.5} {{name={port} dir={direction}}}",
            f"T {{{port}}} {inside - 5 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}",
        ]
    lines += [
        f"T {{@symname}} -{BOX_HALF_WIDTH - 10} -{half_height + 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -{BOX_HALF_WIDTH - 10} {half_height + 10} 0 0 0.2 0.2 {{}}",
    ]
    return "\n".join(lines) + "\n"


# SHEETS OF SYMBOLS

SYMBOL_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+?)[ }]")


def symbol_pins(text: str, ports) -> dict[str, tuple[float, float]]:
    """Pin points of an xschem symbol, which must carry exactly PORTS."""
    points = {}
    for line in text.splitlines():
        match = SYMBOL_PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            points[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if sorted(points) != sorted(ports):
        raise SymbolError(f"the symbol has pins {' '.join(points) or 'none'}, expected {' '.join(ports)}")
    return points


class Sheet:
    """Cells and parts of a schematic with their pin labels."""

    def __init__(self, drawings: Path):
        self.drawings = drawings
        self.cells: list[dict] = []
        self.parts: list[dict] = []
        self.switches: list[dict] = []
        self._pins = {}

    def pins(self, cell: str, ports) -> dict:
        if cell not in self._pins:
            path = self.drawings / f"{cell}.sym"
            try:
                text = path.read_text()
            except OSError as error:
                raise SymbolError(f"cannot read the symbol {path} ({error.strerror})") from None
            self._pins[cell] = symbol_pins(text, ports)
        return self._pins[cell]

    def cell(self, cell: str, ports, name: str, x: int, y: int, nets: dict) -> None:
        points = self.pins(cell, ports)
        labels = [
            {"x": x + px, "y": y + py, "flip": 1 if px > 0 else 0, "net": nets[port], "name": f"l{name}_{index}"}
            for index, (port, (px, py)) in enumerate(points.items())
        ]
        self.cells.append({"symbol": f"{cell}.sym", "name": name, "x": x, "y": y, "labels": labels})

    def part(self, symbol: str, name: str, value: str, x: int, y: int, top: str, bottom: str) -> None:
        self.parts.append({"symbol": symbol, "name": name, "value": value, "x": x, "y": y, "top": top, "bottom": bottom})

    def switch(self, name: str, model: str, x: int, y: int, top: str, bottom: str, control: str, reference: str = "GND") -> None:
        self.switches.append(
            {"name": name, "model": model, "x": x, "y": y, "top": top, "bottom": bottom, "control": control, "reference": reference}
        )


def caps_schematic(plan: CapsPlan) -> str:
    units = []
    numbers = {group: 0 for group in PREFIX}
    for row, groups in enumerate(plan.grid):
        for column, group in enumerate(groups):
            numbers[group] += 1
            bottom, top = NETS[group]
            units.append(
                {
                    "name": f"{PREFIX[group]}{numbers[group]}",
                    "x": column * 120,
                    "y": -row * 120,
                    "top": top,
                    "bottom": bottom,
                }
            )
    return environment().get_template("capfe_caps.sch.j2").render(
        design=plan.design,
        counts=plan.counts,
        dummies=numbers[DUMMY],
        unit_ff=plan.unit_ff,
        side=f"{plan.unit_side:.3f}",
        ports=caps.PORTS,
        units=units,
    )


def netlist(schematic: Path, out_dir: Path, testbench: bool = False) -> Path:
    """SPICE of SCHEMATIC written by xschem into OUT_DIR: the top level as a subcircuit for LVS, or for a
    TESTBENCH a plain deck, with the cells below it in both cases, their symbols found beside the schematic."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment["XSCHEM_USER_LIBRARY_PATH"] = str(schematic.parent.resolve())
    # xschem fails now and then without a user folder, so give it one of its own
    home = Path(tempfile.mkdtemp(prefix="xschem-home-"))
    (home / ".xschem").mkdir()
    environment["HOME"] = str(home)
    mode = "set top_is_subckt 0; set lvs_netlist 0" if testbench else "set top_is_subckt 1; set lvs_netlist 1"
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(kit.xschemrc()),
        "--tcl", f"set undo_type memory; {mode}",
        "-o", str(out_dir.resolve()),
        str(schematic.resolve()),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    finally:
        shutil.rmtree(home, ignore_errors=True)
    output = out_dir / (schematic.stem + ".spice")
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"xschem did not netlist {schematic}: exit {result.returncode}\n{result.stderr[-2000:]}")
    text = output.read_text()
    if testbench:
        if ".control" not in text:
            raise NetlistError(f"xschem wrote no control script into {output}")
    elif f".subckt {schematic.stem}" not in text or ".ends" not in text:
        raise NetlistError(f"xschem wrote no subcircuit {schematic.stem} into {output}")
    return output
