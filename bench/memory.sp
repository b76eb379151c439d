heastep comparator memory of the previous low-gain decision

* Steps 1 and 2 of a conversion on the array itself: VTOP starts one half of capacitor 1 plus
* the bisected small residue away from VCS, the first comparison decides, the core's steering
* moves the half, and the second comparison resolves the small residue.
.include spice/heastep_steering.spice

.param sign=1
.param small=0
.param tper={1/fclk}
.param lsb=3.125m
.param vrefp=0.935
* one half of capacitor 1, 62 units of about 3.24 mV on VTOP - VCS
.param halfmove=0.2009

* the routed sequencer's clock-to-output delay of the kit library at this supply
.include $ROOT/flow/heastep_sequencer/clock_to_output.spice
.param seqdelay={vdd < 1.14 ? seqdelay_ss_cold : (vdd > 1.26 ? seqdelay_ff_hot : seqdelay_tt)}

vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vref vrefp_src 0 {vrefp}
rref vrefp_src vrefp 50
vrefn vrefn 0 0

* clock period as a node, for the control block
vper per 0 {tper*1e9}
rper per 0 1meg

* CLK edges at 1 ns (end of tracking, step 1) and 1 ns + tper (step 2)
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4

* sequencer outputs at its clock-to-output delay with the bridges' 50 ps edges, through the
* core's control buffers and gates
vsen sen_src 0 pwl(0 0 {1n+seqdelay} 0 {1n+seqdelay+50p} {vdd})
xsenbuf senb sen_src vddd 0 sg13g2_buf_2
xstroben strobe_n clkb senb vddd 0 sg13g2_nor2b_1
xstrobe strobe strobe_n vddd 0 sg13g2_buf_4
ven enl_src 0 pwl(0 0 {1n+seqdelay} 0 {1n+seqdelay+50p} {vdd})
xenlbuf enl enl_src vddd 0 sg13g2_buf_2
xenhbuf enh 0 vddd 0 sg13g2_buf_2

* step 1 announced from the first edge to the second
vstep1 step1 0 pwl(0 0 {1n+seqdelay} 0 {1n+seqdelay+50p} {vdd} {1n+tper+seqdelay} {vdd} {1n+tper+seqdelay+50p} 0)
xclkwin clk_win clk vddd 0 sg13g2_buf_2
xsteer one zero clk_win senb step1 0 0 0 0 0 0 0 0
+ dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 b9 vddd 0 heastep_steering

* the array and its floating top plates, precharged and opened before the first edge
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vtp vtp_src 0 {vcmp + sign*halfmove + small*lsb}
rtp vtp_src vtp 1k
* transmission gates, since an nmos alone barely conducts at VTOP = 0.85 V at ss_cold
vpre pre_src 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
rpre pre_src pre 50
vpreb preb_src 0 pwl(0 0 0.6n 0 0.7n {vdd})
rpreb preb_src preb 50
xpret vtop pre vtp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprec vcs pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpretp vtop preb vtp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecp vcs preb vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac vtop vcs dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 vrefp vrefn vddd 0 heastep_cdac

xdut vtop vcs strobe enl enh one zero vdda 0 heastep_comparator

.save v(vdda) v(per) v(vtop) v(vcs) v(one) v(dh1) v(xdut.valid)

* For each sign of the first residue, the second residue is bisected over +-1 LSB, six
* comparisons, and where those never saw both decisions, again over +-4 LSB, eight comparisons:
* the same 0.03 LSB either way, and the thresholds lay within 0.18 LSB at every crossing that make
* crossings ran. The threshold is the mean of the input differences, sampled just before the
* second strobe, of the last trials that gave 1 and 0. A first decision against the sign of its
* residue, a comparison that did not resolve, or a search that never saw both decisions prints
* nothing.
.control
op
let half = v(vdda)/2
set half = "$&half"
set failed = 0

let period = v(per)*1e-9
let tfirst = 1e-9 + 0.5*period - 0.1e-9
let tsecond = 1e-9 + 1.5*period - 0.1e-9
let tstop = 1e-9 + 1.5*period + 4e-9
set tfirst = "$&tfirst"
set tsecond = "$&tsecond"
set tstop = "$&tstop"
foreach sign 1 -1
  alterparam sign = $sign
  set seen0 = 0
  set seen1 = 0
  foreach span 1 4
    if ($seen0 = 0) | ($seen1 = 0)
      set low = -$span
      set high = $span
      set comparisons = 6
      if $span > 2
        set comparisons = 8
      end
      set seen0 = 0
      set seen1 = 0
      set dlow = 0
      set dhigh = 0
      set done = 0
      while $done < $comparisons
        let mid = ($low + $high)/2
        set mid = "$&mid"
        alterparam small = $mid
        reset
        tran 50p $tstop
        let dif = v(vtop) - v(vcs)
        meas tran dfirst find dif at=$tfirst
        meas tran cfirst find v(dh1) at=$tsecond
        meas tran dsecond find dif at=$tsecond
        let wrong = (dfirst gt 0) ne (cfirst gt $half)
        if wrong
          set failed = 1
        end
        let last = length(v(one)) - 1
        let c = v(one)[last]
        let valid = v(xdut.valid)[last]
        if valid < $half
          set failed = 1
        end
        if c > $half
          set high = $mid
          set dhigh = "$&dsecond"
          set seen1 = 1
        else
          set low = $mid
          set dlow = "$&dsecond"
          set seen0 = 1
        end
        let residue_lsb = dfirst/3.125e-3
        set residue_lsb = "$&residue_lsb"
        destroy tran1
        let next = $done + 1
        set done = "$&next"
      end
    end
  end
  if $seen0 = 0
    set failed = 1
  end
  if $seen1 = 0
    set failed = 1
  end
  let threshold = ($dlow + $dhigh)/2/3.125e-3
  if $sign > 0
    set tpos = "$&threshold"
    set rpos = "$residue_lsb"
  else
    set tneg = "$&threshold"
    set rneg = "$residue_lsb"
  end
end

if $failed = 0
  let memory_lsb = $tpos - $tneg
  let threshold_after_pos_lsb = $tpos
  let threshold_after_neg_lsb = $tneg
  let residue_pos_lsb = $rpos
  let residue_neg_lsb = $rneg
  echo "memory_lsb = $&memory_lsb"
  echo "threshold_after_pos_lsb = $&threshold_after_pos_lsb"
  echo "threshold_after_neg_lsb = $&threshold_after_neg_lsb"
  echo "residue_pos_lsb = $&residue_pos_lsb"
  echo "residue_neg_lsb = $&residue_neg_lsb"
else
  echo "memory search failed"
end
.endc
.end
