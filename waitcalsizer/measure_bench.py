import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from waitcalsizer import cmp_bench, dac_bench, inputs, schematic, sequencer, top_cell
from waitcalsizer.cmp_bench import SUPPLY, clock
from waitcalsizer.dac_bench import design_name, design_vdd
from waitcalsizer.errors import ToolError
from waitcalsizer.ngspice import run_deck
from waitcalsizer.switch_benches import sizing_number

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = "tb_measure"
SHORT_BENCH = "tb_measure_short"
CELLS = (top_cell.TOP_CELL, "capfe_caps", "capfe_switch", "capfe_dac", "capfe_cmp")

# TIMING
CLOCK_EDGE_S = 5e-9
GO_AT_S = 20e-9  # after the bridge's hold of the idle levels
MEASUREMENT_CLOCKS = 23
READ_AFTER_DONE = 0.25  # of a clock
SHORT_CLOCK_HZ = 500e3  # the short form of the mismatch samples

# STEP OPTIONS
# X and D float on many cap_cmim units. The trapezoidal rule at reltol 1e-4 and a 100 ns step read the codes
# of a 10 ns step within one code on the extracted block. Gear moved them by up to three codes with the
# step, and the tolerances of the comparator's own benches (vntol 1e-8, chgtol 1e-19) made a run last
# minutes on the extracted wiring's small capacitors.
OPTIONS = "reltol=1e-4"
TIME_STEP_S = 1e-9
MAX_STEP_S = 100e-9


class MeasureBenchError(ToolError, RuntimeError):
    pass


def design_clock_hz(sizing: dict, designs: Path = REPOSITORY / "designs") -> float:
    path = Path(designs) / f"{design_name(sizing)}.toml"
    try:
        return inputs.load(path).clock * 1e3
    except FileNotFoundError:
        raise MeasureBenchError(f"{path}: no design input for the sizing's design") from None


def _escaped(lines) -> str:
    """SPICE lines inside an xschem attribute: braces and quotes escaped."""
    text = "\n".join(lines)
    return text.replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"')


@dataclass(frozen=True)
class Timing:
    period_s: float
    first_edge_s: float
    read_s: float
    stop_s: float


def timing(clock_hz: float, measurements: int = 1) -> Timing:
    if not clock_hz > 0:
        raise MeasureBenchError(f"bit clock {clock_hz!r} Hz is not a frequency")
    period = 1 / clock_hz
    first = period / 2
    if first <= GO_AT_S + CLOCK_EDGE_S:
        raise MeasureBenchError(f"a bit clock of {clock_hz:g} Hz rises before go")
    read = first + (MEASUREMENT_CLOCKS * measurements + READ_AFTER_DONE) * period
    return Timing(period, first, read, read + READ_AFTER_DONE * period)


def testbench(sizing: dict, drawings: Path, vdd: float | None = None, clock_hz: float | None = None,
              max_step: float = MAX_STEP_S, vvp: str = "$ROOT/build/{design}/capfe_seq.vvp") -> str:
    """tb_measure: one merged measurement of capfe with the sequencer, the codes and flags read after done."""
    design = design_name(sizing)
    codes = sequencer.codes_from(sizing)
    clock_hz = design_clock_hz(sizing) if clock_hz is None else clock_hz
    steps = timing(clock_hz)
    cp_ff = sizing_number(sizing, "capacitance", "parts_ff", "cp")
    sheet = schematic.Sheet(drawings)
    nets = {"VDD": "vdd", "VSS": "GND", "X": "x", "RST": "rst", "PHI_R": "phi_r", "PHI_S": "phi_s", "CLK": "clk", "CMP": "cmp"}
    nets |= {port: f"b{port[2:-1]}" for port in top_cell.BITS}
    sheet.cell(top_cell.TOP_CELL, top_cell.PORTS, "xdut", 0, 0, nets)
    sources = [
        ("VDD", "vdd", SUPPLY),
        ("VBIT", "bit_clk", clock(steps.first_edge_s, steps.period_s, steps.period_s / 2)),
        ("VGO", "go", cmp_bench._pwl([(0, 0), (GO_AT_S, 0), (GO_AT_S + CLOCK_EDGE_S, SUPPLY),
                                       (steps.first_edge_s + steps.period_s / 4, SUPPLY),
                                       (steps.first_edge_s + steps.period_s / 4 + CLOCK_EDGE_S, 0)])),
        ("VMODE1", "mode1", "0"),
        ("VMODE0", "mode0", "0"),
    ]
    for index, (name, net, value) in enumerate(sources):
        sheet.part("vsource.sym", name, value, -600 + 140 * index, 400, net, "GND")
    sheet.part("capa.sym", "CP", cmp_bench._femto(cp_ff), 400, 0, "x", "GND")
    vvp_path = vvp.format(design=design)
    # the bridge checks the compiled module where the bench will run it
    local = Path(vvp_path.replace("$ROOT", str(sequencer.REPOSITORY)))
    bridge = [line.replace(str(local.resolve()), vvp_path) for line in sequencer.bridge_lines(local, codes["reset"])]
    return schematic.environment().get_template(f"{BENCH}.sch.j2").render(
        design=design,
        vdd=cmp_bench._number(design_vdd(sizing) if vdd is None else vdd),
        cells=sheet.cells,
        parts=sheet.parts,
        switches=sheet.switches,
        measurements=1,
        clock_khz=f"{clock_hz / 1e3:g}",
        cp_ff=f"{cp_ff:g}",
        bridge=_escaped(bridge),
        options=OPTIONS,
        time_step=cmp_bench._number(TIME_STEP_S),
        stop=cmp_bench._number(steps.stop_s),
        max_step=cmp_bench._number(max_step),
        read=_escaped(sequencer.read_lines(cmp_bench._number(steps.read_s))),
        driven=[nets[port] for port in top_cell.INPUTS],
    )


@dataclass(frozen=True)
class Drawn:
    testbench: Path
    deck: Path


def draw(sizing: dict, folder, vdd: float | None = None, clock_hz: float | None = None, bench: str = BENCH) -> Drawn:
    """BENCH (tb_measure) in FOLDER/xschem beside capfe and its cells, and its deck in FOLDER/spice."""
    folder = Path(folder)
    drawings = folder / "xschem"
    for cell in CELLS:
        for view in ("sch", "sym"):
            if not (drawings / f"{cell}.{view}").is_file():
                raise MeasureBenchError(f"{drawings / cell}.{view} is missing, draw the cells first")
    path = drawings / f"{bench}.sch"
    path.write_text(testbench(sizing, drawings, vdd, clock_hz))
    return Drawn(path, cmp_bench.deck_netlist(path, folder / "spice", CELLS))


def draw_forms(sizing: dict, folder, vdd: float | None = None) -> dict[str, Drawn]:
    """The full form at the design's clock and the short form at SHORT_CLOCK_HZ."""
    return {
        "full": draw(sizing, folder, vdd),
        "short": draw(sizing, folder, vdd, SHORT_CLOCK_HZ, SHORT_BENCH),
    }


# RUN UNDER SIGNOFF
# signoff runs the bench as a command at each corner and mismatch sample. Every run takes the full form at the
# design's clock: the short form at 500 kHz read other codes on the extracted block and saved little time.

SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def bench_body(deck: str) -> str:
    """DECK without its title, model lines, supply parameter and cells, which signoff gives."""
    lines = deck.splitlines()
    kept, inside = [], False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered == ".end":
            break
        if lowered.startswith(".subckt "):
            inside = True
        elif not inside and not lowered.startswith((".lib ", ".param vdd=")):
            kept.append(line)
        if lowered.startswith(".ends"):
            inside = False
    if inside:
        raise MeasureBenchError("the deck ends inside a .subckt")
    if not any(line.strip().lower() == ".control" for line in kept):
        raise MeasureBenchError("the deck has no control script")
    return "\n".join(kept) + "\n"


def signoff_deck(design: str, environment: dict, root: Path = REPOSITORY) -> str:
    """The bench's deck for one run, on signoff's header and extracted cells."""
    missing = [key for key in SIGNOFF_KEYS if not environment.get(key)]
    if missing:
        raise MeasureBenchError(f"{', '.join(missing)} not set: the command runs under signoff")
    path = Path(root) / "build" / design / "spice" / f"{BENCH}.spice"
    try:
        deck = path.read_text()
    except OSError as error:
        raise MeasureBenchError(f"cannot read the deck {path} ({error.strerror}), run make designs first") from None
    title = deck.splitlines()[0] if deck.strip() else ""
    text = f"{title}\n.include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n{bench_body(deck)}.end\n"
    return text.replace("$ROOT", str(Path(root).resolve()))


def signoff_run(design: str, environment=None, root: Path = REPOSITORY, ngspice: str = "ngspice") -> list[str]:
    """One run of the bench under signoff: the lines that it prints."""
    environment = os.environ if environment is None else environment
    deck = signoff_deck(design, environment, root)
    result = run_deck(deck, Path(environment["SIGNOFF_DIR"]) / "measure", READINGS, ngspice=ngspice, guard_s=HANG_GUARD_S)
    values = result.values
    codes = sequencer.reading(values)
    sample = environment.get("SIGNOFF_SEED") or "none"
    lines = [f"measure: {environment.get('SIGNOFF_CORNER', 'corner not set')}, mismatch seed {sample}, {result.seconds:.0f} s on one thread"]
    lines += [f"{name} = {values[name]:g}" for name in READINGS if name != "done"]
    if not codes["flag_window"] and not codes["flag_end"]:
        lines.append(f"reading_lsb = {codes['code_cal'] - codes['code_meas']}")
    return lines


# STUDIES ON THE EXTRACTED BLOCK
# Outside CI: the chosen step against a ten times smaller one, the drift of X with nothing switching, and the
# short form's faster clock against the design's.

FINER = 10
CODE_AGREEMENT = 1
DRIFT_SETTLE_S = 1e-6  # after RST falls, before the drift window opens
PARALLEL_RUNS = 3
HANG_GUARD_S = 3 * 3600  # a whole block on one thread; catches a hung run only
READINGS = ("code_cal", "code_meas", "flag_window", "flag_end", "done", "t_meas_us")


def _with_options(deck: str, options: str) -> str:
    deck, count = re.subn(r"(?m)^\.options .*$", lambda match: f".options {options}", deck)
    if count != 1:
        raise MeasureBenchError(f"the deck has {count} .options lines, expected one")
    return deck


def study_deck(netlist: Path, folder: Path, corner: str, max_step: float, bench: str = BENCH, options: str = OPTIONS) -> str:
    """BENCH at CORNER with capfe from NETLIST, the module's path filled in as signoff would."""
    path = folder / "spice" / f"{bench}.spice"
    try:
        deck = path.read_text()
    except OSError as error:
        raise MeasureBenchError(f"cannot read the deck {path} ({error.strerror}), run make designs first") from None
    if max_step != MAX_STEP_S:
        deck, count = re.subn(r"(?m)^(tran \S+ \S+ 0 )\S+$", lambda match: match.group(1) + cmp_bench._number(max_step), deck)
        if count != 1:
            raise MeasureBenchError(f"the deck has {count} tran lines, expected one")
    deck = _with_options(deck.replace("$ROOT", str(REPOSITORY)), options)
    deck = dac_bench.with_cell(deck, netlist, top_cell.TOP_CELL, top_cell.PORTS)
    return cmp_bench.corner_deck(deck, corner)


def drift_deck(sizing: dict, netlist: Path, folder: Path, corner: str, max_step: float, options: str = OPTIONS) -> str:
    """capfe held at the reset code with RST falling once and nothing else switching for one measurement."""
    deck = (folder / "spice" / f"{BENCH}.spice").read_text()
    codes = sequencer.codes_from(sizing)
    period = 1 / design_clock_hz(sizing)
    release = period * 2
    start, stop = release + DRIFT_SETTLE_S, release + MEASUREMENT_CLOCKS * period
    lsb_v = sizing_number(sizing, "lsb_ff") * design_vdd(sizing) / sizing_number(sizing, "capacitance", "cx_ff")
    bits = " ".join(f"b{bit}" for bit in range(9, -1, -1))
    body = [
        f"xdut vdd 0 x rst 0 phis {bits} 0 cmp {top_cell.TOP_CELL}",
        "VDD vdd 0 {vdd}",
        "VPHIS phis 0 {vdd}",
        f"VRST rst 0 pwl(0 {{vdd}} {cmp_bench._number(release)} {{vdd}} {cmp_bench._number(release + CLOCK_EDGE_S)} 0)",
        f"CP x 0 {cmp_bench._femto(sizing_number(sizing, 'capacitance', 'parts_ff', 'cp'))}",
        f".options {options}",
    ] + [f"VB{bit} b{bit} 0 {'{vdd}' if codes['reset'] >> bit & 1 else '0'}" for bit in range(10)]
    control = "\n".join([
        f"tran {cmp_bench._number(TIME_STEP_S)} {cmp_bench._number(stop)} 0 {cmp_bench._number(max_step)}",
        f"meas tran x_start FIND v(x) AT={cmp_bench._number(start)}",
        f"meas tran x_stop FIND v(x) AT={cmp_bench._number(stop)}",
        f"let drift_lsb = (x_stop - x_start) / {lsb_v:.6e}",
        'echo "drift_lsb = $&drift_lsb"',
    ])
    text = cmp_bench.study_deck(deck, f"drift of X on {design_name(sizing)}", "\n".join(body), control, corner, CELLS)
    return dac_bench.with_cell(text, netlist, top_cell.TOP_CELL, top_cell.PORTS)


def study(sizing: dict, netlist: Path, out: Path, corner: str = "tt", max_step: float = MAX_STEP_S, options: str = OPTIONS) -> dict:
    """The five study runs, three at a time, with their figures and times."""
    from concurrent.futures import ThreadPoolExecutor

    out = Path(out)
    design_folder = REPOSITORY / "build" / design_name(sizing)
    jobs = {
        "full": (study_deck(netlist, design_folder, corner, max_step, options=options), READINGS),
        "full_finer": (study_deck(netlist, design_folder, corner, max_step / FINER, options=options), READINGS),
        "short": (study_deck(netlist, design_folder, corner, max_step, SHORT_BENCH, options), READINGS),
        "drift": (drift_deck(sizing, netlist, design_folder, corner, max_step, options), ("drift_lsb",)),
        "drift_finer": (drift_deck(sizing, netlist, design_folder, corner, max_step / FINER, options), ("drift_lsb",)),
    }

    def run(name):
        deck, names = jobs[name]
        result = run_deck(deck, out / name, names, guard_s=HANG_GUARD_S)
        return name, result.values | {"run_s": round(result.seconds, 1)}

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = dict(pool.map(run, jobs))
    checks = {}
    for name in ("full_finer", "short"):
        for code in ("code_cal", "code_meas"):
            checks[f"{name}_{code}"] = abs(runs[name][code] - runs["full"][code]) <= CODE_AGREEMENT
    return {"corner": corner, "max_step_s": max_step, "options": options, "runs": runs, "agree": checks}


def main(argv=None) -> int:
    from waitcalsizer.cli import one_line

    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.measure_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("study", help="the step, drift and short-form study on the extracted capfe")
    command.add_argument("--sizing", type=Path, required=True, help="build/NAME/sizing.json")
    command.add_argument("--netlist", type=Path, required=True, help="capfe from signoff extract")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--corner", default="tt")
    command.add_argument("--max-step", type=float, default=MAX_STEP_S)
    command.add_argument("--options", default=OPTIONS, help=f"ngspice options (default {OPTIONS})")
    command = commands.add_parser("run", help="one run under signoff, at its corner or sample")
    command.add_argument("--design", required=True, help="NAME of build/NAME")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        try:
            for line in signoff_run(arguments.design):
                print(line)
        except ToolError as error:
            print(f"measure_bench: {one_line(error)}", file=sys.stderr)
            return 2
        return 0
    try:
        sizing = sequencer.load_sizing(arguments.sizing)
        result = study(sizing, arguments.netlist, arguments.out, arguments.corner, arguments.max_step, arguments.options)
    except ToolError as error:
        print(f"measure_bench: {one_line(error)}", file=sys.stderr)
        return 2
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "study.json").write_text(json.dumps(result, indent=2) + "\n")
    for name, values in result["runs"].items():
        print(f"{name:12s} " + " ".join(f"{key} {value:g}" for key, value in values.items()))
    print("agreement within 1 code: " + ", ".join(f"{key} {'yes' if ok else 'NO'}" for key, ok in result["agree"].items()))
    return 0 if all(result["agree"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
