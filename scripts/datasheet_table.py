#!/usr/bin/env python3
"""Results tables of the datasheet (every row at every corner) and of the README (the worst of
every row), from the values.csv of a whole signoff run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow", "slow_hot", "fast"]

# where each bench's figures come from
SOURCES = {
    "model": "model, from block runs at the corner",
    "sar_bench": "RTL, Icarus",
    "sar_reset": "RTL, Icarus",
    "sar_flow": "routed logic, OpenROAD",
}
TRANSISTORS = "transistors, drawn blocks extracted"


class TableError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration and the files it includes, in order: {name: row}."""
    rows = {}
    seen = set()

    def visit(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise TableError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(name)
        for row in data.get("spec", []):
            rows[row["name"]] = row

    visit(config)
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def read_values(path):
    """{row: [(corner, where, value, unit, netlist)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file (a whole signoff run writes spec/values.csv)")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: not a values.csv (header {header})")
        values = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {text!r} is not finite")
            corner = where.split()[0] if where.strip() else ""
            values.setdefault(row, []).append((corner, where, value, unit, netlist))
    return values


def margin(row, value):
    """Distance from a value to the nearer bound of its row; negative when it misses."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise TableError(f"row {row['name']}: no bound")
    return min(distances)


def worst(row, entries):
    """The entry whose margin is least."""
    if not entries:
        raise TableError(f"row {row['name']}: no values")
    return min(entries, key=lambda entry: margin(row, entry[2]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" not in row and "max" not in row:
        return "none, printed for the record"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def bench(row):
    return row["figure"].split(".")[0]


def source(row):
    return SOURCES.get(bench(row), TRANSISTORS)


def cell(entries):
    if not entries:
        return "-"
    low = min(entry[2] for entry in entries)
    high = max(entry[2] for entry in entries)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(rows, values):
    header = ["Row", "Limit", *CORNERS, "Worst margin", "Source"]
    lines = []
    for name, row in rows.items():
        entries = values.get(name, [])
        if not entries:
            lines.append([name, limit_text(row), *["not run"] * len(CORNERS), "not measured", ""])
            continue
        by_corner = {corner: [entry for entry in entries if entry[0] == corner] for corner in CORNERS}
        stray_corners(name, entries)
        note = " (stretch)" if row.get("stretch") else ""
        if "min" in row or "max" in row:
            least = worst(row, entries)
            least_text = f"{number(margin(row, least[2]))} at {least[1]}"
        else:
            least_text = "no limit"
        lines.append([name + note, limit_text(row), *[cell(by_corner[corner]) for corner in CORNERS],
                      least_text, source(row)])
    return header, lines


def stray_corners(name, entries):
    stray = sorted({entry[0] for entry in entries} - set(CORNERS))
    if stray:
        raise TableError(f"row {name}: values at unknown corners {stray}")


def summary(rows, values):
    """One line a row: the worst value with its range, where it lies, the limit and the margin."""
    header = ["Figure", "Worst", "At", "Limit", "Margin", "Source", "Bench"]
    lines = []
    for name, row in rows.items():
        figure = " ".join(str(row.get("about", name)).split())
        if row.get("stretch"):
            figure += " (stretch)"
        entries = values.get(name, [])
        if not entries:
            lines.append([figure, "not run", "", limit_text(row), "", source(row), bench(row)])
            continue
        stray_corners(name, entries)
        unit = row.get("unit", entries[0][3])
        spread = cell(entries)
        if "min" in row or "max" in row:
            least = worst(row, entries)
            worst_text = f"{number(least[2])} {unit}".strip()
            if spread != number(least[2]):
                worst_text += f" ({spread})"
            at = least[1]
            margin_unit = "dB" if unit == "dBc" else unit
            margin_text = f"{number(margin(row, least[2]))} {margin_unit}".strip()
        else:
            worst_text = f"{spread} {unit}".strip()
            at = entries[0][1] if len(entries) == 1 else ""
            margin_text = "no limit"
        lines.append([figure, worst_text, at, limit_text(row), margin_text, source(row), bench(row)])
    return header, lines


def markdown(header, lines):
    def joined(fields):
        return "| " + " | ".join(field.replace("|", "\\|") for field in fields) + " |"

    out = [joined(header), "|" + "---|" * len(header)]
    out.extend(joined(fields) for fields in lines)
    return "\n".join(out) + "\n"


def rst(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for fields in [header, *lines]:
        out.append(f"   * - {fields[0]}")
        out.extend(f"     - {field}" for field in fields[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--config", default="signoff/pindra.toml")
    parser.add_argument("--format", choices=["rst", "markdown"], default="rst",
                        help="rst: every row at every corner; markdown: the worst of every row")
    parser.add_argument("--out", required=True, help="a document holding the start and end lines, or a new file")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.values)
        if args.format == "markdown":
            text = (f"<!-- Generated by scripts/datasheet_table.py from {args.values} of "
                    f"signoff run {args.config}. Do not edit by hand. -->\n\n") + markdown(*summary(rows, values))
            start, end = MARKDOWN_START, MARKDOWN_END
        else:
            text = (f".. Generated by scripts/datasheet_table.py from {args.values} of\n"
                    f"   signoff run {args.config}. Do not edit by hand.\n\n") + rst(*table(rows, values))
            start, end = START, END
        out = Path(args.out)
        if out.is_file():
            text = splice(out.read_text(), text, out, start, end)
        out.write_text(text)
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


START = ".. results start"
END = ".. results end"
MARKDOWN_START = "<!-- results start -->"
MARKDOWN_END = "<!-- results end -->"


def splice(document, text, where, start=START, end=END):
    """The document with the lines between the start and end marks replaced by text."""
    lines = document.splitlines(keepends=True)
    marks = [index for index, line in enumerate(lines) if line.strip() in (start, end)]
    if len(marks) != 2 or lines[marks[0]].strip() != start:
        raise TableError(f"{where}: needs one line '{start}' and one line '{end}' after it")
    return "".join(lines[:marks[0] + 1]) + "\n" + text + "\n" + "".join(lines[marks[1]:])


if __name__ == "__main__":
    sys.exit(main())
