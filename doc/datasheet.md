# Heastep datasheet

## Description

Heastep is an 8-bit, 10 MS/s successive-approximation ADC hard macro on IHP SG13G2. It digitizes a single-ended input of 0.25 V to 1.05 V around the comparison level VCMP = 0.65 V, for the supply-droop and thermal channels of a power controller. A conversion takes ten cycles of a 100 MHz clock: one cycle of tracking and nine comparisons.

The DAC weights J = (124, 64, 32, 16, 8, 4, 4, 2, 1) sum to 255, so each of the first six steps tolerates a decision error (4 LSB at step 1 and 2 LSB at steps 2 to 6). The preamplifier runs at low gain and low current for steps 1 to 5 and at high gain for steps 6 to 9, and the redundancy absorbs the offset step between the modes. At DONE the sequencer registers the code that the array's halves hold, D = 127 + sum over k <= 8 of (DH_k - DL_k) J_k/2 + B9. It equals sum b_k J_k when every step sets one half, and when a step near balance sets both halves of its capacitor or neither, the capacitor has not moved and the code counts it so.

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

Two bootstrapped NMOS switches sample VIN onto the DAC's top plate VTOP and VCMP onto the matched node VCS at the same edge, so the switches' charge injection and the preamplifier's kick reach both comparator inputs alike. The DAC is a split array of 256 cap_cmim units. During tracking every H half sits at VREFP and every L half at VREFN, and after step k one half of capacitor k moves, which shifts VTOP by J_k/2 LSB towards VCS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | analog in | input, 0.25 V to 1.05 V, sampled onto about 1.41 pF |
| VCMP | analog in | comparison level, 0.65 V; the 127/128 transition lies at VCMP |
| VREFP | analog in | DAC reference, 0.935 V, sets the full-scale range; 20 pF of MIM decoupling inside |
| VREFN | analog in | DAC reference low, 0 V |
| CLK | in | conversion clock, 100 MHz |
| RST_N | in | asynchronous reset, active low |
| EN | in | conversions run while EN is high; low parks the converter with the switch open and the preamplifier off |
| FORCE_HIGH | in | high gain on all nine steps, for characterisation and the energy comparison |
| D[7:0] | out | corrected code, registered at the end of each conversion and valid from DONE until the next conversion ends |
| B[9:1] | out | decisions registered with D: b_k is the H half of capacitor k for k of 8 or less, b_9 step 9's decision |
| DONE | out | one-cycle pulse when D is new |
| VDDA | supply | comparator, 1.08 V to 1.32 V |
| VDDS | supply | both samplers and their phase drivers |
| VDDD | supply | control buffers, DAC switch drivers and the sequencer's cells |
| VSS | ground | single ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDS, VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -10 | 27 | 105 | C |
| CLK frequency | | 100 | 120 | MHz |
| VREFP | | 0.935 | | V |
| VCMP | | 0.65 | | V |
| VIN | 0.25 | | 1.05 | V |

Above 100 MHz the code error is not held at ss_cold, because the input switch does not finish tracking a fall of the input in the clock's low half, and a conversion that follows an input near the top of the range fails the 1 LSB limit.

The characterisation drives VIN and CLK through 50 ohm with 100 ps edges, VREFP through 50 ohm and VCMP through 1 kohm. The three corners are tt (typical, 1.2 V, 27 C), ss_cold (slow devices and worst-case passives, 1.08 V, -10 C) and ff_hot (fast devices and best-case passives, 1.32 V, 105 C).

## Timing

| Phase | CLK cycle | Action |
|---|---|---|
| 0 | track | both switches on, DAC halves in their tracking state, preamplifier off |
| 1 to 9 | step k | rising edge: the preamplifier turns on in its mode; falling edge: latch strobe, and once the latch has decided, one half of capacitor k moves (k of 8 or less) |

The sampling instant is the rising edge that ends phase 0. The preamplifier's tails turn on only after TRACK has fallen. In each step the latch's decision pulse (ONE or ZERO) moves one half of the capacitor of the step that the sequencer announces (STEP), through the steering's cells in the core, in the same half cycle, so the array has moved before the next rising edge turns the preamplifier on and the preamplifier sees only the new residue. The same cells hold the halves until the conversion ends. Near balance both pulses rise part way before the latch splits them, and a step can set both halves of its capacitor, or neither if it has not resolved by the next rising edge. Either way the capacitor has not moved, a valid midpoint that the later steps resolve, and the code counts it so. D, B and DONE are registered from the held halves at the edge that ends phase 9, nine cycles (90 ns at 100 MHz) after the sampling instant, and a new conversion starts tracking in the same cycle, so the converter delivers one code every ten cycles. The first conversion after EN rises gives no DONE, although it updates D and B.

After power-up, codes are valid (within 1 LSB of the settled code) only for samples taken 0.35 us or more after the supplies, VREFP and VCMP have risen at tt and 0.25 us or more at ss_cold, while DONE already pulses from the second conversion after EN rises, so the first codes that DONE marks are wrong (start-up runs on commit de31463 at tt and ss_cold, not a bench of the project: the converter as in the convert bench with the extracted comparator, DAC and samplers, the supplies, VREFP and VCMP ramped from zero over 10 ns at tt and 500 ns at ss_cold with no initial condition, reset released 12 ns after the ramp, and a DC input of VCMP + 20 LSB).

The steering passes a decision pulse while CLK is low and until one buffer and one gate after CLK rises. A STEP line that changed before then would set a half of the next capacitor with the old decision, so each STEP line reaches the steering through a kit delay cell, and the sequencer also holds STEP at least 0.15 ns after CLK at its fast library. The table gives the window as measured at the core's CLK pin without the delay cells, the delay cell's own delay and the margin that is left against a sequencer output at 0 ns after CLK. The routed sequencer's outputs follow the CLK pin by 0.61 ns at tt, 0.96 ns at the slow library and 0.40 ns at the fast library (flow/heastep_sequencer/clock_to_output.txt, routed layout, equal to the flow bench's figures in the clean-clone CI run of 686a9f0), and the transistor benches model its outputs with that delay at each corner. Its earliest STEP change comes 0.33 ns after CLK at the fast library.

## Electrical characteristics

Transistor figures come from whole-converter and block runs with every analog block on transistors, the comparator, the DAC and both samplers from their extracted layouts (capacitance only), and the steering and the core's gates and buffers from their schematics with estimated wire loads. The sampler and DAC figures marked extracted come from the blocks' own configurations, the samplers alone into loads of the array's capacitance and the array alone. The window and decoding figures come from the steering's schematic, the decoding at the balance point with the extracted comparator. The sampling figures (SFDR of the sampled value, pedestal and device stress) and the model's sampler parameters come from runs of the core in which the steering, reset throughout, is replaced by its idle outputs. Model figures come from the behavioural model (model/heastep_model.py), whose parameters are taken from block runs at the same corner. Noise figures are estimates from ngspice's .noise analysis, since transient device noise is not simulated.

<!-- electrical characteristics: generated by scripts/datasheet_table.py, do not edit -->
Figures of the clean-clone CI run of commit 686a9f0, by corner. The last column says what each figure is simulated on.

| Parameter | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Full-scale range (VREFP 0.935 V) | V | 0.832 | 0.838 | 0.822 | transistors |
| Gain error against 0.8 V | % | +4.0 | +4.8 | +2.8 | transistors |
| Offset, 127/128 transition less VCMP | LSB | -0.43 | -0.43 | -0.37 | transistors |
| Code error, ten DC inputs, 10 MS/s | LSB | 1 | 0 | 1 | transistors |
| Code error, 12 MS/s (120 MHz clock) | LSB | 1 | 0 | 1 | transistors |
| SFDR of the sampled top plate, 4.84375 MHz | dB | 69.5 | 64.5 | 70.7 | transistors |
| Pedestal residual, worst of 0.25, 0.65, 1.05 V | LSB | 0.97 | 0.91 | 1.10 | transistors |
| SNDR, 4.84 MHz full scale, worst of 10 seeds | dB | 49.21 | 49.30 | 49.17 | model |
| ENOB | bit | 7.88 | 7.90 | 7.88 | model |
| Model against transistors, 127/128 transition | LSB | 0.10 | 0.10 | 0.20 | model and transistors |
| Sampler pair alone, SFDR of the held VTOP - VCS, 4.84375 MHz | dB | 69.0 | 64.1 | 68.8 | extracted |
| Sampler on-resistance, largest over 0.25 V to 1.05 V | ohm | 76 | 110 | 69 | extracted |
| Sampler on-resistance spread over 0.25 V to 1.05 V | ohm | 21.2 | 39.4 | 13.7 | extracted |
| Hold droop of VTOP - VCS over 90 ns | LSB | 0.0005 | 0.0003 | 0.0033 | extracted |
| Top-plate capacitance of VTOP, without the comparator | fF | 1439 | 1563 | 1315 | extracted |
| Top-plate capacitance of VCS, without the comparator | fF | 1445 | 1569 | 1321 | extracted |
| VTOP less VCS | fF | -5.6 | -5.6 | -5.6 | extracted |
| VTOP's capacitance outside the array, share of the array | % | 3.4 | 3.1 | 3.7 | extracted |
| Decision time, high gain, 0.5 LSB | ns | 0.68 | 0.98 | 0.71 | extracted |
| Array move, CLK falling edge to capacitor 1's half swing, 0.5 LSB | ns | 1.71 | 2.70 | 1.44 | extracted |
| Strobe after CLK's falling edge | ns | 0.22 | 0.35 | 0.16 | extracted |
| Steering window, latest STEP after CLK that still sets the next half, without the delay cells | ns | 0.163 | 0.247 | 0.120 | schematic |
| STEP delay cell, rising | ns | 0.362 | 0.471 | 0.324 | schematic |
| STEP margin over the window, sequencer output at 0 ns | ns | 0.210 | 0.251 | 0.209 | schematic |
| Decoding against the array's move, balance point and overlapping pulses | LSB | 0.0014 | 0.0038 | 0.0014 | extracted and schematic |
| Power, total at 10 MS/s | uW | 119.3 | 90.3 | 155.9 | transistors |
| Power, VDDA (comparator) | uW | 57.2 | 38.1 | 80.4 | transistors |
| Power, VDDS (samplers) | uW | 12.1 | 9.4 | 15.4 | transistors |
| Power, VDDD (buffers, DAC drivers) | uW | 42.4 | 34.9 | 53.0 | transistors |
| Power, VREFP (reference charge) | uW | 7.6 | 8.0 | 7.2 | transistors |
| Comparator energy ratio, normal against FORCE_HIGH |  | 0.693 |  |  | transistors |
| Comparator energy a conversion, normal | pJ | 5.71 |  |  | transistors |
| Preamplifier gain at the strobe, low gain |  | 6.85 | 4.78 | 6.89 | extracted |
| Preamplifier gain at the strobe, high gain |  | 9.34 | 8.17 | 9.13 | extracted |
| Preamplifier DC gain, low gain |  | 9.65 | 8.92 | 9.07 | extracted |
| Preamplifier DC gain, high gain |  | 7.27 | 6.67 | 7.03 | extracted |
| Tail current, low gain | uA | 21.5 | 14.8 | 26.9 | extracted |
| Tail current, high gain | uA | 98.3 | 67.7 | 122.9 | extracted |
| Bias branch current | uA | 1.67 | 1.21 | 2.09 | extracted |
| Offset without mismatch, low gain | LSB | +0.025 | -0.032 | +0.169 | extracted |
| Offset without mismatch, high gain | LSB | +0.020 | -0.032 | +0.085 | extracted |
| Offset step, mean less and plus 3 sigma of 30 samples | LSB | -0.48 to +0.52 | -0.81 to +0.84 | -0.47 to +0.62 | extracted |
| High-gain offset, mean less and plus 3 sigma of 30 samples | LSB | -0.87 to +1.02 | -0.98 to +1.06 | -0.82 to +1.11 | extracted |
| Input-referred noise, low gain (.noise estimate) | LSB rms | 0.057 | 0.069 | 0.065 | extracted |
| Input-referred noise, high gain (.noise estimate) | LSB rms | 0.051 | 0.049 | 0.060 | extracted |
| kT/C noise of VTOP - VCS | LSB rms | 0.025 | 0.022 | 0.029 | extracted |
| Memory of the previous comparison, low gain, 100 MHz | LSB | -0.013 | -0.002 | -0.004 | extracted |
<!-- end of generated table -->

The code errors at ss_cold hold for the convert bench's order of inputs, in which no input follows one near the top of the range. At 12 MS/s (120 MHz clock) the row fails at ss_cold when the previous input lies near the top of the range.

The energy ratio and the energy are given at tt, where the specification sets the row. The DAC's worst step error against J_k/2 with the kit's cap_cmim mismatch, over 30 fixed seeds on the extracted array, is 0.088 LSB at tt in the same run, and make dac-corners gave 0.088 LSB at ss_cold and 0.087 LSB at ff_hot on commit dbce009, whose array is the same. The memory at 120 MHz is not in the table: make memory-120 on commit 17212bb, with the schematic DAC and samplers, gave at most 0.016 LSB at the three corners and 0.035 LSB at 1.08 V and 105 C, and was not rerun on the drawn blocks. The level of step 1 also moves with the conversion before it: after an input at the low end it lay 0.13 LSB above the level after one at VCMP at ss_cold, 0.43 LSB at ss_cold with the 120 MHz clock, and 0.05 LSB and 0.02 LSB at tt and ff_hot (convert bench runs of the clean-clone CI run of 189c693). After an input at the high end the move is larger, and at ss_cold with the 120 MHz clock it fails the code error. No row holds this memory of the previous conversion. The code error is the worst integer distance of ten DC inputs (the ends 2.3 LSB inside the input range, decision levels of steps 1 to 5 plus 0.3 LSB, and one mid input) from an ideal quantizer with the fitted gain and offset. The gain error is that of the full-scale range against the specified 0.8 V span. The range is made 3 LSB or more wider at each end by design, so that a full-scale input never clips. The model's SNDR is the lowest of ten fixed seeds (1 to 10) of capacitor mismatch and noise, for 16384 samples of a full-scale sine at 4.84314 MHz, the coherent frequency nearest 4.84375 MHz with an odd cycle count. The model-against-transistor figure brackets the transistors' transition to 0.1 LSB. The array's move is timed from CLK's falling edge to the half swing of the bottom plate of a half of capacitor 1, the largest, after a decision at about 0.5 LSB. The decoding figure is the largest difference, over step 1 bisected to the comparator's balance point and over overlapping decision pulses of full height and 0.65 V skewed by up to 100 ps, between the move that the decoding counts and the move of the halves' bottom plates.

## Behavioural model

model/heastep_model.py follows one conversion. The sampled value VTOP - VCS is VIN - VCMP plus the pedestal residual (a cubic in VIN - VCMP), less a tracking delay times the input's slope, plus kT/C noise. Each step compares it, less the DAC level, with the offset of its mode plus Gaussian noise of that mode's rms, after the share of the last DAC move that the DAC and the preamplifier have not settled at the strobe. The array moves on the previous decision, a lead before the CLK edge at which the preamplifier starts from reset, so the DAC's part of that share is reduced by exp(-lead / tau). The noise of each mode is the .noise estimate of the preamplifier's output through a window that starts from reset at the edge and ends at the strobe, with the latch pair's own noise over its integration window, both referred through the gain at the strobe. The DAC moves are the half moves measured on transistors with the comparator as their load, plus one draw of the unit capacitor's mismatch from the kit's cap_cmim statistics (0.56% rms for the 1.8 um unit).

The model bench (scripts/model_bench.py) runs, at its corner, the preamplifier, decision, offset, DAC, array capacitance and a short sampler testbench for the parameters, three at a time, and converts the sine. It then searches for the transistors' 127/128 transition from the model's, in converter transients one after another: 0.05 LSB either side of the model's transition, then out to 0.6 LSB on the side that the codes point to, then across the gap that is left, so that the transition is bracketed to 0.1 LSB. A transition outside 0.6 LSB, which fails the 0.5 LSB row wherever it lies, prints the least error that the readings allow, at least 0.6 LSB. The array's lead on the next edge is half a period less the move's time after CLK's falling edge.

![Model output spectrum at the worst corner](heastep_model_spectrum.png)

![Model DNL and INL at the worst corner](heastep_model_linearity.png)

## Comparator energy

The comparator's VDDA energy of each phase, averaged over the ten DC inputs, is shown below for normal operation and with FORCE_HIGH. Steps 1 to 5 in low gain draw well under half the energy of the same steps in high gain, which sets the energy ratio. A high-gain step of normal operation costs slightly more than one with FORCE_HIGH, because the high-gain loads' gate and the second tail switch toggle at the change of mode.

![Comparator energy per phase](heastep_step_energy.png)

## Layout

The comparator, the DAC and the sampler are drawn by the scripts in layout/ and are DRC- and LVS-clean with the kit's decks. Every figure above that says extracted or transistors is simulated on their extracted netlists (capacitance only). The steering, the core's gates, buffers and decoupling and the top cell are not drawn.

The areas and wiring capacitances are those that signoff measured in the clean-clone CI run of 686a9f0.

| Block | Area | Extracted wiring | Drawing |
|---|---|---|---|
| heastep_comparator | 5767 um2 | 228 fF | common-centroid input quad with a dummy at each end, latch pairs mirrored about the cell's axis, substrate ties along every row |
| heastep_cdac | 12759 um2 | 905 fF | 512 units in a 16 by 32 array inside a ring of grounded dummies, VTOP in the middle four of every eight columns and VCS in the rest, capacitors 1 to 5 spread symmetrically about the centre with their halves interleaved, switches and drivers in one row on wide VREFP and VREFN rails |
| heastep_sampler | 3115 um2 | 133 fF | thick-oxide devices under one ThickGateOx region beside the boost capacitor, VIN and VOUT at opposite edges so that the core can place the two samplers as mirror images |

The DAC's top plates are joined above the array on TopMetal1 sheets and TopMetal2 buses, and grounded Metal4 lies between the bottom-plate lanes and the top plates. VTOP and VCS couple to each other by about 31 fF, so VCS follows about 2% of every move of the array, which VREFP at 0.935 V makes up in the range.

![Layout of heastep_comparator](heastep_comparator_layout.png)

![Layout of heastep_cdac](heastep_cdac_layout.png)

![Layout of heastep_sampler](heastep_sampler_layout.png)

The plots are generated files: scripts/plots.py (`make plots`) drew the model and energy plots from the run folders of the clean-clone CI run of 686a9f0, and `make layout-png` (layout/plot_layout.py) drew the three layouts of commit 189c693.
