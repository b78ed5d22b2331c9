# Held pump current wanders from cycle to cycle

## Symptom

The model bench first read the pump's currents from one transient at the typical corner: the bias supplying icpref from its switched capacitor, vctrl held at vmid, the ring rail at the 985 MHz level, 7 us of settling at code 32 with UP held, then each code from 8 to 127 with UP and then DN held for 12 reference cycles. Averaged over each reference cycle, the output current did not settle. With DN held at code 32 it alternated between about 19 and 26 uA, at code 64 between 38 and 57 uA, and with UP held at code 127 it fell from 122 to 93 uA over the 12 cycles after the step from code 8. At code 32 with UP held from the start, before any code step, the same deck's output moved by less than 0.2% a cycle once the bias had settled. The leakage read in the same run, with cp_en low, moved between -7 and 424 nA from cycle to cycle, far above the pump bench's 0.017 nA.

## Cause

Not traced. The wander follows code steps and DN states, so the first suspects are the dummy branch's OTA, which holds the dummy at vctrl, and the cascode bias diodes fed by a quarter copy of the DAC current, which must move with the code. In the loop the pump conducts only for the reset overlap and the phase error each cycle, so a held command is not the loop's own condition, but a slow or ringing settling after a code change would also show after a pump code change in a hop.

## Fix

The bench now settles the bias in one transient (280 reference cycles at code 32 with UP held), takes the bias's mean output into the pump over the last four cycles, and reads the pump's currents and leakage as operating points with that current into the pump's input. At typical the settled bias output moved by less than 0.5% over its last eight cycles. The pump's settling after a code step is not yet covered by any bench.
