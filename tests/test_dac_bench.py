import json
import math
import re

import pytest

from waitcalsizer import dac, dac_bench
from waitcalsizer.ngspice import RunError, parse_results
from waitcalsizer.switch_benches import BenchError

from conftest import built_sizing

CAPFE90 = "capfe90"


# SIZING INPUTS

def small_sizing() -> dict:
    return {
        "design": CAPFE90,
        "dac": {"unit_ff": 7.0, "side_um": 2.135},
        "caps": {"values_ff": {"cc": 10.0}},
        "capacitance": {"cx_ff": 90.0, "parts_ff": {"cr": 90.0}},
        "lsb_ff": 0.01,
        "codes": {"reset": 528},
    }


def test_hand_lsb():
    # C_C 10 fF in series with 90 fF is 9 fF beside 1024 units of 7 fF
    assert dac_bench.hand_lsb_v(small_sizing(), 3.3) == pytest.approx(3.3 * 7 / (7168 + 9), rel=1e-12)


@pytest.mark.parametrize("path", [("dac", "unit_ff"), ("caps", "values_ff", "cc"), ("capacitance", "cx_ff")])
@pytest.mark.parametrize("garbled", ["missing", None, "7f", -1.0, float("nan"), True])
def test_missing_or_garbled_sizing_is_named(path, garbled):
    table = json.loads(json.dumps(small_sizing()))
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    if garbled == "missing":
        del parent[path[-1]]
    else:
        parent[path[-1]] = garbled
    with pytest.raises(dac_bench.DacBenchError, match=re.escape(".".join(path))):
        dac_bench.hand_lsb_v(table, 3.3)


def test_unreadable_sizing_fails(tmp_path):
    with pytest.raises(dac_bench.DacBenchError, match="cannot read"):
        dac_bench.load_sizing(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(dac_bench.DacBenchError, match="not valid JSON"):
        dac_bench.load_sizing(tmp_path / "garbled.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(dac_bench.DacBenchError, match="not a JSON object"):
        dac_bench.load_sizing(tmp_path / "list.json")


# CODE SOURCES

def test_bit_levels_swing_between_zero_and_the_supply():
    changes = [(0.0, 512), (1e-6, 511), (2e-6, 512)]
    assert dac_bench.bit_levels(changes, 9, "{vdd}") == "pwl(0 {vdd} 1e-06 {vdd} 1.001e-06 0 2e-06 0 2.001e-06 {vdd})"
    assert dac_bench.bit_levels(changes, 0, "{vdd}") == "pwl(0 0 1e-06 0 1.001e-06 {vdd} 2e-06 {vdd} 2.001e-06 0)"
    assert dac_bench.bit_levels(changes, 1, "{vdd}").startswith("pwl(0 0 1e-06 0 1.001e-06 {vdd}")


def test_bit_levels_refuse_a_sequence_that_does_not_start_at_zero_or_overlaps():
    with pytest.raises(dac_bench.DacBenchError, match="time 0"):
        dac_bench.bit_levels([(1e-9, 0), (1e-6, 1)], 0, "{vdd}")
    with pytest.raises(dac_bench.DacBenchError, match="previous edge"):
        dac_bench.bit_levels([(0.0, 0), (1e-6, 1), (1e-6 + 0.5e-9, 0)], 0, "{vdd}")


def test_bench_sequence_steps_through_the_msb_edge():
    sequence = dac_bench.bench_sequence()
    codes = [code for _, code in sequence.edges]
    assert codes == [512, 0, 511, 512, 1023]
    times = [time for time, _ in sequence.edges]
    assert all(later - earlier == pytest.approx(dac_bench.DWELL_S) for earlier, later in zip(times, times[1:]))
    # the drift window is as long as the stepping before it, and nothing switches in it
    assert sequence.drift_to - sequence.drift_from == pytest.approx(sequence.drift_from - sequence.level_at(0))
    assert sequence.drift_from > times[-1] and sequence.stop > sequence.drift_to
    assert dac_bench.LEVEL_AFTER_S > 500e-9


@pytest.mark.parametrize("target", [0, 1, 273, 511, 512, 528, 1023])
def test_sar_trials_end_on_the_target(target):
    trials = dac_bench.sar_trials(target)
    assert len(trials) == dac.BITS
    assert trials[0] == 512
    code = 0
    for bit, trial in zip(reversed(range(dac.BITS)), trials):
        assert trial == code | 1 << bit
        code = trial if trial <= target else code
    assert code == target


@pytest.mark.parametrize("target", [-1, 1024, 3.0, "512", True])
def test_sar_trials_refuse_a_target_that_is_no_code(target):
    with pytest.raises(dac_bench.DacBenchError, match="not a code"):
        dac_bench.sar_trials(target)


def test_conversion_has_23_clocks_and_a_reading_before_every_edge():
    steps = dac_bench.conversion(small_sizing(), 100e3)
    assert steps.stop == pytest.approx(230e-6)
    assert steps.release == pytest.approx(20e-6)
    assert len(steps.readings) == 21
    assert steps.changes[0] == (0.0, 528)
    assert [code for _, code in steps.changes[1:11]] == dac_bench.sar_trials(528)
    # the phase change returns to the calibration's result, then a 3 % difference of 90 fF is 270 codes of 0.01 fF
    assert steps.changes[11] == (pytest.approx(120e-6), 528)
    assert [code for _, code in steps.changes[12:]] == dac_bench.sar_trials(528 - 270)


def test_conversion_refuses_a_garbled_reset_code():
    table = small_sizing()
    table["codes"]["reset"] = 1024
    with pytest.raises(dac_bench.DacBenchError, match="codes.reset"):
        dac_bench.conversion(table, 100e3)


# NETLISTS FOR THE TIMING STUDY

LVS_CELL = """** sch_path: capfe_dac.sch
.subckt capfe_dac VDD VSS B[9] B[8] B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D
CC9_1 D P9 cap_cmim w=2.135e-6 l=2.135e-6 m=1
MNB91 P9_N B[9] VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
+ extra=1
C1 D VSS 1.5f
.ends
"""


def test_simulation_cell_calls_the_kit_devices():
    ports, text = dac_bench.simulation_cell(LVS_CELL)
    assert ports == dac.PORTS
    assert "XCC9_1 D P9 cap_cmim" in text
    assert "XMNB91 P9_N B[9] VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1  extra=1" in text
    assert "\nC1 D VSS 1.5f\n" in text


def test_simulation_cell_keeps_extracted_calls():
    extracted = LVS_CELL.replace("CC9_1", "X0").replace("MNB91", "X1")
    _, text = dac_bench.simulation_cell(extracted)
    assert "\nX0 D P9 cap_cmim" in text and "\nX1 P9_N" in text


@pytest.mark.parametrize(
    "broken,message",
    [
        (LVS_CELL.replace(".subckt capfe_dac", ".subckt capfe_caps"), "0 .subckt capfe_dac"),
        (LVS_CELL.replace(".ends", ""), "no .ends"),
        (LVS_CELL.replace(" D\n", " X\n", 1), "ports"),
        (LVS_CELL.replace("cap_cmim", "cap_other").replace("sg13_hv_nmos", "nmos"), "no kit device"),
    ],
)
def test_simulation_cell_refuses_a_broken_netlist(broken, message):
    with pytest.raises(dac_bench.DacBenchError, match=re.escape(message)):
        dac_bench.simulation_cell(broken)


DECK = """* bench
xdut vdd GND b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d capfe_dac
.subckt capfe_dac VDD VSS B[9] B[8] B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D
XC9_1 D P9 cap_cmim w=2.135e-6 l=2.135e-6 m=1
.ends
.end
"""


def test_with_cell_puts_the_netlist_in_place_of_the_schematic(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(LVS_CELL.replace("CC9_1", "X0"))
    text = dac_bench.with_cell(DECK, netlist)
    assert "XC9_1" not in text
    assert "\nX0 D P9 cap_cmim" in text and "\nC1 D VSS 1.5f\n" in text
    assert text.count(".subckt capfe_dac") == 1 and text.startswith("* bench\nxdut ") and text.endswith(".end\n")


@pytest.mark.parametrize(
    "deck,cell,message",
    [
        (DECK, None, "cannot read the netlist"),
        (DECK.replace(".subckt capfe_dac", ".subckt capfe_caps"), LVS_CELL, "0 .subckt capfe_dac"),
        (DECK.replace(".ends\n", ""), LVS_CELL, "no .ends"),
        (DECK.replace("B[1] B[0] D", "B[0] B[1] D"), LVS_CELL, "orders the ports"),
    ],
)
def test_with_cell_refuses_a_missing_or_mismatched_netlist(tmp_path, deck, cell, message):
    netlist = tmp_path / "extracted.spice"
    if cell is not None:
        netlist.write_text(cell)
    with pytest.raises(dac_bench.DacBenchError, match=re.escape(message)):
        dac_bench.with_cell(deck, netlist)


# RESULTS AND CHECKS

RESULT_TEXT = "dac_msb_step_lsb = 1.0007\ndac_lsb_uv = 3217.8\ndac_settle_ns = 172.4\ndac_drift_lsb = 0.005\n"


def test_results_read_back():
    values = parse_results(RESULT_TEXT, dac_bench.RESULTS)
    assert values == {"dac_msb_step_lsb": 1.0007, "dac_lsb_uv": 3217.8, "dac_settle_ns": 172.4, "dac_drift_lsb": 0.005}


@pytest.mark.parametrize(
    "text,message",
    [
        (RESULT_TEXT.replace("dac_settle_ns = 172.4\n", ""), "missing"),
        (RESULT_TEXT.replace("172.4", ""), "not a number"),
        (RESULT_TEXT.replace("172.4", "1.7e2ns"), "not a number"),
        (RESULT_TEXT.replace("1.0007", "nan"), "not a number"),
        (RESULT_TEXT + "dac_lsb_uv = 3217.8\n", "printed 2 times"),
    ],
)
def test_missing_or_garbled_result_fails(text, message):
    with pytest.raises(RunError, match=message):
        parse_results(text, dac_bench.RESULTS)


def values(**changes) -> dict:
    base = {"dac_msb_step_lsb": 1.0, "dac_lsb_uv": 1000.0, "dac_settle_ns": 170.0, "dac_drift_lsb": 0.0}
    base |= {name: 1.0 for name in dac_bench.LEVELS}
    return base | changes


def test_lsb_check_just_inside_and_just_past_three_percent():
    sizing = small_sizing()
    hand_uv = dac_bench.hand_lsb_v(sizing, 3.3) * 1e6
    for share, passed in ((1.0299, True), (0.9701, True), (1.0301, False), (0.9699, False), (2.0, False), (0.5, False)):
        check = dac_bench.lsb_check(values(dac_lsb_uv=hand_uv * share), sizing, 3.3)
        assert check.passed == passed, share


def test_lsb_check_without_a_figure_fails():
    with pytest.raises(dac_bench.DacBenchError, match="no dac_lsb_uv"):
        dac_bench.lsb_check({}, small_sizing(), 3.3)
    with pytest.raises(dac_bench.DacBenchError, match="not a finite number"):
        dac_bench.lsb_check({"dac_lsb_uv": float("inf")}, small_sizing(), 3.3)


@pytest.mark.parametrize("name", ["level511", "released"])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_check_of_a_level_just_inside_and_just_past(name, sign):
    lsb = 1e-3
    inside = {check.name: check.passed for check in dac_bench.step_checks(values(**{name: 1.0 + sign * 0.099 * lsb}), values())}
    past = {check.name: check.passed for check in dac_bench.step_checks(values(**{name: 1.0 + sign * 0.101 * lsb}), values())}
    assert all(inside.values())
    assert not past[f"{name}_lsb"]
    assert sum(not passed for passed in past.values()) == 1


def test_step_check_of_the_settling_time_either_way():
    for settle, passed in ((179.9, True), (160.1, True), (180.1, False), (159.9, False)):
        checks = {check.name: check for check in dac_bench.step_checks(values(dac_settle_ns=settle), values())}
        assert checks["dac_settle_ns"].passed == passed, settle


def test_step_check_of_the_msb_step_either_way():
    for step, passed in ((1.099, True), (0.901, True), (1.101, False), (0.899, False)):
        checks = {check.name: check for check in dac_bench.step_checks(values(dac_msb_step_lsb=step), values())}
        assert checks["dac_msb_step_lsb"].passed == passed, step


@pytest.mark.parametrize("garbled", ["missing", float("nan"), "1.0", None])
def test_step_check_with_a_missing_or_garbled_figure_fails(garbled):
    chosen = values()
    if garbled == "missing":
        del chosen["level0"]
    else:
        chosen["level0"] = garbled
    with pytest.raises((dac_bench.DacBenchError, BenchError)):
        dac_bench.step_checks(chosen, values())


def test_step_check_with_no_step_in_the_finer_run_fails():
    with pytest.raises(dac_bench.DacBenchError, match="no step"):
        dac_bench.step_checks(values(), values(dac_lsb_uv=0.0))


# THE TESTBENCH

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    sizing = built_sizing(CAPFE90)
    return sizing, dac_bench.draw(sizing, tmp_path_factory.mktemp("dac_bench"))


def test_deck_is_a_plain_deck_that_instantiates_the_cell(drawn):
    _, files = drawn
    text = files.deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("** sch_path:") and lines[0].endswith("tb_dac.sch")
    instance = next(line for line in lines if line.lower().startswith("xdut "))
    assert instance.split()[-1] == dac.TOP_CELL
    assert len(instance.split()) == 2 + len(dac.PORTS)
    header = next(line for line in lines if line.startswith(f".subckt {dac.TOP_CELL} "))
    assert tuple(header.split()[2:]) == dac.PORTS
    assert not re.search(r"(?im)^\.temp\b", text)
    assert re.search(r"(?m)^\.lib cornerMOShv\.lib mos_tt$", text)


def test_deck_sources_swing_between_vss_and_the_supply(drawn):
    _, files = drawn
    for line in files.deck.read_text().splitlines():
        if re.match(r"(?i)^vb\d ", line) or line.lower().startswith("vrst "):
            levels = re.fullmatch(r"\S+ \S+ GND pwl\((.*)\)", line).group(1).split()[1::2]
            assert set(levels) == {"0", "{vdd}"}, line
    assert re.search(r"(?m)^VDD vdd GND \{vdd\}$", files.deck.read_text())


def test_deck_carries_the_bench_loads(drawn):
    sizing, files = drawn
    text = files.deck.read_text()
    coupling = re.search(r"(?m)^CC d x (\S+)f ", text).group(1)
    node_x = re.search(r"(?m)^CX x GND (\S+)f ", text).group(1)
    assert float(coupling) == pytest.approx(sizing["caps"]["values_ff"]["cc"], rel=1e-5)
    assert float(node_x) == pytest.approx(sizing["capacitance"]["cx_ff"], rel=1e-5)


@pytest.fixture(scope="module")
def at_tt(drawn, tmp_path_factory):
    _, files = drawn
    return dac_bench.run_bench(files.deck, tmp_path_factory.mktemp("dac_run"))


def test_mean_step_at_tt_against_the_hand_value(drawn, at_tt):
    sizing, _ = drawn
    unit = sizing["dac"]["unit_ff"]
    coupling, node_x = sizing["caps"]["values_ff"]["cc"], sizing["capacitance"]["cx_ff"]
    hand_uv = 3.3 * unit / (1024 * unit + coupling * node_x / (coupling + node_x)) * 1e6
    assert at_tt["dac_lsb_uv"] == pytest.approx(hand_uv, rel=dac_bench.LSB_TOLERANCE)
    assert dac_bench.lsb_check(at_tt, sizing, 3.3).passed


def test_msb_step_and_settling_at_tt(at_tt):
    assert 0.5 <= at_tt["dac_msb_step_lsb"] <= 1.5
    assert 0 < at_tt["dac_settle_ns"] <= 500
    assert math.isfinite(at_tt["dac_drift_lsb"])


# TIMING STUDY

# only a failed agreement is the expected miss, so a failed build or run still fails
@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="cap_cmim's 55 mOhm series resistor lets the floating D drift by an amount that depends on the step: "
    "over 23 clocks the schematic's readings at 1 us and 100 ns differ by up to 1.18 LSB",
)
def test_timing_readings_agree_at_a_ten_times_smaller_step(drawn, tmp_path):
    sizing, files = drawn
    _, checks = dac_bench.timing_study(files.netlist, sizing, tmp_path)
    assert len(checks) == 21
    assert all(check.passed for check in checks), max(abs(check.measured - check.expected) for check in checks)
