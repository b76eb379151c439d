# Converter with comparator mismatch

The whole converter was converted with the comparator's mismatch of four fixed seeds at ss_cold, by `make mismatch` on commit d59754e on 2026-12-25, with the extracted comparator and the schematic sampler and DAC. The offset bench first ran its 30 mismatch samples (seeds 1 to 30) at ss_cold. The offset bench and the converter's core both instantiate the comparator first, so a seed draws the same comparator in both. This was checked once, on the schematic comparator of commit 0c715d8: with seed 3 at ss_cold, the preamplifier's DC output difference at equal inputs came out as 0.1343 mV both in a deck with the comparator alone and in one with the whole core. The other devices of the converter get draws of their own. Seeds 1 and 2 are the named seeds, and 6 and 30 have the largest offset steps after seed 1 (the largest of all, 0.70 LSB).

| Seed | Offset step | High-gain offset | Code error | Corrections | Range |
|---|---|---|---|---|---|
| none | | | 0 LSB | 0 | 0.834 V |
| 1 | 0.70 LSB | 0.67 LSB | 0 LSB | 0 | 0.832 V |
| 2 | 0.14 LSB | -0.20 LSB | 0 LSB | 0 | 0.832 V |
| 6 | 0.53 LSB | 0.15 LSB | 1 LSB | 5 | 0.836 V |
| 30 | -0.49 LSB | -0.22 LSB | 0 LSB | 0 | 0.832 V |

The codes of the ten inputs, in the order of the convert bench (low end, levels of steps 1 to 5, mid-scale, high end):

| Seed | Codes |
|---|---|
| none | 7 128 190 98 238 82 166 42 145 248 |
| 1 | 6 127 189 97 237 81 165 41 144 248 |
| 2 | 7 128 190 98 238 82 166 42 145 249 |
| 6 | 7 128 190 98 237 82 165 42 145 248 |
| 30 | 7 128 190 98 238 82 166 42 145 249 |

The convert bench places each boundary input 0.3 LSB above its level as VTOP - VCS shows it at that step's strobe, so a comparator offset moves the decisions of steps 1 to 5 against those levels. With seed 6 five conversions took a low-gain decision off the final code's path and the later steps recovered it. One input, 0.3 LSB above the step-5 level, read one code below the fitted line, which the code error row allows. Seed 1 moved nine of the ten codes down by one, which the fit takes as an offset.
