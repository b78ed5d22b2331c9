# DN current slow to settle after a code step

The pump bench holds DN on, with icpref from the bias and vctrl on a 1 nF kit capacitor, and steps the code from the lock code to 8, then to 127 and back to 8, 300 ns apart. Averaged over one reference period, the DN current took 270, 280 and 250 ns to stay within 1% of its final value after the step from 8 to 127 at typ, slow and fast, and 280, 290 and 250 ns after the step back, against 200 ns (signoff sim of the pump bench at commit e6cb7a6, schematic). In a scratch rerun of the typical deck that printed every window, the step from 8 to 127 overshot to about 222 uA, 2.3 times the final 94 uA, about 70 ns after the step, and then crept in. After the step from code 26 to 8 the current fell to 5.0 uA within 65 ns and then crept to 5.89 uA over the next 200 ns.

## Cause

Not traced. The DN reference loop has 51 to 64 deg of phase margin in the small-signal runs at codes 8, 28 and 127 at every corner, so the overshoot is a large-signal effect. The suspects are the two cascode bias diodes, each fed by a quarter copy of the mirror current and loaded by the gates of three or four wide cascodes. The follower can only pull ngate up, and its pull-down is a diode of a quarter of xnd that carries less current as ngate falls, so after a step to a low code ngate's 2 pF comes down along an exponential tail. With DN held, UP's current has only the dummy follower's tails to sink it, so the dummy node and the UP source also move at each step, which the loop does not see in lock.

## Fix

The units of a DAC bit that is off are now steered to vdd through a copy of that bit's switch, driven by an inverter of the bit, so every unit stays saturated and a code step moves no gate charge onto icpref. Switched off at the drain, the units fell out of saturation, and their gate charge kicked icpref by 33 mV at the step from 8 to 127. The step from 8 to 127 then settled in 195 ns at typ against 270 ns before, and meets its row, while the step back took 250 ns against 280 ns and still misses. The other rows held (signoff sim of the pump bench at typ, schematic, commit 58c1379 with the steering, which is the commit that adds it).

| Row | typ |
|---|---|
| pump_zero_lag_charge | 0.165 fC |
| pump_slope | 4.60% |
| pump_gate_swing | 102.7% |
| pump_gate_hold | 175 ps |
| pump_loop_margin | 54.5 deg (64.0, 58.2 and 54.5 deg at codes 8, 28 and 127) |
| pump_settle_up | 195 ns |
| pump_settle_down | 250 ns |
| pfd_reset_low and pfd_reset_high | 214.7 ps |

Earlier, in a scratch transient with a 6 uA source for icpref at typ, the NMOS cascodes xndc and xnsc shortened from 192/2 um to 48/0.5 um, at the same W/L and with xnbd scaled alike, moved the overshoot later but left the tail at 1.5% of the final current 265 ns after the step from 8 to 127, where the pump of that time read 0.9%, so the cascode's source node is not the cause and the change was not kept. The row pump_settle_down is pending.
