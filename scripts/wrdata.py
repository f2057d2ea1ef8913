"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read(path):
    """Column names, the data as one array, and the printed text of the first column."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")

    names = lines[0].split()
    rows = []
    scale_text = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        scale_text.append(fields[0])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    return names, data, scale_text


def read_sweep(path, columns):
    """Frequency and the named columns of a sweep, whose frequencies must rise from above zero."""
    names, data, _ = read(path)
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(names[1:])})")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequencies are not positive and increasing")
    return frequency, {name: data[:, names.index(name)] for name in columns}


def in_run_folder(name):
    """A file of the bench's run folder, for a post script called with no file."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RecordError(f"no FILE given and SIGNOFF_DIR is not set (looked for {name})")
    return Path(directory) / name
