.subckt heastep_latch INP INN CLK VALID ONE ZERO VDDA VSS

* strongarm core
* The latch's offset reaches the input divided by the preamplifier's gain of about 7, and it
* differs between the gain modes, so it sets the offset step: every pair is sized for matching
* as far as the 3 ns decision time and the energy ratio allow.
xtail tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair 2u by 1u: its offset reaches the input divided by the preamplifier gain, and its
* gate loads both preamplifier outputs, whose swing is most of the comparison energy
xinp dinp INP tail VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinn dinn INN tail VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* regenerative pairs at 0.2 um, more than twice the area of minimum length at a small loss of speed
xcnp setb rstb dinp VSS sg13_lv_nmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcnn rstb setb dinn VSS sg13_lv_nmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcpp setb rstb VDDA VDDA sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpn rstb setb VDDA VDDA sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xrop setb CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron rstb CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp dinp CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn dinn CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decision pulses and valid
* ONE and ZERO rise once the latch has decided 1 or 0 and fall at its reset. The array's steering
* holds them, so the comparator keeps no decision of its own, and each pulse drives one equal load
* whatever was decided before.
xinvs ONE setb VDDA VSS sg13g2_inv_1
xinvr ZERO rstb VDDA VSS sg13g2_inv_1
xvalid VALID setb rstb VDDA VSS sg13g2_nand2_1
.ends heastep_latch
