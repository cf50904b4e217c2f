import numpy
import pytest
import sympy
from sympy import Rational

from waitcalsizer import derivation, thesis
from waitcalsizer.derivation import (
    C_C,
    C_P,
    C_R,
    C_S,
    C_T,
    C_trim,
    LSB_fF,
    Q_other,
    R_minus,
    R_plus,
    V_DAC_cal,
    V_P,
    V_R1,
    V_R2,
    V_S1,
    V_S2,
    V_os,
    V_plus,
    V_ref,
    VDD,
    DerivationError,
    code_cal,
    code_meas,
    q,
    ratio,
)

# Equations, sections and tables of "A Digital Technique for Precise Measurement of Capacitor
# Differences, with Application to Capacitive Integrated Sensors" (Kung, MIT, 1987)

CANCELLED = {C_P, V_os, V_plus, V_P}
SEQUENCES = range(1, 11)
GARBLED = [None, "1", 1.0, 2.5, True]


def _same(left, right) -> bool:
    return sympy.simplify(left - right) == 0


def _dc_factor(expression, rest) -> sympy.Expr:
    """The number k in expression = k (C_R - C_S) + rest, or a symbolic leftover if there is none."""
    return sympy.simplify((expression - rest) / (C_R - C_S))


def _thesis_factor(number) -> sympy.Expr:
    rest = V_DAC_cal - Q_other / C_C
    return _dc_factor(derivation.sequence_form(number), rest) * C_C / V_ref


def _merged_factor(number) -> sympy.Expr:
    return _dc_factor(derivation.merged_reading(number), q / VDD)


# GENERAL FORM, EQUATION A.1

def test_general_form_drops_parasitic_offset_and_reference():
    form = derivation.general_form()
    print(f"V_DAC_meas = {form}")
    assert form.free_symbols.isdisjoint(CANCELLED)
    assert form.free_symbols == {V_R1, V_R2, V_S1, V_S2, C_R, C_S, C_C, V_DAC_cal, Q_other}


def test_general_form_equals_equation_a1():
    stated = ((V_R1 - V_R2) * C_R + (V_S1 - V_S2) * C_S) / C_C + V_DAC_cal - Q_other / C_C
    assert _same(derivation.general_form(), stated)

    # the comparison must be able to fail
    wrong = ((V_R2 - V_R1) * C_R + (V_S1 - V_S2) * C_S) / C_C + V_DAC_cal - Q_other / C_C
    assert not _same(derivation.general_form(), wrong)


# TABLE A.1

@pytest.mark.parametrize("number", SEQUENCES)
def test_sequence_satisfies_a3(number):
    voltages = derivation.sequence_voltages(number)
    reference_step = voltages[V_R1] - voltages[V_R2]
    sense_step = voltages[V_S1] - voltages[V_S2]
    assert reference_step == -sense_step
    assert reference_step != 0


@pytest.mark.parametrize("number", SEQUENCES)
def test_sequence_is_proportional_to_difference(number):
    thesis_factor = _thesis_factor(number)
    merged_factor = _merged_factor(number)
    print(f"sequence {number}: {thesis_factor} V_ref (C_R - C_S) / C_C, reading {merged_factor} (C_R - C_S) + q/VDD")

    # sequences 9 and 10 swing from -V_ref to V_ref, so twice the charge
    size = 2 if number in (9, 10) else 1
    assert thesis_factor.is_Integer and abs(thesis_factor) == size
    assert merged_factor.is_Integer and abs(merged_factor) == size


@pytest.mark.parametrize("first, second", derivation.DUALS)
def test_duals_have_opposite_difference_and_same_charge(first, second):
    assert _thesis_factor(first) == -_thesis_factor(second)
    assert _merged_factor(first) == -_merged_factor(second)
    for number in (first, second):
        assert derivation.merged_reading(number).subs(C_R, C_S) == q / VDD
        assert _same(derivation.sequence_form(number).subs(C_R, C_S), V_DAC_cal - Q_other / C_C)


@pytest.mark.parametrize("number", SEQUENCES)
def test_merged_reading_is_the_general_form_reversed(number):
    # R counts code_cal - code_meas, the opposite sense of V_DAC_meas - V_DAC_cal
    thesis_reading = -(derivation.sequence_form(number) - V_DAC_cal) * C_C / V_ref
    assert _same(derivation.merged_reading(number), thesis_reading.subs({Q_other: q, V_ref: VDD}))


def test_reading_of_equation_3_18_is_sequence_5():
    assert _thesis_factor(5) == 1
    assert _thesis_factor(1) == -1


# MERGED READING

def test_merged_sequence_1():
    steps = derivation.merged_steps(1)
    reading = derivation.merged_reading(1)
    print(f"sequence 1: code_cal - code_meas = {steps}, R = {reading}")
    assert _same(steps, (C_R - C_S + q / VDD) / LSB_fF)
    assert _same(reading, C_R - C_S + q / VDD)
    assert steps.free_symbols.isdisjoint(CANCELLED | {C_C})


def test_merged_sequence_5():
    assert _same(derivation.merged_reading(5), -(C_R - C_S) + q / VDD)


# POSITIVE AND NEGATIVE PAIR

def test_pair_derived():
    difference, charge = derivation.pair()
    print(f"dC = {difference}, q/VDD = {charge}")
    assert _same(difference, (R_plus - R_minus) / 2)
    assert _same(charge, (R_plus + R_minus) / 2)


# dC and q/VDD in fF, both signs of each
PAIR_POINTS = [
    (Rational(27, 10), Rational(3, 10)),
    (Rational(27, 10), Rational(-4, 10)),
    (Rational(-27, 10), Rational(3, 10)),
    (Rational(-5, 4), Rational(-1, 20)),
    (Rational(36, 10), 0),
    (0, Rational(6, 10)),
]


@pytest.mark.parametrize("difference, charge", PAIR_POINTS)
def test_pair_split_matches_derivation(difference, charge):
    point = {C_R: 90 + difference, C_S: 90, VDD: Rational(33, 10), q: charge * Rational(33, 10)}
    positive = derivation.merged_reading(1).subs(point)
    negative = derivation.merged_reading(5).subs(point)
    derived_difference, derived_charge = derivation.pair()

    for first, second in ((positive, negative), (negative, positive)):
        split = thesis.pair_split(float(first), float(second))
        readings = {R_plus: first, R_minus: second}
        assert split.dc_ff == pytest.approx(float(derived_difference.subs(readings)), abs=1e-12)
        assert split.q_over_vdd_ff == pytest.approx(float(derived_charge.subs(readings)), abs=1e-12)

    split = thesis.pair_split(float(positive), float(negative))
    assert split.dc_ff == pytest.approx(float(difference), abs=1e-12)
    assert split.q_over_vdd_ff == pytest.approx(float(charge), abs=1e-12)


# GAIN TRIM

def test_trim_derived():
    lsb = derivation.trim_lsb()
    print(f"LSB_fF = {lsb}")
    assert _same(lsb, C_trim * ratio / (code_cal - code_meas))
    assert _same(lsb.subs(C_trim, C_T / ratio), C_T / (code_cal - code_meas))
    assert lsb.free_symbols.isdisjoint(CANCELLED | {C_C, C_R, C_S})


# C_trim in fF, ratio, code_cal, code_meas
TRIM_POINTS = [
    (340, Rational(1, 100), 700, 360),
    (250, Rational(1, 100), 700, 450),
    (Rational(5, 2), 1, 451, 450),
    (100, Rational(1, 20), 1023, 0),
]


@pytest.mark.parametrize("capacitance, step, calibrate, measure", TRIM_POINTS)
def test_trim_lsb_matches_derivation(capacitance, step, calibrate, measure):
    derived = derivation.trim_lsb().subs({C_trim: capacitance, ratio: step, code_cal: calibrate, code_meas: measure})

    # thesis.trim_lsb takes C_T, the trim capacitance times its step ratio
    closed = thesis.trim_lsb(float(capacitance * step), calibrate, measure)
    assert closed == pytest.approx(float(derived), rel=1e-12)


def test_trim_lsb_limits_match_derivation():
    at_limit = {C_trim: 250, ratio: Rational(1, 100), code_meas: 450}
    assert derivation.trim_lsb().subs({**at_limit, code_cal: 450}) == sympy.zoo
    with pytest.raises(thesis.ThesisInputError, match="undefined"):
        thesis.trim_lsb(2.5, 450, 450)

    assert derivation.trim_lsb().subs({**at_limit, code_cal: 449}) < 0
    with pytest.raises(thesis.ThesisInputError, match="below code_meas"):
        thesis.trim_lsb(2.5, 449, 450)


# sequence, dC and q/VDD in fF, code_cal
READING_POINTS = [
    (1, Rational(27, 10), Rational(3, 10), 700),
    (5, Rational(27, 10), Rational(3, 10), 400),
    (1, Rational(27, 10), Rational(-4, 10), 700),
    (5, Rational(27, 10), Rational(-4, 10), 200),
    (1, -1, Rational(1, 10), 512),
    (5, 0, 0, 512),
]


@pytest.mark.parametrize("number, difference, charge, calibrate", READING_POINTS)
def test_reading_ff_matches_derivation(number, difference, charge, calibrate):
    supply = Rational(33, 10)
    point = {C_R: 90 + difference, C_S: 90, VDD: supply, q: charge * supply, LSB_fF: Rational(1, 100)}
    steps = derivation.merged_steps(number).subs(point)
    assert steps.is_Integer
    measure = calibrate - int(steps)
    assert 0 <= measure <= 1023

    closed = thesis.reading_ff(calibrate, measure, 0.01)
    assert closed == pytest.approx(float(derivation.merged_reading(number).subs(point)), abs=1e-12)


# GARBLED INPUT

SEQUENCE_FUNCTIONS = [
    derivation.sequence_voltages,
    derivation.sequence_form,
    derivation.merged_steps,
    derivation.merged_reading,
]


@pytest.mark.parametrize("function", SEQUENCE_FUNCTIONS)
def test_sequence_number_limits(function):
    assert function(1) is not None
    assert function(10) is not None
    assert function(numpy.int64(5)) == function(5)
    for number in (0, 11, -1):
        with pytest.raises(DerivationError, match="no sequence"):
            function(number)


@pytest.mark.parametrize("function", SEQUENCE_FUNCTIONS)
def test_sequence_number_garbled(function):
    for number in GARBLED:
        with pytest.raises(DerivationError, match="sequence number"):
            function(number)


def test_derivation_error_is_a_tool_error():
    from waitcalsizer.errors import ToolError

    assert issubclass(DerivationError, ToolError)
    assert issubclass(DerivationError, ValueError)
