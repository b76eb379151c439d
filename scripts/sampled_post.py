#!/usr/bin/env python3
import os
import sys

import numpy as np

LSB = 3.125e-3
READ_DELAY = 5e-9
CONVERSIONS = 69
PEDESTAL_READS = (("low", 1, 0.25), ("mid", 2, 0.65), ("high", 3, 1.05))
SINE_FIRST = 5
SINE_SAMPLES = 64
SINE_BIN = 31
LEVEL_TOLERANCE = 1e-3
COLUMNS = ("time", "track", "vtop", "vcs", "vin_src", "vcmp_src")


class RecordError(Exception):
    pass


def load_record(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def falling_edges(time, signal):
    # crossing of half the signal's top level, linearly interpolated
    threshold = 0.5 * np.max(signal)
    if threshold <= 0:
        raise RecordError("the tracking signal never rises")
    above = signal >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sfdr_db(samples, fundamental_bin):
    spectrum = np.abs(np.fft.rfft(samples))
    others = np.delete(spectrum[1:], fundamental_bin - 1)
    return 20 * np.log10(spectrum[fundamental_bin] / np.max(others))


def pedestal_lsb(vtop, vcs, vin, vcmp):
    return ((vtop - vcs) - (vin - vcmp)) / LSB


def worst_magnitude(record, prefix):
    names = [name for name in record if name.startswith(prefix)]
    if not names:
        raise RecordError(f"no column starting with {prefix}")
    peaks = {name: float(np.max(np.abs(record[name]))) for name in names}
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def measure(record, vdd):
    time = record["time"]
    edges = falling_edges(time, record["track"])
    if len(edges) != CONVERSIONS:
        raise RecordError(f"{len(edges)} sampling edges, expected {CONVERSIONS}")
    reads = edges + READ_DELAY
    if reads[-1] > time[-1]:
        raise RecordError("the record ends before the last read")

    def at(name):
        return np.interp(reads, time, record[name])

    vtop, vcs, vin, vcmp = at("vtop"), at("vcs"), at("vin_src"), at("vcmp_src")
    figures = {}
    for label, index, level in PEDESTAL_READS:
        if abs(vin[index] - level) > LEVEL_TOLERANCE:
            raise RecordError(f"input {vin[index]:.4f} V at the {label} read, expected {level} V")
        figures[f"pedestal_{label}_lsb"] = pedestal_lsb(vtop[index], vcs[index], vin[index], vcmp[index])
    figures["pedestal_worst_lsb"] = max(abs(figures[f"pedestal_{label}_lsb"]) for label, _, _ in PEDESTAL_READS)

    sampled = (vtop - vcs)[SINE_FIRST:SINE_FIRST + SINE_SAMPLES]
    figures["sfdr_db"] = sfdr_db(sampled, SINE_BIN)

    figures["vgs_max_v"], worst_gs = worst_magnitude(record, "gs_")
    figures["vgd_max_v"], worst_gd = worst_magnitude(record, "gd_")
    figures["stress_over_vdd_v"] = max(figures["vgs_max_v"], figures["vgd_max_v"]) - vdd
    return figures, (worst_gs, worst_gd)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "sampled.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("sampled_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        figures, devices = measure(load_record(path), vdd)
    except RecordError as error:
        print(f"sampled_post: {error}", file=sys.stderr)
        return 1
    print("worst gate-source at %s, gate-drain at %s" % devices, file=sys.stderr)
    for name in ("sfdr_db", "pedestal_low_lsb", "pedestal_mid_lsb", "pedestal_high_lsb",
                 "pedestal_worst_lsb", "vgs_max_v", "vgd_max_v", "stress_over_vdd_v"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
