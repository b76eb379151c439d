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


def test_unit_sigma_from_extracted_netlist(tmp_path):
    (tmp_path / "stat.lib").write_text(STATISTICS)
    extracted = """.subckt heastep_cdac VTOP VCS DH1
X0 VTOP bl2 cap_cmim l=1.8u w=1.8u
X1 VSS VSS cap_cmim l=1.8u w=1.8u
.ends heastep_cdac
"""
    (tmp_path / "cells.spice").write_text(extracted)
    assert bench.unit_sigma(tmp_path / "cells.spice", tmp_path / "stat.lib") == pytest.approx(0.01 / 1.8)


def test_unit_sigma_without_a_size_fails(tmp_path):
    (tmp_path / "stat.lib").write_text(STATISTICS)
    (tmp_path / "cells.spice").write_text(NETLIST.replace("w=1.8u l=1.8u\n.ends", "w=1.8u\n.ends"))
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
    transients = []

    def read(inputs):
        transients.append(list(inputs))
        return convert(inputs)

    return read, transients


def spent(transients):
    """Conversions of these transients, each with its warm-up."""
    return sum(len(inputs) + 1 for inputs in transients)


@pytest.mark.parametrize("offset, transients", [
    (0.0, [2]),
    (0.02, [2]),
    (-0.049, [2]),
    (0.3, [2, 3, 1]),
    (-0.55, [2, 3, 2]),
    (0.1, [2, 3]),
    (-0.45, [2, 3, 2]),
])
def test_search_finds_a_known_transition(offset, transients):
    transition = 0.65 + offset * LSB
    read, seen = logged(converter(transition))
    lower, upper, conversions = bench.search(read, 0.65, LSB)
    assert lower - 1e-12 <= transition <= upper + 1e-12
    assert upper - lower <= 0.1 * LSB * (1 + 1e-9)
    assert abs((lower + upper) / 2 - transition) <= 0.05 * LSB + 1e-12
    assert [len(inputs) for inputs in seen] == transients
    assert conversions == spent(seen)


def test_search_starts_either_side_of_the_prediction_and_widens_towards_the_transition():
    read, seen = logged(converter(0.65 + 0.3 * LSB))
    bench.search(read, 0.65, LSB)
    assert seen[0] == pytest.approx([0.65 - 0.05 * LSB, 0.65 + 0.05 * LSB])
    assert seen[1] == pytest.approx([0.65 + offset * LSB for offset in (0.15, 0.35, 0.6)])
    assert seen[2] == pytest.approx([0.65 + 0.25 * LSB])

    read, seen = logged(converter(0.65 - 0.55 * LSB))
    bench.search(read, 0.65, LSB)
    assert seen[1] == pytest.approx([0.65 - offset * LSB for offset in (0.6, 0.35, 0.15)])
    assert seen[2] == pytest.approx([0.65 - offset * LSB for offset in (0.6 - 0.25 / 3, 0.6 - 0.5 / 3)])


@pytest.mark.parametrize("offset", np.linspace(-0.595, 0.595, 81))
def test_search_brackets_every_transition_in_the_span(offset):
    transition = 0.655 + offset * LSB
    read, seen = logged(converter(transition))
    lower, upper, conversions = bench.search(read, 0.655, LSB)
    assert lower - 1e-12 <= transition <= upper + 1e-12 and upper - lower <= 0.1 * LSB * (1 + 1e-9)
    assert conversions == spent(seen) <= 10 and len(seen) <= 3
    assert all(inputs == sorted(inputs) for inputs in seen)
    assert all(abs(vin - 0.655) <= 0.6 * LSB * (1 + 1e-9) for inputs in seen for vin in inputs)


def test_search_resolves_the_transition_of_a_wider_step():
    # the converter's own step at the planted DAC fault, 2.0 mV
    lower, upper, _ = bench.search(converter(0.6512, 2.0e-3), 0.65, LSB)
    assert lower < 0.6512 <= upper and upper - lower <= 0.1 * LSB * (1 + 1e-9)


@pytest.mark.parametrize("offset", [1.3, -1.3, -2.5, 6.0, 0.62, -0.62])
def test_search_outside_the_span_fails(offset):
    read, seen = logged(converter(0.65 + offset * LSB))
    with pytest.raises(bench.Unbracketed) as outside:
        bench.search(read, 0.65, LSB)
    assert outside.value.bound == pytest.approx(0.6 * LSB)
    assert outside.value.conversions == spent(seen) == 7
    assert ("above" if offset > 0 else "below") in str(outside.value)


def test_search_outside_the_span_of_a_moved_prediction():
    with pytest.raises(bench.Unbracketed) as outside:
        bench.search(converter(0.65), 0.65 + 1.6 * LSB, LSB)
    assert outside.value.bound == pytest.approx(0.6 * LSB)
    assert "below" in str(outside.value)


def test_search_with_codes_that_fall_fails():
    ideal = converter(0.65 + 0.3 * LSB)

    def read(inputs):
        return [127 if vin > 0.65 + 0.5 * LSB else code for vin, code in zip(inputs, ideal(inputs))]

    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.search(read, 0.65, LSB)


def test_search_with_a_later_transient_that_contradicts_the_first_fails():
    calls = []

    def read(inputs):
        calls.append(inputs)
        return [code - (len(calls) > 1) for code in converter(0.65 + 0.3 * LSB)(inputs)]

    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.search(read, 0.65, LSB)


@pytest.mark.parametrize("offset", [40.0, -40.0, 9.0])
def test_search_far_from_mid_scale_fails(offset):
    with pytest.raises(bench.BenchError, match="not around 127/128"):
        bench.search(converter(0.65 + offset * LSB), 0.65, LSB)


def test_search_with_a_code_outside_the_window_in_a_later_transient_fails():
    calls = []

    def read(inputs):
        calls.append(inputs)
        codes = converter(0.65 + 0.3 * LSB)(inputs)
        return codes if len(calls) == 1 else codes[:-1] + [136]

    with pytest.raises(bench.BenchError, match="not around 127/128"):
        bench.search(read, 0.65, LSB)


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


def test_bracket_of_readings_on_one_side_has_no_other_end():
    assert bench.bracket({0.645: 127, 0.655: 128}) == (0.645, 0.655)
    assert bench.bracket({0.645: 128, 0.655: 129}) == (None, 0.645)
    assert bench.bracket({0.645: 126, 0.655: 127}) == (0.655, None)


def test_subdivision_cuts_the_gap_into_parts_no_wider_than_the_resolution():
    assert bench.subdivision(0.0, 0.1, 0.1) == []
    assert bench.subdivision(0.0, 0.2, 0.1) == pytest.approx([0.1])
    assert bench.subdivision(0.0, 0.25, 0.1) == pytest.approx([0.25 / 3, 0.5 / 3])
    assert bench.subdivision(0.6, 1.0, 0.1) == pytest.approx([0.7, 0.8, 0.9])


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


def fake_transient(monkeypatch, reply):
    """convert_bench's run and conversions replaced: reply(levels) gives the found (vin, bits, code)."""
    decks = []

    def run(folder, env, deck):
        decks.append(deck)
        return deck

    def conversions(deck, period):
        lines = deck.split("\n")
        values = [float(line.split()[2]) for line in lines if line.startswith("+ ") and len(line.split()) == 3]
        levels = [values[0]] + values[2::2]
        return reply(levels)

    monkeypatch.setattr(bench.convert_bench, "run", run)
    monkeypatch.setattr(bench.convert_bench, "conversions", conversions)
    return decks


ENV = {"vcmp": "0.65", "fclk": "100e6", "delay": 0.5e-9}


def test_staircase_is_one_transient_after_its_warm_up(monkeypatch, tmp_path):
    seen = []

    def reply(levels):
        seen.append(levels)
        return [(vin, [0] * 9, 127 if vin < 0.65 else 128) for vin in levels[1:]]

    decks = fake_transient(monkeypatch, reply)
    inputs = list(0.65 + LSB * np.array([-0.6, -0.2, 0.2, 0.6]))
    assert bench.staircase(ENV, tmp_path, inputs) == [127, 127, 128, 128]
    assert len(decks) == 1
    assert seen[0][0] == pytest.approx(0.65)
    assert seen[0][1:] == pytest.approx(inputs, abs=1e-6)


def test_staircase_with_a_missing_conversion_fails(monkeypatch, tmp_path):
    fake_transient(monkeypatch, lambda levels: [(vin, [0] * 9, 127) for vin in levels[1:-1]])
    with pytest.raises(bench.BenchError, match="DONE"):
        bench.staircase(ENV, tmp_path, [0.649, 0.6495, 0.65])


def test_staircase_that_converted_other_inputs_fails(monkeypatch, tmp_path):
    fake_transient(monkeypatch, lambda levels: [(vin + 0.01 * LSB, [0] * 9, 127) for vin in levels[1:]])
    with pytest.raises(bench.BenchError):
        bench.staircase(ENV, tmp_path, [0.649, 0.65])


def test_staircase_whose_simulation_fails_fails(monkeypatch, tmp_path):
    def run(folder, env, deck):
        raise bench.convert_bench.BenchError("ngspice failed")

    monkeypatch.setattr(bench.convert_bench, "run", run)
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.staircase(ENV, tmp_path, [0.649, 0.65])


# decision bench figures, as its log prints them
DECISION_LOG = """t_decision_ns = 0.9848
t_valid_ns = 0.98397
t_move_ns = {move}
t_strobe_lag_ns = {lag}
overdrive_lsb = 0.51257
"""


@pytest.mark.parametrize("move, lag, period, lead", [
    (2.9, 0.39, 10e-9, 2.1e-9),
    (1.8, 0.22, 10e-9, 3.2e-9),
    (2.9, 0.39, 1 / 120e6, 1 / 240e6 - 2.9e-9),
])
def test_move_lead_counts_from_the_falling_edge(move, lag, period, lead):
    figures = bench.printed_figures(DECISION_LOG.format(move=move, lag=lag))
    assert bench.move_lead(figures, period) == pytest.approx(lead, rel=1e-9)


def test_move_past_the_next_edge_fails():
    figures = bench.printed_figures(DECISION_LOG.format(move=5.2, lag=0.39))
    with pytest.raises(bench.BenchError, match="past the next rising edge"):
        bench.move_lead(figures, 10e-9)


@pytest.mark.parametrize("move, lag", [(0.3, 0.39), (2.9, -0.39), (2.9, 0.0), (2.9, "nan")])
def test_move_before_the_strobe_or_a_strobe_before_the_edge_fails(move, lag):
    figures = bench.printed_figures(DECISION_LOG.format(move=move, lag=lag))
    with pytest.raises(bench.BenchError):
        bench.move_lead(figures, 10e-9)


def test_decision_log_without_the_strobe_lag_fails():
    log = DECISION_LOG.format(move=1.43, lag=0.2).replace("t_strobe_lag_ns = 0.2\n", "")
    with pytest.raises(bench.BenchError, match="t_strobe_lag_ns"):
        bench.move_lead(bench.printed_figures(log), 10e-9)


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
    # both first inputs below, 0.15 below and 0.35 above, then 0.25 below
    assert figures["midscale_bracketed"] == 1 and figures["midscale_conversions"] == 9
    assert figures["midscale_model_lsb"] == pytest.approx(0.0, abs=0.01)


def test_main_below_the_prediction_prints_a_positive_error(monkeypatch, tmp_path, capsys):
    _, figures, _ = bench_main(monkeypatch, tmp_path, capsys, converter(0.65 - 0.52 * LSB))
    assert figures["midscale_error_lsb"] == pytest.approx(0.52, abs=0.05)
    assert figures["midscale_transistor_lsb"] == pytest.approx(-0.52, abs=0.05)


def test_main_outside_the_span_prints_a_failing_bound(monkeypatch, tmp_path, capsys):
    code, figures, err = bench_main(monkeypatch, tmp_path, capsys, converter(0.65 - 3 * LSB))
    # the model's figures still reach the rows, and the agreement row fails
    assert code == 0 and "sndr_db" in figures
    assert figures["midscale_error_lsb"] >= 0.6 and figures["midscale_bracketed"] == 0
    assert "midscale_transistor_lsb" not in figures and "error:" not in err


def test_main_with_garbled_codes_fails_without_a_figure(monkeypatch, tmp_path, capsys):
    code, figures, err = bench_main(monkeypatch, tmp_path, capsys, lambda inputs: [127, 20] * (len(inputs) // 2) + [128] * (len(inputs) % 2))
    assert code == 1 and "error:" in err
    assert "midscale_error_lsb" not in figures
