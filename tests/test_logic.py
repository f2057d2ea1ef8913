import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import sar_flow  # noqa: E402

def tree_copy(folder, patch=None):
    """The logic's sources and scripts in a folder of their own, with a patch applied."""
    for part in ("rtl", "tb", "scripts"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return folder


def run_script(root, script, work, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", str(root / "scripts" / script), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figure(stdout, name):
    lines = [line for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, stdout
    assert stdout.splitlines()[-1] == lines[0]
    return int(re.fullmatch(rf"{name} = (\d+)", lines[0]).group(1))


# self-checking bench

def test_bench_passes_on_the_product(tmp_path):
    result = run_script(ROOT, "sar_bench.sh", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert int(re.search(r"sar_bench: (\d+) calibrations", result.stdout).group(1)) >= 1000
    assert int(re.search(r"(\d+) tunings", result.stdout).group(1)) >= 1000
    assert int(re.search(r"(\d+) power-downs", result.stdout).group(1)) >= 500

    # pd at every step of the wait, both searches and the wake, a request at every step of
    # the searches and the wake
    steps = re.findall(r"sar_bench: (pd|request) seen at (\d+) of (\d+) steps of (\w+)", result.stdout)
    assert {(pin, mode) for pin, _, _, mode in steps} == {
        ("pd", "M_WAIT"), ("pd", "M_OFFSET"), ("pd", "M_TUNING"), ("pd", "M_WAKE"),
        ("request", "M_OFFSET"), ("request", "M_TUNING"), ("request", "M_WAKE")}
    assert all(seen == total for _, seen, total, _ in steps)
    assert {(pin, mode): int(total) for pin, _, total, mode in steps}[("pd", "M_TUNING")] == 73


def test_bench_catches_the_early_decision(tmp_path):
    copy = tree_copy(tmp_path / "tree", ROOT / "tests" / "faults" / "ctrl_early_decision.patch")
    result = run_script(copy, "sar_bench.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert re.search(r"check final code: [1-9]\d* failed", result.stdout)


def test_bench_catches_the_early_mask_release(tmp_path):
    copy = tree_copy(tmp_path / "tree", ROOT / "tests" / "faults" / "ctrl_mask_early.patch")
    result = run_script(copy, "sar_bench.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert re.search(r"check mask timing: [1-9]\d* failed", result.stdout)


def test_bench_catches_an_uninverted_second_pass(tmp_path):
    copy = tree_copy(tmp_path / "tree", CASES / "ctrl_swap_not_inverted.patch")
    result = run_script(copy, "sar_bench.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert re.search(r"check comparator offset cancelled: [1-9]\d* failed", result.stdout)


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_script(ROOT, "sar_reset.sh", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_catches_a_register_without_reset(tmp_path):
    copy = tree_copy(tmp_path / "tree", CASES / "ctrl_cal_without_reset.patch")
    result = run_script(copy, "sar_reset.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0
    assert "unknown: cal of copy 0" in result.stdout


def test_reset_covers_the_tuning_outputs(tmp_path):
    copy = tree_copy(tmp_path / "tree", CASES / "ctrl_swap_without_reset.patch")
    result = run_script(copy, "sar_reset.sh", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0
    assert "unknown: tune_swap of copy 0" in result.stdout


# cosim wrapper

def vector_comment(text, name):
    """The port comment of one wrapper vector, as a list of (signal, width), MSB first."""
    match = re.search(rf"{name}(?:,)?\s*// \{{(.*?)\}}", text, re.S)
    assert match, name
    fields = re.sub(r"\s*//\s*", " ", match.group(1)).split(",")
    result = []
    for field in fields:
        part = re.fullmatch(r"\s*(\w+)(?:\[(\d+):0\])?\s*", field)
        assert part, field
        result.append((part.group(1), int(part.group(2) or 0) + 1))
    return result


def test_cosim_vectors_match_their_comments():
    text = (ROOT / "rtl" / "pindra_ctrl_cosim.sv").read_text()
    connections = dict(re.findall(r"\.(\w+)\s*\((pins_(?:in|out)\[[\d:]+\])\)", text))
    for name in ("pins_in", "pins_out"):
        bit = sum(width for _, width in vector_comment(text, name))
        width = int(re.search(rf"\[(\d+):0\]\s+{name}", text).group(1)) + 1
        assert bit == width
        for signal, size in vector_comment(text, name):
            bit -= size
            expected = f"{name}[{bit}]" if size == 1 else f"{name}[{bit + size - 1}:{bit}]"
            assert connections[signal] == expected, signal
        assert bit == 0


# missing or garbled input

@pytest.mark.parametrize("script", ["sar_bench.sh", "sar_reset.sh"])
def test_missing_rtl_fails(tmp_path, script):
    result = run_script(ROOT, script, tmp_path, tmp_path / "pindra_ctrl.sv")
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", ["sar_bench.sh", "sar_reset.sh"])
def test_garbled_rtl_fails(tmp_path, script):
    text = (ROOT / "rtl" / "pindra_ctrl.sv").read_text()
    garbled = tmp_path / "pindra_ctrl.sv"
    garbled.write_text(text[: len(text) // 2])
    result = run_script(ROOT, script, tmp_path / "work", garbled)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_without_its_line_fails(tmp_path):
    copy = tree_copy(tmp_path / "tree")
    bench = copy / "tb" / "pindra_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", total);', ""))
    result = run_script(copy, "sar_bench.sh", tmp_path / "work")
    assert result.returncode != 0


# flow report parser

def test_slow_corner_sets_setup_and_fast_sets_hold():
    values, slacks = sar_flow.figures((CASES / "sar_flow_sta_slow_worse.rpt").read_text(),
                                      (CASES / "sar_flow_route_clean.log").read_text())
    assert values == {"setup_slack_ns": 4.4724, "hold_slack_ns": 0.117, "drc_violations": 0}
    assert slacks["slow"] == {"setup": 4.4724, "hold": 0.4426}


def test_fast_corner_sets_setup_and_slow_sets_hold():
    values, _ = sar_flow.figures((CASES / "sar_flow_sta_fast_worse.rpt").read_text(),
                                 (CASES / "sar_flow_route_left.log").read_text())
    assert values == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.05, "drc_violations": 7}


@pytest.mark.parametrize("report", ["sar_flow_sta_missing_hold.rpt", "sar_flow_sta_unconstrained.rpt"])
def test_incomplete_timing_report_fails(report):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.figures((CASES / report).read_text(), (CASES / "sar_flow_route_clean.log").read_text())


def test_route_log_without_a_count_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations((CASES / "sar_flow_route_cut.log").read_text())


def test_flow_script_prints_figures_from_reports():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sar_flow.py"), "--reports",
                             str(CASES / "sar_flow_sta_fast_worse.rpt"),
                             str(CASES / "sar_flow_route_left.log")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:] == [
        "setup_slack_ns = -0.2500", "hold_slack_ns = 0.0500", "drc_violations = 7"]


def test_flow_script_fails_on_a_missing_report(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sar_flow.py"), "--reports",
                             str(tmp_path / "sta.rpt"), str(CASES / "sar_flow_route_clean.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
