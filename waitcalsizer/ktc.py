import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import jinja2

from waitcalsizer import kit, thesis

BENCH_DIR = Path(__file__).resolve().parent.parent / "benches" / "ktc"

NOISE_TOLERANCE = 0.02
TRANSIENT_TOLERANCE = 0.15

# Catches a hung ngspice only. The length of every run is set by its sample count.
HANG_GUARD_S = 600

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
FAULT_LINE = re.compile(r"\berror\b|failed|no such|not a valid|ignored|too small|singular|abort", re.IGNORECASE)


class RunError(RuntimeError):
    pass


class Run(NamedTuple):
    values: dict
    seconds: float
    folder: Path


class Study(NamedTuple):
    name: str
    measured_v: float
    expected_v: float
    tolerance: float
    seconds: float
    folder: Path

    @property
    def error(self) -> float:
        return relative_error(self.measured_v, self.expected_v)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.tolerance


# RESULTS

def parse_results(text: str, names) -> dict[str, float]:
    """Values of the `name = number` lines for every name asked for, each printed exactly once."""
    found: dict[str, list[str]] = {name: [] for name in names}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2).strip())

    values = {}
    for name, texts in found.items():
        if not texts:
            raise RunError(f"result {name} is missing from the ngspice output")
        if len(texts) > 1:
            raise RunError(f"result {name} is printed {len(texts)} times")
        try:
            value = float(texts[0])
        except ValueError:
            raise RunError(f"result {name} is not a number: {texts[0]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"result {name} is not finite: {texts[0]!r}")
        values[name] = value
    return values


def relative_error(measured: float, expected: float) -> float:
    if not expected > 0.0 or not math.isfinite(measured):
        raise RunError(f"cannot compare {measured!r} with {expected!r}")
    return measured / expected - 1.0


# NGSPICE

def render(template: str, **values) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(BENCH_DIR), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )
    return environment.get_template(template).render(**values)


def run_deck(deck: str, folder: Path, names, ngspice: str = "ngspice") -> Run:
    program = shutil.which(ngspice)
    if program is None:
        raise RunError(f"{ngspice} is not found on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ngspice.log", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.cir").write_text(deck)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")

    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent), PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        process = subprocess.run(
            [program, "-b", "deck.cir"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=HANG_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice in {folder} did not end within {HANG_GUARD_S} s") from None
    seconds = time.perf_counter() - start
    (folder / "ngspice.log").write_text(process.stdout)
    (folder / "ngspice.err").write_text(process.stderr)

    if process.returncode != 0:
        output = _first_lines(process.stderr or process.stdout)
        raise RunError(f"ngspice in {folder} exited with {process.returncode}: {output}")
    if process.stderr.strip():
        raise RunError(f"ngspice in {folder} wrote to stderr: {_first_lines(process.stderr)}")
    faults = [line.strip() for line in process.stdout.splitlines() if FAULT_LINE.search(line)]
    if faults:
        raise RunError(f"ngspice in {folder} reported: {'; '.join(faults[:3])}")
    return Run(parse_results(process.stdout, names), seconds, folder)


def _first_lines(text: str, count: int = 3) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return "; ".join(lines[:count]) or "(no output)"


def _number(value: float) -> str:
    return f"{value:.9g}"


# STUDIES

def _check_circuit(capacitance_f, resistance_ohm, temperature_k) -> float:
    expected = thesis.ktc_voltage(capacitance_f, temperature_k)
    if isinstance(resistance_ohm, bool) or not isinstance(resistance_ohm, (int, float)) or not resistance_ohm > 0.0:
        raise RunError(f"resistance_ohm must be a number above zero, got {resistance_ohm!r}")
    if not math.isfinite(resistance_ohm):
        raise RunError(f"resistance_ohm must be finite, got {resistance_ohm!r}")
    return expected


def noise_study(folder, capacitance_f=1e-12, resistance_ohm=1e3, temperature_k=300.0, ngspice="ngspice") -> Study:
    """Total output noise of .noise on the RC node, integrated four decades either side of its pole."""
    expected = _check_circuit(capacitance_f, resistance_ohm, temperature_k)
    pole_hz = 1.0 / (2.0 * math.pi * resistance_ohm * capacitance_f)
    deck = render(
        "noise.cir",
        resistance_ohm=_number(resistance_ohm),
        capacitance_f=_number(capacitance_f),
        temperature_c=_number(temperature_k - thesis.ZERO_CELSIUS_K),
        points_per_decade=50,
        start_hz=_number(pole_hz * 1e-4),
        stop_hz=_number(pole_hz * 1e4),
    )
    run = run_deck(deck, folder, ["onoise_total_v"], ngspice)
    return Study("noise", run.values["onoise_total_v"], expected, NOISE_TOLERANCE, run.seconds, run.folder)


def transient_study(
    folder,
    capacitance_f=1e-12,
    resistance_ohm=1e3,
    temperature_k=300.0,
    seed=1,
    samples=40000,
    steps_per_rc=20,
    settle_rc=10,
    generator="trrandom",
    ngspice="ngspice",
) -> Study:
    """Rms of the RC node driven by a noise source of density 4kTR, over a fixed count of noise samples."""
    expected = _check_circuit(capacitance_f, resistance_ohm, temperature_k)
    counts = (("seed", seed, 1), ("samples", samples, 1), ("steps_per_rc", steps_per_rc, 10), ("settle_rc", settle_rc, 1))
    for name, value, least in counts:
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise RunError(f"{name} must be an integer of at least {least}, got {value!r}")
    if samples <= 10 * settle_rc * steps_per_rc:
        raise RunError(f"samples {samples} leave too few after the {settle_rc} RC of settling")
    if generator not in ("trrandom", "trnoise"):
        raise RunError(f"generator must be trrandom or trnoise, got {generator!r}")

    # A new Gaussian value every step gives a one-sided density of 2 sigma^2 step at low frequency,
    # held (trrandom) or interpolated (trnoise). Setting that to 4kTR makes sigma^2 = (kT/C) 2RC/step.
    tau = resistance_ohm * capacitance_f
    step = tau / steps_per_rc
    sigma = expected * math.sqrt(2.0 * tau / step)
    deck = render(
        "transient.cir",
        generator=generator,
        seed=seed,
        resistance_ohm=_number(resistance_ohm),
        capacitance_f=_number(capacitance_f),
        temperature_c=_number(temperature_k - thesis.ZERO_CELSIUS_K),
        sigma_v=_number(sigma),
        step_s=_number(step),
        print_step_s=_number(step / 4.0),
        max_step_s=_number(step / 2.0),
        settle_s=_number(settle_rc * tau),
        stop_s=_number(samples * step),
    )
    run = run_deck(deck, folder, ["vx_rms_v", "vx_mean_v"], ngspice)
    return Study("transient", run.values["vx_rms_v"], expected, TRANSIENT_TOLERANCE, run.seconds, run.folder)


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="waitcalsizer.ktc", description="Runs the kT/C study bench.")
    parser.add_argument("--build", type=Path, default=Path("build/ktc"), help="run folders (default build/ktc)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the transient noise source (default 1)")
    arguments = parser.parse_args(argv)

    try:
        studies = [
            noise_study(arguments.build / "noise"),
            transient_study(arguments.build / f"transient-seed{arguments.seed}", seed=arguments.seed),
        ]
    except (RunError, thesis.ThesisInputError, kit.KitError) as error:
        print(f"ktc: {error}", file=sys.stderr)
        return 2

    for study in studies:
        print(f"ktc_{study.name}_v = {study.measured_v:.6e}")
        print(f"ktc_{study.name}_expected_v = {study.expected_v:.6e}")
        print(f"ktc_{study.name}_error = {study.error:+.4f}")
        print(f"ktc_{study.name}_tolerance = {study.tolerance:.2f}")
        print(f"ktc_{study.name}_run_s = {study.seconds:.2f}")
    failed = [study.name for study in studies if not study.passed]
    if failed:
        print(f"ktc: outside tolerance: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
