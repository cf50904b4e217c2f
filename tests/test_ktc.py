import pytest

from waitcalsizer import ktc, thesis
from waitcalsizer.ktc import RunError

EXPECTED_1PF_V = thesis.ktc_voltage(1e-12, 300.0)


def _show(study: ktc.Study) -> str:
    line = (
        f"{study.name}: {study.measured_v * 1e6:.3f} uV rms against sqrt(kT/C) {study.expected_v * 1e6:.3f} uV, "
        f"{study.error:+.2%} (tolerance {study.tolerance:.0%}), ngspice {study.seconds:.2f} s"
    )
    print(line)
    return line


# STUDIES

def test_noise_study(tmp_path):
    study = ktc.noise_study(tmp_path / "noise")
    assert study.passed, _show(study)
    _show(study)


def test_transient_study(tmp_path):
    study = ktc.transient_study(tmp_path / "transient", seed=1)
    assert study.passed, _show(study)
    _show(study)


def test_transient_repeats_with_its_seed(tmp_path):
    first = ktc.transient_study(tmp_path / "first", seed=3, samples=8000)
    again = ktc.transient_study(tmp_path / "again", seed=3, samples=8000)
    other = ktc.transient_study(tmp_path / "other", seed=4, samples=8000)
    assert first.measured_v == again.measured_v
    assert first.measured_v != other.measured_v


@pytest.mark.xfail(
    strict=True, reason="ngspice-45 seeds trnoise neither from rndseed nor from setseed, so two runs differ"
)
def test_trnoise_repeats_with_its_seed(tmp_path):
    first = ktc.transient_study(tmp_path / "first", seed=3, samples=8000, generator="trnoise")
    again = ktc.transient_study(tmp_path / "again", seed=3, samples=8000, generator="trnoise")
    assert first.measured_v == again.measured_v


# TOLERANCE

@pytest.mark.parametrize("tolerance", [ktc.NOISE_TOLERANCE, ktc.TRANSIENT_TOLERANCE])
def test_tolerance_limits(tmp_path, tolerance):
    def passes(ratio):
        return ktc.Study("case", EXPECTED_1PF_V * ratio, EXPECTED_1PF_V, tolerance, 0.0, tmp_path).passed

    assert passes(1.0 + tolerance - 1e-6) and passes(1.0 - tolerance + 1e-6)
    assert not passes(1.0 + tolerance + 1e-6) and not passes(1.0 - tolerance - 1e-6)
    # a factor of 2 in rms or in power, either way
    for ratio in (2.0, 0.5, 2.0**0.5, 2.0**-0.5):
        assert not passes(ratio)


def test_relative_error_rejects_bad_input():
    for measured, expected in ((float("nan"), 1.0), (1.0, 0.0), (1.0, -1.0), (float("inf"), 1.0)):
        with pytest.raises(RunError, match="cannot compare"):
            ktc.relative_error(measured, expected)


# PARSER

def test_parse_results():
    text = "Circuit: * deck\nvx_rms  = 1.0 from= 0\nvx_rms_v = 6.37517E-05\nvx_mean_v = -1.2e-06\n"
    assert ktc.parse_results(text, ["vx_rms_v", "vx_mean_v"]) == {"vx_rms_v": 6.37517e-05, "vx_mean_v": -1.2e-06}


@pytest.mark.parametrize(
    "text, words",
    [
        ("vx_mean_v = 1e-6\n", "missing"),
        ("vx_rms_v = \n", "not a number"),
        ("vx_rms_v = $&vx_rms\n", "not a number"),
        ("vx_rms_v = 6.4e-05 from= 0\n", "not a number"),
        ("vx_rms_v = nan\n", "not finite"),
        ("vx_rms_v = 6.4e-05\nvx_rms_v = 6.5e-05\n", "printed 2 times"),
    ],
)
def test_parse_results_rejects(text, words):
    with pytest.raises(RunError, match=words):
        ktc.parse_results(text, ["vx_rms_v"])


# RUNNER FAILURES

def _deck(title: str, control: str, netlist: str = "V1 in 0 DC 1\nR1 in 0 1k") -> str:
    return f"* {title}\n{netlist}\n.control\n{control}\n.endc\n.end\n"


PRINT_VALUE = 'echo "value_v = 1.5"'


def test_run_deck_reads_a_good_deck(tmp_path):
    run = ktc.run_deck(_deck("good", f"op\n{PRINT_VALUE}"), tmp_path / "good", ["value_v"])
    assert run.values == {"value_v": 1.5}
    assert (tmp_path / "good" / ".spiceinit").is_file()


def test_run_deck_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="not found"):
        ktc.run_deck(_deck("good", f"op\n{PRINT_VALUE}"), tmp_path / "run", ["value_v"])


@pytest.mark.parametrize(
    "deck, words",
    [
        (_deck("bad element", f"op\n{PRINT_VALUE}", "V1 in 0 DC 1\nQ7 a b"), "exited with 1"),
        (_deck("bad command", f"nocommand 3\nop\n{PRINT_VALUE}"), "stderr"),
        (_deck("failed measure", 'tran 1n 10n\nmeas tran q RMS v(nonode) from=0 to=10n\necho "value_v = $&q"'), "stderr"),
        (_deck("error in output", f'op\necho "Error: forced"\n{PRINT_VALUE}'), "reported"),
        (_deck("no result", "op"), "missing"),
    ],
)
def test_run_deck_fails_on_a_bad_run(tmp_path, deck, words):
    with pytest.raises(RunError, match=words):
        ktc.run_deck(deck, tmp_path / "run", ["value_v"])


def test_study_rejects_bad_input(tmp_path):
    with pytest.raises(thesis.ThesisInputError, match="capacitance_f"):
        ktc.noise_study(tmp_path, capacitance_f=0.0)
    for resistance in (0.0, -1e3, "1k", None, float("nan")):
        with pytest.raises(RunError, match="resistance_ohm"):
            ktc.noise_study(tmp_path, resistance_ohm=resistance)
    with pytest.raises(RunError, match="steps_per_rc"):
        ktc.transient_study(tmp_path, steps_per_rc=9)
    with pytest.raises(RunError, match="too few"):
        ktc.transient_study(tmp_path, samples=2000)
    with pytest.raises(RunError, match="seed"):
        ktc.transient_study(tmp_path, seed="1")
    with pytest.raises(RunError, match="generator"):
        ktc.transient_study(tmp_path, generator="noise")
