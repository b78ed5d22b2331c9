# Standby bench: no operating point with pll_en high at fast

The standby bench also solved the whole top with pll_en high and the reference stopped, with the ring's tap and the level shifter's input held, to show where the stopped divider rests. Once the window comparator joined the top, that operating point was no longer found at fast (-40 C, 1.26 V): gmin stepping, true gmin stepping and source stepping all failed. The same deck without the comparator still solved. Starting guesses for the rail and vctrl, every comparator node held at the value of the comparator's own bench, a larger rshunt, and more gmin and source steps did not help. The deck with pll_en low, which gives the standby_current row, solves at every corner.

Cause: the stopped states of the TSPC flops and the level shifter are not defined in the circuit (open item tspc_clock_high), and the deck was already on the edge of convergence at fast. Fix: the run with pll_en high is left out of the standby bench until those stopped states are defined; the open item says so.
