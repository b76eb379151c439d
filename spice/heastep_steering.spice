.subckt heastep_steering ONE ZERO CLK ARM STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS

* The latch's pulse of a step is still up when the window shuts, one buffer and one gate after
* CLK rises, so each step line reaches its set gates through a delay cell and a step announced
* at that edge lands only once the window has shut. The cell is a chain of kit inverters, as the
* window's buffer and gate are, so the two track over process, supply and temperature.
* sd3 delays a rising step 0.38 ns at tt, a margin of 0.27 ns over the window (sd2 left 0.08 ns).
* At ss_cold its 0.49 ns still puts a step from the sequencer's latest output on the set gates
* 2.7 ns before the falling edge of a 120 MHz clock.
xdly1 step1_late STEP1 VDDD VSS sg13g2_dlygate4sd3_1
xdly2 step2_late STEP2 VDDD VSS sg13g2_dlygate4sd3_1
xdly3 step3_late STEP3 VDDD VSS sg13g2_dlygate4sd3_1
xdly4 step4_late STEP4 VDDD VSS sg13g2_dlygate4sd3_1
xdly5 step5_late STEP5 VDDD VSS sg13g2_dlygate4sd3_1
xdly6 step6_late STEP6 VDDD VSS sg13g2_dlygate4sd3_1
xdly7 step7_late STEP7 VDDD VSS sg13g2_dlygate4sd3_1
xdly8 step8_late STEP8 VDDD VSS sg13g2_dlygate4sd3_1
xdly9 step9_late STEP9 VDDD VSS sg13g2_dlygate4sd3_1

xloops ONE ZERO CLK ARM step1_late step2_late step3_late step4_late step5_late step6_late step7_late step8_late step9_late
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS heastep_steering_loops
.ends heastep_steering

.subckt heastep_steering_loops ONE ZERO CLK ARM STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS

* The comparator's decision pulses move the half of the announced step's capacitor as soon as the
* latch resolves, so the array has settled before the next rising edge turns the preamplifier on.
* Each half is a set-reset loop: set by ONE or ZERO while its step is announced, held until ARM
* (the strobe enable) falls at the end of the conversion. The H halves and B9, which moves nothing,
* are the conversion's nine decisions, which the sequencer reads at the edge that ends step 9.

* Decision pulses pass only while CLK is low, one gate on each of the latch's inverters. They are
* cut one gate delay after CLK rises, and the step lines must not change here before then
* (heastep_steering delays them).
xbone onebuf CLK ONE VDDD VSS sg13g2_nor2b_1
xbzero zerobuf CLK ZERO VDDD VSS sg13g2_nor2b_1

* H halves: DH = (ONE and step) or (DH and ARM)
xsh1 dhn1 onebuf STEP1 DH1 ARM VDDD VSS sg13g2_a22oi_1
xsh2 dhn2 onebuf STEP2 DH2 ARM VDDD VSS sg13g2_a22oi_1
xsh3 dhn3 onebuf STEP3 DH3 ARM VDDD VSS sg13g2_a22oi_1
xsh4 dhn4 onebuf STEP4 DH4 ARM VDDD VSS sg13g2_a22oi_1
xsh5 dhn5 onebuf STEP5 DH5 ARM VDDD VSS sg13g2_a22oi_1
xsh6 dhn6 onebuf STEP6 DH6 ARM VDDD VSS sg13g2_a22oi_1
xsh7 dhn7 onebuf STEP7 DH7 ARM VDDD VSS sg13g2_a22oi_1
xsh8 dhn8 onebuf STEP8 DH8 ARM VDDD VSS sg13g2_a22oi_1
xih1 DH1 dhn1 VDDD VSS sg13g2_inv_1
xih2 DH2 dhn2 VDDD VSS sg13g2_inv_1
xih3 DH3 dhn3 VDDD VSS sg13g2_inv_1
xih4 DH4 dhn4 VDDD VSS sg13g2_inv_1
xih5 DH5 dhn5 VDDD VSS sg13g2_inv_1
xih6 DH6 dhn6 VDDD VSS sg13g2_inv_1
xih7 DH7 dhn7 VDDD VSS sg13g2_inv_1
xih8 DH8 dhn8 VDDD VSS sg13g2_inv_1
xsh9 bn9 onebuf STEP9 B9 ARM VDDD VSS sg13g2_a22oi_1
xih9 B9 bn9 VDDD VSS sg13g2_inv_1

* L halves, the same on ZERO
xsl1 dln1 zerobuf STEP1 DL1 ARM VDDD VSS sg13g2_a22oi_1
xsl2 dln2 zerobuf STEP2 DL2 ARM VDDD VSS sg13g2_a22oi_1
xsl3 dln3 zerobuf STEP3 DL3 ARM VDDD VSS sg13g2_a22oi_1
xsl4 dln4 zerobuf STEP4 DL4 ARM VDDD VSS sg13g2_a22oi_1
xsl5 dln5 zerobuf STEP5 DL5 ARM VDDD VSS sg13g2_a22oi_1
xsl6 dln6 zerobuf STEP6 DL6 ARM VDDD VSS sg13g2_a22oi_1
xsl7 dln7 zerobuf STEP7 DL7 ARM VDDD VSS sg13g2_a22oi_1
xsl8 dln8 zerobuf STEP8 DL8 ARM VDDD VSS sg13g2_a22oi_1
xil1 DL1 dln1 VDDD VSS sg13g2_inv_1
xil2 DL2 dln2 VDDD VSS sg13g2_inv_1
xil3 DL3 dln3 VDDD VSS sg13g2_inv_1
xil4 DL4 dln4 VDDD VSS sg13g2_inv_1
xil5 DL5 dln5 VDDD VSS sg13g2_inv_1
xil6 DL6 dln6 VDDD VSS sg13g2_inv_1
xil7 DL7 dln7 VDDD VSS sg13g2_inv_1
xil8 DL8 dln8 VDDD VSS sg13g2_inv_1

* estimated wire loads
xwone ONE VSS cparasitic c=5f
xwzero ZERO VSS cparasitic c=5f
xwonef onebuf VSS cparasitic c=15f
xwzerof zerobuf VSS cparasitic c=15f
xwstep1 STEP1 VSS cparasitic c=5f
xwstep2 STEP2 VSS cparasitic c=5f
xwstep3 STEP3 VSS cparasitic c=5f
xwstep4 STEP4 VSS cparasitic c=5f
xwstep5 STEP5 VSS cparasitic c=5f
xwstep6 STEP6 VSS cparasitic c=5f
xwstep7 STEP7 VSS cparasitic c=5f
xwstep8 STEP8 VSS cparasitic c=5f
xwstep9 STEP9 VSS cparasitic c=5f
xwb9 B9 VSS cparasitic c=5f
xwdh1 DH1 VSS cparasitic c=5f
xwdl1 DL1 VSS cparasitic c=5f
xwdh2 DH2 VSS cparasitic c=5f
xwdl2 DL2 VSS cparasitic c=5f
xwdh3 DH3 VSS cparasitic c=5f
xwdl3 DL3 VSS cparasitic c=5f
xwdh4 DH4 VSS cparasitic c=5f
xwdl4 DL4 VSS cparasitic c=5f
xwdh5 DH5 VSS cparasitic c=5f
xwdl5 DL5 VSS cparasitic c=5f
xwdh6 DH6 VSS cparasitic c=5f
xwdl6 DL6 VSS cparasitic c=5f
xwdh7 DH7 VSS cparasitic c=5f
xwdl7 DL7 VSS cparasitic c=5f
xwdh8 DH8 VSS cparasitic c=5f
xwdl8 DL8 VSS cparasitic c=5f
.ends heastep_steering_loops
