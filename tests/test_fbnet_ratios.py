import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import fbnet_ratios  # noqa: E402

RIN = 863.4
RF = {0: 953.4, 1: 1538.1, 2: 2518.9, 3: 4245.8}  # Rf plus the switch, a tap each


def run_lines(resistances):
    """The echo lines of one run: {(model, side, tap): Rf} through a 0.9 V to 0.55 V divider."""
    lines = []
    for (model, side, tap), rf in resistances.items():
        vsum = 0.55 + 0.35 * rf / (RIN + rf)
        lines.append(f"{model}_{side}_num_{tap} = {vsum - 0.55:.9g}")
        lines.append(f"{model}_{side}_den_{tap} = {0.9 - vsum:.9g}")
    return "\n".join(lines) + "\n"


def network(**changes):
    """Both netlists alike, less the extracted resistances given as side+tap=factor."""
    resistances = {}
    for model in fbnet_ratios.MODELS:
        for side in "pn":
            for tap, rf in RF.items():
                factor = changes.get(f"{side}{tap}", 1.0) if model == "ext" else 1.0
                resistances[model, side, tap] = rf * factor
    return resistances


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def printed(log):
    return figures("\n".join(fbnet_ratios.figures(fbnet_ratios.read_values(log))))


# known answers

def test_ratio_is_feedback_over_input():
    found = fbnet_ratios.ratios(fbnet_ratios.read_values(run_lines(network())), "ext")
    for side in "pn":
        for tap, rf in RF.items():
            assert found[side, tap] == pytest.approx(rf / RIN, rel=1e-6)


def test_error_of_one_tap():
    found = printed(run_lines(network(p2=1.004)))
    assert found["ratio_error_pct"] == pytest.approx(0.4, rel=1e-3)
    assert found["tap_ratio_p2"] == pytest.approx(RF[2] * 1.004 / RIN, rel=1e-5)
    assert found["tap_ratio_n2"] == pytest.approx(RF[2] / RIN, rel=1e-5)


def test_alike_netlists_read_zero():
    assert printed(run_lines(network()))["ratio_error_pct"] == pytest.approx(0.0, abs=1e-5)


def test_recorded_typical_run(cases):
    found = printed((cases / "fbnet_ratios_typical.log").read_text())
    assert found["ratio_error_pct"] == pytest.approx(0.000562, abs=1e-5)
    assert found["tap_ratio_p0"] == pytest.approx(1.1042, abs=1e-4)
    assert found["tap_ratio_n3"] == pytest.approx(4.9175, abs=1e-4)


# the worst tap, in either order and either sign

@pytest.mark.parametrize("first, second, worst", [(1.003, 0.9955, 0.45), (1.0045, 0.997, 0.45), (0.995, 1.002, 0.5)])
def test_worst_tap(first, second, worst):
    values = fbnet_ratios.read_values(run_lines(network(p1=first, n3=second)))
    extracted, schematic = fbnet_ratios.ratios(values, "ext"), fbnet_ratios.ratios(values, "sch")
    assert fbnet_ratios.worst_error_pct(extracted, schematic) == pytest.approx(worst, rel=1e-3)


# refused input

def test_missing_value():
    text = "".join(line + "\n" for line in run_lines(network()).splitlines() if not line.startswith("sch_n_den_3"))
    with pytest.raises(fbnet_ratios.BenchError, match="sch_n_den_3"):
        fbnet_ratios.ratios(fbnet_ratios.read_values(text), "sch")


@pytest.mark.parametrize("value", ["nan", "abc", "", "inf"])
def test_garbled_value(value):
    lines = run_lines(network()).splitlines()
    text = "\n".join(f"ext_p_num_1 = {value}" if line.startswith("ext_p_num_1 ") else line for line in lines)
    with pytest.raises(fbnet_ratios.BenchError):
        fbnet_ratios.figures(fbnet_ratios.read_values(text))


@pytest.mark.parametrize("line", ["Error: no such vector ext_sump", "Warning: singular matrix:  check node ext_tap1p",
                                  "doAnalyses: iteration limit reached"])
def test_failed_run(line):
    with pytest.raises(fbnet_ratios.BenchError):
        fbnet_ratios.read_values(run_lines(network()) + line + "\n")


def test_summing_node_outside_the_divider():
    text = run_lines(network()).replace("ext_n_den_0 = ", "ext_n_den_0 = -", 1)
    with pytest.raises(fbnet_ratios.BenchError, match="summing node"):
        fbnet_ratios.ratios(fbnet_ratios.read_values(text), "ext")


def test_schematic_without_its_cell():
    with pytest.raises(fbnet_ratios.BenchError):
        fbnet_ratios.renamed_schematic(".subckt other a b\n.ends other\n")


def test_schematic_renamed():
    text = fbnet_ratios.renamed_schematic(fbnet_ratios.SCHEMATIC.read_text())
    assert ".subckt pindra_fbnet_schematic inp inn" in text
    assert ".ends pindra_fbnet_schematic" in text


# the whole command, with a stand-in ngspice that replays a log

def command(tmp_path, log, code=0, environment=True):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "replay.log").write_text(log)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'replay.log'}'\nexit {code}\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    if environment:
        (tmp_path / "header.spice").write_text("* header\n")
        (tmp_path / "cells.spice").write_text("* cells\n")
        env |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    else:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            env.pop(name, None)
    return subprocess.run([sys.executable, str(BENCHES / "fbnet_ratios.py")], capture_output=True, text=True, env=env)


def test_command_prints_figures(tmp_path):
    done = command(tmp_path, run_lines(network(n0=0.998)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ratio_error_pct"] == pytest.approx(0.2, rel=1e-3)
    assert sorted(found) == ["ratio_error_pct"] + [f"tap_ratio_{side}{tap}" for side in "np" for tap in range(4)]
    deck = (tmp_path / "ratios.sp").read_text()
    assert str(tmp_path / "cells.spice") in deck and "pindra_fbnet_schematic" in deck


def test_command_fails_with_ngspice(tmp_path):
    done = command(tmp_path, run_lines(network()), code=1)
    assert done.returncode != 0 and done.stdout == ""


def test_command_fails_without_signoff(tmp_path):
    done = command(tmp_path, run_lines(network()), environment=False)
    assert done.returncode != 0 and done.stdout == ""
