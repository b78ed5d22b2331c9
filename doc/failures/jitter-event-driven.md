# Jitter over its limit once the quantization comes from the event-driven loop

## Cause

The jitter row's quantization term came from a linear loop driven by the modulator's ratio sequence, and that loop took the pump's DC current without its rail scaling. The pump's charge against the divider's lag is neither linear nor centred: at slow the UP charge rises about 60 fC a nanosecond within 0.2 ns of zero lag, against about 25 fC on the DN side, and the loop sits 150 to 290 ps from zero lag. Two things follow. Every loop of the model now takes one pump gain, the mean slope of the swept charge over the lags that the dithered modulator occupies in lock, and at slow that gain is 23.4 uA where the DC current is 19.6 uA, so the unity-gain frequency at the noise point rises from 0.96 to 1.12 MHz. And the event-driven loop, which carries the swept charge, folds the modulator's high-frequency noise into the band, so its quantization term (1 ms of reference cycles, averaged spectra, 10 kHz to 20 MHz) reads 31.4 ps where the linear loop at the same gain reads 27.0 ps.

## Figures

All figures are from the model on the schematic's parameters at slow, estimates from simulated sensitivities and device noise. The first three rows are as the model bench printed them in the runs named. Their run folders were not kept, so they could not be checked again. The last two rows were read from their run folders. The later rows follow the pump sweep closest at 62.5 ps (commit b7ddf54), the reach-checked search (commit d388514) and the fine pump sweep (commit 7fc937e).

| Run | Total (ps) | Quantization, event-driven | Quantization, linear | Feed (vctrl) | Ring | Filter R | Pump | Unity gain at the noise point (MHz) |
|---|---|---|---|---|---|---|---|---|
| Last CI run (commit 49c50d3), linear quantization, DC pump | 33.23 | | 23.49 | 22.46 | 6.38 | 2.29 | 1.56 | 0.96 |
| One pump gain and the event-driven term, table designed on DC currents (make model-params at a79b2dd) | 38.61 | 32.43 | 28.21 | 19.96 | 5.85 | 2.09 | 1.37 | 1.17 |
| Table redesigned on the shared gain (make model-params at 68013f1) | 38.08 | 31.43 | 27.02 | 20.51 | 5.97 | 2.13 | 1.40 | 1.12 |
| CI run of commit 509a9e7, model bench at slow | 37.39 | 30.16 | 25.88 | 21.08 | 6.09 | 2.18 | 1.42 | 1.08 |
| Model bench at slow with the fine pump sweep (commit 7fc937e, scratch run) | 37.22 | 29.92 | 25.79 | 21.12 | 6.10 | 2.18 | 1.42 | 1.08 |
| Second analog cut, linear pump before its mismatch repair, old table (make model-params at 9d941b2) | 31.90 | 21.27 | 20.41 | 22.47 | 7.12 | 2.56 | 1.73 | not printed |
| Merged pump, table of the earlier files (make model-params at 7b7f53b) | 32.35 | 22.99 | 22.22 | 21.49 | 6.87 | 2.47 | 1.68 | not printed |
| CI run of commit ab7173b, table from the three corners' files of the merged pump | 32.35 | 22.99 | 22.22 | 21.49 | 6.87 | 2.47 | 1.68 | not printed |

## Attempts

1. The pump table was redesigned by `make pump-table` from a typical file with the swept charge, so that it aims at 0.9 MHz on the gain that the loop sees. At typical the effective gain is only 1.03 times the DC current, so the codes moved by one at most and slow gained 0.5 ps (38.08 ps, the row of make model-params at 68013f1).
2. The filter's pole against the quantization, evaluated in the model on copies of the slow file committed with this note (make model-params at 68013f1) with R and C1 unchanged: C2 times 1.5, 2 and 3 gave 36.69, 36.43 and 37.25 ps with a phase margin of 54.9, 50.1 and 42.9 deg. The event-driven term falls by at most 6.6 ps, half of what the linear term promises, while the feed's term rises with the lower bandwidth.
3. The bandwidth within its row, evaluated in the model: band 0's pump codes scaled so that the noise point crosses over at 0.95, 0.86 and 0.77 MHz gave 36.42, 36.13 and 36.39 ps. Quantization falls about 2.4 ps for every 0.1 MHz, and the feed and the ring rise almost as fast. Scaling every code of the table by the same factor takes bw_min at slow below 0.7 MHz from code 17 down.

The ring feed's term was evaluated beside these, as the vctrl-referred noise density divided by 2, 3, 4 and 9, which is what the bias and the vtoi at that many times their current would give if their noise current rises as the square root of their current: 35.21, 34.20, 33.69 and 32.81 ps. The smallest combination found under the limit is the feed at twice its current with band 0's codes lowered from 23 to 19: 32.53 ps, 0.95 MHz and 61.2 deg at the noise point, bandwidth 0.83 to 1.08 MHz at slow. No change evaluated reaches the 25 ps stretch, because the event-driven quantization term stays above 23 ps at every bandwidth the row allows.

## Fix

The pump was made linear in the analog second cut: UP and DN reach their switch gates through the same three stages, each ending in an inverter sized for its gate, so that every gate completes its swing within the reset pulse (doc/failures/cp-up-switch-swing.md). The slow pump's swept-charge gain then lies within about 5% of its DC current, the pump table is designed from all three corners' files, and the event-driven quantization term fell from 30.16 to 22.99 ps. The feed's bias-line filter moved to 30 kHz (doc/failures/feed-noise-bands.md). The row is met at 32.35 ps in the CI run of commit ab7173b (model, estimated from simulated sensitivities and device noise); the 25 ps stretch is still missed.
