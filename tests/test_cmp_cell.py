import dataclasses
import math
import re
from pathlib import Path

import pytest

from waitcalsizer import cmp_cell, inputs, schematic, sizing
from waitcalsizer.sizing import Corner, Facts, PairFacts, SizingError
from waitcalsizer.switch import SwitchFacts

from conftest import DESIGNS, built_file

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CP_F = 38.3e-15  # 5 um square at 1.5 fF/um2 and 0.04 fF/um of edge


# SCHEMATIC AND NETLIST

def _instances(text: str) -> dict[str, tuple[list[str], str, dict]]:
    found = {}
    for line in text.splitlines():
        if line[:1] in ("M", "C"):
            words = line.split()
            count = 4 if line[0] == "M" else 2
            parameters = dict(word.split("=", 1) for word in words[2 + count :])
            found[words[0]] = (words[1 : 1 + count], words[1 + count], parameters)
    return found


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmp_schematic")
    path = folder / f"{cmp_cell.TOP_CELL}.sch"
    path.write_text(cmp_cell.schematic())
    return path, schematic.netlist(path, folder / "spice").read_text()


def test_schematic_says_it_is_generated(netlisted):
    path, _ = netlisted
    head = path.read_text().splitlines()[:3]
    assert "capfe_cmp.sch.j2" in head[1]
    assert "not this file" in head[2]


def test_netlist_has_the_ports_in_order(netlisted):
    _, text = netlisted
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1] == cmp_cell.TOP_CELL
    assert tuple(header.split()[2:]) == cmp_cell.PORTS


def test_netlist_has_every_device_once_with_m_1(netlisted):
    _, text = netlisted
    found = _instances(text)
    assert len(found) == len(cmp_cell.instances()) + len(cmp_cell.MIMS)
    assert all(parameters["m"] == "1" for _, _, parameters in found.values())


def test_netlist_joins_every_mos_terminal(netlisted):
    _, text = netlisted
    found = _instances(text)
    for name, device, nets in cmp_cell.instances():
        terminals, model, parameters = found[f"M{name}"]
        assert terminals == [nets[key] for key in "DGSB"], name
        assert model == device.model
        assert float(parameters["w"].rstrip("u")) == pytest.approx(device.w)
        assert float(parameters["l"].rstrip("u")) == pytest.approx(device.l)
        assert int(parameters["ng"]) == device.ng


def test_mims_have_the_top_plate_first(netlisted):
    _, text = netlisted
    found = _instances(text)
    for name, mim in cmp_cell.MIMS.items():
        terminals, model, parameters = found[f"C{name}"]
        assert terminals == [mim.top, mim.bottom]
        assert model == "cap_cmim"
        assert float(parameters["w"]) == pytest.approx(mim.side_um * 1e-6)
        assert float(parameters["l"]) == pytest.approx(mim.side_um * 1e-6)


@pytest.mark.parametrize("name", DESIGNS)
def test_draw_wrote_the_cell(name):
    built_file(name, f"xschem/{cmp_cell.TOP_CELL}.sym")
    text = built_file(name, f"spice/{cmp_cell.TOP_CELL}.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert tuple(header.split()[1:]) == (cmp_cell.TOP_CELL, *cmp_cell.PORTS)


# SYMBOL

def test_symbol_pins_follow_the_ports():
    text = cmp_cell.symbol()
    assert "type=subcircuit" in text
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\w+)\}", text, re.MULTILINE)
    assert [name for name, _ in pins] == list(cmp_cell.PORTS)
    assert {name for name, direction in pins if direction == "in"} == set(cmp_cell.INPUTS)
    assert {name for name, direction in pins if direction == "out"} == set(cmp_cell.OUTPUTS)


def test_symbol_pin_boxes_sit_on_the_pin_points():
    text = cmp_cell.symbol()
    points = cmp_cell.symbol_pins()
    assert len(set(points.values())) == len(cmp_cell.PORTS)
    for port, (x, y) in points.items():
        box = re.search(rf"^B 5 (\S+) (\S+) (\S+) (\S+) \{{name={re.escape(port)} ", text, re.MULTILINE)
        assert box, port
        left, top, right, bottom = map(float, box.groups())
        assert (left + right) / 2 == x and (top + bottom) / 2 == y


# SIZING OF THE PREAMPLIFIER

SETTINGS = {"tt": (3.3, 27.0), "ss_cold": (2.97, -40.0), "ff_hot": (3.63, 125.0), "ff_hot_low": (2.97, 125.0), "ss_cold_high": (3.63, -40.0)}
TT = Corner("tt", "tt", 3.3, 27.0)
COLD = Corner("ss_cold", "ss", 2.97, -40.0)
HOT = Corner("ff_hot", "ff", 3.63, 125.0)


def switch(corner: str, overlap: float = 4e-10) -> SwitchFacts:
    vdd, temperature = SETTINGS[corner]
    return SwitchFacts(corner, corner, vdd, temperature, 0.8, 4.6e-3, overlap, 3e-10, 9e3, 0.3, 0.45)


# Round made-up table points at 2 and 5 um. M2 and MP2 (4 um) take the 5 um points and MC (2 um) the 2 um one:
# a branch of 48 um x 0.1 uA/um = 4.8 uA, gm 72 uS for the pair and the cascode, 38.4 uS for the mirror.
FACTS = Facts(
    avt_n=7e-3,
    avt_p=4.5e-3,
    a_mim=0.01,
    switch={name: switch(name) for name in SETTINGS},
    pair_n=(PairFacts(15, 2.0, 0.2e-6, 300, 5e-15), PairFacts(15, 5.0, 0.1e-6, 800, 12e-15)),
    load_p=(PairFacts(8, 2.0, 0.4e-6, 2000, 6e-15), PairFacts(8, 5.0, 0.15e-6, 4000, 15e-15)),
    min_width_um=0.3,
    min_length_um=0.45,
)
# the mirror's 8/15 of 1/4000, and the pair's 800 raised by the cascode's 1 + 300 with the cascode's own 300 on top
HAND_GAIN = 1 / (8 / 15 / 4000 + 1 / (800 * 301 + 300))
GATE_DRAIN_F = 0.4e-15 * 48
# the cascode's drain-to-source gain passes 1 / (1 + 300 + 300 / 800) of PRE down to M2's drain
HAND_FEEDBACK_F = GATE_DRAIN_F / (1 + 300 + 300 / 800)


@pytest.fixture(scope="module")
def preamp():
    return sizing.preamplifier(FACTS, [TT, COLD, HOT])


@pytest.fixture(scope="module")
def capfe90():
    return sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), FACTS)


def test_preamplifier_by_hand(preamp):
    assert [device["table_l_um"] for device in preamp["devices"].values()] == [5.0, 5.0, 2.0]
    assert preamp["branch_a"] == pytest.approx(4.8e-6, rel=1e-12)
    assert preamp["gm_pair"] == pytest.approx(72e-6, rel=1e-12)
    assert preamp["gm_load"] == pytest.approx(38.4e-6, rel=1e-12)
    assert preamp["gain"] == pytest.approx(HAND_GAIN, rel=1e-9)
    assert preamp["gain"] == pytest.approx(7273.7, rel=1e-4)


def test_input_capacitance_by_hand(preamp):
    # C_gg of 48 um at 12 fF/um, and C_gd once more because M2's drain swings as much as X against it
    assert preamp["input_f"] == pytest.approx(48 * 12e-15 + GATE_DRAIN_F, rel=1e-12)
    assert preamp["feedback_f"] == pytest.approx(HAND_FEEDBACK_F, rel=1e-9)
    assert preamp["feedback_f"] * 1e15 == pytest.approx(0.06371, rel=1e-3)


def test_charge_gain_by_hand():
    # A = 1000 and 1 fF of feedback on 1 pF: 1000 / (1 pF + 1001 fF)
    assert sizing.charge_gain(1000.0, 1e-15, 1e-12) == pytest.approx(1000 / 2.001e-12, rel=1e-12)


def test_noise_by_hand(preamp):
    # 2 (1 + 8/15) 4kT gamma / gm over pi/2 of gm / (2 pi A C_PRE) leaves 2 (1 + 8/15) kT gamma / (A C_PRE)
    corner, noise = sizing.preamp_noise(preamp, [TT, COLD, HOT])
    assert corner == "ff_hot"
    hand = math.sqrt(2 * (1 + 8 / 15) * BOLTZMANN * 398.15 * (2 / 3) / (HAND_GAIN * CP_F))
    assert noise == pytest.approx(hand, rel=1e-3)
    assert preamp["pre_f"] == pytest.approx(CP_F, rel=1e-9)


@pytest.mark.parametrize("order", [(TT, HOT, COLD), (COLD, HOT, TT)])
def test_noise_takes_the_hottest_corner_in_either_order(preamp, order):
    assert sizing.preamp_noise(preamp, list(order))[0] == "ff_hot"


def test_latch_residual_by_hand():
    # ML1 and ML2, 1/0.45 um each, at 7 mV um
    sigma = math.sqrt(2) * 7e-3 / math.sqrt(0.45)
    latch = sizing.latch_residual(FACTS)
    assert latch["mismatch_sigma_v"] == pytest.approx(sigma, rel=1e-12)
    assert latch["one_side_v"] == pytest.approx(75.6e-3 + 0.28e-3 + 3 * sigma, rel=1e-12)
    assert latch["one_side_v"] == pytest.approx(120.15e-3, rel=1e-4)


def test_step_move_by_hand():
    # 1/(0.25 fF) is 4e15 V/C, and half of 0.01 fF at 2.97 V is 14.85 aC
    corner, move = sizing.step_move([TT, COLD], 4e15, 0.01)
    assert corner == "ss_cold"
    assert move == pytest.approx(4e15 * 14.85e-18, rel=1e-12)


@pytest.mark.parametrize("order", [(TT, COLD, HOT), (HOT, COLD, TT)])
def test_step_move_takes_the_lowest_supply_in_either_order(order):
    assert sizing.step_move(list(order), 4e15, 0.01)[0] == "ss_cold"


@pytest.mark.parametrize("order", [(TT, HOT), (HOT, TT)])
def test_gate_drain_takes_the_largest_overlap_in_either_order(order):
    wide = dataclasses.replace(FACTS, switch=FACTS.switch | {"tt": switch("tt", 5e-10)})
    found = sizing.preamplifier(wide, list(order))
    assert found["overlap_corner"] == "tt"
    assert found["gate_drain_f"] == pytest.approx(0.5e-15 * 48, rel=1e-12)


# TABLE LENGTHS

@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_table_length_in_either_order(reverse):
    points = FACTS.pair_n[::-1] if reverse else FACTS.pair_n
    assert sizing.nearest(points, 4.0, "pair").length_um == 5.0
    assert sizing.nearest(points, 3.0, "pair").length_um == 2.0
    # 3.5 um is as near 2 um as 5 um
    assert sizing.nearest(points, 3.5, "pair").length_um == 5.0


def test_no_table_fails():
    with pytest.raises(SizingError, match="no gm/ID facts for the mirror load"):
        sizing.preamplifier(dataclasses.replace(FACTS, load_p=()), [TT])


@pytest.mark.parametrize("garbled", [float("nan"), -1e-15, 0.0, "12e-15", None, True])
def test_garbled_table_entry_fails(garbled):
    point = dataclasses.replace(FACTS.pair_n[1], cgg_per_width=garbled)
    with pytest.raises(SizingError, match="not a positive number"):
        sizing.nearest((FACTS.pair_n[0], point), 4.0, "input pair")


def test_missing_switch_corner_fails():
    partial = {name: facts for name, facts in FACTS.switch.items() if name != "ff_hot"}
    with pytest.raises(SizingError, match="ff_hot"):
        sizing.preamplifier(dataclasses.replace(FACTS, switch=partial), [TT, HOT])


@pytest.mark.parametrize(
    "name, figure",
    [
        ("M2", lambda: sizing.preamplifier(FACTS, [TT])),
        ("MC", lambda: sizing.preamplifier(FACTS, [TT])),
        ("ML2", lambda: sizing.latch_residual(FACTS)),
    ],
)
def test_cell_without_a_sized_device_fails(monkeypatch, name, figure):
    kept = [entry for entry in cmp_cell.instances() if entry[0] != name]
    monkeypatch.setattr(cmp_cell, "instances", lambda: kept)
    with pytest.raises(SizingError, match=f"no device {name}"):
        figure()


def test_garbled_step_fails():
    with pytest.raises(SizingError, match="not a number"):
        sizing.step_move([TT], 4e15, float("nan"))


# THE SIZING

def test_m2_goes_into_c_x(capfe90):
    parts = capfe90["capacitance"]["parts_ff"]
    assert parts["preamp_input"] == pytest.approx((48 * 12e-15 + GATE_DRAIN_F) * 1e15, rel=1e-9)
    assert capfe90["comparator"]["input_capacitance_ff"] == pytest.approx(parts["preamp_input"], rel=1e-12)


def test_charge_gain_with_the_largest_c_x(capfe90):
    comparator = capfe90["comparator"]
    added = capfe90["capacitance"]["cx_added_ff"]
    hand_ff = (added + (1 + HAND_GAIN) * HAND_FEEDBACK_F * 1e15) / HAND_GAIN
    assert comparator["charge_gain_ff"] == pytest.approx(hand_ff, rel=1e-6)
    move = 0.5 * capfe90["lsb_ff"] * 2.97 / hand_ff
    assert comparator["step_corner"] == "ss_cold"
    assert comparator["step_move_mv"] == pytest.approx(move * 1e3, rel=1e-6)
    assert comparator["floor_ratio"] == pytest.approx(move / 1.85e-3, rel=1e-6)


def test_latch_share_is_in_the_window(capfe90):
    window = capfe90["budget"]["shares"]["window"]
    hand = 2 * sizing.latch_residual(FACTS)["one_side_v"] * capfe90["comparator"]["charge_gain_ff"] / 2.97
    assert window["latch_corner"] == "ss_cold"
    assert window["latch_ff"] == pytest.approx(hand, rel=1e-6)
    assert window["ff"] == pytest.approx(window["s3_ff"] + window["sv_ff"] + 2 * window["symmetric_ff"] + hand, rel=1e-9)


@pytest.mark.parametrize("order", [(TT, COLD), (COLD, TT)])
def test_latch_share_takes_the_lowest_supply_in_either_order(order):
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    budget = sizing._budget(design, FACTS, list(order), 700e-15, 1200e-15, 0.3, 0.45, 0.0, 30e-18)
    window = budget["shares"]["window"]
    assert window["latch_corner"] == "ss_cold"
    assert window["latch_ff"] == pytest.approx(2 * 30e-18 / 2.97 * 1e15, rel=1e-12)


def test_report_names_the_comparator_figures(capfe90):
    text = sizing.report_text(capfe90)
    for words in ("charge gain dV(PRE)/dQ(X) 1/(", "floor 3: met", "budget 15 uV: met", "flicker noise measured by the comparator bench", "latch and HOLD"):
        assert words in text


# LIMITS

def _report(preamp, gain_per_c=4e15, lsb_ff=0.01):
    return sizing.comparator_report(preamp, sizing.latch_residual(FACTS), [TT, COLD, HOT], gain_per_c, lsb_ff)


def test_floor_just_missed(preamp, monkeypatch):
    # 4e15 V/C on 14.85 aC moves PRE 59.4 mV, so a latch noise just over a third of that misses the floor
    move = 4e15 * 14.85e-18
    assert _report(preamp)["step_move_mv"] == pytest.approx(move * 1e3, rel=1e-12)
    monkeypatch.setattr(sizing, "LATCH_NOISE_V", move / 3 * 1.001)
    assert not _report(preamp)["floor_met"]
    monkeypatch.setattr(sizing, "LATCH_NOISE_V", move / 3 * 0.999)
    assert _report(preamp)["floor_met"]


def test_noise_budget_just_missed(preamp, monkeypatch):
    noise = _report(preamp)["noise_uv"] * 1e-6
    monkeypatch.setattr(sizing, "NOISE_PREAMP_V", noise * 0.999)
    assert not _report(preamp)["noise_met"]
    monkeypatch.setattr(sizing, "NOISE_PREAMP_V", noise * 1.001)
    assert _report(preamp)["noise_met"]
