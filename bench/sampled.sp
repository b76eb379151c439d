sampled: both samplers into the DAC and comparator, DC pedestal then 64 coherent samples of a full-scale sine

.include spice/heastep_core.spice
* the steering stands reset through these runs, and its idle outputs stand in for it
.include bench/steering_idle.spice

.param tclk={1/fclk}
.param tconv={10*tclk}
.param fin={31/64/tconv}
* VREFP sets the range. With the extracted array 0.91 V gave 0.808 V at tt (convert bench, commit
* dbce009), its top-plate wiring and coupling to VCS being larger than the schematic's estimate.
.param vrefp=0.935

* conversion k samples on the CLK rising edge at (10k + 2) tclk: k = 0 is a warm-up,
* k = 1 to 3 read the pedestal at 0.25 V, 0.65 V and 1.05 V, k = 4 is a warm-up on
* the sine and k = 5 to 68 are the 64 sine samples
.param tlevel1={tconv + 7*tclk}
.param tlevel2={2*tconv + 7*tclk}
.param tsine={3*tconv + 7*tclk}
.param tstop={68*tconv + 10*tclk}

* supplies and references
vvdda vdda 0 {vdd}
vvdds vdds 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 50
vvrefn vrefn 0 0

* CLK drops for the tracking half-cycle of each conversion only. The comparison cycles
* move nothing in this testbench, and skipping their edges keeps the run short.
vclk clk_src 0 pulse({vdd} 0 {1.5*tclk} 100p 100p {tclk/2-100p} {tconv})
rclk clk_src clk 50

* sample pulse one cycle long, changing just after a CLK edge as from a register
vsample sample_src 0 pulse(0 {vdd} {tclk+0.3n} 100p 100p {tclk-100p} {tconv})
rsample sample_src sample 50

* input: three DC levels, then the sine around the middle level
vlevel vin_dc 0 pwl(0 0.25 {tlevel1} 0.25 {tlevel1+1n} 0.65 {tlevel2} 0.65 {tlevel2+1n} 1.05
+ {tsine} 1.05 {tsine+1n} 0.65)
vsine vin_src vin_dc sin(0 0.4 {fin} {tsine+1n})
rvin vin_src vin 50
vvcmp vcmp_src 0 {vcmp}
rvcmp vcmp_src vcmp 1k

* the core with its DAC in the tracking state and the comparator idle (strobe and enables low)
xcore vin vcmp vrefp vrefn clk sample 0 0 0 0 0 0 0 0 0 0 0 0
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 held9 vdda vdds vddd 0 heastep_core

.save v(xcore.track) v(xcore.vtop) v(xcore.vcs) v(vin_src) v(vcmp_src)
+ v(vin) v(vcmp) v(xcore.xsin.gate) v(xcore.xsin.bot) v(xcore.xsin.trk) v(xcore.xsin.pgate)
+ v(xcore.xscs.gate) v(xcore.xscs.bot) v(xcore.xscs.trk) v(xcore.xscs.pgate)

* The top plates float at DC, so the operating point needs their start values.
.ic v(xcore.vtop)=0.25 v(xcore.vcs)=0.65

.tran 1n {tstop}

.control
run
let track = v(xcore.track)
let vtop = v(xcore.vtop)
let vcs = v(xcore.vcs)

* gate-source and gate-drain voltages of the thin-oxide devices on the signal side of both
* samplers (main switch and bottom-plate transmission gate); drain and source follow the
* netlist order. The bottom-plate pull-down is thick oxide and is not listed.
let gs_in_switch = v(xcore.xsin.gate) - v(vin)
let gd_in_switch = v(xcore.xsin.gate) - v(xcore.vtop)
let gs_in_botm = v(xcore.xsin.trk) - v(vin)
let gd_in_botm = v(xcore.xsin.trk) - v(xcore.xsin.bot)
let gs_in_botp = v(xcore.xsin.pgate) - v(vin)
let gd_in_botp = v(xcore.xsin.pgate) - v(xcore.xsin.bot)
let gs_cmp_switch = v(xcore.xscs.gate) - v(vcmp)
let gd_cmp_switch = v(xcore.xscs.gate) - v(xcore.vcs)
let gs_cmp_botm = v(xcore.xscs.trk) - v(vcmp)
let gd_cmp_botm = v(xcore.xscs.trk) - v(xcore.xscs.bot)
let gs_cmp_botp = v(xcore.xscs.pgate) - v(vcmp)
let gd_cmp_botp = v(xcore.xscs.pgate) - v(xcore.xscs.bot)

set wr_singlescale
set wr_vecnames
wrdata sampled.dat track vtop vcs vin_src vcmp_src
+ gs_in_switch gd_in_switch gs_in_botm gd_in_botm gs_in_botp gd_in_botp
+ gs_cmp_switch gd_cmp_switch gs_cmp_botm gd_cmp_botm gs_cmp_botp gd_cmp_botp
.endc
.end
