.subckt heastep_steering ONE ZERO CLK ARM STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS

* The latch's pulse of a step is still up when the window shuts, one buffer and one gate after
* CLK rises, so each step line reaches its set gates through a delay cell and a step announced
* at that edge lands only once the window has shut. The cell is a chain of kit inverters, as the
* window's buffer and gate are, so the two track over process, supply and temperature.
* sd3 delays a rising step 0.36 ns at tt, 0.21 ns past the window (with the kit a22oi loops that
* the hold cells replaced, sd2 left 0.08 ns and sd1 0.03 ns). At ss_cold its 0.47 ns still puts a
* step from the sequencer's latest output on the set gates 2.6 ns before the falling edge of a
* 120 MHz clock.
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
* Each half is a hold cell: set by ONE or ZERO while its step is announced, held until ARM
* (the strobe enable) falls at the end of the conversion. The H halves and B9, which moves nothing,
* are the conversion's nine decisions, which the sequencer reads at the edge that ends step 9.

* Decision pulses pass only while CLK is low, one gate on each of the latch's inverters. They are
* cut one gate delay after CLK rises, and the step lines must not change here before then
* (heastep_steering delays them).
xbone onebuf CLK ONE VDDD VSS sg13g2_nor2b_1
xbzero zerobuf CLK ZERO VDDD VSS sg13g2_nor2b_1

* one hold cell per half: H halves on ONE, L halves on ZERO, B9 on ONE in step 9
xhh1 onebuf STEP1 ARM DH1 VDDD VSS heastep_steering_hold
xhh2 onebuf STEP2 ARM DH2 VDDD VSS heastep_steering_hold
xhh3 onebuf STEP3 ARM DH3 VDDD VSS heastep_steering_hold
xhh4 onebuf STEP4 ARM DH4 VDDD VSS heastep_steering_hold
xhh5 onebuf STEP5 ARM DH5 VDDD VSS heastep_steering_hold
xhh6 onebuf STEP6 ARM DH6 VDDD VSS heastep_steering_hold
xhh7 onebuf STEP7 ARM DH7 VDDD VSS heastep_steering_hold
xhh8 onebuf STEP8 ARM DH8 VDDD VSS heastep_steering_hold
xhl1 zerobuf STEP1 ARM DL1 VDDD VSS heastep_steering_hold
xhl2 zerobuf STEP2 ARM DL2 VDDD VSS heastep_steering_hold
xhl3 zerobuf STEP3 ARM DL3 VDDD VSS heastep_steering_hold
xhl4 zerobuf STEP4 ARM DL4 VDDD VSS heastep_steering_hold
xhl5 zerobuf STEP5 ARM DL5 VDDD VSS heastep_steering_hold
xhl6 zerobuf STEP6 ARM DL6 VDDD VSS heastep_steering_hold
xhl7 zerobuf STEP7 ARM DL7 VDDD VSS heastep_steering_hold
xhl8 zerobuf STEP8 ARM DL8 VDDD VSS heastep_steering_hold
xh9 onebuf STEP9 ARM B9 VDDD VSS heastep_steering_hold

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

* A set stack, a reset device and a latch of two inverters, seven devices where a kit a22oi and
* inverter take ten: every converter transient evaluates all seventeen cells at each time point.
* The keeper is long and narrow so that the stack sets it even from a pulse that rises only
* part way near balance, and the reset device overrides it when ARM falls.
.subckt heastep_steering_hold SET STEP ARM Q VDDD VSS
* Set stack, the kit's a22oi pull-down. The step device sits on the hold node, so the node
* shares charge with the stack only when its own step is announced, not at every pulse.
xnstep hold STEP mid VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnset mid SET VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* reset, well over the keeper's drive
xpreset hold ARM VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output, the kit's inv_1 sizes
xpout Q hold VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xnout Q hold VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* weak keeper
xpkeep hold Q VDDD VDDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnkeep hold Q VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends heastep_steering_hold
