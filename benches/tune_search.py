#!/usr/bin/env python3
"""Self-tuning at one corner: the logic's two-pass search on the replica, then f0 at its code."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bpf_tune  # noqa: E402

DECK = HERE / "tune_replica.sp"
BITS = 6
FIGURE_LINE = re.compile(r"^(trial_\w+) = (\S*)\s*$")
TRIAL_FIGURES = ("trial_code", "trial_decision0", "trial_decision1", "trial_vcap0_v", "trial_vref0_v",
                 "trial_vcap1_v", "trial_vref1_v", "trial_ratio0", "trial_ratio1", "trial_idd_ua")


class SearchError(Exception):
    pass


def parse_trial(text, code):
    """Figures of one replica run at code; every figure present, numeric, decisions 0 or 1."""
    found = {}
    for line in text.splitlines():
        if line.strip().lower().endswith("failed!"):
            raise SearchError(f"code {code}: {line.strip()}")
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise SearchError(f"code {code}: {name} is not a number ({value!r})") from None
    missing = [name for name in TRIAL_FIGURES if name not in found]
    if missing:
        raise SearchError(f"code {code}: the run printed no {', '.join(missing)}")
    if int(found["trial_code"]) != code:
        raise SearchError(f"code {code}: the run was at code {found['trial_code']:g}")
    for name in ("trial_decision0", "trial_decision1"):
        if found[name] not in (0.0, 1.0):
            raise SearchError(f"code {code}: {name} = {found[name]:g}, not 0 or 1")
    return found


def sar_pass(keeps, bits=BITS):
    """One pass, MSB first: keeps(trial) says whether the trial's bit stays set.

    Returns the code and the trials in order as (trial, kept) pairs.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        kept = bool(keeps(trial))
        trials.append((trial, kept))
        if kept:
            code = trial
    return code, trials


def two_pass(tcmp, bits=BITS):
    """The logic's search: tcmp(code, swap) is the comparator's output, 0 or 1.

    In the first pass tcmp = 1 (capacitor above the reference, so too little capacitance) keeps
    the bit. The second pass has the comparator's inputs swapped and keeps the bit on tcmp = 0.
    The result is the rounded mean of the two codes.
    """
    def checked(code, swap):
        value = tcmp(code, swap)
        if value not in (0, 1):
            raise SearchError(f"code {code}, swap {swap}: decision {value!r} is not 0 or 1")
        return value

    code0, trials0 = sar_pass(lambda code: checked(code, 0) == 1, bits)
    code1, trials1 = sar_pass(lambda code: checked(code, 1) == 0, bits)
    return (code0 + code1 + 1) >> 1, code0, code1, trials0, trials1


def run_trial(env, code):
    directory = bpf_tune.run_deck(env, DECK.read_text(), code, f"replica{code:02d}")
    return parse_trial(bpf_tune.check_log(directory / "run.log"), code)


def describe(trials):
    return " ".join(f"{trial}:{int(kept)}" for trial, kept in trials)


def main():
    try:
        env = bpf_tune.environment()
    except bpf_tune.TuneError as error:
        raise SearchError(str(error)) from None
    runs = {}

    def tcmp(code, swap):
        if code not in runs:
            runs[code] = run_trial(env, code)
        return int(runs[code][f"trial_decision{swap}"])

    code, code0, code1, trials0, trials1 = two_pass(tcmp)
    print(f"tune_search pass 0 (trial:kept) {describe(trials0)}")
    print(f"tune_search pass 1 (trial:kept) {describe(trials1)}")
    print(f"tune_code = {code}")
    print(f"tune_code_pass0 = {code0}")
    print(f"tune_code_pass1 = {code1}")

    # replica levels over every trial
    vref = [run[f"trial_vref{swap}_v"] for run in runs.values() for swap in (0, 1)]
    vcap = [run[f"trial_vcap{swap}_v"] for run in runs.values() for swap in (0, 1)]
    print(f"tune_vref_max_v = {max(vref):.5f}")
    print(f"tune_vref_min_v = {min(vref):.5f}")
    print(f"tune_vcap_max_v = {max(vcap):.5f}")
    print(f"tune_supply_ua = {max(run['trial_idd_ua'] for run in runs.values()):.4g}")
    if code in runs:
        print(f"tune_ratio_pass0 = {runs[code]['trial_ratio0']:.5f}")
        print(f"tune_ratio_pass1 = {runs[code]['trial_ratio1']:.5f}")

    # the bandpass section at the replica's code, against its own search
    try:
        reference, _, order, results = bpf_tune.find_code(env)
        figures = results[code] if code in results else bpf_tune.simulate(env, code)
    except bpf_tune.TuneError as error:
        raise SearchError(str(error)) from None
    f0_mhz = figures["bpf_f0_mhz"]
    print(f"tune_search bandpass codes measured {' '.join(str(c) for c in order)}")
    print(f"tune_bpf_code = {reference}")
    print(f"tune_code_error = {abs(code - reference)}")
    print(f"tune_f0_mhz = {f0_mhz:.5f}")
    print(f"tune_f0_error_pct = {abs(f0_mhz * 1e6 / bpf_tune.TARGET_HZ - 1) * 100:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SearchError, bpf_tune.TuneError, OSError) as error:
        print(f"tune_search.py: {error}", file=sys.stderr)
        sys.exit(1)
