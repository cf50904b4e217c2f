import math
import re
import stat

import pytest

from waitcalsizer import cmp_bench, inputs, measure_bench, sequencer, thesis
from waitcalsizer.measure_bench import MeasureBenchError
from waitcalsizer.ngspice import RunError, run_deck

from conftest import DESIGNS, ROOT, built_file, built_sizing


# TIMING

def test_timing_of_one_measurement_at_100_khz():
    steps = measure_bench.timing(100e3)
    assert steps.period_s == pytest.approx(10e-6)
    assert steps.first_edge_s == pytest.approx(5e-6)
    assert steps.read_s == pytest.approx(5e-6 + 23.25 * 10e-6)
    assert steps.stop_s == pytest.approx(5e-6 + 23.5 * 10e-6)


def test_timing_of_six_measurements_one_idle_clock_apart():
    steps = measure_bench.timing(100e3, 6)
    assert steps.starts == pytest.approx([5e-6 + index * 240e-6 for index in range(6)])
    assert steps.reads[2] == pytest.approx(5e-6 + 480e-6 + 232.5e-6)
    assert steps.phase_s(1) == pytest.approx(5e-6 + 240e-6 + 120e-6)
    assert steps.stop_s == pytest.approx(5e-6 + 1200e-6 + 235e-6)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "6"])
def test_timing_refuses_a_count_that_is_no_count(count):
    with pytest.raises(MeasureBenchError, match="is not a count"):
        measure_bench.timing(100e3, count)


@pytest.mark.parametrize("clock_hz", [0, -1e5])
def test_timing_refuses_a_clock_that_is_no_frequency(clock_hz):
    with pytest.raises(MeasureBenchError, match="is not a frequency"):
        measure_bench.timing(clock_hz)


def test_timing_refuses_a_clock_that_rises_before_go():
    first_allowed = 1 / (2 * (measure_bench.GO_AT_S + measure_bench.CLOCK_EDGE_S))
    measure_bench.timing(first_allowed * 0.99)
    with pytest.raises(MeasureBenchError, match="rises before go"):
        measure_bench.timing(first_allowed * 1.01)


# DRAWN DECKS

@pytest.mark.parametrize("design", DESIGNS)
def test_decks_hold_both_instances_and_the_sequencer(design):
    codes = sequencer.codes_from(built_sizing(design))
    source = inputs.load(ROOT / "designs" / f"{design}.toml")
    forms = ((measure_bench.BENCH, "1e-05", 6), (measure_bench.SAMPLE_BENCH, "1e-05", 2), (measure_bench.SHORT_BENCH, "2e-06", 6))
    for bench, period, count in forms:
        text = built_file(design, f"spice/{bench}.spice").read_text()
        assert re.search(r"(?m)^xdut vdd GND x rst phi_r phi_s b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk cmp capfe$", text)
        assert re.search(r"(?m)^xtruth vdd_truth GND truth_x rst phi_r phi_s truth_b9 ", text)
        assert f'sim_args=["$ROOT/build/{design}/capfe_seq.vvp"]' in text
        assert re.search(rf"(?m)^VBIT bit_clk GND pulse\(0 \{{vdd\}} \S+ 5e-09 5e-09 \S+ {re.escape(period)}\)$", text)
        assert re.search(r"(?m)^CP x GND 100f", text) if design == "capfe90" else "CP x GND" in text
        for bit in range(10):
            assert re.search(rf"(?m)^Vtruth_b{bit} truth_b{bit} GND {re.escape('{vdd}') if codes['reset'] >> bit & 1 else '0'}$", text)
        assert f"etrim trim_lead 0 vol='{{vdd}}*0.01*v(trim)'" in text
        assert f"ctrim x trim_lead {source.c_trim:g}f" in text and "ctrim_stray x trim_lead 1f" in text
        assert f"ctruth_trim truth_x trim_lead {source.c_trim:g}f" in text
        assert "truth_rst" not in text
        assert re.search(r"(?m)^VMODE1 mode1 GND pwl\(0 \{vdd\} \S+ \{vdd\} \S+ 0\)$", text)
        assert text.count("echo \"code_cal_") == count
        planted = [f"{share:g}f" for share in source.planted_ff]
        for value, case in zip(planted, ("planted0p5", "planted1", "planted3")):
            assert (f"cplant_{case} x plant_{case} {value}" in text) == (count == 6)
        assert ("cadded added 0 500f" in text) == (count == 6)


# BENCH LINES ON IDEAL ELEMENTS

def _ideal_run(tmp_path, body, control, stop="20u"):
    deck = "\n".join(["* ideal elements of the measure bench", ".param vdd=3.3", *body, ".options reltol=1e-4",
                      ".control", f"tran 1n {stop} 0 100n", *control, ".endc", ".end"]) + "\n"
    return run_deck(deck, tmp_path, [line.split('"')[1].split(" =")[0] for line in control if line.startswith("echo")])


# the truth meter's charge against C times the supply step, on a 2.7 fF plant and on the trim with its stray
def test_truth_meter_on_an_ideal_plant(tmp_path):
    body = [
        "vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)",
        "vx x 0 1.65",
        "vplant plant 0 pwl(0 0 5u 0 5.005u {vdd} 12u {vdd} 12.005u 0)",
        "vtrim trim 0 pwl(0 0 8u 0 8.005u 1)",
        "ctruth_plant truth_x plant 2.7f",
        "ctruth_load truth_x 0 1200f",  # about C_X of capfe90 and its D
        "struth_s3 truth_x x rst 0 truth_switch",  # the reset loop that sets X while RST is high
        *[line for line in measure_bench.trim_lines(340, 0.01) if not line.startswith("ctrim")],
        *measure_bench.truth_lines(),
    ]
    control = [*measure_bench.truth_read_lines("rise", 5e-6, 10e-6), *measure_bench.truth_read_lines("fall", 12e-6, 10e-6),
               *measure_bench.truth_read_lines("trim", 8e-6, 10e-6)]
    values = _ideal_run(tmp_path, body, control).values
    feedback = measure_bench.FEEDBACK_FF
    assert -feedback * values["truth_dv_rise"] / 3.3 == pytest.approx(2.7, rel=1e-3)
    assert -feedback * values["truth_dv_fall"] / 3.3 == pytest.approx(-2.7, rel=1e-3)
    assert -feedback * values["truth_dv_trim"] / 3.3 == pytest.approx(341 * 0.01, rel=1e-3)


def test_planted_source_follows_phi_s_in_its_own_measurement_only(tmp_path):
    steps = measure_bench.timing(1e6, 3)
    case = measure_bench.Case("planted3", 0, 3.0)
    body = [
        # PHI_S low around each phase change
        "vphi phi_s 0 " + cmp_bench._pwl([(0, "{vdd}")] + [point for index in range(3) for point in (
            (steps.phase_s(index), "{vdd}"), (steps.phase_s(index) + 5e-9, 0),
            (steps.starts[index] + 23e-6, 0), (steps.starts[index] + 23e-6 + 5e-9, "{vdd}"))]),
        "vx x 0 1.65",
        *[line for line in measure_bench.planted_lines(case, 1, steps, 2.7) if "truth" not in line],
    ]
    control = []
    for index in range(3):
        name = f"m{index}"
        control += [f"meas tran {name} FIND v(plant_planted3) AT={cmp_bench._number(steps.phase_s(index) + 1e-6)}",
                    f'echo "{name}_v = $&{name}"']
    control += [f"meas tran top MAX v(plant_planted3)", 'echo "top_v = $&top"']
    values = _ideal_run(tmp_path, body, control, cmp_bench._number(steps.stop_s)).values
    assert values["m0_v"] == pytest.approx(3.3) and values["m2_v"] == pytest.approx(3.3)
    assert values["m1_v"] == pytest.approx(0, abs=1e-9)
    assert values["top_v"] == pytest.approx(3.3, rel=1e-9)


# FIGURES
# A hand case of capfe90: 322 codes for C_T = 3.4 fF, the planted cases on the side of Cs read negative.

LSB = 3.4 / 322
VDD = 3.3
CODES = {"trim": (532, 210), "planted0": (532, 529), "planted0p5": (532, 574), "planted1": (532, 617),
         "planted3": (532, 788), "added500": (530, 526)}
TRUE = {"trim": 3.41, "planted0": 0.031, "planted0p5": -0.419, "planted1": -0.869, "planted3": -2.669, "added500": 0.031}


def _values(codes=CODES, true=TRUE, **changed):
    values = {"vdd_read": VDD, "idd_avg_ua": 27.5, "t_meas_us": 230, "x_reset_read": 1.62, "probe_dut_f": 1.1245e-14,
              "truth_probe_f": 1.1245e-14, "truth_x_op_v": 1.62, "truth_d_op_v": 0.4, "bench_ct_ff": 3.4, "bench_c_trim_ff": 340.0,
              "bench_trim_ratio": 0.01, "bench_stray_ff": 1.0, "bench_feedback_ff": 10.0}
    for name, (cal, meas) in codes.items():
        values |= {f"code_cal_{name}": cal, f"code_meas_{name}": meas, f"flag_window_{name}": 0, f"flag_end_{name}": 0,
                   f"done_{name}": 1, f"truth_dv_{name}": -true[name] * VDD / 10.0}
    return values | changed


def _figures(values, cases=measure_bench.CASES):
    lines = measure_bench.figures(values, values, cases)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_figures_by_hand():
    figures = _figures(_values())
    assert figures["lsb_trimmed_ff"] == pytest.approx(LSB, rel=1e-5)
    assert figures["trim_truth_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["truth_planted3_ff"] == pytest.approx(-2.669)
    assert figures["dc_error_3_ff"] == pytest.approx(-256 * LSB + 2.669, rel=1e-5)
    assert figures["dc_error_0p5_ff"] == pytest.approx(-42 * LSB + 0.419, rel=1e-4)
    assert figures["dc_error_1_ff"] == pytest.approx(-85 * LSB + 0.869, rel=1e-4)
    assert figures["offset_ff"] == pytest.approx(3 * LSB - 0.031, rel=1e-4)
    assert figures["cp_shift_ff"] == pytest.approx(LSB, rel=1e-5)
    assert figures["idd_avg_ua"] == 27.5 and figures["t_meas_us"] == 230
    assert figures["code_cal_planted3"] == 532 and figures["code_meas_trim"] == 210


def test_sample_form_prints_offset_and_current_only():
    figures = _figures(_values(), measure_bench.SAMPLE_CASES)
    assert {"offset_ff", "idd_avg_ua", "lsb_trimmed_ff", "trim_truth_error_pct", "t_meas_us"} <= set(figures)
    assert not [name for name in figures if name.startswith(("dc_error", "cp_shift"))]


def test_flagged_trim_prints_no_reading():
    for flag in ("flag_window", "flag_end"):
        figures = _figures(_values(**{f"{flag}_trim": 1}))
        assert not [name for name in figures if name.startswith(("dc_error", "offset", "cp_shift", "lsb", "reading"))]
        assert "idd_avg_ua" in figures and "trim_truth_error_pct" in figures and figures[f"{flag}_trim"] == 1


@pytest.mark.parametrize(
    "case, missing",
    [("planted0", {"offset_ff", "cp_shift_ff"}), ("planted0p5", {"dc_error_0p5_ff"}), ("planted1", {"dc_error_1_ff"}),
     ("planted3", {"dc_error_3_ff"}), ("added500", {"cp_shift_ff"})],
)
@pytest.mark.parametrize("flag", ["flag_window", "flag_end"])
def test_flagged_case_prints_no_value_for_its_figures(case, missing, flag):
    figures = _figures(_values(**{f"{flag}_{case}": 1}))
    every = {"dc_error_0p5_ff", "dc_error_1_ff", "dc_error_3_ff", "offset_ff", "cp_shift_ff"}
    assert every & set(figures) == every - missing


# 0.1 % of (340 + 1) * 0.01 fF is 0.00341 fF
@pytest.mark.parametrize("truth, passes", [(3.41341, True), (3.41345, False), (3.40659, True), (3.40655, False)])
def test_trim_truth_just_inside_and_past_the_check(truth, passes):
    values = _values(true=TRUE | {"trim": truth})
    if passes:
        assert abs(_figures(values)["trim_truth_error_pct"]) <= 0.1
    else:
        with pytest.raises(MeasureBenchError, match="truth of the trim"):
            _figures(values)


@pytest.mark.parametrize("name, level, passes", [
    ("truth_x_op_v", -0.1001, False), ("truth_x_op_v", -0.0999, True), ("truth_d_op_v", 3.4001, False), ("truth_d_op_v", 3.3999, True),
    ("truth_d_op_v", None, False), ("truth_x_op_v", "1.6", False),
])
def test_truth_instance_levels_at_the_operating_point(name, level, passes):
    values = _values(**{name: level})
    if passes:
        _figures(values)
    else:
        with pytest.raises(MeasureBenchError, match=name):
            _figures(values)


@pytest.mark.parametrize("truth_probe, passes", [(1.1245e-14 * (1 + 0.9e-6), True), (1.1245e-14 * (1 + 1.1e-6), False),
                                                 (1.1245e-14 * (1 - 1.1e-6), False)])
def test_probe_capacitor_must_agree(truth_probe, passes):
    values = _values(truth_probe_f=truth_probe)
    if passes:
        _figures(values)
    else:
        with pytest.raises(MeasureBenchError, match="probe capacitor"):
            _figures(values)


def test_supplies_of_the_two_runs_must_agree():
    truth = _values()
    for dut in (VDD * (1 + 2e-6), VDD * (1 - 2e-6)):
        with pytest.raises(MeasureBenchError, match="supply"):
            measure_bench.figures(_values(vdd_read=dut), truth)
    measure_bench.figures(_values(vdd_read=VDD * (1 + 0.5e-6)), truth)


@pytest.mark.parametrize("name, value", [("truth_dv_planted3", None), ("truth_dv_trim", "x"), ("truth_dv_planted0", math.nan),
                                         ("bench_ct_ff", None), ("bench_feedback_ff", 0.0), ("vdd_read", -3.3)])
def test_garbled_or_missing_values_fail(name, value):
    values = _values(**{name: value})
    if value is None:
        del values[name]
    with pytest.raises(MeasureBenchError, match=name):
        _figures(values)


def test_missing_code_fails():
    values = _values()
    del values["code_meas_planted1"]
    with pytest.raises(sequencer.SequencerError, match="code_meas_planted1 is missing"):
        _figures(values)


@pytest.mark.parametrize("codes", [(210, 210), (210, 532)])
def test_valid_trim_that_reads_no_step_fails(codes):
    with pytest.raises(thesis.ThesisInputError):
        _figures(_values(CODES | {"trim": codes}))


# NETLISTS OF A RUN

NETLIST = """* cells
.subckt capfe_caps X BR
X1 X BR cap_cmim l=2u w=2u
.ends
.subckt capfe VDD VSS X D
X0 d p7 cap_cmim l=2.56u w=2.56u
X11 X bs cap_cmim l=2.685u w=2.685u
X12 br X cap_cmim l=2.685u w=2.685u
.ends
"""


def test_probe_is_the_first_cap_cmim_on_x_of_capfe():
    assert measure_bench.probe_device(NETLIST) == "x11"
    assert measure_bench.probe_device(NETLIST.replace("X11 X bs", "X11 bs bt")) == "x12"
    with pytest.raises(MeasureBenchError, match="no cap_cmim on X"):
        measure_bench.probe_device(NETLIST.replace(".subckt capfe ", ".subckt other "))


DUT_DECK = """* tb
xdut vdd GND x capfe
xtruth vdd_truth GND truth_x capfe
ctrim x trim_lead 340f
ctruth_trim truth_x trim_lead 340f
.control
let probe_dut_f = @c.xdut.x11.c1[capacitance]
echo "probe_dut_f = $&probe_dut_f"
meas tran truth_before_trim FIND v(truth_across) AT=1u
.endc
"""


def test_reading_deck_has_no_truth_and_twin_has_no_dut():
    reading = measure_bench.without_truth(DUT_DECK)
    assert "xdut vdd" in reading and "ctrim x" in reading and "truth" not in reading
    twin = measure_bench.twin_truth(DUT_DECK, 1.625)
    assert "xdut" not in twin and "vtwin_x x 0 1.625\nvtwin_cmp cmp 0 0" in twin and "probe_dut_f" not in twin
    assert "xtruth vdd_truth" in twin and "truth_before_trim" in twin


@pytest.mark.parametrize("deck, level, says", [(DUT_DECK.replace("xdut", "xother"), 1.6, "0 xdut lines"),
                                               (DUT_DECK + "xdut a b capfe\n", 1.6, "2 xdut lines"), (DUT_DECK, math.nan, "not a number")])
def test_twin_of_a_garbled_deck_fails(deck, level, says):
    with pytest.raises(MeasureBenchError, match=says):
        measure_bench.twin_truth(deck, level)


# SIGNOFF'S RUNS

DECK = """* tb_measure
xdut vdd GND x capfe
xtruth vdd_truth GND truth_x capfe
.subckt capfe VDD X
C1 X VDD 1f
.ends
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/capfe90/capfe_seq.vvp"]
.control
tran 1n 1u
let probe_dut_f = @c.xdut.PROBE.c1[capacitance]
let truth_probe_f = @c.xtruth.PROBE.c1[capacitance]
.endc
.end
"""


def test_body_drops_what_signoff_gives():
    body = measure_bench.bench_body(DECK)
    assert ".subckt" not in body and "C1 X VDD" not in body and ".lib" not in body and ".param vdd" not in body
    assert "xdut vdd GND x capfe" in body and ".control" in body and ".endc" in body
    assert not any(line.strip() in (".end", ".ends") for line in body.splitlines())


def test_body_of_a_deck_cut_inside_a_cell_fails():
    with pytest.raises(MeasureBenchError, match="inside a .subckt"):
        measure_bench.bench_body("* cut\n.subckt capfe VDD X\nC1 X VDD 1f\n")


def test_body_without_control_fails():
    with pytest.raises(MeasureBenchError, match="no control script"):
        measure_bench.bench_body("* none\nxdut vdd capfe\n.end\n")


def _root(tmp_path, design="capfe90"):
    spice = tmp_path / "build" / design / "spice"
    spice.mkdir(parents=True)
    (spice / f"{measure_bench.BENCH}.spice").write_text(DECK)
    (spice / f"{measure_bench.SAMPLE_BENCH}.spice").write_text(DECK.replace("tran 1n 1u", "tran 1n 0.2u"))
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path


def _environment(tmp_path, seed=""):
    return {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_SEED": seed, "SIGNOFF_CORNER": "tt"}


@pytest.mark.parametrize("bench, tran", [(measure_bench.BENCH, "tran 1n 1u"), (measure_bench.SAMPLE_BENCH, "tran 1n 0.2u")])
def test_deck_on_signoff_header_and_cells(tmp_path, bench, tran):
    root = _root(tmp_path)
    deck = measure_bench.signoff_deck("capfe90", _environment(tmp_path), root, bench)
    assert deck.splitlines()[:3] == ["* tb_measure", ".include /h/header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert tran in deck and deck.rstrip().endswith(".end")
    assert f'sim_args=["{root.resolve()}/build/capfe90/capfe_seq.vvp"]' in deck
    assert "@c.xdut.x11.c1[capacitance]" in deck and "@c.xtruth.x11.c1[capacitance]" in deck and "PROBE" not in deck


@pytest.mark.parametrize("key", measure_bench.SIGNOFF_KEYS)
def test_run_outside_signoff_fails(tmp_path, key):
    environment = _environment(tmp_path) | {key: ""}
    with pytest.raises(MeasureBenchError, match=f"{key} not set"):
        measure_bench.signoff_deck("capfe90", environment, _root(tmp_path))


def test_missing_deck_netlist_or_probe_fails(tmp_path):
    root = _root(tmp_path)
    with pytest.raises(MeasureBenchError, match="run make designs first"):
        measure_bench.signoff_deck("capfe26", _environment(tmp_path), root)
    with pytest.raises(MeasureBenchError, match="cannot read the netlist"):
        measure_bench.signoff_deck("capfe90", _environment(tmp_path) | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}, root)
    (root / "build" / "capfe90" / "spice" / f"{measure_bench.BENCH}.spice").write_text(DECK.replace("PROBE", "X11"))
    with pytest.raises(MeasureBenchError, match="no probe line"):
        measure_bench.signoff_deck("capfe90", _environment(tmp_path), root)


def _fake(tmp_path, lines):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


def _printed(values):
    return [f"{name} = {value:g}" for name, value in values.items()]


def test_full_form_prints_every_figure(tmp_path):
    lines = measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, _printed(_values())))
    assert lines[0].startswith("measure: tt, mismatch seed none, full form")
    names = {line.split(" = ")[0] for line in lines[1:]}
    assert {"dc_error_0p5_ff", "dc_error_1_ff", "dc_error_3_ff", "offset_ff", "cp_shift_ff", "idd_avg_ua", "t_meas_us"} <= names
    assert "xtruth" not in (tmp_path / "run" / "measure" / "deck.cir").read_text()
    twin = (tmp_path / "run" / "truth" / "deck.cir").read_text()
    assert "xtruth" in twin and not any(line.startswith("xdut ") for line in twin.splitlines())


def test_sample_form_runs_the_dut_and_its_twin(tmp_path):
    values = _values({name: CODES[name] for name in ("trim", "planted0")})
    lines = measure_bench.signoff_run("capfe90", _environment(tmp_path, "7"), _root(tmp_path), _fake(tmp_path, _printed(values)))
    assert lines[0].startswith("measure: tt, mismatch seed 7, sample form")
    names = {line.split(" = ")[0] for line in lines[1:]}
    assert {"offset_ff", "idd_avg_ua", "trim_truth_error_pct"} <= names and not {"dc_error_3_ff", "cp_shift_ff"} & names
    reading = (tmp_path / "run" / "measure" / "deck.cir").read_text()
    twin = (tmp_path / "run" / "truth" / "deck.cir").read_text()
    assert "truth" not in reading.lower() and "tran 1n 0.2u" in reading
    assert "xdut" not in twin and "vtwin_x x 0 1.62" in twin


def test_flagged_run_prints_no_reading(tmp_path):
    values = _values(flag_window_planted0=1, flag_window_planted3=1)
    lines = measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, _printed(values)))
    assert not [line for line in lines if line.startswith(("offset_ff", "dc_error_3_ff", "cp_shift_ff"))]
    assert "flag_window_planted3 = 1" in lines and [line for line in lines if line.startswith("dc_error_1_ff")]


def test_unfinished_measurement_fails(tmp_path):
    values = _values(done_planted1=0)
    with pytest.raises(sequencer.SequencerError, match="had not ended"):
        measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, _printed(values)))


def test_missing_reading_fails(tmp_path):
    values = _values()
    del values["t_meas_us"]
    with pytest.raises(RunError, match="t_meas_us"):
        measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, _printed(values)))
