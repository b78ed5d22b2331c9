# Pump mirrors fail the mismatch samples

The pump's UP/DN mismatch had been read only on the nominal devices, 1.17% at typical. The pump_mismatch deck, which reads the DC UP and DN currents at codes 10, 40 and 127 with the output at 0.35 V and at vdd - 0.35 V, was run with 30 mismatch samples at typical. The worst sample read 5.07% (sample 28), and 6 of the 30 exceeded 3%, with a mean of 1.99% and a sigma of 0.99% (signoff sim of the pump_mismatch bench at typ with 30 samples, commit e6cb7a6 plus the new deck, schematic). The previous pump in the same deck and samples read 3.65% at worst, with 5 of 30 over 3% and a sigma of 0.80% (scratch runs). Its devices draw other random values in the same sample, because the instance list changed, so the two sets agree within their spread.

## Cause

In the worst sample the mismatch is about 4% at every code, so it comes from the mirrors and not from the switches or the DAC. UP and DN differ by four mirror devices (xps and xpm against xpd, and xnsk against xnd), each about 96 um2 and run near weak inversion so that the mirror drop at 95 uA fits under the 0.35 V window floor. At a gm/ID near 20 a threshold spread of a few tenths of a mV per device is about 0.8% of current each.

## Fix

None yet. Quadrupling the area of those devices at the same W/L would halve the spread but also quadruple the gate capacitance on pgate and ngate, which sets the reference loop's second pole and the settling after a code step, so it must be done together with those. The row pump_mismatch is pending.
