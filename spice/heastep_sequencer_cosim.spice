* The bench sets seqdelay, the clock-to-output delay of the routed sequencer at its corner,
* from flow/heastep_sequencer/clock_to_output.txt.

* The compiled sequencer is loaded from the run folder: the deck links
* $ROOT/build/rtl/heastep_sequencer_cosim.vvp there before its first analysis.
.subckt heastep_sequencer_cosim CLK RST_N EN FORCE_HIGH DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8
+ DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9
+ SAMPLE EN_LOW EN_HIGH STROBE_EN STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ B1 B2 B3 B4 B5 B6 B7 B8 B9OUT D7 D6 D5 D4 D3 D2 D1 D0 DONE

* B9 is step 9's decision from the core; the registered bit leaves as B9OUT
ain [CLK RST_N EN FORCE_HIGH DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8
+ DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9]
+ [d_clk d_rst_n d_en d_force d_dh1 d_dh2 d_dh3 d_dh4 d_dh5 d_dh6 d_dh7 d_dh8
+ d_dl1 d_dl2 d_dl3 d_dl4 d_dl5 d_dl6 d_dl7 d_dl8 d_last] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

aseq [d_clk d_rst_n d_en d_force d_dh1 d_dh2 d_dh3 d_dh4 d_dh5 d_dh6 d_dh7 d_dh8
+ d_dl1 d_dl2 d_dl3 d_dl4 d_dl5 d_dl6 d_dl7 d_dl8 d_last]
+ [d_sample d_en_low d_en_high d_strobe_en d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7 d_step8 d_step9
+ d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_done
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["heastep_sequencer_cosim.vvp"] delay={seqdelay}

aout [d_sample d_en_low d_en_high d_strobe_en d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7 d_step8 d_step9
+ d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_done
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [SAMPLE EN_LOW EN_HIGH STROBE_EN STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ B1 B2 B3 B4 B5 B6 B7 B8 B9OUT DONE D7 D6 D5 D4 D3 D2 D1 D0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=50e-12 t_fall=50e-12

.ends heastep_sequencer_cosim
