# Settling run started with the bias

The settling run of the lock bench starts the bias from its operating point at the same instant as the loop, with a 2 ns phase error and C1 at the 985 MHz voltage. The bias's unit current comes from a switched capacitor that is charged to a replica of the ring rail at the reference rate, so its operating point with the clock at rest is not its running state, and its outputs settle over several microseconds while the loop is already pulling in.

The replica loop was given a zero and a larger integrator (phase margin 21 to 56 degrees at fast) so that icpref no longer rings after the ramp, which met bias_supply_rejection at every corner. In the next whole sign-off run (commit 34a32fc, schematic) the settling run's four 16-cycle means just before the FRAC step spanned 22.37 ps at fast against the 20 ps of the lock decision, where the run of the earlier bias had spanned 8.77 ps, and 10.31 ps at typ against 2.62 ps. The span at the end of the run was 0.90 ps at fast and 0.01 ps at typ, every error stayed within the 2.5-period bound, and no cycle slipped. At fast the run's static phase offset, read in 0.4 us windows from the run's own record, fell from 318 ps at 2.8 us to 286 ps at 4.4 us, so the loop was still following the bias when the window was read. The new replica loop is slower from the operating point at typ and slow (icpref 4.4% low 5 us after pll_en at slow, against about 1.6% before).

In the chip the sequencer holds the loop open for 5 us of bias settling and the band search before cp_en rises, so the bias has run for about 9 us when the loop closes. A scratch run of the bias and pump alone at fast, started from the operating point with the reference running, showed icpref at 4.135 uA at the start and 5.025 uA from about 6 us on (within 0.1% at 6.3 us), a rise of 21%.

The lock bench now runs the bias and the pump for 9 us with the reference running, cp_en high, the pump idle at its code and vctrl held at the searched voltage (bias_start.sp), checks that icpref moves less than 0.1% over its last 18 reference periods, and carries the voltage of every node of the bias and the pump, read from the run's ascii raw file, into the settling, ten-cycle and whole runs as initial conditions. In scratch runs of the lock bench at commit 2b7070f (schematic), icpref reached 5.62, 6.36 and 5.02 uA at typ, slow and fast, and every corner locked: the four 16-cycle means before the step spanned 0.22, 2.60 and 0.84 ps at typ, slow and fast, against 10.31, 2.61 and 22.37 ps before. The bias start adds about 1.4 CPU minutes a corner.

Starting the bias in its running state raised the pump's current in the ten-cycle run by 20 to 40%, which uncovered two faults that the low starting bias had hidden: the ten-cycle run's expected charge used the nominal 0.75 uA unit (the charge share at slow rose from 1.01 to 1.59, over its 1.5 bound), and the model's pump gave its DC current where the transistor pump's charge near zero lag is steeper (model_error_pct at slow rose from 10.8 to 24.9%). Both are described in doc/failures/ten-cycle-pump-current.md and doc/failures/model-pump-charge.md.
