import copy
import json
import math
import stat
from pathlib import Path

import pytest

from scipy import constants

from waitcalsizer import switch
from waitcalsizer.ktc import RunError, parse_results
from waitcalsizer.switch import FactsError

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "switch" / "facts.json"

# a realistic op print of the reference device at tt
OP_TEXT = """Circuit: * S3 facts
vth = 0.919736
gds = 8.12052E-05
cgsol = 1.18712E-16
cjs = 8.92771E-17
lp_tox = 7.4256E-09
lp_epsrox = 3.9
vds = 0
vsb = 1.65
"""
INJECTION_TEXT = """Circuit: * S3 charge injection
vx_before           =  -4.146461e-12
vx_before_v = -4.14646E-12
step_v = -0.00170731
drift_v = 0
charge_c = -5.12192E-16
"""


def _show(sheet) -> None:
    for name, facts in sheet.items():
        print(
            f"{name:13s} VT {facts.threshold_v:.4f} V, Cox {facts.cox_f_per_m2 * 1e3:.3f} fF/um2, "
            f"Cov {facts.overlap_f_per_m * 1e9:.4f} fF/um, Cj {facts.junction_f_per_m * 1e9:.4f} fF/um, "
            f"R {facts.resistance_ohm_sq:.0f} ohm/sq"
        )


def _fake_ngspice(folder: Path, text: str) -> str:
    program = folder / "fake-ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


# FIXTURE

def test_fixture_has_every_corner():
    sheet = switch.load_facts(FIXTURE)
    _show(sheet)
    assert list(sheet) == list(switch.CORNERS)
    for name, facts in sheet.items():
        assert facts.corner == name
        assert facts.vdd_v == switch.CORNERS[name].vdd_v
        assert facts.temperature_c == switch.CORNERS[name].temperature_c


def test_fixture_names_its_generator():
    document = json.loads(FIXTURE.read_text())
    assert next(iter(document)) == "generator"
    assert document["generator"].startswith("waitcalsizer.switch")
    assert document["command"] == "python -m waitcalsizer.switch facts --out tests/fixtures/switch/facts.json"


def test_fixture_minimums_are_the_kits():
    sheet = switch.load_facts(FIXTURE)
    for facts in sheet.values():
        assert facts.min_width_um == switch.min_width_um()
        assert facts.min_length_um == switch.min_length_um()


def test_facts_are_plausible():
    sheet = switch.load_facts(FIXTURE)
    _show(sheet)
    for facts in sheet.values():
        assert 0.3 < facts.threshold_v < facts.gate_source_v
        assert 1e-3 < facts.cox_f_per_m2 < 2e-2
        assert 0.05e-9 < facts.overlap_f_per_m < 2e-9
        assert 0.05e-9 < facts.junction_f_per_m < 2e-9
        assert 1e3 < facts.resistance_ohm_sq < 1e5

    threshold = {name: facts.threshold_v for name, facts in sheet.items()}
    assert threshold["ss_cold"] > threshold["tt"] > threshold["ff_hot"]
    cox = {name: facts.cox_f_per_m2 for name, facts in sheet.items()}
    assert cox["ss_cold"] < cox["tt"] < cox["ff_hot"]

    # The models put the largest on-resistance at ff_hot_low, where the hot channel has the least
    # drive, and ss_cold only a few percent above ff_hot.
    resistance = {name: facts.resistance_ohm_sq for name, facts in sheet.items()}
    assert resistance["ss_cold"] > resistance["ff_hot"]
    assert resistance["ff_hot_low"] > resistance["ff_hot"]
    assert resistance["ss_cold"] > resistance["ss_cold_high"]
    assert max(resistance, key=resistance.get) == "ff_hot_low"


def test_fixture_matches_a_fresh_run(tmp_path):
    fresh = switch.facts("tt", tmp_path / "tt")
    stored = switch.load_facts(FIXTURE)["tt"]
    for field in switch.FACT_FIELDS:
        assert math.isclose(getattr(fresh, field), getattr(stored, field), rel_tol=1e-9), field


def _broken(document, change):
    broken = copy.deepcopy(document)
    change(broken)
    return broken


def _set(table_path, key, value):
    def change(document):
        table = document
        for step in table_path:
            table = table[step]
        if value is KeyError:
            del table[key]
        else:
            table[key] = value

    return change


BROKEN_FIXTURES = {
    "no generator": (_set([], "generator", KeyError), "no generator"),
    "empty command": (_set([], "command", " "), "no command"),
    "no minimum width": (_set([], "min_width_um", KeyError), "lacks min_width_um"),
    "zero minimum length": (_set([], "min_length_um", 0.0), "expected above zero"),
    "no corners": (_set([], "corners", KeyError), "no corners table"),
    "corner missing": (_set(["corners"], "ss_cold", KeyError), "lacks corner ss_cold"),
    "corner unknown": (_set(["corners"], "nocorner", {}), "unknown corners nocorner"),
    "fact missing": (_set(["corners", "ff_hot"], "threshold_v", KeyError), "lacks threshold_v"),
    "fact negative": (_set(["corners", "tt"], "overlap_f_per_m", -3.9e-10), "expected above zero"),
    "fact zero": (_set(["corners", "tt"], "resistance_ohm_sq", 0), "expected above zero"),
    "fact text": (_set(["corners", "tt"], "cox_f_per_m2", "4.65e-3"), "expected a finite number"),
    "fact boolean": (_set(["corners", "tt"], "junction_f_per_m", True), "expected a finite number"),
    "fact infinite": (_set(["corners", "tt"], "threshold_v", float("inf")), "expected a finite number"),
    "wrong process": (_set(["corners", "tt"], "process", "mos_ff"), "has process"),
    "wrong supply": (_set(["corners", "ss_cold"], "vdd_v", 3.3), "has vdd_v"),
    "wrong temperature": (_set(["corners", "ff_hot"], "temperature_c", 27.0), "has temperature_c"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_FIXTURES))
def test_broken_fixture_fails(tmp_path, case):
    change, words = BROKEN_FIXTURES[case]
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(_broken(json.loads(FIXTURE.read_text()), change)))
    with pytest.raises(FactsError, match=words):
        switch.load_facts(path)


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "cannot read"),
        ("", "not valid JSON"),
        ('{"generator": "x", "corners": {', "not valid JSON"),
        ("[1, 2]", "not a JSON object"),
    ],
)
def test_missing_or_garbled_fixture_fails(tmp_path, text, words):
    path = tmp_path / "facts.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FactsError, match=words):
        switch.load_facts(path)


# KIT MINIMUMS

def test_kit_minimums():
    assert switch.min_width_um() == 0.3
    assert switch.min_length_um() == 0.45


@pytest.mark.parametrize("value", ["0.30", "abc", "0u", "-0.3u", 0.3])
def test_garbled_kit_rule_fails(monkeypatch, value):
    monkeypatch.setattr(switch.kit, "rule", lambda name: value)
    with pytest.raises(FactsError, match="nmosHV_minW"):
        switch.min_width_um()


# OPERATING POINT

def test_read_facts():
    setting = switch.CORNERS["tt"]
    values = parse_results(OP_TEXT, switch.OP_QUANTITIES)
    facts = switch.read_facts(values, setting, 0.3, 0.45, (0.3, 0.45))
    assert facts.threshold_v == 0.919736
    assert math.isclose(facts.overlap_f_per_m, 1.18712e-16 / 0.3e-6)
    assert math.isclose(facts.junction_f_per_m, 8.92771e-17 / 0.3e-6)
    assert math.isclose(facts.resistance_ohm_sq, 0.3 / (0.45 * 8.12052e-05))
    assert math.isclose(facts.cox_f_per_m2, constants.epsilon_0 * 3.9 / 7.4256e-9, rel_tol=1e-9)


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("vth = 0.919736\n", "", "result vth is missing"),
        ("gds = 8.12052E-05\n", "gds = fast\n", "result gds is not a number"),
        ("cjs = 8.92771E-17\n", "cjs = 8.92771E-17\ncjs = 8.9E-17\n", "printed 2 times"),
        ("cgsol = 1.18712E-16\n", "cgsol = nan\n", "not finite"),
        ("gds = 8.12052E-05\n", "gds = 0\n", "gds = 0.0"),
        ("vds = 0\n", "vds = 0.1\n", "has VDS"),
        ("vsb = 1.65\n", "vsb = 0\n", "has VDS"),
        ("vth = 0.919736\n", "vth = 1.7\n", "outside 0 to VDD/2"),
        ("vth = 0.919736\n", "vth = -0.1\n", "outside 0 to VDD/2"),
    ],
)
def test_facts_fail_on_a_bad_line(tmp_path, old, new, words):
    assert old in OP_TEXT
    program = _fake_ngspice(tmp_path, OP_TEXT.replace(old, new))
    with pytest.raises(RunError, match=words):
        switch.facts("tt", tmp_path / "run", ngspice=program)


def test_facts_through_a_fake_ngspice(tmp_path):
    program = _fake_ngspice(tmp_path, OP_TEXT)
    facts = switch.facts("tt", tmp_path / "run", ngspice=program)
    assert facts.threshold_v == 0.919736
    assert "XM1 d g s 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1" in (tmp_path / "run" / "deck.cir").read_text()


def test_facts_fail_without_ngspice(tmp_path):
    with pytest.raises(RunError, match="nongspice is not found"):
        switch.facts("tt", tmp_path / "run", ngspice="nongspice")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(FactsError, match="unknown corner 'nocorner'"):
        switch.facts("nocorner", tmp_path / "run")


# S3 CHARGE

@pytest.fixture(scope="module")
def tt_minimum(tmp_path_factory):
    folder = tmp_path_factory.mktemp("s3")
    facts = switch.facts("tt", folder / "facts")
    run = switch.injection("tt", facts.min_width_um, facts.min_length_um, switch.NODE_X_F, folder / "injection")
    return switch.compare(facts, run)


def _show_comparison(comparison) -> str:
    run = comparison.run
    line = (
        f"{run.corner} W {run.width_um:g} um L {run.length_um:g} um C_X {run.node_f * 1e15:g} fF: "
        f"simulated {run.charge_c * 1e15:.4f} fC, equation 4.1 share 1 {comparison.full_c * 1e15:.4f} fC, "
        f"share 0.5 {comparison.half_c * 1e15:.4f} fC, ratio to share 0.5 {comparison.ratio:.3f}, "
        f"ngspice {run.seconds:.2f} s"
    )
    print(line)
    return line


def test_s3_charge_against_equation_even_split(tt_minimum):
    line = _show_comparison(tt_minimum)
    assert tt_minimum.run.charge_c < 0.0 and tt_minimum.half_c < 0.0, line
    assert switch.RATIO_LOW <= tt_minimum.ratio <= switch.RATIO_HIGH, line
    assert tt_minimum.passed, line


def test_s3_charge_against_equation_full_channel(tt_minimum):
    line = _show_comparison(tt_minimum)
    assert switch.within(tt_minimum.run.charge_c, tt_minimum.full_c), line


def test_worst_equation_charge_covers_every_corner(tmp_path):
    # Equation 4.1 with the whole channel is not a bound corner by corner (the simulated charge is
    # above it at tt and ss_cold), so the window must take its largest value over the corners.
    width, length = switch.min_width_um(), switch.min_length_um()
    worst = 0.0
    simulated = {}
    for name in switch.CORNERS:
        facts = switch.facts(name, tmp_path / name / "facts")
        run = switch.injection(name, width, length, switch.NODE_X_F, tmp_path / name / "injection")
        comparison = switch.compare(facts, run)
        _show_comparison(comparison)
        worst = min(worst, comparison.full_c)
        simulated[name] = run.charge_c
    print(f"largest equation 4.1 charge, share 1: {worst * 1e15:.4f} fC")
    for name, charge in simulated.items():
        assert worst <= charge < 0.0, name


def test_s3_charge_settles(tt_minimum):
    run = tt_minimum.run
    assert abs(run.drift_v) <= switch.SETTLED_SHARE * abs(run.step_v)
    assert math.isclose(run.charge_c, run.node_f * run.step_v, rel_tol=1e-3)


@pytest.mark.parametrize(
    "ratio, inside",
    [
        (switch.RATIO_LOW * 0.999, False),
        (switch.RATIO_LOW * 1.001, True),
        (switch.RATIO_HIGH * 1.001, False),
        (switch.RATIO_HIGH * 0.999, True),
        (2.0, False),
        (0.5, False),
        (-1.0, False),
        (1.0, True),
    ],
)
def test_tolerance_limits(ratio, inside):
    equation = -0.35e-15
    assert switch.within(ratio * equation, equation) is inside
    assert switch.within(-ratio * equation, -equation) is inside


def test_swapped_sign_fails():
    assert not switch.within(0.35e-15, -0.35e-15)
    assert not switch.within(-0.35e-15, 0.35e-15)


@pytest.mark.parametrize("simulated, equation", [(-0.3e-15, 0.0), (float("nan"), -0.3e-15), (-0.3e-15, float("inf"))])
def test_undecided_comparison_fails(simulated, equation):
    with pytest.raises(RunError, match="cannot compare"):
        switch.within(simulated, equation)


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("step_v = -0.00170731\n", "", "result step_v is missing"),
        ("charge_c = -5.12192E-16\n", "charge_c = -5.12192E-16 fC\n", "not a number"),
        ("drift_v = 0\n", "drift_v = 0\ndrift_v = 0\n", "printed 2 times"),
        ("drift_v = 0\n", "drift_v = -2e-5\n", "has not settled"),
        ("step_v = -0.00170731\n", "step_v = 0\n", "did not move"),
        ("charge_c = -5.12192E-16\n", "charge_c = -1.024E-15\n", "differs from C_X times the step"),
    ],
)
def test_injection_fails_on_a_bad_line(tmp_path, old, new, words):
    assert old in INJECTION_TEXT
    program = _fake_ngspice(tmp_path, INJECTION_TEXT.replace(old, new))
    with pytest.raises(RunError, match=words):
        switch.injection("tt", 0.3, 0.45, 300e-15, tmp_path / "run", ngspice=program)


def test_injection_through_a_fake_ngspice(tmp_path):
    program = _fake_ngspice(tmp_path, INJECTION_TEXT)
    run = switch.injection("tt", 0.3, 0.45, 300e-15, tmp_path / "run", ngspice=program)
    assert run.charge_c == -5.12192e-16
    deck = (tmp_path / "run" / "deck.cir").read_text()
    assert deck.startswith("* S3 charge injection")
    assert "PULSE(3.3 0 1e-08 1e-09 1e-09 1 2)" in deck


def test_injection_fails_without_ngspice(tmp_path):
    with pytest.raises(RunError, match="nongspice is not found"):
        switch.injection("tt", 0.3, 0.45, 300e-15, tmp_path / "run", ngspice="nongspice")


@pytest.mark.parametrize("width", [0.0, -0.3, float("nan"), True, "0.3"])
def test_injection_rejects_a_bad_width(tmp_path, width):
    with pytest.raises(RunError, match="width_um"):
        switch.injection("tt", width, 0.45, 300e-15, tmp_path / "run")


def test_facts_of_another_corner_are_refused():
    sheet = switch.load_facts(FIXTURE)
    run = switch.read_injection(
        {"vx_before_v": 0.0, "step_v": -1e-3, "drift_v": 0.0, "charge_c": -3e-16}, "ff_hot", 0.3, 0.45, 300e-15
    )
    with pytest.raises(RunError, match="cannot be set against"):
        switch.compare(sheet["tt"], run)
