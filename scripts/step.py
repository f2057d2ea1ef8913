#!/usr/bin/env python3
"""Overshoot and settling of steps in an ngspice transient record."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import RecordError

SETTLE_BAND = 0.01

# Each level is the mean of the last 20 ns before an edge or the end of the record.
LEVEL_WINDOW = 20e-9

# A level that still drifts by a tenth of the band over its window is not final.
DRIFT_LIMIT = 0.1 * SETTLE_BAND


def level(time, signal, end):
    keep = (time > end - LEVEL_WINDOW) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise RecordError(f"no samples in the {LEVEL_WINDOW * 1e9:g} ns before {end * 1e9:g} ns")
    return float(np.mean(signal[keep])), float(np.ptp(signal[keep]))


def step_figures(time, signal, edge, end):
    """Overshoot in % of the step and settling time to the band, in ns from the edge."""
    before, _ = level(time, signal, edge)
    after, drift = level(time, signal, end)
    step = after - before
    if abs(step) <= 1e-6 * max(abs(before), abs(after)):
        raise RecordError(f"no step at {edge * 1e9:g} ns")
    if drift > DRIFT_LIMIT * abs(step):
        raise RecordError(f"the level before {end * 1e9:g} ns still moves by {drift / abs(step):.2%} "
                          f"of the step at {edge * 1e9:g} ns")

    keep = (time > edge) & (time <= end)
    error = (signal[keep] - after) / step
    overshoot = max(float(np.max(error)) * 100, 0.0)
    outside = np.nonzero(np.abs(error) > SETTLE_BAND)[0]
    settle = time[keep][outside[-1]] - edge if len(outside) else 0.0
    return overshoot, settle * 1e9


def measure(path, signal_name, edges, names, stop=None):
    """Figures of each edge, judged against the level just before the next edge or the end."""
    names_found, data, _ = wrdata.read(path)
    if signal_name not in names_found:
        raise RecordError(f"no column {signal_name} (columns: {' '.join(names_found[1:])})")
    time = data[:, 0]
    signal = data[:, names_found.index(signal_name)]
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase")

    stop = time[-1] if stop is None else stop
    if len(names) != len(edges):
        raise RecordError(f"{len(edges)} edges but {len(names)} names")
    bounds = edges + [stop]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise RecordError("edges must rise and come before the end of the record")
    if edges[0] - LEVEL_WINDOW < time[0] or stop > time[-1]:
        raise RecordError(f"edges and end {bounds[0] * 1e9:g} to {stop * 1e9:g} ns do not fit the record "
                          f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")

    figures = {}
    for name, edge, end in zip(names, bounds, bounds[1:]):
        overshoot, settle = step_figures(time, signal, edge, end)
        figures[f"overshoot_{name}_pct"] = overshoot
        figures[f"settle_{name}_ns"] = settle
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Overshoot and 1% settling of each step in a record.")
    parser.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/gain_step.dat")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--edges", required=True, help="edge times in s, with commas between them")
    parser.add_argument("--names", required=True, help="one name for each edge, with commas between them")
    args = parser.parse_args(argv)

    try:
        path = args.file or wrdata.in_run_folder("gain_step.dat")
        edges = [float(edge) for edge in args.edges.split(",")]
        figures = measure(path, args.signal, edges, args.names.split(","))
    except (RecordError, ValueError) as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
