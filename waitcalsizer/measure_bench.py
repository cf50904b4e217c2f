import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from waitcalsizer import cmp_bench, dac_bench, inputs, schematic, sequencer, thesis, top_cell
from waitcalsizer.cmp_bench import SUPPLY, clock
from waitcalsizer.dac_bench import design_clock_hz, design_name, design_vdd
from waitcalsizer.errors import ToolError
from waitcalsizer.ngspice import run_deck
from waitcalsizer.switch_benches import sizing_number

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = "tb_measure"
SAMPLE_BENCH = "tb_measure_sample"
SHORT_BENCH = "tb_measure_short"
CELLS = (top_cell.TOP_CELL, "capfe_caps", "capfe_switch", "capfe_dac", "capfe_cmp")

# TIMING
CLOCK_EDGE_S = 5e-9
GO_AT_S = 20e-9  # after the bridge's hold of the idle levels
MEASUREMENT_CLOCKS = 23
IDLE_CLOCKS = 1  # between two measurements with go held high
PHASE_CLOCK = 12  # the phase change, or the trim step, starts this clock
READ_AFTER_DONE = 0.25  # of a clock
TRUTH_WINDOW = 0.1  # of a clock either side of the phase change
PLANT_GATE_CLOCK = 6  # a planted source follows PHI_S from here to half a clock after done
SHORT_CLOCK_HZ = 500e3

# STEP OPTIONS
# X and D float on many cap_cmim units. The trapezoidal rule at reltol 1e-4 and a 100 ns step read the codes
# of a 10 ns step within one code on the extracted block. Gear moved them by up to three codes with the
# step, and the tolerances of the comparator's own benches (vntol 1e-8, chgtol 1e-19) made a run last
# minutes on the extracted wiring's small capacitors.
OPTIONS = "reltol=1e-4"
TIME_STEP_S = 1e-9
MAX_STEP_S = 100e-9

# BENCH ELEMENTS
TRIM_STRAY_FF = 1.0  # from the trim driver's lead to X
ADDED_CP_FF = 500.0
FEEDBACK_FF = 10.0  # truth meter, about 1 V for the 3 % case
AMPLIFIER_GAIN = 1e6  # leaves C_X / (A C_f), about 1.2e-4, of the charge on X; 1e8 ran 1.6 times slower
REFERENCE_FF = 1000.0  # holds the DUT's reset level of X for the truth meter
SWITCH_RON = 1e3
SWITCH_ROFF = 1e13
TRUTH_CHECK_PCT = 0.1  # truth of the trim against C_T
TRUTH = "truth"  # every line of the truth meter and its instance names it
# The truth instance's RST is high at the operating point only. With RST low from the start, D, VREF and
# HOLD floated, the operating point failed through gmin and source stepping, and D sat at 24 uV.


class MeasureBenchError(ToolError, RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str  # suffix of its readings
    mode: int
    planted_pct: float | None = None  # of Cr, on the side of Cs
    added: bool = False  # ADDED_CP_FF joined to X before it


CASES = (
    Case("trim", 2),
    Case("planted0", 0, 0.0),
    *(Case(f"planted{share:g}".replace(".", "p"), 0, share) for share in inputs.PLANTED_PCT),
    Case("added500", 0, 0.0, True),
)
SAMPLE_CASES = CASES[:2]
FORMS = {BENCH: CASES, SAMPLE_BENCH: SAMPLE_CASES, SHORT_BENCH: CASES}


def design_inputs(sizing: dict, designs: Path = REPOSITORY / "designs") -> inputs.Design:
    path = Path(designs) / f"{design_name(sizing)}.toml"
    try:
        return inputs.load(path)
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
    starts: tuple  # rising clk that samples go, per measurement
    reads: tuple  # in the idle clock after done, per measurement
    stop_s: float

    @property
    def read_s(self) -> float:
        return self.reads[-1]

    def phase_s(self, index: int) -> float:
        return self.starts[index] + PHASE_CLOCK * self.period_s


def timing(clock_hz: float, measurements: int = 1) -> Timing:
    if not clock_hz > 0:
        raise MeasureBenchError(f"bit clock {clock_hz!r} Hz is not a frequency")
    if isinstance(measurements, bool) or not isinstance(measurements, int) or measurements < 1:
        raise MeasureBenchError(f"{measurements!r} measurements is not a count")
    period = 1 / clock_hz
    first = period / 2
    if first <= GO_AT_S + CLOCK_EDGE_S:
        raise MeasureBenchError(f"a bit clock of {clock_hz:g} Hz rises before go")
    starts = tuple(first + index * (MEASUREMENT_CLOCKS + IDLE_CLOCKS) * period for index in range(measurements))
    reads = tuple(start + (MEASUREMENT_CLOCKS + READ_AFTER_DONE) * period for start in starts)
    return Timing(period, first, starts, reads, reads[-1] + READ_AFTER_DONE * period)


# BENCH LINES
# Everything but the two capfe instances and their supplies is an ideal element written as SPICE lines.

N = cmp_bench._number


def trim_lines(c_trim_ff: float, ratio: float, truth: bool = True) -> list[str]:
    """C_trim and the lead stray from X to the trim driver, which steps by exactly {vdd} * RATIO."""
    lines = [
        "* gain trim",
        f"etrim trim_lead 0 vol='{{vdd}}*{N(ratio)}*v(trim)'",
        f"ctrim x trim_lead {cmp_bench._femto(c_trim_ff)}",
        f"ctrim_stray x trim_lead {cmp_bench._femto(TRIM_STRAY_FF)}",
    ]
    if truth:
        lines += [
            f"c{TRUTH}_trim {TRUTH}_x trim_lead {cmp_bench._femto(c_trim_ff)}",
            f"c{TRUTH}_trim_stray {TRUTH}_x trim_lead {cmp_bench._femto(TRIM_STRAY_FF)}",
        ]
    return lines


def planted_lines(case: Case, index: int, steps: Timing, planted_ff: float, truth: bool = True) -> list[str]:
    """A capacitor from X to a source that follows PHI_S during measurement INDEX only and rests at {vdd}."""
    start = steps.starts[index]
    on, off = start + PLANT_GATE_CLOCK * steps.period_s, start + (MEASUREMENT_CLOCKS + 0.5) * steps.period_s
    gate = cmp_bench._pwl([(0, 0), (on, 0), (on + CLOCK_EDGE_S, 1), (off, 1), (off + CLOCK_EDGE_S, 0)])
    node = f"plant_{case.name}"
    lines = [
        f"* planted {case.planted_pct:g} % of Cr",
        f"v{node}_gate {node}_gate 0 {gate}",
        f"e{node} {node} 0 vol='{{vdd}}*(1-v({node}_gate))+v({node}_gate)*v(phi_s)'",
        f"c{node} x {node} {cmp_bench._femto(planted_ff)}",
    ]
    if truth:
        lines.append(f"c{TRUTH}_{node} {TRUTH}_x {node} {cmp_bench._femto(planted_ff)}")
    return lines


def added_lines(index: int, steps: Timing) -> list[str]:
    """ADDED_CP_FF joined to X half a clock before measurement INDEX, while RST is high."""
    join = steps.starts[index] - 0.5 * steps.period_s
    return [
        f"* {ADDED_CP_FF:g} fF joined in the reset before the measurement",
        f"vadded_join added_join 0 {cmp_bench._pwl([(0, 0), (join, 0), (join + CLOCK_EDGE_S, 1)])}",
        "sadded x added added_join 0 bench_switch",
        f"cadded added 0 {cmp_bench._femto(ADDED_CP_FF)}",
        f".model bench_switch sw vt=0.5 vh=0 ron={N(SWITCH_RON)} roff={N(SWITCH_ROFF)}",
    ]


def truth_lines(reset: str = "rst") -> list[str]:
    """Charge amplifier that holds TRUTH_x, from the end of each reset, at the level that X took during it.

    While RESET is high the amplifier's output follows TRUTH_x and shorts the feedback capacitor, so the truth
    instance's own reset loop sets X and nothing fights it. The charge into TRUTH_x is FEEDBACK_FF times minus the
    step of the feedback capacitor's voltage, TRUTH_across.
    """
    held = f"v({reset})/{{vdd}}"
    return [
        "* truth meter",
        f"e{TRUTH}_sample {TRUTH}_sample 0 {TRUTH}_x 0 1",
        f"s{TRUTH}_sample {TRUTH}_sample {TRUTH}_ref {reset} 0 {TRUTH}_switch",
        f"c{TRUTH}_ref {TRUTH}_ref 0 {cmp_bench._femto(REFERENCE_FF)}",
        f"e{TRUTH}_amplifier {TRUTH}_out 0 vol='(1-{held})*{AMPLIFIER_GAIN:g}*(v({TRUTH}_ref)-v({TRUTH}_x))+{held}*v({TRUTH}_x)'",
        f"c{TRUTH}_feedback {TRUTH}_out {TRUTH}_x {cmp_bench._femto(FEEDBACK_FF)}",
        f"e{TRUTH}_across {TRUTH}_across 0 {TRUTH}_out {TRUTH}_x 1",
        f"s{TRUTH}_reset {TRUTH}_out {TRUTH}_x {reset} 0 {TRUTH}_switch",
        f".model {TRUTH}_switch sw vt={{0.5*vdd}} vh=0 ron={N(SWITCH_RON)} roff={N(SWITCH_ROFF)}",
    ]


def truth_read_lines(name: str, phase_s: float, period_s: float) -> list[str]:
    before, after = phase_s - TRUTH_WINDOW * period_s, phase_s + TRUTH_WINDOW * period_s
    return [
        f"meas tran {TRUTH}_before_{name} FIND v({TRUTH}_across) AT={N(before)}",
        f"meas tran {TRUTH}_after_{name} FIND v({TRUTH}_across) AT={N(after)}",
        f"let {TRUTH}_dv_{name} = {TRUTH}_after_{name} - {TRUTH}_before_{name}",
        f'echo "{TRUTH}_dv_{name} = $&{TRUTH}_dv_{name}"',
    ]


def _echo(name: str, value: float) -> str:
    return f'echo "{name} = {value:.9g}"'


def control_lines(cases, steps: Timing, constants: dict, probe: str | None) -> list[str]:
    """The readings of every case, the truth steps, the supply current and the bench's constants."""
    merged = next(index for index, case in enumerate(cases) if case.mode == 0)
    start = steps.starts[merged]
    lines = [f"meas tran vdd_v FIND v(vdd) AT={N(steps.first_edge_s)}"]
    lines += [
        f"meas tran x_reset_v FIND v(x) AT={N(start + 0.5 * steps.period_s)}",
        f"meas tran {TRUTH}_x_op FIND v({TRUTH}_x) AT=0",
        f"meas tran {TRUTH}_d_op FIND v(x{TRUTH}.d) AT=0",
        f'echo "{TRUTH}_x_op_v = $&{TRUTH}_x_op"',
        f'echo "{TRUTH}_d_op_v = $&{TRUTH}_d_op"',
    ]
    for index, case in enumerate(cases):
        lines += sequencer.read_lines(N(steps.reads[index]), suffix=f"_{case.name}")
        lines += truth_read_lines(case.name, steps.phase_s(index), steps.period_s)
    span = MEASUREMENT_CLOCKS * steps.period_s
    lines += [
        f"meas tran supply_charge INTEG i(vdd) FROM={N(start)} TO={N(start + span)}",
        f"let idd_avg_ua = -supply_charge / {N(span)} * 1e6",
        'echo "idd_avg_ua = $&idd_avg_ua"',
        f"meas tran started WHEN v(seq_busy)=0.5 RISE={merged + 1}",
        f"meas tran ended WHEN v(seq_done)=0.5 RISE={merged + 1}",
        "let t_meas_us = (ended - started) * 1e6",
        'echo "t_meas_us = $&t_meas_us"',
        'echo "vdd_read = $&vdd_v"',
        'echo "x_reset_read = $&x_reset_v"',
    ]
    if probe:
        # one cap_cmim of each instance, to show that both carry the same draw
        lines += [
            f"let probe_dut_f = @c.xdut.{probe}.c1[capacitance]",
            'echo "probe_dut_f = $&probe_dut_f"',
            f"let {TRUTH}_probe_f = @c.x{TRUTH}.{probe}.c1[capacitance]",
            f'echo "{TRUTH}_probe_f = $&{TRUTH}_probe_f"',
        ]
    lines += [_echo(f"bench_{name}", value) for name, value in constants.items()]
    return lines


def testbench(sizing: dict, drawings: Path, vdd: float | None = None, clock_hz: float | None = None,
              max_step: float = MAX_STEP_S, vvp: str = "$ROOT/build/{design}/capfe_seq.vvp", cases=CASES) -> str:
    """tb_measure: the trim and the merged cases of CASES on capfe with the sequencer, and the truth meter's instance."""
    design = design_name(sizing)
    source = design_inputs(sizing)
    codes = sequencer.codes_from(sizing)
    clock_hz = source.clock * 1e3 if clock_hz is None else clock_hz
    steps = timing(clock_hz, len(cases))
    cp_ff = sizing_number(sizing, "capacitance", "parts_ff", "cp")
    sheet = schematic.Sheet(drawings)
    nets = {"VDD": "vdd", "VSS": "GND", "X": "x", "RST": "rst", "PHI_R": "phi_r", "PHI_S": "phi_s", "CLK": "clk", "CMP": "cmp"}
    nets |= {port: f"b{port[2:-1]}" for port in top_cell.BITS}
    sheet.cell(top_cell.TOP_CELL, top_cell.PORTS, "xdut", 0, 0, nets)
    held = {"VDD": f"vdd_{TRUTH}", "X": f"{TRUTH}_x", "RST": "rst", "CLK": f"{TRUTH}_low", "CMP": f"{TRUTH}_cmp"}
    held |= {port: f"{TRUTH}_b{port[2:-1]}" for port in top_cell.BITS}
    sheet.cell(top_cell.TOP_CELL, top_cell.PORTS, f"x{TRUTH}", 0, 900, nets | held)

    last = steps.starts[-1] + steps.period_s / 4
    mode1 = [(0, SUPPLY if cases[0].mode & 2 else 0), (steps.first_edge_s + steps.period_s / 4, SUPPLY if cases[0].mode & 2 else 0),
             (steps.first_edge_s + steps.period_s / 4 + CLOCK_EDGE_S, 0)]
    if any(case.mode != 0 for case in cases[1:]) or cases[0].mode not in (0, 2):
        raise MeasureBenchError("only the first case may be the trim")
    sources = [
        ("VDD", "vdd", SUPPLY),
        (f"V{TRUTH}_vdd", f"vdd_{TRUTH}", SUPPLY),
        ("VBIT", "bit_clk", clock(steps.first_edge_s, steps.period_s, steps.period_s / 2)),
        ("VGO", "go", cmp_bench._pwl([(0, 0), (GO_AT_S, 0), (GO_AT_S + CLOCK_EDGE_S, SUPPLY), (last, SUPPLY), (last + CLOCK_EDGE_S, 0)])),
        ("VMODE1", "mode1", cmp_bench._pwl(mode1)),
        ("VMODE0", "mode0", "0"),
        (f"V{TRUTH}_low", f"{TRUTH}_low", "0"),
    ]
    sources += [(f"V{TRUTH}_b{bit}", f"{TRUTH}_b{bit}", SUPPLY if codes["reset"] >> bit & 1 else "0") for bit in range(9, -1, -1)]
    for index, (name, net, value) in enumerate(sources):
        sheet.part("vsource.sym", name, value, -600 + 140 * index, 400, net, "GND")
    sheet.part("capa.sym", "CP", cmp_bench._femto(cp_ff), 400, 0, "x", "GND")

    bench = trim_lines(source.c_trim, source.trim_ratio / 100)
    for index, case in enumerate(cases):
        if case.planted_pct:
            bench += planted_lines(case, index, steps, source.cr * case.planted_pct / 100)
        if case.added:
            bench += added_lines(index, steps)
    bench += truth_lines()
    constants = {
        "ct_ff": source.ct, "c_trim_ff": source.c_trim, "trim_ratio": source.trim_ratio / 100,
        "stray_ff": TRIM_STRAY_FF, "feedback_ff": FEEDBACK_FF,
    }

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
        cases=", ".join(case.name for case in cases),
        clock_khz=f"{clock_hz / 1e3:g}",
        cp_ff=f"{cp_ff:g}",
        c_trim_ff=f"{source.c_trim:g}",
        trim_pct=f"{source.trim_ratio:g}",
        bridge=_escaped(bridge),
        bench=_escaped(bench),
        options=OPTIONS,
        time_step=cmp_bench._number(TIME_STEP_S),
        stop=cmp_bench._number(steps.stop_s),
        max_step=cmp_bench._number(max_step),
        read=_escaped(control_lines(cases, steps, constants, PROBE_MARK)),
        driven=[nets[port] for port in top_cell.INPUTS],
    )


PROBE_MARK = "PROBE"  # replaced by a cap_cmim of the netlist that a run uses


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
    path.write_text(testbench(sizing, drawings, vdd, clock_hz, cases=FORMS[bench]))
    return Drawn(path, cmp_bench.deck_netlist(path, folder / "spice", CELLS))


def draw_forms(sizing: dict, folder, vdd: float | None = None) -> dict[str, Drawn]:
    """The full form and the sample form at the design's clock, and the full form at SHORT_CLOCK_HZ for the study."""
    return {
        "full": draw(sizing, folder, vdd),
        "sample": draw(sizing, folder, vdd, bench=SAMPLE_BENCH),
        "short": draw(sizing, folder, vdd, SHORT_CLOCK_HZ, SHORT_BENCH),
    }


# RUN UNDER SIGNOFF
# The corners (SIGNOFF_SEED empty) run the full form with the truth instance in the same deck. A mismatch
# sample draws every cap_cmim and MOS of each capfe instance apart, so a second instance would carry its own
# Cr - Cs. The sample form therefore runs the DUT alone and then a twin deck with the truth instance as the
# only capfe, which repeats the DUT's draws from the same seed (the probe capacitor shows it).

SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
PROBE_AGREEMENT = 1e-6  # relative, echo prints six digits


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


def probe_device(netlist: str, cell: str = top_cell.TOP_CELL) -> str:
    """The first cap_cmim on X inside CELL of NETLIST, by its instance name in lower case."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 3 and words[3] == "cap_cmim" and "X" in (words[1], words[2]):
            return words[0].lower()
    raise MeasureBenchError(f"the netlist has no cap_cmim on X inside {cell}")


def signoff_deck(design: str, environment: dict, root: Path = REPOSITORY, bench: str = BENCH) -> str:
    """The bench's deck for one run, on signoff's header and extracted cells."""
    missing = [key for key in SIGNOFF_KEYS if not environment.get(key)]
    if missing:
        raise MeasureBenchError(f"{', '.join(missing)} not set: the command runs under signoff")
    path = Path(root) / "build" / design / "spice" / f"{bench}.spice"
    try:
        deck = path.read_text()
    except OSError as error:
        raise MeasureBenchError(f"cannot read the deck {path} ({error.strerror}), run make designs first") from None
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise MeasureBenchError(f"cannot read the netlist {environment['SIGNOFF_NETLIST']} ({error.strerror})") from None
    title = deck.splitlines()[0] if deck.strip() else ""
    text = f"{title}\n.include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n{bench_body(deck)}.end\n"
    if PROBE_MARK not in text:
        raise MeasureBenchError(f"{path} has no probe line, run make designs again")
    text = text.replace(f".{PROBE_MARK}.", f".{probe_device(netlist)}.")
    return text.replace("$ROOT", str(Path(root).resolve()))


def without_truth(deck: str) -> str:
    """DECK with the truth meter, its instance and its readings removed."""
    lines = [line for line in deck.splitlines() if TRUTH not in line.lower()]
    return "\n".join(lines) + "\n"


def twin_truth(deck: str, x_reset_v: float) -> str:
    """DECK with the DUT replaced by sources: X at X_RESET_V and CMP low, so that the truth instance is the only capfe."""
    lines = deck.splitlines()
    duts = [index for index, line in enumerate(lines) if line.lower().startswith("xdut ")]
    if len(duts) != 1:
        raise MeasureBenchError(f"the deck has {len(duts)} xdut lines, expected one")
    if not math.isfinite(x_reset_v):
        raise MeasureBenchError(f"reset level of X {x_reset_v!r} is not a number")
    lines[duts[0]] = f"vtwin_x x 0 {x_reset_v:.9g}\nvtwin_cmp cmp 0 0"
    lines = [line for line in lines if not line.strip().startswith(("let probe_dut_f", 'echo "probe_dut_f'))]
    return "\n".join(lines) + "\n"


def _names(cases, truth: bool = True, dut: bool = True) -> list[str]:
    names = []
    for case in cases:
        if dut:
            names += [f"{name}_{case.name}" for name in ("code_cal", "code_meas", "flag_window", "flag_end", "done")]
        if truth:
            names.append(f"{TRUTH}_dv_{case.name}")
    if dut:
        names += ["idd_avg_ua", "t_meas_us", "x_reset_read", "probe_dut_f"]
    if truth:
        names += [f"{TRUTH}_x_op_v", f"{TRUTH}_d_op_v", f"{TRUTH}_probe_f"]
    return names + ["vdd_read"] + [f"bench_{name}" for name in CONSTANTS]


CONSTANTS = ("ct_ff", "c_trim_ff", "trim_ratio", "stray_ff", "feedback_ff")


def _positive(values: dict, name: str) -> float:
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureBenchError(f"{name} = {value!r} is not a positive number")
    return float(value)


def figures(values: dict, truth: dict, cases=CASES) -> list[str]:
    """The figures of one run, reading minus truth in fF, from the DUT's VALUES and the truth meter's TRUTH.

    A flagged reading gives no value to a figure that uses it. A truth meter that fails its own checks fails the run.
    """
    vdd = _positive(truth, "vdd_read")
    if abs(_positive(values, "vdd_read") - vdd) > 1e-6 * vdd:
        raise MeasureBenchError(f"the DUT's supply {values['vdd_read']!r} V differs from the truth run's {vdd!r} V")
    constants = {name: _positive(values, f"bench_{name}") for name in CONSTANTS}
    feedback = constants["feedback_ff"]
    for name in (f"{TRUTH}_x_op_v", f"{TRUTH}_d_op_v"):
        level = truth.get(name)
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not -0.1 <= level <= vdd + 0.1:
            raise MeasureBenchError(f"{name} = {level!r}: the truth instance's node lies outside 0 to {vdd:g} V at the operating point")
    dut_probe, truth_probe = _positive(values, "probe_dut_f"), _positive(truth, f"{TRUTH}_probe_f")
    if abs(dut_probe - truth_probe) > PROBE_AGREEMENT * dut_probe:
        raise MeasureBenchError(f"the truth instance's probe capacitor {truth_probe!r} F differs from the DUT's {dut_probe!r} F")

    codes, true = {}, {}
    for case in cases:
        codes[case.name] = sequencer.reading(values, f"_{case.name}")
        step = truth.get(f"{TRUTH}_dv_{case.name}")
        if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step):
            raise MeasureBenchError(f"{TRUTH}_dv_{case.name} = {step!r} is not a number")
        true[case.name] = -feedback * step / vdd

    lines = []
    for case in cases:
        for name in ("code_cal", "code_meas", "flag_window", "flag_end"):
            lines.append(f"{name}_{case.name} = {codes[case.name][name]}")
        lines.append(f"truth_{case.name}_ff = {true[case.name]:.6g}")

    expected = (constants["c_trim_ff"] + constants["stray_ff"]) * constants["trim_ratio"]
    trim_error = (true["trim"] - expected) / expected * 100
    lines.append(f"trim_truth_error_pct = {trim_error:.4g}")
    if abs(trim_error) > TRUTH_CHECK_PCT:
        raise MeasureBenchError(
            f"the truth of the trim, {true['trim']:.6g} fF, lies {trim_error:.3g} % from C_trim and stray times the ratio "
            f"({expected:.6g} fF), outside {TRUTH_CHECK_PCT:g} %"
        )

    def valid(name):
        return not codes[name]["flag_window"] and not codes[name]["flag_end"]

    readings = {}
    if valid("trim"):
        lsb = thesis.trim_lsb(constants["ct_ff"], codes["trim"]["code_cal"], codes["trim"]["code_meas"])
        lines.append(f"lsb_trimmed_ff = {lsb:.6g}")
        readings = {
            case.name: (codes[case.name]["code_cal"] - codes[case.name]["code_meas"]) * lsb
            for case in cases if case.mode == 0 and valid(case.name)
        }
    for case in cases:
        if case.name in readings:
            lines.append(f"reading_{case.name}_ff = {readings[case.name]:.6g}")
    for case in cases:
        if case.planted_pct and case.name in readings:
            figure = f"{case.planted_pct:g}".replace(".", "p")
            lines.append(f"dc_error_{figure}_ff = {readings[case.name] - true[case.name]:.6g}")
    if "planted0" in readings:
        lines.append(f"offset_ff = {readings['planted0'] - true['planted0']:.6g}")
        if "added500" in readings:
            lines.append(f"cp_shift_ff = {readings['added500'] - readings['planted0']:.6g}")
    lines.append(f"idd_avg_ua = {values['idd_avg_ua']:.6g}")
    lines.append(f"t_meas_us = {values['t_meas_us']:g}")
    return lines


def signoff_run(design: str, environment=None, root: Path = REPOSITORY, ngspice: str = "ngspice") -> list[str]:
    """One run of the bench under signoff: the lines that it prints."""
    environment = os.environ if environment is None else environment
    folder = Path(environment.get("SIGNOFF_DIR") or ".")
    seed = environment.get("SIGNOFF_SEED") or ""
    bench, cases, form = (SAMPLE_BENCH, SAMPLE_CASES, "sample form") if seed else (BENCH, CASES, "full form")
    # The truth instance runs in a twin deck of its own. In one deck with the DUT a run took ten times as long,
    # and under mismatch a second instance would draw a Cr - Cs of its own.
    deck = signoff_deck(design, environment, root, bench)
    reading = run_deck(without_truth(deck), folder / "measure", _names(cases, truth=False), ngspice=ngspice, guard_s=HANG_GUARD_S)
    twin = twin_truth(deck, reading.values["x_reset_read"])
    truth = run_deck(twin, folder / "truth", _names(cases, dut=False), ngspice=ngspice, guard_s=HANG_GUARD_S)
    lines = figures(reading.values, truth.values, cases)
    cost = f"{form}, {reading.seconds:.0f} s and {truth.seconds:.0f} s for the truth twin on one thread"
    corner = environment.get("SIGNOFF_CORNER", "corner not set")
    return [f"measure: {corner}, mismatch seed {seed or 'none'}, {cost}"] + lines


# STUDIES ON THE EXTRACTED BLOCK
# Outside CI: the full form at the chosen step against a ten times smaller one and at a faster clock, and the
# drift of X with nothing switching.

FINER = 10
CODE_AGREEMENT = 1
DRIFT_SETTLE_S = 1e-6  # after RST falls, before the drift window opens
PARALLEL_RUNS = 3
HANG_GUARD_S = 3 * 3600  # a whole block on one thread; catches a hung run only
READINGS = tuple(f"{name}_{case.name}" for case in CASES for name in ("code_cal", "code_meas")) + ("t_meas_us",)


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
    deck = deck.replace(f".{PROBE_MARK}.", f".{probe_device(Path(netlist).read_text())}.")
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
        for code in READINGS[:-1]:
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
