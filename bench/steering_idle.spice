* The steering as it stands while ARM (the strobe enable) is low, for the decks that sample and
* never compare (sampled and model_sampler), included in place of spice/heastep_steering.spice.
* ARM low resets every hold cell, so each half and B9 sits at VSS through its output inverter's
* nmos, 0.74 um by 0.13 um, whose on-resistance is about 1 kohm at tt and 1.2 V. The decision,
* clock, ARM and step inputs end here, as on the real cells' gates, which draw no current. The
* real block's 203 transistors would stand still through these runs and still be evaluated at
* every time step.
.subckt heastep_steering ONE ZERO CLK ARM STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 STEP8 STEP9
+ DH1 DH2 DH3 DH4 DH5 DH6 DH7 DH8 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 B9 VDDD VSS
* the output inverters' nmos, on
rdh1 DH1 VSS 1k
rdh2 DH2 VSS 1k
rdh3 DH3 VSS 1k
rdh4 DH4 VSS 1k
rdh5 DH5 VSS 1k
rdh6 DH6 VSS 1k
rdh7 DH7 VSS 1k
rdh8 DH8 VSS 1k
rdl1 DL1 VSS 1k
rdl2 DL2 VSS 1k
rdl3 DL3 VSS 1k
rdl4 DL4 VSS 1k
rdl5 DL5 VSS 1k
rdl6 DL6 VSS 1k
rdl7 DL7 VSS 1k
rdl8 DL8 VSS 1k
rb9 B9 VSS 1k
.ends heastep_steering
