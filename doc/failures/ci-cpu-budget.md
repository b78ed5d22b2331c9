# CI over its CPU budget

The CI run of commit 7eff23f printed 189.4 CPU minutes against the 180 within which a two-core machine lands it. Three parts of it cost more than their rows need. The filter fault reran the whole model bench at typical (11.1 CPU minutes) to be caught by parameter_drift, a comparison of the fresh parameter file with the committed one. The lock bench's settling run (11.2 to 12.3 CPU minutes a corner) spent most of its time points on its breakpoint comb. The build compiled the model's sources once for every program that links them.

## Filter fault

The filter bench now drives a third copy of the filter, with the force off, from an AC source at vctrl and fits R and C1 to its conductance at 100 kHz and 3 MHz, where 1/G = R + 1/(w^2 R C1^2) holds whatever C2 and the wire loads are. It prints the loop zero 1/(2 pi R C1) against the design's 0.30 MHz (9.4 kohm and 56 pF) as the project row filter_zero, at most 30%. The zero is printed only when it falls between the two frequencies, where the fit is posed. tests/deck_check.sh runs the same control block on known networks: the design (0%), R halved (100%), R 20% high and low (16.7% and 25%), C2 at 20 pF (0%), and a missing source, a lone capacitor and a zero below the span, none of which may print a figure.

| Figure | typ | slow | fast |
|---|---|---|---|
| R (kohm) | 9.34 | 10.48 | 8.33 |
| C1 (pF) | 56.10 | 61.73 | 50.49 |
| zero (MHz) | 0.304 | 0.246 | 0.378 |
| filter_zero (%) | 0.5 | 18.6 | 25.1 |
| filter_zero with the resistor halved (%) | 100.3 | 62.3 | 149.2 |

The kit's passive corners alone move the zero from 0.81 to 1.25 times the design. The halved resistor fails the row at every corner (the fault run of the CI run of commit ede7ba2), and the fault's rerun costs three filter benches of a few CPU seconds each in place of one model bench.

## Settling run comb

ngspice restarts at a tenth of the gap after each breakpoint and at most doubles its step, so each corner of the comb costs about five time points whatever its spacing. A 1 us copy of the typical settling deck took 18513 time points, about 460 a reference period, with 91 corners a period while the initial error is pulled in and 72 in lock, against about 60 time points a period that the circuit takes on its own.

Three combs were tried after the one of commit 7eff23f (corners every 50 ps from 0.8 ns before to 1.3 ns after each reference edge, every 200 ps on the flanks from 1.4 ns before to the end of the divider's hold).

- Flanks every 400 ps (commit ede7ba2). No step between two flank corners then exceeds 160 ps, so every end of the hold is still reached by a short step. The 2.5 us copies of the typical deck took 35563 time points and 200 CPU seconds against 43676 and 232. But after the FRAC step the divider edges reach 1.66 ns after the reference edge, past the 50 ps core, and on the 400 ps flank their delay from the phase crossing came out at up to 8 to 10 ps, against 2.3 to 2.8 ps inside the core and up to 4 ps on the 200 ps flank. Its CI run printed 183.5 CPU minutes.
- A core every 100 ps. At fast the settling run's edge spread came out at 2.054 ps, against the 2 ps at which the run fails, so it was not kept.
- The comb kept: in lock a core every 70 ps from 0.8 ns before to 1.3 ns after each reference edge, corners every 200 ps on to 2.3 ns, which holds the late edges of the step's response, the hold's start and the count's change, then corners every 400 ps from 4.1 to 7.3 ns, where the hold ends, and 400 ps corners from 1.6 ns before. While the initial error is pulled in (the first 1.5 us, which no figure reads), the window from 3.4 ns before to the latest hold end has corners every 200 ps throughout. That is 47 corners a period in lock and 49 while pulling in, 16996 in the 9 us run against 27175.

The lock bench with the kept comb was run at each corner by `signoff sim` (the code of commit 988cc84, three corners side by side on the machine), against the CI run of commit 7eff23f. The settling run's CPU minutes depend on the load beside it: the same decks took 10.4 to 11.2 CPU minutes with three lock benches on the machine and 11.8 to 13.2 in a whole CI run.

| Figure | typ before / after | slow before / after | fast before / after |
|---|---|---|---|
| settling run, CPU minutes | 12.0 / 9.9 | 11.2 / 9.8 | 12.3 / 10.1 |
| ten-cycle run, CPU minutes | 5.3 / 3.3 | 5.9 / 3.3 | 5.7 / 3.5 |
| whole bench, CPU minutes | 28.4 / 23.4 | 28.0 / 23.7 | 28.8 / 24.7 |
| 16-cycle span before the step / at the end (ps) | 0.49 / 0.36, 1.26 / 0.98 | 4.51 / 0.01, 7.03 / 2.93 | 0.71 / 0.64, 7.09 / 1.11 |
| static phase offset (ps) | 257.1 / 254.3 | 150.4 / 152.8 | 293.6 / 298.4 |
| settle_edge_spread_ps | not recorded / 0.821 | not recorded / 0.443 | not recorded / 0.819 |
| ten-cycle charge share | 1.171 / 1.169 | 1.450 / 1.453 | 1.071 / 1.072 |
| model_error_pct | 1.5 / 2.2 | 3.8 / 5.9 | 5.9 / 5.8 |
| model_bw_error_pct | 0.90 / 1.59 | 0.61 / 3.30 | 3.91 / 4.62 |
| model_pm_error_deg | 0.08 / 0.30 | 0.15 / 0.90 | 1.26 / 1.37 |
| model_offset_error_ps | 11.4 / 7.9 | 16.8 / 12.0 | 13.6 / 15.8 |

Every corner locks and every agreement figure stays within its row. They move with the time points, most at slow, where the loop's phase was already known to depend on them (doc/failures/settle-edge-resolution.md).

## Whole deck and build

The probe and ten-cycle runs now use KLU. On copies of the typical decks it took the ten-cycle run from 277 to 259 CPU seconds and the probe from 91 to 80, and no edge moved by more than 4e-5 ps. On the settling deck KLU was slower (97 against 89 CPU seconds for 1 us), and on a ring-chain deck it saved 4% in a paired run, so neither uses it. Source stepping for the whole deck's operating point took 6.5 CPU seconds in place of 21 by gmin stepping, but it leaves the buffer's enable synchroniser in the other state, so the operating point was left as it is.

The Makefile compiles each source once into build/obj and links every program from the objects. A clean build of the programs took 127 CPU seconds in place of 210.

## Not changed

The model bench's tuning runs were tried at a fiftieth of the period per step in place of an eightieth, on a copy of the typical tuning deck. They took 29% fewer time points, but the 33 points compared read up to 0.17% lower in frequency, which the committed parameter files and the pump table would have to follow, so the step was kept. The lock bench's ring-chain runs (about 3 CPU minutes a corner) read their frequency from 40 to 70 ns; reading it to 55 or 60 ns moved it by up to 50 ppm, against the 30 ppm within which the search places 985 MHz, so they were kept as well.
