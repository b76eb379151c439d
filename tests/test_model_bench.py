import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as bench  # noqa: E402

LSB = 3.125e-3

STATISTICS = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""

NETLIST = """.subckt heastep_cdac VTOP VCS DH1
xch1_0 VTOP bh1 cap_cmim w=1.8u l=1.8u
xch1_1 VTOP bh1 cap_cmim w=1.8u l=1.8u
.ends heastep_cdac
"""


def test_transition_of_an_ascending_staircase():
    volts = 0.65 + LSB * np.array([-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75])
    assert bench.transition(volts, [127, 127, 127, 128, 128, 128, 128]) == pytest.approx(0.65 - 0.125 * LSB)
    assert bench.transition(volts, [127, 127, 127, 127, 127, 128, 128]) == pytest.approx(0.65 + 0.375 * LSB)


def test_transition_counts_a_code_that_steps_back():
    volts = 0.65 + LSB * np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    # one stray 127 above the first 128 moves the estimate by one step, as the count says
    assert bench.transition(volts, [127, 128, 127, 128, 128]) == pytest.approx(0.65 - 0.125 * LSB)


def test_transition_outside_the_staircase_is_none():
    volts = 0.65 + LSB * np.arange(5) * 0.25
    assert bench.transition(volts, [128] * 5) is None
    assert bench.transition(volts, [127] * 5) is None


@pytest.mark.parametrize("volts, codes", [
    ([0.65, 0.649, 0.651], [127, 127, 128]),
    ([0.65, 0.651, 0.652], [127, 128]),
    ([0.65, 0.651, 0.652], [127, 140, 128]),
    ([0.65], [127]),
])
def test_transition_garbled_staircase_fails(volts, codes):
    with pytest.raises(bench.BenchError):
        bench.transition(volts, codes)


def test_unit_sigma_from_kit_statistics(tmp_path):
    (tmp_path / "stat.lib").write_text(STATISTICS)
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert bench.unit_sigma(tmp_path / "cells.spice", tmp_path / "stat.lib") == pytest.approx(0.01 / 1.8)


def test_unit_sigma_of_another_form_fails(tmp_path):
    (tmp_path / "stat.lib").write_text(STATISTICS.replace("agauss(1, 0.01,", "gauss(1, 0.01,"))
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(bench.BenchError):
        bench.unit_sigma(tmp_path / "cells.spice", tmp_path / "stat.lib")


def test_unit_sigma_with_two_unit_sizes_fails(tmp_path):
    (tmp_path / "stat.lib").write_text(STATISTICS)
    (tmp_path / "cells.spice").write_text(NETLIST.replace("w=1.8u l=1.8u\n.ends", "w=2u l=2u\n.ends"))
    with pytest.raises(bench.BenchError):
        bench.unit_sigma(tmp_path / "cells.spice", tmp_path / "stat.lib")


def test_unit_sigma_without_files_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.unit_sigma(tmp_path / "cells.spice", tmp_path / "stat.lib")


PREAMP_NOISE = {
    "noise_preamp_low_lsb": 0.03, "noise_latch_low_lsb": 0.04, "noise_low_lsb": 0.05,
    "noise_preamp_high_lsb": 0.05, "noise_latch_high_lsb": 0.12, "noise_high_lsb": 0.13,
}


def test_preamp_noise_takes_the_totals_of_each_mode():
    low, high = bench.preamp_noise(PREAMP_NOISE)
    assert low == pytest.approx(0.05 * LSB, rel=1e-9)
    assert high == pytest.approx(0.13 * LSB, rel=1e-9)


@pytest.mark.parametrize("name", sorted(PREAMP_NOISE))
def test_preamp_noise_with_a_missing_figure_fails(name):
    figures = dict(PREAMP_NOISE)
    del figures[name]
    with pytest.raises(bench.BenchError, match=name):
        bench.preamp_noise(figures)


@pytest.mark.parametrize("change", [
    {"noise_low_lsb": 0.07},
    {"noise_high_lsb": 0.05},
    {"noise_low_lsb": 0.025},
    {"noise_latch_high_lsb": 0.0, "noise_high_lsb": 0.05},
    {"noise_preamp_low_lsb": -0.03},
    {"noise_high_lsb": float("nan")},
])
def test_preamp_noise_that_is_not_the_sum_of_its_parts_fails(change):
    figures = dict(PREAMP_NOISE)
    figures.update(change)
    with pytest.raises(bench.BenchError):
        bench.preamp_noise(figures)


def dac_record(path, tau, move=0.2, first=2e-9):
    time = np.arange(0, 14e-9, 50e-12)
    vd = np.where(time < first, 0.0, move * (1 - np.exp(-(time - first) / tau)))
    path.write_text("time vd\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, vd)) + "\n")


@pytest.mark.parametrize("tau", [0.2e-9, 0.5e-9])
def test_dac_settling_recovers_the_time_constant(tmp_path, tau):
    dac_record(tmp_path / "dac.dat", tau)
    assert bench.dac_settling(tmp_path / "dac.dat", 2e-9, 12e-9, 10e-9) == pytest.approx(tau, rel=0.03)


def test_dac_settling_of_a_falling_move(tmp_path):
    dac_record(tmp_path / "dac.dat", 0.3e-9, move=-0.2)
    assert bench.dac_settling(tmp_path / "dac.dat", 2e-9, 12e-9, 10e-9) == pytest.approx(0.3e-9, rel=0.03)


def test_dac_settling_garbled_record_fails(tmp_path):
    (tmp_path / "dac.dat").write_text("time vd\n0 0.1\n1e-9 x\n")
    with pytest.raises(Exception):
        bench.dac_settling(tmp_path / "dac.dat", 2e-9, 12e-9, 10e-9)


def sampler_record(path, pedestal, tracking, levels_ok=True):
    """Tracking edges and top-plate values as the sampler deck writes them."""
    tclk = 10e-9
    time = np.arange(0, 21 * 100e-9 + 10 * tclk, 0.1e-9)
    track = np.zeros_like(time)
    vin = np.full_like(time, 0.65)
    for k in range(21):
        start = (10 * k + 1.5) * tclk
        track[(time >= start - 5e-9) & (time < start)] = 1.2
    fin = 31 / 64 / 100e-9
    tsine = 3 * 100e-9 + 7 * tclk
    vin[time < 100e-9 + 7 * tclk] = 0.25 if levels_ok else 0.3
    vin[(time >= 100e-9 + 7 * tclk) & (time < 2 * 100e-9 + 7 * tclk)] = 0.65
    vin[(time >= 2 * 100e-9 + 7 * tclk) & (time < tsine)] = 1.05
    sine = time >= tsine
    vin[sine] = 0.65 + 0.4 * np.sin(2 * np.pi * fin * (time[sine] - tsine))
    slope = np.gradient(vin, time)
    u = vin - 0.65
    held = np.zeros_like(time)
    value = 0.0
    previous = 0.0
    for i in range(time.size):
        if previous > 0.6 and track[i] <= 0.6:
            # the edge is read half way between the two points of the step
            edge = time[i] - 0.05e-9
            at_edge = np.interp(edge, time, u)
            slope_at_edge = np.interp(edge, time, slope)
            value = at_edge + np.polyval(pedestal[::-1], at_edge) - (tracking[0] + tracking[1] * at_edge) * slope_at_edge
        previous = track[i]
        held[i] = value
    vcs = np.full_like(time, 0.65)
    rows = np.column_stack([time, track, vcs + held, vcs, vin, vcs])
    path.write_text("time track vtop vcs vin_src vcmp_src\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


def test_sampler_fit_recovers_pedestal_and_tracking(tmp_path):
    pedestal = [1.2e-3, -4e-3, -1.6e-4, 3.4e-3]
    tracking = [3e-11, -2e-12]
    sampler_record(tmp_path / "s.dat", pedestal, tracking)
    found_pedestal, found_tracking, rms = bench.sampler_fit(tmp_path / "s.dat", 0.65, 100e6)
    assert found_pedestal == pytest.approx(pedestal, abs=2e-5)
    assert found_tracking[0] == pytest.approx(tracking[0], rel=0.05)
    assert rms < 0.01 * LSB


def test_sampler_fit_with_a_wrong_dc_level_fails(tmp_path):
    sampler_record(tmp_path / "s.dat", [0.0], [0.0, 0.0], levels_ok=False)
    with pytest.raises(bench.BenchError):
        bench.sampler_fit(tmp_path / "s.dat", 0.65, 100e6)


def test_sampler_fit_without_a_record_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.sampler_fit(tmp_path / "absent.dat", 0.65, 100e6)


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_least_distance_beyond_both_staircases():
    first = list(0.65 + LSB * np.array([-0.625, -0.375, -0.125, 0.125, 0.375, 0.625]))
    retry = list(0.65 + LSB * np.array([1.125, 1.375, 1.625, 1.875, 2.125, 2.375]))
    assert bench.least_distance(first + retry, [127] * 12, 0.65) == pytest.approx(2.375 * LSB)
    # the retry read 128 throughout: the transition lies in the gap between the staircases
    assert bench.least_distance(first + retry, [127] * 6 + [128] * 6, 0.65) == pytest.approx(0.625 * LSB)
    assert bench.least_distance(first, [128] * 6, 0.65) == pytest.approx(0.625 * LSB)


def test_least_distance_inside_is_zero_and_crossed_staircase_fails():
    volts = list(0.65 + LSB * np.array([-0.5, 0.5]))
    assert bench.least_distance(volts, [127, 128], 0.65) == 0.0
    with pytest.raises(bench.BenchError):
        bench.least_distance(volts, [128, 127], 0.65)


def test_staircase_runs_in_parts_and_keeps_the_order(monkeypatch, tmp_path):
    seen = {}

    def part(env, folder, inputs):
        seen[folder.name] = list(inputs)
        return list(inputs), [127 if vin < 0.65 else 128 for vin in inputs]

    monkeypatch.setattr(bench, "staircase_part", part)
    volts, codes = bench.staircase({}, tmp_path, 0.65, LSB)
    assert sorted(seen) == ["part1", "part2"]
    assert seen["part1"] + seen["part2"] == volts
    assert len(volts) == bench.STAIRCASE_POINTS and np.all(np.diff(volts) > 0)
    assert np.diff(volts) == pytest.approx(bench.STAIRCASE_STEP_LSB * LSB)
    assert bench.transition(volts, codes) == pytest.approx(0.65)


def test_staircase_part_that_fails_fails_the_staircase(monkeypatch, tmp_path):
    def part(env, folder, inputs):
        if folder.name == "part2":
            raise bench.BenchError("ngspice failed")
        return list(inputs), [127] * len(inputs)

    monkeypatch.setattr(bench, "staircase_part", part)
    with pytest.raises(bench.BenchError):
        bench.staircase({}, tmp_path, 0.65, LSB)
