import json
import os
import re
import shutil
import subprocess
import sys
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


# ONE LINE AND EXIT 2 FOR EVERY STAGE

def command_line(tmp_path, design, *extra, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "waitcalsizer", "draw", str(design), "--build", str(tmp_path / "build"), *extra],
        cwd=ROOT, capture_output=True, text=True, env=environment or dict(os.environ), timeout=300,
    )


def design_file(tmp_path, **changes) -> Path:
    text = (ROOT / "designs" / "capfe90.toml").read_text()
    for key, value in changes.items():
        text = re.sub(rf"^{key} = .*$", f'{key} = "{value}"', text, flags=re.M)
    path = tmp_path / "capfe90.toml"
    path.write_text(text)
    return path


def assert_one_line(result, words):
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("waitcalsizer: "), result.stderr
    assert words in lines[0]
    assert "Traceback" not in result.stderr


def test_garbled_design_input(tmp_path):
    assert_one_line(command_line(tmp_path, ROOT / "tests" / "cases" / "inputs" / "garbled.toml"), "not valid TOML")


def test_device_tables_missing(tmp_path):
    result = command_line(tmp_path, ROOT / "designs" / "capfe90.toml", "--gmid", str(tmp_path / "absent"), "--switch", str(SWITCH))
    assert_one_line(result, "make gmid")


def test_device_table_garbled(tmp_path):
    tables = tmp_path / "gmid"
    shutil.copytree(GMID, tables)
    (tables / "sg13_hv_nmos.csv").write_text("vgs,vds,id\n1.0,x,2\n")
    result = command_line(tmp_path, ROOT / "designs" / "capfe90.toml", "--gmid", str(tables), "--switch", str(SWITCH))
    assert_one_line(result, "sg13_hv_nmos")


def test_switch_facts_garbled(tmp_path):
    garbled = tmp_path / "facts.json"
    garbled.write_text("[1, 2")
    result = command_line(tmp_path, ROOT / "designs" / "capfe90.toml", "--gmid", str(GMID), "--switch", str(garbled))
    assert_one_line(result, "facts.json")


def test_sizing_refuses_facts_of_other_corners(tmp_path):
    # the facts were run at 2.97 V for ss_cold, the design's 5 % puts it at 3.135 V
    design = design_file(tmp_path, vdd_tolerance="5 %")
    result = command_line(tmp_path, design, "--gmid", str(GMID), "--switch", str(SWITCH))
    assert_one_line(result, "ss_cold")


def test_netlister_missing(tmp_path):
    environment = dict(os.environ, PATH=str(Path(sys.executable).parent))
    result = command_line(tmp_path, ROOT / "designs" / "capfe90.toml", "--gmid", str(GMID), "--switch", str(SWITCH), environment=environment)
    assert_one_line(result, "xschem is not on PATH")


def test_kit_missing(tmp_path):
    (tmp_path / "nokit").mkdir()
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = command_line(tmp_path, ROOT / "designs" / "capfe90.toml", "--gmid", str(GMID), "--switch", str(SWITCH), environment=environment)
    assert_one_line(result, "not found under PDK_ROOT")


def test_a_quoted_tool_output_stays_on_one_line():
    assert cli.one_line(RuntimeError("xschem did not netlist a.sch: exit 1\n  first\n\n  second")) == (
        "xschem did not netlist a.sch: exit 1 | first | second"
    )
