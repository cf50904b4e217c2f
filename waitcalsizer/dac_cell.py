from waitcalsizer import dac
from waitcalsizer import schematic as schematic_text
from waitcalsizer.dac import DacPlan, Drivers

UNIT_PITCH = 120
DEVICE_PITCH = 200
DEVICE_COLUMNS = 4  # one buffer per row of the drawing
INPUTS = tuple(port for port in dac.PORTS if port.startswith("B["))

# instance prefix of each group's units: b9 gives C9_1, C9_2 ...
PREFIX = {group: f"C{group[1:]}_" for group in dac.GROUPS if group != dac.TERMINATION} | {dac.TERMINATION: "CT", dac.DUMMY: "CD"}


def units(plan: DacPlan) -> list[dict]:
    """Every MIM unit of the grid, dummies included, in rows from the bottom. An empty place has none."""
    found = []
    numbers = {group: 0 for group in PREFIX}
    for row, groups in enumerate(plan.grid):
        for column, group in enumerate(groups):
            if group is None:
                continue
            if group not in PREFIX:
                raise dac.DacError(f"grid row {row}, column {column}: unknown group {group!r}")
            numbers[group] += 1
            bottom, top = dac.NETS[group]
            found.append(
                {
                    "name": f"{PREFIX[group]}{numbers[group]}",
                    "group": group,
                    "x": column * UNIT_PITCH,
                    "y": -row * UNIT_PITCH,
                    "top": top,
                    "bottom": bottom,
                }
            )
    return found


def schematic(plan: DacPlan, drivers: Drivers) -> str:
    placed = units(plan)
    below = 2 * UNIT_PITCH
    devices = schematic_text.mos_entries(drivers.instances(), columns=DEVICE_COLUMNS, pitch=DEVICE_PITCH, top=below)
    pins = [{"name": port, "symbol": "ipin" if port in INPUTS else "iopin"} for port in dac.PORTS]
    return schematic_text.environment().get_template("capfe_dac.sch.j2").render(
        design=plan.design,
        active=sum(unit["group"] != dac.DUMMY for unit in placed),
        dummies=sum(unit["group"] == dac.DUMMY for unit in placed),
        unit_ff=plan.unit_ff,
        side=f"{plan.unit_side:.3f}",
        top=(len(plan.grid) - 1) * UNIT_PITCH,
        pins=pins,
        units=placed,
        devices=devices,
    )


SYMBOL_HALF_WIDTH = 100
SYMBOL_PIN_PITCH = 20
SYMBOL_STUB = 20


def symbol_pins() -> dict[str, tuple[int, int]]:
    """Pin points of the capfe_dac symbol: supplies and code on the left from the top, D on the right."""
    left = [port for port in dac.PORTS if port != dac.TOP_NET]
    half_height = (len(left) + 1) * SYMBOL_PIN_PITCH // 2
    points = {port: (-SYMBOL_HALF_WIDTH - SYMBOL_STUB, -half_height + (index + 1) * SYMBOL_PIN_PITCH) for index, port in enumerate(left)}
    points[dac.TOP_NET] = (SYMBOL_HALF_WIDTH + SYMBOL_STUB, 0)
    return points


def symbol() -> str:
    points = symbol_pins()
    half_height = max(abs(y) for _, y in points.values()) + SYMBOL_PIN_PITCH
    pins = []
    for port in dac.PORTS:
        x, y = points[port]
        inside = SYMBOL_HALF_WIDTH if x > 0 else -SYMBOL_HALF_WIDTH
        pins.append(
            {
                "name": port,
                "direction": "in" if port in INPUTS else "inout",
                "x": x,
                "end": inside,
                "y": y,
                "text_x": inside - 5 if x > 0 else inside + 5,
                "flip": 1 if x > 0 else 0,
            }
        )
    return schematic_text.environment().get_template("capfe_dac.sym.j2").render(
        half_width=SYMBOL_HALF_WIDTH, half_height=half_height, pins=pins
    )
