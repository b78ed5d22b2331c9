# Static phase offset in lock over 50 ps

The lock bench prints the settling run's static phase offset, its mean phase error over the four sequence periods before the FRAC step less the modulator's own phase, as the row static_phase_offset (within +-50 ps). In the lock bench at commit 4cba93b (schematic blocks, one corner a run) it read 256.1, 154.8 and 302.1 ps at typ, slow and fast, the same as the settle_offset_ps that the CI run of commit 509a9e7 printed, because the window holds whole periods of the sequence.

## Cause

The pump's UP switch never completes its swing at zero lag, so UP delivers almost no charge there and DN about 5.5 fC a cycle (R48 in the design review). The loop balances that charge by sitting 150 to 300 ps behind zero lag.

## Fix

Not made here. The pump and phase detector are being made linear. The row needs no change of the bench once the net charge at zero lag falls under 0.5 fC.
