#!/usr/bin/env python3
"""Differential output impedance and return loss against 100 ohm from the zout bench's sweep."""

import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import RecordError as ZoutError

COLUMNS = ["zmag_ohm", "zphase_deg", "return_loss_db"]
REFERENCE_OHM = 100.0
SPOT_HZ = 20e6
BAND_HZ = (1e6, 300e6)

# The deck's own return-loss column must agree with |Z| and phase to this much.
AGREEMENT_DB = 0.05


def read_sweep(path):
    """Frequency and the impedance columns of the bench's wrdata file."""
    return wrdata.read_sweep(path, COLUMNS)


def return_loss_db(impedance, reference=REFERENCE_OHM):
    reflection = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(reflection)


def at_frequency(frequency, values, spot):
    if not frequency[0] <= spot <= frequency[-1]:
        raise ZoutError(f"{spot / 1e6:g} MHz lies outside the sweep "
                        f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(math.log10(spot), np.log10(frequency), values))


def worst_in_band(frequency, values, band=BAND_HZ):
    """Lowest value over the band, with both band edges interpolated."""
    low, high = band
    inside = values[(frequency >= low) & (frequency <= high)]
    edges = [at_frequency(frequency, values, edge) for edge in band]
    return float(min(np.min(inside, initial=math.inf), *edges))


def zout_figures(frequency, magnitude, phase_deg, loss_column=None):
    if np.any(magnitude <= 0):
        raise ZoutError("|Z| is zero or negative somewhere in the sweep")
    impedance = magnitude * np.exp(1j * np.radians(phase_deg))
    loss = return_loss_db(impedance)
    if loss_column is not None:
        finite = np.isfinite(loss)
        worst = np.max(np.abs(loss[finite] - loss_column[finite]), initial=0)
        if worst > AGREEMENT_DB:
            raise ZoutError(f"the return-loss column differs from |Z| and phase by up to {worst:.3g} dB")
    # an exact match reads as 200 dB, not infinity
    loss = np.minimum(loss, 200.0)
    return {
        "zout20_ohm": at_frequency(frequency, magnitude, SPOT_HZ),
        "return_loss20_db": at_frequency(frequency, loss, SPOT_HZ),
        "return_loss300_db": at_frequency(frequency, loss, BAND_HZ[1]),
        "return_loss_min_db": worst_in_band(frequency, loss),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output impedance and return-loss figures of a zout run.")
    parser.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/zout.dat")
    args = parser.parse_args(argv)

    try:
        path = args.file or wrdata.in_run_folder("zout.dat")
        frequency, columns = read_sweep(path)
        figures = zout_figures(frequency, columns["zmag_ohm"], columns["zphase_deg"],
                               columns["return_loss_db"])
    except ZoutError as error:
        print(f"zout.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
