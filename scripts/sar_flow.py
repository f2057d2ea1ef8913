#!/usr/bin/env python3
"""Stock OpenROAD flow on pindra_ctrl for sky130hd: routed slack at the slow and fast corners, routing violations."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "pindra_ctrl" / "config.mk"
SDC = ROOT / "flow" / "pindra_ctrl" / "constraint.sdc"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# One session a corner with only that corner's library loaded, so the two never mix.
STA_TCL = """\
read_db {odb}
read_liberty {lib}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
puts "== {corner} setup"
report_worst_slack -max -digits 4
puts "== {corner} hold"
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4
"""

MARKER = re.compile(r"^== (\w+) (setup|hold)\s*$")
WORST = re.compile(r"^worst slack(?: (?:max|min))?\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Slack per corner and check from the STA report: {corner: {"setup": ns, "hold": ns}}."""
    slacks = {}
    pending = None
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            pending = marker.groups()
            continue
        worst = WORST.match(line.strip())
        if worst and pending:
            try:
                value = float(worst.group(1))
            except ValueError:
                raise FlowError(f"unreadable slack '{worst.group(1)}' for {' '.join(pending)}")
            # an unconstrained check reads as a huge or infinite slack
            if not abs(value) < 1e6:
                raise FlowError(f"no constrained path for {' '.join(pending)}")
            slacks.setdefault(pending[0], {})[pending[1]] = value
            pending = None
    return slacks


def worst_of(slacks, corners, check):
    missing = [corner for corner in corners if check not in slacks.get(corner, {})]
    if missing:
        raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[corner][check] for corner in corners)


def route_violations(text):
    """Violations left by the last detailed-routing pass in the route log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("no violation count in the detailed-routing log")
    return int(counts[-1])


def run(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed, see {log}\n" + "\n".join(tail))


def flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    for path in (CONFIG, SDC, ROOT / "rtl" / "pindra_ctrl.sv"):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # a fresh run every time, since make would keep results made from older RTL
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ, PINDRA_ROOT=str(ROOT), WORK_HOME=str(work), NUM_CORES=str(cores))
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"PINDRA_ROOT={ROOT}", f"NUM_CORES={cores}"]
    run(make + ["finish"], work / "flow.log", env, work)

    results = work / "results" / "sky130hd" / "pindra_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "pindra_ctrl" / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    reports = []
    for corner, lib in CORNER_LIBS.items():
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_TCL.format(odb=odb, lib=Path(pdk_root) / LIB_DIR / lib, spef=spef,
                                         sdc=SDC, corner=corner))
        report = work / f"sta_{corner}.rpt"
        run(["openroad", "-no_init", "-exit", str(script)], report, env, work)
        reports.append(report.read_text(errors="replace"))
    return "\n".join(reports), (logs / "5_2_route.log").read_text(errors="replace")


def figures(sta_text, route_text):
    slacks = worst_slacks(sta_text)
    return {
        "setup_slack_ns": worst_of(slacks, CORNER_LIBS, "setup"),
        "hold_slack_ns": worst_of(slacks, CORNER_LIBS, "hold"),
        "drc_violations": route_violations(route_text),
    }, slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports", nargs=2, type=Path, metavar=("STA", "ROUTE_LOG"),
                        help="read figures from existing reports instead of running the flow")
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        if arguments.reports:
            sta_text, route_text = (path.read_text(errors="replace") for path in arguments.reports)
        else:
            sta_text, route_text = flow(arguments.work.resolve(), arguments.cores)
        values, slacks = figures(sta_text, route_text)
    except (FlowError, OSError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, checks in slacks.items():
        print(f"sar_flow: {corner} corner, setup {checks.get('setup')} ns, hold {checks.get('hold')} ns")
    if not arguments.reports:
        print(f"sar_flow: {time.monotonic() - start:.0f} s wall, "
              f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"drc_violations = {values['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
