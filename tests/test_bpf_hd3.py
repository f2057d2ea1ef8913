import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import bpf_hd3  # noqa: E402
import bpf_tune  # noqa: E402


def test_level_read_from_the_log():
    log = "Doing analysis\nvpp = 1.5e-01\nlevel_mvppd = 298.24\nNo. of Data Rows : 8001\n"
    assert bpf_hd3.level_of(log) == pytest.approx(298.24)


@pytest.mark.parametrize("log", ["", "vpp = 0.15\n", "level_mvppd = 298\nlevel_mvppd = 301\n",
                                 "level_mvppd = x\n"])
def test_level_missing_twice_or_garbled_fails(log):
    with pytest.raises(bpf_tune.TuneError):
        bpf_hd3.level_of(log)


def test_deck_carries_one_code_line_and_the_window():
    deck = bpf_tune.fill(bpf_hd3.DECK.read_text(), "/h.sp", "/n.spice", 17)
    assert ".param code = 17" in deck.splitlines()
    # the record the bench reads spans the window it measures
    assert "tran 25p 600n 400n" in deck
    assert bpf_hd3.WINDOW_S == (400e-9, 600e-9)


def test_command_without_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "bpf_hd3.py")], capture_output=True, text=True,
                            env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
