import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import tune_search  # noqa: E402


# synthetic replica: the capacitor ends above the reference by slope_mv per code below the
# boundary, and the comparator adds offset_mv to inp - inn

def comparator(boundary, offset_mv=0.0, slope_mv=5.0, calls=None):
    def tcmp(code, swap):
        if calls is not None:
            calls.append((code, swap))
        above_mv = slope_mv * (boundary - code)
        difference = above_mv if swap == 0 else -above_mv
        return int(difference + offset_mv > 0)
    return tcmp


@pytest.mark.parametrize("boundary, expected", [(29.5, 29), (7.5, 7), (3.5, 3), (60.5, 60), (0.2, 0), (63.9, 63)])
def test_search_finds_code_below_boundary(boundary, expected):
    code, code0, code1, _, _ = tune_search.two_pass(comparator(boundary))
    assert (code, code0, code1) == (expected, expected, expected)


@pytest.mark.parametrize("offset_mv", [15.0, -15.0])
def test_offset_cancels_in_mean(offset_mv):
    # 15 mV at 5 mV a code moves each pass by 3 codes, in opposite directions
    code, code0, code1, _, _ = tune_search.two_pass(comparator(29.5, offset_mv))
    assert code == 29
    assert {code0, code1} == {26, 32}
    assert code0 == (32 if offset_mv > 0 else 26)


def test_mean_rounds_half_up():
    # passes of 28 and 31 give 29.5, rounded to 30; 28 and 30 give 29
    code, code0, code1, _, _ = tune_search.two_pass(comparator(29.75, 8.75))
    assert (code0, code1) == (31, 28)
    assert code == 30
    code, code0, code1, _, _ = tune_search.two_pass(comparator(29.5, 5.0))
    assert (code0, code1) == (30, 28)
    assert code == 29


def test_trials_follow_the_logic():
    calls = []
    _, _, _, trials0, trials1 = tune_search.two_pass(comparator(29.5, calls=calls))
    assert trials0 == [(32, False), (16, True), (24, True), (28, True), (30, False), (29, True)]
    assert trials1 == trials0
    assert calls[:6] == [(32, 0), (16, 0), (24, 0), (28, 0), (30, 0), (29, 0)]
    assert all(swap == 1 for _, swap in calls[6:])


def test_uninverted_second_pass_is_caught():
    # a second pass read like the first runs to the top of the bank
    def wrong(code, swap):
        return comparator(29.5)(code, 0)
    code, code0, code1, _, _ = tune_search.two_pass(wrong)
    assert (code0, code1) == (29, 63)
    assert code == 46


@pytest.mark.parametrize("value", [None, 2, -1, 0.5])
def test_decision_must_be_a_bit(value):
    with pytest.raises(tune_search.SearchError):
        tune_search.two_pass(lambda code, swap: value)


# run logs

def log_text(**changes):
    figures = {"trial_code": "29", "trial_decision0": "1", "trial_decision1": "0",
               "trial_tcmp0_v": "1.8", "trial_tcmp1_v": "1e-07",
               "trial_vcap0_v": "0.4483", "trial_vref0_v": "0.4401", "trial_vcap1_v": "0.4482",
               "trial_vref1_v": "0.4401", "trial_ratio0": "1.0186", "trial_ratio1": "1.0184",
               "trial_idd_ua": "350.2"}
    figures.update(changes)
    lines = ["Circuit: Pindra tune replica", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_figure():
    found = tune_search.parse_trial(log_text(), 29)
    assert found["trial_decision0"] == 1 and found["trial_decision1"] == 0
    assert math.isclose(found["trial_ratio0"], 1.0186)
    assert math.isclose(found["trial_vref0_v"], 0.4401)


def test_parse_reads_a_recorded_run():
    # ngspice's log of the replica deck at typical, code 30, one code above the boundary
    found = tune_search.parse_trial((CASES / "tune_replica_code30.log").read_text(), 30)
    assert (found["trial_decision0"], found["trial_decision1"]) == (0, 1)
    assert found["trial_vcap0_v"] < found["trial_vref0_v"]


@pytest.mark.parametrize("changes", [
    {"trial_decision1": None},
    {"trial_vref0_v": ""},
    {"trial_ratio0": "0.99x"},
    {"trial_decision0": "0.5"},
    {"trial_code": "30"},
])
def test_parse_rejects_a_garbled_run(changes):
    with pytest.raises(tune_search.SearchError):
        tune_search.parse_trial(log_text(**changes), 29)


def test_parse_rejects_a_failed_measure():
    text = log_text() + " meas tran vcap0 find v(xdut.vc) at=127n failed!\n"
    with pytest.raises(tune_search.SearchError):
        tune_search.parse_trial(text, 29)


def test_parse_rejects_an_empty_run():
    with pytest.raises(tune_search.SearchError):
        tune_search.parse_trial("", 29)


def test_deck_takes_a_code():
    text = tune_search.bpf_tune.fill(tune_search.DECK.read_text(), "header.spice", "cells.spice", 17)
    assert ".param code = 17\n" in text
    assert text.splitlines()[1] == ".include header.spice"


def test_outside_signoff_fails():
    result = subprocess.run([sys.executable, str(BENCHES / "tune_search.py")], capture_output=True, text=True,
                            cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF" in result.stderr
