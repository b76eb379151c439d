#!/usr/bin/env python3
"""Datasheet plots: the model's spectrum and linearity at its worst corner, and the comparator energy
per phase of the energy bench. Usage: plots.py MODEL_FOLDER ENERGY_RUN OUT_FOLDER, where MODEL_FOLDER
holds the model bench's corner folders (spec/model of a signoff run) and ENERGY_RUN is the energy
bench's folder at tt (spec/energy/tt, with its normal and force_high runs). The PNGs it writes are
generated files."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import heastep_measure as measure  # noqa: E402
import heastep_model as model  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RAMP_POINTS_PER_CODE = 64
FIGURE_SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def worst_corner(folder):
    """Corner, parameters and seed of the lowest model SNDR, recomputed from each corner's parameter file."""
    found = []
    for corner in CORNERS:
        path = folder / corner / "parameters.json"
        try:
            params = model.load_parameters(path)
        except model.ModelError as error:
            raise PlotError(str(error)) from error
        for seed in model_bench.MODEL_SEEDS:
            sndr = model.sine_test(params, model_bench.SINE_SAMPLES, model_bench.SINE_FREQUENCY,
                                   model_bench.SINE_AMPLITUDE, seed)[0]
            found.append((sndr, corner, seed, params))
    return min(found, key=lambda entry: entry[0])


def spectrum_plot(params, corner, seed, target):
    sndr, sfdr, codes, cycles = model.sine_test(params, model_bench.SINE_SAMPLES, model_bench.SINE_FREQUENCY,
                                               model_bench.SINE_AMPLITUDE, seed)
    samples = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-20) / power[cycles])
    frequency = np.arange(power.size) * params["fclk_hz"] / 10 / samples / 1e6
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"model output, {corner}, {cycles / samples * params['fclk_hz'] / 10 / 1e6:.4f} MHz full scale, "
                   f"{samples} samples\nSNDR {sndr:.2f} dB, SFDR {sfdr:.1f} dB, capacitor and noise seed {seed}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def linearity(params, seed):
    """DNL and INL in LSB of the model without noise, from a fine ramp, against the end-point line."""
    rng = np.random.default_rng(seed)
    moves = model.capacitor_moves(params, rng)
    unit = params["unit_v"]
    vin = params["vcmp_v"] + np.arange(-130 * RAMP_POINTS_PER_CODE, 130 * RAMP_POINTS_PER_CODE) * unit / RAMP_POINTS_PER_CODE
    codes = model.convert(vin, 0.0, params, moves, noise=False)
    if codes.min() != 0 or codes.max() != 255:
        raise PlotError("the ramp does not reach both ends of the code range")
    transitions = np.array([vin[np.argmax(codes >= code)] for code in range(1, 256)])
    widths = np.diff(transitions)
    step = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    dnl = widths / step - 1
    inl = (transitions - transitions[0]) / step - np.arange(len(transitions))
    return dnl, inl


def linearity_plot(params, corner, seed, target):
    dnl, inl = linearity(params, seed)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 4.8), sharex=True)
    upper.plot(np.arange(1, 255), dnl, linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, 256), inl, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model linearity without noise, {corner}, capacitor seed {seed}\n"
                    f"DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB", fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def step_energy(folder):
    """Comparator energy of each phase (tracking, then steps 1 to 9) in the normal and FORCE_HIGH runs, pJ."""
    period = 10e-9
    count = 10
    result = {}
    for name in ("normal", "force_high"):
        table = measure.read_table(folder / name / "convert.dat", ["v(vdda)", "q_vdda"])
        time, vdd = table["time"], table["v(vdda)"][0]
        energy = np.zeros(10)
        for conversion in range(1, 1 + count):
            for phase in range(10):
                start = (3 + 10 * conversion + phase + 0.5) * period
                charge = measure.at(time, table["q_vdda"], start + period) - measure.at(time, table["q_vdda"], start)
                energy[phase] += -vdd * charge / count
        result[name] = energy * 1e12
    return result


def energy_plot(folder, target):
    energy = step_energy(folder)
    phases = np.arange(10)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.4
    axes.bar(phases - width / 2, energy["normal"], width, label=f"normal, {energy['normal'].sum():.2f} pJ a conversion")
    axes.bar(phases + width / 2, energy["force_high"], width,
             label=f"FORCE_HIGH, {energy['force_high'].sum():.2f} pJ a conversion")
    axes.set_xticks(phases, ["track"] + [str(k) for k in range(1, 10)])
    axes.set_xlabel("phase (step)")
    axes.set_ylabel("VDDA energy (pJ)")
    axes.set_title("comparator energy per phase at tt, mean of the ten DC inputs\n(transistors, extracted comparator)",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: plots.py MODEL_FOLDER ENERGY_RUN OUT_FOLDER", file=sys.stderr)
        return 2
    models, energy, out = (Path(arg) for arg in argv[1:])
    try:
        sndr, corner, seed, params = worst_corner(models)
        spectrum_plot(params, corner, seed, out / "heastep_model_spectrum.png")
        linearity_plot(params, corner, seed, out / "heastep_model_linearity.png")
        energy_plot(energy, out / "heastep_step_energy.png")
    except (PlotError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst model corner {corner}, seed {seed}, SNDR {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
