# Standby current of the vtoi with its bias off

With pll_en low, the reference stopped and the codes held, the whole top drew 25.5 uA at typical, 6.1 uA at slow and 22.2 uA at fast in the standby bench (schematic, commit 2087d4c), against a leakage budget of 820 nA. A scratch copy of the deck with an ammeter in each block's supply put 25.1 uA in the vtoi and 0.33 uA in the pump at typical, 2.9 uA and 2.6 uA at slow, and under 30 nA at typical in every other block.

The vtoi had no enable of its own and was switched off only by the loss of ibias. Its PMOS bias node pb was then a diode-connected device with no current, and it settled 144 mV under vdd, so the tails and the clamp reference (xmpt, xmlim, xmb3) were not fully off. The clamp node d3 was driven by nothing but that reference and the off xmo3, and it settled at 0.3 V, which turned xmk fully on. The PMOS input pair, fed by its barely conducting tail, lifted dp to 0.8 V, so xmko pulled gp down while xmk pulled it up, and the two carried the current between them (gp 1.05 V, vctrl 33 mV). The same fight would appear in silicon, since every node in it is set by subthreshold currents of the same order. The current ran from gp through the PMOS input pair. With vctrl near 0 V, xmpa conducted from gp into tp, and xmpb on into the diode xmkd. A scratch trial of pull-ups on pb and gp and a pull-down on d3 cut the tails but left that path, and the top then drew 33.5 uA at typical.

The pump's current was traced by reading each device's current in the scratch copy. At typical 0.31 uA of its 0.33 uA ran through xnbq and the cascode diode xpbd (2.3 uA at slow). With the bias off icpref sits at 2 mV, and the follower xnf, whose drain is at vdd, leaks into ngate against its single-unit sink xnfb, so ngate rose to 0.13 V and turned xnbq on.

Both blocks now take pll_en as their last port and make its complement with a minimum inverter. In the vtoi, PMOS switches hold pb and gp at vdd and an NMOS switch holds ibf at vss, which turns off every mirror, xm1, xm2 and xmk, and lets vcn fall so that xmcas sinks nothing from the ring. Each side of the PMOS pair reaches tp through its own PMOS series switch (xmssa and xmssb, 4 um by 0.13 um, body at tp, gate on pll_enb), and both open, so the pair no longer has a path from gp to xmkd. In the pump, a PMOS switch holds pgate at vdd and an NMOS switch holds ngate at vss. With pll_en high every switch but the two in the pair's sources has no gate drive and carries only its leakage. The source switches carry the pair's branch currents at 0.6 kohm each at the window bottom at typical (5.3 mV at 8.9 uA), a thirtieth of xmpa's 1/gm, and they match, so the pair stays balanced.

The first placement (commit 8c8c702), one switch between xmpa's drain and gp (8 um by 0.13 um, body at vdd), met the standby row but raised the supply bench's period jitter at typical from 4.26 to 4.42 ps. Its gate capacitance ties gp, which follows vdd through xcgp, to the quiet pll_enb, and its resistance depends on gp. In scratch copies of the supply deck with the vtoi edited, the same deck without that switch gave 4.26 ps, a matching second switch at xmpb's drain 4.32 ps, a 16 um switch with its body at gp 4.55 ps, a 2 um switch 4.30 ps, and the switches in the pair's sources 4.25 ps. In the sources the gate sees tp, which follows vctrl and not the supply.

| Figure | Bench | typ | slow | fast |
|---|---|---|---|---|
| standby current, before (nA) | standby | 25457 | 6111 | 22225 |
| standby current, after (nA) | standby | 44.2 | 637 | 25.9 |
| Kv spread over the window, before (%) | vtoi | 5.467 | 9.845 | 8.632 |
| Kv spread over the window, after (%) | vtoi | 5.490 | 9.272 | 8.621 |
| ictl at the window bottom, before / after (uA) | vtoi | 56.200 / 56.207 | 51.004 / 51.024 | 60.393 / 60.387 |
| ictl at the window top, before / after (uA) | vtoi | 91.555 / 91.555 | 77.467 / 77.464 | 104.92 / 104.92 |
| period jitter under supply ripple, before / after (ps) | supply | 4.260 / 4.254 | 5.885 / 5.895 | |

Before is commit 2087d4c and after is commit e163a5a, each bench run on its own on the schematic. The source switches lower the Kv spread at slow by 0.57 points. This was not traced further, and the slight degeneration they add to the pair is the likely cause. At typical the bias bench gave the same figures to the fourth digit (ripple 0.0426%), and the ring bench moved the slowest band's bottom from 0.41851 to 0.41854 GHz and each band's gain by 0.02%, with duty and clamp unchanged. The pump bench at slow gave 1.72% mismatch, 2.36 nA leakage and a 265 ps reset, the figures of the whole run at commit bcc2110. The noise of ictl at slow with vctrl at 0.44 V (.noise on a scratch copy of the vtoi deck, 10 kHz to 10 MHz) was 24.70 nA rms before and after, and 7.24 pA/rtHz at 1 MHz in both.

Start-up from pll_en is not slowed. In a scratch transient of the vtoi deck at typical with vctrl at 0.6 V and pll_en rising at 1 us through two kit inverters, ictl was 3.51% above its final value at 5 us and 1.50% at 6 us both before and after, because the bias's own settling sets the pace, and with pll_en low ictl fell from 4.9 nA to 1.3 nA.

Of the 637 nA left at slow, a scratch copy with an ammeter in each block (647 nA in all against the bench's 637 nA, so the ammeters move the operating point slightly) puts 332 nA in the pump, 117 nA in the bias, 102 nA in the ring, 34 nA in the counters, 33 nA in the vtoi and 30 nA in the rest, every device off. The pump's share is the leakage of its wide mirrors and follower at 125 C with their gates held off (xnf alone leaks 88 nA).

Once the power-down and the two-unit ring master were in the same netlist, the standby bench's transient operating point with pll_en high failed at fast (time step too small after gmin and source stepping), although each change alone had converged. A .nodeset of 0.8 V on the ring rail lets Newton find it. It forces no node, and the supply current it gives at fast (1131.7 uA) is the one the two-unit master alone gave.
