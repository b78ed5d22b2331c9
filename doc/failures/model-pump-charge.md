# Model pump with its DC current only, and a pump sweep that read its tolerance

## The DC pump

The model drove the pump with its DC currents from operating points of the pump (with the bias's settled output as an ideal current into its input), for the lead of each PFD cycle and the reset width. Once the lock bench's settling run started the bias in its running state (doc/failures/settle-bias-start.md), model_agreement at slow rose from 10.8% to 24.9% in a scratch lock bench at commit 2b7070f, over the 20% limit, while typ and fast read 3.2% and 7.3%. The transistor loop settled faster than the model at slow. Rerunning the model on the same record with every pump current scaled gave the least error at 1.2 times the DC current at slow (6.5%), and at 1.0 at typ and fast. The ten-cycle run at slow read a charge slope of 23.95 uA against phase error, where the DC current at code 24 and that rail is 19.7 uA.

The model bench now runs a sweep of the pump at the noise point's band, vctrl and code (pump_sweep.sp: bias, PFD and pump on transistors, 280 reference cycles for the bias to settle, then the divider lagging by +-0.5, +-1, +-2 and +-3 ns) and writes the charge per reference period against lag as the pump_charge line of the parameter file. The model gives each PFD cycle the swept charge at its lag, scaled to other codes and rails by the DC currents, with the leading side's DC current up to the second edge and the rest spread over the reset width (doc/model.md).

## The sweep's tolerance

The sweep first integrated by trap, which stopped at fast with a time step too small, and then by gear, both with ngspice's default reltol of 1e-3 and a largest step of 1 ns. The whole sign-off run of commit 4448d78 read model_agreement 12.0% at slow with that gear sweep. Scratch runs of that run's slow deck (code 24, vctrl 0.439 V) with other settings gave, in fC at the lag in ns:

| Integration | -3 | -2 | -1 | -0.5 | 0 | 0.5 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|
| trap, 1 ns | -66.5 | -47.2 | -27.9 | -17.3 | -6.8 | 11.8 | 14.1 | 32.2 | 49.8 |
| trap, 0.1 ns | -65.6 | -46.5 | -27.2 | -17.8 | -6.1 | 11.2 | 14.0 | 40.0 | 58.3 |
| gear, 1 ns (the sign-off run) | -65.5 | -46.3 | -27.4 | -17.7 | -1.5 | 11.8 | 22.2 | 42.1 | 61.4 |
| gear, 0.1 ns | -65.5 | -46.3 | -27.2 | -17.7 | -6.4 | 11.8 | 22.3 | 42.2 | 61.7 |
| gear, 1 ns, reltol 1e-4 | -65.5 | -46.3 | -27.2 | -17.7 | -5.9 | 8.9 | 16.3 | 33.7 | 51.2 |
| gear, 0.1 ns, reltol 1e-4 | -65.5 | -46.3 | -27.2 | -17.6 | -5.9 | 8.7 | 16.2 | 33.7 | 51.2 |
| trap, 1 ns, reltol 1e-4 | -65.5 | -46.3 | -27.2 | -17.6 | -5.6 | 8.7 | 16.0 | 34.3 | 51.8 |
| trap, 0.1 ns, reltol 1e-4 | -65.5 | -46.3 | -27.2 | -17.5 | -5.4 | 8.7 | 16.0 | 34.3 | 51.8 |

The DN side (negative lag) holds to 1 fC in every run. The UP side moves with the method and the step at the default reltol, by up to 8 fC, and settles within 0.7 fC of one value at reltol 1e-4 for both methods and both steps. At default reltol the gear sweep read the charge at 1 ns 36% high and the slope near zero lag 29 uA, where the converged sweep gives 26 uA between -0.5 and 0.5 ns, 15 uA from 0.5 to 1 ns and 17 to 18 uA beyond, against a DC current of 19.5 uA up. At typ and fast the gear sweep at reltol 1e-4 moved less than 1 fC from the sign-off run's at every lag.

The lock bench's comparison was rerun on the sign-off run's slow record with the parameter file's pump_charge line replaced (a scratch copy of the bench that reuses the parameter file instead of measuring it again): with the converged sweep model_error_pct reads 8.3% and the model's static offset lies 39.9 ps from the transistor run's, against 12.0% and -81.8 ps. The settling and ten-cycle runs at slow were also run again with reltol 1e-4 (trap, as the bench runs them): the loop still locks, the spans before the step and at the end read 0.53 and 1.14 ps, the static offset 158.3 ps against 148.4, and the ten-cycle share 1.463 against 1.448. Against that record the default sweep gives model_error_pct 20.4%, over the limit, and the converged sweep 6.5%. So the 12.0% of the sign-off run rested on two tolerance errors that partly cancelled.

The sweep now integrates by gear with reltol 1e-4. It took 507 CPU seconds at slow in the scratch run, where the default trap run took 220, both on a loaded machine. The settling and ten-cycle runs keep ngspice's default reltol, which moved their figures by the amounts above at slow; they were not rerun at typ or fast.

The sampled loop behind bandwidth, phase margin and jitter still takes the DC currents, and the committed parameter files tests/cases/model_typ.params and model_slow.params predate the sweep, so the logic bench's loops still run on the DC pump (pending as model_sampled_pump).

## The sweep near zero lag

At slow the charge jumps by about 5 fC between zero lag and 20 ps (R48 in the design review), so the model's offset and gain in lock depend on the few points there. The sweep now runs in two decks from the same settled bias state. The fine deck climbs from -100 to +100 ps of lag in 10 ps steps, each read in one reference period, except the first, which is held for two with the first dropped. The coarse deck takes +-0.25, +-0.5, +-0.75, +-1, +-2 and +-3 ns at reltol 1e-4, each held for three periods as before.

The fine deck's reltol was chosen on scratch copies of the slow pump sweep deck of the CI run of commit 509a9e7 (code 22, vctrl 0.439 V, schematic blocks), with the fine lags in place of the old ones. Charge in fC at each lag, read from the second period of each:

| Lag (ns) | reltol 1e-4 | 5e-5 | 2.5e-5 | 1.25e-5 |
|---|---|---|---|---|
| -0.1 | -8.922 | -8.924 | -8.903 | -8.882 |
| -0.05 | -7.677 | -7.689 | -7.670 | -7.658 |
| -0.02 | -6.567 | -6.609 | -6.585 | -6.566 |
| -0.01 | -6.162 | -6.126 | -6.088 | -6.040 |
| 0 | -5.472 | -5.391 | -5.380 | -5.339 |
| 0.01 | -2.405 | -2.995 | -3.187 | -3.276 |
| 0.02 | -0.378 | -0.373 | -0.439 | -0.427 |
| 0.03 | -0.050 | -0.060 | -0.071 | -0.082 |
| 0.05 | 0.120 | 0.143 | 0.139 | 0.140 |
| 0.08 | 0.797 | 0.722 | 0.703 | 0.690 |
| 0.1 | 1.252 | 1.232 | 1.232 | 1.239 |

Over all 21 fine lags, halving the reltol from 1e-4 moved a charge by up to 0.59 fC, from 5e-5 by up to 0.19 fC and from 2.5e-5 by up to 0.089 fC (at 10 ps, inside the jump). The fine deck therefore runs at reltol 2.5e-5. With each fine lag held for two periods, the first period after a 10 ps step read within 0.03 fC of the second at slow and within 0.01 fC at fast (model bench runs at both corners with this branch's first fine sweep, scratch), so the fine deck now reads each lag after the first in a single period, which cuts it from 46 to 26 periods. The coarse holds were kept at three periods, because in the CI run's sweeps the second and third periods of a coarse lag differed by up to 0.3 fC at typ and slow and 1.4 fC at fast. The 46 periods of the fine deck took 80, 96, 142 and 164 CPU seconds at the four reltols, two scratch runs side by side on a shared machine.

Because a dead zone gives a flat charge over 10 ps steps, the sweep's check (readings::pump_charge) now lets the charge fall by at most 0.1 fC from one lag to the next, and requires it to rise by more than that from the first lag to zero and from zero to the last.
