import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import bpf_response  # noqa: E402
import bpf_tune  # noqa: E402


# bank model: f0 falls as 1/C with C = 0.745 + 0.01 code, in units of the nominal C

def bank_f0_mhz(code, scale):
    return 20.0 * scale / (0.745 + 0.01 * code)


def counting(scale, f0=bank_f0_mhz):
    calls = []

    def measure(code):
        calls.append(code)
        return {"bpf_f0_mhz": f0(code, scale), "bpf_q": 2.0 + code / 1000, "bpf_gain_db": -code / 100,
                "bpf_load_gain_db": -6.0}
    return measure, calls


def expected_code(scale):
    codes = np.arange(64)
    return int(np.argmin(np.abs(bank_f0_mhz(codes, scale) - 20.0)))


@pytest.mark.parametrize("scale", [1.045, 1.0405, 0.80, 1.30, 1.0, 1.1234])
def test_search_finds_nearest_code(scale):
    measure, calls = counting(scale)
    code, figures, order = bpf_tune.search(measure)
    assert code == expected_code(scale)
    assert figures["bpf_q"] == pytest.approx(2.0 + code / 1000)
    assert len(calls) == len(set(calls)) == len(order)
    assert len(calls) <= 12


def test_search_known_code_30():
    # 0.745 + 0.30 = 1.045: exactly 20 MHz at code 30
    code, figures, _ = bpf_tune.search(counting(1.045)[0])
    assert code == 30
    assert figures["bpf_f0_mhz"] == pytest.approx(20.0)


def test_search_picks_nearer_neighbour_both_orders():
    # code 40 above 20 MHz, code 41 below; the nearer one wins in either order
    def f0_below_nearer(code, _):
        return 20.0 + (40.5 - code) * 0.1 + 0.048
    def f0_above_nearer(code, _):
        return 20.0 + (40.5 - code) * 0.1 - 0.048
    assert bpf_tune.search(counting(1, f0_below_nearer)[0])[0] == 41
    assert bpf_tune.search(counting(1, f0_above_nearer)[0])[0] == 40


def test_search_ends_of_range():
    code, _, _ = bpf_tune.search(counting(2.0)[0])
    assert code == 63
    assert bpf_tune.tune_figures(code, {"bpf_f0_mhz": 23.0, "bpf_q": 2, "bpf_gain_db": 0})["bpf_code_margin"] == 0
    code, _, _ = bpf_tune.search(counting(0.5)[0])
    assert code == 0


def test_search_refuses_rising_f0():
    # code 22 reads above code 21, where the search ends
    def rising_near_22(code, scale):
        f0 = bank_f0_mhz(code, scale)
        return f0 + 0.3 if code == 22 else f0
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.search(counting(0.965, rising_near_22)[0])


def test_tune_figures():
    figures = bpf_tune.tune_figures(50, {"bpf_f0_mhz": 19.4, "bpf_q": 1.9, "bpf_gain_db": -0.2})
    assert figures["bpf_code"] == 50
    assert figures["bpf_code_margin"] == 13
    assert figures["bpf_f0_error_pct"] == pytest.approx(3.0)
    figures = bpf_tune.tune_figures(9, {"bpf_f0_mhz": 20.6, "bpf_q": 1.9, "bpf_gain_db": -0.2})
    assert figures["bpf_code_margin"] == 9
    assert figures["bpf_f0_error_pct"] == pytest.approx(3.0)


def test_fill_sets_code_and_includes():
    template = "Title\n.include $ROOT/spice/x.spice\n.param code = 32\nv1 a 0 {code}\n"
    deck = bpf_tune.fill(template, "/h.sp", "/n.spice", 7)
    lines = deck.splitlines()
    assert lines[0] == "Title"
    assert lines[1:3] == [".include /h.sp", ".include /n.spice"]
    assert ".param code = 7" in lines
    assert "$ROOT" not in deck
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.fill("Title\nv1 a 0 1\n", "/h.sp", "/n.spice", 7)


def test_fill_uses_the_ac_bench():
    deck = bpf_tune.fill(bpf_tune.DECK.read_text(), "/h.sp", "/n.spice", 45)
    assert ".param code = 45" in deck.splitlines()


# synthetic response records

def biquad(frequency, f0, q, gain):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return -gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def write_record(path, wrdata, f0=20e6, q=2.0, gain=1.0, load_factor=0.5, start=1e6, stop=1e9):
    frequency = np.logspace(math.log10(start), math.log10(stop), 1501)
    out = biquad(frequency, f0, q, gain)
    load = load_factor * out
    return wrdata(path, ["frequency", "hout_re", "hout_im", "hload_re", "hload_im"],
                  [frequency, out.real, out.imag, load.real, load.imag])


def test_response_known_answer(tmp_path, wrdata):
    figures = bpf_response.figures_of(write_record(tmp_path / "bpf.dat", wrdata))
    assert figures["bpf_f0_mhz"] == pytest.approx(20.0, rel=2e-4)
    assert figures["bpf_q"] == pytest.approx(2.0, rel=2e-3)
    assert figures["bpf_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["bpf_load_gain_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_response_catches_factor_two(tmp_path, wrdata):
    figures = bpf_response.figures_of(write_record(tmp_path / "bpf.dat", wrdata, f0=17.3e6, q=4.0, gain=2.0))
    assert figures["bpf_f0_mhz"] == pytest.approx(17.3, rel=2e-4)
    assert figures["bpf_q"] == pytest.approx(4.0, rel=2e-3)
    assert figures["bpf_gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_response_peak_at_sweep_end_fails(tmp_path, wrdata):
    path = write_record(tmp_path / "bpf.dat", wrdata, f0=900e6)
    with pytest.raises(bpf_response.ResponseError):
        bpf_response.figures_of(path)


def test_response_missing_column_fails(tmp_path, wrdata):
    frequency = np.logspace(6, 9, 50)
    path = wrdata(tmp_path / "bpf.dat", ["frequency", "hout_re", "hout_im"], [frequency, frequency, frequency])
    with pytest.raises(bpf_response.ResponseError):
        bpf_response.figures_of(path)


def test_run_missing_or_garbled_fails(tmp_path, wrdata):
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)

    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nNo. of Data Rows : 1501\n")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)

    write_record(tmp_path / "bpf.dat", wrdata)
    assert bpf_tune.read_run(tmp_path)["bpf_f0_mhz"] == pytest.approx(20.0, rel=2e-4)

    (tmp_path / "run.log").write_text("Error: RHS \"v(inp) - v(inn)\" invalid\n")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)

    (tmp_path / "run.log").write_text("ac simulation(s) aborted\n")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)

    (tmp_path / "run.log").write_text("No. of Data Rows : 1501\n")
    (tmp_path / "bpf.dat").write_text(" frequency hout_re hout_im hload_re hload_im\n 1e6 0.1 x 0.1 0.1\n")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)

    (tmp_path / "run.log").write_text("")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.read_run(tmp_path)


def test_command_without_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "bpf_tune.py")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# temperature held in a copy of the header, and the drift figure

def test_header_at_temperature():
    header = "* run at tt\n.param vdd=1.8\n.temp 27\n.include cells.spice\n"
    cold = bpf_tune.at_temperature(header, -40)
    assert ".temp -40" in cold.splitlines()
    assert ".temp 27" not in cold
    assert cold.replace(".temp -40", ".temp 27") == header
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.at_temperature("* no temperature\n.param vdd=1.8\n", 85)
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.at_temperature(".temp 27\n.temp 85\n", 85)


def test_drift_known_answer_and_order():
    figures = bpf_tune.drift_figures(20.6, 19.4)
    assert figures["bpf_drift_pct"] == pytest.approx(100 * (19.4 / 20.6 - 1))
    assert figures["bpf_drift_pct"] == pytest.approx(-5.825, abs=1e-3)
    assert figures["bpf_f0_m40_mhz"] == 20.6 and figures["bpf_f0_85_mhz"] == 19.4
    assert bpf_tune.drift_figures(19.4, 20.6)["bpf_drift_pct"] == pytest.approx(6.186, abs=1e-3)
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.drift_figures(0.0, 19.4)


def test_chip_deck_gets_the_logic_model_first():
    deck = bpf_tune.fill("Title\n.include $ROOT/spice/pindra.spice\nv1 a 0 1\n", "/h.sp", "/n.spice", None, name=None)
    lines = deck.splitlines()
    model = [index for index, line in enumerate(lines) if line.startswith(".model pindra_ctrl_logic d_cosim")]
    include = lines.index(f".include {bpf_tune.ROOT}/spice/pindra.spice")
    assert len(model) == 1 and model[0] < include
    assert "$ROOT" not in deck
    assert f'simulation="{bpf_tune.ROOT}/build/pindra_ctrl_cosim.so"' in lines[model[0]]
    # a deck of the section alone gets none
    assert "d_cosim" not in bpf_tune.fill(bpf_tune.DECK.read_text(), "/h.sp", "/n.spice", 5)


def test_unloaded_logic_fails_the_run(tmp_path):
    (tmp_path / "run.log").write_text(
        "Cannot open shared library $ROOT/build/pindra_ctrl_cosim.so: no such file\n"
        "Instance: a.xdut.alogic   Message: d_cosim failed to load simulation binary\n")
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.check_log(tmp_path / "run.log")
