#!/usr/bin/env python3
"""Figures of the ac, hd3 and cal benches against the input common mode, and the range over which every row holds."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NOMINAL = 0.9

# column: bench, log, printed name, how many values, reduction
FIGURES = {
    "pins_mv": ("ac", "run.log", "vicm_mv", 1, "one"),
    "bw_mhz": ("ac", "run.log", "bw_mhz", 1, "one"),
    "step_min_db": ("ac", "run.log", "step_db", 3, "min"),
    "step_max_db": ("ac", "run.log", "step_db", 3, "max"),
    "vocm_mv": ("ac", "run.log", "vocm_ac_mv", 1, "one"),
    "hd3_dbc": ("hd3", "post.log", "hd3_dbc", 1, "one"),
    "gain_db": ("cal", "post.log", "gain_db", 1, "one"),
    "offset_mv": ("cal", "run.log", "offset_mv", 1, "one"),
    "code_margin": ("cal", "run.log", "code_margin", 1, "one"),
    "power_mw": ("cal", "run.log", "power_mw", 4, "max"),
}
COLUMNS = ["level_v", "corner", *FIGURES, "status"]

# column, row of the configuration whose limits judge it, corners (None: every corner swept)
# The output common mode comes from ac's operating point, not from startup as in its own row.
# The trimmed offset and code margin are judged at every corner, although their rows name the
# slow corner alone, because the sweep has one nominal draw a corner and no mismatch samples.
JUDGED = [
    ("bw_mhz", "bandwidth", None),
    ("step_min_db", "gain_step", None),
    ("step_max_db", "gain_step", None),
    ("hd3_dbc", "hd3", None),
    ("vocm_mv", "output_common_mode", None),
    ("gain_db", "function", None),
    ("gain_db", "function_typical", ["typical"]),
    ("offset_mv", "offset_trimmed", None),
    ("code_margin", "trim_code_margin", None),
    ("power_mw", "power", ["typical"]),
]


class InputCmError(Exception):
    pass


@dataclass
class Limit:
    row: str
    side: str
    value: float

    def holds(self, number):
        return number >= self.value if self.side == "min" else number <= self.value


def numbers(text, name):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise InputCmError(f"--{name} {text!r}: not a list of numbers") from None
    if len(set(values)) != len(values):
        raise InputCmError(f"--{name} {text!r}: a point appears twice")
    return sorted(values)


def names(text, name):
    values = [word for word in text.split(",") if word]
    if not values or len(set(values)) != len(values):
        raise InputCmError(f"--{name} {text!r}: not a list of distinct names")
    return values


def project_path(config, name):
    """An included file, whose path signoff takes from the project's root, found above the configuration."""
    for base in [config.resolve().parent, *config.resolve().parent.parents]:
        if (base / name).is_file():
            return base / name
    raise InputCmError(f"{config}: included {name} not found")


def config_rows(path):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputCmError(f"{path}: {error}") from None
    rows = {}
    for included in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
        rows |= config_rows(project_path(path, included))
    rows |= {row["name"]: row for row in table.get("spec", [])}
    return rows


def limits(config):
    """The limits that judge each column, with the corners where they apply."""
    rows = config_rows(config)
    judged = []
    for column, name, corners in JUDGED:
        if name not in rows:
            raise InputCmError(f"{config}: no row {name}")
        sides = [Limit(name, side, float(rows[name][side])) for side in ("min", "max") if side in rows[name]]
        if not sides:
            raise InputCmError(f"{config}: row {name} has no limit")
        judged += [(column, limit, corners) for limit in sides]
    return judged


def run_folder(runs, bench, corner, level):
    """The run folder of one bench at one corner and input common mode, read from the folder names."""
    found = []
    for folder in (Path(runs) / bench / "spec" / bench).glob(f"{corner}_*"):
        words = folder.name[len(corner) + 1:].split("_")
        if len(words) % 2:
            continue
        conditions = dict(zip(words[::2], words[1::2]))
        if not all(key.isalpha() for key in conditions):
            continue
        try:
            if float(conditions.get("vicm", "nan")) == level:
                found.append(folder)
        except ValueError:
            continue
    if len(found) != 1:
        raise InputCmError(f"{len(found)} run folders of {bench} at {corner}, vicm={level:g}")
    return found[0]


def read_figures(folder, log, name, count):
    path = folder / log
    if not path.is_file():
        raise InputCmError(f"no {log} in {folder}")
    texts = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            raise InputCmError(f"{folder / log}: {line.strip()}")
        match = LINE.match(line)
        if match and match.group(1) == name:
            texts.append(match.group(2))
    if len(texts) != count:
        raise InputCmError(f"{len(texts)} values of {name} in {folder / log}, not {count}")
    try:
        values = [float(text) for text in texts]
    except ValueError:
        raise InputCmError(f"{name} = {', '.join(texts)} in {folder / log}") from None
    if not all(map(math.isfinite, values)):
        raise InputCmError(f"{name} = {', '.join(texts)} in {folder / log}")
    return values


def read_point(runs, corner, level):
    """The figures of one corner and level, or the reason that a run gave none."""
    values = {}
    for column, (bench, log, name, count, reduction) in FIGURES.items():
        found = read_figures(run_folder(runs, bench, corner, level), log, name, count)
        values[column] = {"one": found[0], "min": min(found), "max": max(found)}[reduction]
    return values


def collect(runs, levels, corners, judged):
    """One row a level and corner, in level order; a failed point keeps its row."""
    rows = []
    for level in levels:
        for corner in corners:
            row = {"level_v": f"{level:g}", "corner": corner}
            try:
                values = read_point(runs, corner, level)
            except InputCmError as error:
                row |= {column: "" for column in FIGURES} | {"status": f"failed: {error}"}
                rows.append(row)
                continue
            row |= {column: f"{value:.4g}" if column == "code_margin" else f"{value:.3f}" for column, value in values.items()}
            outside = dict.fromkeys(limit.row for column, limit, where in judged
                                    if (where is None or corner in where) and not limit.holds(values[column]))
            row["status"] = "fails " + " ".join(outside) if outside else "holds"
            rows.append(row)
    return rows


def crossing(low, high, limit):
    """Level at which a straight line through two (level, value) points meets the limit."""
    (level_a, value_a), (level_b, value_b) = low, high
    return level_a + (limit - value_a) * (level_b - level_a) / (value_b - value_a)


def edges(rows, levels, corners, judged, nominal=NOMINAL):
    """The range of levels around the nominal over which every judged figure holds.

    Returns (low, low_cause, high, high_cause): a cause is (row, corner) where a figure crosses
    its limit between two levels, and None where the range reaches the end of the sweep.
    """
    if nominal not in levels:
        raise InputCmError(f"the nominal {nominal:g} V is not among the levels")
    table = {(float(row["level_v"]), row["corner"]): row for row in rows}
    if failed := [row for row in rows if row["status"].startswith("failed")]:
        raise InputCmError(f"{len(failed)} of {len(rows)} points failed, so no range is given")
    low, low_cause, high, high_cause = levels[0], None, levels[-1], None
    middle = levels.index(nominal)
    for column, limit, where in judged:
        for corner in corners:
            if where is not None and corner not in where:
                continue
            points = [(level, float(table[(level, corner)][column])) for level in levels]
            if not limit.holds(points[middle][1]):
                raise InputCmError(f"{limit.row} fails at {corner} at the nominal {nominal:g} V")
            for index in range(middle, 0, -1):
                if not limit.holds(points[index - 1][1]):
                    edge = crossing(points[index - 1], points[index], limit.value)
                    if edge > low:
                        low, low_cause = edge, (limit.row, corner)
                    break
            for index in range(middle, len(points) - 1):
                if not limit.holds(points[index + 1][1]):
                    edge = crossing(points[index], points[index + 1], limit.value)
                    if edge < high:
                        high, high_cause = edge, (limit.row, corner)
                    break
    return low, low_cause, high, high_cause


def describe(low, low_cause, high, high_cause):
    # The range is rounded inwards to the mV, so it never claims a level that the runs do not support.
    def end(level, cause, which, rounding):
        volts = rounding(level * 1000) / 1000
        if cause is None:
            return f"{volts:.3f} V (the {which} end of the sweep)"
        return f"{volts:.3f} V ({cause[0]} at {cause[1]})"
    return f"every row holds from {end(low, low_cause, 'low', math.ceil)} to {end(high, high_cause, 'high', math.floor)}"


def commands(config, levels, corners):
    joined = ",".join(f"{level:g}" for level in levels)
    return f"signoff sim {config} ac|hd3|cal --corner {','.join(corners)} --at vicm={joined} --samples 0"


def write_csv(path, rows, header):
    with open(path, "w", newline="") as out:
        for line in header:
            out.write(f"# {line}\n")
        writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the --out folders ac/, hd3/ and cal/ of the sweeps")
    parser.add_argument("--levels", default="0.85,0.9,0.95", help="input common modes swept, V")
    parser.add_argument("--corners", default="typical,slow,slow_hot,fast")
    parser.add_argument("--config", default="signoff/pindra.toml")
    parser.add_argument("--commit", default="", help="commit that the runs simulated")
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)
    try:
        levels, corners = numbers(args.levels, "levels"), names(args.corners, "corners")
        if not Path(args.runs).is_dir():
            raise InputCmError(f"{args.runs}: no such folder")
        judged = limits(args.config)
        rows = collect(args.runs, levels, corners, judged)
        header = [f"generated by make input-cm (scripts/input_cm.py) from {commands(args.config, levels, corners)}"
                  + f" on commit {args.commit}" * bool(args.commit)]
        try:
            summary, ranged = describe(*edges(rows, levels, corners, judged)), True
        except InputCmError as error:
            summary, ranged = f"no range: {error}", False
        header.append("level_v is the common mode of the 50 ohm source, pins_mv the common mode at the input pins")
        header.append(summary[0].upper() + summary[1:] + ".")
        write_csv(args.csv, rows, header)
    except InputCmError as error:
        print(f"input_cm.py: {error}", file=sys.stderr)
        return 1
    for row in rows:
        if row["status"].startswith("failed"):
            print(f"input_cm.py: {row['corner']} at {row['level_v']} V: {row['status']}", file=sys.stderr)
    print(summary)
    return 0 if ranged else 1


if __name__ == "__main__":
    sys.exit(main())
