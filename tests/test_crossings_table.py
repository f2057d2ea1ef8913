import math

import pytest

import crossings_table
from crossings_table import InputError

AC_MET = """\
ac slow: g20=-6.4941..5.6529, bw_mhz=495.31, bw4_mhz=386.02, bw8_mhz=284.45, bw12_mhz=201.14, gain0_db=-6.4941, step_db=4.0259..4.0764
row bandwidth, met on the schematic: 495.311 MHz (at least 300) at slow
row gain_step, met on the schematic: 4.07636 dB (at least 3.5, at most 4.5) at slow; 3 values from 4.0259 to 4.0764
Not a sign-off. Schematic of pindra_bias, pindra_fbnet and 5 more; runs in build/crossings/runs/ac.slow/spec
"""

AC_MISSED = """\
ac slow_hot: bw_mhz=274.1, bw4_mhz=201, bw8_mhz=150, bw12_mhz=101, gain0_db=-6.7, step_db=3.96..3.97
row bandwidth, missed on the schematic: 274.1 MHz (at least 300) at slow_hot
row gain_step, met on the schematic: 3.96 dB (at least 3.5, at most 4.5) at slow_hot; 3 values from 3.96 to 3.97
Not a sign-off. Schematic of pindra_analog
"""

HD3 = """\
hd3 ff_passive_high vdd=1.62: vpp=0.32505, hd3_dbc=-58.1, fund_mvpp=300.18
row hd3, met on the schematic: -58.1 dBc (at most -40) at ff_passive_high vdd=1.62
Not a sign-off. Schematic of pindra_analog
"""

POR_FAULT = """\
por_tran ff_hot_low: the measure tf_trip found nothing, and other figures rest on it; see build/crossings/runs/x/run.log
Not a sign-off. Schematic of pindra_por; runs in build/crossings/runs/por_tran.ff_hot_low/spec
"""

ERROR = "SIGNOFF ERROR: there is no corner hot; there are typical, slow\n"

CORNERS = """\
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
"""


def por(trip, hysteresis=40, peak=0.001, corner="slow"):
    return (f"por_tran {corner}: trip_v={trip}, trip_fall_v=1.46, hyst_mv={hysteresis}, trip_fast_v=1.6, "
            f"rst_peak_v={peak}, rst_peak_fast_v=0.009, rst_peak_nobias_v=0.0004, idd_ua=11.8\nNot a sign-off. Schematic of pindra_por\n")


def comp(high, low=0.001, decision=1.4, corner="slow"):
    return (f"comp_tran {corner}: tdec_ns={decision}, q_high_v={high}, q_low_v={low}, iact_ua=53, iidle_na=7.5\n"
            "Not a sign-off. Schematic of pindra_comp\n")


def judged(text, bench, corner, vdd, status=None):
    run = crossings_table.parse_output(text, bench, corner)
    run.exit = (1 if run.fault or any(word == "missed" for _, word, _ in run.rows) else 0) if status is None else status
    crossings_table.check_exit(run)
    crossings_table.judge(run, vdd)
    return run


# figures, ranges and rows as printed

def test_met_run_keeps_every_figure():
    run = judged(AC_MET, "ac", "slow", 1.62)
    assert run.result == "met"
    assert run.figures["bw_mhz"] == [495.31]
    assert run.figures["step_db"] == [4.0259, 4.0764]
    assert run.figures["gain0_db"] == [-6.4941]
    assert [name for name, _, _ in run.rows] == ["bandwidth", "gain_step"]


def test_missed_row_is_a_miss():
    run = judged(AC_MISSED, "ac", "slow_hot", 1.62)
    assert run.result == "missed"
    assert len(run.misses) == 1 and "bandwidth" in run.misses[0] and "274.1" in run.misses[0]


def test_row_conditions_set_the_supply():
    run = judged(HD3, "hd3", "ff_passive_high", 1.98)
    assert run.conditions == {"vdd": 1.62}
    assert crossings_table.supply(run, {"vdd": 1.98}) == 1.62
    assert run.figures["hd3_dbc"] == [-58.1]


def test_fault_is_a_failure():
    run = judged(POR_FAULT, "por_tran", "ff_hot_low", 1.62)
    assert run.result == "failed"
    assert "tf_trip found nothing" in run.fault
    assert run.figures == {}


def test_signoff_error_is_a_failure():
    run = judged(ERROR, "ac", "slow", 1.62, status=2)
    assert run.result == "failed" and run.fault.startswith("could not run")


def test_none_figure_misses():
    run = judged(por("none"), "por_tran", "slow", 1.62)
    assert math.isnan(run.figures["trip_v"][0])
    assert run.result == "missed"


# block expectations on both sides

@pytest.mark.parametrize("trip, result", [(1.29, "missed"), (1.31, "met"), (1.59, "met"), (1.61, "missed")])
def test_detector_trip_window(trip, result):
    assert judged(por(trip), "por_tran", "slow", 1.62).result == result


def test_negative_hysteresis_misses():
    assert judged(por(1.5, hysteresis=-5), "por_tran", "slow", 1.62).result == "missed"


def test_rail_levels_follow_the_supply():
    # 1.5 V is above 0.9 of 1.62 V and below 0.9 of 1.8 V
    assert judged(comp(1.5), "comp_tran", "slow", 1.62).result == "met"
    assert judged(comp(1.5), "comp_tran", "slow", 1.8).result == "missed"
    assert judged(comp(1.62, low=0.17), "comp_tran", "slow", 1.62).result == "missed"
    assert judged(comp(1.62, low=0.15), "comp_tran", "slow", 1.62).result == "met"


def test_decision_against_half_period():
    assert judged(comp(1.62, decision=9.9), "comp_tran", "slow", 1.62).result == "met"
    assert judged(comp(1.62, decision=10.1), "comp_tran", "slow", 1.62).result == "missed"


def test_dac_step_of_either_sign():
    line = "trim_dc slow: iunit_ua=2.48, dnl_lsb={dnl}, inl_lsb=0.02, min_step_lsb={step}, cxp_ff=11.6\nNot a sign-off. Schematic of pindra_trim\n"
    assert judged(line.format(dnl=0.04, step=0.99), "trim_dc", "slow", 1.62).result == "met"
    assert judged(line.format(dnl=1.2, step=-0.2), "trim_dc", "slow", 1.62).result == "missed"


# garbled and missing input

@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off.\n",
    "ac slow: bw_mhz=495.31\nac slow: bw_mhz=495.31\n",
    "ac typical: bw_mhz=495.31\n",
    "Traceback (most recent call last):\n",
    "ac slow hot: bw_mhz=1\n",
    "ac slow: bw_mhz=495.31\n",
    "ac slow: bw_mhz=495.31\nNot a sign-off. Nothing said; runs in build\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(InputError):
        crossings_table.parse_output(text, "ac", "slow")


def test_all_blocks_extracted_is_read():
    # a bench whose every block is drawn and extracted names no schematic
    text = ("comp_tran slow: tdec_ns=6.07, q_high_v=1.62, q_low_v=0.0015\n"
            "Not a sign-off. Configured netlists; runs in build/crossings/runs/comp_tran.slow/spec\n")
    run = crossings_table.parse_output(text, "comp_tran", "slow")
    assert run.figures["tdec_ns"] == [6.07]


def test_exit_status_must_agree():
    run = crossings_table.parse_output(AC_MET, "ac", "slow")
    run.exit = 1
    with pytest.raises(InputError):
        crossings_table.check_exit(run)
    run = crossings_table.parse_output(AC_MISSED, "ac", "slow_hot")
    run.exit = 0
    with pytest.raises(InputError):
        crossings_table.check_exit(run)


def test_figure_absent_from_block_bench_fails():
    run = crossings_table.parse_output("bias_op slow: vbn_v=0.86\nNot a sign-off. Schematic of pindra_bias\n", "bias_op", "slow")
    with pytest.raises(InputError):
        crossings_table.judge(run, 1.62)


@pytest.mark.parametrize("text", ["", "exit=0 user=1.2\n", "Command exited with non-zero status 1\n"])
def test_garbled_time_fails(text):
    with pytest.raises(InputError):
        crossings_table.parse_time(text)


def test_time_after_status_line():
    assert crossings_table.parse_time("Command exited with non-zero status 1\nexit=1 user=1.5 system=0.25 wall=2.0\n") == (1, 1.75, 2.0)


# the whole record

def lay_out(folder, outputs):
    (folder / "config.toml").write_text(CORNERS)
    for name in ("circuit.start", "circuit.end"):
        (folder / name).write_text("commit 0123456789abcdef\nfile spice/pindra_por.spice 89ab committed\n")
    for (bench, corner), (text, status) in outputs.items():
        (folder / f"{bench}.{corner}.out").write_text(text)
        (folder / f"{bench}.{corner}.time").write_text(f"exit={status} user=1.0 system=0.5 wall=2\n")
        (folder / f"{bench}.{corner}.command").write_text(f"signoff sim config.toml {bench} --corner {corner}\n")


def arguments(folder, benches="por_tran", corners="slow"):
    return ["--config", str(folder / "config.toml"), "--runs", str(folder), "--benches", benches, "--corners", corners,
            "--doc", str(folder / "crossings.rst"), "--summary", str(folder / "summary.txt")]


def test_record_of_a_miss(tmp_path, capsys):
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0), ("por_tran", "typical"): (por(1.7, corner="typical"), 0)})
    assert crossings_table.main(arguments(tmp_path, corners="slow typical")) == 1
    text = (tmp_path / "crossings.rst").read_text()
    assert "generated by ``scripts/crossings_table.py``" in text
    assert "``0123456789ab``" in text
    assert "trip_v = 1.7" in text
    assert "por_tran typical: missed" in (tmp_path / "summary.txt").read_text()
    assert "CPU 3.0 s" in capsys.readouterr().out


def test_record_all_met(tmp_path):
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0)})
    assert crossings_table.main(arguments(tmp_path)) == 0


def test_missing_output_fails(tmp_path):
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0)})
    (tmp_path / "por_tran.slow.out").unlink()
    assert crossings_table.main(arguments(tmp_path)) == 2
    assert not (tmp_path / "crossings.rst").exists()


def test_unknown_corner_fails(tmp_path):
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0)})
    assert crossings_table.main(arguments(tmp_path, corners="slow hot")) == 2


def test_drawn_cells_named_from_the_included_configuration(tmp_path):
    (tmp_path / "base.toml").write_text(
        '[[cell]]\nname = "pindra_amp"\nlayout = "build/gds/pindra_amp.gds"\n\n'
        '[[cell]]\nname = "pindra_bias"\n\n'
        '[[cell]]\nname = "pindra_trim"\nlayout = "build/gds/pindra_trim.gds"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "base.toml"}"\n' + CORNERS)
    assert crossings_table.drawn_cells(tmp_path / "config.toml") == ["pindra_amp", "pindra_trim"]
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0)})
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "base.toml"}"\n' + CORNERS)
    assert crossings_table.main(arguments(tmp_path)) == 0
    text = " ".join((tmp_path / "crossings.rst").read_text().split())
    assert "with the drawn blocks ``pindra_amp``, ``pindra_trim`` extracted" in text
    assert "pindra_bias``" not in text


def test_no_drawn_cells_says_schematic(tmp_path):
    lay_out(tmp_path, {("por_tran", "slow"): (por(1.5), 0)})
    assert crossings_table.main(arguments(tmp_path)) == 0
    text = " ".join((tmp_path / "crossings.rst").read_text().split())
    assert "with every block as its schematic" in text
    assert "drawn blocks" not in text


def test_bandpass_benches_have_columns_and_descriptions():
    for bench in ("bpf_tune", "bpf_hd3", "bpf_power", "bpf_loop_a0", "bpf_loop_b63", "bpf_cmloop_a0", "bpf_cmloop_b63"):
        assert bench in crossings_table.SHOWN and bench in crossings_table.ABOUT
    line = "bpf_tune fast: bpf_code=60, bpf_code_margin=3, bpf_f0_error_pct=0.24, bpf_q=1.87, bpf_drift_pct=-5.9"
    assert crossings_table.parse_figures(line.split(": ", 1)[1])["bpf_code"] == [60.0]


def test_row_held_at_other_corners_is_not_a_miss(tmp_path):
    text = ("bpf_power ff_cold_high: bpf_power_mw=50.33, bpf_vocm_mv=547.25\n"
            "row bpf_power, missed on the schematic: 50.3278 mW (at most 45) at ff_cold_high\n"
            "row bpf_output_common_mode, met on the schematic: 547.25 mV (at least 525, at most 575) at ff_cold_high\n"
            "Not a sign-off. Schematic of pindra_bias; runs in build\n")
    run = judged(text, "bpf_power", "ff_cold_high", 1.98)
    assert run.result == "missed"
    run = crossings_table.parse_output(text, "bpf_power", "ff_cold_high")
    run.exit = 1
    crossings_table.check_exit(run)
    crossings_table.judge(run, 1.98, {"bpf_power": ["typical"]})
    assert run.result == "met"
    crossings_table.judge(run, 1.98, {"bpf_power": ["typical", "ff_cold_high"]})
    assert run.result == "missed"
    (tmp_path / "c.toml").write_text('[[spec]]\nname = "bpf_power"\ncorners = ["typical"]\n\n'
                                     '[[spec]]\nname = "bpf_q"\n')
    assert crossings_table.limited_rows(tmp_path / "c.toml") == {"bpf_power": ["typical"]}
