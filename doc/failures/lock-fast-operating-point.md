# Lock deck without an operating point at the fast corner

At the fast corner the whole-loop deck found no operating point. Dynamic gmin, true gmin and source stepping all failed, the transient operating point then stopped with "timestep too small" and every node was left at NaN. The resistor and capacitor models were excluded by replacing every rppd and cap_cmim with an ideal element, and the modulator was excluded because the deck still failed with its codes from DC sources. The deck converged as soon as the counters were removed. The counters alone at -40 C failed gmin and source stepping with pclk low and converged at once with pclk high. While their clock is low the TSPC flops leave their outputs (c0b, c1b, c2b, tc) floating, and these nodes feed back through the count logic. At -40 C the leakage on them is too small to give Newton a usable Jacobian, while at typ source stepping still finishes with pout at 0.62 V. Adding v(xpll.pout) at vdd to the .ic line of the lock deck clocks the counters high and drives every flop output during the operating point, and the operating point then converges in dynamic gmin stepping at the typ, slow and fast corners. The hold was withdrawn after the whole 6 us runs. It starts the counters in another state, so the first divider edge and with it the starting phase error move. At typ the loop then had not settled when FRAC stepped at 3 us (an 8-cycle step of 351 ps before the step, settled at 2.53 us, locked = 0), where the same deck without the hold had settled at 2.00 us and locked. The fast corner therefore still has no operating point, and the fix belongs in the counters themselves (a keeper or static output stage on the flops), so that their DC state is defined without help from the bench.

Every TSPC flop of the counters and prescaler now has a keeper that holds its output while its clock is low (doc/failures/tspc-keeper-operating-point.md), and the buffer holds clk_pre and clk_ret low while pll_en is low. With the clock resting low the divider's operating point converges at every corner: the divider bench starts each transient from it, with pll_en low, and a scratch deck of the buffer, prescaler, counters and retime flop at fast, with the buffer disabled and the divider out of reset, converged in dynamic gmin stepping. A clock resting between the rails, or high, still leaves x and y of the prescaler flops undriven, and then the deck has no solution at fast. With the ring tap held low and pll_en high, the AC-coupled level shifter settles at its own trip point, which leaves clk_pre and pout between the rails, and a scratch deck of the prescaler and counters at fast failed with clk_pre held at 0.6 V (with the keepers and without them) and at 0.9 V (with them), while 0.3 V converged. The standby bench therefore holds the shifter's input at vdd as well as the tap, so that the clock rests low as it does just after pll_en rises, and the whole deck then converges at fast in dynamic gmin stepping. The lock deck holds only the tap and has not been rerun.

The two-run lock bench met the same failure at fast in its probe of the whole deck, which finds the first divider edge for the ten-cycle run. Its whole-deck runs (probe, ten-cycle run and the whole run of `make lock-full`) now hold v(xpll.pout) at vdd in the operating point, and the probe at fast converges in dynamic gmin stepping. The start state no longer matters there, because the probe measures the first divider edge from the same start and the ten-cycle run places its reference on that edge. The counters still need their own fix.
