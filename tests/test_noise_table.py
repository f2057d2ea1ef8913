import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import noise_table

ROLES_NETLIST = "noise_cells.spice"


def spot_file(path, parts, frequency=50e6, total=None, generators=True):
    """A `print all` of a noise plot: each element's total and, as ngspice adds, its generators."""
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1.0000000000e-09"]
    for name, value in parts.items():
        bsim = name.startswith("m.")
        lines.append(f"onoise{'.' if bsim else '_'}{name} = {value:.10e}")
        if generators:
            for generator, share in (("thermal", 1.0), ("1overf", 0.0)) if not bsim else (("id", 1.0), ("rg", 0.0)):
                joint = "." if bsim else "_"
                lines.append(f"onoise{'.' if bsim else '_'}{name}{joint}{generator} = {value * share:.10e}")
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
    lines.append(f"onoise_spectrum = {total:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def nf(path, temp_c, roles=None):
    if roles is None:
        roles = noise_table.block_roles(Path(__file__).parent / "cases" / ROLES_NETLIST)
    return noise_table.spot_table(noise_table.read_spot(path), roles, temp_c)


def refuses(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


RIN = "r.xdut.xasm.xfbnet.xrinp.rbody"
AT_290_K = 290 - 273.15


# known answers

def test_source_half_of_the_noise_is_3_01_db(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, RIN: math.sqrt(2) * 1e-9})
    assert nf(path, AT_290_K)["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.002)


def test_source_quarter_of_the_noise_is_6_02_db(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, RIN: math.sqrt(6) * 1e-9})
    assert nf(path, AT_290_K)["nf_db"] == pytest.approx(6.0206, abs=0.002)


def test_unequal_source_resistors_both_count(tmp_path):
    # 1 + 3 from the source, 4 from the rest: half the power in either order
    for first, second in ((1e-9, math.sqrt(3) * 1e-9), (math.sqrt(3) * 1e-9, 1e-9)):
        path = spot_file(tmp_path / "spot.txt", {"rsp": first, "rsn": second, RIN: 2e-9})
        assert nf(path, AT_290_K)["nf_db"] == pytest.approx(3.0103, abs=0.002)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_source_is_referred_to_290_k(tmp_path, temp_c):
    # a quarter of the power from the source at the run's temperature
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9, RIN: math.sqrt(6) * 1e-9})
    table = nf(path, temp_c)
    reference = 2.0 * 290 / (temp_c + 273.15)
    expected = 10 * math.log10((6 + reference) / reference)
    assert table["nf_db"] == pytest.approx(expected, abs=0.002)
    assert table["nf_own_temp_db"] == pytest.approx(6.0206, abs=0.002)
    hot = temp_c > 0
    assert (table["nf_db"] > table["nf_own_temp_db"]) == hot


def test_generators_are_not_counted_twice(tmp_path):
    parts = {"rsp": 1e-9, "rsn": 1e-9, RIN: 1e-9, "m.xdut.xasm.xtrim.xu0_0.msky130_fd_pr__nfet_01v8": 1e-9}
    with_generators = nf(spot_file(tmp_path / "a.txt", parts), AT_290_K)
    without = nf(spot_file(tmp_path / "b.txt", parts, generators=False), AT_290_K)
    assert with_generators["nf_db"] == pytest.approx(without["nf_db"], abs=1e-6)
    assert with_generators["nf_db"] == pytest.approx(3.0103, abs=0.002)


def test_devices_are_grouped_by_block(tmp_path, cases):
    roles = noise_table.block_roles(cases / ROLES_NETLIST)
    parts = {
        "rsp": 1e-9, "rsn": 1e-9,
        "r.xdut.xasm.xfbnet.xrinp.rbody": 3e-9, "r.xdut.xasm.xfbnet.xrinp.rhead": 4e-9,
        "r.xdut.xasm.xfbnet.xrf4n.rbody": 2e-9,
        "r.xdut.xasm.xfbnet.x10.rbody": 1e-9,
        "r.xdut.xasm.xfbnet.x7.rbody": 0.5e-9,
        "r.xdut.xasm.xfbnet.x8.rbody": 0.0,
        "r.xdut.xasm.xfbnet.x9.rbody": 0.03e-9,
        "m.xdut.xasm.xfbnet.xs3p.msky130_fd_pr__nfet_01v8": 1e-10,
        "m.xdut.xasm.xfbnet.xsh.msky130_fd_pr__nfet_01v8_lvt": 1e-10,
        "m.xdut.xasm.xamp.xm3.msky130_fd_pr__nfet_01v8_lvt": 1.5e-9,
        "m.xdut.xasm.xamp.xm0.msky130_fd_pr__pfet_01v8_lvt": 1.2e-9,
        "m.xdut.xasm.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.2e-9,
        "m.xdut.xasm.xamp.xm7.msky130_fd_pr__nfet_01v8": 0.3e-9,
        "m.xdut.xasm.xamp.xm12.msky130_fd_pr__nfet_01v8": 0.4e-9,
        "r.xdut.xasm.xamp.x37.rbody": 0.1e-9,
        "m.xdut.xasm.xamp.xm10.msky130_fd_pr__nfet_01v8": 0.0,
        "r.xdut.xasm.xcmfb.xrap.rbody": 0.05e-9,
        "r.xdut.xasm.xrser.x1.rbody": 0.6e-9,
        "rl": 0.7e-9,
    }
    table = nf(spot_file(tmp_path / "spot.txt", parts), 27.0, roles)
    groups = {name: math.sqrt(power) for name, power in table["groups"].items()}
    assert groups["source"] == pytest.approx(math.sqrt(2) * 1e-9)
    assert groups["rin"] == pytest.approx(math.sqrt(25e-18 + 1e-18))
    assert groups["feedback"] == pytest.approx(math.sqrt(4e-18 + 1e-20 + 0.25e-18))
    assert groups["input_pair"] == pytest.approx(1.5e-9)
    assert groups["loads"] == pytest.approx(1.2e-9)
    assert groups["followers"] == pytest.approx(math.sqrt(0.04e-18 + 0.09e-18))
    assert groups["tail"] == pytest.approx(math.sqrt(0.16e-18 + 0.01e-18))
    assert groups["cm_loop"] == pytest.approx(0.05e-9)
    assert groups["series"] == pytest.approx(0.6e-9)
    assert groups["rest"] == pytest.approx(math.sqrt(0.49e-18 + 1e-20 + 0.0009e-18))
    assert table["placed"]["xdut.xasm.xfbnet.xrinp"] == "rin"
    assert table["placed"]["xdut.xasm.xfbnet.x10"] == "rin"
    assert table["placed"]["xdut.xasm.xfbnet.x8"] == "rest"


def test_sweep_gives_the_curve(tmp_path, wrdata):
    frequency = np.logspace(6, 9, 7)
    source = np.full(7, 1e-9)
    total = np.sqrt(2 * source ** 2) * np.linspace(1, 2, 7)
    path = wrdata(tmp_path / "sweep.dat", ["frequency", "onoise_spectrum", "onoise_rsp", "onoise_rsn"],
                  [frequency, total, source, source])
    _, _, _, curve = noise_table.sweep_table(path, AT_290_K)
    assert curve[0] == pytest.approx(0.0, abs=1e-6)
    assert curve[-1] == pytest.approx(6.0206, abs=0.002)


def run_folder(tmp_path, cases, parts):
    spot_file(tmp_path / "noise_50mhz.txt", parts)
    shutil.copy(cases / ROLES_NETLIST, tmp_path / "cells.spice")
    frequency = np.array([1e6, 50e6, 1e9])
    ones = np.full(3, 1e-9)
    noise_table_sweep = tmp_path / "noise_sweep.dat"
    noise_table_sweep.write_text(
        "frequency onoise_spectrum onoise_rsp onoise_rsn\n"
        + "".join(f"{f:.6e} {2e-9:.6e} {a:.6e} {a:.6e}\n" for f, a in zip(frequency, ones)))
    return tmp_path


def test_run_folder_from_signoff(tmp_path, cases, run, read_figures):
    folder = run_folder(tmp_path, cases, {"rsp": 1e-9, "rsn": 1e-9, RIN: math.sqrt(2) * 1e-9})
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(AT_290_K))
    result = run("noise_table.py", env=env)
    assert result.returncode == 0, result.stderr
    assert list(read_figures(result.stdout)) == ["nf_db"]
    assert read_figures(result.stdout)["nf_db"] == pytest.approx(3.0103, abs=0.002)
    groups = noise_table.read_groups(folder / "noise_groups.txt")
    assert groups["rin"][1] == pytest.approx(50.0, abs=0.01)
    assert groups["source"][1] == pytest.approx(50.0, abs=0.01)
    assert (folder / "noise_nf.dat").is_file() and (folder / "noise_devices.txt").is_file()


# inputs that must fail

def test_missing_file_fails(tmp_path, cases, run):
    folder = run_folder(tmp_path, cases, {"rsp": 1e-9, "rsn": 1e-9})
    (folder / "noise_50mhz.txt").unlink()
    assert refuses(run("noise_table.py", folder, "--temp", 27))


def test_missing_sweep_fails(tmp_path, cases, run):
    folder = run_folder(tmp_path, cases, {"rsp": 1e-9, "rsn": 1e-9})
    (folder / "noise_sweep.dat").unlink()
    assert refuses(run("noise_table.py", folder, "--temp", 27))


def test_missing_temperature_fails(tmp_path, cases, run):
    folder = run_folder(tmp_path, cases, {"rsp": 1e-9, "rsn": 1e-9})
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    assert refuses(run("noise_table.py", folder, env=env))


@pytest.mark.parametrize("line", ["onoise_rl = 1.0e-09 V", "onoise_rl 1.0e-09", "onoise_rl = n/a",
                                  "onoise_rl = -1e-9", "onoise_rl = nan"])
def test_garbled_line_fails(tmp_path, cases, run, line):
    folder = run_folder(tmp_path, cases, {"rsp": 1e-9, "rsn": 1e-9})
    with open(folder / "noise_50mhz.txt", "a") as out:
        out.write(line + "\n")
    assert refuses(run("noise_table.py", folder, "--temp", 27))


def test_parts_that_do_not_add_up_fail(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9}, total=2 * math.sqrt(2) * 1e-9)
    with pytest.raises(noise_table.NoiseError, match="add up"):
        nf(path, 27.0)


def test_other_frequency_fails(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9}, frequency=20e6)
    with pytest.raises(noise_table.NoiseError, match="not 5e"):
        nf(path, 27.0)


def test_silent_source_fails(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 0.0, "rsn": 0.0, RIN: 1e-9})
    with pytest.raises(noise_table.NoiseError, match="no output noise"):
        nf(path, 27.0)


def test_missing_source_resistor_fails(tmp_path):
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, RIN: 1e-9})
    with pytest.raises(noise_table.NoiseError, match="rsn"):
        nf(path, 27.0)


def test_amp_device_not_in_netlist_fails(tmp_path, cases):
    roles = noise_table.block_roles(cases / ROLES_NETLIST)
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9,
                                             "m.xdut.xasm.xamp.xm99.msky130_fd_pr__nfet_01v8": 1e-9})
    with pytest.raises(noise_table.NoiseError, match="xm99"):
        nf(path, 27.0, roles)


def test_netlist_without_amp_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pindra_cmfb a b\nxm a b a a sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(noise_table.NoiseError, match="pindra_amp"):
        noise_table.amp_roles(netlist)


def test_network_device_not_in_netlist_fails(tmp_path, cases):
    roles = noise_table.block_roles(cases / ROLES_NETLIST)
    path = spot_file(tmp_path / "spot.txt", {"rsp": 1e-9, "rsn": 1e-9,
                                             "r.xdut.xasm.xfbnet.x99.rbody": 1e-9})
    with pytest.raises(noise_table.NoiseError, match="x99"):
        nf(path, 27.0, roles)


def test_netlist_without_network_fails(tmp_path, cases):
    netlist = tmp_path / "cells.spice"
    text = (cases / ROLES_NETLIST).read_text()
    netlist.write_text(text[:text.index(".subckt pindra_fbnet")])
    with pytest.raises(noise_table.NoiseError, match="pindra_fbnet"):
        noise_table.block_roles(netlist)


def test_garbled_groups_file_fails(tmp_path):
    path = tmp_path / "noise_groups.txt"
    path.write_text("rin 1.0\n")
    with pytest.raises(noise_table.NoiseError):
        noise_table.read_groups(path)
