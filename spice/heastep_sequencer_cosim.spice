* The bench sets seqdelay, the clock-to-output delay of the routed sequencer at its corner,
* from flow/heastep_sequencer/clock_to_output.txt.

* The compiled sequencer is loaded from the run folder: the deck links
* $ROOT/build/rtl/heastep_sequencer_cosim.vvp there before its first analysis.
.subckt heastep_sequencer_cosim CLK RST_N EN FORCE_HIGH DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9
+ SAMPLE EN_LOW EN_HIGH STROBE_EN STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 D7 D6 D5 D4 D3 D2 D1 D0 DONE

ain [CLK RST_N EN FORCE_HIGH DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9]
+ [d_clk d_rst_n d_en d_force d_dec1 d_dec2 d_dec3 d_dec4 d_dec5 d_dec6 d_dec7 d_dec8 d_dec9] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

aseq [d_clk d_rst_n d_en d_force d_dec1 d_dec2 d_dec3 d_dec4 d_dec5 d_dec6 d_dec7 d_dec8 d_dec9]
+ [d_sample d_en_low d_en_high d_strobe_en d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7 d_step8 d_step9
+ d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_done
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["heastep_sequencer_cosim.vvp"] delay={seqdelay}

aout [d_sample d_en_low d_en_high d_strobe_en d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7 d_step8 d_step9
+ d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_done
+ d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [SAMPLE EN_LOW EN_HIGH STROBE_EN STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 DONE D7 D6 D5 D4 D3 D2 D1 D0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=50e-12 t_fall=50e-12

.ends heastep_sequencer_cosim
