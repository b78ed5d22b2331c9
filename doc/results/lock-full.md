# Whole transistor lock runs

`make lock-full CORNER=...` runs the whole transistor deck of poptile (every analog block on transistors, the MASH in d_cosim) with the settling run's schedule: band and pump code from the logic's table, C1 and vctrl preset to the voltage at which a short run of the oscillator chain gives 985 MHz, a 2 ns phase error, FRAC stepped from 0.625 to 0.75 at 5 us, 10 us in all. It is judged by the same lock decision as the two-run bench (no slip, every error within 2.5 VCO periods, four 16-cycle means spanning less than 20 ps before the step and at the end). It is longer than the 6 us whole run of the first loop, so that its step and windows match the settling run's.

## Runs

| Corner | Commit | Band, pump code | Locked | Span of four 16-cycle means before the step, at the end (ps) | Worst error before, at the end (ps) | Slips | Power (mW) | Whole-deck CPU minutes | Bench CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| typ | 50c7ada | 1, 28 | 1 | 2.70, 0.24 | 924.9, 645.7 | 0 | 1.397 | 115.0 | 125.3 |
| slow | 50c7ada | 0, 24 | 1 | 1.58, 0.99 | 856.2, 555.7 | 0 | 1.192 | 107.3 | 118.2 |
| fast | 50c7ada | 3, 37 | 1 | 9.84, 0.05 | 956.1, 667.8 | 0 | 1.717 | 121.0 | 133.0 |

The three corners were run together from 07:38 UTC on the schematic of commit 50c7ada, each on one core beside other simulations. Every corner locked by the decision above, fast included, where the two-run lock bench has no settling run yet. The bench's CPU minutes add the ring-chain runs, the probe and the model's block measurements to the whole deck. An earlier start at 5d10e47 was stopped before the end with no figure.

## Model against the whole run

The bench then measures the blocks at the corner (the model bench's measurements), runs the model on the same FRAC step from the same preset (C1 and vctrl at the chain's 985 MHz voltage, 2 ns phase error), and compares the sequence-period means over the settling as the lock bench's model_agreement does.

| Corner | model_error_pct | Model's final offset less the run's (ps) |
|---|---|---|
| typ | 10.2 | -253.8 |
| slow | 10.6 | -162.2 |
| fast | 13.2 | -276.1 |

Against the whole transistor deck the model agrees within the 20% of model_agreement at every corner. These comparisons were made before the model was run on the run's own time (commit f788121), which moved the settling run's agreement at typ from 10.0 to 3.0%. The whole runs have not been measured again, and their circuits predate the two-unit ring master, the vtoi's power-down and the bias's replica loop change. Its offset is the static phase offset of the transistor loop that the model leaves out (R23).

The runs of the first loop (6 us, FRAC step to 0.650 at 3 us, a decision with a loop model) are in the README of that version: typ locked at commit 6e29d9f in 77.1 CPU minutes, slow missed the step window's rule, and fast had no operating point.

