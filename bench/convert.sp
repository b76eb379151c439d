convert: whole converter on transistors, sequencer in d_cosim
* scripts/convert_bench.py runs this deck with the corner's header, the cells,
* spice/heastep_core.spice, spice/heastep_steering.spice,
* spice/heastep_sequencer_cosim.spice and each run's
* inputs.spice (VIN, FORCE_HIGH and tstop) included ahead of it

* rising CLK edge n at (n + 0.5)/fclk
* VREFP sets the range. With the extracted array 0.91 V gave 0.808 V at tt (convert bench, commit
* dbce009), its top-plate wiring and coupling to VCS being larger than the schematic's estimate.
.param vrefp=0.935

* supplies and references
vvdda vdda 0 {vdd}
vvdds vdds 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 50
vvrefn vrefn 0 0

* clock, controls and inputs through their source impedances
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {1.2/fclk} 0 {1.2/fclk+100p} {vdd})
ven en 0 pwl(0 0 {2.7/fclk} 0 {2.7/fclk+100p} {vdd})
vvcmp vcmp_src 0 {vcmp}
rvcmp vcmp_src vcmp 1k
rvin vin_src vin 50

* the array floats while the switches are open; start it at VCMP
.ic v(xcore.vtop)={vcmp} v(xcore.vcs)={vcmp}

* the sequencer reads the array's held halves and step 9's decision (held9) at the edge that ends
* step 9, and registers b1 to b9 and the code d7 to d0
xseq clk rst_n en force
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 held9 sample en_low en_high strobe_en
+ step1 step2 step3 step4 step5 step6 step7 step8 step9
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 d7 d6 d5 d4 d3 d2 d1 d0 done heastep_sequencer_cosim

xcore vin vcmp vrefp vrefn clk sample en_low en_high strobe_en
+ step1 step2 step3 step4 step5 step6 step7 step8 step9
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 held9
+ vdda vdds vddd 0 heastep_core

.control
set wr_singlescale
set wr_vecnames
save v(vin_src) v(done) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(xcore.vtop) v(xcore.vcs)
+ v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(dh6) v(dh7) v(dh8) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(held9)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ i(vvdda) i(vvdds) i(vvddd) i(vvrefp) v(vdda) v(vrefp_src)
* An XSPICE device makes ngspice lower trtol from 7 to 1, and xtrtol sets it. At 7, a 245 ns run of
* this deck at tt took 41 s instead of 69 s with VTOP - VCS at every strobe within 4 uV (0.001 LSB)
* and the supply charges within 0.2% of the trtol = 1 run. At 10, the same run took 7%, 10% and 9%
* fewer Newton iterations than at 7 at tt, ss_cold and ff_hot, with VTOP - VCS at every strobe
* within 2.7 uV and the supply charges within 0.1%; at 14 it moved 6.4 uV at ss_cold.
set xtrtol=10
tran 0.1n $&tstop

* charges are integrated on the simulator's own time points, before resampling
let q_vdda = integ(i(vvdda))
let q_vdds = integ(i(vvdds))
let q_vddd = integ(i(vvddd))
let q_vrefp = integ(i(vvrefp))

linearize v(vin_src) v(done) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(xcore.vtop) v(xcore.vcs)
+ v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(dh6) v(dh7) v(dh8) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(held9)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(vdda) v(vrefp_src) q_vdda q_vdds q_vddd q_vrefp
wrdata convert.dat v(vin_src) v(done) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(xcore.vtop) v(xcore.vcs)
+ v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(dh6) v(dh7) v(dh8) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(held9)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(vdda) v(vrefp_src) q_vdda q_vdds q_vddd q_vrefp
.endc
.end
