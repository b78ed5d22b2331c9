# DN current slow to settle after a code step

The pump bench holds DN on, with icpref from the bias and vctrl on a 1 nF kit capacitor, and steps the code from the lock code to 8, then to 127 and back to 8, 300 ns apart. Averaged over one reference period, the DN current took 270, 280 and 250 ns to stay within 1% of its final value after the step from 8 to 127 at typ, slow and fast, and 280, 290 and 250 ns after the step back, against 200 ns (signoff sim of the pump bench at commit e6cb7a6, schematic). In a scratch rerun of the typical deck that printed every window, the step from 8 to 127 overshot to about 222 uA, 2.3 times the final 94 uA, about 70 ns after the step, and then crept in. After the step from code 26 to 8 the current fell to 5.0 uA within 65 ns and then crept to 5.89 uA over the next 200 ns.

## Cause

Not traced. The DN reference loop has 51 to 64 deg of phase margin in the small-signal runs at codes 8, 28 and 127 at every corner, so the overshoot is a large-signal effect. The suspects are the two cascode bias diodes, each fed by a quarter copy of the mirror current and loaded by the gates of three or four wide cascodes. The follower can only pull ngate up, and its pull-down is a diode of a quarter of xnd that carries less current as ngate falls, so after a step to a low code ngate's 2 pF comes down along an exponential tail. With DN held, UP's current has only the dummy follower's tails to sink it, so the dummy node and the UP source also move at each step, which the loop does not see in lock.

## Fix

None yet. In a scratch transient with a 6 uA source for icpref at typ, the NMOS cascodes xndc and xnsc shortened from 192/2 um to 48/0.5 um, at the same W/L and with xnbd scaled alike, moved the overshoot later but left the tail at 1.5% of the final current 265 ns after the step from 8 to 127, where the present pump read 0.9%, so the cascode's source node is not the cause and the change was not kept. The rows pump_settle_up and pump_settle_down are pending.
