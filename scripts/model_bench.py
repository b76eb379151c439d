#!/usr/bin/env python3
"""Model bench: block runs at this corner give the behavioural model its parameters, the model
converts a full-scale sine, and a transistor search checks its 127/128 transition.

The six block runs are single-threaded ngspice processes and run three at a time. The search's
converter transients depend on each other's codes and run one after another.
"""

import itertools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import convert_bench  # noqa: E402
import heastep_measure as measure  # noqa: E402
import heastep_model as model  # noqa: E402
import sampled_post  # noqa: E402

BENCH_LSB = 3.125e-3
KIT_CAPACITOR_STATISTICS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"

# sine record: coherent near 4.84375 MHz, full scale 0.8 V, fixed seeds for noise and capacitor draws
SINE_FREQUENCY = 4.84375e6
SINE_AMPLITUDE = 0.4
SINE_SAMPLES = 16384
MODEL_SEEDS = tuple(range(1, 11))

# short sampler run
SAMPLER_CONVERSIONS = 21
SAMPLER_LEVELS = ((1, 0.25), (2, 0.65), (3, 1.05))
SAMPLER_SINE_FIRST = 5
SAMPLER_READ_DELAY = 5e-9

# transistor search around the model's transition, in the specification's LSB; a code more than 8
# from 127/128 is no reading near mid-scale. A transition beyond the span fails the 0.5 LSB row
# model_agreement wherever it lies, so the span ends one resolution step past the limit.
SEARCH_SPAN_LSB = 0.6
SEARCH_RESOLUTION_LSB = 0.1
SEARCH_FIRST_LSB = (-0.05, 0.05)
SEARCH_WIDENING_LSB = (0.15, 0.35, SEARCH_SPAN_LSB)
SEARCH_CODE_WINDOW = 8

# at most three simulations of this bench at once
BLOCK_PROCESSES = 3

DAC_LOAD_ESTIMATE = ("xint vtop 0 cparasitic c=200f\n", "xinc vcs 0 cparasitic c=200f\n")
DAC_REAL_LOAD = """vsa vdda 0 {vdd}
xcmp vtop vcs 0 0 0 one zero vdda 0 heastep_comparator
xoneload one_buf one vddd 0 sg13g2_buf_1
xzeroload zero_buf zero vddd 0 sg13g2_buf_1
"""


class BenchError(Exception):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vcmp", "fclk", "vdd", "temp", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff") from None
    try:
        env["delay"] = convert_bench.sequencer_delay(env["corner"])
    except convert_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return env


# block runs

def run_deck(deck, folder, env, *, edit=None):
    """One ngspice run of a deck with this corner's header and cells; returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / deck).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include\s+spice/", f".include {ROOT}/spice/", body, flags=re.M).replace("$ROOT", str(ROOT))
    if edit:
        body = edit(body)
    includes = "".join(f'.include "{path}"\n' for path in (env["header"], env["netlist"]))
    (folder / "run.sp").write_text(title + "\n" + includes + body)
    try:
        log = convert_bench.ngspice(folder)
    except convert_bench.BenchError as error:
        raise BenchError(f"{deck}: {error}") from None
    return printed_figures(log)


def printed_figures(log):
    figures = {}
    for line in log.split("\n"):
        found = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def preamp_noise(figures):
    """Input-referred rms noise of the low and high gain modes in volts, the preamplifier's and the latch's parts together."""
    totals = []
    for mode in ("low", "high"):
        preamp, latch, total = need(figures, [f"noise_preamp_{mode}_lsb", f"noise_latch_{mode}_lsb", f"noise_{mode}_lsb"], "preamp")
        if not (preamp > 0 and latch > 0) or not math.isclose(total, math.hypot(preamp, latch), rel_tol=1e-3):
            raise BenchError(f"preamp printed noise_{mode}_lsb = {total:g}, not the root-sum-square of "
                             f"its parts {preamp:g} and {latch:g}")
        totals.append(total * BENCH_LSB)
    return totals


def move_lead(figures, period):
    """Time from the array's slowest move, on a decision, to the next rising CLK edge.

    The decision bench times the move from CLK's falling edge, half a period before that edge, so
    the strobe's lag behind the falling edge is already part of t_move_ns.
    """
    move, lag = need(figures, ["t_move_ns", "t_strobe_lag_ns"], "decision")
    if not 0 < lag < move:
        raise BenchError(f"decision printed t_strobe_lag_ns = {lag:g} and t_move_ns = {move:g}, "
                         "where the strobe must follow CLK's falling edge and the move the strobe")
    lead = period / 2 - move * 1e-9
    if lead <= 0:
        raise BenchError(f"the array moves {move:.3f} ns after CLK's falling edge, past the next rising edge")
    return lead


def unit_sigma(netlist, statistics=KIT_CAPACITOR_STATISTICS):
    """Relative sigma of the DAC's unit capacitor from the kit's cap_cmim mismatch statistics."""
    try:
        kit = Path(statistics).read_text()
        cells = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(str(error)) from error
    rule = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+),\s*\(mm_ok != 1 \? 0 : 1\)\)'", kit)
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", kit)
    if not rule or not scale:
        raise BenchError(f"{statistics}: the cap_cmim mismatch rule is not in the form this bench reads")
    dac = re.search(r"^\.subckt heastep_cdac\b.*?^\.ends", cells, re.M | re.S | re.I)
    if not dac:
        raise BenchError(f"{netlist}: no heastep_cdac")
    # the schematic writes w before l, the extracted netlist l before w
    sizes = set()
    for line in re.findall(r"^x\S*\s.*\bcap_cmim\b.*$", dac.group(0), re.M | re.I):
        width, length = (re.search(rf"\b{key}=([0-9.]+)u", line) for key in ("w", "l"))
        sizes.add((width.group(1) if width else None, length.group(1) if length else None))
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise BenchError(f"{netlist}: the DAC's capacitors are not one unit size ({sorted(sizes, key=str)})")
    width, length = (float(value) for value in sizes.pop())
    return float(rule.group(1)) / math.sqrt(width * length)


def dac_settling(record_path, first, slot, period):
    """Time constant of the largest move (H_1), from its 10% and 1% residues."""
    table = measure.read_table(record_path, ["vd"])
    time, vd = table["time"], table["vd"]
    start, settled = first, first + slot / 2 - 0.1e-9
    before = measure.at(time, vd, start - 0.1e-9)
    after = measure.at(time, vd, settled)
    window = (time >= start) & (time <= settled)
    residue = np.abs(vd[window] - after) / abs(after - before)
    times = time[window]

    def last_above(share):
        above = np.nonzero(residue > share)[0]
        if above.size == 0 or above[-1] + 1 >= residue.size:
            raise BenchError(f"the DAC record does not resolve the {share:.0%} residue")
        i = above[-1]
        fraction = (residue[i] - share) / (residue[i] - residue[i + 1])
        return times[i] + fraction * (times[i + 1] - times[i])

    tau = (last_above(0.01) - last_above(0.1)) / math.log(10)
    if not 0 < tau < period:
        raise BenchError(f"DAC time constant {tau:g} s is not a settling")
    return tau


def sampler_fit(record_path, vcmp, fclk):
    """Pedestal residual (cubic in u = VIN - VCMP) and tracking delay (linear in u) from the short sampler run."""
    try:
        record = sampled_post.load_record(record_path)
    except sampled_post.RecordError as error:
        raise BenchError(str(error)) from error
    time = record["time"]
    edges = sampled_post.falling_edges(time, record["track"])
    if len(edges) != SAMPLER_CONVERSIONS:
        raise BenchError(f"{len(edges)} sampling edges in the sampler run, expected {SAMPLER_CONVERSIONS}")
    reads = edges + SAMPLER_READ_DELAY
    if reads[-1] > time[-1]:
        raise BenchError("the sampler record ends before its last read")
    vtop, vcs = np.interp(reads, time, record["vtop"]), np.interp(reads, time, record["vcs"])
    vin = np.interp(edges, time, record["vin_src"])
    step = 0.2e-9
    slope = (np.interp(edges + step, time, record["vin_src"]) - np.interp(edges - step, time, record["vin_src"])) / (2 * step)
    for index, level in SAMPLER_LEVELS:
        if abs(vin[index] - level) > 1e-3:
            raise BenchError(f"sampler input {vin[index]:.4f} V at a DC read, expected {level} V")
    used = [index for index, _ in SAMPLER_LEVELS] + list(range(SAMPLER_SINE_FIRST, SAMPLER_CONVERSIONS))
    u = vin[used] - vcmp
    error = (vtop - vcs)[used] - u
    s = slope[used]
    s[: len(SAMPLER_LEVELS)] = 0.0
    basis = np.column_stack([np.ones_like(u), u, u ** 2, u ** 3, -s, -s * u])
    solution, residual, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < basis.shape[1]:
        raise BenchError("the sampler reads do not determine the pedestal and tracking terms")
    fit_rms = float(np.sqrt(np.mean((basis @ solution - error) ** 2)))
    return list(solution[:4]), list(solution[4:]), fit_rms


def parameters(env, folder):
    fclk, vcmp = float(env["fclk"]), float(env["vcmp"])
    period = 1 / fclk

    def real_load(body):
        """The DAC deck with the comparator itself, idle as while the array samples, on VTOP and VCS.

        The deck's linear 200 fF estimates give a 15% top-plate parasitic, where the idle comparator
        gives the 9% that the converter's range shows, so the model takes its LSB from this run.
        """
        for line in DAC_LOAD_ESTIMATE:
            if line not in body:
                raise BenchError(f"bench/dac.sp has no line '{line.strip()}' to replace")
            body = body.replace(line, "")
        for anchor in ("xdut vtop vcs", "let vd = v(vtop) - v(vcs)\n"):
            if anchor not in body:
                raise BenchError(f"bench/dac.sp has no '{anchor.strip()}' to insert at")
        body = body.replace("xdut vtop vcs", DAC_REAL_LOAD + "xdut vtop vcs", 1)
        return body.replace("let vd = v(vtop) - v(vcs)\n",
                            "let vd = v(vtop) - v(vcs)\nset wr_singlescale\nset wr_vecnames\nwrdata dac_record.dat vd\n", 1)

    # longest first
    runs = {
        "sampler": ("bench/model_sampler.sp", None),
        "decision": ("bench/decision.sp", None),
        "offset": ("bench/offset.sp", None),
        "dac": ("bench/dac.sp", real_load),
        "preamp": ("bench/preamp.sp", None),
        "capacitance": ("bench/model_capacitance.sp", None),
    }
    with ThreadPoolExecutor(max_workers=BLOCK_PROCESSES) as pool:
        started = {name: pool.submit(run_deck, deck, folder / name, env, edit=edit) for name, (deck, edit) in runs.items()}
    # each result is read after all have ended, so a failed run raises its own error here
    figures = {name: future.result() for name, future in started.items()}

    preamp = figures["preamp"]
    gain_low, gain_high, bandwidth_low, bandwidth_high = need(preamp, [
        "gain_dc_low", "gain_dc_high", "bandwidth_low_mhz", "bandwidth_high_mhz"], "preamp")
    noise_low, noise_high = preamp_noise(preamp)

    offset = figures["offset"]
    offset_low, offset_high = need(offset, ["offset_low_lsb", "offset_high_lsb"], "offset")

    lead = move_lead(figures["decision"], period)

    dac = figures["dac"]
    unit_mv, = need(dac, ["unit_mv"], "dac")
    half_high = need(dac, [f"weight_h{k}" for k in range(1, 9)], "dac")
    half_low = need(dac, [f"weight_l{k}" for k in range(1, 9)], "dac")
    dac_text = (ROOT / "bench/dac.sp").read_text()
    first = float(re.search(r"^\.param tfirst=([0-9.]+)n", dac_text, re.M).group(1)) * 1e-9
    slot = float(re.search(r"^\.param tslot=([0-9.]+)n", dac_text, re.M).group(1)) * 1e-9
    dac_tau = dac_settling(folder / "dac" / "dac_record.dat", first, slot, period)

    capacitance = figures["capacitance"]
    c_top, c_cs = need(capacitance, ["c_top", "c_cs"], "model_capacitance")
    if not (c_top > 0 and c_cs > 0):
        raise BenchError("the array's capacitance is not positive")
    kelvin = float(env["temp"]) + 273.15

    pedestal, tracking, fit_rms = sampler_fit(folder / "sampler" / "model_sampler.dat", vcmp, fclk)

    params = {
        "fclk_hz": fclk,
        "vcmp_v": vcmp,
        "unit_v": unit_mv * 1e-3,
        "half_high": half_high,
        "half_low": half_low,
        "unit_sigma": unit_sigma(env["netlist"]),
        "offset_low_v": offset_low * BENCH_LSB,
        "offset_high_v": offset_high * BENCH_LSB,
        "noise_low_v": noise_low,
        "noise_high_v": noise_high,
        "preamp_tau_low_s": 1 / (2 * math.pi * bandwidth_low * 1e6),
        "preamp_tau_high_s": 1 / (2 * math.pi * bandwidth_high * 1e6),
        "dac_tau_s": dac_tau,
        "strobe_s": period / 2,
        "move_lead_s": lead,
        "pedestal_v": pedestal,
        "tracking_s": tracking,
        "ktc_v": math.sqrt(model.BOLTZMANN * kelvin * (1 / c_top + 1 / c_cs)),
    }
    notes = {"strobe_lag_ns": figures["decision"]["t_strobe_lag_ns"], "gain_dc_low": gain_low, "gain_dc_high": gain_high,
             "c_top_pf": c_top * 1e12, "c_cs_pf": c_cs * 1e12, "sampler_fit_rms_lsb": fit_rms / BENCH_LSB}
    return model.check_parameters(params), notes


# transistor search

class Unbracketed(BenchError):
    """Every input out to the end of the span reads the same side of 127/128."""

    def __init__(self, message, bound, conversions):
        super().__init__(message)
        self.bound, self.conversions = bound, conversions


def staircase(env, folder, inputs):
    """Codes of ascending inputs in one converter transient, after its warm-up conversion.

    The sequencer gives no DONE for the first conversion after EN rises, so every transient starts
    with one at VCMP. At tt, a warm-up at the convert bench's low_end input took 42 s of CPU against
    46 s at VCMP, gave the same codes after it, and moved VTOP - VCS of the next conversion by 87 uV
    (0.03 LSB). One at high_end changed the code of an input within 0.05 LSB of the transition.
    """
    vcmp, period = float(env["vcmp"]), 1 / float(env["fclk"])
    stop = convert_bench.edge(convert_bench.FIRST_EDGE + 10 * (len(inputs) + 1), period) + period
    deck = convert_bench.inputs_deck(vcmp, period, [vcmp] + list(inputs), None, stop, env["delay"])
    try:
        table = convert_bench.run(folder, env, deck)
        found = convert_bench.conversions(table, period)
    except (convert_bench.BenchError, measure.MeasureError) as error:
        raise BenchError(str(error)) from error
    if len(found) != len(inputs):
        raise BenchError(f"{len(found)} conversions reported DONE in {folder}, {len(inputs)} expected")
    for asked, (read, _, _) in zip(inputs, found):
        if abs(read - asked) > 1e-3 * BENCH_LSB:
            raise BenchError(f"the transient in {folder} converted {read:.6f} V where {asked:.6f} V was set")
    return [code for _, _, code in found]


def bracket(readings):
    """The highest input that read 127 or less and the lowest that read 128 or more, None where there is none."""
    volts = sorted(readings)
    codes = [readings[vin] for vin in volts]
    if any(not isinstance(code, (int, np.integer)) or abs(code - 127.5) > SEARCH_CODE_WINDOW for code in codes):
        raise BenchError(f"codes {codes} are not around 127/128")
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError(f"codes {codes} over inputs {[round(vin, 6) for vin in volts]} V are not monotonic")
    lower = max((vin for vin in volts if readings[vin] <= 127), default=None)
    upper = min((vin for vin in volts if readings[vin] >= 128), default=None)
    return lower, upper


def subdivision(lower, upper, resolution):
    """Fewest evenly spaced inputs that cut the gap into parts of resolution or less."""
    parts = math.ceil((upper - lower) / resolution * (1 - 1e-9))
    return [lower + (upper - lower) * k / parts for k in range(1, parts)]


def search(read, predicted, lsb):
    """127/128 transition within SEARCH_SPAN_LSB of predicted: (lower, upper, conversions).

    read converts ascending inputs in one transient and returns their codes. The first transient
    reads either side of predicted. Where both read the same side, the next widens out on that side
    to the end of the span, and a last one cuts the gap that is left into SEARCH_RESOLUTION_LSB.
    conversions counts every converted input and the warm-up of every transient.
    """
    resolution = SEARCH_RESOLUTION_LSB * lsb
    readings = {}
    conversions = 0

    def convert(inputs):
        nonlocal conversions
        inputs = sorted(inputs)
        codes = list(read(inputs))
        if len(codes) != len(inputs):
            raise BenchError(f"{len(codes)} codes for {len(inputs)} inputs")
        conversions += len(inputs) + 1
        readings.update(zip(inputs, codes))
        return bracket(readings)

    lower, upper = convert([predicted + offset * lsb for offset in SEARCH_FIRST_LSB])
    if lower is None or upper is None:
        side = 1 if upper is None else -1
        lower, upper = convert([predicted + side * offset * lsb for offset in SEARCH_WIDENING_LSB])
        if lower is None or upper is None:
            raise Unbracketed(f"the transistors' 127/128 transition lies {'above' if side > 0 else 'below'} "
                              f"the span of +-{SEARCH_SPAN_LSB:g} LSB around the model's",
                              least_distance(list(readings), list(readings.values()), predicted), conversions)
    inputs = subdivision(lower, upper, resolution)
    if inputs:
        lower, upper = convert(inputs)
    if upper - lower > resolution * (1 + 1e-9):
        raise BenchError(f"the readings left a gap of {(upper - lower) / lsb:.3f} LSB")
    return lower, upper, conversions


def least_distance(volts, codes, predicted):
    """Smallest distance from predicted to the transition that readings which never crossed it allow."""
    volts, codes = np.asarray(volts, dtype=float), np.asarray(codes)
    below, above = volts[codes <= 127], volts[codes >= 128]
    lower = below.max() if below.size else -np.inf
    upper = above.min() if above.size else np.inf
    if lower >= upper:
        raise BenchError("the readings show 128 below an input that read 127")
    if lower <= predicted <= upper:
        return 0.0
    return float(min(abs(predicted - lower), abs(predicted - upper)))


def show(report):
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        params, notes = parameters(env, folder)
        (folder / "parameters.json").write_text(json.dumps(params, indent=1) + "\n")
        model.load_parameters(folder / "parameters.json")

        results = [model.sine_test(params, SINE_SAMPLES, SINE_FREQUENCY, SINE_AMPLITUDE, seed) for seed in MODEL_SEEDS]
        sndr = [r[0] for r in results]
        worst = int(np.argmin(sndr))
        np.savetxt(folder / "model_codes.txt", results[worst][2], fmt="%d",
                   header=f"model codes, seed {MODEL_SEEDS[worst]}, fundamental in bin {results[worst][3]} of {SINE_SAMPLES}")

        predicted = model.midscale_transition(params)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report = {
        "sndr_db": min(sndr),
        "sndr_median_db": float(np.median(sndr)),
        "sfdr_db": results[worst][1],
        "enob": model.enob(min(sndr)),
        "midscale_model_lsb": (predicted - params["vcmp_v"]) / BENCH_LSB,
        "offset_low_lsb": params["offset_low_v"] / BENCH_LSB,
        "offset_high_lsb": params["offset_high_v"] / BENCH_LSB,
        "noise_low_lsb": params["noise_low_v"] / BENCH_LSB,
        "noise_high_lsb": params["noise_high_v"] / BENCH_LSB,
        "ktc_lsb": params["ktc_v"] / BENCH_LSB,
        "unit_sigma_pct": params["unit_sigma"] * 100,
        "dac_tau_ns": params["dac_tau_s"] * 1e9,
        "move_lead_ns": params["move_lead_s"] * 1e9,
        "preamp_tau_low_ns": params["preamp_tau_low_s"] * 1e9,
        "preamp_tau_high_ns": params["preamp_tau_high_s"] * 1e9,
        "pedestal_mid_lsb": params["pedestal_v"][0] / BENCH_LSB,
        "range_v": 256 * params["unit_v"],
        **notes,
    }
    show(report)

    rounds = itertools.count(1)
    try:
        lower, upper, conversions = search(lambda inputs: staircase(env, folder / "search" / f"transient{next(rounds)}", inputs),
                                           predicted, BENCH_LSB)
    except Unbracketed as outside:
        # A transition outside the span fails the row model_agreement with the least error that the
        # readings allow, at least SEARCH_SPAN_LSB, and not the bench: signoff takes no figure at all
        # from a bench that exits with an error, and the planted DAC fault must still fail model_sndr.
        print(f"note: {outside}; midscale_error_lsb is the least error that the readings allow", file=sys.stderr)
        show({"midscale_error_lsb": outside.bound / BENCH_LSB, "midscale_bracketed": 0, "midscale_conversions": outside.conversions})
        return 0
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    found = (lower + upper) / 2
    show({
        "midscale_error_lsb": abs(predicted - found) / BENCH_LSB,
        "midscale_transistor_lsb": (found - params["vcmp_v"]) / BENCH_LSB,
        "midscale_resolution_lsb": (upper - lower) / BENCH_LSB,
        "midscale_bracketed": 1,
        "midscale_conversions": conversions,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
