"""Command line of waitcalsizer."""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from waitcalsizer import caps, estimate, inputs, schematic
from waitcalsizer.kit import KitError


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def _plan(design: inputs.Design) -> tuple[dict, caps.CapsPlan]:
    cc_ff = estimate.coupling_ff(design)
    # an even count of units of about 5 fF for Cr, so that only C_C may need the centre cell
    units_cr = 2 * max(1, round(design.cr / 10.0))
    plan = caps.plan(design, cc_ff, units_cr)
    sizing = {
        "design": design.name,
        "source": "first estimate of C_C from the plan's range budget",
        "cc_estimate_ff": round(cc_ff, 4),
        "unit_side_um": plan.unit_side,
        "unit_ff": round(plan.unit_ff, 4),
        "counts": plan.counts,
        "values_ff": {group: round(value, 4) for group, value in plan.values_ff.items()},
    }
    return sizing, plan


def size(design: inputs.Design, out: Path) -> caps.CapsPlan:
    sizing, plan = _plan(design)
    _write(out / "sizing.json", json.dumps(sizing, indent=2) + "\n")
    print(f"{design.name}: C_C estimate {sizing['cc_estimate_ff']} fF, unit {sizing['unit_ff']} fF, counts {plan.counts}")
    return plan


def draw(design: inputs.Design, out: Path) -> None:
    from waitcalsizer.layout import caps_layout

    plan = size(design, out)
    sch = out / "xschem" / "capfe_caps.sch"
    _write(sch, schematic.caps_schematic(plan))
    spice = schematic.netlist(sch, out / "spice")
    print(f"{design.name}: schematic {sch}, netlist {spice}")
    gds = out / "capfe_caps.gds"
    caps_layout.write(plan, gds)
    print(f"{design.name}: layout {gds}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="waitcalsizer", description="Sizes and draws capfe from a design input file.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, words in (("size", "write build/NAME/sizing.json"), ("draw", "size, then write schematics, netlists and layouts")):
        command = commands.add_parser(name, help=words)
        command.add_argument("design", type=Path, help="designs/NAME.toml")
        command.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    arguments = parser.parse_args(argv)

    try:
        design = inputs.load(arguments.design)
        out = arguments.build / design.name
        if arguments.command == "size":
            size(design, out)
        else:
            draw(design, out)
    except (inputs.InputError, caps.PlacementError, KitError, schematic.NetlistError) as error:
        print(f"waitcalsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
