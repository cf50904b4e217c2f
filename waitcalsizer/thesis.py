import math
import numbers
from typing import NamedTuple

from scipy import constants

from waitcalsizer.errors import ToolError

# Equations and tables are those of "A Digital Technique for Precise Measurement of Capacitor
# Differences, with Application to Capacitive Integrated Sensors" (Kung, MIT, 1987).

BOLTZMANN = constants.k  # J/K
ZERO_CELSIUS_K = constants.zero_Celsius


class ThesisInputError(ToolError, ValueError):
    pass


# INPUT CHECKS

def _real(name: str, value) -> float:
    if value is None:
        raise ThesisInputError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ThesisInputError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ThesisInputError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name: str, value) -> float:
    number = _real(name, value)
    if number <= 0.0:
        raise ThesisInputError(f"{name} must be above zero, got {value!r}")
    return number


def _not_negative(name: str, value) -> float:
    number = _real(name, value)
    if number < 0.0:
        raise ThesisInputError(f"{name} must not be negative, got {value!r}")
    return number


def _code(name: str, value) -> int:
    if value is None:
        raise ThesisInputError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ThesisInputError(f"{name} must be an integer code, got {value!r}")
    if value < 0:
        raise ThesisInputError(f"{name} must not be negative, got {value!r}")
    return int(value)


# TEMPERATURE

def kelvin(temperature_c) -> float:
    temperature_k = _real("temperature_c", temperature_c) + ZERO_CELSIUS_K
    if temperature_k <= 0.0:
        raise ThesisInputError(f"temperature_c {temperature_c!r} is at or below absolute zero")
    return temperature_k


# SAMPLED KT/C

def ktc_voltage(capacitance_f, temperature_k) -> float:
    """Rms voltage in V sampled on capacitance_f (F) when its switch opens, equation 3.24 of section 3.3.3."""
    return math.sqrt(BOLTZMANN * _positive("temperature_k", temperature_k) / _positive("capacitance_f", capacitance_f))


def ktc_charge(capacitance_f, temperature_k) -> float:
    """Rms charge in C sampled on capacitance_f (F), sqrt(kT C)."""
    return math.sqrt(BOLTZMANN * _positive("temperature_k", temperature_k) * _positive("capacitance_f", capacitance_f))


def ktc_capacitance(noise_v, temperature_k) -> float:
    """Capacitance in F whose sampled kT/C noise is noise_v (V rms)."""
    return BOLTZMANN * _positive("temperature_k", temperature_k) / _positive("noise_v", noise_v) ** 2


# DAC

def dac_lsb(span_v, bits) -> float:
    """One LSB in V of a DAC of the given resolution over span_v."""
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise ThesisInputError(f"bits must be a whole number of at least 1, got {bits!r}")
    return _positive("span_v", span_v) / 2 ** int(bits)


# SWITCH CHARGE INJECTION

class Injection(NamedTuple):
    charge_c: float  # into the node, negative for an NMOS
    step_v: float  # of the node, charge_c over the node capacitance


def switch_injection(
    width_m,
    length_m,
    gate_source_v,
    threshold_v,
    cox_f_per_m2,
    overlap_f_per_m,
    node_capacitance_f,
    *,
    lateral_diffusion_m=0.0,
    channel_share=1.0,
    channel="n",
    channel_factor=2.0 / 3.0,
) -> Injection:
    """Charge that a MOS switch leaves on its node when it opens, equation 4.1 of section 4.2.

    gate_source_v and threshold_v are magnitudes. channel_share is the part of the channel charge
    that reaches the node: 1 is the thesis's worst case, 0.5 the even split of a fast gate edge.
    channel_factor is the thesis's 2/3 unless a caller states otherwise.
    The overlap charge of the node side reaches the node in full. An NMOS removes electrons from
    the node, so charge_c and step_v are negative, and a PMOS gives the same magnitude with a
    positive sign.
    """
    width = _positive("width_m", width_m)
    length = _positive("length_m", length_m)
    drive = _positive("gate_source_v", gate_source_v)
    threshold = _not_negative("threshold_v", threshold_v)
    cox = _positive("cox_f_per_m2", cox_f_per_m2)
    overlap = _not_negative("overlap_f_per_m", overlap_f_per_m)
    node = _positive("node_capacitance_f", node_capacitance_f)
    diffusion = _not_negative("lateral_diffusion_m", lateral_diffusion_m)
    share = _not_negative("channel_share", channel_share)
    if share > 1.0:
        raise ThesisInputError(f"channel_share must be at most 1, got {channel_share!r}")
    if channel not in ("n", "p"):
        raise ThesisInputError(f"channel must be 'n' or 'p', got {channel!r}")

    effective_length = length - 2.0 * diffusion
    if effective_length <= 0.0:
        raise ThesisInputError(f"lateral_diffusion_m {diffusion!r} leaves no channel in length_m {length!r}")
    if drive <= threshold:
        raise ThesisInputError(f"gate_source_v {drive!r} is not above threshold_v {threshold!r}, the switch is not on")

    # The 2/3 is the thesis's own factor. A switch held at zero drain-source voltage carries the
    # full W L Cox (Vgs - VT), so the thesis's figure is 1.5 times lower than that bound.
    factor = _positive("channel_factor", channel_factor)
    if factor > 1.0:
        raise ThesisInputError(f"channel_factor must be at most 1, got {channel_factor!r}")
    channel_charge = factor * width * effective_length * (drive - threshold) * cox
    overlap_charge = overlap * width * drive
    magnitude = share * channel_charge + overlap_charge

    charge = -magnitude if channel == "n" else magnitude
    return Injection(charge, charge / node)


# POSITIVE AND NEGATIVE PAIR

class Pair(NamedTuple):
    dc_ff: float  # Cr - Cs
    q_over_vdd_ff: float  # charge at the phase change over VDD


def pair_split(reading_positive_ff, reading_negative_ff) -> Pair:
    """Splits the readings of sequence 1 (R+) and its dual sequence 5 (R-) into dC and q/VDD, in fF.

    A charge q at the phase change adds q/VDD to both readings, as Q_R does in equations 3.18 to 3.20
    of section 3.3.2.
    """
    positive = _real("reading_positive_ff", reading_positive_ff)
    negative = _real("reading_negative_ff", reading_negative_ff)
    return Pair((positive - negative) / 2.0, (positive + negative) / 2.0)


# GAIN TRIM

def trim_lsb(c_t_ff, code_cal, code_meas) -> float:
    """LSB in fF from a merged measurement in which only the driver of C_T (fF) steps up."""
    trim = _positive("c_t_ff", c_t_ff)
    steps = _code("code_cal", code_cal) - _code("code_meas", code_meas)
    if steps == 0:
        raise ThesisInputError(f"code_cal equals code_meas ({code_cal}), the trim is undefined")
    if steps < 0:
        raise ThesisInputError(
            f"code_cal {code_cal} is below code_meas {code_meas}, so C_T read negative and the trim is unusable"
        )
    return trim / steps


def reading_ff(code_cal, code_meas, lsb_ff) -> float:
    """A merged reading, (code_cal - code_meas) LSB, in fF."""
    return (_code("code_cal", code_cal) - _code("code_meas", code_meas)) * _positive("lsb_ff", lsb_ff)
