"""Code-error and record measurement for the redundant SAR conversion.

The weights, the windows, the decoding and the search are the behavioural model's own, so that
the benches and the model decode with one table of weights.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from heastep_model import WEIGHTS, decode, decode_halves, ideal_code, search, windows  # noqa: E402,F401

REDUNDANT_STEPS = 5


class MeasureError(Exception):
    pass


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
