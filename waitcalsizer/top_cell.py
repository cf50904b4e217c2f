from pathlib import Path

from waitcalsizer import caps, cmp_cell, dac, schematic, switch_cell

TOP_CELL = "capfe"
BITS = tuple(f"B[{bit}]" for bit in reversed(range(dac.BITS)))
PORTS = ("VDD", "VSS", "X", "RST", "PHI_R", "PHI_S", *BITS, "CLK", "CMP")
INPUTS = ("RST", "PHI_R", "PHI_S", *BITS, "CLK")
OUTPUTS = ("CMP",)

CAPS_CELL = "capfe_caps"

# instance, cell, ports, place on the sheet
INSTANCES = (
    ("xcaps", CAPS_CELL, caps.PORTS, 0, 0),
    ("xswitch", switch_cell.TOP_CELL, switch_cell.PORTS, 400, 0),
    ("xdac", dac.TOP_CELL, dac.PORTS, 0, 500),
    ("xcmp", cmp_cell.TOP_CELL, cmp_cell.PORTS, 800, 0),
)


def caps_symbol() -> str:
    # every pin inout, as in the caps' schematic: xschem refuses a symbol whose directions differ from it
    return schematic.box_symbol(caps.PORTS, (), ())


def symbol() -> str:
    return schematic.box_symbol(PORTS, INPUTS, OUTPUTS)


def schematic_text(design: str, drawings: Path) -> str:
    """capfe from the symbols of its cells in DRAWINGS: every cell port takes the net of its own name."""
    sheet = schematic.Sheet(drawings)
    for name, cell, ports, x, y in INSTANCES:
        sheet.cell(cell, ports, name, x, y, {port: port for port in ports})
    pins = [{"name": port, "symbol": "ipin" if port in INPUTS else "opin" if port in OUTPUTS else "iopin"} for port in PORTS]
    return schematic.environment().get_template("capfe.sch.j2").render(design=design, pins=pins, cells=sheet.cells)
