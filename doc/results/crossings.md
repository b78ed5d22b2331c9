# Crossings

The specification's three corners pair slow devices with the low supply and high temperature, and fast devices with the high supply and cold. benches/crossing/range.toml holds the ten other crossings of 1.14 and 1.26 V with -40 and 125 C for typical, slow and fast devices, each with its own passives (typical, wcs and bcs), and `make crossing-range` runs the ring, model and temperature benches there. benches/crossing/supply.toml holds fast devices at 1.14 V and 125 C for the supply bench (`make crossing-supply`). Every figure below is from the schematic, the model bench's from the loop model fitted to schematic block runs at that crossing. Not one of these runs is part of CI.

## Range and loop

The ring bench reads the window at the window comparator's taps, 7/24 and 17/24 of the supply. The ring figures are from `signoff sim benches/crossing/range.toml ring` on the circuits of commit d530bad. The model figures are from `signoff sim benches/crossing/range.toml model` at commit 6e44df5 (the pump table of that commit), except at typ_cold_high, slow_cold_low and slow_cold_high, where the model bench of commit 6e44df5 stopped (an operating point that source stepping did not find in the tuning deck, the bias's output into the pump still moving after 280 reference cycles, and a phase-detector deck with no operating point by any stepping), and the figures come from the same command after its operating-point retry and the bias run's extension, on the same circuits and table.

| Crossing | range_low (GHz) | range_high (GHz) | band_overlap (%) | search_coverage misses | bandwidth (MHz) | phase_margin (deg) | hop_in_band (us) | loop_gain_product (%) |
|---|---|---|---|---|---|---|---|---|
| typ_cold_low (tt, 1.14 V, -40 C) | 0.348 | 1.312 | 61.7 | 0 | 0.906 to 1.020 | 56.2 | 4.23 | 0.47 |
| typ_cold_high (tt, 1.26 V, -40 C) | 0.369 | 1.399 | 62.7 | 0 | 0.911 to 1.002 | 56.4 | 4.38 | 0.88 |
| typ_hot_low (tt, 1.14 V, 125 C) | 0.375 | 1.342 | 54.3 | 0 | 0.830 to 0.897 | 54.9 | 4.48 | 10.16 |
| typ_hot_high (tt, 1.26 V, 125 C) | 0.396 | 1.429 | 55.7 | 0 | 0.835 to 0.899 | 55.2 | 4.43 | 6.29 |
| slow_cold_low (ss, 1.14 V, -40 C) | 0.282 | 1.149 | 57.5 | 0 | 0.968 to 1.091 | 55.4 | 5.13 | 12.77 |
| slow_cold_high (ss, 1.26 V, -40 C) | 0.301 | 1.233 | 58.5 | 0 | 0.965 to 1.085 | 55.8 | 5.05 | 19.41 |
| slow_hot_high (ss, 1.26 V, 125 C) | 0.317 | 1.240 | 51.2 | 0 | 0.879 to 1.005 | 54.6 | 5.05 | 6.53 |
| fast_cold_low (ff, 1.14 V, -40 C) | 0.432 | 1.506 | 66.2 | 0 | 0.862 to 0.980 | 54.3 | 4.10 | 7.28 |
| fast_hot_low (ff, 1.14 V, 125 C) | 0.476 | 1.562 | 58.7 | 0 | 0.841 to 0.903 | 53.6 | 4.13 | 8.70 |
| fast_hot_high (ff, 1.26 V, 125 C) | 0.504 | 1.655 | 58.5 | 0 | 0.870 to 0.936 | 54.2 | 4.08 | 8.73 |

Every target from 550 to 1000 MHz lies in a band's stored reach at every crossing, the bands overlap by more than 50%, and bandwidth, phase margin and the in-band hop hold their limits. loop_gain_product misses its 10% at typ_hot_low, slow_cold_low and slow_cold_high, where the ring's Kv at 985 MHz moves against the pump table's design product with temperature. With slow devices at -40 C the bias's output into the pump still moved 1.75% (1.14 V) and 1.84% (1.26 V) between the last two groups of four cycles after 280 reference cycles (7 us), so the bias there starts more slowly than at the three corners; the bias bench itself has not been run there.

## Temperature hold

The temperature bench sets both temperature extremes itself, so each process and supply needs one run. It holds 985 MHz and the reach ends of its band, each searched at one extreme and run at the other, and 550 MHz in the band that a search keeps at -40 C, run at 125 C. The crossing figures are from `signoff sim benches/crossing/range.toml temperature` on the circuits of commit d530bad, and those at slow and fast from `signoff sim signoff/poptile.toml temperature` on the same circuits.

| Process and supply | Corner run | Least margin (mV) | 550 MHz searched at -40 C, run at 125 C |
|---|---|---|---|
| tt, 1.14 V | typ_hot_low | 91.2 | band 5, 0.5424 V, 209.9 mV |
| tt, 1.26 V | typ_hot_high | 113.3 | band 5, 0.5245 V, 157.0 mV |
| ss, 1.14 V | slow | 90.3 | band 3, 0.4815 V, 149.0 mV |
| ss, 1.26 V | slow_hot_high | 113.8 | band 4, 0.6570 V, 235.5 mV |
| ff, 1.14 V | fast_hot_low | 100.1 | band 7, 0.4877 V, 155.2 mV |
| ff, 1.26 V | fast | 91.8 | band 7, 0.4713 V, 103.8 mV |

## Supply

The supply bench at fast_hot_low (ff, 1.14 V, 125 C, bcs passives), where the ring's rail source has the least headroom at the fastest rail current, read 2.995 ps peak-to-peak at 986.2 MHz, vctrl 0.564 V, against 5 ps (`make crossing-supply` on the circuits of commit d530bad, 2.0 CPU minutes).

## Not run

The other blocks' shortest benches (vtoi, bias, pump, pump_mismatch, filter, window, divider, standby and prescaler) have not been run at the crossings, and the supply bench only at fast_hot_low. No bench has been run with passives against transistors (slow devices with bcs passives, fast devices with wcs). With slow devices and best-case passives the loop's unity-gain frequency falls under the 0.7 MHz of bandwidth_low, so that row fails at that crossing.
