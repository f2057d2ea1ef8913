import matplotlib.image
import numpy as np
import pytest

import bpf_plot
import plots

CELLS = "".join(f"* {cell}, extracted by the project\n.subckt {cell} a b\n.ends\n"
                for cell in ("pindra_amp", "pindra_rser"))
CODES = {"typical": 30, "slow": 9, "slow_hot": 4, "fast": 60}


def biquad(frequency, f0, q):
    s = 1j * frequency / f0
    return -(s / q) / (s * s + s / q + 1)


def corner_run(root, wrdata, corner, code, log=None):
    folder = root / "spec" / "bpf_tune" / corner
    (folder / f"code{code:02d}").mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    frequency = np.logspace(6, 9, 301)
    gain = biquad(frequency, 20e6, 2.0)
    wrdata(folder / f"code{code:02d}" / "bpf.dat", ["frequency", "hout_re", "hout_im"],
           [frequency, gain.real, gain.imag])
    (folder / "command.log").write_text(log if log is not None else
                                        f"bpf_code = {code}\nbpf_q = 2.0\nbpf_gain_db = 0.0\n"
                                        f"bpf_tuned_f0_mhz = 20.0\n")
    return folder


def test_four_corners(tmp_path, wrdata):
    for corner, code in CODES.items():
        corner_run(tmp_path, wrdata, corner, code)
    out = bpf_plot.response(tmp_path, tmp_path / "bpf.png")
    height, width = matplotlib.image.imread(out).shape[:2]
    assert (width, height) == (7 * plots.DPI, 4 * plots.DPI)


def test_figures_are_read_from_the_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("bpf_tune searched codes 32 16\nbpf_code = 9\nbpf_q = 2.0111\nbpf_gain_db = 0.29\n"
                   "bpf_tuned_f0_mhz = 20.026\n")
    assert bpf_plot.tuned(log) == {"bpf_code": 9, "bpf_q": 2.0111, "bpf_gain_db": 0.29,
                                   "bpf_tuned_f0_mhz": 20.026}


@pytest.mark.parametrize("text", ["", "bpf_code = 9\n", "bpf_code = nine\nbpf_q = 2\nbpf_gain_db = 0\n"
                                  "bpf_tuned_f0_mhz = 20\n",
                                  "bpf_code = 9\nbpf_code = 10\nbpf_q = 2\nbpf_gain_db = 0\nbpf_tuned_f0_mhz = 20\n"])
def test_missing_or_garbled_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        bpf_plot.tuned(log)


def test_missing_corner_fails(tmp_path, wrdata):
    for corner in ("typical", "slow", "slow_hot"):
        corner_run(tmp_path, wrdata, corner, CODES[corner])
    with pytest.raises(plots.PlotError, match="fast"):
        bpf_plot.response(tmp_path, tmp_path / "bpf.png")


def test_response_of_another_code_fails(tmp_path, wrdata):
    for corner, code in CODES.items():
        corner_run(tmp_path, wrdata, corner, code)
    (tmp_path / "spec" / "bpf_tune" / "slow" / "command.log").write_text(
        "bpf_code = 10\nbpf_q = 2\nbpf_gain_db = 0\nbpf_tuned_f0_mhz = 20\n")
    with pytest.raises(Exception, match="code10"):
        bpf_plot.response(tmp_path, tmp_path / "bpf.png")


def test_title_names_the_extracted_cells(tmp_path, wrdata):
    folders = [corner_run(tmp_path, wrdata, corner, code) for corner, code in CODES.items()]
    assert bpf_plot.netlist_of(folders) == "pindra_amp and pindra_rser extracted"
    (folders[1] / "cells.spice").write_text("* pindra_amp\n.subckt pindra_amp a b\n.ends\n")
    assert bpf_plot.netlist_of(folders) == "pindra_amp and pindra_rser extracted and schematic"
