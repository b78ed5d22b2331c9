# Sign-off figures of the CI run of commit ab7173b

These are the results and lock-run sections of the README as they stood for the CI run of commit ab7173b, kept when the README moved to a later run. Every figure is from the schematic or from the loop model fitted to it, as its row says. The control window was then read at 0.35 V and vdd - 0.35 V, and the vtoi's offset current was 64 uA.

Every figure below comes from one whole `signoff run signoff/poptile.toml` in the CI run of a clean clone of commit ab7173b with ngspice 45 and the kit's corner models: typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives), except where the row says otherwise. Source says whether a figure comes from the schematic (no block is laid out yet) or from the loop model fitted to schematic block runs at the same corner. Rows marked open stand in signoff/pending with their reason.

| Row | Limit | typ | slow | fast | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 0.55 GHz | 0.409 | 0.340 | 0.496 | ring | schematic | met |
| range_high | at least 1.0 GHz | 1.45 | 1.20 | 1.70 | ring | schematic | met |
| band_overlap | at least 15% | 53.8 | 32.5 | 64.8 | ring | schematic | met |
| search_coverage | 0 misses | 0 | 0 | 0 | model | model | met |
| division | 0 wrong counts | 0 | 0 | 0 | divider | schematic | met |
| division_cases | at least 60 cases | 60 | 60 | 60 | divider | schematic | met |
| bandwidth_low | at least 0.7 MHz | 0.896 | 0.819 | 0.881 | model | model | met |
| bandwidth_high | at most 1.3 MHz | 0.977 | 0.988 | 0.997 | model | model | met |
| phase_margin | at least 50 deg | 56 | 54.7 | 54.8 | model | model | met |
| hop_in_band | at most 6 us | 4.28 | 5 | 4.08 | model | model | met |
| hop_cross_band | at most 12 us (stretch) | 10.8 | 11.6 | 10 | model | model | met (stretch) |
| jitter | at most 35 ps rms, slow |  | 32.35 |  | model | model, estimated from device noise | met |
| jitter_stretch | at most 25 ps rms, slow (stretch) |  | 32.35 |  | model | model, estimated from device noise | missed (stretch) |
| supply_jitter | at most 5 ps pk-pk, slow |  | 4.88 |  | supply | schematic | met |
| supply_jitter_every_corner | at most 5 ps pk-pk (stretch) | 3.25 | 4.88 | 2.73 | supply | schematic | met (stretch) |
| power | at most 50 mW, typ | 1.75 |  |  | lock, ten-cycle run | schematic | met |
| lock_typ | locked at typ | 1 |  |  | lock, both runs | schematic | met |
| lock_corners | locked at every corner | 1 | 1 | 1 | lock, both runs | schematic | met |
| model_agreement | at most 20% | 1.50 | 5.40 | 5.20 | lock, settling run and model | schematic and model | met |
| logic_bench | 0 failed checks | 4 |  |  | logic | model | open |
| logic_cases | at least 8 cases | 28 |  |  | logic | model | met |
| reset_unknowns | 0 unknown outputs | 0 |  |  | logic | RTL in Icarus | met |
| loop_gain_product | within 10% of the design product | 0.023 | 8.21 | 7.57 | model | model | met |
| feed_phase (project row) | at most 10 deg | 5.01 | 6.90 | 3.89 | model | model | met |
| parameter_drift | at most 1%, typ | 0 |  |  | model | schematic | met |
| model_bandwidth_agreement | at most 10% | 1.52 | 4.96 | 3.91 | lock, settling run and model | schematic and model | met |
| model_phase_margin_agreement | at most 3 deg | 0.740 | 1.24 | 0.780 | lock, settling run and model | schematic and model | met |
| model_offset_agreement | at most 30 ps | 4.90 | 11.3 | 11.7 | lock, settling run and model | schematic and model | met |
| model_small_signal_agreement (project row) | at most 5% | 0.040 | 2.13 | 3.60 | lock, model alone | model | met |
| model_fit_spread_bandwidth (project row) | at most 10% | 1.64 | 2.50 | 1.45 | lock, model alone | model | met |
| model_fit_spread_phase_margin (project row) | at most 3 deg | 1.40 | 1.06 | 1.61 | lock, model alone | model | met |
| model_fit_spread_offset (project row) | at most 30 ps | 5.80 | 6.60 | 4.30 | lock, model alone | model | met |
| static_phase_offset (project row) | within 50 ps | -0.500 | -1.60 | 16.5 | lock, settling run | schematic | met |
| ten_cycle_charge_share (project row) | 0.8 to 1.2 | 1.07 | 1.15 | 1.04 | lock, ten-cycle run | schematic | met |
| vtoi_kv_flatness | Kv within 15% of its mean | 3.85 | 9.76 | 9.95 | vtoi | schematic | met |
| ring_duty_low | at least 45% | 48.3 | 48.3 | 48.6 | ring | schematic | met |
| ring_duty_high | at most 55% | 49.6 | 49.7 | 49.5 | ring | schematic | met |
| pump_zero_lag_charge (project row) | within 0.5 fC | 0.082 | 0.325 | -0.454 | pump | schematic | met |
| pump_slope (project row) | within 10% of the DC current | 4.87 | 5.18 | 0.814 | pump | schematic | met |
| pump_gate_swing (project row) | at least 95% of vdd | 102.7 | 102.6 | 102.8 | pump | schematic | met |
| pump_gate_hold (project row) | at least 50 ps | 175 | 225 | 140 | pump | schematic | met |
| pump_loop_margin (project row) | at least 45 deg | 57.2 | 61.2 | 52.2 | pump | schematic | met |
| pump_settle_up (project row) | at most 200 ns | 170 | 170 | 155 | pump | schematic | met |
| pump_settle_down (project row) | at most 200 ns | 160 | 190 | 145 | pump | schematic | met |
| pump_mismatch | at most 3%, 30 mismatch samples | 2.45 |  |  | pump_mismatch | schematic | met |
| pump_leakage | at most 10 nA | 0.110 | 3.49 | 0.081 | pump_mismatch | schematic | met |
| pfd_reset_low | at least 150 ps | 214.7 | 281.7 | 171.2 | pump | schematic | met |
| pfd_reset_high | at most 300 ps | 214.7 | 281.7 | 171.2 | pump | schematic | met |
| retime_margin | at least 100 ps | 202.3 | 225.6 | 147.0 | divider | schematic | met |
| division_reach (project row) | 0 wrong counts at 1.05 times the clamped maximum | 0 | 0 | 0 | divider | schematic | met |
| reset_release (project row) | 0 wrong first counts | 0 | 0 | 0 | divider | schematic | met |
| bias_supply_rejection | at most 0.05% of the ring's rail current | 0.453 | 1.33 | 0.358 | bias | schematic | open |
| bias_start_up (project row) | at most 9 us | 6.90 | 8.40 | 7.15 | bias | schematic | met |
| bias_bypass_step (project row) | at most 0.1% | 0.026 | 0.020 | 0.039 | bias | schematic | met |
| force_settle | at most 1 us | 0.510 | 0.634 | 0.409 | filter | schematic | met |
| force_ends_settle (project row) | at most 1 us | 0.291 | 0.359 | 0.234 | filter | schematic | met |
| force_level_error (project row) | at most 5 mV | 0.757 | 1.19 | 0.484 | filter | schematic | met |
| filter_zero | loop zero within 30% of the design's 0.30 MHz | 0.454 | 18.6 | 25.1 | filter | schematic | met |
| temperature_hold | at least 30 mV, slow and fast |  | 61.4 | 121.3 | temperature | schematic | met |
| standby_current | at most 1040 nA | 54.4 | 770 | 31.8 | standby | schematic | met |
| window_threshold (project row) | at most 25 mV | 2.75 | 20.5 | 21 | window | schematic | met |
| window_delay (project row) | at most 100 ns | 32.4 | 37.9 | 21.7 | window | schematic | met |
| window_offset (project row) | at most 10 mV, 10 mismatch samples | 5.62 |  |  | window | schematic | met |

The rows of the spur bench (ref_spur) and of the OpenROAD flow (route_violations, setup_slack, hold_slack, logic_power) have no bench yet and are open, and so is the goal on total power, which waits for the flow's logic power. The prescaler's own configuration (signoff/prescaler.toml) holds the row prescaler_fmax of the drawn cell, which is open until the layout exists; on the schematic the prescaler divides by 3 and 4 alternately up to 2.35, 1.65 and 3.35 GHz at typ, slow and fast (prescaler bench, CI run of commit ab7173b).

The jitter at slow is 32.35 ps rms against 35 ps (model bench at slow in the CI run of commit ab7173b, estimated from simulated sensitivities and device noise). Its quantization part comes from the event-driven loop running the dithered modulator with no device noise, so it carries what is left of the pump's bend: 22.99 ps, where the linear loop at the same pump gain gives 22.22 ps (30.16 and 25.88 ps before the pump was made linear). The ring's current feed (bias and vtoi, referred to vctrl) adds 21.49 ps, the ring 6.87 ps, the filter resistor 2.47 ps and the pump 1.68 ps. The feed's term is now the largest after quantization, and its noise above 1 MHz is thermal in the devices that carry the feed current (doc/failures/feed-noise-bands.md); the 25 ps stretch is missed. The history of the row is in doc/failures/jitter-event-driven.md. The phase noise by source is in doc/plots/phase_noise.png, drawn from the model bench's table at slow in the same CI run.

The rail current's supply rejection is now read where the review asked, on the ring's rail current with the ring loading the vtoi at the window top, and misses its 0.05% at every corner (0.453, 1.327 and 0.358%), while supply_jitter is met at every corner (4.88 ps at slow) and 3.36 ps at the fast, hot, low-supply crossing (doc/results/crossings.md). The remaining ripple is the master-to-rail ratio error (doc/failures/ring-supply-ripple.md, pending as bias_supply_rejection).

Two circuit faults are planted as patches that the sign-off applies to a copy (tests/faults/). The filter resistor drawn at half its length reads filter_zero 100.2, 62.2 and 149.1% at typ, slow and fast against 30%, and the UP switch's final inverter with a minimum pull-down reads jitter 35.31 ps at slow against 35 ps, both caught in the CI run of commit ab7173b. The second catch is thin: the slip raises the loop gain (loop_gain_product about 33% at slow), which lowers the feed's term while the folded quantization rises to 28.75 ps; the pump bench's zero-lag and slope rows move far more (-4.77 fC and 26% at slow in a scratch pump bench run of the patch on the pump before its mismatch repair).

hop_in_band is read by the model bench at every corner over six hops in each band, both ways between its lowest, middle and highest codes. A band's codes are the targets whose vctrl lies at least 30 mV (the temperature-hold margin) inside the window and inside the band's reach at the two calibration levels, taken on a 2.5 MHz grid (ratios in sixteenths), because a FRAC within a few thousandths of an integer makes the modulator's pattern so long that the frequency C1 sets moves by up to 150 ppm over the 32 cycles the settling test averages. Before each hop the loop is locked at a code that the search keeps in that band and then moved in band to the hop's first code. Over every band the CI run of commit ab7173b gave 4.28, 5.00 and 4.08 us at typ, slow and fast (model), and hop_cross_band 10.8, 11.6 and 10.0 us. Codes within a few thousandths of an integer ratio are not covered: there the modulator's pattern moves the 32-cycle mean by up to 150 ppm in lock, so the settling test cannot judge them (pending as hop_off_grid_codes).

The logic bench (benches/logic, doc/logic.md) runs the reset test and 28 cases around the model with the Verilated logic in the loop, on the committed typical and slow parameter files: cold starts at 985 MHz (with and without dither), 640 MHz and 1 GHz (ratio 25), in-band hops of 4% and across the whole of the widest slow band both ways, a cross-band hop, refused and staged writes, band and override writes while locked, start-up reaches read against the model's tuning curves at typ and slow, targets that no band reaches (880 MHz on a narrowed typical ring, 1 GHz on a slow ring whose band 0 tops out at 860 MHz, a cold start out of reach), rings pinned 0.2% and 0.05% off their target, which never read locked, a hop that cannot lock with auto_relock off, which falls back, the reference stopped, and the boost's saturation. Expected pump codes come from the generated table, registers from a snapshot before a refused write, frequencies from the model, and a settled frequency is the mean over the last 32 reference cycles (doc/failures/logic-bench-settled-frequency.md). In the CI run of commit ab7173b it missed 4 of 200 checks, all in the listed 25% downward hop at slow, which no slow band spans (doc/failures/logic-slow-band-span.md). With the pump table indexed by the INT and FRAC registers (tests/faults/pump_table_registers.patch on a copy) it misses 7 (doc/results/logic-faults.md).

## Lock run

Lock is shown at each corner by the two runs that the specification allows, because the whole transistor loop costs 130 to 146 CPU minutes for 10 us (doc/results/lock-full.md).

Before either run the bench runs the bias and the pump alone for 9 us with the reference running, cp_en high, the pump idle at its code and vctrl held at the searched voltage, as the sequencer leaves them when the loop closes (10.5 us of bias settling and the search). The bias's unit current comes from a switched capacitor charged at the reference rate, so its operating point with the clock at rest is not its running state: at fast icpref starts 21% low and settles within 0.1% after about 6 us. The run checks that icpref moves less than 0.1% over its last 18 reference periods and carries the voltage of every node of the bias and the pump into the settling, ten-cycle and whole runs as initial conditions. It ends with UP held on for 0.45 us and then DN, and the mean of the two currents into the held vctrl is the Icp against which the ten-cycle run's charge is judged.

The settling run has the bias, PFD, pump and filter on transistors, a behavioural oscillator (the tuning curve of the searched band, from short runs of the transistor chain of bias, vtoi, ring and buffer at that corner) and a phase-domain divider (the divider delay measured in a probe run of the whole deck), with the MASH in d_cosim. The ring's phase is integrated as its deviation from the nominal phase, so the divider edges are placed to a fraction of a picosecond, and a comb of breakpoints around each reference edge makes the time step resolve them (corners every 70 ps where divider edges and pump pulses fall in lock, thinner on the flanks and while the initial error is pulled in, doc/failures/ci-cpu-budget.md). The run starts from the searched band, the table's pump code, the C1 and vctrl voltage of 985 MHz and a 2 ns phase error, steps FRAC from 0.625 to 0.75 at 4 us and ends at 9 us. The 64 cycles judged before the step start at 2.4 us, where the four 16-cycle means spanned 1.3, 8.4 and 0.5 ps at typ, slow and fast in the CI run of commit ab7173b.

The ten-cycle run is the whole transistor deck at 985 MHz started in lock: C1 and vctrl at the voltage where the chain runs at 985 MHz, the modulator released at a boundary of its 16-cycle sequence and the reference placed on the divider edge that the probe run found. After two dropped cycles the reference moves 0.3 ns early for four cycles and 0.3 ns late for four. Every divider period must count the modulator's ratio, and the late-less-early pump charge, with the modulator's own phase error taken out, must have the sign that corrects the error and lie strictly between 0.5 and 1.5 times Icp x 2.4 ns, Icp being the pump's current at its code measured at the end of the bias start. Power is read from this run.

The figures of the table below are the lock bench's in the CI run of commit ab7173b (schematic, and the model for its fits). Locked means that the settling run has no slip, every phase error within 2.5 VCO periods, and four consecutive 16-cycle means spanning less than 20 ps just before the step and at the end, with no loop model in the decision, and that the ten-cycle run holds.

| Figure | typ | slow | fast |
|---|---|---|---|
| searched band, pump code from the table | 1, 29 | 0, 24 | 3, 39 |
| vctrl at 985 MHz (V) | 0.517 | 0.444 | 0.697 |
| pump current at the end of the bias start, UP / DN (uA) | 21.30 / 21.31 | 19.50 / 19.53 | 26.31 / 26.40 |
| 16-cycle span before the step / at the end (ps) | 1.34 / 0.10 | 8.35 / 0.58 | 0.46 / 0.16 |
| static phase offset in the settling run (ps) | -0.5 | -1.6 | 16.5 |
| spread of the divider edges' delay from the behavioural phase (ps) | 0.76 | 0.42 | 0.94 |
| ten-cycle run: wrong counts, charge share of Icp x 2.4 ns | 0, 1.070 | 0, 1.153 | 0, 1.043 |
| locked | 1 | 1 | 1 |
| power (mW) | 1.753 | 1.508 | 2.153 |
| model_error_pct | 1.5 | 5.4 | 5.2 |
| loop fit of the settling run: unity gain (MHz), phase margin (deg), offset (ps) | 0.926, 56.7, -2.7 | 0.917, 60.4, -7.4 | 0.903, 52.5, 11.5 |
| loop fit of the model | 0.940, 57.5, -7.6 | 0.962, 61.7, -18.7 | 0.939, 53.3, 23.2 |
| unity gain of the model's own sampled loop at the same band and code (MHz) | 0.940 | 0.983 | 0.906 |
| CPU minutes: chain, bias start, probe, settling, ten-cycle, model measurements, whole bench | 1.9, 1.3, 1.0, 6.8, 3.5, 3.5, 18.0 | 2.3, 1.4, 0.9, 6.7, 3.1, 3.2, 17.4 | 2.2, 1.3, 1.0, 7.0, 3.3, 3.5, 18.2 |

Every corner locks by both runs. The settling run starts the bias and pump from their running state (doc/failures/settle-bias-start.md), and the ten-cycle run is judged against the pump's current measured in that state (doc/failures/ten-cycle-pump-current.md). With the pump made linear the static offset fell from 256, 155 and 302 ps to within 17 ps, and the ten-cycle share at slow from 1.455 to 1.153; the project row ten_cycle_charge_share holds the share within 0.8 to 1.2, inside the run's own 0.5 to 1.5. The model's step fit lies within 5% of its own small-signal loop at every corner (model_small_signal_agreement), and its spread over the 16 placements of the step in the modulator's pattern is printed as the model_fit_spread rows. The ten-cycle run starts from the probe's operating point, given to Newton as .nodeset. The settling run's behavioural oscillator and the event-driven model take a static tuning curve and leave out the feed's pole, which the sampled loop carries (pending as feed_pole_settling).

For the model comparison the bench runs the model bench's measurements in lock mode: the searched band's tuning curve alone, the phase detector and the pump at the lock's vctrl and rail, the bias started from the bench's own bias start, and the pump swept against the divider's lag at the lock's code, in 10 ps steps from -100 to +100 ps and coarser out to 3 ns (doc/model_bench.md, doc/failures/model-pump-charge.md). The model then runs the same FRAC step from the same preset. model_agreement compares each record's 16-cycle means with its own final value, as before. Beside it the bench fits one loop to each record by `measure::fit_loop` (a third-order type-II loop in unity-gain frequency and phase margin, with the modulator's pattern taken out, the static offset its final value) and prints the model's differences from the run as the project rows model_bandwidth_agreement, model_phase_margin_agreement and model_offset_agreement. A model with C2 doubled fails the phase-margin row at slow, 8.13 deg on the slow record of the CI run of commit 988cc84 measured again (doc/results/model-fit.md). The settling and ten-cycle runs keep ngspice's default reltol; `make lock-tolerance` reruns both at 1e-4, and at every corner they still lock, the static offset moves by at most 10.8 ps (at fast) and the charge share by at most 0.013 (doc/results/lock-tolerance.md). doc/plots/agreement.png shows the model against the settling run at slow, drawn from the CI run of commit ab7173b.

The whole transistor run stays as `make lock-full CORNER=...`. At commit 4448d78 it locked at typ, slow and fast in 140, 131 and 146 CPU minutes of whole deck, and with the pump sweep of commit c8de8b7 the model agreed with it within 3.8, 16.2 and 6.2% at typ, slow and fast (doc/results/lock-full.md).
