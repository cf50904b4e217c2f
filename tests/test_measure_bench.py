import re
import stat

import pytest

from waitcalsizer import measure_bench, sequencer
from waitcalsizer.measure_bench import MeasureBenchError

from conftest import DESIGNS, built_file, built_sizing


# TIMING

def test_timing_of_one_measurement_at_100_khz():
    steps = measure_bench.timing(100e3)
    assert steps.period_s == pytest.approx(10e-6)
    assert steps.first_edge_s == pytest.approx(5e-6)
    assert steps.read_s == pytest.approx(5e-6 + 23.25 * 10e-6)
    assert steps.stop_s == pytest.approx(5e-6 + 23.5 * 10e-6)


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
def test_full_and_short_decks_hold_capfe_and_the_sequencer(design):
    codes = sequencer.codes_from(built_sizing(design))
    for bench, period in ((measure_bench.BENCH, "1e-05"), (measure_bench.SHORT_BENCH, "2e-06")):
        text = built_file(design, f"spice/{bench}.spice").read_text()
        assert re.search(r"(?m)^xdut vdd GND x rst phi_r phi_s b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk cmp capfe$", text)
        assert f'sim_args=["$ROOT/build/{design}/capfe_seq.vvp"]' in text
        assert re.search(rf"(?m)^VBIT bit_clk GND pulse\(0 \{{vdd\}} \S+ 5e-09 5e-09 \S+ {re.escape(period)}\)$", text)
        assert re.search(r"(?m)^CP x GND 100f", text) if design == "capfe90" else "CP x GND" in text
        idle = [bit for bit in range(10) if codes["reset"] >> bit & 1]
        for bit in range(10):
            held = "1-(1-v(seq_hold))*(1-v(seq_b%d))" % bit if bit in idle else "(1-v(seq_hold))*v(seq_b%d)" % bit
            assert held in text
        assert 'echo "t_meas_us = $&t_meas_us"' in text


# SIGNOFF'S RUNS

DECK = """* tb_measure
xdut vdd GND x capfe
.subckt capfe VDD X
C1 X VDD 1f
.ends
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/capfe90/capfe_seq.vvp"]
.control
tran 1n 1u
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
    (spice / f"{measure_bench.SHORT_BENCH}.spice").write_text(DECK.replace("tran 1n 1u", "tran 1n 0.2u"))
    return tmp_path


def _environment(tmp_path, seed=""):
    return {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_SEED": seed}


@pytest.mark.parametrize("seed", ["", "7"])
def test_corners_and_samples_take_the_full_form(tmp_path, seed):
    root = _root(tmp_path)
    deck = measure_bench.signoff_deck("capfe90", _environment(tmp_path, seed), root)
    assert deck.splitlines()[:3] == ["* tb_measure", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "tran 1n 1u" in deck and deck.rstrip().endswith(".end")
    assert f'sim_args=["{root.resolve()}/build/capfe90/capfe_seq.vvp"]' in deck


@pytest.mark.parametrize("key", measure_bench.SIGNOFF_KEYS)
def test_run_outside_signoff_fails(tmp_path, key):
    environment = _environment(tmp_path) | {key: ""}
    with pytest.raises(MeasureBenchError, match=f"{key} not set"):
        measure_bench.signoff_deck("capfe90", environment, _root(tmp_path))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureBenchError, match="run make designs first"):
        measure_bench.signoff_deck("capfe26", _environment(tmp_path), _root(tmp_path))


def _fake(tmp_path, lines):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


READ = ["code_cal = 532", "code_meas = 533", "flag_window = 0", "flag_end = 0", "done = 1", "t_meas_us = 230"]


def test_valid_reading_is_printed(tmp_path):
    lines = measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, READ))
    assert "reading_lsb = -1" in lines and "code_cal = 532" in lines and "t_meas_us = 230" in lines


@pytest.mark.parametrize("flag", ["flag_window", "flag_end"])
def test_flagged_reading_prints_no_value(tmp_path, flag):
    read = [line.replace(f"{flag} = 0", f"{flag} = 1") for line in READ]
    lines = measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, read))
    assert not any(line.startswith("reading_lsb") for line in lines)
    assert f"{flag} = 1" in lines


def test_unfinished_measurement_fails(tmp_path):
    read = [line.replace("done = 1", "done = 0") for line in READ]
    with pytest.raises(sequencer.SequencerError, match="had not ended"):
        measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, read))


def test_missing_reading_fails(tmp_path):
    from waitcalsizer.ngspice import RunError

    with pytest.raises(RunError, match="t_meas_us"):
        measure_bench.signoff_run("capfe90", _environment(tmp_path), _root(tmp_path), _fake(tmp_path, READ[:-1]))
