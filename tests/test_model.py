import copy
import json
import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import pindra_model as model  # noqa: E402

# pindra_model_params.json is written by tests/cases/model_params_case.py with hand-checkable
# values. pindra_model_typical.json is the parameter file of
# signoff sim signoff/pindra.toml model --corner typical (model/model_bench.py, drawn blocks
# extracted), whose transistors gave -5.6758, -1.6525, 2.3558 and 6.2798 dB at 100 MHz.
CASE = "pindra_model_params.json"
TYPICAL = "pindra_model_typical.json"
TYPICAL_SIM_DB = (-5.6758, -1.6525, 2.3558, 6.2798)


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


@pytest.mark.parametrize("form", ["physical", "sampled"])
def test_case_file_gain_and_bandwidth(case, form):
    # every setting: ideal Rf/Rin, one-pole A, beta = Rin/(Rin + Rf), 50 ohm into 50 ohm and 1 pF
    gain_at_load = model.gain_at_load if form == "physical" else model.sampled_gain_at_load
    bandwidth = model.closed_loop_bandwidth if form == "physical" else model.sampled_bandwidth
    zload = 50 / (1 + 2j * math.pi * 1e6 * 50 * 1e-12)
    for index, setting_db in enumerate(model.SETTINGS_DB):
        ideal = 10 ** (setting_db / 20)
        loop = 1000 / (1 + 1j * 1e6 / 1e5) / (1 + ideal)
        expected = -ideal * loop / (1 + loop) * zload / (50 + zload)
        gain = gain_at_load(case, index, np.array([1e6]))[0]
        assert gain.real == pytest.approx(expected.real, rel=1e-4)
        assert gain.imag == pytest.approx(expected.imag, rel=1e-3)
        assert bandwidth(case, index) == pytest.approx(1e5 * (1 + 1000 / (1 + ideal)), rel=1e-2)


def test_load_read_back_from_transfer(case):
    assert model.sampled_series_resistance(case, 0) == pytest.approx(50.0, rel=1e-6)
    assert model.sampled_load_capacitance(case, 0) == pytest.approx(1e-12, rel=1e-6)
    assert model.dc_load_transfer(case, 0) == pytest.approx(0.5)


def test_offset_gain_counts_source_and_loop_gain(case):
    # Rf + Rsw = Rin = 1k: noise gain 1 + 1000/1050, loop gain A0/noise gain, load 0.5
    noise_gain = 1 + 1000 / 1050
    loop = 1000 / noise_gain
    assert model.noise_gain(case, 0) == pytest.approx(noise_gain)
    assert model.offset_gain_load(case, 0) == pytest.approx(
        noise_gain * loop / (1 + loop) * 0.5, rel=1e-3)


# physical parameters from one-frequency probes

@pytest.mark.parametrize("gate, miller", [(0.5e-12, 0.1e-12), (0.1e-12, 0.5e-12)])
def test_miller_split_reads_both_capacitances(gate, miller):
    f = 2e7
    first_stage = 30 - 19j
    admittance = 2j * math.pi * f * (gate + miller * (1 + first_stage))
    assert model.miller_split(admittance, first_stage, f) == pytest.approx((gate, miller), rel=1e-9)


@pytest.mark.parametrize("gain, pole", [(0.8, 9e9), (0.95, 2e9)])
def test_one_pole_from_one_reading(gain, pole):
    f = 2e7
    assert model.one_pole_from_point(gain / (1 + 1j * f / pole), f) == pytest.approx((gain, pole), rel=1e-9)


def test_feedback_resistance_and_delay():
    f = 2e7
    admittance = 1 / (4000 * (1 + 2j * math.pi * f * 250e-12))
    assert model.feedback_from_point(admittance, f) == pytest.approx((4000, 250e-12), rel=1e-9)


@pytest.mark.parametrize("rseries, cload", [(50.0, 1.1e-12), (60.0, 2e-12)])
def test_load_from_one_reading(rseries, cload):
    f = 2e7
    transfer = model.load_transfer([f], rseries, 100.0, cload)[0]
    assert model.load_from_point(transfer, f, 100.0) == pytest.approx((rseries, cload), rel=1e-9)


def test_string_conductance_of_a_uniform_line():
    # 20 sections of 200 ohm and 20 fF against the line's Re(Y11 - Y21) to second order
    f, r, c, n = 1e8, 4000.0, 0.4e-12, 400
    w = 2 * math.pi * f
    abcd = np.eye(2, dtype=complex)
    for _ in range(n):
        abcd = abcd @ np.array([[1, r / n], [0, 1]]) @ np.array([[1, 0], [1j * w * c / n, 1]])
    y11, y21 = abcd[1, 1] / abcd[0, 1], 1 / abcd[0, 1]
    assert model.string_conductance(r, r * c / 6, f) == pytest.approx((y11 - y21).real, rel=0.03)


def test_gain_node_from_admittance():
    assert model.node_from_admittance(0.5e-3 + 2j * math.pi * 1e7 * 2e-12, 1e7) == pytest.approx((0.5e-3, 2e-12))


PHYSICAL = {"gm": 25e-3, "cg": 0.6e-12, "cm": 0.1e-12, "g1": 0.6e-3, "c1": 2.8e-12, "af": 0.82, "fpf": 9e9,
            "rf": 4200.0, "tau": 270e-12, "cn": 0.35e-12, "gn": 2e-6, "rin": 860.0}


def physical_case(case, index=3):
    data = copy.deepcopy(case)
    values = PHYSICAL
    data["settings"][index]["gm_pair_s"] = values["gm"]
    data["settings"][index]["rin_ohm"] = values["rin"]
    data["settings"][index]["physical"].update({
        "pair_gate_capacitance_f": values["cg"], "pair_miller_capacitance_f": values["cm"],
        "gain_node_conductance_s": values["g1"], "gain_node_capacitance_f": values["c1"],
        "follower_gain": values["af"], "follower_pole_hz": values["fpf"], "feedback_ohm": values["rf"],
        "feedback_delay_s": values["tau"], "network_capacitance_f": values["cn"],
        "network_conductance_s": values["gn"]})
    return data


def nodal_gain(f):
    """The half circuit solved node by node: summing node s, gain node x, output Af vx."""
    v = PHYSICAL
    w = 2 * math.pi * f
    yin, yf = 1 / v["rin"], 1 / (v["rf"] * (1 + 1j * w * v["tau"]))
    af = v["af"] / (1 + 1j * f / v["fpf"])
    # the string's own conductance: R C = 6 tau, (w R C)^2 / (24 R)
    gn = v["gn"] + (w * 6 * v["tau"]) ** 2 / (24 * v["rf"])
    # s: Yin (1 - vs) + Yf (Af vx - vs) - (Gn + jwCn + jwCg) vs - jwCm (vs - vx) = 0
    # x: -gm vs + jwCm vs - (G1 + jwC1) vx = 0
    matrix = np.array([[-(yin + yf + gn + 1j * w * (v["cn"] + v["cg"] + v["cm"])), yf * af + 1j * w * v["cm"]],
                       [-v["gm"] + 1j * w * v["cm"], -(v["g1"] + 1j * w * v["c1"])]])
    vs, vx = np.linalg.solve(matrix, np.array([-yin, 0]))
    return af * vx


@pytest.mark.parametrize("f", [1e6, 1e8, 5e8])
def test_physical_gain_against_nodal_solution(case, f):
    gain = model.gain_at_pins(physical_case(case), 3, np.array([f]))[0]
    expected = nodal_gain(f)
    assert gain.real == pytest.approx(expected.real, rel=1e-9)
    assert gain.imag == pytest.approx(expected.imag, rel=1e-9)


def test_miller_capacitance_lowers_the_gain_at_100_mhz(case):
    data = physical_case(case)
    with_miller = abs(model.gain_at_pins(data, 3, np.array([1e8]))[0])
    data["settings"][3]["physical"]["pair_miller_capacitance_f"] = 0.0
    assert with_miller < abs(model.gain_at_pins(data, 3, np.array([1e8]))[0]) * 10 ** (-0.2 / 20)


def test_physical_parameters_round_trip(case):
    f = 2e7
    w = 2 * math.pi * f
    v = PHYSICAL
    first_stage = (v["gm"] - 1j * w * v["cm"]) / (v["g1"] + 1j * w * v["c1"])
    feedback = 1 / (v["rf"] * (1 + 1j * w * v["tau"]))
    probes = {
        "gate": 1j * w * (v["cg"] + v["cm"] * (1 + first_stage)),
        "first_stage": first_stage,
        "gain_node": v["g1"] + 1j * w * v["c1"],
        "follower": v["af"] / (1 + 1j * f / v["fpf"]),
        "load": model.load_transfer([f], 50.0, 100.0, 1.1e-12)[0],
        "input": 1 / v["rin"],
        "feedback": feedback,
        "network": 1 / v["rin"] + feedback + v["gn"] + (w * 6 * v["tau"]) ** 2 / (24 * v["rf"]) + 1j * w * v["cn"],
    }
    physical = model.physical_from_probes(probes, f, 100.0)
    expected = {"pair_gate_capacitance_f": v["cg"], "pair_miller_capacitance_f": v["cm"],
                "gain_node_conductance_s": v["g1"], "gain_node_capacitance_f": v["c1"], "follower_gain": v["af"],
                "follower_pole_hz": v["fpf"], "feedback_ohm": v["rf"], "feedback_delay_s": v["tau"],
                "network_capacitance_f": v["cn"], "network_conductance_s": v["gn"], "series_ohm": 50.0,
                "load_capacitance_f": 1.1e-12, "probe_hz": f}
    for key, value in expected.items():
        assert physical[key] == pytest.approx(value, rel=1e-6), key


# a typical run: the physical form against the sampled form and the transistors

@pytest.fixture
def typical(cases):
    return model.load_parameters(cases / TYPICAL)


def test_typical_physical_form_meets_the_transistors(typical):
    for index, sim_db in enumerate(TYPICAL_SIM_DB):
        model_db = 20 * math.log10(abs(model.gain_at_load(typical, index, np.array([1e8]))[0]))
        sampled_db = 20 * math.log10(abs(model.sampled_gain_at_load(typical, index, np.array([1e8]))[0]))
        assert abs(model_db - sim_db) < 0.1
        assert abs(sampled_db - sim_db) < 0.02


def test_typical_bandwidth_beside_the_ac_bench(typical):
    # ac bench at typical, drawn blocks extracted: 560.3 MHz at 0 dB
    assert model.closed_loop_bandwidth(typical, 0) == pytest.approx(560.3e6, rel=0.05)
    widths = [model.closed_loop_bandwidth(typical, index) for index in range(4)]
    assert widths == sorted(widths, reverse=True)


def test_typical_parameters_are_physical(typical):
    for setting in typical["settings"]:
        physical = setting["physical"]
        assert 0.1e-12 < physical["pair_gate_capacitance_f"] < 2e-12
        assert 0.01e-12 < physical["pair_miller_capacitance_f"] < physical["pair_gate_capacitance_f"]
        assert 1.8e-12 < physical["gain_node_capacitance_f"] < 5e-12
        assert 0.6 < physical["follower_gain"] < 1.0
        assert physical["series_ohm"] == pytest.approx(50, rel=0.2)
        assert physical["load_capacitance_f"] == pytest.approx(1.1e-12, rel=0.1)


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


@pytest.mark.parametrize("key", ["gain_node_capacitance_f", "follower_pole_hz", "network_conductance_s"])
def test_missing_physical_key_fails(tmp_path, raw, key):
    data = copy.deepcopy(raw)
    del data["settings"][1]["physical"][key]
    with pytest.raises(model.ParameterError, match=rf"settings\[1\]\.physical: no {key}"):
        model.load_parameters(write(tmp_path, data))


def test_missing_physical_section_fails(tmp_path, raw):
    data = copy.deepcopy(raw)
    del data["settings"][0]["physical"]
    with pytest.raises(model.ParameterError, match="no section physical"):
        model.load_parameters(write(tmp_path, data))


@pytest.mark.parametrize("key, value", [("pair_miller_capacitance_f", -1e-13), ("follower_gain", 0.0),
                                        ("series_ohm", "50")])
def test_unphysical_parameter_fails(tmp_path, raw, key, value):
    data = copy.deepcopy(raw)
    data["settings"][2]["physical"][key] = value
    with pytest.raises(model.ParameterError, match=key):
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


# bandpass section

BPF_NETWORK_TYPICAL = "pindra_bpf_network_typical.json"


def ideal_amplifier(a=1e9):
    return (lambda f: np.full(np.shape(f), a, dtype=complex),
            lambda f: np.zeros(np.shape(f), dtype=complex))


def bpf_case(r1=1959.0, rq=2460.0, r2=1000.0, r3=1000.0, c1=5.18e-12, c2=5.18e-12, unit=74e-15, msb=0.0):
    return {"r1_ohm": r1, "rq_ohm": rq, "r2_ohm": r2, "r3_ohm": r3, "c1_fixed_f": c1, "c2_fixed_f": c2,
            "shunt_a_s": 1.1e-3, "shunt_a_f": 0.35e-12, "shunt_b_s": 1.2e-3, "shunt_b_f": 0.26e-12,
            "c1_bank": model.binary_bank(unit, msb), "c2_bank": model.binary_bank(unit, msb)}


@pytest.mark.parametrize("code", [0, 30, 63])
def test_bpf_ideal_amplifiers_give_the_textbook_section(code):
    network = bpf_case()
    c = 5.18e-12 + code * 74e-15
    figures = model.bpf_figures(network, code, *ideal_amplifier())
    assert figures["f0_hz"] == pytest.approx(1 / (2 * math.pi * 1000.0 * c), rel=1e-3)
    assert figures["q"] == pytest.approx(2460.0 / 1000.0, rel=1e-3)
    assert figures["gain"] == pytest.approx(2460.0 / 1959.0, rel=1e-3)


@pytest.mark.parametrize("r2, r3, c1, c2", [(800.0, 1250.0, 6e-12, 4e-12), (1250.0, 800.0, 4e-12, 6e-12)])
def test_bpf_unequal_integrators(r2, r3, c1, c2):
    # w0^2 = 1/(R2 R3 C1 C2), Q = w0 RQ C1
    network = bpf_case(r2=r2, r3=r3, c1=c1, c2=c2)
    w0 = 1 / math.sqrt(r2 * r3 * c1 * c2)
    figures = model.bpf_figures(network, 0, *ideal_amplifier())
    assert figures["f0_hz"] == pytest.approx(w0 / (2 * math.pi), rel=1e-3)
    assert figures["q"] == pytest.approx(w0 * 2460.0 * c1, rel=1e-3)


@pytest.mark.parametrize("a", [100.0, 30.0])
def test_bpf_finite_gain_lowers_q_as_by_hand(a):
    # With a real A and no pair, node A gains (G1 + GQ + G3)/A of damping and both
    # capacitors C/A more, and amp B leaks G2/A. The denominator is
    # (GQ' + s C')(s C' + G2/A) + G2 G3, so w0 = sqrt(GQ' G2/A + G2 G3)/C', Q = w0 C'/(GQ' + G2/A).
    network = bpf_case()
    network.update(shunt_a_s=0.0, shunt_a_f=0.0, shunt_b_s=0.0, shunt_b_f=0.0)
    g1, gq, g = 1 / 1959.0, 1 / 2460.0, 1 / 1000.0
    c = (5.18e-12 + 30 * 74e-15) * (1 + 1 / a)
    gq_loaded = gq + (g1 + gq + g) / a
    w0 = math.sqrt(gq_loaded * g / a + g * g) / c
    q = w0 * c / (gq_loaded + g / a)
    figures = model.bpf_figures(network, 30, *ideal_amplifier(a))
    assert figures["q"] == pytest.approx(q, rel=1e-3)
    assert figures["f0_hz"] == pytest.approx(w0 / (2 * math.pi), rel=1e-3)
    assert figures["q"] < 2.46 * (1 - 3 / a)


def test_bpf_switch_resistance_lowers_q():
    ideal = model.bpf_figures(bpf_case(), 63, *ideal_amplifier())
    switched = model.bpf_figures(bpf_case(msb=20.0), 63, *ideal_amplifier())
    assert switched["q"] < ideal["q"] * 0.995
    assert switched["f0_hz"] == pytest.approx(ideal["f0_hz"], rel=2e-3)


def test_bank_admittance_counts_set_bits_only():
    bank = model.binary_bank(1e-13, 10.0)
    assert bank["switch_ohm"][0] == pytest.approx(320.0) and bank["capacitance_f"][5] == pytest.approx(3.2e-12)
    w = 2 * math.pi * 1e3
    assert model.bank_admittance(1e-12, bank, 0b100001, [1e3])[0].imag == pytest.approx(w * 4.3e-12, rel=1e-6)


@pytest.mark.parametrize("share, expected", [(0.3, 20), (0.7, 21)])
def test_bpf_tuned_code_is_the_nearest(share, expected):
    network = bpf_case()
    f20, f21 = (1 / (2 * math.pi * 1000.0 * (5.18e-12 + k * 74e-15)) for k in (20, 21))
    code, centers = model.bpf_tuned_code(network, *ideal_amplifier(), target_hz=f20 + share * (f21 - f20))
    assert code == expected
    assert np.all(np.diff(centers) < 0)


def test_bpf_code_outside_the_bank_fails():
    with pytest.raises(ValueError, match="tune code 64"):
        model.bpf_figures(bpf_case(), 64, *ideal_amplifier())


def test_peak_without_a_peak_fails():
    with pytest.raises(ValueError, match="no peak"):
        model.peak_figures(lambda f: 1 / (1 + 1j * f / 1e6), 1e6)


def bpf_readings(network, frequency):
    """What the network run reads at code 0 and with each bit alone."""
    g1, gq, g2, g3 = (1 / network[key] for key in model.BPF_RESISTORS)
    w = 2 * math.pi * frequency
    shunt_a = network["shunt_a_s"] + 1j * w * network["shunt_a_f"]
    shunt_b = network["shunt_b_s"] + 1j * w * network["shunt_b_f"]
    readings = []
    for code in [0] + [1 << bit for bit in range(model.TUNE_BITS)]:
        yc1 = model.bank_admittance(network["c1_fixed_f"], network["c1_bank"], code, [frequency])[0]
        yc2 = model.bank_admittance(network["c2_fixed_f"], network["c2_bank"], code, [frequency])[0]
        readings.append({"suma_in": g1, "suma_outa": gq + yc1, "suma_outb": -g3,
                         "suma_self": g1 + gq + yc1 + g3 + shunt_a,
                         "sumb_outa": g2, "sumb_outb": yc2, "sumb_self": g2 + yc2 + shunt_b})
    return readings


def test_bpf_network_round_trip():
    network = bpf_case(r2=990.0, r3=1010.0, c2=5.3e-12, msb=10.0)
    read = model.bpf_network_from_probes(bpf_readings(network, 2e7), 2e7)
    for key, value in network.items():
        if isinstance(value, dict):
            for part in ("capacitance_f", "switch_ohm"):
                assert np.allclose(read[key][part], value[part], rtol=1e-6), key
        else:
            assert read[key] == pytest.approx(value, rel=1e-6), key
    assert model.load_bpf_network(json.loads(json.dumps(read)))["r3_ohm"] == pytest.approx(1010.0)
    with pytest.raises(ValueError, match="6 codes"):
        model.bpf_network_from_probes(bpf_readings(network, 2e7)[:6], 2e7)


@pytest.fixture
def bpf_raw(cases):
    return json.loads((cases / BPF_NETWORK_TYPICAL).read_text())


@pytest.mark.parametrize("key", ["r1_ohm", "rq_ohm", "c2_fixed_f", "shunt_b_s", "c1_bank"])
def test_bpf_missing_value_fails(bpf_raw, key):
    del bpf_raw[key]
    with pytest.raises(model.ParameterError, match=key):
        model.load_bpf_network(bpf_raw)


@pytest.mark.parametrize("key, value", [("r2_ohm", "1000"), ("r3_ohm", float("nan")), ("rq_ohm", -2460.0),
                                        ("c1_fixed_f", 0.0), ("shunt_a_f", -1e-13), ("r1_ohm", True)])
def test_bpf_garbled_value_fails(bpf_raw, key, value):
    bpf_raw[key] = value
    with pytest.raises(model.ParameterError, match=key):
        model.load_bpf_network(bpf_raw)


@pytest.mark.parametrize("part, value", [("capacitance_f", [7e-14] * 5), ("switch_ohm", [300, 150, 80, 40, 20, -1]),
                                         ("capacitance_f", [7e-14, 0, 3e-13, 6e-13, 1.2e-12, 2.4e-12])])
def test_bpf_garbled_bank_fails(bpf_raw, part, value):
    bpf_raw["c2_bank"][part] = value
    with pytest.raises(model.ParameterError, match="c2_bank"):
        model.load_bpf_network(bpf_raw)


def test_bpf_no_network_fails():
    with pytest.raises(model.ParameterError, match="r1_ohm"):
        model.load_bpf_network(None)


def test_typical_bpf_beside_the_transistors(typical, bpf_raw):
    # bpf_ac bench at typical (network schematic, pindra_amp extracted): 20 MHz, Q 2.00 and
    # 0 dB near code 30
    network = model.load_bpf_network(bpf_raw)
    lines = dict(line.split(" = ") for line in model.bpf_summary(network, typical))
    assert abs(int(lines["model_bpf_code"]) - 30) <= 1
    assert float(lines["model_bpf_f0_mhz"]) == pytest.approx(20.0, rel=0.01)
    assert float(lines["model_bpf_q"]) == pytest.approx(2.0, rel=0.03)
    assert abs(float(lines["model_bpf_gain_db"])) < 0.3
    assert float(lines["model_bpf_f0_code0_mhz"]) > 25 > 16 > float(lines["model_bpf_f0_code63_mhz"])
    assert not any(name.startswith("bpf_") for name in lines)


# the bench's own readers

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


def test_decks_fill_and_an_unfilled_placeholder_fails():
    deck = model_bench.fill("closed", HEADER="/h.spice", NETLIST="/n.spice", ROOT="/root", SPOT="1e+08")
    assert deck.splitlines()[0].startswith("Pindra closed-loop gain")
    assert "ac lin 1 1e+08 1e+08" in deck and ".include /root/spice/pindra_analog.spice" in deck
    with pytest.raises(model_bench.BenchError, match="@SPOT@"):
        model_bench.fill("closed", HEADER="/h.spice", NETLIST="/n.spice", ROOT="/root")
    with pytest.raises(model_bench.BenchError, match="no deck"):
        model_bench.fill("absent")


def test_every_deck_has_a_title_and_known_placeholders():
    known = {"HEADER", "NETLIST", "ROOT", "UNIT", "PAIR", "LOAD", "FOLLOWER", "SINK", "PROBE", "SPOT", "LEVELS"}
    for deck in sorted(model_bench.DECKS.glob("*.sp")):
        text = deck.read_text()
        assert text.splitlines()[0].startswith("Pindra"), deck.name
        assert set(re.findall(r"@([A-Z]+)@", text)) <= known, deck.name
        assert "set num_threads=1" in text, deck.name


def test_complex_reading_and_a_missing_half():
    values = model_bench.printed("probe_load_re2 = 0.498\nprobe_load_im2 = -1.7e-3\nprobe_gate_re2 = 1\n", "deck")
    assert model_bench.complex_value(values, "probe_load", 2, "deck") == pytest.approx(0.498 - 1.7e-3j)
    with pytest.raises(model_bench.BenchError, match="probe_gate_im2"):
        model_bench.complex_value(values, "probe_gate", 2, "deck")


def test_fatal_model_check_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Fatal: Pclm = -0.047 is not positive.\n")
        return Result()

    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    with pytest.raises(model_bench.BenchError, match="Pclm"):
        model_bench.run_deck(tmp_path, "deck", "title\n.end\n")


def test_bpf_network_run_without_the_section_fails(tmp_path):
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    with pytest.raises(model_bench.BenchError, match="pindra_bpf_net"):
        model_bench.bpf_network_run(env, tmp_path, ".subckt pindra_amp a b\n.ends\n")
