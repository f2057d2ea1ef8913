#!/usr/bin/env python3
"""Power-up, power-down and wake of the whole chip, and the bank code that its replica finds.

One transient of the chip with its logic powers up, calibrates and tunes, then holds pd high
for 2 us and wakes. The bank code read before pd goes to the bandpass section's AC bench for
f0, and the tune search finds its own code for comparison.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bpf_tune  # noqa: E402

DECK = HERE / "pd.sp"
TOP = (1 << bpf_tune.BITS) - 1
PD_FIGURES = ("pd_first_ready_us", "pd_ready_us", "pd_rst_min_v", "pd_supply_ua", "pd_offset_before_mv",
              "pd_offset_mv", "pd_trim_code", "pd_tune_code", "pd_codes_changed")


def chip_figures(log_text):
    """The figures that the chip deck printed, each exactly once, the bank code among them."""
    values = bpf_tune.printed(log_text, PD_FIGURES)
    bpf_tune.bank_code(values["pd_tune_code"], "pd_tune_code")
    return values


def self_tune_figures(code, search_code, f0_mhz):
    return {
        "self_tune_code": code,
        "self_tune_code_margin": min(code, TOP - code),
        "self_tune_code_gap": code - search_code,
        "self_tune_f0_error_pct": abs(f0_mhz * 1e6 / bpf_tune.TARGET_HZ - 1) * 100,
        "self_tune_f0_mhz": f0_mhz,
    }


def main():
    env = bpf_tune.environment()
    directory = bpf_tune.run_deck(env, DECK.read_text(), None, "chip", name=None)
    chip = chip_figures((directory / "run.log").read_text(errors="replace"))
    for name in PD_FIGURES:
        value = chip[name]
        print(f"{name} = {int(value)}" if name.endswith("code") or name == "pd_codes_changed" else f"{name} = {value:.5g}")

    code = int(chip["pd_tune_code"])
    search_code, _, order, _ = bpf_tune.find_code(env)
    f0_mhz = bpf_tune.simulate(env, code)["bpf_f0_mhz"]
    print(f"modes searched codes {' '.join(str(c) for c in order)}")
    print(f"self_tune_search_code = {search_code}")
    for name, value in self_tune_figures(code, search_code, f0_mhz).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bpf_tune.TuneError, OSError) as error:
        print(f"modes.py: {error}", file=sys.stderr)
        sys.exit(1)
