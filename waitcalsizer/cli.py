"""Command line of waitcalsizer."""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from waitcalsizer import (
    caps, cmp_bench, cmp_cell, dac, dac_bench, facts, inputs, measure_bench, schematic, sequencer, sizing, switch_cell, tables, top_cell,
)
from waitcalsizer.errors import ToolError


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def one_line(error: Exception) -> str:
    """The message of ERROR on one line, a tool's quoted output included."""
    return " | ".join(line.strip() for line in str(error).splitlines() if line.strip())


def size(design: inputs.Design, out: Path, gmid: Path, switch_facts: Path) -> tuple[dict, caps.CapsPlan]:
    from waitcalsizer import parasitics
    from waitcalsizer.layout import dac_layout

    device_facts = facts.gather(gmid, switch_facts)

    # The parasitic of D is estimated on a scratch drawing of the DAC. The drivers do not touch D, and the
    # default ones are drawn because the sized ones need this sizing.
    scratch = out / "parasitics" / f"{dac.TOP_CELL}.gds"
    dac_layout.write(dac.plan(design.name, sizing.dac_unit(device_facts.a_mim)["side_um"]), dac.drivers_from({}), scratch)
    parasitic = parasitics.node_capacitance_ff(scratch, dac.TOP_CELL, dac.TOP_NET)

    result = sizing.size(design, device_facts, parasitic.total_ff)
    result["dac"]["parasitic_d"] = parasitic.as_dict() | {"layout": str(scratch)}
    plan = caps.choose(design, result["capacitance"]["cc_ff"])
    dac_sizing = result["dac"]
    drawn_cc = plan.values_ff["cc"]
    result["caps"] = {
        "unit_side_um": plan.unit_side,
        "unit_ff": plan.unit_ff,
        "counts": plan.counts,
        "values_ff": plan.values_ff,
        "lsb_drawn_ff": dac_sizing["unit_ff"] * drawn_cc / (dac_sizing["total_ff"] + dac_sizing["parasitic_d_ff"] + drawn_cc),
    }
    _write(out / "sizing.json", json.dumps(result, indent=2) + "\n")
    text = (
        f"Written by waitcalsizer size designs/{design.name}.toml (make), from this repository's own ngspice runs "
        f"of the kit's models ({gmid}, {switch_facts}) and the kit's mismatch library.\n\n"
    )
    text += sizing.report_text(result)
    text += f"capfe_dac: D parasitic {parasitic.total_ff:.1f} fF, by net " + ", ".join(
        f"{name} {value:.1f}" for name, value in parasitic.by_partner().items()
    ) + " fF\n"
    text += (
        f"capfe_caps: unit {plan.unit_ff:.4f} fF ({plan.unit_side} um square), counts {plan.counts}, "
        f"C_C drawn {drawn_cc:.3f} fF, LSB with it {result['caps']['lsb_drawn_ff']:.5f} fF\n"
    )
    _write(out / "sizing.txt", text)
    print(f"{design.name}: LSB {result['lsb_ff']:.5f} fF, C_C {result['capacitance']['cc_ff']:.3f} fF, caps {plan.counts}, report {out / 'sizing.txt'}")
    return result, plan


def draw(design: inputs.Design, out: Path, gmid: Path, switch_facts: Path) -> None:
    from waitcalsizer.layout import caps_layout, cmp_layout, dac_layout, switch_layout, top_layout

    result, plan = size(design, out, gmid, switch_facts)
    switch_sizes = switch_cell.sizes_from(result)
    cells = (
        ("capfe_caps", schematic.caps_schematic(plan), lambda gds: caps_layout.write(plan, gds)),
        ("capfe_switch", switch_cell.schematic(switch_sizes), lambda gds: switch_layout.write(switch_sizes, gds)),
    )
    for name, text, write_layout in cells:
        sch = out / "xschem" / f"{name}.sch"
        _write(sch, text)
        _write(sch.with_suffix(".sym"), switch_cell.symbol() if name == switch_cell.TOP_CELL else top_cell.caps_symbol())
        spice = schematic.netlist(sch, out / "spice")
        gds = out / f"{name}.gds"
        write_layout(gds)
        print(f"{design.name}: {name}: schematic {sch}, netlist {spice}, layout {gds}")

    dac_plan = dac.plan(design.name, result["dac"]["side_um"])
    drawn = dac_bench.draw(result, out, plan=dac_plan, vdd=design.vdd)
    gds = out / f"{dac.TOP_CELL}.gds"
    dac_layout.write(dac_plan, dac.drivers_from(result), gds)
    print(f"{design.name}: {dac.TOP_CELL}: schematic {drawn.cell}, netlist {drawn.netlist}, layout {gds}, testbench {drawn.testbench}, deck {drawn.deck}")

    cmp_schematic = out / "xschem" / f"{cmp_cell.TOP_CELL}.sch"
    cmp_symbol = cmp_schematic.with_suffix(".sym")
    _write(cmp_schematic, cmp_cell.schematic())
    _write(cmp_symbol, cmp_cell.symbol())
    cmp_netlist = schematic.netlist(cmp_schematic, out / "spice")
    cmp_gds = out / f"{cmp_cell.TOP_CELL}.gds"
    cmp_layout.write(cmp_gds)
    print(f"{design.name}: {cmp_cell.TOP_CELL}: schematic {cmp_schematic}, symbol {cmp_symbol}, netlist {cmp_netlist}, layout {cmp_gds}")
    cmp_drawn = cmp_bench.draw(result, out, vdd=design.vdd)
    print(f"{design.name}: {cmp_cell.TOP_CELL}: testbench decks {', '.join(str(deck) for deck in cmp_drawn.decks.values())}")

    top_schematic = out / "xschem" / f"{top_cell.TOP_CELL}.sch"
    _write(top_schematic.with_suffix(".sym"), top_cell.symbol())
    _write(top_schematic, top_cell.schematic_text(design.name, top_schematic.parent))
    top_netlist = schematic.netlist(top_schematic, out / "spice")
    top_gds = out / f"{top_cell.TOP_CELL}.gds"
    top_layout.write(plan, switch_sizes, dac_plan, dac.drivers_from(result), top_gds)
    print(f"{design.name}: {top_cell.TOP_CELL}: schematic {top_schematic}, netlist {top_netlist}, layout {top_gds}")
    vvp = sequencer.compile(result, out)
    forms = measure_bench.draw_forms(result, out, vdd=design.vdd)
    print(f"{design.name}: sequencer {vvp}, measure decks " + ", ".join(str(drawn.deck) for drawn in forms.values()))

    results = out / "results" / "capfe_caps.md"
    _write(results, tables.caps_table(design.name, plan, result["capacitance"]["cc_ff"], out / "capfe_caps.gds"))
    print(f"{design.name}: capfe_caps table {results}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="waitcalsizer", description="Sizes and draws capfe from a design input file.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, words in (("size", "write build/NAME/sizing.json"), ("draw", "size, then write schematics, netlists and layouts")):
        command = commands.add_parser(name, help=words)
        command.add_argument("design", type=Path, help="designs/NAME.toml")
        command.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
        command.add_argument("--gmid", type=Path, default=Path("build/gmid"), help="gm/ID tables (make gmid)")
        command.add_argument("--switch", type=Path, default=Path("build/switch/facts.json"), help="switch facts (make switch)")
    arguments = parser.parse_args(argv)

    try:
        design = inputs.load(arguments.design)
        out = arguments.build / design.name
        if arguments.command == "size":
            size(design, out, arguments.gmid, arguments.switch)
        else:
            draw(design, out, arguments.gmid, arguments.switch)
    except (ToolError, FileNotFoundError) as error:
        print(f"waitcalsizer: {one_line(error)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
