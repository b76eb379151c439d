# Converter with comparator mismatch

The whole converter was converted with the comparator's mismatch of seven fixed seeds at ss_cold, by `make mismatch` on commit 17212bb (the circuit of 866ab28) on 2026-12-26, with the extracted comparator and the schematic sampler, DAC and steering. The offset bench first ran its 30 mismatch samples (seeds 1 to 30) at ss_cold, where the offset step came out at -0.81 LSB to +0.84 LSB and the high-gain offset at -0.98 LSB to +1.06 LSB (mean less and plus 3 sigma). The offset bench and the converter's core both instantiate the comparator first, so a seed draws the same comparator in both. This was checked once, on the schematic comparator of commit 0c715d8: with seed 3 at ss_cold, the preamplifier's DC output difference at equal inputs came out as 0.1343 mV both in a deck with the comparator alone and in one with the whole core. The other devices of the converter get draws of their own.

The seeds are chosen from the offset samples before any conversion: seeds 1 and 2 are the named seeds, 20 and 11 have the largest offset steps after the named ones, and 3, 10 and 14 are the first seeds after them whose high-gain and low-gain thresholds lie on either side of the boundary inputs. The low-gain threshold is the high-gain offset plus the offset step, and the convert bench places each boundary input 0.3 LSB above its level as VTOP - VCS shows it at that step's strobe. An input between the two thresholds gets a low-gain decision that leaves the final code's path, and the later steps must correct it. An input above or below both gets the same decision in both modes, and the offsets only shift the codes. Seeds 1, 20 and 11 straddle as well.

| Seed | Offset step | High-gain offset | Straddles | Code error | Corrections | Range |
|---|---|---|---|---|---|---|
| none | | | | 0 LSB | 0 | 0.834 V |
| 1 | 0.62 LSB | -0.02 LSB | yes | 0 LSB | 7 | 0.834 V |
| 2 | -0.27 LSB | -0.05 LSB | no | 0 LSB | 0 | 0.834 V |
| 20 | 0.51 LSB | 0.12 LSB | yes | 0 LSB | 7 | 0.834 V |
| 11 | 0.49 LSB | 0.14 LSB | yes | 1 LSB | 1 | 0.834 V |
| 3 | 0.07 LSB | 0.23 LSB | yes | 1 LSB | 1 | 0.835 V |
| 10 | -0.32 LSB | 0.39 LSB | yes | 0 LSB | 7 | 0.834 V |
| 14 | 0.13 LSB | 0.27 LSB | yes | 1 LSB | 0 | 0.834 V |

The codes of the ten inputs, in the order of the convert bench (low end, levels of steps 1 to 5, mid-scale, high end):

| Seed | Codes |
|---|---|
| none | 7 128 190 98 238 82 166 42 145 248 |
| 1 | 7 128 190 98 238 82 166 42 145 248 |
| 2 | 7 128 190 98 238 82 166 42 145 248 |
| 20 | 7 128 190 98 238 82 166 42 145 248 |
| 11 | 7 128 189 97 237 81 165 41 145 248 |
| 3 | 7 127 189 98 237 81 165 41 145 248 |
| 10 | 7 127 189 97 237 81 165 41 145 248 |
| 14 | 7 127 189 97 237 81 165 41 145 248 |

Every seed keeps the code error row (at most 1 LSB). The redundancy acts on a real offset step: with seeds 1, 20 and 10 all seven boundary inputs took a low-gain decision off the final code's path and the later steps corrected it. Their codes came out as without mismatch, or for seed 10 one code lower at every boundary input, which the fit takes as an offset. With seeds 11, 3 and 14 the high-gain threshold lies close to the boundary inputs' 0.3 LSB. Seeds 11 and 3 read some boundary inputs one code lower and others not, and seed 14 reads all seven one lower as seed 10 does, but its inputs, placed on that comparator's own levels, lie elsewhere, and the fit leaves 1 LSB in all three. No conversion set both halves of a capacitor or neither.
