import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import convert_bench as bench  # noqa: E402
import heastep_measure as measure  # noqa: E402

PERIOD = 10e-9
VDD = 1.2
LSB = 3.21e-3


def clean_halves(bits):
    return bits[:8], [1 - bit for bit in bits[:8]], bits[8]


def conversion_table(bits_list, volts, step=0.1e-9, codes=None, halves=None):
    """A record as the deck writes it: DONE for each conversion after the warm-up, B and D held from DONE on,
    and the array's halves held through the conversion until just after the edge that ends step 9."""
    halves = halves or [clean_halves(bits) for bits in bits_list]
    codes = codes or [measure.decode_halves(*state) for state in halves]
    count = len(bits_list)
    stop = bench.edge(bench.FIRST_EDGE + 10 * (count + 1), PERIOD) + PERIOD
    time = np.arange(0, stop, step)
    table = {"time": time, "v(vdda)": np.full_like(time, VDD), "v(done)": np.zeros_like(time),
             "v(vin_src)": np.full_like(time, 0.65)}
    for k in range(1, 10):
        table[f"v(b{k})"] = np.zeros_like(time)
    for i in range(8):
        table[f"v(d{i})"] = np.zeros_like(time)
    for name in bench.HALVES:
        table[name] = np.zeros_like(time)
    for c, (bits, vin, code, state) in enumerate(zip(bits_list, volts, codes, halves), start=1):
        change = (10 * c - 1.5) * PERIOD
        table["v(vin_src)"][time >= change] = vin
        rise = bench.edge(bench.FIRST_EDGE + 10 * (c + 1), PERIOD) + 60e-12
        table["v(done)"][(time >= rise) & (time < rise + PERIOD)] = VDD
        for k, bit in enumerate(bits, start=1):
            table[f"v(b{k})"][time >= rise] = bit * VDD
        for i in range(8):
            table[f"v(d{i})"][time >= rise] = (code >> i & 1) * VDD
        read = rise - 60e-12
        held = (time > read - 5e-9) & (time < read + 0.3e-9)
        high, low, last = state
        for k in range(8):
            table[f"v(dh{k + 1})"][held] = high[k] * VDD
            table[f"v(dl{k + 1})"][held] = low[k] * VDD
        table["v(held9)"][held] = last * VDD
    return table


def test_input_levels_follow_the_measured_step():
    volts = bench.input_volts(0.65, LSB)
    named = {entry[0]: v for entry, v in zip(bench.INPUTS, volts)}
    assert named["step1"] == pytest.approx(0.65 + 0.3 * LSB)
    assert named["step2"] == pytest.approx(0.65 + 62.3 * LSB)
    assert named["step5_low"] == pytest.approx(0.65 - 85.7 * LSB)
    assert named["low_end"] == pytest.approx(0.25 + 2.3 * 0.8 / 256)
    assert named["high_end"] == pytest.approx(1.05 - 2.3 * 0.8 / 256)


def test_inputs_are_levels_of_their_steps():
    levels = {1: {0.0}}
    for step, weight in enumerate((124, 64, 32, 16), start=2):
        levels[step] = {level + sign * weight / 2 for level in levels[step - 1] for sign in (1, -1)}
    for name, kind, value, step in bench.INPUTS:
        if kind == "level":
            assert value in levels[step], name


def test_step_margin_reads_before_the_strobe_of_that_step():
    time = np.arange(0, 40 * PERIOD, 0.05e-9)
    conversion, step = 2, 4
    strobe = (bench.FIRST_EDGE + 1 + 10 * conversion + step) * PERIOD
    # the differential is 0.9 LSB before this strobe and moves 8 LSB after it
    diff = np.where(time < strobe, 0.9 * LSB, 0.9 * LSB - 8 * LSB)
    diff[time < strobe - PERIOD / 2] = 40 * LSB
    table = {"time": time, "v(xcore.vtop)": 0.65 + diff, "v(xcore.vcs)": np.full_like(time, 0.65)}
    assert bench.step_margin(table, PERIOD, conversion, step) == pytest.approx(0.9 * LSB)
    assert bench.step_margin(table, PERIOD, conversion, step + 1) == pytest.approx(-7.1 * LSB)


def test_conversions_read_bits_and_input_in_order():
    first = measure.search(40.3)
    second = measure.search(-86.7)
    table = conversion_table([first, second], [0.65 + 40.3 * LSB, 0.65 - 86.7 * LSB])
    found = bench.conversions(table, PERIOD)
    assert [bits for _, bits, _ in found] == [first, second]
    assert found[0][0] == pytest.approx(0.65 + 40.3 * LSB)
    assert found[1][0] == pytest.approx(0.65 - 86.7 * LSB)
    assert [code for _, _, code in found] == [168, 41]


def test_code_is_read_from_the_sequencer_not_summed_from_the_bits():
    bits = measure.search(40.3)
    table = conversion_table([bits, bits], [0.7, 0.7], codes=[168, 0b10000001])
    assert [code for _, _, code in bench.conversions(table, PERIOD)] == [168, 129]


def test_charge_power_sign_and_scale():
    time = np.arange(0, 200e-9, 1e-9)
    table = {"time": time, "v(vdda)": np.full_like(time, VDD), "v(vrefp_src)": np.full_like(time, 0.875)}
    # a source that delivers 10 uA has i = -10 uA, so its integrated charge falls
    table["q_vdda"] = -10e-6 * time
    table["q_vdds"] = -20e-6 * time
    table["q_vddd"] = np.zeros_like(time)
    table["q_vrefp"] = -4e-6 * time
    power = bench.charge_power(table, 50e-9, 150e-9)
    assert power["vdda"] == pytest.approx(12e-6)
    assert power["vdds"] == pytest.approx(24e-6)
    assert power["vddd"] == pytest.approx(0)
    assert power["vrefp"] == pytest.approx(3.5e-6)


def test_inputs_deck_changes_between_samples():
    text = bench.inputs_deck(0.65, PERIOD, [0.65, 0.3, 0.9], None, 1e-6, 0.4e-9)
    assert ".param seqdelay=4.000000e-10" in text.split("\n")
    times = [float(line.split()[1]) for line in text.split("\n") if line.startswith("+ ") and len(line.split()) == 3]
    for conversion in (1, 2):
        change = (10 * conversion - 1.5) * PERIOD
        assert change in [pytest.approx(t) for t in times]
        previous_sample = bench.edge(bench.FIRST_EDGE + 1 + 10 * (conversion - 1), PERIOD)
        track = (bench.FIRST_EDGE + 1 + 10 * conversion) * PERIOD
        assert previous_sample < change < track - 100e-12
    assert "vforce force 0 0" in text


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


class FakeConverter:
    """An ideal split-array converter whose VTOP - VCS at the strobe of step k is scale(k) times the input's
    distance from that step's level, plus a fixed error on the inputs of one step where given; shifted maps a
    step to the LSB by which its levels lie above the ideal ones."""

    def __init__(self, lsb, scale, stuck_step=None, shifted=None):
        self.lsb, self.scale, self.stuck_step = lsb, scale, stuck_step
        self.shifted = shifted or {}
        self.runs = 0
        self.levels = []

    def table(self, levels):
        self.runs += 1
        self.levels.append(list(levels))
        vcmp = levels[0]
        volts = levels[1:]
        table = conversion_table([measure.search((v - vcmp) / self.lsb) for v in volts], volts)
        time = table["time"]
        diff = np.zeros_like(time)
        for c, vin in enumerate(volts, start=1):
            x = (vin - vcmp) / self.lsb
            level = 0.0
            for k, bit in enumerate(measure.search(x), start=1):
                start = (bench.FIRST_EDGE + 10 * c + k) * PERIOD
                span = (time >= start) & (time < start + PERIOD)
                diff[span] = self.scale(k) * (x - level - self.shifted.get(k, 0.0)) * self.lsb
                if k == self.stuck_step:
                    diff[span] = 1.5 * self.lsb
                if k < 9:
                    level += (1 if bit else -1) * measure.WEIGHTS[k - 1] / 2
        table["v(xcore.vtop)"] = vcmp + diff
        table["v(xcore.vcs)"] = np.full_like(time, vcmp)
        table["v(vrefp_src)"] = np.full_like(time, 0.91)
        for name in ("vdda", "vdds", "vddd", "vrefp"):
            table[f"q_{name}"] = np.zeros_like(time)
        return table


def run_convert(monkeypatch, tmp_path, converter):
    monkeypatch.setattr(bench, "inputs_deck", lambda vcmp, period, levels, force, stop, delay: list(levels))
    monkeypatch.setattr(bench, "run", lambda folder, env, inputs: converter.table(inputs))
    return bench.convert({"vcmp": "0.65", "fclk": str(1 / PERIOD), "delay": 0.4e-9}, tmp_path)


def margins(report):
    return [value for name, value in report.items() if name.startswith("margin_")]


def test_convert_places_inputs_with_a_uniform_scale(monkeypatch, tmp_path):
    converter = FakeConverter(3.3e-3, lambda step: 0.85)
    report = run_convert(monkeypatch, tmp_path, converter)
    assert report["placement_runs"] == 1
    assert report["lsb_mv"] == pytest.approx(3.3, rel=1e-2)
    assert report["strobe_scale"] == pytest.approx(0.85, rel=1e-3)
    assert margins(report) == pytest.approx([bench.BOUNDARY_OFFSET] * 7, abs=0.02)
    assert report["code_error_lsb"] == 0


def test_convert_corrects_a_scale_that_changes_with_the_step(monkeypatch, tmp_path):
    # steps 4 and 5 see a larger scale than step 1, so the first placement misses them
    converter = FakeConverter(3.2e-3, lambda step: 0.85 if step < 4 else 1.1)
    report = run_convert(monkeypatch, tmp_path, converter)
    assert report["placement_runs"] == 2
    assert converter.runs == 3
    assert margins(report) == pytest.approx([bench.BOUNDARY_OFFSET] * 7, abs=bench.PLACEMENT_SLACK)


def test_convert_places_every_boundary_input_after_the_scale_probe(monkeypatch, tmp_path):
    converter = FakeConverter(3.3e-3, lambda step: 0.85)
    run_convert(monkeypatch, tmp_path, converter)
    placement, measurement = converter.levels[0], converter.levels[1]
    # warm-up, the scale probe and the seven boundary inputs, in the order of the next run
    assert len(placement) == 9
    assert (placement[1] - 0.65) / bench.LSB_DESIGN == pytest.approx(2.3, abs=1e-6)
    designs = [(vin - 0.65) / bench.LSB_DESIGN for vin in placement[2:]]
    assert designs == pytest.approx([0.3, 62.3, -29.7, 110.3, -45.7, 38.3, -85.7], abs=1e-6)
    assert len(measurement) == 11 and measurement[0] == placement[0]
    assert converter.runs == 2


def test_convert_places_a_level_off_its_design_value_in_one_run(monkeypatch, tmp_path):
    # step 3's levels lie 0.4 LSB above the ideal ones
    converter = FakeConverter(3.2e-3, lambda step: 0.9, shifted={3: 0.4})
    report = run_convert(monkeypatch, tmp_path, converter)
    assert report["placement_runs"] == 1
    assert margins(report) == pytest.approx([bench.BOUNDARY_OFFSET] * 7, abs=bench.PLACEMENT_SLACK)


def test_convert_fails_when_an_input_stays_off_its_level(monkeypatch, tmp_path):
    converter = FakeConverter(3.2e-3, lambda step: 0.9, stuck_step=3)
    with pytest.raises(bench.BenchError, match="step3"):
        run_convert(monkeypatch, tmp_path, converter)


def test_sequencer_delay_of_each_corner(tmp_path):
    table = tmp_path / "clock_to_output.txt"
    table.write_text("# generated\n# corner  delay_ns\ntt 0.57\nss_cold   0.91\nff_hot 0.38\n")
    assert bench.sequencer_delay("ss_cold", table) == pytest.approx(0.91e-9)
    assert bench.sequencer_delay("ff_hot", table) == pytest.approx(0.38e-9)
    assert bench.sequencer_delay("tt", table) == pytest.approx(0.57e-9)


@pytest.mark.parametrize("text", ["tt 0.57\n", "tt 0.57\nss_cold 0,91\n", "tt 0.57\nss_cold\n", "ss_cold 910\n"])
def test_sequencer_delay_missing_or_garbled_fails(tmp_path, text):
    table = tmp_path / "clock_to_output.txt"
    table.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.sequencer_delay("ss_cold", table)


def test_sequencer_delay_without_a_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.sequencer_delay("tt", tmp_path / "absent.txt")


class WrongAdderConverter(FakeConverter):
    """The same converter, whose sequencer reports its code with the lowest bit flipped."""

    def table(self, levels):
        table = super().table(levels)
        table["v(d0)"] = VDD - table["v(d0)"]
        return table


def test_convert_fails_when_the_sequencer_code_differs_from_its_decisions(monkeypatch, tmp_path):
    converter = WrongAdderConverter(3.3e-3, lambda step: 0.85)
    with pytest.raises(bench.BenchError, match="differs from the array's halves"):
        run_convert(monkeypatch, tmp_path, converter)


def test_held_halves_are_read_before_the_edge_that_ends_step_9():
    bits = measure.search(40.3)
    both = (bits[:6] + [1, 1], [1 - bit for bit in bits[:6]] + [1, 1], 0)
    neither = ([0] * 8, [0] * 8, 1)
    table = conversion_table([bits, bits], [0.7, 0.7], halves=[both, neither])
    assert bench.held_halves(table, PERIOD) == [both, neither]
    assert [code for _, _, code in bench.conversions(table, PERIOD)] == [measure.decode_halves(*both), 128]


class BothHalvesConverter(FakeConverter):
    """The same converter, whose array set both halves of capacitor 7 in the step 4 high input's conversion,
    with the sequencer's code either decoded from both halves or from the H halves alone."""

    def __init__(self, lsb, scale, high_halves_only):
        super().__init__(lsb, scale)
        self.high_halves_only = high_halves_only

    def table(self, levels):
        vcmp, volts = levels[0], levels[1:]
        bits_list = [measure.search((v - vcmp) / self.lsb) for v in volts]
        halves = [clean_halves(bits) for bits in bits_list]
        if len(volts) == len(bench.INPUTS):
            high, low, last = halves[4]
            halves[4] = (high[:6] + [1] + high[7:], low[:6] + [1] + low[7:], last)
        codes = [measure.decode(high + [last]) if self.high_halves_only else measure.decode_halves(high, low, last)
                 for high, low, last in halves]
        table = super().table(levels)
        both = conversion_table(bits_list, volts, codes=codes, halves=halves)
        for name in bench.HALVES + [f"v(d{i})" for i in range(8)]:
            table[name] = both[name]
        return table


def test_convert_counts_both_halves_as_the_array_moved(monkeypatch, tmp_path):
    report = run_convert(monkeypatch, tmp_path, BothHalvesConverter(3.3e-3, lambda step: 0.85, False))
    assert report["steps_both_halves"] == 1
    assert report["steps_neither_half"] == 0
    assert report["code_mismatches"] == 0


def test_convert_fails_when_the_code_counts_the_h_halves_alone(monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError, match="differs from the array's halves in 1 of 10"):
        run_convert(monkeypatch, tmp_path, BothHalvesConverter(3.3e-3, lambda step: 0.85, True))
