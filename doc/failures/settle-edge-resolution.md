# Settling run divider edges between time points

The first settling run made the divider edge from a behavioural expression of the integrated ring phase, with nothing to place a time point on it. ngspice stepped across the 30 ps edge in 60 to 100 ps steps, and the clk_div crossing landed up to 150 ps from the instant the phase crossed its count end. The truncation-error control never rejected those steps: the PFD input and its 20 fF wire load sit far below chgtol, and a watch capacitor driven with a bump or a V-shape of the phase was stepped over just the same in a test deck.

XSPICE d_osc was tried in place of the integrator, since its events are breakpoints. Driven by a 3 MHz, 6 MHz-peak frequency modulation it placed its edges up to 25 ps from the exact integral of its own input, and after a frequency step its edges stayed offset by the step times a nanosecond or more, whatever the maximum time step. Its phase is therefore not good to a picosecond and it is not used.

The settling run now keeps the phase in a capacitor integrator (trapezoidal, the deviation from the nominal phase only, a few cycles at most) and forces time points with a PWL comb whose corners are breakpoints, every 100 ps from 1.6 ns before to 2.0 ns after each reference edge, and from 3.5 ns before to 3.0 ns after for the first 1.5 us while the initial phase error is pulled in. ngspice restarts with a small step after each corner, so the comb costs about four time points a corner. In 1 us trials at typ the delay from the phase crossing to the clk_div crossing was 2.5 +- 0.1 ps with corners every 50 ps and 2.4 to 3.0 ps with corners every 100 ps, for every edge inside a window, which is the RC of the 100 ohm source, and 38 to 132 ps for edges outside a window. The two trials' divider edges differed by up to 4 ps over the microsecond. The bench prints the spread of that delay over the judged cycles as settle_edge_spread_ps and fails the settling run if it reaches 2 ps. In the first whole settling run at typ, with corners every 100 ps, it was 1.64 ps.

Two PWL combs with corners a rounding error apart stopped the run with a time step too small, so there is one comb.
