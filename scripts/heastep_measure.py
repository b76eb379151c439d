"""Decoding and code-error measurement for the redundant SAR conversion."""

import math

import numpy as np

WEIGHTS = (124, 64, 32, 16, 8, 4, 4, 2, 1)
REDUNDANT_STEPS = 5


class MeasureError(Exception):
    pass


def windows(weights=WEIGHTS):
    """Decision error each step tolerates, in LSB: the later weights' sum minus J_k plus one."""
    return tuple(sum(weights[k + 1:]) - weights[k] + 1 for k in range(len(weights)))


def decode(bits, weights=WEIGHTS):
    if len(bits) != len(weights) or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"decisions {bits!r} are not {len(weights)} bits")
    return sum(bit * weight for bit, weight in zip(bits, weights))


def search(x, weights=WEIGHTS, errors=None):
    """Decisions of the split-array search for an input x in LSB above VCMP.

    errors, where given, adds a decision error (in LSB) to the level of each step.
    """
    level = 0.0
    bits = []
    for k, weight in enumerate(weights):
        shift = errors[k] if errors else 0.0
        bit = 1 if x > level + shift else 0
        bits.append(bit)
        if k < len(weights) - 1:
            level += (1 if bit else -1) * weight / 2
    return bits


def ideal_code(x):
    return min(255, max(0, math.floor(x) + 128))


def corrections(bits_list, weights=WEIGHTS):
    """Conversions whose steps 1 to 5 left the path that an ideal comparator takes to the final code."""
    count = 0
    for bits in bits_list:
        code = decode(bits, weights)
        path = search(code - 128 + 0.5, weights)
        count += path[:REDUNDANT_STEPS] != list(bits[:REDUNDANT_STEPS])
    return count


def code_errors(volts, codes):
    """Integer distance of each code from an ideal quantizer with the fitted gain and offset."""
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.shape != codes.shape or volts.ndim != 1 or len(volts) < 3:
        raise MeasureError("code fit needs matching lists of at least three inputs and codes")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise MeasureError("code fit was given a value that is not a number")
    if np.ptp(volts) <= 0:
        raise MeasureError("code fit needs inputs that differ")
    gain, offset = np.polyfit(volts, codes, 1)
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:g} code/V is not positive")
    ideal = np.clip(np.floor(gain * volts + offset + 0.5), 0, 255)
    return np.abs(codes - ideal).astype(int), gain, offset


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns of numbers under {len(names)} names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[names[0]]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def rising_edges(time, signal, threshold):
    above = signal > threshold
    return time[1:][above[1:] & ~above[:-1]]


def at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when:g} s")
    return float(np.interp(when, time, signal))
