"""The loop benches' own injection and arithmetic, run on an ideal assembly of known loop gain."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
import loopgain

PM_TOLERANCE_DEG = 0.5
UGF_TOLERANCE = 0.02
ASSEMBLY = CASES / "loop_ideal_assembly.spice"
INCLUDE = ".include $ROOT/spice/pindra_analog.spice"


def two_pole(frequency, a0, pole1, pole2):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / pole1) * (1 + s / pole2))


def network(frequency):
    """Per side: the load on each output (Rf, then the gate against Rin + 50 ohm), the divider
    from the output's 200 ohm source into it, and beta from the output to the summing node."""
    w = 2 * math.pi * np.asarray(frequency)
    gate = 1 / (1 / 1e6 + 1j * w * 0.2e-12)
    shunt = 1 / (1 / gate + 1 / (1000 + 50))
    load = 1000 + shunt
    return load / (200 + load), shunt / load


def differential_loop(frequency):
    """A beta of the stand-in: gm R1 with two poles, the output divider and beta."""
    divider, beta = network(frequency)
    return two_pole(frequency, 100, 1 / (2 * math.pi * 10e3 * 1.5915e-12),
                    1 / (2 * math.pi * 1e3 * 0.15915e-12)) * divider * beta


def common_mode_loop(frequency):
    divider, _ = network(frequency)
    return two_pole(frequency, 50, 1 / (2 * math.pi * 5e3 * 6.3662e-12),
                    1 / (2 * math.pi * 1e3 * 0.19894e-12)) * divider


def expected(loop):
    frequency = np.logspace(5, 10, 200001)
    gain = loop(frequency)
    index = np.flatnonzero(np.abs(gain) < 1)[0]
    return {"pm_deg": 180 + math.degrees(np.angle(gain[index])), "ugf_mhz": frequency[index] / 1e6}


def run_bench(tmp_path, bench, replace=()):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / bench).read_text()
    assert INCLUDE in text, f"{bench} no longer includes pindra_analog.spice as this test expects"
    text = text.replace(INCLUDE, f".param vdd=1.8\n.include {ASSEMBLY}")
    for old, new in replace:
        assert old in text, f"{bench}: no line {old!r}"
        text = text.replace(old, new)
    deck = tmp_path / bench
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, columns = loopgain.read_sweep(tmp_path / "loop.dat")
    tv = columns["tv_re"] + 1j * columns["tv_im"]
    ti = columns["ti_re"] + 1j * columns["ti_im"]
    return loopgain.loop_figures(frequency, tv, ti, ["pm_deg", "ugf_mhz"])


# The stand-in's pins carry no part of either loop, so the decks that change only the load
# must read the same loop as loop.sp.
BENCHES = [("loop.sp", differential_loop), ("loop_unloaded.sp", differential_loop),
           ("loop_cload.sp", differential_loop), ("cmloop.sp", common_mode_loop)]


@pytest.mark.parametrize("bench, loop", BENCHES)
def test_bench_reads_the_known_loop(tmp_path, bench, loop):
    figures = run_bench(tmp_path, bench)
    answer = expected(loop)
    assert 30 < answer["pm_deg"] < 80
    assert abs(figures["pm_deg"] - answer["pm_deg"]) <= PM_TOLERANCE_DEG
    assert abs(figures["ugf_mhz"] / answer["ugf_mhz"] - 1) <= UGF_TOLERANCE


# the two measuring sources turned round: iy changes sign, and with it Ti

DIFFERENTIAL_FLIP = (("vyp sumfp jp dc 0", "vyp jp sumfp dc 0"), ("vyn sumfn jn dc 0", "vyn jn sumfn dc 0"))
FLIPPED = {
    "loop.sp": DIFFERENTIAL_FLIP,
    "loop_unloaded.sp": DIFFERENTIAL_FLIP,
    "loop_cload.sp": DIFFERENTIAL_FLIP,
    "cmloop.sp": (("vyp foutp jp dc 0", "vyp jp foutp dc 0"), ("vyn foutn jn dc 0", "vyn jn foutn dc 0")),
}


@pytest.mark.parametrize("bench, loop", BENCHES)
def test_flipped_current_sense_misses_the_known_loop(tmp_path, bench, loop):
    answer = expected(loop)
    try:
        figures = run_bench(tmp_path, bench, FLIPPED[bench])
    except loopgain.LoopError:
        return
    assert abs(figures["pm_deg"] - answer["pm_deg"]) > 4 * PM_TOLERANCE_DEG or \
        abs(figures["ugf_mhz"] / answer["ugf_mhz"] - 1) > 4 * UGF_TOLERANCE



# the load variants differ from loop.sp in their title and load lines alone

LOAD_ELEMENTS = ("rl ", "clp ", "cln ")


def without_load(bench):
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    return [line for line in lines if not line.startswith(("*",) + LOAD_ELEMENTS)]


@pytest.mark.parametrize("bench", ["loop_unloaded.sp", "loop_cload.sp"])
def test_load_variant_shares_the_injection(bench):
    assert without_load(bench) == without_load("loop.sp")


def test_load_variants_load_as_named():
    def load(bench):
        lines = (ROOT / "benches" / bench).read_text().splitlines()
        return sorted(line for line in lines if line.startswith(LOAD_ELEMENTS))

    assert load("loop.sp") == ["cln loadn 0 1p", "clp loadp 0 1p", "rl loadp loadn 100"]
    assert load("loop_unloaded.sp") == []
    assert load("loop_cload.sp") == ["cln loadn 0 5p", "clp loadp 0 5p", "rl loadp loadn 100"]
