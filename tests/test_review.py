import pytest

from waitcalsizer import inputs, thesis

from conftest import ROOT, built_sizing


@pytest.fixture(scope="module")
def lsb_ff():
    return built_sizing("capfe90")["lsb_ff"]


def trimmed_error_ff(trim_ff, stray_ff, difference_ff, lsb_ff, ratio=1.0):
    """Reading minus truth of DIFFERENCE_FF after a trim whose driver also steps STRAY_FF onto X by VDD * RATIO."""
    codes = round((trim_ff + stray_ff * ratio) / lsb_ff)
    lsb = thesis.trim_lsb(trim_ff, codes, 0)
    return thesis.reading_ff(round(difference_ff / lsb_ff), 0, lsb) - difference_ff


def test_second_review_1_the_case_holds_for_the_plan(lsb_ff):
    # 1 fF of driver-to-X stray beside the plan's C_T makes LSB_fF about 22 % low, as the review says
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    error = trimmed_error_ff(design.ct, 1.0, design.planted_ff[2], lsb_ff)
    assert error == pytest.approx(-design.planted_ff[2] * 1.0 / (design.ct + 1.0), abs=0.01)
    assert error < -0.5


# only a failed assertion is the expected miss, so a missing sizing still fails
@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="second review, case 1: a small C_T stepped by the full supply cannot tolerate driver-to-X stray; "
    "0.14 fF of stray already moves the 3 % reading past 0.1 fF, which is why the design steps C_trim by VDD * trim_ratio",
)
def test_trim_tolerates_the_driver_stray(lsb_ff):
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    assert abs(trimmed_error_ff(design.ct, 0.14, design.planted_ff[2], lsb_ff)) <= 0.1


def test_trim_of_the_design_tolerates_1_ff_of_lead_stray(lsb_ff):
    # C_trim stepped by VDD * trim_ratio moves the stray by the same small step
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    error = trimmed_error_ff(design.ct, 1.0, design.planted_ff[2], lsb_ff, design.trim_ratio / 100)
    assert abs(error) <= 0.02
    assert error == pytest.approx(-design.planted_ff[2] * 0.01 / (design.ct + 0.01), abs=lsb_ff)
