#!/usr/bin/env python3
"""Command bench logic: the sequencer's Icarus testbenches, with their checks and failures summed."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/heastep_sequencer.sv",)
CASES = "tests/cases/logic"
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


class Bench:
    def __init__(self, name, source, summary, marker, from_counts):
        self.name = name
        self.source = source
        self.summary = re.compile(summary)
        self.marker = re.compile(marker)
        self.from_counts = from_counts


BENCHES = (
    Bench("model", "tests/rtl/tb_heastep_model.sv",
          r"^tb_heastep_model: (\d+) checks, (\d+) failures$", r"\bchecks\b.*\bfailures\b",
          lambda checks, failures: (checks, failures)),
    Bench("sequencer", "tests/rtl/tb_heastep_sequencer.sv",
          r"^(\d+) passed, (\d+) failed$", r"\bpassed\b.*\bfailed\b",
          lambda passed, failed: (passed + failed, failed)),
)


def bench_named(name):
    for bench in BENCHES:
        if bench.name == name:
            return bench
    raise KeyError(name)


def parse(bench, text, returncode=0):
    """Checks and failures of one run, from its summary line and its FAIL lines."""
    lines = text.splitlines()
    found = [bench.summary.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) > 1:
        raise BenchError(f"{bench.name}: {len(found)} summary lines")
    if not found:
        garbled = [line for line in lines if bench.marker.search(line)]
        if garbled:
            raise BenchError(f"{bench.name}: garbled summary line: {garbled[-1].strip()}")
        raise BenchError(f"{bench.name}: no summary line (exit code {returncode})")

    checks, failures = bench.from_counts(int(found[0].group(1)), int(found[0].group(2)))
    printed = sum(1 for line in lines if line.startswith("FAIL"))
    if printed != failures:
        raise BenchError(f"{bench.name}: {printed} failures printed, the summary counts {failures}")
    if checks == 0:
        raise BenchError(f"{bench.name}: the testbench checked nothing")
    if returncode != 0 and failures == 0:
        raise BenchError(f"{bench.name}: vvp exited with {returncode} and no failure counted")
    return checks, failures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(bench, folder, iverilog, vvp):
    binary = folder / f"tb_{bench.name}.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(binary), *RTL, bench.source],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([vvp, "-n", str(binary), f"+cases={CASES}"], cwd=ROOT, capture_output=True, text=True)
    (folder / f"tb_{bench.name}.log").write_text(ran.stdout + ran.stderr)
    checks, failures = parse(bench, ran.stdout, ran.returncode)

    failed = [line for line in ran.stdout.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{bench.name}: {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"{bench.name}: {len(failed) - SHOWN_FAILURES} more failures in {folder / f'tb_{bench.name}.log'}")
    return checks, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        folder.mkdir(parents=True, exist_ok=True)
        results = {bench.name: run(bench, folder, iverilog, vvp) for bench in BENCHES}
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (checks, failures) in results.items():
        print(f"checks_{name} = {checks}")
        print(f"failures_{name} = {failures}")
    print(f"checks = {sum(checks for checks, _ in results.values())}")
    print(f"failures = {sum(failures for _, failures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
