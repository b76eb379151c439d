# Heastep

Heastep is an 8-bit, 10 MS/s successive-approximation ADC hard macro on IHP SG13G2 for the supply-droop and thermal channels of a processor's power controller. It converts a single-ended input of 0.25 V to 1.05 V around the comparison level VCMP = 0.65 V (LSB 3.125 mV) in ten cycles of a 100 MHz clock: one cycle of tracking and nine comparisons. The DAC weights J = (124, 64, 32, 16, 8, 4, 4, 2, 1) make the search redundant, so the comparator's preamplifier runs at low gain and low current for the first five steps and at high gain for the last four, and the redundancy absorbs the offset step between the modes. The output code is D = sum of b_k J_k.

The analog blocks are hand-written SPICE on the kit's devices. The sequencer is synthesisable SystemVerilog, simulated inside ngspice through d_cosim with Icarus Verilog.

```
            VIN ──┤ heastep_sampler ├── VTOP ─┬────────────────────┐
                  (bootstrapped NMOS)         │ heastep_cdac        │ INP
                                              │ split MIM array,    ├──┤ heastep_comparator ├── CMP ──┐
           VCMP ──┤ heastep_sampler ├── VCS ──┤ VCS matched to VTOP │ INN  preamp (2 modes)           │
                  (replica, same edge)        └────────────────────┘       StrongARM + SR latch      │
                          ▲                      ▲ DH[1:8], DL[1:8]           ▲ STROBE, EN_LOW/HIGH   │
                          │ TRACK = SAMPLE·!CLK  │                            │ STROBE = STROBE_EN·!CLK│
    CLK ──► kit gates ────┴──────────────────────┴────────────────────────────┘                       │
              ▲                                                                                         │
              └── heastep_sequencer (SystemVerilog, d_cosim) ◄── CLK, RST_N, EN, FORCE_HIGH ◄──────────┘
                  SAMPLE, STROBE_EN, EN_LOW, EN_HIGH, DH, DL, B[9:1], DONE
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit f0f47e5 on 2026-12-25, which ran `signoff run` on both configurations. heastep_comparator ended with SIGNOFF PASS and heastep with SIGNOFF OPEN, every failing item being listed in signoff/pending. The comparator is simulated from its extracted layout (capacitance only) in every bench, while the sampler, the DAC and the core's gates and buffers are schematic with estimated wire loads. The worst corner is given with each figure. The run took 123.1 core-minutes and about 27 minutes on 8 cores.

| Row | Limit | Figure |
|---|---|---|
| function_tt | at most 1 LSB | 0 LSB at tt |
| code_error | at most 1 LSB | 1 LSB at ff_hot, 0 LSB at tt and ss_cold |
| code_error_12msps (stretch) | at most 1 LSB | 1 LSB at ff_hot, 0 LSB at tt and ss_cold |
| decision_time, extracted comparator in its own configuration | at most 3 ns | 1.42 ns at ss_cold, 0.96 ns at tt and ff_hot |
| offset_step, 3 sigma of 30 samples | within 3 LSB | -0.98 LSB at ss_cold |
| offset_step_budget (project) | within 1.2 LSB | -0.98 LSB at ss_cold |
| offset_high (project), 3 sigma of 30 samples | within 1.5 LSB | 1.18 LSB at ff_hot |
| memory (project), low gain at 100 MHz | within 0.25 LSB | -0.080 LSB at ff_hot (-0.158 LSB at 120 MHz) |
| memory_hot_low_supply (project), 1.08 V and 105 C | within 0.25 LSB | -0.110 LSB at ff_hot |
| gain_order (project), high minus low gain at the strobe | at least 0 | 2.17 at ff_hot |
| sfdr_sampled | at least 55 dB | 72.2 dB at ss_cold |
| pedestal_residual (project) | at most 1.5 LSB | 0.92 LSB at ff_hot |
| device_stress (project) | at most 0 V | +0.0508 V at ss_cold, missed and listed in signoff/pending |
| dac_step_error (project), 30 samples | at most 0.25 LSB | 0.127 LSB at tt (sample 7) |
| energy_ratio | at most 0.70 | 0.699 at tt |
| power | at most 250 uW | 90.9 uW at tt |
| model_sndr, model_sndr_47, model_agreement | | not built |
| logic_bench, flow_violations, flow_slack | | not built |

The one-code errors at ff_hot are the input 2.3 LSB above 0.25 V, at both clocks. The same run's convert bench printed a range of 0.834 V, 0.828 V and 0.822 V at ss_cold, tt and ff_hot with VREFP at 0.91 V, and the boundary inputs lay 0.28 LSB to 0.36 LSB above their levels. The drawn comparator is 5901 um2 with 239 fF of extracted wiring. The energy ratio meets its row by 0.001 only (doc/failures.md).

## Layout

The comparator (preamplifier, latch and their gates) is drawn by scripts/draw_comparator.py, which places the kit's PCells and standard cells from a placement table and joins them with straight wires. The input pair is a common-centroid quad with a dummy at each end, and every other pair is mirrored about the cell's axis. It passes the kit's DRC deck and LVS, and every bench simulates its extracted netlist (capacitance only). scripts/check_rules.py measures LU.b and the wide-metal spacing on it in CI, where it printed an LU.b margin of 7.7 um. The sampler and the DAC stay schematic with estimated wire loads.

![Layout of heastep_comparator](doc/heastep_comparator_layout.png)

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block: heastep_sampler, heastep_cdac (generated by scripts/gen_cdac.py), heastep_preamp, heastep_latch, heastep_comparator, heastep_core, and the d_cosim wrapper heastep_sequencer_cosim |
| rtl/ | heastep_sequencer.sv and its d_cosim container |
| bench/ | ngspice testbenches: convert (run by scripts/convert_bench.py for the convert and energy benches), decision, offset, memory, preamp, dac, sampled |
| scripts/ | measurement code (code fit, decoding, spectrum), the DAC netlist generator, the comparator's layout script (draw_comparator.py) and its picture (plot_layout.py), the layout rule check (check_rules.py), and the drivers of the sweeps below |
| tests/ | pytest tests of the measurement code, the Icarus testbench of the sequencer, test inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | heastep.toml (benches, cells, project rows and faults), heastep_comparator.toml (the drawn comparator's DRC, LVS and extracted decision time), the locked limits files heastep.limits.toml and heastep_comparator.limits.toml (copied unchanged) and pending (open items) |
| sweeps/ | the configuration of the crossings, run outside CI |
| doc/ | design_review.rst (review findings and what covers them), failures.md (design failures with cause and fix), crossings.md (generated by scripts/crossings_table.py), mismatch.md (the fixed-seed mismatch run of the converter), heastep_comparator_layout.png (generated by make layout-png) |

## Use

Two commands set up and check the design:

```
make convert-tt     # the whole converter at typical, prints each input's code
make test           # measurement tests and the sequencer's Icarus testbench
```

`make gds` draws the comparator into build/gds/heastep_comparator.gds, and every target that simulates builds it first.

The sequencer's outputs reach the core through d_cosim with a clock-to-output delay of 0.3 ns, a stand-in until the routed sequencer's own delay is known. The core enables the preamplifier's tails only after TRACK has fallen, so `make delay-check`, the convert bench at tt with 0.05 ns and 0.5 ns, prints the same codes and range (doc/design_review.rst, R12).

Three sweeps run outside CI, and their results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| make crossings | decision, offset (no mismatch), preamp, memory and sampled at the crossings of supply, temperature and passives that the locked corners leave out | doc/crossings.md |
| make mismatch | the offset bench with 30 mismatch samples at ss_cold, then the convert bench with the comparator of two named seeds and of the two seeds with the largest offset step | doc/mismatch.md |
| make delay-check | the convert bench at tt with the sequencer's output delay at 0.05 ns and 0.5 ns | doc/design_review.rst |

`make check-rules` measures two kit layout rules on the comparator's GDS (build/gds/heastep_comparator.gds) with scripts/check_rules.py, which takes a GDS file and optionally the cell to check. The cell is flattened, and one line is printed for each rule:

| Line | Kit rule | Requirement |
|---|---|---|
| lu_b_margin_um | LU.b | every part of N+Activ in PWell within 20 um of a substrate tie |
| m1_wide_space_margin_um | M1.e | 0.22 um beside Metal1 wider than 0.3 um over a parallel run above 1 um |
| m1_wide_10um_space_margin_um | M1.f | 0.60 um beside Metal1 wider than 10 um over a parallel run above 10 um |
| m2_wide_space_margin_um to m5 | M2.e to M5.e | 0.24 um beside metal wider than 0.39 um over a parallel run above 1 um |
| m2_wide_10um_space_margin_um to m5 | M2.f to M5.f | 0.60 um beside metal wider than 10 um over a parallel run above 10 um |
| tm2_wide_space_margin_um | TM2.bR | 5 um beside TopMetal2 wider than 5 um over a parallel run above 50 um, outside IND |

The LU.b margin is 20 um less the largest distance from N+Activ in PWell to the nearest tie, and a wide-metal margin is the smallest spacing found less the required one. The rules are those of the SG13G2 Layout Rules, Rev. 0.4, sections 5.16, 5.17, 5.25 and 7.2.2. A neighbour of wide metal is looked for out to 2 um beyond the required spacing, and a rule with nothing to measure prints a line that says so. The last line is `rules: pass` or `rules: fail`, and the exit status is 0 only on a pass. It is 1 on a violation and 2 when the check cannot run (a missing or unreadable file, an unknown cell, or no shapes on Activ, pSD, NWell or Metal1).

`make signoff` runs the whole sign-off. The tool `signoff` is required: it runs the benches at the locked corners and judges every row. Only SIGNOFF PASS, its last line, is signed off. Items that are not met or not built yet are listed in signoff/pending with their reason and best figure, and the run then ends with SIGNOFF OPEN.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout 0.30, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, pytest and klayout, and signoff. `.ci/run` installs the Python packages, checks that the tools are present, builds the sequencer and the comparator's layout, runs the tests and the layout rule check, then `signoff run` on each configuration in signoff/, prints signoff/pending and its own CPU time.
