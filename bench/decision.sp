heastep comparator decision time, high gain, 0.5 LSB overdrive

* Steps 8 and 9 of a conversion: the first decision moves a half of capacitor 8 (one unit) through
* the core's steering, and the second comparison, the one measured, sees the opposite 0.5 LSB. The
* unit's move reaches VTOP - VCS at the strobe as about 0.85 LSB, so the inputs start 0.43 LSB apart.
.include spice/heastep_steering.spice

.param lsb=3.125m
.param start=0.43
.param tper={1/fclk}
.param vrefp=0.91

* the routed sequencer's clock-to-output delay of the kit library at this supply
.include $ROOT/flow/heastep_sequencer/clock_to_output.spice
.param seqdelay={vdd < 1.14 ? seqdelay_ss_cold : (vdd > 1.26 ? seqdelay_ff_hot : seqdelay_tt)}

* supplies, one VDDA source for each polarity
vsap vddap 0 {vdd}
vsan vddan 0 {vdd}
vsd vddd 0 {vdd}
vref vrefp_src 0 {vrefp}
rref vrefp_src vrefp 50
vrefn vrefn 0 0

* clock period as a node, for the measures below
vper per 0 {tper*1e9}
rper per 0 1meg

* CLK edges at 1.5 tper (step 8) and 2.5 tper (step 9), the strobe as in the core
vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
xclkwin clk_win clk vddd 0 sg13g2_buf_2

* sequencer outputs at its clock-to-output delay with the bridges' 50 ps edges, through the
* core's control buffers; both preamplifier enables on for high gain
vsen sen_src 0 pwl(0 0 {1.5*tper+seqdelay} 0 {1.5*tper+seqdelay+50p} {vdd} {3.5*tper+seqdelay} {vdd} {3.5*tper+seqdelay+50p} 0)
xsenbuf senb sen_src vddd 0 sg13g2_buf_2
xstrobenp strobenp clkb senb vddd 0 sg13g2_nor2b_1
xstrobep strobep strobenp vddd 0 sg13g2_buf_4
xstrobenn strobenn clkb senb vddd 0 sg13g2_nor2b_1
xstroben stroben strobenn vddd 0 sg13g2_buf_4
xenlbuf enl sen_src vddd 0 sg13g2_buf_2
xenhbuf enh sen_src vddd 0 sg13g2_buf_2
vstep8 step8 0 pwl(0 0 {1.5*tper+seqdelay} 0 {1.5*tper+seqdelay+50p} {vdd} {2.5*tper+seqdelay} {vdd} {2.5*tper+seqdelay+50p} 0)

* precharge of the inputs, opened before the first edge
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vlo lo_src 0 {vcmp-start*lsb}
rlo lo_src lo 1k
vhi hi_src 0 {vcmp+start*lsb}
rhi hi_src hi 1k
vpre pre_src 0 pwl(0 {vdd} {1.3*tper} {vdd} {1.3*tper+0.1n} 0)
rpre pre_src pre 50
rfix fix 0 50

* positive overdrive in step 9: INP starts low, decision 0 raises its L half to VREFP
xprep inpp pre lo 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren innp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctp inpp 0 cap_cmim w=30u l=30u
xcbp innp 0 cap_cmim w=30u l=30u
xccbp innp fix cap_cmim w=1.8u l=1.8u
xsteerp onep zerop clk_win senb 0 0 0 0 0 0 0 step8 0
+ dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dhp7 dhp8 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6 dlp7 dlp8 b9p vddd 0 heastep_steering
* capacitor 8's L half as the array builds it: driver, switches and unit
xdrlp glp dlp8 vddd 0 sg13g2_inv_2
xplp blp glp vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlp blp glp vrefn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcclp inpp blp cap_cmim w=1.8u l=1.8u
xdutp inpp innp strobep enl enh onep zerop vddap 0 heastep_comparator

* negative overdrive in step 9: INP starts high, decision 1 drops its H half to VREFN
xpren2 inpn pre hi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprep2 innn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctn inpn 0 cap_cmim w=30u l=30u
xcbn innn 0 cap_cmim w=30u l=30u
xccbn innn fix cap_cmim w=1.8u l=1.8u
xsteern onen zeron clk_win senb 0 0 0 0 0 0 0 step8 0
+ dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dhn7 dhn8 dln1 dln2 dln3 dln4 dln5 dln6 dln7 dln8 b9n vddd 0 heastep_steering
* capacitor 8's H half
xdrhn ghn dhn8 vddd 0 sg13g2_buf_2
xphn bhn ghn vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhn bhn ghn vrefn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcchn inpn bhn cap_cmim w=1.8u l=1.8u
xdutn inpn innn stroben enl enh onen zeron vddan 0 heastep_comparator

.tran 20p {3.5*tper+1n}
.save v(blp) v(bhn) v(vrefp) v(per) v(vddd) v(clk) v(strobep) v(stroben) v(onep) v(zeron) v(inpp) v(innp) v(inpn) v(innn)
+ v(xdutp.valid) v(xdutn.valid) v(xdutp.outp) v(xdutp.outn) v(xdutn.outp) v(xdutn.outn) i(vsap) i(vsan)

* the second comparison is the one measured: a wrong decision raises the other pulse and leaves a measure undefined
* decision time runs from the strobe to the decision pulse (ONE or ZERO) at VDDA/2, VALID is printed beside it
.control
run
let half = v(vddd)[0]/2
meas tran tclk when v(clk)=$&half rise=3
meas tran tstrp when v(strobep)=$&half rise=2
meas tran tstrn when v(stroben)=$&half rise=2
meas tran tdecp when v(onep)=$&half rise=1 from=$&tstrp
meas tran tdecn when v(zeron)=$&half rise=1 from=$&tstrn
meas tran tvalp when v(xdutp.valid)=$&half rise=1 from=$&tstrp
meas tran tvaln when v(xdutn.valid)=$&half rise=1 from=$&tstrn
let dp = tdecp - tstrp
let dn = tdecn - tstrn
let t_decision_ns = 1e9*(dp gt dn ? dp : dn)
let vp = tvalp - tstrp
let vn = tvaln - tstrn
let t_valid_ns = 1e9*(vp gt vn ? vp : vn)
echo "t_decision_ns = $&t_decision_ns"
echo "t_valid_ns = $&t_valid_ns"

* the array's move after the first decision, from that strobe to the bottom plate's half swing
meas tran tstr1p when v(strobep)=$&half rise=1
meas tran tstr1n when v(stroben)=$&half rise=1
let plate = v(vrefp)[0]/2
meas tran tmovep when v(blp)=$&plate rise=1 from=$&tstr1p
meas tran tmoven when v(bhn)=$&plate fall=1 from=$&tstr1n
let mp = tmovep - tstr1p
let mn = tmoven - tstr1n
let t_move_ns = 1e9*(mp gt mn ? mp : mn)
echo "t_move_ns = $&t_move_ns"

* overdrive seen by each comparator just before its strobe
let tsp = tstrp - 10e-12
let tsn = tstrn - 10e-12
let inp = v(inpp) - v(innp)
let inn = v(innn) - v(inpn)
meas tran odp find inp at=$&tsp
meas tran odn find inn at=$&tsn
let overdrive_lsb = (odp lt odn ? odp : odn)/3.125e-3
echo "overdrive_lsb = $&overdrive_lsb"

* preamplifier settling from the clock edge to 0.25 LSB input-referred, half of the final 0.5 LSB output
let outdp = v(xdutp.outp) - v(xdutp.outn)
let outdn = v(xdutn.outn) - v(xdutn.outp)
meas tran finp find outdp at=$&tsp
meas tran finn find outdn at=$&tsn
let halfp = finp/2
let halfn = finn/2
meas tran tsetp when outdp=$&halfp cross=last from=$&tclk to=$&tsp
meas tran tsetn when outdn=$&halfn cross=last from=$&tclk to=$&tsn
let sp = tsetp - tclk
let sn = tsetn - tclk
let t_settle_ns = 1e9*(sp gt sn ? sp : sn)
let gain_high = finp/(odp*1)
echo "t_settle_ns = $&t_settle_ns"
echo "gain_high = $&gain_high"

* energy of one high-gain comparison on VDDA, clock edge to clock edge
let tend = tclk + v(per)[0]*1e-9
meas tran qstep integ i(vsap) from=$&tclk to=$&tend
let e_step_high_pj = -qstep*2*half*1e12
echo "e_step_high_pj = $&e_step_high_pj"
.endc
.end
