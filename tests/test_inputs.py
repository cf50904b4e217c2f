import shutil
from pathlib import Path

import pytest

from waitcalsizer import cli, inputs
from waitcalsizer.inputs import KEYS, InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "inputs"

GOOD = {
    "name": "capfe90",
    "cr": "90 fF",
    "cs": "90 fF",
    "range": "4 %",
    "cp": "100 fF",
    "ct": "3.4 fF",
    "vdd": "3.3 V",
    "vdd_tolerance": "10 %",
    "temp_min": "-40 C",
    "temp_max": "125 C",
    "clock": "100 kHz",
}


def with_value(key, value):
    table = dict(GOOD)
    table[key] = value
    return table


def test_shipped_designs_load():
    design = inputs.load(ROOT / "designs" / "capfe90.toml")
    assert design.cr == 90.0 and design.ct == 3.4 and design.clock == 100.0
    assert design.vdd_min == pytest.approx(2.97) and design.vdd_max == pytest.approx(3.63)
    assert inputs.load(ROOT / "designs" / "capfe26.toml").cr == 26.0


def test_prefixes_convert():
    design = inputs.parse(with_value("cr", "0.09 pF"))
    assert design.cr == pytest.approx(90.0)
    assert inputs.parse(with_value("clock", "0.1 MHz")).clock == pytest.approx(100.0)


@pytest.mark.parametrize("key", sorted(KEYS))
def test_missing_key_is_named(key):
    table = dict(GOOD)
    del table[key]
    with pytest.raises(InputError, match=rf"^{key}: missing"):
        inputs.parse(table)


@pytest.mark.parametrize("key, value", [("cr", "90 V"), ("vdd", "3.3 mV x"), ("range", "4 fF"), ("temp_min", "-40 K"), ("clock", "100 kF")])
def test_wrong_unit_is_named(key, value):
    with pytest.raises(InputError, match=rf"^{key}: "):
        inputs.parse(with_value(key, value))


@pytest.mark.parametrize("key", ["cr", "vdd", "clock"])
def test_bare_number_is_refused(key):
    with pytest.raises(InputError, match=rf"^{key}: expected a quantity"):
        inputs.parse(with_value(key, 90))


# just past each bound of KEYS, with the other keys moved where a relation would object first
@pytest.mark.parametrize(
    "key, value, others",
    [
        ("cr", "0.99 fF", {"cs": "1 fF", "ct": "0.02 fF", "range": "20 %"}),
        ("cr", "10001 fF", {"cs": "10001 fF"}),
        ("cs", "10001 fF", {}),
        ("range", "0.09 %", {}),
        ("range", "20.1 %", {}),
        ("cp", "-0.1 fF", {}),
        ("cp", "5001 fF", {}),
        ("ct", "0.009 fF", {}),
        ("vdd", "1.49 V", {}),
        ("vdd", "3.61 V", {"vdd_tolerance": "0 %"}),
        ("vdd_tolerance", "20.1 %", {}),
        ("temp_min", "-55.1 C", {}),
        ("temp_max", "175.1 C", {}),
        ("clock", "0.99 kHz", {}),
        ("clock", "10001 kHz", {}),
    ],
)
def test_just_out_of_range(key, value, others):
    table = dict(GOOD, **others)
    table[key] = value
    with pytest.raises(InputError, match=rf"^{key}: .* out of range"):
        inputs.parse(table)


@pytest.mark.parametrize(
    "key, value",
    [("cr", "1 fF"), ("range", "20 %"), ("cp", "0 fF"), ("temp_min", "-55 C"), ("clock", "10000 kHz")],
)
def test_on_the_bound_is_accepted(key, value):
    table = with_value(key, value)
    if key == "cr":
        table.update(cs="1 fF", ct="0.02 fF", range="20 %")
    inputs.parse(table)


def test_relations():
    with pytest.raises(InputError, match=r"^ct: .* does not fit"):
        inputs.parse(with_value("ct", "3.61 fF"))
    inputs.parse(with_value("ct", "3.6 fF"))
    with pytest.raises(InputError, match=r"^ct: .* planted difference 2.7"):
        inputs.parse(with_value("ct", "2.8 fF"))
    with pytest.raises(InputError, match=r"^cs: "):
        inputs.parse(with_value("cs", "86.3 fF"))
    with pytest.raises(InputError, match=r"^temp_min: "):
        inputs.parse(with_value("temp_min", "27 C") | {"temp_max": "27 C"})
    with pytest.raises(InputError, match=r"^vdd_tolerance: "):
        inputs.parse(with_value("vdd_tolerance", "11 %"))


def test_unknown_key_and_bad_name():
    with pytest.raises(InputError, match=r"^cr_ff: unknown key"):
        inputs.parse(dict(GOOD, cr_ff="90 fF"))
    with pytest.raises(InputError, match=r"^name: "):
        inputs.parse(with_value("name", "Capfe 90"))


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(InputError, match=r"not valid TOML"):
        inputs.load(CASES / "garbled.toml")
    with pytest.raises(InputError, match=r"cannot be read"):
        inputs.load(tmp_path / "absent.toml")
    with pytest.raises(InputError, match=r"^cr: unit 'V' is wrong"):
        inputs.load(CASES / "wrong_unit.toml")


def test_name_must_match_file(tmp_path):
    path = tmp_path / "other.toml"
    shutil.copy(ROOT / "designs" / "capfe90.toml", path)
    with pytest.raises(InputError, match=r"^name: 'capfe90' differs"):
        inputs.load(path)


def test_bad_input_writes_nothing(tmp_path, capsys):
    assert cli.main(["draw", str(CASES / "wrong_unit.toml"), "--build", str(tmp_path)]) == 2
    assert "cr: unit 'V' is wrong" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
