# Model step fit moving with the step's placement at slow

The lock bench now fits the model's FRAC step at each of the 16 placements in the modulator's sequence and prints the spread of each fitted figure. The figures below come from two sources. The first is the records of the CI run of commit 509a9e7 measured again with this bench (`lock_bench --measure` on a scratch copy of the run folders, the model on the parameter file that the run's own block measurements wrote). The second is the lock bench with the fine pump sweep (commit 4cba93b, schematic blocks, one corner a run).

| Figure | Row | typ, CI records | slow, CI records | fast, CI records | typ, fine sweep | slow, fine sweep | fast, fine sweep |
|---|---|---|---|---|---|---|---|
| model_spread_unity_pct | 10 | 2.14 | 4.58 | 2.39 | 2.10 | 6.77 | 2.37 |
| model_spread_pm_deg | 3 | 2.40 | 4.32 | 2.41 | 2.38 | 4.15 | 2.41 |
| model_spread_offset_ps | 30 | 7.8 | 24.7 | 9.4 | 7.0 | 44.0 | 8.7 |
| model_small_signal_error_pct | 5 | 1.91 | 12.96 | 1.46 | 1.76 | 14.17 | 1.65 |

At slow the phase-margin spread and the small-signal comparison are over their rows in both, and with the fine sweep the offset spread is over its row as well. The step fit at slow reads 0.937 and 0.923 MHz, where the model's own sampled loop crosses at 1.077 and 1.076 MHz.

## Cause

At slow the pump's charge jumps by about 5 fC between zero lag and 20 ps (doc/failures/model-pump-charge.md), so the loop is not linear about its lock point. The fitted static offset after the step reads 151 to 161 ps at most placements and 173 to 176 ps at every fourth one (one, five, nine and thirteen periods after the run's own), so the loop settles into different states on the bent curve depending on where the step falls in the sequence. No fit of a linear loop can follow that. The step swings the phase by about 1.3 ns, so the fit also reads the pump's mean slope over that swing rather than its slope at lock.

## Attempts

1. A longer record after the step, in the model only. With 10 us and 20 us after the step in place of 5 us, the phase-margin spread at slow read 4.07 and 3.99 deg, the unity-gain spread 4.44 and 4.42%, and the offset spread 23.3 and 23.0 ps. The window is not the cause, so the bench keeps 5 us.
2. The same records with the model's pump_charge line removed, so that the model's pump gives its DC currents, a linear curve. The spreads then read 1.50, 1.51 and 1.69 deg, 1.94, 2.01 and 2.20%, and 3.5, 4.1 and 2.9 ps at typ, slow and fast, and model_small_signal_error_pct 3.39, 1.57 and 4.97%. This is a model evaluation of a linear pump, not a circuit.

## Fix

Not made in the bench. The rows are expected to hold once the pump is linear (R48 in the design review). Note that the small-signal row read 4.97% at fast even with the linear model pump, because the fit's loop places the zero and the pole symmetrically about the crossover and the filter does not. That row has little margin at fast.
