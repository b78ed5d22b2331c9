# Loop bandwidth and in-band hops at the slow corner

The loop model on the slow parameter file (tests/cases/model_slow.params, schematic blocks, pump measured at the window's middle rail) with the pump table designed at typical gives a least unity-gain frequency of 0.692 MHz, below the specification's 0.7 MHz, and a loop-gain product at 985 MHz 10.6% above the table's design, against the project's 10%. The typical file gives 0.828 to 0.898 MHz. The longest in-band hop at slow takes 6.83 us to settle within 100 ppm, against 6 us, and the longest hop that searches again takes 13.3 us, against the 12 us stretch row. The typical file gives 5.38 us and 11.8 us. The longest in-band hops at slow are the downward ones across the whole span that the logic keeps in band, about 16%.

The bandwidth falls short where the slow search keeps a band high in its window. At vmid the switched-capacitor unit current and the filter resistor cancel the ring's gain to within about 3%: in band 1 the slow ring gain is 578 MHz/V against 754 MHz/V at typical (0.77 times), while the pump current at one code is 1.12 times and the filter resistor 1.13 times the typical value. The slow tuning curves flatten towards the window top, however: in band 1 the gain falls from 638 MHz/V at the bottom to 492 MHz/V at the top, where typical falls by 10%. The least bandwidth is at N = 23.875 (955 MHz), which the slow search keeps in band 1 at 0.69 V, where the gain is 0.65 of the typical gain at vmid for which the table entry was designed (typical keeps band 2 for 955 MHz, so band 1's entry serves no target there).

The parameter files hold the pump currents at one ring rail. The pump's unit current follows the rail, which in band 1 at slow rises from 0.814 V at vmid to 0.853 V at the window top. The model scales the pump by the rail where the file gives it as keys (Block interfaces, Model parameter file), but the model bench writes the rail as comment lines. In a scratch copy of both files with those lines turned into keys, and a table designed from that typical copy, the least bandwidth at slow is 0.710 MHz and the loop-gain product error 5.6%, so both rows pass narrowly. The longest in-band hop still takes 6.73 us. None of this scratch run is committed.

Table entries that typical never uses are designed at vmid, because at another corner the search keeps a band only for targets near its vmid frequency. Designing them at the vctrl where the band would run the target at typical gave 0.648 MHz at slow on the earlier slow file. The remaining fixes lie in the blocks: a vtoi whose gain rises towards the window top to offset the ring's flattening at slow, or a pump unit current that tracks the ring's gain more closely. A table indexed by the band's stored count, which tells where the target sits in the window at any corner, would also remove the position error. None of these has been built or run.
