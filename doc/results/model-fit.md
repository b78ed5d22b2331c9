# Loop fit of the model against the settling run

The lock bench fits one loop to each FRAC step response, the settling run's and the model's, by `measure::fit_loop`: a third-order type-II loop with its zero and pole placed symmetrically about the unity-gain frequency, fitted in unity-gain frequency and phase margin to the per-cycle phase error after the step, with the modulator's eight-cycle pattern estimated from the record's last quarter and taken out, and the static offset solved as the fit's final value. The rows model_bandwidth_agreement (10%), model_phase_margin_agreement (3 deg) and model_offset_agreement (30 ps) compare the model's fit with the run's. All figures here are from the schematic.

## The settling runs of the last CI run, measured again

The settling and ten-cycle records of the CI run of commit 49c50d3 were measured again with `lock_bench --measure` on copies of the run folders, with the bench of commit eda43d6 (the model's blocks measured again in lock mode, the model rerun, the transistor runs not rerun). The circuits are the same in both commits.

| Corner | Run's fit: unity gain (MHz), phase margin (deg), offset (ps) | Model's fit | Unity-gain error (%) | Phase-margin error (deg) | Offset error (ps) | model_error_pct |
|---|---|---|---|---|---|---|
| typ | 0.9248, 55.77, 253.7 | 0.9303, 56.13, 238.8 | 0.59 | 0.36 | 14.8 | 0.8 |
| slow | 1.1001, 62.87, 156.5 | 1.0554, 61.12, 162.3 | 4.06 | 1.75 | 5.8 | 6.3 |
| fast | 0.9022, 51.51, 279.3 | 0.9277, 52.14, 264.8 | 2.83 | 0.64 | 14.5 | 4.0 |

With the pump swept only at 0, +-0.5, +-1, +-2 and +-3 ns of lag, the model's static offset at slow lay 43.6 ps from the run's, because the UP charge rises steeply within 0.2 ns of zero lag and the sweep did not resolve it. The sweep now adds +-0.125, +-0.25 and +-0.75 ns, which gives the figures above.

## A model with C2 doubled

tests/faults/model_c2_double.patch is a deliberate test bug: the lock bench's model runs with its C2 doubled while the settling run is unchanged. It was applied to a copy of commit eda43d6, and the patched bench measured the slow record above again (`lock_bench --measure`).

| Figure | Patched model | Row |
|---|---|---|
| model_pm_error_deg | 10.22 | 3, missed |
| model_bw_error_pct | 18.98 | 10, missed |
| model_offset_error_ps | 8.1 | 30 |
| model_error_pct | 25.6 | 20, missed |

The model's fit read 0.8913 MHz and 52.65 deg against the run's 1.1001 MHz and 62.87 deg, so a model whose phase margin is 10 deg off now fails the phase-margin row at slow. The patch is not part of CI, because it needs a rerun of the lock bench's model at a corner.

With the settling run's thinner comb, the patch (its context brought to the bench of commit 988cc84) was applied to a copy of that commit, and the patched bench measured the slow record of the CI run of commit 988cc84 again (`lock_bench --measure` on a copy of the run folder, the model's blocks measured again in lock mode, 3.3 CPU minutes).

| Figure | Patched model | Row |
|---|---|---|
| model_pm_error_deg | 8.13 | 3, missed |
| model_bw_error_pct | 14.29 | 10, missed |
| model_offset_error_ps | 19.2 | 30 |
| model_error_pct | 19.5 | 20 |

The model's fit read 0.8609 MHz and 55.31 deg against the run's 1.0045 MHz and 63.44 deg, so the phase-margin row still catches the doubled C2 at slow. model_agreement alone would have passed it.

## The CI run of commit de8c8ae

With the pump table regenerated from the swept charge (slow band 0 at code 23 where it was 24), the whole sign-off run of the CI run of commit de8c8ae read a unity-gain error of 1.27, 7.63 and 3.92%, a phase-margin error of 0.42, 3.14 and 1.04 deg and an offset error of 14.8, 6.2 and 13.1 ps at typ, slow and fast. At slow the run's fit read 1.0915 MHz and 63.36 deg and the model's 1.0082 MHz and 60.22 deg, so model_phase_margin_agreement misses at slow by 0.14 deg and stands pending. The cause has not been traced yet.

## The charge's jump after zero lag

The settling run was shortened to a step at 4 us and an end at 9 us, the lock bench's records at slow were made again (lock bench of the working tree before commit of this change, schematic), and the fits then read 0.9657 MHz, 62.71 deg and 135.0 ps for the run and 0.9814 MHz, 62.31 deg and 165.1 ps for the model: 1.62%, 0.40 deg and 30.0 ps, the offset at its limit. The same model with the step at 5 us had read 3.14 deg and 6.2 ps. Where the step falls in the modulator's pattern moves the static offset of both records (144 ps in the run's last 64 cycles with the step at 4 us, 158 ps with it at 5 us), and the model followed that move in the wrong direction.

A scratch sweep of the same deck at slow with lags every 62.5 ps near zero showed why. The charge per reference period (fC) against the divider's lag (ns) is:

| Lag | -0.125 | -0.0625 | 0 | 0.0625 | 0.125 | 0.1875 | 0.25 | 0.375 | 0.5 |
|---|---|---|---|---|---|---|---|---|---|
| Charge | -9.83 | -8.38 | -5.68 | 0.42 | 2.27 | 4.15 | 6.15 | 6.80 | 8.59 |

The charge jumps by 6.1 fC within 62.5 ps after zero lag, a slope near 100 uA against a DC current of 18.8 uA, and is nearly flat from 0.25 to 0.375 ns. On a 125 ps grid the model put the zero crossing at 0.09 ns, where the pump crosses at 0.058 ns. The comparison was measured again on the slow record with the parameter file's pump_charge line replaced (a scratch copy of the lock bench that reads the parameter file instead of measuring it again):

| Lags of the model's sweep | Unity-gain error (%) | Phase-margin error (deg) | Offset error (ps) | model_error_pct |
|---|---|---|---|---|
| 0, +-0.125, +-0.25, +-0.5, +-0.75, +-1, +-2, +-3 ns | 1.62 | 0.40 | 30.0 | 5.6 |
| the same with +-0.0625 ns | 0.29 | 0.27 | 15.8 | 3.7 |
| the same with +-0.0625, +-0.1875 and +-0.375 ns | 0.61 | 0.06 | 16.9 | 3.8 |

The sweep now adds +-0.0625 ns (16 lags, 52 reference periods with 4 at zero lag before them). The note doc/failures/model-pump-kink.md keeps the failure.
