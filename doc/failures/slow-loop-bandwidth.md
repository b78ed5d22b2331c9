# Loop bandwidth and in-band hops at the slow corner

The loop model on the slow parameter file (tests/cases/model_slow.params, schematic blocks) with the pump table designed at typical gives a least unity-gain frequency of 0.689 MHz, below the specification's 0.7 MHz, at N = 24 in band 1 with code 26. The typical file gives 0.832 to 0.908 MHz. The longest in-band hop at slow takes 6.75 us to settle within 100 ppm (690 to 580 MHz in band 3, and 955 to 805 MHz in band 1), against 6 us, and the longest hop that searches again takes 13.3 us, against the 12 us stretch row. The typical file gives 5.5 us and 11.8 us.

Two effects add up. The switched-capacitor unit current and the filter resistor do not cancel the ring's gain at slow as fully as the loop-gain budget assumed. At vmid in band 1 the slow ring gain is 0.71 of the typical one, the pump current at one code 1.107 times and the filter resistor 1.134 times, so pump current x R x Kv is 11% low. The slow tuning curves also flatten towards the window top: in band 1 the gain falls from 638 MHz/V at the bottom to 492 MHz/V at the top (23%), where typical falls by 10%. At slow the search keeps band 1 for 960 MHz at 0.71 V, near that top, while the table's entry for band 1 and INT 24 was designed for typical, where the search keeps band 2 for 960 MHz.

The parameter file holds the pump currents at one ring rail. The pump's unit current follows the rail, which in band 1 at slow rises from 0.814 V at vmid to 0.853 V at the window top, against the 0.783 V at which the pump lines were measured. With the rail lines that the model bench writes as comments turned into keys (a scratch copy of the file, not committed), the least bandwidth at slow is 0.709 MHz and the loop-gain product error 5.4%, so the row sits on its limit. The longest in-band hop still takes 6.75 us.

The table entries that typical never uses are designed at vmid, which raised the slow least bandwidth from 0.648 to 0.689 MHz (0.687 to 0.709 MHz with the rail), at the cost of a loop-gain product error at 985 MHz of 10.1% (5.4% with the rail) against 0.6% before. The remaining fixes lie in the blocks: a vtoi whose gain rises towards the window top to offset the ring's flattening at slow, or a pump unit current that tracks the ring's gain more closely. A table indexed by the band's stored count, which tells where the target sits in the window at any corner, would also remove the position error. None of these has been built or run.
