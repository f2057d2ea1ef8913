import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import bpf_tune  # noqa: E402
import modes  # noqa: E402
import recal  # noqa: E402

CHIP_LOG = """No. of Data Rows : 38203
pd_first_ready_us = 7.690458
pd_ready_us = 0.93046
pd_rst_min_v = 1.8
pd_supply_ua = 1.89693
pd_offset_before_mv = 0.10946
pd_offset_mv = 0.109459
pd_trim_code = 31
pd_tune_code = 26
pd_codes_changed = 0
"""


def test_chip_figures_read_once_each():
    values = modes.chip_figures(CHIP_LOG)
    assert values["pd_tune_code"] == 26 and values["pd_supply_ua"] == pytest.approx(1.89693)
    assert values["pd_ready_us"] == pytest.approx(0.93046)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("pd_tune_code = 26\n", ""),
    lambda text: text + "pd_supply_ua = 2.0\n",
    lambda text: text.replace("pd_offset_mv = 0.109459", "pd_offset_mv = nan?"),
    lambda text: text.replace("pd_tune_code = 26", "pd_tune_code = 64"),
    lambda text: text.replace("pd_tune_code = 26", "pd_tune_code = 25.5"),
    lambda text: "",
])
def test_chip_figures_missing_repeated_or_garbled_fail(change):
    with pytest.raises(bpf_tune.TuneError):
        modes.chip_figures(change(CHIP_LOG))


def test_self_tune_figures_known_answer_and_sign():
    figures = modes.self_tune_figures(27, 26, 19.8)
    assert figures["self_tune_code_gap"] == 1
    assert figures["self_tune_code_margin"] == 27
    assert figures["self_tune_f0_error_pct"] == pytest.approx(1.0)
    assert modes.self_tune_figures(25, 26, 20.2)["self_tune_code_gap"] == -1
    assert modes.self_tune_figures(62, 60, 20.0)["self_tune_code_margin"] == 1
    assert modes.self_tune_figures(0, 1, 40.0)["self_tune_f0_error_pct"] == pytest.approx(100.0)


def test_recal_reads_figures_and_codes():
    text = "recal_run_offset_mv = 0.1155\nrecal_run_trim_code = 31\nrecal_run_tune_code = 4\n"
    values = bpf_tune.printed(text, recal.CHIP_FIGURES)
    assert values["recal_run_tune_code"] == 4
    assert bpf_tune.bank_code(values["recal_run_trim_code"], "trim code") == 31
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.printed(text.replace("recal_run_tune_code = 4\n", ""), recal.CHIP_FIGURES)
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.printed(text + "recal_run_offset_mv = 0.2\n", recal.CHIP_FIGURES)
    with pytest.raises(bpf_tune.TuneError):
        bpf_tune.bank_code(64.0, "tune code")
    assert recal.f0_error_pct(19.4) == pytest.approx(3.0)
    assert recal.f0_error_pct(20.6) == pytest.approx(3.0)


def test_request_deck_takes_its_parameter():
    deck = bpf_tune.fill(recal.CHIP.read_text(), "/h.sp", "/n.spice", 0, name="request")
    assert ".param request = 0" in deck.splitlines()
    assert "d_cosim" in deck
    held = bpf_tune.fill(recal.HELD.read_text(), "/h.sp", "/n.spice", 31)
    assert ".param code = 31" in held.splitlines() and "d_cosim" not in held


@pytest.mark.parametrize("script", ["modes.py", "recal.py"])
def test_command_without_signoff_fails(script):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / script)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
