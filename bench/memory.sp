heastep comparator memory of the previous low-gain decision

* big is the first residue in LSB (either sign), small the bisected second one
.param big=57
.param small=0
.param fbench=100e6
.param tper={1/fbench}
.param lsb=3.125m
* share of a coupling step that reaches the floating input, sized from the capacitors below
.param share=0.178

vsa vdda 0 {vdd}
vsd vddd 0 {vdd}

* two comparisons: CLK edges at 1 ns and 1 ns + tper, strobes on the falling edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
vsen sen_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
rsen sen_src sen 50
xsenbuf senb sen vddd 0 sg13g2_buf_1
xstrobe strobe clkb senb vddd 0 sg13g2_nor2b_1

* low gain in both comparisons, as in steps 1 to 5
ven enl_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
renl enl_src enl_in 50
xenlbuf enl enl_in vddd 0 sg13g2_buf_1
xenhbuf enh 0 vddd 0 sg13g2_buf_1

* precharge to vcmp, opened before the first edge
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vpre pre_src 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
rpre pre_src pre 50
xprep inp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren inn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* floating inputs of about 1.4 pF each, INP moved through its coupling capacitor as the
* dac moves VTOP: the large residue at the first edge, the small one at the second
xctop inp 0 cap_cmim w=28u l=28u
xcbot inn 0 cap_cmim w=28u l=28u
vstep step_src 0 pwl(0 0 1.3n 0 1.4n {big*lsb/share}
+ {tper+1.3n} {big*lsb/share} {tper+1.4n} {small*lsb/share})
rstep step_src stepped 50
rfix fixed 0 50
xcct inp stepped cap_cmim w=14u l=14u
xccb inn fixed cap_cmim w=14u l=14u

xdut inp inn strobe enl enh cmp vdda 0 heastep_comparator
xload cmp_buf cmp vddd 0 sg13g2_buf_1
xwire cmp 0 cparasitic c=5f

.save v(vdda) v(inp) v(inn) v(cmp) v(xdut.valid)

* For each clock and each sign of the first residue, the second residue is bisected over
* +-4 LSB, nine comparisons. Its threshold is the mean of the input differences, sampled
* just before the second strobe, of the last trials that gave 1 and 0. A first decision
* against the sign of its residue, a comparison that did not resolve, or a search that
* never saw both decisions prints nothing.
.control
op
let half = v(vdda)/2
set half = "$&half"
set failed = 0

* run 1 at 100 MHz, run 2 at 120 MHz
foreach run 1 2
  let clock = 80e6 + 20e6*$run
  set clock = "$&clock"
  alterparam fbench = $clock
  let period = 1/clock
  let tfirst = 1e-9 + 0.5*period - 0.1e-9
  let tsecond = 1e-9 + 1.5*period - 0.1e-9
  let tstop = 1e-9 + 1.5*period + 4e-9
  set tfirst = "$&tfirst"
  set tsecond = "$&tsecond"
  set tstop = "$&tstop"
  foreach sign 1 2
    let residue = 57*(3 - 2*$sign)
    set residue = "$&residue"
    alterparam big = $residue
    set low = -4
    set high = 4
    set seen0 = 0
    set seen1 = 0
    set dlow = 0
    set dhigh = 0
    repeat 9
      let mid = ($low + $high)/2
      set mid = "$&mid"
      alterparam small = $mid
      reset
      tran 50p $tstop
      let dif = v(inp) - v(inn)
      meas tran dfirst find dif at=$tfirst
      meas tran cfirst find v(cmp) at=$tsecond
      meas tran dsecond find dif at=$tsecond
      let wrong = (dfirst gt 0) ne (cfirst gt $half)
      if wrong
        set failed = 1
      end
      let last = length(v(cmp)) - 1
      let c = v(cmp)[last]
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
    end
    if $seen0 = 0
      set failed = 1
    end
    if $seen1 = 0
      set failed = 1
    end
    let threshold = ($dlow + $dhigh)/2/3.125e-3
    set threshold$sign = "$&threshold"
    set residue$sign = "$residue_lsb"
  end
  let memory = $threshold1 - $threshold2
  set memory$run = "$&memory"
  set first_pos$run = "$residue1"
  set first_neg$run = "$residue2"
  set after_pos$run = "$threshold1"
  set after_neg$run = "$threshold2"
end

if $failed = 0
  let memory_lsb = $memory1
  let memory_120_lsb = $memory2
  let threshold_after_pos_lsb = $after_pos1
  let threshold_after_neg_lsb = $after_neg1
  let threshold_after_pos_120_lsb = $after_pos2
  let threshold_after_neg_120_lsb = $after_neg2
  let residue_pos_lsb = $first_pos1
  let residue_neg_lsb = $first_neg1
  echo "memory_lsb = $&memory_lsb"
  echo "memory_120_lsb = $&memory_120_lsb"
  echo "threshold_after_pos_lsb = $&threshold_after_pos_lsb"
  echo "threshold_after_neg_lsb = $&threshold_after_neg_lsb"
  echo "threshold_after_pos_120_lsb = $&threshold_after_pos_120_lsb"
  echo "threshold_after_neg_120_lsb = $&threshold_after_neg_120_lsb"
  echo "residue_pos_lsb = $&residue_pos_lsb"
  echo "residue_neg_lsb = $&residue_neg_lsb"
else
  echo "memory search failed"
end
.endc
.end
