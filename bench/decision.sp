heastep comparator decision time, high gain, 0.5 LSB overdrive

* Steps 8 and 9 of a conversion: the first decision moves a half of capacitor 8 (one unit) through
* the core's steering, and the second comparison, the one measured, sees the opposite 0.5 LSB. The
* unit's move reaches VTOP - VCS at the strobe as about 0.85 LSB, so the inputs start 0.43 LSB apart.
* The same first decision also moves a half of capacitor 1 (62 units) on a top plate of its own,
* the slowest move of the array.
.include spice/heastep_steering.spice

.param lsb=3.125m
.param start=0.43
.param tper={1/fclk}
.param vrefp=0.935

* the routed sequencer's clock-to-output delay of the kit library at this supply
.include $ROOT/flow/heastep_sequencer/clock_to_output.spice
.param seqdelay={vdd < 1.14 ? seqdelay_ss_cold : (vdd > 1.26 ? seqdelay_ff_hot : seqdelay_tt)}

* supplies, one VDDA source for each polarity
vsap vddap 0 {vdd}
vsan vddan 0 {vdd}
vsd vddd 0 {vdd}
vref vrefp_src 0 {vrefp}
rref vrefp_src vrefp 50
* capacitor 1's halves draw from their own VREFP, through the same 50 ohm and with the core's
* decoupling, so that their charge reaches neither capacitor 8's halves nor the comparators' inputs
vref1 vrefp1_src 0 {vrefp}
rref1 vrefp1_src vrefp1 50
xdec1 vrefp1 0 cap_cmim w=58u l=58u
xdec2 vrefp1 0 cap_cmim w=58u l=58u
xdec3 vrefp1 0 cap_cmim w=58u l=58u
xdec4 vrefp1 0 cap_cmim w=58u l=58u
xwref1 vrefp1 0 cparasitic c=50f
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
vct ct_src 0 {vcmp}
rct ct_src ct 1k
vpre pre_src 0 pwl(0 {vdd} {1.3*tper} {vdd} {1.3*tper+0.1n} 0)
rpre pre_src pre 50
rfix fix 0 50

* positive overdrive in step 9: INP starts low, decision 0 raises its L half to VREFP
xprep inpp pre lo 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpren innp pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctp inpp 0 cap_cmim w=30u l=30u
xcbp innp 0 cap_cmim w=30u l=30u
xccbp innp fix cap_cmim w=1.8u l=1.8u
* STEP1 rides on step8, so the same ZERO pulse sets DL1 and DL8. Only the steering's inner gate
* sees the extra switching; the comparator's outputs keep their load.
xsteerp onep zerop clk_win senb step8 0 0 0 0 0 0 step8 0
+ dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dhp7 dhp8 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6 dlp7 dlp8 b9p vddd 0 heastep_steering
* capacitor 8's L half as the array builds it: driver, switches and unit
xdrlp glp dlp8 vddd 0 sg13g2_inv_2
xplp blp glp vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlp blp glp vrefn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcclp inpp blp cap_cmim w=1.8u l=1.8u
xdutp inpp innp strobep enl enh onep zerop vddap 0 heastep_comparator
* capacitor 1's L half as the array builds it: driver, switches, wire estimates and 62 units.
* Its top plate stands apart from the comparator. The rest of the array, 194 units whose bottom
* plates hold still, is one cap_cmim of the same area and perimeter capacitance (25.75 um square),
* with the array's 40 fF top-plate wire estimate; the comparator's and sampler's few fF are left out.
xdr1lp g1lp dlp1 vddd 0 sg13g2_inv_2
xp1lp b1lp g1lp vrefp1 vrefp1 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1lp b1lp g1lp vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwb1lp b1lp 0 cparasitic c=9.3f
xwg1lp g1lp 0 cparasitic c=3f
xc1lp_0 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_1 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_2 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_3 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_4 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_5 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_6 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_7 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_8 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_9 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_10 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_11 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_12 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_13 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_14 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_15 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_16 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_17 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_18 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_19 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_20 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_21 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_22 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_23 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_24 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_25 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_26 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_27 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_28 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_29 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_30 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_31 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_32 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_33 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_34 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_35 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_36 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_37 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_38 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_39 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_40 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_41 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_42 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_43 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_44 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_45 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_46 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_47 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_48 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_49 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_50 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_51 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_52 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_53 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_54 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_55 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_56 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_57 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_58 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_59 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_60 topp b1lp cap_cmim w=1.8u l=1.8u
xc1lp_61 topp b1lp cap_cmim w=1.8u l=1.8u
xpretp topp pre ct 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrestp topp 0 cap_cmim w=25.75u l=25.75u
xwtopp topp 0 cparasitic c=40f

* negative overdrive in step 9: INP starts high, decision 1 drops its H half to VREFN
xpren2 inpn pre hi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprep2 innn pre vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctn inpn 0 cap_cmim w=30u l=30u
xcbn innn 0 cap_cmim w=30u l=30u
xccbn innn fix cap_cmim w=1.8u l=1.8u
xsteern onen zeron clk_win senb step8 0 0 0 0 0 0 step8 0
+ dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dhn7 dhn8 dln1 dln2 dln3 dln4 dln5 dln6 dln7 dln8 b9n vddd 0 heastep_steering
* capacitor 8's H half
xdrhn ghn dhn8 vddd 0 sg13g2_buf_2
xphn bhn ghn vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhn bhn ghn vrefn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcchn inpn bhn cap_cmim w=1.8u l=1.8u
xdutn inpn innn stroben enl enh onen zeron vddan 0 heastep_comparator
* capacitor 1's H half, built as the L half above
xdr1hn g1hn dhn1 vddd 0 sg13g2_buf_2
xp1hn b1hn g1hn vrefp1 vrefp1 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn1hn b1hn g1hn vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwb1hn b1hn 0 cparasitic c=9.3f
xwg1hn g1hn 0 cparasitic c=3f
xc1hn_0 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_1 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_2 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_3 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_4 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_5 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_6 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_7 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_8 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_9 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_10 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_11 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_12 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_13 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_14 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_15 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_16 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_17 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_18 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_19 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_20 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_21 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_22 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_23 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_24 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_25 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_26 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_27 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_28 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_29 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_30 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_31 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_32 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_33 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_34 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_35 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_36 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_37 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_38 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_39 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_40 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_41 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_42 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_43 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_44 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_45 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_46 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_47 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_48 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_49 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_50 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_51 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_52 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_53 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_54 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_55 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_56 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_57 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_58 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_59 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_60 topn b1hn cap_cmim w=1.8u l=1.8u
xc1hn_61 topn b1hn cap_cmim w=1.8u l=1.8u
xpretn topn pre ct 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrestn topn 0 cap_cmim w=25.75u l=25.75u
xwtopn topn 0 cparasitic c=40f

.tran 20p {3.5*tper+1n}
.save v(b1lp) v(b1hn) v(vrefp1) v(per) v(vddd) v(clk) v(strobep) v(stroben) v(onep) v(zeron) v(inpp) v(innp) v(inpn) v(innn)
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

* the array's slowest move after the first decision: from CLK's falling edge, which strobes it, to
* the half swing of capacitor 1's bottom plate. The edge is the last one before the first strobe.
let tper_s = v(per)[0]*1e-9
meas tran tstr1p when v(strobep)=$&half rise=1
meas tran tstr1n when v(stroben)=$&half rise=1
let fromp = tstr1p - tper_s/2
let fromn = tstr1n - tper_s/2
meas tran tfallp when v(clk)=$&half fall=1 from=$&fromp
meas tran tfalln when v(clk)=$&half fall=1 from=$&fromn
let plate = v(vrefp1)[0]/2
meas tran tmovep when v(b1lp)=$&plate rise=1 from=$&tstr1p
meas tran tmoven when v(b1hn)=$&plate fall=1 from=$&tstr1n
let mp = tmovep - tfallp
let mn = tmoven - tfalln
let t_move_ns = 1e9*(mp gt mn ? mp : mn)
let lp = tstr1p - tfallp
let ln = tstr1n - tfalln
let t_strobe_lag_ns = 1e9*(lp gt ln ? lp : ln)
echo "t_move_ns = $&t_move_ns"
echo "t_strobe_lag_ns = $&t_strobe_lag_ns"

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
