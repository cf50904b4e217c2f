import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from waitcalsizer import cmp_cell, schematic, switch_benches, switch_cell, thesis
from waitcalsizer.dac_bench import design_name, design_vdd
from waitcalsizer.errors import ToolError
from waitcalsizer.ngspice import NUMBER, run_deck
from waitcalsizer.switch_benches import Check, ratio_check

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_SIZING = REPOSITORY / "build" / "capfe90" / "sizing.json"
DEFAULT_OUT = REPOSITORY / "build" / "cmpbench"
BENCHES = ("tb_cmp_offset", "tb_cmp_ac", "tb_cmp_step")
CELLS = {
    "tb_cmp_offset": (cmp_cell.TOP_CELL,),
    "tb_cmp_ac": (cmp_cell.TOP_CELL, switch_cell.TOP_CELL),
    "tb_cmp_step": (cmp_cell.TOP_CELL, switch_cell.TOP_CELL),
}
RESULTS = {
    "tb_cmp_offset": ("cmp_offset_mv",),
    "tb_cmp_ac": (
        "cmp_phase_margin_deg", "cmp_phase_margin_cx_deg", "cmp_phase_margin_added_deg",
        "cmp_noise_uv", "cmp_noise_cx_uv", "cmp_noise_added_uv", "cmp_gain",
    ),
    "tb_cmp_step": (
        "cmp_pre_move_ratio", "cmp_pre_move_cx_mv", "cmp_pre_move_added_mv", "cmp_step_lsb",
        "cmp_null_cx_lsb", "cmp_null_added_lsb",
    ),
}
PARALLEL_RUNS = 3
LATCH_NOISE_MV = 1.85  # rms, transient noise of the latch alone with its channel noise added by hand

# TIMING
RELEASE_S = 2e-6  # RST falls
EDGE_S = 1e-9
CLOCK_EDGE_S = 5e-9

# OFFSET RAMP
# X is balanced through a bench switch while RST is high, so HOLD samples PRE at the balance. X then
# floats and is pulled down and ramped up through bench capacitors, and the ramp is read on X itself.
OPEN_BEFORE_S = 0.1e-6  # the bench switch opens before RST falls, so MH's kick does not reach X
DROP_S = 2.5e-6
OFFSET_FIRST_DECISION_S = 4e-6
OFFSET_PERIOD_S = 2e-6
OFFSET_DECISIONS = 16
OFFSET_SPAN_V = 1.2e-3  # on the bench C_X alone; the pair's input capacitance makes it about half
OFFSET_MAX_STEP_S = 100e-9

# DECISIONS
# Four copies of capfe_switch and capfe_cmp: a step up and a step down on C_X and on C_X + 500 fF.
CHARGE_S = 3e-6  # null and overdrive charges
FIRST_DECISION_S = 10e-6
STEP_S = 11e-6
MOVE_AFTER_S = 8e-6
DECISION_PERIOD_S = 9e-6
CLOCK_HIGH_S = 0.5e-6
READ_AFTER_EDGE_S = 0.9e-6
# The span covers the null of a layout that couples RST into VREF and HOLD (once past -128 LSB with 500 fF added);
# the mended layout's nulls lie within 9 LSB.
NULL_SPAN_LSB = 512  # either way
NULL_SEARCHES = 15
OVERDRIVE_LSB = 256
STEP_TOP_LSB = 2.0
STEP_SEARCHES = 7
STEP_MAX_S = 100e-9
# A floating X on kit devices keeps its charge, and the latch regenerates the right way, only with a tight
# charge tolerance: at ngspice's defaults the offset ramp read 1.2 mV off and the latch fell the wrong way.
TIGHT_OPTIONS = "reltol=1e-4 vntol=1e-8 chgtol=1e-19"

# LOOP AND NOISE
AC_START_HZ = 1e3
AC_STOP_HZ = 10e9
AC_POINTS = 40
# X floats at its reset operating point: an inductor from PRE closes the loop at DC only
DC_INDUCTOR_H = 1e12
INJECTION_F = 1e-15
SHUNT_OHM = 1e12
NOISE_START_HZ = 1e3  # slower noise is common to HOLD and PRE within a measurement
NOISE_STOP_HZ = 100e6
NOISE_POINTS = 20

# HAND CHECKS
CHANNEL_GAMMA = 2 / 3
CHARGE_GAIN_TOLERANCE = 0.15
NOISE_TOLERANCE = 0.30
NOISE_AGREEMENT = 0.02  # study against bench, same circuit
MARGIN_TOLERANCE_DEG = 5.0
NO_OVERSHOOT_MARGIN_DEG = 76.3  # damping of 1
OFFSET_AGREEMENT_MV = 0.1
OVERSHOOT_STEP_S = 1e-6
OVERSHOOT_STOP_S = 4e-6
OVERSHOOT_MAX_STEP_S = 1e-9
OVERSHOOT_STEP_OF_VDD = 1 / 3300  # 1 mV at 3.3 V
TEST_HZ = 1e3



class CmpBenchError(ToolError, RuntimeError):
    pass


# SIZING

def sizing_number(sizing: dict, *keys: str) -> float:
    try:
        return switch_benches.sizing_number(sizing, *keys)
    except switch_benches.BenchError as error:
        raise CmpBenchError(str(error)) from None


@dataclass(frozen=True)
class BenchValues:
    cx_ff: float  # bench capacitor on X: C_X of the sizing less the pair's input, which the cell carries
    cx_added_ff: float
    lsb_ff: float
    latch_noise_mv: float


def bench_values(sizing: dict) -> BenchValues:
    pair = sizing_number(sizing, "capacitance", "parts_ff", "preamp_input")
    node_x = sizing_number(sizing, "capacitance", "cx_ff")
    added = sizing_number(sizing, "capacitance", "cx_added_ff")
    if not pair < node_x < added:
        raise CmpBenchError(
            f"sizing capacitance: preamp_input {pair} fF, cx_ff {node_x} fF and cx_added_ff {added} fF must rise in that order"
        )
    return BenchValues(node_x - pair, added - pair, sizing_number(sizing, "lsb_ff"), latch_noise_mv(sizing))


def latch_noise_mv(sizing: dict) -> float:
    comparator = sizing.get("comparator")
    if not isinstance(comparator, dict) or "latch_noise_mv" not in comparator:
        return LATCH_NOISE_MV
    return sizing_number(sizing, "comparator", "latch_noise_mv")


# TESTBENCHES

def _number(value: float) -> str:
    return f"{value:.9g}"


def _femto(value_ff: float) -> str:
    return f"{value_ff:.6g}f"


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{_number(time)} {level}" for time, level in points) + ")"


SUPPLY = "\\{vdd\\}"  # escaped for xschem


def rising(at: float) -> str:
    return _pwl([(0, 0), (at, 0), (at + EDGE_S, SUPPLY)])


def falling(at: float) -> str:
    return _pwl([(0, SUPPLY), (at, SUPPLY), (at + EDGE_S, 0)])


def clock(first: float, period: float, high: float) -> str:
    return f"pulse(0 {SUPPLY} {_number(first)} {_number(CLOCK_EDGE_S)} {_number(CLOCK_EDGE_S)} {_number(high)} {_number(period)})"


CMP_PORTS = cmp_cell.PORTS
SWITCH_PORTS = switch_cell.PORTS


def _cmp_nets(tag: str, rst: str = "rst", clk: str = "clk", vref: str | None = None) -> dict:
    return {
        "VDD": "vdd", "VSS": "GND", "X": f"x{tag}", "VREF": vref or f"vref{tag}", "PRE": f"pre{tag}",
        "RST": rst, "CLK": clk, "CMP": f"cmp{tag}",
    }


def _switch_nets(tag: str, node_x: str, rst: str = "rst") -> dict:
    return {
        "VDD": "vdd", "VSS": "GND", "RST": rst, "PHI_R": "GND", "PHI_S": "GND", "X": node_x, "PRE": f"pre{tag}",
        "D": f"d{tag}", "BR": f"br{tag}", "BS": f"bs{tag}", "VREF": f"vref{tag}",
    }


def pick_lines(result: str, names, least: bool) -> str:
    """ngspice control lines that set RESULT to the least or the greatest of the vectors NAMES."""
    names = list(names)
    if not names:
        raise CmpBenchError(f"{result}: nothing to pick from")
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} {'<' if least else '>'} {result}", f"  let {result} = {name}", "end"]
    return "\n".join(lines) + "\n"


def _render(template: str, sizing: dict, vdd: float | None, sheet: schematic.Sheet, **values) -> str:
    return schematic.environment().get_template(f"{template}.sch.j2").render(
        design=design_name(sizing),
        vdd=_number(design_vdd(sizing) if vdd is None else vdd),
        cells=sheet.cells,
        parts=sheet.parts,
        switches=sheet.switches,
        **values,
    )


def offset_testbench(sizing: dict, drawings: Path, vdd: float | None = None) -> str:
    """tb_cmp_offset: capfe_cmp alone, balanced, then a slow ramp on X against VREF at VDD/2."""
    values = bench_values(sizing)
    sheet = schematic.Sheet(drawings)
    sheet.cell(cmp_cell.TOP_CELL, CMP_PORTS, "xdut", 0, 0, _cmp_nets("", vref="vref") | {"X": "x", "PRE": "pre", "CMP": "cmp"})
    stop = OFFSET_FIRST_DECISION_S + OFFSET_DECISIONS * OFFSET_PERIOD_S
    ramp_start = OFFSET_FIRST_DECISION_S - OFFSET_PERIOD_S / 2
    supply = design_vdd(sizing) if vdd is None else vdd
    drop_ff = values.cx_ff * OFFSET_SPAN_V / 2 / supply
    sources = [
        ("VDD", "vdd", SUPPLY),
        ("VREF", "vref", "\\{vdd/2\\}"),
        ("VCLOSE", "close", falling(RELEASE_S - OPEN_BEFORE_S)),
        ("VRST", "rst", falling(RELEASE_S)),
        ("VCLK", "clk", clock(OFFSET_FIRST_DECISION_S, OFFSET_PERIOD_S, OFFSET_PERIOD_S / 2)),
        ("VDROP", "drop", falling(DROP_S)),
        ("VRAMP", "ramp", _pwl([(0, 0), (ramp_start, 0), (stop, SUPPLY)])),
    ]
    for index, (name, net, value) in enumerate(sources):
        sheet.part("vsource.sym", name, value, -600 + 140 * index, 400, net, "GND")
    sheet.part("capa.sym", "CX", _femto(values.cx_ff), 400, 0, "x", "GND")
    sheet.part("capa.sym", "CDROP", _femto(drop_ff), 520, 0, "x", "drop")
    sheet.part("capa.sym", "CRAMP", _femto(2 * drop_ff), 640, 0, "x", "ramp")
    sheet.switch("SBAL", "balance", 800, 0, "x", "pre", "close")
    return _render(
        "tb_cmp_offset",
        sizing,
        vdd,
        sheet,
        cx_ff=f"{values.cx_ff:.1f}",
        options=TIGHT_OPTIONS,
        stop=_number(stop),
        max_step=_number(OFFSET_MAX_STEP_S),
        first=_number(OFFSET_FIRST_DECISION_S),
        period=_number(OFFSET_PERIOD_S),
        after_first=_number(OFFSET_FIRST_DECISION_S + OFFSET_PERIOD_S / 2),
        supply_at=_number(RELEASE_S / 2),
    )


COPIES = (("cx", "cx_ff"), ("added", "cx_added_ff"))


def ac_testbench(sizing: dict, drawings: Path, vdd: float | None = None) -> str:
    """tb_cmp_ac: the reset loop through S3 and the preamplifier's noise, each on C_X and C_X + 500 fF."""
    values = bench_values(sizing)
    sheet = schematic.Sheet(drawings)
    sheet.part("vsource.sym", "VDD", SUPPLY, -600, 0, "vdd", "GND")
    sheet.part("vsource.sym", "VRST", SUPPLY, -600, 200, "rst", "GND")
    sheet.part("vsource.sym", "VREF", "\\{vdd/2\\}", -600, 400, "vref", "GND")
    for row, (tag, key) in enumerate(COPIES):
        cx = _femto(getattr(values, key))
        y = 600 * row
        loop, noise = f"_l{tag}", f"_n{tag}"
        sheet.cell(switch_cell.TOP_CELL, SWITCH_PORTS, f"xs{loop}", 0, y, _switch_nets(loop, f"xs{loop}"))
        sheet.cell(cmp_cell.TOP_CELL, CMP_PORTS, f"xdut{loop}", 400, y, _cmp_nets(loop, clk="GND"))
        sheet.part("capa.sym", f"CX{loop}", cx, 200, y + 200, f"xs{loop}", "GND")
        sheet.part("vsource.sym", f"VI{loop}", "dc 0 ac 1", 320, y + 200, f"xs{loop}", f"x{loop}")
        sheet.part("isource.sym", f"II{loop}", "dc 0 ac 0", 440, y + 200, "GND", f"x{loop}")

        sheet.cell(cmp_cell.TOP_CELL, CMP_PORTS, f"xdut{noise}", 1000, y, _cmp_nets(noise, rst="GND", clk="GND", vref="vref"))
        sheet.part("capa.sym", f"CX{noise}", cx, 1200, y + 200, f"x{noise}", "GND")
        sheet.part("ind.sym", f"LDC{noise}", _number(DC_INDUCTOR_H), 1320, y + 200, f"pre{noise}", f"x{noise}")
        sheet.part("capa.sym", f"CIN{noise}", _femto(INJECTION_F * 1e15), 1440, y + 200, f"in{noise}", f"x{noise}")
        sheet.part("vsource.sym", f"VIN{noise}", "dc 0 ac 1", 1560, y + 200, f"in{noise}", "GND")
    return _render(
        "tb_cmp_ac",
        sizing,
        vdd,
        sheet,
        cx_ff=f"{values.cx_ff:.1f}",
        cx_added_ff=f"{values.cx_added_ff:.1f}",
        start=_number(AC_START_HZ),
        stop=_number(AC_STOP_HZ),
        points=AC_POINTS,
        noise_start=_number(NOISE_START_HZ),
        noise_stop=_number(NOISE_STOP_HZ),
        noise_points=NOISE_POINTS,
        rshunt=_number(SHUNT_OHM),
        copies=[tag for tag, _ in COPIES],
        pick_margin=pick_lines("least_margin", [f"margin_{tag}" for tag, _ in COPIES], least=True),
        pick_noise=pick_lines("most_noise", [f"noise_{tag}" for tag, _ in COPIES], least=False),
    )


STEP_COPIES = tuple((f"{tag}_{direction}", key, direction) for tag, key in COPIES for direction in ("up", "down"))


def step_testbench(sizing: dict, drawings: Path, vdd: float | None = None) -> str:
    """tb_cmp_step: PRE's move after half an LSB, and the least step resolved after an overdrive the other way."""
    values = bench_values(sizing)
    sheet = schematic.Sheet(drawings)
    second = FIRST_DECISION_S + DECISION_PERIOD_S
    sources = [
        ("VDD", "vdd", SUPPLY),
        ("VRST", "rst", falling(RELEASE_S)),
        ("VCLK", "clk", clock(FIRST_DECISION_S, DECISION_PERIOD_S, CLOCK_HIGH_S)),
        ("VCHARGEUP", "charge_up", rising(CHARGE_S)),
        ("VCHARGEDOWN", "charge_down", falling(CHARGE_S)),
        ("VSTEPUP", "step_up", rising(STEP_S)),
        ("VSTEPDOWN", "step_down", falling(STEP_S)),
    ]
    for index, (name, net, value) in enumerate(sources):
        sheet.part("vsource.sym", name, value, -600 + 140 * index, -400, net, "GND")
    null_ff = _femto(NULL_SPAN_LSB * values.lsb_ff)
    for row, (tag, key, direction) in enumerate(STEP_COPIES):
        y = 500 * row
        other = "down" if direction == "up" else "up"
        suffix = f"_{tag}"
        sheet.cell(switch_cell.TOP_CELL, SWITCH_PORTS, f"xs{suffix}", 0, y, _switch_nets(suffix, f"x{suffix}"))
        sheet.cell(cmp_cell.TOP_CELL, CMP_PORTS, f"xdut{suffix}", 400, y, _cmp_nets(suffix))
        sheet.part("capa.sym", f"CX{suffix}", _femto(getattr(values, key)), 700, y, f"x{suffix}", "GND")
        sheet.part("capa.sym", f"CNU{suffix}", null_ff, 820, y, f"x{suffix}", "charge_up")
        sheet.part("capa.sym", f"CND{suffix}", null_ff, 940, y, f"x{suffix}", "charge_down")
        sheet.part("capa.sym", f"CO{suffix}", "0", 1060, y, f"x{suffix}", f"charge_{other}")
        sheet.part("capa.sym", f"CS{suffix}", "0", 1180, y, f"x{suffix}", f"step_{direction}")
    return _render(
        "tb_cmp_step",
        sizing,
        vdd,
        sheet,
        cx_ff=f"{values.cx_ff:.1f}",
        cx_added_ff=f"{values.cx_added_ff:.1f}",
        lsb_ff=f"{values.lsb_ff:.6g}",
        latch_noise_mv=f"{values.latch_noise_mv:.4g}",
        options=TIGHT_OPTIONS,
        copies=[{"tag": tag, "up": direction == "up"} for tag, _, direction in STEP_COPIES],
        groups=[tag for tag, _ in COPIES],
        null_span=NULL_SPAN_LSB,
        null_searches=NULL_SEARCHES,
        overdrive=OVERDRIVE_LSB,
        step_top=_number(STEP_TOP_LSB),
        step_searches=STEP_SEARCHES,
        first_read=_number(FIRST_DECISION_S + READ_AFTER_EDGE_S),
        second_read=_number(second + READ_AFTER_EDGE_S),
        first_stop=_number(FIRST_DECISION_S + 1e-6),
        second_stop=_number(second + 1e-6),
        move_from=_number(STEP_S),
        move_to=_number(STEP_S + MOVE_AFTER_S),
        max_step=_number(STEP_MAX_S),
        pick_move=pick_lines("least_move", [f"move_{tag}" for tag, _ in COPIES], least=True),
        pick_step=pick_lines("most_step", [f"step_{tag}" for tag, _, _ in STEP_COPIES], least=False),
    )


WRITERS = {"tb_cmp_offset": offset_testbench, "tb_cmp_ac": ac_testbench, "tb_cmp_step": step_testbench}


def deck_netlist(testbench_path: Path, out_dir: Path, cells) -> Path:
    output = schematic.netlist(testbench_path, out_dir, testbench=True)
    text = output.read_text()
    for cell in cells:
        if f".subckt {cell} " not in text:
            raise CmpBenchError(f"xschem wrote no {cell} into {output}")
    return output


@dataclass(frozen=True)
class Drawn:
    testbenches: dict  # bench: xschem testbench
    decks: dict  # bench: ngspice deck


def draw(sizing: dict, folder, vdd: float | None = None, benches=BENCHES) -> Drawn:
    """The comparator's testbenches in FOLDER/xschem beside capfe_cmp and capfe_switch, their decks in FOLDER/spice."""
    folder = Path(folder)
    drawings, spice = folder / "xschem", folder / "spice"
    for cell in (cmp_cell.TOP_CELL, switch_cell.TOP_CELL):
        for view in ("sch", "sym"):
            if not (drawings / f"{cell}.{view}").is_file():
                raise CmpBenchError(f"{drawings / cell}.{view} is missing, draw the cells first")
    testbenches, decks = {}, {}
    for bench in benches:
        path = drawings / f"{bench}.sch"
        path.write_text(WRITERS[bench](sizing, drawings, vdd))
        testbenches[bench] = path
        decks[bench] = deck_netlist(path, spice, CELLS[bench])
    return Drawn(testbenches, decks)


# DECKS AT A CORNER

def corner_deck(deck: str, corner: str) -> str:
    """DECK at one of the project's corners: its models, temperature and supply, as signoff would set them."""
    setting = switch_benches.bench_corner(corner)
    replaced = {
        r"(?m)^\.lib cornerMOShv\.lib \S+$": f".lib cornerMOShv.lib {setting.process}",
        r"(?m)^\.lib cornerCAP\.lib \S+$": f".lib cornerCAP.lib {setting.cap}",
        r"(?m)^\.param vdd=\S+$": f".param vdd={_number(setting.vdd_v)}\n.temp {_number(setting.temperature_c)}",
    }
    for pattern, line in replaced.items():
        deck, count = re.subn(pattern, line, deck)
        if count != 1:
            raise CmpBenchError(f"the deck has {count} lines like {pattern!r}, expected one")
    return deck


def run_bench(deck: Path, bench: str, corner: str, folder) -> dict:
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CmpBenchError(f"cannot read the deck {deck} ({error.strerror})") from None
    result = run_deck(corner_deck(text, corner), folder, RESULTS[bench])
    return result.values | {"run_s": result.seconds}


def run_all(decks: dict, corners, folder) -> dict:
    """Every bench at every corner, three runs at a time: {(bench, corner): figures}."""
    jobs = [(bench, corner) for bench in decks for corner in corners]
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = pool.map(lambda job: run_bench(decks[job[0]], job[0], job[1], Path(folder) / f"{job[0]}_{job[1]}"), jobs)
        return dict(zip(jobs, runs))


# STUDY DECKS

def cells_of(deck: str, cells) -> str:
    """The .subckt blocks and model lines of a deck, for a study deck of its own."""
    lines = deck.splitlines()
    kept, inside = [], False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt "):
            inside = True
        if inside or lowered.startswith((".lib ", ".param vdd=")):
            kept.append(line)
        if lowered.startswith(".ends"):
            inside = False
    if inside:
        raise CmpBenchError("the deck ends inside a .subckt")
    for cell in cells:
        if not any(line.lower().startswith(f".subckt {cell} ") for line in kept):
            raise CmpBenchError(f"the deck holds no .subckt {cell}")
    return "\n".join(kept) + "\n"


def study_deck(deck: str, title: str, body: str, control: str, corner: str, cells=(cmp_cell.TOP_CELL,)) -> str:
    text = f"* {title}\n{cells_of(deck, cells)}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"
    return corner_deck(text, corner)


def _ports(cell: str, nets: dict, ports) -> str:
    return " ".join(nets[port] for port in ports)


def charge_gain_deck(deck: str, cx_ff: float, corner: str) -> str:
    """X floating at its reset point: the gain to PRE, X's own capacitance and the share of PRE that X sees.

    A current into X with PRE held by a large capacitor gives X's capacitance, and a current into PRE gives
    the part of PRE's move that comes back onto X. The run ends with every noise source at PRE.
    """
    nets = _cmp_nets("", rst="0", clk="0", vref="vref") | {"X": "x", "PRE": "pre", "CMP": "cmp", "VSS": "0"}
    body = f"""VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd/2}}
.options rshunt={_number(SHUNT_OHM)}
CX x 0 {_femto(cx_ff)}
LDC pre x {_number(DC_INDUCTOR_H)}
VIN in 0 dc 0 ac 1
CIN in x {_femto(INJECTION_F * 1e15)}
IX 0 x dc 0 ac 0
IPRE 0 pre dc 0 ac 0
CHOLD pre 0 1e-18
XDUT {_ports(cmp_cell.TOP_CELL, nets, CMP_PORTS)} {cmp_cell.TOP_CELL}"""
    control = f"""op
let gm_pair = @n.xdut.xm2.nsg13_hv_nmos[gm]
let gm_mirror = @n.xdut.xmp2.nsg13_hv_pmos[gm]
echo "gm_pair = $&gm_pair"
echo "gm_mirror = $&gm_mirror"
ac lin 1 {_number(TEST_HZ)} {_number(TEST_HZ)}
let gain = mag(v(pre) / v(x))
echo "gain = $&gain"
ac dec {NOISE_POINTS} {_number(NOISE_START_HZ / 10)} {_number(NOISE_STOP_HZ * 10)}
let gain_curve = mag(v(pre) / v(x))
meas ac pole_hz WHEN gain_curve={_number(1 / math.sqrt(2))}*gain_curve[0] FALL=1
alter vin acmag = 0
alter ipre acmag = 1
ac lin 1 {_number(TEST_HZ)} {_number(TEST_HZ)}
let back = mag(v(x) / v(pre))
echo "back = $&back"
alter ipre acmag = 0
alter ix acmag = 1
alter chold = 1
ac lin 1 {_number(TEST_HZ)} {_number(TEST_HZ)}
let node_f = 1 / (2 * pi * {_number(TEST_HZ)} * mag(v(x)))
echo "node_f = $&node_f"
alter chold = 1e-18
alter ix acmag = 0
alter vin acmag = 1
noise v(pre) vin dec {NOISE_POINTS} {_number(NOISE_START_HZ)} {_number(NOISE_STOP_HZ)} 1
print all"""
    return study_deck(deck, "capfe_cmp with X floating: gain, capacitance at X and noise sources", body, control, corner)


def overshoot_deck(deck: str, cx_ff: float, corner: str) -> str:
    """The reset loop as a follower: X after a small step of VREF."""
    cmp_nets = _cmp_nets("", clk="0", vref="vstep") | {"X": "x", "PRE": "pre", "CMP": "cmp", "VSS": "0"}
    switch_nets = _switch_nets("", "x") | {"VSS": "0", "PHI_R": "0", "PHI_S": "0", "PRE": "pre", "VREF": "vcm_held"}
    step = OVERSHOOT_STEP_S
    body = f"""VDD vdd 0 {{vdd}}
VRST rst 0 {{vdd}}
VSTEP vstep 0 pwl(0 {{vdd/2}} {_number(step)} {{vdd/2}} {_number(step + EDGE_S)} {{vdd/2 + vdd*{_number(OVERSHOOT_STEP_OF_VDD)}}})
CX x 0 {_femto(cx_ff)}
XS {_ports(switch_cell.TOP_CELL, switch_nets, SWITCH_PORTS)} {switch_cell.TOP_CELL}
XDUT {_ports(cmp_cell.TOP_CELL, cmp_nets, CMP_PORTS)} {cmp_cell.TOP_CELL}"""
    control = f"""tran {_number(OVERSHOOT_MAX_STEP_S / 5)} {_number(OVERSHOOT_STOP_S)} 0 {_number(OVERSHOOT_MAX_STEP_S)}
meas tran before FIND v(x) AT={_number(step * 0.99)}
meas tran final FIND v(x) AT={_number(OVERSHOOT_STOP_S)}
meas tran peak MAX v(x) FROM={_number(step)} TO={_number(OVERSHOOT_STOP_S)}
let overshoot = (peak - final) / (final - before)
echo "overshoot = $&overshoot\""""
    return study_deck(
        deck, "capfe_cmp reset loop as a follower of a VREF step", body, control, corner, (cmp_cell.TOP_CELL, switch_cell.TOP_CELL)
    )


def balance_deck(deck: str, corner: str) -> str:
    """capfe_cmp with PRE tied to X and VREF at VDD/2: X - VREF at the balance, in mV."""
    nets = _cmp_nets("", rst="0", clk="0", vref="vref") | {"X": "x", "PRE": "x", "CMP": "cmp", "VSS": "0"}
    body = f"""VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd/2}}
.options rshunt={_number(SHUNT_OHM)}
XDUT {_ports(cmp_cell.TOP_CELL, nets, CMP_PORTS)} {cmp_cell.TOP_CELL}"""
    control = """op
let balance_mv = (v(x) - v(vref)) * 1e3
echo "balance_mv = $&balance_mv\""""
    return study_deck(deck, "capfe_cmp balanced with PRE on X", body, control, corner)


# HAND VALUES

def charge_gain_hand(gain: float, node_f: float, back: float) -> float:
    """dV(PRE)/dQ(X) in V/C from A / (C_X + (1 + A) C_gd), with C_gd from the share of PRE that reaches X."""
    for name, value in (("gain", gain), ("node_f", node_f), ("back", back)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CmpBenchError(f"{name} = {value!r} is not a positive number")
    if back >= 1:
        raise CmpBenchError(f"back = {back} would move X by as much as PRE")
    feedback_f = back * node_f / (1 - back)
    return gain / (node_f + (1 + gain) * feedback_f)


def local_loop_gain(gain: float, node_f: float, back: float) -> float:
    feedback_f = back * node_f / (1 - back)
    return gain * feedback_f / (node_f + feedback_f)


def pair_noise_hand_v(gm_pair: float, gm_mirror: float, pole_hz: float, loop: float, kelvin: float) -> float:
    """Channel noise of the pair and the mirror referred to X, in the bandwidth of PRE's pole.

    The pole moves up by 1 + loop where PRE feeds back onto X, and the noise at PRE comes down by as much.
    """
    for name, value in (("gm_pair", gm_pair), ("gm_mirror", gm_mirror), ("pole_hz", pole_hz), ("kelvin", kelvin)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CmpBenchError(f"{name} = {value!r} is not a positive number")
    if not loop >= 0:
        raise CmpBenchError(f"loop = {loop!r} is not a loop gain")
    density = 4 * thesis.BOLTZMANN * kelvin * CHANNEL_GAMMA * 2 / gm_pair * (1 + gm_mirror / gm_pair)
    bandwidth = pole_hz * (math.atan(NOISE_STOP_HZ / pole_hz) - math.atan(NOISE_START_HZ / pole_hz))
    return math.sqrt(density * bandwidth / (1 + loop))


def margin_from_overshoot(overshoot: float) -> float:
    """Phase margin in degrees of a two-pole loop whose follower overshoots by OVERSHOOT (a fraction)."""
    if isinstance(overshoot, bool) or not isinstance(overshoot, (int, float)) or not math.isfinite(overshoot):
        raise CmpBenchError(f"overshoot = {overshoot!r} is not a number")
    if not 0 < overshoot < 1:
        raise CmpBenchError(f"overshoot = {overshoot} is outside 0 to 1, so it sets no damping")
    log = -math.log(overshoot)
    damping = log / math.sqrt(math.pi**2 + log**2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)))


# NOISE SOURCES

NOISE_LINE = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")


def noise_sources(text: str) -> tuple[float, dict[str, float]]:
    """onoise_total and every leaf source of noise2 (a PSP device's own total is left out), in V."""
    total, sources = None, {}
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = NOISE_LINE.match(line.strip())
        if match is None or not re.fullmatch(NUMBER, match.group(2)):
            raise CmpBenchError(f"unparsed noise line {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise CmpBenchError(f"noise line {line.strip()!r} is not a noise")
        if match.group(1) is None:
            if total is not None:
                raise CmpBenchError("onoise_total is printed twice")
            total = value
        else:
            sources[match.group(1)] = math.hypot(sources.get(match.group(1), 0.0), value)
    if total is None or not total > 0:
        raise CmpBenchError("onoise_total is missing or zero")
    names = set(sources)
    leaves = {name: value for name, value in sources.items() if not any(other.startswith(name + "_") for other in names)}
    return total, leaves


def channel_noise_v(leaves: dict, devices) -> float:
    """Channel thermal noise of DEVICES (instance names in the cell) at the output, summed in power."""
    picked = [value for name, value in leaves.items() for device in devices if re.fullmatch(rf"n\.xdut\.x{device}\.nsg13_hv_[np]mos_idid", name)]
    if len(picked) != len(devices):
        raise CmpBenchError(f"found {len(picked)} channel noise sources of {', '.join(devices)}, expected {len(devices)}")
    return math.sqrt(sum(value**2 for value in picked))


PAIR_DEVICES = ("m1", "m2", "mp1", "mp2")


def _values(text: str, names) -> dict:
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CmpBenchError(f"the study printed no {', '.join(missing)}")
    return found


# STUDIES

@dataclass(frozen=True)
class SmallSignal:
    gain: float
    node_f: float
    back: float
    pole_hz: float
    gm_pair: float
    gm_mirror: float
    noise_v: float  # referred to X
    pair_noise_v: float  # channel noise of pair and mirror referred to X

    @property
    def charge_gain(self) -> float:
        return charge_gain_hand(self.gain, self.node_f, self.back)

    @property
    def loop(self) -> float:
        return local_loop_gain(self.gain, self.node_f, self.back)


def small_signal_study(deck_text: str, cx_ff: float, corner: str, folder) -> SmallSignal:
    run = run_deck(charge_gain_deck(deck_text, cx_ff, corner), folder)
    found = _values(run.output, ("gm_pair", "gm_mirror", "gain", "pole_hz", "back", "node_f"))
    total, leaves = noise_sources(run.output)
    gain = found["gain"]
    return SmallSignal(
        gain, found["node_f"], found["back"], found["pole_hz"], found["gm_pair"], found["gm_mirror"],
        total / gain, channel_noise_v(leaves, PAIR_DEVICES) / gain,
    )


def overshoot_study(deck_text: str, cx_ff: float, corner: str, folder) -> float:
    run = run_deck(overshoot_deck(deck_text, cx_ff, corner), folder, ("overshoot",))
    return run.values["overshoot"]


def balance_study(deck_text: str, corner: str, folder) -> float:
    return run_deck(balance_deck(deck_text, corner), folder, ("balance_mv",)).values["balance_mv"]


def _figure(values: dict, name: str) -> float:
    if name not in values:
        raise CmpBenchError(f"no {name} among the results")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CmpBenchError(f"{name} = {value!r} is not a finite number")
    return float(value)


def charge_gain_check(name: str, move_mv: float, study: SmallSignal, lsb_ff: float, vdd: float) -> Check:
    """PRE's move after half an LSB, as charge gain, against A / (C_X + (1 + A) C_gd)."""
    charge = 0.5 * lsb_ff * 1e-15 * vdd
    return ratio_check(name, move_mv * 1e-3 / charge, study.charge_gain, CHARGE_GAIN_TOLERANCE)


def pair_noise_check(name: str, study: SmallSignal, kelvin: float) -> Check:
    hand = pair_noise_hand_v(study.gm_pair, study.gm_mirror, study.pole_hz, study.loop, kelvin)
    return ratio_check(name, study.pair_noise_v * 1e6, hand * 1e6, NOISE_TOLERANCE)


def noise_agreement_check(name: str, bench_uv: float, study: SmallSignal) -> Check:
    return ratio_check(name, bench_uv, study.noise_v * 1e6, NOISE_AGREEMENT)


def margin_check(name: str, margin_deg: float, overshoot: float) -> Check:
    """The loop-gain margin against the one a two-pole loop with the follower's overshoot would have."""
    if isinstance(margin_deg, bool) or not isinstance(margin_deg, (int, float)) or not math.isfinite(margin_deg):
        raise CmpBenchError(f"{name}: margin {margin_deg!r} is not a number")
    if isinstance(overshoot, (int, float)) and not isinstance(overshoot, bool) and math.isfinite(overshoot) and overshoot <= 0:
        return Check(name, margin_deg, NO_OVERSHOOT_MARGIN_DEG, NO_OVERSHOOT_MARGIN_DEG - MARGIN_TOLERANCE_DEG, 180.0)
    return switch_benches.offset_check(name, margin_deg, margin_from_overshoot(overshoot), MARGIN_TOLERANCE_DEG)


def raw_offset_check(name: str, offset_mv: float, balance_mv: float) -> Check:
    """The ramp's raw offset against X - VREF at the DC balance, which leaves out only the latch's share."""
    return switch_benches.offset_check(name, offset_mv, balance_mv, OFFSET_AGREEMENT_MV)


def hand_checks(sizing: dict, decks: dict, folder, corner: str = "tt") -> tuple[dict, list[Check]]:
    """Each kind of figure of the comparator's benches once against a hand value or a second simulation."""
    folder = Path(folder)
    values = bench_values(sizing)
    setting = switch_benches.bench_corner(corner)
    texts = {}
    for bench, deck in decks.items():
        try:
            texts[bench] = Path(deck).read_text()
        except OSError as error:
            raise CmpBenchError(f"cannot read the deck {deck} ({error.strerror})") from None
    jobs = {
        bench: lambda bench=bench: run_bench(decks[bench], bench, corner, folder / bench) for bench in BENCHES
    }
    jobs["balance"] = lambda: balance_study(texts["tb_cmp_offset"], corner, folder / "balance")
    for tag, key in COPIES:
        cx = getattr(values, key)
        jobs[f"small_{tag}"] = lambda cx=cx, tag=tag: small_signal_study(texts["tb_cmp_ac"], cx, corner, folder / f"small_{tag}")
        jobs[f"overshoot_{tag}"] = lambda cx=cx, tag=tag: overshoot_study(texts["tb_cmp_ac"], cx, corner, folder / f"overshoot_{tag}")
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    ac, step = results["tb_cmp_ac"], results["tb_cmp_step"]
    checks = [raw_offset_check("offset", _figure(results["tb_cmp_offset"], "cmp_offset_mv"), results["balance"])]
    for tag, _ in COPIES:
        small = results[f"small_{tag}"]
        checks.append(charge_gain_check(f"charge_gain_{tag}", _figure(step, f"cmp_pre_move_{tag}_mv"), small, values.lsb_ff, setting.vdd_v))
        checks.append(noise_agreement_check(f"noise_{tag}", _figure(ac, f"cmp_noise_{tag}_uv"), small))
        checks.append(pair_noise_check(f"pair_noise_{tag}", small, setting.kelvin))
        checks.append(margin_check(f"phase_margin_{tag}", _figure(ac, f"cmp_phase_margin_{tag}_deg"), results[f"overshoot_{tag}"]))
    return results, checks


# COMMAND LINE


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.cmp_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    draw_command = commands.add_parser("draw", help="write the comparator's testbenches and their decks")
    run_command = commands.add_parser("run", help="draw, then run every bench at the corners")
    check_command = commands.add_parser("checks", help="draw, then set each kind of own figure against a hand value at tt")
    for command in (draw_command, run_command, check_command):
        command.add_argument("--sizing", type=Path, default=DEFAULT_SIZING)
        command.add_argument("--cells", type=Path, help="folder with capfe_cmp and capfe_switch drawn (default: beside the sizing)")
        command.add_argument("--out", type=Path, help="folder of the decks and runs (default build/cmpbench/DESIGN)")
    run_command.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args(argv)

    try:
        sizing = switch_benches.load_sizing(arguments.sizing)
        out = arguments.out or DEFAULT_OUT / design_name(sizing)
        folder = _drawing_folder(arguments.cells or arguments.sizing.parent / "xschem", out)
        drawn = draw(sizing, folder)
        lines, checks = [], []
        if arguments.command == "run":
            runs = run_all(drawn.decks, arguments.corners.split(","), out / "run")
            lines = [(f"{bench}.{corner}.{name}", value) for (bench, corner), values in runs.items() for name, value in values.items()]
        elif arguments.command == "checks":
            _, checks = hand_checks(sizing, drawn.decks, out / "checks")
        for bench, deck in drawn.decks.items():
            print(f"cmp_bench: {bench} deck {deck}", file=sys.stderr)
    except ToolError as error:
        print(f"cmp_bench: {error}", file=sys.stderr)
        return 2

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 1 if switch_benches.print_checks(checks, "cmp_bench") else 0


def _drawing_folder(cells: Path, out: Path) -> Path:
    """OUT with copies of the drawn cells in OUT/xschem, so that the testbenches sit beside them."""
    drawings = out / "xschem"
    drawings.mkdir(parents=True, exist_ok=True)
    for cell in (cmp_cell.TOP_CELL, switch_cell.TOP_CELL):
        for suffix in (".sch", ".sym"):
            source = cells / f"{cell}{suffix}"
            if source.is_file():
                (drawings / source.name).write_text(source.read_text())
            elif suffix == ".sch" or cell == cmp_cell.TOP_CELL:
                raise CmpBenchError(f"{source} is missing, draw the cells first")
    return out


if __name__ == "__main__":
    sys.exit(main())
