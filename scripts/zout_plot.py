#!/usr/bin/env python3
"""Output impedance and return loss at each corner, from the zout runs of a signoff run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import plots
import zout

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "pindra"


def output_impedance(run, out):
    runs = plots.corner_runs(run, "zout")
    missing = [corner for corner in plots.CORNERS if corner not in runs]
    if missing:
        raise plots.PlotError(f"{Path(run) / 'spec' / 'zout'}: no run of {', '.join(missing)}")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner, folder in runs.items():
        frequency, columns = zout.read_sweep(folder / "zout.dat")
        figures = zout.zout_figures(frequency, columns["zmag_ohm"], columns["zphase_deg"],
                                    columns["return_loss_db"])
        label = (f"{corner}: {figures['zout20_ohm']:.1f} ohm, "
                 f"{figures['return_loss20_db']:.1f} dB at 20 MHz")
        line, = top.semilogx(frequency, columns["zmag_ohm"], linewidth=1, label=label)
        bottom.semilogx(frequency, columns["return_loss_db"], linewidth=1, color=line.get_color())

    # the band that the figures cover
    for axes in (top, bottom):
        axes.axvline(300e6, color="black", linewidth=0.6, linestyle=":")
        axes.grid(True, which="both", alpha=0.3)
    bottom.axhline(20, color="black", linewidth=0.6)

    top.set_ylabel("|Zdiff| (ohm)")
    bottom.set_ylabel("return loss, 100 ohm (dB)")
    bottom.set_ylim(0, 50)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e6, 1e9)
    top.legend(fontsize=7, loc="upper left")
    top.set_title(f"Differential output impedance at 0 dB, {plots.netlist_of(runs.values())},\n"
                  f"zout runs of {plots.run_name(run)}", fontsize=10)
    return plots.save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=DEFAULT_RUN,
                        help="the --out folder of the signoff run (default build/signoff/pindra)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "output_impedance.png")
    args = parser.parse_args(argv)

    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        written = output_impedance(args.run, args.out)
    except (plots.PlotError, zout.ZoutError) as error:
        print(f"zout_plot.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
