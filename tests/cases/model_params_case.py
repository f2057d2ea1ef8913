#!/usr/bin/env python3
"""Writes pindra_model_params.json, a parameter file with hand-checkable values.

Every setting has A = 1000 / (1 + j f/100 kHz) from gm1 = 1 MS into G1 = 1 kS, an ideal
follower, Rin = 1 kohm, Rf + Rsw equal to the setting's ratio, nothing at the summing node,
and 50 ohm into 50 ohm and 1 pF a side. The sampled arrays hold the same circuit, so both
forms of the model give the same gain.
"""

import json
import math
from pathlib import Path

import numpy as np

SETTINGS_DB = (0, 4, 8, 12)
A0 = 1000.0
POLE_HZ = 1e5
RIN = 1000.0
RSWITCH = 20.0
RSERIES = 50.0
CLOAD = 1e-12


def setting(setting_db):
    frequency = np.logspace(5, 10, 101)
    feedback = RIN * 10 ** (setting_db / 20)
    open_loop = A0 / (1 + 1j * frequency / POLE_HZ)
    zload = 50 / (1 + 2j * math.pi * frequency * 50 * CLOAD)
    load = zload / (RSERIES + zload)
    ones = np.ones_like(frequency)
    zeros = np.zeros_like(frequency)
    return {
        "setting_db": setting_db,
        "rin_ohm": RIN,
        "rf_ohm": round(feedback - RSWITCH, 6),
        "rswitch_ohm": RSWITCH,
        "summing_node_v": 0.75,
        "gm_pair_s": 1e6,
        "gm_load_s": 5e5,
        "gm_follower_s": 1e6,
        "gm_sink_s": 1.0,
        "frequency_hz": frequency.tolist(),
        "open_loop_re": open_loop.real.tolist(),
        "open_loop_im": open_loop.imag.tolist(),
        "pair_admittance_re_s": zeros.tolist(),
        "pair_admittance_im_s": zeros.tolist(),
        "network_admittance_re_s": (ones / RIN + ones / feedback).tolist(),
        "network_admittance_im_s": zeros.tolist(),
        "feedback_admittance_re_s": (ones / feedback).tolist(),
        "feedback_admittance_im_s": zeros.tolist(),
        "input_admittance_re_s": (ones / RIN).tolist(),
        "input_admittance_im_s": zeros.tolist(),
        "load_transfer_re": load.real.tolist(),
        "load_transfer_im": load.imag.tolist(),
        "physical": {
            "probe_hz": 2e7,
            "pair_gate_capacitance_f": 0.0,
            "pair_miller_capacitance_f": 0.0,
            "gain_node_conductance_s": 1e6 / A0,
            "gain_node_capacitance_f": 1e6 / A0 / (2 * math.pi * POLE_HZ),
            "follower_gain": 1.0,
            "follower_pole_hz": 1e30,
            "feedback_ohm": feedback,
            "feedback_delay_s": 0.0,
            "network_capacitance_f": 0.0,
            "network_conductance_s": 0.0,
            "series_ohm": RSERIES,
            "load_capacitance_f": CLOAD,
        },
    }


def parameters():
    size = {"w_um": 100.0, "l_um": 1.0}
    return {
        "corner": "case",
        "temp_c": 27.0,
        "vdd_v": 1.8,
        "input_common_mode_v": 0.9,
        "load": {"differential_ohm": 100.0},
        "devices": {role: dict(size) for role in ("pair", "load", "follower", "sink")},
        "kit_mismatch": {"avt_nfet_01v8_lvt_v_um": 1e-12, "avt_pfet_01v8_lvt_v_um": 1e-12,
                         "avt_nfet_01v8_v_um": 1e-12, "res_body_um": 1e-12, "res_head_um_half": 1e-12},
        "network_resistors": {"in": {"w": 10.0, "l": 30.0}, "f1": {"w": 10.0, "l": 30.0}},
        "settings": [setting(setting_db) for setting_db in SETTINGS_DB],
        "trim": {"unit_current_a": 2.5e-6, "half_current_a": 2.5e-6, "unit_gm_over_id": 10.0,
                 "step_load_v": -2e-4, "step_cal_v": -5e-3, "mid_code_load_v": 1.15e-3, "mid_code_cal_v": 0.03125},
        "calibration": {"offset_gain_load": 1.0, "offset_gain_out": 2.0, "calibration_gain": 25.0},
        "comparator": {"offset_mean_v": 0.0, "offset_sigma_v": 1e-12},
    }


if __name__ == "__main__":
    path = Path(__file__).resolve().parent / "pindra_model_params.json"
    path.write_text(json.dumps(parameters(), indent=1))
