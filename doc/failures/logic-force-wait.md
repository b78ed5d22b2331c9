# Force wait against the force network's time constant

The logic waits 48 reference cycles (1.2 us) with force_mid high before its first count. That is 4.8 time constants of the 0.2 us network that the architecture calls for, enough to bring C1 and vctrl from a rail to within 5 mV of vmid. The committed model parameter files record a force time constant of 1.09 us at typical and 1.44 us at slow, measured on the filter before its force network was made stiffer. Around those files the logic bench finds vctrl 195 to 205 mV from vmid at the first count of a search that starts with C1 at vdd or at 0 V, and 45 mV at the first count of a cross-band hop from 985 MHz. The searches still ended in the same band as from vmid at band 2's vmid frequency, but a target near a band's edge would not.

The filter bench gives 0.15 us at typical and 0.18 us at slow for the stiffer network. With those values written into scratch copies of the two parameter files, the same cases hold C1 and vctrl within 0.21 mV of vmid and pass. The fix is to measure the model parameter files again on the stiffer filter. A longer force wait was not taken instead, because 5.2 us at typical (and 6.9 us at slow) would push the cross-band hop past 12 us.
