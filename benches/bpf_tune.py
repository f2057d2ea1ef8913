#!/usr/bin/env python3
"""Tune code of the bandpass section at one corner: f0 against 20 MHz over the 6-bit bank."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import bpf_response  # noqa: E402

TARGET_HZ = 20e6
BITS = 6
DECK = HERE / "bpf_ac.sp"
CODE_LINE = re.compile(r"(?m)^\.param code = \d+\s*$")

# log lines that void a run even when ngspice exits with 0
FAILURE_MARKS = ("timestep too small", "iteration limit", "simulation(s) aborted", "singular matrix",
                 "no such vector", "rhs", "invalid")


class TuneError(Exception):
    pass


def search(measure, target_hz=TARGET_HZ, bits=BITS):
    """Code whose f0 lies nearest target_hz, for an f0 that falls as the code rises.

    measure(code) returns the figures of one run with f0 in bpf_f0_mhz; each code is measured
    once. A successive approximation finds the highest code still above the target, then the
    codes on either side are measured and must fall in order.
    Returns the code, its figures and every code measured in order.
    """
    results = {}
    order = []

    def f0_hz(code):
        if code not in results:
            results[code] = measure(code)
            order.append(code)
        return results[code]["bpf_f0_mhz"] * 1e6

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if f0_hz(trial) > target_hz:
            code = trial

    top = (1 << bits) - 1
    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    values = [f0_hz(c) for c in neighbours]
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        listed = ", ".join(f"{c}: {v / 1e6:.4f} MHz" for c, v in zip(neighbours, values))
        raise TuneError(f"f0 does not fall with the code near {code} ({listed})")

    best = min(neighbours, key=lambda c: abs(f0_hz(c) - target_hz))
    return best, results[best], order


def tune_figures(code, figures, target_hz=TARGET_HZ, bits=BITS):
    top = (1 << bits) - 1
    return {
        "bpf_code": code,
        "bpf_code_margin": min(code, top - code),
        "bpf_f0_error_pct": abs(figures["bpf_f0_mhz"] * 1e6 / target_hz - 1) * 100,
        "bpf_q": figures["bpf_q"],
        "bpf_gain_db": figures["bpf_gain_db"],
    }


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TuneError(f"not set: {', '.join(missing)} (run through signoff)")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise TuneError(f"{name}: no file {settings[name]}")
    return settings


def fill(template, header, netlist, code):
    """The AC bench's deck at one code, with the corner's header and the blocks' netlist."""
    if len(CODE_LINE.findall(template)) != 1:
        raise TuneError(f"{DECK.name}: no single '.param code = N' line")
    title, _, body = template.partition("\n")
    body = CODE_LINE.sub(f".param code = {code}", body)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def check_log(path):
    """Raise on a missing log or one that names a failure."""
    if not path.is_file():
        raise TuneError(f"{path}: no log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise TuneError(f"{path}: empty log")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or any(mark in lowered for mark in FAILURE_MARKS):
            raise TuneError(f"{path.name}: {line.strip()}")
    return text


def read_run(directory):
    """Figures of one finished run: its log must be clean and its record complete."""
    check_log(directory / "run.log")
    try:
        return bpf_response.figures_of(directory / "bpf.dat")
    except bpf_response.ResponseError as error:
        raise TuneError(str(error)) from None


def simulate(env, code):
    directory = Path(env["SIGNOFF_DIR"]) / f"code{code:02d}"
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "run.sp"
    deck.write_text(fill(DECK.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code))
    with open(directory / "run.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TuneError(f"code {code}: ngspice exited with {result.returncode} (see {directory / 'run.log'})")
    return read_run(directory)


def main():
    env = environment()
    code, figures, order = search(lambda c: simulate(env, c))
    print(f"bpf_tune searched codes {' '.join(str(c) for c in order)}")
    for name, value in tune_figures(code, figures).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bpf_tuned_f0_mhz = {figures['bpf_f0_mhz']:.5f}")
    print(f"bpf_tuned_load_gain_db = {figures['bpf_load_gain_db']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TuneError, OSError) as error:
        print(f"bpf_tune.py: {error}", file=sys.stderr)
        sys.exit(1)
