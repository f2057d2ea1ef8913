#!/usr/bin/env python3
"""Datasheet plots from signoff runs: each subcommand takes the --out folder of a run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import datasheet_table
import loopgain
import noise_table
import tone
import wrdata

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
SETTINGS_DB = [0, 4, 8, 12]
CORNERS = ["typical", "slow", "slow_hot", "fast"]
DPI = 90


class PlotError(Exception):
    pass


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (run `make` first)")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


# run folders

def corner_of(folder_name):
    """The corner of a run folder such as slow_hot_vdd_1.62, or None for a mismatch sample."""
    if "_sample_" in folder_name:
        return None
    known = [corner for corner in CORNERS if folder_name == corner or folder_name.startswith(corner + "_")]
    return max(known, key=len) if known else None


def corner_runs(run, bench, wanted=CORNERS):
    """Run folder of each corner of a bench, in the order of CORNERS."""
    bench_dir = Path(run) / "spec" / bench
    if not bench_dir.is_dir():
        raise PlotError(f"{bench_dir}: no such folder (run `signoff sim ... {bench}` first)")
    found = {}
    for folder in sorted(bench_dir.iterdir()):
        corner = corner_of(folder.name)
        if folder.is_dir() and corner in wanted:
            if corner in found:
                raise PlotError(f"{bench_dir}: two runs of corner {corner} ({found[corner].name}, {folder.name})")
            found[corner] = folder
    if not found:
        raise PlotError(f"{bench_dir}: no run of {', '.join(wanted)}")
    return {corner: found[corner] for corner in CORNERS if corner in found}


DRAWN = ("pindra_amp", "pindra_fbnet", "pindra_trim", "pindra_comp", "pindra_rser")


def netlist_of(folders):
    """How the drawn blocks were simulated, from the cell headers that signoff writes into each run."""
    kinds = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file")
        text = cells.read_text(errors="replace")
        extracted = all(re.search(rf"(?m)^\* {cell}, extracted", text) for cell in DRAWN)
        kinds.add("drawn blocks extracted" if extracted else "schematic")
    return " and ".join(sorted(kinds))


def run_name(run):
    """A run folder as the plots name it: relative to the project where it lies inside it."""
    run = Path(run).resolve()
    try:
        return str(run.relative_to(ROOT))
    except ValueError:
        return str(run)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return out


# closed-loop response and calibration

def closed_loop(run, out):
    runs = corner_runs(run, "ac")
    figure, panels = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(7.2, 5.2))
    for axes, (corner, folder) in zip(panels.flat, runs.items()):
        for index, setting in enumerate(SETTINGS_DB):
            columns = read_columns(folder / f"ac{index}.dat")
            axes.semilogx(columns["frequency"], columns["gdb"], label=f"{setting} dB")
        axes.set_xlim(1e6, 3e9)
        axes.set_ylim(-20, 10)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
    for axes in panels[1]:
        axes.set_xlabel("frequency (Hz)")
    for axes in panels[:, 0]:
        axes.set_ylabel("gain into load (dB)")
    panels[0, 0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Closed-loop response, {netlist_of(runs.values())}, runs of ac at each corner",
                    fontsize=10)
    return save(figure, out)


def calibration(run, out, corner="typical", vdd=1.8):
    folder = corner_runs(run, "cal", [corner])[corner]
    columns = read_columns(folder / "caltran.dat")
    time_us = columns["time"] * 1e6
    code = sum((columns[f"v(xdut.t{bit})"] > vdd / 2) * 2 ** bit for bit in range(6))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(time_us, columns["vload"] * 1e3, linewidth=0.6)
    top.set_ylabel("load, differential (mV)")
    top.set_ylim(-60, 60)
    top.grid(alpha=0.3)
    bottom.step(time_us, code, where="post", label="trim code")
    bottom.plot(time_us, columns["v(xdut.cal)"] / vdd * 63, linewidth=0.8, label="cal (scaled)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(time_us[0], 7.4)
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8, loc="upper left")
    top.set_title(f"Calibration transient, {netlist_of([folder])} ({corner} run of cal)", fontsize=10)
    return save(figure, out)


# loop gain

def loop_curves(path):
    """Frequency, |T| in dB, phase of T in degrees, and the crossover figures."""
    try:
        frequency, columns = loopgain.read_sweep(path)
        tv = columns["tv_re"] + 1j * columns["tv_im"]
        ti = columns["ti_re"] + 1j * columns["ti_im"]
        figures = loopgain.loop_figures(frequency, tv, ti, ["pm_deg", "ugf_mhz"])
        gain = loopgain.loop_gain(tv, ti)
    except loopgain.LoopError as error:
        raise PlotError(str(error)) from None
    phase = loopgain.unwrapped_phase_deg(gain)
    return frequency, 20 * np.log10(np.abs(gain)), phase, figures


def loop_gain(run, out):
    runs = corner_runs(run, "loop")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner, folder in runs.items():
        frequency, magnitude, phase, figures = loop_curves(folder / "loop.dat")
        label = f"{corner}: {figures['ugf_mhz']:.0f} MHz, PM {figures['pm_deg']:.1f} deg"
        line, = top.semilogx(frequency, magnitude, linewidth=1, label=label)
        bottom.semilogx(frequency, phase, linewidth=1, color=line.get_color())
        bottom.plot(figures["ugf_mhz"] * 1e6, figures["pm_deg"] - 180, "o", color=line.get_color(), markersize=4)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylim(-40, 50)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylim(-270, 30)
    bottom.set_yticks(range(-270, 31, 45))
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e5, 1e10)
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7, loc="lower left")
    top.set_title(f"Loop gain at 0 dB (Middlebrook), {netlist_of(runs.values())}, runs of loop",
                  fontsize=10)
    return save(figure, out)


# HD3 spectrum

def tone_spectrum(path, f0, signal="vload"):
    """Frequencies and levels in dBc of a coherent record, rectangular window, up to 10 f0."""
    try:
        names, data, quanta = tone.read_record(path)
        values = tone.column(names, data, signal)
        samples, periods = tone.coherent_samples(data[:, 0], quanta, f0, highest_harmonic=10)
    except tone.RecordError as error:
        raise PlotError(str(error)) from None
    values = values[:samples] - np.mean(values[:samples])
    spectrum = np.abs(np.fft.rfft(values)) * 2 / samples
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise PlotError(f"{path}: no fundamental at {f0:g} Hz")
    step = (data[samples - 1, 0] - data[0, 0]) / (samples - 1)
    frequency = np.arange(len(spectrum)) / (samples * step)
    keep = slice(1, 10 * periods + 1)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(spectrum[keep] / fundamental)
    return frequency[keep], np.maximum(level, tone.FLOOR_DB), periods


def hd3_spectrum(run, out, f0=20e6):
    runs = corner_runs(run, "hd3")
    columns = 2 if len(runs) > 1 else 1
    rows = math.ceil(len(runs) / columns)
    figure, panels = plt.subplots(rows, columns, sharex=True, sharey=True, figsize=(7, 2.2 + 1.4 * rows),
                                  squeeze=False)
    for axes, (corner, folder) in zip(panels.flat, runs.items()):
        frequency, level, periods = tone_spectrum(folder / "hd3.dat", f0)
        axes.vlines(frequency / 1e6, -160, level, linewidth=0.8, color="grey")
        harmonics = slice(periods - 1, None, periods)
        axes.plot(frequency[harmonics] / 1e6, level[harmonics], "o", markersize=3)
        hd3 = level[3 * periods - 1]
        axes.annotate(f"HD3 {hd3:.1f} dBc", (frequency[3 * periods - 1] / 1e6, hd3),
                      xytext=(6, 4), textcoords="offset points", fontsize=8)
        axes.axhline(-40, color="red", linewidth=0.6, linestyle="--")
        axes.set_title(corner, fontsize=9)
        axes.set_ylim(-140, 10)
        axes.set_xlim(0, 10 * f0 / 1e6)
        axes.grid(alpha=0.3)
    for axes in panels.flat[len(runs):]:
        axes.set_visible(False)
    for axes in panels[-1]:
        axes.set_xlabel("frequency (MHz)")
    for axes in panels[:, 0]:
        axes.set_ylabel("level (dBc)")
    figure.suptitle(f"Spectrum at the load, 20 MHz, 300 mVppd, 0 dB, 1.62 V, "
                    f"{netlist_of(runs.values())}, runs of hd3", fontsize=10)
    return save(figure, out)


# noise

def noise_figure(run, out):
    runs = corner_runs(run, "noise")
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner, folder in runs.items():
        columns = read_columns(folder / "noise_nf.dat")
        spot = float(np.interp(math.log10(noise_table.SPOT_HZ), np.log10(columns["frequency"]), columns["nf_db"]))
        axes.semilogx(columns["frequency"], columns["nf_db"], label=f"{corner}: {spot:.2f} dB at 50 MHz")
    axes.axhline(16, color="red", linewidth=0.6, linestyle="--", label="16 dB")
    axes.axvline(noise_table.SPOT_HZ, color="black", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Noise figure at 12 dB, 100 ohm source at 290 K, .noise, "
                   f"{netlist_of(runs.values())}, runs of noise", fontsize=9)
    return save(figure, out)


def noise_breakdown(run, out):
    runs = corner_runs(run, "noise")
    shares = {}
    for corner, folder in runs.items():
        try:
            shares[corner] = noise_table.read_groups(folder / "noise_groups.txt")
        except noise_table.NoiseError as error:
            raise PlotError(str(error)) from None
    groups = noise_table.GROUPS
    figure, axes = plt.subplots(figsize=(7, 4.8))
    height = 0.8 / len(shares)
    for index, (corner, table) in enumerate(shares.items()):
        positions = np.arange(len(groups)) + index * height
        axes.barh(positions, [table[group][1] for group in groups], height, label=corner)
    axes.set_yticks(np.arange(len(groups)) + 0.4 - height / 2)
    axes.set_yticklabels([noise_table.LABELS[group] for group in groups], fontsize=8)
    axes.invert_yaxis()
    axes.set_xscale("log")
    smallest = min(share for table in shares.values() for _, share in table.values() if share > 0)
    axes.set_xlim(10 ** math.floor(math.log10(smallest)), 100)
    axes.set_xlabel("share of the output noise power at 50 MHz (%)")
    axes.grid(True, axis="x", which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Output noise by block at 12 dB, .noise, {netlist_of(runs.values())}, runs of noise",
                   fontsize=9)
    return save(figure, out)


# offset before and after trim, from values.csv

def parse_where(text):
    """Corner, conditions and sample of a values.csv place such as 'slow temp=-40 vdd=1.62 sample 3'."""
    words = text.split()
    if not words:
        raise PlotError("empty place")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise PlotError(f"'{text}': sample is not a number")
        sample = int(words[-1])
        words = words[:-2]
    conditions = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise PlotError(f"'{text}': {word} is not NAME=VALUE")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise PlotError(f"'{text}': {word} is not a number") from None
    return words[0], conditions, sample


def read_offsets(path, trimmed_row, untrimmed_row, corner="slow"):
    """{temperature: {sample: (untrimmed, trimmed)}} of one corner from signoff's values.csv."""
    try:
        values = datasheet_table.read_values(path)
    except datasheet_table.TableError as error:
        raise PlotError(str(error)) from None
    found = {trimmed_row: {}, untrimmed_row: {}}
    netlists = set()
    for row in found:
        for place, where, value, _, netlist in values.get(row, []):
            try:
                place, conditions, sample = parse_where(where)
            except PlotError as error:
                raise PlotError(f"{path}: {row}: {error}") from None
            if place != corner:
                continue
            if sample is None or "temp" not in conditions:
                raise PlotError(f"{path}: {row} at '{where}' names no temperature and sample")
            key = (conditions["temp"], sample)
            if key in found[row]:
                raise PlotError(f"{path}: {row} at '{where}' appears twice")
            found[row][key] = value
            netlists.add(netlist)
    for row, values in found.items():
        if not values:
            raise PlotError(f"{path}: no row {row} at corner {corner}")
    if set(found[trimmed_row]) != set(found[untrimmed_row]):
        unpaired = sorted(set(found[trimmed_row]) ^ set(found[untrimmed_row]))
        raise PlotError(f"{path}: samples without both rows: "
                        + ", ".join(f"{temp:g} C sample {sample}" for temp, sample in unpaired))
    offsets = {}
    for (temp, sample), trimmed in found[trimmed_row].items():
        offsets.setdefault(temp, {})[sample] = (found[untrimmed_row][(temp, sample)], trimmed)
    return {temp: dict(sorted(samples.items())) for temp, samples in sorted(offsets.items())}, netlists


def offset_trim(run, out, trimmed_row="offset_trimmed", untrimmed_row="offset_untrimmed", corner="slow",
                limit_mv=3.0):
    offsets, netlists = read_offsets(Path(run) / "spec" / "values.csv", trimmed_row, untrimmed_row, corner)
    cal_dir = Path(run) / "spec" / "cal"
    samples = sorted(cal_dir.glob(f"{corner}_*_sample_*")) if cal_dir.is_dir() else []
    netlist = netlist_of(samples[:1]) if samples else "values.csv netlist " + " and ".join(sorted(netlists))
    figure, panels = plt.subplots(2, len(offsets), sharex=True, sharey="row", figsize=(7, 5), squeeze=False)
    for column, (temp, values) in enumerate(offsets.items()):
        numbers = list(values)
        before = [values[sample][0] for sample in numbers]
        after = [values[sample][1] for sample in numbers]
        top, bottom = panels[0, column], panels[1, column]
        top.bar(numbers, before, color="tab:orange")
        bottom.bar(numbers, after, color="tab:blue")
        for level in (-limit_mv, limit_mv):
            bottom.axhline(level, color="red", linewidth=0.6, linestyle="--")
        bottom.set_ylim(-1.5 * limit_mv, 1.5 * limit_mv)
        top.set_title(f"{corner}, {temp:g} C", fontsize=9)
        bottom.set_xlabel("mismatch sample")
        bottom.set_xticks(numbers)
        for axes in (top, bottom):
            axes.axhline(0, color="black", linewidth=0.5)
            axes.grid(True, axis="y", alpha=0.3)
    panels[0, 0].set_ylabel("before trim (mV)")
    panels[1, 0].set_ylabel("after trim (mV)")
    figure.suptitle(f"Offset at the load before and after trim, 0 dB, 1.62 V, {netlist}, runs of cal",
                    fontsize=10)
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--ac", type=Path, default=RUNS / "pindra.sim.ac",
                        help="with no subcommand: output folder of `signoff sim ... ac`")
    parser.add_argument("--cal", type=Path, default=RUNS / "pindra.sim.cal",
                        help="with no subcommand: output folder of `signoff sim ... cal`")
    commands = parser.add_subparsers(dest="command")
    for name, words in [("ac", "closed-loop response at each corner"),
                        ("cal", "calibration transient at typical"),
                        ("loop", "loop gain magnitude and phase at 0 dB at each corner"),
                        ("hd3", "spectrum of the HD3 tone at each corner that was run"),
                        ("noise", "noise figure against frequency and the breakdown by block"),
                        ("offset", "offset before and after trim over the mismatch samples")]:
        command = commands.add_parser(name, help=words)
        command.add_argument("run", type=Path, help="the --out folder of the signoff run")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    drawings = {
        "ac": lambda run: [closed_loop(run, args.out / "closed_loop.png")],
        "cal": lambda run: [calibration(run, args.out / "calibration_typical.png")],
        "loop": lambda run: [loop_gain(run, args.out / "loop_gain.png")],
        "hd3": lambda run: [hd3_spectrum(run, args.out / "hd3_spectrum.png")],
        "noise": lambda run: [noise_figure(run, args.out / "noise_figure.png"),
                              noise_breakdown(run, args.out / "noise_breakdown.png")],
        "offset": lambda run: [offset_trim(run, args.out / "offset_trim.png")],
    }
    try:
        if args.command:
            written = drawings[args.command](args.run)
        else:
            written = drawings["ac"](args.ac) + drawings["cal"](args.cal)
    except (PlotError, wrdata.RecordError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
