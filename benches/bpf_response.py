#!/usr/bin/env python3
"""Centre frequency, Q and gain of the bandpass section from its AC response."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import wrdata  # noqa: E402
from wrdata import RecordError as ResponseError  # noqa: E402

COLUMNS = ["hout_re", "hout_im", "hload_re", "hload_im"]


def read_response(path):
    """Frequency and the complex responses to the follower outputs and to the load."""
    names, data, _ = wrdata.read(path)
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ResponseError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(names[1:])})")
    frequency = data[:, 0]
    if len(frequency) < 5 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ResponseError(f"{path}: frequencies are not positive and increasing")
    column = {name: data[:, names.index(name)] for name in COLUMNS}
    outputs = column["hout_re"] + 1j * column["hout_im"]
    load = column["hload_re"] + 1j * column["hload_im"]
    return frequency, outputs, load


def peak(frequency, gain_db):
    """Peak frequency and gain, from a parabola in log frequency through the top three points."""
    top = int(np.argmax(gain_db))
    if top == 0 or top == len(gain_db) - 1:
        raise ResponseError(f"the peak lies at the end of the sweep ({frequency[top]:.4g} Hz)")
    x = np.log10(frequency[top - 1:top + 2])
    y = gain_db[top - 1:top + 2]
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    if curvature >= 0:
        return frequency[top], gain_db[top]
    a, b, c = np.polyfit(x, y, 2)
    vertex = -b / (2 * a)
    return 10 ** vertex, c - b * b / (4 * a)


def crossing(frequency, gain_db, level, start, step):
    """Frequency at which the gain falls through level walking from index start by step."""
    index = start
    while 0 <= index + step < len(gain_db):
        here, there = gain_db[index], gain_db[index + step]
        if here >= level > there:
            fraction = (here - level) / (here - there)
            log_here, log_there = math.log10(frequency[index]), math.log10(frequency[index + step])
            return 10 ** (log_here + fraction * (log_there - log_here))
        index += step
    side = "below" if step < 0 else "above"
    raise ResponseError(f"the gain never falls 3 dB below its peak {side} the peak")


def response_figures(frequency, outputs, load):
    gain_db = 20 * np.log10(np.abs(outputs))
    if not np.all(np.isfinite(gain_db)):
        raise ResponseError("the response to the follower outputs is zero somewhere in the sweep")
    f0, peak_db = peak(frequency, gain_db)
    top = int(np.argmax(gain_db))
    low = crossing(frequency, gain_db, peak_db - 3.0103, top, -1)
    high = crossing(frequency, gain_db, peak_db - 3.0103, top, +1)
    load_db = float(np.interp(math.log10(f0), np.log10(frequency), 20 * np.log10(np.abs(load))))
    return {
        "bpf_f0_mhz": f0 / 1e6,
        "bpf_q": f0 / (high - low),
        "bpf_gain_db": float(peak_db),
        "bpf_load_gain_db": load_db,
    }


def figures_of(path):
    return response_figures(*read_response(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandpass figures from an AC record.")
    parser.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/bpf.dat")
    args = parser.parse_args(argv)
    try:
        path = args.file or wrdata.in_run_folder("bpf.dat")
        figures = figures_of(path)
    except ResponseError as error:
        print(f"bpf_response.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
