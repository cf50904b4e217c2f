import dataclasses
import math
import re
from pathlib import Path

import pytest

from waitcalsizer import caps, inputs, sizing, thesis
from waitcalsizer.sizing import Facts, PairFacts, SizingError
from waitcalsizer.switch import SwitchFacts

ROOT = Path(__file__).resolve().parents[1]


SETTINGS = {"tt": (3.3, 27.0), "ss_cold": (2.97, -40.0), "ff_hot": (3.63, 125.0), "ff_hot_low": (2.97, 125.0), "ss_cold_high": (3.63, -40.0)}


def switch(corner, threshold, resistance):
    vdd, temperature = SETTINGS[corner]
    return SwitchFacts(corner, corner, vdd, temperature, threshold, 4.6e-3, 3e-10, 1e-9, resistance, 0.3, 0.45)


# made-up device facts, round numbers of the right order, so every figure below can be worked out by hand
FACTS = Facts(
    avt_n=7e-3,
    avt_p=4.5e-3,
    a_mim=0.01,
    switch={
        "tt": switch("tt", 0.75, 8e3),
        "ss_cold": switch("ss_cold", 0.95, 15e3),
        "ff_hot": switch("ff_hot", 0.55, 9e3),
        "ff_hot_low": switch("ff_hot_low", 0.55, 12e3),
        "ss_cold_high": switch("ss_cold_high", 0.95, 10e3),
    },
    pair_n=(PairFacts(15, 1.0, 0.5e-6, 100, 2.2e-15), PairFacts(15, 2.0, 0.25e-6, 200, 4.4e-15)),
    load_p=(PairFacts(8, 2.0, 1e-6, 300, 2.5e-15), PairFacts(8, 5.0, 0.4e-6, 800, 6e-15), PairFacts(8, 10.0, 0.2e-6, 900, 12e-15)),
    min_width_um=0.3,
    min_length_um=0.45,
)


@pytest.fixture(scope="module")
def capfe90():
    return sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), FACTS)


def test_worst_picks_the_greatest_in_either_order():
    assert sizing.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert sizing.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert sizing.worst({"a": -3.0, "b": -1.0}) == ("b", -1.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "1"}, {"a": None}])
def test_worst_refuses_empty_or_garbled(values):
    with pytest.raises(SizingError):
        sizing.worst(values)


def test_lsb_against_the_capacitances(capfe90):
    # one code moves Cu on D, and D shares its charge with C_C into X held at its level
    unit = capfe90["dac"]["unit_ff"]
    coupling = capfe90["capacitance"]["cc_ff"]
    hand = unit * coupling / (1024 * unit + coupling)
    assert capfe90["lsb_ff"] == pytest.approx(hand, rel=1e-6)
    assert capfe90["lsb_ff"] * 1024 == pytest.approx(capfe90["budget"]["span_ff"], rel=1e-9)


def test_span_adds_every_share(capfe90):
    shares = capfe90["budget"]["shares"]
    fixed = shares["dc_range"]["ff"] + shares["mismatch"]["ff"] + shares["window"]["ff"]
    span = capfe90["budget"]["span_ff"]
    assert span * 0.9 == pytest.approx(fixed + 8 * span / 1024, rel=1e-9)
    assert shares["dc_range"]["ff"] == pytest.approx(2 * 3.6)


def test_mismatch_share_by_hand(capfe90):
    # 90 fF at 1.5 fF/um2 is 60 um2, so one capacitor has 1 % / sqrt(60) and the difference sqrt(2) of that
    sigma = 90 * 0.01 / math.sqrt(60)
    assert capfe90["budget"]["shares"]["mismatch"]["ff"] == pytest.approx(2 * 3 * math.sqrt(2) * sigma, rel=1e-3)


def test_dac_unit_meets_the_dnl_budget_and_one_grid_less_does_not():
    unit = sizing.dac_unit(0.01)
    assert unit["msb_sigma_lsb"] <= sizing.DNL_SIGMA_LSB
    smaller = unit["side_um"] - caps.kit.rule("grid")
    assert math.sqrt(1023) * 0.01 / smaller > sizing.DNL_SIGMA_LSB


def test_worst_corners_are_named(capfe90):
    window = capfe90["budget"]["shares"]["window"]
    # the largest drive and the lowest threshold give ff_hot the largest S3 charge
    assert window["s3_corner"] == "ff_hot"
    # kT/C and the residual grow with temperature and, as a share of dC, with a lower supply
    assert window["symmetric_corner"] == "ff_hot_low"
    assert capfe90["s3"]["settling_corner"] == "ss_cold"


def test_worst_corner_follows_the_facts_in_either_order():
    swapped = dict(FACTS.switch)
    swapped["tt"] = dataclasses.replace(swapped["tt"], threshold_v=0.3)
    result = sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), dataclasses.replace(FACTS, switch=swapped))
    assert result["budget"]["shares"]["window"]["s3_corner"] == "tt"


def test_review_2_eight_times_s3_leaves_the_window(capfe90):
    s3 = capfe90["s3"]
    assert s3["bound_w_um"] > s3["w_um"]
    assert 8 * s3["w_um"] > s3["bound_w_um"]


def test_review_5_reset_code_and_window_fit_the_codes(capfe90):
    codes = capfe90["codes"]
    lsb = capfe90["lsb_ff"]
    shares = capfe90["budget"]["shares"]
    window = shares["window"]
    # the expected calibration code, reset plus S3's pull minus S_V's, sits on the middle code
    assert codes["reset"] + (window["s3_ff"] - window["sv_ff"]) / 2 / lsb == pytest.approx(512, abs=0.5)
    reach = (shares["dc_range"]["ff"] + shares["mismatch"]["ff"]) / 2 / lsb
    assert codes["window_low"] - reach >= 0
    assert codes["window_high"] + reach <= 1023


def test_s_v_side_counts_c_x_over_c_h(capfe90):
    window = capfe90["budget"]["shares"]["window"]
    ratio = capfe90["capacitance"]["cx_added_ff"] / window["hold_ff"]
    assert window["hold_ff"] == pytest.approx(capfe90["capacitance"]["cx_ff"])
    assert window["sv_ff"] == pytest.approx(window["s3_ff"] * ratio, rel=1e-9)


def test_review_7_vcm_decoupling(capfe90):
    # 15 uV rms at 125 C needs kT / (15 uV)^2, and 1 pF at 300 K gives the review's 64 uV
    assert capfe90["vcm"]["decoupling_for_budget_pf"] == pytest.approx(1.380649e-23 * 398.15 / 15e-6**2 * 1e12, rel=1e-6)
    assert thesis.ktc_voltage(1e-12, 300) == pytest.approx(64e-6, rel=0.01)


def test_review_1_trim_reference_inside_the_range(capfe90):
    trim = capfe90["budget"]["shares"]["trim"]
    assert trim["inside"]
    assert (trim["c_trim_ff"], trim["ratio_pct"]) == (340.0, 1.0) and trim["ct_ff"] == pytest.approx(3.4)


# 1 fF stepped by VDD / 100 adds 0.01 fF to C_T = 3.4 fF, so 2.7 fF reads 2.7 * 3.4 / 3.41
def test_trim_stray_share_by_hand(capfe90):
    assert sizing.trim_stray_error_ff(3.4, 1.0, 0.01, 2.7) == pytest.approx(-2.7 * 0.01 / 3.41, rel=1e-12)
    assert sizing.trim_stray_error_ff(3.4, 1.0, 0.01, 2.7) == pytest.approx(-0.0079179, abs=1e-7)
    assert sizing.trim_stray_error_ff(3.4, 0.0, 0.01, 2.7) == 0.0
    # a full-supply step of the same stray, the second review's case
    assert sizing.trim_stray_error_ff(3.4, 1.0, 1.0, 2.7) == pytest.approx(-2.7 / 4.4)
    trim = capfe90["budget"]["shares"]["trim"]
    assert trim["stray_error_ff"] == pytest.approx(-2.7 * 0.01 / 3.41, rel=1e-9)
    assert "trim lead stray         -0.0079  1 fF from the driver's lead to X, on a 2.7 fF reading" in sizing.report_text(capfe90)


@pytest.mark.parametrize(
    "arguments, says",
    [((0.0, 1.0, 0.01, 2.7), "ct_ff 0.0"), ((3.4, 1.0, 0.0, 2.7), "ratio 0.0"), ((3.4, 1.0, -0.01, 2.7), "ratio -0.01"),
     (("3.4", 1.0, 0.01, 2.7), "ct_ff '3.4'"), ((3.4, None, 0.01, 2.7), "stray_ff None"), ((3.4, 1.0, 0.01, math.nan), "reading_ff nan")],
)
def test_trim_stray_share_refuses_garbled(arguments, says):
    with pytest.raises(SizingError, match=re.escape(says)):
        sizing.trim_stray_error_ff(*arguments)


def test_supply_just_over_the_budget(monkeypatch):
    monkeypatch.setattr(sizing, "PREAMP_MAX_A", 95.01e-6)
    with pytest.raises(SizingError, match="supply budget"):
        sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), FACTS)


def test_missing_corner_fails():
    partial = {name: facts for name, facts in FACTS.switch.items() if name != "ff_hot"}
    with pytest.raises(SizingError, match="ff_hot"):
        sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), dataclasses.replace(FACTS, switch=partial))


def test_no_gmid_facts_fail():
    with pytest.raises(SizingError, match="gm/ID"):
        sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), dataclasses.replace(FACTS, pair_n=()))


def test_switch_facts_from_another_supply_fail():
    moved = dict(FACTS.switch)
    moved["ff_hot"] = dataclasses.replace(moved["ff_hot"], vdd_v=3.3)
    with pytest.raises(SizingError, match="ff_hot were run at 3.3 V"):
        sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), dataclasses.replace(FACTS, switch=moved))


def test_s3_widens_when_settling_needs_it():
    # 50 times the on-resistance at ss_cold makes it the slowest corner and needs a wider switch
    slow = dict(FACTS.switch)
    slow["ss_cold"] = dataclasses.replace(slow["ss_cold"], resistance_ohm_sq=750e3)
    result = sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), dataclasses.replace(FACTS, switch=slow))
    s3 = result["s3"]
    assert s3["settling_corner"] == "ss_cold"
    assert s3["w_um"] > 0.3
    assert s3["w_um"] / s3["l_um"] >= s3["needed_w_over_l"]
    assert s3["time_constant_ns"] * s3["time_constants_needed"] <= s3["allowed_ns"] * 1.0001


def test_report_names_every_share(capfe90):
    text = sizing.report_text(capfe90)
    for words in ("dC range", "Cr - Cs mismatch", "S3 charge", "kT/C and residual", "quantisation", "MIM corner margin", "worst at ff_hot"):
        assert words in text
