import math
import os

import numpy as np
import pytest

import tone

F0 = 20e6


def tone_record(path, wrdata, signals, periods=5, per_period=200, closed=True, f0=F0):
    """A linearized record of whole periods, each signal given as a function of time."""
    samples = periods * per_period + (1 if closed else 0)
    time = np.arange(samples) / (per_period * f0)
    columns = [time] + [function(time) for function in signals.values()]
    return wrdata(path, ["time", *signals], columns)


def sine(amplitude, harmonic=1, phase=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * math.pi * harmonic * F0 * time + phase)


def distorted(time):
    return sine(0.15, 1, 0.3, offset=0.9)(time) + sine(0.0015, 3, 1.1)(time)


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


# known answers

@pytest.mark.parametrize("closed", [True, False])
def test_hd3_of_one_percent_third(tmp_path, wrdata, run, read_figures, closed):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"v(out)": distorted}, closed=closed)
    result = run("tone.py", "hd3", record, "--f0", F0, "--signal", "v(out)")
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["fund_mvpp"] == pytest.approx(300.0, abs=0.1)


def test_hd3_ignores_second_harmonic_and_offset(tmp_path, wrdata):
    def signal(time):
        return distorted(time) + sine(0.03, 2, 0.7)(time) + 0.5
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": signal})
    values = tone.measure_hd3(record, F0, "out")
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_hd3_of_pure_tone_is_far_down(tmp_path, wrdata):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": sine(0.2)})
    assert tone.measure_hd3(record, F0, "out")["hd3_dbc"] < -120


def test_gain_of_one_half(tmp_path, wrdata, run, read_figures):
    signals = {"in": sine(0.2, phase=0.2), "out": sine(0.1, phase=-1.0, offset=0.9)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals)
    result = run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out")
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["gain_db"] == pytest.approx(-6.0206, abs=0.005)


def test_gain_with_columns_swapped(tmp_path, wrdata, run, read_figures):
    signals = {"in": sine(0.2), "out": sine(0.1)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals)
    result = run("tone.py", "gain", record, "--f0", F0, "--input", "out", "--output", "in")
    assert read_figures(result.stdout)["gain_db"] == pytest.approx(+6.0206, abs=0.005)


def test_gain_ignores_inversion(tmp_path, wrdata):
    signals = {"in": sine(0.2), "out": sine(-0.1)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals)
    assert tone.measure_gain(record, F0, "in", "out")["gain_db"] == pytest.approx(-6.0206, abs=0.005)


def test_long_record_passes_print_rounding(tmp_path, wrdata):
    signals = {"in": sine(0.2), "out": sine(0.1)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals, periods=40, per_period=250)
    assert tone.measure_gain(record, F0, "in", "out")["gain_db"] == pytest.approx(-6.0206, abs=0.005)


def test_default_files_in_signoff_dir(tmp_path, wrdata, run, read_figures):
    tone_record(tmp_path / "hd3.dat", wrdata, {"out": distorted})
    tone_record(tmp_path / "tone.dat", wrdata, {"in": sine(0.2), "out": sine(0.4)})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    hd3 = run("tone.py", "hd3", "--f0", F0, "--signal", "out", env=environment)
    gain = run("tone.py", "gain", "--f0", F0, "--input", "in", "--output", "out", env=environment)
    assert read_figures(hd3.stdout)["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert read_figures(gain.stdout)["gain_db"] == pytest.approx(6.0206, abs=0.005)


# refusals

def test_refuses_missing_file(tmp_path, run):
    assert refuses(run("tone.py", "hd3", tmp_path / "none.dat", "--f0", F0, "--signal", "out"))


def test_refuses_without_file_or_signoff_dir(run):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert refuses(run("tone.py", "hd3", "--f0", F0, "--signal", "out", env=environment))


def test_refuses_missing_column(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "tone.dat", wrdata, {"in": sine(0.2), "out": sine(0.1)})
    assert refuses(run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "outp"))
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "v(out)"))


def test_refuses_text_line(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": distorted})
    lines = record.read_text().splitlines()
    lines.insert(50, "Warning: timestep too small")
    record.write_text("\n".join(lines) + "\n")
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "out"))


def test_refuses_non_uniform_time(tmp_path, wrdata, run):
    samples = 5 * 200 + 1
    time = np.arange(samples) / (200 * F0)
    time[400] += 1e-3 * (time[1] - time[0])
    record = wrdata(tmp_path / "hd3.dat", ["time", "out"], [time, distorted(time)])
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "out"))


def test_refuses_non_integer_periods(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": distorted}, per_period=200)
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:-50]) + "\n")
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "out"))
    assert refuses(run("tone.py", "hd3", record, "--f0", 21e6, "--signal", "out"))


def test_refuses_single_period(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": distorted}, periods=1)
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "out"))


def test_samples_per_period_of_highest_harmonic(tmp_path, wrdata, run):
    signals = {"in": sine(0.2), "out": distorted}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals, per_period=40)
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "out"))
    assert run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out").returncode == 0


def test_refuses_zero_fundamental(tmp_path, wrdata, run):
    signals = {"in": lambda time: np.full_like(time, 0.9), "out": sine(0.1)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals)
    assert refuses(run("tone.py", "hd3", record, "--f0", F0, "--signal", "in"))
    assert refuses(run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out"))
    assert refuses(run("tone.py", "gain", record, "--f0", F0, "--input", "out", "--output", "in"))


def test_refuses_tone_at_other_frequency(tmp_path, wrdata):
    record = tone_record(tmp_path / "hd3.dat", wrdata, {"out": sine(0.2, harmonic=2)})
    with pytest.raises(tone.RecordError):
        tone.measure_hd3(record, F0, "out")


# windows

def stepped(before, after, at):
    return lambda time: np.where(time < at, before(time), after(time))


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_gain_window_picks_its_own_periods(tmp_path, wrdata, first, second):
    """Output gain changes after 4 periods; each window reads its own half, in either order."""
    split = 4 / F0
    signals = {"in": sine(0.1), "out": stepped(sine(first), sine(second), split)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals, periods=8)
    early = tone.measure_gain(record, F0, "in", "out", start=0, stop=split)
    late = tone.measure_gain(record, F0, "in", "out", start=split, stop=8 / F0)
    assert early["gain_db"] == pytest.approx(20 * math.log10(first / 0.1), abs=0.01)
    assert late["gain_db"] == pytest.approx(20 * math.log10(second / 0.1), abs=0.01)


def test_window_from_the_command_line(tmp_path, wrdata, run, read_figures):
    signals = {"in": sine(0.1), "out": stepped(sine(0.3), sine(0.05), 2 / F0)}
    record = tone_record(tmp_path / "tone.dat", wrdata, signals, periods=6)
    result = run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out",
                 "--start", 2 / F0, "--stop", 6 / F0)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["gain_db"] == pytest.approx(-6.0206, abs=0.01)


def test_refuses_window_outside_record(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "tone.dat", wrdata, {"in": sine(0.1), "out": sine(0.1)})
    result = run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out",
                 "--start", 1 / F0, "--stop", 9 / F0)
    assert refuses(result)


def test_refuses_window_of_broken_periods(tmp_path, wrdata, run):
    record = tone_record(tmp_path / "tone.dat", wrdata, {"in": sine(0.1), "out": sine(0.1)})
    result = run("tone.py", "gain", record, "--f0", F0, "--input", "in", "--output", "out",
                 "--start", 0.5 / F0, "--stop", 3 / F0)
    assert refuses(result)
