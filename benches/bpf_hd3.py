#!/usr/bin/env python3
"""HD3 of the bandpass section at the code it finds itself: the tune search, then a 20 MHz tone."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))

import bpf_tune  # noqa: E402
import tone  # noqa: E402

DECK = HERE / "bpf_hd3.sp"
F0_HZ = 20e6
WINDOW_S = (400e-9, 600e-9)


def level_of(log_text):
    """The level line that the deck prints, in mVppd."""
    return bpf_tune.printed(log_text, ["level_mvppd"])["level_mvppd"]


def main():
    env = bpf_tune.environment()
    code, _, order, _ = bpf_tune.find_code(env)
    print(f"bpf_hd3 searched codes {' '.join(str(c) for c in order)}")
    directory = bpf_tune.run_deck(env, DECK.read_text(), code, "tone")
    level = level_of((directory / "run.log").read_text(errors="replace"))
    try:
        figures = tone.measure_hd3(directory / "hd3.dat", F0_HZ, "vload", *WINDOW_S)
    except tone.RecordError as error:
        raise bpf_tune.TuneError(f"hd3.dat: {error}") from None
    print(f"bpf_hd3_code = {code}")
    print(f"bpf_hd3_level_mvppd = {level:.3f}")
    print(f"bpf_hd3_dbc = {figures['hd3_dbc']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bpf_tune.TuneError, OSError) as error:
        print(f"bpf_hd3.py: {error}", file=sys.stderr)
        sys.exit(1)
