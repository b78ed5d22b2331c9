# Model pump with its DC current only

The model drove the pump with its DC currents from operating points of the pump (with the bias's settled output as an ideal current into its input), for the lead of each PFD cycle and the reset width. Once the lock bench's settling run started the bias in its running state (doc/failures/settle-bias-start.md), model_agreement at slow rose from 10.8% to 24.9% in a scratch lock bench at commit 2b7070f, over the 20% limit, while typ and fast read 3.2% and 7.3%. The transistor loop settled faster than the model at slow. Rerunning the model on the same record with every pump current scaled gave the least error at 1.2 times the DC current at slow (6.5%), and at 1.0 at typ and fast. The ten-cycle run at slow read a charge slope of 23.95 uA against phase error, where the DC current at code 24 and that rail is 19.7 uA.

A sweep of the pump at slow, code 24, vctrl 0.439 V, with the bias, PFD and pump on transistors and the bias settled for 280 reference cycles, gave the charge per reference period against the divider's lag (fC at ns): -66.5 at -3, -47.2 at -2, -27.9 at -1, -17.3 at -0.5, -6.8 at 0, 11.8 at 0.5, 14.1 at 1, 32.2 at 2 and 49.8 at 3. Away from zero the slope is 18 to 19 uA, near the DC current, but between -0.5 and 0.5 ns it is 29 uA, and in phase DN delivers 6.8 fC more than UP. The loop sits in that steep part (static offset 148 ps, the modulator's swing about +-1 ns), so its gain there is above the DC current. Each value held within 1% over the two periods read after the first at each lag, so the sweep is settled and not the pump's reference loop ringing from one cycle to the next.

The model bench now runs this sweep at the noise point's band, vctrl and code (pump_sweep.sp) and writes it as the pump_charge line of the parameter file. The model gives each PFD cycle the swept charge at its lag, scaled to other codes and rails by the DC currents, with the leading side's DC current up to the second edge and the rest spread over the reset width (doc/model.md). With the sweep, the same settling record at slow gives model_error_pct 10.8%, and the model's static phase offset now lies 12.9 ps from the transistor run's, where the DC pump left it 158 ps away (lock_bench --measure on the scratch run at slow). The sampled loop behind bandwidth, phase margin and jitter still takes the DC currents, and the committed parameter files tests/cases/model_typ.params and model_slow.params predate the sweep, so the logic bench's loops still run on the DC pump.
