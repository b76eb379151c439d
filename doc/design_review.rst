Design review
=============

Each finding against the plan is listed with the case that fails without its fix, its severity, the fix or the reason for none, and the run or test that covers it. R1 to R10 come from the first review of the architecture. S1 to S3 come from a second review of the plan and the specification, made by reading, and were checked here against the circuits as built. R11 to R15 come from the review of the first converter on transistors. R16 comes from a review, by reading, of the changes that added the model, the correction adder and its flow. R17 to R21 come from the review of the drawn comparator, the model and the correction logic, and R22 to R25 from the review of the steering that moves the array from the decision. Unless a row says otherwise, its runs were made in the clean-clone CI run of commit 866ab28 on 2026-12-26, with the extracted comparator. The README's results table gives the figures of the later clean-clone CI run of 686a9f0, in which the DAC and both samplers are drawn and every bench simulates their extracted netlists, with VREFP at 0.935 V; the rows that quote it say so. A run marked "not made" exists as a bench or row but has not produced the figure yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The top-plate switch's channel charge (18 fC to 55 fC on 1.38 pF) lowers VTOP by 4 to 12 LSB, so the input at 0.25 V + 2.3 LSB reads code 0 on a range of 0.80 V to 0.82 V.
     - serious
     - A replica bootstrapped switch samples VCMP onto VCS, matched to VTOP, at the same edge; the comparator compares VTOP with VCS. The range is 0.82 V to 0.84 V.
     - sampled bench, pedestal residual at 0.25 V, 0.65 V and 1.05 V (row pedestal_residual); convert bench, end inputs 2.3 LSB inside the range (rows function_tt and code_error). The worst residual was 0.94 LSB at ff_hot, and the end inputs read codes 5 to 7 and 248 to 250. With the drawn array, whose VTOP couples 31 fF to VCS, VREFP at 0.91 V gave a range of 0.808 V at tt, under the 0.82 V that the margin needs, and VREFP is now 0.935 V: in the run of 686a9f0 the range was 0.822 V to 0.838 V (0.820 V at ff_hot and 120 MHz), the worst residual 1.10 LSB at ff_hot, and the end inputs read codes 5 to 8 and 248 to 251 (doc/failures.md).
   * - R2
     - VTOP floats while VCMP is held through 1 kohm, so the preamplifier's kick stays on VTOP alone and moves the mode step and the 127/128 transition by 0.1 LSB to 0.7 LSB.
     - serious
     - The floating, matched VCS of R1 makes the kick common mode. The offset and decision benches hold both inputs floating on matched capacitors and move them through a coupling capacitor.
     - offset bench and decision bench, both inputs floating; the model bench's transistor staircase against the model's 127/128 transition (row model_agreement), at most 0.2 LSB (tt and ff_hot), with the transistors' transition bracketed to 0.1 LSB at 0.27 LSB to 0.39 LSB below VCMP (R19).
   * - R3
     - With I_L a quarter of the current, the latch at a quarter of a high-gain step and a 5 uA bias, the energy ratio is 0.70 instead of 0.6.
     - serious
     - I_L about a fifth of about 100 uA, latch with its gates at most 0.12 of a high-gain step, bias branch on VDDA at most 2 uA. Target 0.63. On the extracted comparator the fixed energy of a comparison is about 0.42 pJ against the 0.12 of a 1 pJ step that was planned, and I_L is 21.5 uA of 98 uA at tt, because the offset step needs the low-gain gain; with the array's steering of R17 and without the comparator's set-reset latch the ratio is 0.692 (doc/failures.md).
     - energy bench (row energy_ratio), which prints the comparator's VDDA energy per conversion in both runs. Its preamplifier, latch and bias shares came from device currents of the schematic and are not printed since the benches simulate the extracted comparator, whose devices are renumbered. The preamplifier bench prints the tail currents of both modes and the bias branch's current in their place.
   * - R4
     - A latch sigma of 5 mV, referred through gains of 2 and 6, gives a 3 sigma offset step of 1.6 LSB, and with settling and noise the sum passes the 2 LSB window.
     - moderate
     - Latch sigma at most 3.5 mV, low gain at least 2, window shared as 1.2 LSB offset step, 0.3 LSB low-gain noise and 0.25 LSB settling.
     - offset bench with 30 samples at every corner (rows offset_step and offset_step_budget).
   * - R5
     - The distance from a fitted line prints 0.25 LSB to 0.91 LSB for an ideal converter.
     - moderate
     - Each input's error is the integer distance between its code and an ideal quantizer with the fitted gain and offset.
     - tests/test_measure.py (ideal quantizer 0, misses of one and two codes, worst in both orders, bad input fails), run by make test.
   * - R6
     - A resistor-set tail current is 0.64 times typical at ss_cold and 1.9 times at ff_hot, so the input pair leaves saturation at ff_hot.
     - moderate
     - Replica bias: a load-type triode PMOS into a diode-connected NMOS, so the load drop tracks the load.
     - preamplifier bench (bench/preamp.sp), output common mode and tail current in both modes at tt, ss_cold and ff_hot, and at the crossings (doc/crossings.md). The common mode is printed and held by no row. It is 0.79 V in low gain at ff_hot (0.80 V at ss_cold and 0.81 V at tt). At the crossing of ff, 1.08 V and 105 C it falls to 0.65 V in low gain and 0.67 V in high gain, under the 0.75 V of the plan's budget (make crossings on commit 17212bb), since the low-gain tail was enlarged for the offset step (doc/failures.md). The bias branch drew 2.5 uA at ff, 1.32 V and -10 C against 2 uA. The decision, memory and gain rows were met at every crossing in that run.
   * - R7
     - With the thin-oxide switch on, its gate to bulk reaches about 2.2 V at ff_hot.
     - moderate
     - The rule is gate-source and gate-drain within VDD in every phase. Devices whose terminals span the boost are sg13_hv.
     - sampled bench, worst gate-source and gate-drain voltage of the sampler's thin-oxide devices, held by the project row device_stress (see R13).
   * - R8
     - At 120 MHz the control path leaves 3.85 ns of the half-cycle against a 4 ns settling allowance.
     - moderate
     - DAC and preamplifier settle within 3.3 ns of the CLK edge.
     - convert at 120 MHz (stretch row code_error_12msps, which gates nothing); decision bench (row decision_time).
   * - R9
     - A pedestal or offset of several LSB moves the real levels away from the boundaries, so no low-gain decision need differ from the high-gain one.
     - moderate
     - R1 cuts the shift, and the convert bench prints corrections.
     - convert bench, corrections at each corner. It printed 0 at every corner and at both 10 MS/s and 12 MS/s, since without mismatch no early decision left the final code's path. With comparator mismatch at ss_cold (make mismatch on commit 17212bb, the circuit of 866ab28; doc/mismatch.md), six of the seven seeds straddle the boundary inputs; three of them gave 7 corrections with 0 LSB of code error, so the redundancy is seen acting on a real offset step, and every seed kept its code error at 1 LSB or less. tests/test_model.py forces every pattern of decision errors within the windows into the model's search, and one just outside each window, for this J and for J = (8, 3, 2, 1, 1).
   * - R10
     - The CPU budget left out the 12 MS/s, energy, model-search and fault runs.
     - minor
     - Recounted at about 95 core-minutes; then, with these runs built, the converter deck's truncation-error tolerance put back to ngspice's default and the model bench's runs made side by side (doc/failures.md).
     - the CPU time that .ci/run prints: 223.9 core-minutes and 42.5 minutes on 8 cores, with 1557 s in the rows of the models configuration and 937 s in its faults, over the 200 core-minutes that CI must stay under and the 30 minutes that it aims at; listed in signoff/pending (doc/failures.md, R24). The clean-clone run of 38c8b22 printed 298.6 core-minutes. The run of 4744991, before R17 to R19, printed 126.5 core-minutes and 21 minutes. The count of about 95 core-minutes did not hold: the first runs with the model, logic and flow benches, on intermediate commits that are not in the history, went over 200 core-minutes (doc/failures.md). The model bench took 4.0 CPU-minutes and 2 min 4 s of wall time at tt in signoff sim (commit 4744991's bench), and its planted fault reruns it at three corners.
   * - S1
     - The boundary inputs were placed in LSB of 3.125 mV while the DAC steps in range/256 (3.24 mV at 0.83 V), so step 4's input at +110 lay about 4 LSB from its level, outside the 2 LSB window, and the row could not see the redundancy act.
     - serious
     - The convert bench measures the DAC step at the corner from the warm-up conversion, places every boundary input 0.3 LSB above its level in that step, and fails when an input lies more than 0.5 LSB from its level. Since R24 its placement run measured the levels of steps 1, 4 and 5 and interpolated those of steps 2 and 3. With the drawn blocks step 2's interpolation missed and step 1's level moved with the conversion before it, so the ten inputs now start with the seven boundary inputs and the placement run converts all seven in that order after its scale probe; the measurement run then reads every boundary input's distance from its own level, and places again any input more than 0.12 LSB off.
     - convert bench (scripts/convert_bench.py), whose inputs lay 0.22 LSB to 0.36 LSB above their levels at every corner and clock, and 0.21 LSB to 0.32 LSB in one placement run each in the run of 686a9f0; tests/test_convert_bench.py.
   * - S2
     - The plan did not define idle and reset. A sequencer that parks with SAMPLE high leaves the boost capacitor uncharged after power-up or a long idle, and the first conversion samples through a switch without boost.
     - serious
     - The sequencer parks with SAMPLE low in reset and while EN is low, so the boost capacitor charges while idle, and suppresses DONE for the first conversion after EN rises.
     - tests/rtl/tb_heastep_sequencer.sv (parking, warm-up without DONE, reset); convert bench, whose first reported conversion follows power-up. A long idle is not simulated at transistor level; the boost capacitor is recharged in every cycle while parked.
   * - S3
     - No row held the offsets on which the windows and the range margin depend: a 3 sigma offset step of 2.9 LSB passes the locked 3 LSB row, and the high-gain offset had no budget.
     - moderate
     - The offset bench prints the high-gain offset as well, and the project adds rows at every corner: 3 sigma offset step at most 1.2 LSB and 3 sigma high-gain offset at most 1.5 LSB.
     - offset bench, rows offset_step_budget and offset_high, both met at tt, ss_cold and ff_hot after the comparator was resized, and again on the extracted comparator after the low-gain tail was enlarged (doc/failures.md).
   * - R11
     - The low-gain preamplifier's outputs recover through the low-gain loads alone, so a first residue of +57 LSB or -57 LSB moves the next comparison's threshold by 1.64 LSB at ff_hot and 100 MHz, and VIN = VCMP - 59.5 LSB reads code 67 instead of 68.
     - serious
     - The high-gain loads are switched by one kit gate from the ungated EN_LOW and EN_HIGH, so they are off through steps 1 to 5 and on through steps 6 to 9 and while the comparator is idle; the gate toggles twice a conversion. A PMOS from each preamplifier output to VDDA, gated by the preamplifier's own low-gain enable, is on whenever the tail is off, so the outputs are restored to VDDA between comparisons in both modes.
     - memory bench (bench/memory.sp), two comparisons with both inputs floating, at 100 MHz and 120 MHz; project row memory (within 0.25 LSB at 100 MHz) at tt, ss_cold and ff_hot, and memory_hot_low_supply at 1.08 V and 105 C, where the crossings found the loads too weak and a reset pair was added. Before the fix it printed -1.52 LSB at ff_hot (doc/failures.md). Since R17 the bench runs steps 1 and 2 on the array, and the memory is at most 0.014 LSB at 100 MHz over the corners and 0.030 LSB at the hot low-supply crossings. Since R24 the rows run at 100 MHz and make memory-120 records 120 MHz: at most 0.016 LSB at tt, ss_cold and ff_hot and 0.035 LSB at 1.08 V and 105 C (make memory-120 on commit 17212bb, the circuit of 866ab28).
   * - R12
     - EN_LOW reaches the tail about 0.09 ns after CLK while the samplers are still opening, and a 0.4 ns delay moves VTOP - VCS at the step-1 strobe by up to 0.42 LSB.
     - moderate
     - The core gates both tail enables with TRACK in kit gates, so the tail turns on only after tracking has ended. The d_cosim output delay is the routed sequencer's clock-to-output delay at each corner, taken from the kit's OpenROAD flow.
     - flow bench: the routed sequencer's clock-to-output delay is 0.61 ns at tt, 0.96 ns at the slow library and 0.40 ns at the fast one, which the convert, energy and model benches take at each corner (row cosim_delay holds the committed table to the flow within 20 ps). make delay-check on commit 38c8b22, before R23: with the delay at 1.0 ns the convert bench at tt met every row (0 LSB, range 0.8283 V, codes 6 and 249 at the ends). With 0.05 ns it failed: its placement run found VTOP - VCS at step 5's strobe moving 0.25 V/V with the input, because a STEP line that changes before the steering's window shuts, about 0.1 ns after CLK, sets the next capacitor's half with the decision still held through the latch's reset. The routed sequencer's outputs change no earlier than about 0.17 ns after CLK at the fast library (hold slack 0.123 ns against 0 ns of minimum output delay and 0.05 ns of uncertainty), so the converter works with its own sequencer: with every output at 0.17 ns the convert bench met every row at tt and ff_hot (copy of commit 1492b0c). That margin is not constrained, though. R23 mends it, and make delay-check now runs at 1 ps of sequencer delay at every corner.
   * - R13
     - The sampled bench printed a gate-source voltage of 1.349 V at ff_hot, above VDD, and nothing failed.
     - moderate
     - The bottom-plate pull-down is thick oxide, and the transmission gate's PMOS turns on from a delayed phase through a kit resistor with a bleeder that holds its gate below VDDS. The phase inverters' falling edges are slowed and trk carries a small capacitor, so no gate node dips below ground. The project row device_stress holds the thin-oxide devices' worst gate-source and gate-drain voltage minus VDD at or below zero.
     - sampled bench, row device_stress at every corner: -0.012 V at ss_cold and -0.016 V at tt and ff_hot, met after seven recorded attempts (doc/failures.md). At the crossings (make crossings on commit 17212bb, doc/crossings.md) it is met too, at worst -0.007 V at ss, 1.08 V and 105 C, where the earlier sampler had missed by +0.031 V.
   * - R14
     - The modes differ in gain only through settling, and no bench reported each mode's current, common mode, gain or noise, which the model needs.
     - moderate
     - None to the circuit. The preamplifier bench prints each mode's tail current, output common mode, DC gain, gain at the strobe and an input-referred noise estimate from .noise, which since R18 is referred through the gain at the strobe and includes the latch.
     - preamplifier bench (bench/preamp.sp) at every corner; project row gain_order (high-gain gain at the strobe above the low-gain gain). It also covers R6.
   * - R15
     - The comparator's schematic carried no wire loads, and 8 fF on each preamplifier output grows the memory of R11 from 1.64 LSB to 2.43 LSB.
     - moderate
     - Estimated wire loads on the comparator's internal nets until it was drawn. The drawn comparator's extracted netlist replaces them, and the schematic that LVS compares has none.
     - the memory, offset, decision and preamplifier benches on the schematic with the estimates (commits 1e7b462 to 634f751), then every bench of both configurations on the extracted comparator. The extracted wiring came out two to five times the estimates (doc/failures.md).
   * - R16
     - The convert bench printed code_mismatches, the conversions whose D from the sequencer differs from the sum of their decisions, but no row or check judged it, so a wrong adder or a miswired d_cosim port could pass as long as the codes still fitted a line.
     - minor
     - The convert bench fails when any D differs from the sum of its conversion's decisions B_k J_k. The benches' decoding and the model's were also two copies of the same weights; scripts/heastep_measure.py now takes the weights, windows, decoding and search from model/heastep_model.py.
     - tests/test_convert_bench.py (a converter whose D has its lowest bit flipped fails the bench); the convert bench at every corner and clock, where no D has differed (0 of 10 conversions at each). Since R17 the sequencer reads the state that the steering holds, the same state that moved the array, and since R22 it decodes both halves and the convert bench checks D against the halves it reads. The planted wrong adder weight is caught by the logic bench (row logic_bench).
   * - R17
     - In steps 2 to 9 the preamplifier's tail turned on about 0.25 ns after the rising edge, while the array's half moved only after the routed sequencer's clock-to-output delay and the array's driver, so the preamplifier first amplified the previous residue, whose sign is the previous decision. With the second move at the converter's own timing the memory bench printed -0.59 LSB at ss_cold and -1.48 LSB at ss, 1.08 V and 105 C (-1.09 LSB and -2.52 LSB at 120 MHz), against 0.25 LSB (doc/failures.md).
     - serious
     - The array moves straight from the latch's decision pulses (ONE, ZERO) through kit cells in the core (spice/heastep_steering.spice), on the step that the sequencer announces (STEP1 to STEP9), in the half cycle of the decision, so it has moved before the next rising edge turns the tail on. The steering holds the nine decisions, which the sequencer reads at the end of step 9, and the comparator's set-reset latch is gone, which pays for the pulses' loads in the energy ratio. The memory and decision benches run on the array's own driver, the steering and the routed sequencer's delays, and the model's settling starts at the move.
     - memory bench (steps 1 and 2 on the array, rows memory and memory_hot_low_supply at every corner, 120 MHz printed); decision bench (steps 8 and 9 with capacitor 8's half moved by the steering, and since R25 a half of capacitor 1 moved by the same decision, t_move_ns printed); model bench (move_lead_s from the decision bench); energy bench (row energy_ratio); tests/rtl/tb_heastep_sequencer.sv and tb_heastep_model.sv (STEP announced every step, decisions read only at the end of step 9). The memory is at most 0.014 LSB at 100 MHz, the array moves 2.69 ns after CLK's falling edge at worst (ss_cold, R25), and the energy ratio is 0.692.
   * - R18
     - The preamplifier bench referred the stationary output noise through the DC gain and left out the latch, so the input-referred noise was about 0.038 LSB in low gain at ss_cold where the gain at the strobe gives about 0.07 LSB.
     - moderate
     - The preamplifier's output spectrum from .noise is weighted by a single pole that starts from reset at the edge and is read at the strobe, and referred through the gain at the strobe; the latch pair's input-referred density is averaged over its integration window and referred through the same gain. Both parts and their root-sum-square are printed as estimates, and the model takes the totals.
     - preamplifier bench at every corner (noise_preamp_*, noise_latch_* and noise_*_lsb, with a check of both windows against closed forms in the deck); tests/test_model_bench.py (the model takes the totals, a missing or inconsistent part fails); model bench (rows model_sndr and model_sndr_47). The estimates are 0.057, 0.069 and 0.065 LSB rms in low gain and 0.051, 0.049 and 0.060 LSB in high gain at tt, ss_cold and ff_hot, and the model's SNDR is 49.18 dB at worst (ff_hot).
   * - R19
     - The model bench's staircase spanned +-0.625 LSB in 0.25 LSB steps, so a true difference of 0.5 to 0.625 LSB printed 0.5 and passed the 0.5 LSB row.
     - minor
     - A search over +-1 LSB around the model's transition in two rounds of converter transients side by side (four inputs, then three) brackets the transistors' transition to 0.1 LSB. A transition outside the span prints the least error that the readings allow, at least 1 LSB, so the row fails; garbled or falling codes fail the bench.
     - tests/test_model_bench.py (a known transition found within 0.1 LSB, transitions near both ends, one outside the span on each side, garbled and falling codes); model bench (row model_agreement, midscale_resolution_lsb printed): 0.2 LSB at tt and ff_hot and 0.1 LSB at ss_cold, in ten and eight conversions; since R24 the search starts at the model's transition and widens out to 0.6 LSB, one resolution step past the row's limit, beyond which a transition prints at least 0.6 LSB and fails the row: 0.2 LSB at tt and ff_hot and 0.1 LSB at ss_cold in nine, seven and nine conversions in the clean-clone CI run of 6eaf718.
   * - R20
     - The review table described R11's fix as the high-gain loads off only during a low-gain comparison, while the netlist keeps them off through steps 1 to 5; and figures in the README and doc/ named commits that are not in the history.
     - minor
     - The R11 row now describes the circuit as built. Figures that named commits not in the history were removed from doc/failures.md and this table, and the README's and the datasheet's figures come from one clean-clone CI run of a commit in the history. The delay check of R12 was rerun (make delay-check).
     - reading of README.md, doc/datasheet.md, doc/failures.md and this table against git log for every commit named; each named commit is in the history.
   * - R21
     - The sequencer's reset test checked every output but D for unknown values, and the crossings of passives ran at tt only.
     - minor
     - tests/rtl/tb_heastep_sequencer.sv checks D with every other output for unknown values after reset, and D = 0 in reset. make crossings adds ss at 1.08 V and -10 C with bcs passives and ff at 1.32 V and 105 C with wcs passives.
     - make test (the reset test); make crossings on commit 17212bb (doc/crossings.md): every row judged there met at all seven crossings, the two new ones included (sampled SFDR 68.6 dB at ss with bcs passives, the lowest of the seven; memory at most 0.030 LSB; device stress at worst -0.007 V at ss, 1.08 V and 105 C).
   * - R22
     - Near balance both decision pulses rise part way before the latch splits them, and each half's loop latched on its own pulse. On the extracted comparator at ss, 1.08 V and -10 C inputs 0.01828 LSB and 0.018285 LSB from balance left both DH1 and DL1 set; the array's net move was zero, but the sequencer read b_1 = DH_1 = 1, 62 LSB off, and a step unresolved by the next edge was read as 0. A converter ramp at tt read one input 2 to 3 LSB above both neighbours, because both halves of capacitors 7 and 8 were set.
     - serious
     - The sequencer decodes the array's state, D = 127 + sum over k <= 8 of (DH_k - DL_k) J_k/2 + B9, which counts J_k/2, the array's own move, when both halves or neither are set, and registers B as {B9, DH}. The core brings out DH, DL and B9, and the model decodes the same way (decode_halves).
     - tests/test_model.py (the decoding against decode for all 512 clean patterns, both and neither halves at steps 1 and 8 by hand, garbled input); the logic bench (row logic_bench) with both and neither halves at every step on six base patterns against the model's decoding, and the sequencer testbench tying both or neither halves near every step's level; the planted fault decode_high_halves_only, which decodes from DH alone and is caught by the logic bench; bench/steering.sp (row decode_error at every corner): step 1 bisected to the comparator's balance point to about 1e-6 LSB, and overlapping pulses of full height and 0.65 V skewed by up to 100 ps, each decoded against the bottom plates' move, at most 0.0039 LSB (ss_cold); at the balance point both halves were set at tt and ff_hot and one at ss_cold, and overlapping pulses set both halves or, at 0.65 V and ff_hot, neither; the convert bench, which fails when D differs from the halves read at the same edge and prints the steps that set both halves or neither (no step set both or neither at any corner or clock of the CI run, which is noiseless and keeps its inputs 0.3 LSB off the levels).
   * - R23
     - The steering's window shuts one buffer and one gate after CLK rises, and a STEP that changed before then set the next half with the old decision: 0.06 ns still set DH2 at ff, 1.32 V and -10 C, 0.09/0.12 ns at ff_hot, 0.12/0.15 ns at tt and 0.15/0.20 ns at ss_cold. The flow held STEP only from 0 ns, and d_cosim gives every output the slowest one's delay, so no CI row saw the race.
     - serious
     - A kit delay cell (sg13g2_dlygate4sd3_1) on each STEP line inside the steering, an inverter chain that tracks the window's buffer and gate; a minimum output delay of -0.15 ns on STEP in flow/heastep_sequencer/constraint.sdc, which the flow meets at the fast library; make delay-check at 1 ps of sequencer delay, the least that d_cosim takes, at the three corners.
     - bench/window.sp (row step_window_margin at every corner, at least 0.1 ns for a top cell's clock skew): 0.210 ns, 0.251 ns and 0.209 ns at tt, ss_cold and ff_hot, with the window without the delay cells shutting 0.163 ns, 0.247 ns and 0.120 ns after CLK, and STEP settled at the set gates 2.65 ns or more before the falling edge of a 120 MHz clock; the flow bench's step hold report (earliest STEP at the fast library 0.328 ns after CLK with the early derate, 0.128 ns of slack on its 0.2 ns requirement); make delay-check on commit 17212bb, the circuit of 866ab28: with every output of the sequencer at 1 ps the convert bench met every row at tt (0 LSB), ss_cold (0 LSB) and ff_hot (1 LSB, the low-end input as with the routed delay), with the end codes of the CI run, and at 1.0 ns at tt (0 LSB).
   * - R24
     - CI took 203.7 core-minutes in the clean-clone run of 7b8f1de and 298.6 in that of 38c8b22, against 200, and drawing the DAC and samplers will add to it.
     - serious
     - Placement runs convert the boundary inputs alone, and since the second round five of the seven, the levels of steps 2 and 3 interpolated; the memory rows run at 100 MHz and make memory-120 records 120 MHz; the model bench's search starts at the model's transition and spans 0.6 LSB; the steering holds each half in seven devices instead of ten. Second round: the converter deck's xtrtol is 10, the one solver setting that kept VTOP - VCS within 0.001 LSB at the three corners (chgtol, trap and a higher xtrtol did not); the sampled and model sampler decks take the steering's idle outputs in place of its transistors; the offset and memory benches bisect a narrow span first; the DAC bench holds each move 2 ns. The locked rows model_sndr and model_agreement both take their figures from the bench model, so it stays one bench and the planted DAC fault reruns its search. The solver, the time-step ceiling and reltol were measured and rejected, because each moved VTOP - VCS by more than 0.001 LSB (doc/failures.md). The delay cells of R23 add about a fifth to every converter transient. Third round, with the DAC and samplers drawn: the planted DAC faults run in the DAC's own configuration and are caught by LVS, so the model bench no longer reruns for them; the models configuration's copy of the DAC mismatch row left, since the DAC's locked row holds it on the same extracted array; the placement run measures every boundary level, so no second run is needed for an interpolated one. The extracted netlists make each converter transient about a quarter dearer (doc/failures.md).
     - the CPU time that .ci/run prints: 223.9 core-minutes and 42.5 minutes on 8 cores in the clean-clone run of 866ab28, and after the second round 211.6 core-minutes and 42 minutes in that of 6eaf718, each with every row met and SIGNOFF PASS on both configurations; with the DAC and samplers drawn and extracted, 296.0 core-minutes and 42 minutes in that of 686a9f0, with SIGNOFF PASS on all four configurations. The budget is not met, and ci_cpu_budget stays in signoff/pending with its measurements and attempts in doc/failures.md.
   * - R25
     - The model's settling lead counted from the strobe, which lags CLK's falling edge by about 0.35 ns at ss_cold, and on capacitor 8's one-unit half rather than on capacitor 1.
     - minor
     - The decision bench moves a half of capacitor 1 with the same first decision, on a top plate of its own, times t_move from CLK's falling edge and prints the strobe's lag; the model bench takes move_lead = period/2 - t_move.
     - tests/test_model_bench.py (decision figures with a known strobe lag give the expected lead; a move past the next edge, a missing lag and a lag outside the move fail); decision bench at every corner: the move 1.71 ns, 2.69 ns and 1.43 ns after CLK's falling edge at tt, ss_cold and ff_hot with the strobe 0.22 ns, 0.35 ns and 0.16 ns after it, so the model's lead is 3.29 ns, 2.31 ns and 3.57 ns at 100 MHz.
   * - R26
     - At ss_cold and 120 MHz a conversion after an input near full scale fails the stretch row, given as met; no wake-up time was given.
     - minor
     - Stated in README, datasheet and pending.
     - no bench; start-up runs of de31463
