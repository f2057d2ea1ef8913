#!/usr/bin/env python3
"""Loop gain, crossover and phase margin from a Middlebrook double-injection AC run."""

import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import RecordError as LoopError

FIGURES = ["pm_deg", "ugf_mhz", "t20_db", "t60_db"]
SPOT_FREQUENCIES = {"t20_db": 20e6, "t60_db": 60e6}
COLUMNS = ["tv_re", "tv_im", "ti_re", "ti_im"]

def read_sweep(path):
    """Frequency and the loop columns of an ngspice wrdata file."""
    return wrdata.read_sweep(path, COLUMNS)


def loop_gain(tv, ti):
    """Middlebrook's combination of the two return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase_deg(gain):
    """Continuous phase from the lowest frequency, where it is taken in (-180, 180] deg.

    Every turn that T makes between the lowest frequency and a crossover stays in the phase
    there, so a loop whose phase passes -180 deg with |T| above 1 and comes round again
    reads its margin 360 deg lower, as its Nyquist plot encircles -1.
    """
    return np.degrees(np.unwrap(np.angle(gain)))


def crossover(frequency, gain):
    """Index i such that |T| falls through 1 between i and i + 1, the first one."""
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise LoopError(f"|T| = {magnitude[0]:.4g} is below 1 at the lowest frequency")
    for index in range(len(magnitude) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            return index
    raise LoopError(f"|T| never falls through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")


def loop_figures(frequency, tv, ti, wanted=FIGURES):
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(tv, ti)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("T is zero or undefined (Tv + Ti = -2) somewhere in the sweep")
    magnitude_db = 20 * np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)
    figures = {}

    if "pm_deg" in wanted or "ugf_mhz" in wanted:
        index = crossover(frequency, gain)
        fraction = (0 - magnitude_db[index]) / (magnitude_db[index + 1] - magnitude_db[index])
        log_crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        phase = unwrapped_phase_deg(gain)
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        if "pm_deg" in wanted:
            figures["pm_deg"] = 180 + crossing_phase
        if "ugf_mhz" in wanted:
            figures["ugf_mhz"] = 10 ** log_crossing / 1e6

    for name, spot in SPOT_FREQUENCIES.items():
        if name not in wanted:
            continue
        if not frequency[0] <= spot <= frequency[-1]:
            raise LoopError(f"{spot / 1e6:g} MHz lies outside the sweep "
                            f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
        figures[name] = float(np.interp(math.log10(spot), log_frequency, magnitude_db))

    return {name: figures[name] for name in FIGURES if name in figures}


def parse_figures(text):
    wanted = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in wanted if name not in FIGURES]
    if unknown or not wanted:
        raise argparse.ArgumentTypeError(f"choose from {', '.join(FIGURES)}")
    return wanted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop-gain figures from a double-injection AC run.")
    parser.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/loop.dat")
    parser.add_argument("--figures", type=parse_figures, default=FIGURES,
                        help=f"comma-separated subset of {','.join(FIGURES)}")
    args = parser.parse_args(argv)

    try:
        path = args.file or wrdata.in_run_folder("loop.dat")
        frequency, columns = read_sweep(path)
        tv = columns["tv_re"] + 1j * columns["tv_im"]
        ti = columns["ti_re"] + 1j * columns["ti_im"]
        figures = loop_figures(frequency, tv, ti, args.figures)
    except LoopError as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
