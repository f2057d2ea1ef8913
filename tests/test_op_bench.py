import pytest

import op_bench

EXTRACTED = "op_amp_extracted.spice"


def amp_text(cases):
    return (cases / EXTRACTED).read_text()


def schematic(name):
    return (op_bench.ROOT / "spice" / f"{name}.spice").read_text()


# devices found by their connections

def test_extracted_amp_roles_by_connection(cases):
    devices = op_bench.find_devices(amp_text(cases), "pindra_amp")
    assert devices["pair_p"] == ("xm3", "nfet_01v8_lvt")
    assert devices["pair_n"] == ("xm4", "nfet_01v8_lvt")
    assert devices["load_p"] == ("xm0", "pfet_01v8_lvt")
    assert devices["load_n"] == ("xm9", "pfet_01v8_lvt")
    assert devices["sink_p"] == ("xm7", "nfet_01v8")
    assert devices["sink_n"] == ("xm5", "nfet_01v8")
    assert devices["tail_switch0"] == ("xm12", "nfet_01v8")
    assert devices["tail_switch2"] == ("xm8", "nfet_01v8")
    assert len(devices) == 11


def test_dummies_take_no_role(cases):
    taken = {name for name, _ in op_bench.find_devices(amp_text(cases), "pindra_amp").values()}
    assert not taken & {"xm10", "xm11", "xm13"}


def test_schematics_take_every_role():
    amp = op_bench.find_devices(schematic("pindra_amp"), "pindra_amp")
    assert amp["pair_p"] == ("xm1", "nfet_01v8_lvt")
    assert amp["follower_n"] == ("xm6", "nfet_01v8_lvt")
    cmfb = op_bench.find_devices(schematic("pindra_cmfb"), "pindra_cmfb")
    assert cmfb["pair_sense"] == ("xmea", "pfet_01v8_lvt")
    assert cmfb["pair_reference"] == ("xmeb", "pfet_01v8_lvt")
    assert cmfb["output_sink"] == ("xmsa", "nfet_01v8")
    assert cmfb["output_source"] == ("xmpo", "pfet_01v8_lvt")
    assert len(cmfb) == 11


def test_device_paths_reach_the_bsim_instances(cases):
    text = amp_text(cases) + schematic("pindra_cmfb")
    paths = op_bench.device_paths(text)
    assert paths["amp_pair_p"] == "@m.xdut.xasm.xamp.xm3.msky130_fd_pr__nfet_01v8_lvt"
    assert paths["cmfb_tail"] == "@m.xdut.xasm.xcmfb.xmt.msky130_fd_pr__pfet_01v8_lvt"
    assert list(paths)[:2] == ["amp_pair_p", "amp_pair_n"]


def test_missing_device_fails(cases):
    text = "\n".join(line for line in amp_text(cases).splitlines() if not line.startswith("XM8 "))
    with pytest.raises(op_bench.BenchError, match="tail_switch2"):
        op_bench.find_devices(text, "pindra_amp")


def test_device_on_a_wrong_net_fails(cases):
    text = amp_text(cases).replace("XM2 vdd xn outn", "XM2 vss xn outn")
    with pytest.raises(op_bench.BenchError, match="xm2"):
        op_bench.find_devices(text, "pindra_amp")


def test_two_devices_in_one_role_fail(cases):
    text = amp_text(cases).replace("XM9 xn vcmfb", "XM9 xp vcmfb")
    with pytest.raises(op_bench.BenchError, match="load_p"):
        op_bench.find_devices(text, "pindra_amp")


def test_missing_block_fails(cases):
    with pytest.raises(op_bench.BenchError, match="pindra_cmfb"):
        op_bench.device_paths(amp_text(cases))


# figures from the operating point

def log_lines(values):
    return "\n".join(f"{parameter}_{key} = {value}" for key, entry in values.items()
                     for parameter, value in entry.items())


def test_margin_and_gm_id_of_an_nmos():
    table = {"amp_pair_p": {"vds": 0.42, "vdsat": 0.12, "gm": 24.3e-3, "id": 1.35e-3}}
    lines = op_bench.figures(table)
    assert "vds_margin_mv_amp_pair_p = 300.0" in lines
    assert "gm_id_amp_pair_p = 18.00" in lines
    assert "id_ua_amp_pair_p = 1350.00" in lines


def test_swapped_drain_and_source_read_the_same():
    drawn = {"amp_pair_p": {"vds": 0.42, "vdsat": 0.12, "gm": 24.3e-3, "id": 1.35e-3}}
    swapped = {"amp_pair_p": {"vds": -0.42, "vdsat": 0.12, "gm": 24.3e-3, "id": -1.35e-3}}
    assert op_bench.figures(drawn) == op_bench.figures(swapped)


def test_pmos_margin_is_of_magnitudes():
    table = {"amp_load_p": {"vds": -0.65, "vdsat": -0.26, "gm": 10e-3, "id": -1.25e-3}}
    lines = op_bench.figures(table)
    assert "vds_margin_mv_amp_load_p = 390.0" in lines
    assert "gm_id_amp_load_p = 8.00" in lines


def test_device_in_triode_has_a_negative_margin():
    table = {"amp_tail_switch0": {"vds": 0.014, "vdsat": 0.35, "gm": 1e-3, "id": 2.2e-3}}
    assert "vds_margin_mv_amp_tail_switch0 = -336.0" in op_bench.figures(table)


def test_off_device_prints_its_current_only():
    table = {"amp_tail_switch1": {"vds": 0.011, "vdsat": 0.043, "gm": 5e-12, "id": 1.7e-13}}
    assert op_bench.figures(table) == ["id_ua_amp_tail_switch1 = 0.00"]


SINK = {"vds": 0.54, "vdsat": 0.20, "gm": 0.0356, "id": 4.82e-3}
TAIL = {"vds": -0.35, "vdsat": -0.30, "gm": 0.17e-3, "id": -18e-6}


@pytest.mark.parametrize("order", [("amp_sink_p", "cmfb_tail"), ("cmfb_tail", "amp_sink_p")])
def test_saturation_margin_is_the_smallest_in_either_order(order):
    devices = {"amp_sink_p": SINK, "cmfb_tail": TAIL}
    lines = op_bench.figures({key: devices[key] for key in order})
    assert "saturation_margin_mv = 50.0" in lines


def test_tail_switches_in_triode_do_not_count_for_saturation():
    switch = {"vds": 0.014, "vdsat": 0.35, "gm": 1e-3, "id": 2.2e-3}
    lines = op_bench.figures({"amp_tail_switch0": switch, "amp_sink_p": SINK})
    assert "saturation_margin_mv = 340.0" in lines


def test_device_out_of_saturation_gives_a_negative_margin():
    lines = op_bench.figures({"cmfb_tail": {"vds": -0.20, "vdsat": -0.31, "gm": 0.1e-3, "id": -12e-6},
                              "amp_sink_p": SINK})
    assert "saturation_margin_mv = -110.0" in lines


def test_log_values_are_read():
    values = {"amp_sink_p": {"vds": -0.54, "vdsat": 0.2, "gm": 0.0356, "id": 4.82e-3}}
    assert op_bench.read_log("noise\n" + log_lines(values), ["amp_sink_p"]) == values


def test_missing_log_value_fails():
    values = {"amp_sink_p": {"vds": -0.54, "vdsat": 0.2, "gm": 0.0356}}
    with pytest.raises(op_bench.BenchError, match="id_amp_sink_p"):
        op_bench.read_log(log_lines(values), ["amp_sink_p"])


def test_garbled_log_value_fails():
    values = {"amp_sink_p": {"vds": "nan", "vdsat": 0.2, "gm": 0.0356, "id": 4.82e-3}}
    with pytest.raises(op_bench.BenchError, match="vds_amp_sink_p"):
        op_bench.read_log(log_lines(values), ["amp_sink_p"])


def test_repeated_log_value_fails():
    values = {"amp_sink_p": {"vds": -0.54, "vdsat": 0.2, "gm": 0.0356, "id": 4.82e-3}}
    text = log_lines(values) + "\nid_amp_sink_p = 1e-3"
    with pytest.raises(op_bench.BenchError, match="2 values"):
        op_bench.read_log(text, ["amp_sink_p"])


def test_deck_asks_for_every_parameter(cases):
    paths = op_bench.device_paths(amp_text(cases) + schematic("pindra_cmfb"))
    deck = op_bench.deck_text("header.spice", "cells.spice", paths)
    assert "@" not in deck.replace("@m.", "")
    for key in paths:
        for parameter in op_bench.PARAMETERS:
            assert f'echo "{parameter}_{key} = ' in deck


def test_outside_signoff_fails(run):
    result = run("op_bench.py", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
