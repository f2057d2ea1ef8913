import math

import pytest

import bpf_noise
import noise_table
from test_noise_table import spot_file

AT_290_K = 290 - 273.15
R2 = "r.xdut.xasm.xnet.xr2p.rbody"
FEED = "r.xdut.xasm.xnet.xfbn1.rbody"
PAIR_B = "m.xdut.xasm.xampb.xm3.msky130_fd_pr__nfet_01v8_lvt"


def table(path, temp_c=AT_290_K):
    return bpf_noise.spot_table(noise_table.read_spot(path), temp_c)


def refuses(result):
    return result.returncode != 0 and "bpf_nf_db" not in result.stdout and result.stderr.strip() != ""


def sweep_file(path, wrdata):
    frequency = [1e6, 2e7, 1e9]
    return wrdata(path, ["frequency", "onoise_spectrum", "onoise_rsp", "onoise_rsn"],
                  [frequency, [2e-9] * 3, [1e-9] * 3, [1e-9] * 3])


# known answers

def test_section_as_noisy_as_the_source_is_3_01_db(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: math.sqrt(2) * 1e-9},
                     frequency=20e6)
    assert table(path)["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.002)


def test_section_three_times_the_source_is_6_02_db(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: math.sqrt(6) * 1e-9},
                     frequency=20e6)
    assert table(path)["nf_db"] == pytest.approx(6.0206, abs=0.002)


def test_parts_land_in_their_groups(tmp_path):
    # unequal parts in both orders, so a swap of groups shows
    for first, second in ((1e-9, 3e-9), (3e-9, 1e-9)):
        parts = {"rsp": 1e-9, "rsn": 1e-9, "rl": 0.5e-9, R2: first, FEED: second, PAIR_B: 2e-9}
        groups = table(spot_file(tmp_path / "spot.txt", parts, frequency=20e6))["groups"]
        assert groups["r2"] == pytest.approx(first ** 2)
        assert groups["cm_feed"] == pytest.approx(second ** 2)
        assert groups["amp_b"] == pytest.approx(4e-18)
        assert groups["amp_a"] == 0
        assert groups["load"] == pytest.approx(0.25e-18)
        assert groups["source"] == pytest.approx(2e-18)


def test_run_folder_gives_the_figure(tmp_path, run, wrdata, read_figures):
    spot_file(tmp_path / "noise_20mhz.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: math.sqrt(2) * 1e-9},
              frequency=20e6)
    sweep_file(tmp_path / "noise_sweep.dat", wrdata)
    result = run("bpf_noise.py", tmp_path, "--temp", AT_290_K)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["bpf_nf_db"] == pytest.approx(3.0103, abs=0.002)
    assert (tmp_path / "bpf_noise_groups.txt").is_file()


# inputs that must fail

def test_other_frequency_fails(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: 1e-9}, frequency=50e6)
    with pytest.raises(noise_table.NoiseError):
        table(path)


def test_missing_source_resistor_fails(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, R2: 1e-9}, frequency=20e6)
    with pytest.raises(noise_table.NoiseError):
        table(path)


def test_parts_that_do_not_add_up_fail(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: 1e-9},
                     frequency=20e6, total=3e-9)
    with pytest.raises(noise_table.NoiseError):
        table(path)


def test_missing_spot_file_fails(tmp_path, run, wrdata):
    sweep_file(tmp_path / "noise_sweep.dat", wrdata)
    assert refuses(run("bpf_noise.py", tmp_path, "--temp", AT_290_K))


def test_missing_sweep_fails(tmp_path, run):
    spot_file(tmp_path / "noise_20mhz.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: 1e-9}, frequency=20e6)
    assert refuses(run("bpf_noise.py", tmp_path, "--temp", AT_290_K))


def test_garbled_spot_line_fails(tmp_path, run, wrdata):
    path = spot_file(tmp_path / "noise_20mhz.txt", {"rsp": 1e-9, "rsn": 1e-9, R2: 1e-9}, frequency=20e6)
    path.write_text(path.read_text() + "onoise_rl = garbage\n")
    sweep_file(tmp_path / "noise_sweep.dat", wrdata)
    assert refuses(run("bpf_noise.py", tmp_path, "--temp", AT_290_K))
