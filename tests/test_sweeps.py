import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table as crossings  # noqa: E402
import mismatch_convert as mismatch  # noqa: E402


def write_sample(runs, corner, seed, step, high):
    folder = runs / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"noise\noffset_low_lsb = 0.1\noffset_high_lsb = {high}\noffset_step_lsb = {step}\n")
    return folder


def test_offset_samples_read_each_seed(tmp_path):
    write_sample(tmp_path, "ss_cold", 3, -0.7, 0.2)
    write_sample(tmp_path, "ss_cold", 12, 0.4, -0.1)
    write_sample(tmp_path, "tt", 3, 2.0, 2.0)
    samples = mismatch.offset_samples(tmp_path, "ss_cold")
    assert samples == {3: {"offset_step_lsb": -0.7, "offset_high_lsb": 0.2},
                       12: {"offset_step_lsb": 0.4, "offset_high_lsb": -0.1}}


def test_offset_sample_without_figures_fails(tmp_path):
    folder = write_sample(tmp_path, "ss_cold", 3, -0.7, 0.2)
    (folder / "run.log").write_text("offset search failed\n")
    with pytest.raises(mismatch.SweepError):
        mismatch.offset_samples(tmp_path, "ss_cold")


def test_no_offset_samples_fails(tmp_path):
    with pytest.raises(mismatch.SweepError):
        mismatch.offset_samples(tmp_path, "ss_cold")


@pytest.mark.parametrize("steps, expected", [((0.9, -1.3, 0.2, 0.5), [4, 2, 1]), ((0.5, 0.2, -1.3, 0.9), [4, 3, 1])])
def test_largest_steps_by_magnitude_in_either_order(steps, expected):
    samples = {seed: {"offset_step_lsb": step} for seed, step in enumerate(steps, start=1)}
    assert mismatch.chosen_seeds(samples, [4], 2) == expected


def test_named_seed_is_not_counted_twice():
    samples = {1: {"offset_step_lsb": 2.0}, 2: {"offset_step_lsb": 0.1}, 3: {"offset_step_lsb": -1.0}}
    assert mismatch.chosen_seeds(samples, [1], 1) == [1, 3]


def test_missing_named_seed_fails():
    samples = {1: {"offset_step_lsb": 2.0}}
    with pytest.raises(mismatch.SweepError, match="seed 4"):
        mismatch.chosen_seeds(samples, [1, 4], 0)


@pytest.mark.parametrize("high, step, expected", [(0.1, 0.4, True), (0.5, -0.4, True), (0.4, 0.2, False),
                                                  (-0.3, -0.6, False), (0.1, 0.1, False)])
def test_straddling_thresholds(high, step, expected):
    assert mismatch.BOUNDARY_OFFSET == 0.3
    assert mismatch.straddles({"offset_high_lsb": high, "offset_step_lsb": step}) is expected


def test_straddling_seeds_follow_the_others():
    samples = {1: {"offset_high_lsb": 0.1, "offset_step_lsb": 0.4},
               2: {"offset_high_lsb": -0.5, "offset_step_lsb": -1.0},
               3: {"offset_high_lsb": 0.5, "offset_step_lsb": -0.4},
               4: {"offset_high_lsb": 0.2, "offset_step_lsb": 0.2}}
    assert mismatch.chosen_seeds(samples, [1], 1, 0) == [1, 2]
    assert mismatch.chosen_seeds(samples, [], 1, 2) == [2, 1, 3]
    assert mismatch.chosen_seeds(samples, [1], 0, 5) == [1, 3, 4]


def test_header_stops_at_the_deck_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss_cold\n.lib models mos_ss_mismatch\n.option seed=7 method=gear\n.param vdd=1.08\n"
                    '.include "/kit/sg13g2_stdcell.spice"\n.include cells.spice\nxdut a b c heastep_comparator\n')
    text = mismatch.header(deck)
    assert ".option seed=7" in text and "sg13g2_stdcell" in text
    assert "cells.spice" not in text and "xdut" not in text


def test_header_without_seed_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.lib models mos_ss\n.include cells.spice\n")
    with pytest.raises(mismatch.SweepError):
        mismatch.header(deck)


def test_crossing_figures_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    folder = tmp_path / "heastep_crossings.sim.memory" / "spec" / "memory" / "ss_hot_low"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("memory_lsb = -0.08\n")
    with pytest.raises(crossings.TableError):
        crossings.figures("memory", "ss_hot_low")
    (folder / "run.log").write_text("memory_lsb = -0.08\nthreshold_after_pos_lsb = 0.03\nthreshold_after_neg_lsb = 0.11\n")
    assert crossings.figures("memory", "ss_hot_low")["threshold_after_neg_lsb"] == "0.11"


def test_crossing_row_table_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    with pytest.raises(crossings.TableError, match="no row table"):
        crossings.verdicts("memory")
    folder = tmp_path / "heastep_crossings.sim.memory" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(crossings.TableError, match="no rows"):
        crossings.verdicts("memory")
    (folder / "table.md").write_text("| Row | Limit |\n|---|---|\n| memory | at most 0.25 |\n")
    assert crossings.verdicts("memory")[-1] == "| memory | at most 0.25 |"


def test_offset_crossings_judge_no_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    folder = tmp_path / "heastep_crossings.sim.offset" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    assert crossings.verdicts("offset") == [crossings.NO_ROWS["offset"]]
    (folder / "table.md").write_text("| Row | Limit |\n|---|---|\n| offset_step | within 3 |\n")
    with pytest.raises(crossings.TableError, match="rows where none"):
        crossings.verdicts("offset")


def test_codes_are_the_ten_inputs_in_bench_order():
    figures = {f"code_{name}": str(index) for index, (name, _, _, _) in enumerate(mismatch.INPUTS)}
    figures.update(code_error_lsb="1", code_mismatches="0")
    assert mismatch.codes(figures) == " ".join(str(index) for index in range(10))
    del figures["code_mid"]
    with pytest.raises(mismatch.SweepError, match="mid"):
        mismatch.codes(figures)


SAMPLE = {"offset_high_lsb": 0.1, "offset_step_lsb": 0.4}


def bench_output(**changes):
    figures = {f"code_{name}": str(index) for index, (name, _, _, _) in enumerate(mismatch.INPUTS)}
    figures.update(code_error_lsb="0", corrections="5", range_v="0.834")
    figures.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


def test_seed_report_prints_the_figures():
    lines, ok = mismatch.seed_report(21, SAMPLE, 0, bench_output(), "")
    assert ok
    assert lines[0].endswith("straddles the boundary inputs")
    assert lines[1] == "  code_error_lsb = 0, corrections = 5, range_v = 0.834"
    assert lines[2] == "  codes " + " ".join(str(index) for index in range(10))


@pytest.mark.parametrize("returncode, changes", [(1, {}), (0, {"corrections": None}), (0, {"code_step3": None})])
def test_seed_report_without_figures_fails(returncode, changes):
    lines, ok = mismatch.seed_report(21, SAMPLE, returncode, bench_output(**changes), "bench error")
    assert not ok
    assert "failed" in lines[-1] or "no figure" in lines[-1]
