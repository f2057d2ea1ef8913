import math

import numpy as np
import pytest

import step

UP = 100e-9
DOWN = 400e-9
END = 700e-9


def gain_change(tau_up, ring_up, tau_down):
    """0.1 V, then 0.4 V from UP with a decaying overshoot, then 0.1 V from DOWN with none."""
    def signal(time):
        after_up = time - UP
        after_down = time - DOWN
        rising = 0.4 + 0.3 * ring_up * np.exp(-np.clip(after_up, 0, None) / tau_up)
        falling = 0.1 + 0.3 * np.exp(-np.clip(after_down, 0, None) / tau_down)
        return np.where(time < UP, 0.1, np.where(time < DOWN, rising, falling))
    return signal


def record(path, wrdata, signal, stop=END, step_time=25e-12):
    time = np.arange(round(stop / step_time) + 1) * step_time
    return wrdata(path, ["time", "vload"], [time, signal(time)])


def arguments(path, *extra):
    return ["step.py", path, "--signal", "vload", "--edges", f"{UP},{DOWN}", "--names", "up,down", *extra]


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def test_overshoot_and_settling(tmp_path, wrdata, run, read_figures):
    path = record(tmp_path / "gain_step.dat", wrdata, gain_change(20e-9, 0.1, 2e-9))
    result = run(*arguments(path))
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["overshoot_up_pct"] == pytest.approx(10.0, abs=0.01)
    assert values["settle_up_ns"] == pytest.approx(20 * math.log(10), abs=0.05)
    assert values["overshoot_down_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["settle_down_ns"] == pytest.approx(2 * math.log(100), abs=0.05)


def test_settling_scales_with_the_time_constant(tmp_path, wrdata):
    slow = record(tmp_path / "slow.dat", wrdata, gain_change(20e-9, 0.1, 2e-9))
    fast = record(tmp_path / "fast.dat", wrdata, gain_change(5e-9, 0.1, 2e-9))
    slow_ns = step.measure(slow, "vload", [UP, DOWN], ["up", "down"])["settle_up_ns"]
    fast_ns = step.measure(fast, "vload", [UP, DOWN], ["up", "down"])["settle_up_ns"]
    assert slow_ns / fast_ns == pytest.approx(4, abs=0.02)


def test_refuses_level_still_moving(tmp_path, wrdata, run):
    path = record(tmp_path / "gain_step.dat", wrdata, gain_change(150e-9, 0.3, 2e-9))
    assert refuses(run(*arguments(path)))


def test_refuses_edges_beyond_the_record(tmp_path, wrdata, run):
    path = record(tmp_path / "gain_step.dat", wrdata, gain_change(20e-9, 0.1, 2e-9), stop=380e-9)
    assert refuses(run(*arguments(path)))


def test_refuses_edges_out_of_order(tmp_path, wrdata, run):
    path = record(tmp_path / "gain_step.dat", wrdata, gain_change(20e-9, 0.1, 2e-9))
    result = run("step.py", path, "--signal", "vload", "--edges", f"{DOWN},{UP}", "--names", "up,down")
    assert refuses(result)


def test_refuses_no_step(tmp_path, wrdata, run):
    path = record(tmp_path / "gain_step.dat", wrdata, lambda time: np.full_like(time, 0.1))
    assert refuses(run(*arguments(path)))


def test_refuses_missing_column_and_file(tmp_path, wrdata, run):
    path = record(tmp_path / "gain_step.dat", wrdata, gain_change(20e-9, 0.1, 2e-9))
    assert refuses(run("step.py", path, "--signal", "vout", "--edges", f"{UP},{DOWN}", "--names", "up,down"))
    assert refuses(run(*arguments(tmp_path / "none.dat")))
