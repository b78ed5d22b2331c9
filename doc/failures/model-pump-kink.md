# Model offset at slow from the pump's jump near zero lag

With the settling run shortened to a FRAC step at 4 us and an end at 9 us, the lock bench at slow read model_offset_agreement 30.0 ps against 30, and with the step at 5 us it had read model_phase_margin_agreement 3.14 deg against 3. The run's own offset moves by 14 ps with the step's place in the modulator's pattern, and the model moved 9 ps the other way.

## Cause

The pump's charge per reference period jumps by 6.1 fC within 62.5 ps after zero lag at slow (a slope near 100 uA against a DC current of 18.8 uA) and is nearly flat from 0.25 to 0.375 ns. The model's sweep had its closest lags at +-0.125 ns, so its linear interpolation put the zero crossing 32 ps late and spread the jump over 125 ps. In lock the modulator swings the phase by about a nanosecond each way around that crossing, so the offset and the mean gain both follow the shape of the jump.

## Fix

The sweep adds +-0.0625 ns. On the same slow record the unity-gain, phase-margin and offset errors fell to 0.29%, 0.27 deg and 15.8 ps (doc/results/model-fit.md). The sweep now runs 16 lags in 52 reference periods, where it ran 14 in 54, since it settles for 4 periods at zero lag instead of 12 (the bias starts settled, and the charge at zero lag holds within 0.02 fC from the second period on).
