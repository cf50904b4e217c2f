import json
import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from waitcalsizer import devices, switch, switch_benches, thesis
from waitcalsizer.ktc import RunError, parse_results
from waitcalsizer.switch_benches import BenchError

from conftest import ROOT, built_sizing

CASES = ROOT / "tests" / "cases" / "sizing"
FACTS = ROOT / "tests" / "fixtures" / "switch" / "facts.json"
GMID_FIXTURE = ROOT / "tests" / "fixtures" / "gmid"

# the cell as xschem's LVS netlist writes it, ports in an order of its own
NETLIST = """** sch_path: capfe_switch.sch
.subckt capfe_switch VDD VSS RST PHI_R PHI_S X PRE D BR BS VREF
*.PININFO VDD:B VSS:B RST:I PHI_R:I PHI_S:I X:B PRE:B D:B BR:O BS:O VREF:O
MS3 X RST PRE VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MSD D RST VCM VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MSV VREF RST VCM VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MNV VCM VCM VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
MPV VCM VCM VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 m=1
MNR1 PHI_R_N PHI_R VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPR1 PHI_R_N PHI_R VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MNR2 BR PHI_R_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPR2 BR PHI_R_N VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
MNS1 PHI_S_N PHI_S VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPS1 PHI_S_N PHI_S VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MNS2 BS PHI_S_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPS2 BS PHI_S_N VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
CCH VREF VSS cap_cmim w=21.955e-6 l=21.955e-6 m=1
.ends
"""

# noise2 of a small run: two devices with their own totals, a flicker source listed twice, a resistor
NOISE_TEXT = """onoise_total = 5.000000e-05
inoise_total = 1.000000e-02
onoise_total_n.x1.xmnv.nsg13_hv_nmos = 9.000000e-03
onoise_total_n.x1.xmnv.nsg13_hv_nmos_flicker = 0.000000e+00
onoise_total_n.x1.xmnv.nsg13_hv_nmos_flicker = 4.000000e-05
onoise_total_n.x1.xmnv.nsg13_hv_nmos_idid = 2.000000e-05
onoise_total_n.x1.xmsv.nsg13_hv_nmos = 7.000000e-03
onoise_total_n.x1.xmsv.nsg13_hv_nmos_idid = 1.000000e-05
onoise_total_r.x1.xcch.r1 = 2.000000e-05
onoise_total_r.x1.xcch.r1_1overf = 0.000000e+00
onoise_total_r.x1.xcch.r1_thermal = 2.000000e-05
"""

VCM_TEXT = """vcm_v = 1.66161
vref_v = 1.66161
idd_a = 1.64652e-06
stack_a = 1.64651e-06
hold_f = 7.26546e-13
"""

PAST = 1e-6  # just past a limit, relative


def _fake_ngspice(folder: Path, text: str) -> Path:
    """A folder holding an ngspice that prints TEXT."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture(scope="module")
def sizing():
    return built_sizing("capfe90")


@pytest.fixture
def cell():
    return switch_benches.simulation_cell(NETLIST)


@pytest.fixture(scope="module")
def facts():
    return switch.load_facts(FACTS)


def _vcm_run(corner="ss_cold", vcm=1.5, vref=1.5, idd=1.1e-6, thermal=None, hold=7.3e-13):
    setting = switch_benches.bench_corner(corner)
    if thermal is None:
        factor = switch_benches.noise_factor(hold, 7.36e-12)
        thermal = math.sqrt(factor * thesis.BOLTZMANN * setting.kelvin / hold)
    noise = switch_benches.NoiseSplit(math.hypot(thermal, 4e-5), thermal, 4e-5)
    return switch_benches.VcmRun(setting, vcm, vref, idd, idd, hold, noise, 7.36e-12, 0.0)


def _check(checks, name):
    found = [check for check in checks if check.name == name]
    assert len(found) == 1, [check.name for check in checks]
    return found[0]


# CELL NETLIST

def test_kit_devices_become_subcircuit_calls(cell):
    lines = cell.text.splitlines()
    assert lines[0].startswith(".subckt capfe_switch")
    assert "XMS3 X RST PRE VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1" in lines
    assert "XCCH VREF VSS cap_cmim w=21.955e-6 l=21.955e-6 m=1" in lines
    assert lines[-1] == ".ends"
    assert not [line for line in lines if line.startswith(("M", "C"))]


def test_roles_are_found_by_their_nets(cell):
    assert cell.s3.name == "xms3"
    assert cell.s_v.name == "xmsv"
    assert cell.vcm_net == "VCM"
    assert cell.diode("sg13_hv_nmos", "VSS").length("l") == pytest.approx(10e-6)
    assert cell.diode("sg13_hv_pmos", "VDD").length("l") == pytest.approx(3e-6)
    assert cell.hold.length("w") == pytest.approx(21.955e-6)


def test_instance_follows_the_netlist_port_order():
    reordered = NETLIST.replace(
        ".subckt capfe_switch VDD VSS RST PHI_R PHI_S X PRE D BR BS VREF",
        ".subckt capfe_switch VREF X PRE D BR BS VDD VSS RST PHI_R PHI_S",
    )
    cell = switch_benches.simulation_cell(reordered)
    assert cell.instance() == "vref x pre d br bs vdd 0 rst phi_r phi_s"


@pytest.mark.parametrize(
    "old, new, says",
    [
        (" VREF\n*.PININFO", "\n*.PININFO", "missing ['VREF']"),
        (".ends\n", "", "no .ends"),
        ("MS3 X RST PRE VSS sg13_hv_nmos", "RS3 X PRE", "not a kit device"),
        ("CCH VREF VSS cap_cmim", "CCH VREF VSS cap_mystery", "not a kit device"),
        ("ng=1 m=1\nMSD", "ng=1 m=\nMSD", "unparsed parameter"),
        (".subckt capfe_switch", ".subckt capfe_other", "0 .subckt capfe_switch"),
        ("l=10u ng=1 m=1", "l=10u ng=1 m=2", "not m=2"),
    ],
)
def test_garbled_netlist_fails(old, new, says):
    assert old in NETLIST
    with pytest.raises(BenchError, match=re.escape(says)):
        switch_benches.simulation_cell(NETLIST.replace(old, new, 1))


def test_missing_role_fails():
    cell = switch_benches.simulation_cell(NETLIST.replace("MS3 X RST PRE", "MS3 X PHI_R PRE"))
    with pytest.raises(BenchError, match="could be the switch to X"):
        cell.s3


# RESULT PARSERS

def test_vcm_results_parse():
    values = parse_results(VCM_TEXT, switch_benches.VCM_RESULTS)
    run = switch_benches.read_vcm(values, NOISE_TEXT, switch_benches.bench_corner("tt"), 7.36e-12)
    assert run.vcm_v == 1.66161 and run.hold_f == 7.26546e-13


@pytest.mark.parametrize("line", ["idd_a = 1.64652e-06\n", "hold_f = 7.26546e-13\n"])
def test_vcm_results_missing_or_garbled_fail(line):
    with pytest.raises(RunError, match="missing"):
        parse_results(VCM_TEXT.replace(line, ""), switch_benches.VCM_RESULTS)
    with pytest.raises(RunError, match="not a number"):
        parse_results(VCM_TEXT.replace(line, line.replace("e-", "x-")), switch_benches.VCM_RESULTS)
    with pytest.raises(RunError, match="lacks"):
        values = parse_results(VCM_TEXT, switch_benches.VCM_RESULTS)
        del values[line.split()[0]]
        switch_benches.read_vcm(values, NOISE_TEXT, switch_benches.bench_corner("tt"), 7.36e-12)


def test_noise_splits_into_thermal_and_flicker():
    noise = switch_benches.split_noise(NOISE_TEXT)
    assert noise.total_v == 5e-5
    assert noise.flicker_v == pytest.approx(4e-5)
    assert noise.thermal_v == pytest.approx(3e-5)  # 2, 1 and 2 in quadrature


@pytest.mark.parametrize(
    "old, new, says",
    [
        ("onoise_total = 5.000000e-05\n", "", "onoise_total is missing"),
        ("onoise_total = 5.000000e-05", "onoise_total = 5.0000O0e-05", "unparsed noise line"),
        ("_idid = 2.000000e-05", "_idid = nan", "unparsed noise line"),
        ("_idid = 2.000000e-05", "_idid = -2.000000e-05", "is not a noise"),
        ("_idid = 2.000000e-05", "_idid = 4.000000e-05", "add up to"),
        ("onoise_total = 5.000000e-05\n", "onoise_total = 5.000000e-05\nonoise_total = 5.000000e-05\n", "twice"),
    ],
)
def test_garbled_noise_fails(old, new, says):
    with pytest.raises(RunError, match=says):
        switch_benches.split_noise(NOISE_TEXT.replace(old, new, 1))


def test_settling_results():
    setting = switch_benches.bench_corner("ss_cold")
    values = {"start_v": 0.5, "final_v": 1e-9, "settle_s": 2.2e-7}
    assert switch_benches.read_settling(values, setting, "above", 0.5, 2e-6).settle_s == 2.2e-7
    for change, says in (
        ({"start_v": 0.4}, "starts"),
        ({"final_v": 3e-6}, "ends"),
        ({"settle_s": 0.0}, "not above zero"),
    ):
        with pytest.raises(RunError, match=says):
            switch_benches.read_settling(values | change, setting, "above", 0.5, 2e-6)
    with pytest.raises(RunError, match="lacks settle_s"):
        switch_benches.read_settling({"start_v": 0.5, "final_v": 0.0}, setting, "above", 0.5, 2e-6)


def test_injection_results(cell):
    setting = switch_benches.bench_corner("tt")
    values = {
        "x_before_v": 0.0,
        "x_step_v": -7e-4,
        "x_drift_v": 0.0,
        "vref_before_v": 0.0116,
        "vref_step_v": -8e-4,
        "vref_drift_v": 0.0,
        "hold_f": 7.5e-13,
    }
    pair = switch_benches.read_injection_pair(values, setting, cell, 7e-13)
    assert pair.x.charge_c == pytest.approx(-4.9e-16)
    assert pair.vref.charge_c == pytest.approx(-6e-16)
    assert pair.difference_v == pytest.approx(1e-4)
    with pytest.raises(RunError, match="lacks vref_step_v"):
        switch_benches.read_injection_pair({k: v for k, v in values.items() if k != "vref_step_v"}, setting, cell, 7e-13)
    with pytest.raises(RunError, match="X: X did not move"):
        switch_benches.read_injection_pair(values | {"x_step_v": 0.0}, setting, cell, 7e-13)
    with pytest.raises(RunError, match="VREF: .* not settled"):
        switch_benches.read_injection_pair(values | {"vref_drift_v": 1e-4}, setting, cell, 7e-13)


def test_failed_run_names_its_deck(tmp_path, monkeypatch, cell, sizing):
    fake = _fake_ngspice(tmp_path / "bin", VCM_TEXT.replace("idd_a = 1.64652e-06", "idd_a = 1.6465z-06"))
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(RunError, match=re.escape(str(tmp_path / "vcm" / "deck.cir")) + ".*idd_a is not a number"):
        switch_benches.vcm_run(cell, "tt", sizing, tmp_path / "vcm")


def test_sizing_without_a_key_fails():
    with pytest.raises(BenchError, match="sizing has no dac.total_ff"):
        switch_benches.dac_node_f({"capacitance": {"cc_ff": 9.8}})
    with pytest.raises(BenchError, match="lsb_ff = 'x' is not a positive number"):
        switch_benches.settling_band_v({"lsb_ff": "x"}, switch_benches.bench_corner("tt"))


# SIZING FILE

BAD_SIZINGS = [
    (None, "cannot read the sizing"),
    ("garbled.json", "is not valid JSON"),
    ("list.json", "is not a JSON object"),
]


def _sizing_case(tmp_path, case):
    return tmp_path / "absent.json" if case is None else CASES / case


def test_built_sizing_loads(sizing):
    assert switch_benches.load_sizing(ROOT / "build" / "capfe90" / "sizing.json") == sizing


@pytest.mark.parametrize("case, says", BAD_SIZINGS)
def test_bad_sizing_file_fails(tmp_path, case, says):
    with pytest.raises(BenchError, match=says):
        switch_benches.load_sizing(_sizing_case(tmp_path, case))


@pytest.mark.parametrize("case, says", BAD_SIZINGS)
def test_bad_sizing_file_fails_on_the_command_line(tmp_path, case, says):
    command = [
        sys.executable, "-m", "waitcalsizer.switch_benches", "vcm",
        "--sizing", str(_sizing_case(tmp_path, case)), "--out", str(tmp_path / "out"),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("switch_benches: ") and says in lines[0]


# HAND CALCULATIONS

def test_noise_factor_limits():
    assert switch_benches.noise_factor(1e-12, 0.0, 2 / 3) == pytest.approx(2 / 3)
    assert switch_benches.noise_factor(1e-12, 9e-12, 1.0) == pytest.approx(1.0)
    assert switch_benches.noise_factor(1e-12, 9e-12, 2 / 3) == pytest.approx(1 - 1 / 30)


def test_hand_settling():
    assert switch_benches.hand_settling_s(10e3, 1e-12, 0.5, 5e-6) == pytest.approx(1e-8 * math.log(1e5))
    assert switch_benches.hand_settling_s(10e3, 1e-12, -0.5, 5e-6) == pytest.approx(1e-8 * math.log(1e5))
    with pytest.raises(BenchError):
        switch_benches.hand_settling_s(10e3, 1e-12, 1e-6, 5e-6)


def test_band_of_the_lsb_at_x(sizing):
    band = switch_benches.settling_band_v(sizing, switch_benches.bench_corner("ss_cold"))
    assert band == pytest.approx(0.1 * sizing["lsb_ff"] * 2.97 / sizing["capacitance"]["cx_added_ff"])


def test_id_per_width_between_lengths():
    table = devices.load_tables(GMID_FIXTURE)["sg13_hv_nmos"]
    at_one = switch_benches.id_per_width(table, 1.0, 1.5)
    at_two = switch_benches.id_per_width(table, 2.0, 1.5)
    # linear in 1/L: 1/1.5 um lies two thirds of the way from 1/1 to 1/2
    assert switch_benches.id_per_width(table, 1.5, 1.5) == pytest.approx(at_one + (2 / 3) * (at_two - at_one))
    with pytest.raises(devices.TableRangeError):
        switch_benches.id_per_width(table, 3.0, 1.5)
    with pytest.raises(devices.TableRangeError):
        switch_benches.id_per_width(table, 1.0, 3.5)


def test_table_vcm_balances_the_diodes():
    tables = devices.load_tables(GMID_FIXTURE)
    cell = switch_benches.simulation_cell(NETLIST.replace("l=10u", "l=2u").replace("l=3u", "l=1.5u"))
    nmos, pmos = cell.diode("sg13_hv_nmos", "VSS"), cell.diode("sg13_hv_pmos", "VDD")
    vcm = switch_benches.table_vcm(tables, nmos, pmos, 3.3)
    current_n = switch_benches.id_per_width(tables["sg13_hv_nmos"], 2.0, vcm)
    current_p = switch_benches.id_per_width(tables["sg13_hv_pmos"], 1.5, 3.3 - vcm)
    assert current_n == pytest.approx(current_p, rel=1e-4)


# TOLERANCES, A CASE JUST PAST EACH SIDE

def test_vref_against_vcm(cell, sizing):
    tolerance = switch_benches.VREF_TOLERANCE_V
    for offset, passes in ((tolerance * (1 - PAST), True), (tolerance * (1 + PAST), False)):
        for sign in (1, -1):
            run = _vcm_run(vref=1.5 + sign * offset)
            _, checks = switch_benches.vcm_figures([run], sizing, cell, {})
            assert _check(checks, "vcm.ss_cold.vref_v").passed is passes


def test_thermal_noise_against_kt_over_c(cell, sizing):
    expected = _vcm_run().expected_thermal_v
    tolerance = switch_benches.NOISE_TOLERANCE
    for ratio, passes in (
        (1 + tolerance * (1 - PAST), True),
        (1 + tolerance * (1 + PAST), False),
        (1 - tolerance * (1 - PAST), True),
        (1 - tolerance * (1 + PAST), False),
        (2.0, False),
        (0.5, False),
    ):
        _, checks = switch_benches.vcm_figures([_vcm_run(thermal=expected * ratio)], sizing, cell, {})
        assert _check(checks, "vcm.ss_cold.vref_thermal_uv").passed is passes, ratio


def test_expected_thermal_noise_by_hand():
    run = _vcm_run(corner="ss_cold", hold=8e-13)
    factor = 1 - (1 / 3) * 8e-13 / (8e-13 + 7.36e-12)
    assert run.expected_thermal_v == pytest.approx(math.sqrt(factor * thesis.BOLTZMANN * 233.15 / 8e-13))


def test_supply_current_limit(cell, sizing):
    limit = sizing["vcm"]["current_budget_ua"] * 1e-6
    for current, passes in ((limit * (1 - PAST), True), (limit * (1 + PAST), False)):
        _, checks = switch_benches.vcm_figures([_vcm_run(idd=current)], sizing, cell, {})
        assert _check(checks, "vcm.ss_cold.idd_ua").passed is passes


def test_table_checks(cell, sizing, monkeypatch):
    monkeypatch.setattr(switch_benches, "table_current_a", lambda tables, cell, vgs: 1.75e-6)
    monkeypatch.setattr(switch_benches, "table_vcm", lambda tables, nmos, pmos, vdd: 1.6)
    current = switch_benches.CURRENT_TOLERANCE
    level = switch_benches.VCM_TOLERANCE_V
    for idd, vcm, passes in (
        (1.75e-6 * (1 + current * (1 - PAST)), 1.6 + level * (1 - PAST), (True, True)),
        (1.75e-6 * (1 + current * (1 + PAST)), 1.6 + level * (1 + PAST), (False, False)),
        (1.75e-6 * (1 - current * (1 - PAST)), 1.6 - level * (1 - PAST), (True, True)),
        (1.75e-6 * (1 - current * (1 + PAST)), 1.6 - level * (1 + PAST), (False, False)),
    ):
        run = _vcm_run(corner="tt", vcm=vcm, vref=vcm, idd=idd)
        _, checks = switch_benches.vcm_figures([run], sizing, cell, {})
        assert _check(checks, "vcm.tt.idd_table_ua").passed is passes[0]
        assert _check(checks, "vcm.tt.vcm_table_v").passed is passes[1]


def _settling(sizing, corner, direction, settle_s):
    setting = switch_benches.bench_corner(corner)
    offset = switch_benches.SETTLE_OFFSETS_V[direction]
    band = switch_benches.settling_band_v(sizing, setting)
    return switch_benches.SettlingRun(setting, direction, offset, offset, 0.0, settle_s, band, 0.0)


def _hand_ns(sizing, facts, cell, corner, direction):
    run = _settling(sizing, corner, direction, 1e-7)
    resistance = switch_benches.on_resistance_ohm(facts, corner, cell)
    capacitance = sizing["capacitance"]["cx_added_ff"] * 1e-15
    return switch_benches.hand_settling_s(resistance, capacitance, run.offset_v, run.band_v) * 1e9


def test_settling_against_r_on_c_x(facts, cell, sizing):
    hand = _hand_ns(sizing, facts, cell, "ss_cold", "above")
    tolerance = switch_benches.SETTLE_TOLERANCE
    for ratio, passes in (
        (1 + tolerance * (1 - PAST), True),
        (1 + tolerance * (1 + PAST), False),
        (1 - tolerance * (1 - PAST), True),
        (1 - tolerance * (1 + PAST), False),
    ):
        runs = [_settling(sizing, "ss_cold", "above", hand * ratio * 1e-9)]
        _, checks = switch_benches.settling_figures(runs, sizing, facts, cell)
        assert _check(checks, "settling.ss_cold_above.settle_ns").passed is passes, ratio


def test_settling_limits(facts, cell, sizing):
    sized = sizing["s3"]["time_constant_ns"] * sizing["s3"]["time_constants_needed"]
    allowed = sizing["s3"]["allowed_ns"]
    assert sized < allowed
    for time_ns, passes in (
        (sized * (1 - PAST), (True, True)),
        (sized * (1 + PAST), (True, False)),
        (allowed * (1 - PAST), (True, False)),
        (allowed * (1 + PAST), (False, False)),
    ):
        runs = [_settling(sizing, "ff_hot_low", "above", time_ns * 1e-9)]
        _, checks = switch_benches.settling_figures(runs, sizing, facts, cell)
        assert _check(checks, "settling.worst.ff_hot_low_above_ns").passed is passes[0]
        assert _check(checks, "settling.worst.ff_hot_low_above_sizing_ns").passed is passes[1]


def _pair(sizing, corner, x_charge, vref_charge):
    setting = switch_benches.bench_corner(corner)
    runs = []
    for charge, node in ((x_charge, sizing["capacitance"]["cx_ff"] * 1e-15), (vref_charge, 7.26546e-13)):
        runs.append(switch.InjectionRun(corner, 0.3, 0.45, node, charge, charge / node, 0.0, 0.0, Path(".")))
    return switch_benches.InjectionPair(setting, runs[0], runs[1], 0.0)


def test_charge_against_equation_4_1(facts, sizing):
    half = switch.equation_charge(facts["tt"], 0.3, 0.45, sizing["capacitance"]["cx_ff"] * 1e-15, 0.5)
    low, high = switch.RATIO_LOW, switch.RATIO_HIGH
    for ratio, passes in (
        (high * (1 - PAST), True),
        (high * (1 + PAST), False),
        (low * (1 + PAST), True),
        (low * (1 - PAST), False),
        (-1.0, False),
    ):
        pairs = [_pair(sizing, "tt", half * ratio, half * ratio)]
        _, checks = switch_benches.injection_figures(pairs, sizing, facts)
        assert _check(checks, "injection.tt.x_charge_fc").passed is passes, ratio
        assert _check(checks, "injection.tt.vref_charge_fc").passed is passes, ratio


def test_charge_against_the_sizing_worst(facts, sizing):
    worst = -sizing["s3"]["worst_charge_fc"] * 1e-15
    for charge, passes in ((worst * (1 - PAST), True), (worst * (1 + PAST), False), (-worst * (1 + PAST), False)):
        _, checks = switch_benches.injection_figures([_pair(sizing, "ff_hot", charge, charge)], sizing, facts)
        assert _check(checks, "injection.ff_hot.x_charge_fc_sizing").passed is passes
        assert _check(checks, "injection.ff_hot.vref_charge_fc_sizing").passed is passes


# WORST CORNERS, IN EITHER ORDER

def _line(lines, prefix):
    found = [(name, value) for name, value in lines if name.startswith(prefix)]
    assert len(found) == 1, lines
    return found[0]


def test_worst_supply_current_in_either_order(cell, sizing):
    low, high = _vcm_run(corner="ss_cold", idd=1.1e-6), _vcm_run(corner="ff_hot", idd=2.0e-6)
    for runs in ([low, high], [high, low]):
        lines, _ = switch_benches.vcm_figures(runs, sizing, cell, {})
        assert _line(lines, "vcm.worst.") == ("vcm.worst.ff_hot_idd_ua", pytest.approx(2.0))


def test_slowest_settling_in_either_order(facts, cell, sizing):
    fast = _settling(sizing, "ss_cold", "below", 2.0e-7)
    slow = _settling(sizing, "ff_hot_low", "above", 2.7e-7)
    for runs in ([fast, slow], [slow, fast]):
        lines, checks = switch_benches.settling_figures(runs, sizing, facts, cell)
        assert _line(lines, "settling.worst.") == ("settling.worst.ff_hot_low_above_ns", pytest.approx(270.0))
        _check(checks, "settling.worst.ff_hot_low_above_ns")


def test_largest_charge_in_either_order(facts, sizing):
    small = _pair(sizing, "tt", -0.5e-15, -0.6e-15)
    large = _pair(sizing, "ff_hot", -0.62e-15, -0.77e-15)
    for pairs in ([small, large], [large, small]):
        lines, _ = switch_benches.injection_figures(pairs, sizing, facts)
        assert _line(lines, "injection.worst.") == ("injection.worst.ff_hot_x_charge_fc", pytest.approx(-0.62))


# REAL RUNS

@pytest.fixture(scope="module")
def built(sizing, tmp_path_factory):
    """The cell from the sizing of capfe90 (make), netlisted by xschem."""
    folder = tmp_path_factory.mktemp("switch_benches")
    return sizing, switch_benches.build_cell(sizing, folder / "cell"), folder


def test_vcm_bench_at_tt(built):
    sizing, cell, folder = built
    run = switch_benches.vcm_run(cell, "tt", sizing, folder / "vcm")
    tables = devices.load_tables(switch_benches.DEFAULT_GMID)
    lines, checks = switch_benches.vcm_figures([run], sizing, cell, tables)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    print(f"ngspice {run.seconds:.2f} s")
    assert [check.name for check in checks if not check.passed] == []
    assert len(checks) == 5


@pytest.fixture(scope="module")
def injection_at_tt(built):
    sizing, cell, folder = built
    pair = switch_benches.injection_run(cell, "tt", sizing, folder / "injection")
    lines, checks = switch_benches.injection_figures([pair], sizing, switch.load_facts(switch_benches.DEFAULT_FACTS))
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return {check.name: check for check in checks}


def test_s3_charge_at_tt(injection_at_tt):
    assert injection_at_tt["injection.tt.x_charge_fc"].passed
    assert injection_at_tt["injection.tt.x_charge_fc_sizing"].passed


# only a failed assertion is the expected miss, so a failed build or run still fails
@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="S_V has almost no capacitance on its VCM side, so C_H takes about 1.7 times the even-split charge of "
    "equation 4.1 (0.60 fC at tt against 0.35 fC)",
)
def test_s_v_charge_at_tt(injection_at_tt):
    assert injection_at_tt["injection.tt.vref_charge_fc"].passed


def test_build_cell_refuses_a_missing_or_stale_build(tmp_path, sizing):
    with pytest.raises(switch_benches.BenchError, match="is missing, run make draw"):
        switch_benches.build_cell(sizing, tmp_path / "cell", build=tmp_path / "empty")
    wider = json.loads(json.dumps(sizing))
    wider["s3"]["w_um"] = sizing["s3"]["w_um"] + 0.1
    with pytest.raises(switch_benches.BenchError, match="drawn from another sizing"):
        switch_benches.build_cell(wider, tmp_path / "cell")
