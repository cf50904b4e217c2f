import re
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
    "c_trim": "340 fF",
    "trim_ratio": "1 %",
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
    assert design.cr == 90.0 and design.c_trim == 340.0 and design.trim_ratio == 1.0 and design.clock == 100.0
    assert design.ct == pytest.approx(3.4)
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


@pytest.mark.parametrize("key, value", [("cr", "90 V"), ("vdd", "3.3 mV x"), ("range", "4 fF"), ("temp_min", "-40 K"), ("clock", "100 kF"),
                                        ("trim_ratio", "1/100"), ("trim_ratio", "0.01 fF"), ("c_trim", "340 f F")])
def test_wrong_unit_is_named(key, value):
    with pytest.raises(InputError, match=rf"^{key}: "):
        inputs.parse(with_value(key, value))


@pytest.mark.parametrize("key", ["cr", "vdd", "clock", "c_trim", "trim_ratio"])
def test_bare_number_is_refused(key):
    with pytest.raises(InputError, match=rf"^{key}: expected a quantity"):
        inputs.parse(with_value(key, 90))


# just past each bound of KEYS, with the other keys moved where a relation would object first
@pytest.mark.parametrize(
    "key, value, others",
    [
        ("cr", "0.99 fF", {"cs": "1 fF", "c_trim": "2 fF", "range": "20 %"}),
        ("cr", "10001 fF", {"cs": "10001 fF"}),
        ("cs", "0.99 fF", {"cr": "1 fF", "c_trim": "2 fF", "range": "20 %"}),
        ("cs", "10001 fF", {}),
        ("range", "0.09 %", {}),
        ("range", "20.1 %", {}),
        ("cp", "-0.1 fF", {}),
        ("cp", "5001 fF", {}),
        ("c_trim", "0.99 fF", {}),
        ("c_trim", "10001 fF", {}),
        ("trim_ratio", "0.09 %", {}),
        ("trim_ratio", "100.1 %", {}),
        ("vdd", "1.49 V", {}),
        ("vdd", "3.61 V", {"vdd_tolerance": "0 %"}),
        ("vdd_tolerance", "-0.1 %", {}),
        ("vdd_tolerance", "20.1 %", {"vdd": "3 V"}),
        ("temp_min", "-55.1 C", {}),
        ("temp_min", "27.1 C", {"temp_max": "125 C"}),
        ("temp_max", "26.9 C", {"temp_min": "-40 C"}),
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


SMALLEST = {"cr": "1 fF", "cs": "1 fF", "c_trim": "2 fF", "range": "20 %"}
LARGEST = {"cr": "10000 fF", "cs": "10000 fF", "range": "10 %"}


# every bound of KEYS, with the other keys moved so that no relation objects
@pytest.mark.parametrize(
    "key, value, others",
    [
        ("cr", "1 fF", SMALLEST),
        ("cr", "10000 fF", LARGEST),
        ("cs", "1 fF", SMALLEST),
        ("cs", "10000 fF", LARGEST),
        ("range", "0.1 %", {"c_trim": "5 fF"}),
        ("range", "20 %", {}),
        ("cp", "0 fF", {}),
        ("cp", "5000 fF", {}),
        ("c_trim", "1 fF", {}),
        ("c_trim", "10000 fF", LARGEST | {"trim_ratio": "2 %"}),
        ("trim_ratio", "0.1 %", {}),
        ("trim_ratio", "100 %", {"c_trim": "3.4 fF"}),
        ("vdd", "1.5 V", {}),
        ("vdd", "3.6 V", {"vdd_tolerance": "0 %"}),
        ("vdd_tolerance", "0 %", {}),
        ("vdd_tolerance", "20 %", {"vdd": "3 V"}),
        ("temp_min", "-55 C", {}),
        ("temp_min", "27 C", {"temp_max": "125 C"}),
        ("temp_max", "27 C", {"temp_min": "-40 C"}),
        ("temp_max", "175 C", {}),
        ("clock", "1 kHz", {}),
        ("clock", "10000 kHz", {}),
    ],
)
def test_on_the_bound_is_accepted(key, value, others):
    table = dict(GOOD, **others)
    table[key] = value
    design = inputs.parse(table)
    assert getattr(design, key) == pytest.approx(float(value.split()[0]))


def test_relations():
    with pytest.raises(InputError, match=r"^c_trim: C_T = c_trim \* trim_ratio = 3.61 fF does not fit"):
        inputs.parse(with_value("c_trim", "361 fF"))
    inputs.parse(with_value("c_trim", "360 fF"))
    with pytest.raises(InputError, match=r"^c_trim: .* does not fit"):
        inputs.parse(with_value("trim_ratio", "1.07 %"))
    with pytest.raises(InputError, match=r"^c_trim: .* planted difference 2.7"):
        inputs.parse(with_value("c_trim", "280 fF"))
    with pytest.raises(InputError, match=r"^cs: "):
        inputs.parse(with_value("cs", "86.3 fF"))
    with pytest.raises(InputError, match=r"^temp_min: "):
        inputs.parse(with_value("temp_min", "27 C") | {"temp_max": "27 C"})
    with pytest.raises(InputError, match=r"^vdd_tolerance: "):
        inputs.parse(with_value("vdd_tolerance", "11 %"))


# GOOD has a dC range of 3.6 fF and a highest supply of 3.63 V. A supply that is too high is reported on vdd_tolerance.
@pytest.mark.parametrize(
    "table, says",
    [
        (with_value("cs", "86.39 fF"), "cs: differs from cr"),
        (with_value("cs", "86.4 fF"), None),
        (with_value("cs", "93.61 fF"), "cs: differs from cr"),
        (with_value("cs", "93.6 fF"), None),
        (with_value("vdd_tolerance", "10.01 %"), "vdd_tolerance: the highest supply 3.63033 V"),
        (with_value("vdd", "3.31 V"), "vdd_tolerance: the highest supply 3.641 V"),
        (with_value("vdd", "3.026 V") | {"vdd_tolerance": "20 %"}, "vdd_tolerance: the highest supply 3.6312 V"),
        (with_value("vdd", "3.025 V") | {"vdd_tolerance": "20 %"}, None),
    ],
)
def test_relations_just_past_and_on_the_bound(table, says):
    if says is None:
        inputs.parse(table)
    else:
        with pytest.raises(InputError, match="^" + re.escape(says)):
            inputs.parse(table)


# C_T of 0.01 to 1000 fF, from c_trim and trim_ratio; LARGEST has a dC range of 1000 fF
@pytest.mark.parametrize(
    "table, says",
    [
        (with_value("c_trim", "9.99 fF") | {"trim_ratio": "0.1 %"}, "c_trim: C_T = c_trim * trim_ratio = 0.00999 fF is out of range"),
        (with_value("c_trim", "10 fF") | {"trim_ratio": "0.1 %"}, None),
        (dict(GOOD, **LARGEST) | {"c_trim": "10000 fF", "trim_ratio": "10.01 %"}, "c_trim: C_T = c_trim * trim_ratio = 1001 fF is out of range"),
        (dict(GOOD, **LARGEST) | {"c_trim": "10000 fF", "trim_ratio": "10 %"}, None),
    ],
)
def test_ct_bounds_from_both_keys(table, says):
    if says is None:
        inputs.parse(table)
    else:
        with pytest.raises(InputError, match="^" + re.escape(says)):
            inputs.parse(table)


def test_temperatures_just_apart_are_accepted():
    inputs.parse(with_value("temp_min", "26.9 C") | {"temp_max": "27 C"})
    inputs.parse(with_value("temp_min", "27 C") | {"temp_max": "27.1 C"})


# planted differences of GOOD: 0.45, 0.9 and 2.7 fF, each with 5 % either side refused
@pytest.mark.parametrize(
    "value, passes",
    [
        ("0.4275 fF", True),
        ("0.4276 fF", False),
        ("0.4724 fF", False),
        ("0.4725 fF", True),
        ("0.855 fF", True),
        ("0.8551 fF", False),
        ("0.9449 fF", False),
        ("0.945 fF", True),
        ("2.565 fF", True),
        ("2.566 fF", False),
        ("2.834 fF", False),
        ("2.835 fF", True),
    ],
)
def test_ct_near_a_planted_difference(value, passes):
    table = with_value("c_trim", f"{float(value.split()[0]) * 100:.6g} fF")
    if passes:
        assert inputs.parse(table).ct == pytest.approx(float(value.split()[0]))
    else:
        with pytest.raises(InputError, match=r"^c_trim: .* within 5 % of the planted difference"):
            inputs.parse(table)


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
