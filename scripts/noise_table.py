#!/usr/bin/env python3
"""Noise figure and the output noise of each block from the .noise run of benches/noise.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import RecordError as NoiseError

SPOT_HZ = 50e6
REFERENCE_K = 290.0
KELVIN = 273.15
SOURCE = ("rsp", "rsn")

# The device parts must add up, in power, to ngspice's total. A part counted twice
# (a generator and its device total) would be off by far more than this.
ADD_UP_TOLERANCE = 0.01

GROUPS = ["rin", "feedback", "input_pair", "loads", "followers", "tail",
          "cm_loop", "series", "source", "rest"]
LABELS = {
    "rin": "input resistors Rin",
    "feedback": "feedback string",
    "input_pair": "input pair",
    "loads": "loads",
    "followers": "followers",
    "tail": "tail",
    "cm_loop": "common-mode loop",
    "series": "series resistors",
    "source": "source resistors",
    "rest": "rest",
}

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
AMP = "pindra_amp"
NETWORK = "pindra_fbnet"


# spot file: `print all` of the noise plot at one frequency

def read_spot(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a line 'name = number'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {name} = {text} is not a noise density")
        if name.lower() in values:
            raise NoiseError(f"{path}:{number}: {name} appears twice")
        values[name.lower()] = value
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path}: no {name}")
    return values


def device_parts(values):
    """Output noise density of each element, from its total rather than its generators.

    ngspice names an element's total onoise_NAME (onoise.NAME for BSIM4) and each of
    its generators NAME_thermal, NAME.id and so on, so a name that extends another
    name at a '_' or '.' is a generator and is left out.
    """
    elements = {}
    for name, value in values.items():
        if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum":
            elements[name[len("onoise_"):]] = value
    totals = {}
    for name, value in elements.items():
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:index] in elements for index in cuts):
            totals[name] = value
    if not totals:
        raise NoiseError("no device parts: was the noise run given a points-per-summary count?")
    return totals


def instance(element):
    """The instance of the deck that an element belongs to, as a path without the type letter."""
    parts = element.split(".")
    if len(parts) == 1:
        return element
    path = parts[1:]
    if len(path) > 1 and not path[-1].startswith("x"):
        path = path[:-1]
    return ".".join(path)


# roles of the devices of the amplifier and the feedback network, from the netlist that was simulated

def subckt_instances(netlist, cell):
    """Nets, model last, of each instance of one subcircuit of the netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            instances[head] = [word.lower() for word in words[1:] if "=" not in word]
    if not instances:
        raise NoiseError(f"{path}: no subcircuit {cell} with instances")
    return instances


def amp_roles(netlist):
    """Role of each instance of pindra_amp, from its model and its gate net."""
    return {name: amp_role(nets) for name, nets in subckt_instances(netlist, AMP).items()}


def amp_role(nets):
    model = nets[-1]
    if "res_" in model:
        return "tail"
    if "fet" not in model or len(nets) < 5:
        return "rest"
    gate = nets[1]
    if gate in ("sump", "sumn"):
        return "input_pair"
    if gate == "vcmfb":
        return "loads"
    if gate in ("xp", "xn", "vbn"):
        return "followers"
    if gate.startswith("sel"):
        return "tail"
    return "rest"


def block_roles(netlist):
    """Roles of the instances of the amplifier and of the feedback network, by block instance."""
    network = {name: network_role(nets) for name, nets in subckt_instances(netlist, NETWORK).items()}
    return {"xamp": amp_roles(netlist), "xfbnet": network}


def network_role(nets):
    """Rin joins an input pin to its summing node. The other resistors, but the short's gate
    resistor and the tied-off dummies, and the tap switches are the feedback string."""
    model = nets[-1]
    if "res_" in model:
        ends = set(nets[:2])
        if ends in ({"inp", "sump"}, {"inn", "sumn"}):
            return "rin"
        if "cal" in ends or ends <= {"vss", "vdd"}:
            return "rest"
        return "feedback"
    if "fet" in model and len(nets) >= 5 and nets[1].startswith("sel"):
        return "feedback"
    return "rest"


def group_of(path, roles):
    parts = path.split(".")
    if path in SOURCE:
        return "source"
    if parts[:2] != ["xdut", "xasm"] or len(parts) < 3:
        return "rest"
    block, leaf = parts[2], parts[3] if len(parts) > 3 else ""
    if block == "xrser":
        return "series"
    if block == "xcmfb":
        return "cm_loop"
    if block in ("xamp", "xfbnet"):
        cell = AMP if block == "xamp" else NETWORK
        if leaf not in roles.get(block, {}):
            raise NoiseError(f"{path}: no instance {leaf} in {cell} of the netlist")
        return roles[block][leaf]
    return "rest"


# figures

def noise_figure_db(total_v2, source_v2, temp_c):
    """NF with the source's share referred from the run's temperature to 290 K."""
    if source_v2 <= 0:
        raise NoiseError("the source resistors make no output noise")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C is not above absolute zero")
    reference = source_v2 * REFERENCE_K / kelvin
    return 10 * math.log10((total_v2 - source_v2 + reference) / reference)


def spot_table(values, roles, temp_c, frequency=SPOT_HZ):
    if abs(values["frequency"] / frequency - 1) > 1e-6:
        raise NoiseError(f"the spot run is at {values['frequency']:.6g} Hz, not {frequency:.6g} Hz")
    parts = device_parts(values)
    missing = [name for name in SOURCE if name not in parts]
    if missing:
        raise NoiseError(f"no part for source resistor {', '.join(missing)}")

    total_v2 = values["onoise_spectrum"] ** 2
    summed_v2 = sum(value ** 2 for value in parts.values())
    if total_v2 <= 0 or abs(summed_v2 / total_v2 - 1) > ADD_UP_TOLERANCE:
        raise NoiseError(f"device parts add up to {math.sqrt(summed_v2):.4g} V/rtHz, "
                         f"the total is {values['onoise_spectrum']:.4g} V/rtHz")

    devices = {}
    for element, value in parts.items():
        path = instance(element)
        devices[path] = devices.get(path, 0.0) + value ** 2
    groups = dict.fromkeys(GROUPS, 0.0)
    placed = {}
    for path, power in devices.items():
        group = group_of(path, roles)
        groups[group] += power
        placed[path] = group

    source_v2 = sum(parts[name] ** 2 for name in SOURCE)
    return {
        "total_v2": total_v2,
        "nf_db": noise_figure_db(total_v2, source_v2, temp_c),
        "nf_own_temp_db": 10 * math.log10(total_v2 / source_v2),
        "groups": groups,
        "devices": devices,
        "placed": placed,
    }


def sweep_table(path, temp_c):
    """Frequency, total and source densities, and NF at each point of the sweep."""
    names, data, _ = wrdata.read(path)
    wanted = ["onoise_spectrum", *(f"onoise_{name}" for name in SOURCE)]
    lower = [name.lower() for name in names]
    missing = [name for name in wanted if name not in lower]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and increasing")
    total = data[:, lower.index("onoise_spectrum")]
    source = np.sqrt(sum(data[:, lower.index(f"onoise_{name}")] ** 2 for name in SOURCE))
    nf = [noise_figure_db(t ** 2, s ** 2, temp_c) for t, s in zip(total, source)]
    return frequency, total, source, np.array(nf)


# files for the datasheet

def write_groups(path, table):
    total = table["total_v2"]
    with open(path, "w") as out:
        out.write("# output noise at 50 MHz by block: density (nV/rtHz) and share of the output power (%)\n")
        out.write(f"# nf_db {table['nf_db']:.4f} (source at 290 K), "
                  f"{table['nf_own_temp_db']:.4f} (source at the run's temperature)\n")
        for group in GROUPS:
            power = table["groups"][group]
            out.write(f"{group:<12} {math.sqrt(power) * 1e9:12.5g} {100 * power / total:12.5g}\n")


def write_devices(path, table):
    total = table["total_v2"]
    ranked = sorted(table["devices"].items(), key=lambda item: -item[1])
    with open(path, "w") as out:
        out.write("# output noise at 50 MHz by instance: group, density (nV/rtHz), share (%)\n")
        for name, power in ranked:
            out.write(f"{name:<40} {table['placed'][name]:<12} "
                      f"{math.sqrt(power) * 1e9:12.5g} {100 * power / total:12.5g}\n")


def write_sweep(path, frequency, total, source, nf):
    with open(path, "w") as out:
        out.write("frequency onoise_nv source_nv nf_db\n")
        for row in zip(frequency, total * 1e9, source * 1e9, nf):
            out.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def read_groups(path):
    """Group densities in nV/rtHz and shares in % from a noise_groups.txt file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    groups = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in GROUPS:
            raise NoiseError(f"{path}:{number}: not a line 'group density share'")
        try:
            groups[words[0]] = (float(words[1]), float(words[2]))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not numbers") from None
    if set(groups) != set(GROUPS):
        raise NoiseError(f"{path}: groups missing: {', '.join(g for g in GROUPS if g not in groups)}")
    return groups


def run_temperature(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise NoiseError("no --temp given and SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP={text} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise figure and block shares from a .noise run.")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--temp", type=float, help="run temperature in C, default $SIGNOFF_TEMP")
    args = parser.parse_args(argv)

    try:
        folder = args.folder or wrdata.in_run_folder("noise_50mhz.txt").parent
        temp_c = run_temperature(args.temp)
        roles = block_roles(folder / "cells.spice")
        table = spot_table(read_spot(folder / "noise_50mhz.txt"), roles, temp_c)
        sweep = sweep_table(folder / "noise_sweep.dat", temp_c)
        write_groups(folder / "noise_groups.txt", table)
        write_devices(folder / "noise_devices.txt", table)
        write_sweep(folder / "noise_nf.dat", *sweep)
    except NoiseError as error:
        print(f"noise_table.py: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {table['nf_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
