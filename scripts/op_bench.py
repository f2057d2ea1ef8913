#!/usr/bin/env python3
"""Operating point of each device of pindra_amp and pindra_cmfb at 0 dB with the trim at mid code."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402

ANALOG = ROOT / "spice" / "pindra_analog.spice"

PARAMETERS = ("vds", "vdsat", "gm", "id")


# A drawn block's devices are renumbered and may have drain and source swapped, so each device
# is found by its model, its gate and the pair of nets on its channel.
ROLES = {
    "pindra_amp": [
        ("pair_p", "nfet_01v8_lvt", "sump", ("xp", "tail")),
        ("pair_n", "nfet_01v8_lvt", "sumn", ("xn", "tail")),
        ("load_p", "pfet_01v8_lvt", "vcmfb", ("xp", "vdd")),
        ("load_n", "pfet_01v8_lvt", "vcmfb", ("xn", "vdd")),
        ("follower_p", "nfet_01v8_lvt", "xp", ("vdd", "outp")),
        ("follower_n", "nfet_01v8_lvt", "xn", ("vdd", "outn")),
        ("sink_p", "nfet_01v8", "vbn", ("outp", "vss")),
        ("sink_n", "nfet_01v8", "vbn", ("outn", "vss")),
        ("tail_switch0", "nfet_01v8", "sel0", ("t1", "vss")),
        ("tail_switch1", "nfet_01v8", "sel1", ("t2", "vss")),
        ("tail_switch2", "nfet_01v8", "sel2", ("t3", "vss")),
    ],
    "pindra_cmfb": [
        ("tail_sink", "nfet_01v8", "vbn", ("pbias", "vss")),
        ("tail_diode", "pfet_01v8_lvt", "pbias", ("pbias", "vdd")),
        ("tail", "pfet_01v8_lvt", "pbias", ("tail", "vdd")),
        ("pair_sense", "pfet_01v8_lvt", "sense", ("da", "tail")),
        ("pair_reference", "pfet_01v8_lvt", "vcmref", ("db", "tail")),
        ("diode_sense", "nfet_01v8", "da", ("da", "vss")),
        ("diode_reference", "nfet_01v8", "db", ("db", "vss")),
        ("output_sink", "nfet_01v8", "da", ("vcmfb", "vss")),
        ("mirror_sink", "nfet_01v8", "db", ("pm", "vss")),
        ("mirror_diode", "pfet_01v8_lvt", "pm", ("pm", "vdd")),
        ("output_source", "pfet_01v8_lvt", "pm", ("vcmfb", "vdd")),
    ],
}

# instance of each block in pindra_assembly, and the short name in the figures
BLOCKS = {"pindra_amp": ("xamp", "amp"), "pindra_cmfb": ("xcmfb", "cmfb")}

# the tail switches are on in triode or off, by design; every other device must be saturated
TRIODE_ROLES = ("amp_tail_switch0", "amp_tail_switch1", "amp_tail_switch2")

# A device carrying less than this is off (the unselected tail switches at 0 dB). Only its
# current is printed, because its Vdsat and gm/ID mean nothing there.
OFF_A = 1e-9

DECK = ROOT / "benches" / "op.sp"


class BenchError(Exception):
    pass


def instances(netlist_text, cell):
    """Instance name, nets and model of each line of one subcircuit, parameters dropped."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            found.append((head, nets[:-1], nets[-1]))
    if not seen:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return found


def find_devices(netlist_text, cell):
    """{role: (instance, kit device)} for every transistor of a block, by its connections.

    A transistor whose drain, gate and source are one net is a tied-off dummy and is skipped.
    Any other transistor must take exactly one role, and every role exactly one transistor.
    """
    taken = {}
    for name, nets, model in instances(netlist_text, cell):
        if "fet" not in model:
            continue
        if len(nets) != 4:
            raise BenchError(f"{cell}: {name} has {len(nets)} nets, expected 4")
        drain, gate, source, _ = nets
        if drain == gate == source:
            continue
        device = model.removeprefix("sky130_fd_pr__")
        roles = [role for role, kind, role_gate, channel in ROLES[cell]
                 if kind == device and gate == role_gate and sorted((drain, source)) == sorted(channel)]
        if len(roles) != 1:
            raise BenchError(f"{cell}: {name} ({device}, gate {gate}, channel {drain} {source}) "
                             f"takes {len(roles)} roles")
        if roles[0] in taken:
            raise BenchError(f"{cell}: {taken[roles[0]][0]} and {name} both take the {roles[0]} role")
        taken[roles[0]] = (name, device)
    missing = [role for role, *_ in ROLES[cell] if role not in taken]
    if missing:
        raise BenchError(f"{cell}: no transistor for {', '.join(missing)}")
    return {role: taken[role] for role, *_ in ROLES[cell]}


def device_paths(netlist_text):
    """{figure suffix: ngspice path of the BSIM4 instance} in the order of ROLES."""
    paths = {}
    for cell, (instance, short) in BLOCKS.items():
        for role, (name, device) in find_devices(netlist_text, cell).items():
            paths[f"{short}_{role}"] = f"@m.xdut.xasm.{instance}.{name}.msky130_fd_pr__{device}"
    return paths


def deck_text(header, netlist, paths):
    vectors = [f"{path}[{parameter}]" for path in paths.values() for parameter in PARAMETERS]
    prints = [f"let value = {path}[{parameter}]\necho \"{parameter}_{key} = $&value\""
              for key, path in paths.items() for parameter in PARAMETERS]
    if not DECK.is_file():
        raise BenchError(f"{DECK}: no such deck")
    text = DECK.read_text()
    for field, value in (("HEADER", header), ("NETLIST", netlist), ("ANALOG", ANALOG),
                         ("SAVE", " ".join(vectors)), ("PRINT", "\n".join(prints))):
        text = text.replace(f"@{field}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise BenchError(f"{DECK.name}: placeholders left unfilled: {' '.join(left)}")
    return text


def read_log(text, keys):
    """{key: {parameter: value}} from the deck's echo lines; every value must be there once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    table = {}
    for key in keys:
        table[key] = {}
        for parameter in PARAMETERS:
            name = f"{parameter}_{key}"
            found = values.get(name, [])
            if len(found) != 1:
                raise BenchError(f"{name}: {len(found)} values in the log, expected 1")
            try:
                value = float(found[0])
            except ValueError:
                raise BenchError(f"{name}: {found[0]!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{name} is {found[0]}")
            table[key][parameter] = value
    return table


def figures(table):
    """Printed lines: Vds - Vdsat in mV, gm/ID in 1/V and the drain current in uA of each device.

    Magnitudes are taken, so a PMOS and a device whose drain and source were swapped in
    extraction read the same way as an NMOS drawn the usual way round.
    """
    lines = []
    for key, values in table.items():
        current = abs(values["id"])
        margin = abs(values["vds"]) - abs(values["vdsat"])
        if current >= OFF_A:
            lines.append(f"vds_margin_mv_{key} = {1e3 * margin:.1f}")
            lines.append(f"gm_id_{key} = {values['gm'] / current:.2f}")
        lines.append(f"id_ua_{key} = {1e6 * current:.2f}")
    saturated = [abs(values["vds"]) - abs(values["vdsat"]) for key, values in table.items()
                 if key not in TRIODE_ROLES]
    if saturated:
        lines.append(f"saturation_margin_mv = {1e3 * min(saturated):.1f}")
    return lines


def run(deck, directory):
    """The model bench's deck runner: ngspice in batch, and a log that names a failure voids it."""
    try:
        return model_bench.run_deck(directory, "op", deck)
    except model_bench.BenchError as error:
        raise BenchError(str(error)) from None


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    paths = device_paths(netlist.read_text())
    log = run(deck_text(header, netlist, paths), directory)
    for line in figures(read_log(log, paths)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"op bench: {error}", file=sys.stderr)
        sys.exit(1)
