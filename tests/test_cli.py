import json
from pathlib import Path

from waitcalsizer import cli

ROOT = Path(__file__).resolve().parents[1]
GMID = ROOT / "tests" / "fixtures" / "gmid"
SWITCH = ROOT / "tests" / "fixtures" / "switch" / "facts.json"


def size(tmp_path, *extra):
    return cli.main(["size", str(ROOT / "designs" / "capfe90.toml"), "--build", str(tmp_path), *extra])


def test_size_writes_the_sizing_and_its_report(tmp_path):
    assert size(tmp_path, "--gmid", str(GMID), "--switch", str(SWITCH)) == 0
    result = json.loads((tmp_path / "capfe90" / "sizing.json").read_text())
    assert result["design"] == "capfe90"
    assert result["caps"]["values_ff"]["cc"] >= result["capacitance"]["cc_ff"]
    report = (tmp_path / "capfe90" / "sizing.txt").read_text()
    assert report.startswith("Written by waitcalsizer size designs/capfe90.toml")
    assert "Range budget" in report


def test_missing_device_data_writes_nothing(tmp_path, capsys):
    assert size(tmp_path, "--gmid", str(tmp_path / "absent"), "--switch", str(SWITCH)) == 2
    assert "make gmid" in capsys.readouterr().err
    assert size(tmp_path, "--gmid", str(GMID), "--switch", str(tmp_path / "absent.json")) == 2
    assert "make switch" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_garbled_switch_facts_fail(tmp_path, capsys):
    garbled = tmp_path / "facts.json"
    garbled.write_text('{"corners": {"tt": ')
    out = tmp_path / "out"
    assert cli.main(["size", str(ROOT / "designs" / "capfe90.toml"), "--build", str(out), "--gmid", str(GMID), "--switch", str(garbled)]) == 2
    assert "facts.json" in capsys.readouterr().err
    assert not out.exists()
