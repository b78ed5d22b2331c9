# TSPC keepers and the operating point

The first keepers on the TSPC flop outputs were plain weak inverters fed back from a minimum sense inverter, 0.15/2 um, active whatever the clock. With them the prescaler bench found no operating point at typical, and neither did the ring bench: dynamic gmin, true gmin and source stepping all failed at the start of the transient, and every node was left at NaN. Without the keepers both decks converged in dynamic gmin stepping. A 0.15/1 um keeper let the prescaler bench converge at every corner, but the ring bench still failed.

In the ring bench clk_pre rests high at the operating point (1.18 V at typical) and the prescaler is out of reset. With the clock high a TSPC flop drives qb from y, but x and y themselves can float: x when its input is low, y when x is low. A keeper that holds qb regardless then closes a latch around a stage whose input is undefined, and the solver cannot settle it. The keeper is therefore active only while the clock is low, which is when the output stage leaves qb floating. Its pull-up runs through a device gated by clk, and its pull-down runs through the output stage's own y device, which is on exactly while y is precharged. With the clock high the flop behaves as before the change, and at every edge the keeper is either off or pulls the way the output stage drives, so it never fights a transition. With this keeper the ring bench converged in dynamic gmin stepping at typical, and the prescaler bench converged at typical, slow and fast (through source stepping at typical and slow) in scratch operating points.

The failed runs also showed a fault in the prescaler bench's check. With no transient, the edge count kept no value, no step was marked wrong, and the bench printed 4.0 GHz for a run that had simulated nothing. The edge count is now cleared before each step, so a step whose run fails counts as failing, and the check is run on known waveforms by tests/deck_check.sh (cases in tests/cases/prescaler_check), including one with no pout node.
