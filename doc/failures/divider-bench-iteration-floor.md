# Divider bench Newton iterations

The divider bench was cut from 7.0 to 8.0 CPU minutes a corner to 5.0 to 5.4, which is still above the budget of 4 minutes. About 90% of the time is matrix load, that is, evaluation of the 361 PSP devices at about 1.7 ms an iteration. Each band must run the 430 input cycles of the ratio sequence, so the cost is set by the Newton iterations in each input cycle. With trtol at 7 the truncation error never limits the step, so the time points follow the maximum step, and each point takes 3.5 to 4 iterations. This build of ngspice has no predictor and always takes at least two.

## Trials

Each trial ran 120 input cycles after the reset at typical. The gap error is the largest change of any retime gap (a dout edge to the nearest rising edge of xretime.ck on either side) against a run at an 8 ps step with trtol 1.

| Input | Step | Options | Time points | Iterations | Gap error (ps) |
|---|---|---|---|---|---|
| 1.25 GHz | 32 ps | defaults (the bench before) | 3677 | 16903 | 2.1 |
| 1.25 GHz | 32 ps | reltol 5e-3 | 3352 | 13806 | 2.3 |
| 1.25 GHz | 32 ps | reltol 5e-3, vntol 3 mV | 3353 | 12418 | 2.3 |
| 1.25 GHz | 44 ps | reltol 5e-3, vntol 3 mV | 2505 | 10646 | 6.8 |
| 1.25 GHz | 100 ps | reltol 5e-3, vntol 3 mV | 1102 | 7473 | 39.7 |
| 1.25 GHz | 64 ps | defaults | 2348 | 14381 | 10.4 |
| 1.25 GHz | 64 ps | trtol 2 | 4969 | 28489 | 2.8 |
| 1.25 GHz | 100 ps | trtol 1 | 6895 | 37013 | 0.8 |
| 1.25 GHz | 32 ps | gear | 4606 | 23939 | 7.4 |
| 0.45 GHz | 44 ps | defaults (the bench before) | 6666 | 28283 | 5.6 |
| 0.45 GHz | 44 ps | reltol 5e-3, vntol 3 mV | 6289 | 22246 | 2.6 |
| 0.45 GHz | 66 ps | reltol 5e-3 | 4272 | 18616 | 14.9 |
| 0.45 GHz | 200 ps | reltol 5e-3, vntol 3 mV | 1482 | 13625 | 77.4 |

A longer step saves fewer iterations than time points, because each point then needs more iterations, and a tighter trtol places more points than the fixed step. Even the 100 ps and 200 ps trials, whose gaps are off by 40 to 80 ps and whose 200 ps run miscounted every case it reached, would take about 3.5 CPU minutes for the whole bench. The budget can therefore not be met by step control while the retime margin is kept to a few picoseconds. itl4 at 30, bypass and the removal of the XSPICE sequencer left the iterations unchanged.

## Changes

The Newton tolerances were loosened to reltol 5e-3 and vntol 3 mV, and KLU replaced the sparse solver. The reset is released on the first whole input period after 6 ns, and each band stops 438 input periods after it. The step was left at a fiftieth of the input period, but no finer than 32 ps.

Two faults were found in the deck. The save list was given once before the loop, and reset drops it, so every run stored all 1334 vectors. It is now given after each reset. The reset was released at 10 ns, which is half a period from a sine crossing at all three inputs, and rstb rose 5 to 180 ps before a rising clk_pre edge. In trials at longer steps the first count then came out at 11 instead of 12. rstb now rises 0.3 to 0.5 of a period after a rising edge at every input and corner.

## Runs

The whole bench was run by signoff at each corner. The retime gaps of both decks at typical were compared with a run of the new deck at a 16 ps step with the default tolerances.

| Figure | typ | slow | fast |
|---|---|---|---|
| cases, before / after | 60 / 60 | 60 / 60 | 60 / 60 |
| wrong counts, before / after | 0 / 0 | 0 / 0 | 0 / 0 |
| retime_margin_ps, before / after | 193.8 / 191.9 | 242.7 / 242.5 | 138.8 / 138.8 |
| CPU minutes, before / after | 7.45 / 5.30 | 8.02 / 5.05 | 7.03 / 5.41 |

| Input | Largest gap error before (ps) | Largest gap error after (ps) |
|---|---|---|
| 0.45 GHz | 6.3 | 4.4 |
| 0.85 GHz | 1.9 | 2.0 |
| 1.25 GHz | 2.3 | 2.1 |

The 16 ps run gives a retime margin of 193.2 ps.
