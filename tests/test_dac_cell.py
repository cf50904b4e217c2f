import dataclasses
import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from waitcalsizer import dac, dac_cell, inputs, schematic, sizing, switch_cell
from waitcalsizer.sizing import Corner, Facts, PairFacts, SizingError
from waitcalsizer.switch import SwitchFacts

ROOT = Path(__file__).resolve().parents[1]
SIDE_UM = 2.135
ACTIVE = 2**dac.BITS  # 1023 units of the bits and the termination
DUMMIES = 34 * 34 - ACTIVE


# DRIVER SIZING

def corner(name: str, vdd: float, temperature: float) -> Corner:
    return Corner(name, name, vdd, temperature)


def switch_facts(item: Corner, resistance: float) -> SwitchFacts:
    return SwitchFacts(item.name, item.process, item.vdd, item.temp, 0.9, 4.6e-3, 4e-10, 3e-10, resistance, 0.3, 0.45)


TT = corner("tt", 3.3, 27.0)
SLOW = corner("ss_cold", 2.97, -40.0)


def facts(resistances: dict) -> Facts:
    by_name = {item.name: item for item in (TT, SLOW)}
    return Facts(
        avt_n=7e-3,
        avt_p=4.5e-3,
        a_mim=0.01,
        switch={name: switch_facts(by_name[name], value) for name, value in resistances.items()},
        pair_n=(PairFacts(15, 2.0, 0.25e-6, 200, 4.4e-15),),
        load_p=(PairFacts(8, 5.0, 0.4e-6, 800, 6e-15),),
        min_width_um=0.3,
        min_length_um=0.45,
    )


def hand_msb_ns() -> float:
    # 10 kohm per square on 0.3/0.45 is 15 kohm; 512 of 1024 units of 10 fF see the other half in series
    tau = 15e3 * 5120e-15 * 0.5
    return tau * math.log(512 / 0.1) * 1e9


def test_driver_by_hand():
    found = sizing.dac_driver(facts({"tt": 10e3}), [TT], 100.0, 10.0, 0.0)
    settling = found["driver_settling"]
    assert settling["worst_bit"] == 9
    assert settling["on_resistance_kohm"] == pytest.approx(15.0)
    assert settling["time_constant_ns"] == pytest.approx(38.4, rel=1e-9)
    assert settling["time_constants_needed"] == pytest.approx(math.log(5120), rel=1e-9)
    assert settling["settle_ns"] == pytest.approx(hand_msb_ns(), rel=1e-9)
    assert settling["allowed_ns"] == pytest.approx(500.0)
    assert not settling["widened"]
    assert found["driver"]["out_n"] == {"w_um": 0.3, "l_um": 0.45, "ng": 1}
    assert found["driver"]["out_p"] == {"w_um": 0.6, "l_um": 0.4, "ng": 1}


def test_next_bit_by_hand_is_faster():
    tau, count = sizing.dac_step(8, 15e3, 10.0, 0.0)
    assert tau == pytest.approx(15e3 * 2560e-15 * 0.75, rel=1e-9)
    assert count == pytest.approx(math.log(2560), rel=1e-9)
    assert tau * count * 1e9 < hand_msb_ns()


def test_load_on_d_slows_the_step():
    tau, _ = sizing.dac_step(9, 15e3, 10.0, 0.0)
    loaded, _ = sizing.dac_step(9, 15e3, 10.0, 100.0)
    assert loaded == pytest.approx(15e3 * 5120e-15 * 5220 / 10340, rel=1e-9)
    assert loaded > tau


def clock_for(settle_ns: float) -> float:
    """Clock in kHz that allows exactly SETTLE_NS."""
    return sizing.SETTLE_SHARE / (settle_ns * 1e-9) / 1e3


def test_driver_just_inside_the_allowed_time_is_kept():
    found = sizing.dac_driver(facts({"tt": 10e3}), [TT], clock_for(hand_msb_ns() * 1.001), 10.0, 0.0)
    assert not found["driver_settling"]["widened"]
    assert found["driver"]["out_n"]["w_um"] == 0.3


def test_driver_just_past_the_allowed_time_is_widened_one_grid_step():
    found = sizing.dac_driver(facts({"tt": 10e3}), [TT], clock_for(hand_msb_ns() * 0.999), 10.0, 0.0)
    settling = found["driver_settling"]
    assert settling["widened"]
    assert found["driver"]["out_n"] == {"w_um": 0.305, "l_um": 0.45, "ng": 1}
    assert found["driver"]["out_p"] == {"w_um": 0.61, "l_um": 0.4, "ng": 1}
    assert found["driver"]["in_n"] == {"w_um": 0.3, "l_um": 0.45, "ng": 1}
    assert settling["settle_ns"] <= settling["allowed_ns"]


def test_wide_driver_is_split_into_fingers():
    found = sizing.dac_driver(facts({"tt": 10e3}), [TT], 1000.0, 10.0, 0.0)
    out_n, out_p = found["driver"]["out_n"], found["driver"]["out_p"]
    assert out_p["w_um"] == pytest.approx(2 * out_n["w_um"])
    assert out_n["w_um"] / out_n["ng"] <= switch_cell.FINGER_MAX_UM
    assert out_p["w_um"] / out_p["ng"] <= switch_cell.FINGER_MAX_UM
    assert found["driver_settling"]["settle_ns"] <= 50.0


@pytest.mark.parametrize("order", [(TT, SLOW), (SLOW, TT)])
def test_driver_takes_the_slowest_corner_in_either_order(order):
    found = sizing.dac_driver(facts({"tt": 8e3, "ss_cold": 12e3}), list(order), 100.0, 10.0, 0.0)
    assert found["driver_settling"]["corner"] == "ss_cold"
    assert found["driver_settling"]["on_resistance_kohm"] == pytest.approx(18.0)


@pytest.mark.parametrize("order", [(TT, SLOW), (SLOW, TT)])
def test_driver_takes_the_slowest_corner_when_it_is_tt(order):
    found = sizing.dac_driver(facts({"tt": 12e3, "ss_cold": 8e3}), list(order), 100.0, 10.0, 0.0)
    assert found["driver_settling"]["corner"] == "tt"


def test_driver_without_facts_of_a_corner_fails():
    with pytest.raises(SizingError, match="ss_cold"):
        sizing.dac_driver(facts({"tt": 10e3}), [TT, SLOW], 100.0, 10.0, 0.0)


def test_driver_with_a_garbled_resistance_fails():
    with pytest.raises(SizingError, match="not a number"):
        sizing.dac_driver(facts({"tt": float("nan")}), [TT], 100.0, 10.0, 0.0)


def test_sizing_carries_the_driver_that_the_cell_reads():
    result = sizing.size(inputs.load(ROOT / "designs" / "capfe90.toml"), facts_for_every_corner())
    drivers = dac.drivers_from(result)
    assert drivers.out_n.w == result["dac"]["driver"]["out_n"]["w_um"]
    assert drivers.out_p.w == pytest.approx(2 * drivers.out_n.w)
    text = sizing.report_text(result)
    assert "DAC driver, output NMOS" in text
    line = next(line for line in text.splitlines() if line.startswith("  slowest step b"))
    assert re.search(r"tau [\d.]+ ns, [\d.]+ tau, \d+ of 500 ns", line)


def facts_for_every_corner() -> Facts:
    every = sizing.corners(inputs.load(ROOT / "designs" / "capfe90.toml"))
    return dataclasses.replace(facts({}), switch={item.name: switch_facts(item, 10e3) for item in every})


# SCHEMATIC

def plan() -> dac.DacPlan:
    return dac.plan("capfe90", SIDE_UM)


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
    folder = tmp_path_factory.mktemp("dac_schematic")
    path = folder / f"{dac.TOP_CELL}.sch"
    drivers = dac.drivers_from({})
    path.write_text(dac_cell.schematic(plan(), drivers))
    return drivers, path, schematic.netlist(path, folder / "spice").read_text()


def test_schematic_says_it_is_generated(netlisted):
    _, path, _ = netlisted
    head = path.read_text().splitlines()[:3]
    assert "capfe_dac.sch.j2" in head[1]
    assert "not this file" in head[2]


def test_netlist_has_the_ports_in_order(netlisted):
    _, _, text = netlisted
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1] == dac.TOP_CELL
    assert tuple(header.split()[2:]) == dac.PORTS


def test_netlist_has_every_unit_and_device_once(netlisted):
    _, _, text = netlisted
    found = _instances(text)
    models = [model for _, model, _ in found.values()]
    assert models.count("cap_cmim") == ACTIVE + DUMMIES
    assert models.count(switch_cell.NMOS) == 22
    assert models.count(switch_cell.PMOS) == 22
    assert all(parameters["m"] == "1" for _, _, parameters in found.values())


def test_every_group_has_its_weight_on_its_own_plate(netlisted):
    _, _, text = netlisted
    plates = {}
    for nets, model, parameters in _instances(text).values():
        if model == "cap_cmim":
            plates[tuple(nets)] = plates.get(tuple(nets), 0) + 1
            assert float(parameters["w"]) == pytest.approx(SIDE_UM * 1e-6)
    expected = {(dac.TOP_NET, dac.BOTTOM[group]): dac.WEIGHTS[group] for group in dac.GROUPS}
    expected[(dac.GROUND, dac.GROUND)] = DUMMIES
    assert plates == expected


def test_netlist_joins_every_driver_terminal(netlisted):
    drivers, _, text = netlisted
    found = _instances(text)
    for name, device, nets in drivers.instances():
        terminals, model, parameters = found[f"M{name}"]
        assert terminals == [nets[key] for key in "DGSB"], name
        assert model == device.model
        assert float(parameters["w"].rstrip("u")) == pytest.approx(device.w)
        assert float(parameters["l"].rstrip("u")) == pytest.approx(device.l)
        assert int(parameters["ng"]) == device.ng


def test_higher_code_moves_the_bottom_plate_up(netlisted):
    # two inverters from B[9] to P9, so P9 follows B[9]
    drivers, _, _ = netlisted
    by_name = {name: nets for name, _, nets in drivers.instances()}
    assert by_name["NB91"]["G"] == "B[9]" and by_name["NB91"]["D"] == "P9_N"
    assert by_name["NB92"]["G"] == "P9_N" and by_name["NB92"]["D"] == "P9"


def test_empty_place_draws_no_unit():
    full = plan()
    grid = [list(row) for row in full.grid]
    grid[5][10] = None
    holed = dac.DacPlan(full.design, full.unit_side, full.unit_ff, tuple(tuple(row) for row in grid))
    assert len(dac_cell.units(holed)) == len(dac_cell.units(full)) - 1
    assert "cap_cmim" in dac_cell.schematic(holed, dac.drivers_from({}))


def test_unknown_group_fails():
    full = plan()
    grid = [list(row) for row in full.grid]
    grid[5][10] = "b10"
    garbled = dac.DacPlan(full.design, full.unit_side, full.unit_ff, tuple(tuple(row) for row in grid))
    with pytest.raises(dac.DacError, match="b10"):
        dac_cell.units(garbled)


@pytest.mark.parametrize("garbled", [None, {"w_um": "0.3u", "l_um": 0.45}, {"l_um": 0.45}])
def test_garbled_driver_entry_fails(garbled):
    entry = {key: {"w_um": 0.3, "l_um": 0.45} for key in ("in_n", "in_p", "out_n", "out_p")}
    entry["out_n"] = garbled
    with pytest.raises(dac.DacError, match="out_n"):
        dac.drivers_from({"dac": {"driver": entry}})


# SYMBOL

def test_symbol_pins_follow_the_ports():
    text = dac_cell.symbol()
    assert "type=subcircuit" in text
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\w+)\}", text, re.MULTILINE)
    assert [name for name, _ in pins] == list(dac.PORTS)
    assert {name for name, direction in pins if direction == "in"} == set(dac_cell.INPUTS)


def test_symbol_pin_boxes_sit_on_the_pin_points():
    text = dac_cell.symbol()
    for port, (x, y) in dac_cell.symbol_pins().items():
        box = re.search(rf"^B 5 (\S+) (\S+) (\S+) (\S+) \{{name={re.escape(port)} ", text, re.MULTILINE)
        assert box, port
        left, top, right, bottom = map(float, box.groups())
        assert (left + right) / 2 == x and (top + bottom) / 2 == y


# PLANTED FAULT

@pytest.fixture(scope="module")
def patched_dac(tmp_path_factory):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH", pytrace=False)
    copy = tmp_path_factory.mktemp("msb_unit_step")
    (copy / "waitcalsizer").mkdir()
    shutil.copy(ROOT / "waitcalsizer" / "dac.py", copy / "waitcalsizer" / "dac.py")
    patch = ROOT / "tests" / "faults" / "msb_unit_step.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("patched_dac", copy / "waitcalsizer" / "dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_patch_says_it_is_a_test_bug():
    first = (ROOT / "tests" / "faults" / "msb_unit_step.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_fault_leaves_one_msb_place_empty(patched_dac):
    broken = patched_dac.plan("capfe90", SIDE_UM)
    assert sum(row.count(None) for row in broken.grid) == 1
    assert broken.counts["b9"] == 511
    assert {group: count for group, count in broken.counts.items() if group != "b9"} == {
        group: count for group, count in plan().counts.items() if group != "b9"
    }
    assert len(dac_cell.units(broken)) == ACTIVE + DUMMIES - 1
