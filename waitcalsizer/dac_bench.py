import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from waitcalsizer import dac, dac_cell, inputs, schematic, switch_benches
from waitcalsizer.ngspice import run_deck
from waitcalsizer.switch_benches import Check, offset_check, ratio_check
from waitcalsizer.errors import ToolError

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_SIZING = REPOSITORY / "build" / "capfe90" / "sizing.json"
DEFAULT_OUT = REPOSITORY / "build" / "dacbench"
BENCH = "tb_dac"
RESULTS = ("dac_msb_step_lsb", "dac_lsb_uv", "dac_settle_ns", "dac_drift_lsb")
LEVELS = ("released", "level0", "level511", "level512", "level1023", "drift_end")
KIT_DEVICES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2}  # terminals
BENCH_NETS = {"VDD": "vdd", "VSS": "0", "D": "d"} | {port: f"b{port[2:-1]}" for port in dac.PORTS if port.startswith("B[")}
PARALLEL_RUNS = 2

# BENCH SEQUENCE
MSB = 2 ** (dac.BITS - 1)
HOLD_CODE = MSB  # D at VDD/2 sits mid range, so every code keeps D between the rails
STEP_CODES = (0, MSB - 1, MSB, 2**dac.BITS - 1)
RESET_S = 0.2e-6
EDGE_S = 1e-9
DWELL_S = 0.7e-6
LEVEL_AFTER_S = 0.6e-6  # past the settling row's 500 ns
SETTLE_BAND_LSB = 0.1

# STEP OPTIONS
# cap_cmim puts 55 mOhm in series with every unit, and ngspice then lets the floating D wander by an amount
# that changes with the step. Gear at 1 ns came within 0.01 LSB of plain capacitors on every level of the
# schematic, and on the extracted cell Gear at 5 ns kept the MSB step within 0.001 LSB and the settling
# time within 3 ns of a 0.5 ns step, in a third of the time of 1 ns.
METHOD = "gear"
TIME_STEP_S = 1e-9
MAX_STEP_S = 5e-9
FINER = 10
LEVEL_AGREEMENT_LSB = 0.1
SETTLE_AGREEMENT_NS = 10.0  # 2 % of the settling row

# HAND VALUE
LSB_TOLERANCE = 0.03

# TIMING STUDY
RESET_CLOCKS = 2
DECISIONS = 10
MEASURE_CLOCKS = 11  # the phase change, then the decisions
DIFFERENCE_SHARE = 0.03  # of Cr, taken from the calibration code by the measurement
READ_BEFORE_EDGE_S = 50e-9
TIMING_MAX_STEP_S = 1e-6
READING_AGREEMENT_LSB = 0.1


class DacBenchError(ToolError, RuntimeError):
    pass


# SIZING

def load_sizing(path) -> dict:
    try:
        return switch_benches.load_sizing(path)
    except switch_benches.BenchError as error:
        raise DacBenchError(str(error)) from None


def sizing_number(sizing: dict, *keys: str) -> float:
    try:
        return switch_benches.sizing_number(sizing, *keys)
    except switch_benches.BenchError as error:
        raise DacBenchError(str(error)) from None


def design_name(sizing: dict) -> str:
    name = sizing.get("design")
    if not isinstance(name, str) or not name.isidentifier():
        raise DacBenchError(f"sizing design = {name!r} is not a design name")
    return name


def bench_loads(sizing: dict) -> tuple[float, float]:
    """C_C as drawn in capfe_caps and C_X of the sizing, in fF."""
    return sizing_number(sizing, "caps", "values_ff", "cc"), sizing_number(sizing, "capacitance", "cx_ff")


def hand_lsb_v(sizing: dict, vdd: float) -> float:
    """One code at D: VDD Cu over the DAC in parallel with C_C in series with C_X."""
    unit = sizing_number(sizing, "dac", "unit_ff")
    coupling, node_x = bench_loads(sizing)
    return vdd * unit / (2**dac.BITS * unit + coupling * node_x / (coupling + node_x))


def design_vdd(sizing: dict, designs: Path = REPOSITORY / "designs") -> float:
    path = Path(designs) / f"{design_name(sizing)}.toml"
    try:
        return inputs.load(path).vdd
    except FileNotFoundError:
        raise DacBenchError(f"{path}: no design input for the sizing's design") from None


# SEQUENCE

@dataclass(frozen=True)
class Sequence:
    edges: tuple  # (time in s, code), the first where RST falls
    drift_from: float  # s, the last level; nothing switches from here on
    drift_to: float
    stop: float

    def level_at(self, index: int) -> float:
        return self.edges[index][0] + LEVEL_AFTER_S


def bench_sequence() -> Sequence:
    """RST falls on the hold code, the code steps once every DWELL_S, and the last code then stays as long again."""
    edges = [(RESET_S + index * DWELL_S, code) for index, code in enumerate((HOLD_CODE, *STEP_CODES))]
    first, last = edges[0][0] + LEVEL_AFTER_S, edges[-1][0] + LEVEL_AFTER_S
    drift_to = last + (last - first)
    return Sequence(tuple(edges), last, drift_to, drift_to + DWELL_S - LEVEL_AFTER_S)


def bit_levels(changes, bit: int, high: str, edge: float = EDGE_S) -> str:
    """PWL of one code bit between 0 and HIGH from CHANGES, (time, code) pairs, the first at time 0."""
    first_time, first_code = changes[0]
    if first_time != 0:
        raise DacBenchError("the code sequence must start at time 0")
    level = (first_code >> bit) & 1
    points = [f"0 {high if level else 0}"]
    previous = 0.0
    for time, code in changes[1:]:
        if time <= previous + edge:
            raise DacBenchError(f"code {code} at {time:g} s comes before the previous edge has ended")
        new = (code >> bit) & 1
        if new != level:
            points += [f"{_number(time)} {high if level else 0}", f"{_number(time + edge)} {high if new else 0}"]
            level = new
        previous = time
    return f"pwl({' '.join(points)})"


def _number(value: float) -> str:
    return f"{value:.9g}"


# DRAWING

def testbench(sizing: dict, max_step: float = MAX_STEP_S, vdd: float | None = None) -> str:
    """tb_dac of the sizing's design; VDD, the deck's own default of {vdd}, comes from the design input if not given."""
    design = design_name(sizing)
    coupling, node_x = bench_loads(sizing)
    sequence = bench_sequence()
    supply = "\\{vdd\\}"  # escaped for xschem

    nets = BENCH_NETS | {"VSS": "GND"}
    dut_pins = [
        {"x": x, "y": y, "flip": 1 if x > 0 else 0, "net": nets[port]} for port, (x, y) in dac_cell.symbol_pins().items()
    ]
    release = sequence.edges[0][0]
    sources = [
        ("VDD", "vdd", supply),
        ("VCM", "vcm", "\\{vdd/2\\}"),
        ("VRST", "rst", f"pwl(0 {supply} {_number(release)} {supply} {_number(release + EDGE_S)} 0)"),
    ]
    changes = [(0.0, HOLD_CODE), *sequence.edges[1:]]
    for bit in reversed(range(dac.BITS)):
        sources.append((f"VB{bit}", f"b{bit}", bit_levels(changes, bit, supply)))
    placed = [
        {"name": name, "net": net, "value": value, "x": -400 + 120 * (index % 8), "y": 300 + 160 * (index // 8)}
        for index, (name, net, value) in enumerate(sources)
    ]

    names = ("released", *(f"level{code}" for code in STEP_CODES))
    levels = [{"name": name, "at": _number(sequence.level_at(index))} for index, name in enumerate(names)]
    levels.append({"name": "drift_end", "at": _number(sequence.drift_to)})
    msb_index = 1 + STEP_CODES.index(MSB)
    return schematic.environment().get_template(f"{BENCH}.sch.j2").render(
        design=design,
        cc_ff=f"{coupling:.3f}",
        cx_ff=f"{node_x:.3f}",
        cc=f"{coupling:.6g}f",
        cx=f"{node_x:.6g}f",
        hold_code=HOLD_CODE,
        step_codes=", ".join(str(code) for code in STEP_CODES),
        dut_pins=dut_pins,
        sources=placed,
        vdd=_number(design_vdd(sizing) if vdd is None else vdd),
        time_step=_number(TIME_STEP_S),
        method=METHOD,
        max_step=_number(max_step),
        stop=_number(sequence.stop),
        levels=levels,
        low_level=f"level{STEP_CODES[0]}",
        high_level=f"level{STEP_CODES[-1]}",
        span_codes=STEP_CODES[-1] - STEP_CODES[0],
        msb_before=f"level{MSB - 1}",
        msb_after=f"level{MSB}",
        drift_start=f"level{STEP_CODES[-1]}",
        drift_end="drift_end",
        band=_number(SETTLE_BAND_LSB),
        msb_edge=_number(sequence.edges[msb_index][0]),
        msb_level_at=_number(sequence.level_at(msb_index)),
    )


def deck_netlist(testbench_path: Path, out_dir: Path) -> Path:
    """The plain ngspice deck that xschem writes for TESTBENCH_PATH, its cells written out below the bench."""
    output = schematic.netlist(testbench_path, out_dir, testbench=True)
    if f".subckt {dac.TOP_CELL}" not in output.read_text():
        raise DacBenchError(f"xschem wrote no {dac.TOP_CELL} into {output}")
    return output


@dataclass(frozen=True)
class Drawn:
    cell: Path  # xschem schematic of capfe_dac
    netlist: Path  # its LVS netlist, which signoff reads
    testbench: Path
    deck: Path


def draw(
    sizing: dict, folder, plan: dac.DacPlan | None = None, max_step: float = MAX_STEP_S, vdd: float | None = None
) -> Drawn:
    """Schematic, symbol and testbench of the sizing's DAC in FOLDER/xschem, their netlists in FOLDER/spice."""
    folder = Path(folder)
    drawings, spice = folder / "xschem", folder / "spice"
    drawings.mkdir(parents=True, exist_ok=True)
    if plan is None:
        plan = dac.plan(design_name(sizing), sizing_number(sizing, "dac", "side_um"))
    try:
        drivers = dac.drivers_from(sizing)
    except dac.DacError as error:
        raise DacBenchError(str(error)) from None
    cell = drawings / f"{dac.TOP_CELL}.sch"
    cell.write_text(dac_cell.schematic(plan, drivers))
    (drawings / f"{dac.TOP_CELL}.sym").write_text(dac_cell.symbol())
    bench = drawings / f"{BENCH}.sch"
    bench.write_text(testbench(sizing, max_step, vdd))
    netlist = schematic.netlist(cell, spice)
    deck = deck_netlist(bench, spice)
    return Drawn(cell, netlist, bench, deck)


# BENCH RUNS

def run_bench(deck: Path, folder) -> dict:
    """Figures and levels of one run of the testbench deck, on one thread."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise DacBenchError(f"cannot read the deck {deck} ({error.strerror})") from None
    result = run_deck(text, folder, RESULTS + LEVELS)
    return result.values | {"run_s": result.seconds}


def lsb_check(values: dict, sizing: dict, vdd: float) -> Check:
    return ratio_check("dac_lsb_uv", _figure(values, "dac_lsb_uv"), hand_lsb_v(sizing, vdd) * 1e6, LSB_TOLERANCE)


def _figure(values: dict, name: str) -> float:
    if name not in values:
        raise DacBenchError(f"no {name} among the results")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DacBenchError(f"{name} = {value!r} is not a finite number")
    return float(value)


def step_checks(chosen: dict, finer: dict) -> list[Check]:
    """The run at the chosen maximum step against one at a ten times smaller step.

    Levels and the MSB step agree within LEVEL_AGREEMENT_LSB of the finer run's mean step, the settling
    time within SETTLE_AGREEMENT_NS.
    """
    lsb_v = _figure(finer, "dac_lsb_uv") * 1e-6
    if lsb_v <= 0:
        raise DacBenchError(f"dac_lsb_uv = {lsb_v * 1e6} of the finer run is no step")
    # the end of the drift window is no level after an edge; its wander is printed as dac_drift_lsb
    checks = [
        offset_check(f"{name}_lsb", _figure(chosen, name) / lsb_v, _figure(finer, name) / lsb_v, LEVEL_AGREEMENT_LSB)
        for name in LEVELS
        if name != "drift_end"
    ]
    checks.append(
        offset_check("dac_msb_step_lsb", _figure(chosen, "dac_msb_step_lsb"), _figure(finer, "dac_msb_step_lsb"), LEVEL_AGREEMENT_LSB)
    )
    checks.append(offset_check("dac_settle_ns", _figure(chosen, "dac_settle_ns"), _figure(finer, "dac_settle_ns"), SETTLE_AGREEMENT_NS))
    return checks


def with_cell(deck: str, netlist: Path, name: str = dac.TOP_CELL, names=dac.PORTS) -> str:
    """DECK with its schematic cell NAME (capfe_dac) replaced by the one in NETLIST, extracted or drawn."""
    try:
        ports, cell = simulation_cell(Path(netlist).read_text(), name, names)
    except OSError as error:
        raise DacBenchError(f"cannot read the netlist {netlist} ({error.strerror})") from None
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise DacBenchError(f"the deck has {len(starts)} .subckt {name} lines, expected one")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise DacBenchError(f"the deck has no .ends after .subckt {name}")
    if tuple(word.upper() for word in lines[start].split()[2:]) != tuple(port.upper() for port in ports):
        raise DacBenchError(f"{netlist} orders the ports of {name} unlike the deck")
    return "\n".join(lines[:start] + cell.splitlines() + lines[end + 1 :]) + "\n"


def steps_study(sizing: dict, folder, max_step: float = MAX_STEP_S, netlist: Path | None = None) -> tuple[dict, dict, list[Check]]:
    """The bench at MAX_STEP and at a ten times smaller step, on the schematic or on the cell in NETLIST."""
    folder = Path(folder)
    decks = []
    for name, step in (("chosen", max_step), ("finer", max_step / FINER)):
        drawn = draw(sizing, folder / name, max_step=step)
        if netlist is not None:
            drawn.deck.write_text(with_cell(drawn.deck.read_text(), netlist))
        decks.append(drawn.deck)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda deck: run_bench(deck, deck.parent.parent / "run"), decks))
    return runs[0], runs[1], step_checks(*runs)


# TIMING STUDY

def sar_trials(target: int) -> list[int]:
    """The code that a SAR applies at each decision on its way to TARGET, MSB first."""
    if isinstance(target, bool) or not isinstance(target, int) or not 0 <= target < 2**dac.BITS:
        raise DacBenchError(f"SAR target {target!r} is not a code")
    trials, code = [], 0
    for bit in reversed(range(dac.BITS)):
        trial = code | 1 << bit
        trials.append(trial)
        if trial <= target:
            code = trial
    return trials


@dataclass(frozen=True)
class Conversion:
    clock_s: float
    changes: tuple  # (time in s, code), the first at time 0
    release: float  # s, RST falls
    readings: tuple  # (name, time in s), once before every clock edge after the release
    stop: float


def conversion(sizing: dict, clock_hz: float) -> Conversion:
    """A merged measurement's worth of codes: reset, calibration SAR, phase change, measurement SAR.

    The calibration lands on the reset code, and the measurement on a difference of DIFFERENCE_SHARE of Cr
    below it. Each SAR ends on its target, which stays through the next clock."""
    period = 1 / clock_hz
    reset = _code(sizing, "codes", "reset")
    difference = round(DIFFERENCE_SHARE * sizing_number(sizing, "capacitance", "parts_ff", "cr") / sizing_number(sizing, "lsb_ff"))
    measured = max(0, reset - difference)
    codes = [reset] * RESET_CLOCKS + sar_trials(reset) + [reset] * (MEASURE_CLOCKS - DECISIONS) + sar_trials(measured)
    changes = [(0.0, codes[0])]
    for clock, code in enumerate(codes[1:], start=1):
        if code != changes[-1][1]:
            changes.append((clock * period, code))
    readings = tuple(
        (f"reading{clock:02d}", clock * period - READ_BEFORE_EDGE_S) for clock in range(RESET_CLOCKS + 1, len(codes) + 1)
    )
    return Conversion(period, tuple(changes), RESET_CLOCKS * period, readings, len(codes) * period)


def _code(sizing: dict, *keys: str) -> int:
    value = sizing
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DacBenchError(f"sizing has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2**dac.BITS:
        raise DacBenchError(f"sizing {'.'.join(keys)} = {value!r} is not a code")
    return value


def simulation_cell(text: str, name: str = dac.TOP_CELL, names=dac.PORTS) -> tuple[tuple, str]:
    """Ports and text of the subcircuit NAME (capfe_dac) of a netlist, with every kit device called as a subcircuit.

    The schematic's LVS netlist names the kit devices M and C, while the kit's ngspice models define them
    as subcircuits, so ngspice needs X in front of them. Parasitic elements are kept as they are.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    headers = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(headers) != 1:
        raise DacBenchError(f"netlist has {len(headers)} .subckt {name} lines, expected one")
    start = headers[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")]
    if not ends:
        raise DacBenchError(f"netlist has no .ends after .subckt {name}")
    ports = tuple(lines[start].split()[2:])
    if sorted(port.upper() for port in ports) != sorted(names):
        raise DacBenchError(f"{name} has ports {' '.join(ports)}, expected {' '.join(names)}")

    body = [lines[start]]
    devices = 0
    for line in lines[start + 1 : ends[0]]:
        words = line.split()
        if words and words[0][0] in "MmCcXx":
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1].lower() in KIT_DEVICES and len(nets) - 1 == KIT_DEVICES[nets[-1].lower()]:
                devices += 1
                if words[0][0] not in "Xx":
                    line = "X" + line.strip()
        body.append(line)
    body.append(lines[ends[0]].strip())
    if not devices:
        raise DacBenchError(f"{name} holds no kit device")
    return ports, "\n".join(body) + "\n"


def timing_deck(ports: tuple, sizing: dict, clock_hz: float, max_step: float, vdd: float, cell_file: str) -> str:
    steps = conversion(sizing, clock_hz)
    coupling, node_x = bench_loads(sizing)
    sources = [f"VDD vdd 0 {{vdd}}", "VCM vcm 0 {vdd/2}", f"VRST rst 0 pwl(0 {{vdd}} {_number(steps.release)} {{vdd}} {_number(steps.release + EDGE_S)} 0)"]
    for bit in reversed(range(dac.BITS)):
        sources.append(f"VB{bit} b{bit} 0 {bit_levels(steps.changes, bit, '{vdd}')}")
    readings = [f"meas tran {name} FIND v(d) AT={_number(time)}" for name, time in steps.readings]
    lines = [
        f"* {dac.TOP_CELL} through {round(steps.stop / steps.clock_s)} clocks at {clock_hz / 1e3:g} kHz, SAR codes, maximum step {max_step:g} s",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        f".include {cell_file}",
        f".param vdd={_number(vdd)}",
        ".model hold sw vt=1 vh=0 ron=1 roff=1e15",
        f".options method={METHOD}",
        *sources,
        "SD d vcm rst 0 hold",
        "SX x vcm rst 0 hold",
        f"CC d x {coupling:.6g}f",
        f"CX x 0 {node_x:.6g}f",
        f"XDUT {' '.join(BENCH_NETS[port.upper()] for port in ports)} {dac.TOP_CELL}",
        ".control",
        "set num_threads=1",
        f"tran {_number(TIME_STEP_S)} {_number(steps.stop)} 0 {_number(max_step)}",
        *readings,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def timing_run(netlist: Path, sizing: dict, folder, max_step: float, clock_hz: float) -> tuple[dict, float]:
    try:
        ports, cell = simulation_cell(Path(netlist).read_text())
    except OSError as error:
        raise DacBenchError(f"cannot read the netlist {netlist} ({error.strerror})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell_file = f"{dac.TOP_CELL}.sim.spice"
    (folder / cell_file).write_text(cell)
    deck = timing_deck(ports, sizing, clock_hz, max_step, design_vdd(sizing), cell_file)
    names = [name for name, _ in conversion(sizing, clock_hz).readings]
    result = run_deck(deck, folder, names)
    return result.values, result.seconds


def timing_study(netlist: Path, sizing: dict, folder, max_step: float = TIMING_MAX_STEP_S, clock_hz: float | None = None):
    """The SAR run at MAX_STEP and at a ten times smaller step, side by side, with the readings' agreement."""
    if clock_hz is None:
        clock_hz = design_clock_hz(sizing)
    folder = Path(folder)
    steps = (max_step, max_step / FINER)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = list(
            pool.map(lambda step: timing_run(netlist, sizing, folder / f"step_{step:g}", step, clock_hz), steps)
        )
    lsb_v = hand_lsb_v(sizing, design_vdd(sizing))
    (chosen, chosen_s), (finer, finer_s) = runs
    checks = [offset_check(name, chosen[name] / lsb_v, finer[name] / lsb_v, READING_AGREEMENT_LSB) for name in chosen]
    return {"chosen_s": chosen_s, "finer_s": finer_s, "chosen": chosen, "finer": finer}, checks


def design_clock_hz(sizing: dict, designs: Path = REPOSITORY / "designs") -> float:
    path = Path(designs) / f"{design_name(sizing)}.toml"
    try:
        return inputs.load(path).clock * 1e3
    except FileNotFoundError:
        raise DacBenchError(f"{path}: no design input for the sizing's design") from None


# COMMAND LINE


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.dac_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="draw capfe_dac and tb_dac, run the deck at tt, check the mean step by hand")
    steps = commands.add_parser("steps", help="the deck at the chosen maximum step and at a ten times smaller one")
    timing = commands.add_parser("timing", help="23 clocks of SAR codes on a netlist of capfe_dac, at two steps")
    for command in (bench, steps, timing):
        command.add_argument("--sizing", type=Path, default=DEFAULT_SIZING)
        command.add_argument("--out", type=Path, help="run folder (default build/dacbench/DESIGN/COMMAND)")
    steps.add_argument("--max-step", type=float, default=MAX_STEP_S, help=f"s (default {MAX_STEP_S:g})")
    steps.add_argument("--netlist", type=Path, help="capfe_dac as extracted, in place of the schematic")
    timing.add_argument("--netlist", type=Path, required=True, help="capfe_dac as drawn (LVS netlist) or as extracted")
    timing.add_argument("--max-step", type=float, default=TIMING_MAX_STEP_S, help=f"s (default {TIMING_MAX_STEP_S:g})")
    arguments = parser.parse_args(argv)

    try:
        sizing = load_sizing(arguments.sizing)
        out = arguments.out or DEFAULT_OUT / design_name(sizing) / arguments.command
        if arguments.command == "bench":
            drawn = draw(sizing, out)
            values = run_bench(drawn.deck, out / "run")
            lines = [(name, values[name]) for name in (*RESULTS, *LEVELS, "run_s")]
            checks = [lsb_check(values, sizing, design_vdd(sizing))]
            print(f"dac_bench: deck {drawn.deck}", file=sys.stderr)
        elif arguments.command == "steps":
            chosen, finer, checks = steps_study(sizing, out, arguments.max_step, arguments.netlist)
            lines = [(f"chosen.{name}", value) for name, value in chosen.items()]
            lines += [(f"finer.{name}", value) for name, value in finer.items()]
        else:
            report, checks = timing_study(arguments.netlist, sizing, out, arguments.max_step)
            lines = [("chosen_s", report["chosen_s"]), ("finer_s", report["finer_s"])]
            lines.append(("reading_difference_lsb", max(abs(check.measured - check.expected) for check in checks)))
    except ToolError as error:
        print(f"dac_bench: {error}", file=sys.stderr)
        return 2

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 1 if switch_benches.print_checks(checks, "dac_bench") else 0


if __name__ == "__main__":
    sys.exit(main())
