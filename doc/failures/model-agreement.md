# Model and settling run disagree on the FRAC step at the slow corner

model_agreement was 24.7% at slow against 20% in the whole sign-off run of commit bcc2110 (lock bench at slow, settling run on the schematic blocks, model on the bench's own block measurements), with the static phase offset printed apart as -157.6 ps. The settling run's step response, each 8-cycle mean after the step less its final value, reads 233, 575, 510, 307, 182, 132, 85, 62, 44, 15 and 1 ps, and the model's reads 354, 678, 577, 406, 265, 168, 105, 65, 40, 25 and 15 ps. The model starts higher, peaks about 100 ps higher and decays more slowly, with a tail of 9 to 15 ps still left after ten blocks where the settling run has settled.

## First investigation

The model's step was rerun offline against the saved settling record with one measured quantity changed at a time. This was done for diagnosis only. The changed values are not measurements and are not used in the model.

| Change | model_error_pct |
|---|---|
| none | 24.7 |
| pump current x 1.1 | 16.1 |
| pump current x 1.2 | 13.8 |
| pump current x 0.9 | 38.0 |
| divider delay of the probe run (582 ps) in place of the model bench's (884 ps) | 24.6 |
| filter R x 0.9 | 30.8 |
| filter R x 1.1 | 21.1 |
| FRAC step one reference cycle later | 28.1 |

The settling run acts as if its loop gain were 10 to 20% above the model's. The direct suspects point the other way. The ten-cycle run reads an effective pump current of 15.5 uA at code 24, and the model takes 19.6 uA there (the pump lines at vmid, scaled by the rail). The lock bench's chain gives 753 MHz/V at the operating vctrl (0.438 V), and the model's tuning piece gives 765 MHz/V. The divider delay has no effect. The first 8-cycle mean alone differs by 121 ps, close to one cycle of the step's phase ramp (127 ps), which no change of loop gain removes, so the timing of the step inside the first sequence period remains a suspect beside the pump's charge under pulsed operation at the 150 ps static offset.

The cause is not found yet, and no attempt at a fix has been made. typ (10.0%) was not rerun, and fast has no settling run.

## The step fell at different places in the reference period

The model's first reference edge comes one period (25 ns) after its start. The settling run's comes later, after the first divider period (the reset ratio at the nominal frequency plus the divider delay) and the 2 ns phase offset, at 26.66 ns at fast, 26.77 ns at typ and 26.95 ns at slow. Both stepped FRAC at 5 us of their own time, so the step fell 1.7 to 1.9 ns before a reference edge in the run and on a reference edge in the model, and each record was read from its first reference edge after 5 us. The model's reading therefore began one period later in its response than the run's, and its first 8-cycle mean carried one more period of the step's phase ramp. This is the 121 ps of the first mean at slow.

The lock bench now runs the model on the run's time less that difference (the run's first reference edge less one period), so the step falls at the same place in the reference period and in the modulator's sequence, and reads both records from the first reference edge after the step. The model is unchanged. Read cycle by cycle after this change, the model's phase errors at fast follow the run's through the step and differ by the static offset alone (about 280 ps).

| Corner | model_error_pct, step at 5 us in both | after the change | run |
|---|---|---|---|
| typ | 10.0 | 3.0 | lock bench at typ, commit 36d973f, then `lock_bench --measure` of commit f788121 |
| fast | 12.8 | 6.2 | lock bench at fast, commit 36d973f, then `lock_bench --measure` of commit f788121 |
| slow | 29.7 | 29.3 | lock bench at slow, commit 36d973f, then `lock_bench --measure` of commit f788121 |

## Slow still misses

At slow the alignment removes the first mean's extra period, but the model still peaks about 120 ps higher (672 against 555 ps) and keeps a tail of 10 to 16 ps after ten blocks where the run has settled. The run responds as if its pump current, or the product of pump current, Kv and filter resistance, were 20 to 30% above the model's. Offline with the new alignment, the model's pump current scaled by 1.1, 1.2, 1.3 and 1.4 gives 16.8, 7.3, 6.0 and 12.2%, and these scaled values are not used.

The slow figure also moves with the settling run's time points: with the model aligned, it is 23.8% against the settling run with the comb of commit 2087d4c, 29.3% with the longer comb of commit 36d973f and 23.8% with the longer comb and a 0.25 ns maximum step (copies of the slow deck, doc/failures/settle-edge-resolution.md). The charge step below makes the loop's phase at slow sensitive to which side of zero each period's error falls on, which is one explanation for this, not checked.

The quantities that the model is given agree with what the settling deck holds at slow. The pump at code 24, fed the bias's settled mean current (6.61 uA) and held at vctrl, gives 20.33 uA UP and 20.42 uA DN at the operating vctrl (0.438 V) and 20.32 and 20.46 uA at vmid, so the pump's output does not depend on vctrl (operating points on a copy of the model bench's pump deck). The model's tuning piece gives 765 MHz/V against 753 MHz/V of the deck's curve at 0.438 V, and the deck's rail line gives 0.782 V there against the model's 0.783 V. In the settling deck itself the bias delivers 6.17 to 6.24 uA into the pump's input across the step, against the 6.38 uA that the model takes there, and it is still rising from 4.14 uA at 1 us and 5.94 uA at 3 us.

The difference is in the charge that the PFD and pump deliver against the phase error. A copy of the slow settling deck was run to 6 us with the pump's output current and the bias's output current recorded, and the pump charge of each reference period (from 5 ns before to 20 ns after the reference edge) was fitted against that period's phase error over 3.5 to 5.9 us.

| Periods | Count | Slope (uA) | Charge at zero error (fC) | Phase errors (ps) |
|---|---|---|---|---|
| divider edge first | 21 | 19.99 | -7.95 | -544 to -46 |
| reference edge first | 75 | 18.20 | -0.03 | 34 to 1128 |
| all | 96 | 24.49 | -3.72 | -544 to 1128 |

On either side of zero the slope is the pump current that the model uses (19.6 uA), but the charge steps by about 8 fC where the order of the two edges changes, as if the DN pulse were 400 ps longer whenever the divider edge comes first. The modulator spreads the phase error across zero, so this step adds to the loop gain. Fitted across both sides the slope is 24.5 uA, 1.25 times the model's, which is the scale at which the offline model best matches the run, and the step also sets the static phase offset that the model misses. The model's PFD has equal UP and DN currents and an overlap only, so its charge is continuous at zero. Taking this step into the model needs a measurement of the charge against the phase error in the model bench, on both sides of zero, and the model is unchanged so far. The same fit on a copy of the typ settling deck gives 20.83 uA and -6.38 fC with the divider edge first (20 periods), 18.58 uA and -3.86 fC with the reference edge first (76 periods) and 20.63 uA across both, so the step there is about 2.5 fC and the fitted slope is the model's pump current at code 28 (about 20.6 uA at the operating rail), where the model agrees within 3.0%. Fast was not fitted.
