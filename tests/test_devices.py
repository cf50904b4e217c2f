import math
import shutil
import threading
import time
from dataclasses import astuple
from pathlib import Path

import numpy as np
import pytest

from waitcalsizer import devices
from waitcalsizer.devices import DeviceError, MismatchError, TableError, TableRangeError

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "gmid"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
MOS_FILES = ("sg13g2_moshv_mod_mismatch.lib", "sg13g2_moshv_mismatch.lib")
MIM_FILE = "capacitors_mod_mismatch.lib"

# measured sigma over the Pelgrom sigma; 200 samples give about 5 % of scatter, a factor of 2 falls far outside
AGREEMENT = (0.8, 1.25)


def agrees(ratio: float) -> bool:
    return AGREEMENT[0] <= ratio <= AGREEMENT[1]


def _fixture_copy(tmp_path, device=NMOS) -> Path:
    path = tmp_path / f"{device}.csv"
    shutil.copyfile(FIXTURES / f"{device}.csv", path)
    return path


def _synthetic(tmp_path, gm_id_values) -> Path:
    """A table at L = 1 um with the given gm/ID at VGS 0, 0.1, 0.2 ... V and the other columns set from VGS."""
    lines = [f"{devices.GENERATOR} test", ",".join(devices.COLUMNS)]
    for index, gm_id in enumerate(gm_id_values):
        vgs = 0.1 * index
        lines.append(f"1,{vgs:g},{1 + index},{gm_id},{1 + index},{100 - index},{2 + vgs:g},{1 + vgs:g}")
    path = tmp_path / f"{NMOS}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# FIXTURE

def test_fixture_loads():
    tables = devices.load_tables(FIXTURES)
    assert sorted(tables) == [NMOS, PMOS]
    for table in tables.values():
        assert table.lengths_um == devices.FIXTURE_LENGTHS_UM
        for curve in table.curves:
            low, high = curve.gm_id_range
            assert 0.3 < low < 1.0 and 20.0 < high < 35.0


def test_fixture_names_its_generator():
    for device in (NMOS, PMOS):
        first = (FIXTURES / f"{device}.csv").read_text().splitlines()[0]
        assert first == f"{devices.GENERATOR} python -m waitcalsizer.devices fixture --out tests/fixtures/gmid"


def test_swept_lengths_come_from_the_kit():
    assert devices.lengths(NMOS) == (0.45, 1.0, 2.0, 5.0, 10.0)
    assert devices.lengths(PMOS) == (0.4, 1.0, 2.0, 5.0, 10.0)


# LOOKUP

def test_lookup_halfway_between_two_rows():
    # fixture rows of the NMOS at L = 1 um, VGS 0.7 and 0.8 V:
    #   gm/ID 13.6852 and 9.076703 /V, ID/W 0.6652571 and 2.020816 uA/um, gm/gds 132.6869 and 123.1196,
    #   Cgg/W 2.330779 and 2.609599 fF/um, ft 0.6216695 and 1.118668 GHz
    # halfway, gm/ID = (13.6852 + 9.076703) / 2 = 11.3809515 /V, and each value is the mean of the two rows
    point = devices.load_table(FIXTURES / f"{NMOS}.csv").lookup(11.3809515, 1.0)
    assert point.vgs_v == pytest.approx(0.75, rel=1e-9)
    assert point.id_w_ua_per_um == pytest.approx(1.34303655, rel=1e-9)
    assert point.gm_gds == pytest.approx(127.90325, rel=1e-9)
    assert point.cgg_w_ff_per_um == pytest.approx(2.470189, rel=1e-9)
    assert point.ft_ghz == pytest.approx(0.87016875, rel=1e-9)


def test_lookup_on_a_row_returns_the_row():
    point = devices.load_table(FIXTURES / f"{NMOS}.csv").lookup(13.6852, 1.0)
    assert astuple(point) == pytest.approx((0.7, 0.6652571, 132.6869, 2.330779, 0.6216695), rel=1e-12)


@pytest.mark.parametrize("length, share", [(1.5, 0.5), (1.25, 0.25), (1.75, 0.75)])
def test_lookup_between_lengths_is_linear_in_length(length, share):
    table = devices.load_table(FIXTURES / f"{NMOS}.csv")
    short, long = astuple(table.lookup(12.0, 1.0)), astuple(table.lookup(12.0, 2.0))
    expected = [a + share * (b - a) for a, b in zip(short, long)]
    assert astuple(table.lookup(12.0, length)) == pytest.approx(expected, rel=1e-12)


def test_lookup_at_the_edges_of_gm_id():
    table = devices.load_table(FIXTURES / f"{NMOS}.csv")
    low, high = table.curves[0].gm_id_range
    table.lookup(high, 1.0)
    table.lookup(low, 1.0)
    with pytest.raises(TableRangeError, match=r"sg13_hv_nmos: gm/ID .* outside the table at L = 1 um"):
        table.lookup(high * (1 + 1e-6), 1.0)
    with pytest.raises(TableRangeError, match="outside the table"):
        table.lookup(low * (1 - 1e-6), 1.0)


def test_lookup_at_the_edges_of_length():
    table = devices.load_table(FIXTURES / f"{PMOS}.csv")
    table.lookup(10.0, 1.0)
    table.lookup(10.0, 2.0)
    with pytest.raises(TableRangeError, match=r"sg13_hv_pmos: L = 0.999 um is outside the table \(1 to 2 um"):
        table.lookup(10.0, 0.999)
    with pytest.raises(TableRangeError, match=r"L = 2.001 um is outside the table"):
        table.lookup(10.0, 2.001)


def test_lookup_between_lengths_needs_both_lengths():
    table = devices.load_table(FIXTURES / f"{NMOS}.csv")
    peak_short, peak_long = table.curves[0].gm_id_range[1], table.curves[1].gm_id_range[1]
    assert peak_short > peak_long
    between = (peak_short + peak_long) / 2
    table.lookup(between, 1.0)
    with pytest.raises(TableRangeError, match="L = 2 um"):
        table.lookup(between, 1.5)


@pytest.mark.parametrize(
    "values, peak_vgs",
    [([25.0, 20.0, 10.0, 5.0], 0.0), ([20.0, 25.0, 10.0, 5.0], 0.1), ([10.0, 20.0, 25.0, 5.0], 0.2)],
)
def test_branch_starts_at_the_greatest_gm_id(tmp_path, values, peak_vgs):
    curve = devices.load_table(_synthetic(tmp_path, values)).curves[0]
    assert curve.gm_id_range == (5.0, 25.0)
    assert curve.at(25.0).vgs_v == pytest.approx(peak_vgs)


# GARBLED TABLES

GARBLES = {
    "no generator line": (lambda text: text.split("\n", 1)[1], "does not name its generator"),
    "renamed column": (lambda text: text.replace("gm_gds", "gm_over_gds"), "expected the header"),
    "word for a number": (lambda text: text.replace("\n1,0.7,", "\n1,zero point seven,", 1), "unparsed line"),
    "short row": (lambda text: text.replace(",0.6216695\n", "\n", 1), "unparsed line"),
    "not a number": (lambda text: text.replace("13.6852", "nan", 1), "unparsed line"),
    "empty field": (lambda text: text.replace("13.6852", "", 1), "unparsed line"),
    "negative value": (lambda text: text.replace("132.6869", "-132.6869", 1), "not positive"),
    "falling VGS": (lambda text: text.replace("\n1,0.8,", "\n1,0.65,", 1), "VGS rising"),
    "second gm/ID peak": (lambda text: text.replace("6.65227", "9.5", 1), "does not fall steadily"),
    "header only": (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "no rows"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_table_fails(tmp_path, case):
    garble, message = GARBLES[case]
    path = _fixture_copy(tmp_path)
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    with pytest.raises(TableError, match=message):
        devices.load_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot be read"):
        devices.load_table(tmp_path / f"{NMOS}.csv")
    with pytest.raises(TableError, match="cannot be read"):
        devices.load_tables(tmp_path)


def test_table_of_an_unknown_device_fails(tmp_path):
    path = tmp_path / "nokit_nmos.csv"
    shutil.copyfile(FIXTURES / f"{NMOS}.csv", path)
    with pytest.raises(TableError, match="names no known device"):
        devices.load_table(path)


# SWEEP OUTPUT

def _sweep_text(points=3, step=0.1):
    header = "v-sweep " + " ".join(f"@n.xm1.n{NMOS}[{name}]" for name in devices.QUANTITIES)
    rows = [f"{index * step:.7e} 1e-6 2e-5 1e-7 1e-14" for index in range(points)]
    return "\n".join([header, *rows]) + "\n"


def test_sweep_output_parses():
    table = devices.read_sweep(_sweep_text(), NMOS, 0.2, 0.1, "case")
    assert table.shape == (3, 5)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (_sweep_text().replace("[gm]", "[gmm]"), "unparsed header"),
        (_sweep_text().replace("2e-5", "2e-5x", 1), "unparsed line"),
        (_sweep_text().replace(" 1e-14\n", "\n", 1), "unparsed line"),
        (_sweep_text(points=2), "2 points, expected 3"),
        (_sweep_text(points=4), "4 points, expected 3"),
        (_sweep_text(step=0.09), "not 0 to 0.2 V"),
        (_sweep_text().replace(" 1e-6 ", " 0 ", 1), "zero"),
    ],
)
def test_garbled_sweep_output_fails(text, message):
    with pytest.raises(DeviceError, match=message):
        devices.read_sweep(text, NMOS, 0.2, 0.1, "case")


# PELGROM TERMS

def _models_copy(tmp_path) -> Path:
    for name in (*MOS_FILES, MIM_FILE):
        shutil.copyfile(devices.models_dir() / name, tmp_path / name)
    return tmp_path


def test_pelgrom_terms_from_the_kit():
    nmos, pmos, mim = devices.mos_mismatch(NMOS), devices.mos_mismatch(PMOS), devices.mim_mismatch()
    assert (nmos.avt_mv_um, nmos.abeta_pct_um) == pytest.approx((7.0, 0.5))
    assert (pmos.avt_mv_um, pmos.abeta_pct_um) == pytest.approx((4.5, 0.4))
    assert mim.ac_pct_um == pytest.approx(1.0)
    assert nmos.source == "sg13g2_moshv_mismatch.lib: sg13g2_hv_nmos_delvto_mm, sg13g2_hv_nmos_factuo_mm"
    assert pmos.source == "sg13g2_moshv_mismatch.lib: sg13g2_hv_pmos_delvto_mm, sg13g2_hv_pmos_factuo_mm"
    assert mim.source == "capacitors_mod_mismatch.lib: cap_carea_mm"


def test_pair_sigma_from_the_terms():
    # sqrt(2) * 7 mV um / sqrt(2 um * 2 um) = 4.9497 mV, and sqrt(2) * 1 % um / 4 um = 0.35355 %
    assert devices.MosMismatch(NMOS, 7.0, 0.5, "").pair_sigma_vth_mv(2.0, 2.0) == pytest.approx(4.94975, rel=1e-5)
    assert devices.MimMismatch(1.0, "").pair_sigma_pct(4.0, 4.0) == pytest.approx(0.353553, rel=1e-5)


def test_pelgrom_follows_the_library(tmp_path):
    folder = _models_copy(tmp_path)
    path = folder / "sg13g2_moshv_mismatch.lib"
    path.write_text(path.read_text().replace("sg13g2_hv_pmos_delvto_mm  = 0.0045", "sg13g2_hv_pmos_delvto_mm  = 0.009"))
    assert devices.mos_mismatch(PMOS, folder).avt_mv_um == pytest.approx(9.0)
    assert devices.mos_mismatch(NMOS, folder).avt_mv_um == pytest.approx(7.0)


@pytest.mark.parametrize("name", [*MOS_FILES, MIM_FILE])
def test_pelgrom_missing_file_fails(tmp_path, name):
    folder = _models_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MismatchError, match=f"{name}: cannot be read"):
        devices.mos_mismatch(NMOS, folder) if name in MOS_FILES else devices.mim_mismatch(folder)


PARAMETERS, MODELS = MOS_FILES[1], MOS_FILES[0]
MOS_GARBLES = {
    "value not a number": (PARAMETERS, "= 0.007", "= 0.0o7", "is not a positive number"),
    "value zero": (PARAMETERS, "= 0.007", "= 0", "is not a positive number"),
    "parameter missing": (PARAMETERS, "sg13g2_hv_nmos_factuo_mm", "sg13g2_hv_nmos_factuo", "not found"),
    "area in m2": (MODELS, "delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(m*l*w)", "is not agauss"),
    "subcircuit renamed": (MODELS, ".subckt sg13_hv_nmos ", ".subckt nokit_nmos ", "not found"),
}


@pytest.mark.parametrize("case", sorted(MOS_GARBLES))
def test_pelgrom_garbled_mos_library_fails(tmp_path, case):
    name, old, new, message = MOS_GARBLES[case]
    folder = _models_copy(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(MismatchError, match=message):
        devices.mos_mismatch(NMOS, folder)


def test_pelgrom_one_changed_device_line_fails(tmp_path):
    folder = _models_copy(tmp_path)
    path = folder / "sg13g2_moshv_mod_mismatch.lib"
    text = path.read_text()
    # only the last NMOS device line gets another divisor
    head, _, tail = text.partition(".subckt sg13_hv_pmos")
    cut = head.rindex("delvto_mm/sqrt(m*l*w*1e12)")
    path.write_text(head[:cut] + "delvto_mm/sqrt(l*w*1e12)" + head[cut + 26 :] + ".subckt sg13_hv_pmos" + tail)
    with pytest.raises(MismatchError, match="on every device line"):
        devices.mos_mismatch(NMOS, folder)
    devices.mos_mismatch(PMOS, folder)


MIM_GARBLES = {
    "spread not a number": ("agauss(1, 0.01,", "agauss(1, 0.0l,", "no single agauss"),
    "spread zero": ("agauss(1, 0.01,", "agauss(1, 0,", "expected a positive number"),
    "scale without area": ("/sqrt(l*w*1e12))'", "/sqrt(l*w))'", "is not scaled"),
    "subcircuit renamed": (".subckt cap_cmim ", ".subckt nokit_cmim ", "not found"),
}


@pytest.mark.parametrize("case", sorted(MIM_GARBLES))
def test_pelgrom_garbled_mim_library_fails(tmp_path, case):
    old, new, message = MIM_GARBLES[case]
    folder = _models_copy(tmp_path)
    text = (folder / MIM_FILE).read_text()
    block_start = text.index(".subckt cap_cmim ")
    block_end = text.index(".ends cap_cmim")
    assert old in text[block_start:block_end]
    block = text[block_start:block_end].replace(old, new)
    (folder / MIM_FILE).write_text(text[:block_start] + block + text[block_end:])
    with pytest.raises(MismatchError, match=message):
        devices.mim_mismatch(folder)


# MONTE CARLO OUTPUT

def _pair_text(samples, skip=None, extra=""):
    lines = ["Note: Simulation executed from .control section"]
    for index in range(samples):
        if index != skip:
            lines += [f"dvth_{index} = {1e-3 * (index - 1):.6e}", f"offset_{index} = {2e-3 * (index - 1):.6e}"]
    return "\n".join(lines) + "\n" + extra


def test_pair_output_parses():
    pairs = devices.read_pairs(_pair_text(3), "dvth", "offset", 3, "case", scale=1e3)
    assert pairs.first == pytest.approx((-1.0, 0.0, 1.0))
    assert pairs.sigma_first == pytest.approx(1.0)
    assert pairs.sigma_second == pytest.approx(2.0)


@pytest.mark.parametrize(
    "text, message",
    [
        (_pair_text(3, skip=1), "dvth_1 is missing"),
        (_pair_text(3, extra="dvth_2 = 1e-3\n"), "dvth_2 is printed 2 times"),
        (_pair_text(3).replace("offset_1 = 0.000000e+00", "offset_1 = 0.0.0"), "offset_1 is not a number"),
        (_pair_text(3).replace("offset_1 = 0.000000e+00", "offset_1 = nan"), "offset_1 is not a number"),
        (_pair_text(3, extra="dvth_3 = 1e-3\n"), "unparsed line 'dvth_3 = 1e-3'"),
        (_pair_text(3, extra="offset_2 is undefined\n"), "unparsed line"),
        ("", "dvth_0 is missing"),
    ],
)
def test_garbled_pair_output_fails(text, message):
    with pytest.raises(DeviceError, match=message):
        devices.read_pairs(text, "dvth", "offset", 3, "case")


def test_agreement_limits():
    assert agrees(AGREEMENT[0]) and agrees(AGREEMENT[1]) and agrees(1.0)
    assert not agrees(AGREEMENT[0] - 1e-6) and not agrees(AGREEMENT[1] + 1e-6)
    for ratio in (0.5, 2.0, 2.0**-0.5, 2.0**0.5):
        assert not agrees(ratio)


# NGSPICE RUNS

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_pair_monte_carlo_agrees_with_the_library(tmp_path, device):
    pairs = devices.pair_mismatch(device, tmp_path, width_um=2.0, length_um=2.0, current_ua=1.0)
    expected = devices.mos_mismatch(device).pair_sigma_vth_mv(2.0, 2.0)
    print(f"{device}: sigma dVth {pairs.sigma_first:.3f} mV, offset {pairs.sigma_second:.3f} mV")
    print(f"{device}: Pelgrom {expected:.3f} mV")
    assert pairs.samples == devices.MC_SAMPLES
    assert agrees(pairs.sigma_first / expected)
    assert agrees(pairs.sigma_second / expected)


def test_mim_monte_carlo_agrees_with_the_library(tmp_path):
    sigma = devices.mim_sigma_pct(devices.mim_pairs(tmp_path, width_um=4.0, length_um=4.0))
    expected = devices.mim_mismatch().pair_sigma_pct(4.0, 4.0)
    print(f"cap_cmim: sigma dC/C {sigma:.4f} %, Pelgrom {expected:.4f} %")
    assert agrees(sigma / expected)


def test_monte_carlo_repeats_with_its_seed(tmp_path):
    first = devices.pair_mismatch(NMOS, tmp_path / "first", samples=10, seed=5)
    again = devices.pair_mismatch(NMOS, tmp_path / "again", samples=10, seed=5)
    other = devices.pair_mismatch(NMOS, tmp_path / "other", samples=10, seed=6)
    assert first.first == again.first
    assert first.first != other.first


def test_sweep_reproduces_the_fixture(tmp_path):
    rows = devices.sweep(NMOS, 1.0, tmp_path, step=devices.FIXTURE_STEP_V)
    fixture = np.loadtxt(FIXTURES / f"{NMOS}.csv", delimiter=",", comments="#", skiprows=3)
    expected = fixture[fixture[:, 0] == 1.0]
    assert rows.shape == expected.shape
    assert rows == pytest.approx(expected, rel=1e-6, abs=1e-12)
    # the run's copy is the kit's own, with one thread asked for at its end
    copied = (tmp_path / ".spiceinit").read_text()
    assert copied.startswith(devices.kit.spiceinit().read_text())
    assert copied.endswith("\nset num_threads=1\n")


def test_gmid_command_writes_both_tables(tmp_path, capsys):
    assert devices.main(["gmid", "--out", str(tmp_path)]) == 0
    tables = devices.load_tables(tmp_path)
    assert tables[NMOS].lengths_um == devices.lengths(NMOS)
    assert tables[PMOS].lengths_um == devices.lengths(PMOS)
    first = (tmp_path / f"{PMOS}.csv").read_text().splitlines()[0]
    assert first == f"{devices.GENERATOR} python -m waitcalsizer.devices gmid --out {tmp_path}"
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == sorted(
        f"{device}_l{length:g}u" for device in (NMOS, PMOS) for length in devices.lengths(device)
    )
    assert "sg13_hv_nmos L = 0.45 um: gm/ID" in capsys.readouterr().out


def test_failed_run_names_its_deck(tmp_path, monkeypatch, capsys):
    original = devices.sweep_deck

    def broken(device, *arguments):
        deck = original(device, *arguments)
        return deck.replace(f"{device} w=", "nokit_nmos w=") if device == PMOS else deck

    monkeypatch.setattr(devices, "sweep_deck", broken)
    assert devices.main(["gmid", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "sg13_hv_pmos_l0.4u.cir: ngspice exited with 1" in error
    assert "5 of 10 runs failed" in error
    assert not (tmp_path / f"{NMOS}.csv").exists()


def test_run_that_reports_an_error_fails(tmp_path):
    deck = "* probe of a missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(DeviceError, match=r"probe.cir: ngspice wrote to stderr: .*vector b is not available"):
        devices.run_deck(deck, tmp_path, "probe.cir")


def test_run_with_an_unknown_quantity_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "QUANTITIES", ("ids", "gm", "gds", "cggx"))
    with pytest.raises(DeviceError, match=r"sg13_hv_nmos_l1u.cir: ngspice .*cggx"):
        devices.sweep(NMOS, 1.0, tmp_path, step=0.5)


def test_run_that_writes_no_table_fails(tmp_path, monkeypatch):
    original = devices.sweep_deck
    monkeypatch.setattr(devices, "sweep_deck", lambda *arguments: original(*arguments).replace("wrdata", "echo"))
    with pytest.raises(DeviceError, match="sg13_hv_nmos_l1u.cir: ngspice wrote no sweep table"):
        devices.sweep(NMOS, 1.0, tmp_path, step=0.5)


def test_run_that_prints_nothing_fails(tmp_path):
    deck = "* probe that prints nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    devices.run_deck(deck, tmp_path / "quiet", "quiet.cir")
    with pytest.raises(DeviceError, match="dvth_0 is missing"):
        devices.read_pairs((tmp_path / "quiet" / "ngspice.log").read_text(), "dvth", "offset", 2, "quiet.cir")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="ngspice is not found on PATH"):
        devices.run_deck("* nothing\n.end\n", tmp_path / "run", "nothing.cir")


# PARALLEL RUNS

def test_parallel_runs_at_most_two_at_a_time():
    lock, active, most = threading.Lock(), [0], [0]

    def job():
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.02)
        with lock:
            active[0] -= 1
        return True

    assert devices.run_parallel([job] * 8) == [True] * 8
    assert most[0] <= devices.PARALLEL_RUNS == 2


def test_parallel_failure_fails_the_whole(tmp_path):
    done = []

    def good():
        done.append(1)

    def bad():
        raise DeviceError("deck_b.cir: ngspice exited with 1")

    with pytest.raises(DeviceError, match=r"1 of 3 runs failed: deck_b.cir"):
        devices.run_parallel([good, bad, good])
    assert len(done) == 2


def test_pelgrom_command(capsys):
    assert devices.main(["pelgrom"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "sg13_hv_nmos_avt_mv_um = 7" in lines
    assert "sg13_hv_pmos_avt_mv_um = 4.5" in lines
    assert "cap_cmim_ac_pct_um = 1" in lines
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
