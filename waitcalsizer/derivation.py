import numbers

import sympy

from waitcalsizer.errors import ToolError

# Charge bookkeeping on the floating node X after "A Digital Technique for Precise Measurement of
# Capacitor Differences, with Application to Capacitive Integrated Sensors" (Kung, MIT, 1987),
# appendix A.2 (general form, table A.1) and appendix A.3 (merged sequence).


class DerivationError(ToolError, ValueError):
    pass


# THESIS SYMBOLS

C_R, C_S, C_P, C_C = sympy.symbols("C_R C_S C_P C_C")
V_plus = sympy.Symbol("V_+")
V_os, V_P, V_ref = sympy.symbols("V_os V_P V_ref")
V_R1, V_S1, V_R2, V_S2 = sympy.symbols("V_R1 V_S1 V_R2 V_S2")
V_DAC_cal, V_DAC_meas = sympy.symbols("V_DAC_cal V_DAC_meas")
Q_other = sympy.Symbol("Q_other")

# PLAN SYMBOLS

VDD, LSB_fF, q = sympy.symbols("VDD LSB_fF q")
code_cal, code_meas = sympy.symbols("code_cal code_meas")
C_trim, ratio, C_T, V_trim = sympy.symbols("C_trim ratio C_T V_trim")
R_plus, R_minus = sympy.symbols("R_+ R_-")
dC, q_over_VDD = sympy.symbols("dC q/VDD")

# TABLE A.1

# V_R1, V_S1, V_R2, V_S2 of each switching sequence
TABLE_A1 = {
    1: (0, V_ref, V_ref, 0),
    2: (0, 0, V_ref, -V_ref),
    3: (0, 0, -V_ref, V_ref),
    4: (0, -V_ref, -V_ref, 0),
    5: (V_ref, 0, 0, V_ref),
    6: (V_ref, -V_ref, 0, 0),
    7: (-V_ref, V_ref, 0, 0),
    8: (-V_ref, 0, 0, -V_ref),
    9: (V_ref, -V_ref, -V_ref, V_ref),
    10: (-V_ref, V_ref, V_ref, -V_ref),
}

DUALS = ((1, 5), (2, 6), (3, 7), (4, 8), (9, 10))


def sequence_voltages(number) -> dict:
    if number is None:
        raise DerivationError("sequence number is missing")
    if isinstance(number, bool) or not isinstance(number, numbers.Integral):
        raise DerivationError(f"sequence number must be an integer from 1 to 10, got {number!r}")
    if int(number) not in TABLE_A1:
        raise DerivationError(f"table A.1 has no sequence {number!r}, only 1 to 10")
    return dict(zip((V_R1, V_S1, V_R2, V_S2), map(sympy.sympify, TABLE_A1[int(number)])))


# CHARGE ON X

def _node_charge(v_x, plates) -> sympy.Expr:
    """Charge on the top plates at X, from (capacitance, bottom plate voltage) pairs."""
    return sum((capacitance * (v_x - bottom) for capacitance, bottom in plates), sympy.Integer(0))


def _solve(equation, unknown) -> sympy.Expr:
    solutions = sympy.solve(equation, unknown)
    if len(solutions) != 1:
        raise DerivationError(f"charge balance gives {len(solutions)} solutions for {unknown}, expected one")
    return sympy.simplify(solutions[0])


# GENERAL FORM, EQUATION A.1

def general_form() -> sympy.Expr:
    """V_DAC_meas from charge conservation on X, with C_P, V_os and V_+ left to cancel."""
    balanced = V_plus + V_os
    step_1 = _node_charge(balanced, [(C_P, V_P), (C_R, V_R1), (C_S, V_S1), (C_C, V_DAC_cal)])
    step_2 = _node_charge(balanced, [(C_P, V_P), (C_R, V_R2), (C_S, V_S2), (C_C, V_DAC_meas)])
    return _solve(sympy.Eq(step_1 + Q_other, step_2), V_DAC_meas)


def sequence_form(number) -> sympy.Expr:
    return sympy.simplify(general_form().subs(sequence_voltages(number)))


# MERGED READING

def merged_steps(number) -> sympy.Expr:
    """code_cal - code_meas of a merged measurement with the voltages of table A.1 sequence number.

    The DAC is a charge source of LSB_fF * VDD per code into X, and q reaches X at the phase change.
    V_ref becomes VDD. Only sequences 1 and 5 stay within the supplies of capfe, and the others
    are kept for comparison with the thesis.
    """
    voltages = {symbol: value.subs(V_ref, VDD) for symbol, value in sequence_voltages(number).items()}
    balanced = V_plus + V_os

    def charge(v_r, v_s, code):
        plates = [(C_P, V_P), (C_R, voltages[v_r]), (C_S, voltages[v_s]), (C_C, 0)]
        return _node_charge(balanced, plates) - code * LSB_fF * VDD

    calibrate = charge(V_R1, V_S1, code_cal)
    measure = charge(V_R2, V_S2, code_meas)
    solved = _solve(sympy.Eq(calibrate + q, measure), code_meas)
    return sympy.simplify(code_cal - solved)


def merged_reading(number) -> sympy.Expr:
    """The reading R = (code_cal - code_meas) * LSB_fF of a merged measurement."""
    # R has the opposite sign of the thesis's V_DAC_meas - V_DAC_cal, so sequence 1 reads +dC here
    # while the thesis's positive reading of equation 3.18 uses the voltages of sequence 5.
    return sympy.expand(merged_steps(number) * LSB_fF)


# POSITIVE AND NEGATIVE PAIR

def pair() -> tuple[sympy.Expr, sympy.Expr]:
    """dC and q/VDD in terms of R_+ (sequence 1) and R_- (its dual, sequence 5).

    The thesis's equations 3.18 to 3.20 carry 2 Q_R because one capacitor is discharged twice
    in the unmerged cycle. The merged sequence discharges it once, so q appears once.
    """
    as_pair = {C_R: C_S + dC, q: q_over_VDD * VDD}
    equations = [
        sympy.Eq(R_plus, merged_reading(1).subs(as_pair)),
        sympy.Eq(R_minus, merged_reading(5).subs(as_pair)),
    ]
    solved = sympy.solve(equations, [dC, q_over_VDD], dict=True)
    if len(solved) != 1:
        raise DerivationError(f"the pair gives {len(solved)} solutions for dC and q/VDD, expected one")
    return sympy.simplify(solved[0][dC]), sympy.simplify(solved[0][q_over_VDD])


# GAIN TRIM

def trim_lsb() -> sympy.Expr:
    """LSB_fF from a merged measurement in which only the trim driver steps, by ratio * VDD on C_trim."""
    balanced = V_plus + V_os

    def charge(v_trim, code):
        plates = [(C_P, V_P), (C_R, V_R1), (C_S, V_S1), (C_C, 0), (C_trim, v_trim)]
        return _node_charge(balanced, plates) - code * LSB_fF * VDD

    calibrate = charge(V_trim, code_cal)
    measure = charge(V_trim + ratio * VDD, code_meas)
    return _solve(sympy.Eq(calibrate, measure), LSB_fF)
