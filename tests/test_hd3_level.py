"""The hd3 deck's own level check, on a stand-in amplifier that is linear or that compresses."""

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

INCLUDE = ".include $ROOT/spice/pindra_analog.spice"


def run_deck(tmp_path, vsat):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / "hd3.sp").read_text()
    assert INCLUDE in text
    text = text.replace(INCLUDE, f".param vdd=1.8 vsat={vsat}\n.include {CASES / 'hd3_standin.spice'}")
    (tmp_path / "hd3.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "hd3.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def level(stdout):
    values = [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith("level_mvppd")]
    assert len(values) == 1, stdout
    return values[0]


def test_linear_amplifier_is_driven_to_300_mvppd(tmp_path):
    result = run_deck(tmp_path, 20)
    assert result.returncode == 0, result.stdout + result.stderr
    assert level(result.stdout) == pytest.approx(300, abs=1)
    assert (tmp_path / "hd3.dat").is_file()


def test_compressing_amplifier_fails_the_level_check(tmp_path):
    # with tanh at 0.5 V the first run is compressed, so the scaled drive lands near 360 mVppd
    result = run_deck(tmp_path, 0.5)
    assert result.returncode != 0
    assert abs(level(result.stdout) - 300) > 10
    assert not (tmp_path / "hd3.dat").exists()
