#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core transistors, swept in ngspice."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = [
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
]
LENGTHS_UM = [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]

# The kit has no pfet_01v8_lvt shorter than 0.35 um.
MIN_LENGTH_UM = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
WIDTH_UM = 5.0
VGS_STEP = 0.01
PROBE_HZ = 1e6
GM_ID_TARGETS = [8, 10, 12, 14, 16]
NGSPICE_TIMEOUT_S = 3600

COLUMNS = [
    "l_um", "vgs_v", "id_a", "id_w_ua_um", "gm_s", "gm_id",
    "gds_s", "gm_gds", "cgg_w_ff_um", "ft_ghz",
]


class SweepError(Exception):
    pass


def is_pmos(device):
    return "pfet" in device


def instance_name(device_index, length_index):
    return f"xd{device_index}l{length_index}"


def device_vectors(instance, device):
    """ngspice names of the operating-point values and the gate current."""
    inside = f"@m.{instance}.m{device}"
    return {
        "id": f"{inside}[id]",
        "gm": f"{inside}[gm]",
        "gds": f"{inside}[gds]",
        "igate": f"e{instance}#branch",
    }


def point_count(vdd):
    return int(round(vdd / VGS_STEP)) + 1


def raw_name(vdd_index, device_index):
    return f"raw_v{vdd_index}_d{device_index}.txt"


def build_deck(devices, lengths, vdds, corner, temp, library=MODEL_LIBRARY):
    """One deck for every device and length, swept at each supply in turn.

    Each point is an operating point plus a single-frequency AC run: the
    model's gm, gds and id come from the operating point, and Cgg from the
    gate current, because the model's own cgg leaves out the overlap.
    """
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [
        "* gm/ID sweep of the SKY130 core transistors",
        f".lib {library} {corner}",
        ".option scale=1e-6",
        f".temp {temp:g}",
        "",
        "vsweep sweep 0 dc 0 ac 1",
        f"vdd vdd 0 {vdds[0]:g}",
        f"vmid mid 0 {vdds[0] / 2:g}",
        "",
    ]

    # gates follow the sweep, drains sit at half the supply
    for device_index, device in enumerate(devices):
        for length_index, length in enumerate(lengths):
            instance = instance_name(device_index, length_index)
            gate = f"g_{instance}"
            geometry = (f"w={WIDTH_UM:g} l={length:g} nf=1 ad={area:g} as={area:g} "
                        f"pd={perimeter:g} ps={perimeter:g}")
            if is_pmos(device):
                lines.append(f"e{instance} {gate} vdd sweep 0 -1")
                lines.append(f"{instance} mid {gate} vdd vdd {device} {geometry}")
            else:
                lines.append(f"e{instance} {gate} 0 sweep 0 1")
                lines.append(f"{instance} mid {gate} 0 0 {device} {geometry}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "set appendwrite"]

    per_device = []
    for device_index, device in enumerate(devices):
        names = []
        for length_index in range(len(lengths)):
            names += device_vectors(instance_name(device_index, length_index), device).values()
        per_device.append(names)
    lines.append("save " + " ".join(name for names in per_device for name in names))

    for vdd_index, vdd in enumerate(vdds):
        lines += [
            f"alter vdd dc = {vdd:g}",
            f"alter vmid dc = {vdd / 2:g}",
            "let k = 0",
            f"while k < {point_count(vdd)}",
            f"  let vgs = k * {VGS_STEP}",
            "  alter vsweep dc = vgs",
            f"  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            "  let vgs_dc = vgs",
        ]
        for device_index, names in enumerate(per_device):
            lines.append(f"  wrdata {raw_name(vdd_index, device_index)} vgs_dc " + " ".join(names))
        lines += ["  destroy", "  let k = k + 1", "end"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Columns of an appended wrdata file, complex vectors as (real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    text = path.read_text().splitlines()
    if not text:
        raise SweepError(f"{path}: empty")

    header = text[0].split()
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if not fields or fields == header:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(rows[-1]) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    if not rows:
        raise SweepError(f"{path}: no data")
    data = np.array(rows)

    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            real, _ = columns[name]
            columns[name] = (real, data[:, index])
        else:
            columns[name] = (data[:, index], None)
    return columns


def table_from_raw(columns, instance, device, length):
    """Derived figures of one transistor from its raw sweep columns."""
    vectors = device_vectors(instance, device)
    for name in ["vgs_dc", *vectors.values()]:
        if name not in columns:
            raise SweepError(f"column {name} missing from the sweep")
    if columns[vectors["igate"]][1] is None:
        raise SweepError(f"column {vectors['igate']} has no imaginary part")

    # gm and gds are the model's, seen inside the diffusion resistance, so at
    # 0.15 um in strong inversion they read about 4% above the terminal values.
    vgs = columns["vgs_dc"][0]
    drain_current = np.abs(columns[vectors["id"]][0])
    gm = np.abs(columns[vectors["gm"]][0])
    gds = np.abs(columns[vectors["gds"]][0])
    cgg = np.abs(columns[vectors["igate"]][1]) / (2 * math.pi * PROBE_HZ)

    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "l_um": np.full_like(vgs, length),
            "vgs_v": vgs,
            "id_a": drain_current,
            "id_w_ua_um": drain_current / WIDTH_UM * 1e6,
            "gm_s": gm,
            "gm_id": gm / drain_current,
            "gds_s": gds,
            "gm_gds": gm / gds,
            "cgg_w_ff_um": cgg / WIDTH_UM * 1e15,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        }


def write_table(path, tables):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        out.write(",".join(COLUMNS) + "\n")
        for table in tables:
            for row in zip(*(table[name] for name in COLUMNS)):
                out.write(",".join(f"{value:.6g}" for value in row) + "\n")


def read_table(path):
    """A written table as one array a column, every column checked."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")
    header = lines[0].split(",")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path}: missing column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(field) for field in line.split(",")])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(rows[-1]) != len(header):
            raise SweepError(f"{path}:{number}: {len(rows[-1])} fields, header has {len(header)}")
    if not rows:
        raise SweepError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in COLUMNS}


def select_length(table, length):
    rows = np.isclose(table["l_um"], length)
    return {name: values[rows] for name, values in table.items()}


def at_gm_id(table, target):
    """Figures where gm/ID reaches target on the strong-inversion side of its peak, or None.

    The walk starts at the top of the sweep and goes down in VGS while gm/ID
    rises. Below the channel's peak, gm/ID is shaped by leakage and can climb
    again (the short pfet does), so that part is never used.
    """
    gm_id = table["gm_id"]
    index = len(gm_id) - 1
    while index > 0 and gm_id[index - 1] > gm_id[index]:
        upper, lower = gm_id[index - 1], gm_id[index]
        if upper >= target > lower:
            fraction = (upper - target) / (upper - lower)
            return {name: values[index - 1] + fraction * (values[index] - values[index - 1])
                    for name, values in table.items()}
        index -= 1
    return None


def table_path(out_dir, device, corner, temp, vdd):
    return Path(out_dir) / f"{device}_{corner}_{temp:g}C_{vdd:g}V.csv"


def run_ngspice(deck, work_dir):
    work_dir.mkdir(parents=True, exist_ok=True)
    for stale in work_dir.glob("raw_*.txt"):
        stale.unlink()
    (work_dir / ".spiceinit").write_text("set num_threads=1\n")
    (work_dir / "gmid.cir").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", "gmid.log", "gmid.cir"],
            cwd=work_dir, env=environment, timeout=NGSPICE_TIMEOUT_S,
            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise SweepError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice ran over {NGSPICE_TIMEOUT_S} s") from None

    log = (work_dir / "gmid.log").read_text(errors="replace") if (work_dir / "gmid.log").exists() else ""
    errors = [line for line in (log + result.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or result.stderr.strip()[-500:]
        raise SweepError(f"ngspice failed (exit {result.returncode}) in {work_dir}\n{detail}")


def sweep(devices, lengths, vdds, corner, temp, out_dir, work_dir):
    deck = build_deck(devices, lengths, vdds, corner, temp)
    run_ngspice(deck, work_dir)

    written = {}
    for vdd_index, vdd in enumerate(vdds):
        for device_index, device in enumerate(devices):
            columns = read_raw(work_dir / raw_name(vdd_index, device_index))
            tables = [table_from_raw(columns, instance_name(device_index, length_index), device, length)
                      for length_index, length in enumerate(lengths)]
            found, expected = len(tables[0]["vgs_v"]), point_count(vdd)
            if found != expected:
                raise SweepError(f"{device} at {vdd:g} V: {found} points, expected {expected}")
            path = table_path(out_dir, device, corner, temp, vdd)
            write_table(path, tables)
            written[(device, vdd)] = path
    return written


def format_point(point, name, digits):
    return f"{point[name]:.{digits}f}" if point else "-"


def print_summary(written, corner, temp):
    for (device, vdd), path in written.items():
        table = read_table(path)
        lengths = sorted(set(table["l_um"]))
        print(f"\n{device}  {corner} {temp:g} C  {vdd:g} V  (W = {WIDTH_UM:g} um, Vds = {vdd / 2:g} V)")
        print(f"{'L um':>6} {'gm/ID':>6} {'ID/W uA/um':>11} {'VGS V':>7} {'gm/gds':>7} {'fT GHz':>7}")
        for length in lengths:
            one_length = select_length(table, length)
            for target in GM_ID_TARGETS:
                point = at_gm_id(one_length, target)
                print(f"{length:>6g} {target:>6g} {format_point(point, 'id_w_ua_um', 3):>11} "
                      f"{format_point(point, 'vgs_v', 3):>7} {format_point(point, 'gm_gds', 1):>7} "
                      f"{format_point(point, 'ft_ghz', 2):>7}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep SKY130 transistors into gm/ID tables.")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], default="tt")
    parser.add_argument("--temp", type=float, default=27.0, help="degrees C")
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.62, 1.8], help="supplies, V")
    parser.add_argument("--quick", action="store_true", help="one device at one length")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--work", type=Path, help="keep the ngspice run in this folder")
    args = parser.parse_args(argv)

    devices = DEVICES[:1] if args.quick else DEVICES
    lengths = LENGTHS_UM[:1] if args.quick else LENGTHS_UM

    # one ngspice run for each shortest length, since every device of a run shares the lengths
    groups = {}
    for device in devices:
        shortest = MIN_LENGTH_UM.get(device, 0)
        groups.setdefault(shortest, []).append(device)

    try:
        written = {}
        for shortest, group in groups.items():
            usable = [length for length in lengths if length >= shortest]
            if args.work:
                work = args.work / f"from_{shortest:g}um"
                written.update(sweep(group, usable, args.vdd, args.corner, args.temp, args.out, work))
            else:
                with tempfile.TemporaryDirectory(prefix="gmid-") as scratch:
                    written.update(sweep(group, usable, args.vdd, args.corner, args.temp,
                                         args.out, Path(scratch)))
        print_summary(written, args.corner, args.temp)
    except SweepError as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
