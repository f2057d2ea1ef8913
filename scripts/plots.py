#!/usr/bin/env python3
"""Plots for the README from the runs that `make plots` leaves in build/signoff."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
SETTINGS_DB = [0, 4, 8, 12]
CORNERS = ["typical", "slow", "slow_hot", "fast"]


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots.py: {path}: no such file (run `make` first)")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def closed_loop(bench_dir, out):
    figure, panels = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(7.2, 5.2))
    for axes, corner in zip(panels.flat, CORNERS):
        for index, setting in enumerate(SETTINGS_DB):
            columns = read_columns(bench_dir / corner / f"ac{index}.dat")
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
    figure.suptitle("Closed-loop response, core extracted, runs of ac at each corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def calibration(run_dir, out, vdd):
    columns = read_columns(run_dir / "caltran.dat")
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
    top.set_title(f"Calibration transient, core extracted ({run_dir.name} run of cal)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ac", type=Path, default=RUNS / "pindra.sim.ac",
                        help="output folder of `signoff sim ... ac`")
    parser.add_argument("--cal", type=Path, default=RUNS / "pindra.sim.cal",
                        help="output folder of `signoff sim ... cal`")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    closed_loop(args.ac / "spec" / "ac", args.out / "closed_loop.png")
    calibration(args.cal / "spec" / "cal" / "typical", args.out / "calibration_typical.png", 1.8)
    return 0


if __name__ == "__main__":
    sys.exit(main())
