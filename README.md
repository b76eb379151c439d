# Heastep

Heastep is an 8-bit, 10 MS/s successive-approximation ADC hard macro on IHP SG13G2 for the supply-droop and thermal channels of a processor's power controller. It converts a single-ended input of 0.25 V to 1.05 V around the comparison level VCMP = 0.65 V (LSB 3.125 mV) in ten cycles of a 100 MHz clock: one cycle of tracking and nine comparisons. The DAC weights J = (124, 64, 32, 16, 8, 4, 4, 2, 1) make the search redundant, so the comparator's preamplifier runs at low gain and low current for the first five steps and at high gain for the last four, and the redundancy absorbs the offset step between the modes. The sequencer decodes the code from the array's held halves, D = 127 + sum over k <= 8 of (DH_k - DL_k) J_k/2 + B9, which equals sum b_k J_k when every step sets one half and counts the array's own move when a step near balance sets both halves or neither.

The analog blocks are hand-written SPICE on the kit's devices. The sequencer is synthesisable SystemVerilog, simulated inside ngspice through d_cosim with Icarus Verilog, and placed and routed by the kit's OpenROAD flow. A behavioural model in Python takes its parameters from block runs at each corner. The datasheet is doc/datasheet.md.

```
            VIN ──┤ heastep_sampler ├── VTOP ─┬────────────────────┐
                  (bootstrapped NMOS)         │ heastep_cdac        │ INP
                                              │ split MIM array,    ├──┤ heastep_comparator ├── ONE, ZERO ──┐
           VCMP ──┤ heastep_sampler ├── VCS ──┤ VCS matched to VTOP │ INN  preamp (2 modes)                 │
                  (replica, same edge)        └────────────────────┘       StrongARM latch                 │
                          ▲                      ▲ DH[1:8], DL[1:8]           ▲ STROBE, EN_LOW/HIGH         │
                          │                      └──── heastep_steering ◄─────┼──────────────────────────────┘
                          │ TRACK = SAMPLE·!CLK     holds DH, DL, B9 ◄─ STEP  │ STROBE = STROBE_EN·!CLK
    CLK ──► kit gates ────┴───────────────────────────────┬──────▲──────────┘
              ▲                                        DH, DL, B9 │ STEP[1:9], STROBE_EN
              └── heastep_sequencer (SystemVerilog, d_cosim) ◄── CLK, RST_N, EN, FORCE_HIGH
                  SAMPLE, STROBE_EN, EN_LOW, EN_HIGH, STEP[1:9], B[9:1], D[7:0], DONE
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 686a9f0 on 2026-12-26 with an empty HOME, which ran `signoff run` on the four configurations. heastep, heastep_cdac, heastep_comparator and heastep_sampler each ended with SIGNOFF PASS with every row met, and signoff/pending holds two 'tool:' rows, the CI budget below and the case of the 12 MS/s row at ss_cold that the convert bench does not take. The comparator, the DAC and both samplers are simulated from their extracted layouts (capacitance only) in every bench, the steering and the core's gates and buffers are schematic with estimated wire loads, and the model rows come from the behavioural model with its parameters from block runs at the same corner. The sampling rows (sfdr_sampled, pedestal_residual, device_stress) come from runs of the core in which the steering, reset throughout, is replaced by its idle outputs. The worst corner is given with each figure. The datasheet (doc/datasheet.md) gives the figures of every corner.

| Row | Limit | Figure |
|---|---|---|
| function_tt | at most 1 LSB | 1 LSB at tt |
| code_error | at most 1 LSB | 1 LSB at tt and ff_hot, 0 LSB at ss_cold in the convert bench's order of inputs, in which no input follows one near the top of the range |
| code_error_12msps (stretch) | at most 1 LSB | 1 LSB at tt and ff_hot; fails at ss_cold when the previous input lies near the top of the range (0 LSB there is the figure of the convert bench's own order of inputs) |
| decision_time, also in the comparator's own configuration | at most 3 ns | 0.98 ns at ss_cold |
| offset_step, 3 sigma of 30 samples | within 3 LSB | 0.84 LSB at ss_cold |
| offset_step_budget (project) | within 1.2 LSB | 0.84 LSB at ss_cold |
| offset_high (project), 3 sigma of 30 samples | within 1.5 LSB | 1.11 LSB at ff_hot |
| memory (project), low gain at 100 MHz, steps 1 and 2 on the array | within 0.25 LSB | -0.013 LSB at tt |
| memory_hot_low_supply (project), 1.08 V and 105 C | within 0.25 LSB | 0.014 LSB at ff_hot |
| gain_order (project), high minus low gain at the strobe | at least 0 | 2.24 at ff_hot |
| sfdr_sampled | at least 55 dB | 64.5 dB at ss_cold |
| pedestal_residual (project) | at most 1.5 LSB | 1.10 LSB at ff_hot |
| device_stress (project) | at most 0 V | -0.006 V at ss_cold |
| step_window_margin (project), STEP at 0 ns against the steering's window | at least 0.1 ns | 0.209 ns at ff_hot |
| decode_error (project), decoded against the array's move | at most 0.25 LSB | 0.0038 LSB at ss_cold |
| energy_ratio | at most 0.70 | 0.693 at tt |
| power | at most 250 uW | 119.3 uW at tt |
| model_sndr (model) | at least 45 dB | 49.17 dB at ff_hot |
| model_sndr_47 (stretch, model) | at least 47 dB | 49.17 dB at ff_hot |
| model_agreement (model against transistors) | at most 0.5 LSB | 0.2 LSB at ff_hot, 0.1 LSB at tt and ss_cold |
| logic_bench | 0 failures | 0 of 56685 checks |
| flow_violations | 0 | 0 |
| flow_slack | at least 0 ns | 0.103 ns (hold, slow library) |
| cosim_delay (project) | at most 20 ps | 0 ps |
| heastep_cdac: dac_step_error, 30 samples, extracted array | at most 0.25 LSB | 0.088 LSB at tt (sample 2) |
| heastep_cdac: dac_top_parasitic (project), VTOP outside its units | at most 6% of the array | 3.7% at ff_hot |
| heastep_sampler: sampler_sfdr, extracted pair alone | at least 55 dB | 64.1 dB at ss_cold |
| heastep_sampler: sampler_ron (project) | at most 120 ohm at ss_cold | 110 ohm |
| heastep_sampler: sampler_ron_spread (project) | at most 40 ohm at ss_cold | 39.4 ohm |
| heastep_sampler: sampler_droop (project), 90 ns | at most 0.05 LSB at ff_hot | 0.0033 LSB |
| heastep_sampler: sampler_device_stress (project) | at most 0 V | -0.005 V at ss_cold |

The one-code errors are the step 4 boundary input at tt at both clocks and at ff_hot at 120 MHz, the low end input at ff_hot at both clocks, and the mid input at ff_hot and step 2's input at ff_hot at 120 MHz. With VREFP at 0.935 V the convert bench printed a range of 0.838 V, 0.832 V and 0.822 V at ss_cold, tt and ff_hot (0.820 V at ff_hot at 120 MHz), and the redundancy corrected up to three conversions of ten. Every boundary input landed 0.21 LSB to 0.32 LSB above its level in one placement run. The steering bench bisected step 1 to the comparator's balance point at every corner, and the decoding and the bottom plates agreed to 0.004 LSB. The model bench brackets the transistors' 127/128 transition to 0.1 LSB, at -0.37 LSB to -0.43 LSB from VCMP. The planted faults were each caught: two in the correction adder by the logic bench, and in the drawn blocks a comparator plate left open, a DAC row whose plates are joined, a unit dropped from the DAC netlist and a unit typed 1.2 um square (LVS), and a sampler whose shared ThickGateOx region is left out (DRC). layout/check_rules.py printed LU.b margins of 7.68 um, 15.33 um and 13.87 um on the comparator, the DAC and the sampler.

CI's own budget is missed. The run printed 296.0 core-minutes of CPU time and took 42 minutes on 8 cores, against the 200 core-minutes that it must stay under and the 30 minutes that it aims at; the models configuration's rows took 2208 s. The run of 6eaf718, before the DAC and samplers were drawn, printed 211.6. With both blocks extracted a converter transient takes about a quarter more CPU for the same time points, and the offset bench, which simulates the comparator alone and did not change, took a third longer beside the larger converter runs. The item stands in signoff/pending, and doc/failures.md gives the measurements by bench.

The sweeps outside CI did not run on the drawn blocks, except make dac-corners (30 seeds of the extracted array at ss_cold and ff_hot: 0.088 LSB and 0.087 LSB on commit dbce009). make delay-check, make memory-120, make mismatch and make crossings stand as recorded on commit 17212bb, with the schematic DAC and samplers and VREFP at 0.91 V (doc/design_review.rst, doc/datasheet.md, doc/mismatch.md, doc/crossings.md).

## Layout

Every analog leaf block is drawn by a short klayout.db script in layout/, which places the kit's PCells and standard cells from a placement table and joins them with straight wires. The few primitives that the scripts share (boxes, via stacks, labels, PCell and standard-cell placement) sit in layout/primitives.py. Each block passes the kit's DRC deck and LVS in its own configuration of kind analog, and every bench simulates the extracted netlists (capacitance only). layout/check_rules.py measures LU.b and the wide-metal spacing on every drawn block in CI.

| Block | Script | Drawing |
|---|---|---|
| heastep_comparator | layout/draw_comparator.py | The input pair is a common-centroid quad with a dummy at each end, and every other pair is mirrored about the cell's axis. The decision pulses ONE and ZERO leave the latch's inverters on two Metal2 tracks mirrored about that axis. |
| heastep_cdac | layout/draw_cdac.py | The 512 units form one 16 by 32 array in a ring of grounded dummy units. VTOP takes the middle four of every eight columns and VCS the rest, so both plates see the same gradient and wiring. Capacitors 1 to 5 are spread symmetrically about the centre with their H and L halves interleaved, and the units of a half share one plate in runs. One TopMetal1 sheet covers each column pair, TopMetal2 buses join the sheets of each plate, and grounded Metal4 lies between the bottom-plate lanes and the top plates. The switches and their drivers stand in one row along the bottom edge on wide VREFP and VREFN rails. The netlist generator and the drawing take the weights and the unit size from scripts/gen_cdac.py. |
| heastep_sampler | layout/draw_sampler.py | The thick-oxide devices sit in one row under a single ThickGateOx region with the boost capacitor beside them, and the boosted nodes are kept short. VIN and VOUT leave at opposite edges, so the core can place the input and VCMP samplers as mirror images. |

![Layout of heastep_comparator](doc/heastep_comparator_layout.png)

![Layout of heastep_cdac](doc/heastep_cdac_layout.png)

![Layout of heastep_sampler](doc/heastep_sampler_layout.png)

## Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS, in $FLOW_HOME) from flow/heastep_sequencer/config.mk and constraint.sdc. Yosys reads the SystemVerilog with read_slang. The flow repairs timing at the slow and fast libraries with 50 ps of setup and hold margin, builds the clock tree in clusters of at most 8 sinks, and fills the rows with sg13g2_fill_1 and sg13g2_fill_2. The core is 60% utilised, and the die is 117.5 um square, most of its margin being the platform's TopMetal power ring. The figures of this section come from the flow bench of the clean-clone CI run of 6eaf718, and that of 686a9f0 gave the same violations, slacks and delays: no violation, a worst slack of 0.103 ns (hold at the slow library), a setup slack of 0.297 ns at the slow library, clock-to-output delays of 0.61 ns, 0.96 ns and 0.40 ns at the typical, slow and fast libraries, and the earliest STEP change 0.328 ns after CLK at the fast library (with the early derate), 0.128 ns after its 0.2 ns hold requirement.

| Port | Reference edge | Delay | Driver or load |
|---|---|---|---|
| CLK | 100 MHz, uncertainty 0.2 ns (setup) and 0.05 ns (hold) | | sg13g2_buf_4 |
| RST_N, EN, FORCE_HIGH | rising CLK | 0.2 ns to 2.5 ns | sg13g2_buf_2 |
| DH[8:1], DL[8:1] | falling CLK | 0 ns to 3.0 ns, a two-cycle path: set in steps 1 to 8 and read at the edge that ends step 9, held until STROBE_EN falls after it | the steering's hold cells, whose output inverter has sg13g2_inv_1's sizes |
| B9 | falling CLK | 0 ns to 3.0 ns, held as DH and DL | the steering's hold cells, whose output inverter has sg13g2_inv_1's sizes |
| STEP[9:1] | falling CLK, rising CLK | valid 3.5 ns before the falling edge, changing no earlier than 0.15 ns after the rising edge | 3 fF of pin and 15 fF of wire |
| every other output | falling CLK | valid 3.5 ns before it, held until CLK has risen | 3 fF of pin and 15 fF of wire |

Every cell and net is derated by 0.95 early and 1.05 late. The budgets count from CLK at the pin, not from the clock tree, because the core's track, strobe and steering gates take CLK from the same pin. The outputs must reach the core before the falling edge that strobes the comparator. The array does not wait for them: it moves on the comparator's own decision in the core, and the sequencer only announces the step (STEP) whose capacitor that decision moves. STEP must not change while the core's steering still passes the previous decision, which it does until one buffer and one gate after CLK rises, so the flow holds STEP at least 0.15 ns after CLK (a minimum output delay of -0.15 ns), on top of the delay cell that each STEP line passes in the core.

After the flow, flow/heastep_sequencer/run.sh checks the GDS with the kit's main and extra KLayout decks, counts unrouted nets and antenna violations on the routed database in OpenROAD, and times the routed netlist in OpenSTA with the flow's extracted wiring, once for each library. The kit's density rules are not run, because they hold over the whole chip after its fill. On the macro alone, the flow's own minimal deck finds 15 density markers and nothing else. The wiring is extracted once with the flow's rules and used at every library. The project's corner names stand for the kit's libraries as below, since the kit has no Liberty at -10 C or 105 C.

| Corner | Library |
|---|---|
| tt | sg13g2_stdcell_typ_1p20V_25C |
| ss_cold | sg13g2_stdcell_slow_1p08V_125C |
| ff_hot | sg13g2_stdcell_fast_1p32V_m40C |

`make flow` runs scripts/flow_bench.py, the bench flow of signoff/heastep.toml, which starts the script afresh and prints these figures. It exits non-zero, with no figures, when a step fails or a report is missing or cannot be read.

| Figure | Meaning |
|---|---|
| violations | sum of the counts below, held to 0 |
| drc_route_violations | the detailed router's final count, or the entries of its report if there are more |
| drc_kit_main_violations, drc_kit_extra_violations | markers of the kit's main and extra decks |
| unrouted_nets | nets of two pins or more that have no wire |
| antenna_violations | nets that check_antennas flags on the routed database |
| max_slew_violations, max_cap_violations, max_fanout_violations | the largest count of the flow's final report and the three library sessions |
| worst_slack_ns | least setup or hold slack (recovery and removal included) at ss_cold and ff_hot, held to 0 or more |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the same at each library |
| clock_to_output_CORNER_ns | CLK pin to the slowest output, without the derates |
| cosim_delay_error_ps | largest difference between flow/heastep_sequencer/clock_to_output.txt and this run, held to 20 ps |

The clock-to-output table is generated by `make flow-table` and committed for the d_cosim wrapper. The flow takes about 100 s to 130 s of CPU time on at most 4 threads.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block: heastep_sampler, heastep_cdac (generated by scripts/gen_cdac.py), heastep_preamp, heastep_latch, heastep_comparator, heastep_steering (the delay cells on the step lines, the gates of the decision pulses and the hold cells that move and hold the array's halves), heastep_core, and the d_cosim wrapper heastep_sequencer_cosim |
| rtl/ | heastep_sequencer.sv (sequencer and correction adder) and its d_cosim container |
| model/ | heastep_model.py, the behavioural model of one conversion, its decoding and spectrum measurement |
| bench/ | ngspice testbenches: convert (run by scripts/convert_bench.py for the convert and energy benches), decision, offset, memory, preamp, dac (the drawn array's weights and plate capacitances), sampler (the drawn sampler pair alone), sampled, window (the steering's window against an early STEP), steering (the decoding against the array's move at the comparator's balance point and with overlapping pulses), the model bench's short sampler and array capacitance decks, and the steering's idle outputs (steering_idle.spice), which the sampled and model sampler decks take in place of the reset steering |
| flow/ | the sequencer's ORFS configuration, constraints, hooks and run script in heastep_sequencer/, with its generated clock-to-output table and the same delays as ngspice parameters for the block benches |
| requirements.txt | the Python packages that the scripts and tests import, pinned |
| scripts/ | measurement code (code fit and record reading; the decoding is the model's), the DAC netlist generator, the model bench (model_bench.py), the logic bench (logic_bench.py), the flow bench (flow_bench.py), the datasheet's table and plots (datasheet_table.py, plots.py), the check of the pinned Python packages (requirements_met.py), and the drivers of the sweeps below |
| layout/ | the drawing scripts of the comparator, the DAC and the sampler (draw_comparator.py, draw_cdac.py, draw_sampler.py), the primitives they share (primitives.py), the layout rule check (check_rules.py) and the layout pictures (plot_layout.py) |
| tests/ | pytest tests of the measurement code and the model, the Icarus testbenches of the sequencer (tests/rtl/tb_heastep_model.sv checks D against the model's decoding), test inputs in tests/cases/ (the logic cases generated by scripts/gen_logic_cases.py), and planted faults in tests/faults/ |
| signoff/ | heastep.toml (benches, cells, project rows and faults), heastep_comparator.toml, heastep_cdac.toml and heastep_sampler.toml (each drawn block's DRC, LVS, extracted rows and planted layout faults), the locked limits files (copied unchanged) and pending (open items) |
| sweeps/ | the configuration of the crossings, run outside CI |
| doc/ | datasheet.md (the reference manual of the macro, with its generated characteristics table and plots), design_review.rst (review findings and what covers them), failures.md (design failures with cause and fix), crossings.md (generated by scripts/crossings_table.py), mismatch.md (the fixed-seed mismatch run of the converter), the layout pictures heastep_comparator_layout.png, heastep_cdac_layout.png and heastep_sampler_layout.png (generated by make layout-png) |

## Use

Two commands set up and check the design:

```
make convert-tt     # the whole converter at typical, prints each input's code
make test           # tests of the measurement code and the model, and the sequencer's Icarus testbenches
```

Both first install the Python packages pinned in requirements.txt with pip, into the Python that runs them (a virtual environment if one is active), where a package is missing or at another version (`make python-packages`). They then build what they need in build/. The tools listed at the end of this section must be on PATH, and the IHP SG13G2 kit under $PDK_ROOT.

`make logic` runs the logic bench, `make flow` the sequencer's layout flow, and `make plots` draws the datasheet's plots from the last `signoff run`.

`make gds` draws the comparator, the DAC and the sampler into build/gds/, and every target that simulates builds them first.

The sequencer's outputs reach the core through d_cosim with the routed sequencer's clock-to-output delay at each corner, which the convert, energy and model benches read from flow/heastep_sequencer/clock_to_output.txt. The memory, decision, window and steering benches, plain decks, take the same delays from flow/heastep_sequencer/clock_to_output.spice, choosing the library by the run's supply. In each step the comparator's decision pulse (ONE or ZERO) moves one half of the announced step's capacitor through heastep_steering in the same half cycle, and the steering holds the halves (DH, DL) and step 9's decision (B9), which the sequencer reads at the edge that ends step 9 and decodes into D. The convert bench and the model bench's search take each code from the sequencer's D, and the convert bench fails when a D differs from the decoding of the halves that it reads from the core at the same edge. The core enables the preamplifier's tails only after TRACK has fallen, and the array moves on the comparator's decision, so the conversion does not depend on how late the sequencer's outputs come. It does depend on STEP changing only after the steering's window has shut, and each STEP line reaches the steering's set gates through a kit delay cell, so that even a sequencer output at 0 ns lands after the window. bench/window.sp prints that margin at every corner, and `make delay-check` runs the convert bench with the sequencer's delay at 1 ps at the three corners.

Five sweeps run outside CI, and their results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| make crossings | decision, offset (no mismatch), preamp, memory, sampled, window and steering at the crossings of supply, temperature and passives that the locked corners leave out | doc/crossings.md |
| make mismatch | the offset bench with 30 mismatch samples at ss_cold, then the convert bench with the comparator of two named seeds, of the two seeds with the largest offset step, and of the first three seeds whose high- and low-gain thresholds straddle the boundary inputs | doc/mismatch.md |
| make delay-check | the convert bench with every output of the sequencer at 1 ps (the least that d_cosim takes) at tt, ss_cold and ff_hot, and at 1.0 ns at tt | doc/design_review.rst |
| make memory-120 | the memory bench at the 120 MHz clock at tt, ss_cold and ff_hot | doc/datasheet.md |
| make dac-corners | the drawn DAC's 30 mismatch seeds at ss_cold and ff_hot, which signoff's dac_step_error row takes at tt only | doc/datasheet.md |

`make check-rules` measures two kit layout rules on every drawn block's GDS in build/gds/ with layout/check_rules.py, which takes a GDS file and optionally the cell to check. The cell is flattened, and one line is printed for each rule:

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

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout 0.30, ORFS with OpenROAD 26Q2, Yosys 0.69 and OpenSTA for the sequencer's layout, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt (numpy, scipy, matplotlib, pytest and klayout), and signoff. `.ci/run` installs the Python packages through `make python-packages`, checks that the tools are present, builds the sequencer and the comparator's layout, runs the tests and the layout rule check, then `signoff run` on each configuration in signoff/, prints signoff/pending and its own CPU time.
