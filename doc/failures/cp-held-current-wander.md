# Held pump current wanders from cycle to cycle

## Symptom

The model bench first read the pump's currents from one transient at the typical corner: the bias supplying icpref from its switched capacitor, vctrl held at vmid, the ring rail at the 985 MHz level, 7 us of settling at code 32 with UP held, then each code from 8 to 127 with UP and then DN held for 12 reference cycles. Averaged over each reference cycle, the output current did not settle. With DN held at code 32 it alternated between about 19 and 26 uA, at code 64 between 38 and 57 uA, and with UP held at code 127 it fell from 122 to 93 uA over the 12 cycles after the step from code 8. At code 32 with UP held from the start, before any code step, the same deck's output moved by less than 0.2% a cycle once the bias had settled. The leakage read in the same run, with cp_en low, moved between -7 and 424 nA from cycle to cycle, far above the pump bench's 0.017 nA.

## Cause

The DN mirror's reference loop was close to oscillation. Its gate (ngate) is driven from the integrating node nref by the follower xnf, which was biased by one fixed unit of 0.75 uA, while nref held only its wiring and drain capacitance against 1.1 to 1.7 pF of mirror gates on ngate. The pole at ngate therefore sat near the crossover at every code. An ac current injected into nref, read with the loop closed and again with ngate shorted by a large capacitor, gave 8.7, 9.4 and 5.5 deg of phase margin at codes 8, 28 and 127 at typical, 19.7, 11.5 and 4.7 deg at slow and 7.1, 8.5 and 5.6 deg at fast, with crossovers from 11 to 40 MHz (scratch ac runs of the schematic with a 6 uA source for icpref). A loop ringing at 20 to 40 MHz is kicked every cycle by the bias's switched capacitor at 40 MHz, and the held current then depends on where each cycle falls in the ringing.

## Fix

The fixed unit is replaced by a diode of a quarter of xnd on ngate, so the follower carries a quarter of the code current and the pole at ngate moves with the code, and nref gets 1.5 pF of cap_cmim as the dominant pole. The same scratch runs gave 62.4, 56.9 and 53.8 deg at typical, 63.4, 56.2 and 53.7 deg at slow and 61.1, 55.5 and 50.4 deg at fast. A larger capacitor (4 pF gave 60 to 76 deg) slows the loop to a crossover of 1.8 MHz at code 8 at slow, too slow for the DN current to settle to 1% within 200 ns after a code step. The pump bench now reads the margin of the DN mirror's reference loop at codes 8, 28 and 127 and the DN current's settling after code steps from 8 to 127 and back, with icpref from the bias.

The model bench still settles the bias in one transient (280 reference cycles at code 32 with UP held) and reads the pump's currents and leakage as operating points with the bias's mean output over the last four cycles into the pump's input.
