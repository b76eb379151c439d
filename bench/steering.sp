heastep steering decisions against the array's move at the comparator's balance point

* Step 1 of a conversion at low gain: the sampled input floats on the array, the comparator
* decides at the falling edge, and the steering moves a half of capacitor 1. The input is bisected
* to the comparator's balance point, where ONE and ZERO both rise before the latch splits them.
* A second steering and array, without a comparator, take overlapping decision pulses. Each case
* is decoded as the sequencer does, D - 127 = sum of (DH_k - DL_k) J_k/2 over the announced steps,
* and set against the move of the halves' bottom plates.
.include spice/heastep_steering.spice

.param vrefp=0.935
.param tper={1/fclk}

* the routed sequencer's clock-to-output delay of the kit library at this supply
.include $ROOT/flow/heastep_sequencer/clock_to_output.spice
.param seqdelay={vdd < 1.14 ? seqdelay_ss_cold : (vdd > 1.26 ? seqdelay_ff_hot : seqdelay_tt)}

vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vper per 0 {tper*1e9}
rper per 0 1meg

* CLK crosses half supply at 1 ns (step 1 starts) and 1 ns + tper (step 2 starts)
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p {0.5*tper-100p} {tper})

* sequencer outputs at its clock-to-output delay with the bridges' 50 ps edges. EN_LOW falls
* with the edge that ends step 1: restarted in step 2, the preamplifier drifts the top plates by
* about 5 mV/ns, and the bottom plates lag that by their switches' time constant, up to 0.1 LSB on
* capacitor 1 at the read. In the converter every step's decision turns the preamplifier off
* before the next edge, so the plates stand still when the sequencer reads.
vsen sen_src 0 pwl(0 0 {1n+seqdelay-25p} 0 {1n+seqdelay+25p} {vdd})
venl enl_src 0 pwl(0 0 {1n+seqdelay-25p} 0 {1n+seqdelay+25p} {vdd} {1n+tper+seqdelay-25p} {vdd} {1n+tper+seqdelay+25p} 0)
vstep1 step1 0 pwl(0 0 {1n+seqdelay-25p} 0 {1n+seqdelay+25p} {vdd} {1n+tper+seqdelay-25p} {vdd} {1n+tper+seqdelay+25p} 0)
vstep2 step2 0 pwl(0 0 {1n+tper+seqdelay-25p} 0 {1n+tper+seqdelay+25p} {vdd})

* precharge of the floating top plates, opened before the first edge; transmission gates,
* since an nmos alone barely conducts at VTOP = 0.85 V at ss_cold
vpre pre_src 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
rpre pre_src pre 50
vpreb preb_src 0 pwl(0 0 0.6n 0 0.7n {vdd})
rpreb preb_src preb 50

* comparator, the core's strobe chain and steering, and the array
vref vrefp_src 0 {vrefp}
rref vrefp_src vrefp 50
vrefn vrefn 0 0
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
xwclk clkb 0 cparasitic c=30f
xclkwin clk_win clk vddd 0 sg13g2_buf_2
xwclkwin clk_win 0 cparasitic c=30f
xsenbuf senb sen_src vddd 0 sg13g2_buf_2
xstroben strobe_n clkb senb vddd 0 sg13g2_nor2b_1
xstrobe strobe strobe_n vddd 0 sg13g2_buf_4
xwstrobe strobe 0 cparasitic c=20f
xenlbuf enl enl_src vddd 0 sg13g2_buf_2
xenhbuf enh 0 vddd 0 sg13g2_buf_2
xsteer one zero clk_win senb step1 step2 0 0 0 0 0 0 0
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 b9 vddd 0 heastep_steering
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vtp vtp_src 0 {vcmp}
rtp vtp_src vtp 1k
xpret vtop pre vtp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprec vcs pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpretp vtop preb vtp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecp vcs preb vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac vtop vcs dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 vrefp vrefn vddd 0 heastep_cdac
xdut vtop vcs strobe enl enh one zero vdda 0 heastep_comparator

* The same steering and array on a reference, precharge and control lines of their own, so
* their moves do not reach the comparator's inputs. Their CLK falls at 1 ns and rises half a
* period later, step 1 being announced from the start, so each pulse case is read before the
* comparator's decision. The decision pulses come through 2 kohm, about the pull-up of the
* latch's sg13g2_inv_1, and fall 0.5 ns after the edge, after the window has shut, as the
* latch's do at its reset.
vrefq vrefq_src 0 {vrefp}
rrefq vrefq_src vrefq 50
vrefnq vrefnq 0 0
vclkq clkq_src 0 pulse({vdd} 0 0.95n 100p 100p {0.5*tper-100p} {2*tper})
rclkq clkq_src clkq 50
xclkbufq clkbq clkq vddd 0 sg13g2_buf_4
xwclkq clkbq 0 cparasitic c=30f
xclkwinq clk_winq clkq vddd 0 sg13g2_buf_2
xwclkwinq clk_winq 0 cparasitic c=30f
vsenq senq_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
xsenbufq senbq senq_src vddd 0 sg13g2_buf_2
vstep1q step1q 0 pwl(0 0 0.2n 0 0.25n {vdd} {1n+0.5*tper+seqdelay-25p} {vdd} {1n+0.5*tper+seqdelay+25p} 0)
vstep2q step2q 0 pwl(0 0 {1n+0.5*tper+seqdelay-25p} 0 {1n+0.5*tper+seqdelay+25p} {vdd})
vone one_src 0 pulse(0 0 1.5n 50p 50p 1n 1u)
rone one_src oneq 2k
vzero zero_src 0 pulse(0 0 1.5n 50p 50p 1n 1u)
rzero zero_src zeroq 2k
xsteerq oneq zeroq clk_winq senbq step1q step2q 0 0 0 0 0 0 0
+ dhq1 dhq2 dhq3 dhq4 dhq5 dhq6 dhq7 dhq8 dlq1 dlq2 dlq3 dlq4 dlq5 dlq6 dlq7 dlq8 b9q vddd 0 heastep_steering
vcmq vcmq_src 0 {vcmp}
rcmq vcmq_src vcmq 1k
xpretq vtopq pre vcmq 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecq vcsq pre vcmq 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpretpq vtopq preb vcmq vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecpq vcsq preb vcmq vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdacq vtopq vcsq dhq1 dhq2 dhq3 dhq4 dhq5 dhq6 dhq7 dhq8 dlq1 dlq2 dlq3 dlq4 dlq5 dlq6 dlq7 dlq8 vrefq vrefnq vddd 0 heastep_cdac
* the comparator's input load on the top plates
xctq vtopq 0 cap_cmim w=10u l=10u
xccq vcsq 0 cap_cmim w=10u l=10u

.save v(vdda) v(vcm_src) v(per) v(one) v(zero)
+ v(dh1) v(dl1) v(dh2) v(dl2) v(xdac.bh1) v(xdac.bl1) v(xdac.bh2) v(xdac.bl2) v(vrefp)
+ v(dhq1) v(dlq1) v(dhq2) v(dlq2) v(xdacq.bh1) v(xdacq.bl1) v(xdacq.bh2) v(xdacq.bl2) v(vrefq)

* The input is bisected over -0.5 LSB to +0.5 LSB, ends first, then 20 halvings to about 1e-6 LSB.
* The decision is the sign of ONE - ZERO as CLK crosses half supply at the end of step 1, and these
* runs stop there. The pulse cases ride along in the first twenty runs: heights (ONE, ZERO) of
* (full, full), (0.65 V, 0.65 V), (full, 0.65 V) and (0.65 V, full), ZERO rising 100 and 50 ps
* before ONE, with it, and 50 and 100 ps after it. At this resolution the decision rests on the
* simulator's time steps, which the pulse copy shares, so the bracket's two ends are run again
* to the read with the pulse case of their first run, and must decide as before. Every run takes
* the same first and largest step: ngspice starts at a tenth of the lesser of the print step and
* a hundredth of the stop time. The midpoint is run last, with the pulse copy idle.
*
* The sequencer reads DH and DL at the edge that ends step 9. Here they are read 3 ns after the
* edge that ends step 1: by then the window has shut and STEP1 has left the set gates (at most
* 1.5 ns, at ss_cold), so nothing but ARM can drive the loops of capacitor 1 until the end of the
* conversion, and a loop within 10 % of a rail stays there. A loop of capacitors 1 or 2 that is
* not within 10 % of a rail at the read fails the bench.
.control
op
let supply = v(vdda)
set supply = "$&supply"
let common = v(vcm_src)
set common = "$&common"
let period = v(per)*1e-9
let half = supply/2
set half = "$&half"
let top = 0.9*supply
set top = "$&top"
let bottom = 0.1*supply
set bottom = "$&bottom"
let tedge = 1e-9 + period
set tedge = "$&tedge"
let tshort = tedge + 0.1e-9
set tshort = "$&tshort"
let tread = tedge + 3e-9
set tread = "$&tread"
let tstop = tread + 0.1e-9
set tstop = "$&tstop"
let tfall = 1e-9 + period/2
set tfall = "$&tfall"
let treset = tedge + 0.5e-9
set treset = "$&treset"
let tqread = 1e-9 + period/2 + 3e-9
set tqread = "$&tqread"
let tqreset = 1e-9 + period/2 + 0.5e-9
set tqreset = "$&tqreset"

set failed = 0
set worst = 0
set both = 0
set neither = 0
set one = 0
set low = -0.5
set high = 0.5
set lowrun = 20
set highrun = 20
set middle = 0
set width = 0
set loser = 0

* runs 0 to 21 bisect, 22 and 23 repeat the ends, 24 is the midpoint
set runs = 0
repeat 25
  set casenumber = $runs
  set stop = $tshort
  if $runs = 0
    set input = $low
  end
  if $runs = 1
    set input = $high
  end
  if $runs > 1
    let m = ($low + $high)/2
    set input = "$&m"
  end
  if $runs = 22
    set middle = $input
    let width = $high - $low
    set width = "$&width"
    set input = $low
    set casenumber = $lowrun
    set stop = $tstop
  end
  if $runs = 23
    set input = $high
    set casenumber = $highrun
    set stop = $tstop
  end
  if $runs = 24
    set input = $middle
    set casenumber = 20
    set stop = $tstop
  end
  let level = $common + $input*3.125e-3
  alter vtp dc = $&level

  let hcase = floor($casenumber/5)
  let scase = $casenumber - 5*hcase
  let hone = (hcase eq 1 or hcase eq 3) ? 0.65 : $supply
  let hzero = (hcase eq 1 or hcase eq 2) ? 0.65 : $supply
  if $casenumber > 19
    let hone = 0
    let hzero = 0
  end
  let skew = (scase - 2)*50e-12
  let wone = $tqreset - 1.5e-9
  let wzero = $tqreset - 1.5e-9 - skew
  let szero = 1.5e-9 + skew
  alter @vone[pulse] = [ 0 $&hone 1.5n 50p 50p $&wone 1u ]
  alter @vzero[pulse] = [ 0 $&hzero $&szero 50p 50p $&wzero 1u ]
  let skew = skew*1e12
  set case = "one at $&hone v, zero at $&hzero v and $&skew ps after"

  tran 100p $stop 0 200p
  meas tran decone find v(one) at=$tedge
  meas tran deczero find v(zero) at=$tedge
  let decision = decone gt deczero
  if $runs = 0 or $runs = 22
    if decision
      set failed = 1
    end
  end
  if $runs = 1 or $runs = 23
    if decision = 0
      set failed = 1
    end
  end

  * bisection, and the pulse copy
  if $runs < 22
    if decision
      set high = $input
      set highrun = $runs
    else
      set low = $input
      set lowrun = $runs
    end
    if $casenumber < 20
      meas tran qh1 find v(dhq1) at=$tqread
      meas tran ql1 find v(dlq1) at=$tqread
      meas tran qh2 find v(dhq2) at=$tqread
      meas tran ql2 find v(dlq2) at=$tqread
      meas tran qph1 find v(xdacq.bh1) at=$tqread
      meas tran qpl1 find v(xdacq.bl1) at=$tqread
      meas tran qph2 find v(xdacq.bh2) at=$tqread
      meas tran qpl2 find v(xdacq.bl2) at=$tqread
      meas tran qref find v(vrefq) at=$tqread
      let open = ((qh1 gt $bottom) and (qh1 lt $top)) + ((ql1 gt $bottom) and (ql1 lt $top))
      let open = open + ((qh2 gt $bottom) and (qh2 lt $top)) + ((ql2 gt $bottom) and (ql2 lt $top))
      if open > 0
        set failed = 1
      end
      let decoded = 62*((qh1 gt $half) - (ql1 gt $half)) + 32*((qh2 gt $half) - (ql2 gt $half))
      let moved = (62*((qref - qph1) - qpl1) + 32*((qref - qph2) - qpl2))/qref
      let error = abs(decoded - moved)
      let class = (qh1 gt $half) + (ql1 gt $half)
      let worse = error gt $worst ? error : $worst
      set worst = "$&worse"
      let count = $both + (class eq 2)
      set both = "$&count"
      let count = $neither + (class eq 0)
      set neither = "$&count"
      let count = $one + (class eq 1)
      set one = "$&count"
      echo "pulse case $casenumber, $case: DH1 $&qh1 V, DL1 $&ql1 V, error $&error LSB"
    end
  end

  * the comparator's copy at the bracket's ends and midpoint
  if $runs > 21
    meas tran rh1 find v(dh1) at=$tread
    meas tran rl1 find v(dl1) at=$tread
    meas tran rh2 find v(dh2) at=$tread
    meas tran rl2 find v(dl2) at=$tread
    meas tran ph1 find v(xdac.bh1) at=$tread
    meas tran pl1 find v(xdac.bl1) at=$tread
    meas tran ph2 find v(xdac.bh2) at=$tread
    meas tran pl2 find v(xdac.bl2) at=$tread
    meas tran ref find v(vrefp) at=$tread
    let open = ((rh1 gt $bottom) and (rh1 lt $top)) + ((rl1 gt $bottom) and (rl1 lt $top))
    let open = open + ((rh2 gt $bottom) and (rh2 lt $top)) + ((rl2 gt $bottom) and (rl2 lt $top))
    if open > 0
      set failed = 1
    end
    let decoded = 62*((rh1 gt $half) - (rl1 gt $half)) + 32*((rh2 gt $half) - (rl2 gt $half))
    let moved = (62*((ref - ph1) - pl1) + 32*((ref - ph2) - pl2))/ref
    let error = abs(decoded - moved)
    let class = (rh1 gt $half) + (rl1 gt $half)
    let worse = error gt $worst ? error : $worst
    set worst = "$&worse"
    let count = $both + (class eq 2)
    set both = "$&count"
    let count = $neither + (class eq 0)
    set neither = "$&count"
    let count = $one + (class eq 1)
    set one = "$&count"
    meas tran peakone max v(one) from=$tfall to=$treset
    meas tran peakzero max v(zero) from=$tfall to=$treset
    echo "comparator at $input LSB: ONE $&decone V and ZERO $&deczero V at the edge, peaks $&peakone V and $&peakzero V, DH1 $&rh1 V, DL1 $&rl1 V, error $&error LSB"
  end
  if $runs = 24
    let loser = peakone lt peakzero ? peakone : peakzero
    set loser = "$&loser"
    if loser < $supply/4
      set failed = 1
    end
  end

  let next = $runs + 1
  set runs = "$&next"
  destroy all
end

if $failed = 0
  let decode_error_lsb = $worst
  let cases_both = $both
  let cases_neither = $neither
  let cases_one = $one
  let balance_lsb = $middle
  let bracket_lsb = $width
  let loser_peak_v = $loser
  echo "decode_error_lsb = $&decode_error_lsb"
  echo "cases_both = $&cases_both"
  echo "cases_neither = $&cases_neither"
  echo "cases_one = $&cases_one"
  echo "balance_lsb = $&balance_lsb"
  echo "bracket_lsb = $&bracket_lsb"
  echo "loser_peak_v = $&loser_peak_v"
else
  echo "steering search failed"
end
.endc
.end
