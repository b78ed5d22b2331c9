# poptile

poptile is a fractional-N ring PLL clock IP for the per-tile DVFS clocks of a many-core accelerator on IHP SG13G2. It multiplies a 40 MHz reference to any frequency from 0.55 to 1.0 GHz at every crossing of its 1.14 to 1.26 V supply and -40 to 125 C with typical, slow and fast devices (schematic and model, doc/results/crossings.md), drives the tile's 100 fF clock load, and is retuned while the tile runs. Its feedback divider is a true single-phase clock (TSPC) pulse-swallow divider: a TSPC 3/4 prescaler with reset and NOR mode control ahead of TSPC program and swallow counters, dividing by every integer from 12 to 31. Logic at the reference rate starts the loop, searches the band, sets the pump current from a table, watches lock and carries out frequency hops, and a second-order MASH 1-1 moves the ratio every reference cycle.

This version holds every analog block as a transistor subcircuit, the whole logic in SystemVerilog, the event-driven loop model around the Verilated logic with the bench that fits it at each corner, and lock shown at each corner by the two runs that the specification allows. The prescaler layout, the reference-spur bench, the OpenROAD flow and the deliverables for integration are not built yet and stand in signoff/pending.

## Block diagram

```
              +------------------------- logic (rtl/, on ref_clk and clk_div) ---------------------------+
              | registers  sequencer  band search  pump table  lock detect  watchdog  hop  MASH 1-1     |
              +---+---------+-----------+------------+-------------+----------------+-----------------+
              cp_en    force_mid     icp[6:0]     band[2:0]       clk_en       ratio_p, ratio_s
                |          |            |            |               |                |
ref_clk --> pfd --> cp ----> filter --vctrl--> vtoi --> ring --> buffer --+--> clk_out (100 fF)
             ^       ^                          ^        |                |
             |      bias (SC unit current) -----+  vrail-+                +--> prescaler --> counters
             |                                                            |                     |
             +---------------------------- clk_div <----- retime <--------+---------------------+
```

Each analog leaf is one subcircuit in circuits/, and the top subcircuit poptile (circuits/poptile.sp) only connects them. Ports, the nets between blocks, the logic's registers and the model's parameter file are listed in doc/interfaces.md.

| Block | File | Design |
|---|---|---|
| bias | circuits/bias.sp | cascoded beta multiplier on rppd with start-up, and the pump's unit current from a switched cap_cmim charged to a replica of the ring rail at the reference rate |
| vtoi | circuits/vtoi.sp | complementary-input OTA forcing vctrl across rppd, plus a fixed offset current of 50 uA, clamped at the window top; its bias line is low-passed near 30 kHz (170 kohm, 30 pF), with the resistor bypassed from pll_en until cp_en rises, its output mirror is degenerated and its output cascode's gate sits low enough to keep it saturated, and ictl is mirrored only by 1.5 into the ring's rail, all to cut the noise and supply ripple fed to the ring; with pll_en low its mirror gates and gp are held off and switches in the PMOS pair's sources open |
| ring | circuits/ring.sp | three inverters on one rail fed by a cascoded PMOS source of three units, mirrored from a two-unit master whose input is held to vdd by 7.5 pF against supply ripple, C/2C/4C cap_cmim bank per stage |
| buffer | circuits/buffer.sp | self-biased AC-coupled level shifter whose input is held at vdd while pll_en is low, glitch-free enable, 100 fF driver and two ungated branches |
| prescaler | circuits/prescaler.sp | TSPC 3/4 prescaler, two TSPC flip-flops with reset and two NOR mode gates; each flop output has a keeper that acts only while its clock is low |
| counters | circuits/counters.sp | TSPC program (P) and swallow (S) counters, P and S loaded at the end of count, N = 4P - S, keepers as in the prescaler |
| retime | circuits/retime.sp | static master-slave flip-flop retiming the divider output on a delayed ring edge |
| pfd | circuits/pfd.sp | tri-state PFD of kit flip-flops with a gate-delay reset, held in reset while cp_en is low |
| cp | circuits/cp.sp | cascoded current-steering pump with an OTA-held dummy branch and a 7-bit DAC of 0.75 uA steps; UP and DN reach their four switch gates through the same three stages, each ending in an inverter sized for its gate; the DN mirror's reference loop has a dominant node with a series zero and a follower with a fixed sink, the units of a DAC bit that is off are steered to vdd, and the mirror gates are held off while pll_en is low |
| filter | circuits/filter.sp | 9.4 kohm rppd with 56 pF and 3.7 pF cap_cmim (zero at 0.30 MHz, pole-to-zero ratio 16), and a force network of 3 kohm rppd legs switched at the rails onto C1, with a copy of either leg switched in beside it to force about vdd/3 or 2 vdd/3 |
| window | circuits/window.sp | two comparators on vctrl against an rppd ladder at 7/24 and 17/24 of vdd (the window edges 0.35 V and vdd - 0.35 V at 1.2 V), weak-inversion pairs of 1 uA with a few mV of hysteresis, tens of ns slow so that the pump's ripple does not reach its outputs, off with pll_en low |

No block is laid out yet, so every circuit figure below is from the schematic, with junction areas and estimated wire loads.

## Logic and loop model

The logic (rtl/, top poptile_logic, described in doc/logic.md) holds the register block, the start-up sequencer (10.5 us for the bias, then about 61 us in which every band is counted at two force levels, vdd/6 either side of vmid, and its reach stored, then 1.2 us of force to vmid and the search), the band search (three binary 32-cycle counts, then the nearer of the chosen band and its neighbour over 64 cycles, kept only if its stored reach holds the target), the pump table indexed by band, INT and FRAC[15:14], the lock detector with its Gray count sampled on the falling reference edge and the vctrl window comparator, which keeps a pinned loop from ever reading locked, the reference watchdog, and hop control with fallback, upward ramp, saturating boost and runaway recovery. Every count holds the divider with div_en and releases it on a reference edge, so it reads floor(W f / f_ratio) exactly. A hop is taken in band whenever the running band's stored reach holds the new target, a hop to a target that no band holds sets cal_fail and leaves the loop running, and a busy time-out restores the previous ratio whatever auto_relock says. The calibration's ratio 12 is loaded into a cleared modulator and the dither waits for the calibration's end, so that no residue carries the ratio to 11 (doc/failures/logic-calibration-ratio.md). The pump table (rtl/pump_table.svh) is generated by `make pump-table` from the typical, slow and fast parameter files: each entry puts the geometric mean of the three corners' unity-gain frequencies at 0.9 MHz, and every corner uses the one table.

The loop model (tools/model/, described in doc/model.md) is an event-driven C++17 simulator around the Verilated logic. Between reference edges, divider edges and PFD resets it solves the filter exactly and integrates the ring's phase over the fitted tuning curve of the selected band. It runs at about 500,000 reference cycles per CPU second. The model bench (benches/model, described in doc/model_bench.md) measures every block at its corner in short ngspice runs (tuning curves of all eight bands through the whole chain, the pump at codes 8 to 127 fed by the bias, the filter's R, C1 and C2 from an AC fit, vmid and the force time constant, the PFD overlap and the divider delay), writes the parameter file, adds the noise measurement at the slow corner, where the jitter row is judged, and runs the model's analyses. At typical it compares its fresh file with the committed one (row parameter_drift). The committed files tests/cases/model_typ.params, model_slow.params and model_fast.params are generated by `make model-params` and feed the pump table, and the first two the logic bench. The bench also measures the pole of the ring's current feed by a vctrl step through the chain, which the sampled loop and the jitter loop carry (row feed_phase). Every loop of the model (the event-driven loop, the sampled loop behind bandwidth and phase margin, and the linear loop of the jitter estimate) takes one pump gain, the mean slope of the pump's swept charge over the lags that the dithered modulator occupies in lock.

Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse sensitivity comes from 20 charge kicks into a ring node and 4 into its rail in one transient, read against an unkicked run, and its device noise from .noise at 20 bias points across the cycle. The pump, filter resistor, bias and vtoi come from .noise at the lock point. The model shapes each source through the fitted linear loop and adds the modulator's quantization from the event-driven loop running the dithered MASH, which carries the pump's nonlinearity. The phase noise by source at the slow corner is in doc/plots/phase_noise.png.

## Results

Every figure below comes from one whole `signoff run signoff/poptile.toml` in the CI run of a clean clone of commit 33adcec with ngspice 45 and the kit's corner models: typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives), except where the row says otherwise. Source says whether a figure comes from the schematic (no block is laid out yet) or from the loop model fitted to schematic block runs at the same corner. Rows marked open stand in signoff/pending with their reason.

| Row | Limit | typ | slow | fast | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 0.55 GHz | 0.368 | 0.300 | 0.457 | ring | schematic | met |
| range_high | at least 1.0 GHz | 1.37 | 1.15 | 1.60 | ring | schematic | met |
| band_overlap | at least 15% | 60.0 | 48.8 | 66.8 | ring | schematic | met |
| search_coverage | 0 misses | 0 | 0 | 0 | model | model | met |
| division | 0 wrong counts | 0 | 0 | 0 | divider | schematic | met |
| division_cases | at least 60 cases | 60 | 60 | 60 | divider | schematic | met |
| bandwidth_low | at least 0.7 MHz | 0.888 | 0.863 | 0.881 | model | model | met |
| bandwidth_high | at most 1.3 MHz | 0.961 | 1.016 | 0.961 | model | model | met |
| phase_margin | at least 50 deg | 55.8 | 54.2 | 54.7 | model | model | met |
| hop_in_band | at most 6 us | 4.35 | 5.05 | 4.10 | model | model | met |
| hop_cross_band | at most 12 us (stretch) | 10.3 | 10.9 | 10.0 | model | model | met (stretch) |
| jitter | at most 35 ps rms, slow |  | 31.91 |  | model | model, estimated from device noise | met |
| jitter_stretch | at most 25 ps rms, slow (stretch) |  | 31.91 |  | model | model, estimated from device noise | missed (stretch) |
| supply_jitter | at most 5 ps pk-pk, slow |  | 4.91 |  | supply | schematic | met |
| supply_jitter_every_corner | at most 5 ps pk-pk (stretch) | 3.33 | 4.91 | 2.81 | supply | schematic | met (stretch) |
| power | at most 50 mW, typ | 1.78 |  |  | lock, ten-cycle run | schematic | met |
| lock_typ | locked at typ | 1 |  |  | lock, both runs | schematic | met |
| lock_corners | locked at every corner | 1 | 1 | 1 | lock, both runs | schematic | met |
| model_agreement | at most 20% | 2.10 | 5.70 | 5.60 | lock, settling run and model | schematic and model | met |
| logic_bench | 0 failed checks | 6 |  |  | logic | model | open |
| logic_cases | at least 8 cases | 28 |  |  | logic | model | met |
| reset_unknowns | 0 unknown outputs | 0 |  |  | logic | RTL in Icarus | met |
| loop_gain_product | within 10% of the design product | 3.19 | 6.97 | 3.44 | model | model | met |
| feed_phase (project row) | at most 10 deg | 5.10 | 7.39 | 3.84 | model | model | met |
| parameter_drift | at most 1%, typ | 0 |  |  | model | schematic | met |
| model_bandwidth_agreement | at most 10% | 1.70 | 5.11 | 4.28 | lock, settling run and model | schematic and model | met |
| model_phase_margin_agreement | at most 3 deg | 0.480 | 1.15 | 1.02 | lock, settling run and model | schematic and model | met |
| model_offset_agreement | at most 30 ps | 2.00 | 12.3 | 14.4 | lock, settling run and model | schematic and model | met |
| model_small_signal_agreement (project row) | at most 5% | 1.11 | 1.38 | 2.07 | lock, model alone | model | met |
| model_fit_spread_bandwidth (project row) | at most 10% | 1.32 | 1.97 | 1.32 | lock, model alone | model | met |
| model_fit_spread_phase_margin (project row) | at most 3 deg | 1.45 | 1.22 | 1.64 | lock, model alone | model | met |
| model_fit_spread_offset (project row) | at most 30 ps | 3.80 | 4.10 | 2.10 | lock, model alone | model | met |
| static_phase_offset (project row) | within 50 ps | 11.9 | 8.10 | 3.70 | lock, settling run | schematic | met |
| ten_cycle_charge_share (project row) | 0.8 to 1.2 | 1.08 | 1.15 | 1.03 | lock, ten-cycle run | schematic | met |
| vtoi_kv_flatness | Kv within 15% of its mean | 3.35 | 9.05 | 8.59 | vtoi | schematic | met |
| ring_duty_low | at least 45% | 48.5 | 48.4 | 48.7 | ring | schematic | met |
| ring_duty_high | at most 55% | 49.6 | 49.7 | 51.2 | ring | schematic | met |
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
| bias_supply_rejection | at most 0.05% of the ring's rail current | 0.432 | 1.00 | 0.361 | bias | schematic | open |
| bias_start_up (project row) | at most 9 us | 6.90 | 8.40 | 7.15 | bias | schematic | met |
| bias_bypass_step (project row) | at most 0.1% | 0.023 | 0.017 | 0.035 | bias | schematic | met |
| force_settle | at most 1 us | 0.510 | 0.634 | 0.409 | filter | schematic | met |
| force_ends_settle (project row) | at most 1 us | 0.291 | 0.359 | 0.234 | filter | schematic | met |
| force_level_error (project row) | at most 5 mV | 0.757 | 1.19 | 0.484 | filter | schematic | met |
| filter_zero | loop zero within 30% of the design's 0.30 MHz | 0.454 | 18.6 | 25.1 | filter | schematic | met |
| temperature_hold | at least 30 mV, slow and fast |  | 90.3 | 91.8 | temperature | schematic | met |
| standby_current | at most 1040 nA | 53.7 | 770 | 31.7 | standby | schematic | met |
| window_threshold (project row) | at most 25 mV | 2.75 | 20.5 | 21 | window | schematic | met |
| window_delay (project row) | at most 100 ns | 32.4 | 37.9 | 21.7 | window | schematic | met |
| window_offset (project row) | at most 10 mV, 10 mismatch samples | 5.63 |  |  | window | schematic | met |

The rows of the spur bench (ref_spur) and of the OpenROAD flow (route_violations, setup_slack, hold_slack, logic_power) have no bench yet and are open, and so is the goal on total power, which waits for the flow's logic power. The prescaler's own configuration (signoff/prescaler.toml) holds the row prescaler_fmax of the drawn cell, which is open until the layout exists; on the schematic the prescaler divides by 3 and 4 alternately up to 2.35, 1.65 and 3.35 GHz at typ, slow and fast (prescaler bench, CI run of commit 33adcec).

The jitter at slow is 31.91 ps rms against 35 ps (model bench at slow in the CI run of commit 33adcec, estimated from simulated sensitivities and device noise). Its quantization part comes from the event-driven loop running the dithered modulator with no device noise, so it carries what is left of the pump's bend: 22.25 ps, where the linear loop at the same pump gain gives 21.49 ps (30.16 and 25.88 ps before the pump was made linear). The ring's current feed (bias and vtoi, referred to vctrl) adds 21.58 ps, the ring 6.96 ps, the filter resistor 2.44 ps and the pump 1.86 ps. The feed's term is now the largest after quantization, and its noise above 1 MHz is thermal in the devices that carry the feed current (doc/failures/feed-noise-bands.md); the 25 ps stretch is missed. The history of the row is in doc/failures/jitter-event-driven.md. The phase noise by source is in doc/plots/phase_noise.png, drawn from the model bench's table at slow in the same CI run.

The rail current's supply rejection is now read where the review asked, on the ring's rail current with the ring loading the vtoi at the window top, and misses its 0.05% at every corner (0.432, 1.004 and 0.361%), while supply_jitter is met at every corner (4.91 ps at slow) and 2.995 ps at the fast, hot, low-supply crossing (doc/results/crossings.md). The remaining ripple is the master-to-rail ratio error (doc/failures/ring-supply-ripple.md, pending as bias_supply_rejection).

Two circuit faults are planted as patches that the sign-off applies to a copy (tests/faults/). The filter resistor drawn at half its length reads filter_zero 100.2, 62.2 and 149.1% at typ, slow and fast against 30%, caught in the CI run of commit 33adcec. The UP switch's final inverter with a minimum pull-down reads jitter 34.79 ps at slow against 35 ps in the same run, so it is not caught and stands in signoff/pending: it was caught by 0.31 ps before the vtoi's offset was cut, which lowered the jitter with and without the slip (31.91 ps unpatched). The slip still moves the model far, loop_gain_product to 32.1% at slow and the folded quantization to 28.05 ps, but that row is judged at every corner, and a fault aimed at it would run the model bench three times in CI. No circuit fault is therefore caught by a model row now.

hop_in_band is read by the model bench at every corner over six hops in each band, both ways between its lowest, middle and highest codes. A band's codes are the targets whose vctrl lies at least 30 mV (the temperature-hold margin) inside the window and inside the band's reach at the two calibration levels, taken on a 2.5 MHz grid (ratios in sixteenths), because a FRAC within a few thousandths of an integer makes the modulator's pattern so long that the frequency C1 sets moves by up to 150 ppm over the 32 cycles the settling test averages. Before each hop the loop is locked at a code that the search keeps in that band and then moved in band to the hop's first code. Over every band the CI run of commit 33adcec gave 4.35, 5.05 and 4.10 us at typ, slow and fast (model), and hop_cross_band 10.25, 10.85 and 10.03 us. Codes within a few thousandths of an integer ratio are not covered: there the modulator's pattern moves the 32-cycle mean by up to 150 ppm in lock, so the settling test cannot judge them (pending as hop_off_grid_codes).

The logic bench (benches/logic, doc/logic.md) runs the reset test and 28 cases around the model with the Verilated logic in the loop, on the committed typical and slow parameter files: cold starts at 985 MHz (with and without dither), 640 MHz and 1 GHz (ratio 25), in-band hops of 4% and across the whole of the widest slow band both ways, a cross-band hop, refused and staged writes, band and override writes while locked, start-up reaches read against the model's tuning curves at typ and slow, targets that no band reaches (880 MHz on a narrowed typical ring, 1 GHz on a slow ring whose band 0 tops out at 860 MHz, a cold start out of reach), rings pinned 0.2% and 0.05% off their target, which never read locked, a hop that cannot lock with auto_relock off, which falls back, the reference stopped, and the boost's saturation. Expected pump codes come from the generated table, registers from a snapshot before a refused write, frequencies from the model, and a settled frequency is the mean over the last 32 reference cycles (doc/failures/logic-bench-settled-frequency.md). In the CI run of commit 33adcec it missed 6 of 200 checks, both cases listed in signoff/pending. In the 25% downward hop at slow, band 1 now spans the hop over the window (659.6 to 947.0 MHz against 912.6 to 684.4 MHz), but its stored reach, counted at the two calibration levels, starts at 693.75 MHz, so the hop is searched again and busy lasts 13.53 us against 12 (doc/failures/logic-slow-band-span.md). The case that checks the busy time-out's fallback slows the ring 3% after calibration so that the widest band's top code leaves its reach; with the vtoi's 50 uA offset the band's span is wider, the slowed ring still reaches that code, the hop locks there, and the fallback that the case checks is not exercised. With the pump table indexed by the INT and FRAC registers (tests/faults/pump_table_registers.patch on a copy) it misses 7 (doc/results/logic-faults.md).

## Lock run

Lock is shown at each corner by the two runs that the specification allows, because the whole transistor loop costs 130 to 146 CPU minutes for 10 us (doc/results/lock-full.md).

Before either run the bench runs the bias and the pump alone for 9 us with the reference running, cp_en high, the pump idle at its code and vctrl held at the searched voltage, as the sequencer leaves them when the loop closes (10.5 us of bias settling and the search). The bias's unit current comes from a switched capacitor charged at the reference rate, so its operating point with the clock at rest is not its running state: at fast icpref starts 21% low and settles within 0.1% after about 6 us. The run checks that icpref moves less than 0.1% over its last 18 reference periods and carries the voltage of every node of the bias and the pump into the settling, ten-cycle and whole runs as initial conditions. It ends with UP held on for 0.45 us and then DN, and the mean of the two currents into the held vctrl is the Icp against which the ten-cycle run's charge is judged.

The settling run has the bias, PFD, pump and filter on transistors, a behavioural oscillator (the tuning curve of the searched band, from short runs of the transistor chain of bias, vtoi, ring and buffer at that corner) and a phase-domain divider (the divider delay measured in a probe run of the whole deck), with the MASH in d_cosim. The ring's phase is integrated as its deviation from the nominal phase, so the divider edges are placed to a fraction of a picosecond, and a comb of breakpoints around each reference edge makes the time step resolve them (corners every 70 ps where divider edges and pump pulses fall in lock, thinner on the flanks and while the initial error is pulled in, doc/failures/ci-cpu-budget.md). The run starts from the searched band, the table's pump code, the C1 and vctrl voltage of 985 MHz and a 2 ns phase error, steps FRAC from 0.625 to 0.75 at 4 us and ends at 9 us. The 64 cycles judged before the step start at 2.4 us, where the four 16-cycle means spanned 2.2, 5.0 and 1.5 ps at typ, slow and fast in the CI run of commit 33adcec.

The ten-cycle run is the whole transistor deck at 985 MHz started in lock: C1 and vctrl at the voltage where the chain runs at 985 MHz, the modulator released at a boundary of its 16-cycle sequence and the reference placed on the divider edge that the probe run found. After two dropped cycles the reference moves 0.3 ns early for four cycles and 0.3 ns late for four. Every divider period must count the modulator's ratio, and the late-less-early pump charge, with the modulator's own phase error taken out, must have the sign that corrects the error and lie strictly between 0.5 and 1.5 times Icp x 2.4 ns, Icp being the pump's current at its code measured at the end of the bias start. Power is read from this run.

The figures of the table below are the lock bench's in the CI run of commit 33adcec (schematic, and the model for its fits). Locked means that the settling run has no slip, every phase error within 2.5 VCO periods, and four consecutive 16-cycle means spanning less than 20 ps just before the step and at the end, with no loop model in the decision, and that the ten-cycle run holds.

| Figure | typ | slow | fast |
|---|---|---|---|
| searched band, pump code from the table | 1, 28 | 0, 24 | 2, 33 |
| vctrl at 985 MHz (V) | 0.619 | 0.553 | 0.624 |
| pump current at the end of the bias start, UP / DN (uA) | 20.54 / 20.59 | 19.45 / 19.52 | 21.47 / 21.52 |
| 16-cycle span before the step / at the end (ps) | 2.19 / 0.53 | 4.95 / 0.18 | 1.45 / 0.59 |
| static phase offset in the settling run (ps) | 11.9 | 8.1 | 3.7 |
| spread of the divider edges' delay from the behavioural phase (ps) | 0.87 | 0.31 | 0.65 |
| ten-cycle run: wrong counts, charge share of Icp x 2.4 ns | 0, 1.076 | 0, 1.145 | 0, 1.027 |
| locked | 1 | 1 | 1 |
| power (mW) | 1.783 | 1.539 | 2.023 |
| model_error_pct | 2.1 | 5.7 | 5.6 |
| loop fit of the settling run: unity gain (MHz), phase margin (deg), offset (ps) | 0.894, 56.4, 7.3 | 0.897, 60.2, 3.7 | 0.898, 52.4, -5.9 |
| loop fit of the model | 0.909, 56.9, 5.2 | 0.943, 61.3, -8.6 | 0.936, 53.4, 8.6 |
| unity gain of the model's own sampled loop at the same band and code, the ring's gain the tuning curve's secant over the step (MHz) | 0.899 | 0.956 | 0.917 |
| CPU minutes: chain, bias start, probe, settling, ten-cycle, model measurements, whole bench | 2.8, 1.5, 1.0, 8.1, 3.9, 4.3, 21.5 | 2.5, 1.6, 1.1, 8.4, 3.4, 3.9, 20.9 | 2.4, 1.6, 1.2, 8.4, 3.9, 4.5, 22.0 |

Every corner locks by both runs. The settling run starts the bias and pump from their running state (doc/failures/settle-bias-start.md), and the ten-cycle run is judged against the pump's current measured in that state (doc/failures/ten-cycle-pump-current.md). With the pump made linear the static offset fell from 256, 155 and 302 ps to within 17 ps, and now reads within 12 ps, and the ten-cycle share at slow fell from 1.455 to 1.145; the project row ten_cycle_charge_share holds the share within 0.8 to 1.2, inside the run's own 0.5 to 1.5. The model's step fit lies within 5% of its own small-signal loop at every corner (model_small_signal_agreement), whose ring gain is the tuning curve's secant over the step, because the model's curve is linear between measured points and its slope jumps at each (doc/failures/model-small-signal-kink.md), and its spread over the 16 placements of the step in the modulator's pattern is printed as the model_fit_spread rows. The ten-cycle run starts from the probe's operating point, given to Newton as .nodeset. The settling run's behavioural oscillator and the event-driven model take a static tuning curve and leave out the feed's pole, which the sampled loop carries (pending as feed_pole_settling).

For the model comparison the bench runs the model bench's measurements in lock mode: the searched band's tuning curve alone, the phase detector and the pump at the lock's vctrl and rail, the bias started from the bench's own bias start, and the pump swept against the divider's lag at the lock's code, in 10 ps steps from -100 to +100 ps and coarser out to 3 ns (doc/model_bench.md, doc/failures/model-pump-charge.md). The model then runs the same FRAC step from the same preset. model_agreement compares each record's 16-cycle means with its own final value, as before. Beside it the bench fits one loop to each record by `measure::fit_loop` (a third-order type-II loop in unity-gain frequency and phase margin, with the modulator's pattern taken out, the static offset its final value) and prints the model's differences from the run as the project rows model_bandwidth_agreement, model_phase_margin_agreement and model_offset_agreement. A model with C2 doubled fails the phase-margin row at slow, 8.13 deg on the slow record of the CI run of commit 988cc84 measured again (doc/results/model-fit.md). The settling and ten-cycle runs keep ngspice's default reltol; `make lock-tolerance` reruns both at 1e-4, and at every corner they still lock, the static offset moves by at most 10.8 ps (at fast) and the charge share by at most 0.013 (doc/results/lock-tolerance.md). doc/plots/agreement.png shows the model against the settling run at slow, drawn from the CI run of commit 33adcec.

The whole transistor run stays as `make lock-full CORNER=...`. At commit 4448d78 it locked at typ, slow and fast in 140, 131 and 146 CPU minutes of whole deck, and with the pump sweep of commit c8de8b7 the model agreed with it within 3.8, 16.2 and 6.2% at typ, slow and fast (doc/results/lock-full.md).

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the benches of signoff/poptile.toml at the typical, slow and fast corners and holds every figure to the limits of signoff/poptile.limits.toml, an unchanged copy of the locked limits; signoff/prescaler.toml does the same for the drawn prescaler. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | what CI runs: set-up, the unit tests, the MASH testbench and the logic's reset test in Icarus, and `signoff run` on each configuration in signoff/ |
| `make lock` | the lock bench (settling run and ten-cycle run) at one corner (`CORNER=typ` by default) |
| `make lock-full CORNER=slow` | the whole transistor lock run at one corner, 130 to 146 CPU minutes of whole deck |
| `make sim BENCH=model CORNER=slow` | one bench at one corner |
| `make model-params` | the committed typical, slow and fast model parameter files, measured again |
| `make pump-table` | rtl/pump_table.svh from the three parameter files |
| `make crossing-supply` | the supply bench at the fast, hot, low-supply crossing (doc/results/crossings.md) |
| `make crossing-range` | the ring, model and temperature benches at every crossing of the supply and temperature extremes that the three corners leave out, about 160 CPU minutes (doc/results/crossings.md) |
| `make lock-tolerance CORNER=slow` | the lock bench's settling and ten-cycle runs again at a tenth of the default reltol |
| `make logic-case CASE=reference_stopped` | one case of the logic bench as a test, failing when it misses (the logic fault's judge) |
| `make model-eval` | the model's analyses on the committed parameter files, in seconds |
| `make tables` | the gm/ID and inverter-delay tables in tables/, regenerated from ngspice |
| `make plots`, `make phase-noise-plot` | the plots in doc/plots/ |

`.ci/run` prints its own CPU minutes at the end (user and system time of the script and everything it waited for), and signoff's job count comes from `nproc`. The CI run of commit 33adcec (a clean clone, an empty HOME, 8 cores, nothing else running) passed in 47 minutes and printed 185.6 CPU minutes, over the 180 that a two-core machine allows (pending as ci_cpu). The benches that the last changes left alone took 8 to 21% longer than in the CI run of commit ab7173b (the divider 7.2 to 7.4 CPU minutes a corner against 6.2 to 6.5, the prescaler configuration 1.2 to 2.9 against 1.0 to 2.4, the pump 2.7 to 2.9 against 2.5), and the temperature bench's 550 MHz case added about 1 CPU minute at each of its two corners. The faults check took 13 minutes of wall time, most of it the pump fault's model bench at slow (12.8 CPU minutes), and the prescaler configuration about 3. The filter fault (filter_zero at 100.2, 62.2 and 149.1% against 30 at typ, slow and fast) and the logic fault (`make logic-case CASE=reference_stopped` on the patched copy) were caught, and the pump fault (jitter at 34.79 ps against 35 at slow) was not and stands in signoff/pending. The verdict was SIGNOFF OPEN for both configurations, every miss on the open-item list. The CI run of commit ab7173b printed 155.9 CPU minutes (doc/results/ci-ab7173b.md), that of commit 509a9e7 162.4, and earlier runs 186.9 and 192.6 (d388514), 159.0 (988cc84), 183.5 (ede7ba2), 189.4 (7eff23f), 244.6 (de8c8ae) and about 370 (49c50d3); one bench's CPU minutes have moved by up to about 25% between runs of one commit.

| Bench, CPU minutes a corner in that run | typ | slow | fast |
|---|---|---|---|
| lock | 21.5 | 20.9 | 22.0 |
| model | 10.6 | 13.2 | 11.8 |
| divider | 7.3 | 7.2 | 7.4 |
| temperature |  | 2.9 | 3.5 |
| bias | 3.0 | 2.9 | 2.8 |
| pump | 2.7 | 2.9 | 2.9 |
| supply | 2.1 | 2.0 | 2.7 |
| ring | 2.8 | 2.7 | 2.9 |
| prescaler (its own configuration) | 2.2 | 1.2 | 2.9 |
| pump_mismatch, filter, standby, vtoi and window together | 0.4 | 0.3 | 0.4 |
| pump_mismatch's 30 and the window's 10 mismatch samples at typ | 1.6 |  |  |
| pump fault: model bench at slow |  | 12.8 |  |

The lock, model and temperature benches' figures are those they print; the deck benches' are the wall time of their run folders, each a single ngspice process on its own core. The build, the unit and RTL tests, the logic bench and the filter and logic faults took the rest. Against the per-corner budgets of the plan, the lock bench (16), the model bench (8), the divider (3, doc/failures/divider-bench-iteration-floor.md) and the bias, ring, supply and temperature benches (2) are over (pending as lock_cpu and divider_cpu); the spur bench, the flow, the drawn prescaler and the layout fault are still to come within the 180 (doc/failures/ci-cpu-budget.md).

## Documents

| File | Contents |
|---|---|
| doc/interfaces.md | ports of every block, of the top and of the logic, the registers, the modulator's co-simulation and the model parameter file |
| doc/logic.md | the logic: crossings, start-up, search, lock detection, hops and status |
| doc/model.md | the loop model's events, equations and analyses |
| doc/model_bench.md | what the model bench measures and how |
| doc/design_review.rst | the findings of the design review, their fixes and the runs that cover them |
| doc/results/lock-full.md | the whole transistor lock runs |
| doc/results/model-fit.md | the loop fit of the model against the settling run, and the C2-doubled model caught |
| doc/results/crossings.md | benches run at crossings of process, supply and temperature |
| doc/results/lock-tolerance.md | the lock bench's settling and ten-cycle runs at a tenth of the default reltol |
| doc/results/ci-ab7173b.md | the results of the CI run of commit ab7173b, the last before the vtoi's offset was cut to 50 uA |
| doc/results/ci-509a9e7.md | the results of the CI run of commit 509a9e7, the last before the second analog cut |
| doc/failures/ | one note per design failure met, with its cause and fix |
| doc/plots/ | tuning curves, the first loop's lock transient, phase noise by source at slow, the model against the settling run |
| tables/ | sizing tables, generated by tools/sweep |
| signoff/pending | every row and part not met or not built yet, with its reason |
