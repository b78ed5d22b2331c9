# Reference watchdog trips in lock

With dither on, the loop model reported lol about 1.5 us after lock at 985 MHz, although the loop never slipped. The run used the model's unit-test loop (tests/cases/model_unit.params), a cold start through the logic's search, and CTRL.dither set. Every phase error stayed within 1.06 ns of its reference edge, and every reference cycle held exactly one divider edge.

The watchdog on clk_div counts divider edges that see no change of ref_toggle, which flips on every ref_clk rising edge. In lock the divider edge lands within about a VCO period of that same rising edge, on either side of it, as the modulator moves the phase error. A divider edge after the reference edge samples the new toggle value and one before it samples the old one. Whenever the sign of the phase error changes from one cycle to the next, two consecutive divider edges see the same toggle value, so every sign change counts as an edge without a reference edge. The modulator's phase error changed sign on five consecutive cycles ending at 1.45 us, and lol rose at 1.525 us, after the two-flop synchroniser and the status register. With dither off at 985 MHz the longest run of sign changes is three, so the lock runs without dither did not show it, but other fractions and the dithered sequence reach five.

The same race stops in-band hops from completing. After a hop from 780 to 850 MHz in band 4 of the same loop (dither off, N = 21.25), the frequency that C1 sets was within 100 ppm by 4.6 us, but the watchdog tripped at 3.1 us and again every 0.4 to 1.5 us after it, read from the logic's internal watch_live and watchdog_seen in a Verilated copy with public signals. Each trip clears locked and restarts the lock detector, so lock never returned, busy stayed high and the next hop was refused. The model's evaluation counts such hops as not settled.

Silicon has the same race, with metastability added, because the divider edges sit on the reference's rising edge by design (the same cause as R2 for the lock detector's count).

The fix is in the logic: ref_toggle must change half a reference period away from the divider edges, on the falling edge of ref_clk, so that the clk_div domain samples a settled value in lock. The model reproduces the failure with the logic's own RTL, so the logic bench's lock cases with dither on will show it until the fix is in.

The logic now moves ref_toggle on the falling edge of ref_clk. With that logic the model shows no lol in the dithered lock at 985 MHz, in the unit-test loop or in the typical loop (tests/cases/model_typ.params), and the hop from 780 to 850 MHz locks at 4.1 us and holds, although the phase error still changes sign on five consecutive cycles in both dithered runs.
