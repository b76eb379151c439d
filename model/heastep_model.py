"""Behavioural model of one Heastep conversion.

The sampled value is VIN plus the pedestal residual, the sampler's tracking error and kT/C
noise. Each step compares VTOP - VCS, less the DAC level, with the offset and the noise of
its preamplifier mode, after the incomplete settling of the DAC and the preamplifier. The
code is D = sum of b_k J_k, which decode_halves also reads from the array's halves.
"""

import json
import math

import numpy as np
from scipy.optimize import brentq

WEIGHTS = (124, 64, 32, 16, 8, 4, 4, 2, 1)
LOW_GAIN_STEPS = 5
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# redundancy

def windows(weights=WEIGHTS):
    """Decision error E_k that step k tolerates, in LSB."""
    return tuple(sum(weights[k + 1:]) - weights[k] + 1 for k in range(len(weights)))


def decode(bits, weights=WEIGHTS):
    if len(bits) != len(weights) or any(bit not in (0, 1) for bit in bits):
        raise ModelError(f"decisions {bits!r} are not {len(weights)} bits")
    return sum(bit * weight for bit, weight in zip(bits, weights))


def decode_halves(high, low, last, weights=WEIGHTS):
    """Code from the array's state: D = sum of J_k/2 (1 + H_k - L_k) over the split capacitors, plus last J_n.

    This equals decode(bits) when every step set exactly one half (H_k = b_k, L_k = 1 - b_k), and it counts
    the array's own move, none, when a step set both halves or neither.
    """
    split = len(weights) - 1
    for name, halves in (("high", high), ("low", low)):
        try:
            bits = list(halves)
        except TypeError:
            bits = None
        if bits is None or len(bits) != split or any(bit not in (0, 1) for bit in bits):
            raise ModelError(f"{name} halves {halves!r} are not {split} bits")
    if last not in (0, 1):
        raise ModelError(f"last decision {last!r} is not a bit")
    if any(weight % 2 for weight in weights[:-1]):
        raise ModelError(f"weights {weights!r} do not split into whole halves")
    return sum(weight // 2 * (1 + h - l) for h, l, weight in zip(high, low, weights)) + last * weights[-1]


def levels(bits, weights=WEIGHTS):
    """Level that each step compares against, in LSB above VCMP, for these decisions."""
    level = 0.0
    found = []
    for bit, weight in zip(bits, weights):
        found.append(level)
        level += (1 if bit else -1) * weight / 2
    return found


def search(x, weights=WEIGHTS, errors=None):
    """Decisions for an input x in LSB above VCMP; errors[k] shifts the level that step k sees."""
    level = 0.0
    bits = []
    for k, weight in enumerate(weights):
        bit = 1 if x > level + (errors[k] if errors is not None else 0.0) else 0
        bits.append(bit)
        level += (1 if bit else -1) * weight / 2
    return bits


def ideal_code(x, weights=WEIGHTS):
    """Code of an ideal quantizer for x in LSB above VCMP: the 127/128 transition lies at zero."""
    full = sum(weights)
    return int(min(full, max(0, math.floor(x) + (full + 1) // 2)))


# parameters

PARAMETERS = {
    "fclk_hz": "conversion clock",
    "vcmp_v": "comparison level",
    "unit_v": "DAC unit step on VTOP - VCS, the converter's LSB",
    "half_high": "moves of H_1 to H_8 in units",
    "half_low": "moves of L_1 to L_8 in units",
    "unit_sigma": "relative sigma of one unit capacitor, kit statistics",
    "offset_low_v": "input-referred offset in low gain",
    "offset_high_v": "input-referred offset in high gain",
    "noise_low_v": "input-referred rms noise in low gain, preamplifier and latch at the strobe, .noise estimate",
    "noise_high_v": "input-referred rms noise in high gain, preamplifier and latch at the strobe, .noise estimate",
    "preamp_tau_low_s": "preamplifier time constant in low gain",
    "preamp_tau_high_s": "preamplifier time constant in high gain",
    "dac_tau_s": "DAC settling time constant",
    "strobe_s": "time from the CLK edge, where the preamplifier starts from reset, to the strobe",
    "move_lead_s": "time from the array's move, on the previous decision, to that CLK edge",
    "pedestal_v": "pedestal residual polynomial in u = VIN - VCMP, constant term first",
    "tracking_s": "tracking delay polynomial in u, constant term first",
    "ktc_v": "rms kT/C noise of VTOP - VCS",
}


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a table of parameters")
    return check_parameters(params)


def check_parameters(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        values = np.atleast_1d(np.asarray(params[name], dtype=object))
        if values.size == 0 or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                                       for v in values):
            raise ModelError(f"parameter {name} = {params[name]!r} is not a finite number")
    for name in ("half_high", "half_low"):
        if len(params[name]) != len(WEIGHTS) - 1:
            raise ModelError(f"parameter {name} needs {len(WEIGHTS) - 1} moves")
    for name in ("fclk_hz", "unit_v", "strobe_s", "preamp_tau_low_s", "preamp_tau_high_s", "dac_tau_s"):
        if params[name] <= 0:
            raise ModelError(f"parameter {name} = {params[name]} must be positive")
    if params["move_lead_s"] < 0:
        raise ModelError(f"parameter move_lead_s = {params['move_lead_s']} must not be negative")
    for name in ("unit_sigma", "noise_low_v", "noise_high_v", "ktc_v"):
        if params[name] < 0:
            raise ModelError(f"parameter {name} = {params[name]} must not be negative")
    return params


# conversion

def settling_share(strobe, dac_tau, preamp_tau, lead=0.0):
    """Share of the last DAC move still missing from the preamplifier's output at the strobe, input-referred.

    The array moves on the previous decision, lead before the CLK edge at which the preamplifier starts
    from reset, so the preamplifier sees u_f - delta exp(-lead / dac_tau) exp(-t / dac_tau), and its output
    is the single-pole response G (1 - exp(-t / preamp_tau)) (u_f - s delta).
    """
    if abs(dac_tau - preamp_tau) < 1e-6 * preamp_tau:
        dac_tau = preamp_tau * (1 + 1e-6)
    rise = 1 - math.exp(-strobe / preamp_tau)
    share = (math.exp(-strobe / dac_tau) - math.exp(-strobe / preamp_tau)) / ((1 - preamp_tau / dac_tau) * rise)
    return math.exp(-lead / dac_tau) * share


def polynomial(coefficients, u):
    return sum(c * u ** n for n, c in enumerate(coefficients))


def capacitor_moves(params, rng):
    """Half moves in units with one draw of the unit capacitors' mismatch."""
    units = np.array(WEIGHTS[:-1]) / 2
    sigma = params["unit_sigma"] * np.sqrt(units)
    high = np.asarray(params["half_high"], dtype=float) + (rng.standard_normal(units.size) * sigma if rng else 0)
    low = np.asarray(params["half_low"], dtype=float) + (rng.standard_normal(units.size) * sigma if rng else 0)
    return high, low


def convert(vin, slope, params, moves=None, rng=None, noise=True):
    """Codes for inputs vin (V) with slopes dvin/dt (V/s) at the sampling instant."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    slope = np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
    high, low = moves if moves is not None else capacitor_moves(params, None)
    unit = params["unit_v"]
    draw = (lambda: rng.standard_normal(vin.shape)) if (noise and rng is not None) else (lambda: 0.0)

    # sampled VTOP - VCS
    u = vin - params["vcmp_v"]
    x = u + polynomial(params["pedestal_v"], u) - polynomial(params["tracking_s"], u) * slope
    x = x + params["ktc_v"] * draw()

    # the search
    share = {mode: settling_share(params["strobe_s"], params["dac_tau_s"], params[f"preamp_tau_{mode}_s"], params["move_lead_s"])
             for mode in ("low", "high")}
    level = np.zeros_like(x)
    move = np.zeros_like(x)
    code = np.zeros(vin.shape, dtype=int)
    for k, weight in enumerate(WEIGHTS):
        mode = "low" if k < LOW_GAIN_STEPS else "high"
        seen = x - level + share[mode] * move
        bit = seen > params[f"offset_{mode}_v"] + params[f"noise_{mode}_v"] * draw()
        code += bit * weight
        if k < len(WEIGHTS) - 1:
            move = np.where(bit, high[k], -low[k]) * unit
            level = level + move
    return code


def midscale_transition(params, moves=None, span=8.0):
    """VIN of the 127/128 transition without noise, searched over VCMP +- span LSB."""
    def above(vin):
        return float(convert(vin, 0.0, params, moves)[0] >= 128) - 0.5

    low = params["vcmp_v"] - span * params["unit_v"]
    high = params["vcmp_v"] + span * params["unit_v"]
    if above(low) > 0 or above(high) < 0:
        raise ModelError("the 127/128 transition lies outside the search span")
    return brentq(above, low, high, xtol=1e-4 * params["unit_v"], rtol=1e-12)


# spectrum

def coherent_cycles(samples, fin, fs):
    """Odd cycle count nearest fin/fs of the record, so that every sample falls on its own phase."""
    cycles = round(fin / fs * samples)
    if cycles % 2 == 0:
        cycles += 1 if fin / fs * samples > cycles else -1
    return cycles


def spectrum_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent record with the fundamental in bin cycles."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not 0 < cycles < codes.size // 2:
        raise ModelError("a record of at least 16 samples and a fundamental below half the rate are needed")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    others = np.delete(power, cycles)
    if signal <= 0 or others.sum() <= 0:
        raise ModelError("the record has no signal or no error")
    return 10 * math.log10(signal / others.sum()), 10 * math.log10(signal / others.max())


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def sine_record(params, samples, fin, amplitude, phase=0.1):
    """Input and slope at each sampling instant of a coherent sine, and its cycle count."""
    fs = params["fclk_hz"] / 10
    cycles = coherent_cycles(samples, fin, fs)
    omega = 2 * math.pi * cycles / samples * fs
    t = np.arange(samples) / fs
    vin = params["vcmp_v"] + amplitude * np.sin(omega * t + phase)
    slope = amplitude * omega * np.cos(omega * t + phase)
    return vin, slope, cycles


def sine_test(params, samples, fin, amplitude, seed, mismatch=True):
    rng = np.random.default_rng(seed)
    moves = capacitor_moves(params, rng if mismatch else None)
    vin, slope, cycles = sine_record(params, samples, fin, amplitude)
    codes = convert(vin, slope, params, moves, rng)
    return spectrum_figures(codes, cycles) + (codes, cycles)
