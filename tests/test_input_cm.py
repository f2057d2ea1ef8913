import csv

import pytest

import input_cm
from conftest import ROOT

CONFIG = ROOT / "signoff" / "pindra.toml"
LEVELS = [0.85, 0.9, 0.95]
CORNERS = ["typical", "slow", "slow_hot", "fast"]
FOLDERS = {"ac": "{corner}_vicm_{level}", "hd3": "{corner}_vdd_1.62_vicm_{level}", "cal": "{corner}_vicm_{level}"}


def vocm(level):
    return 611 * level - 5


def logs(corner, level):
    """What each bench prints at one point, with the output common mode crossing 525 and 575 mV."""
    return {
        "ac": {"run.log": f"vicm_mv = {level * 990}\nvocm_ac_mv = {vocm(level)}\nbw_mhz = {400 + 1000 * (level - 0.85)}\n"
                          "gain0_db = -5.8\nstep_db = 4.02\nstep_db = 3.97\nstep_db = 4.10\n"},
        "hd3": {"run.log": "level_mvppd = 300.0\n", "post.log": "hd3_dbc = -55.0\n"},
        "cal": {"run.log": "offset_mv = 0.2\ncode = 30\ncode_margin = 30\n" + "power_mw = 22.0\n" * 3 + "power_mw = 22.7\n",
                "post.log": "gain_db = -5.9\n"},
    }


def write_runs(runs, change=None, skip=()):
    for level in LEVELS:
        for corner in CORNERS:
            for bench, files in logs(corner, level).items():
                if (bench, corner, level) in skip:
                    continue
                folder = runs / bench / "spec" / bench / FOLDERS[bench].format(corner=corner, level=level)
                folder.mkdir(parents=True)
                for name, text in files.items():
                    if change:
                        text = change(bench, corner, level, name, text)
                    (folder / name).write_text(text)
    return runs


def table(runs):
    judged = input_cm.limits(CONFIG)
    return input_cm.collect(runs, LEVELS, CORNERS, judged), judged


def test_known_answer(tmp_path):
    rows, judged = table(write_runs(tmp_path))
    assert len(rows) == 12 and [row["corner"] for row in rows[:4]] == CORNERS
    first = rows[0]
    assert first["level_v"] == "0.85" and first["pins_mv"] == "841.500" and first["vocm_mv"] == "514.350"
    assert first["step_min_db"] == "3.970" and first["step_max_db"] == "4.100" and first["power_mw"] == "22.700"
    assert first["hd3_dbc"] == "-55.000" and first["gain_db"] == "-5.900" and first["code_margin"] == "30"
    assert first["status"] == "fails output_common_mode"
    assert rows[4]["status"] == "holds" and rows[8]["status"] == "fails output_common_mode"
    low, low_cause, high, high_cause = input_cm.edges(rows, LEVELS, CORNERS, judged)
    assert low == pytest.approx(530 / 611) and high == pytest.approx(580 / 611)
    assert low_cause == ("output_common_mode", "typical") and high_cause == ("output_common_mode", "typical")
    assert input_cm.describe(low, low_cause, high, high_cause) == (
        "every row holds from 0.868 V (output_common_mode at typical) to 0.949 V (output_common_mode at typical)")


def test_range_reaching_the_sweep_ends(tmp_path):
    def centred(bench, corner, level, name, text):
        return text.replace(f"vocm_ac_mv = {vocm(level)}", "vocm_ac_mv = 550")
    rows, judged = table(write_runs(tmp_path, centred))
    text = input_cm.describe(*input_cm.edges(rows, LEVELS, CORNERS, judged))
    assert text == "every row holds from 0.850 V (the low end of the sweep) to 0.950 V (the high end of the sweep)"


def test_bandwidth_limits_where_it_crosses(tmp_path):
    def narrow(bench, corner, level, name, text):
        return text.replace("bw_mhz = 400.0", "bw_mhz = 200") if corner == "slow" else text
    rows, judged = table(write_runs(tmp_path, narrow))
    low, cause, _, _ = input_cm.edges(rows, LEVELS, CORNERS, judged)
    assert cause == ("bandwidth", "slow")
    assert low == pytest.approx(0.85 + 0.05 * 100 / 250)


def test_doubled_common_mode_is_caught(tmp_path):
    def doubled(bench, corner, level, name, text):
        return text.replace(f"vocm_ac_mv = {vocm(level)}", f"vocm_ac_mv = {2 * vocm(level)}")
    rows, judged = table(write_runs(tmp_path, doubled))
    assert all(row["status"] == "fails output_common_mode" for row in rows)
    with pytest.raises(input_cm.InputCmError, match="output_common_mode fails at typical at the nominal"):
        input_cm.edges(rows, LEVELS, CORNERS, judged)


def test_doubled_step_is_caught(tmp_path):
    def doubled(bench, corner, level, name, text):
        return text.replace("step_db = 4.10", "step_db = 8.20") if level == 0.95 and corner == "fast" else text
    rows, judged = table(write_runs(tmp_path, doubled))
    assert rows[11]["step_max_db"] == "8.200" and "gain_step" in rows[11]["status"]
    _, _, high, cause = input_cm.edges(rows, LEVELS, CORNERS, judged)
    assert cause == ("gain_step", "fast") and high < 0.95


def test_missing_run_fails_its_point(tmp_path):
    rows, judged = table(write_runs(tmp_path, skip=[("hd3", "slow_hot", 0.95)]))
    assert rows[10]["status"].startswith("failed: 0 run folders of hd3 at slow_hot")
    assert rows[10]["bw_mhz"] == "" and rows[9]["status"] != rows[10]["status"]
    with pytest.raises(input_cm.InputCmError, match="1 of 12 points failed"):
        input_cm.edges(rows, LEVELS, CORNERS, judged)


@pytest.mark.parametrize("bad, reason", [
    ("bw_mhz = nan", "bw_mhz = nan"),
    ("bw_mhz = wide", "bw_mhz = wide"),
    ("Error: no such vector loadp", "Error: no such vector"),
    ("", "0 values of bw_mhz"),
])
def test_garbled_figure_fails_its_point(tmp_path, bad, reason):
    def garble(bench, corner, level, name, text):
        if (bench, corner, level) == ("ac", "fast", 0.9):
            return "\n".join(bad if line.startswith("bw_mhz") else line for line in text.splitlines())
        return text
    rows, _ = table(write_runs(tmp_path, garble))
    assert rows[7]["corner"] == "fast" and rows[7]["status"].startswith("failed") and reason in rows[7]["status"]


def test_short_count_of_steps_fails(tmp_path):
    def short(bench, corner, level, name, text):
        return text.replace("step_db = 4.10\n", "") if (bench, corner, level) == ("ac", "slow", 0.85) else text
    rows, _ = table(write_runs(tmp_path, short))
    assert "2 values of step_db" in rows[1]["status"]


def test_csv_names_its_generator_and_range(tmp_path, run):
    write_runs(tmp_path / "runs")
    result = run("input_cm.py", tmp_path / "runs", "--commit", "abc1234", "--csv", tmp_path / "icm.csv")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "icm.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make input-cm (scripts/input_cm.py) from signoff sim signoff/pindra.toml")
    assert "--at vicm=0.85,0.9,0.95" in lines[0] and lines[0].endswith("on commit abc1234")
    assert lines[2] == ("# Every row holds from 0.868 V (output_common_mode at typical)"
                        " to 0.949 V (output_common_mode at typical).")
    rows = list(csv.DictReader(lines[3:]))
    assert len(rows) == 12 and rows[5]["corner"] == "slow" and rows[5]["status"] == "holds"


def test_failed_run_writes_its_row_and_exits_nonzero(tmp_path, run):
    write_runs(tmp_path / "runs", skip=[("cal", "fast", 0.85)])
    result = run("input_cm.py", tmp_path / "runs", "--csv", tmp_path / "icm.csv")
    assert result.returncode == 1 and "fast at 0.85 V: failed" in result.stderr
    text = (tmp_path / "icm.csv").read_text()
    assert "No range: 1 of 12 points failed" in text and "0.85,fast" in text


def test_missing_runs_folder_fails(tmp_path, run):
    result = run("input_cm.py", tmp_path / "none", "--csv", tmp_path / "icm.csv")
    assert result.returncode == 1 and "no such folder" in result.stderr
    assert not (tmp_path / "icm.csv").exists()


def test_garbled_levels_fail(tmp_path, run):
    write_runs(tmp_path / "runs")
    result = run("input_cm.py", tmp_path / "runs", "--levels", "0.85,low", "--csv", tmp_path / "icm.csv")
    assert result.returncode == 1 and "not a list of numbers" in result.stderr


def test_config_without_a_judged_row_fails(tmp_path):
    (tmp_path / "short.toml").write_text('[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_mhz"\nmin = 300\n')
    with pytest.raises(input_cm.InputCmError, match="no row gain_step"):
        input_cm.limits(tmp_path / "short.toml")
