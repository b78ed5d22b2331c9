# Whole transistor lock runs

`make lock-full CORNER=...` runs the whole transistor deck of poptile (every analog block on transistors, the MASH in d_cosim) with the settling run's schedule: band and pump code from the logic's table, C1 and vctrl preset to the voltage at which a short run of the oscillator chain gives 985 MHz, a 2 ns phase error, FRAC stepped from 0.625 to 0.75 at 5 us, 10 us in all. It is judged by the same lock decision as the two-run bench (no slip, every error within 2.5 VCO periods, four 16-cycle means spanning less than 20 ps before the step and at the end). It is longer than the 6 us whole run of the first loop, so that its step and windows match the settling run's.

## Runs

| Corner | Commit | Band, pump code | Outcome | CPU minutes |
|---|---|---|---|---|
| typ | 5d10e47 | 1, 28 | stopped before the end, no figure | 43.7 of about 125 |
| slow | 5d10e47 | 0, 24 | stopped before the end, no figure | 44.1 of about 125 |
| fast | 5d10e47 | 3, 37 | stopped before the end, no figure | 43.1 of about 125 |

The three corners were started together at 04:38 UTC on the circuits of commit 5d10e47 (the filter with 56 pF and 3.7 pF, the vtoi with its filtered bias line). The first loop's whole deck took 70 to 77 CPU minutes for 6 us, so 10 us needs about 125 CPU minutes a corner. Sharing the machine with the whole sign-off run, the runs had used about 44 CPU minutes each after 54 minutes, and they could not have finished within the working session, so they were stopped and no figure was taken. ngspice writes the waveforms only at the end of the run, so nothing of the first part was kept. The deck of each corner converged to an operating point and ran without a time-step failure for as long as it ran, at fast too, where the whole deck of the first loop found no operating point.

The runs of the first loop (6 us, FRAC step to 0.650 at 3 us, a decision with a loop model) are in the README of that version: typ locked at commit 6e29d9f in 77.1 CPU minutes, slow missed the step window's rule, and fast had no operating point.

The model has not been compared with a whole transistor run yet. Its comparison with the settling run is the model_agreement row of the lock bench.
