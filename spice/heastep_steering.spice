.subckt heastep_steering ONE ZERO CLK ARM STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 VDDD VSS

* The comparator's decision pulses move the half of the announced step's capacitor as soon as the
* latch resolves, so the array has settled before the next rising edge turns the preamplifier on.
* Each half is a set-reset loop: set by ONE or ZERO while its step's window is open, held until ARM
* (the strobe enable) falls at the end of the conversion.

* decision pulses, one small load each on the latch's inverters
xbone onebuf ONE VDDD VSS sg13g2_buf_1
xbzero zerobuf ZERO VDDD VSS sg13g2_buf_1

* A window opens for the announced step only while CLK is low. It shuts one buffer delay after
* CLK rises, before the sequencer can announce the next step, so a decision still held through
* the latch's reset never reaches the next capacitor.
xwin1 win1 CLK STEP1 VDDD VSS sg13g2_nor2b_1
xwin2 win2 CLK STEP2 VDDD VSS sg13g2_nor2b_1
xwin3 win3 CLK STEP3 VDDD VSS sg13g2_nor2b_1
xwin4 win4 CLK STEP4 VDDD VSS sg13g2_nor2b_1
xwin5 win5 CLK STEP5 VDDD VSS sg13g2_nor2b_1
xwin6 win6 CLK STEP6 VDDD VSS sg13g2_nor2b_1
xwin7 win7 CLK STEP7 VDDD VSS sg13g2_nor2b_1
xwin8 win8 CLK STEP8 VDDD VSS sg13g2_nor2b_1

* H halves: DH = one and window, or DH and ARM
xsh1 dhn1 onebuf win1 DH1 ARM VDDD VSS sg13g2_a22oi_1
xsh2 dhn2 onebuf win2 DH2 ARM VDDD VSS sg13g2_a22oi_1
xsh3 dhn3 onebuf win3 DH3 ARM VDDD VSS sg13g2_a22oi_1
xsh4 dhn4 onebuf win4 DH4 ARM VDDD VSS sg13g2_a22oi_1
xsh5 dhn5 onebuf win5 DH5 ARM VDDD VSS sg13g2_a22oi_1
xsh6 dhn6 onebuf win6 DH6 ARM VDDD VSS sg13g2_a22oi_1
xsh7 dhn7 onebuf win7 DH7 ARM VDDD VSS sg13g2_a22oi_1
xsh8 dhn8 onebuf win8 DH8 ARM VDDD VSS sg13g2_a22oi_1
xih1 DH1 dhn1 VDDD VSS sg13g2_inv_1
xih2 DH2 dhn2 VDDD VSS sg13g2_inv_1
xih3 DH3 dhn3 VDDD VSS sg13g2_inv_1
xih4 DH4 dhn4 VDDD VSS sg13g2_inv_1
xih5 DH5 dhn5 VDDD VSS sg13g2_inv_1
xih6 DH6 dhn6 VDDD VSS sg13g2_inv_1
xih7 DH7 dhn7 VDDD VSS sg13g2_inv_1
xih8 DH8 dhn8 VDDD VSS sg13g2_inv_1

* L halves, the same on ZERO
xsl1 dln1 zerobuf win1 DL1 ARM VDDD VSS sg13g2_a22oi_1
xsl2 dln2 zerobuf win2 DL2 ARM VDDD VSS sg13g2_a22oi_1
xsl3 dln3 zerobuf win3 DL3 ARM VDDD VSS sg13g2_a22oi_1
xsl4 dln4 zerobuf win4 DL4 ARM VDDD VSS sg13g2_a22oi_1
xsl5 dln5 zerobuf win5 DL5 ARM VDDD VSS sg13g2_a22oi_1
xsl6 dln6 zerobuf win6 DL6 ARM VDDD VSS sg13g2_a22oi_1
xsl7 dln7 zerobuf win7 DL7 ARM VDDD VSS sg13g2_a22oi_1
xsl8 dln8 zerobuf win8 DL8 ARM VDDD VSS sg13g2_a22oi_1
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
.ends heastep_steering
