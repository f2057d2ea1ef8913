import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
import zout

INCLUDE = ".include $ROOT/spice/pindra_analog.spice"


def sweep(start=1e6, stop=1e9, per_decade=100):
    return np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * per_decade)) + 1)


def series_rl(frequency, resistance=110.0, inductance=20e-9):
    return resistance + 2j * math.pi * frequency * inductance


def expected_loss(impedance):
    return -20 * math.log10(abs((impedance - 100) / (impedance + 100)))


def zout_file(path, wrdata, frequency, impedance, loss=None, drop=None):
    columns = {"zmag_ohm": np.abs(impedance), "zphase_deg": np.degrees(np.angle(impedance)),
               "return_loss_db": zout.return_loss_db(impedance) if loss is None else loss}
    if drop:
        del columns[drop]
    return wrdata(path, ["frequency", *columns], [frequency, *columns.values()])


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


# known answers

def test_series_resistance_and_inductance(tmp_path, wrdata, run, read_figures):
    frequency = sweep()
    record = zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency))
    result = run("zout.py", record)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["zout20_ohm", "return_loss20_db", "return_loss300_db", "return_loss_min_db"]
    assert figures["zout20_ohm"] == pytest.approx(abs(series_rl(20e6)), abs=0.01)
    assert figures["return_loss20_db"] == pytest.approx(expected_loss(series_rl(20e6)), abs=0.02)
    assert figures["return_loss300_db"] == pytest.approx(expected_loss(series_rl(300e6)), abs=0.05)
    assert figures["return_loss_min_db"] == pytest.approx(figures["return_loss300_db"], abs=1e-6)


def test_half_the_impedance_is_not_matched(tmp_path, wrdata, run, read_figures):
    frequency = sweep()
    record = zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency, 55.0, 10e-9))
    figures = read_figures(run("zout.py", record).stdout)
    assert figures["zout20_ohm"] == pytest.approx(abs(series_rl(20e6, 55.0, 10e-9)), abs=0.01)
    assert figures["return_loss20_db"] == pytest.approx(expected_loss(series_rl(20e6, 55.0, 10e-9)), abs=0.02)
    assert figures["return_loss20_db"] < 11


def test_spot_between_sweep_points():
    frequency = sweep(per_decade=7)
    assert not np.any(np.isclose(frequency, 20e6, rtol=1e-3))
    impedance = series_rl(frequency, 100.0, 0.0) * (frequency / 1e6) ** 0.01
    figures = zout.zout_figures(frequency, np.abs(impedance), np.degrees(np.angle(impedance)))
    assert figures["zout20_ohm"] == pytest.approx(100 * 20 ** 0.01, rel=1e-6)


def test_capacitive_and_inductive_alike():
    frequency = sweep()
    inductive = series_rl(frequency, 100.0, 20e-9)
    capacitive = np.conj(inductive)
    figures = [zout.zout_figures(frequency, np.abs(z), np.degrees(np.angle(z))) for z in (inductive, capacitive)]
    assert figures[0] == pytest.approx(figures[1])


# worst over 1 to 300 MHz, from either end, ignoring what lies outside

def dip(frequency, centre):
    """100 ohm with a narrow rise to 150 ohm at centre, a point of the sweep."""
    return 100 + 50 * np.exp(-np.log(frequency / centre) ** 2 / 0.01)


@pytest.mark.parametrize("centre", [10 ** 6.48, 10 ** 8.18])
def test_worst_finds_the_dip(centre):
    frequency = sweep()
    figures = zout.zout_figures(frequency, dip(frequency, centre), np.zeros_like(frequency))
    assert figures["return_loss_min_db"] == pytest.approx(expected_loss(150), abs=0.05)


def test_worst_falls_at_both_band_edges_in_turn():
    frequency = sweep()
    falling = 100 + 40 * (1e6 / frequency)
    rising = 100 + 40 * (frequency / 1e9)
    low = zout.zout_figures(frequency, falling, np.zeros_like(frequency))["return_loss_min_db"]
    high = zout.zout_figures(frequency, rising, np.zeros_like(frequency))["return_loss_min_db"]
    assert low == pytest.approx(expected_loss(140), abs=0.01)
    assert high == pytest.approx(expected_loss(100 + 40 * 0.3), abs=0.02)


def test_outside_the_band_is_ignored():
    frequency = sweep()
    figures = zout.zout_figures(frequency, dip(frequency, 600e6), np.zeros_like(frequency))
    assert figures["return_loss_min_db"] > 30


# refusals

def test_missing_file(tmp_path, run):
    assert refuses(run("zout.py", tmp_path / "zout.dat"))


def test_no_file_and_no_run_folder(run):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert refuses(run("zout.py", env=environment))


def test_reads_the_run_folder(tmp_path, wrdata, run, read_figures):
    frequency = sweep()
    zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency))
    result = run("zout.py", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert read_figures(result.stdout)["zout20_ohm"] == pytest.approx(abs(series_rl(20e6)), abs=0.01)


@pytest.mark.parametrize("column", zout.COLUMNS)
def test_missing_column(tmp_path, wrdata, run, column):
    frequency = sweep()
    assert refuses(run("zout.py", zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency),
                                             drop=column)))


def test_garbled_row(tmp_path, wrdata, run):
    frequency = sweep()
    record = zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency))
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e+", "x+", 1)
    record.write_text("\n".join(lines) + "\n")
    assert refuses(run("zout.py", record))


def test_return_loss_column_against_another_reference(tmp_path, wrdata, run):
    frequency = sweep()
    impedance = series_rl(frequency)
    record = zout_file(tmp_path / "zout.dat", wrdata, frequency, impedance,
                       loss=zout.return_loss_db(impedance, reference=50.0))
    assert refuses(run("zout.py", record))


@pytest.mark.parametrize("start, stop", [(2e6, 1e9), (1e6, 250e6)])
def test_sweep_short_of_the_band(tmp_path, wrdata, run, start, stop):
    frequency = sweep(start, stop)
    assert refuses(run("zout.py", zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency))))


def test_frequencies_out_of_order(tmp_path, wrdata, run):
    frequency = sweep()
    frequency[10], frequency[11] = frequency[11], frequency[10]
    assert refuses(run("zout.py", zout_file(tmp_path / "zout.dat", wrdata, frequency, series_rl(frequency))))


# the deck itself, on pins of known impedance

def run_deck(tmp_path, replace=()):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / "zout.sp").read_text()
    assert INCLUDE in text, "zout.sp no longer includes pindra_analog.spice as this test expects"
    text = text.replace(INCLUDE, f".param vdd=1.8\n.include {CASES / 'zout_standin.spice'}")
    for old, new in replace:
        assert old in text, f"zout.sp: no line {old!r}"
        text = text.replace(old, new)
    (tmp_path / "zout.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "zout.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, columns = zout.read_sweep(tmp_path / "zout.dat")
    return zout.zout_figures(frequency, columns["zmag_ohm"], columns["zphase_deg"], columns["return_loss_db"])


def test_deck_reads_the_known_pins(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["zout20_ohm"] == pytest.approx(abs(series_rl(20e6)), abs=0.01)
    assert figures["return_loss20_db"] == pytest.approx(expected_loss(series_rl(20e6)), abs=0.02)
    assert figures["return_loss300_db"] == pytest.approx(expected_loss(series_rl(300e6)), abs=0.05)


def test_deck_with_the_test_current_turned_round(tmp_path):
    figures = run_deck(tmp_path, [("iport loadn loadp dc 0 ac 1", "iport loadp loadn dc 0 ac 1")])
    assert abs(figures["return_loss20_db"] - expected_loss(series_rl(20e6))) > 10


def test_deck_with_a_load_left_on(tmp_path):
    figures = run_deck(tmp_path, [("iport loadn loadp dc 0 ac 1", "iport loadn loadp dc 0 ac 1\nrl loadp loadn 100")])
    assert figures["zout20_ohm"] < 60
