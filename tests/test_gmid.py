import math
import shutil

import numpy as np
import pytest

import gmid

LVT = "sky130_fd_pr__nfet_01v8_lvt"


# deck

def test_deck_instances_and_corner():
    deck = gmid.build_deck(gmid.DEVICES, [0.15, 1.0], [1.62, 1.8], "ss", -40)
    lines = deck.splitlines()
    assert f".lib {gmid.MODEL_LIBRARY} ss" in lines
    assert ".option scale=1e-6" in lines
    assert ".temp -40" in lines
    assert "xd0l1 mid g_xd0l1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "xd2l0 mid g_xd2l0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "exd2l0 g_xd2l0 vdd sweep 0 -1" in lines
    assert "set num_threads=1" in lines
    assert "alter vmid dc = 0.81" in lines
    assert f"while k < {gmid.point_count(1.8)}" in lines
    assert gmid.point_count(1.8) == 181


def test_table_file_names():
    assert gmid.table_path("out", LVT, "ss", -40.0, 1.62).name == f"{LVT}_ss_-40C_1.62V.csv"
    assert gmid.table_path("out", LVT, "tt", 27.0, 1.8).name == f"{LVT}_tt_27C_1.8V.csv"


# raw sweep

def test_raw_sweep_figures(cases):
    columns = gmid.read_raw(cases / "gmid_raw.txt")
    table = gmid.table_from_raw(columns, "xd0l0", LVT, 0.15)
    assert table["vgs_v"] == pytest.approx([0.70, 0.71, 0.72])

    drain_current, gm, gds, gate_imag = 9.38997906e-05, 1.21341359e-03, 7.03619360e-05, -3.72900390e-08
    cgg = abs(gate_imag) / (2 * math.pi * 1e6)
    assert table["id_w_ua_um"][0] == pytest.approx(drain_current / 5 * 1e6)
    assert table["gm_id"][0] == pytest.approx(gm / drain_current)
    assert table["gm_gds"][0] == pytest.approx(gm / gds)
    assert table["cgg_w_ff_um"][0] == pytest.approx(cgg / 5 * 1e15)
    assert table["ft_ghz"][0] == pytest.approx(gm / (2 * math.pi * cgg) / 1e9)
    assert 5 < table["ft_ghz"][0] < 100


def test_raw_sweep_missing_column(cases, tmp_path):
    text = (cases / "gmid_raw.txt").read_text().replace("[gm]", "[gmbs]")
    (tmp_path / "raw.txt").write_text(text)
    columns = gmid.read_raw(tmp_path / "raw.txt")
    with pytest.raises(gmid.SweepError, match=r"\[gm\]"):
        gmid.table_from_raw(columns, "xd0l0", LVT, 0.15)
    with pytest.raises(gmid.SweepError):
        gmid.table_from_raw(columns, "xd0l1", LVT, 0.25)


def test_raw_sweep_garbled(cases, tmp_path):
    lines = (cases / "gmid_raw.txt").read_text().splitlines()
    lines.insert(2, "Error: no such vector")
    (tmp_path / "raw.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_raw(tmp_path / "raw.txt")
    with pytest.raises(gmid.SweepError):
        gmid.read_raw(tmp_path / "none.txt")


# tables

def synthetic_table(length=0.5):
    """gm/ID of 25 in leakage at 0 V, 14 at 0.2 V, a peak of 20 at 0.3 V, then 4 at 1.0 V."""
    vgs = np.round(np.arange(0, 1.001, 0.01), 10)
    gm_id = np.interp(vgs, [0, 0.2, 0.3, 1.0], [25, 14, 20, 4])
    table = {name: vgs * 0 for name in gmid.COLUMNS}
    table.update(l_um=np.full_like(vgs, length), vgs_v=vgs, gm_id=gm_id,
                 id_w_ua_um=100 * vgs, gm_gds=50 - 10 * vgs, ft_ghz=40 * vgs)
    return table


@pytest.mark.parametrize("target", [16, 12, 10, 8])
def test_gm_id_on_falling_side(target):
    point = gmid.at_gm_id(synthetic_table(), target)
    vgs = 0.3 + (20 - target) * 0.7 / 16
    assert point["vgs_v"] == pytest.approx(vgs, abs=1e-9)
    assert point["id_w_ua_um"] == pytest.approx(100 * vgs)
    assert point["ft_ghz"] == pytest.approx(40 * vgs)


def test_gm_id_out_of_reach():
    assert gmid.at_gm_id(synthetic_table(), 22) is None
    assert gmid.at_gm_id(synthetic_table(), 20.5) is None
    assert gmid.at_gm_id(synthetic_table(), 3) is None


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    gmid.write_table(path, [synthetic_table(0.15), synthetic_table(1.0)])
    table = gmid.read_table(path)
    one_length = gmid.select_length(table, 1.0)
    assert len(one_length["vgs_v"]) == 101
    assert gmid.at_gm_id(one_length, 10)["vgs_v"] == pytest.approx(0.3 + 10 * 0.7 / 16, abs=1e-6)


def test_table_missing_column(tmp_path):
    path = tmp_path / "table.csv"
    gmid.write_table(path, [synthetic_table()])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("ft_ghz", "ft")] + lines[1:]) + "\n")
    with pytest.raises(gmid.SweepError, match="ft_ghz"):
        gmid.read_table(path)


# ngspice failures, with a stand-in on PATH

@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: unknown subckt' > gmid.log", "exit 0"])
def test_exits_non_zero_when_ngspice_fails(tmp_path, monkeypatch, capsys, script):
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\n{script}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:/usr/bin:/bin")
    assert gmid.main(["--quick", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]) != 0
    assert "gmid.py:" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.csv"))


def test_quick_sweep(tmp_path, capsys):
    # A missing ngspice or kit fails here rather than skipping.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert gmid.MODEL_LIBRARY.is_file(), f"no SKY130 models at {gmid.MODEL_LIBRARY}"
    assert gmid.main(["--quick", "--vdd", "1.8", "--out", str(tmp_path)]) == 0
    table = gmid.read_table(tmp_path / f"{LVT}_tt_27C_1.8V.csv")
    point = gmid.at_gm_id(table, 10)
    assert 10 < point["id_w_ua_um"] < 100
    assert 0.5 < point["vgs_v"] < 1.0
    assert 10 < point["ft_ghz"] < 100
    assert "0.15" in capsys.readouterr().out
