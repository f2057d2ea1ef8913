#!/usr/bin/env python3
"""Tune code of the bandpass section at one corner: f0 against 20 MHz over the 6-bit bank.

After the search it prints the response at codes 0, 32 and 63, and f0 at the code found with
the temperature moved to -40 C and 85 C.
"""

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
TEMP_LINE = re.compile(r"(?m)^\.temp\s+\S+\s*$")
SHOWN_CODES = (0, 32, 63)
DRIFT_TEMPS_C = (-40, 85)

# log lines that void a run even when ngspice exits with 0
FAILURE_MARKS = ("timestep too small", "iteration limit", "simulation(s) aborted", "singular matrix",
                 "no such vector", "rhs", "invalid", "cannot open", "failed to load")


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


def logic_model():
    """The logic's d_cosim model line of spice/pindra.spice, with the project root in place of $ROOT.

    ngspice keeps $ROOT as written inside an included file, so a deck run here defines the model
    first, and ngspice keeps the first definition.
    """
    lines = re.findall(r"(?m)^\.model pindra_ctrl_logic d_cosim .*$", (ROOT / "spice" / "pindra.spice").read_text())
    if len(lines) != 1:
        raise TuneError("spice/pindra.spice has no single model line for pindra_ctrl_logic")
    return lines[0].replace("$ROOT", str(ROOT))


def fill(template, header, netlist, code, name="code"):
    """A bench's deck with its parameter name set to code, the corner's header and the blocks' netlist.

    With name None the deck takes no code. A deck of the whole chip gets the logic's model first.
    """
    title, _, body = template.partition("\n")
    if name is not None:
        line = re.compile(rf"(?m)^\.param {name} = \d+\s*$")
        if len(line.findall(template)) != 1:
            raise TuneError(f"the deck has no single '.param {name} = N' line")
        body = line.sub(f".param {name} = {code}", body)
    prelude = f"{logic_model()}\n" if "$ROOT/spice/pindra.spice" in body else ""
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{prelude}{body}"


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


def at_temperature(header_text, temp_c):
    """The corner's header with its one .temp line set to temp_c."""
    if len(TEMP_LINE.findall(header_text)) != 1:
        raise TuneError("the header has no single '.temp' line")
    return TEMP_LINE.sub(f".temp {temp_c:g}", header_text)


def run_deck(env, template, code, folder, temp_c=None, name="code"):
    """Run a bench's deck at one code in its own folder; the folder, once the run is clean.

    With temp_c the deck includes a copy of the corner's header at that temperature. name is
    the deck's parameter that takes the code.
    """
    directory = Path(env["SIGNOFF_DIR"]) / folder
    directory.mkdir(parents=True, exist_ok=True)
    header = env["SIGNOFF_HEADER"]
    if temp_c is not None:
        header = directory / "header.spice"
        header.write_text(at_temperature(Path(env["SIGNOFF_HEADER"]).read_text(), temp_c))
    deck = directory / "run.sp"
    deck.write_text(fill(template, header, env["SIGNOFF_NETLIST"], code, name))
    with open(directory / "run.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TuneError(f"code {code}: ngspice exited with {result.returncode} (see {directory / 'run.log'})")
    check_log(directory / "run.log")
    return directory


def simulate(env, code, temp_c=None):
    folder = f"code{code:02d}" if temp_c is None else f"code{code:02d}_{temp_c:g}c"
    return read_run(run_deck(env, DECK.read_text(), code, folder, temp_c))


def find_code(env):
    """The search at the corner's own temperature: the code, its figures, the codes measured."""
    results = {}

    def measure(code):
        results[code] = simulate(env, code)
        return results[code]

    code, figures, order = search(measure)
    return code, figures, order, results


def printed(log_text, names):
    """Each named figure of a run's log, printed exactly once as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise TuneError(f"{len(found)} lines '{name} = ...' in the log, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise TuneError(f"{name} is not a number: {found[0]}") from None
    return values


def bank_code(value, name):
    """A figure that must be a 6-bit code, as an int."""
    if value != int(value) or not 0 <= value <= (1 << BITS) - 1:
        raise TuneError(f"{name} {value} is not a 6-bit code")
    return int(value)


def drift_figures(f0_cold_mhz, f0_hot_mhz):
    """f0 at 85 C against f0 at -40 C, the code held, in percent."""
    if f0_cold_mhz <= 0 or f0_hot_mhz <= 0:
        raise TuneError(f"f0 must be positive ({f0_cold_mhz}, {f0_hot_mhz} MHz)")
    return {"bpf_f0_m40_mhz": f0_cold_mhz, "bpf_f0_85_mhz": f0_hot_mhz,
            "bpf_drift_pct": (f0_hot_mhz / f0_cold_mhz - 1) * 100}


def main():
    env = environment()
    code, figures, order, results = find_code(env)
    print(f"bpf_tune searched codes {' '.join(str(c) for c in order)}")
    for name, value in tune_figures(code, figures).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bpf_tuned_f0_mhz = {figures['bpf_f0_mhz']:.5f}")
    print(f"bpf_tuned_load_gain_db = {figures['bpf_load_gain_db']:.5f}")

    # the response across the bank, for the datasheet
    for shown in SHOWN_CODES:
        reading = results[shown] if shown in results else simulate(env, shown)
        print(f"bpf_f0_code{shown}_mhz = {reading['bpf_f0_mhz']:.5f}")
        print(f"bpf_q_code{shown} = {reading['bpf_q']:.5f}")
        print(f"bpf_gain_code{shown}_db = {reading['bpf_gain_db']:.5f}")

    # the code held while the temperature moves
    cold, hot = (simulate(env, code, temp)["bpf_f0_mhz"] for temp in DRIFT_TEMPS_C)
    for name, value in drift_figures(cold, hot).items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TuneError, OSError) as error:
        print(f"bpf_tune.py: {error}", file=sys.stderr)
        sys.exit(1)
