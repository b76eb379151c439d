heastep preamplifier modes: tail current, output common mode, gain and input-referred noise

* hi selects high gain, on switches both tails off for the bias figure
.param hi=0
.param on=1
.param tper={1/fclk}
.param lsb=3.125m

* small-signal copy: inputs held at vcmp, INP carries the ac and noise source
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vcm vcm 0 {vcmp}
vinp inp_ac vcm dc 0 ac 1
rinp inp_ac inp 50
rinn vcm inn 50
venl enl_src 0 {vdd*on}
venh enh_src 0 {vdd*on*hi}
renl enl_src enl 50
renh enh_src enh 50
xac inp inn 0 enl enh cmp one zero vdda 0 heastep_comparator
* the array steering's input buffers on the decision pulses
xlone one_buf one vddd 0 sg13g2_buf_1
xlzero zero_buf zero vddd 0 sg13g2_buf_1
xwone one 0 cparasitic c=5f
xwzero zero 0 cparasitic c=5f
xacload cmp_buf cmp vddd 0 sg13g2_buf_1
xacwire cmp 0 cparasitic c=5f

* The set-reset latch has a metastable operating point that draws about 24 uA from VDDA,
* so a pull-down holds its output low, where it draws nothing, while the operating point is solved.
rhold cmp 0 2k
.nodeset v(cmp)=0

* transient copy on its own supply: floating inputs, INP stepped by 1 LSB through its
* coupling capacitor at the CLK edge, strobe on the falling edge
vsat vddat 0 {vdd}
vper per 0 {tper*1e9}
rper per 0 1meg
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
vsen sen_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
rsen sen_src sen 50
xsenbuf senb sen vddd 0 sg13g2_buf_1
xstrobe strobe clkb senb vddd 0 sg13g2_nor2b_1
vtenl tenl_src 0 pwl(0 0 1.3n 0 1.4n {vdd})
vtenh tenh_src 0 pwl(0 0 1.3n 0 1.4n {vdd*hi})
rtenl tenl_src tenl_in 50
rtenh tenh_src tenh_in 50
xtenlbuf tenl tenl_in vddd 0 sg13g2_buf_1
xtenhbuf tenh tenh_in vddd 0 sg13g2_buf_1
vpre pre_src 0 pwl(0 {vdd} 0.6n {vdd} 0.7n 0)
rpre pre_src pre 50
xprep tinp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren tinn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctop tinp 0 cap_cmim w=30u l=30u
xcbot tinn 0 cap_cmim w=30u l=30u
vstep step_src 0 pwl(0 0 1.3n 0 1.4n {lsb/0.035})
rstep step_src stepped 50
rfix fixed 0 50
xcct tinp stepped cap_cmim w=5.7u l=5.7u
xccb tinn fixed cap_cmim w=5.7u l=5.7u
xtr tinp tinn strobe tenl tenh tcmp tone tzero vddat 0 heastep_comparator
* the array steering's input buffers on the decision pulses
xlonet tone_buf tone vddd 0 sg13g2_buf_1
xlzerot tzero_buf tzero vddd 0 sg13g2_buf_1
xwonet tone 0 cparasitic c=5f
xwzerot tzero 0 cparasitic c=5f
xtrload tcmp_buf tcmp vddd 0 sg13g2_buf_1
xtrwire tcmp 0 cparasitic c=5f


* Noise is an estimate: ngspice's .noise gives the stationary rms output noise of the enabled
* amplifier, integrated from 1 kHz to 100 GHz. The preamplifier runs for half a clock
* cycle, several of its time constants, so the stationary figure is close to what the
* latch samples, if slightly high. It is referred to the input by the DC gain.
.control
set failed = 0

* both tails off: bias branch and leakage
alterparam on = 0
reset
op
let i_off = -i(vsa)
set i_off = "$&i_off"
let tstrobe = (1 + 0.5*v(per) - 0.01)*1e-9
let tstop = (1 + 0.5*v(per) + 2)*1e-9
set tstrobe = "$&tstrobe"
set tstop = "$&tstop"
alterparam on = 1

foreach mode 0 1
  alterparam hi = $mode
  reset
  op
  let cm = (v(xac.outp) + v(xac.outn))/2
  let i_mode = -i(vsa) - $i_off
  let c = v(cmp)
  if c > 0.1*v(vdda)
    if c < 0.9*v(vdda)
      set failed = 1
    end
  end
  set cm$mode = "$&cm"
  set tail$mode = "$&i_mode"

  ac dec 10 1k 10g
  let gain = abs(v(xac.outp) - v(xac.outn))
  meas ac gain_dc find gain at=1e3
  meas ac f3db when gain=$&gain_dc/1.41421 fall=1
  set gain$mode = "$&gain_dc"
  set bw$mode = "$&f3db"

  noise v(xac.outp, xac.outn) vinp dec 20 1k 100g
  let sigma_out = onoise_total
  set out$mode = "$&sigma_out"

  tran 20p $tstop
  let dif = v(tinp) - v(tinn)
  let outdif = v(xtr.outp) - v(xtr.outn)
  meas tran din find dif at=$tstrobe
  meas tran dout find outdif at=$tstrobe
  let gain_strobe = dout/din
  set strobe$mode = "$&gain_strobe"
end

if $failed = 0
  let bias_ua = 1e6*$i_off
  let tail_low_ua = 1e6*$tail0
  let tail_high_ua = 1e6*$tail1
  let cm_low_v = $cm0
  let cm_high_v = $cm1
  let gain_dc_low = $gain0
  let gain_dc_high = $gain1
  let bandwidth_low_mhz = 1e-6*$bw0
  let bandwidth_high_mhz = 1e-6*$bw1
  let gain_strobe_low = $strobe0
  let gain_strobe_high = $strobe1
  let gain_strobe_margin = $strobe1 - $strobe0
  let noise_low_lsb = $out0/$gain0/3.125e-3
  let noise_high_lsb = $out1/$gain1/3.125e-3
  echo "bias_ua = $&bias_ua"
  echo "tail_low_ua = $&tail_low_ua"
  echo "tail_high_ua = $&tail_high_ua"
  echo "cm_low_v = $&cm_low_v"
  echo "cm_high_v = $&cm_high_v"
  echo "gain_dc_low = $&gain_dc_low"
  echo "gain_dc_high = $&gain_dc_high"
  echo "bandwidth_low_mhz = $&bandwidth_low_mhz"
  echo "bandwidth_high_mhz = $&bandwidth_high_mhz"
  echo "gain_strobe_low = $&gain_strobe_low"
  echo "gain_strobe_high = $&gain_strobe_high"
  echo "gain_strobe_margin = $&gain_strobe_margin"
  echo "noise_low_lsb = $&noise_low_lsb"
  echo "noise_high_lsb = $&noise_high_lsb"
else
  echo "set-reset latch left at its metastable point"
end
.endc
.end
