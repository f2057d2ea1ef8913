#!/usr/bin/env python3
"""Block runs at one corner, the Python model of Pindra, the whole circuit's gain at 100 MHz and the bandpass section's tuning."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))

import pindra_model as model  # noqa: E402
import wrdata  # noqa: E402

SETTINGS_DB = model.SETTINGS_DB
SPOT_HZ = 100e6
YIELD_DRAWS = 20000
YIELD_SEED = 20250
LOAD_OHM = 100.0

# The physical parameters are read at 20 MHz, five times below the compared frequency.
PROBE_HZ = 20e6

# The opened core must sit at the closed core's operating point for its probes to count.
OPEN_GM_TOLERANCE = 0.02

DECKS = HERE / "decks"
TRIM = ROOT / "spice" / "pindra_trim.spice"

# log lines that void a run even when ngspice exits with 0
FAILURE_MARKS = ("timestep too small", "iteration limit", "simulation(s) aborted", "singular matrix",
                 "no convergence", "measurement failed", "meas failed")

class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name}: no file {settings[name]}")
    return settings


def fill(name, **fields):
    """A deck of model/decks with its placeholders filled; one left unfilled is an error."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    text = path.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{path.name}: left unfilled: {' '.join(sorted(set(left)))}")
    return text


def run_deck(directory, name, text):
    """Run one deck with ngspice in batch mode and return its log."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(("error", "fatal")) or any(mark in lowered for mark in FAILURE_MARKS):
            raise BenchError(f"{deck.name}: {line.strip()}")
    return text


def printed(log, deck):
    """Every 'name = number' line of a log, names in order with their values."""
    values = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {match.group(1)} is {match.group(2)}")
        values.append((match.group(1), value))
    return values


def take(values, name, deck):
    found = [value for key, value in values if key == name]
    if not found:
        raise BenchError(f"{deck}: no figure {name} in the log")
    return found[-1]


# devices of the core, found by their connections in the netlist that is simulated

ROLES = {
    "pair": ("nfet_01v8_lvt", lambda d, g, s: g in ("sump", "sumn")),
    "load": ("pfet_01v8_lvt", lambda d, g, s: g == "vcmfb" and "vdd" in (d, s)),
    "follower": ("nfet_01v8_lvt", lambda d, g, s: g in ("xp", "xn") and "vdd" in (d, s)),
    "sink": ("nfet_01v8", lambda d, g, s: g == "vbn"),
}


def subcircuit(netlist_text, name):
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == name:
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance_size(fields):
    size = {}
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() in ("w", "l", "nf") and value:
            size[key.lower()] = float(value)
    if "w" not in size or "l" not in size:
        raise BenchError(f"no w or l on {fields[0]}")
    return size


def core_devices(netlist_text):
    """One instance of each role in pindra_amp, with its size, and how many there are."""
    found = {role: [] for role in ROLES}
    for line in subcircuit(netlist_text, "pindra_amp"):
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        drain, gate, source, kit_model = fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5].lower()
        for role, (device, connected) in ROLES.items():
            if kit_model == f"sky130_fd_pr__{device}" and connected(drain, gate, source):
                size = instance_size(fields)
                found[role].append({"instance": fields[0].lower(), "model": device,
                                    "w_um": size["w"], "l_um": size["l"]})
    for role, devices in found.items():
        if len(devices) != 2:
            raise BenchError(f"pindra_amp: {len(devices)} devices taken for the {role}, expected 2")
        if devices[0]["w_um"] != devices[1]["w_um"] or devices[0]["l_um"] != devices[1]["l_um"]:
            raise BenchError(f"pindra_amp: the two {role} devices differ in size")
    return {role: devices[0] for role, devices in found.items()}


def network_resistors(netlist_text):
    """Width and length of Rin and of every Rf segment on the positive side, found by their
    ends, because a drawn network's devices are renumbered."""
    ends = {frozenset(("inp", "sump")): "in", frozenset(("sump", "tap0p")): "f1",
            frozenset(("tap0p", "tap1p")): "f2", frozenset(("tap1p", "tap2p")): "f3",
            frozenset(("tap2p", "tap3p")): "f4"}
    resistors = {}
    for line in subcircuit(netlist_text, "pindra_fbnet"):
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 5 or "res_" not in fields[4].lower():
            continue
        name = ends.get(frozenset((fields[1].lower(), fields[2].lower())))
        if name:
            if name in resistors:
                raise BenchError(f"pindra_fbnet: two resistors for segment {name}")
            resistors[name] = instance_size(fields)
    if "in" not in resistors or "f1" not in resistors:
        raise BenchError("pindra_fbnet: no Rin or Rf segments found")
    return resistors


def kit_mismatch(header_text):
    """The kit's mismatch coefficients, from its models_global.spice."""
    paths = [line.split()[1] for line in header_text.splitlines()
             if line.lower().startswith(".include") and line.endswith("models_global.spice")]
    if len(paths) != 1:
        raise BenchError("the header includes no single models_global.spice")
    text = Path(paths[0]).read_text()
    coefficients = {}
    for name, value in re.findall(r"\+\s*sw_mm_(\S+)\s*=\s*([0-9.eE+-]+)", text):
        coefficients[name] = float(value)
    wanted = {
        "avt_nfet_01v8_lvt_v_um": "vth0_sky130_fd_pr__nfet_01v8_lvt",
        "avt_pfet_01v8_lvt_v_um": "vth0_sky130_fd_pr__pfet_01v8_lvt",
        "avt_nfet_01v8_v_um": "vth0_sky130_fd_pr__nfet_01v8",
        "res_body_um": "sky130_fd_pr__res_high_po",
        "res_head_um_half": "sky130_fd_pr__res_generic_po_head",
    }
    missing = [kit for kit in wanted.values() if kit not in coefficients]
    if missing:
        raise BenchError(f"{paths[0]}: no sw_mm_ entry for {', '.join(missing)}")
    return {key: coefficients[kit] for key, kit in wanted.items()}


def unit_device():
    """Model and sizes of the trim DAC's first unit source, as in the DAC's schematic."""
    for line in TRIM.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == "xu0_0":
            sizes = [word for word in words if "=" in word]
            return " ".join([words[-1 - len(sizes)], *sizes])
    raise BenchError(f"{TRIM}: no unit source xu0_0")


def complex_value(values, stem, index, deck):
    """A complex reading printed as STEM_reK and STEM_imK for setting K."""
    return take(values, f"{stem}_re{index}", deck) + 1j * take(values, f"{stem}_im{index}", deck)


def block_runs(env, directory, netlist_text):
    devices = core_devices(netlist_text)
    deck = fill("blocks", HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT,
                UNIT=unit_device(), PROBE=f"{PROBE_HZ:.6g}",
                **{role.upper(): device["instance"] for role, device in devices.items()})
    log = run_deck(directory, "blocks", deck)
    values = printed(log, "blocks.sp")

    settings = []
    for index in range(len(SETTINGS_DB)):
        names, data, _ = wrdata.read(directory / f"open{index}.dat")
        columns = {name: data[:, names.index(name)] for name in names[1:]}
        frequency = data[:, 0]
        settings.append({
            "setting_db": SETTINGS_DB[index],
            "rin_ohm": take(values, f"rin{index}", "blocks.sp"),
            "rf_ohm": take(values, f"rf{index}", "blocks.sp"),
            "rswitch_ohm": take(values, f"rsw{index}", "blocks.sp"),
            "summing_node_v": take(values, f"vsum{index}", "blocks.sp"),
            "gm_pair_s": take(values, f"gm_pair{index}", "blocks.sp"),
            "gm_load_s": take(values, f"gm_load{index}", "blocks.sp"),
            "gm_follower_s": take(values, f"gm_follower{index}", "blocks.sp"),
            "gm_sink_s": take(values, f"gm_sink{index}", "blocks.sp"),
            "frequency_hz": frequency.tolist(),
            "open_loop_re": columns["a_re"].tolist(),
            "open_loop_im": columns["a_im"].tolist(),
            "pair_admittance_re_s": columns["ypair_re"].tolist(),
            "pair_admittance_im_s": columns["ypair_im"].tolist(),
            "network_admittance_re_s": columns["ysum_re"].tolist(),
            "network_admittance_im_s": columns["ysum_im"].tolist(),
            "feedback_admittance_re_s": columns["yfeedback_re"].tolist(),
            "feedback_admittance_im_s": columns["yfeedback_im"].tolist(),
            "input_admittance_re_s": columns["yinput_re"].tolist(),
            "input_admittance_im_s": columns["yinput_im"].tolist(),
            "load_transfer_re": columns["hload_re"].tolist(),
            "load_transfer_im": columns["hload_im"].tolist(),
            "probes": {key: complex_value(values, f"probe_{key}", index, "blocks.sp")
                       for key in ("network", "feedback", "input")},
        })

    trim = {
        "unit_current_a": take(values, "unit_current", "blocks.sp"),
        "half_current_a": take(values, "half_current", "blocks.sp"),
        "unit_gm_over_id": take(values, "unit_gm_over_id", "blocks.sp"),
        "step_load_v": take(values, "step_load0", "blocks.sp"),
        "step_cal_v": take(values, "step_out1", "blocks.sp"),
        "mid_code_load_v": take(values, "mid_load0", "blocks.sp"),
        "mid_code_cal_v": take(values, "mid_out1", "blocks.sp"),
    }
    calibration = {
        "offset_gain_load": take(values, "offset_gain_load0", "blocks.sp"),
        "offset_gain_out": take(values, "offset_gain_out0", "blocks.sp"),
        "calibration_gain": take(values, "offset_gain_out1", "blocks.sp"),
    }
    return devices, settings, trim, calibration


def probe_run(env, directory, devices, settings):
    """The core opened at its summing nodes, held at each setting's closed level and probed."""
    levels = " ".join(f"{setting['summing_node_v']:.9g}" for setting in settings)
    deck = fill("probe", HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT,
                PAIR=devices["pair"]["instance"], PROBE=f"{PROBE_HZ:.6g}", LEVELS=levels)
    log = run_deck(directory, "probe", deck)
    values = printed(log, "probe.sp")
    for index, setting in enumerate(settings):
        opened = take(values, f"open_gm_pair{index}", "probe.sp")
        if abs(opened / setting["gm_pair_s"] - 1) > OPEN_GM_TOLERANCE:
            raise BenchError(f"probe.sp: the opened pair's gm {opened:.5g} S is not the closed core's "
                             f"{setting['gm_pair_s']:.5g} S at {SETTINGS_DB[index]} dB")
        setting["probes"].update({key: complex_value(values, f"probe_{key}", index, "probe.sp")
                                  for key in ("gate", "first_stage", "gain_node", "follower", "load")})


def physical_settings(settings):
    """Each setting's physical parameters from its probes.

    Returns, for each setting, how far (gm1 - j w Cm)/Ynode with gm1 from the operating point
    misses the first stage's gain as probed.
    """
    misses = []
    for setting in settings:
        probes = setting.pop("probes")
        physical = model.physical_from_probes(probes, PROBE_HZ, LOAD_OHM)
        setting["physical"] = physical
        stage = (setting["gm_pair_s"] - 2j * math.pi * PROBE_HZ * physical["pair_miller_capacitance_f"]) / probes["gain_node"]
        misses.append(abs(stage / probes["first_stage"]) - 1)
    return misses


def comparator_run(env, directory):
    deck = fill("comparator", HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"])
    copies = len(re.findall(r"(?m)^x\d+ .*pindra_comp\s*$", deck))
    log = run_deck(directory, "comparator", deck)
    values = printed(log, "comparator.sp")
    stuck = [value for key, value in values if key == "comparator_stuck"]
    if stuck:
        raise BenchError(f"comparator.sp: copies {', '.join(str(int(v)) for v in stuck)} never switched")
    offsets = np.array([value for key, value in values if key == "comparator_offset"])
    if copies < 2 or len(offsets) != copies:
        raise BenchError(f"comparator.sp: {len(offsets)} offsets read from {copies} copies")
    return {"copies": len(offsets), "offset_mean_v": float(offsets.mean()),
            "offset_sigma_v": float(offsets.std(ddof=1)), "offsets_v": offsets.tolist()}


BPF_READINGS = ("suma_in", "suma_outa", "suma_outb", "suma_self", "sumb_outa", "sumb_outb", "sumb_self")


def bpf_network_run(env, directory, netlist_text):
    """The bandpass network alone, its admittances at code 0 and with each bit alone."""
    subcircuit(netlist_text, "pindra_bpf_net")
    deck = fill("bpf_net", HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], PROBE=f"{PROBE_HZ:.6g}")
    log = run_deck(directory, "bpf_net", deck)
    values = printed(log, "bpf_net.sp")
    readings = [{key: complex_value(values, key, index, "bpf_net.sp") for key in BPF_READINGS}
                for index in range(model.TUNE_BITS + 1)]
    return model.bpf_network_from_probes(readings, PROBE_HZ)


def closed_loop_run(env, directory):
    deck = fill("closed", HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT,
                SPOT=f"{SPOT_HZ:.6g}")
    log = run_deck(directory, "closed", deck)
    values = printed(log, "closed.sp")
    return [(take(values, f"sim_gain{k}", "closed.sp"), take(values, f"sim_phase{k}", "closed.sp"))
            for k in range(len(SETTINGS_DB))]


def main():
    env = environment()
    directory = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()

    devices, settings, trim, calibration = block_runs(env, directory, netlist_text)
    probe_run(env, directory, devices, settings)
    stage_misses = physical_settings(settings)
    comparator = comparator_run(env, directory)
    bpf_network = bpf_network_run(env, directory, netlist_text)
    parameters = {
        "corner": env["SIGNOFF_CORNER"],
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "vdd_v": float(env["SIGNOFF_VDD"]),
        "input_common_mode_v": 0.9,
        "load": {"differential_ohm": LOAD_OHM},
        "devices": devices,
        "kit_mismatch": kit_mismatch(header_text),
        "network_resistors": network_resistors(netlist_text),
        "settings": settings,
        "trim": trim,
        "calibration": calibration,
        "comparator": comparator,
        "bpf_network": bpf_network,
    }
    path = directory / "pindra_model.json"
    path.write_text(json.dumps(parameters, indent=1))

    loaded = model.load_parameters(path)
    network = model.load_bpf_network(json.loads(path.read_text()).get("bpf_network"))
    simulated = closed_loop_run(env, directory)

    # the row's figure from the physical form, the sampled form beside it
    for index, setting in enumerate(SETTINGS_DB):
        model_db = 20 * math.log10(abs(model.gain_at_load(loaded, index, np.array([SPOT_HZ]))[0]))
        sampled_db = 20 * math.log10(abs(model.sampled_gain_at_load(loaded, index, np.array([SPOT_HZ]))[0]))
        sim_db = simulated[index][0]
        print(f"model_gain100_{setting}_db = {model_db:.4f}")
        print(f"sim_gain100_{setting}_db = {sim_db:.4f}")
        print(f"gain_error_db = {abs(model_db - sim_db):.4f}")
        print(f"model_sampled_gain100_{setting}_db = {sampled_db:.4f}")
        print(f"model_sampled_error100_{setting}_db = {abs(sampled_db - sim_db):.4f}")
        print(f"model_probe_stage_error_{setting}_pct = {100 * stage_misses[index]:.3f}")

    for line in model.summary(loaded):
        print(line)
    for line in model.bpf_summary(network, loaded):
        print(line)

    if env["SIGNOFF_CORNER"] == "slow":
        result = model.calibration_yield(loaded, YIELD_DRAWS, YIELD_SEED)
        print(f"cal_yield_pct = {result['yield_pct']:.3f}")
        print(f"model_trimmed_offset_3sigma_mv = {3e3 * result['trimmed_sigma_v']:.4f}")
        print(f"model_code_low_pct = {result['code_low_pct']:.3f}")
        print(f"model_code_high_pct = {result['code_high_pct']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ParameterError, wrdata.RecordError, ValueError, ZeroDivisionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
