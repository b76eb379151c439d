heastep comparator input-referred offset in low and high gain

* hi selects high gain, step is the coupling step that sets the input difference
.param hi=1
.param step=0
.param tper={1/fclk}

* The comparator is the first instance, as in the converter's core, so a mismatch seed
* draws the same comparator in both.
xdut inp inn strobe enl enh one zero vdda 0 heastep_comparator
* the steering's load on each decision pulse: one kit gate input of the same capacitance and its wire
xlone one_buf one vddd 0 sg13g2_buf_1
xlzero zero_buf zero vddd 0 sg13g2_buf_1
xwone one 0 cparasitic c=5f
xwzero zero 0 cparasitic c=5f

vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vper per 0 {tper*1e9}
rper per 0 1meg

* one comparison: clock edge at 1 ns, strobe on the falling edge
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
vsen sen_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
rsen sen_src sen 50
xsenbuf senb sen vddd 0 sg13g2_buf_1
xstrobe strobe clkb senb vddd 0 sg13g2_nor2b_1

ven enl_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
renl enl_src enl_in 50
xenlbuf enl enl_in vddd 0 sg13g2_buf_1
venh enh_src 0 pwl(0 0 1.3n 0 1.4n {vdd*hi})
renh enh_src enh_in 50
xenhbuf enh enh_in vddd 0 sg13g2_buf_1

* precharge to vcmp, opened before the edge
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vpre pre_src 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
rpre pre_src pre 50
xprep inp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren inn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* floating inputs, INP moved through its coupling capacitor before the edge, as the array moves
* on the previous decision
xctop inp 0 cap_cmim w=30u l=30u
xcbot inn 0 cap_cmim w=30u l=30u
vstep step_src 0 pwl(0 0 0.8n 0 0.9n {step})
rstep step_src stepped 50
rfix fixed 0 50
xcct inp stepped cap_cmim w=5.7u l=5.7u
xccb inn fixed cap_cmim w=5.7u l=5.7u


.save v(per) v(vdda) v(inp) v(inn) v(one) v(xdut.valid)

* The coupling step is bisected over about +-1.25 LSB, seven comparisons a mode, and where those never
* saw both decisions, again over about +-5 LSB, nine comparisons: the same 0.02 LSB either way. Of the
* 90 samples of the clean-clone CI run of 6eaf718 the largest offset was 1.15 LSB (low gain, ss_cold,
* where 3 sigma is 1.5 LSB), so none took the wide search. The offset is the mean of the input differences,
* sampled just before the strobe, of the last comparisons that gave 1 and 0. A search that never saw
* both decisions, or a comparison that did not resolve, prints nothing.
.control
op
let tstop = (1 + 0.5*v(per) + 4)*1e-9
let tsample = (1 + 0.5*v(per) - 0.1)*1e-9
let half = v(vdda)/2
set tstop = "$&tstop"
set tsample = "$&tsample"
set half = "$&half"
set failed = 0

foreach mode 0 1
  alterparam hi = $mode
  set seen0 = 0
  set seen1 = 0
  foreach span 0.125 0.5
    if ($seen0 = 0) | ($seen1 = 0)
      set low = -$span
      set high = $span
      set comparisons = 7
      if $span > 0.2
        set comparisons = 9
      end
      set seen0 = 0
      set seen1 = 0
      set dlow = 0
      set dhigh = 0
      set done = 0
      while $done < $comparisons
        let mid = ($low + $high)/2
        set mid = "$&mid"
        alterparam step = $mid
        reset
        tran 50p $tstop
        let dif = v(inp) - v(inn)
        meas tran dsample find dif at=$tsample
        let last = length(v(one)) - 1
        let c = v(one)[last]
        let valid = v(xdut.valid)[last]
        if valid < $half
          set failed = 1
        end
        if c > $half
          set high = $mid
          set dhigh = "$&dsample"
          set seen1 = 1
        else
          set low = $mid
          set dlow = "$&dsample"
          set seen0 = 1
        end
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
  let offset = ($dlow + $dhigh)/2/3.125e-3
  set offset$mode = "$&offset"
end

if $failed = 0
  let offset_low_lsb = $offset0
  let offset_high_lsb = $offset1
  let offset_step_lsb = offset_low_lsb - offset_high_lsb
  echo "offset_low_lsb = $&offset_low_lsb"
  echo "offset_high_lsb = $&offset_high_lsb"
  echo "offset_step_lsb = $&offset_step_lsb"
else
  echo "offset search failed"
end
.endc
.end
