import pytest

import op_table

PAIR = {"typical": (965.2, 18.3), "slow": (1012.7, 19.6), "slow_hot": (902.4, 16.1), "fast": (880.0, 15.2)}


def write_runs(folder, drop=None, extra=""):
    """Four corners' logs: the pair with distinct figures, a switch that is off."""
    for corner, (margin, ratio) in PAIR.items():
        if corner == drop:
            continue
        path = folder / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(f"vds_margin_mv_amp_pair_p = {margin}\ngm_id_amp_pair_p = {ratio}\n"
                        "id_ua_amp_pair_p = 1329.50\n"
                        "id_ua_amp_tail_switch1 = 0.00\n"
                        "vds_margin_mv_cmfb_tail = 73.1\ngm_id_cmfb_tail = 4.80\nid_ua_cmfb_tail = 18.14\n"
                        + extra)
    return folder


def table_rows(folder):
    return {(line[0], line[1]): line for line in op_table.rows(op_table.read_corners(folder))}


def test_each_corner_lands_in_its_own_column(tmp_path):
    line = table_rows(write_runs(tmp_path))[("pindra_amp", "pair_p")]
    assert line[2:6] == ["965", "1013", "902", "880"]
    assert line[6:10] == ["18.3", "19.6", "16.1", "15.2"]


def test_devices_keep_their_printed_order(tmp_path):
    assert list(table_rows(write_runs(tmp_path))) == [
        ("pindra_amp", "pair_p"), ("pindra_amp", "tail_switch1"), ("pindra_cmfb", "tail")]


def test_off_device_reads_off(tmp_path):
    assert table_rows(write_runs(tmp_path))[("pindra_amp", "tail_switch1")][2:] == ["off"] * 8


def test_rst_has_a_header_and_one_entry_a_device(tmp_path):
    text = op_table.rst(op_table.rows(op_table.read_corners(write_runs(tmp_path))))
    assert text.startswith(".. list-table::")
    assert "Vds - Vdsat (mV), slow_hot" in text
    assert "gm/ID (1/V), fast" in text
    assert text.count("   * - ") == 4


def test_missing_corner_fails(tmp_path):
    with pytest.raises(op_table.TableError, match="slow_hot"):
        op_table.read_corners(write_runs(tmp_path, drop="slow_hot"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(op_table.TableError, match="not a line"):
        op_table.read_corners(write_runs(tmp_path, extra="op bench: no convergence\n"))


def test_non_number_fails(tmp_path):
    with pytest.raises(op_table.TableError, match="nan"):
        op_table.read_corners(write_runs(tmp_path, extra="id_ua_amp_sink_p = nan\n"))


def test_margin_without_gm_id_fails(tmp_path):
    with pytest.raises(op_table.TableError, match="only one"):
        op_table.read_corners(write_runs(tmp_path, extra="vds_margin_mv_amp_sink_p = 340\nid_ua_amp_sink_p = 4800\n"))


def test_device_at_one_corner_only_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "fast" / "command.log"
    path.write_text(path.read_text() + "id_ua_amp_sink_p = 4800\n")
    with pytest.raises(op_table.TableError, match="amp_sink_p"):
        op_table.read_corners(tmp_path)


def test_empty_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "slow" / "command.log").write_text("")
    with pytest.raises(op_table.TableError, match="no devices"):
        op_table.read_corners(tmp_path)


def test_splices_between_the_marks(tmp_path, run):
    write_runs(tmp_path / "op")
    document = tmp_path / "datasheet.rst"
    document.write_text("Title\n\n.. op start\n\nold\n\n.. op end\n\nAfter\n")
    result = run("op_table.py", tmp_path / "op", "--out", document)
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert "old" not in text and "1013" in text
    assert text.index(".. op start") < text.index("1013") < text.index(".. op end") < text.index("After")


def test_document_without_marks_fails(tmp_path, run):
    write_runs(tmp_path / "op")
    document = tmp_path / "datasheet.rst"
    document.write_text("Title\n")
    result = run("op_table.py", tmp_path / "op", "--out", document)
    assert result.returncode != 0 and "op start" in result.stderr
    assert document.read_text() == "Title\n"


def test_missing_folder_fails(tmp_path, run):
    result = run("op_table.py", tmp_path / "none")
    assert result.returncode != 0 and "no such file" in result.stderr
