# Bias outputs following the supply

The first complete bias moved ivtoi by 0.32% and icpref by 0.27% peak-to-peak for 10 mV at 20 MHz, against a 0.05% limit. An AC run from vdd, with the switched capacitor replaced by its 142 kohm equivalent, separated the causes. The cascode gates vpc and vpcs were high enough that the output mirrors xmpo and xmpoi ran with under 0.1 V across them, close to triode, so their drain voltage moved their current. The integrator of the replica loop was referenced to a node that only loosely followed vdd, and the gates gp and gc had 5 pF of decoupling. The output cascodes now take their own low gate lines (vpco, vpcs), the integrator drives a grounded NMOS trim device through a cascode, gp, gc and pgsc have 20 pF each to vdd, and xrcp sits over an n-well tied to vdd. In that AC run the figures became 0.037% for ivtoi and 0.034% for icpref at typical. A remaining floor is the drain capacitance of the output cascodes to their n-well, which injects the ripple straight into the load, so those devices are kept at 1.5 um. The bench reads 0.043% at typical and 0.036% at slow, but icpref still moves 0.067% at fast, where the AC run gives only 0.038%, so the rest comes from the switched operation and is open.

## Settling of the replica loop at fast

The excess at fast is not supply ripple but the start-up transient of the switched-capacitor replica loop, which has not died out inside the bench's window (9.5 to 10.5 us). An AC run at the fast operating point (1 V on vdd at 20 MHz, the switched capacitor replaced by 152 kohm, its equivalent at the fast capacitance) gives 0.036% peak-to-peak for icpref and 0.044% for ivtoi. Relative to vdd, pgsc moves 0.036% of the tone, vpcs 0.35%, so 3.5% and sx 5.4%, while x, vint, gns and vncs stay within 0.12% of ground, so no node of the switched branch carries a 20 MHz ripple into icpref and the shared cascode gate vpcs is not the cause.

A transient of the bias bench's deck, extended to 24 us with the same sources, step limit and fixed start, was split into 1 us windows. The difference between the tone copy and the quiet copy has its 20 MHz part at 0.018% amplitude (0.037% peak-to-peak), no measurable part at 40 or 60 MHz, and a drift of 0.025% across the bench's window. The quiet icpref itself rings after the ramp (5.59, 4.64, 5.59 and 5.35 uA at 2, 3, 4 and 5 us) and still moves 0.04% between 9 and 11 us. The peak-to-peak difference falls from 0.076% (9 to 10 us) and 0.056% (10 to 11 us) to 0.041% at 12 us and settles at 0.0373% from 16 us on. ivtoi reads 0.044% in every window from 7 us on.

| Window | icpref, quiet copy | icpref difference, peak-to-peak | ivtoi difference, peak-to-peak |
|---|---|---|---|
| 8 to 9 us | 5.4366 uA | 0.119% | 0.044% |
| 9 to 10 us | 5.4284 uA | 0.076% | 0.044% |
| 10 to 11 us | 5.4300 uA | 0.056% | 0.044% |
| 12 to 13 us | 5.4318 uA | 0.041% | 0.044% |
| 16 to 24 us | 5.4315 uA | 0.037% | 0.044% |

The fix is a replica loop that settles to well under 0.01% within 8.5 us of the ramp at fast, with more phase margin or a faster dominant pole, without raising icpref's noise. No circuit change has been made or simulated yet, so no attempt is counted against the bound. A first AC loop-gain probe, a voltage source in series with the gate of xmntr, returned a low-frequency gain of only 0.013, which cannot be right for an integrating loop, so that probe is not yet trusted and its crossover and margin figures are not used.
