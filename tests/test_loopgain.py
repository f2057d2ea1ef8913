import math
import os

import numpy as np
import pytest

import loopgain


def frequencies(start=1e3, stop=1e10, per_decade=40):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_crossover(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of two_pole, solved exactly."""
    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return crossing, margin


def injections(loop, ratio):
    """Tv and Ti seen with a source-to-load impedance ratio at the break point."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def loop_file(path, wrdata, frequency, loop, ratio=0.3, drop=None):
    tv, ti = injections(loop, ratio)
    columns = {"tv_re": tv.real, "tv_im": tv.imag, "ti_re": ti.real, "ti_im": ti.imag}
    if drop:
        del columns[drop]
    return wrdata(path, ["frequency", *columns], [frequency, *columns.values()])


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


GAIN, POLE1, POLE2 = 1000.0, 100e3, 150e6


# known answers

@pytest.mark.parametrize("ratio", [0.3, 4.0, "rc"])
def test_two_pole_loop(tmp_path, wrdata, run, read_figures, ratio):
    frequency = frequencies()
    if ratio == "rc":
        ratio = 2.0 / (1 + 1j * frequency / 50e6)
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2), ratio)
    result = run("loopgain.py", record)
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)

    crossing, margin = two_pole_crossover(GAIN, POLE1, POLE2)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.005)
    for name, spot in [("t20_db", 20e6), ("t60_db", 60e6)]:
        expected = 20 * math.log10(abs(two_pole(np.array(spot), GAIN, POLE1, POLE2)))
        assert values[name] == pytest.approx(expected, abs=0.05)


def test_margin_past_180_degrees_reads_negative():
    frequency = frequencies()
    s = 2j * math.pi * frequency
    loop = two_pole(frequency, 1e4, 1e5, 20e6) / (1 + s / (2 * math.pi * 40e6))
    values = loopgain.loop_figures(frequency, *injections(loop, 1.0))
    crossing = values["ugf_mhz"] * 1e6
    expected = 180 - math.degrees(sum(math.atan(crossing / pole) for pole in (1e5, 20e6, 40e6)))
    assert expected < 0
    assert values["pm_deg"] == pytest.approx(expected, abs=0.2)


def test_phase_anchored_above_an_ac_coupling_zero():
    frequency = frequencies(start=10.0)
    s = 2j * math.pi * frequency
    zero = 2 * math.pi * 1e3
    loop = two_pole(frequency, 1e5, 1e4, POLE2) * (s / zero) / (1 + s / zero)
    values = loopgain.loop_figures(frequency, *injections(loop, 1.0))
    crossing = values["ugf_mhz"] * 1e6
    expected = (180 + 90 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e4)
                                        + math.atan(crossing / POLE2)))
    assert values["pm_deg"] == pytest.approx(expected, abs=0.2)


def turning_loop(frequency, gain, pole, zero):
    """A pole below the sweep, then two all-pass sections that turn the phase by 360 deg at zero."""
    s = 2j * math.pi * frequency
    allpass = (1 - s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * zero))
    return gain / (1 + s / (2 * math.pi * pole)) * allpass ** 2


@pytest.mark.parametrize("zero", [9e6, 2e9])
def test_phase_turning_past_180_degrees_below_the_crossover(zero):
    # As the bandpass section's common-mode loop before its return pairs: T starts near -76 deg
    # at the lowest frequency, passes -180 deg with |T| far above 1 and comes round again. A
    # phase anchored where T next lies near the positive real axis read +90 deg for it.
    frequency = frequencies(start=1e5)
    gain, pole = 1e4, 20e3
    values = loopgain.loop_figures(frequency, *injections(turning_loop(frequency, gain, pole, zero), 1.0))
    crossing = pole * math.sqrt(gain ** 2 - 1)
    expected = 180 - math.degrees(math.atan(crossing / pole) + 4 * math.atan(crossing / zero))
    assert values["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert (expected < -200) == (zero < crossing)


def two_crossings(frequency, first_phase, second_phase):
    """|T| falls through 1 at 10 MHz, comes back over 1, and falls again at 100 MHz."""
    knots_hz = [1e3, 1e7, 2e7, 4e7, 1e8, 1e10]
    knots_db = [60, 0, -6, 6, 0, -60]
    magnitude_db = np.interp(np.log10(frequency), np.log10(knots_hz), knots_db)
    phase_deg = np.interp(np.log10(frequency), np.log10([2e7, 5e7]), [first_phase, second_phase])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("first_phase, second_phase, margin", [(-120, -150, 60), (-150, -120, 30)])
def test_first_of_two_crossings(tmp_path, wrdata, run, read_figures, first_phase, second_phase, margin):
    frequency = frequencies()
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_crossings(frequency, first_phase, second_phase))
    values = read_figures(run("loopgain.py", record).stdout)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["ugf_mhz"] == pytest.approx(10.0, rel=0.005)


def test_figures_option(tmp_path, wrdata, run, read_figures):
    frequency = frequencies(stop=10e6)
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, 1e3, 10e6))
    result = run("loopgain.py", record, "--figures", "pm_deg")
    assert result.returncode == 0, result.stderr
    assert list(read_figures(result.stdout)) == ["pm_deg"]
    assert run("loopgain.py", record, "--figures", "pm_deg,gain").returncode != 0


def test_default_file_in_signoff_dir(tmp_path, wrdata, run, read_figures):
    frequency = frequencies()
    loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2))
    result = run("loopgain.py", "--figures", "pm_deg", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert read_figures(result.stdout)["pm_deg"] == pytest.approx(two_pole_crossover(GAIN, POLE1, POLE2)[1], abs=0.2)


# refusals

def test_refuses_missing_file(tmp_path, run):
    assert refuses(run("loopgain.py", tmp_path / "none.dat"))


def test_refuses_missing_column(tmp_path, wrdata, run):
    frequency = frequencies()
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2),
                       drop="ti_im")
    assert refuses(run("loopgain.py", record))


def test_refuses_text_line(tmp_path, wrdata, run):
    frequency = frequencies()
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2))
    lines = record.read_text().splitlines()
    lines.insert(100, "Error: no such vector")
    record.write_text("\n".join(lines) + "\n")
    assert refuses(run("loopgain.py", record))


def test_refuses_frequencies_out_of_order(tmp_path, wrdata, run):
    frequency = frequencies()
    loop = two_pole(frequency, GAIN, POLE1, POLE2)
    order = np.arange(len(frequency))
    order[[50, 51]] = order[[51, 50]]
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency[order], loop[order])
    assert refuses(run("loopgain.py", record))


def test_refuses_no_crossing(tmp_path, wrdata, run):
    frequency = frequencies(stop=1e6)
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2))
    assert refuses(run("loopgain.py", record, "--figures", "pm_deg"))


def test_refuses_below_unity_at_lowest_frequency(tmp_path, wrdata, run):
    frequency = frequencies(start=200e6)
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, POLE1, POLE2))
    assert refuses(run("loopgain.py", record, "--figures", "pm_deg"))


def test_refuses_spot_frequency_outside_sweep(tmp_path, wrdata, run):
    frequency = frequencies(stop=10e6)
    record = loop_file(tmp_path / "loop.dat", wrdata, frequency, two_pole(frequency, GAIN, 1e3, 10e6))
    assert refuses(run("loopgain.py", record))
    assert refuses(run("loopgain.py", record, "--figures", "t20_db"))
