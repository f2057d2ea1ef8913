import re

import pytest

import merge_fingers
from merge_fingers import NetlistError


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {name: float(value) for name, value in values.items()}
    return found


def test_fingers_in_either_order_are_one_device(cases):
    text, fingers, count = merge_fingers.merge((cases / "fingers_extracted.spice").read_text())
    assert (fingers, count) == (4, 2)
    merged = devices(text)
    pair = merged[("xp", "sump", "tail", "vss")]
    assert pair["w"] == 30 and pair["nf"] == 3 and pair["l"] == 0.25
    # the flipped finger's drain is the merged device's source
    assert (pair["ad"], pair["as"], pair["pd"], pair["ps"]) == (8, 9, 14, 15)
    assert merged[("xn", "sump", "tail", "vss")]["w"] == 10


def test_passives_pass_through(cases):
    text, _, _ = merge_fingers.merge((cases / "fingers_extracted.spice").read_text())
    assert "X4 tail vss vss sky130_fd_pr__res_high_po w=20 l=2.14" in text
    assert "X5 xp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "Cw0 xp vss 1.5e-14" in text
    assert "Cw1 xn vss 2.5e-14" in text
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("lengths", [(0.25, 0.5), (0.5, 0.25)])
def test_other_length_stays_apart(lengths):
    text = (".subckt a d g s b\n"
            f"X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l={lengths[0]}\n"
            f"X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l={lengths[1]}\n"
            ".ends a\n")
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (2, 2)
    assert sorted(float(re.search(r" l=(\S+)", line).group(1)) for line in merged.splitlines()
                  if line.startswith("XM")) == [0.25, 0.5]


def test_suffixes():
    text = (".subckt a d g s b\n"
            "X0 d g s b sky130_fd_pr__pfet_01v8 ad=2.5 pd=1.04596k as=1m ps=2meg w=5 l=1\n"
            ".ends a\n")
    pfet = devices(merge_fingers.merge(text)[0])[("d", "g", "s", "b")]
    assert pfet["pd"] == pytest.approx(1045.96)
    assert pfet["as"] == pytest.approx(1e-3)
    assert pfet["ps"] == pytest.approx(2e6)


@pytest.mark.parametrize("line, message", [
    ("Q0 c b e npn", "not understood"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=5 l=1", "lacks ad"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=one pd=1 as=1 ps=1 w=5 l=1", "has no number"),
    ("X0 d g s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=1", "four nets"),
    ("X0 d g s b mystery_device ad=1 w=5 l=1", "unknown device"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        merge_fingers.merge(f".subckt a d g s b\n{line}\n.ends a\n")


def test_cut_off_netlist_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        merge_fingers.merge(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=1\n")


def test_missing_file_fails(run, tmp_path):
    result = run("merge_fingers.py", tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merge(run, cases, tmp_path):
    result = run("merge_fingers.py", cases / "fingers_extracted.spice", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "4 fingers into 2 devices" in result.stdout
    assert devices((tmp_path / "out.spice").read_text())[("xp", "sump", "tail", "vss")]["nf"] == 3
