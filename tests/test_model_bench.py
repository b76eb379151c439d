import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as bench  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import ideal_parameters  # noqa: E402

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


def converter(transition, lsb=LSB):
    """Codes of an ideal quantizer whose 127/128 transition lies at transition volts."""
    return lambda inputs: [int(128 + math.floor((vin - transition) / lsb)) for vin in inputs]


def logged(convert):
    rounds = []

    def read(inputs):
        rounds.append(list(inputs))
        return convert(inputs)

    return read, rounds


@pytest.mark.parametrize("offset", [0.0, 0.23, -0.37, 0.049])
def test_search_finds_a_known_transition(offset):
    read, rounds = logged(converter(0.65 + offset * LSB))
    lower, upper, conversions = bench.search(read, 0.65, LSB)
    assert lower < 0.65 + offset * LSB <= upper
    assert upper - lower == pytest.approx(0.1 * LSB)
    assert abs((lower + upper) / 2 - (0.65 + offset * LSB)) <= 0.05 * LSB
    # two transients of two inputs, then one of three, each with its warm-up
    assert [len(inputs) for inputs in rounds] == [4, 3]
    assert conversions == 10
    assert all(abs(vin - 0.65) <= LSB + 1e-12 for inputs in rounds for vin in inputs)


def test_search_resolves_the_transition_of_a_wider_step():
    # the converter's own step at the planted DAC fault, 2.0 mV
    lower, upper, _ = bench.search(converter(0.6512, 2.0e-3), 0.65, LSB)
    assert lower < 0.6512 <= upper and upper - lower <= 0.1 * LSB + 1e-12


@pytest.mark.parametrize("offset", [-0.98, -0.93, 0.93, 0.999])
def test_search_near_the_ends_of_the_span(offset):
    read, rounds = logged(converter(0.65 + offset * LSB))
    lower, upper, conversions = bench.search(read, 0.65, LSB)
    assert lower < 0.65 + offset * LSB <= upper
    assert upper - lower <= 0.1 * LSB + 1e-12
    end = 0.65 + math.copysign(LSB, offset)
    # the end is read once the first round leaves the bracket against it, in two transients
    assert any(vin == pytest.approx(end) for vin in rounds[1])
    assert conversions == 12


@pytest.mark.parametrize("offset", [1.3, -2.5, 6.0, -1.02])
def test_search_outside_the_span_fails(offset):
    with pytest.raises(bench.Unbracketed) as outside:
        bench.search(converter(0.65 + offset * LSB), 0.65, LSB)
    assert outside.value.bound == pytest.approx(LSB)
    assert outside.value.conversions == 12
    assert ("above" if offset > 0 else "below") in str(outside.value)


def test_search_outside_the_span_of_a_moved_prediction():
    with pytest.raises(bench.Unbracketed) as outside:
        bench.search(converter(0.65), 0.65 + 1.6 * LSB, LSB)
    assert outside.value.bound == pytest.approx(LSB)
    assert "below" in str(outside.value)


def test_search_with_codes_that_fall_fails():
    ideal = converter(0.65)

    def read(inputs):
        return [127 if vin > 0.65 + 0.5 * LSB else code for vin, code in zip(inputs, ideal(inputs))]

    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.search(read, 0.65, LSB)


def test_search_with_a_later_round_that_contradicts_the_first_fails():
    calls = []

    def read(inputs):
        calls.append(inputs)
        return [code - (len(calls) > 1) for code in converter(0.65 + 0.1 * LSB)(inputs)]

    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.search(read, 0.65, LSB)


def test_search_far_from_mid_scale_fails():
    with pytest.raises(bench.BenchError, match="not around 127/128"):
        bench.search(converter(0.65 + 40 * LSB), 0.65, LSB)


@pytest.mark.parametrize("garble", [
    lambda codes: codes[:-1],
    lambda codes: codes + [128],
    lambda codes: [code - 64 for code in codes],
    lambda codes: [255] * len(codes),
    lambda codes: [float("nan")] + codes[1:],
    lambda codes: [127.5] * len(codes),
    lambda codes: [None] * len(codes),
])
def test_search_with_a_garbled_reply_fails(garble):
    ideal = converter(0.65 + 0.2 * LSB)
    with pytest.raises(bench.BenchError):
        bench.search(lambda inputs: garble(ideal(inputs)), 0.65, LSB)


def test_bracket_keeps_unread_ends():
    ends = (0.64, 0.66)
    assert bench.bracket({0.645: 127, 0.655: 128}, ends) == (0.645, 0.655)
    assert bench.bracket({0.645: 128, 0.655: 129}, ends) == (0.64, 0.645)
    assert bench.bracket({0.645: 126, 0.655: 127}, ends) == (0.655, 0.66)


def test_split_keeps_the_order_in_even_parts():
    assert bench.split([1, 2, 3, 4]) == [[1, 2], [3, 4]]
    assert bench.split([1, 2, 3]) == [[1, 2, 3]]
    assert bench.split([1, 2, 3, 4, 5]) == [[1, 2], [3, 4, 5]]
    assert [len(part) for part in bench.split(list(range(9)))] == [3, 3, 3]


def test_least_distance_beyond_the_readings():
    volts = list(0.65 + LSB * np.array([-1.0, -0.6, -0.2, 0.2, 0.6]))
    assert bench.least_distance(volts, [127] * 5, 0.65) == pytest.approx(0.6 * LSB)
    assert bench.least_distance(volts, [128] * 5, 0.65) == pytest.approx(LSB)
    assert bench.least_distance(volts, [127] * 2 + [128] * 3, 0.65) == pytest.approx(0.2 * LSB)


def test_least_distance_inside_is_zero_and_crossed_readings_fail():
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
    inputs = list(0.65 + LSB * np.array([-0.6, -0.2, 0.2, 0.6]))
    assert bench.staircase({}, tmp_path, inputs) == [127, 127, 128, 128]
    assert seen == {"part1": inputs[:2], "part2": inputs[2:]}


def test_staircase_part_that_fails_fails_the_staircase(monkeypatch, tmp_path):
    def part(env, folder, inputs):
        if folder.name == "part2":
            raise bench.BenchError("ngspice failed")
        return list(inputs), [127] * len(inputs)

    monkeypatch.setattr(bench, "staircase_part", part)
    with pytest.raises(bench.BenchError):
        bench.staircase({}, tmp_path, [0.649, 0.6495, 0.65, 0.6505])


def test_staircase_that_converted_other_inputs_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "staircase_part", lambda env, folder, inputs: ([vin + 0.01 * LSB for vin in inputs], [127] * len(inputs)))
    with pytest.raises(bench.BenchError):
        bench.staircase({}, tmp_path, [0.649, 0.65])


def bench_main(monkeypatch, tmp_path, capsys, convert):
    env = {"dir": str(tmp_path), "vcmp": "0.65", "fclk": "100e6", "delay": 0.5e-9}
    monkeypatch.setattr(bench, "environment", lambda: env)
    monkeypatch.setattr(bench, "parameters", lambda env, folder: (ideal_parameters(), {}))
    monkeypatch.setattr(bench, "staircase", lambda env, folder, inputs: convert(inputs))
    code = bench.main()
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.strip().split("\n"))
    return code, {name: float(value) for name, value in figures.items()}, err


def test_main_prints_the_error_and_its_resolution(monkeypatch, tmp_path, capsys):
    code, figures, _ = bench_main(monkeypatch, tmp_path, capsys, converter(0.65 + 0.31 * LSB))
    assert code == 0
    assert figures["midscale_error_lsb"] == pytest.approx(0.31, abs=0.05)
    assert figures["midscale_transistor_lsb"] == pytest.approx(0.31, abs=0.05)
    assert figures["midscale_resolution_lsb"] == pytest.approx(0.1)
    assert figures["midscale_bracketed"] == 1 and figures["midscale_conversions"] == 10
    assert figures["midscale_model_lsb"] == pytest.approx(0.0, abs=0.01)


def test_main_below_the_prediction_prints_a_positive_error(monkeypatch, tmp_path, capsys):
    _, figures, _ = bench_main(monkeypatch, tmp_path, capsys, converter(0.65 - 0.62 * LSB))
    assert figures["midscale_error_lsb"] == pytest.approx(0.62, abs=0.05)
    assert figures["midscale_transistor_lsb"] == pytest.approx(-0.62, abs=0.05)


def test_main_outside_the_span_prints_a_failing_bound(monkeypatch, tmp_path, capsys):
    code, figures, err = bench_main(monkeypatch, tmp_path, capsys, converter(0.65 - 3 * LSB))
    # the model's figures still reach the rows, and the agreement row fails
    assert code == 0 and "sndr_db" in figures
    assert figures["midscale_error_lsb"] >= 1.0 and figures["midscale_bracketed"] == 0
    assert "midscale_transistor_lsb" not in figures and "error:" not in err


def test_main_with_garbled_codes_fails_without_a_figure(monkeypatch, tmp_path, capsys):
    code, figures, err = bench_main(monkeypatch, tmp_path, capsys, lambda inputs: [127, 20] * (len(inputs) // 2) + [128] * (len(inputs) % 2))
    assert code == 1 and "error:" in err
    assert "midscale_error_lsb" not in figures
