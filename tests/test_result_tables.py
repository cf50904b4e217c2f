import math
import os
import stat
from pathlib import Path

import pytest

from conftest import ROOT, built_file, built_sizing, sized_plan
from waitcalsizer import switch, switch_benches, tables, thesis
from waitcalsizer.ngspice import RunError, run_deck
from waitcalsizer.switch_benches import BenchError
from waitcalsizer.tables import TableError

FACTS = ROOT / "tests" / "fixtures" / "switch" / "facts.json"
PAST = 1e-6  # just past a limit, relative
BAND_V = 2.5e-6
PRE_V = 1.65
STOP_S = 6e-9

# X against PRE as a piecewise-linear source: 0.5 V falling to zero in 1 ns, then flat
RAMP = [(0.0, 0.5), (1e-9, 0.0)]

WAVEFORM_DECK = """* settling waveform for the raw-file reader
VPRE pre 0 {pre}
VX x 0 PWL({points})
.control
set num_threads=1
tran 10p {stop} 0 10p
set filetype=binary
write waveform.raw {vectors}
let gap = v(x) - v(pre)
meas tran final FIND gap AT={stop}
let miss = abs(gap - final)
meas tran last WHEN miss={band} CROSS=LAST
echo "settle_s = $&last"
.endc
.end
"""


def waveform(folder: Path, corners, vectors="v(x) v(pre)") -> tuple[Path, float]:
    """A raw file written by ngspice for X minus PRE through CORNERS, and the settling time of ngspice meas."""
    corners = [*corners, (STOP_S, corners[-1][1])]
    points = " ".join(f"{time!r} {PRE_V + gap!r}" for time, gap in corners)
    deck = WAVEFORM_DECK.format(pre=PRE_V, points=points, stop=STOP_S, vectors=vectors, band=BAND_V)
    result = run_deck(deck, folder, ("settle_s",), stale=("waveform.raw",))
    return folder / "waveform.raw", result.values["settle_s"]


def ramp_crossing_s() -> float:
    return 1e-9 * (1 - BAND_V / 0.5)


# SETTLING TIME FROM THE RAW FILE

def test_settling_time_of_a_ramp(tmp_path):
    raw, meas_s = waveform(tmp_path, RAMP)
    settle_s = switch_benches.raw_settling_s(raw, BAND_V)
    assert settle_s == pytest.approx(ramp_crossing_s(), abs=1e-15)
    assert abs(settle_s - meas_s) <= switch_benches.SETTLE_MAX_STEP_S


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio", [1 + PAST, 1 - PAST])
def test_a_bump_just_past_the_band(tmp_path, sign, ratio):
    raw, _ = waveform(tmp_path, [*RAMP, (2e-9, sign * BAND_V * ratio), (3e-9, 0.0)])
    settle_s = switch_benches.raw_settling_s(raw, BAND_V)
    if ratio > 1:
        assert settle_s == pytest.approx(2e-9 + (1 - 1 / ratio) * 1e-9, abs=1e-15)
    else:
        assert settle_s == pytest.approx(ramp_crossing_s(), abs=1e-15)


@pytest.mark.parametrize("first, second", [(1.2, 1.05), (1.05, 1.2)])
def test_the_later_of_two_unequal_bumps_counts(tmp_path, first, second):
    bumps = [(2e-9, BAND_V * first), (3e-9, 0.0), (4e-9, -BAND_V * second), (5e-9, 0.0)]
    raw, meas_s = waveform(tmp_path, [*RAMP, *bumps])
    settle_s = switch_benches.raw_settling_s(raw, BAND_V)
    assert settle_s == pytest.approx(4e-9 + (1 - 1 / second) * 1e-9, abs=1e-15)
    assert abs(settle_s - meas_s) <= switch_benches.SETTLE_MAX_STEP_S


def test_a_waveform_inside_the_band_fails():
    with pytest.raises(RunError, match="never lies outside"):
        switch_benches.settling_time_s([0.0, 1e-9], [BAND_V * (1 - PAST), 0.0], BAND_V)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(RunError, match="raw file is missing"):
        switch_benches.raw_settling_s(tmp_path / "waveform.raw", BAND_V)


def test_a_raw_file_without_x_fails(tmp_path):
    raw, _ = waveform(tmp_path, RAMP, vectors="v(pre)")
    with pytest.raises(RunError, match=r"has no v\(x\)"):
        switch_benches.raw_settling_s(raw, BAND_V)


def test_a_garbled_raw_file_fails(tmp_path):
    raw, _ = waveform(tmp_path, RAMP)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RunError, match="unreadable raw file"):
        switch_benches.raw_settling_s(cut, BAND_V)
    text = tmp_path / "text.raw"
    text.write_text("start_v = 0.5\n")
    with pytest.raises(RunError, match="has no time, v\\(x\\), v\\(pre\\)"):
        switch_benches.raw_settling_s(text, BAND_V)


def _ngspice_without_raw_file(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the settling results and writes no raw file."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\necho 'start_v = 0.5'\necho 'final_v = 0'\necho 'settle_s = 2.2e-07'\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


def test_a_settling_run_without_its_raw_file_fails(tmp_path, monkeypatch):
    sizing = built_sizing("capfe90")
    cell = switch_benches.simulation_cell(built_file("capfe90", "spice/capfe_switch.spice").read_text())
    folder = tmp_path / "run"
    raw, _ = waveform(folder, RAMP)
    raw.rename(folder / switch_benches.RAW_FILE)  # a stale one, which the run removes
    _ngspice_without_raw_file(tmp_path, monkeypatch)
    with pytest.raises(RunError, match="raw file is missing"):
        switch_benches.settling_run(cell, "ss_cold", "above", sizing, folder)


def test_the_command_exits_with_2_without_raw_files(tmp_path, monkeypatch, capsys):
    _ngspice_without_raw_file(tmp_path, monkeypatch)
    sizing = built_file("capfe90", "sizing.json")
    assert switch_benches.main(["settling", "--sizing", str(sizing), "--out", str(tmp_path / "runs"), "--facts", str(FACTS)]) == 2
    assert "raw file is missing" in capsys.readouterr().err


# MEAS AGAINST THE RAW FILE

def _settling(raw_ns, meas_ns=250.0):
    setting = switch_benches.bench_corner("ss_cold")
    band = switch_benches.settling_band_v(built_sizing("capfe90"), setting)
    raw_s = None if raw_ns is None else raw_ns * 1e-9
    return switch_benches.SettlingRun(setting, "above", 0.5, 0.5, 0.0, meas_ns * 1e-9, band, 0.0, raw_s)


def _agreement(run, cell):
    facts = switch.load_facts(FACTS)
    _, checks = switch_benches.settling_figures([run], built_sizing("capfe90"), facts, cell)
    found = [check for check in checks if check.name == "settling.ss_cold_above.raw_settle_ns"]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def cell():
    return switch_benches.simulation_cell(built_file("capfe90", "spice/capfe_switch.spice").read_text())


def test_raw_file_against_meas(cell):
    step_ns = switch_benches.SETTLE_MAX_STEP_S * 1e9
    for offset, passes in (
        (step_ns * (1 - PAST), True),
        (step_ns * (1 + PAST), False),
        (-step_ns * (1 - PAST), True),
        (-step_ns * (1 + PAST), False),
    ):
        assert _agreement(_settling(250.0 + offset), cell).passed is passes, offset
    assert _agreement(_settling(None), cell).passed is False


# RESULT TABLES

def _vcm_run(corner, idd_a):
    setting = switch_benches.bench_corner(corner)
    hold = 7.3e-13
    thermal = math.sqrt(switch_benches.noise_factor(hold, 7.36e-12) * thesis.BOLTZMANN * setting.kelvin / hold)
    noise = switch_benches.NoiseSplit(math.hypot(thermal, 4e-5), thermal, 4e-5)
    return switch_benches.VcmRun(setting, 1.6, 1.6, idd_a, idd_a - 1e-12, hold, noise, 7.36e-12, 0.1)


def _injection(corner, x_charge, vref_charge):
    runs = [
        switch.InjectionRun(corner, 0.3, 0.45, node, charge, charge / node, 0.0, 0.0, Path("."))
        for charge, node in ((x_charge, 7.27e-13), (vref_charge, 7.3e-13))
    ]
    return switch_benches.InjectionPair(switch_benches.bench_corner(corner), *runs, 0.0)


def complete_report(cell, monkeypatch) -> switch_benches.Report:
    """A report of every bench from made-up runs, through the figures of a real run."""
    monkeypatch.setattr(switch_benches, "table_current_a", lambda tables, cell, vgs: 1.75e-6)
    monkeypatch.setattr(switch_benches, "table_vcm", lambda tables, nmos, pmos, vdd: 1.59)
    sizing = built_sizing("capfe90")
    results = {("vcm", corner): _vcm_run(corner, 1.5e-6 + 0.2e-6 * index) for index, corner in enumerate(switch_benches.VCM_CORNERS)}
    for index, corner in enumerate(switch_benches.SETTLING_CORNERS):
        for direction, offset in switch_benches.SETTLE_OFFSETS_V.items():
            setting = switch_benches.bench_corner(corner)
            band = switch_benches.settling_band_v(sizing, setting)
            settle_s = (2.0e-7 + 0.5e-7 * index) * (1.1 if offset > 0 else 1.0)
            results[("settling", corner, direction)] = switch_benches.SettlingRun(
                setting, direction, offset, offset, 0.0, settle_s, band, 0.5, settle_s + 1e-13
            )
    for index, corner in enumerate(switch_benches.INJECTION_CORNERS):
        results[("injection", corner)] = _injection(corner, -0.5e-15 - 0.1e-15 * index, -0.6e-15 - 0.17e-15 * index)
    parts = ("vcm", "settling", "injection")
    lines, checks = switch_benches.collect(results, parts, sizing, switch.load_facts(FACTS), {}, cell)
    return switch_benches.Report(lines, checks, 12.3)


COMMAND = ".venv/bin/python -m waitcalsizer.switch_benches all --sizing build/capfe90/sizing.json --out build/x"


def test_a_second_rendering_gives_the_same_bytes(cell, monkeypatch):
    first = complete_report(cell, monkeypatch)
    second = complete_report(cell, monkeypatch)
    text = switch_benches.result_tables(first, "capfe90", COMMAND, "build/capfe90/sizing.json")
    assert text == switch_benches.result_tables(second, "capfe90", COMMAND, "build/capfe90/sizing.json")
    assert text == switch_benches.result_tables(second._replace(seconds=99.0), "capfe90", COMMAND, "build/capfe90/sizing.json")
    assert text.splitlines()[0].startswith(f"Generated by `{COMMAND}` from the sizing build/capfe90/sizing.json.")
    assert "| `injection.tt.vref_charge_fc` | -0.6000 | -0.3487 | -0.5579 to -0.2092 | fail |" in text
    assert "2 of 29 comparisons fail" in text
    assert "||" not in text and "| |" not in text


@pytest.mark.parametrize(
    "name",
    ["settling.ss_cold_above.raw_settle_ns", "vcm.ff_hot.thermal_hand_uv", "injection.tt.vref_step_uv", "vcm.worst.ff_hot_idd_ua"],
)
def test_a_report_without_a_figure_fails(cell, monkeypatch, name):
    report = complete_report(cell, monkeypatch)
    lines = [line for line in report.lines if line[0] != name]
    assert len(lines) == len(report.lines) - 1
    with pytest.raises(BenchError, match="the report has"):
        switch_benches.result_tables(report._replace(lines=lines), "capfe90", COMMAND, "build/capfe90/sizing.json")


def test_a_report_with_a_figure_that_is_not_a_number_fails(cell, monkeypatch):
    report = complete_report(cell, monkeypatch)
    lines = [(name, math.nan if name == "vcm.tt.hold_ff" else value) for name, value in report.lines]
    with pytest.raises(TableError, match="nan is not a finite number"):
        switch_benches.result_tables(report._replace(lines=lines), "capfe90", COMMAND, "build/capfe90/sizing.json")
    checks = [*report.checks, switch_benches.agreement_check("settling.extra_ns", None, 1.0, 0.2)]
    with pytest.raises(TableError, match="nan is not a finite number"):
        switch_benches.result_tables(report._replace(checks=checks), "capfe90", COMMAND, "build/capfe90/sizing.json")


def _main(tmp_path, monkeypatch, outcome, *extra):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"design": "capfe90"}\n')
    monkeypatch.setattr(switch_benches, "run_benches", outcome)
    table = tmp_path / "results" / "capfe_switch.md"
    code = switch_benches.main(["all", "--sizing", str(sizing), "--out", str(tmp_path / "runs"), "--table", str(table), *extra])
    return code, table


def test_failed_comparisons_still_write_the_table(tmp_path, monkeypatch, cell):
    report = complete_report(cell, monkeypatch)
    code, table = _main(tmp_path, monkeypatch, lambda *arguments: report)
    assert code == 1
    assert table.read_text() == switch_benches.result_tables(
        report, "capfe90", table.read_text().split("`")[1], tmp_path / "sizing.json"
    )
    assert f"--table {table}" in table.read_text().splitlines()[0]


def test_a_run_error_leaves_no_table(tmp_path, monkeypatch):
    def fails(*arguments):
        raise RunError("deck.cir: ngspice exited with 1")

    table = tmp_path / "results" / "capfe_switch.md"
    table.parent.mkdir()
    table.write_text("stale\n")
    code, _ = _main(tmp_path, monkeypatch, fails)
    assert code == 2
    assert not table.exists()


def test_a_table_needs_every_bench(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        switch_benches.main(["settling", "--table", str(tmp_path / "capfe_switch.md")])
    assert stop.value.code == 2
    assert "bench all only" in capsys.readouterr().err


def test_a_sizing_without_a_design_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"lsb_ff": 0.01}\n')
    assert switch_benches.main(["all", "--sizing", str(sizing), "--out", str(tmp_path / "runs")]) == 2


# NUMBERS

@pytest.mark.parametrize(
    "value, text",
    [
        (727.4939, "727.5"),
        (1227.49, "1227"),
        (12345.6, "12350"),
        (0.000123456, "0.0001235"),
        (9.99961, "10.00"),
        (-0.0, "0.000"),
        (0, "0.000"),
    ],
)
def test_numbers_have_four_digits_and_no_exponent(value, text):
    assert tables.number(value) == text


def test_signed_and_fixed_numbers():
    assert tables.number(0.5, sign=True) == "+0.5000"
    assert tables.number(-0.004, places=2) == "0.00"
    assert tables.number(0.8749, places=2) == "0.87"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0", True])
def test_a_number_that_is_not_finite_fails(value):
    with pytest.raises(TableError):
        tables.number(value)


def test_an_empty_cell_fails():
    assert tables.markdown(("a", "b"), [("1", "2")]) == "| a | b |\n|---|---|\n| 1 | 2 |\n"
    for row in (("1", ""), ("1",), ("1", None)):
        with pytest.raises(TableError, match="does not fill"):
            tables.markdown(("a", "b"), [row])


# CAPFE_CAPS TABLE

@pytest.mark.parametrize("name", ["capfe90", "capfe26"])
def test_caps_table_from_the_build(name):
    import klayout.db as db

    gds = built_file(name, "capfe_caps.gds")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("capfe_caps").dbbox()
    assert tables.gds_area_um2(gds) == pytest.approx(box.width() * box.height(), rel=1e-12)

    plan = sized_plan(name)
    text = tables.caps_table(name, plan, built_sizing(name)["capacitance"]["cc_ff"], gds)
    assert text.splitlines()[0].startswith(f"Generated by `.venv/bin/python -m waitcalsizer draw designs/{name}.toml`")
    row = text.splitlines()[-1].split(" | ")
    assert row[2] == f"{plan.counts['cr']}, {plan.counts['cs']}, {plan.counts['cc']}"
    assert row[-1] == tables.number(tables.gds_area_um2(gds)) + " |"


def test_caps_table_of_the_build_is_the_one_draw_wrote():
    for name in ("capfe90", "capfe26"):
        written = built_file(name, "results/capfe_caps.md").read_text()
        gds = built_file(name, "capfe_caps.gds")
        assert written == tables.caps_table(name, sized_plan(name), built_sizing(name)["capacitance"]["cc_ff"], gds)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        tables.gds_area_um2(tmp_path / "capfe_caps.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(TableError, match="not a readable layout"):
        tables.gds_area_um2(garbled)
    with pytest.raises(TableError, match="has no cell capfe_caps"):
        tables.gds_area_um2(built_file("capfe90", "capfe_switch.gds"))
