# Converter with comparator mismatch

The whole converter was converted with the comparator's mismatch of seven fixed seeds at ss_cold, by `make mismatch` on commit 4c49824 on 2026-12-25, with the extracted comparator and the schematic sampler and DAC. The offset bench first ran its 30 mismatch samples (seeds 1 to 30) at ss_cold. The offset bench and the converter's core both instantiate the comparator first, so a seed draws the same comparator in both. This was checked once, on the schematic comparator of commit 0c715d8: with seed 3 at ss_cold, the preamplifier's DC output difference at equal inputs came out as 0.1343 mV both in a deck with the comparator alone and in one with the whole core. The other devices of the converter get draws of their own.

The seeds are chosen from the offset samples before any conversion: seeds 1 and 2 are the named seeds, 26 and 19 have the largest offset steps after seed 2 (the largest of all, 1.08 LSB), and 18, 21 and 22 are the first seeds whose high-gain and low-gain thresholds lie on either side of the boundary inputs. The low-gain threshold is the high-gain offset plus the offset step, and the convert bench places each boundary input 0.3 LSB above its level as VTOP - VCS shows it at that step's strobe. An input between the two thresholds gets a low-gain decision that leaves the final code's path, and the later steps must correct it. An input above or below both gets the same decision in both modes, and the offsets only shift the codes. Three of the 30 samples straddle.

| Seed | Offset step | High-gain offset | Straddles | Code error | Corrections | Range |
|---|---|---|---|---|---|---|
| none | | | | 0 LSB | 0 | 0.834 V |
| 1 | -0.11 LSB | -0.68 LSB | no | 0 LSB | 0 | 0.834 V |
| 2 | 1.08 LSB | 0.59 LSB | no | 0 LSB | 0 | 0.832 V |
| 26 | -0.61 LSB | -0.12 LSB | no | 0 LSB | 0 | 0.834 V |
| 19 | -0.60 LSB | -0.33 LSB | no | 1 LSB | 0 | 0.832 V |
| 18 | -0.32 LSB | 0.53 LSB | yes | 0 LSB | 4 | 0.834 V |
| 21 | 0.26 LSB | 0.13 LSB | yes | 0 LSB | 5 | 0.834 V |
| 22 | 0.38 LSB | 0.04 LSB | yes | 0 LSB | 5 | 0.834 V |

The codes of the ten inputs, in the order of the convert bench (low end, levels of steps 1 to 5, mid-scale, high end):

| Seed | Codes |
|---|---|
| none | 7 128 190 98 238 82 166 42 145 248 |
| 1 | 8 129 191 99 239 83 167 43 146 249 |
| 2 | 6 127 189 97 237 81 165 41 144 248 |
| 26 | 7 128 190 98 238 82 166 42 145 248 |
| 19 | 7 128 190 98 238 82 166 42 146 249 |
| 18 | 7 127 189 97 237 81 165 41 145 248 |
| 21 | 7 128 190 98 238 82 166 42 145 248 |
| 22 | 7 128 190 98 238 82 166 42 145 248 |

Every seed keeps the code error row (at most 1 LSB). Seed 1 moves all ten codes up by one and seed 2 nine of them down by one, which the fit takes as an offset. Seed 19 reads the mid-scale and high-end inputs one code above the converter without mismatch, and the fit leaves 1 LSB. The straddling seeds show the redundancy acting on a real offset step: 5 of the 7 boundary inputs with seeds 21 and 22, and 4 with seed 18, took a low-gain decision off the final code's path. The codes of seeds 21 and 22 came out as without mismatch. Seed 18 reads the seven boundary inputs one code lower, since its high-gain threshold of 0.53 LSB lies above their 0.3 LSB, and the fit leaves 0 LSB. The largest offset step, seed 2, puts both thresholds above the boundary inputs, so they need no correction in this bench.
