# Settling run divider edges between time points

The first settling run made the divider edge from a behavioural expression of the integrated ring phase, with nothing to place a time point on it. ngspice stepped across the 30 ps edge in 60 to 100 ps steps, and the clk_div crossing landed up to 150 ps from the instant the phase crossed its count end. The truncation-error control never rejected those steps: the PFD input and its 20 fF wire load sit far below chgtol, and a watch capacitor driven with a bump or a V-shape of the phase was stepped over just the same in a test deck.

XSPICE d_osc was tried in place of the integrator, since its events are breakpoints. Driven by a 3 MHz, 6 MHz-peak frequency modulation it placed its edges up to 25 ps from the exact integral of its own input, and after a frequency step its edges stayed offset by the step times a nanosecond or more, whatever the maximum time step. Its phase is therefore not good to a picosecond and it is not used.

The settling run keeps the phase in a capacitor integrator (trapezoidal, the deviation from the nominal phase only, a few cycles at most) and forces time points with a PWL comb whose corners are breakpoints. ngspice restarts with a small step after each corner, so the comb costs about four time points a corner. In 1 us trials at typ the delay from the phase crossing to the clk_div crossing was 2.5 +- 0.1 ps with corners every 50 ps and 2.4 to 3.0 ps with corners every 100 ps, for every edge inside a window, which is the RC of the 100 ohm source, and 38 to 132 ps for edges outside a window. Two trials' divider edges differed by up to 4 ps over the microsecond.

A whole run at typ with corners every 100 ps from 0.4 ns before to 1.3 ns after each reference edge then showed a spread of 5.7 ps: in lock the earliest divider edge of the modulator's sequence falls 0.33 ns before the reference edge, and after the corner at 0.4 ns ngspice took one 86 ps step across it. Corners a rounding error apart in two combs stopped a run with a time step too small, so there is one comb. It now has corners every 50 ps from 0.8 ns before to 1.3 ns after each reference edge, every 200 ps on the flanks out to 1.4 ns before and 2.1 ns after, and over 3.4 ns before to 3.0 ns after for the first 1.5 us while the initial phase error is pulled in. The bench prints the spread of the delay over the judged cycles as settle_edge_spread_ps and fails the settling run if it reaches 2 ps.

At fast one settling run stopped at 858 ns with a time step too small of 2.5e-21 s, where the XSPICE delay that ends the divider's hold fell a rounding error after an analog time point. An analog hold timer in place of the XSPICE delays made Icarus report time reversals instead. The bench therefore repeats a settling run that stops on a time step too small once, with the hold moved from 5 to 5.37 ns, which moves every event that the hold makes.

Two more trials were made at fast on a copy of the settling deck of a whole sign-off run, outside the bench. ngspice named cp_en as the troubled node, so a 10 fF wire load was put on it, and the run then stopped at 2.31 us instead of 1.38 us, again with a time step of 2.5e-21 s. With 10 ps instead of 1 ps on the hold's inverter and AND gate as well, it stopped at 1.31 us. Neither change is in the bench, and the settling run at fast has no figure yet.

A further lock bench run at fast (commit 2087d4c) stopped in both settling runs, with the hold at 5 ns and at 5.37 ns, the second at 1.38263 us with a time step of 2.5e-21 s, again naming cp_en. The chain, band search (band 3 at 0.66511 V, Kv 681 MHz/V, pump code 37) and probe (divider delay 291.4 ps) ran as before. The time step is the least step (1e-11 of the 2 ns maximum step) cut once by 8 after a failed Newton iteration. In an XSPICE build of ngspice the minimum breakpoint spacing defaults to 10 times the least step (2e-19 s here), not to 5e-5 of the maximum step as first read from the source.

## Trials on the settling decks of that run

The settling decks of that run were copied and run at fast outside the bench, each to its stop or to 10 us.

| Change to the copied deck | Hold | Result |
|---|---|---|
| none (the bench's own second run) | 5.37 ns | stopped at 1.38263 us, time step 2.5e-21 s, node cp_en |
| `.options minbreak=1e-13` | 5 ns | stopped at 2.80755 us, time step 2.5e-21 s, cause unrecorded |
| hold made by the d_cosim output delay (5.392 ns) in place of the XSPICE delays, the hold's dac_bridge removed, the divider output from the phase alone | 5.392 ns | stopped at 0.508 us, time step 2.5e-21 s, node cp_en |
| comb's late flank extended to 7.0 ns after each reference edge | 5.37 ns | ran to 10 us, locked, edge spread 0.519 ps |
| comb's late flank extended to 7.0 ns after each reference edge | 5 ns | ran to 10 us, locked, edge spread 0.523 ps |

In each of the three stops the last accepted time point is exactly the XSPICE event that starts a dac_bridge ramp (the end of the hold, and in the third trial the count end moving), computed from the clk_div crossing in the saved record. That time point was reached by a step of 1.47 to 1.92 ns in the gap between two comb windows, and ngspice stopped on the step after it. Most ends of the hold are reached by long steps without trouble (77 of the 112 in the minbreak trial came after a step longer than 0.5 ns), so the stop is rare, and why the step after such an event fails is not traced (ngspice here has no step trace). Inside the comb the step before an event is at most 200 ps, and no stop has been seen there.

## Fix

The comb's late flank now runs every 200 ps past the end of the hold that follows the latest divider edge of its window: the window's latest edge (1.3 ns after the reference edge in lock, 3.0 ns in the wide windows of the first 1.5 us), plus the 300 ps delay of the clock bridge, plus the hold, plus 0.1 ns. With the 5 ns hold it ends 6.7 ns after each reference edge. Every end of the hold in the judged windows is therefore reached from a time point at most 200 ps before it. The repeat with the 5.37 ns hold is kept.

## Runs with the fix

The lock bench was run at each corner at commit 36d973f. At fast the settling run ran to 10 us on its first attempt, and the bench locked there for the first time. The same deck with the comb of the earlier commit was run by hand at typ and at slow to give the figures before.

| Figure | fast | typ, before | typ | slow, before | slow |
|---|---|---|---|---|---|
| 16-cycle span before the step / at the end (ps) | 9.66 / 0.21 | 2.49 / 0.70 | 2.62 / 0.06 | 4.22 / 2.36 | 1.62 / 0.77 |
| static phase offset (ps) | 286.2 | 256.1 | 256.1 | 147.6 | 148.4 |
| settle_edge_spread_ps | 0.526 | 0.308 | 0.299 | 0.168 | 0.151 |
| time points of the settling run | 169395 | 121117 | 160657 | 120556 | 159749 |
| settling run, CPU minutes | 10.19 | 8.9 | 9.69 | 9.0 | 10.16 |
| ten-cycle run: wrong counts, charge share | 0, 0.776 | | 0, 0.823 | | 0, 1.007 |
| locked | 1 | 1 | 1 | 1 | 1 |

The before figures at typ and slow match those of the whole sign-off run, and their CPU minutes are that run's. At typ the divider edges of the two runs differ by at most 2.9 ps (0.6 ps rms). At slow they differ by up to 56 ps (13.7 ps rms), and the 8-cycle means of the step response by up to 49 ps, although each run places its edges within 0.17 ps of its own behavioural phase. The loop's phase itself therefore depends on the time points at slow. A third run of the slow deck, with the new comb and a 0.25 ns maximum step (177177 time points), differs from each of the two by up to 54 to 56 ps (10 ps rms) in its divider edges, and its step-response means follow those of the earlier comb (227, 578, 511 and 307 ps for the first four, against 233, 575, 510 and 307 with the earlier comb and 232, 555, 461 and 290 with the new one). Neither comb is nearer the denser run in its edges, so the spread is the run's own sensitivity at slow and not a loss of resolution from the comb. It locks in all three (spans 1.93 / 4.28 ps, offset 148.1 ps, edge spread 0.177 ps in the denser run).

## Later comb

The comb was later thinned to bring CI within its CPU budget: a 70 ps core in lock, 200 ps corners on to 2.3 ns after each reference edge, where the step's response puts late divider edges, 400 ps corners only where the hold ends, and 200 ps corners throughout while the initial error is pulled in. The trials and their figures are in doc/failures/ci-cpu-budget.md.
