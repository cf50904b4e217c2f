"""xschem schematics written from templates, and their SPICE netlists made by xschem."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from waitcalsizer import kit
from waitcalsizer.caps import DUMMY, NETS, CapsPlan
from waitcalsizer.errors import ToolError

TEMPLATES = Path(__file__).parent / "templates"
PREFIX = {"cr": "CR", "cs": "CS", "cc": "CC", DUMMY: "CD"}


class NetlistError(ToolError, RuntimeError):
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
        ports=["X", "BR", "BS", "D", "VSS"],
        units=units,
    )


def netlist(schematic: Path, out_dir: Path, testbench: bool = False) -> Path:
    """SPICE of SCHEMATIC written by xschem into OUT_DIR: the top level as a subcircuit for LVS, or for a
    TESTBENCH a plain deck with its cells below it, their symbols found beside the schematic."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if testbench:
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
