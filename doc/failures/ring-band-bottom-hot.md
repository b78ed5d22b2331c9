# Bottom of the range lost with fast devices hot

With fast devices at 125 C the slowest band ran too fast for the bottom of the range. At ff, 1.26 V, 125 C (bcs passives) band 7 ran 551.7 MHz at the window comparator's low tap (7/24 of the supply, 0.3675 V), and from the force_low level up, where its reach is counted, 550 to 580 MHz lay in no band's stored reach. The model bench there read search_coverage 16 misses (550 to 580 MHz, each from both C1 levels, ending in cal_fail), and at ff, 1.14 V, 125 C 2 misses (550 MHz). A 550 MHz clock searched at -40 C with fast devices at 1.26 V kept band 7, which at 125 C needed 0.3630 V, 4.5 mV under the window, where the temperature_hold row asks 30 mV inside it. These figures are from the schematic, by signoff sim of the benches of commit 50c31a0 on the circuits before the fix.

## Cause

With fast devices the ring at a fixed vctrl runs about 9% faster at 125 C than at -40 C, and the slowest band's bottom had been placed from the fast corner, which is cold. The benches did not see it: the ring and model benches ran fast devices cold only and read the window's bottom at 0.35 V rather than at the comparator's tap, and the temperature bench held 985 MHz and the reach ends between adjacent bands, never the slowest band's low end. The benches now read the window at the taps, the temperature bench holds 550 MHz in the band a search keeps at -40 C, run at 125 C, and benches/crossing/range.toml runs the ring, model and temperature benches at every crossing of the supply and temperature extremes (make crossing-range).

## Trials

A larger unit capacitor in the bank moves every band but band 0 down. It was not taken, because the step from band 0 to band 1 at slow (a frequency ratio of 1.22) left the stored reaches of those two bands only 4.6% of overlap at 125 C (ring bench at slow), while band 7 had to move 7 to 8% down at fast and 125 C. Weighting the two upper bits more than the binary ratio, with each step held to the first, moved band 7 by about 5% (computed from the ring bench's band steps at slow), short of what was needed.

## Fix

The vtoi's fixed offset current (xmoff) is cut from 24 to 10 uA, so the offset with the bleed is 50 uA instead of 64. At a given vctrl the ring's current falls by about 11% at the window's bottom and 9% at its top, so every band moves down, more at its low end, and each band's tuning span widens. Kv at a given frequency is unchanged, since the ring draws the same current there and the vtoi's slope is still 1/R, so the 985 MHz point at slow stays in band 0 and moves from about 0.44 to 0.55 V.

| Figure (schematic, ring, model and temperature benches) | Before | After |
|---|---|---|
| band 7 at the low tap, ff, 1.26 V, 125 C | 551.7 MHz | 503.6 MHz |
| band 7 at force_low, ff, 1.26 V, 125 C | 573.4 MHz | 526.4 MHz |
| band 7 at the low tap, ff, 1.14 V, 125 C | 523.9 MHz | 476.0 MHz |
| band 0 at the high tap, ss, 1.14 V, -40 C (range_high) | 1220.9 MHz | 1148.7 MHz |
| least overlap of adjacent bands' spans between the force levels, ss, 1.14 V, 125 C | 4.6% | 9.0% |
| 550 MHz searched at -40 C and run at 125 C, ff, 1.26 V | band 7, 0.3630 V, -4.5 mV | band 7, 0.4713 V, 103.8 mV |
| supply_jitter at slow | 4.879 ps | 4.909 ps |
| jitter at slow, with the pump table before its redesign | 32.35 ps | 31.91 ps |

Both columns come from the ring, model, supply and temperature benches with the window at the taps, the before column on the circuits of commit 50c31a0 and the after column on those of commit d530bad, except the before column's supply_jitter and jitter, which are from the CI run of commit ab7173b. The jitter is the model bench's at slow, estimated from device noise. Every crossing's figures after the fix, with the pump table designed again, are in doc/results/crossings.md.
