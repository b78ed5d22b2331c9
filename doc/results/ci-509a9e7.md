# Sign-off figures of the CI run of commit 509a9e7

These are the results and lock-run sections of the README as they stood for the CI run of commit 509a9e7, kept when the README moved to a later run. Every figure is from the schematic or from the loop model fitted to it, as its row says.

Every figure below comes from one whole `signoff run signoff/poptile.toml` in the CI run of a clean clone of commit 509a9e7 with ngspice 45 and the kit's corner models: typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives), except where the row says otherwise. Source says whether a figure comes from the schematic (no block is laid out yet) or from the loop model fitted to schematic block runs at the same corner. Rows marked open stand in signoff/pending with their reason.

| Row | Limit | typ | slow | fast | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 0.55 GHz | 0.419 | 0.342 | 0.508 | ring | schematic | met |
| range_high | at least 1.0 GHz | 1.49 | 1.21 | 1.76 | ring | schematic | met |
| band_overlap | at least 15% | 54.0 | 31.7 | 66.2 | ring | schematic | met |
| search_coverage | 0 misses | 0 | 0 | 0 | model | model | met |
| division | 0 wrong counts | 0 | 0 | 0 | divider | schematic | met |
| division_cases | at least 60 cases | 60 | 60 | 60 | divider | schematic | met |
| bandwidth_low | at least 0.7 MHz | 0.888 | 0.827 | 0.886 | model | model | met |
| bandwidth_high | at most 1.3 MHz | 0.945 | 1.116 | 0.944 | model | model | met |
| phase_margin | at least 50 deg | 60.1 | 60.9 | 57.9 | model | model | met |
| hop_in_band | at most 6 us | 4.40 | 5.15 | 4.03 | model | model | met |
| hop_cross_band | at most 12 us (stretch) | 10.4 | 11.5 | 10.0 | model | model | met (stretch) |
| jitter | at most 35 ps rms, slow |  | 37.4 |  | model | model, estimated from device noise | open |
| jitter_stretch | at most 25 ps rms, slow (stretch) |  | 37.4 |  | model | model, estimated from device noise | missed (stretch) |
| supply_jitter | at most 5 ps pk-pk, slow |  | 5.88 |  | supply | schematic | open |
| supply_jitter_every_corner | at most 5 ps pk-pk (stretch) | 4.04 | 5.88 | 2.98 | supply | schematic | missed (stretch) |
| power | at most 50 mW, typ | 1.60 |  |  | lock, ten-cycle run | schematic | met |
| lock_typ | locked at typ | 1 |  |  | lock, both runs | schematic | met |
| lock_corners | locked at every corner | 1 | 1 | 1 | lock, both runs | schematic | met |
| model_agreement | at most 20% | 1.6 | 5.3 | 5.4 | lock, settling run and model | schematic and model | met |
| logic_bench | 0 failed checks | 4 |  |  | logic | model | open |
| logic_cases | at least 8 cases | 28 |  |  | logic | model | met |
| reset_unknowns | 0 unknown outputs | 0 |  |  | logic | RTL in Icarus | met |
| loop_gain_product | within 10% of the design product | 1.17 | 27.4 | 3.87 | model | model | open |
| parameter_drift | at most 1%, typ | 0.000 |  |  | model | schematic | met |
| model_bandwidth_agreement | at most 10% | 0.80 | 1.98 | 3.91 | lock, settling run and model | schematic and model | met |
| model_phase_margin_agreement | at most 3 deg | 0.07 | 0.29 | 0.89 | lock, settling run and model | schematic and model | met |
| model_offset_agreement | at most 30 ps | 9.6 | 9.8 | 16.6 | lock, settling run and model | schematic and model | met |
| vtoi_kv_flatness | Kv within 15% of its mean | 5.45 | 9.34 | 8.57 | vtoi | schematic | met |
| ring_duty_low | at least 45% | 48.3 | 48.3 | 48.5 | ring | schematic | met |
| ring_duty_high | at most 55% | 49.6 | 49.8 | 49.5 | ring | schematic | met |
| ring_clamp | at most 1.25 GHz | 1.61 | 1.28 | 1.92 | ring | schematic | open |
| pump_mismatch | at most 3% | 1.28 | 1.72 | 1.40 | pump | schematic | met |
| pump_leakage | at most 10 nA | 0.110 | 3.49 | 0.081 | pump | schematic | met |
| pfd_reset_low | at least 150 ps | 207 | 265 | 172 | pump | schematic | met |
| pfd_reset_high | at most 300 ps | 207 | 265 | 172 | pump | schematic | met |
| retime_margin | at least 100 ps | 192 | 242 | 139 | divider | schematic | met |
| bias_supply_rejection | at most 0.05% | 0.037 | 0.036 | 0.045 | bias | schematic | met |
| force_settle | at most 1 us | 0.510 | 0.634 | 0.409 | filter | schematic | met |
| force_ends_settle (project row) | at most 1 us | 0.291 | 0.359 | 0.234 | filter | schematic | met |
| force_level_error (project row) | at most 5 mV | 0.76 | 1.19 | 0.48 | filter | schematic | met |
| filter_zero | loop zero within 30% of the design's 0.30 MHz | 0.45 | 18.6 | 25.1 | filter | schematic | met |
| temperature_hold | at least 30 mV, slow and fast |  | 76.8 | 123 | temperature | schematic | met |
| standby_current | at most 820 nA | 47.7 | 685 | 28.7 | standby | schematic | met |
| window_threshold (project row) | at most 25 mV | 2.75 | 20.5 | 21.0 | window | schematic | met |
| window_delay (project row) | at most 100 ns | 32.4 | 37.9 | 21.7 | window | schematic | met |
| window_offset (project row) | at most 10 mV, 10 mismatch samples | 5.63 |  |  | window | schematic | met |

The rows of the spur bench (ref_spur) and of the OpenROAD flow (route_violations, setup_slack, hold_slack, logic_power) have no bench yet and are open, and so is the goal on total power, which waits for the flow's logic power. The prescaler's own configuration (signoff/prescaler.toml) holds the row prescaler_fmax of the drawn cell, which is open until the layout exists; on the schematic the prescaler divides by 3 and 4 alternately up to 2.40, 1.65 and 3.40 GHz at typ, slow and fast (prescaler bench).

The jitter at slow is 37.39 ps rms against 35 ps, so the row is open (model bench at slow in the CI run of commit 509a9e7, estimated from simulated sensitivities and device noise). Its quantization part comes from the event-driven loop running the dithered modulator with no device noise, which folds the modulator's noise through the pump's bend and offset: 30.16 ps, where the linear loop at the same pump gain gives 25.88 ps. The ring's current feed (bias and vtoi, referred to vctrl) adds 21.08 ps, the ring 6.09 ps, the filter resistor 2.18 ps and the pump 1.42 ps. The loop's unity-gain frequency at slow reaches 1.12 MHz, above the 0.9 MHz the table aims at, because the slow pump's effective gain is well above its DC current (row loop_gain_product, 27.4% at slow, open). Three attempts are recorded in doc/failures/jitter-event-driven.md; the repair of the pump and the ring feed belongs to the analog second cut. The phase noise by source is in doc/plots/phase_noise.png, drawn from the table of `make model-params` at commit 68013f1, whose slow figures were those of the CI run of commit de8c8ae (38.08 ps); it has not been redrawn since.

hop_in_band is read by the model bench at every corner over six hops in each band, both ways between its lowest, middle and highest codes. A band's codes are the targets whose vctrl lies at least 30 mV (the temperature-hold margin) inside the window and inside the band's reach at the two calibration levels, taken on a 2.5 MHz grid (ratios in sixteenths), because a FRAC within a few thousandths of an integer makes the modulator's pattern so long that the frequency C1 sets moves by up to 150 ppm over the 32 cycles the settling test averages. Before each hop the loop is locked at a code that the search keeps in that band and then moved in band to the hop's first code. Over every band the CI run of commit 509a9e7 gave 4.40, 5.15 and 4.03 us at typ, slow and fast (model), the longest at slow across the whole of band 3 (702.5 to 560.0 MHz, 5.15 us), and hop_cross_band 10.4, 11.5 and 10.0 us. Codes within a few thousandths of an integer ratio are not covered: there the modulator's pattern moves the 32-cycle mean by up to 150 ppm in lock, so the settling test cannot judge them (pending as hop_off_grid_codes).

The logic bench (benches/logic, doc/logic.md) runs the reset test and 28 cases around the model with the Verilated logic in the loop, on the committed typical and slow parameter files: cold starts at 985 MHz (with and without dither), 640 MHz and 1 GHz (ratio 25), in-band hops of 4% and across the whole of the widest slow band both ways, a cross-band hop, refused and staged writes, band and override writes while locked, start-up reaches read against the model's tuning curves at typ and slow, targets that no band reaches (880 MHz on a narrowed typical ring, 1 GHz on a slow ring whose band 0 tops out at 860 MHz, a cold start out of reach), rings pinned 0.2% and 0.05% off their target, which never read locked, a hop that cannot lock with auto_relock off, which falls back, the reference stopped, and the boost's saturation. Expected pump codes come from the generated table, registers from a snapshot before a refused write, frequencies from the model, and a settled frequency is the mean over the last 32 reference cycles (doc/failures/logic-bench-settled-frequency.md). In the CI run of commit 509a9e7 it missed 4 of 200 checks, all in the listed 25% downward hop at slow, which no slow band spans (doc/failures/logic-slow-band-span.md). With the pump table indexed by the INT and FRAC registers (tests/faults/pump_table_registers.patch on a copy) it misses 7 (doc/results/logic-faults.md).

### Lock run

Lock is shown at each corner by the two runs that the specification allows, because the whole transistor loop costs 130 to 146 CPU minutes for 10 us (doc/results/lock-full.md).

Before either run the bench runs the bias and the pump alone for 9 us with the reference running, cp_en high, the pump idle at its code and vctrl held at the searched voltage, as the sequencer leaves them when the loop closes (5 us of bias settling and the search). The bias's unit current comes from a switched capacitor charged at the reference rate, so its operating point with the clock at rest is not its running state: at fast icpref starts 21% low and settles within 0.1% after about 6 us. The run checks that icpref moves less than 0.1% over its last 18 reference periods and carries the voltage of every node of the bias and the pump into the settling, ten-cycle and whole runs as initial conditions. It ends with UP held on for 0.45 us and then DN, and the mean of the two currents into the held vctrl is the Icp against which the ten-cycle run's charge is judged.

The settling run has the bias, PFD, pump and filter on transistors, a behavioural oscillator (the tuning curve of the searched band, from short runs of the transistor chain of bias, vtoi, ring and buffer at that corner) and a phase-domain divider (the divider delay measured in a probe run of the whole deck), with the MASH in d_cosim. The ring's phase is integrated as its deviation from the nominal phase, so the divider edges are placed to a fraction of a picosecond, and a comb of breakpoints around each reference edge makes the time step resolve them (corners every 70 ps where divider edges and pump pulses fall in lock, thinner on the flanks and while the initial error is pulled in, doc/failures/ci-cpu-budget.md). The run starts from the searched band, the table's pump code, the C1 and vctrl voltage of 985 MHz and a 2 ns phase error, steps FRAC from 0.625 to 0.75 at 4 us and ends at 9 us. The 64 cycles judged before the step start at 2.4 us, where the four 16-cycle means spanned 2.3, 4.5 and 6.4 ps at typ, slow and fast in the CI run of commit 509a9e7.

The ten-cycle run is the whole transistor deck at 985 MHz started in lock: C1 and vctrl at the voltage where the chain runs at 985 MHz, the modulator released at a boundary of its 16-cycle sequence and the reference placed on the divider edge that the probe run found. After two dropped cycles the reference moves 0.3 ns early for four cycles and 0.3 ns late for four. Every divider period must count the modulator's ratio, and the late-less-early pump charge, with the modulator's own phase error taken out, must have the sign that corrects the error and lie strictly between 0.5 and 1.5 times Icp x 2.4 ns, Icp being the pump's current at its code measured at the end of the bias start. Power is read from this run.

The figures of the table below are the lock bench's in the CI run of commit 509a9e7 (schematic, and the model for its fits). Locked means that the settling run has no slip, every phase error within 2.5 VCO periods, and four consecutive 16-cycle means spanning less than 20 ps just before the step and at the end, with no loop model in the decision, and that the ten-cycle run holds.

| Figure | typ | slow | fast |
|---|---|---|---|
| searched band, pump code from the table | 1, 26 | 0, 22 | 3, 35 |
| vctrl at 985 MHz (V) | 0.492 | 0.437 | 0.665 |
| pump current at the end of the bias start, UP / DN (uA) | 19.15 / 19.22 | 17.97 / 18.17 | 23.70 / 23.90 |
| 16-cycle span before the step / at the end (ps) | 2.29 / 2.75 | 4.46 / 3.49 | 6.38 / 0.67 |
| static phase offset in the settling run (ps) | 256.1 | 154.8 | 302.1 |
| spread of the divider edges' delay from the behavioural phase (ps) | 0.75 | 0.43 | 0.87 |
| ten-cycle run: wrong counts, charge share of Icp x 2.4 ns | 0, 1.165 | 0, 1.455 | 0, 1.063 |
| locked | 1 | 1 | 1 |
| power (mW) | 1.602 | 1.353 | 2.009 |
| model_error_pct | 1.6 | 5.3 | 5.4 |
| loop fit of the settling run: unity gain (MHz), phase margin (deg), offset (ps) | 0.875, 56.5, 255.1 | 0.956, 62.2, 141.3 | 0.867, 51.9, 290.2 |
| loop fit of the model | 0.882, 56.5, 245.5 | 0.937, 61.9, 151.1 | 0.901, 52.8, 273.6 |
| CPU minutes: chain, bias start, probe, settling, ten-cycle, model measurements, whole bench | 2.5, 1.5, 1.3, 9.6, 4.2, 3.8, 22.8 | 2.5, 1.7, 1.3, 9.4, 3.9, 3.6, 22.4 | 2.4, 1.8, 1.3, 10.0, 4.2, 4.0, 23.7 |

Every corner locks by both runs. The settling run starts the bias and pump from their running state (doc/failures/settle-bias-start.md), and the ten-cycle run is judged against the pump's current measured in that state (doc/failures/ten-cycle-pump-current.md). The ten-cycle share at slow is high because the pump's charge jumps within 62.5 ps after zero lag, where the loop sits.

For the model comparison the bench runs the model bench's measurements in lock mode: the searched band's tuning curve alone, the phase detector and the pump at the lock's vctrl and rail, the bias started from the bench's own bias start, and the pump swept against the divider's lag at the lock's code from -3 to 3 ns, down to 62.5 ps apart near zero, where the charge jumps (doc/model_bench.md, doc/failures/model-pump-kink.md). The model then runs the same FRAC step from the same preset. model_agreement compares each record's 16-cycle means with its own final value, as before. Beside it the bench fits one loop to each record by `measure::fit_loop` (a third-order type-II loop in unity-gain frequency and phase margin, with the modulator's pattern taken out, the static offset its final value) and prints the model's differences from the run as the project rows model_bandwidth_agreement, model_phase_margin_agreement and model_offset_agreement. A model with C2 doubled fails the phase-margin row at slow, 8.13 deg on the slow record of the CI run of commit 988cc84 measured again (doc/results/model-fit.md). The settling and ten-cycle runs keep ngspice's default reltol, which a scratch rerun at slow with reltol 1e-4 showed moves their offset by 10 ps (pending as lock_tolerance). doc/plots/agreement.png shows the model against the settling run at slow, drawn from the CI run of commit 988cc84.

The whole transistor run stays as `make lock-full CORNER=...`. At commit 4448d78 it locked at typ, slow and fast in 140, 131 and 146 CPU minutes of whole deck, and with the pump sweep of commit c8de8b7 the model agreed with it within 3.8, 16.2 and 6.2% at typ, slow and fast (doc/results/lock-full.md).


`.ci/run` prints its own CPU minutes at the end (user and system time of the script and everything it waited for), and signoff's job count comes from `nproc`. The CI run of commit 509a9e7 (a clean clone, an empty HOME, 8 cores, nothing else running) passed in 36 minutes and printed 162.4 CPU minutes, within the 180 that a two-core machine allows; the faults check took 45 s and the prescaler configuration about 3 minutes of wall time. Both faults were caught: the filter fault (the filter bench with the filter resistor halved, filter_zero at 100.2, 62.2 and 149.1% against 30 at typ, slow and fast) and the logic fault (`make logic-case CASE=reference_stopped` on the patched copy). The verdict was SIGNOFF OPEN for both configurations, every miss on the open-item list. The two CI runs of commit d388514, before the standby bench lost its enabled stopped-clock run and the settling run's window-end legs were tied to its force, printed 186.9 and 192.6 CPU minutes; one bench's CPU minutes moved by up to about 25% between runs (the model bench at slow took 16.1 in one of them and 13.1 here), so the margin to 180 is thin. Earlier runs printed 159.0 (commit 988cc84), 183.5 (ede7ba2), 189.4 (7eff23f), 244.6 (de8c8ae) and about 370 (49c50d3).

| Bench, CPU minutes a corner in that run | typ | slow | fast |
|---|---|---|---|
| lock | 22.8 | 22.4 | 23.7 |
| model | 10.1 | 13.1 | 11.1 |
| divider | 5.9 | 5.7 | 5.7 |
| temperature |  | 2.5 | 2.5 |
| bias | 2.9 | 2.8 | 2.8 |
| supply | 2.9 | 2.3 | 2.5 |
| ring | 2.4 | 2.5 | 2.6 |
| prescaler (its own configuration) | 2.2 | 1.4 | 2.8 |
| pump, filter, standby, vtoi and window together | 0.8 | 0.7 | 0.8 |
| window's ten mismatch samples at typ | 0.6 |  |  |

The lock, model and temperature benches' figures are those they print; the deck benches' are the wall time of their run folders, each a single ngspice process on its own core. The build, the unit and RTL tests, the logic bench and both faults took the rest. Against the per-corner budgets of the plan, the lock bench (16), the model bench (8), the divider (3, doc/failures/divider-bench-iteration-floor.md), the bias, ring and supply benches (2) and the temperature bench (2) are over; the spur bench, the flow, the drawn prescaler and two more faults are still to come within the 180 (doc/failures/ci-cpu-budget.md).
