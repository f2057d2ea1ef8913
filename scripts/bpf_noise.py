#!/usr/bin/env python3
"""Noise figure of the bandpass section at 20 MHz and the output noise of each of its parts."""

import argparse
import math
import sys
from pathlib import Path

import noise_table
import wrdata
from noise_table import NoiseError

SPOT_HZ = 20e6
SECTION = ["xdut", "xasm"]

GROUPS = ["r1", "rq", "r2", "r3", "cm_feed", "banks", "amp_a", "amp_b", "cmfb_a", "cmfb_b",
          "bias", "series", "source", "load", "rest"]
BLOCKS = {"xampa": "amp_a", "xampb": "amp_b", "xcmfba": "cmfb_a", "xcmfbb": "cmfb_b",
          "xbias": "bias", "xrser": "series"}

# network instances by name: xr1p, xrqn, xfap1, xc1p3_0, xs2n5 and so on
NETWORK_PREFIXES = [("xr1", "r1"), ("xrq", "rq"), ("xr2", "r2"), ("xr3", "r3"),
                    ("xf", "cm_feed"), ("xc", "banks"), ("xs", "banks")]


def group_of(path):
    if path in noise_table.SOURCE:
        return "source"
    if path == "rl":
        return "load"
    parts = path.split(".")
    if parts[:2] != SECTION or len(parts) < 3:
        return "rest"
    block = parts[2]
    if block in BLOCKS:
        return BLOCKS[block]
    if block == "xnet" and len(parts) > 3:
        for prefix, group in NETWORK_PREFIXES:
            if parts[3].startswith(prefix):
                return group
    return "rest"


def spot_table(values, temp_c):
    if abs(values["frequency"] / SPOT_HZ - 1) > 1e-6:
        raise NoiseError(f"the spot run is at {values['frequency']:.6g} Hz, not {SPOT_HZ:.6g} Hz")
    parts = noise_table.device_parts(values)
    missing = [name for name in noise_table.SOURCE if name not in parts]
    if missing:
        raise NoiseError(f"no part for source resistor {', '.join(missing)}")

    total_v2 = values["onoise_spectrum"] ** 2
    summed_v2 = sum(value ** 2 for value in parts.values())
    if total_v2 <= 0 or abs(summed_v2 / total_v2 - 1) > noise_table.ADD_UP_TOLERANCE:
        raise NoiseError(f"device parts add up to {math.sqrt(summed_v2):.4g} V/rtHz, "
                         f"the total is {values['onoise_spectrum']:.4g} V/rtHz")

    groups = dict.fromkeys(GROUPS, 0.0)
    for element, value in parts.items():
        groups[group_of(noise_table.instance(element))] += value ** 2

    source_v2 = sum(parts[name] ** 2 for name in noise_table.SOURCE)
    return {
        "total_v2": total_v2,
        "nf_db": noise_table.noise_figure_db(total_v2, source_v2, temp_c),
        "groups": groups,
    }


def write_groups(path, table):
    total = table["total_v2"]
    with open(path, "w") as out:
        out.write("# output noise at 20 MHz by part: density (nV/rtHz) and share of the output power (%)\n")
        out.write(f"# bpf_nf_db {table['nf_db']:.4f} (source at 290 K)\n")
        for group in GROUPS:
            power = table["groups"][group]
            out.write(f"{group:<8} {math.sqrt(power) * 1e9:12.5g} {100 * power / total:12.5g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise figure of the bandpass section from a .noise run.")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--temp", type=float, help="run temperature in C, default $SIGNOFF_TEMP")
    args = parser.parse_args(argv)

    try:
        folder = args.folder or wrdata.in_run_folder("noise_20mhz.txt").parent
        temp_c = noise_table.run_temperature(args.temp)
        table = spot_table(noise_table.read_spot(folder / "noise_20mhz.txt"), temp_c)
        sweep = noise_table.sweep_table(folder / "noise_sweep.dat", temp_c)
        write_groups(folder / "bpf_noise_groups.txt", table)
        noise_table.write_sweep(folder / "bpf_noise_nf.dat", *sweep)
    except (NoiseError, wrdata.RecordError) as error:
        print(f"bpf_noise.py: {error}", file=sys.stderr)
        return 1

    print(f"bpf_nf_db = {table['nf_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
