#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger devices.

Usage: merge_fingers.py EXTRACTED OUTPUT

Magic writes every finger as its own transistor, so the drawn core comes out as about 470
BSIM4 instances where the schematic has 17, and a calibration run slows from 3 to over
10 minutes. Fingers with the same model, gate, bulk, length and finger width, whose drain
and source join the same two nets in either order, are one device with nf fingers: its w
is their total and its junction areas and perimeters are their sums, as in the schematic.
Resistors, capacitors and every parasitic capacitor pass through unchanged.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PASSIVE = re.compile(r"sky130_fd_pr__(res|cap)_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined, blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parameters(words, number):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        match = NUMBER.match(value)
        if not match:
            raise NetlistError(f"line {number}: {word!r} has no number")
        suffix = match.group(2).lower() if match.group(2) else None
        values[name.lower()] = float(match.group(1)) * SCALE[suffix]
    return values


def number_text(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist with parallel fingers merged, and (fingers, devices) counted."""
    head, body, tail = [], [], []
    groups = {}
    fingers = 0
    inside = False
    for number, line in logical_lines(text):
        lowered = line.lower()
        if line.startswith("*"):
            (body if inside else head).append(line)
        elif lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
            head.append(line)
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            inside = False
            tail.append(line)
        elif not inside:
            raise NetlistError(f"line {number}: {line!r} outside the subcircuit")
        elif lowered.startswith("c"):
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"line {number}: capacitor {line!r} is not NAME A B VALUE")
            body.append(line)
        elif lowered.startswith("x"):
            words = line.split()
            model_at = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
            if model_at < 2:
                raise NetlistError(f"line {number}: {line!r} has no model")
            model = words[model_at]
            nets = words[1:model_at]
            values = parameters(words[model_at + 1:], number)
            if PASSIVE.match(model):
                body.append(line)
                continue
            if not MOS.match(model):
                raise NetlistError(f"line {number}: unknown device {model!r}")
            if len(nets) != 4:
                raise NetlistError(f"line {number}: {model} needs four nets, has {len(nets)}")
            missing = [name for name in ("w", "l") + JUNCTION if name not in values]
            if missing:
                raise NetlistError(f"line {number}: {model} lacks {', '.join(missing)}")
            drain, gate, source, bulk = nets
            key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
            fingers += int(values.get("nf", 1))
            if key not in groups:
                groups[key] = {"nets": nets, "nf": 0, "w": 0.0, **{name: 0.0 for name in JUNCTION}}
            group = groups[key]
            flipped = drain != group["nets"][0]
            group["nf"] += int(values.get("nf", 1))
            group["w"] += values["w"] * int(values.get("nf", 1))
            group["ad"] += values["as" if flipped else "ad"]
            group["as"] += values["ad" if flipped else "as"]
            group["pd"] += values["ps" if flipped else "pd"]
            group["ps"] += values["pd" if flipped else "ps"]
        else:
            raise NetlistError(f"line {number}: {line!r} is not understood")
    if inside or not tail:
        raise NetlistError("the subcircuit has no .ends")

    devices = []
    for index, ((model, _, _, _, _, length), group) in enumerate(groups.items()):
        junctions = " ".join(f"{name}={number_text(group[name])}" for name in JUNCTION)
        devices.append(f"XM{index} {' '.join(group['nets'])} {model} w={number_text(group['w'])} "
                       f"l={number_text(length)} nf={group['nf']} {junctions}")
    return "\n".join(head + devices + body + tail) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers.py: {source}: no transistor found", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers.py: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
