import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from waitcalsizer import sequencer
from waitcalsizer.ngspice import RunError, run_deck

from conftest import DESIGNS, ROOT, built_file, built_sizing

TESTBENCH = ROOT / "tests" / "cases" / "sequencer" / "capfe_seq_tb.v"
RESET, LOW, HIGH = 500, 470, 560  # the testbench's own codes
CLOCKS = 23
SAR_CLOCKS = [*range(2, 12), *range(13, 23)]
PHASE_CHANGE = 12
BASE = 9000.0  # Cr and Cs of the plant in LSB, about 90 fF at 0.01 fF
KICK = -30.25  # S3 pulls X down by 30.25 LSB, so the calibration ends at 530


def iverilog(*arguments) -> subprocess.CompletedProcess:
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH", pytrace=False)
    return subprocess.run(["iverilog", *arguments], capture_output=True, text=True, timeout=120)


# ICARUS TESTBENCH

@pytest.fixture(scope="module")
def testbench(tmp_path_factory) -> Path:
    target = tmp_path_factory.mktemp("sequencer") / "capfe_seq_tb.vvp"
    parameters = {"RESET_CODE": RESET, "WINDOW_LOW": LOW, "WINDOW_HIGH": HIGH}
    options = [item for name, value in parameters.items() for item in ("-P", f"capfe_seq_tb.{name}={value}")]
    process = iverilog("-g2012", *options, "-o", str(target), str(sequencer.SOURCE), str(TESTBENCH))
    assert process.returncode == 0, process.stderr
    return target


def simulate(testbench, modes="0", kick=KICK, r=BASE, s=BASE, t=0.0, gap=2, hold_go=False):
    """The testbench's line at time 0 and its line for every clock period, as dicts of integers (None for x)."""
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not on PATH", pytrace=False)
    arguments = [f"+modes={modes}", f"+kick={kick}", f"+r={r}", f"+s={s}", f"+t={t}", f"+gap={gap}", f"+hold_go={int(hold_go)}"]
    process = subprocess.run(["vvp", "-n", str(testbench), *arguments], capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stderr

    start, periods = None, []
    for line in process.stdout.splitlines():
        words = line.split()
        if not words or words[0] not in ("start", "period"):
            continue
        if words[0] == "start":
            start = fields_of(words[1:])
        else:
            periods.append(fields_of(words))
    assert start is not None and periods, process.stdout
    return start, periods


def fields_of(words) -> dict:
    return {key: None if value == "x" else int(value) for key, value in zip(words[0::2], words[1::2])}


def measurements(periods) -> list[tuple[list[dict], dict]]:
    """Each run of busy periods with the period that follows it."""
    runs, current = [], []
    for index, period in enumerate(periods):
        if period["busy"] == 1:
            current.append(period)
        elif current:
            runs.append((current, period))
            current = []
    assert not current, "the testbench ended during a measurement"
    return runs


def hand_code(level: float) -> int:
    """SAR code that keeps a bit while X is not above its reset level: the floor of LEVEL, clamped."""
    return min(1023, max(0, math.floor(level)))


def hand_reading(kick: float, step: float) -> tuple[int, int]:
    return hand_code(RESET - kick), hand_code(RESET - kick - step)


def result(after: dict) -> dict:
    return {key: after[key] for key in ("code_cal", "code_meas", "diff", "flag_window", "flag_end", "valid", "done")}


def expected(code_cal: int, code_meas: int, flag_window=None, flag_end=None) -> dict:
    if flag_window is None:
        flag_window = int(not LOW <= code_cal <= HIGH)
    if flag_end is None:
        flag_end = int(code_cal in (0, 1023) or code_meas in (0, 1023))
    return {
        "code_cal": code_cal,
        "code_meas": code_meas,
        "diff": (code_cal - code_meas) % 2048,
        "flag_window": flag_window,
        "flag_end": flag_end,
        "valid": int(not flag_window and not flag_end),
        "done": 1,
    }


# IDLE AND TIMING

def test_idle_levels_from_time_zero(testbench):
    start, _ = simulate(testbench)
    assert start == {"rst": 1, "phi_r": 0, "phi_s": 1, "trim": 0, "b": RESET, "strobe": 0, "busy": 0, "done": 0, "valid": 0}


# rest levels, levels after the phase change, trim after the phase change
MODE_PHASES = {0: ((0, 1), (1, 0), 0), 1: ((1, 0), (0, 1), 0), 2: ((0, 1), (0, 1), 1)}


@pytest.mark.parametrize("mode", sorted(MODE_PHASES))
def test_measurement_clock_by_clock(testbench, mode):
    _, periods = simulate(testbench, modes=str(mode), r=BASE + 37, t=37)
    [(clocks, after)] = measurements(periods)
    assert len(clocks) == CLOCKS
    rest, changed, trim_after = MODE_PHASES[mode]

    for index, clock in enumerate(clocks):
        assert clock["rst_early"] == int(index < 2), index
        assert clock["rst_late"] == int(index < 1), index  # RST falls in the middle of the second reset clock
        assert (clock["phi_r"], clock["phi_s"]) == (changed if index >= PHASE_CHANGE else rest), index
        assert clock["trim"] == (trim_after if index >= PHASE_CHANGE else 0), index
        assert clock["strobe_early"] == 0, index
        assert clock["strobe_late"] == int(index in SAR_CLOCKS), index
        assert clock["b_early"] == clock["b_late"], index
        assert clock["done"] == 0, index

    codes = [clock["b_early"] for clock in clocks]
    assert codes[:2] == [RESET, RESET]
    assert codes[2] == codes[PHASE_CHANGE + 1] == 512
    assert codes[PHASE_CHANGE] == after["code_cal"]
    assert sum(clock["strobe_late"] for clock in clocks) == 20

    assert (after["rst_early"], after["b_early"], after["strobe_late"], after["trim"]) == (1, RESET, 0, 0)
    assert (after["phi_r"], after["phi_s"]) == rest
    assert (after["busy"], after["done"]) == (0, 1)


def test_sar_trials_follow_the_comparator(testbench):
    # calibration target 530.25: 512 kept, 768 cleared, 640, 576, 544 cleared, 528 kept, 536 cleared, 532 cleared, 530 kept, 531 cleared
    _, periods = simulate(testbench)
    [(clocks, after)] = measurements(periods)
    assert [clock["b_early"] for clock in clocks[2:PHASE_CHANGE + 1]] == [512, 768, 640, 576, 544, 528, 536, 532, 530, 531, 530]
    assert after["code_cal"] == 530


# CODES AND FLAGS

@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("difference", [37, -37])
def test_codes_of_both_signs(testbench, mode, difference):
    # the dual sequence takes the difference with the other sign
    _, periods = simulate(testbench, modes=str(mode), r=BASE + difference)
    [(_, after)] = measurements(periods)
    step = difference if mode == 0 else -difference
    assert result(after) == expected(*hand_reading(KICK, step))
    assert after["valid"] == 1


def test_trim_step(testbench):
    _, periods = simulate(testbench, modes="2", r=BASE + 400, t=150)
    [(_, after)] = measurements(periods)
    assert result(after) == expected(*hand_reading(KICK, 150))
    assert after["diff"] == 150


@pytest.mark.parametrize("code_cal, flag", [(LOW - 1, 1), (LOW, 0), (HIGH, 0), (HIGH + 1, 1)])
def test_window_flag_at_each_edge(testbench, code_cal, flag):
    kick = RESET - code_cal - 0.5
    _, periods = simulate(testbench, kick=kick, r=BASE + 5)
    [(_, after)] = measurements(periods)
    assert after["code_cal"] == code_cal
    assert result(after) == expected(code_cal, code_cal - 5, flag_window=flag, flag_end=0)


# (calibration level, difference): each end code and the code next to it, in either conversion
END_CASES = {
    "cal_0": (-0.5, -40, 0, 39, 1),
    "cal_1": (1.5, -40, 1, 41, 0),
    "cal_1023": (1023.5, 40, 1023, 983, 1),
    "cal_1022": (1022.5, 40, 1022, 982, 0),
    "meas_0": (530.25, 600, 530, 0, 1),
    "meas_1": (530.25, 529, 530, 1, 0),
    "meas_1023": (530.25, -600, 530, 1023, 1),
    "meas_1022": (530.25, -492, 530, 1022, 0),
}


@pytest.mark.parametrize("case", sorted(END_CASES))
def test_end_code_flag(testbench, case):
    level, difference, code_cal, code_meas, flag = END_CASES[case]
    _, periods = simulate(testbench, kick=RESET - level, r=BASE + difference)
    [(_, after)] = measurements(periods)
    assert (after["code_cal"], after["code_meas"]) == (code_cal, code_meas)
    assert result(after) == expected(code_cal, code_meas, flag_end=flag)


# MEASUREMENTS IN A ROW

def test_two_measurements_in_a_row(testbench):
    _, periods = simulate(testbench, modes="10", r=BASE + 37)
    (first, after_first), (second, after_second) = measurements(periods)
    assert len(first) == len(second) == CLOCKS
    assert result(after_first) == expected(*hand_reading(KICK, -37))
    assert result(after_second) == expected(*hand_reading(KICK, 37))

    # the dual's rest levels stay until the next go, which brings sequence 1's for its reset
    assert (after_first["phi_r"], after_first["phi_s"]) == (1, 0)
    assert (second[0]["phi_r"], second[0]["phi_s"]) == (0, 1)

    # the dual's measurement code holds after done and through the whole next measurement
    assert after_first["code_meas"] != after_second["code_meas"]
    assert all(clock["code_meas"] == after_first["code_meas"] for clock in second)


def test_go_held_high_starts_one_measurement_after_another(testbench):
    _, periods = simulate(testbench, modes="00", gap=0, hold_go=True, r=BASE - 20)
    runs = measurements(periods)
    assert len(runs) >= 2
    (first, after_first), (second, _) = runs[:2]
    assert len(first) == len(second) == CLOCKS
    assert second[0]["period"] == after_first["period"] + 1
    assert result(after_first) == expected(*hand_reading(KICK, -20))


def test_mode_3_starts_nothing_and_clears_done(testbench):
    _, periods = simulate(testbench, modes="03", r=BASE + 37)
    [(_, after)] = measurements(periods)
    assert after["valid"] == 1
    last = periods[-1]
    assert (last["busy"], last["done"], last["valid"]) == (0, 0, 0)
    assert (last["phi_r"], last["phi_s"], last["rst_early"]) == (0, 1, 1)


# BUILD

def test_iverilog_fails_without_the_codes(tmp_path):
    process = iverilog("-g2012", "-o", str(tmp_path / "none.vvp"), str(sequencer.SOURCE))
    assert process.returncode != 0
    assert "capfe_seq_reset_code_parameter_missing_or_invalid" in process.stderr + process.stdout
    assert "capfe_seq_window_parameter_missing_or_invalid" in process.stderr + process.stdout


@pytest.mark.parametrize(
    "codes, missing",
    [
        ({"RESET_CODE": 500}, "window"),
        ({"RESET_CODE": 500, "WINDOW_LOW": 470}, "window"),
        ({"RESET_CODE": 500, "WINDOW_LOW": 561, "WINDOW_HIGH": 560}, "window"),
        ({"RESET_CODE": 500, "WINDOW_LOW": 470, "WINDOW_HIGH": 1024}, "window"),
        ({"RESET_CODE": 500, "WINDOW_LOW": -1, "WINDOW_HIGH": 560}, "window"),
        ({"RESET_CODE": 500, "WINDOW_LOW": "4x0", "WINDOW_HIGH": 560}, "window"),
        ({"RESET_CODE": 1024, "WINDOW_LOW": 470, "WINDOW_HIGH": 560}, "reset_code"),
        ({"RESET_CODE": -2, "WINDOW_LOW": 470, "WINDOW_HIGH": 560}, "reset_code"),
    ],
)
def test_iverilog_fails_on_a_garbled_code(tmp_path, codes, missing):
    options = [item for name, value in codes.items() for item in ("-P", f"capfe_seq.{name}={value}")]
    process = iverilog("-g2012", *options, "-o", str(tmp_path / "none.vvp"), str(sequencer.SOURCE))
    assert process.returncode != 0
    assert f"capfe_seq_{missing}_parameter_missing_or_invalid" in process.stderr + process.stdout


def sizing(**codes) -> dict:
    return {"design": "capfe90", "codes": {"reset": 525, "window_low": 442, "window_high": 582} | codes}


def parameters_of(vvp: Path) -> dict[str, int]:
    found = re.findall(r'\.param/l "(\w+)" .*\+C4<([01]+)>', vvp.read_text())
    return {name: int(bits, 2) for name, bits in found}


def test_compile_writes_the_codes(tmp_path):
    target = sequencer.compile(sizing(), tmp_path / "out")
    assert target == tmp_path / "out" / "capfe_seq.vvp"
    assert parameters_of(target) == {"RESET_CODE": 525, "WINDOW_LOW": 442, "WINDOW_HIGH": 582}
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["capfe_seq.vvp"]


@pytest.mark.parametrize("key", ["reset", "window_low", "window_high"])
@pytest.mark.parametrize("garbled", ["missing", None, "525", 525.0, 4.5, True, -1, 1024])
def test_compile_refuses_a_missing_or_garbled_code(tmp_path, key, garbled):
    table = sizing()
    if garbled == "missing":
        del table["codes"][key]
    else:
        table["codes"][key] = garbled
    with pytest.raises(sequencer.SequencerError, match=rf"codes\.{key}\b"):
        sequencer.compile(table, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("table", [{}, {"codes": None}, {"codes": [525, 442, 582]}, []])
def test_compile_refuses_a_sizing_without_codes(tmp_path, table):
    with pytest.raises(sequencer.SequencerError, match="no codes"):
        sequencer.compile(table, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_compile_refuses_a_window_upside_down(tmp_path):
    with pytest.raises(sequencer.SequencerError, match=r"codes\.window_low = 583 is above codes\.window_high = 582"):
        sequencer.compile(sizing(window_low=583), tmp_path / "out")
    assert not (tmp_path / "out").exists()
    sequencer.compile(sizing(window_low=582), tmp_path / "out")  # a window of one code is a window


def test_compile_reports_a_failing_iverilog(tmp_path):
    broken = tmp_path / "capfe_seq.v"
    broken.write_text(sequencer.SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(sequencer.SequencerError, match=r"iverilog exited with \d+:(.|\n)*capfe_seq\.v:\d+"):
        sequencer.compile(sizing(), tmp_path / "out", source=broken)
    assert list((tmp_path / "out").iterdir()) == []


def test_compile_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sequencer.SequencerError, match="iverilog is not found on PATH"):
        sequencer.compile(sizing(), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"codes": {"reset": 525, "window_low": 442, "window_high": 582}}')
    assert sequencer.main(["compile", "--sizing", str(path), "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "capfe_seq.vvp").is_file()
    assert "reset code 525, window 442 to 582" in capsys.readouterr().out


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "cannot read the sizing"),
        ("{ not json", "not valid JSON"),
        ('{"codes": {"reset": 525, "window_low": "x", "window_high": 582}}', "codes.window_low"),
        ('{"codes": {"reset": 525, "window_high": 582}}', "codes.window_low"),
    ],
)
def test_command_line_fails_in_one_line(tmp_path, capsys, text, words):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    assert sequencer.main(["compile", "--sizing", str(path), "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and error.startswith("sequencer: ") and words in error
    assert not (tmp_path / "out").exists()


def test_command_line_quotes_iverilog_in_one_line(tmp_path, capsys, monkeypatch):
    broken = tmp_path / "capfe_seq.v"
    broken.write_text(sequencer.SOURCE.read_text().replace("endmodule", ""))
    monkeypatch.setattr(sequencer, "SOURCE", broken)
    path = tmp_path / "sizing.json"
    path.write_text('{"codes": {"reset": 525, "window_low": 442, "window_high": 582}}')
    assert sequencer.main(["compile", "--sizing", str(path), "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and "iverilog exited" in error and " | " in error


@pytest.mark.parametrize("name", DESIGNS)
def test_make_designs_built_the_sequencer_with_the_sizing(name):
    codes = built_sizing(name)["codes"]
    vvp = built_file(name, "capfe_seq.vvp")
    assert parameters_of(vvp) == {"RESET_CODE": codes["reset"], "WINDOW_LOW": codes["window_low"], "WINDOW_HIGH": codes["window_high"]}


# D_COSIM BRIDGE

def test_port_list_matches_the_module():
    header = re.search(r"\)\s*\((.*?)\);", sequencer.SOURCE.read_text(), re.S).group(1)
    ports = []
    for direction, width, name in re.findall(r"(input|output)\s+(?:reg\s+)?(?:\[(\d+):0\]\s+)?(\w+)", header):
        ports.append((name, "out" if direction == "output" else "in", int(width or 0) + 1))
    assert tuple(ports) == sequencer.PORTS


def test_bridge_orders_the_bits_msb_first(tmp_path):
    vvp = sequencer.compile(sizing(), tmp_path)
    lines = sequencer.bridge_lines(vvp, 525)
    [instance] = [line for line in lines if line.startswith("aseq ")]
    outputs = re.findall(r"\[([^]]*)\]", instance)[1].split()
    assert outputs[5:15] == [f"seq_d_b{bit}" for bit in range(9, -1, -1)]
    assert str(vvp.resolve()) in "\n".join(lines)


def test_bridge_holds_the_idle_levels_of_the_reset_code(tmp_path):
    vvp = sequencer.compile(sizing(), tmp_path)
    lines = sequencer.bridge_lines(vvp, 525)  # 10 0000 1101
    held_high = {line.split()[1] for line in lines if line.startswith("eseq_") and "(1-(1-" in line}
    assert held_high == {"rst", "phi_s", "b9", "b3", "b2", "b0"}


@pytest.mark.parametrize("code", [-1, 1024, 52.5, True, "525"])
def test_bridge_refuses_a_bad_reset_code(tmp_path, code):
    vvp = sequencer.compile(sizing(), tmp_path)
    with pytest.raises(sequencer.SequencerError, match="reset code"):
        sequencer.bridge_lines(vvp, code)


def test_bridge_refuses_a_missing_vvp(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="make designs"):
        sequencer.bridge_lines(tmp_path / "capfe_seq.vvp", 525)


def good_values(**changes) -> dict:
    return {"code_cal": 530.0, "code_meas": 493.0, "flag_window": 0.0, "flag_end": 0.0, "done": 1.0} | changes


def test_reading_of_good_values():
    assert sequencer.reading(good_values()) == {"code_cal": 530, "code_meas": 493, "flag_window": 0, "flag_end": 0, "done": 1}


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"code_cal": 530.5}, "unknown"),
        ({"flag_end": 0.5}, "unknown"),
        ({"code_meas": 1024.0}, "outside"),
        ({"flag_window": 2.0}, "outside"),
        ({"code_cal": -1.0}, "outside"),
        ({"code_cal": math.nan}, "not a whole number"),
        ({"done": 0.0}, "had not ended"),
    ],
)
def test_reading_refuses_unknown_or_unfinished_values(changes, words):
    with pytest.raises(sequencer.SequencerError, match=words):
        sequencer.reading(good_values(**changes))


def test_reading_refuses_a_missing_value():
    values = good_values()
    del values["flag_end"]
    with pytest.raises(sequencer.SequencerError, match="flag_end is missing"):
        sequencer.reading(values)


def ideal_deck(vvp: Path, reset_code: int) -> str:
    """Three measurements at a 1 MHz bit clock on X = 1 mV per code, threshold 530.4, Cr - Cs worth 37 codes.

    X follows PHI_R (sequence 1, then the dual) and a trim step of 600 codes, which ends the third
    measurement at code 0. The comparator is an XSPICE flip-flop on the sign of X, clocked by the strobe.
    """
    code = " + ".join(f"{2 ** bit}*v(b{bit})/{{vdd}}" for bit in range(10))
    lines = [
        "capfe_seq through d_cosim on an ideal plant",
        ".param vdd=3.3",
        "vclk bit_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)",
        "vgo go 0 pwl(0 0 2u 0 2.001u {vdd} 2.9u {vdd} 2.901u 0 30u 0 30.001u {vdd} 30.9u {vdd} 30.901u 0"
        " 58u 0 58.001u {vdd} 58.9u {vdd} 58.901u 0)",
        "vmode1 mode1 0 pwl(0 0 57u 0 57.001u {vdd})",
        "vmode0 mode0 0 pwl(0 0 29u 0 29.001u {vdd} 57u {vdd} 57.001u 0)",
        f"bx x 0 v=1m*({code} - 530.4 + 37*v(phi_r)/{{vdd}} + 600*v(trim))",
        ".model cmp_in adc_bridge(in_low=0 in_high=0)",
        ".model cmp_latch d_dff",
        ".model cmp_out dac_bridge(out_low=0 out_high={vdd})",
        "acmp_in [x clk] [x_d strobe_d] cmp_in",
        "acmp x_d strobe_d null null cmp_d null cmp_latch",
        "acmp_out [cmp_d] [cmp] cmp_out",
        *sequencer.bridge_lines(vvp, reset_code),
        ".control",
        "tran 10n 86u",
        "meas tran rst_start FIND v(rst) AT=0",
        "meas tran reset_code_start FIND v(b9) AT=0",
        "meas tran strobe_start FIND v(clk) AT=0",
    ]
    for index, at in enumerate(("28u", "56u", "84u"), 1):
        lines += sequencer.read_lines(at, suffix=f"_{index}")
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def test_d_cosim_runs_the_sequencer_on_an_ideal_plant(tmp_path):
    vvp = sequencer.compile(sizing(), tmp_path)
    names = [f"{name}_{index}" for index in (1, 2, 3) for name in ("code_cal", "code_meas", "flag_window", "flag_end", "done")]
    run = run_deck(ideal_deck(vvp, 525), tmp_path / "run", [*names, "rst_start", "reset_code_start", "strobe_start"])

    # the operating point sees RST closed and the reset code (b9 set), with the strobe low
    assert (run.values["rst_start"], run.values["reset_code_start"], run.values["strobe_start"]) == (3.3, 3.3, 0.0)

    readings = [sequencer.reading(run.values, f"_{index}") for index in (1, 2, 3)]
    assert readings[0] == {"code_cal": 530, "code_meas": 493, "flag_window": 0, "flag_end": 0, "done": 1}
    assert readings[1] == {"code_cal": 493, "code_meas": 530, "flag_window": 0, "flag_end": 0, "done": 1}
    assert readings[2] == {"code_cal": 530, "code_meas": 0, "flag_window": 0, "flag_end": 1, "done": 1}


def test_a_second_analysis_in_one_run_fails(tmp_path):
    # Icarus runs once per ngspice process, so an op before the tran leaves the tran without the module
    vvp = sequencer.compile(sizing(), tmp_path)
    deck = ideal_deck(vvp, 525).replace("tran 10n 86u", "op\ntran 10n 86u")
    with pytest.raises(RunError, match="can not be reused"):
        run_deck(deck, tmp_path / "run", ["code_cal_1"])
