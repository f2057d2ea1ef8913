#!/usr/bin/env python3
"""Tap ratios of the extracted pindra_fbnet against its schematic's, at one corner.

Both netlists are simulated side by side in one deck at the DC operating point, with the
inputs at 0.9 V, the outputs held at 0.55 V and each tap switched in turn. A tap's ratio is
(Vsum - Vout) / (Vin - Vsum), which is (Rf + Rswitch) / Rin on that side.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "pindra_fbnet.spice"
MODELS = ("ext", "sch")
SIDES = "pn"
TAPS = range(4)

# log lines that void a run even when ngspice exits with 0
FAILURE_MARKS = ("error", "singular matrix", "iteration limit", "simulation(s) aborted",
                 "timestep too small", "transient op finished")

DECK = """\
pindra_fbnet tap ratios, extracted against schematic
.include "@HEADER@"
.include "@NETLIST@"
.include "@SCHEMATIC@"

vdd vdd 0 {vdd}
vin in 0 0.9
vout out 0 0.55
vhi hi 0 {vdd}
vcal cal0 0 0
vsel0 s0 0 {vdd}
vsel1 s1 0 0
vsel2 s2 0 0
vsel3 s3 0 0
@COPIES@
.csparam supply={vdd}

.control
let k = 0
while k < 4
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  set kk = "$&k"
  alter vsel$kk dc = $&supply
  op
@ECHOES@  let k = k + 1
end
.endc
.end
"""

# 50 ohm sources into the inputs, 10 ohm at the outputs as the followers would hold them
COPY = """\
* {model}
rin{model}p in {model}_inp 50
rin{model}n in {model}_inn 50
rout{model}p out {model}_outp 10
rout{model}n out {model}_outn 10
rcal{model} cal0 {model}_cal 100
rs0{model} s0 {model}_sel0 100
rs1{model} s1 {model}_sel1 100
rs2{model} s2 {model}_sel2 100
rs3{model} s3 {model}_sel3 100
x{model} {model}_inp {model}_inn {model}_sump {model}_sumn {model}_outp {model}_outn
+ {model}_sel0 {model}_sel1 {model}_sel2 {model}_sel3 {model}_cal vdd 0 {cell}
"""

ECHO = """\
  let {name}_num = v({model}_sum{side}) - v({model}_out{side})
  let {name}_den = v({model}_in{side}) - v({model}_sum{side})
  echo "{name}_num_$kk = $&{name}_num"
  echo "{name}_den_$kk = $&{name}_den"
"""


class BenchError(Exception):
    pass


def renamed_schematic(text):
    """The schematic as a second cell, so that it can stand beside the extracted one."""
    renamed, count = re.subn(r"(?im)^(\.(?:subckt|ends)\s+)pindra_fbnet\b", r"\1pindra_fbnet_schematic", text)
    if count != 2:
        raise BenchError(f"{SCHEMATIC}: expected one .subckt and one .ends of pindra_fbnet")
    return renamed


def deck(header, netlist, schematic):
    copies = COPY.format(model="ext", cell="pindra_fbnet") + COPY.format(model="sch", cell="pindra_fbnet_schematic")
    echoes = "".join(ECHO.format(name=f"{model}_{side}", model=model, side=side) for model in MODELS for side in SIDES)
    text = DECK.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    text = text.replace("@SCHEMATIC@", str(schematic))
    return text.replace("@COPIES@", copies).replace("@ECHOES@", echoes)


def read_values(log):
    """Every 'name = number' line of the run, refusing a failed run or a garbled value."""
    values = {}
    for line in log.splitlines():
        lowered = line.lower()
        if any(mark in lowered for mark in FAILURE_MARKS):
            raise BenchError(f"ngspice: {line.strip()}")
        match = re.fullmatch(r"\s*(\w+_\d)\s*=\s*(\S*)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} has no number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} is {match[2]}")
        values[match[1]] = value
    return values


def ratios(values, model):
    """{(side, tap): (Vsum - Vout) / (Vin - Vsum)} of one netlist."""
    found = {}
    for side in SIDES:
        for tap in TAPS:
            try:
                numerator = values[f"{model}_{side}_num_{tap}"]
                denominator = values[f"{model}_{side}_den_{tap}"]
            except KeyError as missing:
                raise BenchError(f"no value {missing.args[0]} in the run") from None
            if denominator <= 0 or numerator <= 0:
                raise BenchError(f"{model} {side} tap {tap}: the summing node is not between input and output")
            found[side, tap] = numerator / denominator
    return found


def worst_error_pct(extracted, schematic):
    """The largest |extracted / schematic - 1| over every tap of both sides, in percent."""
    if set(extracted) != set(schematic) or not extracted:
        raise BenchError("the extracted and schematic ratios cover different taps")
    return max(abs(extracted[key] / schematic[key] - 1) * 100 for key in extracted)


def figures(values):
    extracted, schematic = ratios(values, "ext"), ratios(values, "sch")
    lines = [f"ratio_error_pct = {worst_error_pct(extracted, schematic):.6g}"]
    lines += [f"tap_ratio_{side}{tap} = {extracted[side, tap]:.6g}" for side, tap in sorted(extracted)]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"${missing.args[0]} is not set; signoff runs this bench") from None
    schematic = folder / "pindra_fbnet_schematic.spice"
    schematic.write_text(renamed_schematic(SCHEMATIC.read_text()))
    path = folder / "ratios.sp"
    path.write_text(deck(header, netlist, schematic))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "ratios.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'ratios.log'}")
    print("\n".join(figures(read_values(log))))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fbnet_ratios: {error}", file=sys.stderr)
        sys.exit(1)
