# Small-signal loop read at a kink of the tuning curve

model_small_signal_agreement read 7.51% at fast against 5% in the CI run of commit 8027c21, and 1.11 and 1.38% at typ and slow. The model's step fit gave 0.936 MHz and its own small-signal loop 0.871 MHz.

## Cause

The model's tuning curve is linear between its five measured points, so its slope jumps at each point. After the vtoi's offset was cut, the lock point at fast after the FRAC step (990 MHz, band 2) came to 0.6301 V, 0.1 mV above the measured point at 0.63 V, where the slope falls from 800.8 to 746.6 MHz/V. The step ran over the lower piece, and the small-signal loop took the upper piece's slope at its end. The pump's bend near zero lag was not the cause: with the swept charge replaced by a straight line through its points at 1 ns either side, the model's step fit stayed at 0.937 MHz and the small-signal loop fell to 0.853 MHz, 9.9% apart (scratch runs of the model on the lock-mode parameter file of that CI run).

## Fix

The lock bench's small-signal loop takes the ring's gain as the tuning curve's secant from the lock point before the step to the one after it, which is the slope that the step runs over. On the same parameter files it reads 2.07% at fast, and 1.11 and 1.38% at typ and slow as before, since there no measured point lies between the two lock points.
