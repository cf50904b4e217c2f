"""Access to the IHP SG13G2 kit: paths, rule values and layer numbers, read from the kit's own files."""

import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from waitcalsizer.errors import ToolError

KIT_NAME = "ihp-sg13g2"


class KitError(ToolError, RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"kit {KIT_NAME} not found under PDK_ROOT ({root})")
    return path


def tech_dir() -> Path:
    return pdk_root() / "libs.tech"


def klayout_dir() -> Path:
    return tech_dir() / "klayout"


def spiceinit() -> Path:
    return tech_dir() / "ngspice" / ".spiceinit"


def xschemrc() -> Path:
    return tech_dir() / "xschem" / "xschemrc"


@functools.cache
def rules() -> dict:
    """Rule values of the SG13_dev PCell library (techParams), in um where they are lengths."""
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's rule values from {path}: {error}") from error


def rule(name: str) -> float:
    value = rules().get(name)
    if value is None:
        raise KitError(f"rule {name} is not in the kit's techParams")
    return value


@functools.cache
def layers() -> dict[str, tuple[int, int]]:
    """Layer name and purpose (for example 'MIM.drawing') to GDS layer and datatype, from sg13g2.lyp."""
    path = klayout_dir() / "tech" / "sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the kit's layer table {path}: {error}") from error
    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def layer(name: str) -> tuple[int, int]:
    """GDS number of a layer, 'MIM' meaning 'MIM.drawing'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's layer table") from None
