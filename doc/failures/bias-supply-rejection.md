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

The fix is a replica loop that settles to well under 0.01% within 8.5 us of the ramp at fast, with more phase margin or a faster dominant pole, without raising icpref's noise. A first AC loop-gain probe, a voltage source in series with the gate of xmntr, returned a low-frequency gain of only 0.013, which cannot be right for an integrating loop, so its crossover and margin figures are not used.

## Replica loop compensated

The loop gain is now read with the loop broken at the gate of xmntr by a 1 GH inductor, which keeps the operating point, and driven through 1 F from an AC source on the gate side, so that the gain is minus v(vint) over v(gate). The switched capacitor is replaced by its equivalent resistance 1/(Csc x fref), from Csc read by an AC run at each corner (183.6 fF typical, 201.8 fF slow, 165.4 fF fast, so 136, 124 and 151 kohm), and its switches and top plate are removed. The gain at 1 kHz reads 38, 36 and 32 dB at fast, typical and slow, the OTA's own finite gain with its pole near 12 kHz. The first probe's 0.013 was not traced further.

On the circuit before the change the crossover sat at 0.71, 0.56 and 0.34 MHz at fast, typical and slow with 21, 30 and 52 deg of phase margin, against the pole of x (fref x Csc over Cx, near 0.44 MHz at every corner, since both are cap_cmim) and the pole of pgsc near 1.6 MHz. A transient of one copy of the bench's quiet half at fast showed why the start is slow: the OTA winds vint up to 0.87 V while x is still near vss, icpref reaches 29 uA, x clips at 1.2 V, and the loop then rings at about 0.57 MHz, losing a factor of about 2.6 in amplitude a period.

The change has four parts. The integrator goes from vrep to vss, 8.8 pF (xcint) in series with 39 kohm of rppd (xrz), whose zero at 0.46 MHz sits on the pole of x, and 0.5 pF (xcp) across both to shunt the 40 MHz steps that the resistor passes. The OTA's tail is mirrored from gp, the ptat core, so that the pair's gm spreads less over temperature, which narrows the ratio of the fast to the slow crossover from 3.0 to 2.4. Referencing the integrator to vrep, as before, was tried with the same zero: vrep settles with the core over several microseconds and that drift reached vint directly, so at fast icpref was still 0.08% low at 8.5 us and at slow the run had not settled by 12 us. A delayed release of the integrator (an rhigh and cap_cmim delay of about 1 us holding vint at vrep and the OTA's tail off) was also tried, and gave icpref within 0.0002% of the same figure 8.5 us after the ramp at fast and no better one at slow (0.23% low against 0.22%), so it was left out. An 80 kohm zero resistor (zero at 0.23 MHz) raised the crossover at fast to 0.51 MHz but added a slow closed-loop pole near the zero, and settled worse at both ends (0.010% low at fast and 0.47% low at slow at 8.5 us).

| Corner | Crossover, before | Margin, before | Crossover, after | Margin, after |
|---|---|---|---|---|
| typical | 0.558 MHz | 29.6 deg | 0.278 MHz | 64.5 deg |
| slow | 0.341 MHz | 52.0 deg | 0.157 MHz | 76.6 deg |
| fast | 0.714 MHz | 20.8 deg | 0.372 MHz | 56.2 deg |

The bias bench on the netlist of commit 3985305 (schematic) reads the following, against 0.0426%, 0.0353% and 0.0670% at typical, slow and fast on commit 2087d4c. At fast icpref now moves 0.038% and ivtoi, which the loop does not touch, sets the figure.

| Corner | ivtoi | icpref | Row figure |
|---|---|---|---|
| typical | 0.0371% | 0.0341% | 0.0371% |
| slow | 0.0356% | 0.0341% | 0.0356% |
| fast | 0.0445% | 0.0377% | 0.0445% |

The settling below comes from the same one-copy transient of the bench's quiet half (1 us ramp of vdd and pll_en, the bench's sources, loads and step limit), with each figure a 100 ns mean (four reference cycles) starting the given time after the ramp ends, against the mean of the run's last microsecond (20 us runs, 13 us at fast after the change).

| Corner | icpref at 4 us | at 5 us | at 8.5 us | ivtoi at 4 us | at 5 us | at 8.5 us |
|---|---|---|---|---|---|---|
| typical | -4.11% | -0.48% | -0.046% | +2.50% | +1.12% | +0.071% |
| slow | -7.86% | -4.40% | -0.30% | +3.60% | +1.71% | +0.147% |
| fast | +0.72% | -0.20% | -0.0048% | +0.91% | +0.33% | +0.0097% |
| fast, before the change | -3.87% | +2.64% | -0.011% | +0.91% | +0.33% | +0.010% |

At fast icpref is within 0.005% 8.5 us after the ramp and moves 0.003% across the bench's window, against 0.27% in the same transient before the change (whose ringing differs in phase and size from the two-copy bench deck's 0.025%), and the remaining error is of the order of the core's own, which ivtoi shows. The loop cannot correct the core faster than its crossover allows, and at slow the core (gp and gc on 20 pF each) is still 1.7% high 5 us after the ramp, which pulls icpref through xmnnom and the loop's finite gain at 0.1 to 0.2 MHz. Five microseconds after the ramp, the 1% that the sequencer's wait assumes is met at fast, missed by ivtoi at typical (1.12%), and missed by both outputs at slow. At slow icpref is now 4.4% low at 5 us, where a 12 us run of the circuit before the change read 1.6% low against its own last microsecond, which had not quite settled, so the change trades settling at slow for margin at fast. ivtoi comes from the core alone and reads the same before and after.

Output noise of icpref from .noise with the switched capacitor as its equivalent resistance, taken as noiseless, (an estimate, since ngspice has no periodic noise analysis) falls from 4.77 to 3.59 nA rms over 30 kHz to 2 MHz at typical, from 4.20 to 3.57 nA at slow and from 5.26 to 3.60 nA at fast. The peak near the old crossover is gone, while the density from 100 to 300 kHz rises by up to 9% (3.55 to 3.86 pA/rtHz at 300 kHz, typical). The ring bench and the vtoi bench at typical (schematic, the same netlist) read the figures of the results table: range 0.419 to 1.49 GHz, band overlap 54.0%, duty 48.3 to 49.7%, clamp 1.61 GHz and Kv flatness 5.47%.

The slower start from the operating point also reaches the lock bench's settling run, which starts the bias together with the loop: at fast its phase offset still drifts when the window before the FRAC step is read (Settling run started with the bias).

## The row read on the ring's rail current

The row's 0.037% was read on the bias's own outputs, with the vtoi loaded by a stand-in diode. The bias bench now loads the vtoi with the ring at the window top, on the rippled supply, and reads the ring's rail current, which is what moves the tile clock. There the row reads 0.453, 1.327 and 0.358% at typ, slow and fast (CI run of commit ab7173b, schematic) and misses. The cause and what was done about it are in doc/failures/ring-supply-ripple.md.
