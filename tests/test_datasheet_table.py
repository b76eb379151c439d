import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table as sheet  # noqa: E402


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: start\nrange_v = 0.8297\n  sndr_db = 49.33 \nrow model_sndr, met\n")
    assert sheet.figures(log) == {"range_v": 0.8297, "sndr_db": 49.33}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("range_v = 0.8x\n")
    with pytest.raises(sheet.TableError):
        sheet.figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(sheet.TableError):
        sheet.figures(tmp_path / "absent.log")


def test_rows_keep_both_ends_of_a_3_sigma_row(tmp_path):
    (tmp_path / "values.csv").write_text(
        'row,where,value,unit,netlist\n'
        'offset_step,"tt, 3sigma of 30 samples",-0.61,LSB,schematic\n'
        'offset_step,"tt, 3sigma of 30 samples",0.63,LSB,schematic\n'
        'memory,ff_hot,-0.08,LSB,schematic\n')
    rows = sheet.row_values(tmp_path)
    assert rows[("offset_step", "tt")] == [-0.61, 0.63]
    assert rows[("memory", "ff_hot")] == [-0.08]


def test_a_missing_figure_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(sheet.TableError):
        sheet.table(tmp_path, "a run")


def test_a_drawn_block_figure_comes_from_its_own_configuration(tmp_path):
    spec = tmp_path / "signoff" / "heastep" / "spec"
    spec.mkdir(parents=True)
    log = tmp_path / "signoff" / "heastep_cdac" / "spec" / "dac" / "ss_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("c_vtop_ff = 1563.2\ntop_parasitic_share = 0.031\n")
    assert sheet.value(spec, ("cdac:dac", "run.log", "c_vtop_ff"), "ss_cold", {}, {}) == 1563.2
    with pytest.raises(sheet.TableError):
        sheet.value(spec, ("cdac:dac", "run.log", "c_vtop_ff"), "tt", {}, {})
