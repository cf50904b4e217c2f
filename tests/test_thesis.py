import numpy
import pytest
from scipy import constants, optimize

from waitcalsizer import thesis
from waitcalsizer.thesis import ThesisInputError

# Tables, sections and equations of "A Digital Technique for Precise Measurement of Capacitor
# Differences, with Application to Capacitive Integrated Sensors" (Kung, MIT, 1987)

# Temperature of table 5.7 (about 300 K)
THESIS_K = 300.0

GARBLED = [None, "1p", float("nan"), float("inf"), True]


def _show(label: str, recomputed: str, quoted: str) -> str:
    line = f"{label}: recomputed {recomputed}, thesis {quoted}"
    print(line)
    return line


# DAC LSB, TABLE 5.7

def test_dac_lsb_of_table_5_7():
    # Table 5.7 lists a 12-bit DAC between the +5 V and -5 V analog supplies and gives 2.44 mV
    lsb = thesis.dac_lsb(10.0, 12)
    message = _show("1 LSB of the 12-bit DAC over 10 V", f"{lsb * 1e3:.4f} mV", "2.44 mV")
    assert abs(lsb - 2.44e-3) <= 0.005e-3, message


def test_dac_lsb_rejects_bad_input():
    for bits in (0, -12, 12.0, "12", None, True):
        with pytest.raises(ThesisInputError, match="bits"):
            thesis.dac_lsb(10.0, bits)
    for span in (0.0, -10.0, *GARBLED):
        with pytest.raises(ThesisInputError, match="span_v"):
            thesis.dac_lsb(span, 12)


# KT/C AGAINST TABLES 5.3 TO 5.6

# kT/C row of tables 5.4 to 5.6 (uV rms) and the total capacitance row of table 5.3 (pF)
KTC_ROWS = [
    ("CKT1 and CKT2, C_P2", 27.0, 5.6),
    ("CKT3 and CKT4, C_P1", 42.0, 2.3),
    ("CKT5, no intentional parasitic", 64.0, 1.0),
]


@pytest.mark.parametrize("circuits, noise_uv, total_pf", KTC_ROWS)
def test_capacitance_implied_by_ktc_rows(circuits, noise_uv, total_pf):
    implied_pf = thesis.ktc_capacitance(noise_uv * 1e-6, THESIS_K) * 1e12
    error = implied_pf / total_pf - 1.0

    # Both figures are rounded: the noise to 1 uV, which moves C by twice its relative half unit,
    # and the total to 0.1 pF.
    tolerance = 2.0 * 0.5 / noise_uv + 0.05 / total_pf
    message = _show(
        f"C for {noise_uv:g} uV at 300 K ({circuits})",
        f"{implied_pf:.3f} pF ({error:+.1%} from the total)",
        f"{total_pf:g} pF in table 5.3 (tolerance {tolerance:.1%})",
    )
    assert abs(error) <= tolerance, message


@pytest.mark.parametrize("circuits, noise_uv, total_pf", KTC_ROWS)
def test_ktc_of_table_5_3_totals_rounds_to_thesis(circuits, noise_uv, total_pf):
    noise = thesis.ktc_voltage(total_pf * 1e-12, THESIS_K) * 1e6
    message = _show(f"kT/C of {total_pf:g} pF ({circuits})", f"{noise:.2f} uV rms", f"{noise_uv:g} uV rms")
    assert round(noise) == noise_uv, message


# KT/C FUNCTIONS

def test_ktc_of_one_picofarad():
    voltage = thesis.ktc_voltage(1e-12, THESIS_K)
    charge = thesis.ktc_charge(1e-12, THESIS_K)
    print(f"1 pF at 300 K: {voltage * 1e6:.3f} uV rms, {charge * 1e18:.2f} aC rms")
    assert voltage == pytest.approx(64.358e-6, rel=1e-4)
    assert charge == pytest.approx(64.358e-18, rel=1e-4)
    assert charge == pytest.approx(voltage * 1e-12, rel=1e-12)


def test_ktc_capacitance_inverts_ktc_voltage():
    for capacitance in (90e-15, 1e-12, 20e-12):
        noise = thesis.ktc_voltage(capacitance, 398.15)
        assert thesis.ktc_capacitance(noise, 398.15) == pytest.approx(capacitance, rel=1e-12)


def test_kelvin():
    assert thesis.kelvin(27.0) == pytest.approx(300.15)
    assert thesis.kelvin(-40) == pytest.approx(233.15)
    assert thesis.kelvin(-273.0) == pytest.approx(0.15)
    for bad in (-273.15, -274.0):
        with pytest.raises(ThesisInputError, match="absolute zero"):
            thesis.kelvin(bad)
    for bad in GARBLED:
        with pytest.raises(ThesisInputError, match="temperature_c"):
            thesis.kelvin(bad)


@pytest.mark.parametrize("function", [thesis.ktc_voltage, thesis.ktc_charge])
def test_ktc_rejects_bad_input(function):
    assert function(numpy.float64(1e-12), 300) > 0.0
    for capacitance in (0.0, -1e-12, *GARBLED):
        with pytest.raises(ThesisInputError, match="capacitance_f"):
            function(capacitance, THESIS_K)
    for temperature in (0.0, -1.0, *GARBLED):
        with pytest.raises(ThesisInputError, match="temperature_k"):
            function(1e-12, temperature)


def test_ktc_capacitance_rejects_bad_input():
    for noise in (0.0, -27e-6, *GARBLED):
        with pytest.raises(ThesisInputError, match="noise_v"):
            thesis.ktc_capacitance(noise, THESIS_K)


# CHARGE INJECTION, EQUATION 4.1

# Section 4.2: Cgs0 about 5e-10 F/m, VT 0.7 to 0.8 V, L_D 0.3 um, Vgs 5 V
SECTION_4_2 = dict(gate_source_v=5.0, threshold_v=0.75, overlap_f_per_m=5e-10, lateral_diffusion_m=0.3e-6)


def test_injection_of_a_worked_case():
    # 2/3 * 6u * 4.4u * 4.25 V * 0.7 mF/m2 = 52.36 fC, plus 5e-10 * 6u * 5 V = 15 fC, on 5.6 pF
    result = thesis.switch_injection(6e-6, 5e-6, cox_f_per_m2=0.7e-3, node_capacitance_f=5.6e-12, **SECTION_4_2)
    assert result.charge_c == pytest.approx(-67.36e-15, rel=1e-4)
    assert result.step_v == pytest.approx(-12.029e-3, rel=1e-4)


def test_injection_matches_section_4_2():
    # The thesis gives no C'ox. We take the one that returns its -65 fC for the 6/5 switch, and then
    # the 4/3 switch must come out at its -28 fC.
    def charge(width, length, cox):
        result = thesis.switch_injection(width, length, cox_f_per_m2=cox, node_capacitance_f=5.6e-12, **SECTION_4_2)
        return result.charge_c

    cox = optimize.brentq(lambda cox: charge(6e-6, 5e-6, cox) + 65e-15, 1e-4, 1e-2, xtol=1e-12)
    oxide_nm = 3.9 * constants.epsilon_0 / cox * 1e9
    wide = charge(6e-6, 5e-6, cox)
    narrow = charge(4e-6, 3e-6, cox)

    print(f"C'ox from the 6/5 figure: {cox * 1e3:.3f} fF/um2 (oxide about {oxide_nm:.0f} nm)")
    _show("6/5 switch", f"{wide * 1e15:.2f} fC", "-65 fC")
    message = _show("4/3 switch", f"{narrow * 1e15:.2f} fC", "-28 fC")
    assert wide == pytest.approx(-65e-15, rel=1e-6)
    assert round(narrow * 1e15) == -28, message


def test_injection_sign_and_share():
    common = dict(cox_f_per_m2=0.7e-3, node_capacitance_f=1e-12, **SECTION_4_2)
    nmos = thesis.switch_injection(6e-6, 5e-6, **common)
    pmos = thesis.switch_injection(6e-6, 5e-6, channel="p", **common)
    half = thesis.switch_injection(6e-6, 5e-6, channel_share=0.5, **common)
    none = thesis.switch_injection(6e-6, 5e-6, channel_share=0.0, **common)

    assert nmos.charge_c < 0.0 and nmos.step_v < 0.0
    assert pmos.charge_c == pytest.approx(-nmos.charge_c) and pmos.step_v > 0.0
    assert none.charge_c == pytest.approx(-15e-15)
    assert half.charge_c == pytest.approx(-(0.5 * 52.36e-15 + 15e-15), rel=1e-4)
    assert nmos.step_v == pytest.approx(nmos.charge_c / 1e-12)


def test_injection_limits():
    common = dict(cox_f_per_m2=0.7e-3, overlap_f_per_m=5e-10, node_capacitance_f=1e-12)
    assert thesis.switch_injection(1e-6, 1e-6, 0.8 + 1e-9, 0.8, **common).charge_c < 0.0
    with pytest.raises(ThesisInputError, match="not on"):
        thesis.switch_injection(1e-6, 1e-6, 0.8, 0.8, **common)

    assert thesis.switch_injection(1e-6, 1e-6, 3.3, 0.8, channel_share=1.0, **common).charge_c < 0.0
    with pytest.raises(ThesisInputError, match="channel_share"):
        thesis.switch_injection(1e-6, 1e-6, 3.3, 0.8, channel_share=1.0001, **common)

    assert thesis.switch_injection(1e-6, 1e-6, 3.3, 0.8, lateral_diffusion_m=0.49e-6, **common).charge_c < 0.0
    with pytest.raises(ThesisInputError, match="no channel"):
        thesis.switch_injection(1e-6, 1e-6, 3.3, 0.8, lateral_diffusion_m=0.5e-6, **common)


@pytest.mark.parametrize(
    "name, bad_values",
    [
        ("width_m", (0.0, -1e-6, *GARBLED)),
        ("length_m", (0.0, -1e-6, *GARBLED)),
        ("gate_source_v", (0.0, -3.3, *GARBLED)),
        ("threshold_v", (-0.5, *GARBLED)),
        ("cox_f_per_m2", (0.0, -1e-3, *GARBLED)),
        ("overlap_f_per_m", (-5e-10, *GARBLED)),
        ("node_capacitance_f", (0.0, -1e-12, *GARBLED)),
        ("lateral_diffusion_m", (-0.1e-6, *GARBLED)),
        ("channel_share", (-0.5, *GARBLED)),
    ],
)
def test_injection_rejects_bad_input(name, bad_values):
    inputs = dict(
        width_m=1e-6,
        length_m=1e-6,
        gate_source_v=3.3,
        threshold_v=0.8,
        cox_f_per_m2=0.7e-3,
        overlap_f_per_m=5e-10,
        node_capacitance_f=1e-12,
    )
    for bad in bad_values:
        with pytest.raises(ThesisInputError, match=name):
            thesis.switch_injection(**{**inputs, name: bad})


def test_injection_rejects_unknown_channel():
    with pytest.raises(ThesisInputError, match="channel must"):
        thesis.switch_injection(1e-6, 1e-6, 3.3, 0.8, 0.7e-3, 5e-10, 1e-12, channel="x")


# POSITIVE AND NEGATIVE PAIR

def test_pair_with_positive_charge():
    # dC = 2.7 fF and q/VDD = +0.3 fF give R+ = 2.7 + 0.3 and R- = -2.7 + 0.3
    pair = thesis.pair_split(3.0, -2.4)
    assert pair.dc_ff == pytest.approx(2.7)
    assert pair.q_over_vdd_ff == pytest.approx(0.3)


def test_pair_with_negative_charge():
    # dC = 2.7 fF and q/VDD = -0.4 fF give R+ = 2.3 and R- = -3.1
    pair = thesis.pair_split(2.3, -3.1)
    assert pair.dc_ff == pytest.approx(2.7)
    assert pair.q_over_vdd_ff == pytest.approx(-0.4)


def test_pair_in_both_orders():
    forward = thesis.pair_split(2.3, -3.1)
    backward = thesis.pair_split(-3.1, 2.3)
    assert backward.dc_ff == pytest.approx(-forward.dc_ff)
    assert backward.q_over_vdd_ff == pytest.approx(forward.q_over_vdd_ff)


def test_pair_rejects_bad_input():
    for bad in GARBLED:
        with pytest.raises(ThesisInputError, match="reading_positive_ff"):
            thesis.pair_split(bad, -2.4)
        with pytest.raises(ThesisInputError, match="reading_negative_ff"):
            thesis.pair_split(3.0, bad)


# GAIN TRIM

def test_trim_and_reading_of_a_worked_case():
    # C_T of 2.5 fF over 700 - 450 = 250 codes is 0.01 fF, so 612 - 342 = 270 codes read 2.7 fF
    lsb = thesis.trim_lsb(2.5, 700, 450)
    assert lsb == pytest.approx(0.01)
    assert thesis.reading_ff(612, 342, lsb) == pytest.approx(2.7)
    assert thesis.reading_ff(400, 500, lsb) == pytest.approx(-1.0)
    assert thesis.reading_ff(numpy.int64(512), 512, lsb) == 0.0


def test_trim_at_its_limit():
    assert thesis.trim_lsb(2.5, 451, 450) == pytest.approx(2.5)
    with pytest.raises(ThesisInputError, match="undefined"):
        thesis.trim_lsb(2.5, 450, 450)
    with pytest.raises(ThesisInputError, match="below code_meas"):
        thesis.trim_lsb(2.5, 449, 450)


def test_trim_rejects_bad_input():
    for bad in (0.0, -2.5, *GARBLED):
        with pytest.raises(ThesisInputError, match="c_t_ff"):
            thesis.trim_lsb(bad, 700, 450)
    for bad in (-1, 700.0, "700", None, True):
        with pytest.raises(ThesisInputError, match="code_cal"):
            thesis.trim_lsb(2.5, bad, 450)
        with pytest.raises(ThesisInputError, match="code_meas"):
            thesis.trim_lsb(2.5, 700, bad)


def test_reading_rejects_bad_input():
    for bad in (0.0, -0.01, *GARBLED):
        with pytest.raises(ThesisInputError, match="lsb_ff"):
            thesis.reading_ff(612, 342, bad)
    for bad in (-1, 612.0, "612", None, False):
        with pytest.raises(ThesisInputError, match="code_cal"):
            thesis.reading_ff(bad, 342, 0.01)
        with pytest.raises(ThesisInputError, match="code_meas"):
            thesis.reading_ff(612, bad, 0.01)


def test_injection_channel_factor():
    thesis_figure = thesis.switch_injection(1e-6, 1e-6, 2.0, 0.5, 5e-3, 0.0, 1e-12).charge_c
    whole = thesis.switch_injection(1e-6, 1e-6, 2.0, 0.5, 5e-3, 0.0, 1e-12, channel_factor=1.0).charge_c
    # the whole triode channel W L Cox (Vgs - VT) against the thesis's 2/3 of it
    assert whole == pytest.approx(-1e-12 * 1.5 * 5e-3)
    assert thesis_figure == pytest.approx(whole * 2 / 3)
    for bad in (0.0, 1.0001, float("nan"), "1"):
        with pytest.raises(thesis.ThesisInputError):
            thesis.switch_injection(1e-6, 1e-6, 2.0, 0.5, 5e-3, 0.0, 1e-12, channel_factor=bad)
