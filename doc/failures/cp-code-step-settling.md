# DN current slow to settle after a code step

The pump bench holds DN on, with icpref from the bias and vctrl on a 1 nF kit capacitor, and steps the code from the lock code to 8, then to 127 and back to 8, 300 ns apart. Averaged over one reference period, the DN current took 270, 280 and 250 ns to stay within 1% of its final value after the step from 8 to 127 at typ, slow and fast, and 280, 290 and 250 ns after the step back, against 200 ns (signoff sim of the pump bench at commit e6cb7a6, schematic). In a scratch rerun of the typical deck that printed every window, the step from 8 to 127 overshot to about 222 uA, 2.3 times the final 94 uA, about 70 ns after the step, and then crept in. After the step from code 26 to 8 the current fell to 5.0 uA within 65 ns and then crept to 5.89 uA over the next 200 ns.

## Cause

The DN reference loop has 51 to 64 deg of phase margin in the small-signal runs at codes 8, 28 and 127 at every corner, so the slow tails are large-signal effects. They were traced in a scratch transient of the pump alone, with icpref from a 6 uA source, DN held and the output at 0.49 V, which read 200 and 235 ns for the two steps at typ against 195 and 250 ns in the bench (schematic, commit 9d941b2).

After the step from 127 to 8, pgate rises within about 20 ns and xpm's copy falls to the new current at once, while xnd still sinks the old one. nref falls by 0.4 V and turns the follower off. The follower can only pull ngate up, and its pull-down is xnfd, a diode of a quarter of xnd that carries less current as ngate falls, so ngate came down along an exponential tail and then undershot. The DN current fell to 2.7 uA about 80 ns after the step against a final 6.26 uA.

The two cascode bias diodes add a slower tail. Each is fed by a quarter copy of the code current, so at code 8 pcas and ncas are driven by 1.5 uA and take over 100 ns to follow the step (pcas rose from 0.55 to 0.79 V at typ). As they move, the cascode source nodes follow them and draw charge from the mirror drains, which the DN current carries until they stop.

The larger mirror devices of cp-mirror-mismatch.md made both worse. With the NMOS and PMOS mirrors at four times their area and no other change, the scratch transient read only 2.05 uA at code 8, with the current still creeping 300 ns after the step.

## Fix

The following changes, made together with the larger mirrors, settle both steps at every corner:

- A fixed 24 uA sink (xnfs, 32 units of icpref) is placed under the follower, so ngate falls at a rate that does not depend on the code.
- Each cascode bias diode takes a fixed 3 uA floor (xnbf for pcas, xpbf for ncas), so at code 8 pcas and ncas follow a step at about three times their former rate.
- A 3 kohm rppd resistor (xrnref) is placed in series with xcnref. It puts a zero near the 40 MHz crossover at code 127, where the mirrors at four times their area with the sink had left the loop 27.2, 35.1 and 20.9 deg at typ, slow and fast (signoff sim of the pump bench, schematic, on an uncommitted variant).
- The NMOS cascodes xndc and xnsc are 165/1.7 um instead of 192/2 um, at the same W/L, which takes part of their gate and source capacitance off the loop. Shorter cascodes move the zero-lag charge at fast further from zero.

Every pump row holds at each corner (signoff sim of the pump bench, schematic, commit e1a124b):

| Row | typ | slow | fast |
|---|---|---|---|
| pump_zero_lag_charge | 0.082 fC | 0.325 fC | -0.454 fC |
| pump_slope | 4.87% | 5.18% | 0.81% |
| pump_gate_swing | 102.7% | 102.6% | 102.8% |
| pump_gate_hold | 175 ps | 225 ps | 140 ps |
| pump_loop_margin | 57.2 deg | 61.2 deg | 52.2 deg |
| pump_settle_up | 170 ns | 170 ns | 155 ns |
| pump_settle_down | 160 ns | 190 ns | 145 ns |
| pfd_reset_low and pfd_reset_high | 214.7 ps | 281.7 ps | 171.2 ps |

The loop margins at codes 8, 28 and 127 are 69.4, 57.2 and 62.5 deg at typ, 74.1, 61.2 and 66.7 deg at slow, and 63.7, 52.2 and 56.5 deg at fast. The standby current reads 770 nA at slow against 820 nA (signoff sim of the standby bench, schematic, commit e1a124b).

The earlier commits of this change read as follows for the two steps, in the same bench:

| Commit | typ | slow | fast | Note |
|---|---|---|---|---|
| fc7559c | 95 and 135 ns | 190 and 175 ns | 85 and 115 ns | PMOS mirror at twice its area, 136/1.4 um cascodes, zero-lag charge -0.488 fC at fast |
| f500ae9 | 110 and 165 ns | 185 and 190 ns | 95 and 150 ns | PMOS mirror at three times its area, zero-lag charge -0.490 fC at fast, standby current 849 nA at slow |
| e1a124b | 170 and 160 ns | 170 and 190 ns | 155 and 145 ns | xnbq back at 12/2 um, 165/1.7 um cascodes |

With xnbq back at 12/2 um, pcas sits higher at code 127, and the step up takes longer at typ and fast while the loop gains 2 to 4 deg.

Before this, at commit 9d941b2, the rows read as follows (signoff sim of the pump bench, schematic):

| Row | typ | slow | fast |
|---|---|---|---|
| pump_zero_lag_charge | 0.162 fC | 0.381 fC | -0.449 fC |
| pump_loop_margin | 54.5 deg | 55.1 deg | 51.6 deg |
| pump_settle_up | 195 ns | 240 ns | 155 ns |
| pump_settle_down | 250 ns | 280 ns | 205 ns |

The DAC steering of d1885ab, which sends the units of a DAC bit that is off to vdd so that a code step moves no gate charge onto icpref, remains. Before it, the step from 8 to 127 took 270 ns at typ.

## Trials

These were tried and not kept. Transient figures are from the scratch transient described above and loop margins from the same circuit's small-signal run with Blackman's formula, both schematic, unless a bench run is named. The follower and sink trials were run on intermediate versions with 192/2 um cascodes.

| Change | Result |
|---|---|
| xndc and xnsc shortened to 48/0.5 um, before the larger mirrors | the tail was still at 1.5% of the final current 265 ns after the step from 8 to 127 |
| xnfd and xnbq at 6/1 um and xpbq at 12/0.5 um, to cut the gate load | the copies no longer track the mirrors, and pgate fell to 0.15 V at code 127 |
| the follower four times wider, with a 48 uA sink | 27.4 deg at code 127 at typ, no better than 26.1 deg, so the ngate pole is not what limits the margin |
| a 12 uA sink | 280 ns for the step down at slow |
| a 36 uA sink | 200 ns for both steps at slow, against 185 and 190 ns with 24 uA |
| a 0.5 pF capacitor on ncas | -0.60 fC at fast in the bench, no change in the zero-lag charge |
| NMOS cascodes at 96/1 um | -0.61 fC zero-lag charge at fast in the bench |
| NMOS cascodes at 136/1.4 um with xnbq at 12/2 um | -0.52 fC zero-lag charge at fast in the bench |
| NMOS cascodes at 192/2 um | 43.4 deg at fast in the bench |
| NMOS cascodes at 192/2 um with xcnref at 2 pF | 200 and 205 ns for the two steps at slow in the bench |
| 6 uA floors on the cascode bias diodes, with the 192/2 um cascodes and 2 pF | 175 and 200 ns at slow, 5 to 10 ns faster than 3 uA, not enough to pass |
