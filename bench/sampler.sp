sampler: input and VCMP samplers into the array's load, droop, pedestal and 64 coherent samples of a full-scale sine, with an on-resistance probe

.param tclk={1/fclk}
.param tconv={10*tclk}
.param fin={31/64/tconv}
.param vrefp=0.935
.param lsb=3.125m

* conversion k samples on the CLK rising edge at (10k + 2) tclk: k = 0 holds 1.05 V while the
* input sits at 0.25 V (droop), k = 1 to 3 read the pedestal at 0.25 V, 0.65 V and 1.05 V,
* k = 4 is a warm-up on the sine and k = 5 to 68 are the 64 sine samples
.param tdroop={2*tclk + 1n}
.param tlevel1={tconv + 7*tclk}
.param tlevel2={2*tconv + 7*tclk}
.param tsine={3*tconv + 7*tclk}
.param tstop={68*tconv + 10*tclk}

* supplies and references
vvdds vdds 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 0
vtclk tclk_ns 0 {tclk*1e9}

* CLK drops for the tracking half-cycle of each conversion only
vclk clk_src 0 pulse({vdd} 0 {1.5*tclk} 100p 100p {tclk/2-100p} {tconv})
rclk clk_src clk 50
vsample sample_src 0 pulse(0 {vdd} {tclk+0.3n} 100p 100p {tclk-100p} {tconv})
rsample sample_src sample 50

* the core's TRACK gate, buffers and wire estimates
xbclk clk_buf clk vddd 0 sg13g2_buf_4
xbsample sample_buf sample vddd 0 sg13g2_buf_2
xtrack track clk_buf sample_buf vddd 0 sg13g2_nor2b_2
xwclk clk_buf 0 cparasitic c=30f
xwtrack track 0 cparasitic c=20f

* input: 1.05 V for the droop, three DC levels, then the sine around the middle level
vlevel vin_dc 0 pwl(0 1.05 {tdroop} 1.05 {tdroop+1n} 0.25 {tlevel1} 0.25 {tlevel1+1n} 0.65
+ {tlevel2} 0.65 {tlevel2+1n} 1.05 {tsine} 1.05 {tsine+1n} 0.65)
vsine vin_src vin_dc sin(0 0.4 {fin} {tsine+1n})
rvin vin_src vin 50

* VCMP through 1 kohm with the core's decoupling
vvcmp vcmp_src 0 {vcmp}
rvcmp vcmp_src vcmp 1k
xcmpdec1 vcmp 0 cap_cmim w=58u l=58u
xcmpdec2 vcmp 0 cap_cmim w=58u l=58u
xcmpdec3 vcmp 0 cap_cmim w=58u l=58u
xcmpdec4 vcmp 0 cap_cmim w=58u l=58u
xcmpmos1 0 vcmp 0 0 sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos2 0 vcmp 0 0 sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos3 0 vcmp 0 0 sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos4 0 vcmp 0 0 sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xwvcmp vcmp 0 cparasitic c=50f

* the pair
xsin vin vtop track vdds 0 heastep_sampler
xscs vcmp vcs track vdds 0 heastep_sampler

* each top plate as the array leaves it in tracking: 128 units on VREFP, 128 on VREFN, and the
* comparator's input estimate
.subckt half_array top plate
xu0 top plate cap_cmim w=1.8u l=1.8u
xu1 top plate cap_cmim w=1.8u l=1.8u
xu2 top plate cap_cmim w=1.8u l=1.8u
xu3 top plate cap_cmim w=1.8u l=1.8u
xu4 top plate cap_cmim w=1.8u l=1.8u
xu5 top plate cap_cmim w=1.8u l=1.8u
xu6 top plate cap_cmim w=1.8u l=1.8u
xu7 top plate cap_cmim w=1.8u l=1.8u
xu8 top plate cap_cmim w=1.8u l=1.8u
xu9 top plate cap_cmim w=1.8u l=1.8u
xu10 top plate cap_cmim w=1.8u l=1.8u
xu11 top plate cap_cmim w=1.8u l=1.8u
xu12 top plate cap_cmim w=1.8u l=1.8u
xu13 top plate cap_cmim w=1.8u l=1.8u
xu14 top plate cap_cmim w=1.8u l=1.8u
xu15 top plate cap_cmim w=1.8u l=1.8u
.ends half_array
.subckt half top plate
x0 top plate half_array
x1 top plate half_array
x2 top plate half_array
x3 top plate half_array
x4 top plate half_array
x5 top plate half_array
x6 top plate half_array
x7 top plate half_array
.ends half
xtopp vtop vrefp half
xtopn vtop vrefn half
xtopcmp vtop 0 cparasitic c=200f
xcsp vcs vrefp half
xcsn vcs vrefn half
xcscmp vcs 0 cparasitic c=200f

* on-resistance probe: a third sampler on its own TRACK gate, 5 mV above and below level k
* of 0.25 V to 1.05 V in conversion k = 0 to 8, read at the end of each tracking phase
vstair ron_level 0 pwl(0 0.25 {7*tclk} 0.25 {7*tclk+1n} 0.35 {17*tclk} 0.35 {17*tclk+1n} 0.45
+ {27*tclk} 0.45 {27*tclk+1n} 0.55 {37*tclk} 0.55 {37*tclk+1n} 0.65 {47*tclk} 0.65 {47*tclk+1n} 0.75
+ {57*tclk} 0.75 {57*tclk+1n} 0.85 {67*tclk} 0.85 {67*tclk+1n} 0.95 {77*tclk} 0.95 {77*tclk+1n} 1.05)
vup ron_in ron_level 5m
vdown ron_level ron_out 5m
xbclkr clk_bufr clk vddd 0 sg13g2_buf_4
xbsampler sample_bufr sample vddd 0 sg13g2_buf_2
xtrackr trackr clk_bufr sample_bufr vddd 0 sg13g2_nor2b_2
xsron ron_in ron_out trackr vdds 0 heastep_sampler

* the top plates float at DC
.ic v(vtop)=1.05 v(vcs)={vcmp}

.save v(track) v(vtop) v(vcs) v(vin_src) v(vcmp_src) v(vin) v(vcmp) v(vdds) v(tclk_ns) i(vdown)
+ v(xsin.gate) v(xsin.bot) v(xsin.trk) v(xsin.pgate) v(xscs.gate) v(xscs.bot) v(xscs.trk) v(xscs.pgate)

.tran 1n {tstop}

.control
set num_threads=1
run
let tclk = v(tclk_ns)[0]*1e-9
let half = v(vdds)[0]/2

* droop: the held difference over 90 ns of conversion 0's hold, with 0.8 V across the open switch
meas tran tedge when v(track)=$&half fall=1
let tfirst = tedge + 3e-9
let tlast = tedge + 93e-9
let held = v(vtop) - v(vcs)
meas tran heldfirst find held at=$&tfirst
meas tran heldlast find held at=$&tlast
let droop_lsb = abs(heldlast - heldfirst)/3.125e-3
echo "droop_lsb = $&droop_lsb"

* on-resistance from the probe's current 0.3 ns before each sampling edge
let ron = vector(9)
let k = 0
while k < 9
  let tread = (10*k + 2)*tclk - 0.3e-9
  meas tran iswitch find i(vdown) at=$&tread
  let ron[k] = 10e-3/abs(iswitch)
  let k = k + 1
end
let ron_ohm = vecmax(ron)
let ron_spread_ohm = vecmax(ron) - vecmin(ron)
echo "ron_ohm = $&ron_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
let k = 0
while k < 9
  let level = 250 + 100*k
  let r = ron[k]
  echo "ron_$&level = $&r"
  let k = k + 1
end

* thin-oxide devices on the signal side of both samplers, as in the sampled bench
let vtop = v(vtop)
let vcs = v(vcs)
let gs_in_switch = v(xsin.gate) - v(vin)
let gd_in_switch = v(xsin.gate) - v(vtop)
let gs_in_botm = v(xsin.trk) - v(vin)
let gd_in_botm = v(xsin.trk) - v(xsin.bot)
let gs_in_botp = v(xsin.pgate) - v(vin)
let gd_in_botp = v(xsin.pgate) - v(xsin.bot)
let gs_cmp_switch = v(xscs.gate) - v(vcmp)
let gd_cmp_switch = v(xscs.gate) - v(vcs)
let gs_cmp_botm = v(xscs.trk) - v(vcmp)
let gd_cmp_botm = v(xscs.trk) - v(xscs.bot)
let gs_cmp_botp = v(xscs.pgate) - v(vcmp)
let gd_cmp_botp = v(xscs.pgate) - v(xscs.bot)
let track = v(track)
let vin_src = v(vin_src)
let vcmp_src = v(vcmp_src)

set wr_singlescale
set wr_vecnames
wrdata sampled.dat track vtop vcs vin_src vcmp_src
+ gs_in_switch gd_in_switch gs_in_botm gd_in_botm gs_in_botp gd_in_botp
+ gs_cmp_switch gd_cmp_switch gs_cmp_botm gd_cmp_botm gs_cmp_botp gd_cmp_botp
.endc
.end
