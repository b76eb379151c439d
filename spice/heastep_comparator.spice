.include spice/heastep_preamp.spice
.include spice/heastep_latch.spice

.subckt heastep_comparator INP INN STROBE EN_LOW EN_HIGH ONE ZERO VDDA VSS

* enables, dropped once the latch has decided
xgatel enl valid EN_LOW VDDA VSS sg13g2_nor2b_1
xgateh enh valid EN_HIGH VDDA VSS sg13g2_nor2b_1

* high-gain loads off from the ungated enables, so the gate toggles twice a conversion and
* not in every low-gain comparison
xgatelh loadh EN_HIGH EN_LOW VDDA VSS sg13g2_nor2b_1

xpreamp INP INN outp outn enl enh loadh VDDA VSS heastep_preamp
xlatch outp outn STROBE valid ONE ZERO VDDA VSS heastep_latch
.ends heastep_comparator
