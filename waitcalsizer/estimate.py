"""First estimate of the coupling capacitor C_C from the plan's range budget, until the sizing engine replaces it."""

from waitcalsizer.inputs import Design

# Shares of the plan's range budget for the 90 fF pair (fF of dC): Cr - Cs mismatch, calibration window,
# quantisation and settling. They are scaled with the square root of Cr, roughly as mismatch and kT/C scale.
PLAN_CR_FF = 90.0
PLAN_SHARES_FF = {"mismatch": 1.0, "window": 1.2, "quantisation": 0.1}
BCS_MARGIN = 0.9


def coupling_ff(design: Design) -> float:
    scale = (design.cr / PLAN_CR_FF) ** 0.5
    span = 2 * design.range_ff + scale * sum(PLAN_SHARES_FF.values())
    return span / BCS_MARGIN
