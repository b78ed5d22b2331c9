# Model and settling run disagree on the FRAC step at the slow corner

model_agreement is 24.7% at slow against 20% (lock bench at slow, settling run on the schematic blocks, model on the bench's own block measurements), with the static phase offset printed apart as -157.6 ps. The settling run's step response, each 8-cycle mean after the step less its final value, reads 233, 575, 510, 307, 182, 132, 85, 62, 44, 15 and 1 ps, and the model's reads 354, 678, 577, 406, 265, 168, 105, 65, 40, 25 and 15 ps. The model starts higher, peaks about 100 ps higher and decays more slowly, with a tail of 9 to 15 ps still left after ten blocks where the settling run has settled.

## Investigation, no change to the model yet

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
