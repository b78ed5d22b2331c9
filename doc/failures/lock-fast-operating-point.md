# Lock deck without an operating point at the fast corner

At the fast corner the whole-loop deck found no operating point. Dynamic gmin, true gmin and source stepping all failed, the transient operating point then stopped with "timestep too small" and every node was left at NaN. The resistor and capacitor models were excluded by replacing every rppd and cap_cmim with an ideal element, and the modulator was excluded because the deck still failed with its codes from DC sources. The deck converged as soon as the counters were removed. The counters alone at -40 C failed gmin and source stepping with pclk low and converged at once with pclk high. While their clock is low the TSPC flops leave their outputs (c0b, c1b, c2b, tc) floating, and these nodes feed back through the count logic. At -40 C the leakage on them is too small to give Newton a usable Jacobian, while at typ source stepping still finishes with pout at 0.62 V. The lock bench now adds v(xpll.pout) at vdd to the .ic line of the lock deck, so the counters are clocked high and every flop output is driven during the operating point. The hold is released at time zero and the circuits are unchanged, and the operating point then converges in dynamic gmin stepping at the typ, slow and fast corners.
