# A 25% downward hop does not fit one band at slow

The logic bench's case of a 25% downward in-band hop at slow, with auto_relock on, ends in a search. Its ring is the committed slow parameter file, in which the bands span 1.323 (band 0) to 1.332 (band 7) over the window, reaching 14.2 to 14.5% below their vmid frequency and 13.5 to 13.8% above it. A hop to 75% of the starting frequency needs a span of 1.333, so no band at slow holds both ends. The case uses band 2 (629.8 to 835.9 MHz, 1.327), the widest with both ends inside 0.55 to 1.0 GHz, and its ends fall just outside it (837.8 to 628.4 MHz).

The logic also takes a hop in-band only when the new ratio lies within 8.2% of the band's ratio at vmid, which is the slow reach above vmid of 13.5% less 1.6% for the count's resolution and 3.5% for the vctrl drift over temperature. The case's first hop, from band 2's vmid frequency of 735.5 MHz up to 837.8 MHz (13.9%), is therefore already a cross-band hop.

A wider in-band reach was tried on the typical parameter file. At 15.6% the typical 25% hop stayed in band 4 and settled in 6.1 us, but the model's in-band hops then took up to 6.275 us against the 6 us limit (910 to 760 MHz in band 2), and an upward hop from 585 to 795 MHz peaked 2.0% above its target against 0.5%. At 10.9% and 12.5% the typical hops settled within 5.6 and 5.725 us with a 0.013% peak. The reach stays at 8.2%, because the binding in-band hop row and the upward peak limit weigh more than this case, and the case stays in as a miss. It can pass only with bands that span more than 1.333 at slow, and even then only with an in-band reach near 14.3%, which leaves no guard for the count or for temperature.

## Attempts

| Attempt | Change (typical parameter file, model) | 25% hop | Cost |
|---|---|---|---|
| 1 | in-band reach 15.6% | in band 4, 6.1 us | in-band hops up to 6.275 us against 6 us, upward peak 2.0% against 0.5% |
| 2 | in-band reach 12.5% | cross-band | none, hops within 5.725 us |
| 3 | in-band reach 10.9% | cross-band | none, hops within 5.6 us |

None of the three can pass the case at slow, because it needs a span the slow bands lack. A ring whose bands span more than about 1.36 at slow (a smaller offset current in the vtoi, so that the ring current moves further over the window) and a reach decided per direction would be the next design step. It changes the range, the overlap, the loop-gain product and the pump table at every corner, so it was not tried here, and the case stays in the logic bench as a miss.

## With the 50 uA offset

The vtoi's offset current is now 50 uA (doc/failures/ring-band-bottom-hot.md), and the slow bands span 1.43 to 1.45 over the window (model_slow.params). The case's band 1 spans 659.6 to 947.0 MHz and so holds the hop from 912.6 to 684.4 MHz over the window, but the logic takes a hop in band only where the band's stored reach, counted at the two calibration levels, holds both ends, and that reach runs from 693.75 to 918.75 MHz. The hop is therefore searched again, and busy lasts 13.53 us against 12 (logic bench in the CI run of commit 33adcec). The case stays in as a miss.
