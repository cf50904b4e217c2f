"""Sizing of capfe from a design input and device facts of the kit, following the plan's sizing section."""

import math
from dataclasses import dataclass, field

from waitcalsizer import caps, cmp_cell, switch_cell, thesis
from waitcalsizer.inputs import Design
from waitcalsizer.switch import SwitchFacts
from waitcalsizer.errors import ToolError

CODES = 1024
ADDED_CP_FF = 500.0
BCS_MARGIN = 0.9  # the span is divided by this for the MIM corner that lowers every capacitor
QUANTISATION_LSB = 8
# Sigma of the MSB step. A unit sized for 0.15 left the extracted capfe_dac at 0.171 in 40 samples with a
# systematic step of 0.89 from the fringe of D to the bottom plates, and one sample under the own row's
# 0.5, so the unit is sized for 0.125. The larger unit then gave 0.101 in the same 40 samples.
DNL_SIGMA_LSB = 0.125
SETTLE_SHARE = 1 / 20  # of a clock, for X through S3
SETTLE_TO_LSB = 0.1
NOISE_PREAMP_V = 15e-6
NOISE_VCM_V = 15e-6
SUPPLY_A = 100e-6
PREAMP_MAX_A = 40e-6
PAIR_GM_ID = 15.0  # 1/V, moderate inversion for the NMOS input pair
LOAD_GM_ID = 8.0  # 1/V, the PMOS mirror nearer strong inversion, so it adds less noise and offset
VCM_MAX_A = 5e-6
GAMMA = 2 / 3  # thermal noise factor of a long channel
SIGMA = 3
STEP_LSB = 0.5  # the least step at X the comparator must resolve
CHARGE_GAIN_FLOOR = 3.0  # PRE's move for STEP_LSB over the latch's rms noise
TRIM_STRAY_FF = 1.0  # worst stray from the trim driver's lead to X
STRAY_READING_PCT = 3.0  # of Cr, the reading on which the stray's share is stated
# Latch figures of the comparator study in build/cmpwork, from transient noise with the latch's channel noise
# added by hand and from its decision runs. The comparator bench measures them again.
LATCH_NOISE_V = 1.85e-3  # rms at the latch input, worst at ff_hot
LATCH_OFFSET_V = 0.28e-3  # the latch's own offset from a probit fit, worst at ff_hot
HOLD_STEP_V = 75.6e-3  # HOLD below PRE once MH has opened, worst at ff_hot with C_X + 500 fF


class SizingError(ToolError, ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class PairFacts:
    """An input pair device at gm/ID and L, tt, 27 C."""

    gm_id: float  # 1/V
    length_um: float
    current_per_width: float  # A/um
    gain: float  # gm/gds
    cgg_per_width: float  # F/um


@dataclass(frozen=True)
class Facts:
    avt_n: float  # V um, threshold mismatch of one HV NMOS
    avt_p: float  # V um, one HV PMOS
    a_mim: float  # fraction um, one MIM capacitor
    switch: dict  # corner name: SwitchFacts, run at that corner's supply and temperature
    pair_n: tuple  # PairFacts of the input pair, one per length, by increasing length
    load_p: tuple  # PairFacts of the mirror load, one per length
    min_width_um: float
    min_length_um: float
    sources: dict = field(default_factory=dict)


def corners(design: Design) -> list[Corner]:
    """The specification's three corners and the crossings the ranges allow, for worst-case picks."""
    low, high = design.vdd_min, design.vdd_max
    cold, hot = design.temp_min, design.temp_max
    return [
        Corner("tt", "tt", design.vdd, 27.0),
        Corner("ss_cold", "ss", low, cold),
        Corner("ff_hot", "ff", high, hot),
        Corner("ff_hot_low", "ff", low, hot),
        Corner("ss_cold_high", "ss", high, cold),
    ]


def worst(values: dict) -> tuple[str, float]:
    """The key with the greatest value; a tie keeps the first key."""
    if not values:
        raise SizingError("no values to pick a worst case from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"value of {key} is not a number: {value!r}")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# CAPACITANCES

def mim_sigma_ff(capacitance_ff: float, a_mim: float) -> float:
    """Sigma in fF of one MIM capacitor of CAPACITANCE_FF, from the Pelgrom term A_MIM (fraction um)."""
    area_density, _ = caps.mim_density()
    area = capacitance_ff / area_density
    return capacitance_ff * a_mim / math.sqrt(area)


def dac_unit(a_mim: float) -> dict:
    """Unit of the DAC whose MSB step has a sigma of DNL_SIGMA_LSB, from 1023 independent units."""
    area = (math.sqrt(CODES - 1) * a_mim / DNL_SIGMA_LSB) ** 2
    grid = caps.kit.rule("grid")
    side = math.ceil(math.sqrt(area) / grid - 1e-9) * grid
    side = round(side, 6)
    unit_ff = caps.mim_ff(side, side)
    return {
        "side_um": side,
        "unit_ff": unit_ff,
        "msb_sigma_lsb": math.sqrt(CODES - 1) * a_mim / side,
        "total_ff": CODES * unit_ff,
    }


# SWITCH S3

def s3_charge(width_um: float, length_um: float, facts: SwitchFacts, vdd: float, node_f: float) -> float:
    """Worst charge in C that S3 leaves on X when it opens, negative.

    Equation 4.1 with all of the channel charge on the node, and with the whole triode channel
    W L Cox (VGS - VT) in place of the thesis's 2/3, because the switch opens at zero VDS. With the
    2/3 the simulated charge of S_V onto VREF exceeded this figure.
    """
    return thesis.switch_injection(
        width_um * 1e-6,
        length_um * 1e-6,
        vdd - vdd / 2,
        facts.threshold_v,
        facts.cox_f_per_m2,
        facts.overlap_f_per_m,
        node_f,
        channel_share=1.0,
        channel_factor=1.0,
    ).charge_c


# THE WHOLE SIZING

def size(design: Design, facts: Facts, pd_ff: float = 0.0) -> dict:
    """The sizing of DESIGN, with PD_FF the parasitic capacitance of D estimated from the drawn DAC."""
    if isinstance(pd_ff, bool) or not isinstance(pd_ff, (int, float)) or not math.isfinite(pd_ff) or pd_ff < 0:
        raise SizingError(f"parasitic of D {pd_ff!r} fF is not a number of at least 0")
    report = {"design": design.name, "sources": facts.sources}
    every = corners(design)
    by_name = {corner.name: corner for corner in every}

    # comparator
    preamp = preamplifier(facts, every)
    input_f = preamp["input_f"]
    latch = latch_residual(facts)

    # VCM: kT/C of its decoupling at the hottest corner, unless it is sampled with S3
    vcm_f = thesis.ktc_capacitance(NOISE_VCM_V, thesis.kelvin(design.temp_max))
    report["vcm"] = {
        "decoupling_for_budget_pf": vcm_f * 1e12,
        "noise_budget_uv": NOISE_VCM_V * 1e6,
        "current_budget_ua": VCM_MAX_A * 1e6,
        "corner": f"{design.temp_max:g} C",
    }

    # S3 from the smallest device up, C_C from the span; each depends on the other through C_X and the LSB
    s3_length = facts.min_length_um
    s3_width = facts.min_width_um
    slow_name, slow_r = worst({corner.name: _switch(facts, corner).resistance_ohm_sq for corner in every})
    slow = by_name[slow_name]
    allowed_s = SETTLE_SHARE / (design.clock * 1e3)
    dac = dac_unit(facts.a_mim)
    cc_ff = 0.0
    for _ in range(8):
        junction_f = max(_switch(facts, corner).junction_f_per_m for corner in every) * s3_width * 1e-6
        cx_total = (design.cr + design.cs + design.cp + cc_ff) * 1e-15 + input_f + junction_f
        cx_added = cx_total + ADDED_CP_FF * 1e-15
        gain_per_c = charge_gain(preamp["gain"], preamp["feedback_f"], cx_added)
        budget = _budget(
            design, facts, every, cx_total, cx_added, s3_width, s3_length, preamp["residual_v"], latch["one_side_v"] / gain_per_c
        )
        span = budget["span_ff"]
        cc_ff = span * (dac["total_ff"] + pd_ff) / (dac["total_ff"] - span)
        lsb_ff = span / CODES
        lsb_v = lsb_ff * 1e-15 * slow.vdd / cx_added
        steps = math.log((slow.vdd / 2) / (SETTLE_TO_LSB * lsb_v))
        needed_ratio = slow_r * cx_added * steps / allowed_s
        s3_width = max(facts.min_width_um, round(needed_ratio * s3_length + 0.005, 2))

    report["capacitance"] = {
        "cx_ff": cx_total * 1e15,
        "cx_added_ff": cx_added * 1e15,
        "cc_ff": cc_ff,
        "parts_ff": {
            "cr": design.cr,
            "cs": design.cs,
            "cc": cc_ff,
            "preamp_input": input_f * 1e15,
            "s3_junction": junction_f * 1e15,
            "cp": design.cp,
        },
    }
    report["budget"] = budget
    report["comparator"] = comparator_report(preamp, latch, every, gain_per_c, lsb_ff)
    report["dac"] = dac | {"parasitic_d_ff": pd_ff}
    report["dac"] |= dac_driver(facts, every, design.clock, dac["unit_ff"], series_ff(cc_ff, cx_added * 1e15) + pd_ff)
    report["lsb_ff"] = lsb_ff

    window = budget["shares"]["window"]
    bound = by_name[window["s3_corner"]]
    per_um = -s3_charge(1.0, s3_length, _switch(facts, bound), bound.vdd, cx_added)
    bound_width = window["one_side_ff"] * 1e-15 * bound.vdd / per_um
    report["s3"] = {
        "w_um": s3_width,
        "l_um": s3_length,
        "settling_corner": slow_name,
        "on_resistance_kohm": slow_r * s3_length / s3_width / 1e3,
        "time_constant_ns": slow_r * s3_length / s3_width * cx_added * 1e9,
        "time_constants_needed": steps,
        "allowed_ns": allowed_s * 1e9,
        "needed_w_over_l": needed_ratio,
        "worst_charge_fc": window["s3_ff"] / 2 * bound.vdd,
        "worst_charge_corner": window["s3_corner"],
        "bound_w_um": round(bound_width, 3),
        "bound_w_over_l": bound_width / s3_length,
    }
    # reset code: the expected calibration code, S3's pull minus S_V's, lands on the middle code
    symmetric_codes = math.ceil((window["symmetric_ff"] + window["latch_ff"] / 2) / lsb_ff)
    reset = CODES // 2 - round((window["s3_ff"] - window["sv_ff"]) / 2 / lsb_ff)
    report["codes"] = {
        "reset": reset,
        "window_low": reset - math.ceil(window["sv_ff"] / lsb_ff) - symmetric_codes,
        "window_high": reset + math.ceil(window["s3_ff"] / lsb_ff) + symmetric_codes,
        "convention": "a higher code moves X up; S3 pulls X down and S_V pulls VREF down when they open",
    }

    # sampled kT/C of X
    report["ktc"] = {
        f"{temp:g}C": {
            "cx_uv": thesis.ktc_voltage(cx_total, thesis.kelvin(temp)) * 1e6,
            "cx_added_uv": thesis.ktc_voltage(cx_added, thesis.kelvin(temp)) * 1e6,
            "cx_added_ac": thesis.ktc_charge(cx_added, thesis.kelvin(temp)) * 1e18,
        }
        for temp in (design.temp_min, 27.0, design.temp_max)
    }

    # supply
    report["supply"] = {
        "preamp_ua": PREAMP_MAX_A * 1e6,
        "vcm_ua": VCM_MAX_A * 1e6,
        "total_ua": (PREAMP_MAX_A + VCM_MAX_A) * 1e6,
        "budget_ua": SUPPLY_A * 1e6,
    }
    if PREAMP_MAX_A + VCM_MAX_A > SUPPLY_A:
        raise SizingError("the preamplifier and VCM take more than the supply budget")
    return report


def _switch(facts: Facts, corner: Corner) -> SwitchFacts:
    try:
        found = facts.switch[corner.name]
    except KeyError:
        raise SizingError(f"no switch facts for corner {corner.name}") from None
    if abs(found.vdd_v - corner.vdd) > 1e-6 or abs(found.temperature_c - corner.temp) > 1e-6:
        raise SizingError(
            f"switch facts of {corner.name} were run at {found.vdd_v:g} V and {found.temperature_c:g} C, "
            f"but the design puts that corner at {corner.vdd:g} V and {corner.temp:g} C"
        )
    return found


def _budget(design, facts, every, hold_f, cx_added_f, s3_width, s3_length, residual_v, latch_c) -> dict:
    """Range budget in fF of dC, each share at its worst corner.

    S3 pulls X down when it opens, and S_V, equal to S3, pulls the held reference VREF down on C_H, which
    the capfe_switch cell makes equal to C_X. Seen from X with 500 fF added, the S_V charge counts
    C_X / C_H times, so the window is wider on that side. LATCH_C is the charge at X that the latch and
    the held PRE level leave on one side.
    """
    mismatch = SIGMA * math.sqrt(2) * mim_sigma_ff(design.cr, facts.a_mim)

    s3 = {}
    sv = {}
    ktc = {}
    latch = {}
    for corner in every:
        charge = s3_charge(s3_width, s3_length, _switch(facts, corner), corner.vdd, cx_added_f)
        s3[corner.name] = -charge / corner.vdd * 1e15
        sv[corner.name] = -charge * cx_added_f / hold_f / corner.vdd * 1e15
        ktc[corner.name] = (
            SIGMA * thesis.ktc_charge(cx_added_f, thesis.kelvin(corner.temp)) / corner.vdd * 1e15
            + SIGMA * residual_v * cx_added_f / corner.vdd * 1e15
        )
        latch[corner.name] = 2 * latch_c / corner.vdd * 1e15
    s3_corner, s3_ff = worst(s3)
    sv_corner, sv_ff = worst(sv)
    ktc_corner, symmetric = worst(ktc)
    latch_corner, latch_ff = worst(latch)
    window = 2 * s3_ff + 2 * sv_ff + 2 * symmetric + latch_ff

    fixed = 2 * design.range_ff + 2 * mismatch + window
    span = fixed / (BCS_MARGIN - QUANTISATION_LSB / CODES)
    return {
        "span_ff": span,
        "shares": {
            "dc_range": {"ff": 2 * design.range_ff, "corner": "input, both signs"},
            "mismatch": {"ff": 2 * mismatch, "corner": "3 sigma of Cr - Cs, both signs"},
            "window": {
                "ff": window,
                "s3_ff": 2 * s3_ff,
                "s3_corner": s3_corner,
                "sv_ff": 2 * sv_ff,
                "sv_corner": sv_corner,
                "hold_ff": hold_f * 1e15,
                "symmetric_ff": symmetric,
                "symmetric_corner": ktc_corner,
                "latch_ff": latch_ff,
                "latch_corner": latch_corner,
                "one_side_ff": 2 * s3_ff + symmetric + latch_ff / 2,
            },
            "trim": {
                "ff": 0.0,
                "ct_ff": design.ct,
                "c_trim_ff": design.c_trim,
                "ratio_pct": design.trim_ratio,
                "inside": design.ct <= design.range_ff + 1e-12,
                "stray_ff": TRIM_STRAY_FF,
                "stray_reading_ff": design.cr * STRAY_READING_PCT / 100,
                "stray_error_ff": trim_stray_error_ff(
                    design.ct, TRIM_STRAY_FF, design.trim_ratio / 100, design.cr * STRAY_READING_PCT / 100
                ),
            },
            "quantisation": {"ff": QUANTISATION_LSB * span / CODES, "lsb": QUANTISATION_LSB},
            "bcs_margin": {"ff": span - span * BCS_MARGIN, "divisor": BCS_MARGIN},
        },
    }


def trim_stray_error_ff(ct_ff: float, stray_ff: float, ratio: float, reading_ff: float) -> float:
    """Reading minus truth of READING_FF after a trim whose driver also steps STRAY_FF onto X by VDD * RATIO.

    The stray adds STRAY_FF * RATIO to the trim's charge, so LSB_fF reads low by that share of C_T.
    """
    for name, value in (("ct_ff", ct_ff), ("ratio", ratio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"trim {name} {value!r} is not a positive number")
    for name, value in (("stray_ff", stray_ff), ("reading_ff", reading_ff)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"trim {name} {value!r} is not a number")
    charge = stray_ff * ratio
    return -reading_ff * charge / (ct_ff + charge)


# COMPARATOR

def nearest(points, length_um: float, what: str) -> PairFacts:
    """The table entry at the length nearest LENGTH_UM, of two equally near the longer."""
    if not points:
        raise SizingError(f"no gm/ID facts for the {what}")
    for entry in points:
        values = (entry.gm_id, entry.length_um, entry.current_per_width, entry.gain, entry.cgg_per_width)
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"gm/ID facts of the {what} at L = {entry.length_um!r} um hold {value!r}, not a positive number")
    return min(points, key=lambda entry: (abs(entry.length_um - length_um), -entry.length_um))


def preamplifier(facts: Facts, every: list) -> dict:
    """capfe_cmp's preamplifier from the gm/ID tables at tt, 27 C.

    The tables hold one gm/ID for the pair and one for the load, so M2 at its width sets the branch current
    at the pair's gm/ID, and the mirror and the cascode carry that current at their own table's gm/ID.
    """
    devices = {name: device for name, device, _ in cmp_cell.instances()}
    missing = [name for name in ("M2", "MP2", "MC") if name not in devices]
    if missing:
        raise SizingError(f"capfe_cmp has no device {', '.join(missing)}")
    pair, load, cascode = devices["M2"], devices["MP2"], devices["MC"]
    pair_point = nearest(facts.pair_n, pair.l, "input pair")
    load_point = nearest(facts.load_p, load.l, "mirror load")
    cascode_point = nearest(facts.pair_n, cascode.l, "input pair")

    branch_a = pair.w * pair_point.current_per_width
    gm_pair = pair_point.gm_id * branch_a
    gm_load = load_point.gm_id * branch_a
    gm_cascode = cascode_point.gm_id * branch_a
    pair_ohm = pair_point.gain / gm_pair
    cascode_ohm = cascode_point.gain / gm_cascode
    load_ohm = load_point.gain / gm_load
    stacked_ohm = cascode_ohm + pair_ohm * (1 + gm_cascode * cascode_ohm)
    output_ohm = load_ohm * stacked_ohm / (load_ohm + stacked_ohm)
    gain = gm_pair * output_ohm

    # gate-drain capacitance of M2
    overlap_corner, overlap = worst({corner.name: _switch(facts, corner).overlap_f_per_m for corner in every})
    gate_drain_f = overlap * pair.w * 1e-6
    gate_f = pair.w * pair_point.cgg_per_width
    # M2's drain follows X by gm_pair / gm_cascode, and only PAIR_OHM / STACKED_OHM of PRE's swing
    # comes down through the cascode
    miller_f = gate_drain_f * gm_pair / gm_cascode
    feedback_f = gate_drain_f * pair_ohm / stacked_ohm

    offset_sigma = math.sqrt(
        2 * (facts.avt_n / math.sqrt(pair.w * pair.l)) ** 2
        + 2 * (gm_load / gm_pair * facts.avt_p / math.sqrt(load.w * load.l)) ** 2
    )
    side = cmp_cell.MIMS["CP"].side_um
    pre_f = caps.mim_ff(side, side) * 1e-15
    bandwidth_hz = 1 / (2 * math.pi * output_ohm * pre_f)
    return {
        "devices": {
            role: {"name": name, "w_um": device.w, "l_um": device.l, "table_l_um": point.length_um, "gm_id": point.gm_id}
            for role, name, device, point in (
                ("pair", "M2", pair, pair_point),
                ("load", "MP2", load, load_point),
                ("cascode", "MC", cascode, cascode_point),
            )
        },
        "branch_a": branch_a,
        "gm_pair": gm_pair,
        "gm_load": gm_load,
        "gm_cascode": gm_cascode,
        "gain": gain,
        "gate_f": gate_f,
        "gate_drain_f": gate_drain_f,
        "overlap_corner": overlap_corner,
        "miller_f": miller_f,
        "input_f": gate_f + miller_f,
        "feedback_f": feedback_f,
        "offset_sigma_v": offset_sigma,
        "residual_v": offset_sigma / gain,
        "pre_f": pre_f,
        "bandwidth_hz": bandwidth_hz,
        "noise_bandwidth_hz": math.pi / 2 * bandwidth_hz,
    }


def charge_gain(gain: float, feedback_f: float, node_f: float) -> float:
    """dV(PRE)/dQ(X) in V/C with NODE_F on X, A / (C_X + (1 + A) C_gd,eff)."""
    return gain / (node_f + (1 + gain) * feedback_f)


def preamp_noise(preamp: dict, every: list) -> tuple[str, float]:
    """Thermal noise of the preamplifier in V rms at X per decision, at the worst corner's temperature.

    The tt device figures stand for every corner and only kT changes. Flicker noise is left to the
    comparator bench."""
    ratio = preamp["gm_load"] / preamp["gm_pair"]
    density = {
        corner.name: 2 * (1 + ratio) * 4 * thesis.BOLTZMANN * thesis.kelvin(corner.temp) * GAMMA / preamp["gm_pair"]
        for corner in every
    }
    corner, worst_density = worst(density)
    return corner, math.sqrt(worst_density * preamp["noise_bandwidth_hz"])


def latch_residual(facts: Facts) -> dict:
    """What the latch and the held PRE level leave at the latch input, one side in V."""
    devices = {name: device for name, device, _ in cmp_cell.instances()}
    missing = [name for name in ("ML1", "ML2") if name not in devices]
    if missing:
        raise SizingError(f"capfe_cmp has no device {', '.join(missing)}")
    mismatch = math.sqrt(sum((facts.avt_n / math.sqrt(devices[name].w * devices[name].l)) ** 2 for name in ("ML1", "ML2")))
    return {
        "hold_step_v": HOLD_STEP_V,
        "offset_v": LATCH_OFFSET_V,
        "mismatch_sigma_v": mismatch,
        "one_side_v": HOLD_STEP_V + LATCH_OFFSET_V + SIGMA * mismatch,
    }


def step_move(every: list, gain_per_c: float, lsb_ff: float) -> tuple[str, float]:
    """The least move of PRE in V for STEP_LSB at X, an LSB being LSB_FF times the corner's VDD in charge."""
    moves = {corner.name: -gain_per_c * STEP_LSB * lsb_ff * 1e-15 * corner.vdd for corner in every}
    corner, least = worst(moves)
    return corner, -least


def comparator_report(preamp: dict, latch: dict, every: list, gain_per_c: float, lsb_ff: float) -> dict:
    move_corner, move_v = step_move(every, gain_per_c, lsb_ff)
    noise_corner, noise_v = preamp_noise(preamp, every)
    ratio = move_v / LATCH_NOISE_V
    return {
        "devices": preamp["devices"],
        "length_rule": "nearest table length, the longer of two equally near",
        "branch_current_ua": preamp["branch_a"] * 1e6,
        "tail_current_ua": 2 * preamp["branch_a"] * 1e6,
        "gm_pair_us": preamp["gm_pair"] * 1e6,
        "gm_load_us": preamp["gm_load"] * 1e6,
        "gm_cascode_us": preamp["gm_cascode"] * 1e6,
        "gain": preamp["gain"],
        "input_capacitance_ff": preamp["input_f"] * 1e15,
        "gate_ff": preamp["gate_f"] * 1e15,
        "miller_ff": preamp["miller_f"] * 1e15,
        "gate_drain_ff": preamp["gate_drain_f"] * 1e15,
        "gate_drain_corner": preamp["overlap_corner"],
        "feedback_ff": preamp["feedback_f"] * 1e15,
        "offset_sigma_mv": preamp["offset_sigma_v"] * 1e3,
        "residual_uv": preamp["residual_v"] * 1e6,
        "charge_gain_ff": 1 / gain_per_c * 1e15,
        "step_lsb": STEP_LSB,
        "step_move_mv": move_v * 1e3,
        "step_corner": move_corner,
        "latch_noise_mv": LATCH_NOISE_V * 1e3,
        "floor_ratio": ratio,
        "floor": CHARGE_GAIN_FLOOR,
        "floor_met": ratio >= CHARGE_GAIN_FLOOR,
        "pre_load_ff": preamp["pre_f"] * 1e15,
        "bandwidth_khz": preamp["bandwidth_hz"] / 1e3,
        "noise_bandwidth_khz": preamp["noise_bandwidth_hz"] / 1e3,
        "noise_uv": noise_v * 1e6,
        "noise_corner": noise_corner,
        "noise_budget_uv": NOISE_PREAMP_V * 1e6,
        "noise_met": noise_v <= NOISE_PREAMP_V,
        "latch": {
            "hold_step_mv": latch["hold_step_v"] * 1e3,
            "offset_mv": latch["offset_v"] * 1e3,
            "mismatch_sigma_mv": latch["mismatch_sigma_v"] * 1e3,
            "one_side_mv": latch["one_side_v"] * 1e3,
        },
    }


# DAC DRIVERS

DAC_BITS = CODES.bit_length() - 1


def series_ff(first: float, second: float) -> float:
    return first * second / (first + second)


def dac_step(bit: int, on_ohm: float, unit_ff: float, load_ff: float) -> tuple[float, float]:
    """Time constant in s of a step of group BIT at D, and the time constants it needs to come within SETTLE_TO_LSB.

    The group's bottom plates move through ON_OHM into its own units in series with the rest of D, which is
    the other units and LOAD_FF (C_C in series with X, and the parasitic of D)."""
    group_f = 2**bit * unit_ff * 1e-15
    node_f = (2**DAC_BITS * unit_ff + load_ff) * 1e-15
    return on_ohm * group_f * (node_f - group_f) / node_f, math.log(2**bit / SETTLE_TO_LSB)


def _device(device: switch_cell.Device) -> dict:
    return {"w_um": device.w, "l_um": device.l, "ng": device.ng}


def dac_driver(facts: Facts, every: list, clock_khz: float, unit_ff: float, load_ff: float) -> dict:
    """The bottom-plate buffer of every DAC group, and the settling of its slowest step.

    The buffer starts as capfe_switch's bottom-plate driver, and only its output stage is widened, in whole
    grid steps, until the slowest step settles within SETTLE_SHARE of a clock at the slowest corner.
    """
    slow_name, slow_ohm_sq = worst({corner.name: _switch(facts, corner).resistance_ohm_sq for corner in every})
    allowed_s = SETTLE_SHARE / (clock_khz * 1e3)
    out_n, out_p = switch_cell.DRIVER_OUT_N, switch_cell.DRIVER_OUT_P

    # The switch facts are taken at VGS = VDD/2, so they overstate the driver's resistance, whose gate sees
    # the full supply. The output PMOS keeps capfe_switch's ratio of twice the NMOS width, which makes the
    # rising and falling edges alike, so one resistance stands for both.
    def slowest(width: float) -> tuple[int, float, float, float]:
        on_ohm = slow_ohm_sq * out_n.l / width
        steps = {bit: dac_step(bit, on_ohm, unit_ff, load_ff) for bit in range(DAC_BITS)}
        bit = max(steps, key=lambda key: steps[key][0] * steps[key][1])
        return bit, on_ohm, *steps[bit]

    width = out_n.w
    bit, on_ohm, tau, count = slowest(width)
    if tau * count > allowed_s:
        # whole fingers of at most FINGER_MAX_UM on the grid, so the PMOS at the same ratio splits too
        grid = caps.kit.rule("grid")
        needed = out_n.w * tau * count / allowed_s
        fingers = math.ceil(needed / switch_cell.FINGER_MAX_UM - 1e-9)
        finger = math.ceil(needed / fingers / grid - 1e-9) * grid
        width = round(fingers * finger, 6)
        bit, on_ohm, tau, count = slowest(width)
        ratio = round(out_p.w / out_n.w)
        out_n = switch_cell.Device(out_n.model, width, out_n.l, fingers)
        p_width = round(ratio * width, 6)
        out_p = switch_cell.Device(out_p.model, p_width, out_p.l, switch_cell.fingers(out_p.model, p_width))

    return {
        "driver": {
            "in_n": _device(switch_cell.DRIVER_IN_N),
            "in_p": _device(switch_cell.DRIVER_IN_P),
            "out_n": _device(out_n),
            "out_p": _device(out_p),
        },
        "driver_settling": {
            "corner": slow_name,
            "on_resistance_kohm": on_ohm / 1e3,
            "load_ff": load_ff,
            "worst_bit": bit,
            "time_constant_ns": tau * 1e9,
            "time_constants_needed": count,
            "settle_ns": tau * count * 1e9,
            "allowed_ns": allowed_s * 1e9,
            "widened": width != switch_cell.DRIVER_OUT_N.w,
        },
    }


# REPORT

def report_text(sizing: dict) -> str:
    """A short plain-text report of a sizing, every share and budget line with its value and corner."""
    budget = sizing["budget"]
    shares = budget["shares"]
    window = shares["window"]
    capacitance = sizing["capacitance"]
    comparator = sizing["comparator"]
    s3 = sizing["s3"]
    dac = sizing["dac"]
    codes = sizing["codes"]
    driver = dac["driver"]
    settling = dac["driver_settling"]
    parasitic = "estimated from the drawn geometry and the kit's layer table" if dac["parasitic_d_ff"] else "none given"
    lines = [
        f"Sizing of {sizing['design']}",
        "",
        "Top node X (fF)",
        *(f"  {name:<14} {value:9.3f}" for name, value in capacitance["parts_ff"].items()),
        f"  {'C_X':<14} {capacitance['cx_ff']:9.3f}",
        f"  {'C_X + 500 fF':<14} {capacitance['cx_added_ff']:9.3f}",
        "",
        "Range budget (fF of dC)",
        f"  dC range               {shares['dc_range']['ff']:8.4f}  {shares['dc_range']['corner']}",
        f"  Cr - Cs mismatch       {shares['mismatch']['ff']:8.4f}  {shares['mismatch']['corner']}",
        f"  S3 charge, twice       {window['s3_ff']:8.4f}  worst at {window['s3_corner']}",
        f"  S_V charge, twice      {window['sv_ff']:8.4f}  worst at {window['sv_corner']}, seen at X through C_X / C_H ({window['hold_ff']:.1f} fF)",
        f"  kT/C and residual      {2 * window['symmetric_ff']:8.4f}  3 sigma, both signs, worst at {window['symmetric_corner']}",
        f"  latch and HOLD         {window['latch_ff']:8.4f}  step, offset and 3 sigma through the charge gain, both signs, worst at {window['latch_corner']}",
        f"  quantisation           {shares['quantisation']['ff']:8.4f}  {shares['quantisation']['lsb']} LSB",
        f"  MIM corner margin      {shares['bcs_margin']['ff']:8.4f}  span divided by {shares['bcs_margin']['divisor']}",
        f"  span                   {budget['span_ff']:8.4f}",
        f"  C_T                    {shares['trim']['ct_ff']:8.4f}  C_trim {shares['trim']['c_trim_ff']:g} fF stepped by "
        f"{shares['trim']['ratio_pct']:g} % of VDD, inside the dC range: {'yes' if shares['trim']['inside'] else 'no'}",
        f"  trim lead stray        {shares['trim']['stray_error_ff']:8.4f}  {shares['trim']['stray_ff']:g} fF from the driver's lead to X, "
        f"on a {shares['trim']['stray_reading_ff']:g} fF reading",
        "",
        f"LSB {sizing['lsb_ff']:.5f} fF, C_C {capacitance['cc_ff']:.3f} fF",
        f"DAC unit {dac['unit_ff']:.3f} fF ({dac['side_um']:.3f} um square), MSB step sigma {dac['msb_sigma_lsb']:.3f} LSB, "
        f"1024 units {dac['total_ff'] / 1000:.3f} pF, D parasitic {dac['parasitic_d_ff']:.1f} fF ({parasitic})",
        f"DAC driver, output NMOS {driver['out_n']['w_um']}/{driver['out_n']['l_um']} um, output PMOS "
        f"{driver['out_p']['w_um']}/{driver['out_p']['l_um']} um, input {driver['in_n']['w_um']}/{driver['in_n']['l_um']} and "
        f"{driver['in_p']['w_um']}/{driver['in_p']['l_um']} um{' (output widened)' if settling['widened'] else ''}",
        f"  slowest step b{settling['worst_bit']} at {settling['corner']}: {settling['on_resistance_kohm']:.2f} kohm, "
        f"tau {settling['time_constant_ns']:.2f} ns, {settling['time_constants_needed']:.1f} tau, "
        f"{settling['settle_ns']:.0f} of {settling['allowed_ns']:.0f} ns",
        f"Codes: reset {codes['reset']}, calibration window {codes['window_low']} to {codes['window_high']} ({codes['convention']})",
        "",
        f"S3 W/L {s3['w_um']}/{s3['l_um']} um: settling at {s3['settling_corner']}, {s3['on_resistance_kohm']:.2f} kohm, "
        f"tau {s3['time_constant_ns']:.2f} ns, {s3['time_constants_needed']:.1f} tau in {s3['allowed_ns']:.0f} ns "
        f"(needs W/L {s3['needed_w_over_l']:.3f})",
        f"  worst charge {s3['worst_charge_fc']:.3f} fC at {s3['worst_charge_corner']} (equation 4.1, whole triode channel, all of it on X), "
        f"bound W {s3['bound_w_um']} um (W/L {s3['bound_w_over_l']:.2f})",
        "",
        "Comparator (capfe_cmp, gm/ID tables at tt, 27 C, each device at the nearest table length, the longer of two equally near)",
        "  " + ", ".join(
            f"{device['name']} {device['w_um']:g}/{device['l_um']:g} um at gm/ID {device['gm_id']:g} (table {device['table_l_um']:g} um)"
            for device in comparator["devices"].values()
        ),
        f"  branch {comparator['branch_current_ua']:.2f} uA and tail {comparator['tail_current_ua']:.2f} uA at the pair's gm/ID, "
        f"gm {comparator['gm_pair_us']:.1f} uS pair and {comparator['gm_load_us']:.1f} uS load, gain {comparator['gain']:.0f}",
        f"  input capacitance {comparator['input_capacitance_ff']:.1f} fF (C_gg {comparator['gate_ff']:.1f} fF and "
        f"{comparator['miller_ff']:.1f} fF from the swing of M2's drain), C_gd {comparator['gate_drain_ff']:.1f} fF at "
        f"{comparator['gate_drain_corner']}, {comparator['feedback_ff']:.4f} fF of it from PRE through the cascode",
        f"  offset sigma {comparator['offset_sigma_mv']:.3f} mV, {comparator['residual_uv']:.3f} uV left after the reset loop",
        f"  charge gain dV(PRE)/dQ(X) 1/({comparator['charge_gain_ff']:.3f} fF) with C_X + 500 fF, PRE moves "
        f"{comparator['step_move_mv']:.2f} mV for {comparator['step_lsb']:g} LSB at {comparator['step_corner']}",
        f"  {comparator['floor_ratio']:.1f} times the latch's {comparator['latch_noise_mv']:.2f} mV rms, "
        f"floor {comparator['floor']:g}: {'met' if comparator['floor_met'] else 'MISSED'}",
        f"  thermal noise {comparator['noise_uv']:.2f} uV rms at X per decision at {comparator['noise_corner']}, budget "
        f"{comparator['noise_budget_uv']:.0f} uV: {'met' if comparator['noise_met'] else 'MISSED'} "
        f"(bandwidth {comparator['bandwidth_khz']:.2f} kHz on CP {comparator['pre_load_ff']:.1f} fF, flicker noise measured by the comparator bench)",
        f"  latch input: HOLD step {comparator['latch']['hold_step_mv']:.1f} mV, latch offset {comparator['latch']['offset_mv']:.2f} mV "
        f"(comparator study, measured again by the comparator bench), ML1 and ML2 mismatch sigma {comparator['latch']['mismatch_sigma_mv']:.2f} mV",
        f"VCM: {sizing['vcm']['decoupling_for_budget_pf']:.1f} pF of decoupling for {sizing['vcm']['noise_budget_uv']:.0f} uV at {sizing['vcm']['corner']}, "
        f"or VCM sampled when S3 opens",
        "",
        "Sampled kT/C of X",
        *(
            f"  {temp:>6}  {values['cx_uv']:7.1f} uV, {values['cx_added_uv']:7.1f} uV with 500 fF, {values['cx_added_ac']:7.1f} aC"
            for temp, values in sizing["ktc"].items()
        ),
        "",
        f"Supply: preamplifier {sizing['supply']['preamp_ua']:.0f} uA, VCM {sizing['supply']['vcm_ua']:.0f} uA, "
        f"{sizing['supply']['total_ua']:.0f} of {sizing['supply']['budget_ua']:.0f} uA (the latch is dynamic and the SAR is in the bench)",
    ]
    return "\n".join(lines) + "\n"
