# Pump mirrors fail the mismatch samples

The pump's UP/DN mismatch had been read only on the nominal devices, 1.17% at typical. The pump_mismatch deck, which reads the DC UP and DN currents at codes 10, 40 and 127 with the output at 0.35 V and at vdd - 0.35 V, was run with 30 mismatch samples at typical. The worst sample read 5.07% (sample 28), and 6 of the 30 exceeded 3%, with a mean of 1.99% and a sigma of 0.99% (signoff sim of the pump_mismatch bench at typ with 30 samples, commit e6cb7a6 plus the new deck, schematic). The previous pump in the same deck and samples read 3.65% at worst, with 5 of 30 over 3% and a sigma of 0.80% (scratch runs). Its devices draw other random values in the same sample, because the instance list changed, so the two sets agree within their spread.

After the DAC steering of d1885ab the same deck read 4.11% at worst (sample 25), with 3 of 30 over 3% (signoff sim of the pump_mismatch bench at typ, schematic, commit 9d941b2).

## Cause

In the worst sample the mismatch is about 4% at every code, so it comes from the mirrors and not from the switches or the DAC. UP and DN differ by four mirror devices (xps and xpm against xpd, and xnsk against xnd), each about 96 um2 and run near weak inversion so that the mirror drop at 95 uA fits under the 0.35 V window floor. At a gm/ID near 20 a threshold spread of a few tenths of a mV per device is about 0.8% of current each. The spread is largest at code 10, where every mirror is in weak inversion, and no length the headroom allows at code 127 lowers gm/ID there, so only gate area helps.

The nominal devices add a systematic part at the window top. At code 10 the DN current rises about 0.65% from the window floor to the window top at typ and fast while UP falls under 0.1%, so a sample with DN above UP reads worst with the output at vdd - 0.35 V (nominal runs of the pump_mismatch bench, schematic, commit f500ae9). The rise comes from the finite gain of the output cascode xnsc, whose source moves by 8 mV across the window at code 10 at fast, against a drain of xnd that stays put (scratch DC sweep, schematic, commit e1a124b).

## Fix

The mirror devices keep their W/L, so their inversion level is unchanged, and take more area:

| Devices | Before | After | Area |
|---|---|---|---|
| xnd, xnsk | 48/2 um | 96/4 um | 4 times |
| xps, xpm, xpd | 96/1 um | 166/1.7 um | 3 times |
| xnfd (quarter of xnd) | 12/2 um | 24/4 um | 4 times |
| xpbq (quarter of xpd) | 24/1 um | 42/1.7 um | 3 times |

The larger gates load ngate and pgate, which took the DN reference loop's margin and the code-step settling with them. The changes that restore both are in cp-code-step-settling.md and were made in the same commits. xnbq, the quarter copy of xnd that feeds pcas, stays at 12/2 um. At 24/4 um its leakage with pll_en low raised standby_current at slow from 763 to 849 nA, against 820 nA (signoff sim of the standby bench at slow, schematic, commits 9d941b2 and f500ae9). Back at 12/2 um the standby current reads 770, 54 and 32 nA at slow, typ and fast (commit e1a124b). Code 127 still works at the window top at slow, where the nominal UP current reads 95.1 uA against 96.4 uA at the window floor (nominal run of the pump_mismatch bench at slow, schematic, commit e1a124b).

The pump_mismatch deck gave the following, 30 samples at each corner (signoff sim of the pump_mismatch bench, schematic, commit e1a124b):

| Corner | Worst | Sample | Over 3% | Nominal | pump_leakage |
|---|---|---|---|---|---|
| typ | 2.45% | 7 | 0 | 0.72% | 0.11 nA |
| slow | 2.42% | 25 | 0 | 1.96% | 3.49 nA |
| fast | 2.93% | 7 | 0 | 0.76% | 0.08 nA |

Commit fc7559c, with the PMOS devices at 136/1.4 um (twice their area), read 2.60%, 2.28% and 3.11% at typ, slow and fast, all in sample 7, and fast had 1 of 30 over 3%. Commit f500ae9, with the PMOS devices at 166/1.7 um and xnbq at 24/4 um, read 2.41%, 2.13% and 2.88%. The fast corner keeps less than 0.1% of margin in sample 7.

## Trials

Every change to the instance list draws new random values in every sample, so only trials with the same instance list can be compared sample by sample. The first three rows below share the instance list of 9d941b2 and its sample 25. Figures are from signoff sim of the pump_mismatch bench, schematic, on uncommitted variants.

| Variant | Corner | Worst | Over 3% | Kept |
|---|---|---|---|---|
| xnd, xnsk at 96/4 um | typ | 3.24% | 1 | yes |
| the same, xps, xpm, xpd at 192/1 um | typ | 2.96% | 0 | no |
| the same, xps, xpm, xpd at 192/2 um | typ | 2.49% | 0 | no |
| fc7559c with xnd, xnsk at 118/4.9 um | fast | 2.85% | 0 | no |
| fc7559c with xps, xpm, xpd at 166/1.7 um | fast | 2.88% | 0 | yes |
| fc7559c with both | fast | 2.62% | 0 | no |
| e1a124b with xnd, xnsk at 107/4.47 um | fast | 2.79% | 0 | no |

With the PMOS devices at four times their area, pgate crept by 29 mV between 60 and 180 ns after the step to code 8 at slow, and the DN current with it (scratch transient of the pump with icpref from a 6 uA source, schematic). The variant of fc7559c with both mirrors larger left the DN reference loop 41.3, 43.1 and 37.3 deg at typ, slow and fast, and the step from 127 to 8 took 270 ns at slow (signoff sim of the pump bench, schematic, on that variant), so it was not kept.

The NMOS devices at 107/4.47 um on e1a124b traded margin in the pump rows for margin in the mismatch row. The loop margin at fast fell from 52.2 to 46.3 deg, the step down at slow took 195 ns and the step up at typ 185 ns (signoff sim of the pump bench, schematic, on that variant), so it was not kept.
