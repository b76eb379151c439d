import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import heastep_measure as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "convert"
LSB = 3.24e-3


def quantize(volts, vcmp=0.65, lsb=LSB):
    return [measure.ideal_code((v - vcmp) / lsb) for v in volts]


def test_windows_from_weights():
    assert measure.windows() == (8, 4, 4, 4, 4, 4, 0, 0, 0)
    assert measure.windows((8, 3, 2, 1, 1)) == (0, 2, 1, 1, 0)


def test_decode_known_codes():
    assert measure.decode([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 124
    assert measure.decode([0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    assert measure.decode([1] * 9) == 255
    assert measure.decode([0, 1, 1, 1, 1, 1, 1, 1, 1]) == 131


def test_decode_rejects_bad_bits():
    with pytest.raises(measure.MeasureError):
        measure.decode([1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.decode([1, 0, 0, 0, 0, 0, 0, 0, 2])


def test_search_matches_ideal_quantizer():
    for x in np.arange(-128, 128, 0.0371):
        assert measure.decode(measure.search(x)) == math.floor(x) + 128


def test_search_recovers_step_errors_inside_windows():
    rng = np.random.default_rng(7)
    half = [w / 2 for w in measure.windows()]
    for _ in range(3000):
        x = rng.uniform(-127.5, 127.5)
        errors = [rng.uniform(-0.98, 0.98) * h for h in half]
        assert measure.decode(measure.search(x, errors=errors)) == math.floor(x) + 128


def test_search_fails_outside_the_window():
    assert measure.decode(measure.search(5.5, errors=[6.0, 0, 0, 0, 0, 0, 0, 0, 0])) == 131
    assert measure.decode(measure.search(3.5, errors=[3.9, 0, 0, 0, 0, 0, 0, 0, 0])) == 131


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
