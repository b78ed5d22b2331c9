# Settling run started with the bias

The settling run of the lock bench starts the bias from its operating point at the same instant as the loop, with a 2 ns phase error and C1 at the 985 MHz voltage. The bias's unit current comes from a switched capacitor that is charged to a replica of the ring rail at the reference rate, so its operating point with the clock at rest is not its running state, and its outputs settle over several microseconds while the loop is already pulling in.

The replica loop was given a zero and a larger integrator (phase margin 21 to 56 degrees at fast) so that icpref no longer rings after the ramp, which met bias_supply_rejection at every corner. In the next whole sign-off run (commit 34a32fc, schematic) the settling run's four 16-cycle means just before the FRAC step spanned 22.37 ps at fast against the 20 ps of the lock decision, where the run of the earlier bias had spanned 8.77 ps, and 10.31 ps at typ against 2.62 ps. The span at the end of the run was 0.90 ps at fast and 0.01 ps at typ, every error stayed within the 2.5-period bound, and no cycle slipped. At fast the run's static phase offset, read in 0.4 us windows from the run's own record, fell from 318 ps at 2.8 us to 286 ps at 4.4 us, so the loop was still following the bias when the window was read. The new replica loop is slower from the operating point at typ and slow (icpref 4.4% low 5 us after pll_en at slow, against about 1.6% before).

In the chip the sequencer holds the loop open for 5 us of bias settling and the band search before cp_en rises, so the bias has run for about 9 us when the loop closes. The fix is to start the settling run from that state: the bias is run on its own with the reference for that time and its state carried into the settling run, or the run is lengthened by the bias's own start. It has not been made yet, and lock_corners stays open at fast.
