# Standby current of the vtoi with its bias off

With pll_en low, the reference stopped and the codes held, the whole top draws 27.2 uA at typical in the standby bench, against a leakage budget of 820 nA. A scratch copy of the deck with an ammeter in each block's supply put 26.8 uA in the vtoi, 0.33 uA in the pump and under 30 nA in every other block. The buffer, prescaler, counters and retime flop together draw under 7 nA, with every divider node at a rail.

The vtoi has no enable of its own and is switched off only by the loss of ibias. Its PMOS bias node pb is then a diode-connected device with no current, and it settles 144 mV under vdd, so the tails and the clamp reference (xmpt, xmlim, xmb3) are not fully off. The clamp node d3 is driven by nothing but that reference and the off xmo3, and it settles at 0.27 V, which turns xmk fully on. The PMOS input pair, fed by its barely conducting tail, lifts dp to 0.8 V, so xmko pulls gp down while xmk pulls it up, and the two carry the 26.8 uA between them (gp 1.05 V, vctrl 33 mV). The same fight would appear in silicon, since every node in it is set by subthreshold currents of the same order.

The current runs from gp through the PMOS input pair. With vctrl near 0 V, xmpa conducts from gp, which is higher than its tail node tp, into tp, and xmpb conducts on into the diode xmkd. A scratch trial of three pll_en-gated devices, a PMOS from vdd to pb, a PMOS from vdd to gp and an NMOS holding d3 at vss, cut the tails but left that path, and the top then drew 33.5 uA at typical. A power-down of the vtoi must therefore break the path through the input pair itself, for example with a switch in series between xmpa and gp, and it needs pll_en as a port. It has not been designed yet. The 0.33 uA of the pump at typical is also above its share of the leakage budget and has not been traced. Neither block has been changed, so the standby_current row stays open.
