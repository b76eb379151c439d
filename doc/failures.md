# Design failures

Each entry gives what failed, its cause and the fix.

## Operating point of the floating array

The first whole-converter transient stopped before its first step: gmin and source stepping failed and every node went to NaN. VTOP and VCS float on 256 MIM units each while the samplers are open, so Newton iterations drove them far outside the rails, where the PSP models returned NaN. The converter benches now start both nodes at VCMP with `.ic`, which is what the first tracking phase gives them anyway.

## d_cosim loads the sequencer once per process

A deck that ran a short calibration transient, changed the input levels with `alterparam` and ran again after `reset` got a sequencer with no ports on the second run (`mismatched XSPICE/co-simulator input counts: 5/0`). Icarus is loaded into ngspice once and cannot be started a second time in the same process. Each converter transient is now an ngspice process of its own, started by scripts/convert_bench.py.

## d_cosim vector order and output delay

The sequencer first ran with its ports scrambled: d_cosim maps the first node of each bracket to the most significant bit of the Verilog vector, so the wrapper's vectors are now listed with CLK and SAMPLE as their top bits. Its outputs also came 1 ns late, because d_cosim's `delay` defaults to 1 ns. The model now sets 10 ps.
