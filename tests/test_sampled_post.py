import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sampled_post.py"
CASES = ROOT / "tests" / "cases" / "sampled"
sys.path.insert(0, str(ROOT / "scripts"))
import sampled_post as post  # noqa: E402

TCLK = 10e-9
LSB = 3.125e-3
VCMP = 0.65
DEVICE_COLUMNS = ("gs_in_switch", "gd_in_switch", "gs_cmp_switch", "gd_cmp_switch")


def sine(n, amplitude=0.4, harmonic=0.0):
    phase = 2 * np.pi * 31 * np.asarray(n) / 64
    return amplitude * np.sin(phase) + harmonic * np.sin(2 * phase + 0.3)


def write_record(path, pedestal=(0.0, 0.0, 0.0), harmonic=0.0, peaks=None, vcs=0.64):
    # 69 conversions sampling at (10k + 2) tclk, with held top plates between edges
    levels = [0.25, 0.25, 0.65, 1.05, 0.65] + [VCMP + v for v in sine(range(64), harmonic=harmonic)]
    offsets = [0.0, *pedestal, 0.0] + [0.0] * 64
    edges = [(10 * k + 2) * TCLK for k in range(69)]
    time = [0.0]
    for edge in edges:
        time += [edge - 5.05e-9, edge - 4.95e-9, edge - 0.05e-9, edge + 0.05e-9, edge + 3e-9, edge + 7e-9]
    time.append(edges[-1] + 8 * TCLK)
    time = np.array(time)
    edges = np.array(edges)
    held = np.array(levels) - VCMP + vcs + np.array(offsets)
    last = np.searchsorted(edges, time, side="left") - 1
    tracking = np.searchsorted(edges, time, side="left")
    inside = (tracking < len(edges)) & (time > edges[np.minimum(tracking, 68)] - 5e-9)
    vtop = np.where(last >= 0, held[np.maximum(last, 0)], held[0])
    vtop[inside] = np.array(levels)[tracking[inside]]
    track = np.where(inside, 1.2, 0.0)
    # the input moves on halfway between sampling edges
    vin = np.array(levels)[np.minimum(np.searchsorted(edges + 50e-9, time, side="left"), 68)]
    columns = {"time": time, "track": track, "vtop": vtop, "vcs": np.full_like(time, vcs),
               "vin_src": vin, "vcmp_src": np.full_like(time, VCMP)}
    for name in DEVICE_COLUMNS:
        columns[name] = np.full_like(time, 0.5)
    for name, value in (peaks or {}).items():
        columns[name][len(time) // 2] = value
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), header=" ".join(names), comments="")
    return path


def run(path, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(path.parent))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_sfdr_of_known_harmonic():
    samples = sine(range(64), harmonic=0.4e-3) + 0.3
    assert post.sfdr_db(samples, 31) == pytest.approx(60.0, abs=0.1)
    assert post.sfdr_db(sine(range(64), harmonic=0.4e-2), 31) == pytest.approx(40.0, abs=0.1)


def test_whole_record(tmp_path):
    path = write_record(tmp_path / "sampled.dat", pedestal=(1.0 * LSB, -0.5 * LSB, 0.25 * LSB),
                        harmonic=0.4e-3, peaks={"gs_in_switch": 1.10, "gd_cmp_switch": -1.15})
    code, figures = run(path)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["pedestal_low_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pedestal_mid_lsb"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["pedestal_high_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert figures["pedestal_worst_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vgs_max_v"] == pytest.approx(1.10, abs=1e-6)
    assert figures["vgd_max_v"] == pytest.approx(1.15, abs=1e-6)
    assert figures["stress_over_vdd_v"] == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("vdd, over", [("1.08", 0.07), ("1.32", -0.17)])
def test_stress_against_the_corner_supply(tmp_path, vdd, over):
    path = write_record(tmp_path / "sampled.dat", peaks={"gd_in_switch": 1.15, "gs_cmp_switch": -1.05})
    code, figures = run(path, vdd)
    assert code == 0
    assert figures["stress_over_vdd_v"] == pytest.approx(over, abs=1e-6)


@pytest.mark.parametrize("vdd", [None, "high"])
def test_missing_supply_fails(tmp_path, vdd):
    code, figures = run(write_record(tmp_path / "sampled.dat"), vdd)
    assert code != 0 and not figures


def test_pedestal_sign_and_scale():
    assert post.pedestal_lsb(0.5 + LSB, 0.6, 0.55, 0.65) == pytest.approx(1.0)
    assert post.pedestal_lsb(0.5 - 2 * LSB, 0.6, 0.55, 0.65) == pytest.approx(-2.0)


def test_worst_in_both_orders():
    for first, second in ((0.9, 1.2), (1.2, 0.9)):
        record = {"gs_a": np.array([0.0, first]), "gs_b": np.array([-second, 0.1]), "gd_a": np.zeros(2)}
        assert post.worst_magnitude(record, "gs_")[0] == pytest.approx(max(first, second))


@pytest.mark.parametrize("pedestal, worst", [((0.2, -1.7, 0.9), 1.7), ((1.4, 0.3, -0.6), 1.4), ((0.1, 0.2, -1.9), 1.9)])
def test_worst_pedestal_in_any_order(tmp_path, pedestal, worst):
    path = write_record(tmp_path / "sampled.dat", pedestal=tuple(p * LSB for p in pedestal))
    code, figures = run(path)
    assert code == 0
    assert figures["pedestal_worst_lsb"] == pytest.approx(worst, abs=1e-3)


def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path / "sampled.dat")
    assert code != 0 and not figures


@pytest.mark.parametrize("case", ["garbled.dat", "short_columns.dat", "no_vtop.dat"])
def test_garbled_record_fails(tmp_path, case):
    (tmp_path / "sampled.dat").write_text((CASES / case).read_text())
    code, figures = run(tmp_path / "sampled.dat")
    assert code != 0 and not figures


def test_missing_edge_fails(tmp_path):
    path = write_record(tmp_path / "sampled.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    code, figures = run(path)
    assert code != 0 and not figures
