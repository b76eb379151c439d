.subckt heastep_latch INP INN CLK CMP VALID VDDA VSS

* strongarm core
* the input pair is long for its matching, the regenerative pairs are minimum length for speed
xtail tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinp dinp INP tail VSS sg13_lv_nmos w=3u l=0.8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinn dinn INN tail VSS sg13_lv_nmos w=3u l=0.8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcnp setb rstb dinp VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnn rstb setb dinn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpp setb rstb VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpn rstb setb VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xrop setb CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron rstb CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp dinp CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn dinn CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-reset latch and valid
* inverters give both outputs the same load whatever the held state, so the held decision cannot bias the next one
xinvs set setb VDDA VSS sg13g2_inv_1
xinvr rst rstb VDDA VSS sg13g2_inv_1
xnors CMP rst cmpb VDDA VSS sg13g2_nor2_1
xnorr cmpb set CMP VDDA VSS sg13g2_nor2_1
xvalid VALID setb rstb VDDA VSS sg13g2_nand2_1
.ends heastep_latch
