.subckt heastep_preamp INP INN OUTP OUTN ENL ENH LOADH VDDA VSS

* bias replica
* a long load-type pmos feeds the diode, so the tail current, and with it the load drop, follows the loads through supply and corner.
* every enable kicks the bias node through the mirrors' gate-drain capacitance, so it carries a mim capacitor
xrep bias VSS VDDA VDDA sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiode bias bias VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdecap bias VSS cap_cmim w=30u l=30u

* tail sources, 13 and 48 times the diode
* The low-gain tail carries more than a fifth of the current, because its gain at the strobe
* divides the latch's offset in steps 1 to 5 and so sets the offset step. 13 rather than 14
* keeps the energy ratio under 0.70 with the routed sequencer's later enables.
* the switches sit on the drain side so the mirror gates stay biased and the tail is ready at once
xtl taill bias VSS VSS sg13_lv_nmos w=6.5u l=1u ng=13 as=1.29p ad=1.29p ps=12.79u pd=12.79u
xswl tail ENL taill VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xth tailh bias VSS VSS sg13_lv_nmos w=24u l=1u ng=48 as=4.25p ad=4.25p ps=42.0u pd=42.0u
xswh tail ENH tailh VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair
* wide for gain in weak to moderate inversion, 36 um2 a side: 3 sigma of the pair's offset
* near 0.9 LSB against the 1.5 LSB high-gain budget, with room for the loads and the latch
xinp1 OUTN INP tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinp2 OUTN INP tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinp3 OUTN INP tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinp4 OUTN INP tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinn1 OUTP INN tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinn2 OUTP INN tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinn3 OUTP INN tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xinn4 OUTP INN tail VSS sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* low-gain loads, always on
* sized for an output common mode near 0.85 V at one fifth of the current; 0.9u by 2u
* rather than 0.45u by 1u, so their mismatch adds an estimated 0.1 LSB or less in low gain
xlln OUTN VSS VDDA VDDA sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xllp OUTP VSS VDDA VDDA sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* high-gain loads, added in parallel, off through the low-gain steps
xlhn OUTN LOADH VDDA VDDA sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlhp OUTP LOADH VDDA VDDA sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* output reset while the tail is off
* The loads alone leave up to 30 mV of the last decision on the outputs at the next edge
* at 1.08 V and 105 C, which moves the next threshold by 0.4 LSB.
xrsn OUTN ENL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrsp OUTP ENL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends heastep_preamp
