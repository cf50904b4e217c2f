import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from waitcalsizer import thesis
from waitcalsizer.errors import ToolError
from waitcalsizer.ngspice import RunError, parse_results, render, run_deck  # parse_results re-exported

BENCH_DIR = Path(__file__).resolve().parent.parent / "benches" / "ktc"

NOISE_TOLERANCE = 0.02
TRANSIENT_TOLERANCE = 0.15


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

def relative_error(measured: float, expected: float) -> float:
    if not expected > 0.0 or not math.isfinite(measured):
        raise RunError(f"cannot compare {measured!r} with {expected!r}")
    return measured / expected - 1.0


# STUDIES

def _number(value: float) -> str:
    return f"{value:.9g}"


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
        BENCH_DIR,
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
        BENCH_DIR,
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
    except ToolError as error:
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
