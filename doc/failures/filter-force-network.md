# Filter force network too slow, then too leaky

## Failure

The first force network drove C1 and vctrl from a divider of two 20 kohm rppd legs through transmission gates to a shared vmid node. Its 10 kohm source and the switches settle the 85 pF of C1 and C2 with a time constant near 1 us, so a band search that starts counting at once sees vctrl 80 to 120 mV away from vmid after 2 us.

Legs of 3.6 kohm behind the same transmission gates still gave 0.20 us at typical and 0.27 us at slow (filter bench, schematic), 1.2 us to settle within 5 mV at slow. A transmission gate that passes a level near mid-supply has only about half the supply on either gate, so it was a large part of the source resistance.

With the legs switched at the rails instead, the first switches were lv devices with L = 0.26 um, chosen to leak less while off. At slow they raised the pump bench's pump_leakage figure to 12.9 nA. At 125 C and the ss corner the kit's longer lv devices leak more than the 0.13 um ones (an off NMOS of 4 um at 0.6 V: 0.77 nA at L = 0.13 um, 14.6 nA at L = 0.5 um).

## Fix

The legs now connect C1 straight to a stack of two 0.13 um switches at each rail, and vctrl follows C1 through the zero resistor in about 50 ns. The stack keeps the off leakage low, and the pmos switch next to C1 is half width because its drain leakage sets the network's share. The top leg is 2 um shorter than the bottom one to balance the weaker pmos stack, which holds vmid within 10 mV of vdd/2 at every corner.
