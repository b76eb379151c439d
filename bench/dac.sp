heastep capacitor dac weights by charge redistribution

.param tedge=100p
.param tfirst=2n
* Each move is held 4 ns. On the extracted array the halves settle with 0.03 ns to 0.24 ns at tt and
* up to 0.30 ns at ss_cold, and a 2 ns hold left up to 0.04 LSB of the largest move unsettled at
* ss_cold (nominal step error 0.055 LSB against 0.014 LSB with 4 ns, on the array of 77f18e7).
.param tslot=8n
.param thold={tslot/2}

vsd vddd 0 {vdd}

* move timing as nodes, for the measures below
vfirst first 0 {tfirst*1e9}
rfirst first 0 1meg
vslot slot 0 {tslot*1e9}
rslot slot 0 1meg

* references
vrp vrefp_src 0 0.935
rrp vrefp_src vrefp 50
vrn vrefn 0 0

* precharge of both plates to vcmp, opened 1 ns before the move
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vpre pre_src 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)
rpre pre_src pre 50
xpret vtop_pre pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprec vcs_pre pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vppt vtop vtop_pre dc 0
vppc vcs vcs_pre dc 0

* comparator input, estimated and held linear
* A small-signal analysis of heastep_comparator in low gain gives about 195 fF at vcmp, but from 80 fF
* below vcmp to 420 fF above it. The weights need a linear load, and the convert bench carries the real one.
xint vtop 0 cparasitic c=200f
xinc vcs 0 cparasitic c=200f

* AC drives of the plates, and a twin of one estimate whose current the AC runs below take off
iatop 0 vtop dc 0 ac 0
iacs 0 vcs dc 0 ac 0
xtwin twin 0 cparasitic c=200f
vtwin twin 0 dc 0 ac 1

* switch controls: move n rises at tfirst + (n - 1) tslot and falls thold later, so every move starts
* from the tracking state, and the shared sources add moves 17 and 18 under every half
vallh allh 0 pulse(0 {vdd} {tfirst+16*tslot} {tedge} {tedge} {thold-tedge} 1)
valll alll 0 pulse(0 {vdd} {tfirst+17*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh1 dh1_src allh pulse(0 {vdd} {tfirst+0*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl1 dl1_src alll pulse(0 {vdd} {tfirst+1*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh2 dh2_src allh pulse(0 {vdd} {tfirst+2*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl2 dl2_src alll pulse(0 {vdd} {tfirst+3*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh3 dh3_src allh pulse(0 {vdd} {tfirst+4*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl3 dl3_src alll pulse(0 {vdd} {tfirst+5*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh4 dh4_src allh pulse(0 {vdd} {tfirst+6*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl4 dl4_src alll pulse(0 {vdd} {tfirst+7*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh5 dh5_src allh pulse(0 {vdd} {tfirst+8*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl5 dl5_src alll pulse(0 {vdd} {tfirst+9*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh6 dh6_src allh pulse(0 {vdd} {tfirst+10*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl6 dl6_src alll pulse(0 {vdd} {tfirst+11*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh7 dh7_src allh pulse(0 {vdd} {tfirst+12*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl7 dl7_src alll pulse(0 {vdd} {tfirst+13*tslot} {tedge} {tedge} {thold-tedge} 1)
vdh8 dh8_src allh pulse(0 {vdd} {tfirst+14*tslot} {tedge} {tedge} {thold-tedge} 1)
vdl8 dl8_src alll pulse(0 {vdd} {tfirst+15*tslot} {tedge} {tedge} {thold-tedge} 1)
rdh1 dh1_src dh1 50
rdl1 dl1_src dl1 50
rdh2 dh2_src dh2 50
rdl2 dl2_src dl2 50
rdh3 dh3_src dh3 50
rdl3 dl3_src dl3 50
rdh4 dh4_src dh4 50
rdl4 dl4_src dl4 50
rdh5 dh5_src dh5 50
rdl5 dl5_src dl5 50
rdh6 dh6_src dh6 50
rdl6 dl6_src dl6 50
rdh7 dh7_src dh7 50
rdl7 dl7_src dl7 50
rdh8 dh8_src dh8 50
rdl8 dl8_src dl8 50

xdut vtop vcs dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 vrefp vrefn vddd 0 heastep_cdac

.save v(first) v(slot) v(vtop) v(vcs) v(vrefp) v(vrefn)
.save vppt#branch vppc#branch vtwin#branch vrp#branch vrn#branch

* Move n (1 to 16) switches H_k for n = 2k - 1 and L_k for n = 2k, moves 17 and 18 every H and every L half.
* Each move is the mean of its rising and falling steps of VTOP - VCS, so a slow drift of the floating plates
* cancels, and is signed so that a half moving the way DH or DL should counts positive. The unit is the sum of
* the sixteen half moves over 254, which takes out the top-plate parasitic, and the weights are in units (LSB).
.control
set num_threads=1
op
let first = v(first)
let slot = v(slot)
set first = "$&first"
set slot = "$&slot"
let tstop = (first + 18*slot)*1e-9
set tstop = "$&tstop"
tran 50p $tstop

* levels read from the transient's 50 ps grid
linearize vtop vcs vrefp vrefn
let vd = v(vtop) - v(vcs)
let move = vector(18)
let n = 0
while n < 18
  let i0 = floor(($first + n*$slot - 0.1)/0.05 + 0.5)
  let i1 = floor(($first + (n + 0.5)*$slot - 0.1)/0.05 + 0.5)
  let i2 = floor(($first + (n + 1)*$slot - 0.1)/0.05 + 0.5)
  let direction = 2*(n - 2*floor(n/2)) - 1
  let move[n] = direction*(vd[i1] - (vd[i0] + vd[i2])/2)
  let n = n + 1
end

* weights
compose ideal values 124 64 32 16 8 4 4 2
compose ideal_half values 62 62 32 32 16 16 8 8 4 4 2 2 2 2 1 1
let halves = move[0,15]
let unit = mean(abs(halves))*16/254
let half = halves/unit
let weight = vector(8)
let k = 0
while k < 8
  let weight[k] = half[2*k] + half[2*k + 1]
  let k = k + 1
end
let step_error_lsb = vecmax(abs(half - ideal_half))
let weight_error_lsb = vecmax(abs(weight - ideal))

* top-plate parasitic from the moves of every H and every L half
let last = length(v(vrefp)) - 1
let vref = v(vrefp)[last] - v(vrefn)[last]
let parasitic_share = 1 - (move[16] + move[17])/(vref*254/256)
let superposition_lsb = (move[16] + move[17])/unit - 254

echo "weight_error_lsb = $&weight_error_lsb"
echo "step_error_lsb = $&step_error_lsb"
let k = 0
while k < 8
  let index = k + 1
  let w = weight[k]
  let wh = half[2*k]
  let wl = half[2*k + 1]
  echo "weight_$&index = $&w"
  echo "weight_h$&index = $&wh"
  echo "weight_l$&index = $&wl"
  let k = k + 1
end
echo "parasitic_share = $&parasitic_share"
echo "superposition_lsb = $&superposition_lsb"
let unit_mv = 1000*unit
echo "unit_mv = $&unit_mv"

* Top-plate capacitances at 1 MHz in the tracking state, from two AC runs that drive one plate each.
* The array's current at a plate is the drive less the precharge switch's and the 200 fF estimate's,
* and the two runs give the array's admittances at each plate with the other plate held. The array
* is the part of VTOP's capacitance that returns through VREFP and VREFN.
alter iatop acmag=1u
ac lin 1 1meg 1meg
set top_run = $curplot
alter iatop acmag=0
alter iacs acmag=1u
ac lin 1 1meg 1meg
let top_a = 1u + {$top_run}.vtwin#branch*{$top_run}.vtop - {$top_run}.vppt#branch
let cs_a = {$top_run}.vtwin#branch*{$top_run}.vcs - {$top_run}.vppc#branch
let top_b = vtwin#branch*vtop - vppt#branch
let cs_b = 1u + vtwin#branch*vcs - vppc#branch
let det = {$top_run}.vtop*vcs - vtop*{$top_run}.vcs
let y_top = (top_a*vcs - top_b*{$top_run}.vcs)/det
let y_cs = (cs_b*{$top_run}.vtop - cs_a*vtop)/det
let y_array = (({$top_run}.vrp#branch + {$top_run}.vrn#branch)*vcs - (vrp#branch + vrn#branch)*{$top_run}.vcs)/det
let c_vtop_ff = 1e15*imag(y_top)/(2*pi*1e6)
let c_vcs_ff = 1e15*imag(y_cs)/(2*pi*1e6)
let c_array_ff = 1e15*imag(y_array)/(2*pi*1e6)
let c_top_difference_ff = c_vtop_ff - c_vcs_ff
let top_parasitic_share = (c_vtop_ff - c_array_ff)/c_array_ff
echo "c_vtop_ff = $&c_vtop_ff"
echo "c_vcs_ff = $&c_vcs_ff"
echo "c_top_difference_ff = $&c_top_difference_ff"
echo "c_array_ff = $&c_array_ff"
echo "top_parasitic_share = $&top_parasitic_share"
.endc
.end
