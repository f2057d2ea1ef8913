import math
import shutil

import matplotlib.image
import numpy as np
import pytest

import noise_table
import plots

DRAWN = ("pindra_amp", "pindra_fbnet", "pindra_trim", "pindra_comp", "pindra_rser")
EXTRACTED = "* The cells of bench x\n" + "".join(
    f"* {cell}, extracted by the project\n.subckt {cell} a b\n.ends\n" for cell in DRAWN)
ONE_DRAWN = "* The cells of bench x\n* pindra_amp, extracted by the project\n.subckt pindra_amp a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* pindra_amp\n.subckt pindra_amp a b\n.ends\n"


def run_folder(root, bench, corner, cells=EXTRACTED):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def pixels(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    return width, height


# values.csv reader

def test_offsets_of_the_case_file(cases):
    offsets, netlists = plots.read_offsets(cases / "offset_values.csv", "offset_trimmed", "offset_untrimmed")
    assert list(offsets) == [-40.0, 85.0]
    assert list(offsets[-40.0]) == [1, 2, 3]
    assert offsets[-40.0][2] == (-22.8, -1.27)
    assert offsets[85.0][2] == (31.5, 2.1)
    assert offsets[85.0][3] == (-17.0, -0.62)
    assert netlists == {"schematic"}


def test_offsets_with_temperatures_written_as_floats(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset_trimmed,slow temp=-40.0 vdd=1.62 sample 1,0.5,mV,schematic\n"
                    "offset_untrimmed,slow temp=-40.0 vdd=1.62 sample 1,-8,mV,schematic\n")
    offsets, _ = plots.read_offsets(path, "offset_trimmed", "offset_untrimmed")
    assert offsets == {-40.0: {1: (-8.0, 0.5)}}


def test_where_is_parsed():
    assert plots.parse_where("slow temp=85 vdd=1.62 sample 7") == ("slow", {"temp": 85.0, "vdd": 1.62}, 7)
    assert plots.parse_where("slow_hot") == ("slow_hot", {}, None)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_offsets(tmp_path / "values.csv", "offset_trimmed", "offset_untrimmed")


@pytest.mark.parametrize("line", [
    "offset_trimmed,slow temp=-40 vdd=1.62 sample 4,n/a,mV,schematic",
    "offset_trimmed,slow temp=-40 vdd=1.62 sample 4,nan,mV,schematic",
    "offset_trimmed,slow temp=cold vdd=1.62 sample 4,1.0,mV,schematic",
    "offset_trimmed,slow temp=-40 vdd=1.62 sample x,1.0,mV,schematic",
    "offset_trimmed,slow temp=-40 vdd=1.62 sample 4,1.0,mV",
    "offset_trimmed,slow vdd=1.62,1.0,mV,schematic",
    "offset_trimmed,slow temp=-40 vdd=1.62 sample 1,1.0,mV,schematic",
])
def test_garbled_values_line_fails(tmp_path, cases, line):
    path = tmp_path / "values.csv"
    path.write_text((cases / "offset_values.csv").read_text() + line + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_offsets(path, "offset_trimmed", "offset_untrimmed")


def test_missing_row_fails(cases):
    with pytest.raises(plots.PlotError, match="offset_before"):
        plots.read_offsets(cases / "offset_values.csv", "offset_trimmed", "offset_before")


def test_sample_without_its_pair_fails(tmp_path, cases):
    lines = (cases / "offset_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if "untrimmed,slow temp=85 vdd=1.62 sample 3" not in line))
    with pytest.raises(plots.PlotError, match="85 C sample 3"):
        plots.read_offsets(path, "offset_trimmed", "offset_untrimmed")


def test_other_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("| Row | Limit |\n")
    with pytest.raises(plots.PlotError, match="not a values.csv"):
        plots.read_offsets(path, "offset_trimmed", "offset_untrimmed")


# run folders

@pytest.mark.parametrize("name, corner", [
    ("typical", "typical"), ("slow", "slow"), ("slow_hot", "slow_hot"), ("slow_vdd_1.62", "slow"),
    ("slow_hot_vdd_1.62", "slow_hot"), ("fast_vdd_1.62", "fast"),
    ("slow_temp_-40_vdd_1.62_sample_1", None), ("slowish", None),
])
def test_corner_of_folder(name, corner):
    assert plots.corner_of(name) == corner


def test_netlist_is_read_from_the_run(tmp_path):
    extracted = run_folder(tmp_path, "ac", "typical")
    schematic = run_folder(tmp_path, "ac", "slow", SCHEMATIC)
    assert plots.netlist_of([extracted]) == "drawn blocks extracted"
    assert plots.netlist_of([schematic]) == "schematic"
    assert plots.netlist_of([extracted, schematic]) == "drawn blocks extracted and schematic"
    assert plots.netlist_of([run_folder(tmp_path, "ac", "fast", ONE_DRAWN)]) == "schematic"
    (schematic / "cells.spice").unlink()
    with pytest.raises(plots.PlotError):
        plots.netlist_of([schematic])


# curves with known answers

F0 = 20e6


def hd3_record(path, wrdata, third=0.01, second=0.001, periods=4, per_period=800):
    time = np.arange(periods * per_period + 1) / (per_period * F0)
    signal = (0.15 * np.sin(2 * math.pi * F0 * time + 0.3) + 0.15 * second * np.sin(4 * math.pi * F0 * time)
              + 0.15 * third * np.sin(6 * math.pi * F0 * time + 1.1))
    return wrdata(path, ["time", "vload"], [time, signal])


def test_spectrum_levels(tmp_path, wrdata):
    frequency, level, periods = plots.tone_spectrum(hd3_record(tmp_path / "hd3.dat", wrdata), F0)
    assert periods == 4
    assert frequency[periods - 1] == pytest.approx(F0)
    assert level[periods - 1] == pytest.approx(0.0, abs=1e-6)
    assert level[2 * periods - 1] == pytest.approx(-60.0, abs=0.05)
    assert level[3 * periods - 1] == pytest.approx(-40.0, abs=0.05)
    assert frequency[-1] == pytest.approx(10 * F0)


def test_spectrum_of_a_record_too_short_fails(tmp_path, wrdata):
    with pytest.raises(plots.PlotError):
        plots.tone_spectrum(hd3_record(tmp_path / "hd3.dat", wrdata, periods=4, per_period=100), F0)


def two_pole_loop(path, wrdata, gain=1000.0, pole1=100e3, pole2=150e6):
    frequency = np.logspace(5, 10, 201)
    s = 2j * math.pi * frequency
    loop = gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    tv, ti = loop * 1.5 + 0.5, loop * 3 + 2
    return wrdata(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"],
                  [frequency, tv.real, tv.imag, ti.real, ti.imag])


def test_loop_curves(tmp_path, wrdata):
    frequency, magnitude, phase, figures = plots.loop_curves(two_pole_loop(tmp_path / "loop.dat", wrdata))
    assert magnitude[0] == pytest.approx(60 - 10 * math.log10(2), abs=0.05)
    assert phase[0] == pytest.approx(-45.0, abs=0.5)
    crossing = np.interp(math.log10(figures["ugf_mhz"] * 1e6), np.log10(frequency), phase)
    assert crossing == pytest.approx(figures["pm_deg"] - 180, abs=0.5)
    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2
    a, b, c = 1 / (100e3 * 150e6) ** 2, 1 / 100e3 ** 2 + 1 / 150e6 ** 2, 1 - 1000.0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / 100e3) + math.atan(ugf / 150e6)),
                                              abs=0.2)


# drawings

def noise_run(root, corner, level):
    folder = run_folder(root, "noise", corner)
    (folder / "noise_nf.dat").write_text(
        "frequency onoise_nv source_nv nf_db\n"
        + "".join(f"{f:.6e} 13.5 2.5 {level + f / 1e9:.4f}\n" for f in (1e6, 1e7, 1e8, 1e9)))
    lines = "".join(f"{group} {1.0 + index:.4f} {10.0 / (index + 1):.4f}\n"
                    for index, group in enumerate(noise_table.GROUPS))
    (folder / "noise_groups.txt").write_text("# header\n" + lines)


@pytest.mark.parametrize("command", ["loop", "hd3", "noise", "offset"])
def test_each_plot_is_drawn(tmp_path, wrdata, cases, command):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        two_pole_loop(run_folder(run, "loop", corner) / "loop.dat", wrdata)
        noise_run(run, corner, 14.0)
    for corner in ("typical", "slow_hot"):
        hd3_record(run_folder(run, "hd3", f"{corner}_vdd_1.62") / "hd3.dat", wrdata)
    shutil.copy(cases / "offset_values.csv", run / "spec" / "values.csv")

    out = tmp_path / "doc"
    assert plots.main(["--out", str(out), command, str(run)]) == 0
    drawn = sorted(out.glob("*.png"))
    assert drawn
    for path in drawn:
        width, height = pixels(path)
        assert width <= 700 and height <= 500


@pytest.mark.parametrize("command", ["loop", "hd3", "noise", "offset", "ac", "cal"])
def test_missing_run_fails(tmp_path, command, capsys):
    assert plots.main(["--out", str(tmp_path / "doc"), command, str(tmp_path / "none")]) == 1
    assert "plots.py:" in capsys.readouterr().err
    assert not list((tmp_path / "doc").glob("*.png"))


def test_two_runs_of_one_corner_fail(tmp_path, wrdata):
    for name in ("typical", "typical_vdd_1.62"):
        two_pole_loop(run_folder(tmp_path, "loop", name) / "loop.dat", wrdata)
    with pytest.raises(plots.PlotError, match="two runs"):
        plots.corner_runs(tmp_path, "loop")


def test_garbled_noise_groups_fail(tmp_path):
    noise_run(tmp_path, "typical", 14.0)
    path = tmp_path / "spec" / "noise" / "typical" / "noise_groups.txt"
    path.write_text(path.read_text().replace("tail", "tails"))
    assert plots.main(["--out", str(tmp_path / "doc"), "noise", str(tmp_path)]) == 1
