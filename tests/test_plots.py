import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots  # noqa: E402
from test_model import ideal_parameters  # noqa: E402

LSB = 0.8 / 256


def test_ideal_converter_has_no_dnl_or_inl():
    dnl, inl = plots.linearity(ideal_parameters(), seed=1)
    assert len(dnl) == 254 and len(inl) == 255
    assert np.max(np.abs(dnl)) < 2 / plots.RAMP_POINTS_PER_CODE
    assert np.max(np.abs(inl)) < 2 / plots.RAMP_POINTS_PER_CODE


def test_a_short_capacitor_shows_in_dnl_where_it_switches():
    # L_8 short by half a unit: codes whose step 8 moved up lose half a code
    params = ideal_parameters(half_low=[62, 32, 16, 8, 4, 2, 2, 0.5])
    dnl, _ = plots.linearity(params, seed=1)
    assert np.min(dnl) == pytest.approx(-0.5, abs=0.05) or np.max(dnl) == pytest.approx(0.5, abs=0.05)
    assert np.max(np.abs(dnl)) > 0.4


def test_linearity_needs_the_whole_code_range():
    with pytest.raises(plots.PlotError):
        plots.linearity(ideal_parameters(pedestal_v=[0.1]), seed=1)


def test_step_energy_of_a_known_charge(tmp_path):
    period = 10e-9
    time = np.arange(0, 130 * period, 0.1e-9)
    # 1 uA a cycle in phase 3 of every conversion of the normal run, 2 uA in phase 7 of the other
    phase = np.floor(time / period - 3.5).astype(int) % 10
    for name, (busy, amps) in {"normal": (3, 1e-6), "force_high": (7, 2e-6)}.items():
        current = np.where(phase == busy, -amps, 0.0)
        charge = np.cumsum(current) * 0.1e-9
        rows = np.column_stack([time, np.full_like(time, 1.2), charge])
        (tmp_path / name).mkdir()
        (tmp_path / name / "convert.dat").write_text(
            "time v(vdda) q_vdda\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows))
    energy = plots.step_energy(tmp_path)
    assert energy["normal"][3] == pytest.approx(1.2e-6 * period * 1e12, rel=0.02)
    assert energy["normal"][4] == pytest.approx(0.0, abs=1e-4)
    assert energy["force_high"][7] == pytest.approx(2.4e-6 * period * 1e12, rel=0.02)
    assert energy["force_high"][3] == pytest.approx(0.0, abs=1e-4)


def test_step_energy_without_a_record_fails(tmp_path):
    with pytest.raises(Exception):
        plots.step_energy(tmp_path)
