import math

import matplotlib.image
import numpy as np
import pytest

import plots
import zout
import zout_plot

DRAWN = ("pindra_amp", "pindra_fbnet", "pindra_trim", "pindra_comp", "pindra_rser")
EXTRACTED = "".join(f"* {cell}, extracted by the project\n.subckt {cell} a b\n.ends\n" for cell in DRAWN)
RESISTANCE = {"typical": 102.0, "slow": 110.0, "slow_hot": 119.0, "fast": 90.0}


def corner_run(root, wrdata, corner, resistance):
    folder = root / "spec" / "zout" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    frequency = np.logspace(6, 9, 301)
    impedance = resistance + 2j * math.pi * frequency * 20e-9
    wrdata(folder / "zout.dat", ["frequency", *zout.COLUMNS],
           [frequency, np.abs(impedance), np.degrees(np.angle(impedance)), zout.return_loss_db(impedance)])
    return folder


def whole_run(root, wrdata, corners=plots.CORNERS):
    for corner in corners:
        corner_run(root, wrdata, corner, RESISTANCE[corner])
    return root


def test_four_corners(tmp_path, wrdata):
    run = whole_run(tmp_path / "run", wrdata)
    out = zout_plot.output_impedance(run, tmp_path / "output_impedance.png")
    height, width = matplotlib.image.imread(out).shape[:2]
    assert (width, height) == (7 * plots.DPI, 5 * plots.DPI)


def test_command_line(tmp_path, wrdata, run):
    whole_run(tmp_path / "run", wrdata)
    result = run("zout_plot.py", tmp_path / "run", "--out", tmp_path / "doc" / "zout.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "doc" / "zout.png").stat().st_size > 10000


def test_title_names_the_run_folder(tmp_path):
    assert plots.run_name(plots.ROOT / "build" / "signoff" / "pindra") == "build/signoff/pindra"
    assert plots.run_name(tmp_path) == str(tmp_path.resolve())


def test_missing_corner(tmp_path, wrdata, run):
    whole_run(tmp_path / "run", wrdata, ["typical", "slow", "fast"])
    result = run("zout_plot.py", tmp_path / "run", "--out", tmp_path / "zout.png")
    assert result.returncode != 0 and "slow_hot" in result.stderr
    assert not (tmp_path / "zout.png").exists()


def test_no_zout_runs(tmp_path, run):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    result = run("zout_plot.py", tmp_path / "run", "--out", tmp_path / "zout.png")
    assert result.returncode != 0 and result.stderr.strip()


def test_garbled_record(tmp_path, wrdata, run):
    whole_run(tmp_path / "run", wrdata)
    record = tmp_path / "run" / "spec" / "zout" / "fast" / "zout.dat"
    record.write_text(record.read_text().replace("zphase_deg", "phase"))
    result = run("zout_plot.py", tmp_path / "run", "--out", tmp_path / "zout.png")
    assert result.returncode != 0 and "zphase_deg" in result.stderr
