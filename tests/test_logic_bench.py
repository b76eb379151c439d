import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_bench"


def parse(name, case, returncode=0):
    return bench.parse(bench.bench_named(name), (CASES / case).read_text(), returncode)


def test_known_answers():
    assert parse("model", "model_known.log", returncode=1) == (45465, 2)
    assert parse("sequencer", "sequencer_known.log", returncode=1) == (2290, 1)
    assert parse("model", "model_passed.log") == (45465, 0)


def test_printed_failures_must_equal_the_summary():
    with pytest.raises(bench.BenchError, match="1 failures printed, the summary counts 3"):
        parse("model", "model_unequal.log")


def test_missing_summary_fails():
    with pytest.raises(bench.BenchError, match="no summary line"):
        parse("model", "model_missing.log", returncode=1)


def test_garbled_summary_fails():
    with pytest.raises(bench.BenchError, match="garbled summary"):
        parse("model", "model_garbled.log")


def test_a_bench_that_checks_nothing_fails():
    with pytest.raises(bench.BenchError, match="checked nothing"):
        parse("model", "model_empty.log", returncode=1)


def test_other_bench_summary_is_not_taken():
    with pytest.raises(bench.BenchError, match="no summary line"):
        parse("model", "sequencer_known.log", returncode=1)


def test_crash_without_failures_fails():
    with pytest.raises(bench.BenchError, match="exited with 1"):
        parse("model", "model_passed.log", returncode=1)
