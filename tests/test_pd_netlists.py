"""Port lists and device cards of the power-down blocks and the decks that use them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "pindra_por": ["vbn", "bias_mask", "rst_n", "supply_ok", "vdd", "vss"],
    "pindra_bias": ["inp", "inn", "ibias", "pd", "vbn", "vcmref", "vdd", "vss"],
    "pindra_pd": ["pd", "xp", "xn", "vcmfb", "vdd", "vss"],
}

DECKS = ["tests/blocks/por_tran.sp", "tests/blocks/bias_op.sp", "tests/blocks/pd_current.sp", "benches/supply_good.sp"]


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit_ports(text, name):
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name}")


def instances(text, name):
    """Node lists of every x instance of a subcircuit."""
    found = []
    for line in cards(text):
        words = line.split()
        if words[0].lower().startswith("x") and name in words:
            nodes = words[1:words.index(name)]
            found.append(nodes)
    return found


def mos_cards(text):
    return [line for line in cards(text)
            if line.lower().startswith("x") and re.search(r"sky130_fd_pr__[np]fet", line)]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_port_order(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    assert subcircuit_ports(text, name) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_mos_has_junctions_and_no_multiplier(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    devices = mos_cards(text)
    assert devices
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line, line
        assert not re.search(r"\bm\s*=", line), line


@pytest.mark.parametrize("deck", DECKS)
def test_decks_match_the_ports(deck):
    text = (ROOT / deck).read_text()
    used = 0
    for name, ports in PORTS.items():
        for nodes in instances(text, name):
            assert len(nodes) == len(ports), (deck, name, nodes)
            used += 1
    assert used


def test_por_has_no_vbn_reference_in_the_comparator():
    # The reset comparison must hold with vbn at 0 V, so vbn may only reach the bias-good leg
    # and the supply-good level's current copy, whose stack drains into ib.
    text = (ROOT / "spice" / "pindra_por.spice").read_text()
    drains = sorted(line.split()[1] for line in mos_cards(text) if line.split()[2] == "vbn")
    assert drains == ["bias", "bis", "ib"]
    reset_side = [line for line in mos_cards(text) if line.split()[0] in ("xma", "xmb", "xpd", "xpo")]
    assert len(reset_side) == 4
    assert not any(node in ("vbn", "ib", "bis") for line in reset_side for node in line.split()[1:5])


def test_parser_rejects_missing_and_garbled_input():
    with pytest.raises(ValueError):
        subcircuit_ports("* nothing here\n", "pindra_por")
    with pytest.raises(ValueError):
        cards("+ w=1 l=1\n")
    with pytest.raises(ValueError):
        subcircuit_ports(".subckt pindra_bias a b\n.ends\n", "pindra_por")


def test_port_check_catches_a_swapped_order():
    text = ".subckt pindra_por rst_n vbn bias_mask supply_ok vdd vss\n.ends\n"
    assert subcircuit_ports(text, "pindra_por") != PORTS["pindra_por"]
