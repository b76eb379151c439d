#!/usr/bin/env python3
"""Convert the ten inputs with the comparator mismatch of chosen offset-bench samples.

The offset bench and the converter's core both instantiate the comparator first, so a
seed draws the same comparator in both. For each seed this reads the header that signoff
wrote for that offset sample, and the cells and the ngspice start-up file of a nominal
convert run at the same corner, and runs scripts/convert_bench.py with them.
"""

import os
import subprocess
import sys
from pathlib import Path

from convert_bench import BOUNDARY_OFFSET, INPUTS

ROOT = Path(__file__).resolve().parent.parent


class SweepError(Exception):
    pass


def offset_samples(runs, corner):
    """Offset step and high-gain offset printed by every sample of the offset bench at a corner."""
    samples = {}
    for log in sorted(runs.glob(f"{corner}_sample_*/run.log")):
        seed = int(log.parent.name.rsplit("_", 1)[1])
        figures = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() in ("offset_step_lsb", "offset_high_lsb"):
                figures[name.strip()] = float(value)
        if len(figures) != 2:
            raise SweepError(f"{log}: no offset figures")
        samples[seed] = figures
    if not samples:
        raise SweepError(f"{runs}: no offset samples at {corner}")
    return samples


def straddles(sample):
    """Whether the high-gain and low-gain thresholds lie on either side of a boundary input.

    The convert bench places each boundary input about BOUNDARY_OFFSET above its level, and the
    low-gain threshold is the high-gain one plus the offset step. Only an input between the
    two makes a low-gain decision leave the final code's path, which the later steps correct.
    """
    high = sample["offset_high_lsb"]
    low = high + sample["offset_step_lsb"]
    return min(high, low) < BOUNDARY_OFFSET < max(high, low)


def chosen_seeds(samples, named, largest, straddling=0):
    """The named seeds, the seeds of the largest offset steps by magnitude, then the first
    seeds whose thresholds straddle the boundary inputs."""
    missing = [seed for seed in named if seed not in samples]
    if missing:
        raise SweepError(f"no offset sample of seed {', '.join(map(str, missing))}")
    ranked = sorted(samples, key=lambda seed: -abs(samples[seed]["offset_step_lsb"]))
    seeds = list(named)
    for seed in ranked:
        if len(seeds) >= len(named) + largest:
            break
        if seed not in seeds:
            seeds.append(seed)
    if straddling:
        seeds += [seed for seed in sorted(samples) if seed not in seeds and straddles(samples[seed])][:straddling]
    return seeds


def header(run_deck):
    """The lines that signoff put ahead of the deck's own: models, seed, temperature, parameters."""
    lines = []
    for line in Path(run_deck).read_text().splitlines()[1:]:
        if line.startswith(".include") and "sg13g2_stdcell" not in line and "bondpad" not in line:
            break
        lines.append(line)
    if not any(line.startswith(".option seed=") for line in lines):
        raise SweepError(f"{run_deck}: no seed in its header")
    return "* mismatch sample\n" + "\n".join(lines) + "\n"


def codes(figures):
    """The codes of the convert bench's ten inputs, in its order."""
    missing = [name for name, _, _, _ in INPUTS if f"code_{name}" not in figures]
    if missing:
        raise SweepError(f"no code of {', '.join(missing)}")
    return " ".join(figures[f"code_{name}"] for name, _, _, _ in INPUTS)


def seed_report(seed, sample, returncode, stdout, stderr):
    """The lines printed for one seed's conversion, and whether it gave every figure."""
    lines = [f"seed {seed}: offset_step_lsb = {sample['offset_step_lsb']:.4f}, "
             f"offset_high_lsb = {sample['offset_high_lsb']:.4f}"
             + (", straddles the boundary inputs" if straddles(sample) else "")]
    if returncode != 0:
        return lines + [f"  convert failed: {stderr.strip()}"], False
    figures = dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)
    try:
        lines += [f"  code_error_lsb = {figures['code_error_lsb']}, corrections = {figures['corrections']}, "
                  f"range_v = {figures['range_v']}", f"  codes {codes(figures)}"]
    except (KeyError, SweepError) as error:
        return lines + [f"  convert gave no figure: {error}"], False
    return lines, True


def main(argv):
    if len(argv) != 7:
        print("usage: mismatch_convert.py OFFSET_RUNS CONVERT_RUN CORNER NAMED_SEEDS LARGEST STRADDLING",
              file=sys.stderr)
        return 2
    offset_runs, convert_run, corner = Path(argv[1]).resolve(), Path(argv[2]).resolve(), argv[3]
    named = [int(seed) for seed in argv[4].split(",") if seed]
    largest, straddling = int(argv[5]), int(argv[6])
    try:
        samples = offset_samples(offset_runs, corner)
        cells = (convert_run / "cells.spice").resolve()
        nominal = (convert_run / "header.spice").resolve()
        startup = convert_run.parents[2] / "spice"
        if not cells.exists() or not nominal.exists() or not (startup / ".spiceinit").exists():
            raise SweepError(f"{convert_run}: no cells.spice, header.spice or start-up file from a nominal convert run")
        params = {line.split()[1].split("=")[0]: line.split("=", 1)[1]
                  for line in nominal.read_text().splitlines() if line.startswith(".param")}
        # every seed's header is written before any conversion starts, so that a missing
        # offset run stops the sweep with no conversion left running
        envs = {}
        for seed in chosen_seeds(samples, named, largest, straddling):
            folder = ROOT / "build" / "mismatch" / f"{corner}_seed_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = offset_runs / f"{corner}_sample_{seed}" / "run.sp"
            if not deck.exists():
                raise SweepError(f"no run of offset sample {seed} at {corner}")
            (folder / "header.spice").write_text(header(deck))
            envs[seed] = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                              SIGNOFF_NETLIST=str(cells), SIGNOFF_VCMP=params["vcmp"], SIGNOFF_FCLK=params["fclk"],
                              SIGNOFF_VDD=params["vdd"], SIGNOFF_CORNER=corner, SIGNOFF_SEED=str(seed),
                              SPICE_USERINIT_DIR=str(startup), PDK="ihp-sg13g2")
        runs = {seed: subprocess.Popen([sys.executable, str(ROOT / "scripts" / "convert_bench.py"), "convert"],
                                       env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT)
                for seed, env in envs.items()}

        failed = 0
        for seed, process in runs.items():
            stdout, stderr = process.communicate()
            (ROOT / "build" / "mismatch" / f"{corner}_seed_{seed}" / "convert.log").write_text(stdout + stderr)
            lines, ok = seed_report(seed, samples[seed], process.returncode, stdout, stderr)
            print("\n".join(lines))
            failed += not ok
    except (SweepError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
