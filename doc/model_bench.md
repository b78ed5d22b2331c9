# Model bench

The model bench (benches/model/, signoff bench `model`) measures every analog block at its own corner and temperature in short ngspice runs, writes the model parameter file into its run folder (model.params, format in Block interfaces, Model parameter file), adds the noise measurement, and runs the loop model and the jitter estimate on that file. Nothing in the file is typed in from another corner. Every deck is written by the program into the run folder and can be rerun by hand with `model_bench --deck-only`, which writes the decks with a rail and vmid that only stand in.

## Measurements

The runs go in the order below, because the pump and divider decks take the rail and vmid that the earlier runs measured, and the pump sweep runs at the noise point (below), which the logic's search finds in the model from the tuning curves before the sweep.

| Deck | Blocks | Quantity | Method |
|---|---|---|---|
| filter.sp | filter | filter_r, filter_c1, filter_c2 | AC admittance of vctrl with the force off, 1 kHz to 100 MHz at vmid. 1/G is linear in 1/w^2 with intercept R and slope 1/(R C1^2), fitted from 100 kHz to 10 MHz, since lower down the force switches' off leakage at 125 C bends it; C2 is the susceptance left above 3 MHz. The fit must hold within 2%. |
| filter.sp | filter | vmid | operating point with force_mid high |
| filter.sp | filter | force_tau | two copies forced from vdd and from 0 V, the slower of the times between 1/e and 1/e^2 of the starting deviation of C1 |
| tune.sp | bias, vtoi, ring, buffer, prescaler and retime as loads | tune | one ngspice process, every band at five vctrl points evenly over the window (7/24 to 17/24 of vdd, the window comparator's taps), each a 32 ns transient from its own operating point (found by source stepping, or by dynamic gmin stepping where a short probe of the same circuit shows source stepping failing, as with slow or typical devices at -40 C) with the band and vctrl set by alter, the frequency read from clk_out from 14 ns to the end |
| pfd.sp | pfd driving the pump, bias, filter | pfd_reset | reference and divider in phase through 100 ohm and kit buffers, the mean time that UP and DN are both high over two pulses |
| icpref.sp | bias, vtoi, pump, filter | bias output | 280 reference cycles with the pump at code 32 and UP held, the mean current into the pump's input over the last four cycles; the voltages of the bias's nodes at the end are kept |
| pump.sp | pump, filter | pump, pump_leak | operating points with that mean current into the pump's input and vctrl held at vmid, UP and then DN held at codes 8, 16, 32, 64 and 127, then cp_en low |
| divider.sp | buffer, prescaler, counters, retime, pfd clock input | divider_delay | a ring-like sine from 0 V to the rail through 1 kohm at 985 MHz, N = 24, the delay from the falling tap edge that ends a count, through clk_ret and the retime flop's own clock, to the clk_div rising edge |
| feed.sp | bias, vtoi, ring, buffer, prescaler and retime as loads | feed_tau | the chain in the band nearest 985 MHz at vmid (not in the lock bench's runs, whose files hold no feed_tau), vctrl stepped by 50 mV through 10 kohm at 40 ns and run to 160 ns with steps of at most 25 ps; the ring's lost cycles against the final frequency over the frequency step give the area of the feed's step response, less vctrl's own lag behind the source (readings::feed_lag). Fails unless the frequency over 100 to 120 ns agrees with the one over 140 to 160 ns within 1% of the step |
| sweep_bias.sp | bias, vtoi, pump, filter | bias state | as icpref.sp, at the noise point's pump code, vctrl and rail, started from the bias state at the end of icpref.sp and run for 120 reference cycles |
| pump_sweep_fine.sp, pump_sweep.sp | bias, pfd, pump, vtoi, filter | pump_charge | at the noise point's pump code, with vctrl held at the noise point's vctrl and the rail there, each deck started from the bias state of sweep_bias.sp and held in phase for 4 reference cycles, both clocks through 100 ohm and kit buffers, integrated by gear. The fine deck (reltol 2.5e-5) moves the divider's lag behind the reference from -100 to +100 ps in 10 ps steps, two cycles at -100 ps and one at each lag after it. The coarse deck (reltol 1e-4) takes +-0.25, +-0.5, +-0.75, +-1, +-2 and +-3 ns, three cycles each. The charge into vctrl in each reference period (from half a period before the reference edge to half a period after) is read over every cycle of a lag but the first after a jump (the move from zero to -100 ps and every coarse lag). It must rise with the lag (readings::pump_charge). The reltols are checked in doc/failures/model-pump-charge.md |

The tuning step is a fortieth of the period of the run before it, so slow bands take longer steps, and trap integration at that step reads the period about 0.05% long. From 14 ns on, every band's frequency at typical lies within 0.1% of the one read from 20 to 38 ns, and at slow the chain is still within 0.1 to 0.2% of its settled period, so the curves read that much slow. Source stepping starts the ring from another point than gmin stepping, about 1.6 ns earlier at typical, and moved a frequency by 9 ppm there. A run whose mean period over the first and second half of its cycles differs by more than 0.5% fails the bench.

The pump and divider decks replace the ring by its rail at vmid, the mean over the bands of the tuning runs' rail interpolated there, through 2 kohm (about the inverse gm of the ring's stages). The pump's unit current is Csc x V(vrail) x fref, so its currents follow the rail, which moves from about 0.73 to 0.82 V over the window at typical and is nearly the same in every band at one vctrl. The file gives the rail at each tuning point (rail lines) and the rail at which the pump lines were measured (pump_rail), and the model scales the pump current by their ratio.

## Noise and model

The noise point is the band and pump code that the logic itself picks in the model for INT 24 and FRAC 40960, from a cold start, and the vctrl at which that band runs at 985 MHz. The search reads only the tuning curves and the force, so it runs on the file before the pump sweep; the sweep then runs at that point and its pump_charge line completes the file. The noise measurement runs at that point at the slow corner only, where the jitter row is judged, its lines are added to the file, and the file is read back through the model's own reader before the analyses; at the other corners the file holds the noise_point line alone. The phase noise by source is written to phase_noise.txt in the run folder at slow.

At the typical corner the bench compares its fresh file with the committed tests/cases/model_typ.params (model::parameter_drift): every tuning and rail point, pump current, filter value, delay and swept charge, each against its own size (the swept charge against the sweep's largest charge, the leakage against the smallest pump current), with the noise point's band and code required to be the same. The largest difference is printed as params_drift_pct, the project row parameter_drift (at most 1%).

## Lock mode

The lock bench runs `model_bench --measure-only --lock BAND CODE VCTRL --bias STATE` for its comparison. Only the searched band is tuned (the file's bands line names it), the phase detector and the pump are measured at the lock's vctrl and rail, the bias is started from the lock bench's own bias start (STATE, its output current and node voltages) with no settling run, and the pump is swept at the lock's band, code and vctrl. The model's reader then refuses any other band.

The lock bench then runs the model's FRAC step from the settling run's preset and compares it with the settling run (model_agreement and the fitted unity gain, phase margin and offset). Beside that it prints the figures below, which need no transistor run. The settling run's own static offset (static_offset_ps) is the mean phase error over the four sequence periods before the step, less the modulator's own phase at each edge, which the run's ratios give (measure::static_offset).

| Figure | Definition | Row |
|---|---|---|
| model_small_signal_unity_mhz | unity-gain frequency of the model's sampled loop at the run's band and code, at N 24.75 after the step | |
| model_small_signal_error_pct | the model's fitted unity gain against model_small_signal_unity_mhz | model_small_signal_agreement, at most 5% |
| model_spread_unity_pct | largest less smallest fitted unity gain over the step's 16 placements in the modulator's sequence (one reference period apart, each followed by 5 us), as a share of their mean | model_fit_spread_bandwidth, at most 10% |
| model_spread_pm_deg | the same for the phase margin | model_fit_spread_phase_margin, at most 3 deg |
| model_spread_offset_ps | the same for the fitted static offset | model_fit_spread_offset, at most 30 ps |
| static_offset_ps | the settling run's static phase offset | static_phase_offset, within +-50 ps |

`make lock-tolerance CORNER=slow` runs the lock bench with the settling and ten-cycle runs repeated at reltol 1e-4, a tenth of ngspice's default, in the folder tight/ of the run folder, and prints their figures with the prefix tight_ beside the default runs'. It skips the model and is not part of CI.

## Figures

| Figure | Source |
|---|---|
| search_misses, search_targets, bw_min_mhz, bw_max_mhz, pm_min_deg, hop_settle_us, hop_peak_pct, crossband_hop_us, hop_span_min_pct, loop_gain_error_pct, cycles_per_second | the loop model on the file |
| jitter_rms_ps and one jitter figure a source (ring, quantization_event, pump, filter_r, vctrl) | the jitter estimate on the file, the root-sum-square of the device terms and the event-driven loop's quantization |
| jitter_quantization_linear_ps | the linear loop's quantization, printed beside the event-driven term and left out of the total |
| ngspice_minutes | CPU time of every ngspice run of the bench |
| cpu_minutes | that and the bench's own CPU time, the model's included |

## Run time

In the CI run of commit 509a9e7 a whole run took 10.1 CPU minutes at typical, 13.1 at slow and 11.1 at fast. At slow the tuning runs took 4.2 minutes, icpref.sp 1.5, sweep_bias.sp 0.6, the pump sweep 1.7, the divider 0.5 and the phase detector 0.4, and the noise measurement 4.0. The loop model, the event-driven quantization run and the jitter estimate take a few seconds. The sweep near zero lag adds about a minute a corner. With each fine lag held for two periods (commit 7fc937e) the two sweep decks took 140.6 and 90.6 CPU seconds at slow and 139.0 and 122.3 at fast, and the whole bench 15.1 and 13.7 CPU minutes, against 102.0 and 127.8 seconds for the old sweep. With one period a fine lag the fine deck took 71.7 to 78.1 seconds in the lock bench's runs at typ and slow. This is over the 8 minutes a corner of the plan. The tuning runs' step was tried at a fiftieth of the period in place of an eightieth, on a copy of the typical tuning deck outside the bench: it took 29% fewer time points, but the frequencies of the 33 points compared came out up to 0.17% lower, so the step was kept. The filter fault no longer reruns this bench: it is judged by the filter bench's row filter_zero.

The parameter files of the typical, slow and fast corners are committed as test inputs (tests/cases/model_typ.params, model_slow.params and model_fast.params) and are regenerated by `make model-params`, which runs the bench at the three corners. The pump table is designed from all three, and the logic bench reads the typical and slow files.
