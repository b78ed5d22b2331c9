# Whole transistor lock runs

`make lock-full CORNER=...` runs the whole transistor deck of poptile (every analog block on transistors, the MASH in d_cosim) with the settling run's schedule: band and pump code from the logic's table, C1 and vctrl preset to the voltage at which a short run of the oscillator chain gives 985 MHz, a 2 ns phase error, FRAC stepped from 0.625 to 0.75 at 5 us, 10 us in all. Since commit 2b7070f it starts, like the two-run bench, from the bias's running state, read from a 9 us run of the bias and the pump with the reference running. It is judged by the same lock decision as the two-run bench (no slip, every error within 2.5 VCO periods, four 16-cycle means spanning less than 20 ps before the step and at the end). It is longer than the 6 us whole run of the first loop, so that its step and windows match the settling run's. The runs recorded here used that 5 us and 10 us schedule; since the settling run was shortened to a step at 4 us and an end at 9 us, `make lock-full` runs that schedule too, and it has not been run on it yet.

## Runs at commit 4448d78

| Corner | Band, pump code | Locked | Span of four 16-cycle means before the step, at the end (ps) | Worst error before, at the end (ps) | Slips | Power (mW) | Whole-deck CPU minutes | Bench CPU minutes |
|---|---|---|---|---|---|---|---|---|
| typ | 1, 28 | 1 | 1.81, 0.51 | 924.9, 645.9 | 0 | 1.609 | 140.2 | 157.1 |
| slow | 0, 24 | 1 | 0.48, 1.37 | 856.8, 557.2 | 0 | 1.362 | 130.6 | 147.1 |
| fast | 3, 37 | 1 | 2.01, 0.27 | 949.6, 667.9 | 0 | 2.013 | 145.7 | 163.8 |

The three corners were run together from 05:09 UTC on 23 December on the schematic of commit 4448d78 (`signoff sim benches/lock/full.toml lock --corner C`), each on one core of a machine that ran a whole CI run and scratch simulations beside them, so the CPU minutes are those of a loaded machine. Every corner locked by the decision above. The bench's CPU minutes add the ring-chain runs, the bias start, the probe and the model's block measurements to the whole deck. A start of the same runs at commit 2b7070f was stopped by a shut-down of the machine before the end, with no figure.

## Model against the whole run

The bench then measures the blocks at the corner (the model bench's measurements), runs the model on the same FRAC step from the same preset (C1 and vctrl at the chain's 985 MHz voltage, 2 ns phase error), and compares the sequence-period means over the settling as the lock bench's model_agreement does. In the runs above the model's pump sweep still integrated with ngspice's default reltol, which read its UP charge at slow up to 36% high (doc/failures/model-pump-charge.md). The comparison was therefore made again on each run's record with the bench of commit c8de8b7, whose sweep integrates with reltol 1e-4 (`lock_bench --measure` on a copy of the run folder, which measures the blocks again and reruns the model; the whole deck was not run again).

| Corner | model_error_pct, sweep at default reltol (4448d78) | Model's final offset less the run's (ps) | model_error_pct, sweep at reltol 1e-4 (c8de8b7) | Model's final offset less the run's (ps) |
|---|---|---|---|---|
| typ | 3.7 | -16.5 | 3.8 | -20.6 |
| slow | 29.3 | -86.4 | 16.2 | 35.4 |
| fast | 5.7 | 10.4 | 6.2 | 6.6 |

With the default sweep the model missed the whole run at slow by 29.3%, over the 20% of model_agreement; with the converged sweep it agrees within 20% at every corner. The model now carries the pump's swept charge against lag, so its static phase offset is compared with the transistor loop's rather than taken out, and it lies within 36 ps of the whole run's at every corner. The whole run at slow agrees with the model less well than the settling run does (8.3% in the whole sign-off run of commit c8de8b7). The settling run takes its oscillator and divider from fitted chain runs and a probe, where the whole run has them on transistors; which of these differences moves the response at slow was not measured.

## Earlier runs

At commit 50c7ada, before the two-unit ring master, the vtoi's power-down, the bias's replica loop change and the bias start, the whole run locked at typ, slow and fast in 115.0, 107.3 and 121.0 CPU minutes of whole deck, with spans of 2.70, 1.58 and 9.84 ps before the step, and the model of that time (DC pump, not set on the run's time) agreed within 10.2, 10.6 and 13.2%. The runs of the first loop (6 us, FRAC step to 0.650 at 3 us, a decision with a loop model) are in the README of that version: typ locked at commit 6e29d9f in 77.1 CPU minutes, slow missed the step window's rule, and fast had no operating point.
