#!/usr/bin/env python3
"""Drive bench/convert.sp: the convert and energy benches of the whole converter.

d_cosim loads the sequencer once per ngspice process, so every transient here is a
process of its own: convert runs five of the seven boundary inputs once to place them and
the other two on their levels, then the ten inputs once, or twice where an input still lies
off its level, and energy runs the ten normally and with FORCE_HIGH in two transients side by side.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import heastep_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "heastep_sequencer_cosim.vvp"
DECK = ROOT / "bench" / "convert.sp"
CELLS = ("heastep_core.spice", "heastep_steering.spice", "heastep_sequencer_cosim.spice")
DELAY_TABLE = ROOT / "flow" / "heastep_sequencer" / "clock_to_output.txt"

LSB_SPEC = 0.8 / 256
LSB_DESIGN = 0.83 / 256

# the ten inputs: levels of steps 1 to 5 plus 0.3 LSB, ends 2.3 LSB inside the specified range, one mid input.
# The boundary inputs come first, in the order of the placement run, so that each follows the same
# conversion in both runs: a level moves with the conversion before it (step 1's, after the low end
# against after VCMP, by 0.13 LSB at ss_cold and 0.43 LSB at ss_cold and 120 MHz on commit 189c693).
INPUTS = (
    ("step1", "level", 0, 1),
    ("step2", "level", 62, 2),
    ("step3", "level", -30, 3),
    ("step4_high", "level", 110, 4),
    ("step4_low", "level", -46, 4),
    ("step5_high", "level", 38, 5),
    ("step5_low", "level", -86, 5),
    ("low_end", "volts", 0.25 + 2.3 * LSB_SPEC, 0),
    ("mid", "lsb", 17.4, 0),
    ("high_end", "volts", 1.05 - 2.3 * LSB_SPEC, 0),
)
BOUNDARY_OFFSET = 0.3
PLACEMENT_LIMIT = 0.5
PLACEMENT_SLACK = 0.12
PLACEMENT_RUNS = 2
SCALE_PROBE = 2.0

# warm-up conversion 0 samples at edge 4; conversion c samples at edge 4 + 10c
FIRST_EDGE = 3

HALVES = [f"v(dh{k})" for k in range(1, 9)] + [f"v(dl{k})" for k in range(1, 9)] + ["v(held9)"]
COLUMNS = ["v(vin_src)", "v(done)"] + [f"v(b{k})" for k in range(1, 10)] + [f"v(d{i})" for i in range(8)] + [
    "v(vdda)", "v(vrefp_src)", "q_vdda", "q_vdds", "q_vddd", "q_vrefp", "v(xcore.vtop)", "v(xcore.vcs)"] + HALVES

# the array's halves are read this long before the edge at which the sequencer registers them
HALVES_READ_LEAD = 20e-12


class BenchError(Exception):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vcmp", "fclk", "vdd", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff") from None
    env["delay"] = sequencer_delay(env["corner"])
    return env


def sequencer_delay(corner, table=DELAY_TABLE):
    """Clock-to-output delay of the routed sequencer at this corner, in seconds, for the d_cosim model."""
    try:
        lines = Path(table).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{table}: {error}") from None
    delays = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            delays[name] = float(value) * 1e-9
        except ValueError:
            raise BenchError(f"{table}: cannot read the line '{line}'") from None
    if corner not in delays:
        raise BenchError(f"{table} has no delay for the corner {corner}")
    if not 0 < delays[corner] < 5e-9:
        raise BenchError(f"{table}: {delays[corner]:g} s at {corner} is no clock-to-output delay")
    return delays[corner]


def input_volts(vcmp, lsb):
    volts = []
    for name, kind, value, step in INPUTS:
        if kind == "volts":
            volts.append(value)
        elif kind == "level":
            volts.append(vcmp + (value + BOUNDARY_OFFSET) * lsb)
        else:
            volts.append(vcmp + value * lsb)
    return volts


def edge(n, period):
    return (n + 0.5) * period


def pwl(points):
    return "\n".join(f"+ {time:.6e} {value:.6f}" for time, value in points)


def inputs_deck(vcmp, period, levels, force_from, stop, delay):
    """VIN, FORCE_HIGH, the sequencer's delay and the stop time of one run; levels[c] is the input of conversion c."""
    points = [(0.0, levels[0])]
    for conversion in range(1, len(levels)):
        change = (10 * conversion - 1.5) * period
        points += [(change, levels[conversion - 1]), (change + 100e-12, levels[conversion])]
    force = "0"
    if force_from is not None:
        start = edge(FIRST_EDGE + 10 * force_from, period) + 0.2 * period
        force = f"pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {{vdd}})"
    return "\n".join([
        f"vvin vin_src 0 pwl(\n{pwl(points)}\n+ )",
        f"vforce force 0 {force}",
        f".param seqdelay={delay:.6e}",
        f".param tstop={stop:.6e}",
        ".csparam tstop={tstop}",
    ]) + "\n"


def run(folder, env, inputs):
    """One ngspice process on the deck with this run's inputs; returns its table."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / VVP.name
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing: build it with make rtl")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    (folder / "inputs.spice").write_text(inputs)
    body = DECK.read_text().split("\n", 1)[1]
    includes = [env["header"], env["netlist"], *(str(ROOT / "spice" / name) for name in CELLS), "inputs.spice"]
    deck = DECK.read_text().split("\n", 1)[0] + "\n" + "".join(f'.include "{path}"\n' for path in includes) + body
    (folder / "run.sp").write_text(deck)
    ngspice(folder)
    return measure.read_table(folder / "convert.dat", COLUMNS)


def ngspice(folder):
    """ngspice in batch mode on folder/run.sp; returns its log, and fails on any error it printed."""
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(
        r"^\s*(error|fatal)\b|timestep too small|mismatched|interrupted due to error|aborted|failed", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice in {folder}: " + "; ".join(bad[:3] or [f"exit {done.returncode}"]))
    return log


def step_margin(table, period, conversion, step):
    """VTOP - VCS just before the strobe of a step: how far the input lies above that step's level."""
    when = (FIRST_EDGE + 1 + 10 * conversion + step) * period - 0.3e-9
    return measure.at(table["time"], table["v(xcore.vtop)"] - table["v(xcore.vcs)"], when)


def conversions(table, period):
    """Each reported conversion as (input volts, decisions, code D from the sequencer), in order of DONE."""
    time = table["time"]
    vdd = table["v(vdda)"][0]
    found = []
    for rise in measure.rising_edges(time, table["v(done)"], vdd / 2):
        middle = rise + period / 2
        bits = [int(measure.at(time, table[f"v(b{k})"], middle) > vdd / 2) for k in range(1, 10)]
        code = sum(int(measure.at(time, table[f"v(d{i})"], middle) > vdd / 2) << i for i in range(8))
        vin = measure.at(time, table["v(vin_src)"], rise - 9.5 * period)
        found.append((vin, bits, code))
    return found


def held_halves(table, period):
    """The array's state at the edge that ends step 9 of each reported conversion: (H halves, L halves, step 9's bit).

    That edge is the last rising CLK edge before DONE rises, since the sequencer's delay is under a period.
    """
    time = table["time"]
    vdd = table["v(vdda)"][0]
    found = []
    for rise in measure.rising_edges(time, table["v(done)"], vdd / 2):
        read = (math.floor(rise / period - 0.5) + 0.5) * period - HALVES_READ_LEAD

        def bit(name):
            return int(measure.at(time, table[name], read) > vdd / 2)

        found.append(([bit(f"v(dh{k})") for k in range(1, 9)], [bit(f"v(dl{k})") for k in range(1, 9)], bit("v(held9)")))
    return found


def charge_power(table, start, stop):
    """Average power of each supply between two times, from the integrated source currents."""
    time = table["time"]
    vdd = table["v(vdda)"][0]
    volts = {"vdda": vdd, "vdds": vdd, "vddd": vdd, "vrefp": table["v(vrefp_src)"][0]}
    return {name: -volts[name] * (measure.at(time, table[f"q_{name}"], stop) - measure.at(time, table[f"q_{name}"], start)) / (stop - start)
            for name in volts}


def convert(env, folder):
    """Place each boundary input on its level as this corner's circuit draws it, then convert the ten inputs.

    At the strobe of step k, VTOP - VCS is how far the input lies above that step's level, scaled by the
    preamplifier's feedback onto the floating inputs. The placement run converts the step 1 input 2 LSB
    high to measure that scale, and then every boundary input at its design step, in the order of the
    next run. The next run moves each boundary input onto its level plus 0.3 LSB and measures where it
    lies. Where one still lies off, a last run corrects it with the scale seen between the two runs, and
    the bench fails when an input then lies more than 0.5 LSB away.
    """
    vcmp, period = float(env["vcmp"]), 1 / float(env["fclk"])
    count = len(INPUTS)
    stop = edge(FIRST_EDGE + 10 * (count + 1), period) + period

    volts = input_volts(vcmp, LSB_DESIGN)
    boundary = [conversion for conversion, entry in enumerate(INPUTS, start=1) if entry[1] == "level"]
    if boundary != list(range(1, len(boundary) + 1)):
        raise BenchError("the boundary inputs are not the first inputs")
    steps = {conversion: INPUTS[conversion - 1][3] for conversion in boundary}
    if steps[1] != 1:
        raise BenchError("the first boundary input is not the step 1 level")
    # the probe is conversion 1 of the placement run, boundary input c its conversion c + 1
    probe = volts[0] + SCALE_PROBE * LSB_DESIGN
    placement_stop = edge(FIRST_EDGE + 10 * (len(boundary) + 2), period) + period
    first = run(folder / "placement", env, inputs_deck(vcmp, period, [vcmp, probe] + [volts[c - 1] for c in boundary],
                                                          None, placement_stop, env["delay"]))
    read = conversions(first, period)
    if len(read) != len(boundary) + 1:
        raise BenchError(f"{len(read)} conversions reported DONE in the placement run, {len(boundary) + 1} expected")
    _, gain, _ = measure.code_errors([vin for vin, _, _ in read[1:]], [code for _, _, code in read[1:]])
    lsb = 1 / gain
    if not 0.8 * LSB_DESIGN < lsb < 1.2 * LSB_DESIGN:
        raise BenchError(f"converter step {lsb * 1e3:.4f} mV is far from its design value")
    scale = ((step_margin(first, period, 1, 1) - step_margin(first, period, 2, 1)) / (read[0][0] - read[1][0]))
    if not 0.5 < scale < 1.2:
        raise BenchError(f"VTOP - VCS moves {scale:.3f} V/V with the input at the strobe")
    placed = {conversion: read[conversion] for conversion in boundary}
    margins = {conversion: step_margin(first, period, conversion + 1, steps[conversion]) for conversion in boundary}
    for conversion in boundary:
        volts[conversion - 1] = placed[conversion][0]
    scales = dict.fromkeys(boundary, scale)

    runs = 0
    while True:
        runs += 1
        for conversion in boundary:
            volts[conversion - 1] += BOUNDARY_OFFSET * lsb - margins[conversion] / scales[conversion]
        table = run(folder / f"inputs{runs}", env, inputs_deck(vcmp, period, [vcmp] + volts, None, stop, env["delay"]))
        results = conversions(table, period)
        if len(results) != count:
            raise BenchError(f"{len(results)} conversions reported DONE, {count} expected")
        moved = {conversion: step_margin(table, period, conversion, steps[conversion]) for conversion in boundary}
        distances = {conversion: moved[conversion] / scales[conversion] / lsb for conversion in boundary}
        if runs == PLACEMENT_RUNS or all(abs(d - BOUNDARY_OFFSET) <= PLACEMENT_SLACK for d in distances.values()):
            break
        for conversion in boundary:
            shift = results[conversion - 1][0] - placed[conversion][0]
            if abs(shift) > 0.05 * lsb:
                scales[conversion] = (moved[conversion] - margins[conversion]) / shift
                if not 0.5 < scales[conversion] < 1.2:
                    raise BenchError(f"input {INPUTS[conversion - 1][0]}: VTOP - VCS at the strobe of step "
                                     f"{steps[conversion]} moves {scales[conversion]:.3f} V/V with the input")
            placed[conversion] = results[conversion - 1]
            margins[conversion] = moved[conversion]
            volts[conversion - 1] = results[conversion - 1][0]

    report = {"lsb_mv": lsb * 1e3, "strobe_scale": scale, "placement_runs": runs}
    for conversion in boundary:
        name, step = INPUTS[conversion - 1][0], steps[conversion]
        report[f"margin_{name}_lsb"] = distances[conversion]
        if abs(distances[conversion]) > PLACEMENT_LIMIT:
            raise BenchError(f"input {name} lies {distances[conversion]:.2f} LSB from the level of step {step}")
    codes = [code for _, _, code in results]
    errors, gain, offset = measure.code_errors([vin for vin, _, _ in results], codes)
    for (name, _, _, _), code, error in zip(INPUTS, codes, errors):
        report[f"code_{name}"] = code
        report[f"error_{name}"] = int(error)
    report["code_error_lsb"] = int(errors.max())
    report["corrections"] = measure.corrections([bits for _, bits, _ in results])
    # the sequencer's D against the array's halves read at the same edge: any difference is a fault
    # of the adder or of the d_cosim wiring, and no code of this run can then be trusted
    halves = held_halves(table, period)
    if len(halves) != count:
        raise BenchError(f"the array's halves were read for {len(halves)} conversions, {count} expected")
    report["code_mismatches"] = sum(code != measure.decode_halves(high, low, last)
                                    for (_, _, code), (high, low, last) in zip(results, halves))
    report["steps_both_halves"] = sum(h and l for high, low, _ in halves for h, l in zip(high, low))
    report["steps_neither_half"] = sum(not h and not l for high, low, _ in halves for h, l in zip(high, low))
    if report["code_mismatches"]:
        raise BenchError(f"the sequencer's code differs from the array's halves in "
                         f"{report['code_mismatches']} of {count} conversions")
    report["range_v"] = 256 / gain

    power = charge_power(table, edge(FIRST_EDGE + 10, period), edge(FIRST_EDGE + 10 * (count + 1), period))
    for name, value in power.items():
        report[f"power_{name}_uw"] = value * 1e6
    report["power_uw"] = sum(power.values()) * 1e6
    return report


def energy(env, folder):
    """Comparator energy a conversion over the ten inputs, normally and with FORCE_HIGH from the start.

    The two runs are independent transients, each with its own warm-up conversion, and run side by side.
    """
    vcmp, period = float(env["vcmp"]), 1 / float(env["fclk"])
    levels = input_volts(vcmp, LSB_DESIGN)
    count = len(levels)
    stop = edge(FIRST_EDGE + 10 * (count + 1), period) + period
    runs = {"normal": None, "force_high": 0}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        started = {name: pool.submit(run, folder / name, env, inputs_deck(vcmp, period, [vcmp] + levels, force_from, stop,
                                                                          env["delay"]))
                   for name, force_from in runs.items()}
    # each result is read after both have ended, so a failed run raises its own error here
    tables = {name: future.result() for name, future in started.items()}

    report = {}
    start, end = edge(FIRST_EDGE + 10, period), edge(FIRST_EDGE + 10 * (count + 1), period)
    for name, table in tables.items():
        if len(conversions(table, period)) != count:
            raise BenchError(f"the {name} energy run did not report every conversion")
        time, vdd = table["time"], table["v(vdda)"][0]
        total = -vdd * (measure.at(time, table["q_vdda"], end) - measure.at(time, table["q_vdda"], start)) / count
        if total <= 0:
            raise BenchError(f"comparator energy of the {name} run is not positive")
        report[f"energy_{name}_pj"] = total * 1e12
    report["energy_ratio"] = report["energy_normal_pj"] / report["energy_force_high_pj"]
    return report


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("convert", "energy"):
        print("usage: convert_bench.py convert|energy", file=sys.stderr)
        return 2
    try:
        env = environment()
        report = (convert if sys.argv[1] == "convert" else energy)(env, Path(env["dir"]))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
