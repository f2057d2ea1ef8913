"""The cal deck's check on when ready rises, on the logic with a stand-in analog part."""

import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

INCLUDE = ".include $ROOT/spice/pindra.spice"
COSIM = ROOT / "build" / "pindra_ctrl_cosim.so"
POR_CAP = "cpor rst_n vss 2p"


def run_cal(tmp_path, por_cap):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert COSIM.is_file(), f"{COSIM} is missing (make cosim)"
    standin = (CASES / "pindra_analog_standin.spice").read_text()
    assert POR_CAP in standin
    (tmp_path / "standin.spice").write_text(standin.replace(POR_CAP, f"cpor rst_n vss {por_cap}"))

    # ngspice keeps the first definition of a model or subcircuit, so these come first
    text = (ROOT / "benches" / "cal.sp").read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, "\n".join([
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8 offset_lsb=0.3",
        f'.model pindra_ctrl_logic d_cosim simulation="{COSIM}" delay=100p',
        ".include standin.spice",
        f".include {ROOT / 'spice' / 'pindra.spice'}",
    ]))
    (tmp_path / "cal.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "cal.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)


def ready_us(stdout):
    found = re.findall(r"^ready_us = (\S+)", stdout, re.M)
    assert len(found) == 1, stdout[-2000:]
    return float(found[0])


def test_ready_before_the_first_power_window(tmp_path):
    result = run_cal(tmp_path, "2p")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert 6.5 < ready_us(result.stdout) < 8.75


def test_late_ready_fails_the_run(tmp_path):
    # a reset held about 1.5 us longer pushes ready past 8.75 us
    result = run_cal(tmp_path, "24p")
    assert result.returncode != 0
    assert "ready rose after the first power window opened" in result.stdout
