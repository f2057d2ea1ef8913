#!/usr/bin/env python3
"""Bandpass response at the code found at each corner, from the bpf_tune runs of a signoff run folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import plots
import wrdata

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "pindra"
FIGURES = ("bpf_code", "bpf_q", "bpf_gain_db", "bpf_tuned_f0_mhz")


def tuned(log_path):
    """The figures that the search printed, each exactly once."""
    if not log_path.is_file():
        raise plots.PlotError(f"{log_path}: no such file")
    text = log_path.read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise plots.PlotError(f"{log_path}: {len(found)} values of {name}, expected 1")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise plots.PlotError(f"{log_path}: {name} is {found[0]!r}") from None
    return values


def response(run, out):
    runs = plots.corner_runs(run, "bpf_tune")
    missing = [corner for corner in plots.CORNERS if corner not in runs]
    if missing:
        raise plots.PlotError(f"{Path(run) / 'spec' / 'bpf_tune'}: no run of {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, folder in runs.items():
        values = tuned(folder / "command.log")
        code = int(values["bpf_code"])
        names, data, _ = wrdata.read(folder / f"code{code:02d}" / "bpf.dat")
        for name in ("hout_re", "hout_im"):
            if name not in names:
                raise plots.PlotError(f"{folder / f'code{code:02d}' / 'bpf.dat'}: no column {name}")
        gain = data[:, names.index("hout_re")] + 1j * data[:, names.index("hout_im")]
        label = (f"{corner}: code {code}, f0 {values['bpf_tuned_f0_mhz']:.2f} MHz, "
                 f"Q {values['bpf_q']:.2f}, {values['bpf_gain_db']:+.2f} dB")
        axes.semilogx(data[:, 0], 20 * np.log10(np.abs(gain)), linewidth=1, label=label)

    axes.axvline(20e6, color="black", linewidth=0.6, linestyle=":")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_xlim(2e6, 200e6)
    axes.set_ylim(-30, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input pins to amp A's follower outputs (dB)")
    axes.legend(fontsize=7, loc="lower center")
    axes.set_title(f"Bandpass section at the code found, {netlist_of(runs.values())},\n"
                   f"bpf_tune runs of {plots.run_name(run)}", fontsize=10)
    return plots.save(figure, out)


def netlist_of(folders):
    """Whether both drawn cells of the section were simulated extracted in every run."""
    kinds = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise plots.PlotError(f"{cells}: no such file")
        text = cells.read_text(errors="replace")
        extracted = all(re.search(rf"(?m)^\* {cell}, extracted", text) for cell in ("pindra_amp", "pindra_rser"))
        kinds.add("pindra_amp and pindra_rser extracted" if extracted else "schematic")
    return " and ".join(sorted(kinds))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=DEFAULT_RUN,
                        help="the --out folder of the signoff run (default build/signoff/pindra)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "bpf_response.png")
    args = parser.parse_args(argv)

    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        written = response(args.run, args.out)
    except (plots.PlotError, wrdata.RecordError) as error:
        print(f"bpf_plot.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
