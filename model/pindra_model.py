"""Pindra model: closed-loop gain and bandwidth, offset before and after trim, and thermal noise.

We describe the driver per side of the differential half circuit. The open loop is the pair's
gm into the gain node's conductance and capacitance, with the feedforward of the pair's
gate-drain capacitance, followed by the follower's gain and pole with its real load. The
feedback network is Rin, the selected Rf with its switch and the string's own delay, and the
summing node carries the pair's gate capacitance, its Miller part and the network's own
capacitance. The gain is taken from the input pins, so the source does not enter it.

Every parameter is read at the corner by block runs of model/model_bench.py: operating points
of the devices and one-frequency probes of the opened core, the network and the load, away
from the frequency at which the model is compared with the transistors. The core's sampled
response from the same runs is kept as a cross-check. Records too long for CI use this model:
the trimmed offset over many power-ups (calibration_yield, with every unit of the trim DAC and
the comparator drawn afresh) and the trim DAC's step at every code. A missing or garbled
parameter is an error.

The bandpass section is solved node by node with the core's open loop at 0 dB for both of its
amplifiers, and its network's values are read from a run of the network alone.
"""

import json
import math
from pathlib import Path

import numpy as np

SETTINGS_DB = (0, 4, 8, 12)
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
TRIM_BITS = 6

# excess noise factor of the short-channel devices, an estimate: the kit's models give no
# channel-noise figure that the block runs read back
GAMMA = 1.0

# res_high_po contact head, from the kit's resistor model: 345.8 ohm um / (w + 0.16)
HEAD_OHM_UM = 345.8
HEAD_WIDTH_UM = 0.16


# physical parameters of each setting, read by the one-frequency probes
POSITIVE_PHYSICAL = ("probe_hz", "gain_node_conductance_s", "gain_node_capacitance_f", "follower_gain",
                     "follower_pole_hz", "feedback_ohm", "series_ohm", "load_capacitance_f")
NON_NEGATIVE_PHYSICAL = ("pair_gate_capacitance_f", "pair_miller_capacitance_f", "feedback_delay_s",
                         "network_capacitance_f")


class ParameterError(Exception):
    pass


# parameter file

def _number(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ParameterError(f"{where}: no {key}")
    value = mapping[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key}: {value!r} is not a finite number")
    return float(value)


def _positive(mapping, key, where):
    value = _number(mapping, key, where)
    if value <= 0:
        raise ParameterError(f"{where}.{key}: {value} is not positive")
    return value


def _non_negative(mapping, key, where):
    value = _number(mapping, key, where)
    if value < 0:
        raise ParameterError(f"{where}.{key}: {value} is negative")
    return value


def _array(mapping, key, where, length=None):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ParameterError(f"{where}: no {key}")
    value = mapping[key]
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where}.{key}: not a list of numbers")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise ParameterError(f"{where}.{key}: not a list of numbers")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}.{key}: holds nan or inf")
    if length is not None and len(array) != length:
        raise ParameterError(f"{where}.{key}: {len(array)} values, expected {length}")
    return array


def _section(mapping, key, where):
    if not isinstance(mapping, dict) or not isinstance(mapping.get(key), dict):
        raise ParameterError(f"{where}: no section {key}")
    return mapping[key]


def load_parameters(path):
    """The parameter file written by the model bench, checked and converted."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    where = path.name

    parameters = {
        "temp_c": _number(raw, "temp_c", where),
        "input_common_mode_v": _positive(raw, "input_common_mode_v", where),
    }
    load = _section(raw, "load", where)
    parameters["load"] = {"differential_ohm": _positive(load, "differential_ohm", f"{where}.load")}

    devices = _section(raw, "devices", where)
    parameters["devices"] = {}
    for role in ("pair", "load", "follower", "sink"):
        device = _section(devices, role, f"{where}.devices")
        parameters["devices"][role] = {key: _positive(device, key, f"{where}.devices.{role}")
                                       for key in ("w_um", "l_um")}

    mismatch = _section(raw, "kit_mismatch", where)
    parameters["kit_mismatch"] = {key: _positive(mismatch, key, f"{where}.kit_mismatch")
                                  for key in ("avt_nfet_01v8_lvt_v_um", "avt_pfet_01v8_lvt_v_um",
                                              "avt_nfet_01v8_v_um", "res_body_um", "res_head_um_half")}

    resistors = _section(raw, "network_resistors", where)
    parameters["network_resistors"] = {}
    for name in ("in", "f1"):
        size = _section(resistors, name, f"{where}.network_resistors")
        parameters["network_resistors"][name] = {key: _positive(size, key, f"{where}.network_resistors.{name}")
                                                  for key in ("w", "l")}

    settings = raw.get("settings")
    if not isinstance(settings, list) or len(settings) != len(SETTINGS_DB):
        raise ParameterError(f"{where}: settings must list {len(SETTINGS_DB)} gain settings")
    parameters["settings"] = []
    for index, setting in enumerate(settings):
        at = f"{where}.settings[{index}]"
        if _number(setting, "setting_db", at) != SETTINGS_DB[index]:
            raise ParameterError(f"{at}: setting_db is not {SETTINGS_DB[index]}")
        frequency = _array(setting, "frequency_hz", at)
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ParameterError(f"{at}.frequency_hz: not positive and increasing")
        count = len(frequency)
        entry = {"frequency_hz": frequency}
        for key in ("rin_ohm", "rf_ohm", "rswitch_ohm", "summing_node_v", "gm_pair_s", "gm_load_s",
                    "gm_follower_s", "gm_sink_s"):
            entry[key] = _positive(setting, key, at)
        for name in ("open_loop", "load_transfer"):
            entry[name] = _array(setting, f"{name}_re", at, count) + 1j * _array(setting, f"{name}_im", at, count)
        for name in ("pair_admittance", "network_admittance", "feedback_admittance", "input_admittance"):
            entry[name] = (_array(setting, f"{name}_re_s", at, count)
                           + 1j * _array(setting, f"{name}_im_s", at, count))
        physical = _section(setting, "physical", at)
        entry["physical"] = {key: _positive(physical, key, f"{at}.physical") for key in POSITIVE_PHYSICAL}
        entry["physical"].update({key: _non_negative(physical, key, f"{at}.physical") for key in NON_NEGATIVE_PHYSICAL})
        entry["physical"]["network_conductance_s"] = _number(physical, "network_conductance_s", f"{at}.physical")
        parameters["settings"].append(entry)

    trim = _section(raw, "trim", where)
    parameters["trim"] = {key: _number(trim, key, f"{where}.trim")
                          for key in ("unit_current_a", "half_current_a", "unit_gm_over_id", "step_load_v",
                                      "step_cal_v", "mid_code_load_v", "mid_code_cal_v")}
    for key in ("unit_current_a", "half_current_a", "unit_gm_over_id"):
        if parameters["trim"][key] <= 0:
            raise ParameterError(f"{where}.trim.{key}: not positive")

    calibration = _section(raw, "calibration", where)
    parameters["calibration"] = {key: _number(calibration, key, f"{where}.calibration")
                                 for key in ("offset_gain_load", "offset_gain_out", "calibration_gain")}

    comparator = _section(raw, "comparator", where)
    parameters["comparator"] = {"offset_mean_v": _number(comparator, "offset_mean_v", f"{where}.comparator"),
                                "offset_sigma_v": _positive(comparator, "offset_sigma_v", f"{where}.comparator")}
    return parameters


# parameters from one-frequency probes

def node_from_admittance(admittance, frequency):
    """Y = G + j w C, so G = Re Y and C = Im Y / w."""
    return admittance.real, admittance.imag / (2 * math.pi * frequency)


def miller_split(gate_admittance, first_stage, frequency):
    """Yg = j w (Cg + Cm (1 + A1)), with the gain node at -A1 times the gate.

    One complex reading gives both: Im(Yg / j w) = Cm Im(A1), and Cg is what remains.
    """
    z = gate_admittance / (2j * math.pi * frequency)
    miller = z.imag / first_stage.imag
    return z.real - miller * (1 + first_stage.real), miller


def one_pole_from_point(transfer, frequency):
    """H = H0 / (1 + j f/fp), so 1/H = (1 + j f/fp)/H0 gives H0 and fp from one reading."""
    inverse = 1 / transfer
    return 1 / inverse.real, frequency * inverse.real / inverse.imag


def feedback_from_point(admittance, frequency):
    """Yf = 1 / (R (1 + j w tau)): R is the small-signal Rf + Rsw, tau the string's own delay.

    For a uniform RC line of resistance R and capacitance C, tau tends to R C / 6.
    """
    impedance = 1 / admittance
    return impedance.real, impedance.imag / (2 * math.pi * frequency * impedance.real)


def string_conductance(resistance, delay, frequency):
    """Re(Y11 - Y21) of a uniform RC string at its end: (w R C)^2 / (24 R), with R C = 6 tau.

    The Rf string's own admittance at the summing node grows as f^2, so the part read at the
    probe frequency is not the part at 100 MHz.
    """
    return 1.5 * (2 * math.pi * np.asarray(frequency) * delay) ** 2 / resistance


def load_from_point(transfer, frequency, rload):
    """H = ZL / (Rs + ZL) with 1/ZL = 2/RL + j w CL, so 1/H = 1 + Rs (2/RL + j w CL)."""
    inverse = 1 / transfer
    rseries = (inverse.real - 1) * rload / 2
    return rseries, inverse.imag / (2 * math.pi * frequency * rseries)


def physical_from_probes(probes, frequency, rload):
    """Physical parameters of one setting from its complex probe readings at one frequency.

    The network's own admittance at the summing node is Ynode - Yin - Yf, so its capacitance
    and conductance stand beside the transfer admittances of Rin and Rf. Its conductance is kept
    without the Rf string's own part at the probe frequency.
    """
    gate, miller = miller_split(probes["gate"], probes["first_stage"], frequency)
    conductance, capacitance = node_from_admittance(probes["gain_node"], frequency)
    follower_gain, follower_pole = one_pole_from_point(probes["follower"], frequency)
    feedback, delay = feedback_from_point(probes["feedback"], frequency)
    network_conductance, network_capacitance = node_from_admittance(
        probes["network"] - probes["input"] - probes["feedback"], frequency)
    network_conductance -= string_conductance(feedback, delay, frequency)
    series, load = load_from_point(probes["load"], frequency, rload)
    return {
        "probe_hz": frequency,
        "pair_gate_capacitance_f": gate,
        "pair_miller_capacitance_f": miller,
        "gain_node_conductance_s": conductance,
        "gain_node_capacitance_f": capacitance,
        "follower_gain": follower_gain,
        "follower_pole_hz": follower_pole,
        "feedback_ohm": feedback,
        "feedback_delay_s": delay,
        "network_capacitance_f": network_capacitance,
        "network_conductance_s": network_conductance,
        "series_ohm": series,
        "load_capacitance_f": load,
    }


# closed-loop gain

def one_pole(frequency, a0, pole_hz):
    """A(f) = A0 / (1 + j f/fp)."""
    return a0 / (1 + 1j * np.asarray(frequency) / pole_hz)


def ideal_gain(rin, rf, rswitch):
    """Rf/Rin of the selected tap, switch included."""
    return (rf + rswitch) / rin


def first_stage(parameters, index, frequency):
    """A1 = (gm1 - j w Cm) / (G1 + j w C1): pair into the gain node, Cm feeding forward."""
    setting = parameters["settings"][index]
    physical = setting["physical"]
    w = 2 * math.pi * np.asarray(frequency)
    return ((setting["gm_pair_s"] - 1j * w * physical["pair_miller_capacitance_f"])
            / (physical["gain_node_conductance_s"] + 1j * w * physical["gain_node_capacitance_f"]))


def follower(parameters, index, frequency):
    """Af = Af0 / (1 + j f/fpf), the follower with its real load."""
    physical = parameters["settings"][index]["physical"]
    return one_pole(frequency, physical["follower_gain"], physical["follower_pole_hz"])


def open_loop(parameters, index, frequency):
    """A = A1 Af, from the pair's gates to the follower outputs."""
    return first_stage(parameters, index, frequency) * follower(parameters, index, frequency)


def dc_open_loop(parameters, index):
    """A0 = gm1 / G1 Af0."""
    setting = parameters["settings"][index]
    physical = setting["physical"]
    return setting["gm_pair_s"] / physical["gain_node_conductance_s"] * physical["follower_gain"]


def pair_admittance(parameters, index, frequency):
    """Ypair = j w (Cg + Cm (1 + A1)).

    The Miller part carries a conductance near 1/Rin at 100 MHz, because A1 lags there.
    """
    physical = parameters["settings"][index]["physical"]
    w = 2 * math.pi * np.asarray(frequency)
    return 1j * w * (physical["pair_gate_capacitance_f"]
                     + physical["pair_miller_capacitance_f"] * (1 + first_stage(parameters, index, frequency)))


def feedback_admittance(parameters, index, frequency):
    """Yf = 1 / (R (1 + j w tau))."""
    physical = parameters["settings"][index]["physical"]
    w = 2 * math.pi * np.asarray(frequency)
    return 1 / (physical["feedback_ohm"] * (1 + 1j * w * physical["feedback_delay_s"]))


def summing_admittance(parameters, index, frequency):
    """Ys = Ypair + Gn + Gstring(f) + j w Cn, with the network's own part at the summing node."""
    physical = parameters["settings"][index]["physical"]
    w = 2 * math.pi * np.asarray(frequency)
    string = string_conductance(physical["feedback_ohm"], physical["feedback_delay_s"], frequency)
    return (pair_admittance(parameters, index, frequency) + physical["network_conductance_s"] + string
            + 1j * w * physical["network_capacitance_f"])


def summing_capacitance(parameters, index, at=100e6):
    """Effective capacitance at the summing node, Im(Ys)/w."""
    return summing_admittance(parameters, index, at).imag / (2 * math.pi * at)


def feedback_factor(yin, yf, ysum):
    """beta = Yf / (Yin + Yf + Ys) at the summing node."""
    return yf / (yin + yf + ysum)


def closed_loop_gain(a, yin, yf, ysum):
    """Input pins to follower outputs: G = -(Yin/Yf) T/(1 + T), with T = A beta.

    At low frequency Yin = 1/Rin and Yf = 1/(Rf + Rsw), so G tends to -(Rf + Rsw)/Rin.
    """
    loop = a * feedback_factor(yin, yf, ysum)
    return -(yin / yf) * loop / (1 + loop)


def load_transfer(frequency, rseries, rload, cload):
    """Follower output to load: ZL/(Rs + ZL), ZL = RL/2 parallel with CL, per side."""
    half = rload / 2
    zload = half / (1 + 2j * math.pi * np.asarray(frequency) * half * cload)
    return zload / (rseries + zload)


def dc_load_transfer(parameters, index):
    """h0 = (RL/2) / (Rs + RL/2)."""
    half = parameters["load"]["differential_ohm"] / 2
    return half / (parameters["settings"][index]["physical"]["series_ohm"] + half)


def gain_at_pins(parameters, index, frequency):
    """Closed-loop gain from the input pins to the follower outputs."""
    setting = parameters["settings"][index]
    yin = np.full(np.shape(frequency), 1 / setting["rin_ohm"], dtype=complex)
    return closed_loop_gain(open_loop(parameters, index, frequency), yin,
                            feedback_admittance(parameters, index, frequency),
                            summing_admittance(parameters, index, frequency))


def gain_at_load(parameters, index, frequency):
    """Closed-loop gain from the input pins to the matched load."""
    physical = parameters["settings"][index]["physical"]
    return gain_at_pins(parameters, index, frequency) * load_transfer(
        frequency, physical["series_ohm"], parameters["load"]["differential_ohm"], physical["load_capacitance_f"])


def gain_error_db(parameters, index, frequency):
    """Gain at the follower outputs against the ideal Rf/Rin, in dB."""
    setting = parameters["settings"][index]
    ideal = ideal_gain(setting["rin_ohm"], setting["rf_ohm"], setting["rswitch_ohm"])
    return 20 * np.log10(np.abs(gain_at_pins(parameters, index, frequency)) / ideal)


def bandwidth(frequency, gain):
    """-3 dB frequency against the gain at the lowest frequency, interpolated in log f."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    limit = magnitude_db[0] - 3.0
    below = np.flatnonzero(magnitude_db < limit)
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the gain does not fall through -3 dB inside the sweep")
    i = below[0]
    fraction = (magnitude_db[i - 1] - limit) / (magnitude_db[i - 1] - magnitude_db[i])
    return 10 ** (math.log10(frequency[i - 1]) + fraction * math.log10(frequency[i] / frequency[i - 1]))


def closed_loop_bandwidth(parameters, index, start=1e5, stop=3e9, per_decade=200):
    """-3 dB bandwidth into the matched load, against the gain at 100 kHz as in the ac bench."""
    frequency = np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)
    return bandwidth(frequency, gain_at_load(parameters, index, frequency))


# sampled cross-check: the same runs' AC sweeps of the core, network and load

def _interpolate(frequency, values, at):
    """Complex response at the frequencies asked for, linear in log f."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ValueError(f"frequency outside the measured {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    x = np.log10(frequency)
    return np.interp(np.log10(at), x, values.real) + 1j * np.interp(np.log10(at), x, values.imag)


def sampled_series_resistance(parameters, index):
    """Rs from the sampled load transfer at the lowest frequency, where CL does not count."""
    h0 = parameters["settings"][index]["load_transfer"][0].real
    return parameters["load"]["differential_ohm"] / 2 * (1 / h0 - 1)


def sampled_load_capacitance(parameters, index, at=100e6):
    """CL per side solved from the sampled load transfer at f: 1/ZL = (1 - H)/(Rs H)."""
    setting = parameters["settings"][index]
    h = _interpolate(setting["frequency_hz"], setting["load_transfer"], at)[0]
    rseries = sampled_series_resistance(parameters, index)
    return ((1 - h) / (rseries * h)).imag / (2 * math.pi * at)


def sampled_gain_at_pins(parameters, index, frequency):
    """G from the sampled A, Yin, Yf and Ys = Ypair + Ynode - Yin - Yf."""
    setting = parameters["settings"][index]
    f = setting["frequency_hz"]
    a = _interpolate(f, setting["open_loop"], frequency)
    yin = _interpolate(f, setting["input_admittance"], frequency)
    yf = _interpolate(f, setting["feedback_admittance"], frequency)
    ysum = (_interpolate(f, setting["pair_admittance"], frequency)
            + _interpolate(f, setting["network_admittance"], frequency) - yin - yf)
    return closed_loop_gain(a, yin, yf, ysum)


def sampled_gain_at_load(parameters, index, frequency):
    return sampled_gain_at_pins(parameters, index, frequency) * load_transfer(
        frequency, sampled_series_resistance(parameters, index), parameters["load"]["differential_ohm"],
        sampled_load_capacitance(parameters, index))


def sampled_bandwidth(parameters, index):
    frequency = parameters["settings"][index]["frequency_hz"]
    return bandwidth(frequency, sampled_gain_at_load(parameters, index, frequency))


# offset

def pelgrom_sigma(avt, w, l):
    """sigma(Vt) of one device: AVt / sqrt(W L)."""
    return avt / math.sqrt(w * l)


def input_offset_sigma(parameters, index=0):
    """Offset at the pair's gates from the pair and the loads: both devices of each count."""
    devices, kit, setting = parameters["devices"], parameters["kit_mismatch"], parameters["settings"][index]
    pair = pelgrom_sigma(kit["avt_nfet_01v8_lvt_v_um"], devices["pair"]["w_um"], devices["pair"]["l_um"])
    load = pelgrom_sigma(kit["avt_pfet_01v8_lvt_v_um"], devices["load"]["w_um"], devices["load"]["l_um"])
    ratio = setting["gm_load_s"] / setting["gm_pair_s"]
    return math.sqrt(2) * math.hypot(pair, ratio * load)


def noise_gain(parameters, index=0):
    """1 + (Rf + Rsw)/(Rin + Rs): the pins are not held, so the source counts here."""
    setting = parameters["settings"][index]
    return 1 + (setting["rf_ohm"] + setting["rswitch_ohm"]) / (setting["rin_ohm"] + SOURCE_OHM)


def offset_gain_load(parameters, index=0):
    """Gate offset to the load at DC: the noise gain, less 1/(1 + T0), times the load transfer."""
    beta = 1 / noise_gain(parameters, index)
    loop = dc_open_loop(parameters, index) * beta
    return noise_gain(parameters, index) * loop / (1 + loop) * dc_load_transfer(parameters, index)


def resistor_sigma(parameters, name, resistance):
    """Relative sigma of one res_high_po: body over its area, contact head over its width."""
    kit, size = parameters["kit_mismatch"], parameters["network_resistors"][name]
    head = HEAD_OHM_UM / (size["w"] + HEAD_WIDTH_UM)
    body = resistance - head
    return math.hypot(kit["res_body_um"] / math.sqrt(size["w"] * size["l"]) * body,
                      kit["res_head_um_half"] / math.sqrt(size["w"]) * head) / resistance


def network_offset_sigma(parameters):
    """Offset at the load from the Rf/Rin ratio mismatch at 0 dB, which calibration cannot see.

    The common-mode current from the input pins to the output common mode sets
    v = (Rf/Rin)(Vicm - Vs) e at each follower output.
    """
    setting = parameters["settings"][0]
    ratio_sigma = math.sqrt(2) * math.hypot(resistor_sigma(parameters, "in", setting["rin_ohm"]),
                                            resistor_sigma(parameters, "f1", setting["rf_ohm"]))
    swing = ideal_gain(setting["rin_ohm"], setting["rf_ohm"], setting["rswitch_ohm"]) * (
        parameters["input_common_mode_v"] - setting["summing_node_v"])
    return swing * ratio_sigma * dc_load_transfer(parameters, 0)


def unit_sigma(parameters):
    """Relative sigma of one trim unit (w 1, l 4): gm/ID times sigma(Vt)."""
    trim = parameters["trim"]
    return trim["unit_gm_over_id"] * pelgrom_sigma(parameters["kit_mismatch"]["avt_nfet_01v8_v_um"], 1.0, 4.0)


def bit_currents(units, bits=TRIM_BITS):
    """Current of each bit from its 2^b units, last axis the units in bit order."""
    edges = np.cumsum([0] + [2 ** b for b in range(bits)])
    return np.stack([units[..., edges[b]:edges[b + 1]].sum(axis=-1) for b in range(bits)], axis=-1)


def steered_current(code, bits_current):
    """Ixp - Ixn: a set bit steers its units to xp, a clear one to xn."""
    code = np.asarray(code)
    signs = np.stack([2 * ((code >> b) & 1) - 1 for b in range(bits_current.shape[-1])], axis=-1)
    return (signs * bits_current).sum(axis=-1)


def sar_search(comparator_input, bits=TRIM_BITS):
    """Successive approximation from the MSB: a bit is kept when the comparator input is positive.

    comparator_input(code) gives the comparator's differential input, net of its own offset,
    for an array of codes, one for each draw.
    """
    code = None
    for bit in reversed(range(bits)):
        trial = (1 << bit) if code is None else code | (1 << bit)
        trial = np.asarray(trial)
        keep = comparator_input(trial) > 0
        code = np.where(keep, trial, trial & ~(1 << bit))
    return code


def calibration_yield(parameters, draws, seed, limit_v=3e-3, index=0):
    """Share of power-ups with the trimmed offset at the load within limit and the code off both ends.

    During calibration the comparator sees Acal (vos + vsys_cal) - rcal (Id(code) - Ih) with the
    half unit Ih on xn. In closed loop the load sees Gos (vos + vsys) - rcl Id(code) + vnet.
    The systematic offsets come from the mid-code runs without mismatch.
    """
    trim, calibration, comparator = parameters["trim"], parameters["calibration"], parameters["comparator"]
    rng = np.random.default_rng(seed)
    units_per_code = 2 ** TRIM_BITS - 1
    unit = trim["unit_current_a"]

    # draws
    vos = rng.normal(0, input_offset_sigma(parameters, index), draws)
    vnet = rng.normal(0, network_offset_sigma(parameters), draws)
    vcomp = rng.normal(comparator["offset_mean_v"], comparator["offset_sigma_v"], draws)
    units = unit * (1 + unit_sigma(parameters) * rng.standard_normal((draws, units_per_code)))
    half = trim["half_current_a"] * (1 + unit_sigma(parameters) * rng.standard_normal(draws))
    bits = bit_currents(units)

    # transresistances from the code steps, and the systematic parts at mid code
    mid = 1 << (TRIM_BITS - 1)
    r_cal = -trim["step_cal_v"] / (2 * unit)
    r_load = -trim["step_load_v"] / (2 * unit)
    a_cal = calibration["calibration_gain"]
    g_load = calibration["offset_gain_load"]
    nominal_mid = (2 * mid - units_per_code) * unit
    vsys_cal = (trim["mid_code_cal_v"] + r_cal * (nominal_mid - trim["half_current_a"])) / a_cal
    vsys_load = (trim["mid_code_load_v"] + r_load * nominal_mid) / g_load

    def comparator_input(code):
        return a_cal * (vos + vsys_cal) - r_cal * (steered_current(code, bits) - half) - vcomp

    code = sar_search(comparator_input)
    trimmed = g_load * (vos + vsys_load) - r_load * steered_current(code, bits) + vnet
    inside = (np.abs(trimmed) <= limit_v) & (code >= 1) & (code <= units_per_code - 1)
    return {
        "yield_pct": 100 * inside.mean(),
        "trimmed_sigma_v": float(trimmed.std()),
        "code_low_pct": 100 * float((code < 1).mean()),
        "code_high_pct": 100 * float((code > units_per_code - 1).mean()),
        "codes": code,
        "trimmed_v": trimmed,
    }


def best_code_shift(parameters):
    """Codes between the search's rounding point and the closed-loop zero, without mismatch.

    The search rounds where Acal (v + vsys_cal) = rcal (Id - Ih); the load is zero where
    Gos (v + vsys) = rcl Id. A shift that is not zero moves every landed code the same way.
    """
    trim, calibration = parameters["trim"], parameters["calibration"]
    unit = trim["unit_current_a"]
    r_cal = -trim["step_cal_v"] / (2 * unit)
    r_load = -trim["step_load_v"] / (2 * unit)
    # code at which each crosses zero, from the mid-code value and the step
    mid = 1 << (TRIM_BITS - 1)
    search_zero = mid + trim["mid_code_cal_v"] / (-trim["step_cal_v"])
    load_zero = mid + trim["mid_code_load_v"] / (-trim["step_load_v"])
    # per volt at the gates, how many codes each moves
    search_per_volt = calibration["calibration_gain"] / (2 * unit * r_cal)
    load_per_volt = calibration["offset_gain_load"] / (2 * unit * r_load)
    return {"search_zero_code": search_zero, "load_zero_code": load_zero,
            "search_codes_per_mv": 1e-3 * search_per_volt, "load_codes_per_mv": 1e-3 * load_per_volt}


# noise

def noise_densities(parameters, index):
    """Thermal noise at low frequency, differential, in V/rtHz, with a 100 ohm differential source.

    Per side: v^2 = 4kT R1 (Rf/R1)^2 + 4kT Rf + e^2 (1 + Rf/R1)^2 with R1 = Rs + Rin, and the
    gate-referred e^2 = 4kT gamma/gm1 (1 + gm3/gm1) + the follower's and its sink's over A1^2,
    with A1 = gm1/G1 at low frequency.
    """
    setting = parameters["settings"][index]
    kt4 = 4 * BOLTZMANN * (parameters["temp_c"] + 273.15)
    rin, rf = setting["rin_ohm"], setting["rf_ohm"] + setting["rswitch_ohm"]
    r1 = SOURCE_OHM + rin
    gm1, gm3, gm5, gm7 = (setting[key] for key in ("gm_pair_s", "gm_load_s", "gm_follower_s", "gm_sink_s"))
    a1 = gm1 / setting["physical"]["gain_node_conductance_s"]
    gate = kt4 * GAMMA / gm1 * (1 + gm3 / gm1) + kt4 * GAMMA * (1 / gm5 + gm7 / gm5 ** 2) / a1 ** 2

    h0 = dc_load_transfer(parameters, index)
    rseries = setting["physical"]["series_ohm"]
    half_load = parameters["load"]["differential_ohm"] / 2

    source = 2 * kt4 * SOURCE_OHM * (rf / r1) ** 2 * h0 ** 2
    resistors = 2 * (kt4 * rin * (rf / r1) ** 2 + kt4 * rf) * h0 ** 2
    amplifier = 2 * gate * (1 + rf / r1) ** 2 * h0 ** 2
    series = 2 * kt4 * rseries * (half_load / (half_load + rseries)) ** 2
    total = source + resistors + amplifier + series
    gain_pins_to_load = rf / rin * h0
    return {
        "output_v": math.sqrt(total),
        "input_v": math.sqrt(total - source) / gain_pins_to_load,
        "noise_figure_db": 10 * math.log10(total / source),
    }


# bandpass section

TUNE_BITS = 6
TUNE_CODES = 2 ** TUNE_BITS
BPF_TARGET_HZ = 20e6
BPF_RESISTORS = ("r1_ohm", "rq_ohm", "r2_ohm", "r3_ohm")


def load_bpf_network(mapping, where="bpf_network"):
    """The bandpass network's values at the corner, checked and converted."""
    network = {key: _positive(mapping, key, where) for key in BPF_RESISTORS + ("c1_fixed_f", "c2_fixed_f")}
    for node in ("a", "b"):
        network[f"shunt_{node}_s"] = _non_negative(mapping, f"shunt_{node}_s", where)
        network[f"shunt_{node}_f"] = _non_negative(mapping, f"shunt_{node}_f", where)
    for name in ("c1_bank", "c2_bank"):
        bank = _section(mapping, name, where)
        capacitance = _array(bank, "capacitance_f", f"{where}.{name}", TUNE_BITS)
        switch = _array(bank, "switch_ohm", f"{where}.{name}", TUNE_BITS)
        if np.any(capacitance <= 0) or np.any(switch < 0):
            raise ParameterError(f"{where}.{name}: a capacitance not positive or a switch negative")
        network[name] = {"capacitance_f": capacitance, "switch_ohm": switch}
    return network


def binary_bank(unit_f, msb_ohm, bits=TUNE_BITS):
    """Bit k: 2^k units behind a switch of 2^k fingers, so Ck = 2^k Cu and Rk = Rmsb 2^(bits-1-k)."""
    weight = 2.0 ** np.arange(bits)
    return {"capacitance_f": unit_f * weight, "switch_ohm": msb_ohm * weight[-1] / weight}


def bank_admittance(fixed_f, bank, code, frequency):
    """Yc = j w Cfix + sum over the bits set in the code of j w Ck / (1 + j w Ck Rk)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    admittance = s * fixed_f
    for bit, (capacitance, switch) in enumerate(zip(bank["capacitance_f"], bank["switch_ohm"])):
        if (code >> bit) & 1:
            admittance = admittance + s * capacitance / (1 + s * capacitance * switch)
    return admittance


def bpf_transfer(network, code, frequency, gain, pair):
    """Input pins to amp A's follower outputs, per side of the differential half circuit.

    gain(f) is A from the pair's gates to the follower outputs, pair(f) the pair's Ypair. With
    xa = -A va and xb = -A vb, and R3 from amp B's other side (so it sees -xb):
        Y1 (vin - va) + (YQ + YC1)(xa - va) + Y3 (-xb - va) = (Ypair + Ysa) va
        Y2 (xa - vb) + YC2 (xb - vb) = (Ypair + Ysb) vb
    and so H = xa/vin = -Y1 / (YQ + YC1 + Ya/A + Y2 Y3 / (YC2 + Yb/A)), where Ya and Yb are
    everything at each summing node. With A infinite it is
    -G0 (w0/Q) s / (s^2 + (w0/Q) s + w0^2), w0 = 1/(R C), Q = RQ/R, G0 = RQ/R1.
    """
    frequency = np.asarray(frequency, dtype=float)
    w = 2 * math.pi * frequency
    y1, yq, y2, y3 = (1 / network[key] for key in BPF_RESISTORS)
    yc1 = bank_admittance(network["c1_fixed_f"], network["c1_bank"], code, frequency)
    yc2 = bank_admittance(network["c2_fixed_f"], network["c2_bank"], code, frequency)
    a, ypair = gain(frequency), pair(frequency)
    ya = y1 + yq + yc1 + y3 + ypair + network["shunt_a_s"] + 1j * w * network["shunt_a_f"]
    yb = y2 + yc2 + ypair + network["shunt_b_s"] + 1j * w * network["shunt_b_f"]
    return -y1 / (yq + yc1 + ya / a + y2 * y3 / (yc2 + yb / a))


def bpf_amplifier(parameters, index=0):
    """A(f) and Ypair(f) of the core at one setting, each a function of frequency.

    A is read with the follower driving the series resistors and the load. Amp B drives only
    the network, so its real gain is a little higher and the section's Q a little above ours.
    """
    return (lambda frequency: open_loop(parameters, index, frequency),
            lambda frequency: pair_admittance(parameters, index, frequency))


def _magnitude(transfer, frequency):
    return np.abs(transfer(np.atleast_1d(np.asarray(frequency, dtype=float))))


def _crossing(transfer, level, low, high, steps=60):
    """Frequency between low and high where |H| passes level, by bisection in log f."""
    low_above = _magnitude(transfer, low)[0] > level
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (_magnitude(transfer, middle)[0] > level) == low_above:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def peak_figures(transfer, estimate_hz, span=10.0, points=401, rounds=5):
    """f0 at the largest |H|, Q = f0 / (f+ - f-) between its -3 dB points, and |H(f0)|.

    The peak is searched from estimate/span to estimate*span by zooming a log grid around the
    largest point, and the -3 dB points by bisection on each side of it.
    """
    frequency = np.geomspace(estimate_hz / span, estimate_hz * span, points)
    magnitude = _magnitude(transfer, frequency)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the transfer is not finite")
    i = int(np.argmax(magnitude))
    if i == 0 or i == points - 1:
        raise ValueError(f"no peak between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    edges = frequency[0], frequency[-1]
    for _ in range(rounds):
        frequency = np.geomspace(frequency[max(i - 1, 0)], frequency[min(i + 1, points - 1)], points)
        magnitude = _magnitude(transfer, frequency)
        i = int(np.argmax(magnitude))
    center, peak = frequency[i], magnitude[i]
    level = peak / math.sqrt(2)
    if _magnitude(transfer, edges[0])[0] >= level or _magnitude(transfer, edges[1])[0] >= level:
        raise ValueError("the response does not fall 3 dB on both sides of its peak")
    lower = _crossing(transfer, level, edges[0], center)
    upper = _crossing(transfer, level, center, edges[1])
    return {"f0_hz": center, "q": center / (upper - lower), "gain": peak}


def bpf_estimate_hz(network, code):
    """1 / (2 pi sqrt(R2 R3 C1 C2)) at the code, switches left out."""
    c1 = network["c1_fixed_f"] + sum(c for bit, c in enumerate(network["c1_bank"]["capacitance_f"]) if (code >> bit) & 1)
    c2 = network["c2_fixed_f"] + sum(c for bit, c in enumerate(network["c2_bank"]["capacitance_f"]) if (code >> bit) & 1)
    return 1 / (2 * math.pi * math.sqrt(network["r2_ohm"] * network["r3_ohm"] * c1 * c2))


def bpf_figures(network, code, gain, pair):
    """f0, Q and gain at f0 of the section at one tune code."""
    if not 0 <= code < TUNE_CODES:
        raise ValueError(f"tune code {code} outside 0 to {TUNE_CODES - 1}")
    return peak_figures(lambda f: bpf_transfer(network, code, f, gain, pair), bpf_estimate_hz(network, code))


def bpf_tuned_code(network, gain, pair, target_hz=BPF_TARGET_HZ):
    """The code whose f0 is nearest the target, with f0 at every code."""
    centers = np.array([bpf_figures(network, code, gain, pair)["f0_hz"] for code in range(TUNE_CODES)])
    return int(np.argmin(np.abs(centers - target_hz))), centers


def bpf_network_from_probes(readings, frequency):
    """Network values from admittances read with one summing-node pair driven at a time.

    readings[0] is at code 0 and readings[k + 1] with bit k alone. At code 0: Y1 = Ysa,in;
    YQ + YC1 = Ysa,outa; Y3 = -Ysa,outb (sides crossed); Y2 = Ysb,outa; YC2 = Ysb,outb. RQ is
    taken from the real part of YQ + YC1, because the capacitors have no loss with the bank off.
    Bit k's branch is the step it makes alone: 1/(Y(bit k) - Y(0)) = Rk + 1/(j w Ck). The
    shunt at each summing node is its own admittance beyond those branches.
    """
    w = 2 * math.pi * frequency
    if len(readings) != TUNE_BITS + 1:
        raise ValueError(f"{len(readings)} codes read, expected {TUNE_BITS + 1}")
    base = readings[0]
    yq_c1 = base["suma_outa"]
    network = {
        "r1_ohm": 1 / base["suma_in"].real,
        "rq_ohm": 1 / yq_c1.real,
        "r2_ohm": 1 / base["sumb_outa"].real,
        "r3_ohm": -1 / base["suma_outb"].real,
        "c1_fixed_f": yq_c1.imag / w,
        "c2_fixed_f": base["sumb_outb"].imag / w,
    }
    shunt_a = base["suma_self"] - base["suma_in"] - yq_c1 + base["suma_outb"]
    shunt_b = base["sumb_self"] - base["sumb_outa"] - base["sumb_outb"]
    network.update({"shunt_a_s": shunt_a.real, "shunt_a_f": shunt_a.imag / w,
                    "shunt_b_s": shunt_b.real, "shunt_b_f": shunt_b.imag / w})
    for name, key in (("c1_bank", "suma_outa"), ("c2_bank", "sumb_outb")):
        branch = 1 / np.array([reading[key] - base[key] for reading in readings[1:]])
        network[name] = {"capacitance_f": (-1 / (w * branch.imag)).tolist(), "switch_ohm": branch.real.tolist()}
    return network


def bpf_summary(network, parameters, index=0):
    """Lines for the bench: the code for 20 MHz, its f0, Q and gain, and the tuning range."""
    gain, pair = bpf_amplifier(parameters, index)
    code, centers = bpf_tuned_code(network, gain, pair)
    tuned = bpf_figures(network, code, gain, pair)
    return [
        f"model_bpf_code = {code}",
        f"model_bpf_f0_mhz = {tuned['f0_hz'] / 1e6:.4f}",
        f"model_bpf_q = {tuned['q']:.4f}",
        f"model_bpf_gain_db = {20 * math.log10(tuned['gain']):.4f}",
        f"model_bpf_f0_code0_mhz = {centers[0] / 1e6:.4f}",
        f"model_bpf_f0_code63_mhz = {centers[-1] / 1e6:.4f}",
        f"model_bpf_r1_ohm = {network['r1_ohm']:.2f}",
        f"model_bpf_rq_ohm = {network['rq_ohm']:.2f}",
        f"model_bpf_r2_ohm = {network['r2_ohm']:.2f}",
        f"model_bpf_r3_ohm = {network['r3_ohm']:.2f}",
        f"model_bpf_c1_fixed_pf = {1e12 * network['c1_fixed_f']:.4f}",
        f"model_bpf_unit_ff = {1e15 * network['c1_bank']['capacitance_f'][0]:.3f}",
        f"model_bpf_switch_msb_ohm = {network['c1_bank']['switch_ohm'][-1]:.3f}",
        f"model_bpf_shunt_a_ms = {1e3 * network['shunt_a_s']:.4f}",
        f"model_bpf_open_loop20 = {abs(gain(np.array([BPF_TARGET_HZ]))[0]):.3f}",
    ]


# summary lines for the bench

def summary(parameters):
    lines = []
    for index, setting_db in enumerate(SETTINGS_DB):
        setting = parameters["settings"][index]
        physical = setting["physical"]
        noise = noise_densities(parameters, index)
        lines += [
            f"model_ideal_{setting_db}_db = {20 * math.log10(ideal_gain(setting['rin_ohm'], setting['rf_ohm'], setting['rswitch_ohm'])):.4f}",
            f"model_gain_error20_{setting_db}_db = {gain_error_db(parameters, index, [20e6])[0]:.4f}",
            f"model_bw{setting_db}_mhz = {closed_loop_bandwidth(parameters, index) / 1e6:.2f}",
            f"model_sampled_bw{setting_db}_mhz = {sampled_bandwidth(parameters, index) / 1e6:.2f}",
            f"model_a0_{setting_db}_db = {20 * math.log10(dc_open_loop(parameters, index)):.3f}",
            f"model_gain_node_pole_{setting_db}_mhz = {physical['gain_node_conductance_s'] / (2 * math.pi * physical['gain_node_capacitance_f']) / 1e6:.2f}",
            f"model_gain_node_{setting_db}_pf = {1e12 * physical['gain_node_capacitance_f']:.4f}",
            f"model_follower_gain_{setting_db} = {physical['follower_gain']:.4f}",
            f"model_follower_pole_{setting_db}_mhz = {physical['follower_pole_hz'] / 1e6:.0f}",
            f"model_pair_gate_{setting_db}_ff = {1e15 * physical['pair_gate_capacitance_f']:.1f}",
            f"model_pair_miller_{setting_db}_ff = {1e15 * physical['pair_miller_capacitance_f']:.1f}",
            f"model_feedback_{setting_db}_ohm = {physical['feedback_ohm']:.2f}",
            f"model_feedback_delay_{setting_db}_ps = {1e12 * physical['feedback_delay_s']:.2f}",
            f"model_network_{setting_db}_ff = {1e15 * physical['network_capacitance_f']:.1f}",
            f"model_rswitch_{setting_db}_ohm = {setting['rswitch_ohm']:.2f}",
            f"model_csum_{setting_db}_ff = {1e15 * summing_capacitance(parameters, index):.1f}",
            f"model_cload_{setting_db}_pf = {1e12 * physical['load_capacitance_f']:.4f}",
            f"model_rseries_{setting_db}_ohm = {physical['series_ohm']:.3f}",
            f"model_noise_out_{setting_db}_nv = {1e9 * noise['output_v']:.3f}",
            f"model_noise_in_{setting_db}_nv = {1e9 * noise['input_v']:.3f}",
            f"model_nf_{setting_db}_db = {noise['noise_figure_db']:.3f}",
        ]
    shift = best_code_shift(parameters)
    trim, calibration = parameters["trim"], parameters["calibration"]
    lines += [
        f"model_offset_untrimmed_sigma_mv = {1e3 * input_offset_sigma(parameters) * offset_gain_load(parameters):.4f}",
        f"model_offset_gain_load = {offset_gain_load(parameters):.4f}",
        f"sim_offset_gain_load = {calibration['offset_gain_load']:.4f}",
        f"model_network_offset_sigma_mv = {1e3 * network_offset_sigma(parameters):.4f}",
        f"model_lsb_load_mv = {-1e3 * trim['step_load_v']:.4f}",
        f"model_lsb_cal_mv = {-1e3 * trim['step_cal_v']:.4f}",
        f"model_calibration_gain = {calibration['calibration_gain']:.3f}",
        f"model_comparator_sigma_mv = {1e3 * parameters['comparator']['offset_sigma_v']:.3f}",
        f"model_comparator_mean_mv = {1e3 * parameters['comparator']['offset_mean_v']:.3f}",
        f"model_comparator_at_load_sigma_mv = {1e3 * parameters['comparator']['offset_sigma_v'] / calibration['calibration_gain'] * calibration['offset_gain_load']:.4f}",
        f"model_half_unit_lsb = {trim['half_current_a'] / (2 * trim['unit_current_a']):.4f}",
        f"model_unit_sigma_pct = {100 * unit_sigma(parameters):.3f}",
        f"model_search_zero_code = {shift['search_zero_code']:.3f}",
        f"model_load_zero_code = {shift['load_zero_code']:.3f}",
        f"model_search_codes_per_mv = {shift['search_codes_per_mv']:.4f}",
        f"model_load_codes_per_mv = {shift['load_codes_per_mv']:.4f}",
    ]
    return lines
