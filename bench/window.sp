heastep steering window against the step lines

* A decision of step 1 stays up on ONE through the rising edge, and the sequencer moves the
* announcement from STEP1 to STEP2 d after CLK crosses half supply at the core pin. The latest d
* that still sets DH2 is bisected on the steering as built, and on its loops alone, which see the
* step lines without the delay cells.
.include spice/heastep_steering.spice

* the routed sequencer's clock-to-output delay of the kit library at this supply
.include $ROOT/flow/heastep_sequencer/clock_to_output.spice
.param seqdelay={vdd < 1.14 ? seqdelay_ss_cold : (vdd > 1.26 ? seqdelay_ff_hot : seqdelay_tt)}

vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vseq seq 0 {seqdelay*1e9}
rseq seq 0 1meg

* steering as built
vclk clk_src 0 pwl(0 0 0.95n 0 1.05n {vdd})
rclk clk_src clk 50
xclkbuf clk_buf clk vddd 0 sg13g2_buf_4
xwclk clk_buf 0 cparasitic c=30f
xclkwin clk_win clk vddd 0 sg13g2_buf_2
xwclkwin clk_win 0 cparasitic c=30f
vsen sen_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
xsenbuf arm sen_src vddd 0 sg13g2_buf_2
* the latch's output inverters, ONE held high
xone one 0 vdda 0 sg13g2_inv_1
xzero zero vdda vdda 0 sg13g2_inv_1
vstep1 step1 0 pulse({vdd} 0 0.975n 50p 50p 10n 20n)
vstep2 step2 0 pulse(0 {vdd} 0.975n 50p 50p 10n 20n)
xsteer one zero clk_win arm step1 step2 0 0 0 0 0 0 0
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 b9 vddd 0 heastep_steering

* the same on the loops alone, the window as the core pin sees it
vclkb clkb_src 0 pwl(0 0 0.95n 0 1.05n {vdd})
rclkb clkb_src clkb 50
xclkbufb clkb_buf clkb vddd 0 sg13g2_buf_4
xwclkb clkb_buf 0 cparasitic c=30f
xclkwinb clkb_win clkb vddd 0 sg13g2_buf_2
xwclkwinb clkb_win 0 cparasitic c=30f
xsenbufb armb sen_src vddd 0 sg13g2_buf_2
xoneb oneb 0 vdda 0 sg13g2_inv_1
xzerob zerob vdda vdda 0 sg13g2_inv_1
vstep1b step1b 0 pulse({vdd} 0 0.975n 50p 50p 10n 20n)
vstep2b step2b 0 pulse(0 {vdd} 0.975n 50p 50p 10n 20n)
xloops oneb zerob clkb_win armb step1b step2b 0 0 0 0 0 0 0
+ dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 dlb8 b9b vddd 0 heastep_steering_loops

.save v(vdda) v(seq) v(clk) v(clkb) v(step1) v(step2) v(step2b) v(dh1) v(dh2) v(dhb1) v(dhb2)
+ v(xsteer.step1_late) v(xsteer.step2_late)

* Both searches run side by side, d from -0.8 ns to 0.5 ns on the steering as built and from
* -0.5 ns to 0.5 ns on its loops, ends first, then ten halvings each. CLK crosses half supply
* near 1 ns, and d is taken from the crossings in each run. DH2 is read 2 ns after the edge,
* long after either loop has settled. Ends that do not bracket, or DH1 not set, print nothing.
.control
op
let supply = v(vdda)
let seqlate = v(seq)*1e-9
set supply = "$&supply"
set seqlate = "$&seqlate"
let half = supply/2
set half = "$&half"
set failed = 0
set low = -0.8e-9
set high = 0.5e-9
set lowb = -0.5e-9
set highb = 0.5e-9
set last = 0
set lastb = 0
set runs = 0
repeat 12
  if $runs = 0
    set mid = $low
    set midb = $lowb
  else
    if $runs = 1
      set mid = $high
      set midb = $highb
    else
      let m = ($low + $high)/2
      let mb = ($lowb + $highb)/2
      set mid = "$&m"
      set midb = "$&mb"
    end
  end
  let start = 0.975e-9 + $mid
  let startb = 0.975e-9 + $midb
  alter @vstep1[pulse] = [ $supply 0 $&start 50p 50p 10n 20n ]
  alter @vstep2[pulse] = [ 0 $supply $&start 50p 50p 10n 20n ]
  alter @vstep1b[pulse] = [ $supply 0 $&startb 50p 50p 10n 20n ]
  alter @vstep2b[pulse] = [ 0 $supply $&startb 50p 50p 10n 20n ]
  tran 10p 3n
  meas tran tc when v(clk)=$half rise=1
  meas tran tcb when v(clkb)=$half rise=1
  meas tran ts when v(step2)=$half rise=1
  meas tran tsb when v(step2b)=$half rise=1
  let final = length(v(dh2)) - 1
  let set2 = v(dh2)[final] gt $half
  let set2b = v(dhb2)[final] gt $half
  let held = (v(dh1)[final] gt $half) and (v(dhb1)[final] gt $half)
  if held = 0
    set failed = 1
  end
  let dnow = ts - tc
  let dnowb = tsb - tcb
  if $runs = 0
    if set2 = 0
      set failed = 1
    end
    if set2b = 0
      set failed = 1
    end
  end
  if $runs = 1
    if set2 = 1
      set failed = 1
    end
    if set2b = 1
      set failed = 1
    end
  end
  if set2
    set low = $mid
    set last = "$&dnow"
  else
    set high = $mid
  end
  if set2b
    set lowb = $midb
    set lastb = "$&dnowb"
  else
    set highb = $midb
  end
  let next = $runs + 1
  set runs = "$&next"
  destroy all
end

* the delay cells on their own, and the step lines at the sequencer's latest output
let start = 0.975e-9 + $seqlate
alter @vstep1[pulse] = [ $supply 0 $&start 50p 50p 10n 20n ]
alter @vstep2[pulse] = [ 0 $supply $&start 50p 50p 10n 20n ]
tran 10p 4n
let top = 0.9*$supply
let bottom = 0.1*$supply
meas tran tc when v(clk)=$half rise=1
meas tran trise when v(step2)=$half rise=1
meas tran tfall when v(step1)=$half fall=1
meas tran tlaterise when v(xsteer.step2_late)=$half rise=1
meas tran tlatefall when v(xsteer.step1_late)=$half fall=1
meas tran tsettlerise when v(xsteer.step2_late)=$&top rise=1
meas tran tsettlefall when v(xsteer.step1_late)=$&bottom fall=1

if $failed = 0
  let margin_ns = -1e9*$last
  let window_shut_ns = 1e9*$lastb
  let delay_rise_ns = 1e9*(tlaterise - trise)
  let delay_fall_ns = 1e9*(tlatefall - tfall)
  let step_settled_ns = 1e9*((tsettlerise gt tsettlefall ? tsettlerise : tsettlefall) - tc)
  let step_before_fall_ns = 0.5e9/120e6 - step_settled_ns
  echo "margin_ns = $&margin_ns"
  echo "window_shut_ns = $&window_shut_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "step_settled_ns = $&step_settled_ns"
  echo "step_before_fall_ns = $&step_before_fall_ns"
else
  echo "window search failed"
end
.endc
.end
