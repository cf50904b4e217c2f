import json
import math
import re
import shutil
from pathlib import Path

import pytest

from waitcalsizer import cmp_bench, cmp_cell, schematic, switch_cell, thesis
from waitcalsizer.ngspice import RunError, parse_results, run_deck

from conftest import built_sizing

CAPFE90 = "capfe90"
ROOT = Path(__file__).resolve().parents[1]


# SIZING INPUTS

def small_sizing() -> dict:
    return {
        "design": CAPFE90,
        "capacitance": {"cx_ff": 880.0, "cx_added_ff": 1380.0, "parts_ff": {"preamp_input": 590.0}},
        "lsb_ff": 0.0106,
        "comparator": {"latch_noise_mv": 1.5},
    }


def test_bench_capacitors_leave_out_the_pair_input():
    values = cmp_bench.bench_values(small_sizing())
    assert values.cx_ff == pytest.approx(290.0)
    assert values.cx_added_ff == pytest.approx(790.0)
    assert values.lsb_ff == 0.0106
    assert values.latch_noise_mv == 1.5


def test_latch_noise_falls_back_to_the_study_without_a_sizing_figure():
    table = small_sizing()
    del table["comparator"]["latch_noise_mv"]
    assert cmp_bench.bench_values(table).latch_noise_mv == cmp_bench.LATCH_NOISE_MV
    del table["comparator"]
    assert cmp_bench.bench_values(table).latch_noise_mv == cmp_bench.LATCH_NOISE_MV


@pytest.mark.parametrize(
    "path",
    [("capacitance", "cx_ff"), ("capacitance", "cx_added_ff"), ("capacitance", "parts_ff", "preamp_input"), ("lsb_ff",)],
)
@pytest.mark.parametrize("garbled", ["missing", None, "290f", -1.0, float("nan"), True])
def test_missing_or_garbled_sizing_is_named(path, garbled):
    table = json.loads(json.dumps(small_sizing()))
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    if garbled == "missing":
        del parent[path[-1]]
    else:
        parent[path[-1]] = garbled
    with pytest.raises(cmp_bench.CmpBenchError, match=re.escape(".".join(path))):
        cmp_bench.bench_values(table)


@pytest.mark.parametrize("garbled", [None, "1.85", 0.0, float("inf")])
def test_garbled_latch_noise_is_named(garbled):
    table = small_sizing()
    table["comparator"]["latch_noise_mv"] = garbled
    with pytest.raises(cmp_bench.CmpBenchError, match="comparator.latch_noise_mv"):
        cmp_bench.bench_values(table)


@pytest.mark.parametrize("input_ff", [880.0, 900.0])
def test_pair_input_at_or_above_c_x_fails(input_ff):
    table = small_sizing()
    table["capacitance"]["parts_ff"]["preamp_input"] = input_ff
    with pytest.raises(cmp_bench.CmpBenchError, match="must rise"):
        cmp_bench.bench_values(table)


# SYMBOLS

def test_box_symbol_lists_its_pins_in_port_order():
    text = schematic.box_symbol(switch_cell.PORTS, switch_cell.INPUTS, switch_cell.OUTPUTS)
    names = re.findall(r"(?m)^B 5 .*\{name=(\S+) ", text)
    assert tuple(names) == switch_cell.PORTS
    points = schematic.symbol_pins(text, switch_cell.PORTS)
    assert all(x < 0 for port, (x, _) in points.items() if port in switch_cell.INPUTS)
    assert all(x > 0 for port, (x, _) in points.items() if port in switch_cell.OUTPUTS)
    assert len(set(points.values())) == len(switch_cell.PORTS)


def test_symbol_pins_refuse_a_symbol_with_other_pins():
    text = schematic.box_symbol(cmp_cell.PORTS, cmp_cell.INPUTS, cmp_cell.OUTPUTS)
    with pytest.raises(schematic.SymbolError, match="expected VDD"):
        schematic.symbol_pins(text.replace("{name=CMP ", "{name=OUT "), cmp_cell.PORTS)
    with pytest.raises(schematic.SymbolError, match="pins none"):
        schematic.symbol_pins("v {xschem version=3.4.5}\nG {}\n", cmp_cell.PORTS)


# PICKS IN THE CONTROL SCRIPTS

def picked(tmp_path, values, least) -> float:
    names = [f"value{index}" for index in range(len(values))]
    lines = [f"let {name} = {value}" for name, value in zip(names, values)]
    deck = "* pick\nV1 a 0 1\nR1 a 0 1\n.control\nop\n" + "\n".join(lines) + "\n"
    deck += cmp_bench.pick_lines("picked", names, least) + 'echo "picked = $&picked"\n.endc\n.end\n'
    return run_deck(deck, tmp_path, ["picked"]).values["picked"]


@pytest.mark.parametrize("values", [(65.2, 69.6), (69.6, 65.2), (3.0, 1.0, 2.0), (2.0, 3.0, 1.0)])
def test_least_is_picked_in_either_order(tmp_path, values):
    assert picked(tmp_path, values, least=True) == pytest.approx(min(values))


@pytest.mark.parametrize("values", [(11.7, 10.3), (10.3, 11.7), (0.125, 0.203, 0.016, 0.14), (0.016, 0.14, 0.203, 0.125)])
def test_greatest_is_picked_in_either_order(tmp_path, values):
    assert picked(tmp_path, values, least=False) == pytest.approx(max(values))


def test_nothing_to_pick_fails():
    with pytest.raises(cmp_bench.CmpBenchError, match="nothing to pick"):
        cmp_bench.pick_lines("picked", [], least=True)


# HAND VALUES

def test_charge_gain_without_feedback_is_the_gain_over_c_x():
    assert cmp_bench.charge_gain_hand(4000.0, 600e-15, 1e-12) == pytest.approx(4000 / 600e-15, rel=1e-6)


def test_charge_gain_with_feedback():
    # PRE to X is 0.1 fF beside 600 fF, so X sees 1/6001 of PRE's move
    back = 0.1 / 600.1
    gain = cmp_bench.charge_gain_hand(4000.0, 600e-15, back)
    assert gain == pytest.approx(4000 / (600e-15 + 4001 * 0.1e-15), rel=1e-9)
    assert cmp_bench.local_loop_gain(4000.0, 600e-15, back) == pytest.approx(4000 * 0.1 / 600.1, rel=1e-9)


@pytest.mark.parametrize("argument", ["gain", "node_f", "back"])
@pytest.mark.parametrize("garbled", [0.0, -1.0, float("nan"), None, True])
def test_charge_gain_refuses_a_garbled_input(argument, garbled):
    values = {"gain": 4000.0, "node_f": 600e-15, "back": 1e-4} | {argument: garbled}
    with pytest.raises(cmp_bench.CmpBenchError, match=argument):
        cmp_bench.charge_gain_hand(**values)


def test_charge_gain_refuses_feedback_as_large_as_the_move():
    with pytest.raises(cmp_bench.CmpBenchError, match="as much as PRE"):
        cmp_bench.charge_gain_hand(4000.0, 600e-15, 1.0)


def test_pair_noise_by_hand():
    kelvin = thesis.kelvin(27.0)
    pole = 85e3
    density = 4 * 1.380649e-23 * kelvin * (2 / 3) * 2 / 126e-6 * (1 + 59e-6 / 126e-6)
    bandwidth = pole * (math.atan(100e6 / pole) - math.atan(1e3 / pole))
    expected = math.sqrt(density * bandwidth / 1.75)
    assert cmp_bench.pair_noise_hand_v(126e-6, 59e-6, pole, 0.75, kelvin) == pytest.approx(expected, rel=1e-9)
    # a pole far inside the band integrates to pi/2 of it
    wide = cmp_bench.pair_noise_hand_v(126e-6, 59e-6, 100e3, 0.0, kelvin) ** 2
    assert wide / (density * 100e3 * math.pi / 2) == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("argument", ["gm_pair", "gm_mirror", "pole_hz", "kelvin"])
@pytest.mark.parametrize("garbled", [0.0, -1.0, float("inf"), None])
def test_pair_noise_refuses_a_garbled_input(argument, garbled):
    values = {"gm_pair": 126e-6, "gm_mirror": 59e-6, "pole_hz": 85e3, "loop": 0.75, "kelvin": 300.15} | {argument: garbled}
    with pytest.raises(cmp_bench.CmpBenchError, match=argument):
        cmp_bench.pair_noise_hand_v(**values)


def test_pair_noise_refuses_a_negative_loop():
    with pytest.raises(cmp_bench.CmpBenchError, match="loop"):
        cmp_bench.pair_noise_hand_v(126e-6, 59e-6, 85e3, float("nan"), 300.15)


def test_margin_of_a_follower_with_known_damping():
    # damping 1/sqrt(2) overshoots by exp(-pi) and has 65.5 degrees
    assert cmp_bench.margin_from_overshoot(math.exp(-math.pi)) == pytest.approx(65.53, abs=0.01)
    assert cmp_bench.margin_from_overshoot(0.026) > cmp_bench.margin_from_overshoot(0.043)


@pytest.mark.parametrize("overshoot", [0.0, -0.01, 1.0, float("nan"), None])
def test_margin_refuses_an_overshoot_that_sets_no_damping(overshoot):
    with pytest.raises(cmp_bench.CmpBenchError, match="overshoot"):
        cmp_bench.margin_from_overshoot(overshoot)


# CHECKS JUST INSIDE AND JUST PAST

def small_signal(**changes) -> cmp_bench.SmallSignal:
    base = dict(gain=4000.0, node_f=600e-15, back=1e-4, pole_hz=85e3, gm_pair=126e-6, gm_mirror=59e-6, noise_v=11e-6, pair_noise_v=4.4e-6)
    return cmp_bench.SmallSignal(**(base | changes))


def test_charge_gain_check_either_way():
    study = small_signal()
    charge = 0.5 * 0.0106e-15 * 3.3
    for share, passed in ((1.149, True), (0.851, True), (1.151, False), (0.849, False)):
        move_mv = study.charge_gain * charge * share * 1e3
        assert cmp_bench.charge_gain_check("gain", move_mv, study, 0.0106, 3.3).passed == passed, share


def test_pair_noise_check_either_way():
    kelvin = 300.15
    hand = cmp_bench.pair_noise_hand_v(126e-6, 59e-6, 85e3, small_signal().loop, kelvin)
    for share, passed in ((1.299, True), (0.701, True), (1.301, False), (0.699, False)):
        assert cmp_bench.pair_noise_check("noise", small_signal(pair_noise_v=hand * share), kelvin).passed == passed, share


def test_noise_agreement_either_way():
    for share, passed in ((1.019, True), (0.981, True), (1.021, False), (0.979, False)):
        assert cmp_bench.noise_agreement_check("noise", 11.0 * share, small_signal(noise_v=11e-6)).passed == passed, share


def test_margin_check_either_way():
    expected = cmp_bench.margin_from_overshoot(0.026)
    for offset, passed in ((4.9, True), (-4.9, True), (5.1, False), (-5.1, False)):
        assert cmp_bench.margin_check("margin", expected + offset, 0.026).passed == passed, offset


def test_margin_check_without_overshoot_is_a_floor():
    assert cmp_bench.margin_check("margin", 71.4, 0.0).passed
    assert cmp_bench.margin_check("margin", 90.0, -0.001).passed
    assert not cmp_bench.margin_check("margin", 71.2, 0.0).passed


@pytest.mark.parametrize("margin", [float("nan"), None, "67"])
def test_margin_check_refuses_a_garbled_margin(margin):
    with pytest.raises(cmp_bench.CmpBenchError, match="margin"):
        cmp_bench.margin_check("margin", margin, 0.026)


def test_raw_offset_check_either_way():
    for offset, passed in ((3.799, True), (3.601, True), (3.801, False), (3.599, False)):
        assert cmp_bench.raw_offset_check("offset", offset, 3.7).passed == passed, offset


# DECKS AT A CORNER

DECK = "* bench\n.lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.param vdd=3.3\n.end\n"


def test_corner_deck_sets_models_temperature_and_supply():
    text = cmp_bench.corner_deck(DECK, "ff_hot")
    assert ".lib cornerMOShv.lib mos_ff\n.lib cornerCAP.lib cap_bcs\n.param vdd=3.63\n.temp 125\n" in text


@pytest.mark.parametrize("broken", [DECK.replace(".param vdd=3.3\n", ""), DECK + ".lib cornerCAP.lib cap_typ\n"])
def test_corner_deck_refuses_a_deck_without_exactly_one_line(broken):
    with pytest.raises(cmp_bench.CmpBenchError, match="expected one"):
        cmp_bench.corner_deck(broken, "tt")


def test_corner_deck_refuses_an_unknown_corner():
    with pytest.raises(Exception, match="nocorner"):
        cmp_bench.corner_deck(DECK, "nocorner")


def test_run_bench_without_a_deck_fails(tmp_path):
    with pytest.raises(cmp_bench.CmpBenchError, match="cannot read the deck"):
        cmp_bench.run_bench(tmp_path / "none.spice", "tb_cmp_ac", "tt", tmp_path / "run")


CELLS = """.subckt capfe_cmp VDD VSS X VREF PRE RST CLK CMP
XM1 M VREF TAIL VSS sg13_hv_nmos w=48u l=4u ng=12 m=1
.ends
"""


def test_cells_of_keeps_the_cells_and_models():
    text = cmp_bench.cells_of(DECK.replace(".end\n", CELLS + "xdut a b c capfe_cmp\n.end\n"), (cmp_cell.TOP_CELL,))
    assert text.startswith(".lib cornerMOShv.lib mos_tt\n")
    assert CELLS in text and "xdut" not in text


@pytest.mark.parametrize(
    "broken,message",
    [(CELLS.replace(".ends\n", ""), "inside a .subckt"), (CELLS.replace("capfe_cmp", "capfe_other"), "no .subckt capfe_cmp")],
)
def test_cells_of_refuses_a_deck_without_its_cell(broken, message):
    with pytest.raises(cmp_bench.CmpBenchError, match=re.escape(message)):
        cmp_bench.cells_of(DECK + broken, (cmp_cell.TOP_CELL,))


# NOISE SOURCES

NOISE_TEXT = """onoise_total = 4.0e-02
onoise_total_n.xdut.xm1.nsg13_hv_nmos = 5.5e-02
onoise_total_n.xdut.xm1.nsg13_hv_nmos_flicker = 0.000000e+00
onoise_total_n.xdut.xm1.nsg13_hv_nmos_flicker = 6.0e-03
onoise_total_n.xdut.xm1.nsg13_hv_nmos_idid = 7.0e-03
onoise_total_n.xdut.xm2.nsg13_hv_nmos_idid = 1.2e-02
onoise_total_n.xdut.xmp1.nsg13_hv_pmos_idid = 7.5e-03
onoise_total_n.xdut.xmp2.nsg13_hv_pmos_idid = 7.6e-03
onoise_total_n.xdut.xmnb.nsg13_hv_nmos_idid = 1.4e-02
"""


def test_noise_sources_leave_out_a_device_total():
    total, leaves = cmp_bench.noise_sources(NOISE_TEXT)
    assert total == 4.0e-02
    assert "n.xdut.xm1.nsg13_hv_nmos" not in leaves
    assert leaves["n.xdut.xm1.nsg13_hv_nmos_flicker"] == pytest.approx(6.0e-03)
    pair = cmp_bench.channel_noise_v(leaves, cmp_bench.PAIR_DEVICES)
    assert pair == pytest.approx(math.sqrt(7.0e-3**2 + 1.2e-2**2 + 7.5e-3**2 + 7.6e-3**2))


@pytest.mark.parametrize(
    "text,message",
    [
        (NOISE_TEXT.replace("onoise_total = 4.0e-02\n", ""), "missing"),
        (NOISE_TEXT + "onoise_total = 4.0e-02\n", "twice"),
        (NOISE_TEXT.replace("= 7.0e-03", "= seven"), "unparsed"),
        (NOISE_TEXT.replace("= 7.0e-03", "= -7.0e-03"), "not a noise"),
        (NOISE_TEXT.replace("4.0e-02", "0"), "zero"),
    ],
)
def test_missing_or_garbled_noise_fails(text, message):
    with pytest.raises(cmp_bench.CmpBenchError, match=message):
        cmp_bench.noise_sources(text)


def test_channel_noise_of_a_missing_device_fails():
    _, leaves = cmp_bench.noise_sources(NOISE_TEXT.replace("xmp2", "xmp3"))
    with pytest.raises(cmp_bench.CmpBenchError, match="found 3"):
        cmp_bench.channel_noise_v(leaves, cmp_bench.PAIR_DEVICES)


# RESULTS

RESULT_TEXT = {
    "tb_cmp_offset": "cmp_offset_mv = 3.757\n",
    "tb_cmp_step": "cmp_null_cx_lsb = 6.77\ncmp_pre_move_cx_mv = 58.7\ncmp_null_added_lsb = -2.13\ncmp_pre_move_added_mv = 39.6\n"
    "cmp_pre_move_ratio = 21.4\ncmp_step_lsb = 0.125\n",
}


def test_step_results_read_back():
    values = parse_results(RESULT_TEXT["tb_cmp_step"], cmp_bench.RESULTS["tb_cmp_step"])
    assert values["cmp_step_lsb"] == 0.125 and values["cmp_pre_move_ratio"] == 21.4


@pytest.mark.parametrize(
    "bench,text,message",
    [
        ("tb_cmp_step", RESULT_TEXT["tb_cmp_step"].replace("cmp_step_lsb = 0.125\n", "unresolved: a step of 2 LSB\n"), "missing"),
        ("tb_cmp_step", RESULT_TEXT["tb_cmp_step"].replace("0.125", ""), "not a number"),
        ("tb_cmp_offset", "cmp_offset_mv = nan\n", "not a number"),
        ("tb_cmp_offset", "cmp_offset_mv = 3.7mV\n", "not a number"),
        ("tb_cmp_offset", "cmp_offset_mv = 3.7\ncmp_offset_mv = 3.8\n", "printed 2 times"),
    ],
)
def test_missing_or_garbled_result_fails(bench, text, message):
    with pytest.raises(RunError, match=message):
        parse_results(text, cmp_bench.RESULTS[bench])


# THE TESTBENCHES

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The testbenches beside the cells that make drew for capfe90."""
    sizing = built_sizing(CAPFE90)
    cells = ROOT / "build" / CAPFE90 / "xschem"
    folder = tmp_path_factory.mktemp("cmp_bench")
    (folder / "xschem").mkdir()
    for name in (f"{cmp_cell.TOP_CELL}.sch", f"{cmp_cell.TOP_CELL}.sym", f"{switch_cell.TOP_CELL}.sch", f"{switch_cell.TOP_CELL}.sym"):
        if not (cells / name).is_file():
            pytest.fail(f"{cells / name} is missing, run make designs first", pytrace=False)
        shutil.copy(cells / name, folder / "xschem" / name)
    return sizing, cmp_bench.draw(sizing, folder)


def test_draw_without_the_cells_fails(tmp_path):
    with pytest.raises(cmp_bench.CmpBenchError, match="draw the cells first"):
        cmp_bench.draw(small_sizing(), tmp_path)


@pytest.mark.parametrize("bench", cmp_bench.BENCHES)
def test_deck_is_a_plain_deck_that_instantiates_the_cells(drawn, bench):
    _, files = drawn
    text = files.decks[bench].read_text()
    lines = text.replace("\n+", " ").splitlines()
    assert lines[0].startswith("** sch_path:") and lines[0].endswith(f"{bench}.sch")
    for cell in cmp_bench.CELLS[bench]:
        instances = [line for line in lines if line.lower().startswith("x") and line.split()[-1] == cell]
        assert instances, cell
        header = next(line for line in lines if line.startswith(f".subckt {cell} "))
        ports = cmp_cell.PORTS if cell == cmp_cell.TOP_CELL else switch_cell.PORTS
        assert tuple(header.split()[2:]) == ports
        assert all(len(line.split()) == 2 + len(ports) for line in instances)
    assert not re.search(r"(?im)^\.temp\b", text)
    assert re.search(r"(?m)^VDD vdd GND \{vdd\}$", text)
    assert "trnoise" not in text.lower()


@pytest.mark.parametrize("bench", cmp_bench.BENCHES)
def test_deck_sources_swing_between_vss_and_the_supply(drawn, bench):
    _, files = drawn
    top = files.decks[bench].read_text().split("**** begin user architecture code")[0]
    for line in top.splitlines():
        if not re.match(r"(?i)^[vi]\S* ", line):
            continue
        value = " ".join(line.split()[3:])
        if value.startswith("pwl("):
            assert set(value[4:-1].split()[1::2]) == {"0", "{vdd}"}, line
        elif value.startswith("pulse("):
            assert value[6:-1].split()[:2] == ["0", "{vdd}"], line
        else:
            assert value in ("{vdd}", "{vdd/2}", "dc 0 ac 1", "dc 0 ac 0"), line


def test_bench_capacitors_follow_the_sizing(drawn):
    sizing, files = drawn
    values = cmp_bench.bench_values(sizing)
    node_x = sizing["capacitance"]["cx_ff"] - sizing["capacitance"]["parts_ff"]["preamp_input"]
    assert values.cx_ff == pytest.approx(node_x)
    ac = files.decks["tb_cmp_ac"].read_text()
    assert float(re.search(r"(?m)^CX_lcx xs_lcx GND (\S+)f ", ac).group(1)) == pytest.approx(node_x, rel=1e-5)
    assert float(re.search(r"(?m)^CX_ladded xs_ladded GND (\S+)f ", ac).group(1)) == pytest.approx(node_x + 500, rel=1e-5)
    step = files.decks["tb_cmp_step"].read_text()
    assert float(re.search(r"(?m)^CX_cx_up x_cx_up GND (\S+)f ", step).group(1)) == pytest.approx(node_x, rel=1e-5)
    assert f"let ratio = least_move / {values.latch_noise_mv:.4g}" in step
    assert f"let lsb = {values.lsb_ff:.6g}e-15" in step


# FIGURES AGAINST HAND VALUES AT TT

@pytest.fixture(scope="module")
def at_tt(drawn, tmp_path_factory):
    sizing, files = drawn
    return cmp_bench.hand_checks(sizing, files.decks, tmp_path_factory.mktemp("cmp_checks"))


@pytest.mark.parametrize("kind", ["offset", "charge_gain", "noise", "pair_noise", "phase_margin"])
def test_figures_against_hand_values_at_tt(at_tt, kind):
    _, checks = at_tt
    chosen = [check for check in checks if check.name == kind or re.fullmatch(rf"{kind}_(cx|added)", check.name)]
    assert chosen
    for check in chosen:
        assert check.passed, f"{check.name} = {check.measured:.4g}, expected {check.low:.4g} to {check.high:.4g}"


def test_rows_at_tt(at_tt):
    results, _ = at_tt
    assert results["tb_cmp_step"]["cmp_pre_move_ratio"] >= 3
    assert 0 <= results["tb_cmp_step"]["cmp_step_lsb"] <= 0.5
    assert results["tb_cmp_ac"]["cmp_phase_margin_deg"] >= 60
    assert 0 < results["tb_cmp_ac"]["cmp_noise_uv"] <= 15
