heastep preamplifier modes: tail current, output common mode, gains and input-referred noise estimates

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
xac inp inn 0 enl enh one zero vdda 0 heastep_comparator
* the steering's load on each decision pulse: one kit gate input of the same capacitance and its wire
xlone one_buf one vddd 0 sg13g2_buf_1
xlzero zero_buf zero vddd 0 sg13g2_buf_1
xwone one 0 cparasitic c=5f
xwzero zero 0 cparasitic c=5f


* transient copy on its own supply: floating inputs, INP stepped by 1 LSB through its coupling
* capacitor before the CLK edge, strobe on the falling edge
* The array moves in the previous half cycle, so the step lands while the outputs are still held in
* reset and the gain at the strobe is the one that a comparison sees.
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
vstep step_src 0 pwl(0 0 0.8n 0 0.9n {lsb/0.035})
rstep step_src stepped 50
rfix fixed 0 50
xcct tinp stepped cap_cmim w=5.7u l=5.7u
xccb tinn fixed cap_cmim w=5.7u l=5.7u
xtr tinp tinn strobe tenl tenh tone tzero vddat 0 heastep_comparator
* the steering's load on each decision pulse: one kit gate input of the same capacitance and its wire
xlonet tone_buf tone vddd 0 sg13g2_buf_1
xlzerot tzero_buf tzero vddd 0 sg13g2_buf_1
xwonet tone 0 cparasitic c=5f
xwzerot tzero 0 cparasitic c=5f

* latch input pair as it samples
* The devices of heastep_latch's tail and input pair, on their own supply. The gates sit at the
* preamplifier's output common mode at the strobe and the drains are held at VDDA, where the reset
* leaves them, through sensing sources, so .noise sees the pair without the regenerative loop.
vsal vddal 0 {vdd}
vlcm lcm 0 {vcmp}
vlac lgate lcm dc 0 ac 1
vldp vddal ldp 0
vldn vddal ldn 0
xlinp ldp lgate ltail 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinn ldn lcm ltail 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xltail ltail vddal 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
hlp lsensep 0 vldp 1k
hln lsensen 0 vldn 1k

* window check: an rc of known kT/C and a bare resistor of flat density
vwin win 0 dc 0 ac 1
rwinc win wrc 10k
cwin wrc 0 100f
rwinw win wflat 10k

* Every noise figure is an estimate. ngspice has no periodic noise analysis, so .noise gives the
* stationary spectrum at the operating point, and each part is shaped here by the window that the
* clocked circuit applies to it.
* Preamplifier: a single pole starting from reset and read T later weights the output spectrum by
* |1 - a exp(-j 2 pi f T)|^2 with a = exp(-T/tau), which gives sigma^2 (1 - a^2) for white noise.
* tau comes from the -3 dB bandwidth and a from the gain at the strobe, 1 - a = gain_strobe/gain_dc.
* Where the gain at the strobe exceeds the DC gain (the output common mode has not settled to its
* DC value) the window is taken as settled, a = 0, and the output noise is scaled with the gain,
* so the input-referred figure is then the stationary one.
* Latch: its input pair integrates onto the drain nodes from the strobe until the drains have
* fallen to half the supply, when the regenerative pair takes over. Its input-referred density is
* averaged over that boxcar (sinc^2, 1/(2T) for white noise), and the part beyond the last point
* is added for a flat density. Ending the window there, before the second phase, overstates this
* part. xlatch_dinp and xlatch_dinn are the drain nodes' names in the extracted netlist.
* Both parts are referred to the converter's input through the gain at the strobe. The latch's
* kickback lowers the preamplifier's output during the window, which this does not include.
.control
set failed = 0
define reset_window(f, a, t) 1 - 2*a*cos(2*pi*f*t) + a*a
define boxcar_window(f, t) (sin(pi*f*t)/(pi*f*t))^2

* window check: both windows against their closed forms
noise v(wrc) vwin dec 50 1k 100g
let stationary = onoise_total^2
set stationary = "$&stationary"
setplot previous
let a = 0.5
let variance = integ(onoise_spectrum^2*reset_window(frequency, a, -ln(a)*1e-9))
let ratio = variance[length(variance) - 1]/($stationary*(1 - a*a))
if abs(ratio - 1) > 0.02
  set failed = 1
  echo "reset window check: $&ratio of the closed form"
end
noise v(wflat) vwin dec 50 1k 100g
setplot previous
let last = length(frequency) - 1
let density = onoise_spectrum[last]^2
let variance = integ(onoise_spectrum^2*boxcar_window(frequency, 0.2e-9))
let variance = variance[last] + density/(2*pi*pi*0.2e-9*0.2e-9*frequency[last])
let ratio = variance/(onoise_spectrum[0]^2/(2*0.2e-9))
if abs(ratio - 1) > 0.02
  set failed = 1
  echo "boxcar window check: $&ratio of the closed form"
end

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

  * gain and common mode at the strobe, latch window
  tran 20p $tstop
  let supply = v(vddat)
  let half = 0.5*supply[0]
  let dif = v(tinp) - v(tinn)
  let outdif = v(xtr.outp) - v(xtr.outn)
  let outcm = (v(xtr.outp) + v(xtr.outn))/2
  let drains = (v(xtr.xlatch_dinp) + v(xtr.xlatch_dinn))/2
  meas tran din$mode find dif at=$tstrobe
  meas tran dout$mode find outdif at=$tstrobe
  meas tran cms$mode find outcm at=$tstrobe
  meas tran lon$mode when v(strobe)=$&half rise=1
  let latch_on = lon$mode
  meas tran loff$mode when drains=$&half fall=1 from=$&latch_on
  foreach name din dout cms lon loff
    if length($name$mode) > 0
    else
      set failed = 1
    end
  end
  let gain_strobe = dout$mode/din$mode
  if gain_strobe > 0
  else
    set failed = 1
  end
  let latch_window = loff$mode - lon$mode
  let cm_strobe = cms$mode
  set strobe$mode = "$&gain_strobe"
  set lwin$mode = "$&latch_window"
  set cmstrobe$mode = "$&cm_strobe"
  set gs = "$&gain_strobe"
  set lwin = "$&latch_window"

  * operating point with the latch pair at the common mode of the strobe
  alter vlcm dc = $&cm_strobe
  op
  let cm = (v(xac.outp) + v(xac.outn))/2
  let i_mode = -i(vsa) - $i_off
  set cm$mode = "$&cm"
  set tail$mode = "$&i_mode"

  ac dec 10 1k 10g
  let gain = abs(v(xac.outp) - v(xac.outn))
  meas ac gdc$mode find gain at=1e3
  let dc_gain = gdc$mode
  let corner_gain = dc_gain/sqrt(2)
  meas ac fbw$mode when gain=$&corner_gain fall=1
  foreach name gdc fbw
    if length($name$mode) > 0
    else
      set failed = 1
    end
  end
  let bandwidth = fbw$mode
  set gain$mode = "$&dc_gain"
  set bw$mode = "$&bandwidth"
  set gd = "$&dc_gain"
  set bw = "$&bandwidth"

  * preamplifier: reset-and-read window
  noise v(xac.outp, xac.outn) vinp dec 50 1k 100g
  setplot previous
  let a = 1 - $gs/$gd
  if a < 0
    let a = 0
  end
  let window = 0
  if a > 0
    let window = -ln(a)/(2*pi*$bw)
  end
  let variance = integ(onoise_spectrum^2*reset_window(frequency, a, window))
  let sigma = sqrt(variance[length(variance) - 1])/($gd*(1 - a))
  set pwin$mode = "$&window"
  set pre$mode = "$&sigma"

  * latch: boxcar window, referred through the gain at the strobe
  noise v(lsensep, lsensen) vlac dec 50 1k 100g
  setplot previous
  let last = length(frequency) - 1
  let density = inoise_spectrum[last]^2
  let variance = integ(inoise_spectrum^2*boxcar_window(frequency, $lwin))
  let variance = variance[last] + density/(2*pi*pi*$lwin*$lwin*frequency[last])
  let sigma = sqrt(variance)/$gs
  set lat$mode = "$&sigma"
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
  let cm_strobe_low_v = $cmstrobe0
  let cm_strobe_high_v = $cmstrobe1
  let preamp_window_low_ns = 1e9*$pwin0
  let preamp_window_high_ns = 1e9*$pwin1
  let latch_window_low_ns = 1e9*$lwin0
  let latch_window_high_ns = 1e9*$lwin1
  let noise_preamp_low_lsb = $pre0/3.125e-3
  let noise_preamp_high_lsb = $pre1/3.125e-3
  let noise_latch_low_lsb = $lat0/3.125e-3
  let noise_latch_high_lsb = $lat1/3.125e-3
  let noise_low_lsb = sqrt(noise_preamp_low_lsb^2 + noise_latch_low_lsb^2)
  let noise_high_lsb = sqrt(noise_preamp_high_lsb^2 + noise_latch_high_lsb^2)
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
  echo "cm_strobe_low_v = $&cm_strobe_low_v"
  echo "cm_strobe_high_v = $&cm_strobe_high_v"
  echo "preamp_window_low_ns = $&preamp_window_low_ns"
  echo "preamp_window_high_ns = $&preamp_window_high_ns"
  echo "latch_window_low_ns = $&latch_window_low_ns"
  echo "latch_window_high_ns = $&latch_window_high_ns"
  echo "noise_preamp_low_lsb = $&noise_preamp_low_lsb"
  echo "noise_preamp_high_lsb = $&noise_preamp_high_lsb"
  echo "noise_latch_low_lsb = $&noise_latch_low_lsb"
  echo "noise_latch_high_lsb = $&noise_latch_high_lsb"
  echo "noise_low_lsb = $&noise_low_lsb"
  echo "noise_high_lsb = $&noise_high_lsb"
else
  echo "preamplifier bench failed"
end
.endc
.end
