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


def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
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
    return _environment().get_template("capfe_caps.sch.j2").render(
        design=plan.design,
        counts=plan.counts,
        dummies=numbers[DUMMY],
        unit_ff=plan.unit_ff,
        side=f"{plan.unit_side:.3f}",
        ports=["X", "BR", "BS", "D", "VSS"],
        units=units,
    )


def netlist(schematic: Path, out_dir: Path) -> Path:
    """SPICE for LVS of SCHEMATIC (top level as a subcircuit), written by xschem into OUT_DIR."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    # xschem fails now and then without a user folder, so give it one of its own
    home = Path(tempfile.mkdtemp(prefix="xschem-home-"))
    (home / ".xschem").mkdir()
    environment["HOME"] = str(home)
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(kit.xschemrc()),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1",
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
    if f".subckt {schematic.stem}" not in text or ".ends" not in text:
        raise NetlistError(f"xschem wrote no subcircuit {schematic.stem} into {output}")
    return output
