import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import NamedTuple

from scipy import constants

from waitcalsizer import kit, thesis
from waitcalsizer.ngspice import NUMBER, RunError, render, run_deck
from waitcalsizer.errors import ToolError

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH_DIR = REPOSITORY / "benches" / "switch"
DEFAULT_BUILD = REPOSITORY / "build" / "switch"
GENERATOR = "waitcalsizer.switch, operating points of the kit's sg13_hv_nmos model in ngspice"

DEVICE = "sg13_hv_nmos"
KIT_PREFIX = "nmosHV"
OP_QUANTITIES = ("vth", "gds", "cgsol", "cjs", "lp_tox", "lp_epsrox", "vds", "vsb")
INJECTION_RESULTS = ("vx_before_v", "step_v", "drift_v", "charge_c")

NODE_X_F = 300e-15  # top node X without the added 500 fF
WIDE_FACTOR = 8
BIAS_TOLERANCE_V = 1e-3

# INJECTION TIMING
EDGE_DELAY_S = 10e-9
EDGE_FALL_S = 1e-9
SETTLE_S = 30e-9
STOP_S = 100e-9
TIME_STEP_S = 5e-12
SETTLED_SHARE = 0.01  # drift of X after the step allowed as a share of the step

# simulated charge over equation 4.1 with an even channel split
RATIO_LOW = 0.6
RATIO_HIGH = 1.6

FACT_FIELDS = ("threshold_v", "cox_f_per_m2", "overlap_f_per_m", "junction_f_per_m", "resistance_ohm_sq")
CORNER_FIELDS = ("process", "vdd_v", "temperature_c", *FACT_FIELDS)


class FactsError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section of cornerMOShv.lib
    vdd_v: float
    temperature_c: float


CORNERS = {
    setting.name: setting
    for setting in (
        Corner("tt", "mos_tt", 3.3, 27.0),
        Corner("ss_cold", "mos_ss", 2.97, -40.0),
        Corner("ff_hot", "mos_ff", 3.63, 125.0),
        Corner("ff_hot_low", "mos_ff", 2.97, 125.0),
        Corner("ss_cold_high", "mos_ss", 3.63, -40.0),
    )
}
INJECTION_CORNERS = ("tt", "ff_hot")


@dataclass(frozen=True)
class SwitchFacts:
    corner: str
    process: str
    vdd_v: float
    temperature_c: float
    threshold_v: float  # source and drain at VDD/2, body at 0
    cox_f_per_m2: float
    overlap_f_per_m: float  # gate to source, per drawn width
    junction_f_per_m: float  # source to body at VDD/2 reverse bias, per drawn width
    resistance_ohm_sq: float  # gate at VDD, channel at VDD/2, VDS near 0
    min_width_um: float
    min_length_um: float

    @property
    def gate_source_v(self) -> float:
        return self.vdd_v - self.vdd_v / 2.0


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise FactsError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


# KIT MINIMUMS

def _kit_um(name: str) -> float:
    text = str(kit.rule(name))
    if not re.fullmatch(NUMBER + "u", text):
        raise FactsError(f"kit rule {name} is {text!r}, expected a length in um such as '0.45u'")
    value = float(text[:-1])
    if not value > 0.0:
        raise FactsError(f"kit rule {name} is {text!r}, expected a length above zero")
    return value


def min_width_um() -> float:
    return _kit_um(f"{KIT_PREFIX}_minW")


def min_length_um() -> float:
    return _kit_um(f"{KIT_PREFIX}_minL")


# DECKS

def _number(value: float) -> str:
    return f"{value:.9g}"


def _device_values(setting: Corner, width_um: float, length_um: float) -> dict:
    """What both decks take of the corner and the device."""
    return {
        "corner": setting.name,
        "process": setting.process,
        "vdd": _number(setting.vdd_v),
        "channel": _number(setting.vdd_v / 2.0),
        "temperature": _number(setting.temperature_c),
        "width": _number(width_um),
        "length": _number(length_um),
    }


def facts_deck(setting: Corner, width_um: float, length_um: float) -> str:
    return render(BENCH_DIR, "facts.cir", **_device_values(setting, width_um, length_um), quantities=OP_QUANTITIES)


def injection_deck(setting: Corner, width_um: float, length_um: float, node_f: float) -> str:
    after = EDGE_DELAY_S + EDGE_FALL_S + SETTLE_S
    return render(
        BENCH_DIR,
        "injection.cir",
        **_device_values(setting, width_um, length_um),
        cx=_number(node_f),
        delay=_number(EDGE_DELAY_S),
        fall=_number(EDGE_FALL_S),
        before=_number(EDGE_DELAY_S * 0.9),
        after=_number(after),
        stop=_number(STOP_S),
        time_step=_number(TIME_STEP_S),
    )


# SWITCH FACTS

def read_facts(values: dict, setting: Corner, width_um: float, length_um: float, minimum=None) -> SwitchFacts:
    """Switch facts from the operating-point values of the reference device."""
    missing = [name for name in OP_QUANTITIES if name not in values]
    if missing:
        raise RunError(f"operating point of {setting.name} lacks {', '.join(missing)}")
    if abs(values["vds"]) > BIAS_TOLERANCE_V or abs(values["vsb"] - setting.vdd_v / 2.0) > BIAS_TOLERANCE_V:
        raise RunError(
            f"operating point of {setting.name} has VDS {values['vds']} V and VSB {values['vsb']} V, "
            f"expected 0 and {setting.vdd_v / 2.0:g}"
        )
    for name in ("gds", "cgsol", "cjs", "lp_tox", "lp_epsrox"):
        if not values[name] > 0.0:
            raise RunError(f"operating point of {setting.name} gives {name} = {values[name]}, expected above zero")
    threshold = values["vth"]
    if not 0.0 < threshold < setting.vdd_v / 2.0:
        raise RunError(f"threshold {threshold} V at {setting.name} is outside 0 to VDD/2 ({setting.vdd_v / 2.0:g} V)")

    # Cox is the oxide value of the op's local parameters, which follow the corner's toxo. Splitting
    # Cgg at two lengths gives a negative overlap at the kit's shortest L instead, because the model's
    # intrinsic gate capacitance per area falls from 3.9 to 2.4 fF/um2 between L = 2 and 0.45 um at tt.
    # The overlap is read with the switch on, where it is largest, and every per-width value is taken
    # at the drawn width of the reference device.
    width_m = width_um * 1e-6
    length_m = length_um * 1e-6
    shortest_w, shortest_l = minimum if minimum is not None else (min_width_um(), min_length_um())
    return SwitchFacts(
        corner=setting.name,
        process=setting.process,
        vdd_v=setting.vdd_v,
        temperature_c=setting.temperature_c,
        threshold_v=threshold,
        cox_f_per_m2=constants.epsilon_0 * values["lp_epsrox"] / values["lp_tox"],
        overlap_f_per_m=values["cgsol"] / width_m,
        junction_f_per_m=values["cjs"] / width_m,
        resistance_ohm_sq=width_m / (length_m * values["gds"]),
        min_width_um=shortest_w,
        min_length_um=shortest_l,
    )


def facts(name: str, folder=None, ngspice: str = "ngspice") -> SwitchFacts:
    """Facts of S3 at a corner, from one operating point of a device of the kit's minimum size."""
    setting = corner(name)
    width, length = min_width_um(), min_length_um()
    folder = Path(folder) if folder is not None else DEFAULT_BUILD / "facts" / name
    run = run_deck(facts_deck(setting, width, length), folder, OP_QUANTITIES, ngspice)
    return read_facts(run.values, setting, width, length, (width, length))


def write_facts(path, command: str, build=DEFAULT_BUILD, ngspice: str = "ngspice") -> dict[str, SwitchFacts]:
    sheet = {name: facts(name, Path(build) / "facts" / name, ngspice) for name in CORNERS}
    document = {
        "generator": GENERATOR,
        "command": command,
        "device": DEVICE,
        "min_width_um": min_width_um(),
        "min_length_um": min_length_um(),
        "reference_width_um": min_width_um(),
        "reference_length_um": min_length_um(),
        "corners": {name: _corner_entry(value) for name, value in sheet.items()},
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=2) + "\n")
    return sheet


def _corner_entry(switch: SwitchFacts) -> dict:
    values = asdict(switch)
    return {field: values[field] for field in CORNER_FIELDS}


def load_facts(path) -> dict[str, SwitchFacts]:
    """Facts of every corner from a file written by write_facts."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise FactsError(f"cannot read switch facts {path}: {error}") from error
    except ValueError as error:
        raise FactsError(f"switch facts {path} is not valid JSON: {error}") from error
    if not isinstance(document, dict):
        raise FactsError(f"switch facts {path} is not a JSON object")
    for key in ("generator", "command"):
        if not isinstance(document.get(key), str) or not document[key].strip():
            raise FactsError(f"switch facts {path} has no {key}")

    shortest_w = _positive_entry(document, "min_width_um", path)
    shortest_l = _positive_entry(document, "min_length_um", path)
    corners = document.get("corners")
    if not isinstance(corners, dict):
        raise FactsError(f"switch facts {path} has no corners table")
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown:
        raise FactsError(f"switch facts {path} has unknown corners {', '.join(unknown)}")

    sheet = {}
    for name, setting in CORNERS.items():
        entry = corners.get(name)
        if not isinstance(entry, dict):
            raise FactsError(f"switch facts {path} lacks corner {name}")
        where = f"{path} corner {name}"
        if entry.get("process") != setting.process:
            raise FactsError(f"switch facts {where} has process {entry.get('process')!r}, expected {setting.process}")
        for key, expected in (("vdd_v", setting.vdd_v), ("temperature_c", setting.temperature_c)):
            value = _real_entry(entry, key, where)
            if value != expected:
                raise FactsError(f"switch facts {where} has {key} {value}, expected {expected}")
        numbers = {key: _positive_entry(entry, key, where) for key in FACT_FIELDS}
        sheet[name] = SwitchFacts(
            corner=name,
            process=setting.process,
            vdd_v=setting.vdd_v,
            temperature_c=setting.temperature_c,
            min_width_um=shortest_w,
            min_length_um=shortest_l,
            **numbers,
        )
    return sheet


def _real_entry(table: dict, key: str, where) -> float:
    if key not in table:
        raise FactsError(f"switch facts {where} lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FactsError(f"switch facts {where} has {key} = {value!r}, expected a finite number")
    return float(value)


def _positive_entry(table: dict, key: str, where) -> float:
    value = _real_entry(table, key, where)
    if not value > 0.0:
        raise FactsError(f"switch facts {where} has {key} = {value!r}, expected above zero")
    return value


# S3 CHARGE

class InjectionRun(NamedTuple):
    corner: str
    width_um: float
    length_um: float
    node_f: float
    charge_c: float  # C_X times the step of X
    step_v: float
    drift_v: float  # X after the step, to the end of the run
    seconds: float
    folder: Path


def injection(
    name: str, width_um: float, length_um: float, node_f: float = NODE_X_F, folder=None, ngspice: str = "ngspice"
) -> InjectionRun:
    """Charge that S3 leaves on C_X when its gate falls from VDD to 0, from an ngspice transient."""
    setting = corner(name)
    for label, value in (("width_um", width_um), ("length_um", length_um), ("node_f", node_f)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RunError(f"{label} must be a finite number above zero, got {value!r}")
    if folder is None:
        folder = DEFAULT_BUILD / "injection" / f"{name}_w{_number(width_um)}_l{_number(length_um)}"
    run = run_deck(injection_deck(setting, width_um, length_um, node_f), folder, INJECTION_RESULTS, ngspice)
    return read_injection(run.values, name, width_um, length_um, node_f, run.seconds, run.folder)


def read_injection(values, name, width_um, length_um, node_f, seconds=0.0, folder=Path(".")) -> InjectionRun:
    missing = [result for result in INJECTION_RESULTS if result not in values]
    if missing:
        raise RunError(f"injection run at {name} lacks {', '.join(missing)}")
    step = values["step_v"]
    drift = values["drift_v"]
    if step == 0.0:
        raise RunError(f"X did not move when S3 opened at {name}")
    if abs(drift) > SETTLED_SHARE * abs(step):
        raise RunError(f"X still moves by {drift:.3g} V after a step of {step:.3g} V at {name}, it has not settled")
    expected = node_f * step
    if not math.isclose(values["charge_c"], expected, rel_tol=1e-3):
        raise RunError(f"charge_c {values['charge_c']} at {name} differs from C_X times the step, {expected}")
    return InjectionRun(name, width_um, length_um, node_f, values["charge_c"], step, drift, seconds, Path(folder))


class Comparison(NamedTuple):
    run: InjectionRun
    full_c: float  # equation 4.1, all the channel charge on X
    half_c: float  # equation 4.1, even channel split

    @property
    def ratio(self) -> float:
        return self.run.charge_c / self.half_c

    @property
    def passed(self) -> bool:
        return within(self.run.charge_c, self.half_c)


def within(simulated_c: float, equation_c: float) -> bool:
    """The simulated charge has the sign of the equation's and lies within RATIO_LOW to RATIO_HIGH of it."""
    if not math.isfinite(simulated_c) or not math.isfinite(equation_c) or equation_c == 0.0:
        raise RunError(f"cannot compare a simulated charge {simulated_c!r} with {equation_c!r}")
    ratio = simulated_c / equation_c
    return RATIO_LOW <= ratio <= RATIO_HIGH


def equation_charge(switch: SwitchFacts, width_um: float, length_um: float, node_f: float, share: float) -> float:
    return thesis.switch_injection(
        width_um * 1e-6,
        length_um * 1e-6,
        switch.gate_source_v,
        switch.threshold_v,
        switch.cox_f_per_m2,
        switch.overlap_f_per_m,
        node_f,
        channel_share=share,
    ).charge_c


def compare(switch: SwitchFacts, run: InjectionRun) -> Comparison:
    if switch.corner != run.corner:
        raise RunError(f"facts of {switch.corner} cannot be set against a run at {run.corner}")
    return Comparison(
        run,
        equation_charge(switch, run.width_um, run.length_um, run.node_f, 1.0),
        equation_charge(switch, run.width_um, run.length_um, run.node_f, 0.5),
    )


def injection_table(build=DEFAULT_BUILD, ngspice: str = "ngspice") -> list[Comparison]:
    build = Path(build)
    width, length = min_width_um(), min_length_um()
    rows = []
    for name in INJECTION_CORNERS:
        switch = facts(name, build / "facts" / name, ngspice)
        for size in (width, WIDE_FACTOR * width):
            folder = build / "injection" / f"{name}_w{_number(size)}_l{_number(length)}"
            rows.append(compare(switch, injection(name, size, length, NODE_X_F, folder, ngspice)))
    return rows


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.switch")
    commands = parser.add_subparsers(dest="command", required=True)
    facts_command = commands.add_parser("facts", help="facts of S3 at every corner, as JSON")
    facts_command.add_argument("--out", type=Path, default=DEFAULT_BUILD / "facts.json")
    facts_command.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="run folders (default build/switch)")
    injection_command = commands.add_parser("injection", help="simulated S3 charge against equation 4.1")
    injection_command.add_argument("--out", type=Path, default=DEFAULT_BUILD, help="run folders (default build/switch)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "facts":
            command = f"python -m waitcalsizer.switch facts --out {arguments.out}"
            sheet = write_facts(arguments.out, command, arguments.build)
            print_facts(sheet)
        else:
            rows = injection_table(arguments.out)
            print_comparisons(rows)
            if not all(row.passed for row in rows):
                band = f"{RATIO_LOW} to {RATIO_HIGH}"
                print(f"switch: simulated S3 charge outside {band} of equation 4.1 with share 0.5", file=sys.stderr)
                return 1
    except ToolError as error:
        print(f"switch: {error}", file=sys.stderr)
        return 2
    return 0


def print_facts(sheet: dict[str, SwitchFacts]) -> None:
    first = next(iter(sheet.values()))
    print(f"min_width_um = {first.min_width_um:g}")
    print(f"min_length_um = {first.min_length_um:g}")
    for name, switch in sheet.items():
        print(
            f"{name:13s} VDD {switch.vdd_v:4.2f} V {switch.temperature_c:5.0f} C  VT {switch.threshold_v:.4f} V  "
            f"Cox {switch.cox_f_per_m2 * 1e3:.4f} fF/um2  Cov {switch.overlap_f_per_m * 1e9:.4f} fF/um  "
            f"Cj {switch.junction_f_per_m * 1e9:.4f} fF/um  R {switch.resistance_ohm_sq:.0f} ohm/sq"
        )


def print_comparisons(rows: list[Comparison]) -> None:
    print(f"C_X = {NODE_X_F * 1e15:g} fF, gate edge {EDGE_FALL_S * 1e9:g} ns, charge in fC")
    print("corner   W um   L um   simulated  eq 4.1 share 1  eq 4.1 share 0.5  sim/share 0.5  run s")
    for row in rows:
        run = row.run
        flag = "" if row.passed else "  outside"
        print(
            f"{run.corner:7s} {run.width_um:5.2f} {run.length_um:6.2f} {run.charge_c * 1e15:11.4f} "
            f"{row.full_c * 1e15:15.4f} {row.half_c * 1e15:17.4f} {row.ratio:14.3f} {run.seconds:6.2f}{flag}"
        )


if __name__ == "__main__":
    sys.exit(main())
