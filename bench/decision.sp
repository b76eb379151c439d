heastep comparator decision time, high gain, 0.5 LSB overdrive

.param lsb=3.125m
* coupling step for 0.5 LSB on 1.35 pF plus the preamplifier's input
.param astep=0.5
.param tper={1/fclk}

* supplies, one VDDA source for each polarity
vsap vddap 0 {vdd}
vsan vddan 0 {vdd}
vsd vddd 0 {vdd}

* clock period as a node, for the measures below
vper per 0 {tper*1e9}
rper per 0 1meg

* clock and strobe as in the core
vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 100p 100p {0.5*tper-100p} {tper})
rclk clk_src clk 50
xclkbuf clkb clk vddd 0 sg13g2_buf_4
vsen sen_src 0 pwl(0 0 {1.5*tper+0.3n} 0 {1.5*tper+0.4n} {vdd} {3.5*tper+0.3n} {vdd} {3.5*tper+0.4n} 0)
rsen sen_src sen 50
xsenbuf senb sen vddd 0 sg13g2_buf_1
xstrobep strobep clkb senb vddd 0 sg13g2_nor2b_1
xstroben stroben clkb senb vddd 0 sg13g2_nor2b_1

* preamplifier enables, both on for high gain
ven en_src 0 pwl(0 0 {1.5*tper+0.3n} 0 {1.5*tper+0.4n} {vdd} {3.5*tper+0.3n} {vdd} {3.5*tper+0.4n} 0)
ren en_src en 50
xenlbuf enl en vddd 0 sg13g2_buf_1
xenhbuf enh en vddd 0 sg13g2_buf_1

* precharge of both inputs to vcmp, opened before the first edge
vcm vcm_src 0 {vcmp}
rcm vcm_src vcm 1k
vpre pre_src 0 pwl(0 {vdd} {1.3*tper} {vdd} {1.3*tper+0.1n} 0)
rpre pre_src pre 50

* the dac moves the tested input by -0.5 LSB in the first comparison and +1 LSB in the second
vstep step_src 0 pwl(0 0 {1.5*tper+0.3n} 0 {1.5*tper+0.4n} {-astep} {2.5*tper+0.3n} {-astep} {2.5*tper+0.4n} {astep})
rstep step_src step 50
rfix fix 0 50

* positive overdrive on INP
xprep inpp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren innp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctp inpp 0 cap_cmim w=30u l=30u
xcbp innp 0 cap_cmim w=30u l=30u
xcctp inpp step cap_cmim w=1.8u l=1.8u
xccbp innp fix cap_cmim w=1.8u l=1.8u
xdutp inpp innp strobep enl enh cmpp vddap 0 heastep_comparator
xloadp cmpp_buf cmpp vddd 0 sg13g2_buf_1
xwirep cmpp 0 cparasitic c=5f

* negative overdrive, INN moved up
xpren2 inpn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprep2 innn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctn inpn 0 cap_cmim w=30u l=30u
xcbn innn 0 cap_cmim w=30u l=30u
xcctn inpn fix cap_cmim w=1.8u l=1.8u
xccbn innn step cap_cmim w=1.8u l=1.8u
xdutn inpn innn stroben enl enh cmpn vddan 0 heastep_comparator
xloadn cmpn_buf cmpn vddd 0 sg13g2_buf_1
xwiren cmpn 0 cparasitic c=5f

.tran 20p {3.5*tper+1n}
.save v(per) v(vddd) v(clk) v(strobep) v(stroben) v(cmpp) v(cmpn) v(inpp) v(innp) v(inpn) v(innn)
+ v(xdutp.valid) v(xdutn.valid) v(xdutp.outp) v(xdutp.outn) v(xdutn.outp) v(xdutn.outn) i(vsap) i(vsan)

* the second comparison is the one measured: it must flip CMP, so a wrong decision leaves a measure undefined
* decision time runs from the strobe to CMP at VDDA/2, which includes the set-reset latch, VALID is printed beside it
.control
run
let half = v(vddd)[0]/2
meas tran tclk when v(clk)=$&half rise=3
meas tran tstrp when v(strobep)=$&half rise=2
meas tran tstrn when v(stroben)=$&half rise=2
meas tran tcmpp when v(cmpp)=$&half rise=1 from=$&tstrp
meas tran tcmpn when v(cmpn)=$&half fall=1 from=$&tstrn
meas tran tvalp when v(xdutp.valid)=$&half rise=1 from=$&tstrp
meas tran tvaln when v(xdutn.valid)=$&half rise=1 from=$&tstrn
let dp = tcmpp - tstrp
let dn = tcmpn - tstrn
let t_decision_ns = 1e9*(dp gt dn ? dp : dn)
let vp = tvalp - tstrp
let vn = tvaln - tstrn
let t_valid_ns = 1e9*(vp gt vn ? vp : vn)
echo "t_decision_ns = $&t_decision_ns"
echo "t_valid_ns = $&t_valid_ns"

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
