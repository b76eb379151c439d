import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import heastep_measure as measure  # noqa: E402
import heastep_model as measure_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "convert"
LSB = 3.24e-3


def quantize(volts, vcmp=0.65, lsb=LSB):
    return [measure.ideal_code((v - vcmp) / lsb) for v in volts]


# the weights, windows, decoding and search are the model's, tested in tests/test_model.py

def test_measure_decodes_with_the_model():
    assert measure.decode is measure_model.decode
    assert measure.search is measure_model.search
    assert measure.WEIGHTS is measure_model.WEIGHTS


def test_corrections_count_left_paths():
    clean = measure.search(10.4)
    corrected = measure.search(1.2, errors=[3.0, 0, 0, 0, 0, 0, 0, 0, 0])
    assert measure.decode(corrected) == 129
    assert corrected[0] == 0
    assert measure.corrections([clean]) == 0
    assert measure.corrections([clean, corrected]) == 1
    assert measure.corrections([corrected, clean, corrected]) == 2


def test_code_errors_ideal_is_zero():
    volts = [0.65 + (n + 0.3) * LSB for n in (-120, -86, -46, -30, 0, 17.1, 38, 62, 110, 120)]
    errors, gain, _ = measure.code_errors(volts, quantize(volts))
    assert errors.max() == 0
    assert gain == pytest.approx(1 / LSB, rel=0.01)


@pytest.mark.parametrize("miss", [1, 2, -1, -2])
def test_code_errors_count_misses(miss):
    volts = [0.65 + (n + 0.3) * LSB for n in (-120, -86, -46, -30, 0, 17.1, 38, 62, 110, 120)]
    codes = quantize(volts)
    codes[6] += miss
    errors, _, _ = measure.code_errors(volts, codes)
    assert errors[6] == abs(miss)
    assert errors.max() == abs(miss)


def test_code_errors_worst_in_both_orders():
    volts = [0.65 + (n + 0.3) * LSB for n in (-120, -86, -46, -30, 0, 17.1, 38, 62, 110, 120)]
    first = quantize(volts)
    first[2] += 1
    first[7] += 2
    second = quantize(volts)
    second[2] += 2
    second[7] += 1
    for codes, worst in ((first, 7), (second, 2)):
        errors, _, _ = measure.code_errors(volts, codes)
        assert errors.max() == 2
        assert int(np.argmax(errors)) == worst


def test_code_errors_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.code_errors([0.6, 0.7], [100, 131])
    with pytest.raises(measure.MeasureError):
        measure.code_errors([0.6, 0.7, 0.8], [100, 131])
    with pytest.raises(measure.MeasureError):
        measure.code_errors([0.6, float("nan"), 0.8], [100, 131, 160])
    with pytest.raises(measure.MeasureError):
        measure.code_errors([0.8, 0.7, 0.6], [100, 131, 160])


def test_read_table_good(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("time v(vin) v(done)\n0.0 0.65 0\n1e-9 0.66 1.2\n")
    table = measure.read_table(path, ["v(vin)", "v(done)"])
    assert table["v(vin)"][1] == pytest.approx(0.66)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "short_columns.dat", "missing.dat"])
def test_read_table_rejects(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["v(vin)", "v(done)"])


def test_rising_edges_and_at():
    time = np.arange(0, 10e-9, 0.1e-9)
    signal = np.where((time > 2e-9) & (time < 4e-9), 1.2, 0.0)
    edges = measure.rising_edges(time, signal, 0.6)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2.1e-9)
    assert measure.at(time, signal, 3e-9) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.at(time, signal, 20e-9)
