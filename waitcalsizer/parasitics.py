import argparse
import datetime
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from waitcalsizer import kit
from waitcalsizer.errors import ToolError

TECH_FILE = Path("magic") / "ihp-sg13g2-extract.tech"
NOMINAL = "()"  # variant of Magic's first extract style, ngspice(), which the extraction uses
SUBSTRATE = "substrate"

# kit layer, Magic type group and Magic plane, from the bottom up
METALS = (
    ("Metal1", "allm1", "metal1"),
    ("Metal2", "allm2", "metal2"),
    ("Metal3", "allm3", "metal3"),
    ("Metal4", "allm4", "metal4"),
    ("Metal5", "allm5", "metal5"),
    ("TopMetal1", "allm6", "metal6"),
    ("TopMetal2", "allm7", "metal7"),
)
VIAS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "Vmim": ("MIM", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
LABEL_PURPOSES = ("text", "pin", "drawing")

# The MIM top plate sits just above Metal5 and shields it, so what lies over a MIM couples to it with
# the values of Metal5. Contacts, poly and diffusion are not traced and count as substrate.
LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2")
VALUES_OF = {"MIM": "Metal5"}

PROBE_UM = 0.01  # strip outside an edge that finds what lies under it
AGREEMENT = (0.67, 1.5)  # estimate over extraction; a factor of 2 either way falls outside

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
PIECE = "__"  # the extraction splits a net N into N__label0xt1 and so on


class ParasiticsError(ToolError, ValueError):
    pass


# LAYER TABLE

@dataclass(frozen=True)
class LayerTable:
    path: Path
    area: dict  # layer: aF/um2 to substrate
    perimeter: dict  # layer: aF/um to substrate
    overlap: dict  # (layer, lower layer): aF/um2
    side_overlap: dict  # (layer, lower layer): aF/um of an edge with the lower layer outside it


def tech_path() -> Path:
    return kit.tech_dir() / TECH_FILE


def layer_table(path: Path | None = None) -> LayerTable:
    """Area, perimeter and overlap values of the metals, from the nominal variant of Magic's extract tech."""
    path = Path(path) if path is not None else tech_path()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"cannot read the kit's extraction rules {path}: {error}") from None

    by_type = {(group, plane): name for name, group, plane in METALS}

    def metal(types: str, plane: str) -> str | None:
        for item in types.split(","):
            if (item, plane) in by_type:
                return by_type[(item, plane)]
        return None

    found = {"defaultareacap": {}, "defaultperimeter": {}, "defaultoverlap": {}, "defaultsideoverlap": {}}
    inside = False
    active = True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("extract", "end"):
            inside = words[0] == "extract"
            active = True
            continue
        if not inside:
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or NOMINAL in names
            continue
        if not active or words[0] not in found:
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise ParasiticsError(f"{path} line {number}: {words[0]} ends in {words[-1]!r}, not a number") from None
        if words[0] in ("defaultareacap", "defaultperimeter") and len(words) >= 4:
            layer = metal(words[1], words[2])
            if layer:
                found[words[0]].setdefault(layer, value)
        elif words[0] in ("defaultoverlap", "defaultsideoverlap") and len(words) >= 6:
            upper, lower = metal(words[1], words[2]), metal(words[3], words[4])
            if upper and lower:
                found[words[0]].setdefault((upper, lower), value)

    # every value that a net of the metal stack can need, so that a missing line fails before any estimate
    names = [name for name, _, _ in METALS]
    groups = {name: group for name, group, _ in METALS}
    missing = [f"defaultareacap {groups[name]}" for name in names if name not in found["defaultareacap"]]
    missing += [f"defaultperimeter {groups[name]}" for name in names if name not in found["defaultperimeter"]]
    for index, upper in enumerate(names):
        for lower in names[:index]:
            for keyword in ("defaultoverlap", "defaultsideoverlap"):
                if (upper, lower) not in found[keyword]:
                    missing.append(f"{keyword} {groups[upper]} {groups[lower]}")
    if missing:
        raise ParasiticsError(f"{path}: no nominal line {', '.join(missing)}")
    return LayerTable(
        path, found["defaultareacap"], found["defaultperimeter"], found["defaultoverlap"], found["defaultsideoverlap"]
    )


# ESTIMATE FROM A DRAWN GDS

@dataclass
class NodeCapacitance:
    net: str
    total_ff: float = 0.0
    parts_ff: dict = field(default_factory=dict)  # (layer, partner layer, partner net): fF

    def add(self, layer: str, partner_layer: str, partner: str, value_ff: float) -> None:
        key = (layer, partner_layer, partner)
        self.parts_ff[key] = self.parts_ff.get(key, 0.0) + value_ff
        self.total_ff += value_ff

    def by_partner(self) -> dict:
        return _sum_by(self.parts_ff, lambda key: key[2])

    def by_layer(self) -> dict:
        return _sum_by(self.parts_ff, lambda key: f"{key[0]} to {key[1]}")

    def as_dict(self) -> dict:
        return {"net": self.net, "total_ff": self.total_ff, "by_layer_ff": self.by_layer(), "by_partner_ff": self.by_partner()}


def _sum_by(parts: dict, key_of) -> dict:
    sums = {}
    for key, value in parts.items():
        sums[key_of(key)] = sums.get(key_of(key), 0.0) + value
    return dict(sorted(sums.items(), key=lambda item: (-item[1], item[0])))


def _read_cell(gds: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not gds.is_file():
        raise ParasiticsError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ParasiticsError(f"{gds}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ParasiticsError(f"{gds}: no cell {cell_name}")
    cell.flatten(-1, True)
    return layout, cell


def _nets(layout: db.Layout, cell: db.Cell) -> tuple[dict, dict]:
    """Each level's shapes by net, as level: {net name: Region}, and each level whole."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in (*LEVELS, *VIAS):
        regions[name] = extractor.make_layer(layout.layer(*kit.layer(name)), name)
        extractor.connect(regions[name])
    for via, (lower, upper) in VIAS.items():
        extractor.connect(regions[lower], regions[via])
        extractor.connect(regions[via], regions[upper])
    for name, _, _ in METALS:
        for purpose in LABEL_PURPOSES:
            try:
                number = kit.layer(f"{name}.{purpose}")
            except kit.KitError:
                continue
            texts = extractor.make_text_layer(layout.layer(*number), f"{name}_{purpose}")
            extractor.connect(regions[name], texts)
    extractor.extract_netlist()

    shapes = {level: {} for level in LEVELS}
    whole = {level: db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(level)))).merged() for level in LEVELS}
    circuit = extractor.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net() if circuit is not None else ():
        name = net.expanded_name()
        for level in LEVELS:
            found = extractor.shapes_of_net(net, regions[level], True)
            if not found.is_empty():
                shapes[level][name] = (shapes[level].get(name, db.Region()) + found).merged()
    return shapes, whole


def node_capacitance_ff(gds, cell: str, net: str, table: LayerTable | None = None) -> NodeCapacitance:
    """Parasitic capacitance of NET in CELL of GDS, from the kit's layer table.

    Every metal of the net couples by its area to the nearest conductor below it, or to substrate, and by
    its edges to what lies just outside them. Area and edges over the net's own MIM belong to the cap_cmim
    device and are left out. Conductors above the net and neighbours on its own level are not counted."""
    table = table or layer_table()
    layout, top = _read_cell(Path(gds), cell)
    shapes, whole = _nets(layout, top)
    if not any(net in nets for nets in shapes.values()):
        raise ParasiticsError(f"{gds}: no net labelled {net} in cell {cell}")
    um2 = layout.dbu**2
    probe = round(PROBE_UM / layout.dbu)
    probe_um = probe * layout.dbu
    result = NodeCapacitance(net)

    for index, level in enumerate(LEVELS):
        own = shapes[level].get(net)
        if own is None or level not in table.area:
            continue
        below = LEVELS[:index][::-1]

        # area, nearest conductor first
        remaining = own
        for lower in below:
            for partner, region in shapes[lower].items():
                if partner != net:
                    part = remaining & region
                    value = table.overlap[(level, VALUES_OF.get(lower, lower))]
                    result.add(level, lower, partner, part.area() * um2 * value * 1e-3)
            remaining = remaining - whole[lower]
        result.add(level, SUBSTRATE, SUBSTRATE, remaining.area() * um2 * table.area[level] * 1e-3)

        # edges, by what lies under a thin strip outside them
        strip = own.edges().extended_out(probe) - own
        for lower in below:
            for partner, region in shapes[lower].items():
                if partner != net:
                    part = strip & region
                    value = table.side_overlap[(level, VALUES_OF.get(lower, lower))]
                    result.add(level, f"{lower} edge", partner, part.area() * um2 / probe_um * value * 1e-3)
            strip = strip - whole[lower]
        result.add(level, f"{SUBSTRATE} edge", SUBSTRATE, strip.area() * um2 / probe_um * table.perimeter[level] * 1e-3)

    result.parts_ff = {key: value for key, value in result.parts_ff.items() if value > 0.0}
    return result


def agrees(estimate_ff: float, extracted_ff: float) -> bool:
    """True when the estimate lies within AGREEMENT of the extraction."""
    for name, value in (("estimate", estimate_ff), ("extraction", extracted_ff)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParasiticsError(f"{name} of {value!r} fF is not a positive number")
    low, high = AGREEMENT
    return low <= estimate_ff / extracted_ff <= high


# EXTRACTED NETLIST

def spice_value(text: str) -> float:
    match = SPICE_VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def _base(node: str) -> str:
    return node.split(PIECE, 1)[0]


def extracted_capacitance(path, net: str) -> dict:
    """Every capacitor of an extracted netlist on NET and its pieces, summed by the net of its other terminal, in fF."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"cannot read the extracted netlist {path}: {error}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    header = next((line.strip() for _, line in lines if line.strip()), "")
    partners = {}
    pieces = set()
    count = 0
    depth = 0
    subcircuits = 0
    ended = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            subcircuits += 1
        elif keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ParasiticsError(f"{path} line {number}: .ends without .subckt")
        elif keyword == ".end":
            ended = True
        elif keyword[0] == "c":
            if len(words) < 4:
                raise ParasiticsError(f"{path} line {number}: capacitor {words[0]} needs two nodes and a value")
            try:
                value = spice_value(words[3])
            except ValueError:
                raise ParasiticsError(f"{path} line {number}: capacitor {words[0]} has the value {words[3]!r}") from None
            first, second = (_base(node) == net for node in words[1:3])
            if first == second:
                continue  # not on the net, or both ends on its pieces
            node, other = (words[1], words[2]) if first else (words[2], words[1])
            pieces.add(node)
            partners[_base(other)] = partners.get(_base(other), 0.0) + value * 1e15
            count += 1
    if depth != 0 or not (subcircuits or ended):
        raise ParasiticsError(f"{path}: not a whole SPICE netlist (a .subckt without its .ends, or neither .subckt nor .end)")
    if not partners:
        raise ParasiticsError(f"{path}: no capacitor on net {net} or its pieces {net}{PIECE}*")
    return {
        "net": net,
        "header": header,
        "pieces": len(pieces),
        "capacitors": count,
        "total_ff": sum(partners.values()),
        "by_partner_ff": dict(sorted(partners.items(), key=lambda item: (-item[1], item[0]))),
    }


def _identity(path: Path) -> dict:
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ParasiticsError(f"cannot read {path}: {error.strerror or error}") from None
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"file": str(path), "modified": stamp.strftime("%Y-%m-%d %H:%M:%S UTC"), "md5": hashlib.md5(data).hexdigest()}


def extraction_summary(netlist: Path, net: str, command: str, layout: Path | None = None) -> dict:
    """The capacitance of NET in NETLIST, with the command that asks for it and the files it comes from."""
    found = extracted_capacitance(netlist, net)
    sheet = {
        "generator": "waitcalsizer.parasitics, the capacitors of one net in a netlist that signoff extracted",
        "command": command,
        "netlist": _identity(netlist) | {"header": found.pop("header")},
    }
    if layout is not None:
        sheet["layout"] = _identity(layout)
    found["total_ff"] = round(found["total_ff"], 6)
    found["by_partner_ff"] = {name: round(value, 6) for name, value in found["by_partner_ff"].items()}
    return sheet | found


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.parasitics")
    commands = parser.add_subparsers(dest="command", required=True)
    extracted = commands.add_parser("extracted", help="capacitance of a net in an extracted netlist, as JSON")
    extracted.add_argument("netlist", type=Path)
    extracted.add_argument("--net", required=True)
    extracted.add_argument("--layout", type=Path, help="the GDS that was extracted, recorded with its md5")
    extracted.add_argument("--out", type=Path, required=True)
    estimate = commands.add_parser("estimate", help="capacitance of a net from a drawn GDS and the kit's layer table")
    estimate.add_argument("gds", type=Path)
    estimate.add_argument("--cell", required=True)
    estimate.add_argument("--net", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "extracted":
            command = f"python -m waitcalsizer.parasitics extracted {arguments.netlist} --net {arguments.net}"
            if arguments.layout is not None:
                command += f" --layout {arguments.layout}"
            command += f" --out {arguments.out}"
            sheet = extraction_summary(arguments.netlist, arguments.net, command, arguments.layout)
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(json.dumps(sheet, indent=2) + "\n")
            found = sheet
        else:
            found = node_capacitance_ff(arguments.gds, arguments.cell, arguments.net).as_dict()
            for name, value in found["by_layer_ff"].items():
                print(f"{name:<26} {value:9.3f} fF")
    except (ToolError, OSError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 2
    print("\n".join(f"{name:<26} {value:9.3f} fF" for name, value in found["by_partner_ff"].items()))
    print(f"{arguments.net} {found['total_ff']:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
