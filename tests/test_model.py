import copy
import json
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import pindra_model as model  # noqa: E402

CASE = "pindra_model_params.json"


@pytest.fixture
def case(cases):
    return model.load_parameters(cases / CASE)


@pytest.fixture
def raw(cases):
    return json.loads((cases / CASE).read_text())


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


# one-pole loop: A0 = 1000, pole 100 kHz, Rin = Rf = 1k, so beta = 1/2

def test_one_pole_loop_against_hand_formula():
    frequency = np.logspace(5, 10, 2001)
    a0, pole, rin, rf = 1000.0, 1e5, 1000.0, 3000.0
    beta = rin / (rin + rf)
    gain = model.closed_loop_gain(model.one_pole(frequency, a0, pole), 1 / rin, 1 / rf, 0.0)

    dc = -(rf / rin) * a0 * beta / (1 + a0 * beta)
    assert gain[0].real == pytest.approx(dc, rel=1e-4)
    assert gain[0].real < 0
    assert model.bandwidth(frequency, gain) == pytest.approx(pole * (1 + a0 * beta), rel=5e-3)


def test_feedback_factor_counts_summing_node():
    beta = model.feedback_factor(1e-3, 1e-3, 2e-3)
    assert beta == pytest.approx(0.25)


def test_load_transfer_half_at_dc_and_its_pole():
    frequency = np.array([1.0, 1 / (2 * math.pi * 25.0 * 1e-12)])
    transfer = model.load_transfer(frequency, 50.0, 100.0, 1e-12)
    assert transfer[0] == pytest.approx(0.5, rel=1e-9)
    # RL/2 || CL against Rs: pole at 1/(2 pi (Rs || RL/2) CL)
    pole = 1 / (2 * math.pi * 25.0 * 1e-12)
    assert abs(model.load_transfer([pole], 50.0, 100.0, 1e-12)[0]) == pytest.approx(0.5 / math.sqrt(2), rel=1e-6)


def test_case_file_gain_and_bandwidth(case):
    # every setting: ideal Rf/Rin, one-pole A, beta = Rin/(Rin + Rf), 50 ohm into 50 ohm and 1 pF
    zload = 50 / (1 + 2j * math.pi * 1e6 * 50 * 1e-12)
    for index, setting_db in enumerate(model.SETTINGS_DB):
        ideal = 10 ** (setting_db / 20)
        loop = 1000 / (1 + 1j * 1e6 / 1e5) / (1 + ideal)
        expected = -ideal * loop / (1 + loop) * zload / (50 + zload)
        gain = model.gain_at_load(case, index, [1e6])[0]
        assert gain.real == pytest.approx(expected.real, rel=1e-4)
        assert gain.imag == pytest.approx(expected.imag, rel=1e-3)
        assert model.closed_loop_bandwidth(case, index) == pytest.approx(1e5 * (1 + 1000 / (1 + ideal)), rel=1e-2)


def test_load_read_back_from_transfer(case):
    assert model.series_resistance(case, 0) == pytest.approx(50.0, rel=1e-6)
    assert model.load_capacitance(case, 0) == pytest.approx(1e-12, rel=1e-6)


def test_offset_gain_counts_source_and_loop_gain(case):
    # Rf + Rsw = Rin = 1k: noise gain 1 + 1000/1050, loop gain 1000/noise gain, load 0.5
    noise_gain = 1 + 1000 / 1050
    loop = 1000 / math.hypot(1, 1) / noise_gain
    assert model.noise_gain(case, 0) == pytest.approx(noise_gain)
    assert model.offset_gain_load(case, 0) == pytest.approx(
        noise_gain * loop / (1 + loop) * 0.5, rel=1e-3)


# offset

def test_pelgrom_sigma_of_the_pair():
    assert model.pelgrom_sigma(5.456e-3, 400, 0.25) == pytest.approx(0.5456e-3)


def test_input_offset_adds_loads_through_gm_ratio(case):
    data = copy.deepcopy(case)
    data["kit_mismatch"]["avt_nfet_01v8_lvt_v_um"] = 10e-3
    data["kit_mismatch"]["avt_pfet_01v8_lvt_v_um"] = 20e-3
    # pair 1 mV, loads 2 mV times gm3/gm1 = 0.5: sqrt(2) sqrt(1 + 1) mV
    assert model.input_offset_sigma(data) == pytest.approx(2e-3, rel=1e-9)


# trim DAC and search

def test_steered_current_ends_and_mid_code():
    bits = model.bit_currents(np.ones(63))
    assert model.steered_current(0, bits) == -63
    assert model.steered_current(63, bits) == 63
    assert model.steered_current(32, bits) == 1


@pytest.mark.parametrize("offset, with_half, code", [
    (20.3, True, 20), (20.7, True, 21), (20.3, False, 20), (20.7, False, 20),
    (70.0, True, 63), (-5.0, True, 0),
])
def test_sar_rounds_with_half_unit_and_truncates_without(offset, with_half, code):
    half = 0.5 if with_half else 0.0
    result = model.sar_search(lambda trial: offset - trial + half)
    assert int(result) == code


def test_calibration_lands_on_best_code(case):
    # 1.25 mV at the gates: the load is zero at code 37.75, so 38 leaves -0.05 mV
    result = model.calibration_yield(case, 200, 1)
    assert np.all(result["codes"] == 38)
    assert result["trimmed_v"] == pytest.approx(np.full(200, -0.05e-3), abs=1e-9)
    assert result["yield_pct"] == 100.0
    assert model.calibration_yield(case, 200, 1, limit_v=0.04e-3)["yield_pct"] == 0.0


def test_calibration_truncates_without_half_unit(case):
    data = copy.deepcopy(case)
    data["trim"]["half_current_a"] = 1e-15
    data["trim"]["mid_code_cal_v"] = 0.03125 - 1000 * 2.5e-6
    result = model.calibration_yield(data, 200, 1)
    assert np.all(result["codes"] == 37)
    assert result["trimmed_v"] == pytest.approx(np.full(200, 0.15e-3), abs=1e-9)


def test_calibration_flags_code_at_the_end(case):
    data = copy.deepcopy(case)
    data["trim"]["mid_code_load_v"] = 40e-3 - 1e-4
    data["trim"]["mid_code_cal_v"] = 25 * 40e-3
    result = model.calibration_yield(data, 50, 1, limit_v=1.0)
    assert np.all(result["codes"] == 63)
    assert result["yield_pct"] == 0.0
    assert result["code_high_pct"] == 100.0


# noise

def test_noise_figure_of_resistors_alone(case):
    # noiseless amplifier: F = R1/Rs + R1^2/(Rs Rf) + (R1/Rf)^2 for Rser = Rs = 50, RL/2 = 50
    r1, rf, rs = 1050.0, 1000.0, 50.0
    expected = 10 * math.log10(r1 / rs + r1 ** 2 / (rs * rf) + (r1 / rf) ** 2)
    assert model.noise_densities(case, 0)["noise_figure_db"] == pytest.approx(expected, abs=1e-3)


def test_noise_grows_with_temperature(case):
    hot = copy.deepcopy(case)
    hot["temp_c"] = 27.0 + 300.0
    ratio = model.noise_densities(hot, 0)["output_v"] / model.noise_densities(case, 0)["output_v"]
    assert ratio == pytest.approx(math.sqrt(600.15 / 300.15), rel=1e-9)


# parameter file

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such file"):
        model.load_parameters(tmp_path / "absent.json")


def test_not_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"temp_c": 27,')
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("section, key", [
    (None, "temp_c"), ("trim", "unit_current_a"), ("calibration", "calibration_gain"),
    ("comparator", "offset_sigma_v"), ("load", "differential_ohm"),
])
def test_missing_key_fails(tmp_path, raw, section, key):
    data = copy.deepcopy(raw)
    del (data if section is None else data[section])[key]
    with pytest.raises(model.ParameterError, match=f"no {key}"):
        model.load_parameters(write(tmp_path, data))


def test_missing_setting_key_fails(tmp_path, raw):
    data = copy.deepcopy(raw)
    del data["settings"][2]["rswitch_ohm"]
    with pytest.raises(model.ParameterError, match=r"settings\[2\]: no rswitch_ohm"):
        model.load_parameters(write(tmp_path, data))


@pytest.mark.parametrize("value", ["2.5e-6", None, True, [2.5e-6], float("nan"), float("inf")])
def test_garbled_number_fails(tmp_path, raw, value):
    data = copy.deepcopy(raw)
    data["trim"]["unit_current_a"] = value
    with pytest.raises(model.ParameterError, match="unit_current_a"):
        model.load_parameters(write(tmp_path, data))


def test_garbled_response_fails(tmp_path, raw):
    data = copy.deepcopy(raw)
    data["settings"][0]["open_loop_im"] = data["settings"][0]["open_loop_im"][:-1]
    with pytest.raises(model.ParameterError, match="open_loop_im"):
        model.load_parameters(write(tmp_path, data))
    data = copy.deepcopy(raw)
    data["settings"][1]["open_loop_re"][5] = "x"
    with pytest.raises(model.ParameterError, match="open_loop_re"):
        model.load_parameters(write(tmp_path, data))


def test_settings_out_of_order_fail(tmp_path, raw):
    data = copy.deepcopy(raw)
    data["settings"][0], data["settings"][1] = data["settings"][1], data["settings"][0]
    with pytest.raises(model.ParameterError, match="setting_db"):
        model.load_parameters(write(tmp_path, data))


def test_negative_resistance_fails(tmp_path, raw):
    data = copy.deepcopy(raw)
    data["settings"][3]["rin_ohm"] = -1000.0
    with pytest.raises(model.ParameterError, match="rin_ohm"):
        model.load_parameters(write(tmp_path, data))


# the bench's own readers

sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def test_core_devices_found_by_connection(cases):
    devices = model_bench.core_devices((cases / "pindra_amp_roles.spice").read_text())
    assert devices["pair"]["w_um"] == 400 and devices["pair"]["l_um"] == 0.25
    assert devices["load"]["w_um"] == 640 and devices["load"]["model"] == "pfet_01v8_lvt"
    assert devices["follower"]["l_um"] == 0.15
    assert devices["sink"]["w_um"] == 300 and devices["sink"]["model"] == "nfet_01v8"


def test_core_devices_refuses_a_lone_device(cases):
    text = (cases / "pindra_amp_roles.spice").read_text().replace(
        "XM4 tail sumn xn vss sky130_fd_pr__nfet_01v8_lvt w=400", "XM4 tail sumn xn vss sky130_fd_pr__nfet_01v8_lvt w=410")
    with pytest.raises(model_bench.BenchError, match="pair devices differ"):
        model_bench.core_devices(text)
    text = (cases / "pindra_amp_roles.spice").read_text().replace("XM2 vdd xn", "XM2 vss xn")
    with pytest.raises(model_bench.BenchError, match="follower"):
        model_bench.core_devices(text)


def test_printed_figures_and_a_missing_one():
    values = model_bench.printed("x\nrin0 = 1017.5\nstep_out1 = -4.2e-03\nnote = text\n", "deck")
    assert model_bench.take(values, "rin0", "deck") == 1017.5
    assert model_bench.take(values, "step_out1", "deck") == -4.2e-3
    with pytest.raises(model_bench.BenchError, match="no figure rf0"):
        model_bench.take(values, "rf0", "deck")
    with pytest.raises(model_bench.BenchError, match="nan"):
        model_bench.printed("gm_pair0 = nan\n", "deck")


def test_failed_simulation_fails(tmp_path):
    deck = "failing deck\nr1 a 0 1k\n.control\nlet x = v(nosuch)\necho \"x = $&x\"\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError, match="failing"):
        model_bench.run_deck(tmp_path, "failing", deck)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.environment()
