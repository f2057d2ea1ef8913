#!/usr/bin/env python3
"""The record of the crossing runs, doc/crossings.rst, from what mk/crossings.mk leaves in build/crossings."""

import argparse
import dataclasses
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf"
FIGURE = re.compile(rf"(\w+)=(none|(?:{NUMBER})(?:\.\.(?:{NUMBER}))?)(?:\(sigma [^)]*\))?")
ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
TIME = re.compile(rf"exit=(\d+) user=({NUMBER}) system=({NUMBER}) wall=({NUMBER})")
MORE = re.compile(r" and \d+ more$")


class InputError(Exception):
    """An output of the runs that is missing or cannot be read."""


@dataclasses.dataclass
class Expectation:
    """A block's own bound on one of its figures. With per_vdd, the bounds are fractions of the supply."""

    figure: str
    minimum: float = None
    maximum: float = None
    per_vdd: bool = False
    about: str = ""

    def bounds(self, vdd):
        scale = vdd if self.per_vdd else 1.0
        return (None if self.minimum is None else self.minimum * scale,
                None if self.maximum is None else self.maximum * scale)

    def words(self, vdd):
        low, high = self.bounds(vdd)
        parts = [f"{word} {bound:.4g}" for word, bound in (("at least", low), ("at most", high)) if bound is not None]
        return ", ".join(parts)


# the blocks' own expectations, where no row of the specification applies
EXPECTATIONS = {
    "comp_tran": [
        Expectation("tdec_ns", maximum=10, about="decision within half a 50 MHz clock period"),
        Expectation("q_high_v", minimum=0.9, per_vdd=True, about="q at the upper rail"),
        Expectation("q_low_v", maximum=0.1, per_vdd=True, about="q at the lower rail"),
    ],
    "trim_dc": [
        Expectation("min_step_lsb", minimum=0, maximum=None, about="monotonic over all 64 codes"),
    ],
    "por_tran": [
        Expectation("trip_v", minimum=1.3, maximum=1.6, about="trip on the 10 us ramp"),
        Expectation("hyst_mv", minimum=0, about="hysteresis"),
        Expectation("rst_peak_v", maximum=0.1, per_vdd=True, about="rst_n low below 1.25 V, 10 us ramp"),
        Expectation("rst_peak_fast_v", maximum=0.1, per_vdd=True, about="rst_n low below 1.25 V, 200 ns ramp"),
        Expectation("rst_peak_nobias_v", maximum=0.1, per_vdd=True, about="rst_n low with no bias current"),
    ],
    "pd_current": [
        Expectation("idd_por_pd_ua", maximum=2, about="detector current in power-down"),
        Expectation("idd_por_active_ua", maximum=2, about="detector current with the bias present"),
        Expectation("rst_pd_min_v", minimum=0.9, per_vdd=True, about="rst_n held high across power-down"),
    ],
    "tune_search": [
        Expectation("tune_code_error", maximum=2, about="replica code within 2 of the section's own search"),
        Expectation("tune_f0_error_pct", maximum=3, about="f0 within 3% at the replica's code"),
        Expectation("tune_vref_max_v", maximum=0.6, about="reference low enough for the PMOS-input comparator"),
    ],
    "bias_op": [
        Expectation("vbn_v", minimum=0.75, maximum=0.92, about="vbn near the 0.83 to 0.90 V at which the blocks were sized"),
        Expectation("vcmref_mv", minimum=525, maximum=575, about="vcmref within the output common-mode band"),
    ],
}

# figures shown in the tables, with their headings
SHOWN = {
    "ac": [("bw_mhz", "BW 0 dB (MHz)"), ("bw4_mhz", "BW 4 dB"), ("bw8_mhz", "BW 8 dB"), ("bw12_mhz", "BW 12 dB"),
           ("gain0_db", "Gain 0 dB (dB)"), ("step_db", "Steps (dB)")],
    "loop": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)"), ("t20_db", "T at 20 MHz (dB)"), ("t60_db", "T at 60 MHz (dB)")],
    "cmloop": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "hd3": [("hd3_dbc", "HD3 (dBc)"), ("fund_mvpp", "Tone (mVppd)")],
    "comp_tran": [("tdec_ns", "Decision (ns)"), ("q_high_v", "q high (V)"), ("q_low_v", "q low (V)"),
                  ("iact_ua", "Active (uA)"), ("iidle_na", "Idle (nA)")],
    "trim_dc": [("iunit_ua", "Unit (uA)"), ("dnl_lsb", "DNL (LSB)"), ("inl_lsb", "INL (LSB)"),
                ("min_step_lsb", "Least step (LSB)"), ("ihalf_ua", "Half cell (uA)"),
                ("compliance_pct", "Compliance (%)"), ("cxp_ff", "C at xp (fF)")],
    "por_tran": [("trip_v", "Trip (V)"), ("trip_fall_v", "Falling trip (V)"), ("hyst_mv", "Hysteresis (mV)"),
                 ("trip_fast_v", "Trip, 200 ns (V)"), ("rst_peak_v", "rst_n peak (V)"),
                 ("rst_peak_fast_v", "rst_n peak, 200 ns (V)"), ("rst_peak_nobias_v", "rst_n peak, no bias (V)"),
                 ("idd_ua", "IDD (uA)")],
    "bias_op": [("vbn_v", "vbn (V)"), ("vcmref_mv", "vcmref (mV)"), ("vcm_ratio", "Ratio"), ("idiv_ua", "Divider (uA)")],
    "pd_current": [("idd_por_active_ua", "Detector (uA)"), ("idd_por_pd_ua", "Detector in pd (uA)"),
                   ("idd_bias_pd_na", "Bias in pd (nA)"), ("rst_pd_min_v", "rst_n low point (V)")],
    "tune_search": [("tune_code", "Code"), ("tune_bpf_code", "Search code"), ("tune_code_error", "Error (codes)"),
                    ("tune_f0_error_pct", "f0 error (%)"), ("tune_vref_max_v", "Reference (V)")],
    "bpf_tune": [("bpf_code", "Code"), ("bpf_f0_error_pct", "f0 error (%)"), ("bpf_q", "Q"),
                 ("bpf_gain_db", "Gain (dB)"), ("bpf_drift_pct", "f0 drift -40 to 85 C (%)")],
    "bpf_hd3": [("bpf_hd3_code", "Code"), ("bpf_hd3_dbc", "HD3 (dBc)"), ("bpf_hd3_level_mvppd", "Tone (mVppd)")],
    "bpf_power": [("bpf_power_mw", "Power (mW)"), ("bpf_vocm_mv", "Output CM (mV)")],
    "bpf_loop_a0": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_loop_a63": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_loop_b0": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_loop_b63": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_cmloop_a0": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_cmloop_a63": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_cmloop_b0": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
    "bpf_cmloop_b63": [("pm_deg", "PM (deg)"), ("ugf_mhz", "UGF (MHz)")],
}

ABOUT = {
    "ac": ("pindra_analog", "closed-loop response at the four gain settings"),
    "loop": ("pindra_analog", "differential loop gain at 0 dB (Middlebrook)"),
    "cmloop": ("pindra_analog", "common-mode loop gain"),
    "hd3": ("pindra_analog", "HD3 at 20 MHz, 300 mVppd at the load, always at 1.62 V"),
    "comp_tran": ("pindra_comp", "decision time for a 1 mV input at a 50 MHz clock"),
    "trim_dc": ("pindra_trim", "code sweep with the gain nodes at 1.1 V"),
    "por_tran": ("pindra_por", "supply ramps of 200 ns and 10 us, and one with no bias current"),
    "bias_op": ("pindra_bias", "operating point from 100 uA and a 0.9 V input common mode"),
    "pd_current": ("pindra_por, pindra_bias", "supply current active and in power-down, rst_n across pd"),
    "tune_search": ("pindra_tune", "the logic's two-pass search run on the replica alone, against the section's own"),
    "bpf_tune": ("pindra_bpf", "tune search; f0, Q and gain at the code found, f0 drift with it held"),
    "bpf_hd3": ("pindra_bpf", "tune search, then HD3 of a 20 MHz tone, 300 mVppd at the load, always at 1.62 V"),
    "bpf_power": ("pindra_bpf", "supply power and output common mode after the supply ramp, code 32"),
    "bpf_loop_a0": ("pindra_bpf", "amp A's differential loop at code 0 (Middlebrook)"),
    "bpf_loop_a63": ("pindra_bpf", "amp A's differential loop at code 63 (Middlebrook)"),
    "bpf_loop_b0": ("pindra_bpf", "amp B's differential loop at code 0 (Middlebrook)"),
    "bpf_loop_b63": ("pindra_bpf", "amp B's differential loop at code 63 (Middlebrook)"),
    "bpf_cmloop_a0": ("pindra_bpf", "amp A's common-mode loop at code 0 (Middlebrook)"),
    "bpf_cmloop_a63": ("pindra_bpf", "amp A's common-mode loop at code 63 (Middlebrook)"),
    "bpf_cmloop_b0": ("pindra_bpf", "amp B's common-mode loop at code 0 (Middlebrook)"),
    "bpf_cmloop_b63": ("pindra_bpf", "amp B's common-mode loop at code 63 (Middlebrook)"),
}


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    command: str = ""
    conditions: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    fault: str = ""
    exit: int = 0
    cpu: float = 0.0
    wall: float = 0.0
    misses: list = dataclasses.field(default_factory=list)

    @property
    def result(self):
        return "failed" if self.fault else "missed" if self.misses else "met"


def parse_value(text):
    if text == "none":
        return [math.nan]
    low, _, high = text.partition("..")
    return [float(low)] + ([float(high)] if high else [])


def parse_figures(summary):
    """The figures of a bench line, or None when the line holds a fault instead."""
    summary = MORE.sub("", summary)
    figures = {}
    for word in summary.split(", "):
        match = FIGURE.fullmatch(word)
        if not match:
            return None
        figures[match[1]] = parse_value(match[2])
    return figures


def parse_output(text, bench, corner):
    """What `signoff sim` printed for one bench at one corner."""
    run = Run(bench, corner)
    heads = 0
    closing = ""
    for line in text.splitlines():
        if not line.strip():
            continue

        if line.startswith("Not a sign-off."):
            closing = line
            continue

        if line.startswith("SIGNOFF ERROR:"):
            run.fault = "could not run: " + line.partition(":")[2].strip()
            continue

        if match := ROW.fullmatch(line):
            run.rows.append((match[1], match[2], match[3]))
            continue

        label, separator, summary = line.partition(": ")
        words = label.split()
        if not separator or words[:2] != [bench, corner]:
            raise InputError(f"unexpected line: {line!r}")
        heads += 1
        for word in words[2:]:
            name, equals, value = word.partition("=")
            if not equals and word != "mismatch":
                raise InputError(f"unexpected condition {word!r} in {line!r}")
            if equals:
                run.conditions[name] = float(value)
        figures = parse_figures(summary)
        if figures is None:
            run.fault = summary
        else:
            run.figures = figures

    if heads > 1:
        raise InputError(f"{heads} lines for {bench} at {corner}, where one was expected")
    if heads and not closing.startswith(("Not a sign-off. Schematic of ", "Not a sign-off. Configured netlists")):
        raise InputError(f"{bench} at {corner} does not say which netlists it ran")
    if heads == 0 and not run.fault:
        raise InputError(f"no line for {bench} at {corner}")
    return run


def parse_time(text):
    lines = [line for line in text.splitlines() if line.strip()]
    match = TIME.fullmatch(lines[-1].strip()) if lines else None
    if not match:
        raise InputError("no line 'exit=... user=... system=... wall=...'")
    return int(match[1]), float(match[2]) + float(match[3]), float(match[4])


def judge(run, vdd, row_corners=None):
    """Misses of rows (as signoff judged them) and of the block's own expectations.

    A row that the configuration holds at some corners only (row_corners, name to corners)
    is not a miss at any other corner, where signoff still prints it.
    """
    row_corners = row_corners or {}
    run.misses = [f"row {name} {status}: {detail}" for name, status, detail in run.rows
                  if (status == "missed" or status == "not measured" and not run.fault)
                  and run.corner in row_corners.get(name, [run.corner])]
    if run.fault:
        return
    for expectation in EXPECTATIONS.get(run.bench, []):
        if expectation.figure not in run.figures:
            raise InputError(f"{run.bench} at {run.corner} printed no {expectation.figure}")
        low, high = expectation.bounds(vdd)
        values = run.figures[expectation.figure]
        if any(math.isnan(value) or low is not None and value < low or high is not None and value > high for value in values):
            shown = "..".join(f"{value:.5g}" for value in values)
            run.misses.append(f"{expectation.about}: {expectation.figure} = {shown} ({expectation.words(vdd)})")


def check_exit(run):
    """signoff's exit status must agree with what it printed."""
    bad = bool(run.fault or any(status in ("missed", "not measured") for _, status, _ in run.rows))
    if run.exit == 2 and run.fault.startswith("could not run"):
        return
    if run.exit == 0 and not bad or run.exit == 1 and bad:
        return
    if run.exit not in (0, 1, 2):
        run.fault = run.fault or f"signoff ended with status {run.exit}"
        return
    raise InputError(f"{run.bench} at {run.corner}: exit status {run.exit} disagrees with the printed output")


def load_tables(path, key, seen=()):
    """The tables under key of a configuration and of the files it includes, in order."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: {error}") from None
    included = config.get("include", [])
    tables = []
    for other in [included] if isinstance(included, str) else included:
        tables += load_tables(other, key, (*seen, path.resolve()))
    return tables + config.get(key, [])


def load_config(path):
    """Corners of a configuration and of the files it includes, in order."""
    return load_tables(path, "corner")


def limited_rows(path):
    """Rows of the configuration that name their corners, with those corners."""
    return {row["name"]: list(row["corners"]) for row in load_tables(path, "spec") if "corners" in row}


def drawn_cells(path):
    """Names of the cells that the configuration simulates from their layouts."""
    return [cell["name"] for cell in load_tables(path, "cell") if "layout" in cell]


def read_circuit(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(str(error)) from None
    if not lines or not lines[0].startswith("commit "):
        raise InputError(f"{path}: no commit line")
    files = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 4 or words[0] != "file":
            raise InputError(f"{path}: unexpected line {line!r}")
        files[words[1]] = (words[2], words[3])
    return lines[0].split()[1], files


def read_runs(folder, benches, corners):
    runs = []
    for bench in benches:
        for corner in corners:
            stem = Path(folder) / f"{bench}.{corner}"
            try:
                output = Path(f"{stem}.out").read_text()
                status, cpu, wall = parse_time(Path(f"{stem}.time").read_text())
                command = Path(f"{stem}.command").read_text().strip()
            except OSError as error:
                raise InputError(str(error)) from None
            except InputError as error:
                raise InputError(f"{stem}.time: {error}") from None
            try:
                run = parse_output(output, bench, corner)
            except InputError as error:
                raise InputError(f"{stem}.out: {error}") from None
            run.command, run.exit, run.cpu, run.wall = command, status, cpu, wall
            check_exit(run)
            runs.append(run)
    return runs


def shown(values):
    if not values:
        return ""
    if any(math.isnan(value) for value in values):
        return "none"
    return " to ".join(f"{value:.4g}" for value in values)


def list_table(headings, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for cells in [headings, *lines]:
        for index, cell in enumerate(cells):
            out.append(("   * - " if index == 0 else "     - ") + (str(cell) or "n/a"))
    return out + [""]


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def supply(run, corner):
    return run.conditions.get("vdd", corner["vdd"])


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100) + [""]


def section(heading, underline="-"):
    return [heading, underline * len(heading), ""]


def detail(run):
    return escape("; ".join([run.fault] * bool(run.fault) + run.misses))


def document(runs, corners, start, end, config, drawn=("pindra_amp",)):
    commit, files = start
    circuit = [name for name in files if name.startswith("spice/")]
    changed = [name for name in circuit if files[name][1] != "committed"]
    moved = [name for name in files if end[1].get(name) != files[name]]
    total_cpu = sum(run.cpu for run in runs)
    by_corner = {corner["name"]: corner for corner in corners}
    benches = list(dict.fromkeys(run.bench for run in runs))
    names = list(dict.fromkeys(run.corner for run in runs))
    bad = [run for run in runs if run.result != "met"]

    text = section("Crossing corners", "=")
    text += paragraph(
        "Pindra's sign-off corners move process, supply, temperature and the passives together. The slow corner",
        "is ss with high resistors and capacitors at 1.62 V and -40 C, and the fast corner is ff with low ones at",
        "1.98 V and 85 C. Within the specification's ranges (1.62 to 1.98 V, -40 to 85 C, tt, ss and ff,",
        "resistors and capacitors low or high) a block can also fail where these conditions cross, for example",
        "with fast transistors at the low supply or slow transistors against low-value resistors. We call these",
        "corners the crossings. Each block's shortest bench was run once at every crossing, outside CI, from the",
        f"configuration ``{config}``. It includes the project's own configuration and adds the crossing corners",
        "and the block benches.")
    text += paragraph(
        "The runs simulated ngspice through ``signoff sim``,",
        ("with the drawn blocks " + ", ".join(f"``{name}``" for name in drawn)
         + " extracted from their layouts (capacitance only) and every other block as its schematic."
         if drawn else "with every block as its schematic."),
        "The circuit files are those of commit",
        f"``{commit[:12]}``"
        + (" with uncommitted changes to " + ", ".join(f"``{name}``" for name in changed) + "." if changed else ", unchanged.")
        + " The table gives the git blob of every file that was read.")
    if moved:
        text += paragraph("Note that some files changed while the runs were made, so a run may have seen either version of",
                          ", ".join(f"``{name}``" for name in moved) + ".")
    else:
        text += paragraph("No circuit, bench or configuration file changed while the runs were made.")
    text += list_table(["File", "Git blob", "State"], [[f"``{name}``", f"``{files[name][0][:12]}``", files[name][1]]
                                                        for name in files], [4, 3, 2])
    text += paragraph("This record is generated by ``scripts/crossings_table.py`` from the outputs of",
                      "``make -f mk/crossings.mk crossings``, and is not edited by hand.")

    text += section("Corners")
    text += paragraph("The corners slow and slow_hot are the specification's own, and the rest are added for the crossings.",
                      "The kit pairs its passive corners with typical transistors only, so signoff swaps them into the",
                      "ss and ff sections.")
    text += list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[name, by_corner[name]["process"], f"{by_corner[name]['vdd']:g}", f"{by_corner[name]['temp']:g}",
                         by_corner[name].get("res", "typical")] for name in names])

    text += section("Benches")
    text += paragraph(
        "The system benches are judged against the specification's rows, as signoff prints them. The block",
        "benches have no rows and are held to the blocks' own expectations in the second table. The HD3 row is",
        "stated at 1.62 V, so hd3 and bpf_hd3 run at 1.62 V at every corner. The bandpass section's bpf_tune and",
        "bpf_hd3 find their own tune code at each corner. A row that names its corners, such as the power rows",
        "at the typical corner, is printed at the crossings and not judged there. The trip window of the detector",
        "applies to the",
        "10 us ramp, because on the 200 ns ramp the divider lags the supply. The comparator's offset bench",
        "(comp_offset) needs mismatch samples and takes about 3 minutes a corner, so it was not run at the",
        "crossings. The benches of the whole chip with its logic (cal, startup, dip, modes and recal) take 3 to",
        "5 minutes a run and were not run either.")
    text += list_table(["Bench", "Block", "Measures"], [[bench, *ABOUT[bench]] for bench in benches], [2, 2, 6])
    text += list_table(["Bench", "Figure", "Expected", "Reason"],
                       [[bench, expectation.figure, expectation.words(1.0) + " of the supply" * expectation.per_vdd,
                         expectation.about] for bench in benches for expectation in EXPECTATIONS.get(bench, [])], [2, 3, 3, 5])

    text += section("Results")
    count = {word: sum(run.result == word for run in runs) for word in ("met", "missed", "failed")}
    if count["met"] == len(runs):
        verdict = f"All {len(runs)} runs met every row and expectation, and no block stopped working."
    else:
        verdict = (f"Of {len(runs)} runs, {count['met']} met every row and expectation, {count['missed']} missed at"
                   f" least one and {count['failed']} failed to give figures.")
    text += paragraph(verdict, f"Together they took {total_cpu / 60:.1f} minutes of CPU time.")
    outcome = {(run.bench, run.corner): run.result for run in runs}
    text += list_table(["Bench", *names], [[bench, *(outcome[bench, name] for name in names)] for bench in benches])

    if bad:
        text += section("Misses and failures")
        text += paragraph("Every case that missed a row or an expectation, or stopped working, is listed here. The",
                          "circuit owner mends them, and each stays in this record.")
        text += list_table(["Bench", "Corner", "Result", "Detail"],
                           [[run.bench, run.corner, run.result, detail(run)] for run in bad], [2, 3, 2, 9])

    for bench in benches:
        text += section(f"{bench}: {ABOUT[bench][1]}", "~")
        columns = SHOWN[bench]
        lines = []
        for run in (run for run in runs if run.bench == bench):
            values = [shown(run.figures.get(name, [])) for name, _ in columns]
            result = run.result if run.result == "met" else f"{run.result}: {detail(run)}"
            lines.append([run.corner, f"{supply(run, by_corner[run.corner]):g}", *values, result])
        text += list_table(["Corner", "Supply (V)", *(heading for _, heading in columns), "Result"], lines)

    text += section("Runs")
    text += paragraph("Each run was made from the project's root with the command below, and its printed output is",
                      "kept in ``build/crossings/BENCH.CORNER.out``. Exit status 1 means that a row missed or the bench",
                      "failed.")
    text += list_table(["Command", "Exit", "CPU (s)"], [[f"``{run.command}``", run.exit, f"{run.cpu:.1f}"] for run in runs], [10, 1, 1])
    return "\n".join(text).rstrip() + "\n"


def summary(runs):
    lines = []
    for run in runs:
        lines.append(f"{run.bench} {run.corner}: {run.result}")
        lines += [f"  {line}" for line in [run.fault] * bool(run.fault) + run.misses]
    lines.append(f"{len(runs)} runs, {sum(run.result == 'met' for run in runs)} met, "
                 f"CPU {sum(run.cpu for run in runs):.1f} s, run time {sum(run.wall for run in runs):.1f} s")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="the folder of the run outputs")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--summary", required=True)
    args = parser.parse_args(argv)

    try:
        corners = load_config(args.config)
        known = {corner["name"]: corner for corner in corners}
        names = args.corners.split()
        if unknown := [name for name in names if name not in known]:
            raise InputError(f"no corner {', '.join(unknown)} in {args.config}")
        runs = read_runs(args.runs, args.benches.split(), names)
        row_corners = limited_rows(args.config)
        for run in runs:
            judge(run, supply(run, known[run.corner]), row_corners)
        start = read_circuit(Path(args.runs) / "circuit.start")
        end = read_circuit(Path(args.runs) / "circuit.end")
        drawn = drawn_cells(args.config)
    except InputError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 2

    Path(args.doc).write_text(document(runs, corners, start, end, args.config, drawn))
    text = summary(runs)
    Path(args.summary).write_text(text)
    print(text, end="")
    return 0 if all(run.result == "met" for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
