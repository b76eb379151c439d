# Design failures

Each entry gives what failed, its cause and the fix.

## Operating point of the floating array

The first whole-converter transient stopped before its first step: gmin and source stepping failed and every node went to NaN. VTOP and VCS float on 256 MIM units each while the samplers are open, so Newton iterations drove them far outside the rails, where the PSP models returned NaN. The converter benches now start both nodes at VCMP with `.ic`, which is what the first tracking phase gives them anyway.

## d_cosim loads the sequencer once per process

A deck that ran a short calibration transient, changed the input levels with `alterparam` and ran again after `reset` got a sequencer with no ports on the second run (`mismatched XSPICE/co-simulator input counts: 5/0`). Icarus is loaded into ngspice once and cannot be started a second time in the same process. Each converter transient is now an ngspice process of its own, started by scripts/convert_bench.py.

## d_cosim vector order and output delay

The sequencer first ran with its ports scrambled: d_cosim maps the first node of each bracket to the most significant bit of the Verilog vector, so the wrapper's vectors are now listed with CLK and SAMPLE as their top bits. Its outputs also came 1 ns late, because d_cosim's `delay` defaults to 1 ns. The model now sets 10 ps.

## Preamplifier bias node kicked by the tail switches

The first tail mirror was 120 um wide with no decoupling. Switching its drains from 0 V moved their triode channel charge onto the bias node, which rose by 42 mV. The tail then ran at about 136 uA instead of 100 uA, the preamplifier outputs fell to 0.18 V, and the latch never decided. The mirror now has 0.5 um fingers and a 1.35 pF MIM capacitor on the bias node, so the kick is about 10 mV.

## Offset that followed the held decision

The StrongARM outputs first drove the NAND set-reset latch directly, so their loads depended on the stored CMP. This gave a systematic offset of -0.33 LSB in high gain and -0.57 LSB in low gain. Each output now drives a kit inverter into a NOR set-reset latch, and the offset is 0.02 LSB.

## Preamplifier loads too weak

Triode loads of 0.2 um to 0.5 um width pushed the outputs to 0.1 V to 0.6 V. Loads of L = 1 um, fed by the same replica, hold the output common mode at 0.81 V to 0.89 V over the three corners. Low gain alone switches off part of the load, because with a single load the low-gain common mode sat near 1.13 V.

## Offset search unresolved at ss_cold

Comparisons near the threshold had not resolved 1.5 ns after the strobe at ss_cold, and the offset bench printed nothing. Each trial now runs 4 ns past the strobe.

## Slow boost start at ss_cold

The thick-oxide gate-connect PMOS, with |Vgs| equal to VDD, was barely on at ss_cold, and the switch gate rose only after 3.5 ns of the 5 ns track phase. A thin-oxide transmission gate on the logic phases now charges the boost capacitor's bottom plate to VIN at once, and the gate connect is wider.

## Sampling instant moved with the input

With the bottom plate grounded at the edge while a boosted input device was still on, the switch gate followed the top plate down, and the turn-off instant moved by 243 ps over the range at ss_cold. The boosted input device was removed and the bottom plate floats at the edge. The instant now moves 6 ps to 9 ps.

## Switch gate kicked at the hold and track edges

The gate connect's own gate edge lifted the switch gate by 0.2 V at the hold edge (Vgs 1.2 V at ss_cold), and at the tracking edge the pull-down and gate-connect edges pulled it below ground (gate-drain 1.225 V). The gate connect now switches on a delayed phase, and a second, smaller pull-down on a later phase holds the gate until the connect is on.

## Pedestal residual of the VCMP sampler

Sampled alone, VCS fell by 11 mV to 18 mV against 6 mV to 13 mV for VTOP, which left a residual of 2 LSB to 2.7 LSB. VIN's 50 ohm source takes half of the switch charge, while behind VCMP's 1 kohm nearly all of it stays on VCS. The switch was narrowed from 18 um to 14 um and VCMP got 20 pF of decoupling inside the core. The residual is now 1.36 LSB at tt and 1.52 LSB at ff_hot (sampled bench, schematic), against the 1.5 LSB budget.

## Boundary inputs off their levels

Boundary inputs placed with a measured DAC step still missed their levels by up to 0.8 LSB. At the strobe the preamplifier's feedback onto the floating inputs scales VTOP - VCS to about 0.85 of the input difference, and the large early moves run through a region where the input capacitance differs. The convert bench now converts the step 1 input a second time 2 LSB higher to measure that scale, and places each input from the VTOP - VCS seen at its own step's strobe.

## Comparator offsets over their budgets

With an input pair of 18 um2 a side, low-gain loads of 0.45 um by 1 um and a latch whose regenerative pairs were minimum length, 30 mismatch samples of the offset bench (signoff sim on the schematic, 2026-12-24) gave a 3 sigma high-gain offset of 1.71 LSB at tt and 1.99 LSB at ss_cold, and a 3 sigma offset step of 0.88 LSB at tt and 1.45 LSB at ss_cold, against 1.5 LSB and 1.2 LSB. The kit's threshold mismatch of 3.9 mV um gives the input pair alone about 0.4 LSB of sigma, common to both modes. The low-gain offset (sigma 0.75 LSB at tt) exceeded the high-gain one (0.56 LSB), which points to the latch, divided by a preamplifier gain that is smaller in low gain at the strobe. The input pair is now 36 um2 a side (L = 1 um), the low-gain loads are 0.9 um by 2 um, the latch's input pair is 4 um by 1 um and its regenerative pairs are at L = 0.2 um. The offset bench then gives 1.24, 1.33 and 1.37 LSB for the high-gain offset and 0.67, 1.03 and 0.81 LSB for the step at tt, ss_cold and ff_hot, and the decision time at tt goes from 0.51 ns to 0.56 ns.

## Pedestal residual from VCMP's dip

After the switch was narrowed and VCMP got 20 pF of MIM decoupling, the residual was still 1.35, 0.87 and 0.42 LSB at 0.25 V, 0.65 V and 1.05 V at tt and 1.52 LSB at ff_hot (sampled bench, signoff sim on the schematic, 2026-12-24). The part common to all three, about 0.9 LSB, was not charge injection. VCMP itself stood 3 mV below its source at the end of each track phase, because restoring VCS and forming the replica's channel draw about 60 fC from VCMP in a few nanoseconds, and behind 1 kohm that charge comes from the decoupling. A smaller boost capacitor in the replica changed the dip by under 0.3 mV, which ruled out the bootstrap's own charge. Four NMOS capacitors of 11.5 pF, placed under the MIM decoupling, cut the dip by about 1.6 mV, and the residual is 0.80, 0.35 and -0.09 LSB at tt and at most 0.93 LSB at ff_hot in the same kind of run.

## Range below its window after the input pair grew

With the larger input pair, the convert bench at tt measured a range of 0.819 V with VREFP at 0.897 V, under the 0.82 V to 0.84 V window, and the mid-scale input at VCMP + 17.4 LSB of 3.125 mV then fell 0.02 LSB from a transition and read one code off the fitted line. The pair's gate capacitance adds to the top-plate parasitic of VTOP and of VCS alike, so the DAC's share of the top plate fell by 1.6%. VREFP is now 0.91 V.

## Memory of the low-gain preamplifier

With the high-gain loads switched by EN_HIGH alone, the outputs of a low-gain preamplifier returned to VDDA after its decision through the two small low-gain loads only. A residue of about 57 LSB left the next small comparison's threshold 1.52 LSB apart between the two signs of that residue at ff_hot and 100 MHz, and 3.21 LSB apart at 120 MHz (memory bench, signoff sim on the schematic, before the fix). The high-gain loads now stay on except during a low-gain comparison, through one kit gate on ENH and ENL, so both load pairs restore the outputs once the tail is off. The memory is now -0.09, -0.07 and -0.16 LSB at tt, ss_cold and ff_hot at 100 MHz and -0.17, -0.15 and -0.36 LSB at 120 MHz (memory bench, signoff sim on the schematic with estimated wire loads, commit 634f751).

## Input read during tracking

With the sequencer's output delay raised from 10 ps to 0.3 ns, the convert bench placed the boundary inputs 0.2 LSB below their levels instead of 0.3 LSB above, and the mid-scale input read one code off at tt. The script read each input from v(vin) at a fixed time after DONE, which the larger delay moved 0.3 ns into the tracking phase, where the sampler's charging current pulls VIN 1.3 mV below its source through 50 ohm. The bench now reads the input from the source node, and the inputs lie 0.30 LSB to 0.32 LSB above their levels again at tt.

## Metastable latch in the preamplifier bench

At ss_cold the preamplifier bench's operating point left the set-reset latch at its metastable point despite a nodeset on CMP, and the bench stopped. A 20 kohm pull-down on the small-signal copy's CMP now holds the latch low, where it draws no current.

## Gate overshoot on the sampler's bottom-plate devices

The sampled bench printed a worst gate-source voltage of 1.349 V at ff_hot (VDDS 1.32 V) on the bottom-plate pull-down and a worst gate-drain voltage of 1.338 V on the transmission gate's PMOS. Both come from the coupling of a fast input edge into a CMOS gate's output, which lifts the node 15 mV to 30 mV above VDDS for about 20 ps while the device's other terminal sits at ground. The overshoot is inherent to the kit gates, so the cure has to be in the devices it reaches. The project row device_stress holds the worst gate-source and gate-drain voltage of the thin-oxide devices minus the corner's VDD at or below zero. The attempts, each a sampled run through signoff sim on the schematic (at ff_hot and ss_cold for the first four):

1. Bottom-plate pull-down and the transmission gate's PMOS in thick oxide (4 um by 0.45 um). The sampled SFDR fell from 67.9 dB to 52.9 dB at ss_cold, under its row, because a thick-oxide PMOS barely conducts at mid-scale inputs there.
2. The same with a 10 um thick-oxide PMOS. The SFDR was 56.6 dB at ss_cold and 71.1 dB at ff_hot, against the 60 dB that the sampler is budgeted.
3. Pull-down in thick oxide, the PMOS back in thin oxide and driven from a new phase pgate (an AND of trk and its delayed copy, inverted), so it turns on only after the NMOS has lifted the bottom plate. The SFDR rose to 73.8 dB at ss_cold and 80.4 dB at ff_hot, and the stress fell to +0.5 mV at ff_hot, but at ss_cold pgate dips 80 mV below ground at the hold edge while the input sits at 1.05 V, which gave +53 mV.
4. As 3, with the gate hold-down doubled to 6 um and pgate driven by an inv_1. SFDR 72.2 dB at ss_cold and 79.1 dB at ff_hot, stress +0.5 mV at ff_hot and +50.8 mV at ss_cold, where the main switch's gate also dips 39 mV below ground at the tracking edge (gate-source 1.089 V against VDDS 1.08 V).
5. As 4, with the falling edges of trkb1 and trkb ramped by discrete inverters whose NMOS are 0.74 um by 0.5 um (the PMOS as in inv_1 and inv_4, so the hold edge keeps its speed), and pgate driven by a NAND of trk and dly2 through 21 kohm of rppd, with a 0.15 um by 20 um NMOS (gate at VDDS) bleeding about 1 uA from pgate. Run signoff sim signoff/heastep.toml sampled --corner ss_cold on the schematic sampler: stress -4.0 mV, SFDR 71.0 dB, pedestal 0.78 LSB. The margin was held by trk, which still fell 26 mV below ground at the tracking edge while the input sat at 1.05 V.
6. As 5, with the trkb1 pull-down at 1 um long, gdly driven by a discrete inverter with a 0.74 um by 0.5 um NMOS, and a 20 fF MIM capacitor on trk. Runs signoff sim signoff/heastep.toml sampled --corner X on the schematic sampler, at ss_cold, tt and ff_hot: stress -11.8, -16.2 and -15.7 mV, SFDR 70.1, 71.3 and 71.7 dB, pedestal 0.80, 0.83 and 0.94 LSB. The bleeder's gate at VDDS, though, saw a gate-drain voltage 7 mV above VDDS whenever pgate dipped below ground at the hold edge.
7. As 6, with the bleeder diode-connected. Same runs at ss_cold, tt and ff_hot: stress -12.4, -16.3 and -16.0 mV, SFDR 69.3, 71.4 and 71.4 dB, pedestal 0.80, 0.83 and 0.94 LSB.

The seventh circuit is kept and meets the row at every corner. Two effects had set the earlier figures. A kit inverter whose output starts to rise first pulls it below ground, because at 1.08 V its input falls through a range where neither device conducts well, and an NMOS whose gate falls returns part of its channel charge to the node it held. Both reached the thin-oxide gates at the tracking edge (trk, and the switch gate through xpd and the gate connect) and pgate at the hold edge. Each of those falling edges now ramps over 150 ps to 200 ps while the opposite edge keeps its speed, trk carries more capacitance, and the resistor on pgate filters the edges out. In hold, pgate at VDDS against the bottom plate at ground had no margin at all, so the 0.5 mV of overshoot at tt and ff_hot and a 0.8 mV dip of the bottom plate, coupled from trk, each broke the row. The bleeder keeps pgate 19 mV to 23 mV below VDDS there, and the PMOS stays off up to the 1.05 V input. At the crossings of supply, temperature and passives (make crossings on commit ac14233) it is met too, at worst -0.007 V at ss, 1.08 V and 105 C, where the sampler of commit d59754e had printed +0.031 V.

The worst figure at every corner is now the PMOS's gate-drain voltage in hold, when the bench's 0.4 V input step in 1 ns lifts pgate by about 8 mV through the PMOS's gate-source overlap. The next are trk and the switch gate, 15 mV to 18 mV below ground at the ss_cold tracking edge, against the 30 mV that the 1.05 V input leaves. The ramped edges start the boost later. In a transient of the sampled bench's first conversions at ss_cold, the gate reaches VIN + 0.9 V 1.6, 2.6 and 1.8 ns after TRACK rises at 0.25 V, 0.65 V and 1.05 V, against 1.2, 2.2 and 1.1 ns for the fourth circuit, inside the 5 ns track phase. The bleeder draws 0.87 uA to 1.2 uA per sampler in hold over the corners, about 2.7 uW for both samplers at tt. On the whole converter, signoff sim signoff/heastep.toml convert --corner tt gives a code error of 0 LSB with no corrections and a power of 95.1 uW, and 0 LSB at 12 MS/s.

## First drawn comparator never decided

The first layouts of the comparator passed DRC and LVS, but on the extracted netlist the decision bench's comparison at 0.5 LSB never flipped CMP. The inputs, the latch's internal nodes and STROBE were wired asymmetrically, and STROBE carried about 17 fF of wiring that the schematic never estimated, which gave the latch a systematic offset above 10 mV. The layout now mirrors every pair about one axis, each latch pair shares one track split at the axis (dinp and dinn 4.39 fF each, setb and rstb 13.8 fF and 13.7 fF), and STROBE carries 6.7 fF.

## Wire estimates against the extracted comparator

The extracted wiring came out at 16.3 fF and 16.5 fF on the preamplifier outputs (estimate 8 fF), 16.5 fF on the tail (6 fF), 13.8 fF on setb and rstb (4 fF), 19.8 fF on the high-gain load gate (4 fF) and 21.6 fF and 22.8 fF on the enables (5 fF), from signoff's extraction of the comparator with capacitance only. The estimates were two to five times low, so the schematic figures of the comparator benches were optimistic. Every bench now simulates the extracted comparator, and the schematic has no estimates left.

## Memory at low supply and high temperature

The crossings run on the schematic (make crossings on commit 0c715d8) printed a memory of -0.40 LSB at ss, 1.08 V and 105 C and -0.34 LSB at ff, 1.08 V and 105 C, against 0.25 LSB, and -0.85 LSB and -0.73 LSB at 120 MHz. A probe of that run showed 29 mV and -24 mV left across the preamplifier outputs just before the next edge, so the loads alone were too weak to restore the outputs there. A PMOS from each output to VDDA, gated by ENL, now resets the outputs whenever the tail is off. The same bench gave 0.0004 LSB and -0.016 LSB on the schematic and 0.018 LSB and -0.029 LSB on the extracted comparator at those two crossings, and the case is kept as the project row memory_hot_low_supply.

## Offset step and energy ratio on the extracted comparator

The clean-clone CI run of commit a379055, the first with every bench on the extracted comparator, missed two rows that the schematic had met: offset_step_budget at ss_cold, a 3 sigma offset step of 1.34 LSB against 1.2 LSB (0.96 LSB on the schematic with estimated wire loads), and energy_ratio at tt, 0.742 against 0.70 (0.654 on the schematic before the repairs). The extracted wiring loads the preamplifier outputs and the enable nets two to five times the estimates, which lowers the low-gain gain at the strobe, 3.97 at ss_cold, by which the latch's offset is divided in steps 1 to 5. The outputs also swing between VDDA and the output common mode in every comparison, so that charge and the enable nets' switching set a fixed energy of about 0.42 pJ per comparison, which the low-gain steps pay in full. The attempts, each an energy run at tt and 30 offset samples at ss_cold through signoff sim on the extracted comparator:

1. Low-gain tail at 15 times the bias diode instead of 12. The offset step fell to 0.65 LSB, and the energy ratio rose to 0.750.
2. As 1, with the high-gain loads' gate taken from the ungated EN_HIGH and EN_LOW, so it toggles twice a conversion instead of in every low-gain comparison, and the latch's input pair at 2u by 1u instead of 4u by 1u, which takes about 18 fF off each preamplifier output. The offset step was 0.65 LSB and the energy ratio 0.703.
3. As 2, with the low-gain tail at 14 times the diode and the output reset pair at 0.6 um. The offset step is -0.98 LSB at worst (ss_cold), the high-gain offset 1.18 LSB (ff_hot), and the energy ratio 0.699.

The third is kept. The energy ratio meets its row by 0.001 only, so any change that adds capacitance to the preamplifier outputs or the enable nets must be checked against it. Shorter enable routes in the layout are the next saving. The low-gain output common mode falls with the larger tail, to 0.755 V at tt, 0.766 V at ss_cold and 0.713 V at ff_hot (preamplifier bench, extracted), so ff_hot lies under the 0.75 V of the plan's budget. The input pair keeps about 0.4 V across it there, which holds it in saturation at the small residues that the low-gain steps resolve.

## Code port wider than 32 bits in d_cosim

With D added, the sequencer's one output vector grew to 38 bits, and a converter transient of two conversions took over 7 minutes of CPU instead of about one. The Icarus shim of d_cosim reads a single 32-bit word of each port's value, so the bits above 32 were never read properly and kept the bridges busy. The wrapper now gives D its own 8-bit output port beside the 30-bit control vector, and d_cosim still sees one output list, port after port. Warm-up plus one conversion then took 60 s and D equalled the sum of its decisions (code 144 at 0.701 V, tt).

## DAC bench load against the converter's range

The first model run took its LSB from the DAC bench, whose 200 fF linear estimates of the comparator input give a 15.5% top-plate parasitic and an LSB of 3.005 mV, a range of 0.769 V where the convert bench measures 0.828 V at tt. The model's full-scale sine would have clipped. The model bench now runs the DAC deck with the comparator itself on VTOP and VCS, idle as while the array samples, which gives 8.8% and 3.242 mV (range 0.830 V). With the comparator's preamplifier held on instead, the static gain of the preamplifier distorts the moves (2.65 mV, step errors of 0.6 LSB), so that load does not stand for the converter either.

## Model bench over its CPU budget

The first complete model bench at tt took 5 min 14 s of CPU against the 5 core-minutes allowed a corner, 219 s of it in the transistor staircase of seven inputs. Inputs near mid-scale leave steps 1, 7 and 9 with less than 1 LSB of overdrive in every conversion, so each conversion costs about 27 s. The staircase now has six inputs 0.25 LSB apart, which still brackets a transition within 0.625 LSB of the model's, and a second staircase is run only when the first lies wholly on one side.

## Energy ratio with the routed sequencer's delay

With the d_cosim delay taken from the routed sequencer (0.57 ns at tt instead of the 0.3 ns stand-in), the preamplifier's enables arrive later in every step of both runs, and the energy ratio rose over its 0.70 limit. That run was made on an intermediate commit that is not in the history, so its figure is not given here. The attempts, each an energy run at tt and 30 offset samples at ss_cold through signoff sim:

1. Bias replica and diode at 0.25 um instead of 0.5 um, for half the bias current. The kit's PCell at that width breaks DRC and LVS (no contacted active), and the extracted bias branch carried no current.
2. Both at 0.3 um, the narrowest contacted width (1.07 uA of bias). The energy ratio was 0.6975, but the narrow devices no longer track the loads: at ss_cold the tails rose by 12% and the output common mode fell to 0.69 V and 0.74 V, and in 4 of 30 mismatch samples the high-gain outputs collapsed to 0.3 V, so the offset search never saw a 1.
3. Both at 0.4 um (1.38 uA). Energy ratio 0.6987, and one of 30 samples at ss_cold still collapsed in high gain.
4. Bias branch unchanged and the low-gain tail at 13 times the diode instead of 14 (21.5 uA at tt). Energy ratio 0.6975, offset step 3 sigma -1.05 LSB at ss_cold against 1.2 LSB, high-gain offset 1.18 LSB.

The fourth is kept. The ratio now meets its row by 0.0025, and the offset step by 0.15 LSB at ss_cold. The memory rows held (-0.095 LSB at ff_hot, -0.126 LSB at 1.08 V and 105 C), and the drawn comparator stayed DRC- and LVS-clean.

## Planted DAC fault crashed the model bench

In the first CI run with the planted unit typo (the DAC's unit capacitor a tenth of its length), the model bench stopped at ff_hot: the transistors' 127/128 transition lay beyond both staircases, and the bench exited with an error, so signoff counted no value and the fault as not caught, although the model's SNDR had fallen far below its row. That run was made on an intermediate commit that is not in the history, so its figures are not given here. The bench now prints its figures in that case, with midscale_error_lsb as the least error that the staircases allow and midscale_bracketed = 0. The staircases first stepped in the converter's own LSB, which the fault shrank to 2.0 mV, so that least error came out at 0.39 LSB of the specification and would have met the 0.5 LSB row without a transition ever being found. They now step in the specification's LSB (3.125 mV), so a transition beyond them is always more than 0.625 LSB from the model's.

## CI over its CPU budget

The first clean-clone CI runs with the model, logic and flow benches passed, but went over the 200 core-minutes that CI must stay under and the 30 minutes that it aims at. They were made on intermediate commits that are not in the history, so their figures are not given here. The additions of this stage are the model bench (under 5 CPU-minutes at each of three corners), its planted fault, which reruns the model bench at the three corners after the rows (about 11 minutes of wall time at the end of the run), the logic and flow benches (about 2 CPU-minutes), and slower converter transients with the routed sequencer's delay. Two changes mend it:

1. ngspice lowers its truncation-error tolerance trtol from 7 to 1 whenever an XSPICE device is present (it prints "Reducing trtol to 1 for xspice 'A' devices"), and the d_cosim sequencer is one, so every converter transient took 1.7 times the time points that its transistors need. bench/convert.sp now sets xtrtol = 7, which puts the default back for this deck alone. A 245 ns run at tt took 41 s instead of 69 s, with VTOP - VCS at every strobe within 4 uV (0.001 LSB) of the trtol = 1 run and the supply charges within 0.2%. Through signoff sim at tt (the deck of commit a2884b5), the convert bench took 13.7 CPU-minutes for tt and tt at 120 MHz together, and the energy bench 7.2; the code error was 0 LSB at tt and 1 LSB at 120 MHz (the input 2.3 LSB above 0.25 V, which the last CI run had read 0 LSB off at that clock), the power 94.0 uW against 94.1 uW, and the energy ratio 0.6972 against 0.6975.
2. The model bench ran its five block runs and its staircase one after another, 4 min 20 s of wall time at tt, which the planted DAC fault repeats at three corners. The block runs now run side by side, and the staircase is split into two transients of three inputs, each with its own warm-up conversion, also side by side: 2 min 8 s of wall time at tt for the same 4.3 CPU-minutes. The input 0.31 LSB below VCMP, now the first of the second half, read 127 where it had read 128 after the input 0.25 LSB below it, so the transistors' transition lies within a few hundredths of an LSB of that input, and model_agreement at tt moved from 0.0001 to 0.25 LSB, one step of the staircase, as it was in the earlier CI runs.

The convert bench's separate placement transient stays: the inputs at their design levels lay 0.46 LSB to 0.82 LSB above the decision levels that the circuit draws at tt (placement runs of the same signoff sim), against the 0.3 +/- 0.12 LSB that the bench accepts, so a first measurement at the design levels would be repeated at every corner anyway.

The clean-clone CI run of a2884b5, with both changes, printed 142.8 core-minutes and took 24 minutes on 8 cores, 1052 s in the rows and 352 s in the planted faults, and signed off both configurations with every row met. The clean-clone CI run of 4744991 printed 126.5 core-minutes and took 21 minutes, 959 s in the rows and 249 s in the planted faults.

## Preamplifier amplified the previous residue

In steps 2 to 9 the latch's reset on the rising edge turned the preamplifier's tail on about 0.25 ns after the edge, while the array's half moved only after the routed sequencer's clock-to-output delay and the array's driver. Until then the preamplifier amplified the previous step's residue, whose sign is the previous decision, and pulled the next threshold towards repeating it. The memory bench moved its second residue 0.3 ns after the edge and did not see this. It now runs steps 1 and 2 on the array itself: VTOP starts one half of capacitor 1 away from VCS, and the half moves through the array's own driver at the routed sequencer's delay from flow/heastep_sequencer/clock_to_output.txt. On the circuit of that time (signoff sim signoff/heastep.toml memory --corner ss_cold on commit 8a96dc6, extracted comparator, schematic array) it printed a memory of -0.59 LSB at ss_cold and -1.48 LSB at ss, 1.08 V and 105 C, and -1.09 LSB and -2.52 LSB at 120 MHz, against the 0.25 LSB of both memory rows.

The array now moves straight from the latch's decision, in the half cycle in which it is made. Of the three ways open, this one makes the order independent of the sequencer's delay and of the driver. Enabling the tail from the edge that moves the array would still race the array's driver, and a kit delay cell that blanks the tail would have to cover the slowest sequencer and driver at every corner out of the preamplifier's settling time. The comparator brings out its decision pulses ONE and ZERO. spice/heastep_steering.spice passes them only while CLK is low and sets one half of the capacitor of the step that the sequencer announces (STEP1 to STEP8), a set-reset loop of two kit cells per half, held until the strobe enable falls. With that circuit, the memory bench printed 0.0004 LSB at tt and 0.005 LSB at tt, 1.08 V and 105 C (signoff sim on commit c688bb2).

Its cost, from the clean-clone CI run of 38c8b22:
- Gain at the strobe: unchanged in both modes, since the preamplifier still starts from reset at the edge. The preamplifier bench, with its input step now before the edge, gives 6.85 and 9.34 at tt and 4.78 and 8.17 at ss_cold in low and high gain, within 0.003 of the same bench with the step after the edge.
- Settling: the array moves 1.43 ns, 2.23 ns and 1.24 ns after the strobe at tt, ss_cold and ff_hot (decision bench, strobe to the bottom plate's half swing at 0.5 LSB), so it has 2.77 ns or more before the next edge at 100 MHz and 1.94 ns at 120 MHz, where it had the 3.3 ns budget less the sequencer's delay after the edge before. The model takes that lead as move_lead_s, and the memory at 120 MHz is at most 0.031 LSB.
- Energy: each decision pulse charges one more gate and its route on VDDA, which raised the energy ratio from 0.697 to 0.7006 (energy bench at tt on the circuits of commit c688bb2), over its row. It was paid back as described under the next entry, and the ratio is now 0.692.
- Power: the steering's kit cells now drive the array's halves from VDDD, where the sequencer's bridges drove them before, so the power row reads 109.9 uW at tt against 94.0 uW.

A comparison that has not resolved by the next rising edge moves neither half of its capacitor. The sequencer at first read that decision as 0, which the entry on both halves set near balance mends.

## Energy of the decision pulses

The first payback tried was the low-gain tail at 12 times the bias diode instead of 13 (energy ratio 0.6974 at tt, signoff sim on the working tree of commit 19ac895). Its 30 offset samples at ss_cold gave a 3 sigma offset step of 1.39 LSB and a high-gain offset of 1.63 LSB, against 1.2 LSB and 1.5 LSB. With 60 samples it gave 1.39 LSB and 1.34 LSB, where the comparator with the tail at 13 gave 0.98 LSB and 1.25 LSB (signoff sim offset --corner ss_cold --samples 60 on both). The low-gain offset's sigma rose from 0.63 LSB to 0.76 LSB, more than the gain at the strobe explains, and the tail stayed at 13. Note that any change to the comparator's devices draws every mismatch sample afresh, because the extracted netlist lists the devices in another order, so a 30-sample figure can move by a few tenths of an LSB without any change to the circuit that matters.

The kept payback removes the comparator's set-reset latch. The steering already holds each decision in its half, so it now holds step 9's decision too (B9), and the sequencer reads the nine held decisions (B1 to B9) at the edge that ends step 9 instead of registering CMP at every step. The latch's two NOR gates, CMP and its route no longer switch on VDDA, and the code is now read from the same state that moved the array. The energy ratio is 0.692 at tt, and the 3 sigma offset step and high-gain offset 0.84 LSB at ss_cold and 1.11 LSB at ff_hot (30 samples), in the clean-clone CI run of 38c8b22.

## Decision pulses shorted in the first steering netlist

In the first steering netlist the buffered pulses were named one and zero beside the ports ONE and ZERO. ngspice folds case, so each buffer's output was tied to its own input. The pulse then rose only to 0.35 V, no decision moved the array, and the decision bench's second comparison never flipped. The internal nets are now onebuf and zerobuf.

## Window gates toggled by the clock

The first steering gated each step's window with CLK in eight kit gates, so every clock edge switched them all. The convert bench at tt printed 114.4 uW against 94 uW before, 40.8 uW of it on VDDD (signoff sim on commit c688bb2). The two decision pulses are now gated by CLK instead, and the step lines go straight to the holding cells.

## Memory bench's operating point at ss_cold

With the array in the memory bench, VTOP is precharged one half of capacitor 1 above VCMP, at about 0.85 V, where an NMOS precharge switch with its gate at VDD barely conducts at ss_cold. The operating point failed in some trials ("timestep too small" after gmin and source stepping). The precharge switches are now transmission gates.

## CI over its CPU budget with the steering

The clean-clone CI run of 38c8b22 signed off both configurations but printed 298.6 core-minutes and took 54 minutes on 8 cores, and the one of 7b8f1de printed 203.7 core-minutes and took 36.6 minutes, against the 200 core-minutes that CI must stay under and the 30 minutes that it aims at. Single benches through signoff sim at tt on this machine, with other runs beside them, show where the time goes (commit b1fead7, before the delay cells, and for the model bench 7b8f1de). A conversion of the whole converter costs about 32 s of CPU wherever its input lies, and every transient adds about 12 s of set-up and a warm-up conversion. The convert bench at tt took 1264 s for its two clocks, the energy bench about 15 minutes, the model bench 7.7 CPU-minutes (its search of ten conversions 345 s of that), the offset bench 678 s for its 30 samples, the sampled bench 220 s and the memory bench 96 s a run.

Changes made, none of which weakens a check:
- The convert bench's placement run converts the seven boundary inputs and the scale probe alone, nine conversions instead of twelve.
- The memory bench runs at the corner's clock, so the rows take 100 MHz only, and `make memory-120` records the 120 MHz figure outside CI. Each run of the bench halves, to 96 s at tt.
- The model bench's search starts at the model's transition. It does not save CPU at tt, because the model lies 0.1 LSB to 0.2 LSB from the transistors and the search still needs eight to ten conversions (7.7 CPU-minutes before and 8.1 to 8.6 after, three runs). It does save the fault's runs, which stop after eight conversions where the transition lies outside the span.
- The steering holds each half in a cell of seven devices instead of a kit a22oi and inverter (ten). In a three-conversion converter transient at tt run side by side (the circuits of commits 6b2db48 and bc97750), that took 126.0 s against 139.1 s, with the same codes.

Changes tried and rejected, each on a three-conversion transient of the converter deck at tt (warm-up, an input 0.31 LSB above VCMP and the step 4 boundary input) on the circuit of commit 7b8f1de, measured against that deck unchanged. A change was to be kept only where every code stayed the same and VTOP - VCS at every strobe moved by less than 0.001 LSB:

| Change | CPU | Codes | Largest move of VTOP - VCS |
|---|---|---|---|
| none (sparse solver, tran 0.1n, reltol 1e-4) | 109.6 s | 128, 238 | |
| `option sparse` | 104.9 s | same | 0 LSB |
| `option klu` | 109.2 s | same | 0.0014 LSB |
| time-step ceiling 0.2 ns | 104.9 s | same | 0.012 LSB |
| KLU and 0.2 ns | 102.9 s | same | 0.018 LSB |
| reltol 3e-4 | 81.1 s | same | 0.0088 LSB |
| reltol 1e-3 | 59.6 s | same | 0.020 LSB |

ngspice's default solver is already the sparse one, KLU is no faster on this netlist, and the time-step ceiling is not what limits the steps. Only reltol saves time, and it moves VTOP - VCS by more than the 0.001 LSB allowed, as does KLU alone, whose figures differ from the sparse solver's by rounding. The device models take most of the time (110 s of the 125 s of one run in matrix loading), so the cost of a transient follows its device count.

The delay cells on the step lines, which the window against an early step line needs (below), add 72 devices to every converter transient and cost about a fifth more CPU in each (125.5 s against 104.9 s in the same three-conversion transient, the steering of commit 6b2db48 against that of 7b8f1de, side by side). The lean hold cells pay back about half of that.

The clean-clone CI run of 866ab28, with all of the above, signed off both configurations with every row met, but printed 223.9 core-minutes and took 42.5 minutes on 8 cores (rows 1557 s, planted faults 937 s). Its run folders give, from each run's deck to its log, about 76 minutes to the convert bench's twelve transients, 34 to the model bench's rows and 27 to its planted fault, 33 to the 90 offset runs, 17 each to the energy and sampled benches, 11 to the steering bench and 11 to the memory bench. Eight runs of one converter deck side by side took as much CPU each as one alone, so the figure is work and not contention. The CI budget is not met: against the 150 core-minutes asked for before the DAC and samplers are drawn it is 74 over, and against the 200 that CI must stay under 24 over, and the item stays in signoff/pending. The three recorded attempts are the solver and time-step measurements, the search from the model's transition and the lean hold cells above. What is left without dropping a row is fewer devices in every converter transient or fewer transients: a first search round of six inputs would save about five of the model rows' minutes, and the delay cell on STEP1, which no decision pulse can race, eight devices.

## CI over its CPU budget, second round

The CPU time of one transient is not a steady measure on this machine: the same 245 ns converter transient, with the same 28646 Newton iterations, took 92 s to 135 s of CPU depending on the runs beside it. Settings that change the work are compared below by their iteration counts, and CPU times are given only where the work itself differs. A converter transient takes about 280 accepted time points a clock cycle: about 70 at the 0.1 ns ceiling in the quiet parts of the cycle and the rest around the two edges, at about 3.5 iterations each. The device models take nine tenths of the time.

Solver settings, each measured on a 245 ns run of the converter deck (warm-up and the step 1 boundary input of the placement run) at tt, and where it looked useful at ss_cold and ff_hot too, on the circuit of commit e66b555. As in the first round, a setting was to be kept only where every code stayed the same and VTOP - VCS at every strobe moved by less than 0.001 LSB:

| Setting | Iterations against the deck as it was | Largest move of VTOP - VCS |
|---|---|---|
| xtrtol 10 (was 7) | -7%, -10%, -9% at tt, ss_cold, ff_hot | 0.0009, 0.0006, 0.0005 LSB: kept |
| xtrtol 14 | -16%, -19%, -16% | 0.0006, 0.0020, 0.0015 LSB |
| chgtol 2e-14 (default 1e-14) | -14% at tt | 0.0013 LSB |
| chgtol 3e-14 | -21%, -25%, -21% | 0.0008, 0.0021, 0.0008 LSB |
| chgtol 5e-14 | -30% at tt | 0.0017 LSB |
| chgtol 1e-13 | -42% at tt | 0.0040 LSB |
| method trap | -21% at tt | 0.0037 LSB |
| abstol 1e-10 | -1% at tt | 0.0004 LSB |
| maxord 3 | the same iterations | none |
| chgtol 5e-15, tighter | +16% at tt | 0.0006 LSB |

The tighter run shows that at tt the deck as it was lies within 0.0006 LSB of a finer solution, so the 0.001 LSB rule sits just above the solution's own spread. Every code was the same in every run. The supply charges moved by at most 0.1% at xtrtol 10.

Bench changes, each judged by the figures of the bench before and after at tt (signoff sim on commit e66b555 and on the change):
- The sampled and model sampler decks take the steering's idle outputs (bench/steering_idle.spice, each half and B9 held low through the on-resistance of its output inverter's nmos) in place of its 203 transistors, which stand reset through runs that never compare. The sampled bench took 188 s of CPU against 365 s; the SFDR moved from 71.362 dB to 71.354 dB, the pedestals by at most 0.0009 LSB and the device stress not at all. The model's sampler run took 62 s against 140 s of wall time, and its pedestal moved by 0.00004 LSB.
- The offset bench bisects over about +-1.25 LSB in seven comparisons a mode and over +-5 LSB in nine only where the first search saw one decision, and the memory bench over +-1 LSB in six and +-4 LSB in eight. The narrow search lies on the wide one's grid, so the figures are the same where the threshold lies inside it: offset_low_lsb 0.14528 and offset_high_lsb -0.13961 for seed 1 at tt before and after, and memory 0.0143 LSB at tt. Two samples of the offset bench took 53.5 s against 60.1 s, since each run also starts ngspice and reads the kit.
- The DAC bench holds each move 2 ns instead of 6 ns, 35 time constants of the largest half at tt. Over the 30 seeds at tt the worst step error moved from 0.126542 to 0.126521 LSB, the parasitic share not at all, for 131 s of CPU against 212 s.
- The model bench's search spans 0.6 LSB instead of 1 LSB around the model's transition, one resolution step past the 0.5 LSB row, which any transition beyond fails wherever it lies. The widening transient converts three inputs instead of four. At tt the search took nine conversions and gave 0.2 LSB (tt before: 0.2 LSB in the CI run of 866ab28).
- The convert bench's placement run converts five of the seven boundary inputs (steps 1, 4 and 5) and interpolates the levels of steps 2 and 3, each level's distance from its design value taken as a straight line between its measured neighbours. On the placement runs of e66b555 at the three corners and both clocks, each of which measured all seven levels, that missed the levels of steps 2 and 3 by at most 0.040 LSB (ss_cold at 120 MHz), well inside the 0.12 LSB within which the bench accepts a placement; interpolating from steps 1 and 4 alone missed by up to 0.172 LSB. An input that still lies off its level is placed again by a second run, as before.

Tried and dropped:
- A search that estimates the transition from the residue at step 9's strobe. At tt both first inputs read 127 with step 9 deciding 1 on a residue of +0.8 LSB, while the code changes where step 7, 0.01 LSB from its threshold, flips: the estimate pointed 0.8 LSB the wrong way and cost a transient more.
- A scale for the placement from the warm-up conversion instead of the probe: the warm-up, the first conversion after EN, gave 1.38 V/V against the probe's 0.897 V/V at tt.
- Solver settings beyond xtrtol 10, which the table above rejects.

The model bench stays one bench, so its planted DAC fault still reruns the transistor search at every corner: the locked rows model_sndr and model_agreement both take their figures from the bench model, and splitting the block runs from the search, as the plan's CPU budget section asks, needs the second row's figure renamed in the lock.

The clean-clone CI run of 6eaf718, with all of the above, signed off both configurations with every row met and printed 211.6 core-minutes in 42 minutes on 8 cores (rows 1482 s, planted faults 966 s), against 223.9 core-minutes for 866ab28. From each run's deck to its log, with the run of 866ab28 in brackets: the convert bench took 68 minutes (76), the model bench's rows 34 (34) and its planted DAC fault 28 (27), the offset runs 26 (33), the energy bench 19 (17), the steering bench 15 (11), the sampled bench 12 (17), the memory bench 10 (11), and the DAC bench and its fault 2 each (6 each). The steering and energy benches, which did not change or do less work, took longer than in the run before: the 245 ns converter transient above took 107 s of CPU alone and 107 s to 135 s beside seven copies of itself, so one run's figures against another's move by a tenth or more with what runs beside them, and this round saved less than its parts promised. The model bench did not get cheaper. Its search's conversions cost about 50 s each beside the other runs, and at tt and ff_hot the transistors' transition lay 0.2 LSB from the model's, which takes nine conversions in three transients. Its planted DAC fault reruns it whole, and there the model and the transistors agree within 0.4 LSB, so the fault's search took nine or ten conversions at each corner too.

With this round, three rounds of attempts are recorded: the first round's solver and time-step measurements, search start and lean hold cells; this round's solver settings; and this round's bench changes. What remains is about 130 core-minutes of converter transients, at 35 s to 55 s of CPU a conversion: the convert bench's six runs of 18 conversions each (the placement of five inputs with its warm-up and probe, then the ten inputs with theirs), the energy bench's 22, and the model bench's search at three corners and again in its fault; then 26 minutes of offset samples, and the model bench's block runs with the steering, sampled and memory benches. The 150 core-minute budget is out of reach without removing a row, a corner or the planted DAC fault's target: the stretch row code_error_12msps alone takes about 33 minutes at its three corners, and the planted DAC fault's rerun of the model bench 28. The plan's split of the model bench, which would let that fault skip the search, needs the lock to give model_agreement a bench of its own. The 200 core-minutes that CI must stay under are missed too, by 12. The item stays in signoff/pending.

## Steering window against an early step line

make delay-check on commit 38c8b22 ran the convert bench at tt with the sequencer's output delay at 0.05 ns and at 1.0 ns. At 0.05 ns the placement run stopped: VTOP - VCS at the strobe of step 5 moved 0.25 V/V with the input. The steering passes a decision pulse only while CLK is low, and its window shuts one buffer and one gate after CLK rises. The latch's pulse of step k is still high then, so a STEP line that changes before the window shuts sets a half of capacitor k+1 with decision k. The routed sequencer's outputs happened to change no earlier than about 0.17 ns after CLK at the fast library, but nothing constrained that, and d_cosim gives every output the slowest one's delay, so no CI row could see the race.

Each step line now reaches its set gates through a kit delay cell (sg13g2_dlygate4sd3_1), a chain of inverters like the window's buffer and gate, so the two track over process, supply and temperature. sd2 left 0.08 ns of margin at tt and sd1 0.03 ns. The sequencer's constraints also hold STEP at least 0.15 ns after CLK at the fast library (a minimum output delay of -0.15 ns), and the flow meets that with 0.12 ns of slack. bench/window.sp bisects the latest step edge that still sets the next half, with and without the delay cells, and the project row step_window_margin holds the margin against a sequencer output at 0 ns to 0.1 ns at every corner, room for the clock skew of a top cell.

## Both halves set near balance

ONE and ZERO are kit inverters on the StrongARM's two precharged nodes, and near balance both nodes fall together before they split, so both pulses rise part way. Each half's loop latched on its own pulse, and with the comparator's set-reset latch gone nothing made the two exclusive. The array's net move was then zero, a valid midpoint, but the sequencer read b_k = DH_k = 1, J_k/2 away from the array's move (62 LSB at step 1), and a step that had not resolved by the next edge set neither half and was read as 0. A converter ramp at tt showed it in step 7, where a slow, near-balanced regeneration set both halves of capacitors 7 and 8.

The sequencer now decodes what the array did: D = 127 + sum over k <= 8 of (DH_k - DL_k) J_k/2 + B9, which equals sum b_k J_k for clean decisions and counts the array's own move when both halves or neither are set, so the later steps finish the code. The core brings out both halves, the convert bench checks D against the halves it reads at the same edge, the logic bench checks both and neither halves at every step, and bench/steering.sp bisects step 1 to the comparator's balance point on transistors and drives overlapping pulses into the steering and array, holding the decoded move against the bottom plates' move (row decode_error).

## Correction adder against the slow library

The first adder of the halves added B9 first and then each half in turn, and it missed setup at the slow library by 1.27 ns under the constraints that the single DECISION input had: every input arrives 3 ns after the falling edge and is read at the next rising edge. A rewrite that added the halves as words by bit position, with denser placement and setup repair without buffers, met it by 0.017 ns, too little to rely on. The constraint was the fault, not the adder. The halves are set in steps 1 to 8 and settled by 3 ns after the falling edge of step 8, two rising edges before the edge that reads them, so the constraints now give DH and DL a two-cycle path, and B9, set in step 9, enters the adder last. The flow then met setup at the slow library by 0.30 ns with the plain adder (make flow-table on the working tree of commit d069667).

## Settling lead counted from the strobe

The model bench took the array's lead on the next edge as half a period less t_move, and the decision bench timed t_move from the strobe to the bottom plate of capacitor 8's one-unit half. The strobe lags CLK's falling edge through the core's buffer, gate and buffer, and capacitor 1's 62-unit half moves later than capacitor 8's, so the lead was overstated. The decision bench now moves a half of capacitor 1 with the same first decision, on a top plate of its own, and times t_move from CLK's falling edge to that half's bottom plate. It also prints the strobe's lag. At tt the move now reads 1.84 ns against 1.43 ns before and the lag 0.22 ns, and at ss_cold 2.89 ns against 2.23 ns and 0.35 ns (signoff sim decision on commit 5a7b80d). The model's 127/128 transition does not move with the lead, since the DAC's time constant is about 0.06 ns.


## Bottom plates of the first drawn DAC

The first drawing of the array gave every unit its own Metal5 plate with 0.3 um gaps, one Metal3 lane for each net in each column at a 0.42 um pitch, and channel tracks at 0.6 um. The extracted array missed dac_step_error with 0.42 LSB at tt (19 of 30 seeds over, 0.225 LSB without mismatch). Each bottom plate carried 100 fF to 420 fF of wiring (H5: 104 fF against its 20 fF of MIM), from the sidewall coupling of neighbouring plates (about 0.5 fF a facing edge), lanes 0.21 um apart over about 50 um, and the dense channel. H1 settled with a time constant of 0.44 ns, too slow for the bench's move. The units of a half now share one plate in runs, column pairs stand 0.6 um further apart, each pair has one lane for each of its nets, spread across it, the channel pitch is 1.2 um, and the small halves sit near the centre on short lanes. The nominal step error then fell to 0.016 LSB at tt and 0.055 LSB at ss_cold.

## Uneven top-plate metal over the array

The units next to more VTOP strips coupled about 0.03 fF more to their own top plate for each neighbouring strip, and the first and last rows had less TopMetal1 over them, which gave systematic weight errors of 0.03 LSB to 0.07 LSB. Every column pair now has one TopMetal1 sheet, the sheets run to one TopMetal1 space from the ring, and the largest capacitors fill the first and last rows. What is left is about 0.02 LSB.

## Coupling between VTOP and VCS in the array

Alternating single-column strips of VTOP and VCS, 1.66 um apart, would have coupled the two plates by about 68 fF, 5.3% of the array alone. VTOP now takes the middle four of every eight columns (eight boundaries), its sheets end 0.63 um past the MIM centres, the pair gaps are wider, and VCS, not VTOP, lies next to the ring. The extracted coupling is 31 fF, and VTOP's capacitance outside its units is 3.4% of the array at tt.

## DAC bench capacitance at ss_cold

The first capacitance measurement drove VTOP alone and held VCS through the precharge switch, which at ss_cold is nearly off (0.43 V across its gate), so VCS was no AC ground and VTOP's share outside the array read 1.3% instead of about 3%. The bench now solves both plates together from two AC runs, one driving each.

## Sampler's transmission-gate gate on the first extracted layout

The first extracted sampler put 57 mV over VDD on a thin-oxide device at tt, where the schematic had 16 mV to spare: pgate, the gate of the transmission gate's pMOS, reached 1.2497 V at the tracking edge. Its track and spine ran beside TRACK and beside the bleeder's gate track, whose rising edges coupled into it. pgate's spine now stands last in its column with only VDDS beside it, and the bleeder's gate joins its drain on Metal1 inside the row. The stress is now 10 mV, 5 mV and 8 mV under VDD at tt, ss_cold and ff_hot.

The planted fault planned for the sampler, a thick-oxide device drawn as a thin one, is no fault in this drawing: under the shared ThickGateOx region a thin nMOS PCell extracts as sg13_hv_nmos, and DRC and LVS both pass. The planted fault drops the shared region instead, and DRC reports TGO.e between the devices' own regions.

## Range on the extracted array

With the DAC and samplers extracted, the convert bench at tt read a range of 0.808 V with VREFP at 0.91 V, against 0.828 V with the schematic array (commit dbce009, against the clean-clone CI run of 6eaf718), under the 0.82 V that leaves 3 LSB at each end of the input range. The extracted array couples VTOP to VCS by 31 fF. VCS floats while the array moves, so it follows about 2% of every move of VTOP (31 fF against its 1.44 pF), and the difference that the comparator sees moves about 2% less. The end inputs still converted (code 3 at 0.25 V + 2.3 LSB), but with about 1.4 LSB of margin. VREFP is now 0.935 V in every bench, which the datasheet states.

## Interpolated level of step 2 on the extracted array

The convert bench's placement measured the levels of steps 1, 4 and 5 and interpolated those of steps 2 and 3, which on the schematic array missed by at most 0.040 LSB. On the extracted array step 2's input landed 0.42 LSB and 0.46 LSB above its level at tt, 100 MHz and 120 MHz, against 0.3 LSB and a slack of 0.12 LSB, so each run placed its inputs a second time: eleven more conversions, and the command passed signoff's 30-minute limit beside the other runs. Step 3's interpolation held within 0.011 LSB. The placement run then measured step 2's level too, one conversion more, and the converter benches may run for an hour.

## DAC bench hold on the extracted array

The DAC bench held each move 2 ns, which on the schematic array changed no step error by more than 0.0001 LSB. The extracted halves settle with time constants of up to 0.30 ns at ss_cold, and the 30 seeds there gave a worst step error of 0.194 LSB, of which up to 0.04 LSB was the largest move still settling (0.055 LSB nominal against 0.014 LSB with 4 ns). The bench now holds each move 4 ns, and the 30 seeds give 0.088 LSB at tt, 0.088 LSB at ss_cold and 0.087 LSB at ff_hot (signoff sim at tt and make dac-corners, commit dbce009).

## Planted DAC faults with the drawn array

The two planted faults of the DAC netlist generator, a unit dropped from every half and the unit capacitor typed a tenth of its length, were caught by dac_step_error and model_sndr while the benches simulated the schematic. With the layout key every bench simulates the extracted array, so a slip in the netlist alone changes no simulation and shows only as an LVS mismatch. The unit size is also bound to the drawing, whose Metal5 joints are spaced for the 1.8 um unit: 0.18 um makes the kit's cmim PCell fail and draw no capacitor, and 1.2 um leaves the joints short of the smaller plates. Both faults now run in the DAC's own configuration and are caught by LVS (the unit typo as 1.2 um square), which also makes them short. The model bench's response to the array's size was last shown by the typo fault in the clean-clone CI run of 6eaf718 (model SNDR 15.5 dB at ff_hot), and the array's top-plate wiring is now held by the row dac_top_parasitic.

## Placement against the conversion before

The clean-clone CI run of 189c693 left the stretch row code_error_12msps unmeasured at ss_cold: the convert bench stopped with "VTOP - VCS at the strobe of step 1 moves 1.552 V/V with the input". At 100 MHz at the same corner the step 1 input landed 0.17 LSB above its level instead of 0.3, past the slack, and took a second run. The placement run converted step 1's input right after the warm-up at VCMP, while the ten-input run converted it after the low end (0.25 V + 2.3 LSB), and the level that the bench had measured moved with the conversion before it. Read from that run's placement and first ten-input runs, step 1's level after the low end lay 0.13 LSB above the level after VCMP at ss_cold and 100 MHz, 0.43 LSB at ss_cold and 120 MHz, 0.05 LSB at tt and 0.02 LSB at ff_hot. The scale that the correction takes from the two runs then read that move as a slope. The ten inputs now start with the seven boundary inputs, and the placement run converts all seven in the same order after its scale probe, so each boundary input follows the same conversion in both runs and no level is interpolated. The placement run has nine conversions instead of eight. The move itself is a memory of the previous conversion after a 0.4 V step of the input, and its cause has not been traced here. It stays within the 4 LSB that step 1's redundancy takes, but where it lies in the sampled value it is an error of the code too, up to 0.43 LSB at the slow corner and the 120 MHz clock. No row holds it.

## Sampling figures with the extracted samplers

With both samplers and the array extracted, the sampled bench's SFDR at ss_cold fell from 69.4 dB to 64.5 dB (clean-clone CI runs of 6eaf718 and 189c693), 4.5 dB over the plan's 60 dB and 9.5 dB over the row's 55 dB, while tt and ff_hot moved by under 2 dB. The extracted sampler carries 9.5 fF on its boosted gate and 9.1 fF on the boost capacitor's top plate, which the schematic had without, so the boost at ss_cold starts later and reaches less: the sampler's own bench read 92 ohm at 0.55 V, 103 ohm at 0.65 V and 94 ohm at 0.75 V at the end of tracking, a spread of 39.4 ohm over the range against 34.0 ohm on the schematic and the plan's 40 ohm. The on-resistance that moves with the input is what distorts the sample. No device was resized: every budget holds, and a larger gate connect, the next step, would add to the boosted nodes' load as well. The pedestal residual at ff_hot rose from 0.94 LSB to 1.10 LSB against its 1.5 LSB, which was not traced further.

## CI over its CPU budget with the drawn blocks

The clean-clone CI run of 686a9f0, the first with the DAC and both samplers drawn and every bench on their extracted netlists, signed off all four configurations with every row met and printed 296.0 core-minutes in 42 minutes on 8 cores (the run of 189c693 printed 314.3, with one more placement run and a failed command). The run of 6eaf718 before the blocks were drawn printed 211.6. From each run's deck to its log, with 6eaf718 in brackets, the convert bench's commands took 136 minutes (68), the offset runs 34 (26), the model bench's rows 34 (34, with its planted DAC fault another 28 that no longer runs), the steering bench 19 (15), the sampled bench 17 (12), the memory bench 15 (10), the DAC bench in its own configuration 6 (2 in the models configuration), the sampler's own bench 6 and the energy bench's two side-by-side runs 13 of wall time each (19 together). Drawing, LVS and extraction themselves take seconds: 9 s of DRC and 2 s each of LVS and extraction for the DAC.

The extracted netlists cost more to simulate. Run side by side under the same load, 160 ns of the converter deck at tt and 120 MHz with the same 18954 to 19428 Newton iterations took 85.8 s of analysis with the schematic DAC and samplers, 91.8 s with the sampler extracted, 101.4 s with the DAC extracted and 106.7 s with both: a quarter more. The DAC's share is its devices and its wiring: its kit cells and wide switches extract as one device a finger (114 MOS devices against the schematic's 80), each sampler likewise (43 against 35), and the array's 404 coupling capacitors between nets doubled the matrix factorization (5.1 s to 12.4 s); its 100 grounded ring dummies changed nothing. On its own, the DAC bench took 31% more CPU extracted than on the schematic and the sampler's bench 27% more. The rest is contention: the offset bench, which simulates the comparator alone and did not change, took 17 s to 31 s a run against about 17 s before, beside converter runs a quarter larger.

This round's attempts, against a budget that the drawn blocks would have raised to about 260 core-minutes:

1. The planted DAC faults now run in the DAC's own configuration and are caught by LVS, so the models configuration no longer reruns the model bench at three corners for them (28 core-minutes in the run of 6eaf718).
2. The models configuration's copy of the DAC mismatch row, which the locked row of the DAC's configuration now holds on the same extracted array, left with its bench (2 core-minutes).
3. The convert bench's placement run measures every boundary level in the order of the ten-input run, so no level is interpolated and a level that moves with the conversion before it needs no second run (each costs eleven conversions; the run of 189c693 took one and failed another).

The budget of 200 core-minutes is out of reach with the locked rows on extracted blocks: the converter transients alone, about 190 core-minutes in this run (the convert bench's six commands of twenty conversions, the energy bench's 22 and the model bench's searches), exceed it. What is left needs the lock: a bench of its own for model_agreement, fewer corners for the stretch row code_error_12msps (about 45 core-minutes), or the mismatch rows' samples at fewer corners. A 2-core machine would need about 150 minutes for this run and would be cut at 120. The item stays in signoff/pending.
