import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from waitcalsizer.errors import ToolError

REPOSITORY = Path(__file__).resolve().parent.parent
SOURCE = REPOSITORY / "rtl" / "capfe_seq.v"
MODULE = "capfe_seq"
TARGET = "capfe_seq.vvp"
CODES = 1024
PARAMETERS = {"reset": "RESET_CODE", "window_low": "WINDOW_LOW", "window_high": "WINDOW_HIGH"}
HANG_GUARD_S = 120  # catches a hung iverilog only

# PORTS
# d_cosim takes the inputs, then the outputs, each in the order of the module's port list. A bus is taken
# in declared order, left index first, so b[9] (the MSB) comes first (probed on ngspice-45 with Icarus 13).
PORTS = (
    ("clk", "in", 1), ("go", "in", 1), ("mode", "in", 2), ("cmp", "in", 1),
    ("rst", "out", 1), ("phi_r", "out", 1), ("phi_s", "out", 1), ("trim", "out", 1), ("strobe", "out", 1),
    ("b", "out", 10), ("busy", "out", 1), ("done", "out", 1), ("code_cal", "out", 10), ("code_meas", "out", 10),
    ("diff", "out", 11), ("flag_window", "out", 1), ("flag_end", "out", 1), ("valid", "out", 1),
)
CONTROLS = ("rst", "phi_r", "phi_s", "strobe", *(f"b{bit}" for bit in range(9, -1, -1)))
IDLE_LEVELS = {"rst": 1, "phi_r": 0, "phi_s": 1, "strobe": 0}  # before the first go

# analog nets of the bench by port bit, the strobe on capfe's CLK
NETS = {
    "clk": "bit_clk", "go": "go", "mode1": "mode1", "mode0": "mode0", "cmp": "cmp",
    "rst": "rst", "phi_r": "phi_r", "phi_s": "phi_s", "strobe": "clk", "trim": "trim",
} | {f"b{bit}": f"b{bit}" for bit in range(10)}

# The outputs of d_cosim read 0 at the operating point and reach the module's levels one output delay
# (1 ns) after time 0. The controls are held at their idle levels until HOLD so that the operating point
# sees RST closed and the reset code on the DAC.
HOLD = "10n"
HOLD_EDGE = "1n"


class SequencerError(ToolError, RuntimeError):
    pass


def port_bits(direction: str) -> list[str]:
    """Port bits of one direction in d_cosim's order, a bus as NAME9 .. NAME0."""
    bits = []
    for name, kind, width in PORTS:
        if kind == direction:
            bits += [name] if width == 1 else [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
    return bits


# CODES FROM THE SIZING

def codes_from(sizing) -> dict[str, int]:
    """The reset code and the calibration window of SIZING, each checked, by sizing key."""
    codes = sizing.get("codes") if isinstance(sizing, dict) else None
    if not isinstance(codes, dict):
        raise SequencerError("sizing has no codes")
    values = {}
    for key in PARAMETERS:
        if key not in codes:
            raise SequencerError(f"sizing has no codes.{key}")
        value = codes[key]
        if isinstance(value, bool) or not isinstance(value, int):
            raise SequencerError(f"sizing codes.{key} = {value!r} is not an integer code")
        if not 0 <= value < CODES:
            raise SequencerError(f"sizing codes.{key} = {value} is outside 0 to {CODES - 1}")
        values[key] = value
    if values["window_low"] > values["window_high"]:
        raise SequencerError(
            f"sizing codes.window_low = {values['window_low']} is above codes.window_high = {values['window_high']}"
        )
    return values


def load_sizing(path) -> dict:
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise SequencerError(f"cannot read the sizing {path} ({error.strerror}), run make designs first") from None
    except ValueError as error:
        raise SequencerError(f"sizing {path} is not valid JSON: {error}") from None
    if not isinstance(sizing, dict):
        raise SequencerError(f"sizing {path} is not a JSON object")
    return sizing


# BUILD

def compile(sizing: dict, out_dir, source=None, iverilog: str = "iverilog") -> Path:
    """Compiles capfe_seq (or SOURCE) with the sizing's codes into OUT_DIR/capfe_seq.vvp and returns its path."""
    codes = codes_from(sizing)
    source = Path(source or SOURCE)
    program = shutil.which(iverilog)
    if program is None:
        raise SequencerError(f"{iverilog} is not found on PATH")

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / TARGET
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{TARGET}.")
    os.close(handle)
    command = [program, "-g2012"]
    for key, parameter in PARAMETERS.items():
        command += ["-P", f"{MODULE}.{parameter}={codes[key]}"]
    command += ["-o", temporary, str(source)]
    try:
        try:
            process = subprocess.run(command, capture_output=True, text=True, timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            raise SequencerError(f"{source}: iverilog did not end within {HANG_GUARD_S} s") from None
        if process.returncode != 0:
            output = "\n".join(line for line in (process.stderr + process.stdout).splitlines() if line.strip())
            raise SequencerError(f"{source}: iverilog exited with {process.returncode}:\n{output or '(no output)'}")
        os.replace(temporary, target)
    finally:
        Path(temporary).unlink(missing_ok=True)
    return target


# D_COSIM BRIDGE

def bridge_lines(vvp, reset_code: int, prefix: str = "seq", supply: str = "vdd", nets: dict | None = None) -> list[str]:
    """SPICE lines that run VVP inside ngspice between the bench's analog nets.

    Inputs switch at half of {SUPPLY}. The controls swing between 0 and {SUPPLY}, trim and every result
    between 0 and 1 V on the nets PREFIX_NAME (PREFIX_code_cal9 .. PREFIX_code_cal0 and so on).
    """
    if isinstance(reset_code, bool) or not isinstance(reset_code, int) or not 0 <= reset_code < CODES:
        raise SequencerError(f"reset code {reset_code!r} is not a code")
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise SequencerError(f"{vvp} is missing, run make designs first")
    nets = NETS | (nets or {})
    inputs, outputs = port_bits("in"), port_bits("out")
    idle = IDLE_LEVELS | {f"b{bit}": reset_code >> bit & 1 for bit in range(10)}

    def digital(bit):
        return f"{prefix}_d_{bit}"

    def level(bit):
        return nets["trim"] if bit == "trim" else f"{prefix}_{bit}"

    # A band between two thresholds would hand Icarus an unknown on every edge, and 0 to x to 1 counts as
    # two rising edges, so the inputs have one threshold.
    lines = [
        f"* {MODULE} through d_cosim on Icarus",
        f".model {prefix}_in adc_bridge(in_low={{0.5*{supply}}} in_high={{0.5*{supply}}})",
        f".model {prefix}_out dac_bridge(out_low=0 out_high=1 out_undef=0.5)",
        f".model {prefix}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        f"a{prefix}_in [{' '.join(nets[bit] for bit in inputs)}] [{' '.join(digital(bit) for bit in inputs)}] {prefix}_in",
        f"a{prefix} [{' '.join(digital(bit) for bit in inputs)}] [{' '.join(digital(bit) for bit in outputs)}] null {prefix}_cosim",
        f"a{prefix}_out [{' '.join(digital(bit) for bit in outputs)}] [{' '.join(level(bit) for bit in outputs)}] {prefix}_out",
        f"v{prefix}_hold {prefix}_hold 0 pwl(0 1 {HOLD} 1 {{{HOLD}+{HOLD_EDGE}}} 0)",
    ]

    # CONTROLS ON THE SUPPLY
    for bit in CONTROLS:
        node, hold = level(bit), f"v({prefix}_hold)"
        if idle[bit]:
            scaled = f"{{{supply}}}*(1-(1-{hold})*(1-v({node})))"
        else:
            scaled = f"{{{supply}}}*(1-{hold})*v({node})"
        lines.append(f"e{prefix}_{bit} {nets[bit]} 0 vol='{scaled}'")
    return lines


# READINGS

def read_lines(at: str, prefix: str = "seq", suffix: str = "") -> list[str]:
    """Control-script lines that print code_cal, code_meas, flag_window, flag_end and done at time AT.

    Each bit is read as a voltage and not rounded, so an unknown bit (0.5 V) leaves a fraction in its code.
    """
    lines = []
    for name, width in (("code_cal", 10), ("code_meas", 10), ("flag_window", 1), ("flag_end", 1), ("done", 1)):
        bits = [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]
        terms = []
        for position, bit in enumerate(bits):
            measure = f"{prefix}_read_{bit}{suffix}"
            lines.append(f"meas tran {measure} FIND v({prefix}_{bit}) AT={at}")
            terms.append(f"{2 ** position}*{measure}")
        lines.append(f"let {name}{suffix} = {' + '.join(terms)}")
        lines.append(f'echo "{name}{suffix} = $&{name}{suffix}"')
    return lines


def reading(values: dict, suffix: str = "") -> dict[str, int]:
    """The values that read_lines printed, checked: whole codes, flags of 0 or 1, and done."""
    result = {}
    for name in ("code_cal", "code_meas", "flag_window", "flag_end", "done"):
        key = f"{name}{suffix}"
        if key not in values:
            raise SequencerError(f"reading {key} is missing")
        value = values[key]
        top = CODES - 1 if name.startswith("code") else 1
        if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value - round(value)) > 1e-6:
            raise SequencerError(f"reading {key} = {value!r} is not a whole number, a bit was unknown")
        if not 0 <= round(value) <= top:
            raise SequencerError(f"reading {key} = {value!r} is outside 0 to {top}")
        result[name] = round(value)
    if result["done"] != 1:
        raise SequencerError(f"reading{suffix}: the measurement had not ended (done = 0)")
    return result


# COMMAND LINE

def main(argv=None) -> int:
    from waitcalsizer.cli import one_line

    parser = argparse.ArgumentParser(prog="python -m waitcalsizer.sequencer")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("compile", help=f"compile {SOURCE.name} with the sizing's codes into OUT/{TARGET}")
    build.add_argument("--sizing", type=Path, required=True, help="build/NAME/sizing.json")
    build.add_argument("--out", type=Path, required=True, help="build/NAME")
    arguments = parser.parse_args(argv)

    try:
        sizing = load_sizing(arguments.sizing)
        target = compile(sizing, arguments.out)
    except ToolError as error:
        print(f"sequencer: {one_line(error)}", file=sys.stderr)
        return 2
    codes = codes_from(sizing)
    print(f"sequencer: {target} (reset code {codes['reset']}, window {codes['window_low']} to {codes['window_high']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
