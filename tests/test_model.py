import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import heastep_model as model  # noqa: E402

LSB = 0.8 / 256


def ideal_parameters(**changes):
    params = {
        "fclk_hz": 100e6,
        "vcmp_v": 0.65,
        "unit_v": LSB,
        "half_high": [w / 2 for w in model.WEIGHTS[:-1]],
        "half_low": [w / 2 for w in model.WEIGHTS[:-1]],
        "unit_sigma": 0.0,
        "offset_low_v": 0.0,
        "offset_high_v": 0.0,
        "noise_low_v": 0.0,
        "noise_high_v": 0.0,
        "preamp_tau_low_s": 1.7e-9,
        "preamp_tau_high_s": 0.5e-9,
        "dac_tau_s": 1e-12,
        "strobe_s": 4.7e-9,
        "move_lead_s": 0.0,
        "pedestal_v": [0.0],
        "tracking_s": [0.0],
        "ktc_v": 0.0,
    }
    params.update(changes)
    return model.check_parameters(params)


def exhaustive_code(x, weights):
    """The code whose quantization interval holds x, found by trying every code."""
    full = sum(weights)
    half = (full + 1) // 2
    for code in range(full + 1):
        low = -math.inf if code == 0 else code - half
        high = math.inf if code == full else code - half + 1
        if low <= x < high:
            return code
    raise AssertionError("no code holds the input")


def decision_paths(x, weights):
    """Every decision sequence for x in which each wrong decision lies within its step's window."""
    windows = model.windows(weights)
    paths = []

    def step(k, level, bits, wrong):
        if k == len(weights):
            paths.append((bits, wrong))
            return
        right = 1 if x > level else 0
        choices = [(right, False)]
        if abs(x - level) <= windows[k] / 2:
            choices.append((1 - right, True))
        for bit, error in choices:
            step(k + 1, level + (1 if bit else -1) * weights[k] / 2, bits + [bit], wrong + [k] * error)

    step(0, 0.0, [], [])
    return paths


def test_windows_follow_from_the_weights():
    assert model.windows() == (8, 4, 4, 4, 4, 4, 0, 0, 0)
    assert model.windows((8, 3, 2, 1, 1)) == (0, 2, 1, 1, 0)


def test_decode_known_codes():
    assert model.decode([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 124
    assert model.decode([0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    assert model.decode([1] * 9) == 255
    assert model.decode([0, 1, 1, 1, 1, 1, 1, 1, 1]) == 131


def test_decode_rejects_bad_bits():
    with pytest.raises(model.ModelError):
        model.decode([1, 0, 1])
    with pytest.raises(model.ModelError):
        model.decode([1, 0, 0, 0, 0, 0, 0, 0, 2])


def clean_halves(bits):
    return list(bits[:8]), [1 - bit for bit in bits[:8]], bits[8]


def test_halves_of_clean_decisions_decode_as_the_bits():
    for value in range(512):
        bits = [(value >> k) & 1 for k in range(9)]
        assert model.decode_halves(*clean_halves(bits)) == model.decode(bits), bits


def test_both_or_neither_half_of_step_1_is_the_midpoint():
    # steps 2 to 8 down and b9 = 0: 127 - (32 + 16 + 8 + 4 + 2 + 2 + 1) = 62 either way,
    # halfway between the codes of b1 = 0 (0) and b1 = 1 (124)
    high, low, last = clean_halves([0] * 9)
    assert model.decode_halves([1] + high[1:], low, last) == 62
    assert model.decode_halves(high, [0] + low[1:], last) == 62


def test_both_or_neither_half_of_step_8_is_the_midpoint():
    # steps 1 to 7 up and b9 = 1: 127 + (62 + 32 + 16 + 8 + 4 + 2 + 2) + 1 = 254,
    # halfway between the codes of b8 = 0 (253) and b8 = 1 (255)
    bits = [1, 1, 1, 1, 1, 1, 1, 0, 1]
    high, low, last = clean_halves(bits)
    assert model.decode(bits) == 253
    assert model.decode_halves(high[:7] + [1], low, last) == 254
    assert model.decode_halves(high, low[:7] + [0], last) == 254


@pytest.mark.parametrize("value", [0x000, 0x1ff, 0x0aa, 0x155, 0x0f0, 0x10f])
def test_both_or_neither_half_gives_the_array_move(value):
    bits = [(value >> k) & 1 for k in range(9)]
    for k in range(8):
        up = bits[:k] + [1] + bits[k + 1:]
        down = bits[:k] + [0] + bits[k + 1:]
        high, low, last = clean_halves(bits)
        both = model.decode_halves(high[:k] + [1] + high[k + 1:], low[:k] + [1] + low[k + 1:], last)
        neither = model.decode_halves(high[:k] + [0] + high[k + 1:], low[:k] + [0] + low[k + 1:], last)
        assert both == neither == (model.decode(up) + model.decode(down)) // 2
        assert model.decode(up) - both == model.WEIGHTS[k] // 2


def test_decode_halves_stays_in_range():
    codes = [model.decode_halves([(high >> k) & 1 for k in range(8)], [(low >> k) & 1 for k in range(8)], last)
             for high in range(0, 256, 17) for low in range(0, 256, 15) for last in (0, 1)]
    assert min(codes) >= 0 and max(codes) <= 255
    assert model.decode_halves([1] * 8, [0] * 8, 1) == 255
    assert model.decode_halves([0] * 8, [1] * 8, 0) == 0


@pytest.mark.parametrize("high, low, last", [
    ([1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 0, 1, 0, 1], 0),
    ([1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1, 1], 0),
    ([1, 0, 1, 0, 1, 0, 1, 2], [0, 1, 0, 1, 0, 1, 0, 1], 0),
    ([1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, -1], 0),
    ([1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1], 2),
    ([1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1], None),
    ("10101010", [0, 1, 0, 1, 0, 1, 0, 1], 0),
    (None, [0, 1, 0, 1, 0, 1, 0, 1], 0),
    (170, [0, 1, 0, 1, 0, 1, 0, 1], 0),
])
def test_decode_halves_rejects_garbled_state(high, low, last):
    with pytest.raises(model.ModelError):
        model.decode_halves(high, low, last)


def test_decode_halves_needs_even_split_weights():
    with pytest.raises(model.ModelError):
        model.decode_halves([1, 0, 0, 0], [0, 1, 1, 1], 1, (8, 3, 2, 1, 1))


@pytest.mark.parametrize("weights", [model.WEIGHTS, (8, 3, 2, 1, 1)])
def test_decoding_recovers_every_error_within_the_windows(weights):
    full = sum(weights)
    half = (full + 1) // 2
    flipped_steps = set()
    checked = 0
    for i in range(4 * (full + 3)):
        x = -half - 1 + 0.125 + 0.25 * i
        expected = exhaustive_code(x, weights)
        for bits, wrong in decision_paths(x, weights):
            assert model.decode(bits, weights) == expected, (x, bits, wrong)
            flipped_steps.update(wrong)
            checked += 1
    redundant = [k for k, window in enumerate(model.windows(weights)) if window > 0]
    assert flipped_steps == set(redundant)
    assert checked > 4 * (full + 3)


@pytest.mark.parametrize("weights", [model.WEIGHTS, (8, 3, 2, 1, 1)])
def test_an_error_just_outside_a_window_gives_a_wrong_code(weights):
    windows = model.windows(weights)
    tried = 0
    for k in range(len(weights)):
        # an input just outside step k's window, on the path that reaches step k's first level
        bits = model.search(0.0, weights)
        level = model.levels(bits, weights)[k]
        for side in (1, -1):
            x = level + side * (windows[k] / 2 + 0.125)
            path = model.search(x, weights)
            if model.levels(path, weights)[k] == level:
                break
        else:
            continue
        errors = [0.0] * len(weights)
        errors[k] = side * (windows[k] / 2 + 0.25)
        wrong = model.search(x, weights, errors)
        assert wrong[k] != path[k]
        assert model.decode(wrong, weights) != exhaustive_code(x, weights), (k, x)
        tried += 1
    assert tried == len(weights)


def test_search_matches_the_ideal_quantizer():
    for x in np.arange(-129.9, 129.9, 0.137):
        assert model.decode(model.search(x)) == model.ideal_code(x) == exhaustive_code(x, model.WEIGHTS)


def test_ideal_quantizer_sndr():
    params = ideal_parameters()
    sndr, sfdr, _, _ = model.sine_test(params, 16384, 4.84375e6, 128 * LSB * (1 - 1e-9), seed=1, mismatch=False)
    assert sndr == pytest.approx(49.9, abs=0.1)
    assert model.enob(sndr) == pytest.approx(8.0, abs=0.02)
    assert sfdr > 60


def test_spectrum_of_a_known_sine_and_harmonic():
    n = np.arange(1024)
    record = 100 * np.sin(2 * np.pi * 101 * n / 1024) + 1 * np.sin(2 * np.pi * 303 * n / 1024)
    sndr, sfdr = model.spectrum_figures(record, 101)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert sfdr == pytest.approx(40.0, abs=1e-6)


def test_coherent_cycles_are_odd_and_near_the_frequency():
    cycles = model.coherent_cycles(16384, 4.84375e6, 10e6)
    assert cycles % 2 == 1
    assert abs(cycles / 16384 * 10e6 - 4.84375e6) <= 10e6 / 16384


def test_doubled_noise_lowers_sndr_as_the_noise_adds():
    amplitude = 120 * LSB
    signal = (amplitude / LSB) ** 2 / 2
    figures = {}
    for sigma in (1.0, 2.0):
        params = ideal_parameters(ktc_v=sigma * LSB)
        figures[sigma] = model.sine_test(params, 16384, 4.84375e6, amplitude, seed=3, mismatch=False)[0]
        assert figures[sigma] == pytest.approx(10 * math.log10(signal / (1 / 12 + sigma ** 2)), abs=0.2)
    assert figures[1.0] - figures[2.0] == pytest.approx(10 * math.log10((1 / 12 + 4) / (1 / 12 + 1)), abs=0.15)


def test_high_gain_offset_moves_the_transition_and_low_gain_offset_does_not():
    assert model.midscale_transition(ideal_parameters()) == pytest.approx(0.65, abs=1e-3 * LSB)
    moved = model.midscale_transition(ideal_parameters(offset_high_v=0.7 * LSB))
    assert moved == pytest.approx(0.65 + 0.7 * LSB, abs=1e-3 * LSB)
    # 1.5 LSB lies inside the 2 LSB windows of steps 2 to 5 and the 4 LSB window of step 1
    held = model.midscale_transition(ideal_parameters(offset_low_v=1.5 * LSB))
    assert held == pytest.approx(0.65, abs=1e-3 * LSB)


def test_pedestal_moves_the_transition_the_other_way():
    moved = model.midscale_transition(ideal_parameters(pedestal_v=[0.4 * LSB]))
    assert moved == pytest.approx(0.65 - 0.4 * LSB, abs=1e-3 * LSB)


def test_cubic_pedestal_gives_its_third_harmonic():
    # c3 u^3 puts c3 A^3 / 4 into the third harmonic and 3 c3 A^3 / 4 into the fundamental
    amplitude = 96 * LSB
    cubic = 4 * 10 ** (-40 / 20) / amplitude ** 2
    params = ideal_parameters(pedestal_v=[0.0, 0.0, 0.0, cubic])
    sfdr = model.sine_test(params, 16384, 4.84375e6, amplitude, seed=1, mismatch=False)[1]
    assert sfdr == pytest.approx(40.0 + 20 * math.log10(1.03), abs=0.3)


def test_capacitor_mismatch_lowers_sndr():
    amplitude = 120 * LSB
    clean = model.sine_test(ideal_parameters(), 16384, 4.84375e6, amplitude, seed=5)[0]
    spread = model.sine_test(ideal_parameters(unit_sigma=0.2), 16384, 4.84375e6, amplitude, seed=5)[0]
    assert spread < clean - 1.0


def test_settling_share_limits():
    t = 4.7e-9
    assert model.settling_share(t, 1e-12, 0.5e-9) == pytest.approx(0.0, abs=1e-6)
    assert model.settling_share(t, 1e-9, 1e-15) == pytest.approx(math.exp(-4.7), rel=1e-5)
    # equal time constants: t/tau exp(-t/tau) / (1 - exp(-t/tau))
    tau = 1e-9
    expected = 4.7 * math.exp(-4.7) / (1 - math.exp(-4.7))
    assert model.settling_share(t, tau, tau) == pytest.approx(expected, rel=1e-4)


def test_settling_share_after_an_early_move():
    t, tau = 4.7e-9, 1e-9
    assert model.settling_share(t, tau, 0.5e-9, lead=2e-9) == pytest.approx(
        math.exp(-2.0) * model.settling_share(t, tau, 0.5e-9), rel=1e-9)
    assert model.settling_share(t, tau, 0.5e-9, lead=3e-9) < model.settling_share(t, tau, 0.5e-9, lead=1e-9)


def test_negative_move_lead_fails():
    with pytest.raises(model.ModelError, match="move_lead_s"):
        ideal_parameters(move_lead_s=-1e-9)


def test_early_move_recovers_slow_dac_settling():
    amplitude = 120 * LSB
    late = model.sine_test(ideal_parameters(dac_tau_s=3e-9, preamp_tau_high_s=0.05e-9, preamp_tau_low_s=0.05e-9),
                           16384, 4.84375e6, amplitude, seed=2, mismatch=False)[0]
    early = model.sine_test(ideal_parameters(dac_tau_s=3e-9, preamp_tau_high_s=0.05e-9, preamp_tau_low_s=0.05e-9,
                                             move_lead_s=12e-9), 16384, 4.84375e6, amplitude, seed=2, mismatch=False)[0]
    assert early > late + 1.0


def test_slow_dac_settling_costs_sndr():
    amplitude = 120 * LSB
    fast = model.sine_test(ideal_parameters(), 16384, 4.84375e6, amplitude, seed=2, mismatch=False)[0]
    slow = model.sine_test(ideal_parameters(dac_tau_s=3e-9, preamp_tau_high_s=0.05e-9, preamp_tau_low_s=0.05e-9),
                           16384, 4.84375e6, amplitude, seed=2, mismatch=False)[0]
    assert slow < fast - 1.0


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_parameters()))
    assert model.load_parameters(path)["unit_v"] == pytest.approx(LSB)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"fclk_hz": 1e8, "unit_v": ')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [
    {"noise_high_v": "0.1m"},
    {"half_high": [62, 32, 16, 8, 4, 2, 2]},
    {"unit_v": -1.0},
    {"ktc_v": float("nan")},
    {"offset_low_v": True},
])
def test_bad_parameter_values_fail(tmp_path, change):
    params = ideal_parameters()
    params.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_a_missing_parameter_fails(tmp_path):
    params = ideal_parameters()
    del params["dac_tau_s"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError, match="dac_tau_s"):
        model.load_parameters(path)
