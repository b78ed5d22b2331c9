# Ring current settling after pll_en

The sequencer gives the bias 2 us after the loop is enabled before the band search starts, and the force network then takes 0.87 us more to bring C1 to vmid. The ring's current does not settle in that time. A transient of bias and vtoi, with a pmos diode in place of the ring's master, vctrl held at the 985 MHz point of each corner and pll_en stepped high at 0.1 us, gives ictl against its value at 6 us:

| Time after pll_en | 2 us | 3 us | 4 us |
|---|---|---|---|
| typical, first vtoi | +12.3% | +4.4% | +1.6% |
| typical, filtered vtoi | +18.0% | +7.8% | +2.9% |
| slow, first vtoi | +15.3% | +5.2% | +1.9% |
| slow, filtered vtoi | +19.1% | +10.2% | +4.3% |

## Cause

The bias itself settles slowly. Its gate lines gp and gc carry 20 pF each to hold them to vdd at 20 MHz, and ictl overshoots and then decays with them for several microseconds. The 30 pF filter on the vtoi's bias line, added to cut the feed noise (see Jitter set by the noise of the ring's current feed), lengthens the tail further.

## Fix

The sequencer's bias wait is 200 reference cycles (5 us), so the first count starts about 6 us after pll_en, where the table above leaves the ring's current within about 2% of its final value, well inside a band spacing of 12 to 15%. The ring's current was not simulated beyond 4 us to confirm the 5 us figure, and the bias's own start-up was not changed.

Before the change: a band searched at 3 us counts a ring that runs fast with either vtoi, so the searched band can differ from the one the settled ring needs, and the locked vctrl then lies away from the window centre. Whether that happens has not been run. Either the sequencer's bias wait grows to about 4 us (160 reference cycles), or the bias's start-up is sped up. The filter's pole cannot move lower without lengthening the tail again.
