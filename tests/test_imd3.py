import math
import os

import numpy as np
import pytest

import tone

F1 = 19e6
F2 = 21e6
LOAD = 100.0


def record(path, wrdata, signal, length=1e-6, step=0.5e-9):
    time = np.arange(round(length / step) + 1) * step
    return wrdata(path, ["time", "vload"], [time, signal(time)])


def cosine(amplitude, frequency):
    return lambda time: amplitude * np.cos(2 * math.pi * frequency * time)


def two_tone(tone_amplitude, lower_product, upper_product, offset=0.0):
    """Tones at F1 and F2 and third-order products at 17 and 23 MHz, as peak volts."""
    parts = [cosine(tone_amplitude, F1), cosine(tone_amplitude, F2),
             cosine(lower_product, 2 * F1 - F2), cosine(upper_product, 2 * F2 - F1)]
    return lambda time: offset + sum(part(time) for part in parts)


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def imd3(path, *extra):
    return ["tone.py", "imd3", path, "--f1", F1, "--f2", F2, "--signal", "vload", "--load", LOAD, *extra]


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


# known answers

def test_products_50_db_down(tmp_path, wrdata, run, read_figures):
    product = 0.075 * 10 ** (-50 / 20)
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, product, product, offset=0.02))
    result = run(*imd3(path))
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["imd3_dbc"] == pytest.approx(-50.0, abs=0.5)
    assert values["tone_dbm"] == pytest.approx(dbm(0.075), abs=0.01)
    assert values["oip3_dbm"] == pytest.approx(dbm(0.075) + 25.0, abs=0.5)


def test_cubic_gives_its_intercept(tmp_path, wrdata):
    # y = x - k x^3 has its intercept at a tone amplitude of sqrt(4 / 3k)
    cubic = 2.0
    source = two_tone(0.04, 0.0, 0.0)
    path = record(tmp_path / "imd3.dat", wrdata, lambda time: source(time) - cubic * source(time) ** 3)
    values = tone.measure_two_tone(path, F1, F2, "vload", LOAD)
    assert values["oip3_dbm"] == pytest.approx(dbm(math.sqrt(4 / (3 * cubic))), abs=0.5)
    assert values["imd3_dbc"] == pytest.approx(20 * math.log10(0.75 * cubic * 0.04 ** 2), abs=0.5)


@pytest.mark.parametrize("lower, upper", [(1e-4, 0.0), (0.0, 1e-4), (1e-4, 1e-5)])
def test_worse_product_either_side(tmp_path, wrdata, lower, upper):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.1, lower, upper))
    values = tone.measure_two_tone(path, F1, F2, "vload", LOAD)
    assert values["imd3_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_tones_given_in_either_order(tmp_path, wrdata):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.1, 1e-4, 3e-4))
    forward = tone.measure_two_tone(path, F1, F2, "vload", LOAD)
    backward = tone.measure_two_tone(path, F2, F1, "vload", LOAD)
    assert forward == pytest.approx(backward)


def test_labels_name_the_setting(tmp_path, wrdata, run, read_figures):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    result = run(*imd3(path, "--label", "12"))
    assert set(read_figures(result.stdout)) == {"imd3_12_dbc", "oip3_12_dbm", "tone_12_dbm"}


def test_default_file_in_signoff_dir(tmp_path, wrdata, run, read_figures):
    record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("tone.py", "imd3", "--f1", F1, "--f2", F2, "--signal", "vload", "--load", LOAD,
                 env=environment)
    assert read_figures(result.stdout)["imd3_dbc"] == pytest.approx(-57.5, abs=0.01)


# slips that must show

def test_product_twice_as_large_reads_6_db_up(tmp_path, wrdata):
    single = record(tmp_path / "single.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    double = record(tmp_path / "double.dat", wrdata, two_tone(0.075, 2e-4, 2e-4))
    gap = (tone.measure_two_tone(double, F1, F2, "vload", LOAD)["imd3_dbc"]
           - tone.measure_two_tone(single, F1, F2, "vload", LOAD)["imd3_dbc"])
    assert gap == pytest.approx(20 * math.log10(2), abs=0.01)


def test_tones_twice_as_large_read_6_db_up(tmp_path, wrdata):
    single = record(tmp_path / "single.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    double = record(tmp_path / "double.dat", wrdata, two_tone(0.15, 1e-4, 1e-4))
    gap = (tone.measure_two_tone(double, F1, F2, "vload", LOAD)["tone_dbm"]
           - tone.measure_two_tone(single, F1, F2, "vload", LOAD)["tone_dbm"])
    assert gap == pytest.approx(20 * math.log10(2), abs=0.01)


def test_refuses_one_tone_at_half_amplitude(tmp_path, wrdata, run):
    def signal(time):
        return cosine(0.1, F1)(time) + cosine(0.05, F2)(time) + cosine(1e-4, 2 * F1 - F2)(time)
    assert refuses(run(*imd3(record(tmp_path / "imd3.dat", wrdata, signal))))


def test_refuses_tones_where_the_products_belong(tmp_path, wrdata, run):
    # tones at 17 and 23 MHz, small signals at 19 and 21 MHz
    def signal(time):
        return (cosine(0.1, 17e6)(time) + cosine(0.1, 23e6)(time)
                + cosine(1e-3, F1)(time) + cosine(1e-3, F2)(time))
    assert refuses(run(*imd3(record(tmp_path / "imd3.dat", wrdata, signal))))


def test_refuses_missing_tone(tmp_path, wrdata, run):
    path = record(tmp_path / "imd3.dat", wrdata, cosine(0.1, F1))
    assert refuses(run(*imd3(path)))


def test_refuses_record_of_broken_periods(tmp_path, wrdata, run):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4), length=0.9e-6)
    assert refuses(run(*imd3(path)))


def test_refuses_coarse_record(tmp_path, wrdata, run):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4), step=5e-9)
    assert refuses(run(*imd3(path)))


# broken records

def test_refuses_missing_file(tmp_path, run):
    assert refuses(run(*imd3(tmp_path / "none.dat")))


def test_refuses_garbled_line(tmp_path, wrdata, run):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    lines = path.read_text().splitlines()
    lines[700] = lines[700].split()[0]
    path.write_text("\n".join(lines) + "\n")
    assert refuses(run(*imd3(path)))


def test_refuses_empty_record(tmp_path, run):
    path = tmp_path / "imd3.dat"
    path.write_text(" time vload \n")
    assert refuses(run(*imd3(path)))


def test_refuses_equal_tones(tmp_path, wrdata, run):
    path = record(tmp_path / "imd3.dat", wrdata, two_tone(0.075, 1e-4, 1e-4))
    assert refuses(run("tone.py", "imd3", path, "--f1", F1, "--f2", F1, "--signal", "vload",
                       "--load", LOAD))
