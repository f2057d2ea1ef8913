#!/usr/bin/env python3
"""Calibration and tuning cold, the codes held hot, then a request for new searches hot.

Three runs of the whole chip's logic and analog part and two of the held codes alone: the chip
powers up at -40 C; at 85 C the cold trim code sets the offset and the cold tune code sets f0
(drift); then the chip powers up at 85 C and a rising edge on cal_req reruns both searches.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bpf_tune  # noqa: E402

CHIP = HERE / "recal.sp"
HELD = HERE / "recal_held.sp"
COLD_C, HOT_C = -40, 85
CHIP_FIGURES = ("recal_run_offset_mv", "recal_run_trim_code", "recal_run_tune_code")


def f0_error_pct(f0_mhz):
    return abs(f0_mhz * 1e6 / bpf_tune.TARGET_HZ - 1) * 100


def chip_run(env, request, temp_c, folder):
    directory = bpf_tune.run_deck(env, CHIP.read_text(), request, folder, temp_c, name="request")
    values = bpf_tune.printed((directory / "run.log").read_text(errors="replace"), CHIP_FIGURES)
    return (values["recal_run_offset_mv"], bpf_tune.bank_code(values["recal_run_trim_code"], "trim code"),
            bpf_tune.bank_code(values["recal_run_tune_code"], "tune code"))


def main():
    env = bpf_tune.environment()

    # calibration and tuning at -40 C
    cold_offset, cold_trim, cold_tune = chip_run(env, 0, COLD_C, "chip_cold")
    print(f"recal_cold_offset_mv = {cold_offset:.4f}")
    print(f"recal_cold_trim_code = {cold_trim}")
    print(f"recal_cold_tune_code = {cold_tune}")

    # both codes held at 85 C
    held = bpf_tune.run_deck(env, HELD.read_text(), cold_trim, "held_hot", HOT_C)
    held_offset = bpf_tune.printed((held / "run.log").read_text(errors="replace"), ["recal_held_offset_mv"])
    held_f0 = bpf_tune.simulate(env, cold_tune, HOT_C)["bpf_f0_mhz"]
    print(f"recal_held_offset_mv = {held_offset['recal_held_offset_mv']:.4f}")
    print(f"recal_held_f0_mhz = {held_f0:.4f}")
    print(f"recal_held_f0_error_pct = {f0_error_pct(held_f0):.4f}")

    # power-up at 85 C, then the request
    offset, trim, tune = chip_run(env, 1, HOT_C, "chip_hot_request")
    f0 = bpf_tune.simulate(env, tune, HOT_C)["bpf_f0_mhz"]
    print(f"recal_trim_code = {trim}")
    print(f"recal_tune_code = {tune}")
    print(f"recal_offset_mv = {offset:.4f}")
    print(f"recal_f0_mhz = {f0:.4f}")
    print(f"recal_f0_error_pct = {f0_error_pct(f0):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bpf_tune.TuneError, OSError) as error:
        print(f"recal.py: {error}", file=sys.stderr)
        sys.exit(1)
