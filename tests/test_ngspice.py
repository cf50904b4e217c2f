import stat

import pytest

from waitcalsizer import ngspice
from waitcalsizer.ngspice import RunError


def fake(tmp_path, body):
    """A stand-in for ngspice: a shell script that prints BODY's output and exits with its code."""
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


def test_reads_every_result(tmp_path):
    program = fake(tmp_path, "echo 'a_v = 1.5'; echo 'b_v = -2e-3'")
    run = ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v", "b_v"], ngspice=program)
    assert run.values == {"a_v": 1.5, "b_v": -2e-3}
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert (tmp_path / "run" / "deck.cir").read_text().startswith("* title")


@pytest.mark.parametrize(
    "body, words",
    [
        ("echo 'a_v = 1'; exit 1", "exited with 1"),
        ("echo 'a_v = 1'; echo warning >&2", "wrote to stderr"),
        ("echo 'a_v = 1'; echo 'Note: Starting dynamic gmin stepping' >&2; echo 'Warning: Dynamic gmin stepping failed' >&2", "gmin stepping failed"),
        ("echo 'a_v = 1'; echo 'Error: no such vector'", "reported"),
        ("echo 'b_v = 1'", "a_v is missing"),
        ("echo 'a_v = 1'; echo 'a_v = 2'", "printed 2 times"),
        ("echo 'a_v = 1e999'", "not finite"),
        ("echo 'a_v = nan'", "not a number"),
        ("echo 'a_v = 1_000'", "not a number"),
        ("echo 'a_v: 1'", "unparsed line"),
    ],
)
def test_a_bad_run_fails(tmp_path, body, words):
    with pytest.raises(RunError, match=words):
        ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v"], ngspice=fake(tmp_path, body))


FAILED_STEPPING = (
    "echo 'Note: Starting dynamic gmin stepping' >&2; echo 'Warning: Dynamic gmin stepping failed' >&2; "
    "echo 'Note: Starting true gmin stepping' >&2; echo 'Warning: True gmin stepping failed' >&2; "
    "echo 'Note: Starting source stepping' >&2; echo 'Warning: source stepping failed' >&2; "
)


def test_an_operating_point_found_after_every_stepping_failed_passes(tmp_path):
    body = FAILED_STEPPING + "echo 'Note: Transient op started' >&2; echo 'Note: Transient op finished successfully' >&2; echo 'a_v = 1'"
    assert ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v"], ngspice=fake(tmp_path, body)).values == {"a_v": 1.0}


@pytest.mark.parametrize(
    "tail, words",
    [
        ("echo 'Note: Transient op started' >&2; echo 'a_v = 1'", "source stepping failed"),
        ("echo 'Note: Transient op finished successfully' >&2; echo 'Warning: singular matrix' >&2; echo 'a_v = 1'", "singular matrix"),
    ],
)
def test_failed_stepping_without_a_found_operating_point_fails(tmp_path, tail, words):
    with pytest.raises(RunError, match=words):
        ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v"], ngspice=fake(tmp_path, FAILED_STEPPING + tail))



def test_a_missing_program_fails(tmp_path):
    with pytest.raises(RunError, match="not found on PATH"):
        ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v"], ngspice=str(tmp_path / "absent"))


def test_a_real_run(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"vb_v = $&v(b)\"\n.endc\n.end\n"
    assert ngspice.run_deck(deck, tmp_path / "run", ["vb_v"]).values["vb_v"] == pytest.approx(1.0)


def test_notes_of_a_stepped_operating_point_pass(tmp_path):
    body = (
        "echo 'Note: Starting dynamic gmin stepping' >&2; echo 'Note: Dynamic gmin stepping completed' >&2; "
        "echo 'Note: Starting spice3 gmin stepping' >&2; echo 'Note: spice3 gmin stepping completed' >&2; "
        "echo 'Note: Starting source stepping' >&2; echo 'Note: source stepping completed' >&2; echo 'a_v = 1'"
    )
    run = ngspice.run_deck("* title\n.end\n", tmp_path / "run", ["a_v"], ngspice=fake(tmp_path, body))
    assert run.values == {"a_v": 1.0}
