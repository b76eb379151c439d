.subckt heastep_core VIN VCMP VREFP VREFN CLK SAMPLE EN_LOW EN_HIGH STROBE_EN
+ STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDA VDDS VDDD VSS

* The comparator is the first instance, as in the offset bench, so a mismatch seed
* draws the same comparator in both.
xcmp VTOP VCS strobe en_low_cmp en_high_cmp one zero VDDA VSS heastep_comparator

* control buffers
xbclk clk_buf CLK VDDD VSS sg13g2_buf_4
xbsample sample_buf SAMPLE VDDD VSS sg13g2_buf_2
xbstrobe strobe_en_buf STROBE_EN VDDD VSS sg13g2_buf_2
xbenl en_low_buf EN_LOW VDDD VSS sg13g2_buf_2
xbenh en_high_buf EN_HIGH VDDD VSS sg13g2_buf_2

* sampling edge and latch strobe, each one gate from CLK
* track = sample and not clk, so tracking ends on the CLK rising edge for both samplers alike
xtrack track clk_buf sample_buf VDDD VSS sg13g2_nor2b_2
xstrobe strobe_n clk_buf strobe_en_buf VDDD VSS sg13g2_nor2b_1
xbstrobe_out strobe strobe_n VDDD VSS sg13g2_buf_4

* input and VCMP samplers, matched
xsin VIN VTOP track VDDS VSS heastep_sampler
xscs VCMP VCS track VDDS VSS heastep_sampler

* The array moves straight from the latch's decision, in the same half cycle, so the
* preamplifier sees only the new residue when its tail turns on at the next rising edge. The
* steering holds the halves, and the sequencer decodes the code from them, so a step that set
* both halves or neither counts as the array's own move.
xclkwin clk_win CLK VDDD VSS sg13g2_buf_2
xsteer one zero clk_win strobe_en_buf STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS heastep_steering
xdac VTOP VCS DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 VREFP VREFN VDDD VSS heastep_cdac

* preamplifier tails held off until TRACK has fallen, so the tail's kick never lands
* while the samplers open, whatever the sequencer's clock-to-output delay
xtaill en_low_cmp track en_low_buf VDDD VSS sg13g2_nor2b_1
xtailh en_high_cmp track en_high_buf VDDD VSS sg13g2_nor2b_1

* reference decoupling, 4 x 5.05 pF
xdec1 VREFP VSS cap_cmim w=58u l=58u
xdec2 VREFP VSS cap_cmim w=58u l=58u
xdec3 VREFP VSS cap_cmim w=58u l=58u
xdec4 VREFP VSS cap_cmim w=58u l=58u

* VCMP decoupling, 4 x 5.05 pF: the replica switch's charge must split into a low
* impedance as the input switch's does into VIN, or VCS keeps a pedestal of its own
xcmpdec1 VCMP VSS cap_cmim w=58u l=58u
xcmpdec2 VCMP VSS cap_cmim w=58u l=58u
xcmpdec3 VCMP VSS cap_cmim w=58u l=58u
xcmpdec4 VCMP VSS cap_cmim w=58u l=58u
* Each track phase draws about 60 fC from VCMP to restore VCS and form the replica's
* channel, and behind 1 kohm that left VCMP 3 mV low at the sampling edge with the MIM alone.
* nmos capacitors under the MIM, 11.5 pF each at 0.65 V, cut the dip by about 1.6 mV
xcmpmos1 VSS VCMP VSS VSS sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos2 VSS VCMP VSS VSS sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos3 VSS VCMP VSS VSS sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u
xcmpmos4 VSS VCMP VSS VSS sg13_lv_nmos w=100u l=10u ng=10 as=18.7p ad=18.7p ps=112u pd=112u

* estimated wire loads
xwclk clk_buf VSS cparasitic c=30f
xwclkwin clk_win VSS cparasitic c=30f
xwtrack track VSS cparasitic c=20f
xwstrobe strobe VSS cparasitic c=20f
xwenl en_low_buf VSS cparasitic c=5f
xwenh en_high_buf VSS cparasitic c=5f
xwenlc en_low_cmp VSS cparasitic c=10f
xwenhc en_high_cmp VSS cparasitic c=10f
xwref VREFP VSS cparasitic c=50f
xwvcmp VCMP VSS cparasitic c=50f
xwdh1 DH1 VSS cparasitic c=10f
xwdh2 DH2 VSS cparasitic c=10f
xwdh3 DH3 VSS cparasitic c=10f
xwdh4 DH4 VSS cparasitic c=10f
xwdh5 DH5 VSS cparasitic c=10f
xwdh6 DH6 VSS cparasitic c=10f
xwdh7 DH7 VSS cparasitic c=10f
xwdh8 DH8 VSS cparasitic c=10f
xwdl1 DL1 VSS cparasitic c=10f
xwdl2 DL2 VSS cparasitic c=10f
xwdl3 DL3 VSS cparasitic c=10f
xwdl4 DL4 VSS cparasitic c=10f
xwdl5 DL5 VSS cparasitic c=10f
xwdl6 DL6 VSS cparasitic c=10f
xwdl7 DL7 VSS cparasitic c=10f
xwdl8 DL8 VSS cparasitic c=10f
xwb9 B9 VSS cparasitic c=10f

.ends heastep_core
